import numpy as np
import pytest

from casefiles import case
from poisebank.raw import RawError, read


@pytest.mark.parametrize("name", ["raw_ascii.raw", "raw_binary.raw"])
def test_known_values(name):
    traces = read(case(name), ("v(BL)", "v(blb)"))
    # allclose's own absolute tolerance of 1e-8 would pass any time in nanoseconds
    assert np.allclose(traces["time"], [0.0, 1e-9, 2e-9], rtol=0, atol=1e-15)
    assert np.allclose(traces["v(bl)"], [1.2, 1.15, 1.0], rtol=0, atol=1e-9)
    assert np.allclose(traces["v(blb)"], [1.1, 0.9, 0.25], rtol=0, atol=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "absent.raw")


def test_garbled_file():
    with pytest.raises(RawError):
        read(case("raw_garbled.raw"))


@pytest.mark.parametrize("name", ["raw_cut_short.raw", "raw_binary_cut_short.raw"])
def test_cut_short(name):
    with pytest.raises(RawError):
        read(case(name), ("v(bl)",))


def test_missing_trace():
    with pytest.raises(RawError):
        read(case("raw_ascii.raw"), ("v(sae)",))


def test_negative_voltage_is_read_as_it_is():
    traces = read(case("raw_negative.raw"), ("v(bl)",))
    assert traces["v(bl)"] == pytest.approx([1.2, -0.035, 0.0], abs=1e-9)


def test_nan_fails():
    with pytest.raises(RawError, match=r"v\(blb\).*not finite"):
        read(case("raw_nan.raw"))
