# ----------------------------------------------------------------------------
# edge.py
# Pair-drain headroom at the linear range's edges
# ----------------------------------------------------------------------------

import os
import sys

from walk import WalkError, post, read

COLUMNS = ("v-sweep", "v(xdut.x1)", "v(xdut.s1)", "v(xdut.x2)", "v(xdut.s2)")
FILE = "linearity.txt"
POINTS = 151

# d = +0.3 V on the way up and -0.3 V on the way down of the linearity walk
EDGE_HIGH, EDGE_LOW = 30, 130
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def thermal_voltage(temperature):
    """UT in volts at a temperature in degrees Celsius given as text."""
    try:
        celsius = float(temperature)
    except (TypeError, ValueError):
        raise WalkError(f"the corner's temperature {temperature!r} is not a number") from None
    if not -60 <= celsius <= 200:
        raise WalkError(f"the corner's temperature {celsius:g} C lies outside -60 to 200 C")
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def figures(walk, ut):
    """X - S of the pair side that carries the most at each edge, the lesser of the two, in UT."""
    # M1 at +0.3 V and M2 at -0.3 V
    high = (walk["v(xdut.x1)"][EDGE_HIGH] - walk["v(xdut.s1)"][EDGE_HIGH]) / ut
    low = (walk["v(xdut.x2)"][EDGE_LOW] - walk["v(xdut.s2)"][EDGE_LOW]) / ut
    return {"edge_ut": min(high, low)}


def main():
    return post("edge.py", lambda folder: figures(read(folder / FILE, COLUMNS, POINTS),
                                                  thermal_voltage(os.environ.get("SIGNOFF_TEMP"))))


if __name__ == "__main__":
    sys.exit(main())
