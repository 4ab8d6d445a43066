import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, spice
from .tables import FOLDER, TableError, _version

FORMAT = 1
PATH = FOLDER / "switch.npz"

# the ladder's transmission gate and code inverter, as xschem/envdet_mux.sch and envdet_inv.sch draw them
GATE_N = "sky130_fd_pr__nfet_01v8_lvt w=2 l=1"
GATE_P = "sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35"
INVERTER_N = "sky130_fd_pr__nfet_01v8 w=0.42 l=1"
INVERTER_P = "sky130_fd_pr__pfet_01v8 w=0.42 l=1"

# channel voltage and supply (V)
CHANNEL = np.round(np.arange(0.0, 0.2501, 0.01), 4)
SUPPLIES = np.round(np.arange(0.30, 0.5001, 0.02), 4)
STEP = 1e-3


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
        raw = folder / "switch.raw"
        raw.unlink(missing_ok=True)
        spice.run(deck(corner, temperature), folder, "switch", timeout=600)
        return _parse(raw)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, runs))
    arrays = {key: np.array([result[key] for result in results]).reshape((len(corners), len(temperatures), len(SUPPLIES), len(CHANNEL)))
              for key in results[0]}
    meta = {"format": FORMAT, "generator": "arledsizer.switch", "command": "make tables", "kit": str(kit.library()),
            "ngspice": _version(), "corners": list(corners), "temperatures": list(temperatures),
            "gate": f"{GATE_N} and {GATE_P}", "inverter": f"{INVERTER_N} and {INVERTER_P}",
            "units": "S for the on gate, A for the off gate across the channel voltage and for one inverter's supply"}
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(out, meta=np.array(json.dumps(meta)), channel=CHANNEL, supplies=SUPPLIES, **arrays)
    log(f"switch: wrote {out} in {time.monotonic() - started:.0f} s")
    return Path(out)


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
                self.arrays = {key: data[key] for key in ("g_on", "i_off", "i_inverter_high", "i_inverter_low")}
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
