"""avg_uw of the power bench: energy from VDDA over the whole cycles of eight alternating accesses.

The bench also gives the energy of a read and of a write, from VDDA and from the meter on each block
group's supply, and the lowest voltage that any bitline reaches in each read's cycle.
"""

import numpy as np
from scipy.integrate import trapezoid

from spice.gen_poisebank_core import GROUPS, meter

from .. import read_cycle, schedule
from ..read_cycle import net
from .common import BenchError, load, main, resolved_cells, storage_names, supply

BITLINES = [net(f"{line}{column}") for line in ("bl", "blb") for column in range(schedule.BITS)]
METERS = {group: f"i(@r.{read_cycle.CORE}.{meter(group).lower()}[i])" for group in GROUPS}
# The meters must add up to the supply's own current. A larger gap means that a branch of VDDA
# reaches a block past every meter.
METERED_TOLERANCE = 0.01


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


def energy(time, drawn, vdd, start, end):
    """Energy from start to end of a current that is positive as it flows into the macro."""
    return average_power(time, -drawn, vdd, start, end) * (end - start)


def access_energies(time, drawn, vdd, accesses):
    """Mean energy of a read and of a write, each from its rising edge to the next."""
    energies = {False: [], True: []}
    for entry in accesses:
        energies[entry.write].append(energy(time, drawn, vdd, *read_cycle.cycle(entry)))
    if not energies[False] or not energies[True]:
        raise BenchError("the accesses hold no read or no write to average over")
    return float(np.mean(energies[False])), float(np.mean(energies[True]))


def metered_energies(traces, vdd, accesses, start, end):
    """energy_read_pj and energy_write_pj from VDDA and from each block group's meter.

    Fails when the meters' energy over the window differs from VDDA's by more than METERED_TOLERANCE.
    """
    time, drawn = traces["time"], -traces["i(vdda)"]
    total = energy(time, drawn, vdd, start, end)
    metered = sum(energy(time, traces[name], vdd, start, end) for name in METERS.values())
    if abs(metered - total) > METERED_TOLERANCE * abs(total):
        raise BenchError(f"the block groups' meters carry {metered * 1e12:.3f} pJ against {total * 1e12:.3f} pJ "
                         f"from VDDA over the run, so a supply branch is not metered")

    read, write = access_energies(time, drawn, vdd, accesses)
    figures = {"energy_read_pj": read * 1e12, "energy_write_pj": write * 1e12}
    for group, name in METERS.items():
        read, write = access_energies(time, traces[name], vdd, accesses)
        figures[f"energy_read_pj_{group}"] = read * 1e12
        figures[f"energy_write_pj_{group}"] = write * 1e12
    return figures


def measure():
    vdd = supply()
    traces = load("power.raw", ["i(vdda)", *METERS.values(), *read_cycle.Q, *BITLINES,
                                *(name for pair in storage_names() for name in pair)])
    accesses = schedule.power()
    start, end = schedule.edge_time(accesses[0].edge), schedule.edge_time(accesses[-1].edge + 1)
    cells = resolved_cells(traces, start, vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first access starts")

    watts = average_power(traces["time"], traces["i(vdda)"], vdd, start, end)
    words, bits = read_cycle.check_words(traces, vdd, accesses, schedule.power_preset(), end)
    figures = {"resolved_cells": cells, "avg_uw": watts * 1e6, "energy_pj_per_cycle": watts * schedule.PERIOD * 1e12,
               "words_checked": words, "bits_checked": bits}
    figures |= metered_energies(traces, vdd, accesses, start, end)

    reads = [entry for entry in accesses if not entry.write]
    for number, entry in enumerate(reads, start=1):
        figures[f"read_min_bitline_mv_{number}"] = read_cycle.lowest(traces, BITLINES, *read_cycle.cycle(entry)) * 1e3
    figures["read_min_bitline_mv"] = min(figures[f"read_min_bitline_mv_{number}"] for number in range(1, len(reads) + 1))
    return figures


if __name__ == "__main__":
    main(measure)
