"""avg_uw of the power bench: energy from VDDA over the whole cycles of eight alternating accesses.

The bench also gives the lowest voltage that any bitline reaches in each read's cycle.
"""

import numpy as np
from scipy.integrate import trapezoid

from .. import read_cycle, schedule
from ..read_cycle import net
from .common import BenchError, load, main, resolved_cells, storage_names, supply

BITLINES = [net(f"{line}{column}") for line in ("bl", "blb") for column in range(schedule.BITS)]


def average_power(time, current, vdd, start, end):
    """Mean power delivered by a supply whose source current is current (negative when it delivers)."""
    # the last time point can fall a rounding step short of tstop
    slack = 1e-12
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10 or time[0] > start + slack or time[-1] < end - slack:
        raise BenchError(f"the run does not cover {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    moments = np.concatenate(([start], time[inside], [end]))
    power = -vdd * np.interp(moments, time, current)
    return trapezoid(power, moments) / (end - start)


def measure():
    vdd = supply()
    traces = load("power.raw", ["i(vdda)", *read_cycle.Q, *BITLINES, *(name for pair in storage_names() for name in pair)])
    accesses = schedule.power()
    start, end = schedule.edge_time(accesses[0].edge), schedule.edge_time(accesses[-1].edge + 1)
    cells = resolved_cells(traces, start, vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first access starts")

    watts = average_power(traces["time"], traces["i(vdda)"], vdd, start, end)
    words, bits = read_cycle.check_words(traces, vdd, accesses, schedule.power_preset(), end)
    figures = {"resolved_cells": cells, "avg_uw": watts * 1e6, "energy_pj_per_cycle": watts * schedule.PERIOD * 1e12,
               "words_checked": words, "bits_checked": bits}

    reads = [entry for entry in accesses if not entry.write]
    for number, entry in enumerate(reads, start=1):
        figures[f"read_min_bitline_mv_{number}"] = read_cycle.lowest(traces, BITLINES, *read_cycle.cycle(entry)) * 1e3
    figures["read_min_bitline_mv"] = min(figures[f"read_min_bitline_mv_{number}"] for number in range(1, len(reads) + 1))
    return figures


if __name__ == "__main__":
    main(measure)
