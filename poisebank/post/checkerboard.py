"""bits_ok of the checkerboard bench."""

from .. import access, schedule
from .common import BenchError, load, main, resolved_cells, storage_names, supply

BITS = [f"v(q{bit})" for bit in range(schedule.BITS)]


def words_read(traces, vdd):
    """(row, levels, expected word) of each read, Q sampled just before the next rising edge."""
    time = traces["time"]
    words = []
    for entry, expected in schedule.checkerboard_expected():
        moment = schedule.edge_time(entry.edge + 1) - access.SAMPLE_LEAD
        words.append((entry.row, access.levels_at(time, [traces[name] for name in BITS], vdd, moment), expected))
    return words


def measure():
    vdd = supply()
    traces = load("checkerboard.raw", [*BITS, *(name for pair in storage_names() for name in pair)])
    accesses = schedule.checkerboard()
    access.check_span(traces["time"], 0, schedule.stop_time(accesses))

    first_read = next(entry for entry in accesses if not entry.write)
    cells = resolved_cells(traces, schedule.edge_time(first_read.edge), vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first read starts")

    # a cell counts once, and only if every read of it was right
    wrong = set()
    for row, levels, expected in words_read(traces, vdd):
        wrong |= {(row, bit) for bit in access.bits_wrong(levels, expected)}
    cells_read = {(entry.row, bit) for entry, _ in schedule.checkerboard_expected() for bit in range(schedule.BITS)}
    return {"resolved_cells": cells, "bits_ok": len(cells_read - wrong), "bit_errors": len(wrong)}


if __name__ == "__main__":
    main(measure)
