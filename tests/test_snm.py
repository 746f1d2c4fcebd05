import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from casefiles import columns, make_cases, place
from poisebank.post import snm as snm_post
from poisebank.snm import SnmError, lobes, resample, snm

ROOT = Path(__file__).resolve().parent.parent


def curves(name):
    """in1, out1, in2, out2 of a butterfly case, both curves swept over the same input."""
    butterfly = columns(name)
    return butterfly["in"], butterfly["out1"], butterfly["in"], butterfly["out2"]


# Squares worked out by hand. For the 1.0 V butterfly the square in lobe 1 runs from
# curve 2 at (0.4 - s, 1 - s) to the knee of curve 1 at (0.4, 1), so 0.4 - s =
# 1 - 10 (0.45 - s) and s = 3.9 / 11. Lobe 2 runs from curve 1 at (1 - s, 0.55 - s)
# to the knee of curve 2 at (1, 0.55), so 0.55 - s = 1 - 10 (0.6 - s) and s = 5.55 / 11.
# For the 1.2 V one the squares run from the knee of curve 2 at (0, 0.55) to curve 1
# at (0.35, 0.9), and from the knee of curve 1 at (0.5, 0) to curve 2 at (1.008, 0.508).
# The 80 mV one has its square in lobe 1 from curve 2 at (0, 1.06) to curve 1 at (0.08, 1.14), and in
# lobe 2 from curve 1 at (0.65, 0) to curve 2 at (0.65 + s, s), where 1.2 (1.06 - s) / 0.76 = 0.65 + s,
# so s = 0.778 / 1.96.
CASES = [
    ("butterfly_1v0.csv", 3.9 / 11, 5.55 / 11),
    ("butterfly_1v2.csv", 0.35, 0.508),
    ("butterfly_80mv.csv", 0.08, 0.778 / 1.96),
]


@pytest.mark.parametrize("name, lobe1, lobe2", CASES)
def test_lobes_of_known_butterflies(name, lobe1, lobe2):
    assert lobes(*curves(name)) == pytest.approx((lobe1, lobe2), abs=1e-4)
    assert snm(*curves(name)) == pytest.approx(min(lobe1, lobe2), abs=1e-4)


@pytest.mark.parametrize("name, lobe1, lobe2", CASES)
def test_swapped_curves_swap_the_lobes(name, lobe1, lobe2):
    in1, out1, in2, out2 = curves(name)
    assert lobes(in2, out2, in1, out1) == pytest.approx((lobe2, lobe1), abs=1e-4)
    assert snm(in2, out2, in1, out1) == pytest.approx(min(lobe1, lobe2), abs=1e-4)


def test_resample_keeps_a_straight_line_and_the_swept_points():
    inputs = np.array([0.0, 0.02, 0.05, 0.06, 0.1])
    grid, line = resample(inputs, 1.2 - 3 * inputs, 1e-3)
    assert len(grid) == 101
    assert line == pytest.approx(1.2 - 3 * grid, abs=1e-12)
    _, bent = resample(inputs, inputs ** 2, 1e-3)
    assert bent[[0, 20, 50, 60, 100]] == pytest.approx(inputs ** 2, abs=1e-12)


def test_resample_does_not_overshoot_a_knee():
    inputs = np.arange(13) * 0.1
    outputs = np.clip(1.2 * (0.7 - inputs) / 0.2, 0, 1.2)
    _, redrawn = resample(inputs, outputs, 1e-3)
    assert redrawn.min() >= -1e-12 and redrawn.max() <= 1.2 + 1e-12


def test_coarse_sweep_gives_the_fine_squares():
    fine = lobes(*curves("butterfly_smooth_2mv.csv"))
    in1, out1, in2, out2 = curves("butterfly_smooth_20mv.csv")
    grid, out1 = resample(in1, out1, 1e-3)
    _, out2 = resample(in2, out2, 1e-3)
    assert lobes(grid, out1, grid, out2) == pytest.approx(fine, abs=3e-4)


def test_mirrored_curve_is_not_a_butterfly():
    in1, out1, in2, out2 = curves("butterfly_1v0.csv")
    with pytest.raises(SnmError):
        lobes(in1, out1, in2, out2[::-1])


def test_monostable_pair_fails():
    with pytest.raises(SnmError, match="two closed lobes"):
        lobes(*curves("butterfly_monostable.csv"))


@pytest.mark.parametrize("name", ["butterfly_nan.csv", "butterfly_short.csv", "butterfly_falling.csv"])
def test_garbled_curves_fail(name):
    with pytest.raises(SnmError):
        lobes(*curves(name))


def run_post(directory, vdd):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "-m", "poisebank.post.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# PCHIP rounds the sharp knees of these piecewise-linear cases by up to 0.3 mV
@pytest.mark.parametrize("name, high, low", [("butterfly_1v2.raw", 350.0, 508.0),
                                             ("butterfly_1v2_swapped.raw", 508.0, 350.0),
                                             ("butterfly_80mv.raw", 80.0, 1e3 * 0.778 / 1.96)])
def test_post_prints_both_lobes_and_the_smaller(tmp_path, name, high, low):
    place(name, tmp_path, snm_post.RAW_NAME)
    result = run_post(tmp_path, 1.2)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"snm_mv": min(high, low), "snm_lobe_high_mv": high, "snm_lobe_low_mv": low}, abs=0.5)


def sweep_raw(folder, first, last):
    """butterfly_1v2 with its first and last input points moved to first and last."""
    x, out1, out2 = make_cases.butterfly(*make_cases.BUTTERFLIES["butterfly_1v2"])
    x = x.copy()
    x[0], x[-1] = first, last
    traces = {"v(v-sweep)": x, "v(in)": x, "v(q)": out1, "v(qb)": out2}
    (folder / snm_post.RAW_NAME).write_bytes(make_cases.binary_raw("moved sweep ends", "DC transfer characteristic",
                                                                   traces))
    return folder / snm_post.RAW_NAME


# the sweep must start and end within 1% of the supply of 0 V and VDDA
@pytest.mark.parametrize("first, last, vdd", [(0.0, 1.2, 1.211), (0.0, 1.2, 1.189), (-0.011, 1.2, 1.2),
                                              (0.0, 1.211, 1.2)])
def test_sweep_ends_just_inside_one_percent(tmp_path, first, last, vdd):
    assert snm_post.measure(sweep_raw(tmp_path, first, last), vdd)[0] == pytest.approx(0.35, abs=5e-4)


@pytest.mark.parametrize("first, last, vdd", [(0.0, 1.2, 1.22), (0.0, 1.2, 1.18), (-0.013, 1.2, 1.2),
                                              (0.0, 1.213, 1.2), (0.0, 1.2, 1.32)])
def test_sweep_ends_just_outside_one_percent(tmp_path, first, last, vdd):
    with pytest.raises(snm_post.SweepError, match="not 0 to"):
        snm_post.measure(sweep_raw(tmp_path, first, last), vdd)


def test_post_fails_on_a_sweep_short_of_the_supply(tmp_path):
    place("butterfly_1v0.raw", tmp_path, snm_post.RAW_NAME)
    result = run_post(tmp_path, 1.2)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_post_fails_on_a_missing_raw_file(tmp_path):
    result = run_post(tmp_path, 1.2)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
    assert "snm_mv" not in result.stdout


def test_post_fails_on_a_garbled_raw_file(tmp_path):
    place("butterfly_garbled.raw", tmp_path, snm_post.RAW_NAME)
    result = run_post(tmp_path, 1.2)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
