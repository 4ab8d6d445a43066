"""The conversion bench against runs of its own deck with one setting changed, and against the model."""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from arledsizer import drive, kit, ladder, model, params, report, switch, tables, well  # noqa: E402
from arledsizer.topology import ModelError  # noqa: E402

WORK = Path("build/conversion_check")
CONFIG = Path("signoff/envdet.toml")
JUDGED = Path("build/well/envdet.spice")
CORNERS = kit.CORNERS
CARRIER = 109e6
REDUCTION = 1000
POINTS = 10

# the nominal settle, then longer ones for a run that still drifts
SETTLES = (4e-3, 8e-3, 16e-3)
# every run sets these itself, so the deck's own values do not enter
DEFAULTS = {"points": POINTS, "settle": SETTLES[0], "reduction": REDUCTION, "norton": 1, "drive_scale": 1,
            "reltol_at_zero": 1e-4}
# a faster carrier drives a diode's carrier current up with it, so the real carrier's checks run at reltol 1e-5
# at code 0 too, and so does their reference at the reduced carrier
TIGHT = 1e-5
FULL_SETTLE = 30e-3
STRETCH = 0.1e-3
# windows of one cycle at the reduced carrier, which is a thousand at the real one
STRETCH_CYCLES = (1, 2, 3, 5, 7, 10)

# cost of a run, for its time-out and its place in the queue
FIXED_SECONDS = 20.0
POINT_SECONDS = 0.007
TIMEOUT_FACTOR = 2.5
TIMEOUT_MARGIN = 300.0
SIGNOFF_TIMEOUT = 900.0
POLL = 0.5

LIMITS = {1: 0.03, 2: 0.02, 3: 0.003, 4: 0.02, 5: 0.02, "branch": 0.02, "ked": 0.25, "ratio": 0.02}
OUTPUTS = ("p", "n", "u", "d")
GAINS = ("outp_gain", "outn_gain", "up_gain", "down_gain")
FIGURES = ("peak_mv", "code", "vbulk_mv", "cin_dut_pf", "cin_up_pf", "cin_down_pf") + GAINS + (
    "common_uv", "ked_per_v", "gain_ratio")
UNSETTLED = "error: an output still drifts"
# the bench may also give each output's capacitance
OUTPUT_LINE = re.compile(r"out([pnud]): rout (\S+) Ohm,(?: cout (\S+) F,)? change (\S+) then (\S+) V")
STRETCH_LINE = re.compile(r"stretch out([pnud]) to (\S+) s: change (\S+) V")


class Refused(Exception):
    """A failed run or a figure that is missing or unreadable: the message names it."""


class Unsettled(Refused):
    """A run whose outputs still drift, so the bench printed no gains."""


# reading a log

def number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"{path}: {what} = '{text}' is not a number")
    if not math.isfinite(value):
        raise Refused(f"{path}: {what} = {text} is not finite")
    return value


def printed(log, path, names=FIGURES):
    """Figures of lines "NAME = VALUE"; each must appear exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name}\s*=(.*)$", log)
        if not lines:
            raise Refused(f"{path}: no {name}")
        if len(lines) > 1:
            raise Refused(f"{path}: {name} printed {len(lines)} times")
        words = lines[0].split()
        if len(words) != 1:
            raise Refused(f"{path}: {name} ={lines[0]} is garbled")
        found[name] = number(words[0], name, path)
    return found


def output_lines(log, path):
    """rout, the early and the late change of each output."""
    found = {}
    for line in log.splitlines():
        line = line.strip()
        if not re.match(r"out[pnud]:", line):
            continue
        match = OUTPUT_LINE.fullmatch(line)
        if not match:
            raise Refused(f"{path}: garbled line '{line}'")
        out = match.group(1)
        if out in found:
            raise Refused(f"{path}: out{out} reported twice")
        if match.group(3) is not None:
            number(match.group(3), f"out{out} cout", path)
        found[out] = tuple(number(match.group(k), f"out{out} {name}", path)
                           for k, name in ((2, "rout"), (4, "early change"), (5, "late change")))
    missing = [out for out in OUTPUTS if out not in found]
    if missing:
        raise Refused(f"{path}: no line for out{missing[0]}")
    return found


def stretch_lines(log, path, times):
    """Each output's change at the end of every window, {out: [change, ...]} in the order of times."""
    found = {out: {} for out in OUTPUTS}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("stretch "):
            continue
        match = STRETCH_LINE.fullmatch(line)
        if not match:
            raise Refused(f"{path}: garbled line '{line}'")
        end = number(match.group(2), "window end", path)
        found[match.group(1)][round(end * 1e9)] = number(match.group(3), f"out{match.group(1)} change", path)
    for out in OUTPUTS:
        for end in times:
            if round(end * 1e9) not in found[out]:
                raise Refused(f"{path}: no change of out{out} at {end * 1e6:.3f} us")
    return {out: [found[out][round(end * 1e9)] for end in times] for out in OUTPUTS}


def trouble(log):
    """The first line that ngspice marks as an error, other than the bench's own settling verdict."""
    for line in log.splitlines():
        text = line.strip()
        if text.lower().startswith("error") and not text.startswith(UNSETTLED):
            return text
        if any(mark in text for mark in ("Timestep too small", "simulation(s) aborted", "singular matrix")):
            return text
    return None


def read_run(log, path, stretch_times=None):
    """The figures of one run's log; a stretch run has its windows and no gains."""
    problem = trouble(log)
    if problem:
        raise Refused(f"{path}: ngspice: {problem}")
    if stretch_times is not None:
        return {"stretch": stretch_lines(log, path, stretch_times)}
    unsettled = [line.strip() for line in log.splitlines() if line.strip().startswith(UNSETTLED)]
    if unsettled:
        raise Unsettled(f"{path}: {unsettled[0]}")
    found = printed(log, path)
    found["outputs"] = output_lines(log, path)
    return found


# comparison

def relative(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        return math.inf
    return abs(value / reference - 1)


def shared(value, reference, scale):
    """The difference as a share of scale."""
    if not (math.isfinite(value) and math.isfinite(reference) and scale > 0):
        return math.inf
    return abs(value - reference) / scale


def worst(pairs):
    """The index and the relative difference of the pair (value, reference) furthest apart; the first
    of equals."""
    differences = [relative(value, reference) for value, reference in pairs]
    index = max(range(len(differences)), key=lambda k: (differences[k], -k))
    return index, differences[index]


@dataclass
class Row:
    check: int
    corner: str
    figure: str
    value: float
    reference: float
    limit: float
    absolute: bool = False
    judged: bool = True
    # a share of this, in place of the reference
    scale: float = None
    failed: bool = False

    @property
    def difference(self):
        if self.absolute:
            return abs(self.value - self.reference) if math.isfinite(self.value - self.reference) else math.inf
        if self.scale is not None:
            return shared(self.value, self.reference, self.scale)
        return relative(self.value, self.reference)

    @property
    def held(self):
        return not self.failed and self.difference <= self.limit

    @property
    def verdict(self):
        if self.failed:
            return "run failed"
        if not self.judged:
            return "not judged"
        return "held" if self.held else "miss"

    def cells(self):
        if self.absolute:
            difference, limit = f"{self.difference:.4f}", f"{self.limit:g}"
        else:
            difference, limit = f"{100 * self.difference:.3f} %", f"{100 * self.limit:g} %"
        if not self.judged:
            limit = "none"
        if self.failed:
            return (str(self.check), self.corner, self.figure, "", "", "", limit, self.verdict)
        return (str(self.check), self.corner, self.figure, f"{self.value:.6g}", f"{self.reference:.6g}", difference,
                limit, self.verdict)


HEADER = ("check", "corner", "figure", "run", "reference", "difference", "limit", "verdict")
NAMES = {"p": "outp", "n": "outn", "u": "outu", "d": "outd"}


def square_rows(corner, single, double):
    return [Row(1, corner, "k_ED at twice the drive against once (/V)", double["ked_per_v"], single["ked_per_v"],
                LIMITS[1])]


def step_rows(corner, coarse, fine):
    index, _ = worst([(fine["outputs"][out][2], coarse["outputs"][out][2]) for out in OUTPUTS])
    out = OUTPUTS[index]
    return [Row(2, corner, f"{NAMES[out]} change at {2 * POINTS} points against {POINTS} (uV), worst of four",
                1e6 * fine["outputs"][out][2], 1e6 * coarse["outputs"][out][2], LIMITS[2])]


def norton_rows(corner, norton, full):
    return [Row(3, corner, "gain ratio of the full transient against the Norton form", full["gain_ratio"],
                norton["gain_ratio"], LIMITS[3])]


def reduction_rows(corner, slow, fast, label):
    return [Row(4, corner, f"{name} at {label} against 109 kHz (/V)", fast[name], slow[name], LIMITS[4])
            for name in GAINS + ("ked_per_v",)]


def stretch_scale(changes):
    return max(abs(change) for change in changes)


def stretch_rows(corner, scaled, carrier, times):
    """Each output at the time where the two runs are furthest apart, the difference taken as a share of the
    output's largest change over the stretch at 109 kHz, because the changes pass through zero."""
    rows = []
    for out in OUTPUTS:
        scale = stretch_scale(scaled[out])
        differences = [shared(value, reference, scale) for value, reference in zip(carrier[out], scaled[out])]
        index = max(range(len(times)), key=lambda k: (differences[k], -k))
        rows.append(Row(5, corner, f"{NAMES[out]} mean change at 109 MHz against 109 kHz (uV), worst at "
                                   f"{times[index] * 1e6:.1f} us", 1e6 * carrier[out][index], 1e6 * scaled[out][index],
                        LIMITS[5], scale=1e6 * scale))
    return rows


def model_rows(corner, bench, predicted):
    return [Row(6, corner, "upper branch, model against outp_gain (/V)", predicted["upper"], bench["outp_gain"],
                LIMITS["branch"]),
            Row(6, corner, "lower branch, model against outn_gain (/V)", predicted["lower"], bench["outn_gain"],
                LIMITS["branch"]),
            Row(6, corner, "k_ED, model against ked_per_v (/V)", predicted["ked"], bench["ked_per_v"], LIMITS["ked"],
                judged=corner == "tt"),
            Row(6, corner, "gain ratio, model against gain_ratio", predicted["ratio"], bench["gain_ratio"],
                LIMITS["ratio"], absolute=True)]


# the model at the bench's code, vbulk and peak

VBULK_TOLERANCE = 1e-7
VBULK_ITERATIONS = 20


def held_at(corner, code, vbulk, peak, base, table, gates, judged, log):
    """The branches of the model at a corner with its ladder at the bench's code, the source behind the
    ladder's thevenin resistance moved until the p-well's dc is the bench's vbulk."""
    rows, picked, (network, drawn, wires) = ladder.corner_table(corner, ladder.from_params(params.DRAWN), base, table,
                                                                gates, judged)
    if not 0 <= code < len(rows):
        raise Refused(f"{corner}: code {code} is outside the model's table")
    _, prediction = rows[code]
    point = prediction.point.at(peak=peak)
    source, reached = point.conditions.vbulk, prediction.vbulk
    previous = None
    for _ in range(VBULK_ITERATIONS):
        found = model.Detector(point.at(vbulk=source), table, network, drawn, wires).predict()
        error = vbulk - found.vbulk
        if abs(error) <= VBULK_TOLERANCE:
            break
        slope = 1.0
        if previous is not None and found.vbulk != previous[1]:
            slope = (found.vbulk - previous[1]) / (source - previous[0])
        previous = (source, found.vbulk)
        source += error / slope
    else:
        raise Refused(f"{corner}: the model's vbulk stays {1e3 * abs(error):.4f} mV from the bench's")
    log(f"model {corner}: its own code {picked}, at the bench's code {code} vbulk {1e3 * found.vbulk:.4f} mV "
        f"(ladder alone {1e3 * reached:.4f} mV)")
    branches = found.branches
    return {"upper": branches.upper, "lower": branches.lower, "ked": branches.ked, "ratio": branches.ratio,
            "peak": branches.peak}


def predictions(benches, log):
    if not JUDGED.is_file():
        raise Refused(f"{JUDGED}: the judged netlist not found")
    base = model.Point(sizes=model.Sizes.from_params(params.DRAWN)).at(power=drive.POWER_DBM)
    table = tables.Table(base.sizes.flavour, tables.FOLDER)
    gates = switch.Switch(switch.PATH)
    judged = ladder.judged_network(params.DRAWN, JUDGED)
    found = {}
    for corner, figures in benches.items():
        code = figures["code"]
        if code != int(code):
            raise Refused(f"{corner}: code = {code:g} is not a code")
        found[corner] = held_at(corner, int(code), 1e-3 * figures["vbulk_mv"], 1e-3 * figures["peak_mv"], base, table,
                                gates, judged, log)
    return found


# runs

@dataclass
class Case:
    name: str
    corner: str
    changes: dict = field(default_factory=dict)
    stretch: tuple = None
    # takes the settle at which its corner's nominal run settled
    follows: bool = False

    def value(self, name):
        return self.changes.get(name, DEFAULTS[name])

    @property
    def points(self):
        return self.value("points") * CARRIER / self.value("reduction") * self.value("settle")

    @property
    def estimate(self):
        return FIXED_SECONDS + POINT_SECONDS * self.points

    @property
    def timeout(self):
        return TIMEOUT_FACTOR * self.estimate + TIMEOUT_MARGIN

    def settings(self):
        words = [f"settle={1e3 * value:g} ms" if name == "settle" else f"{name}={value:g}"
                 for name, value in self.changes.items()]
        return ", ".join(words) or "nominal"

    def settled_at(self, settle):
        changes = dict(self.changes)
        if settle == SETTLES[0]:
            changes.pop("settle", None)
        else:
            changes["settle"] = settle
        return Case(self.name, self.corner, changes, self.stretch, self.follows)


def stretch_times(reduction=REDUCTION):
    period = reduction / CARRIER
    return tuple(cycles * period for cycles in STRETCH_CYCLES)


def stretch_block(times):
    """Control lines that print every output's mean over the window of one reduced cycle before each
    time, less its value at t = 0, and then end the run, because the bench's own windows do not fit in a
    stretch this short."""
    width = REDUCTION / CARRIER
    lines = []
    for out in OUTPUTS:
        lines.append(f"let start_{out} = v(out{out})[0]")
        for end in times:
            lines += [f"meas tran mean_{out} avg v(out{out}) from={end - width:.9g} to={end:.9g}",
                      f"let change = mean_{out} - start_{out}",
                      f'echo "stretch out{out} to {end:.9g} s: change $&change V"']
    return "\n".join(lines + ["quit 0"]) + "\n"


TRANSIENT = "tran $&step $&settle 0 $&step\nrusage time\n"
# the transient keeps the outputs and the holds alone, because every node of the extracted netlists
# over a 30 ms run would take several GB a run
SAVED = "save " + " ".join(f"v(out{out}) v(hold{out})" for out in OUTPUTS) + "\n"


def variant(deck, case):
    """The signoff deck with its .param lines of DEFAULTS set to the case's values and the transient's saved
    vectors cut down."""
    for name in DEFAULTS:
        deck, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={case.value(name):.9g}", deck)
        if count != 1:
            raise Refused(f"{case.name}: .param {name} appears {count} times in the deck")
    if deck.count(TRANSIENT) != 1:
        raise Refused(f"{case.name}: the deck's transient line not found")
    after = stretch_block(case.stretch) if case.stretch is not None else ""
    return deck.replace(TRANSIENT, SAVED + TRANSIENT + after)


def cases(checks):
    """The corners that need a nominal run, and every other case."""
    found, corners = [], []

    def add(name, corner, stretch=None, follows=False, **changes):
        if name not in (case.name for case in found):
            found.append(Case(name, corner, changes, stretch, follows))

    for corner in CORNERS:
        if checks & {1, 2, 3, 6} or corner == "tt" and 4 in checks:
            corners.append(corner)
        if 1 in checks:
            add(f"{corner}_double", corner, follows=True, drive_scale=2)
        if 2 in checks:
            add(f"{corner}_fine", corner, follows=True, points=2 * POINTS)
        if 3 in checks:
            add(f"{corner}_full", corner, norton=0, settle=FULL_SETTLE)
    if 4 in checks:
        add("tt_tight", "tt", follows=True, reltol_at_zero=TIGHT)
        add("tt_reduced100", "tt", follows=True, reduction=100, reltol_at_zero=TIGHT)
    if 5 in checks:
        add("tt_stretch_reduced", "tt", stretch_times(), settle=STRETCH, reltol_at_zero=TIGHT)
        add("tt_stretch_carrier", "tt", stretch_times(), settle=STRETCH, reduction=1, reltol_at_zero=TIGHT)
    return corners, found


def cpu(usage):
    return usage.ru_utime + usage.ru_stime


# each run is a process group of its own, so that signoff's extraction goes with it
groups = set()


def stop_all():
    for group in list(groups):
        try:
            os.killpg(group, signal.SIGKILL)
        except ProcessLookupError:
            pass


def execute(command, folder, log_path, timeout):
    """One process in folder with its output in log_path: exit status and CPU seconds. A run past its
    time-out is killed by its own id and refused."""
    with open(log_path, "w") as out:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
    groups.add(process.pid)
    try:
        for _ in range(int(timeout / POLL) + 1):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                return process.returncode, cpu(usage)
            time.sleep(POLL)
        os.killpg(process.pid, signal.SIGKILL)
        os.wait4(process.pid, 0)
        process.returncode = -signal.SIGKILL
        raise Refused(f"{log_path}: ran past its time-out of {timeout:.0f} s and was stopped")
    finally:
        if process.returncode is None:
            os.killpg(process.pid, signal.SIGKILL)
            os.wait4(process.pid, 0)
            process.returncode = -signal.SIGKILL
        groups.discard(process.pid)


def signoff_folder(corner):
    return WORK / f"signoff_{corner}"


def prepare(corner):
    """signoff's run folder of a corner: its model header and deck, the extracted cells and .spiceinit.
    signoff runs the deck there too, and a run of its own that still drifts is noted, not refused."""
    if shutil.which("signoff") is None:
        raise Refused("signoff is not on PATH")
    out = signoff_folder(corner)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    command = ["signoff", "sim", str(CONFIG), "conversion", "--corner", corner, "--samples", "0", "--at",
               f"carrier={CARRIER / 1e6:g}meg", "--out", str(out)]
    status, seconds = execute(command, ROOT, out.parent / f"signoff_{corner}.log", SIGNOFF_TIMEOUT)
    text = (out.parent / f"signoff_{corner}.log").read_text()
    spec = out / "spec" / "conversion" / f"{corner}_carrier_{CARRIER / 1e6:g}meg"
    files = [spec / "run.sp", spec / "cells.spice", out / "spice" / ".spiceinit"]
    missing = [path for path in files if not path.is_file()]
    if missing:
        raise Refused(f"signoff at {corner} left no {missing[0]} (exit status {status})")
    if status and "still drifts" not in text:
        raise Refused(f"signoff at {corner} failed with exit status {status}; see {out.parent}/signoff_{corner}.log")
    if "set num_threads=1" not in files[2].read_text().splitlines():
        raise Refused(f"{files[2]}: lacks 'set num_threads=1'")
    settled = "still drifts" not in text
    return {"files": files, "seconds": seconds, "settled": settled}


def run_case(case, folders):
    run_sp, cells, spiceinit = folders[case.corner]["files"]
    folder = WORK / case.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(variant(run_sp.read_text(), case))
    shutil.copy(cells, folder / "cells.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    status, seconds = execute(["ngspice", "-b", "run.sp"], folder, folder / "run.log", case.timeout)
    log = (folder / "run.log").read_text(errors="replace")
    try:
        if status:
            raise Refused(f"{folder}/run.log: ngspice exit status {status}: {trouble(log) or 'no error line'}")
        found = read_run(log, folder / "run.log", case.stretch)
    except Refused as problem:
        problem.seconds = seconds
        raise
    found["seconds"] = seconds
    found["case"] = case
    return found


def run_settled(case, first, folders, log):
    """A case at the first settle of SETTLES from first on at which it settles; every attempt is kept as a
    run, the later ones named by their settle."""
    attempts = []
    for settle in (settle for settle in SETTLES if settle >= first):
        attempt = case.settled_at(settle)
        if attempts:
            attempt.name = f"{case.name}_{1e3 * settle:g}ms"
        try:
            found = run_case(attempt, folders)
        except Unsettled as problem:
            attempts.append((attempt, {"seconds": problem.seconds, "unsettled": True}))
            log(f"{attempt.name} still drifts at {1e3 * settle:g} ms")
            continue
        attempts.append((attempt, found))
        return {**found, "settle": settle, "attempts": attempts,
                "seconds": sum(result["seconds"] for _, result in attempts)}
    raise Refused(f"{case.name} still drifts at {1e3 * SETTLES[-1]:g} ms")


def run_nominal(corner, folders, log):
    return run_settled(Case(f"{corner}_nominal", corner), SETTLES[0], folders, log)


@dataclass
class Task:
    key: str
    function: object
    label: str
    rank: tuple


MAX_ROUNDS = 200


def schedule(tasks, jobs, log, follow=lambda key, result: []):
    """Tasks on a pool of jobs, the lowest rank first; follow gives the tasks that a finished one opens.
    Results by key, and the failures; a failed task is reported and the others finish."""
    results, failures = {}, []
    queue, running = list(tasks), {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            for _ in range(MAX_ROUNDS):
                if not (queue or running):
                    break
                queue.sort(key=lambda task: task.rank)
                while queue and len(running) < jobs:
                    task = queue.pop(0)
                    running[pool.submit(task.function)] = task
                    log(f"started {task.label}")
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    task = running.pop(future)
                    try:
                        results[task.key] = future.result()
                    except Refused as problem:
                        failures.append((task.key, str(problem), getattr(problem, "seconds", 0.0)))
                        log(f"FAILED {task.label}: {problem}")
                        continue
                    log(f"finished {task.label} in {results[task.key]['seconds']:.0f} s of CPU")
                    queue += follow(task.key, results[task.key])
            else:
                raise Refused(f"the runs did not finish in {MAX_ROUNDS} rounds")
        except BaseException:
            # the pool waits for its threads on the way out, and they for their runs
            queue.clear()
            stop_all()
            raise
    return results, failures


def run_all(corners, others, folders, jobs, log):
    """Every run: each corner's nominal first, then the cases that take its settle, the longest first.
    The results by name, and every run made as (case, result)."""
    def task(case, first=False):
        return Task(case.name, lambda: run_case(case, folders), case.name, (0 if first else 1, -case.estimate, 1))

    def follower(case, settle):
        return Task(case.name, lambda: run_settled(case, settle, folders, log), case.name,
                    (1, -case.settled_at(settle).estimate, 0))

    def follow(key, result):
        if not key.endswith("_nominal"):
            return []
        corner = key.removesuffix("_nominal")
        return [follower(case, result["settle"]) for case in others if case.follows and case.corner == corner]

    tasks = [Task(f"{corner}_nominal", lambda corner=corner: run_nominal(corner, folders, log),
                  f"{corner}_nominal", (0, 0, 0)) for corner in corners]
    tasks += [task(case, first=case.stretch is not None) for case in others if not case.follows]
    results, failures = schedule(tasks, jobs, log, follow)
    runs = []
    for name, result in results.items():
        if "attempts" in result:
            runs += result["attempts"]
        else:
            runs.append((result["case"], result))
    for name, message, seconds in failures:
        case = next((case for case in others if case.name == name), None) or Case(name, name.split("_")[0])
        runs.append((case, {"seconds": seconds, "failed": message}))
    # a nominal run that failed leaves its followers unmade
    expected = {f"{corner}_nominal" for corner in corners} | {case.name for case in others}
    unmade = sorted(expected - set(results) - {name for name, _, _ in failures})
    return results, runs, [message for _, message, _ in failures] + [f"{name}: not made" for name in unmade]


# the page

def commit():
    """HEAD's short hash, marked when the work tree differs from it, untracked files included."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=30).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 timeout=30).stdout.strip()
    except (FileNotFoundError, subprocess.TimeoutExpired):
        return "unknown"
    return (head or "unknown") + (" with local changes" if changed else "")


CHECKS = (("1", "k_ED at twice the drive against once (square law)", "tt, ss, ff"),
          ("2", f"each output's change at {2 * POINTS} points a cycle against {POINTS}", "tt, ss, ff"),
          ("3", "gain ratio of the full transient (norton=0) against the Norton form", "tt, ss, ff"),
          ("4", "branch gains and k_ED at 1.09 MHz (reduction=100) against 109 kHz, both at reltol 1e-5", "tt"),
          ("5", "each output over the first stretch at 109 MHz (reduction=1) against 109 kHz, both at reltol 1e-5", "tt"),
          ("6", "the model's branches, k_ED and gain ratio at the bench's code, vbulk and peak", "tt, ss, ff"))


def run_table(runs):
    header = ("run", "settings", "time points", "code", "vbulk (mV)", "outp_gain", "outn_gain", "up_gain",
              "down_gain", "k_ED", "gain ratio", "CPU (s)")
    rows = []
    for case, found in runs:
        if found.get("unsettled"):
            figures = ("still drifts",) + ("",) * 7
        elif found.get("failed"):
            figures = ("failed",) + ("",) * 7
        elif case.stretch is not None:
            figures = ("stretch",) + ("",) * 7
        else:
            figures = (f"{found['code']:.0f}", f"{found['vbulk_mv']:.4g}") + tuple(
                f"{found[name]:.5g}" for name in GAINS + ("ked_per_v", "gain_ratio"))
        rows.append((case.name, case.settings(), f"{case.points:.0f}") + figures + (f"{found['seconds']:.0f}",))
    return header, rows


def change_table(runs):
    header = ("run", "output", "rout (GOhm)", "early change (uV)", "late change (uV)")
    rows = []
    for case, found in runs:
        if "outputs" not in found:
            continue
        for out in OUTPUTS:
            resistance, early, late = found["outputs"][out]
            rows.append((case.name, NAMES[out], f"{resistance / 1e9:.4g}", f"{1e6 * early:.5g}", f"{1e6 * late:.5g}"))
    return header, rows


def stretch_table(results, times):
    header = ("output", "window end (us)", "109 kHz (uV)", "109 MHz (uV)", "difference")
    scaled, carrier = results["tt_stretch_reduced"]["stretch"], results["tt_stretch_carrier"]["stretch"]
    rows = []
    for out in OUTPUTS:
        scale = stretch_scale(scaled[out])
        for k, end in enumerate(times):
            rows.append((NAMES[out], f"{end * 1e6:.2f}", f"{1e6 * scaled[out][k]:.5g}", f"{1e6 * carrier[out][k]:.5g}",
                         f"{100 * shared(carrier[out][k], scaled[out][k], scale):.3f} %"))
    return header, rows


def write_page(path, command, runs, results, rows, predicted, folders, wall, jobs):
    times = stretch_times()
    judged = [row for row in rows if row.judged]
    misses = [row for row in judged if not row.held]
    drifting = [corner for corner in CORNERS if not folders[corner]["settled"]]
    settles = ", ".join(f"{1e3 * results[f'{corner}_nominal']['settle']:g} ms at {corner}" for corner in CORNERS
                        if f"{corner}_nominal" in results)
    failed = [case.name for case, found in runs if found.get("failed")]
    run_seconds = sum(found["seconds"] for _, found in runs)
    folder_seconds = sum(folder["seconds"] for folder in folders.values())

    text = [f".. generated by sim/conversion/check.py: {command} at commit {commit()}", "",
            "Conversion bench check", "======================", "",
            "The conversion bench drives the detector and the two single-branch references from one source at a "
            "thousandth of the carrier (109 kHz) and reads each output's open-circuit change through its Norton "
            "hold. The checks below hold the bench against runs of the same deck with one setting changed, and "
            "against the model. Every run is the deck that signoff writes for the corner, on the judged netlists "
            "(extracted, with the well network), with the deck's own .param lines for points, settle, reduction, "
            "norton and drive_scale set by the check, so the deck's defaults do not enter. Unless a run's "
            f"settings say otherwise, it takes {POINTS} points a cycle, a settle of {1e3 * SETTLES[0]:g} ms, "
            f"reduction={REDUCTION}, norton=1 and drive_scale=1. The drive is the one that signoff sets, "
            f"{results['tt_nominal']['peak_mv']:.3f} mV peak at drive_scale=1.", ""]
    text += report.rst_table(("check", "comparison", "corners"), CHECKS)
    text += ["Results", "-------", "",
             "A difference is relative to the reference column, except in two checks. The gain ratio against the "
             "model is compared in absolute terms, and a difference over the first stretch is a share of the "
             "output's largest change in it. k_ED against the model is judged at tt only.", ""]
    text += report.rst_table(HEADER, [row.cells() for row in rows])
    unmade = [row for row in judged if row.failed]
    misses = [row for row in misses if not row.failed]
    summary = f"{len(judged) - len(misses) - len(unmade)} of {len(judged)} judged comparisons held" + (
        f", and {len(unmade)} could not be made because a run failed." if unmade else ".")
    if misses:
        summary += (" The misses are findings about the bench or the model. Every run behind them completed and "
                    "reported every figure.")
    peaks = sorted({f"{1e3 * found['peak']:.3f}" for found in predicted.values()})
    text += [summary, "",
             "In check 6 the model is set to the bench's trimmed code at each corner, with its ladder source moved "
             "until the p-well's dc equals the bench's vbulk, and is driven at the bench's peak "
             f"({' and '.join(peaks)} mV).", ""]
    text += ["Settling", "--------", "",
             f"A run in the Norton form is made at a settle of {1e3 * SETTLES[0]:g} ms and, while its outputs still "
             "drift, "
             f"again at {', then '.join(f'{1e3 * settle:g} ms' for settle in SETTLES[1:])}. The square-law, "
             "time-step and 1.09 MHz runs start from the settle at which their corner's nominal run settled "
             f"({settles}). Every attempt is listed under Runs. "
             + (f"Signoff's own run at {1e3 * SETTLES[0]:g} ms did not settle at {', '.join(drifting)}. " if drifting else
                f"Signoff's own run at {1e3 * SETTLES[0]:g} ms settled at every corner. ")
             + f"The full transient leaves the outputs free for {1e3 * FULL_SETTLE:g} ms, which is more than five "
             "output time constants at every corner, and its own settling check must pass.", ""]
    if "tt_stretch_carrier" in results:
        carrier = results["tt_stretch_carrier"]
        points = carrier["case"].points
        cost = (f"({points:.0f} time points, {carrier['seconds']:.0f} s of CPU, "
                f"{1e3 * (carrier['seconds'] - FIXED_SECONDS) / points:.1f} ms a point beyond the fixed work)")
    else:
        cost = "(the run failed)"
    text += ["First stretch at the carrier", "----------------------------", "",
             f"The full millisecond at 109 MHz was not run. The first {1e3 * STRETCH:g} ms was run at 109 MHz "
             f"{cost} and at 109 kHz, both with the holds on. Each output's mean over one cycle of "
             "the reduced carrier (9.17 us, or a thousand cycles at 109 MHz) before each time below, less its value "
             "at t = 0, is compared between the two runs. The changes pass through zero, so a difference is taken "
             "as a share of the output's largest change over the stretch at 109 kHz. The bench's own windows do "
             "not fit in a stretch this short, so both runs end after the transient without gains.", ""]
    if {"tt_stretch_carrier", "tt_stretch_reduced"} <= set(results):
        text += report.rst_table(*stretch_table(results, times))
    text += ["Runs", "----", "",
             "Every run was made in a folder of its own under build/conversion_check, on one thread, with the "
             "transient saving the outputs and the holds only. Gains and k_ED are in 1/V."
             + (f" These runs failed and leave their checks without a verdict: {', '.join(failed)}. The reason of "
                "each is in its log." if failed else ""), ""]
    text += report.rst_table(*run_table(runs))
    text += ["Each output's change as the bench reports it. The early change comes from the first pair of windows "
             "and the late one from the second. For a full transient the early change is the last window and the "
             "late one its geometric limit.", ""]
    text += report.rst_table(*change_table(runs))
    text += [f"The ngspice runs took {run_seconds:.0f} s of CPU and signoff's folders {folder_seconds:.0f} s, "
             f"{run_seconds + folder_seconds:.0f} s in all, in {wall / 60:.0f} min on {jobs} jobs."]
    Path(path).write_text("\n".join(text) + "\n")


# checks

class Void(dict):
    """The figures of a run that failed: every one is nan."""

    def __missing__(self, key):
        if key == "outputs":
            return {out: (math.nan,) * 3 for out in OUTPUTS}
        if key == "stretch":
            return {out: [math.nan] * len(STRETCH_CYCLES) for out in OUTPUTS}
        return math.nan


def rows_for(checks, results, predicted):
    def rows_of(build, *names):
        figures = [results.get(name, Void()) for name in names]
        made = build(*figures)
        if all(name in results for name in names):
            return made
        for row in made:
            row.failed = True
            row.figure = row.figure.split(", worst at")[0]
        return made

    rows = []
    for corner in CORNERS:
        if 1 in checks:
            rows += rows_of(lambda single, double: square_rows(corner, single, double), f"{corner}_nominal",
                            f"{corner}_double")
    for corner in CORNERS:
        if 2 in checks:
            rows += rows_of(lambda coarse, fine: step_rows(corner, coarse, fine), f"{corner}_nominal", f"{corner}_fine")
    for corner in CORNERS:
        if 3 in checks:
            rows += rows_of(lambda norton, full: norton_rows(corner, norton, full), f"{corner}_nominal",
                            f"{corner}_full")
    if 4 in checks:
        rows += rows_of(lambda slow, fast: reduction_rows("tt", slow, fast, "1.09 MHz"), "tt_tight", "tt_reduced100")
    if 5 in checks:
        rows += rows_of(lambda scaled, carrier: stretch_rows("tt", scaled["stretch"], carrier["stretch"],
                                                             stretch_times()), "tt_stretch_reduced",
                        "tt_stretch_carrier")
    if 6 in checks:
        for corner in CORNERS:
            rows += rows_of(lambda bench: model_rows(corner, bench, predicted.get(corner, Void())),
                            f"{corner}_nominal")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side, at most 4")
    parser.add_argument("--checks", type=int, nargs="*", choices=range(1, 7), default=list(range(1, 7)))
    parser.add_argument("--rst", help="write the page in reStructuredText; needs every check")
    parser.add_argument("--command", help="the command that the page names, if not this script's own")
    args = parser.parse_args(argv)
    command = args.command or "python sim/conversion/check.py " + " ".join(sys.argv[1:] if argv is None else argv)
    started = time.monotonic()

    def log(line):
        print(f"conversion check: {line} ({time.monotonic() - started:.0f} s)", file=sys.stderr, flush=True)

    os.chdir(ROOT)
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
    checks = set(args.checks)
    try:
        if not 1 <= args.jobs <= 4:
            raise Refused(f"--jobs {args.jobs} must be from 1 to 4")
        if args.rst and checks != set(range(1, 7)):
            raise Refused("--rst writes every check, so it takes no --checks")
        if shutil.which("ngspice") is None:
            raise Refused("ngspice is not on PATH")
        corners, others = cases(checks)
        needed = sorted(set(corners) | {case.corner for case in others}, key=CORNERS.index)
        folders, failures = schedule([Task(corner, lambda corner=corner: prepare(corner), f"signoff folder at {corner}",
                                           (0,)) for corner in needed], args.jobs, log)
        if failures:
            raise Refused(f"{len(failures)} signoff folders failed: {failures[0][1]}")
        for corner in needed:
            if not folders[corner]["settled"]:
                log(f"signoff's own run at {corner} still drifts at {1e3 * SETTLES[0]:g} ms")
        for case in others:
            log(f"{case.name}: {case.settings()}" + (", at its nominal run's settle" if case.follows else "")
                + f", {case.points:.0f} time points, time-out {case.timeout:.0f} s")
        results, runs, failures = run_all(corners, others, folders, args.jobs, log)
        predicted = {}
        if 6 in checks:
            predicted = predictions({corner: results[f"{corner}_nominal"] for corner in CORNERS
                                     if f"{corner}_nominal" in results}, log)
        rows = rows_for(checks, results, predicted)
    except (Refused, ladder.LadderError, ModelError, tables.TableError, kit.KitError, well.WellError) as problem:
        log(str(problem))
        return 2

    cells = [row.cells() for row in rows]
    widths = [max(len(line[k]) for line in cells + [HEADER]) for k in range(len(HEADER))]
    for line in [HEADER] + cells:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    seconds = sum(found["seconds"] for _, found in runs) + sum(folder["seconds"] for folder in folders.values())
    wall = time.monotonic() - started
    misses = [row for row in rows if row.judged and not row.held and not row.failed]
    log(f"{sum(row.judged for row in rows) - len(misses)} of {sum(row.judged for row in rows)} judged comparisons "
        f"held; {seconds:.0f} s of CPU in {wall:.0f} s")
    for row in misses:
        log(f"miss: check {row.check} at {row.corner}, {row.figure}: {row.value:.6g} against {row.reference:.6g}")
    if args.rst:
        write_page(args.rst, command, runs, results, rows, predicted, folders, wall, args.jobs)
        log(f"wrote {args.rst}")
    for problem in failures:
        log(f"FAILED {problem}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
