"""Edge times, access delays and held outputs from transient traces."""

import numpy as np


class MeasureError(Exception):
    """A trace that cannot give the figure asked of it."""


class NoEdge(MeasureError):
    """One or more outputs with no edge in the window."""


class QMoved(MeasureError):
    """One or more outputs that moved while they should have held."""


def _pair(time, trace):
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.ndim != 1 or time.shape != trace.shape or len(time) < 2:
        raise MeasureError("time and trace must be one-dimensional, of equal length and at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(trace))):
        raise MeasureError("time or trace holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, trace


def crossings(time, trace, level, direction):
    """Times at which trace crosses level, rising for direction +1 and falling for -1, linearly interpolated."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction!r}")
    time, trace = _pair(time, trace)
    above = (trace - level) * direction
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    before, after = trace[index], trace[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def clock_edges(time, clk, vdd):
    """Rising 50% crossings of a clock."""
    return crossings(time, clk, 0.5 * vdd, +1)


def value_at(time, trace, when):
    """Trace linearly interpolated at the times in when."""
    time, trace = _pair(time, trace)
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a time asked for lies outside the trace")
    return np.interp(when, time, trace)


def edge_delays(time, q_traces, vdd, launch, end):
    """Delay from launch to each output's last edge in (launch, end], 90% of vdd rising or 10% falling."""
    if not q_traces:
        raise MeasureError("no output traces given")
    delays, silent = {}, []
    for name, trace in q_traces.items():
        rises = crossings(time, trace, 0.9 * vdd, +1)
        falls = crossings(time, trace, 0.1 * vdd, -1)
        edges = np.concatenate([rises, falls])
        edges = edges[(edges > launch) & (edges <= end)]
        if len(edges) == 0:
            silent.append(name)
        else:
            delays[name] = float(edges.max() - launch)
    if silent:
        raise NoEdge(f"no edge between {launch:.4g} s and {end:.4g} s on {', '.join(silent)}")
    return delays


def held(time, q_traces, vdd, start, end, share=0.1):
    """Largest move of each output over [start, end] from its value at start; QMoved names any beyond share*vdd."""
    if not q_traces:
        raise MeasureError("no output traces given")
    if end < start:
        raise MeasureError("the window ends before it starts")
    moves, moved = {}, []
    for name, trace in q_traces.items():
        time_checked, trace_checked = _pair(time, trace)
        inside = (time_checked >= start) & (time_checked <= end)
        window = np.concatenate([value_at(time_checked, trace_checked, [start, end]), trace_checked[inside]])
        moves[name] = float(np.max(np.abs(window - window[0])))
        if moves[name] > share * vdd:
            moved.append(name)
    if moved:
        raise QMoved(f"moved by more than {share * vdd:.3g} V between {start:.4g} s and {end:.4g} s: {', '.join(moved)}")
    return moves


# Q is sampled this long before the rising edge after a read, where a capture flop would take it
SAMPLE_LEAD = 0.5e-9


def check_span(time, start, end, slack=1e-12):
    """MeasureError unless time runs from start to end; the last point may fall slack short of end."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or time[0] > start + slack or time[-1] < end - slack:
        raise MeasureError(f"the run does not cover {start * 1e9:.3f} to {end * 1e9:.3f} ns")


def levels_at(time, traces, vdd, moment):
    """Logic level of each trace at moment: 0 under 10% of vdd, 1 over 90%, None in between."""
    levels = []
    for trace in traces:
        level = float(value_at(time, trace, [moment])[0])
        levels.append(0 if level < 0.1 * vdd else 1 if level > 0.9 * vdd else None)
    return levels


def bits_wrong(levels, word):
    """Bits of word that levels miss, a level between the rails counted as wrong."""
    return [bit for bit, level in enumerate(levels) if level != (word >> bit & 1)]
