import math

from layout.sheet import Sheet
from layout.layers import DIFF, LI, LICON, LVTN, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM
from scripts.gen_trim import DIODE_UNITS, SWITCH_L, SWITCH_W, UNIT_L, UNIT_W, group_units

# ARRAY
COLUMNS = 9             # unit columns between the dummy columns
PITCH_X = 10.3          # one unit and an n-tap column
PITCH_Y = 3.4           # one unit row and the gate contacts between rows
SOURCE = 0.4            # source length left of the gate
DRAIN = 0.8             # drain length right of the gate
MARGIN = 0.7            # array content to the tap ring

# UNIT TILE
# Offsets from the unit's lower left corner
GATE_X = SOURCE
DRAIN_X = SOURCE + UNIT_L
DIFF_RIGHT = DRAIN_X + DRAIN
GATE_Y = UNIT_W + 0.35   # PG contact above the unit
PG_X = 1.0              # PG contact on the gate, and the column's PG line
VDD_X = SOURCE / 2      # sources, and the column's VDD line
POLY_TOP = UNIT_W + 0.6
POLY_BOTTOM = -0.2

# TRACKS
# Every column carries one met3 track for the summing node of each group it
# holds, and a met1 stub from each unit's drain meets it.
TRACK_X0 = 1.7
TRACK_PITCH = 0.65
TRACK_ROOM = 10         # tracks that fit left of the drain

# CHANNEL
# Buses run in met2 above the array, with the logic's PMOS row over them and its
# NMOS row under them. Array tracks reach them in met3, logic terminals in met1.
BITS = 6
BUS_PITCH = 0.55
SUMS = [f"dg_{name}" for name in group_units()]
LEVELS = (["VSS", "IOUT", "PG"] + SUMS + ["ENB"] + [f"{kind}{bit}b" for bit in range(BITS) for kind in "sx"]
          + ["EN", "TRIM", "t", "VDD"])
LOGIC_X = -9.0
LOGIC_GAP = 0.8         # source/drain length of the logic devices
BIT_PITCH = 14.0

# GROUP SWITCHES
# One steering and one dump switch a group, right of the logic in the PMOS row.
# Both share the group's drain contacts, so a group is one diffusion of
# fingers in the order IOUT, steer, sum, dump, VSS, dump, sum, steer, IOUT.
FINGER_UNITS = 18       # most units a finger carries, 7.56 um
SWITCH_GAP = 0.55       # source/drain length, room for a gate line beside each contact
SWITCH_SPACE = 1.0      # diffusion to diffusion, clear of the lvtn spacing


# PLACEMENT

def placement():
    """Group of every array position, from the generator's unit counts.

    Every group is placed point-symmetric about the array's centre where its
    count allows. Bit groups with fewer units than there are columns are kept
    in one column pair each, nearest the centre, so each column needs gate
    tracks for few groups; the larger groups are dealt in turn over the rest.
    """
    counts = {"d": DIODE_UNITS, **group_units()}
    total = sum(counts.values())
    rows = math.ceil(total / COLUMNS)
    rows += 1 - rows % 2
    columns = COLUMNS

    def mirror(cell):
        return (columns - 1 - cell[0], rows - 1 - cell[1])

    # FILL
    # Spare positions are dummies at the column ends, so a gate column of PG
    # is never broken in its middle.
    order = []
    for k in range(columns):
        order += [(k, rows - 1), (columns - 1 - k, 0)]
    for k in range(columns):
        order += [(k, rows - 2), (columns - 1 - k, 1)]
    fill = order[:columns * rows - total]
    free = {(c, r) for c in range(columns) for r in range(rows)} - set(fill)

    orbits, singles = [], []
    for cell in sorted(free, key=lambda cell: (cell[1], cell[0])):
        other = mirror(cell)
        if other == cell or other not in free:
            singles.append(cell)
        elif (cell[1], cell[0]) < (other[1], other[0]):
            orbits.append((cell, other))
    placed = {cell: "fill" for cell in fill}

    # SMALL GROUPS
    middle = columns // 2
    slots = [{middle}] + [{middle - k, middle + k} for k in range(1, middle + 1)]
    small = sorted((name for name, count in counts.items() if name[0] == "b" and count < columns),
                   key=lambda name: counts[name])
    for index, name in enumerate(small):
        slot = slots[index % len(slots)]
        own = [orbit for orbit in orbits if orbit[0][0] in slot]
        pairs, odd = divmod(counts[name], 2)
        if odd:
            centre = [cell for cell in singles if cell[0] in slot]
            if centre:
                singles.remove(centre[0])
                placed[centre[0]] = name
            else:
                if not own:
                    own = list(orbits)
                orbit = own.pop(len(own) // 2)
                orbits.remove(orbit)
                placed[orbit[0]] = name
                singles.append(orbit[1])
        if len(own) < pairs:
            own = own + [orbit for orbit in orbits if orbit not in own]
        own.sort(key=lambda orbit: orbit[0][1])
        chosen = [own[round((k + 0.5) * len(own) / pairs - 0.5)] for k in range(pairs)]
        for orbit in chosen:
            orbits.remove(orbit)
            for cell in orbit:
                placed[cell] = name

    # LARGE GROUPS
    large = [name for name in counts if name not in small]
    odd = [name for name in large if counts[name] % 2]
    while len(singles) < len(odd):
        singles += list(orbits.pop())
    while len(singles) > len(odd) + 1:
        orbits.append((singles.pop(), singles.pop()))
    if len(singles) > len(odd):
        raise ValueError("unit counts leave an odd position")
    for name, cell in zip(odd, singles):
        placed[cell] = name
    need = {name: counts[name] // 2 for name in large}
    given = {name: 0 for name in large}
    for step, orbit in enumerate(orbits):
        name = max(large, key=lambda name: (need[name] * (step + 1) / len(orbits) - given[name], need[name]))
        given[name] += 1
        for cell in orbit:
            placed[cell] = name
    if given != need:
        raise ValueError(f"placement dealt {given}, wanted {need}")
    return columns, rows, placed


# DRAWING

def draw(layout):
    cell = layout.create_cell("fc_trim")
    sheet = Sheet(layout, cell)
    columns, rows, placed = placement()
    top = array(sheet, columns, rows, placed)
    channel(sheet, columns, rows, placed, top)
    return cell


def tile_origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def tracks_of(placed, column, rows):
    """Track slot of the summing node of each group in the column."""
    names = {placed[column, row] for row in range(rows)}
    nets = [f"dg_{name}" for name in group_units() if name in names]
    if len(nets) > TRACK_ROOM:
        raise ValueError(f"column {column} needs {len(nets)} tracks")
    return {net: TRACK_X0 + index * TRACK_PITCH for index, net in enumerate(nets)}


def gate_nets(name):
    if name == "f":
        return "ENB", "VDD"
    bit = name[1:]
    return f"s{bit}b", f"x{bit}b"


def switch_fingers(units):
    """Fewest fingers of equal width that carry the group's units."""
    return next(count for count in range(1, units + 1) if units % count == 0 and units // count <= FINGER_UNITS)


def array(sheet, columns, rows, placed):
    """Units, dummies and the column tracks; returns the ring's top edge."""
    grid = {}
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            inside = 0 <= column < columns and 0 <= row < rows
            name = placed[column, row] if inside else "fill"
            grid[column, row] = "dummy" if name == "fill" else name

    left, _ = tile_origin(-1, -1)
    right = tile_origin(columns, 0)[0] + DIFF_RIGHT
    bottom = tile_origin(0, -1)[1] + POLY_BOTTOM
    ceiling = tile_origin(0, rows)[1] + POLY_TOP
    ring = (left - MARGIN - 0.41, bottom - MARGIN - 0.41, right + MARGIN + 0.41, ceiling + MARGIN + 0.41)

    for (column, row), name in grid.items():
        x, y = tile_origin(column, row)
        unit(sheet, x, y, name)

    # GATE COLUMNS
    # One poly column per run of PG units, one per run of dummies
    for column in range(-1, columns + 1):
        x, _ = tile_origin(column, 0)
        runs = []
        for row in range(-1, rows + 1):
            kind = grid[column, row] == "dummy"
            if runs and runs[-1][0] == kind and runs[-1][2] == row - 1:
                runs[-1][2] = row
            else:
                runs.append([kind, row, row])
        for _, first, last in runs:
            sheet.box(POLY, x + GATE_X, first * PITCH_Y + POLY_BOTTOM, x + DRAIN_X, last * PITCH_Y + POLY_TOP)

    # IMPLANTS, TAPS AND WELL
    # An n-tap column left of every unit column keeps each device within
    # latch-up reach of a tap, and no gate crosses it.
    low, high = tile_origin(0, -1)[1] - 0.3, tile_origin(0, rows)[1] + UNIT_W + 0.3
    for column in range(-1, columns + 1):
        x, _ = tile_origin(column, 0)
        sheet.box(PSDM, x - 0.15, low, x + DIFF_RIGHT + 0.15, high)
        sheet.box(LVTN, x - 0.15, low, x + DIFF_RIGHT + 0.23, high)
        if column >= 0:
            sheet.tap(x - 0.71, ring[1] + 0.41, x - 0.3, ring[3] - 0.41, "n")
    sheet.ring(*ring, "n")
    sheet.box(NWELL, ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)

    # VDD AND PG LINES
    strap = ring[3] - 0.205
    sheet.horizontal(MET1, strap, ring[0], ring[2], 0.29)
    for x in range(int(ring[0]) + 1, int(ring[2]), 3):
        sheet.mcon(x + 0.5, strap)
    for column in range(-1, columns + 1):
        x, _ = tile_origin(column, 0)
        sheet.vertical(MET2, x + VDD_X, -PITCH_Y + 0.35, strap + 0.16, 0.3)
        sheet.via1(x + VDD_X, strap)
        units = [row for row in range(rows) if grid[column, row] != "dummy"]
        if units:
            sheet.vertical(MET2, x + PG_X, units[0] * PITCH_Y + UNIT_W / 2 - 0.16, strap + 0.6, 0.2)

    # SUMMING TRACKS
    drain = DRAIN_X + DRAIN / 2
    for column in range(columns):
        x, _ = tile_origin(column, 0)
        slots = tracks_of(placed, column, rows)
        lowest = {}
        for row in range(rows):
            name = grid[column, row]
            if name in ("d", "dummy"):
                continue
            net = f"dg_{name}"
            target, y = x + slots[net], row * PITCH_Y + UNIT_W / 2
            sheet.horizontal(MET1, y, target, x + drain, 0.17)
            sheet.via1(target, y)
            sheet.via2(target, y)
            lowest.setdefault(net, y)
        for net, low in lowest.items():
            sheet.vertical(MET3, x + slots[net], low - 0.165, strap + 1.0, 0.3)
    return ring[3], strap


def unit(sheet, x, y, name):
    """One unit tile: the w x l device and its drain contact."""
    sheet.box(DIFF, x, y, x + DIFF_RIGHT, y + UNIT_W)

    # SOURCE
    sheet.cuts(LICON, x + VDD_X - 0.085, y + 0.08, x + VDD_X + 0.085, y + UNIT_W - 0.08, 0.17, 0.17)
    sheet.box(LI, x + VDD_X - 0.085, y + 0.08, x + VDD_X + 0.085, y + UNIT_W - 0.08)
    sheet.mcon(x + VDD_X, y + UNIT_W / 2)
    sheet.via1(x + VDD_X, y + UNIT_W / 2)

    # GATE CONTACT
    sheet.poly_contact(x + PG_X - 0.085, x + PG_X + 0.085, y + GATE_Y)
    drain = x + (DRAIN_X + DIFF_RIGHT) / 2
    sheet.cuts(LICON, drain - 0.085, y + 0.08, drain + 0.085, y + UNIT_W - 0.08, 0.17, 0.17)
    if name == "dummy":
        # Gate, drain and source tied to VDD in li
        sheet.box(LI, drain - 0.085, y + 0.08, drain + 0.085, y + GATE_Y + 0.1)
        sheet.box(LI, x + VDD_X - 0.085, y + 0.08, x + VDD_X + 0.085, y + GATE_Y + 0.1)
        sheet.box(LI, x + VDD_X - 0.085, y + GATE_Y - 0.1, drain + 0.085, y + GATE_Y + 0.1)
        return
    sheet.mcon(x + PG_X, y + GATE_Y)
    sheet.via1(x + PG_X, y + GATE_Y)
    sheet.box(LI, drain - 0.085, y + 0.08, drain + 0.085, y + UNIT_W - 0.08)
    sheet.mcon(drain, y + UNIT_W / 2)
    if name == "d":
        sheet.horizontal(MET1, y + UNIT_W / 2, x + PG_X, drain, 0.17)
        sheet.via1(x + PG_X, y + UNIT_W / 2)


def logic_devices():
    """Switch gate logic, one block a bit: (x0, row, w, gates, nodes) for each diffusion."""
    devices = []
    for bit in range(BITS):
        x = LOGIC_X + bit * BIT_PITCH
        trim, t, s, d = f"TRIM{bit}", f"t{bit}b", f"s{bit}b", f"x{bit}b"
        devices += [(x, "p", 0.84, [trim, trim, "EN", t, "EN"], [t, "VDD", s, "VDD", d, "VDD"]),
                    (x + 6.1, "n", 0.42, [trim], [t, "VSS"]),
                    (x + 8.35, "n", 0.84, [t, "EN", "EN", trim], [d, None, "VSS", None, s])]
    x = LOGIC_X + BITS * BIT_PITCH
    devices += [(x, "p", 0.84, ["EN"], ["ENB", "VDD"]),
                (x + 2.3, "n", 0.42, ["EN"], ["ENB", "VSS"])]
    return devices


def switch_devices(x0):
    """Group switches from x0 rightwards: (x0, w, gates, nodes) for each diffusion."""
    devices = []
    for name, units in group_units().items():
        count = switch_fingers(units)
        steer, dump = gate_nets(name)
        gates, nodes = [], ["IOUT"]
        for finger in range(count):
            if finger % 2:
                gates += [dump, steer]
                nodes += [f"dg_{name}", "IOUT"]
            else:
                gates += [steer, dump]
                nodes += [f"dg_{name}", "VSS"]
        devices.append((x0, units // count * SWITCH_W, gates, nodes))
        x0 += len(gates) * (SWITCH_L + SWITCH_GAP) + SWITCH_GAP + SWITCH_SPACE
    return devices


def level_of(net):
    if net.startswith("TRIM"):
        return LEVELS.index("TRIM")
    if net.startswith("t"):
        return LEVELS.index("t")
    return LEVELS.index(net)


def channel(sheet, columns, rows, placed, limits):
    """Bus channel above the array, with the switch gate logic on both sides of it
    and the group switches in the PMOS row right of the logic."""
    ring_top, strap = limits
    logic_left = LOGIC_X - 2.0
    logic_right = max(x0 + len(gates) * (0.15 + LOGIC_GAP) + LOGIC_GAP for x0, _, _, gates, _ in logic_devices())
    switches = switch_devices(logic_right + 2.0)
    last_x, _, last_gates, _ = switches[-1]
    right = last_x + len(last_gates) * (SWITCH_L + SWITCH_GAP) + SWITCH_GAP

    tap_bottom = ring_top + 0.5
    n_y = tap_bottom + 0.81
    bus0 = n_y + 0.84 + 0.32 + 0.55
    bus = {net: bus0 + index * BUS_PITCH for index, net in enumerate(LEVELS)}
    p_y = bus["VDD"] + 1.0
    tap_top = p_y + max([0.84] + [w for _, w, _, _ in switches]) + 0.4
    reach = {net: [] for net in LEVELS}
    local = {}

    def gate(x, head, net):
        track = bus[LEVELS[level_of(net)]]
        sheet.box(POLY, x - 0.135, head - 0.165, x + 0.135, head + 0.165)
        sheet.poly_contact(x - 0.085, x + 0.085, head)
        sheet.mcon(x, head)
        sheet.m1(x, min(head, track), max(head, track))
        sheet.via1(x, track)
        local.setdefault(net, []).append(x)

    # LOGIC
    for x0, kind, w, gates, nodes in logic_devices():
        y = p_y if kind == "p" else n_y
        head = y - 0.32 if kind == "p" else y + w + 0.32
        drains, centres = sheet.fingers(x0, y, w, 0.15, len(gates), LOGIC_GAP, kind,
                                        below=0.5 if kind == "p" else 0.15, above=0.15 if kind == "p" else 0.5)
        for x, net in zip(centres, gates):
            gate(x, head, net)
        for x, net in zip(drains, nodes):
            if net is None:
                continue
            low, high = sheet.diffusion_contact(x, y, w)
            if net in ("VDD", "VSS"):
                rail = tap_top + 0.205 if net == "VDD" else tap_bottom + 0.205
                sheet.m1(x, min(low, rail), max(high, rail))
                sheet.mcon(x, rail)
                continue
            track = bus[LEVELS[level_of(net)]]
            sheet.m1(x, min(low, track), max(high, track))
            sheet.via1(x, track)
            local.setdefault(net, []).append(x)

    # GROUP SWITCHES
    # VSS is taken from the bus, because the p-tap rail ends with the logic.
    for x0, w, gates, nodes in switches:
        drains, centres = sheet.fingers(x0, p_y, w, SWITCH_L, len(gates), SWITCH_GAP, "p", lvt=True, below=0.5)
        for x, net in zip(centres, gates):
            gate(x, p_y - 0.32, net)
        for x, net in zip(drains, nodes):
            low, high = sheet.diffusion_contact(x, p_y, w)
            sheet.m1(x, min(low, bus[net]), max(high, bus[net]))
            sheet.via1(x, bus[net])
            local.setdefault(net, []).append(x)

    # Neighbours closer than the implant spacing share one implant.
    sheet.box(NSDM, LOGIC_X - 0.125, n_y - 0.125, logic_right + 0.125, n_y + 0.84 + 0.125)
    sheet.box(PSDM, LOGIC_X - 0.125, p_y - 0.125, logic_right + 0.125, p_y + 0.84 + 0.125)

    # RAILS
    sheet.tap(logic_left, tap_bottom, logic_right, tap_bottom + 0.41, "p")
    sheet.tap(logic_left, tap_top, right, tap_top + 0.41, "n")
    sheet.box(NWELL, logic_left - 0.2, p_y - 0.3, right + 0.4, tap_top + 0.61)
    link = LOGIC_X - 1.2
    sheet.m1(link, tap_bottom + 0.205, bus["VSS"])
    sheet.mcon(link, tap_bottom + 0.205)
    sheet.via1(link, bus["VSS"])
    sheet.m1(link, bus["VDD"], tap_top + 0.205)
    sheet.mcon(link, tap_top + 0.205)
    sheet.via1(link, bus["VDD"])
    reach["VSS"].append(link)
    reach["VDD"].append(link)

    # ARRAY RISERS
    def riser(x, low, net):
        sheet.vertical(MET3, x, low - 0.165, bus[net] + 0.165, 0.3)
        sheet.via2(x, bus[net])
        reach[net].append(x)

    for column in range(columns):
        x, _ = tile_origin(column, 0)
        sheet.via2(x + PG_X, strap + 0.6)
        riser(x + PG_X, strap + 0.6, "PG")
        for net, slot in tracks_of(placed, column, rows).items():
            riser(x + slot, strap + 1.0, net)
    vdd_x = tile_origin(-1, 0)[0] + PITCH_X / 2
    sheet.via1(vdd_x, strap)
    sheet.via2(vdd_x, strap)
    riser(vdd_x, strap, "VDD")

    # BUSES
    for net, xs in local.items():
        if net.startswith(("TRIM", "t")):
            sheet.horizontal(MET2, bus[LEVELS[level_of(net)]], min(xs) - 0.16, max(xs) + 0.16, 0.3)
        else:
            reach[net] += xs
    for net, xs in reach.items():
        if xs:
            sheet.horizontal(MET2, bus[net], min(xs) - 0.2, max(xs) + 0.2, 0.3)

    # LABELS
    for net in ("VDD", "VSS", "EN", "PG", "IOUT"):
        sheet.label(MET2, net, min(reach[net]), bus[net])
    for bit in range(BITS):
        sheet.label(MET2, f"TRIM{bit}", min(local[f"TRIM{bit}"]), bus["TRIM"])
