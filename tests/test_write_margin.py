import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from casefiles import columns, make_cases, place
from poisebank.post import write_margin as wm_post
from poisebank.post.write_margin import StateError, trip_voltage

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def ramp(name):
    traces = columns(name)
    return traces["bitline"], traces["high"], traces["low"]


def run_post(directory, case=None):
    if case:
        place(case, directory, wm_post.RAW_NAME)
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "poisebank.post.write_margin"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


@pytest.mark.parametrize("name, trip", [("wm_trip_250mv.csv", 0.25), ("wm_trip_600mv.csv", 0.6),
                                        ("wm_trip_900mv.csv", 0.9)])
def test_trip_voltage_of_a_known_flip(name, trip):
    volts, flipped = trip_voltage(*ramp(name), VDD)
    assert flipped
    assert volts == pytest.approx(trip, abs=1e-3)


def test_no_flip_gives_zero():
    assert trip_voltage(*ramp("wm_no_flip.csv"), VDD) == (0.0, False)


def test_state_forced_the_wrong_way_fails():
    with pytest.raises(StateError, match="did not hold"):
        trip_voltage(*ramp("wm_wrong_state.csv"), VDD)


def test_ramp_short_of_ground_fails():
    bitline, high, low = ramp("wm_trip_600mv.csv")
    with pytest.raises(StateError, match="short of ground"):
        trip_voltage(bitline[:40], high[:40], low[:40], VDD)


@pytest.mark.parametrize("trip_bl, trip_blb", [(450, 700), (700, 450)])
def test_post_prints_the_smaller_side(tmp_path, trip_bl, trip_blb):
    result = run_post(tmp_path, f"wm_dc_{trip_bl}_{trip_blb}mv.raw")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"wm_mv": 450, "wm_bl_mv": trip_bl, "wm_blb_mv": trip_blb, "flips": 2}, abs=0.01)


def test_post_prints_zero_for_a_side_that_never_flips(tmp_path):
    result = run_post(tmp_path, "wm_dc_blb_no_flip.raw")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["wm_bl_mv"] == pytest.approx(600, abs=0.01)
    assert printed["wm_mv"] == 0
    assert printed["wm_blb_mv"] == 0
    assert printed["flips"] == 1


def test_post_fails_when_the_state_was_forced_the_wrong_way(tmp_path):
    result = run_post(tmp_path, "wm_dc_wrong_state.raw")
    assert result.returncode != 0
    assert "v(bl) ramp" in result.stderr
    assert "wm_mv" not in result.stdout


def test_post_fails_on_a_missing_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
    assert "wm_mv" not in result.stdout


def test_post_fails_on_a_garbled_raw_file(tmp_path):
    result = run_post(tmp_path, "wm_dc_garbled.raw")
    assert result.returncode != 0
    assert "wm_mv" not in result.stdout


# Ramps of 6 mV steps, 1.2 V down to 0 V, with the nodes' split given point by point

BITLINE = np.round(np.linspace(VDD, 0.0, 201), 9)


def split_ramp(split, bitline=BITLINE):
    """bitline, high and low of a ramp whose nodes stand split volts apart, high - low."""
    split = np.asarray(split, dtype=float)
    return bitline, 0.5 * (VDD + split), 0.5 * (VDD - split)


def flip_after(index, before=0.9, after=-0.3):
    split = np.where(np.arange(len(BITLINE)) < index, VDD, -VDD)
    split[index - 1], split[index] = before, after
    return split


def test_flip_within_the_first_step_is_interpolated_from_the_start_side():
    # the split falls from 0.9 to -0.3 V between 1.2 and 1.194 V, so it crosses 3/4 of the way along
    assert trip_voltage(*split_ramp(flip_after(1)), VDD) == pytest.approx((1.1955, True), abs=1e-9)


def test_flip_at_the_last_point_of_the_ramp():
    assert trip_voltage(*split_ramp(flip_after(200, 0.3, -0.9)), VDD) == pytest.approx((0.0045, True), abs=1e-9)


def test_split_of_exactly_zero_is_not_yet_a_flip():
    split = flip_after(101, 0.0, -1.2)
    assert trip_voltage(*split_ramp(split), VDD) == pytest.approx((BITLINE[100], True), abs=1e-9)


@pytest.mark.parametrize("start, holds", [(0.51, True), (0.49, False), (0.4, False), (0.01, False)])
def test_state_at_the_ramp_start_near_half_the_supply(start, holds):
    split = flip_after(100, 0.6, -0.6)
    split[0] = start * VDD
    if holds:
        assert trip_voltage(*split_ramp(split), VDD) == pytest.approx((0.603, True), abs=1e-9)
    else:
        with pytest.raises(StateError, match="did not hold"):
            trip_voltage(*split_ramp(split), VDD)


@pytest.mark.parametrize("start, precharged", [(0.96, True), (0.94, False), (0.9, False)])
def test_bitline_near_its_precharge_level(start, precharged):
    bitline = BITLINE.copy()
    bitline[0] = start * VDD
    ramp = split_ramp(flip_after(100, 0.6, -0.6), bitline)
    if precharged:
        assert trip_voltage(*ramp, VDD) == pytest.approx((0.603, True), abs=1e-9)
    else:
        with pytest.raises(StateError, match="not precharged"):
            trip_voltage(*ramp, VDD)


@pytest.mark.parametrize("end, grounded", [(0.04, True), (0.06, False), (0.07, False)])
def test_bitline_near_ground_at_the_ramp_end(end, grounded):
    bitline = np.maximum(BITLINE, end * VDD)
    ramp = split_ramp(np.full(len(BITLINE), VDD), bitline)
    if grounded:
        assert trip_voltage(*ramp, VDD) == (0.0, False)
    else:
        with pytest.raises(StateError, match="short of ground"):
            trip_voltage(*ramp, VDD)


def test_post_finds_flips_at_both_ends_of_the_ramps(tmp_path):
    # bl flips only at its last point, 0 V, and blb within one step of its start, 1.2 V
    traces = make_cases.write_sweep(0.006, 1.194)
    (tmp_path / wm_post.RAW_NAME).write_bytes(make_cases.binary_raw("flips at the ramps' ends",
                                                                    "DC transfer characteristic", traces))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"wm_mv": 6, "wm_bl_mv": 6, "wm_blb_mv": 1194, "flips": 2},
                                                   abs=0.01)
