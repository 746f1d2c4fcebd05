import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poisebank.post.write_margin import RAMP_START, StateError, trip_voltage

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
RAMP_STOP = 42e-9


def write_raw(path, plot, traces):
    """A binary raw file laid out as ngspice writes it."""
    names = list(traces)
    lines = ["Title: test ramp", "Date: none", "Command: ngspice-45", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(traces[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([traces[name] for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def ramp(trip, start_high=True):
    """Bitline ramp from VDD to 0 V, and a cell whose nodes cross as the bitline passes trip."""
    time = np.linspace(0.0, RAMP_STOP, 4201)
    bitline = np.interp(time, [0.0, RAMP_START, RAMP_STOP], [VDD, VDD, 0.0])
    high = np.full_like(time, VDD if start_high else 0.0)
    if trip is not None:
        flip = RAMP_START + (VDD - trip) / VDD * (RAMP_STOP - RAMP_START)
        high = np.interp(time, [0.0, flip - 50e-12, flip + 50e-12, RAMP_STOP], [high[0], high[0], 0.0, 0.0])
    low = VDD - high
    return time, bitline, high, low


def write_side(path, ramped, trip, start_high=True):
    time, bitline, high, low = ramp(trip, start_high)
    steady = np.full_like(time, VDD)
    if ramped == "bl":
        traces = {"time": time, "v(bl)": bitline, "v(blb)": steady, "v(xcell.q)": high, "v(xcell.qb)": low}
    else:
        traces = {"time": time, "v(bl)": steady, "v(blb)": bitline, "v(xcell.q)": low, "v(xcell.qb)": high}
    write_raw(path, "Transient Analysis", traces)


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "poisebank.post.write_margin"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


@pytest.mark.parametrize("trip", [0.25, 0.6, 0.9])
def test_trip_voltage_of_a_known_flip(trip):
    volts, flipped = trip_voltage(*ramp(trip), VDD)
    assert flipped
    assert volts == pytest.approx(trip, abs=1e-3)


def test_no_flip_gives_zero():
    assert trip_voltage(*ramp(None), VDD) == (0.0, False)


def test_state_forced_the_wrong_way_fails():
    with pytest.raises(StateError, match="did not hold"):
        trip_voltage(*ramp(0.6, start_high=False), VDD)


@pytest.mark.parametrize("trip_bl, trip_blb", [(0.45, 0.7), (0.7, 0.45)])
def test_post_prints_the_smaller_side(tmp_path, trip_bl, trip_blb):
    write_side(tmp_path / "wm_bl.raw", "bl", trip_bl)
    write_side(tmp_path / "wm_blb.raw", "blb", trip_blb)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"wm_mv": 450, "wm_bl_mv": 1e3 * trip_bl, "wm_blb_mv": 1e3 * trip_blb, "flips": 2}, abs=1)


def test_post_prints_zero_for_a_side_that_never_flips(tmp_path):
    write_side(tmp_path / "wm_bl.raw", "bl", 0.6)
    write_side(tmp_path / "wm_blb.raw", "blb", None)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["wm_mv"] == 0
    assert printed["wm_blb_mv"] == 0
    assert printed["flips"] == 1


def test_post_fails_when_the_state_was_forced_the_wrong_way(tmp_path):
    write_side(tmp_path / "wm_bl.raw", "bl", 0.6)
    write_side(tmp_path / "wm_blb.raw", "blb", 0.6, start_high=False)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "wm_blb.raw" in result.stderr
    assert "wm_mv" not in result.stdout


def test_post_fails_on_a_missing_raw_file(tmp_path):
    write_side(tmp_path / "wm_bl.raw", "bl", 0.6)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
    assert "wm_mv" not in result.stdout


def test_post_fails_on_a_garbled_raw_file(tmp_path):
    write_side(tmp_path / "wm_bl.raw", "bl", 0.6)
    (tmp_path / "wm_blb.raw").write_bytes(b"Title: cut short\nNo. Variables: 5\n\x00\x17")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "wm_mv" not in result.stdout
