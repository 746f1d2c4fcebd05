"""array_ua of the leakage bench, with the dummy ring's share apart."""

import numpy as np

from .. import schedule
from .common import BenchError, load, main, resolved_cells, supply

WINDOW = (10e-9, 20e-9)
TOP_RING_CELLS = 18
TIED_RING_CELLS = 18 * 18 - 16 * 16 - TOP_RING_CELLS


def mean_current(time, current):
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if inside.sum() < 3:
        raise BenchError("the run does not cover the measurement window")
    return -float(np.mean(current[inside]))


def measure():
    vdd = supply()
    names = ["i(vcells)", "i(vbitlines)", "i(vlone_cell)", "i(vlone_bitlines)", "i(vtied_cell)"]
    traces = load("leakage.raw", names)
    time = traces["time"]
    cells = resolved_cells(traces, WINDOW[0], vdd, prefix="xarray")
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the window opens")

    array = mean_current(time, traces["i(vcells)"]) + mean_current(time, traces["i(vbitlines)"])
    lone = mean_current(time, traces["i(vlone_cell)"]) + mean_current(time, traces["i(vlone_bitlines)"])
    tied = mean_current(time, traces["i(vtied_cell)"])
    if array <= 0 or lone <= 0 or tied <= 0:
        raise BenchError(f"a supply sinks current ({array:.3g} A, {lone:.3g} A, {tied:.3g} A), so the bias is wrong")
    ring = TOP_RING_CELLS * lone + TIED_RING_CELLS * tied
    return {"resolved_cells": cells, "array_ua": array * 1e6, "cell_na": lone * 1e9, "tied_cell_na": tied * 1e9,
            "ring_ua": ring * 1e6,
            "bitline_ua": mean_current(time, traces["i(vbitlines)"]) * 1e6}


if __name__ == "__main__":
    main(measure)
