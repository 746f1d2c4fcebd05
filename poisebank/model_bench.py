"""Command bench of the real-number model: block simulations set its parameters, and the critical path checks it."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from poisebank import command, deck as spice_deck, node_current, raw, schedule
from poisebank.access import MeasureError, crossings
from poisebank.post import critical_path
from poisebank.skew import column_loads

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "build" / "seq" / "poisebank_seq.spice"
MODEL = ROOT / "model" / "poisebank_model.sv"
SEQUENCER_RTL = ROOT / "rtl" / "poisebank_seq.sv"
ROW = schedule.CRITICAL_ROW
COLUMN = 15

# stimulus
SOURCE_OHMS = 200
EDGE = 100e-12
LAUNCH = 0.5e-9
# act and pre_n rise this long before wlen in the timer deck, so precharge is off before dwl rises
TIMER_ACT_LEAD = 0.3e-9
COLUMNS = 16

# The amplifier's offset sigma is a statistic over mismatch samples, which one run of this bench
# cannot give. It is the sample sigma of offset_mv that the sense bench printed over its 100 samples
# a corner in `signoff sim signoff/poisebank.toml sense --samples 100` at the five corners, on the
# circuit of revision cb272bf (schematic), a constant here; the clean-clone run of revision a3a9fbb
# gave the same samples. That staircase ran at the common mode and with the sae edge of each
# sample's column read.
SIGMA_OFFSET_MV = {"tt": 9.50, "ss_cold": 9.33, "sf_cold": 9.61, "fs_hot": 9.37, "ff_hot": 9.30}

# Reported as given, from "Cell sizing", Margins of the chosen cell: read SNM at 85 C, the lower
# temperature end at every corner, and write margin, both mean - 3 sigma of 200 samples
# (signoff sim ... --samples 200). Leakage is the extracted array at ff_hot, the standby corner of
# the specification, from signoff run signoff/tg8t_array.toml, at every corner.
READ_SNM_MV = {"tt": 128.2, "ss_cold": 158.5, "sf_cold": 140.8, "fs_hot": 111.0, "ff_hot": 89.4}
WRITE_MARGIN_MV = {"tt": 586.6, "ss_cold": 558.1, "sf_cold": 573.5, "fs_hot": 732.9, "ff_hot": 759.0}
LEAKAGE_UA = 0.457

PARAMETERS = ("t_seq_ns", "t_wordline_ns", "t_sae_ns", "t_sense_ns", "i_read_ua", "c_bl_ff", "sigma_offset_mv",
              "read_snm_mv", "write_margin_mv", "leakage_ua")


class BenchError(MeasureError):
    """A block simulation or a model run that gave nothing to measure."""


# Measurements

def first_crossing(time, trace, level, direction, after=-np.inf):
    found = crossings(time, trace, level, direction)
    found = found[found > after]
    if len(found) == 0:
        edge = "rising" if direction > 0 else "falling"
        raise BenchError(f"no {edge} crossing of {level:.4g} V after {after * 1e9:.3f} ns")
    return float(found[0])


def delay(time, start, end, vdd, start_direction, end_direction, after=-np.inf, end_level=0.5):
    """From start's first 50% crossing after `after` to end's first crossing of end_level * vdd after that."""
    launch = first_crossing(time, start, 0.5 * vdd, start_direction, after)
    return first_crossing(time, end, end_level * vdd, end_direction, launch) - launch


def transition(time, trace, vdd, direction, after=-np.inf):
    """10 to 90% time of trace's first edge in direction after `after`."""
    first, last = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
    begin = first_crossing(time, trace, first * vdd, direction, after)
    return first_crossing(time, trace, last * vdd, direction, begin) - begin


def split_mv(i_read_ua, t_sae_ns, c_bl_ff):
    """Bitline split at sae, I_READ * t_sae / C_BL; uA times ns over fF is volts."""
    if c_bl_ff <= 0 or t_sae_ns <= 0 or i_read_ua <= 0:
        raise BenchError(f"no split from I_READ {i_read_ua:g} uA, t_sae {t_sae_ns:g} ns and C_BL {c_bl_ff:g} fF")
    return 1e3 * i_read_ua * t_sae_ns / c_bl_ff


def charge_capacitance(time, current, voltage, start, end):
    """Charge through a source over [start, end] over the voltage step there, less its steady current at start.

    current is ngspice's branch current of the source, positive into its + terminal, so a node that
    falls with the source gives its charge back into it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not (time[0] <= start < end <= time[-1]):
        raise BenchError("the charge window lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    flow = np.interp(points, time, current)
    charge = np.trapezoid(flow - flow[0], points)
    step = float(np.interp(end, time, voltage) - np.interp(start, time, voltage))
    if abs(step) < 1e-3:
        raise BenchError(f"the source moved by {step * 1e3:.3f} mV, too little to weigh a charge")
    capacitance = -charge / step
    if not capacitance > 0:
        raise BenchError(f"the charge gives {capacitance * 1e15:.2f} fF, not a capacitance")
    return capacitance


def wire_capacitance(netlist, net, subcircuit="tg8t_array"):
    """Sum of the capacitors of a subcircuit with one terminal on net, in farads."""
    found = [farads for first, second, farads in command.capacitors(netlist, subcircuit) if net in (first, second)]
    if not found:
        raise BenchError(f"{subcircuit} holds no capacitor on {net}, so it is not an extracted netlist")
    return sum(found)


def pair_wires(netlist, net, other, subcircuit="tg8t_array"):
    """Capacitance of net and of other to everything else, and between the two, in farads."""
    found = command.capacitors(netlist, subcircuit)
    between = sum(farads for first, second, farads in found if {first, second} == {net, other})
    own = wire_capacitance(netlist, net, subcircuit) - between
    others = wire_capacitance(netlist, other, subcircuit) - between
    return own, others, between


READ_LINE = re.compile(r"^model read (\d+): access_ns (-?\d+\.\d+) moves (\d+) q ([0-9a-fA-FxXzZ]+) unknown ([01])\s*$", re.M)


def model_reads(text, expected):
    """Access times of the model's reads in the bench's log, each checked against its expected word."""
    reads = READ_LINE.findall(text)
    if len(reads) != len(expected):
        raise BenchError(f"the model bench reported {len(reads)} reads where {len(expected)} were expected")
    times = []
    for (number, access, moves, word, unknown), want in zip(reads, expected):
        if unknown != "0":
            raise BenchError(f"model read {number} flagged its word unknown")
        if moves != "1":
            raise BenchError(f"Q moved {moves} times in model read {number}, where it must move once")
        if not re.fullmatch(r"[0-9a-fA-F]+", word) or int(word, 16) != want:
            raise BenchError(f"model read {number} gave {word} where {want:04x} was written")
        value = float(access)
        if not 0 < value < schedule.PERIOD * 1e9 / 2:
            raise BenchError(f"model read {number} took {value:g} ns, outside the high phase")
        times.append(value)
    return times


def error_pct(model, transistor):
    if transistor <= 0:
        raise BenchError(f"a transistor access time of {transistor:g} ns")
    return 100.0 * abs(model - transistor) / transistor


def given(table, corner, what):
    if corner not in table:
        raise BenchError(f"no {what} is recorded for corner {corner}")
    return table[corner]


# Decks

def deck(title, lines, stop, saved, raw_name, step=10e-12, maximum=50e-12, includes=(), options=""):
    text = [title, f".include {command.header()}", f".include {command.setting('NETLIST')}",
            *(f".include {path}" for path in includes), f".options method=gear reltol=1e-4 {options}".rstrip(), *lines,
            ".save " + " ".join(saved), f".tran {step:.6g} {stop:.6g} 0 {maximum:.6g}", ".control",
            "set num_threads=1", "run", f"write {raw_name} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(text) + "\n"


def driven(name, points, level="{vdd}"):
    """A PWL source of (time, share of level) through the source resistor."""
    body = " ".join(f"{time:.6g} {{{share:.6g}*{level.strip('{}')}}}" for time, share in points)
    return [f"V{name} {name}_source 0 pwl({body})", f"Rsource_{name} {name}_source {name} {SOURCE_OHMS}"]


def ramp(start, width, rising=True, stop=None):
    low, high = (0, 1) if rising else (1, 0)
    points = [(0, low), (start, low), (start + width, high)]
    return points + ([(stop, high)] if stop else [])


def simulate(place, name, text, saved, stop):
    command.run(place, name, text)
    traces = raw.read(place / f"{name}.raw", ["time", *saved])
    if traces["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}.sp stopped at {traces['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return traces


def sequencer_cells():
    used = {line.split()[-1] for line in SEQUENCER.read_text().splitlines() if line.lower().startswith("x")}
    return sorted(used)


def check_sequencer(netlist):
    if not SEQUENCER.is_file():
        raise BenchError(f"{SEQUENCER} is missing; run make seq first")
    missing = [cell for cell in sequencer_cells() if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist)]
    if missing:
        raise BenchError(f"the bench's cell list lacks the sequencer's {', '.join(missing)}")


def sequencer_deck(stimulus):
    """The synthesised sequencer from a preset running state, one read of row 15 launched at LAUNCH."""
    ports = ["clk", "rst_n", "ce", "we", *(f"a{bit}" for bit in range(4)), *(f"d{bit}" for bit in range(16)),
             "act", "wr", *(f"ra{bit}" for bit in range(4)), *(f"wd{bit}" for bit in range(16))]
    lines = ["Vlogic vdd 0 {vdd_logic}", "Vdda vdda 0 {vdd}", ""]
    lines += driven("clk", ramp(LAUNCH, EDGE, stop=LAUNCH + 4e-9), "{vdd_logic}")
    lines += ["XCwire_clk clk 0 cparasitic c=10f"]
    for name, level in [("rst_n", 1), ("ce", 1), ("we", 0), *((f"a{bit}", ROW >> bit & 1) for bit in range(4)),
                        *((f"d{bit}", 0) for bit in range(16))]:
        lines += driven(name, [(0, level), (LAUNCH + 4e-9, level)], "{vdd_logic}")
    lines += ["xseq " + " ".join(ports) + " vdd 0 poisebank_seq", "",
              "* the core's inputs and the wires to them, as in poisebank.spice, the replica bitline held high",
              "xctrl act wr done pre_n wlen wen vdda 0 access_ctrl",
              "xtimer act wlen wr pre_n vdda dsel_n done close_n sae iso vdda 0 sae_timer",
              "xdecoder ra0 ra1 ra2 ra3 0 close_n " + " ".join(f"sel_n{row}" for row in range(16)) + " vdda 0 row_decoder",
              "XCwire_act act 0 cparasitic c=8f", "XCwire_wr wr 0 cparasitic c=8f"]
    lines += [f"XCwire_ra{bit} ra{bit} 0 cparasitic c=6f" for bit in range(4)]
    lines += [f"XCwire_wd{bit} wd{bit} 0 cparasitic c=12f" for bit in range(16)]
    lines += ["", "* running, with row 0 registered"] + stimulus.flop_levels("xseq", {"release_first", "run"})
    return lines


def wordline_deck(act_width, address_lead):
    """access_ctrl, row_decoder and 16 wl_drivers into the drawn array, row 15 selected as in wl_skew.sp."""
    lines = ["Vdda vdda 0 {vdd}", "Vwr wr 0 0"]
    lines += driven("act", ramp(LAUNCH, act_width, stop=LAUNCH + 4e-9))
    for bit in range(4):
        lines += driven(f"ra{bit}", ramp(LAUNCH - address_lead, EDGE, bool(ROW >> bit & 1), LAUNCH + 4e-9))
    lines += ["* the read-done input held low, as it is until sae",
              "xctrl act wr 0 pre_n wlen wen vdda 0 access_ctrl",
              "xdecoder ra0 ra1 ra2 ra3 wlen vdda " + " ".join(f"sel_n{row}" for row in range(16)) + " vdda 0 row_decoder"]
    lines += [f"xwl{row} sel_n{row} wl{row} wlb{row} vdda 0 wl_driver" for row in range(16)]

    lines += ["", "* control loads, as in decoder_path.sp",
              "XMpre_load vdda pre_n vdda vdda sg13_lv_pmos w=25.5u l=0.13u ng=1 ad=8.67p as=8.67p pd=51.68u ps=51.68u",
              "XCwire_pre_n pre_n 0 cparasitic c=40f",
              "XMwen_load 0 wen 0 0 sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u",
              "XCwire_wen wen 0 cparasitic c=40f", "XCwire_wlen wlen 0 cparasitic c=6f",
              "XMwlen_load_n 0 wlen 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u",
              "XMwlen_load_p vdda wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u"]

    # the array's pins are the whole line in its capacitance-only extraction
    lines += ["", "* the drawn array, its cells preset by leakage_ic.sp, bitlines at the precharge level, dummy row off",
              "xarray " + " ".join(["vdda"] * 32 + [f"wl{row}" for row in range(16)] + [f"wlb{row}" for row in range(16)]
                                   + ["0", "vdda", "vdda", "0"]) + " tg8t_array"]
    return lines, f"wl{ROW}", f"wlb{ROW}"


def timer_deck(act_width, wlen_width, wires, loads):
    """sae_timer with the dummy row's wl_driver and 18 cells, the replica column, and 16 columns' gates on sae and iso.

    wires holds the farads of the extracted dwl and dwlb to the rest of the array, and between the two.
    """
    dwl, dwlb, between = wires
    start = LAUNCH - TIMER_ACT_LEAD
    lines = ["Vdda vdda 0 {vdd}", "Vwr wr 0 0"]
    lines += driven("act", ramp(start, act_width, stop=LAUNCH + 4e-9))
    lines += driven("pre_n", ramp(start, act_width, stop=LAUNCH + 4e-9))
    lines += driven("wlen", ramp(LAUNCH, wlen_width, stop=LAUNCH + 4e-9))
    lines += ["xtimer act wlen wr pre_n rbl dsel_n done close_n sae iso vdda 0 sae_timer", "xdwl dsel_n dwl dwlb vdda 0 wl_driver",
              "xreplica rbl dwl dwlb pre_n vdda vdda 0 replica_column",
              f"XCwire_dwl dwl 0 cparasitic c={dwl * 1e15:.4g}f", f"XCwire_dwlb dwlb 0 cparasitic c={dwlb * 1e15:.4g}f",
              f"XCpair_dwl dwl dwlb cparasitic c={between * 1e15:.4g}f",
              "XCwire_sae sae 0 cparasitic c=14f", "XCwire_iso iso 0 cparasitic c=14f", *loads]
    for site in range(18):
        lines += [f"xdd{site} vdda 0 dwl dwlb vdda 0 tg8t_cell", f".ic v(xdd{site}.q)={{vdd}} v(xdd{site}.qb)=0"]
    return lines


def column_deck(ramp_volts, stop):
    """Bitline bl15 of the extracted array and its column's periphery, moved by a source for its charge."""
    ports = [*(f"bl{column}" for column in range(16)), *(f"blb{column}" for column in range(16)),
             *(["wl_off"] * 16), *(["wlb_off"] * 16), "wl_off", "wlb_off", "vdda", "0"]
    ports = ["vdda" if port.startswith("bl") and port not in (f"bl{COLUMN}", f"blb{COLUMN}") else port for port in ports]
    return [
        "Vdda vdda 0 {vdd}", "Vwl wl_off 0 0", "Vwlb wlb_off 0 {vdd}",
        f"Vbl bl{COLUMN} 0 pwl(0 {{vdd}} 0.2n {{vdd}} 1n {{vdd-{ramp_volts:.6g}}} {stop:.6g} {{vdd-{ramp_volts:.6g}}})",
        f"Vblb blb{COLUMN} 0 {{vdd}}",
        "xarray " + " ".join(ports) + " tg8t_array",
        "* precharge and write driver off, the amplifier's inputs open",
        f"xpre bl{COLUMN} blb{COLUMN} vdda vdda precharge",
        f"xwrite bl{COLUMN} blb{COLUMN} 0 0 vdda 0 write_driver",
        f"xsense bl{COLUMN} blb{COLUMN} 0 0 so sob vdda 0 sense_amp",
        "xlatch so sob q vdda 0 dout_latch",
        ".ic v(xlatch.state)={vdd} v(xlatch.state_n)=0",
    ]


def sense_deck(split_volts, slope, sae_width, first_sae, second_sae, stop):
    """sense_amp and dout_latch under the Q load; bl falls for the first read and blb for the second."""

    def bitline(start, sae):
        bottom = max(0.0, 1.0 - slope * (sae + 0.3e-9 - start))
        hold = sae + 0.3e-9
        return [(0, 1), (start, 1), (hold, bottom), (sae + 3e-9, bottom), (sae + 3.2e-9, 1), (stop, 1)]

    wordline_first = first_sae - split_volts / slope
    wordline_second = second_sae - split_volts / slope
    sae = [(0, 0), (first_sae, 0), (first_sae + sae_width, 1), (first_sae + 2.5e-9, 1), (first_sae + 2.5e-9 + sae_width, 0),
           (second_sae, 0), (second_sae + sae_width, 1), (stop, 1)]
    lines = ["Vdda vdda 0 {vdd}"]
    lines += driven("bl", bitline(wordline_first, first_sae)) + driven("blb", bitline(wordline_second, second_sae))
    lines += driven("sae", [(time - sae_width / 2 if 0 < time < stop else time, share) for time, share in sae])
    # iso closes with sae in a read
    lines += ["xsense bl blb sae sae so sob vdda 0 sense_amp", "xlatch so sob q vdda 0 dout_latch",
              "XCload_q q 0 cparasitic c=20f", "xcapture capture capture_n 0 q vdda vdda 0 sg13g2_dfrbp_1",
              ".ic v(xlatch.state)={vdd} v(xlatch.state_n)=0 v(so)={vdd} v(sob)={vdd}"]
    return lines


def critical_path_deck():
    """benches/critical_path.sp on this run's header and netlist, its own includes of the blocks dropped."""
    source = (ROOT / "benches" / "critical_path.sp").read_text().splitlines()
    lines = [source[0], f".include {command.header()}", f".include {command.setting('NETLIST')}",
             f".include {ROOT / 'spice' / 'poisebank.spice'}"]
    for line in source[1:]:
        if re.match(r"(?i)\.include\s+\.\./spice/", line) or re.match(r"(?i)\.param\s+vdd\b", line):
            continue
        if re.match(r"(?i)\.include\s+critical_path_stim\.sp", line):
            line = f".include {ROOT / 'benches' / 'critical_path_stim.sp'}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Model

def testbench(parameters, pattern):
    values = ",\n".join(f"        .{name}({parameters[name]:.6g})" for name in PARAMETERS)
    return f"""`timescale 1ns / 1ps
module model_read;
    logic clk = 1'b0, rst_n = 1'b0, ce = 1'b0, we = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] d = 16'd0;
    logic [15:0] q;
    real launched = 0.0, changed = -1.0;
    int reads = 0, moves = 0;

    poisebank_model #(
{values}
    ) dut (.clk(clk), .rst_n(rst_n), .ce(ce), .we(we), .a(a), .d(d), .q(q));

    always #10 clk = ~clk;
    // a bare always @(q) with one assignment did not wake under Verilator 5.046
    always @(q) begin
        changed = $realtime;
        moves++;
    end

    task automatic access(input bit write, input logic [15:0] data, input bit timed);
        @(negedge clk);
        ce = 1'b1; we = write; a = 4'd{ROW}; d = data;
        @(posedge clk);
        launched = $realtime;
        moves = 0;
        @(negedge clk);
        ce = 1'b0; we = 1'b0;
        #9;
        if (timed) begin
            reads++;
            $display("model read %0d: access_ns %0.4f moves %0d q %h unknown %0d", reads,
                     changed > launched ? changed - launched : -1.0, moves, q, dut.q_unknown);
        end
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        access(1'b1, 16'h{pattern:04x}, 1'b0);
        access(1'b0, 16'h0, 1'b0);
        access(1'b1, 16'h{pattern ^ 0xFFFF:04x}, 1'b0);
        access(1'b0, 16'h0, 1'b1);
        access(1'b1, 16'h{pattern:04x}, 1'b0);
        access(1'b0, 16'h0, 1'b1);
        $finish;
    end
endmodule
"""


def model_parameters_declared():
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing")
    return set(re.findall(r"parameter\s+real\s+(\w+)", MODEL.read_text()))


def run_model(place, parameters):
    missing = sorted(set(PARAMETERS) - model_parameters_declared())
    if missing:
        raise BenchError(f"poisebank_model declares no parameter {', '.join(missing)}")
    pattern = schedule.CRITICAL_PATTERN
    (place / "model_read.sv").write_text(testbench(parameters, pattern))
    build = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", "model_read",
             "--Mdir", "model_obj", "-o", "model_read", str(SEQUENCER_RTL), str(MODEL), "model_read.sv"]
    output = run_logged(place, "model_build", build, 600)
    output = run_logged(place, "model_run", [str(place / "model_obj" / "model_read")], 60)
    return model_reads(output, [pattern ^ 0xFFFF, pattern])


def run_logged(place, name, arguments, seconds):
    log = place / f"{name}.log"
    try:
        done = subprocess.run(arguments, cwd=place, capture_output=True, text=True, timeout=seconds)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise BenchError(f"{name} did not run ({failure})") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name} exited with {done.returncode}; see {log}")
    return done.stdout


# The bench

def parameters_at_corner(place, vdd, corner):
    netlist = command.netlist_text()
    check_sequencer(netlist)
    stimulus = command.stimulus_generator()
    figures = {}

    # sequencer: clk to act
    saved = ["v(clk)", "v(act)", *(f"v(ra{bit})" for bit in range(4))]
    stop = LAUNCH + 2e-9
    text = deck("sequencer clk to act", sequencer_deck(stimulus), stop, saved, "sequencer.raw", includes=[SEQUENCER],
                options="klu noopiter")
    traces = simulate(place, "sequencer", text, saved, stop)
    time = traces["time"]
    figures["t_seq_ns"] = 1e9 * delay(time, traces["v(clk)"], traces["v(act)"], vdd, +1, +1)
    clock = first_crossing(time, traces["v(clk)"], 0.5 * vdd, +1)
    address = max(first_crossing(time, traces[f"v(ra{bit})"], 0.5 * vdd, +1, clock) for bit in range(4) if ROW >> bit & 1)
    act_width = transition(time, traces["v(act)"], vdd, +1) / 0.8
    address_lead = figures["t_seq_ns"] * 1e-9 - (address - clock)

    # wordline: act to row 15's pair at the array's pins
    lines, line, line_b = wordline_deck(act_width, address_lead)
    saved = ["v(act)", "v(wlen)", f"v({line})", f"v({line_b})"]
    stop = LAUNCH + 3e-9
    text = deck("wordline of row 15", lines, stop, saved, "wordline.raw", includes=[ROOT / "benches" / "leakage_ic.sp"],
                options="klu")
    traces = simulate(place, "wordline", text, saved, stop)
    time = traces["time"]
    figures["t_wordline_ns"] = 1e9 * delay(time, traces["v(act)"], traces[f"v({line})"], vdd, +1, +1)
    figures["t_wordline_b_ns"] = 1e9 * delay(time, traces["v(act)"], traces[f"v({line_b})"], vdd, +1, -1)
    figures["t_act_to_wlen_ns"] = 1e9 * delay(time, traces["v(act)"], traces["v(wlen)"], vdd, +1, +1)
    wlen_to_wordline = delay(time, traces["v(wlen)"], traces[f"v({line})"], vdd, +1, +1)
    figures["t_wlen_to_wl_ns"] = 1e9 * wlen_to_wordline
    wlen_width = transition(time, traces["v(wlen)"], vdd, +1) / 0.8

    # sae_timer and the replica column: wlen to sae, less wlen to the wordline
    wires = pair_wires(netlist, "dwl", "dwlb")
    loads = column_loads(netlist, COLUMNS, ("sae", "iso"))
    saved = ["v(act)", "v(wlen)", "v(dwl)", "v(rbl)", "v(sae)"]
    stop = LAUNCH + 3.5e-9
    text = deck("sae_timer with its dummy row and replica column", timer_deck(act_width, wlen_width, wires, loads), stop,
                saved, "timer.raw")
    traces = simulate(place, "timer", text, saved, stop)
    time = traces["time"]
    wlen_to_sae = delay(time, traces["v(wlen)"], traces["v(sae)"], vdd, +1, +1)
    figures["t_sae_ns"] = 1e9 * (wlen_to_sae - wlen_to_wordline)
    sae_width = transition(time, traces["v(sae)"], vdd, +1) / 0.8

    # cell: I_READ from the node-current equations
    devices = node_current.half_devices(netlist)
    command.run(place, "devices", node_current.device_deck(devices, vdd))
    _, i_read, _, _ = node_current.equations(raw.read(place / "devices.raw"), vdd)
    figures["i_read_ua"] = 1e6 * i_read

    # bitline: charge of bl15 over half the supply, with the column's periphery
    figures["c_bl_wire_ff"] = 1e15 * max(wire_capacitance(netlist, f"bl{COLUMN}"), wire_capacitance(netlist, f"blb{COLUMN}"))
    saved = [f"v(bl{COLUMN})", "i(vbl)"]
    stop = 1.1e-9
    text = deck("bitline capacitance of column 15", column_deck(vdd / 2, stop), stop, saved, "column.raw", step=50e-12,
                maximum=100e-12, includes=[ROOT / "benches" / "leakage_ic.sp"], options="klu noopiter")
    traces = simulate(place, "column", text, saved, stop)
    figures["c_bl_ff"] = 1e15 * charge_capacitance(traces["time"], traces["i(vbl)"], traces[f"v(bl{COLUMN})"], 0.1e-9, 1.05e-9)

    # sense: sae to Q for a split equal to the model's, in both polarities
    figures["sigma_offset_mv"] = given(SIGMA_OFFSET_MV, corner, "sense offset sigma")
    figures["split_mv"] = split_mv(figures["i_read_ua"], figures["t_sae_ns"], figures["c_bl_ff"])
    slope = i_read / (figures["c_bl_ff"] * 1e-15) / vdd
    first, second, stop = 2e-9, 7e-9, 11e-9
    lines = sense_deck(figures["split_mv"] * 1e-3 / vdd, slope, sae_width, first, second, stop)
    saved = ["v(bl)", "v(blb)", "v(sae)", "v(q)"]
    traces = simulate(place, "sense", deck("sense amplifier and output latch", lines, stop, saved, "sense.raw"), saved, stop)
    time = traces["time"]
    falling = delay(time, traces["v(sae)"], traces["v(q)"], vdd, +1, -1, end_level=0.1)
    rising = delay(time, traces["v(sae)"], traces["v(q)"], vdd, +1, +1, after=second - sae_width, end_level=0.9)
    figures["t_sense_fall_ns"], figures["t_sense_rise_ns"] = 1e9 * falling, 1e9 * rising
    figures["t_sense_ns"] = 1e9 * max(falling, rising)

    figures["read_snm_mv"] = given(READ_SNM_MV, corner, "read SNM")
    figures["write_margin_mv"] = given(WRITE_MARGIN_MV, corner, "write margin")
    figures["leakage_ua"] = LEAKAGE_UA
    return figures


def transistor_access(place):
    command.run(place, "critical_path", critical_path_deck(), minutes=30)
    return critical_path.measure()


def main():
    try:
        place = command.folder()
        vdd = command.supply()
        corner = command.setting("CORNER")
        figures = parameters_at_corner(place, vdd, corner)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")

        reads = run_model(place, figures)
        for number, value in enumerate(reads, 1):
            print(f"access_ns_{number} = {value:.6g}")
        model = max(reads)
        transistor = transistor_access(place)
        for name, value in transistor.items():
            print(f"transistor_{name} = {value:.6g}")
        print(f"access_ns = {model:.6g}")
        print(f"access_error_pct = {error_pct(model, transistor['access_ns']):.6g}")
    except (MeasureError, raw.RawError, command.CommandError, spice_deck.DeckError, node_current.NodeError,
            critical_path.BenchError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
