# ----------------------------------------------------------------------------
# pair.py
# Input pair of the OTA and its source nodes
# ----------------------------------------------------------------------------

import math

import numpy as np

from .settings import CONTINUATION_STEP, LOW_VDS, ModelError
from .solvers import root


class Pair:
    """The pair's drain and source nodes, as part of the circuit."""

    def drain_node(self, devices, groups, gate, source):
        """The pair drain node where the pair devices below carry what the cascode groups above pass on.

        Returns the node, and the current and drain voltage of each group.
        """
        def balance(x):
            passed = sum(self.cascode_current(name, stack, load, x)[0] for name, stack, load in groups)
            return sum(device.current(gate, source, x) for device in devices) - passed

        curves = [self.cascode_curve(name, stack, load)[1] for name, stack, load in groups]
        low, high = max(max(c[0] for c in curves), source), min(c[-1] for c in curves)
        if not (low < high and balance(low) < 0 < balance(high)):
            # far from the nominal current the groups are solved directly over the whole axis
            low, high = source, min(min(stack.unit.vsb[-1] for _, stack, _ in groups), self.vdd - LOW_VDS)
        node = self.near(("drain",) + tuple(name for name, _, _ in groups), balance, source, low, high,
                         "pair drain node")
        return node, [self.cascode_current(name, stack, load, node) for name, stack, load in groups]

    def cascodes(self, side):
        """(group name, stack, load) of the split and the dumped cascode groups of one side."""
        split_load, dump_load = self.loads(side)
        return ((f"MC{side}A", getattr(self, f"mc{side}a"), split_load),
                (f"MC{side}B", getattr(self, f"mc{side}b"), dump_load))

    def side(self, side, gate, source):
        """Load currents, load nodes and pair drain nodes of the split and the dumped path of one side."""
        a, b = (self.m1a, self.m1b) if side == 1 else (self.m2a, self.m2b)
        split, dump = self.cascodes(side)
        if self.ota.cascode.form == "pair":
            node_a, ((current_a, drain_a),) = self.drain_node([a], [split], gate, source)
            node_b, ((current_b, drain_b),) = self.drain_node([b], [dump], gate, source)
        else:
            node_a, ((current_a, drain_a), (current_b, drain_b)) = self.drain_node([a, b], [split, dump], gate, source)
            node_b = node_a
        return current_a, current_b, drain_a, drain_b, node_a, node_b

    def degeneration(self, s1, s2, inp, inn):
        """Current from S1 to S2 through the degeneration."""
        if self.ota.degeneration.kind == "resistor":
            return self.mr.current(self.vdd, s2, s1)
        return self.m3.current(inp, s2, s1) + self.m4.current(inn, s2, s1)

    def degeneration_gate(self, s1, s2, inp, inn):
        """Gate current of the degeneration into S1 and into S2."""
        if self.ota.degeneration.kind == "resistor":
            return self.mr.triode_gate(self.vdd, s1, s2)
        first, second = self.m3.triode_gate(inp, s1, s2), self.m4.triode_gate(inn, s1, s2)
        return first[0] + second[0], first[1] + second[1]

    def residuals(self, s1, s2, inp, inn):
        a1, b1 = self.side(1, inp, s1)[:2]
        a2, b2 = self.side(2, inn, s2)[:2]
        through = self.degeneration(s1, s2, inp, inn)
        # a degeneration gate in strong inversion tunnels nanoamperes into the source nodes
        gate1, gate2 = self.degeneration_gate(s1, s2, inp, inn)
        return (a1 + b1 + gate1 - self.tail(1, s1) - through,
                a2 + b2 + gate2 - self.tail(2, s2) + through)

    def common_source(self, gate):
        """Source voltage of both sides at equal inputs."""
        def balance(s):
            a, b = self.side(1, gate, s)[:2]
            return a + b + self.degeneration_gate(s, s, gate, gate)[0] - self.tail(1, s)
        # first the pair's units alone at 0.6 V, then the loads inside +-30 mV of that
        units, side = self.ota.pair.units, self.ota.side_current
        unit = self.m1a.unit
        rough = root(lambda s: units * unit.current(gate - s, 0.6, s) - side, max(gate - 1.0, 0.0), gate,
                     "pair source node without loads")
        for span in (0.03, 0.06, 0.12):
            low, high = max(rough - span, 0.0), rough + span
            try:
                return root(balance, low, high, "pair source node")
            except ModelError:
                continue
        raise ModelError(f"the pair's source node has no solution near {rough:.3g} V ({self.corner.name})")

    def sources(self, inp, inn, guess=None, loose=False):
        """S1 and S2 by Newton's method from a guess, or from the common-mode solution where a guess fails."""
        if guess is not None:
            try:
                return self.newton(inp, inn, guess, loose)
            except ModelError:
                pass
        common = self.common_source(0.5 * (inp + inn))
        try:
            return self.newton(inp, inn, (common, common), loose)
        except ModelError as error:
            raise ModelError(f"the pair's source nodes did not settle at INP {inp:.4g} V, INN {inn:.4g} V "
                             f"({self.corner.name}): {error}") from None

    def newton(self, inp, inn, guess, loose):
        """S1 and S2 by Newton's method from a guess.

        The Jacobian of the last solve is kept, updated along each step by
        Broyden's rule and taken afresh only when a step fails to cut the
        residuals fourfold, which saves two residual evaluations of most steps.
        """
        s = np.array(guess, dtype=float)
        # a point on the way of a continuation only starts the next, so a microvolt does there
        scale = max(abs(self.ota.side_current), 1e-12) * (1e3 if loose else 1.0)
        smallest = 1e-6 if loose else 1e-10
        jacobian, fresh = self.curves.get("pair jacobian"), False
        f = np.array(self.residuals(s[0], s[1], inp, inn))
        for _ in range(40):
            if np.max(np.abs(f)) < 1e-9 * scale:
                self.curves["pair jacobian"] = jacobian
                return float(s[0]), float(s[1])
            if jacobian is None:
                jacobian, fresh = self.jacobian(s, f, inp, inn), True
            change = np.linalg.solve(jacobian, -f)
            largest = np.max(np.abs(change))
            if largest > 0.05:
                change *= 0.05 / largest
            moved = s + change
            if np.max(np.abs(change)) < smallest:
                self.curves["pair jacobian"] = jacobian
                return float(moved[0]), float(moved[1])
            f_moved = np.array(self.residuals(moved[0], moved[1], inp, inn))
            if not fresh and np.max(np.abs(f_moved)) > 0.25 * np.max(np.abs(f)):
                jacobian = None
                continue
            # Broyden's update keeps the kept Jacobian true along the step just taken
            jacobian = jacobian + np.outer(f_moved - f - jacobian @ change, change) / (change @ change)
            s, f, fresh = moved, f_moved, False
        # a Jacobian of a failed solve would mislead the next one
        self.curves.pop("pair jacobian", None)
        raise ModelError(f"no settling in 40 Newton steps from S1 {guess[0]:.4g} V, S2 {guess[1]:.4g} V")

    def jacobian(self, s, f, inp, inn, step=1e-5):
        jacobian = np.empty((2, 2))
        for column in range(2):
            moved = s.copy()
            moved[column] += step
            jacobian[:, column] = (np.array(self.residuals(moved[0], moved[1], inp, inn)) - f) / step
        self.curves["pair jacobian"] = jacobian
        return jacobian

    def pair(self, inp, inn, guess=None):
        """Sources, currents and drain nodes of the pair, solved once for each pair of inputs."""
        if guess is None and (inp, inn) in self.solved:
            return dict(self.solved[(inp, inn)])
        state = self.solve_pair(inp, inn, guess if guess is not None else self.nearest(inp, inn))
        if guess is None:
            self.solved[(inp, inn)] = dict(state)
        self.curves.setdefault("pair guesses", {}).setdefault((inp, inn), (state["s1"], state["s2"]))
        return state

    def nearest(self, inp, inn):
        """Sources of the solved inputs nearest to these, when no further than a continuation step.

        The pair's two sides are alike, so the inputs swapped over are as near
        with their sources swapped.
        """
        best, found = CONTINUATION_STEP, None
        for (a, b), (s1, s2) in self.curves.get("pair guesses", {}).items():
            for distance, guess in ((max(abs(a - inp), abs(b - inn)), (s1, s2)),
                                    (max(abs(b - inp), abs(a - inn)), (s2, s1))):
                if distance <= best:
                    best, found = distance, guess
        return found

    def solve_pair(self, inp, inn, guess=None):
        if guess is None and abs(inp - inn) > CONTINUATION_STEP:
            # a wide input is reached in steps from equal inputs, each starting from the last
            common, difference = 0.5 * (inp + inn), inp - inn
            steps = int(math.ceil(abs(difference) / CONTINUATION_STEP))
            found = [self.nearest(common, common)] if self.nearest(common, common) else []
            for k in range(1, steps):
                vd = difference * k / steps
                found.append(self.sources(common + 0.5 * vd, common - 0.5 * vd, predicted(found), loose=True))
            guess = predicted(found)
        s1, s2 = self.sources(inp, inn, guess)
        self.clamped = set()
        a1, b1, da1, db1, xa1, xb1 = self.side(1, inp, s1)
        a2, b2, da2, db2, xa2, xb2 = self.side(2, inn, s2)
        if self.clamped:
            name, vgs, voltage = sorted(self.clamped)[0]
            raise ModelError(f"{name} would need more than {voltage:.3g} V to carry the pair's current at "
                             f"VGS {vgs:.3g} V, past the table grid ({self.corner.name})")
        return {"s1": s1, "s2": s2, "i1a": a1, "i1b": b1, "i2a": a2, "i2b": b2,
                "da1": da1, "db1": db1, "da2": da2, "db2": db2,
                "xa1": xa1, "xb1": xb1, "xa2": xa2, "xb2": xb2, "vcas": self.cascode_gate}


def predicted(found):
    """The next point of a continuation in equal steps, on the line through the last two."""
    if len(found) < 2:
        return found[-1] if found else None
    (a1, a2), (b1, b2) = found[-2], found[-1]
    return 2 * b1 - a1, 2 * b2 - a2
