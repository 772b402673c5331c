# ----------------------------------------------------------------------------
# solvers.py
# Root searches and scalar interpolation
# ----------------------------------------------------------------------------

import bisect

from .settings import ROOT_STEPS, SECANT_START, SECANT_STEPS, TOLERANCE, ModelError


# ---------------------------------------------------------------- one root
def root(function, low, high, what):
    """Zero of a function with a sign change on [low, high], by the Illinois method."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"{what}: no solution between {low:.6g} and {high:.6g} "
                         f"(residuals {f_low:.3g} and {f_high:.3g})")
    return illinois(function, low, high, f_low, f_high)


def illinois(function, low, high, f_low, f_high):
    side = 0
    small = 1e-9 * min(abs(f_low), abs(f_high))
    for _ in range(ROOT_STEPS):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < middle < high:
            middle = 0.5 * (low + high)
        f_middle = function(middle)
        if abs(high - low) < TOLERANCE * max(1.0, abs(middle)) or abs(f_middle) <= small:
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
    return 0.5 * (low + high)


def root_near(function, guess, low, high, what, width=5e-3, memory=None):
    """The root on [low, high], searched first by secant steps from a guess.

    A guess near the root, such as the last solution of a sweep, needs three
    or four evaluations this way, and a memory dict that keeps the slope of
    the last search makes the first step a Newton step.  Once two points
    bracket the root, a secant step that leaves the bracket is replaced by
    its middle.  Without a bracket, a step longer than four widths, or one
    that leaves the interval, gives way to a bracket of one width next to the
    guess that widens fourfold until the sign changes, and then to the whole
    interval.
    """
    if guess is None or not low < guess < high:
        return root(function, low, high, what)
    memory = {} if memory is None else memory
    a, f_a = guess, function(guess)
    if f_a == 0:
        return a
    slope = memory.get("slope")
    b = guess - f_a / slope if slope else guess + SECANT_START
    if not (abs(b - guess) <= 4 * width and low < b < high):
        b = guess + SECANT_START if guess + SECANT_START < high else guess - SECANT_START
        if not low < b < high:
            return root(function, low, high, what)
    f_b = function(b)
    bracket = None
    for _ in range(SECANT_STEPS):
        if f_b == 0:
            return b
        if (f_a > 0) != (f_b > 0):
            bracket = (a, f_a, b, f_b) if a < b else (b, f_b, a, f_a)
        elif bracket is not None:
            lo, f_lo, hi, f_hi = bracket
            bracket = (b, f_b, hi, f_hi) if (f_b > 0) == (f_lo > 0) else (lo, f_lo, b, f_b)
        if f_a == f_b:
            break
        memory["slope"] = (f_b - f_a) / (b - a)
        c = b - f_b / memory["slope"]
        if bracket is not None and not bracket[0] < c < bracket[2]:
            c = 0.5 * (bracket[0] + bracket[2])
        elif bracket is None and not (abs(c - b) <= 4 * width and low < c < high):
            break
        if abs(c - b) < TOLERANCE * max(1.0, abs(c)):
            return c
        a, f_a, b = b, f_b, c
        f_b = function(b)
    if bracket is not None:
        lo, f_lo, hi, f_hi = bracket
        return illinois(function, lo, hi, f_lo, f_hi)
    return widening(function, guess, function(guess), low, high, what, width)


def widening(function, guess, f_guess, low, high, what, width):
    """The root in a bracket next to a guess, widened fourfold until the sign changes."""
    far = min(guess + width, high)
    f_far = function(far)
    # the side of the guess on which the root lies, for a function that keeps its sense
    ahead = (f_guess < 0) == (f_far > f_guess)
    near, f_near = guess, f_guess
    while True:
        if not ahead or far != min(near + width, high):
            far = min(near + width, high) if ahead else max(near - width, low)
            f_far = function(far)
        if f_far == 0:
            return far
        if (f_far > 0) != (f_near > 0):
            a, b, f_a, f_b = (near, far, f_near, f_far) if ahead else (far, near, f_far, f_near)
            return illinois(function, a, b, f_a, f_b)
        if far in (low, high):
            return root(function, low, high, what)
        near, f_near, width = far, f_far, 4 * width


def interpolate(x, xs, ys):
    """Straight-line interpolation of a scalar in rising lists, as numpy.interp but without its call cost."""
    index = bisect.bisect_right(xs, x) - 1
    if index < 0:
        return ys[0]
    if index >= len(xs) - 1:
        return ys[-1]
    return ys[index] + (x - xs[index]) * (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
