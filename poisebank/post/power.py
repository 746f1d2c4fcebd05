"""avg_uw of the power bench: energy from VDDA over the whole cycles of eight alternating accesses."""

import numpy as np
from scipy.integrate import trapezoid

from .. import access, resolved, schedule
from .common import BenchError, load, main, resolved_cells, storage_names, supply

BITS = [f"v(q{bit})" for bit in range(schedule.BITS)]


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


def expected(accesses, preset):
    """(read, word) for every read, and the last word written to each row, with earlier writes applied."""
    rows, reads, written = dict(preset), [], {}
    for entry in accesses:
        if entry.write:
            rows[entry.row] = written[entry.row] = entry.data
        else:
            reads.append((entry, rows[entry.row]))
    return reads, written


def check_words(traces, vdd, accesses, preset, end):
    """Each read's Q word, and each written row's cells just before end, against the data.

    Returns the words and bits checked, or raises BenchError naming every word that is wrong.
    """
    time = traces["time"]
    reads, written = expected(accesses, preset)
    wrong = []

    for entry, word in reads:
        moment = schedule.edge_time(entry.edge + 1) - access.SAMPLE_LEAD
        levels = access.levels_at(time, [traces[name] for name in BITS], vdd, moment)
        missed = access.bits_wrong(levels, word)
        if missed:
            wrong.append(f"read of row {entry.row} at edge {entry.edge} misses bits {missed}")

    pairs = storage_names()
    for row, word in written.items():
        cells = pairs[row * schedule.BITS:(row + 1) * schedule.BITS]
        q = [access.value_at(time, traces[high], [end - access.SAMPLE_LEAD])[0] for high, _ in cells]
        qb = [access.value_at(time, traces[low], [end - access.SAMPLE_LEAD])[0] for _, low in cells]
        missed = access.bits_wrong(resolved.stored_bits(q, qb, vdd), word)
        if missed:
            wrong.append(f"row {row} ends without its data {word:#06x} in bits {missed}")

    words = len(reads) + len(written)
    if wrong:
        raise BenchError(f"{len(wrong)} of {words} words checked ({words * schedule.BITS} bits) are wrong: "
                         + "; ".join(wrong))
    return words, words * schedule.BITS


def measure():
    vdd = supply()
    traces = load("power.raw", ["i(vdda)", *BITS, *(name for pair in storage_names() for name in pair)])
    accesses = schedule.power()
    start, end = schedule.edge_time(accesses[0].edge), schedule.edge_time(accesses[-1].edge + 1)
    cells = resolved_cells(traces, start, vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first access starts")

    watts = average_power(traces["time"], traces["i(vdda)"], vdd, start, end)
    words, bits = check_words(traces, vdd, accesses, schedule.power_preset(), end)
    return {"resolved_cells": cells, "avg_uw": watts * 1e6, "energy_pj_per_cycle": watts * schedule.PERIOD * 1e12,
            "words_checked": words, "bits_checked": bits}


if __name__ == "__main__":
    main(measure)
