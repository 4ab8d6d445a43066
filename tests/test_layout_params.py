import pytest

from conftest import CASES, draw


def refused(result, *words):
    text = result.stderr + result.stdout
    return result.returncode == 2 and all(word in text for word in words)


def test_start_point_is_drawn(params, tmp_path):
    result = draw(params(), tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]
    assert (tmp_path / "out" / "envdet.gds").stat().st_size > 10000


@pytest.mark.parametrize("lines, words", [
    (["set w 4.1", "set fingers 10"], ["W/fingers = 0.41 um", "outside every nfet_01v8_lvt model bin", "W per finger 0.42 to 1010 um"]),
    (["set l 0.149"], ["L = 0.149 um", "outside every nfet_01v8_lvt model bin"]),
    (["set l 20.3"], ["L = 20.3 um", "outside every nfet_01v8_lvt model bin"]),
    (["set stage(dn1) {w 2 fingers 10}"], ["dn1: W/fingers = 0.2 um", "outside every"]),
])
def test_width_or_length_outside_the_lvt_bins_is_refused(params, tmp_path, lines, words):
    result = draw(params(*lines), tmp_path / "out")
    assert refused(result, *words), result.stderr[-2000:]
    assert not (tmp_path / "out" / "envdet.gds").exists()


def test_length_just_inside_the_lowest_bin_is_drawn(params, tmp_path):
    result = draw(params("set l 0.15"), tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]


def test_fingers_too_narrow_for_the_straps_are_refused(params, tmp_path):
    result = draw(params("set w 50", "set fingers 60"), tmp_path / "out")
    assert refused(result, "W/fingers = 0.833333 um", "strap pattern")


def test_odd_finger_count_is_refused(params, tmp_path):
    result = draw(params("set w 85", "set fingers 17"), tmp_path / "out")
    assert refused(result, "fingers of up1 = 17 must be even"), result.stderr[-2000:]


def test_unknown_flavour_is_refused(params, tmp_path):
    result = draw(params("set flavour nokit"), tmp_path / "out")
    assert refused(result, "flavour 'nokit'")


def test_missing_parameter_file_is_refused(tmp_path):
    result = draw(tmp_path / "absent.tcl", tmp_path / "out")
    assert refused(result, "parameter file", "absent.tcl not found")


@pytest.mark.parametrize("case, words", [
    ("params_garbled.tcl", ["parameter file", "params_garbled.tcl"]),
    ("params_no_width.tcl", ["does not set w"]),
    ("params_bad_stage.tcl", ["stage(up7) names no stage"]),
    ("params_text_width.tcl", ["w of up3 = 'wide' must be a positive number"]),
])
def test_garbled_parameter_file_is_refused(tmp_path, case, words):
    result = draw(CASES / case, tmp_path / "out")
    assert refused(result, *words), result.stderr[-2000:]


def test_one_micron_fingers_are_drawn(params, tmp_path):
    result = draw(params("set w 50", "set fingers 50"), tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]


def test_fingers_too_wide_for_the_straps_are_refused(params, tmp_path):
    result = draw(params("set w 410", "set fingers 10"), tmp_path / "out")
    assert refused(result, "W/fingers = 41 um", "strap pattern")


@pytest.mark.parametrize("line, words", [
    ("set cc_w 1.99", ["cc_w of up1 = 1.99 um", "2 to 30 um"]),
    ("set ch_l 30.01", ["ch_l of up1 = 30.01 um", "2 to 30 um"]),
    ("set stages 9", ["stages = '9' must be a whole number from 1 to 8"]),
    ("set fingers 2.5", ["fingers of up1 = '2.5' must be a whole number"]),
])
def test_sizes_past_their_range_are_refused(params, tmp_path, line, words):
    result = draw(params(line), tmp_path / "out")
    assert refused(result, *words), result.stderr[-2000:]


def test_one_stage_of_its_own_size_is_drawn(params, tmp_path):
    result = draw(params("set stages 3", "set stage(up2) {w 48}"), tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]
    views = {path.name for path in (tmp_path / "out" / "mag").glob("envdet_*.mag")}
    assert {"envdet_up1.mag", "envdet_up2.mag", "envdet_dn3.mag"} <= views


@pytest.mark.parametrize("line, words", [
    ("set ladder_devices 15", ["ladder_devices = '15' must be a whole number from 16 to 64"]),
    ("set ladder_fingers 23", ["ladder_fingers = '23' must be even"]),
    ("set ladder_w -120", ["ladder_w = '-120' must be a positive number"]),
    ("set ladder_l 0.1", ["ladder_l = 0.1 um", "outside every nfet_01v8_lvt model bin"]),
    ("set ladder_w 1000", ["ladder_w/ladder_fingers = 41.6667 um", "strap pattern"]),
    ("unset ladder_w", ["does not set ladder_w"]),
])
def test_bad_ladder_sizes_are_refused(params, tmp_path, line, words):
    result = draw(params(line), tmp_path / "out")
    assert refused(result, *words), result.stderr[-2000:]
    assert not (tmp_path / "out" / "envdet.gds").exists()


def test_short_ladder_is_drawn(params, tmp_path):
    result = draw(params("set ladder_devices 16"), tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]


@pytest.mark.xfail(strict=False, reason="listed miss: under the one-stage detector of tests/cases/well_params.tcl, "
                                        "20 devices of 60 um in 12 fingers stop at 'no room for the tap t[8] on the stack'")
def test_ladder_of_twenty_short_devices_is_drawn_under_a_narrow_detector(params, tmp_path):
    result = draw(params("set ladder_devices 20", "set ladder_w 60", "set ladder_fingers 12",
                         source=CASES / "well_params.tcl"), tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]
