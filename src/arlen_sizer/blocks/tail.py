# ----------------------------------------------------------------------------
# tail.py
# Bias diode M5 and tail sources M6, M7
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import Device, DesignError, StackArray, check_count
from . import floorplan as fp
from .cell import Cell, require_at_most, require_model

NMOS = "sg13_lv_nmos"


@dataclass(frozen=True)
class TailBias(Cell):
    unit: Device
    bias_stacks: int
    tail_stacks: int
    length: int = 1
    stacks_per_row: int = 8
    name: str = "tail_bias"

    ports = ("IBIAS", "S1", "S2", "VSS")
    title = "Bias diode M5 and tail sources M6, M7"

    def __post_init__(self):
        require_model("unit", self.unit, NMOS)
        check_count("bias_stacks", self.bias_stacks)
        check_count("tail_stacks", self.tail_stacks)
        check_count("length", self.length)
        check_count("stacks_per_row", self.stacks_per_row, 2)
        require_at_most("tail_stacks", self.tail_stacks, "bias_stacks", self.bias_stacks,
                        "the tail ratio k runs from 1 down (architecture, section 1.9)")
        if self.stacks_per_row % 2:
            raise DesignError(f"stacks_per_row = {self.stacks_per_row} is odd; stacks are drawn back to back in pairs")
        self.floorplan()

    @property
    def ratio(self):
        return self.tail_stacks / self.bias_stacks

    def arrays(self):
        return [
            StackArray("M5", self.unit, self.bias_stacks, self.length, "IBIAS", "IBIAS", "VSS", "VSS"),
            StackArray("M6", self.unit, self.tail_stacks, self.length, "S1", "IBIAS", "VSS", "VSS"),
            StackArray("M7", self.unit, self.tail_stacks, self.length, "S2", "IBIAS", "VSS", "VSS"),
        ]

    def floorplan(self):
        arrays = {array.name: array for array in self.arrays()}
        order = fp.centroid_order({name: array.stacks for name, array in arrays.items()})
        taken = {name: 0 for name in arrays}
        chains = []
        for name in order:
            taken[name] += 1
            chains.append(arrays[name].chain(taken[name]))

        # stacks back to back on their VSS head
        rows = []
        for start in range(0, len(chains), self.stacks_per_row):
            group = chains[start:start + self.stacks_per_row]
            segments = []
            for k in range(0, len(group) - 1, 2):
                segments.append(fp.back_to_back(group[k], "IBIAS", group[k + 1], "IBIAS"))
            if len(group) % 2:
                segments.append(fp.stack_segment(group[-1], "IBIAS"))
            rows.append(fp.signal_row(f"tail{len(rows) + 1}", self.unit, segments, "VSS"))
        return fp.plan(self.name, NMOS, "VSS", self.ports, fp.framed(rows, self.unit, "VSS"))
