#!/usr/bin/env python3
# Generates the GDS cases of the ring check: $PYTHON_EXE tests/cases/ring_gds.py FOLDER
# writes FOLDER/CASE.gds for every case below.

import os
import sys

import klayout.db as db

ACTIV = db.LayerInfo(1, 0)
GATPOLY = db.LayerInfo(5, 0)
PSD = db.LayerInfo(14, 0)
NWELL = db.LayerInfo(31, 0)
BOUNDARY = db.LayerInfo(189, 4)

# The ring cases draw around a core of 2 x 3 um, one tile of 0.5 um clear.
CORE = (0.0, 0.0, 2.0, 3.0)
TILE = 0.5
STEP = 0.005


def paint(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(layer)).insert(db.DBox(x1, y1, x2, y2))


def core(layout, name="core"):
    cell = layout.create_cell(name)
    paint(layout, cell, BOUNDARY, *CORE)
    paint(layout, cell, ACTIV, 0.2, 0.5, 1.8, 2.5)
    paint(layout, cell, GATPOLY, 0.9, 0.3, 1.1, 2.7)
    return cell


def tap(layout, cell, kind, x1, y1, x2, y2):
    paint(layout, cell, ACTIV, x1, y1, x2, y2)
    if kind == "ptap":
        paint(layout, cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    else:
        paint(layout, cell, NWELL, x1 - 0.62, y1 - 0.62, x2 + 0.62, y2 + 0.62)


# A ring of one tile around the box, grown by clear on every side. A gap
# cuts the right side at mid-height.
def ring(layout, cell, box, kind="ptap", clear=TILE, gap=0.0):
    x1, y1, x2, y2 = box[0] - clear, box[1] - clear, box[2] + clear, box[3] + clear
    tap(layout, cell, kind, x1 - TILE, y1 - TILE, x2 + TILE, y1)
    tap(layout, cell, kind, x1 - TILE, y2, x2 + TILE, y2 + TILE)
    tap(layout, cell, kind, x1 - TILE, y1, x1, y2)
    middle = round((y1 + y2) / 2, 3)
    tap(layout, cell, kind, x2, y1, x2 + TILE, middle)
    tap(layout, cell, kind, x2, middle + gap, x2 + TILE, y2)


def place(parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(db.DCellInstArray(child.cell_index(), transform))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


# Cases

def closed(kind):
    def draw():
        layout, top = new_layout()
        place(top, core(layout))
        ring(layout, top, CORE, kind)
        return layout
    return draw


def ring_at(clear=TILE, gap=0.0):
    def draw():
        layout, top = new_layout()
        place(top, core(layout))
        ring(layout, top, CORE, clear=clear, gap=gap)
        return layout
    return draw


def corner_only():
    layout, top = new_layout()
    place(top, core(layout))
    x1, y1, x2, y2 = -TILE, -TILE, CORE[2] + TILE, CORE[3] + TILE
    tap(layout, top, "ptap", x1 - TILE, y1, x1, y2 + TILE)
    tap(layout, top, "ptap", x1, y1 - TILE, x2 + TILE, y1)
    tap(layout, top, "ptap", x2, y1, x2 + TILE, y2 + TILE)
    tap(layout, top, "ptap", x1, y2, x2, y2 + TILE)
    return layout


def ptap_in_nwell():
    layout, top = new_layout()
    place(top, core(layout))
    ring(layout, top, CORE, "ptap")
    paint(layout, top, NWELL, -2.0, -2.0, 4.0, 5.0)
    return layout


def poly_across():
    layout, top = new_layout()
    place(top, core(layout))
    ring(layout, top, CORE, "ptap")
    paint(layout, top, GATPOLY, 2.3, 1.0, 3.2, 1.13)
    return layout


# Two cells side by side, with the ring drawn around one of them only.
def two_cells(ringed):
    def draw():
        layout, top = new_layout()
        left, right = core(layout, "left"), core(layout, "right")
        place(top, left)
        place(top, right, 5.0)
        ring(layout, top, (0.0, 0.0, 2.0, 3.0) if ringed == "left" else (5.0, 0.0, 7.0, 3.0))
        return layout
    return draw


# The core twice in a cell, turned and mirrored, and that cell arrayed
# twice in the top. The rings are drawn in the top around all four
# placements, except the one at skip.
def nested(skip=None):
    def draw():
        layout, top = new_layout()
        inner = core(layout)
        half = layout.create_cell("half")
        place(half, inner, 3.0, 0.0, rotation=90)
        place(half, inner, 4.0, 3.0, mirror=True)
        offset = db.DVector(0.0, 10.0)
        transform = db.DCplxTrans(1.0, 0, False, 0.0, 1.0)
        top.insert(db.DCellInstArray(half.cell_index(), transform, offset, db.DVector(), 2, 1))
        boxes = [(0.0, 1.0, 3.0, 3.0), (4.0, 1.0, 6.0, 4.0), (0.0, 11.0, 3.0, 13.0), (4.0, 11.0, 6.0, 14.0)]
        for index, box in enumerate(boxes):
            if index != skip:
                ring(layout, top, box, clear=0.25)
        return layout
    return draw


# A spare core that is drawn but placed nowhere, so the GDS has two tops.
def unplaced():
    layout, top = new_layout()
    place(top, core(layout))
    ring(layout, top, CORE)
    core(layout, "spare")
    return layout


CASES = {
    "ring_closed_ptap": closed("ptap"),
    "ring_closed_ntap": closed("ntap"),
    "ring_touching": ring_at(clear=0.0),
    "ring_overlapping": ring_at(clear=-STEP),
    "ring_gap": ring_at(gap=STEP),
    "ring_corner_only": corner_only,
    "ring_ptap_in_nwell": ptap_in_nwell,
    "ring_poly_across": poly_across,
    "ring_first_missing": two_cells("right"),
    "ring_second_missing": two_cells("left"),
    "ring_nested": nested(),
    "ring_nested_one_missing": nested(skip=3),
    "ring_unplaced": unplaced,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_gds.py FOLDER")
    main(sys.argv[1])
