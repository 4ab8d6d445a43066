import argparse
import itertools
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, spice

FORMAT = 1
FOLDER = Path(__file__).resolve().parents[1] / "data" / "tables"
# at 1 MHz a 5 um finger's admittance has 2.5e-14 S more real part than its dc slope, which bends the
# cubic between points 1 mV apart by up to 17 % in curvature; at 1 kHz the two agree
TABLE_FREQUENCY = 1e3

# diode voltage, body above source, junction forward voltage, well reverse bias (V)
# BSIM4 swaps source and drain at 0 V, where the capacitances step; 1 uV holds the far side
# the points within 10 mV of 0 V hold the curvature on each side of the step over a carrier's swing
NEAR = (0.001, 0.002, 0.004, 0.007)
VOLTAGES = np.concatenate([np.round(np.arange(-0.1, -0.0099, 0.01), 4), [-value for value in NEAR[::-1]], [-0.0, 1e-6],
                           NEAR, np.round(np.arange(0.01, 0.1001, 0.01), 4)])
BODIES = np.round(np.arange(-0.05, 0.2501, 0.025), 4)
JUNCTIONS = np.round(np.arange(-0.3, 0.3001, 0.025), 4)
REVERSE = np.round(np.arange(-0.1, 0.5001, 0.05), 4)

# L and W per finger (um), one or more a model bin
GRID = {
    "nfet_01v8": ((0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0), (0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 15.0)),
    "nfet_01v8_lvt": ((0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0), (0.42, 1.0, 3.0, 5.0, 7.0, 15.0)),
    "nfet_03v3_nvt": ((0.5, 0.6, 0.9), (0.42, 0.7, 1.0, 4.0, 7.0, 15.0)),
}

# junction probes: extra drain area (um^2) or extra drain edge (um) on a finger of 5 um
PROBE_FINGER = 5.0
PROBE_AREA = 10.0
PROBE_EDGE = 10.0
WELL_AREA = 1000.0
WELL_EDGE = 1000.0
FINGERS = 12

# one finger with its share of the drawn strips of a device of FINGERS fingers; BSIM4 drops a
# junction whose perimeter is short of W, so units without drawn strips would not add up
QUANTITIES = ("i_d", "i_b", "g_dd", "g_db", "g_bd", "g_bb", "c_dd", "c_db", "c_bd", "c_bb")
GATE_QUANTITIES = ("cgg", "cgd", "cgs", "cgb")
JUNCTION_QUANTITIES = ("i_area", "i_edge", "g_area", "g_edge", "c_area", "c_edge")
WELL_QUANTITIES = ("c_area", "c_edge")


class TableError(Exception):
    """A missing, truncated or wrong table, or a refused input: the message names it."""


def _inner(flavour):
    return f"msky130_fd_pr__{flavour}"


def share(finger, fingers):
    """ad, as, pd, ps of one finger of a device of n fingers."""
    return tuple(value / fingers for value in kit.junctions(finger * fingers, fingers))


def deck(flavour, corner, temperature, fingers_drawn=FINGERS):
    """One corner and temperature. Every unit hangs from one diode drive and one drive a body
    voltage through its own ammeters, so that a loop over the diode voltage needs two alters
    a step; instancing costs far more than solving here."""
    lengths, fingers = GRID[flavour]
    lines = [f"{flavour} table, {corner}, {temperature:g} C",
             f".lib {kit.library()} {corner}",
             f".temp {temperature:g}",
             "vdrive drive 0 dc 0 ac 0"]
    lines += [f"vbody{j} body{j} 0 dc {body:g} ac 0" for j, body in enumerate(BODIES)]
    saves = []
    for (i, length), (k, finger), j in itertools.product(enumerate(lengths), enumerate(fingers), range(len(BODIES))):
        name = f"{i}_{k}_{j}"
        area_d, area_s, edge_d, edge_s = share(finger, fingers_drawn)
        lines += [f"xu{name} d{name} d{name} 0 b{name} sky130_fd_pr__{flavour} l={length:g} w={finger:g} nf=1 "
                  f"ad={area_d:.6g} as={area_s:.6g} pd={edge_d:.6g} ps={edge_s:.6g}",
                  f"vd{name} drive d{name} dc 0",
                  f"vb{name} body{j} b{name} dc 0"]
        saves += [f"i(vd{name})", f"i(vb{name})"]
        saves += [f"@m.xu{name}.{_inner(flavour)}[{key}]" for key in GATE_QUANTITIES]
    probe_length = lengths[len(lengths) // 2]
    # a perimeter above W keeps the base junction on
    base = PROBE_FINGER + 2
    for kind, area, edge in (("base", 0, base), ("area", PROBE_AREA, base), ("edge", 0, base + PROBE_EDGE)):
        for j, volts in enumerate(JUNCTIONS):
            name = f"{kind}{j}"
            lines += [f"xj{name} 0 0 0 j{name} sky130_fd_pr__{flavour} l={probe_length:g} w={PROBE_FINGER:g} nf=1 "
                      f"ad={area:g} as=0 pd={edge:g} ps={base:g}",
                      f"vj{name} j{name} 0 dc {volts:g} ac 1"]
            saves.append(f"i(vj{name})")
    for kind, edge in (("area", 0), ("edge", WELL_EDGE)):
        for j, volts in enumerate(REVERSE):
            name = f"{kind}{j}"
            lines += [f"xw{name} w{name} n{name} sky130_fd_pr__model__parasitic__diode_pw2dn area={WELL_AREA:g} "
                      f"perim={edge:g}",
                      f"vw{name} w{name} 0 dc 0 ac 1",
                      f"vn{name} n{name} 0 dc {volts:g}"]
            saves.append(f"i(vw{name})")
    lines += [".save " + " ".join(saves[k:k + 50]) for k in range(0, len(saves), 50)]
    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    for volts in VOLTAGES:
        lines += [f"alter vdrive dc = {volts:g}", "op", "write table.raw",
                  "alter @vdrive[acmag] = 1", f"ac lin 1 {TABLE_FREQUENCY:g} {TABLE_FREQUENCY:g}", "write table.raw",
                  "alter @vdrive[acmag] = 0"]
        lines += [f"alter @vbody{j}[acmag] = 1" for j in range(len(BODIES))]
        lines += [f"ac lin 1 {TABLE_FREQUENCY:g} {TABLE_FREQUENCY:g}", "write table.raw", "destroy all"]
        lines += [f"alter @vbody{j}[acmag] = 0" for j in range(len(BODIES))]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _parse(flavour, path):
    """Arrays of one run: units [L, W, body, V], gate capacitances at 0 V, junction and well probes."""
    lengths, fingers = GRID[flavour]
    plots = spice.read_raw(path)
    if len(plots) != 3 * len(VOLTAGES):
        raise TableError(f"{path}: {len(plots)} plots, {3 * len(VOLTAGES)} expected")
    shape = (len(lengths), len(fingers), len(BODIES), len(VOLTAGES))
    units = {key: np.zeros(shape) for key in QUANTITIES}
    gates = {key: np.zeros(shape[:3]) for key in GATE_QUANTITIES}
    omega = 2 * np.pi * TABLE_FREQUENCY

    def vector(plot, key):
        if key not in plot:
            raise TableError(f"{path}: no vector {key}")
        return plot[key][0]

    zero = int(np.argmin(abs(VOLTAGES)))
    for m in range(len(VOLTAGES)):
        op, on_d, on_b = (plots[3 * m + k][1] for k in range(3))
        for i, k, j in itertools.product(range(len(lengths)), range(len(fingers)), range(len(BODIES))):
            name = f"{i}_{k}_{j}"
            drain, body = f"i(vd{name})", f"i(vb{name})"
            units["i_d"][i, k, j, m] = vector(op, drain).real
            units["i_b"][i, k, j, m] = vector(op, body).real
            for key, plot, terminal in (("dd", on_d, drain), ("bd", on_d, body), ("db", on_b, drain), ("bb", on_b, body)):
                value = vector(plot, terminal)
                units["g_" + key][i, k, j, m] = value.real
                units["c_" + key][i, k, j, m] = value.imag / omega
            if m == zero:
                for key in GATE_QUANTITIES:
                    gates[key][i, k, j] = vector(op, f"@m.xu{name}.{_inner(flavour)}[{key}]").real

    op, on_d = plots[0][1], plots[1][1]
    junction = {key: np.zeros(len(JUNCTIONS)) for key in JUNCTION_QUANTITIES}
    for j in range(len(JUNCTIONS)):
        into = {kind: -vector(op, f"i(vj{kind}{j})").real for kind in ("base", "area", "edge")}
        small = {kind: -vector(on_d, f"i(vj{kind}{j})") for kind in ("base", "area", "edge")}
        junction["i_area"][j] = (into["area"] - into["base"]) / PROBE_AREA
        junction["i_edge"][j] = (into["edge"] - into["base"]) / PROBE_EDGE
        junction["g_area"][j] = (small["area"] - small["base"]).real / PROBE_AREA
        junction["g_edge"][j] = (small["edge"] - small["base"]).real / PROBE_EDGE
        junction["c_area"][j] = (small["area"] - small["base"]).imag / omega / PROBE_AREA
        junction["c_edge"][j] = (small["edge"] - small["base"]).imag / omega / PROBE_EDGE
    well = {key: np.zeros(len(REVERSE)) for key in WELL_QUANTITIES}
    for j in range(len(REVERSE)):
        area = -vector(on_d, f"i(vwarea{j})").imag / omega
        edge = -vector(on_d, f"i(vwedge{j})").imag / omega
        well["c_area"][j] = area / WELL_AREA
        well["c_edge"][j] = (edge - area) / WELL_EDGE
    return units, gates, junction, well


def _version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        return "unknown"
    return next((line.strip("* ").strip() for line in result.stdout.splitlines() if "ngspice-" in line), "unknown")


def build(flavours, out, work, jobs=1, corners=kit.CORNERS, temperatures=kit.TEMPERATURES, drawn=FINGERS,
          log=print):
    """Run ngspice for every flavour, corner and temperature and write one table a flavour."""
    if isinstance(flavours, str):
        flavours = [flavours]
    for flavour in flavours:
        kit.check_flavour(flavour)
    runs = list(itertools.product(flavours, corners, temperatures))
    started = time.monotonic()
    finished = []

    def one(run):
        flavour, corner, temperature = run
        folder = Path(work) / flavour / f"{corner}_{temperature:g}"
        raw = folder / "table.raw"
        raw.unlink(missing_ok=True)
        spice.run(deck(flavour, corner, temperature, drawn), folder, "table", timeout=1800)
        result = _parse(flavour, raw)
        raw.unlink()
        finished.append(run)
        log(f"tables: {flavour} {corner} {temperature:g} C done ({len(finished)}/{len(runs)}, "
            f"{time.monotonic() - started:.0f} s)")
        return result

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(zip(runs, pool.map(one, runs)))

    meta = {"format": FORMAT, "generator": "arledsizer.tables", "command": "make tables",
            "kit": str(kit.library()), "ngspice": _version(), "frequency": TABLE_FREQUENCY,
            "corners": list(corners), "temperatures": list(temperatures), "fingers": drawn,
            "units": "A, S and F for one finger of W with its share of the strips of a device of the given "
                     "fingers; junction per um^2 and per um of edge; well per um^2 and um"}
    Path(out).mkdir(parents=True, exist_ok=True)
    paths = []
    for flavour in flavours:
        lengths, widths = GRID[flavour]
        ordered = [results[(flavour, corner, temperature)] for corner in corners for temperature in temperatures]
        arrays = {}
        for index, group in enumerate(("unit", "gate", "junction", "well")):
            for key in ordered[0][index]:
                stacked = np.array([result[index][key] for result in ordered])
                arrays[f"{group}_{key}"] = stacked.reshape((len(corners), len(temperatures)) + stacked.shape[1:])
        path = Path(out) / f"{flavour}.npz"
        np.savez_compressed(path, meta=np.array(json.dumps(dict(meta, flavour=flavour))), lengths=np.array(lengths),
                            fingers=np.array(widths), voltages=VOLTAGES, bodies=BODIES, junctions=JUNCTIONS,
                            reverse=REVERSE, **{key: value.astype(np.float32) for key, value in arrays.items()})
        log(f"tables: wrote {path} in {time.monotonic() - started:.0f} s")
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arledsizer.tables", description="Build the device tables.")
    parser.add_argument("--flavour", action="append", help="one flavour (repeat for more); all by default")
    parser.add_argument("--out", default="data/tables")
    parser.add_argument("--work", default="build/tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--fingers", type=int, default=FINGERS, help="finger count whose strip share each unit draws")
    args = parser.parse_args(argv)
    try:
        flavours = [kit.check_flavour(flavour) for flavour in (args.flavour or kit.FLAVOURS)]
        build(flavours, args.out, args.work, jobs=args.jobs, drawn=args.fingers)
    except (kit.KitError, spice.SpiceError, TableError) as problem:
        print(f"tables: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())


# reading

def _bracket(axis, value, log=False):
    """Lower index and weight of a value between two grid points; the value must lie on the axis."""
    axis = np.asarray(axis, dtype=float)
    if len(axis) == 1:
        return 0, 0.0
    x, grid = (np.log(value), np.log(axis)) if log else (value, axis)
    k = int(np.clip(np.searchsorted(grid, x) - 1, 0, len(axis) - 2))
    return k, float((x - grid[k]) / (grid[k + 1] - grid[k]))


def _blend(array, axis_index, k, weight):
    low = np.take(array, k, axis=axis_index)
    if weight == 0.0:
        return low
    return (1 - weight) * low + weight * np.take(array, k + 1, axis=axis_index)


class Table:
    """The device table of one flavour."""

    def __init__(self, flavour, folder=FOLDER):
        kit.check_flavour(flavour)
        path = Path(folder) / f"{flavour}.npz"
        if not path.is_file():
            raise TableError(f"{path}: table not found (make tables builds it)")
        try:
            with np.load(path) as data:
                arrays = {key: data[key] for key in data.files}
        except Exception as problem:
            raise TableError(f"{path}: truncated or garbled table ({type(problem).__name__})")
        if "meta" not in arrays:
            raise TableError(f"{path}: no metadata")
        try:
            meta = json.loads(str(arrays["meta"]))
        except ValueError:
            raise TableError(f"{path}: garbled metadata")
        if meta.get("flavour") != flavour:
            raise TableError(f"{path}: holds {meta.get('flavour')}, not {flavour}")
        if meta.get("format") != FORMAT:
            raise TableError(f"{path}: format {meta.get('format')}, {FORMAT} expected")
        axes = ("lengths", "fingers", "voltages", "bodies", "junctions", "reverse")
        needed = axes + tuple(f"unit_{key}" for key in QUANTITIES) + tuple(f"gate_{key}" for key in GATE_QUANTITIES) \
            + tuple(f"junction_{key}" for key in JUNCTION_QUANTITIES) + tuple(f"well_{key}" for key in WELL_QUANTITIES)
        missing = [key for key in needed if key not in arrays]
        if missing:
            raise TableError(f"{path}: no {missing[0]}")
        corners, temperatures = meta.get("corners", []), meta.get("temperatures", [])
        head = (len(corners), len(temperatures))
        shapes = {"unit": head + tuple(len(arrays[key]) for key in ("lengths", "fingers", "bodies", "voltages")),
                  "gate": head + tuple(len(arrays[key]) for key in ("lengths", "fingers", "bodies")),
                  "junction": head + (len(arrays["junctions"]),), "well": head + (len(arrays["reverse"]),)}
        for key in needed[len(axes):]:
            if arrays[key].shape != shapes[key.split("_")[0]]:
                raise TableError(f"{path}: {key} has shape {arrays[key].shape}, {shapes[key.split('_')[0]]} expected")
            if not np.all(np.isfinite(arrays[key])):
                raise TableError(f"{path}: {key} holds a value that is not a number")
        self.flavour, self.path, self.meta, self.arrays = flavour, path, meta, arrays
        self.corners, self.temperatures = corners, [float(value) for value in temperatures]
        if not isinstance(meta.get("fingers"), int) or meta["fingers"] < 1:
            raise TableError(f"{path}: no finger count in the metadata")
        self.fingers = meta["fingers"]
        self._units = {}

    def _corner(self, corner, temperature):
        if corner not in self.corners:
            raise TableError(f"{self.path}: no corner {corner} (has {', '.join(self.corners)})")
        low, high = min(self.temperatures), max(self.temperatures)
        if not low - 1e-9 <= temperature <= high + 1e-9:
            raise TableError(f"{self.path}: {temperature:g} C is outside the table ({low:g} to {high:g} C)")
        return self.corners.index(corner), _bracket(self.temperatures, temperature)

    def unit(self, corner, temperature, length, finger):
        """One finger at L and W per finger (um), on the body and diode voltage grid; read only, and
        kept for the next call with the same arguments."""
        key = (corner, float(temperature), float(length), float(finger))
        if key not in self._units:
            self._units[key] = self._unit(corner, temperature, length, finger)
        return self._units[key]

    def _unit(self, corner, temperature, length, finger):
        kit.check_size(self.flavour, length, finger)
        lengths, fingers = self.arrays["lengths"], self.arrays["fingers"]
        if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
            raise TableError(f"{self.path}: L = {length:g} um is outside the table ({lengths[0]:g} to {lengths[-1]:g} um)")
        if not fingers[0] - 1e-9 <= finger <= fingers[-1] + 1e-9:
            raise TableError(f"{self.path}: W per finger {finger:g} um is outside the table "
                             f"({fingers[0]:g} to {fingers[-1]:g} um)")
        index, (t, tw) = self._corner(corner, temperature)
        l, lw = _bracket(lengths, length, log=True)
        w, ww = _bracket(fingers, finger, log=True)

        def pick(key, group="unit"):
            array = self.arrays[f"{group}_{key}"][index].astype(float)
            array = _blend(array, 0, t, tw)
            array = _blend(array, 0, l, lw)
            # per um of width between widths
            return _blend(array / fingers.reshape((-1,) + (1,) * (array.ndim - 1)), 0, w, ww) * finger

        values = {key: pick(key) for key in QUANTITIES}
        values.update({key: pick(key, "gate") for key in GATE_QUANTITIES})
        return Unit(self.arrays["bodies"].astype(float), self.arrays["voltages"].astype(float), values)

    def junction(self, corner, temperature):
        index, (t, tw) = self._corner(corner, temperature)
        values = {key: _blend(self.arrays[f"junction_{key}"][index].astype(float), 0, t, tw)
                  for key in JUNCTION_QUANTITIES}
        return Junction(self.arrays["junctions"].astype(float), values)

    def well(self, corner, temperature, reverse_bias):
        """p-well to deep n-well capacitance per um^2 and per um at a reverse bias."""
        index, (t, tw) = self._corner(corner, temperature)
        axis = self.arrays["reverse"].astype(float)
        if not axis[0] - 1e-9 <= reverse_bias <= axis[-1] + 1e-9:
            raise TableError(f"{self.path}: well reverse bias {reverse_bias:g} V is outside the table")
        return tuple(float(np.interp(reverse_bias, axis, _blend(self.arrays[f"well_{key}"][index].astype(float), 0, t, tw)))
                     for key in WELL_QUANTITIES)


def _locate(axis, values):
    values = np.asarray(values, dtype=float)
    k = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    step = axis[k + 1] - axis[k]
    return k, (values - axis[k]) / step, step


def _hermite(values, slopes, k, t, step):
    """Cubic Hermite along the last axis with the tabulated slopes."""
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * values[..., k] + (t3 - 2 * t2 + t) * step * slopes[..., k]
            + (-2 * t3 + 3 * t2) * values[..., k + 1] + (t3 - t2) * step * slopes[..., k + 1])


class Unit:
    """One finger on the (body above source, diode voltage) grid: currents and conductances by
    cubic Hermite with the tabulated conductances and their slopes, capacitances bilinear."""

    def __init__(self, bodies, voltages, values):
        self.bodies, self.voltages, self.values = bodies, voltages, values
        self.slopes = {}
        # no slope across the step at 0 V
        split = int(np.argmin(np.diff(voltages))) + 1
        for key in ("g_dd", "g_db", "g_bd", "g_bb"):
            self.slopes[key + "_v"] = np.concatenate(
                [np.gradient(values[key][:, :split], voltages[:split], axis=1),
                 np.gradient(values[key][:, split:], voltages[split:], axis=1)], axis=1)
            self.slopes[key + "_u"] = np.gradient(values[key], bodies, axis=0)
        # the body slopes' own slope along the diode voltage is continuous at 0 V, where only the
        # curvature along the diode voltage steps; one-sided slopes there would put a kink into the
        # current between body rows, which rectifies in proportion to the swing
        for key in ("g_db", "g_bb"):
            cross = self.slopes[key + "_v"].copy()
            across = (values[key][:, split + 1] - values[key][:, split - 2]) / (voltages[split + 1] - voltages[split - 2])
            cross[:, split - 1] = cross[:, split] = across
            self.slopes[key + "_cross"] = cross

    def inside(self, volts, body):
        return (self.voltages[0] - 1e-9 <= np.min(volts) and np.max(volts) <= self.voltages[-1] + 1e-9
                and self.bodies[0] - 1e-9 <= np.min(body) and np.max(body) <= self.bodies[-1] + 1e-9)

    def evaluate(self, volts, body, keys=QUANTITIES):
        """The unit's currents, conductances and capacitances named in keys at diode voltages and
        body voltages."""
        volts, body = np.broadcast_arrays(np.atleast_1d(np.asarray(volts, dtype=float)),
                                          np.atleast_1d(np.asarray(body, dtype=float)))
        shape = volts.shape
        kv, tv, hv = _locate(self.voltages, volts.ravel())
        ku, tu, hu = _locate(self.bodies, body.ravel())
        tv, tu = np.clip(tv, 0, 1), np.clip(tu, 0, 1)

        def bilinear(grid):
            return ((1 - tu) * ((1 - tv) * grid[ku, kv] + tv * grid[ku, kv + 1])
                    + tu * ((1 - tv) * grid[ku + 1, kv] + tv * grid[ku + 1, kv + 1]))

        def cubic(grid, along_v, along_u, cross=None):
            """Hermite along the diode voltage on the two body rows, then along the body with the
            body slopes taken along the diode voltage by Hermite where their cross slopes are
            given, linearly where not."""
            low = _hermite_rows(grid, along_v, ku, kv, tv, hv)
            high = _hermite_rows(grid, along_v, ku + 1, kv, tv, hv)
            if cross is None:
                slope_low = (1 - tv) * along_u[ku, kv] + tv * along_u[ku, kv + 1]
                slope_high = (1 - tv) * along_u[ku + 1, kv] + tv * along_u[ku + 1, kv + 1]
            else:
                slope_low = _hermite_rows(along_u, cross, ku, kv, tv, hv)
                slope_high = _hermite_rows(along_u, cross, ku + 1, kv, tv, hv)
            t2, t3 = tu * tu, tu * tu * tu
            return ((2 * t3 - 3 * t2 + 1) * low + (t3 - 2 * t2 + tu) * hu * slope_low
                    + (-2 * t3 + 3 * t2) * high + (t3 - t2) * hu * slope_high)

        values, slopes = self.values, self.slopes
        out = {}
        for key in keys:
            if key == "i_d":
                out[key] = cubic(values["i_d"], values["g_dd"], values["g_db"], slopes["g_db_cross"])
            elif key == "i_b":
                out[key] = cubic(values["i_b"], values["g_bd"], values["g_bb"], slopes["g_bb_cross"])
            elif key.startswith("g_"):
                out[key] = cubic(values[key], slopes[key + "_v"], slopes[key + "_u"])
            elif key.startswith("c_"):
                out[key] = bilinear(values[key])
            else:
                raise TableError(f"no quantity {key} in a unit")
        return {key: value.reshape(shape) for key, value in out.items()}


def _hermite_rows(grid, slopes, rows, k, t, step):
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * grid[rows, k] + (t3 - 2 * t2 + t) * step * slopes[rows, k]
            + (-2 * t3 + 3 * t2) * grid[rows, k + 1] + (t3 - t2) * step * slopes[rows, k + 1])


class Junction:
    """Drain or source junction per um^2 and per um of edge beyond W, against body above diffusion."""

    def __init__(self, axis, values):
        self.axis, self.values = axis, values

    def evaluate(self, forward, area, edge):
        forward = np.asarray(forward, dtype=float)
        k, t, step = _locate(self.axis, forward)
        t = np.clip(t, 0, 1)
        out = {}
        for name, scale in (("area", area), ("edge", edge)):
            i, g = self.values["i_" + name], self.values["g_" + name]
            out["i"] = out.get("i", 0) + scale * _hermite(i, g, k, t, step)
            out["g"] = out.get("g", 0) + scale * ((1 - t) * g[k] + t * g[k + 1])
            c = self.values["c_" + name]
            out["c"] = out.get("c", 0) + scale * ((1 - t) * c[k] + t * c[k + 1])
        return out
