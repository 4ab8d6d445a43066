"""The front end between the 50 Ohm port and the detector: A_V, the drive level and the objective."""

import math

from .topology import ModelError

PORT = 50.0
# the letter's sensitivity at the port
POWER_DBM = -80.5
COIL_Q = 60.0


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value} must be a positive number")


def coil_resistance(carrier, cin, q=COIL_Q):
    """The coil's loss as a resistance across the detector: Q / (2 pi f C_in)."""
    _positive(carrier=carrier, cin=cin, q=q)
    return q / (2 * math.pi * carrier * cin)


def passive_gain(rin, cin, carrier, q=COIL_Q, port=PORT, reference="port"):
    """Detector input voltage over the voltage at the matched port, for a lossless match onto R_in in
    parallel with the coil's loss; reference "emf" divides by the source's EMF, twice the port's
    voltage, instead."""
    _positive(rin=rin, port=port)
    if reference not in ("port", "emf"):
        raise ModelError(f"reference = {reference}: port or emf")
    load = 1 / (1 / rin + 1 / coil_resistance(carrier, cin, q))
    gain = math.sqrt(load / port)
    return gain if reference == "port" else gain / 2


def decibels(gain):
    _positive(gain=gain)
    return 20 * math.log10(gain)


def port_peak(power_dbm=POWER_DBM, port=PORT):
    """Peak voltage at the matched port for a power in dBm."""
    _positive(port=port)
    if not math.isfinite(power_dbm):
        raise ModelError(f"power = {power_dbm} dBm must be a number")
    return math.sqrt(2 * port * 1e-3 * 10 ** (power_dbm / 10))


def detector_peak(rin, cin, carrier, power_dbm=POWER_DBM, q=COIL_Q, port=PORT):
    """Peak at the detector input for a port power through the block's A_V."""
    return passive_gain(rin, cin, carrier, q, port) * port_peak(power_dbm, port)


def objective(gain, ked, noise):
    """The letter's normalised detector SNR: A_V^2 k_ED over the integrated output noise, times 1e-9."""
    _positive(gain=gain, noise=noise)
    if not math.isfinite(ked):
        raise ModelError(f"k_ED = {ked} must be a number")
    return gain ** 2 * ked / noise * 1e-9
