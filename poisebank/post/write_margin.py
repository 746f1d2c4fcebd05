"""Write margin of the cell from the DC trip sweep of the write-margin bench."""

import numpy as np

from poisebank import raw

from .common import folder, main, supply

RAW_NAME = "wm_dc.raw"

# Sweep phases of the bench: bl ramps down over 0 to 1, blb over 1.1 to 2.1
BL_RAMP = (0.0, 1.0)
BLB_RAMP = (1.1, 2.1)

SIDES = (
    # ramp, ramped bitline, node that holds 1, node that holds 0
    (BL_RAMP, "v(bl)", "v(xcell.q)", "v(xcell.qb)"),
    (BLB_RAMP, "v(blb)", "v(xcell.qb)", "v(xcell.q)"),
)


class StateError(Exception):
    """The cell did not hold the state that the bench set when the ramp started, or the ramp is not whole."""


def trip_voltage(bitline, high, low, vdd):
    """Bitline voltage at which the node holding 1 falls through the one holding 0, along one ramp.

    The traces run in sweep order from the ramp's start. Returns (volts, True) at the first flip
    and (0.0, False) when the cell never flips. Raises StateError when the cell does not hold the
    set state, or the bitline is off its precharge level, at the start, or when the ramp stops
    short of ground.
    """
    bitline, high, low = (np.asarray(trace, dtype=float) for trace in (bitline, high, low))
    if len(bitline) < 2 or not len(bitline) == len(high) == len(low):
        raise StateError("the ramp needs at least 2 points and traces of equal length")

    split = high - low
    if split[0] < 0.5 * vdd:
        raise StateError(f"the set state did not hold: {1e3 * split[0]:.0f} mV between the nodes at the ramp start")
    if bitline[0] < 0.95 * vdd:
        raise StateError(f"the bitline is at {1e3 * bitline[0]:.0f} mV, not precharged, at the ramp start")
    if np.min(bitline) > 0.05 * vdd:
        raise StateError(f"the bitline stops at {1e3 * np.min(bitline):.0f} mV, short of ground")

    below = np.nonzero(split < 0)[0]
    if len(below) == 0:
        return 0.0, False
    after = below[0]
    before = after - 1
    share = split[before] / (split[before] - split[after])
    return float(bitline[before] + share * (bitline[after] - bitline[before])), True


def measure(path, vdd):
    """Trip voltages of the bl and blb sides, in volts, and how many sides flipped."""
    traces = raw.read(path, wanted=("v(phase)", "v(bl)", "v(blb)", "v(xcell.q)", "v(xcell.qb)"))
    phase = traces["v(phase)"]
    margins = []
    flips = 0
    for (start, stop), bitline, high, low in SIDES:
        ramp = (phase >= start - 1e-9) & (phase <= stop + 1e-9)
        if np.count_nonzero(ramp) < 2:
            raise StateError(f"{path}: the sweep does not cover phase {start:g} to {stop:g}")
        try:
            volts, flipped = trip_voltage(traces[bitline][ramp], traces[high][ramp], traces[low][ramp], vdd)
        except StateError as error:
            raise StateError(f"{path}: {bitline} ramp: {error}") from None
        margins.append(volts)
        flips += flipped
    return margins[0], margins[1], flips


def figures():
    margin_bl, margin_blb, flips = measure(folder() / RAW_NAME, supply())
    return {"wm_mv": 1e3 * min(margin_bl, margin_blb), "wm_bl_mv": 1e3 * margin_bl, "wm_blb_mv": 1e3 * margin_blb,
            "flips": flips}


if __name__ == "__main__":
    main(figures)
