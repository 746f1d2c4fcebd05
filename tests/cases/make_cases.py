#!/usr/bin/env python3
"""Types out the test inputs in tests/cases, or in the folder given as the only argument."""

import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from poisebank import schedule  # noqa: E402

MARK = "Written by tests/cases/make_cases.py"
VDD = 1.2

# ramp_start of the write-margin bench, as in poisebank/post/write_margin.py
RAMP_START = 2e-9
RAMP_STOP = 42e-9


def tidy(name, values):
    """Values rounded to nine digits, and voltages to the nanovolt, so no file hangs on the last bit of a float."""
    values = np.asarray(values, dtype=float)
    if name != "time" and not name.startswith("i("):
        values = np.round(values, 9) + 0.0
    return np.array([float(f"{value:.9g}") for value in values])


def put(folder, name, content):
    # Raw files are waveform files, so tests/casefiles.py builds them at test time and the
    # committed folder holds none.
    if name.endswith(".raw") and folder == HERE:
        return
    data = content.encode() if isinstance(content, str) else content
    (folder / name).write_bytes(data)


# File formats

def csv_text(note, columns):
    """A CSV with a comment line and a header; a shorter column leaves its last cells empty."""
    columns = {title: tidy(title, values) for title, values in columns.items()}
    rows = max(len(values) for values in columns.values())
    lines = [f"# {MARK}: {note}", ",".join(columns)]
    for row in range(rows):
        lines.append(",".join(f"{values[row]:.9g}" if row < len(values) else "" for values in columns.values()))
    return "\n".join(lines) + "\n"


def raw_header(note, plot, traces, points):
    lines = [f"Title: {MARK}: {note}", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(traces)}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(traces):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    return lines


def ascii_raw(note, plot, traces):
    traces = {name: tidy(name, values) for name, values in traces.items()}
    points = len(next(iter(traces.values())))
    lines = raw_header(note, plot, traces, points) + ["Values:"]
    for point in range(points):
        for index, values in enumerate(traces.values()):
            lead = f" {point}" if index == 0 else ""
            lines.append(f"{lead}\t{values[point]:.15e}")
        lines.append("")
    return "\n".join(lines) + "\n"


def binary_raw(note, plot, traces):
    traces = {name: tidy(name, values) for name, values in traces.items()}
    points = len(next(iter(traces.values())))
    header = "\n".join(raw_header(note, plot, traces, points)) + "\nBinary:\n"
    return header.encode() + np.column_stack(list(traces.values())).astype("<f8").tobytes()


def garbled_binary_raw(variables):
    header = f"Title: {MARK}: a binary raw file cut off in its header\nNo. Variables: {variables}\n"
    return header.encode() + b"\x00\x17"


# Raw reader

def raw_cases(folder):
    traces = {"time": [0.0, 1e-9, 2e-9], "v(bl)": [1.2, 1.15, 1.0], "v(blb)": [1.1, 0.9, 0.25]}
    good = ascii_raw("raw reader case", "Transient Analysis", traces)
    put(folder, "raw_ascii.raw", good)
    put(folder, "raw_binary.raw", binary_raw("raw reader case", "Transient Analysis", traces))
    put(folder, "raw_cut_short.raw", good[: good.index("\n 1\t") + 1])
    binary = binary_raw("raw reader case, cut off in its second point", "Transient Analysis", traces)
    put(folder, "raw_binary_cut_short.raw", binary[: binary.index(b"Binary:\n") + len("Binary:\n") + 3 * 8 + 5])
    put(folder, "raw_garbled.raw", f"{MARK}: this is not a raw file\n" + "0 1 2 3\n" * 5)
    put(folder, "raw_negative.raw", binary_raw("v(bl) undershoots to -35 mV", "Transient Analysis",
                                               {**traces, "v(bl)": [1.2, -0.035, 0.0]}))
    put(folder, "raw_nan.raw", binary_raw("v(blb) holds a nan", "Transient Analysis",
                                          {**traces, "v(blb)": [1.1, float("nan"), 0.25]}))


# Butterflies

def inverter(x, vdd, start, stop):
    """Ideal piecewise-linear inverter: vdd up to start, falling straight to 0 V at stop."""
    return np.clip(vdd * (stop - x) / (stop - start), 0.0, vdd)


def butterfly(vdd, first, second):
    # every knee lies on the 10 mV grid, so linear interpolation between points is exact
    x = np.arange(round(vdd / 0.01) + 1) * 0.01
    return x, inverter(x, vdd, *first), inverter(x, vdd, *second)


BUTTERFLIES = {
    "butterfly_1v0": (1.0, (0.4, 0.5), (0.55, 0.65)),
    "butterfly_1v2": (1.2, (0.3, 0.5), (0.5, 0.55)),
    "butterfly_80mv": (1.2, (0.05, 0.65), (0.3, 1.06)),
}


def snm_cases(folder):
    for name, (vdd, first, second) in BUTTERFLIES.items():
        x, out1, out2 = butterfly(vdd, first, second)
        note = (f"butterfly at {vdd} V, curve 1 falling from {first[0]} to {first[1]} V, "
                f"curve 2 from {second[0]} to {second[1]} V")
        put(folder, f"{name}.csv", csv_text(note, {"in": x, "out1": out1, "out2": out2}))
        put(folder, f"{name}.raw", binary_raw(note, "DC transfer characteristic",
                                              {"v(v-sweep)": x, "v(in)": x, "v(q)": out1, "v(qb)": out2}))

    x, out1, out2 = butterfly(*BUTTERFLIES["butterfly_1v0"])
    put(folder, "butterfly_monostable.csv", csv_text("curve 2 never pulls below 0.6 V, so only one lobe is closed",
                                                     {"in": x, "out1": out1, "out2": 0.6 + 0.4 * out2}))
    with_nan = out1.copy()
    with_nan[25] = np.nan
    put(folder, "butterfly_nan.csv", csv_text("curve 1 holds a nan", {"in": x, "out1": with_nan, "out2": out2}))
    put(folder, "butterfly_short.csv",
        csv_text("curve 1 ends ten points early", {"in": x, "out1": out1[:-10], "out2": out2}))
    put(folder, "butterfly_falling.csv",
        csv_text("the input runs backwards", {"in": x[::-1], "out1": out1, "out2": out2}))
    put(folder, "butterfly_garbled.raw", garbled_binary_raw(3))


# Write margin

def bitline_ramp(trip, start_high=True):
    """Bitline ramp from VDD to 0 V, and a cell whose nodes cross as the bitline passes trip."""
    time = np.linspace(0.0, RAMP_STOP, 85)
    level = VDD if start_high else 0.0
    if trip is None:
        high = np.full_like(time, level)
    else:
        flip = RAMP_START + (VDD - trip) / VDD * (RAMP_STOP - RAMP_START)
        time = np.array(sorted(set(np.round([*time, flip - 50e-12, flip + 50e-12], 15))))
        high = np.interp(time, [0.0, flip - 50e-12, flip + 50e-12, RAMP_STOP], [level, level, 0.0, 0.0])
    bitline = np.interp(time, [0.0, RAMP_START, RAMP_STOP], [VDD, VDD, 0.0])
    return time, bitline, high, VDD - high


def side_traces(ramped, trip, start_high=True):
    time, bitline, high, low = bitline_ramp(trip, start_high)
    steady = np.full_like(time, VDD)
    if ramped == "bl":
        return {"time": time, "v(bl)": bitline, "v(blb)": steady, "v(xcell.q)": high, "v(xcell.qb)": low}
    return {"time": time, "v(bl)": steady, "v(blb)": bitline, "v(xcell.q)": low, "v(xcell.qb)": high}


def write_margin_cases(folder):
    for trip in (0.25, 0.6, 0.9):
        time, bitline, high, low = bitline_ramp(trip)
        put(folder, f"wm_trip_{round(1e3 * trip)}mv.csv",
            csv_text(f"cell that flips as the bitline passes {trip} V",
                     {"time": time, "bitline": bitline, "high": high, "low": low}))
    time, bitline, high, low = bitline_ramp(None)
    put(folder, "wm_no_flip.csv",
        csv_text("cell that never flips", {"time": time, "bitline": bitline, "high": high, "low": low}))
    time, bitline, high, low = bitline_ramp(0.6, start_high=False)
    put(folder, "wm_wrong_state.csv", csv_text("cell that holds the opposite state at the ramp start",
                                                {"time": time, "bitline": bitline, "high": high, "low": low}))

    for ramped, trip in (("bl", 0.45), ("bl", 0.6), ("bl", 0.7), ("blb", 0.45), ("blb", 0.7)):
        put(folder, f"wm_{ramped}_{round(1e3 * trip)}mv.raw",
            binary_raw(f"{ramped} ramp, cell flips at {trip} V", "Transient Analysis", side_traces(ramped, trip)))
    put(folder, "wm_blb_no_flip.raw",
        binary_raw("blb ramp, cell never flips", "Transient Analysis", side_traces("blb", None)))
    put(folder, "wm_blb_wrong_state.raw", binary_raw("blb ramp, cell holds the opposite state at the ramp start",
                                                     "Transient Analysis", side_traces("blb", 0.6, start_high=False)))
    put(folder, "wm_garbled.raw", garbled_binary_raw(5))


# Output edges

ACCESS_TIME = np.arange(161) * 62.5e-12


def edge(start, rise_10_90, rising):
    """A linear edge from rail to rail whose 10-90% time is rise_10_90, starting at start."""
    share = np.clip((ACCESS_TIME - start) / (rise_10_90 / 0.8), 0, 1)
    return VDD * (share if rising else 1 - share)


def access_cases(folder):
    def traces(name, note, columns):
        put(folder, name, csv_text(note, {"time": ACCESS_TIME, **columns}))

    ramp = edge(1e-9, 0.8e-9, True)
    traces("access_ramp.csv", "rail-to-rail ramps from 1 to 2 ns", {"rise": ramp, "fall": VDD - ramp})
    traces("access_clock.csv", "clock rising at 1 and 5 ns, falling at 3 ns",
           {"clk": edge(1e-9, 0.1e-9, True) - edge(3e-9, 0.1e-9, True) + edge(5e-9, 0.1e-9, True)})
    traces("access_known_delays.csv", "q0 rises at 3 ns in 0.2 ns, q1 falls at 4 ns in 0.4 ns",
           {"q0": edge(3e-9, 0.2e-9, True), "q1": edge(4e-9, 0.4e-9, False)})
    traces("access_pulse.csv", "q rises at 3 ns and falls at 6 ns",
           {"q": edge(3e-9, 0.2e-9, True) - edge(6e-9, 0.2e-9, True)})
    traces("access_early_edge.csv", "q0 rises at 1 ns, q1 falls at 4 ns",
           {"q0": edge(1e-9, 0.2e-9, True), "q1": edge(4e-9, 0.2e-9, False)})
    traces("access_stuck_bits.csv", "q0 rises at 3 ns, q1 stays high, q2 stays low",
           {"q0": edge(3e-9, 0.2e-9, True), "q1": np.full_like(ACCESS_TIME, VDD), "q2": np.zeros_like(ACCESS_TIME)})
    traces("access_half_swing.csv", "q rises at 3 ns to half the supply", {"q": 0.5 * edge(3e-9, 0.2e-9, True)})
    traces("access_held.csv", "quiet dips by 5% at 3 ns, moved rises by 20% at 3 ns, late falls at 9 ns",
           {"quiet": VDD - 0.05 * edge(3e-9, 0.2e-9, True), "still": np.zeros_like(ACCESS_TIME),
            "moved": 0.2 * edge(3e-9, 0.2e-9, True), "late": edge(9e-9, 0.2e-9, False)})


# Sense amplifier staircase

STAIR_PERIOD = 1.5e-9
STAIR_STEPS = -0.039 + 0.002 * np.arange(40)
STAIR_END = len(STAIR_STEPS) * STAIR_PERIOD


def ramp(time, start, length):
    return np.clip((time - start) / length, 0, 1)


def staircase(true_offset, settle=0.4e-9, width=0.6e-9, swing=1.0, high_at_end=False, balanced_step=None):
    """so, sob and sae of an amplifier that decides for so once v(inp) - v(inn) exceeds true_offset.

    The traces are piecewise linear, so only their knees are written.
    """
    rises = np.arange(len(STAIR_STEPS)) * STAIR_PERIOD + settle
    knees = [0.0, STAIR_END, STAIR_END - 255e-12, STAIR_END - 250e-12]
    for delay in (0.0, 80e-12, width, width + 80e-12, 40e-12, 190e-12, width + 60e-12, width + 210e-12):
        knees += list(rises + delay)
    time = np.array(sorted(set(np.round(knees, 15))))

    sae = np.zeros_like(time)
    so = np.full_like(time, VDD)
    sob = np.full_like(time, VDD)
    for index, (rise, step) in enumerate(zip(rises, STAIR_STEPS)):
        sae += VDD * (ramp(time, rise, 80e-12) - ramp(time, rise + width, 80e-12))
        pull = ramp(time, rise + 40e-12, 150e-12) - ramp(time, rise + width + 60e-12, 150e-12)
        fall = (0.1 if index == balanced_step else swing) * VDD * np.clip(pull, 0, 1)
        if step > true_offset:
            sob -= fall
        else:
            so -= fall
    if high_at_end:
        sae = np.maximum(sae, VDD * ramp(time, STAIR_END - 255e-12, 5e-12))
    return {"time": time, "so": so, "sob": sob, "sae": sae}


def offset_cases(folder):
    for name, true_offset in (("offset_plus_8mv", 0.008), ("offset_minus_12mv", -0.012),
                              ("offset_plus_0p5mv", 0.0005)):
        put(folder, f"{name}.csv", csv_text(f"staircase of an amplifier with {1e3 * true_offset:g} mV offset",
                                            staircase(true_offset)))
    put(folder, "offset_unresolved.csv", csv_text("staircase whose outputs swing only 30% of the supply",
                                                  staircase(0.008, swing=0.3)))
    # step 23 is +7 mV; its pulse leaves the outputs 10% apart, as a latch balanced at its offset does
    put(folder, "offset_balanced_step.csv", csv_text("staircase whose pulse at +7 mV does not resolve",
                                                     staircase(0.007, balanced_step=23)))
    put(folder, "offset_balanced_early.csv", csv_text("staircase whose pulse at -29 mV does not resolve",
                                                      staircase(0.007, balanced_step=5)))
    flat = staircase(0.008)
    flat["sae"] = np.zeros_like(flat["time"])
    put(folder, "offset_sae_flat.csv", csv_text("staircase whose sae never rises", flat))
    put(folder, "offset_sae_high_at_end.csv", csv_text("staircase whose sae rises again 250 ps before the end",
                                                       staircase(0.008, high_at_end=True)))

    one_change = np.where(STAIR_STEPS > 0.0, 1, -1)
    two_changes = one_change.copy()
    two_changes[5] = 1
    put(folder, "offset_decisions.csv", csv_text("decisions against the staircase steps", {
        "step": STAIR_STEPS, "one_change": one_change, "stays_high": np.ones(len(STAIR_STEPS)),
        "stays_low": -np.ones(len(STAIR_STEPS)), "two_changes": two_changes, "swapped": -one_change,
        "zero_for_low": np.where(STAIR_STEPS > 0, 1, 0)}))


# Deck parameters

def deck_cases(folder):
    put(folder, "deck_params.sp", f"""{MARK}: staircase parameters
.param vdd=1.2 stair_first=-39m stair_step = 2m
.PARAM period=20n width={{1.5p}} gap='2meg'
+ tiny="100f" count=40 ; trailing comment
* .param ignored=1
.func twice(x) {{2*x}}
.param vdd=1.08
""")
    put(folder, "deck_milli_mega.sp", f"{MARK}: milli against mega\n.param a=1M b=1meg\n")
    for name, line in (("formula", ".param period={2*stair_step}"), ("word", ".param count=forty"),
                       ("empty_value", ".param width="), ("no_name", ".param =3")):
        put(folder, f"deck_{name}.sp", f"{MARK}: not a plain number\n{line}\n")


# Cell states and corner results

def resolved_cases(folder):
    put(folder, "resolved_mixed.csv", csv_text("three full-swing cells among five", {
        "q": [1.2, 0.0, 0.6, 1.19, 0.02], "qb": [0.0, 1.2, 0.6, 0.05, 1.0]}))
    put(folder, "resolved_one_cell.csv", csv_text("one cell 1 V apart", {"q": [1.0], "qb": [0.0]}))
    put(folder, "resolved_unequal.csv", csv_text("two q against one qb", {"q": [1.2, 0.0], "qb": [0.0]}))
    put(folder, "resolved_empty.csv", f"# {MARK}: no cells\nq,qb\n")


def worst_cases(folder):
    samples = {
        "written_by": "tests/cases/make_cases.py",
        "corners": [[1.5, "tt"], [4.2, "ss_cold"], [0.7, "ff_hot"]],
        "negative": [[-3.0, "a"], [-1.0, "b"]],
        "empty": [],
        "not_finite": [float("nan"), float("inf"), None, "4.2"],
    }
    members = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in samples.items()]
    put(folder, "worst_samples.json", "{\n" + ",\n".join(members) + "\n}\n")


# Whole-macro runs

# A behavioural macro: every trace is piecewise linear, so the raw file holds only its knees. Q
# starts between the rails because it is undefined until the first read.
Q_DELAY = 1.5e-9
Q_RAMP = 0.2e-9
CELL_DELAY = 2e-9
WORDLINE_RISE = 0.8e-9


class MacroRun:
    def __init__(self, stop, prefix="xdut.xcore.xarray"):
        self.stop = stop
        self.prefix = prefix
        self.start = {}
        self.changes = {}

    def trace(self, name, level):
        self.start[name] = level
        self.changes[name] = []

    def move(self, name, time, level, ramp):
        self.changes[name].append((time, level, ramp))

    def pulse(self, name, rise, fall, high, ramp=0.1e-9):
        low = self.start[name]
        self.move(name, rise, high, ramp)
        self.move(name, fall, low, ramp)

    def cells(self, rows, unresolved=()):
        for row in range(16):
            for column in range(16):
                bit = rows[row] >> column & 1
                level = 0.5 * VDD if (row, column) in unresolved else VDD * bit
                self.trace(f"v({self.prefix}.xr{row}c{column}_q)", level)
                self.trace(f"v({self.prefix}.xr{row}c{column}_qb)", VDD - level)

    def write_row(self, row, word, time):
        for column in range(16):
            bit = word >> column & 1
            self.move(f"v({self.prefix}.xr{row}c{column}_q)", time, VDD * bit, Q_RAMP)
            self.move(f"v({self.prefix}.xr{row}c{column}_qb)", time, VDD * (1 - bit), Q_RAMP)

    def traces(self, knees=()):
        """Every trace on one time grid, made of the knees of all traces and the extra knees given."""
        knots = {}
        for name, level in self.start.items():
            times, levels = [0.0], [level]
            for time, new, ramp in sorted(self.changes[name]):
                times += [time, time + ramp]
                levels += [levels[-1], new]
            knots[name] = (times + [self.stop], levels + [levels[-1]])
        grid = np.unique(np.round([*knees, *(time for times, _ in knots.values() for time in times)], 15))
        grid = grid[grid <= round(self.stop, 15)]
        return {"time": grid, **{name: np.interp(grid, *knots[name]) for name in knots}}


# The read path of a behavioural macro, in seconds after CLK starts to rise. wlen and the wordlines
# close at done in a read and with act in a write, and precharge starts 0.3 ns after they close.
# Each bitline that a read pulls falls linearly from the wordline's 50% crossing for SPLIT_RAMP, and
# the amplifier inputs follow their bitlines until the latch resolves.
WLEN_RISE = 0.52e-9
SAE_RISE = 1.0e-9
ISO_RISE = 0.98e-9
READ_DONE = 1.7e-9
PRECHARGE_OFF = 0.3e-9
SPLIT_START = 0.85e-9
SPLIT_RAMP = 0.4e-9
RESOLVE = 1.1e-9


def core(name):
    return f"v(xdut.xcore.{name})"


def read_path_traces(run):
    for name in ["wlen", "dwl", "iso", "pre_n", *(f"wl{row}" for row in range(16))]:
        run.trace(core(name), 0.0)
    for name in ["dwlb", *(f"wlb{row}" for row in range(16))]:
        run.trace(core(name), VDD)
    for column in range(16):
        for line in ("bl", "blb", "so", "sob"):
            run.trace(core(f"{line}{column}"), VDD)


def read_path(run, entry, word, read, split):
    """wlen, the wordline pairs, iso, pre_n and the columns over one access.

    word is what a read returns or a write writes, and split(read, column) the volts by which a read
    pulls its column's bitline, 0.2 V where it is not given.
    """
    launch = schedule.edge_time(entry.edge)
    release = launch + schedule.PERIOD / 2 + 0.6e-9
    close = launch + schedule.PERIOD / 2 + 0.5e-9 if entry.write else launch + READ_DONE
    run.pulse(core("wlen"), launch + WLEN_RISE, close - 0.2e-9, VDD)
    run.pulse(core(f"wl{entry.row}"), launch + WORDLINE_RISE, close, VDD)
    run.pulse(core(f"wlb{entry.row}"), launch + WORDLINE_RISE, close, 0.0)
    run.pulse(core("pre_n"), launch + PRECHARGE_OFF, close + 0.3e-9, VDD)

    if entry.write:
        run.pulse(core("iso"), launch + PRECHARGE_OFF, close + 0.3e-9, VDD)
        for column in range(16):
            line = "blb" if word >> column & 1 else "bl"
            run.pulse(core(f"{line}{column}"), launch + WLEN_RISE, close + 0.3e-9, 0.0)
        return

    run.pulse(core("dwl"), launch + WORDLINE_RISE, close, VDD)
    run.pulse(core("dwlb"), launch + WORDLINE_RISE, close, 0.0)
    run.pulse(core("iso"), launch + ISO_RISE, release, VDD)
    for column in range(16):
        pulled, side = ("blb", "sob") if word >> column & 1 else ("bl", "so")
        depth = split(read, column) if split else 0.2
        run.move(core(f"{pulled}{column}"), launch + SPLIT_START, VDD - depth, SPLIT_RAMP)
        run.move(core(f"{pulled}{column}"), close + 0.3e-9, VDD, 0.2e-9)
        run.move(core(f"{side}{column}"), launch + SPLIT_START, VDD - depth * (RESOLVE - SPLIT_START) / SPLIT_RAMP,
                 RESOLVE - SPLIT_START)
        run.move(core(f"{side}{column}"), launch + RESOLVE, 0.0, 0.1e-9)
        run.move(core(f"{side}{column}"), release, VDD, 0.1e-9)


def macro_run(accesses, preset, stop=None, q_delay=None, q_level=None, accepted=None, cell_word=None,
              unresolved=(), wordlines=(), prefix="xdut.xcore.xarray", q_start=None, full_path=False, split=None,
              sae_ramp=None):
    """Traces of a macro that runs accesses on the rows in preset.

    q_delay(read, bit) sets when each Q bit starts to move after CLK starts to rise, q_level(read, bit, volts)
    may change the level it moves to, accepted(access) may drop an access, and cell_word(access) may
    change the word that a write leaves in its row. Q starts at the word q_start where one is given.
    With full_path, the run also holds the read path of every row and column, with split as in
    read_path. sae_ramp(read) may change the time sae takes from rail to rail.
    """
    stop = stop or schedule.stop_time(accesses)
    run = MacroRun(stop, prefix)
    run.cells(preset, unresolved)
    run.trace("v(clk)", 0.0)
    edge = 0
    while schedule.edge_time(edge) < stop:
        run.pulse("v(clk)", schedule.edge_time(edge), schedule.edge_time(edge) + schedule.PERIOD / 2, VDD)
        edge += 1
    if full_path:
        read_path_traces(run)
        wordlines = ()
    for name in ["v(xdut.act)", "v(xdut.xcore.sae)", *(f"v(xdut.xcore.wl{row})" for row in wordlines)]:
        run.trace(name, 0.0)
    for bit in range(16):
        run.trace(f"v(q{bit})", 0.5 * VDD if q_start is None else VDD * (q_start >> bit & 1))

    rows, read = dict(preset), 0
    for entry in accesses:
        if accepted and not accepted(entry):
            continue
        launch = schedule.edge_time(entry.edge)
        fall = launch + schedule.PERIOD / 2
        run.pulse("v(xdut.act)", launch + 0.3e-9, fall + 0.3e-9, VDD)
        if entry.row in wordlines:
            run.pulse(f"v(xdut.xcore.wl{entry.row})", launch + WORDLINE_RISE, fall + 0.5e-9, VDD)
        if entry.write:
            rows[entry.row] = cell_word(entry) if cell_word else entry.data
            run.write_row(entry.row, rows[entry.row], launch + CELL_DELAY)
            if full_path:
                read_path(run, entry, entry.data, None, split)
            continue
        if full_path:
            read_path(run, entry, rows[entry.row], read, split)
        run.pulse("v(xdut.xcore.sae)", launch + SAE_RISE, fall + 0.6e-9, VDD, sae_ramp(read) if sae_ramp else 0.1e-9)
        for bit in range(16):
            level = VDD * (rows[entry.row] >> bit & 1)
            level = q_level(read, bit, level) if q_level else level
            delay = q_delay(read, bit) if q_delay else Q_DELAY
            run.move(f"v(q{bit})", launch + delay, level, Q_RAMP)
        read += 1
    return run


def cut_short(content):
    """A binary raw file that ends a little past the middle of its values."""
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    return content[:start + (len(content) - start) // 2 + 5]


def macro_case(folder, name, note, traces):
    put(folder, name, binary_raw(note, "Transient Analysis", traces))


def without(traces, name):
    return {key: value for key, value in traces.items() if key != name}


def stopped_at(traces, time):
    keep = traces["time"] <= time
    return {name: values[keep] for name, values in traces.items()}


def checkerboard_cases(folder):
    accesses = schedule.checkerboard()
    inverse = {row: schedule.checkerboard_word(row, inverse=True) for row in range(16)}
    reads = [entry for entry in accesses if not entry.write]

    def case(name, note, **options):
        traces = macro_run(accesses, inverse, **options).traces()
        macro_case(folder, name, note, traces)
        return traces

    right = case("checkerboard_right.raw", "every read right, Q 1.5 ns after CLK")
    # read 22 is row 6 of the inverse pass and read 9 is row 9 of the first
    case("checkerboard_wrong_bit.raw", "bit 11 of the inverse read of row 6 wrong",
         q_level=lambda read, bit, level: VDD - level if (read, bit) == (22, 11) else level)
    case("checkerboard_mid_rail.raw", "bit 2 of the first read of row 9 stops at half the supply",
         q_level=lambda read, bit, level: 0.5 * VDD if (read, bit) == (9, 2) else level)
    case("checkerboard_slow_q.raw", "every read right, Q 18.5 ns after CLK", q_delay=lambda read, bit: 18.5e-9)
    case("checkerboard_late_q.raw", "Q 20.3 ns after CLK, after the next rising edge",
         q_delay=lambda read, bit: 20.3e-9)
    # Q is sampled 19.5 ns after CLK starts to rise, and reaches 90% or 10% 0.18 ns into its ramp
    case("checkerboard_q_before_sample.raw", "Q at 90% or 10% 30 ps before the sample",
         q_delay=lambda read, bit: 19.29e-9)
    case("checkerboard_q_after_sample.raw", "Q at 90% or 10% 30 ps after the sample",
         q_delay=lambda read, bit: 19.35e-9)
    case("checkerboard_no_writes.raw", "no write accepted", accepted=lambda entry: not entry.write)
    case("checkerboard_unresolved.raw", "cell r4c9 between the rails, and the first write of row 4 dropped",
         unresolved={(4, 9)}, accepted=lambda entry: entry != accesses[4])

    last_read = schedule.edge_time(reads[-1].edge)
    macro_case(folder, "checkerboard_stops_early.raw", "the run stops in the last read", stopped_at(right, last_read))
    macro_case(folder, "checkerboard_no_q7.raw", "v(q7) not saved", without(right, "v(q7)"))
    put(folder, "checkerboard_cut_short.raw", cut_short(binary_raw("cut short", "Transient Analysis", right)))


# worst Q edge of the known critical-path runs, from the delays below: 90% or 10% is reached 0.18 ns
# into a 0.2 ns ramp, and CLK crosses 50% 0.05 ns after it starts to rise
def critical_delay(worst_read):
    def delay(read, bit):
        if read not in (1, 3):
            return 2.5e-9
        first, second = (1.2e-9 + 0.013e-9 * (5 * bit % 16)), (1.1e-9 + 0.011e-9 * ((3 * bit + 7) % 16))
        if worst_read == 2:
            first, second = second, first
        return first if read == 1 else second
    return delay


# Bitline depth in volts of columns 0, 7 and 15 in the reads of row 15 (reads 1 and 3), row 14 (4)
# and row 13 (5); the other columns and reads fall by more, 0.3 V and up.
CRITICAL_SPLITS = {1: (0.16, 0.22, 0.18), 3: (0.20, 0.14, 0.24), 4: (0.12, 0.13, 0.11), 5: (0.10, 0.09, 0.15)}
# sae's rail-to-rail time in each read, 0.1 ns where not listed
CRITICAL_SAE_RAMPS = {0: 0.12e-9, 2: 0.15e-9}


def critical_split(read, column):
    if read in CRITICAL_SPLITS and column in (0, 7, 15):
        return CRITICAL_SPLITS[read][(0, 7, 15).index(column)]
    return 0.3 + 0.005 * column


def critical_path_cases(folder):
    accesses = schedule.critical_path()

    def critical_run(**options):
        return macro_run(accesses, schedule.critical_path_preset(), full_path=True, split=critical_split,
                         sae_ramp=lambda read: CRITICAL_SAE_RAMPS.get(read, 0.1e-9), **options)

    def case(name, note, run=None, **options):
        run = run or critical_run(**options)
        traces = run.traces()
        macro_case(folder, name, note, traces)
        return traces

    right = case("critical_path_worst_first.raw", "worst edge q3 of the first read of row 15, 1.525 ns",
                 q_delay=critical_delay(1))
    case("critical_path_worst_second.raw", "worst edge q3 of the second read of row 15, 1.525 ns",
         q_delay=critical_delay(2))

    run = critical_run(q_delay=critical_delay(1))
    write = schedule.edge_time(accesses[2].edge)
    run.move("v(q4)", write + 3e-9, 0.7 * VDD, 0.1e-9)
    run.move("v(q4)", write + 3.5e-9, VDD, 0.1e-9)
    case("critical_path_q_moves.raw", "q4 dips by 30% of the supply during the write", run=run)

    run = critical_run(q_delay=critical_delay(1))
    run.move("v(q4)", write + 15e-9, 0.7 * VDD, 0.1e-9)
    run.move("v(q4)", write + 15.5e-9, VDD, 0.1e-9)
    case("critical_path_q_moves_late.raw", "q4 dips by 30% of the supply 15 ns into the write", run=run)

    # a second rising crossing of act and sae in each read, after the first
    run = critical_run(q_delay=critical_delay(1))
    for entry in accesses:
        if not entry.write:
            launch = schedule.edge_time(entry.edge)
            run.move("v(xdut.act)", launch + 4e-9, 0.2 * VDD, 0.1e-9)
            run.move("v(xdut.act)", launch + 4.5e-9, VDD, 0.1e-9)
            run.move("v(xdut.xcore.sae)", launch + 3e-9, 0.2 * VDD, 0.1e-9)
            run.move("v(xdut.xcore.sae)", launch + 3.5e-9, VDD, 0.1e-9)
    case("critical_path_bounce.raw", "act and sae fall to 20% and rise again 3 to 4.5 ns into each read", run=run)
    case("critical_path_silent_bit.raw", "q12 holds through the second read of row 15",
         q_delay=critical_delay(1), q_level=lambda read, bit, level: VDD - level if (read, bit) == (3, 12) else level)
    case("critical_path_wrong_solid_bit.raw", "q9 stays high in the read of row 13",
         q_delay=critical_delay(1), q_level=lambda read, bit, level: VDD if (read, bit) == (5, 9) else level)
    case("critical_path_no_write.raw", "the write is dropped, so the second read of row 15 moves no bit",
         q_delay=critical_delay(1), accepted=lambda entry: not entry.write)
    macro_case(folder, "critical_path_stops_early.raw", "the run stops 5 ns into the read of row 13",
               stopped_at(right, schedule.edge_time(accesses[-1].edge) + 5e-9))
    macro_case(folder, "critical_path_no_sae.raw", "sae not saved", without(right, "v(xdut.xcore.sae)"))
    macro_case(folder, "critical_path_no_iso.raw", "iso not saved", without(right, "v(xdut.xcore.iso)"))
    macro_case(folder, "critical_path_no_wl9.raw", "WL9 not saved", without(right, "v(xdut.xcore.wl9)"))
    put(folder, "critical_path_cut_short.raw", cut_short(binary_raw("cut short", "Transient Analysis", right)))

    # Five stray edges: a second wlen in the read of row 13, WL3 to 55% and sae in the write, WL14
    # to 60% at 5 ns, before the first access, and no dwl in the read of row 1. WL4 to 45% in the
    # read of row 14 is no edge. The pulse of WL14 overlaps precharge for 366.67 ps.
    run = critical_run(q_delay=critical_delay(1))
    launch = {name: schedule.edge_time(accesses[index].edge) for name, index in (("write", 2), (1, 3), (14, 5), (13, 6))}
    run.pulse("v(xdut.xcore.wlen)", launch[13] + 3e-9, launch[13] + 3.5e-9, VDD)
    run.pulse("v(xdut.xcore.wl3)", launch["write"] + 5e-9, launch["write"] + 5.3e-9, 0.55 * VDD)
    run.pulse("v(xdut.xcore.sae)", launch["write"] + 6e-9, launch["write"] + 6.3e-9, VDD)
    run.pulse("v(xdut.xcore.wl14)", 5e-9, 5.3e-9, 0.6 * VDD)
    run.pulse("v(xdut.xcore.wl4)", launch[14] + 1.0e-9, launch[14] + 1.3e-9, 0.45 * VDD)
    traces = run.traces()
    cycle = (traces["time"] >= launch[1]) & (traces["time"] <= launch[1] + schedule.PERIOD)
    traces["v(xdut.xcore.dwl)"][cycle] = 0.0
    macro_case(folder, "critical_path_stray_edges.raw", "five stray edges and a pulse of WL14 in precharge", traces)

    # Precharge turns on at 2.05 ns into the reads of rows 14 and 13, as dwlb of row 14 sits at half
    # the supply until 2.18 ns and WL13 at a quarter of it until 2.26 ns: 130 and 210 ps of overlap.
    # WL12 at 9% and WLB12 at 91% in the read of row 13 are not open.
    run = critical_run(q_delay=critical_delay(1))
    run.move("v(xdut.xcore.dwlb)", launch[14] + 1.8e-9, 0.5 * VDD, 0.1e-9)
    run.move("v(xdut.xcore.dwlb)", launch[14] + 2.1e-9, VDD, 0.1e-9)
    run.move("v(xdut.xcore.wl13)", launch[13] + 2.0e-9, 0.25 * VDD, 0.1e-9)
    run.move("v(xdut.xcore.wl13)", launch[13] + 2.2e-9, 0.0, 0.1e-9)
    run.pulse("v(xdut.xcore.wl12)", launch[13] + 3e-9, launch[13] + 4e-9, 0.09 * VDD)
    run.pulse("v(xdut.xcore.wlb12)", launch[13] + 3e-9, launch[13] + 4e-9, 0.91 * VDD)
    case("critical_path_precharge_overlap.raw", "340 ps of precharge with a wordline pair open", run=run)


POWER_SPIKE = schedule.edge_time(schedule.power()[0].edge) - 5e-9


def power_current(accesses, time):
    """VDDA source current: 50 uA, a 3 mA triangle at each write and 1 mA at each read, 0.4 ns wide.

    A 5 mA triangle 5 ns before the first access lies outside the window.
    """
    current = np.full_like(time, -50e-6)
    for entry in accesses:
        peak = 3e-3 if entry.write else 1e-3
        middle = schedule.edge_time(entry.edge) + 0.4e-9
        current -= peak * np.clip(1 - np.abs(time - middle) / 0.2e-9, 0, None)
    current -= 5e-3 * np.clip(1 - np.abs(time - POWER_SPIKE) / 0.2e-9, 0, None)
    return current


# Each read pulls one column's bitline deepest, by 0.25, 0.32, 0.18 and 0.29 V in turn, and the
# others by 0.1 V, so the lowest bitlines are 950, 880, 1020 and 910 mV. The writes before them pull
# a bitline of every column to 0 V in their own cycles.
POWER_DEEPEST = {0: (3, 0.25), 1: (12, 0.32), 2: (0, 0.18), 3: (15, 0.29)}


def power_split(read, column):
    deepest, depth = POWER_DEEPEST[read]
    return depth if column == deepest else 0.1


def power_cases(folder):
    accesses = schedule.power()
    preset = schedule.power_preset()

    def case(name, note, **options):
        accepted = [entry for entry in accesses if options.get("accepted", bool)(entry)]
        middles = [schedule.edge_time(entry.edge) + 0.4e-9 for entry in accesses] + [POWER_SPIKE]
        run = macro_run(accesses, preset, full_path=True, split=power_split, **options)
        traces = run.traces([time + step for time in middles for step in (-0.2e-9, 0, 0.2e-9)])
        traces["i(vdda)"] = power_current(accepted, traces["time"])
        macro_case(folder, name, note, traces)
        return traces

    right = case("power_right.raw", "every read and write right, 84 uW")
    case("power_wrong_read.raw", "bit 6 of the third read wrong",
         q_level=lambda read, bit, level: VDD - level if (read, bit) == (2, 6) else level)
    case("power_wrong_cell.raw", "the write to row 7 leaves bit 4 wrong",
         cell_word=lambda entry: entry.data ^ 0x10 if entry.row == 7 else entry.data)
    case("power_no_writes.raw", "no write accepted", accepted=lambda entry: not entry.write)
    case("power_nothing.raw", "no access accepted", accepted=lambda entry: False)

    macro_case(folder, "power_stops_early.raw", "the run stops in the last read",
               stopped_at(right, schedule.edge_time(accesses[-1].edge) + 5e-9))
    macro_case(folder, "power_no_q3.raw", "v(q3) not saved", without(right, "v(q3)"))
    macro_case(folder, "power_no_blb11.raw", "blb11 not saved", without(right, "v(xdut.xcore.blb11)"))
    put(folder, "power_cut_short.raw", cut_short(binary_raw("cut short", "Transient Analysis", right)))


def reset_access_cases(folder):
    accesses = schedule.reset_case()
    rows, _ = schedule.reset_case_preset()
    _, (asserted, _), (reset_at, _) = schedule.reset_case_reset()
    row0_read = schedule.edge_time(accesses[1].edge)

    def case(name, note, blip=0.03, pulses=(), **options):
        run = macro_run(accesses, rows, wordlines=(0,), accepted=lambda entry: entry is not accesses[0], **options)
        run.pulse("v(xdut.xcore.wl0)", reset_at + 0.3e-9, reset_at + 0.6e-9, blip)
        for rise, height in pulses:
            run.pulse("v(xdut.xcore.wl0)", rise, rise + 0.3e-9, height)
        traces = run.traces()
        macro_case(folder, name, note, traces)
        return traces

    right = case("reset_access_right.raw", "row 0 read right, WL0 peaks at 30 mV after reset")
    case("reset_access_wrong_bit.raw", "bit 9 of the read of row 0 wrong",
         q_level=lambda read, bit, level: VDD - level if (read, bit) == (0, 9) else level)
    case("reset_access_mid_rail.raw", "bit 3 of the read of row 0 stops at 70% of the supply",
         q_level=lambda read, bit, level: 0.7 * VDD if (read, bit) == (0, 3) else level)
    case("reset_access_wl0_high.raw", "WL0 rises to 0.36 V after reset", blip=0.36)
    case("reset_access_wl0_undershoot.raw", "WL0 falls to -60 mV after reset", blip=-0.06)
    case("reset_access_unresolved.raw", "cell r15c0 between the rails", unresolved={(15, 0)})
    case("reset_access_q_at_89.raw", "bit 3 of the read of row 0 stops at 89% of the supply",
         q_level=lambda read, bit, level: 0.89 * VDD if (read, bit) == (0, 3) else level)
    case("reset_access_q_at_91.raw", "bit 3 of the read of row 0 stops at 91% of the supply",
         q_level=lambda read, bit, level: 0.91 * VDD if (read, bit) == (0, 3) else level)

    # WL0 pulses just inside and just outside the window from RST_N falling to the read of row 0
    case("reset_access_wl0_at_reset.raw", "WL0 rises to 0.36 V 0.2 ns after RST_N falls",
         pulses=[(asserted + 0.2e-9, 0.36)])
    case("reset_access_wl0_before_reset.raw", "WL0 rises to 0.36 V and is back low 0.2 ns before RST_N falls",
         pulses=[(asserted - 0.6e-9, 0.36)])
    case("reset_access_wl0_before_read.raw", "WL0 rises to 0.18 V 0.5 ns before the read of row 0",
         pulses=[(row0_read - 0.5e-9, 0.18)])
    macro_case(folder, "reset_access_stops_early.raw", "the run stops in the read of row 0",
               stopped_at(right, row0_read + 10e-9))
    macro_case(folder, "reset_access_no_wl0.raw", "WL0 not saved", without(right, "v(xdut.xcore.wl0)"))
    put(folder, "reset_access_cut_short.raw", cut_short(binary_raw("cut short", "Transient Analysis", right)))


def leakage_traces(stop=20e-9, cells=-6e-9, unresolved=()):
    """Supply currents of the leakage bench: a settling transient to 10 ns, then steady leakage.

    The cells' current steps from cells to -4 nA halfway through the window, and the window holds
    20 points before the step and 4 after it, so its time average (-5 nA for the default) differs
    from the mean of its points.
    """
    run = MacroRun(stop, "xarray")
    run.cells(schedule.power_preset(), unresolved)
    traces = run.traces(np.concatenate([np.linspace(0, 10e-9, 21), np.linspace(10e-9, 14.9e-9, 20),
                                        np.linspace(15.1e-9, 20e-9, 4)]))
    time = traces["time"]
    settle = np.exp(-time / 0.3e-9)
    steady = {"i(vcells)": np.interp(time, [0, 14.9e-9, 15.1e-9, 20e-9], [cells, cells, -4e-9, -4e-9]),
              "i(vbitlines)": -2e-9, "i(vlone_cell)": -30e-12, "i(vlone_bitlines)": -10e-12, "i(vtied_cell)": -25e-12}
    for name, current in steady.items():
        traces[name] = current - 1e-6 * settle
    return traces


def leakage_cases(folder):
    def case(name, note, traces):
        macro_case(folder, name, note, traces)

    right = leakage_traces()
    case("leakage_right.raw", "cells 5 nA and bitlines 2 nA averaged over 10 to 20 ns", right)
    case("leakage_sinking.raw", "the cells' supply sinks 12 nA before the step", leakage_traces(cells=12e-9))
    case("leakage_stops_early.raw", "the run stops at 16 ns", leakage_traces(stop=16e-9))
    case("leakage_unresolved.raw", "cell r7c7 between the rails", leakage_traces(unresolved={(7, 7)}))
    case("leakage_no_tied_cell.raw", "i(vtied_cell) not saved", without(right, "i(vtied_cell)"))
    put(folder, "leakage_cut_short.raw", cut_short(binary_raw("cut short", "Transient Analysis", right)))


# N-curve

NCURVE_KNEES = {
    # node voltage, current into the node: crossings at 0.1, 0.6 and 1.2 V, peak 50 uA, valley -20 uA
    "voltage": [0.0, 0.1, 0.3, 0.6, 0.9, 1.2, 1.3],
    "current": [-30e-6, 0.0, 50e-6, 0.0, -20e-6, 0.0, 10e-6],
}


def ncurve(knees=NCURVE_KNEES):
    voltage = np.arange(131) * 0.01
    return voltage, np.interp(voltage, knees["voltage"], knees["current"])


def ncurve_cases(folder):
    voltage, current = ncurve()
    note = "N-curve crossing zero at 0.1, 0.6 and 1.2 V, 50 uA peak at 0.3 V, -20 uA valley at 0.9 V"
    put(folder, "ncurve_known.csv", csv_text(note, {"voltage": voltage, "current": current}))
    put(folder, "ncurve_known.raw", binary_raw(note, "DC transfer characteristic",
                                               {"v(v-sweep)": voltage, "v(node)": voltage, "i(into_cell)": current}))
    put(folder, "ncurve_monostable.csv", csv_text("curve that crosses zero once, at 0.1 V",
                                                  {"voltage": voltage, "current": np.abs(current) * (voltage > 0.1)
                                                   + current * (voltage <= 0.1)}))
    with_nan = current.copy()
    with_nan[40] = np.nan
    put(folder, "ncurve_nan.csv", csv_text("N-curve with a nan at 0.4 V", {"voltage": voltage, "current": with_nan}))
    put(folder, "ncurve_garbled.raw", garbled_binary_raw(3))


# Node currents

def node_current_cases(folder):
    voltage = np.arange(121) * 0.01
    put(folder, "node_resistors.csv", csv_text(
        "10 kohm from 1.2 V into the node and 20 kohm from the node to ground: 0.8 V and 40 uA",
        {"voltage": voltage, "inflow": (1.2 - voltage) / 10e3, "outflow": voltage / 20e3}))
    put(folder, "node_square_law.csv", csv_text(
        "20 kohm from 1.2 V against 100 uA/V2 times v squared: v = (sqrt(10.6) - 1) / 4",
        {"voltage": voltage, "inflow": (1.2 - voltage) / 20e3, "outflow": 100e-6 * voltage ** 2}))
    put(folder, "node_no_crossing.csv", csv_text(
        "inflow above outflow everywhere", {"voltage": voltage, "inflow": 50e-6 + 0 * voltage,
                                            "outflow": voltage / 40e3}))
    with_nan = (1.2 - voltage) / 10e3
    with_nan[60] = np.nan
    put(folder, "node_nan.csv", csv_text("inflow with a nan at 0.6 V",
                                         {"voltage": voltage, "inflow": with_nan, "outflow": voltage / 20e3}))


# Write-margin DC sweep

def write_sweep(trip_bl, trip_blb, start_q=VDD):
    """The write-margin bench's sweep: bl ramps down over phase 0 to 1, back up by 1.1, blb down by 2.1.

    A node flips through a 12 mV wide linear crossing centred on its trip, so interpolating
    between any two sweep points finds the trip exactly. A trip of None never flips.
    """
    phase = np.round(np.arange(421) * 0.005, 6)
    bl = VDD * (1 - np.clip(phase, 0, 1) + np.clip((phase - 1) / 0.1, 0, 1))
    blb = VDD * (1 - np.clip(phase - 1.1, 0, 1))
    q = []
    high = start_q == VDD
    for step, level_bl, level_blb in zip(phase, bl, blb):
        if step <= 1.0 and high and trip_bl is not None:
            level = VDD * np.clip((level_bl - trip_bl) / 0.012 + 0.5, 0, 1)
            high = level > 0
        elif step >= 1.1 and not high and trip_blb is not None:
            level = VDD * np.clip((trip_blb - level_blb) / 0.012 + 0.5, 0, 1)
            high = level == VDD
        else:
            level = VDD if high else 0.0
        q.append(level)
    q = np.array(q)
    return {"v(phase)": phase, "v(bl)": bl, "v(blb)": blb, "v(xcell.q)": q, "v(xcell.qb)": VDD - q}


def write_sweep_cases(folder):
    for trip_bl, trip_blb in ((0.45, 0.7), (0.7, 0.45)):
        put(folder, f"wm_dc_{round(1e3 * trip_bl)}_{round(1e3 * trip_blb)}mv.raw",
            binary_raw(f"DC write sweep, bl side trips at {trip_bl} V, blb side at {trip_blb} V",
                       "DC transfer characteristic", write_sweep(trip_bl, trip_blb)))
    put(folder, "wm_dc_blb_no_flip.raw", binary_raw("DC write sweep, bl side trips at 0.6 V, blb side never",
                                                    "DC transfer characteristic", write_sweep(0.6, None)))
    put(folder, "wm_dc_wrong_state.raw", binary_raw("DC write sweep that starts with q = 0",
                                                    "DC transfer characteristic", write_sweep(0.6, 0.6, start_q=0.0)))
    put(folder, "wm_dc_garbled.raw", garbled_binary_raw(5))


# Butterflies on a coarse sweep

def logistic(x, vdd, middle, spread):
    return vdd / (1 + np.exp((x - middle) / spread))


def coarse_snm_cases(folder):
    for step in (0.02, 0.002):
        x = np.arange(round(1.2 / step) + 1) * step
        put(folder, f"butterfly_smooth_{round(1e3 * step)}mv.csv",
            csv_text(f"logistic halves at 1.2 V, swept in {1e3 * step:g} mV steps",
                     {"in": x, "out1": logistic(x, 1.2, 0.55, 0.05), "out2": logistic(x, 1.2, 0.65, 0.04)}))
    x, out1, out2 = butterfly(*BUTTERFLIES["butterfly_1v2"])
    put(folder, "butterfly_1v2_swapped.raw",
        binary_raw("butterfly_1v2 with q and qb swapped, so the smaller lobe is that of q = 0",
                   "DC transfer characteristic", {"v(v-sweep)": x, "v(in)": x, "v(q)": out2, "v(qb)": out1}))


# Sizing netlists

HALF = """.subckt tg8t_half in out bl wl wlb vddc vss
XMpd out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.072p as=0.072p pd=0.78u ps=0.78u
XMpu out in vddc vddc sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.036p as=0.036p pd=0.63u ps=0.63u
XMan out wl bl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.036p as=0.036p pd=0.63u ps=0.63u
XMap out wlb bl vddc sg13_lv_pmos w=0.15u l=0.4u ng=1 ad=0.036p as=0.036p pd=0.63u ps=0.63u
.ends tg8t_half
"""


def sizing_cases(folder):
    put(folder, "sizing_half.spice", f"* {MARK}: tg8t_half at the chosen sizes\n{HALF}")
    put(folder, "sizing_no_access_p.spice", f"* {MARK}: tg8t_half without its access pMOS\n"
        + "".join(line + "\n" for line in HALF.splitlines() if not line.startswith("XMap")))


# Address and write-enable skew in the core

# A write of row 0 at 1 ns, then reads of row 15 at 21 and 41 ns, act high for 10 ns each. In the read
# at 21 ns the old row's predecoder lines are below 10% by 21.51 ns and wlen crosses 50% at 21.55 ns.
SKEW_LAUNCHES = (1e-9, 21e-9, 41e-9)
SKEW_STOP = 52e-9


def skew_run(wlen_rise=0.5e-9, old_line_fall=(21.40e-9, 21.42e-9), blips=(), bl_dip=1.157, wen_pulse=None,
             bl_pull=None, flipped=(), unresolved=(), bounce=False):
    """Traces of the skew bench. blips are (name, time, level) pulses of 0.2 ns on wordlines."""
    run = MacroRun(SKEW_STOP)
    for name, level in [("v(act)", 0.0), ("v(wr)", VDD), ("v(wd)", 0.0), ("v(wlen)", 0.0), ("v(wen)", 0.0),
                        ("v(pre_n)", 0.0), ("v(sae)", 0.0), ("v(bl)", VDD), ("v(blb)", VDD), ("v(q)", 0.0),
                        *((f"v(ra{bit})", 0.0) for bit in range(4))]:
        run.trace(name, level)
    for group in "ab":
        for index in range(4):
            run.trace(f"v(xdecoder.p{group}{index})", VDD if index == 0 else 0.0)
    for row in range(16):
        run.trace(f"v(wl{row})", 0.0)
        run.trace(f"v(wlb{row})", VDD)
        level = 0.5 * VDD if row in unresolved else VDD
        run.trace(f"v(xc{row}.q)", level)
        run.trace(f"v(xc{row}.qb)", VDD - level)

    for index, launch in enumerate(SKEW_LAUNCHES):
        row = 0 if index == 0 else 15
        run.pulse("v(act)", launch, launch + 10e-9, VDD)
        run.pulse("v(pre_n)", launch + 0.1e-9, launch + 10.2e-9, VDD)
        run.pulse("v(wlen)", launch + (wlen_rise if index == 1 else 0.5e-9), launch + 10.05e-9, VDD)
        run.pulse(f"v(wl{row})", launch + 0.8e-9, launch + 10.1e-9, VDD)
        run.pulse(f"v(wlb{row})", launch + 0.8e-9, launch + 10.1e-9, 0.0)
        if index == 0:
            run.pulse("v(wen)", launch + 0.3e-9, launch + 10.05e-9, VDD)
            run.pulse("v(bl)", launch + 0.5e-9, launch + 10.2e-9, 0.0)
            continue
        # bl dips before sae and falls further after it, which the figure must leave out
        dip = bl_dip if index == 1 else 1.16
        run.move("v(bl)", launch + 0.9e-9, dip, 0.1e-9)
        run.move("v(bl)", launch + 1.25e-9, 1.1, 0.25e-9)
        run.move("v(bl)", launch + 10.2e-9, VDD, 0.1e-9)
        run.move("v(blb)", launch + 0.9e-9, 0.0, 2.1e-9)
        run.move("v(blb)", launch + 10.2e-9, VDD, 0.1e-9)
        run.pulse("v(sae)", launch + 1.2e-9, launch + 10.3e-9, VDD)

    late = SKEW_LAUNCHES[1] + 0.25e-9
    run.move("v(wr)", late, 0.0, 0.1e-9)
    for bit in range(4):
        run.move(f"v(ra{bit})", late, VDD, 0.1e-9)
    falls = dict(zip(("v(xdecoder.pa0)", "v(xdecoder.pb0)"), old_line_fall))
    for name, start in falls.items():
        run.move(name, start, 0.0, 0.1e-9)
    if bounce:
        run.move("v(xdecoder.pb0)", 21.6e-9, 0.3, 0.1e-9)
        run.move("v(xdecoder.pb0)", 21.8e-9, 0.0, 0.1e-9)
    run.move("v(xdecoder.pa3)", 21.38e-9, VDD, 0.1e-9)
    run.move("v(xdecoder.pb3)", 21.40e-9, VDD, 0.1e-9)
    run.move("v(q)", 22.5e-9, VDD, 0.1e-9)
    run.move("v(xc0.q)", 2e-9, 0.0, 0.1e-9)
    run.move("v(xc0.qb)", 2e-9, VDD, 0.1e-9)
    for row in flipped:
        run.move(f"v(xc{row}.q)", 22e-9, 0.0, 0.1e-9)
        run.move(f"v(xc{row}.qb)", 22e-9, VDD, 0.1e-9)
    for name, time, level in (("v(wl1)", 1.9e-9, 0.012), *blips):
        run.pulse(name, time, time + 0.2e-9, level)
    if wen_pulse:
        run.pulse("v(wen)", *wen_pulse, VDD)
    if bl_pull:
        run.move("v(bl)", *bl_pull, 0.25e-9)
    return run.traces()


def skew_cases(folder):
    def case(name, note, **options):
        traces = skew_run(**options)
        macro_case(folder, name, note, traces)
        return traces

    right = case("skew_right.raw", "wlen 40 ps after the address settles, WL1 up 12 mV, bl 3 mV lower in the late read")
    case("skew_early_wlen.raw", "wlen crosses 50% at 21.35 ns, before the old row's lines fall", wlen_rise=0.3e-9)
    case("skew_lines_swapped.raw", "pb0 never falls", old_line_fall=(21.40e-9, 60e-9))
    case("skew_line_bounce.raw", "pb0 bounces back to 0.3 V and is below 10% again at 21.86 ns", bounce=True)
    case("skew_glitch_row0.raw", "WL0 up 0.36 V and WLB12 down 0.24 V in the late read",
         blips=(("v(wl0)", 21.6e-9, 0.36), ("v(wlb12)", 21.6e-9, VDD - 0.24)))
    case("skew_glitch_row12.raw", "WL0 up 0.24 V and WLB12 down 0.36 V in the late read",
         blips=(("v(wl0)", 21.6e-9, 0.24), ("v(wlb12)", 21.6e-9, VDD - 0.36)))
    case("skew_wl15_early.raw", "WL15 up 0.18 V in the write of row 0, before row 15 is selected",
         blips=(("v(wl15)", 5e-9, 0.18),))
    case("skew_wl3_undershoot.raw", "WL3 down to -96 mV in the late read", blips=(("v(wl3)", 21.6e-9, -0.096),))
    case("skew_pulled.raw", "wen pulses in the late read and bl falls to 0.7 V before sae",
         wen_pulse=(21.2e-9, 21.45e-9), bl_pull=(21.2e-9, 0.7))
    case("skew_flipped.raw", "the cell of row 15 flips to 0 in the late read", flipped=(15,))
    case("skew_unresolved.raw", "the cell of row 7 between the rails", unresolved=(7,))
    macro_case(folder, "skew_stops_early.raw", "the run stops in the late read", stopped_at(right, 30e-9))
    macro_case(folder, "skew_no_wen.raw", "wen not saved", without(right, "v(wen)"))
    put(folder, "skew_cut_short.raw", cut_short(binary_raw("cut short", "Transient Analysis", right)))

    # a tg8t_array with a few wires: the pair and its neighbour, a bitline and the dummy wordline
    caps = [("wl0", "wlb0", 18e-15), ("wl0", "vss", 4e-15), ("wl0", "wl1", 2.7e-15), ("wlb0", "vddc", 7.2e-15),
            ("bl15", "blb14", 8.5e-15), ("bl15", "vss", 2.5e-15), ("bl15", "wl0", 0.18e-15), ("blb15", "vss", 3e-15),
            ("dwl", "vddc", 20e-15)]
    caps += [(f"{line}{row}", "vss", 1e-15) for row in range(1, 16) for line in ("wl", "wlb")] + [("wlb0", "vss", 1e-15)]
    ports = " ".join([*(f"bl{column}" for column in range(16)), *(f"blb{column}" for column in range(16)),
                      *(f"wl{row}" for row in range(16)), *(f"wlb{row}" for row in range(16)), "dwl vddc vss"])
    body = [f"* {MARK}: a tg8t_array with the wires of row 0 and column 15, and 1 fF on every other line", f".subckt tg8t_array {ports}"]
    body += [f"Cw{index} {first} {second} {farads:.4g}" for index, (first, second, farads) in enumerate(caps)]
    put(folder, "skew_array.spice", "\n".join(body + [".ends tg8t_array"]) + "\n")


# wl_skew: each edge as (start, 10 to 90% time); a linear ramp takes 1.25 times that from rail to rail
# and crosses 50% halfway. Row 15's pair in the write and the read, and the dummy row's in the read.
PAIR_EDGES = {
    "write": {"wl_rise": (0.60e-9, 80e-12), "wlb_fall": (0.62e-9, 60e-12), "wl_fall": (3.40e-9, 64e-12),
              "wlb_rise": (3.39e-9, 72e-12)},
    "read": {"wl_rise": (0.60e-9, 88e-12), "wlb_fall": (0.61e-9, 68e-12), "wl_fall": (1.60e-9, 56e-12),
             "wlb_rise": (1.60e-9, 76e-12)},
    "dummy": {"wl_rise": (0.58e-9, 84e-12), "wlb_fall": (0.58e-9, 92e-12), "wl_fall": (1.55e-9, 52e-12),
              "wlb_rise": (1.55e-9, 48e-12)},
}
PAIR_Q_DELAY = 1.8e-9


def pair_run(edges=PAIR_EDGES, q_word=None, unresolved=(), pulses=(), stop=schedule.PAIR_STOP, act_starts=None):
    """Traces of wl_skew's core: act, the two wordline pairs, Q and the array's cells.

    edges gives each pair's edges after act's rise in its access, an edge that is None is left out,
    and a third value in an edge is the level it moves to in place of the rail.
    pulses adds (name, rise, fall, level) pulses.
    """
    run = MacroRun(stop, "xcore.xarray")
    run.cells(schedule.critical_path_preset(), unresolved)
    run.trace("v(act)", 0.0)
    for start in act_starts or (schedule.PAIR_WRITE, schedule.PAIR_READ):
        run.pulse("v(act)", start, start + schedule.PAIR_HIGH, VDD)
    starts = {"write": schedule.PAIR_WRITE, "read": schedule.PAIR_READ, "dummy": schedule.PAIR_READ}
    for case, pair in (("write", "row"), ("read", "row"), ("dummy", "dummy")):
        line, line_b = ("v(xcore.wl15)", "v(xcore.wlb15)") if pair == "row" else ("v(xcore.dwl)", "v(xcore.dwlb)")
        if line not in run.start:
            run.trace(line, 0.0)
            run.trace(line_b, VDD)
        for edge, (name, level) in {"wl_rise": (line, VDD), "wl_fall": (line, 0.0), "wlb_fall": (line_b, 0.0),
                                    "wlb_rise": (line_b, VDD)}.items():
            if edges[case].get(edge):
                begin, rail_time, *top = edges[case][edge]
                run.move(name, starts[case] + begin, top[0] if top else level, rail_time / 0.8)
    preset = schedule.critical_path_preset()[schedule.CRITICAL_ROW]
    word = schedule.pair_word() if q_word is None else q_word
    for bit in range(16):
        run.trace(f"v(q{bit})", VDD * (preset >> bit & 1))
        run.move(f"v(q{bit})", schedule.PAIR_READ + PAIR_Q_DELAY, VDD * (word >> bit & 1), Q_RAMP)
    for name, rise, fall, level in pulses:
        run.pulse(name, rise, fall, level)
    return run.traces()


def pair_edges_with(case, **changes):
    return {name: dict(edges, **changes) if name == case else edges for name, edges in PAIR_EDGES.items()}


def wl_skew_cases(folder):
    def case(name, note, **options):
        traces = pair_run(**options)
        macro_case(folder, name, note, traces)
        return traces

    right = case("wl_skew_right.raw", "WL 12.5 ps before WLB in the read's release, WLB's fall in the dummy row 92 ps")
    case("wl_skew_write_worst.raw", "WL 42.5 ps after WLB in the write's select",
         edges=pair_edges_with("write", wlb_fall=(0.57e-9, 60e-12)))
    case("wl_skew_early_release.raw", "WL 35 ps before WLB in the write's release",
         edges=pair_edges_with("write", wl_fall=(3.37e-9, 64e-12), wlb_rise=(3.40e-9, 72e-12)))
    case("wl_skew_dummy_worst.raw", "dwl 42.5 ps after dwlb in the read's release",
         edges=pair_edges_with("dummy", wlb_rise=(1.51e-9, 48e-12)))
    # just inside and just outside the rows' 30 ps and 100 ps
    for skew in ("29.5", "30.5"):
        case(f"wl_skew_skew_{skew.replace('.', 'p')}.raw", f"WL {skew} ps after WLB in the write's select",
             edges=pair_edges_with("write", wlb_fall=(0.650e-9 - float(skew) * 1e-12 - 0.0375e-9, 60e-12)))
    for edge in (99, 101):
        case(f"wl_skew_edge_{edge}.raw", f"WL's rise {edge} ps in the write",
             edges=pair_edges_with("write", wl_rise=(0.60e-9, edge * 1e-12)))
    case("wl_skew_slow_write.raw", "WL's rise 120 ps in the write",
         edges=pair_edges_with("write", wl_rise=(0.60e-9, 120e-12)))
    case("wl_skew_wlb_dip.raw", "row 15's WLB dips to 80% of the supply 0.3 ns before its fall in the write",
         pulses=[("v(xcore.wlb15)", schedule.PAIR_WRITE + 0.2e-9, schedule.PAIR_WRITE + 0.3e-9, 0.8 * VDD)])
    case("wl_skew_no_release.raw", "row 15's WL never falls after the write",
         edges=pair_edges_with("write", wl_fall=None))
    case("wl_skew_second_pulse.raw", "row 15's WL pulses again late in the read",
         pulses=[("v(xcore.wl15)", schedule.PAIR_READ + 2.4e-9, schedule.PAIR_READ + 2.7e-9, VDD)])
    case("wl_skew_half_swing.raw", "the dummy row's dwl rises only to 85% of the supply",
         edges=pair_edges_with("dummy", wl_rise=(0.58e-9, 84e-12, 0.85 * VDD)))
    case("wl_skew_wlb_stops_short.raw", "row 15's WLB falls only to 30% of the supply before the read's release",
         edges=pair_edges_with("read", wlb_fall=(0.61e-9, 0.8e-9, 0.3 * VDD)))
    case("wl_skew_wrong_bit.raw", "bit 6 of the read wrong", q_word=schedule.pair_word() ^ 0x40)
    case("wl_skew_unresolved.raw", "cell r3c9 between the rails", unresolved={(3, 9)})
    case("wl_skew_three_accesses.raw", "act rises a third time",
         act_starts=(schedule.PAIR_WRITE, schedule.PAIR_READ, schedule.PAIR_STOP - 0.5e-9))
    macro_case(folder, "wl_skew_stops_early.raw", "the run stops in the read", stopped_at(right, schedule.PAIR_READ + 1e-9))
    macro_case(folder, "wl_skew_no_dwlb.raw", "dwlb not saved", without(right, "v(xcore.dwlb)"))
    put(folder, "wl_skew_cut_short.raw", cut_short(binary_raw("cut short", "Transient Analysis", right)))


def write_cases(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for write in (raw_cases, snm_cases, write_margin_cases, access_cases, offset_cases, deck_cases,
                  resolved_cases, worst_cases, checkerboard_cases, critical_path_cases, power_cases,
                  reset_access_cases, leakage_cases, ncurve_cases, node_current_cases,
                  write_sweep_cases, coarse_snm_cases, sizing_cases, skew_cases, wl_skew_cases):
        write(folder)


if __name__ == "__main__":
    write_cases(Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else HERE)
