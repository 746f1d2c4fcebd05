"""Write margin of the cell from the two ramp transients of the write-margin bench."""

from pathlib import Path

import numpy as np

from poisebank import raw

from .common import folder, main, supply

# Must match ramp_start in the bench
RAMP_START = 2e-9

SIDES = (
    # raw file, ramped bitline, node that holds 1, node that holds 0
    ("wm_bl.raw", "v(bl)", "v(xcell.q)", "v(xcell.qb)"),
    ("wm_blb.raw", "v(blb)", "v(xcell.qb)", "v(xcell.q)"),
)


class StateError(Exception):
    """The cell did not hold the state that the bench set when the ramp started."""


def trip_voltage(time, bitline, high, low, vdd, ramp_start=RAMP_START):
    """Bitline voltage at which the node holding 1 falls through the one holding 0.

    Returns (volts, True) at the first flip after ramp_start and (0.0, False) when
    the cell never flips. Raises StateError when the cell does not hold the set
    state, or the bitline is already off its precharge level, at ramp_start.
    """
    time, bitline, high, low = (np.asarray(trace, dtype=float) for trace in (time, bitline, high, low))
    if not time[0] <= ramp_start < time[-1]:
        raise StateError(f"the run from {time[0]:.3g} s to {time[-1]:.3g} s "
                         f"does not reach the ramp at {ramp_start:.3g} s")

    split = high - low
    split_at_start = np.interp(ramp_start, time, split)
    if split_at_start < 0.5 * vdd:
        raise StateError(f"the set state did not hold: {1e3 * split_at_start:.0f} mV "
                         "between the nodes at the ramp start")
    bitline_at_start = np.interp(ramp_start, time, bitline)
    if bitline_at_start < 0.95 * vdd:
        raise StateError(f"the bitline is at {1e3 * bitline_at_start:.0f} mV, "
                         "not precharged, at the ramp start")

    window = time > ramp_start
    window_split = np.concatenate(([split_at_start], split[window]))
    window_bitline = np.concatenate(([bitline_at_start], bitline[window]))
    below = np.nonzero(window_split < 0)[0]
    if len(below) == 0:
        return 0.0, False
    after = below[0]
    before = after - 1
    share = window_split[before] / (window_split[before] - window_split[after])
    return float(window_bitline[before] + share * (window_bitline[after] - window_bitline[before])), True


def measure(directory, vdd):
    """Trip voltages of the bl and blb sides, in volts, and how many sides flipped."""
    margins = []
    flips = 0
    for name, bitline, high, low in SIDES:
        traces = raw.read(Path(directory) / name, wanted=("time", bitline, high, low))
        try:
            volts, flipped = trip_voltage(traces["time"], traces[bitline], traces[high], traces[low], vdd)
        except StateError as error:
            raise StateError(f"{name}: {error}") from None
        margins.append(volts)
        flips += flipped
    return margins[0], margins[1], flips


def figures():
    margin_bl, margin_blb, flips = measure(folder(), supply())
    return {"wm_mv": 1e3 * min(margin_bl, margin_blb), "wm_bl_mv": 1e3 * margin_bl, "wm_blb_mv": 1e3 * margin_blb,
            "flips": flips}


if __name__ == "__main__":
    main(figures)
