# ----------------------------------------------------------------------------
# stacks.py
# Series stacks of units and mismatch groups
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from .. import kit
from .lookup import Unit
from .settings import LOW_VDS, STACK_SAMPLES, TRIODE_POINTS, ModelError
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
    top: Unit = None
    last: dict = field(default_factory=dict, repr=False, compare=False)

    def __post_init__(self):
        # the drain end is a unit of its own size, or the stack's unit
        if self.top is None:
            self.top = self.unit

    def node(self, vg, vs, vd):
        """The source of the top unit."""
        unit, top, n = self.unit, self.top, self.length
        source = unit.forward(vg, vs)

        def balance(vx):
            return (source - unit.forward(vg, vx)) / (n - 1) - top.channel(vg - vx, vd - vx, vx)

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
            return self.parallel * self.top.current(vg - vs, vd - vs, vs)
        if not self.direct_top:
            # a chain in triode: the unit's conductance at low VDS integrated over the channel potential
            half, middle = 0.5 * (vd - vs), 0.5 * (vd + vs)
            total = 0.0
            for x, w in GAUSS:
                v = middle + half * x
                total += w * unit.channel(vg - v, LOW_VDS, v)
            return self.parallel * total * half / LOW_VDS / n
        vx = self.node(vg, vs, vd)
        return self.parallel * self.top.current(vg - vx, vd - vx, vx)

    def nodes(self, vg, vs, vd):
        """Every node from source to drain, the inner ones where the forward part falls in equal steps."""
        unit, n = self.unit, self.length
        if n == 1:
            return np.array([vs, vd])
        end = self.node(vg, vs, vd) if self.direct_top else vd
        last = n - 1 if self.direct_top else n
        # the forward part on a fine grid, inverted by interpolation on its logarithm
        samples, forward = self.profile(vg, vs, end)
        logs = np.log(np.maximum(forward, 1e-300))
        targets = forward[0] - (forward[0] - forward[-1]) * np.arange(last + 1) / last
        nodes = np.interp(-np.log(np.maximum(targets, 1e-300)), -logs, samples)
        nodes[0], nodes[-1] = vs, end
        return np.append(nodes, vd) if self.direct_top else nodes

    def profile(self, vg, vs, end):
        """The forward part on STACK_SAMPLES voltages from vs to end, kept for the leakage that asks next."""
        if self.last.get("profile at") != (vg, vs, end):
            samples = np.linspace(vs, end, STACK_SAMPLES)
            forward = np.array([self.unit.forward(vg, v) for v in samples.tolist()])
            self.last.update({"profile at": (vg, vs, end), "profile": (samples, forward)})
        return self.last["profile"]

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
        the channel at a node leaves through the drain end with that node's
        share (drain_shares).  Gate-to-bulk tunnelling leaves through the bulk,
        so it counts in the gate current and not in the drain's loss.  A long
        stack's inner units see almost no VDS, so these currents follow the node
        voltage alone and are sampled on it.
        """
        low, high = min(vs, vd), max(vs, vd)
        unit, top = self.unit, self.top
        if self.length == 1:
            # one unit has no inner node, and its channel's gate current leaves through the drain by half
            gate, bulk = top.gate_parts(vg - low, high - low, low)
            return self.parallel * gate, 0.0, 0.5 * self.parallel * (gate - bulk)
        nodes = self.nodes(vg, low, high)
        if len(nodes) <= STACK_SAMPLES:
            points = nodes.tolist()
            parts = [unit.gate_parts(vg - a, max(b - a, 0.0), a) for a, b in zip(points[:-2], points[1:-1])]
            parts.append(top.gate_parts(vg - points[-2], max(points[-1] - points[-2], 0.0), points[-2]))
            gates, bulks = (np.array(column) for column in zip(*parts))
            junctions = np.array([self.junction(vg, v) for v in points[1:-1]])
            samples = np.array(points[:-1])
            sampled = np.array([unit.gate_and_bulk(vg - v, v) for v in points[:-1]])
        else:
            samples = np.linspace(nodes[0], nodes[-2], STACK_SAMPLES)
            sampled = np.array([unit.gate_and_bulk(vg - v, v) for v in samples.tolist()])
            gates = np.interp(nodes[:-2], samples, sampled[:, 0])
            bulks = np.interp(nodes[:-2], samples, sampled[:, 2])
            end_gate, end_bulk = top.gate_parts(vg - nodes[-2], nodes[-1] - nodes[-2], nodes[-2])
            gates, bulks = np.append(gates, end_gate), np.append(bulks, end_bulk)
            junctions = np.interp(nodes[1:-1], samples, -sampled[:, 1])
        share = self.drain_shares(vg, nodes, samples, sampled) if self.direct_top else \
            np.arange(len(nodes)) / (len(nodes) - 1)
        middle = 0.5 * (share[:-1] + share[1:])
        # the top unit's drain current from the table already holds its own gate-to-drain part
        weights = middle.copy()
        if self.direct_top and self.length > 1:
            weights[-1] = 0.0
        loss = float(np.dot(weights, gates - bulks) - np.dot(share[1:-1], junctions))
        return self.parallel * float(gates.sum()), self.parallel * float(junctions.sum()), self.parallel * loss

    def drain_shares(self, vg, nodes, samples, sampled):
        """The share of a current entering the channel at each node that leaves through the drain end.

        In weak inversion a unit's current is the difference of the forward
        parts at its ends, so every unit is one equal conductance in the
        forward part F and, with no leakage, the share at the k-th of n nodes
        is k/n.  The leakage of a node moves with its voltage, and so with F,
        which shunts the ladder: a node's current is then spent on its way,
        and the units next to the drain end take most of a change at the hot
        corners.  A flat probe of the 75-unit PMOS stack at ff 85 C with 0.1 pA
        drawn from one node gave shares of 0.071, 0.289, 0.80 and 0.945 at nodes
        10, 37, 70 and 74 in ngspice, and this ladder 0.065, 0.263, 0.758 and
        0.924, where k/n gives 0.133, 0.493, 0.933 and 0.987.
        """
        if len(samples) < 3 or np.ptp(samples) <= 0:
            return np.arange(len(nodes)) / (len(nodes) - 1)
        # what a node's leakage takes out of the channel, against the node voltage
        leaving = sampled[:, 0] - sampled[:, 2] + sampled[:, 1]
        if len(nodes) > STACK_SAMPLES:
            # the same grid that nodes() inverted
            forward = self.profile(vg, float(nodes[0]), float(nodes[-2]))[1]
        else:
            forward = np.array([self.unit.forward(vg, v) for v in samples.tolist()])
        slope = np.gradient(leaving, samples) / np.gradient(forward, samples)
        shunt = np.interp(nodes[1:-1], samples, slope)
        return ladder_shares(shunt)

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
        return self.parallel * ((self.length - 1) * self.unit.device.area + self.top.device.area)


def ladder_shares(shunt):
    """Shares 0 at the source to 1 at the drain of a ladder of equal units with a shunt at each inner node.

    (2 + shunt_m) s_m = s_(m-1) + s_(m+1), solved by the Thomas algorithm; no
    shunt gives the straight line m/n.
    """
    count = len(shunt)
    diagonal = [2.0 + float(value) for value in shunt]
    # forward sweep with the drain's share of 1 on the right-hand side of the last node
    upper, right = [0.0] * count, [0.0] * count
    for m in range(count):
        pivot = diagonal[m] - (upper[m - 1] if m else 0.0)
        if pivot <= 0:
            raise ModelError(f"the stack's leakage ladder has no solution at node {m + 1} of {count + 1}")
        upper[m] = 1.0 / pivot
        right[m] = ((right[m - 1] if m else 0.0) + (1.0 if m == count - 1 else 0.0)) / pivot
    shares = [0.0] * count
    for m in range(count - 1, -1, -1):
        shares[m] = right[m] + (upper[m] * shares[m + 1] if m < count - 1 else 0.0)
    return np.array([0.0, *shares, 1.0])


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

