# ----------------------------------------------------------------------------
# pair.py
# Split input pair M1, M2 and dump diodes MD1, MD2
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import Device, DesignError, StackArray, UnitArray, check_count
from . import floorplan as fp
from .cell import Cell, require_model

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Rows of the cross-coupled quad, bottom to top: the group of the left and of
# the right segment.  M1a and M2a meet at the centre of the second row.
QUAD = [("M2", "M1"), ("M1", "M2"), ("M2", "M1"), ("M1", "M2")]
SPLIT_ROW = 1


@dataclass(frozen=True)
class SplitPair(Cell):
    unit: Device
    units: int = 61
    split: int = 1
    name: str = "split_pair"

    ports = ("INP", "INN", "S1", "S2", "DA1", "DA2", "DB1", "DB2", "VSS")
    title = "Split input pair M1, M2, one unit in 61 to the mirrors"

    def __post_init__(self):
        require_model("unit", self.unit, NMOS)
        check_count("units", self.units, 8)
        check_count("split", self.split)
        if self.split > self.units // 4:
            raise DesignError(f"split = {self.split} is above units / 4 = {self.units // 4}; the split units sit in one of four segments")
        self.floorplan()

    @property
    def ratio(self):
        """Split fraction, drain current of M1a over the source current of M1."""
        return self.split / self.units

    def arrays(self):
        rest = self.units - self.split
        return [
            UnitArray("M1A", self.unit, self.split, "DA1", "INP", "S1", "VSS"),
            UnitArray("M1B", self.unit, rest, "DB1", "INP", "S1", "VSS"),
            UnitArray("M2A", self.unit, self.split, "DA2", "INN", "S2", "VSS"),
            UnitArray("M2B", self.unit, rest, "DB2", "INN", "S2", "VSS"),
        ]

    def segment_sizes(self):
        base, extra = divmod(self.units, len(QUAD))
        return [base + (1 if k < extra else 0) for k in range(len(QUAD))]

    def floorplan(self):
        sides = {"M1": ("INP", "S1", "DA1", "DB1"), "M2": ("INN", "S2", "DA2", "DB2")}
        sizes = {"M1": self.segment_sizes(), "M2": self.segment_sizes()}
        # the split row takes the largest segment of each side
        for group in sizes:
            sizes[group].sort()
            sizes[group] = sizes[group][:SPLIT_ROW] + [sizes[group][-1]] + sizes[group][SPLIT_ROW:-1]
        rows = []
        for number, (left, right) in enumerate(QUAD):
            segments = []
            for position, group in (("left", left), ("right", right)):
                gate, source, split_drain, dump_drain = sides[group]
                count = sizes[group][number]
                split = self.split if number == SPLIT_ROW else 0
                # drains listed from the row's centre outwards
                drains = [split_drain] * split + [dump_drain] * (count - split)
                heads = fp.parallel_heads(drains, source)
                if position == "left":
                    heads = heads[::-1]
                segments.append(fp.segment(heads, [gate] * count))
            rows.append(fp.signal_row(f"quad{number + 1}", self.unit, segments, "VSS"))
        return fp.plan(self.name, NMOS, "VSS", self.ports, fp.framed(rows, self.unit, "VSS"))


@dataclass(frozen=True)
class DumpDiodes(Cell):
    unit: Device
    stacks: int = 1
    length: int = 1
    name: str = "dump_diodes"

    ports = ("DB1", "DB2", "VDD", "VSS")
    title = "Dump diodes MD1, MD2 of the split pair"

    def __post_init__(self):
        require_model("unit", self.unit, PMOS)
        check_count("stacks", self.stacks)
        check_count("length", self.length)
        self.floorplan()

    def arrays(self):
        return [
            StackArray("MD1", self.unit, self.stacks, self.length, "DB1", "DB1", "VDD", "VDD"),
            StackArray("MD2", self.unit, self.stacks, self.length, "DB2", "DB2", "VDD", "VDD"),
        ]

    def floorplan(self):
        first, second = self.arrays()
        rows = []
        for stack in range(1, self.stacks + 1):
            # MD1 left in odd rows and right in even rows, for a common centroid
            a, b = (first, second) if stack % 2 else (second, first)
            segment = fp.back_to_back(a.chain(stack), a.drain, b.chain(stack), b.drain)
            rows.append(fp.signal_row(f"dump{stack}", self.unit, [segment], "VDD"))
        return fp.plan(self.name, PMOS, "VDD", self.ports, fp.framed(rows, self.unit, "VDD"))
