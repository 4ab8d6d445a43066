import math
import re
import shutil

import pytest

import conftest
from conftest import CASES, ROOT, run_bench

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
TARGET = 33.3
FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$")

# lower output bandwidth of each stand-in at a code, with the bench's 0.4 pF load (1 pF an output)
BANDWIDTH = {
    "trim_ramp.sp": lambda code: 400 * 0.012 * code + 1 / (2 * math.pi),
    "trim_edge.sp": lambda code: 32.25 + 0.1 * code,
    "trim_edge_swapped.sp": lambda code: 32.25 + 0.1 * code,
    "trim_edge_top.sp": lambda code: 31.85 + 0.1 * code,
    "trim_rc.sp": lambda code: 1 / (2 * math.pi * 2e9 * 1e-12),
    "trim_rc_swapped.sp": lambda code: 1 / (2 * math.pi * 2e9 * 1e-12),
    "trim_slow.sp": lambda code: 33.2,
}


def figures_of(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def trim_log(case, tmp_path, carrier="109meg", cload="0.4p", lines=""):
    """The trim deck's log on a stand-in cell, or an error with the log; lines go after the .param line."""
    return run_bench("trim", case, tmp_path / case.stem, f"vdd=0.4 carrier={carrier} cload={cload}{lines}")


def run_trim(case, tmp_path, **options):
    """The trim deck on a stand-in cell: its printed figures, or an error with the log."""
    return figures_of(trim_log(case, tmp_path, **options))


def band(f3db):
    """Share of a one-pole noise spectrum that falls between 0.1 Hz and 10 kHz."""
    return 2 / math.pi * (math.atan(1e4 / f3db) - math.atan(0.1 / f3db))


def close(value, expected, share=0.01):
    return abs(value - expected) <= share * abs(expected)


def lowest_code(bandwidth):
    """The code that a full sweep of every code would pick: the lowest that reaches the target, else 15."""
    return next((code for code in range(16) if bandwidth(code) >= TARGET), 15)


def kt_over_c(kelvin, *resistances):
    """rms noise in uV of independent RC outputs on 1 pF, within the band."""
    share = sum(band(1 / (2 * math.pi * resistance * 1e-12)) for resistance in resistances)
    return 1e6 * math.sqrt(BOLTZMANN * kelvin / 1e-12 * share)


def test_figures_of_an_ideal_cell_match_the_hand_calculation(tmp_path):
    figures = run_trim(CASES / "trim_rc.sp", tmp_path)
    fast, slow = 1 / (2 * math.pi * 1e9 * 1e-12), 1 / (2 * math.pi * 2e9 * 1e-12)
    noise = math.sqrt(BOLTZMANN * KELVIN / 1e-12 * (band(fast) + band(slow)))
    assert close(figures["bw_max_hz"], slow)
    assert close(figures["rin_kohm"], 1000)
    assert close(figures["cin_pf"], 1.0)
    assert close(figures["vnoise_uv"], noise * 1e6)


@pytest.mark.parametrize("case", ["trim_rc.sp", "trim_rc_swapped.sp"])
def test_bandwidth_is_the_slower_output_in_either_order(tmp_path, case):
    figures = run_trim(CASES / case, tmp_path)
    assert close(figures["bw_max_hz"], 1 / (2 * math.pi * 2e9 * 1e-12))


def test_every_code_meeting_takes_the_lowest(tmp_path):
    figures = run_trim(CASES / "trim_rc.sp", tmp_path)
    assert figures["code"] == 0


def test_bandwidth_just_under_the_target_reads_under_it_and_takes_the_top(tmp_path):
    figures = run_trim(CASES / "trim_slow.sp", tmp_path)
    assert 33.0 < figures["bw_max_hz"] < 33.3
    assert figures["code"] == 15


def test_bisection_finds_the_first_code_that_meets(tmp_path):
    figures = run_trim(CASES / "trim_ramp.sp", tmp_path)
    assert figures["code"] == 7
    assert close(figures["bw_trim_hz"], 400 * 0.084 + 1 / (2 * math.pi), 0.02)
    assert close(figures["bw_max_hz"], 400 * 0.180 + 1 / (2 * math.pi), 0.02)


def test_capacitance_follows_the_carrier_parameter(tmp_path):
    figures = run_trim(CASES / "trim_rc.sp", tmp_path, carrier="10meg")
    assert close(figures["cin_pf"], 1.0)
    assert close(figures["rin_kohm"], 1000)


def test_a_cell_without_an_output_path_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_trim(CASES / "trim_open.sp", tmp_path)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_trim(CASES / "absent.sp", tmp_path)


def test_trimmed_code_reports_the_vbulk_its_codes_give(tmp_path):
    figures = run_trim(CASES / "trim_ramp.sp", tmp_path)
    assert figures["vbulk_trim_mv"] == pytest.approx(84.0, rel=1e-3)


# noise from the differential output impedance

@pytest.mark.parametrize("case, resistances", [("trim_rc.sp", (1e9, 2e9)), ("trim_rc_swapped.sp", (2e9, 1e9)),
                                               ("trim_slow.sp", (4.79383e9, 4.79383e9))])
def test_noise_is_kt_over_c_within_the_band(tmp_path, case, resistances):
    figures = run_trim(CASES / case, tmp_path)
    assert close(figures["vnoise_uv"], kt_over_c(KELVIN, *resistances))


def test_noise_counts_conductance_that_has_no_noise_model(tmp_path):
    # the edge stand-ins load their outputs with B sources, which .noise takes as noiseless
    figures = run_trim(CASES / "trim_edge_top.sp", tmp_path)
    resistance = 1 / (2 * math.pi * 1e-12 * (31.85 + 0.180 / 0.12))
    assert close(figures["vnoise_uv"], kt_over_c(KELVIN, resistance, resistance))


def test_noise_follows_the_circuit_temperature(tmp_path):
    figures = run_trim(CASES / "trim_rc.sp", tmp_path, lines="\n.temp 85")
    assert close(figures["vnoise_uv"], kt_over_c(85 + 273.15, 1e9, 2e9))


def use_changed_bench(tmp_path, monkeypatch, old, new):
    """Let run_bench read a copy of benches/ in which one piece of the trim deck or of a script that it
    sources is replaced."""
    tree = tmp_path / "changed"
    shutil.copytree(ROOT / "benches", tree / "benches")
    holding = [path for path in (tree / "benches").glob("*") if old in path.read_text()]
    assert len(holding) == 1 and holding[0].read_text().count(old) == 1
    holding[0].write_text(holding[0].read_text().replace(old, new))
    monkeypatch.setattr(conftest, "ROOT", tree)


def log_of_a_failing_run(case, tmp_path):
    try:
        return trim_log(case, tmp_path)
    except RuntimeError as failure:
        return str(failure)


def test_a_reversed_drive_reads_the_same_noise(tmp_path, monkeypatch):
    (tmp_path / "forward").mkdir()
    forward = run_trim(CASES / "trim_rc.sp", tmp_path / "forward")
    use_changed_bench(tmp_path, monkeypatch, "\n.param drive_sense=1\n", "\n.param drive_sense=-1\n")
    reverse = run_trim(CASES / "trim_rc.sp", tmp_path)
    assert "drive_sense=-1" in (tmp_path / "trim_rc" / "run.sp").read_text()
    assert reverse["vnoise_uv"] == pytest.approx(forward["vnoise_uv"], rel=1e-6)


def test_a_failed_impedance_sweep_voids_the_noise(tmp_path):
    # ngspice aborts on a hertz B source under KLU, so this run fails before its first figure
    figures = figures_of(log_of_a_failing_run(CASES / "trim_ac_fails.sp", tmp_path))
    assert "vnoise_uv" not in figures


def test_an_aborted_impedance_sweep_voids_the_noise(tmp_path, monkeypatch):
    # under the default solver the noise sweep aborts at 5 kHz, after every other figure is printed
    use_changed_bench(tmp_path, monkeypatch, "\n.options klu\n\n* circuit temperature", "\n\n* circuit temperature")
    figures = figures_of(log_of_a_failing_run(CASES / "trim_ac_fails.sp", tmp_path))
    assert close(figures["rin_kohm"], 1000), "the run must reach the noise sweep"
    assert "vnoise_uv" not in figures


@pytest.mark.parametrize("sweep", ["ac dec 20 0.1 1k", "ac dec 20 1 10k", "ac dec 20 0.1 top", "echo no sweep"])
def test_a_sweep_off_the_band_voids_the_noise(tmp_path, monkeypatch, sweep):
    use_changed_bench(tmp_path, monkeypatch, "ac dec 20 0.1 10k", sweep)
    figures = figures_of(log_of_a_failing_run(CASES / "trim_rc.sp", tmp_path))
    assert close(figures["rin_kohm"], 1000)
    assert "vnoise_uv" not in figures


# bandwidth search

@pytest.mark.parametrize("case", sorted(BANDWIDTH))
def test_search_picks_the_code_of_a_full_sweep(tmp_path, case):
    bandwidth = BANDWIDTH[case]
    code = lowest_code(bandwidth)
    figures = run_trim(CASES / case, tmp_path)
    assert figures["code"] == code
    assert close(figures["bw_max_hz"], bandwidth(15), 0.005)
    assert close(figures["bw_trim_hz"], bandwidth(code), 0.005)
    assert figures["vbulk_trim_mv"] == pytest.approx(12.0 * code, abs=1e-3)


@pytest.mark.parametrize("case", ["trim_edge.sp", "trim_edge_swapped.sp"])
def test_a_code_just_under_the_target_gives_way_to_the_next(tmp_path, case):
    log = trim_log(CASES / case, tmp_path)
    figures = figures_of(log)
    assert re.search(r"(?m)^code 10:", log) and re.search(r"(?m)^code 11:", log)
    assert figures["code"] == 11
    assert TARGET < figures["bw_trim_hz"] < 33.4


def test_the_only_code_that_meets_is_the_top(tmp_path):
    figures = run_trim(CASES / "trim_edge_top.sp", tmp_path)
    assert figures["code"] == 15
    assert figures["bw_trim_hz"] == figures["bw_max_hz"]
    assert TARGET < figures["bw_max_hz"] < 33.4


@pytest.mark.parametrize("case, sweeps", [("trim_ramp.sp", 2), ("trim_edge.sp", 2), ("trim_rc.sp", 2),
                                          ("trim_edge_top.sp", 1), ("trim_slow.sp", 1)])
def test_only_the_printed_bandwidths_are_swept_in_full(tmp_path, case, sweeps):
    log = trim_log(CASES / case, tmp_path)
    assert len(re.findall(r"(?m)^f3p\s+=", log)) == sweeps
    assert len(re.findall(r"(?m)^f3n\s+=", log)) == sweeps
