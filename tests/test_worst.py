import pytest

from casefiles import samples
from poisebank.worst import worst

SAMPLES = samples("worst_samples.json")
CORNERS = [tuple(sample) for sample in SAMPLES["corners"]]


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_larger_is_worse(order):
    assert worst(order) == (4.2, "ss_cold")


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_smaller_is_worse(order):
    assert worst(order, larger_is_worse=False) == (0.7, "ff_hot")


def test_negative_values():
    negative = [tuple(sample) for sample in SAMPLES["negative"]]
    assert worst(negative, larger_is_worse=False) == (-3.0, "a")
    assert worst(negative[::-1]) == (-1.0, "b")


def test_empty():
    with pytest.raises(ValueError):
        worst(SAMPLES["empty"])


@pytest.mark.parametrize("bad", SAMPLES["not_finite"])
def test_not_finite(bad):
    with pytest.raises(ValueError):
        worst([(1.0, "tt"), (bad, "ss_cold")])
