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


def mirror_arrays(unit, parallel, series):
    always_on = parallel // 3
    return [
        UnitArray("DA", unit, always_on, drain="IN", gate="IN", source="VDD", bulk="VDD"),
        UnitArray("DB", unit, parallel - always_on, drain="SWITCHED", gate="IN", source="VDD", bulk="VDD"),
        UnitArray("SW", unit, 1, drain="IN", gate="SEL300", source="SWITCHED", bulk="VDD"),
        UnitArray("ST", unit, series, drain="OUT", gate="IN", source="VDD", bulk="VDD", series=True),
    ]


@dataclass(frozen=True)
class SeriesParallelMirror(Cell):
    name: str = "spmirror"
    unit: Device = field(default_factory=default_unit)
    parallel: int = 12
    series: int = 75
    scale: int = 900
    stack_rows: int = 5

    ports = PORTS
    title = "Series-parallel PMOS mirror, 1/900 or 1/300"

    def __post_init__(self):
        if not self.unit.is_pmos:
            raise DesignError(f"unit.model = {self.unit.model!r} is not allowed; the mirror is drawn from sg13_lv_pmos units")
        check_count("parallel", self.parallel, 3)
        check_count("series", self.series, 1)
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
        return mirror_arrays(self.unit, self.parallel, self.series)

    # ---------------------------------------------------------------- floorplan
    def pair_drains(self):
        if self.parallel % 12:
            raise DesignError(f"parallel = {self.parallel} is not a multiple of 12; diode units are drawn as a symmetric row of drain-sharing pairs")
        pairs = self.parallel // 2
        pattern = (PAIR_PATTERN * (pairs // len(PAIR_PATTERN) + 1))[:pairs]
        return ["IN" if p == "A" else "SWITCHED" for p in pattern]

    def floorplan(self):
        per_row = self.series // self.stack_rows
        chain = ["VDD"] + UnitArray("ST", self.unit, self.series, "OUT", "IN", "VDD", "VDD", series=True).inner_nets() + ["OUT"]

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
