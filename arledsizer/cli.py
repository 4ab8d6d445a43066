import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import check, kit, ladder, model, spice, switch, tables, well

REFUSED = (kit.KitError, tables.TableError, model.ModelError, spice.SpiceError, well.WellError,
           ladder.LadderError)


def _commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=30)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, timeout=30).stdout.strip()
    except (FileNotFoundError, subprocess.TimeoutExpired):
        return "unknown"
    return (result.stdout.strip() or "unknown") + (" with local changes" if dirty else "")


def drawn_point(params):
    sizes = well.read_params(params)
    if sizes["stage"]:
        raise model.ModelError(f"{params}: stages of their own sizes are not modelled")
    return model.Point(flavour=sizes["flavour"], stages=int(sizes["stages"]), width=sizes["w"], length=sizes["l"],
                       fingers=int(sizes["fingers"]), cc=kit.mim(sizes["cc_w"], sizes["cc_l"]),
                       ch=kit.mim(sizes["ch_w"], sizes["ch_l"]))


def _cases(args, table):
    base = drawn_point(args.params)
    corners, biases, feeds = args.corner, args.vbulk, args.feed
    cases = []
    if "schematic" in args.netlist:
        found, unit = check.points(base, table, corners, biases, args.multiple, feeds)
        print(f"check: node capacitance {unit * 1e15:.1f} fF at tt and 164 mV; multiples {', '.join(f'{m:g}' for m in args.multiple)}")
        for label, point in found:
            drawn = well.from_sizes(point.sizes())
            network = well.network(drawn, reverse_bias=point.vdd - point.vbulk, corner=point.corner)
            cases.append((label, point, drawn, network, None, point.corner == "tt" and point.tap is None, None))
    if "extracted" in args.netlist:
        drawn = well.from_params(args.params)
        network = well.network(drawn)
        text = Path(args.extracted).read_text()
        wires = check.wiring(text, network, known_nets(drawn, network))
        network = well.Network(network.elements + wires)
        resistance = check.wire_resistance(text)
        print(f"check: {len(wires)} wiring capacitors of the judged netlist go into the model, "
              f"{1e15 * sum(element.value for element in wires):.0f} fF in all, and its wire resistance on "
              f"{len(resistance)} nets, {min(resistance.values()):.2f} to {max(resistance.values()):.2f} Ohm")
        # the ladder drives vbulk through its gates, so a block with its ladder is checked with vbulk held
        # here, and fed by the ladder itself in the ladder check
        if len(check.ports(args.extracted)) > len(check.PORTS) and "tap" in feeds:
            print("check: the judged netlist has its ladder; its points hold vbulk (arledsizer ladder --check "
                  "compares the ladder-fed block)")
            feeds = [feed for feed in feeds if feed != "tap"]
        for corner in corners:
            for bias in biases:
                for feed in feeds:
                    point = replace(base, corner=corner, vbulk=bias, vdd=kit.SUPPLY[corner],
                                    tap=None if feed == "held" else check.TAP, instances=base.fingers)
                    # one transient on the judged netlist: it runs about 30 times slower
                    middle = bias == sorted(biases)[len(biases) // 2]
                    cases.append((f"extracted {corner} {1e3 * bias:.0f}mV {feed}", point, drawn, network,
                                  Path(args.extracted), corner == "tt" and feed == "held" and middle, resistance))
    return cases


def _one(case, table, work, ked):
    label, point, drawn, network, dut, transient, resistance = case
    folder = Path(work) / label.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.perf_counter()
    prediction = model.Detector(point, table, network, drawn, resistance).predict()
    modelled = time.perf_counter() - started
    if dut is None:
        dut = folder / "envdet.spice"
        dut.write_text(check.netlist(point, network, drawn))
    started = time.perf_counter()
    figures = check.simulate(point, folder, dut)
    simulated = time.perf_counter() - started
    if ked and transient:
        slowest = min(figures["bw_outp"], figures["bw_outn"])
        seconds = 5 / (2 * math.pi * slowest)
        figures.update(check.simulate_ked(point, folder, dut, seconds))
    return label, prediction, figures, modelled, simulated


def check_command(args):
    if not Path(args.params).is_file():
        raise well.WellError(f"{args.params}: parameter file not found")
    if "extracted" in args.netlist and not Path(args.extracted).is_file():
        raise well.WellError(f"{args.extracted}: judged netlist not found (make well builds it)")
    # the commit that runs, not the one at the end
    commit = _commit()
    base = drawn_point(args.params)
    table = tables.Table(base.flavour, args.tables)
    cases = _cases(args, table)
    print(f"check: {len(cases)} points on {args.jobs} jobs")
    results, done = [], 0
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for result in pool.map(lambda case: _one(case, table, args.work, args.ked), cases):
            done += 1
            label, prediction, figures, _, _ = result
            held = sum(row[4] for row in check.rows(prediction, figures))
            print(f"check: {done}/{len(cases)} {label}: {held} of {len(check.rows(prediction, figures))} within "
                  f"tolerance ({time.monotonic() - started:.0f} s)", flush=True)
            results.append(result)
    misses = 0
    lines = []
    for label, prediction, figures, _, _ in results:
        for name, value, reference, tolerance, ok in check.rows(prediction, figures):
            misses += not ok
            lines.append((label, name, value, reference, value / reference if reference else math.inf, tolerance, ok))
    width = max(len(line[0]) for line in lines)
    for line in lines:
        print(f"{line[0]:<{width}}  {line[1]:<26} {line[2]:>12.4g} {line[3]:>12.4g} {line[4]:>7.3f} "
              f"{'held' if line[6] else 'MISS'} ({100 * line[5]:g} %)")
    print(f"check: {len(lines) - misses} of {len(lines)} comparisons within tolerance, {misses} missed")
    transients = [(label, figures["ked"], figures["ked_step"], figures["ked_settle"])
                  for label, _, figures, _, _ in results if "ked" in figures]
    for label, ked, step, settle in transients:
        print(f"{label:<{width}}  transient k_ED {ked:.4g} /V, {100 * step:+.2f} % when the step halves, "
              f"{100 * settle:+.2f} % over the last fifth")
    if args.rst:
        write_rst(args, lines, transients, commit)
    return 0


def _rst_table(header, rows):
    widths = [max(len(header[k]), *(len(row[k]) for row in rows)) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    return ([rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
            + ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows] + [rule, ""])


def write_rst(args, lines, transients, commit):
    command = "python -m arledsizer check " + " ".join(sys.argv[2:])
    out = [f".. generated by arledsizer.check: {command} at commit {commit}", ""]
    out += _rst_table(("point", "figure", "model", "ngspice", "ratio", "tolerance", "result"),
                      [(label, name, f"{value:.4g}", f"{reference:.4g}", f"{ratio:.3f}", f"{100 * tolerance:g} %",
                        "held" if ok else "miss") for label, name, value, reference, ratio, tolerance, ok in lines])
    if transients:
        out += ["The k_ED transients, at the finer of two steps:", ""]
        out += _rst_table(("point", "k_ED (1/V)", "change when the step halves", "change over the last fifth"),
                          [(label, f"{ked:.4g}", f"{100 * step:+.2f} %", f"{100 * settle:+.2f} %")
                           for label, ked, step, settle in transients])
    Path(args.rst).write_text("\n".join(out))
    print(f"check: wrote {args.rst}")


def known_nets(drawn, network):
    """Nets that the model carries: the chain, its ports and supplies and the well network's nodes."""
    nets = {"rf", "outp", "outn", "vcm", "vbulk", "vdd", "vss", "0"}
    nets.update(net for device in drawn.devices for net in device.nets)
    nets.update(net for element in network.elements for net in element.nodes)
    return nets


def _judged(params, extracted):
    """The drawn core's network with the judged netlist's wiring and wire resistance."""
    drawn = well.from_params(params)
    network = well.network(drawn)
    text = Path(extracted).read_text()
    network = well.Network(network.elements + check.wiring(text, network, known_nets(drawn, network)))
    return drawn, network, check.wire_resistance(text)


def _ladder_corner(args, corner, lad, base, table, gates, judged):
    point = replace(base, corner=corner, vdd=kit.SUPPLY[corner], gmin=ladder.BENCH_GMIN)
    if judged:
        drawn, network, wires = judged
        point = replace(point, instances=base.fingers)
    else:
        drawn, network, wires = None, None, None
    rows, code = ladder.code_table(lad, point, table, gates, network, drawn, wires)
    measured = None
    if args.check:
        folder = Path(args.work) / corner
        found = {}
        for bench in ("ladder", "trim"):
            deck = ladder.bench_deck(Path("benches") / f"{bench}.sp", args.extracted, corner, kit.SUPPLY[corner])
            log = spice.run(deck, folder, bench, timeout=1800)
            found[bench] = log
        measured = (ladder.ladder_figures(found["ladder"], folder / "ladder.log"),
                    ladder.trim_figures(found["trim"], folder / "trim.log"))
    return corner, rows, code, measured


def ladder_command(args):
    commit = _commit()
    lad = ladder.from_params(args.params)
    base = drawn_point(args.params)
    table = tables.Table(base.flavour, args.tables)
    gates = switch.Switch(args.switch)
    judged = None
    if Path(args.extracted).is_file():
        judged = _judged(args.params, args.extracted)
        print(f"ladder: the detector's load from the judged netlist {args.extracted}")
    elif args.check:
        raise well.WellError(f"{args.extracted}: judged netlist not found (make well builds it)")
    else:
        print(f"ladder: {args.extracted} not found, so the detector's load is the schematic's")
    print(f"ladder: {lad.devices} devices of W = {lad.width:g} um in {lad.fingers} fingers, L = {lad.length:g} um")
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda corner: _ladder_corner(args, corner, lad, base, table, gates, judged),
                                args.corner))
    comparisons = []
    for corner, rows, code, measured in results:
        print(f"ladder: {corner} at {kit.SUPPLY[corner]:g} V, trimmed code {code}")
        print("  code  vbulk (mV)  supply (pA)  bandwidth (Hz)")
        for operating, prediction in rows:
            print(f"  {operating.code:>4}  {1e3 * operating.vbulk:>10.1f}  {1e12 * operating.supply:>11.1f}  "
                  f"{prediction.bw:>14.1f}")
        volts = [operating.vbulk for operating, _ in rows]
        for name, value, held in ladder.judge(volts, [operating.supply for operating, _ in rows]):
            unit, scale = ("nA", 1e9) if name == "ladder_current" else ("mV", 1e3)
            print(f"  {name}: {scale * value:.3f} {unit}, {'held' if held else 'MISS'}")
        if measured:
            for line in ladder.compare(rows, code, *measured):
                comparisons.append((corner,) + line)
    misses = sum(not line[-1] for line in comparisons)
    for corner, name, value, reference, error, tolerance, held in comparisons:
        print(f"{corner}  {name:<34} {value:>10.4g} {reference:>10.4g}  {'held' if held else 'MISS'}")
    if args.check:
        print(f"ladder: {len(comparisons) - misses} of {len(comparisons)} comparisons within tolerance, {misses} missed")
    if args.rst:
        if not args.check:
            raise ladder.LadderError("--rst writes the comparison, so it needs --check")
        command = "python -m arledsizer ladder " + " ".join(sys.argv[2:])
        out = [f".. generated by arledsizer.ladder: {command} at commit {commit}", ""]
        out += _rst_table(("corner", "figure", "model", "ngspice", "tolerance", "result"),
                          [(corner, name, f"{value:.4g}", f"{reference:.4g}",
                            f"{tolerance:g}" if name == "trimmed code" else
                            (f"{tolerance:g} mV" if name.startswith("vbulk") else f"{100 * tolerance:g} %"),
                            "held" if held else "miss")
                           for corner, name, value, reference, error, tolerance, held in comparisons])
        Path(args.rst).write_text("\n".join(out))
        print(f"ladder: wrote {args.rst}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arledsizer", description="Size passive pseudo-balun envelope detectors.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("check", help="hold the model against ngspice on the drawn core")
    run.add_argument("--params", default="layout/envdet_params.tcl")
    run.add_argument("--tables", default=str(tables.FOLDER))
    run.add_argument("--extracted", default="build/well/envdet.spice")
    run.add_argument("--netlist", nargs="+", choices=("schematic", "extracted"), default=["schematic", "extracted"])
    run.add_argument("--corner", nargs="+", choices=kit.CORNERS, default=list(kit.CORNERS))
    run.add_argument("--vbulk", nargs="+", type=float, default=[0.10, 0.14, 0.18])
    run.add_argument("--multiple", nargs="+", type=float, default=[1.0, 2.0, 8.0])
    run.add_argument("--feed", nargs="+", choices=("held", "tap"), default=["held", "tap"])
    run.add_argument("--ked", action="store_true",
                     help="also run the k_ED transients at tt with vbulk held (the judged netlist at the middle bias)")
    run.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    run.add_argument("--work", default="build/check")
    run.add_argument("--rst", help="write the comparison as a reStructuredText table")
    run = commands.add_parser("ladder", help="the ladder's vbulk, current and code a corner; --check holds them "
                                              "against the ladder and trim benches")
    run.add_argument("--params", default="layout/envdet_params.tcl")
    run.add_argument("--tables", default=str(tables.FOLDER))
    run.add_argument("--switch", default=str(switch.PATH))
    run.add_argument("--extracted", default="build/well/envdet.spice")
    run.add_argument("--corner", nargs="+", choices=kit.CORNERS, default=list(kit.CORNERS))
    run.add_argument("--check", action="store_true", help="run the ladder and trim benches on the judged netlist")
    run.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    run.add_argument("--work", default="build/ladder")
    run.add_argument("--rst", help="write the comparison as a reStructuredText table")
    args = parser.parse_args(argv)
    try:
        if args.command == "check":
            return check_command(args)
        if args.command == "ladder":
            return ladder_command(args)
    except REFUSED as problem:
        print(f"arledsizer: {problem}", file=sys.stderr)
        return 2
    return 0
