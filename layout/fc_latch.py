from dataclasses import dataclass, field

from layout.sheet import Sheet
from layout.layers import (DIFF, HVTP, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM,
                           VIA1, VIA2)

# ROW GEOMETRY
# Every gate is one PMOS island over one NMOS island on shared poly columns.
# Its output rises to its track just right of the island, which keeps every
# source and drain as short as the schematic's. On the weak dead-time stages
# each fF costs 0.1 to 0.2 ns of dead time at tt.
GAP = 0.33              # source or drain between two gates of an island
END = 0.29
RISER = 0.1             # output riser to the island's right edge
ISLAND_SPACE = 0.4
P_BOTTOM = 0.55         # PMOS islands rest on this line
N_TOP = -0.55           # NMOS islands hang from this line
BUS = 0.21              # output met1 from the band-side edge of each island
TAP_SPACE = 0.4
TAP = 0.41
TRACK_PITCH = 0.65
TRACK_WIDTH = 0.33


@dataclass
class Gate:
    inputs: list        # net of each poly column, left to right
    p_nets: list        # source and drain nets of the PMOS island, one more than inputs
    n_nets: list
    p_width: float
    n_width: float
    length: float = 0.15
    hvt: bool = False
    output: str = field(init=False)

    def __post_init__(self):
        self.output = self.p_nets[-1] if self.p_nets[-1] != "VDD" else self.n_nets[-1]


def inverter(source, drain, p_width, n_width, length=0.15, hvt=False):
    return Gate([source], ["VDD", drain], ["VSS", drain], p_width, n_width, length, hvt)


def nand(inputs, output, series, p_width, n_width, hvt=False):
    """inputs from VSS up the NMOS stack; series names the stack's inner nodes."""
    p_nets = ["VDD" if k % 2 == 0 else output for k in range(len(inputs) + 1)]
    return Gate(list(inputs), p_nets, ["VSS"] + list(series) + [output], p_width, n_width, hvt=hvt)


def nor(inputs, output, series, p_width, n_width, hvt=False):
    """inputs from VDD down the PMOS stack."""
    n_nets = [output if (len(inputs) - k) % 2 == 0 else "VSS" for k in range(len(inputs) + 1)]
    return Gate(list(inputs), ["VDD"] + list(series) + [output], n_nets, p_width, n_width, hvt=hvt)


class Row:
    """A row of gates between a VDD rail over an n-tap and a VSS rail over a p-tap."""

    def __init__(self, layout, cell, gates, ports, critical=()):
        self.sheet = Sheet(layout, cell)
        self.gates = gates
        self.ports = ports
        self.critical = critical
        self.pins = {}          # net: x of every pin in the band
        self.risers, self.firsts = [], []
        self.hvt_boxes = []

    # CONTACTS
    def via1(self, x, y):
        self.sheet.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.sheet.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.sheet.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.sheet.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.sheet.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.sheet.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def region_contact(self, x, bottom, top, reach=None):
        """Licons down one source or drain, li over them, stretched to cover reach."""
        placed = self.sheet.cuts(LICON, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06, 0.17, 0.17)
        low, high = placed[0][1] - 0.165, placed[-1][1] + 0.165
        if reach is not None:
            low, high = min(low, reach[0]), max(high, reach[1])
        self.sheet.box(LI, x - 0.085, low, x + 0.085, high)

    def mcon(self, x, y):
        self.sheet.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # PLACEMENT
    def draw(self):
        x = 0.0
        self.p_top = P_BOTTOM + max(gate.p_width for gate in self.gates)
        self.n_bottom = N_TOP - max(gate.n_width for gate in self.gates)
        self.vdd_y = self.p_top + TAP_SPACE + TAP / 2
        self.vss_y = self.n_bottom - TAP_SPACE - TAP / 2
        for gate in self.gates:
            x = self.island(gate, x) + ISLAND_SPACE
        self.right = x - ISLAND_SPACE
        self.implants_and_wells()
        self.rails()
        self.route()

    def island(self, gate, x0):
        s = self.sheet
        count = len(gate.inputs)
        lengths = [END] + [GAP] * (count - 1) + [END]
        regions, columns = [], []
        x = x0
        for k, length in enumerate(lengths):
            regions.append(x + length / 2)
            x += length
            if k < count:
                columns.append(x + gate.length / 2)
                x += gate.length
        right = x
        p_top = P_BOTTOM + gate.p_width
        n_bottom = N_TOP - gate.n_width

        # DIFFUSION AND GATES
        s.box(DIFF, x0, P_BOTTOM, right, p_top)
        s.box(DIFF, x0, n_bottom, right, N_TOP)
        for centre in columns:
            half = gate.length / 2
            s.box(POLY, centre - half, n_bottom - 0.13, centre + half, p_top + 0.13)
        if gate.hvt:
            self.hvt_boxes.append((x0 - 0.18, P_BOTTOM - 0.18, right + 0.18, p_top + 0.18))

        # GATE CONTACTS
        for centre, net in zip(columns, gate.inputs):
            s.box(POLY, centre - 0.135, -0.165, centre + 0.135, 0.165)
            s.box(LICON, centre - 0.085, -0.085, centre + 0.085, 0.085)
            s.box(LI, centre - 0.085, -0.165, centre + 0.085, 0.165)
            self.mcon(centre, 0.0)
            s.box(MET1, centre - 0.13, -0.16, centre + 0.13, 0.16)
            self.pins.setdefault(net, []).append(centre)
        self.firsts.append(columns[0])

        # SOURCES AND DRAINS
        p_bus, n_bus = P_BOTTOM + BUS, N_TOP - BUS
        outputs = {"p": [], "n": []}
        for kind, nets, bottom, top, bus in (("p", gate.p_nets, P_BOTTOM, p_top, p_bus),
                                             ("n", gate.n_nets, n_bottom, N_TOP, n_bus)):
            for k, (centre, net) in enumerate(zip(regions, nets)):
                end = k in (0, len(nets) - 1)
                if not end and net not in ("VDD", "VSS", gate.output):
                    continue
                if net == "VDD":
                    self.region_contact(centre, bottom, top, (bottom, self.vdd_y))
                elif net == "VSS":
                    self.region_contact(centre, bottom, top, (self.vss_y, top))
                elif net == gate.output:
                    self.region_contact(centre, bottom, top, (bus - 0.085, bus + 0.085))
                    self.mcon(centre, bus)
                    outputs[kind].append(centre)
                else:
                    raise ValueError(f"inner node {net} at the end of an island")

        # OUTPUT
        riser = right + RISER
        for kind, bus in (("p", p_bus), ("n", n_bus)):
            xs = outputs[kind] + [riser]
            s.box(MET1, min(xs) - 0.145, bus - 0.115, max(xs) + 0.145, bus + 0.115)
        s.box(MET1, riser - 0.115, n_bus, riser + 0.115, p_bus)
        s.box(MET1, riser - 0.13, -0.16, riser + 0.13, 0.16)
        self.pins.setdefault(gate.output, []).append(riser)
        self.risers.append(riser)
        return right

    def implants_and_wells(self):
        s = self.sheet
        left, right = -0.6, self.right + 0.6
        s.box(PSDM, left, P_BOTTOM - 0.125, right, self.p_top + 0.125)
        s.box(NSDM, left, self.n_bottom - 0.125, right, N_TOP + 0.125)
        s.box(NWELL, left - 0.2, P_BOTTOM - 0.35, right + 0.2, self.vdd_y + TAP / 2 + 0.4)
        s.box(NPC, -0.1, -0.2, self.right + 0.1, 0.2)
        for box in merged(self.hvt_boxes):
            s.box(HVTP, *box)

    def rails(self):
        s = self.sheet
        left, right = -0.6, self.right + 0.6
        for net, y, kind in (("VDD", self.vdd_y, "n"), ("VSS", self.vss_y, "p")):
            s.tap(left, y - TAP / 2, right, y + TAP / 2, kind)
            s.box(MET1, left, y - 0.25, right, y + 0.25)
            s.cuts(MCON, left + 0.1, y - 0.085, right - 0.1, y + 0.085, 0.17, 0.19)
            s.label(MET1, net, left + 0.4, y)

    # ROUTING
    def route(self):
        """Nets between neighbours in met1 along the band, the others each on a met3 track."""
        s = self.sheet
        adjacent = set(zip(self.risers, self.firsts[1:]))
        spans = []
        for net, xs in self.pins.items():
            if len(xs) < 2 and net not in self.ports:
                raise ValueError(f"{net} has one pin and is no port")
            if len(xs) == 2 and tuple(sorted(xs)) in adjacent and net not in self.ports:
                s.box(MET1, min(xs) - 0.13, -0.115, max(xs) + 0.13, 0.115)
                continue
            low, high = min(xs), max(xs)
            if high - low < 1.0:
                high = low + 1.0
            spans.append((low, high, net))

        # Slow nets take the tracks nearest the band, with no track beside them
        # over their span, then the shortest spans.
        spans.sort(key=lambda span: (span[2] not in self.critical, span[1] - span[0]))
        levels = sorted(range(-20, 21), key=lambda level: (abs(level), level))
        taken = {}
        self.track_y = {}

        def clear(level, low, high, space, critical_only):
            return all(low - other[1] > space or other[0] - high > space
                       for other in taken.get(level, []) if other[2] or not critical_only)

        for low, high, net in spans:
            critical = net in self.critical
            for level in levels:
                if (clear(level, low, high, 0.65, False)
                        and clear(level - 1, low, high, 0.0, not critical)
                        and clear(level + 1, low, high, 0.0, not critical)):
                    taken.setdefault(level, []).append((low, high, critical))
                    break
            y = level * TRACK_PITCH
            self.track_y[net] = y
            half = TRACK_WIDTH / 2
            s.box(MET3, low - half, y - half, high + half, y + half)

            # A short riser is drawn as wide as its pads, so no notch is left between them
            half_riser = 0.14 if abs(y) < 0.8 else 0.07
            for x in self.pins[net]:
                self.via1(x, 0.0)
                s.box(MET2, x - half_riser, min(0.0, y), x + half_riser, max(0.0, y))
                self.via2(x, y)
            if net in self.ports:
                s.label(MET3, net, (low + high) / 2, y)


def merged(boxes):
    """Boxes of neighbouring islands joined into one."""
    out = []
    for box in sorted(boxes):
        if out and box[0] - out[-1][2] < 0.38:
            last = out[-1]
            out[-1] = (last[0], min(last[1], box[1]), box[2], max(last[3], box[3]))
        else:
            out.append(box)
    return out


# LATCH
PORTS = ["EN", "SETA", "SETB", "PHA", "PHA_B", "PHB", "PHB_B", "Q", "RUN"]
DELAY = 1.8  # dead-time stages, as spice/fc_latch.spice
CRITICAL = ["PAD", "PBD", "PAP", "PBP"]  # pulled by the l=2 stages or an hvt stack

GATES = [
    # SET INPUT INVERTERS
    inverter("SETA", "SAN", 0.84, 0.42),
    inverter("SETB", "SBN", 0.84, 0.42),

    # SR CORE
    nand(["QB", "SBN"], "Q", ["nq"], 0.84, 0.84),
    nand(["RUNL", "Q", "SAN"], "QB", ["nqb2", "nqb1"], 0.84, 1.26),

    # RUN LATCH
    inverter("Q", "QN", 0.84, 0.42),
    inverter("EN", "ENB", 0.84, 0.42),
    nand(["QN", "EN"], "S1", ["ns"], 0.84, 0.84, hvt=True),
    nand(["QN", "ENB"], "R1", ["nr"], 0.84, 0.84, hvt=True),
    nand(["RUNB", "S1"], "RUNL", ["nl"], 0.84, 0.84, hvt=True),
    nand(["RUNL", "R1"], "RUNB", ["nm"], 0.84, 0.84, hvt=True),
    inverter("RUNB", "RUN", 2.0, 1.0, hvt=True),

    # PHASES
    # The two delay chains sit beside the gates they feed, so PAD and PBD,
    # which the long-channel stages pull down slowly, stay short. PHA, strongly
    # driven, takes the long way back to its delay chain.
    nor(["PAP", "PAD"], "PHA_B", ["npab"], 2.52, 0.84),
    inverter("PHA", "da", 0.84, 0.42, length=DELAY),
    inverter("da", "PAD", 0.84, 0.42, length=DELAY),
    nor(["Q", "PAD", "RUNB"], "PBP", ["npb1", "npb2"], 2.52, 0.42, hvt=True),
    inverter("PBP", "PBX", 1.68, 0.84),
    inverter("PBX", "PHB", 1.68, 0.84, hvt=True),
    inverter("PHB", "db", 0.84, 0.42, length=DELAY),
    inverter("db", "PBD", 0.84, 0.42, length=DELAY),
    nor(["PBP", "PBD"], "PHB_B", ["npbb"], 2.52, 0.84),
    nor(["QB", "PBD"], "PAP", ["npa"], 1.68, 0.42, hvt=True),
    inverter("PAP", "PAX", 1.68, 0.84),
    inverter("PAX", "PHA", 1.68, 0.84, hvt=True),
]


def draw(layout):
    cell = layout.create_cell("fc_latch")
    Row(layout, cell, GATES, PORTS, CRITICAL).draw()
    return cell
