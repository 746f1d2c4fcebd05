import os
import subprocess
import sys
from pathlib import Path

import pytest

from casefiles import columns, place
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
