# ----------------------------------------------------------------------------
# units.py
# Quantities with units at file and command boundaries
# ----------------------------------------------------------------------------

import math

import pint

from .devices import DesignError

REGISTRY = pint.UnitRegistry()
REGISTRY.formatter.default_format = "~"

# ---------------------------------------------------------------- SI bases
DIMENSIONS = {
    "m": "meter",
    "A": "ampere",
    "V": "volt",
    "F": "farad",
    "S": "siemens",
    "Hz": "hertz",
    "s":  "second",
}


def parse(field, text, unit, low=None, high=None):
    """SI float of a quantity such as '0.5 um', checked against its dimension and range."""
    if unit not in DIMENSIONS:
        raise DesignError(f"{field}: {unit!r} is not a unit that the design files use")
    base = REGISTRY(DIMENSIONS[unit])
    if isinstance(text, bool) or not isinstance(text, (str, int, float)):
        raise DesignError(f"{field} = {text!r} is not a quantity; write it as a number and a unit, e.g. '1 u{unit}'")
    if isinstance(text, (int, float)):
        if text != 0:
            raise DesignError(f"{field} = {text!r} has no unit; write it with its unit, e.g. '{text} {unit}'")
        value = 0.0
    else:
        try:
            quantity = REGISTRY.Quantity(text.strip())
        except Exception:
            raise DesignError(f"{field} = {text!r} is not a quantity; write it as a number and a unit, e.g. '1 u{unit}'") from None
        if not isinstance(quantity, REGISTRY.Quantity) or quantity.dimensionless:
            raise DesignError(f"{field} = {text!r} has no unit; write it with its unit in {unit}")
        if quantity.dimensionality != base.dimensionality:
            raise DesignError(f"{field} = {text!r} is not in {unit}")
        value = float(quantity.to(base.units).magnitude)
    if unit == "m" and math.isfinite(value):
        # lengths to the picometre, so that 0.5 um parses to exactly 5e-7
        value = round(value * 1e12) / 1e12
    if not math.isfinite(value):
        raise DesignError(f"{field} = {text!r} is not finite")
    check_range(field, value, unit, low, high)
    return value


def check_range(field, value, unit, low=None, high=None):
    if low is not None and value < low * (1 - 1e-9):
        raise DesignError(f"{field} = {show(value, unit)} is below {show(low, unit)}; allowed {allowed(unit, low, high)}")
    if high is not None and value > high * (1 + 1e-9):
        raise DesignError(f"{field} = {show(value, unit)} is above {show(high, unit)}; allowed {allowed(unit, low, high)}")


def allowed(unit, low, high):
    if low is not None and high is not None:
        return f"{show(low, unit)} to {show(high, unit)}"
    if low is not None:
        return f"{show(low, unit)} or more"
    return f"{show(high, unit)} or less"


def show(value, unit, digits=4):
    """A value in SI as text with the nearest engineering prefix, e.g. 1.64e-8 A as '16.4 nA'."""
    quantity = REGISTRY.Quantity(value, DIMENSIONS[unit]).to_compact()
    # Pint 0.26 writes micro as the Greek mu where 0.25 wrote the micro sign, so the micro sign is kept
    return f"{quantity.magnitude:.{digits}g} {quantity.units:~}".replace("\u03bc", "\u00b5")
