# Divider release checks

import numpy as np


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} contain NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} are not strictly increasing")
    return edges


def _between(edges, low, high):
    """Edges after low, up to and including high."""
    return edges[(edges > low) & (edges <= high)]


def release_case(clock, retimed, prescaled, divided, window, ratio, lead, intervals):
    """Ring cycles counted around one release of the divider reset.

    window is (reset, release, stop): reset asserted, reset released, end of the
    case. The synchronised release is the last clock edge before the first edge
    of the retiming flop after the release. The first divided edge must come
    ratio - lead clock edges after it, then intervals more divided edges ratio
    apart; the prescaled clock must step every 4 clock edges from its first edge;
    no divided edge may come between the reset and the synchronised release.
    Returns the counts and whether the case is good.
    """
    clock = _edges(clock, "clock edges")
    retimed = _edges(retimed, "retimed edges")
    prescaled = _edges(prescaled, "prescaled edges")
    divided = _edges(divided, "divided edges")
    reset, release, stop = (float(value) for value in window)
    if not reset < release < stop:
        raise ValueError(f"window {window} is not reset < release < stop")
    if ratio <= lead or intervals < 0:
        raise ValueError(f"ratio {ratio}, lead {lead} and {intervals} intervals do not fit")

    result = {"first": None, "counts": [], "prescale": [], "early": 0, "good": False}
    taken = _between(retimed, release, stop)
    if taken.size == 0:
        return result
    before = clock[clock < taken[0]]
    if before.size == 0 or before[-1] <= reset:
        return result
    synchronised = before[-1]

    result["early"] = int(_between(divided, reset, synchronised).size)
    edges = _between(divided, synchronised, stop)
    if edges.size:
        result["first"] = int(_between(clock, synchronised, edges[0]).size)
        result["counts"] = [int(_between(clock, low, high).size)
                            for low, high in zip(edges[:-1], edges[1:])]
    steps = _between(prescaled, synchronised, stop)
    result["prescale"] = [int(_between(clock, low, high).size)
                          for low, high in zip(steps[:-1], steps[1:])]
    result["good"] = (result["early"] == 0 and result["first"] == ratio - lead
                      and len(result["counts"]) == intervals
                      and all(count == ratio for count in result["counts"])
                      and len(result["prescale"]) >= 1
                      and all(count == 4 for count in result["prescale"]))
    return result


def release_times(start, period, gaps, phases):
    """Release instants, each at least its gap after the last and at its phase.

    phases are in clock periods from start, counted modulo 4 periods (one
    prescaled cycle), so each release lands at its own place in that cycle.
    """
    if period <= 0 or len(gaps) != len(phases):
        raise ValueError("need a positive period and one gap for each phase")
    cycle = 4 * period
    times, earliest = [], start
    for gap, phase in zip(gaps, phases):
        if not 0 <= phase < 4 or gap < 0:
            raise ValueError(f"phase {phase} outside one prescaled cycle or negative gap {gap}")
        offset = start + phase * period
        turns = max(0, int(np.ceil((earliest + gap - offset) / cycle - 1e-9)))
        times.append(offset + turns * cycle)
        earliest = times[-1]
    return times
