import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import extraction, islands, kit, model, params, report, spice, switch, tables, well

CODES = 16
LEVELS = 4
FORWARD_LIMIT = 0.1999
CURRENT_LIMIT = 1e-9
BANDWIDTH_TARGET = 33.3
LOAD_GRID = np.round(np.arange(0.0, 0.2501, 0.01), 4)
BENCHES = params.ROOT / "benches"


class LadderError(Exception):
    """A missing or garbled ladder description, or a ladder the model cannot solve."""


@dataclass
class Ladder:
    devices: int = 34
    width: float = 120.0
    length: float = 0.5
    fingers: int = 24
    flavour: str = "nfet_01v8_lvt"

    def check(self):
        if not (isinstance(self.devices, int) and CODES <= self.devices <= 200):
            raise LadderError(f"ladder_devices = {self.devices} must be a whole number from {CODES} to 200")
        if not (isinstance(self.fingers, int) and self.fingers >= 1):
            raise LadderError(f"ladder_fingers = {self.fingers} must be a whole number of at least 1")
        for name, value in (("ladder_w", self.width), ("ladder_l", self.length)):
            if not (isinstance(value, float) and math.isfinite(value) and value > 0):
                raise LadderError(f"{name} = {value} must be a positive number")
        try:
            kit.check_size(self.flavour, self.length, self.width / self.fingers)
        except kit.KitError as problem:
            raise LadderError(f"ladder: {problem}")
        return self


def from_params(path=params.DRAWN):
    """The ladder of a layout parameter file."""
    found = params.ladder(path)
    return Ladder(found["ladder_devices"], found["ladder_w"], found["ladder_l"], found["ladder_fingers"]).check()


# pickers

def forward_max(volts, vcm=0.0):
    """Highest forward bias of vbulk over vcm over the codes."""
    if len(volts) == 0:
        raise LadderError("no codes to judge")
    return max(volts) - vcm


def step_min(volts):
    """Smallest rise of vbulk from one code to the next."""
    if len(volts) < 2:
        raise LadderError("a step needs two codes")
    return min(b - a for a, b in zip(volts, volts[1:]))


def current_max(currents):
    if len(currents) == 0:
        raise LadderError("no codes to judge")
    return max(currents)


def judge(volts, currents, vcm=0.0):
    """The ladder rows: (name, value, held) for the forward bias, the step and the current."""
    forward, step, current = forward_max(volts, vcm), step_min(volts), current_max(currents)
    return [("forward_bias", forward, forward <= FORWARD_LIMIT),
            ("monotonic", step, step >= 0.0),
            ("ladder_current", current, current <= CURRENT_LIMIT)]


def pick_code(bandwidths, target=BANDWIDTH_TARGET):
    """Lowest code whose bandwidth meets the target, or the top code where none does."""
    if len(bandwidths) != CODES:
        raise LadderError(f"{len(bandwidths)} bandwidths, one a code ({CODES}) expected")
    return next((code for code, value in enumerate(bandwidths) if value >= target), CODES - 1)


# solution

@dataclass
class Operating:
    code: int
    tap: float
    vbulk: float
    load: float
    supply: float
    thevenin: float


class Solver:
    """The stack, its tree of gates and the p-well load at one corner."""

    def __init__(self, ladder, table, switch, corner, temperature, vdd, load, reverse=None):
        self.ladder = ladder.check()
        if table.flavour != ladder.flavour:
            raise LadderError(f"the table holds {table.flavour}, the ladder is {ladder.flavour}")
        self.switch, self.corner, self.temperature, self.vdd, self.load = switch, corner, temperature, vdd, load
        unit = table.unit(corner, temperature, ladder.length, ladder.width / ladder.fingers)
        self.volts = np.linspace(1e-6, min(0.1, 0.99 * vdd), 400)
        currents = ladder.fingers * unit.evaluate(self.volts, np.zeros_like(self.volts))["i_d"]
        if np.any(np.diff(currents) <= 0):
            raise LadderError(f"the stack device's current does not rise with its voltage at {corner}")
        self.currents = currents
        if vdd / ladder.devices > self.volts[-1]:
            raise LadderError(f"{vdd / ladder.devices * 1e3:.0f} mV a device is beyond the table's 100 mV")
        # reverse current of the p-well islands at the unloaded taps, unless given
        if reverse is None:
            taps = vdd * np.arange(ladder.devices) / ladder.devices
            try:
                reverse = islands.tap_currents(ladder, corner, temperature, taps, vdd)
            except well.WellError as problem:
                raise LadderError(f"ladder islands: {problem}")
        if len(reverse) != ladder.devices:
            raise LadderError(f"{len(reverse)} island currents for {ladder.devices} devices")
        self.islands = np.asarray(reverse, dtype=float)

    def voltage(self, current):
        """Voltage of one stack device at a current (inverse of the table)."""
        if np.max(current) > self.currents[-1]:
            raise LadderError(f"{np.max(current):.3g} A is beyond the stack device's table")
        return np.interp(current, self.currents, self.volts)

    def tap(self, code, load):
        """Tap voltage and the current from vdd into the stack with a load drawn from the tap; every
        island's reverse current enters the stack at its own tap."""
        n = self.ladder.devices
        # device k runs from tap k to tap k + 1 and carries the bottom device's current and what
        # enters at the taps below it
        entering = np.zeros(n)
        entering[1:] = -self.islands[1:n]
        if code > 0:
            entering[code] += load
        steps = np.cumsum(entering)
        low, high = max(0.0, -steps.min()), float(np.interp(self.vdd / n, self.volts, self.currents)) + abs(steps).max()
        for _ in range(80):
            bottom = 0.5 * (low + high)
            total = float(np.sum(self.voltage(bottom + steps)))
            low, high = (bottom, high) if total < self.vdd else (low, bottom)
        volts = self.voltage(bottom + steps)
        return float(np.sum(volts[:code])), float(bottom + steps[-1])

    def path(self, vbulk):
        """Series resistance of the gates that are on."""
        return LEVELS / self.switch.conductance(self.corner, self.temperature, self.vdd, max(vbulk, 0.0))

    def feed(self, operating, frequency, wiring=None):
        return feed(self.switch, self.corner, self.temperature, self.vdd, operating.code, operating.vbulk, frequency,
                    wiring, operating.load >= 0)

    def solve(self, code):
        if not 0 <= code < CODES:
            raise LadderError(f"code {code} is outside 0 to {CODES - 1}")
        top = self.tap(code, 0.0)[0]
        low, high = 0.0, top
        for _ in range(60):
            vbulk = 0.5 * (low + high)
            load = self.load(vbulk)
            tap, _ = self.tap(code, load)
            low, high = (vbulk, high) if tap - load * self.path(vbulk) > vbulk else (low, vbulk)
        load = self.load(vbulk)
        tap, top = self.tap(code, load)
        supply = top + float(np.sum(self.islands)) + self.switch.logic_current(self.corner, self.temperature,
                                                                              self.vdd, code)
        # thevenin: the tap's change for a picoampere more load, and the gates
        step = 1e-12
        thevenin = (tap - self.tap(code, load + step)[0]) / step + self.path(vbulk)
        return Operating(code, tap, vbulk, load, supply, thevenin)

    def codes(self):
        return [self.solve(code) for code in range(CODES)]


class Curves:
    """A solver's taps tabulated against the load drawn from them, so that many detectors' loads meet
    the same stack without solving it again; solve() is Solver.solve on the tables."""

    LOADS = np.concatenate([[0.0], np.geomspace(1e-15, 5e-9, 64)])

    def __init__(self, solver, arrays=None):
        self.solver = solver
        self.fixed = float(np.sum(solver.islands))
        if arrays is not None:
            self.loads, self.taps, self.tops = (np.array(value, dtype=float) for value in arrays)
            if self.taps.shape != (CODES, len(self.loads)) or self.tops.shape != self.taps.shape:
                raise LadderError("tabulated taps of the wrong shape")
            return
        taps, tops, loads = [], [], []
        for load in self.LOADS:
            try:
                rows = [solver.tap(code, load) for code in range(CODES)]
            except LadderError:
                break
            taps.append([row[0] for row in rows])
            tops.append([row[1] for row in rows])
            loads.append(load)
        if len(loads) < 2:
            raise LadderError(f"the stack carries no load at {solver.corner}")
        self.loads = np.array(loads)
        self.taps, self.tops = np.array(taps).T, np.array(tops).T

    def arrays(self):
        """The tables alone, to build the same curves on a solver elsewhere."""
        return self.loads, self.taps, self.tops

    def tap(self, code, load):
        if load > self.loads[-1]:
            raise LadderError(f"a load of {load:.3g} A is beyond the stack's {self.loads[-1]:.3g} A")
        return float(np.interp(load, self.loads, self.taps[code])), float(np.interp(load, self.loads, self.tops[code]))

    def solve(self, code, load):
        """The operating point of a code for a load function of vbulk."""
        if not 0 <= code < CODES:
            raise LadderError(f"code {code} is outside 0 to {CODES - 1}")
        solver = self.solver
        low, high = 0.0, float(self.taps[code][0])
        for _ in range(50):
            vbulk = 0.5 * (low + high)
            drawn = load(vbulk)
            tap, _ = self.tap(code, drawn)
            low, high = (vbulk, high) if tap - drawn * solver.path(vbulk) > vbulk else (low, vbulk)
        drawn = load(vbulk)
        tap, top = self.tap(code, drawn)
        supply = top + self.fixed + solver.switch.logic_current(solver.corner, solver.temperature, solver.vdd, code)
        k = max(1, min(int(np.searchsorted(self.loads, drawn)), len(self.loads) - 1))
        slope = (self.taps[code][k - 1] - self.taps[code][k]) / (self.loads[k] - self.loads[k - 1])
        return Operating(code, tap, vbulk, drawn, supply, float(slope) + solver.path(vbulk))


def feed(gates, corner, temperature, vdd, code, vbulk, frequency, wiring=None, toward_tap=True):
    """Admittance of the ladder's output at a frequency: the code's four on gates in series down to
    its tap, which the stack's capacitance holds, with an off gate's and the wiring's capacitance at
    every node of the path. Every gate of the path has both ends at vbulk; the p-well's current
    through them makes the tap's end the higher one, or vbulk's where toward_tap is false."""
    if not 0 <= code < CODES:
        raise LadderError(f"code {code} is outside 0 to {CODES - 1}")
    channel = max(vbulk, 0.0)
    try:
        caps = gates.capacitances(corner, temperature, vdd, channel)
        on = gates.conductance(corner, temperature, vdd, channel)
    except tables.TableError as problem:
        raise LadderError(f"code {code}: {problem}")
    omega = 2 * math.pi * frequency
    high, low = on + 1j * omega * caps["c_high"], on + 1j * omega * caps["c_low"]
    low_from_high = -on + 1j * omega * caps["c_low_from_high"]
    high_from_low = -on + 1j * omega * caps["c_high_from_low"]
    # each gate as seen from its upper end, with its lower end loaded
    if toward_tap:
        upper, lower, across, back = low, high, low_from_high, high_from_low
    else:
        upper, lower, across, back = high, low, high_from_low, low_from_high
    off = 1j * omega * caps["c_off"]
    wiring = wiring or {}
    y = upper
    for net in reversed(path_nets(code)):
        load = y + off + 1j * omega * wiring.get(net, 0.0)
        y = upper - across * back / (lower + load)
    return complex(y + off)


def path_nets(code):
    """The tree's nets between vbulk and the tap of a code, from vbulk down."""
    return [f"x_ladder_m2[{code // 8}]", f"x_ladder_m1[{code // 4}]", f"x_ladder_m0[{code // 2}]"]


def pwell_load(point, table, network=None, drawn=None, wires=None):
    """The detector's p-well current against vbulk at the point's corner, held at dc."""
    values = []
    for vbulk in LOAD_GRID:
        detector = model.Detector(point.at(vbulk=float(vbulk), tap=None), table, network, drawn, wires)
        values.append(detector.pwell_current())
    values = np.array(values)

    def load(vbulk):
        if vbulk > LOAD_GRID[-1]:
            raise LadderError(f"vbulk {vbulk * 1e3:.0f} mV is beyond the load table's {LOAD_GRID[-1] * 1e3:.0f} mV")
        return float(np.interp(vbulk, LOAD_GRID, values))
    return load


def code_table(ladder, point, table, switch, network=None, drawn=None, wires=None, target=BANDWIDTH_TARGET,
               wiring=None):
    """vbulk, supply current and bandwidth at every code, and the trimmed code, at the point's corner;
    wiring gives the capacitance of the tree's nets where a judged netlist is known."""
    load = pwell_load(point, table, network, drawn, wires)
    conditions = point.conditions
    solver = Solver(ladder, table, switch, conditions.corner, conditions.temperature, conditions.vdd, load)
    rows = []
    for operating in solver.codes():
        # the detector sees the ladder as a source behind its thevenin resistance
        source = operating.vbulk + operating.load * operating.thevenin
        feed = solver.feed(operating, conditions.carrier, wiring)
        detector = model.Detector(point.at(vbulk=source, tap=operating.thevenin, feed=feed), table, network, drawn,
                                  wires)
        prediction = detector.predict()
        rows.append((operating, prediction))
    code = pick_code([prediction.lower_bandwidth for _, prediction in rows], target)
    return rows, code


# the ladder and trim benches on a netlist, as signoff composes them

BENCH_GMIN = 1e-15
TOLERANCE = {"vbulk": 0.005, "supply": 0.20, "code": 1, "bandwidth": 0.15, "rin": 0.15, "cin": 0.10, "noise": 0.10}
TRIM_FIGURES = ("bw_max_hz", "code", "bw_trim_hz", "vbulk_trim_mv", "rin_kohm", "cin_pf", "vnoise_uv")


def bench_deck(bench, netlist, corner, vdd, temperature=27.0, carrier=109e6, cload=0.4e-12):
    title, _, body = Path(bench).read_text().partition("\n")
    # as signoff does, for the shared control scripts
    body = body.replace("$ROOT", str(params.ROOT))
    return (f"{title}\n.lib {kit.library()} {corner}\n.temp {temperature:g}\n.option gmin={BENCH_GMIN:g}\n"
            f".param vdd={vdd:g} carrier={carrier:g} cload={cload:g}\n.include {Path(netlist).resolve()}\n{body}")


def compare(rows, code, codes, trim, admittance):
    """Model against the benches at one corner: (figure, model, ngspice, error, tolerance, held)."""
    out = []
    errors = [abs(operating.vbulk - measured[0]) for (operating, _), measured in zip(rows, codes)]
    worst = max(range(CODES), key=lambda k: errors[k])
    out.append((f"vbulk, worst code {worst} (mV)", 1e3 * rows[worst][0].vbulk, 1e3 * codes[worst][0],
                1e3 * errors[worst], 1e3 * TOLERANCE["vbulk"], errors[worst] <= TOLERANCE["vbulk"]))
    shares = [abs(operating.supply / measured[1] - 1) if measured[1] > 0 else math.inf
              for (operating, _), measured in zip(rows, codes)]
    worst = max(range(CODES), key=lambda k: shares[k])
    out.append((f"supply, worst code {worst} (pA)", 1e12 * rows[worst][0].supply, 1e12 * codes[worst][1],
                shares[worst], TOLERANCE["supply"], shares[worst] <= TOLERANCE["supply"]))
    measured = int(round(trim["code"]))
    out.append(("trimmed code", code, measured, abs(code - measured), TOLERANCE["code"],
                abs(code - measured) <= TOLERANCE["code"]))
    top = rows[CODES - 1][1].lower_bandwidth
    share = abs(top / trim["bw_max_hz"] - 1)
    out.append(("bandwidth at code 15 (Hz)", top, trim["bw_max_hz"], share, TOLERANCE["bandwidth"],
                share <= TOLERANCE["bandwidth"]))
    # the bench's trimmed code, so a code apart does not count twice
    at = rows[min(max(measured, 0), CODES - 1)][1]
    top = rows[CODES - 1][1]
    for name, value, reference, key in (
            ("R_in at the trimmed code (kOhm)", at.rin / 1e3, trim["rin_kohm"], "rin"),
            ("R_in at code 15 (kOhm)", top.rin / 1e3, admittance[CODES - 1][0] / 1e3, "rin"),
            ("C_in at the trimmed code (pF)", at.cin * 1e12, trim["cin_pf"], "cin"),
            ("noise at the trimmed code (uV)", at.noise * 1e6, trim["vnoise_uv"], "noise")):
        share = abs(value / reference - 1) if reference else math.inf
        out.append((name, value, reference, share, TOLERANCE[key], share <= TOLERANCE[key]))
    return out


def judged_network(params_file, extracted):
    """The drawn core's network, wiring and wire resistance from a judged netlist, and the wiring of
    the ladder's gate tree."""
    return extraction.judged(params_file, extracted) + (extraction.tree_wiring(Path(extracted).read_text()),)


def corner_table(corner, sizes, base, table, gates, judged=None):
    """code_table at a corner's supply and the benches' gmin, on a judged netlist's network where one
    is given and on the schematic's otherwise."""
    point = base.at(corner=corner, vdd=kit.SUPPLY[corner], gmin=BENCH_GMIN)
    drawn = network = wires = wiring = None
    if judged:
        drawn, network, wires, wiring = judged
        point = point.at(instances=base.sizes.fingers)
    rows, code = code_table(sizes, point, table, gates, network, drawn, wires, wiring=wiring)
    return rows, code, (network, drawn, wires)


def _corner(corner, sizes, base, table, gates, judged, extracted, work, benches):
    rows, code, _ = corner_table(corner, sizes, base, table, gates, judged)
    measured = None
    if benches:
        folder = Path(work) / corner
        logs = {}
        for bench in ("ladder", "trim", "admittance"):
            deck = bench_deck(BENCHES / f"{bench}.sp", extracted, corner, kit.SUPPLY[corner])
            logs[bench] = spice.run(deck, folder, bench, timeout=1800)
        measured = (spice.code_lines(logs["ladder"], folder / "ladder.log", CODES),
                    spice.printed(logs["trim"], folder / "trim.log", TRIM_FIGURES),
                    spice.code_lines(logs["admittance"], folder / "admittance.log", CODES, ("rin", "cin")))
    return corner, rows, code, measured


def run(command, params_file=params.DRAWN, tables_folder=tables.FOLDER, switch_table=switch.PATH,
        extracted="build/well/envdet.spice", corners=kit.CORNERS, benches=False, jobs=1, work="build/ladder",
        rst=None):
    """The ladder's vbulk, current and code a corner, and with benches the comparison with the ladder
    and trim benches on the judged netlist."""
    if rst and not benches:
        raise LadderError("--rst writes the comparison, so it needs --check")
    commit = report.commit()
    sizes = from_params(params_file)
    base = model.Point(sizes=model.Sizes.from_params(params_file))
    table = tables.Table(base.sizes.flavour, tables_folder)
    gates = switch.Switch(switch_table)
    judged = None
    if Path(extracted).is_file():
        judged = judged_network(params_file, extracted)
        print(f"ladder: the detector's load from the judged netlist {extracted}")
    elif benches:
        raise LadderError(f"{extracted}: judged netlist not found (make well builds it)")
    else:
        print(f"ladder: {extracted} not found, so the detector's load is the schematic's")
    print(f"ladder: {sizes.devices} devices of W = {sizes.width:g} um in {sizes.fingers} fingers, L = {sizes.length:g} um")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda corner: _corner(corner, sizes, base, table, gates, judged, extracted, work,
                                                       benches), corners))

    comparisons = []
    for corner, rows, code, measured in results:
        print(f"ladder: {corner} at {kit.SUPPLY[corner]:g} V, trimmed code {code}")
        print("  code  vbulk (mV)  supply (pA)  bandwidth (Hz)")
        for operating, prediction in rows:
            print(f"  {operating.code:>4}  {1e3 * operating.vbulk:>10.1f}  {1e12 * operating.supply:>11.1f}  "
                  f"{prediction.lower_bandwidth:>14.1f}")
        volts = [operating.vbulk for operating, _ in rows]
        for name, value, held in judge(volts, [operating.supply for operating, _ in rows]):
            unit, scale = ("nA", 1e9) if name == "ladder_current" else ("mV", 1e3)
            print(f"  {name}: {scale * value:.3f} {unit}, {'held' if held else 'MISS'}")
        if measured:
            comparisons += [(corner,) + line for line in compare(rows, code, *measured)]
    if not benches:
        return 0

    misses = sum(not line[-1] for line in comparisons)
    for corner, name, value, reference, error, tolerance, held in comparisons:
        print(f"{corner}  {name:<34} {value:>10.4g} {reference:>10.4g}  {'held' if held else 'MISS'}")
    print(f"ladder: {len(comparisons) - misses} of {len(comparisons)} comparisons within tolerance, {misses} missed")
    if rst:
        rows = [(corner, name, f"{value:.4g}", f"{reference:.4g}",
                 f"{tolerance:g}" if name == "trimmed code" else
                 (f"{tolerance:g} mV" if name.startswith("vbulk") else f"{100 * tolerance:g} %"),
                 "held" if held else "miss")
                for corner, name, value, reference, error, tolerance, held in comparisons]
        report.write_rst(rst, "arledsizer.ladder", command, commit,
                         [(None, ("corner", "figure", "model", "ngspice", "tolerance", "result"), rows)])
        print(f"ladder: wrote {rst}")
    return 0
