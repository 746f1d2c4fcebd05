#!/usr/bin/env python3
"""Types out spice/tg8t_array.spice: 16x16 TG8T cells inside a ring of dummy cells."""

from pathlib import Path

ROWS = COLUMNS = 16


def cell(name, bl, blb, wl, wlb):
    """One site as the two halves of tg8t_cell, with its storage nodes as nets of the array.

    The extraction of the drawn array is flat, so a storage node inside a tg8t_cell instance would be
    x{name}.q in the schematic and x{name}_q in the layout. Named at this level, the node is
    x{name}_q in both, and the benches' .ic and probes reach either.
    """
    q, qb = f"x{name}_q", f"x{name}_qb"
    return [f"x{name}_bl {qb} {q} {bl} {wl} {wlb} vddc vss tg8t_half",
            f"x{name}_blb {q} {qb} {blb} {wl} {wlb} vddc vss tg8t_half"]


def lines():
    bitlines = " ".join(f"bl{c}" for c in range(COLUMNS)) + " " + " ".join(f"blb{c}" for c in range(COLUMNS))
    wordlines = " ".join(f"wl{r}" for r in range(ROWS)) + " " + " ".join(f"wlb{r}" for r in range(ROWS))
    out = [
        "* tg8t_array: written by spice/gen_tg8t_array.py, do not edit by hand",
        f".subckt tg8t_array {bitlines} {wordlines} dwl dwlb vddc vss",
    ]

    out.append("* cells")
    for r in range(ROWS):
        for c in range(COLUMNS):
            out.extend(cell(f"r{r}c{c}", f"bl{c}", f"blb{c}", f"wl{r}", f"wlb{r}"))

    # A dummy cell whose access devices open onto vddc on both sides draws a read current from
    # its 0 node for as long as its wordline is up. We tie the bl side to vddc and the blb side to
    # vss instead, so every access forces q high and then draws nothing.
    out.append("* side columns of the ring, on the real wordlines, bitline ties of their own")
    for r in range(ROWS):
        for side in ("w", "e"):
            out.extend(cell(f"d{side}{r}", "vddc", "vss", f"wl{r}", f"wlb{r}"))

    out.append("* top ring row, on the real bitlines, wordline pair held off")
    for c in range(COLUMNS):
        out.extend(cell(f"dt{c}", f"bl{c}", f"blb{c}", "vss", "vddc"))
    for side in ("w", "e"):
        out.extend(cell(f"dt{side}", "vddc", "vddc", "vss", "vddc"))

    out.append("* dummy row on the dwl pair, tied as the side columns and never to a bitline")
    for c in range(COLUMNS):
        out.extend(cell(f"dd{c}", "vddc", "vss", "dwl", "dwlb"))
    for side in ("w", "e"):
        out.extend(cell(f"dd{side}", "vddc", "vss", "dwl", "dwlb"))

    # no wire loads here: the array is drawn (layout/tg8t_array.py), and its extraction brings them
    out.append(".ends tg8t_array")
    return out


def ring_sites():
    """(instance, column whose bit it takes) of every dummy cell, for the benches' initial conditions."""
    last = COLUMNS - 1
    sites = [(f"d{side}{r}", 0 if side == "w" else last) for r in range(ROWS) for side in ("w", "e")]
    for row in ("dt", "dd"):
        sites += [(f"{row}{c}", c) for c in range(COLUMNS)] + [(f"{row}w", 0), (f"{row}e", last)]
    return sites


if __name__ == "__main__":
    Path(__file__).with_name("tg8t_array.spice").write_text("\n".join(lines()) + "\n")
