"""Butterfly SNM from the open-loop halves of the read and hold benches."""

from poisebank import raw
from poisebank.snm import lobes

from .common import folder, main, supply

RAW_NAME = "butterfly.raw"


class SweepError(Exception):
    """A sweep that does not run from ground to the supply."""


def measure(path, vdd):
    """Lobe squares of the butterfly in path, in volts, as (snm, lobe1, lobe2).

    lobe1 is the lobe where q is high, lobe2 the one where q is low.
    """
    traces = raw.read(path, wanted=("v(in)", "v(q)", "v(qb)"))
    sweep = traces["v(in)"]
    if abs(sweep[0]) > 0.01 * vdd or abs(sweep[-1] - vdd) > 0.01 * vdd:
        raise SweepError(f"{path}: the input runs from {sweep[0]:.4g} V to {sweep[-1]:.4g} V, not 0 to {vdd:g} V")
    lobe1, lobe2 = lobes(sweep, traces["v(q)"], sweep, traces["v(qb)"])
    return min(lobe1, lobe2), lobe1, lobe2


def figures():
    snm, lobe1, lobe2 = measure(folder() / RAW_NAME, supply())
    return {"snm_mv": 1e3 * snm, "snm_lobe1_mv": 1e3 * lobe1, "snm_lobe2_mv": 1e3 * lobe2}


if __name__ == "__main__":
    main(figures)
