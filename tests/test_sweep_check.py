import importlib.util
import re
import shutil
import subprocess
import sys

import pytest

from arledsizer import ladder, model, params, spice
from conftest import ROOT, CASES, copy_tree, refused

SCRIPT = ROOT / "sim" / "sweep" / "point.py"


def load():
    spec = importlib.util.spec_from_file_location("sweep_point", SCRIPT)
    found = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(found)
    return found


point = load()


def devices(lines):
    """Instance name against its nets, cell and parameters, with the spaces taken out of expressions."""
    found = {}
    for line in lines:
        words = re.findall(r"\w+='[^']*'|\S+", line)
        if not words or words[0][0] not in "Xx":
            continue
        nets = tuple(word for word in words[1:] if "=" not in word)
        sizes = dict(word.replace(" ", "").split("=", 1) for word in words[1:] if "=" in word)
        assert words[0] not in found, f"{words[0]} twice"
        found[words[0]] = (nets, sizes)
    return found


def cell(lines, name):
    start, end = spice.subcircuit(lines, name)
    return lines[start:end + 1]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The drawn block's xschem netlist, made from source as make netlist makes it."""
    tree = copy_tree(tmp_path_factory.mktemp("xschem"))
    result = subprocess.run(["make", "-C", str(tree), "netlist"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return tree / "build" / "netlist" / "envdet.spice"


def test_the_drawn_ladder_matches_xschem_device_for_device(schematic):
    theirs = spice.logical_lines(schematic.read_text())
    ours = point.block(model.Sizes.from_params(params.DRAWN), ladder.from_params(params.DRAWN), schematic).splitlines()
    for name in ("envdet_ladder", "envdet_mux", "envdet_inv"):
        expected, written = devices(cell(theirs, name)), devices(cell(ours, name))
        assert written == expected, name
    stack = devices(cell(ours, "envdet_ladder"))
    assert sum(name.startswith("XXS[") for name in stack) == 34
    assert sum(value[0][-1] == "envdet_mux" for value in stack.values()) == 15
    assert sum(value[0][-1] == "envdet_inv" for value in stack.values()) == 4
    # the block's ports and its ladder instance, as the schematic's top cell has them
    assert cell(ours, "envdet")[0] == " ".join(cell(theirs, "envdet")[0].split())
    assert devices(cell(ours, "envdet"))["x_ladder"] == devices(cell(theirs, "envdet"))["x_ladder"]


def test_another_stack_keeps_the_tree_on_the_lowest_taps():
    lines = point.ladder_cell(ladder.Ladder(16, 60.0, 0.5, 12))
    found = devices(lines)
    assert found["XXS[15]"][0][:4] == ("vdd", "vdd", "t[15]", "t[15]")
    assert found["XXS[0]"][0][:4] == ("t[1]", "t[1]", "vss", "vss")
    assert found["x0[0]"][0][:3] == ("vss", "t[1]", "m0[0]")
    assert found["x0[7]"][0][:3] == ("t[14]", "t[15]", "m0[7]")
    assert found["XXS[3]"][1]["W"] == "60" and found["XXS[3]"][1]["nf"] == "12"


def test_the_conversion_wrapper_ties_the_code_bits():
    assert "xblock rf outp outn vcm vbulk vdd vss vdd vss vdd vss envdet_block" in point.at_code(10)
    assert "vss vss vss vss envdet_block" in point.at_code(0)
    assert "vdd vdd vdd vdd envdet_block" in point.at_code(15)


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT,
                          timeout=120)


def test_a_missing_parameter_file_is_refused(tmp_path):
    result = run_script(tmp_path / "absent.tcl", "--work", tmp_path / "work")
    assert refused(result, "absent.tcl", "not found"), result.stderr
    assert not (tmp_path / "work").exists()


def test_a_garbled_parameter_file_is_refused(tmp_path):
    result = run_script(CASES / "params_garbled.tcl", "--work", tmp_path / "work")
    assert refused(result, "params_garbled.tcl"), result.stderr


def test_a_missing_xschem_netlist_is_refused(tmp_path):
    result = run_script(params.DRAWN, "--schematic", tmp_path / "none.spice", "--work", tmp_path / "work")
    assert refused(result, "none.spice", "make netlist"), result.stderr


# the picker, each tolerance just past and just inside in both senses

@pytest.mark.parametrize("kind", ["rin", "cin", "bandwidth", "noise", "branch"])
def test_relative_tolerances(kind):
    tolerance, reference = point.TOLERANCE[kind], 100.0
    assert not point.within(reference * (1 + tolerance * 1.001), reference, kind)
    assert not point.within(reference * (1 - tolerance * 1.001), reference, kind)
    assert point.within(reference * (1 + tolerance * 0.999), reference, kind)
    assert point.within(reference * (1 - tolerance * 0.999), reference, kind)


def test_code_tolerance():
    assert not point.within(7, 5, "code") and not point.within(3, 5, "code")
    assert point.within(6, 5, "code") and point.within(4, 5, "code")


def test_ratio_tolerance():
    assert not point.within(1.9201, 1.9, "ratio") and not point.within(1.8799, 1.9, "ratio")
    assert point.within(1.9199, 1.9, "ratio") and point.within(1.8801, 1.9, "ratio")


def test_a_figure_that_is_not_a_number_or_a_zero_reference_misses():
    assert not point.within(float("nan"), 1.0, "rin")
    assert not point.within(1.0, float("inf"), "cin")
    assert not point.within(1.0, 0.0, "noise")


def test_a_miss_is_listed_as_a_miss():
    row = point.Row("ss", "bandwidth at code 15 (Hz)", 48.0, 41.6, "bandwidth")
    assert not row.held and row.cells()[-1] == "miss" and row.cells()[-2] == "15 %"
    assert point.Row("tt", "trimmed code", 0, 1, "code").cells()[2:] == ("0", "1", "1 code", "held")


# the run folder's .spiceinit

def test_spice_run_writes_one_thread_and_the_kit_settings(tmp_path):
    spice.run("probe\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n", tmp_path, "probe", timeout=30)
    point.spiceinit_holds(tmp_path)


def test_a_spiceinit_without_one_thread_is_refused(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    with pytest.raises(point.Refused, match="num_threads=1"):
        point.spiceinit_holds(tmp_path)


@pytest.mark.parametrize("name, words", [("absent.tcl", ["absent.tcl", "not found"]),
                                         (CASES / "params_garbled.tcl", ["params_garbled.tcl"])])
def test_the_span_check_refuses_a_missing_or_garbled_parameter_file(tmp_path, name, words):
    path = name if isinstance(name, type(CASES)) else tmp_path / name
    result = subprocess.run([sys.executable, str(ROOT / "sim" / "sweep" / "span.py"), str(path), "--work",
                             str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert refused(result, *words), result.stderr
