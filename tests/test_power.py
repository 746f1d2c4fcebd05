import numpy as np
import pytest

from casefiles import figures, measured, place, run_post
from poisebank.access import MeasureError
from poisebank.post import power
from poisebank.post.common import BenchError
from poisebank.raw import RawError

RAW = "power.raw"

# 50 uA all through, and a triangle 0.4 ns wide at each access: 3 mA peak for a write (0.6 pC) and
# 1 mA for a read (0.2 pC). Over the eight cycles that is 60 uW and 3.84 pJ in 160 ns, so 84 uW.
# A 5 mA triangle 5 ns before the first access lies outside the window. Each read pulls one bitline
# deepest, down to 950, 880, 1020 and 910 mV, and each write pulls a bitline of every column to 0 V
# in its own cycle.
RIGHT = {"resolved_cells": 256, "avg_uw": 84.0, "energy_pj_per_cycle": 1.68, "words_checked": 8,
         "bits_checked": 128, "read_min_bitline_mv_1": 950.0, "read_min_bitline_mv_2": 880.0,
         "read_min_bitline_mv_3": 1020.0, "read_min_bitline_mv_4": 910.0, "read_min_bitline_mv": 880.0}


def measure(monkeypatch, folder, name):
    return measured(power, monkeypatch, folder, name, RAW)


def test_known_power_with_every_word_right(monkeypatch, tmp_path):
    assert measure(monkeypatch, tmp_path, "power_right.raw") == pytest.approx(RIGHT, rel=1e-6, abs=0)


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


def test_cut_short_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError):
        measure(monkeypatch, tmp_path, "power_cut_short.raw")


def test_missing_raw_file_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        measure(monkeypatch, tmp_path, None)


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
    place("power_right.raw", tmp_path, RAW)
    result = run_post("poisebank.post.power", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(RIGHT, rel=1e-5, abs=0)


def test_post_exits_non_zero_without_a_figure(tmp_path):
    place("power_no_writes.raw", tmp_path, RAW)
    result = run_post("poisebank.post.power", tmp_path)
    assert result.returncode != 0
    assert "avg_uw" not in result.stdout
    assert "words checked" in result.stderr
