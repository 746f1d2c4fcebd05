import shutil

import numpy as np
import pytest

from casefiles import StretchMacro, case, figures, make_cases, stretched
from poisebank import checkerboard, command, raw, schedule, stretches
from poisebank.post.common import resolved_cells
from poisebank.access import MeasureError
from poisebank.raw import RawError

VDD = 1.2
ALL_READS = schedule.checkerboard_expected()


def traces_of(name):
    return raw.read(case(name))


def stretch(first, end):
    return stretches.stretch(schedule.checkerboard(), checkerboard.expected_words(), first, end)


def wrong(name):
    return stretches.wrong_bits(traces_of(name), ALL_READS, VDD)


# the stretches

def test_stretches_run_every_access_once_in_order():
    accesses = schedule.checkerboard()
    ran = []
    for first, end in checkerboard.STRETCHES:
        chosen, _ = stretch(first, end)
        ran += [(entry.write, entry.row, entry.data) for entry in chosen]
    assert ran == [(entry.write, entry.row, entry.data) for entry in accesses]


def test_each_boundary_falls_between_accesses_of_one_kind():
    accesses = schedule.checkerboard()
    for first, _ in checkerboard.STRETCHES[1:]:
        assert accesses[first - 1].write == accesses[first].write


def test_first_stretch_starts_on_the_third_edge_and_the_others_on_the_first():
    first, _ = stretch(*checkerboard.STRETCHES[0])
    assert first[0].edge == schedule.FIRST_ACCESS
    for start, end in checkerboard.STRETCHES[1:]:
        chosen, _ = stretch(start, end)
        assert [entry.edge for entry in chosen] == list(range(end - start))


def test_reads_expect_the_checkerboard_then_its_inverse():
    _, reads = stretch(8, 24)
    assert [(entry.row, word) for entry, word in reads] == [(row, schedule.checkerboard_word(row)) for row in range(8)]
    _, reads = stretch(56, 64)
    assert [(entry.row, word) for entry, word in reads] == \
        [(row, schedule.checkerboard_word(row, inverse=True)) for row in range(8, 16)]
    _, reads = stretch(0, 8)
    assert reads == []


# judging the reads, on the behavioural runs of tests/cases

@pytest.mark.parametrize("name", ["checkerboard_right.raw", "checkerboard_slow_q.raw"])
def test_every_bit_right(name):
    assert wrong(name) == set()


def test_one_wrong_bit():
    assert wrong("checkerboard_wrong_bit.raw") == {(6, 11)}


def test_bit_between_the_rails_is_wrong():
    assert wrong("checkerboard_mid_rail.raw") == {(9, 2)}


def test_q_settled_just_before_the_sample_is_right():
    assert wrong("checkerboard_q_before_sample.raw") == set()


def test_q_settling_just_after_the_sample_is_wrong():
    assert len(wrong("checkerboard_q_after_sample.raw")) == 256


def test_q_after_the_next_edge_is_wrong():
    # each sample then sees the word before, and neighbouring rows hold opposite words
    assert len(wrong("checkerboard_late_q.raw")) == 256


def test_run_that_writes_nothing():
    assert len(wrong("checkerboard_no_writes.raw")) == 256


def test_reads_of_a_run_that_stops_early_fail():
    with pytest.raises(MeasureError, match="outside the trace"):
        wrong("checkerboard_stops_early.raw")


def test_missing_q_fails():
    with pytest.raises(KeyError, match=r"v\(q7\)"):
        wrong("checkerboard_no_q7.raw")


def test_cut_short_raw_fails():
    with pytest.raises(RawError):
        traces_of("checkerboard_cut_short.raw")


# the state carried from one stretch to the next

def test_cells_after_the_first_writes_hold_the_checkerboard():
    traces = traces_of("checkerboard_right.raw")
    after_writes = schedule.edge_time(schedule.FIRST_ACCESS + 16) - 0.5e-9
    bits = stretches.stored(traces, stretches.cell_pairs(), after_writes, VDD, "cells")
    assert stretches.words(bits) == {row: schedule.checkerboard_word(row) for row in range(16)}


def test_cells_at_the_end_hold_the_inverse():
    traces = traces_of("checkerboard_right.raw")
    end = schedule.stop_time(schedule.checkerboard()) - 0.5e-9
    bits = stretches.stored(traces, stretches.cell_pairs(), end, VDD, "cells")
    assert stretches.words(bits) == {row: schedule.checkerboard_word(row, inverse=True) for row in range(16)}


def test_cells_before_the_first_write_hold_the_preset():
    traces = traces_of("checkerboard_right.raw")
    bits = stretches.stored(traces, stretches.cell_pairs(), 1e-9, VDD, "cells")
    assert stretches.words(bits) == {row: schedule.checkerboard_word(row, inverse=True) for row in range(16)}


def test_a_cell_between_the_rails_is_not_carried():
    traces = traces_of("checkerboard_unresolved.raw")
    with pytest.raises(stretches.BenchError, match=r"\(4, 9\)"):
        stretches.stored(traces, stretches.cell_pairs(), 1e-9, VDD, "cells")


def test_unresolved_cell_is_counted():
    traces = traces_of("checkerboard_unresolved.raw")
    assert resolved_cells(traces, 1e-9, VDD, stretches.ARRAY) == 255
    assert resolved_cells(traces_of("checkerboard_right.raw"), 1e-9, VDD, stretches.ARRAY) == 256


def test_cells_counted_outside_the_run_fail():
    # a moment past the last point must not be read as the last point's levels
    traces = traces_of("checkerboard_right.raw")
    with pytest.raises(MeasureError, match="outside the trace"):
        resolved_cells(traces, traces["time"][-1] + 1e-9, VDD, stretches.ARRAY)


def pairs_run(levels):
    """Traces of (high, low) pairs holding levels in volts, flat over 10 ns."""
    traces = {"time": np.array([0.0, 10e-9])}
    pairs = {}
    for key, (high, low) in levels.items():
        pairs[key] = (f"v(h{key})", f"v(l{key})")
        traces[f"v(h{key})"] = np.full(2, high)
        traces[f"v(l{key})"] = np.full(2, low)
    return traces, pairs


def test_stored_reads_each_pair_the_right_way_round():
    traces, pairs = pairs_run({"a": (1.2, 0.0), "b": (0.0, 1.2), "c": (1.15, 0.03)})
    assert stretches.stored(traces, pairs, 5e-9, VDD, "flops") == {"a": 1, "b": 0, "c": 1}


def test_stored_refuses_a_pair_at_half_swing():
    traces, pairs = pairs_run({"a": (1.2, 0.0), "b": (0.9, 0.3)})
    with pytest.raises(stretches.BenchError, match="flops between the rails at 5.000 ns: b"):
        stretches.stored(traces, pairs, 5e-9, VDD, "flops")


def test_stored_split_just_inside_and_outside_90_percent():
    traces, pairs = pairs_run({"a": (0.91 * VDD, 0.0), "b": (0.0, 0.91 * VDD)})
    assert stretches.stored(traces, pairs, 5e-9, VDD, "cells") == {"a": 1, "b": 0}
    traces, pairs = pairs_run({"a": (0.91 * VDD, 0.0), "b": (0.0, 0.89 * VDD)})
    with pytest.raises(stretches.BenchError, match="cells between the rails at 5.000 ns: b$"):
        stretches.stored(traces, pairs, 5e-9, VDD, "cells")


def test_cells_are_carried_in_their_own_row_and_column():
    # the power run holds words that are not symmetric about the diagonal
    traces = traces_of("power_right.raw")
    rows = schedule.power_preset()
    for entry in schedule.power():
        if entry.write:
            rows[entry.row] = entry.data
    end = schedule.stop_time(schedule.power()) - 0.5e-9
    assert stretches.words(stretches.stored(traces, stretches.cell_pairs(), end, VDD, "cells")) == rows


def test_flop_pairs_name_the_slave_loop():
    pairs = stretches.flop_pairs([("x45", "wr", "clk")])
    assert pairs == {"wr": ("v(xdut.xseq.x45.net5)", "v(xdut.xseq.x45.net2)")}


# the deck and its reruns

@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    return tmp_path


def test_deck_takes_the_run_and_the_setting(signoff_run):
    text = stretches.deck("poisebank checkerboard", "checkerboard_2", signoff_run / "stim_2.sp", stretches.SETTINGS[3])
    lines = text.splitlines()
    assert lines[0] == "poisebank checkerboard, checkerboard_2"
    assert lines[1:4] == [f".include {signoff_run / 'header.spice'}", f".include {signoff_run / 'netlist.spice'}",
                          f".include {stretches.ROOT / 'spice' / 'poisebank.spice'}"]
    assert f".include {signoff_run / 'stim_2.sp'}" in lines
    assert ".options method=gear reltol=1e-3 chgtol=1e-15 klu" in lines
    assert ".tran 20p {tstop} 0 2n" in lines
    assert "write checkerboard_2.raw" in lines
    assert not [line for line in lines if "../spice/" in line or line.startswith(".param vdd=")]
    assert sum(line.startswith(".options") for line in lines) == 1


def test_rerun_on_the_sparse_solver(signoff_run):
    text = stretches.deck("poisebank checkerboard", "checkerboard_0_rerun2", signoff_run / "stim.sp", stretches.SETTINGS[2])
    assert ".options method=gear reltol=1e-3" in text.splitlines()
    assert "klu" not in text


def test_rerun_with_a_smaller_step(signoff_run):
    text = stretches.deck("poisebank checkerboard", "checkerboard_0_rerun1", signoff_run / "stim.sp", stretches.SETTINGS[1])
    assert ".tran 20p {tstop} 0 1n" in text.splitlines()


def fake_runs(monkeypatch, outcomes):
    """command.run that fails or copies a right run, one outcome a call: 'stop', 'error' or 'done'."""
    calls = []

    def run(place, name, text, minutes=10):
        outcome = outcomes[len(calls)]
        calls.append(name)
        if outcome == "stop":
            raise command.CommandError(f"{name}.sp: ngspice failed (Timestep too small); see {name}.log")
        if outcome == "error":
            raise command.CommandError(f"{name}.sp: ngspice failed (exit code 1); see {name}.log")
        shutil.copyfile(case("checkerboard_right.raw"), place / f"{name}.raw")
        return ""

    monkeypatch.setattr(command, "run", run)
    return calls


def test_stretch_that_stops_is_rerun(monkeypatch, signoff_run, capsys):
    calls = fake_runs(monkeypatch, ["stop", "stop", "done"])
    traces, reruns = stretches.run_stretch(signoff_run, 3, ["* stimulus"], ["v(q0)"], 100e-9)
    assert reruns == 2
    assert calls == ["checkerboard_3", "checkerboard_3_rerun1", "checkerboard_3_rerun2"]
    assert "v(q0)" in traces
    assert "see checkerboard_3_rerun1.log" in capsys.readouterr().err


def test_stretch_that_stops_at_every_setting_fails(monkeypatch, signoff_run):
    fake_runs(monkeypatch, ["stop"] * len(stretches.SETTINGS))
    with pytest.raises(stretches.BenchError, match=f"any of the {len(stretches.SETTINGS)} settings"):
        stretches.run_stretch(signoff_run, 0, ["* stimulus"], ["v(q0)"], 100e-9)


def test_other_failures_are_not_rerun(monkeypatch, signoff_run):
    calls = fake_runs(monkeypatch, ["error", "done"])
    with pytest.raises(command.CommandError, match="exit code 1"):
        stretches.run_stretch(signoff_run, 0, ["* stimulus"], ["v(q0)"], 100e-9)
    assert calls == ["checkerboard_0"]


def test_stretch_that_ends_early_fails(monkeypatch, signoff_run):
    fake_runs(monkeypatch, ["done"])
    stop = schedule.stop_time(schedule.checkerboard())
    with pytest.raises(MeasureError, match="does not cover"):
        stretches.run_stretch(signoff_run, 0, ["* stimulus"], ["v(q0)"], stop + 5e-9)


# whole runs on a behavioural macro

def run_bench(monkeypatch, folder, capsys, changes=None, **faults):
    """checkerboard.main() on the behavioural macro; (exit code, printed figures, stderr, macro).

    The macro holds the read path of every row and column, and changes(stretch, run), where given,
    may alter the run of each stretch that finishes.
    """
    plain, finished = make_cases.macro_run, []

    def with_read_path(*arguments, **options):
        run = plain(*arguments, full_path=True, **options)
        if changes:
            changes(len(finished), run)
        finished.append(run)
        return run

    monkeypatch.setattr(make_cases, "macro_run", with_read_path)
    macro = stretched(monkeypatch, folder, StretchMacro(**faults))
    code = checkerboard.main()
    printed = capsys.readouterr()
    return code, figures(printed.out), printed.err, macro


def test_whole_run_reads_every_bit(monkeypatch, tmp_path, capsys):
    code, found, _, macro = run_bench(monkeypatch, tmp_path, capsys)
    assert code == 0
    assert found == {"resolved_cells": 256, "bits_ok": 256, "bit_errors": 0, "reruns": 0, "stray_edges": 0,
                     "precharge_overlap_ps": 0}
    assert macro.runs == [f"checkerboard_{index}" for index in range(5)]


@pytest.mark.parametrize("faults, bits_ok", [
    ({(2, 12, 5)}, 255),
    ({(1, 3, 0), (1, 3, 15)}, 254),
    ({(4, 8, 1), (4, 15, 1), (1, 0, 7)}, 253),
    # the same cell wrong in the checkerboard and in its inverse is one bit
    ({(1, 3, 0), (3, 3, 0)}, 255),
])
def test_whole_run_with_wrong_bits(monkeypatch, tmp_path, capsys, faults, bits_ok):
    code, found, _, _ = run_bench(monkeypatch, tmp_path, capsys, wrong=faults)
    assert code == 0
    assert found == {"resolved_cells": 256, "bits_ok": bits_ok, "bit_errors": 256 - bits_ok, "reruns": 0,
                     "stray_edges": 0, "precharge_overlap_ps": 0}


def test_whole_run_counts_reruns(monkeypatch, tmp_path, capsys):
    stops = {"checkerboard_1", "checkerboard_3", "checkerboard_3_rerun1"}
    code, found, _, macro = run_bench(monkeypatch, tmp_path, capsys, stops=stops)
    assert code == 0
    assert found == {"resolved_cells": 256, "bits_ok": 256, "bit_errors": 0, "reruns": 3, "stray_edges": 0,
                     "precharge_overlap_ps": 0}
    assert macro.runs == ["checkerboard_0", "checkerboard_1", "checkerboard_1_rerun1", "checkerboard_2",
                          "checkerboard_3", "checkerboard_3_rerun1", "checkerboard_3_rerun2", "checkerboard_4"]


def stray_wordline_and_wlen(stretch, run):
    """WL0 at the supply 5 ns into the read of row 9 in the third stretch, while precharge is on, and a
    second wlen 3 ns into the read of row 10 in the fifth; WL0 is over 10% for 580 ps."""
    if stretch == 2:
        rise = schedule.edge_time(1) + 5e-9
        run.pulse("v(xdut.xcore.wl0)", rise, rise + 0.5e-9, 1.2)
    if stretch == 4:
        rise = schedule.edge_time(2) + 3e-9
        run.pulse("v(xdut.xcore.wlen)", rise, rise + 0.5e-9, 1.2)


def test_whole_run_counts_stray_edges_and_precharge_overlap(monkeypatch, tmp_path, capsys):
    code, found, error, _ = run_bench(monkeypatch, tmp_path, capsys, changes=stray_wordline_and_wlen)
    assert code == 0
    assert found["stray_edges"] == 2
    assert found["precharge_overlap_ps"] == pytest.approx(580.0, abs=1.0)
    assert found["bits_ok"] == 256
    assert "stray edge in stretch 3: v(xdut.xcore.wl0) rises 1 times in the read of row 9 at edge 1" in error
    assert "stray edge in stretch 5: v(xdut.xcore.wlen) rises 2 times in the read of row 10 at edge 2" in error


def test_stray_edges_are_read_from_the_rerun_that_finished(monkeypatch, tmp_path, capsys):
    # the third stretch stops once, so its edges come from checkerboard_2_rerun1
    code, found, _, macro = run_bench(monkeypatch, tmp_path, capsys, changes=stray_wordline_and_wlen,
                                      stops={"checkerboard_2"})
    assert code == 0
    assert "checkerboard_2_rerun1" in macro.runs
    assert found["stray_edges"] == 2 and found["reruns"] == 1


def test_whole_run_without_sae_fails(monkeypatch, tmp_path, capsys):
    def drop_sae(stretch, run):
        if stretch == 1:
            del run.start["v(xdut.xcore.sae)"], run.changes["v(xdut.xcore.sae)"]

    code, found, error, _ = run_bench(monkeypatch, tmp_path, capsys, changes=drop_sae)
    assert code == 1 and found == {}
    assert "no trace v(xdut.xcore.sae)" in error


def test_whole_run_with_a_cell_unresolved_at_a_stretch_start_fails(monkeypatch, tmp_path, capsys):
    # row 3 is written in the first stretch, so the cell is resolved when the state is carried
    code, found, error, _ = run_bench(monkeypatch, tmp_path, capsys, unresolved={0: {(3, 5)}})
    assert code == 1 and found == {}
    assert "only 255 of 256 cells are resolved" in error


def test_whole_run_with_a_cell_unresolved_at_a_later_stretch_fails(monkeypatch, tmp_path, capsys):
    code, found, error, _ = run_bench(monkeypatch, tmp_path, capsys, unresolved={3: {(9, 2)}})
    assert code == 1 and found == {}
    assert "only 255 of 256 cells are resolved" in error


def test_whole_run_with_a_cell_left_unresolved_fails(monkeypatch, tmp_path, capsys):
    # the last stretch writes nothing, so the cell is still between the rails at its end
    code, found, error, _ = run_bench(monkeypatch, tmp_path, capsys, unresolved={4: {(2, 7)}})
    assert code == 1 and found == {}
    assert "cells between the rails" in error and "(2, 7)" in error


def flops_after(accesses, flop_high):
    """Q nets of the sequencer flops that are high after accesses, as the behavioural macro sets them."""
    high = set(flop_high) | {"release_first", "run"}
    for entry in accesses:
        taken = {"wr": entry.write, **{f"ra{i}": entry.row >> i & 1 for i in range(4)}}
        if entry.write:
            taken |= {f"wd{i}": entry.data >> i & 1 for i in range(16)}
        high = (high - set(taken)) | {net for net, bit in taken.items() if bit}
    return high


def test_each_stretch_starts_from_the_state_the_one_before_left(monkeypatch, tmp_path, capsys):
    _, _, _, macro = run_bench(monkeypatch, tmp_path, capsys)
    accesses = schedule.checkerboard()
    expected = checkerboard.expected_words()
    rows = {row: schedule.checkerboard_word(row, inverse=True) for row in range(16)}
    latch = schedule.checkerboard_word(0) ^ 0xFFFF
    ring = schedule.checkerboard_word(0, inverse=True)
    flop_high = set()
    assert len(macro.started) == len(checkerboard.STRETCHES)
    for index, ((first, end), start) in enumerate(zip(checkerboard.STRETCHES, macro.started)):
        assert start["rows"] == rows, f"stretch {index + 1}"
        assert start["latch"] == latch, f"stretch {index + 1}"
        assert start["flop_high"] == flop_high, f"stretch {index + 1}"
        if index:
            assert start["reset"] == [(0, 1)]
            assert start["ring"] == {site: ring >> column & 1 for site, column in macro.ring_sites()}
        else:
            assert start["reset"] is None and start["ring"] == ring
        for number in range(first, end):
            entry = accesses[number]
            if entry.write:
                rows[entry.row] = entry.data
            else:
                latch = expected[number]
        flop_high = flops_after(accesses[first:end], flop_high)
    assert rows == {row: schedule.checkerboard_word(row, inverse=True) for row in range(16)}
