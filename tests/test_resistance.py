import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import resistance  # noqa: E402
from devices import LABEL, LAYERS  # noqa: E402

LENGTH = 20.0
WIDTH = 0.23
# hand figures: a strap fed along its length and drained at its top end is rho L / 3 w,
# each stripe is 1.09 squares of m3 from its via to the plate
STRAP = 0.125 * LENGTH / (3 * WIDTH) * (1 - 1 / (4 * 20 ** 2))
STRIPE = 0.047 * 2.18 / 2.0


def device(path, source_cuts=1, drain_cuts=2, labels=True):
    """One finger: source strap to a PVDD plate on the left, drain strap to an OUT plate on the right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    box("diff", 0, 0, 1.22, LENGTH)
    box("poly", 0.36, -0.2, 0.86, LENGTH + 0.2)
    for x, cuts in ((0.18, source_cuts), (1.04, drain_cuts)):
        box("m1", x - WIDTH / 2, 0, x + WIDTH / 2, LENGTH + 0.3)
        for k in range(cuts):
            y = LENGTH + 0.32 * (k - (cuts - 1) / 2)
            box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("m3", -6.0, LENGTH - 1, 0.4, LENGTH + 1)
    box("m3", 0.8, LENGTH - 1, 7.22, LENGTH + 1)
    for net, x1 in (("PVDD", -6.0), ("OUT", 3.22)):
        box("m3", x1, LENGTH - 5, x1 + 4, LENGTH + 5)
        box("m5", x1, LENGTH - 5, x1 + 4, LENGTH + 5)
        if labels:
            top.shapes(layout.layer(*LABEL["m5"])).insert(db.DText(net, db.DTrans(db.DVector(x1 + 2, LENGTH))))
    layout.write(str(path))
    return path


def test_kit_values():
    ohms = resistance.sheets()
    assert ohms["m1"] == pytest.approx(0.125)
    assert ohms["m3"] == pytest.approx(0.047)
    assert ohms["via"] == pytest.approx(4.5)
    assert ohms["mcon"] == pytest.approx(9.3)


def test_hand_strap(tmp_path):
    found = resistance.paths(device(tmp_path / "one.gds"))
    assert len(found) == 1
    nets = {name: sum(parts.values()) for name, parts in found[0]["nets"].items()}
    # unequal vias on the two sides, so a swap shows
    assert nets["PVDD"] == pytest.approx(STRAP + 4.5 + STRIPE, rel=2e-3)
    assert nets["OUT"] == pytest.approx(STRAP + 4.5 / 2 + STRIPE, rel=2e-3)
    assert found[0]["nets"]["OUT"]["m1"] == pytest.approx(STRAP, rel=2e-3)
    assert found[0]["nets"]["OUT"]["stripes"] == pytest.approx(STRIPE, rel=2e-3)


def test_missing_layout(tmp_path):
    with pytest.raises(resistance.MeasureError):
        resistance.paths(tmp_path / "none.gds")


def test_unlabelled(tmp_path):
    with pytest.raises(resistance.MeasureError):
        resistance.paths(device(tmp_path / "bare.gds", labels=False))


def test_strap_without_vias(tmp_path):
    with pytest.raises(resistance.MeasureError):
        resistance.paths(device(tmp_path / "open.gds", drain_cuts=0))


def test_garbled_tech(tmp_path):
    tech = tmp_path / "garbled.tech"
    tech.write_text("extract\n style ngspice\n resist (allm1)/metal1 125\nend\n")
    with pytest.raises(resistance.MeasureError):
        resistance.sheets(tech)


NETLIST = """* two fingers
.subckt top A B G
X1 B__1 G A__d1 A sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5
X2 B__2 G A__d2 A sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5
X3 B G A A sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Rw0 A A__1 1
Rw1 A__1 A__d1 2
Rw2 A__1 A__d2 2
Rw3 B B__1 0.5
Rw4 B B__2 1.5
.ends
"""


def test_extracted_network(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(NETLIST)
    found = resistance.extracted(path)
    # half the current in each finger: 1 ohm carries all of it, each 2 ohm half
    assert found == {("A", "B"): pytest.approx({"A": 2.0, "B": 0.5}, rel=1e-6)}


def test_extracted_open(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(NETLIST.replace("Rw4 B B__2 1.5\n", ""))
    with pytest.raises(resistance.MeasureError):
        resistance.extracted(path)


def test_extracted_garbled(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(NETLIST.replace("Rw3 B B__1 0.5", "Rw3 B B__1 half"))
    with pytest.raises(resistance.MeasureError):
        resistance.extracted(path)


def rows(path, offsets):
    """The finger of device() repeated in rows at the given heights, each into a stripe of its own on both plates."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    for y0 in offsets:
        box("diff", 0, y0, 1.22, y0 + LENGTH)
        box("poly", 0.36, y0 - 0.2, 0.86, y0 + LENGTH + 0.2)
        for x, cuts in ((0.18, 1), (1.04, 2)):
            box("m1", x - WIDTH / 2, y0, x + WIDTH / 2, y0 + LENGTH + 0.3)
            for k in range(cuts):
                y = y0 + LENGTH + 0.32 * (k - (cuts - 1) / 2)
                box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box("m3", -6.0, y0 + LENGTH - 1, 0.4, y0 + LENGTH + 1)
        box("m3", 0.8, y0 + LENGTH - 1, 7.22, y0 + LENGTH + 1)
    low, high = min(offsets) + LENGTH - 5, max(offsets) + LENGTH + 5
    for net, x1 in (("PVDD", -6.0), ("OUT", 3.22)):
        box("m3", x1, low, x1 + 4, high)
        box("m5", x1, low, x1 + 4, high)
        top.shapes(layout.layer(*LABEL["m5"])).insert(db.DText(net, db.DTrans(db.DVector(x1 + 2, offsets[0] + LENGTH))))
    layout.write(str(path))
    return path


def test_rows_are_one_device(tmp_path):
    found = resistance.paths(rows(tmp_path / "two.gds", [0.0, 30.0]))
    assert len(found) == 1
    assert found[0]["rows"] == 2
    # each row's strap and vias carry half the current
    assert found[0]["nets"]["OUT"]["m1"] == pytest.approx(STRAP / 2, rel=2e-3)
    assert found[0]["nets"]["PVDD"]["via"] == pytest.approx(4.5 / 2, rel=2e-3)
    assert found[0]["nets"]["OUT"]["via"] == pytest.approx(4.5 / 4, rel=2e-3)


# a gate finger contacted at its lower end: the finger's own poly, its stub out of the diffusion to the licon,
# the licon, an mcon up to an m1 wire and an mcon down at each driver's terminal
FINGER = 48.2 * LENGTH / 0.5
STUB = 48.2 * 0.815 / 0.5
WIRE_UP = 0.125 * 20.61 / 0.4
WIRE_DOWN = 0.125 * 1.39 / 0.4
CONTACTS = 152 + 2 * 9.3


def gate_finger(path, pull_down=True, contact=True):
    """One finger whose gate runs in m1 to a pull-up driver's p+ contact 20.6 um away and a pull-down's n+ contact 1.4 um away."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def cut(layer, x, y):
        box(layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    box("diff", 0, 0, 1.22, LENGTH)
    box("poly", 0.36, -1.0, 0.86, LENGTH + 0.2)
    box("li", 0.36, -1.0, 0.86, -0.6)
    if contact:
        cut("licon", 0.61, -0.815)
    cut("mcon", 0.61, -0.815)
    box("m1", -20.2, -1.0, 2.2, -0.6)
    terminals = [(-20.0, "psdm")] + ([(2.0, "nsdm")] if pull_down else [])
    for x, implant in terminals:
        box("diff", x - 0.3, -1.1, x + 0.3, -0.5)
        box(implant, x - 0.4, -1.2, x + 0.4, -0.4)
        box("li", x - 0.2, -1.0, x + 0.2, -0.6)
        cut("licon", x, -0.815)
        cut("mcon", x, -0.815)
    layout.write(str(path))
    return path


def measure_gate(path):
    drawn = resistance.Drawn(path)
    return resistance.gate(drawn, resistance.sheets(), [db.DBox(0, 0, 1.22, LENGTH)])


def test_gate_finger(tmp_path):
    found = measure_gate(gate_finger(tmp_path / "gate.gds"))
    up, down = found["pull-up"], found["pull-down"]
    # uniform current along the finger: its far end sits at half its resistance, its power at a third
    assert up["farthest"] == pytest.approx(FINGER / 2 + STUB + CONTACTS + WIRE_UP, rel=1e-3)
    assert down["farthest"] == pytest.approx(FINGER / 2 + STUB + CONTACTS + WIRE_DOWN, rel=1e-3)
    assert up["effective"] == pytest.approx(FINGER / 3 + STUB + CONTACTS + WIRE_UP, rel=2e-3)
    assert up["parts"]["poly"] == pytest.approx(FINGER / 3 + STUB, rel=2e-3)
    assert up["parts"]["licon"] == pytest.approx(152, rel=1e-6)
    assert up["parts"]["m1"] == pytest.approx(WIRE_UP, rel=1e-3)
    assert down["parts"]["m1"] == pytest.approx(WIRE_DOWN, rel=1e-3)


def test_gate_without_pull_down(tmp_path):
    with pytest.raises(resistance.MeasureError):
        measure_gate(gate_finger(tmp_path / "half.gds", pull_down=False))


def test_gate_without_contact(tmp_path):
    with pytest.raises(resistance.MeasureError):
        measure_gate(gate_finger(tmp_path / "open.gds", contact=False))


def test_kit_gate_values():
    ohms = resistance.sheets()
    assert ohms["poly"] == pytest.approx(48.2)
    assert ohms["li"] == pytest.approx(12.8)
    assert ohms["licon"] == pytest.approx(152)
