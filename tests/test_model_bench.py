import os
import subprocess
import sys

import numpy as np
import pytest

from casefiles import ROOT
from poisebank import command, model_bench
from poisebank.model_bench import BenchError

VDD = 1.2
MODEL_CASES = ROOT / "tests" / "cases" / "model"
PATTERN = 0x5555


def log(name):
    return (MODEL_CASES / name).read_text()


def netlist(name):
    return (MODEL_CASES / name).read_text()


def edge(time, start, width, rising=True):
    share = np.clip((time - start) / width, 0, 1)
    return VDD * (share if rising else 1 - share)


# Delays and edges

TIME = np.linspace(0, 4e-9, 4001)


def test_delay_from_rise_to_fall():
    start = edge(TIME, 1.0e-9, 0.1e-9)
    end = edge(TIME, 1.3e-9, 0.2e-9, rising=False)
    # start at 50% at 1.05 ns, end at 50% at 1.4 ns
    assert model_bench.delay(TIME, start, end, VDD, +1, -1) == pytest.approx(0.35e-9, abs=1e-13)


def test_delay_refuses_a_swapped_edge():
    start = edge(TIME, 1.0e-9, 0.1e-9)
    end = edge(TIME, 1.3e-9, 0.2e-9, rising=False)
    with pytest.raises(BenchError, match="no rising crossing"):
        model_bench.delay(TIME, start, end, VDD, +1, +1)


def test_delay_takes_the_end_after_the_start():
    # the end trace pulses before the start and again after it; only the later rise counts
    start = edge(TIME, 2.0e-9, 0.1e-9)
    end = np.minimum(edge(TIME, 0.5e-9, 0.1e-9), edge(TIME, 1.0e-9, 0.1e-9, rising=False)) + edge(TIME, 2.5e-9, 0.1e-9)
    assert model_bench.delay(TIME, start, end, VDD, +1, +1) == pytest.approx(0.5e-9, abs=1e-13)


def test_delay_to_a_level_other_than_half():
    start = edge(TIME, 1.0e-9, 0.1e-9)
    end = edge(TIME, 2.0e-9, 1.0e-9)
    # 90% of a 1 ns ramp from 2 ns is 2.9 ns, against the start at 1.05 ns
    assert model_bench.delay(TIME, start, end, VDD, +1, +1, end_level=0.9) == pytest.approx(1.85e-9, abs=1e-13)


def test_delay_after_skips_the_first_launch():
    start = np.maximum(edge(TIME, 0.5e-9, 0.1e-9) * (TIME < 1e-9), edge(TIME, 2.0e-9, 0.1e-9))
    end = edge(TIME, 2.4e-9, 0.1e-9, rising=False)
    assert model_bench.delay(TIME, start, end, VDD, +1, -1, after=1.5e-9) == pytest.approx(0.4e-9, abs=1e-13)


def test_transition_is_ten_to_ninety():
    assert model_bench.transition(TIME, edge(TIME, 1e-9, 0.5e-9), VDD, +1) == pytest.approx(0.4e-9, abs=1e-13)
    assert model_bench.transition(TIME, edge(TIME, 1e-9, 0.25e-9, False), VDD, -1) == pytest.approx(0.2e-9, abs=1e-13)


def test_transition_of_a_flat_trace_fails():
    with pytest.raises(BenchError):
        model_bench.transition(TIME, np.full_like(TIME, VDD), VDD, +1)


# Split and capacitance

def test_split_is_current_times_time_over_capacitance():
    assert model_bench.split_mv(100.0, 1.0, 50.0) == pytest.approx(2000.0)
    assert model_bench.split_mv(61.2, 0.4568, 40.91) == pytest.approx(683.4, abs=0.1)


@pytest.mark.parametrize("current, delay_ns, capacitance", [(60.0, -0.1, 40.0), (60.0, 0.5, 0.0), (0.0, 0.5, 40.0)])
def test_split_needs_positive_terms(current, delay_ns, capacitance):
    with pytest.raises(BenchError):
        model_bench.split_mv(current, delay_ns, capacitance)


def ramp_source(capacitance=40e-15, steady=1e-6, step=-0.6):
    time = np.linspace(0, 1.1e-9, 1101)
    voltage = VDD + step * np.clip((time - 0.2e-9) / 0.8e-9, 0, 1)
    # ngspice's branch current runs into the + terminal, so a falling node returns its charge into the source
    current = steady - capacitance * np.gradient(voltage, time)
    return time, current, voltage


def test_charge_gives_the_capacitance():
    time, current, voltage = ramp_source()
    assert model_bench.charge_capacitance(time, current, voltage, 0.1e-9, 1.05e-9) == pytest.approx(40e-15, rel=1e-3)


def test_charge_removes_the_steady_current():
    time, current, voltage = ramp_source(steady=20e-6)
    assert model_bench.charge_capacitance(time, current, voltage, 0.1e-9, 1.05e-9) == pytest.approx(40e-15, rel=1e-3)


def test_charge_of_a_rising_ramp():
    time, current, voltage = ramp_source(step=+0.3)
    assert model_bench.charge_capacitance(time, current, voltage, 0.1e-9, 1.05e-9) == pytest.approx(40e-15, rel=1e-3)


def test_charge_with_the_current_reversed_fails():
    time, current, voltage = ramp_source(steady=0)
    with pytest.raises(BenchError, match="not a capacitance"):
        model_bench.charge_capacitance(time, -current, voltage, 0.1e-9, 1.05e-9)


def test_charge_outside_the_run_fails():
    time, current, voltage = ramp_source()
    with pytest.raises(BenchError, match="outside"):
        model_bench.charge_capacitance(time, current, voltage, 0.1e-9, 2e-9)


def test_charge_without_a_step_fails():
    time, current, voltage = ramp_source(step=0.0)
    with pytest.raises(BenchError, match="too little"):
        model_bench.charge_capacitance(time, current, voltage, 0.1e-9, 1.05e-9)


@pytest.mark.parametrize("net, farads", [("bl15", 17e-15), ("blb15", 9.2e-15), ("bl14", 4e-15), ("dwl", 32.8e-15)])
def test_wire_capacitance_of_each_net(net, farads):
    assert model_bench.wire_capacitance(netlist("array_extracted.spice"), net) == pytest.approx(farads, rel=1e-9)


def test_wire_capacitance_of_a_schematic_fails():
    with pytest.raises(BenchError, match="not an extracted netlist"):
        model_bench.wire_capacitance(netlist("array_schematic.spice"), "bl15")


def test_wire_capacitance_of_a_garbled_value_fails():
    with pytest.raises(command.CommandError, match="no value"):
        model_bench.wire_capacitance(netlist("array_garbled.spice"), "bl15")


def test_wire_capacitance_without_the_array_fails():
    with pytest.raises(command.CommandError, match="no subcircuit tg8t_array"):
        model_bench.wire_capacitance(netlist("array_extracted.spice").replace("tg8t_array", "other"), "bl15")


# The model's log

def test_reads_of_the_model():
    assert model_bench.model_reads(log("log_good.txt"), [0xAAAA, 0x5555]) == pytest.approx([2.162, 2.3])


def test_reads_in_the_wrong_order_fail():
    with pytest.raises(BenchError, match="gave aaaa where 5555"):
        model_bench.model_reads(log("log_good.txt"), [0x5555, 0xAAAA])


@pytest.mark.parametrize("name, message", [
    ("log_unknown.txt", "unknown"),
    ("log_wrong_word.txt", "gave 5554"),
    ("log_x_word.txt", "gave xxxx"),
    ("log_one_read.txt", "1 reads where 2"),
    ("log_no_change.txt", "moved 0 times"),
    ("log_two_moves.txt", "moved 2 times"),
    ("log_garbled.txt", "1 reads where 2"),
    ("log_empty.txt", "0 reads where 2"),
])
def test_bad_model_logs_fail(name, message):
    with pytest.raises(BenchError, match=message):
        model_bench.model_reads(log(name), [0xAAAA, 0x5555])


def test_error_is_against_the_transistors():
    assert model_bench.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert model_bench.error_pct(2.5, 2.0) == pytest.approx(25.0)
    with pytest.raises(BenchError):
        model_bench.error_pct(2.0, 0.0)


def test_given_figure_of_an_unknown_corner_fails():
    assert model_bench.given(model_bench.SIGMA_OFFSET_MV, "ss_cold", "offset") == pytest.approx(6.42)
    with pytest.raises(BenchError, match="nokit_corner"):
        model_bench.given(model_bench.SIGMA_OFFSET_MV, "nokit_corner", "offset")


# Decks

@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    cells.write_text(netlist("array_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return header, cells


def test_critical_path_deck_takes_the_run_netlist(signoff_files):
    header, cells = signoff_files
    text = model_bench.critical_path_deck()
    lines = text.splitlines()
    assert lines[1:4] == [f".include {header}", f".include {cells}", f".include {ROOT / 'spice' / 'poisebank.spice'}"]
    assert "../spice/" not in text
    assert not any(line.lower().startswith(".param vdd") for line in lines)
    assert f".include {ROOT / 'benches' / 'critical_path_stim.sp'}" in lines
    assert "write critical_path.raw" in text and ".tran" in text


def test_sense_deck_splits_the_bitlines_by_the_model_split(signoff_files):
    split, slope = 0.5, 1e9
    lines = model_bench.sense_deck(split, slope, 0.1e-9, 2e-9, 7e-9, 11e-9)
    source = next(line for line in lines if line.startswith("Vbl "))
    points = [float(word.strip("{}").split("*")[0]) for word in source[source.index("(") + 1:-1].split()]
    times, shares = np.array(points[0::2]), np.array(points[1::2])
    # bl leaves the rail one split over the slope before sae, and is down by the split at sae
    assert times[1] == pytest.approx(2e-9 - split / slope)
    assert np.interp(2e-9, times, shares) == pytest.approx(1 - split, abs=1e-9)


# The model itself, under Verilator

PARAMETERS = {"t_seq_ns": 0.4, "t_wordline_ns": 0.9, "t_sae_ns": 0.5, "t_sense_ns": 0.45, "i_read_ua": 60.0,
              "c_bl_ff": 40.0, "sigma_offset_mv": 6.5, "read_snm_mv": 128.2, "write_margin_mv": 586.6, "leakage_ua": 0.457}


def test_model_access_is_the_sum_of_its_stages(tmp_path):
    assert model_bench.run_model(tmp_path, PARAMETERS) == pytest.approx([2.25, 2.25], abs=1e-3)


def test_model_flags_a_split_under_six_sigma(tmp_path):
    # 60 uA for 0.5 ns on 40 fF is 750 mV, so 130 mV of sigma leaves it under six
    with pytest.raises(BenchError, match="unknown"):
        model_bench.run_model(tmp_path, PARAMETERS | {"sigma_offset_mv": 130.0})


def test_model_without_a_parameter_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "PARAMETERS", (*model_bench.PARAMETERS, "nokit_ns"))
    with pytest.raises(BenchError, match="nokit_ns"):
        model_bench.run_model(tmp_path, PARAMETERS | {"nokit_ns": 1.0})


def test_bench_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "poisebank.model_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "access_error_pct" not in done.stdout
