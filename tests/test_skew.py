import numpy as np
import pytest

from casefiles import CASES, make_cases, place
from poisebank import command, skew
from poisebank.access import MeasureError
from poisebank.deck import DeckError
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

def array_text():
    """The case array with dwlb's wires added: 6 fF to vddc and 10 fF to dwl."""
    return (CASES / "skew_array.spice").read_text().replace(".ends", "Cw98 dwlb vddc 6e-15\nCw99 dwl dwlb 10e-15\n.ends")


def test_array_loads():
    ground, coupling = skew.array_loads(array_text())
    femto = {net: 1e15 * farads for net, farads in ground.items()}
    assert femto == pytest.approx({"wl0": 4, "wlb0": 8.2, "bl": 11, "blb": 3, "dwl": 20, "dwlb": 6,
                                   **{f"{line}{row}": 1 for row in range(1, 16) for line in ("wl", "wlb")}}, abs=1e-9)
    femto = {pair: 1e15 * farads for pair, farads in coupling.items()}
    assert femto == pytest.approx({("wl0", "wlb0"): 18, ("wl0", "wl1"): 2.7, ("bl", "wl0"): 0.18, ("dwl", "dwlb"): 10},
                                  abs=1e-9)


def test_array_without_dwlb_wires_fails():
    with pytest.raises(skew.BenchError, match="no wire capacitance on dwlb"):
        skew.array_loads(array_text().replace("Cw98 dwlb vddc 6e-15\n", ""))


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


# The other columns' gates on the control lines

PERIPHERY = """.subckt precharge bl blb pre_n vdda
XMpbl bl pre_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpblb blb pre_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
XMeq bl pre_n blb vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkbl bl blb vdda vdda sg13_lv_pmos w=0.15u l=4u ng=1
.ends precharge
.subckt write_driver bl blb wd wen vdda vss
XMin wd_n wd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMenbl bl wen mid_bl vss sg13_lv_nmos w=1u l=0.13u ng=1
XMenblb blb wen mid_blb vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends write_driver
.subckt sense_amp bl blb sae iso so sob vdda vss
XMPI bl iso so vdda sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPIB blb iso sob vdda sg13_lv_pmos w=0.4u l=0.13u ng=1
XMNT tail sae vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 m=2
.ends sense_amp
.subckt dout_latch so sob sae q vdda vss
XMsn1 set_n sae mid_set vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMsp1 set_n sae vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
XMrn1 reset_n sae mid_reset vss sg13_lv_nmos w=1.2u l=0.2u ng=1
XMrp1 reset_n sae vdda vdda sg13_lv_pmos
+ w=1.2u l=0.13u ng=1
XMdrain sae q vss vss sg13_lv_nmos w=5u l=0.13u ng=1
.ends dout_latch
"""


def lumped(lines):
    """(gate, model, length in um) to width in um of the lumped devices."""
    found = {}
    for line in lines:
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        key = (words[2], words[5], float(sizes["l"].rstrip("u")))
        assert key not in found, key
        found[key] = float(sizes["w"].rstrip("u"))
    return found


def test_gate_widths_by_model_and_length():
    # the drain on sae and the keeper gated by blb are no gates of those ports, and the tail is 1.5 um twice over
    assert skew.gate_widths(PERIPHERY, "dout_latch", "sae") == pytest.approx(
        {("sg13_lv_nmos", 0.13): 1.2, ("sg13_lv_nmos", 0.2): 1.2, ("sg13_lv_pmos", 0.13): 2.4}, abs=1e-9)
    assert skew.gate_widths(PERIPHERY, "precharge", "pre_n") == pytest.approx({("sg13_lv_pmos", 0.13): 1.5}, abs=1e-9)
    assert skew.gate_widths(PERIPHERY, "sense_amp", "sae") == pytest.approx({("sg13_lv_nmos", 0.13): 3}, abs=1e-9)


def test_fifteen_columns_of_gates():
    found = lumped(skew.column_loads(PERIPHERY, 15))
    assert found == pytest.approx({
        ("pre_n", "sg13_lv_pmos", 0.13): 22.5, ("wen", "sg13_lv_nmos", 0.13): 30,
        ("sae", "sg13_lv_nmos", 0.13): 45, ("iso", "sg13_lv_pmos", 0.13): 12}, abs=1e-9)


def test_lumped_gates_sit_on_their_rails():
    for line in skew.column_loads(PERIPHERY, 15):
        words = line.split()
        rail = "0" if words[5].endswith("nmos") else "vdda"
        assert [words[1], words[3], words[4]] == [rail] * 3, line


def test_only_the_lines_asked_for():
    found = lumped(skew.column_loads(PERIPHERY, 16, ("sae", "iso")))
    assert found == pytest.approx({("sae", "sg13_lv_nmos", 0.13): 48.0, ("iso", "sg13_lv_pmos", 0.13): 12.8}, abs=1e-9)


@pytest.mark.parametrize("change, error, message", [
    (("XMPI bl iso so vdda sg13_lv_pmos w=0.4u l=0.13u ng=1", "XMPI bl iso so vdda sg13_lv_pmos l=0.13u ng=1"),
     skew.BenchError, "no width"),
    (("XMNT tail sae vss vss sg13_lv_nmos w=1.5u", "XMNT tail sae vss vss sg13_lv_nmos w=three"), DeckError,
     "not a plain number"),
    (("XMNT tail sae vss vss sg13_lv_nmos", "XMNT tail sae vss vss sg13_hv_nmos"), skew.BenchError, "sg13_hv_nmos"),
    ((".subckt write_driver", ".subckt other_driver"), command.CommandError, "no subcircuit write_driver"),
])
def test_gates_that_cannot_be_lumped_fail(change, error, message):
    with pytest.raises(error, match=message):
        skew.column_loads(PERIPHERY.replace(*change), 15)


def test_port_without_gates_fails():
    text = PERIPHERY.replace("XMPI bl iso", "XMPI bl vss").replace("XMPIB blb iso", "XMPIB blb vss")
    with pytest.raises(skew.BenchError, match="sense_amp has no gate on iso"):
        skew.column_loads(text, 15)


# The run with ra and wr 0.25 ns after act

LATE_RIGHT = {"late_wr_column_bits": 18, "late_wr_bitline_mv": -3, "late_wr_wen_share": 0, "late_wr_split_loss_mv": 3}


def test_late_run_known_answers():
    assert skew.measure_late(make_cases.skew_run(), VDD) == pytest.approx(LATE_RIGHT, abs=1e-6)


@pytest.mark.parametrize("dip, pull", [(1.1555, -4.5), (1.1545, -5.5)])
def test_late_run_pull_near_five_millivolts(dip, pull):
    assert skew.measure_late(make_cases.skew_run(bl_dip=dip), VDD)["late_wr_bitline_mv"] == pytest.approx(pull, abs=1e-6)


@pytest.mark.parametrize("dip, loss", [(1.1551, 4.9), (1.155, 5.0), (1.1549, 5.1), (1.17, -10.0)])
def test_late_run_split_loss_near_five_millivolts(dip, loss):
    assert skew.measure_late(make_cases.skew_run(bl_dip=dip), VDD)["late_wr_split_loss_mv"] == pytest.approx(loss, abs=1e-6)


def test_late_run_wen_that_opens_in_the_late_read():
    traces = make_cases.skew_run(wen_pulse=(21.3e-9, 21.5e-9))
    assert skew.measure_late(traces, VDD)["late_wr_wen_share"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("level, share", [(0.11, 0.11 / VDD), (0.13, 0.13 / VDD)])
def test_late_run_wen_share_near_a_tenth(level, share):
    traces = make_cases.skew_run(wen_pulse=(21.3e-9, 21.5e-9))
    traces["v(wen)"] = np.minimum(traces["v(wen)"], level)
    assert skew.measure_late(traces, VDD)["late_wr_wen_share"] == pytest.approx(share, abs=1e-9)


def test_late_run_wen_in_the_lone_read_is_not_counted():
    traces = make_cases.skew_run(wen_pulse=(41.3e-9, 41.5e-9))
    assert skew.measure_late(traces, VDD)["late_wr_wen_share"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("share, bits", [(0.91, 18), (0.89, 16)])
def test_late_run_q_level_near_ninety_percent(share, bits):
    traces = with_line(make_cases.skew_run(), "v(q)", [(0, 0), (22.5, 0), (22.6, share * VDD), (52, share * VDD)])
    assert skew.measure_late(traces, VDD)["late_wr_column_bits"] == bits


def test_late_run_with_a_flipped_cell():
    assert skew.measure_late(make_cases.skew_run(flipped=(15,)), VDD)["late_wr_column_bits"] == 17


def test_late_run_with_an_unresolved_cell_fails():
    with pytest.raises(skew.BenchError, match="15 of 16"):
        skew.measure_late(make_cases.skew_run(unresolved=(7,)), VDD)


def test_late_run_with_an_access_missing_fails():
    traces = with_line(make_cases.skew_run(), "v(act)", [(0, 0), (1, 0), (1.1, VDD), (11, VDD), (11.1, 0), (52, 0)])
    with pytest.raises(skew.BenchError, match="act rises 1 and falls 1 times"):
        skew.measure_late(traces, VDD)


def test_late_run_without_sae_fails():
    traces = with_line(make_cases.skew_run(), "v(sae)", [(0, 0), (52, 0)])
    with pytest.raises(skew.BenchError, match="sae does not rise in the late read"):
        skew.measure_late(traces, VDD)


def test_each_run_reads_its_own_raw(tmp_path):
    place("skew_right.raw", tmp_path, "skew.raw")
    place("skew_pulled.raw", tmp_path, "late_wr.raw")
    assert skew.measure_run(tmp_path, VDD)["late_write_bl_mv"] == pytest.approx(-3, abs=1e-6)
    assert skew.measure_late_run(tmp_path, VDD)["late_wr_bitline_mv"] == pytest.approx(-460, abs=1e-6)


def test_late_run_without_its_raw_fails(tmp_path):
    place("skew_right.raw", tmp_path, "skew.raw")
    with pytest.raises(RawError, match="late_wr.raw: no such raw file"):
        skew.measure_late_run(tmp_path, VDD)


# The whole bench, with ngspice faked by the case traces

@pytest.fixture
def bench(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    cells.write_text(PERIPHERY + array_text())
    for name, value in (("HEADER", header), ("NETLIST", cells), ("DIR", tmp_path), ("VDD", VDD)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    state = {"runs": {"skew": make_cases.skew_run(), "late_wr": make_cases.skew_run(bl_dip=1.15)}, "decks": {}}

    def run(place, name, text, minutes=10):
        state["decks"][name] = text
        if name in state["runs"]:
            (place / f"{name}.raw").write_bytes(make_cases.binary_raw(name, "Transient Analysis", state["runs"][name]))
        return ""

    monkeypatch.setattr(command, "run", run)
    return state


def printed(capsys):
    captured = capsys.readouterr()
    lines = (line.split("=") for line in captured.out.splitlines())
    return {name.strip(): float(value) for name, value in lines}, captured.err


def test_bench_prints_both_runs(bench, capsys):
    assert skew.main() == 0
    found, _ = printed(capsys)
    assert found == pytest.approx(RIGHT | {"late_wr_column_bits": 18, "late_wr_bitline_mv": -10, "late_wr_wen_share": 0,
                                           "late_wr_split_loss_mv": 10}, abs=1e-3)
    assert list(bench["decks"]) == ["skew", "late_wr"]


def changes(text, name):
    """Time in ns and share of the supply, alternating, of the points of the PWL source Vname in a deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
    words = line[line.index("(") + 1:line.rindex(")")].split()
    return [value for time, level in zip(words[0::2], words[1::2])
            for value in (1e9 * float(time), float(level.strip("{}").split("*")[0]))]


@pytest.mark.parametrize("name, late", [("skew", 21.0), ("late_wr", 21.25)])
def test_bench_moves_wr_late_in_the_second_run(bench, name, late):
    skew.main()
    text = bench["decks"][name]
    assert changes(text, "wr") == pytest.approx([0, 1, late, 1, late + 0.1, 0, 52, 0], abs=1e-9)
    for bit in range(4):
        assert changes(text, f"ra{bit}") == pytest.approx([0, 0, 21, 0, 21.1, 1, 52, 1], abs=1e-9)
    assert changes(text, "act")[10:14] == pytest.approx([21, 0, 21.1, 1], abs=1e-9)
    assert f"write {name}.raw" in text


def test_bench_holds_the_read_path(bench):
    skew.main()
    lines = bench["decks"]["late_wr"].splitlines()
    for line in ("xctrl act wr done pre_n wlen wen vdda 0 access_ctrl",
                 "xtimer act wlen wr pre_n rbl dsel_n done close_n sae iso vdda 0 sae_timer",
                 "xdwl dsel_n dwl dwlb vdda 0 wl_driver", "xreplica rbl dwl dwlb pre_n vdda vdda 0 replica_column",
                 "xsense bl blb sae iso so sob vdda 0 sense_amp", "XCwire_iso iso 0 cparasitic c=14f",
                 "XCcouple_dwl_dwlb_0 dwl dwlb cparasitic c=10f", ".ic v(so)={vdd} v(sob)={vdd}"):
        assert line in lines, line
    assert sum(line.endswith(" vdda 0 dwl dwlb vdda 0 tg8t_cell") for line in lines) == skew.SITES
    assert lumped(line for line in lines if "_load" in line) == lumped(skew.column_loads(PERIPHERY, 15))


def test_bench_with_a_failed_second_run_prints_nothing(bench, capsys):
    del bench["runs"]["late_wr"]
    assert skew.main() == 1
    found, error = printed(capsys)
    assert found == {} and "late_wr.raw: no such raw file" in error
