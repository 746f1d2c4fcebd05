"""Command bench of the core with ra and wr at act's edge, and with wr 0.25 ns after it, against the replica's margin."""

import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from poisebank import command, deck as spice_deck, raw, resolved
from poisebank.access import SAMPLE_LEAD, MeasureError, check_span, crossings, value_at

ROWS = 16
OLD_ROW = 0
NEW_ROW = 15
COLUMN = 15

# stimulus
SOURCE_OHMS = 200
EDGE = 100e-12
LAUNCHES = (1e-9, 21e-9, 41e-9)
HIGH_PHASE = 10e-9
STOP = 52e-9
# The flow's constraints make ra, wr and wd arrive no later than act (seq_skew_* rows), and the
# routed sequencer has them 0.085 to 0.221 ns ahead. The first run drives ra and wr at act's own
# edge, the latest that the constraints allow. The second keeps ra there and drives wr 0.25 ns after
# it, where only wen's gating by wlen keeps the write drivers off the bitlines.
RUNS = {"skew": 0.0, "late_wr": 0.25e-9}

# a write of row 0, a read of row 15 on the new address and late wr, and a read of row 15 alone
ACCESSES = ((True, OLD_ROW), (False, NEW_ROW), (False, NEW_ROW))
LATE_READ, ALONE_READ = 1, 2

# the other 15 columns' gates on the control lines
COLUMN_GATES = (("precharge", "pre_n"), ("write_driver", "wen"), ("sense_amp", "sae"), ("sense_amp", "iso"))
OTHER_COLUMNS = 15

# a drawn row: west ring site, 16 cells and east ring site, with 40 ohm of Metal3 on each line
SITES = 18
COLUMN_SITE = 1 + COLUMN
SITE_OHMS = 2.2
FULL_ROWS = (OLD_ROW, NEW_ROW)

CELLS = [(f"v(xc{row}.q)", f"v(xc{row}.qb)") for row in range(ROWS)]
LINES = [f"v(xdecoder.p{group}{index})" for group in "ab" for index in range(4)]
WORDLINES = [(f"v(wl{row})", f"v(wlb{row})") for row in range(ROWS)]
SAVED = ["v(act)", "v(wr)", *(f"v(ra{bit})" for bit in range(4)), "v(wd)", "v(wlen)", "v(wen)", "v(pre_n)", "v(sae)",
         "v(bl)", "v(blb)", "v(q)", *LINES, *(name for pair in WORDLINES for name in pair),
         *(name for pair in CELLS for name in pair)]


class BenchError(MeasureError):
    """A run that did not do what the bench measures."""


# Measurements

def row_lines(row):
    """The two predecoder lines that select row: pa from ra1 ra0, pb from ra3 ra2."""
    return f"v(xdecoder.pa{row & 3})", f"v(xdecoder.pb{row >> 2})"


def within(found, start, end):
    return found[(found > start) & (found < end)]


def address_margin(time, traces, vdd, old_row, new_row, start, end):
    """wlen's first rise through 50% of vdd after start, less the moment the address settles, and that moment from start.

    The address settles when the last of the old row's predecoder lines has fallen through 10% and
    the last of the new row's has risen through 90%, inside (start, end).
    """
    old, new = row_lines(old_row), row_lines(new_row)
    settled = []
    for name in old + new:
        if name in old and name in new:
            continue
        rising = name in new
        found = within(crossings(time, traces[name], (0.9 if rising else 0.1) * vdd, 1 if rising else -1), start, end)
        if len(found) == 0:
            raise BenchError(f"{name} does not {'rise' if rising else 'fall'} in the access that changes the address")
        settled.append(found[-1])
    if not settled:
        raise BenchError(f"rows {old_row} and {new_row} share both predecoder lines")
    enable = within(crossings(time, traces["v(wlen)"], 0.5 * vdd, +1), start, end)
    if len(enable) == 0:
        raise BenchError("wlen does not rise in the access that changes the address")
    return float(enable[0] - max(settled)), float(max(settled) - start)


def stray_wordline(time, traces, vdd, windows):
    """Largest move of WL from 0 V or of WLB from vdd, as a share of vdd, outside each row's own windows.

    windows maps a row to the (start, end) spans in which it is selected. An undershoot counts as
    much as a move towards the other rail. Returns the share and the row that reaches it.
    """
    worst, worst_row = -1.0, None
    for row, (line, line_b) in enumerate(WORDLINES):
        idle = np.ones(len(time), dtype=bool)
        for start, end in windows.get(row, ()):
            idle &= (time < start) | (time > end)
        if not idle.any():
            raise BenchError(f"row {row} is selected for the whole run")
        share = max(np.max(np.abs(traces[line][idle])), np.max(np.abs(vdd - traces[line_b][idle]))) / vdd
        if share > worst:
            worst, worst_row = float(share), row
    return worst, worst_row


def lowest(time, trace, start, end):
    """Lowest level of trace over [start, end], the ends interpolated."""
    inside = (time > start) & (time < end)
    return float(min(value_at(time, trace, [start, end]).min(), trace[inside].min(initial=np.inf)))


def sense_rise(time, traces, vdd, start, end, which):
    found = within(crossings(time, traces["v(sae)"], 0.5 * vdd, +1), start, end)
    if len(found) == 0:
        raise BenchError(f"sae does not rise in the {which} read")
    return float(found[0])


def access_times(time, traces, vdd):
    """act's rises and falls, one of each for every access, once every column cell holds its state at the first."""
    check_span(time, 0, STOP)
    starts = crossings(time, traces["v(act)"], 0.5 * vdd, +1)
    ends = crossings(time, traces["v(act)"], 0.5 * vdd, -1)
    if len(starts) != len(ACCESSES) or len(ends) != len(ACCESSES) or np.any(ends < starts):
        raise BenchError(f"act rises {len(starts)} and falls {len(ends)} times, where the bench makes {len(ACCESSES)} accesses")

    q = [value_at(time, traces[high], [starts[0]])[0] for high, _ in CELLS]
    qb = [value_at(time, traces[low], [starts[0]])[0] for _, low in CELLS]
    cells = resolved.count_resolved(q, qb, vdd)
    if cells != ROWS:
        raise BenchError(f"only {cells} of {ROWS} column cells are resolved when the first access starts")
    return starts, ends


def bitline_pull(time, traces, vdd, starts, ends):
    """Lowest bl before sae in the read after the write and in the read alone, their difference, and the splits at sae."""
    late = sense_rise(time, traces, vdd, starts[LATE_READ], ends[LATE_READ], "late")
    alone = sense_rise(time, traces, vdd, starts[ALONE_READ], ends[ALONE_READ], "lone")
    bl_late = lowest(time, traces["v(bl)"], starts[LATE_READ], late)
    bl_alone = lowest(time, traces["v(bl)"], starts[ALONE_READ], alone)
    figures = {"bl_low_late_v": bl_late, "bl_low_alone_v": bl_alone, "late_write_bl_mv": 1e3 * (bl_late - bl_alone)}
    for name, moment in (("late", late), ("alone", alone)):
        split = value_at(time, traces["v(bl)"], [moment])[0] - value_at(time, traces["v(blb)"], [moment])[0]
        figures[f"split_{name}_mv"] = 1e3 * split
    return figures


def column_bits(time, traces, vdd, starts):
    """Row 0 written to 0, the other cells kept at 1, and Q at 1 after both reads: how many of these 18 hold."""
    expected = [0 if row == OLD_ROW else 1 for row in range(ROWS)]
    q = [traces[high][-1] for high, _ in CELLS]
    qb = [traces[low][-1] for _, low in CELLS]
    right = sum(bit == want for bit, want in zip(resolved.stored_bits(q, qb, vdd), expected))
    for moment in (starts[ALONE_READ] - SAMPLE_LEAD, time[-1]):
        right += value_at(time, traces["v(q)"], [moment])[0] > 0.9 * vdd
    return int(right)


def measure(traces, vdd):
    time = traces["time"]
    starts, ends = access_times(time, traces, vdd)

    figures = {"resolved_cells": ROWS}
    margin, settle = address_margin(time, traces, vdd, ACCESSES[LATE_READ - 1][1], ACCESSES[LATE_READ][1],
                                    starts[LATE_READ], ends[LATE_READ])
    figures["address_settle_ps"] = 1e12 * settle
    figures["address_margin_ps"] = 1e12 * margin

    bounds = [*starts[1:], time[-1]]
    windows = defaultdict(list)
    for (_, row), start, end in zip(ACCESSES, starts, bounds):
        windows[row].append((start, end))
    share, row = stray_wordline(time, traces, vdd, windows)
    figures["wordline_stray_share"] = share
    figures["wordline_stray_row"] = row

    inside = (time >= starts[LATE_READ]) & (time <= ends[LATE_READ])
    figures["wen_late_read_share"] = float(np.max(traces["v(wen)"][inside])) / vdd
    figures |= bitline_pull(time, traces, vdd, starts, ends)
    figures["column_bits_ok"] = column_bits(time, traces, vdd, starts)
    return figures


def measure_late(traces, vdd):
    """The run with wr late: the column's bits, wen in the read, and the pull on bl and the split at sae."""
    time = traces["time"]
    starts, ends = access_times(time, traces, vdd)
    pull = bitline_pull(time, traces, vdd, starts, ends)
    inside = (time >= starts[LATE_READ]) & (time <= ends[LATE_READ])
    return {"late_wr_column_bits": column_bits(time, traces, vdd, starts),
            "late_wr_bitline_mv": pull["late_write_bl_mv"],
            "late_wr_wen_share": float(np.max(traces["v(wen)"][inside])) / vdd,
            "late_wr_split_loss_mv": pull["split_alone_mv"] - pull["split_late_mv"]}


def read_run(place, name):
    return raw.read(Path(place) / f"{name}.raw", ["time", *SAVED])


def measure_run(place, vdd):
    return measure(read_run(place, "skew"), vdd)


def measure_late_run(place, vdd):
    return measure_late(read_run(place, "late_wr"), vdd)


# Deck

def array_loads(netlist):
    """Wire capacitance of the bench's nets in the extracted array.

    Returns each net's capacitance to every net that the bench leaves out, which goes to ground,
    and the capacitance between pairs of the bench's nets.
    """
    kept = {f"bl{COLUMN}": "bl", f"blb{COLUMN}": "blb", "dwl": "dwl", "dwlb": "dwlb"}
    kept |= {f"{line}{row}": f"{line}{row}" for row in range(ROWS) for line in ("wl", "wlb")}
    ground, coupling = defaultdict(float), defaultdict(float)
    for one, other, value in command.capacitors(netlist, "tg8t_array"):
        first, second = kept.get(one), kept.get(other)
        if first and second:
            coupling[tuple(sorted((first, second)))] += value
        elif first or second:
            ground[first or second] += value
    missing = [net for net in kept.values() if ground[net] <= 0]
    if missing:
        raise BenchError(f"the array's netlist gives no wire capacitance on {', '.join(missing)}, so it is not extracted")
    return ground, coupling


def site_nodes(net):
    """The nodes of a net along its row: 18 sites for the rows with every cell drawn, else one."""
    line, row = ("wlb", net[3:]) if net.startswith("wlb") else ("wl", net[2:]) if net.startswith("wl") else (net, None)
    if row is None or int(row) not in FULL_ROWS:
        return [net]
    return [net] + [f"{net}_{site}" for site in range(1, SITES)]


def capacitors(name, first, second, farads):
    """One capacitor, or one a site where both ends run along a row; a bitline meets a row at the column's site."""
    nodes, others = site_nodes(first), site_nodes(second)
    if second in ("bl", "blb") and len(nodes) > 1:
        nodes = [nodes[COLUMN_SITE]]
    if len(nodes) == len(others):
        pairs = list(zip(nodes, others))
    elif len(others) == 1:
        pairs = [(node, others[0]) for node in nodes]
    else:
        pairs = [(nodes[0], other) for other in others]
    share = farads / len(pairs)
    return [f"XC{name}_{index} {a} {b} cparasitic c={share * 1e15:.5g}f" for index, (a, b) in enumerate(pairs)]


def gate_widths(netlist, cell, port):
    """Total gate width in um on one port of a cell, multipliers included, by device model and gate length in um."""
    widths = defaultdict(float)
    for line in command.subcircuit(netlist, cell)[1:-1]:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2] != port:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise BenchError(f"{cell}: '{line.strip()}' gives no width and length")
        width = 1e6 * spice_deck.number(sizes["w"]) * spice_deck.number(sizes.get("m", "1"))
        widths[(words[5].lower(), round(1e6 * spice_deck.number(sizes["l"]), 6))] += width
    if not widths:
        raise BenchError(f"{cell} has no gate on {port}")
    return widths


def column_loads(netlist, columns, ports=("pre_n", "wen", "sae", "iso")):
    """The gates that a number of columns put on the control lines, one device for each line, model and length."""
    totals = defaultdict(lambda: defaultdict(float))
    for cell, port in COLUMN_GATES:
        if port not in ports:
            continue
        for size, width in gate_widths(netlist, cell, port).items():
            totals[port][size] += columns * width
    lines = []
    for port, sizes in totals.items():
        for index, ((model, length), width) in enumerate(sorted(sizes.items())):
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model)
            if kind is None:
                raise BenchError(f"a gate on {port} is a {model}, which the bench cannot lump")
            rail = "0" if kind == "nmos" else "vdda"
            lines.append(gate(f"{port}_load{index}", rail, port, rail, rail, kind, width, length))
    return lines


def gate(name, drain, gate_node, source, bulk, kind, width, length=0.13):
    area = 0.34 * width
    return (f"XM{name} {drain} {gate_node} {source} {bulk} sg13_lv_{kind} w={width:.4g}u l={length:.4g}u ng=1 "
            f"ad={area:.4g}p as={area:.4g}p pd={2 * width + 0.68:.4g}u ps={2 * width + 0.68:.4g}u")


def source(name, changes, level="vdd"):
    """A PWL source through the source resistor, from (time, level 0 or 1) pairs with 100 ps edges."""
    points, now = [f"0 {{{changes[0][1]}*{level}}}"], changes[0][1]
    for moment, new in changes[1:]:
        points += [f"{moment:.6g} {{{now}*{level}}}", f"{moment + EDGE:.6g} {{{new}*{level}}}"]
        now = new
    points.append(f"{STOP:.6g} {{{now}*{level}}}")
    return [f"V{name} {name}_source 0 pwl({' '.join(points)})", f"Rsource_{name} {name}_source {name} {SOURCE_OHMS}"]


def stimulus(lateness):
    act = [(0, 0)]
    for launch in LAUNCHES:
        act += [(launch, 1), (launch + HIGH_PHASE, 0)]
    late = LAUNCHES[LATE_READ] + lateness
    lines = ["Vdda vdda 0 {vdd}"]
    lines += source("act", act)
    lines += source("wr", [(0, 1), (late, 0)])
    for bit in range(4):
        lines += source(f"ra{bit}", [(0, OLD_ROW >> bit & 1), (LAUNCHES[LATE_READ], NEW_ROW >> bit & 1)])
    # wd stays at the written 0 into the read, so a late wen pulls bl, the side that the read keeps high
    lines += source("wd", [(0, 0)])
    lines += ["XCwire_act act 0 cparasitic c=8f", "XCwire_wr wr 0 cparasitic c=8f", "XCwire_wd wd 0 cparasitic c=12f"]
    lines += [f"XCwire_ra{bit} ra{bit} 0 cparasitic c=6f" for bit in range(4)]
    return lines


def blocks(netlist):
    lines = ["xctrl act wr done pre_n wlen wen vdda 0 access_ctrl",
             "xtimer act wlen wr pre_n rbl dsel_n done close_n sae iso vdda 0 sae_timer",
             "xdwl dsel_n dwl dwlb vdda 0 wl_driver", "xreplica rbl dwl dwlb pre_n vdda vdda 0 replica_column",
             "xdecoder ra0 ra1 ra2 ra3 wlen close_n " + " ".join(f"sel_n{row}" for row in range(ROWS)) + " vdda 0 row_decoder"]
    lines += [f"xwl{row} sel_n{row} wl{row} wlb{row} vdda 0 wl_driver" for row in range(ROWS)]
    lines += ["", "* column 15", "xpre bl blb pre_n vdda precharge", "xwrite bl blb wd wen vdda 0 write_driver",
              "xsense bl blb sae iso so sob vdda 0 sense_amp", "xlatch so sob q vdda 0 dout_latch",
              "XCload_q q 0 cparasitic c=20f", "xcapture capture capture_n 0 q vdda vdda 0 sg13g2_dfrbp_1",
              "xdt bl blb 0 vdda vdda 0 tg8t_cell"]

    lines += ["", "* the other 15 columns' gates on the control lines, and the core's control wires"]
    lines += column_loads(netlist, OTHER_COLUMNS)
    lines += ["XCwire_pre_n pre_n 0 cparasitic c=14f", "XCwire_wen wen 0 cparasitic c=14f",
              "XCwire_sae sae 0 cparasitic c=14f", "XCwire_iso iso 0 cparasitic c=14f",
              "XCwire_wlen wlen 0 cparasitic c=6f"]

    lines += ["", "* dummy row on the dwl pair"]
    lines += [f"xdd{site} vdda 0 dwl dwlb vdda 0 tg8t_cell" for site in range(SITES)]

    lines += ["", "* rows 0 and 15 drawn out: ring site, 16 cells with column 15 on bl and blb, ring site"]
    for row in FULL_ROWS:
        wl, wlb = site_nodes(f"wl{row}"), site_nodes(f"wlb{row}")
        for site in range(SITES):
            if site == COLUMN_SITE:
                lines.append(f"xc{row} bl blb {wl[site]} {wlb[site]} vdda 0 tg8t_cell")
            else:
                ring = site in (0, SITES - 1)
                lines.append(f"xs{row}_{site} vdda {'0' if ring else 'vdda'} {wl[site]} {wlb[site]} vdda 0 tg8t_cell")
            if site:
                lines += [f"XRwl{row}_{site} {wl[site - 1]} {wl[site]} Rparasitic r={SITE_OHMS}",
                          f"XRwlb{row}_{site} {wlb[site - 1]} {wlb[site]} Rparasitic r={SITE_OHMS}"]

    lines += ["", "* the other rows: column 15's cell, and the gates of the other 35 sites lumped"]
    for row in range(ROWS):
        if row in FULL_ROWS:
            continue
        lines += [f"xc{row} bl blb wl{row} wlb{row} vdda 0 tg8t_cell",
                  gate(f"gate_wl{row}", "0", f"wl{row}", "0", "0", "nmos", 35 * 0.15),
                  gate(f"gate_wlb{row}", "vdda", f"wlb{row}", "vdda", "vdda", "pmos", 35 * 0.15, 0.4)]
    return lines


def wires(netlist):
    ground, coupling = array_loads(netlist)
    lines = []
    for net, farads in sorted(ground.items()):
        lines += capacitors(f"wire_{net}", net, "0", farads)
    for (first, second), farads in sorted(coupling.items()):
        # a row crossing a bitline couples at the column's site
        if first in ("bl", "blb"):
            first, second = second, first
        lines += capacitors(f"couple_{first}_{second}", first, second, farads)
    return lines


def initial_state():
    """Every column cell 1, the output latch 0, the amplifier's outputs high and the drawn rows' other cells alternating."""
    def cell(name, one):
        return f".ic v({name}.q)={'{vdd}' if one else 0} v({name}.qb)={0 if one else '{vdd}'}"

    lines = [cell(f"xc{row}", True) for row in range(ROWS)] + [cell("xdt", True)]
    lines += [cell(f"xdd{site}", True) for site in range(SITES)]
    for row in FULL_ROWS:
        lines += [cell(f"xs{row}_{site}", site in (0, SITES - 1) or site % 2 == 0) for site in range(SITES) if site != COLUMN_SITE]
    lines.append(".ic v(xlatch.state)=0 v(xlatch.state_n)={vdd}")
    # wr holds iso closed from the start, so the amplifier's outputs are set high, as a read's end leaves them
    lines.append(".ic v(so)={vdd} v(sob)={vdd}")
    return lines


def deck(netlist, name):
    lateness = RUNS[name]
    title = f"address and write-enable skew in the core, ra at act and wr {lateness * 1e9:.3g} ns after it"
    body = [title, f".include {command.header()}", f".include {command.setting('NETLIST')}",
            ".options method=gear reltol=1e-4", "", "* sources"]
    body += stimulus(lateness) + ["", "* blocks"] + blocks(netlist)
    body += ["", "* extracted wiring of the array"] + wires(netlist)
    body += ["", "* initial state"] + initial_state()
    body += ["", ".save " + " ".join(SAVED), f".tran 10p {STOP:.6g} 0 50p", ".control", "set num_threads=1", "run",
             f"write {name}.raw " + " ".join(SAVED), ".endc", ".end"]
    return "\n".join(body) + "\n"


def run():
    place = command.folder()
    vdd = command.supply()
    netlist = command.netlist_text()
    for name in RUNS:
        command.run(place, name, deck(netlist, name))
    return measure_run(place, vdd) | measure_late_run(place, vdd)


def main():
    failures = (MeasureError, raw.RawError, command.CommandError, spice_deck.DeckError, ValueError)
    return command.report("skew", run, failures)


if __name__ == "__main__":
    sys.exit(main())
