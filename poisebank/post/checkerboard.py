"""bits_ok of the checkerboard bench."""

from .. import schedule
from .common import BenchError, load, main, resolved_cells, supply, value_at


def words_read(traces, vdd):
    """Each read's Q bits, sampled half a nanosecond before the next rising edge; None for a level between the rails."""
    time = traces["time"]
    words = []
    for access, expected in schedule.checkerboard_expected():
        moment = schedule.edge_time(access.edge + 1) - 0.5e-9
        bits = []
        for bit in range(schedule.BITS):
            level = value_at(time, traces[f"v(q{bit})"], moment)
            bits.append(None if 0.1 * vdd < level < 0.9 * vdd else int(level > vdd / 2))
        words.append((access.row, bits, expected))
    return words


def measure():
    vdd = supply()
    traces = load("checkerboard.raw", [f"v(q{bit})" for bit in range(schedule.BITS)])
    first_read = next(access for access in schedule.checkerboard() if not access.write)
    cells = resolved_cells(traces, schedule.edge_time(first_read.edge), vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first read starts")

    right = {}
    for row, bits, expected in words_read(traces, vdd):
        for bit, level in enumerate(bits):
            key = (row, bit)
            right[key] = right.get(key, True) and level == (expected >> bit & 1)
    return {"resolved_cells": cells, "bits_ok": sum(right.values()), "bit_errors": sum(not ok for ok in right.values())}


if __name__ == "__main__":
    main(measure)
