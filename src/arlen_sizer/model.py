# ----------------------------------------------------------------------------
# model.py
# Equation model of the low-gm OTA from device tables
# ----------------------------------------------------------------------------

import bisect
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import kit, units
from .tables import CHARGE, DESIGN_VSB, TableError, TableRangeError, thermal_voltage
from .units import REGISTRY

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# ---------------------------------------------------------------- settings
GM_STEP           = 10e-3     # the gm bench's DC slope, +-10 mV about VDD/2
GO_STEP           = 50e-3
RANGE_SPAN        = 0.5       # the linearity sweep, +-0.5 V differential
RANGE_STEP        = 10e-3
RANGE_CHANGE      = 0.2       # slope within 20 % of its value at zero input
HALVES_AGREE      = 1e-3      # centre-out sweep halves, of the largest current
NOISE_BAND        = (1.0, 1000.0)
NOISE_POINTS      = 60        # per decade
LOW_VDS           = 0.01      # lowest VDS of the design grid
FORWARD_VDS       = 0.1
STRONG_OFFSET     = 0.2
TOLERANCE         = 1e-8
CURVE_SPAN        = 8.0       # diode curves run from I/8 to 8 I
CURVE_POINTS      = 61
TRANSFER_SPAN     = 4.0       # mirror output against input, points 26 % apart
TRANSFER_POINTS   = 13
STACK_SAMPLES     = 24        # forward part and gate current along a long stack
TRIODE_POINTS     = 6         # Gauss points along a chain in triode
SETTLE_STEPS      = 4
CONTINUATION_STEP = 0.05
OUTPUT_MIRROR_PASSES = 40
SUPPLY_VOLTAGE    = 1.2
YIELD_VOLTAGE     = 1.08

class ModelError(TableError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float
    cap: str = "typ"

    @property
    def table_temperature(self):
        rounded = round(self.temperature)
        if abs(rounded - self.temperature) > 1e-9:
            raise ModelError(f"corner {self.name}: {self.temperature} C is not a whole degree of the tables")
        return rounded


TYPICAL = Corner("typical", "tt", 27, SUPPLY_VOLTAGE)


# ---------------------------------------------------------------- roots
def root(function, low, high, what):
    """Zero of a function with a sign change on [low, high], by the Illinois method."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"{what}: no solution between {low:.6g} and {high:.6g} "
                         f"(residuals {f_low:.3g} and {f_high:.3g})")
    side = 0
    small = 1e-9 * min(abs(f_low), abs(f_high))
    for _ in range(200):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < middle < high:
            middle = 0.5 * (low + high)
        f_middle = function(middle)
        if abs(high - low) < TOLERANCE * max(1.0, abs(middle)) or abs(f_middle) <= small:
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
    return 0.5 * (low + high)


# ---------------------------------------------------------------- units
class Unit:
    """One unit size at one corner: table values in the unit's own terminal voltages.

    PMOS voltages are those of the mirrored device, so a PMOS node voltage is its
    distance below VDD and its bulk sits at zero like the NMOS bulk.
    """

    QUANTITIES = ("id", "id_channel", "ib", "igc", "igs_overlap", "igd_overlap", "igb")
    GATE_PARTS = ("igc", "igs_overlap", "igd_overlap", "igb")

    def __init__(self, table, device, vt_shift=0.0, current_factor=1.0):
        self.table = table
        self.device = device
        self.vt_shift = vt_shift
        self.current_factor = current_factor
        grid = table.grid
        self.vsb = [float(v) for v in grid.vsb]
        self.vds = [float(v) for v in grid.vds]
        self.vgs = [float(v) for v in grid.vgs]
        self.values = {q: self.slice(q) for q in self.QUANTITIES}
        self.ut = thermal_voltage(table.manifest["temperature"])
        # the junctions' current rises over a few UT of reverse bias and then barely moves, so the
        # bulk current is interpolated over that rise and multiplied back
        rise = np.array([[self.junction_rise(b, d) for d in self.vds] for b in self.vsb])
        self.values["ib"] = self.values["ib"] / rise[:, :, None]
        # the drain current rises as 1 - exp(-VDS/UT) in weak inversion, which a log scale bends
        # between the VDS points, so that rise is taken out the same way; a diode near 0.1 V
        # otherwise gains a tenth on its slope
        for q in ("id", "id_channel"):
            self.values[q] = self.values[q] / np.array([self.drain_rise(d) for d in self.vds])[None, :, None]
        self.logs, self.signs = {}, {}
        for q, values in self.values.items():
            magnitude = np.abs(values)
            self.logs[q] = np.log(np.where(magnitude > 0, magnitude, 1.0))
            self.signs[q] = np.sign(values)

    def junction_rise(self, vsb, vds):
        """1 - exp(-V/UT) at the mean reverse bias of the source and drain junctions."""
        return 1 - math.exp(-(vsb + 0.5 * vds) / self.ut) if vsb + vds > 0 else 1.0

    def drain_rise(self, vds):
        return 1 - math.exp(-vds / self.ut)

    def shifted(self, vt_shift=0.0, current_factor=1.0):
        other = object.__new__(Unit)
        other.__dict__.update(self.__dict__)
        other.vt_shift = self.vt_shift + vt_shift
        other.current_factor = self.current_factor * current_factor
        return other

    def slice(self, quantity):
        table, device = self.table, self.device
        rows, weights = table.corners(quantity, {"width": device.w, "length": device.l}, ("width", "length"))
        values = np.array([table.dc[quantity][row] for row in rows])
        return table.blend(values, weights, linear=False)

    @staticmethod
    def bracket(axis, value, name, label):
        if value < axis[0] - 1e-12 or value > axis[-1] + 1e-12:
            raise TableRangeError(f"{name} = {value:.6g} V is outside the grid's {axis[0]:g} to {axis[-1]:g} V ({label})")
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        t = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, min(max(t, 0.0), 1.0)

    def value(self, quantity, vgs, vds, vsb):
        vgs = vgs - self.vt_shift
        label = f"{self.device.model} {self.device.w * 1e6:g}/{self.device.l * 1e6:g} um, {self.table.label}"
        if vds < LOW_VDS:
            if vds < 0:
                raise ModelError(f"{quantity}: VDS = {vds:.4g} V is negative ({label})")
            if quantity in self.GATE_PARTS or quantity == "ib":
                return self.value(quantity, vgs + self.vt_shift, LOW_VDS, vsb)
            # below the grid the drain current falls linearly to zero at VDS = 0
            return self.value(quantity, vgs + self.vt_shift, LOW_VDS, vsb) * vds / LOW_VDS
        if quantity == "id_channel" and vgs < self.vgs[0]:
            # the reverse end of a long stack may sit below the grid, where the channel current falls
            # on the subthreshold slope of the grid's first step
            first = self.value(quantity, self.vgs[0] + self.vt_shift, vds, vsb)
            second = self.value(quantity, self.vgs[1] + self.vt_shift, vds, vsb)
            if first > 0 and second > first:
                return first * (first / second) ** ((self.vgs[0] - vgs) / (self.vgs[1] - self.vgs[0]))
        b, tb = self.bracket(self.vsb, vsb, "VSB", label)
        d, td = self.bracket(self.vds, vds, "VDS", label)
        g, tg = self.bracket(self.vgs, vgs, "VGS", label)
        values, logs, signs = self.values[quantity], self.logs[quantity], self.signs[quantity]
        total, log_total, sign = 0.0, 0.0, None
        usable = True
        for i, wi in ((b, 1 - tb), (b + 1, tb)):
            if wi == 0:
                continue
            for j, wj in ((d, 1 - td), (d + 1, td)):
                if wj == 0:
                    continue
                for k, wk in ((g, 1 - tg), (g + 1, tg)):
                    if wk == 0:
                        continue
                    weight = wi * wj * wk
                    total += weight * values[i, j, k]
                    corner_sign = signs[i, j, k]
                    if sign is None:
                        sign = corner_sign
                    # a log scale where every corner keeps one sign, a straight line elsewhere
                    if corner_sign == 0 or corner_sign != sign:
                        usable = False
                    log_total += weight * logs[i, j, k]
        result = sign * math.exp(log_total) if usable else total
        if quantity == "ib":
            return result * self.junction_rise(vsb, vds)
        return result if quantity in self.GATE_PARTS else result * self.current_factor * self.drain_rise(vds)

    def current(self, vgs, vds, vsb):
        return self.value("id", vgs, vds, vsb)

    def channel(self, vgs, vds, vsb):
        return self.value("id_channel", vgs, vds, vsb)

    def gate(self, vgs, vds, vsb):
        """Gate current, its parts summed after interpolation since the whole changes sign."""
        return sum(self.value(part, vgs, vds, vsb) for part in self.GATE_PARTS)

    def forward(self, vg, vx):
        """Channel current of the unit with its source at vx and its drain far off (EKV forward part).

        The drain is read at FORWARD_VDS in weak inversion and further off in
        strong inversion, where saturation needs more than the threshold's excess.
        """
        vgs = vg - vx
        vds = max(FORWARD_VDS, vgs - STRONG_OFFSET)
        # the reverse part left at that drain voltage is taken out on the weak-inversion law
        return self.channel(vgs, vds, vx) / (1 - math.exp(-vds / self.ut))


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

    def node(self, vg, vs, vd):
        """The source of the top unit."""
        unit, n = self.unit, self.length
        source = unit.forward(vg, vs)

        def balance(vx):
            return (source - unit.forward(vg, vx)) / (n - 1) - unit.channel(vg - vx, vd - vx, vx)

        # a top unit whose source would pass the VSB axis is saturated far before it
        return root(balance, vs, min(vd, unit.vsb[-1]), f"inner node of a {n}-unit stack")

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
            nodes, weights = np.polynomial.legendre.leggauss(TRIODE_POINTS)
            half, middle = 0.5 * (vd - vs), 0.5 * (vd + vs)
            total = sum(w * unit.channel(vg - v, LOW_VDS, v) for v, w in zip(middle + half * nodes, weights))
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
        forward = np.array([unit.forward(vg, v) for v in samples])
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
        nodes = self.nodes(vg, low, high)
        unit = self.unit
        share = np.arange(len(nodes)) / (len(nodes) - 1)
        middle = 0.5 * (share[:-1] + share[1:])
        if len(nodes) <= STACK_SAMPLES:
            gates = np.array([unit.gate(vg - a, max(b - a, 0.0), a) for a, b in zip(nodes, nodes[1:])])
            junctions = np.array([self.junction(vg, v) for v in nodes[1:-1]])
        else:
            samples = np.linspace(nodes[0], nodes[-2], STACK_SAMPLES)
            gates = np.interp(nodes[:-2], samples, [unit.gate(vg - v, LOW_VDS, v) for v in samples])
            gates = np.append(gates, unit.gate(vg - nodes[-2], nodes[-1] - nodes[-2], nodes[-2]))
            junctions = np.interp(nodes[1:-1], samples, [self.junction(vg, v) for v in samples])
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
        nodes, weights = np.polynomial.legendre.leggauss(TRIODE_POINTS)
        into_a = into_b = 0.0
        for x, w in zip(0.5 * (nodes + 1), 0.5 * weights):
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
        return root(lambda v: self.current(v, 0.0, v) - current, 1e-3, top, what)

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


# ---------------------------------------------------------------- the OTA at one corner
class Circuit:
    """The OTA's operating point and small-signal figures at one corner."""

    MIRROR_GROUPS = {1: ("M10_1", "M14_1"),
                     2: ("M10_2", "M14_2", "M16", "M17", "MF", "MB", "ML", "M5")}

    def __init__(self, point, tables, corner, sel300=False, shifts=None, cache=None):
        self.point = point
        self.ota = point.ota
        self.corner = corner
        self.vdd = corner.vdd
        self.sel300 = sel300
        self.ut = thermal_voltage(corner.temperature)
        self.shifts = shifts or {}
        temperature = corner.table_temperature
        self.nmos = tables.table(NMOS, corner.process, temperature)
        self.pmos = tables.table(PMOS, corner.process, temperature)
        self.folder = getattr(tables, "folder", "the tables")
        for table in (self.nmos, self.pmos):
            self.check_reach(table)
        self.units = {}
        self.clamped = set()
        self.build()
        # circuits of one corner share the curves that their mismatch draws leave alone
        self.curves = {} if cache is None else cache

    # ------------------------------------------------------------ devices
    def tables_hint(self):
        return (f"arlen-sizer tables --design {self.point.path} builds the tables of this design's grid "
                f"(make compare-tables for the default design)")

    def check_reach(self, table):
        """Refuse a grid that the stacks' inner units and reverse ends would leave."""
        grid = table.grid
        if grid.vds[0] > LOW_VDS + 1e-12 or grid.vsb[-1] < DESIGN_VSB[-1] - 1e-12:
            raise ModelError(f"the tables in {self.folder} are of the {grid.name} grid, whose VDS starts at "
                             f"{grid.vds[0]:g} V and VSB ends at {grid.vsb[-1]:g} V; the model reads long stacks "
                             f"down to VDS {LOW_VDS:g} V and up to VSB {DESIGN_VSB[-1]:g} V, so it needs the design "
                             f"grid. {self.tables_hint()}")

    def unit(self, name, device):
        key = (device.model, device.w, device.l)
        if key not in self.units:
            table = self.nmos if device.model == NMOS else self.pmos
            try:
                self.units[key] = Unit(table, device)
            except TableRangeError as error:
                raise ModelError(f"{name}: {error}; the tables in {self.folder} hold no "
                                 f"{device.w * 1e6:g}/{device.l * 1e6:g} um unit. {self.tables_hint()}") from None
        base = self.units[key]
        vt, factor = self.shifts.get(name, (0.0, 1.0))
        return base.shifted(vt, factor) if (vt or factor != 1.0) else base

    def build(self):
        ota = self.ota
        tail, pair, dump, mirror, output = ota.tail, ota.pair, ota.dump, ota.mirror, ota.output
        degeneration = ota.degeneration
        self.m5 = Stack(self.unit("M5", tail.unit), tail.length, tail.bias_stacks)
        self.m6 = Stack(self.unit("M6", tail.unit), tail.length, tail.tail_stacks)
        self.m7 = Stack(self.unit("M7", tail.unit), tail.length, tail.tail_stacks)
        self.m1a = Stack(self.unit("M1a", pair.unit), 1, pair.split)
        self.m1b = Stack(self.unit("M1b", pair.unit), 1, pair.units - pair.split)
        self.m2a = Stack(self.unit("M2a", pair.unit), 1, pair.split)
        self.m2b = Stack(self.unit("M2b", pair.unit), 1, pair.units - pair.split)
        cascode = ota.cascode
        self.mcb = Stack(self.unit("MCB", cascode.bias), cascode.bias_length, 1)
        for side in ("1", "2"):
            setattr(self, f"mc{side}a", Stack(self.unit(f"MC{side}A", cascode.unit), 1, cascode.split))
            setattr(self, f"mc{side}b", Stack(self.unit(f"MC{side}B", cascode.unit), 1, cascode.units - cascode.split))
        self.md1 = Stack(self.unit("MD1", dump.unit), dump.length, dump.stacks)
        self.md2 = Stack(self.unit("MD2", dump.unit), dump.length, dump.stacks)
        if degeneration.kind == "resistor":
            self.mr = Stack(self.unit("MR", degeneration.unit), degeneration.length, 1, direct_top=False)
        else:
            self.m3 = Stack(self.unit("M3", degeneration.unit), degeneration.length, 1, direct_top=False)
            self.m4 = Stack(self.unit("M4", degeneration.unit), degeneration.length, 1, direct_top=False)
        diode_units = mirror.always_on if self.sel300 else mirror.parallel
        for side in ("1", "2"):
            setattr(self, f"m10_{side}", Stack(self.unit(f"M10_{side}", mirror.unit), 1, diode_units))
            setattr(self, f"m14_{side}", Stack(self.unit(f"M14_{side}", mirror.unit), mirror.series, 1))
        self.m16 = Stack(self.unit("M16", output.unit), output.length, 1)
        self.m17 = Stack(self.unit("M17", output.unit), output.length, 1)
        self.mf = Stack(self.unit("MF", output.follower), output.follower_length, 1)
        self.mb = Stack(self.unit("MB", output.sink), output.sink_length, output.sink_stacks)
        self.ml = Stack(self.unit("ML", output.lift), output.lift_length, 1)

    def groups(self):
        """The mismatch groups of the OTA, one draw per group."""
        ota = self.ota
        pair, tail, mirror, output, dump = ota.pair, ota.tail, ota.mirror, ota.output, ota.dump
        cascode = ota.cascode
        groups = [
            Group("M5", tail.unit, tail.bias_stacks * tail.length),
            Group("M6", tail.unit, tail.tail_stacks * tail.length),
            Group("M7", tail.unit, tail.tail_stacks * tail.length),
            Group("M1a", pair.unit, pair.split),
            Group("M1b", pair.unit, pair.units - pair.split),
            Group("M2a", pair.unit, pair.split),
            Group("M2b", pair.unit, pair.units - pair.split),
            Group("MC1A", cascode.unit, cascode.split),
            Group("MC1B", cascode.unit, cascode.units - cascode.split),
            Group("MC2A", cascode.unit, cascode.split),
            Group("MC2B", cascode.unit, cascode.units - cascode.split),
            Group("MCB", cascode.bias, cascode.bias_length),
            Group("MD1", dump.unit, dump.stacks * dump.length),
            Group("MD2", dump.unit, dump.stacks * dump.length),
        ]
        degeneration = ota.degeneration
        if degeneration.kind == "resistor":
            groups.append(Group("MR", degeneration.unit, degeneration.length))
        else:
            groups += [Group("M3", degeneration.unit, degeneration.length),
                       Group("M4", degeneration.unit, degeneration.length)]
        diode_units = mirror.always_on if self.sel300 else mirror.parallel
        for side in ("1", "2"):
            groups += [Group(f"M10_{side}", mirror.unit, diode_units), Group(f"M14_{side}", mirror.unit, mirror.series)]
        groups += [Group("M16", output.unit, output.length), Group("M17", output.unit, output.length),
                   Group("MF", output.follower, output.follower_length),
                   Group("MB", output.sink, output.sink_stacks * output.sink_length),
                   Group("ML", output.lift, output.lift_length)]
        return groups

    def signature(self, *names):
        return tuple(self.shifts.get(name, (0.0, 1.0)) for name in names)

    # ------------------------------------------------------------ bias and loads
    @property
    def bias(self):
        key = ("bias", self.signature("M5"))
        if key not in self.curves:
            self.curves[key] = self.m5.diode(self.ota.ibias, "M5 bias diode")
        return self.curves[key]

    @property
    def cascode_gate(self):
        """VCAS, where MCB carries Ibias with its source on NB, the M5 diode."""
        key = ("vcas", self.signature("M5", "MCB"))
        if key not in self.curves:
            nb, unit = self.bias, self.mcb.unit
            top = min(unit.vgs[-1] + unit.vt_shift, unit.vds[-1], self.vdd + 0.5 - nb)
            self.curves[key] = root(lambda v: self.mcb.current(v, nb, v) - self.ota.ibias, nb + 1e-3, nb + top,
                                    "MCB cascode bias diode")
        return self.curves[key]

    def tail(self, side, source):
        stack = self.m6 if side == 1 else self.m7
        return stack.current(self.bias, 0.0, source)

    def load_curve(self, name, stack, nominal):
        """Diode voltage below VDD against current, over CURVE_SPAN either way of the nominal current."""
        unit = stack.unit
        name = (unit.device, unit.vt_shift, unit.current_factor, stack.length, stack.parallel, nominal)
        if name not in self.curves:
            reached = []
            for current in np.geomspace(nominal / CURVE_SPAN, nominal * CURVE_SPAN, CURVE_POINTS):
                try:
                    reached.append((math.log(current), stack.diode(current, name)))
                except ModelError:
                    # past the grid's top the curve ends, and a lookup there solves the diode itself
                    break
            if len(reached) < 2:
                raise ModelError(f"{name} carries {nominal:.3g} A nowhere on the grid ({self.corner.name})")
            self.curves[name] = tuple(np.array(column) for column in zip(*reached))
        return self.curves[name]

    def load(self, name, stack, nominal, current):
        """Diode voltage below VDD at a current."""
        logs, voltages = self.load_curve(name, stack, nominal)
        if not logs[0] <= math.log(current) <= logs[-1]:
            return stack.diode(current, name)
        return float(np.interp(math.log(current), logs, voltages))

    def load_current(self, name, stack, nominal, voltage):
        """Diode current at a voltage below VDD."""
        logs, voltages = self.load_curve(name, stack, nominal)
        if not voltages[0] <= voltage <= voltages[-1]:
            return stack.current(voltage, 0.0, voltage)
        return float(math.exp(np.interp(voltage, voltages, logs)))

    def split_nominal(self):
        return self.ota.side_current * self.ota.pair.ratio

    def loads(self, side):
        """(name, diode stack, nominal current) of the split and the dumped drains of one side."""
        dumped = self.ota.side_current - self.split_nominal()
        if side == 1:
            return (("M10_1", self.m10_1, self.split_nominal()), ("MD1", self.md1, dumped))
        return (("M10_2", self.m10_2, self.split_nominal()), ("MD2", self.md2, dumped))

    # ------------------------------------------------------------ pair
    def branch(self, device, load, gate, source):
        """Drain voltage and current where a pair device meets its diode load."""
        name, stack, nominal = load

        def balance(drain):
            return device.current(gate, source, drain) - self.load_current(name, stack, nominal, self.vdd - drain)

        logs, voltages = self.load_curve(name, stack, nominal)
        lowest = max(source, self.vdd - float(voltages[-1]))
        if balance(lowest) > 0:
            # past the grid the drain is held at its edge, which a Newton step may cross on its way;
            # a solution there is refused by pair()
            self.clamped.add((name, round(gate - source, 4), float(voltages[-1])))
            return device.current(gate, source, lowest), lowest
        drain = root(balance, lowest, self.vdd, f"{name} drain node")
        return device.current(gate, source, drain), drain

    def cascode_source(self, stack, drain, current):
        """Source voltage of a cascode group that carries a current into its drain."""
        unit = stack.unit
        high = min(drain, unit.vsb[-1])
        return root(lambda x: stack.current(self.cascode_gate, x, drain) - current, 0.0, high,
                    "cascode source node")

    def cascode_curve(self, name, stack, load):
        """Source voltage, drain voltage and current of a cascode group on its diode load.

        The curve runs over CURVE_SPAN either way of the load's nominal current,
        as (log current, source, drain) with the source rising.
        """
        load_name, diode, nominal = load
        unit, vcas = stack.unit, self.cascode_gate
        key = ("cascode", name, unit.vt_shift, unit.current_factor, stack.parallel, diode.unit.vt_shift,
               diode.unit.current_factor, nominal, vcas)
        if key not in self.curves:
            reached = []
            for current in np.geomspace(nominal / CURVE_SPAN, nominal * CURVE_SPAN, CURVE_POINTS):
                try:
                    drain = self.vdd - self.load(load_name, diode, nominal, current)
                    reached.append((math.log(current), self.cascode_source(stack, drain, current), drain))
                except ModelError:
                    # a source past the VSB axis at low current, or a load past the grid at high current,
                    # ends the curve there; a lookup beyond solves the group itself
                    if current > nominal:
                        break
                    reached.clear()
            if len(reached) < 3:
                raise ModelError(f"cascode {name} carries {nominal:.3g} A nowhere on the grid ({self.corner.name})")
            logs, sources, drains = (np.array(column[::-1]) for column in zip(*reached))
            self.curves[key] = (logs, sources, drains)
        return self.curves[key]

    def cascode_current(self, name, stack, load, source):
        """Current and drain voltage of a cascode group with its source at a voltage."""
        logs, sources, drains = self.cascode_curve(name, stack, load)
        if not sources[0] <= source <= sources[-1]:
            return self.branch(stack, load, self.cascode_gate, source)
        return math.exp(np.interp(source, sources, logs)), float(np.interp(source, sources, drains))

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
        node = root(balance, low, high, "pair drain node")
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

    def sources(self, inp, inn, guess=None):
        """S1 and S2 by Newton's method from the common-mode solution."""
        if guess is None:
            common = self.common_source(0.5 * (inp + inn))
            guess = (common, common)
        s = np.array(guess, dtype=float)
        step = 1e-5
        for _ in range(40):
            f = np.array(self.residuals(s[0], s[1], inp, inn))
            scale = max(abs(self.ota.side_current), 1e-12)
            if np.max(np.abs(f)) < 1e-9 * scale:
                return float(s[0]), float(s[1])
            jacobian = np.empty((2, 2))
            for column in range(2):
                moved = s.copy()
                moved[column] += step
                jacobian[:, column] = (np.array(self.residuals(moved[0], moved[1], inp, inn)) - f) / step
            change = np.linalg.solve(jacobian, -f)
            largest = np.max(np.abs(change))
            if largest > 0.05:
                change *= 0.05 / largest
            s = s + change
            if np.max(np.abs(change)) < 1e-10:
                return float(s[0]), float(s[1])
        raise ModelError(f"the pair's source nodes did not settle at INP {inp:.4g} V, INN {inn:.4g} V "
                         f"({self.corner.name})")

    def pair(self, inp, inn, guess=None):
        if guess is None and abs(inp - inn) > CONTINUATION_STEP:
            # a wide input is reached in steps from equal inputs, each starting from the last
            common, difference = 0.5 * (inp + inn), inp - inn
            steps = int(math.ceil(abs(difference) / CONTINUATION_STEP))
            for k in range(1, steps):
                vd = difference * k / steps
                guess = self.sources(common + 0.5 * vd, common - 0.5 * vd, guess)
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

    # ------------------------------------------------------------ mirrors
    def mirror(self, side, current, out):
        """Output current of one series-parallel mirror, its diode fed by the split current."""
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

    def output_mirror(self, current, out):
        """M17's drain current for an input current into IN, with the nodes of the level shift."""
        bias, vdd = self.bias, self.vdd
        lift, gate = self.curves.get("lift", (0.1, 0.4))

        def follower_gate(g, lift):
            # MF carries what MB sinks, and its gate is the M16 drain
            wanted = self.mb.current(bias, lift, g)
            if self.mf.current(vdd, g, vdd) <= wanted:
                return vdd
            low = max(g + self.nmos.grid.vgs_start + 0.05, lift)
            if self.mf.current(low, g, vdd) >= wanted:
                # MF is off with the M16 drain down on LIFT, where M16 carries nothing
                return low
            return root(lambda v: self.mf.current(v, g, vdd) - wanted, low, vdd, "MF follower gate")

        def diode_balance(g, lift, loss16):
            drain = follower_gate(g, lift)
            return self.m16.current(g, lift, drain) - loss16 - (current - self.mf.gate_current(drain, g, vdd))

        def lift_balance(v, gate, drain):
            total = self.mb.current(bias, v, gate) + self.m16.current(gate, v, drain) + self.m17.current(gate, v, out)
            return self.ml.current(v, 0.0, v) - total

        def gate_line(lift, loss16):
            # G can't fall below LIFT, for MB sinks it there
            lowest = lift + 1e-3
            if diode_balance(lowest, lift, loss16) > 0:
                # a feed below M16's own current at VGS = 0 turns MF off and leaves G on LIFT, with M16 and
                # M17 at their off current, as at the full-scale input of a fast corner
                return lowest
            return root(lambda g: diode_balance(g, lift, loss16), lowest, min(vdd, lift + 1.0, self.mf.unit.vsb[-1]),
                        "M16 gate line")

        # the stacks' leakage losses lag one pass behind the nodes
        drain = follower_gate(gate, lift)
        settled = False
        for _ in range(OUTPUT_MIRROR_PASSES):
            loss16 = self.m16.loss(gate, lift, drain)[0]
            loss17 = self.m17.loss(gate, lift, out)[0]
            previous = (lift, gate)
            lift = root(lambda v: lift_balance(v, gate, drain), 1e-3, min(bias, gate), "ML lift node")
            gate = gate_line(lift, loss16)
            drain = follower_gate(gate, lift)
            if abs(lift - previous[0]) < 1e-6 and abs(gate - previous[1]) < 1e-6:
                settled = True
                break

        # near the off state the passes close in by a tenth or less each, so the lift node is solved with
        # the gate line inside it, and only the losses lag
        for _ in range(OUTPUT_MIRROR_PASSES if not settled else 0):
            loss16 = self.m16.loss(gate, lift, drain)[0]
            loss17 = self.m17.loss(gate, lift, out)[0]
            previous = (lift, gate)

            def nested(v):
                g = gate_line(v, loss16)
                return lift_balance(v, g, follower_gate(g, v))

            lift = root(nested, 1e-3, bias, "ML lift node with the gate line")
            gate = gate_line(lift, loss16)
            drain = follower_gate(gate, lift)
            if abs(lift - previous[0]) < 1e-6 and abs(gate - previous[1]) < 1e-6:
                settled = True
                break
        if not settled:
            raise ModelError(f"the output mirror's lift and gate nodes did not settle ({self.corner.name})")
        self.curves["lift"] = (lift, gate)
        sink = self.mb.current(bias, lift, gate)
        return self.m17.drain_current(gate, lift, out, loss17), {"lift": lift, "g": gate, "mo2": drain, "sink": sink}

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
            self.curves[name] = tuple(np.array(column) for column in zip(*reached))
        return self.curves[name]

    @staticmethod
    def lookup(curve, current, function):
        """A mirror's output from its curve, on which it runs nearly straight against the input."""
        currents, outputs = curve
        if not currents[0] <= current <= currents[-1]:
            return function(current)
        return float(np.interp(current, currents, outputs))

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
        return (self.ota.ibias + state["i1a"] + state["i1b"] + state["i2a"] + state["i2b"]
                + sourced + feed + parts["sink"])

    def operating_point(self):
        """Current, gm/ID, VGS, VDS and inversion level of every device group at INP = INN = OUT = VDD/2."""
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
            ("MCB", self.mcb, vcas, bias, vcas, self.ota.ibias),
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


def span(inputs, outputs, change=RANGE_CHANGE):
    """Full input span about zero over which the slope stays within change of its value at zero.

    The slope is the central difference of the samples, and the span ends at
    the last sample on each side that still holds; it is the whole sweep when
    every sample holds.
    """
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 3:
        raise ModelError(f"a range sweep needs at least three inputs with one output each, not "
                         f"{inputs.shape} and {outputs.shape}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ModelError("a range sweep holds a value that is not a number")
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("a range sweep's inputs do not rise")
    zero = np.flatnonzero(np.abs(inputs) < 1e-12)
    if len(zero) != 1 or zero[0] in (0, len(inputs) - 1):
        raise ModelError("a range sweep must hold zero input inside it")
    slopes = np.gradient(outputs, inputs)
    centre = int(zero[0])
    if slopes[centre] == 0:
        raise ModelError("the slope at zero input is zero, so no range can be taken against it")
    holds = np.abs(slopes / slopes[centre] - 1) <= change
    high = centre
    while high + 1 < len(inputs) and holds[high + 1]:
        high += 1
    low = centre
    while low > 0 and holds[low - 1]:
        low -= 1
    return float(inputs[high] - inputs[low])


def join_halves(up, down, step=RANGE_STEP):
    """Inputs and outputs of two centre-out sweeps as one rising sweep."""
    if len(up) < 2 or len(down) < 2 or len(up) != len(down):
        raise ModelError(f"the two halves of a sweep hold {len(up)} and {len(down)} points; "
                         f"each needs the same count, two or more")
    # each half solves vd = 0 afresh, so the two agree to the solver's tolerance only
    largest = max(abs(v) for v in (*up, *down))
    if abs(up[0] - down[0]) > HALVES_AGREE * largest:
        raise ModelError(f"the two halves of a sweep start at {up[0]:.6g} and {down[0]:.6g}, not at one point")
    points = len(up) - 1
    inputs = [k * step for k in range(-points, points + 1)]
    outputs = list(reversed(down[1:])) + [0.5 * (up[0] + down[0])] + list(up[1:])
    return np.array(inputs), np.array(outputs, dtype=float)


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
    """Voltage and conductance of the gm-C node, by Newton steps from VDD/2."""
    node = 0.5 * circuit.vdd
    for _ in range(SETTLE_STEPS):
        conductance = node_conductance(circuit, node)
        if not conductance > 0:
            raise ModelError(f"the gm-C node has a conductance of {conductance:.3g} S at {node:.4g} V, "
                             f"so it does not settle there ({circuit.corner.name})")
        step = node_current(circuit, node) / conductance
        node += step
        if abs(step) < 1e-5:
            break
    return node, conductance


def gate_conductance(circuit, node=None, step=5e-3):
    node = 0.5 * circuit.vdd if node is None else node
    return (circuit.inn_current(node + step) - circuit.inn_current(node - step)) / (2 * step)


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


# ---------------------------------------------------------------- noise
def noise_gm_id(table, device, gm_id, vds):
    """gm/ID held inside the span that the noise part tabulates at the bracketing VDS."""
    widths, lengths = list(table.grid.widths), list(table.grid.lengths)
    rows, _ = table.corners("noise gm/ID", {"width": device.w, "length": device.l, "noise_vds": vds},
                            ("width", "length", "noise_vds"))
    low, high = -math.inf, math.inf
    for row in rows:
        nodes = table.noise_data["gm_id"][row]
        nodes = nodes[np.isfinite(nodes)]
        if len(nodes) < 2:
            raise ModelError(f"the noise table holds no gm/ID span at W = {widths[row[0]] * 1e6:g} um, "
                             f"L = {lengths[row[1]] * 1e6:g} um ({table.label})")
        low, high = max(low, nodes[0]), min(high, nodes[-1])
    return min(max(gm_id, low), high)


def spectrum(stack, current, gm_id, vds, frequencies):
    """Drain current noise of a stack in A2/Hz.

    The unit's relative flicker noise falls with the unit count of the stack,
    and the white part is the unit's ratio to 2qI at the stack's current.
    """
    unit = stack.unit
    table, device = unit.table, unit.device
    grid = table.grid.noise_vds
    vds = min(max(vds, grid[0]), grid[-1])
    gm_id = noise_gm_id(table, device, gm_id, vds)
    count = stack.length * stack.parallel
    unit_current = current / stack.parallel
    white_ratio = table.noise_ratio(device.w, device.l, gm_id, "white", vds)
    flicker = []
    for f in (1, 10, 100):
        relative = table.noise_ratio(device.w, device.l, gm_id, f, vds)
        flicker.append(max(relative - white_ratio * 2 * CHARGE / unit_current, 1e-30 * relative) / count)
    logs = np.log(flicker)
    slope = (logs[2] - logs[1]) / math.log(10)
    f = np.asarray(frequencies, dtype=float)
    level = np.where(f <= 100, np.interp(np.log10(f), [0, 1, 2], logs), logs[2] + slope * np.log(f / 100))
    return white_ratio * 2 * CHARGE * current + np.exp(level) * current ** 2


def escape_share(circuit, state):
    """Share of a current injected between a pair drain and its source that leaves the side.

    The rest returns through the side's own units as its source node moves.
    It is the side's transconductance through the degeneration over the gm
    of its units at a fixed source.
    """
    common, step = 0.5 * circuit.vdd, GM_STEP / 2
    high, low = circuit.pair(common + step, common), circuit.pair(common - step, common)
    through = (high["i1a"] + high["i1b"] - low["i1a"] - low["i1b"]) / (2 * step)
    units = sum((device.current(common + step, state["s1"], state[node]) -
                 device.current(common - step, state["s1"], state[node])) / (2 * step)
                for device, node in ((circuit.m1a, "xa1"), (circuit.m1b, "xb1")))
    return through / units


def noise_sources(circuit):
    """(group, stack, channel current, gm/ID, VDS, gain to OUT, leakage) of every source that reaches OUT.

    The gain of a source ahead of a mirror is the mirror's small-signal slope,
    since at hot corners part of the branch current is leakage that no input
    current sets.  A stack's own channel noise is taken at its channel current.
    """
    points, state = circuit.operating_point()
    at = {p["group"]: p for p in points}
    common, vdd = 0.5 * circuit.vdd, circuit.vdd
    share = circuit.ota.pair.split / circuit.ota.pair.units
    escape = escape_share(circuit, state)
    mo2 = circuit.mirror_node()

    def first(current):
        return circuit.mirror(1, current, common)[0]

    def second(current):
        return circuit.output_mirror(circuit.mirror(2, current, mo2)[0], common)[0]

    slopes = {side: abs(chain(1.01 * split) - chain(0.99 * split)) / (0.02 * split)
              for side, split, chain in (("1", state["i1a"], first), ("2", state["i2a"], second))}

    # each source moves the split current of its own side and of the other side
    if circuit.ota.cascode.form == "pair":
        moves = {"a": (1 - share * (1 - escape), -share * escape),
                 "b": (-share * (1 - escape), -share * escape)}
    else:
        moves = {"a": (share * escape, -share * escape), "b": (share * escape, -share * escape)}
    moves["tail"] = (share * (1 - escape), share * escape)
    sources = []
    for side, other in (("1", "2"), ("2", "1")):
        def gain(move):
            return abs(slopes[side] * move[0] - slopes[other] * move[1])

        sources += [
            (f"M{side}a", getattr(circuit, f"m{side}a"), at[f"M{side}a"], gain(moves["a"])),
            (f"M{side}b", getattr(circuit, f"m{side}b"), at[f"M{side}b"], gain(moves["b"])),
            (f"tail {side}", circuit.m6, at["M6"], gain(moves["tail"])),
            (f"M10_{side}", circuit.m10_1, at["M10_1"], slopes[side]),
        ]
        # a cascode on one pair device passes its source's current whatever its own noise
        if circuit.ota.cascode.form == "splitter":
            sources += [
                (f"MC{side}A", getattr(circuit, f"mc{side}a"), at[f"MC{side}A"], (1 - share) * slopes[side]),
                (f"MC{side}B", getattr(circuit, f"mc{side}b"), at[f"MC{side}B"], share * slopes[side]),
            ]
    rows = [(name, stack, p["current"], p["gm_id"], p["vds"], gain, 0.0) for name, stack, p, gain in sources]

    # the output stacks at their channel current, with the shot noise of their leakage
    _, lifted = circuit.output_mirror(circuit.mirror(2, state["i2a"], mo2)[0], common)
    feed_slope = abs(second(1.01 * state["i2a"]) - second(0.99 * state["i2a"])) / \
        abs(circuit.mirror(2, 1.01 * state["i2a"], mo2)[0] - circuit.mirror(2, 0.99 * state["i2a"], mo2)[0])
    ends = [("M14_1", circuit.m14_1, at["M14_1"]["vgs"], 0.0, vdd - common, 1.0),
            ("M14_2", circuit.m14_2, at["M14_2"]["vgs"], 0.0, vdd - mo2, feed_slope),
            ("M16", circuit.m16, lifted["g"], lifted["lift"], lifted["mo2"], feed_slope),
            ("M17", circuit.m17, lifted["g"], lifted["lift"], common, 1.0)]
    for name, stack, vg, vs, vd, gain in ends:
        gate, junction, _ = stack.leakage(vg, vs, vd)
        rows.append((name, stack, stack.current(vg, vs, vd), at[name]["gm_id"], at[name]["vds"], gain,
                     gate + junction))
    return rows


def band(frequencies, density):
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequencies)))


def output_noise(circuit, capacitance, conductance):
    """RMS noise of the gm-C cell over NOISE_BAND, each source referred to OUT as a current."""
    low, high = NOISE_BAND
    count = int(NOISE_POINTS * math.log10(high / low)) + 1
    frequencies = np.logspace(math.log10(low), math.log10(high), count)
    total = np.zeros_like(frequencies)
    for name, stack, current, gm_id, vds, gain, leakage in noise_sources(circuit):
        # leakage enters along the stack, and the share k/n of node k reaches the drain: the mean of its square is 1/3
        own = spectrum(stack, current, gm_id, vds, frequencies) + 2 * CHARGE * abs(leakage) / 3
        total += own * gain ** 2
    density = total / (conductance ** 2 + (2 * math.pi * frequencies * capacitance) ** 2)
    return math.sqrt(band(frequencies, density))


# ---------------------------------------------------------------- mismatch
def sensitivities(point, tables, corner, figure):
    """The figure's change for one sigma of every group, as (group, change by Vt, change by current factor)."""
    base = Circuit(point, tables, corner)
    reference = figure(base)
    rows = []
    for group in base.groups():
        vt, factor = group.sigmas()
        changes = []
        for shift in ((vt, 1.0), (0.0, 1.0 + factor)):
            moved = Circuit(point, tables, corner, shifts={group.name: shift}, cache=base.curves)
            changes.append(figure(moved) - reference)
        rows.append((group.name, *changes))
    return base, reference, rows


def offset_sigma(point, tables, corner=TYPICAL):
    """Sigma of OUT - INP of the gm-C cell from the mismatch of every group, to first order."""
    return offset_contributions(point, tables, corner)[0]


def offset_contributions(point, tables, corner=TYPICAL):
    """Sigma of the offset and each group's share in volts, by threshold and by current factor.

    Each group's draw moves the current left on the gm-C node, and the node's
    conductance turns that into volts.
    """
    base, _, rows = sensitivities(point, tables, corner, node_current)
    conductance = node_conductance(base, 0.5 * base.vdd)
    rows = [(name, a / conductance, b / conductance) for name, a, b in rows]
    return math.sqrt(sum(a * a + b * b for _, a, b in rows)), rows


def direct_gm(circuit):
    common = 0.5 * circuit.vdd
    outputs = []
    for vd in (GM_STEP, -GM_STEP):
        state = circuit.pair(common + 0.5 * vd, common - 0.5 * vd)
        outputs.append(circuit.output_current(state["i1a"], state["i2a"], common))
    return (outputs[0] - outputs[1]) / (2 * GM_STEP)


def gm_spread(point, tables, corner=TYPICAL):
    """Sigma of ln gm from mismatch at the yield supply, and ln of the median gm there over gm at 1.2 V."""
    low = replace(corner, vdd=YIELD_VOLTAGE)
    _, reference, rows = sensitivities(point, tables, low, lambda circuit: math.log(direct_gm(circuit)))
    nominal = math.log(direct_gm(Circuit(point, tables, replace(corner, vdd=SUPPLY_VOLTAGE))))
    return math.sqrt(sum(a * a + b * b for _, a, b in rows)), reference - nominal, rows


# ---------------------------------------------------------------- node budget and full scale
def node_leakage(circuit):
    """Current that the OTA drives out of OUT at equal inputs, OUT held at VDD/2."""
    common = 0.5 * circuit.vdd
    state = circuit.pair(common, common)
    return circuit.output_current(state["i1a"], state["i2a"], common)


def full_scale(circuit, leakage):
    """The lesser output current change at either end of the linearity sweep."""
    common = 0.5 * circuit.vdd
    top = circuit.pair(common + 0.5 * RANGE_SPAN, common - 0.5 * RANGE_SPAN)
    bottom = circuit.pair(common - 0.5 * RANGE_SPAN, common + 0.5 * RANGE_SPAN)
    return min(abs(circuit.output_current(top["i1a"], top["i2a"], common) - leakage),
               abs(circuit.output_current(bottom["i1a"], bottom["i2a"], common) - leakage))


def node_budget(circuit, gm):
    """The currents into the gm-C node, each in volts over gm, and the OTA's full-scale current.

    The buffer's input current is zero until the decoupling buffer is built.
    """
    leakage = node_leakage(circuit)
    inn = circuit.inn_current()
    scale = full_scale(circuit, leakage)
    node = abs(inn) + abs(leakage)
    return {"inn_v": inn / gm, "buffer_v": 0.0, "leakage_v": leakage / gm, "node_v": node / gm,
            "full_scale": scale, "full_scale_over_node": scale / node if node > 0 else math.inf}


# ---------------------------------------------------------------- report
@dataclass(frozen=True)
class Figure:
    name: str
    text: str
    reason: str = ""

    @property
    def found(self):
        return not self.reason


class Report:
    """The figures of one corner, each found on its own, so that one that fails keeps the others."""

    def __init__(self):
        self.values = {}
        self.figures = []

    def add(self, name, function, show, *needs):
        missing = [need for need in needs if need not in self.values]
        if missing:
            self.figures.append(Figure(name, "", f"needs the {', '.join(missing)}, which was not found"))
            return
        try:
            value = function(*(self.values[need] for need in needs))
        except (TableError, kit.KitError) as error:
            self.figures.append(Figure(name, "", str(error)))
            return
        self.values[name] = value
        self.figures.append(Figure(name, show(value)))

    def note(self, name, text):
        self.figures.append(Figure(name, text))


def report(point, tables, corner, gds=None, with_range=False, with_mismatch=False):
    """(operating point rows or the reason that there are none, every figure) of the model at one corner."""
    circuit = Circuit(point, tables, corner)
    try:
        points = circuit.operating_point()[0]
    except TableError as error:
        points = str(error)

    show = units.show
    found = Report()
    found.add("gm", circuit.gm, lambda v: show(v, "S"))
    found.add("output conductance", circuit.output_conductance, lambda v: show(v, "S"))
    found.add("INN current", circuit.inn_current, lambda v: show(v, "A"))
    found.add("gm-C node", lambda: settle(circuit), lambda v: show(v[0], "V"))
    found.add("INN gate conductance", lambda node: gate_conductance(circuit, node[0]), lambda v: show(v, "S"),
              "gm-C node")
    found.add("gm-C offset", lambda node: node[0] - 0.5 * circuit.vdd, lambda v: show(v, "V"), "gm-C node")
    found.add("capacitor", lambda: capacitance(point, corner), lambda v: show(v, "F"))
    found.add("tau", lambda c, node: c / node[1], lambda v: show(v, "s"), "capacitor", "gm-C node")
    found.add("noise, 1 Hz to 1 kHz", lambda c, node: output_noise(circuit, c, node[1]), lambda v: show(v, "V"),
              "capacitor", "gm-C node")
    found.add("supply current", circuit.supply_current, lambda v: show(v, "A"))
    found.add("OUT leakage", lambda: node_leakage(circuit), lambda v: show(v, "A"))
    found.add("INN current over gm", lambda inn, gm: inn / gm, lambda v: show(v, "V"), "INN current", "gm")
    found.add("OUT leakage over gm", lambda leakage, gm: leakage / gm, lambda v: show(v, "V"), "OUT leakage", "gm")
    found.note("buffer input over gm", "not built")
    found.add("full scale", lambda leakage: full_scale(circuit, leakage), lambda v: show(v, "A"), "OUT leakage")
    found.add("full scale over node", lambda scale, inn, leakage: scale / (abs(inn) + abs(leakage)),
              lambda v: f"{v:.3g}", "full scale", "INN current", "OUT leakage")
    if with_range:
        found.add("linear range", lambda: circuit.linear_range()[0], lambda v: show(v, "V"))
    if gds is not None:
        found.add("area of the drawn cells", lambda: area(point, gds)[0], lambda v: f"{v * 1e12:.0f} um^2")
    if with_mismatch:
        found.add("offset sigma", lambda: offset_contributions(point, tables, corner), lambda v: show(v[0], "V"))
        found.add("largest offset share", lambda offset: max(offset[1], key=lambda r: r[1] ** 2 + r[2] ** 2)[0],
                  str, "offset sigma")
        found.add("sigma(ln gm) at 1.08 V", lambda: gm_spread(point, tables, corner), lambda v: f"{v[0]:.3f}")
        found.add("ln gm, 1.08 V over 1.2 V", lambda spread: spread[1], lambda v: f"{v:+.3f}",
                  "sigma(ln gm) at 1.08 V")
    return points, found.figures


# ---------------------------------------------------------------- area
def area(point, folder):
    """Bounding-box area of the drawn cells that the OTA uses, with the area per unit of each."""
    import klayout.db as db

    ota = point.ota
    rows = []
    for cell in (ota.tail, ota.pair, ota.degeneration, ota.cascode, ota.dump, ota.mirror, ota.mirror, ota.output):
        path = Path(folder) / f"{cell.name}.gds"
        if not path.is_file():
            raise ModelError(f"the area needs the drawn cell {path}; run make views")
        layout = db.Layout()
        layout.read(str(path))
        box = layout.top_cell().dbbox()
        rows.append((cell.name, cell.unit_count, box.width() * box.height() * 1e-12))
    return sum(r[2] for r in rows), [(name, count, a, a / count) for name, count, a in rows]


# ---------------------------------------------------------------- single units
def unit_current(tables, corner, device, vgs, vds):
    table = tables.table(device, corner.process, corner.table_temperature)
    return table.value("id", 0.5e-6, 0.5e-6, vgs, vds)
