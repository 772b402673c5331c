# ----------------------------------------------------------------------------
# noise.py
# Output noise of the gm-C cell
# ----------------------------------------------------------------------------

import math

import numpy as np

from ..tables import CHARGE
from .settings import GM_STEP, NOISE_BAND, NOISE_POINTS, ModelError

# ---------------------------------------------------------------- noise
def noise_gm_id(table, device, gm_id, vds):
    """gm/ID held inside the span that the noise part tabulates at the bracketing VDS."""
    widths, lengths = list(table.grid.widths), list(table.grid.lengths)
    rows, _ = table.corners("noise gm/ID", {"width": device.w, "length": device.l, "noise_vds": vds},
                            ("width", "length", "noise_vds"))
    low, high = -math.inf, math.inf
    for row in rows:
        nodes = table.noise_data["gm_id"][row]
        nodes = nodes[np.isfinite(nodes)]
        if len(nodes) < 2:
            raise ModelError(f"the noise table holds no gm/ID span at W = {widths[row[0]] * 1e6:g} um, "
                             f"L = {lengths[row[1]] * 1e6:g} um ({table.label})")
        low, high = max(low, nodes[0]), min(high, nodes[-1])
    return min(max(gm_id, low), high)


def spectrum(stack, current, gm_id, vds, frequencies):
    """Drain current noise of a stack in A2/Hz.

    The unit's relative flicker noise falls with the unit count of the stack,
    and the white part is the unit's ratio to 2qI at the stack's current.
    """
    unit = stack.unit
    table, device = unit.table, unit.device
    grid = table.grid.noise_vds
    vds = min(max(vds, grid[0]), grid[-1])
    gm_id = noise_gm_id(table, device, gm_id, vds)
    count = stack.length * stack.parallel
    unit_current = current / stack.parallel
    white_ratio = table.noise_ratio(device.w, device.l, gm_id, "white", vds)
    flicker = []
    for f in (1, 10, 100):
        relative = table.noise_ratio(device.w, device.l, gm_id, f, vds)
        flicker.append(max(relative - white_ratio * 2 * CHARGE / unit_current, 1e-30 * relative) / count)
    logs = np.log(flicker)
    slope = (logs[2] - logs[1]) / math.log(10)
    f = np.asarray(frequencies, dtype=float)
    level = np.where(f <= 100, np.interp(np.log10(f), [0, 1, 2], logs), logs[2] + slope * np.log(f / 100))
    return white_ratio * 2 * CHARGE * current + np.exp(level) * current ** 2


def escape_share(circuit, state):
    """Share of a current injected between a pair drain and its source that leaves the side.

    The rest returns through the side's own units as its source node moves.
    It is the side's transconductance through the degeneration over the gm
    of its units at a fixed source.
    """
    common, step = 0.5 * circuit.vdd, GM_STEP / 2
    high, low = circuit.pair(common + step, common), circuit.pair(common - step, common)
    through = (high["i1a"] + high["i1b"] - low["i1a"] - low["i1b"]) / (2 * step)
    units = sum((device.current(common + step, state["s1"], state[node]) -
                 device.current(common - step, state["s1"], state[node])) / (2 * step)
                for device, node in ((circuit.m1a, "xa1"), (circuit.m1b, "xb1")))
    return through / units


def noise_sources(circuit):
    """(group, stack, channel current, gm/ID, VDS, gain to OUT, leakage) of every source that reaches OUT.

    The gain of a source ahead of a mirror is the mirror's small-signal slope,
    since at hot corners part of the branch current is leakage that no input
    current sets.  A stack's own channel noise is taken at its channel current.
    """
    points, state = circuit.operating_point()
    at = {p["group"]: p for p in points}
    common, vdd = 0.5 * circuit.vdd, circuit.vdd
    share = circuit.ota.pair.split / circuit.ota.pair.units
    escape = escape_share(circuit, state)
    mo2 = circuit.mirror_node()

    def first(current):
        return circuit.mirror(1, current, common)[0]

    def second(current):
        return circuit.output_mirror(circuit.mirror(2, current, mo2)[0], common)[0]

    slopes = {side: abs(chain(1.01 * split) - chain(0.99 * split)) / (0.02 * split)
              for side, split, chain in (("1", state["i1a"], first), ("2", state["i2a"], second))}

    # each source moves the split current of its own side and of the other side
    if circuit.ota.cascode.form == "pair":
        moves = {"a": (1 - share * (1 - escape), -share * escape),
                 "b": (-share * (1 - escape), -share * escape)}
    else:
        moves = {"a": (share * escape, -share * escape), "b": (share * escape, -share * escape)}
    moves["tail"] = (share * (1 - escape), share * escape)
    sources = []
    for side, other in (("1", "2"), ("2", "1")):
        def gain(move):
            return abs(slopes[side] * move[0] - slopes[other] * move[1])

        sources += [
            (f"M{side}a", getattr(circuit, f"m{side}a"), at[f"M{side}a"], gain(moves["a"])),
            (f"M{side}b", getattr(circuit, f"m{side}b"), at[f"M{side}b"], gain(moves["b"])),
            (f"tail {side}", circuit.m6, at["M6"], gain(moves["tail"])),
            (f"M10_{side}", circuit.m10_1, at["M10_1"], slopes[side]),
        ]
        # a cascode on one pair device passes its source's current whatever its own noise
        if circuit.ota.cascode.form == "splitter":
            sources += [
                (f"MC{side}A", getattr(circuit, f"mc{side}a"), at[f"MC{side}A"], (1 - share) * slopes[side]),
                (f"MC{side}B", getattr(circuit, f"mc{side}b"), at[f"MC{side}B"], share * slopes[side]),
            ]
    rows = [(name, stack, p["current"], p["gm_id"], p["vds"], gain, 0.0) for name, stack, p, gain in sources]

    # the output stacks at their channel current, with the shot noise of their leakage
    _, lifted = circuit.output_mirror(circuit.mirror(2, state["i2a"], mo2)[0], common)
    feed_slope = abs(second(1.01 * state["i2a"]) - second(0.99 * state["i2a"])) / \
        abs(circuit.mirror(2, 1.01 * state["i2a"], mo2)[0] - circuit.mirror(2, 0.99 * state["i2a"], mo2)[0])
    ends = [("M14_1", circuit.m14_1, at["M14_1"]["vgs"], 0.0, vdd - common, 1.0),
            ("M14_2", circuit.m14_2, at["M14_2"]["vgs"], 0.0, vdd - mo2, feed_slope),
            ("M16", circuit.m16, lifted["g"], lifted["lift"], lifted["mo2"], feed_slope),
            ("M17", circuit.m17, lifted["g"], lifted["lift"], common, 1.0)]
    for name, stack, vg, vs, vd, gain in ends:
        gate, junction, _ = stack.leakage(vg, vs, vd)
        rows.append((name, stack, stack.current(vg, vs, vd), at[name]["gm_id"], at[name]["vds"], gain,
                     gate + junction))
    return rows


def band(frequencies, density):
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequencies)))


def output_noise(circuit, capacitance, conductance):
    """RMS noise of the gm-C cell over NOISE_BAND, each source referred to OUT as a current."""
    low, high = NOISE_BAND
    count = int(NOISE_POINTS * math.log10(high / low)) + 1
    frequencies = np.logspace(math.log10(low), math.log10(high), count)
    total = np.zeros_like(frequencies)
    for name, stack, current, gm_id, vds, gain, leakage in noise_sources(circuit):
        # leakage enters along the stack, and the share k/n of node k reaches the drain: the mean of its square is 1/3
        own = spectrum(stack, current, gm_id, vds, frequencies) + 2 * CHARGE * abs(leakage) / 3
        total += own * gain ** 2
    density = total / (conductance ** 2 + (2 * math.pi * frequencies * capacitance) ** 2)
    return math.sqrt(band(frequencies, density))

