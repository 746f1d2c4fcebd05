import numpy as np
import pytest

from casefiles import columns
from poisebank.offset import OffsetError, decisions, offset

VDD = 1.2
DECISIONS = columns("offset_decisions.csv")
STEPS = DECISIONS["step"]


def stair(name):
    traces = columns(name)
    return traces["time"], traces["so"], traces["sob"], traces["sae"]


def made(name):
    return DECISIONS[name].astype(int)


@pytest.mark.parametrize("name, expected", [("offset_plus_8mv.csv", 0.008), ("offset_minus_12mv.csv", -0.012),
                                            ("offset_plus_0p5mv.csv", 0.0)])
def test_known_offset(name, expected):
    found = decisions(*stair(name), VDD)
    assert len(found) == len(STEPS)
    assert offset(STEPS, found) == pytest.approx(expected, abs=1e-9)


def test_decisions_follow_so():
    found = decisions(*stair("offset_plus_8mv.csv"), VDD)
    assert list(found[:24]) == [-1] * 24
    assert list(found[24:]) == [1] * 16


def test_unresolved_pulse():
    with pytest.raises(OffsetError, match="apart"):
        decisions(*stair("offset_unresolved.csv"), VDD)


def test_sae_never_rises():
    with pytest.raises(OffsetError):
        decisions(*stair("offset_sae_flat.csv"), VDD)


def test_sae_still_high_at_end():
    with pytest.raises(OffsetError):
        decisions(*stair("offset_sae_high_at_end.csv"), VDD)


def test_no_change():
    with pytest.raises(OffsetError, match="stays"):
        offset(STEPS, made("stays_high"))
    with pytest.raises(OffsetError, match="stays"):
        offset(STEPS, made("stays_low"))


def test_two_changes():
    with pytest.raises(OffsetError, match="3 times"):
        offset(STEPS, made("two_changes"))


def test_swapped_polarity():
    with pytest.raises(OffsetError, match="swapped"):
        offset(STEPS, made("swapped"))


@pytest.mark.parametrize("steps, found", [(STEPS[:-1], made("one_change")),
                                          (STEPS[::-1], made("one_change")[::-1]),
                                          (STEPS, made("zero_for_low"))])
def test_garbled_input(steps, found):
    with pytest.raises(OffsetError):
        offset(steps, found)


def test_balanced_step_is_the_offset():
    found = decisions(*stair("offset_balanced_step.csv"), VDD, balanced=True)
    assert list(found[22:25]) == [-1, 0, 1]
    assert offset(STEPS, found) == pytest.approx(STEPS[23], abs=1e-12)


def test_balanced_step_fails_unless_asked_for():
    with pytest.raises(OffsetError, match="apart"):
        decisions(*stair("offset_balanced_step.csv"), VDD)


def test_balanced_step_away_from_the_change_fails():
    found = decisions(*stair("offset_balanced_early.csv"), VDD, balanced=True)
    with pytest.raises(OffsetError, match="away from the change"):
        offset(STEPS, found)


def test_amplifier_that_never_resolves_fails_even_when_balanced_steps_are_allowed():
    found = decisions(*stair("offset_unresolved.csv"), VDD, balanced=True)
    with pytest.raises(OffsetError, match="unresolved"):
        offset(STEPS, found)


# Single pulses near the thresholds. sae rises over 0.1 to 0.2 ns and falls over 0.5 to 0.6 ns, so it
# passes 90% at 0.51 ns and 50% at 0.55 ns. The outputs stand split (so - sob, a share of the supply)
# apart from 0.3 to 0.52 ns, move to later by 0.54 ns, and are precharged from 0.8 ns unless they hold.

def pulse(split, later=None, hold=False, top=1.0, start=0.0):
    later = split if later is None else later
    time = 1e-9 * np.array([0.0, 0.1, 0.2, 0.3, 0.5, 0.52, 0.54, 0.6, 0.8, 0.9, 1.0])
    sae = np.interp(time, 1e-9 * np.array([0.0, 0.1, 0.2, 0.5, 0.6, 1.0]), VDD * np.array([start, 0, top, top, 0, 0]))
    difference = VDD * np.array([0, 0, 0, split, split, split, later, later, later, 0, 0])
    if hold:
        difference[-2:] = later * VDD
    so = VDD - np.clip(-difference, 0, None)
    sob = VDD - np.clip(difference, 0, None)
    return time, so, sob, sae


def train(*pulses):
    """Pulses one after the other, a nanosecond apart."""
    parts = [pulse(*arguments) if isinstance(arguments, tuple) else pulse(arguments) for arguments in pulses]
    time = np.concatenate([part[0][:-1] + 1e-9 * index for index, part in enumerate(parts)] + [[1e-9 * len(parts)]])
    traces = [np.concatenate([part[trace][:-1] for part in parts] + [[parts[-1][trace][-1]]]) for trace in (1, 2, 3)]
    return (time, *traces)


@pytest.mark.parametrize("split, expected", [(0.52, [1]), (-0.52, [-1]), (0.9, [1]), (-1.0, [-1])])
def test_outputs_just_over_half_the_supply_apart_decide(split, expected):
    assert list(decisions(*pulse(split), VDD)) == expected


@pytest.mark.parametrize("split", [0.48, -0.48, 0.4, -0.3])
def test_outputs_just_under_half_the_supply_apart_do_not(split):
    with pytest.raises(OffsetError, match="apart"):
        decisions(*pulse(split), VDD)
    assert list(decisions(*pulse(split), VDD, balanced=True)) == [0]


def test_decision_is_read_at_the_90_percent_point_of_the_sae_fall():
    # resolved at 90%, swapped or collapsed before 50%: the 90% reading stands
    assert list(decisions(*pulse(1.0, later=-1.0), VDD)) == [1]
    assert list(decisions(*pulse(-1.0, later=0.0), VDD)) == [-1]


def test_a_latch_resolved_only_after_the_90_percent_point_is_unresolved():
    with pytest.raises(OffsetError, match="apart"):
        decisions(*pulse(0.3, later=1.0), VDD)
    assert list(decisions(*pulse(-0.3, later=-1.0), VDD, balanced=True)) == [0]


def test_outputs_that_hold_through_the_sae_fall():
    found = decisions(*train((-1.0, None, True), (-1.0, None, True), (1.0, None, True), (1.0, None, True)), VDD)
    assert list(found) == [-1, -1, 1, 1]


def test_a_pulse_train_near_both_bounds():
    found = decisions(*train(-1.0, (-0.52, -1.0), (0.3, 1.0), (0.52, -1.0), 1.0), VDD, balanced=True)
    assert list(found) == [-1, -1, 0, 1, 1]


@pytest.mark.parametrize("top, reached", [(0.91, True), (0.89, False)])
def test_sae_near_90_percent(top, reached):
    if reached:
        assert list(decisions(*pulse(1.0, top=top), VDD)) == [1]
    else:
        with pytest.raises(OffsetError, match="90%"):
            decisions(*pulse(1.0, top=top), VDD)


@pytest.mark.parametrize("start, cut", [(0.45, False), (0.55, True), (0.8, True)])
def test_run_that_starts_inside_a_sae_pulse(start, cut):
    if cut:
        with pytest.raises(OffsetError, match="starts high"):
            decisions(*pulse(1.0, start=start), VDD)
    else:
        assert list(decisions(*pulse(1.0, start=start), VDD)) == [1]


# The balanced-step rule: a single unresolved step with -1 all below it and +1 all above it

@pytest.mark.parametrize("made, expected", [([-1, 0, 1, 1], 1e-3), ([-1, -1, 0, 1], 2e-3), ([-1, -1, 1, 1], 1.5e-3),
                                            ([-1, 1, 1, 1], 0.5e-3), ([-1, -1, -1, 1], 2.5e-3)])
def test_balanced_step_rule_known(made, expected):
    assert offset([0.0, 1e-3, 2e-3, 3e-3], made) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("made", [[0, 1, 1, 1], [-1, -1, -1, 0], [0, -1, 1, 1], [-1, 0, 0, 1], [-1, 0, -1, 1],
                                  [-1, 1, 0, 1], [1, 0, -1, -1]])
def test_balanced_step_rule_refuses(made):
    with pytest.raises(OffsetError):
        offset([0.0, 1e-3, 2e-3, 3e-3], made)
