"""Branch gains of the drawn detector, its p-well held, in a transient at the reduced carrier against
the model and the balance and conversion probes' figures."""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arledsizer import branches, check, kit, ladder, model, params, report, spice, tables, well  # noqa: E402

HERE = Path(__file__).resolve().parent
WORK = Path("build/sim/branches")
PROBES = params.ROOT / "tests" / "fixtures" / "probe_branches.csv"
CARRIER = 109e6
DIVISOR = 1000
CYCLE_POINTS = 100
# time constants of the slower output: e^-8 of the change is left
SETTLING = 8
NETLISTS = ("schematic", "fingers")


def probe_points():
    """The probes' points: (label, corner, vbulk, peak, upper, lower, ratio, ked), blank figures None."""
    found = []
    with open(PROBES, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            def value(key):
                return float(row[key]) if row[key] else None
            found.append((row["point"], row["corner"], value("vbulk"), value("peak"), value("upper"), value("lower"),
                          value("ratio"), value("ked")))
    return found


def point(sizes, corner, vbulk, peak, carrier):
    return model.Point(sizes, model.Conditions(corner=corner, vdd=kit.SUPPLY[corner], vbulk=vbulk, tap=None,
                                               peak=peak, carrier=carrier, gmin=ladder.BENCH_GMIN))


def netlist(sizes, kind):
    """The schematic netlist with each body on vbulk: one instance a device, or one a finger as the
    judged netlist has it."""
    drawn = well.from_sizes(sizes.layout())
    text = check.netlist(point(sizes, "tt", 0.0, None, CARRIER), well.held(drawn), drawn)
    if kind == "schematic":
        return text
    area_d, area_s, edge_d, edge_s = kit.junctions(sizes.width, sizes.fingers)
    finger = sizes.width / sizes.fingers
    old = (f"w={sizes.width:g} nf={sizes.fingers} ad={area_d:.6g} as={area_s:.6g} pd={edge_d:.6g} ps={edge_s:.6g} "
           f"nrd={kit.GATE_SPACE / sizes.width:.6g} nrs={kit.GATE_SPACE / sizes.width:.6g} sa=0 sb=0 sd=0 mult=1 m=1")
    new = (f"w={finger:g} nf=1 ad={area_d / sizes.fingers:.6g} as={area_s / sizes.fingers:.6g} "
           f"pd={edge_d / sizes.fingers:.6g} ps={edge_s / sizes.fingers:.6g} nrd={kit.GATE_SPACE / finger:.6g} "
           f"nrs={kit.GATE_SPACE / finger:.6g} sa=0 sb=0 sd=0 mult=1 m={sizes.fingers}")
    if text.count(old) != 2 * 2 * sizes.stages:
        raise SystemExit(f"branches: {text.count(old)} devices of the schematic netlist found to split")
    return text.replace(old, new)


def deck(sizes, corner, vbulk, peak, dut, seconds):
    frequency = CARRIER / DIVISOR
    window = 10 / frequency
    fields = {"library": kit.library(), "corner": corner, "dut": dut, "vdd": f"{kit.SUPPLY[corner]:g}",
              "vbulk": f"{vbulk:g}", "peak": f"{peak:g}", "frequency": f"{frequency:g}",
              "cload": f"{model.Conditions().cload:g}", "step": f"{1 / frequency / CYCLE_POINTS:g}",
              "seconds": f"{seconds:g}"}
    fields["last_from"] = f"{seconds - window:g}"
    return (HERE / "conversion.sp").read_text().format(**fields)


def transient(sizes, case, kind, table):
    label, corner, vbulk, peak = case[:4]
    folder = WORK / f"{label}_{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    dut = folder / "envdet.spice"
    dut.write_text(netlist(sizes, kind))
    slowest = model.Detector(point(sizes, corner, vbulk, peak, CARRIER / DIVISOR), table,
                             well.held(well.from_sizes(sizes.layout()))).predict().lower_bandwidth
    seconds = SETTLING / (2 * math.pi * slowest)
    log = spice.run(deck(sizes, corner, vbulk, peak, dut.resolve(), seconds), folder, "conversion", timeout=3600)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "figure" and words[1] in ("outp", "outn"):
            found[words[1]] = float(words[2])
    if set(found) != {"outp", "outn"}:
        raise SystemExit(f"branches: {folder / 'conversion.log'} lacks an output's change")
    return {"upper": found["outp"] / peak ** 2, "lower": -found["outn"] / peak ** 2}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", nargs="+", help="probe points to run (all by default)")
    parser.add_argument("--netlists", nargs="+", choices=NETLISTS, default=list(NETLISTS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rst", help="write the comparison as a reStructuredText table")
    args = parser.parse_args(argv)
    commit = report.commit()
    sizes = model.Sizes.from_params(params.DRAWN)
    table = tables.Table(sizes.flavour)
    cases = [case for case in probe_points() if not args.points or case[0] in args.points]
    if not cases:
        raise SystemExit(f"branches: none of {' '.join(args.points)} is a probe point")
    runs = [(case, kind) for case in cases for kind in args.netlists]
    print(f"branches: {len(runs)} transients on {args.jobs} jobs", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        simulated = dict(zip(runs, pool.map(lambda run: transient(sizes, run[0], run[1], table), runs)))

    rows = []
    for case in cases:
        label, corner, vbulk, peak, upper, lower, ratio, ked = case
        found = branches.solve(model.Detector(point(sizes, corner, vbulk, peak, CARRIER / DIVISOR), table,
                                              well.held(well.from_sizes(sizes.layout()))), peak)
        for name, value, probe in (("upper branch (/V)", found.upper, upper), ("lower branch (/V)", found.lower, lower),
                                   ("ratio", found.ratio, ratio), ("k_ED (/V)", found.ked, ked)):
            cells = [label, name, f"{value:.4g}", f"{probe:.4g}" if probe else "", f"{value / probe:.3f}" if probe else ""]
            for kind in args.netlists:
                figures = simulated[(case, kind)]
                sim = {"upper branch (/V)": figures["upper"], "lower branch (/V)": figures["lower"],
                       "ratio": branches.gain_ratio(figures["upper"], figures["lower"]),
                       "k_ED (/V)": figures["upper"] + figures["lower"]}[name]
                cells += [f"{sim:.4g}", f"{value / sim:.3f}"]
            rows.append(cells)
            print("  ".join(cells), flush=True)
    if args.rst:
        header = ["point", "figure", "model", "probe", "model / probe"]
        for kind in args.netlists:
            header += [f"transient, {kind}", f"model / transient, {kind}"]
        command = "python sim/branches/branches.py " + " ".join(sys.argv[1:] if argv is None else argv)
        report.write_rst(args.rst, "sim/branches/branches.py", command, commit, [(None, tuple(header), rows)])
        print(f"branches: wrote {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
