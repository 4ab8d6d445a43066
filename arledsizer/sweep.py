"""The sizing sweep: for a carrier, an output bandwidth, a load, a supply and a flavour, the N, W, L,
finger width, capacitors, ladder and code of every corner with the highest objective that meets every
row of the specification with its margin."""

import math
import os
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import check, drive, kit, ladder, model, params, switch, tables, well
from .topology import ModelError

SPEC = params.ROOT / "signoff" / "envdet.limits.toml"
CORNERS = ("tt", "ss", "ff")
STAGES = tuple(range(1, 9))
MULTIPLES = (0.5, 1.0, 2.0, 4.0, 8.0)
# total W (um), the plan's grid
WIDTHS = (0.42, 200.0)
# first pass: one length and finger width a flavour; the second pass moves each around the best point
START = {"nfet_01v8": (0.15, 5.0), "nfet_01v8_lvt": (0.35, 5.0), "nfet_03v3_nvt": (0.5, 5.0)}
LENGTHS = (0.15, 0.25, 0.35, 0.5, 0.6, 0.9, 1.0)
FINGER_WIDTHS = (1.0, 3.0, 5.0, 7.0)
# (devices, W, L, fingers); the first is the drawn ladder
LADDERS = ((34, 120.0, 0.5, 24), (48, 120.0, 0.5, 24), (34, 240.0, 0.5, 48), (34, 60.0, 0.5, 12))
# cap_mim_m3_1 sides (um) and finger widths (um) that the layout script draws
MIM_SIDES = (2.0, 30.0)
# node capacitance and p-well load from devices of these finger counts: a device of n fingers has n + 1
# diffusion strips, so both are exactly linear in n
REFERENCE_FINGERS = (6, 12)
# rounds of single moves around the best point, each from the last round's best
ROUNDS = 4
# a code whose ss ratio misses by its model error this many times in a row ends a configuration's
# search upward: the offset that splits the branches only grows with the forward bias
RATIO_STOP = 2


@dataclass(frozen=True)
class Case:
    """The detector asked for."""
    carrier: float = 109e6
    bandwidth: float = 33.3
    cload: float = 0.4e-12
    vdd: float = 0.4
    q: float = drive.COIL_Q
    power: float = drive.POWER_DBM
    temperature: float = 27.0

    def check(self):
        for name in ("carrier", "bandwidth", "vdd", "q"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} = {value:g} must be a positive number")
        if not (math.isfinite(self.cload) and self.cload >= 0):
            raise ModelError(f"cload = {self.cload} must not be negative")
        if self.bandwidth > self.carrier / 10:
            raise ModelError(f"bandwidth = {self.bandwidth:g} Hz is above a tenth of the carrier "
                             f"({self.carrier / 10:g} Hz)")
        if not min(kit.TEMPERATURES) <= self.temperature <= max(kit.TEMPERATURES):
            raise ModelError(f"temperature = {self.temperature:g} C is outside the tables' "
                             f"{min(kit.TEMPERATURES):g} to {max(kit.TEMPERATURES):g} C")
        return self

    def supply(self, corner):
        """The corner's supply, scaled with vdd as the specification's corners are (0.9, 1 and 1.1)."""
        return kit.SUPPLY[corner] * self.vdd / kit.SUPPLY["tt"]


@dataclass(frozen=True)
class Limits:
    """The specification's limits in SI units; the bandwidth is the case's."""
    rin: float
    cin: float
    ratio: float
    current: float
    forward: float
    step: float


def limits(path=SPEC):
    """The limits of the rows the sweep judges, from the specification."""
    try:
        with open(path, "rb") as handle:
            found = tomllib.load(handle)
    except FileNotFoundError:
        raise ModelError(f"{path}: specification not found")
    except tomllib.TOMLDecodeError as problem:
        raise ModelError(f"{path}: {problem}")
    rows = {row.get("name"): row for row in found.get("spec", []) if isinstance(row, dict)}

    def bound(name, key, scale):
        value = rows.get(name, {}).get(key)
        if not isinstance(value, (int, float)):
            raise ModelError(f"{path}: row {name} has no {key}")
        return value * scale

    return Limits(rin=bound("rin", "min", 1e3), cin=bound("cin", "max", 1e-12), ratio=bound("gain_ratio", "min", 1),
                  current=bound("ladder_current", "max", 1e-9), forward=bound("forward_bias", "max", 1e-3),
                  step=bound("monotonic", "min", 1e-3))


@dataclass(frozen=True)
class Margin:
    """What a row's figure must clear its limit by: the model's demonstrated error on it plus the
    spread of the worst of 30 samples against the nominal part, each relative or in the figure's unit.
    A spread set by the detector's devices grows as one over the root of their gate area below the
    drawn block's (Pelgrom); one set by the ladder stays as measured."""
    model: float
    spread: float
    relative: bool
    devices: bool
    source: str

    def total(self, scale=1.0):
        return self.model + self.spread * (scale if self.devices else 1.0)


# the drawn block's gate area a device (um^2), where the spreads were measured
DRAWN_AREA = 90.0 * 0.35

# model errors: the sweep's own figures for the drawn block, whose well network it builds from the sizes
# without the wiring, against the trim and ladder benches' nominal run on the block's judged netlist,
# or the model on the judged network against ngspice where that is larger; the branch gains against
# the balance probe; spreads: the worst of 30 samples of signoff's trim and ladder benches against the
# nominal run, at any corner
MARGINS = {
    "cin": Margin(0.234, 0.001, True, True, "sweep 0.426 against 0.5258 pF at ss, the extraction's wiring; "
                                            "samples up to 0.06 % above the nominal at ss"),
    "rin": Margin(1.128, 0.036, True, True, "sweep 2366 against 1112 kOhm at tt, the extraction's wire "
                                            "resistance; samples down to 874.9 against 907.3 kOhm at ff"),
    "bandwidth": Margin(0.077, 0.020, True, True, "sweep 40.46 against 37.58 Hz at code 15 at ss; samples down "
                                                  "to 235.9 against 240.7 Hz at ff"),
    "ratio": Margin(0.015, 0.0, False, True, "model 2.000 against the balance probe's 2.015 at ff; samples not "
                                             "run, because the conversion bench is not built, so the ratio's fall "
                                             "over one code at the trim is added at each point"),
    "current": Margin(0.018, 0.033, True, False, "sweep 17.97 against 17.65 pA at ss; samples up to 93.0 "
                                                 "against 90.1 pA at ff"),
    "forward": Margin(0.0017, 0.0014, False, False, "ladder model 80.0 against 78.3 mV at code 8 at tt; samples "
                                                    "up to 140.4 against 139.0 mV at ff"),
    "step": Margin(0.0017, 0.0006, False, False, "as the forward bias, on each code; samples down to 4.54 "
                                                 "against 5.11 mV at ff"),
}


def spread_scale(sizes):
    """How much wider the detector's spread is than the drawn block's, never narrower."""
    return max(1.0, math.sqrt(DRAWN_AREA / (sizes.width * sizes.length)))


@dataclass
class Row:
    """One row at one corner: the figure, the limit, the bar that the margin moves it to, and whether
    the figure clears the bar."""
    name: str
    corner: str
    value: float
    limit: float
    bar: float
    lower: bool

    @property
    def held(self):
        return self.value >= self.bar if self.lower else self.value <= self.bar

    @property
    def slack(self):
        """How far the figure clears its bar, over the bar's size; negative where it misses."""
        scale = abs(self.bar) or abs(self.limit) or 1.0
        return ((self.value - self.bar) if self.lower else (self.bar - self.value)) / scale


def judge(corner, figures, limits, target, margins=MARGINS, scale=1.0):
    """The rows of one corner. figures: rin, cin, bandwidth (the highest over the codes), ratio and
    ratio_step (the ratio's fall from the trimmed code to the next), current, forward and step."""
    missing = [key for key in ("rin", "cin", "bandwidth", "ratio", "ratio_step", "current", "forward", "step")
               if key not in figures or not isinstance(figures[key], (int, float)) or math.isnan(figures[key])]
    if missing:
        raise ModelError(f"{corner}: no figure for {', '.join(missing)}")

    def relative(key, limit, lower):
        share = margins[key].total(scale)
        return limit * (1 + share) if lower else limit / (1 + share)

    ratio_bar = limits.ratio + margins["ratio"].total(scale) + max(figures["ratio_step"], 0.0)
    return [
        Row("rin", corner, figures["rin"], limits.rin, relative("rin", limits.rin, True), True),
        Row("cin", corner, figures["cin"], limits.cin, relative("cin", limits.cin, False), False),
        Row("bandwidth", corner, figures["bandwidth"], target, relative("bandwidth", target, True), True),
        Row("gain_ratio", corner, figures["ratio"], limits.ratio, ratio_bar, True),
        Row("ladder_current", corner, figures["current"], limits.current,
            relative("current", limits.current, False), False),
        Row("forward_bias", corner, figures["forward"], limits.forward, limits.forward - margins["forward"].total(),
            False),
        Row("monotonic", corner, figures["step"], limits.step, limits.step + margins["step"].total(), True),
    ]


def worst(rows):
    """The row with the least slack of each name, in the order first met."""
    found = {}
    for row in rows:
        if row.name not in found or row.slack < found[row.name].slack:
            found[row.name] = row
    return list(found.values())


def binding(rows):
    """The row with the least slack."""
    if not rows:
        raise ModelError("no rows to judge")
    return min(rows, key=lambda row: row.slack)


def feasible(rows):
    return bool(rows) and all(row.held for row in rows)


# a point and its evaluation

@dataclass(frozen=True)
class Config:
    """Everything but the finger count: W is the finger count times the finger width, and the
    capacitors are multiples of a middle node's capacitance at that W."""
    flavour: str
    stages: int
    cc: float
    ch: float
    length: float
    finger: float
    ladder: tuple = LADDERS[0]

    def label(self):
        return (f"{self.flavour} N = {self.stages}, Cc {self.cc:g}, Ch {self.ch:g}, L = {self.length:g} um, "
                f"{self.finger:g} um fingers, ladder {self.ladder[0]} x {self.ladder[1]:g} um")


def ladder_of(sizes):
    devices, width, length, fingers = sizes
    return ladder.Ladder(devices, float(width), float(length), fingers)


@dataclass
class Corner:
    corner: str
    code: int
    vbulk: float
    figures: dict
    # the ladder at every code: vbulk and supply current
    volts: list
    currents: list


@dataclass
class Result:
    """One point at every corner."""
    label: str
    sizes: model.Sizes
    ladder: tuple
    corners: list
    rows: list
    objective: float
    peak: float
    config: Config = None

    @property
    def feasible(self):
        return feasible(self.rows)

    @property
    def binding(self):
        return binding(self.rows)

    def corner(self, name):
        return next(corner for corner in self.corners if corner.corner == name)


# per-process caches: the tables, the ladder's curves and the detectors' loads a finger

_CACHE = {}


def _table(flavour, folder):
    key = ("table", flavour, str(folder))
    if key not in _CACHE:
        _CACHE[key] = tables.Table(flavour, folder)
    return _CACHE[key]


def _switch(path):
    key = ("switch", str(path))
    if key not in _CACHE:
        _CACHE[key] = switch.Switch(path)
    return _CACHE[key]


class Context:
    """The tables and what every point of a sweep shares: the detectors' p-well loads and node
    capacitances a finger, and the ladder's tabulated taps, computed once and handed to every worker."""

    def __init__(self, case, tables_folder=tables.FOLDER, switch_table=switch.PATH):
        self.case, self.tables_folder, self.switch_table = case.check(), tables_folder, switch_table
        self.shared = {}

    def table(self, flavour):
        return _table(flavour, self.tables_folder)

    def gates(self):
        return _switch(self.switch_table)

    def conditions(self, corner, temperature=None):
        case = self.case
        return model.Conditions(corner=corner, temperature=case.temperature if temperature is None else temperature,
                                vdd=case.supply(corner), carrier=case.carrier, cload=case.cload,
                                gmin=ladder.BENCH_GMIN, power=case.power, q=case.q)

    def temperature(self, temperature):
        return self.case.temperature if temperature is None else temperature

    # keys

    def unit_key(self, flavour, stages, length, finger):
        return ("unit", flavour, stages, length, finger)

    def load_key(self, flavour, stages, length, finger, corner, temperature=None):
        return ("load", flavour, stages, length, finger, corner, self.temperature(temperature))

    def curves_key(self, stack, corner, temperature=None):
        return ("curves", tuple(stack), corner, self.temperature(temperature))

    # the shared figures, from the handed-over values or computed here

    def compute(self, key):
        if key[0] == "unit":
            _, flavour, stages, length, finger = key
            return np.array([check.node_capacitance(model.Point(self.reference(flavour, stages, length, finger, count)),
                                                    self.table(flavour)) for count in REFERENCE_FINGERS])
        if key[0] == "load":
            _, flavour, stages, length, finger, corner, temperature = key
            found = []
            for count in REFERENCE_FINGERS:
                point = model.Point(self.reference(flavour, stages, length, finger, count),
                                    self.conditions(corner, temperature))
                values, start = [], None
                for vbulk in ladder.LOAD_GRID:
                    try:
                        detector = model.Detector(point.at(vbulk=float(vbulk), tap=None), self.table(flavour))
                        detector.operating_point(start=start)
                    except ModelError:
                        # beyond the device table: the load stops here
                        values += [math.nan] * (len(ladder.LOAD_GRID) - len(values))
                        break
                    start = detector.op
                    values.append(detector.pwell_current())
                found.append(values)
            return np.array(found)
        _, stack, corner, temperature = key
        return ladder.Curves(self.solver(stack, corner, temperature)).arrays()

    @staticmethod
    def reference(flavour, stages, length, finger, count):
        return model.Sizes(flavour=flavour, stages=stages, width=finger * count, length=length, fingers=count)

    @staticmethod
    def at_fingers(values, fingers):
        """A figure linear in the finger count, from its values at the reference counts."""
        (a, b), (low, high) = REFERENCE_FINGERS, values
        return low + (high - low) * (fingers - a) / (b - a)

    def value(self, key):
        if key in self.shared:
            found = self.shared[key]
        else:
            local = ("local", str(self.tables_folder), str(self.switch_table), self.case.vdd, key)
            if local not in _CACHE:
                _CACHE[local] = _compute((self, key))
            found = _CACHE[local]
        if isinstance(found, tuple) and len(found) == 2 and isinstance(found[0], str) and found[0] == "error":
            raise ladder.LadderError(found[1])
        return found

    def prepare(self, keys, pool=None):
        """Compute the named shared figures, side by side where a pool is given."""
        keys = [key for key in dict.fromkeys(keys) if key not in self.shared]
        for key, value in zip(keys, _run(pool, _compute, [(self, key) for key in keys])):
            self.shared[key] = value

    def node_capacitance(self, flavour, stages, length, finger, fingers):
        """A middle node's capacitance at a finger count."""
        return float(self.at_fingers(self.value(self.unit_key(flavour, stages, length, finger)), fingers))

    def load(self, sizes, corner, temperature=None):
        """The detector's p-well current against vbulk, from the reference devices: the channels scale
        with the fingers and the junctions with the strips."""
        values = self.at_fingers(self.value(self.load_key(sizes.flavour, sizes.stages, sizes.length,
                                                          sizes.width / sizes.fingers, corner, temperature)),
                                 sizes.fingers)

        known = ladder.LOAD_GRID[np.isfinite(values)]
        if not len(known):
            raise ladder.LadderError(f"{sizes.flavour}: the detector leaves the device table at 0 V at {corner}")
        edge = known[-1]

        def load(vbulk):
            if vbulk > edge:
                raise ladder.LadderError(f"vbulk {vbulk * 1e3:.0f} mV is beyond the load table's "
                                         f"{edge * 1e3:.0f} mV, where the detector leaves the device table")
            return float(np.interp(vbulk, ladder.LOAD_GRID, values))
        return load

    def solver(self, stack, corner, temperature=None):
        temperature = self.temperature(temperature)
        key = ("solver", tuple(stack), corner, temperature, self.case.vdd, str(self.tables_folder),
               str(self.switch_table))
        if key not in _CACHE:
            _CACHE[key] = ladder.Solver(ladder_of(stack), self.table("nfet_01v8_lvt"), self.gates(), corner,
                                        temperature, self.case.supply(corner), lambda vbulk: 0.0)
        return _CACHE[key]

    def curves(self, stack, corner, temperature=None):
        return ladder.Curves(self.solver(stack, corner, temperature),
                             self.value(self.curves_key(stack, corner, temperature)))

    def keys(self, config, corners=CORNERS, temperatures=None):
        """What a configuration's search and evaluation need."""
        temperatures = temperatures or (self.case.temperature,)
        found = [self.unit_key(config.flavour, config.stages, config.length, config.finger)]
        for corner in corners:
            for temperature in temperatures:
                found.append(self.load_key(config.flavour, config.stages, config.length, config.finger, corner,
                                           temperature))
                found.append(self.curves_key(config.ladder, corner, temperature))
        return found

    def sizes(self, config, fingers):
        """The point of a configuration at a finger count."""
        unit = self.node_capacitance(config.flavour, config.stages, config.length, config.finger, fingers)

        def cap(multiple):
            side = kit.mim_side(multiple * unit)
            return kit.mim(side, side)
        return model.Sizes(flavour=config.flavour, stages=config.stages, width=round(config.finger * fingers, 3),
                           length=config.length, fingers=fingers, cc=cap(config.cc), ch=cap(config.ch))


def _compute(job):
    context, key = job
    try:
        return context.compute(key)
    except (ModelError, ladder.LadderError, tables.TableError, kit.KitError) as problem:
        return ("error", str(problem))


class Bench:
    """One point at one corner and temperature behind its ladder: the ladder's operating point at
    every code, and the detector at any code."""

    def __init__(self, context, sizes, stack, corner, temperature=None):
        self.context, self.sizes, self.stack, self.corner = context, sizes, stack, corner
        self.temperature = context.temperature(temperature)
        self.load = context.load(sizes, corner, self.temperature)
        self.curves = context.curves(stack, corner, self.temperature)
        self.point = model.Point(sizes, context.conditions(corner, self.temperature))
        self.table = context.table(sizes.flavour)
        # the schematic's well network, which holds its junctions at the plan's bias at every code
        self.drawn = well.from_sizes(sizes.layout())
        self.network = well.network(self.drawn)
        self._operating, self._bandwidth, self._meets = {}, {}, {}

    def operating(self, code):
        if code not in self._operating:
            self._operating[code] = self.curves.solve(code, self.load)
        return self._operating[code]

    def detector(self, code, peak=None):
        operating = self.operating(code)
        # the detector sees the ladder as a source behind its thevenin resistance
        source = operating.vbulk + operating.load * operating.thevenin
        feed = ladder.feed(self.context.gates(), self.corner, self.temperature, self.point.conditions.vdd, code,
                           operating.vbulk, self.point.conditions.carrier, None, operating.load >= 0)
        point = self.point.at(vbulk=source, tap=operating.thevenin, feed=feed, peak=peak)
        return model.Detector(point, self.table, self.network, self.drawn)

    def bandwidth(self, code):
        """The slower output's bandwidth at a code."""
        if code not in self._bandwidth:
            detector = self.detector(code)
            detector.operating_point()
            g, c = detector.matrices()
            self._bandwidth[code] = min(detector.bandwidths(g, c)[0].values())
        return self._bandwidth[code]

    def meets(self, code, target):
        """Whether both outputs reach a bandwidth at a code: |Z| at the target at least 1/sqrt(2) of |Z|
        at the lowest frequency, as the trim bench tests a code, exact while |Z| falls with frequency."""
        if code in self._bandwidth:
            return self._bandwidth[code] >= target
        key = (code, target)
        if key not in self._meets:
            detector = self.detector(code)
            detector.operating_point()
            g, c = detector.matrices()
            z = detector.impedance([model.LOW_HZ, target], g, c)
            topology = detector.topology
            ratios = [abs(z[1, topology.index[topology.plate[net]], port]) /
                      abs(z[0, topology.index[topology.plate[net]], port]) for port, net in enumerate(("outp", "outn"))]
            self._meets[key] = min(ratios) >= 1 / math.sqrt(2)
        return self._meets[key]

    def trim(self, target):
        """The lowest code that meets the target, by bisection as the trim bench finds it (the
        monotonic row guards it), or the top code where none does."""
        top = ladder.CODES - 1
        if not self.meets(top, target):
            return top
        low, high = -1, top
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (low, middle) if self.meets(middle, target) else (middle, high)
        return high

    def predict(self, code, peak=None):
        return self.detector(code, peak).predict()


def evaluate(context, sizes, stack, limits, label="", config=None):
    """A point at every corner at that corner's trimmed code: tt first, whose A_V sets the drive of
    every corner, as the conversion bench drives it."""
    case = context.case
    corners, rows, peak, objective = [], [], None, None
    for corner in ("tt",) + tuple(name for name in CORNERS if name != "tt"):
        bench = Bench(context, sizes, stack, corner)
        operating = [bench.operating(code) for code in range(ladder.CODES)]
        volts = [item.vbulk for item in operating]
        currents = [item.supply for item in operating]
        code = bench.trim(case.bandwidth)
        prediction = bench.predict(code, peak)
        if corner == "tt":
            peak = prediction.branches.peak
            objective = prediction.objective
        following = bench.predict(code + 1, peak).ratio if code + 1 < ladder.CODES else prediction.ratio
        figures = {"rin": prediction.rin, "cin": prediction.cin, "bandwidth": bench.bandwidth(ladder.CODES - 1),
                   "trim_bandwidth": bench.bandwidth(code), "ratio": prediction.ratio,
                   "ratio_step": prediction.ratio - following, "upper": prediction.branches.upper,
                   "lower": prediction.branches.lower, "ked": prediction.ked, "noise": prediction.noise,
                   "av": prediction.av, "current": ladder.current_max(currents),
                   "forward": ladder.forward_max(volts), "step": ladder.step_min(volts)}
        corners.append(Corner(corner, code, operating[code].vbulk, figures, volts, currents))
        rows += judge(corner, figures, limits, case.bandwidth, scale=spread_scale(sizes))
    return Result(label or describe(sizes, stack), sizes, stack, corners, worst(rows), objective, peak, config)


def describe(sizes, stack):
    return (f"{sizes.flavour} N = {sizes.stages}, W = {sizes.width:g} um in {sizes.fingers} fingers, "
            f"L = {sizes.length:g} um, Cc {sizes.cc * 1e15:.0f} fF, Ch {sizes.ch * 1e15:.0f} fF, "
            f"ladder {stack[0]} x {stack[1]:g} um")


# the search

def ceiling(context, config, fingers=None, corner="ss"):
    """The bandwidth that a configuration reaches at its widest W with the p-well held at the
    forward limit: no code of any ladder gives more, so a configuration under the target at its
    ceiling is dropped."""
    sizes = context.sizes(config, fingers or finger_range(context, config)[1])
    point = model.Point(sizes, context.conditions(corner)).at(vbulk=ladder.FORWARD_LIMIT, tap=None)
    detector = model.Detector(point, context.table(config.flavour))
    detector.operating_point()
    g, c = detector.matrices()
    return min(detector.bandwidths(g, c)[0].values())


@dataclass
class Candidate:
    """The least finger count at which a code meets the bandwidth at ss with its margin, and the
    ratio there at the point's own drive."""
    config: Config
    code: int
    fingers: int
    ratio: float
    cin: float
    rin: float


@dataclass
class Search:
    config: Config
    ceiling: float
    candidates: list = field(default_factory=list)
    # the widest point's bandwidth at the top code where no code meets it
    reach: float = None
    error: str = None
    # R_in of the narrowest point at half the limit or less, which more stages or capacitance only lower
    lossy: bool = False


def finger_range(context, config):
    """The least and greatest finger count inside the width grid that the layout draws: an even count
    (both outer strips of a device are its cathode) and capacitors within the MIM's sides."""
    low = max(2, math.ceil(WIDTHS[0] / config.finger - 1e-9))
    low += low % 2
    high = int(WIDTHS[1] / config.finger + 1e-9)
    high -= high % 2
    while high >= low and max(kit.mim_side(config.cc * context.node_capacitance(
            config.flavour, config.stages, config.length, config.finger, high)), kit.mim_side(
            config.ch * context.node_capacitance(config.flavour, config.stages, config.length, config.finger,
                                                 high))) > MIM_SIDES[1]:
        high -= 2
    return low, high


def search(context, config, limits, margins=MARGINS):
    """For each code that the widest point meets at ss with the bandwidth's margin, from the lowest up,
    the least finger count that meets it; a wider point only lowers the code, so each code's search
    stops at the last one's count."""
    low, high = finger_range(context, config)
    if high < low:
        return Search(config, 0.0, error=f"no even finger count within {WIDTHS[1]:g} um whose capacitors "
                                         f"the MIM's {MIM_SIDES[1]:g} um sides hold")
    found = Search(config, ceiling(context, config, high))
    if found.ceiling < context.case.bandwidth * (1 + margins["bandwidth"].total()):
        return found
    benches = {}

    def bench(count):
        if count not in benches:
            benches[count] = Bench(context, context.sizes(config, count), config.ladder, "ss")
        return benches[count]

    def meets(count, code):
        target = context.case.bandwidth * (1 + margins["bandwidth"].total(spread_scale(bench(count).sizes)))
        return bench(count).meets(code, target)

    widest = context.case.bandwidth * (1 + margins["bandwidth"].total(spread_scale(bench(high).sizes)))
    first = bench(high).trim(widest)
    if not bench(high).meets(first, widest):
        found.reach = bench(high).bandwidth(first)
        return found
    misses = 0
    for code in range(first, ladder.CODES):
        # even counts only: bisect on half the count
        bottom, top = low // 2 - 1, high // 2
        if meets(low, code):
            top = low // 2
        else:
            bottom = low // 2
            while top - bottom > 1:
                middle = (bottom + top) // 2
                bottom, top = (bottom, middle) if meets(2 * middle, code) else (middle, top)
        top *= 2
        prediction = bench(top).predict(code)
        found.candidates.append(Candidate(config, code, top, prediction.ratio, prediction.cin, prediction.rin))
        if top == low and prediction.rin < limits.rin / 2:
            found.lossy = True
        high = top
        misses = misses + 1 if prediction.ratio < limits.ratio + margins["ratio"].model else 0
        if misses >= RATIO_STOP or top == low:
            break
    return found


def _search(job):
    context, config, limits = job
    try:
        return search(context, config, limits)
    except (ModelError, ladder.LadderError, tables.TableError, kit.KitError) as problem:
        return Search(config, 0.0, error=str(problem))


def _evaluate(job):
    context, candidate, limits = job
    try:
        sizes = context.sizes(candidate.config, candidate.fingers)
        return evaluate(context, sizes, candidate.config.ladder, limits, config=candidate.config)
    except (ModelError, ladder.LadderError, tables.TableError, kit.KitError) as problem:
        return f"{candidate.config.label()} at {candidate.fingers} fingers: {problem}"


def configs(flavour, stages=STAGES, multiples=MULTIPLES, length=None):
    """The first pass's grid: N and both multiples at the flavour's first length (or the given one)
    and finger width."""
    first, finger = START[flavour]
    length = first if length is None else length
    return [Config(flavour, n, cc, ch, length, finger) for n in stages for cc in multiples for ch in multiples]


def neighbours(config, flavour_lengths, finger_widths=FINGER_WIDTHS, ladders=LADDERS, multiples=MULTIPLES):
    """The configuration with its length, its finger width and its ladder each moved on its own, and
    each capacitor moved one step along the multiples."""
    found = [replace(config, length=value) for value in flavour_lengths if value != config.length]
    found += [replace(config, finger=value) for value in finger_widths if value != config.finger]
    found += [replace(config, ladder=value) for value in ladders if value != config.ladder]
    steps = sorted(multiples)
    for name in ("cc", "ch"):
        value = getattr(config, name)
        if value in steps:
            k = steps.index(value)
            found += [replace(config, **{name: steps[j]}) for j in (k - 1, k + 1) if 0 <= j < len(steps)]
    return [item for item in found if kit.in_bins(item.flavour, item.length, item.finger)]


def lengths(flavour):
    grid = tables.GRID[flavour][0]
    return tuple(value for value in LENGTHS if value in grid and kit.in_bins(flavour, value, START[flavour][1]))


@dataclass
class Answer:
    flavour: str
    chosen: Result = None
    # where no point is feasible, the evaluated point nearest to it, or the widest point's reach
    best: Result = None
    reach: tuple = None
    # the highest ceiling of any configuration searched
    ceiling: tuple = None
    searched: int = 0
    pruned: int = 0
    screened: int = 0
    evaluated: int = 0
    errors: list = field(default_factory=list)
    seconds: float = 0.0
    # every point evaluated at every corner
    results: list = field(default_factory=list)
    # feasible points passed over because the layout script does not draw them, with its reason
    undrawn: list = field(default_factory=list)


def choose(answer, drawable, tries=10):
    """The feasible point with the highest objective that the layout draws; drawable(result) returns
    None or the layout script's reason. Points passed over are kept with their reasons."""
    ranked = sorted((result for result in answer.results if result.feasible), key=lambda result: -result.objective)
    answer.chosen, answer.undrawn = None, []
    for result in ranked[:tries]:
        reason = drawable(result)
        if reason is None:
            answer.chosen = result
            return result
        answer.undrawn.append((result, reason))
    if answer.undrawn:
        answer.best = answer.undrawn[0][0]
    return None


def waves(grid):
    """Configurations grouped by N plus the ranks of their multiples, lowest first."""
    def level(config):
        return config.stages + MULTIPLES.index(config.cc) + MULTIPLES.index(config.ch) if (
            config.cc in MULTIPLES and config.ch in MULTIPLES) else config.stages
    groups = {}
    for config in grid:
        groups.setdefault(level(config), []).append(config)
    return [groups[key] for key in sorted(groups)]


def dominates(low, high):
    """Whether a configuration that no code meets rules out another: the same flavour, length, finger
    width and ladder, with at least its N and multiples."""
    return (low.flavour, low.length, low.finger, low.ladder) == (high.flavour, high.length, high.finger, high.ladder) \
        and high.stages >= low.stages and high.cc >= low.cc and high.ch >= low.ch


def pick(results):
    """The feasible result with the highest objective, or None."""
    found = [result for result in results if isinstance(result, Result) and result.feasible]
    return max(found, key=lambda result: result.objective) if found else None


def nearest(results):
    """The result whose least slack is greatest: the point that misses least."""
    found = [result for result in results if isinstance(result, Result)]
    return max(found, key=lambda result: result.binding.slack) if found else None


def _run(pool, function, jobs):
    if pool is None:
        return [function(job) for job in jobs]
    return list(pool.map(function, jobs))


def size(flavour, context, limits, pool=None, stages=STAGES, multiples=MULTIPLES, log=print, length=None):
    """The sweep of one flavour: the grid of N and both multiples at the flavour's first length,
    finger width and the drawn ladder, then each of those moved on its own around the best point; a
    given length stays fixed."""
    kit.check_flavour(flavour)
    started = time.monotonic()
    answer = Answer(flavour)
    results, seen = [], set()

    def round_of(grid, name):
        grid = [config for config in grid if config not in seen]
        seen.update(grid)
        candidates, dead = [], []
        # waves of rising N and multiples: a configuration that no code meets at its widest point, or
        # whose narrowest point has half the R_in needed, drops every one with at least its N and
        # multiples, whose bandwidth and R_in can only be lower
        for wave in waves(grid):
            kept = [config for config in wave if not any(dominates(other, config) for other in dead)]
            answer.pruned += len(wave) - len(kept)
            wave = kept
            if not wave:
                continue
            context.prepare([key for config in wave for key in context.keys(config, ("ss",))], pool)
            for found in _run(pool, _search, [(context, config, limits) for config in wave]):
                answer.searched += 1
                if found.error:
                    answer.errors.append(f"{found.config.label()}: {found.error}")
                    continue
                if found.candidates:
                    answer.screened += 1
                    candidates += found.candidates
                if not found.candidates or found.lossy:
                    dead.append(found.config)
                if found.reach is not None and (answer.reach is None or found.reach > answer.reach[1]):
                    answer.reach = (found.config, found.reach)
                if answer.ceiling is None or found.ceiling > answer.ceiling[1]:
                    answer.ceiling = (found.config, found.ceiling)
            log(f"sweep: {flavour} {name}: {answer.searched} searched, {answer.pruned} dropped, "
                f"{len(candidates)} candidates ({time.monotonic() - started:.0f} s)")
        log(f"sweep: {flavour} {name}: {len(grid)} configurations, {len(candidates)} candidates "
            f"({time.monotonic() - started:.0f} s)")
        context.prepare([key for config in {item.config for item in candidates} for key in context.keys(config)], pool)
        # each configuration's candidates that hold the ss ratio with its model error, from the highest code
        # (the narrowest point, the highest A_V) down, until one holds every row; where none holds the
        # ratio, the one nearest to it
        passing = {}
        for item in candidates:
            if item.ratio >= limits.ratio + MARGINS["ratio"].model:
                passing.setdefault(item.config, []).append(item)
        if not passing and candidates:
            best = max(candidates, key=lambda item: item.ratio)
            passing = {best.config: [best]}
        queues = [sorted(items, key=lambda item: -item.code) for items in passing.values()]
        count = 0
        while queues:
            batch = [queue.pop(0) for queue in queues]
            evaluated = _run(pool, _evaluate, [(context, item, limits) for item in batch])
            count += len(batch)
            done = set()
            for k, item in enumerate(evaluated):
                if isinstance(item, str):
                    answer.errors.append(item)
                    continue
                results.append(item)
                if item.feasible:
                    done.add(k)
            queues = [queue for k, queue in enumerate(queues) if queue and k not in done]
        answer.evaluated += count
        log(f"sweep: {flavour} {name}: {count} evaluated at every corner, "
            f"{sum(item.feasible for item in results)} feasible so far ({time.monotonic() - started:.0f} s)")

    round_of(configs(flavour, stages, multiples, length), "grid")
    # one knob at a time around the best point, until it stops moving
    centres = []
    for count in range(1, ROUNDS + 1):
        centre = pick(results) or nearest(results)
        if centre is None or centre.config is None or centre.config in centres:
            break
        centres.append(centre.config)
        round_of(neighbours(centre.config, lengths(flavour) if length is None else (length,), multiples=multiples),
                 f"round {count} around {centre.config.label()}")
    answer.results = results
    answer.chosen = pick(results)
    if answer.chosen is None:
        answer.best = nearest(results)
    answer.seconds = time.monotonic() - started
    return answer


def sweep(case=Case(), flavours=kit.FLAVOURS, jobs=1, tables_folder=tables.FOLDER, switch_table=switch.PATH,
          spec=SPEC, stages=STAGES, multiples=MULTIPLES, length=None, log=print, context=None, pool=None):
    """The answer for each flavour; a given context keeps what the sweep computed, and a given pool
    is used in place of one of jobs workers."""
    context = context or Context(case, tables_folder, switch_table)
    found = limits(spec)
    for flavour in flavours:
        kit.check_flavour(flavour)
        context.table(flavour)
    if pool is None and jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as own:
            return [size(flavour, context, found, own, stages, multiples, log, length) for flavour in flavours]
    return [size(flavour, context, found, pool, stages, multiples, log, length) for flavour in flavours]


# temperature

def temperature_span(context, result, temperatures=kit.TEMPERATURES):
    """For each corner, the temperatures from the tables' over which the top code still meets the
    bandwidth: (lowest, highest), the crossing between two table temperatures found in log
    bandwidth, or None where no table temperature meets it."""
    spans = {}
    for corner in CORNERS:
        values = []
        for temperature in temperatures:
            bench = Bench(context, result.sizes, result.ladder, corner, temperature)
            values.append(bench.bandwidth(ladder.CODES - 1))
        spans[corner] = span(temperatures, values, context.case.bandwidth)
    return spans


def span(temperatures, bandwidths, target):
    """The interval of temperature around the meeting points over which the bandwidth meets the
    target, interpolating log bandwidth linearly between table points."""
    meets = [value >= target for value in bandwidths]
    if not any(meets):
        return None
    first = meets.index(True)
    last = len(meets) - 1 - meets[::-1].index(True)

    def crossing(a, b):
        la, lb = math.log(bandwidths[a]), math.log(bandwidths[b])
        share = (math.log(target) - la) / (lb - la)
        return temperatures[a] + share * (temperatures[b] - temperatures[a])

    low = temperatures[first] if first == 0 else crossing(first - 1, first)
    high = temperatures[last] if last == len(meets) - 1 else crossing(last, last + 1)
    return low, high


# layout

LAYOUT = params.ROOT / "layout" / "batch.tcl"


def draw(result, folder, command="arledsizer", commit="unknown"):
    """None where the layout script draws the point, or the script's reason where it refuses; a
    missing Magic or a run that ends without its reason fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.tcl"
    path.write_text(parameter_text(result, command, commit))
    magic = shutil.which("magic")
    if magic is None:
        raise ModelError("magic not found: the sweep draws its chosen point to check it")
    rcfile = kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), ENVDET_PARAMS=str(path.resolve()),
                       ENVDET_OUT=str(folder.resolve()))
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(LAYOUT)], env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{path}: the layout script ran past 600 s")
    reasons = [line.split("envdet.tcl: ", 1)[1] for line in (done.stderr + done.stdout).splitlines()
               if "envdet.tcl: " in line]
    if done.returncode == 0 and (folder / "envdet.gds").is_file():
        return None
    if done.returncode == 2 and reasons:
        return reasons[0]
    raise ModelError(f"{path}: the layout script ended with status {done.returncode} "
                     f"({reasons[0] if reasons else 'no reason given'})")


# report

def drawn_point(params_file=params.DRAWN):
    """The drawn block's sizes and ladder, and a configuration that names what its shared figures need."""
    sizes = model.Sizes.from_params(params_file)
    found = params.ladder(params_file)
    stack = (found["ladder_devices"], found["ladder_w"], found["ladder_l"], found["ladder_fingers"])
    return sizes, stack, Config(sizes.flavour, sizes.stages, 0.0, 0.0, sizes.length, sizes.width / sizes.fingers,
                                stack)


def drawn(context, params_file=params.DRAWN, spec=SPEC):
    """The drawn block, evaluated as every point of the sweep is."""
    sizes, stack, _ = drawn_point(params_file)
    return evaluate(context, sizes, stack, limits(spec), label="drawn block")


def parameter_text(result, command, commit):
    """The point as a layout parameter file."""
    stack = ladder_of(result.ladder)
    header = [f"generated by arledsizer.sweep: {command} at commit {commit}",
              f"objective {result.objective:.4g}; codes " + ", ".join(f"{corner.corner} {corner.code}"
                                                                     for corner in result.corners)]
    return params.text(result.sizes.layout(), {"ladder_devices": stack.devices, "ladder_w": stack.width,
                                               "ladder_l": stack.length, "ladder_fingers": stack.fingers}, header)


ROW_UNITS = {"rin": ("kOhm", 1e-3), "cin": ("pF", 1e12), "bandwidth": ("Hz", 1.0), "gain_ratio": ("", 1.0),
             "ladder_current": ("nA", 1e9), "forward_bias": ("mV", 1e3), "monotonic": ("mV", 1e3)}


def row_cells(result):
    cells = []
    for row in result.rows:
        unit, scale = ROW_UNITS[row.name]
        sense = "at least" if row.lower else "at most"
        cells.append([row.name, row.corner, f"{scale * row.value:.4g}", f"{sense} {scale * row.limit:.4g} {unit}".strip(),
                      f"{scale * row.bar:.4g}", "held" if row.held else "MISS"])
    return cells


def point_cells(result, spans=None):
    sizes, stack = result.sizes, ladder_of(result.ladder)
    cells = [["N", str(sizes.stages)], ["W", f"{sizes.width:g} um in {sizes.fingers} fingers"],
             ["L", f"{sizes.length:g} um"], ["finger width", f"{sizes.width / sizes.fingers:g} um"],
             ["Cc, Ch", f"{sizes.cc * 1e15:.1f} fF, {sizes.ch * 1e15:.1f} fF (sides {kit.mim_side(sizes.cc):g} and "
                        f"{kit.mim_side(sizes.ch):g} um)"],
             ["ladder", f"{stack.devices} devices of W = {stack.width:g} um in {stack.fingers} fingers, "
                        f"L = {stack.length:g} um"]]
    if result.config is not None:
        cells.append(["capacitor multiples", f"Cc {result.config.cc:g}, Ch {result.config.ch:g} node capacitances"])
    for corner in result.corners:
        f = corner.figures
        cells.append([f"{corner.corner}", f"code {corner.code}, vbulk {1e3 * corner.vbulk:.1f} mV, R_in "
                                          f"{f['rin'] / 1e3:.0f} kOhm, C_in {f['cin'] * 1e12:.3f} pF, branches "
                                          f"{f['upper']:.3g} and {f['lower']:.3g} /V, ratio {f['ratio']:.3f} "
                                          f"(next code {f['ratio'] - f['ratio_step']:.3f})"])
    tt = result.corner("tt").figures
    cells.append(["objective", f"{result.objective:.4g} (A_V {tt['av']:.1f} or {drive.decibels(tt['av']):.1f} dB at "
                               f"the matched port, k_ED {tt['ked']:.3g} /V, noise {tt['noise'] * 1e6:.1f} uV at tt)"])
    cells.append(["drive", f"{1e3 * result.peak:.3f} mV peak on rf"])
    if spans:
        cells.append(["temperature span", ", ".join(f"{corner} {describe_span(value)}" for corner, value in spans.items())])
    return cells


def describe_span(value):
    return "none" if value is None else f"{value[0]:.0f} to {value[1]:.0f} C"


MARGIN_HEADER = ("row", "model error", "spread of 30 samples", "from")


def margin_cells(margins=MARGINS):
    def amount(name, value, relative):
        if relative:
            return f"{100 * value:g} %"
        return f"{1e3 * value:g} mV" if name in ("forward", "step") else f"{value:g}"

    return [[name, amount(name, margin.model, margin.relative), amount(name, margin.spread, margin.relative),
             margin.source] for name, margin in margins.items()]
