import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import (BAR, BAR_GAP, HVNTM_ENCLOSE, IMPLANT_ENCLOSE, LAYERS, ROW_BAR, SD_STRAP, SENSE_LINE, STRAP,  # noqa: E402
                     Drawer, FingerArray, Mos, snap)
from netlist import flat  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "power_stage.gds"

TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
CELL_GAP = 0.3
RING = 0.6
BLOCK_RING = 1.0
# output devices: fingers of 10 um between contacted bars, in rows of 16 for mp and 5 for mn,
# with the row slot SKIP left empty for the gate band
OUTPUT_FINGER = 10.0
PER_ROW = {"mp": 16, "mn": 5}
SKIP = 9
TRUNK = 4.0
# the output devices' rings are wide, so that a side's own m1 is a few ohms
OUTPUT_RING = 2.0
GATES = ("gate_p", "gate_n")
SENSE = {"gate_p": "gate_p~sense", "gate_n": "gate_n~sense"}
GATE_TRACK = 2.5
GATE_RISER = 0.5
BAND_FOOT = 0.8
BAND_SPACE = 0.3
RAIL = 3.0
RAIL_SPACE = 0.6
# at least this far apart, centre to centre, for m3 lines with their via pads
M3_PITCH = 0.72
# output buses: stripes across the fingers, plates beside the devices
STRIPE = 2.0
STRIPE_GAP = 0.5
PVDD_PLATE = 8.0
PGND_PLATE = 4.0
VIA_GRID = 0.8


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("power_stage")
        self.draw = Drawer(self.layout, self.top)
        # (net, x, y) of the pins reached on m1 from below the channel
        self.lower = []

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
    """res_high_po units standing side by side from x0 away from gate_x, chained by m1 at their heads;
    first net to gate_x, PVDD down to the ring at y = ring."""
    heads = {}
    step = -1.5 if gate_x > x0 else 1.5
    for k, (name, model, (first, second, body), sizes) in enumerate(resistors):
        if body != "PVDD":
            raise ValueError(f"{name}: the hold resistors sit in mp's well, so their body must be PVDD")
        w, length = sizes["w"], sizes["l"]
        x = x0 + step * k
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
    left, right = min(x0, x0 + step * (len(resistors) - 1)) - 0.175, max(x0, x0 + step * (len(resistors) - 1)) + 0.175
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
    """Stripes in m2 to m4 across each device's rows, its two nets in turn, each run out to its net's plate.

    sides: (left net, right net, {net: [(x, y1, y2) of each strap]}) for each device; plates: {net: (x1, x2)} in m2 to m5.
    m2, m3 and their vias stay out of keepout, where the gate tracks cross. Returns the number of vias on each strap.
    """
    dbu = d.layout.dbu
    hole = db.Region(db.DBox(*keepout).to_itype(dbu))

    def stack(box, vias, top):
        for layer in ("m2", "m3"):
            d.cell.shapes(d.layout.layer(*LAYERS[layer])).insert(db.Region(db.DBox(*box).to_itype(dbu)) - hole)
        d.cuts("via2", *vias, 0.2, VIA_GRID, 0.1, 0.1, keepout)
        d.cuts("via3", *vias, 0.2, VIA_GRID, 0.1, 0.1, keepout)
        d.box("m4", *box)
        if top:
            d.box("m5", *box)
            d.cuts("via4", *box, 0.8, 2 * VIA_GRID, 0.35, 0.35)

    for net, (x1, x2) in plates.items():
        stack((x1, y_low, x2, y_high), (x1, y_low, x2, y_high), True)
    landed = {}
    for left, right, straps in sides:
        y, k = y_low, 0
        while y + STRIPE <= y_high + 1e-6:
            net = (left, right)[k % 2]
            xs = [x for x, _, _ in straps[net]]
            # the cuts stop short of the plate, which has its own
            if net == left:
                box, vias = (plates[net][0], y, max(xs) + 0.2, y + STRIPE), (plates[net][1] + 0.1, y, max(xs) + 0.2, y + STRIPE)
            else:
                box, vias = (min(xs) - 0.2, y, plates[net][1], y + STRIPE), (min(xs) - 0.2, y, plates[net][0] - 0.1, y + STRIPE)
            stack(box, vias, False)
            for x, y1, y2 in straps[net]:
                low, high = max(y, y1), min(y + STRIPE, y2)
                count = 0
                if high - low >= 0.35 and clear_of((x - SD_STRAP / 2, low, x + SD_STRAP / 2, high), keepout):
                    count = d.cuts("via", x - SD_STRAP / 2, low, x + SD_STRAP / 2, high, 0.15, 0.32, 0.175, 0.1)
                landed[(net, x, y1)] = landed.get((net, x, y1), 0) + count
            y, k = snap(y + STRIPE + STRIPE_GAP), k + 1
    return landed


def tie(d, side, plate):
    """m2 over a ring's side with a via array, and via2 up to m3 where the plate is m3; returns the number of vias."""
    d.box("m2", *side)
    count = d.cuts("via", *side, 0.15, 0.32, 0.1, 0.1)
    if plate == "m3":
        d.cuts("via2", *side, 0.2, 0.4, 0.1, 0.1)
    return count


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

    # the devices that drive the output gates open the rows, next to the output devices, so that the gate
    # tracks are short; the latches sit at the far end, away from the charge that OUT injects below ground,
    # and the ready sensors' high-voltage devices close the rows next to their low-voltage halves
    def place_order(device):
        name, _, (drain, _, source, _), _ = device
        if name.startswith("xready_"):
            return 3
        if name.startswith("xshift_"):
            return 2
        return 0 if {drain, source} & set(GATES) else 1

    ordered = sorted(small, key=place_order)
    drivers = {device[0] for device in small if place_order(device) == 0}
    groups = {
        "hv_n": [mos(x) for x in ordered if x[1].endswith("nfet_g5v0d10v5")],
        "hv_p": [mos(x) for x in ordered if x[1].endswith("pfet_g5v0d10v5")],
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
    # the ready sensors read each gate on a line of its own from the far end of the output device
    sensors = {m.name: SENSE[m.gate] for group in groups.values() for m in group if m.gate in SENSE and m.name.startswith("xready_")}
    if sorted(sensors.values()) != sorted(SENSE.values()):
        raise ValueError(f"the ready sensors' gates are {sensors}, not one on each output gate")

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
    # both high-voltage rows end together, and their gate drivers start both at x = 0
    lead = {group: sum(1 for m in groups[group] if m.name in drivers) for group in groups}
    for group, x in (("hv_n", 0.0), ("lv_n", lv_start), ("hv_p", 0.0), ("lv_p", lv_start)):
        start = x
        for number, m in enumerate(groups[group]):
            if group.startswith("hv") and number == lead[group]:
                x = max(x, longest - sum(each.width + gaps[group] for each in groups[group][number:]))
            # each latch's cross-coupled pair stands side by side in mirror
            mirror = m.name.endswith(("_xpqb", "_xnqb"))
            x += 0.1 if mirror else 0.0
            if group.endswith("_n"):
                pins, _ = out.place(m, x + m.width if mirror else x, -m.w, mirror_x=mirror)
                if m.name in sensors:
                    pins[-1] = (sensors[m.name], pins[-1][1])
                out.lower += [(net, p.x, p.y) for net, p in pins]
            else:
                pmos_places.append((m, x, mirror))
            x += m.width + gaps[group]
        rows[group] = (start, x - gaps[group] + CELL_GAP)
    upper_local = []

    # gate band at the channel's foot: each gate's drive track and its sense track
    band = {}
    y = BAND_FOOT
    for net, width in (("gate_n", GATE_TRACK), (SENSE["gate_n"], TRACK_WIDTH), ("gate_p", GATE_TRACK), (SENSE["gate_p"], TRACK_WIDTH)):
        band[net] = (snap(y + width / 2), width)
        y = snap(y + width + BAND_SPACE)
    band_top = y - BAND_SPACE

    # the channel's nets, to size it: every pin of both rows, taps and capacitors
    nets = sorted({net for net, _, _ in out.lower} | {m.gate for m, _, _ in pmos_places} | {m.drain for m, _, _ in pmos_places}
                  | {m.source for m, _, _ in pmos_places} | {net for c in caps for net in c[2]} | {"VSS", "VPWR", "VDD"})
    nets = [net for net in nets if net not in band]
    estimate = len(nets) + 4
    channel_bottom = snap(band_top + BAND_SPACE + TRACK_WIDTH / 2)
    y_stack = channel_bottom + estimate * TRACK_PITCH + 0.8
    y_pmos = y_stack + 0.9

    for m, px, mirror in pmos_places:
        pins, _ = out.place(m, px + m.width if mirror else px, y_pmos + m.w, mirror_x=mirror, mirror_y=True)
        if m.name in sensors:
            pins[-1] = (sensors[m.name], pins[-1][1])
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

    # output devices left of the rows
    arrays = {}
    for key, model, drain, gate, source, body in (("mp", "sky130_fd_pr__pfet_g5v0d10v5", "OUT", "gate_p", "PVDD", "PVDD"),
                                                  ("mn", "sky130_fd_pr__nfet_g5v0d10v5", "OUT", "gate_n", "PGND", "VSS")):
        found = [x for x in outputs if x[0] == f"x{key}"]
        if len(found) != 1:
            raise ValueError(f"the schematic has {len(found)} instances x{key}, not one")
        name, found_model, nets_found, sizes = found[0]
        if found_model != model or tuple(nets_found) != (drain, gate, source, body):
            raise ValueError(f"x{key} is {found_model} on {nets_found}")
        if abs(sizes["w"] - OUTPUT_FINGER) > 1e-6 or sizes["l"] != 0.5:
            raise ValueError(f"x{key} has fingers of w = {sizes['w']}, l = {sizes['l']}, not {OUTPUT_FINGER} and 0.5")
        count = int(sizes.get("m", 1))
        if count % PER_ROW[key]:
            raise ValueError(f"x{key}'s {count} fingers do not fill rows of {PER_ROW[key]}")
        arrays[key] = FingerArray(key, model, drain, gate, source, body, OUTPUT_FINGER, 0.5, PER_ROW[key], count // PER_ROW[key], TRUNK, SKIP)
    mp, mn = arrays["mp"], arrays["mn"]
    if (mp.slots, mp.pitch) != (mn.slots, mn.pitch):
        raise ValueError("mp and mn must have the same row slots, so that the gate band crosses both in their empty slot")

    # the gate band crosses both devices in their empty slot; m2 and m3 of the stripes and plates are cleared there,
    # with its ends in the gaps between stripes
    pitch = STRIPE + STRIPE_GAP
    k1 = snap(BAND_FOOT - 0.45)
    k2 = snap(k1 + math.ceil((band_top + 0.3 - k1) / pitch) * pitch)
    gap1, gap2 = mp.gap()
    y_out = snap((k1 + k2) / 2 - (gap1 + gap2) / 2)
    if not (y_out + gap1 <= k1 and k2 <= y_out + gap2):
        raise ValueError(f"the gate band ({k1}, {k2}) does not fit the output devices' empty slot")
    anchor = k1 + STRIPE_GAP / 2
    first_row = y_out + mp.row(mp.filled()[0])[0]
    last_row = y_out + mp.row(mp.filled()[-1])[1]
    y_low = snap(anchor - math.ceil((anchor - first_row) / pitch) * pitch)
    y_high = snap(y_low + math.ceil((last_row - y_low - STRIPE) / pitch) * pitch + STRIPE)
    bus_low, bus_high = min(y_low, y_out) - 1.0, max(y_high, y_out + mp.height) + 1.0

    block_left = -4.0
    x_mn_right = block_left - 14.0 - PGND_PLATE
    # each gate trunk faces its device's source plate, so that the gate's wiring couples to the source and not to OUT:
    # mn is mirrored with its trunk towards PGND, mp is not, with its trunk and its gate hold resistors towards PVDD
    hold_width = 1.5 * len(resistors) + 1.0
    x_mp_left = x_mn_right - mn.width - 0.7 - 18.6 - 0.3 - mp.width
    straps, trunks, sense_x = {}, {}, {}
    for key, array, x_origin, mirror in (("mp", mp, x_mp_left, False), ("mn", mn, x_mn_right, True)):
        cell = out.layout.create_cell(array.name)
        pieces = array.draw(out.layout, cell)
        sign = -1 if mirror else 1
        out.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, x_origin, y_out)))
        for net, x, y1, y2 in pieces:
            straps.setdefault(key, {}).setdefault(net, []).append((snap(x_origin + sign * x), snap(y_out + y1), snap(y_out + y2)))
        trunks[array.gate] = tuple(sorted((x_origin + sign * array.trunk_x, x_origin + sign * (array.trunk_x + array.trunk))))
        sense_x[array.gate] = x_origin + sign * SENSE_LINE / 2

    # rings: mp in its own well with an n ring on PVDD and a p ring outside, mn in a p ring with a well ring outside
    w = OUTPUT_RING
    # 0.3 um on the right keeps every p diffusion of mp within 15 um of its well ring (latch-up rule LU.3)
    mp_box = (x_mp_left - hold_width - 0.7, bus_low - 0.9, x_mp_left + mp.width + 0.3, bus_high + 0.9)
    hold_y = y_out + 20.0
    if hold_y + max(r[3]["l"] for r in resistors) + 3.0 > k1:
        raise ValueError("the hold resistors reach the gate band, where mp's sense line starts")
    hold_resistors(d, resistors, x_mp_left - 1.6, hold_y, (trunks["gate_p"][0] + trunks["gate_p"][1]) / 2, mp_box[1] - w / 2)
    mp_n = out.ring(*mp_box, "n", w)
    d.box("nwell", mp_n[0] - 0.4, mp_n[1] - 0.4, mp_n[2] + 0.4, mp_n[3] + 0.4)
    mp_p = out.ring(mp_n[0] - 1.4, mp_n[1] - 1.4, mp_n[2] + 1.4, mp_n[3] + 1.4, "p", w)
    mn_box = (x_mn_right - mn.width - 0.7, bus_low - 0.9, x_mn_right + 0.7, bus_high + 0.9)
    mn_p = out.ring(*mn_box, "p", w)
    well = (mn_p[0] - 1.4, mn_p[1] - 1.4, mn_p[2] + 1.4, mn_p[3] + 1.4)
    mn_n = out.ring(*well, "n", w)
    for x1, y1, x2, y2 in ((mn_n[0] - 0.33, mn_n[1] - 0.33, mn_n[2] + 0.33, well[1] + 0.33),
                           (mn_n[0] - 0.33, well[3] - 0.33, mn_n[2] + 0.33, mn_n[3] + 0.33),
                           (mn_n[0] - 0.33, mn_n[1] - 0.33, well[0] + 0.33, mn_n[3] + 0.33),
                           (well[2] - 0.33, mn_n[1] - 0.33, mn_n[2] + 0.33, mn_n[3] + 0.33)):
        d.box("nwell", x1, y1, x2, y2)
    d.box("hvntm", mn_box[0] + 0.1, y_out - HVNTM_ENCLOSE, mn_box[2] - 0.1, y_out + mn.height + HVNTM_ENCLOSE)

    # output buses
    if not (max(x for x, _, _ in straps["mp"]["PVDD"]) > max(x for x, _, _ in straps["mp"]["OUT"])
            and min(x for x, _, _ in straps["mp"]["PVDD"]) < min(x for x, _, _ in straps["mp"]["OUT"])
            and min(x for x, _, _ in straps["mn"]["OUT"]) < min(x for x, _, _ in straps["mn"]["PGND"])
            and max(x for x, _, _ in straps["mn"]["PGND"]) > max(x for x, _, _ in straps["mn"]["OUT"])):
        raise ValueError("the output devices' outer straps are not PVDD on both sides of mp and OUT left of mn, PGND right")
    # the source plates end short of the gate trunks, which only the stripes cross
    plates = {
        "PVDD": (mp_p[0] - PVDD_PLATE, min(trunks["gate_p"][0], sense_x["gate_p"] - SENSE_LINE / 2) - 0.5),
        "OUT": (max(x for x, _, _ in straps["mp"]["PVDD"]) + 0.7, min(x for x, _, _ in straps["mn"]["OUT"]) + 0.2),
        "PGND": (max(trunks["gate_n"][1], sense_x["gate_n"] + SENSE_LINE / 2) + 0.5, block_left - 1.6),
    }
    keepout = (min(trunks["gate_p"][0], sense_x["gate_p"]) - 1.0, k1, block_left, k2)
    landed = output_buses(d, [("PVDD", "OUT", straps["mp"]), ("OUT", "PGND", straps["mn"])], plates, y_low, y_high, keepout)
    bare = [place for place, count in landed.items() if count == 0]
    if bare:
        raise ValueError(f"{len(bare)} source or drain straps reach no stripe of their net, the first at {bare[0]}")
    y_pins = snap((y_low + y_high) / 2)

    # sense lines: from the far end of each gate trunk back to the gate band, on m1 beside the trunk
    far = y_out + mp.height if y_out + mp.height - k2 > k1 - y_out else y_out
    if far == y_out:
        raise ValueError("the sense lines must rise to the top of the output devices, clear of mp's hold resistors")
    bar_middle = far - ROW_BAR / 2
    for gate, (t1, t2) in trunks.items():
        x = sense_x[gate]
        track = band[SENSE[gate]][0]
        d.box("m1", x - SENSE_LINE / 2, track - 0.2, x + SENSE_LINE / 2, bar_middle + 0.25)
        d.box("m1", min(x - SENSE_LINE / 2, t2 - 0.1), bar_middle - 0.25, max(x + SENSE_LINE / 2, t1 + 0.1), bar_middle + 0.25)

    # block ring around the high-voltage rows and the capacitors
    # the top edge keeps the VSS plate above it 1.34 um from the capacitors
    block = (block_left, n_tap_y - 1.2, max(rows["hv_n"][1], rows["hv_p"][1], cursor) + 1.0, cap_y + 6.0)
    block_ring = out.ring(*block, "p", BLOCK_RING)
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

    # supply rails at the right end: VSS on m3, VPWR on m2, each from the lowest ring to the highest
    x_end = snap(max(rows["lv_n"][1], rows["lv_p"][1], block_ring[2]) + 2.0 + RAIL)
    vss_x = (x_end - RAIL, x_end)
    vpwr_x = (x_end + RAIL_SPACE, x_end + RAIL_SPACE + RAIL)

    # channel: the gate band, then one m2 track a net, shared by nets whose spans do not overlap
    reach = {}
    for net, x, _ in out.lower + feeds_lower:
        reach.setdefault(net, []).append(x)
    for net, x, _ in upper_local + feeds_upper:
        reach.setdefault(net, []).append(x)
    for net, x in cap_feeds:
        reach.setdefault(net, []).append(x)
    reach.setdefault("VSS", []).append(vss_x[1] - 0.4)
    reach.setdefault("VPWR", []).append(vpwr_x[1] - 0.4)
    landings = {"gate_p": trunks["gate_p"], "gate_n": trunks["gate_n"], SENSE["gate_p"]: sense_x["gate_p"], SENSE["gate_n"]: sense_x["gate_n"]}
    for net, where in landings.items():
        reach.setdefault(net, []).append(where[0] if isinstance(where, tuple) else where)
    spans = sorted((min(xs) - 0.4, max(xs) + 0.4, net) for net, xs in reach.items() if (len(xs) > 1 or net in ports) and net not in band)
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
    widths = {net: TRACK_WIDTH for net in track_y}
    for net, (y, width) in band.items():
        track_y[net], widths[net] = y, width
        xs = reach[net]
        spans.append((min(xs) - 0.4, max(xs) + 0.4, net))
    for left, right, net in spans:
        y = track_y[net]
        d.box("m2", left, y - widths[net] / 2, right, y + widths[net] / 2)
        if net in ports and net not in ("VSS", "VPWR"):
            d.label("m2", net, left + 0.2, y)

    def lower(net):
        return track_y[net] - widths[net] / 2, track_y[net] + widths[net] / 2

    # the gates' drivers land on their tracks with wide risers and via columns
    half = GATE_RISER / 2
    for net, x, y in out.lower + feeds_lower:
        if net in band:
            t1, t2 = lower(net)
            d.box("m1", x - half, y - 0.05, x + half, t2)
            d.cuts("via", x - half, t1, x + half, t2, 0.15, 0.32, 0.085, 0.1)
        else:
            d.box("m1", x - STRAP / 2, y - 0.05, x + STRAP / 2, track_y[net] + 0.13)
            d.via(x, track_y[net])
    for net, x, y in upper_local + feeds_upper:
        if net in band:
            t1, t2 = lower(net)
            d.box("m1", x - half, y_stack - 0.6, x + half, y + 0.05)
            d.box("m2", x - half, y_stack - 0.6, x + half, y_stack + 0.6)
            d.cuts("via", x - half, y_stack - 0.6, x + half, y_stack + 0.6, 0.15, 0.32, 0.1, 0.1)
            d.cuts("via2", x - half, y_stack - 0.6, x + half, y_stack + 0.6, 0.2, 0.4, 0.1, 0.1)
            d.box("m3", x - half, t1 - 0.05, x + half, y_stack + 0.6)
            d.cuts("via2", x - half, t1, x + half, t2, 0.2, 0.4, 0.085, 0.1)
            continue
        d.box("m1", x - STRAP / 2, y_stack - 0.13, x + STRAP / 2, y + 0.05)
        d.via(x, y_stack)
        d.via(x, y_stack, "via2")
        d.box("m3", x - 0.15, track_y[net], x + 0.15, y_stack)
        d.via(x, track_y[net], "via2")
    for net, x in cap_feeds:
        d.box("m3", x - 0.15, track_y[net], x + 0.15, y_stack)
        d.via(x, track_y[net], "via2")
    for net, where in landings.items():
        t1, t2 = lower(net)
        if isinstance(where, tuple):
            d.cuts("via", where[0], t1, where[1], t2, 0.15, 0.32, 0.1, 0.1)
        else:
            d.via(where, track_y[net])

    # over the output devices the drive tracks run in m3 as well, where the stripes leave the band free
    for net in GATES:
        t1, t2 = lower(net)
        d.box("m3", trunks[net][0], t1, block_left - 0.6, t2)
        d.cuts("via2", trunks[net][0], t1, block_left - 0.6, t2, 0.2, 0.4, 0.1, 0.1)

    # ring ties: m2 over every side clear of the plates, with via arrays, into the supply's own metal
    top_outer, bottom_outer = mp_p[3], mp_p[1]
    vias = {}
    # mp's well ring: its left side under the PVDD plate, the top and bottom sides into the plate's m2
    vias["mp well ring to PVDD"] = (tie(d, (mp_n[0], mp_n[1] + w, mp_n[0] + w, mp_n[3] - w), "m2")
                                    + tie(d, (mp_n[0], mp_n[3] - w, mp_n[2], mp_n[3]), "m2")
                                    + tie(d, (mp_n[0], mp_n[1], mp_n[2], mp_n[1] + w), "m2"))
    d.box("m2", plates["PVDD"][0], mp_n[1], plates["PVDD"][1], y_low)
    d.box("m2", plates["PVDD"][0], y_high, plates["PVDD"][1], mp_n[3])
    # VSS: m3 over the top and bottom of everything, and down over the block to its ring
    for ring_box, name in ((mp_p, "mp p ring to VSS"), (mn_p, "mn p ring to VSS"), (block_ring, "block ring to VSS")):
        width = BLOCK_RING if ring_box is block_ring else w
        vias[name] = (tie(d, (ring_box[0], ring_box[3] - width, ring_box[2], ring_box[3]), "m3")
                      + tie(d, (ring_box[0], ring_box[1], ring_box[2], ring_box[1] + width), "m3"))
    for sign, edge, inner, ring_edge in ((1, top_outer, bus_high + 0.9, block_ring[3] - BLOCK_RING),
                                         (-1, bottom_outer, bus_low - 0.9, block_ring[1] + BLOCK_RING)):
        far_edge = edge + sign * (RAIL_SPACE + RAIL + 0.4)
        d.box("m3", mp_p[0], inner, vss_x[1], far_edge)
        d.box("m3", block_ring[0], ring_edge, vss_x[1], inner)
        # VPWR: m2 from mn's well ring out to a rail beyond the outer rings
        rail = edge + sign * (RAIL_SPACE + RAIL)
        d.box("m2", mn_n[0], edge - sign * w, vpwr_x[1], rail)
    vias["mn well ring to VPWR"] = (tie(d, (mn_n[0], mn_n[3] - w, mn_n[2], mn_n[3]), "m2")
                                    + tie(d, (mn_n[0], mn_n[1], mn_n[2], mn_n[1] + w), "m2"))
    d.box("m3", vss_x[0], bottom_outer - RAIL_SPACE - RAIL - 0.4, vss_x[1], top_outer + RAIL_SPACE + RAIL + 0.4)
    d.box("m2", vpwr_x[0], bottom_outer - RAIL_SPACE - RAIL, vpwr_x[1], top_outer + RAIL_SPACE + RAIL)
    t1, t2 = lower("VSS")
    d.cuts("via2", vss_x[0], t1, vss_x[1], t2, 0.2, 0.4, 0.1, 0.05)
    # VSS and VPWR have their pins on their rails
    d.label("m3", "VSS", mp_p[0] + 1.0, top_outer + RAIL_SPACE + RAIL / 2)
    d.label("m2", "VPWR", vpwr_x[1] - RAIL / 2, top_outer + RAIL_SPACE + RAIL / 2)
    for name, count in vias.items():
        print(f"{name}: {count} vias")

    # the output nets' labels
    for net, (x1, x2) in plates.items():
        d.label("m5", net, (x1 + x2) / 2, y_pins)
    for port in ports:
        if port not in track_y and port not in ("OUT", "PVDD", "PGND"):
            raise ValueError(f"port {port} has no track")

    path.parent.mkdir(parents=True, exist_ok=True)
    out.layout.write(str(path))
    out.ring_vias = vias
    return out


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)
