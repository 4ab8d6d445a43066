import csv
import math

import numpy as np
import pytest

from arledsizer import branches, check, kit, model, tables, well
from arledsizer.topology import ModelError
from conftest import ROOT

# stand-in finger: i = g0 v + g2 v^2 / 2, g2 steps by STEP at 0 V; no body term but a constant current
# from the body into its drain and into its source, no strips, and a constant drain-source capacitance
G0 = 1e-10
BELOW = 1e-9
STEP = 2.8
CDS = 5e-15
FINGERS = 18


def curvature(v):
    return np.where(v > 0, STEP * BELOW, BELOW)


def current(v):
    return G0 * v + curvature(v) * v ** 2 / 2


class StandIn:
    flavour = "nfet_01v8_lvt"
    fingers = tables.FINGERS

    def __init__(self, injection=0.0):
        self.injection = injection

    def unit(self, corner, temperature, length, finger):
        voltages, bodies = tables.VOLTAGES.astype(float), tables.BODIES.astype(float)
        v = np.broadcast_to(voltages, (len(bodies), len(voltages)))
        zero = np.zeros_like(v)
        values = {"i_d": current(v) - self.injection, "i_b": zero + 2 * self.injection,
                  "g_dd": G0 + curvature(v) * v, "g_db": zero, "g_bd": zero,
                  "g_bb": zero, "c_dd": np.full_like(v, CDS), "c_db": zero, "c_bd": zero, "c_bb": zero}
        values.update({key: np.zeros(len(bodies)) for key in tables.GATE_QUANTITIES})
        return tables.Unit(bodies, voltages, values)

    def junction(self, corner, temperature):
        axis = tables.JUNCTIONS.astype(float)
        return tables.Junction(axis, {key: np.zeros(len(axis)) for key in tables.JUNCTION_QUANTITIES})


def stand_in(injection):
    sizes = model.Sizes(stages=1, width=90.0, fingers=FINGERS)
    # the assembly's gmin correction then cancels
    conditions = model.Conditions(vbulk=0.0, tap=None, gmin=FINGERS * kit.GMIN)
    drawn = well.from_sizes(sizes.layout())
    return model.Detector(model.Point(sizes, conditions), StandIn(injection), well.held(drawn), drawn)


def rectified(v0, swing):
    """Mean of the stand-in's current over v0 + swing cos(theta), less its value at v0, in closed form."""
    swing = abs(swing)
    if abs(v0) >= swing:
        return curvature(np.array(v0)) * swing ** 2 / 4
    alpha = math.acos(-v0 / swing)
    # mean of v^2 over the part of the cycle below 0 V
    below = (v0 ** 2 * (math.pi - alpha) - 2 * v0 * swing * math.sin(alpha)
             + swing ** 2 * ((math.pi - alpha) / 2 - math.sin(2 * alpha) / 4)) / math.pi
    whole = v0 ** 2 + swing ** 2 / 2
    mean = (STEP * BELOW * whole + (BELOW - STEP * BELOW) * below) / 2
    return mean - (current(np.array(v0)) - G0 * v0)


def slope(v0, swing):
    """Mean of the stand-in's conductance over the same cycle, in closed form."""
    swing = abs(swing)
    if abs(v0) >= swing:
        return G0 + curvature(np.array(v0)) * v0
    alpha = math.acos(-v0 / swing)
    below = (v0 * (math.pi - alpha) - swing * math.sin(alpha)) / math.pi
    return G0 + STEP * BELOW * v0 + (BELOW - STEP * BELOW) * below


def hand(detector, peak):
    """Upper and lower branch gains of the one-stage stand-in chain: the capacitive divider, each
    diode's offset from its share of the injection, its rectified current and its mean conductance."""
    sizes = detector.point.sizes
    cc, ch, cload, cd = sizes.cc, sizes.ch, detector.point.conditions.cload, FINGERS * CDS
    middle, out = np.linalg.solve([[cc + 2 * cd, -cd], [-cd, cd + ch + cload]], [cc, 0.0])
    # every terminal takes the injection of its fingers
    j = FINGERS * detector.assembly.unit.values["i_b"][0, 0] / 2

    def offset(carried):
        # fingers x current(v) = carried, on the side that carried's sign picks
        g2 = STEP * BELOW if carried > 0 else BELOW
        return (-G0 + math.sqrt(G0 ** 2 + 2 * g2 * carried / FINGERS)) / g2

    gains = []
    for polarity in ("up", "dn"):
        # up: vcm -> a1 (source a1), a1 -> outp; dn: c1 -> vcm, outn -> c1 (drain outn)
        # the inner diode carries the middle node's two injections and the output's one back to vcm
        sign = -1 if polarity == "up" else 1
        inner, outer = offset(sign * 3 * j), offset(sign * j)
        swings = (middle * peak, (middle - out) * peak)
        total = 0.0
        for v0, swing in zip((inner, outer), swings):
            total += rectified(v0, swing) / slope(v0, swing)
        gains.append(total / peak ** 2)
    return gains


@pytest.mark.parametrize("injection, peak", [(0.0, 2e-3), (3.3e-15, 2e-3), (1e-13, 0.5e-3)],
                         ids=["at zero", "offset inside the swing", "offset outside the swing"])
def test_branches_against_a_stand_in_by_hand(injection, peak):
    detector = stand_in(injection)
    volts, _, _ = detector.operating_point()
    found = branches.solve(detector, peak)
    upper, lower = hand(detector, peak)
    offsets = [abs(volts["a1"]), abs(volts["outp"] - volts["a1"])]
    swings = [found.swing["a1"], abs(found.swing["a1"] - found.swing["outp"])]
    inside = [offset < swing for offset, swing in zip(offsets, swings)]
    assert inside == ([True, True] if injection < 1e-13 else [False, False])
    assert found.upper == pytest.approx(upper, rel=1e-3)
    assert found.lower == pytest.approx(lower, rel=1e-3)


def test_the_step_splits_the_branches_only_off_zero():
    at_zero = branches.solve(stand_in(0.0), 2e-3)
    offset = branches.solve(stand_in(1e-13), 0.5e-3)
    assert at_zero.ratio == pytest.approx(2.0, abs=0.02)
    # outside the swing the upper diodes sit below 0 V and the lower above, STEP apart in curvature
    assert offset.lower / offset.upper == pytest.approx(STEP, rel=0.1)


def test_gain_ratio_takes_the_larger_branch_in_both_orders():
    assert branches.gain_ratio(4.0, 8.0) == pytest.approx(1.5)
    assert branches.gain_ratio(8.0, 4.0) == pytest.approx(1.5)


def test_gain_ratio_just_under_the_limit_reads_under_it():
    # 1 + 0.7999 = 1.7999 against the row's 1.8
    assert branches.gain_ratio(7.999, 10.0) < 1.8
    assert branches.gain_ratio(10.0, 8.001) > 1.8


def test_gain_ratio_without_a_rectifying_branch_is_refused():
    with pytest.raises(ModelError):
        branches.gain_ratio(0.0, -1.0)


def test_a_non_positive_peak_is_refused():
    with pytest.raises(ModelError):
        branches.solve(stand_in(0.0), 0.0)


# the model against the probes on the schematic netlist

def probe_points():
    with open(ROOT / "tests" / "fixtures" / "probe_branches.csv", newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


@pytest.fixture(scope="module")
def drawn_branches():
    table = tables.Table("nfet_01v8_lvt", ROOT / "data" / "tables")
    sizes = model.Sizes()
    drawn = well.from_sizes(sizes.layout())
    found = {}
    for row in probe_points():
        corner, vbulk, peak = row["corner"], float(row["vbulk"]), float(row["peak"])
        point = model.Point(sizes, model.Conditions(corner=corner, vdd=kit.SUPPLY[corner], vbulk=vbulk, tap=None,
                                                    carrier=109e3, gmin=1e-15))
        found[row["point"]] = branches.solve(model.Detector(point, table, well.held(drawn), drawn), peak)
    return found


@pytest.mark.parametrize("point, figure", [(row["point"], figure) for row in probe_points()
                                           for figure in ("upper", "lower", "ked")])
def test_branches_against_the_probes(drawn_branches, point, figure):
    row = next(row for row in probe_points() if row["point"] == point)
    found = drawn_branches[point]
    assert getattr(found, figure) == pytest.approx(float(row[figure]), rel=0.02)


def test_the_ratio_against_the_probes_at_the_letters_drive(drawn_branches):
    # the probes divide by a doubled reference, which converts up to 0.8 % less than its branch
    for row in probe_points():
        if row["peak"] == "0.0016":
            assert drawn_branches[row["point"]].ratio == pytest.approx(float(row["ratio"]), abs=0.02)


# the swing's iteration

@pytest.fixture(scope="module")
def hopping():
    """A point of the prediction check whose swing hops between two states at 128 phases a cycle."""
    table = tables.Table("nfet_01v8_lvt", ROOT / "data" / "tables")
    sizes = model.Sizes()
    unit = check.node_capacitance(model.Point(sizes), table)
    side = kit.mim_side(unit)
    point = model.Point(sizes.__class__(cc=kit.mim(side, side), ch=kit.mim(side, side)),
                        model.Conditions(vbulk=0.1, tap=None))
    drawn = well.from_sizes(point.sizes.layout())
    network = well.network(drawn, reverse_bias=0.3, corner="tt")
    return lambda: model.Detector(point, table, network, drawn)


def test_a_swing_hopping_between_two_states_takes_their_mean(hopping):
    coarse = branches.solve(hopping(), 5e-3, samples=128)
    fine = branches.solve(hopping(), 5e-3)
    assert coarse.upper == pytest.approx(fine.upper, rel=2e-3)
    assert coarse.lower == pytest.approx(fine.lower, rel=2e-3)


def test_a_swing_that_does_not_settle_is_refused(hopping):
    with pytest.raises(ModelError, match="did not settle"):
        branches.solve(hopping(), 5e-3, iterations=2)
