"""Draws mimix_lo_buffer from the SG13G2 PCells into build/gds/mimix_lo_buffer.gds."""

import draw
from draw import M1, M3, M5, TM1, box, label, microns, pcell, place, via, via_columns

# Device sizes, as in blocks/mimix_lo_buffer.spice
BLOCK_CAP = "36.5u"                  # Xc1, Xc2 (square)
DECOUPLING_CAP = "36.5u"             # Xc3 (square)
TERMINATION_RES = ("8u", "1.27u")    # Xr1, Xr2 (w, l)


# The LO lines carry 4.5 mA at the LO peak. The SG13G2 process specification (2.15, maximum
# current densities) allows 2 mA/um on Metal2 to Metal5 and 0.4 mA a via up to Via4, so the
# LO straps are 4 um of Metal5 (8 mA), the VLOCM bar 3 um of Metal3 (6 mA), each termination
# end has 19 vias a level (7.6 mA), and LOP/LON stay on TopMetal1 (15 mA/um).
LO_STRAP = 4.0
VLOCM_BAR = 3.0

draw.start("mimix_lo_buffer")


# Capacitor row: the VLOCM decoupling Xc3 in the middle, the DC blocks mirrored on each
# side, Xc1 (LIP) on the right and Xc2 (LIN) on the left as in mimix_core. The MIM top
# plate (TopMetal1) is the first pin, so LOP/LON and VLOCM take the top plates and LIP,
# LIN and VCC the Metal5 bottom plates. The bottom plate reaches 0.6 um past the MIM.
block = microns(BLOCK_CAP)
decoupling = microns(DECOUPLING_CAP)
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
res_w, res_l = microns(TERMINATION_RES[0]), microns(TERMINATION_RES[1])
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


draw.write()
