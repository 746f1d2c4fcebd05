"""access_ns of the critical-path bench: CLK to the last of the 32 Q edges of the two reads of row 15.

The same run gives the stages of those reads, the read path's edges and its precharge, the split in
the reads of row 15 and of the solid words of rows 14 and 13, and how every read closes.
"""

from .. import access, read_cycle, schedule, worst
from ..read_cycle import net
from .common import BenchError, load, main, resolved_cells, storage_names, supply

STAGES = {"act": "v(xdut.act)", "wlen": net("wlen"), "wl": net(f"wl{schedule.CRITICAL_ROW}"), "sae": net("sae")}
SPLIT_COLUMNS = (0, 7, 15)
SPLIT_READS = {"alt": schedule.CRITICAL_ROW, "ones": schedule.ONES_ROW, "zeros": schedule.ZEROS_ROW}
SPLIT_BITLINES = [net(f"{line}{column}") for column in SPLIT_COLUMNS for line in ("bl", "blb")]
INPUTS = [net(f"{line}{column}") for column in range(schedule.BITS) for line in ("so", "sob")]

# the worst read for each per-read figure
READ_WORST = {"iso_after_sae_ps": min, "close_ps": max, "read_min_bitline_mv": min, "read_high_min_mv": min}


def saved_nets():
    names = ["v(clk)", *read_cycle.Q, *STAGES.values(), net("dwl"), net("dwlb"), net("iso"), net("pre_n")]
    names += [net(f"{line}{row}") for line in ("wl", "wlb") for row in range(schedule.WORDS)]
    names += [*SPLIT_BITLINES, *INPUTS]
    return list(dict.fromkeys(names))


def split_figures(traces, vdd, reads):
    """The smallest split of each column over the reads of each kind, at the amplifier inputs and on the bitlines."""
    found = {}
    for kind, row in SPLIT_READS.items():
        found[kind] = [read_cycle.splits(traces, entry, word, vdd, SPLIT_COLUMNS) for entry, word in reads if entry.row == row]
        if not found[kind]:
            raise BenchError(f"the run holds no read of row {row}")

    figures = {}
    for prefix, place in (("split", 0), ("bitline_split", 1)):
        for kind, chosen in found.items():
            for column in SPLIT_COLUMNS:
                figures[f"{prefix}_{kind}_col{column}_mv"] = min(split[column][place] for split in chosen) * 1e3
    return figures


def share_figures(traces, vdd, reads):
    """The least share of the bitline split that reaches the amplifier inputs, for each kind of read and column."""
    figures = {}
    for kind, row in SPLIT_READS.items():
        chosen = [read_cycle.input_shares(traces, entry, word, vdd, SPLIT_COLUMNS) for entry, word in reads
                  if entry.row == row]
        if not chosen:
            raise BenchError(f"the run holds no read of row {row}")
        for column in SPLIT_COLUMNS:
            figures[f"input_share_{kind}_col{column}"] = min(shares[column] for shares in chosen)
    figures["input_share"] = min(figures.values())
    return figures


def numbered(name, values, pick):
    """name_<n> for each access's value, numbered from 1, and name for the pick of them."""
    if not values:
        raise BenchError(f"the run holds no access to give {name}")
    figures = {f"{name}_{number}": value for number, value in enumerate(values, start=1)}
    figures[name] = pick(values)
    return figures


def read_figures(traces, vdd, reads):
    """How each read closes, and the lowest level over its cycle of the bitlines and of the inputs that stay high."""
    found = {name: [] for name in READ_WORST}
    for entry, word in reads:
        window = read_cycle.cycle(entry)
        found["iso_after_sae_ps"].append(read_cycle.iso_after_sae(traces, entry, vdd) * 1e12)
        found["close_ps"].append(read_cycle.wordline_close(traces, entry, vdd) * 1e12)
        found["read_min_bitline_mv"].append(read_cycle.lowest(traces, SPLIT_BITLINES, *window) * 1e3)
        highs = read_cycle.high_inputs(word, range(schedule.BITS))
        found["read_high_min_mv"].append(read_cycle.lowest(traces, highs, *window) * 1e3)

    figures = {}
    for name, values in found.items():
        figures |= numbered(name, values, READ_WORST[name])
    return figures


def write_figures(traces, writes):
    """The lowest amplifier input of any column over each write's cycle."""
    lows = [read_cycle.lowest(traces, INPUTS, *read_cycle.cycle(entry)) * 1e3 for entry in writes]
    return numbered("write_min_input_mv", lows, min)


def measure():
    vdd = supply()
    bits = read_cycle.Q
    cells = [name for pair in storage_names() for name in pair]
    traces = load("critical_path.raw", [*saved_nets(), *cells])
    time = traces["time"]
    accesses = schedule.critical_path()
    preset = schedule.critical_path_preset()
    access.check_span(time, 0, schedule.stop_time(accesses))

    cells = resolved_cells(traces, schedule.edge_time(accesses[0].edge), vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first read starts")

    edges = access.clock_edges(time, traces["v(clk)"], vdd)
    quiet = read_cycle.quiet_cycles(accesses, preset)
    for entry in quiet:
        launch = min(edges, key=lambda edge: abs(edge - schedule.edge_time(entry.edge)))
        read_cycle.q_held(traces, entry, vdd, launch, launch + schedule.PERIOD)

    delays, figures = [], {"resolved_cells": cells, "q_held_cycles": len(quiet)}
    reads = [entry for entry in accesses if not entry.write and entry.row == schedule.CRITICAL_ROW]
    for number, entry in enumerate(reads, start=1):
        launch = min(edges, key=lambda edge: abs(edge - schedule.edge_time(entry.edge)))
        found = access.edge_delays(time, {name: traces[name] for name in bits}, vdd, launch, launch + schedule.PERIOD)
        delays += [(delay, f"{name} in read {number}") for name, delay in found.items()]

        stage = {name: read_cycle.first_rising(time, traces[node], vdd / 2, launch, launch + schedule.PERIOD / 2, name)
                 for name, node in STAGES.items()}
        figures[f"clk_to_act_ns_{number}"] = (stage["act"] - launch) * 1e9
        figures[f"act_to_wlen_ns_{number}"] = (stage["wlen"] - stage["act"]) * 1e9
        figures[f"wlen_to_wl_ns_{number}"] = (stage["wl"] - stage["wlen"]) * 1e9
        figures[f"wl_to_sae_ns_{number}"] = (stage["sae"] - stage["wl"]) * 1e9
        figures[f"sae_to_q_ns_{number}"] = max(found.values()) * 1e9 - (stage["sae"] - launch) * 1e9

    if len(delays) != 2 * schedule.BITS:
        raise BenchError(f"{len(delays)} Q edges found where 32 were expected")
    value, where = worst.worst(delays, larger_is_worse=True)
    figures["q_edges"] = len(delays)
    figures["access_ns"] = value * 1e9
    print(f"worst edge: {where}")

    read_cycle.check_words(traces, vdd, accesses, preset, schedule.stop_time(accesses))
    stray, notes = read_cycle.stray_edges(traces, accesses, vdd)
    for note in notes:
        print(f"stray edge: {note}")
    figures["stray_edges"] = stray
    figures["precharge_overlap_ps"] = read_cycle.precharge_overlap(traces, vdd) * 1e12

    all_reads, _ = read_cycle.expected(accesses, preset)
    rises = [(read_cycle.rise_time(time, traces[net("sae")], vdd, *read_cycle.cycle(entry), "sae"),
              f"the read of row {entry.row} at edge {entry.edge}") for entry, _ in all_reads]
    value, where = worst.worst(rises, larger_is_worse=True)
    figures["sae_edge_ps"] = value * 1e12
    print(f"slowest sae: {where}")

    figures |= split_figures(traces, vdd, all_reads)
    figures |= share_figures(traces, vdd, all_reads)
    figures |= read_figures(traces, vdd, all_reads)
    figures |= write_figures(traces, [entry for entry in accesses if entry.write])
    return figures


if __name__ == "__main__":
    main(measure)
