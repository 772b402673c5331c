# ----------------------------------------------------------------------------
# mismatch.py
# Offset and gm spread from mismatch
# ----------------------------------------------------------------------------

import math
from dataclasses import replace

from .circuit import Circuit, direct_gm, node_conductance, node_current
from .settings import SUPPLY_VOLTAGE, TYPICAL, YIELD_VOLTAGE

# ---------------------------------------------------------------- mismatch
def sensitivities(point, tables, corner, figure):
    """The figure's change for one sigma of every group, as (group, change by Vt, change by current factor)."""
    base = Circuit(point, tables, corner)
    reference = figure(base)
    rows = []
    for group in base.groups():
        vt, factor = group.sigmas()
        changes = []
        for shift in ((vt, 1.0), (0.0, 1.0 + factor)):
            moved = Circuit(point, tables, corner, shifts={group.name: shift}, cache=base.curves)
            changes.append(figure(moved) - reference)
        rows.append((group.name, *changes))
    return base, reference, rows


def offset_sigma(point, tables, corner=TYPICAL):
    """Sigma of OUT - INP of the gm-C cell from the mismatch of every group, to first order."""
    return offset_contributions(point, tables, corner)[0]


def offset_contributions(point, tables, corner=TYPICAL):
    """Sigma of the offset and each group's share in volts, by threshold and by current factor.

    Each group's draw moves the current left on the gm-C node, and the node's
    conductance turns that into volts.
    """
    base, _, rows = sensitivities(point, tables, corner, node_current)
    conductance = node_conductance(base, 0.5 * base.vdd)
    rows = [(name, a / conductance, b / conductance) for name, a, b in rows]
    return math.sqrt(sum(a * a + b * b for _, a, b in rows)), rows


def gm_spread(point, tables, corner=TYPICAL):
    """Sigma of ln gm from mismatch at the yield supply, and ln of the median gm there over gm at 1.2 V."""
    low = replace(corner, vdd=YIELD_VOLTAGE)
    _, reference, rows = sensitivities(point, tables, low, lambda circuit: math.log(direct_gm(circuit)))
    nominal = math.log(direct_gm(Circuit(point, tables, replace(corner, vdd=SUPPLY_VOLTAGE))))
    return math.sqrt(sum(a * a + b * b for _, a, b in rows)), reference - nominal, rows

