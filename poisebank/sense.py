"""Sense margin of one sample: the amplifier's offset over the split at its inputs in a column read.

Run by signoff as the command of the sense bench. It writes three decks into the run folder, each
on signoff's header and netlist of this sample: the column read, then a coarse staircase and a fine
one, both at the common mode and with the sae edge that the read gave.
"""

import os
import sys
from pathlib import Path

import numpy as np

from poisebank import command, raw
from poisebank.access import MeasureError, crossings, value_at
from poisebank.offset import decisions, offset

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
READ_ROW = 15

# column read: act rises at 0.5 ns, and Q has its value about 1.8 ns later at ss_cold
COLUMN_STOP = 6e-9
COLUMN = ("v(act)", "v(so)", "v(sob)", "v(bl)", "v(blb)", "v(sae)", "v(iso)", "v(q)") + tuple(f"v(xr{row}.q)" for row in range(ROWS))

# staircase timing, as in the failure note on the staircase's memory
STAIR_PERIOD = 4e-9
STAIR_EDGE = 50e-12
STAIR_SETTLE = 2.3e-9
SAE_FALL = 80e-12
SAE_WIDTH = 1.6e-9
STAIR = ("v(inp)", "v(inn)", "v(sae_stair)", "v(xstair_so)", "v(xstair_sob)")

# The coarse staircase spans 7 sigma of a 6.4 mV offset; the fine one splits its bracket in 0.5 mV steps.
COARSE_FIRST, COARSE_STEP, COARSE_COUNT = -48e-3, 8e-3, 13
FINE_STEP = 0.5e-3
FINE_MARGIN = 1e-3


class BenchError(MeasureError):
    """A simulation of the bench that failed or gave nothing to measure."""


# Measurements

def first_rise(time, traces, name, level, after):
    found = crossings(time, traces[f"v({name})"], level, +1)
    found = found[found > after]
    if len(found) == 0:
        raise MeasureError(f"{name} never rises through {level:.3g} V after act in the column read")
    return float(found[0])


def rise_time(time, traces, name, vdd, middle):
    """10 to 90% time of the rising edge that crosses 50% of vdd at middle."""
    lows = crossings(time, traces[f"v({name})"], 0.1 * vdd, +1)
    highs = crossings(time, traces[f"v({name})"], 0.9 * vdd, +1)
    lows, highs = lows[lows <= middle], highs[highs >= middle]
    if len(lows) == 0 or len(highs) == 0:
        raise MeasureError(f"{name}'s rise at {middle * 1e9:.3f} ns does not run from 10% to 90% of vdd")
    return float(highs[0] - lows[-1])


def input_share(traces, vdd, after):
    """The split at the amplifier's inputs over the split on the bitlines, where iso starts to close.

    Both are taken where iso first rises through 10% of vdd. From there on its edge lifts both inputs
    and the high bitline through the isolation gates, which is no lag of the inputs.
    """
    time = traces["time"]
    start = first_rise(time, traces, "iso", 0.1 * vdd, after)
    inputs = value_at(time, traces["v(sob)"], [start])[0] - value_at(time, traces["v(so)"], [start])[0]
    bitlines = value_at(time, traces["v(blb)"], [start])[0] - value_at(time, traces["v(bl)"], [start])[0]
    if not bitlines > 0:
        raise MeasureError(f"bl is {-bitlines * 1e3:.1f} mV above blb where iso starts to close, where the read "
                           "of a 0 pulls bl down")
    return inputs / bitlines


def column_read(traces, vdd):
    """Split v(sob) - v(so) and common mode where iso first closes the amplifier's inputs, and sae's rise time.

    The rise time is sae's 10 to 90% time. The column's cells are checked first: each holds a rail
    when the read starts, the read cell keeps its 0, and Q ends low.
    """
    time = traces["time"]
    starts = crossings(time, traces["v(act)"], 0.5 * vdd, +1)
    if len(starts) == 0:
        raise MeasureError("act never rises in the column read")
    closing = first_rise(time, traces, "iso", 0.5 * vdd, starts[0])
    enable = first_rise(time, traces, "sae", 0.5 * vdd, starts[0])

    # every cell of the column holds a rail when the read starts, and the read cell keeps its 0
    levels = [value_at(time, traces[f"v(xr{row}.q)"], starts[:1])[0] for row in range(ROWS)]
    resolved = sum(level < 0.1 * vdd or level > 0.9 * vdd for level in levels)
    if resolved != ROWS:
        raise MeasureError(f"only {resolved} of {ROWS} column cells hold a rail when the read starts")
    if traces[f"v(xr{READ_ROW}.q)"][-1] > 0.1 * vdd:
        raise MeasureError(f"the read cell ends at {traces[f'v(xr{READ_ROW}.q)'][-1]:.3f} V, so the read flipped it")
    if traces["v(q)"][-1] > 0.1 * vdd:
        raise MeasureError(f"Q ends at {traces['v(q)'][-1]:.3f} V after reading a 0")

    low = value_at(time, traces["v(so)"], [closing])[0]
    high = value_at(time, traces["v(sob)"], [closing])[0]
    if not high - low > 0:
        raise MeasureError(f"so is {(low - high) * 1e3:.1f} mV above sob where iso closes, where the read of a 0 "
                           "pulls so down")
    return high - low, 0.5 * (low + high), rise_time(time, traces, "sae", vdd, enable), input_share(traces, vdd, starts[0])


def stair_steps(first, step, count):
    return first + step * np.arange(count)


def stair_offset(traces, steps, vdd):
    """Input-referred offset, v(inp) - v(inn) where the decisions change, from one staircase run."""
    time = traces["time"]
    # a step that lands within microvolts of the offset can leave the latch unresolved, and is then the offset
    made = decisions(time, traces["v(xstair_so)"], traces["v(xstair_sob)"], traces["v(sae_stair)"], vdd, balanced=True)
    if len(made) != len(steps):
        raise MeasureError(f"{len(made)} sae pulses for {len(steps)} steps")
    return offset(steps, made)


def fine_steps(coarse_steps, coarse_offset):
    """Steps of FINE_STEP over the coarse bracket around coarse_offset, with FINE_MARGIN beyond each end."""
    below = coarse_steps[coarse_steps < coarse_offset].max()
    above = coarse_steps[coarse_steps > coarse_offset].min()
    count = int(round((above - below + 2 * FINE_MARGIN) / FINE_STEP)) + 1
    return stair_steps(below - FINE_MARGIN, FINE_STEP, count)


# Decks

def staircase_sources(steps, sae_rise):
    """PWL sources of the two inputs, the lower side falling by the differential, and the sae pulses."""
    lines = []
    for name, sign in (("p", 1), ("n", -1)):
        levels = np.minimum(0.0, sign * np.asarray(steps))
        points = [f"0 {levels[0]:.6g}"]
        for index in range(1, len(steps)):
            start = index * STAIR_PERIOD
            points.append(f"{start:.6g} {levels[index - 1]:.6g} {start + STAIR_EDGE:.6g} {levels[index]:.6g}")
        lines.append(f"Vstair_{name} in{name}_source stair_level pwl(" + " ".join(points) + ")")
    lines.append(f"Vstair_sae sae_stair_source 0 pulse(0 {{vdd}} {STAIR_SETTLE:.6g} {sae_rise:.6g} {SAE_FALL:.6g} "
                 f"{SAE_WIDTH:.6g} {STAIR_PERIOD:.6g})")
    return lines


def stair_stop(count, sae_rise):
    # half a nanosecond after the last pulse, before the source starts another
    return (count - 1) * STAIR_PERIOD + STAIR_SETTLE + sae_rise + SAE_FALL + SAE_WIDTH + 0.5e-9


def deck(title, body, stop, saved, raw_name, extra=()):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'benches' / body}", *extra,
             ".save " + " ".join(saved), f".tran 20p {stop:.6g} 0 0.5n", ".control", "set num_threads=1", "run",
             f"write {raw_name} time " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, raw_name, saved, stop):
    command.run(folder, name, text)
    traces = raw.read(folder / raw_name, saved)
    if traces["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}.sp stopped at {traces['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns, see {name}.log")
    return traces


def run_staircase(folder, name, steps, level, sae_rise, vdd):
    stop = stair_stop(len(steps), sae_rise)
    extra = (f".param common_mode={level:.6g}", *staircase_sources(steps, sae_rise))
    text = deck(f"sense amplifier staircase, {name}", "sense_stair.sp", stop, STAIR, f"{name}.raw", extra)
    return stair_offset(simulate(folder, name, text, f"{name}.raw", STAIR, stop), steps, vdd)


def staircase_offset(folder, name, steps, level, sae_rise, vdd):
    """The staircase's offset, run once more shifted by a quarter step if ngspice stops on the first.

    A step within microvolts of the offset leaves the latch regenerating from almost nothing, and
    ngspice has stopped there with a time step too small (one ss_cold sample in 500). The shifted
    staircase keeps every step at least a quarter step away from that point.
    """
    try:
        return run_staircase(folder, name, steps, level, sae_rise, vdd)
    except command.CommandError:
        # signoff voids a run whose output names ngspice's failure, so the note points at the log
        print(f"{name}: ngspice did not finish, see {name}.log; running the staircase shifted by a quarter step",
              file=sys.stderr)
        return run_staircase(folder, f"{name}_shifted", steps + (steps[1] - steps[0]) / 4, level, sae_rise, vdd)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not Path(os.environ[name]).is_file()]
    except (KeyError, ValueError) as error:
        print(f"sense: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1
    if missing:
        print(f"sense: {' and '.join(missing)} name no file", file=sys.stderr)
        return 1

    try:
        text = deck("sense column read of row 15", "sense_column.sp", COLUMN_STOP, COLUMN, "sense_column.raw")
        read = simulate(folder, "sense_column", text, "sense_column.raw", COLUMN, COLUMN_STOP)
        split_volts, common_mode, sae_edge, share = column_read(read, vdd)
        print(f"split_mv = {split_volts * 1e3:.3f}")
        print(f"input_share = {share:.4f}")
        print(f"common_mode_mv = {common_mode * 1e3:.3f}")
        print(f"sae_edge_ps = {sae_edge * 1e12:.3f}")

        # the staircase's sae is a linear ramp, whose 10 to 90% time is 0.8 of the whole
        sae_rise = sae_edge / 0.8
        coarse = stair_steps(COARSE_FIRST, COARSE_STEP, COARSE_COUNT)
        rough = staircase_offset(folder, "sense_coarse", coarse, common_mode, sae_rise, vdd)
        offset_volts = staircase_offset(folder, "sense_fine", fine_steps(coarse, rough), common_mode, sae_rise, vdd)
        print(f"offset_mv = {offset_volts * 1e3:.3f}")
        print(f"offset_over_split = {offset_volts / split_volts:.5f}")
    except (MeasureError, raw.RawError, command.CommandError) as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
