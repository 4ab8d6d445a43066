import re
import subprocess

import pytest

from arledsizer.well import PWELL_SHEET, from_params, spreading
from conftest import ROOT

CELL = 0.1
TOTAL = 1e-3


def first_device():
    """Width, height and diffusion box of the first drawn device, in its ring's frame."""
    device = from_params(ROOT / "layout" / "envdet_params.tcl").devices[0]
    rx1, ry1, rx2, ry2 = device.ring
    dx1, dy1, dx2, dy2 = device.diffusion
    return rx2 - rx1, ry2 - ry1, (dx1 - rx1, dy1 - ry1, dx2 - rx1, dy2 - ry1)


def overlap(low, high, start, end):
    return max(0.0, min(high, end) - max(low, start))


def mesh_deck(width, height, source, rsq, cell=CELL):
    """A cell-centred resistor mesh of the sheet, its edge on ground, and the current into each node."""
    columns, rows = max(1, round(width / cell)), max(1, round(height / cell))
    step_x, step_y = width / columns, height / rows
    across, up = rsq * step_x / step_y, rsq * step_y / step_x
    x1, y1, x2, y2 = source
    area = (x2 - x1) * (y2 - y1)
    lines = ["* p-well mesh"]
    currents = {}
    for i in range(columns):
        for j in range(rows):
            node = f"n{i}_{j}"
            if i + 1 < columns:
                lines.append(f"rx{i}_{j} {node} n{i + 1}_{j} {across!r}")
            if j + 1 < rows:
                lines.append(f"ry{i}_{j} {node} n{i}_{j + 1} {up!r}")
            # the held edge sits half a cell out
            edges = ((i == 0, across), (i == columns - 1, across), (j == 0, up), (j == rows - 1, up))
            for side, (held, value) in enumerate(edges):
                if held:
                    lines.append(f"re{i}_{j}_{side} {node} 0 {value / 2!r}")
            share = (overlap(i * step_x, (i + 1) * step_x, x1, x2)
                     * overlap(j * step_y, (j + 1) * step_y, y1, y2) / area)
            if share > 0:
                currents[node] = TOTAL * share
                lines.append(f"i{i}_{j} 0 {node} {currents[node]!r}")
    assert sum(currents.values()) == pytest.approx(TOTAL, rel=1e-9)
    lines += [".options klu", ".control", "set filetype=ascii", "op", "write mesh.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", currents


def node_voltages(deck, folder):
    """Operating point of a deck by ngspice in a folder of its own; an error carries the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "mesh.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "mesh.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode or re.search(r"(?i)error|singular|failed|warning", log):
        raise RuntimeError(log[-3000:])
    raw = folder / "mesh.raw"
    if not raw.is_file():
        raise RuntimeError(f"no mesh.raw\n{log[-3000:]}")
    head, _, values = raw.read_text().partition("\nValues:\n")
    names = re.findall(r"(?m)^\s+\d+\s+v\((\w+)\)\s+voltage", head)
    numbers = [float(word) for word in values.split()[1:]]
    if not names or len(numbers) != len(names):
        raise RuntimeError(f"unreadable mesh.raw\n{log[-3000:]}")
    return dict(zip(names, numbers))


def mesh_resistance(width, height, source, rsq, folder, cell=CELL):
    deck, currents = mesh_deck(width, height, source, rsq, cell)
    volts = node_voltages(deck, folder)
    missing = set(currents) - set(volts)
    if missing:
        raise RuntimeError(f"{len(missing)} source nodes have no voltage")
    return sum(volts[node] * current for node, current in currents.items()) / TOTAL ** 2


def agrees(mesh, series, share=0.10):
    return abs(mesh - series) <= share * abs(series)


def off_centre():
    """A source a quarter of the sheet wide over the diffusion's height, touching the left side."""
    width, height, (_, y1, _, y2) = first_device()
    return width, height, (0.0, y1, width / 4, y2)


@pytest.mark.parametrize("case", ["diffusion", "off centre"])
def test_series_agrees_with_the_mesh(tmp_path, case):
    width, height, source = first_device() if case == "diffusion" else off_centre()
    mesh = mesh_resistance(width, height, source, PWELL_SHEET, tmp_path)
    series = spreading(width, height, source, PWELL_SHEET)
    assert agrees(mesh, series), f"mesh {mesh:.4g} ohm, series {series:.4g} ohm"


def test_halving_the_cell_moves_the_mesh_little(tmp_path):
    width, height, source = first_device()
    coarse = mesh_resistance(width, height, source, PWELL_SHEET, tmp_path / "coarse")
    fine = mesh_resistance(width, height, source, PWELL_SHEET, tmp_path / "fine", CELL / 2)
    assert agrees(coarse, fine, 0.02), f"{CELL} um cells {coarse:.4g} ohm, {CELL / 2} um cells {fine:.4g} ohm"


@pytest.mark.parametrize("scale, accepted", [(2.0, False), (1.11, False), (1.09, True), (0.89, False), (0.91, True)])
def test_comparison_holds_its_limit(scale, accepted):
    width, height, source = first_device()
    series = spreading(width, height, source, PWELL_SHEET)
    assert agrees(scale * series, series) == accepted


@pytest.mark.parametrize("line", ["rx0_0 n0_0 4400.0", "rx0_0 n0_0 n1_0 well"])
def test_a_deck_that_ngspice_faults_fails(tmp_path, line):
    # a resistor short of a node draws only a warning, and ngspice still exits 0
    deck, _ = mesh_deck(2.0, 2.0, (0.5, 0.5, 1.5, 1.5), PWELL_SHEET, 0.5)
    with pytest.raises(RuntimeError):
        node_voltages(deck.replace("rx0_0 n0_0 n1_0 4400.0", line), tmp_path)
