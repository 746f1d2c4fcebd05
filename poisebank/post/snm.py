"""Butterfly SNM from the open-loop halves of the read and hold benches."""

import os
import sys
from pathlib import Path

import numpy as np

from poisebank import raw
from poisebank.snm import SnmError, lobes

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


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"snm: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 2

    try:
        snm, lobe1, lobe2 = measure(directory / RAW_NAME, vdd)
    except (raw.RawError, SnmError, SweepError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {1e3 * snm:.2f}")
    print(f"snm_lobe1_mv = {1e3 * lobe1:.2f}")
    print(f"snm_lobe2_mv = {1e3 * lobe2:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
