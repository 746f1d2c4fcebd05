import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from casefiles import CASES, ROOT, figures, make_cases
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
    assert model_bench.split_mv(100.0, 1.0, 50.0) == pytest.approx(2000.0, abs=1e-9)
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
    assert model_bench.charge_capacitance(time, current, voltage, 0.1e-9, 1.05e-9) == pytest.approx(40e-15, rel=1e-3, abs=0)


def test_charge_removes_the_steady_current():
    time, current, voltage = ramp_source(steady=20e-6)
    assert model_bench.charge_capacitance(time, current, voltage, 0.1e-9, 1.05e-9) == pytest.approx(40e-15, rel=1e-3, abs=0)


def test_charge_of_a_rising_ramp():
    time, current, voltage = ramp_source(step=+0.3)
    assert model_bench.charge_capacitance(time, current, voltage, 0.1e-9, 1.05e-9) == pytest.approx(40e-15, rel=1e-3, abs=0)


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
    assert model_bench.wire_capacitance(netlist("array_extracted.spice"), net) == pytest.approx(farads, rel=1e-9, abs=0)


def test_wire_capacitance_of_a_schematic_fails():
    with pytest.raises(BenchError, match="not an extracted netlist"):
        model_bench.wire_capacitance(netlist("array_schematic.spice"), "bl15")


def test_wire_capacitance_of_a_garbled_value_fails():
    with pytest.raises(command.CommandError, match="no value"):
        model_bench.wire_capacitance(netlist("array_garbled.spice"), "bl15")


def test_wire_capacitance_without_the_array_fails():
    with pytest.raises(command.CommandError, match="no subcircuit tg8t_array"):
        model_bench.wire_capacitance(netlist("array_extracted.spice").replace("tg8t_array", "other"), "bl15")


def with_dwlb(text, between=5e-15, reversed_pair=False):
    """An extraction with dwlb added: 20 fF to vss, and between to dwl in the order asked for."""
    pair = "dwlb dwl" if reversed_pair else "dwl dwlb"
    return text.replace(".ends tg8t_array", f"Cw8 dwlb vss 20e-15\nCw9 {pair} {between:g}\n.ends tg8t_array")


@pytest.mark.parametrize("reversed_pair", [False, True])
def test_pair_wires_keep_the_coupling_apart(reversed_pair):
    # dwl has 32.8 fF to the rest and dwlb 20 fF, each besides the 5 fF between them
    text = with_dwlb(netlist("array_extracted.spice"), reversed_pair=reversed_pair)
    assert model_bench.pair_wires(text, "dwl", "dwlb") == pytest.approx((32.8e-15, 20e-15, 5e-15), rel=1e-9, abs=0)
    assert model_bench.pair_wires(text, "dwlb", "dwl") == pytest.approx((20e-15, 32.8e-15, 5e-15), rel=1e-9, abs=0)


def test_pair_wires_without_coupling():
    text = netlist("array_extracted.spice").replace(".ends tg8t_array", "Cw8 dwlb vss 20e-15\n.ends tg8t_array")
    assert model_bench.pair_wires(text, "dwl", "dwlb") == pytest.approx((32.8e-15, 20e-15, 0), rel=1e-9, abs=0)


def test_pair_wires_without_the_second_line_fail():
    with pytest.raises(BenchError, match="no capacitor on dwlb"):
        model_bench.pair_wires(netlist("array_extracted.spice"), "dwl", "dwlb")


# The model's log

def test_reads_of_the_model():
    assert model_bench.model_reads(log("log_good.txt"), [0xAAAA, 0x5555]) == pytest.approx([2.162, 2.3], abs=1e-9)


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
    assert model_bench.error_pct(2.0, 2.5) == pytest.approx(20.0, abs=1e-9)
    assert model_bench.error_pct(2.5, 2.0) == pytest.approx(25.0, abs=1e-9)
    with pytest.raises(BenchError):
        model_bench.error_pct(2.0, 0.0)


def test_given_figure_of_an_unknown_corner_fails():
    assert model_bench.given(model_bench.SIGMA_OFFSET_MV, "ss_cold", "offset") == pytest.approx(9.33, abs=1e-9)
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


def test_sense_deck_ties_iso_to_sae():
    lines = model_bench.sense_deck(0.5, 1e9, 0.1e-9, 2e-9, 7e-9, 11e-9)
    assert "xsense bl blb sae sae so sob vdda 0 sense_amp" in lines


def test_column_deck_opens_the_amplifier_and_shuts_every_row():
    lines = model_bench.column_deck(0.6, 1.1e-9)
    array = next(line for line in lines if line.startswith("xarray ")).split()
    # 32 bitlines, 16 wordline pairs, the dummy pair, vddc and vss
    assert len(array) == 1 + 32 + 32 + 2 + 2 + 1
    assert array[-5:] == ["wl_off", "wlb_off", "vdda", "0", "tg8t_array"]
    assert set(array[33:49]) == {"wl_off"} and set(array[49:65]) == {"wlb_off"}
    assert f"xsense bl15 blb15 0 0 so sob vdda 0 sense_amp" in lines


def test_wordline_deck_holds_done_low():
    lines, _, _ = model_bench.wordline_deck(0.2e-9, 0.1e-9)
    assert "xctrl act wr 0 pre_n wlen wen vdda 0 access_ctrl" in lines


def test_wordline_deck_drives_row_15_into_the_drawn_array():
    lines, line, line_b = model_bench.wordline_deck(0.2e-9, 0.1e-9)
    array = next(line for line in lines if line.startswith("xarray ")).split()
    # 32 bitlines at the precharge level, 16 driven pairs, the dummy pair off, vddc and vss
    assert len(array) == 1 + 32 + 32 + 2 + 2 + 1
    assert set(array[1:33]) == {"vdda"}
    assert array[33:65] == [f"wl{row}" for row in range(16)] + [f"wlb{row}" for row in range(16)]
    assert array[-5:] == ["0", "vdda", "vdda", "0", "tg8t_array"]
    assert (line, line_b) == ("wl15", "wlb15")


def test_sequencer_deck_loads_act_and_wr_with_the_timer():
    class Stimulus:
        def flop_levels(self, instance, high):
            return []
    lines = model_bench.sequencer_deck(Stimulus())
    assert "xctrl act wr done pre_n wlen wen vdda 0 access_ctrl" in lines
    assert "xtimer act wlen wr pre_n vdda dsel_n done close_n sae iso vdda 0 sae_timer" in lines


def test_sense_deck_splits_the_bitlines_by_the_model_split(signoff_files):
    split, slope = 0.5, 1e9
    lines = model_bench.sense_deck(split, slope, 0.1e-9, 2e-9, 7e-9, 11e-9)
    source = next(line for line in lines if line.startswith("Vbl "))
    points = [float(word.strip("{}").split("*")[0]) for word in source[source.index("(") + 1:-1].split()]
    times, shares = np.array(points[0::2]), np.array(points[1::2])
    # bl leaves the rail one split over the slope before sae, and is down by the split at sae
    assert times[1] == pytest.approx(2e-9 - split / slope, rel=1e-9, abs=0)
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


# The whole bench, with each deck's run faked by traces of known delays and charge

def ramp_trace(time, start, width, rising=True):
    return edge(time, start * 1e-9, width * 1e-9, rising)


def block_traces(sense_fall=2.21, sense_rise=7.33, q_falls=True, wlen_shift=0.0):
    """Traces of every block deck; the comments give the delays that the bench must find."""
    runs = {}

    # clk at 50% at 0.55 ns, act at 0.90 ns with a 0.2 ns ramp, ra2 last at 0.76 ns: t_seq 0.35 ns, lead 0.14 ns
    time = np.linspace(0, 2.5e-9, 2501)
    runs["sequencer"] = {"time": time, "v(clk)": ramp_trace(time, 0.50, 0.1), "v(act)": ramp_trace(time, 0.80, 0.2),
                         "v(ra0)": ramp_trace(time, 0.64, 0.1), "v(ra1)": ramp_trace(time, 0.66, 0.1),
                         "v(ra2)": ramp_trace(time, 0.71, 0.1), "v(ra3)": ramp_trace(time, 0.65, 0.1)}

    # act at 0.60 ns, wlen at 0.75 ns with a 0.25 ns ramp, WL at 1.00 ns and WLB at 1.07 ns
    time = np.linspace(0, 3.5e-9, 3501)
    runs["wordline"] = {"time": time, "v(act)": ramp_trace(time, 0.55, 0.1),
                        "v(wlen)": ramp_trace(time, 0.625 + wlen_shift, 0.25),
                        "v(wl15)": ramp_trace(time, 0.95, 0.1), "v(wlb15)": ramp_trace(time, 1.01, 0.12, False)}

    # wlen at 0.60 ns, sae at 1.30 ns with a 0.15 ns ramp: 0.70 ns less 0.25 ns of wlen to WL
    time = np.linspace(0, 4e-9, 4001)
    runs["timer"] = {"time": time, "v(act)": ramp_trace(time, 0.2, 0.2), "v(wlen)": ramp_trace(time, 0.55, 0.1),
                     "v(dwl)": ramp_trace(time, 0.8, 0.3), "v(rbl)": VDD - ramp_trace(time, 0.9, 0.5),
                     "v(sae)": ramp_trace(time, 1.225, 0.15)}

    # bl15 moved down by half the supply, 40 fF on it, 3 uA of leakage
    time = np.linspace(0, 1.1e-9, 1101)
    voltage = VDD - 0.6 * np.clip((time - 0.2e-9) / 0.8e-9, 0, 1)
    runs["column"] = {"time": time, "v(bl15)": voltage, "i(vbl)": 3e-6 - 40e-15 * np.gradient(voltage, time)}

    # sae at 2.0 ns and 7.0 ns; Q under 10% at sense_fall + 0.09 ns and over 90% at sense_rise + 0.09 ns
    time = np.linspace(0, 11e-9, 11001)
    sae = ramp_trace(time, 1.925, 0.15) - ramp_trace(time, 4.425, 0.15) + ramp_trace(time, 6.925, 0.15)
    q = VDD + ramp_trace(time, sense_rise, 0.1) - (ramp_trace(time, sense_fall, 0.1) if q_falls else 0)
    runs["sense"] = {"time": time, "v(bl)": VDD - ramp_trace(time, 1.55, 1.0), "v(blb)": np.full_like(time, VDD),
                     "v(sae)": sae, "v(q)": np.minimum(q, VDD)}

    runs["devices"] = {"v(v-sweep)": np.linspace(0, VDD, 5), "v(node)": np.linspace(0, VDD, 5)}
    return runs


# one column's gates on sae and iso: 5.4 um of nMOS and 2.4 um of pMOS on sae, 0.8 um of pMOS on iso
PERIPHERY = """.subckt sense_amp bl blb sae iso so sob vdda vss
XMPI bl iso so vdda sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPIB blb iso sob vdda sg13_lv_pmos w=0.4u l=0.13u ng=1
XMNT tail sae vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends sense_amp
.subckt dout_latch so sob sae q vdda vss
XMsn1 set_n sae mid_set vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMsp1 set_n sae vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
XMrn1 reset_n sae mid_reset vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMrp1 reset_n sae vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends dout_latch"""


@pytest.fixture
def bench_run(tmp_path, monkeypatch):
    """A sign-off run of the model bench in which ngspice, the equations, the critical path and Verilator are faked."""
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    stubs = [f".subckt {cell} a b\n.ends {cell}" for cell in model_bench.sequencer_cells()]
    cells.write_text("\n".join([with_dwlb(netlist("array_extracted.spice")), (CASES / "sizing_half.spice").read_text(),
                                PERIPHERY, *stubs]) + "\n")
    for name, value in (("HEADER", header), ("NETLIST", cells), ("DIR", tmp_path), ("VDD", VDD), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    state = {"runs": block_traces(), "decks": {}, "parameters": None, "reads": [2.20, 2.30]}

    def run(place, name, text, minutes=10):
        state["decks"][name] = text
        if name in state["runs"]:
            traces = state["runs"][name]
            (place / f"{name}.raw").write_bytes(make_cases.binary_raw(name, "Transient Analysis", traces))
        return ""

    def equations(traces, vdd):
        assert "v(node)" in traces and vdd == VDD
        return 0.21, 50e-6, 0.98, 70e-6

    def run_model(place, parameters):
        state["parameters"] = dict(parameters)
        return state["reads"]

    monkeypatch.setattr(command, "run", run)
    monkeypatch.setattr(model_bench.node_current, "equations", equations)
    monkeypatch.setattr(model_bench.critical_path, "measure", lambda: {"resolved_cells": 256, "access_ns": 2.5})
    monkeypatch.setattr(model_bench, "run_model", run_model)
    return state


def printed(capsys):
    captured = capsys.readouterr()
    return figures(captured.out), captured.err


def pwl(text, name):
    """Time in ns and share of the supply, alternating, of the points of the PWL source Vname in a deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
    words = line[line.index("(") + 1:line.rindex(")")].split()
    return [value for time, level in zip(words[0::2], words[1::2])
            for value in (1e9 * float(time), float(level.strip("{}").split("*")[0]))]


BENCH_FIGURES = {
    "t_seq_ns": 0.35, "t_wordline_ns": 0.40, "t_wordline_b_ns": 0.47, "t_act_to_wlen_ns": 0.15, "t_wlen_to_wl_ns": 0.25,
    "t_sae_ns": 0.45, "i_read_ua": 50.0,
    "c_bl_wire_ff": 17.0, "c_bl_ff": 40.0, "sigma_offset_mv": 9.50, "split_mv": 562.5, "t_sense_fall_ns": 0.30,
    "t_sense_rise_ns": 0.42, "t_sense_ns": 0.42, "read_snm_mv": 128.2, "write_margin_mv": 586.6, "leakage_ua": 0.457,
    "access_ns_1": 2.2, "access_ns_2": 2.3, "transistor_resolved_cells": 256, "transistor_access_ns": 2.5,
    "access_ns": 2.3, "access_error_pct": 8.0,
}


@pytest.mark.parametrize("reads", [[2.20, 2.30], [2.30, 2.20]])
def test_bench_prints_every_parameter(bench_run, capsys, reads):
    bench_run["reads"] = reads
    assert model_bench.main() == 0
    found, _ = printed(capsys)
    assert found.keys() == BENCH_FIGURES.keys()
    assert found == pytest.approx(BENCH_FIGURES | {"access_ns_1": reads[0], "access_ns_2": reads[1]}, rel=2e-6, abs=0)
    for name in model_bench.PARAMETERS:
        assert bench_run["parameters"][name] == pytest.approx(BENCH_FIGURES[name], rel=2e-6, abs=0), name
    assert set(bench_run["decks"]) == {"sequencer", "wordline", "timer", "devices", "column", "sense", "critical_path"}


def test_bench_takes_the_slower_polarity_of_the_amplifier(bench_run, capsys):
    # Q under 10% 0.50 ns after sae and over 90% 0.35 ns after it
    bench_run["runs"] = block_traces(sense_fall=2.41, sense_rise=7.26)
    assert model_bench.main() == 0
    found, _ = printed(capsys)
    assert found["t_sense_fall_ns"] == pytest.approx(0.50, abs=1e-6)
    assert found["t_sense_rise_ns"] == pytest.approx(0.35, abs=1e-6)
    assert found["t_sense_ns"] == pytest.approx(0.50, abs=1e-6)


def test_bench_passes_edges_and_lead_between_decks(bench_run, capsys):
    assert model_bench.main() == 0
    decks = bench_run["decks"]
    # act's 0.16 ns from 10 to 90% is a 0.2 ns ramp from LAUNCH, and the address leads act by 0.14 ns
    assert pwl(decks["wordline"], "act")[2:6] == pytest.approx([0.5, 0, 0.7, 1], abs=1e-6)
    for bit in range(4):
        assert pwl(decks["wordline"], f"ra{bit}")[2:6] == pytest.approx([0.36, 0, 0.46, 1], abs=1e-6)
    # wlen's 0.2 ns is a 0.25 ns ramp, and act and pre_n take act's ramp 0.3 ns ahead of it
    assert pwl(decks["timer"], "wlen")[2:6] == pytest.approx([0.5, 0, 0.75, 1], abs=1e-6)
    for name in ("act", "pre_n"):
        assert pwl(decks["timer"], name)[2:6] == pytest.approx([0.2, 0, 0.4, 1], abs=1e-6)
    # the dummy pair carries the extracted 32.8 fF and 20 fF, and the 5 fF between the two
    timer = decks["timer"].splitlines()
    for line in ("XCwire_dwl dwl 0 cparasitic c=32.8f", "XCwire_dwlb dwlb 0 cparasitic c=20f",
                 "XCpair_dwl dwl dwlb cparasitic c=5f"):
        assert line in timer, line
    # sae's 0.12 ns is a 0.15 ns ramp centred on 2 ns; bl leaves the rail one t_sae before sae
    # at 50 uA over 40 fF, a slope of 1.0417 vdd a ns, and is down by 562.5 mV at sae
    assert pwl(decks["sense"], "sae")[2:6] == pytest.approx([1.925, 0, 2.075, 1], abs=1e-6)
    bitline = pwl(decks["sense"], "bl")
    assert bitline[2:6] == pytest.approx([1.55, 1, 2.3, 1 - 0.75 / 1.2 / 0.8], abs=1e-6)
    times, shares = bitline[0::2], bitline[1::2]
    assert VDD * (1 - np.interp(2.0, times, shares)) == pytest.approx(0.5625, abs=1e-5)


def test_bench_with_an_amplifier_that_never_flips_fails(bench_run, capsys):
    bench_run["runs"] = block_traces(q_falls=False)
    assert model_bench.main() == 1
    found, error = printed(capsys)
    assert "no falling crossing" in error and error.startswith("model: ")
    assert "access_error_pct" not in found and "t_sense_ns" not in found


def test_bench_with_a_short_block_run_fails(bench_run, capsys):
    runs = bench_run["runs"]
    keep = runs["timer"]["time"] <= 3e-9
    runs["timer"] = {name: values[keep] for name, values in runs["timer"].items()}
    assert model_bench.main() == 1
    found, error = printed(capsys)
    assert "timer.sp stopped at 3.000 ns of 4.000 ns" in error
    assert "access_error_pct" not in found


def test_bench_with_a_trace_missing_fails(bench_run, capsys):
    del bench_run["runs"]["wordline"]["v(wlen)"]
    assert model_bench.main() == 1
    _, error = printed(capsys)
    assert "has no trace v(wlen)" in error


def test_timer_deck_holds_the_read_path_and_sixteen_columns(bench_run):
    assert model_bench.main() == 0
    lines = bench_run["decks"]["timer"].splitlines()
    for line in ("xtimer act wlen wr pre_n rbl dsel_n done close_n sae iso vdda 0 sae_timer", "xdwl dsel_n dwl dwlb vdda 0 wl_driver",
                 "xreplica rbl dwl dwlb pre_n vdda vdda 0 replica_column", "Vwr wr 0 0"):
        assert line in lines, line
    assert sum(line.endswith(" vdda 0 dwl dwlb vdda 0 tg8t_cell") for line in lines) == 18
    loads = {(words[2], words[5]): words[6] for words in (line.split() for line in lines if "_load" in line)}
    assert loads == {("sae", "sg13_lv_nmos"): "w=48u", ("iso", "sg13_lv_pmos"): "w=12.8u"}


@pytest.mark.parametrize("shift, act_to_wlen, wlen_to_wl, t_sae", [(0.05, 0.20, 0.20, 0.50), (-0.05, 0.10, 0.30, 0.40)])
def test_bench_splits_act_to_wordline_at_wlen(bench_run, capsys, shift, act_to_wlen, wlen_to_wl, t_sae):
    # wlen moved in the wordline deck alone: act to WL stays 0.40 ns, and WL to sae takes up the change
    bench_run["runs"] = block_traces(wlen_shift=shift)
    assert model_bench.main() == 0
    found, _ = printed(capsys)
    assert found["t_wordline_ns"] == pytest.approx(0.40, abs=1e-6)
    assert found["t_act_to_wlen_ns"] == pytest.approx(act_to_wlen, abs=1e-6)
    assert found["t_wlen_to_wl_ns"] == pytest.approx(wlen_to_wl, abs=1e-6)
    assert found["t_sae_ns"] == pytest.approx(t_sae, abs=1e-6)
    assert bench_run["parameters"]["t_sae_ns"] == pytest.approx(t_sae, abs=1e-6)


def test_bench_without_the_amplifier_in_the_netlist_fails(bench_run, capsys):
    cells = Path(command.setting("NETLIST"))
    cells.write_text(cells.read_text().replace(".subckt sense_amp", ".subckt other_amp"))
    assert model_bench.main() == 1
    found, error = printed(capsys)
    assert "no subcircuit sense_amp" in error
    assert "access_error_pct" not in found and "t_sae_ns" not in found
