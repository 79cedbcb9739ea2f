"""Draws mimix_lo_buffer from the SG13G2 PCells into build/gds/mimix_lo_buffer.gds."""

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes, as in blocks/mimix_lo_buffer.spice
BLOCK_CAP = "36.5u"                  # Xc1, Xc2 (square)
DECOUPLING_CAP = "36.5u"             # Xc3 (square)
TERMINATION_RES = ("8u", "1.27u")    # Xr1, Xr2 (w, l)

OUTPUT = "build/gds/mimix_lo_buffer.gds"

M1, M2, M3, M4, M5, TM1 = 8, 10, 30, 50, 67, 126
LAYER_NAMES = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5",
               TM1: "TopMetal1"}

# The LO lines carry 4.5 mA at the LO peak. The SG13G2 process specification (2.15, maximum
# current densities) allows 2 mA/um on Metal2 to Metal5 and 0.4 mA a via up to Via4, so the
# LO straps are 4 um of Metal5 (8 mA), the VLOCM bar 3 um of Metal3 (6 mA), each termination
# end has 19 vias a level (7.6 mA), and LOP/LON stay on TopMetal1 (15 mA/um).
LO_STRAP = 4.0
VLOCM_BAR = 3.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mimix_lo_buffer")


# Drawing helpers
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


def via(bottom, upper, x, y, columns=1, rows=1, top_columns=1, top_rows=1):
    cell = pcell("via_stack", b_layer=LAYER_NAMES[bottom], t_layer=LAYER_NAMES[upper],
                 vn_columns=columns, vn_rows=rows, vt1_columns=top_columns, vt1_rows=top_rows)
    place(cell, x, y)


def label(layer, x, y, text):
    top.shapes(layout.layer(layer, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via_columns(width):
    return max(1, int((width - 0.3) / 0.41) + 1)


def side_of(value):
    return float(value[:-1])


# Capacitor row: the VLOCM decoupling Xc3 in the middle, the DC blocks mirrored on each
# side, Xc1 (LIP) on the right and Xc2 (LIN) on the left as in mimix_core. The MIM top
# plate (TopMetal1) is the first pin, so LOP/LON and VLOCM take the top plates and LIP,
# LIN and VCC the Metal5 bottom plates. The bottom plate reaches 0.6 um past the MIM.
block = side_of(BLOCK_CAP)
decoupling = side_of(DECOUPLING_CAP)
PLATE_EDGE = 0.6
CAP_GAP = 3.0
BLOCK_X = decoupling / 2 + 2 * PLATE_EDGE + CAP_GAP
CELL_BOTTOM = -6.0
place(pcell("cmim", w=DECOUPLING_CAP, l=DECOUPLING_CAP), -decoupling / 2, 0)
block_cap = pcell("cmim", w=BLOCK_CAP, l=BLOCK_CAP)
block_centre = BLOCK_X + block / 2
for side, lo_input in ((1, "LOP"), (-1, "LON")):
    place(block_cap, side * BLOCK_X, 0, flip_x=side < 0)
    box(TM1, side * (block_centre - LO_STRAP), 1.0, side * (block_centre + LO_STRAP), CELL_BOTTOM)
    label(TM1, side * block_centre, CELL_BOTTOM + 0.5, lo_input)

# VCC leaves from Xc3's bottom plate on the LO input side
box(M5, -LO_STRAP / 2, -PLATE_EDGE, LO_STRAP / 2, CELL_BOTTOM)
label(M5, 0, CELL_BOTTOM + 0.5, "VCC")


# Terminations above Xc3, mirrored about the axis. The VLOCM ends face down onto a Metal3
# bar, which is the common point, and the LIP/LIN ends face up.
res_w, res_l = side_of(TERMINATION_RES[0]), side_of(TERMINATION_RES[1])
RES_X = 3.0
RES_Y = decoupling + PLATE_EDGE + 5.4
BAR_TOP = RES_Y - 0.28
BAR_BOTTOM = BAR_TOP - VLOCM_BAR
LO_BAR_BOTTOM = RES_Y + res_l - 0.03
LO_BAR_TOP = LO_BAR_BOTTOM + LO_STRAP
GND_BOTTOM = LO_BAR_TOP + 1.5
GND_TOP = GND_BOTTOM + 3.0
CELL_TOP = GND_TOP + 1.5
termination = pcell("rppd", w=TERMINATION_RES[0], l=TERMINATION_RES[1], b=0)
res_centre = RES_X + res_w / 2
for side, lo_output in ((1, "LIP"), (-1, "LIN")):
    place(termination, side * RES_X, RES_Y, flip_x=side < 0)

    # VLOCM end onto the common bar
    via(M1, M3, side * res_centre, RES_Y - 0.28, via_columns(res_w), 1)
    box(M3, 0, BAR_BOTTOM, side * (RES_X + res_w), BAR_TOP)

    # LO end: Metal5 out to the DC block's bottom plate and up out of the cell
    via(M1, M5, side * res_centre, RES_Y + res_l + 0.28, via_columns(res_w), 1)
    box(M5, side * RES_X, LO_BAR_BOTTOM, side * (BLOCK_X + LO_STRAP), LO_BAR_TOP)
    box(M5, side * BLOCK_X, block - 1.0, side * (BLOCK_X + LO_STRAP), LO_BAR_TOP)
    box(M5, side * (res_centre - LO_STRAP / 2), LO_BAR_TOP, side * (res_centre + LO_STRAP / 2), CELL_TOP)
    label(M5, side * res_centre, CELL_TOP - 0.5, lo_output)


# Xc3's top plate comes straight up onto the middle of the VLOCM bar
NODE_Y = (BAR_BOTTOM + BAR_TOP) / 2
via(M3, TM1, 0, NODE_Y, 4, 4, 2, 2)
box(TM1, -LO_STRAP, decoupling - 1.0, LO_STRAP, NODE_Y + 1.0)
label(TM1, 0, decoupling + 1.0, "VLOCM")


# GND strap with the substrate ties under it, for rppd's substrate terminal
GND_HALF = RES_X + res_w + 8.0
box(M1, -GND_HALF, GND_BOTTOM, GND_HALF, GND_TOP)
tap = pcell("ptap1", w="6u", l="1u")
for x in (-GND_HALF + 1.0, -3.0, GND_HALF - 7.0):
    place(tap, x, GND_BOTTOM + 1.0)
label(M1, -GND_HALF + 0.5, (GND_BOTTOM + GND_TOP) / 2, "GND")


os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
