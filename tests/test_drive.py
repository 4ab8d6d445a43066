import math

import pytest

from arledsizer import drive
from arledsizer.topology import ModelError


def test_passive_gain_by_hand():
    # the letter's point: coil loss 60 / (2 pi 109 MHz 1.4 pF) = 62.57 kOhm, in parallel with 750 kOhm
    # 57.75 kOhm, A_V = sqrt(57.75 k / 50) = 33.99, 30.63 dB
    gain = drive.passive_gain(750e3, 1.4e-12, 109e6)
    assert gain == pytest.approx(33.99, rel=0.01)
    assert drive.decibels(gain) == pytest.approx(30.6, abs=0.05)


def test_the_emf_convention_is_6_db_lower():
    port = drive.passive_gain(750e3, 1.4e-12, 109e6)
    emf = drive.passive_gain(750e3, 1.4e-12, 109e6, reference="emf")
    assert drive.decibels(port) - drive.decibels(emf) == pytest.approx(6.02, abs=0.01)


def test_the_coil_q_that_the_emf_convention_needs_for_the_letter():
    # 30.6 dB referred to the EMF needs Q of about 320 (design review, finding 11)
    gain = drive.passive_gain(750e3, 1.4e-12, 109e6, q=320, reference="emf")
    assert drive.decibels(gain) == pytest.approx(30.6, abs=0.2)


def test_drive_level_by_hand():
    # -80.5 dBm = 8.913 pW; at 50 Ohm the peak is sqrt(2 x 50 x 8.913e-12) = 29.85 uV
    assert drive.port_peak(-80.5) == pytest.approx(29.85e-6, rel=1e-3)
    # through A_V = 54.0 at 1.1 MOhm, 0.52 pF: 168.4 kOhm of coil loss, 146.0 kOhm in all
    assert drive.detector_peak(1.1e6, 0.52e-12, 109e6) == pytest.approx(math.sqrt(146.0e3 / 50) * 29.85e-6, rel=2e-3)


@pytest.mark.parametrize("rin", [0.0, -750e3, math.nan])
def test_a_non_positive_resistance_is_refused(rin):
    with pytest.raises(ModelError, match="rin"):
        drive.detector_peak(rin, 0.5e-12, 109e6)


@pytest.mark.parametrize("name, arguments", [
    ("cin", (750e3, 0.0, 109e6)), ("carrier", (750e3, 1e-12, -1.0)), ("q", (750e3, 1e-12, 109e6, 0.0))])
def test_other_non_positive_inputs_are_refused(name, arguments):
    with pytest.raises(ModelError, match=name):
        drive.passive_gain(*arguments)


def test_an_unknown_convention_is_refused():
    with pytest.raises(ModelError, match="reference"):
        drive.passive_gain(750e3, 1.4e-12, 109e6, reference="source")


def test_objective_by_hand():
    # 54^2 x 14.95 / 108.7 uV x 1e-9 = 0.4011
    assert drive.objective(54.0, 14.95, 108.7e-6) == pytest.approx(0.4011, rel=1e-3)


def test_objective_refuses_a_missing_noise():
    with pytest.raises(ModelError):
        drive.objective(54.0, 14.95, 0.0)
    with pytest.raises(ModelError):
        drive.objective(54.0, math.nan, 108.7e-6)
