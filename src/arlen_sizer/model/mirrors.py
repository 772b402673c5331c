# ----------------------------------------------------------------------------
# mirrors.py
# Output mirrors of the OTA
# ----------------------------------------------------------------------------

import math

import numpy as np

from .settings import OUTPUT_MIRROR_PASSES, OUTPUT_NEWTON_STEPS, TRANSFER_POINTS, TRANSFER_SPAN, ModelError
from .solvers import interpolate


class Mirrors:
    """The series-parallel mirrors and the lifted output mirror, as part of the circuit."""

    # ------------------------------------------------------------ mirrors
    def mirror(self, side, current, out):
        """Output current of one series-parallel mirror, its diode fed by the split current."""
        key = ("mirror", side, current, out)
        if key not in self.solved:
            self.solved[key] = self.solve_mirror(side, current, out)
        return self.solved[key]

    def solve_mirror(self, side, current, out):
        diode = self.m10_1 if side == 1 else self.m10_2
        stack = self.m14_1 if side == 1 else self.m14_2
        drain = self.vdd - out
        vsg = self.load(f"M10_{side}", diode, self.split_nominal(), current)
        # the stack's gate current flows into IN, so the diode carries that much less
        gate = self.stack_loss(f"M14_{side}", stack, vsg, drain)[1]
        vsg = self.load(f"M10_{side}", diode, self.split_nominal(), max(current - gate, 1e-15))
        loss = self.stack_loss(f"M14_{side}", stack, vsg, drain)[0]
        return stack.drain_current(vsg, 0.0, drain, loss), vsg

    def stack_loss(self, name, stack, vg, vd):
        key = (name, "loss", vg, vd, self.signature(name))
        if key not in self.curves:
            self.curves[key] = stack.loss(vg, 0.0, vd)
        return self.curves[key]

    # ------------------------------------------------------------ output mirror
    def output_mirror(self, current, out):
        """M17's drain current for an input current into IN, with the nodes of the level shift.

        Newton's method on the lift and gate nodes comes first, from the last
        solution that it found.  Where it fails, M16 may be off with G held on
        LIFT, as at the full-scale input of a fast corner, which leaves LIFT
        alone to solve.  Where that does not hold either, the nodes are solved
        in passes, which hold the stacks' leakage losses at the nodes of the
        pass before and stop when the nodes move less than a microvolt.
        """
        key = ("output mirror", current, out)
        if key in self.solved:
            value, nodes = self.solved[key]
            return value, dict(nodes)
        lift, gate, last = self.curves.get("lift", (0.1, 0.4, None))
        if last is not None and min(last, current) > 0:
            # M16 is a diode in weak inversion, so G moves by n UT for each factor e of the feed, n taken as 1.3
            gate += 1.3 * self.ut * math.log(current / last)
        start = (lift, gate)
        # a feed that M16's loss must make up leaves M16 all but off, far from where Newton's method starts
        found = self.output_newton(current, out, start) if current > 0 else None
        newton = found is not None
        if found is None:
            found = self.output_off(current, out)
        if found is None:
            found = self.output_passes(current, out, start)
        lift, gate, drain, loss17 = (float(value) for value in found)
        if newton:
            self.curves["lift"] = (lift, gate, current)
        sink = self.mb.current(self.bias, lift, gate)
        self.solved[key] = (self.m17.drain_current(gate, lift, out, loss17),
                            {"lift": lift, "g": gate, "mo2": drain, "sink": sink})
        return self.output_mirror(current, out)

    def follower_gate(self, g, lift):
        """The M16 drain, which is MF's gate where MF carries what MB sinks."""
        vdd = self.vdd
        wanted = self.mb.current(self.bias, lift, g)
        if self.mf.current(vdd, g, vdd) <= wanted:
            return vdd
        low = max(g + self.nmos.grid.vgs_start + 0.05, lift)
        if self.mf.current(low, g, vdd) >= wanted:
            # MF is off with the M16 drain down on LIFT, where M16 carries nothing
            return low
        return self.near("follower", lambda v: self.mf.current(v, g, vdd) - wanted, g, low, vdd, "MF follower gate")

    def diode_balance(self, g, lift, loss16, current):
        """KCL at the M16 drain, with M16's loss at these nodes where none is given."""
        drain = self.follower_gate(g, lift)
        if loss16 is None:
            loss16 = self.m16.loss(g, lift, drain)[0]
        return self.m16.current(g, lift, drain) - loss16 - (current - self.mf.gate_current(drain, g, self.vdd))

    def lift_balance(self, v, gate, drain, out):
        total = self.mb.current(self.bias, v, gate) + self.m16.current(gate, v, drain) + self.m17.current(gate, v, out)
        return self.ml.current(v, 0.0, v) - total

    def gate_line(self, lift, loss16, current, name="gate line"):
        # G can't fall below LIFT, for MB sinks it there
        lowest = lift + 1e-3
        if self.diode_balance(lowest, lift, loss16, current) > 0:
            # a feed below M16's own current at VGS = 0 turns MF off and leaves G on LIFT, with M16 and
            # M17 at their off current, as at the full-scale input of a fast corner
            return lowest
        return self.near(name, lambda g: self.diode_balance(g, lift, loss16, current), lift, lowest,
                         min(self.vdd, lift + 1.0, self.mf.unit.vsb[-1]), "M16 gate line")

    def output_residuals(self, lift, gate, current, out):
        """KCL at LIFT and at the M16 drain, with MF's gate solved inside and M16's loss at these nodes.

        Each balance is taken as the log of the current in over the current
        out, which runs nearly straight in the node voltages where the
        currents themselves are exponential.  A balance whose either side is
        not positive has no solution with M16 on, which the caller is told by
        a ModelError.
        """
        vdd = self.vdd
        drain = self.follower_gate(gate, lift)
        m16 = self.m16.current(gate, lift, drain)
        loss16 = self.m16.loss(gate, lift, drain)[0]
        into_lift = self.ml.current(lift, 0.0, lift)
        from_lift = self.mb.current(self.bias, lift, gate) + m16 + self.m17.current(gate, lift, out)
        fed = current - self.mf.gate_current(drain, gate, vdd) + loss16
        if min(into_lift, from_lift, m16, fed) <= 0:
            raise ModelError(f"the output mirror has no balance with M16 on at LIFT {lift:.4g} V, G {gate:.4g} V")
        return np.array([math.log(into_lift / from_lift), math.log(m16 / fed)])

    def inside(self, lift, gate):
        """Whether the nodes lie where Newton's method may go: MF on, G above LIFT, LIFT below the bias."""
        return 1e-3 <= lift <= self.bias and lift + 1e-3 < gate < min(self.vdd, lift + 1.0)

    def output_newton(self, current, out, start, step=1e-5):
        """(lift, gate, M16 drain, M17 loss) by Newton's method, or None where it does not settle.

        The Jacobian of the last solve is kept and updated along each step by
        Broyden's rule, and it is taken afresh when a step fails to halve the
        residuals.
        """
        x = np.array(start, dtype=float)
        jacobian, fresh, taken = self.curves.get("output jacobian"), False, 0
        try:
            if not self.inside(*x):
                return None
            f = self.output_residuals(*x, current, out)
            for _ in range(OUTPUT_NEWTON_STEPS):
                if jacobian is None:
                    # a Jacobian taken afresh a fourth time marks a start too far off, which the nested
                    # searches reach sooner
                    taken += 1
                    if taken > 3:
                        return None
                    jacobian, fresh = np.empty((2, 2)), True
                    for column in range(2):
                        moved = x.copy()
                        moved[column] += step
                        jacobian[:, column] = (self.output_residuals(*moved, current, out) - f) / step
                change = np.linalg.solve(jacobian, -f)
                largest = np.max(np.abs(change))
                if largest > 0.05:
                    change *= 0.05 / largest
                moved = x + change
                if largest < 1e-8:
                    lift, gate = (float(v) for v in moved)
                    self.curves["output jacobian"] = jacobian
                    return lift, gate, self.follower_gate(gate, lift), self.m17.loss(gate, lift, out)[0]
                f_moved = self.output_step(x, change, current, out)
                if f_moved is None:
                    return None
                change, f_moved = f_moved
                moved = x + change
                if not fresh and np.max(np.abs(f_moved)) > 0.5 * np.max(np.abs(f)):
                    jacobian = None
                    continue
                jacobian = jacobian + np.outer(f_moved - f - jacobian @ change, change) / (change @ change)
                x, f, fresh = moved, f_moved, False
        except ModelError:
            return None
        return None

    def output_step(self, x, change, current, out):
        """(step, residuals) of a Newton step, halved while it would leave the region or find no balance.

        Near M16's off state G closes on LIFT, and a full step may pass it.
        """
        for _ in range(20):
            moved = x + change
            if self.inside(*moved):
                try:
                    return change, self.output_residuals(*moved, current, out)
                except ModelError:
                    pass
            change = 0.5 * change
        return None

    def output_off(self, current, out):
        """(lift, gate, M16 drain, M17 loss) with G held on LIFT, or None where the feed turns M16 on."""
        def balance(v):
            return self.lift_balance(v, v + 1e-3, self.follower_gate(v + 1e-3, v), out)

        try:
            lift = self.near("lift with M16 off", balance, 0.0, 1e-3, self.bias, "ML lift node with M16 off")
        except ModelError:
            return None
        gate = lift + 1e-3
        drain = self.follower_gate(gate, lift)
        if not self.diode_balance(gate, lift, self.m16.loss(gate, lift, drain)[0], current) > 0:
            return None
        return lift, gate, drain, self.m17.loss(gate, lift, out)[0]

    def output_passes(self, current, out, start):
        """(lift, gate, M16 drain, M17 loss) by nested searches, or by passes where those fail.

        The lift node is solved with the gate line inside it, and M16's loss
        taken at each point of the gate line, which closes in near M16's off
        state.  Passes that hold one node while solving the other, and the
        losses at the nodes of the pass before, follow where that fails; they
        stop when the nodes move less than a microvolt.
        """
        bias = self.bias

        def nested(v):
            g = self.gate_line(v, None, current, "nested gate line")
            return self.lift_balance(v, g, self.follower_gate(g, v), out)

        # a first search starts where the Newton steps did, not at the ends of LIFT's range
        self.last.setdefault("lift with the gate line", {}).setdefault("offset", start[0])
        try:
            lift = self.near("lift with the gate line", nested, 0.0, 1e-3, bias, "ML lift node with the gate line",
                             width=0.02)
            gate = self.gate_line(lift, None, current, "nested gate line")
            return lift, gate, self.follower_gate(gate, lift), self.m17.loss(gate, lift, out)[0]
        except ModelError:
            pass

        lift, gate = start
        drain = self.follower_gate(gate, lift)
        for _ in range(OUTPUT_MIRROR_PASSES):
            loss16 = self.m16.loss(gate, lift, drain)[0]
            loss17 = self.m17.loss(gate, lift, out)[0]
            previous = (lift, gate)
            lift = self.near("lift", lambda v: self.lift_balance(v, gate, drain, out), 0.0, 1e-3, min(bias, gate),
                             "ML lift node")
            gate = self.gate_line(lift, loss16, current)
            drain = self.follower_gate(gate, lift)
            if abs(lift - previous[0]) < 1e-6 and abs(gate - previous[1]) < 1e-6:
                return lift, gate, drain, loss17
        raise ModelError(f"the output mirror's lift and gate nodes did not settle ({self.corner.name})")

    def transfer(self, name, function, nominal):
        """A mirror's output against input current at OUT = VDD/2, on a log grid."""
        name = (name, self.signature(*self.MIRROR_GROUPS[1 if name == "mirror1" else 2]))
        if name not in self.curves:
            currents = np.geomspace(nominal / TRANSFER_SPAN, nominal * TRANSFER_SPAN, TRANSFER_POINTS)
            reached = []
            for current in currents:
                try:
                    reached.append((current, function(current)))
                except ModelError:
                    # a mirror fed far below its nominal current may have no operating point, so the
                    # curve starts above it and a lookup there solves the mirror itself
                    if current > nominal:
                        break
                    reached.clear()
            if len(reached) < 3:
                raise ModelError(f"{name[0]} has no operating point near its nominal input {nominal:.3g} A "
                                 f"({self.corner.name})")
            self.curves[name] = tuple(list(column) for column in zip(*reached))
        return self.curves[name]

    @staticmethod
    def lookup(curve, current, function):
        """A mirror's output from its curve, on which it runs nearly straight against the input."""
        currents, outputs = curve
        if not currents[0] <= current <= currents[-1]:
            return function(current)
        return interpolate(current, currents, outputs)

    def output_current(self, i1a, i2a, out=None):
        """Current that the OTA drives out of OUT, held at out."""
        nominal = self.split_nominal()
        if out is None:
            out = 0.5 * self.vdd

            def first(i):
                return self.mirror(1, i, out)[0]

            def second(i):
                return self.output_mirror(self.mirror(2, i, self.mirror_node())[0], out)[0]

            return (self.lookup(self.transfer("mirror1", first, nominal), i1a, first)
                    - self.lookup(self.transfer("mirror2", second, nominal), i2a, second))
        sourced = self.mirror(1, i1a, out)[0]
        feed = self.mirror(2, i2a, self.mirror_node())[0]
        return sourced - self.output_mirror(feed, out)[0]

    def mirror_node(self):
        """The M16 drain voltage at the nominal split current, which is the output node of the second mirror."""
        key = ("mo2", self.signature(*self.MIRROR_GROUPS[2]))
        if key not in self.curves:
            feed = self.mirror(2, self.split_nominal(), 0.5 * self.vdd)[0]
            self.curves[key] = self.output_mirror(feed, 0.5 * self.vdd)[1]["mo2"]
        return self.curves[key]

