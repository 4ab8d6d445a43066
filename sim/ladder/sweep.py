import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arledsizer import cli, kit, ladder, switch, tables  # noqa: E402

PARAMS = "layout/envdet_params.tcl"
DEVICES = (30, 32, 34)
WIDTHS = (40.0, 80.0, 120.0, 200.0, 400.0)


def corner_figures(devices, width, corner):
    lad = ladder.Ladder(devices, width, 0.5, int(width // 5))
    base = cli.drawn_point(PARAMS)
    point = replace(base, corner=corner, vdd=kit.SUPPLY[corner], gmin=ladder.BENCH_GMIN)
    rows, code = ladder.code_table(lad, point, tables.Table(base.flavour), switch.Switch())
    top, prediction = rows[-1]
    return {"vbulk": top.vbulk, "unloaded": top.tap if top.load == 0 else None, "bandwidth": prediction.bw,
            "supply": max(operating.supply for operating, _ in rows), "thevenin": top.thevenin, "code": code}


def one(case):
    devices, width = case
    return case, {corner: corner_figures(devices, width, corner) for corner in ("ss", "ff")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    cases = [(devices, width) for devices in DEVICES for width in WIDTHS]
    print("devices  W (um)  total W (um)  ss code 15 (mV)  ss R_th (GOhm)  ss bandwidth (Hz)  "
          "ff code 15 (mV)  ff current (pA)")
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for (devices, width), found in pool.map(one, cases):
            ss, ff = found["ss"], found["ff"]
            print(f"{devices:>7}  {width:>6.0f}  {devices * width:>12.0f}  {1e3 * ss['vbulk']:>15.1f}  "
                  f"{ss['thevenin'] / 1e9:>14.2f}  {ss['bandwidth']:>17.1f}  {1e3 * ff['vbulk']:>15.1f}  "
                  f"{1e12 * ff['supply']:>15.0f}", flush=True)


if __name__ == "__main__":
    main()
