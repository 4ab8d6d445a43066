"""Reverse current and capacitance of the bulk ladder's p-well islands against the deep n-well on vdd."""

import functools
import math
import re
from pathlib import Path

import numpy as np

from . import kit, well

KIT_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
KIT_KEYS = ("js", "jsw", "n", "eg", "xti", "tref")
BOLTZMANN = 8.617333262e-5  # eV/K
KELVIN = 273.15

# the kit sets no ns, and ngspice then scales the edge current with temperature as if n were 1,
# though its bias dependence keeps the kit's n
EDGE_N = 1.0


def kit_diode(path=None):
    """js (A/um^2), jsw (A/um), n, eg (eV), xti and tref (C) of the kit's pw2dn, from the library that
    the benches read."""
    path = Path(path) if path else kit.pdk_root() / "sky130A/libs.tech/combined/continuous/models_diodes.spice"
    return dict(_kit_values(path))


@functools.lru_cache(maxsize=8)
def _kit_values(path):
    if not path.is_file():
        raise well.WellError(f"{path}: no such model file")
    found = re.search(rf"^\.subckt\s+{KIT_DIODE}\s.*?^\.ends", path.read_text(), re.M | re.S | re.I)
    if not found:
        raise well.WellError(f"{path}: no .subckt {KIT_DIODE}")
    values = []
    for key in KIT_KEYS:
        match = re.search(rf"^\+\s*{key}\s*=\s*(\S+)", found.group(0), re.M | re.I)
        try:
            values.append((key, float(match.group(1))))
        except (AttributeError, ValueError):
            raise well.WellError(f"{path}: {KIT_DIODE} has no plain number for {key}")
    return tuple(values)


def saturation(temperature, diode=None):
    """Saturation current per um^2 and per um at a temperature (C), scaled from tref as ngspice does."""
    diode = diode or kit_diode()
    hot, nominal = temperature + KELVIN, diode["tref"] + KELVIN
    if hot <= 0:
        raise well.WellError(f"{temperature:g} C is below absolute zero")

    def scaled(current, n):
        return current * math.exp((1 / nominal - 1 / hot) * diode["eg"] / (n * BOLTZMANN)
                                  + diode["xti"] / n * math.log(hot / nominal))

    return scaled(diode["js"], diode["n"]), scaled(diode["jsw"], EDGE_N)


def _reverse(islands, taps, vdd):
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (len(islands),):
        raise well.WellError(f"{taps.size} tap voltages for {len(islands)} islands")
    if not np.all(np.isfinite(taps)) or not math.isfinite(vdd):
        raise well.WellError("a tap voltage or the supply is not a number")
    return vdd - taps


def currents(islands, corner, temperature, taps, vdd, diode=None):
    """Current (A) that each island's junction carries from vdd into its net, with taps[k] the voltage
    (V) of island k's net and taps[0] that of vss. The kit's js has no process spread, so the corner
    is only checked."""
    if corner not in kit.CORNERS:
        raise well.WellError(f"corner '{corner}' is none of {', '.join(kit.CORNERS)}")
    reverse = _reverse(islands, taps, vdd)
    diode = diode or kit_diode()
    area, edge = saturation(temperature, diode)
    thermal = BOLTZMANN * (temperature + KELVIN)
    sizes = np.array([(island.area, island.perimeter) for island in islands], dtype=float).reshape(-1, 2)
    return (area * sizes[:, 0] + edge * sizes[:, 1]) * -np.expm1(-reverse / (diode["n"] * thermal))


def capacitances(islands, table, corner, temperature, taps, vdd):
    """Junction capacitance (F) of each island at its reverse bias, from the device table's well rows."""
    reverse = _reverse(islands, taps, vdd)
    values = []
    for island, bias in zip(islands, reverse):
        area, edge = table.well(corner, temperature, float(bias))
        values.append(area * island.area + edge * island.perimeter)
    return np.array(values)


def tap_currents(ladder, corner, temperature, taps, vdd, diode=None):
    """The same currents for the islands that layout/ladder.tcl draws for a ladder, lowest first."""
    islands = well.ladder_islands(ladder.devices, ladder.width, ladder.length, ladder.fingers)
    return currents(islands, corner, temperature, taps, vdd, diode)
