import math

import numpy as np
import pytest

from casefiles import CASES, columns
from poisebank.node_current import NodeError, curve, half_devices, read_current, solve_node, write_current

VDD = 1.2
SQUARE_LAW_NODE = (math.sqrt(10.6) - 1) / 4


def flows(name):
    traces = columns(name)
    return curve(traces["voltage"], traces["inflow"]), curve(traces["voltage"], traces["outflow"])


def zero(v):
    return 0.0 * v


@pytest.mark.parametrize("name, node, current", [
    ("node_resistors.csv", 0.8, 40e-6),
    ("node_square_law.csv", SQUARE_LAW_NODE, (1.2 - SQUARE_LAW_NODE) / 20e3),
])
def test_solver_finds_the_known_crossing(name, node, current):
    inflow, outflow = flows(name)
    found = solve_node(inflow, outflow, 0.0, VDD)
    assert found == pytest.approx(node, abs=1e-5)
    assert float(inflow(found)) == pytest.approx(current, rel=1e-4)


def test_read_current_sums_both_access_devices():
    inflow, outflow = flows("node_resistors.csv")

    def half(v):
        return 0.5 * inflow(v)

    v_low, i_read = read_current(mn3=half, mp3=half, mn1=outflow, mp1=zero, vdd=VDD)
    assert v_low == pytest.approx(0.8, abs=1e-5)
    assert i_read == pytest.approx(40e-6, rel=1e-4)


def test_read_current_counts_the_pull_up_as_inflow_but_not_as_read_current():
    inflow, outflow = flows("node_resistors.csv")

    def quarter(v):
        return 0.25 * inflow(v)

    v_low, i_read = read_current(mn3=quarter, mp3=quarter, mn1=outflow, mp1=lambda v: 2 * quarter(v), vdd=VDD)
    assert v_low == pytest.approx(0.8, abs=1e-5)
    assert i_read == pytest.approx(20e-6, rel=1e-4)


def test_write_current_is_drawn_by_the_access_pair():
    # outflow here is the pull-up feeding node H, inflow the pair drawing it to the bitline
    pull_up, pair = flows("node_square_law.csv")

    def half(v):
        return 0.5 * pull_up(v)

    v_high, i_write = write_current(mp2=pair, mn4=half, mp4=half, mn2=zero, vdd=VDD)
    assert v_high == pytest.approx(SQUARE_LAW_NODE, abs=1e-5)
    assert i_write == pytest.approx((1.2 - SQUARE_LAW_NODE) / 20e3, rel=1e-4)


def test_curves_that_never_cross_fail():
    inflow, outflow = flows("node_no_crossing.csv")
    with pytest.raises(NodeError, match="do not cross"):
        solve_node(inflow, outflow, 0.0, VDD)


def test_curve_with_a_nan_fails():
    traces = columns("node_nan.csv")
    with pytest.raises(NodeError, match="not finite"):
        curve(traces["voltage"], traces["inflow"])


def test_curve_short_of_the_range_fails():
    inflow, outflow = flows("node_resistors.csv")
    with pytest.raises(NodeError, match="do not span"):
        solve_node(inflow, outflow, 0.0, 1.5)


def test_unsorted_curve_fails():
    voltage = np.array([0.0, 0.2, 0.1, 0.3])
    with pytest.raises(NodeError, match="not strictly rising"):
        curve(voltage, voltage)


def test_devices_of_the_half_by_type_and_gate():
    found = half_devices((CASES / "sizing_half.spice").read_text())
    assert {role: terminals for role, (terminals, _) in found.items()} == {
        "pull_down": ["out", "in", "vss", "vss"], "pull_up": ["out", "in", "vddc", "vddc"],
        "access_n": ["out", "wl", "bl", "vss"], "access_p": ["out", "wlb", "bl", "vddc"]}
    with pytest.raises(NodeError, match="access_p"):
        half_devices((CASES / "sizing_no_access_p.spice").read_text())
