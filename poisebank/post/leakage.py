"""array_ua of the leakage bench, with the dummy ring's share apart."""

import numpy as np
from scipy.integrate import trapezoid

from .. import access, schedule
from .common import BenchError, load, main, resolved_cells, storage_names, supply

WINDOW = (10e-9, 20e-9)
TOP_RING_CELLS = 18
TIED_RING_CELLS = 18 * 18 - 16 * 16 - TOP_RING_CELLS
SUPPLIES = ["i(vcells)", "i(vbitlines)", "i(vlone_cell)", "i(vlone_bitlines)", "i(vtied_cell)"]


def mean_current(time, current):
    """Current delivered by a supply whose source current is current, averaged over WINDOW in time."""
    # ngspice's steps are uneven, so the mean of the points would weigh the busy stretches more
    start, end = WINDOW
    access.check_span(time, start, end)
    inside = (time > start) & (time < end)
    if inside.sum() < 3:
        raise BenchError("fewer than three time points in the measurement window")
    moments = np.concatenate(([start], time[inside], [end]))
    return -float(trapezoid(np.interp(moments, time, current), moments)) / (end - start)


def measure():
    vdd = supply()
    traces = load("leakage.raw", [*SUPPLIES, *(name for pair in storage_names("xarray") for name in pair)])
    time = traces["time"]
    cells = resolved_cells(traces, WINDOW[0], vdd, prefix="xarray")
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the window opens")

    current = {name: mean_current(time, traces[name]) for name in SUPPLIES}
    sinking = [f"{name} {value:.3g} A" for name, value in current.items() if value <= 0]
    if sinking:
        raise BenchError(f"a supply delivers no current ({', '.join(sinking)}), so the bias is wrong")

    array = current["i(vcells)"] + current["i(vbitlines)"]
    lone = current["i(vlone_cell)"] + current["i(vlone_bitlines)"]
    tied = current["i(vtied_cell)"]
    ring = TOP_RING_CELLS * lone + TIED_RING_CELLS * tied
    return {"resolved_cells": cells, "array_ua": array * 1e6, "cell_na": lone * 1e9, "tied_cell_na": tied * 1e9,
            "ring_ua": ring * 1e6, "bitline_ua": current["i(vbitlines)"] * 1e6}


if __name__ == "__main__":
    main(measure)
