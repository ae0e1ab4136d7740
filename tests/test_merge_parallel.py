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
