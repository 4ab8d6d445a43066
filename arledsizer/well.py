"""The p-well and deep n-well network under the detector's devices.

Magic's extraction puts every finger's body straight on vbulk and leaves out the
p-well to deep n-well junction. This module gives, for each drawn device, the
lateral p-well resistance from its body to its guard ring, its share of the
junction capacitance at the operating bias, and the lateral deep n-well
resistance to the n-well ring, and inserts that network into an extracted netlist.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, params, spice

# sheet resistances of the kit's magic extraction rules, ohm per square
PWELL_SHEET = 4400.0
DNWELL_SHEET = 2200.0

# sky130_fd_pr__model__parasitic__diode_pw2dn; cj and cjsw scale with sw_pw_dnw_cj
CORNER_CJ = {"tt": 3.824e-4, "ss": 3.824e-4 + 8.07e-5, "ff": 3.824e-4 - 8.09e-5}  # F/m^2
MJ = 0.33982
PB = 0.58758
CJSW = 3.743e-10 * 1e-6  # F/um at tt
MJSW = 0.23357
PHP = 0.5348

# signoff reads only plain numbers in an extracted netlist, so one value serves every
# corner: the largest, at ss and the least reverse bias (0.36 V supply, top code 180 mV),
# which holds the p-well hardest and so gives the most loss
WORST_CORNER = "ss"
REVERSE_BIAS = 0.18
# ohms of a body tied straight to vbulk
HELD = 1e-3

# kit generator and layout script, um
RING_EXTRA_X = 0.97
RING_EXTRA_Y = 1.09
DIFF_SHIFT_Y = -0.155
DEVICE_EXTRA_X = 1.14
DEVICE_EXTRA_Y = 1.26
SLOT_GAP = 0.6
CAP_EXTRA = 3.6
PWELL_MARGIN = 0.8

GDS_LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20)}

# ladder islands: the kit generator's p-well around a guarded nfet reaches this far beyond the
# gates' span and the finger (tap ring and its 0.18 um well surround on both sides), um
ISLAND_EXTRA_X = 1.67
ISLAND_EXTRA_Y = 1.79


class WellError(Exception):
    """Refused input: the message names it."""


@dataclass
class Device:
    name: str
    nets: tuple
    fingers: int
    finger: float
    length: float
    ring: tuple
    diffusion: tuple


@dataclass
class Island:
    net: str
    area: float
    perimeter: float
    box: tuple = None


@dataclass
class Drawn:
    devices: list
    pwell: tuple
    source: str
    stages: int = 0
    islands: list = field(default_factory=list)


@dataclass
class Element:
    name: str
    kind: str
    nodes: tuple
    value: float
    device: str


@dataclass
class Network:
    elements: list = field(default_factory=list)
    # the node of each hold capacitor's lower plate by its chain net, where it is not vss itself
    plates: dict = field(default_factory=dict)

    def by_name(self):
        return {element.name: element for element in self.elements}


# sheet resistance

def spreading(width, height, source, rsq, terms=399):
    """Ohms from current entering a source rectangle (x1, y1, x2, y2) uniformly to the
    held edge of a width x height sheet with its corner at the origin: the power-weighted
    resistance, from the double sine series of Poisson's equation."""
    x1, y1, x2, y2 = source
    if width <= 0 or height <= 0 or rsq <= 0:
        raise ValueError("the sheet and its resistance must be positive")
    if not (0 <= x1 < x2 <= width + 1e-9 and 0 <= y1 < y2 <= height + 1e-9):
        raise ValueError("the source must lie inside the sheet")
    order = np.arange(1, terms + 1)

    def overlap(size, low, high):
        return size / (order * math.pi) * (np.cos(order * math.pi * low / size) - np.cos(order * math.pi * high / size))

    across, up = overlap(width, x1, x2), overlap(height, y1, y2)
    wave = (order[:, None] * math.pi / width) ** 2 + (order[None, :] * math.pi / height) ** 2
    total = np.sum((across[:, None] * up[None, :]) ** 2 / wave)
    area = (x2 - x1) * (y2 - y1)
    return rsq * 4 / (width * height) * total / area ** 2


def junction(area, perimeter, reverse_bias=REVERSE_BIAS, corner=WORST_CORNER):
    """p-well to deep n-well capacitance (F) of a drawn area (um^2) and edge (um)."""
    if area < 0 or perimeter < 0:
        raise ValueError("area and perimeter must not be negative")
    if reverse_bias <= -PB / 2:
        raise ValueError(f"reverse bias {reverse_bias} V is too far forward for the depletion formula")
    if corner not in CORNER_CJ:
        raise ValueError(f"corner '{corner}' is none of {', '.join(CORNER_CJ)}")
    scale = CORNER_CJ[corner] / CORNER_CJ["tt"]
    return scale * (CORNER_CJ["tt"] * 1e-12 * area * (1 + reverse_bias / PB) ** -MJ
                    + CJSW * perimeter * (1 + reverse_bias / PHP) ** -MJSW)


# geometry

def chain_nets(polarity, stage, stages, end=None):
    """Nets of a stage's left (in, mid) and right (mid, out) devices, as the schematic names them; end names
    the last stage's output where it is not outp or outn (a reference's out)."""
    mid, link, output = ("a", "b", "outp") if polarity == "up" else ("c", "d", "outn")
    end = end or output
    before = "vcm" if stage == 1 else f"{link}{stage - 1}"
    after = end if stage == stages else f"{link}{stage}"
    return (before, f"{mid}{stage}"), (f"{mid}{stage}", after)


def _box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def from_gds(path, cell="envdet"):
    """The drawn devices and the p-well of a GDS written by layout/envdet.tcl; a single-branch reference
    (envdet_ref_up, envdet_ref_down) has its own stage cells and no ladder."""
    reference = cell.startswith("envdet_ref_")
    try:
        import klayout.db as db
    except ImportError as problem:
        raise WellError(f"{path}: KLayout's Python module is needed to read a GDS ({problem})")
    path = Path(path)
    if not path.is_file():
        raise WellError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise WellError(f"{path}: not a readable GDS ({str(problem).splitlines()[0]})")
    if not layout.has_cell(cell):
        raise WellError(f"{path}: no cell {cell}")
    top = layout.cell(cell)
    layers = {}
    for key, (number, datatype) in GDS_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None or db.Region(top.begin_shapes_rec(index)).is_empty():
            raise WellError(f"{path}: layer {key} ({number}/{datatype}) is missing")
        layers[key] = index
    unit = layout.dbu

    def region(source, key, trans=None):
        shapes = db.Region(source.begin_shapes_rec(layers[key])).merged()
        return shapes.transformed(trans) if trans is not None else shapes

    def um(box):
        return (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)

    # the ladder's devices sit in p-well islands of their own deep n-well
    pieces = list((region(top, "dnwell") - region(top, "nwell")).each())
    stages = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        found = re.fullmatch(r"envdet_(up|dn)(\d+)" + ("_ref" if reference else ""), name)
        if found:
            stages[name] = (found.group(1), int(found.group(2)), instance)
    if not stages:
        raise WellError(f"{path}: no stage cells envdet_upK or envdet_dnK{'_ref' if reference else ''} in {cell}")
    count = max(number for _, number, _ in stages.values())
    devices = []
    for name in sorted(stages):
        polarity, number, instance = stages[name]
        stage = layout.cell(instance.cell_index)
        placed = []
        for inner in stage.each_inst():
            child = layout.cell(inner.cell_index)
            if child.name.startswith("sky130_fd_pr__nfet"):
                placed.append((inner.trans.disp.x, child, inner.trans))
        if len(placed) != 2:
            raise WellError(f"{path}: {name} holds {len(placed)} devices, not 2")
        placed.sort(key=lambda item: item[0])
        for side, nets, (_, child, trans) in zip(("left", "right"),
                                                 chain_nets(polarity, number, count, "out" if reference else None),
                                                 placed):
            whole = instance.trans * trans
            tap = region(child, "tap", whole)
            holes = db.Region(tap.bbox()) - tap
            if tap.count() != 1 or holes.count() != 1:
                raise WellError(f"{path}: {name} {side} device has no closed guard ring")
            diff = region(child, "diff", whole)
            poly = region(child, "poly", whole) & db.Region(diff.bbox())
            if diff.count() != 1 or poly.is_empty():
                raise WellError(f"{path}: {name} {side} device has no single diffusion with gates")
            gates = list(poly.each())
            length = min(um(gate.bbox())[2] - um(gate.bbox())[0] for gate in gates)
            fingers = len(gates)
            box = um(diff.bbox())
            devices.append(Device(f"{name}_{side}", nets, fingers, box[3] - box[1], round(length, 4),
                                  um(holes.bbox()), box))
    devices.sort(key=lambda device: device.ring[0])
    holding = [piece for piece in pieces if all(piece.bbox().contains(db.Point(round(0.5 * (d.diffusion[0] + d.diffusion[2]) / unit),
                                                                                 round(0.5 * (d.diffusion[1] + d.diffusion[3]) / unit)))
                                                for d in devices)]
    if len(holding) != 1:
        raise WellError(f"{path}: expected one p-well inside a deep n-well holding every stage device, "
                        f"found {len(holding)}")
    others = [piece for piece in pieces if piece is not holding[0]]
    if reference:
        if others:
            raise WellError(f"{path}: {cell} holds {len(others)} p-well islands besides its own, where a reference "
                            f"has no ladder")
        return Drawn(devices, um(holding[0].bbox()), str(path), count, [])
    islands = _stack([(um(piece.bbox()), piece.area() * unit ** 2, piece.perimeter() * unit) for piece in others], path)
    return Drawn(devices, um(holding[0].bbox()), str(path), count, islands)


def _stack(pieces, path):
    """Islands in the order of the ladder's stack: columns from the left, down the even ones and
    up the odd ones, as layout/ladder.tcl places the devices."""
    if not pieces:
        raise WellError(f"{path}: no p-well island of the ladder inside a deep n-well")
    columns = {}
    for piece in pieces:
        columns.setdefault(round(piece[0][0], 3), []).append(piece)
    rows = max(len(column) for column in columns.values())
    ordered, firsts = [], {}
    for c, left in enumerate(sorted(columns)):
        column = sorted(columns[left], key=lambda piece: piece[0][1], reverse=c % 2 == 0)
        if len(column) != rows and c != len(columns) - 1:
            raise WellError(f"{path}: ladder column {c} at x = {left:g} um holds {len(column)} islands "
                            f"where the first holds {rows}")
        top = round(column[0][0][1], 3)
        if firsts.setdefault(c % 2, top) != top:
            raise WellError(f"{path}: ladder column {c} at x = {left:g} um does not start where column "
                            f"{c % 2} does, so the stack's order is unknown")
        ordered += column
    return [Island(tap_net(k), area, perimeter, box) for k, (box, area, perimeter) in enumerate(ordered)]


def tap_net(k):
    """The extraction's name of the net k devices above vss."""
    return "vss" if k == 0 else f"x_ladder_t[{k}]"


def ladder_islands(devices, width, length, fingers):
    """The islands that layout/ladder.tcl draws for a stack of devices of width and length (um) in
    fingers, lowest first."""
    if devices < 1 or fingers < 1 or not width > 0 or not length > 0:
        raise WellError(f"a ladder of {devices} devices of {width} um in {fingers} fingers of {length} um "
                        f"has no islands")
    finger = round(width / fingers / 0.005) * 0.005
    across = fingers * (length + kit.GATE_SPACE) + ISLAND_EXTRA_X
    up = finger + ISLAND_EXTRA_Y
    return [Island(tap_net(k), across * up, 2 * (across + up)) for k in range(devices)]


def from_params(path):
    """The devices, the p-well and the ladder's islands that layout/envdet.tcl draws for a parameter file."""
    drawn = from_sizes(params.detector(path), path)
    sizes = params.ladder(path)
    drawn.islands = ladder_islands(sizes["ladder_devices"], sizes["ladder_w"], sizes["ladder_l"],
                                   sizes["ladder_fingers"])
    return drawn


def from_sizes(sizes, path="sizes"):
    """The same from the sizes of a parameter file (flavour, stages, w, l, fingers, cc_w, cc_l,
    ch_w, ch_l and stage)."""
    count = int(sizes["stages"])
    names = params.stage_names(count)
    own = params.stage_sizes(sizes, path)
    devices, x, half = [], 0.0, 0.0
    for name in names:
        size = own[name]
        fingers = int(size["fingers"])
        finger = size["w"] / fingers
        pitch = size["l"] + kit.GATE_SPACE
        span = fingers * pitch
        slot = span + DEVICE_EXTRA_X + SLOT_GAP
        width = max(2 * slot, max(size["cc_w"], size["ch_w"]) + CAP_EXTRA)
        half = max(half, (finger + DEVICE_EXTRA_Y) / 2)
        polarity, number = name[:2], int(name[2:])
        centres = (x + width - slot / 2, x + width - 1.5 * slot) if polarity == "up" else (x + slot / 2, x + 1.5 * slot)
        for side, nets, centre in zip(("left", "right"), chain_nets(polarity, number, count), centres):
            ring = _box(centre - (span + RING_EXTRA_X) / 2, -(finger + RING_EXTRA_Y) / 2,
                        centre + (span + RING_EXTRA_X) / 2, (finger + RING_EXTRA_Y) / 2)
            diffusion = _box(centre - (span + kit.GATE_SPACE) / 2, DIFF_SHIFT_Y - finger / 2,
                             centre + (span + kit.GATE_SPACE) / 2, DIFF_SHIFT_Y + finger / 2)
            devices.append(Device(f"envdet_{name}_{side}", nets, fingers, finger, size["l"], ring, diffusion))
        x += width
    pwell = (-PWELL_MARGIN, -half - PWELL_MARGIN, x + PWELL_MARGIN, half + PWELL_MARGIN)
    devices.sort(key=lambda device: device.ring[0])
    return Drawn(devices, pwell, str(path), count)


# network

def _columns(drawn):
    """x-span of the p-well that each device's junction current shares, split halfway between rings."""
    x1, _, x2, _ = drawn.pwell
    centres = [(device.ring[0] + device.ring[2]) / 2 for device in drawn.devices]
    edges = [x1] + [(a + b) / 2 for a, b in zip(centres, centres[1:])] + [x2]
    return list(zip(edges, edges[1:]))


def network(drawn, reverse_bias=REVERSE_BIAS, corner=WORST_CORNER, per_finger=False):
    """Elements of the well network, one body node a device (or a finger)."""
    x1, y1, x2, y2 = drawn.pwell
    height = y2 - y1
    whole = (x2 - x1) * height
    dnwell = spreading(x2 - x1, height, (0, 0, x2 - x1, height), DNWELL_SHEET)
    elements = []
    for device, (left, right) in zip(drawn.devices, _columns(drawn)):
        rx1, ry1, rx2, ry2 = device.ring
        inside = (rx2 - rx1) * (ry2 - ry1)
        dx1, dy1, dx2, dy2 = device.diffusion
        lateral = spreading(rx2 - rx1, ry2 - ry1, (dx1 - rx1, dy1 - ry1, dx2 - rx1, dy2 - ry1), PWELL_SHEET)
        column = (right - left) * height
        edge = 2 * (right - left) + (height if left <= x1 + 1e-9 else 0) + (height if right >= x2 - 1e-9 else 0)
        well = f"dnw_{device.name}"
        bodies = [f"pw_{device.name}_{k}" for k in range(device.fingers)] if per_finger else [f"pw_{device.name}"]
        share = len(bodies)
        for k, body in enumerate(bodies):
            suffix = f"_{k}" if per_finger else ""
            elements.append(Element(f"Rpw_{device.name}{suffix}", "R", (body, "vbulk"), lateral * share, device.name))
            elements.append(Element(f"Cpw_{device.name}{suffix}", "C", (body, well),
                                    junction(inside, 0, reverse_bias, corner) / share, device.name))
        elements.append(Element(f"Cpt_{device.name}", "C", ("vbulk", well),
                                junction(column - inside, edge, reverse_bias, corner), device.name))
        elements.append(Element(f"Rdnw_{device.name}", "R", (well, "vdd"), dnwell * whole / column, device.name))
    return Network(elements)


def held(drawn):
    """Each body straight on vbulk, as a schematic netlist without the well network has it."""
    return Network([Element(f"Rpw_{device.name}", "R", (f"pw_{device.name}", "vbulk"), HELD, device.name)
                    for device in drawn.devices])


def island_elements(islands, corner=WORST_CORNER):
    """One junction capacitor an island, from its net to vdd, at its tap's unloaded reverse bias at
    the corner's supply."""
    supply, count = kit.SUPPLY[corner], len(islands)
    return [Element(f"Cisl_{k}", "C", (island.net, "vdd"),
                    junction(island.area, island.perimeter, supply * (count - k) / count, corner), "ladder")
            for k, island in enumerate(islands)]


# netlist

def _ladder(net):
    return net.startswith("x_ladder_") or re.fullmatch(r"code\[\d+\]", net) is not None


def insert(text, drawn, name="netlist", cell="envdet", per_finger=False, islands=True):
    """The extracted netlist with every nfet's body on its device's node, the well network and the
    ladder's island junctions added."""
    lines = spice.logical_lines(text)
    try:
        start, end = spice.subcircuit(lines, cell, name)
    except spice.SpiceError as problem:
        raise WellError(str(problem))
    by_nets = {frozenset(device.nets): device for device in drawn.devices}
    fingers = {device.name: [] for device in drawn.devices}
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0] not in "Xx" or not any("nfet" in word for word in words):
            continue
        model = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__nfet")), None)
        if model != 5 or any("=" not in word for word in words[6:]):
            raise WellError(f"{name}: garbled device line '{lines[k].strip()[:80]}'")
        # the ladder's own nfets keep their bodies on their sources or on vss
        if spice.base_net(words[4]) != "vbulk":
            continue
        drain, source = spice.base_net(words[1]), spice.base_net(words[3])
        device = by_nets.get(frozenset((drain, source)))
        if device is None:
            raise WellError(f"{name}: {words[0]} on nets {drain}, {source} matches no drawn device of {drawn.source}")
        sizes = dict(word.split("=", 1) for word in words[6:])
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise WellError(f"{name}: {words[0]} has no readable w and l")
        if abs(width - device.finger) > 0.01 * device.finger or abs(length - device.length) > 0.01 * device.length:
            raise WellError(f"{name}: {words[0]} is w={width} l={length}, drawn {device.name} is "
                            f"w={device.finger:g} l={device.length:g} a finger")
        fingers[device.name].append(k)
    if not any(fingers.values()):
        raise WellError(f"{name}: no nfet with its body on vbulk in .subckt {cell}")
    for device in drawn.devices:
        if len(fingers[device.name]) != device.fingers:
            raise WellError(f"{name}: {device.name} has {len(fingers[device.name])} fingers in the netlist, "
                            f"{device.fingers} drawn")
    elements = network(drawn, per_finger=per_finger).elements
    moved, added = 0, []
    for device in drawn.devices:
        for number, k in enumerate(fingers[device.name]):
            words = lines[k].split()
            words[4] = f"pw_{device.name}_{number}" if per_finger else f"pw_{device.name}"
            lines[k] = " ".join(words)
            moved += 1
        added += [f"{element.name} {element.nodes[0]} {element.nodes[1]} {element.value:.6g}"
                  for element in elements if element.device == device.name]
    # magic's "rc" extraction gives every finger's body a node in a resistive p-well of its own;
    # the network replaces that on vbulk
    lines, dropped = spice.join_nets(lines, start, end, lambda net: net == "vbulk")
    end -= dropped
    # the ladder's nets carry picoamperes at dc and are not on the carrier's path, so each one's wires
    # and p-well island mesh become one node; that keeps the netlist small enough for the benches
    lines, joined = spice.join_nets(lines, start, end, _ladder)
    end -= joined
    lines, parallel = spice.merge_fingers(lines, start, end, lambda net: _ladder(net) or net in ("vdd", "vss"))
    end -= parallel
    junctions = []
    if islands:
        _tap_nets(lines[start:end], drawn, name, cell)
        junctions = [f"{element.name} {element.nodes[0]} {element.nodes[1]} {element.value:.6g}"
                     for element in island_elements(drawn.islands)]
    header = [f"* well network of arledsizer.well from {drawn.source}: {moved} nfet bodies moved, "
              f"{len(added)} elements" + (f", {dropped} resistors of vbulk dropped" if dropped else "")
              + (f", {joined} resistors and capacitors within ladder nets dropped" if joined else "")
              + (f", {parallel} ladder fingers merged into their devices" if parallel else "")]
    if junctions:
        # signoff refuses a diode here, which the schematic lacks, and a resistor, which joins the tap to vdd,
        # so the islands' reverse current (about 50 fA in all at 27 C) stays out of the judged netlist
        header.append(f"* {len(junctions)} ladder island junctions to the deep n-well on vdd, capacitance only")
    lines = lines[:end] + header + added + junctions + lines[end:]
    return "\n".join(lines) + "\n", moved, len(added) + len(junctions)


def _tap_nets(lines, drawn, name, cell):
    """Refuses a netlist whose stack taps are not exactly the nets of the drawn islands."""
    if not drawn.islands:
        raise WellError(f"{drawn.source}: no p-well island of the ladder to insert")
    pattern = re.compile(r"(?<!\S)x_ladder_t\[(\d+)\](?!\S)")
    found = {int(match.group(1)) for line in lines for match in pattern.finditer(line)}
    wanted = set(range(1, len(drawn.islands)))
    missing, extra = sorted(wanted - found), sorted(found - wanted)
    if missing:
        raise WellError(f"{name}: no net {tap_net(missing[0])} in .subckt {cell} for island {missing[0]} of "
                        f"{len(drawn.islands)} in {drawn.source}")
    if extra:
        raise WellError(f"{name}: net {tap_net(extra[0])} has no island among the {len(drawn.islands)} "
                        f"of {drawn.source}")


def check(text, drawn, name="netlist", cell="envdet"):
    """Refuses a judged netlist whose devices lack their body resistors or whose islands lack their junctions."""
    lines = spice.logical_lines(text)
    resistors = {line.split()[0] for line in lines if line.startswith("Rpw_")}
    junctions = {tuple(line.split()[:3]) for line in lines if line.startswith("Cisl_")}
    bare = [island.net for k, island in enumerate(drawn.islands)
            if (f"Cisl_{k}", island.net, "vdd") not in junctions]
    if bare:
        raise WellError(f"{name}: {len(junctions)} island junctions for {len(drawn.islands)} drawn islands; "
                        f"none for {', '.join(bare[:3])}" + (" and more" if len(bare) > 3 else ""))
    missing = [device.name for device in drawn.devices if not any(r.startswith(f"Rpw_{device.name}") for r in resistors)]
    devices = [line.split() for line in lines if line[:1] in "Xx" and "sky130_fd_pr__nfet" in line]
    garbled = next((words for words in devices if len(words) < 6), None)
    if garbled:
        raise WellError(f"{name}: garbled device line '{' '.join(garbled)[:80]}'")
    bare = [words[0] for words in devices if spice.base_net(words[4]) == "vbulk"]
    if missing or bare:
        raise WellError(f"{name}: {len(resistors)} body resistors for {len(drawn.devices)} drawn devices"
                        + (f"; none for {', '.join(missing)}" if missing else "")
                        + (f"; {len(bare)} nfets with their body off the well network" if bare else ""))
    return len(resistors)


def table(net):
    rows = ["element nodes value"]
    for element in net.elements:
        unit = "ohm" if element.kind == "R" else "fF"
        value = element.value if element.kind == "R" else element.value * 1e15
        rows.append(f"{element.name} {element.nodes[0]},{element.nodes[1]} {value:.4g} {unit}")
    return "\n".join(rows)


def _drawn(args):
    if bool(args.gds) == bool(args.params):
        raise WellError(f"{args.command}: give exactly one of --gds and --params")
    if args.params and args.cell != "envdet":
        raise WellError(f"{args.command}: a reference's network is read from its GDS")
    return from_gds(args.gds, args.cell) if args.gds else from_params(args.params)


def _netlist(name):
    path = Path(name)
    if not path.is_file():
        raise WellError(f"{path}: no such netlist")
    return path.read_text()


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m arledsizer.well", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    printing = commands.add_parser("network", help="print the network of a GDS or a layout parameter file")
    inserting = commands.add_parser("insert", help="add the network to an extracted netlist")
    inserting.add_argument("extracted")
    inserting.add_argument("--out", required=True)
    checking = commands.add_parser("check", help="refuse a judged netlist that lacks body resistors or "
                                                 "island junctions")
    checking.add_argument("judged")
    for command in (printing, inserting, checking):
        command.add_argument("--gds", help="the drawn block")
        command.add_argument("--params", help="the layout parameter file, in place of a GDS")
        command.add_argument("--cell", default="envdet", help="the block in the GDS and the netlist")
    for command in (printing, inserting):
        command.add_argument("--per-finger", action="store_true", help="one body node a finger")
    for command in (inserting, checking):
        command.add_argument("--no-islands", action="store_true", help="leave out the ladder's island junctions, "
                             "for a netlist without the ladder")
    args = parser.parse_args(argv)
    try:
        drawn = _drawn(args)
        if args.command == "network":
            elements = network(drawn, per_finger=args.per_finger).elements + island_elements(drawn.islands)
            print(table(Network(elements)))
        elif args.command == "insert":
            text, moved, added = insert(_netlist(args.extracted), drawn, args.extracted, cell=args.cell,
                                        per_finger=args.per_finger, islands=not args.no_islands)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            nodes = moved if args.per_finger else len(drawn.devices)
            print(f"well: {moved} nfet bodies moved onto {nodes} body nodes, {added} elements added, "
                  f"written to {args.out}")
        else:
            if args.no_islands:
                drawn.islands = []
            count = check(_netlist(args.judged), drawn, args.judged, args.cell)
            print(f"well: {args.judged} holds {count} body resistors for {len(drawn.devices)} devices and "
                  f"{len(drawn.islands)} island junctions")
    except (WellError, params.ParamsError) as problem:
        print(f"well: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
