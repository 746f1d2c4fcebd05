import pytest

from casefiles import CASES, place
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


# Extracted wiring

def test_array_loads():
    ground, coupling = skew.array_loads((CASES / "skew_array.spice").read_text())
    assert ground["wl0"] == pytest.approx(4e-15)
    assert ground["wlb0"] == pytest.approx(8.2e-15)
    assert ground["bl"] == pytest.approx(11e-15)
    assert ground["blb"] == pytest.approx(3e-15)
    assert ground["dwl"] == pytest.approx(20e-15)
    assert dict(coupling) == pytest.approx({("wl0", "wlb0"): 18e-15, ("wl0", "wl1"): 2.7e-15, ("bl", "wl0"): 0.18e-15})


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


def farads(lines):
    return sum(float(line.split("c=")[1].rstrip("f")) for line in lines) * 1e-15


def test_drawn_row_spreads_its_wire_over_its_sites():
    lines = skew.capacitors("wire_wl15", "wl15", "0", 36e-15)
    assert len(lines) == skew.SITES
    assert farads(lines) == pytest.approx(36e-15)
    pair = skew.capacitors("pair", "wl0", "wlb0", 18e-15)
    assert [line.split()[1:3] for line in pair][5] == ["wl0_5", "wlb0_5"]


def test_bitline_meets_a_drawn_row_at_the_column():
    assert skew.capacitors("couple", "wl0", "bl", 0.18e-15) == [f"XCcouple_0 wl0_{skew.COLUMN_SITE} bl cparasitic c=0.18f"]
    assert skew.capacitors("couple", "wl3", "bl", 0.18e-15) == ["XCcouple_0 wl3 bl cparasitic c=0.18f"]
