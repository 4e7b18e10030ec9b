from layout.sheet import Sheet
from layout.layers import (CAPM, LI, LICON, MET1, MET2, MET3, MET4, NPC, POLY, POLY_RES, PSDM, RPM,
                           VIA1, VIA2, VIA3)

# RESISTOR ARRAY
# Eight res_high_po strips along x, bottom to top: dummy, U1, U2, L1, L2, U3,
# U4, dummy. The two lower units sit at the centre, so both halves of the
# ladder share one centroid.
UNIT_LENGTH = 105.0
UNIT_WIDTH = 0.35
HEAD = 2.08                 # contact head at each end of a strip
STRIP_X0 = 3.0
STRIP_Y0 = 25.5
STRIP_PITCH = 1.2
STRIP_X1 = STRIP_X0 + UNIT_LENGTH + 2 * HEAD

# Nets at the west and east heads of each strip, bottom to top
WEST = ["VSS", "VDD", "ru2", "foot", "VREF", "VREF", "ru2", "VSS"]
EAST = ["VSS", "ru1", "ru1", "rl1", "rl1", "ru3", "ru3", "VSS"]

# MIM UNITS
# VDD unit at the west end, under the VDD head, then the two VSS units
CAP_SIDE = 22.4
CAP_PITCH = 25.0
CAP_X0 = 3.0
PLATE_RIM = 0.2
STRAP = (0.3, 1.1)          # met4 strap along the bottom edge of each top plate
VIA3_EDGE = 0.6
VIA3_END = 0.33
VREF_BUS = -1.5
VREF_RISER = 0.5            # met4 up the west side, clear of every plate

# TAP RING AND SWITCH
RING = (-3.5, 23.6, 114.2, 35.91)
SWITCH_X0 = -2.4
SWITCH_Y0 = 28.2
RU2_RISER = 2.2             # met2 from the U2 head to the U3 head


def draw(layout):
    cell = layout.create_cell("fc_ladder")
    sheet = Sheet(layout, cell)
    strips(sheet)
    heads(sheet)
    capacitors(sheet)
    switch(sheet)
    ring(sheet)
    return cell


def strip_y(index):
    return STRIP_Y0 + index * STRIP_PITCH


def via3(sheet, x, y):
    sheet.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sheet.box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(sheet, x, y, top):
    """mcon up to the given metal at one point."""
    sheet.mcon(x, y)
    sheet.via1(x, y)
    if top in (MET3, MET4):
        sheet.via2(x, y)
    if top == MET4:
        via3(sheet, x, y)


def strips(sheet):
    count = len(WEST)
    top = strip_y(count - 1)
    for index in range(count):
        y = strip_y(index)
        sheet.box(POLY, STRIP_X0, y, STRIP_X1, y + UNIT_WIDTH)
        sheet.box(POLY_RES, STRIP_X0 + HEAD, y, STRIP_X1 - HEAD, y + UNIT_WIDTH)
        sheet.box(NPC, STRIP_X0 - 0.095, y - 0.095, STRIP_X1 + 0.095, y + UNIT_WIDTH + 0.095)
        for start in (STRIP_X0 + 0.08, STRIP_X1 - HEAD):
            sheet.box(LICON, start, y + 0.08, start + 2.0, y + 0.27)
            sheet.box(LI, start - 0.08, y, start + 2.08, y + UNIT_WIDTH)
    sheet.box(RPM, STRIP_X0 - 0.2, STRIP_Y0 - 0.46, STRIP_X1 + 0.2, top + 0.81)
    sheet.box(PSDM, STRIP_X0 - 0.2, STRIP_Y0 - 0.46, STRIP_X1 + 0.2, top + 0.81)


def heads(sheet):
    west = STRIP_X0 + 1.04
    east = STRIP_X1 - 1.04
    count = len(WEST)

    # EAST JUMPERS
    # Neighbours with the same net are joined in li.
    for index in range(count - 1):
        if EAST[index] == EAST[index + 1] and EAST[index] != "VSS":
            sheet.box(LI, east - 0.5, strip_y(index), east + 0.5, strip_y(index + 1) + UNIT_WIDTH)
    for index in range(count - 1):
        if WEST[index] == WEST[index + 1] and WEST[index] != "VSS":
            sheet.box(LI, west - 0.5, strip_y(index), west + 0.5, strip_y(index + 1) + UNIT_WIDTH)

    # DUMMIES
    # Both ends of each dummy go to the ring in li.
    ring_bottom, ring_top = RING[1] + 0.2, RING[3] - 0.2
    for x in (west, east):
        sheet.box(LI, x - 0.5, ring_bottom, x + 0.5, strip_y(0) + UNIT_WIDTH)
        sheet.box(LI, x - 0.5, strip_y(count - 1), x + 0.5, ring_top)

    # U2 TO U3
    centre = UNIT_WIDTH / 2
    low, high = strip_y(WEST.index("ru2")) + centre, strip_y(len(WEST) - 1 - WEST[::-1].index("ru2")) + centre
    for y in (low, high):
        sheet.mcon(west - 0.6, y)
        sheet.horizontal(MET1, y, RU2_RISER - 0.16, west - 0.45, 0.29)
        sheet.via1(RU2_RISER, y)
    sheet.vertical(MET2, RU2_RISER, low, high, 0.32)

    # VDD
    y = strip_y(WEST.index("VDD")) + centre
    stack(sheet, west, y, MET3)
    sheet.box(MET3, west - 0.4, CAP_SIDE, west + 0.4, y + 0.165)
    sheet.label(MET3, "VDD", west, CAP_SIDE + 1.0)

    # VREF
    # Up to met4 between the two VREF heads, then down the west side to the bus.
    y = (strip_y(WEST.index("VREF")) + strip_y(WEST.index("VREF") + 1) + UNIT_WIDTH) / 2
    stack(sheet, west, y, MET4)
    sheet.horizontal(MET4, y, VREF_RISER - 0.4, west + 0.165, 0.8)
    sheet.vertical(MET4, VREF_RISER, VREF_BUS - 0.4, y + 0.4, 0.8)

    # FOOT TO THE SWITCH
    y = strip_y(WEST.index("foot")) + centre
    sheet.mcon(west - 0.6, y)
    sheet.horizontal(MET1, y, SWITCH_X0 + 0.825, west - 0.45, 0.29)


def capacitors(sheet):
    nets = ["VDD", "VSS", "VSS"]
    for index, net in enumerate(nets):
        x = CAP_X0 + index * CAP_PITCH
        sheet.box(CAPM, x, 0, x + CAP_SIDE, CAP_SIDE)
        sheet.box(MET3, x - PLATE_RIM, -PLATE_RIM, x + CAP_SIDE + PLATE_RIM, CAP_SIDE + PLATE_RIM)

        # TOP PLATE
        # A row of via3 under a narrow met4 strap, then a neck down to the bus.
        # met4 over the whole plate would add 22 to 24 fF of met4 to met3.
        count = int((CAP_SIDE - 2 * VIA3_END + 0.2) / 0.4)
        start = x + (CAP_SIDE - count * 0.4 + 0.2) / 2
        for k in range(count):
            left = start + k * 0.4
            sheet.box(VIA3, left, VIA3_EDGE, left + 0.2, VIA3_EDGE + 0.2)
        sheet.box(MET4, x + VIA3_END - 0.06, STRAP[0], x + CAP_SIDE - VIA3_END + 0.06, STRAP[1])
        centre = x + CAP_SIDE / 2
        sheet.box(MET4, centre - 0.4, VREF_BUS, centre + 0.4, STRAP[0])

        # BOTTOM PLATE
        if net == "VSS":
            tab = x + 12.0
            sheet.box(MET3, tab - 0.4, CAP_SIDE, tab + 0.4, RING[1] + 0.205 + 0.165)
            stack(sheet, tab, RING[1] + 0.205, MET3)

    # The two VSS plates are one bottom plate.
    left = CAP_X0 + CAP_PITCH + CAP_SIDE + PLATE_RIM
    sheet.box(MET3, left - 0.5, 5.0, left + CAP_PITCH - CAP_SIDE - 2 * PLATE_RIM + 0.5, 17.4)

    # VREF BUS
    right = CAP_X0 + 2 * CAP_PITCH + CAP_SIDE / 2 + 0.4
    sheet.horizontal(MET4, VREF_BUS, VREF_RISER - 0.4, right, 0.8)
    sheet.label(MET4, "VREF", VREF_RISER + 2.0, VREF_BUS)


def switch(sheet):
    """XMen, w=2, drain to the foot, source down to the ring."""
    drains, gates = sheet.fingers(SWITCH_X0, SWITCH_Y0, 2.0, 0.15, 1, 0.45, "n", below=0.15, above=0.5)
    foot_y = strip_y(WEST.index("foot")) + UNIT_WIDTH / 2
    sheet.diffusion_contact(drains[1], SWITCH_Y0, 2.0)
    sheet.m1(drains[1], foot_y - 0.145, SWITCH_Y0 + 1.5)
    bottom, _ = sheet.diffusion_contact(drains[0], SWITCH_Y0, 2.0, metal=False)
    sheet.box(LI, drains[0] - 0.085, RING[1] + 0.2, drains[0] + 0.085, bottom)
    head = SWITCH_Y0 + 2.0 + 0.35
    sheet.box(POLY, gates[0] - 0.2, head - 0.2, gates[0] + 0.2, head + 0.2)
    sheet.poly_contact(gates[0] - 0.2, gates[0] + 0.2, head)
    sheet.mcon(gates[0], head)
    sheet.label(MET1, "EN", gates[0], head)


def ring(sheet):
    x1, y1, x2, y2 = RING
    sheet.ring(x1, y1, x2, y2, "p")
    sheet.horizontal(MET1, y1 + 0.205, x1, x2, 0.5)
    for x in range(int(x1) + 1, int(x2), 3):
        sheet.mcon(x, y1 + 0.205)
    sheet.label(MET1, "VSS", x1 + 1.0, y1 + 0.205)
