import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import kit, model, well

CODES = 16
LEVELS = 4
FORWARD_LIMIT = 0.1999
CURRENT_LIMIT = 1e-9
BANDWIDTH_TARGET = 33.3
LOAD_GRID = np.round(np.arange(0.0, 0.2501, 0.01), 4)
KEYS = ("ladder_devices", "ladder_w", "ladder_l", "ladder_fingers")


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


def from_params(path):
    """The ladder of a layout parameter file."""
    try:
        lines = well.source_params(path, KEYS)
    except well.WellError as problem:
        raise LadderError(str(problem))
    values = dict(line.partition(" ")[::2] for line in lines)
    parsed = {}
    for key in KEYS:
        word = values.get(key, "").strip()
        try:
            parsed[key] = int(word) if key in ("ladder_devices", "ladder_fingers") else float(word)
        except ValueError:
            raise LadderError(f"{path}: {key} = '{word}' is not a {'whole ' if key in ('ladder_devices', 'ladder_fingers') else ''}number")
    return Ladder(parsed["ladder_devices"], parsed["ladder_w"], parsed["ladder_l"], parsed["ladder_fingers"]).check()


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

    def __init__(self, ladder, table, switch, corner, temperature, vdd, load):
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

    def voltage(self, current):
        """Voltage of one stack device at a current (inverse of the table)."""
        if current > self.currents[-1]:
            raise LadderError(f"{current:.3g} A is beyond the stack device's table")
        return float(np.interp(current, self.currents, self.volts))

    def tap(self, code, load):
        """Tap voltage and the current below it with a load drawn from the tap."""
        n = self.ladder.devices
        if code == 0:
            return 0.0, float(np.interp(self.vdd / n, self.volts, self.currents))
        low, high = 0.0, float(np.interp(self.vdd / n, self.volts, self.currents))
        for _ in range(80):
            below = 0.5 * (low + high)
            total = code * self.voltage(below) + (n - code) * self.voltage(below + load)
            low, high = (below, high) if total < self.vdd else (low, below)
        return code * self.voltage(below), below

    def path(self, vbulk):
        """Series resistance of the gates that are on."""
        return LEVELS / self.switch.conductance(self.corner, self.temperature, self.vdd, max(vbulk, 0.0))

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
        tap, below = self.tap(code, load)
        supply = below + load + self.switch.logic_current(self.corner, self.temperature, self.vdd, code)
        # thevenin: the tap's change for a picoampere more load, and the gates
        step = 1e-12
        thevenin = (tap - self.tap(code, load + step)[0]) / step + self.path(vbulk)
        return Operating(code, tap, vbulk, load, supply, thevenin)

    def codes(self):
        return [self.solve(code) for code in range(CODES)]


def pwell_load(point, table, network=None, drawn=None, wires=None):
    """The detector's p-well current against vbulk at the point's corner, held at dc."""
    values = []
    for vbulk in LOAD_GRID:
        detector = model.Detector(replace(point, vbulk=float(vbulk), tap=None), table, network, drawn, wires)
        volts, held, _ = detector.operating_point()
        currents, _, _ = detector._device_currents(volts, held)
        values.append(float(np.sum(currents["b"])))
    values = np.array(values)

    def load(vbulk):
        if vbulk > LOAD_GRID[-1]:
            raise LadderError(f"vbulk {vbulk * 1e3:.0f} mV is beyond the load table's {LOAD_GRID[-1] * 1e3:.0f} mV")
        return float(np.interp(vbulk, LOAD_GRID, values))
    return load


def code_table(ladder, point, table, switch, network=None, drawn=None, wires=None, target=BANDWIDTH_TARGET):
    """vbulk, supply current and bandwidth at every code, and the trimmed code, at the point's corner."""
    load = pwell_load(point, table, network, drawn, wires)
    solver = Solver(ladder, table, switch, point.corner, point.temperature, point.vdd, load)
    rows = []
    for operating in solver.codes():
        # the detector sees the ladder as a source behind its thevenin resistance
        source = operating.vbulk + operating.load * operating.thevenin
        detector = model.Detector(replace(point, vbulk=source, tap=operating.thevenin), table, network, drawn, wires)
        prediction = detector.predict()
        rows.append((operating, prediction))
    code = pick_code([prediction.bw for _, prediction in rows], target)
    return rows, code


# the ladder and trim benches on a netlist, as signoff composes them

BENCH_GMIN = 1e-15
TOLERANCE = {"vbulk": 0.005, "supply": 0.20, "code": 1, "bandwidth": 0.15, "rin": 0.25, "cin": 0.10}
TRIM_FIGURES = ("bw_max_hz", "code", "bw_trim_hz", "vbulk_trim_mv", "rin_kohm", "cin_pf")


def bench_deck(bench, netlist, corner, vdd, temperature=27.0, carrier=109e6, cload=0.4e-12):
    title, _, body = Path(bench).read_text().partition("\n")
    return (f"{title}\n.lib {kit.library()} {corner}\n.temp {temperature:g}\n.option gmin={BENCH_GMIN:g}\n"
            f".param vdd={vdd:g} carrier={carrier:g} cload={cload:g}\n.include {Path(netlist).resolve()}\n{body}")


def ladder_figures(log, path):
    """vbulk and supply current a code from the ladder bench's log; all 16 codes must be there."""
    found = {}
    for code, vbulk, supply in re.findall(r"(?m)^code (\d+): vbulk (\S+) V, supply (\S+) A$", log):
        try:
            found[int(code)] = (float(vbulk), float(supply))
        except ValueError:
            raise LadderError(f"{path}: code {code} has an unreadable line")
    if sorted(found) != list(range(CODES)):
        raise LadderError(f"{path}: {len(found)} of {CODES} codes")
    return [found[code] for code in range(CODES)]


def trim_figures(log, path):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", log):
        if name in TRIM_FIGURES:
            try:
                found[name] = float(value)
            except ValueError:
                raise LadderError(f"{path}: {name} = '{value}' is not a number")
    missing = [name for name in TRIM_FIGURES if name not in found]
    if missing:
        raise LadderError(f"{path}: no {missing[0]}")
    return found


def compare(rows, code, codes, trim):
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
    top = rows[CODES - 1][1].bw
    share = abs(top / trim["bw_max_hz"] - 1)
    out.append(("bandwidth at code 15 (Hz)", top, trim["bw_max_hz"], share, TOLERANCE["bandwidth"],
                share <= TOLERANCE["bandwidth"]))
    # R_in and C_in at the bench's trimmed code, so a code apart does not count twice
    at = rows[min(max(measured, 0), CODES - 1)][1]
    for name, value, reference, key in (("R_in at the trimmed code (kOhm)", at.rin / 1e3, trim["rin_kohm"], "rin"),
                                        ("C_in at the trimmed code (pF)", at.cin * 1e12, trim["cin_pf"], "cin")):
        share = abs(value / reference - 1)
        out.append((name, value, reference, share, TOLERANCE[key], share <= TOLERANCE[key]))
    return out
