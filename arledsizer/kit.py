import os
import re
from pathlib import Path

FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "nfet_03v3_nvt")
CORNERS = ("tt", "ss", "ff")
SUPPLY = {"tt": 0.4, "ss": 0.36, "ff": 0.44}
TEMPERATURES = (0.0, 27.0, 70.0)

# drawn source and drain strips: the kit's generator and the xschem symbols
GATE_SPACE = 0.29

# ngspice's default gmin, which it puts across every junction of every instance
GMIN = 1e-12

# cap_mim_m3_1 of the continuous models: C = ca * (w + dw) * (l + dw)
MIM_CA = 2e-15
MIM_DW = 0.15


class KitError(Exception):
    """Refused input: the message names it."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def library():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def models():
    return pdk_root() / "sky130A/libs.tech/combined/continuous/models_fet.spice"


def check_flavour(flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"flavour '{flavour}' is none of {', '.join(FLAVOURS)}")
    return flavour


_blocks = {}


def _block(flavour):
    """The flavour's subcircuit in the continuous models, read once."""
    check_flavour(flavour)
    if flavour not in _blocks:
        path = models()
        if not path.is_file():
            raise KitError(f"model file {path} not found")
        text = path.read_text()
        start = re.search(rf"\.subckt\s+sky130_fd_pr__{flavour}\s", text)
        end = text.find(f".ends sky130_fd_pr__{flavour}\n", start.start()) if start else -1
        if end < 0:
            raise KitError(f"flavour '{flavour}' has no model in {path}")
        _blocks[flavour] = text[start.start():end]
    return _blocks[flavour]


def _value(text, key, what):
    match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text, re.IGNORECASE)
    if not match:
        raise KitError(f"{what} has no {key} in {models()}")
    return float(match.group(1))


def bins(flavour):
    """(lmin, lmax, wmin, wmax) in um of every model bin, W per finger."""
    found = [tuple(_value(chunk, key, f"a model bin of {flavour}") * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))
             for chunk in _block(flavour).split(".model")[1:]]
    if not found:
        raise KitError(f"flavour '{flavour}' has no model bins in {models()}")
    return found


def body_network(flavour):
    """rbpb, rbpd, rbps, rbdb and rbsb (ohms) and gbmin (S) of the flavour's first model bin."""
    return {key: _value(_block(flavour), key, flavour) for key in ("rbpb", "rbpd", "rbps", "rbdb", "rbsb", "gbmin")}


def in_bins(flavour, length, finger):
    return any(lmin - 1e-6 <= length <= lmax + 1e-6 and wmin - 1e-6 <= finger <= wmax + 1e-6
               for lmin, lmax, wmin, wmax in bins(flavour))


def check_size(flavour, length, finger):
    if not in_bins(flavour, length, finger):
        spans = bins(flavour)
        raise KitError(f"{flavour}: W per finger {finger:g} um at L = {length:g} um is outside every model bin "
                       f"(W per finger {min(b[2] for b in spans):g} to {max(b[3] for b in spans):g} um, "
                       f"L {min(b[0] for b in spans):g} to {max(b[1] for b in spans):g} um)")


def strips(fingers):
    """Diffusion strips on the drain and on the source side of a device of n fingers."""
    return (fingers + 1) // 2, (fingers + 2) // 2


def junctions(width, fingers):
    """ad, as (um^2) and pd, ps (um) as the schematic gives them."""
    finger = width / fingers
    drain, source = strips(fingers)
    return (drain * finger * GATE_SPACE, source * finger * GATE_SPACE,
            2 * drain * (finger + GATE_SPACE), 2 * source * (finger + GATE_SPACE))


def mim(width, length):
    return MIM_CA * (width + MIM_DW) * (length + MIM_DW)


def mim_side(capacitance):
    """Side in um of a square cap_mim_m3_1 of a capacitance in F, snapped to 5 nm."""
    side = (capacitance / MIM_CA) ** 0.5 - MIM_DW
    return max(round(side / 0.005) * 0.005, 2.0)
