"""Draws mimix_core from the SG13G2 PCells into build/gds/mimix_core.gds."""

import draw
from draw import (M1, M2, M3, M4, M5, TM1, POLY, NPN_EDGE, box, ground_strap, label, local_box,
                  npn_span, pcell, place, via, via_columns)

# Device sizes, as in blocks/mimix_core.spice
QUAD_NX = 4                 # Xq3..Xq6
LO_NX = 10                  # Xq7, Xq8
DUMMY_NX = 1                # LO pair end dummies
TANK_CAP = "9u"             # Xc1, Xc2 (square)
REF_CAP = "25.8u"           # Xc3, Xc4 (square)
TANK_RES = ("2u", "1.67u")  # Xr1, Xr2 (w, l)
LOAD_RES = ("6u", "1.35u")  # Xr3, Xr4
SINK_FINGERS = 4            # Xm1 (CT sink)
TAIL_FINGERS = 4            # Xm2 (LO tail)
SINK_FINGER_W = 11.8        # Xm1, Xm2 and the end dummies
REF_FINGERS = 4             # Xm3a..Xm3d and Xm4a..Xm4d, each stack in series
REF_FINGER_W = 4.35
GATE_L = 0.5


# npn13G2 PCell: outline top
NPN_TOP = 3.78

draw.start("mimix_core")


# Switching quad, a cross-quad about the origin. The IF phases split left and right,
# the LO phases top and bottom, and each emitter node takes one diagonal.
QUAD_GAP = 4.5
QUAD_X = QUAD_GAP / 2 + npn_span(QUAD_NX) + NPN_EDGE
QUAD_Y = 3.33
IF_BUS_X = QUAD_X + NPN_EDGE + 1.6
EMITTER_TRACK = 1.8
LO_TRACK = 0.6

quad = pcell("npn13G2", Nx=QUAD_NX)
span = npn_span(QUAD_NX)
for side, row in ((-1, 1), (1, 1), (-1, -1), (1, -1)):
    at = place(quad, side * QUAD_X, row * QUAD_Y, flip_x=side > 0, flip_y=row < 0)
    local_box(at, M1, -0.975, -2.0, span + 0.975, -1.02)
    local_box(at, M1, -0.925, 1.02, span + 0.925, 2.6)
    box(M1, at(0, 0)[0], at(0, 1.5)[1], side * (IF_BUS_X + 0.3), at(0, 2.6)[1])
    via(M1, M3, side * IF_BUS_X, at(0, 2.05)[1], 2, 2)
    local_box(at, M2, span + 0.925, -0.785, QUAD_X - EMITTER_TRACK, 0.77)

# LO bars across both bases of a row
for row in (1, -1):
    box(M1, -QUAD_X - 0.975, row * (QUAD_Y - 2.0), QUAD_X + 0.975, row * (QUAD_Y - 1.02))

# Emitter nodes cross in the gap: EA on Metal4 from top left to bottom right,
# EB over it on Metal5 from top right to bottom left.
via(M2, M4, -EMITTER_TRACK, QUAD_Y, 2, 2)
via(M2, M4, EMITTER_TRACK, -QUAD_Y, 2, 2)
box(M4, -EMITTER_TRACK - 0.4, QUAD_Y, -EMITTER_TRACK + 0.4, -0.6)
box(M4, -EMITTER_TRACK - 0.4, -0.6, EMITTER_TRACK + 0.4, 0.2)
box(M4, EMITTER_TRACK - 0.4, 0.2, EMITTER_TRACK + 0.4, -QUAD_Y)
via(M2, M4, EMITTER_TRACK, QUAD_Y, 2, 2)
via(M4, M5, EMITTER_TRACK, 1.3, 2, 2)
via(M2, M5, -EMITTER_TRACK, -QUAD_Y, 2, 2)
box(M4, EMITTER_TRACK - 0.4, QUAD_Y, EMITTER_TRACK + 0.4, 1.3)
box(M5, EMITTER_TRACK + 0.4, 0.9, -EMITTER_TRACK - 0.4, 1.7)
box(M5, -EMITTER_TRACK - 0.4, 1.7, -EMITTER_TRACK + 0.4, -QUAD_Y)
label(M4, -EMITTER_TRACK, 2.5, "EA")
label(M4, EMITTER_TRACK, 2.5, "EB")


# IF tank above the quad: Xc1 left and Xc2 right, head to tail. Each top plate goes
# straight out to its own side's IF bus, each bottom plate up and across to the other.
TANK_Y = 8.6
CAP_GAP = 1.2
tank_cap = pcell("cmim", w=TANK_CAP, l=TANK_CAP)
cap_side = float(TANK_CAP[:-1])
cap_top = TANK_Y + cap_side + 0.6
for side, rise in ((-1, 1.5), (1, 3.5)):
    x0 = CAP_GAP / 2 + 0.6 if side > 0 else -CAP_GAP / 2 - cap_side - 0.6
    place(tank_cap, x0, TANK_Y)
    strap_y = TANK_Y + cap_side / 2
    box(TM1, side * (CAP_GAP / 2 + 2.0), strap_y - 1.0, side * (IF_BUS_X + 0.8), strap_y + 1.0)
    via(M3, TM1, side * IF_BUS_X, strap_y, 2, 2)

    plate_x = side * (CAP_GAP / 2 + 0.6 + cap_side / 2)
    box(M5, plate_x - 1.0, cap_top - 1.0, plate_x + 1.0, cap_top + rise + 0.5)
    via(M4, M5, plate_x, cap_top + rise, 2, 2)
    box(M4, plate_x, cap_top + rise - 0.5, -side * (IF_BUS_X + 0.4), cap_top + rise + 0.5)
    via(M3, M4, -side * IF_BUS_X, cap_top + rise, 2, 2)

# Tank resistors to VCC at the top of each IF bus
TANK_RES_Y = cap_top + 5.5
VCC_Y = TANK_RES_Y + 4.0
VCC_X = IF_BUS_X + 3.0
tank_res = pcell("rppd", w=TANK_RES[0], l=TANK_RES[1], b=0)
res_w, res_l = float(TANK_RES[0][:-1]), float(TANK_RES[1][:-1])
for side in (-1, 1):
    place(tank_res, side * IF_BUS_X - res_w / 2, TANK_RES_Y)
    via(M1, M3, side * IF_BUS_X, TANK_RES_Y - 0.28, via_columns(res_w), 1)
    via(M1, M3, side * IF_BUS_X, TANK_RES_Y + res_l + 0.28, via_columns(res_w), 1)
    box(M3, side * IF_BUS_X - 0.3, -QUAD_Y - 2.6, side * IF_BUS_X + 0.3, TANK_RES_Y)
    box(M3, side * IF_BUS_X - 0.6, TANK_RES_Y + res_l + 0.1, side * IF_BUS_X + 0.6, VCC_Y)
label(M3, -IF_BUS_X, 0, "IFTP")
label(M3, IF_BUS_X, 0, "IFTN")


# LO pair below the quad, mirrored about the axis, with a dummy at each end
LO_Y = -15.0
LO_X = 0.3 + NPN_EDGE
lo = pcell("npn13G2", Nx=LO_NX)
dummy = pcell("npn13G2", Nx=DUMMY_NX)
load_res = pcell("rppd", w=LOAD_RES[0], l=LOAD_RES[1], b=0)
load_w, load_l = float(LOAD_RES[0][:-1]), float(LOAD_RES[1][:-1])
lo_span = npn_span(LO_NX)
DUMMY_X = LO_X + lo_span + 2 * NPN_EDGE
LOAD_Y = LO_Y + NPN_TOP + 1.2
LOAD_X = 9.0
VCC_LOAD_Y = LOAD_Y + load_l + 0.2
CT_Y = LO_Y - 5.5
TAIL_STRAP_X = LO_X + lo_span + NPN_EDGE + 1.5
ROW_Y = CT_Y - 1.6 - SINK_FINGER_W
TAIL_Y = ROW_Y - 1.5
for side, base in ((-1, "LIN"), (1, "LIP")):
    at = place(lo, side * LO_X, LO_Y, flip_x=side < 0)
    local_box(at, M1, -0.975, -2.2, lo_span + 0.975, -1.02)
    local_box(at, M1, -0.925, 1.02, lo_span + 0.925, 2.6)
    label(M1, *at(lo_span / 2, -1.6), base)

    # collector to the quad bases: LOQN (Q7, right) to the bottom row, LOQP (Q8) to the top
    x, y = at(0, 1.81)
    via(M1, M3, x, y, 2, 2)
    box(M3, x, y - 0.25, side * LO_TRACK, y + 0.25)
    end_y = -side * (QUAD_Y - 1.51)
    box(M3, side * LO_TRACK - 0.25, y - 0.25, side * LO_TRACK + 0.25, end_y)
    via(M1, M3, side * LO_TRACK, end_y, 2, 2)

    # load resistor from VCC onto the collector
    place(load_res, side * LOAD_X - (load_w if side < 0 else 0), LOAD_Y)
    x_in, x_out = sorted((side * LOAD_X, side * (LOAD_X + load_w)))
    box(M1, x_in + 0.02, LO_Y + 2.5, x_out - 0.02, LOAD_Y - 0.13)
    via(M1, M3, (x_in + x_out) / 2, LOAD_Y + load_l + 0.28, via_columns(load_w), 1)
    box(M3, side * LOAD_X, VCC_LOAD_Y - 0.6, side * (VCC_X + 1.0), VCC_LOAD_Y + 0.4)

    # Emitters run out past the row's end and down to the tail bar under the row,
    # so that TAIL never crosses CT, which must stay quiet at twice the LO.
    for fraction in (0.15, 0.5, 0.85):
        via(M2, M3, at(lo_span * fraction, 0)[0], LO_Y, 2, 2)
    box(M3, at(lo_span * 0.15, 0)[0], LO_Y - 0.5, side * (TAIL_STRAP_X + 0.5), LO_Y + 0.5)
    box(M3, side * (TAIL_STRAP_X - 0.5), LO_Y + 0.5, side * (TAIL_STRAP_X + 0.5), TAIL_Y - 0.5)
    via(M2, M3, side * TAIL_STRAP_X, TAIL_Y - 0.5, 2, 2)

    # end dummy: every terminal on GND, tied to a substrate contact and the GND strap
    at = place(dummy, side * DUMMY_X, LO_Y)
    local_box(at, M1, -0.975, -1.26, 0.975, 1.46)
    box(M2, side * DUMMY_X - 0.5, LO_Y, side * DUMMY_X + 0.5, TAIL_Y - 2.5)
    place(pcell("ptap1", w="1u", l="1u"), side * DUMMY_X - 0.5, LO_Y - 5.5)
    via(M1, M2, side * DUMMY_X, LO_Y - 5.0, 1, 1)

# VCC: top strap and a strap down each side
box(M3, -VCC_X - 1.0, VCC_Y, VCC_X + 1.0, VCC_Y + 3.0)
for side in (-1, 1):
    box(M3, side * (VCC_X - 1.0), VCC_LOAD_Y - 0.6, side * (VCC_X + 1.0), VCC_Y)
label(M3, 0, VCC_Y + 1.5, "VCC")


# Sinks and references in one row. The sink units are mirrored about the axis with CT
# on the inside and a dummy finger at each end. A unit is two fingers, one drain strip
# between two source strips. The IREFCT stack sits whole on the axis and the IREF stack
# is split in halves on either side of it, so both references share the sinks' centroid.
PITCH = GATE_L + 0.38
assert SINK_FINGERS == TAIL_FINGERS and SINK_FINGERS % 4 == 0 and REF_FINGERS % 2 == 0
left_units = ["TAIL", "CT"] * (SINK_FINGERS // 4)
UNIT_GATE = {"TAIL": "IREF", "CT": "IREFCT"}
half = REF_FINGERS // 2
ref_nodes = ["REF%d" % k for k in range(1, REF_FINGERS)]
ct_nodes = ["RCT%d" % k for k in range(1, REF_FINGERS)]

# Each island: its strip nets left to right, the gate net of each finger and the finger
# width. Both stacks have their diode at the top, and REF2 joins the IREF halves over
# the IREFCT stack.
left_gates = ["GND"] + sum(([UNIT_GATE[unit]] * 2 for unit in left_units), [])
islands = [
    (["GND", "GND"] + sum(([unit, "GND"] for unit in left_units), []), left_gates, SINK_FINGER_W),
    (["IREF"] + ref_nodes[:half], ["IREF"] * half, REF_FINGER_W),
    (["IREFCT"] + ct_nodes + ["GND"], ["IREFCT"] * REF_FINGERS, REF_FINGER_W),
    (ref_nodes[half - 1:] + ["GND"], ["IREF"] * half, REF_FINGER_W),
    (["GND"] + sum(([unit, "GND"] for unit in left_units[::-1]), []) + ["GND"], left_gates[::-1],
     SINK_FINGER_W),
]
ISLAND_GAP = 0.6
widths = [(len(strips) - 1) * PITCH + 0.3 for strips, _, _ in islands]
x = -(sum(widths) + ISLAND_GAP * (len(islands) - 1)) / 2
BOTTOM_BAR = ROW_Y - 0.75
TOP_BAR = ROW_Y + SINK_FINGER_W + 0.75
strip_x = []
for strips, gates, finger_w in islands:
    fingers = len(gates)
    place(pcell("nmos", w="%gu" % (fingers * finger_w), l="%gu" % GATE_L, ng=fingers), x, ROW_Y)
    centres = [x + 0.15 + k * PITCH for k in range(len(strips))]
    for k, net in enumerate(gates):
        gate = x + 0.34 + k * PITCH + GATE_L / 2
        if net == "GND":
            box(POLY, gate - GATE_L / 2, ROW_Y - 0.18, gate + GATE_L / 2, ROW_Y - 0.9)
            via(POLY, M1, gate, BOTTOM_BAR)
            box(M1, centres[k], ROW_Y - 0.855, centres[k + 1], ROW_Y - 0.645)
        elif net == "IREF":
            box(POLY, gate - GATE_L / 2, ROW_Y - 0.18, gate + GATE_L / 2, ROW_Y - 0.6)
        else:
            box(POLY, gate - GATE_L / 2, ROW_Y + finger_w + 0.1, gate + GATE_L / 2, TOP_BAR - 0.15)
    strip_x += [(net, centre, finger_w) for net, centre in zip(strips, centres)]
    x += (len(strips) - 1) * PITCH + 0.3 + ISLAND_GAP
row_left, row_right = strip_x[0][1] - 0.15, strip_x[-1][1] + 0.15

# gate bars: IREF under the row, IREFCT over it
first_gate = strip_x[1][1] + 0.19
last_gate = strip_x[-2][1] - 0.19
for bar in (BOTTOM_BAR, TOP_BAR):
    box(POLY, first_gate, bar - 0.2, last_gate, bar + 0.2)
    box(M2, first_gate, bar - 0.2, last_gate, bar + 0.2)
label(M2, first_gate + 1.0, BOTTOM_BAR, "IREF")
label(M2, first_gate + 1.0, TOP_BAR, "IREFCT")

# The bars are contacted where no drain crosses them: IREF under the CT drains and
# IREFCT over the TAIL drains.
def gate_contact(x, bar):
    via(POLY, M2, x, bar)
    box(M1, x - 0.15, bar - 0.18, x + 0.15, bar + 0.18)


# drains to the CT and TAIL bars, sources down to the GND strap
GND_TOP = TAIL_Y - 1.5
GND_BOTTOM = GND_TOP - 3.0
LINK_Y = ROW_Y + REF_FINGER_W + 1.5
box(M3, row_left, CT_Y + 0.1, row_right, CT_Y + 0.9)
box(M2, row_left, TAIL_Y - 1.0, TAIL_STRAP_X + 0.5, TAIL_Y)
box(M2, -TAIL_STRAP_X - 0.5, TAIL_Y - 1.0, row_right, TAIL_Y)
label(M3, 0, CT_Y + 0.5, "CT")
link = []
for net, centre, finger_w in strip_x:
    if net == "GND":
        # Widen the source strips to 0.5 um over the gates. The PCell's 0.16 um of Metal1
        # is 8 ohm along an 11.8 um finger, which would cost the sinks near 2 % of current.
        box(M1, centre - 0.25, ROW_Y + finger_w, centre + 0.25, GND_TOP)
    elif net == "IREF":
        box(M1, centre - 0.08, ROW_Y, centre + 0.08, BOTTOM_BAR)
        gate_contact(centre, BOTTOM_BAR)
    elif net == "IREFCT":
        box(M1, centre - 0.08, ROW_Y + finger_w, centre + 0.08, TOP_BAR)
        gate_contact(centre, TOP_BAR)
    elif net == ref_nodes[half - 1]:
        box(M1, centre - 0.08, ROW_Y + finger_w, centre + 0.08, LINK_Y)
        via(M1, M2, centre, LINK_Y)
        link.append(centre)
    elif net == "CT":
        box(M1, centre - 0.15, ROW_Y + finger_w, centre + 0.15, CT_Y + 0.8)
        via(M1, M3, centre, CT_Y + 0.5, 1, 2, pads=False)
        box(M2, centre - 0.15, CT_Y + 0.2, centre + 0.15, CT_Y + 0.8)
        gate_contact(centre, BOTTOM_BAR)
    elif net == "TAIL":
        box(M1, centre - 0.08, ROW_Y, centre + 0.08, TAIL_Y - 0.5)
        box(M1, centre - 0.15, TAIL_Y - 0.2, centre + 0.15, TAIL_Y - 0.8)
        via(M1, M2, centre, TAIL_Y - 0.5, 1, 1)
        gate_contact(centre, TOP_BAR)
box(M2, link[0] - 0.15, LINK_Y - 0.15, link[1] + 0.15, LINK_Y + 0.15)

# GND strap on Metal1 and Metal2 with the substrate contacts under it
STRAP_X = DUMMY_X + 0.5
ground_strap(STRAP_X, GND_BOTTOM, GND_TOP, 24)


# Reference capacitors under the row, Xc3 left and Xc4 right: bottom plates out to GND,
# top plates up to their own gate bars. Xc4's strap crosses the row on TopMetal1.
ref_side = float(REF_CAP[:-1])
REF_Y = GND_BOTTOM - 1.0 - ref_side - 0.6
REF_GAP = 1.2
PLATE_X = 3.0
for side, bar in ((-1, BOTTOM_BAR), (1, TOP_BAR)):
    place(pcell("cmim", w=REF_CAP, l=REF_CAP), side * REF_GAP / 2 - (ref_side if side < 0 else 0), REF_Y)
    inner, outer = side * (REF_GAP / 2 + 1.0 + PLATE_X + 3.0), side * (REF_GAP / 2 + ref_side - 1.0)
    box(M5, inner, REF_Y + ref_side, outer, GND_TOP - 0.5)
    via(M2, M5, (inner + outer) / 2, GND_BOTTOM + 1.5, 6, 2)
    box(TM1, side * PLATE_X - 1.0, REF_Y + ref_side - 1.0, side * PLATE_X + 1.0, bar)
    via(M2, TM1, side * PLATE_X, bar, 2, 2)


draw.write()
