import math
import re

import pytest

from conftest import CASES, run_bench

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def run_trim(case, tmp_path, carrier="109meg", cload="0.4p"):
    """The trim deck on a stand-in cell: its printed figures, or an error with the log."""
    log = run_bench("trim", case, tmp_path / case.stem, f"vdd=0.4 carrier={carrier} cload={cload}")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log):
        figures[name] = float(value)
    return figures


def band(f3db):
    """Share of a one-pole noise spectrum that falls between 0.1 Hz and 10 kHz."""
    return 2 / math.pi * (math.atan(1e4 / f3db) - math.atan(0.1 / f3db))


def close(value, expected, share=0.01):
    return abs(value - expected) <= share * abs(expected)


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
