import pytest

from casefiles import figures, measured, place, run_post
from poisebank.access import MeasureError
from poisebank.post import wl_skew
from poisebank.post.common import BenchError
from poisebank.raw import RawError

RAW = "wl_skew.raw"

# each edge of tests/cases' pair_run, by hand: a ramp of 1.25 times the 10 to 90% time, 50% halfway
RIGHT = {
    "resolved_cells": 256,
    "write_rise_skew_ps": -7.5, "write_fall_skew_ps": 5.0,
    "write_wl_rise_ps": 80, "write_wl_fall_ps": 64, "write_wlb_fall_ps": 60, "write_wlb_rise_ps": 72,
    "read_rise_skew_ps": 2.5, "read_fall_skew_ps": -12.5,
    "read_wl_rise_ps": 88, "read_wl_fall_ps": 56, "read_wlb_fall_ps": 68, "read_wlb_rise_ps": 76,
    "dummy_rise_skew_ps": -5.0, "dummy_fall_skew_ps": 2.5,
    "dummy_wl_rise_ps": 84, "dummy_wl_fall_ps": 52, "dummy_wlb_fall_ps": 92, "dummy_wlb_rise_ps": 48,
    "wl_skew_ps": 12.5, "wl_slew_ps": 92,
}


def measure(monkeypatch, folder, name):
    return measured(wl_skew, monkeypatch, folder, name, RAW)


def test_every_edge_of_both_pairs(monkeypatch, tmp_path):
    assert measure(monkeypatch, tmp_path, "wl_skew_right.raw") == pytest.approx(RIGHT, abs=1e-3)


@pytest.mark.parametrize("name, skew, changed", [
    ("wl_skew_write_worst.raw", 42.5, {"write_rise_skew_ps": 42.5}),
    ("wl_skew_early_release.raw", 35.0, {"write_fall_skew_ps": -35.0}),
    ("wl_skew_dummy_worst.raw", 42.5, {"dummy_fall_skew_ps": 42.5}),
])
def test_worst_skew_of_either_sign_in_any_access(monkeypatch, tmp_path, name, skew, changed):
    found = measure(monkeypatch, tmp_path, name)
    assert found["wl_skew_ps"] == pytest.approx(skew, abs=1e-3)
    for key, value in changed.items():
        assert found[key] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("name, figure, value", [
    ("wl_skew_skew_29p5.raw", "wl_skew_ps", 29.5),
    ("wl_skew_skew_30p5.raw", "wl_skew_ps", 30.5),
    ("wl_skew_edge_99.raw", "wl_slew_ps", 99.0),
    ("wl_skew_edge_101.raw", "wl_slew_ps", 101.0),
])
def test_figures_just_inside_and_outside_the_rows(monkeypatch, tmp_path, name, figure, value):
    assert measure(monkeypatch, tmp_path, name)[figure] == pytest.approx(value, abs=1e-3)


def test_worst_edge_first_as_well_as_last(monkeypatch, tmp_path):
    found = measure(monkeypatch, tmp_path, "wl_skew_slow_write.raw")
    assert found["write_wl_rise_ps"] == pytest.approx(120, abs=1e-3)
    assert found["write_rise_skew_ps"] == pytest.approx(17.5, abs=1e-3)
    assert found["wl_slew_ps"] == pytest.approx(120, abs=1e-3)
    assert found["wl_skew_ps"] == pytest.approx(17.5, abs=1e-3)


def test_edge_starts_at_its_last_crossing_of_the_first_level(monkeypatch, tmp_path):
    found = measure(monkeypatch, tmp_path, "wl_skew_wlb_dip.raw")
    assert found == pytest.approx(RIGHT, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("wl_skew_no_release.raw", r"wl15\) falls through 50% 0 times"),
    ("wl_skew_second_pulse.raw", r"wl15\) rises through 50% 2 times"),
    ("wl_skew_wrong_bit.raw", r"bits \[6\] wrong"),
    ("wl_skew_unresolved.raw", "255 of 256"),
    ("wl_skew_three_accesses.raw", "act rises 3 and falls 2 times"),
])
def test_run_that_did_not_work_fails(monkeypatch, tmp_path, name, message):
    with pytest.raises(BenchError, match=message):
        measure(monkeypatch, tmp_path, name)


def test_edge_short_of_the_rail_keeps_the_skew_and_drops_the_edges(monkeypatch, tmp_path):
    # dwl ramps to 85% of the supply: 50% at 0.5/0.85 of its 105 ps rise, and of its 65 ps fall from there
    found = measure(monkeypatch, tmp_path, "wl_skew_half_swing.raw")
    left_out = {"dummy_wl_rise_ps", "dummy_wl_fall_ps", "wl_slew_ps"}
    changed = {"dummy_rise_skew_ps": 4.2647, "dummy_fall_skew_ps": -3.2353}
    assert found == pytest.approx({name: value for name, value in RIGHT.items() if name not in left_out} | changed, abs=1e-3)


def test_pair_that_never_opens_fails_on_its_skew(monkeypatch, tmp_path):
    # WLB falls to 30% in 1 ns, through 50% at 0.714 ns, and rises from there at the release
    found = measure(monkeypatch, tmp_path, "wl_skew_wlb_stops_short.raw")
    assert found["read_rise_skew_ps"] == pytest.approx(-669.286, abs=1e-3)
    assert found["read_fall_skew_ps"] == pytest.approx(7.857, abs=1e-3)
    assert found["wl_skew_ps"] == pytest.approx(669.286, abs=1e-3)
    assert "read_wlb_fall_ps" not in found and "read_wlb_rise_ps" not in found and "wl_slew_ps" not in found


def test_run_that_stops_early_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        measure(monkeypatch, tmp_path, "wl_skew_stops_early.raw")


def test_missing_trace_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="dwlb"):
        measure(monkeypatch, tmp_path, "wl_skew_no_dwlb.raw")


def test_cut_short_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError):
        measure(monkeypatch, tmp_path, "wl_skew_cut_short.raw")


def test_missing_raw_file_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        measure(monkeypatch, tmp_path, None)


def test_post_prints_its_figures(tmp_path):
    place("wl_skew_right.raw", tmp_path, RAW)
    result = run_post("poisebank.post.wl_skew", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(RIGHT, abs=1e-3)


def test_post_says_why_it_leaves_the_edges_out(tmp_path):
    place("wl_skew_wlb_stops_short.raw", tmp_path, RAW)
    result = run_post("poisebank.post.wl_skew", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["wl_skew_ps"] == pytest.approx(669.286, abs=1e-3) and "wl_slew_ps" not in found
    assert "read_wlb_fall_ps, read_wlb_rise_ps stop short" in result.stderr


def test_post_exits_non_zero_without_a_figure(tmp_path):
    place("wl_skew_no_release.raw", tmp_path, RAW)
    result = run_post("poisebank.post.wl_skew", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
