# ----------------------------------------------------------------------------
# bias.py
# Cascode gate bias VCAS in three forms
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import Device, StackArray, UnitArray, check_count
from . import floorplan as fp
from .cell import Cell, require_model

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FORMS = ("diode", "supply", "source")


def checked(cell, model, units, counts):
    """A drawn bias cell whose units are of one model and whose counts are whole, with its floorplan."""
    for field in units:
        require_model(field, getattr(cell, field), model)
    for field in counts:
        check_count(field, getattr(cell, field))
    cell.floorplan()


def folded_rows(prefix, array, gate, per_row, tie):
    """Rows of one unit size holding every stack of an array, each folded at per_row gates."""
    pieces = [piece for stack in range(1, array.stacks + 1) for piece in fp.fold(array.chain(stack), gate, per_row)]
    return [fp.signal_row(f"{prefix}{k + 1}", array.unit, [piece], tie) for k, piece in enumerate(pieces)]


# ---------------------------------------------------------------- fixed from VSS
@dataclass(frozen=True)
class BiasDiode(Cell):
    """MCB on the IBIAS line above the M5 diode, so VCAS sits a fixed height above VSS."""

    unit: Device
    length: int = 1
    per_row: int = 8
    name: str = "bias_diode"

    ports = ("VCAS", "NB", "VSS")
    title = "Cascode bias diode MCB above the M5 diode"
    form = "diode"

    def __post_init__(self):
        checked(self, NMOS, ("unit",), ("length", "per_row"))

    def cells(self):
        return [self]

    def arrays(self):
        return [StackArray("MCB", self.unit, 1, self.length, "VCAS", "VCAS", "NB", "VSS")]

    def floorplan(self):
        rows = folded_rows("bias", self.arrays()[0], "VCAS", self.per_row, "VSS")
        return fp.plan(self.name, NMOS, "VSS", self.ports, fp.framed(rows, self.unit, "VSS"))


# ---------------------------------------------------------------- replica of a dump unit
@dataclass(frozen=True)
class DumpReplica(Cell):
    """MRD, a diode at the dump units' density below VDD, and the pull-up MRP on its gate line DBR."""

    replica: Device
    replica_stacks: int
    replica_length: int
    source: Device
    source_length: int
    per_row: int = 8
    name: str = "bias_dump_replica"

    ports = ("DBR", "VCAS", "VDD", "VSS")
    title = "Dump replica MRD and pull-up MRP of the supply bias"

    def __post_init__(self):
        checked(self, PMOS, ("replica", "source"), ("replica_stacks", "replica_length", "source_length", "per_row"))

    def arrays(self):
        return [
            StackArray("MRD", self.replica, self.replica_stacks, self.replica_length, "DBR", "DBR", "VDD", "VDD"),
            StackArray("MRP", self.source, 1, self.source_length, "VCAS", "DBR", "VDD", "VDD"),
        ]

    def floorplan(self):
        replica, source = self.arrays()
        rows = folded_rows("replica", replica, "DBR", self.per_row, "VDD")
        rows += folded_rows("source", source, "DBR", self.per_row, "VDD")
        return fp.plan(self.name, PMOS, "VDD", self.ports, framed_mixed(rows, "VDD"))


@dataclass(frozen=True)
class CascodeReplica(Cell):
    """MRC, a diode of cascode units from VCAS onto DBR, and the sink MRS that draws DBR's current."""

    cascode: Device
    cascode_units: int
    sink: Device
    sink_stacks: int
    sink_length: int
    per_row: int = 8
    name: str = "bias_cascode_replica"

    ports = ("VCAS", "DBR", "NB", "VSS")
    title = "Cascode replica MRC and sink MRS of the supply bias"

    def __post_init__(self):
        checked(self, NMOS, ("cascode", "sink"), ("cascode_units", "sink_stacks", "sink_length", "per_row"))

    def arrays(self):
        return [
            UnitArray("MRC", self.cascode, self.cascode_units, "VCAS", "VCAS", "DBR", "VSS"),
            StackArray("MRS", self.sink, self.sink_stacks, self.sink_length, "DBR", "NB", "VSS", "VSS"),
        ]

    def floorplan(self):
        cascode, sink = self.arrays()
        rows = []
        for start in range(0, self.cascode_units, self.per_row):
            count = min(self.per_row, self.cascode_units - start)
            heads = fp.parallel_heads(["VCAS"] * count, "DBR")
            rows.append(fp.signal_row(f"cascode{len(rows) + 1}", self.cascode, [fp.segment(heads, ["VCAS"] * count)], "VSS"))
        rows += folded_rows("sink", sink, "NB", self.per_row, "VSS")
        return fp.plan(self.name, NMOS, "VSS", self.ports, framed_mixed(rows, "VSS"))


def framed_mixed(rows, tie):
    """Rows of two unit sizes between dummy rows of the first and the last row's unit.

    Each dummy row takes the gate count of the widest row of its own unit, so
    that a row of long units is not drawn as wide as a row of many short ones.
    """
    def dummy(name, row):
        width = max(fp.gate_count(r) for r in rows if (r["w"], r["l"]) == (row["w"], row["l"]))
        return {"name": name, "w": row["w"], "l": row["l"], "segments": [fp.segment([tie] * (width + 1), [tie] * width)]}

    return [dummy("dummy_bottom", rows[0]), *rows, dummy("dummy_top", rows[-1])]


@dataclass(frozen=True)
class SupplyBias:
    """VCAS that follows VDD, from the two replica cells.

    DBR sits where a dump unit's drain would, and MRC, at a lower density than
    the cascode units, lifts VCAS above DBR by a cascode's Vgs less a margin, so
    the pair drain X stays that margin below the dump drains DB at any supply.
    """

    replica: DumpReplica
    cascode: CascodeReplica

    form = "supply"
    name = "supply_bias"

    def cells(self):
        return [self.replica, self.cascode]

    def instances(self, nb):
        return [f"Xbias_replica DBR VCAS VDD VSS {self.replica.name}",
                f"Xbias_cascode VCAS DBR {nb} VSS {self.cascode.name}"]


# ---------------------------------------------------------------- replica of the pair's source
@dataclass(frozen=True)
class SourceBias(Cell):
    """VCAS from a replica of the pair's source, which follows the input common mode.

    MPR, one pair unit on each input, follows the inputs onto SR over the sink
    MPS.  MPU, mirrored from the diode MPD that the sink MPQ feeds, pushes a
    current down the cascode replica MRC and the shift diode MSH onto SR, so
    VCAS = SR + Vgs(MSH) + Vgs(MRC).  Both kinds of device sit in one cell, so
    it stays a schematic candidate and is not drawn.
    """

    pair: Device
    sink: Device
    sink_length: int
    mirror: Device
    mirror_length: int
    cascode: Device
    cascode_units: int
    shift: Device
    shift_length: int
    name: str = "bias_source_replica"

    ports = ("VCAS", "NB", "INP", "INN", "VDD", "VSS")
    title = "Pair-source replica bias of VCAS, a schematic candidate"
    form = "source"

    def cells(self):
        return [self]

    def __post_init__(self):
        for field in ("pair", "sink", "cascode", "shift"):
            require_model(field, getattr(self, field), NMOS)
        require_model("mirror", self.mirror, PMOS)
        for field in ("sink_length", "mirror_length", "cascode_units", "shift_length"):
            check_count(field, getattr(self, field))

    def arrays(self):
        return [
            UnitArray("MPRP", self.pair, 1, "VDD", "INP", "SR", "VSS"),
            UnitArray("MPRN", self.pair, 1, "VDD", "INN", "SR", "VSS"),
            StackArray("MPS", self.sink, 1, self.sink_length, "SR", "NB", "VSS", "VSS"),
            StackArray("MPQ", self.sink, 1, self.sink_length, "P", "NB", "VSS", "VSS"),
            StackArray("MPD", self.mirror, 1, 1, "P", "P", "VDD", "VDD"),
            StackArray("MPU", self.mirror, 1, self.mirror_length, "VCAS", "P", "VDD", "VDD"),
            UnitArray("MRC", self.cascode, self.cascode_units, "VCAS", "VCAS", "XS", "VSS"),
            StackArray("MSH", self.shift, 1, self.shift_length, "XS", "XS", "SR", "VSS"),
        ]

