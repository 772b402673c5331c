# ----------------------------------------------------------------------------
# output.py
# Output mirror M16, M17 with lifted source and level shift
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import Device, StackArray, check_count
from . import floorplan as fp
from .cell import Cell, require_model

NMOS = "sg13_lv_nmos"


@dataclass(frozen=True)
class OutputMirror(Cell):
    """M16 diode stack and M17 output stack with their sources on LIFT.

    Each stack ends in a drain-end unit of its own size, M16E at IN and M17E
    at OUT, whose gate-drain and junction current set the hot output
    conductance (architecture, section 1.6).

    The follower MF holds the gate line G one Vgs below the M16 drain, so M16
    keeps Vds above Vgs even where its Vgs is near zero.  MB sinks the
    follower's current from G into LIFT, and the diode ML lifts LIFT above
    VSS with that current.  G can't fall below LIFT, so at hot corners the
    stacks' own current at Vgs = 0 must stay below the input current.
    """

    unit: Device
    length: int
    drain_end: Device
    follower: Device
    follower_length: int
    sink: Device
    sink_stacks: int
    sink_length: int
    lift: Device
    lift_length: int
    per_row: int = 10
    name: str = "output_mirror"

    ports = ("IN", "OUT", "NBIAS", "VDD", "VSS")
    title = "Output mirror M16, M17 with lifted source"

    def __post_init__(self):
        for field in ("unit", "drain_end", "follower", "sink", "lift"):
            require_model(field, getattr(self, field), NMOS)
        check_count("length", self.length, 2)
        for field in ("follower_length", "sink_stacks", "sink_length", "lift_length", "per_row"):
            check_count(field, getattr(self, field))
        self.floorplan()

    def arrays(self):
        # the last unit of each stack is its drain end, E16 and E17 below it
        return [
            StackArray("M16", self.unit, 1, self.length - 1, "E16", "G", "LIFT", "VSS"),
            StackArray("M17", self.unit, 1, self.length - 1, "E17", "G", "LIFT", "VSS"),
            StackArray("M16E", self.drain_end, 1, 1, "IN", "G", "E16", "VSS"),
            StackArray("M17E", self.drain_end, 1, 1, "OUT", "G", "E17", "VSS"),
            StackArray("MF", self.follower, 1, self.follower_length, "VDD", "IN", "G", "VSS"),
            StackArray("MB", self.sink, self.sink_stacks, self.sink_length, "G", "NBIAS", "LIFT", "VSS"),
            StackArray("ML", self.lift, 1, self.lift_length, "LIFT", "LIFT", "VSS", "VSS"),
        ]

    def floorplan(self):
        diode, output, diode_end, output_end, follower, sink, lift = self.arrays()
        rows = []

        # M16 and M17 folded side by side, so both stacks see the same rows
        first = fp.fold(diode.chain(1), "G", self.per_row)
        second = fp.fold(output.chain(1), "G", self.per_row)
        for k, (a, b) in enumerate(zip(first, second)):
            rows.append(fp.signal_row(f"mirror{k + 1}", self.unit, [a, b], "VSS"))
        ends = [fp.stack_segment(diode_end.chain(1), "G"), fp.stack_segment(output_end.chain(1), "G")]
        rows.append(fp.signal_row("drain_end", self.drain_end, ends, "VSS"))
        mirror = fp.framed(rows, self.unit, "VSS")

        # The mirror rows span more than twice the 20 um of LU.b in both
        # directions, so a ptap row halfway up keeps every unit near a tie.
        # Both stacks share each row and so meet it alike.
        middle = 1 + len(first) // 2
        mirror.insert(middle, fp.tie_row("tie"))

        # level shift and lift, one row each for their own unit
        bias = []
        for array, gate in ((follower, "IN"), (sink, "NBIAS"), (lift, "LIFT")):
            pieces = [piece for stack in range(1, array.stacks + 1) for piece in fp.fold(array.chain(stack), gate, self.per_row)]
            for k, piece in enumerate(pieces):
                bias.append(fp.signal_row(f"{array.name.lower()}{k + 1}", array.unit, [piece], "VSS"))
        return fp.plan(self.name, NMOS, "VSS", self.ports, mirror[:-1] + bias + mirror[-1:])
