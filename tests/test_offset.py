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
