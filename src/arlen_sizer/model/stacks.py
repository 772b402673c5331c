# ----------------------------------------------------------------------------
# stacks.py
# Series stacks of units and mismatch groups
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from .. import kit
from .lookup import Unit
from .settings import LOW_VDS, STACK_SAMPLES, TRIODE_POINTS
from .solvers import root_near

# Gauss-Legendre points and weights on -1 to 1, for chains in triode
GAUSS = tuple(zip(*(column.tolist() for column in np.polynomial.legendre.leggauss(TRIODE_POINTS))))


# ---------------------------------------------------------------- stacks
@dataclass
class Stack:
    """Series units with one gate; voltages against the bulk, in the unit's sense.

    The units below the top one are a long channel, whose current is the
    difference of the forward parts at its two ends.  The top unit is read from
    the table at its own VDS, so its drain keeps DIBL, channel-length modulation
    and junction current.  A stack that runs in triode along its whole length,
    like the degeneration resistor, is the long channel from end to end.
    """

    unit: Unit
    length: int
    parallel: int = 1
    direct_top: bool = True
    last: dict = field(default_factory=dict, repr=False, compare=False)

    def node(self, vg, vs, vd):
        """The source of the top unit."""
        unit, n = self.unit, self.length
        source = unit.forward(vg, vs)

        def balance(vx):
            return (source - unit.forward(vg, vx)) / (n - 1) - unit.channel(vg - vx, vd - vx, vx)

        # a top unit whose source would pass the VSB axis is saturated far before it
        # the current and the leakage of a stack ask for the same node one after the other
        if self.last.get("node at") == (vg, vs, vd):
            return self.last["node found"]
        memory = self.last.setdefault("node", {})
        offset = memory.get("offset")
        found = root_near(balance, None if offset is None else vs + offset, vs, min(vd, unit.vsb[-1]),
                          f"inner node of a {n}-unit stack", 2e-3, memory)
        memory["offset"] = found - vs
        self.last.update({"node at": (vg, vs, vd), "node found": found})
        return found

    def current(self, vg, vs, vd):
        """Drain current of all parallel stacks, positive from drain to source."""
        if vd < vs:
            return -self.current(vg, vd, vs)
        if vd == vs:
            return 0.0
        unit, n = self.unit, self.length
        if n == 1:
            return self.parallel * unit.current(vg - vs, vd - vs, vs)
        if not self.direct_top:
            # a chain in triode: the unit's conductance at low VDS integrated over the channel potential
            half, middle = 0.5 * (vd - vs), 0.5 * (vd + vs)
            total = 0.0
            for x, w in GAUSS:
                v = middle + half * x
                total += w * unit.channel(vg - v, LOW_VDS, v)
            return self.parallel * total * half / LOW_VDS / n
        vx = self.node(vg, vs, vd)
        return self.parallel * unit.current(vg - vx, vd - vx, vx)

    def nodes(self, vg, vs, vd):
        """Every node from source to drain, the inner ones where the forward part falls in equal steps."""
        unit, n = self.unit, self.length
        if n == 1:
            return np.array([vs, vd])
        end = self.node(vg, vs, vd) if self.direct_top else vd
        last = n - 1 if self.direct_top else n
        # the forward part on a fine grid, inverted by interpolation on its logarithm
        samples = np.linspace(vs, end, STACK_SAMPLES)
        forward = np.array([unit.forward(vg, v) for v in samples.tolist()])
        logs = np.log(np.maximum(forward, 1e-300))
        targets = forward[0] - (forward[0] - forward[-1]) * np.arange(last + 1) / last
        nodes = np.interp(-np.log(np.maximum(targets, 1e-300)), -logs, samples)
        nodes[0], nodes[-1] = vs, end
        return np.append(nodes, vd) if self.direct_top else nodes

    def gate_current(self, vg, vs, vd):
        """Gate current of all parallel stacks, positive into the gate in the unit's sense."""
        return self.leakage(vg, vs, vd)[0]

    def junction(self, vg, v):
        """Junction and GIDL current into the bulk of an inner node at v, both diffusions of one unit."""
        return -self.unit.value("ib", vg - v, LOW_VDS, v)

    def leakage(self, vg, vs, vd):
        """Gate current, inner-node junction current and what the drain end loses by them.

        Every inner node is one unit's drain and the next unit's source, so it
        leaks what one unit's bulk takes at that voltage.  A current that enters
        the channel at a node leaves through the drain end with the share of the
        channel's resistance that lies on the source side of that node, and a
        unit's resistance goes as the inverse of its forward part.  A long
        stack's inner units see almost no VDS, so both currents follow the node
        voltage alone and are sampled on it.
        """
        low, high = min(vs, vd), max(vs, vd)
        unit = self.unit
        if self.length == 1:
            # one unit has no inner node, and its gate current leaves through the drain by half
            gate = self.parallel * unit.gate(vg - low, high - low, low)
            return gate, 0.0, 0.5 * gate
        nodes = self.nodes(vg, low, high)
        share = np.arange(len(nodes)) / (len(nodes) - 1)
        middle = 0.5 * (share[:-1] + share[1:])
        if len(nodes) <= STACK_SAMPLES:
            points = nodes.tolist()
            gates = np.array([unit.gate(vg - a, max(b - a, 0.0), a) for a, b in zip(points, points[1:])])
            junctions = np.array([self.junction(vg, v) for v in points[1:-1]])
        else:
            samples = np.linspace(nodes[0], nodes[-2], STACK_SAMPLES)
            sampled = np.array([unit.gate_and_bulk(vg - v, v) for v in samples.tolist()])
            gates = np.interp(nodes[:-2], samples, sampled[:, 0])
            top, end = float(nodes[-2]), float(nodes[-1])
            gates = np.append(gates, unit.gate(vg - top, end - top, top))
            junctions = np.interp(nodes[1:-1], samples, -sampled[:, 1])
        # the top unit's drain current from the table already holds its own gate-to-drain part
        weights = middle.copy()
        if self.direct_top and self.length > 1:
            weights[-1] = 0.0
        loss = float(np.dot(weights, gates) - np.dot(share[1:-1], junctions))
        return self.parallel * float(gates.sum()), self.parallel * float(junctions.sum()), self.parallel * loss

    def loss(self, vg, vs, vd):
        """What the drain end carries less than the uniform stack current, and the gate current."""
        gate, _, loss = self.leakage(vg, vs, vd)
        return loss, gate

    def triode_gate(self, vg, va, vb):
        """Gate current of a chain in triode, shared out to its two ends.

        Current that enters the channel at a fraction x of the way from b to a
        leaves through a with the share x, for the channel potential runs
        nearly straight along a chain in triode.
        """
        into_a = into_b = 0.0
        for x, w in GAUSS:
            x, w = 0.5 * (x + 1), 0.5 * w
            v = vb + (va - vb) * x
            current = w * self.unit.gate(vg - v, LOW_VDS, v)
            into_a += current * x
            into_b += current * (1 - x)
        scale = self.parallel * self.length
        return scale * into_a, scale * into_b

    def drain_current(self, vg, vs, vd, loss=None):
        """Drain terminal current of the stacks with their leakage along the channel."""
        if loss is None:
            loss = self.loss(vg, vs, vd)[0]
        return self.current(vg, vs, vd) - loss

    def diode(self, current, what):
        """Gate-and-drain voltage that carries the current, source at zero."""
        top = min(self.unit.vgs[-1] + self.unit.vt_shift, self.unit.vds[-1])
        if self.length > 1:
            # the inner nodes of a stack diode lie below its gate, inside the VSB axis
            top = min(top, self.unit.vsb[-1])
        memory = self.last.setdefault("diode", {})
        found = root_near(lambda v: self.current(v, 0.0, v) - current, memory.get("offset"), 1e-3, top, what,
                          memory=memory)
        memory["offset"] = found
        return found

    @property
    def gate_area(self):
        return self.parallel * self.length * self.unit.device.area


# ---------------------------------------------------------------- mismatch
@dataclass(frozen=True)
class Group:
    """A device group whose units share one mismatch draw in the model."""

    name: str
    device: object
    units: int

    def sigmas(self):
        """One-sigma threshold shift and relative current factor of the group."""
        vt, factor = kit.mismatch(self.device.model)
        area = self.units * self.device.area * 1e12
        return vt / math.sqrt(area), factor / math.sqrt(area)

