import math
import re

import numpy as np
from dataclasses import replace
from pathlib import Path

from . import kit, model, spice, well

# model against ngspice, relative
TOLERANCE = {"cin": 0.10, "rin": 0.25, "bandwidth": 0.15, "ktc": 0.02, "noise": 0.25, "ked": 0.25}
TAP = 300e6
SUBSTITUTE = 1000
CYCLE_POINTS = (100, 200)
# the rectified shift is a few percent of the carrier and is lost to charge error at default tolerances
TRANSIENT_OPTIONS = ".option reltol=1e-6 abstol=1e-16 chgtol=1e-20 vntol=1e-9"
TRANSIENT_PEAK = 0.005


def within(value, reference, tolerance):
    """True where a model figure lies within a relative tolerance of its reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        return False
    return abs(value / reference - 1) <= tolerance + 1e-12


def netlist(point, network, drawn):
    """The point as subcircuit envdet: the kit's devices with their bodies on the well network."""
    area_d, area_s, edge_d, edge_s = kit.junctions(point.width, point.fingers)
    cc, ch = kit.mim_side(point.cc), kit.mim_side(point.ch)
    lines = [f"* {point.flavour} N = {point.stages}, W = {point.width:g} um in {point.fingers} fingers, "
             f"L = {point.length:g} um, Cc {cc:g} um, Ch {ch:g} um",
             ".subckt envdet rf outp outn vcm vbulk vdd vss"]
    for device in drawn.devices:
        polarity = device.name.split("_")[1][:2]
        drain, source = device.nets if polarity == "up" else device.nets[::-1]
        lines.append(f"x{device.name} {drain} {drain} {source} pw_{device.name} sky130_fd_pr__{point.flavour} "
                     f"l={point.length:g} w={point.width:g} nf={point.fingers} ad={area_d:.6g} as={area_s:.6g} "
                     f"pd={edge_d:.6g} ps={edge_s:.6g} nrd={0.29 / point.width:.6g} nrs={0.29 / point.width:.6g} "
                     f"sa=0 sb=0 sd=0 mult=1 m=1")
    for polarity in ("up", "dn"):
        for stage in range(1, point.stages + 1):
            left, right = well.chain_nets(polarity, stage, point.stages)
            lines.append(f"xcc_{polarity}{stage} {left[1]} rf sky130_fd_pr__cap_mim_m3_1 w={cc:g} l={cc:g} mf=1 m=1")
            lines.append(f"xch_{polarity}{stage} {right[1]} vss sky130_fd_pr__cap_mim_m3_1 w={ch:g} l={ch:g} mf=1 m=1")
    for element in network.elements:
        lines.append(f"{element.name} {element.nodes[0]} {element.nodes[1]} {element.value:.6g}")
    lines.append(".ends envdet")
    return "\n".join(lines) + "\n"


PORTS = ("rf", "outp", "outn", "vcm", "vbulk", "vdd", "vss")


def ports(dut):
    """The ports of subcircuit envdet in a netlist file."""
    for line in Path(dut).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "envdet":
            found = tuple(word for word in words[2:] if "=" not in word)
            if found[:len(PORTS)] != PORTS:
                raise spice.SpiceError(f"{dut}: envdet's ports are {' '.join(found)}, not {' '.join(PORTS)} first")
            return found
    raise spice.SpiceError(f"{dut}: no .subckt envdet")


def _circuit(title, point, dut, source):
    """The block between its supplies, vbulk held or fed through the tap, the loads and the rf source.
    A block with its ladder gets code 0, which an ideal held vbulk overrides."""
    feed = (f"vbias vbulk 0 dc {point.vbulk:g}" if point.tap is None else
            f"vbias tap 0 dc {point.vbulk:g}\nrtap tap vbulk {point.tap:g}\nctap vbulk 0 {point.tap_cap:g}")
    found = ports(dut)
    if len(found) > len(PORTS) and point.tap is not None:
        raise spice.SpiceError(f"{dut}: a block with its ladder is checked with vbulk held, not through a tap")
    codes = " vss" * (len(found) - len(PORTS))
    return f"""{title}
.lib {kit.library()} {point.corner}
.temp {point.temperature:g}
.include {dut}
xdut rf outp outn vcm vbulk vdd vss{codes} envdet
vdd vdd 0 {point.vdd:g}
vss vss 0 0
vcm vcm 0 0
{feed}
vrf rf 0 {source}
cp outp 0 {point.cload:g}
cn outn 0 {point.cload:g}
"""


def bench(point, dut):
    """op, the input admittance at the carrier, Z_out of each output and .noise."""
    return _circuit("prediction check bench", point, dut, "dc 0 ac 0") + f"""iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
.control
set num_threads=1
set numdgt=8
op
echo "figure outp_v $&v(outp)"
echo "figure outn_v $&v(outn)"
echo "figure vbulk_v $&v(vbulk)"
alter @vrf[acmag] = 1
ac lin 1 {point.carrier:g} {point.carrier:g}
let y = -i(vrf) / v(rf)
let rin = 1 / real(y)
let cin = imag(y) / (2 * pi * {point.carrier:g})
echo "figure rin $&rin"
echo "figure cin $&cin"
alter @vrf[acmag] = 0
alter @iop[acmag] = 1
ac dec 40 1m 10k
let target = vdb(outp)[0] - 3.0103
meas ac f3p when vdb(outp) = $&target fall = 1
echo "figure bw_outp $&f3p"
alter @iop[acmag] = 0
alter @ion[acmag] = 1
ac dec 40 1m 10k
let target = vdb(outn)[0] - 3.0103
meas ac f3n when vdb(outn) = $&target fall = 1
echo "figure bw_outn $&f3n"
alter @ion[acmag] = 0
noise v(outp, outn) vrf dec 20 0.1 10k
echo "figure noise $&onoise_total"
.endc
.end
"""


def transient(point, dut, seconds, points):
    """A carrier at a thousandth of its frequency and a fixed peak, for the rectified outputs."""
    frequency = point.carrier / SUBSTITUTE
    step = 1 / frequency / points
    window = 10 / frequency
    return _circuit("prediction check transient", point, dut,
                    f"dc 0 sin(0 {TRANSIENT_PEAK:g} {frequency:g})") + f"""{TRANSIENT_OPTIONS}
.control
set num_threads=1
set numdgt=8
tran {step:g} {seconds:g} 0 {step:g}
let diff = v(outp) - v(outn)
let start = diff[0]
meas tran earlier avg diff from = {0.8 * seconds - window:g} to = {0.8 * seconds:g}
meas tran settled avg diff from = {seconds - window:g} to = {seconds:g}
let ked = (settled - start) / {TRANSIENT_PEAK:g}^2
let ked_earlier = (earlier - start) / {TRANSIENT_PEAK:g}^2
echo "figure ked $&ked"
echo "figure ked_earlier $&ked_earlier"
.endc
.end
"""


def _figures(log, path):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^figure (\w+) (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise spice.SpiceError(f"{path}: {match.group(1)} = '{match.group(2)}' is not a number")
    return found


BENCH_FIGURES = ("outp_v", "outn_v", "vbulk_v", "rin", "cin", "bw_outp", "bw_outn", "noise")


def bench_figures(log, path):
    """The bench's figures from its log; every one must be there and be a number."""
    found = _figures(log, path)
    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise spice.SpiceError(f"{path}: no {missing[0]}")
    return found


def simulate(point, folder, dut):
    folder = Path(folder)
    log = spice.run(bench(point, Path(dut).resolve()), folder, "bench")
    return bench_figures(log, folder / "bench.log")


def simulate_ked(point, folder, dut, seconds):
    """k_ED at the finer of two steps, with its change when the step halves and over the last
    fifth of the run."""
    folder = Path(folder)
    found = []
    for points in CYCLE_POINTS:
        name = f"transient{points}"
        log = spice.run(transient(point, Path(dut).resolve(), seconds, points), folder, name, timeout=3600)
        figures = _figures(log, folder / f"{name}.log")
        if "ked" not in figures or "ked_earlier" not in figures:
            raise spice.SpiceError(f"{folder / name}.log: no ked")
        found.append(figures)
    coarse, fine = found
    return {"ked": fine["ked"], "ked_step": fine["ked"] / coarse["ked"] - 1,
            "ked_settle": fine["ked"] / fine["ked_earlier"] - 1}


def rows(prediction, figures):
    """(figure, model, ngspice, tolerance, held) for one point."""
    out = [("C_in (pF)", prediction.cin * 1e12, figures["cin"] * 1e12, TOLERANCE["cin"]),
           ("R_in (kOhm)", prediction.rin * 1e-3, figures["rin"] * 1e-3, TOLERANCE["rin"]),
           ("bandwidth outp (Hz)", prediction.bandwidth["outp"], figures["bw_outp"], TOLERANCE["bandwidth"]),
           ("bandwidth outn (Hz)", prediction.bandwidth["outn"], figures["bw_outn"], TOLERANCE["bandwidth"]),
           ("noise against kT/C (uV)", prediction.noise * 1e6, prediction.ktc * 1e6, TOLERANCE["ktc"]),
           ("noise against .noise (uV)", prediction.noise * 1e6, figures["noise"] * 1e6, TOLERANCE["noise"])]
    if "ked" in figures:
        out.append(("k_ED (1/V)", prediction.ked, figures["ked"], TOLERANCE["ked"]))
    return [(name, value, reference, tolerance, within(value, reference, tolerance))
            for name, value, reference, tolerance in out]


# the matrix of points

def node_capacitance(point, table):
    """C of a middle node at tt and 164 mV held, the unit of the capacitor multiples."""
    probe = replace(point, corner="tt", temperature=27.0, vbulk=0.164, tap=None)
    detector = model.Detector(probe, table)
    detector.operating_point()
    return detector.node_capacitance()


def points(base, table, corners, biases, multiples, feeds):
    """(label, point) for the schematic netlist at every corner, bias, multiple and feed."""
    unit = node_capacitance(base, table)
    found = []
    for multiple in multiples:
        side = kit.mim_side(multiple * unit)
        for corner in corners:
            for bias in biases:
                for feed in feeds:
                    point = replace(base, corner=corner, vbulk=bias, cc=kit.mim(side, side), ch=kit.mim(side, side),
                                    tap=None if feed == "held" else TAP, vdd=kit.SUPPLY[corner])
                    found.append((f"schematic m{multiple:g} {corner} {1e3 * bias:.0f}mV {feed}", point))
    return found, unit


def wiring(text, network, known=None):
    """The extraction's capacitors between nets, each net's pieces joined, as elements the model
    can carry; the well network's own elements and capacitors within one net are left out. With
    known nets given, every other net (the ladder's) counts as vss."""
    own = {element.name.lower() for element in network.elements}
    summed = {}
    for line in well._logical_lines(text):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Cc" or words[0].lower() in own:
            continue
        a, b = (well._base(word) for word in words[1:3])
        if known is not None:
            a, b = (net if net in known else "vss" for net in (a, b))
        if a == b:
            continue
        try:
            value = spice_number(words[3])
        except ValueError:
            raise spice.SpiceError(f"capacitor {words[0]}: value '{words[3]}' is not a number")
        key = tuple(sorted((a, b)))
        summed[key] = summed.get(key, 0.0) + value
    return [well.Element(f"Cwire_{a}_{b}", "C", (a, b), value, "wiring") for (a, b), value in sorted(summed.items())]


def wire_resistance(text):
    """Ohms a chain net, rf and vcm: the power-weighted resistance of the extraction's wires from
    the net's capacitor plates, and its port where it is one, to its device terminals, each
    terminal drawing an equal share, or for rf from its port to the plates."""
    resistors, terminals, plates, ports = {}, {}, {}, set()
    for line in well._logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports.update(word for word in words[2:] if "=" not in word)
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0] in "Rr" and len(words) >= 4:
            a, b = well._base(words[1]), well._base(words[2])
            if a == b:
                try:
                    resistors.setdefault(a, []).append((words[1], words[2], spice_number(words[3])))
                except ValueError:
                    raise spice.SpiceError(f"resistor {words[0]}: value '{words[3]}' is not a number")
        elif words[0][0] in "Xx":
            model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            nodes = words[1:words.index(model)]
            # the detector's nfets have their bodies on the well network; the ladder's do not
            if model.startswith("sky130_fd_pr__nfet") and len(nodes) == 4 and nodes[3].startswith("pw_"):
                for piece in nodes[:3]:
                    terminals.setdefault(well._base(piece), []).append(piece)
            elif model.startswith("sky130_fd_pr__cap_mim"):
                for piece in nodes:
                    plates.setdefault(well._base(piece), []).append(piece)
    found = {}
    for net, pieces in resistors.items():
        if net == "rf":
            sources, sinks = ["rf"], plates.get("rf", [])
        elif net in terminals and net not in ("vbulk", "vdd", "vss"):
            # magic gives an inner net's bare name to whichever piece holds its label, often a
            # device terminal, so only a port's bare piece is held with the plates
            sources = plates.get(net, []) + ([net] if net in ports else [])
            sinks = terminals[net]
        else:
            continue
        if not sources:
            raise spice.SpiceError(f"net {net}: wires to its devices but neither a capacitor plate nor a port")
        if sinks:
            found[net] = _spread(net, pieces, sources, sinks)
    return found


def _spread(net, resistors, sources, sinks):
    names = sorted({piece for a, b, _ in resistors for piece in (a, b)} | set(sources) | set(sinks))
    index = {name: k for k, name in enumerate(names)}
    laplacian = np.zeros((len(names), len(names)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        conductance = 1 / max(ohms, 1e-6)
        laplacian[[i, j], [i, j]] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance
    # sources joined into one, held at 0 V
    held = sorted({index[name] for name in sources})
    free = [k for k in range(len(names)) if k not in held]
    drawn = np.zeros(len(names))
    for name in sinks:
        drawn[index[name]] += 1 / len(sinks)
    reduced = laplacian[np.ix_(free, free)]
    if free and np.linalg.matrix_rank(reduced) < len(free):
        raise spice.SpiceError(f"net {net}: a piece has no wire to the plates or port")
    volts = np.zeros(len(names))
    if free:
        volts[free] = np.linalg.solve(reduced, -drawn[free])
    return float(-drawn @ volts)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
