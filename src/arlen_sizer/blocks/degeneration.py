# ----------------------------------------------------------------------------
# degeneration.py
# Source degeneration M3, M4 between the pair's sources
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import Device, DesignError, StackArray, check_count
from . import floorplan as fp
from .cell import Cell, require_model

NMOS = "sg13_lv_nmos"
KINDS = ("resistor", "triode")


@dataclass(frozen=True)
class Degeneration(Cell):
    """The two candidates of architecture section 1.4.

    resistor: one fixed-gate stack from S1 to S2 with its gate on VDD.
    triode:   M3 from S1 to S2 with its gate on INP and M4 from S2 to S1 with
              its gate on INN, as in the reference.
    """

    kind: str
    unit: Device
    length: int
    per_row: int = 8

    def __post_init__(self):
        if self.kind not in KINDS:
            raise DesignError(f"kind = {self.kind!r} is not a degeneration; allowed {', '.join(KINDS)}")
        require_model("unit", self.unit, NMOS)
        check_count("length", self.length)
        check_count("per_row", self.per_row)
        self.floorplan()

    @property
    def name(self):
        return f"degeneration_{self.kind}"

    @property
    def ports(self):
        if self.kind == "resistor":
            return ("S1", "S2", "VDD", "VSS")
        return ("S1", "S2", "INP", "INN", "VSS")

    @property
    def title(self):
        if self.kind == "resistor":
            return "Fixed-gate MOS resistor between the pair's sources"
        return "Gate-driven triode degeneration M3, M4"

    def arrays(self):
        if self.kind == "resistor":
            return [StackArray("MR", self.unit, 1, self.length, "S2", "VDD", "S1", "VSS")]
        return [
            StackArray("M3", self.unit, 1, self.length, "S2", "INP", "S1", "VSS"),
            StackArray("M4", self.unit, 1, self.length, "S1", "INN", "S2", "VSS"),
        ]

    def floorplan(self):
        if self.kind == "resistor":
            (resistor,) = self.arrays()
            pieces = fp.fold(resistor.chain(1), "VDD", self.per_row)
            rows = [fp.signal_row(f"resistor{k + 1}", self.unit, [piece], "VSS") for k, piece in enumerate(pieces)]
        else:
            first, second = self.arrays()
            # S1, M3 units, S2, M4 units, S1 in one diffusion
            chain = first.chain(1) + second.chain(1)[1:]
            gates = ["INP"] * self.length + ["INN"] * self.length
            rows = [fp.signal_row("triode", self.unit, [fp.segment(chain, gates)], "VSS")]
        return fp.plan(self.name, NMOS, "VSS", self.ports, fp.framed(rows, self.unit, "VSS"))
