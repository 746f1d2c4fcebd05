"""Long access sequences on the whole macro, run as stretches of a few hundred nanoseconds.

Each stretch is a transient of its own on this run's $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The
first starts from reset, so that its first access is on the third edge after RST_N rises. Every
later stretch starts from the levels that the stretch before it left in every cell, ring cell,
output latch and sequencer flop, read from that stretch's raw file half a nanosecond before the
next rising edge, when the macro is idle.

ngspice stops some whole-macro transients with a time step too small at a point that moves with
the solver settings (failure note: time step too small on the clock). A stretch that stops is run
again from the same start with a largest step of 1 ns, then on the sparse solver, then with chgtol
1e-15; no rerun loosens a tolerance, and a stretch that stops at every setting fails the bench.
"""

import sys
from pathlib import Path

from poisebank import access, command, raw, resolved, schedule
from poisebank.access import MeasureError
from poisebank.post.common import resolved_cells, storage_names

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "checkerboard.sp"
ARRAY = "xdut.xcore.xarray"
CORE = "xdut.xcore"
SEQUENCER = "xdut.xseq"
Q = [f"v(q{bit})" for bit in range(schedule.BITS)]

# (what it is, .options line, largest step), tried in order on a stretch that ngspice stops
SETTINGS = (
    ("gear, reltol 1e-3, KLU, largest step 2 ns", ".options method=gear reltol=1e-3 klu", "2n"),
    ("the same with a largest step of 1 ns", ".options method=gear reltol=1e-3 klu", "1n"),
    ("the same on the sparse solver in place of KLU", ".options method=gear reltol=1e-3", "2n"),
    ("the same with chgtol 1e-15", ".options method=gear reltol=1e-3 chgtol=1e-15 klu", "2n"),
)
STRETCH_MINUTES = 30


class BenchError(MeasureError):
    """A stretch whose run does not give what the bench measures."""


# The accesses

def stretch(accesses, expected, first, end):
    """The accesses first to end (not included), and (access, word) of each of their reads.

    expected maps the index of each read in accesses to its word. The first stretch keeps its edges,
    after the reset preamble; the others start on their first edge, with the synchroniser running.
    """
    chosen, reads = [], []
    for offset, index in enumerate(range(first, end)):
        entry = accesses[index]
        if first:
            entry = schedule.Access(schedule.PRESET_FIRST_ACCESS + offset, entry.write, entry.row, entry.data)
        chosen.append(entry)
        if not entry.write:
            reads.append((entry, expected[index]))
    return chosen, reads


def wrong_bits(traces, reads, vdd):
    """(row, bit) of every Q bit that a read gets wrong, Q sampled where a capture flop takes it."""
    wrong = set()
    for entry, word in reads:
        moment = schedule.edge_time(entry.edge + 1) - access.SAMPLE_LEAD
        levels = access.levels_at(traces["time"], [traces[name] for name in Q], vdd, moment)
        wrong |= {(entry.row, bit) for bit in access.bits_wrong(levels, word)}
    return wrong


# The state carried from one stretch to the next

def cell_pairs():
    names = iter(storage_names(ARRAY))
    return {(row, column): next(names) for row in range(schedule.WORDS) for column in range(schedule.BITS)}


def ring_pairs(sites):
    return {site: (f"v({ARRAY}.x{site}_q)", f"v({ARRAY}.x{site}_qb)") for site in sites}


def latch_pairs():
    return {bit: (f"v({CORE}.xlatch{bit}.state)", f"v({CORE}.xlatch{bit}.state_n)") for bit in range(schedule.BITS)}


def flop_pairs(flops):
    """The slave loop of each flop: net5 holds Q and net2 its inverse in the kit's dfrbpq."""
    return {q_net: (f"v({SEQUENCER}.{instance}.net5)", f"v({SEQUENCER}.{instance}.net2)") for instance, q_net, _ in flops}


def stored(traces, pairs, moment, vdd, what):
    """The bit each (high, low) pair holds at moment; BenchError names any pair not 90% of vdd apart."""
    keys = list(pairs)
    time = traces["time"]
    high = [access.value_at(time, traces[pairs[key][0]], [moment])[0] for key in keys]
    low = [access.value_at(time, traces[pairs[key][1]], [moment])[0] for key in keys]
    bits = resolved.stored_bits(high, low, vdd)
    unresolved = [str(key) for key, bit in zip(keys, bits) if bit is None]
    if unresolved:
        raise BenchError(f"{what} between the rails at {moment * 1e9:.3f} ns: {', '.join(unresolved)}")
    return dict(zip(keys, bits))


def words(bits):
    """Row words from {(row, column): bit}."""
    rows = {row: 0 for row in range(schedule.WORDS)}
    for (row, column), bit in bits.items():
        rows[row] |= bit << column
    return rows


def carried(traces, moment, vdd, sites, flops):
    """(rows, ring, latch word, Q nets of the flops that are high) at moment."""
    rows = words(stored(traces, cell_pairs(), moment, vdd, "cells"))
    ring = stored(traces, ring_pairs(sites), moment, vdd, "ring cells")
    latch = sum(bit << column for column, bit in stored(traces, latch_pairs(), moment, vdd, "output latches").items())
    flop_high = {net for net, bit in stored(traces, flop_pairs(flops), moment, vdd, "sequencer flops").items() if bit}
    return rows, ring, latch, flop_high


# The runs

def deck(title, name, stimulus_path, setting):
    """benches/checkerboard.sp on this run's header and netlist, with one stretch's stimulus and a setting."""
    _, options, largest = setting
    lines = [f"{title}, {name}", f".include {command.header()}", f".include {command.setting('NETLIST')}",
             f".include {ROOT / 'spice' / 'poisebank.spice'}"]
    for line in DECK.read_text().splitlines()[1:]:
        words_of = line.split()
        first = words_of[0].lower() if words_of else ""
        if first == ".include" and words_of[1].startswith("../spice/"):
            continue
        if first == ".param" and words_of[1].startswith("vdd="):
            continue  # the header sets the corner's supplies
        if first == ".include" and words_of[1] == "checkerboard_stim.sp":
            line = f".include {stimulus_path}"
        elif first == ".options":
            line = options
        elif first == ".tran":
            line = f".tran 20p {{tstop}} 0 {largest}"
        elif first == "write":
            line = f"write {name}.raw"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_stretch(place, index, stimulus_lines, saved, stop, bench="checkerboard", title="poisebank checkerboard"):
    """Run one stretch, rerunning it at the next setting if ngspice stops; (traces, number of reruns)."""
    stimulus_path = place / f"{bench}_stim_{index}.sp"
    stimulus_path.write_text("\n".join(stimulus_lines) + "\n")
    for rerun, setting in enumerate(SETTINGS):
        name = f"{bench}_{index}" if not rerun else f"{bench}_{index}_rerun{rerun}"
        try:
            command.run(place, name, deck(title, name, stimulus_path, setting), minutes=STRETCH_MINUTES)
        except command.CommandError as failure:
            if "timestep too small" not in str(failure).lower():
                raise
            print(f"stretch {index + 1}: ngspice did not finish at {setting[0]}, see {name}.log", file=sys.stderr)
            continue
        traces = raw.read(place / f"{name}.raw", ["time", *saved])
        access.check_span(traces["time"], 0, stop)
        print(f"stretch {index + 1}: {setting[0]}", file=sys.stderr)
        return traces, rerun
    raise BenchError(f"stretch {index + 1} did not finish at any of the {len(SETTINGS)} settings")


def run(place, vdd, generator, bench, title, accesses, expected, stretches, rows, ring):
    """Run accesses in stretches from rows and ring; (cells read wrong, reruns, cells resolved).

    The output latches start at the inverse of the word that the first read expects, so that every
    Q bit must move.
    """
    sites = [site for site, _ in generator.ring_sites()]
    flops = generator.flops()
    pairs = [*cell_pairs().values(), *ring_pairs(sites).values(), *latch_pairs().values(), *flop_pairs(flops).values()]
    saved = ["v(clk)", *Q, *(name for pair in pairs for name in pair)]
    extra = [".save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]

    latch = expected[min(expected)] ^ 0xFFFF
    flop_high, reset = set(), None
    wrong, reruns, least_resolved = set(), 0, schedule.WORDS * schedule.BITS

    for index, (first, end) in enumerate(stretches):
        chosen, reads = stretch(accesses, expected, first, end)
        stop = schedule.stop_time(chosen)
        lines = generator.stimulus(chosen, rows, ring, latch, flop_high, reset) + ["", "* carried state"] + extra
        traces, rerun = run_stretch(place, index, lines, saved, stop, bench, title)
        reruns += rerun
        least_resolved = min(least_resolved, resolved_cells(traces, schedule.edge_time(chosen[0].edge), vdd, ARRAY))
        wrong |= wrong_bits(traces, reads, vdd)
        rows, ring, latch, flop_high = carried(traces, stop - access.SAMPLE_LEAD, vdd, sites, flops)
        reset = [(0, 1)]
    if least_resolved != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {least_resolved} of 256 cells are resolved when a stretch's first access starts")
    return wrong, reruns, least_resolved
