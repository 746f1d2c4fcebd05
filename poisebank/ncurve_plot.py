"""Plot of the cell's N-curve at tt and at the worst corners of a signoff run of the ncurve bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from poisebank import raw  # noqa: E402
from poisebank.ncurve import margins  # noqa: E402
from poisebank.post.ncurve import CURRENT, NODE, RAW_NAME  # noqa: E402

CORNERS = ("tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot")


def curves(run):
    """{corner: (volts, microamps, SINM, WTI)} from the run folders of the ncurve bench."""
    found = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "ncurve" / corner / RAW_NAME
        traces = raw.read(path, wanted=(NODE, CURRENT))
        sinm, wti = margins(traces[NODE], traces[CURRENT])
        found[corner] = (traces[NODE], 1e6 * traces[CURRENT], 1e6 * sinm, 1e6 * wti)
    return found


def plot(found, out):
    weakest_read = min(found, key=lambda corner: found[corner][2])
    hardest_write = max(found, key=lambda corner: found[corner][3])
    shown = list(dict.fromkeys(["tt", weakest_read, hardest_write]))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in shown:
        volts, microamps, sinm, wti = found[corner]
        axes.plot(volts, microamps, label=f"{corner}: SINM {sinm:.1f} uA, WTI {wti:.1f} uA")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("v(q) (V)")
    axes.set_ylabel("current into q (uA)")
    axes.set_title("TG8T N-curve, wordline pair on, bitlines at VDDA", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": "poisebank/ncurve_plot.py",
                                  "Description": "Written by poisebank/ncurve_plot.py from a signoff run of the ncurve bench"})
    return shown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="out folder of signoff sim ... ncurve at the five corners")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)
    try:
        shown = plot(curves(arguments.run), arguments.png)
    except Exception as error:  # a missing corner or a curve that is no N-curve writes no plot
        print(f"ncurve_plot: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.png}: {', '.join(shown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
