import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import post
import waveform as wf
from test_waveform import write_binary_raw

ROOT = os.path.join(os.path.dirname(__file__), "..")
VPWR = 3.6
PERIOD = 2.5e-6
STEP = 2e-9
RAMP = 4e-9

# replicas of an ss_cold-like corner: R1 C1 = 27.08 us, not the nominal 22 us
R1 = 1.1e6
C1 = 24.618e-12


def write_case(folder, signals, log):
    names = list(signals)
    write_binary_raw(folder / "wave.raw", names, np.column_stack([signals[name] for name in names]))
    (folder / "run.log").write_text(log)


def replicas(time):
    ramp = np.interp(time, [0, 0.2e-6, 2.2e-6, 1.0], [0, 0, 1, 1])
    current = np.where((time > 0.2e-6) & (time < 2.2e-6), C1 * 0.5e6, 0.0)
    return {"i(vr1rep)": np.full_like(time, -1.0 / R1), "c1rep": ramp, "i(vc1rep)": -current}


def pulse(time, centre, width):
    """1 while time lies within width/2 of centre, with linear edges of RAMP."""
    return np.clip((width / 2 - np.abs(time - centre)) / RAMP + 0.5, 0.0, 1.0)


def pwm(time, duties, start=0.0):
    """High pulses centred on the middle of each carrier period, one duty a period."""
    high = np.zeros_like(time)
    for index, duty in enumerate(duties):
        high = np.maximum(high, pulse(time, start + (index + 0.5) * PERIOD, duty * PERIOD))
    return high


def phase_of(time):
    return np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)


# the replica's time constant

def test_replica_r1c1(tmp_path):
    time = np.arange(0, 4e-6, 5e-9)
    assert post.replica_r1c1({"time": time, **replicas(time)}) == pytest.approx(R1 * C1, rel=1e-3)


def test_replica_broken_fails():
    time = np.arange(0, 4e-6, 5e-9)
    signals = {"time": time, **replicas(time)}
    signals["i(vr1rep)"] = -signals["i(vr1rep)"]
    with pytest.raises(wf.MeasureError):
        post.replica_r1c1(signals)
    signals = {"time": time, **replicas(time)}
    signals["c1rep"] = np.zeros_like(time)
    with pytest.raises(wf.MeasureError):
        post.replica_r1c1(signals)
    with pytest.raises(wf.MeasureError):
        post.replica_r1c1({"time": time})


def test_replica_matches_the_first_integrator():
    cell = open(os.path.join(ROOT, "cells", "integrator1.spice")).read()
    harness = open(os.path.join(ROOT, "benches", "channel.inc")).read()
    units = [line.split()[4:7] for line in cell.splitlines() if re.match(r"xr1_\d+ ", line)]
    copies = [line.split()[4:7] for line in harness.splitlines() if re.match(r"xr1rep_\d+ ", line)]
    assert len(units) > 0 and copies == units
    capacitor = [line.split()[3:6] for line in cell.splitlines() if line.startswith("xc1 ")]
    copy = [line.split()[3:6] for line in harness.splitlines() if line.startswith("xc1rep ")]
    assert len(capacitor) == 1 and copy == capacitor


# bench loop

P3 = range(12, 16)
P4 = range(22, 26)
P1 = range(31, 131)
P2 = range(133, 233)
DEAD_RISE = 45e-9
DEAD_FALL = 50e-9
GRACE = 0.1


def loop_case(folder, high_duty=0.92, drift=0.1, double=None, missing=(), dead=None, overlap=None,
              receiver=(0.0, 0.0)):
    """Zero input, 90% with 45 mA out of OUT, 10% with 45 mA into it, then 100 periods at 10% and
    100 at high_duty.

    V1 rises by drift over the last window, and OUT's mean is lowered by the
    R1 C1 correction of that drift, so only the replica's time constant gives
    the window's true mean back. dead maps a period to its (rising, falling)
    dead times. overlap maps a period to (device, current): that device
    conducts the current at 0.4 V of drive for 20 ns in the middle of the
    phase where the other one is on, MN while OUT is high and MP while it is
    low, and the other device's drive has fallen to 2.5 V meanwhile.
    receiver holds the receiver's mean current at p1 and p2.
    """
    plan = [0.5] * 10 + [0.9] * 10 + [0.1] * 10 + [0.1] * 102 + [high_duty] * 102
    count = len(plan)
    dead = dead or {}
    overlap = overlap or {}
    time = np.arange(0, count * PERIOD + STEP / 2, STEP)
    load = np.where((time >= 10 * PERIOD) & (time < 20 * PERIOD), 0.045,
                    np.where((time >= 20 * PERIOD) & (time < 30 * PERIOD), -0.045, 0.0))

    # output pulses and gate drives, edge by edge
    high = np.zeros_like(time)
    off_low = np.zeros_like(time)
    weak_high = np.zeros_like(time)
    weak_low = np.zeros_like(time)
    extra = np.zeros_like(time)
    pulses = [(index, (index + 0.5) * PERIOD, duty * PERIOD) for index, duty in enumerate(plan) if index not in missing]
    if double is not None:
        # a second, short pulse early in the period
        pulses.append((double, (double + 0.1) * PERIOD, 0.05 * PERIOD))
    for index, centre, width in pulses:
        rise, fall = dead.get(index, (DEAD_RISE, DEAD_FALL))
        high = np.maximum(high, pulse(time, centre, width))
        off_low = np.maximum(off_low, pulse(time, centre + (fall - rise) / 2, width + rise + fall))
        if index in overlap:
            device, current = overlap[index]
            middle = centre if device == "low" else centre + PERIOD / 2
            bump = pulse(time, middle, 20e-9) * current
            if device == "low":
                weak_low = np.maximum(weak_low, bump)
            else:
                weak_high = np.maximum(weak_high, bump)
            extra = extra + bump

    # OUT sits 0.1 V beyond a rail while a device carries 45 mA backwards
    start_p2 = 133 * PERIOD
    stop_p2 = start_p2 + 100 * PERIOD
    v1 = 0.9 + drift * np.clip((time - start_p2) / (stop_p2 - start_p2), 0, 1)
    correction = R1 * C1 * drift / (stop_p2 - start_p2)
    out = VPWR * high - 0.1 * load / 0.045 - np.where((time >= start_p2) & (time <= stop_p2), correction, 0.0)
    drive_high = np.where(weak_low > 0, 2.5, np.maximum(VPWR * high, 0.4 * (weak_high > 0)))
    drive_low = np.where(weak_high > 0, 2.5, np.maximum(VPWR * (1 - off_low), 0.4 * (weak_low > 0)))

    # channel currents as the kit's model reports them: a size, whichever way the current flows
    channel_high = np.where(high > 0.5, np.abs(load), 1e-12) + extra
    channel_low = np.where(high > 0.5, 1e-9, np.abs(load)) + extra

    # V2 turns at the carrier edges with a step outward, V1 at the output edges
    v2 = 0.9 + 0.164 * (1 - 4 * np.abs(((time + PERIOD / 2) % PERIOD) / PERIOD - 0.5))
    v1 = v1 + np.where(time < 10 * PERIOD, 0.028 * (1 - 4 * np.abs(((time + PERIOD / 4) % PERIOD) / PERIOD - 0.5)), 0.0)
    since = time % (PERIOD / 2)
    v2 = v2 + 0.095 * np.clip(1 - since / 100e-9, 0, 1) * np.where((time % PERIOD) < PERIOD / 2, 1, -1)

    # the inductor's ripple is 2 mA each way about the load and the receiver's current
    receiver_current = np.where(time < 132 * PERIOD, receiver[0], receiver[1]) * (time >= 30 * PERIOD)
    ripple = 0.002 * (1 - 4 * np.abs((time % PERIOD) / PERIOD - 0.5))
    difference = np.where(time < 10 * PERIOD, 0.0,
                          np.where(time < 20 * PERIOD, 0.1 * VPWR,
                                   np.where(time < 132 * PERIOD, -0.1 * VPWR, 0.1 * VPWR)))
    signals = {
        "time": time, "out_pin": out, "phase": phase_of(time), "xdut.v1": v1, "xdut.v2": v2,
        "xdut.xpower.gate_p": VPWR - drive_high, "xdut.xpower.gate_n": drive_low,
        "pvdd_pin": np.full_like(time, VPWR), "pgnd_pin": np.zeros_like(time),
        "inp_pin": 0.9 + difference / 2, "inn_pin": 0.9 - difference / 2,
        "i(vi_pvdd)": np.where(high > 0.5, load, 0.0), "i(vi_pgnd)": np.where(high > 0.5, 0.0, -load),
        post.CHANNEL_HIGH: channel_high, post.CHANNEL_LOW: channel_low,
        "i(lrcv)": receiver_current, "i(lfilt)": load + receiver_current + ripple,
        **replicas(time),
    }
    # the rails sit 20 mV outside OUT's levels at the DC points, as the devices' drops put them
    signals["pvdd_pin"] = signals["pvdd_pin"] + 0.02
    signals["pgnd_pin"] = signals["pgnd_pin"] - 0.02
    signals["xdut.xpower.gate_p"] = signals["xdut.xpower.gate_p"] + 0.02
    signals["xdut.xpower.gate_n"] = signals["xdut.xpower.gate_n"] - 0.02
    log = (f"window p0 {2 * PERIOD} 4\nwindow p3 {12 * PERIOD} 4\nwindow p4 {22 * PERIOD} 4\n"
           f"window p1 {31 * PERIOD} 100\nwindow p2 {start_p2} 100\n"
           "Total analysis time (seconds) = 1170\n")
    write_case(folder, signals, log)
    return time


def test_loop_known_answers(tmp_path):
    time = loop_case(tmp_path, receiver=(0.1e-3, -0.3e-3))
    figures = post.loop(str(tmp_path), VPWR, 0)
    # (0.92 - 0.10) over 0.2, over 4, minus 1
    assert figures["gain_err_pct"][0] == pytest.approx(2.5, abs=0.02)
    assert figures["duty_high_pct"][0] == pytest.approx(92.0, abs=0.02)
    assert figures["pulses"] == [100, 100]
    assert figures["loaded_pulse_errors"] == [0, 0]
    assert figures["dt_rise_ns"] == pytest.approx([45.0, 45.0], abs=RAMP * 1e9)
    assert figures["dt_fall_ns"] == pytest.approx([50.0, 50.0], abs=RAMP * 1e9)
    assert figures["ithrough_ma"] == pytest.approx([0.0], abs=1e-5)
    assert figures["load_ma"] == pytest.approx([45.0, -45.0], rel=0.02)
    assert figures["rcv_ma"] == pytest.approx([0.1, -0.3], abs=1e-4)
    assert figures["ripple_ma"] == pytest.approx([2.0, 2.0], rel=0.01)
    assert figures["rcv_ripple_pct"] == pytest.approx([5.0, 15.0], rel=0.01)
    # the triangles: 164 mV against 28 mV, the 95 mV step at each carrier edge not counted
    assert figures["tri_ratio"][0] == pytest.approx(0.164 / 0.028, rel=0.01)
    assert figures["r1c1_us"][0] == pytest.approx(27.08, abs=0.01)
    assert figures["cpu_s_per_cycle"][0] == pytest.approx(1170 / (time[-1] * 400e3))
    assert "duty_loaded_pct" not in figures


@pytest.mark.parametrize("drift", [0.1, -0.1])
def test_loop_gain_needs_this_corners_r1c1(tmp_path, monkeypatch, drift):
    loop_case(tmp_path, drift=drift)
    assert post.loop(str(tmp_path), VPWR, 0)["gain_err_pct"][0] == pytest.approx(2.5, abs=0.02)
    # the nominal 22 us would move the figure by 0.1 V x 5.08 us / 250 us / 0.72 V / 4, 0.07 points
    monkeypatch.setattr(post, "replica_r1c1", lambda signals: 22e-6)
    nominal = post.loop(str(tmp_path), VPWR, 0)["gain_err_pct"][0]
    assert abs(nominal - 2.5) == pytest.approx(0.0706, abs=0.01)


def test_loop_pulses_per_period(tmp_path):
    loop_case(tmp_path, double=40, missing=(60,))
    assert post.loop(str(tmp_path), VPWR, 0)["pulses"] == [98, 100]
    loop_case(tmp_path, missing=(200,))
    assert post.loop(str(tmp_path), VPWR, 0)["pulses"] == [100, 99]


@pytest.mark.parametrize("missing, double, errors", [((13,), None, [1, 0]), ((24,), None, [0, 1]),
                                                     ((), 23, [0, 1]), ((12, 25), None, [1, 1])])
def test_loop_pulses_of_the_loaded_windows(tmp_path, missing, double, errors):
    loop_case(tmp_path, missing=missing, double=double)
    figures = post.loop(str(tmp_path), VPWR, 0)
    assert figures["loaded_pulse_errors"] == errors
    assert figures["pulses"] == [100, 100]


# the least and the greatest dead time each sit in the middle of a different window, in both orders
DEAD_ORDERS = [
    {13: (35e-9, DEAD_FALL), 23: (80e-9, DEAD_FALL), 80: (DEAD_RISE, 32e-9), 180: (DEAD_RISE, 90e-9)},
    {23: (35e-9, DEAD_FALL), 13: (80e-9, DEAD_FALL), 180: (DEAD_RISE, 32e-9), 80: (DEAD_RISE, 90e-9)},
    {80: (35e-9, DEAD_FALL), 180: (80e-9, DEAD_FALL), 13: (DEAD_RISE, 32e-9), 23: (DEAD_RISE, 90e-9)},
    {180: (35e-9, DEAD_FALL), 80: (80e-9, DEAD_FALL), 23: (DEAD_RISE, 32e-9), 13: (DEAD_RISE, 90e-9)},
]


@pytest.mark.parametrize("dead", DEAD_ORDERS)
def test_loop_dead_times_worst_of_every_window(tmp_path, dead):
    loop_case(tmp_path, dead=dead)
    figures = post.loop(str(tmp_path), VPWR, 0)
    assert figures["dt_rise_ns"] == pytest.approx([35.0, 80.0], abs=RAMP * 1e9)
    assert figures["dt_fall_ns"] == pytest.approx([32.0, 90.0], abs=RAMP * 1e9)


@pytest.mark.parametrize("overlap, expected", [
    # MN at 0.4 V of drive while MP carries 45 mA out of OUT, in one window only
    ({13: ("low", 0.3e-3)}, 0.3),
    ({81: ("low", 0.3e-3)}, 0.3),
    # MP at 0.4 V of drive while MN sinks 45 mA
    ({24: ("high", 0.4e-3)}, 0.4),
    ({150: ("high", 0.4e-3)}, 0.4),
    # unequal overlaps in two windows, in both orders
    ({14: ("low", 0.2e-3), 80: ("high", 0.6e-3)}, 0.6),
    ({14: ("low", 0.6e-3), 80: ("high", 0.2e-3)}, 0.6),
    ({24: ("high", 0.7e-3), 200: ("low", 0.5e-3)}, 0.7),
    ({24: ("high", 0.5e-3), 200: ("low", 0.7e-3)}, 0.7),
    # MP conducts while MN carries the load current backwards: both feed the load, nothing passes through
    ({14: ("high", 0.5e-3)}, 0.0),
])
def test_loop_through_current(tmp_path, overlap, expected):
    loop_case(tmp_path, overlap=overlap)
    assert post.loop(str(tmp_path), VPWR, 0)["ithrough_ma"] == pytest.approx([expected], abs=0.01)


def test_channel_currents_take_their_direction_from_the_rails():
    out = np.array([3.5, 3.7, 0.1, -0.1, 1.8])
    signals = {"out_pin": out, "pvdd_pin": np.full(5, 3.6), "pgnd_pin": np.zeros(5),
               post.CHANNEL_HIGH: np.array([0.61, 0.2, 1e-12, 1e-12, 1e-3]),
               post.CHANNEL_LOW: np.array([1e-9, 1e-9, 0.2, 0.2, 2e-3])}
    sourcing, sinking = post.channel_currents(signals)
    assert sourcing.tolist() == [0.61, 0.0, 1e-12, 1e-12, 1e-3]
    assert sinking.tolist() == [1e-9, 1e-9, 0.2, 0.0, 2e-3]
    with pytest.raises(wf.MeasureError):
        post.channel_currents({key: value for key, value in signals.items() if key != post.CHANNEL_LOW})


def test_loop_receiver_current_in_both_orders(tmp_path):
    loop_case(tmp_path, receiver=(-0.5e-3, 0.05e-3))
    figures = post.loop(str(tmp_path), VPWR, 0)
    assert figures["rcv_ma"] == pytest.approx([-0.5, 0.05], abs=1e-4)
    assert figures["rcv_ripple_pct"] == pytest.approx([25.0, 2.5], rel=0.01)


def test_loop_missing_or_garbled(tmp_path):
    loop_case(tmp_path)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("window p2", "windo p2"))
    with pytest.raises(wf.MeasureError):
        post.loop(str(tmp_path), VPWR, 0)
    (tmp_path / "run.log").write_text(log.replace("window p1 ", "window p1 soon "))
    with pytest.raises(wf.MeasureError):
        post.loop(str(tmp_path), VPWR, 0)
    (tmp_path / "run.log").write_text(log.replace("window p4 ", "window p6 "))
    with pytest.raises(wf.MeasureError):
        post.loop(str(tmp_path), VPWR, 0)
    # a duty ramp (make duty-range) comes with its pair
    (tmp_path / "run.log").write_text(log + "window r3 1e-05 16\n")
    with pytest.raises(wf.MeasureError):
        post.loop(str(tmp_path), VPWR, 1)
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "wave.raw").write_bytes((tmp_path / "wave.raw").read_bytes()[:5000])
    with pytest.raises(wf.MeasureError):
        post.loop(str(tmp_path), VPWR, 0)


def test_loop_without_channel_currents_fails(tmp_path):
    loop_case(tmp_path)
    signals = wf.read_raw(tmp_path / "wave.raw")
    del signals[post.CHANNEL_HIGH.lower()]
    write_case(tmp_path, signals, (tmp_path / "run.log").read_text())
    with pytest.raises(wf.MeasureError):
        post.loop(str(tmp_path), VPWR, 0)


@pytest.mark.parametrize("direction", [1, -1])
def test_loaded_limit_on_a_ramp(direction):
    # duty ramps away from 86% by 0.5% a cycle, and the pulse is lost beyond 88.9%; the periods
    # are centred on the pulse that the ramp narrows
    duties = 0.86 + 0.005 * np.arange(16)
    time = np.arange(0, 17 * PERIOD, STEP)
    narrow = pwm(time, 1 - np.where(duties > 0.889, 1.0, duties))
    out = VPWR * (1 - narrow if direction > 0 else narrow)
    edges = np.arange(0, 17.01 * PERIOD, PERIOD)
    limit = post.loaded_limit(time, out, VPWR, edges, (0.0, 16), direction)
    assert limit == pytest.approx(0.885 if direction > 0 else 0.115, abs=2e-3)
    # no lost pulse within the ramp, no limit
    out = VPWR * (1 - pwm(time, 1 - duties))
    with pytest.raises(wf.MeasureError):
        post.loaded_limit(time, out, VPWR, edges, (0.0, 16), 1)


# bench psrr

def psrr_case(folder, offsets=(1.0e-3, 1.3e-3), drifts=(5e-3, -3e-3), step=0.3):
    """V1 drifts by unequal amounts in the two windows, and OUT's raw mean sits off by the
    R1 C1 correction of each drift."""
    time = np.arange(0, 120e-6, 5e-9)
    before = time < 55e-6
    rail = np.where(before, VPWR, VPWR + step)
    slope = np.where(before, drifts[0], drifts[1]) / 50e-6
    v1 = 0.9 + np.concatenate(([0.0], np.cumsum(slope[1:] * np.diff(time))))
    offset = np.where(before, offsets[0], offsets[1])
    out = rail / 2 + offset - R1 * C1 * slope + 0.2 * np.sin(2 * np.pi * time / PERIOD)
    signals = {"time": time, "out_pin": out, "phase": phase_of(time), "vpwr_pin": rail, "xdut.v1": v1,
               **replicas(time)}
    write_case(folder, signals, f"window before {2e-6} 20\nwindow after {62e-6} 20\nstep rail {step}\n")


def test_psrr_known_answer(tmp_path):
    psrr_case(tmp_path)
    figures = post.psrr(str(tmp_path), VPWR, 0)
    # 300 mV against a 0.3 mV change
    assert figures["psrr_db"][0] == pytest.approx(60.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx([1.0, 1.3], abs=1e-3)
    psrr_case(tmp_path, offsets=(1.3e-3, 1.0e-3), step=-0.3)
    assert post.psrr(str(tmp_path), VPWR, 0)["psrr_db"][0] == pytest.approx(60.0, abs=0.01)
    psrr_case(tmp_path, offsets=(1.0e-3, 1.6e-3))
    assert post.psrr(str(tmp_path), VPWR, 0)["psrr_db"][0] == pytest.approx(53.98, abs=0.01)


def test_psrr_missing_or_garbled(tmp_path):
    psrr_case(tmp_path)
    (tmp_path / "run.log").write_text(f"window before {2e-6} 20\nstep rail 0.3\n")
    with pytest.raises(wf.MeasureError):
        post.psrr(str(tmp_path), VPWR, 0)
    (tmp_path / "run.log").write_text(f"window before {2e-6} 20\nwindow after {62e-6} 20\nstep rail up\n")
    with pytest.raises(wf.MeasureError):
        post.psrr(str(tmp_path), VPWR, 0)
    (tmp_path / "wave.raw").unlink()
    with pytest.raises(wf.MeasureError):
        post.psrr(str(tmp_path), VPWR, 0)


# bench iq

def iq_case(folder):
    time = np.arange(0, 40e-6, 5e-9)
    # PVDD's current swings with the carrier about 0.2 mA
    spikes = 0.2e-3 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
    signals = {"time": time, "phase": phase_of(time), "i(vi_vdd)": np.full_like(time, 0.3e-3),
               "i(vi_vpwr)": np.full_like(time, 0.1e-3), "i(vi_pvdd)": spikes}
    write_case(folder, signals, f"window idle {10e-6} 10\n")


def test_iq_known_answer(tmp_path):
    iq_case(tmp_path)
    figures = post.iq(str(tmp_path), VPWR, 0)
    # 0.3 + 0.1 + 0.2 mA, and the 2 uA reference current
    assert figures["iq_ma"][0] == pytest.approx(0.602, abs=2e-4)
    assert figures["iq_core_ma"][0] == pytest.approx(0.302, abs=1e-6)


def test_iq_missing_or_garbled(tmp_path):
    iq_case(tmp_path)
    (tmp_path / "run.log").write_text("window idle later 10\n")
    with pytest.raises(wf.MeasureError):
        post.iq(str(tmp_path), VPWR, 0)
    (tmp_path / "run.log").write_text(f"window idle {10e-6} 100\n")
    with pytest.raises(wf.MeasureError):
        post.iq(str(tmp_path), VPWR, 0)


# bench eff

def eff_case(folder, amplitude=1.0):
    time = np.arange(0, 300e-6, 20e-9)
    filt = 1.8 + amplitude * np.sin(2 * np.pi * 5e3 * time)
    signals = {"time": time, "phase": phase_of(time), "filt": filt, "rcv": np.full_like(time, 1.8),
               "vpwr_pin": np.full_like(time, VPWR), "pvdd_pin": np.full_like(time, 3.5),
               "vdd_pin": np.full_like(time, 1.8), "i(vi_vdd)": np.full_like(time, 0.298e-3),
               "i(vi_vpwr)": np.full_like(time, 0.1e-3), "i(vi_pvdd)": np.full_like(time, 5e-3)}
    write_case(folder, signals, f"span signal {50e-6} {250e-6}\n")


def test_eff_known_answer(tmp_path):
    eff_case(tmp_path)
    figures = post.eff(str(tmp_path), VPWR, 0)
    # 1 V peak in 32 ohm is 15.625 mW; 0.36 + 17.5 + 0.54 mW drawn
    assert figures["pout_mw"][0] == pytest.approx(15.625, rel=1e-4)
    assert figures["eff_pct"][0] == pytest.approx(15.625 / (0.36 + 17.5 + 1.8 * 0.3) * 100, rel=1e-4)


def test_eff_missing_or_garbled(tmp_path):
    eff_case(tmp_path)
    (tmp_path / "run.log").write_text(f"span last {50e-6} {250e-6}\n")
    with pytest.raises(wf.MeasureError):
        post.eff(str(tmp_path), VPWR, 0)
    (tmp_path / "run.log").write_text(f"span signal {50e-6}\n")
    with pytest.raises(wf.MeasureError):
        post.eff(str(tmp_path), VPWR, 0)


# bench sine

def sine_case(folder, log):
    time = np.arange(0, 260e-6, 10e-9)
    difference = 0.225 * np.sin(2 * np.pi * 5e3 * (time - 20e-6))
    out = (1.8 + 4 * 1.03 * difference + 0.3 * np.sin(2 * np.pi * time / PERIOD)
           + 2e-3 * np.sin(3 * 2 * np.pi * 5e3 * (time - 20e-6)) - 1e-3 * np.cos(2 * 2 * np.pi * 5e3 * time))
    signals = {"time": time, "phase": phase_of(time), "out_pin": out,
               "inp_pin": 0.9 + difference / 2, "inn_pin": 0.9 - difference / 2}
    write_case(folder, signals, log)
    return time


def test_sine_known_answer(tmp_path):
    time = sine_case(tmp_path, f"span signal {20e-6} {220e-6}\ntone signal 5000\nTotal analysis time (seconds) = 104\n")
    figures = post.sine(str(tmp_path), VPWR, 0)
    assert figures["gain_err_pct"][0] == pytest.approx(3.0, abs=0.01)
    # 2 mV and 1 mV against 0.927 V; the carrier lies far above the band
    assert figures["h2_mv"][0] == pytest.approx(1.0, abs=0.01)
    assert figures["h3_mv"][0] == pytest.approx(2.0, abs=0.01)
    assert figures["h4_mv"][0] == pytest.approx(0.0, abs=0.01)
    assert "h5_mv" not in figures
    assert figures["thdn_pct"][0] == pytest.approx(100 * np.sqrt(5e-6) / 0.927, rel=0.01)
    assert figures["cpu_s_per_cycle"][0] == pytest.approx(104 / (time[-1] * 400e3))


def test_sine_missing_or_garbled(tmp_path):
    sine_case(tmp_path, f"span signal {20e-6} {220e-6}\nTotal analysis time (seconds) = 104\n")
    with pytest.raises(wf.MeasureError):
        post.sine(str(tmp_path), VPWR, 0)
    # a span that is not a whole number of periods of the tone
    sine_case(tmp_path, f"span signal {20e-6} {210e-6}\ntone signal 5000\nTotal analysis time (seconds) = 104\n")
    with pytest.raises(wf.MeasureError):
        post.sine(str(tmp_path), VPWR, 0)
    sine_case(tmp_path, f"span signal {20e-6} {220e-6}\ntone signal 5k\nTotal analysis time (seconds) = 104\n")
    with pytest.raises(wf.MeasureError):
        post.sine(str(tmp_path), VPWR, 0)


# bench startup

def test_off_drive_grace_time():
    time = np.arange(0, 2e-6, 1e-9)
    # 2 V on the high side for 150 ns after the span starts, then 0.3 V on the low side
    drive_high = np.where((time >= 1e-6) & (time < 1.15e-6), 2.0, 0.0)
    drive_low = np.where(time >= 1.5e-6, 0.3, 0.0)
    assert post.off_drive(time, drive_high, drive_low, 1e-6, 2e-6) == pytest.approx(0.3)
    assert post.off_drive(time, drive_low, drive_high, 1e-6, 2e-6) == pytest.approx(0.3)
    # 250 ns is past the grace time
    drive_high = np.where((time >= 1e-6) & (time < 1.25e-6), 2.0, 0.0)
    assert post.off_drive(time, drive_high, drive_low, 1e-6, 2e-6) == pytest.approx(2.0)
    with pytest.raises(wf.MeasureError):
        post.off_drive(time, drive_high, drive_low, 1e-6, 1.1e-6)


def test_cpu_per_cycle(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 500\n")
    time = np.linspace(0, 250e-6, 11)
    assert post.cpu_per_cycle(str(tmp_path), time, 0) == pytest.approx(5.0)
    assert post.cpu_per_cycle(str(tmp_path), time, 1) == pytest.approx(2.5)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = soon\n")
    with pytest.raises(wf.MeasureError):
        post.cpu_per_cycle(str(tmp_path), time, 0)


def test_main_fails_on_a_missing_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    monkeypatch.setenv("SIGNOFF_VPWR", "3.6")
    monkeypatch.setattr(sys, "argv", ["post.py", "psrr"])
    assert post.main() == 1
    monkeypatch.setattr(sys, "argv", ["post.py", "nobench"])
    assert post.main() == 1


def startup_case(folder, through=None, high_start=False):
    """Four enables, each followed by 38 cycles, with disabled spans between them.

    The first enable starts at 30% duty for six cycles, the third drifts
    by 0.1% a cycle, the second carries an 80 mV bump on the receiver for
    eight cycles, and the receiver drops by 30 mV while EN is low between
    the first two enables.
    """
    enables = {"first": 10, "again": 53, "after_core_loss": 100, "core_first": 150}
    disabled = {"ramp": (0, 10), "toggle": (48, 53), "core_loss": (91, 100), "down": (138, 150)}
    time = np.arange(0, 190 * PERIOD, STEP)
    duties = np.full(190, 0.5)
    duties[10:16] = 0.3
    duties[100:138] = 0.45 + 0.001 * np.arange(38)
    if high_start:
        # the second enable starts 1.5% of its final value high for eight cycles
        duties[53:61] = 0.5 * 1.015
    enabled = np.zeros(190, dtype=bool)
    for start in enables.values():
        enabled[start:start + 38] = True
    high = pwm(time, np.where(enabled, duties, 0.0))
    on = enabled[np.minimum((time // PERIOD).astype(int), 189)]
    out = np.where(on, VPWR * high, VPWR / 2)
    receiver = np.where((time >= 48 * PERIOD) & (time < 53 * PERIOD), -0.03, 0.0)
    receiver += np.where((time >= 53 * PERIOD) & (time < 61 * PERIOD), 0.08, 0.0)
    receiver += np.where((time >= 150 * PERIOD) & (time < 158 * PERIOD), 0.5, 0.0)
    drive_low = np.where((time >= 139 * PERIOD) & (time < 140 * PERIOD), 0.2, 0.0)
    drive_high = np.where((time >= 48 * PERIOD) & (time < 48 * PERIOD + 100e-9), 2.0, 0.0)
    # a through-current passes both devices at one instant
    channel_high = np.where(high > 0.5, 0.01, 1e-9)
    channel_low = np.where(high > 0.5, 1e-9, 0.01)
    if through is not None:
        instant, current = through
        bump = pulse(time, instant, 20e-9) * current
        channel_high = channel_high + bump
        channel_low = channel_low + bump
    signals = {"time": time, "out_pin": out, "phase": phase_of(time), "filt": 1.8 + receiver,
               "rcvl": np.full_like(time, 1.8), "xdut.v1": np.full_like(time, 0.9),
               "xdut.xpower.gate_p": VPWR - drive_high, "xdut.xpower.gate_n": drive_low,
               "pvdd_pin": np.full_like(time, VPWR), "pgnd_pin": np.zeros_like(time),
               post.CHANNEL_HIGH: channel_high, post.CHANNEL_LOW: channel_low, **replicas(time)}
    log = "".join(f"enable {name} {(start - 0.5) * PERIOD}\n" for name, start in enables.items())
    log += "".join(f"disabled {name} {start * PERIOD} {(stop - 0.5) * PERIOD}\n"
                   for name, (start, stop) in disabled.items())
    write_case(folder, signals, log)


def test_startup_known_answers(tmp_path):
    startup_case(tmp_path)
    figures = post.startup(str(tmp_path), VPWR, 0)
    # the third enable drifts, so it never settles within the 30 cycles watched
    assert figures["settle_cycles"] == [10, 4, 31, 4]
    # from -30 mV while disabled to the 80 mV bump; the bump after the supply events' enable is
    # not a pop of the EN toggle
    assert figures["pop_mv"] == pytest.approx([110.0, 30.0], abs=0.5)
    # 30% duty against 50% for the first four cycles, on 3.6 V
    assert figures["enable_step_mv"] == pytest.approx([720.0], abs=2.0)
    assert figures["off_drive_v"] == pytest.approx([0.0, 0.0, 0.0, 0.2])
    assert figures["ithrough_ma"] == pytest.approx([0.0], abs=1e-4)


def test_startup_settles_within_one_percent_of_the_final_duty(tmp_path):
    # the running means hold three of the eight high cycles (1.1% high) up to the one from cycle 5;
    # within 2% the duty would count as settled from the first cycle
    startup_case(tmp_path, high_start=True)
    assert post.startup(str(tmp_path), VPWR, 0)["settle_cycles"] == [10, 10, 31, 4]


@pytest.mark.parametrize("instant", [5.5 * PERIOD, 139.5 * PERIOD, 170.25 * PERIOD])
def test_startup_through_current_anywhere(tmp_path, instant):
    # during the first supply ramp, with MN at 0.2 V of drive at the core-first enable, and while enabled
    startup_case(tmp_path, through=(instant, 0.35e-3))
    assert post.startup(str(tmp_path), VPWR, 0)["ithrough_ma"] == pytest.approx([0.35], abs=0.01)


def test_startup_missing_or_garbled(tmp_path):
    startup_case(tmp_path)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("enable again", "enabled again"))
    with pytest.raises(wf.MeasureError):
        post.startup(str(tmp_path), VPWR, 0)
    (tmp_path / "run.log").write_text(log.replace("disabled toggle", "disabled toggled"))
    with pytest.raises(wf.MeasureError):
        post.startup(str(tmp_path), VPWR, 0)
    # the last enable needs 36 whole cycles after it
    (tmp_path / "run.log").write_text(log.replace(f"enable core_first {149.5 * PERIOD}", f"enable core_first {160 * PERIOD}"))
    with pytest.raises(wf.MeasureError):
        post.startup(str(tmp_path), VPWR, 0)
