# ----------------------------------------------------------------------------
# headroom.py
# Figures of the headroom bench from its walk
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from walk import WalkError, post, read

COLUMNS = ("v-sweep", "v(vdd)", "v(ut)", "i(vout)", "v(xdut.x1)", "v(xdut.s1)", "v(xdut.x2)", "v(xdut.s2)",
           "v(xdut.db1)", "v(xdut.db2)", "v(xdut.da1)", "v(xdut.da2)")

# ---------------------------------------------------------------- the walk and its parts
FILE = "headroom.txt"
POINTS = 23

# label: (first point, points, VDD or None for the corner's own)
PARTS = {"1v2": (0, 5, None), "1v08": (10, 5, 1.08), "1v0": (18, 5, 1.0)}
BALANCE = 0
GM_STEPS = (1, 3)
GM_STEP_V = 0.02


def split(walk):
    """{label: {column: values}} of the walk's three parts, each counted from its own first point."""
    out = {}
    for label, (first, points, supply) in PARTS.items():
        part = {name: values[first:first + points] for name, values in walk.items()}
        held = supply if supply is not None else part["v(vdd)"][0]
        for index, value in enumerate(part["v(vdd)"]):
            if abs(value - held) > 1e-6:
                raise WalkError(f"VDD at point {first + index} of the walk is {value:g} V where its part {label} "
                                f"holds {held:g} V")
        out[label] = part
    return out


def node(walk, name, index):
    key = f"v(xdut.{name})"
    if key not in walk:
        raise WalkError(f"the walk holds no node {name}")
    return walk[key][index]


def margin(walk, upper, lower, index):
    """The lesser of the two sides' upper minus lower node, in units of UT at that point."""
    return min((node(walk, f"{upper}{side}", index) - node(walk, f"{lower}{side}", index)) / walk["v(ut)"][index]
               for side in (1, 2))


def figures(parts):
    """{figure: value} of the walk's three parts, margins in UT and gm in pS."""
    out = {"balance_1v0_ut": margin(parts["1v0"], "x", "s", BALANCE)}
    for label in ("1v08", "1v0"):
        out[f"db_{label}_ut"] = margin(parts[label], "db", "x", BALANCE)
        out[f"da_{label}_ut"] = margin(parts[label], "da", "x", BALANCE)
    up, down = GM_STEPS
    for label, walk in parts.items():
        drive = walk["i(vout)"]
        out[f"gm_{label}_ps"] = 1e12 * (drive[up] - drive[down]) / GM_STEP_V
    if out["gm_1v2_ps"] <= 0:
        raise WalkError(f"gm at the corner's VDD is {out['gm_1v2_ps']:.4g} pS, so no ratio to it is taken")
    for label in ("1v08", "1v0"):
        out[f"gm_ratio_{label}"] = out[f"gm_{label}_ps"] / out["gm_1v2_ps"]
    return out


def read_walks(folder):
    return split(read(Path(folder) / FILE, COLUMNS, POINTS))


def main():
    return post("headroom.py", lambda folder: figures(read_walks(folder)))


if __name__ == "__main__":
    sys.exit(main())
