import pytest

from casefiles import figures, measured, place, run_post
from poisebank.access import MeasureError
from poisebank.post import checkerboard
from poisebank.post.common import BenchError
from poisebank.raw import RawError

RAW = "checkerboard.raw"


def measure(monkeypatch, folder, name):
    return measured(checkerboard, monkeypatch, folder, name, RAW)


@pytest.mark.parametrize("name", ["checkerboard_right.raw", "checkerboard_slow_q.raw"])
def test_every_bit_right(monkeypatch, tmp_path, name):
    assert measure(monkeypatch, tmp_path, name) == {"resolved_cells": 256, "bits_ok": 256, "bit_errors": 0}


def test_one_wrong_bit(monkeypatch, tmp_path):
    found = measure(monkeypatch, tmp_path, "checkerboard_wrong_bit.raw")
    assert (found["bits_ok"], found["bit_errors"]) == (255, 1)


def test_bit_between_the_rails_is_wrong(monkeypatch, tmp_path):
    found = measure(monkeypatch, tmp_path, "checkerboard_mid_rail.raw")
    assert (found["bits_ok"], found["bit_errors"]) == (255, 1)


def test_q_after_the_next_edge_is_wrong(monkeypatch, tmp_path):
    # each sample then sees the word before, and neighbouring rows hold opposite words
    found = measure(monkeypatch, tmp_path, "checkerboard_late_q.raw")
    assert (found["bits_ok"], found["bit_errors"]) == (0, 256)


def test_run_that_writes_nothing(monkeypatch, tmp_path):
    found = measure(monkeypatch, tmp_path, "checkerboard_no_writes.raw")
    assert (found["bits_ok"], found["bit_errors"]) == (0, 256)


def test_unresolved_cell_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="255 of 256"):
        measure(monkeypatch, tmp_path, "checkerboard_unresolved.raw")


def test_run_that_stops_early_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        measure(monkeypatch, tmp_path, "checkerboard_stops_early.raw")


def test_missing_trace_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match=r"v\(q7\)"):
        measure(monkeypatch, tmp_path, "checkerboard_no_q7.raw")


def test_cut_short_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError):
        measure(monkeypatch, tmp_path, "checkerboard_cut_short.raw")


def test_missing_raw_file_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        measure(monkeypatch, tmp_path, None)


def test_post_prints_its_figures(tmp_path):
    place("checkerboard_wrong_bit.raw", tmp_path, RAW)
    result = run_post("poisebank.post.checkerboard", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"resolved_cells": 256, "bits_ok": 255, "bit_errors": 1}


def test_post_exits_non_zero_without_a_figure(tmp_path):
    place("checkerboard_cut_short.raw", tmp_path, RAW)
    result = run_post("poisebank.post.checkerboard", tmp_path)
    assert result.returncode != 0
    assert "bits_ok" not in result.stdout
