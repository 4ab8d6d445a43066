import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arledsizer import extraction, kit, ladder, model, params, spice, switch, tables  # noqa: E402

JUDGED = Path("build/well/envdet.spice")
WORK = Path("build/sim/feed")
CARRIER = 109e6
CODES = (7, 15)
FLOATING_BIAS = 0.1


def cut(text):
    """The judged netlist with the ladder's last two gates moved off vbulk onto a net of their own."""
    lines, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "vbulk" in words[1:4] and any(
                word.startswith("x_ladder_m2[") for word in words[1:4]):
            words = ["vbulk_cut" if word == "vbulk" else word for word in words]
            line, moved = " ".join(words), moved + 1
        lines.append(line)
    if moved != 4:
        raise SystemExit(f"feed: {moved} of the ladder's 4 devices on vbulk found in {JUDGED}")
    return "\n".join(lines) + "\n"


def deck(corner, netlist, code, vbulk):
    """vbulk held at dc, rf and vbulk driven in turn at the carrier: the admittances between them."""
    vdd = kit.SUPPLY[corner]
    bits = "\n".join(f"vc{k} c{k} 0 {((code >> k) & 1) * vdd:g}" for k in range(4))
    return f"""feed
.lib {kit.library()} {corner}
.temp 27
.option gmin={ladder.BENCH_GMIN:g}
.include {netlist}
xdut rf outp outn vcm vbulk vdd vss c3 c2 c1 c0 envdet
vdd vdd 0 {vdd:g}
vss vss 0 0
vcm vcm 0 0
{bits}
vrf rf 0 dc 0 ac 1
vbb vbulk 0 dc {vbulk:g} ac 0
cp outp 0 0.4p
cn outn 0 0.4p
.control
set num_threads=1
ac lin 1 {CARRIER:g} {CARRIER:g}
let yrr = -i(vrf)
let ybr = -i(vbb)
let yrr_re = real(yrr)
let yrr_im = imag(yrr)
let ybr_re = real(ybr)
let ybr_im = imag(ybr)
print yrr_re yrr_im ybr_re ybr_im
alter @vrf[acmag] = 0
alter @vbb[acmag] = 1
ac lin 1 {CARRIER:g} {CARRIER:g}
let ybb = -i(vbb)
let yrb = -i(vrf)
let ybb_re = real(ybb)
let ybb_im = imag(ybb)
let yrb_re = real(yrb)
let yrb_im = imag(yrb)
print ybb_re ybb_im yrb_re yrb_im
.endc
.end
"""


def ngspice(corner, netlist, code, vbulk, name):
    folder = WORK / corner / name
    names = [f"{port}_{part}" for port in ("yrr", "ybr", "ybb", "yrb") for part in ("re", "im")]
    log = spice.run(deck(corner, Path(netlist).resolve(), code, vbulk), folder, "feed")
    found = spice.printed(log, folder / "feed.log", names)
    return {port: complex(found[f"{port}_re"], found[f"{port}_im"]) for port in ("yrr", "ybr", "ybb", "yrb")}


def floating(y):
    """R_in with vbulk left floating, from the admittances between rf and vbulk."""
    return 1 / (y["yrr"] - y["yrb"] * y["ybr"] / y["ybb"]).real


def model_twoport(corner, vbulk, judged, table):
    drawn, network, wires = judged
    base = model.Point(sizes=model.Sizes.from_params(params.DRAWN))
    point = base.at(corner=corner, vdd=kit.SUPPLY[corner], gmin=ladder.BENCH_GMIN, instances=base.sizes.fingers,
                    vbulk=vbulk, tap=1.0, tap_cap=0.0)
    detector = model.Detector(point, table, network, drawn, wires)
    detector.operating_point()
    g, c = detector.matrices()
    k = detector.topology.index["vbulk"]
    g[k, k] -= 1.0
    y = g + 2j * math.pi * CARRIER * c
    size = len(detector.topology.nodes)
    ports, inner = [size, k], [i for i in range(size) if i != k]
    reduced = y[np.ix_(ports, ports)] - y[np.ix_(ports, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)],
                                                                                  y[np.ix_(inner, ports)])
    return {"yrr": reduced[0, 0], "yrb": reduced[0, 1], "ybr": reduced[1, 0], "ybb": reduced[1, 1]}


def corner_rows(corner, jobs):
    text = JUDGED.read_text()
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cut.spice").write_text(cut(text))
    table = tables.Table("nfet_01v8_lvt")
    judged = extraction.judged(params.DRAWN, JUDGED)
    stack = ladder.from_params(params.DRAWN)
    base = model.Point(sizes=model.Sizes.from_params(params.DRAWN))
    point = base.at(corner=corner, vdd=kit.SUPPLY[corner], gmin=ladder.BENCH_GMIN, instances=base.sizes.fingers)
    drawn, network, wires = judged
    load = ladder.pwell_load(point, table, network, drawn, wires)
    solver = ladder.Solver(stack, table, switch.Switch(), corner, 27.0, kit.SUPPLY[corner], load)
    wiring = extraction.tree_wiring(text)
    operating = {code: solver.solve(code) for code in CODES}
    runs = [(code, name, path) for code in CODES for name, path in (("fed", JUDGED), ("cut", folder / "cut.spice"))]
    runs.append(("floating", "cut", folder / "cut.spice"))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(lambda run: ngspice(corner, run[2],
                                                  0 if run[0] == "floating" else run[0],
                                                  FLOATING_BIAS if run[0] == "floating" else operating[run[0]].vbulk,
                                                  f"{run[0]}_{run[1]}"), runs))
    results = dict(zip([(run[0], run[1]) for run in runs], found))
    rows = []
    for code in CODES:
        measured = results[(code, "fed")]["ybb"] - results[(code, "cut")]["ybb"]
        predicted = solver.feed(operating[code], CARRIER, wiring)
        rows.append((corner, f"ladder feed at code {code}, real (nS)", 1e9 * predicted.real, 1e9 * measured.real))
        rows.append((corner, f"ladder feed at code {code}, imaginary (nS)", 1e9 * predicted.imag, 1e9 * measured.imag))
    measured = results[("floating", "cut")]
    predicted = model_twoport(corner, FLOATING_BIAS, judged, table)
    rows.append((corner, f"held R_in at {1e3 * FLOATING_BIAS:.0f} mV (kOhm)", 1e-3 / predicted["yrr"].real,
                 1e-3 / measured["yrr"].real))
    rows.append((corner, f"floating R_in at {1e3 * FLOATING_BIAS:.0f} mV, gates off (kOhm)", 1e-3 * floating(predicted),
                 1e-3 * floating(measured)))
    return rows


def main():
    parser = argparse.ArgumentParser(description="The ladder's feed and the floating p-well's R_in at the carrier.")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=kit.CORNERS)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    if not JUDGED.is_file():
        raise SystemExit(f"feed: {JUDGED} not found (make well builds it)")
    print(f"{'corner':<7} {'figure':<44} {'model':>10} {'ngspice':>10} {'ratio':>7}")
    for corner in args.corners:
        for corner, name, value, reference in corner_rows(corner, args.jobs):
            print(f"{corner:<7} {name:<44} {value:>10.4g} {reference:>10.4g} {value / reference:>7.3f}", flush=True)


if __name__ == "__main__":
    main()
