"""wl_skew: 50% skew and 10 to 90% edges of the wordline pairs that the core drives in a write and a read of row 15.

Row 15's pair is taken in both accesses, and the dummy row's pair in the read. The array's wl and wlb
pins are the whole line in a capacitance-only extraction.
"""

import sys

from .. import access, schedule
from ..read_cycle import crossings_between
from .common import BenchError, load, main, resolved_cells, storage_names, supply

PREFIX = "xcore.xarray"
ACT = "v(act)"
PAIRS = {"row": ("v(xcore.wl15)", "v(xcore.wlb15)"), "dummy": ("v(xcore.dwl)", "v(xcore.dwlb)")}
Q = [f"v(q{bit})" for bit in range(schedule.BITS)]
ACCESSES = ("write", "read")


def middle(time, trace, vdd, direction, start, end, what):
    """The one 50% crossing of trace in direction inside (start, end]."""
    halves = crossings_between(time, trace, 0.5 * vdd, direction, start, end)
    if len(halves) != 1:
        way = "rises" if direction > 0 else "falls"
        raise BenchError(f"{what} {way} through 50% {len(halves)} times in the access, where it must once")
    return float(halves[0])


def edge_time(time, trace, vdd, direction, half, start, end):
    """10 to 90% time of the edge through half, or None where it stops short of its last level before end.

    The edge runs from the last crossing of its first level before half to the first crossing of its
    last level after it.
    """
    first, last = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
    before = crossings_between(time, trace, first * vdd, direction, start, half)
    after = crossings_between(time, trace, last * vdd, direction, half, end)
    if len(before) == 0 or len(after) == 0:
        return None
    return float(after[0] - before[-1])


def pair_edges(time, traces, vdd, pair, start, end):
    """Skews (WL less WLB at 50%) and 10 to 90% times of one pair's select and release inside (start, end).

    A 10 to 90% time is None where the line stops short of its rail before the access ends.
    """
    line, line_b = PAIRS[pair]
    rise = middle(time, traces[line], vdd, +1, start, end, line)
    fall_b = middle(time, traces[line_b], vdd, -1, start, end, line_b)
    fall = middle(time, traces[line], vdd, -1, rise, end, line)
    rise_b = middle(time, traces[line_b], vdd, +1, fall_b, end, line_b)
    times = {"wl_rise_ps": edge_time(time, traces[line], vdd, +1, rise, start, end),
             "wl_fall_ps": edge_time(time, traces[line], vdd, -1, fall, rise, end),
             "wlb_fall_ps": edge_time(time, traces[line_b], vdd, -1, fall_b, start, end),
             "wlb_rise_ps": edge_time(time, traces[line_b], vdd, +1, rise_b, fall_b, end)}
    return {"rise_skew_ps": 1e12 * (rise - fall_b), "fall_skew_ps": 1e12 * (fall - rise_b),
            **{name: None if value is None else 1e12 * value for name, value in times.items()}}


def access_windows(time, act, vdd):
    """(act's rise, the next rise or the run's end) for the write and the read."""
    starts = access.crossings(time, act, 0.5 * vdd, +1)
    ends = access.crossings(time, act, 0.5 * vdd, -1)
    if len(starts) != len(ACCESSES) or len(ends) != len(ACCESSES):
        raise BenchError(f"act rises {len(starts)} and falls {len(ends)} times, where the bench makes {len(ACCESSES)} accesses")
    bounds = [*starts[1:], time[-1]]
    return {name: (float(start), float(bound)) for name, start, bound in zip(ACCESSES, starts, bounds)}, ends


def measure():
    vdd = supply()
    names = [ACT, *(line for pair in PAIRS.values() for line in pair), *Q]
    traces = load("wl_skew.raw", [*names, *(name for pair in storage_names(PREFIX) for name in pair)])
    time = traces["time"]
    access.check_span(time, 0, schedule.PAIR_STOP)
    windows, ends = access_windows(time, traces[ACT], vdd)

    cells = resolved_cells(traces, windows["write"][0], vdd, PREFIX)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the write starts")

    # the read must return what the write left, or the edges are not those of working accesses
    levels = access.levels_at(time, [traces[name] for name in Q], vdd, float(ends[-1]))
    wrong = access.bits_wrong(levels, schedule.pair_word())
    if wrong:
        raise BenchError(f"the read of row {schedule.CRITICAL_ROW} has bits {wrong} wrong")

    found = {"write": pair_edges(time, traces, vdd, "row", *windows["write"]),
             "read": pair_edges(time, traces, vdd, "row", *windows["read"]),
             "dummy": pair_edges(time, traces, vdd, "dummy", *windows["read"])}
    figures = {"resolved_cells": cells}
    for case, edges in found.items():
        figures |= {f"{case}_{name}": value for name, value in edges.items() if value is not None}
    figures["wl_skew_ps"] = max(abs(edges[name]) for edges in found.values() for name in ("rise_skew_ps", "fall_skew_ps"))

    # An edge that stops short of its rail has no 10 to 90% time, so wl_slew_ps is left out and its
    # row fails as not measured, while the skew is still judged.
    short = [f"{case}_{name}" for case, edges in found.items() for name, value in edges.items() if value is None]
    if short:
        print(f"wl_skew: {', '.join(short)} stop short of the rail before the access ends, so wl_slew_ps is not printed",
              file=sys.stderr)
    else:
        figures["wl_slew_ps"] = max(value for edges in found.values() for name, value in edges.items() if "skew" not in name)
    return figures


if __name__ == "__main__":
    main(measure)
