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
# Magic's names for the metals and cuts in its extraction section
TECH_NAMES = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "m5": "metal5", "mcon": "mcon", "via": "m2c"}
# the longest piece of strap between two nodes, um
STEP = 1.0
# nets in the order printed, from the supply to ground
ORDER = ("PVDD", "OUT", "PGND")
# transistors at least this wide (um) are the output devices' fingers
WIDE = 50.0


class MeasureError(Exception):
    pass


def sheets(tech=TECH):
    """Ohms per square of each metal and ohms per cut of mcon and via, from the nominal style of the kit's Magic tech file."""
    text = Path(tech).read_text(errors="replace")
    found = {}
    for name, word in TECH_NAMES.items():
        if name in METALS:
            match = re.search(rf"^\s*resist\s+\S+/{word}\s+([0-9.]+)", text, re.M)
        else:
            match = re.search(rf"^\s*contact\s+{word}\s+([0-9.]+)", text, re.M)
        if not match:
            raise MeasureError(f"{tech} gives no resistance for {word}")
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


def paths(gds, tech=TECH):
    """For each output device: its two labelled nets and the power-equivalent metal resistance (ohm) of each, by part."""
    ohms = sheets(tech)
    drawn = Drawn(gds)
    nets = {}
    for name, (x, y) in drawn.labels.items():
        plate = drawn.region("m5").interacting(drawn.box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))
        metal = drawn.region("m3").interacting(plate)
        if plate.is_empty() or metal.is_empty():
            raise MeasureError(f"the label {name} lies on no plate of m3 and m5")
        nets[name] = (plate.bbox().to_dtype(drawn.dbu), metal, drawn.slabs(metal))
    if len(nets) < 2:
        raise MeasureError(f"{len(nets)} labelled plates on m5, and a device needs two")
    found = []
    for diffusion in drawn.region("diff").each():
        area = diffusion.bbox().to_dtype(drawn.dbu)
        if not any(not (metal & drawn.box(area.left, area.bottom, area.right, area.top)).is_empty() for _, metal, _ in nets.values()):
            continue
        found.append(_device(drawn, ohms, nets, area))
    if not found:
        raise MeasureError("no diffusion lies under a labelled net's stripes")
    return found


def _device(drawn, ohms, nets, area):
    low, high = area.bottom, area.top
    inside = drawn.box(area.left, low, area.right, high)
    gates = sorted(box.center().x for box in ((drawn.region("poly") & inside).each()) for box in [box.bbox().to_dtype(drawn.dbu)])
    if not gates:
        raise MeasureError(f"the diffusion at {area} has no gate")
    reach = min((b - a for a, b in zip(gates, gates[1:])), default=area.width()) * 0.75
    straps = {}
    for strap in (drawn.region("m1") & drawn.box(area.left, low - 1.0, area.right, high + 1.0)).merged().each():
        box = strap.bbox().to_dtype(drawn.dbu)
        if box.height() < 0.8 * (high - low):
            continue
        cuts = [cut.bbox().to_dtype(drawn.dbu) for cut in drawn.region("via").interacting(db.Region(strap)).each()]
        owners = {name for name, (_, metal, _) in nets.items() for cut in cuts
                  if not (metal & drawn.box(cut.left, cut.bottom, cut.right, cut.top)).is_empty()}
        if len(owners) != 1:
            raise MeasureError(f"the strap at x = {box.center().x:.3f} reaches {len(owners)} labelled nets")
        weight = sum(abs(gate - box.center().x) < reach for gate in gates)
        mcons = (drawn.region("mcon") & db.Region(strap)).count()
        straps.setdefault(owners.pop(), []).append((strap, box, [c.center().y for c in cuts], weight, mcons))
    if len(straps) != 2:
        raise MeasureError(f"the device at {area} has straps on {len(straps)} labelled nets, not 2")
    result = {"box": (area.left, low, area.right, high), "nets": {}}
    for name, found in straps.items():
        total = sum(weight for *_, weight, _ in found)
        result["nets"][name] = _net(drawn, ohms, nets[name], name, found, total, low, high)
    return result


def _net(drawn, ohms, net, name, straps, total, low, high):
    plate, metal, slabs = net
    network, currents = Network(), {}
    stripes = {}
    mcon_power = 0.0
    for number, (strap, box, cut_ys, weight, mcons) in enumerate(straps):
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
        names = sorted(device["nets"], key=lambda net: (ORDER.index(net) if net in ORDER else len(ORDER), net))
        total = sum(sum(parts.values()) for parts in device["nets"].values())
        print(f"{names[0]} to {names[1]}: {total:.4f} ohm")
        for name in names:
            parts = device["nets"][name]
            detail = ", ".join(f"{kind} {value:.4f}" for kind, value in sorted(parts.items()))
            print(f"  {name} side: {sum(parts.values()):.4f} ohm ({detail})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
