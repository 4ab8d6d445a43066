import subprocess
import sys

import pytest

from arledsizer import figures, report
from conftest import CASES, ROOT

HEADER = "row,where,value,unit,netlist\n"
LIMITS = CASES / "values_small.limits.toml"
SMALL = ["tests/cases/values_small.csv", "--limits", "tests/cases/values_small.limits.toml"]


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def cells(tmp_path, lines):
    """The table's cells by row name, from value lines checked against the small specification."""
    spec, found = figures.load(write(tmp_path, HEADER + "\n".join(lines) + "\n"), LIMITS)
    about = {row.about: row.name for row in spec.rows}
    rows = [line[2:-2].split(" | ") for line in figures.table(spec, found)[2:]]
    return {about[row[0]]: row[2:] for row in rows}


def run(argv, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status = figures.main(argv, commit="0123abc")
    out, err = capsys.readouterr()
    return status, out, err


# spans of values.csv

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
    (HEADER + "rin,tt sample 1,nan,kOhm,layout\n", "line 2"),
    (HEADER + "rin,tt sample 1,900,kOhm,layout\nrin,tt sample 2,0.9,MOhm,layout\n", "line 3"),
])
def test_garbled_file_is_refused(tmp_path, text, words):
    with pytest.raises(figures.FiguresError) as problem:
        figures.read(write(tmp_path, text))
    assert words in str(problem.value)


# the table

def test_small_table_is_regenerated(capsys, monkeypatch):
    status, out, err = run(SMALL, capsys, monkeypatch)
    assert (status, err) == (0, "")
    assert out == (CASES / "results_small.md").read_text()


@pytest.mark.parametrize("row, values, unit, cell", [
    ("rin", ("812", "749.9"), "kOhm", "749.9 kOhm"),
    ("cin", ("0.52", "0.61"), "pF", "0.6100 pF"),
    ("noise", ("27.6", "45.2"), "uV rms", "45.20 uV rms"),
    ("equal_cin_up", ("1.02", "0.97"), "", "0.9700 to 1.020"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(tmp_path, row, values, unit, cell, reverse):
    values = values[::-1] if reverse else values
    lines = [f"{row},tt sample {k},{value},{unit},layout" for k, value in enumerate(values, 1)]
    assert cells(tmp_path, lines)[row] == [cell, "-", "-"]


@pytest.mark.parametrize("row, value, unit, cell", [
    ("rin", "749.9", "kOhm", "749.9 kOhm"),
    ("cin", "1.401", "pF", "1.401 pF"),
    ("equal_cin_up", "0.949", "", "0.9490 to 0.9490"),
    ("equal_cin_up", "1.051", "", "1.051 to 1.051"),
    ("monotonic", "-0.01", "mV", "-0.01000 mV"),
])
def test_past_a_limit_the_value_is_still_printed(tmp_path, row, value, unit, cell):
    assert cells(tmp_path, [f"{row},ss sample 1,{value},{unit},layout"])[row] == ["-", cell, "-"]


def test_the_block_specification_is_read():
    spec = figures.read_limits(ROOT / "signoff" / "envdet.limits.toml")
    assert spec.corners and all(figures.limit(row) for row in spec.rows)


# refusals

@pytest.mark.parametrize("column", figures.COLUMNS)
def test_missing_column_is_refused(tmp_path, capsys, monkeypatch, column):
    names = [name for name in ("row", "where", "value", "unit", "netlist") if name != column]
    values = write(tmp_path, ",".join(names) + "\n" + ",".join(["rin", "tt sample 1", "900", "kOhm", "layout"][:4]) + "\n")
    status, out, err = run([str(values), "--limits", str(LIMITS)], capsys, monkeypatch)
    assert (status, out) == (2, "")
    assert err == f"figures: {values}: the header lacks {column} of signoff's row, where, value, unit\n"


@pytest.mark.parametrize("lines, words", [
    (["rin,tt sample 1,lots,kOhm,layout"], "line 2"),
    (["rin,,900,kOhm,layout"], "line 2"),
    (["rin,sf sample 1,900,kOhm,layout"], "corner sf of rin is not in"),
    (["rout,tt sample 1,900,kOhm,layout"], "row rout is not in"),
    (["rin,tt sample 1,0.9,MOhm,layout"], "rin is in 'MOhm'"),
])
def test_garbled_values_are_refused(tmp_path, capsys, monkeypatch, lines, words):
    values = write(tmp_path, HEADER + "\n".join(lines) + "\n")
    status, out, err = run([str(values), "--limits", str(LIMITS)], capsys, monkeypatch)
    assert (status, out) == (2, "")
    assert err.startswith(f"figures: {values}: ") and words in err and err.count("\n") == 1


@pytest.mark.parametrize("text, words", [
    ("[[spec]\nname = 'rin'\n", "not TOML"),
    ("[[spec]]\nname = 'rin'\nmin = 750\n", "no [[corner]]"),
    ("[[corner]]\nname = 'tt'\n", "no [[spec]]"),
    ("[[corner]]\nname = 'tt'\n[[spec]]\nmin = 750\n", "has no name"),
    ("[[corner]]\nname = 'tt'\n[[spec]]\nname = 'rin'\nmin = '750'\n", "rin is not a number"),
])
def test_garbled_limits_are_refused(tmp_path, capsys, monkeypatch, text, words):
    limits = write(tmp_path, text, "limits.toml")
    status, out, err = run(["tests/cases/values_small.csv", "--limits", str(limits)], capsys, monkeypatch)
    assert (status, out) == (2, "")
    assert err.startswith(f"figures: {limits}: ") and words in err and err.count("\n") == 1


@pytest.mark.parametrize("flag", ["values", "--limits", "--readme"])
def test_missing_input_is_refused(tmp_path, capsys, monkeypatch, flag):
    absent = str(tmp_path / "absent")
    argv = {"values": [absent, "--limits", str(LIMITS)], "--limits": [SMALL[0], "--limits", absent],
            "--readme": SMALL + ["--readme", absent]}[flag]
    status, out, err = run(argv, capsys, monkeypatch)
    assert (status, out, err) == (2, "", f"figures: {absent}: no such file\n")


def test_command_refuses_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "arledsizer.figures", str(tmp_path / "absent.csv")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert result.stderr.strip() == f"figures: {tmp_path / 'absent.csv'}: no such file"


# the readme block

def test_readme_block_is_replaced(tmp_path, capsys, monkeypatch):
    readme = write(tmp_path, "## Results\n\n<!-- generated by arledsizer.figures, do not edit -->\n| old |\n"
                             "<!-- end of generated results -->\n\nThe figures come from signoff.\n", "README.md")
    argv = SMALL + ["--readme", str(readme)]
    for _ in range(2):
        assert run(argv, capsys, monkeypatch) == (0, "", "")
        table = (CASES / "results_small.md").read_text().replace(" at commit", f" --readme {readme} at commit")
        assert readme.read_text() == "## Results\n\n" + table + "\nThe figures come from signoff.\n"


@pytest.mark.parametrize("text", [
    "## Results\n\n| old |\n",
    "<!-- generated by arledsizer.figures -->\n| old |\n",
    "| old |\n<!-- end of generated results -->\n",
    "<!-- end of generated results -->\n<!-- generated by arledsizer.figures -->\n",
])
def test_readme_without_markers_is_refused(tmp_path, capsys, monkeypatch, text):
    readme = write(tmp_path, text, "README.md")
    status, out, err = run(SMALL + ["--readme", str(readme)], capsys, monkeypatch)
    assert (status, out) == (2, "")
    assert err.startswith(f"figures: {readme}: needs one line") and err.count("\n") == 1
    assert readme.read_text() == text


def test_commit_marks_local_changes(tmp_path, monkeypatch):
    def git(*words):
        return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                              cwd=tmp_path, capture_output=True, text=True, check=True).stdout.strip()

    git("init", "-q")
    write(tmp_path, "one\n", "file.txt")
    git("add", "file.txt")
    git("commit", "-q", "-m", "one")
    monkeypatch.chdir(tmp_path)
    assert report.commit() == git("rev-parse", "--short", "HEAD")
    write(tmp_path, "two\n", "file.txt")
    assert report.commit() == git("rev-parse", "--short", "HEAD") + " with local changes"
