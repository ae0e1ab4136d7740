import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import series_gate  # noqa: E402

NETLIST = """* merged
.subckt power_stage OUT PVDD PGND VPWR VSS
XMP OUT gate_p PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 mult=320 m=320
XMN OUT gate_n PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 mult=100 m=100
X1 VPWR hold gate_p VPWR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
X2 gate_n edge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X3 xready_hi_sense gate_p VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X4 gate_p hold1 PVDD sky130_fd_pr__res_high_po_0p35 l=50
Cw1 OUT gate_p 1e-13
.ends power_stage
"""


def test_series_copy():
    text = series_gate.series_copy(NETLIST, {"gate_p": 6.0, "gate_n": 12.0})
    lines = text.splitlines()
    assert "Rseries_gate_p gate_p_drive gate_p 6" in lines
    assert "Rseries_gate_n gate_n_drive gate_n 12" in lines
    # drivers and the hold resistor move to the driver's side, the devices, the sensor and the wiring stay
    assert "X1 VPWR hold gate_p_drive VPWR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5" in lines
    assert "X2 gate_n_drive edge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5" in lines
    assert "X4 gate_p_drive hold1 PVDD sky130_fd_pr__res_high_po_0p35 l=50" in lines
    for kept in ("XMP OUT gate_p", "XMN OUT gate_n", "X3 xready_hi_sense gate_p", "Cw1 OUT gate_p"):
        assert any(line.startswith(kept) for line in lines)


def test_series_copy_without_driver():
    with pytest.raises(ValueError):
        series_gate.series_copy(NETLIST.replace("X2 gate_n edge", "X2 other edge"), {"gate_p": 6.0, "gate_n": 12.0})


def test_series_copy_without_subcircuit():
    with pytest.raises(ValueError):
        series_gate.series_copy(NETLIST.replace(".subckt", "*subckt"), {"gate_p": 6.0, "gate_n": 12.0})


def test_peak_off_drive():
    time = np.linspace(0, 4, 401)
    # the second device is on from 1 to 2; the first is pulled to 0.3 V inside that span and to 0.8 V outside it
    drive_on = np.where((time > 1) & (time < 2), 3.0, 0.0)
    drive_off = 0.3 * np.exp(-((time - 1.5) / 0.05) ** 2) + 0.8 * np.exp(-((time - 3.0) / 0.05) ** 2)
    assert series_gate.peak_off_drive(time, drive_off, drive_on, 1.0, 0, 4) == pytest.approx(0.3, rel=1e-3)
    # the other way round, the first device is never on
    with pytest.raises(series_gate.wf.MeasureError):
        series_gate.peak_off_drive(time, drive_on, drive_off, 1.0, 0, 4)
    # outside the window the bump is not seen
    assert series_gate.peak_off_drive(time, drive_off, drive_on, 1.0, 1.8, 4) < 0.01
