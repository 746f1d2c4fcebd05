"""SINM and WTI of the N-curve bench."""

from poisebank import raw
from poisebank.ncurve import margins

from .common import folder, main

RAW_NAME = "ncurve.raw"
NODE = "v(node)"
CURRENT = "i(into_cell)"


def measure(path):
    """(SINM, WTI) in amperes from the bench's raw file."""
    traces = raw.read(path, wanted=(NODE, CURRENT))
    return margins(traces[NODE], traces[CURRENT])


def figures():
    sinm, wti = measure(folder() / RAW_NAME)
    return {"sinm_ua": 1e6 * sinm, "wti_ua": 1e6 * wti}


if __name__ == "__main__":
    main(figures)
