"""Branch gains at a given drive: each device's current and capacitances averaged over the carrier's
cycle, so that the step of the diode's curvature at 0 V is seen on both sides."""

import math
from dataclasses import dataclass

import numpy as np

from .topology import GROUNDS, ModelError

# phases a cycle; a phase that crosses the capacitances' step at 0 V moves the swing by a step of
# about 1/SAMPLES of theirs, which can leave the iteration hopping between two states that close
SAMPLES = 256
ITERATIONS = 40
SETTLED = 1e-5
# two states at most this far apart are taken at their mean
HOPPING = 1e-3


@dataclass
class Branches:
    """Rectified change of each output at one peak on rf, the operating point subtracted."""
    peak: float
    # outp's change over the peak squared, and outn's with its sign turned (1/V)
    upper: float
    lower: float
    # mean of the two outputs' changes (V)
    common: float
    # peak swing of every chain node (V)
    swing: dict
    iterations: int

    @property
    def ked(self):
        return self.upper + self.lower

    @property
    def ratio(self):
        return gain_ratio(self.upper, self.lower)


def gain_ratio(upper, lower):
    """The differential gain over the larger branch's, as the gain_ratio row takes it against two
    single-branch references that each reproduce one branch: 1 + smaller / larger."""
    larger = max(upper, lower)
    if not larger > 0:
        raise ModelError(f"branch gains {upper:.4g} and {lower:.4g} /V: neither branch rectifies")
    return (upper + lower) / larger


def phases(samples=SAMPLES):
    """The cycle's phases and the weights that give a fundamental's describing function."""
    theta = 2 * math.pi * np.arange(samples) / samples
    return theta, 2 * np.sin(theta) ** 2 / samples


def cycle(detector, phasors, peak, theta):
    """Drain, source and body voltages of every device over the cycle, [phase, device]."""
    topology, assembly = detector.topology, detector.assembly

    def value(net):
        net = topology.terminal[net]
        return 0.0 if net in GROUNDS else (1.0 if net == "rf" else phasors[topology.index[net]])

    vd = np.array([value(d) for d in topology.drains])
    vs = np.array([value(s) for s in topology.sources])
    vb = np.array([phasors[topology.index[f"bi_{name}"]] for name in topology.names])
    drain, source = topology.terminals(detector.op)
    turn = peak * np.exp(1j * theta)[:, None]
    return (drain + np.real(vd * turn), source + np.real(vs * turn),
            assembly.vbulk(detector.op) + np.real(vb * turn))


def averaged_state(detector, phasors, peak, theta, weights):
    """Table entries and junctions as the fundamental sees them over the swing; rf's phase is the
    reference, which the capacitive chain follows within a degree."""
    unit, jd, js = detector.assembly.state_at(*cycle(detector, phasors, peak, theta))

    def mean(values):
        return {key: np.tensordot(weights, value, axes=1) for key, value in values.items()}

    return mean(unit), mean(jd), mean(js)


def solve(detector, peak, samples=SAMPLES, iterations=ITERATIONS):
    """Branch gains at a peak on rf: the carrier's swing with the capacitances averaged over it, then
    the mean of every device's currents over the cycle, carried through the dc network that the
    swing leaves."""
    if not peak > 0:
        raise ModelError(f"peak = {peak} must be positive")
    if detector.op is None:
        detector.operating_point()
    topology, assembly = detector.topology, detector.assembly
    theta, weights = phases(samples)
    phasors, _ = detector.carrier(*detector.matrices())
    earlier = None
    for count in range(1, iterations + 1):
        state = averaged_state(detector, phasors, peak, theta, weights)
        found, _ = detector.carrier(*assembly.matrices(detector.op, state))
        scale = np.max(np.abs(found))
        change = np.max(np.abs(found - phasors)) / scale
        if change < SETTLED:
            phasors = found
            break
        if earlier is not None and change < HOPPING and np.max(np.abs(found - earlier)) / scale < SETTLED:
            phasors = (found + phasors) / 2
            break
        earlier, phasors = phasors, found
    else:
        raise ModelError(f"the carrier's swing did not settle in {iterations} iterations at {1e3 * peak:g} mV")

    drain, source, body = cycle(detector, phasors, peak, theta)
    swung, jac, _ = assembly.currents(drain, source, body)
    still, _, _ = assembly.device_currents(detector.op)
    into = {role: swung[role].mean(axis=0) - still[role] for role in swung}
    jac = {role: value.mean(axis=1) for role, value in jac.items()}
    currents = {role: value.mean(axis=0) for role, value in swung.items()}
    _, matrix, where = assembly.dc_system(detector.op, (currents, jac, None))
    forcing = np.zeros(len(where))
    for k, (_, d, s) in enumerate(topology.devices):
        for role, net in (("d", d), ("s", s), ("b", "vbulk")):
            if net in where:
                forcing[where[net]] += into[role][k]
    try:
        shift = np.linalg.solve(matrix, -forcing)
    except np.linalg.LinAlgError:
        raise ModelError("the dc network under the carrier is singular")
    shift = {net: shift[k] for net, k in where.items()}
    swing = {net: peak * abs(phasors[topology.index[net]]) for net in topology.chain}
    return Branches(peak=peak, upper=shift["outp"] / peak ** 2, lower=-shift["outn"] / peak ** 2,
                    common=(shift["outp"] + shift["outn"]) / 2, swing=swing, iterations=count)
