from pathlib import Path

from layout.sheet import Channel, Rail, Sheet, crossings
from layout.layers import (HVI, HVNTM, LI, LICON, LVID, LVTN, MCON, MET1, MET2, MET3, NPC, NWELL, POLY, POLY_RES,
                           PSDM, URPM)
from scripts.size_timing_resistor import netlist_network

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fc_iref.spice"

# RESISTOR FIELD
GENERIC_PITCH = 3.0     # 2 um segments, 1 um apart
XHIGH_GAP = 1.5         # res_xhigh_po to res_generic_po poly
XHIGH_SPACE = 1.0       # between the two res_xhigh_po segments
GENERIC_HEAD = 0.7      # poly past the body of a res_generic_po segment
XHIGH_HEAD = 2.08       # the kit's contact head of a res_xhigh_po segment
RAIL_CLEARANCE = 1.2    # head end to the VSS rail

# DEVICE ROWS
SHORT_GAP = 0.9         # source/drain length, so every pin gets its own stub
NATIVE_GAP = 0.5
DEVICE_SPACE = 1.5
NATIVE_MARGIN = 2.5     # thick-oxide device to its neighbours


def strip(sheet, channel, x0, y0, w, l, gates, sds, kind, face, rail=None, gap=SHORT_GAP, flavor=None):
    """One diffusion with its gates; returns its right edge."""
    up = face == "up"
    head = y0 + w + 0.32 if up else y0 - 0.32
    drains, centres = sheet.fingers(x0, y0, w, l, len(gates), gap, kind, lvt=flavor == "lvt",
                                    below=0.15 if up else 0.5, above=0.5 if up else 0.15)
    for x, net in zip(centres, gates):
        if l < 0.27:
            sheet.box(POLY, x - 0.135, head - 0.165, x + 0.135, head + 0.165)
        half = max(0.0, min(l / 2 - 0.165, 3.0))
        sheet.poly_contact(x - half, x + half, head)
        sheet.mcon(x, head)
        channel.drop(net, x, head)
    for x, net in zip(drains, sds):
        low, high = sheet.diffusion_contact(x, y0, w)
        if rail is not None and net == rail[0]:
            target = rail[1].y
            sheet.m1(x, min(low, high, target), max(low, high, target))
        else:
            channel.drop(net, x, high if up else low)
    right = x0 + len(gates) * l + (len(gates) + 1) * gap
    if flavor == "native":
        sheet.box(LVTN, x0 - 0.2, y0 - 0.2, right + 0.2, y0 + w + 0.2)
        sheet.box(HVI, x0 - 0.185, y0 - 0.185, right + 0.185, y0 + w + 0.185)
        sheet.box(HVNTM, x0 - 0.185, y0 - 0.185, right + 0.185, y0 + w + 0.185)
        sheet.box(LVID, x0 + gap - 0.1, y0 - 0.1, right - gap + 0.1, y0 + w + 0.1)
    return right


def draw(layout):
    cell = layout.create_cell("fc_iref")
    sheet = Sheet(layout, cell)
    network = netlist_network(SCHEMATIC.read_text())
    field = resistor_field(sheet, network)
    devices(sheet, field)
    return cell


# TIMING RESISTOR

def segments(network):
    """Segments left to right as (kind, length, bottom net, top net, name)."""
    if network.series_xhigh is not None:
        raise ValueError("fc_iref layout has no place for series res_xhigh_po segments")
    series, xhigh, generic = network.series_generic, network.parallel_xhigh, network.parallel_generic
    placed = [("generic", series.segment_length, "VSS", "VSS", "dummy")]

    # SERIES CHAIN
    # FB enters at the bottom of the first segment; the chain ends on rsplit.
    nodes = ["FB"] + [f"rt{index}" for index in range(1, series.segments)] + ["rsplit"]
    for index in range(series.segments):
        ends = (nodes[index], nodes[index + 1])
        placed.append(("generic", series.segment_length, *(ends if index % 2 == 0 else ends[::-1]), f"XRG{index}"))
    split_top = series.segments % 2 == 1

    # PARALLEL PAIR
    # Both branches start on rsplit at the chain's end and finish on VSS.
    for kind, piece, prefix, name in (("xhigh", xhigh, "rx", "XRPX"), ("generic", generic, "rg", "XRPG")):
        branch = ["rsplit"] + [f"{prefix}{index}" for index in range(1, piece.segments)] + ["VSS"]
        for index in range(piece.segments):
            first, second = branch[index], branch[index + 1]
            starts_top = split_top == (index % 2 == 0)
            bottom, top = (second, first) if starts_top else (first, second)
            placed.append((kind, piece.segment_length, bottom, top, f"{name}{index}"))
    placed.append(("generic", generic.segment_length, "VSS", "VSS", "dummy"))
    return placed


def body(length):
    """Ends of a body about y=0, both on the 5 nm grid, so the drawn length is exact."""
    bottom = -(round(length * 1000) // 10) * 0.005
    return round(bottom, 3), round(bottom + length, 3)


def generic_segment(sheet, x, length):
    """res_generic_po, w=2; returns its two head centres."""
    bottom, top = body(length)
    sheet.box(POLY, x, bottom - GENERIC_HEAD, x + 2.0, top + GENERIC_HEAD)
    sheet.box(POLY_RES, x, bottom, x + 2.0, top)
    heads = []
    for y in (round(bottom - 0.4, 3), round(top + 0.4, 3)):
        sheet.cuts(LICON, x + 0.2, y - 0.085, x + 1.8, y + 0.085, 0.17, 0.17)
        sheet.box(NPC, x + 0.1, y - 0.185, x + 1.9, y + 0.185)
        sheet.box(LI, x + 0.1, y - 0.165, x + 1.9, y + 0.165)
        sheet.cuts(MCON, x + 0.2, y - 0.085, x + 1.8, y + 0.085, 0.17, 0.19)
        sheet.box(MET1, x + 0.1, y - 0.2, x + 1.9, y + 0.2)
        heads.append(y)
    return heads


def xhigh_segment(sheet, x, length, width):
    """res_xhigh_po with the kit's 2 um slot contacts; returns its two head centres."""
    bottom, top = body(length)
    sheet.box(POLY, x, bottom - XHIGH_HEAD, x + width, top + XHIGH_HEAD)
    sheet.box(POLY_RES, x, bottom, x + width, top)
    sheet.box(NPC, x - 0.095, bottom - XHIGH_HEAD - 0.095, x + width + 0.095, top + XHIGH_HEAD + 0.095)
    heads = []
    for side, edge in ((-1, bottom), (1, top)):
        far = edge + side * 2.0
        for left in (x + 0.255, x + width - 0.445):
            sheet.box(LICON, left, edge, left + 0.19, far)
        sheet.box(LI, x, edge - side * 0.08, x + width, edge + side * XHIGH_HEAD)
        sheet.cuts(MCON, x + 0.1, min(edge, far) + 0.05, x + width - 0.1, max(edge, far) - 0.05, 0.17, 0.19)
        sheet.box(MET1, x + 0.05, edge + side * 0.025, x + width - 0.05, edge + side * (XHIGH_HEAD - 0.03))
        heads.append(round(edge + side * 1.04, 3))
    return heads


def resistor_field(sheet, network):
    placed = segments(network)
    longest = max(length for _, length, *_ in placed)
    rail_y = round(longest / 2 + GENERIC_HEAD + RAIL_CLEARANCE + 0.005, 2)
    xhigh_width = network.parallel_xhigh.width

    # SEGMENTS
    heads = []  # (net, x centre, y, name)
    x, previous = 0.0, None
    for kind, length, bottom, top, name in placed:
        if previous is not None:
            x += GENERIC_PITCH - 2.0 if kind == previous == "generic" else (
                XHIGH_SPACE if kind == previous else XHIGH_GAP)
        if kind == "generic":
            low, high = generic_segment(sheet, x, length)
            centre, x_next = x + 1.0, x + 2.0
        else:
            low, high = xhigh_segment(sheet, x, length, xhigh_width)
            centre, x_next = x + xhigh_width / 2, x + xhigh_width
        heads.append((bottom, centre, low, name))
        heads.append((top, centre, high, name))
        x, previous = x_next, kind
    right = x

    # res_xhigh_po implants, one box over both segments
    xhigh = [centre for net, centre, y, name in heads if name.startswith("XRPX")]
    bottom, top = body(network.parallel_xhigh.segment_length)
    bottom, top = bottom - XHIGH_HEAD, top + XHIGH_HEAD
    left_edge, right_edge = min(xhigh) - xhigh_width / 2, max(xhigh) + xhigh_width / 2
    sheet.box(PSDM, left_edge - 0.11, bottom - 0.11, right_edge + 0.11, top + 0.11)
    sheet.box(URPM, left_edge - 0.2, bottom - 0.2, right_edge + 0.2, top + 0.2)

    # VSS RING
    # Top and bottom rails with met1; the sides are tap and li only.
    ring_left, ring_right = -1.5, right + 1.5
    top_rail = Rail(sheet, ring_left - 0.41, ring_right + 0.41, rail_y, "p")
    bottom_rail = Rail(sheet, ring_left - 0.41, ring_right + 0.41, -rail_y - 0.41, "p")
    sheet.tap(ring_left - 0.41, -rail_y, ring_left, rail_y, "p")
    sheet.tap(ring_right, -rail_y, ring_right + 0.41, rail_y, "p")

    # JOINS
    by_net = {}
    for net, centre, y, name in heads:
        by_net.setdefault(net, []).append((centre, y))
    for net, ends in by_net.items():
        if net == "VSS":
            for centre, y in ends:
                target = top_rail.y if y > 0 else bottom_rail.y
                sheet.m1(centre, min(y, target), max(y, target))
        elif net == "rsplit":
            split(sheet, ends)
        elif net == "FB":
            (centre, y), = ends
            sheet.via1(centre, y)
            sheet.via2(centre, y)
        else:
            (x1, y1), (x2, y2) = ends
            if y1 != y2:
                raise ValueError(f"{net} joins segments of different lengths")
            sheet.horizontal(MET1, y1, x1, x2, 0.4)
            if net == "rx1":
                sheet.label(MET1, "rx1", (x1 + x2) / 2, y1)
    sheet.label(MET1, "VSS", ring_left + 2.0, bottom_rail.y)
    fb = by_net["FB"][0]
    return {"fb": fb, "bottom_rail": bottom_rail, "left": ring_left - 0.41, "right": ring_right + 0.41}


def split(sheet, ends):
    """rsplit: the chain's last segment, then the res_xhigh_po and res_generic_po branches.

    The chain's end and the res_xhigh_po branch meet in met1; the jump over
    the other res_xhigh_po head to the res_generic_po branch is in met2.
    """
    ends = sorted(ends)
    (chain_x, chain_y), (xhigh_x, xhigh_y), (generic_x, generic_y) = ends
    sheet.vertical(MET1, xhigh_x, min(xhigh_y, generic_y) - 0.2, max(xhigh_y, generic_y) + 0.2, 0.4)
    sheet.horizontal(MET1, chain_y, chain_x, xhigh_x, 0.4)
    sheet.via1(xhigh_x, generic_y)
    sheet.via1(generic_x, generic_y)
    sheet.m2(generic_y, xhigh_x, generic_x)
    sheet.label(MET2, "rsplit", (xhigh_x + generic_x) / 2, generic_y)


# PASS DEVICE, SWITCHES AND START-UP

NMOS = [  # name, w, l, gates, sources and drains, flavor
    ("XMpass", 5.0, 0.9, ["VG"] * 4, ["FB", "pass_drain", "FB", "pass_drain", "FB"], "native"),
    ("XMdrainn", 4.0, 0.15, ["EN"], ["drain_mid", "pass_drain"], None),
    ("XMfboff", 0.42, 0.15, ["enb"], ["FB", "VSS"], None),
    ("XMvgoff", 0.42, 0.15, ["enb"], ["VG", "VSS"], None),
    ("XMenn", 0.42, 0.15, ["EN"], ["enb", "VSS"], None),
    ("XMsoff", 0.42, 0.15, ["enb"], ["sense", "VSS"], None),
    ("XMsdet", 4.0, 0.5, ["VG"], ["sense", "VSS"], "lvt"),
    ("XMsinj", 0.42, 4.0, ["sense"], ["PG", "VSS"], None),
]
PMOS = [
    ("XMdrain", 4.0, 0.35, ["enb"], ["PG", "drain_mid"], "lvt"),
    ("XMpgoff", 1.0, 0.15, ["EN"], ["PG", "VDD"], None),
    ("XMenp", 0.84, 0.15, ["EN"], ["enb", "VDD"], None),
    ("XMsen", 0.42, 0.15, ["enb"], ["supply", "VDD"], None),
    ("XMsup", 0.42, 20.0, ["VG"], ["sense", "supply"], None),
]
TRACKS = ["FB", "VG", "pass_drain", "drain_mid", "PG", "EN", "enb", "sense", "supply"]
PORTS = ["FB", "VG", "PG", "EN"]


def devices(sheet, field):
    top = field["bottom_rail"].y - 0.205 - 1.2
    tallest = max(w for _, w, *_ in NMOS)
    nmos_y = top - tallest
    channel = Channel(sheet, TRACKS, nmos_y - 1.0)
    vss = ("VSS", field["bottom_rail"])

    # NMOS ROW
    x = 1.0
    for name, w, l, gates, sds, flavor in NMOS:
        gap = NATIVE_GAP if flavor == "native" else SHORT_GAP
        right = strip(sheet, channel, x, nmos_y, w, l, gates, sds, "n", "down", vss, gap, flavor)
        x = right + (NATIVE_MARGIN if flavor == "native" else DEVICE_SPACE)

    # PMOS ROW
    pmos_top = min(channel.y.values()) - 0.9
    lowest = pmos_top - max(w for _, w, *_ in PMOS)
    left = x
    width = sum(len(gates) * l + (len(gates) + 1) * SHORT_GAP for _, w, l, gates, *_ in PMOS)
    right = left + width + DEVICE_SPACE * (len(PMOS) - 1)
    rail = Rail(sheet, left - 0.6, right + 0.6, lowest - 1.41, "n")
    for name, w, l, gates, sds, flavor in PMOS:
        x = strip(sheet, channel, x, pmos_top - w, w, l, gates, sds, "p", "up", ("VDD", rail), SHORT_GAP, flavor)
        x += DEVICE_SPACE
    sheet.box(NWELL, left - 0.78, lowest - 1.59, right + 0.78, pmos_top + 0.3)
    sheet.label(MET1, "VDD", left + 1.0, rail.y)

    # FB UP TO THE FIRST SEGMENT
    fb_x, fb_y = field["fb"]
    sheet.via2(fb_x, channel.y["FB"])
    sheet.m3(fb_x, channel.y["FB"], fb_y)
    channel.reach("FB", fb_x)

    channel.close()
    for net in PORTS + ["pass_drain"]:
        low, high = channel.span[net]
        sheet.label(MET2, net, (low + high) / 2, channel.y[net])
    clashes = crossings(channel.stubs)
    if clashes:
        raise ValueError(f"fc_iref channel stubs touch: {clashes}")
