#!/usr/bin/env python3
"""Draws the TG8T bitcell, its dummy cells and the 16x16 array with its ring (run with KLayout's Python)."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"

# Two rules are design constants here and are not measured by the project: every N+ area in PWell
# lies within 20 um of a substrate tie (LU.b, and LU.a for P+ in the well and its tie), and wide
# lines keep their wider spacing (Metal1 0.22 um beside lines over 0.3 um wide on a run over 1 um,
# Metal2 to Metal5 0.24 um beside lines over 0.39 um, 0.6 um past 10 um). The kit's KLayout deck,
# which sign-off runs, checks both, so we keep no second check of them. The tie rows above and
# below the array and the tie column in its middle keep every device within about 19 um of a tie,
# and no wire here is wider than 0.3 um.

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# all lengths in nm
WIDTH, HEIGHT = 4070, 2195
CENTRE = WIDTH // 2
SITES = 18
STRAP = 510
WORDLINE_Y, WORDLINE_B_Y = 400, 1795

# left half, from the cell's left edge; the right half is its mirror image
HALF = [
    # nMOS strip: bl, access (wl), out, pull-down, vss at the centre
    ("Activ", 375, 310, 675, 610), ("Activ", 675, 385, 945, 535), ("Activ", 945, 310, CENTRE, 610),
    ("Cont", 445, 380, 605, 540), ("Cont", 1015, 380, 1175, 540),
    # pMOS strip: bl, access (wlb), out, pull-up, vddc at the centre
    ("Activ", 105, 1585, 405, 1885), ("Activ", 405, 1660, 945, 1810), ("Activ", 945, 1585, 1245, 1885),
    ("Activ", 1245, 1660, 1885, 1810), ("Activ", 1885, 1585, CENTRE, 1885),
    ("Cont", 175, 1655, 335, 1815), ("Cont", 1015, 1655, 1175, 1815),
    # access gates and their wordline contacts
    ("GatPoly", 745, 205, 875, 1015), ("GatPoly", 530, 715, 830, 1015), ("Cont", 600, 785, 760, 945),
    ("GatPoly", 475, 1215, 875, 1990), ("Cont", 600, 1285, 760, 1445),
    ("Metal1", 540, 720, 835, 1030), ("Via1", 590, 770, 780, 960), ("Metal2", 575, 720, 1075, 1010),
    ("Metal2", 825, 255, 1075, 720), ("Via2", 855, 305, 1045, 495),
    ("Metal1", 540, 1210, 835, 1520), ("Via1", 590, 1270, 780, 1460), ("Metal2", 575, 1220, 1075, 1510),
    ("Metal2", 825, 1510, 1075, 1940), ("Via2", 855, 1700, 1045, 1890),
    # inverter gate, pull-down 0.13 um long and pull-up 0.5 um long
    ("GatPoly", 1285, 130, 1415, 700), ("GatPoly", 1285, 700, 1815, 1480), ("GatPoly", 1315, 1480, 1815, 1990),
    # out node
    ("Metal1", 1015, 330, 1175, 1865),
    # bl contacts of both strips
    ("Metal1", 150, 380, 655, 540),
    # rails and wordlines
    ("Metal1", 0, 0, CENTRE, 150), ("Metal1", 0, 2045, CENTRE, HEIGHT),
    ("Metal3", 0, WORDLINE_Y - 100, CENTRE, WORDLINE_Y + 100), ("Metal3", 0, WORDLINE_B_Y - 100, CENTRE, WORDLINE_B_Y + 100),
    ("NWell", 0, 1275, CENTRE, HEIGHT), ("pSD", 0, 1360, CENTRE, HEIGHT),
]

# The cross-coupling cannot be mirrored: q runs on the upper track to the right gate and qb on the
# lower track to the left gate, so that the two wires never cross.
COUPLING = [
    ("Cont", 1405, 770, 1565, 930), ("Metal1", 1355, 770, WIDTH - 1015, 930),
    ("Cont", WIDTH - 1565, 1110, WIDTH - 1405, 1270), ("Metal1", 1015, 1110, WIDTH - 1355, 1270),
    ("Cont", CENTRE - 80, 380, CENTRE + 80, 540), ("Metal1", CENTRE - 80, 0, CENTRE + 80, 590),
    ("Cont", CENTRE - 80, 1655, CENTRE + 80, 1815), ("Metal1", CENTRE - 80, 1605, CENTRE + 80, HEIGHT),
]

# bitline side of a half: a via to the Metal2 bitline, or a bar to one of the rails
BITLINE_SIDE = {
    "bitline": [("Metal1", 150, 380, 360, 1865), ("Via1", 160, 1100, 350, 1290), ("Metal2", 155, 0, 355, HEIGHT)],
    "vddc": [("Metal1", 150, 380, 360, HEIGHT)],
    "vss": [("Metal1", 150, 0, 360, 1865)],
}
VARIANTS = {
    "tg8t_bit": ("bitline", "bitline"),
    "tg8t_bit_dummy": ("vddc", "vss"),
    "tg8t_bit_dummy_high": ("vddc", "vddc"),
}


def put(cell, layout, shapes, mirror=False):
    for name, x0, y0, x1, y1 in shapes:
        if mirror:
            x0, x1 = WIDTH - x1, WIDTH - x0
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(x0, y0, x1, y1))


def draw_cell(layout, name):
    cell = layout.create_cell(name)
    left, right = VARIANTS[name]
    for mirror, side in ((False, left), (True, right)):
        put(cell, layout, HALF + BITLINE_SIDE[side], mirror)
    put(cell, layout, COUPLING)
    return cell


def label(cell, layout, metal, text, x0, y0, x1, y1):
    cell.shapes(layout.layer(*PIN[metal])).insert(db.Box(x0, y0, x1, y1))
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.Text(text, db.Trans(db.Point((x0 + x1) // 2, (y0 + y1) // 2))))


def site_name(row, column):
    """Schematic instance at a ring site; row 0 is the dwl row, row 17 the top ring row."""
    side = "w" if column == 0 else "e" if column == SITES - 1 else None
    if row == 0:
        return f"dd{side or column - 1}"
    if row == SITES - 1:
        return f"dt{side or column - 1}"
    return f"d{side}{row - 1}" if side else f"r{row - 1}c{column - 1}"


def variant(row, column):
    edge = column in (0, SITES - 1)
    if row == SITES - 1:
        return "tg8t_bit_dummy_high" if edge else "tg8t_bit"
    return "tg8t_bit_dummy" if edge or row == 0 else "tg8t_bit"


def wordline_y(row, offset):
    """Wordline centre of a ring row; odd rows are mirrored so that rails and wells are shared."""
    return row * HEIGHT + (HEIGHT - offset if row % 2 else offset)


def column_x(column):
    return column * WIDTH + (STRAP if column >= SITES // 2 else 0)


def tap(x, y):
    """Contacted diffusion on a rail at height y; pSD over it makes a substrate tie, the well an N+ tie."""
    return [("Activ", x, y - 250, x + 300, y + 250), ("Cont", x + 70, y - 80, x + 230, y + 80)]


def strap(x, boundaries):
    """Tie column of width STRAP between cells; the well's pSD band is cut open around each N+ tap."""
    shapes = []
    for boundary in boundaries:
        y = boundary * HEIGHT
        vddc = boundary % 2 == 1
        shapes += tap(x + 105, y) + [("Metal1", x, y - 150, x + STRAP, y + 150)]
        if not vddc:
            shapes.append(("pSD", x, y - 280, x + STRAP, y + 280))
        else:
            band = HEIGHT - 1360
            shapes += [("NWell", x, y - 920, x + STRAP, y + 920),
                       ("pSD", x, y - band, x + STRAP, y - 350), ("pSD", x, y + 350, x + STRAP, y + band),
                       ("pSD", x, y - 350, x + 75, y + 350), ("pSD", x + 435, y - 350, x + STRAP, y + 350)]
    return shapes


def draw_array(layout, cells):
    top = layout.create_cell("tg8t_array")
    for row in range(SITES):
        for column in range(SITES):
            cell = cells[variant(row, column)]
            if row % 2:
                trans = db.Trans(db.Trans.M0, column_x(column), (row + 1) * HEIGHT)
            else:
                trans = db.Trans(column_x(column), row * HEIGHT)
            top.insert(db.CellInstArray(cell.cell_index(), trans))

    right = column_x(SITES)
    full = SITES * HEIGHT
    shapes = []

    # outer halves of the bottom and top vss rails
    shapes += [("Metal1", 0, -150, right, 0), ("Metal1", 0, full, right, full + 150)]

    # The wells run the whole width of the array, 74 um, so ties at their ends alone leave the
    # middle pMOS too far from a well tie (LU.a). A tie column in the middle halves that.
    middle = column_x(SITES // 2) - STRAP
    shapes += strap(middle, range(1, SITES))
    shapes += [("Metal1", middle, -150, middle + STRAP, 150), ("Metal1", middle, full - 150, middle + STRAP, full + 150)]

    # vss spine on the left, joined to every vss rail and to the tie rows
    shapes.append(("Metal1", -1200, -680, -900, full + 680))
    for boundary in range(0, SITES + 1, 2):
        shapes.append(("Metal1", -900, boundary * HEIGHT - 150, 0, boundary * HEIGHT + 150))

    # substrate tie rows below and above the array
    for low in (-700, full + 400):
        shapes += [("Activ", 0, low, right, low + 300), ("pSD", -30, low - 30, right + 30, low + 330),
                   ("Metal1", -1200, low + 50, right, low + 250)]
        shapes += [("Cont", x, low + 70, x + 160, low + 230) for x in range(200, right - 200, 500)]

    # well ties at both ends of every well, vddc spine on the right
    shapes.append(("Metal1", right + 900, 1000, right + 1200, full - 1000))
    band = HEIGHT - 1360
    for boundary in range(1, SITES, 2):
        y = boundary * HEIGHT
        shapes += tap(-600, y) + tap(right + 300, y)
        shapes += [("Metal1", -650, y - 150, 0, y + 150), ("Metal1", right, y - 150, right + 900, y + 150),
                   ("NWell", -840, y - 920, 0, y + 920), ("NWell", right, y - 920, right + 840, y + 920),
                   ("pSD", -100, y - band, 0, y + band), ("pSD", right, y - band, right + 100, y + band)]

    # wordline pairs: pins on the left, the top ring row tied at the spines
    for row in range(SITES):
        wl, wlb = wordline_y(row, WORDLINE_Y), wordline_y(row, WORDLINE_B_Y)
        for y in (wl, wlb):
            shapes.append(("Metal3", -1400, y - 100, right + 1300, y + 100) if row == SITES - 1
                          else ("Metal3", -1400, y - 100, right, y + 100))
        ties = [(-1050, wl), (right + 1050, wlb)] if row == SITES - 1 else []
        for x, y in ties:
            shapes += [("Via1", x - 95, y - 95, x + 95, y + 95), ("Metal2", x - 150, y - 250, x + 150, y + 250),
                       ("Via2", x - 95, y - 95, x + 95, y + 95)]
    put(top, layout, shapes)

    # pins
    for row in range(1, SITES - 1):
        for name, offset in ((f"wl{row - 1}", WORDLINE_Y), (f"wlb{row - 1}", WORDLINE_B_Y)):
            y = wordline_y(row, offset)
            label(top, layout, "Metal3", name, -1400, y - 100, -1200, y + 100)
    for name, offset in (("dwl", WORDLINE_Y), ("dwlb", WORDLINE_B_Y)):
        y = wordline_y(0, offset)
        label(top, layout, "Metal3", name, -1400, y - 100, -1200, y + 100)
    for column in range(1, SITES - 1):
        left = column_x(column)
        for name, x in ((f"bl{column - 1}", left + 155), (f"blb{column - 1}", left + WIDTH - 355)):
            put(top, layout, [("Metal2", x, full, x + 200, full + 1000)])
            label(top, layout, "Metal2", name, x, full + 800, x + 200, full + 1000)
    label(top, layout, "Metal1", "vss", -1200, full // 2 - 150, -900, full // 2 + 150)
    label(top, layout, "Metal1", "vddc", right + 900, full // 2 - 150, right + 1200, full // 2 + 150)

    # Storage nodes get the schematic's names. The ring's tied cells are alike, so the match alone
    # cannot tell which one is which, and the benches set every one of them by .ic.
    text = layout.layer(*TEXT["Metal1"])
    for row in range(SITES):
        y = row * HEIGHT + (HEIGHT - 700 if row % 2 else 700)
        for column in range(SITES):
            x = column_x(column)
            name = site_name(row, column)
            top.shapes(text).insert(db.Text(f"x{name}_q", db.Trans(db.Point(x + 1095, y))))
            top.shapes(text).insert(db.Text(f"x{name}_qb", db.Trans(db.Point(x + WIDTH - 1095, y))))
    return top


def lone_cell(layout, cell):
    """The bitcell alone with a tie column beside it, its rails completed and its ports labelled."""
    top = layout.create_cell("tg8t_cell")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    shapes = strap(WIDTH, (0, 1)) + [
        ("Metal1", 0, -150, WIDTH, 0), ("Metal1", 0, HEIGHT, WIDTH, HEIGHT + 150),
        ("NWell", -300, 1275, WIDTH + STRAP + 300, HEIGHT + 920), ("pSD", -100, 1360, 0, HEIGHT),
        ("pSD", -100, HEIGHT, WIDTH, HEIGHT + 835), ("pSD", WIDTH + STRAP, 1360, WIDTH + STRAP + 300, HEIGHT + 835)]
    put(top, layout, shapes)
    label(top, layout, "Metal1", "vss", 1000, -150, 1300, 0)
    label(top, layout, "Metal1", "vddc", 1000, HEIGHT, 1300, HEIGHT + 150)
    label(top, layout, "Metal2", "bl", 155, 0, 355, 300)
    label(top, layout, "Metal2", "blb", WIDTH - 355, 0, WIDTH - 155, 300)
    label(top, layout, "Metal3", "wl", 0, WORDLINE_Y - 100, 200, WORDLINE_Y + 100)
    label(top, layout, "Metal3", "wlb", 0, WORDLINE_B_Y - 100, 200, WORDLINE_B_Y + 100)
    return top


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: draw_cell(layout, name) for name in VARIANTS}
    lone_cell(layout, cells["tg8t_bit"])
    draw_array(layout, cells)
    for name in ("tg8t_cell", "tg8t_array"):
        options = db.SaveLayoutOptions()
        options.select_cell(layout.cell(name).cell_index())
        layout.write(str(OUT / f"{name}.gds"), options)
    return 0


if __name__ == "__main__":
    sys.exit(main())
