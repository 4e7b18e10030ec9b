from layout.sheet import Channel, Rail, Sheet, crossings
from layout.fc_iref import strip
from layout.layers import CAPM, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, NWELL, POLY, POLY_RES, PSDM, RPM, VIA3

# ROWS
LONG_GAP = 0.5          # source/drain length of the l=8 devices
RAIL_SPACE = 0.6        # strip to the tap rail between two strips
TRACK_PITCH = 0.7
WELL_MARGIN = 0.4

# BLOCKS, LEFT TO RIGHT
UNITS_X = 0.0
PAIR_X = 105.5
CLAMP_X = 144.6
LOAD_X = 6.0
DRIVE_X = 42.0

# LINKS BETWEEN THE TWO CHANNELS, IN MET3
UNIT_LINKS = {"PG": -1.2, "tail": -2.0, "OUT": -2.8}
PAIR_LINKS = {"INP": 141.0, "INM": 141.8, "stage1": 142.6, "mirror": 143.4}
TAIL_LINK = 104.0       # pair well's tap rail down to the tail track
VSS_LINK = 104.6        # clamp drain's track down to the VSS rail

# MILLER NETWORK
ZERO_LENGTH = 70.0      # two res_high_po segments, w=0.35, in series
ZERO_PITCH = 2.2        # keeps the two rpm boxes 0.84 um apart
CAP_SIDE = 18.0
CAP_X = 80.0
OUT_TAB = 90.0

TOP_TRACKS = ["PG", "tail", "OUT", "INP", "INM", "stage1", "mirror"]
MID_TRACKS = ["PG", "tail", "INP", "INM", "VSS", "OUT", "stage1", "mirror"]
PORTS = ["INP", "INM", "OUT", "PG", "tail", "stage1"]


def draw(layout):
    cell = layout.create_cell("fc_ota")
    sheet = Sheet(layout, cell)

    # RAILS BETWEEN THE UPPER AND LOWER STRIPS
    unit_width = 12 * 8.0 + 13 * LONG_GAP
    pair_width = 4 * 8.0 + 5 * LONG_GAP
    vdd_rail = Rail(sheet, UNITS_X, UNITS_X + unit_width, 0.0, "n")
    tail_rail = Rail(sheet, PAIR_X, PAIR_X + pair_width, 0.0, "n")
    upper = 0.41 + RAIL_SPACE
    lower = -RAIL_SPACE

    top = Channel(sheet, TOP_TRACKS, upper + 2.0 + 0.9 + (len(TOP_TRACKS) - 1) * TRACK_PITCH)
    middle = Channel(sheet, MID_TRACKS, lower - 2.0 - 0.9)

    # TAIL AND SOURCE UNITS
    # Two strips of twelve w=1 l=8 units on PG about the VDD rail. Unit pairs
    # share their drain, tail and OUT alternating and swapped between the
    # strips, so both groups spread over the whole block.
    vdd = ("VDD", vdd_rail)
    for channel, y, face, first in ((middle, lower - 1.0, "down", "tail"), (top, upper, "up", "OUT")):
        second = "OUT" if first == "tail" else "tail"
        sds = ["VDD"]
        for index in range(6):
            sds += [first if index % 2 == 0 else second, "VDD"]
        strip(sheet, channel, UNITS_X, y, 1.0, 8.0, ["PG"] * 12, sds, "p", face, vdd, LONG_GAP, "lvt")
    sheet.box(NWELL, UNITS_X - WELL_MARGIN, lower - 1.0 - WELL_MARGIN, UNITS_X + unit_width + WELL_MARGIN,
              upper + 1.0 + WELL_MARGIN)
    sheet.label(MET1, "VDD", UNITS_X + 1.0, vdd_rail.y)

    # INPUT PAIR
    # ABBA below the tail rail and BAAB above it, w=2 fingers, in a well of
    # its own tied to the tail by that rail
    tail = ("tail", tail_rail)
    strip(sheet, middle, PAIR_X, lower - 2.0, 2.0, 8.0, ["INP", "INM", "INM", "INP"],
          ["stage1", "tail", "mirror", "tail", "stage1"], "p", "down", tail, LONG_GAP, "lvt")
    strip(sheet, top, PAIR_X, upper, 2.0, 8.0, ["INM", "INP", "INP", "INM"],
          ["mirror", "tail", "stage1", "tail", "mirror"], "p", "up", tail, LONG_GAP, "lvt")
    sheet.box(NWELL, PAIR_X - WELL_MARGIN, lower - 2.0 - WELL_MARGIN, PAIR_X + pair_width + WELL_MARGIN,
              upper + 2.0 + WELL_MARGIN)
    sheet.horizontal(MET1, tail_rail.y, TAIL_LINK - 0.2, PAIR_X + 0.3, 0.29)
    link(sheet, TAIL_LINK, tail_rail.y, middle.y["tail"], from_met1=True)
    middle.reach("tail", TAIL_LINK)

    # OUTPUT CLAMP
    # Its well is tied to OUT through a tap beside the device.
    y = lower - 0.42
    right = strip(sheet, middle, CLAMP_X, y, 0.42, 8.0, ["mirror"], ["VSS", "OUT"], "p", "down", None, LONG_GAP,
                  "lvt")
    sheet.tap(right + 0.6, y, right + 1.01, y + 0.42, "n")
    sheet.mcon(right + 0.805, y + 0.21)
    middle.drop("OUT", right + 0.805, y + 0.21)
    sheet.box(NWELL, CLAMP_X - WELL_MARGIN, y - WELL_MARGIN, right + 1.01 + WELL_MARGIN, y + 0.42 + WELL_MARGIN)

    # LOAD MIRROR AND SECOND STAGE
    # The mirror is ABBA in w=1 fingers on one gate line; the two driver
    # units share their source.
    nmos_top = min(middle.y.values()) - 0.9
    vss_rail = Rail(sheet, UNITS_X, VSS_LINK + 0.4, nmos_top - 2.0 - RAIL_SPACE - 0.41, "p")
    vss = ("VSS", vss_rail)
    strip(sheet, middle, LOAD_X, nmos_top - 1.0, 1.0, 8.0, ["mirror"] * 4,
          ["mirror", "VSS", "stage1", "VSS", "mirror"], "n", "up", vss, LONG_GAP)
    strip(sheet, middle, DRIVE_X, nmos_top - 2.0, 2.0, 8.0, ["stage1"] * 2, ["OUT", "VSS", "OUT"], "n", "up", vss,
          LONG_GAP)
    sheet.m1(VSS_LINK, vss_rail.y, middle.y["VSS"])
    sheet.via1(VSS_LINK, middle.y["VSS"])
    middle.reach("VSS", VSS_LINK)
    sheet.label(MET1, "VSS", UNITS_X + 1.0, vss_rail.y)

    # BETWEEN THE CHANNELS
    for net, x in (UNIT_LINKS | PAIR_LINKS).items():
        link(sheet, x, top.y[net], middle.y[net])
        top.reach(net, x)
        middle.reach(net, x)

    miller(sheet, middle, vss_rail.y - 0.205 - 1.0, nmos_top - 0.1)

    top.close()
    middle.close()
    for net in PORTS:
        low, high = middle.span[net]
        sheet.label(MET2, net, (low + high) / 2, middle.y[net])
    clashes = crossings(top.stubs) + crossings(middle.stubs)
    if clashes:
        raise ValueError(f"fc_ota channel stubs touch: {clashes}")
    return cell


def link(sheet, x, y1, y2, from_met1=False):
    """Met3 between two met2 tracks, or from a met1 rail to a track."""
    if from_met1:
        sheet.via1(x, y1)
    sheet.via2(x, y1)
    sheet.via2(x, y2)
    sheet.m3(x, min(y1, y2), max(y1, y2))


def via_stack(sheet, x, y, top=MET3):
    sheet.via1(x, y)
    sheet.via2(x, y)
    sheet.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top == MET4:
        sheet.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        sheet.box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def zero_segment(sheet, left, y):
    """res_high_po w=0.35 along x with the kit's 2 um slot heads; returns the head centres."""
    right = left + ZERO_LENGTH + 4.16
    sheet.box(POLY, left, y, right, y + 0.35)
    sheet.box(POLY_RES, left + 2.08, y, right - 2.08, y + 0.35)
    sheet.box(RPM, left - 0.2, y - 0.46, right + 0.2, y + 0.81)
    sheet.box(PSDM, left - 0.2, y - 0.46, right + 0.2, y + 0.81)
    sheet.box(NPC, left - 0.095, y - 0.095, right + 0.095, y + 0.445)
    heads = []
    for start in (left + 0.08, right - 2.08):
        sheet.box(LICON, start, y + 0.08, start + 2.0, y + 0.27)
        sheet.box(LI, start - 0.08, y, start + 2.08, y + 0.35)
        centre = start + 1.0
        for x in (centre - 0.3, centre + 0.3):
            sheet.box(MCON, x - 0.085, y + 0.09, x + 0.085, y + 0.26)
        sheet.box(MET1, centre - 0.5, y + 0.03, centre + 0.5, y + 0.32)
        heads.append((centre, y + 0.175))
    return heads


def miller(sheet, middle, top, cap_top):
    """Zero resistor under the second stage and the MIM capacitor beside it."""

    # ZERO RESISTOR
    # stage1 enters the upper segment on the right, the two join on the left,
    # and the lower one leaves on the right as zero, next to the capacitor.
    y_upper = top - 0.81
    y_lower = y_upper - ZERO_PITCH
    (join_upper, upper_y), (stage1_x, stage1_y) = zero_segment(sheet, 2.0, y_upper)
    (join_lower, lower_y), (zero_x, zero_y) = zero_segment(sheet, 2.0, y_lower)
    sheet.vertical(MET1, join_upper, lower_y - 0.145, upper_y + 0.145, 0.4)
    via_stack(sheet, stage1_x, stage1_y)
    sheet.m3(stage1_x, stage1_y, middle.y["stage1"])
    sheet.via2(stage1_x, middle.y["stage1"])
    middle.reach("stage1", stage1_x)
    via_stack(sheet, zero_x, zero_y, MET4)

    # MILLER CAPACITOR
    # Top plate zero through a 0.8 um met4 strap over one via3 column, because
    # met4 over the whole plate extracts as extra capacitance to the bottom plate.
    bottom = cap_top - CAP_SIDE
    sheet.box(CAPM, CAP_X, bottom, CAP_X + CAP_SIDE, cap_top)
    sheet.box(MET3, CAP_X - 0.2, bottom - 0.2, CAP_X + CAP_SIDE + 0.2, cap_top + 0.2)
    count = int((CAP_SIDE - 0.66 + 0.2) / 0.4 + 1e-9)
    for index in range(count):
        y = bottom + 0.33 + index * 0.4
        sheet.box(VIA3, CAP_X + 0.6, y, CAP_X + 0.8, y + 0.2)
    sheet.box(MET4, CAP_X + 0.3, min(zero_y - 0.4, bottom + 0.2), CAP_X + 1.1, cap_top - 0.2)
    sheet.box(MET4, zero_x - 0.25, zero_y - 0.4, CAP_X + 1.1, zero_y + 0.4)

    # bottom plate up to OUT
    sheet.m3(OUT_TAB, cap_top, middle.y["OUT"])
    sheet.box(MET3, OUT_TAB - 0.3, cap_top, OUT_TAB + 0.3, middle.y["OUT"])
    sheet.via2(OUT_TAB, middle.y["OUT"])
    middle.reach("OUT", OUT_TAB)
