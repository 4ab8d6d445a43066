"""A sweep point's temperature span against the trim bench: the top code's bandwidth at 0, 27 and
70 C at every corner, from the model and from ngspice on the point's schematic netlist with the well
network and the ladder, and the span that each gives."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sim" / "sweep"))

import point  # noqa: E402
from arledsizer import kit, ladder, model, report, sweep  # noqa: E402

WORK = Path("build/sweep_span")


def bench(netlist, corner, temperature, case, folder):
    """bw_max_hz of the trim bench at a corner and temperature."""
    deck = ladder.bench_deck(ladder.BENCHES / "trim.sp", netlist, corner, case.supply(corner), temperature,
                             case.carrier, case.cload)
    log = point.run(deck, folder, "trim", point.BENCH_TIMEOUT)
    return point.read_trim(log, folder / "trim.log")["bw_max_hz"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="span.py", description=__doc__.splitlines()[0])
    parser.add_argument("params", help="layout parameter file of the point")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--rst", help="write the table in reStructuredText")
    args = parser.parse_args(argv)
    command = "python sim/sweep/span.py " + " ".join(sys.argv[1:] if argv is None else argv)
    started = time.monotonic()
    try:
        if args.jobs < 1:
            raise point.Refused(f"--jobs {args.jobs} must be at least 1")
        commit = report.commit()
        path = Path(args.params)
        sizes = model.Sizes.from_params(path)
        stack = ladder.from_params(path)
        found = (stack.devices, stack.width, stack.length, stack.fingers)
        case = sweep.Case()
        context = sweep.Context(case)
        folder = Path(args.work) / path.stem
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "envdet.spice"
        netlist.write_text(point.block(sizes, stack, point.SCHEMATIC))
        runs = [(corner, temperature) for corner in sweep.CORNERS for temperature in kit.TEMPERATURES]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            measured = list(pool.map(lambda run: bench(netlist, run[0], run[1], case,
                                                       folder / f"{run[0]}_{run[1]:g}C"), runs))
        predicted = [sweep.Bench(context, sizes, found, corner, temperature).bandwidth(ladder.CODES - 1)
                     for corner, temperature in runs]
    except point.REFUSED as problem:
        print(f"span.py: {problem}", file=sys.stderr)
        return 2
    rows = []
    for (corner, temperature), value, reference in zip(runs, predicted, measured):
        rows.append([corner, f"{temperature:g}", f"{value:.4g}", f"{reference:.4g}", f"{value / reference:.3f}"])
    spans = []
    for corner in sweep.CORNERS:
        pick = [k for k, run in enumerate(runs) if run[0] == corner]
        spans.append([corner, sweep.describe_span(sweep.span(kit.TEMPERATURES, [predicted[k] for k in pick],
                                                             case.bandwidth)),
                      sweep.describe_span(sweep.span(kit.TEMPERATURES, [measured[k] for k in pick],
                                                     case.bandwidth))])
    for row in rows:
        print("  ".join(row))
    for row in spans:
        print(f"{row[0]}: span {row[1]} in the model, {row[2]} in ngspice")
    print(f"span.py: {len(runs)} trim runs in {time.monotonic() - started:.0f} s")
    if args.rst:
        caption = (f"{sweep.describe(sizes, found)}: the top code's bandwidth (Hz) from the model and from the trim "
                   f"bench on the point's schematic netlist, at each corner's supply.")
        report.write_rst(args.rst, "sim/sweep/span.py", command, commit, [
            (caption, ("corner", "temperature (C)", "model", "ngspice", "ratio"), rows),
            (f"The span over which the top code meets {case.bandwidth:g} Hz.", ("corner", "model", "ngspice"),
             spans)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
