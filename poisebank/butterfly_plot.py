"""Plot of the nominal cell's read butterfly at ss_cold and at the corner of lowest read SNM, from a signoff run of read_snm."""

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

from poisebank import raw  # noqa: E402
from poisebank.post.snm import GRID_STEP, RAW_NAME, measure  # noqa: E402
from poisebank.snm import GRID_POINTS, ZERO_TOLERANCE, SnmError, resample  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "poisebank.toml"

CORNERS = ("tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot")
TEMPERATURES = (-40.0, 85.0)
READ_CORNER = "ss_cold"
TIE = 1e-6


class PlotError(Exception):
    """A run that cannot give the plot its butterflies."""


def supplies(config=CONFIG):
    """{corner: VDDA} from the [[corner]] entries of a sign-off configuration and the files it includes."""
    found = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise PlotError(f"{path}: no such configuration")
        table = tomllib.loads(path.read_text())
        found.update({corner["name"]: float(corner["vdd"]) for corner in table.get("corner", [])})
        if "include" in table:
            pending.append(ROOT / table["include"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{config}: has no corner {', '.join(missing)}")
    return found


def run_folder(run, corner, temperature):
    # signoff sim --at temp=-40,85 names a nominal run CORNER_temp_-40.0
    return Path(run) / "spec" / "read_snm" / f"{corner}_temp_{temperature:.1f}"


def largest_square(in1, out1, in2, out2, lobe):
    """Lower-left corner and side, in volts, of the largest square in one lobe, as (u, v, side).

    The curves are laid out as in poisebank.snm.lobes: curve 1 is v = out1(u = in1) and curve 2
    is mirrored, u = out2(v = in2). lobe is 1 for the lobe at small u and large v, else 2.
    """
    # Same diagonal search as poisebank.snm.lobes, kept here because lobes returns only the sides
    in1, out1, in2, out2 = (np.asarray(values, dtype=float) for values in (in1, out1, in2, out2))
    d1 = in1 - out1
    d2, u2 = (out2 - in2)[::-1], out2[::-1]
    low, high = max(d1[0], d2[0]), min(d1[-1], d2[-1])
    if high <= low:
        raise SnmError("the two curves do not overlap")
    d = np.linspace(low, high, GRID_POINTS)
    u_curve1 = np.interp(d, d1, in1)
    u_curve2 = np.interp(d, d2, u2)
    difference = u_curve1 - u_curve2

    # Closed runs of one sign only
    wanted = 1 if lobe == 1 else -1
    sign = np.where(difference > ZERO_TOLERANCE, 1, np.where(difference < -ZERO_TOLERANCE, -1, 0))
    best = None
    start = 0
    while start < len(sign):
        stop = start
        while stop + 1 < len(sign) and sign[stop + 1] == sign[start]:
            stop += 1
        if sign[start] == wanted and start > 0 and stop < len(sign) - 1:
            index = start + int(np.argmax(np.abs(difference[start:stop + 1])))
            if best is None or abs(difference[index]) > abs(difference[best]):
                best = index
        start = stop + 1
    if best is None:
        raise SnmError(f"lobe {lobe} of the butterfly is not closed")

    # In lobe 1 the square's lower-left corner is on curve 2 and its upper-right on curve 1, in lobe 2 the reverse
    u = u_curve2[best] if lobe == 1 else u_curve1[best]
    return float(u), float(u - d[best]), float(abs(difference[best]))


def butterfly(path, vdd):
    """One run's curves, redrawn as post/snm.py does, with its SNM and the square of its smaller lobe.

    Returns a dict with grid, q and qb (volts), snm (volts) and square as (u, v, side).
    """
    snm, lobe_high, lobe_low = measure(path, vdd)
    traces = raw.read(path, wanted=("v(in)", "v(q)", "v(qb)"))
    grid, q = resample(traces["v(in)"], traces["v(q)"], GRID_STEP)
    _, qb = resample(traces["v(in)"], traces["v(qb)"], GRID_STEP)

    # Lobes within a microvolt count as a tie, as in a nominal cell, and the lobe of q = 1 is drawn
    lobe = 2 if lobe_low < lobe_high - TIE else 1
    square = largest_square(grid, q, grid, qb, lobe)
    if abs(square[2] - snm) > TIE:
        raise PlotError(f"{path}: the drawn square is {1e3 * square[2]:.2f} mV, the SNM {1e3 * snm:.2f} mV")
    return {"grid": grid, "q": q, "qb": qb, "snm": snm, "square": square}


def butterflies(run, corner_supplies=None):
    """{(corner, temperature): butterfly} for every corner and temperature end of the run."""
    corner_supplies = corner_supplies or supplies()
    found = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            path = run_folder(run, corner, temperature) / RAW_NAME
            try:
                found[corner, temperature] = butterfly(path, corner_supplies[corner])
            except SnmError as error:
                raise PlotError(f"{path}: {error}") from None
    return found


def shown(found):
    """Runs that the plot draws: ss_cold at both ends, and the run of lowest SNM if it lies elsewhere."""
    weakest = min(found, key=lambda key: found[key]["snm"])
    picked = [(READ_CORNER, temperature) for temperature in TEMPERATURES]
    if weakest[0] != READ_CORNER:
        picked.append(weakest)
    return picked


def plot(found, out):
    picked = shown(found)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (corner, temperature), color in zip(picked, ("tab:blue", "tab:green", "tab:red")):
        curves = found[corner, temperature]
        u, v, side = curves["square"]
        axes.plot(curves["grid"], curves["q"], color=color,
                  label=f"{corner}, {temperature:g} C: SNM {1e3 * curves['snm']:.1f} mV")
        axes.plot(curves["qb"], curves["grid"], color=color)
        axes.add_patch(Rectangle((u, v), side, side, fill=False, edgecolor=color, linestyle="--", linewidth=1))
    axes.plot([], [], color="black", linestyle="--", linewidth=1, label="largest square, smaller lobe")
    axes.set_aspect("equal")
    axes.set_xlabel("v(in), mirrored v(qb) (V)")
    axes.set_ylabel("v(q), mirrored v(in) (V)")
    axes.set_title("TG8T read butterfly, nominal cell, wordline pair on, bitlines at VDDA", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": "poisebank/butterfly_plot.py",
                                  "Description": "Written by poisebank/butterfly_plot.py from a signoff run of the read_snm bench"})
    plt.close(figure)
    return picked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="out folder of signoff sim ... read_snm --samples 0 --at temp=-40,85")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)
    try:
        found = butterflies(arguments.run)
        picked = plot(found, arguments.png)
    except Exception as error:  # a missing run or a curve that is no butterfly writes no plot
        print(f"butterfly_plot: {error}", file=sys.stderr)
        return 1
    for key in picked:
        print(f"{key[0]} {key[1]:g} C: snm_mv = {1e3 * found[key]['snm']:.2f}")
    print(f"{arguments.png}: {', '.join(f'{corner} {temperature:g} C' for corner, temperature in picked)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
