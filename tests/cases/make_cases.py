#!/usr/bin/env python3
"""Types out the test inputs in tests/cases, or in the folder given as the only argument."""

import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
MARK = "Written by tests/cases/make_cases.py"
VDD = 1.2

# ramp_start of the write-margin bench, as in poisebank/post/write_margin.py
RAMP_START = 2e-9
RAMP_STOP = 42e-9


def tidy(name, values):
    """Values rounded to nine digits, and voltages to the nanovolt, so no file hangs on the last bit of a float."""
    values = np.asarray(values, dtype=float)
    if name != "time":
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
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(traces)]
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


def staircase(true_offset, settle=0.4e-9, width=0.6e-9, swing=1.0, high_at_end=False):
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
    for rise, step in zip(rises, STAIR_STEPS):
        sae += VDD * (ramp(time, rise, 80e-12) - ramp(time, rise + width, 80e-12))
        pull = ramp(time, rise + 40e-12, 150e-12) - ramp(time, rise + width + 60e-12, 150e-12)
        fall = swing * VDD * np.clip(pull, 0, 1)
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


def write_cases(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for write in (raw_cases, snm_cases, write_margin_cases, access_cases, offset_cases, deck_cases,
                  resolved_cases, worst_cases):
        write(folder)


if __name__ == "__main__":
    write_cases(Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else HERE)
