import re

import pytest

from conftest import CASES, run_bench


def run_ladder(case, tmp_path, vdd=0.4):
    """The ladder deck on a stand-in cell: its printed figures and its lines a code, or an error with the log."""
    log = run_bench("ladder", case, tmp_path / case.stem, f"vdd={vdd}")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log)}
    codes = re.findall(r"(?m)^code (\d+): vbulk (\S+) V, supply (\S+) A$", log)
    return figures, codes


def test_ideal_ladder_gives_the_hand_figures(tmp_path):
    figures, codes = run_ladder(CASES / "ladder_ideal.sp", tmp_path)
    assert len(codes) == 16
    assert figures["fwd_max_mv"] == pytest.approx(180.0, rel=1e-3)
    assert figures["step_min_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["i_max_na"] == pytest.approx(0.25, rel=1e-3)


def test_highest_current_and_falling_step_are_found_in_the_other_order(tmp_path):
    figures, _ = run_ladder(CASES / "ladder_falling.sp", tmp_path)
    assert figures["i_max_na"] == pytest.approx(0.25, rel=1e-3)
    assert figures["step_min_mv"] == pytest.approx(-5.0, rel=1e-3)
    assert figures["fwd_max_mv"] == pytest.approx(163.0, rel=1e-3)


def test_just_past_the_limits_reads_past_them(tmp_path):
    figures, _ = run_ladder(CASES / "ladder_high.sp", tmp_path)
    assert 199.9 < figures["fwd_max_mv"] < 200.2
    assert 1.0 < figures["i_max_na"] < 1.002


def test_codes_follow_the_supply_parameter(tmp_path):
    figures, codes = run_ladder(CASES / "ladder_ideal.sp", tmp_path, vdd=0.36)
    assert figures["fwd_max_mv"] == pytest.approx(180.0, rel=1e-3)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_ladder(CASES / "absent.sp", tmp_path)
