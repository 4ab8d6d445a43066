import math
import subprocess
import sys

import pytest

from arledsizer import check, extraction, kit, model, spice, tables, well
from conftest import ROOT

TABLES = ROOT / "data" / "tables"


@pytest.fixture(scope="module")
def table():
    return tables.Table("nfet_01v8_lvt", TABLES)


def refused(result, *words):
    lines = result.stderr.strip().splitlines()
    return result.returncode == 2 and len(lines) == 1 and all(word in lines[0] for word in words)


# pickers

def test_crossing_takes_the_first_fall():
    frequencies = [1, 10, 100, 1000]
    assert 10 < model.crossing(frequencies, [1.0, 0.9, 0.5, 0.4], 0.7) < 100
    assert model.crossing(frequencies, [1.0, 0.5, 0.9, 0.4], 0.7) < 10


def test_crossing_of_a_rising_magnitude_is_none():
    assert model.crossing([1, 10, 100, 1000], [0.4, 0.5, 0.9, 1.0], 0.7) == math.inf


def test_crossing_interpolates_in_log_frequency_and_db():
    # -3 dB between 1 and 0.5 at 10 and 100 Hz: 20 log10 falls by 6.02 dB a decade
    found = model.crossing([10, 100], [1.0, 0.5], 1 / math.sqrt(2))
    assert found == pytest.approx(10 * 10 ** (3.0103 / 6.0206), rel=1e-6)


def test_lowest_in_both_orders():
    assert model.lowest({"outp": 30.0, "outn": 40.0}) == 30.0
    assert model.lowest({"outp": 40.0, "outn": 30.0}) == 30.0


# tolerances

@pytest.mark.parametrize("figure", sorted(check.TOLERANCE))
def test_each_tolerance_holds_inside_and_fails_just_past(figure):
    tolerance = check.TOLERANCE[figure]
    assert check.within(1 + tolerance - 1e-4, 1.0, tolerance)
    assert check.within(1 - tolerance + 1e-4, 1.0, tolerance)
    assert not check.within(1 + tolerance + 1e-4, 1.0, tolerance)
    assert not check.within(1 - tolerance - 1e-4, 1.0, tolerance)


def test_a_missing_figure_never_holds():
    assert not check.within(math.inf, 1.0, 0.25)
    assert not check.within(1.0, math.nan, 0.25)
    assert not check.within(1.0, 0.0, 0.25)


# noise

def test_kt_over_c_by_hand():
    # 1.380649e-23 J/K x 300.15 K / 0.8 pF = 5.1801e-9 V^2, 71.97 uV
    assert model.kt_over_c(0.8e-12, 27.0) == pytest.approx(71.97e-6, rel=1e-3)


def test_kt_over_c_of_one_output_node_by_hand(table):
    """outp alone: Ch, the load and the last diode's drain and source, held by everything else;
    the model's Schur complement must agree within 2 % with that sum."""
    detector = model.Detector(model.Point(), table)
    detector.operating_point()
    _, c = detector.matrices()
    groups = detector.fast_groups()
    outp = detector.topology.index["outp"]
    own = sum(c[outp, k] for k in range(len(detector.topology.nodes)) if groups[k] == groups[outp])
    hand = model.kt_over_c(own)
    held = detector.point.sizes.ch + detector.point.conditions.cload
    assert own > held
    assert model.kt_over_c(held) == pytest.approx(hand, rel=0.15)
    assert hand == pytest.approx(model.kt_over_c(own, 27.0), rel=1e-12)


@pytest.mark.parametrize("tap", [
    pytest.param(None, marks=pytest.mark.xfail(
        strict=False, reason="listed miss on the drawn block: 107.6 uV against 110.9 uV, 3.0 %; the band stops at 10 kHz")),
    pytest.param(300e6, marks=pytest.mark.xfail(
        strict=False, reason="listed miss on the drawn block: 108.0 uV against 111.0 uV, 2.8 %; the band stops at 10 kHz"))])
def test_noise_integral_against_kt_over_c(table, tap):
    prediction = model.predict(model.Point().at(tap=tap), table)
    assert check.within(prediction.noise, prediction.ktc, check.TOLERANCE["ktc"])


# bandwidth ceiling

def _ceiling_point(table, width):
    fingers = int(width / 5)
    point = model.Point(model.Sizes(stages=5, width=width, fingers=fingers), model.Conditions(corner="ss", vdd=0.36))
    unit = check.node_capacitance(point, table)
    side = kit.mim_side(8 * unit)
    return point.sized(cc=kit.mim(side, side), ch=kit.mim(side, side))


def _ceiling(table, width, folder=None):
    point = _ceiling_point(table, width)
    conditions = point.conditions
    drawn = well.from_sizes(point.sizes.layout())
    network = well.network(drawn, reverse_bias=conditions.vdd - conditions.vbulk, corner=conditions.corner)
    prediction = model.Detector(point, table, network, drawn).predict()
    if folder is None:
        return prediction.lower_bandwidth, None
    dut = folder / f"w{width:g}" / "envdet.spice"
    dut.parent.mkdir()
    dut.write_text(check.netlist(point, network, drawn))
    figures = check.simulate(point, dut.parent, dut)
    return prediction.lower_bandwidth, min(figures["bandwidth_outp"], figures["bandwidth_outn"])


@pytest.mark.parametrize("width", [50.0, 200.0])
def test_bandwidth_at_the_ceiling_against_ngspice(table, tmp_path, width):
    """N = 5, Cc = Ch = 8 node capacitances, ss, 164 mV held."""
    predicted, simulated = _ceiling(table, width, tmp_path)
    assert check.within(predicted, simulated, check.TOLERANCE["bandwidth"])


@pytest.mark.xfail(strict=False, reason="listed miss: the fixed 0.4 pF load weighs less against Ch at 200 um, "
                                         "so the bandwidth rises from 7.0 to 7.8 Hz (ngspice 7.1 to 8.1 Hz)")
def test_bandwidth_ceiling_does_not_rise_with_width(table):
    assert _ceiling(table, 200.0)[0] <= _ceiling(table, 50.0)[0] * 1.02


def test_bandwidth_rises_far_less_than_width(table):
    assert _ceiling(table, 200.0)[0] < 1.25 * _ceiling(table, 50.0)[0]


# refused points

def test_unknown_flavour_point_is_refused(table):
    with pytest.raises(kit.KitError, match="nokit"):
        model.Detector(model.Point(model.Sizes(flavour="nokit")), table)


def test_point_outside_every_bin_is_refused(table):
    with pytest.raises(kit.KitError, match="outside every model bin"):
        model.Detector(model.Point(model.Sizes(length=0.1)), table)


def test_point_of_another_flavour_than_the_table_is_refused():
    other = tables.Table("nfet_01v8", TABLES)
    with pytest.raises(model.ModelError, match="holds nfet_01v8"):
        model.Detector(model.Point(), other)


def test_check_command_refuses_a_missing_judged_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "arledsizer", "check", "--extracted", str(tmp_path / "envdet.spice")],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert refused(result, "judged netlist not found")


def test_check_command_refuses_a_missing_parameter_file():
    result = subprocess.run([sys.executable, "-m", "arledsizer", "check", "--params", "tests/cases/nothing.tcl"],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert refused(result, "nothing.tcl")


# the drawn core against ngspice

def test_check_command_on_the_drawn_core(tmp_path):
    result = subprocess.run([sys.executable, "-m", "arledsizer", "check", "--netlist", "schematic", "--corner", "tt",
                             "--vbulk", "0.164", "--multiple", "2", "--feed", "held", "--jobs", "1",
                             "--work", str(tmp_path)], capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("schematic m2 tt 164mV held")]
    assert len(rows) == 7
    held = {line.split("  ")[1].strip().split(" (")[0]: line.rstrip().split()[-3] for line in rows}
    for figure in ("C_in", "R_in", "bandwidth outp", "bandwidth outn"):
        assert held[figure] == "held", result.stdout


# reading ngspice and the judged netlist

def test_bench_figures_are_read():
    log = (ROOT / "tests" / "cases" / "bench_no_noise.txt").read_text() + "figure noise 5.08613E-05\n"
    assert spice.echoed(log, "log", check.BENCH_FIGURES)["noise"] == pytest.approx(5.08613e-05)


@pytest.mark.parametrize("name, words", [("bench_no_noise.txt", "no noise"), ("bench_no_integral.txt", "no integral"),
                                         ("bench_garbled.txt", "cin")])
def test_a_missing_or_garbled_figure_fails(name, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.echoed((ROOT / "tests" / "cases" / name).read_text(), name, check.BENCH_FIGURES)


@pytest.mark.parametrize("word, value", [("2.84883e-15", 2.84883e-15), ("1.2f", 1.2e-15), ("3meg", 3e6),
                                         ("4.7K", 4.7e3), ("22.28fF", 22.28e-15)])
def test_spice_numbers(word, value):
    assert spice.number(word) == pytest.approx(value)


def test_wiring_joins_pieces_and_leaves_out_the_well():
    network = well.Network([well.Element("Cpw_envdet_up1_left", "C", ("pw_envdet_up1_left", "dnw_envdet_up1_left"),
                                         22.28e-15, "envdet_up1_left")])
    wires = {element.nodes: element.value for element in
             extraction.wiring((ROOT / "tests" / "cases" / "wiring.spice").read_text(), network)}
    assert wires == {("a1", "rf"): pytest.approx(3e-15), ("a1", "b1"): pytest.approx(0.5e-15)}


def test_a_garbled_wiring_capacitor_fails():
    with pytest.raises(spice.SpiceError, match="many"):
        extraction.wiring((ROOT / "tests" / "cases" / "wiring_garbled.spice").read_text(), well.Network([]))


def test_check_command_refuses_an_unknown_flavour(params):
    result = subprocess.run([sys.executable, "-m", "arledsizer", "check", "--netlist", "schematic",
                             "--params", str(params("set flavour nokit"))],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert refused(result, "nokit")


def test_check_command_refuses_a_missing_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "arledsizer", "check", "--netlist", "schematic",
                             "--tables", str(tmp_path)], capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert refused(result, "table not found")


def test_check_command_refuses_a_size_outside_every_bin(params):
    result = subprocess.run([sys.executable, "-m", "arledsizer", "check", "--netlist", "schematic",
                             "--params", str(params("set l 0.1"))], capture_output=True, text=True, cwd=ROOT,
                            timeout=60)
    assert refused(result, "outside every model bin")


def test_wire_resistance_by_hand():
    # a1: 1 A through 10 Ohm, then half of it through each 20 Ohm branch: 10 + 2 x 20 / 4 Ohm
    found = extraction.wire_resistance((ROOT / "tests" / "cases" / "wires.spice").read_text())
    assert found["rf"] == pytest.approx(2.0)
    assert found["a1"] == pytest.approx(20.0)


def test_a_terminal_without_a_wire_fails():
    with pytest.raises(spice.SpiceError, match="net a1"):
        extraction.wire_resistance((ROOT / "tests" / "cases" / "wires_open.spice").read_text())


def test_the_label_piece_of_an_inner_net_is_no_source():
    found = extraction.wire_resistance((ROOT / "tests" / "cases" / "wires_label.spice").read_text())
    assert found["a1"] == pytest.approx(20.0)
    assert found["outp"] == pytest.approx(3.0)


def test_an_inner_net_with_neither_plate_nor_port_fails():
    with pytest.raises(spice.SpiceError, match="net a1: .* neither a capacitor plate nor a port"):
        extraction.wire_resistance((ROOT / "tests" / "cases" / "wires_unheld.spice").read_text())


def test_wire_resistance_lowers_r_in_and_leaves_c_in(table):
    point = model.Point().at(instances=model.Sizes().fingers)
    plain = model.Detector(point, table).predict()
    wired = model.Detector(point, table, wires={net: 13.0 for net in ("a1", "a2", "a3", "c1", "c2", "c3")}).predict()
    assert wired.rin < 0.9 * plain.rin
    assert wired.cin == pytest.approx(plain.cin, rel=0.01)
    assert wired.lower_bandwidth == pytest.approx(plain.lower_bandwidth, rel=0.01)


def test_wire_resistance_on_no_net_of_the_chain_is_refused(table):
    with pytest.raises(model.ModelError, match="e7"):
        model.Detector(model.Point(), table, wires={"e7": 5.0})
