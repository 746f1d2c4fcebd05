"""What every whole-macro post script needs: its run folder, the supply, the raw file and the cells' state."""

import os
import sys
from pathlib import Path

from .. import access, raw, resolved, schedule


class BenchError(Exception):
    """The run did not do what its bench measures."""


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise BenchError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(place)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None


def storage_names(prefix="xdut.xcore.xarray"):
    return [(f"v({prefix}.xr{row}c{column}_q)", f"v({prefix}.xr{row}c{column}_qb)")
            for row in range(schedule.WORDS) for column in range(schedule.BITS)]


def value_at(time, trace, moment):
    return float(access.value_at(time, trace, [moment])[0])


def resolved_cells(traces, moment, vdd, prefix="xdut.xcore.xarray"):
    time = traces["time"]
    pairs = storage_names(prefix)
    q = [value_at(time, traces[high], moment) for high, _ in pairs]
    qb = [value_at(time, traces[low], moment) for _, low in pairs]
    return resolved.count_resolved(q, qb, vdd)


def load(name, wanted=()):
    return raw.read(folder() / name, wanted)


def main(measure):
    """Run measure(), print its figures as name = value, and exit non-zero on any failure."""
    try:
        figures = measure()
    except Exception as error:  # any failure of a measurement fails the run, never prints a figure
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
