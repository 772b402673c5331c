# ----------------------------------------------------------------------------
# walk.py
# Reader of the walks that bench decks write
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

STEP = 0.01


class WalkError(ValueError):
    pass


def read(path, columns, points):
    """{column: values} of a walk that a deck wrote with wrdata; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise WalkError(f"{path} is missing; the deck's walk did not finish")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(columns):
        found = " ".join(lines[0]) if lines else "nothing"
        raise WalkError(f"{path} starts with {found}; expected the columns {' '.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WalkError(f"{path}, line {number}: {' '.join(fields)!r} is not a row of numbers") from None
        if len(values) != len(columns) or not all(math.isfinite(v) for v in values):
            raise WalkError(f"{path}, line {number}: {len(values)} values where {len(columns)} finite ones belong")
        rows.append(values)
    if len(rows) != points:
        raise WalkError(f"{path} holds {len(rows)} points of the walk where {points} belong")
    for index, row in enumerate(rows):
        if abs(row[0] - index * STEP) > 1e-6:
            raise WalkError(f"{path}: point {index} is at s = {row[0]:g}, not {index * STEP:g}")
    return {name: [row[k] for row in rows] for k, name in enumerate(columns)}


def post(script, compute):
    """Print the figures that compute draws from the run folder; the exit status that sign-off reads."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = compute(Path(folder))
    except WalkError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
