import subprocess

import klayout.db as db
import numpy as np
import pytest

from arledsizer import islands, kit, ladder, tables, well
from conftest import CASES, ROOT, draw, refused, well_command

PARAMS = CASES / "well_params.tcl"
EXTRACTED = CASES / "islands_extracted.spice"
MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"


def ladder_islands():
    drawn = ladder.Ladder()
    return well.ladder_islands(drawn.devices, drawn.width, drawn.length, drawn.fingers)


# geometry

@pytest.mark.parametrize("lines", [
    [],
    # under three stages, whose width gives the stack columns: under one stage a single column of 12 or 20
    # fingers has no room for 16 taps (Layout, Refused input)
    ["set stages 3", "set ladder_w 60", "set ladder_fingers 12"],
    ["set ladder_devices 24", "set ladder_l 1"],
    ["set stages 3", "set ladder_w 200", "set ladder_fingers 20"],
])
def test_gds_islands_match_the_ladder_sizes(params, tmp_path, lines):
    path = params(*lines)
    result = draw(path, tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]
    drawn = well.from_gds(tmp_path / "out" / "envdet.gds").islands
    sizes = ladder.from_params(path)
    planned = well.ladder_islands(sizes.devices, sizes.width, sizes.length, sizes.fingers)
    assert [island.net for island in drawn] == [island.net for island in planned]
    for found, sized in zip(drawn, planned):
        assert found.area == pytest.approx(sized.area, rel=0.05), found.net
        assert found.perimeter == pytest.approx(sized.perimeter, rel=0.05), found.net


def test_drawn_block_has_an_island_a_stack_device(tmp_path):
    result = draw(ROOT / "layout" / "envdet_params.tcl", tmp_path / "out")
    assert result.returncode == 0, result.stderr[-2000:]
    drawn = well.from_gds(tmp_path / "out" / "envdet.gds").islands
    assert len(drawn) == ladder.Ladder().devices == 34
    assert drawn[0].net == "vss" and drawn[-1].net == "x_ladder_t[33]"
    # 24 fingers of 0.5 um at 0.79 um pitch plus 1.67 um, and 5 um plus 1.79 um
    assert drawn[7].area == pytest.approx(20.63 * 6.79, rel=0.05)
    assert drawn[7].perimeter == pytest.approx(2 * (20.63 + 6.79), rel=0.05)
    # t[0] at the top left, down the first column, up the next where there is one
    assert drawn[0].box[1] > drawn[1].box[1]
    columns = sorted({round(island.box[0], 3) for island in drawn})
    rows = len(drawn) // len(columns)
    assert all(drawn[k].box[1] > drawn[k + 1].box[1] for k in range(rows - 1))
    if len(columns) > 1:
        assert drawn[rows].box[0] > drawn[rows - 1].box[0] and drawn[rows + 1].box[1] > drawn[rows].box[1]


def test_parameter_file_gives_the_ladder_islands():
    drawn = well.from_params(PARAMS)
    assert len(drawn.islands) == 16
    assert drawn.islands[3].area == pytest.approx(11.15 * 6.79)


def test_gds_with_no_islands_is_refused(small_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(small_gds))
    top = layout.cell("envdet")
    ladder_cell = layout.cell("envdet_ladder")
    nwell = layout.layer(64, 20)
    box = next(instance for instance in top.each_inst() if instance.cell_index == ladder_cell.cell_index()).bbox()
    top.shapes(nwell).insert(box)
    filled = tmp_path / "filled.gds"
    layout.write(str(filled))
    with pytest.raises(well.WellError, match="no p-well island of the ladder"):
        well.from_gds(filled)
    result = well_command("insert", EXTRACTED, "--gds", filled, "--out", tmp_path / "judged.spice")
    assert refused(result, str(filled), "no p-well island of the ladder")


def test_stack_out_of_order_is_refused():
    def piece(x, y):
        return ((x, y, x + 10, y + 5), 50.0, 30.0)
    pieces = [piece(0, 0), piece(0, -6), piece(11, -6), piece(11, 0), piece(22, 0)]
    stack = well._stack(pieces, "case")
    assert [island.box[:2] for island in stack] == [(0, 0), (0, -6), (11, -6), (11, 0), (22, 0)]
    assert [island.net for island in stack][:2] == ["vss", "x_ladder_t[1]"]
    with pytest.raises(well.WellError, match="column 1 at x = 11 um holds 1 islands where the first holds 2"):
        well._stack([piece(0, 0), piece(0, -6), piece(11, -6), piece(22, 0), piece(22, -6)], "case")
    with pytest.raises(well.WellError, match="column 2 at x = 22 um does not start"):
        well._stack([piece(0, 0), piece(0, -6), piece(11, 0), piece(11, -6), piece(22, -6)], "case")


# insertion

def test_insertion_adds_one_junction_an_island(tmp_path):
    out = tmp_path / "judged.spice"
    result = well_command("insert", EXTRACTED, "--params", PARAMS, "--out", out)
    assert result.returncode == 0, result.stderr
    assert "8 nfet bodies moved onto 4 body nodes, 32 elements added" in result.stdout
    junctions = {line.split()[0]: line.split() for line in out.read_text().splitlines() if line.startswith("Cisl_")}
    assert len(junctions) == 16
    assert junctions["Cisl_0"][1:3] == ["vss", "vdd"]
    assert junctions["Cisl_5"][1:3] == ["x_ladder_t[5]", "vdd"]
    # island 5 of 16: 11.15 um x 6.79 um (75.71 um^2, 35.88 um) at ss, 0.36 V x 11/16 = 0.2475 V reverse:
    # 4.631e-16 * 75.71 * 1.4212^-0.33982 + 4.5329e-16 * 35.88 * 1.4628^-0.23357
    hand = 3.1113e-14 + 1.4882e-14
    assert float(junctions["Cisl_5"][3]) == pytest.approx(hand, rel=0.05)
    assert well_command("check", out, "--params", PARAMS).returncode == 0


def test_gds_insertion_matches_the_parameter_file(small_gds, tmp_path):
    from_gds, from_params = tmp_path / "gds.spice", tmp_path / "params.spice"
    assert well_command("insert", EXTRACTED, "--gds", small_gds, "--out", from_gds).returncode == 0
    assert well_command("insert", EXTRACTED, "--params", PARAMS, "--out", from_params).returncode == 0

    def values(path):
        return {line.split()[0]: float(line.split()[3]) for line in path.read_text().splitlines()
                if line.startswith("Cisl_")}

    drawn, planned = values(from_gds), values(from_params)
    assert drawn.keys() == planned.keys() and len(drawn) == 16
    for name, value in drawn.items():
        assert value == pytest.approx(planned[name], rel=0.05), name


def test_netlist_without_a_tap_net_is_refused(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines()
                             if "x_ladder_t[7]" not in line) + "\n")
    result = well_command("insert", cut, "--params", PARAMS, "--out", tmp_path / "judged.spice")
    assert refused(result, "cut.spice", "no net x_ladder_t[7]", "island 7 of 16")
    assert not (tmp_path / "judged.spice").exists()
    with pytest.raises(well.WellError, match=r"no net x_ladder_t\[7\]"):
        well.insert(cut.read_text(), well.from_params(PARAMS), str(cut))


def test_netlist_with_a_tap_beyond_the_islands_is_refused(tmp_path):
    extra = tmp_path / "extra.spice"
    extra.write_text(EXTRACTED.read_text().replace("X27 vdd vdd x_ladder_t[15]",
                                                   "X27 vdd vdd x_ladder_t[16]"))
    result = well_command("insert", extra, "--params", PARAMS, "--out", tmp_path / "judged.spice")
    assert refused(result, "net x_ladder_t[16] has no island among the 16")


def test_judged_netlist_short_of_a_junction_fails(tmp_path):
    out = tmp_path / "judged.spice"
    assert well_command("insert", EXTRACTED, "--params", PARAMS, "--out", out).returncode == 0
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in out.read_text().splitlines() if not line.startswith("Cisl_3 ")) + "\n")
    result = well_command("check", cut, "--params", PARAMS)
    assert refused(result, "15 island junctions for 16 drawn islands", "none for x_ladder_t[3]")


# reverse current and capacitance for the ladder model

def test_kit_diode_reads_the_library():
    diode = islands.kit_diode()
    assert diode == {"js": 1.4693e-17, "jsw": 7.41e-18, "n": 1.0791, "eg": 1.17, "xti": 3.0, "tref": 30.0}


@pytest.mark.parametrize("text, words", [
    (None, "no such model file"),
    (".subckt other a c\n+ js = 1e-17\n.ends\n", "no .subckt sky130_fd_pr__model__parasitic__diode_pw2dn"),
    (".subckt sky130_fd_pr__model__parasitic__diode_pw2dn a c\n+ js = {1e-17*mult}\n.ends\n", "no plain number for js"),
])
def test_kit_diode_refuses_a_garbled_library(tmp_path, text, words):
    path = tmp_path / "diodes.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(well.WellError, match=words):
        islands.kit_diode(path)


def test_current_matches_the_kit_hand_figure():
    # at tref, 0.3 V reverse: js * A + jsw * P, (1 - exp(-0.3 / (1.0791 * 0.026123))) = 1 - 2.4e-5
    island = well.Island("vss", 140.0777, 54.84)
    hand = 1.4693e-17 * 140.0777 + 7.41e-18 * 54.84
    assert islands.currents([island], "ff", 30.0, [0.14], 0.44)[0] == pytest.approx(hand, rel=0.001)


def test_current_follows_ngspice(tmp_path):
    sizes = ladder_islands()[:1]
    model = kit.pdk_root() / f"sky130A/libs.tech/ngspice/parasitics/{MODEL}.model.spice"
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    cases = [(temperature, bias) for temperature in (0.0, 27.0, 70.0) for bias in (0.013, 0.1, 0.44)]
    lines = ["island junction against the kit's diode", f".lib {kit.library()} ff",
             ".param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}",
             ".param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}",
             f".include {model}", ".option gmin=1e-25",
             f"d1 a 0 {MODEL} area={sizes[0].area:.6g} pj={sizes[0].perimeter:.6g}", "va a 0 dc 0",
             ".control"]
    for temperature, bias in cases:
        lines += [f"set temp = {temperature:g}", f"alter va dc = {-bias:g}", "op", "echo current $&i(va)"]
    lines += ["quit", ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("current ")]
    assert len(found) == len(cases), result.stdout[-2000:] + result.stderr[-2000:]
    for (temperature, bias), measured in zip(cases, found):
        model_current = islands.currents(sizes, "ff", temperature, [0.44 - bias], 0.44)[0]
        assert model_current == pytest.approx(measured, rel=0.02), (temperature, bias)


def test_tap_currents_flow_into_every_tap():
    drawn = ladder.Ladder()
    taps = 0.44 * np.arange(drawn.devices) / drawn.devices
    current = islands.tap_currents(drawn, "ff", 27.0, taps, 0.44)
    assert current.shape == (34,)
    assert np.all(current > 0) and np.all(np.diff(current) < 0)
    assert current.sum() == pytest.approx(50.9e-15, rel=0.02)


def test_capacitance_follows_the_junction_formula():
    table = tables.Table("nfet_01v8_lvt")
    sizes = ladder_islands()
    taps = 0.36 * np.arange(34) / 34
    found = islands.capacitances(sizes, table, "ss", 27.0, taps, 0.36)
    for k in (0, 20, 33):
        formula = well.junction(sizes[k].area, sizes[k].perimeter, 0.36 - taps[k], "ss")
        assert found[k] == pytest.approx(formula, rel=0.01), k


@pytest.mark.parametrize("args, words", [
    (("ff", 27.0, [0.1, 0.2], 0.44), "2 tap voltages for 34 islands"),
    (("hot", 27.0, np.zeros(34), 0.44), "corner 'hot'"),
    (("ff", 27.0, np.full(34, np.nan), 0.44), "not a number"),
])
def test_current_refuses_bad_input(args, words):
    with pytest.raises(well.WellError, match=words):
        islands.tap_currents(ladder.Ladder(), *args)
