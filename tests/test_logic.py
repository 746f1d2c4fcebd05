import re
import stat

import pytest

from casefiles import CASES, ROOT
from poisebank import logic
from poisebank.logic import BENCHES, LogicError

LOGS = CASES / "logic"


def read(kind, name):
    return logic.figures(BENCHES[kind], (LOGS / name).read_text())


# bench output

def test_bench_that_passes():
    values, notes = read("bench", "bench_pass.log")
    assert values == {"q_delay_ns": pytest.approx(2.274, abs=1e-9), "checked_bits": 2304, "failures": 0}
    assert notes == []


def test_failures_are_read_as_failures():
    values, notes = read("bench", "bench_failures.log")
    assert values["failures"] == 48
    assert values["checked_bits"] == 2304
    assert len(notes) == 4 and notes[2].startswith("mismatch: second release, word of edge 2")


@pytest.mark.parametrize("name, message", [
    ("bench_no_failures_line.log", "did not print failures"),
    ("bench_garbled_count.log", "garbled"),
    ("bench_negative_count.log", "garbled"),
    ("bench_twice.log", "printed twice"),
    ("bench_no_end.log", "ended early"),
    ("bench_after_end.log", "after the end"),
    ("bench_watchdog.log", "cycle limit"),
    ("bench_unparsed.log", "unparsed line"),
])
def test_bench_output_that_must_fail(name, message):
    with pytest.raises(LogicError, match=message):
        read("bench", name)


def test_empty_output_fails():
    with pytest.raises(LogicError, match="ended early"):
        logic.figures(BENCHES["bench"], "")


def test_reset_figures_are_not_taken_for_the_bench():
    with pytest.raises(LogicError, match="does not have"):
        read("bench", "reset_pass.log")


# reset test output

def test_reset_that_passes():
    values, _ = read("reset", "reset_pass.log")
    assert values == {"q_delay_ns": pytest.approx(2.274, abs=1e-9), "checked_samples": 680, "unknown_outputs": 0}


def test_unknown_outputs_are_counted():
    values, notes = read("reset", "reset_unknown_q.log")
    assert values == {"checked_samples": 680, "unknown_outputs": 3}
    assert notes[2] == "unknown: ra[2] at 70.000 ns"


@pytest.mark.parametrize("name, message", [
    ("reset_no_samples.log", "checked no sample"),
    ("reset_garbled.log", "garbled"),
    ("reset_no_summary.log", "did not print unknown_outputs"),
])
def test_reset_output_that_must_fail(name, message):
    with pytest.raises(LogicError, match=message):
        read("reset", name)


def bench_output(failures="0", bits="2304", extra=()):
    return "\n".join([*extra, "q_delay_ns = 2.2740", f"checked_bits = {bits}", f"failures = {failures}",
                      "end of logic_bench", "- tb/logic_bench.sv:185: Verilog $finish"]) + "\n"


@pytest.mark.parametrize("failures, bits", [("0", "512"), ("1", "512"), ("0", "511"), ("2", "2305")])
def test_bench_counts_are_read_exactly(failures, bits):
    values, _ = logic.figures(BENCHES["bench"], bench_output(failures, bits))
    assert values["failures"] == int(failures)
    assert values["checked_bits"] == int(bits)


@pytest.mark.parametrize("failures", ["1.0", "0x1", "+1", "1 bits", ""])
def test_bench_count_that_is_not_a_whole_number_fails(failures):
    with pytest.raises(LogicError, match="garbled"):
        logic.figures(BENCHES["bench"], bench_output(failures))


@pytest.mark.parametrize("samples, unknown", [(1, 0), (680, 1)])
def test_reset_counts_near_their_limits(samples, unknown):
    output = f"checked_samples = {samples}\nunknown_outputs = {unknown}\nend of logic_reset\n"
    values, _ = logic.figures(BENCHES["reset"], output)
    assert values == {"checked_samples": samples, "unknown_outputs": unknown}


def fake_simulator(monkeypatch, output):
    def simulate(bench, folder, parameters):
        simulate.parameters = parameters
        return output
    monkeypatch.setattr(logic, "verilator_run", simulate)
    monkeypatch.setattr(logic, "icarus_run", simulate)
    return simulate


def test_bench_prints_its_notes_and_counts(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    note = "mismatch: checkerboard read of word 3 at 629.900 ns, expected 5555, got 5554"
    simulate = fake_simulator(monkeypatch, bench_output("1", "2304", [note]))
    assert logic.main(["bench", "t_sense_ns=0.5"]) == 0
    assert capsys.readouterr().out.splitlines() == [note, "q_delay_ns = 2.274", "checked_bits = 2304", "failures = 1"]
    assert simulate.parameters == {"t_sense_ns": 0.5}


def test_bench_with_garbled_output_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_simulator(monkeypatch, bench_output("4x8"))
    assert logic.main(["bench"]) == 1
    captured = capsys.readouterr()
    assert "garbled" in captured.err and "=" not in captured.out


# command line and tools

def test_overrides_in_model_order():
    assert logic.overrides(["t_sense_ns=0.5", "t_seq_ns=1e-1"]) == {"t_seq_ns": 0.1, "t_sense_ns": 0.5}


@pytest.mark.parametrize("argument", ["t_seq=0.4", "t_seq_ns", "t_seq_ns=fast", "nokit=1"])
def test_bad_override_fails(argument):
    with pytest.raises(LogicError):
        logic.overrides([argument])


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert "=" not in captured.out


def test_old_simulator_fails(monkeypatch, tmp_path):
    fake = tmp_path / "verilator"
    fake.write_text("#!/bin/sh\necho 'Verilator 5.032 2025-01-01 rev (Debian 5.032-1+b2)'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="older than 5.46"):
        logic.checked_tool("verilator")


def test_unknown_bench_is_refused(capsys):
    assert logic.main(["march"]) == 2


# the benches' copies of the model's parameters

def declared(path):
    pattern = re.compile(r"parameter real (\w+)\s*=\s*([-+0-9.eE]+)")
    return {name: float(value) for name, value in pattern.findall(path.read_text())}


def test_bench_defaults_equal_the_model():
    model = declared(ROOT / "model" / "poisebank_model.sv")
    assert tuple(model) == logic.PARAMETERS
    assert declared(ROOT / "tb" / "model_parameters.svh") == model


# the reset test itself under Icarus, about a second each

def test_reset_test_runs_clean(tmp_path):
    values, _ = logic.run("reset", tmp_path)
    assert values == {"q_delay_ns": pytest.approx(2.274, abs=1e-9), "checked_samples": 680, "unknown_outputs": 0}


def test_reset_test_sees_parameters(tmp_path):
    values, _ = logic.run("reset", tmp_path, {"t_sense_ns": 0.5, "t_seq_ns": 0.2})
    assert values["q_delay_ns"] == pytest.approx(2.104, abs=1e-9)


def test_reset_test_sees_an_unknown_q(tmp_path):
    # a split of 15.8 mV against 38.4 mV, so every read drives Q unknown
    values, notes = logic.run("reset", tmp_path, {"i_read_ua": 1.0})
    assert values["unknown_outputs"] == 16
    assert all(note.startswith("unknown: q[") for note in notes)
