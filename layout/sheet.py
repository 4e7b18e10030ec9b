import klayout.db as db

from layout.layers import DIFF, LABEL, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NSDM, NPC, POLY, PSDM, TAP, VIA1, VIA2


def snap(value):
    return round(value * 200) / 200


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))

    # CUTS
    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Square cuts centred in a box, as many as fit."""
        count_x = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
        count_y = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
        start_x = (x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2
        start_y = (y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2
        placed = []
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * (size + space), start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
                placed.append((x + size / 2, y + size / 2))
        return placed

    def mcon(self, x, y):
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def poly_contact(self, x1, x2, y):
        """Licons in a row centred on y between x1 and x2, with their li and npc."""
        placed = self.cuts(LICON, x1, y - 0.085, x2, y + 0.085, 0.17, 0.17)
        left, right = placed[0][0] - 0.085, placed[-1][0] + 0.085
        self.box(LI, left - 0.08, y - 0.165, right + 0.08, y + 0.165)
        self.box(NPC, left - 0.1, y - 0.185, right + 0.1, y + 0.185)
        return (left + right) / 2

    # WIRES
    def vertical(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def horizontal(self, layer, y, x1, x2, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def m1(self, x, y1, y2):
        self.vertical(MET1, x, y1, y2, 0.29)

    def m2(self, y, x1, x2, width=0.3):
        self.horizontal(MET2, y, x1 - 0.16, x2 + 0.16, width)

    def m3(self, x, y1, y2):
        self.vertical(MET3, x, y1 - 0.165, y2 + 0.165, 0.33)

    # DEVICES
    def fingers(self, x0, y0, w, l, count, gap, kind, lvt=False, below=0.15, above=0.15):
        """A row of gates on one diffusion; returns the source/drain and gate centres."""
        width = count * l + (count + 1) * gap
        self.box(DIFF, x0, y0, x0 + width, y0 + w)
        implant = PSDM if kind == "p" else NSDM
        self.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
        if lvt:
            self.box(LVTN, x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + w + 0.2)
        gates, drains = [], []
        for k in range(count + 1):
            centre = x0 + k * (l + gap) + gap / 2
            drains.append(centre)
            if k < count:
                left = x0 + gap + k * (l + gap)
                self.box(POLY, left, y0 - below, left + l, y0 + w + above)
                gates.append(left + l / 2)
        return drains, gates

    def diffusion_contact(self, x, y0, w, metal=True):
        placed = self.cuts(LICON, x - 0.085, y0 + 0.08, x + 0.085, y0 + w - 0.08, 0.17, 0.17)
        bottom, top = placed[0][1] - 0.165, placed[-1][1] + 0.165
        if top - bottom < 0.36:
            bottom, top = (bottom + top) / 2 - 0.18, (bottom + top) / 2 + 0.18
        self.box(LI, x - 0.085, bottom, x + 0.085, top)
        if metal:
            vias = self.cuts(MCON, x - 0.085, bottom + 0.08, x + 0.085, top - 0.08, 0.17, 0.19)
            self.box(MET1, x - 0.145, vias[0][1] - 0.145, x + 0.145, vias[-1][1] + 0.145)
            return vias[0][1], vias[-1][1]
        return bottom, top

    def end_contact(self, x, y0, w, toward, span=None):
        """Diffusion contact with one mcon at the end nearest toward, over at most span of the width."""
        if span is not None and span < w:
            y0 = y0 if abs(toward - y0) < abs(toward - y0 - w) else y0 + w - span
            w = span
        bottom, top = self.diffusion_contact(x, y0, w, metal=False)
        y = bottom + 0.165 if abs(toward - bottom) < abs(toward - top) else top - 0.165
        self.mcon(x, y)
        return y

    def tap(self, x1, y1, x2, y2, kind):
        self.box(TAP, x1, y1, x2, y2)
        implant = NSDM if kind == "n" else PSDM
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if x2 - x1 > y2 - y1:
            self.cuts(LICON, x1 + 0.1, (y1 + y2) / 2 - 0.085, x2 - 0.1, (y1 + y2) / 2 + 0.085, 0.17, 0.17)
        else:
            self.cuts(LICON, (x1 + x2) / 2 - 0.085, y1 + 0.1, (x1 + x2) / 2 + 0.085, y2 - 0.1, 0.17, 0.17)
        self.box(LI, x1, y1, x2, y2)

    def ring(self, x1, y1, x2, y2, kind):
        """A 0.41 um tap ring whose outer edge is the given box."""
        self.tap(x1, y1, x2, y1 + 0.41, kind)
        self.tap(x1, y2 - 0.41, x2, y2, kind)
        self.tap(x1, y1 + 0.41, x1 + 0.41, y2 - 0.41, kind)
        self.tap(x2 - 0.41, y1 + 0.41, x2, y2 - 0.41, kind)


# ROWS AND CHANNELS
# Every gate and every source or drain gets a met1 stub to its net's met2
# track in the channel that the gate heads face. Sources and drains on a
# row's supply go the other way, to the tap rail behind the row.

class Channel:
    def __init__(self, sheet, nets, top, pitch=0.7):
        self.sheet = sheet
        self.y = {net: top - index * pitch for index, net in enumerate(nets)}
        self.span = {}
        self.stubs = []

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y):
        track = self.y[net]
        self.sheet.m1(x, min(y, track), max(y, track))
        self.sheet.via1(x, track)
        self.reach(net, x)
        self.stubs.append((net, x, min(y, track), max(y, track)))

    def close(self):
        for net, (low, high) in self.span.items():
            self.sheet.m2(self.y[net], low, high)


def crossings(stubs, pitch=0.5):
    """Stubs of different nets that would touch; empty when the channel is clean."""
    found = []
    for index, (net, x, low, high) in enumerate(stubs):
        for other, x_other, low_other, high_other in stubs[index + 1:]:
            if net != other and abs(x - x_other) < pitch and low < high_other + 0.2 and low_other < high + 0.2:
                found.append((net, other, round(x, 3)))
    return found


class Rail:
    """Tap strip with met1 on top; stubs from the row end on its met1."""

    def __init__(self, sheet, x1, x2, y, kind):
        self.y = y + 0.205
        sheet.tap(x1, y, x2, y + 0.41, kind)
        sheet.horizontal(MET1, self.y, x1, x2, 0.29)
        count = int((x2 - x1 - 0.6) // 1.5)
        for index in range(count + 1):
            sheet.mcon(x1 + 0.3 + index * 1.5, self.y)
