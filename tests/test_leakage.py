import numpy as np
import pytest

from casefiles import figures, make_cases, measured, place, run_post
from poisebank.access import MeasureError
from poisebank.post import leakage
from poisebank.post.common import BenchError
from poisebank.raw import RawError

RAW = "leakage.raw"

# Over 10 to 20 ns the cells draw 6 nA and then 4 nA, 5 nA on time average (the mean of the points
# would be 5.67 nA), and the bitlines 2 nA. The lone cell draws 30 pA and its bitlines 10 pA, the tied
# cell 25 pA, so the ring of 18 top and 50 tied cells draws 0.72 + 1.25 nA.
RIGHT = {"resolved_cells": 256, "array_ua": 0.007, "cell_na": 0.04, "tied_cell_na": 0.025, "ring_ua": 0.00197,
         "bitline_ua": 0.002}


def measure(monkeypatch, folder, name):
    return measured(leakage, monkeypatch, folder, name, RAW)


def test_known_currents(monkeypatch, tmp_path):
    assert measure(monkeypatch, tmp_path, "leakage_right.raw") == pytest.approx(RIGHT, rel=1e-6, abs=0)


def test_supply_that_sinks_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match=r"i\(vcells\)"):
        measure(monkeypatch, tmp_path, "leakage_sinking.raw")


def test_run_that_stops_early_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        measure(monkeypatch, tmp_path, "leakage_stops_early.raw")


def test_unresolved_cell_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="255 of 256"):
        measure(monkeypatch, tmp_path, "leakage_unresolved.raw")


def test_missing_trace_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="vtied_cell"):
        measure(monkeypatch, tmp_path, "leakage_no_tied_cell.raw")


def test_cut_short_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError):
        measure(monkeypatch, tmp_path, "leakage_cut_short.raw")


def test_missing_raw_file_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        measure(monkeypatch, tmp_path, None)


def test_post_prints_its_figures(tmp_path):
    place("leakage_right.raw", tmp_path, RAW)
    result = run_post("poisebank.post.leakage", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(RIGHT, rel=1e-5, abs=0)


def test_post_exits_non_zero_without_a_figure(tmp_path):
    place("leakage_sinking.raw", tmp_path, RAW)
    result = run_post("poisebank.post.leakage", tmp_path)
    assert result.returncode != 0
    assert "array_ua" not in result.stdout


def written(folder, traces):
    (folder / RAW).write_bytes(make_cases.binary_raw("leakage case", "Transient Analysis", traces))


def settling_cell(split_at_open, settled_by):
    """leakage_right with cell r7c7 split_at_open of the supply apart at 10 ns, full swing from settled_by."""
    traces = make_cases.leakage_traces()
    time = traces["time"]
    q, qb = "v(xarray.xr7c7_q)", "v(xarray.xr7c7_qb)"
    high = q if traces[q][0] > traces[qb][0] else qb
    low = qb if high == q else q
    level = np.interp(time, [0, 10e-9, settled_by, 20e-9], [0.5 + 0.5 * split_at_open] * 2 + [1.0, 1.0])
    traces[high], traces[low] = 1.2 * level, 1.2 * (1 - level)
    return traces


@pytest.mark.parametrize("split, resolved", [(0.91, True), (0.89, False)])
def test_cell_near_full_swing_when_the_window_opens(monkeypatch, tmp_path, split, resolved):
    written(tmp_path, settling_cell(split, 10.2e-9))
    if resolved:
        assert measure(monkeypatch, tmp_path, None) == pytest.approx(RIGHT, rel=1e-6, abs=0)
    else:
        with pytest.raises(BenchError, match="255 of 256"):
            measure(monkeypatch, tmp_path, None)


def test_cell_that_settles_inside_the_window_fails(monkeypatch, tmp_path):
    written(tmp_path, settling_cell(0.0, 12e-9))
    with pytest.raises(BenchError, match="255 of 256"):
        measure(monkeypatch, tmp_path, None)


@pytest.mark.parametrize("stop, covered", [(20e-9, True), (19.99e-9, False), (19.9e-9, False)])
def test_run_that_ends_near_the_window_end(monkeypatch, tmp_path, stop, covered):
    written(tmp_path, make_cases.leakage_traces(stop=stop))
    if covered:
        assert measure(monkeypatch, tmp_path, None) == pytest.approx(RIGHT, rel=1e-6, abs=0)
    else:
        with pytest.raises(MeasureError, match="does not cover"):
            measure(monkeypatch, tmp_path, None)


def test_run_that_starts_late_fails(monkeypatch, tmp_path):
    traces = make_cases.leakage_traces()
    late = traces["time"] >= 10.5e-9
    written(tmp_path, {name: values[late] for name, values in traces.items()})
    with pytest.raises(MeasureError, match="does not cover|outside the trace"):
        measure(monkeypatch, tmp_path, None)
