import math
import re
import shutil

import pytest

import conftest
from conftest import CASES, ROOT, run_bench
from test_trim_bench import close, figures_of, use_changed_bench

PEAK = 0.05
SIGNOFF_PEAK = 4.694e-3
CONVERSION = ("outp_gain", "outn_gain", "up_gain", "down_gain", "common_uv", "ked_per_v", "gain_ratio")

# gains per volt and input capacitance ratios of the square-law stand-ins
SQUARE = {"outp_gain": 1.0, "outn_gain": 0.6, "up_gain": 0.8, "down_gain": 0.5,
          "cin_ratio_up": 0.4, "cin_ratio_down": 0.2}
SWAPPED = {"outp_gain": 0.6, "outn_gain": 1.0, "up_gain": 0.5, "down_gain": 0.8,
           "cin_ratio_up": 0.2, "cin_ratio_down": 0.4}
HAND = {"conversion_square.sp": SQUARE, "conversion_swapped.sp": SWAPPED, "conversion_square_loaded.sp": SQUARE,
        "conversion_offset.sp": SQUARE}


def conversion_log(case, folder, peak=PEAK):
    """The conversion deck's log on a stand-in cell, or an error with the log."""
    init = () if peak is None else (f"set conversion_peak = {peak}",)
    return run_bench("conversion", case, folder, "vdd=0.4 carrier=109meg", init=init)


def run_conversion(case, folder, **options):
    return figures_of(conversion_log(case, folder, **options))


def log_of_a_failing_run(case, folder, **options):
    with pytest.raises(RuntimeError) as failure:
        conversion_log(case, folder, **options)
    return str(failure.value)


def expected(hand, peak=PEAK):
    """Every conversion figure of a stand-in from its gains."""
    ked = hand["outp_gain"] + hand["outn_gain"]
    return dict(hand, ked_per_v=ked, gain_ratio=ked / max(hand["up_gain"], hand["down_gain"]),
                common_uv=1e6 * peak ** 2 * (hand["outp_gain"] - hand["outn_gain"]) / 2)


# square law against the hand figure

# listed miss: at code 0 the bench keeps reltol 1e-4, which reads the square-law cells about 1.2 % low at 50 mV,
# ten times the sign-off drive; reltol 1e-5 reads them within 0.3 % there
LOW_AT_LARGE_DRIVE = pytest.mark.xfail(reason="reltol 1e-4 at code 0 reads a square law about 1.2 % low at 50 mV peak",
                                       strict=True)


@pytest.mark.parametrize("case, peak", [pytest.param("conversion_square.sp", PEAK, marks=LOW_AT_LARGE_DRIVE),
                                        pytest.param("conversion_swapped.sp", PEAK, marks=LOW_AT_LARGE_DRIVE),
                                        pytest.param("conversion_square_loaded.sp", PEAK, marks=LOW_AT_LARGE_DRIVE),
                                        ("conversion_square.sp", SIGNOFF_PEAK), ("conversion_offset.sp", SIGNOFF_PEAK)])
def test_square_law_gains_match_the_hand_calculation(tmp_path, case, peak):
    figures = run_conversion(CASES / case, tmp_path / "run", peak=peak)
    hand = expected(HAND[case], peak)
    assert figures["peak_mv"] == pytest.approx(1e3 * peak)
    for name in ("outp_gain", "outn_gain", "up_gain", "down_gain", "common_uv", "ked_per_v"):
        assert close(figures[name], hand[name]), name


@LOW_AT_LARGE_DRIVE
def test_ked_holds_at_twice_the_drive_scale(tmp_path, monkeypatch):
    single = run_conversion(CASES / "conversion_square.sp", tmp_path / "single")
    use_changed_bench(tmp_path, monkeypatch, "\n.param drive_scale=1\n", "\n.param drive_scale=2\n")
    double = run_conversion(CASES / "conversion_square.sp", tmp_path / "double")
    assert double["peak_mv"] == pytest.approx(2e3 * PEAK)
    assert close(double["ked_per_v"], 1.6)
    assert close(double["ked_per_v"], single["ked_per_v"], 0.002)
    assert close(double["common_uv"], 4 * single["common_uv"], 0.002)


def test_ked_holds_at_twice_the_peak(tmp_path):
    single = run_conversion(CASES / "conversion_square.sp", tmp_path / "single")
    double = run_conversion(CASES / "conversion_square.sp", tmp_path / "double", peak=2 * PEAK)
    assert double["peak_mv"] == pytest.approx(2e3 * PEAK)
    assert close(double["ked_per_v"], single["ked_per_v"], 0.002)


def free_outputs_bench(tmp_path, monkeypatch, settle):
    """A copy of benches/ whose conversion deck runs the full transient for settle."""
    use_changed_bench(tmp_path, monkeypatch, "\n.param norton=1\n", "\n.param norton=0\n")
    deck = conftest.ROOT / "benches" / "conversion.sp"
    deck.write_text(re.sub(r"(?m)^\.param settle=\S+$", f".param settle={settle}", deck.read_text()))


@LOW_AT_LARGE_DRIVE
def test_free_outputs_read_the_hand_calculation(tmp_path, monkeypatch):
    # about eight time constants of the loaded cell's 2.5 Gohm and 1.4 pF
    free_outputs_bench(tmp_path, monkeypatch, "30m")
    figures = run_conversion(CASES / "conversion_square_loaded.sp", tmp_path / "run")
    hand = expected(SQUARE)
    for name in ("outp_gain", "outn_gain", "up_gain", "down_gain", "ked_per_v"):
        assert close(figures[name], hand[name]), name


def test_free_outputs_short_of_their_settling_are_void(tmp_path, monkeypatch):
    free_outputs_bench(tmp_path, monkeypatch, "4m")
    log = log_of_a_failing_run(CASES / "conversion_square_loaded.sp", tmp_path / "run")
    assert re.search(r"(?m)^error: an output still drifts", log)
    assert not set(CONVERSION) & set(figures_of(log))


# larger reference and input capacitance, in both orders

@pytest.mark.parametrize("case", ["conversion_square.sp", "conversion_swapped.sp"])
def test_gain_ratio_divides_by_the_larger_reference(tmp_path, case):
    figures = run_conversion(CASES / case, tmp_path / "run")
    larger = max(figures["up_gain"], figures["down_gain"])
    assert close(figures["gain_ratio"], expected(HAND[case])["gain_ratio"], 0.002)
    assert figures["gain_ratio"] == pytest.approx(figures["ked_per_v"] / larger, rel=1e-6)


@pytest.mark.parametrize("case", ["conversion_square.sp", "conversion_swapped.sp"])
def test_input_capacitance_ratios_match_the_hand_ratio(tmp_path, case):
    figures = run_conversion(CASES / case, tmp_path / "run")
    assert close(figures["cin_dut_pf"], 1.5)
    assert close(figures["cin_ratio_up"], HAND[case]["cin_ratio_up"])
    assert close(figures["cin_ratio_down"], HAND[case]["cin_ratio_down"])


# the 1.8 limit

@pytest.mark.parametrize("case, ratio", [("conversion_ratio_under.sp", 1.79), ("conversion_ratio_over.sp", 1.81)])
def test_a_ratio_near_the_limit_reads_on_its_own_side(tmp_path, case, ratio):
    figures = run_conversion(CASES / case, tmp_path / "run")
    assert close(figures["gain_ratio"], ratio, 0.002)
    assert (figures["gain_ratio"] < 1.8) == (ratio < 1.8)


# trimmed code

# each output of the ramp stand-in at code 7
RAMP_CODE_7 = 1 / (2 * math.pi * 400 * 1e-12 * 0.084 + 1e-12)

def test_the_code_is_the_trim_bench_code(tmp_path):
    case = CASES / "conversion_ramp.sp"
    trim = figures_of(run_bench("trim", case, tmp_path / "trim", "vdd=0.4 carrier=109meg cload=0.4p"))
    log = conversion_log(case, tmp_path / "conversion")
    figures = figures_of(log)
    assert trim["code"] == figures["code"] == 7
    assert figures["vbulk_mv"] == pytest.approx(trim["vbulk_trim_mv"], abs=1e-3)

    # the transient must run at the trimmed code, where each output is 4.737 Gohm in parallel with 1 Tohm
    outputs = dict(re.findall(r"(?m)^out(\w): rout (\S+) Ohm", log))
    assert close(float(outputs["p"]), RAMP_CODE_7, 0.001)
    assert close(float(outputs["n"]), RAMP_CODE_7, 0.001)


def test_the_gains_at_the_trimmed_code_match_the_hand_calculation(tmp_path):
    figures = run_conversion(CASES / "conversion_ramp.sp", tmp_path / "run")
    assert close(figures["outp_gain"], 1e-9 * RAMP_CODE_7 / 2)
    assert close(figures["outn_gain"], 1e-9 * RAMP_CODE_7 / 2)


# missing cells, unsettled outputs and a missing drive

@pytest.mark.parametrize("case", ["conversion_no_down.sp", "absent.sp"])
def test_a_missing_cell_fails(tmp_path, case):
    with pytest.raises(RuntimeError):
        conversion_log(CASES / case, tmp_path / "run")


@pytest.mark.xfail(strict=True, reason=(
    "the bench takes an output's slope from its hold's, and an output of 1 nF follows its hold over 100 MOhm only "
    "in 0.1 s, so the change still drifts at the end of the run and the figures are voided; the drawn block's "
    "outputs, about 0.7 pF, follow within 75 us"))
def test_an_output_far_slower_than_the_run_reads_its_settled_change(tmp_path):
    figures = run_conversion(CASES / "conversion_heavy.sp", tmp_path / "run")
    assert close(figures["up_gain"], 0.8)
    assert close(figures["gain_ratio"], 2.0)


@pytest.mark.parametrize("case", ["conversion_lagging.sp", "conversion_rising.sp"])
def test_an_unsettled_output_voids_the_conversion_figures(tmp_path, case):
    log = log_of_a_failing_run(CASES / case, tmp_path / "run")
    figures = figures_of(log)
    assert re.search(r"(?m)^error: an output still drifts", log)
    assert close(figures["cin_ratio_up"], 0.4), "the run must reach its printout"
    assert not set(CONVERSION) & set(figures)


@pytest.mark.parametrize("case, drift", [("conversion_creep_under.sp", 0.0045), ("conversion_creep_over.sp", 0.0055)])
def test_a_drift_near_the_limit_is_judged_on_its_own_side(tmp_path, case, drift):
    try:
        log = conversion_log(CASES / case, tmp_path / "run")
    except RuntimeError as failure:
        log = str(failure)
    early, late = map(float, re.search(r"(?m)^outp: .* change (\S+) then (\S+) V", log).groups())
    assert close(abs(late - early) / late, drift, 0.1)
    assert ("gain_ratio" in figures_of(log)) == (drift < 0.005)
    assert bool(re.search(r"(?m)^error: an output still drifts", log)) == (drift > 0.005)


def test_without_a_peak_no_figure_is_printed(tmp_path):
    log = log_of_a_failing_run(CASES / "conversion_square.sp", tmp_path / "run", peak=None)
    assert "conversion_peak is not set" in log
    assert figures_of(log) == {}


@pytest.mark.parametrize("peak", ["fifty", "0"])
def test_a_garbled_or_zero_peak_voids_the_conversion_figures(tmp_path, peak):
    log = log_of_a_failing_run(CASES / "conversion_square.sp", tmp_path / "run", peak=peak)
    figures = figures_of(log)
    assert close(figures["cin_ratio_up"], 0.4), "the run must reach its printout"
    assert not set(CONVERSION) & set(figures)


def test_a_checkout_under_a_capitalised_folder_finds_its_scripts(tmp_path, monkeypatch):
    # ngspice's set folds a path's case, so the decks keep the scripts' folder with setcs
    tree = tmp_path / "Checkout"
    shutil.copytree(ROOT / "benches", tree / "benches")
    monkeypatch.setattr(conftest, "ROOT", tree)
    figures = run_conversion(CASES / "conversion_square.sp", tmp_path / "run", peak=SIGNOFF_PEAK)
    assert close(figures["ked_per_v"], 1.6)
