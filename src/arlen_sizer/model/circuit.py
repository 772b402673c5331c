# ----------------------------------------------------------------------------
# circuit.py
# The OTA's figures at one corner
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .. import kit
from ..units import REGISTRY
from .frontend import FrontEnd
from .mirrors import Mirrors
from .noise import output_noise
from .pair import Pair
from .ranges import span
from .settings import GM_STEP, GO_STEP, RANGE_CHANGE, RANGE_SPAN, RANGE_STEP, SETTLE_STEPS, Corner, ModelError
from .solvers import root


# ---------------------------------------------------------------- the OTA at one corner
class Circuit(FrontEnd, Pair, Mirrors):
    """The OTA's operating point and small-signal figures at one corner."""

    # ------------------------------------------------------------ figures
    def gm(self):
        return direct_gm(self)

    def inn_current(self, inn=None):
        """Gate current into INN with INP at VDD/2, by default INN there too."""
        common = 0.5 * self.vdd
        inn = common if inn is None else inn
        state = self.pair(common, inn)
        s2 = state["s2"]
        # the pair's drains are the cascode's sources, and the cascode's own gate current goes to VCAS
        total = (self.m2a.gate_current(inn, s2, state["xa2"]) + self.m2b.gate_current(inn, s2, state["xb2"]))
        if self.ota.degeneration.kind == "triode":
            total += self.m4.gate_current(inn, min(state["s1"], s2), max(state["s1"], s2))
        return total

    def output_conductance(self):
        state = self.pair(0.5 * self.vdd, 0.5 * self.vdd)
        high = self.output_current(state["i1a"], state["i2a"], 0.5 * self.vdd + GO_STEP)
        low = self.output_current(state["i1a"], state["i2a"], 0.5 * self.vdd - GO_STEP)
        return -(high - low) / (2 * GO_STEP)

    def linear_range(self):
        """Full differential span where the slope stays within RANGE_CHANGE of its value at zero.

        Each side is swept outward from zero and stops one point after the
        first slope outside, where the span ends whatever lies beyond; an OTA
        whose pair has switched may have no operating point out there.
        """
        steps = int(round(RANGE_SPAN / RANGE_STEP))
        common = 0.5 * self.vdd
        outputs, guesses = {}, {}

        def output(k):
            vd = k * RANGE_STEP
            neighbour = k - 1 if k > 0 else k + 1
            state = self.pair(common + 0.5 * vd, common - 0.5 * vd, guesses.get(neighbour))
            guesses[k] = (state["s1"], state["s2"])
            outputs[k] = self.output_current(state["i1a"], state["i2a"])

        for k in (0, 1, -1):
            output(k)
        reference = (outputs[1] - outputs[-1]) / (2 * RANGE_STEP)
        ends = {}
        for direction in (1, -1):
            k = direction
            while abs(k) < steps:
                output(k + direction)
                slope = (outputs[k + 1] - outputs[k - 1]) / (2 * RANGE_STEP)
                if abs(slope / reference - 1) > RANGE_CHANGE:
                    break
                k += direction
            ends[direction] = k + direction if abs(k) < steps else k
        indices = range(ends[-1], ends[1] + 1)
        inputs = np.array([k * RANGE_STEP for k in indices])
        values = np.array([outputs[k] for k in indices])
        return span(inputs, values), inputs, values

    def supply_current(self):
        """Current from VDD plus the bias input."""
        state = self.pair(0.5 * self.vdd, 0.5 * self.vdd)
        feed = self.mirror(2, state["i2a"], self.mirror_node())[0]
        _, parts = self.output_mirror(feed, 0.5 * self.vdd)
        sourced = self.mirror(1, state["i1a"], 0.5 * self.vdd)[0]
        bias = self.supply_bias()["sink"] if self.ota.bias.form == "supply" else 0.0
        return (self.ota.ibias + state["i1a"] + state["i1b"] + state["i2a"] + state["i2b"]
                + sourced + feed + parts["sink"] + bias)

    def operating_point(self):
        """Current, gm/ID, VGS, VDS and inversion level of every device group at INP = INN = OUT = VDD/2."""
        if "operating point" not in self.solved:
            self.solved["operating point"] = self.find_operating_point()
        points, state = self.solved["operating point"]
        return [dict(row) for row in points], dict(state)

    def bias_rows(self, vcas):
        """Operating-point rows of the cascode bias, as (group, stack, gate, source, drain, current)."""
        if self.ota.bias.form == "diode":
            return [("MCB", self.mcb, vcas, self.bias, vcas, self.ota.ibias)]
        solved, vdd = self.supply_bias(), self.vdd
        r = solved["dbr"]
        return [
            ("MRS", self.mrs, self.bias, 0.0, r, solved["sink"]),
            ("MRD", self.mrd, vdd - r, 0.0, vdd - r, solved["sink"] - solved["pull"]),
            ("MRP", self.mrp, vdd - r, 0.0, vdd - vcas, solved["pull"]),
            ("MRC", self.mrc, vcas, r, vcas, solved["pull"]),
        ]

    def find_operating_point(self):
        common, vdd = 0.5 * self.vdd, self.vdd
        state = self.pair(common, common)
        feed = self.mirror(2, state["i2a"], self.mirror_node())[0]
        _, lifted = self.output_mirror(feed, common)
        out1, vsg1 = self.mirror(1, state["i1a"], common)
        out2, vsg2 = self.mirror(2, state["i2a"], lifted["mo2"])
        bias, vcas = self.bias, state["vcas"]
        rows = [
            ("M5", self.m5, bias, 0.0, bias, self.ota.ibias),
            ("M6", self.m6, bias, 0.0, state["s1"], self.tail(1, state["s1"])),
            ("M1a", self.m1a, common, state["s1"], state["xa1"], None),
            ("M1b", self.m1b, common, state["s1"], state["xb1"], None),
            ("M2a", self.m2a, common, state["s2"], state["xa2"], None),
            ("M2b", self.m2b, common, state["s2"], state["xb2"], None),
            *self.bias_rows(vcas),
            ("MC1A", self.mc1a, vcas, state["xa1"], state["da1"], state["i1a"]),
            ("MC1B", self.mc1b, vcas, state["xb1"], state["db1"], state["i1b"]),
            ("MC2A", self.mc2a, vcas, state["xa2"], state["da2"], state["i2a"]),
            ("MC2B", self.mc2b, vcas, state["xb2"], state["db2"], state["i2b"]),
            ("MD1", self.md1, vdd - state["db1"], 0.0, vdd - state["db1"], state["i1b"]),
            ("M10_1", self.m10_1, vsg1, 0.0, vsg1, state["i1a"]),
            ("M14_1", self.m14_1, vsg1, 0.0, vdd - common, out1),
            ("M14_2", self.m14_2, vsg2, 0.0, vdd - lifted["mo2"], out2),
            ("M16", self.m16, lifted["g"], lifted["lift"], lifted["mo2"], out2),
            ("M17", self.m17, lifted["g"], lifted["lift"], common, None),
            ("MF", self.mf, lifted["mo2"], lifted["g"], vdd, lifted["sink"]),
            ("MB", self.mb, bias, lifted["lift"], lifted["g"], lifted["sink"]),
            ("ML", self.ml, lifted["lift"], 0.0, lifted["lift"], None),
        ]
        points = []
        for name, stack, vg, vs, vd, current in rows:
            if current is None:
                current = stack.current(vg, vs, vd)
            gm = (stack.current(vg + 1e-4, vs, vd) - stack.current(vg - 1e-4, vs, vd)) / 2e-4
            gm_id = gm / current if current > 0 else float("nan")
            level = inversion(gm_id, self.ut)
            points.append({"group": name, "current": current, "gm_id": gm_id, "vgs": vg - vs, "vds": vd - vs,
                           "inversion": level})
        return points, state


def inversion(gm_id, ut, slope=1.3):
    """Inversion coefficient from gm/ID by the EKV interpolation, n taken as 1.3."""
    if not gm_id > 0:
        return float("nan")
    ratio = 1.0 / (slope * ut * gm_id)
    if ratio <= 1:
        return 0.0
    # gm/ID = 1/(n UT) * (1 - exp(-sqrt(IC))) / sqrt(IC) inverted by bisection
    return root(lambda ic: (1 - math.exp(-math.sqrt(ic))) / math.sqrt(ic) - 1 / ratio, 1e-6, 1e6, "inversion level")


# ---------------------------------------------------------------- predictions
@dataclass(frozen=True)
class Prediction:
    corner: Corner
    gm: float
    tau: float
    noise: float
    inn_current: float
    offset: float
    go: float = 0.0
    gate_conductance: float = 0.0
    capacitance: float = 0.0

    UNITS = {"gm": "S", "tau": "s", "noise": "V", "inn_current": "A", "offset": "V", "go": "S",
             "gate_conductance": "S", "capacitance": "F"}

    def quantity(self, name):
        return REGISTRY.Quantity(getattr(self, name), self.UNITS[name])


def linear_range(point, tables, corner):
    return Circuit(point, tables, corner).linear_range()[0]


def capacitance(point, corner):
    area, edge = kit.cmim(corner.cap)
    w, l = point.gmc.capacitor_w * 1e6, point.gmc.capacitor_l * 1e6
    return area * w * l + edge * 2 * (w + l)


def node_current(circuit, node=None):
    """Current left on the gm-C node with INP at VDD/2 and INN = OUT = node: the OTA's output less the INN gate current."""
    common = 0.5 * circuit.vdd
    node = common if node is None else node
    state = circuit.pair(common, node)
    return circuit.output_current(state["i1a"], state["i2a"], node) - circuit.inn_current(node)


def node_conductance(circuit, node, step=2e-3):
    """Conductance of the gm-C node, gm + go + the INN gate current's slope, at its own voltage."""
    return -(node_current(circuit, node + step) - node_current(circuit, node - step)) / (2 * step)


def settle(circuit):
    """Voltage and conductance of the gm-C node, by chord steps from VDD/2.

    The steps keep the conductance at VDD/2, which the node's own differs from
    by a few parts in a thousand, and the conductance returned is the one at
    the node's last voltage but one, as a Newton step would leave it.
    """
    node = previous = 0.5 * circuit.vdd
    start = node_conductance(circuit, node)
    for _ in range(SETTLE_STEPS):
        check_conductance(circuit, start, node)
        step = node_current(circuit, node) / start
        previous, node = node, node + step
        if abs(step) < 1e-5:
            break
    conductance = start if previous == 0.5 * circuit.vdd else node_conductance(circuit, previous)
    check_conductance(circuit, conductance, previous)
    return node, conductance


def check_conductance(circuit, conductance, node):
    if not conductance > 0:
        raise ModelError(f"the gm-C node has a conductance of {conductance:.3g} S at {node:.4g} V, "
                         f"so it does not settle there ({circuit.corner.name})")


def gate_conductance(circuit, node=None, step=5e-3):
    node = 0.5 * circuit.vdd if node is None else node
    return (circuit.inn_current(node + step) - circuit.inn_current(node - step)) / (2 * step)


def direct_gm(circuit):
    common = 0.5 * circuit.vdd
    outputs = []
    for vd in (GM_STEP, -GM_STEP):
        state = circuit.pair(common + 0.5 * vd, common - 0.5 * vd)
        outputs.append(circuit.output_current(state["i1a"], state["i2a"], common))
    return (outputs[0] - outputs[1]) / (2 * GM_STEP)


def predict(point, tables, corner):
    circuit = Circuit(point, tables, corner)
    gm = circuit.gm()
    if not gm > 0:
        raise ModelError(f"the model gives gm = {gm:.3g} S at {corner.name}, not a positive figure")
    go = circuit.output_conductance()
    node, conductance = settle(circuit)
    c = capacitance(point, corner)
    noise = output_noise(circuit, c, conductance)
    return Prediction(corner, gm, c / conductance, noise, circuit.inn_current(), node - 0.5 * circuit.vdd, go,
                      gate_conductance(circuit, node), c)


# ---------------------------------------------------------------- single units
def unit_current(tables, corner, device, vgs, vds):
    table = tables.table(device, corner.process, corner.table_temperature)
    return table.value("id", 0.5e-6, 0.5e-6, vgs, vds)
