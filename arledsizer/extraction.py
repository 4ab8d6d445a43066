"""What the model takes from a judged netlist: its wiring capacitance and its wire resistance."""

from pathlib import Path

import numpy as np

from . import spice, well


def known_nets(drawn, network):
    """Nets that the model carries: the chain, its ports and supplies and the well network's nodes."""
    nets = {"rf", "outp", "outn", "vcm", "vbulk", "vdd", "vss", "0"}
    nets.update(net for device in drawn.devices for net in device.nets)
    nets.update(net for element in network.elements for net in element.nodes)
    return nets


SUPPLIES = ("vdd", "vss")


def judged(params, path):
    """The drawn core's well network with the judged netlist's wiring and supply pieces, and its wire
    resistance a net."""
    drawn = well.from_params(params)
    network = well.network(drawn)
    text = Path(path).read_text()
    known = known_nets(drawn, network)
    pieces, plates = supply_pieces(text, known)
    resistors = supply_network(text, pieces)
    wires = wiring(text, network, known, pieces)
    return drawn, well.Network(network.elements + wires + resistors, plates), wire_resistance(text)


def supply_pieces(text, known):
    """Pieces of vdd and vss, other than their ports, that hold a capacitor to a net of the model or a
    hold capacitor's lower plate; and that piece by the hold capacitor's chain net."""
    pieces, plates = set(), {}
    for line in spice.logical_lines(text):
        words = line.split()
        if len(words) < 3 or words[0][0] not in "CcXx":
            continue
        if words[0][0] in "Xx":
            if not any(word.startswith("sky130_fd_pr__cap_mim") for word in words):
                continue
            nets = words[1:3]
        else:
            nets = words[1:3]
        for word, other in (nets, nets[::-1]):
            base = spice.base_net(word)
            if base in SUPPLIES and word != base and spice.base_net(other) in known - set(SUPPLIES) - {"0"}:
                pieces.add(word)
                if words[0][0] in "Xx":
                    plates[spice.base_net(other)] = word
    return pieces, plates


def supply_network(text, pieces):
    """Resistors between the kept supply pieces and from each to its port: the extraction's mesh of
    each supply reduced onto them, the port held."""
    meshes = {}
    for line in spice.logical_lines(text):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr":
            a, b = spice.base_net(words[1]), spice.base_net(words[2])
            if a == b and a in SUPPLIES:
                try:
                    meshes.setdefault(a, []).append((words[1], words[2], spice.number(words[3])))
                except ValueError:
                    raise spice.SpiceError(f"resistor {words[0]}: value '{words[3]}' is not a number")
    elements = []
    for net in SUPPLIES:
        kept = sorted(piece for piece in pieces if spice.base_net(piece) == net)
        if not kept:
            continue
        names, index, laplacian = _mesh(meshes.get(net, []), set(kept) | {net})
        keep = [index[piece] for piece in kept]
        rest = [k for k in range(len(names)) if k not in keep and k != index[net]]
        inner = laplacian[np.ix_(rest, rest)]
        if rest and np.linalg.matrix_rank(inner) < len(rest):
            raise spice.SpiceError(f"net {net}: a piece has no wire to its port")
        reduced = laplacian[np.ix_(keep, keep)]
        if rest:
            reduced = reduced - laplacian[np.ix_(keep, rest)] @ np.linalg.solve(inner, laplacian[np.ix_(rest, keep)])
        if np.linalg.matrix_rank(reduced) < len(keep):
            raise spice.SpiceError(f"net {net}: a kept piece has no wire to its port")
        for i, a in enumerate(kept):
            to_port = reduced[i].sum()
            if to_port > 1e-15:
                elements.append(well.Element(f"Rsupply_{a}", "R", (a, net), 1 / to_port, "supply"))
            for j in range(i + 1, len(kept)):
                if -reduced[i, j] > 1e-15:
                    elements.append(well.Element(f"Rsupply_{a}_{kept[j]}", "R", (a, kept[j]), -1 / reduced[i, j],
                                                 "supply"))
    return elements


def wiring(text, network, known=None, pieces=()):
    """The extraction's capacitors between nets, each net's pieces joined except the supply pieces
    given, as elements the model can carry; the well network's own elements and capacitors within
    one net are left out. With known nets given, every other net (the ladder's) counts as vss."""
    own = {element.name.lower() for element in network.elements}
    summed = {}
    for line in spice.logical_lines(text):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Cc" or words[0].lower() in own:
            continue
        a, b = (word if word in pieces else spice.base_net(word) for word in words[1:3])
        if known is not None:
            a, b = (net if net in known or net in pieces else "vss" for net in (a, b))
        # between two supplies, the island junctions among them, the model has nothing to carry
        if a == b or {a, b} <= {"0", "vdd", "vss"}:
            continue
        try:
            value = spice.number(words[3])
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
    for line in spice.logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports.update(word for word in words[2:] if "=" not in word)
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0] in "Rr" and len(words) >= 4:
            a, b = spice.base_net(words[1]), spice.base_net(words[2])
            if a == b:
                try:
                    resistors.setdefault(a, []).append((words[1], words[2], spice.number(words[3])))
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
                    terminals.setdefault(spice.base_net(piece), []).append(piece)
            elif model.startswith("sky130_fd_pr__cap_mim"):
                for piece in nodes:
                    plates.setdefault(spice.base_net(piece), []).append(piece)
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


def _mesh(resistors, pieces):
    """Names, their index and the conductance Laplacian of a net's resistors and of further pieces."""
    names = sorted({piece for a, b, _ in resistors for piece in (a, b)} | set(pieces))
    index = {name: k for k, name in enumerate(names)}
    laplacian = np.zeros((len(names), len(names)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        conductance = 1 / max(ohms, 1e-6)
        laplacian[[i, j], [i, j]] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance
    return names, index, laplacian


def _spread(net, resistors, sources, sinks):
    names, index, laplacian = _mesh(resistors, set(sources) | set(sinks))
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


def tree_wiring(text):
    """Capacitance (F) of every net of the ladder's gate tree to all other nets, which the carrier
    sees as held."""
    found = {}
    for line in spice.logical_lines(text):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Cc":
            continue
        nets = {spice.base_net(word) for word in words[1:3]}
        tree = [net for net in nets if net.startswith("x_ladder_m")]
        if len(tree) != 1:
            continue
        try:
            found[tree[0]] = found.get(tree[0], 0.0) + spice.number(words[3])
        except ValueError:
            raise spice.SpiceError(f"capacitor {words[0]}: value '{words[3]}' is not a number")
    return found
