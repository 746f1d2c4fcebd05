#!/usr/bin/env python3
"""Types out the stimulus and initial-condition includes of the whole-macro benches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from poisebank import checkerboard, schedule, stretches  # noqa: E402
from spice.gen_tg8t_array import ring_sites  # noqa: E402

HERE = Path(__file__).parent
SEQUENCER = HERE.parent / "build" / "seq" / "poisebank_seq.spice"
SOURCE_OHMS = 200
HIGH = "{vdd_logic}"


def nanoseconds(time):
    return f"{time * 1e9:.3f}n"


def pwl(name, changes, stop):
    """A PWL source through a source resistor; changes is a list of (time, level 0 or 1), the first at 0."""
    points, level = [], changes[0][1]
    points.append(f"0 {HIGH if level else 0}")
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{nanoseconds(time)} {HIGH if level else 0}")
        points.append(f"{nanoseconds(time + schedule.EDGE_TIME)} {HIGH if new else 0}")
        level = new
    points.append(f"{nanoseconds(stop)} {HIGH if level else 0}")
    body = " ".join(points)
    return [f"V{name} {name}_source 0 pwl({body})", f"Rsource_{name} {name}_source {name} {SOURCE_OHMS}"]


def clock(stop):
    changes = [(0, 0)]
    edge = 0
    while schedule.edge_time(edge) < stop:
        changes += [(schedule.edge_time(edge), 1), (schedule.edge_time(edge) + schedule.PERIOD / 2, 0)]
        edge += 1
    return pwl("clk", changes, stop)


def inputs(accesses, stop, reset=None):
    """CE, WE, A and D change at the falling edge before each access, so setup and hold are both half a period."""
    signals = {name: [(0, 0)] for name in ["ce", "we", *(f"a{i}" for i in range(4)), *(f"d{i}" for i in range(schedule.BITS))]}
    for access in accesses:
        start = schedule.edge_time(access.edge) - schedule.PERIOD / 2
        end = start + schedule.PERIOD
        levels = {"ce": 1, "we": int(access.write)}
        levels |= {f"a{i}": access.row >> i & 1 for i in range(4)}
        levels |= {f"d{i}": access.data >> i & 1 for i in range(schedule.BITS)}
        for name, level in levels.items():
            signals[name] += [(start, level), (end, 0 if name in ("ce", "we") else level)]
    out = []
    for name, changes in signals.items():
        # where one access ends as the next begins, the next access's level stands
        levels = {}
        for time, level in changes:
            levels[round(time, 15)] = level
        out += pwl(name, sorted(levels.items()), stop)
    out += pwl("rst_n", reset or [(0, 0), (schedule.RESET_RELEASE, 1)], stop)
    return out


def cell_levels(prefix, rows, ring):
    """.ic lines for every storage node of the array: rows maps a row to its word.

    ring is a word whose bit of each site's column that site takes, or a map of site to bit.
    """
    out = []

    def put(instance, bit):
        high, low = ("'vdd'", "0") if bit else ("0", "'vdd'")
        out.append(f".ic v({prefix}.x{instance}_q)={high} v({prefix}.x{instance}_qb)={low}")

    for row, word in rows.items():
        for column in range(schedule.BITS):
            put(f"r{row}c{column}", word >> column & 1)
    for site, column in ring_sites():
        put(site, ring[site] if isinstance(ring, dict) else ring >> column & 1)
    return out


def latch_levels(prefix, word):
    """Output latches holding word, which each bench sets to the inverse of its first read so that every Q bit must move."""
    out = []
    for column in range(schedule.BITS):
        high, low = ("'vdd'", "0") if word >> column & 1 else ("0", "'vdd'")
        out.append(f".ic v({prefix}.xlatch{column}.state)={high} v({prefix}.xlatch{column}.state_n)={low}")
    return out


def flops():
    """(instance, Q net, clock net) of every flip-flop of the synthesised sequencer."""
    found = []
    for line in SEQUENCER.read_text().splitlines():
        words = line.split()
        if words and words[-1].startswith("sg13g2_dfrbpq"):
            found.append((words[0].lower(), words[1], words[2]))
    if not found:
        raise SystemExit(f"{SEQUENCER} holds no flip-flop; run make seq first")
    return found


def flop_levels(prefix, high_nets):
    """.ic lines for the storage loops of every sequencer flop, 1 for the Q nets in high_nets and 0 for the rest.

    The kit's dfrbpq holds Q on net5 (with net2 and net1 its inverse) in the slave and on net4 (net6
    its inverse) in the master. A flop on the main clock has its slave latched while CLK is low at the
    start, and the negedge flop its master, so both latches are set alike.
    """
    out = []
    for instance, q_net, clock in flops():
        high, low = ("'vdd_logic'", "0") if q_net in high_nets else ("0", "'vdd_logic'")
        node = f"{prefix}.{instance}"
        out.append(f".ic v({node}.net5)={high} v({node}.net2)={low} v({node}.net1)={low}")
        if clock != "clk":
            out.append(f".ic v({node}.net4)={high} v({node}.net6)={low}")
    return out


def write(name, lines):
    header = [f"* {name}: written by benches/gen_stimulus.py, do not edit by hand"]
    (HERE / name).write_text("\n".join(header + lines) + "\n")


def storage_saves(prefix):
    nodes = [f"v({prefix}.xr{row}c{column}_{node})" for row in range(schedule.WORDS) for column in range(schedule.BITS) for node in ("q", "qb")]
    return [".save " + " ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


def q_load():
    """20 fF and one flip-flop input on every Q.

    The capture flops take the clock from a source resistor of their own, as a flop downstream of
    the macro takes it from its own clock buffer. On the macro's CLK net, the kick of 16 flop inputs
    switching together stopped ngspice with a time step too small in three runs out of about forty.
    """
    out = [f"Rsource_clk_capture clk_source clk_capture {SOURCE_OHMS}"]
    for bit in range(schedule.BITS):
        out.append(f"XCload_q{bit} q{bit} 0 cparasitic c=20f")
        out.append(f"xcapture{bit} capture{bit} capture_n{bit} clk_capture q{bit} vdd vdd 0 sg13g2_dfrbp_1")
    return out


def first_read_word(accesses, rows):
    """The word that the first read of accesses expects, from the preset rows and the writes before it."""
    contents = dict(rows)
    for access in accesses:
        if not access.write:
            return contents[access.row]
        contents[access.row] = access.data
    raise SystemExit("the accesses hold no read")


def stimulus(accesses, rows, ring, latch_word, flop_high=frozenset(), reset=None):
    """Stimulus and initial state of a whole-macro run, as deck lines.

    flop_high names the Q nets of the sequencer's flops that start high, the rest starting low.
    reset is RST_N as (time, level), by default low until schedule.RESET_RELEASE, so that the first
    access is on the third edge.
    """
    stop = schedule.stop_time(accesses)
    lines = [f".param tstop={nanoseconds(stop)}", "", "* clock and inputs"] + clock(stop) + inputs(accesses, stop, reset)
    lines += ["", "* output load"] + q_load()
    lines += ["", "* initial state"] + cell_levels("xdut.xcore.xarray", rows, ring)
    lines += latch_levels("xdut.xcore", latch_word) + flop_levels("xdut.xseq", flop_high)
    lines += ["", "* saved nodes"] + [".save v(clk) " + " ".join(f"v(q{bit})" for bit in range(schedule.BITS))]
    lines += storage_saves("xdut.xcore.xarray")
    return lines


def whole_macro(name, accesses, rows, ring_word, reset=None, preset=False):
    """A whole-macro stimulus. With preset, RST_N is high from the start and the synchroniser is set by .ic."""
    latch_word = first_read_word(accesses, rows) ^ 0xFFFF
    if preset:
        write(name, stimulus(accesses, rows, ring_word, latch_word, {"release_first", "run"}, reset or [(0, 1)]))
    else:
        write(name, stimulus(accesses, rows, ring_word, latch_word, reset=reset))


def sense_column():
    """Column 0 reading a 0 from row 15 through its own periphery, beside column 1 reading a 0 too.

    A solid word is the worst pattern for the split: blb of a column and bl of the next run side by
    side in the drawn array, so column 1's falling bl pulls down the high side of column 0. The
    coupling is the extracted one, and column 0's other neighbour holds its blb high, as a quiet line.
    """
    rows = range(schedule.WORDS)
    lines = [
        "* KLU gives the same split as the sparse solver at reltol 1e-4, in three quarters of the time, and",
        "* the operating point goes straight to gmin stepping, since the direct Newton attempt fails here",
        ".options method=gear reltol=1e-4 klu noopiter",
        "",
        "* act for one read, through the sequencer's output impedance",
        "Vcolumn_act act_source 0 pwl(0 0 0.5n 0 0.6n {vdd} 8.5n {vdd} 8.6n 0)",
        f"Rcolumn_act act_source act {SOURCE_OHMS}",
        "Vcolumn_supply vdda 0 {vdd}",
        "",
        "* control, replica and row 15, the address held on that row",
        "xctrl act 0 done pre_n wlen wen vdda 0 access_ctrl",
        "xtimer act wlen 0 pre_n rbl dsel_n done close_n sae iso vdda 0 sae_timer",
        "xdwl dsel_n dwl dwlb vdda 0 wl_driver",
        "xreplica rbl dwl dwlb pre_n vdda vdda 0 replica_column",
        "xdecoder vdda vdda vdda vdda wlen close_n " + " ".join(f"sel_n{row}" for row in rows) + " vdda 0 row_decoder",
        "xwl15 sel_n15 wl15 wlb15 vdda 0 wl_driver",
        "",
        "* the two columns' cells, row 15 read and the rest off",
    ]
    for prefix, bl, blb in (("xr", "bl", "blb"), ("xn", "bln", "blbn")):
        lines += [f"{prefix}{row} {bl} {blb} 0 vdda vdda 0 tg8t_cell" for row in rows if row != 15]
        lines += [f"{prefix}15 {bl} {blb} wl15 wlb15 vdda 0 tg8t_cell", f"{prefix}t {bl} {blb} 0 vdda vdda 0 tg8t_cell"]
    lines += ["", "* the other 14 cells and the two ring sites of row 15"]
    lines += [f"xrow{k} vdda vdda wl15 wlb15 vdda 0 tg8t_cell" for k in range(14)]
    lines += [f"xrow{k} vdda 0 wl15 wlb15 vdda 0 tg8t_cell" for k in (14, 15)]
    lines += ["", "* dummy row on the dwl pair"]
    lines += [f"xdd{k} vdda 0 dwl dwlb vdda 0 tg8t_cell" for k in range(18)]
    lines += [
        "",
        "* periphery of the two columns",
        "xpre bl blb pre_n vdda precharge",
        "xwrite bl blb 0 wen vdda 0 write_driver",
        "xsense bl blb sae iso so sob vdda 0 sense_amp",
        "xlatch so sob q vdda 0 dout_latch",
        "XCload_q q 0 cparasitic c=20f",
        "xcapture capture capture_n 0 q vdda vdda 0 sg13g2_dfrbp_1",
        "xpren bln blbn pre_n vdda precharge",
        "xwriten bln blbn 0 wen vdda 0 write_driver",
        "xsensen bln blbn sae iso son sobn vdda 0 sense_amp",
        "",
        "* wires",
        "* the array's wiring as the extraction of the drawn array gives it: 20.5 fF a bitline, 8.54 fF of",
        "* it to the next column's opposite bitline, and 32.8 fF a wordline",
        "XCwire_bl bl 0 cparasitic c=20.5f",
        "XCwire_blb blb 0 cparasitic c=11.96f",
        "XCcouple blb bln cparasitic c=8.54f",
        "XCwire_bln bln 0 cparasitic c=11.96f",
        "XCwire_blbn blbn 0 cparasitic c=20.5f",
        "XCwire_wl wl15 0 cparasitic c=32.8f",
        "XCwire_wlb wlb15 0 cparasitic c=32.8f",
        "XCwire_dwl dwl 0 cparasitic c=32.8f",
        "XCwire_dwlb dwlb 0 cparasitic c=32.8f",
        "XCwire_sae sae 0 cparasitic c=14f",
        "XCwire_iso iso 0 cparasitic c=14f",
        "XCwire_pre pre_n 0 cparasitic c=14f",
        "XCwire_wen wen 0 cparasitic c=14f",
        "XCwire_wlen wlen 0 cparasitic c=6f",
        "XCwire_close_n close_n 0 cparasitic c=6f",
        "",
        "* The other 14 columns' gates, from the gate charge of one column at tt (2.4 fC on pre_n and",
        "* 2.7 fC on wen, over 1.2 V), and on sae and iso from their gate widths at 2.2 fF/um, which the",
        "* same measurement gave for the amplifier's and the former output latch's gates on sae",
        "XCcolumns_sae sae 0 cparasitic c=46f",
        "XCcolumns_iso iso 0 cparasitic c=160f",
        "XCcolumns_pre pre_n 0 cparasitic c=28f",
        "XCcolumns_wen wen 0 cparasitic c=32f",
        "",
        "* initial state, 0 in the read cells and 1 in every other",
    ]
    high, low = "'vdd'", "0"
    names = [f"{prefix}{row}" for prefix in ("xr", "xn") for row in rows] + ["xrt", "xnt"]
    names += [f"xrow{k}" for k in range(16)] + [f"xdd{k}" for k in range(18)]
    for name in names:
        one = name not in ("xr15", "xn15")
        lines.append(f".ic v({name}.q)={high if one else low} v({name}.qb)={low if one else high}")
    lines.append(".ic v(xlatch.state)='vdd' v(xlatch.state_n)=0")
    write("sense_column.sp", lines)


def wordline_pair():
    """act, wr, ra and wd of wl_skew, straight into the core, with the array and the output latches preset."""
    rows = schedule.critical_path_preset()
    row, word, stop = schedule.CRITICAL_ROW, schedule.pair_word(), schedule.PAIR_STOP
    write_end = schedule.PAIR_WRITE + schedule.PAIR_HIGH
    read_end = schedule.PAIR_READ + schedule.PAIR_HIGH
    lines = ["* core inputs, through the sequencer's output impedance"]
    lines += pwl("act", [(0, 0), (schedule.PAIR_WRITE, 1), (write_end, 0), (schedule.PAIR_READ, 1), (read_end, 0)], stop)
    lines += pwl("wr", [(0, 1), ((write_end + schedule.PAIR_READ) / 2, 0)], stop)
    for bit in range(4):
        lines += pwl(f"ra{bit}", [(0, 0), (schedule.PAIR_WRITE - schedule.PAIR_ADDRESS_LEAD, row >> bit & 1)], stop)
    for bit in range(schedule.BITS):
        lines += pwl(f"wd{bit}", [(0, word >> bit & 1)], stop)
    ring = schedule.checkerboard_word(0, inverse=True)
    lines += ["", "* initial state"] + cell_levels("xcore.xarray", rows, ring) + latch_levels("xcore", word ^ 0xFFFF)
    lines += ["", "* saved nodes"] + storage_saves("xcore.xarray")
    write("wl_skew_stim.sp", lines)


def main():
    inverse = {row: schedule.checkerboard_word(row, inverse=True) for row in range(schedule.WORDS)}
    # the ring holds the inverse of row 0, so a ring cell that reaches a column shows as a bit error
    ring = schedule.checkerboard_word(0, inverse=True)
    # the first of the checkerboard bench's stretches, from reset; the bench writes the others in its run
    first, _ = stretches.stretch(schedule.checkerboard(), checkerboard.expected_words(), *checkerboard.STRETCHES[0])
    write("checkerboard_stim.sp", stimulus(first, inverse, ring, schedule.checkerboard_word(0) ^ 0xFFFF))

    preset = schedule.critical_path_preset()
    whole_macro("critical_path_stim.sp", schedule.critical_path(), preset, ring, preset=True)

    whole_macro("power_stim.sp", schedule.power(), schedule.power_preset(), ring, preset=True)

    rows, _ = schedule.reset_case_preset()
    reset = schedule.reset_case_reset()
    whole_macro("reset_access_stim.sp", schedule.reset_case(), rows, ring, reset, preset=True)

    sense_column()
    wordline_pair()
    write("leakage_ic.sp", cell_levels("xarray", schedule.power_preset(), ring))


if __name__ == "__main__":
    main()
