"""What the balance leaves: the gain ratio at ss, the forward bias that ss needs for the bandwidth,
and C_in and k_ED at tt, against each sizing knob with the others at the drawn block's values."""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

from . import block, check, drive, kit, ladder, model, params, report, switch, tables, well

TARGET = 33.3
BIAS_LIMIT = 0.2
# bisection to 0.2 V / 2^14, 12 uV
STEPS = 14


@dataclass
class Variant:
    group: str
    label: str
    upper: model.Sizes
    # the lower half's sizes with a p-well and bias of its own; None keeps one well for both halves
    lower: model.Sizes = None


@dataclass
class Found:
    bias: float
    bandwidth: float
    prediction: model.Prediction


def detector(sizes, corner, vbulk, peak, table):
    """The point with its well network and the p-well held, as the balance probe ran it."""
    vdd = kit.SUPPLY[corner]
    point = model.Point(sizes, model.Conditions(corner=corner, vdd=vdd, vbulk=vbulk, tap=None, peak=peak,
                                                gmin=ladder.BENCH_GMIN))
    drawn = well.from_sizes(sizes.layout())
    network = well.network(drawn, reverse_bias=vdd - vbulk, corner=corner)
    return model.Detector(point, table, network, drawn)


def trim(sizes, corner, peak, table, output=None):
    """The least held bias at which the slower output (or one output) reaches the target, 0 V where
    it already does there; the bias limit and the bandwidth there where it never does."""
    def bandwidth(vbulk):
        found = detector(sizes, corner, vbulk, peak, table).predict()
        return (found.bandwidth[output] if output else found.lower_bandwidth), found

    low, found = bandwidth(0.0)
    if low >= TARGET:
        return Found(0.0, low, found)
    high, found = bandwidth(BIAS_LIMIT)
    if high < TARGET:
        return Found(math.inf, high, found)
    bottom, top = 0.0, BIAS_LIMIT
    for _ in range(STEPS):
        middle = (bottom + top) / 2
        value, _ = bandwidth(middle)
        bottom, top = (middle, top) if value < TARGET else (bottom, middle)
    value, found = bandwidth(top)
    return Found(top, value, found)


def variants(drawn, table_of):
    """The drawn block and one knob moved at a time."""
    unit = check.node_capacitance(model.Point(drawn), table_of(drawn))
    multiple = drawn.cc / unit

    def sized(**changes):
        return replace(drawn, **changes)

    def scaled(sizes, factor):
        # capacitors at factor node capacitances of these sizes
        side = kit.mim_side(factor * check.node_capacitance(model.Point(sizes), table_of(sizes)))
        return replace(sizes, cc=kit.mim(side, side), ch=kit.mim(side, side))

    found = [Variant("drawn", f"N = {drawn.stages}, W = {drawn.width:g} um, L = {drawn.length:g} um, "
                              f"{drawn.width / drawn.fingers:g} um fingers, Cc = Ch = {multiple:.2f} node "
                              f"capacitances, {drawn.flavour}", drawn)]
    for width in (45.0, 60.0, 135.0, 180.0, 270.0):
        found.append(Variant("W, capacitors as drawn", f"W = {width:g} um", sized(width=width, fingers=int(width / 5))))
    for width in (45.0, 180.0):
        found.append(Variant("W, capacitors at the drawn multiple", f"W = {width:g} um",
                             scaled(sized(width=width, fingers=int(width / 5)), multiple)))
    for stages in (1, 2, 4):
        found.append(Variant("N", f"N = {stages}", sized(stages=stages)))
    for length in (0.25, 0.5, 1.0):
        found.append(Variant("L", f"L = {length:g} um", sized(length=length)))
    for fingers in (36, 12, 6):
        found.append(Variant("finger width", f"{drawn.width / fingers:g} um ({fingers} fingers)", sized(fingers=fingers)))
    for factor in (0.5, 2.0, 4.0):
        found.append(Variant("capacitor multiple", f"Cc = Ch = {factor * multiple:.2f} node capacitances",
                             scaled(drawn, factor * multiple)))
    found.append(Variant("capacitor multiple", "Cc doubled", sized(cc=2 * drawn.cc)))
    found.append(Variant("capacitor multiple", "Ch doubled", sized(ch=2 * drawn.ch)))
    for flavour, length in (("nfet_01v8", 0.15), ("nfet_03v3_nvt", 0.5)):
        found.append(Variant("flavour", f"{flavour}, L = {length:g} um", scaled(sized(flavour=flavour, length=length),
                                                                              multiple)))
    for upper, lower in ((90.0, 90.0), (135.0, 90.0), (180.0, 90.0), (90.0, 135.0), (90.0, 180.0)):
        found.append(Variant("halves, a bias each", f"upper W = {upper:g} um, lower W = {lower:g} um",
                             sized(width=upper, fingers=int(upper / 5)), sized(width=lower, fingers=int(lower / 5))))
    return found


def evaluate(variant, peak, table_of):
    """The ss trim and branches, and the tt trim, C_in and k_ED, of one variant."""
    out = {}
    for corner in ("ss", "tt"):
        if variant.lower is None:
            found = trim(variant.upper, corner, peak, table_of(variant.upper))
            out[corner] = (found, found)
        else:
            out[corner] = (trim(variant.upper, corner, peak, table_of(variant.upper), "outp"),
                           trim(variant.lower, corner, peak, table_of(variant.lower), "outn"))
    return out


def cells(variant, out):
    """The table's cells of one variant."""
    def bias(found):
        if not math.isfinite(found.bias):
            return f"none ({found.bandwidth:.1f} Hz at {1e3 * BIAS_LIMIT:.0f} mV)"
        if found.bias > 0:
            return f"{1e3 * found.bias:.1f}"
        return f"0 ({found.bandwidth:.0f} Hz)" if math.isfinite(found.bandwidth) else f"0 (above {model.HIGH_HZ:g} Hz)"

    row = [variant.group, variant.label]
    for corner in ("ss", "tt"):
        upper, lower = out[corner]
        row.append(bias(upper) if variant.lower is None else f"{bias(upper)} / {bias(lower)}")
        if corner == "ss":
            gains = (upper.prediction.branches.upper, lower.prediction.branches.lower)
            row += [f"{gains[0]:.2f} / {gains[1]:.2f}",
                    f"{(gains[0] + gains[1]) / max(gains):.3f}" if max(gains) > 0 else "none"]
        else:
            cin = (upper.prediction.cin + lower.prediction.cin) / 2
            row += [f"{1e12 * cin:.3f}",
                    f"{upper.prediction.branches.upper + lower.prediction.branches.lower:.2f}"]
    return row


HEADER = ("knob", "variant", "ss bias (mV)", "ss branches (/V)", "ss ratio", "tt bias (mV)", "tt C_in (pF)",
          "tt k_ED (/V)")


def run(command, params_file=params.DRAWN, tables_folder=tables.FOLDER, switch_table=switch.PATH,
        extracted="build/well/envdet.spice", jobs=1, rst=None, log=print):
    commit = report.commit()
    drawn = model.Sizes.from_params(params_file)
    tt = block.evaluate(params_file, tables_folder, switch_table, extracted, corners=("tt",), log=log)[0]
    peak = tt.prediction.branches.peak
    log(f"knobs: the drawn block's A_V at tt is {tt.prediction.av:.1f}, so {drive.POWER_DBM:g} dBm gives "
        f"{1e3 * peak:.3f} mV at rf, which every variant is driven at")
    loaded = {}

    def table_of(sizes):
        if sizes.flavour not in loaded:
            loaded[sizes.flavour] = tables.Table(sizes.flavour, tables_folder)
        return loaded[sizes.flavour]

    found = variants(drawn, table_of)
    started, rows = time.monotonic(), []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for count, (variant, out) in enumerate(zip(found, pool.map(lambda v: evaluate(v, peak, table_of), found)), 1):
            rows.append(cells(variant, out))
            log(f"knobs: {count}/{len(found)} {variant.group}: {variant.label} ({time.monotonic() - started:.0f} s)")
    width = max(len(row[1]) for row in rows)
    for row in rows:
        log(f"{row[1]:<{width}}  " + "  ".join(row[2:]))
    if rst:
        caption = (f"Each variant moves one knob from the drawn block. The p-well is held at the bias that brings "
                   f"the slower output to {TARGET:g} Hz at each corner (each output with its own half where the "
                   f"halves have a bias each), the carrier's peak is {1e3 * peak:.3f} mV at rf ({drive.POWER_DBM:g} "
                   f"dBm through the drawn block's A_V of {tt.prediction.av:.1f} at tt), and the ratio is "
                   f"1 + smaller / larger branch.")
        report.write_rst(rst, "arledsizer.knobs", command, commit, [(caption, HEADER, rows)])
        log(f"knobs: wrote {rst}")
    return 0
