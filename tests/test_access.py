import numpy as np
import pytest

from casefiles import columns
from poisebank.access import (MeasureError, NoEdge, QMoved, bits_wrong, check_span, clock_edges, crossings,
                              edge_delays, held, levels_at)

VDD = 1.2


def outputs(traces, *names):
    return {name: traces[name] for name in names}


def test_crossings_rising_and_falling():
    ramp = columns("access_ramp.csv")
    assert crossings(ramp["time"], ramp["rise"], 0.6, +1) == pytest.approx([1.5e-9], abs=1e-15)
    assert len(crossings(ramp["time"], ramp["rise"], 0.6, -1)) == 0
    assert crossings(ramp["time"], ramp["fall"], 0.3, -1) == pytest.approx([1.75e-9], abs=1e-15)


def test_sample_exactly_at_the_level_is_one_crossing():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    assert crossings(time, [0.0, 0.6, 1.2, 0.6, 0.0], 0.6, +1) == pytest.approx([1e-9], abs=1e-15)
    assert crossings(time, [0.0, 0.6, 1.2, 0.6, 0.0], 0.6, -1) == pytest.approx([3e-9], abs=1e-15)
    # touching the level without passing it is a crossing only on the way there
    assert crossings(time, [0.0, 0.6, 0.0, 0.3, 0.0], 0.6, +1) == pytest.approx([1e-9], abs=1e-15)
    assert len(crossings(time, [0.0, 0.6, 0.0, 0.3, 0.0], 0.6, -1)) == 0


def test_crossings_bad_direction():
    ramp = columns("access_ramp.csv")
    with pytest.raises(MeasureError, match="direction must be"):
        crossings(ramp["time"], ramp["rise"], 0.5, 0)


def test_clock_edges():
    clock = columns("access_clock.csv")
    assert clock_edges(clock["time"], clock["clk"], VDD) == pytest.approx([1.0625e-9, 5.0625e-9], abs=1e-15)


def test_known_delays_both_edges():
    traces = columns("access_known_delays.csv")
    delays = edge_delays(traces["time"], outputs(traces, "q0", "q1"), VDD, 2e-9, 8e-9)
    # rising reaches 90% at start + 0.9 * 0.25 ns; falling reaches 10% at start + 0.9 * 0.5 ns
    assert delays["q0"] == pytest.approx(1.225e-9, abs=2e-12)
    assert delays["q1"] == pytest.approx(2.45e-9, abs=2e-12)


def test_last_edge_in_window_wins():
    traces = columns("access_pulse.csv")
    pulse = outputs(traces, "q")
    assert edge_delays(traces["time"], pulse, VDD, 2e-9, 8e-9)["q"] == pytest.approx(4.225e-9, abs=2e-12)
    assert edge_delays(traces["time"], pulse, VDD, 2e-9, 5e-9)["q"] == pytest.approx(1.225e-9, abs=2e-12)


def step(level_from, level_to):
    """A 0.2 ns ramp from level_from to level_to (shares of VDD) at 3 ns, on a 20 ps grid to 8 ns."""
    time = np.round(np.arange(401) * 20e-12, 15)
    return time, VDD * np.interp(time, [0, 3e-9, 3.2e-9, 8e-9], [level_from, level_from, level_to, level_to])


@pytest.mark.parametrize("level_from, level_to, delay", [
    (0.0, 0.91, 3e-9 + 0.2e-9 * 0.9 / 0.91),
    (1.0, 0.09, 3e-9 + 0.2e-9 * 0.9 / 0.91),
    (0.0, 1.0, 3.18e-9),
    (1.0, 0.0, 3.18e-9),
])
def test_edge_just_past_90_or_10_percent(level_from, level_to, delay):
    time, trace = step(level_from, level_to)
    found = edge_delays(time, {"q": trace}, VDD, 1e-9, 8e-9)
    assert found["q"] == pytest.approx(delay - 1e-9, abs=1e-14)


@pytest.mark.parametrize("level_from, level_to", [(0.0, 0.89), (1.0, 0.11)])
def test_edge_short_of_90_or_10_percent_is_no_edge(level_from, level_to):
    time, trace = step(level_from, level_to)
    with pytest.raises(NoEdge, match="q"):
        edge_delays(time, {"q": trace}, VDD, 1e-9, 8e-9)


def test_edge_window_is_open_at_launch_and_closed_at_end():
    time, trace = step(0.0, 1.0)
    # the 90% crossing lies at 3.18 ns
    assert edge_delays(time, {"q": trace}, VDD, 3.17e-9, 3.18e-9)["q"] == pytest.approx(0.01e-9, abs=1e-15)
    with pytest.raises(NoEdge):
        edge_delays(time, {"q": trace}, VDD, 3.18e-9, 4e-9)
    with pytest.raises(NoEdge):
        edge_delays(time, {"q": trace}, VDD, 1e-9, 3.17e-9)


def test_edge_before_launch_does_not_count():
    traces = columns("access_early_edge.csv")
    with pytest.raises(NoEdge, match="q0"):
        edge_delays(traces["time"], outputs(traces, "q0", "q1"), VDD, 2e-9, 8e-9)


def test_bit_that_never_toggles():
    traces = columns("access_stuck_bits.csv")
    with pytest.raises(NoEdge) as caught:
        edge_delays(traces["time"], outputs(traces, "q0", "q1", "q2"), VDD, 2e-9, 8e-9)
    assert "q1" in str(caught.value) and "q2" in str(caught.value) and "q0" not in str(caught.value)


def test_half_swing_is_no_edge():
    traces = columns("access_half_swing.csv")
    with pytest.raises(NoEdge):
        edge_delays(traces["time"], outputs(traces, "q"), VDD, 2e-9, 8e-9)


def test_held_quiet_trace():
    traces = columns("access_held.csv")
    moves = held(traces["time"], {"q": traces["quiet"]}, VDD, 2e-9, 8e-9)
    assert moves["q"] == pytest.approx(0.05 * VDD, rel=1e-6, abs=0)


def test_held_trace_that_moves():
    traces = columns("access_held.csv")
    with pytest.raises(QMoved, match="moved") as caught:
        held(traces["time"], outputs(traces, "still", "moved"), VDD, 2e-9, 8e-9)
    assert "still" not in str(caught.value)


def test_held_moves_after_window():
    traces = columns("access_held.csv")
    assert held(traces["time"], {"q": traces["late"]}, VDD, 2e-9, 8e-9)["q"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("move, raised", [(0.09, False), (-0.09, False), (0.11, True), (-0.11, True)])
def test_held_bound_is_10_percent(move, raised):
    time, trace = step(0.5, 0.5 + move)
    if raised:
        with pytest.raises(QMoved, match="q"):
            held(time, {"q": trace}, VDD, 2e-9, 6e-9)
    else:
        assert held(time, {"q": trace}, VDD, 2e-9, 6e-9)["q"] == pytest.approx(abs(move) * VDD, abs=1e-9)


def test_levels_just_inside_and_outside_10_and_90_percent():
    time = [0.0, 1e-9]
    traces = [[share * VDD] * 2 for share in (0.09, 0.11, 0.89, 0.91, 0.5)]
    assert levels_at(time, traces, VDD, 0.5e-9) == [0, None, None, 1, None]


@pytest.mark.parametrize("moment, levels", [(1.05e-9, [0, 1]), (1.5e-9, [None, None]), (1.95e-9, [1, 0])])
def test_levels_at(moment, levels):
    ramp = columns("access_ramp.csv")
    assert levels_at(ramp["time"], [ramp["rise"], ramp["fall"]], VDD, moment) == levels


def test_level_asked_after_the_trace_ends():
    ramp = columns("access_ramp.csv")
    with pytest.raises(MeasureError):
        levels_at(ramp["time"], [ramp["rise"]], VDD, 10.5e-9)


def test_bits_wrong_counts_a_level_between_the_rails():
    assert bits_wrong([1, 0, None, 1], 0b1011) == [1, 2]
    assert bits_wrong([1, 1, 0, 1], 0b1011) == []
    assert bits_wrong([0, 0, 0, 0], 0b1011) == [0, 1, 3]


def test_check_span():
    time = columns("access_ramp.csv")["time"]
    check_span(time, 0, 10e-9 + 0.5e-12)
    with pytest.raises(MeasureError):
        check_span(time, 0, 10.1e-9)
    with pytest.raises(MeasureError):
        check_span(time[4:], 0, 10e-9)
