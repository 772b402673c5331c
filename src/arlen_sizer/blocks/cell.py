# ----------------------------------------------------------------------------
# cell.py
# Common behaviour of drawn block cells
# ----------------------------------------------------------------------------

from ..devices import Device, DesignError
from ..netlist import subcircuit


class Cell:
    """A block with ports, unit arrays, a SPICE subcircuit and a floorplan."""

    name = ""
    ports = ()
    title = ""

    def arrays(self):
        raise NotImplementedError

    def spice(self):
        return subcircuit(self.name, self.ports, self.arrays(), title=self.title)

    @property
    def unit_count(self):
        return sum(array.count for array in self.arrays())

    @property
    def gate_area(self):
        return sum(array.gate_area for array in self.arrays())


def require_model(field, unit, model):
    if not isinstance(unit, Device):
        raise DesignError(f"{field} = {unit!r} is not a Device")
    if unit.model != model:
        raise DesignError(f"{field}.model = {unit.model!r} is not allowed; this block is drawn from {model} units")


def require_at_most(field, value, other, bound, reason):
    if value > bound:
        raise DesignError(f"{field} = {value} is above {other} = {bound}; {reason}")
