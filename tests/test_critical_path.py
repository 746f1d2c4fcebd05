import numpy as np
import pytest

from casefiles import figures, make_cases, measured, place, run_post
from poisebank import read_cycle, schedule
from poisebank.access import MeasureError, NoEdge
from poisebank.post import critical_path
from poisebank.post.common import BenchError
from poisebank.raw import RawError
from poisebank.read_cycle import net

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
    with pytest.raises(BenchError, match=r"write of row 15 at edge 2.*v\(q4\)"):
        measure(monkeypatch, tmp_path, "critical_path_q_moves_late.raw")


def test_q_that_moves_in_the_write_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match=r"write of row 15 at edge 2.*v\(q4\)"):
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
    # iso is down to 90% 10 ps after sae starts to fall, and sae's slowest fall (in the read of row 1)
    # reaches 10% 135 ps in
    assert printed["iso_after_sae_ps"] == pytest.approx(-125.0, abs=0.01)
    assert printed["close_ps"] == pytest.approx(720.0, abs=0.01)
    assert printed["input_share"] == pytest.approx(1.0, abs=1e-6)
    assert printed["q_held_cycles"] == 2


def test_post_exits_non_zero_without_a_figure(tmp_path):
    place("critical_path_silent_bit.raw", tmp_path, RAW)
    result = run_post("poisebank.post.critical_path", tmp_path)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout


# How each read closes, on the critical-path macro of make_cases with its read path retimed. Its reads
# are those of rows 0, 15, 1, 15, 14 and 13, numbered 1 to 6, around the write of row 15 at edge 2.
# In each read iso rises from 0.98 ns (90% at 1.07 ns) and falls from 10.6 ns over 0.1 ns, here
# later by iso_late, and sae falls from 10.6 ns over 0.12 ns in read 1, 0.15 ns in read 3 and 0.1 ns
# in the others, so iso_after_sae is iso_late + 10 ps - 0.9 of sae's ramp. WL and WLB of the row read
# close from 1.7 ns over 0.1 ns (10% and 90% at 1.79 ns), here later by wl_late and wlb_late, so
# close_ps is 720 ps and the later of the two. Bitlines 0, 7 and 15 fall by depths volts and the
# others by 0.3 V and more. Each (column, volts, ns) of dips takes the input that must stay high
# down to volts for 0.2 ns from ns into the read.

ACCESSES = schedule.critical_path()
READS = [entry for entry in ACCESSES if not entry.write]
WRITE = next(entry for entry in ACCESSES if entry.write)
ISO_FALL = schedule.PERIOD / 2 + 0.6e-9

READ_CASES = [
    {"iso_late": 0.30, "wl_late": 0.10, "wlb_late": 0.02, "depths": (0.16, 0.21, 0.18),
     "dips": [(3, 1.00, 5), (4, 0.95, 6)]},
    {"iso_late": 0.20, "wl_late": 0.00, "wlb_late": 0.12, "depths": (0.25, 0.14, 0.20),
     "dips": [(9, 0.90, 19.7)]},
    {"iso_late": 0.05, "wl_late": 0.05, "wlb_late": 0.00, "depths": (0.12, 0.13, 0.29),
     "dips": [(12, 0.87, 5), (2, 1.10, 7)]},
    {"iso_late": 0.40, "wl_late": 0.14, "wlb_late": 0.03, "depths": (0.22, 0.24, 0.11),
     "dips": [(0, 1.00, 0.2)]},
    {"iso_late": 0.25, "wl_late": 0.01, "wlb_late": 0.08, "depths": (0.10, 0.19, 0.15),
     "dips": [(7, 0.925, 5)]},
    {"iso_late": 0.35, "wl_late": 0.00, "wlb_late": 0.00, "depths": (0.17, 0.09, 0.23),
     "dips": [(15, 0.98, 5), (1, 1.05, 9)]},
]

# the inputs' share of the bitline split in columns 0, 7 and 15, in reads 2 and 4 (row 15), 5 (row 14)
# and 6 (row 13); 1 in the other reads
SHARES = {2: (0.62, 0.48, 0.55), 4: (0.58, 0.51, 0.57), 5: (0.66, 0.45, 0.61), 6: (0.49, 0.64, 0.47)}
INPUT_SHARES = {"input_share_alt_col0": 0.58, "input_share_alt_col7": 0.48, "input_share_alt_col15": 0.55,
                "input_share_ones_col0": 0.66, "input_share_ones_col7": 0.45, "input_share_ones_col15": 0.61,
                "input_share_zeros_col0": 0.49, "input_share_zeros_col7": 0.64, "input_share_zeros_col15": 0.47,
                "input_share": 0.45}

# in the write, sob9 dips to 1.02 V 3 ns in and so3 to 1.06 V 6 ns in
WRITE_DIPS = [("sob9", 1.02, 3), ("so3", 1.06, 6)]


def retime(run, name, old, new=None, level=None):
    """Change the one move of name that starts at old, to start at new or to end at level."""
    changes = run.changes[name]
    found = [index for index, (time, _, _) in enumerate(changes) if abs(time - old) < 1e-15]
    assert len(found) == 1, f"{name} has {len(found)} moves at {old}"
    time, was, ramp = changes[found[0]]
    changes[found[0]] = (old if new is None else new, was if level is None else level, ramp)


def closing_run(cases=READ_CASES, shares=SHARES, edit=None):
    """The critical-path macro with the reads set by cases and shares, as a raw file's traces."""
    vdd, core = make_cases.VDD, make_cases.core

    def split(read, column):
        if column in critical_path.SPLIT_COLUMNS:
            return cases[read]["depths"][critical_path.SPLIT_COLUMNS.index(column)]
        return make_cases.critical_split(read, column)

    run = make_cases.macro_run(ACCESSES, schedule.critical_path_preset(), full_path=True, split=split,
                               sae_ramp=lambda read: make_cases.CRITICAL_SAE_RAMPS.get(read, 0.1e-9),
                               q_delay=make_cases.critical_delay(1))
    reads, _ = read_cycle.expected(ACCESSES, schedule.critical_path_preset())
    for number, ((entry, word), case) in enumerate(zip(reads, cases), start=1):
        launch = schedule.edge_time(entry.edge)
        release = launch + ISO_FALL
        retime(run, core("iso"), release, release + case["iso_late"] * 1e-9)
        close = launch + make_cases.READ_DONE
        retime(run, core(f"wl{entry.row}"), close, close + case["wl_late"] * 1e-9)
        retime(run, core(f"wlb{entry.row}"), close, close + case["wlb_late"] * 1e-9)
        for column, volts, moment in case["dips"]:
            high = "so" if word >> column & 1 else "sob"
            run.pulse(core(f"{high}{column}"), launch + moment * 1e-9, launch + (moment + 0.2) * 1e-9, volts)
        for column, share in zip(critical_path.SPLIT_COLUMNS, shares.get(number, ())):
            side = "sob" if word >> column & 1 else "so"
            depth = split(number - 1, column)
            fall = make_cases.RESOLVE - make_cases.SPLIT_START
            retime(run, core(f"{side}{column}"), launch + make_cases.SPLIT_START,
                   level=vdd - share * depth * fall / make_cases.SPLIT_RAMP)
    launch = schedule.edge_time(WRITE.edge)
    for name, volts, moment in WRITE_DIPS:
        run.pulse(core(name), launch + moment * 1e-9, launch + (moment + 0.2) * 1e-9, volts)
    if edit:
        edit(run)
    return run.traces()


def closing_figures(monkeypatch, folder, traces):
    make_cases.macro_case(folder, RAW, "critical path with its reads' closes retimed", traces)
    return measured(critical_path, monkeypatch, folder, None, RAW)


def numbered(name, values):
    return {f"{name}_{number}": value for number, value in enumerate(values, start=1)}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_close_of_every_read(monkeypatch, tmp_path, order):
    cases, shares = READ_CASES, SHARES
    if order == "reversed":
        cases, shares = READ_CASES[::-1], {**SHARES, 2: SHARES[4], 4: SHARES[2]}
    found = closing_figures(monkeypatch, tmp_path, closing_run(cases, shares))

    if order == "forward":
        expected = {**numbered("iso_after_sae_ps", [202, 120, -75, 320, 170, 270]), "iso_after_sae_ps": -75,
                    **numbered("close_ps", [820, 840, 770, 860, 800, 720]), "close_ps": 860,
                    **numbered("read_min_bitline_mv", [990, 950, 910, 960, 1010, 970]), "read_min_bitline_mv": 910,
                    **numbered("read_high_min_mv", [950, 900, 870, 1000, 925, 980]), "read_high_min_mv": 870}
    else:
        expected = {**numbered("iso_after_sae_ps", [252, 170, 275, -30, 120, 220]), "iso_after_sae_ps": -30,
                    **numbered("close_ps", [720, 800, 860, 770, 840, 820]), "close_ps": 860,
                    **numbered("read_min_bitline_mv", [970, 1010, 960, 910, 950, 990]), "read_min_bitline_mv": 910,
                    **numbered("read_high_min_mv", [980, 925, 1000, 870, 900, 950]), "read_high_min_mv": 870}
    expected |= {"write_min_input_mv_1": 1020, "write_min_input_mv": 1020, "q_held_cycles": 2, **INPUT_SHARES}
    assert {name: found[name] for name in expected} == pytest.approx(expected, abs=0.01)
    assert "iso_after_sae_ps_7" not in found and "write_min_input_mv_2" not in found
    # the stages and the edges are those of the plain run
    assert found["access_ns"] == pytest.approx(WORST, abs=1e-3)
    assert found["stray_edges"] == 0
    assert found["precharge_overlap_ps"] == pytest.approx(0.0, abs=1e-6)


def test_q_that_moves_in_the_read_of_the_same_word_fails(monkeypatch, tmp_path):
    launch = schedule.edge_time(READS[2].edge)

    def edit(run):
        run.move("v(q4)", launch + 5e-9, 0.7 * make_cases.VDD, 0.1e-9)
        run.move("v(q4)", launch + 5.5e-9, make_cases.VDD, 0.1e-9)

    with pytest.raises(BenchError, match=r"read of row 1 at edge 3.*v\(q4\)"):
        closing_figures(monkeypatch, tmp_path, closing_run(edit=edit))


def test_iso_that_stays_closed_into_the_next_read_fails(monkeypatch, tmp_path):
    release = schedule.edge_time(READS[2].edge) + ISO_FALL + READ_CASES[2]["iso_late"] * 1e-9

    def edit(run):
        retime(run, make_cases.core("iso"), release, schedule.edge_time(READS[3].edge) + 0.2e-9)

    with pytest.raises(BenchError, match=r"iso in the read of row 1 at edge 3"):
        closing_figures(monkeypatch, tmp_path, closing_run(edit=edit))


@pytest.mark.parametrize("name", ["v(xdut.xcore.so9)", "v(xdut.xcore.sob12)", "v(xdut.xcore.wlb13)"])
def test_read_cycle_trace_missing_fails(monkeypatch, tmp_path, name):
    traces = closing_run()
    del traces[name]
    with pytest.raises(RawError, match=name.replace("(", r"\(").replace(")", r"\)")):
        closing_figures(monkeypatch, tmp_path, traces)


def test_every_amplifier_input_is_saved():
    saved = critical_path.saved_nets()
    assert all(net(f"{line}{column}") in saved for line in ("so", "sob") for column in range(16))


# Lowest input of two writes, at edges 1 and 3, apart from a deeper dip in the idle cycle between them

WRITES = [schedule.Access(1, True, 4, 0x1234), schedule.Access(3, True, 9, 0x4321)]
WRITE_TIME = np.round(np.arange(0, 1001) * 0.1e-9, 15)


def write_inputs(first, second):
    traces = {"time": WRITE_TIME, **{name: np.full_like(WRITE_TIME, 1.2) for name in critical_path.INPUTS}}
    for name, volts, moment in ((net("so2"), first, 35.0), (net("sob11"), second, 75.0), (net("so6"), 0.5, 55.0)):
        traces[name] = np.interp(WRITE_TIME, np.array([moment, moment + 0.1, moment + 0.3, moment + 0.4]) * 1e-9,
                                 [1.2, volts, volts, 1.2])
    return traces


@pytest.mark.parametrize("first, second", [(1.02, 0.98), (0.98, 1.02)])
def test_lowest_input_of_each_write(first, second):
    found = critical_path.write_figures(write_inputs(first, second), WRITES)
    assert found == pytest.approx({"write_min_input_mv_1": first * 1e3, "write_min_input_mv_2": second * 1e3,
                                   "write_min_input_mv": 980.0}, abs=1e-6)


def test_write_input_missing_fails():
    traces = write_inputs(1.02, 0.98)
    del traces[net("sob15")]
    with pytest.raises(BenchError, match=r"sob15"):
        critical_path.write_figures(traces, WRITES)


def test_run_without_a_write_fails():
    with pytest.raises(BenchError, match="write_min_input_mv"):
        critical_path.write_figures(write_inputs(1.02, 0.98), [])
