"""Time of the model for one point and for 1,000 points, against ngspice for the same point."""
import statistics
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from arledsizer import check, kit, model, tables, well

table = tables.Table("nfet_01v8_lvt")
base = model.Point()
conditions = base.conditions
drawn = well.from_sizes(base.sizes.layout())
network = well.network(drawn, reverse_bias=conditions.vdd - conditions.vbulk, corner=conditions.corner)

single = []
for _ in range(20):
    started = time.perf_counter()
    model.Detector(base, table, network, drawn).predict()
    single.append(time.perf_counter() - started)

# 1,000 points: ten biases, ten widths, ten capacitor sides
points = [base.at(vbulk=bias).sized(width=width, fingers=int(round(width / 5)), cc=kit.mim(side, side),
                                    ch=kit.mim(side, side))
          for bias in np.linspace(0.10, 0.19, 10) for width in np.linspace(20, 65, 10) for side in np.linspace(6, 15, 10)]
started = time.perf_counter()
for point in points:
    model.predict(point, table)
sweep = time.perf_counter() - started

spiced = []
with tempfile.TemporaryDirectory() as folder:
    dut = Path(folder) / "envdet.spice"
    dut.write_text(check.netlist(base, network, drawn))
    for k in range(3):
        started = time.perf_counter()
        check.simulate(base, Path(folder) / f"run{k}", dut)
        spiced.append(time.perf_counter() - started)

print(f"model, one point: {1e3 * statistics.median(single):.1f} ms (median of 20)")
print(f"model, 1000 points: {sweep:.1f} s")
print(f"ngspice, one point (op, .ac at the carrier, two Z_out sweeps, .noise): {statistics.median(spiced):.2f} s "
      f"(median of 3)")
print(f"ratio, one point: {statistics.median(spiced) / statistics.median(single):.0f}")
sys.exit(0)
