import numpy as np
import pytest

from casefiles import case, figures, make_cases, run_post
from poisebank import raw, schedule
from poisebank.access import MeasureError
from poisebank.post import power
from poisebank.post.common import BenchError
from poisebank.raw import RawError
from spice.gen_poisebank_core import GROUPS

RAW = "power.raw"

# 50 uA all through, and a triangle 0.4 ns wide at each access: 3 mA peak for a write (0.6 pC) and
# 1 mA for a read (0.2 pC). Over the eight cycles that is 60 uW and 3.84 pJ in 160 ns, so 84 uW, and
# 1.44 pJ a read and 1.92 pJ a write. A 5 mA triangle 5 ns before the first access lies outside the
# window. Each read pulls one bitline deepest, down to 950, 880, 1020 and 910 mV, and each write
# pulls a bitline of every column to 0 V in its own cycle.
RIGHT = {"resolved_cells": 256, "avg_uw": 84.0, "energy_pj_per_cycle": 1.68, "words_checked": 8,
         "bits_checked": 128, "read_min_bitline_mv_1": 950.0, "read_min_bitline_mv_2": 880.0,
         "read_min_bitline_mv_3": 1020.0, "read_min_bitline_mv_4": 910.0, "read_min_bitline_mv": 880.0,
         "energy_read_pj": 1.44, "energy_write_pj": 1.92}

# The meters split that current. Each group draws a steady current (4 uA, 10 uA for the array) and a
# share of each access's triangle. The shares of precharge and dout_latch move between reads, and
# those of write_driver and the array between writes, by the swings below, which average to zero.
# The 5 mA triangle before the window passes no meter.
STEADY_UA = {group: 10.0 if group == "array" else 4.0 for group in GROUPS}
READ_SHARES = {"precharge": 0.30, "write_driver": 0.0, "sense_amp": 0.05, "dout_latch": 0.20, "wl_driver": 0.06,
               "dummy_wl_driver": 0.07, "row_decoder": 0.04, "access_ctrl": 0.10, "sae_timer": 0.15,
               "replica_column": 0.02, "array": 0.01}
WRITE_SHARES = {"precharge": 0.09, "write_driver": 0.40, "sense_amp": 0.01, "dout_latch": 0.01, "wl_driver": 0.06,
                "dummy_wl_driver": 0.0, "row_decoder": 0.05, "access_ctrl": 0.13, "sae_timer": 0.02,
                "replica_column": 0.01, "array": 0.22}
READ_SWINGS = {"precharge": (0.10, -0.05, 0.05, -0.10), "dout_latch": (-0.10, 0.05, -0.05, 0.10)}
WRITE_SWINGS = {"write_driver": (0.08, -0.02, 0.02, -0.08), "array": (-0.08, 0.02, -0.02, 0.08)}

# In pJ: 0.096 a cycle from 4 uA (0.24 from 10 uA), and the share of 0.24 pJ a read or 0.72 pJ a write
READ_PJ = {"precharge": 0.168, "write_driver": 0.096, "sense_amp": 0.108, "dout_latch": 0.144, "wl_driver": 0.1104,
           "dummy_wl_driver": 0.1128, "row_decoder": 0.1056, "access_ctrl": 0.120, "sae_timer": 0.132,
           "replica_column": 0.1008, "array": 0.2424}
WRITE_PJ = {"precharge": 0.1608, "write_driver": 0.384, "sense_amp": 0.1032, "dout_latch": 0.1032, "wl_driver": 0.1392,
            "dummy_wl_driver": 0.096, "row_decoder": 0.132, "access_ctrl": 0.1896, "sae_timer": 0.1104,
            "replica_column": 0.1032, "array": 0.3984}
RIGHT |= {f"energy_read_pj_{group}": energy for group, energy in READ_PJ.items()}
RIGHT |= {f"energy_write_pj_{group}": energy for group, energy in WRITE_PJ.items()}

# 1% of the 13.44 pJ drawn over the 160 ns window, as a steady current at 1.2 V
ONE_PERCENT_A = 0.7e-6


def with_meters(traces):
    """The case's traces and a meter current for each group, from its VDDA current as above."""
    time = traces["time"]
    pulse = -traces["i(vdda)"] - 50e-6
    currents = {group: np.full_like(time, STEADY_UA[group] * 1e-6) for group in GROUPS}
    counts = {False: 0, True: 0}
    for entry in schedule.power():
        number = counts[entry.write]
        counts[entry.write] += 1
        shares, swings = (WRITE_SHARES, WRITE_SWINGS) if entry.write else (READ_SHARES, READ_SWINGS)
        near = np.abs(time - schedule.edge_time(entry.edge) - 0.4e-9) <= 0.2e-9 + 1e-15
        for group in GROUPS:
            share = shares[group] + swings.get(group, (0, 0, 0, 0))[number]
            currents[group][near] += share * pulse[near]
    return {**traces, **{power.METERS[group]: current for group, current in currents.items()}}


def write_raw(path, traces, note):
    header = make_cases.raw_header(note, "Transient Analysis", traces, len(traces["time"]))
    values = np.column_stack(list(traces.values())).astype("<f8")
    path.write_bytes("\n".join(header + ["Binary:"]).encode() + b"\n" + values.tobytes())


def metered_case(name, folder, change=None):
    """A power case with the meters added, and then changed by change(traces), placed in folder as the bench's raw file."""
    traces = with_meters(raw.read(case(name)))
    if change:
        change(traces)
    write_raw(folder / RAW, traces, f"{name} with a meter on each block group")
    return folder / RAW


def measure(monkeypatch, folder, name, change=None):
    if name:
        metered_case(name, folder, change)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return power.measure()


def meter(group):
    return power.METERS[group]


def test_known_power_with_every_word_right(monkeypatch, tmp_path):
    assert measure(monkeypatch, tmp_path, "power_right.raw") == pytest.approx(RIGHT, rel=1e-6, abs=1e-9)


def test_case_shares_add_up():
    assert sum(READ_SHARES.values()) == pytest.approx(1.0, abs=1e-12)
    assert sum(WRITE_SHARES.values()) == pytest.approx(1.0, abs=1e-12)
    assert sum(READ_PJ.values()) == pytest.approx(RIGHT["energy_read_pj"], abs=1e-9)
    assert sum(WRITE_PJ.values()) == pytest.approx(RIGHT["energy_write_pj"], abs=1e-9)


def test_wrong_bit_in_a_read_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match=r"1 of 8 words .*128 bits.*read of row 3 at edge \d+ misses bits \[6\]"):
        measure(monkeypatch, tmp_path, "power_wrong_read.raw")


def test_wrong_bit_in_a_written_row_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match=r"row 7 ends without its data 0x78b4 in bits \[4\]"):
        measure(monkeypatch, tmp_path, "power_wrong_cell.raw")


def test_run_that_writes_nothing_fails(monkeypatch, tmp_path):
    # the four written rows and the two reads that return them
    with pytest.raises(BenchError, match="6 of 8 words"):
        measure(monkeypatch, tmp_path, "power_no_writes.raw")


def test_run_that_accepts_nothing_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="8 of 8 words"):
        measure(monkeypatch, tmp_path, "power_nothing.raw")


def test_run_that_stops_early_fails(monkeypatch, tmp_path):
    with pytest.raises((BenchError, MeasureError), match="does not cover"):
        measure(monkeypatch, tmp_path, "power_stops_early.raw")


@pytest.mark.parametrize("name, trace", [("power_no_q3.raw", r"v\(q3\)"), ("power_no_blb11.raw", r"blb11")])
def test_missing_trace_fails(monkeypatch, tmp_path, name, trace):
    with pytest.raises(RawError, match=trace):
        measure(monkeypatch, tmp_path, name)


@pytest.mark.parametrize("group", ["array", "dummy_wl_driver"])
def test_missing_meter_fails(monkeypatch, tmp_path, group):
    def drop(traces):
        del traces[meter(group)]
    with pytest.raises(RawError, match=rf"rmeter_{group}\["):
        measure(monkeypatch, tmp_path, "power_right.raw", drop)


def test_missing_supply_trace_fails(monkeypatch, tmp_path):
    def drop(traces):
        del traces["i(vdda)"]
    with pytest.raises(RawError, match=r"i\(vdda\)"):
        measure(monkeypatch, tmp_path, "power_right.raw", drop)


def test_meter_that_is_not_a_number_fails(monkeypatch, tmp_path):
    def spoil(traces):
        traces[meter("sense_amp")][40] = np.nan
    with pytest.raises(RawError, match="not finite"):
        measure(monkeypatch, tmp_path, "power_right.raw", spoil)


def test_cut_short_fails(monkeypatch, tmp_path):
    content = metered_case("power_right.raw", tmp_path).read_bytes()
    (tmp_path / RAW).write_bytes(make_cases.cut_short(content))
    with pytest.raises(RawError):
        measure(monkeypatch, tmp_path, None)


def test_missing_raw_file_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        measure(monkeypatch, tmp_path, None)


# The meters against VDDA over the window

@pytest.mark.parametrize("share, passes", [(-0.009, True), (-0.011, False), (0.009, True), (0.011, False)])
def test_meters_within_one_percent_of_the_supply(monkeypatch, tmp_path, share, passes):
    # A steady current on the array's meter moves the meters' sum by share of VDDA's energy, less
    # for a branch that no meter sees and more for one that two meters count.
    def shift(traces):
        traces[meter("array")] += share / 0.01 * ONE_PERCENT_A
    if passes:
        measured = measure(monkeypatch, tmp_path, "power_right.raw", shift)
        # 0.7 uA on the array for 20 ns at 1.2 V is 0.0168 pJ a cycle for each percent
        assert measured["energy_read_pj_array"] == pytest.approx(0.2424 + share / 0.01 * 0.0168, abs=1e-6)
        assert measured["avg_uw"] == pytest.approx(84.0, abs=1e-6)
    else:
        with pytest.raises(BenchError, match="not metered"):
            measure(monkeypatch, tmp_path, "power_right.raw", shift)


def test_meters_of_the_wrong_sign_fail(monkeypatch, tmp_path):
    def negate(traces):
        for group in GROUPS:
            traces[meter(group)] *= -1
    with pytest.raises(BenchError, match=r"meters carry -13\.440 pJ against 13\.440 pJ"):
        measure(monkeypatch, tmp_path, "power_right.raw", negate)


def test_meter_that_reads_nothing_fails(monkeypatch, tmp_path):
    # precharge draws 1.2 of the 13.44 pJ, so its loss is 9%
    def silence(traces):
        traces[meter("precharge")][:] = 0.0
    with pytest.raises(BenchError, match="not metered"):
        measure(monkeypatch, tmp_path, "power_right.raw", silence)


def test_meters_outside_the_window_are_not_compared(monkeypatch, tmp_path):
    # 2 mA on the array's meter before the first edge and after the last, which VDDA does not carry
    def outside(traces):
        time = traces["time"]
        early = time < schedule.edge_time(0) - 1e-9
        late = time > schedule.stop_time(schedule.power()) + 1e-9
        traces[meter("array")][early | late] += 2e-3
    assert measure(monkeypatch, tmp_path, "power_right.raw", outside) == pytest.approx(RIGHT, rel=1e-6, abs=1e-9)


# Energy of each access over its own cycle

def triangles(time, peaks):
    """A current of 0.4 ns triangles, peaks as {middle: amps}, on a grid that holds every knee."""
    current = np.zeros_like(time)
    for middle, peak in peaks.items():
        current += peak * np.clip(1 - np.abs(time - middle) / 0.2e-9, 0, None)
    return current


GRID = np.round(np.arange(0, 18001) * 10e-12, 15)


def access_peaks():
    """1, 2, 3 and 6 mA in the four reads, and 5, 4, 4 and 3 mA in the writes, 2 ns after each edge.

    At 1.2 V a 1 mA triangle holds 0.24 pJ, so a read averages 0.72 pJ and a write 0.96 pJ, and the
    first read alone would give 0.24 pJ and the last 1.44 pJ.
    """
    reads, writes = iter([1e-3, 2e-3, 3e-3, 6e-3]), iter([5e-3, 4e-3, 4e-3, 3e-3])
    return {schedule.edge_time(entry.edge) + 2e-9: next(writes if entry.write else reads) for entry in schedule.power()}


def test_access_energies_of_known_triangles():
    drawn = triangles(GRID, access_peaks())
    read, write = power.access_energies(GRID, drawn, 1.2, schedule.power())
    assert (read * 1e12, write * 1e12) == pytest.approx((0.72, 0.96), abs=1e-9)


@pytest.mark.parametrize("offset, read_pj, write_pj", [
    # a 10 mA triangle (2.4 pJ) at the end of the first read's cycle, its base 20 ps before the next
    # edge, counts in that read; 20 ps after the edge it counts in the next write
    (-0.22e-9, 0.72 + 0.6, 0.96),
    (0.22e-9, 0.72, 0.96 + 0.6),
])
def test_access_energy_at_the_edge_of_a_cycle(offset, read_pj, write_pj):
    accesses = schedule.power()
    peaks = access_peaks()
    peaks[schedule.edge_time(accesses[1].edge + 1) + offset] = 10e-3
    read, write = power.access_energies(GRID, triangles(GRID, peaks), 1.2, accesses)
    assert (read * 1e12, write * 1e12) == pytest.approx((read_pj, write_pj), abs=1e-9)


def test_access_energies_need_reads_and_writes():
    writes = [entry for entry in schedule.power() if entry.write]
    with pytest.raises(BenchError, match="no read or no write"):
        power.access_energies(GRID, np.zeros_like(GRID), 1.2, writes)


def test_access_energies_of_a_run_short_of_its_last_cycle_fail():
    short = GRID[GRID <= schedule.stop_time(schedule.power()) - 1e-9]
    with pytest.raises(BenchError, match="does not cover 150.0 to 170.0 ns"):
        power.access_energies(short, np.zeros_like(short), 1.2, schedule.power())


@pytest.mark.parametrize("start, end, watts", [(1e-9, 3e-9, 2.0e-6), (1e-9, 2e-9, 1.5e-6), (2e-9, 3e-9, 2.5e-6)])
def test_average_power_of_a_ramp(start, end, watts):
    # 1 V and a source current from 0 to -4 uA over 4 ns, so the power in uW is the time in ns
    time = np.linspace(0, 4e-9, 41)
    assert power.average_power(time, -1e3 * time, 1.0, start, end) == pytest.approx(watts, rel=1e-9, abs=0)


def pulse_current(time, middles):
    """-1 mA a flat 1 ns wide at each middle, on a grid of 10 ps, and no current between."""
    current = np.zeros_like(time)
    for middle in middles:
        current[np.abs(time - middle) <= 0.5e-9 + 1e-15] = -1e-3
    return current


@pytest.mark.parametrize("middles, uw", [
    # a pulse whose edge lies 20 ps inside the window, or 20 ps outside it, at either end
    ([10.48e-9], 98.5),
    ([9.48e-9], 0.0),
    ([19.52e-9], 98.5),
    ([20.52e-9], 0.0),
    ([15e-9, 9.48e-9, 20.52e-9], 101.0),
])
def test_average_power_window_edges(middles, uw):
    # 1 V over a 10 ns window. A whole pulse holds 1.01 pC, its 10 ps edges counting half, so it
    # averages to 101 uW, and one cut 20 ps inside an edge to 98.5 uW.
    time = np.round(np.arange(0, 3001) * 10e-12, 15)
    watts = power.average_power(time, pulse_current(time, middles), 1.0, 10e-9, 20e-9)
    assert watts * 1e6 == pytest.approx(uw, abs=1e-6)


def test_average_power_of_a_run_short_of_its_window_fails():
    time = np.linspace(0, 19.9e-9, 200)
    with pytest.raises(BenchError, match="does not cover 10.0 to 20.0 ns"):
        power.average_power(time, np.zeros_like(time), 1.0, 10e-9, 20e-9)


def test_post_prints_its_figures(tmp_path):
    metered_case("power_right.raw", tmp_path)
    result = run_post("poisebank.post.power", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(RIGHT, rel=1e-5, abs=0)


def test_post_exits_non_zero_without_a_figure(tmp_path):
    metered_case("power_no_writes.raw", tmp_path)
    result = run_post("poisebank.post.power", tmp_path)
    assert result.returncode != 0
    assert "avg_uw" not in result.stdout
    assert "words checked" in result.stderr
