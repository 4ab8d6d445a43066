import argparse
import math
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, spice
from .tables import FOLDER, TableError, _version

FORMAT = 2
PATH = FOLDER / "switch.npz"

# the ladder's transmission gate and code inverter, as xschem/envdet_mux.sch and envdet_inv.sch draw them; the
# gates' diffusions as layout/ladder.tcl draws them, whose junctions load the gate tree at the carrier
GATE_N = "sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
GATE_P = "sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58"
INVERTER_N = "sky130_fd_pr__nfet_01v8 w=0.42 l=1"
INVERTER_P = "sky130_fd_pr__pfet_01v8 w=0.42 l=1"

# channel voltage and supply (V)
CHANNEL = np.round(np.arange(0.0, 0.2501, 0.01), 4)
SUPPLIES = np.round(np.arange(0.30, 0.5001, 0.02), 4)
STEP = 1e-3
# capacitances are read at 1 MHz; BSIM4 is quasi-static here, so Y = G + jwC holds at the carrier
PROBE_HZ = 1e6

# the ladder's gates carry picoamperes, so their ends sit microvolts apart, and BSIM4's charges
# follow which end is higher: the on gate's capacitances are tabulated for that orientation
OFFSET = 1e-6
AC_KEYS = ("c_high", "c_low_from_high", "c_high_from_low", "c_low", "c_off")


def deck(corner, temperature):
    """A gate that is on across STEP, one that is off from the channel to 0 V, and an inverter with its
    input high and one with it low, over channel voltage and supply."""
    return "\n".join([
        f"switch table, {corner}, {temperature:g} C",
        f".lib {kit.library()} {corner}",
        f".temp {temperature:g}",
        "vsupply supply 0 0",
        "vchannel ch 0 0",
        "eup up 0 ch 0 1",
        f"vstep hi up {STEP}",
        f"xon_n hi supply ch 0 {GATE_N}",
        f"xon_p hi 0 ch supply {GATE_P}",
        "eoff hoff 0 ch 0 1",
        "vlow low 0 0",
        f"xoff_n hoff 0 low 0 {GATE_N}",
        f"xoff_p hoff supply low supply {GATE_P}",
        "ehigh rail_h 0 supply 0 1",
        "elow rail_l 0 supply 0 1",
        "vmeas_h rail_h rail_h_s 0",
        "vmeas_l rail_l rail_l_s 0",
        f"xinv_hn out_h supply 0 0 {INVERTER_N}",
        f"xinv_hp out_h supply rail_h_s rail_h_s {INVERTER_P}",
        f"xinv_ln out_l 0 0 0 {INVERTER_N}",
        f"xinv_lp out_l 0 rail_l_s rail_l_s {INVERTER_P}",
        ".option gmin=1e-15",
        ".control",
        f"dc vchannel {CHANNEL[0]} {CHANNEL[-1]} 0.01 vsupply {SUPPLIES[0]} {SUPPLIES[-1]} 0.02",
        "write switch.raw i(vstep) i(vlow) i(vmeas_h) i(vmeas_l) v(ch) v(supply)",
        ".endc",
        ".end",
    ]) + "\n"


def ac_deck(corner, temperature):
    """At every grid point, an on gate with one end a microvolt above the other, driven once at its
    high end and once at its low end, and an off gate with both ends at the channel voltage, driven
    at one end."""
    lines = [f"switch admittance, {corner}, {temperature:g} C", f".lib {kit.library()} {corner}",
             f".temp {temperature:g}"]
    for i, supply in enumerate(SUPPLIES):
        lines.append(f"vs{i} s{i} 0 {supply:g}")
        for j, channel in enumerate(CHANNEL):
            point = f"{i}_{j}"
            high = channel + OFFSET
            for side, (upper, lower) in (("h", ("ac 1", "ac 0")), ("l", ("ac 0", "ac 1"))):
                lines += [f"vh{side}{point} h{side}{point} 0 dc {high:g} {upper}",
                          f"vl{side}{point} l{side}{point} 0 dc {channel:g} {lower}",
                          f"xn{side}{point} h{side}{point} s{i} l{side}{point} 0 {GATE_N}",
                          f"xp{side}{point} h{side}{point} 0 l{side}{point} s{i} {GATE_P}"]
            lines += [f"vo{point} o{point} 0 dc {channel:g} ac 1",
                      f"vf{point} f{point} 0 dc {channel:g}",
                      f"xon{point} o{point} 0 f{point} 0 {GATE_N}",
                      f"xop{point} o{point} s{i} f{point} s{i} {GATE_P}"]
    # write takes too many names on one line here, so it writes the whole plot
    lines += [".option gmin=1e-15", ".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", "write switch_ac.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _parse_ac(path):
    plots = spice.read_raw(path)
    if len(plots) != 1:
        raise TableError(f"{path}: {len(plots)} plots, 1 expected")
    plot = plots[0][1]
    omega = 2 * math.pi * PROBE_HZ
    shape = (len(SUPPLIES), len(CHANNEL))
    out = {key: np.zeros(shape) for key in AC_KEYS}
    # source vXY: X the end it holds, Y the end driven
    sources = {"c_high": "hh", "c_low_from_high": "lh", "c_high_from_low": "hl", "c_low": "ll", "c_off": "o"}
    for i in range(shape[0]):
        for j in range(shape[1]):
            for key, kind in sources.items():
                name = f"i(v{kind}{i}_{j})"
                if name not in plot or len(plot[name]) != 1:
                    raise TableError(f"{path}: no vector {name}")
                # a source's current flows into its + node, so the gate draws -i
                out[key][i, j] = -complex(np.asarray(plot[name])[0]).imag / omega
    return out


def _parse(path):
    plots = spice.read_raw(path)
    if len(plots) != 1:
        raise TableError(f"{path}: {len(plots)} plots, 1 expected")
    plot = plots[0][1]
    shape = (len(SUPPLIES), len(CHANNEL))
    out = {}
    for key, name in (("on", "i(vstep)"), ("off", "i(vlow)"), ("high", "i(vmeas_h)"), ("low", "i(vmeas_l)"),
                      ("channel", "v(ch)"), ("supply", "v(supply)")):
        if name not in plot:
            raise TableError(f"{path}: no vector {name}")
        values = np.real(np.asarray(plot[name]))
        if values.size != shape[0] * shape[1]:
            raise TableError(f"{path}: {name} has {values.size} points, {shape[0] * shape[1]} expected")
        out[key] = values.reshape(shape)
    if not (np.allclose(out["channel"][0], CHANNEL, atol=1e-6) and np.allclose(out["supply"][:, 0], SUPPLIES, atol=1e-6)):
        raise TableError(f"{path}: the sweep is not the table's grid")
    # the on gate draws from up through vstep into hi, against the source's sense
    return {"g_on": -out["on"] / STEP, "i_off": out["off"], "i_inverter_high": out["high"],
            "i_inverter_low": out["low"]}


def build(out=PATH, work="build/tables/switch", jobs=1, corners=kit.CORNERS, temperatures=kit.TEMPERATURES, log=print):
    runs = [(corner, temperature) for corner in corners for temperature in temperatures]
    started = time.monotonic()

    def one(run):
        corner, temperature = run
        folder = Path(work) / f"{corner}_{temperature:g}"
        found = {}
        for name, text, parse in (("switch", deck, _parse), ("switch_ac", ac_deck, _parse_ac)):
            raw = folder / f"{name}.raw"
            raw.unlink(missing_ok=True)
            spice.run(text(corner, temperature), folder, name, timeout=600)
            found.update(parse(raw))
        return found

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, runs))
    arrays = {key: np.array([result[key] for result in results]).reshape((len(corners), len(temperatures), len(SUPPLIES), len(CHANNEL)))
              for key in results[0]}
    meta = {"format": FORMAT, "generator": "arledsizer.switch", "command": "make tables", "kit": str(kit.library()),
            "ngspice": _version(), "corners": list(corners), "temperatures": list(temperatures),
            "gate": f"{GATE_N} and {GATE_P}", "inverter": f"{INVERTER_N} and {INVERTER_P}",
            "units": "S for the on gate, A for the off gate across the channel voltage and for one inverter's supply, "
                     "F for the on gate's capacitance matrix over its high and its low end and for the off gate's "
                     "end"}
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(out, meta=np.array(json.dumps(meta)), channel=CHANNEL, supplies=SUPPLIES, **arrays)
    log(f"switch: wrote {out} in {time.monotonic() - started:.0f} s")
    return Path(out)


KEYS = ("g_on", "i_off", "i_inverter_high", "i_inverter_low") + AC_KEYS


class Switch:
    """The transmission gate's on conductance and the code logic's supply current, read from the table."""

    def __init__(self, path=PATH):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: switch table not found (make tables builds it)")
        try:
            with np.load(path) as data:
                meta = json.loads(str(data["meta"]))
                self.channel, self.supplies = data["channel"], data["supplies"]
                self.arrays = {key: data[key] for key in KEYS}
        except (OSError, ValueError, KeyError, json.JSONDecodeError) as problem:
            raise TableError(f"{path}: not a switch table ({problem})")
        if meta.get("generator") != "arledsizer.switch" or meta.get("format") != FORMAT:
            raise TableError(f"{path}: not a switch table of format {FORMAT}")
        self.corners, self.temperatures = meta["corners"], [float(t) for t in meta["temperatures"]]
        expected = (len(self.corners), len(self.temperatures), len(self.supplies), len(self.channel))
        if any(array.shape != expected for array in self.arrays.values()):
            raise TableError(f"{path}: arrays are not {expected}")

    def _plane(self, key, corner, temperature, supply):
        if corner not in self.corners or float(temperature) not in self.temperatures:
            raise TableError(f"switch table has no {corner} at {temperature:g} C")
        if not self.supplies[0] - 1e-9 <= supply <= self.supplies[-1] + 1e-9:
            raise TableError(f"supply {supply:g} V is outside the switch table's {self.supplies[0]:g} to {self.supplies[-1]:g} V")
        grid = self.arrays[key][self.corners.index(corner), self.temperatures.index(float(temperature))]
        k = int(np.clip(np.searchsorted(self.supplies, supply) - 1, 0, len(self.supplies) - 2))
        weight = (supply - self.supplies[k]) / (self.supplies[k + 1] - self.supplies[k])
        return (1 - weight) * grid[k] + weight * grid[k + 1]

    def conductance(self, corner, temperature, supply, channel):
        plane = self._plane("g_on", corner, temperature, supply)
        # conductance falls about exponentially with the channel voltage
        return float(np.exp(np.interp(channel, self.channel, np.log(np.maximum(plane, 1e-30)))))

    def capacitances(self, corner, temperature, supply, channel):
        """The on gate's capacitance matrix over its high and low end (the current into each end for
        a drive at one, over jw) and the off gate's capacitance at one end."""
        if not self.channel[0] - 1e-9 <= channel <= self.channel[-1] + 1e-9:
            raise TableError(f"channel {channel * 1e3:.0f} mV is outside the switch table's "
                             f"{self.channel[0] * 1e3:.0f} to {self.channel[-1] * 1e3:.0f} mV")
        return {key: float(np.interp(channel, self.channel, self._plane(key, corner, temperature, supply)))
                for key in AC_KEYS}

    def logic_current(self, corner, temperature, supply, code, bits=4):
        """Supply current of the code inverters at a code: an input high leaks through its pfet."""
        high = float(self._plane("i_inverter_high", corner, temperature, supply)[0])
        low = float(self._plane("i_inverter_low", corner, temperature, supply)[0])
        ones = bin(code).count("1")
        return ones * high + (bits - ones) * low


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arledsizer.switch", description="Build the switch table.")
    parser.add_argument("--out", default=str(PATH))
    parser.add_argument("--work", default="build/tables/switch")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        build(args.out, args.work, jobs=args.jobs)
    except (kit.KitError, spice.SpiceError, TableError) as problem:
        print(f"switch: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
