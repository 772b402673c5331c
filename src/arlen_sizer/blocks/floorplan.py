# ----------------------------------------------------------------------------
# floorplan.py
# Rows, segments and dummies of unit-transistor floorplans
# ----------------------------------------------------------------------------

from ..devices import DesignError, micron

SUBSTRATE = "VSS"


def segment(diffusions, gates):
    if len(diffusions) != len(gates) + 1:
        raise DesignError(f"a segment of {len(gates)} gates needs {len(gates) + 1} diffusions, not {len(diffusions)}")
    return {"diffusions": list(diffusions), "gates": list(gates)}


def island(tie):
    return segment([tie, tie], [tie])


def row(name, unit, segments):
    return {"name": name, "w": micron(unit.w), "l": micron(unit.l), "segments": list(segments)}


def signal_row(name, unit, segments, tie):
    """A row of signal segments with a shorted dummy island at each end."""
    return row(name, unit, [island(tie), *segments, island(tie)])


def tie_row(name):
    return {"name": name, "tie": True}


def gate_count(entry):
    return sum(len(s["gates"]) for s in entry["segments"]) + len(entry["segments"]) - 1


def dummy_row(name, unit, gates, tie):
    return row(name, unit, [segment([tie] * (gates + 1), [tie] * gates)])


def framed(rows, unit, tie):
    """Rows between a full-width dummy row below and above."""
    width = max(gate_count(r) for r in rows)
    return [dummy_row("dummy_bottom", unit, width, tie), *rows, dummy_row("dummy_top", unit, width, tie)]


def plan(cell, model, bulk, pins, rows):
    return {
        "cell": cell,
        "model": model,
        "bulk": bulk,
        "substrate": SUBSTRATE,
        "pins": list(pins),
        "rows": rows,
    }


# ---------------------------------------------------------------- chains
def stack_segment(chain, gate):
    """One series stack as a segment, nets from one end to the other."""
    return segment(chain, [gate] * (len(chain) - 1))


def back_to_back(first, first_gate, second, second_gate):
    """Two stacks sharing their source head; chains run source to drain."""
    if first[0] != second[0]:
        raise DesignError(f"stacks from {first[0]} and {second[0]} share no source")
    diffusions = first[::-1] + second[1:]
    gates = [first_gate] * (len(first) - 1) + [second_gate] * (len(second) - 1)
    return segment(diffusions, gates)


def fold(chain, gate, per_row):
    """A long series chain cut into pieces of per_row gates, every other piece reversed."""
    pieces = []
    for start in range(0, len(chain) - 1, per_row):
        piece = chain[start:start + per_row + 1]
        pieces.append(stack_segment(piece if len(pieces) % 2 == 0 else piece[::-1], gate))
    return pieces


def parallel_heads(drains, source):
    """Heads of parallel units that alternate drain and source, drains in unit order.

    Neighbouring units share every head, so two units that share a drain head
    must have the same drain net.  The chain starts on a drain or on a source,
    whichever the order allows.
    """
    count = len(drains)
    for lead in (0, 1):
        heads = []
        for index in range(count + 1):
            if (index + lead) % 2:
                heads.append(source)
                continue
            owners = {drains[u] for u in (index - 1, index) if 0 <= u < count}
            if len(owners) != 1:
                break
            heads.append(owners.pop())
        else:
            return heads
    raise DesignError(f"units with drains {', '.join(drains)} can't share heads in one diffusion")


# ---------------------------------------------------------------- placement
def centroid_order(counts):
    """Labels on a line so that every group sits symmetrically about the centre.

    The smallest groups take the central places in mirrored pairs, and an odd
    unit goes to the most central free place, so a group's centroid lies off
    the centre by at most the number of groups over its own count.
    """
    total = sum(counts.values())
    centre = (total - 1) / 2
    free = sorted(range(total), key=lambda p: (abs(p - centre), p))
    order = [None] * total
    for label, count in sorted(counts.items(), key=lambda item: (item[1], item[0])):
        left = count
        while left >= 2:
            low = next(p for p in free if p < centre)
            high = int(2 * centre - low)
            if high not in free:
                break
            for place in (low, high):
                order[place] = label
                free.remove(place)
            left -= 2
        for _ in range(left):
            place = free.pop(0)
            order[place] = label
    return order
