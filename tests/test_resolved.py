import pytest

from casefiles import columns
from poisebank.resolved import count_resolved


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
