"""The read path over whole-macro runs: its edges, precharge against the wordlines, its splits and its close."""

import numpy as np

from . import access, resolved, schedule
from .post.common import BenchError, storage_names

CORE = "xdut.xcore"
Q = [f"v(q{bit})" for bit in range(schedule.BITS)]


def net(name, core=CORE):
    return f"v({core}.{name})"


def need(traces, names):
    missing = [name for name in names if name not in traces]
    if missing:
        raise BenchError(f"no trace {', '.join(missing)}")


def cycle(entry):
    """From the clock edge of an access to the next."""
    return schedule.edge_time(entry.edge), schedule.edge_time(entry.edge + 1)


def describe(entry):
    kind = "write" if entry.write else "read"
    return f"the {kind} of row {entry.row} at edge {entry.edge}"


def crossings_between(time, trace, level, direction, start, end):
    """Crossings of level in (start, end], rising for direction +1 and falling for -1."""
    found = access.crossings(time, trace, level, direction)
    return found[(found > start) & (found <= end)]


def rising(time, trace, level, start, end):
    return crossings_between(time, trace, level, +1, start, end)


def first_crossing(time, trace, level, direction, start, end, what="a trace"):
    found = crossings_between(time, trace, level, direction, start, end)
    if not len(found):
        way = "rising" if direction > 0 else "falling"
        raise BenchError(f"{what} has no {way} crossing of {level:.3f} V "
                         f"between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float(found[0])


def first_rising(time, trace, level, start, end, what="a trace"):
    return first_crossing(time, trace, level, +1, start, end, what)


def first_falling(time, trace, level, start, end, what="a trace"):
    return first_crossing(time, trace, level, -1, start, end, what)


# Expected words

def expected(accesses, preset):
    """(read, word) for every read, and the last word written to each row, with earlier writes applied."""
    rows, reads, written = dict(preset), [], {}
    for entry in accesses:
        if entry.write:
            rows[entry.row] = written[entry.row] = entry.data
        else:
            reads.append((entry, rows[entry.row]))
    return reads, written


def quiet_cycles(accesses, preset):
    """Accesses whose cycle must leave Q as it was: every write, and every read of the word read before it.

    Q is undefined before the first read, so the first read is never quiet.
    """
    reads, _ = expected(accesses, preset)
    unchanged = {entry for (entry, word), (_, before) in zip(reads[1:], reads) if word == before}
    return [entry for entry in accesses if entry.write or entry in unchanged]


def q_held(traces, entry, vdd, start, end):
    """Every Q bit's largest move over [start, end], which must stay within 10% of vdd.

    A larger move is a BenchError that names the access.
    """
    need(traces, ["time", *Q])
    try:
        return access.held(traces["time"], {name: traces[name] for name in Q}, vdd, start, end)
    except access.QMoved as moved:
        raise BenchError(f"Q must hold through {describe(entry)}, but {moved}") from moved


def check_words(traces, vdd, accesses, preset, end):
    """Each read's Q word, and each written row's cells just before end, against the data.

    Returns the words and bits checked, or raises BenchError naming every word that is wrong.
    """
    time = traces["time"]
    reads, written = expected(accesses, preset)
    wrong = []

    for entry, word in reads:
        moment = schedule.edge_time(entry.edge + 1) - access.SAMPLE_LEAD
        levels = access.levels_at(time, [traces[name] for name in Q], vdd, moment)
        missed = access.bits_wrong(levels, word)
        if missed:
            wrong.append(f"read of row {entry.row} at edge {entry.edge} misses bits {missed}")

    pairs = storage_names()
    for row, word in written.items():
        cells = pairs[row * schedule.BITS:(row + 1) * schedule.BITS]
        q = [access.value_at(time, traces[high], [end - access.SAMPLE_LEAD])[0] for high, _ in cells]
        qb = [access.value_at(time, traces[low], [end - access.SAMPLE_LEAD])[0] for _, low in cells]
        missed = access.bits_wrong(resolved.stored_bits(q, qb, vdd), word)
        if missed:
            wrong.append(f"row {row} ends without its data {word:#06x} in bits {missed}")

    words = len(reads) + len(written)
    if wrong:
        raise BenchError(f"{len(wrong)} of {words} words checked ({words * schedule.BITS} bits) are wrong: "
                         + "; ".join(wrong))
    return words, words * schedule.BITS


# One rising edge a read

def edge_traces(core=CORE):
    return [net("wlen", core), net("dwl", core), net("sae", core), *(net(f"wl{row}", core) for row in range(schedule.WORDS))]


def expected_edges(entry, core=CORE):
    """Rising edges that each trace shows in the cycle of an access; every other trace shows none."""
    edges = {net("wlen", core): 1, net(f"wl{entry.row}", core): 1}
    if not entry.write:
        edges |= {net("dwl", core): 1, net("sae", core): 1}
    return edges


def stray_edges(traces, accesses, vdd, core=CORE):
    """(count, notes) of the rising 50% crossings of wlen, dwl, sae and every row's wl that are missing or extra.

    Each access is judged over its own cycle, and a crossing outside every access's cycle is extra.
    """
    names = edge_traces(core)
    need(traces, ["time", *names])
    time = traces["time"]
    count, notes = 0, []
    for name in names:
        found = access.crossings(time, traces[name], 0.5 * vdd, +1)
        counted = np.zeros(len(found), dtype=bool)
        for entry in accesses:
            start, end = cycle(entry)
            inside = (found > start) & (found <= end)
            counted |= inside
            wanted, seen = expected_edges(entry, core).get(name, 0), int(inside.sum())
            if seen != wanted:
                kind = "write" if entry.write else "read"
                notes.append(f"{name} rises {seen} times in the {kind} of row {entry.row} at edge {entry.edge}, "
                             f"where {wanted} is expected")
                count += abs(seen - wanted)
        outside = int((~counted).sum())
        if outside:
            notes.append(f"{name} rises {outside} times outside every access")
            count += outside
    return count, notes


# Precharge against the wordlines

def precharge_overlap(traces, vdd, core=CORE):
    """Time over the run in seconds with precharge on while a wordline pair is open.

    Precharge is on while pre_n is under half of vdd, and a pair is open while its wl is over 10% of
    vdd or its wlb under 90%, the dummy row's pair included.
    """
    lines = [net(f"wl{row}", core) for row in range(schedule.WORDS)] + [net("dwl", core)]
    bars = [net(f"wlb{row}", core) for row in range(schedule.WORDS)] + [net("dwlb", core)]
    precharge = net("pre_n", core)
    need(traces, ["time", precharge, *lines, *bars])
    time = traces["time"]

    # Every threshold crossing joins the time points, so that between two neighbours each condition
    # holds or fails throughout, and the overlap comes out exact for traces linear between points.
    limits = [(precharge, 0.5 * vdd)] + [(name, 0.1 * vdd) for name in lines] + [(name, 0.9 * vdd) for name in bars]
    moments = [np.asarray(time, dtype=float)]
    for name, level in limits:
        moments += [access.crossings(time, traces[name], level, direction) for direction in (1, -1)]
    points = np.unique(np.concatenate(moments))
    middles = 0.5 * (points[:-1] + points[1:])

    def level(name):
        return np.interp(middles, time, traces[name])

    on = level(precharge) < 0.5 * vdd
    open_pair = np.zeros(len(middles), dtype=bool)
    for name in lines:
        open_pair |= level(name) > 0.1 * vdd
    for name in bars:
        open_pair |= level(name) < 0.9 * vdd
    return float(np.sum(np.diff(points)[on & open_pair]))


# Splits and edges of a read

def favoured(first, second, bit):
    """first - second signed positive where it favours bit: a 0 pulls the first line (bl, or so) low."""
    return second - first if bit == 0 else first - second


def splits(traces, entry, word, vdd, columns, core=CORE):
    """{column: (split at the amplifier inputs, split on the bitlines)} in volts for one read.

    The inputs so and sob are taken where iso first rises through half of vdd after the read's clock
    edge, and bl and blb where sae does.
    """
    names = [net("iso", core), net("sae", core)]
    names += [net(f"{line}{column}", core) for column in columns for line in ("so", "sob", "bl", "blb")]
    need(traces, ["time", *names])
    time = traces["time"]
    start, end = cycle(entry)
    closing = first_rising(time, traces[net("iso", core)], 0.5 * vdd, start, end, "iso")
    sensing = first_rising(time, traces[net("sae", core)], 0.5 * vdd, start, end, "sae")

    def at(line, column, moment):
        return float(access.value_at(time, traces[net(f"{line}{column}", core)], [moment])[0])

    found = {}
    for column in columns:
        bit = word >> column & 1
        inputs = favoured(at("so", column, closing), at("sob", column, closing), bit)
        bitlines = favoured(at("bl", column, sensing), at("blb", column, sensing), bit)
        found[column] = (inputs, bitlines)
    return found


def rise_time(time, trace, vdd, start, end, what="a trace"):
    """10 to 90% time of the first rise through half of vdd in (start, end]."""
    middle = first_rising(time, trace, 0.5 * vdd, start, end, what)
    low = rising(time, trace, 0.1 * vdd, start, middle)
    high = rising(time, trace, 0.9 * vdd, middle, end)
    if not len(low) or not len(high):
        raise BenchError(f"{what} does not rise from 10 to 90% around {middle * 1e9:.2f} ns")
    return float(high[0] - low[-1])


def lowest(traces, names, start, end):
    """Lowest value of any of the traces over [start, end], the window's ends interpolated."""
    need(traces, ["time", *names])
    time = traces["time"]
    access.check_span(time, start, end)
    inside = (time > start) & (time < end)
    least = np.inf
    for name in names:
        ends = np.interp([start, end], time, traces[name])
        least = min(least, float(np.min(ends)), float(np.min(traces[name][inside], initial=np.inf)))
    return least


# Closing a read

def iso_closed(traces, entry, vdd, names, core=CORE):
    """(time, end of the read's cycle, the read's name, iso's first rise through 90% of vdd in its cycle).

    names are the other traces that the caller reads, checked with iso's.
    """
    iso = net("iso", core)
    need(traces, ["time", iso, *names])
    time = traces["time"]
    start, end = cycle(entry)
    read = describe(entry)
    closed = first_rising(time, traces[iso], 0.9 * vdd, start, end, f"iso in {read}")
    return time, end, read, closed


def iso_after_sae(traces, entry, vdd, core=CORE):
    """Time from sae falling to iso opening in a read, negative when iso opens first.

    iso opens where it first falls through 90% of vdd after its first rise through 90% in the read's
    cycle, and sae is down where it first falls through 10% after its first rise through half of vdd.
    """
    iso, sae = net("iso", core), net("sae", core)
    time, end, read, closed = iso_closed(traces, entry, vdd, [sae], core)
    opened = first_falling(time, traces[iso], 0.9 * vdd, closed, end, f"iso in {read}")
    fired = first_rising(time, traces[sae], 0.5 * vdd, cycle(entry)[0], end, f"sae in {read}")
    down = first_falling(time, traces[sae], 0.1 * vdd, fired, end, f"sae in {read}")
    return opened - down


def wordline_close(traces, entry, vdd, core=CORE):
    """Time from iso closing in a read to its row's wordline pair closing.

    iso closes where it first rises through 90% of vdd in the read's cycle, and the pair is closed once
    wl has fallen through 10% and wlb risen through 90%, each taken at its first crossing after iso's.
    """
    line, bar = net(f"wl{entry.row}", core), net(f"wlb{entry.row}", core)
    time, end, read, closed = iso_closed(traces, entry, vdd, [line, bar], core)
    line_closed = first_falling(time, traces[line], 0.1 * vdd, closed, end, f"wl{entry.row} in {read}")
    bar_closed = first_rising(time, traces[bar], 0.9 * vdd, closed, end, f"wlb{entry.row} in {read}")
    return max(line_closed, bar_closed) - closed


def high_inputs(word, columns, core=CORE):
    """The amplifier input of each column that must stay high while word is read: so for a 1, sob for a 0."""
    return [net(f"{'so' if word >> column & 1 else 'sob'}{column}", core) for column in columns]


def input_shares(traces, entry, word, vdd, columns, core=CORE):
    """{column: split at the amplifier inputs over split on the bitlines} in one read, both where iso starts to close.

    That is where iso first rises through 10% of vdd in the read's cycle. From there on its edge lifts
    both inputs and the high bitline through the isolation gates, which is no lag of the inputs. A
    bitline split there that does not favour the bit read leaves no share to give, so it is a BenchError.
    """
    iso = net("iso", core)
    names = {column: [net(f"{line}{column}", core) for line in ("so", "sob", "bl", "blb")] for column in columns}
    need(traces, ["time", iso, *(name for group in names.values() for name in group)])
    time = traces["time"]
    moment = first_rising(time, traces[iso], 0.1 * vdd, *cycle(entry), f"iso in {describe(entry)}")

    shares = {}
    for column, group in names.items():
        so, sob, bl, blb = (float(access.value_at(time, traces[name], [moment])[0]) for name in group)
        inputs = favoured(so, sob, word >> column & 1)
        bitlines = favoured(bl, blb, word >> column & 1)
        if bitlines <= 0:
            raise BenchError(f"the bitline split of column {column} is {bitlines * 1e3:.1f} mV where iso starts to close "
                             f"in {describe(entry)}, so the amplifier inputs' share of it means nothing")
        shares[column] = inputs / bitlines
    return shares
