import importlib.util
import math

import numpy as np
import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("shift", ROOT / "sim" / "shift" / "shift.py")
shift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shift)

DRIVES = (0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3)
LOG = (CASES / "shift_run.txt").read_text()

# stand-in dc current: g0 v + g2 v^2 / 2 + g3 v^3 / 6, g2 steps by 2.8 at 0 V
G0 = 6.3e-11
BELOW = 0.8e-9
ABOVE = 2.8 * BELOW
G3 = 3e-8


def stand_in(volts):
    bend = np.where(volts > 0, ABOVE, BELOW)
    return 1e-16 + G0 * volts + bend * volts ** 2 / 2 + G3 * volts ** 3 / 6


def sweep():
    volts = np.round(np.arange(-6e-3, 6e-3 + 1e-9, 1e-5), 9)
    return volts, stand_in(volts), G0


def run_figures(**changes):
    found = shift.figures(LOG, "shift_run.txt")
    found.update(changes)
    return found


def test_the_run_log_reads():
    found = shift.figures(LOG, "shift_run.txt")
    assert found == {"converged": 1.0, "bias": 6.35025e-15, "operating": 99.9999, "origin": 99.9999,
                     "shift": -3.75794, "drift": -0.00151, "across": 0.829303}


def test_a_garbled_or_missing_figure_is_refused():
    for old, new, words in (("figure shift -3.75794", "figure shift -3.7.5794", "not a number"),
                            ("figure shift -3.75794", "figure shift nan", "not finite"),
                            ("figure drift -0.00151", "figure drift", "unreadable line"),
                            ("figure drift -0.00151", "figure drift -0.00151 uV", "unreadable line"),
                            ("figure across 0.829303\n", "", "no across"),
                            ("figure origin 99.9999", "figure origin 99.9999\nfigure origin 99.9999", "twice")):
        assert old in LOG
        with pytest.raises(shift.ShiftError, match=words):
            shift.figures(LOG.replace(old, new), "shift_run.txt")


def test_a_square_law_fits_exponent_two():
    assert shift.exponent(DRIVES, [-3.3 * d ** 2 for d in DRIVES]) == pytest.approx(2.0, abs=1e-9)
    assert shift.exponent(DRIVES, [0.4 * d + 3.3 * d ** 2 for d in DRIVES]) < 2.0
    assert shift.exponent(DRIVES, [5 * d ** 3 for d in DRIVES]) == pytest.approx(3.0, abs=1e-9)


def test_an_exponent_across_a_sign_change_is_refused():
    with pytest.raises(shift.ShiftError, match="change sign"):
        shift.exponent(DRIVES, [1e-6 - 3.3 * d ** 2 for d in DRIVES])
    with pytest.raises(shift.ShiftError, match="change sign"):
        shift.exponent(DRIVES, [0.0, 1.0, 2.0, 3.0, 4.0])


def test_odd_part_in_both_orders():
    assert shift.odd_part(-3.75, -3.02) == pytest.approx(-0.365)
    assert shift.odd_part(-3.02, -3.75) == pytest.approx(0.365)
    assert shift.odd_part(-3.3, -3.3) == 0.0


def test_curvature_of_a_stand_in():
    slope_below, slope_above, bend_below, bend_above = shift.curvature(*sweep()[:2])
    assert slope_below == pytest.approx(G0, rel=1e-6)
    assert slope_above == pytest.approx(G0, rel=1e-6)
    assert bend_below == pytest.approx(BELOW, rel=1e-4)
    assert bend_above == pytest.approx(ABOVE, rel=1e-4)
    assert bend_above / bend_below == pytest.approx(2.8, rel=1e-4)


def test_a_kink_in_the_slope_is_refused():
    volts = sweep()[0]
    current = stand_in(volts) + np.where(volts > 0, 0.006 * G0 * volts, 0.0)
    with pytest.raises(shift.ShiftError, match="slope"):
        shift.curvature(volts, current)
    current = stand_in(volts) + np.where(volts > 0, 0.004 * G0 * volts, 0.0)
    shift.curvature(volts, current)


def test_predicted_odd_part_by_hand():
    # 1.6 nS/V * 0.1 mV * 0.8 mV / (pi * 0.063 nS) = 0.6467 uV, a fall
    assert shift.predicted_odd(6.3e-11, 0.8e-9, 2.4e-9, 1e-4, 0.8e-3) == pytest.approx(-0.6467e-6, rel=1e-3)
    assert shift.predicted_odd(6.3e-11, 0.8e-9, 2.4e-9, -1e-4, 0.8e-3) == pytest.approx(0.6467e-6, rel=1e-3)
    # less 1.6 nS/V * (0.1 mV)^2 / 4 / 0.063 nS = 0.0635 uV
    assert shift.predicted_second(6.3e-11, 0.8e-9, 2.4e-9, 1e-4, 0.8e-3) == pytest.approx(-0.5832e-6, rel=1e-3)


def test_predicted_odd_part_against_a_cycle_average():
    across, offset = 0.8e-3, 1e-4
    phase = np.linspace(0, 2 * math.pi, 200001)[:-1]

    def rectified(v0):
        return np.mean(stand_in(v0 + across * np.cos(phase))) - stand_in(np.array(v0))

    odd = -(rectified(offset) - rectified(-offset)) / 2 / G0
    expected = shift.predicted_second(G0, BELOW, ABOVE, offset, across) - G3 * offset * across ** 2 / 4 / G0
    assert odd == pytest.approx(expected, rel=0.01)


def test_tolerances_just_held_and_just_missed():
    volts, current, slope = sweep()
    bias = float(np.interp(1e-4, volts, current))
    held = dict(operating=100.0, origin=100.0, bias=bias, shift=-3.0, drift=0.0599)
    assert shift.judged(run_figures(**held), 1e-4, "run", (volts, current, slope)) == (-3.0, 0.829303)
    edge = bias - 0.99 * (shift.BIAS_SHARE * abs(bias) + 1e-6 * G0)
    assert shift.judged(run_figures(**{**held, "bias": edge}), 1e-4, "run", (volts, current, slope))
    for name, value, words in (("drift", 0.0601, "last two windows"), ("drift", -0.0601, "last two windows"),
                               ("operating", 101.01, "operating Vds"), ("origin", 98.99, "origin Vds"),
                               ("bias", bias + 1.01 * (shift.BIAS_SHARE * abs(bias) + 1e-6 * G0), "dc sweep gives"), ("converged", 0.0, "20 steps"),
                               ("across", 0.0, "swing")):
        with pytest.raises(shift.ShiftError, match=words):
            shift.judged(run_figures(**{**held, name: value}), 1e-4, "run", (volts, current, slope))


def test_a_target_outside_the_sweep_is_refused():
    volts, current, slope = sweep()
    with pytest.raises(shift.ShiftError, match="outside"):
        shift.judged(run_figures(operating=7000.0, origin=7000.0), 7e-3, "run", (volts, current, slope))


def test_a_failed_run_fails_the_whole_set():
    def work(value):
        if value == 3:
            raise shift.ShiftError(f"run {value}: ngspice ran past 900 s")
        return value * 2

    assert shift.run_all(2, [(1,), (2,)], work) == {(1,): 2, (2,): 4}
    with pytest.raises(shift.ShiftError, match=r"1 of 3 runs failed, the first: run 3"):
        shift.run_all(2, [(1,), (3,), (2,)], work)
