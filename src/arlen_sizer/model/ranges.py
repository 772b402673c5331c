# ----------------------------------------------------------------------------
# ranges.py
# Linear range of a swept output
# ----------------------------------------------------------------------------

import numpy as np

from .settings import HALVES_AGREE, RANGE_CHANGE, RANGE_STEP, ModelError


def span(inputs, outputs, change=RANGE_CHANGE):
    """Full input span about zero over which the slope stays within change of its value at zero.

    The slope is the central difference of the samples, and the span ends at
    the last sample on each side that still holds; it is the whole sweep when
    every sample holds.
    """
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 3:
        raise ModelError(f"a range sweep needs at least three inputs with one output each, not "
                         f"{inputs.shape} and {outputs.shape}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ModelError("a range sweep holds a value that is not a number")
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("a range sweep's inputs do not rise")
    zero = np.flatnonzero(np.abs(inputs) < 1e-12)
    if len(zero) != 1 or zero[0] in (0, len(inputs) - 1):
        raise ModelError("a range sweep must hold zero input inside it")
    slopes = np.gradient(outputs, inputs)
    centre = int(zero[0])
    if slopes[centre] == 0:
        raise ModelError("the slope at zero input is zero, so no range can be taken against it")
    holds = np.abs(slopes / slopes[centre] - 1) <= change
    high = centre
    while high + 1 < len(inputs) and holds[high + 1]:
        high += 1
    low = centre
    while low > 0 and holds[low - 1]:
        low -= 1
    return float(inputs[high] - inputs[low])


def join_halves(up, down, step=RANGE_STEP):
    """Inputs and outputs of two centre-out sweeps as one rising sweep."""
    if len(up) < 2 or len(down) < 2 or len(up) != len(down):
        raise ModelError(f"the two halves of a sweep hold {len(up)} and {len(down)} points; "
                         f"each needs the same count, two or more")
    # each half solves vd = 0 afresh, so the two agree to the solver's tolerance only
    largest = max(abs(v) for v in (*up, *down))
    if abs(up[0] - down[0]) > HALVES_AGREE * largest:
        raise ModelError(f"the two halves of a sweep start at {up[0]:.6g} and {down[0]:.6g}, not at one point")
    points = len(up) - 1
    inputs = [k * step for k in range(-points, points + 1)]
    outputs = list(reversed(down[1:])) + [0.5 * (up[0] + down[0])] + list(up[1:])
    return np.array(inputs), np.array(outputs, dtype=float)
