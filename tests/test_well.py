import klayout.db as db
import pytest

from arledsizer import well
from arledsizer.params import ParamsError
from conftest import CASES, ROOT, draw, refused, well_command

PARAMS = CASES / "well_params.tcl"


# junction

def test_junction_matches_the_hand_calculation():
    # 0.236 V reverse, tt: 3.824e-16 * 901 * 1.40164^-0.33982 + 3.743e-16 * 245 * 1.44129^-0.23357
    hand = 3.0719e-13 + 8.420e-14
    assert well.junction(901, 245, 0.236, "tt") == pytest.approx(hand, rel=0.05)
    assert well.junction(901, 245, 0.236, "tt") == pytest.approx(hand, rel=0.002)


def test_junction_is_largest_at_ss_and_least_reverse_bias():
    assert well.junction(100, 40, 0.18, "ss") > well.junction(100, 40, 0.18, "tt") > well.junction(100, 40, 0.18, "ff")
    assert well.junction(100, 40, 0.18) > well.junction(100, 40, 0.44)
    assert well.junction(100, 40, 0.44) < well.junction(100, 40, 0.18)


@pytest.mark.parametrize("args", [(-1, 40, 0.2, "tt"), (100, 40, -0.4, "tt"), (100, 40, 0.2, "nokit")])
def test_junction_refuses_impossible_input(args):
    with pytest.raises(ValueError):
        well.junction(*args)


# network from the parameter file

def test_network_has_four_elements_a_device():
    drawn = well.from_params(PARAMS)
    elements = well.network(drawn).elements
    assert len(drawn.devices) == 4
    assert len(elements) == 16
    assert {element.nodes for element in elements if element.name.startswith("Rpw_")} == {
        (f"pw_{device.name}", "vbulk") for device in drawn.devices}


def test_columns_share_the_whole_pwell():
    drawn = well.from_params(ROOT / "layout" / "envdet_params.tcl")
    x1, y1, x2, y2 = drawn.pwell
    elements = well.network(drawn).elements
    total = sum(element.value for element in elements if element.kind == "C")
    area, edge = (x2 - x1) * (y2 - y1), 2 * (x2 - x1 + y2 - y1)
    assert total == pytest.approx(well.junction(area, edge), rel=1e-6)
    conductance = sum(1 / element.value for element in elements if element.name.startswith("Rdnw_"))
    sheet = well.spreading(x2 - x1, y2 - y1, (0, 0, x2 - x1, y2 - y1), well.DNWELL_SHEET)
    assert 1 / conductance == pytest.approx(sheet, rel=1e-6)


def test_per_finger_network_splits_each_device():
    drawn = well.from_params(PARAMS)
    merged = well.network(drawn).by_name()
    split = well.network(drawn, per_finger=True).by_name()
    device = drawn.devices[0].name
    assert split[f"Rpw_{device}_0"].value == pytest.approx(2 * merged[f"Rpw_{device}"].value)
    assert split[f"Cpw_{device}_1"].value == pytest.approx(merged[f"Cpw_{device}"].value / 2)


@pytest.mark.parametrize("lines, words", [
    (["set w wide"], ["w = 'wide' is not a number"]),
    (["set stage(up4) {w 20}"], ["stage(up4) names no stage"]),
    (["set stage(up1) {depth 20}"], ["stage(up1) sets depth"]),
])
def test_garbled_parameter_file_is_refused(tmp_path, lines, words):
    path = tmp_path / "params.tcl"
    path.write_text(PARAMS.read_text() + "\n".join(lines) + "\n")
    with pytest.raises((well.WellError, ParamsError)) as problem:
        well.from_params(path)
    assert all(word in str(problem.value) for word in words)


def test_missing_parameter_file_is_refused(tmp_path):
    result = well_command("network", "--params", tmp_path / "absent.tcl")
    assert refused(result, "absent.tcl", "not found")


# network from the GDS against the parameter file

@pytest.mark.parametrize("lines", [
    [],
    ["set w 30"],
    ["set l 0.5", "set fingers 8", "set w 40"],
    ["set stages 3", "set stage(up2) {w 48}"],
    ["set stages 2", "set cc_w 20", "set ch_w 20"],
])
def test_gds_and_parameter_file_give_the_same_network(params, tmp_path, lines):
    path = params(*lines)
    result = draw(path, tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]
    drawn = well.network(well.from_gds(tmp_path / "out" / "envdet.gds")).by_name()
    planned = well.network(well.from_params(path)).by_name()
    assert drawn.keys() == planned.keys()
    for name, element in drawn.items():
        assert element.nodes == planned[name].nodes
        assert element.value == pytest.approx(planned[name].value, rel=0.05), name


def without_layer(gds, target, number, datatype):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(number, datatype)
    layout.clear_layer(index)
    layout.write(str(target))
    return target


@pytest.mark.parametrize("layer, number, datatype", [("dnwell", 64, 18), ("tap", 65, 44)])
def test_gds_without_a_layer_is_refused(small_gds, tmp_path, layer, number, datatype):
    gds = without_layer(small_gds, tmp_path / "cut.gds", number, datatype)
    result = well_command("insert", CASES / "well_extracted.spice", "--gds", gds, "--out", tmp_path / "judged.spice")
    assert refused(result, str(gds), f"layer {layer} ({number}/{datatype}) is missing")
    assert not (tmp_path / "judged.spice").exists()


def test_missing_gds_is_refused(tmp_path):
    result = well_command("network", "--gds", tmp_path / "absent.gds")
    assert refused(result, "absent.gds", "no such GDS")


# insertion

def test_insertion_moves_every_body_and_prints_the_count(small_gds, tmp_path):
    out = tmp_path / "judged.spice"
    result = well_command("insert", CASES / "well_extracted.spice", "--gds", small_gds, "--out", out, "--no-islands")
    assert result.returncode == 0, result.stderr
    assert "8 nfet bodies moved onto 4 body nodes, 16 elements added" in result.stdout
    lines = out.read_text().splitlines()
    bodies = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and "nfet" in line:
            bodies.setdefault(words[4], set()).add(frozenset((words[1], words[3])))
    assert len(bodies) == 4
    assert all(name.startswith("pw_") and len(nets) == 1 for name, nets in bodies.items())
    assert sum(line.startswith(("Rpw_", "Cpw_", "Cpt_", "Rdnw_")) for line in lines) == 16
    assert lines[-1] == ".ends"
    assert well_command("check", out, "--gds", small_gds, "--no-islands").returncode == 0


def test_insertion_leaves_the_ladder_nfets_alone(small_gds, tmp_path):
    out = tmp_path / "judged.spice"
    result = well_command("insert", CASES / "well_ladder.spice", "--gds", small_gds, "--out", out, "--no-islands")
    assert result.returncode == 0, result.stderr
    assert "8 nfet bodies moved onto 4 body nodes" in result.stdout
    lines = out.read_text().splitlines()
    assert "X12 vdd vdd t1 t1 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5" in lines
    assert "X13 t1 code3 vbulk vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1" in lines
    assert well_command("check", out, "--gds", small_gds, "--no-islands").returncode == 0


def test_per_finger_insertion_gives_every_finger_a_node(tmp_path):
    out = tmp_path / "judged.spice"
    result = well_command("insert", CASES / "well_extracted.spice", "--params", PARAMS, "--out", out, "--per-finger",
                 "--no-islands")
    assert result.returncode == 0, result.stderr
    assert "8 nfet bodies moved onto 8 body nodes" in result.stdout


@pytest.mark.parametrize("case, words", [
    ("well_no_nfet.spice", ["well_no_nfet.spice", "no nfet with its body on vbulk"]),
    ("well_garbled.spice", ["well_garbled.spice", "garbled device line 'X3 outp a1"]),
    ("well_stray.spice", ["well_stray.spice", "X6 on nets c1, q7 matches no drawn device"]),
    ("absent.spice", ["absent.spice", "no such netlist"]),
])
def test_bad_netlist_is_refused(tmp_path, case, words):
    result = well_command("insert", CASES / case, "--params", PARAMS, "--out", tmp_path / "judged.spice")
    assert refused(result, *words), result.stderr
    assert not (tmp_path / "judged.spice").exists()


def test_netlist_with_a_finger_less_than_drawn_is_refused(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("\n".join(line for line in (CASES / "well_extracted.spice").read_text().splitlines()
                              if not line.startswith("X5 ")) + "\n")
    result = well_command("insert", path, "--params", PARAMS, "--out", tmp_path / "judged.spice")
    assert refused(result, "envdet_dn1_left has 1 fingers in the netlist, 2 drawn")


# judged netlist of the block

def test_build_writes_a_body_resistor_for_every_device(built):
    judged = (built / "build" / "well" / "envdet.spice").read_text()
    assert sum(line.startswith("Rpw_") for line in judged.splitlines()) == 4
    result = well_command("check", built / "build" / "well" / "envdet.spice", "--gds", built / "build" / "gds" / "envdet.gds")
    assert result.returncode == 0, result.stderr
    assert "4 body resistors for 4 devices" in result.stdout


@pytest.mark.parametrize("drop", ["Rpw_envdet_up1_left ", "Rpw_envdet_dn1_right "])
def test_judged_netlist_short_of_a_body_resistor_fails(built, tmp_path, drop):
    text = (built / "build" / "well" / "envdet.spice").read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n")
    result = well_command("check", cut, "--gds", built / "build" / "gds" / "envdet.gds")
    assert refused(result, "3 body resistors for 4 drawn devices", drop.strip()[4:])


def test_judged_netlist_with_a_body_off_the_network_fails(built, tmp_path):
    lines = (built / "build" / "well" / "envdet.spice").read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("X") and "nfet" in line)
    words = lines[first].split()
    words[4] = "vbulk"
    lines[first] = " ".join(words)
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(lines) + "\n")
    result = well_command("check", cut, "--gds", built / "build" / "gds" / "envdet.gds")
    assert refused(result, "1 nfets with their body off the well network")


def test_judged_netlist_with_a_garbled_device_line_fails(built, tmp_path):
    lines = (built / "build" / "well" / "envdet.spice").read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("X") and "nfet" in line)
    lines[first] = " ".join(lines[first].split()[:2] + ["sky130_fd_pr__nfet_01v8_lvt"])
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(lines) + "\n")
    result = well_command("check", cut, "--gds", built / "build" / "gds" / "envdet.gds")
    assert refused(result, "cut.spice", "garbled device line")
