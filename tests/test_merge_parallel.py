import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_parallel as mp

NETLIST = """* core, extracted
.subckt core A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 VDD A Y VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=8 as=1 ps=4
+ w=10 l=0.5
X2 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X3 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=1
X4 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5 pd=10 as=2 ps=6 w=10 l=0.5
C0 Y VSS 1.5f
.ends core
"""


def device_lines(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_merge_either_way_round():
    lines, before, after = mp.merge(NETLIST)
    assert (before, after) == (5, 3)
    merged = device_lines(lines)[0].split()
    assert merged[:6] == ["X0", "Y", "A", "VDD", "VDD", "sky130_fd_pr__pfet_g5v0d10v5"]
    sizes = dict(word.split("=") for word in merged[6:])
    # X1 is drawn with drain on VDD, so its as counts as drain area
    assert float(sizes["ad"]) == pytest.approx((1 + 1 + 5) / 3, rel=1e-5)
    assert float(sizes["as"]) == pytest.approx((2 + 3 + 2) / 3, rel=1e-5)
    assert float(sizes["ps"]) == pytest.approx((6 + 8 + 6) / 3, rel=1e-5)
    assert sizes["m"] == "3" and sizes["mult"] == "3"
    assert sizes["w"] == "10" and sizes["l"] == "0.5"


def test_other_lengths_and_lines_stay():
    lines, _, _ = mp.merge(NETLIST)
    devices = device_lines(lines)
    assert any(line.startswith("X3 ") and "l=1" in line and "m=" not in line for line in devices)
    assert any(line.startswith("X2 ") and "m=" not in line for line in devices)
    assert "C0 Y VSS 1.5f" in lines
    assert lines[0] == "* core, extracted" and lines[-1] == ".ends core"


def test_multiplied_input_fails():
    with pytest.raises(mp.NetlistError):
        mp.merge(NETLIST.replace("w=5 l=0.5", "w=5 l=0.5 m=2"))


def test_garbled_and_missing_sizes_fail():
    with pytest.raises(mp.NetlistError):
        mp.merge(NETLIST.replace("ad=1 pd=4 as=1 ps=4 w=5", "ad=1 pd=4 as=1 ps=4 5"))
    with pytest.raises(mp.NetlistError):
        mp.merge(NETLIST.replace(" w=5 l=0.5", " l=0.5"))
    with pytest.raises(mp.NetlistError):
        mp.merge(NETLIST.replace("X4 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5 pd=10 ",
                                 "X4 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 pd=10 "))


def test_no_mosfet_fails(tmp_path, monkeypatch):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty A\nR0 A 0 1k\n.ends empty\n")
    monkeypatch.setattr(sys, "argv", ["merge_parallel.py", str(source), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        mp.main()


OUTPUT_STAGE = """.subckt power_stage OUT gate_p gate_n PVDD PGND VSS
X7 OUT gate_p PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 ad=2 pd=5 as=3 ps=7 w=20 l=0.5
X8 PVDD gate_p OUT PVDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=7 as=2 ps=5 w=20 l=0.5
X9 PGND gate_n OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=5 as=4 ps=9 w=20 l=0.5
X2 OUT gate_n PGND VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=9 as=2 ps=5 w=20 l=0.5
X3 gate_p gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
.ends power_stage
"""


def test_output_devices_take_their_names():
    lines, before, after = mp.merge(OUTPUT_STAGE)
    assert (before, after) == (5, 3)
    names = [line.split()[0] for line in device_lines(lines)]
    assert names == ["XMP", "XMN", "X3"]
    assert "m=2" in device_lines(lines)[0] and "m=2" in device_lines(lines)[1]
    # the first nmos finger is drawn with its drain on PGND; the merged device has OUT as drain,
    # with each finger's OUT-side area as its drain area
    assert device_lines(lines)[1].split()[1:4] == ["OUT", "gate_n", "PGND"]
    nmos = dict(word.split("=") for word in device_lines(lines)[1].split()[6:])
    assert (float(nmos["ad"]), float(nmos["as"])) == (4, 2)
    sizes = dict(word.split("=") for word in device_lines(lines)[0].split()[6:])
    assert (float(sizes["ad"]), float(sizes["as"]), float(sizes["pd"]), float(sizes["ps"])) == (2, 3, 5, 7)


def test_output_device_of_two_finger_kinds_fails():
    with pytest.raises(mp.NetlistError):
        mp.merge(OUTPUT_STAGE.replace("ad=3 pd=7 as=2 ps=5 w=20", "ad=3 pd=7 as=2 ps=5 w=21"))


def test_missing_output_device_fails(tmp_path, monkeypatch):
    source = tmp_path / "core.spice"
    source.write_text(OUTPUT_STAGE.replace("gate_n OUT VSS", "gate_n net1 VSS").replace("OUT gate_n PGND", "net1 gate_n PGND"))
    monkeypatch.setattr(sys, "argv", ["merge_parallel.py", str(source), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        mp.main()
