import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sim" / "well"))
from spread import spreading  # noqa: E402


def test_long_strip_matches_the_hand_calculation():
    # both long edges held, uniform injection: rsq * height / (12 * width)
    assert spreading(400, 1, 400, 1, 1000) == pytest.approx(1000 / (12 * 400), rel=0.01)


def test_square_matches_the_known_factor():
    assert spreading(1, 1, 1, 1, 1) == pytest.approx(0.0351, rel=0.01)


def test_wider_sheet_in_either_direction_lowers_nothing():
    small = spreading(8, 6, 7, 5, 4400)
    assert spreading(9, 6, 7, 5, 4400) > small
    assert spreading(8, 7, 7, 5, 4400) > small


@pytest.mark.parametrize("sizes", [(8, 6, 9, 5, 4400), (8, 6, 7, 0, 4400), (8, 6, 7, 5, -1)])
def test_impossible_geometry_is_refused(sizes):
    with pytest.raises(ValueError):
        spreading(*sizes)


def test_command_line_refuses_a_missing_size():
    result = subprocess.run([sys.executable, str(ROOT / "sim" / "well" / "spread.py"), "--width", "60"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "--length" in result.stderr


def test_command_line_gives_device_and_finger_figures():
    result = subprocess.run([sys.executable, str(ROOT / "sim" / "well" / "spread.py"),
                             "--width", "60", "--length", "0.35", "--fingers", "12"], capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["finger_ohm"]) == pytest.approx(12 * float(figures["device_ohm"]), rel=0.001)
