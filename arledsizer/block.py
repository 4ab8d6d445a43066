"""A block through its ladder: every corner at its trimmed code, driven at the peak that the port
power gives through A_V at tt, as the conversion bench drives it."""

from dataclasses import dataclass
from pathlib import Path

from . import drive, kit, ladder, model, params, switch, tables

CORNERS = ("tt",) + tuple(corner for corner in kit.CORNERS if corner != "tt")


@dataclass
class Corner:
    corner: str
    code: int
    vbulk: float
    prediction: model.Prediction


def evaluate(params_file=params.DRAWN, tables_folder=tables.FOLDER, switch_table=switch.PATH,
             extracted="build/well/envdet.spice", corners=kit.CORNERS, power=drive.POWER_DBM, log=print):
    """The block at its trimmed code at each corner; the judged netlist's network where it exists,
    the schematic's otherwise."""
    sizes = ladder.from_params(params_file)
    base = model.Point(sizes=model.Sizes.from_params(params_file)).at(power=power)
    table = tables.Table(base.sizes.flavour, tables_folder)
    gates = switch.Switch(switch_table)
    judged = None
    if extracted and Path(extracted).is_file():
        judged = ladder.judged_network(params_file, extracted)
        log(f"block: the judged netlist's network from {extracted}")
    else:
        log("block: no judged netlist, so the schematic's network")
    found, peak = [], None
    # tt sets the drive, so it comes first and always
    for corner in sorted(set(corners) | {"tt"}, key=CORNERS.index):
        rows, code, (network, drawn, wires) = ladder.corner_table(corner, sizes, base, table, gates, judged)
        operating, prediction = rows[code]
        if corner == "tt":
            peak = prediction.av * drive.port_peak(power)
        else:
            prediction = model.Detector(prediction.point.at(peak=peak), table, network, drawn, wires).predict()
        if corner in corners:
            found.append(Corner(corner, code, operating.vbulk, prediction))
    return found


def lines(found):
    """One line a corner for the log."""
    out = []
    for corner in found:
        p, b = corner.prediction, corner.prediction.branches
        out.append(f"{corner.corner}: code {corner.code}, vbulk {1e3 * corner.vbulk:.1f} mV, R_in {p.rin / 1e3:.0f} kOhm, "
                   f"C_in {p.cin * 1e12:.4f} pF, A_V {p.av:.1f} ({drive.decibels(p.av):.1f} dB), "
                   f"peak {1e3 * b.peak:.3f} mV, branches {b.upper:.3f} and {b.lower:.3f} /V, ratio {b.ratio:.3f}, "
                   f"k_ED {b.ked:.3f} /V, noise {p.noise * 1e6:.1f} uV, objective {p.objective:.4g}")
    return out
