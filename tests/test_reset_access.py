import pytest

from casefiles import figures, measured, place, run_post
from poisebank.access import MeasureError
from poisebank.post import reset_access
from poisebank.post.common import BenchError
from poisebank.raw import RawError

RAW = "reset_access.raw"


def measure(monkeypatch, folder, name):
    return measured(reset_access, monkeypatch, folder, name, RAW)


def test_row_0_read_back_and_wl0_low(monkeypatch, tmp_path):
    # WL0 peaks at 30 mV between reset and the read of row 0, and at the full supply in that read
    found = measure(monkeypatch, tmp_path, "reset_access_right.raw")
    assert found == pytest.approx({"resolved_cells": 256, "wl0_peak_share": 0.025, "row0_bits_ok": 16}, abs=1e-6)


@pytest.mark.parametrize("name", ["reset_access_wrong_bit.raw", "reset_access_mid_rail.raw"])
def test_one_bit_of_row_0_wrong(monkeypatch, tmp_path, name):
    assert measure(monkeypatch, tmp_path, name)["row0_bits_ok"] == 15


@pytest.mark.parametrize("name, share", [("reset_access_wl0_high.raw", 0.3), ("reset_access_wl0_undershoot.raw", 0.05)])
def test_wl0_that_moves_after_reset(monkeypatch, tmp_path, name, share):
    assert measure(monkeypatch, tmp_path, name)["wl0_peak_share"] == pytest.approx(share, abs=1e-6)


@pytest.mark.parametrize("name, share", [
    ("reset_access_wl0_at_reset.raw", 0.3),
    ("reset_access_wl0_before_read.raw", 0.15),
    ("reset_access_wl0_before_reset.raw", 0.025),
])
def test_wl0_window_runs_from_reset_to_the_read_of_row_0(monkeypatch, tmp_path, name, share):
    found = measure(monkeypatch, tmp_path, name)
    assert found == pytest.approx({"resolved_cells": 256, "wl0_peak_share": share, "row0_bits_ok": 16}, abs=1e-6)


@pytest.mark.parametrize("name, right", [("reset_access_q_at_89.raw", 15), ("reset_access_q_at_91.raw", 16)])
def test_row_0_bit_just_below_and_above_90_percent(monkeypatch, tmp_path, name, right):
    assert measure(monkeypatch, tmp_path, name)["row0_bits_ok"] == right


def test_unresolved_cell_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="255 of 256"):
        measure(monkeypatch, tmp_path, "reset_access_unresolved.raw")


def test_run_that_stops_early_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        measure(monkeypatch, tmp_path, "reset_access_stops_early.raw")


def test_missing_trace_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="wl0"):
        measure(monkeypatch, tmp_path, "reset_access_no_wl0.raw")


def test_cut_short_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError):
        measure(monkeypatch, tmp_path, "reset_access_cut_short.raw")


def test_missing_raw_file_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        measure(monkeypatch, tmp_path, None)


def test_post_prints_its_figures(tmp_path):
    place("reset_access_wrong_bit.raw", tmp_path, RAW)
    result = run_post("poisebank.post.reset_access", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"resolved_cells": 256, "wl0_peak_share": 0.025,
                                                    "row0_bits_ok": 15}, abs=1e-6)


def test_post_exits_non_zero_without_a_figure(tmp_path):
    result = run_post("poisebank.post.reset_access", tmp_path)
    assert result.returncode != 0
    assert "row0_bits_ok" not in result.stdout
