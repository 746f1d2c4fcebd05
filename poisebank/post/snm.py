"""Butterfly SNM from the open-loop halves of the read and hold benches."""

from poisebank import raw
from poisebank.snm import lobes, resample

from .common import folder, main, supply

RAW_NAME = "butterfly.raw"

# The benches sweep coarsely, and the curves are redrawn on this grid before the squares
GRID_STEP = 1e-3


class SweepError(Exception):
    """A sweep that does not run from ground to the supply."""


def measure(path, vdd):
    """Lobe squares of the butterfly in path, in volts, as (snm, lobe_high, lobe_low).

    lobe_high is the lobe of the state q = 1, lobe_low that of q = 0.
    """
    traces = raw.read(path, wanted=("v(in)", "v(q)", "v(qb)"))
    sweep = traces["v(in)"]
    if abs(sweep[0]) > 0.01 * vdd or abs(sweep[-1] - vdd) > 0.01 * vdd:
        raise SweepError(f"{path}: the input runs from {sweep[0]:.4g} V to {sweep[-1]:.4g} V, not 0 to {vdd:g} V")
    grid, q = resample(sweep, traces["v(q)"], GRID_STEP)
    _, qb = resample(sweep, traces["v(qb)"], GRID_STEP)
    lobe_high, lobe_low = lobes(grid, q, grid, qb)
    return min(lobe_high, lobe_low), lobe_high, lobe_low


def figures():
    snm, lobe_high, lobe_low = measure(folder() / RAW_NAME, supply())
    return {"snm_mv": 1e3 * snm, "snm_lobe_high_mv": 1e3 * lobe_high, "snm_lobe_low_mv": 1e3 * lobe_low}


if __name__ == "__main__":
    main(figures)
