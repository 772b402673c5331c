# ----------------------------------------------------------------------------
# budget.py
# Node budget, full scale and area
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from .circuit import Circuit
from .settings import RANGE_SPAN, ModelError

# ---------------------------------------------------------------- node budget and full scale
def node_leakage(circuit):
    """Current that the OTA drives out of OUT at equal inputs, OUT held at VDD/2."""
    common = 0.5 * circuit.vdd
    state = circuit.pair(common, common)
    return circuit.output_current(state["i1a"], state["i2a"], common)


def full_scale(circuit, leakage):
    """The lesser output current change at either end of the linearity sweep."""
    common = 0.5 * circuit.vdd
    top = circuit.pair(common + 0.5 * RANGE_SPAN, common - 0.5 * RANGE_SPAN)
    bottom = circuit.pair(common - 0.5 * RANGE_SPAN, common + 0.5 * RANGE_SPAN)
    return min(abs(circuit.output_current(top["i1a"], top["i2a"], common) - leakage),
               abs(circuit.output_current(bottom["i1a"], bottom["i2a"], common) - leakage))


def full_scale_current(point, tables, corner):
    """The full-scale current of a design point at one corner, on its own."""
    circuit = Circuit(point, tables, corner)
    return full_scale(circuit, node_leakage(circuit))


def node_budget(circuit, gm):
    """The currents into the gm-C node, each in volts over gm, and the OTA's full-scale current.

    The buffer's input current is zero until the decoupling buffer is built.
    """
    leakage = node_leakage(circuit)
    inn = circuit.inn_current()
    scale = full_scale(circuit, leakage)
    node = abs(inn) + abs(leakage)
    return {"inn_v": inn / gm, "buffer_v": 0.0, "leakage_v": leakage / gm, "node_v": node / gm,
            "full_scale": scale, "full_scale_over_node": scale / node if node > 0 else math.inf}


# ---------------------------------------------------------------- area
def area(point, folder):
    """Bounding-box area of the drawn cells that the OTA uses, with the area per unit of each."""
    import klayout.db as db

    ota = point.ota
    rows = []
    for cell in (ota.tail, ota.pair, ota.degeneration, ota.cascode, ota.dump, ota.mirror, ota.mirror, ota.output):
        path = Path(folder) / f"{cell.name}.gds"
        if not path.is_file():
            raise ModelError(f"the area needs the drawn cell {path}; run make views")
        layout = db.Layout()
        layout.read(str(path))
        box = layout.top_cell().dbbox()
        rows.append((cell.name, cell.unit_count, box.width() * box.height() * 1e-12))
    return sum(r[2] for r in rows), [(name, count, a, a / count) for name, count, a in rows]


