# ----------------------------------------------------------------------------
# figures.py
# The model's figures at one corner as a report
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import kit, units
from ..tables import TableError
from .budget import area, full_scale, node_leakage
from .circuit import Circuit, capacitance, gate_conductance, settle
from .mismatch import gm_spread, offset_contributions
from .noise import output_noise

# ---------------------------------------------------------------- report
@dataclass(frozen=True)
class Figure:
    name: str
    text: str
    reason: str = ""

    @property
    def found(self):
        return not self.reason


class Report:
    """The figures of one corner, each found on its own, so that one that fails keeps the others."""

    def __init__(self):
        self.values = {}
        self.figures = []

    def add(self, name, function, show, *needs):
        missing = [need for need in needs if need not in self.values]
        if missing:
            self.figures.append(Figure(name, "", f"needs the {', '.join(missing)}, which was not found"))
            return
        try:
            value = function(*(self.values[need] for need in needs))
        except (TableError, kit.KitError) as error:
            self.figures.append(Figure(name, "", str(error)))
            return
        self.values[name] = value
        self.figures.append(Figure(name, show(value)))

    def note(self, name, text):
        self.figures.append(Figure(name, text))


def report(point, tables, corner, gds=None, with_range=False, with_mismatch=False):
    """(operating point rows or the reason that there are none, every figure) of the model at one corner."""
    circuit = Circuit(point, tables, corner)
    try:
        points = circuit.operating_point()[0]
    except TableError as error:
        points = str(error)

    show = units.show
    found = Report()
    found.add("gm", circuit.gm, lambda v: show(v, "S"))
    found.add("output conductance", circuit.output_conductance, lambda v: show(v, "S"))
    found.add("INN current", circuit.inn_current, lambda v: show(v, "A"))
    found.add("gm-C node", lambda: settle(circuit), lambda v: show(v[0], "V"))
    found.add("INN gate conductance", lambda node: gate_conductance(circuit, node[0]), lambda v: show(v, "S"),
              "gm-C node")
    found.add("gm-C offset", lambda node: node[0] - 0.5 * circuit.vdd, lambda v: show(v, "V"), "gm-C node")
    found.add("capacitor", lambda: capacitance(point, corner), lambda v: show(v, "F"))
    found.add("tau", lambda c, node: c / node[1], lambda v: show(v, "s"), "capacitor", "gm-C node")
    found.add("noise, 1 Hz to 1 kHz", lambda c, node: output_noise(circuit, c, node[1]), lambda v: show(v, "V"),
              "capacitor", "gm-C node")
    found.add("supply current", circuit.supply_current, lambda v: show(v, "A"))
    found.add("OUT leakage", lambda: node_leakage(circuit), lambda v: show(v, "A"))
    found.add("INN current over gm", lambda inn, gm: inn / gm, lambda v: show(v, "V"), "INN current", "gm")
    found.add("OUT leakage over gm", lambda leakage, gm: leakage / gm, lambda v: show(v, "V"), "OUT leakage", "gm")
    found.note("buffer input over gm", "not built")
    found.add("full scale", lambda leakage: full_scale(circuit, leakage), lambda v: show(v, "A"), "OUT leakage")
    found.add("full scale over node", lambda scale, inn, leakage: scale / (abs(inn) + abs(leakage)),
              lambda v: f"{v:.3g}", "full scale", "INN current", "OUT leakage")
    if with_range:
        found.add("linear range", lambda: circuit.linear_range()[0], lambda v: show(v, "V"))
    if gds is not None:
        found.add("area of the drawn cells", lambda: area(point, gds)[0], lambda v: f"{v * 1e12:.0f} um^2")
    if with_mismatch:
        found.add("offset sigma", lambda: offset_contributions(point, tables, corner), lambda v: show(v[0], "V"))
        found.add("largest offset share", lambda offset: max(offset[1], key=lambda r: r[1] ** 2 + r[2] ** 2)[0],
                  str, "offset sigma")
        found.add("sigma(ln gm) at 1.08 V", lambda: gm_spread(point, tables, corner), lambda v: f"{v[0]:.3f}")
        found.add("ln gm, 1.08 V over 1.2 V", lambda spread: spread[1], lambda v: f"{v:+.3f}",
                  "sigma(ln gm) at 1.08 V")
    return points, found.figures


