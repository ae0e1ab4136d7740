import math
import os
import re
import sys
from pathlib import Path

# one thread, as for every other job on this machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import LABEL, LAYERS  # noqa: E402

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
METALS = ("m1", "m2", "m3", "m4", "m5")
# the lines of the extraction section of Magic's tech file that give each sheet and cut resistance
TECH_LINES = {
    "poly": r"resist\s+\(allpolynonres\)/active", "li": r"resist\s+\(allli\)/locali",
    "m1": r"resist\s+\S+/metal1", "m2": r"resist\s+\S+/metal2", "m3": r"resist\s+\S+/metal3",
    "m4": r"resist\s+\S+/metal4", "m5": r"resist\s+\S+/metal5",
    "licon": r"contact\s+pc,xpc", "mcon": r"contact\s+mcon", "via": r"contact\s+m2c", "via2": r"contact\s+m3c",
    "via3": r"contact\s+via3", "via4": r"contact\s+via4",
}
# the longest piece of strap between two nodes, um
STEP = 1.0
# nets in the order printed, from the supply to ground
ORDER = ("PVDD", "OUT", "PGND")
# transistors at least this wide (um) are the output devices' fingers
WIDE = 50.0


class MeasureError(Exception):
    pass


def sheets(tech=TECH):
    """Ohms per square of poly, li and each metal, and ohms per cut of each contact and via (licon on poly only),
    from the nominal style of the kit's Magic tech file, which comes first."""
    text = Path(tech).read_text(errors="replace")
    found = {}
    for name, line in TECH_LINES.items():
        match = re.search(rf"^\s*{line}\s+([0-9.]+)", text, re.M)
        if not match:
            raise MeasureError(f"{tech} gives no resistance for {name}")
        found[name] = float(match[1]) / 1000
    return found


class Network:
    def __init__(self):
        self.index, self.links = {}, []

    def node(self, key):
        return self.index.setdefault(key, len(self.index))

    def link(self, a, b, ohms, kind):
        if ohms <= 0:
            raise MeasureError(f"a link of {ohms} ohm between {a} and {b}")
        self.links.append((self.node(a), self.node(b), ohms, kind))

    def power(self, currents, ground):
        """Power in each kind of link for currents (A) injected at nodes and drawn out at ground."""
        size = len(self.index)
        conductance = np.zeros((size, size))
        for a, b, ohms, _ in self.links:
            conductance[a, a] += 1 / ohms
            conductance[b, b] += 1 / ohms
            conductance[a, b] -= 1 / ohms
            conductance[b, a] -= 1 / ohms
        injected = np.zeros(size)
        for key, amps in currents.items():
            injected[self.index[key]] += amps
        keep = [n for n in range(size) if n != self.index[ground]]
        volts = np.zeros(size)
        try:
            volts[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], injected[keep])
        except np.linalg.LinAlgError as error:
            raise MeasureError("a strap has no metal path to its pin") from error
        parts = {}
        for a, b, ohms, kind in self.links:
            parts[kind] = parts.get(kind, 0.0) + (volts[a] - volts[b]) ** 2 / ohms
        return parts


class Drawn:
    def __init__(self, gds):
        if not Path(gds).is_file():
            raise MeasureError(f"no layout at {gds}")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.regions = {}
        self.labels = {}
        shapes = self.top.begin_shapes_rec(self.layout.layer(*LABEL["m5"]))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp
                self.labels[shape.text.string] = (point.x * self.dbu, point.y * self.dbu)
            shapes.next()

    def region(self, layer):
        if layer not in self.regions:
            self.regions[layer] = db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return self.regions[layer]

    def box(self, x1, y1, x2, y2):
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.dbu))

    def slabs(self, region):
        """Horizontal slabs (x1, y1, x2, y2) of a rectilinear region."""
        found = []
        for polygon in region.each():
            for part in polygon.decompose_trapezoids():
                box = part.bbox().to_dtype(self.dbu)
                found.append((box.left, box.bottom, box.right, box.top))
        return found

    def across(self, layer, x1, y1, x2, y2):
        """Metal of a layer in a box, as its area over the box's height (its mean width)."""
        return (self.region(layer) & self.box(x1, y1, x2, y2)).area() * self.dbu ** 2 / (y2 - y1)

    def present(self, layer, x, y):
        return not (self.region(layer) & self.box(x - 0.01, y - 0.01, x + 0.01, y + 0.01)).is_empty()


def _clusters(values, gap):
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= gap:
            groups[-1].append(value)
        else:
            groups.append([value])
    return groups


def _plates(drawn):
    nets = {}
    for name, (x, y) in drawn.labels.items():
        plate = drawn.region("m5").interacting(drawn.box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))
        metal = drawn.region("m3").interacting(plate)
        if plate.is_empty() or metal.is_empty():
            raise MeasureError(f"the label {name} lies on no plate of m3 and m5")
        nets[name] = (plate.bbox().to_dtype(drawn.dbu), metal, drawn.slabs(metal))
    if len(nets) < 2:
        raise MeasureError(f"{len(nets)} labelled plates on m5, and a device needs two")
    return nets


def output_devices(drawn, nets):
    """The diffusions under a labelled net's stripes, as rows of one device each where their ends line up."""
    devices = {}
    for diffusion in drawn.region("diff").each():
        area = diffusion.bbox().to_dtype(drawn.dbu)
        if not any(not (metal & drawn.box(area.left, area.bottom, area.right, area.top)).is_empty() for _, metal, _ in nets.values()):
            continue
        devices.setdefault((round(area.left, 3), round(area.right, 3)), []).append(area)
    if not devices:
        raise MeasureError("no diffusion lies under a labelled net's stripes")
    return [sorted(rows, key=lambda row: row.bottom) for _, rows in sorted(devices.items())]


def paths(gds, tech=TECH):
    """For each output device: its two labelled nets and the power-equivalent metal resistance (ohm) of each, by part."""
    ohms = sheets(tech)
    drawn = Drawn(gds)
    nets = _plates(drawn)
    return [_device(drawn, ohms, nets, rows) for rows in output_devices(drawn, nets)]


def _device(drawn, ohms, nets, rows):
    straps = {}
    for area in rows:
        low, high = area.bottom, area.top
        inside = drawn.box(area.left, low, area.right, high)
        gates = sorted(box.center().x for box in ((drawn.region("poly") & inside).each()) for box in [box.bbox().to_dtype(drawn.dbu)])
        if not gates:
            raise MeasureError(f"the diffusion at {area} has no gate")
        reach = min((b - a for a, b in zip(gates, gates[1:])), default=area.width()) * 0.75
        for strap in (drawn.region("m1") & drawn.box(area.left, low - 1.0, area.right, high + 1.0)).merged().each():
            box = strap.bbox().to_dtype(drawn.dbu)
            if box.height() < 0.8 * (high - low):
                continue
            cuts = [cut.bbox().to_dtype(drawn.dbu) for cut in drawn.region("via").interacting(db.Region(strap)).each()]
            owners = {name for name, (_, metal, _) in nets.items() for cut in cuts
                      if not (metal & drawn.box(cut.left, cut.bottom, cut.right, cut.top)).is_empty()}
            if len(owners) != 1:
                raise MeasureError(f"the strap at x = {box.center().x:.3f}, y = {box.center().y:.3f} reaches {len(owners)} labelled nets")
            # each strap carries the current of the fingers beside it, in proportion to their width
            weight = sum(abs(gate - box.center().x) < reach for gate in gates) * (high - low)
            mcons = (drawn.region("mcon") & db.Region(strap)).count()
            straps.setdefault(owners.pop(), []).append((strap, box, [c.center().y for c in cuts], weight, mcons, low, high))
    if len(straps) != 2:
        raise MeasureError(f"the device at {rows[0]} has straps on {len(straps)} labelled nets, not 2")
    box = (rows[0].left, min(row.bottom for row in rows), rows[0].right, max(row.top for row in rows))
    result = {"box": box, "rows": len(rows), "nets": {}}
    for name, found in straps.items():
        total = sum(strap[3] for strap in found)
        result["nets"][name] = _net(drawn, ohms, nets[name], name, found, total)
    return result


def _net(drawn, ohms, net, name, straps, total):
    plate, metal, slabs = net
    network, currents = Network(), {}
    stripes = {}
    mcon_power = 0.0
    for number, (strap, box, cut_ys, weight, mcons, low, high) in enumerate(straps):
        x = box.center().x
        share = weight / total
        if mcons:
            mcon_power += share ** 2 * ohms["mcon"] / mcons
        sites = [(sum(group) / len(group), len(group)) for group in _clusters(cut_ys, 0.5)]
        ys = sorted({*np.arange(low, high, STEP), high, *(y for y, _ in sites)})
        widths = drawn.slabs(db.Region(strap))
        for a, b in zip(ys, ys[1:]):
            middle = (a + b) / 2
            width = max((x2 - x1 for x1, y1, x2, y2 in widths if y1 <= middle <= y2), default=0.0)
            if width <= 0:
                raise MeasureError(f"the strap at x = {x:.3f} breaks at y = {middle:.3f}")
            network.link(("strap", number, a), ("strap", number, b), ohms["m1"] * (b - a) / width, "m1")
            # the device's current enters along the diffusion, shared between a piece's ends
            for end in (a, b):
                currents[("strap", number, end)] = currents.get(("strap", number, end), 0.0) + share * (b - a) / (high - low) / 2
        for y, count in sites:
            slab = next((s for s in slabs if s[0] <= x <= s[2] and s[1] <= y <= s[3]), None)
            if slab is None:
                raise MeasureError(f"the vias at ({x:.3f}, {y:.3f}) land on no stripe of {name}")
            network.link(("strap", number, y), ("stripe", slab[1], x), ohms["via"] / count, "via")
            stripes.setdefault((slab[1], slab[3]), set()).add(x)
    # stripes run sideways to the plate's edge, with m2 to m4 in parallel where each is drawn
    junctions = []
    for (y1, y2), xs in stripes.items():
        middle = (y1 + y2) / 2
        edge = plate.right if plate.right <= min(xs) else plate.left
        points = sorted({*xs, edge})
        for a, b in zip(points, points[1:]):
            centre = (a + b) / 2
            siemens = sum((y2 - y1) / ohms[layer] for layer in ("m2", "m3", "m4") if drawn.present(layer, centre, middle))
            network.link(("stripe", y1, a), ("stripe", y1, b), (b - a) / siemens, "stripes")
        network.link(("stripe", y1, edge), ("plate", middle), 1e-6, "stripes")
        junctions.append(middle)
    # the plate carries the current along its height to the pin, taken as a line across the plate at the label
    pin = drawn.labels[name][1]
    points = sorted({*junctions, pin})
    for a, b in zip(points, points[1:]):
        siemens = sum(drawn.across(layer, plate.left, a, plate.right, b) / ohms[layer] for layer in ("m2", "m3", "m4", "m5"))
        network.link(("plate", a), ("plate", b), (b - a) / siemens, "plates")
    parts = network.power(currents, ("plate", pin))
    parts["mcon"] = mcon_power
    return parts


# the gate's conductors from poly to m5, each cut with the two layers that it joins
CONDUCTORS = ("poly", "li", "m1", "m2", "m3", "m4", "m5")
CUTS = {"licon": ("poly", "li"), "mcon": ("li", "m1"), "via": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}
# the longest piece of a wire between two nodes, um: fine along a gate finger, where the current enters
GATE_STEP = 0.5
WIRE_STEP = 2.0


def _trace(drawn, seed):
    """The gate's net: for each conductor, the polygons joined to the poly of seed through the cuts; poly of a
    resistor's body does not conduct. Also the licons to diffusion that the net's li reaches, its drivers' terminals."""
    poly = drawn.region("poly") - drawn.region("polyres")
    whole = {layer: poly if layer == "poly" else drawn.region(layer) for layer in CONDUCTORS}
    on_poly = drawn.region("licon").interacting(poly)
    cuts = {cut: on_poly if cut == "licon" else drawn.region(cut) for cut in CUTS}
    found = {layer: db.Region() for layer in CONDUCTORS}
    found["poly"] = poly.interacting(seed)
    sizes = None
    while sizes != [found[layer].count() for layer in CONDUCTORS]:
        sizes = [found[layer].count() for layer in CONDUCTORS]
        for cut, (lower, upper) in CUTS.items():
            found[upper] = whole[upper].interacting(cuts[cut].interacting(found[lower])) + found[upper]
            found[lower] = whole[lower].interacting(cuts[cut].interacting(found[upper])) + found[lower]
        found = {layer: region.merged() for layer, region in found.items()}
    joined = {cut: cuts[cut].interacting(found[lower]).interacting(found[upper]) for cut, (lower, upper) in CUTS.items()}
    terminals = (drawn.region("licon") - on_poly).interacting(found["li"])
    return found, joined, terminals


class _Boxes:
    """The rectangles of the traced net, each a line of resistors along its longer side."""

    def __init__(self, drawn, found):
        self.boxes = []
        self.grid = {}
        for layer, region in found.items():
            for polygon in region.each():
                for part in polygon.decompose_trapezoids():
                    box = part.bbox().to_dtype(drawn.dbu)
                    if not part.is_box():
                        raise MeasureError(f"{layer} at {box} is not rectilinear")
                    self.add(layer, box.left, box.bottom, box.right, box.top)

    def add(self, layer, x1, y1, x2, y2):
        number = len(self.boxes)
        self.boxes.append((layer, x1, y1, x2, y2, "x" if x2 - x1 >= y2 - y1 else "y"))
        for gx in range(math.floor(x1 / 5), math.floor(x2 / 5) + 1):
            for gy in range(math.floor(y1 / 5), math.floor(y2 / 5) + 1):
                self.grid.setdefault((layer, gx, gy), []).append(number)

    def at(self, layer, x, y):
        for number in self.grid.get((layer, math.floor(x / 5), math.floor(y / 5)), []):
            _, x1, y1, x2, y2, _ = self.boxes[number]
            if x1 - 1e-6 <= x <= x2 + 1e-6 and y1 - 1e-6 <= y <= y2 + 1e-6:
                return number
        return None

    def position(self, number, x, y):
        _, x1, y1, x2, y2, axis = self.boxes[number]
        return round(min(max(x, x1), x2), 4) if axis == "x" else round(min(max(y, y1), y2), 4)


def gate(drawn, ohms, rows):
    """The resistance of an output device's gate from its pull-up and from its pull-down drivers to its fingers.

    The device's gate current enters every finger along its channel in proportion to the area, and leaves at the
    licons to p+ (pull-up) or n+ (pull-down) diffusion that the gate's net reaches, the drivers' terminals, taken as
    one node. For each side: the farthest finger's voltage per ampere of gate current, the power-equivalent
    resistance, and the latter by part.
    """
    diffusion = db.Region()
    for row in rows:
        diffusion += drawn.box(row.left, row.bottom, row.right, row.top)
    channel = drawn.region("poly") & diffusion
    if channel.is_empty():
        raise MeasureError(f"the device at {rows[0]} has no gate")
    found, joined, terminals = _trace(drawn, channel)
    sides = {"pull-up": terminals & drawn.region("psdm"), "pull-down": terminals & drawn.region("nsdm")}
    for side, contacts in sides.items():
        if contacts.is_empty():
            raise MeasureError(f"the gate of the device at {rows[0]} reaches no {side} driver's source or drain contact")
    return {side: _network(drawn, ohms, found, joined, contacts, channel) for side, contacts in sides.items()}


def _network(drawn, ohms, found, joined, terminals, channel):
    boxes = _Boxes(drawn, found)
    positions = [set() for _ in boxes.boxes]
    links, merges, feeds = [], [], []
    # pieces of one polygon meet along their shared horizontal edges
    edges = {}
    for number, (layer, x1, y1, x2, y2, _) in enumerate(boxes.boxes):
        edges.setdefault((layer, round(y1, 4)), []).append(number)
    for number, (layer, x1, y1, x2, y2, _) in enumerate(boxes.boxes):
        for other in edges.get((layer, round(y2, 4)), []):
            _, a1, _, a2, _, _ = boxes.boxes[other]
            low, high = max(x1, a1), min(x2, a2)
            if high > low:
                x = (low + high) / 2
                merges.append(((number, boxes.position(number, x, y2)), (other, boxes.position(other, x, y2))))
    # cuts join the pieces of two layers
    for cut, (lower, upper) in CUTS.items():
        for shape in joined[cut].each():
            centre = shape.bbox().to_dtype(drawn.dbu).center()
            a, b = boxes.at(lower, centre.x, centre.y), boxes.at(upper, centre.x, centre.y)
            if a is None or b is None:
                raise MeasureError(f"the {cut} at ({centre.x:.3f}, {centre.y:.3f}) lands on no traced {lower} or {upper}")
            links.append(((a, boxes.position(a, centre.x, centre.y)), (b, boxes.position(b, centre.x, centre.y)), ohms[cut], cut))
    # the drivers' terminals are the sink
    sinks = []
    for shape in terminals.each():
        centre = shape.bbox().to_dtype(drawn.dbu).center()
        number = boxes.at("li", centre.x, centre.y)
        if number is None:
            raise MeasureError(f"the licon at ({centre.x:.3f}, {centre.y:.3f}) lies on no traced li")
        sinks.append((number, boxes.position(number, centre.x, centre.y)))
    # the channel's current enters along each finger
    area = channel.area() * drawn.dbu ** 2
    for number, (layer, x1, y1, x2, y2, axis) in enumerate(boxes.boxes):
        if layer != "poly":
            continue
        for part in (channel & drawn.box(x1, y1, x2, y2)).each():
            box = part.bbox().to_dtype(drawn.dbu)
            if axis == "x":
                low, high, across = box.left, box.right, box.height()
            else:
                low, high, across = box.bottom, box.top, box.width()
            feeds.append((number, round(low, 4), round(high, 4), across / area))
    for a, b in merges:
        positions[a[0]].add(a[1])
        positions[b[0]].add(b[1])
    for a, b, _, _ in links:
        positions[a[0]].add(a[1])
        positions[b[0]].add(b[1])
    for number, at in sinks:
        positions[number].add(at)
    for number, low, high, _ in feeds:
        positions[number].update(round(value, 4) for value in np.arange(low, high, GATE_STEP))
        positions[number].update((low, high))

    # nodes: each box's positions, with the longest pieces split; merged nodes share one index
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    wires = []
    for number, (layer, x1, y1, x2, y2, axis) in enumerate(boxes.boxes):
        points = sorted(positions[number])
        if not points:
            continue
        filled = [points[0]]
        for value in points[1:]:
            pieces = math.ceil((value - filled[-1]) / WIRE_STEP - 1e-9)
            filled += [round(filled[-1] + (value - filled[-1]) * k / pieces, 4) for k in range(1, pieces)] + [value]
        positions[number] = filled
        across = (y2 - y1) if axis == "x" else (x2 - x1)
        for a, b in zip(filled, filled[1:]):
            if b > a:
                wires.append(((number, a), (number, b), ohms[layer] * (b - a) / across, layer))
    for a, b in merges:
        parent[root(a)] = root(b)
    ground = ("driver",)
    for sink in sinks:
        parent[root(sink)] = ground
    currents = {}
    for number, low, high, per_um in feeds:
        points = [value for value in positions[number] if low - 1e-6 <= value <= high + 1e-6]
        for a, b in zip(points, points[1:]):
            for end in (a, b):
                key = root((number, end))
                currents[key] = currents.get(key, 0.0) + per_um * (b - a) / 2
    resistors = [(root(a), root(b), ohms, kind) for a, b, ohms, kind in links + wires if root(a) != root(b)]
    if root(ground) in currents:
        raise MeasureError("a finger touches the drivers' terminals")
    volts = _solve([(a, b, value) for a, b, value, _ in resistors], currents, root(ground))
    parts = {}
    for a, b, value, kind in resistors:
        parts[kind] = parts.get(kind, 0.0) + (volts[a] - volts[b]) ** 2 / max(value, 1e-3)
    farthest = max(volts[node] for node in currents)
    effective = sum(amps * volts[node] for node, amps in currents.items())
    return {"farthest": farthest, "effective": effective, "parts": parts, "fingers": len(channel), "terminals": terminals.count()}


def gates(gds, tech=TECH):
    """For each output device: its two labelled nets and its gate's resistance from the drivers."""
    ohms = sheets(tech)
    drawn = Drawn(gds)
    nets = _plates(drawn)
    found = []
    for rows in output_devices(drawn, nets):
        names = tuple(sorted(_device(drawn, ohms, nets, rows)["nets"], key=_rank))
        found.append((names, gate(drawn, ohms, rows)))
    return found


def _rank(net):
    return (ORDER.index(net) if net in ORDER else len(ORDER), net)


def _solve(links, currents, ground, tolerance=1e-10):
    """Node voltages of a resistor network, by conjugate gradients with a diagonal preconditioner."""
    nodes = {ground: 0}
    for a, b, _ in links:
        nodes.setdefault(a, len(nodes))
        nodes.setdefault(b, len(nodes))
    missing = [node for node in currents if node not in nodes]
    if missing:
        raise MeasureError(f"no wire reaches {missing[0]}")
    a = np.array([nodes[x] for x, _, _ in links])
    b = np.array([nodes[y] for _, y, _ in links])
    g = 1 / np.maximum(np.array([ohms for _, _, ohms in links]), 1e-3)
    size = len(nodes)

    def apply(v):
        flow = g * (v[a] - v[b])
        out = np.bincount(a, flow, size) - np.bincount(b, flow, size)
        out[0] = 0.0
        return out

    diagonal = np.bincount(a, g, size) + np.bincount(b, g, size)
    diagonal[0] = 1.0
    rhs = np.zeros(size)
    for node, amps in currents.items():
        rhs[nodes[node]] += amps
    rhs[0] = 0.0
    v = np.zeros(size)
    r = rhs - apply(v)
    z = r / diagonal
    p = z.copy()
    for _ in range(20 * size):
        q = apply(p)
        step = (r @ z) / (p @ q)
        v += step * p
        new = r - step * q
        if np.linalg.norm(new) <= tolerance * np.linalg.norm(rhs):
            return {node: v[n] for node, n in nodes.items()}
        z_new = new / diagonal
        p = z_new + (new @ z_new) / (r @ z) * p
        r, z = new, z_new
    raise MeasureError("the resistor network did not converge; part of it may float")


def extracted(netlist):
    """From Magic's netlist with wire resistance: for each pair of nets joined by the channels of wide transistors,
    the power-equivalent wire resistance (ohm) of each net from its port to those transistors, each sharing the current by its width."""
    text = Path(netlist).read_text(errors="replace")
    wires, pairs = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Rr" and len(words) >= 4:
            try:
                wires.append((words[1], words[2], float(words[3])))
            except ValueError as error:
                raise MeasureError(f"unreadable resistor: {line[:80]}") from error
        elif words[0][0] in "Xx" and "fet" in line:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in values:
                raise MeasureError(f"a transistor without w: {line[:80]}")
            if float(values["w"]) >= WIDE:
                drain, source = words[1], words[3]
                key = tuple(sorted((drain.split("__")[0], source.split("__")[0])))
                pairs.setdefault(key, []).append((drain, source, float(values["w"])))
    if not wires:
        raise MeasureError(f"{netlist} holds no resistor")
    if not pairs:
        raise MeasureError(f"{netlist} holds no transistor {WIDE} um wide or more")
    result = {}
    for key, devices in pairs.items():
        total = sum(w for *_, w in devices)
        result[key] = {}
        for net in key:
            currents = {}
            for drain, source, w in devices:
                node = drain if drain.split("__")[0] == net else source
                currents[node] = currents.get(node, 0.0) + w / total
            links = [wire for wire in wires if wire[0].split("__")[0] == net and wire[1].split("__")[0] == net]
            volts = _solve(links, currents, net)
            result[key][net] = sum(amps * volts[node] for node, amps in currents.items())
    return result


def main(argv):
    gds = argv[1] if len(argv) > 1 else str(Path(__file__).resolve().parent.parent / "build" / "layout" / "power_stage.gds")
    try:
        devices = paths(gds)
    except (MeasureError, OSError, RuntimeError) as error:
        print(f"resistance: {error}", file=sys.stderr)
        return 1
    for device in devices:
        names = sorted(device["nets"], key=_rank)
        total = sum(sum(parts.values()) for parts in device["nets"].values())
        print(f"{names[0]} to {names[1]}: {total:.4f} ohm")
        for name in names:
            parts = device["nets"][name]
            detail = ", ".join(f"{kind} {value:.4f}" for kind, value in sorted(parts.items()))
            print(f"  {name} side: {sum(parts.values()):.4f} ohm ({detail})")
    try:
        found = gates(gds)
    except (MeasureError, OSError, RuntimeError) as error:
        print(f"resistance: {error}", file=sys.stderr)
        return 1
    for names, sides in found:
        print(f"gate of the {names[0]} to {names[1]} device, {sides['pull-up']['fingers']} fingers:")
        for side, result in sides.items():
            detail = ", ".join(f"{kind} {value:.3f}" for kind, value in sorted(result["parts"].items()))
            print(f"  from the {side} drivers ({result['terminals']} contacts): {result['farthest']:.3f} ohm to the farthest finger, "
                  f"{result['effective']:.3f} ohm power-equivalent ({detail})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
