# ----------------------------------------------------------------------------
# devices.py
# Unit transistors and arrays of identical units
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

GRID = 5e-9

# ---------------------------------------------------------------- model range
# Width is per unit and finger; the kit's PSP cards are scaled over this range.
MODELS = {
    "sg13_lv_nmos": {"w": (0.15e-6, 10e-6), "l": (0.13e-6, 10e-6), "well": None},
    "sg13_lv_pmos": {"w": (0.15e-6, 10e-6), "l": (0.13e-6, 10e-6), "well": "nwell"},
}

NET_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class DesignError(ValueError):
    pass


def micron(value):
    return f"{value * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def check_length(field, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{field} = {value!r} is not a number; allowed {micron(low)} to {micron(high)}")
    if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
        raise DesignError(f"{field} = {micron(value)} is outside the model range {micron(low)} to {micron(high)}")
    if not on_grid(value):
        raise DesignError(f"{field} = {value * 1e6:.6g}u is off the 5 nm grid; allowed {micron(low)} to {micron(high)} in 5 nm steps")


def check_count(field, value, low=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{field} = {value!r} is not a whole number of units; allowed {low} or more")
    if value < low:
        raise DesignError(f"{field} = {value} is below {low}; allowed {low} or more")


def check_net(field, value):
    if not isinstance(value, str) or not NET_NAME.match(value):
        raise DesignError(f"{field} = {value!r} is not a net name; allowed a letter then letters, digits or _")


# ---------------------------------------------------------------- unit device
@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float

    def __post_init__(self):
        if self.model not in MODELS:
            raise DesignError(f"model = {self.model!r} is not a device of the kit; allowed {', '.join(MODELS)}")
        limits = MODELS[self.model]
        check_length("w", self.w, *limits["w"])
        check_length("l", self.l, *limits["l"])

    @property
    def is_pmos(self):
        return self.model == "sg13_lv_pmos"

    @property
    def area(self):
        return self.w * self.l

    def spice(self, name, drain, gate, source, bulk):
        return f"X{name} {drain} {gate} {source} {bulk} {self.model} w={micron(self.w)} l={micron(self.l)} ng=1"


# ---------------------------------------------------------------- unit arrays
class Units:
    """Terminals, netlist lines and gate area shared by the array kinds."""

    def check_terminals(self):
        check_net("name", self.name)
        if not isinstance(self.unit, Device):
            raise DesignError(f"unit = {self.unit!r} is not a Device")
        for field in ("drain", "gate", "source", "bulk"):
            check_net(field, getattr(self, field))

    def spice_lines(self):
        return [self.unit.spice(*t) for t in self.terminals()]

    @property
    def gate_area(self):
        return self.count * self.unit.area


@dataclass(frozen=True)
class UnitArray(Units):
    name: str
    unit: Device
    count: int
    drain: str
    gate: str
    source: str
    bulk: str
    series: bool = False

    def __post_init__(self):
        self.check_terminals()
        check_count("count", self.count)

    def inner_nets(self):
        if not self.series:
            return []
        return [f"{self.name.lower()}{k}" for k in range(1, self.count)]

    def terminals(self):
        """(instance, drain, gate, source, bulk) for every unit, source end first."""
        if self.series:
            chain = [self.source] + self.inner_nets() + [self.drain]
            return [(f"{self.name}{k + 1}", chain[k + 1], self.gate, chain[k], self.bulk) for k in range(self.count)]
        return [(f"{self.name}{k + 1}", self.drain, self.gate, self.source, self.bulk) for k in range(self.count)]


# ---------------------------------------------------------------- parallel stacks
@dataclass(frozen=True)
class StackArray(Units):
    """Parallel stacks, each a series chain of identical units with common gates."""

    name: str
    unit: Device
    stacks: int
    length: int
    drain: str
    gate: str
    source: str
    bulk: str

    def __post_init__(self):
        self.check_terminals()
        check_count("stacks", self.stacks)
        check_count("length", self.length)

    def chain(self, stack):
        """Nets of one stack from source to drain."""
        inner = [f"{self.name.lower()}_{stack}_{k}" for k in range(1, self.length)]
        return [self.source] + inner + [self.drain]

    def terminals(self):
        rows = []
        for stack in range(1, self.stacks + 1):
            nets = self.chain(stack)
            for k in range(self.length):
                rows.append((f"{self.name}_{stack}_{k + 1}", nets[k + 1], self.gate, nets[k], self.bulk))
        return rows

    @property
    def count(self):
        return self.stacks * self.length
