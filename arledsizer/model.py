import math
from dataclasses import dataclass

import numpy as np

from . import kit, tables, well

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LOW_HZ = 1e-3
HIGH_HZ = 1e4
NOISE_BAND = (0.1, 1e4)
GROUNDS = ("0", "vss", "vcm", "vdd")


class ModelError(Exception):
    """Refused input or a point the model cannot solve: the message names it."""


@dataclass
class Point:
    flavour: str = "nfet_01v8_lvt"
    stages: int = 3
    width: float = 60.0
    length: float = 0.35
    fingers: int = 12
    cc: float = kit.mim(11, 11)
    ch: float = kit.mim(11, 11)
    cload: float = 0.4e-12
    vdd: float = 0.4
    vbulk: float = 0.164
    # ohms from the bulk source to vbulk; None holds vbulk at every frequency
    tap: float = None
    tap_cap: float = 10e-15
    corner: str = "tt"
    temperature: float = 27.0
    carrier: float = 109e6
    # kit instances a device: 1 as the schematic draws it, one a finger as magic extracts it
    instances: int = 1
    # ngspice's gmin across each junction of every instance; signoff's benches set 1e-15
    gmin: float = kit.GMIN

    def sizes(self):
        """The point as a layout parameter file gives it."""
        cc, ch = kit.mim_side(self.cc), kit.mim_side(self.ch)
        return {"flavour": self.flavour, "stages": float(self.stages), "w": self.width, "l": self.length,
                "fingers": float(self.fingers), "cc_w": cc, "cc_l": cc, "ch_w": ch, "ch_l": ch, "stage": {}}

    def check(self):
        kit.check_flavour(self.flavour)
        for name in ("width", "length", "cc", "ch", "vdd", "carrier"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)} must be positive")
        if not (isinstance(self.stages, int) and 1 <= self.stages <= 8):
            raise ModelError(f"stages = {self.stages} must be a whole number from 1 to 8")
        if not (isinstance(self.fingers, int) and self.fingers >= 1):
            raise ModelError(f"fingers = {self.fingers} must be a whole number of at least 1")
        if self.cload < 0 or self.tap is not None and self.tap <= 0:
            raise ModelError("cload must not be negative and tap must be positive")
        kit.check_size(self.flavour, self.length, self.width / self.fingers)


@dataclass
class Prediction:
    point: Point
    nodes: dict
    vbulk: float
    pwell_current: float
    rin: float
    cin: float
    bandwidth: dict
    zout: dict
    noise: float
    ktc: float
    ked: float
    ked_single: dict
    swing: float
    node_capacitance: float = 0.0
    iterations: int = 0

    @property
    def bw(self):
        return lowest(self.bandwidth)


def lowest(values):
    """The least of a mapping's values, with its key."""
    key = min(values, key=lambda name: values[name])
    return values[key]


def crossing(frequencies, magnitudes, target):
    """First frequency where a magnitude falls through a target, interpolated in log f and dB;
    inf where it never does."""
    frequencies, magnitudes = np.asarray(frequencies, dtype=float), np.asarray(magnitudes, dtype=float)
    falls = np.nonzero((magnitudes[:-1] > target) & (magnitudes[1:] <= target))[0]
    if not len(falls):
        return math.inf
    k = falls[0] + 1
    high, low = 20 * np.log10(magnitudes[k - 1]), 20 * np.log10(magnitudes[k])
    aim = 20 * np.log10(target)
    share = (high - aim) / (high - low) if high != low else 0.0
    return float(10 ** (np.log10(frequencies[k - 1]) + share * (np.log10(frequencies[k]) - np.log10(frequencies[k - 1]))))


def kt_over_c(capacitance, temperature=27.0):
    """rms volts of kT/C."""
    return math.sqrt(BOLTZMANN * (temperature + KELVIN) / capacitance)


def body_resistance(flavour):
    """BSIM4's body network (rbodymod 1) seen from the channel: rbpb parallel to rbpd + rbdb and
    rbps + rbsb."""
    r = kit.body_network(flavour)
    return 1 / (1 / r["rbpb"] + 1 / (r["rbpd"] + r["rbdb"]) + 1 / (r["rbps"] + r["rbsb"]))


class Detector:
    """The 2N-stage chain, its p-well and deep n-well network and the tap that feeds vbulk."""

    def __init__(self, point, table, network=None, drawn=None, wires=None):
        point.check()
        if table.flavour != point.flavour:
            raise ModelError(f"the table holds {table.flavour}, the point is {point.flavour}")
        self.point = point
        self.unit = table.unit(point.corner, point.temperature, point.length, point.width / point.fingers)
        self.junction = table.junction(point.corner, point.temperature)
        self.drawn = drawn or well.from_sizes(point.sizes())
        self.network = network if network is not None else well.network(self.drawn)
        # the units carry their share of the strips of a device of the table's finger count
        drawn = kit.junctions(point.width, point.fingers)
        shared = [point.fingers * value for value in tables.share(point.width / point.fingers, table.fingers)]
        area_d, area_s, edge_d, edge_s = (a - b for a, b in zip(drawn, shared))
        self.strips = {"d": (area_d, edge_d), "s": (area_s, edge_s)}
        self.rbody = body_resistance(point.flavour) / point.instances
        # ngspice puts gmin across each junction of every instance; the table's units carry the default each
        self.gmin = point.instances * point.gmin - point.fingers * kit.GMIN

        count = point.stages
        self.devices = []
        for device in self.drawn.devices:
            polarity = device.name.split("_")[1][:2]
            drain, source = device.nets if polarity == "up" else device.nets[::-1]
            self.devices.append((device.name, drain, source))
        # wire resistance a net (ohms) between its capacitor plates or port and its device terminals;
        # it carries the carrier, so it splits each net at the carrier and at baseband, not at dc
        self.wires = dict(wires or {})
        self.plate = {net: f"{net}_plate" if net in self.wires else net for net in
                      [net for _, d, s in self.devices for net in (d, s)] + ["rf", "outp", "outn"]}
        self.terminal = {net: net for net in self.plate}
        unknown = set(self.wires) - set(self.plate)
        if unknown:
            raise ModelError(f"wire resistance on {sorted(unknown)[0]}, which is no net of the chain")
        if "vcm" in self.wires:
            self.terminal["vcm"] = "vcm_wire"
            self.plate["vcm"] = "vcm"
        extra = []
        for net, ohms in sorted(self.wires.items()):
            ends = ("vcm", "vcm_wire") if net == "vcm" else (self.plate[net], net)
            extra.append(well.Element(f"Rwire_{net}", "R", ends, ohms, "wiring"))
        self.network = well.Network(self.network.elements + extra)
        self.caps = []
        for polarity in ("up", "dn"):
            for stage in range(1, count + 1):
                left, right = well.chain_nets(polarity, stage, count)
                self.caps.append((f"cc_{polarity}{stage}", self.plate[left[1]], self.plate["rf"], point.cc))
                self.caps.append((f"ch_{polarity}{stage}", self.plate[right[1]], "vss", point.ch))
        self.caps += [("cload_p", self.plate["outp"], "0", point.cload),
                      ("cload_n", self.plate["outn"], "0", point.cload)]

        chain = []
        for _, drain, source in self.devices:
            for net in (drain, source):
                if net not in GROUNDS and net not in chain:
                    chain.append(net)
        self.chain = chain
        self.held = point.tap is None
        self.dc_nodes = chain + ([] if self.held else ["vbulk"])
        nodes = list(chain)
        for name, _, _ in self.devices:
            nodes.append(f"bi_{name}")
        for element in self.network.elements:
            for net in element.nodes:
                if net not in nodes and net not in GROUNDS and net not in ("vbulk", "rf"):
                    nodes.append(net)

        if not self.held:
            nodes.append("vbulk")
        self.nodes = nodes
        self.index = {net: k for k, net in enumerate(nodes)}

    def _junction(self, forward, side):
        found = self.junction.evaluate(forward, *self.strips[side])
        found["i"] = found["i"] + self.gmin * np.asarray(forward)
        found["g"] = found["g"] + self.gmin
        return found

    # dc

    def _device_currents(self, volts, vbulk):
        """Terminal currents (into d, s, body) and their Jacobian entries for every device."""
        point = self.point
        drain = np.array([volts.get(d, 0.0) for _, d, _ in self.devices])
        source = np.array([volts.get(s, 0.0) for _, _, s in self.devices])
        v, u = drain - source, vbulk - source
        unit = self.unit.evaluate(v, u)
        n = point.fingers
        i_d, i_b = n * unit["i_d"], n * unit["i_b"]
        # d(current)/d(Vd, Vs, Vb)
        jac = {"d": np.stack([n * unit["g_dd"], -n * (unit["g_dd"] + unit["g_db"]), n * unit["g_db"]]),
               "b": np.stack([n * unit["g_bd"], -n * (unit["g_bd"] + unit["g_bb"]), n * unit["g_bb"]])}
        jd = self._junction(vbulk - drain, "d")
        js = self._junction(vbulk - source, "s")
        i_b = i_b + jd["i"] + js["i"]
        i_d = i_d - jd["i"]
        jac["d"] = jac["d"] + np.stack([jd["g"], np.zeros_like(v), -jd["g"]])
        jac["b"] = jac["b"] + np.stack([-jd["g"], -js["g"], jd["g"] + js["g"]])
        i_s = -(i_d + i_b)
        jac["s"] = -(jac["d"] + jac["b"])
        return {"d": i_d, "s": i_s, "b": i_b}, jac, (v, u)

    def _dc_system(self, x):
        """KCL residual and Jacobian of the dc nodes, and the dc node index."""
        point = self.point
        where = {net: k for k, net in enumerate(self.dc_nodes)}
        volts = dict(zip(self.dc_nodes, x))
        vbulk = point.vbulk if self.held else x[-1]
        currents, jac, _ = self._device_currents(volts, vbulk)
        residual = np.zeros(len(where))
        matrix = np.zeros((len(where), len(where)))
        for k, (_, drain, source) in enumerate(self.devices):
            terminals = {"d": drain, "s": source, "b": "vbulk"}
            for role, net in terminals.items():
                if net not in where:
                    continue
                residual[where[net]] += currents[role][k]
                for column, other in enumerate(("d", "s", "b")):
                    if terminals[other] in where:
                        matrix[where[net], where[terminals[other]]] += jac[role][column, k]
        if not self.held:
            residual[-1] += (x[-1] - point.vbulk) / point.tap
            matrix[-1, -1] += 1 / point.tap
        return residual, matrix, where

    def operating_point(self, iterations=100):
        point = self.point
        x = np.zeros(len(self.dc_nodes))
        if not self.held:
            x[-1] = point.vbulk
        for count in range(1, iterations + 1):
            residual, matrix, _ = self._dc_system(x)
            try:
                step = np.linalg.solve(matrix, -residual)
            except np.linalg.LinAlgError:
                raise ModelError("the dc network is singular")
            largest = np.max(np.abs(step))
            if largest > 0.02:
                step *= 0.02 / largest
            x = x + step
            if largest < 1e-9:
                break
        else:
            raise ModelError(f"the operating point did not converge in {iterations} iterations")
        volts = dict(zip(self.dc_nodes, x))
        vbulk = point.vbulk if self.held else x[-1]
        _, _, (v, u) = self._device_currents(volts, vbulk)
        if not self.unit.inside(v, u):
            raise ModelError(f"the operating point leaves the table: diode {1e3 * v.min():.0f} to {1e3 * v.max():.0f} mV, "
                             f"body above source {1e3 * u.min():.0f} to {1e3 * u.max():.0f} mV")
        self.op = (volts, vbulk, count)
        self.op_vector = x
        return volts, vbulk, count

    # small signal

    def matrices(self):
        """G and C over the small-signal nodes, and the columns of rf."""
        volts, vbulk, _ = self.op
        size = len(self.nodes)
        g, c = np.zeros((size + 1, size + 1)), np.zeros((size + 1, size + 1))
        rf = size
        index = dict(self.index, rf=rf)

        def stamp(matrix, a, b, value):
            for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if x in index and y in index:
                    matrix[index[x], index[y]] += sign * value

        n = self.point.fingers
        drain = np.array([volts.get(d, 0.0) for _, d, _ in self.devices])
        source = np.array([volts.get(s, 0.0) for _, _, s in self.devices])
        unit = self.unit.evaluate(drain - source, vbulk - source)
        jd = self._junction(vbulk - drain, "d")
        js = self._junction(vbulk - source, "s")
        for k, (name, d, s) in enumerate(self.devices):
            body = f"bi_{name}"
            d, s = self.terminal[d], self.terminal[s]
            for matrix, kind in ((g, "g"), (c, "c")):
                block = n * np.array([[unit[f"{kind}_dd"][k], unit[f"{kind}_db"][k]],
                                      [unit[f"{kind}_bd"][k], unit[f"{kind}_bb"][k]]])
                full = np.zeros((3, 3))
                full[np.ix_([0, 2], [0, 2])] = block
                full[1, [0, 2]] = -block.sum(axis=0)
                full[[0, 2], 1] = -block.sum(axis=1)
                full[1, 1] = block.sum()
                nets = (d, s, body)
                for a in range(3):
                    for b in range(3):
                        if nets[a] in index and nets[b] in index:
                            matrix[index[nets[a]], index[nets[b]]] += full[a, b]
                stamp(matrix, body, d, (jd["g"] if kind == "g" else jd["c"])[k])
                stamp(matrix, body, s, (js["g"] if kind == "g" else js["c"])[k])
            stamp(g, body, f"pw_{name}", 1 / self.rbody)
        for element in self.network.elements:
            a, b = element.nodes
            if element.kind == "R":
                stamp(g, a, b, 1 / element.value)
            else:
                stamp(c, a, b, element.value)
        for _, a, b, value in self.caps:
            stamp(c, a, b, value)
        if not self.held:
            stamp(g, "vbulk", "0", 1 / self.point.tap)
            stamp(c, "vbulk", "0", self.point.tap_cap)
        return g, c

    def carrier(self):
        """Node phasors for 1 V on rf, and the input admittance."""
        g, c = self.matrices()
        omega = 2 * math.pi * self.point.carrier
        y = g + 1j * omega * c
        size = len(self.nodes)
        phasors = np.linalg.solve(y[:size, :size], -y[:size, size])
        current = y[size, size] + y[size, :size] @ phasors
        return phasors, current

    def impedance(self, frequencies, g=None, c=None):
        """Z from outp and outn to every node, rf grounded: array [frequency, node, port]."""
        if g is None:
            g, c = self.matrices()
        size = len(self.nodes)
        g, c = g[:size, :size], c[:size, :size]
        ports = np.zeros((size, 2))
        ports[self.index[self.plate["outp"]], 0] = 1
        ports[self.index[self.plate["outn"]], 1] = 1
        omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
        y = g[None] + 1j * omega[:, None, None] * c[None]
        return np.linalg.solve(y, np.broadcast_to(ports, (len(omega), size, 2)))

    def bandwidths(self, g, c, per_decade=10, fine=64):
        """The -3 dB frequency of each output: a coarse sweep, then a fine one between the two
        sweep points around each crossing."""
        frequencies = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ),
                                  int(per_decade * math.log10(HIGH_HZ / LOW_HZ)) + 1)
        z = self.impedance(frequencies, g, c)
        found, low = {}, {}
        for port, net in enumerate(("outp", "outn")):
            node = self.index[self.plate[net]]
            magnitude = np.abs(z[:, node, port])
            low[net] = magnitude[0]
            target = magnitude[0] / math.sqrt(2)
            f = crossing(frequencies, magnitude, target)
            if math.isfinite(f):
                k = int(np.searchsorted(frequencies, f))
                local = np.logspace(math.log10(frequencies[k - 1]), math.log10(frequencies[k]), fine)
                f = crossing(local, np.abs(self.impedance(local, g, c)[:, node, port]), target)
            found[net] = f
        return found, low

    def noise(self, g, c, per_decade=40):
        """rms differential output noise from 4kT Re(Z) over the band, and kT/C at the outputs."""
        low, high = NOISE_BAND
        frequencies = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
        z = self.impedance(frequencies, g, c)
        p, n = self.index[self.plate["outp"]], self.index[self.plate["outn"]]
        zdiff = z[:, p, 0] - z[:, n, 0] - z[:, p, 1] + z[:, n, 1]
        kt = BOLTZMANN * (self.point.temperature + KELVIN)
        density = 4 * kt * zdiff.real
        total = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies)))
        held = self._fast_groups()
        size = len(self.nodes)
        merge = np.zeros((size, max(held) + 1))
        merge[np.arange(size), held] = 1
        merge = merge[:, 1:]
        inverse = np.linalg.inv(merge.T @ c[:size, :size] @ merge)
        p, n = held[self.index[self.plate["outp"]]] - 1, held[self.index[self.plate["outn"]]] - 1
        spread = inverse[p, p] - inverse[p, n] - inverse[n, p] + inverse[n, n]
        return math.sqrt(total), math.sqrt(kt * spread)

    def _fast_groups(self):
        """Group of every node with the well network's and the body network's resistors shorted,
        which are fast against the band; group 0 is ground."""
        parent = list(range(len(self.nodes) + 1))
        ground = len(self.nodes)

        def find(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        def node(net):
            return self.index.get(net, ground)

        links = [(f"bi_{name}", f"pw_{name}") for name, _, _ in self.devices]
        links += [element.nodes for element in self.network.elements if element.kind == "R"]
        for a, b in links:
            parent[find(node(a))] = find(node(b))
        roots, groups = {find(ground): 0}, []
        for k in range(len(self.nodes)):
            groups.append(roots.setdefault(find(k), len(roots)))
        return groups

    def ked(self, phasors):
        """Second-order dc shift of every node for 1 V peak on rf: each device's curvature times its
        carrier swing, carried through the dc network."""
        volts, vbulk, _ = self.op
        n = self.point.fingers
        def value(net):
            net = self.terminal[net]
            return 0.0 if net in GROUNDS else (1.0 if net == "rf" else phasors[self.index[net]])

        vd = np.array([value(d) for _, d, _ in self.devices])
        vs = np.array([value(s) for _, _, s in self.devices])
        vb = np.array([phasors[self.index[f"bi_{name}"]] for name, _, _ in self.devices])
        drain = np.array([volts.get(d, 0.0) for _, d, _ in self.devices])
        source = np.array([volts.get(s, 0.0) for _, _, s in self.devices])
        unit = self.unit.evaluate(drain - source, vbulk - source)
        x = np.stack([vd - vs, vb - vs])

        def rectified(prefix):
            h = np.array([[unit[f"{prefix}d_v"], unit[f"{prefix}d_u"]], [unit[f"{prefix}b_v"], unit[f"{prefix}b_u"]]])
            h = (h + h.transpose(1, 0, 2)) / 2
            return 0.25 * np.real(np.einsum("ik,ijk,jk->k", np.conj(x), h, x))

        delta_d = n * rectified("g_d")
        delta_b = n * rectified("g_b")
        jd = self._junction(vbulk - drain, "d")
        js = self._junction(vbulk - source, "s")
        shift_d = 0.25 * jd["g_v"] * np.abs(vb - vd) ** 2
        shift_s = 0.25 * js["g_v"] * np.abs(vb - vs) ** 2
        into = {"d": delta_d - shift_d, "b": delta_b + shift_d + shift_s}
        into["s"] = -(delta_d + delta_b) - shift_s
        _, matrix, where = self._dc_system(self.op_vector)
        forcing = np.zeros(len(where))
        for k, (_, d, s) in enumerate(self.devices):
            for role, net in (("d", d), ("s", s), ("b", "vbulk")):
                if net in where:
                    forcing[where[net]] += into[role][k]
        shift = np.linalg.solve(matrix, -forcing)
        return {net: shift[k] for net, k in where.items()}

    def node_capacitance(self):
        """Capacitance of a middle node at its operating point: one device's source and the next
        one's drain, with their junctions, everything else held."""
        volts, vbulk, _ = self.op
        name, d, s = next(device for device in self.devices if device[2].startswith("a") or device[1].startswith("c"))
        mid = s if s.startswith("a") else d
        unit = self.unit.evaluate(0.0, vbulk - volts.get(mid, 0.0))
        n = self.point.fingers
        block = n * np.array([[unit["c_dd"][0], unit["c_db"][0]], [unit["c_bd"][0], unit["c_bb"][0]]])
        drain_side = block[0, 0]
        source_side = block.sum()
        jd = self._junction(vbulk - volts.get(mid, 0.0), "d")["c"]
        js = self._junction(vbulk - volts.get(mid, 0.0), "s")["c"]
        return float(drain_side + source_side + jd + js)

    def predict(self):
        try:
            return self._predict()
        except np.linalg.LinAlgError:
            raise ModelError("the small-signal network is singular")

    def _predict(self):
        point = self.point
        volts, vbulk, count = self.operating_point()
        g, c = self.matrices()
        omega = 2 * math.pi * point.carrier
        phasors, current = self.carrier()
        bandwidth, low = self.bandwidths(g, c)
        noise, ktc = self.noise(g, c)
        shift = self.ked(phasors)
        currents, _, _ = self._device_currents(volts, vbulk)
        pwell = float(np.sum(currents["b"]))
        swing = abs(phasors[self.index["vbulk"]]) if not self.held else 0.0
        return Prediction(point=point, nodes=volts, vbulk=vbulk, pwell_current=pwell,
                          rin=1 / current.real, cin=current.imag / omega, bandwidth=bandwidth, zout=low,
                          noise=noise, ktc=ktc, ked=shift["outp"] - shift["outn"],
                          ked_single={"outp": shift["outp"], "outn": shift["outn"]}, swing=swing,
                          node_capacitance=self.node_capacitance(), iterations=count)


def predict(point, table, network=None, drawn=None):
    return Detector(point, table, network, drawn).predict()
