"""The reset case: a read of row 15 cut by RST_N writes nothing into row 0, and WL0 stays low."""

from .. import schedule
from .common import BenchError, load, main, resolved_cells, supply, value_at


def measure():
    vdd = supply()
    bits = [f"v(q{bit})" for bit in range(schedule.BITS)]
    traces = load("reset_access.raw", [*bits, "v(xdut.xcore.wl0)"])
    time = traces["time"]
    accesses = schedule.reset_case()
    rows, pattern = schedule.reset_case_preset()

    cells = resolved_cells(traces, schedule.edge_time(accesses[0].edge), vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first read starts")

    reset_at = schedule.reset_case_reset()[2][0]
    row0_read = next(entry for entry in accesses if entry.row == 0)
    window = (time >= reset_at) & (time < schedule.edge_time(row0_read.edge))
    wl0_peak = float(traces["v(xdut.xcore.wl0)"][window].max())

    moment = schedule.edge_time(row0_read.edge + 1) - 0.5e-9
    word = sum((value_at(time, traces[name], moment) > vdd / 2) << bit for bit, name in enumerate(bits))
    right = sum((word >> bit & 1) == (pattern >> bit & 1) for bit in range(schedule.BITS))
    return {"resolved_cells": cells, "wl0_peak_share": wl0_peak / vdd, "row0_bits_ok": right}


if __name__ == "__main__":
    main(measure)
