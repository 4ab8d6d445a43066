"""The prediction check: the detector model against ngspice on the drawn core."""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import block, drive, extraction, kit, model, params, report, spice, switch, tables, well

# model against ngspice, relative
TOLERANCE = {"cin": 0.10, "rin": 0.25, "bandwidth": 0.15, "ktc": 0.02, "integral": 0.10, "noise": 0.25,
             "ked": 0.25}
TAP_RESISTANCE = 300e6
CARRIER_DIVISOR = 1000
CYCLE_POINTS = (100, 200)
TRANSIENT_PEAK = 0.005
PORTS = ("rf", "outp", "outn", "vcm", "vbulk", "vdd", "vss")
BENCH_FIGURES = ("outp_v", "outn_v", "vbulk_v", "rin", "cin", "bandwidth_outp", "bandwidth_outn", "integral", "noise")
BENCH = params.ROOT / "benches" / "check.sp"
TRANSIENT = params.ROOT / "benches" / "check_transient.sp"


def within(value, reference, tolerance):
    """True where a model figure lies within a relative tolerance of its reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        return False
    return abs(value / reference - 1) <= tolerance + 1e-12


@dataclass
class Case:
    label: str
    point: model.Point
    drawn: well.Drawn
    network: well.Network
    # the judged netlist, or None for a schematic netlist written from the point
    dut: Path = None
    transient: bool = False
    wires: dict = None


# netlists and decks

def netlist(point, network, drawn):
    """The point as subcircuit envdet: the kit's devices with their bodies on the well network."""
    sizes = point.sizes
    area_d, area_s, edge_d, edge_s = kit.junctions(sizes.width, sizes.fingers)
    cc, ch = kit.mim_side(sizes.cc), kit.mim_side(sizes.ch)
    strip = kit.GATE_SPACE / sizes.width
    lines = [f"* {sizes.flavour} N = {sizes.stages}, W = {sizes.width:g} um in {sizes.fingers} fingers, "
             f"L = {sizes.length:g} um, Cc {cc:g} um, Ch {ch:g} um",
             f".subckt envdet {' '.join(PORTS)}"]
    for device in drawn.devices:
        polarity = device.name.split("_")[1][:2]
        drain, source = device.nets if polarity == "up" else device.nets[::-1]
        lines.append(f"x{device.name} {drain} {drain} {source} pw_{device.name} sky130_fd_pr__{sizes.flavour} "
                     f"l={sizes.length:g} w={sizes.width:g} nf={sizes.fingers} ad={area_d:.6g} as={area_s:.6g} "
                     f"pd={edge_d:.6g} ps={edge_s:.6g} nrd={strip:.6g} nrs={strip:.6g} "
                     f"sa=0 sb=0 sd=0 mult=1 m=1")
    for polarity in ("up", "dn"):
        for stage in range(1, sizes.stages + 1):
            left, right = well.chain_nets(polarity, stage, sizes.stages)
            lines.append(f"xcc_{polarity}{stage} {left[1]} rf sky130_fd_pr__cap_mim_m3_1 w={cc:g} l={cc:g} mf=1 m=1")
            lines.append(f"xch_{polarity}{stage} {right[1]} vss sky130_fd_pr__cap_mim_m3_1 w={ch:g} l={ch:g} mf=1 m=1")
    for element in network.elements:
        lines.append(f"{element.name} {element.nodes[0]} {element.nodes[1]} {element.value:.6g}")
    lines.append(".ends envdet")
    return "\n".join(lines) + "\n"


def ports(dut):
    """The ports of subcircuit envdet in a netlist file."""
    for line in Path(dut).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "envdet":
            found = tuple(word for word in words[2:] if "=" not in word)
            if found[:len(PORTS)] != PORTS:
                raise spice.SpiceError(f"{dut}: envdet's ports are {' '.join(found)}, not {' '.join(PORTS)} first")
            return found
    raise spice.SpiceError(f"{dut}: no .subckt envdet")


def _fields(point, dut):
    """The circuit's fields of a template: vbulk held or fed through the tap, and code 0 on a block
    with its ladder, which an ideal held vbulk overrides."""
    conditions = point.conditions
    feed = (f"vbias vbulk 0 dc {conditions.vbulk:g}" if conditions.tap is None else
            f"vbias tap 0 dc {conditions.vbulk:g}\nrtap tap vbulk {conditions.tap:g}\nctap vbulk 0 {conditions.tap_cap:g}")
    found = ports(dut)
    if len(found) > len(PORTS) and conditions.tap is not None:
        raise spice.SpiceError(f"{dut}: a block with its ladder is checked with vbulk held, not through a tap")
    return {"library": kit.library(), "corner": conditions.corner, "temperature": f"{conditions.temperature:g}",
            "dut": dut, "codes": " vss" * (len(found) - len(PORTS)), "vdd": f"{conditions.vdd:g}", "feed": feed,
            "cload": f"{conditions.cload:g}", "carrier": f"{conditions.carrier:g}", "root": params.ROOT}


def bench(point, dut):
    """op, the input admittance at the carrier, Z_out of each output, the integral of 4kT Re(Z) of the
    differential output and .noise."""
    return BENCH.read_text().format(**_fields(point, dut))


def transient(point, dut, seconds, points):
    """A carrier at a thousandth of its frequency and a fixed peak, for the rectified outputs."""
    frequency = point.conditions.carrier / CARRIER_DIVISOR
    step = 1 / frequency / points
    window = 10 / frequency
    return TRANSIENT.read_text().format(
        **_fields(point, dut), peak=f"{TRANSIENT_PEAK:g}", frequency=f"{frequency:g}", step=f"{step:g}",
        seconds=f"{seconds:g}", earlier_from=f"{0.8 * seconds - window:g}", earlier_to=f"{0.8 * seconds:g}",
        settled_from=f"{seconds - window:g}")


def simulate(point, folder, dut):
    folder = Path(folder)
    log = spice.run(bench(point, Path(dut).resolve()), folder, "bench")
    return spice.echoed(log, folder / "bench.log", BENCH_FIGURES)


def simulate_ked(point, folder, dut, seconds):
    """k_ED at the finer of two steps, with its change when the step halves and over the last
    fifth of the run."""
    folder = Path(folder)
    found = []
    for points in CYCLE_POINTS:
        name = f"transient{points}"
        log = spice.run(transient(point, Path(dut).resolve(), seconds, points), folder, name, timeout=3600)
        found.append(spice.echoed(log, folder / f"{name}.log", ("ked", "ked_earlier")))
    coarse, fine = found
    return {"ked": fine["ked"], "ked_step": fine["ked"] / coarse["ked"] - 1,
            "ked_settle": fine["ked"] / fine["ked_earlier"] - 1}


BLOCK_CAPTION = ("The drawn block through its ladder at the trimmed code, the model alone, driven at the peak that "
                 f"{drive.POWER_DBM:g} dBm at the matched port gives through A_V at tt (Q = {drive.COIL_Q:g}); the "
                 "ratio is 1 + smaller / larger branch and the objective A_V^2 k_ED / noise x 1e-9:")
BLOCK_HEADER = ("corner", "code", "vbulk (mV)", "R_in (kOhm)", "C_in (pF)", "A_V (dB)", "peak (mV)", "branches (/V)",
                "ratio", "k_ED (/V)", "noise (uV)", "objective")


def block_cells(corner):
    p, b = corner.prediction, corner.prediction.branches
    return (corner.corner, str(corner.code), f"{1e3 * corner.vbulk:.1f}", f"{p.rin / 1e3:.0f}", f"{p.cin * 1e12:.4f}",
            f"{drive.decibels(p.av):.2f}", f"{1e3 * b.peak:.3f}", f"{b.upper:.3f} / {b.lower:.3f}", f"{b.ratio:.3f}",
            f"{b.ked:.3f}", f"{p.noise * 1e6:.1f}", f"{p.objective:.4g}")


def rows(prediction, figures):
    """(figure, model, ngspice, tolerance, held) for one point."""
    out = [("C_in (pF)", prediction.cin * 1e12, figures["cin"] * 1e12, TOLERANCE["cin"]),
           ("R_in (kOhm)", prediction.rin * 1e-3, figures["rin"] * 1e-3, TOLERANCE["rin"]),
           ("bandwidth outp (Hz)", prediction.bandwidth["outp"], figures["bandwidth_outp"], TOLERANCE["bandwidth"]),
           ("bandwidth outn (Hz)", prediction.bandwidth["outn"], figures["bandwidth_outn"], TOLERANCE["bandwidth"]),
           ("noise against kT/C (uV)", prediction.noise * 1e6, prediction.ktc * 1e6, TOLERANCE["ktc"]),
           ("noise against 4kT Re(Z) (uV)", prediction.noise * 1e6, figures["integral"] * 1e6, TOLERANCE["integral"]),
           ("noise against .noise (uV)", prediction.noise * 1e6, figures["noise"] * 1e6, TOLERANCE["noise"])]
    if "ked" in figures:
        out.append(("k_ED (1/V)", prediction.ked, figures["ked"], TOLERANCE["ked"]))
    return [(name, value, reference, tolerance, within(value, reference, tolerance))
            for name, value, reference, tolerance in out]


# the matrix of points

def node_capacitance(point, table):
    """C of a middle node at tt and 164 mV held, the unit of the capacitor multiples."""
    detector = model.Detector(point.at(corner="tt", temperature=27.0, vbulk=0.164, tap=None), table)
    detector.operating_point()
    return detector.node_capacitance()


def points(base, table, corners, biases, multiples, feeds):
    """(label, point) for the schematic netlist at every corner, bias, multiple and feed."""
    unit = node_capacitance(base, table)
    found = []
    for multiple in multiples:
        side = kit.mim_side(multiple * unit)
        for corner in corners:
            for bias in biases:
                for feed in feeds:
                    point = base.sized(cc=kit.mim(side, side), ch=kit.mim(side, side)).at(
                        corner=corner, vbulk=bias, tap=None if feed == "held" else TAP_RESISTANCE,
                        vdd=kit.SUPPLY[corner], peak=TRANSIENT_PEAK)
                    found.append((f"schematic m{multiple:g} {corner} {1e3 * bias:.0f}mV {feed}", point))
    return found, unit


def cases(base, table, params_file, extracted, netlists, corners, biases, multiples, feeds):
    """Every point of the check: the schematic matrix and the judged netlist's corners and biases."""
    found = []
    if "schematic" in netlists:
        schematic, unit = points(base, table, corners, biases, multiples, feeds)
        print(f"check: node capacitance {unit * 1e15:.1f} fF at tt and 164 mV; "
              f"multiples {', '.join(f'{m:g}' for m in multiples)}")
        for label, point in schematic:
            conditions = point.conditions
            drawn = well.from_sizes(point.sizes.layout())
            network = well.network(drawn, reverse_bias=conditions.vdd - conditions.vbulk, corner=conditions.corner)
            found.append(Case(label, point, drawn, network, transient=conditions.corner == "tt" and conditions.tap is None))
    if "extracted" in netlists:
        drawn, network, resistance = extraction.judged(params_file, extracted)
        wires = [element for element in network.elements if element.device == "wiring"]
        print(f"check: {len(wires)} wiring capacitors of the judged netlist go into the model, "
              f"{1e15 * sum(element.value for element in wires):.0f} fF in all, and its wire resistance on "
              f"{len(resistance)} nets, {min(resistance.values()):.2f} to {max(resistance.values()):.2f} Ohm")
        # the ladder drives vbulk through its gates, so a block with its ladder is checked with vbulk held
        # here, and fed by the ladder itself in the ladder check
        if len(ports(extracted)) > len(PORTS) and "tap" in feeds:
            print("check: the judged netlist has its ladder; its points hold vbulk (arledsizer ladder --check "
                  "compares the ladder-fed block)")
            feeds = [feed for feed in feeds if feed != "tap"]
        middle = sorted(biases)[len(biases) // 2]
        for corner in corners:
            for bias in biases:
                for feed in feeds:
                    point = base.at(corner=corner, vbulk=bias, vdd=kit.SUPPLY[corner], peak=TRANSIENT_PEAK,
                                    tap=None if feed == "held" else TAP_RESISTANCE, instances=base.sizes.fingers)
                    # one transient on the judged netlist: it runs about 30 times slower
                    found.append(Case(f"extracted {corner} {1e3 * bias:.0f}mV {feed}", point, drawn, network,
                                      Path(extracted), corner == "tt" and feed == "held" and bias == middle,
                                      resistance))
    return found


def evaluate(case, table, work, ked):
    """The model's prediction and ngspice's figures at one case."""
    folder = Path(work) / case.label.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    prediction = model.Detector(case.point, table, case.network, case.drawn, case.wires).predict()
    dut = case.dut
    if dut is None:
        dut = folder / "envdet.spice"
        dut.write_text(netlist(case.point, case.network, case.drawn))
    figures = simulate(case.point, folder, dut)
    if ked and case.transient:
        slowest = min(figures["bandwidth_outp"], figures["bandwidth_outn"])
        figures.update(simulate_ked(case.point, folder, dut, 5 / (2 * math.pi * slowest)))
    return case.label, prediction, figures


def run(command, params_file=params.DRAWN, tables_folder=tables.FOLDER, extracted="build/well/envdet.spice",
        netlists=("schematic", "extracted"), corners=kit.CORNERS, biases=(0.10, 0.14, 0.18),
        multiples=(1.0, 2.0, 8.0), feeds=("held", "tap"), ked=False, jobs=1, work="build/check", rst=None,
        switch_table=switch.PATH):
    if not Path(params_file).is_file():
        raise params.ParamsError(f"{params_file}: parameter file not found")
    if "extracted" in netlists and not Path(extracted).is_file():
        raise well.WellError(f"{extracted}: judged netlist not found (make well builds it)")
    # the commit that runs, not the one at the end
    commit = report.commit()
    base = model.Point(sizes=model.Sizes.from_params(params_file))
    table = tables.Table(base.sizes.flavour, tables_folder)
    drawn = block.evaluate(params_file, tables_folder, switch_table, extracted, corners)
    for line in block.lines(drawn):
        print(f"check: the drawn block at {line}")
    found = cases(base, table, params_file, extracted, netlists, corners, biases, multiples, list(feeds))
    print(f"check: {len(found)} points on {jobs} jobs")
    results, done = [], 0
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for label, prediction, figures in pool.map(lambda case: evaluate(case, table, work, ked), found):
            done += 1
            compared = rows(prediction, figures)
            print(f"check: {done}/{len(found)} {label}: {sum(row[4] for row in compared)} of {len(compared)} within "
                  f"tolerance ({time.monotonic() - started:.0f} s)", flush=True)
            results.append((label, prediction, figures))

    misses = 0
    lines = []
    for label, prediction, figures in results:
        for name, value, reference, tolerance, held in rows(prediction, figures):
            misses += not held
            lines.append((label, name, value, reference, value / reference if reference else math.inf, tolerance, held))
    width = max(len(line[0]) for line in lines)
    for line in lines:
        print(f"{line[0]:<{width}}  {line[1]:<26} {line[2]:>12.4g} {line[3]:>12.4g} {line[4]:>7.3f} "
              f"{'held' if line[6] else 'MISS'} ({100 * line[5]:g} %)")
    print(f"check: {len(lines) - misses} of {len(lines)} comparisons within tolerance, {misses} missed")
    transients = [(label, figures["ked"], figures["ked_step"], figures["ked_settle"])
                  for label, _, figures in results if "ked" in figures]
    for label, value, step, settle in transients:
        print(f"{label:<{width}}  transient k_ED {value:.4g} /V, {100 * step:+.2f} % when the step halves, "
              f"{100 * settle:+.2f} % over the last fifth")
    if rst:
        sections = [(None, ("point", "figure", "model", "ngspice", "ratio", "tolerance", "result"),
                     [(label, name, f"{value:.4g}", f"{reference:.4g}", f"{ratio:.3f}", f"{100 * tolerance:g} %",
                       "held" if held else "miss") for label, name, value, reference, ratio, tolerance, held in lines])]
        sections.append((BLOCK_CAPTION, BLOCK_HEADER, [block_cells(corner) for corner in drawn]))
        if transients:
            sections.append(("The k_ED transients, at the finer of two steps:",
                             ("point", "k_ED (1/V)", "change when the step halves", "change over the last fifth"),
                             [(label, f"{value:.4g}", f"{100 * step:+.2f} %", f"{100 * settle:+.2f} %")
                              for label, value, step, settle in transients]))
        report.write_rst(rst, "arledsizer.check", command, commit, sections)
        print(f"check: wrote {rst}")
    return 0
