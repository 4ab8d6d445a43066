"""A sweep point against ngspice at tt, ss and ff: the trim, admittance and ladder benches and the
conversion transient on its schematic netlist with the well network and the bulk ladder."""

import argparse
import importlib.util
import math
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from arledsizer import branches, check, kit, ladder, model, params, report, spice, sweep, tables, well  # noqa: E402
from arledsizer.topology import ModelError  # noqa: E402

WORK = Path("build/sweep_check")
SCHEMATIC = Path("build/netlist/envdet.spice")
BRANCHES_SCRIPT = ROOT / "sim" / "branches" / "branches.py"
CODE_PORTS = ("code[3]", "code[2]", "code[1]", "code[0]")
PORTS = check.PORTS + CODE_PORTS
TOP = ladder.CODES - 1
# pins that the ladder's instance lines assume, in the xschem netlist's order
CELLS = {"envdet_mux": ("a", "b", "y", "s", "sb", "vdd", "vss"), "envdet_inv": ("a", "y", "vdd", "vss")}
# the stack symbol's junction attributes in envdet_ladder.sch, as xschem writes them
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' "
             "nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")

# relative, but the code and the ratio are absolute
TOLERANCE = {"rin": 0.15, "cin": 0.10, "bandwidth": 0.15, "noise": 0.10, "code": 1, "branch": 0.02, "ratio": 0.02}
ABSOLUTE = ("code", "ratio")
BENCH_TIMEOUT = 1800
TRANSIENT_TIMEOUT = 3600


class Refused(Exception):
    """A missing or garbled input, or a failed run: the message names it."""


REFUSED = (Refused, params.ParamsError, ladder.LadderError, ModelError, kit.KitError, spice.SpiceError,
           well.WellError, tables.TableError)


# netlists

def cell_lines(text, cell, name):
    """The .subckt line, the device lines and the .ends line of one cell of an xschem netlist."""
    lines = spice.logical_lines(text)
    start, end = spice.subcircuit(lines, cell, name)
    pins = tuple(word for word in lines[start].split()[2:] if "=" not in word)
    if pins != CELLS[cell]:
        raise Refused(f"{name}: {cell} has pins {' '.join(pins)}, not {' '.join(CELLS[cell])}")
    body = [" ".join(line.split()) for line in lines[start + 1:end]
            if line.strip() and not line.lstrip().startswith("*")]
    if not body:
        raise Refused(f"{name}: {cell} has no devices")
    return [" ".join(lines[start].split())] + body + [lines[end].strip()]


def ladder_cell(stack):
    """Subcircuit envdet_ladder as xschem netlists envdet_ladder.sch for a stack of devices."""
    stack.check()
    devices = stack.devices

    def tap(k):
        return "vss" if k == 0 else "vdd" if k == devices else f"t[{k}]"

    def mux(name, a, b, y, bit):
        return f"{name} {a} {b} {y} code[{bit}] codeb[{bit}] vdd vss envdet_mux"

    lines = [f".subckt envdet_ladder {' '.join(CODE_PORTS)} vbulk vdd vss"]
    for k in range(devices - 1, -1, -1):
        upper, lower = tap(k + 1), tap(k)
        lines.append(f"XXS[{k}] {upper} {upper} {lower} {lower} sky130_fd_pr__{stack.flavour} L={stack.length:g} "
                     f"W={stack.width:g} nf={stack.fingers} {JUNCTIONS}")
    lines += [mux(f"x0[{k}]", tap(2 * k), tap(2 * k + 1), f"m0[{k}]", 0) for k in range(7, -1, -1)]
    for level, count in ((1, 4), (2, 2)):
        lines += [mux(f"x{level}[{k}]", f"m{level - 1}[{2 * k}]", f"m{level - 1}[{2 * k + 1}]", f"m{level}[{k}]",
                      level) for k in range(count - 1, -1, -1)]
    lines.append(mux("x3", "m2[0]", "m2[1]", "vbulk", 3))
    lines += [f"xi[{bit}] code[{bit}] codeb[{bit}] vdd vss envdet_inv" for bit in range(3, -1, -1)]
    lines.append(".ends")
    return lines


def core(sizes):
    """The detector as the prediction check writes it, on the schematic well network: subcircuit envdet
    with the ports rf outp outn vcm vbulk vdd vss."""
    drawn = well.from_sizes(sizes.layout())
    return check.netlist(model.Point(sizes), well.network(drawn), drawn)


def block(sizes, stack, schematic, cell="envdet"):
    """The point with its code ports: the core, and the ladder with the gates and inverters of the
    xschem netlist at path schematic."""
    try:
        text = Path(schematic).read_text()
    except OSError:
        raise Refused(f"{schematic}: xschem netlist not found (make netlist builds it)")
    lines = core(sizes).splitlines()
    head = f".subckt envdet {' '.join(check.PORTS)}"
    if head not in lines or ".ends envdet" not in lines:
        raise Refused(f"the prediction check's netlist lacks '{head}' or '.ends envdet'")
    lines[lines.index(head)] = f".subckt {cell} {' '.join(PORTS)}"
    lines[lines.index(".ends envdet")] = f"x_ladder {' '.join(CODE_PORTS)} vbulk vdd vss envdet_ladder"
    lines += [f".ends {cell}", ""] + ladder_cell(stack) + [""]
    for name in CELLS:
        lines += cell_lines(text, name, schematic) + [""]
    return "\n".join(lines)


def at_code(code, cell="envdet_block"):
    """The block behind the conversion bench's ports, code[3:0] tied to the supply's levels."""
    bits = " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(3, -1, -1))
    return (f".subckt envdet {' '.join(check.PORTS)}\n"
            f"xblock {' '.join(check.PORTS)} {bits} {cell}\n"
            f".ends envdet\n")


def transient_netlist(sizes, stack, schematic, with_ladder):
    """The transient's device under test at a code: the core alone, because the held vbulk cuts the ladder
    off, or the whole block behind a wrapper that ties its code."""
    if not with_ladder:
        alone = core(sizes)
        return lambda code: alone
    wrapped = block(sizes, stack, schematic, "envdet_block")
    return lambda code: at_code(code) + "\n" + wrapped


# comparison

def within(value, reference, kind):
    """Whether a model figure holds against ngspice's with the tolerance of its kind."""
    tolerance = TOLERANCE[kind]
    if not (math.isfinite(value) and math.isfinite(reference)):
        return False
    if kind in ABSOLUTE:
        return abs(value - reference) <= tolerance + 1e-12
    return reference != 0 and abs(value / reference - 1) <= tolerance + 1e-12


@dataclass
class Row:
    corner: str
    figure: str
    model: float
    ngspice: float
    kind: str

    @property
    def held(self):
        return within(self.model, self.ngspice, self.kind)

    def cells(self):
        tolerance = TOLERANCE[self.kind]
        if self.kind == "code":
            values, limit = (f"{self.model:d}", f"{self.ngspice:d}"), f"{tolerance:d} code"
        else:
            values = (f"{self.model:.4g}", f"{self.ngspice:.4g}")
            limit = f"{tolerance:g}" if self.kind in ABSOLUTE else f"{100 * tolerance:g} %"
        return (self.corner, self.figure) + values + (limit, "held" if self.held else "miss")


HEADER = ("corner", "figure", "model", "ngspice", "tolerance", "result")


# ngspice

def spiceinit_holds(folder):
    """A run folder's .spiceinit must ask for one thread and hold every setting of the kit's spinit."""
    kit_init = kit.pdk_root() / "sky130A/libs.tech/ngspice/spinit"
    if not kit_init.is_file():
        raise Refused(f"{kit_init}: the kit's spinit not found")
    wanted = {" ".join(line.split()) for line in kit_init.read_text().splitlines() if line.startswith("set ")}
    wanted.add("set num_threads=1")
    path = Path(folder) / ".spiceinit"
    written = {" ".join(line.split()) for line in path.read_text().splitlines()} if path.is_file() else set()
    missing = sorted(wanted - written)
    if missing:
        raise Refused(f"{path}: lacks '{missing[0]}'")


def run(deck, folder, name, timeout):
    log = spice.run(deck, folder, name, timeout=timeout)
    spiceinit_holds(folder)
    return log


def trim_bandwidths(log, path):
    """The bandwidth of every code that the trim bench sweeps in full, the lower output's."""
    found = {}
    for code, outp, outn in re.findall(r"(?m)^code (\d+): outp (\S+) Hz, outn (\S+) Hz\s*$", log):
        try:
            found[int(code)] = min(float(outp), float(outn))
        except ValueError:
            raise Refused(f"{path}: code {code} has an unreadable bandwidth")
    if TOP not in found:
        raise Refused(f"{path}: no bandwidth at code {TOP}")
    return found


def read_trim(log, path):
    found = spice.printed(log, path, ladder.TRIM_FIGURES)
    code = found["code"]
    if code != int(code) or not 0 <= code <= TOP:
        raise Refused(f"{path}: code = {code:g} is not a code")
    found["code"] = int(code)
    found["bandwidths"] = trim_bandwidths(log, path)
    if found["code"] not in found["bandwidths"]:
        raise Refused(f"{path}: no bandwidth at the trimmed code {found['code']}")
    return found


class Corner:
    """The benches and the conversion transient of one corner, every run in a folder of its own under the
    corner's."""

    def __init__(self, name, netlist, folder, case, conversion):
        self.name, self.netlist, self.folder, self.case, self.conversion = name, netlist, folder, case, conversion
        self.figures, self.seconds = {}, {}

    def bench(self, bench):
        started = time.monotonic()
        deck = ladder.bench_deck(ladder.BENCHES / f"{bench}.sp", self.netlist, self.name, self.case.supply(self.name),
                                 self.case.temperature, self.case.carrier, self.case.cload)
        log = run(deck, self.folder / bench, bench, BENCH_TIMEOUT)
        path = self.folder / bench / f"{bench}.log"
        if bench == "trim":
            found = read_trim(log, path)
        elif bench == "admittance":
            found = spice.code_lines(log, path, ladder.CODES, ("rin", "cin"))
        else:
            found = spice.code_lines(log, path, ladder.CODES)
        self.figures[bench] = found
        self.seconds[bench] = time.monotonic() - started

    def transient(self, dut_text, sizes, peak, seconds):
        """Branch gains with vbulk held where the trim bench found it; dut_text is the device under test,
        either the core or the block behind a wrapper that ties its code."""
        started = time.monotonic()
        vbulk = 1e-3 * self.figures["trim"]["vbulk_trim_mv"]
        folder = self.folder / "conversion"
        folder.mkdir(parents=True, exist_ok=True)
        dut = folder / "envdet.spice"
        dut.write_text(dut_text)
        deck = self.conversion.deck(sizes, self.name, vbulk, peak, dut.resolve(), seconds)
        log = run(deck, folder, "conversion", TRANSIENT_TIMEOUT)
        found = spice.echoed(log, folder / "conversion.log", ("outp", "outn"))
        self.figures["conversion"] = {"upper": found["outp"] / peak ** 2, "lower": -found["outn"] / peak ** 2,
                                      "vbulk": vbulk, "length": seconds}
        self.seconds["conversion"] = time.monotonic() - started


# the model

class Model:
    """The sweep's evaluation of the point and its model at any code or held vbulk."""

    def __init__(self, sizes, stack, case, conversion):
        self.sizes, self.conversion = sizes, conversion
        self.stack = (stack.devices, stack.width, stack.length, stack.fingers)
        self.context = sweep.Context(case)
        self.result = sweep.evaluate(self.context, sizes, self.stack, sweep.limits())
        self.drawn = well.from_sizes(sizes.layout())
        self.network = well.network(self.drawn)
        self.benches, self.predictions = {}, {}

    def bench(self, corner):
        if corner not in self.benches:
            self.benches[corner] = sweep.Bench(self.context, self.sizes, self.stack, corner)
        return self.benches[corner]

    def held(self, corner, vbulk):
        """The detector with vbulk held, at the conversion bench's carrier and the sweep's tt drive."""
        key = (corner, vbulk)
        if key not in self.predictions:
            carrier = self.conversion.CARRIER / self.conversion.DIVISOR
            point = model.Point(self.sizes, self.context.conditions(corner)).at(
                vbulk=vbulk, tap=None, feed=None, peak=self.result.peak, carrier=carrier)
            detector = model.Detector(point, self.context.table(self.sizes.flavour), self.network, self.drawn)
            self.predictions[key] = detector.predict()
        return self.predictions[key]

    def settling(self, corner, vbulk):
        """The transient's length, the conversion probe's count of the slower output's time constants."""
        return self.conversion.SETTLING / (2 * math.pi * self.held(corner, vbulk).lower_bandwidth)

    def rows(self, corner, figures):
        trim, admittance = figures["trim"], figures["admittance"]
        bench, peak, code = self.bench(corner), self.result.peak, trim["code"]
        at, top = bench.predict(code, peak), bench.predict(TOP, peak)
        found = [Row(corner, "trimmed code", self.result.corner(corner).code, code, "code"),
                 Row(corner, "R_in at the trimmed code (kOhm)", at.rin / 1e3, trim["rin_kohm"], "rin"),
                 Row(corner, f"R_in at code {TOP} (kOhm)", top.rin / 1e3, admittance[TOP][0] / 1e3, "rin"),
                 Row(corner, "C_in at the trimmed code (pF)", at.cin * 1e12, trim["cin_pf"], "cin"),
                 Row(corner, f"C_in at code {TOP} (pF)", top.cin * 1e12, admittance[TOP][1] * 1e12, "cin")]
        for k in sorted(trim["bandwidths"], reverse=True):
            found.append(Row(corner, f"bandwidth at code {k} (Hz)", bench.bandwidth(k), trim["bandwidths"][k],
                             "bandwidth"))
        found.append(Row(corner, "noise at the trimmed code (uV)", at.noise * 1e6, trim["vnoise_uv"], "noise"))
        if "conversion" in figures:
            simulated = figures["conversion"]
            held = self.held(corner, simulated["vbulk"]).branches
            found += [Row(corner, "upper branch (/V)", held.upper, simulated["upper"], "branch"),
                      Row(corner, "lower branch (/V)", held.lower, simulated["lower"], "branch"),
                      Row(corner, "gain ratio", held.ratio, branches.gain_ratio(simulated["upper"], simulated["lower"]),
                          "ratio")]
        return found


# running

def load_conversion():
    """sim/branches' script, for its deck and its transient's settings."""
    if not BRANCHES_SCRIPT.is_file():
        raise Refused(f"{BRANCHES_SCRIPT}: the conversion bench's script not found")
    spec = importlib.util.spec_from_file_location("conversion_bench", BRANCHES_SCRIPT)
    found = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(found)
    if not (found.HERE / "conversion.sp").is_file():
        raise Refused(f"{found.HERE / 'conversion.sp'}: the conversion deck not found")
    return found


def schedule(corners, evaluation, dut, sizes, jobs, transients, log):
    """Every corner's benches on a pool of jobs, the transients first once their trim is known; dut gives
    the transient's netlist at a code."""
    queue = [(corner, bench) for bench in ("trim", "admittance", "ladder") for corner in corners]
    running = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            while queue or running:
                while queue and len(running) < jobs:
                    corner, task = queue.pop(0)
                    job = corners[corner]
                    if task == "conversion":
                        trim = job.figures["trim"]
                        seconds = evaluation.settling(corner, 1e-3 * trim["vbulk_trim_mv"])
                        future = pool.submit(job.transient, dut(trim["code"]), sizes, evaluation.result.peak,
                                             seconds)
                    else:
                        future = pool.submit(job.bench, task)
                    running[future] = (corner, task)
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    corner, task = running.pop(future)
                    future.result()
                    job = corners[corner]
                    line = f"{corner} {task} in {job.seconds[task]:.0f} s"
                    if task == "trim":
                        trim = job.figures["trim"]
                        line += f", code {trim['code']}, vbulk {trim['vbulk_trim_mv']:.1f} mV"
                        if corner in transients:
                            queue.insert(0, (corner, "conversion"))
                    if task == "conversion":
                        line += f", {1e3 * job.figures['conversion']['length']:.1f} ms simulated"
                    log(line)
        except BaseException:
            for future in running:
                future.cancel()
            raise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="layout parameter file, in the form of layout/envdet_params.tcl")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--conversion", nargs="*", choices=kit.CORNERS, default=list(kit.CORNERS),
                        help="corners of the conversion transient")
    parser.add_argument("--transient-ladder", action="store_true",
                        help="keep the ladder in the transient's netlist, which the held vbulk cuts off; it takes "
                             "about ten times as long")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="the xschem netlist of the block")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--rst", help="write the table in reStructuredText")
    args = parser.parse_args(argv)
    command = "python sim/sweep/point.py " + " ".join(sys.argv[1:] if argv is None else argv)
    started = time.monotonic()

    def log(line):
        print(f"sweep check: {line} ({time.monotonic() - started:.0f} s)", flush=True)

    try:
        if args.jobs < 1:
            raise Refused(f"--jobs {args.jobs} must be at least 1")
        commit = report.commit()
        path = Path(args.params)
        sizes = model.Sizes.from_params(path)
        stack = ladder.from_params(path)
        conversion = load_conversion()
        folder = Path(args.work) / path.stem
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "envdet.spice"
        netlist.write_text(block(sizes, stack, args.schematic))
        dut = transient_netlist(sizes, stack, args.schematic, args.transient_ladder)
        log(f"{sweep.describe(sizes, (stack.devices, stack.width, stack.length, stack.fingers))}; netlist {netlist}")

        found = Model(sizes, stack, sweep.Case(), conversion)
        result = found.result
        for corner in result.corners:
            log(f"model {corner.corner}: code {corner.code}, vbulk {1e3 * corner.vbulk:.1f} mV, ratio "
                f"{corner.figures['ratio']:.3f}")
        log(f"drive {1e3 * result.peak:.3f} mV peak, the tt A_V's")

        corners = {name: Corner(name, netlist.resolve(), folder / name, found.context.case, conversion)
                   for name in kit.CORNERS}
        schedule(corners, found, dut, sizes, args.jobs, args.conversion, log)
        rows = [row for name in kit.CORNERS for row in found.rows(name, corners[name].figures)]
    except REFUSED as problem:
        print(f"sweep check: {problem}", file=sys.stderr)
        return 2

    cells = [row.cells() for row in rows]
    widths = [max(len(line[k]) for line in cells + [HEADER]) for k in range(len(HEADER))]
    for line in [HEADER] + cells:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    misses = [row for row in rows if not row.held]
    print(f"sweep check: {len(rows) - len(misses)} of {len(rows)} comparisons held, {len(misses)} missed "
          f"({time.monotonic() - started:.0f} s)")
    for row in misses:
        corner, figure, value, reference, tolerance, _ = row.cells()
        print(f"sweep check: miss at {corner}: {figure}, model {value} against ngspice {reference} ({tolerance})")
    skipped = [name for name in kit.CORNERS if name not in args.conversion]
    if skipped:
        print(f"sweep check: no conversion transient at {', '.join(skipped)}")

    if args.rst:
        times = [(name,) + tuple(f"{corners[name].seconds[task]:.0f}" if task in corners[name].seconds else ""
                                 for task in ("trim", "admittance", "ladder", "conversion"))
                 for name in kit.CORNERS]
        netlist_kind = "the whole block" if args.transient_ladder else "the core without the ladder"
        caption = (f"{result.label}, each corner at its own supply and 27 C. The branch gains are taken at "
                   f"{1e3 * result.peak:.3f} mV peak on rf, with vbulk held at the trim bench's value, on "
                   f"{netlist_kind}" + (f", and not at {', '.join(skipped)}." if skipped else ".")
                   + " A figure at the trimmed code takes the trim bench's code in the model too.")
        report.write_rst(args.rst, "sim/sweep/point.py", command, commit,
                         [(caption, HEADER, cells),
                          (f"Run times of the ngspice runs (s), {time.monotonic() - started:.0f} s in all on "
                           f"{args.jobs} jobs:", ("corner", "trim", "admittance", "ladder", "conversion"), times)])
        print(f"sweep check: wrote {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
