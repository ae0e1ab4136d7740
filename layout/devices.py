import math

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "poly": (66, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

GRID = 0.005

# rules taken from the kit's PCell source and DRC deck
SD = 0.36          # source or drain length between gates, one contact column
END_CAP = 0.2      # poly past the diffusion
BAR_GAP = 0.25     # gate bar below the diffusion
BAR = 0.37         # gate bar height, one poly contact with 0.1 of poly around it
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA_PITCH = 0.32
STRAP = 0.23       # m1 over one mcon column
HV_ENCLOSE = 0.18
HVNTM_ENCLOSE = 0.185
IMPLANT_ENCLOSE = 0.125
NWELL_ENCLOSE_HV = 0.34
NWELL_ENCLOSE_LV = 0.18
# output devices: rows of short fingers with a contacted poly bar between rows
ROW_GAP = 0.25     # poly bar to diffusion
ROW_BAR = 0.6      # poly bar, one row of contacts
BAR_REACH = 0.2    # poly bar past the diffusion's ends
SENSE_LINE = 0.3   # m1 sense line beside the trunk
TRUNK_GAP = 0.6    # trunk to the diffusion
SD_STRAP = 0.5     # m1 over each source or drain column


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawer:
    """Boxes in um on named layers of one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch, margin_x, margin_y, avoid=None):
        """An array of square cuts centred in a box, keeping a margin to its sides and to the box avoid; returns their number."""
        columns = max(1, int((x2 - x1 - 2 * margin_x - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin_y - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        count = 0
        for i in range(columns):
            for j in range(rows):
                a, b = x0 + i * pitch, y0 + j * pitch
                if avoid and a + size > avoid[0] - margin_x and a < avoid[2] + margin_x and b + size > avoid[1] - margin_y and b < avoid[3] + margin_y:
                    continue
                self.box(layer, a, b, a + size, b + size)
                count += 1
        return count

    def column(self, x, y1, y2, base="diff"):
        """Contacts from diffusion or tap up to m1 along a column centred at x."""
        half = CONTACT / 2
        self.cuts("licon", x - half, y1, x + half, y2, CONTACT, LICON_PITCH, 0, 0.06)
        rows = max(1, int((y2 - y1 - 0.12 - CONTACT) / LICON_PITCH + 1e-6) + 1)
        span = (rows - 1) * LICON_PITCH + CONTACT
        low = (y1 + y2) / 2 - span / 2
        bottom, top = low - 0.1, low + span + 0.1
        self.box("li", x - half, bottom, x + half, top)
        self.cuts("mcon", x - half, bottom, x + half, top, CONTACT, MCON_PITCH, 0, 0.06)
        self.box("m1", x - STRAP / 2, bottom, x + STRAP / 2, top)
        return bottom, top

    def via(self, x, y, cut="via"):
        """One m1-m2 (or m2-m3) via centred at (x, y) with its landing pads."""
        if cut == "via":
            self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            self.box("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            self.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        elif cut == "via2":
            self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.box("m2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
            self.box("m3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        elif cut == "via3":
            self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.box("m3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            self.box("m4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


class Mos:
    """A transistor with vertical gates, a gate bar below, and one m1 strap per source or drain column.

    Pins are (net, x, y_top of its m1) in the device's own frame, diffusion from y = 0 to y = w.
    """

    def __init__(self, name, model, drain, gate, source, body, w, l, nf=1, both_ends=False):
        self.name, self.model, self.both_ends = name, model, both_ends
        self.drain, self.gate, self.source, self.body = drain, gate, source, body
        self.w, self.l, self.nf = snap(w / nf), l, nf
        self.pmos = "pfet" in model
        self.hv = "g5v0d10v5" in model
        self.sd = snap(max(SD, 0.72 - l))
        self.length = snap((nf + 1) * self.sd + nf * self.l)
        # the gate contact sits left of the diffusion
        self.left = 0.9
        self.width = snap(self.left + self.length)
        self.bottom = -(BAR_GAP + BAR)

    def draw(self, layout, cell):
        d = Drawer(layout, cell)
        x0, w, l = self.left, self.w, self.l
        d.box("diff", x0, 0, x0 + self.length, w)
        pins = []
        for j in range(self.nf + 1):
            x = x0 + self.sd / 2 + j * (l + self.sd)
            _, top = d.column(x, 0, w)
            net = self.source if j % 2 == 0 else self.drain
            pins.append((net, x, top))
        top = w + BAR_GAP if self.both_ends else w + END_CAP
        for i in range(self.nf):
            gx = x0 + self.sd + i * (l + self.sd)
            d.box("poly", gx, -BAR_GAP, gx + l, top)
        # gate bar, contacted at its left end; a long finger gets a second bar at its far end
        bars = [-BAR_GAP - BAR] + ([w + BAR_GAP] if self.both_ends else [])
        for bar in bars:
            d.box("poly", 0.1, bar, x0 + self.length - self.sd, bar + BAR)
            d.box("licon", 0.2, bar + 0.1, 0.37, bar + BAR - 0.1)
            d.box("npc", 0.1, bar, 0.47, bar + BAR)
            d.box("li", 0.2, bar + 0.02, 0.37, bar + BAR - 0.02)
            d.box("mcon", 0.2, bar + 0.1, 0.37, bar + BAR - 0.1)
        gate_x = 0.285
        d.box("m1", gate_x - STRAP / 2, -BAR_GAP - BAR + 0.04, gate_x + STRAP / 2, bars[-1] + BAR - 0.04 if self.both_ends else w)
        pins.append((self.gate, gate_x, w))
        # implants and wells, device by device
        implant = "psdm" if self.pmos else "nsdm"
        d.box(implant, x0 - IMPLANT_ENCLOSE, -IMPLANT_ENCLOSE, x0 + self.length + IMPLANT_ENCLOSE, w + IMPLANT_ENCLOSE)
        return pins


class FingerArray:
    """A wide transistor as rows of short fingers, drawn alike, in row slots of equal pitch.

    The fingers' poly runs through a bar above and below every row. Each bar is contacted along its whole length
    and strapped in m1 into a vertical trunk on the left, so that no finger is more than half its width from a
    contact. One slot can be left empty for wires to cross. Frame: a column for a sense line from x = 0, then the
    trunk, then the diffusion; the lowest bar from y = 0.
    """

    def __init__(self, name, model, drain, gate, source, body, finger, l, per_row, rows, trunk, skip=None):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.body = drain, gate, source, body
        self.finger, self.l, self.per_row, self.rows, self.trunk = snap(finger), l, per_row, rows, trunk
        self.pmos = "pfet" in model
        self.sd = snap(max(SD, 0.72 - l))
        self.length = snap((per_row + 1) * self.sd + per_row * l)
        self.trunk_x = snap(SENSE_LINE + 0.3)
        self.left = snap(self.trunk_x + trunk + TRUNK_GAP)
        self.width = snap(self.left + self.length + BAR_REACH)
        self.pitch = snap(self.finger + 2 * ROW_GAP + ROW_BAR)
        self.slots = rows + (0 if skip is None else 1)
        self.skip = skip
        self.height = snap(self.slots * self.pitch + ROW_BAR)

    def filled(self):
        return [slot for slot in range(self.slots) if slot != self.skip]

    def row(self, slot):
        """Diffusion y range of a row slot."""
        y1 = snap(slot * self.pitch + ROW_BAR + ROW_GAP)
        return y1, snap(y1 + self.finger)

    def gap(self):
        """The y range clear of diffusion and of source and drain straps in the empty slot."""
        return snap(self.skip * self.pitch - ROW_GAP), snap((self.skip + 1) * self.pitch + ROW_BAR + ROW_GAP)

    def draw(self, layout, cell):
        d = Drawer(layout, cell)
        x0, l = self.left, self.l
        straps = []
        for slot in self.filled():
            y1, y2 = self.row(slot)
            d.box("diff", x0, y1, x0 + self.length, y2)
            for j in range(self.per_row + 1):
                x = x0 + self.sd / 2 + j * (l + self.sd)
                d.column(x, y1, y2)
                d.box("m1", x - SD_STRAP / 2, y1, x + SD_STRAP / 2, y2)
                straps.append((self.source if j % 2 == 0 else self.drain, x, y1, y2))
        # a bar below and above every row; fingers run from bar to bar
        bars = sorted({slot for slot in self.filled()} | {slot + 1 for slot in self.filled()})
        for slot in self.filled():
            for i in range(self.per_row):
                gx = x0 + self.sd + i * (l + self.sd)
                d.box("poly", gx, slot * self.pitch, gx + l, (slot + 1) * self.pitch + ROW_BAR)
        right = x0 + self.length + BAR_REACH
        for bar in bars:
            y = bar * self.pitch
            middle = y + ROW_BAR / 2
            d.box("poly", x0 - BAR_REACH, y, right, y + ROW_BAR)
            d.box("npc", x0 - BAR_REACH, y, right, y + ROW_BAR)
            d.cuts("licon", x0 - BAR_REACH, middle - CONTACT / 2, right, middle + CONTACT / 2, CONTACT, LICON_PITCH, 0.13, 0)
            d.box("li", x0 - BAR_REACH + 0.05, middle - 0.2, right - 0.05, middle + 0.2)
            d.cuts("mcon", x0 - BAR_REACH + 0.05, middle - 0.2, right - 0.05, middle + 0.2, CONTACT, MCON_PITCH, 0.06, 0)
            d.box("m1", self.trunk_x, middle - 0.25, right - 0.05, middle + 0.25)
        d.box("m1", self.trunk_x, 0, self.trunk_x + self.trunk, self.height)
        implant = "psdm" if self.pmos else "nsdm"
        low, high = self.row(self.filled()[0])[0], self.row(self.filled()[-1])[1]
        d.box(implant, x0 - IMPLANT_ENCLOSE, low - IMPLANT_ENCLOSE, x0 + self.length + IMPLANT_ENCLOSE, high + IMPLANT_ENCLOSE)
        return straps


def device_cell(layout, mos):
    cell = layout.create_cell(mos.name)
    pins = mos.draw(layout, cell)
    return cell, pins
