"""Drawing helpers of the cell scripts: one top cell, the kit's PCells, boxes, via stacks and labels on a 5 nm grid."""

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

M1, M2, M3, M4, M5, TM1, POLY = 8, 10, 30, 50, 67, 126, 5
METALS = [M1, M2, M3, M4, M5, TM1]
LAYER_NAMES = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5",
               TM1: "TopMetal1", POLY: "GatPoly"}

# npn13G2 PCell: emitter pitch, outline beyond the outer emitters
NPN_PITCH = 1.85
NPN_EDGE = 3.35

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """Makes the top cell that every helper below draws into."""
    global top
    top = layout.create_cell(name)


def write():
    path = f"build/gds/{top.name}.gds"
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, flip_x=False, flip_y=False):
    """Places a cell and returns a map from its own coordinates to the top cell's."""
    x, y = snap(x), snap(y)
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
            (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)) * db.DTrans(code)))
    sx, sy = (-1 if flip_x else 1), (-1 if flip_y else 1)
    return lambda rx, ry: (x + sx * rx, y + sy * ry)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(layout.layer(layer, 0)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def local_box(at, layer, x1, y1, x2, y2):
    box(layer, *at(x1, y1), *at(x2, y2))


def via(bottom, upper, x, y, columns=1, rows=1, top_columns=1, top_rows=1, pads=True):
    """A via stack; columns and rows set the cuts up to Via4, top_columns and top_rows TopVia1's.

    The middle metals of a one- or two-cut stack get a square of their own, because the PCell's
    pads there fall under the minimum metal area (0.144 um2); pads=False leaves them out where
    the script draws its own.
    """
    cell = pcell("via_stack", b_layer=LAYER_NAMES[bottom], t_layer=LAYER_NAMES[upper],
                 vn_columns=columns, vn_rows=rows, vt1_columns=top_columns, vt1_rows=top_rows)
    place(cell, x, y)
    if pads and bottom in METALS and columns * rows <= 2:
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
            box(layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def ground_strap(half_width, bottom, top_edge, reach):
    """GND on Metal1 and Metal2 across the cell, with 6 um substrate ties every 8 um out to reach."""
    box(M1, -half_width, bottom, half_width, top_edge)
    box(M2, -half_width, bottom, half_width, top_edge)
    for x in range(-reach, reach + 1, 8):
        via(M1, M2, x, bottom + 0.5, 10, 1)
        place(pcell("ptap1", w="6u", l="1u"), x - 3.0, bottom + 1.2)
    label(M2, 0, bottom + 0.5, "GND")


def label(layer, x, y, text):
    top.shapes(layout.layer(layer, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via_columns(width):
    return max(1, int((width - 0.3) / 0.41) + 1)


def npn_span(nx):
    return NPN_PITCH * (nx - 1)


def microns(value):
    """A PCell size such as "8.4u" in um."""
    return float(value[:-1])
