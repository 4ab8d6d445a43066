import subprocess
import sys

import pytest

from arledsizer import figures
from conftest import ROOT

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [("750.1", "749.9", "812"), ("812", "749.9", "750.1")])
def test_least_and_greatest_in_either_order(tmp_path, order):
    lines = [f"rin,ss carrier=109meg sample {k},{value},kOhm,layout" for k, value in enumerate(order, 1)]
    found = figures.read(write(tmp_path, HEADER + "\n".join(lines) + "\n"))
    assert found[("rin", "ss")] == (749.9, 812.0, 3, "kOhm")


def test_corners_and_rows_stay_apart(tmp_path):
    text = HEADER + "cin,tt sample 1,0.5,pF,layout\ncin,ss sample 1,0.62,pF,layout\nrin,tt sample 1,900,kOhm,layout\n"
    found = figures.read(write(tmp_path, text))
    assert found[("cin", "tt")][1] == 0.5
    assert found[("cin", "ss")][0] == 0.62
    assert set(found) == {("cin", "tt"), ("cin", "ss"), ("rin", "tt")}


@pytest.mark.parametrize("text, words", [
    ("", "header"),
    ("a,b,c\n1,2,3\n", "header"),
    (HEADER, "no values"),
    (HEADER + "rin,tt sample 1,lots,kOhm,layout\n", "line 2"),
    (HEADER + "rin,,900,kOhm,layout\n", "line 2"),
])
def test_garbled_file_is_refused(tmp_path, text, words):
    with pytest.raises(figures.FiguresError) as problem:
        figures.read(write(tmp_path, text))
    assert words in str(problem.value)


def test_command_refuses_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "arledsizer.figures", str(tmp_path / "absent.csv")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert result.stderr.strip() == f"figures: {tmp_path / 'absent.csv'}: no such file"
