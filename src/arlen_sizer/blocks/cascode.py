# ----------------------------------------------------------------------------
# cascode.py
# Weak-inversion cascode MC1, MC2
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import Device, DesignError, UnitArray, check_count
from . import floorplan as fp
from .cell import Cell, require_model
from .pair import QUAD, SPLIT_ROW

NMOS = "sg13_lv_nmos"
FORMS = ("pair", "splitter")


@dataclass(frozen=True)
class Cascode(Cell):
    """The cascode of architecture section 1.9 in one of two forms.

    pair:     the split is made in the pair; MC{s}A cascodes XA{s} onto DA{s}
              and MC{s}B cascodes XB{s} onto DB{s}.
    splitter: the pair's drains of a side are joined on X{s} and the cascode
              splits that current, MC{s}A onto DA{s} and MC{s}B onto DB{s}.
    """

    form: str
    unit: Device
    units: int = 61
    split: int = 1

    def __post_init__(self):
        if self.form not in FORMS:
            raise DesignError(f"form = {self.form!r} is not a cascode form; allowed {', '.join(FORMS)}")
        require_model("unit", self.unit, NMOS)
        check_count("units", self.units, 8)
        check_count("split", self.split)
        if self.split > self.units // 4:
            raise DesignError(f"split = {self.split} is above units / 4 = {self.units // 4}; the split units sit in one of four segments")
        self.floorplan()

    @property
    def name(self):
        return f"cascode_{self.form}"

    @property
    def ports(self):
        if self.form == "pair":
            return ("XA1", "XA2", "XB1", "XB2", "DA1", "DA2", "DB1", "DB2", "VCAS", "VSS")
        return ("X1", "X2", "DA1", "DA2", "DB1", "DB2", "VCAS", "VSS")

    @property
    def title(self):
        if self.form == "pair":
            return "Cascode MC1, MC2 on the split pair's drains"
        return "Common-gate splitter MC1, MC2, one unit in 61 to the mirrors"

    @property
    def ratio(self):
        return self.split / self.units

    def sources(self, side):
        """Source nets of the split and the dump units of one side."""
        if self.form == "pair":
            return f"XA{side}", f"XB{side}"
        return f"X{side}", f"X{side}"

    def arrays(self):
        rest = self.units - self.split
        arrays = []
        for side in (1, 2):
            split_source, dump_source = self.sources(side)
            arrays += [
                UnitArray(f"MC{side}A", self.unit, self.split, f"DA{side}", "VCAS", split_source, "VSS"),
                UnitArray(f"MC{side}B", self.unit, rest, f"DB{side}", "VCAS", dump_source, "VSS"),
            ]
        return arrays

    # ---------------------------------------------------------------- floorplan
    def segment_sizes(self):
        base, extra = divmod(self.units, len(QUAD))
        return [base + (1 if k < extra else 0) for k in range(len(QUAD))]

    def side_segments(self, side, count, split):
        """Segments of one side's units in a row, listed from the row's centre outwards."""
        split_source, dump_source = self.sources(side)
        drains = [f"DA{side}"] * split + [f"DB{side}"] * (count - split)
        if split_source == dump_source:
            return [fp.segment(fp.parallel_heads(drains, dump_source), ["VCAS"] * count)]

        # split units have their own source, so they take their own diffusion
        segments = []
        if split:
            segments.append(fp.segment(fp.parallel_heads(drains[:split], split_source), ["VCAS"] * split))
        if count > split:
            segments.append(fp.segment(fp.parallel_heads(drains[split:], dump_source), ["VCAS"] * (count - split)))
        return segments

    def floorplan(self):
        sizes = {1: self.segment_sizes(), 2: self.segment_sizes()}
        # the split row takes the largest segment of each side
        for side in sizes:
            sizes[side].sort()
            sizes[side] = sizes[side][:SPLIT_ROW] + [sizes[side][-1]] + sizes[side][SPLIT_ROW:-1]
        rows = []
        for number, pair in enumerate(QUAD):
            left, right = (int(group[1]) for group in pair)
            split = self.split if number == SPLIT_ROW else 0
            left_segments = self.side_segments(left, sizes[left][number], split)
            right_segments = self.side_segments(right, sizes[right][number], split)
            # the left side mirrored, so both sides start at the centre
            mirrored = [{"diffusions": s["diffusions"][::-1], "gates": s["gates"][::-1]} for s in reversed(left_segments)]
            rows.append(fp.signal_row(f"cascode{number + 1}", self.unit, mirrored + right_segments, "VSS"))
        return fp.plan(self.name, NMOS, "VSS", self.ports, fp.framed(rows, self.unit, "VSS"))
