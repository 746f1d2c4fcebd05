"""The reset case: a read of row 15 cut by RST_N writes nothing into row 0, and WL0 stays low."""

import numpy as np

from .. import access, schedule
from .common import BenchError, load, main, resolved_cells, storage_names, supply

BITS = [f"v(q{bit})" for bit in range(schedule.BITS)]
WL0 = "v(xdut.xcore.wl0)"


def measure():
    vdd = supply()
    traces = load("reset_access.raw", [*BITS, WL0, *(name for pair in storage_names() for name in pair)])
    time = traces["time"]
    accesses = schedule.reset_case()
    _, pattern = schedule.reset_case_preset()
    access.check_span(time, 0, schedule.stop_time(accesses))

    cells = resolved_cells(traces, schedule.edge_time(accesses[0].edge), vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first read starts")

    # WL0 from RST_N falling until the read of row 0 launches; an undershoot counts as much as a rise.
    # The window opens at the assertion, since a reset that clears the address pulses WL0 there.
    reset_at = next(moment for moment, level in schedule.reset_case_reset() if not level)
    row0_read = next(entry for entry in accesses if entry.row == 0)
    window = (time >= reset_at) & (time < schedule.edge_time(row0_read.edge))
    if window.sum() < 2:
        raise BenchError("no time point between reset and the read of row 0")
    wl0_peak = float(np.max(np.abs(traces[WL0][window])))

    moment = schedule.edge_time(row0_read.edge + 1) - access.SAMPLE_LEAD
    levels = access.levels_at(time, [traces[name] for name in BITS], vdd, moment)
    right = schedule.BITS - len(access.bits_wrong(levels, pattern))
    return {"resolved_cells": cells, "wl0_peak_share": wl0_peak / vdd, "row0_bits_ok": right}


if __name__ == "__main__":
    main(measure)
