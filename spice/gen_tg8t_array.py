#!/usr/bin/env python3
"""Types out spice/tg8t_array.spice: 16x16 TG8T cells inside a ring of dummy cells."""

from pathlib import Path

ROWS = COLUMNS = 16

# wire estimates (Metal2 bitlines over 18 cells of 2.6 um, Metal1 wordlines over 18 cells of 3.6 um, 0.2 fF/um)
BITLINE_WIRE_FF = 10
WORDLINE_WIRE_FF = 13


def cell(name, bl, blb, wl, wlb):
    return f"x{name} {bl} {blb} {wl} {wlb} vddc vss tg8t_cell"


def lines():
    bitlines = " ".join(f"bl{c}" for c in range(COLUMNS)) + " " + " ".join(f"blb{c}" for c in range(COLUMNS))
    wordlines = " ".join(f"wl{r}" for r in range(ROWS)) + " " + " ".join(f"wlb{r}" for r in range(ROWS))
    out = [
        "* tg8t_array: written by spice/gen_tg8t_array.py, do not edit by hand",
        f".subckt tg8t_array {bitlines} {wordlines} dwl vddc vss",
    ]

    out.append("* cells")
    for r in range(ROWS):
        for c in range(COLUMNS):
            out.append(cell(f"r{r}c{c}", f"bl{c}", f"blb{c}", f"wl{r}", f"wlb{r}"))

    # A dummy cell whose access devices open onto vddc on both sides draws a read current from
    # its 0 node for as long as its wordline is up. We tie the bl side to vddc and the blb side to
    # vss instead, so every access forces q high and then draws nothing.
    out.append("* side columns of the ring, on the real wordlines, bitline ties of their own")
    for r in range(ROWS):
        for side in ("w", "e"):
            out.append(cell(f"d{side}{r}", "vddc", "vss", f"wl{r}", f"wlb{r}"))

    out.append("* top ring row, on the real bitlines, wordline pair held off")
    for c in range(COLUMNS):
        out.append(cell(f"dt{c}", f"bl{c}", f"blb{c}", "vss", "vddc"))
    for side in ("w", "e"):
        out.append(cell(f"dt{side}", "vddc", "vddc", "vss", "vddc"))

    out.append("* dwl row, tied as the side columns and never to a bitline")
    for c in range(COLUMNS):
        out.append(cell(f"dd{c}", "vddc", "vss", "dwl", "vddc"))
    for side in ("w", "e"):
        out.append(cell(f"dd{side}", "vddc", "vss", "dwl", "vddc"))

    out.append("* wire loads, the kit's parasitic capacitor so that they follow the cap corner")
    for c in range(COLUMNS):
        out.append(f"XCwire_bl{c} bl{c} vss cparasitic c={BITLINE_WIRE_FF}f")
        out.append(f"XCwire_blb{c} blb{c} vss cparasitic c={BITLINE_WIRE_FF}f")
    for r in range(ROWS):
        out.append(f"XCwire_wl{r} wl{r} vss cparasitic c={WORDLINE_WIRE_FF}f")
        out.append(f"XCwire_wlb{r} wlb{r} vss cparasitic c={WORDLINE_WIRE_FF}f")
    out.append(f"XCwire_dwl dwl vss cparasitic c={WORDLINE_WIRE_FF}f")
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
