#!/usr/bin/env python3
# Generates the GDS cases and tag lists of the shield check:
# $PYTHON_EXE tests/cases/shield_gds.py FOLDER writes FOLDER/CASE.gds and
# FOLDER/LIST.tags for every case and list below.

import os
import sys

import klayout.db as db

METAL2 = db.LayerInfo(10, 0)
METAL2_TEXT = db.LayerInfo(10, 25)
METAL4 = db.LayerInfo(50, 0)
METAL4_TEXT = db.LayerInfo(50, 25)
METAL4_PIN = db.LayerInfo(50, 2)
VIA4 = db.LayerInfo(66, 0)
METAL5 = db.LayerInfo(67, 0)
METAL5_TEXT = db.LayerInfo(67, 25)

# The routes are 0.2 um wide. One under a shield is 20 um long, so that
# 1.0 um of it left open is 5% of its area. One beside a shield is
# 19.8 um long and 40 um around, with strips 0.21 um off, which the check
# counts to 0.25 um past their ends and over the 0.04 um of each end of
# the route next to them. A strip above that starts at x = 1.97 um leaves
# 1.72 um of the top edge open, and 0.16 um and 0.12 um of the two ends,
# 2.0 um in all, 5% of the outline.
WIDTH = 0.2
OVER_LENGTH = 20.0
BESIDE_LENGTH = 19.8
SPACING = 0.21
MARGIN = 0.1


def paint(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(layer)).insert(db.DBox(x1, y1, x2, y2))


def text(layout, cell, layer, name, x, y):
    cell.shapes(layout.layer(layer)).insert(db.DText(name, db.DTrans(x, y)))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


# A route on Metal4 from x = 0 at height y, with a Metal5 shield over it
# from x = start on, reaching the margin past it on every other side.
def route_over(layout, cell, net, y, start):
    paint(layout, cell, METAL4, 0.0, y, OVER_LENGTH, y + WIDTH)
    text(layout, cell, METAL4_TEXT, net, OVER_LENGTH / 2, y + WIDTH / 2)
    paint(layout, cell, METAL5, start, y - MARGIN, OVER_LENGTH + MARGIN, y + WIDTH + MARGIN)
    text(layout, cell, METAL5_TEXT, "VSS", OVER_LENGTH / 2, y + WIDTH / 2)


# A route on Metal2 with a strip below it along its whole length and one
# above it from x = start on, or none above for a start of None.
def route_beside(layout, cell, net, start, strip_net="VSS"):
    paint(layout, cell, METAL2, 0.0, 0.0, BESIDE_LENGTH, WIDTH)
    text(layout, cell, METAL2_TEXT, net, BESIDE_LENGTH / 2, WIDTH / 2)
    strips = [(0.0, -SPACING - WIDTH, BESIDE_LENGTH, -SPACING)]
    if start is not None:
        strips.append((start, WIDTH + SPACING, BESIDE_LENGTH, 2 * WIDTH + SPACING))
    for box in strips:
        paint(layout, cell, METAL2, *box)
        text(layout, cell, METAL2_TEXT, strip_net, box[2] - 1.0, (box[1] + box[3]) / 2)


# Cases

def over(start):
    def draw():
        layout, top = new_layout()
        route_over(layout, top, "B10", 0.0, start)
        return layout
    return draw


def beside(start, strip_net="VSS"):
    def draw():
        layout, top = new_layout()
        route_beside(layout, top, "B10", start, strip_net)
        return layout
    return draw


# B9 at y = 0 and B10 at y = 5 um, with the one named short of cover.
def two(short):
    def draw():
        layout, top = new_layout()
        for net, y in (("B9", 0.0), ("B10", 5.0)):
            route_over(layout, top, net, y, 1.02 if net == short else 0.0)
        return layout
    return draw


# The route's own Metal5 strap over its whole length, reached through a
# Via4 at its left end.
def own_strap():
    layout, top = new_layout()
    paint(layout, top, METAL4, 0.0, 0.0, OVER_LENGTH, WIDTH)
    text(layout, top, METAL4_TEXT, "B10", OVER_LENGTH / 2, WIDTH / 2)
    paint(layout, top, VIA4, 0.005, 0.005, 0.195, 0.195)
    paint(layout, top, METAL5, -MARGIN, -MARGIN, OVER_LENGTH + MARGIN, WIDTH + MARGIN)
    return layout


# The route in a cell of its own, labelled as a port, placed turned by 90
# degrees and shielded in the top cell.
def nested():
    layout, top = new_layout()
    wire = layout.create_cell("wire")
    paint(layout, wire, METAL4, 0.0, 0.0, OVER_LENGTH, WIDTH)
    paint(layout, wire, METAL4_PIN, 1.0, 0.0, 1.2, WIDTH)
    text(layout, wire, METAL4_PIN, "B10", 1.1, WIDTH / 2)
    top.insert(db.DCellInstArray(wire.cell_index(), db.DCplxTrans(1.0, 90, False, 5.0, 0.0)))
    paint(layout, top, METAL5, 5.0 - WIDTH - MARGIN, -MARGIN, 5.0 + MARGIN, OVER_LENGTH + MARGIN)
    return layout


# The label sits beside the route, on no Metal4.
def label_off_route():
    layout, top = new_layout()
    route_over(layout, top, "B9", 0.0, 0.0)
    text(layout, top, METAL4_TEXT, "B10", OVER_LENGTH / 2, 1.0)
    return layout


CASES = {
    "shield_over_95": over(1.0),
    "shield_over_short": over(1.02),
    "shield_beside_95": beside(1.97),
    "shield_beside_short": beside(1.99),
    "shield_beside_one_side": beside(None),
    "shield_beside_signal": beside(0.0, strip_net="CLK"),
    "shield_first_short": two("B9"),
    "shield_second_short": two("B10"),
    "shield_own_strap": own_strap,
    "shield_nested": nested,
    "shield_label_off_route": label_off_route,
}

TAG_LISTS = {
    "shield_over": ["# B10 under its Metal5 shield", "B10 shield metal5 metal4"],
    "shield_beside": ["B10 shield metal2 metal2"],
    "shield_two": ["B9 shield metal5 metal4", "B10 shield metal5 metal4"],
    "shield_absent": ["B11 shield metal5 metal4"],
    "shield_with_ring": ["core ptap", "B10 shield metal5 metal4"],
    "shield_fields": ["B10 shield metal5 metal4", "B10 shield metal5", "B9 shield metal5 metal4 extra"],
    "shield_keyword": ["B10 shields metal5 metal4"],
    "shield_layer": ["B10 shield metal8 metal4", "B9 shield metal5 poly"],
    "shield_repeat": ["B10 shield metal5 metal4", "B10 shield metal5 metal4"],
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(os.path.join(folder, name + ".gds"))
    for name, lines in TAG_LISTS.items():
        with open(os.path.join(folder, name + ".tags"), "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: shield_gds.py FOLDER")
    main(sys.argv[1])
