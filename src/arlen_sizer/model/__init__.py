# ----------------------------------------------------------------------------
# __init__.py
# Equation model of the low-gm OTA from device tables
# ----------------------------------------------------------------------------

from .budget import area, full_scale, full_scale_current, node_budget, node_leakage
from .circuit import (Circuit, Prediction, capacitance, direct_gm, gate_conductance, inversion, linear_range,
                      node_conductance, node_current, predict, settle, unit_current)
from .lookup import Unit
from .mismatch import gm_spread, offset_contributions, offset_sigma, sensitivities
from .noise import output_noise, spectrum
from .figures import Figure, Report, report
from .ranges import join_halves, span
from .settings import (NMOS, PMOS, RANGE_SPAN, RANGE_STEP, SUPPLY_VOLTAGE, TYPICAL, YIELD_VOLTAGE, Corner,
                       ModelError)
from .solvers import root, root_near
from .stacks import Group, Stack

__all__ = ["area", "capacitance", "Circuit", "Corner", "direct_gm", "Figure", "full_scale", "full_scale_current",
           "gate_conductance", "gm_spread", "Group", "inversion", "join_halves", "linear_range", "ModelError", "NMOS",
           "node_budget", "node_conductance", "node_current", "node_leakage", "offset_contributions", "offset_sigma",
           "output_noise", "PMOS", "predict", "Prediction", "RANGE_SPAN", "RANGE_STEP", "report", "Report", "root",
           "root_near", "sensitivities", "settle", "span", "spectrum", "Stack", "SUPPLY_VOLTAGE", "TYPICAL", "Unit",
           "unit_current", "YIELD_VOLTAGE"]
