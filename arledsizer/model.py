import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import branches, drive, kit, params, well
from .assembly import Assembly
from .topology import ModelError, Topology

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LOW_HZ = 1e-3
HIGH_HZ = 1e4
NOISE_BAND = (0.1, 1e4)


@dataclass(frozen=True)
class Sizes:
    """The detector as drawn; the defaults are layout/envdet_params.tcl's (tests/test_drawn.py)."""
    flavour: str = "nfet_01v8_lvt"
    stages: int = 3
    width: float = 90.0
    length: float = 0.35
    fingers: int = 18
    cc: float = kit.mim(9, 9)
    ch: float = kit.mim(9, 9)

    @classmethod
    def from_params(cls, path=params.DRAWN):
        found = params.detector(path)
        if found["stage"]:
            raise ModelError(f"{path}: stages of their own sizes are not modelled")
        return cls(flavour=found["flavour"], stages=int(found["stages"]), width=found["w"], length=found["l"],
                   fingers=int(found["fingers"]), cc=kit.mim(found["cc_w"], found["cc_l"]),
                   ch=kit.mim(found["ch_w"], found["ch_l"]))

    def layout(self):
        """The sizes as a layout parameter file gives them."""
        cc, ch = kit.mim_side(self.cc), kit.mim_side(self.ch)
        return {"flavour": self.flavour, "stages": float(self.stages), "w": self.width, "l": self.length,
                "fingers": float(self.fingers), "cc_w": cc, "cc_l": cc, "ch_w": ch, "ch_l": ch, "stage": {}}

    def check(self):
        kit.check_flavour(self.flavour)
        for name in ("width", "length", "cc", "ch"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)} must be positive")
        if not (isinstance(self.stages, int) and 1 <= self.stages <= 8):
            raise ModelError(f"stages = {self.stages} must be a whole number from 1 to 8")
        if not (isinstance(self.fingers, int) and self.fingers >= 1):
            raise ModelError(f"fingers = {self.fingers} must be a whole number of at least 1")
        kit.check_size(self.flavour, self.length, self.width / self.fingers)


@dataclass(frozen=True)
class Conditions:
    """The bench around the detector."""
    corner: str = "tt"
    temperature: float = 27.0
    vdd: float = 0.4
    vbulk: float = 0.164
    # ohms from the bulk source to vbulk; None holds vbulk at every frequency
    tap: float = None
    tap_cap: float = 10e-15
    # admittance (S) of the bulk ladder's output at the carrier, in place of the tap's 1/tap + jw tap_cap
    # there; baseband keeps the tap
    feed: complex = None
    carrier: float = 109e6
    cload: float = 0.4e-12
    # kit instances a device: 1 as the schematic draws it, one a finger as magic extracts it
    instances: int = 1
    # ngspice's gmin across each junction of every instance; signoff's benches set 1e-15
    gmin: float = kit.GMIN
    # the carrier's peak on rf for the branch gains (V); None takes the port power through this
    # point's own A_V, where a block's bench takes tt's for every corner
    peak: float = None
    power: float = drive.POWER_DBM
    q: float = drive.COIL_Q

    def check(self):
        for name in ("vdd", "carrier", "q"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)} must be positive")
        if self.peak is not None and not self.peak > 0:
            raise ModelError(f"peak = {self.peak} must be positive")
        if self.cload < 0 or self.tap is not None and self.tap <= 0:
            raise ModelError("cload must not be negative and tap must be positive")
        if self.feed is not None and (self.tap is None or not self.feed.real >= 0):
            raise ModelError("a ladder's feed admittance needs a tap and must not be active")


@dataclass(frozen=True)
class Point:
    sizes: Sizes = field(default_factory=Sizes)
    conditions: Conditions = field(default_factory=Conditions)

    def at(self, **changes):
        return replace(self, conditions=replace(self.conditions, **changes))

    def sized(self, **changes):
        return replace(self, sizes=replace(self.sizes, **changes))

    def check(self):
        self.sizes.check()
        self.conditions.check()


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
    # A_V at the port, and the branch gains at the peak that they were taken at
    av: float
    branches: branches.Branches
    swing: float
    node_capacitance: float = 0.0
    iterations: int = 0

    @property
    def lower_bandwidth(self):
        return lowest(self.bandwidth)

    @property
    def ked(self):
        return self.branches.ked

    @property
    def ratio(self):
        return self.branches.ratio

    @property
    def objective(self):
        return drive.objective(self.av, self.ked, self.noise)


def lowest(values):
    """The least of a mapping's values."""
    return min(values.values())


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


class Detector:
    """The analyses of one point: operating point, carrier admittance, output impedance, noise and the
    branch gains."""

    def __init__(self, point, table, network=None, drawn=None, wires=None):
        point.check()
        sizes, conditions = point.sizes, point.conditions
        if table.flavour != sizes.flavour:
            raise ModelError(f"the table holds {table.flavour}, the point is {sizes.flavour}")
        self.point = point
        drawn = drawn or well.from_sizes(sizes.layout())
        network = network if network is not None else well.network(drawn)
        self.topology = Topology(sizes, conditions, drawn, network, wires)
        self.assembly = Assembly(self.topology, sizes, conditions, table)
        self.op = None

    # dc

    def operating_point(self, iterations=100, start=None):
        """Node voltages, vbulk and the Newton iterations taken; start is a solution of the same
        network at a nearby bias."""
        topology, assembly = self.topology, self.assembly
        x = np.zeros(len(topology.dc_nodes)) if start is None else np.array(start, dtype=float)
        if len(x) != len(topology.dc_nodes):
            raise ModelError(f"a start of {len(x)} nodes for a network of {len(topology.dc_nodes)}")
        if not topology.held:
            x[-1] = self.point.conditions.vbulk
        for count in range(1, iterations + 1):
            residual, matrix, _ = assembly.dc_system(x)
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
        _, _, (v, u) = assembly.device_currents(x)
        if not assembly.unit.inside(v, u):
            raise ModelError(f"the operating point leaves the table: diode {1e3 * v.min():.0f} to {1e3 * v.max():.0f} mV, "
                             f"body above source {1e3 * u.min():.0f} to {1e3 * u.max():.0f} mV")
        self.op = x
        return topology.volts(x), assembly.vbulk(x), count

    def pwell_current(self):
        """Current into the p-well from every device at the operating point."""
        if self.op is None:
            self.operating_point()
        currents, _, _ = self.assembly.device_currents(self.op)
        return float(np.sum(currents["b"]))

    def matrices(self):
        return self.assembly.matrices(self.op)

    # small signal

    def carrier(self, g, c):
        """Node phasors for 1 V on rf, and the input admittance."""
        conditions = self.point.conditions
        omega = 2 * math.pi * conditions.carrier
        y = g + 1j * omega * c
        if conditions.feed is not None:
            k = self.topology.index["vbulk"]
            y[k, k] += conditions.feed - (1 / conditions.tap + 1j * omega * conditions.tap_cap)
        size = len(self.topology.nodes)
        phasors = np.linalg.solve(y[:size, :size], -y[:size, size])
        current = y[size, size] + y[size, :size] @ phasors
        return phasors, current

    def impedance(self, frequencies, g, c):
        """Z from outp and outn to every node, rf grounded: array [frequency, node, port]."""
        topology = self.topology
        size = len(topology.nodes)
        g, c = g[:size, :size], c[:size, :size]
        ports = np.zeros((size, 2))
        ports[topology.index[topology.plate["outp"]], 0] = 1
        ports[topology.index[topology.plate["outn"]], 1] = 1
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
            node = self.topology.index[self.topology.plate[net]]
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
        topology = self.topology
        low, high = NOISE_BAND
        frequencies = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
        z = self.impedance(frequencies, g, c)
        p, n = topology.index[topology.plate["outp"]], topology.index[topology.plate["outn"]]
        zdiff = z[:, p, 0] - z[:, n, 0] - z[:, p, 1] + z[:, n, 1]
        kt = BOLTZMANN * (self.point.conditions.temperature + KELVIN)
        density = 4 * kt * zdiff.real
        total = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies)))
        held = self.fast_groups()
        size = len(topology.nodes)
        merge = np.zeros((size, max(held) + 1))
        merge[np.arange(size), held] = 1
        merge = merge[:, 1:]
        inverse = np.linalg.inv(merge.T @ c[:size, :size] @ merge)
        p, n = held[p] - 1, held[n] - 1
        spread = inverse[p, p] - inverse[p, n] - inverse[n, p] + inverse[n, n]
        return math.sqrt(total), math.sqrt(kt * spread)

    def fast_groups(self):
        """Group of every node with the well network's and the body network's resistors shorted,
        which are fast against the band; group 0 is ground."""
        topology = self.topology
        parent = list(range(len(topology.nodes) + 1))
        ground = len(topology.nodes)

        def find(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        def node(net):
            return topology.index.get(net, ground)

        links = [(f"bi_{name}", f"pw_{name}") for name in topology.names]
        links += [element.nodes for element in topology.network.elements if element.kind == "R"]
        for a, b in links:
            parent[find(node(a))] = find(node(b))
        roots, groups = {find(ground): 0}, []
        for k in range(len(topology.nodes)):
            groups.append(roots.setdefault(find(k), len(roots)))
        return groups

    def node_capacitance(self):
        """Capacitance of a middle node at its operating point: one device's source and the next
        one's drain, with their junctions, everything else held."""
        topology, assembly = self.topology, self.assembly
        volts, vbulk = topology.volts(self.op), assembly.vbulk(self.op)
        name, d, s = next(device for device in topology.devices if device[2].startswith("a") or device[1].startswith("c"))
        mid = s if s.startswith("a") else d
        unit = assembly.unit.evaluate(0.0, vbulk - volts.get(mid, 0.0))
        n = self.point.sizes.fingers
        block = n * np.array([[unit["c_dd"][0], unit["c_db"][0]], [unit["c_bd"][0], unit["c_bb"][0]]])
        drain_side = block[0, 0]
        source_side = block.sum()
        jd = assembly.junction(vbulk - volts.get(mid, 0.0), "d")["c"]
        js = assembly.junction(vbulk - volts.get(mid, 0.0), "s")["c"]
        return float(drain_side + source_side + jd + js)

    def predict(self):
        try:
            return self._predict()
        except np.linalg.LinAlgError:
            raise ModelError("the small-signal network is singular")

    def _predict(self):
        conditions = self.point.conditions
        volts, vbulk, count = self.operating_point()
        g, c = self.matrices()
        omega = 2 * math.pi * conditions.carrier
        phasors, current = self.carrier(g, c)
        bandwidth, low = self.bandwidths(g, c)
        noise, ktc = self.noise(g, c)
        rin, cin = 1 / current.real, current.imag / omega
        if not rin > 0:
            raise ModelError(f"R_in = {rin:.4g} Ohm at the carrier: the network is active")
        av = drive.passive_gain(rin, cin, conditions.carrier, conditions.q)
        peak = conditions.peak or av * drive.port_peak(conditions.power)
        found = branches.solve(self, peak)
        swing = abs(phasors[self.topology.index["vbulk"]]) if not self.topology.held else 0.0
        return Prediction(point=self.point, nodes=volts, vbulk=vbulk, pwell_current=self.pwell_current(),
                          rin=rin, cin=cin, bandwidth=bandwidth, zout=low, noise=noise, ktc=ktc, av=av,
                          branches=found, swing=swing, node_capacitance=self.node_capacitance(), iterations=count)


def predict(point, table, network=None, drawn=None):
    return Detector(point, table, network, drawn).predict()
