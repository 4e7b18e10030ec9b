import re
from pathlib import Path

from layout.sheet import Channel, Sheet, crossings
from layout.layers import (DIFF, LI, LICON, LVTN, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, POLY_RES, PSDM,
                           RPM)

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "fc_cbias.spice"

# PGC ARRAY
# Units in pairs that share a VDD source, each pair its own diffusion with a
# drain at either end, so neighbours in a row can be a diode and a mirror unit.
COLUMNS = 8             # unit columns inside the dummy columns
END = 0.45              # drain and shared source length
PAIR_GAP = 0.4          # diffusion break between pairs
ROW_PITCH = 1.5
DUMMY_GAP = 1.0         # unit row to dummy row, room for the PGC gate contacts
PGC_TRACK = 0.25        # diode drains, from the bottom of a row
NG_TRACK = 0.75         # mirror drains
BUS_SPACE = 1.2         # array edge to the PGC and NG buses
CONTACT = 0.35          # gate contact row to the diffusion, clear of the p+ implant rule

# CORE
# The NMOS pair in one gate column, n2 / n1 / n1 / n2 from the bottom, left of
# it the res_high_po string as straight segments with a dummy at each side.
CORE_SPACE = 0.5        # between the pair's diffusions
N1_END = 1.2            # n1 source and drain, longer than n2's so the contacts clear n2's straps
N2_END = 0.6
STRIP_PITCH = 2.0
HEAD = 2.08             # contact head of a res_high_po segment
RES_X0 = 1.5
PAIR_SPACE = 2.6        # last head to the pair's NS strap

# CHANNEL
TRACKS = ["PGC", "NG", "EN", "enb", "supply", "SENSE"]
TRACK_PITCH = 0.7
SHORT_GAP = 0.9         # source/drain length of the start-up and enable devices
DEVICE_SPACE = 1.5
NMOS_ROW = [  # gates, sources and drains; every device is w=0.42
    ["XMenn", "XMngoff"],
    ["XMsoff", "XMsdet", "XMsinj"],
]
PMOS_ROW = [["XMenp"], ["XMpgoff"], ["XMsen", "XMsup"]]
NMOS_X0 = 36.0
PMOS_X0 = 2.0


# SCHEMATIC

def schematic_devices():
    """Every MOSFET and resistor line of the cell: name to nets, model and sizes."""
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] != "X":
            continue
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
        nets = [word for word in words[1:] if not word.startswith("sky130") and "=" not in word]
        model = next(word for word in words if word.startswith("sky130"))
        devices[words[0]] = {"nets": nets, "model": model, "w": float(sizes["w"]), "l": float(sizes["l"])}
    return devices


def draw(layout):
    cell = layout.create_cell("fc_cbias")
    sheet = Sheet(layout, cell)
    devices = schematic_devices()
    core = core_block(sheet, devices)
    channel = device_rows(sheet, devices, core)
    array = pgc_array(sheet, devices, channel["array_bottom"])

    ring = array["ring"]
    sheet.box(NWELL, ring[0] - 0.2, channel["pmos_y"] - 0.6, ring[2] + 0.2, ring[3] + 0.2)

    # RISERS
    # met3 from each block down or up to its channel track
    tracks = channel["tracks"]
    for net, x, y in core["risers"] + array["risers"]:
        sheet.via2(x, tracks.y[net])
        sheet.m3(x, min(y, tracks.y[net]), max(y, tracks.y[net]))
        tracks.reach(net, x)
    tracks.close()

    # LABELS
    for net in ("EN", "PGC", "NG"):
        low, high = tracks.span[net]
        sheet.label(MET2, net, (low + high) / 2, tracks.y[net])
    sheet.label(MET1, "VSS", core["rail_x"], core["rail_y"])
    sheet.label(MET1, "VDD", array["rail_x"], array["rail_y"])
    clashes = crossings(tracks.stubs)
    if clashes:
        raise ValueError(f"fc_cbias channel stubs touch: {clashes}")
    return cell


# CORE BLOCK

def resistor_strip(sheet, x, y, length):
    """res_high_po, w=1, along x; returns the head centres."""
    right = x + length + 2 * HEAD
    sheet.box(POLY, x, y, right, y + 1.0)
    sheet.box(POLY_RES, x + HEAD, y, right - HEAD, y + 1.0)
    sheet.box(NPC, x - 0.095, y - 0.095, right + 0.095, y + 1.095)
    for start in (x + 0.08, right - HEAD):
        for bottom in (y + 0.08, y + 0.73):
            sheet.box(LICON, start, bottom, start + 2.0, bottom + 0.19)
        sheet.box(LI, start - 0.08, y, start + 2.08, y + 1.0)
    return x + HEAD / 2, right - HEAD / 2


def core_block(sheet, devices):
    segments = [name for name in devices if devices[name]["model"].endswith("res_high_po")]
    length = devices[segments[0]]["l"]
    if any(devices[name]["l"] != length or devices[name]["w"] != 1.0 for name in segments):
        raise ValueError("fc_cbias layout wants equal w=1 res_high_po segments")
    count = len(segments)
    if count % 2 == 0:
        raise ValueError("fc_cbias layout wants an odd segment count, so NS and VSS sit at opposite ends")
    strips = count + 2
    ring_bottom = 0.0
    strip_y0 = ring_bottom + 1.6
    strip_x1 = RES_X0 + length + 2 * HEAD

    # SEGMENTS
    # Strip 1 starts at NS on the right, next to the pair; the chain ends on
    # the left, where the last segment meets the ring.
    ends = []
    for index in range(strips):
        ends.append(resistor_strip(sheet, RES_X0, strip_y0 + index * STRIP_PITCH, length))
    top_strip = strip_y0 + (strips - 1) * STRIP_PITCH
    sheet.box(RPM, RES_X0 - 0.2, strip_y0 - 0.46, strip_x1 + 0.2, top_strip + 1.46)
    sheet.box(PSDM, RES_X0 - 0.2, strip_y0 - 0.46, strip_x1 + 0.2, top_strip + 1.46)

    def jumper(x, first):
        low = strip_y0 + first * STRIP_PITCH
        sheet.box(LI, x - 0.5, low, x + 0.5, low + STRIP_PITCH + 1.0)

    west, east = ends[0]
    for index in range(1, count):
        jumper(west if index % 2 == 1 else east, index)

    # PAIR
    n1, n2 = devices["XMn1a"], devices["XMn2a"]
    l = n1["l"]
    px = strip_x1 + PAIR_SPACE
    stack = [("n2", n2["w"]), ("n1", n1["w"]), ("n1", n1["w"]), ("n2", n2["w"])]
    height = sum(w for _, w in stack) + CORE_SPACE * (len(stack) - 1)
    py = strip_y0 + STRIP_PITCH + 0.5 - n2["w"] / 2
    top = py + height
    sheet.box(POLY, px, py - 0.2, px + l, top + 0.6)
    y = py
    places = []
    for kind, w in stack:
        end = N1_END if kind == "n1" else N2_END
        sheet.box(DIFF, px - end, y, px + l + end, y + w)
        places.append((kind, y, w))
        y += w + CORE_SPACE
    sheet.box(NSDM, px - N1_END - 0.125, py - 0.125, px + l + N1_END + 0.125, top + 0.125)

    # Gate head above the stack
    head = top + 0.3
    gate = sheet.poly_contact(px + l / 2 - 1.0, px + l / 2 + 1.0, head)
    sheet.mcon(gate, head)
    ng_x = px + l + N1_END - 0.2
    pgc_x = px + l + N2_END / 2
    ns_x = px - N2_END / 2
    vss_x = px - N1_END + 0.2
    sheet.horizontal(MET1, head, gate - 0.145, ng_x + 0.145, 0.29)
    sheet.via1(ng_x, head)

    # Contacts and straps
    spans = {"NS": [], "PGC": [], "NG": [], "VSS": []}
    for kind, y0, w in places:
        left, right = (vss_x, ng_x) if kind == "n1" else (ns_x, pgc_x)
        for x, net in ((left, "VSS" if kind == "n1" else "NS"), (right, "NG" if kind == "n1" else "PGC")):
            low, high = sheet.diffusion_contact(x, y0, w)
            spans[net] += [low, high]
    sheet.m1(ns_x, min(spans["NS"]), max(spans["NS"]))
    sheet.m1(pgc_x, min(spans["PGC"]), max(spans["PGC"]))
    sheet.m1(vss_x, min(spans["VSS"]), max(spans["VSS"]))
    low = min(spans["NG"])
    sheet.m1(ng_x, low, max(spans["NG"]))
    sheet.via1(ng_x, low)
    sheet.vertical(MET2, ng_x, low, head, 0.3)
    sheet.via2(ng_x, head)
    pgc_top = max(spans["PGC"])
    sheet.via1(pgc_x, pgc_top)
    sheet.via2(pgc_x, pgc_top)

    # NS from strip 1's east head to the pair
    ns_y = strip_y0 + STRIP_PITCH + 0.5
    sheet.mcon(east, ns_y)
    sheet.horizontal(MET1, ns_y, east, ns_x, 0.29)

    # RING
    ring_right = px + l + N1_END + 1.2
    ring_top = max(top_strip + 1.0 + 1.2, head + 1.0) + 0.41
    ring_left = RES_X0 - 1.5
    sheet.ring(ring_left, ring_bottom, ring_right, ring_top, "p")
    rail_y = ring_top - 0.205
    for y in (rail_y, ring_bottom + 0.205):
        sheet.horizontal(MET1, y, ring_left, ring_right, 0.29)
        for k in range(int((ring_right - ring_left - 0.6) // 1.5) + 1):
            sheet.mcon(ring_left + 0.3 + k * 1.5, y)
    sheet.m1(vss_x, max(spans["VSS"]), rail_y)

    # Dummy strips and the chain's VSS end in li to the ring
    bottom_strip = strip_y0
    for x in (west, east):
        sheet.box(LI, x - 0.5, ring_bottom + 0.2, x + 0.5, bottom_strip + 1.0)
        sheet.box(LI, x - 0.5, top_strip, x + 0.5, ring_top - 0.2)
    last = strip_y0 + count * STRIP_PITCH
    sheet.box(LI, ring_left + 0.2, last, west + 0.5, last + 1.0)

    return {"risers": [("PGC", pgc_x, max(spans["PGC"])), ("NG", ng_x, head)],
            "rail_y": rail_y, "rail_top": ring_top, "rail_x": ring_left + 1.0,
            "left": ring_left, "right": ring_right}


# START-UP AND ENABLE ROWS

def strip(sheet, channel, x0, y0, w, lengths, gates, sds, kind, face, rail):
    """One diffusion with gates of their own lengths; returns its right edge."""
    up = face == "up"
    head = y0 + w + 0.32 if up else y0 - 0.32
    width = sum(lengths) + (len(lengths) + 1) * SHORT_GAP
    sheet.box(DIFF, x0, y0, x0 + width, y0 + w)
    implant = PSDM if kind == "p" else NSDM
    sheet.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    below, above = (0.15, 0.5) if up else (0.5, 0.15)
    x = x0 + SHORT_GAP
    centres = [x0 + SHORT_GAP / 2]
    for l, net in zip(lengths, gates):
        sheet.box(POLY, x, y0 - below, x + l, y0 + w + above)
        centre = x + l / 2
        if l < 0.27:
            sheet.box(POLY, centre - 0.135, head - 0.165, centre + 0.135, head + 0.165)
        half = max(0.0, min(l / 2 - 0.165, 3.0))
        sheet.poly_contact(centre - half, centre + half, head)
        sheet.mcon(centre, head)
        channel.drop(net, centre, head)
        x += l + SHORT_GAP
        centres.append(x - SHORT_GAP / 2)
    for x, net in zip(centres, sds):
        low, high = sheet.diffusion_contact(x, y0, w)
        if net == rail[0]:
            sheet.m1(x, min(low, rail[1]), max(high, rail[1]))
        else:
            channel.drop(net, x, high if up else low)
    return x0 + width


def order(devices, names):
    """The device chain with its first terminal chosen so neighbours share one."""
    first = devices[names[0]]["nets"]
    for start in (first[0], first[2]):
        sds, ok = [start], True
        for name in names:
            drain, _, source, _ = devices[name]["nets"]
            if sds[-1] == drain:
                sds.append(source)
            elif sds[-1] == source:
                sds.append(drain)
            else:
                ok = False
                break
        if ok:
            gates = [devices[name]["nets"][1] for name in names]
            return gates, [devices[name]["l"] for name in names], sds
    raise ValueError(f"{names} do not chain")


def device_rows(sheet, devices, core):
    rail_y = core["rail_y"]
    nmos_y = core["rail_top"] + 0.8
    track_top = nmos_y + 0.42 + 0.32 + 1.0 + (len(TRACKS) - 1) * TRACK_PITCH
    tracks = Channel(sheet, TRACKS, track_top, TRACK_PITCH)

    # NMOS ROW
    x = NMOS_X0
    for names in NMOS_ROW:
        gates, lengths, sds = order(devices, names)
        w = devices[names[0]]["w"]
        x = strip(sheet, tracks, x, nmos_y, w, lengths, gates, sds, "n", "up", ("VSS", rail_y)) + DEVICE_SPACE

    # PMOS ROW
    tallest = max(devices[name]["w"] for names in PMOS_ROW for name in names)
    pmos_y = track_top + 1.0
    rail = pmos_y + tallest + 1.0 + 0.205
    x = PMOS_X0
    for names in PMOS_ROW:
        gates, lengths, sds = order(devices, names)
        w = devices[names[0]]["w"]
        x = strip(sheet, tracks, x, pmos_y, w, lengths, gates, sds, "p", "down", ("VDD", rail)) + DEVICE_SPACE
    return {"tracks": tracks, "array_bottom": rail - 0.205, "pmos_y": pmos_y}


# PGC ARRAY

def pgc_array(sheet, devices, ring_bottom):
    diodes = [name for name in devices if name.startswith("XMdiode")]
    mirrors = [name for name in devices if name.startswith("XMmirror")]
    unit = devices[diodes[0]]
    w, l = unit["w"], unit["l"]
    if len(diodes) != len(mirrors) or (2 * len(diodes)) % COLUMNS:
        raise ValueError("fc_cbias array wants equal diode and mirror counts that fill its columns")
    rows = 2 * len(diodes) // COLUMNS
    pair = 2 * END + 2 * l + END
    pitch = pair + PAIR_GAP
    pairs = (COLUMNS + 2) // 2

    # ROW AND COLUMN PLACES
    # Rows -1 and rows are dummies, as are columns -1 and COLUMNS.
    ring_inner = ring_bottom + 0.41
    dummy_low = ring_inner + 0.9
    y0 = dummy_low + w + DUMMY_GAP
    x0 = 0.0

    def row_y(row):
        if row < 0:
            return dummy_low
        if row >= rows:
            return y0 + (rows - 1) * ROW_PITCH + w + DUMMY_GAP
        return y0 + row * ROW_PITCH

    def column(c):
        """Gate left edge, drain centre and source centre of column c (-1 to COLUMNS)."""
        p, side = divmod(c + 1, 2)
        left = x0 + p * pitch
        if side == 0:
            return left + END, left + END / 2, left + END + l + END / 2
        return left + 2 * END + l, left + pair - END / 2, left + END + l + END / 2

    every = range(-1, COLUMNS + 1)
    right = x0 + pairs * pitch - PAIR_GAP
    bottom, top = row_y(-1), row_y(rows) + w
    kind = {}
    for row in range(rows):
        for c in range(COLUMNS):
            kind[c, row] = "diode" if (c + row) % 2 == 0 else "mirror"

    # DIFFUSIONS, IMPLANTS
    for row in range(-1, rows + 1):
        y = row_y(row)
        for p in range(pairs):
            sheet.box(DIFF, x0 + p * pitch, y, x0 + p * pitch + pair, y + w)
    sheet.box(PSDM, x0 - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    sheet.box(LVTN, x0 - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    # GATES
    # PGC columns stop short of the dummy rows; the dummies' poly reaches the
    # VDD contact rows outside the array.
    gate_low, gate_high = y0 - 0.55, row_y(rows - 1) + w + 0.55
    contact_low, contact_high = bottom - CONTACT, top + CONTACT
    for c in every:
        gate, _, _ = column(c)
        if c in (-1, COLUMNS):
            sheet.box(POLY, gate, contact_low - 0.2, gate + l, contact_high + 0.2)
        else:
            sheet.box(POLY, gate, gate_low, gate + l, gate_high)
            sheet.box(POLY, gate, contact_low - 0.2, gate + l, bottom + w + 0.2)
            sheet.box(POLY, gate, row_y(rows) - 0.2, gate + l, contact_high + 0.2)
        for y in (contact_low, contact_high):
            sheet.cuts(LICON, gate + 0.3, y - 0.085, gate + l - 0.3, y + 0.085, 0.17, 0.5)
    for y in (contact_low, contact_high):
        sheet.box(NPC, x0, y - 0.185, right, y + 0.185)

    # PGC gate contacts between the unit rows and the dummy rows
    bus_left, bus_right = x0 - BUS_SPACE, right + BUS_SPACE
    gate_lines = (y0 - CONTACT, row_y(rows - 1) + w + CONTACT)
    last_gate = column(COLUMNS - 1)[0] + l / 2
    for y in gate_lines:
        for c in range(COLUMNS):
            gate, _, _ = column(c)
            centre = sheet.poly_contact(gate + l / 2 - 0.5, gate + l / 2 + 0.5, y)
            sheet.mcon(centre, y)
        sheet.horizontal(MET1, y, bus_left, last_gate + 0.145, 0.29)
        sheet.via1(bus_left, y)

    # VDD ROWS
    # Outside the array every source, dummy drain and dummy gate meets the ring in li.
    ring = (x0 - 2.0 - 0.41, ring_bottom, right + 2.0 + 0.41, top + 0.9 + 0.41)
    sheet.box(LI, ring[0] + 0.2, ring_bottom + 0.2, ring[2] - 0.2, contact_low + 0.165)
    sheet.box(LI, ring[0] + 0.2, contact_high - 0.165, ring[2] - 0.2, ring[3] - 0.2)

    # SOURCES AND DUMMY COLUMNS
    for p in range(pairs):
        source = x0 + p * pitch + END + l + END / 2
        strips = [source]
        if p == 0:
            strips.append(x0 + END / 2)
        if p == pairs - 1:
            strips.append(x0 + p * pitch + pair - END / 2)
        for x in strips:
            sheet.box(LI, x - 0.085, contact_low, x + 0.085, contact_high)
            for row in range(-1, rows + 1):
                y = row_y(row)
                sheet.cuts(LICON, x - 0.085, y + 0.08, x + 0.085, y + w - 0.08, 0.17, 0.33)

    # DRAINS
    # Diode drains on a met1 track low in each row, mirror drains on a met3
    # track high in it. NG in met1 over the PGC gates coupled 138 fF into PGC and
    # slowed the start-up by a quarter.
    for row in range(-1, rows + 1):
        y = row_y(row)
        nets = {"PGC": [], "NG": []}
        for c in range(COLUMNS):
            _, drain, _ = column(c)
            sheet.cuts(LICON, drain - 0.085, y + 0.08, drain + 0.085, y + w - 0.08, 0.17, 0.33)
            if row in (-1, rows):
                low, high = (contact_low, y + w - 0.08) if row < 0 else (y + 0.08, contact_high)
                sheet.box(LI, drain - 0.085, low, drain + 0.085, high)
                continue
            sheet.box(LI, drain - 0.085, y + 0.08, drain + 0.085, y + w - 0.08)
            net, level = ("PGC", PGC_TRACK) if kind[c, row] == "diode" else ("NG", NG_TRACK)
            sheet.mcon(drain, y + level)
            if net == "NG":
                sheet.via1(drain, y + level)
                sheet.via2(drain, y + level)
            nets[net].append(drain)
        if row in (-1, rows):
            continue
        sheet.horizontal(MET1, y + PGC_TRACK, bus_left, max(nets["PGC"]) + 0.145, 0.26)
        sheet.horizontal(MET3, y + NG_TRACK, min(nets["NG"]) - 0.165, bus_right, 0.3)
        sheet.via1(bus_left, y + PGC_TRACK)
    sheet.vertical(MET2, bus_left, gate_lines[0] - 0.16, gate_lines[1] + 0.16, 0.3)
    sheet.vertical(MET3, bus_right, y0 + NG_TRACK - 0.165, row_y(rows - 1) + NG_TRACK + 0.15, 0.3)
    sheet.via2(bus_left, gate_lines[0])

    # RING AND WELL
    sheet.ring(*ring, "n")
    rail_y = ring_bottom + 0.205
    for y in (rail_y, ring[3] - 0.205):
        sheet.horizontal(MET1, y, ring[0], ring[2], 0.29)
        for k in range(int((ring[2] - ring[0] - 0.6) // 1.5) + 1):
            sheet.mcon(ring[0] + 0.3 + k * 1.5, y)
    return {"risers": [("PGC", bus_left, gate_lines[0]), ("NG", bus_right, y0 + NG_TRACK)],
            "rail_y": rail_y, "rail_x": ring[0] + 1.0, "ring": ring}
