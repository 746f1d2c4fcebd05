import pytest

from casefiles import figures, measured, place, run_post
from poisebank.access import MeasureError, NoEdge, QMoved
from poisebank.post import critical_path
from poisebank.post.common import BenchError
from poisebank.raw import RawError

RAW = "critical_path.raw"

# Each Q bit ramps rail to rail in 0.2 ns, so it reaches 90% (rising) or 10% (falling) 0.18 ns after
# it starts, and CLK crosses 50% 0.05 ns after it starts to rise. The first read of row 15 starts
# bit b at 1.2 + 0.013 (5b mod 16) ns and the second at 1.1 + 0.011 ((3b + 7) mod 16) ns, so the
# latest edge is q3 of the first read at 1.525 ns and the earliest 1.23 ns. The second case swaps
# the two reads. act, wlen, WL15 and sae cross 50% at 0.35, 0.57, 0.85 and 1.05 ns.
WORST = 1.2 + 0.013 * 15 + 0.13
OTHER = 1.1 + 0.011 * 15 + 0.13
STAGES = {"clk_to_act_ns": 0.30, "act_to_wlen_ns": 0.22, "wlen_to_wl_ns": 0.28, "wl_to_sae_ns": 0.20}

# The pulled bitline falls linearly by a known depth over 0.4 ns from 0.85 ns, and the amplifier
# input follows it. iso crosses 50% at 1.03 ns and sae at 1.05 ns, so the split is 0.45 of the depth
# at the inputs and 0.5 of it on the bitlines. Depths of columns 0, 7 and 15 in volts: 0.16, 0.22,
# 0.18 in the first read of row 15 and 0.20, 0.14, 0.24 in the second, so the first gives the
# smaller split of column 0 and the second that of column 7; 0.12, 0.13, 0.11 in the read of row 14
# and 0.10, 0.09, 0.15 in that of row 13. Every other column falls by 0.3 V or more.
DEPTHS = {"alt": (0.16, 0.14, 0.18), "ones": (0.12, 0.13, 0.11), "zeros": (0.10, 0.09, 0.15)}
SPLITS = {f"{prefix}_{kind}_col{column}_mv": share * depth * 1e3
          for prefix, share in (("split", 0.45), ("bitline_split", 0.5))
          for kind, depths in DEPTHS.items() for column, depth in zip((0, 7, 15), depths)}

# sae rises rail to rail in 0.12 ns in the read of row 0, 0.15 ns in that of row 1 and 0.1 ns in the
# others, so its slowest 10 to 90% edge is 120 ps
SAE_EDGE_PS = 120.0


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
    output = capsys.readouterr().out
    assert f"worst edge: v(q3) in read {read}" in output
    assert "slowest sae: the read of row 1 at edge 3" in output
    assert "stray edge" not in output
    for number in (1, 2):
        for stage, value in STAGES.items():
            assert found[f"{stage}_{number}"] == pytest.approx(value, abs=1e-3)
        assert found[f"sae_to_q_ns_{number}"] == pytest.approx(sae_to_q[number], abs=1e-3)
    assert found["stray_edges"] == 0
    assert found["precharge_overlap_ps"] == pytest.approx(0.0, abs=1e-6)
    assert found["sae_edge_ps"] == pytest.approx(SAE_EDGE_PS, abs=0.1)
    assert {name: found[name] for name in SPLITS} == pytest.approx(SPLITS, abs=0.01)


def test_stage_split_adds_up_to_each_read(monkeypatch, tmp_path):
    found = measure(monkeypatch, tmp_path, "critical_path_worst_first.raw")
    for number, latest in ((1, WORST), (2, OTHER)):
        total = sum(found[f"{stage}_{number}"] for stage in [*STAGES, "sae_to_q_ns"])
        assert total == pytest.approx(latest, abs=1e-6)


def test_stages_take_the_first_crossing_after_the_edge(monkeypatch, tmp_path, capsys):
    # act and sae dip to 20% and rise again 3 to 4.5 ns into each read, which changes no figure but
    # gives each of the six reads a second edge of sae
    found = measure(monkeypatch, tmp_path, "critical_path_bounce.raw")
    assert found["access_ns"] == pytest.approx(WORST, abs=1e-3)
    for number in (1, 2):
        for stage, value in STAGES.items():
            assert found[f"{stage}_{number}"] == pytest.approx(value, abs=1e-3)
    assert found["sae_to_q_ns_1"] == pytest.approx(WORST - 1.0, abs=1e-3)
    assert found["sae_to_q_ns_2"] == pytest.approx(OTHER - 1.0, abs=1e-3)
    assert found["stray_edges"] == 6
    assert found["sae_edge_ps"] == pytest.approx(SAE_EDGE_PS, abs=0.1)
    assert "stray edge: v(xdut.xcore.sae) rises 2 times in the read of row 13 at edge 6" in capsys.readouterr().out


def test_stray_edges_are_counted(monkeypatch, tmp_path, capsys):
    # a second wlen in the read of row 13, WL3 and sae in the write, WL14 before the first access,
    # and no dwl in the read of row 1; WL4 at 45% in the read of row 14 is no edge
    found = measure(monkeypatch, tmp_path, "critical_path_stray_edges.raw")
    assert found["stray_edges"] == 5
    output = capsys.readouterr().out
    for note in ["v(xdut.xcore.wlen) rises 2 times in the read of row 13 at edge 6",
                 "v(xdut.xcore.dwl) rises 0 times in the read of row 1 at edge 3",
                 "v(xdut.xcore.sae) rises 1 times in the write of row 15 at edge 2",
                 "v(xdut.xcore.wl3) rises 1 times in the write of row 15 at edge 2",
                 "v(xdut.xcore.wl14) rises 1 times outside every access"]:
        assert f"stray edge: {note}" in output
    assert "wl4" not in output
    # WL14 is over 10% from 5.0167 to 5.3833 ns, with precharge on
    assert found["precharge_overlap_ps"] == pytest.approx(366.667, abs=1.0)
    assert found["access_ns"] == pytest.approx(WORST, abs=1e-3)


def test_precharge_overlap_is_timed(monkeypatch, tmp_path):
    # precharge on from 2.05 ns into the reads of rows 14 and 13, dwlb under 90% until 2.18 ns in
    # the first and WL13 over 10% until 2.26 ns in the second; WL12 at 9% and WLB12 at 91% add nothing
    found = measure(monkeypatch, tmp_path, "critical_path_precharge_overlap.raw")
    assert found["precharge_overlap_ps"] == pytest.approx(340.0, abs=1.0)
    assert found["stray_edges"] == 0


def test_wrong_word_in_a_solid_read_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match=r"read of row 13 at edge 6 misses bits \[9\]"):
        measure(monkeypatch, tmp_path, "critical_path_wrong_solid_bit.raw")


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


@pytest.mark.parametrize("name, trace", [
    ("critical_path_no_sae.raw", "sae"),
    ("critical_path_no_iso.raw", "iso"),
    ("critical_path_no_wl9.raw", "wl9"),
])
def test_missing_trace_fails(monkeypatch, tmp_path, name, trace):
    with pytest.raises(RawError, match=trace):
        measure(monkeypatch, tmp_path, name)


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
    printed = figures(result.stdout)
    assert printed["access_ns"] == pytest.approx(WORST, abs=1e-3)
    assert printed["stray_edges"] == 0
    assert printed["split_zeros_col7_mv"] == pytest.approx(40.5, abs=0.01)


def test_post_exits_non_zero_without_a_figure(tmp_path):
    place("critical_path_silent_bit.raw", tmp_path, RAW)
    result = run_post("poisebank.post.critical_path", tmp_path)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
