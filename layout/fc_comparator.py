from layout.sheet import Sheet
from layout.layers import (DIFF, LABEL, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY,
                           POLY_RES, PSDM, RPM, TAP, VIA1, VIA2)

# UNIT ARRAY
UNIT_X0 = -42.2         # left edge of every row
UNIT_Y0 = 29.2          # bottom of row 0
UNIT_PITCH = 8.4        # one l=8 column and one source/drain gap
UNIT_GAP = 0.4
UNIT_ROW = 1.5
UNIT_COLUMNS = 6
UNIT_ROWS = 17

# SECOND-STAGE LOAD
LOAD_X0 = 9.0           # left edge of the XMsl block, right of the pair
LOAD_Y0 = 15.3          # bottom of its row 0
LOAD_ROW = 1.27
LOAD_ROWS = 16
LOAD_DRAIN = 0.3        # shared drain gap, narrower than the array's to cut V2 junction
V2_X = LOAD_X0 + UNIT_GAP + 8.0 + LOAD_DRAIN / 2   # drains of the block, XMcs and the output gates

# PAIR AND MIRROR
PAIR_Y0 = 14.8          # bottom of the lower pair row
PAIR_GAP = 0.3          # source and drain length between fingers
MIRROR_Y0 = 4.0
MIRROR_GAP = 0.3

# RINGS
RING_X = 45.0           # inner edge of both rings' sides
PTAP_TOP = 11.6
NTAP_BOTTOM = 12.5
NTAP_TOP = 55.3
NWELL_BOTTOM = 12.3

# CONTACTS
# At a few microamps a drain needs no contacts along its whole width, and a short
# strap keeps li away from the gates beside it.
SPAN = 0.5              # contacted length of a diffusion strapped at one end
EDGE = 0.29             # shortest source or drain at the end of a device

# LOGIC CHANNEL
V1_Y = 11.05           # mirror drains up to the pair, and V1 on to the clamp and XMcs
TRACK = {"EN": 11.05, "ENB": 11.65, "PG": 12.25, "PGL": 12.85, "OUT": 13.45}
PGL_X = 44.3

# CLAMP AND SECOND STAGE
XMCS_X0 = V2_X - 1.0 - 1.5 * EDGE   # XMcs drain under the V2 line
XMCS_GATE = XMCS_X0 + EDGE + 0.5
XMCS_Y = 6.6
TAIL_X = 13.435         # XMcl drain up to the pair's tail
CLAMP_X = 12.3
CLAMP_Y = 8.3
NOR_X0 = 18.5
NOR_ENB = NOR_X0 + 1.825   # ENB gates of the output NOR
NOR_OUT = NOR_X0 + 1.35    # its nfet output drain


def draw(layout):
    cell = layout.create_cell("fc_comparator")
    sheet = Sheet(layout, cell)
    units(sheet)
    load(sheet)
    pair(sheet)
    mirror(sheet)
    resistors(sheet)
    clamp_and_second_stage(sheet)
    logic(sheet)
    rings(sheet)
    return cell


def unit_drain(row, k):
    """Net of the drain between columns k - 1 and k."""
    return "CLAMP" if (row, k) == (0, 5) else "TAIL"


def gate_row(sheet, lefts, top, li_span, exit_x):
    """Contacts along the top of l=8 gate columns, and PGL out in met2 from exit_x."""
    sheet.box(LI, li_span[0], top + 0.22, li_span[1], top + 0.55)
    sheet.box(NPC, lefts[0] - 0.1, top + 0.2, lefts[-1] + 8.1, top + 0.57)
    for left in lefts:
        sheet.cuts(LICON, left + 0.3, top + 0.3, left + 7.7, top + 0.47, 0.17, 0.17)
    sheet.mcon(exit_x, top + 0.385)
    sheet.via1(exit_x, top + 0.385)
    sheet.m2(top + 0.385, exit_x, PGL_X)
    sheet.via2(PGL_X, top + 0.385)


def units(sheet):
    """Tail and replica: one w=1 l=8 device per column and row."""
    x0, y0, pitch, gap = UNIT_X0, UNIT_Y0, UNIT_PITCH, UNIT_GAP
    rows, columns = UNIT_ROWS, UNIT_COLUMNS
    top = y0 + (rows - 1) * UNIT_ROW + 1.0
    right = x0 + columns * pitch + gap

    # COLUMNS
    for k in range(columns):
        left = x0 + gap + k * pitch
        sheet.box(POLY, left, y0 - 0.3, left + 8.0, top + 0.55)
    sheet.box(PSDM, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    sheet.box(LVTN, x0 - 0.2, y0 - 0.2, right + 0.2, top + 0.2)

    # GATE CONTACT ROW
    lefts = [x0 + gap + k * pitch for k in range(columns)]
    gate_row(sheet, lefts, top, (x0, right - 0.1), right - 0.4)
    sheet.m3(PGL_X, TRACK["PGL"], top + 0.385)

    # ROWS
    # Drains between columns are strapped in met1 along each row; the replica pair
    # at the right end of row 0 keeps its own drain.
    sd = [x0 + k * pitch + gap / 2 for k in range(columns + 1)]
    for row in range(rows):
        y = y0 + row * UNIT_ROW
        sheet.box(DIFF, x0, y, right, y + 1.0)
        for k in range(columns + 1):
            sheet.cuts(LICON, sd[k] - 0.085, y + 0.08, sd[k] + 0.085, y + 0.92, 0.17, 0.33)
            if k % 2:
                sheet.box(LI, sd[k] - 0.085, y + 0.085, sd[k] + 0.085, y + 0.915)
                sheet.box(MCON, sd[k] - 0.085, y + 0.415, sd[k] + 0.085, y + 0.585)
        end = 4.4 if unit_drain(row, 5) == "TAIL" else -4.0
        sheet.horizontal(MET1, y + 0.5, x0, end, 0.4)
        for x in (-4.2, 4.2):
            if x < end:
                sheet.via1(x, y + 0.5)

    # SOURCES
    # Sources reach VDD through li strips down to the tap row under the array.
    # The tap row stops short of the load block's implant; the last strip is strapped in met1.
    for k in range(0, columns + 1, 2):
        sheet.box(LI, sd[k] - 0.085, y0 - (1.0 if k == columns else 0.8), sd[k] + 0.085, top - 0.085)
    sheet.tap(-RING_X, y0 - 1.0, right - 0.6, y0 - 0.59, "n")
    sheet.horizontal(MET1, y0 - 0.795, x0, right, 0.41)
    for x in range(-40, int(right), 4):
        sheet.mcon(x + 0.5, y0 - 0.795)
    sheet.mcon(sd[columns], y0 - 0.795)
    sheet.label(MET1, "VDD", 0.5, y0 - 0.795)

    # TAIL AND CLAMP EXITS
    for x in (-4.2, 4.2):
        sheet.vertical(MET2, x, 27.3, top - 0.5, 0.3)
    sheet.label(MET2, "TAIL", 4.2, 40.0)
    clamp_y = y0 + 0.5
    sheet.box(MET1, sd[5] - 0.16, clamp_y - 0.2, sd[5] + 0.16, clamp_y + 0.2)
    sheet.via1(sd[5], clamp_y)
    sheet.via2(sd[5], clamp_y)
    sheet.box(MET3, sd[5] - 0.165, clamp_y - 0.165, CLAMP_X + 0.165, clamp_y + 0.165)
    sheet.m3(CLAMP_X, CLAMP_Y, clamp_y)


def load(sheet):
    """XMsl: 32 w=1 l=8 units in two columns, all drains on one li line."""
    x0, y0 = LOAD_X0, LOAD_Y0
    top = y0 + (LOAD_ROWS - 1) * LOAD_ROW + 1.0
    gates = [x0 + UNIT_GAP, V2_X + LOAD_DRAIN / 2]
    right = gates[1] + 8.0 + UNIT_GAP
    sd = [x0 + UNIT_GAP / 2, V2_X, right - UNIT_GAP / 2]

    for left in gates:
        sheet.box(POLY, left, y0 - 0.3, left + 8.0, top + 0.55)
    sheet.box(PSDM, x0 - 0.4, y0 - 0.125, right + 0.125, top + 0.125)
    sheet.box(LVTN, x0 - 0.4, y0 - 0.2, right + 0.2, top + 0.2)

    for row in range(LOAD_ROWS):
        y = y0 + row * LOAD_ROW
        sheet.box(DIFF, x0, y, right, y + 1.0)
        for x in sd:
            sheet.cuts(LICON, x - 0.085, y + 0.08, x + 0.085, y + 0.92, 0.17, 0.33)
    sheet.box(LI, V2_X - 0.085, y0 + 0.085, V2_X + 0.085, top - 0.085)
    sheet.box(MCON, V2_X - 0.085, y0 + 0.415, V2_X + 0.085, y0 + 0.585)

    # V2 runs in li along the drain gap, which couples less to the gates beside it than
    # met1 over li, and drops to XMcs in met1 below the block.
    sheet.vertical(MET1, V2_X, XMCS_Y + 3.5, y0 + 0.65, 0.23)
    sheet.label(MET1, "V2", V2_X, y0 - 1.0)

    # SOURCES
    # A tap row over the block keeps its upper rows within latch-up reach of an n-tap;
    # it is strapped in li to the last source strip of the unit array.
    for x in (sd[0], sd[2]):
        sheet.box(LI, x - 0.085, NTAP_BOTTOM, x + 0.085, top - 0.085)
    sheet.tap(x0, top + 1.0, right, top + 1.41, "n")
    sheet.box(LI, UNIT_X0 + UNIT_COLUMNS * UNIT_PITCH + UNIT_GAP / 2 - 0.085, top + 1.0, x0, top + 1.41)

    # GATES
    gate_row(sheet, gates, top, (gates[0], gates[1] + 8.0), right - 1.0)


def pair(sheet):
    """ABBA over BAAB, w=4 l=2 fingers, with a VDD dummy island at each end."""
    y_low, y_high = PAIR_Y0, PAIR_Y0 + 6.6
    w, l, gap = 4.0, 2.0, PAIR_GAP
    half = (4 * l + 5 * gap) / 2
    order = {y_low: ["INM", "INP", "INP", "INM"], y_high: ["INP", "INM", "INM", "INP"]}
    nets = {y_low: ["V1", "TAIL", "D1", "TAIL", "V1"], y_high: ["D1", "TAIL", "V1", "TAIL", "D1"]}

    # Drains meet in the channel between the rows, each net on two tracks: the upper
    # row's drains on the upper pair, the lower row's on the lower pair.
    channel = {(y_high, "D1"): PAIR_Y0 + 6.25, (y_high, "V1"): PAIR_Y0 + 5.65,
               (y_low, "D1"): PAIR_Y0 + 5.05, (y_low, "V1"): PAIR_Y0 + 4.45}

    # Gates are contacted outside the rows. INP has the inner track above and INM
    # the inner one below, so both inputs see the same wiring.
    inputs = {(y_high, "INP"): PAIR_Y0 + 11.55, (y_high, "INM"): PAIR_Y0 + 12.15,
              (y_low, "INM"): PAIR_Y0 - 0.95, (y_low, "INP"): PAIR_Y0 - 1.55}
    tail_y = PAIR_Y0 + 12.75
    for y in (y_low, y_high):
        upper = y == y_high
        drains, gates = sheet.fingers(-half, y, w, l, 4, gap, "p", lvt=True,
                                      below=0.2 if upper else 0.6, above=0.6 if upper else 0.2)

        # GATES
        head = y + w + 0.32 if upper else y - 0.32
        for x, net in zip(gates, order[y]):
            track = inputs[y, net]
            sheet.poly_contact(x - 0.3, x + 0.3, head)
            sheet.mcon(x, head)
            sheet.m1(x, min(head, track), max(head, track))
            sheet.via1(x, track)

        # SOURCES AND DRAINS
        for x, net in zip(drains, nets[y]):
            if net == "TAIL":
                sheet.diffusion_contact(x, y, w)
                if upper:
                    sheet.m1(x, PAIR_Y0 + 2.0, tail_y)
                    sheet.via1(x, tail_y)
                continue
            target = channel[y, net]
            end = sheet.end_contact(x, y, w, target, SPAN)
            sheet.m1(x, min(end, target), max(end, target))
            sheet.via1(x, target)

        # DUMMIES
        for side in (-1, 1):
            edge = side * (half + 0.4)
            left = min(edge, edge + side * (l + 2 * gap))
            dummy_drains, dummy_gates = sheet.fingers(left, y, w, l, 1, gap, "p", lvt=True,
                                                      below=0.6 if not upper else 0.2,
                                                      above=0.6 if upper else 0.2)
            sheet.poly_contact(dummy_gates[0] - 0.5, dummy_gates[0] + 0.5, head)
            for x in dummy_drains:
                bottom, top = sheet.diffusion_contact(x, y, w, metal=False)
                sheet.box(LI, x - 0.085, min(bottom, head), x + 0.085, max(top, head))
            sheet.box(LI, dummy_drains[0] - 0.085, head - 0.165, dummy_drains[1] + 0.085, head + 0.165)
            sheet.mcon(dummy_gates[0], head)
            if upper:
                sheet.m1(dummy_gates[0], head, UNIT_Y0 - 0.795)
            else:
                sheet.m1(dummy_gates[0], NTAP_BOTTOM + 0.205, head)
                sheet.mcon(dummy_gates[0], NTAP_BOTTOM + 0.205)
    sheet.box(PSDM, -8.775, y_low - 0.125, 8.775, y_high + w + 0.125)
    sheet.box(LVTN, -8.85, y_low - 0.2, 8.85, y_high + w + 0.2)

    # DRAIN CHANNEL
    outer = half - gap / 2
    sheet.m2(channel[y_high, "D1"], -outer, outer, 0.2)
    sheet.m2(channel[y_low, "V1"], -outer, outer, 0.2)
    sheet.m2(channel[y_high, "V1"], 0.0, 3.75, 0.2)
    sheet.m2(channel[y_low, "D1"], -3.75, 0.0, 0.2)
    for x, net in ((-3.75, "D1"), (3.75, "V1")):
        low, high = channel[y_low, net], channel[y_high, net]
        sheet.via1(x, low)
        sheet.via1(x, high)
        sheet.m1(x, low, high)
        sheet.via2(x, low)
    sheet.label(MET2, "D1", -4.5, channel[y_high, "D1"])
    sheet.label(MET2, "V1", 4.5, channel[y_low, "V1"])

    # INPUT TRACKS
    inner, far = gates[2], gates[3]
    sheet.m2(inputs[y_high, "INP"], -8.0, far)
    sheet.m2(inputs[y_low, "INP"], -8.0, inner)
    sheet.m2(inputs[y_high, "INM"], -inner, 8.0)
    sheet.m2(inputs[y_low, "INM"], -far, 8.0)
    for x, net in ((-8.0, "INP"), (8.0, "INM")):
        sheet.via2(x, inputs[y_low, net])
        sheet.via2(x, inputs[y_high, net])
        sheet.m3(x, inputs[y_low, net], inputs[y_high, net])
    sheet.label(MET2, "INP", -7.8, inputs[y_high, "INP"])
    sheet.label(MET2, "INM", 7.8, inputs[y_low, "INM"])

    # TAIL
    sheet.m2(tail_y, -4.2, TAIL_X)
    sheet.via2(TAIL_X, tail_y)


def mirror(sheet):
    """XMld left and XMlo right of the pair's axis, two w=6 l=2 fingers each."""
    y, w = MIRROR_Y0, 6.0
    for side, (source, drain) in ((-1, ("S1", "D1")), (1, ("S2", "V1"))):
        x0 = side * 3.75 - (2.0 + 1.5 * MIRROR_GAP)
        drains, gates = sheet.fingers(x0, y, w, 2.0, 2, MIRROR_GAP, "n", lvt=True, below=0.2, above=0.47)
        for x in (drains[0], drains[2]):
            end = sheet.end_contact(x, y, w, 2.9, SPAN)
            sheet.m1(x, 2.9, end)
        end = sheet.end_contact(drains[1], y, w, V1_Y, SPAN)
        sheet.m1(drains[1], end, 11.2)
        sheet.horizontal(MET1, 3.05, min(drains[0], drains[2]) - 0.145, max(drains[0], drains[2]) + 0.145, 0.3)
        sheet.via1(drains[1], V1_Y)
        sheet.via2(drains[1], V1_Y)
        target = PAIR_Y0 + (5.05 if drain == "D1" else 4.45)
        sheet.m3(drains[1], V1_Y, target)

    # GATE BAR
    # One poly bar joins the four gates above the diffusion, contacted only over XMld's drain.
    bar = 5.75 + MIRROR_GAP / 2
    sheet.box(POLY, -bar, y + w + 0.14, bar, y + w + 0.47)
    centre = sheet.poly_contact(-4.0, -3.5, y + w + 0.305)
    sheet.box(LI, -3.835, y + w - 0.5, -3.665, y + w + 0.3)
    sheet.box(NSDM, -6.625, y - 0.125, 6.625, y + w + 0.125)
    sheet.box(LVTN, -6.7, y - 0.2, 6.7, y + w + 0.2)

    # V1 TO THE CLAMP AND SECOND STAGE
    sheet.m2(V1_Y, 3.75, XMCS_GATE, 0.2)


def resistors(sheet):
    """XRsd and XRso, res_high_po w=0.35 l=39, in line about the pair's axis."""
    y = 1.6
    for side in (-1, 1):
        inner, outer = side * 1.0, side * 44.16
        left, right = sorted((inner, outer))
        sheet.box(POLY, left, y, right, y + 0.35)
        sheet.box(POLY_RES, left + 2.08, y, right - 2.08, y + 0.35)
        sheet.box(RPM, left - 0.2, y - 0.46, right + 0.2, y + 0.81)
        sheet.box(PSDM, left - 0.2, y - 0.46, right + 0.2, y + 0.81)
        sheet.box(NPC, left - 0.095, y - 0.095, right + 0.095, y + 0.445)
        for start in (left + 0.08, right - 2.08):
            sheet.box(LICON, start, y + 0.08, start + 2.0, y + 0.27)
            sheet.box(LI, start - 0.08, y, start + 2.08, y + 0.35)

        # ENDS
        # The outer end meets the p-tap ring in li, and the inner end goes up to the mirror's sources.
        ring = side * (RING_X + 0.2)
        sheet.box(LI, min(ring, side * 43.0), y, max(ring, side * 43.0), y + 0.35)
        link = side * 2.0
        for x in (link - 0.3 * side, link + 0.3 * side):
            sheet.box(MCON, x - 0.085, y + 0.09, x + 0.085, y + 0.26)
        sheet.box(MET1, min(link - 0.5 * side, link + 0.5 * side), y + 0.03, max(link - 0.5 * side, link + 0.5 * side), y + 0.32)
        sheet.m1(link, y + 0.03, 3.2)


def clamp_and_second_stage(sheet):
    """XMrk over XMrc, XMcl and XMcs between the mirror and the V2 line, then the output NOR."""

    # XMcs
    y = XMCS_Y
    drains, gates = sheet.fingers(XMCS_X0, y, 4.0, 1.0, 1, EDGE, "n", lvt=True, below=0.15, above=0.65)
    end = sheet.end_contact(drains[0], y, 4.0, 0.205)
    sheet.m1(drains[0], 0.205, end)
    sheet.mcon(drains[0], 0.205)
    sheet.end_contact(drains[1], y, 4.0, LOAD_Y0, SPAN)
    sheet.poly_contact(gates[0] - 0.35, gates[0] + 0.35, V1_Y)
    sheet.mcon(gates[0], V1_Y)
    sheet.via1(gates[0], V1_Y)

    # XMcl
    y = 8.6
    drains, gates = sheet.fingers(TAIL_X - 1.0 - 1.5 * EDGE, y, 2.0, 1.0, 1, EDGE, "n", lvt=True,
                                  below=0.5, above=0.15)
    end = sheet.end_contact(drains[0], y, 2.0, V1_Y)
    sheet.m1(drains[0], end, V1_Y)
    sheet.via1(drains[0], V1_Y)
    end = sheet.end_contact(drains[1], y, 2.0, 0.0)
    sheet.via1(TAIL_X, end)
    sheet.via2(TAIL_X, end)
    sheet.m3(TAIL_X, end, PAIR_Y0 + 12.75)
    sheet.poly_contact(gates[0] - 0.35, gates[0] + 0.35, CLAMP_Y)
    sheet.mcon(gates[0], CLAMP_Y)
    sheet.horizontal(MET1, CLAMP_Y, 7.75 - 0.145, gates[0] + 0.145, 0.29)
    sheet.via1(CLAMP_X, CLAMP_Y)
    sheet.via2(CLAMP_X, CLAMP_Y)

    # XMrk OVER XMrc
    y = 9.0
    drains, gates = sheet.fingers(7.5, y, 1.0, 1.0, 2, 0.5, "n", lvt=True, below=0.15, above=0.47)
    head = y + 1.0 + 0.275
    low, high = sheet.diffusion_contact(drains[0], y, 1.0)
    sheet.m1(drains[0], CLAMP_Y, high)
    for gate, drain in zip(gates, drains):
        sheet.poly_contact(gate - 0.35, gate + 0.35, head)
        sheet.box(LI, drain - 0.085, y + 0.5, drain + 0.085, head + 0.165)
        sheet.box(LI, drain - 0.085, head - 0.165, gate, head + 0.165)
    sheet.diffusion_contact(drains[1], y, 1.0, metal=False)
    low, high = sheet.diffusion_contact(drains[2], y, 1.0)
    sheet.m1(drains[2], low, PTAP_TOP + 0.205)
    sheet.mcon(drains[2], PTAP_TOP + 0.205)
    right = XMCS_X0 + 1.0 + 2 * EDGE
    sheet.box(NSDM, 7.375, XMCS_Y - 0.125, right + 0.125, XMCS_Y + 4.125)
    sheet.box(LVTN, 7.3, XMCS_Y - 0.2, right + 0.2, XMCS_Y + 4.2)

    # OUTPUT NOR
    # Both V2 gates face the V2 line and reach it in li; the ENB gates share one met1 stub.
    heads, outputs = {}, {}
    for kind, y, w, drain_nets in (("n", 9.58, 0.42, ["VSS", "OUT", "VSS"]),
                                   ("p", 13.6, 1.0, ["OUT", None, "VDD"])):
        head = heads[kind] = y + w + 0.32 if kind == "n" else y - 0.32
        drains, gates = sheet.fingers(NOR_X0, y, w, 0.15, 2, 0.8, kind,
                                      below=0.5 if kind == "p" else 0.15, above=0.15 if kind == "p" else 0.5)
        for x in gates:
            sheet.box(POLY, x - 0.135, head - 0.165, x + 0.135, head + 0.165)
            sheet.poly_contact(x - 0.085, x + 0.085, head)
        sheet.box(LI, V2_X - 0.085, head - 0.165, gates[0], head + 0.165)
        if kind == "p":
            sheet.mcon(V2_X, head)
        sheet.mcon(NOR_ENB, head)
        for x, net in zip(drains, drain_nets):
            if net is None:
                continue
            low, high = sheet.diffusion_contact(x, y, w)
            if net == "VSS":
                sheet.m1(x, low, PTAP_TOP + 0.205)
                sheet.mcon(x, PTAP_TOP + 0.205)
            elif net == "VDD":
                sheet.m1(x, NTAP_BOTTOM + 0.205, high)
                sheet.mcon(x, NTAP_BOTTOM + 0.205)
            else:
                outputs[kind] = (x, (low + high) / 2)
                sheet.via1(*outputs[kind])
    sheet.m1(NOR_ENB, heads["n"], heads["p"])
    sheet.via1(NOR_ENB, TRACK["ENB"])
    (x_n, y_n), (x_p, y_p) = outputs["n"], outputs["p"]
    sheet.vertical(MET2, x_n, y_n - 0.16, y_p + 0.15, 0.3)
    sheet.m2(y_p, x_p, x_n)


def logic(sheet):
    """Enable inverter, PG pass gate and pull-up."""
    pmos = [  # x0, w, l, lvt, gate nets, source/drain nets
        (27.0, 0.84, 0.15, False, ["EN"], ["ENB", "VDD"]),
        (29.35, 0.42, 0.15, False, ["EN"], ["VDD", "PGL"]),
        (32.1, 4.0, 0.35, True, ["ENB"], ["PG", "PGL"]),
    ]
    nmos = [
        (22.0, 0.42, 0.15, False, ["EN"], ["ENB", "VSS"]),
        (24.6, 2.0, 0.15, True, ["EN"], ["PG", "PGL"]),
    ]
    taps = {"VDD": NTAP_BOTTOM + 0.205, "VSS": PTAP_TOP + 0.205}
    reach = {net: [] for net in TRACK}
    for kind, devices in (("p", pmos), ("n", nmos)):
        for x0, w, l, lvt, gate_nets, drain_nets in devices:
            y = 15.3 if kind == "p" else MIRROR_Y0 + 6.0 - w
            head = y - 0.32 if kind == "p" else y + w + 0.275
            drains, gates = sheet.fingers(x0, y, w, l, len(gate_nets), 0.8, kind, lvt=lvt,
                                          below=0.5 if kind == "p" else 0.15, above=0.15 if kind == "p" else 0.44)
            for x, net in zip(gates, gate_nets):
                sheet.box(POLY, x - 0.135, head - 0.165, x + 0.135, head + 0.165)
                sheet.poly_contact(x - 0.085, x + 0.085, head)
                sheet.mcon(x, head)
                sheet.m1(x, min(head, TRACK[net]), max(head, TRACK[net]))
                sheet.via1(x, TRACK[net])
                reach[net].append(x)
            for x, net in zip(drains, drain_nets):
                low, high = sheet.diffusion_contact(x, y, w)
                end = taps.get(net, TRACK.get(net))
                sheet.m1(x, min(low, end), max(high, end))
                if net in taps:
                    sheet.mcon(x, end)
                else:
                    sheet.via1(x, end)
                    reach[net].append(x)

    # Neighbours closer than the implant spacing share one implant.
    sheet.box(PSDM, 26.875, 15.175, 34.175, 19.425)
    sheet.box(NSDM, 21.875, 7.875, 26.475, 10.125)

    # CHANNEL TRACKS
    reach["ENB"].append(NOR_ENB)
    reach["PGL"].append(PGL_X)
    reach["OUT"] += [NOR_OUT, 41.5]
    for net, xs in reach.items():
        sheet.horizontal(MET2, TRACK[net], min(xs) - 0.16, max(xs) + 0.16, 0.3)
    sheet.via2(PGL_X, TRACK["PGL"])
    sheet.label(MET2, "EN", max(reach["EN"]), TRACK["EN"])
    sheet.label(MET2, "PG", max(reach["PG"]), TRACK["PG"])
    sheet.label(MET2, "OUT", 41.3, TRACK["OUT"])


def rings(sheet):
    sheet.box(NWELL, -RING_X - 0.61, NWELL_BOTTOM, RING_X + 0.61, NTAP_TOP + 0.61)
    sheet.ring(-RING_X - 0.41, NTAP_BOTTOM, RING_X + 0.41, NTAP_TOP + 0.41, "n")
    sheet.ring(-RING_X - 0.41, 0.0, RING_X + 0.41, PTAP_TOP + 0.41, "p")
    for x in (-30.0, -15.0, 0.0, 15.0, 30.0):
        sheet.mcon(x, 0.205)
        sheet.mcon(x, NTAP_TOP + 0.205)
    sheet.horizontal(MET1, 0.205, -30.145, 30.145, 0.29)
    sheet.horizontal(MET1, NTAP_TOP + 0.205, -30.145, 30.145, 0.29)
    sheet.label(MET1, "VSS", 0.0, 0.205)
