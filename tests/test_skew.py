import numpy as np
import pytest

from casefiles import CASES, make_cases, place
from poisebank import command, skew
from poisebank.access import MeasureError
from poisebank.raw import RawError

RAW = "skew.raw"
VDD = 1.2

RIGHT = {
    "resolved_cells": 16,
    "address_settle_ps": 460,
    "address_margin_ps": 40,
    "wordline_stray_share": 0.01,
    "wordline_stray_row": 1,
    "wen_late_read_share": 0,
    "bl_low_late_v": 1.157,
    "bl_low_alone_v": 1.16,
    "late_write_bl_mv": -3,
    "split_late_mv": 157,
    "split_alone_mv": 160,
    "column_bits_ok": 18,
}


def measure(folder, name):
    if name:
        place(name, folder, RAW)
    return skew.measure_run(folder, VDD)


def test_known_margin_stray_and_bitline(tmp_path):
    assert measure(tmp_path, "skew_right.raw") == pytest.approx(RIGHT, abs=1e-3)


def test_wlen_before_the_address_settles(tmp_path):
    found = measure(tmp_path, "skew_early_wlen.raw")
    assert found["address_margin_ps"] == pytest.approx(-160, abs=1e-3)


def test_line_that_bounces_settles_at_its_last_crossing(tmp_path):
    found = measure(tmp_path, "skew_line_bounce.raw")
    assert found["address_margin_ps"] == pytest.approx(-310, abs=1e-3)


def test_old_line_that_never_falls(tmp_path):
    with pytest.raises(skew.BenchError, match=r"pb0\) does not fall"):
        measure(tmp_path, "skew_lines_swapped.raw")


@pytest.mark.parametrize("name, share, row", [("skew_glitch_row0.raw", 0.3, 0), ("skew_glitch_row12.raw", 0.3, 12),
                                              ("skew_wl15_early.raw", 0.15, 15), ("skew_wl3_undershoot.raw", 0.08, 3)])
def test_unselected_wordline_that_moves(tmp_path, name, share, row):
    found = measure(tmp_path, name)
    assert found["wordline_stray_share"] == pytest.approx(share, abs=1e-6)
    assert found["wordline_stray_row"] == row


def test_bitline_pulled_by_a_late_write_driver(tmp_path):
    found = measure(tmp_path, "skew_pulled.raw")
    assert found["late_write_bl_mv"] == pytest.approx(-460, abs=1e-3)
    assert found["bl_low_late_v"] == pytest.approx(0.7, abs=1e-6)
    assert found["wen_late_read_share"] == pytest.approx(1.0, abs=1e-6)


def test_cell_flipped_by_the_read(tmp_path):
    assert measure(tmp_path, "skew_flipped.raw")["column_bits_ok"] == 17


def test_unresolved_cell_fails(tmp_path):
    with pytest.raises(skew.BenchError, match="15 of 16"):
        measure(tmp_path, "skew_unresolved.raw")


def test_run_that_stops_early_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        measure(tmp_path, "skew_stops_early.raw")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(RawError, match="wen"):
        measure(tmp_path, "skew_no_wen.raw")


@pytest.mark.parametrize("name", ["skew_cut_short.raw", "raw_garbled.raw"])
def test_damaged_raw_fails(tmp_path, name):
    with pytest.raises(RawError):
        measure(tmp_path, name)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        measure(tmp_path, None)


# Known answers near each threshold, on the case traces changed in place

def regridded(traces, times):
    """The traces on their grid with the given times added, so a new knee there is kept."""
    grid = np.union1d(traces["time"], times)
    return {name: grid if name == "time" else np.interp(grid, traces["time"], values) for name, values in traces.items()}


def with_line(traces, name, knots):
    """traces with one trace replaced by the line through (ns, volts) knots."""
    times = [1e-9 * time for time, _ in knots]
    traces = regridded(traces, times)
    traces[name] = np.interp(traces["time"], times, [level for _, level in knots])
    return traces


@pytest.mark.parametrize("wlen_rise, margin", [(0.455e-9, -5), (0.465e-9, 5)])
def test_wlen_just_before_and_after_the_address_settles(wlen_rise, margin):
    # pb0 under 10% at 21.51 ns and act at 50% at 21.05 ns; wlen at 50% 50 ps after its ramp starts
    found = skew.measure(make_cases.skew_run(wlen_rise=wlen_rise), VDD)
    assert found["address_margin_ps"] == pytest.approx(margin, abs=1e-3)
    assert found["address_settle_ps"] == pytest.approx(460, abs=1e-3)


def old_line_down_to(share):
    """pb0 falls from 21.42 ns to share of vdd at 21.52 ns and stays there."""
    knots = [(0, VDD), (21.42, VDD), (21.52, share * VDD), (52, share * VDD)]
    return with_line(make_cases.skew_run(), "v(xdecoder.pb0)", knots)


def new_line_up_to(share):
    """pb3 rises from 21.45 ns to share of vdd at 21.55 ns and stays there."""
    knots = [(0, 0), (21.45, 0), (21.55, share * VDD), (52, share * VDD)]
    return with_line(make_cases.skew_run(), "v(xdecoder.pb3)", knots)


def test_old_line_that_stops_over_ten_percent():
    with pytest.raises(skew.BenchError, match=r"pb0\) does not fall"):
        skew.measure(old_line_down_to(0.11), VDD)


def test_old_line_that_stops_under_ten_percent():
    # 0.12 V is passed 1.08 / 1.092 of the way down the ramp, against wlen at 21.55 ns
    settled = 21.42 + 0.1 * 1.08 / 1.092
    found = skew.measure(old_line_down_to(0.09), VDD)
    assert found["address_margin_ps"] == pytest.approx(1e3 * (21.55 - settled), abs=1e-3)


def test_new_line_that_stops_under_ninety_percent():
    with pytest.raises(skew.BenchError, match=r"pb3\) does not rise"):
        skew.measure(new_line_up_to(0.89), VDD)


def test_new_line_that_stops_over_ninety_percent():
    # the late new line settles last, 1.1 ps before wlen
    settled = 21.45 + 0.1 * 1.08 / 1.092
    found = skew.measure(new_line_up_to(0.91), VDD)
    assert found["address_margin_ps"] == pytest.approx(1e3 * (21.55 - settled), abs=1e-3)
    assert found["address_settle_ps"] == pytest.approx(1e3 * (settled - 21.05), abs=1e-3)


@pytest.mark.parametrize("name, level, share, row", [
    ("v(wl5)", 0.119, 0.119 / VDD, 5),
    ("v(wl5)", 0.121, 0.121 / VDD, 5),
    ("v(wlb7)", VDD - 0.121, 0.121 / VDD, 7),
    ("v(wlb7)", VDD + 0.13, 0.13 / VDD, 7),
    ("v(wl9)", -0.13, 0.13 / VDD, 9),
])
def test_stray_share_near_a_tenth(name, level, share, row):
    found = skew.measure(make_cases.skew_run(blips=((name, 21.6e-9, level),)), VDD)
    assert found["wordline_stray_share"] == pytest.approx(share, abs=1e-9)
    assert found["wordline_stray_row"] == row


@pytest.mark.parametrize("moment, share, row", [(20.7e-9, 0.012 / VDD, 1), (21.1e-9, 0.06 / VDD, 0)])
def test_row_zero_is_stray_once_the_next_access_starts(moment, share, row):
    # row 0 is selected from the write's act until the late read's act at 21.05 ns
    found = skew.measure(make_cases.skew_run(blips=(("v(wl0)", moment, 0.06),)), VDD)
    assert found["wordline_stray_share"] == pytest.approx(share, abs=1e-9)
    assert found["wordline_stray_row"] == row


@pytest.mark.parametrize("dip, pull", [(1.1555, -4.5), (1.1545, -5.5)])
def test_late_write_pull_near_five_millivolts(dip, pull):
    # bl dips to 1.16 V in the read alone
    found = skew.measure(make_cases.skew_run(bl_dip=dip), VDD)
    assert found["late_write_bl_mv"] == pytest.approx(pull, abs=1e-6)
    assert found["bl_low_late_v"] == pytest.approx(dip, abs=1e-9)


@pytest.mark.parametrize("centre, pull", [(22.24, -60), (22.26, -3)])
def test_bitline_dip_just_before_and_after_sae(centre, pull):
    # sae crosses 50% at 22.25 ns in the late read; a 10 ps dip to 1.1 V counts only before it
    traces = make_cases.skew_run()
    knots = [(centre - 0.005, VDD), (centre, 1.1), (centre + 0.005, VDD)]
    traces = regridded(traces, [1e-9 * time for time, _ in knots])
    dip = np.interp(traces["time"], [1e-9 * time for time, _ in knots], [level for _, level in knots])
    traces["v(bl)"] = np.minimum(traces["v(bl)"], dip)
    assert skew.measure(traces, VDD)["late_write_bl_mv"] == pytest.approx(pull, abs=1e-6)


@pytest.mark.parametrize("share, bits", [(0.91, 18), (0.89, 16)])
def test_q_level_near_ninety_percent(share, bits):
    traces = with_line(make_cases.skew_run(), "v(q)", [(0, 0), (22.5, 0), (22.6, share * VDD), (52, share * VDD)])
    assert skew.measure(traces, VDD)["column_bits_ok"] == bits


@pytest.mark.parametrize("low, bits", [((40.4, 40.6), 17), ((40.6, 40.8), 18)])
def test_q_sampled_half_a_nanosecond_before_the_lone_read(low, bits):
    # act crosses 50% at 41.05 ns, so Q is sampled at 40.55 ns
    start, end = low
    knots = [(0, 0), (22.5, 0), (22.6, VDD), (start, VDD), (start + 0.01, 0), (end, 0), (end + 0.01, VDD), (52, VDD)]
    traces = with_line(make_cases.skew_run(), "v(q)", knots)
    assert skew.measure(traces, VDD)["column_bits_ok"] == bits


# Extracted wiring

def test_array_loads():
    ground, coupling = skew.array_loads((CASES / "skew_array.spice").read_text())
    femto = {net: 1e15 * farads for net, farads in ground.items()}
    assert femto == pytest.approx({"wl0": 4, "wlb0": 8.2, "bl": 11, "blb": 3, "dwl": 20,
                                   **{f"{line}{row}": 1 for row in range(1, 16) for line in ("wl", "wlb")}}, abs=1e-9)
    femto = {pair: 1e15 * farads for pair, farads in coupling.items()}
    assert femto == pytest.approx({("wl0", "wlb0"): 18, ("wl0", "wl1"): 2.7, ("bl", "wl0"): 0.18}, abs=1e-9)


def test_schematic_array_is_refused():
    text = (CASES / "skew_array.spice").read_text()
    bare = "\n".join(line for line in text.splitlines() if not line.startswith("Cw"))
    with pytest.raises(skew.BenchError, match="not extracted"):
        skew.array_loads(bare)


def test_garbled_array_capacitor_fails():
    text = (CASES / "skew_array.spice").read_text()
    first = next(line for line in text.splitlines() if line.startswith("Cw"))
    garbled = text.replace(first, " ".join(first.split()[:3] + ["twelve"]), 1)
    with pytest.raises(command.CommandError, match="no value in farads"):
        skew.array_loads(garbled)


def femtofarads(lines):
    return sum(float(line.split("c=")[1].rstrip("f")) for line in lines)


def test_drawn_row_spreads_its_wire_over_its_sites():
    lines = skew.capacitors("wire_wl15", "wl15", "0", 36e-15)
    assert len(lines) == skew.SITES
    assert femtofarads(lines) == pytest.approx(36, abs=1e-9)
    assert femtofarads(lines[:1]) == pytest.approx(2, abs=1e-9)
    pair = skew.capacitors("pair", "wl0", "wlb0", 18e-15)
    assert [line.split()[1:3] for line in pair][5] == ["wl0_5", "wlb0_5"]


def test_bitline_meets_a_drawn_row_at_the_column():
    assert skew.capacitors("couple", "wl0", "bl", 0.18e-15) == [f"XCcouple_0 wl0_{skew.COLUMN_SITE} bl cparasitic c=0.18f"]
    assert skew.capacitors("couple", "wl3", "bl", 0.18e-15) == ["XCcouple_0 wl3 bl cparasitic c=0.18f"]
