import math

import numpy as np
import pytest

from casefiles import CASES, columns, figures, make_cases
from poisebank import command, node_current
from poisebank.node_current import NodeError, curve, half_devices, read_current, solve_node, write_current
from poisebank.post import common
from poisebank.raw import RawError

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
    assert float(inflow(found)) == pytest.approx(current, rel=1e-4, abs=0)


def test_read_current_sums_both_access_devices():
    inflow, outflow = flows("node_resistors.csv")

    def half(v):
        return 0.5 * inflow(v)

    v_low, i_read = read_current(mn3=half, mp3=half, mn1=outflow, mp1=zero, vdd=VDD)
    assert v_low == pytest.approx(0.8, abs=1e-5)
    assert i_read == pytest.approx(40e-6, rel=1e-4, abs=0)


def test_read_current_counts_the_pull_up_as_inflow_but_not_as_read_current():
    inflow, outflow = flows("node_resistors.csv")

    def quarter(v):
        return 0.25 * inflow(v)

    v_low, i_read = read_current(mn3=quarter, mp3=quarter, mn1=outflow, mp1=lambda v: 2 * quarter(v), vdd=VDD)
    assert v_low == pytest.approx(0.8, abs=1e-5)
    assert i_read == pytest.approx(20e-6, rel=1e-4, abs=0)


def test_write_current_is_drawn_by_the_access_pair():
    # outflow here is the pull-up feeding node H, inflow the pair drawing it to the bitline
    pull_up, pair = flows("node_square_law.csv")

    def half(v):
        return 0.5 * pull_up(v)

    v_high, i_write = write_current(mp2=pair, mn4=half, mp4=half, mn2=zero, vdd=VDD)
    assert v_high == pytest.approx(SQUARE_LAW_NODE, abs=1e-5)
    assert i_write == pytest.approx((1.2 - SQUARE_LAW_NODE) / 20e3, rel=1e-4, abs=0)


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


# Whole runs of figures, ngspice replaced by raw files of known linear devices. At the read bias the
# access pair feeds node L through 20 kohm and the pull-up through 200 kohm, against a 10 kohm
# pull-down: V_L = 1.2 * 11 / 31 and I_READ = (1.2 - V_L) / 20 kohm. At the write bias a 20 kohm
# pull-up feeds node H against 10 and 40 kohm of access pair and 200 kohm of pull-down:
# V_H = 1.2 * 10 / 36 and I_WRITE = V_H * 125 uA/V.
V_LOW = 1.2 * 11 / 31
I_READ = (1.2 - V_LOW) / 20e3
V_HIGH = 1.2 * 10 / 36
I_WRITE = V_HIGH * 125e-6


def device_traces():
    node = np.round(np.arange(601) * 2e-3, 9)
    into_node = {
        "read_access_n": (1.2 - node) / 40e3, "read_access_p": (1.2 - node) / 40e3,
        "read_pull_up": (1.2 - node) / 200e3, "read_pull_down": -node / 10e3,
        "write_pull_up": (1.2 - node) / 20e3, "write_access_n": -node / 10e3,
        "write_access_p": -node / 40e3, "write_pull_down": -node / 200e3,
    }
    # each ammeter's current flows from the swept node into the device
    return {"v(node)": node, **{f"i(v{name})": -current for name, current in into_node.items()}}


def cell_values(read_q=0.43, read_qb=1.2, read_source=-38e-6, write_q=0.34, write_source=42.5e-6):
    return {"v(xread.q)": [read_q], "v(xread.qb)": [read_qb], "i(vread_bl)": [read_source],
            "v(xwrite.q)": [write_q], "i(vwrite_bl)": [write_source]}


def fake_ngspice(monkeypatch, tmp_path, devices=None, cell=None):
    for name, text in (("HEADER", "* header\n"), ("NETLIST", (CASES / "sizing_half.spice").read_text())):
        (tmp_path / name.lower()).write_text(text)
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    files = {"devices": ("DC transfer characteristic", device_traces() if devices is None else devices),
             "cell": ("Operating Point", cell_values() if cell is None else cell)}
    decks = {}

    def run(place, name, text, minutes=10):
        decks[name] = text
        plot, traces = files[name]
        if traces:
            (place / f"{name}.raw").write_bytes(make_cases.binary_raw(f"{name} of known devices", plot, traces))
        return ""

    monkeypatch.setattr(command, "run", run)
    return decks


def test_figures_of_known_devices(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, tmp_path)
    found = node_current.figures()
    assert list(decks) == ["devices", "cell"]
    assert "i(vread_access_p)" in decks["devices"] and "i(vwrite_bl)" in decks["cell"]
    assert found == pytest.approx({
        "i_read_ua": 1e6 * I_READ, "i_read_ngspice_ua": 38.0, "i_read_error_pct": 100 * (I_READ / 38e-6 - 1),
        "v_low_mv": 1e3 * V_LOW, "v_low_ngspice_mv": 430.0,
        "i_write_ua": 1e6 * I_WRITE, "i_write_ngspice_ua": 42.5, "i_write_error_pct": 100 * (I_WRITE / 42.5e-6 - 1),
        "v_high_mv": 1e3 * V_HIGH, "v_high_ngspice_mv": 340.0}, abs=1e-3)


def test_known_errors_lie_just_inside_the_row_and_differ_in_sign(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path)
    found = node_current.figures()
    assert found["i_read_error_pct"] == pytest.approx(1.868, abs=1e-3)
    assert found["i_write_error_pct"] == pytest.approx(-1.961, abs=1e-3)


def test_error_just_outside_the_row(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, cell=cell_values(read_source=-37.9e-6, write_source=42.55e-6))
    found = node_current.figures()
    assert found["i_read_error_pct"] == pytest.approx(2.1366, abs=1e-3)
    assert found["i_write_error_pct"] == pytest.approx(-2.076, abs=1e-3)


def test_post_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path)
    common.main(node_current.figures)
    printed = figures(capsys.readouterr().out)
    assert printed["i_read_ua"] == pytest.approx(1e6 * I_READ, abs=1e-3)
    assert printed["i_write_ua"] == pytest.approx(1e6 * I_WRITE, abs=1e-3)


@pytest.mark.parametrize("cell, message", [
    (cell_values(read_q=1.1, read_qb=0.1), "did not hold q = 0"),
    (cell_values(read_q=0.7, read_qb=1.2), "did not hold q = 0"),
    (cell_values(read_q=0.43, read_qb=0.5), "did not hold q = 0"),
])
def test_cell_out_of_its_state_fails(monkeypatch, tmp_path, capsys, cell, message):
    fake_ngspice(monkeypatch, tmp_path, cell=cell)
    with pytest.raises(NodeError, match=message):
        node_current.figures()
    with pytest.raises(SystemExit) as stop:
        common.main(node_current.figures)
    assert stop.value.code == 1
    assert "i_read" not in capsys.readouterr().out


def test_missing_cell_raw_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, cell={})
    with pytest.raises(RawError, match="no such raw file"):
        node_current.figures()


@pytest.mark.parametrize("name", ["i(vwrite_access_n)", "i(vread_pull_down)"])
def test_device_in_the_wrong_direction_fails(monkeypatch, tmp_path, name):
    devices = device_traces()
    devices[name] = -devices[name]
    fake_ngspice(monkeypatch, tmp_path, devices=devices)
    with pytest.raises(NodeError, match="do not cross"):
        node_current.figures()
