from itertools import permutations

import pytest

from casefiles import samples
from poisebank.worst import worst

SAMPLES = samples("worst_samples.json")
CORNERS = [tuple(sample) for sample in SAMPLES["corners"]]
NEGATIVE = [tuple(sample) for sample in SAMPLES["negative"]]


# every order of the three, so the answer stands first, in the middle and last
@pytest.mark.parametrize("order", list(permutations(CORNERS)))
def test_larger_is_worse(order):
    assert worst(order) == (4.2, "ss_cold")


@pytest.mark.parametrize("order", list(permutations(CORNERS)))
def test_smaller_is_worse(order):
    assert worst(order, larger_is_worse=False) == (0.7, "ff_hot")


@pytest.mark.parametrize("order", [NEGATIVE, NEGATIVE[::-1]])
def test_negative_values(order):
    assert worst(order, larger_is_worse=False) == (-3.0, "a")
    assert worst(order) == (-1.0, "b")


def test_empty():
    with pytest.raises(ValueError):
        worst(SAMPLES["empty"])


@pytest.mark.parametrize("bad", SAMPLES["not_finite"])
def test_not_finite(bad):
    with pytest.raises(ValueError):
        worst([(1.0, "tt"), (bad, "ss_cold")])
