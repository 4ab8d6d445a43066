import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arledsizer import kit, ladder, model, switch, tables  # noqa: E402

PARAMS = "layout/envdet_params.tcl"
DEVICES = (30, 32, 34)
WIDTHS = (40.0, 80.0, 120.0, 200.0, 400.0)

# heading and printed value of each figure, and the figures that a corner prints
FIGURES = {
    "vbulk": ("code 15 (mV)", lambda value: f"{1e3 * value:.1f}"),
    "thevenin": ("R_th (GOhm)", lambda value: f"{value / 1e9:.2f}"),
    "bandwidth": ("bandwidth (Hz)", lambda value: f"{value:.1f}"),
    "supply": ("current (pA)", lambda value: f"{1e12 * value:.0f}"),
}
COLUMNS = {"ss": ("vbulk", "thevenin", "bandwidth"), "ff": ("vbulk", "supply"), "tt": tuple(FIGURES)}


def corner_figures(devices, width, corner):
    stack = ladder.Ladder(devices, width, 0.5, int(width // 5))
    base = model.Point(sizes=model.Sizes.from_params(PARAMS))
    point = base.at(corner=corner, vdd=kit.SUPPLY[corner], gmin=ladder.BENCH_GMIN)
    rows, code = ladder.code_table(stack, point, tables.Table(base.sizes.flavour), switch.Switch())
    top, prediction = rows[-1]
    return {"vbulk": top.vbulk, "unloaded": top.tap if top.load == 0 else None, "bandwidth": prediction.lower_bandwidth,
            "supply": max(operating.supply for operating, _ in rows), "thevenin": top.thevenin, "code": code}


def one(case, corners):
    devices, width = case
    return case, {corner: corner_figures(devices, width, corner) for corner in corners}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", default="ss,ff", help="corners with commas between them, of " + ", ".join(COLUMNS))
    args = parser.parse_args()
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in COLUMNS]
    if unknown:
        parser.error(f"no columns for the corner {unknown[0]}")
    cases = [(devices, width) for devices in DEVICES for width in WIDTHS]
    headings = [f"{corner} {FIGURES[name][0]}" for corner in corners for name in COLUMNS[corner]]
    print("  ".join(["devices  W (um)  total W (um)", *headings]))
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for (devices, width), found in pool.map(one, cases, [corners] * len(cases)):
            values = [FIGURES[name][1](found[corner][name]) for corner in corners for name in COLUMNS[corner]]
            cells = [f"{value:>{len(heading)}}" for value, heading in zip(values, headings)]
            print("  ".join([f"{devices:>7}  {width:>6.0f}  {devices * width:>12.0f}", *cells]), flush=True)


if __name__ == "__main__":
    main()
