import subprocess

import klayout.db as db


def make(tree, *targets):
    return subprocess.run(["make", "-C", str(tree), *targets], capture_output=True, text=True, timeout=600)


def test_build_makes_netlist_and_gds_from_source(tree):
    result = make(tree, "netlist", "layout")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    netlist = (tree / "build" / "netlist" / "envdet.spice").read_text()
    assert ".subckt envdet rf outp outn vcm vbulk vdd vss code[3] code[2] code[1] code[0]" in netlist
    # two a stage, 34 in the stack, two a mux
    assert netlist.count("sky130_fd_pr__nfet_01v8_lvt") == 4 + 34 + 2
    layout = db.Layout()
    layout.read(str(tree / "build" / "gds" / "envdet.gds"))
    top = layout.top_cell()
    assert top.name == "envdet"
    labels = {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each() if shape.is_text()}
    labels |= {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    assert {"rf", "outp", "outn", "vcm", "vbulk", "vdd", "vss", "code[3]", "code[2]", "code[1]", "code[0]"} <= labels


def test_missing_parameter_file_stops_the_build(tree):
    (tree / "layout" / "envdet_params.tcl").unlink()
    result = make(tree, "layout")
    assert result.returncode != 0
    assert "parameter file layout/envdet_params.tcl not found" in result.stdout + result.stderr
    assert not (tree / "build" / "gds" / "envdet.gds").exists()
