import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from casefiles import columns, place
from poisebank.ncurve import NcurveError, crossings, margins
from poisebank.post import ncurve as ncurve_post

ROOT = Path(__file__).resolve().parent.parent


def curve(name):
    traces = columns(name)
    return traces["voltage"], traces["current"]


def test_crossings_of_a_known_curve():
    assert crossings(*curve("ncurve_known.csv")) == pytest.approx([0.1, 0.6, 1.2], abs=1e-9)


def test_sinm_and_wti_of_a_known_curve():
    assert margins(*curve("ncurve_known.csv")) == pytest.approx((50e-6, -20e-6), abs=1e-12)


def test_reversed_sweep_gives_the_same_margins():
    voltage, current = curve("ncurve_known.csv")
    assert margins(voltage[::-1], current[::-1]) == pytest.approx((50e-6, -20e-6), abs=1e-12)


def test_curve_of_the_other_node_swaps_nothing():
    # the same cell seen from the other node: the current and the voltage axis both mirror
    voltage, current = curve("ncurve_known.csv")
    sinm, wti = margins(1.3 - voltage[::-1], -current[::-1])
    assert (sinm, wti) == pytest.approx((20e-6, -50e-6), abs=1e-12)


def test_monostable_curve_fails():
    with pytest.raises(NcurveError, match="1 times"):
        margins(*curve("ncurve_monostable.csv"))


def test_curve_with_a_nan_fails():
    with pytest.raises(NcurveError, match="not finite"):
        margins(*curve("ncurve_nan.csv"))


def test_unequal_arrays_fail():
    voltage, current = curve("ncurve_known.csv")
    with pytest.raises(NcurveError):
        margins(voltage, current[:-3])


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, "-m", "poisebank.post.ncurve"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_post_prints_sinm_and_wti(tmp_path):
    place("ncurve_known.raw", tmp_path, ncurve_post.RAW_NAME)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"sinm_ua": 50.0, "wti_ua": -20.0}, abs=1e-6)


def test_post_fails_on_a_missing_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
    assert "sinm_ua" not in result.stdout


def test_post_fails_on_a_garbled_raw_file(tmp_path):
    place("ncurve_garbled.raw", tmp_path, ncurve_post.RAW_NAME)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sinm_ua" not in result.stdout


def knees(currents, voltages=(0.0, 0.1, 0.3, 0.6, 0.9, 1.2, 1.3)):
    voltage = np.arange(131) * 0.01
    return voltage, np.interp(voltage, voltages, 1e-6 * np.array(currents))


def test_lobes_just_either_side_of_zero():
    # a cell barely bistable: 0.5 uA into q before the metastable point, 0.5 uA out after it
    assert margins(*knees([-30, 0, 0.5, 0, -0.5, 0, 10])) == pytest.approx((0.5e-6, -0.5e-6), abs=1e-12)


def test_sinm_is_taken_between_the_first_two_crossings_only():
    # the tail past the stable 1 carries 10 uA, more than the 2 uA lobe
    assert margins(*knees([-1, 0, 2, 0, -3, 0, 10])) == pytest.approx((2e-6, -3e-6), abs=1e-12)
    assert margins(*knees([-10, 0, 2, 0, -3, 0, 1])) == pytest.approx((2e-6, -3e-6), abs=1e-12)


def test_lobes_of_the_wrong_sign_fail():
    # out of q at 0 V: the curve of a node that holds 1, or a current of the wrong sign
    with pytest.raises(NcurveError, match="wrong sign"):
        margins(*knees([30, 0, -50, 0, 20, 0, -10]))


def spread(currents):
    """Knees spread evenly over 0 to 1.3 V."""
    return knees(currents, np.linspace(0.0, 1.3, len(currents)))


@pytest.mark.parametrize("currents, count", [([-30, 0, 50, 0, -20, 0, -10], 2),
                                             ([-30, 0, 50, 0, -20, 0, 10, 0, -5], 4),
                                             ([-30, 0, 50, 0, -20, 0, 10, 0, -5, 0, 3], 5)])
def test_curve_that_crosses_zero_other_than_three_times_fails(currents, count):
    assert len(crossings(*spread(currents))) == count
    with pytest.raises(NcurveError, match=f"{count} times"):
        margins(*spread(currents))
