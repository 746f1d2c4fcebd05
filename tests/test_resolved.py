import pytest

from casefiles import columns
from poisebank.resolved import count_resolved, stored_bits


def test_counts_full_swing_pairs():
    cells = columns("resolved_mixed.csv")
    assert count_resolved(cells["q"], cells["qb"], 1.2) == 3


def test_share_sets_the_bar():
    cell = columns("resolved_one_cell.csv")
    assert count_resolved(cell["q"], cell["qb"], 1.2, share=0.8) == 1
    assert count_resolved(cell["q"], cell["qb"], 1.2, share=0.9) == 0


@pytest.mark.parametrize("name", ["resolved_unequal.csv", "resolved_empty.csv"])
def test_bad_input(name):
    cells = columns(name)
    with pytest.raises(ValueError):
        count_resolved(cells["q"], cells["qb"], 1.2)


def test_stored_bits():
    cells = columns("resolved_mixed.csv")
    assert stored_bits(cells["q"], cells["qb"], 1.2) == [1, 0, None, 1, None]
    assert stored_bits(cells["qb"], cells["q"], 1.2) == [0, 1, None, 0, None]


def test_stored_bits_of_unequal_lists():
    cells = columns("resolved_unequal.csv")
    with pytest.raises(ValueError):
        stored_bits(cells["q"], cells["qb"], 1.2)


@pytest.mark.parametrize("split, bit", [(0.91, 1), (-0.91, 0), (0.89, None), (-0.89, None)])
def test_split_just_inside_and_outside_90_percent(split, bit):
    q, qb = [max(split, 0.0) * 1.2], [max(-split, 0.0) * 1.2]
    assert stored_bits(q, qb, 1.2) == [bit]
    assert count_resolved(q, qb, 1.2) == (bit is not None)
