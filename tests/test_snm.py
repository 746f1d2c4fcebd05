import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poisebank.post import snm as snm_post
from poisebank.snm import SnmError, lobes, snm

ROOT = Path(__file__).resolve().parent.parent


def inverter(x, vdd, start, stop):
    """Ideal piecewise-linear inverter: vdd up to start, falling straight to 0 V at stop."""
    return np.clip(vdd * (stop - x) / (stop - start), 0.0, vdd)


def butterfly(vdd, first, second, points=1201):
    x = np.linspace(0.0, vdd, points)
    return x, inverter(x, vdd, *first), x, inverter(x, vdd, *second)


# Squares worked out by hand. For the first butterfly the square in lobe 1 runs from
# curve 2 at (0.4 - s, 1 - s) to the knee of curve 1 at (0.4, 1), so 0.4 - s =
# 1 - 10 (0.45 - s) and s = 3.9 / 11. Lobe 2 runs from curve 1 at (1 - s, 0.55 - s)
# to the knee of curve 2 at (1, 0.55), so 0.55 - s = 1 - 10 (0.6 - s) and s = 5.55 / 11.
# For the second the squares run from the knee of curve 2 at (0, 0.55) to curve 1
# at (0.35, 0.9), and from the knee of curve 1 at (0.5, 0) to curve 2 at (1.008, 0.508).
CASES = [
    (1.0, (0.4, 0.5), (0.55, 0.65), 3.9 / 11, 5.55 / 11),
    (1.2, (0.3, 0.5), (0.5, 0.55), 0.35, 0.508),
]


@pytest.mark.parametrize("vdd, first, second, lobe1, lobe2", CASES)
def test_lobes_of_known_butterflies(vdd, first, second, lobe1, lobe2):
    measured = lobes(*butterfly(vdd, first, second))
    assert measured == pytest.approx((lobe1, lobe2), abs=1e-4)
    assert snm(*butterfly(vdd, first, second)) == pytest.approx(min(lobe1, lobe2), abs=1e-4)


@pytest.mark.parametrize("vdd, first, second, lobe1, lobe2", CASES)
def test_swapped_curves_swap_the_lobes(vdd, first, second, lobe1, lobe2):
    assert lobes(*butterfly(vdd, second, first)) == pytest.approx((lobe2, lobe1), abs=1e-4)


def test_mirrored_curve_is_not_a_butterfly():
    x, out1, _, out2 = butterfly(1.0, (0.4, 0.5), (0.55, 0.65))
    with pytest.raises(SnmError):
        lobes(x, out1, x, out2[::-1])


def test_monostable_pair_fails():
    # The second stage never pulls below 0.6 V, so only the lobe with q low is closed
    x, out1, _, out2 = butterfly(1.0, (0.4, 0.5), (0.55, 0.65))
    with pytest.raises(SnmError, match="two closed lobes"):
        lobes(x, out1, x, 0.6 + 0.4 * out2)


@pytest.mark.parametrize("damage", ["nan", "short", "falling input"])
def test_garbled_curves_fail(damage):
    x, out1, _, out2 = butterfly(1.0, (0.4, 0.5), (0.55, 0.65))
    if damage == "nan":
        out1[300] = np.nan
    elif damage == "short":
        out1 = out1[:-10]
    else:
        x = x[::-1]
    with pytest.raises(SnmError):
        lobes(x, out1, x, out2)


def write_raw(path, plot, traces):
    """A binary raw file laid out as ngspice writes it."""
    names = list(traces)
    lines = ["Title: test butterfly", "Date: none", "Command: ngspice-45", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(traces[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([traces[name] for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def write_butterfly(path, vdd, first, second):
    x, out1, _, out2 = butterfly(vdd, first, second)
    write_raw(path, "DC transfer characteristic", {"v(v-sweep)": x, "v(in)": x, "v(q)": out1, "v(qb)": out2})


def run_post(directory, vdd):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "-m", "poisebank.post.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_post_prints_both_lobes(tmp_path):
    write_butterfly(tmp_path / snm_post.RAW_NAME, 1.2, (0.3, 0.5), (0.5, 0.55))
    result = run_post(tmp_path, 1.2)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"snm_mv": 350.0, "snm_lobe1_mv": 350.0, "snm_lobe2_mv": 508.0}, abs=0.1)


def test_post_fails_on_a_sweep_short_of_the_supply(tmp_path):
    write_butterfly(tmp_path / snm_post.RAW_NAME, 1.0, (0.4, 0.5), (0.55, 0.65))
    result = run_post(tmp_path, 1.2)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_post_fails_on_a_missing_raw_file(tmp_path):
    result = run_post(tmp_path, 1.2)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
    assert "snm_mv" not in result.stdout


def test_post_fails_on_a_garbled_raw_file(tmp_path):
    (tmp_path / snm_post.RAW_NAME).write_bytes(b"Title: cut short\nNo. Variables: 3\n\x00\x17")
    result = run_post(tmp_path, 1.2)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
