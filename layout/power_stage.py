import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import BAR, BAR_GAP, HVNTM_ENCLOSE, IMPLANT_ENCLOSE, LAYERS, STRAP, Drawer, Mos, snap  # noqa: E402
from netlist import flat  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "power_stage.gds"

TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
CELL_GAP = 0.3
RING = 0.6
# the longest finger whose gate, contacted at both ends, still charges well inside a driver edge
OUTPUT_FINGER = 200.0
# at least this far apart, centre to centre, for m3 lines with their via pads
M3_PITCH = 0.72
# output buses: stripes across the fingers, plates beside the devices
STRIPE = 2.0
STRIPE_GAP = 0.5
PVDD_PLATE = 8.0
PGND_PLATE = 4.0
VIA_GRID = 0.8
STRAP_WIDE = 0.5


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("power_stage")
        self.draw = Drawer(self.layout, self.top)
        # (net, x, y) of the pins reached on m1 from below the channel
        self.lower = []
        # net: the x of each via where its track runs out over the output devices
        self.left_reach = {}

    def place(self, mos, x, y, mirror_x=False, mirror_y=False):
        cell = self.layout.create_cell(mos.name)
        pins = mos.draw(self.layout, cell)
        code = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M0,
                (True, False): db.DTrans.M90, (True, True): db.DTrans.R180}[mirror_x, mirror_y]
        trans = db.DTrans(code, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return [(net, trans * db.DPoint(px, py)) for net, px, py in pins], trans

    def ring(self, x1, y1, x2, y2, kind, width=RING):
        """A tap ring, its inner edge on the box given, with contacts up to m1 on every side."""
        d = self.draw
        outer = (x1 - width, y1 - width, x2 + width, y2 + width)
        sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
                 (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]
        for side in sides:
            d.box("tap", *side)
            d.box("li", *side)
            d.box("m1", *side)
        for number, (a, b, c, e) in enumerate(sides):
            if number < 2:
                a, c = a + 0.12, c - 0.12
            else:
                b, e = b + 0.3, e - 0.3
            d.cuts("licon", a, b, c, e, 0.17, 0.34, 0.12, 0.12)
            d.cuts("mcon", a, b, c, e, 0.17, 0.36, 0.06, 0.06)
        implant = "nsdm" if kind == "n" else "psdm"
        e = IMPLANT_ENCLOSE
        for a, b, c, f in sides:
            d.box(implant, a - e, b - e, c + e, f + e)
        return outer


def strip(d, kind, x1, x2, y):
    """A tap strip 0.6 um tall centred at y, contacted up to m1."""
    d.box("tap", x1, y - 0.3, x2, y + 0.3)
    d.box("li", x1, y - 0.3, x2, y + 0.3)
    d.box("m1", x1, y - 0.3, x2, y + 0.3)
    d.cuts("licon", x1, y - 0.3, x2, y + 0.3, 0.17, 0.34, 0.12, 0.12)
    d.cuts("mcon", x1, y - 0.3, x2, y + 0.3, 0.17, 0.36, 0.06, 0.06)
    d.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT_ENCLOSE, y - 0.3 - IMPLANT_ENCLOSE,
          x2 + IMPLANT_ENCLOSE, y + 0.3 + IMPLANT_ENCLOSE)


def hold_resistors(d, resistors, x0, y0, gate_x, ring):
    """res_high_po units standing side by side, chained by m1 at their heads; first net to gate_x, PVDD down to the ring at y = ring."""
    heads = {}
    for k, (name, model, (first, second, body), sizes) in enumerate(resistors):
        if body != "PVDD":
            raise ValueError(f"{name}: the hold resistors sit in mp's well, so their body must be PVDD")
        w, length = sizes["w"], sizes["l"]
        x = x0 + 1.5 * k
        top, bottom = (first, second) if k % 2 == 0 else (second, first)
        d.box("poly", x - w / 2, y0 - 2.1, x + w / 2, y0 + length + 2.1)
        d.box("polyres", x - w / 2, y0, x + w / 2, y0 + length)
        for net, edge, sign in ((bottom, y0, -1), (top, y0 + length, 1)):
            far = edge + sign * 2.02
            d.box("licon", x - 0.095, edge + sign * 0.02, x + 0.095, far)
            d.box("li", x - w / 2, edge - sign * 0.06, x + w / 2, edge + sign * 2.1)
            d.cuts("mcon", x - w / 2, min(edge, far), x + w / 2, max(edge, far), 0.17, 0.36, 0.0, 0.1)
            d.box("m1", x - 0.125, edge + sign * 0.035, x + 0.125, edge + sign * 2.07)
            heads.setdefault(net, []).append((x, edge + sign * 1.05))
    left, right = x0 - 0.175, x0 + 1.5 * (len(resistors) - 1) + 0.175
    d.box("rpm", left - 0.29, y0 - 2.3, right + 0.29, y0 + max(r[3]["l"] for r in resistors) + 2.3)
    d.box("psdm", left - 0.11, y0 - 2.21, right + 0.11, y0 + max(r[3]["l"] for r in resistors) + 2.21)
    d.box("npc", left - 0.095, y0 - 2.195, right + 0.095, y0 + max(r[3]["l"] for r in resistors) + 2.195)
    for net, places in heads.items():
        xs = [x for x, _ in places]
        y = places[0][1]
        if net == "gate_p":
            xs.append(gate_x)
        if len(xs) > 1:
            d.box("m1", min(xs) - 0.125, y - 0.2, max(xs) + 0.125, y + 0.2)
        if net == "PVDD":
            x = places[0][0]
            d.box("m1", x - 0.125, ring - 0.3, x + 0.125, y)
    missing = [net for net in ("gate_p", "PVDD") if net not in heads]
    if missing:
        raise ValueError(f"the hold resistors reach no {missing}")


def clear_of(box, keepout):
    """Whether box keeps 0.1 um off keepout."""
    x1, y1, x2, y2 = box
    k1, l1, k2, l2 = keepout
    return x2 <= k1 - 0.1 or x1 >= k2 + 0.1 or y2 <= l1 - 0.1 or y1 >= l2 + 0.1


def output_buses(d, sides, plates, y_low, y_high, keepout):
    """Stripes in m2 to m4 across each device's fingers, its two nets in turn, each run out to its net's plate.

    sides: (left net, right net, {net: strap xs}) for each device; plates: {net: (x1, x2)} in m2 to m5.
    m2 and its vias stay out of keepout, where the channel's tracks cross.
    """
    dbu = d.layout.dbu
    hole = db.Region(db.DBox(*keepout).to_itype(dbu))

    def stack(box, vias, top):
        d.cell.shapes(d.layout.layer(*LAYERS["m2"])).insert(db.Region(db.DBox(*box).to_itype(dbu)) - hole)
        d.cuts("via2", *vias, 0.2, VIA_GRID, 0.1, 0.1, keepout)
        d.box("m3", *box)
        d.cuts("via3", *vias, 0.2, VIA_GRID, 0.1, 0.1)
        d.box("m4", *box)
        if top:
            d.box("m5", *box)
            d.cuts("via4", *box, 0.8, 2 * VIA_GRID, 0.35, 0.35)

    for net, (x1, x2) in plates.items():
        stack((x1, y_low, x2, y_high), (x1, y_low, x2, y_high), True)
    for left, right, straps in sides:
        y, k = y_low, 0
        while y + STRIPE <= y_high + 1e-6:
            net = (left, right)[k % 2]
            xs = straps[net]
            # the cuts stop short of the plate, which has its own
            if net == left:
                box, vias = (plates[net][0], y, max(xs) + 0.2, y + STRIPE), (plates[net][1] + 0.1, y, max(xs) + 0.2, y + STRIPE)
            else:
                box, vias = (min(xs) - 0.2, y, plates[net][1], y + STRIPE), (min(xs) - 0.2, y, plates[net][0] - 0.1, y + STRIPE)
            stack(box, vias, False)
            for x in xs:
                pad = (x - 0.16, y, x + 0.16, y + STRIPE)
                if clear_of(pad, keepout):
                    d.box("m1", *pad)
                    d.cuts("via", *pad, 0.15, 0.32, 0.085, 0.1)
            y, k = snap(y + STRIPE + STRIPE_GAP), k + 1


def build(path=OUTPUT):
    ports, devices = flat()
    out = Layout()
    d = out.draw

    outputs = [each for each in devices if each[0].startswith(("xmp", "xmn"))]
    caps = [each for each in devices if each[1].endswith("cap_mim_m3_1")]
    resistors = [each for each in devices if each[1].endswith("res_high_po")]
    small = [each for each in devices if each not in outputs and each not in caps and each not in resistors]

    def mos(device):
        name, model, (drain, gate, source, body), sizes = device
        return Mos(name, model, drain, gate, source, body, sizes["w"], sizes["l"], int(sizes.get("nf", 1)))

    # the ready sensors' high-voltage devices close the rows, next to their low-voltage halves,
    # so that their starved nodes get short wires
    sensors_last = sorted(small, key=lambda device: device[0].startswith("xready_"))
    groups = {
        "hv_n": [mos(x) for x in sensors_last if x[1].endswith("nfet_g5v0d10v5")],
        "hv_p": [mos(x) for x in sensors_last if x[1].endswith("pfet_g5v0d10v5")],
        "lv_n": [mos(x) for x in small if x[1].endswith("nfet_01v8")],
        "lv_p": [mos(x) for x in small if x[1].endswith("pfet_01v8")],
    }
    bodies = {"hv_n": "VSS", "hv_p": "VPWR", "lv_n": "VSS", "lv_p": "VDD"}
    for group, members in groups.items():
        for member in members:
            if member.body != bodies[group]:
                raise ValueError(f"{member.name}: body {member.body}, but its row is tied to {bodies[group]}")
    if sum(map(len, groups.values())) != len(small):
        raise ValueError("a device of the power stage has no row")

    # rows: nmos below the channel with its diffusion tops at y = 0, pmos mirrored above
    tall_n = max(m.w for m in groups["hv_n"] + groups["lv_n"])
    tall_p = max(m.w for m in groups["hv_p"] + groups["lv_p"])
    # pmos cells leave room between them for the capacitor feeds on m3
    gaps = {"hv_n": CELL_GAP, "lv_n": CELL_GAP, "hv_p": 1.6, "lv_p": CELL_GAP}

    def length(group):
        return sum(m.width + gaps[group] for m in groups[group])
    longest = max(length("hv_n"), length("hv_p"))
    lv_start = longest + 5.5
    rows = {}
    pmos_places = []
    # both high-voltage rows end together
    for group, x in (("hv_n", longest - length("hv_n")), ("lv_n", lv_start),
                     ("hv_p", longest - length("hv_p")), ("lv_p", lv_start)):
        start = x
        for m in groups[group]:
            # each latch's cross-coupled pair stands side by side in mirror
            mirror = m.name.endswith(("_xpqb", "_xnqb"))
            x += 0.1 if mirror else 0.0
            if group.endswith("_n"):
                pins, _ = out.place(m, x + m.width if mirror else x, -m.w, mirror_x=mirror)
                out.lower += [(net, p.x, p.y) for net, p in pins]
            else:
                pmos_places.append((m, x, mirror))
            x += m.width + gaps[group]
        rows[group] = (start, x - gaps[group] + CELL_GAP)
    upper_local = []

    # the channel's nets, to size it: every pin of both rows, taps and capacitors
    nets = sorted({net for net, _, _ in out.lower} | {m.gate for m, _, _ in pmos_places} | {m.drain for m, _, _ in pmos_places}
                  | {m.source for m, _, _ in pmos_places} | {net for c in caps for net in c[2]} | {"VSS", "VPWR", "VDD", "gate_p", "gate_n"})
    estimate = len(nets) + 4
    channel_bottom = 1.2
    y_stack = channel_bottom + estimate * TRACK_PITCH + 0.8
    y_pmos = y_stack + 0.9

    for m, px, mirror in pmos_places:
        pins, _ = out.place(m, px + m.width if mirror else px, y_pmos + m.w, mirror_x=mirror, mirror_y=True)
        upper_local += [(net, p.x, p.y) for net, p in pins]

    # tap strips and their feeds to the channel
    n_tap_y = -tall_n - BAR_GAP - BAR - 0.9
    p_tap_y = y_pmos + tall_p + BAR_GAP + BAR + 0.9
    feeds_lower, feeds_upper = [], []
    for group, kind, net in (("hv_n", "p", "VSS"), ("lv_n", "p", "VSS")):
        start, end = rows[group]
        strip(d, kind, start - 1.2, end, n_tap_y)
        d.box("m1", start - 1.2, n_tap_y, start - 0.6, 0)
        feeds_lower.append((net, start - 0.9, 0))
    for group, kind, net in (("hv_p", "n", "VPWR"), ("lv_p", "n", "VDD")):
        start, end = rows[group]
        strip(d, kind, start - 1.2, end, p_tap_y)
        d.box("m1", start - 1.2, y_pmos, start - 0.6, p_tap_y)
        feeds_upper.append((net, start - 0.9, y_pmos))

    # capacitors above the high-voltage pmos row, their feeds on m3 placed clear of the pmos pins
    used = [x for _, x, _ in upper_local] + [x for _, x, _ in feeds_upper]
    cap_y = p_tap_y + 2.5
    cap_feeds = []
    cursor = rows["hv_p"][0]

    def free(x):
        while not all(abs(x - u) >= M3_PITCH for u in used):
            x = snap(x + 0.05)
        return x

    for name, model, (top_net, bottom_net), sizes in caps:
        side, height = sizes["w"], sizes["l"]
        x_top = free(cursor)
        used.append(x_top)
        # the top plate's island keeps 1.2 um from the bottom plate and 1.34 um from the capacitor
        cap_x = snap(x_top + 1.65)
        x_bottom = free(cap_x + 0.5)
        used.append(x_bottom)
        d.box("capm", cap_x, cap_y, cap_x + side, cap_y + height)
        d.box("m3", cap_x - 0.2, cap_y - 0.2, cap_x + side + 0.2, cap_y + height + 0.2)
        d.box("m3", cap_x - 0.2, cap_y - 0.2, max(cap_x + side, x_bottom) + 0.15, cap_y + 0.4)
        d.box("m4", cap_x + 0.195, cap_y + 0.195, cap_x + side - 0.195, cap_y + height - 0.195)
        d.cuts("via3", cap_x + 0.195, cap_y + 0.195, cap_x + side - 0.195, cap_y + height - 0.195, 0.2, 0.4, 0.09, 0.09)
        # top plate out to an m3 island on the left
        d.box("m4", x_top - 0.19, cap_y + height / 2 - 0.4, cap_x + 0.5, cap_y + height / 2 + 0.4)
        d.via(x_top, cap_y + height / 2, "via3")
        d.box("m3", x_top - 0.15, y_stack, x_top + 0.15, cap_y + height / 2)
        d.box("m3", x_bottom - 0.15, y_stack, x_bottom + 0.15, cap_y)
        cap_feeds += [(top_net, x_top), (bottom_net, x_bottom)]
        cursor = max(cap_x + side, x_bottom) + 2.0
    if cursor > lv_start - 4.0:
        raise ValueError("the capacitors run into the low-voltage section")

    # output devices left of the rows, each mirrored so that its gate strap faces the rows
    mp_w = sum(x[3]["w"] * x[3].get("m", 1) for x in outputs if x[0].startswith("xmp"))
    mn_w = sum(x[3]["w"] * x[3].get("m", 1) for x in outputs if x[0].startswith("xmn"))
    mp = Mos("mp", "sky130_fd_pr__pfet_g5v0d10v5", "OUT", "gate_p", "PVDD", "PVDD", mp_w, 0.5, round(mp_w / OUTPUT_FINGER), True)
    mn = Mos("mn", "sky130_fd_pr__nfet_g5v0d10v5", "OUT", "gate_n", "PGND", "VSS", mn_w, 0.5, round(mn_w / OUTPUT_FINGER), True)
    middle = (n_tap_y + cap_y) / 2
    y_out = snap(middle - OUTPUT_FINGER / 2)
    block_left = -4.0
    x_mn_right = block_left - 8.0 - PGND_PLATE
    # mp's gate hold resistors sit in its well, right of its gate strap
    hold_width = 1.5 * len(resistors) + 1.0
    x_mp_right = x_mn_right - mn.width - 14.0 - hold_width
    mn_pins, _ = out.place(mn, x_mn_right, y_out, mirror_x=True)
    mp_pins, _ = out.place(mp, x_mp_right, y_out, mirror_x=True)

    bus_low, bus_high = y_out - 1.9, y_out + OUTPUT_FINGER + 1.9

    # rings: mp in its own well with an n ring on PVDD and a p ring outside, mn in a p ring with a well ring outside
    mp_box = (x_mp_right - mp.width - 0.7, bus_low - 0.9, x_mp_right + 0.7 + hold_width, bus_high + 0.9)
    gate_p_x = next(p.x for net, p in mp_pins if net == "gate_p")
    hold_resistors(d, resistors, x_mp_right + 1.6, y_out + 20.0, gate_p_x, mp_box[1])
    mp_n = out.ring(*mp_box, "n")
    d.box("nwell", mp_n[0] - 0.4, mp_n[1] - 0.4, mp_n[2] + 0.4, mp_n[3] + 0.4)
    mp_p = out.ring(mp_n[0] - 1.4, mp_n[1] - 1.4, mp_n[2] + 1.4, mp_n[3] + 1.4, "p")
    mn_box = (x_mn_right - mn.width - 0.7, bus_low - 0.9, x_mn_right + 0.7, bus_high + 0.9)
    mn_p = out.ring(*mn_box, "p")
    well = (mn_p[0] - 1.4, mn_p[1] - 1.4, mn_p[2] + 1.4, mn_p[3] + 1.4)
    mn_n = out.ring(*well, "n")
    for x1, y1, x2, y2 in ((mn_n[0] - 0.33, mn_n[1] - 0.33, mn_n[2] + 0.33, well[1] + 0.33),
                           (mn_n[0] - 0.33, well[3] - 0.33, mn_n[2] + 0.33, mn_n[3] + 0.33),
                           (mn_n[0] - 0.33, mn_n[1] - 0.33, well[0] + 0.33, mn_n[3] + 0.33),
                           (well[2] - 0.33, mn_n[1] - 0.33, mn_n[2] + 0.33, mn_n[3] + 0.33)):
        d.box("nwell", x1, y1, x2, y2)
    d.box("hvntm", mn_box[0] + 0.1, y_out - HVNTM_ENCLOSE, mn_box[2] - 0.1, y_out + mn.w + HVNTM_ENCLOSE)

    # output buses, clear of the channel's m2 from mp's gate strap on
    straps = {}
    for device, pins in (("mp", mp_pins), ("mn", mn_pins)):
        for net, p in pins:
            if net in ("OUT", "PVDD", "PGND"):
                straps.setdefault(device, {}).setdefault(net, []).append(p.x)
    if not (max(straps["mp"]["PVDD"]) > max(straps["mp"]["OUT"]) and min(straps["mp"]["PVDD"]) < min(straps["mp"]["OUT"])
            and min(straps["mn"]["OUT"]) < min(straps["mn"]["PGND"]) and max(straps["mn"]["PGND"]) > max(straps["mn"]["OUT"])):
        raise ValueError("the output devices' outer straps are not PVDD on both sides of mp and OUT left of mn, PGND right")
    plates = {
        "PVDD": (mp_p[0] - PVDD_PLATE, min(straps["mp"]["PVDD"]) + 0.2),
        "OUT": (max(straps["mp"]["PVDD"]) + 0.7, min(straps["mn"]["OUT"]) + 0.2),
        "PGND": (max(straps["mn"]["OUT"]) + 0.7, block_left - 1.0),
    }
    y_low, y_high = y_out + 0.1, y_out + OUTPUT_FINGER - 0.1
    # the keepout's ends fall in the gaps between stripes, so that no sliver of m2 is left
    pitch = STRIPE + STRIPE_GAP
    first = math.floor((channel_bottom - 1.0 - y_low) / pitch)
    last = math.ceil((channel_bottom + estimate * TRACK_PITCH + 0.6 - y_low - STRIPE) / pitch)
    keepout = (gate_p_x - 1.0, y_low + first * pitch - STRIPE_GAP / 2, block_left, y_low + last * pitch + STRIPE + STRIPE_GAP / 2)
    output_buses(d, [("PVDD", "OUT", straps["mp"]), ("OUT", "PGND", straps["mn"])], plates, y_low, y_high, keepout)
    # straps twice the devices' own width, since each carries its share of the output current
    for device, pins in ((mp, mp_pins), (mn, mn_pins)):
        for net, p in pins:
            if net in ("OUT", "PVDD", "PGND"):
                d.box("m1", p.x - STRAP_WIDE / 2, 2 * y_out + device.w - p.y, p.x + STRAP_WIDE / 2, p.y)
    # mp's well ring on PVDD, under its plate
    d.box("m2", mp_n[0], y_low, mp_n[0] + 0.6, y_high)
    d.cuts("via", mp_n[0], y_low, mp_n[0] + 0.6, y_high, 0.15, 0.32, 0.2, 0.1)
    y_pins = snap((y_low + y_high) / 2)

    # feeds from the output devices into the channel
    gate_x = {net: p.x for pins in (mp_pins, mn_pins) for net, p in pins if net in ("gate_p", "gate_n")}
    out.left_reach = {
        "gate_p": [gate_x["gate_p"]],
        "gate_n": [gate_x["gate_n"]],
        "VSS": [mp_p[2] - 0.3, mn_p[0] + 0.3, mn_p[2] - 0.3],
        "VPWR": [mn_n[2] - 0.3],
    }

    # block ring around the high-voltage rows and the capacitors
    block = (block_left, n_tap_y - 1.2, max(rows["hv_n"][1], rows["hv_p"][1], cursor) + 1.0, cap_y + 5.2)
    block_ring = out.ring(*block, "p")
    d.box("m1", block[0], n_tap_y - 0.3, rows["hv_n"][0] - 1.2, n_tap_y + 0.3)

    # wells and implants of the rows
    def span(members_group):
        start, end = rows[members_group]
        return start, end - CELL_GAP
    s, e = span("hv_n")
    d.box("nsdm", s + 0.9 - IMPLANT_ENCLOSE, -tall_n - IMPLANT_ENCLOSE, e + IMPLANT_ENCLOSE, IMPLANT_ENCLOSE)
    d.box("hvntm", s + 0.9 - HVNTM_ENCLOSE, -tall_n - HVNTM_ENCLOSE, e + HVNTM_ENCLOSE, HVNTM_ENCLOSE)
    s, e = span("lv_n")
    d.box("nsdm", s + 0.9 - IMPLANT_ENCLOSE, -tall_n - IMPLANT_ENCLOSE, e + IMPLANT_ENCLOSE, IMPLANT_ENCLOSE)
    s, e = span("hv_p")
    d.box("psdm", s + 0.9 - IMPLANT_ENCLOSE, y_pmos - IMPLANT_ENCLOSE, e + IMPLANT_ENCLOSE, y_pmos + tall_p + IMPLANT_ENCLOSE)
    d.box("nwell", s - 1.6, y_pmos - 0.4, rows["hv_p"][1] + 0.4, p_tap_y + 0.7)
    s, e = span("lv_p")
    d.box("psdm", s + 0.9 - IMPLANT_ENCLOSE, y_pmos - IMPLANT_ENCLOSE, e + IMPLANT_ENCLOSE, y_pmos + tall_p + IMPLANT_ENCLOSE)
    d.box("nwell", s - 1.6, y_pmos - 0.4, rows["lv_p"][1] + 0.4, p_tap_y + 0.7)
    d.box("hvi", mp_p[0] - 0.5, min(mp_p[1], block_ring[1]) - 0.5, block_ring[2] + 0.5, max(mp_p[3], block_ring[3]) + 0.5)

    # channel: one m2 track a net, shared by nets whose spans do not overlap
    reach = {}
    for net, x, _ in out.lower + feeds_lower:
        reach.setdefault(net, []).append(x)
    for net, x, _ in upper_local + feeds_upper:
        reach.setdefault(net, []).append(x)
    for net, x in cap_feeds:
        reach.setdefault(net, []).append(x)
    for net, xs in out.left_reach.items():
        reach.setdefault(net, []).extend(xs)
    spans = sorted((min(xs) - 0.4, max(xs) + 0.4, net) for net, xs in reach.items() if len(xs) > 1 or net in ports)
    tracks = []
    assigned = {}
    for left, right, net in spans:
        for number, end in enumerate(tracks):
            if end + 1.0 < left:
                tracks[number] = right
                assigned[net] = number
                break
        else:
            assigned[net] = len(tracks)
            tracks.append(right)
    if len(tracks) > estimate:
        raise ValueError(f"{len(tracks)} tracks do not fit the channel sized for {estimate}")
    track_y = {net: snap(channel_bottom + number * TRACK_PITCH) for net, number in assigned.items()}
    for left, right, net in spans:
        y = track_y[net]
        d.box("m2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        if net in ports:
            d.label("m2", net, left + 0.2, y)

    for net, x, y in out.lower + feeds_lower:
        d.box("m1", x - STRAP / 2, y - 0.05, x + STRAP / 2, track_y[net] + 0.13)
        d.via(x, track_y[net])
    for net, x, y in upper_local + feeds_upper:
        d.box("m1", x - STRAP / 2, y_stack - 0.13, x + STRAP / 2, y + 0.05)
        d.via(x, y_stack)
        d.via(x, y_stack, "via2")
        d.box("m3", x - 0.15, track_y[net], x + 0.15, y_stack)
        d.via(x, track_y[net], "via2")
    for net, x in cap_feeds:
        d.box("m3", x - 0.15, track_y[net], x + 0.15, y_stack)
        d.via(x, track_y[net], "via2")
    for net, xs in out.left_reach.items():
        for x in xs:
            d.via(x, track_y[net])
    for net in ("gate_p", "gate_n"):
        x = gate_x[net]
        d.box("m1", x - STRAP / 2, track_y[net] - 0.13, x + STRAP / 2, track_y[net] + 0.13)

    # the output nets' labels
    for net, (x1, x2) in plates.items():
        d.label("m5", net, (x1 + x2) / 2, y_pins)
    for port in ports:
        if port not in track_y and port not in ("OUT", "PVDD", "PGND"):
            raise ValueError(f"port {port} has no track")

    path.parent.mkdir(parents=True, exist_ok=True)
    out.layout.write(str(path))
    return out


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)
