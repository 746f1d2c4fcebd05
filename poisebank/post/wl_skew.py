"""wl_skew: 50% skew and 10 to 90% edges of the wordline pairs that the core drives in a write and a read of row 15.

Row 15's pair is taken in both accesses, and the dummy row's pair in the read. The array's wl and wlb
pins are the whole line in a capacitance-only extraction.
"""

from .. import access, schedule
from .common import BenchError, load, main, resolved_cells, storage_names, supply

PREFIX = "xcore.xarray"
ACT = "v(act)"
PAIRS = {"row": ("v(xcore.wl15)", "v(xcore.wlb15)"), "dummy": ("v(xcore.dwl)", "v(xcore.dwlb)")}
Q = [f"v(q{bit})" for bit in range(schedule.BITS)]
ACCESSES = ("write", "read")


def single_edge(time, trace, vdd, direction, start, end, what):
    """The one 50% crossing of trace in direction inside (start, end), and its 10 to 90% time.

    The edge runs from the last crossing of its first level before the 50% crossing to the first
    crossing of its last level after it.
    """
    first, last = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
    halves = access.crossings(time, trace, 0.5 * vdd, direction)
    halves = halves[(halves > start) & (halves < end)]
    way = "rises" if direction > 0 else "falls"
    if len(halves) != 1:
        raise BenchError(f"{what} {way} through 50% {len(halves)} times in the access, where it must once")
    middle = float(halves[0])
    before = access.crossings(time, trace, first * vdd, direction)
    before = before[(before > start) & (before <= middle)]
    after = access.crossings(time, trace, last * vdd, direction)
    after = after[(after >= middle) & (after < end)]
    if len(before) == 0 or len(after) == 0:
        raise BenchError(f"{what} {way} through 50% but not from {first:.0%} to {last:.0%} of VDDA in the access")
    return middle, float(after[0] - before[-1])


def pair_edges(time, traces, vdd, pair, start, end):
    """Skews (WL less WLB at 50%) and 10 to 90% times of one pair's select and release inside (start, end)."""
    line, line_b = PAIRS[pair]
    rise, rise_time = single_edge(time, traces[line], vdd, +1, start, end, line)
    fall_b, fall_b_time = single_edge(time, traces[line_b], vdd, -1, start, end, line_b)
    fall, fall_time = single_edge(time, traces[line], vdd, -1, rise, end, line)
    rise_b, rise_b_time = single_edge(time, traces[line_b], vdd, +1, fall_b, end, line_b)
    return {"rise_skew_ps": 1e12 * (rise - fall_b), "fall_skew_ps": 1e12 * (fall - rise_b),
            "wl_rise_ps": 1e12 * rise_time, "wl_fall_ps": 1e12 * fall_time,
            "wlb_fall_ps": 1e12 * fall_b_time, "wlb_rise_ps": 1e12 * rise_b_time}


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
        figures |= {f"{case}_{name}": value for name, value in edges.items()}
    figures["wl_skew_ps"] = max(abs(edges[name]) for edges in found.values() for name in ("rise_skew_ps", "fall_skew_ps"))
    figures["wl_slew_ps"] = max(value for edges in found.values() for name, value in edges.items() if "skew" not in name)
    return figures


if __name__ == "__main__":
    main(measure)
