# ----------------------------------------------------------------------------
# spmirror.py
# Series-parallel PMOS mirror with the SEL300 switch
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ..devices import Device, DesignError, UnitArray, check_count, micron
from .cell import Cell

PORTS = ("IN", "OUT", "SEL300", "VDD", "VSS")

# Pairs of diode units share one drain diffusion; B pairs carry the switched
# two thirds, A pairs are always on.  Symmetric about the centre, so the A
# and B centroids coincide.
PAIR_PATTERN = "BABBAB"


def default_unit():
    return Device("sg13_lv_pmos", 0.15e-6, 1.0e-6)


def mirror_arrays(unit, parallel, series, drain_end=None):
    """Diode, switch and output stack; the stack's last unit at OUT is the drain end STE."""
    always_on = parallel // 3
    return [
        UnitArray("DA", unit, always_on, drain="IN", gate="IN", source="VDD", bulk="VDD"),
        UnitArray("DB", unit, parallel - always_on, drain="SWITCHED", gate="IN", source="VDD", bulk="VDD"),
        UnitArray("SW", unit, 1, drain="IN", gate="SEL300", source="SWITCHED", bulk="VDD"),
        UnitArray("ST", unit, series - 1, drain="STE", gate="IN", source="VDD", bulk="VDD", series=True),
        UnitArray("STE", drain_end or unit, 1, drain="OUT", gate="IN", source="STE", bulk="VDD"),
    ]


@dataclass(frozen=True)
class SeriesParallelMirror(Cell):
    name: str = "spmirror"
    unit: Device = field(default_factory=default_unit)
    parallel: int = 12
    series: int = 75
    scale: int = 900
    stack_rows: int = 5
    drain_end: Device = None

    ports = PORTS
    title = "Series-parallel PMOS mirror, 1/900 or 1/300"

    def __post_init__(self):
        if not self.unit.is_pmos:
            raise DesignError(f"unit.model = {self.unit.model!r} is not allowed; the mirror is drawn from sg13_lv_pmos units")
        if self.drain_end is None:
            object.__setattr__(self, "drain_end", self.unit)
        if not isinstance(self.drain_end, Device) or not self.drain_end.is_pmos:
            raise DesignError(f"drain_end = {self.drain_end!r} is not an sg13_lv_pmos unit")
        check_count("parallel", self.parallel, 3)
        check_count("series", self.series, 2)
        check_count("scale", self.scale, 3)
        check_count("stack_rows", self.stack_rows, 1)
        if self.parallel % 3:
            raise DesignError(f"parallel = {self.parallel} is not a multiple of 3; the switch removes two thirds of the diode units")
        if self.parallel * self.series != self.scale:
            raise DesignError(
                f"parallel x series = {self.parallel} x {self.series} = {self.parallel * self.series} "
                f"differs from scale = {self.scale}"
            )
        if self.series % self.stack_rows:
            raise DesignError(f"stack_rows = {self.stack_rows} does not divide series = {self.series}")
        self.pair_drains()

    # ---------------------------------------------------------------- arrays
    @property
    def always_on(self):
        return self.parallel // 3

    @property
    def switched(self):
        return self.parallel - self.always_on

    def arrays(self):
        return mirror_arrays(self.unit, self.parallel, self.series, self.drain_end)

    # ---------------------------------------------------------------- floorplan
    def pair_drains(self):
        if self.parallel % 12:
            raise DesignError(f"parallel = {self.parallel} is not a multiple of 12; diode units are drawn as a symmetric row of drain-sharing pairs")
        pairs = self.parallel // 2
        pattern = (PAIR_PATTERN * (pairs // len(PAIR_PATTERN) + 1))[:pairs]
        return ["IN" if p == "A" else "SWITCHED" for p in pattern]

    def floorplan(self):
        per_row = self.series // self.stack_rows
        stack = self.arrays()[3]
        chain = ["VDD"] + stack.inner_nets() + ["STE", "OUT"]
        if self.drain_end != self.unit:
            raise DesignError(f"drain_end = {micron(self.drain_end.w)}/{micron(self.drain_end.l)} differs from the unit "
                              f"{micron(self.unit.w)}/{micron(self.unit.l)}; the mirror's array draws one unit size, "
                              f"so such a drain end has a netlist but no layout yet")

        diffusions = ["VDD", "VDD"]
        for drain in self.pair_drains():
            diffusions += [drain, "VDD"]
        diffusions.append("VDD")
        diode = {"diffusions": diffusions, "gates": ["VDD"] + ["IN"] * self.parallel + ["VDD"]}
        switch = {"diffusions": ["SWITCHED", "IN"], "gates": ["SEL300"]}
        island = {"diffusions": ["VDD", "VDD"], "gates": ["VDD"]}

        stack_rows = []
        for row in range(self.stack_rows):
            nets = chain[row * per_row:(row + 1) * per_row + 1]
            if row % 2:
                nets = nets[::-1]
            series = {"diffusions": nets, "gates": ["IN"] * per_row}
            stack_rows.append({"name": f"stack{row + 1}", "segments": [island, series, island]})

        width = max(len(diode["gates"]) + 1, per_row + 2)
        dummy = {"diffusions": ["VDD"] * (width + 1), "gates": ["VDD"] * width}
        rows = [{"name": "dummy_bottom", "segments": [dummy]}]
        rows += stack_rows
        rows.append({"name": "diode", "segments": [diode, switch]})
        rows.append({"name": "dummy_top", "segments": [dummy]})
        return {
            "cell": self.name,
            "unit": {"model": self.unit.model, "w": micron(self.unit.w), "l": micron(self.unit.l)},
            "well": "VDD",
            "substrate": "VSS",
            "pins": list(PORTS),
            "rows": rows,
        }
