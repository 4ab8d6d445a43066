import numpy as np
import pytest

from arledsizer import kit, ladder, model, switch, tables
from arledsizer.params import ParamsError
from conftest import ROOT

TABLES = ROOT / "data" / "tables"


@pytest.fixture(scope="module")
def table():
    return tables.Table("nfet_01v8_lvt", TABLES)


@pytest.fixture(scope="module")
def gates():
    return switch.Switch(TABLES / "switch.npz")


class Ohmic:
    """A stand-in table whose unit is a resistor of 1 GOhm a finger."""
    flavour = "nfet_01v8_lvt"

    def unit(self, corner, temperature, length, finger):
        class Unit:
            def evaluate(self, volts, body):
                return {"i_d": np.asarray(volts) * 1e-9}
        return Unit()


class Wire:
    """A stand-in switch table: 10 MOhm a gate and 1 pA of logic current."""
    def conductance(self, corner, temperature, supply, channel):
        return 1e-7

    def logic_current(self, corner, temperature, supply, code, bits=4):
        return 1e-12


def ohmic_solver(load, reverse=np.zeros(34)):
    return ladder.Solver(ladder.Ladder(34, 120.0, 0.5, 24), Ohmic(), Wire(), "tt", 27.0, 0.4, load, reverse)


# pickers

def test_forward_bias_takes_the_highest_in_either_order():
    assert ladder.forward_max([0.05, 0.12, 0.08]) == pytest.approx(0.12)
    assert ladder.forward_max([0.12, 0.05, 0.08]) == pytest.approx(0.12)
    assert ladder.forward_max([0.05, 0.12], vcm=0.02) == pytest.approx(0.10)


def test_step_takes_the_smallest_rise_in_either_order():
    assert ladder.step_min([0.0, 0.01, 0.03, 0.032]) == pytest.approx(0.002)
    assert ladder.step_min([0.0, 0.002, 0.022, 0.032]) == pytest.approx(0.002)
    assert ladder.step_min([0.0, 0.02, 0.015, 0.03]) == pytest.approx(-0.005)


def test_current_takes_the_highest_in_either_order():
    assert ladder.current_max([3e-10, 5e-10]) == 5e-10
    assert ladder.current_max([5e-10, 3e-10]) == 5e-10


def test_just_past_200_mV_fails_and_just_under_holds():
    volts = list(np.linspace(0, 0.1999, 16))
    assert dict((name, held) for name, _, held in ladder.judge(volts, [1e-10] * 16))["forward_bias"]
    volts[-1] = 0.2001
    assert not dict((name, held) for name, _, held in ladder.judge(volts, [1e-10] * 16))["forward_bias"]


def test_just_past_1_nA_fails_and_just_under_holds():
    volts = list(np.linspace(0, 0.15, 16))
    assert dict((name, held) for name, _, held in ladder.judge(volts, [0.999e-9] * 16))["ladder_current"]
    currents = [1e-10] * 15 + [1.001e-9]
    assert not dict((name, held) for name, _, held in ladder.judge(volts, currents))["ladder_current"]


def test_a_falling_step_fails_the_monotonic_row():
    volts = list(np.linspace(0, 0.15, 16))
    volts[8] = volts[7] - 1e-4
    assert not dict((name, held) for name, _, held in ladder.judge(volts, [1e-10] * 16))["monotonic"]


def test_no_code_meeting_takes_the_top_and_every_code_meeting_takes_zero():
    assert ladder.pick_code([10.0] * 16) == 15
    assert ladder.pick_code([40.0] * 16) == 0
    assert ladder.pick_code([20.0 + 2 * code for code in range(16)]) == 7


def test_code_picker_needs_one_bandwidth_a_code():
    with pytest.raises(ladder.LadderError):
        ladder.pick_code([40.0] * 15)


def test_empty_codes_are_refused():
    for picker in (ladder.forward_max, ladder.step_min, ladder.current_max):
        with pytest.raises(ladder.LadderError):
            picker([])


# solution against a hand calculation

def test_unloaded_resistor_stack_divides_evenly():
    solver = ohmic_solver(lambda vbulk: 0.0)
    for code in (0, 1, 7, 15):
        operating = solver.solve(code)
        assert operating.vbulk == pytest.approx(0.4 * code / 34, abs=1e-6)
    # 34 resistors of 1/24 GOhm: 0.4 V / 1.417 GOhm, and 1 pA of logic
    assert solver.solve(0).supply == pytest.approx(0.4 / (34 / 24 * 1e9) + 1e-12, rel=1e-3)


def test_island_currents_enter_the_supply_and_lift_the_lower_taps():
    """1 pA into every tap from vdd, on the stack of equal resistors: device k carries the bottom device's
    current less k pA, and the voltages still add up to vdd, so the bottom device carries 16.5 pA more
    (the mean of 0 to 33 pA) and the top one 16.5 pA less. The supply gains that and the 34 pA of the
    islands, 17.5 pA, and tap 1 rises by 16.5 pA times one device's resistance."""
    plain, islands = ohmic_solver(lambda vbulk: 0.0), ohmic_solver(lambda vbulk: 0.0, np.full(34, 1e-12))
    assert islands.solve(0).supply - plain.solve(0).supply == pytest.approx(17.5e-12, rel=0.01)
    assert islands.solve(1).vbulk - plain.solve(1).vbulk == pytest.approx(16.5e-12 * 1e9 / 24, rel=0.01)
    with pytest.raises(ladder.LadderError, match="3 island currents for 34 devices"):
        ohmic_solver(lambda vbulk: 0.0, np.zeros(3))


def test_loaded_stack_droops_through_its_thevenin_resistance_and_the_gates():
    load = 5e-12
    solver = ohmic_solver(lambda vbulk: load)
    operating = solver.solve(15)
    unit = 1e9 / 24
    thevenin = 15 * 19 / 34 * unit
    expected = 0.4 * 15 / 34 - load * (thevenin + 4 * 1e7)
    assert operating.vbulk == pytest.approx(expected, abs=2e-5)
    assert operating.thevenin == pytest.approx(thevenin + 4e7, rel=1e-3)
    # the load returns through the upper part, so the supply carries it
    assert operating.supply == pytest.approx((0.4 - expected - 4e7 * load) / (19 * unit) + 1e-12, rel=1e-3)


# ladder description

def test_the_block_parameter_file_gives_the_drawn_ladder():
    found = ladder.from_params(ROOT / "layout" / "envdet_params.tcl")
    assert (found.devices, found.width, found.length, found.fingers) == (34, 120.0, 0.5, 24)


@pytest.mark.parametrize("lines, words", [
    (["unset ladder_w"], ["does not set ladder_w"]),
    (["set ladder_devices many"], ["ladder_devices = 'many'", "whole number"]),
    (["set ladder_devices 12"], ["ladder_devices = 12", "from 16 to 200"]),
    (["set ladder_l 0.05"], ["outside every model bin"]),
    (["set ladder_w {"], ["missing close-brace"]),
])
def test_garbled_ladder_description_is_refused(params, lines, words):
    with pytest.raises((ladder.LadderError, ParamsError)) as caught:
        ladder.from_params(params(*lines))
    assert all(word in str(caught.value) for word in words), str(caught.value)


def test_missing_ladder_description_is_refused(tmp_path):
    with pytest.raises(ParamsError, match="parameter file not found"):
        ladder.from_params(tmp_path / "absent.tcl")


# switch table

def test_switch_table_refuses_a_missing_or_foreign_file(tmp_path):
    with pytest.raises(tables.TableError, match="switch table not found"):
        switch.Switch(tmp_path / "absent.npz")
    with pytest.raises(tables.TableError, match="not a switch table"):
        switch.Switch(TABLES / "nfet_01v8_lvt.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not numpy")
    with pytest.raises(tables.TableError, match="not a switch table"):
        switch.Switch(garbled)


def test_gate_conductance_rises_with_supply_and_falls_with_channel(gates):
    on = gates.conductance("ss", 27, 0.36, 0.1)
    assert gates.conductance("ss", 27, 0.40, 0.1) > on > gates.conductance("ss", 27, 0.36, 0.15)
    assert gates.conductance("ff", 27, 0.44, 0.1) > gates.conductance("tt", 27, 0.40, 0.1) > on


def test_switch_rebuild_matches_the_committed_table(tmp_path, gates):
    switch.build(out=tmp_path / "switch.npz", work=tmp_path / "work", corners=("tt",), temperatures=(27.0,),
                 log=lambda line: None)
    fresh = switch.Switch(tmp_path / "switch.npz")
    for channel in (0.0, 0.1, 0.2):
        assert fresh.conductance("tt", 27, 0.4, channel) == pytest.approx(gates.conductance("tt", 27, 0.4, channel), rel=1e-6)


def test_switch_refuses_a_supply_off_its_grid(gates):
    with pytest.raises(tables.TableError, match="outside the switch table"):
        gates.conductance("tt", 27, 0.6, 0.1)


# model against ngspice on the schematic

def test_stack_device_of_the_table_matches_the_kit(table, tmp_path):
    """One stack device of 24 fingers, body on source, at 12 mV: the table's units against ngspice."""
    from arledsizer import spice
    unit = table.unit("tt", 27.0, 0.5, 5.0)
    area_d, area_s, edge_d, edge_s = kit.junctions(120, 24)
    deck = (f"stack device\n.lib {kit.library()} tt\n.temp 27\n"
            f"x1 d d 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=120 nf=24 ad={area_d:g} as={area_s:g} pd={edge_d:g} ps={edge_s:g}\n"
            "vd d 0 0.012\n.control\nop\nwrite device.raw\n.endc\n.end\n")
    spice.run(deck, tmp_path, "device")
    current = -spice.read_raw(tmp_path / "device.raw")[0][1]["i(vd)"][0].real
    assert 24 * unit.evaluate(0.012, 0.0)["i_d"][0] == pytest.approx(current, rel=0.03)


def test_the_check_uses_the_gmin_that_signoff_sets():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "envdet.toml").read_text())
    options = dict(word.split("=") for word in config["spice"]["options"].split())
    assert float(options["gmin"]) == ladder.BENCH_GMIN


def test_model_with_a_lower_gmin_matches_the_kit_device(table, tmp_path):
    """The detector's body current at 100 mV with ngspice's gmin lowered, model against ngspice."""
    from arledsizer import spice
    point = model.Point().at(instances=1, gmin=1e-15, vbulk=0.1)
    detector = model.Detector(point, table)
    sizes = point.sizes
    area_d, area_s, edge_d, edge_s = kit.junctions(sizes.width, sizes.fingers)
    deck = (f"one device\n.lib {kit.library()} tt\n.temp 27\n.option gmin=1e-15\n"
            f"x1 0 0 0 b sky130_fd_pr__nfet_01v8_lvt l=0.35 w={sizes.width:g} nf={sizes.fingers} ad={area_d:g} "
            f"as={area_s:g} pd={edge_d:g} ps={edge_s:g}\nvb b 0 0.1\n.control\nop\nwrite device.raw\n.endc\n.end\n")
    spice.run(deck, tmp_path, "device")
    current = -spice.read_raw(tmp_path / "device.raw")[0][1]["i(vb)"][0].real
    currents, _, _ = detector.assembly.device_currents(np.zeros(len(detector.topology.dc_nodes)))
    assert float(currents["b"][0]) == pytest.approx(current, rel=0.05)


# command line

def run_ladder(*args):
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "arledsizer", "ladder", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def refused(result, *words):
    lines = result.stderr.strip().splitlines()
    return result.returncode == 2 and len(lines) == 1 and all(word in lines[0] for word in words)


def test_command_refuses_a_missing_parameter_file(tmp_path):
    assert refused(run_ladder("--params", tmp_path / "absent.tcl"), "absent.tcl", "not found")


def test_command_refuses_a_garbled_ladder(params):
    assert refused(run_ladder("--params", params("set ladder_fingers two")), "ladder_fingers = 'two'")


def test_command_refuses_a_check_without_the_judged_netlist(tmp_path):
    assert refused(run_ladder("--check", "--extracted", tmp_path / "absent.spice"), "absent.spice", "make well")


def test_command_refuses_a_missing_switch_table(tmp_path):
    assert refused(run_ladder("--switch", tmp_path / "absent.npz", "--extracted", tmp_path / "absent.spice"),
                   "switch table not found")


def test_bench_logs_short_of_a_code_or_a_figure_are_refused(tmp_path):
    line = "code {}: vbulk 0.01 V, supply 1e-11 A"
    from arledsizer import spice
    with pytest.raises(spice.SpiceError, match="15 of 16 codes"):
        spice.code_lines("\n".join(line.format(code) for code in range(15)), tmp_path / "ladder.log", ladder.CODES)
    with pytest.raises(spice.SpiceError, match="no cin_pf"):
        spice.printed("bw_max_hz = 40\ncode = 3\nbw_trim_hz = 34\nvbulk_trim_mv = 30\nrin_kohm = 900\n",
                      tmp_path / "trim.log", ladder.TRIM_FIGURES)
    with pytest.raises(spice.SpiceError, match="'nan'|not a number"):
        spice.printed("bw_max_hz = 40\ncode = x3\n", tmp_path / "trim.log", ladder.TRIM_FIGURES)


class Predicted:
    def __init__(self, bandwidth, rin=1e6, cin=0.5e-12, noise=30e-6):
        self.lower_bandwidth, self.rin, self.cin, self.noise = bandwidth, rin, cin, noise


TRIM = {"code": 3, "bw_max_hz": 40.0, "rin_kohm": 1000.0, "cin_pf": 0.5, "vnoise_uv": 30.0}
ADMITTANCE = [(1e6, 0.5e-12)] * 16


def fake_rows(volts, supplies):
    return [(ladder.Operating(code, v, v, 0.0, i, 1e9), Predicted(40.0)) for code, (v, i) in enumerate(zip(volts, supplies))]


@pytest.mark.parametrize("worst", [2, 13])
def test_comparison_names_the_worst_code_wherever_it_lies(worst):
    volts = [0.01 * code for code in range(16)]
    measured = [(v, 1e-11) for v in volts]
    measured[worst] = (volts[worst] + 0.006, 1e-11)
    measured[15 - worst] = (volts[15 - worst] + 0.003, 1.3e-11)
    lines = ladder.compare(fake_rows(volts, [1e-11] * 16), 3, measured, TRIM, ADMITTANCE)
    by_name = {line[0].split(",")[0]: line for line in lines}
    assert by_name["vbulk"][0] == f"vbulk, worst code {worst} (mV)" and not by_name["vbulk"][-1]
    assert by_name["supply"][0] == f"supply, worst code {15 - worst} (pA)" and not by_name["supply"][-1]


def test_comparison_takes_a_code_one_apart_and_refuses_two():
    volts = [0.01 * code for code in range(16)]
    measured = [(v, 1e-11) for v in volts]
    for model_code, held in ((4, True), (5, False)):
        lines = ladder.compare(fake_rows(volts, [1e-11] * 16), model_code, measured, TRIM, ADMITTANCE)
        assert next(line for line in lines if line[0] == "trimmed code")[-1] is held


@pytest.mark.parametrize("share, held", [(0.149, True), (0.151, False), (-0.149, True), (-0.151, False)])
def test_comparison_holds_rin_at_code_15_within_its_tolerance(share, held):
    volts = [0.01 * code for code in range(16)]
    admittance = list(ADMITTANCE)
    admittance[15] = (1e6 / (1 + share), 0.5e-12)
    lines = ladder.compare(fake_rows(volts, [1e-11] * 16), 3, [(v, 1e-11) for v in volts], TRIM, admittance)
    assert next(line for line in lines if line[0] == "R_in at code 15 (kOhm)")[-1] is held


@pytest.mark.parametrize("noise, held", [(30e-6 * 1.099, True), (30e-6 * 1.101, False), (30e-6 * 0.901, True),
                                         (30e-6 * 0.899, False)])
def test_comparison_holds_the_noise_against_the_trim_bench(noise, held):
    volts = [0.01 * code for code in range(16)]
    rows = [(operating, Predicted(40.0, noise=noise)) for operating, _ in fake_rows(volts, [1e-11] * 16)]
    lines = ladder.compare(rows, 3, [(v, 1e-11) for v in volts], TRIM, ADMITTANCE)
    assert next(line for line in lines if line[0] == "noise at the trimmed code (uV)")[-1] is held


def test_admittance_log_short_of_a_code_is_refused(tmp_path):
    from arledsizer import spice
    line = "code {}: rin 1.1e+06 Ohm, cin 5.2e-13 F"
    assert spice.code_lines("\n".join(line.format(code) for code in range(16)), tmp_path / "a.log", 16,
                            ("rin", "cin"))[3] == (1.1e6, 5.2e-13)
    with pytest.raises(spice.SpiceError, match="15 of 16 codes"):
        spice.code_lines("\n".join(line.format(code) for code in range(15)), tmp_path / "a.log", 16, ("rin", "cin"))
    with pytest.raises(spice.SpiceError, match="0 of 16 codes"):
        spice.code_lines("\n".join(line.format(code).replace(", cin", " cin") for code in range(16)),
                         tmp_path / "a.log", 16, ("rin", "cin"))


# the ladder's output admittance at the carrier

def feed(gates, code, vbulk, frequency, wiring=None, corner="tt", toward_tap=True):
    return ladder.feed(gates, corner, 27.0, kit.SUPPLY[corner], code, vbulk, frequency, wiring, toward_tap)


def test_feed_at_baseband_is_four_on_gates_in_series(gates):
    """Far below the carrier the path is its four channels in series."""
    on = gates.conductance("tt", 27.0, 0.4, 0.1)
    assert feed(gates, 5, 0.1, 1e3).real == pytest.approx(on / 4, rel=0.01)


@pytest.mark.parametrize("toward_tap", [True, False])
def test_feed_matches_a_hand_network_of_the_path(gates, toward_tap):
    """Code 6 at 109 MHz: the nodal matrix of vbulk, m2, m1 and m0 written out node by node and solved,
    each on gate its conductance and capacitance matrix with its higher end toward the tap or toward
    vbulk, an off gate and the wiring at every node, the tap held."""
    omega = 2 * np.pi * 109e6
    g = gates.conductance("tt", 27.0, 0.4, 0.08)
    caps = gates.capacitances("tt", 27.0, 0.4, 0.08)
    # rows and columns: the gate's high end, its low end
    gate = np.array([[g + 1j * omega * caps["c_high"], -g + 1j * omega * caps["c_high_from_low"]],
                     [-g + 1j * omega * caps["c_low_from_high"], g + 1j * omega * caps["c_low"]]])
    wiring = {"x_ladder_m2[0]": 10e-15, "x_ladder_m1[1]": 8e-15, "x_ladder_m0[3]": 7e-15}
    nodes = ["vbulk", "x_ladder_m2[0]", "x_ladder_m1[1]", "x_ladder_m0[3]", "tap"]
    y = np.zeros((5, 5), complex)
    for k in range(4):
        y[k, k] += 1j * omega * (caps["c_off"] + wiring.get(nodes[k], 0.0))
        high, low = (k + 1, k) if toward_tap else (k, k + 1)
        for a, row in ((high, 0), (low, 1)):
            for b, column in ((high, 0), (low, 1)):
                y[a, b] += gate[row, column]
    drive = np.linalg.solve(y[:4, :4], np.array([1, 0, 0, 0], complex))
    hand = 1 / drive[0]
    found = feed(gates, 6, 0.08, 109e6, wiring, toward_tap=toward_tap)
    assert abs(found - hand) <= 0.05 * abs(hand)
    assert found.real == pytest.approx(hand.real, rel=0.05)


@pytest.mark.parametrize("toward_tap", [True, False])
def test_feed_against_ngspice_on_the_kit_gates(gates, tmp_path, toward_tap):
    """The path of code 0 in the kit's gates at tt near 100 mV, the tap held 4 uV above or below vbulk so
    that a current runs through the path: ngspice's admittance at 109 MHz against the model's."""
    from arledsizer import spice
    nets = ["vbulk", "m2", "m1", "m0", "tap"]
    tap = 0.1 + (4e-6 if toward_tap else -4e-6)
    lines = [f"path\n.lib {kit.library()} tt\n.temp 27\n.option gmin=1e-15", "vs s 0 0.4",
             "vdrive vbulk 0 dc 0.1 ac 1", f"vtap tap 0 {tap:.7f}", "vfar far 0 0.1"]
    for k in range(4):
        upper, lower = nets[k], nets[k + 1]
        lines += [f"xn{k} {upper} s {lower} 0 {switch.GATE_N}", f"xp{k} {upper} 0 {lower} s {switch.GATE_P}",
                  f"xoffn{k} {upper} 0 far 0 {switch.GATE_N}", f"xoffp{k} {upper} s far s {switch.GATE_P}"]
    lines += [".control", "ac lin 1 109meg 109meg", "let y = -i(vdrive)", "let yr = real(y)", "let yi = imag(y)",
              "print yr yi", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path, "path")
    found = spice.printed(log, tmp_path / "path.log", ("yr", "yi"))
    reference = complex(found["yr"], found["yi"])
    model_feed = feed(gates, 0, 0.1, 109e6, toward_tap=toward_tap)
    assert abs(model_feed - reference) <= 0.05 * abs(reference)
    assert model_feed.real == pytest.approx(reference.real, rel=0.05)


def test_feed_refuses_a_code_or_a_channel_off_the_table(gates, tmp_path):
    with pytest.raises(ladder.LadderError, match="code 16 is outside"):
        feed(gates, 16, 0.1, 109e6)
    with pytest.raises(ladder.LadderError, match="outside the switch table"):
        feed(gates, 3, 0.3, 109e6)
    switch.build(out=tmp_path / "switch.npz", work=tmp_path / "work", corners=("tt",), temperatures=(27.0,),
                 log=lambda line: None)
    with pytest.raises(ladder.LadderError, match="no ss"):
        feed(switch.Switch(tmp_path / "switch.npz"), 3, 0.1, 109e6, corner="ss")
