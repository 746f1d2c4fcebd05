import numpy as np
import pytest

from poisebank import read_cycle, schedule
from poisebank.access import MeasureError
from poisebank.post.common import BenchError
from poisebank.read_cycle import net

VDD = 1.2
NS = 1e-9


def line(time, knots):
    """A trace through (ns, volts) knots, flat before the first and after the last."""
    moments, levels = zip(*knots)
    return np.interp(time, np.array(moments) * NS, levels)


def pulse(time, rise, fall, height=VDD, base=0.0, ramp=0.1):
    return line(time, [(0, base), (rise, base), (rise + ramp, height), (fall, height), (fall + ramp, base)])


# expected words

def test_reads_see_earlier_writes():
    accesses = [schedule.Access(3, True, 5, 0x1234), schedule.Access(4, False, 5), schedule.Access(5, False, 6),
                schedule.Access(6, True, 5, 0x4321), schedule.Access(7, False, 5)]
    reads, written = read_cycle.expected(accesses, {5: 0xAAAA, 6: 0x5555})
    assert [(entry.edge, word) for entry, word in reads] == [(4, 0x1234), (5, 0x5555), (7, 0x4321)]
    assert written == {5: 0x4321}


# one rising edge a read: a read of row 2 from 10 to 30 ns, an idle cycle, and a write of row 5 from 50 to 70 ns

EDGE_ACCESSES = [schedule.Access(0, False, 2), schedule.Access(2, True, 5, 0x00FF)]
EDGE_TIME = np.round(np.arange(0, 1401) * 0.05 * NS, 15)


def edge_run():
    traces = {"time": EDGE_TIME, **{name: np.zeros_like(EDGE_TIME) for name in read_cycle.edge_traces()}}
    traces[net("wlen")] = pulse(EDGE_TIME, 10.5, 11.5) + pulse(EDGE_TIME, 50.5, 60.5)
    traces[net("wl2")] = pulse(EDGE_TIME, 10.8, 11.7)
    traces[net("dwl")] = pulse(EDGE_TIME, 10.8, 11.7)
    traces[net("sae")] = pulse(EDGE_TIME, 11.0, 20.6)
    traces[net("wl5")] = pulse(EDGE_TIME, 50.8, 60.5)
    return traces


def test_one_edge_each_is_no_stray():
    assert read_cycle.stray_edges(edge_run(), EDGE_ACCESSES, VDD) == (0, [])


@pytest.mark.parametrize("name, rise, height, count", [
    ("wlen", 13.0, VDD, 1),        # a second wlen in the read
    ("wl2", 14.0, VDD, 1),         # the read row opens again
    ("sae", 55.0, VDD, 1),         # sae in the write
    ("dwl", 51.0, VDD, 1),         # the dummy row in the write
    ("wl9", 12.0, 0.51 * VDD, 1),  # another row, just over half the supply
    ("wl9", 12.0, 0.49 * VDD, 0),  # and just under
    ("wl5", 5.0, VDD, 1),          # before the first access
    ("wl5", 40.0, VDD, 1),         # in the idle cycle
])
def test_extra_edge(name, rise, height, count):
    traces = edge_run()
    traces[net(name)] = traces[net(name)] + pulse(EDGE_TIME, rise, rise + 0.5, height)
    found, notes = read_cycle.stray_edges(traces, EDGE_ACCESSES, VDD)
    assert found == count
    assert len(notes) == count


@pytest.mark.parametrize("name, start, end", [
    ("wlen", 10, 30), ("wl2", 10, 30), ("dwl", 10, 30), ("sae", 10, 30), ("wlen", 50, 70), ("wl5", 50, 70),
])
def test_missing_edge(name, start, end):
    traces = edge_run()
    cycle = (EDGE_TIME >= start * NS) & (EDGE_TIME <= end * NS)
    traces[net(name)] = np.where(cycle, 0.0, traces[net(name)])
    assert read_cycle.stray_edges(traces, EDGE_ACCESSES, VDD)[0] == 1


def test_missing_and_extra_edges_add_up():
    traces = edge_run()
    traces[net("dwl")] = np.zeros_like(EDGE_TIME)
    traces[net("sae")] = traces[net("sae")] + pulse(EDGE_TIME, 55.0, 55.5)
    found, notes = read_cycle.stray_edges(traces, EDGE_ACCESSES, VDD)
    assert found == 2
    assert notes == [f"{net('dwl')} rises 0 times in the read of row 2 at edge 0, where 1 is expected",
                     f"{net('sae')} rises 1 times in the write of row 5 at edge 2, where 0 is expected"]


def test_edges_are_judged_at_half_the_supply_given():
    # every trace scaled to 1.32 V, and WL9 to 0.61 V, over half of 1.2 V but under half of 1.32 V
    traces = {name: trace * 1.1 if name != "time" else trace for name, trace in edge_run().items()}
    traces[net("wl9")] = pulse(EDGE_TIME, 12.0, 12.5, 0.61)
    assert read_cycle.stray_edges(traces, EDGE_ACCESSES, 1.32)[0] == 0
    assert read_cycle.stray_edges(traces, EDGE_ACCESSES, VDD)[0] == 1


def test_missing_edge_trace_fails():
    traces = edge_run()
    del traces[net("wl9")]
    with pytest.raises(BenchError, match=r"wl9"):
        read_cycle.stray_edges(traces, EDGE_ACCESSES, VDD)


# precharge against the wordlines, on points 1 ns apart: pre_n falls from the supply at 2 ns to 0 at
# 3 ns and crosses half of it at 2.5 ns

OVERLAP_TIME = np.arange(0, 11) * NS


def overlap_run(**changes):
    traces = {"time": OVERLAP_TIME, net("pre_n"): line(OVERLAP_TIME, [(2, VDD), (3, 0)])}
    for row in range(schedule.WORDS):
        traces[net(f"wl{row}")] = np.zeros_like(OVERLAP_TIME)
        traces[net(f"wlb{row}")] = np.full_like(OVERLAP_TIME, VDD)
    traces[net("dwl")] = np.zeros_like(OVERLAP_TIME)
    traces[net("dwlb")] = np.full_like(OVERLAP_TIME, VDD)
    for name, knots in changes.items():
        traces[net(name)] = line(OVERLAP_TIME, knots)
    return traces


# wl falls from the supply at 2 ns to 0 at 4 ns, under 10% at 3.8 ns; wlb rises from 0 at 2 ns to
# the supply at 5 ns, over 90% at 4.7 ns
CLOSING = [(2, VDD), (4, 0)]
OPENING = [(2, 0), (5, VDD)]


@pytest.mark.parametrize("changes, picoseconds", [
    ({}, 0.0),
    ({"wl7": CLOSING}, 1300.0),
    ({"wlb3": OPENING}, 2200.0),
    ({"dwl": CLOSING}, 1300.0),
    ({"dwlb": OPENING}, 2200.0),
    ({"wl7": CLOSING, "wlb7": OPENING}, 2200.0),
    ({"wl0": CLOSING, "wl15": [(2, VDD), (6, VDD), (7, 0)]}, 4400.0),
    ({"wl4": [(0, 0.11 * VDD)]}, 7500.0),
    ({"wl4": [(0, 0.09 * VDD)]}, 0.0),
    ({"wlb4": [(0, 0.89 * VDD)]}, 7500.0),
    ({"wlb4": [(0, 0.91 * VDD)]}, 0.0),
])
def test_known_overlap(changes, picoseconds):
    found = read_cycle.precharge_overlap(overlap_run(**changes), VDD)
    assert found * 1e12 == pytest.approx(picoseconds, abs=1.0)


@pytest.mark.parametrize("least, picoseconds", [
    # pre_n dips from the supply at 2 ns to least at 3 ns and back at 4 ns, with WL7 open all through;
    # at 49% it is under half the supply from 2.9804 to 3.0196 ns
    (0.49, 39.2157),
    (0.51, 0.0),
])
def test_precharge_on_under_half_the_supply(least, picoseconds):
    traces = overlap_run(wl7=[(0, VDD)])
    traces[net("pre_n")] = line(OVERLAP_TIME, [(2, VDD), (3, least * VDD), (4, VDD)])
    assert read_cycle.precharge_overlap(traces, VDD) * 1e12 == pytest.approx(picoseconds, abs=1.0)


def test_missing_overlap_trace_fails():
    traces = overlap_run()
    del traces[net("dwlb")]
    with pytest.raises(BenchError, match=r"dwlb"):
        read_cycle.precharge_overlap(traces, VDD)


# splits of a read of row 15 from 30 to 50 ns: iso crosses half the supply at 31.05 ns after a pulse
# in the cycle before and before a second one at 45 ns, sae at 31.15 ns, and the pulled bitline
# falls by depth volts over 0.4 ns from 30.85 ns, the amplifier input following it

SPLIT_ENTRY = schedule.Access(1, False, 15)
SPLIT_TIME = np.round(np.arange(0, 5001) * 0.01 * NS, 15)


def fall(depth):
    return line(SPLIT_TIME, [(30.85, VDD), (31.25, VDD - depth), (32.0, VDD - depth), (32.2, VDD)])


def split_run(pulled):
    """pulled maps a column to (the line pulled, bl or blb, and its depth)."""
    traces = {"time": SPLIT_TIME,
              net("iso"): pulse(SPLIT_TIME, 15.0, 25.0) + pulse(SPLIT_TIME, 31.0, 40.6) + pulse(SPLIT_TIME, 45.0, 46.0),
              net("sae"): pulse(SPLIT_TIME, 31.1, 40.6)}
    for column, (which, depth) in pulled.items():
        low = fall(depth)
        high = np.full_like(SPLIT_TIME, VDD)
        bl, blb = (low, high) if which == "bl" else (high, low)
        traces |= {net(f"bl{column}"): bl, net(f"blb{column}"): blb, net(f"so{column}"): bl, net(f"sob{column}"): blb}
    return traces


def test_split_at_iso_and_on_the_bitlines_at_sae():
    # column 0 reads a 1 with blb 0.2 V down, column 7 a 0 with bl 0.1 V down
    traces = split_run({0: ("blb", 0.2), 7: ("bl", 0.1)})
    found = read_cycle.splits(traces, SPLIT_ENTRY, 0x0001, VDD, (0, 7))
    assert found[0] == pytest.approx((0.100, 0.150), abs=1e-6)
    assert found[7] == pytest.approx((0.050, 0.075), abs=1e-6)


def test_split_that_favours_the_other_bit_is_negative():
    traces = split_run({0: ("bl", 0.2), 7: ("blb", 0.1)})
    found = read_cycle.splits(traces, SPLIT_ENTRY, 0x0001, VDD, (0, 7))
    assert found[0] == pytest.approx((-0.100, -0.150), abs=1e-6)
    assert found[7] == pytest.approx((-0.050, -0.075), abs=1e-6)


def test_read_without_iso_in_its_cycle_fails():
    traces = split_run({0: ("blb", 0.2)})
    traces[net("iso")] = pulse(SPLIT_TIME, 15.0, 25.0)
    with pytest.raises(BenchError, match="iso"):
        read_cycle.splits(traces, SPLIT_ENTRY, 0x0001, VDD, (0,))


def test_missing_split_trace_fails():
    traces = split_run({0: ("blb", 0.2)})
    with pytest.raises(BenchError, match=r"so7"):
        read_cycle.splits(traces, SPLIT_ENTRY, 0x0001, VDD, (0, 7))


# rise time: a glitch to 40% at 0.5 ns, then 10% at 1.1 ns, 50% at 1.2 ns and 90% at 1.5 ns

RISE_TIME = np.round(np.arange(0, 301) * 0.01 * NS, 15)
RISE = line(RISE_TIME, [(0.4, 0), (0.5, 0.48), (0.6, 0.48), (0.7, 0), (1.0, 0), (1.1, 0.12), (1.2, 0.6),
                        (1.5, 1.08), (1.6, VDD)])


def test_rise_from_10_to_90_percent():
    assert read_cycle.rise_time(RISE_TIME, RISE, VDD, 0, 3 * NS) == pytest.approx(0.4 * NS, abs=1e-13)


def test_rise_that_stops_short_of_90_percent_fails():
    with pytest.raises(BenchError, match="10 to 90%"):
        read_cycle.rise_time(RISE_TIME, np.minimum(RISE, 1.07), VDD, 0, 3 * NS, "sae")


def test_no_rise_in_the_window_fails():
    with pytest.raises(BenchError, match="sae"):
        read_cycle.rise_time(RISE_TIME, RISE, VDD, 1.25 * NS, 3 * NS, "sae")


# lowest bitline, on points 1 ns apart: bl0 is 0.2 V at 1 ns and 0.9 V at 4 ns, bl1 0.3 V at 7 ns

LOW_TIME = np.arange(0, 11) * NS
LOW_TRACES = {"time": LOW_TIME, "v(bl0)": line(LOW_TIME, [(0, VDD), (1, 0.2), (2, VDD), (3, VDD), (4, 0.9), (5, VDD)]),
              "v(bl1)": line(LOW_TIME, [(6, VDD), (7, 0.3), (8, VDD)])}


@pytest.mark.parametrize("start, end, volts", [
    (1.5, 6.5, 0.70),  # bl0 at the window's start
    (2.5, 6.5, 0.75),  # bl1 at its end
    (2.5, 5.5, 0.90),  # bl0 inside
    (0.5, 7.5, 0.20),
])
def test_lowest_bitline_in_a_window(start, end, volts):
    found = read_cycle.lowest(LOW_TRACES, ["v(bl0)", "v(bl1)"], start * NS, end * NS)
    assert found == pytest.approx(volts, abs=1e-9)


def test_lowest_of_a_run_short_of_its_window_fails():
    with pytest.raises(MeasureError, match="does not cover"):
        read_cycle.lowest(LOW_TRACES, ["v(bl0)"], 5 * NS, 12 * NS)


def test_lowest_without_its_trace_fails():
    with pytest.raises(BenchError, match=r"bl2"):
        read_cycle.lowest(LOW_TRACES, ["v(bl0)", "v(bl2)"], 1 * NS, 2 * NS)


# cycles that must leave Q alone

def test_quiet_cycles_are_writes_and_reads_of_the_word_before():
    accesses = [schedule.Access(0, False, 0), schedule.Access(1, False, 1), schedule.Access(2, True, 1, 0x0F0F),
                schedule.Access(3, False, 2), schedule.Access(4, False, 1), schedule.Access(5, False, 3),
                schedule.Access(6, False, 0), schedule.Access(7, False, 4)]
    preset = {0: 0xAAAA, 1: 0xAAAA, 2: 0x0F0F, 3: 0x1234, 4: 0x1234}
    # row 1 repeats row 0, then the write, then row 1 repeats row 2 after the write; row 4 matches row 3
    # but follows row 0
    assert [entry.edge for entry in read_cycle.quiet_cycles(accesses, preset)] == [1, 2, 4]


def test_first_read_is_never_quiet():
    accesses = [schedule.Access(0, False, 3)]
    assert read_cycle.quiet_cycles(accesses, {3: 0x0000}) == []


def test_critical_path_holds_q_through_its_write_and_the_read_of_row_1():
    quiet = read_cycle.quiet_cycles(schedule.critical_path(), schedule.critical_path_preset())
    assert [(entry.edge, entry.write, entry.row) for entry in quiet] == [(2, True, 15), (3, False, 1)]


# Q held over a read of row 1 from 30 to 50 ns: Q alternates, and one bit dips by a share of the supply
# 15 ns into the cycle

HELD_ENTRY = schedule.Access(1, False, 1)
HELD_TIME = np.round(np.arange(0, 6001) * 0.01 * NS, 15)


def held_run(bit=None, dip=0.0, at=45.0):
    traces = {"time": HELD_TIME}
    for index, name in enumerate(read_cycle.Q):
        traces[name] = np.full_like(HELD_TIME, VDD * (index % 2))
    if bit is not None:
        high = bit % 2
        level = VDD - dip * VDD if high else dip * VDD
        traces[read_cycle.Q[bit]] = line(HELD_TIME, [(at, VDD * high), (at + 0.1, level), (at + 0.3, level),
                                                    (at + 0.4, VDD * high)])
    return traces


@pytest.mark.parametrize("bit, dip", [(None, 0.0), (5, 0.09), (6, 0.09)])
def test_q_that_stays_within_10_percent_holds(bit, dip):
    moves = read_cycle.q_held(held_run(bit, dip), HELD_ENTRY, VDD, 30 * NS, 50 * NS)
    assert max(moves.values()) == pytest.approx(dip * VDD, abs=1e-9)


@pytest.mark.parametrize("bit", [5, 6])
def test_q_that_moves_over_10_percent_fails(bit):
    with pytest.raises(BenchError, match=rf"read of row 1 at edge 1.*v\(q{bit}\)"):
        read_cycle.q_held(held_run(bit, 0.11), HELD_ENTRY, VDD, 30 * NS, 50 * NS)


def test_q_moving_outside_the_window_is_not_judged():
    assert read_cycle.q_held(held_run(5, 0.5, at=51.0), HELD_ENTRY, VDD, 30 * NS, 50 * NS)["v(q5)"] == 0.0


def test_q_held_without_a_q_trace_fails():
    traces = held_run()
    del traces["v(q11)"]
    with pytest.raises(BenchError, match=r"q11"):
        read_cycle.q_held(traces, HELD_ENTRY, VDD, 30 * NS, 50 * NS)


# The close of a read of row 15 from 30 to 50 ns. iso rises from 31.0 ns over 0.1 ns (90% at
# 31.09 ns) and falls from 40.5 ns (90% at 40.51 ns). sae rises from 31.1 ns and falls from 40.6 ns
# over 0.2 ns (10% at 40.78 ns). WL15 falls from 31.5 ns over 0.2 ns (10% at 31.68 ns) and WLB15 rises
# from 31.55 ns over 0.2 ns (90% at 31.73 ns). Row 14's pair closes 1 ns later, as a decoy.

CLOSE_ENTRY = schedule.Access(1, False, 15)
CLOSE_TIME = np.round(np.arange(0, 6001) * 0.01 * NS, 15)


def close_run(**knots):
    traces = {"time": CLOSE_TIME,
              net("iso"): line(CLOSE_TIME, [(31.0, 0), (31.1, VDD), (40.5, VDD), (40.6, 0)]),
              net("sae"): line(CLOSE_TIME, [(31.1, 0), (31.2, VDD), (40.6, VDD), (40.8, 0)]),
              net("wl15"): line(CLOSE_TIME, [(30.8, 0), (30.9, VDD), (31.5, VDD), (31.7, 0)]),
              net("wlb15"): line(CLOSE_TIME, [(30.8, VDD), (30.9, 0), (31.55, 0), (31.75, VDD)]),
              net("wl14"): line(CLOSE_TIME, [(30.8, 0), (30.9, VDD), (32.5, VDD), (32.7, 0)]),
              net("wlb14"): line(CLOSE_TIME, [(30.8, VDD), (30.9, 0), (32.55, 0), (32.75, VDD)])}
    for name, points in knots.items():
        traces[net(name)] = line(CLOSE_TIME, points)
    return traces


def iso_after_sae_ps(traces, entry=CLOSE_ENTRY):
    return read_cycle.iso_after_sae(traces, entry, VDD) * 1e12


def close_ps(traces, entry=CLOSE_ENTRY):
    return read_cycle.wordline_close(traces, entry, VDD) * 1e12


@pytest.mark.parametrize("knots, picoseconds", [
    ({}, -270.0),
    ({"iso": [(31.0, 0), (31.1, VDD), (41.2, VDD), (41.3, 0)]}, 430.0),
    # sae falls faster, over 0.1 ns, so 10% comes at 40.69 ns
    ({"sae": [(31.1, 0), (31.2, VDD), (40.6, VDD), (40.7, 0)]}, -180.0),
    # iso left closed by the access before falls at 30.5 ns, before its rise
    ({"iso": [(0, VDD), (30.5, VDD), (30.6, 0), (31.0, 0), (31.1, VDD), (40.5, VDD), (40.6, 0)]}, -270.0),
    # sae still high from the access before falls at 30.3 ns, before its rise
    ({"sae": [(0, VDD), (30.3, VDD), (30.4, 0), (31.1, 0), (31.2, VDD), (40.6, VDD), (40.8, 0)]}, -270.0),
    # iso dips to 91% at 35 ns and stays closed; to 89% it opens 0.0909 ns into the dip
    ({"iso": [(31.0, 0), (31.1, VDD), (35.0, VDD), (35.1, 0.91 * VDD), (35.2, VDD), (40.5, VDD), (40.6, 0)]}, -270.0),
    ({"iso": [(31.0, 0), (31.1, VDD), (35.0, VDD), (35.1, 0.89 * VDD), (35.2, VDD), (40.5, VDD), (40.6, 0)]},
     (35.0 + 0.1 * 0.1 / 0.11 - 40.78) * 1e3),
    # sae dips to 11% at 36 ns and is not down; to 9% it is down 0.0989 ns into the dip
    ({"sae": [(31.1, 0), (31.2, VDD), (36.0, VDD), (36.1, 0.11 * VDD), (36.2, VDD), (40.6, VDD), (40.8, 0)]}, -270.0),
    ({"sae": [(31.1, 0), (31.2, VDD), (36.0, VDD), (36.1, 0.09 * VDD), (36.2, VDD), (40.6, VDD), (40.8, 0)]},
     (40.51 - 36.0 - 0.1 * 0.9 / 0.91) * 1e3),
    # iso closing again in the next cycle changes nothing
    ({"iso": [(31.0, 0), (31.1, VDD), (40.5, VDD), (40.6, 0), (51.0, 0), (51.1, VDD), (52.0, VDD), (52.1, 0)]},
     -270.0),
])
def test_iso_after_sae(knots, picoseconds):
    assert iso_after_sae_ps(close_run(**knots)) == pytest.approx(picoseconds, abs=0.01)


@pytest.mark.parametrize("knots, trace", [
    ({"iso": [(31.0, 0), (31.1, VDD)]}, "iso"),                                      # never opens
    ({"iso": [(31.0, 0), (31.1, VDD), (50.0, VDD), (50.2, 0)]}, "iso"),              # opens after the cycle
    ({"iso": [(31.0, 0), (31.1, 0.89 * VDD), (40.5, 0.89 * VDD), (40.6, 0)]}, "iso"),  # never over 90%
    ({"sae": [(31.1, 0), (31.2, VDD), (40.6, VDD), (40.8, 0.11 * VDD)]}, "sae"),      # never under 10%
    ({"sae": [(0, 0)]}, "sae"),                                                       # never fires
])
def test_iso_after_sae_without_its_crossing_fails(knots, trace):
    with pytest.raises(BenchError, match=rf"{trace} in the read of row 15 at edge 1"):
        iso_after_sae_ps(close_run(**knots))


@pytest.mark.parametrize("name", ["iso", "sae"])
def test_iso_after_sae_without_its_trace_fails(name):
    traces = close_run()
    del traces[net(name)]
    with pytest.raises(BenchError, match=rf"no trace v\(xdut\.xcore\.{name}\)"):
        iso_after_sae_ps(traces)


EARLY_WLB = [(30.8, VDD), (30.9, 0), (31.45, 0), (31.65, VDD)]


@pytest.mark.parametrize("knots, picoseconds", [
    ({}, 640.0),
    # wlb15 rises sooner, 90% at 31.63 ns, so wl15 closes the pair
    ({"wlb15": EARLY_WLB}, 590.0),
    # iso closes 0.1 ns later, 90% at 31.19 ns
    ({"iso": [(31.1, 0), (31.2, VDD), (40.5, VDD), (40.6, 0)]}, 540.0),
    # with wlb15 at 90% by 31.63 ns, wl15 stops at 11% and falls on from 31.9 ns (10% at 31.9091 ns); at 9% it
    # is closed at 31.6978 ns
    ({"wl15": [(30.8, 0), (30.9, VDD), (31.5, VDD), (31.7, 0.11 * VDD), (31.9, 0.11 * VDD), (32.0, 0)],
      "wlb15": EARLY_WLB}, (31.9 + 0.1 * 0.01 / 0.11 - 31.09) * 1e3),
    ({"wl15": [(30.8, 0), (30.9, VDD), (31.5, VDD), (31.7, 0.09 * VDD), (31.9, 0.09 * VDD), (32.0, 0)],
      "wlb15": EARLY_WLB}, (31.5 + 0.2 * 0.9 / 0.91 - 31.09) * 1e3),
    # wlb15 stops at 89% until 32.0 ns and then rises on (90% at 32.0182 ns); at 91% it is closed at 31.7265 ns
    ({"wlb15": [(30.8, VDD), (30.9, 0), (31.55, 0), (31.75, 0.89 * VDD), (32.0, 0.89 * VDD), (32.2, VDD)]},
     (32.0 + 0.2 * 0.01 / 0.11 - 31.09) * 1e3),
    ({"wlb15": [(30.8, VDD), (30.9, 0), (31.55, 0), (31.75, 0.91 * VDD), (32.0, 0.91 * VDD), (32.2, VDD)]},
     (31.55 + 0.2 * 0.9 / 0.91 - 31.09) * 1e3),
    # wl15 glitches to 5% just before iso closes, and that is no close
    ({"wl15": [(30.8, 0), (30.9, VDD), (30.95, 0.05 * VDD), (31.0, VDD), (31.5, VDD), (31.7, 0)]}, 640.0),
])
def test_wordline_close(knots, picoseconds):
    assert close_ps(close_run(**knots)) == pytest.approx(picoseconds, abs=0.01)


def test_wordline_close_takes_the_row_read():
    # the decoy row 14 closes 1 ns later than row 15
    assert close_ps(close_run(), schedule.Access(1, False, 14)) == pytest.approx(1640.0, abs=0.01)


@pytest.mark.parametrize("knots, trace", [
    ({"wl15": [(30.8, 0), (30.9, VDD)]}, "wl15"),                           # never falls
    ({"wl15": [(30.8, 0), (30.9, VDD), (31.0, VDD), (31.05, 0)]}, "wl15"),  # falls before iso closes
    ({"wlb15": [(30.8, VDD), (30.9, 0), (31.55, 0), (31.75, 0.89 * VDD)]}, "wlb15"),
    ({"iso": [(31.0, 0), (31.1, 0.89 * VDD), (40.5, 0.89 * VDD), (40.6, 0)]}, "iso"),
])
def test_wordline_close_without_its_crossing_fails(knots, trace):
    with pytest.raises(BenchError, match=rf"{trace} in the read of row 15 at edge 1"):
        close_ps(close_run(**knots))


@pytest.mark.parametrize("name", ["iso", "wl15", "wlb15"])
def test_wordline_close_without_its_trace_fails(name):
    traces = close_run()
    del traces[net(name)]
    with pytest.raises(BenchError, match=rf"no trace v\(xdut\.xcore\.{name}\)"):
        close_ps(traces)


# amplifier inputs

def test_high_inputs_follow_the_bit_read():
    assert read_cycle.high_inputs(0b0110, range(4)) == [net("sob0"), net("so1"), net("so2"), net("sob3")]
    assert read_cycle.high_inputs(0x8000, (0, 15)) == [net("sob0"), net("so15")]


# Input shares in the read of split_run: iso crosses 10% of the supply at 31.01 ns, 0.16 ns into the
# bitline's 0.4 ns fall, so the bitline split there is 0.4 of its depth (0.5 at iso's 50% and 0.6 at
# its 90%). The pulled input waits until 30.93 ns and then falls to share times that split at 31.01 ns,
# where it holds, so the share is exact there and nowhere else (0.93 of it at 31.00 ns, 0.8 at 50%).

def share_run(pulled):
    """pulled maps a column to (the line pulled, its depth and the input's share of it)."""
    traces = split_run({column: (which, depth) for column, (which, depth, _) in pulled.items()})
    for column, (which, depth, share) in pulled.items():
        side = "so" if which == "bl" else "sob"
        held = VDD - 0.4 * depth * share
        traces[net(f"{side}{column}")] = line(SPLIT_TIME, [(30.93, VDD), (31.01, held), (32.0, held), (32.2, VDD)])
    return traces


def test_input_share_where_iso_closes():
    # column 0 reads a 1 with blb 0.2 V down, column 7 a 0 with bl 0.1 V down
    traces = share_run({0: ("blb", 0.2, 0.6), 7: ("bl", 0.1, 0.45)})
    found = read_cycle.input_shares(traces, SPLIT_ENTRY, 0x0001, VDD, (0, 7))
    assert found == pytest.approx({0: 0.6, 7: 0.45}, abs=1e-6)


def test_input_share_favouring_the_other_bit_is_negative():
    # the inputs split the wrong way while the bitlines split the right way
    traces = share_run({0: ("blb", 0.2, 0.6)})
    traces[net("so0")], traces[net("sob0")] = traces[net("sob0")], traces[net("so0")]
    assert read_cycle.input_shares(traces, SPLIT_ENTRY, 0x0001, VDD, (0,)) == pytest.approx({0: -0.6}, abs=1e-6)


@pytest.mark.parametrize("pulled", [
    {0: ("bl", 0.2, 0.6)},   # the bitlines favour a 0 where a 1 is read
    {0: ("blb", 0.0, 0.6)},  # no split at all
])
def test_input_share_without_a_bitline_split_fails(pulled):
    with pytest.raises(BenchError, match=r"bitline split of column 0"):
        read_cycle.input_shares(share_run(pulled), SPLIT_ENTRY, 0x0001, VDD, (0,))


def test_input_share_without_iso_in_its_cycle_fails():
    traces = share_run({0: ("blb", 0.2, 0.6)})
    traces[net("iso")] = pulse(SPLIT_TIME, 15.0, 25.0)
    with pytest.raises(BenchError, match="iso in the read of row 15 at edge 1"):
        read_cycle.input_shares(traces, SPLIT_ENTRY, 0x0001, VDD, (0,))


@pytest.mark.parametrize("name", ["iso", "so7", "blb7"])
def test_input_share_without_its_trace_fails(name):
    traces = share_run({0: ("blb", 0.2, 0.6), 7: ("bl", 0.1, 0.45)})
    del traces[net(name)]
    with pytest.raises(BenchError, match=rf"no trace v\(xdut\.xcore\.{name}\)"):
        read_cycle.input_shares(traces, SPLIT_ENTRY, 0x0001, VDD, (0, 7))
