import pytest

from casefiles import figures, measured, place, run_post
from poisebank.access import MeasureError, NoEdge, QMoved
from poisebank.post import critical_path
from poisebank.raw import RawError

RAW = "critical_path.raw"

# Each Q bit ramps rail to rail in 0.2 ns, so it reaches 90% (rising) or 10% (falling) 0.18 ns after
# it starts, and CLK crosses 50% 0.05 ns after it starts to rise. The first read of row 15 starts
# bit b at 1.2 + 0.013 (5b mod 16) ns and the second at 1.1 + 0.011 ((3b + 7) mod 16) ns, so the
# latest edge is q3 of the first read at 1.525 ns and the earliest 1.23 ns. The second case swaps
# the two reads. act, WL15 and sae cross 50% at 0.35, 0.85 and 1.05 ns.
WORST = 1.2 + 0.013 * 15 + 0.13
OTHER = 1.1 + 0.011 * 15 + 0.13


def measure(monkeypatch, folder, name):
    return measured(critical_path, monkeypatch, folder, name, RAW)


@pytest.mark.parametrize("name, read, sae_to_q", [
    ("critical_path_worst_first.raw", 1, {1: WORST - 1.0, 2: OTHER - 1.0}),
    ("critical_path_worst_second.raw", 2, {1: OTHER - 1.0, 2: WORST - 1.0}),
])
def test_latest_of_the_32_edges(monkeypatch, tmp_path, capsys, name, read, sae_to_q):
    found = measure(monkeypatch, tmp_path, name)
    assert found["access_ns"] == pytest.approx(WORST, abs=1e-3)
    assert found["q_edges"] == 32
    assert found["resolved_cells"] == 256
    assert f"worst edge: v(q3) in read {read}" in capsys.readouterr().out
    for number in (1, 2):
        assert found[f"clk_to_act_ns_{number}"] == pytest.approx(0.30, abs=1e-3)
        assert found[f"act_to_wl_ns_{number}"] == pytest.approx(0.50, abs=1e-3)
        assert found[f"wl_to_sae_ns_{number}"] == pytest.approx(0.20, abs=1e-3)
        assert found[f"sae_to_q_ns_{number}"] == pytest.approx(sae_to_q[number], abs=1e-3)


def test_stages_take_the_first_crossing_after_the_edge(monkeypatch, tmp_path):
    # act and sae dip to 20% and rise again 3 to 4.5 ns into each read, which changes no figure
    found = measure(monkeypatch, tmp_path, "critical_path_bounce.raw")
    assert found["access_ns"] == pytest.approx(WORST, abs=1e-3)
    for number in (1, 2):
        assert found[f"clk_to_act_ns_{number}"] == pytest.approx(0.30, abs=1e-3)
        assert found[f"act_to_wl_ns_{number}"] == pytest.approx(0.50, abs=1e-3)
        assert found[f"wl_to_sae_ns_{number}"] == pytest.approx(0.20, abs=1e-3)
    assert found["sae_to_q_ns_1"] == pytest.approx(WORST - 1.0, abs=1e-3)
    assert found["sae_to_q_ns_2"] == pytest.approx(OTHER - 1.0, abs=1e-3)


def test_q_that_moves_late_in_the_write_fails(monkeypatch, tmp_path):
    with pytest.raises(QMoved, match=r"v\(q4\)"):
        measure(monkeypatch, tmp_path, "critical_path_q_moves_late.raw")


def test_q_that_moves_in_the_write_fails(monkeypatch, tmp_path):
    with pytest.raises(QMoved, match=r"v\(q4\)"):
        measure(monkeypatch, tmp_path, "critical_path_q_moves.raw")


def test_bit_without_an_edge_fails(monkeypatch, tmp_path):
    with pytest.raises(NoEdge, match=r"v\(q12\)"):
        measure(monkeypatch, tmp_path, "critical_path_silent_bit.raw")


def test_dropped_write_fails(monkeypatch, tmp_path):
    with pytest.raises(NoEdge):
        measure(monkeypatch, tmp_path, "critical_path_no_write.raw")


def test_run_that_stops_early_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        measure(monkeypatch, tmp_path, "critical_path_stops_early.raw")


def test_missing_trace_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="sae"):
        measure(monkeypatch, tmp_path, "critical_path_no_sae.raw")


def test_cut_short_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError):
        measure(monkeypatch, tmp_path, "critical_path_cut_short.raw")


def test_missing_raw_file_fails(monkeypatch, tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        measure(monkeypatch, tmp_path, None)


def test_post_prints_its_figures(tmp_path):
    place("critical_path_worst_second.raw", tmp_path, RAW)
    result = run_post("poisebank.post.critical_path", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["access_ns"] == pytest.approx(WORST, abs=1e-3)


def test_post_exits_non_zero_without_a_figure(tmp_path):
    place("critical_path_silent_bit.raw", tmp_path, RAW)
    result = run_post("poisebank.post.critical_path", tmp_path)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
