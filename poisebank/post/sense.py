"""Bitline split at sense enable and amplifier offset, from the sense bench."""

import os
import sys
from pathlib import Path

import numpy as np

from poisebank import deck, raw
from poisebank.access import MeasureError, crossings, value_at
from poisebank.offset import decisions, offset

# traces written by the bench's two parts
COLUMN = ("v(act)", "v(bl)", "v(blb)", "v(sae)", "v(q)") + tuple(f"v(xr{row}.q)" for row in range(16))
STAIR = ("v(inp)", "v(inn)", "v(sae_stair)", "v(xstair_so)", "v(xstair_sob)")


def split(folder, vdd):
    """|v(bl) - v(blb)| where sae first rises through 50% of vdd."""
    path = folder / "sense_column.raw"
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the column read has not run and there is no split")
    traces = raw.read(path, COLUMN)
    time = traces["time"]
    rises = crossings(time, traces["v(sae)"], 0.5 * vdd, +1)
    if len(rises) == 0:
        raise MeasureError("sae never rises in the column read")
    moment = rises[:1]

    # every cell of the column holds a rail when the read starts, and the read cell still holds its 0 after it
    starts = crossings(time, traces["v(act)"], 0.5 * vdd, +1)
    if len(starts) == 0:
        raise MeasureError("act never rises in the column read")
    levels = [value_at(time, traces[f"v(xr{row}.q)"], starts[:1])[0] for row in range(16)]
    resolved = sum(level < 0.1 * vdd or level > 0.9 * vdd for level in levels)
    print(f"column_cells_resolved = {resolved}")
    if resolved != 16:
        raise MeasureError(f"only {resolved} of 16 column cells hold a rail when the read starts")
    if traces["v(xr15.q)"][-1] > 0.1 * vdd:
        raise MeasureError(f"the read cell ends at {traces['v(xr15.q)'][-1]:.3f} V, so the read flipped it")

    # the read must reach Q
    if traces["v(q)"][-1] > 0.1 * vdd:
        raise MeasureError(f"Q ends at {traces['v(q)'][-1]:.3f} V after reading a 0")
    return abs(value_at(time, traces["v(bl)"], moment)[0] - value_at(time, traces["v(blb)"], moment)[0])


def stair_offset(folder, schedule, vdd):
    """Input-referred offset of the staircase amplifier, v(inp) - v(inn) at the decision change."""
    count = schedule["stair_count"]
    if count != int(count) or count < 2:
        raise MeasureError(f"stair_count {count} is not a whole number of steps")
    steps = schedule["stair_first"] + schedule["stair_step"] * np.arange(int(count))

    traces = raw.read(folder / "sense_stair.raw", STAIR)
    time = traces["time"]
    made = decisions(time, traces["v(xstair_so)"], traces["v(xstair_sob)"], traces["v(sae_stair)"], vdd)
    if len(made) != len(steps):
        raise MeasureError(f"{len(made)} sae pulses for {len(steps)} steps")
    return offset(steps, made)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("sense: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        schedule = deck.params(folder / "run.sp")
        missing = [name for name in ("vdd", "stair_first", "stair_step", "stair_count") if name not in schedule]
        if missing:
            raise MeasureError(f"run.sp sets no {', '.join(missing)}")
        vdd = schedule["vdd"]

        offset_volts = stair_offset(folder, schedule, vdd)
        print(f"offset_mv = {offset_volts * 1e3:.3f}")

        split_volts = split(folder, vdd)
        print(f"split_mv = {split_volts * 1e3:.3f}")
        if split_volts <= 0:
            raise MeasureError("the bitlines have no split at sae")
        print(f"offset_over_split = {offset_volts / split_volts:.5f}")
    except (MeasureError, raw.RawError, deck.DeckError) as error:
        print(f"sense: {error}", file=sys.stderr)
        raise SystemExit(1) from None


if __name__ == "__main__":
    main()
