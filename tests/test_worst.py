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


@pytest.mark.parametrize("order", [[(True, "tt"), (0.5, "ss_cold")], [(0.5, "ss_cold"), (True, "tt")]])
def test_flag_is_no_value(order):
    with pytest.raises(ValueError, match="tt"):
        worst(order)


# values a hair apart, in both orders
@pytest.mark.parametrize("order", [[(4.2, "ss_cold"), (4.2 + 1e-9, "sf_cold")], [(4.2 + 1e-9, "sf_cold"), (4.2, "ss_cold")]])
def test_nearly_equal_values(order):
    assert worst(order) == (4.2 + 1e-9, "sf_cold")
    assert worst(order, larger_is_worse=False) == (4.2, "ss_cold")
