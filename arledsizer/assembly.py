"""Device currents, the dc system and the small-signal matrices of a topology at one point."""

import numpy as np

from . import kit, tables


SMALL_SIGNAL = ("g_dd", "g_db", "g_bd", "g_bb", "c_dd", "c_db", "c_bd", "c_bb")
LARGE_SIGNAL = ("i_d", "i_b", "g_dd", "g_db", "g_bd", "g_bb")


def body_resistance(flavour):
    """BSIM4's body network (rbodymod 1) seen from the channel: rbpb parallel to rbpd + rbdb and
    rbps + rbsb."""
    r = kit.body_network(flavour)
    return 1 / (1 / r["rbpb"] + 1 / (r["rbpd"] + r["rbdb"]) + 1 / (r["rbps"] + r["rbsb"]))


class Assembly:

    def __init__(self, topology, sizes, conditions, table):
        self.topology, self.conditions = topology, conditions
        self.fingers = sizes.fingers
        self.unit = table.unit(conditions.corner, conditions.temperature, sizes.length, sizes.width / sizes.fingers)
        self.junctions = table.junction(conditions.corner, conditions.temperature)
        # the units carry their share of the strips of a device of the table's finger count
        drawn = kit.junctions(sizes.width, sizes.fingers)
        shared = [sizes.fingers * value for value in tables.share(sizes.width / sizes.fingers, table.fingers)]
        area_d, area_s, edge_d, edge_s = (a - b for a, b in zip(drawn, shared))
        self.strips = {"d": (area_d, edge_d), "s": (area_s, edge_s)}
        self.rbody = body_resistance(sizes.flavour) / conditions.instances
        # ngspice puts gmin across each junction of every instance; the table's units carry the default each
        self.gmin = conditions.instances * conditions.gmin - sizes.fingers * kit.GMIN

    def junction(self, forward, side):
        found = self.junctions.evaluate(forward, *self.strips[side])
        found["i"] = found["i"] + self.gmin * np.asarray(forward)
        found["g"] = found["g"] + self.gmin
        return found

    def vbulk(self, x):
        return self.conditions.vbulk if self.topology.held else x[-1]

    def state(self, x):
        """Every device's table entry and its drain and source junctions at a dc vector."""
        drain, source = self.topology.terminals(x)
        return self.state_at(drain, source, self.vbulk(x))

    def state_at(self, drain, source, body):
        """The same at given terminal voltages, of any shape that broadcasts over the devices."""
        drain, source, body = np.broadcast_arrays(drain, source, body)
        unit = self.unit.evaluate(drain - source, body - source, SMALL_SIGNAL)
        return unit, self.junction(body - drain, "d"), self.junction(body - source, "s")

    # dc

    def device_currents(self, x):
        """Terminal currents (into d, s, body) and their Jacobian entries for every device."""
        drain, source = self.topology.terminals(x)
        return self.currents(drain, source, self.vbulk(x))

    def currents(self, drain, source, vbulk):
        """The same at given terminal voltages, of any shape that broadcasts over the devices."""
        drain, source, vbulk = np.broadcast_arrays(drain, source, vbulk)
        v, u = drain - source, vbulk - source
        unit = self.unit.evaluate(v, u, LARGE_SIGNAL)
        n = self.fingers
        i_d, i_b = n * unit["i_d"], n * unit["i_b"]
        # d(current)/d(Vd, Vs, Vb)
        jac = {"d": np.stack([n * unit["g_dd"], -n * (unit["g_dd"] + unit["g_db"]), n * unit["g_db"]]),
               "b": np.stack([n * unit["g_bd"], -n * (unit["g_bd"] + unit["g_bb"]), n * unit["g_bb"]])}
        jd = self.junction(vbulk - drain, "d")
        js = self.junction(vbulk - source, "s")
        i_b = i_b + jd["i"] + js["i"]
        i_d = i_d - jd["i"]
        jac["d"] = jac["d"] + np.stack([jd["g"], np.zeros_like(v), -jd["g"]])
        jac["b"] = jac["b"] + np.stack([-jd["g"], -js["g"], jd["g"] + js["g"]])
        i_s = -(i_d + i_b)
        jac["s"] = -(jac["d"] + jac["b"])
        return {"d": i_d, "s": i_s, "b": i_b}, jac, (v, u)

    def dc_system(self, x, found=None):
        """KCL residual and Jacobian of the dc nodes, and the dc node index; found gives the devices'
        currents and Jacobian entries in place of those at x."""
        topology, conditions = self.topology, self.conditions
        where = {net: k for k, net in enumerate(topology.dc_nodes)}
        currents, jac, _ = found or self.device_currents(x)
        residual = np.zeros(len(where))
        matrix = np.zeros((len(where), len(where)))
        for k, (_, drain, source) in enumerate(topology.devices):
            terminals = {"d": drain, "s": source, "b": "vbulk"}
            for role, net in terminals.items():
                if net not in where:
                    continue
                residual[where[net]] += currents[role][k]
                for column, other in enumerate(("d", "s", "b")):
                    if terminals[other] in where:
                        matrix[where[net], where[terminals[other]]] += jac[role][column, k]
        if not topology.held:
            residual[-1] += (x[-1] - conditions.vbulk) / conditions.tap
            matrix[-1, -1] += 1 / conditions.tap
        return residual, matrix, where

    # small signal

    def matrices(self, x, state=None):
        """G and C over the small-signal nodes and rf, which is the last row and column; state gives
        the devices' table entries and junctions in place of those at x."""
        topology, conditions = self.topology, self.conditions
        size = len(topology.nodes)
        g, c = np.zeros((size + 1, size + 1)), np.zeros((size + 1, size + 1))
        index = dict(topology.index, rf=size)

        def stamp(matrix, a, b, value):
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p in index and q in index:
                    matrix[index[p], index[q]] += sign * value

        n = self.fingers
        unit, jd, js = state or self.state(x)
        for k, (name, d, s) in enumerate(topology.devices):
            body = f"bi_{name}"
            d, s = topology.terminal[d], topology.terminal[s]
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
                stamp(matrix, body, d, jd[kind][k])
                stamp(matrix, body, s, js[kind][k])
            stamp(g, body, f"pw_{name}", 1 / self.rbody)
        for element in topology.network.elements:
            a, b = element.nodes
            if element.kind == "R":
                stamp(g, a, b, 1 / element.value)
            else:
                stamp(c, a, b, element.value)
        for _, a, b, value in topology.capacitors:
            stamp(c, a, b, value)
        if not topology.held:
            stamp(g, "vbulk", "0", 1 / conditions.tap)
            stamp(c, "vbulk", "0", conditions.tap_cap)
        return g, c
