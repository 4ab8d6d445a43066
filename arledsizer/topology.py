"""The chain's devices and nets, its capacitors and the nodes of its networks."""

import numpy as np

from . import well

GROUNDS = ("0", "vss", "vcm", "vdd")


class ModelError(Exception):
    """Refused input or a point the model cannot solve: the message names it."""


class Topology:
    """Nets of the 2N-stage chain with its well network, its wires, Cc, Ch and the loads.

    The dc nodes are the chain's own nets, and vbulk where a tap feeds it. The small-signal nodes
    add every body, the well network's nodes and the wires' plate nodes; rf is the drive and
    stays out of them.
    """

    def __init__(self, sizes, conditions, drawn, network, wires=None):
        self.names, self.drains, self.sources = [], [], []
        for device in drawn.devices:
            polarity = device.name.split("_")[1][:2]
            drain, source = device.nets if polarity == "up" else device.nets[::-1]
            self.names.append(device.name)
            self.drains.append(drain)
            self.sources.append(source)
        self.devices = list(zip(self.names, self.drains, self.sources))

        # wire resistance a net (ohms) between its capacitor plates or port and its device terminals;
        # it carries the carrier, so it splits each net at the carrier and at baseband, not at dc
        self.wires = dict(wires or {})
        self.plate = {net: f"{net}_plate" if net in self.wires else net
                      for net in self.drains + self.sources + ["rf", "outp", "outn"]}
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
        self.network = well.Network(network.elements + extra, network.plates)

        self.capacitors = []
        for polarity in ("up", "dn"):
            for stage in range(1, sizes.stages + 1):
                left, right = well.chain_nets(polarity, stage, sizes.stages)
                self.capacitors.append((f"cc_{polarity}{stage}", self.plate[left[1]], self.plate["rf"], sizes.cc))
                self.capacitors.append((f"ch_{polarity}{stage}", self.plate[right[1]],
                                        network.plates.get(right[1], "vss"), sizes.ch))
        self.capacitors += [("cload_p", self.plate["outp"], "0", conditions.cload),
                            ("cload_n", self.plate["outn"], "0", conditions.cload)]

        # dc nodes
        self.chain = []
        for net in (net for pair in zip(self.drains, self.sources) for net in pair):
            if net not in GROUNDS and net not in self.chain:
                self.chain.append(net)
        self.held = conditions.tap is None
        self.dc_nodes = self.chain + ([] if self.held else ["vbulk"])
        where = {net: k for k, net in enumerate(self.dc_nodes)}
        # grounds read the zero appended after the dc vector
        self.drain_at = np.array([where.get(net, len(self.dc_nodes)) for net in self.drains])
        self.source_at = np.array([where.get(net, len(self.dc_nodes)) for net in self.sources])

        # small-signal nodes
        nodes = list(self.chain) + [f"bi_{name}" for name in self.names]
        for element in self.network.elements:
            for net in element.nodes:
                if net not in nodes and net not in GROUNDS and net not in ("vbulk", "rf"):
                    nodes.append(net)
        if not self.held:
            nodes.append("vbulk")
        self.nodes = nodes
        self.index = {net: k for k, net in enumerate(nodes)}

    def terminals(self, x):
        """Drain and source voltages of every device from a dc vector."""
        padded = np.append(x, 0.0)
        return padded[self.drain_at], padded[self.source_at]

    def volts(self, x):
        return dict(zip(self.dc_nodes, x))
