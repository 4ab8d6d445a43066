"""The sizing sweep's time for the three flavours, and the model against the prediction check bench
point by point: the time of each and the model's largest error on a small grid."""

import argparse
import math
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arledsizer import check, cli, kit, model, report, sweep, switch, tables, well  # noqa: E402

WORK = Path("build/benchmark")

# the grid: ss with the p-well held, capacitors at twice a middle node's capacitance
FLAVOUR = "nfet_01v8_lvt"
STAGES = (1, 2, 3)
WIDTHS = (20.0, 60.0)
FINGER = 5.0
LENGTH = 0.35
CORNER = "ss"
VBULK = 0.14
MULTIPLE = 2.0
REPEATS = 3

# the prediction check's rows that the bench gives, and their names here
FIGURES = (("R_in (kOhm)", "R_in"), ("C_in (pF)", "C_in"), ("bandwidth outp (Hz)", "bandwidth outp"),
           ("bandwidth outn (Hz)", "bandwidth outn"), ("noise against 4kT Re(Z) (uV)", "4kT Re(Z) noise"))

GOAL_SECONDS = 2.0
GOAL_RATIO = 100.0


class TimingError(ValueError):
    """Timings or figures that cannot be compared: the message names them."""


def seconds_of(values, name):
    values = list(values)
    if not values:
        raise TimingError(f"{name}: no timings")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TimingError(f"{name}: {value!r} is not a time in seconds")
    return values


def ratio(slow, fast):
    """The slower run's time over the faster one's, a point each, over the same points."""
    slow, fast = seconds_of(slow, "ngspice"), seconds_of(fast, "model")
    if len(slow) != len(fast):
        raise TimingError(f"{len(slow)} ngspice timings against {len(fast)} of the model")
    return sum(slow) / sum(fast)


def largest_error(pairs):
    """(error, index) of the (model, reference) pair farthest from its reference, relative to it
    and with its sign."""
    found = None
    for index, (value, reference) in enumerate(pairs):
        if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
            raise TimingError(f"point {index + 1}: model {value!r} against reference {reference!r}")
        error = value / reference - 1
        if found is None or abs(error) > abs(found[0]):
            found = (error, index)
    if found is None:
        raise TimingError("no figures to compare")
    return found


# the grid

def grid(table):
    """(label, point, network, drawn) at every stage count and width."""
    found = []
    for stages in STAGES:
        for width in WIDTHS:
            base = model.Point(model.Sizes(flavour=FLAVOUR, stages=stages, width=width, length=LENGTH,
                                           fingers=round(width / FINGER)))
            points, _ = check.points(base, table, (CORNER,), (VBULK,), (MULTIPLE,), ("held",))
            for _, point in points:
                conditions = point.conditions
                drawn = well.from_sizes(point.sizes.layout())
                network = well.network(drawn, reverse_bias=conditions.vdd - conditions.vbulk,
                                       corner=conditions.corner)
                found.append((f"N = {stages}, W = {width:g} um", point, network, drawn))
    return found


def model_figures(point, table, network, drawn):
    """The analyses that give R_in, C_in, both bandwidths and the noise integral, as predict() runs
    them, without the branch gains."""
    detector = model.Detector(point, table, network, drawn)
    detector.operating_point()
    g, c = detector.matrices()
    detector.carrier(g, c)
    detector.bandwidths(g, c)
    detector.noise(g, c)


def timed(action):
    started = time.perf_counter()
    result = action()
    return time.perf_counter() - started, result


def compare(table, work):
    """Per point: the median time of the model's figures, of its whole prediction and of the bench,
    and the check's rows."""
    found = grid(table)
    results = []
    for number, (label, point, network, drawn) in enumerate(found, 1):
        folder = work / label.replace(" = ", "").replace(", ", "_").replace(" ", "")
        folder.mkdir(parents=True, exist_ok=True)
        dut = folder / "envdet.spice"
        dut.write_text(check.netlist(point, network, drawn))
        figures_times, predict_times, spice_times = [], [], []
        for repeat in range(REPEATS):
            figures_times.append(timed(lambda: model_figures(point, table, network, drawn))[0])
            seconds, prediction = timed(lambda: model.Detector(point, table, network, drawn).predict())
            predict_times.append(seconds)
            seconds, simulated = timed(lambda: check.simulate(point, folder / f"run{repeat}", dut))
            spice_times.append(seconds)
        rows = {row[0]: row for row in check.rows(prediction, simulated)}
        missing = [name for name, _ in FIGURES if name not in rows]
        if missing:
            raise TimingError(f"{label}: the check gives no row {missing[0]}")
        results.append((label, statistics.median(figures_times), statistics.median(predict_times),
                        statistics.median(spice_times), rows))
        print(f"benchmark: {number}/{len(found)} {label}: model {1e3 * results[-1][1]:.1f} ms, "
              f"ngspice {results[-1][3]:.2f} s", file=sys.stderr, flush=True)
    return results


# the sweep

def answer_of(answer):
    if answer.chosen is not None:
        return "feasible"
    return "nearest only" if answer.best is not None else "none"


def timed_sweep(jobs):
    def progress(line):
        print(line, file=sys.stderr, flush=True)

    progress(f"benchmark: the sweep of {', '.join(kit.FLAVOURS)} on {jobs} jobs")
    seconds, answers = timed(lambda: sweep.sweep(case=sweep.Case(), flavours=kit.FLAVOURS, jobs=jobs, log=progress))
    if [answer.flavour for answer in answers] != list(kit.FLAVOURS):
        raise TimingError(f"the sweep answered for {', '.join(answer.flavour for answer in answers)}")
    for answer in answers:
        for error in answer.errors:
            progress(f"benchmark: sweep {answer.flavour}: {error}")
    return seconds, answers


# tables

def sections(jobs, sweep_seconds, answers, results):
    sweep_rows = [(answer.flavour, str(answer.searched), str(answer.evaluated), str(len(answer.errors)),
                   f"{answer.seconds:.1f}", answer_of(answer)) for answer in answers]
    sweep_rows.append(("all", str(sum(answer.searched for answer in answers)),
                       str(sum(answer.evaluated for answer in answers)),
                       str(sum(len(answer.errors) for answer in answers)), f"{sweep_seconds:.1f}", ""))

    spice_times = [result[3] for result in results]
    figures_ratio = ratio(spice_times, [result[1] for result in results])
    predict_ratio = ratio(spice_times, [result[2] for result in results])
    count = len(results)
    time_rows = [("model, the bench's figures", str(count), f"{1e3 * sum(r[1] for r in results) / count:.1f}",
                  f"{figures_ratio:.1f}"),
                 ("model, whole prediction", str(count), f"{1e3 * sum(r[2] for r in results) / count:.1f}",
                  f"{predict_ratio:.1f}"),
                 ("ngspice, check bench", str(count), f"{1e3 * sum(spice_times) / count:.0f}", "1.0")]

    error_rows = []
    for name, short in FIGURES:
        pairs = [(result[4][name][1], result[4][name][2]) for result in results]
        try:
            error, index = largest_error(pairs)
        except TimingError as problem:
            raise TimingError(f"{short}: {problem}")
        error_rows.append((short, f"{100 * error:+.2f} %", results[index][0], f"{pairs[index][0]:.4g}",
                           f"{pairs[index][1]:.4g}"))

    goal_rows = [(f"three-flavour sweep under {GOAL_SECONDS:g} s", f"{sweep_seconds:.1f} s",
                  "met" if sweep_seconds < GOAL_SECONDS else "missed"),
                 (f"ngspice at least {GOAL_RATIO:g} times the model", f"{figures_ratio:.1f}",
                  "met" if figures_ratio >= GOAL_RATIO else "missed")]

    where = (f"{FLAVOUR}, N = {', '.join(str(n) for n in STAGES)}, W = {' and '.join(f'{w:g}' for w in WIDTHS)} um "
             f"in {FINGER:g} um fingers, L = {LENGTH:g} um, Cc and Ch {MULTIPLE:g} times a middle node's capacitance, "
             f"{CORNER} at {kit.SUPPLY[CORNER]:g} V with vbulk held at {1e3 * VBULK:.0f} mV")
    return [
        (f"The sizing sweep of the default case on {jobs} jobs, its wall time in the last row. The points "
         "evaluated are those judged at every corner.",
         ("flavour", "configurations", "points evaluated", "errors", "time (s)", "answer"), sweep_rows),
        (f"The model and the prediction check bench on {count} points ({where}), one ngspice run at a time on one "
         f"thread, each time the median of {REPEATS}. The bench's figures are R_in, C_in, both bandwidths and the "
         "4kT Re(Z) noise integral. The bench also runs .noise, and the whole prediction adds the branch gains.",
         ("run", "points", "time a point (ms)", "ngspice over it"), time_rows),
        ("The model's largest error on the grid against the bench:",
         ("figure", "largest error", "point", "model", "ngspice"), error_rows),
        ("The speed goals of the sweep:", ("goal", "measured", "result"), goal_rows),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="processes of the sweep")
    parser.add_argument("--work", default=str(WORK), help="folder of the ngspice runs")
    parser.add_argument("--rst", help="write the tables in reStructuredText")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = "python sim/benchmark/benchmark.py " + " ".join(sys.argv[1:] if argv is None else argv)
    commit = report.commit()

    try:
        # every table and the limits, then the grid, so a missing file or a failed ngspice run ends the
        # benchmark before the sweep's minutes
        for flavour in kit.FLAVOURS:
            tables.Table(flavour)
        switch.Switch()
        sweep.limits()
        table = tables.Table(FLAVOUR)
        results = compare(table, Path(args.work))
        sweep_seconds, answers = timed_sweep(args.jobs)
        found = sections(args.jobs, sweep_seconds, answers, results)
    except (*cli.REFUSED, TimingError) as problem:
        print(f"benchmark: {problem}", file=sys.stderr)
        return 2

    for caption, header, rows in found:
        print(caption)
        print("\n".join(report.rst_table(header, rows)))
    if args.rst:
        report.write_rst(args.rst, "sim/benchmark/benchmark.py", command, commit, found)
        print(f"benchmark: wrote {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
