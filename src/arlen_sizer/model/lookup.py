# ----------------------------------------------------------------------------
# lookup.py
# Table look-up of one unit size at one corner
# ----------------------------------------------------------------------------

import math
import weakref
from bisect import bisect_right

import numpy as np

from ..tables import TableRangeError, thermal_voltage
from .settings import FORWARD_VDS, LOW_VDS, STRONG_OFFSET, ModelError

AXES = (("vsb", "VSB"), ("vds", "VDS"), ("vgs", "VGS"))

# units already sliced from each table, which a process keeps as long as the table
BUILT = weakref.WeakKeyDictionary()


def unit_of(table, device):
    """The unit of a device in a table, sliced and prepared once per process."""
    units = BUILT.setdefault(table, {})
    key = (device.model, device.w, device.l)
    if key not in units:
        units[key] = Unit(table, device)
    return units[key]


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
        self.ut = thermal_voltage(table.manifest["temperature"])
        values = {q: self.slice(q) for q in self.QUANTITIES}
        for q, block in values.items():
            if not np.all(np.isfinite(block)):
                raise ModelError(f"the table's {q} holds a value that is not a finite number ({self.label})")
        # the junctions' current rises over a few UT of reverse bias and then barely moves, so the
        # bulk current is interpolated over that rise and multiplied back
        rise = np.array([[self.junction_rise(b, d) for d in self.vds] for b in self.vsb])
        values["ib"] = values["ib"] / rise[:, :, None]
        # the drain current rises as 1 - exp(-VDS/UT) in weak inversion, which a log scale bends
        # between the VDS points, so that rise is taken out the same way; a diode near 0.1 V
        # otherwise gains a tenth on its slope
        for q in ("id", "id_channel"):
            values[q] = values[q] / np.array([self.drain_rise(d) for d in self.vds])[None, :, None]
        self.values = values
        self.logs, self.signs, self.flat = {}, {}, {}
        for q, block in values.items():
            magnitude = np.abs(block)
            self.logs[q] = np.log(np.where(magnitude > 0, magnitude, 1.0))
            self.signs[q] = np.sign(block)
            # tuples of floats drop out of the garbage collector's scans, which lists of them would slow
            self.flat[q] = tuple(tuple(part.ravel().tolist()) for part in (block, self.logs[q], self.signs[q]))
        self.step_vsb, self.step_vds = len(self.vds) * len(self.vgs), len(self.vgs)
        # the gate parts and the bulk current of each grid point side by side, read together along long stacks
        leaks = self.GATE_PARTS + ("ib",)
        self.leak_logs = tuple(zip(*(self.flat[q][1] for q in leaks)))
        self.leak_signs = tuple(zip(*(self.flat[q][2] for q in leaks)))
        self.last_vsb, self.last_vds, self.last_vgs = len(self.vsb) - 2, len(self.vds) - 2, len(self.vgs) - 2

    @property
    def label(self):
        return f"{self.device.model} {self.device.w * 1e6:g}/{self.device.l * 1e6:g} um, {self.table.label}"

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

    # ------------------------------------------------------------ scalar look-up
    def bracket(self, axis, value, name):
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise TableRangeError(f"{name} = {value:.6g} V is outside the grid's {axis[0]:g} to {axis[-1]:g} V "
                                  f"({self.label})")
        index = bisect_right(axis, value) - 1
        if index < 0:
            index = 0
        elif index > len(axis) - 2:
            index = len(axis) - 2
        t = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, (0.0 if t < 0.0 else 1.0 if t > 1.0 else t)

    def cells(self, vgs, vds, vsb):
        """Flat indices and weights of the grid points around a point, those of zero weight left out."""
        # the three brackets are written out, for this runs some ten thousand times a corner
        axis = self.vsb
        if not axis[0] - 1e-12 <= vsb <= axis[-1] + 1e-12:
            self.bracket(axis, vsb, "VSB")
        b = bisect_right(axis, vsb) - 1
        b = 0 if b < 0 else self.last_vsb if b > self.last_vsb else b
        tb = (vsb - axis[b]) / (axis[b + 1] - axis[b])
        axis = self.vds
        if not axis[0] - 1e-12 <= vds <= axis[-1] + 1e-12:
            self.bracket(axis, vds, "VDS")
        d = bisect_right(axis, vds) - 1
        d = 0 if d < 0 else self.last_vds if d > self.last_vds else d
        td = (vds - axis[d]) / (axis[d + 1] - axis[d])
        axis = self.vgs
        if not axis[0] - 1e-12 <= vgs <= axis[-1] + 1e-12:
            self.bracket(axis, vgs, "VGS")
        g = bisect_right(axis, vgs) - 1
        g = 0 if g < 0 else self.last_vgs if g > self.last_vgs else g
        tg = (vgs - axis[g]) / (axis[g + 1] - axis[g])
        base = b * self.step_vsb + d * self.step_vds + g

        # an axis on which the point sits on a grid line drops out, with its weight of one
        free = []
        for step, t in ((self.step_vsb, tb), (self.step_vds, td), (1, tg)):
            if t >= 1.0:
                base += step
            elif t > 0.0:
                free.append((step, t))
        if len(free) == 3:
            (s1, t1), (s2, t2), (s3, t3) = free
            u1, u2, u3 = 1 - t1, 1 - t2, 1 - t3
            a, c, e, f = u1 * u2, u1 * t2, t1 * u2, t1 * t2
            i, j = base + s1, base + s2
            k = i + s2
            return ((base, base + s3, j, j + s3, i, i + s3, k, k + s3),
                    (a * u3, a * t3, c * u3, c * t3, e * u3, e * t3, f * u3, f * t3))
        if len(free) == 2:
            (s1, t1), (s2, t2) = free
            u1, u2 = 1 - t1, 1 - t2
            i = base + s1
            return (base, base + s2, i, i + s2), (u1 * u2, u1 * t2, t1 * u2, t1 * t2)
        if len(free) == 1:
            (s1, t1), = free
            return (base, base + s1), (1 - t1, t1)
        return (base,), (1.0,)

    def interpolate(self, quantity, cells):
        """A log-scale blend where every corner keeps one sign, a straight line elsewhere."""
        values, logs, signs = self.flat[quantity]
        indices, weights = cells
        sign = signs[indices[0]]
        if sign:
            for index in indices:
                if signs[index] != sign:
                    break
            else:
                return sign * math.exp(sum([w * logs[i] for i, w in zip(indices, weights)]))
        return sum([w * values[i] for i, w in zip(indices, weights)])

    def value(self, quantity, vgs, vds, vsb):
        vgs = vgs - self.vt_shift
        if vds < LOW_VDS:
            if vds < 0:
                raise ModelError(f"{quantity}: VDS = {vds:.4g} V is negative ({self.label})")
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
        result = self.interpolate(quantity, self.cells(vgs, vds, vsb))
        if quantity == "ib":
            return result * self.junction_rise(vsb, vds)
        if quantity in self.GATE_PARTS:
            return result
        return result * self.current_factor * (1 - math.exp(-vds / self.ut))

    def current(self, vgs, vds, vsb):
        return self.value("id", vgs, vds, vsb)

    def channel(self, vgs, vds, vsb):
        return self.value("id_channel", vgs, vds, vsb)

    def gate(self, vgs, vds, vsb):
        """Gate current, its parts summed after interpolation since the whole changes sign."""
        return self.gate_parts(vgs, vds, vsb)[0]

    def gate_parts(self, vgs, vds, vsb):
        """Gate current and its gate-to-bulk part, which leaves through the bulk and not the channel."""
        if vds < LOW_VDS:
            if vds < 0:
                raise ModelError(f"gate current: VDS = {vds:.4g} V is negative ({self.label})")
            vds = LOW_VDS
        cells = self.cells(vgs - self.vt_shift, vds, vsb)
        parts = [self.interpolate(part, cells) for part in self.GATE_PARTS]
        return sum(parts), parts[self.GATE_PARTS.index("igb")]

    def gate_and_bulk(self, vgs, vsb):
        """Gate current, bulk current and the gate-to-bulk part at the grid's lowest VDS, as an inner unit of a long stack sees it.

        Where every part keeps its sign over the cell, the five log-scale blends
        run in one loop; elsewhere each part is blended on its own.
        """
        cells = self.cells(vgs - self.vt_shift, LOW_VDS, vsb)
        indices, weights = cells
        signs = self.leak_signs
        first = signs[indices[0]]
        if 0 not in first and all(signs[index] == first for index in indices):
            logs = self.leak_logs
            a = b = c = d = e = 0.0
            for index, weight in zip(indices, weights):
                row = logs[index]
                a += weight * row[0]
                b += weight * row[1]
                c += weight * row[2]
                d += weight * row[3]
                e += weight * row[4]
            tunnel = first[3] * math.exp(d)
            gate = first[0] * math.exp(a) + first[1] * math.exp(b) + first[2] * math.exp(c) + tunnel
            bulk = first[4] * math.exp(e)
        else:
            parts = [self.interpolate(part, cells) for part in self.GATE_PARTS]
            gate, tunnel = sum(parts), parts[3]
            bulk = self.interpolate("ib", cells)
        return gate, bulk * self.junction_rise(vsb, LOW_VDS), tunnel

    def forward(self, vg, vx):
        """Channel current of the unit with its source at vx and its drain far off (EKV forward part).

        The drain is read at FORWARD_VDS in weak inversion and further off in
        strong inversion, where saturation needs more than the threshold's excess.
        """
        vgs = vg - vx
        vds = max(FORWARD_VDS, vgs - STRONG_OFFSET)
        # the reverse part left at that drain voltage is taken out on the weak-inversion law
        return self.channel(vgs, vds, vx) / (1 - math.exp(-vds / self.ut))
