# ----------------------------------------------------------------------------
# spirals_gds.py  Small macros with two kit spirals, for tests/test_spirals.py
# ----------------------------------------------------------------------------
"""Writes VARIANT.gds into a folder; run under the kit's Python (klayout.db).

    $PYTHON_EXE tests/cases/spirals_gds.py FOLDER VARIANT ...

Each macro has a top cell lna_macro with two inductor2 PCells flattened into
spiral_lin and spiral_ld2, side by side on the x axis with their centres
200 um apart, a stand-in lna_core of labelled TopMetal stubs, and leads in
the top cell from each spiral pin to a stub, drawn as Magic writes them
(boxes, some of a lead split in two, TopVia2 cuts where a lead changes
layer). spiral_lin is placed as drawn (R0), its pins at y = 0 facing down,
and spiral_ld2 turned by 180 degrees (or mirrored, in the variant mirror)
with its pins facing up.

Variants: pair, mirror (spiral_ld2 mirrored at the x axis instead of
turned), turns (one turn and three turns), gap (a lead of spiral_ld2 broken
by a 10 um gap), removed (a lead of spiral_lin left out), tee (a branch on
a lead of spiral_lin), noind (no IND marker), keepout (a Metal1 shape of the
core inside spiral_lin's marker).
"""

import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers the library SG13_dev

TM1, TV2, TM2, M1 = (126, 0), (133, 0), (134, 0), (8, 0)
PITCH = 200.0


def spiral(layout, name, turns):
    """inductor2 with w = 5, s = 2.1, d = 60 um flattened into cell NAME."""
    variant = layout.create_cell("inductor2", "SG13_dev",
                                 {"w": "5u", "s": "2.1u", "d": "60u", "nr_r": turns})
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    cell.flatten(True)
    return cell


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def vias(cell, x0, y0, x1, y1):
    """TopVia2 cuts of 0.9 um at a pitch of 1.96 um inside the box."""
    x = min(x0, x1) + 0.5
    while x + 0.9 <= max(x0, x1) - 0.5:
        y = min(y0, y1) + 0.5
        while y + 0.9 <= max(y0, y1) - 0.5:
            box(cell, TV2, x, y, x + 0.9, y + 0.9)
            y += 1.96
        x += 1.96


def stub(core, layer, x, y, direction, name):
    """A labelled core pin 5 um wide and 10 um long beyond (x, y), 1 um back over the lead."""
    box(core, layer, x - 2.5, y - direction, x + 2.5, y + 10 * direction)
    core.shapes(core.layout().layer(layer[0], 25)).insert(db.DText(name, x, y + 5 * direction))


def pins(cell, trans):
    """LA and LB of a spiral cell in the top cell (um)."""
    found = {}
    for shape in cell.shapes(cell.layout().layer(27, 25)).each():
        point = trans * db.DPoint(shape.dtext.x, shape.dtext.y)
        found[shape.text_string] = (point.x, point.y)
    return found["LA"], found["LB"]


def build(path, variant):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    turns = (1, 3) if variant == "turns" else (2, 2)
    lin = spiral(layout, "spiral_lin", turns[0])
    ld2 = spiral(layout, "spiral_ld2", turns[1])
    core = layout.create_cell("lna_core")
    top = layout.create_cell("lna_macro")
    # Leads leave both spirals on TopMetal1 beyond one turn, TopMetal2 at one
    lead_lin = TM2 if turns[0] == 1 else TM1
    lead_ld2 = TM2 if turns[1] == 1 else TM1

    height = lin.bbox().top * layout.dbu
    turn = db.DTrans(db.DTrans.M0 if variant == "mirror" else db.DTrans.R180, db.DVector(PITCH, height))
    top.insert(db.DCellInstArray(lin.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(ld2.cell_index(), turn))
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))

    # ---------------------------------------------- spiral_lin, pins at y = 0 facing down
    (xa, ya), (xb, yb) = pins(lin, db.DTrans())
    if variant != "removed":
        # straight, drawn as two boxes
        box(top, lead_lin, xa - 2.5, 0, xa + 2.5, -20)
        box(top, lead_lin, xa - 2.5, -20, xa + 2.5, -40)
        stub(core, lead_lin, xa, -40, -1, "feed")
    if variant == "tee":
        box(top, lead_lin, xa - 2.5, -20, xa - 12.5, -25)
    # L-shaped: down 27.5 um, then right to x = 30
    box(top, lead_lin, xb - 2.5, 0, xb + 2.5, -30)
    box(top, lead_lin, xb - 2.5, -25, 30, -30)
    box(core, lead_lin, 29, -25, 40, -30)
    core.shapes(layout.layer(lead_lin[0], 25)).insert(db.DText("base", 35, -27.5))

    # ---------------------------------------------- spiral_ld2, pins at y = height facing up
    one, two = sorted(pins(ld2, turn))
    # the left one straight, the right one changing to TopMetal2 through TopVia2
    (x, y) = one
    if variant == "gap":
        box(top, lead_ld2, x - 2.5, y, x + 2.5, y + 20)
        box(top, lead_ld2, x - 2.5, y + 30, x + 2.5, y + 50)
    else:
        box(top, lead_ld2, x - 2.5, y, x + 2.5, y + 50)
    stub(core, lead_ld2, x, y + 50, 1, "coll3")
    (x, y) = two
    if lead_ld2 == TM1:
        box(top, TM1, x - 2.5, y, x + 2.5, y + 30)
        box(top, TM2, x - 2.5, y + 24, x + 2.5, y + 50)
        vias(top, x - 2.5, y + 24, x + 2.5, y + 30)
    else:
        box(top, TM2, x - 2.5, y, x + 2.5, y + 50)
    stub(core, TM2, x, y + 50, 1, "vdd")

    if variant == "keepout":
        box(core, M1, -5, 60, 5, 70)
    if variant == "noind":
        for cell in (lin, ld2):
            cell.shapes(layout.layer(27, 0)).clear()
    for cell in list(layout.each_cell()):
        if cell.name.startswith("inductor2"):
            layout.delete_cell(cell.cell_index())
    layout.write(path)


if __name__ == "__main__":
    folder = sys.argv[1]
    for name in sys.argv[2:]:
        build(os.path.join(folder, f"{name}.gds"), name)
