# ----------------------------------------------------------------------------
# frontend.py
# Devices, bias, loads and cascodes of the OTA
# ----------------------------------------------------------------------------

import math

import numpy as np

from ..tables import DESIGN_VSB, TableRangeError, thermal_voltage
from .lookup import unit_of
from .settings import CURVE_POINTS, CURVE_SPAN, LOW_VDS, NMOS, PMOS, ModelError
from .solvers import interpolate, root, root_near
from .stacks import Group, Stack

# ---------------------------------------------------------------- devices, bias and loads
class FrontEnd:
    """The OTA's devices, bias, diode loads and cascodes at one corner."""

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
        self.last = {}
        self.solved = {}
        self.clamped = set()
        self.build()
        # circuits of one corner share the curves that their mismatch draws leave alone
        self.curves = {} if cache is None else cache

    # ------------------------------------------------------------ devices
    def near(self, name, function, reference, low, high, what, width=5e-3):
        """A root searched first next to the last one of its name, kept as an offset from a reference voltage."""
        memory = self.last.setdefault(name, {})
        offset = memory.get("offset")
        found = root_near(function, None if offset is None else reference + offset, low, high, what, width, memory)
        memory["offset"] = found - reference
        return found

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
        try:
            base = unit_of(self.nmos if device.model == NMOS else self.pmos, device)
        except TableRangeError as error:
            raise ModelError(f"{name}: {error}; the tables in {self.folder} hold no "
                             f"{device.w * 1e6:g}/{device.l * 1e6:g} um unit. {self.tables_hint()}") from None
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
        self.build_bias()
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
            setattr(self, f"m14_{side}", Stack(self.unit(f"M14_{side}", mirror.unit), mirror.series, 1,
                                               top=self.unit(f"M14_{side}", mirror.drain_end)))
        self.m16 = Stack(self.unit("M16", output.unit), output.length, 1, top=self.unit("M16", output.drain_end))
        self.m17 = Stack(self.unit("M17", output.unit), output.length, 1, top=self.unit("M17", output.drain_end))
        self.mf = Stack(self.unit("MF", output.follower), output.follower_length, 1)
        self.mb = Stack(self.unit("MB", output.sink), output.sink_length, output.sink_stacks)
        self.ml = Stack(self.unit("ML", output.lift), output.lift_length, 1)

    def build_bias(self):
        bias = self.ota.bias
        if bias.form == "diode":
            self.mcb = Stack(self.unit("MCB", bias.unit), bias.length, 1)
        elif bias.form == "supply":
            replica, cascode = bias.replica, bias.cascode
            self.mrd = Stack(self.unit("MRD", replica.replica), replica.replica_length, replica.replica_stacks)
            self.mrp = Stack(self.unit("MRP", replica.source), replica.source_length, 1)
            self.mrc = Stack(self.unit("MRC", cascode.cascode), 1, cascode.cascode_units)
            self.mrs = Stack(self.unit("MRS", cascode.sink), cascode.sink_length, cascode.sink_stacks)
        else:
            raise ModelError(f"the model holds no {bias.form} form of the cascode bias; it solves the diode and "
                             f"supply forms, and the pair-source candidate is judged by ngspice alone")

    def bias_groups(self):
        bias = self.ota.bias
        if bias.form == "diode":
            return [Group("MCB", bias.unit, bias.length)]
        replica, cascode = bias.replica, bias.cascode
        return [Group("MRD", replica.replica, replica.replica_stacks * replica.replica_length),
                Group("MRP", replica.source, replica.source_length),
                Group("MRC", cascode.cascode, cascode.cascode_units),
                Group("MRS", cascode.sink, cascode.sink_stacks * cascode.sink_length)]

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
            *self.bias_groups(),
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
        if "bias" not in self.solved:
            key = ("bias", self.signature("M5"))
            if key not in self.curves:
                self.curves[key] = self.m5.diode(self.ota.ibias, "M5 bias diode")
            self.solved["bias"] = self.curves[key]
        return self.solved["bias"]

    @property
    def cascode_gate(self):
        """VCAS of the design's bias form."""
        if "vcas" not in self.solved:
            if self.ota.bias.form == "diode":
                self.solved["vcas"] = self.diode_gate()
            else:
                self.solved["vcas"] = self.supply_bias()["vcas"]
        return self.solved["vcas"]

    def diode_gate(self):
        """VCAS, where MCB carries Ibias with its source on NB, the M5 diode."""
        key = ("vcas", self.signature("M5", "MCB"))
        if key not in self.curves:
            nb, unit = self.bias, self.mcb.unit
            top = min(unit.vgs[-1] + unit.vt_shift, unit.vds[-1], self.vdd + 0.5 - nb)
            self.curves[key] = root(lambda v: self.mcb.current(v, nb, v) - self.ota.ibias, nb + 1e-3,
                                    nb + top, "MCB cascode bias diode")
        return self.curves[key]

    def supply_bias(self):
        """DBR and VCAS of the supply form, and the sink's current.

        MRS draws its current from DBR, which MRD and the pull-up MRP share;
        MRP's part comes back to DBR through the cascode replica MRC from VCAS.
        """
        key = ("supply bias", self.vdd, self.signature("M5", "MRD", "MRP", "MRC", "MRS"))
        if key in self.curves:
            return self.curves[key]
        vdd, nb = self.vdd, self.bias

        def pulled(r):
            """VCAS and the pull-up current with DBR at r."""
            def balance(v):
                return self.mrp.current(vdd - r, 0.0, vdd - v) - self.mrc.current(v, r, v)
            if balance(r + 1e-3) <= 0:
                # with DBR this close to VDD the pull-up is off, which only the bracket of DBR reaches
                return r, 0.0
            vcas = root(balance, r + 1e-3, vdd - 1e-3, "VCAS of the supply bias")
            return vcas, self.mrp.current(vdd - r, 0.0, vdd - vcas)

        def node(r):
            return self.mrs.current(nb, 0.0, r) - self.mrd.current(vdd - r, 0.0, vdd - r) - pulled(r)[1]

        # MRD's Vsg from 50 mV, where the sink wins, to 0.7 V, where MRD does; MRC's source on DBR
        # stays inside the VSB axis
        r = root(node, vdd - 0.7, min(vdd - 0.05, self.mrc.unit.vsb[-1]), "replica node DBR of the supply bias")
        vcas, pull = pulled(r)
        self.curves[key] = {"dbr": r, "vcas": vcas, "sink": self.mrs.current(nb, 0.0, r), "pull": pull}
        return self.curves[key]

    def tail(self, side, source):
        stack = self.m6 if side == 1 else self.m7
        return stack.current(self.bias, 0.0, source)

    def load_curve(self, name, stack, nominal):
        """Diode voltage below VDD against current, over CURVE_SPAN either way of the nominal current."""
        mine = ("load curve", name, nominal)
        if mine in self.solved:
            return self.solved[mine]
        unit = stack.unit
        key = (unit.device, unit.vt_shift, unit.current_factor, stack.length, stack.parallel, nominal)
        if key not in self.curves:
            reached = []
            for current in np.geomspace(nominal / CURVE_SPAN, nominal * CURVE_SPAN, CURVE_POINTS):
                try:
                    reached.append((math.log(current), stack.diode(current, f"{name} diode")))
                except ModelError:
                    # past the grid's top the curve ends, and a lookup there solves the diode itself
                    break
            if len(reached) < 2:
                raise ModelError(f"{name} carries {nominal:.3g} A nowhere on the grid ({self.corner.name})")
            self.curves[key] = tuple(list(column) for column in zip(*reached))
        self.solved[mine] = self.curves[key]
        return self.curves[key]

    def load(self, name, stack, nominal, current):
        """Diode voltage below VDD at a current."""
        logs, voltages = self.load_curve(name, stack, nominal)
        if not logs[0] <= math.log(current) <= logs[-1]:
            return stack.diode(current, name)
        return interpolate(math.log(current), logs, voltages)

    def load_current(self, name, stack, nominal, voltage):
        """Diode current at a voltage below VDD."""
        logs, voltages = self.load_curve(name, stack, nominal)
        if not voltages[0] <= voltage <= voltages[-1]:
            return stack.current(voltage, 0.0, voltage)
        return math.exp(interpolate(voltage, voltages, logs))

    def split_nominal(self):
        return self.ota.side_current * self.ota.pair.ratio

    def loads(self, side):
        """(name, diode stack, nominal current) of the split and the dumped drains of one side."""
        dumped = self.ota.side_current - self.split_nominal()
        if side == 1:
            return (("M10_1", self.m10_1, self.split_nominal()), ("MD1", self.md1, dumped))
        return (("M10_2", self.m10_2, self.split_nominal()), ("MD2", self.md2, dumped))

    # ------------------------------------------------------------ cascodes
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

    def cascode_source(self, name, stack, drain, current):
        """Source voltage of a cascode group that carries a current into its drain."""
        high = min(drain, stack.unit.vsb[-1])
        return self.near(("source", name), lambda x: stack.current(self.cascode_gate, x, drain) - current, 0.0, 0.0,
                         high, "cascode source node")

    def cascode_curve(self, name, stack, load):
        """Source voltage, drain voltage and current of a cascode group on its diode load.

        The curve runs over CURVE_SPAN either way of the load's nominal current,
        as (log current, source, drain) with the source rising.
        """
        mine = ("cascode curve", name)
        if mine in self.solved:
            return self.solved[mine]
        load_name, diode, nominal = load
        unit, vcas = stack.unit, self.cascode_gate
        # the two sides' groups share a curve until a mismatch draw sets them apart
        key = ("cascode", unit.device, unit.vt_shift, unit.current_factor, stack.parallel, diode.unit.device,
               diode.unit.vt_shift, diode.unit.current_factor, diode.length, diode.parallel, nominal, vcas)
        if key not in self.curves:
            reached = []
            for current in np.geomspace(nominal / CURVE_SPAN, nominal * CURVE_SPAN, CURVE_POINTS):
                try:
                    drain = self.vdd - self.load(load_name, diode, nominal, current)
                    reached.append((math.log(current), self.cascode_source(name, stack, drain, current), drain))
                except ModelError:
                    # a source past the VSB axis at low current, or a load past the grid at high current,
                    # ends the curve there; a lookup beyond solves the group itself
                    if current > nominal:
                        break
                    reached.clear()
            if len(reached) < 3:
                raise ModelError(f"cascode {name} carries {nominal:.3g} A nowhere on the grid ({self.corner.name})")
            logs, sources, drains = (list(column[::-1]) for column in zip(*reached))
            self.curves[key] = (logs, sources, drains)
        self.solved[mine] = self.curves[key]
        return self.curves[key]

    def cascode_current(self, name, stack, load, source):
        """Current and drain voltage of a cascode group with its source at a voltage."""
        logs, sources, drains = self.cascode_curve(name, stack, load)
        if not sources[0] <= source <= sources[-1]:
            return self.branch(stack, load, self.cascode_gate, source)
        return math.exp(interpolate(source, sources, logs)), interpolate(source, sources, drains)
