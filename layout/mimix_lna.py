"""Draws mimix_lna from the SG13G2 PCells into build/gds/mimix_lna.gds."""

import draw
from draw import (M1, M2, M3, M5, TM1, NPN_PITCH, box, ground_strap, label, local_box, microns,
                  pcell, place, via, via_columns)

# Device sizes, as in blocks/mimix_lna.spice
PAIR_NX = 10                    # Xq1, Xq2
BLOCK_CAP = "25.8u"             # Xc1, Xc2 (square)
FEED_RES = ("1u", "3.2u")       # Xr1, Xr2 (w, l)
NEUTRAL_CAP = "3.07u"           # Xc3, Xc4 (square), with the wiring counted
TUNING_CAP = "8.4u"             # Xc5 (square)
DECOUPLING_CAP = "40u"          # Xc6 (square)
TRAP_CAP = "8u"                 # Xc7, Xc8 (square)
TAP_RES = ("12u", "4.2u")       # Xr3


# cmim PCell: Metal5 plate beyond the MIM, TopMetal1 plate inside it
PLATE_EDGE = 0.6
TOP_INSET = 0.27

draw.start("mimix_lna")


# Pair: Q1 left and Q2 right, mirrored about the axis, first emitter nearest the axis.
# Between them sit the neutralization capacitors, Xc3 on Q1's side and Xc4 on Q2's.
PAIR_X = 9.0
CELL_X = 31.0
span = NPN_PITCH * (PAIR_NX - 1)
neutral = microns(NEUTRAL_CAP)
NEUTRAL_X = 2.6
NEUTRAL_Y = -2.5
BASE_VIA_X = 6.6
BASE_VIA_Y = -1.5
RISER_X = 7.5
FEED_X = NEUTRAL_X
DROP_HALF = 0.82

npn = pcell("npn13G2", Nx=PAIR_NX)
neutral_cap = pcell("cmim", w=NEUTRAL_CAP, l=NEUTRAL_CAP)
for side in (-1, 1):
    at = place(npn, side * PAIR_X, 0, flip_x=side < 0)

    # base strip widened and brought to a via stack just inside the axis end
    local_box(at, M1, -0.975, -2.0, span + 0.975, -1.02)
    box(M1, side * (BASE_VIA_X - 0.35), -2.0, side * (PAIR_X - 0.975), -1.02)
    via(M1, M5, side * BASE_VIA_X, BASE_VIA_Y, 2, 2)

    # collector strip widened, with Metal3 over it and a riser at the axis end
    local_box(at, M1, -0.925, 1.02, span + 0.925, 2.6)
    local_box(at, M3, -0.925, 1.1, span + 0.925, 2.5)
    for fraction in (0.05, 0.5, 0.95):
        via(M1, M3, *at(span * fraction, 1.81), 2, 2)

    # emitter band out to the cell's edge, 2 um of Metal2 for 2 mA
    box(M2, side * (PAIR_X + span), -1.0, side * CELL_X, 1.0)
    label(M2, side * (CELL_X - 0.5), 0, "EP" if side < 0 else "EN")

    # neutralization capacitor beside the base via; its bottom plate is this side's base
    place(neutral_cap, side * (NEUTRAL_X - neutral / 2), NEUTRAL_Y, flip_x=side < 0)
    box(M5, side * BASE_VIA_X, BASE_VIA_Y - 0.31, side * (NEUTRAL_X + neutral / 2), BASE_VIA_Y + 0.31)


# Tuning capacitor Xc5 over the axis: CP on its top plate from the left, CN on its
# bottom plate from the right, each from its own collector riser.
tuning = microns(TUNING_CAP)
TUNING_Y = 13.0
RISER_Y = TUNING_Y + tuning / 2
place(pcell("cmim", w=TUNING_CAP, l=TUNING_CAP), -tuning / 2, TUNING_Y)
tuning_plate = tuning / 2 + PLATE_EDGE
tuning_top = tuning / 2 - TOP_INSET

# The collector's 2 mA reaches its port through the riser, so every via level there has
# six cuts or more at the kit's 0.4 mA a cut.
for side in (-1, 1):
    box(M3, side * (RISER_X - 1.0), 1.1, side * (RISER_X + 1.0), RISER_Y)
    via(M3, TM1, side * RISER_X, RISER_Y, 3, 3, 3, 2)
box(TM1, -RISER_X, RISER_Y - 1.0, -tuning_top + 0.5, RISER_Y + 1.0)
box(M5, tuning_plate - 0.5, RISER_Y - 1.0, RISER_X, RISER_Y + 1.0)

# Cross-coupled drops onto the neutralization capacitors' top plates, CN to Xc3 and CP
# to Xc4. They are mirror images up to TURN_Y, where CN steps up through TopVia1 from
# Xc5's bottom plate while CP runs on into its top plate. Xc5 sits high enough that this
# step and Xc5's own plates are out of the extraction's reach from either base: with Xc5
# 4 um lower, CN to BP read 0.03 fF more than CP to BN.
TURN_Y = TUNING_Y + TOP_INSET - 1.8 - 1.05  # via pad 1.8 um clear of Xc5's top plate
neutral_top = NEUTRAL_Y + neutral - TOP_INSET - 0.5
box(TM1, NEUTRAL_X - DROP_HALF, neutral_top, NEUTRAL_X + DROP_HALF, TUNING_Y + TOP_INSET + 0.5)
box(TM1, -NEUTRAL_X - DROP_HALF, neutral_top, -NEUTRAL_X + DROP_HALF, TURN_Y)
via(M5, TM1, -NEUTRAL_X, TURN_Y, 2, 2, 2, 2)
box(M5, -NEUTRAL_X - DROP_HALF, TURN_Y, -NEUTRAL_X + DROP_HALF, TUNING_Y - PLATE_EDGE + 0.5)


# Trap capacitors above Xc5, side by side at the axis: Xc7 from CP, Xc8 from CN. TP and
# TN leave upwards from the inner corners of their bottom plates, side by side.
trap = microns(TRAP_CAP)
TRAP_Y = TUNING_Y + tuning + 2.2
TRAP_GAP = 1.2
CELL_TOP = TRAP_Y + trap + PLATE_EDGE + 1.8
PORT_X = 12.0
trap_cap = pcell("cmim", w=TRAP_CAP, l=TRAP_CAP)
for side, collector, trap_port in ((-1, "CP", "TP"), (1, "CN", "TN")):
    place(trap_cap, side * (TRAP_GAP / 2 + PLATE_EDGE), TRAP_Y, flip_x=side < 0)
    box(TM1, side * (RISER_X - 1.0), RISER_Y, side * (RISER_X + 1.0), TRAP_Y + TOP_INSET + 0.5)

    box(M5, side * TRAP_GAP / 2, TRAP_Y + trap, side * (TRAP_GAP / 2 + 1.0), CELL_TOP)
    label(M5, side * (TRAP_GAP / 2 + 0.5), CELL_TOP - 0.5, trap_port)

    # collector port: TopMetal1 out past the trap capacitor and up
    box(TM1, side * RISER_X, RISER_Y - 1.0, side * (PORT_X + 1.0), RISER_Y + 1.0)
    box(TM1, side * (PORT_X - 1.0), RISER_Y - 1.0, side * (PORT_X + 1.0), CELL_TOP)
    label(TM1, side * PORT_X, CELL_TOP - 0.8, collector)


# Base feeds under the neutralization capacitors, each bottom plate coming down on
# Metal5 to its own resistor, with a short stub out to the base port. VB joins the
# resistors' feet at the axis.
feed_w, feed_l = microns(FEED_RES[0]), microns(FEED_RES[1])
FEED_Y = -8.5
FEED_VIA_Y = FEED_Y + feed_l + 0.28
BASE_PORT_Y = NEUTRAL_Y - PLATE_EDGE - 1.0
GND_TOP = FEED_Y - 2.0
GND_BOTTOM = GND_TOP - 3.0
block = microns(BLOCK_CAP)
BLOCK_X = 2.2
BLOCK_TOP = GND_BOTTOM - 1.5
feed = pcell("rppd", w=FEED_RES[0], l=FEED_RES[1], b=0)
for side, base_port in ((-1, "BP"), (1, "BN")):
    place(feed, side * (FEED_X - feed_w / 2), FEED_Y, flip_x=side < 0)
    via(M1, M5, side * FEED_X, FEED_VIA_Y, 2, 1)
    box(M5, side * (FEED_X - 1.0), NEUTRAL_Y - PLATE_EDGE + 0.3, side * (FEED_X + 1.0), FEED_VIA_Y - 0.5)
    box(M5, side * (FEED_X + 1.0), BASE_PORT_Y - 0.5, side * (FEED_X + 3.0), BASE_PORT_Y + 0.5)
    label(M5, side * (FEED_X + 2.5), BASE_PORT_Y, base_port)
box(M1, -FEED_X - feed_w / 2 + 0.02, FEED_Y - 0.43, FEED_X + feed_w / 2 - 0.02, FEED_Y - 0.13)
label(M1, 0, FEED_Y - 0.28, "VB")

# GND strap on Metal1 and Metal2 with the substrate contacts under it
ground_strap(CELL_X, GND_BOTTOM, GND_TOP, 24)


# DC blocks under the strap, mirrored, on the pad side of the base coils. The Metal5
# bottom plates are INP and INN, so their substrate capacitance adds to the pads and
# stays off the bases. INP/INN leave on Metal5 from the lower part of each plate and
# LP/LN on TopMetal1 from the upper part of each top plate, both out to the sides.
block_cap = pcell("cmim", w=BLOCK_CAP, l=BLOCK_CAP)
BLOCK_Y = BLOCK_TOP - PLATE_EDGE - block
for side, rf_input, coil_port in ((-1, "INP", "LP"), (1, "INN", "LN")):
    place(block_cap, side * BLOCK_X, BLOCK_Y, flip_x=side < 0)
    input_y = BLOCK_Y + block / 4
    coil_y = BLOCK_Y + 3 * block / 4
    box(M5, side * (BLOCK_X + block), input_y - 1.0, side * CELL_X, input_y + 1.0)
    label(M5, side * (CELL_X - 0.8), input_y, rf_input)
    box(TM1, side * (BLOCK_X + block - 1.0), coil_y - 1.0, side * CELL_X, coil_y + 1.0)
    label(TM1, side * (CELL_X - 0.8), coil_y, coil_port)


# Centre-tap decoupling Xc6 under the DC blocks, its bottom plate joined to the GND strap
# by a Metal5 run down the axis
decoupling = microns(DECOUPLING_CAP)
DECOUPLING_TOP = BLOCK_Y - PLATE_EDGE - 1.5
DECOUPLING_Y = DECOUPLING_TOP - PLATE_EDGE - decoupling
place(pcell("cmim", w=DECOUPLING_CAP, l=DECOUPLING_CAP), -decoupling / 2, DECOUPLING_Y)
via(M2, M5, 0, GND_BOTTOM + 1.5, 2, 2)
box(M5, -0.6, GND_BOTTOM + 1.8, 0.6, DECOUPLING_TOP - 0.5)
label(TM1, 0, DECOUPLING_Y + decoupling / 2, "PCT")

# Centre-tap feed Xr3 under Xc6: PCT comes down on TopMetal1 to its top end, VCC
# leaves on Metal3 from its foot. Each end takes 29 cuts a level, and ten TopVia1,
# for its 4 mA.
tap_w, tap_l = microns(TAP_RES[0]), microns(TAP_RES[1])
TAP_TOP = DECOUPLING_Y - PLATE_EDGE - 1.5
TAP_Y = TAP_TOP - tap_l - 0.28
place(pcell("rppd", w=TAP_RES[0], l=TAP_RES[1], b=0), -tap_w / 2, TAP_Y)
via(M1, TM1, 0, TAP_TOP, via_columns(tap_w), 1, 10, 1)
box(TM1, -5.0, TAP_TOP, 5.0, DECOUPLING_Y + TOP_INSET + 0.5)
via(M1, M3, 0, TAP_Y - 0.28, via_columns(tap_w), 1)
box(M3, -tap_w / 2, TAP_Y - 0.1, tap_w / 2, TAP_Y - 2.6)
label(M3, 0, TAP_Y - 1.6, "VCC")


draw.write()
