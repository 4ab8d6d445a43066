import math
import subprocess
import sys

import pytest

from arledsizer import block, drive, knobs, model, tables
from conftest import ROOT

TABLES = ROOT / "data" / "tables"
PEAK = 1.6e-3


@pytest.fixture(scope="module")
def table():
    return tables.Table("nfet_01v8_lvt", TABLES)


def bandwidth(sizes, corner, vbulk, table, output=None):
    found = knobs.detector(sizes, corner, vbulk, PEAK, table).predict()
    return found.bandwidth[output] if output else found.lower_bandwidth


def test_trim_takes_the_least_bias_that_meets_the_target(table):
    found = knobs.trim(model.Sizes(), "ss", PEAK, table)
    assert 0 < found.bias < knobs.BIAS_LIMIT
    assert found.bandwidth >= knobs.TARGET
    # 0.1 mV less falls just short
    assert bandwidth(model.Sizes(), "ss", found.bias - 1e-4, table) < knobs.TARGET


def test_trim_of_one_output_takes_that_output(table):
    upper = knobs.trim(model.Sizes(), "ss", PEAK, table, "outp")
    lower = knobs.trim(model.Sizes(), "ss", PEAK, table, "outn")
    assert upper.bias != lower.bias
    assert bandwidth(model.Sizes(), "ss", upper.bias, table, "outp") >= knobs.TARGET
    assert bandwidth(model.Sizes(), "ss", lower.bias - 1e-4, table, "outn") < knobs.TARGET


def test_trim_needs_no_bias_where_0_v_already_meets_the_target(table):
    found = knobs.trim(model.Sizes(stages=1), "ss", PEAK, table)
    assert found.bias == 0.0 and found.bandwidth >= knobs.TARGET


def test_trim_reports_a_target_out_of_reach():
    standard = tables.Table("nfet_01v8", TABLES)
    found = knobs.trim(model.Sizes(flavour="nfet_01v8", length=0.15), "ss", PEAK, standard)
    assert found.bias == math.inf and found.bandwidth < knobs.TARGET


def test_every_corner_of_the_block_takes_the_drive_of_tt():
    found = block.evaluate(extracted=None, log=lambda line: None)
    assert [corner.corner for corner in found] == ["tt", "ss", "ff"]
    tt = found[0].prediction
    assert tt.branches.peak == pytest.approx(tt.av * drive.port_peak(), rel=1e-9)
    for corner in found[1:]:
        assert corner.prediction.branches.peak == tt.branches.peak
        assert corner.prediction.point.conditions.corner == corner.corner


def test_a_corner_without_tt_still_takes_the_drive_of_tt():
    ss = block.evaluate(extracted=None, corners=("ss",), log=lambda line: None)
    both = block.evaluate(extracted=None, corners=("tt", "ss"), log=lambda line: None)
    assert [corner.corner for corner in ss] == ["ss"]
    assert ss[0].prediction.branches.peak == both[0].prediction.branches.peak


def test_knobs_refuses_a_missing_parameter_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "arledsizer", "knobs", "--params", str(tmp_path / "none.tcl")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2 and len(lines) == 1 and "none.tcl" in lines[0]
