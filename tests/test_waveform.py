import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waveform as wf


def write_binary_raw(path, names, rows):
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(np.asarray(rows, dtype="<f8").tobytes())


def square(time, period, duty, high=1.0, delay=0.0):
    return np.where(((time - delay) % period) < duty * period, high, 0.0)


# raw files

def test_read_binary_raw(tmp_path):
    path = tmp_path / "a.raw"
    write_binary_raw(path, ["time", "v(out)", "i(vx)"], [[0, 1, 2], [1e-6, 3, 4]])
    signals = wf.read_raw(path)
    assert signals["out"].tolist() == [1, 3]
    assert signals["i(vx)"].tolist() == [2, 4]


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tout\tvoltage\nValues:\n0\t0\n\t5\n1\t1e-6\n\t7\n")
    assert wf.read_raw(path)["out"].tolist() == [5, 7]


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_binary_raw(path, ["time", "out"], [[0, 1], [1e-6, 2]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(wf.MeasureError):
        wf.read_raw(path)


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        wf.read_raw(tmp_path / "none.raw")
    path = tmp_path / "b.raw"
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tout\tvoltage\n"
                    "Values:\n0\tzero\n\t5\n")
    with pytest.raises(wf.MeasureError):
        wf.read_raw(path)


def test_missing_signal_fails():
    with pytest.raises(wf.MeasureError):
        wf.signal({"time": np.zeros(2)}, "out")


# crossings and means

def test_crossings_direction():
    time = np.linspace(0, 1e-6, 1001)
    value = np.sin(2 * np.pi * 2e6 * time)
    rising = wf.crossings(time, value, 0.5, 1)
    falling = wf.crossings(time, value, 0.5, -1)
    assert rising[0] == pytest.approx(np.arcsin(0.5) / (2 * np.pi * 2e6), abs=1e-10)
    assert falling[0] == pytest.approx((np.pi - np.arcsin(0.5)) / (2 * np.pi * 2e6), abs=1e-10)


def test_window_mean_of_ramp():
    time = np.linspace(0, 1, 11)
    assert wf.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    assert wf.window_mean(time, 2 * time, 0.5, 1.0 + 1e-13) == pytest.approx(1.5)
    with pytest.raises(wf.MeasureError):
        wf.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(wf.MeasureError):
        wf.window_mean(time, time, 0.5, 1.0 + 1e-9)


def test_corrected_mean_sign_and_size():
    time = np.linspace(-10e-6, 110e-6, 12001)
    out = np.full_like(time, 1.8)
    v1 = 0.9 + 0.1 * time / 100e-6
    # V1 rising by 0.1 V over 100 us with R1 C1 = 22 us adds 22 mV
    assert wf.corrected_mean(time, out, v1, 0, 100e-6, 22e-6, 1e-6) == pytest.approx(1.822, abs=1e-6)
    assert wf.corrected_mean(time, out, 1.8 - v1, 0, 100e-6, 22e-6, 1e-6) == pytest.approx(1.778, abs=1e-6)
    with pytest.raises(wf.MeasureError):
        wf.corrected_mean(time, out, v1, 0, 100e-6, 22e-6, 0.0)
    with pytest.raises(wf.MeasureError):
        wf.corrected_mean(time, out, v1, -9.8e-6, 100e-6, 22e-6, 1e-6)


def integrator_case(r1c1, kick):
    """OUT switching about a 41% duty with one clock of jitter, V1 its exact integral, and a
    step on V1 at each carrier edge that decays in 100 ns."""
    period = 2.5e-6
    clock = period / 128
    generator = np.random.default_rng(5)
    rises = []
    time = [0.0]
    for index in range(40):
        start = index * period + 0.3 * period + clock * generator.integers(-1, 2)
        stop = start + 0.41 * period + clock * generator.integers(-1, 2)
        rises.append((start, stop))
    grid = np.arange(0, 40 * period, 1e-9)
    out = np.zeros_like(grid)
    for start, stop in rises:
        out[(grid >= start) & (grid < stop)] = 3.6
    reference = 1.5
    v1 = 0.9 - np.concatenate(([0.0], np.cumsum((out[1:] + out[:-1]) / 2 - reference) * 1e-9)) / r1c1
    since = grid % period
    v1 = v1 + kick * np.clip(1 - since / 100e-9, 0, 1)
    return grid, out, v1, reference


@pytest.mark.parametrize("r1c1", [17.4e-6, 27.08e-6])
def test_corrected_mean_is_exact_for_an_integrator(r1c1):
    time, out, v1, reference = integrator_case(r1c1, 0.006)
    period = 2.5e-6
    # the DC equivalent of OUT is the virtual ground's level, whatever the windows' duty
    for start, periods in ((2 * period, 30), (5 * period, 7), (10 * period, 1)):
        stop = start + periods * period
        assert wf.corrected_mean(time, out, v1, start, stop, r1c1, period / 4) == pytest.approx(reference, abs=2e-5)
    # with 22 us in place of this R1 C1 the figure moves
    assert abs(wf.corrected_mean(time, out, v1, 10 * period, 11 * period, 22e-6, period / 4) - reference) > 1e-3


def test_carrier_window_needs_enough_edges():
    edges = np.arange(10) * 2.5e-6
    assert wf.carrier_window(edges, 1e-6, 5) == pytest.approx((2.5e-6, 15e-6))
    with pytest.raises(wf.MeasureError):
        wf.carrier_window(edges, 1e-6, 9)


def test_pulses_per_period():
    time = np.arange(0, 25e-6, 1e-9)
    edges = np.arange(0, 25e-6 + 1e-12, 2.5e-6)
    out = square(time, 2.5e-6, 0.1, 3.6, delay=1e-6)
    assert wf.pulses_per_period(time, out, 0.9, 2.7, edges).tolist() == [1] * 10
    # a double pulse in period 3 and none in period 6 still add up to ten
    out[(time > 8.0e-6) & (time < 8.1e-6)] = 3.6
    out[(time > 16e-6) & (time < 17.5e-6)] = 0.0
    counts = wf.pulses_per_period(time, out, 0.9, 2.7, edges)
    assert counts.sum() == 10
    assert counts.tolist() == [1, 1, 1, 2, 1, 1, 0, 1, 1, 1]


def test_rising_edges_ignore_noise_at_the_level():
    time = np.arange(0, 1e-6, 1e-9)
    value = 1.8 + 0.05 * np.sin(2 * np.pi * 50e6 * time)
    value[400:450] = 0.0
    value[500:600] = 3.6
    value[600:] = 0.0
    edges = wf.rising_edges(time, value, 0.9, 2.7)
    # the rise from the floating level at 1.8 V is not an edge, the rise from 0 V is
    assert len(edges) == 1
    assert edges[0] == pytest.approx(time[499] + 1e-9 * (2.7 - value[499]) / (3.6 - value[499]))


# dead time

def drives(time, edges):
    """Low drive falls at each edge; high drive rises after the given dead time and falls 200 ns later."""
    low = np.full_like(time, 3.6)
    high = np.zeros_like(time)
    for start, dead in edges:
        low[(time >= start) & (time < start + dead + 300e-9)] = 0.0
        high[(time >= start + dead) & (time < start + dead + 200e-9)] = 3.6
    return high, low


@pytest.mark.parametrize("order", [(40e-9, 70e-9), (70e-9, 40e-9)])
def test_dead_times_unequal_in_both_orders(order):
    time = np.arange(0, 2e-6, 0.1e-9)
    high, low = drives(time, [(0.2e-6, order[0]), (1.0e-6, order[1])])
    rise = wf.dead_times(time, low, high, 1.0, 0, 2e-6)
    assert sorted(np.round(rise * 1e9, 1)) == [40.0, 70.0]
    assert rise[0] * 1e9 == pytest.approx(order[0] * 1e9, abs=0.2)


def test_dead_times_swapped_edge_is_not_read():
    time = np.arange(0, 2e-6, 0.1e-9)
    high, low = drives(time, [(0.2e-6, 40e-9)])
    fall = wf.dead_times(time, high, low, 1.0, 0, 2e-6)
    # the falling edge of this waveform waits for the low side, 100 ns after the high side falls
    assert fall[0] * 1e9 == pytest.approx(100.0, abs=0.2)


def test_dead_times_broken_edge_fails():
    time = np.arange(0, 1e-6, 0.1e-9)
    low = np.where((time > 0.2e-6) & (time < 0.4e-6), 0.0, 3.6)
    high = np.zeros_like(time)
    with pytest.raises(wf.MeasureError):
        wf.dead_times(time, low, high, 1.0, 0, 1e-6)


def test_through_current_counts_overlap_only():
    time = np.arange(0, 1e-6, 1e-9)
    # MP carries 20 mA until 0.5 us, MN 3 mA from 0.45 us, so 3 mA passes both for 50 ns
    sourcing = np.where(time < 0.5e-6, 0.02, 0.0)
    sinking = np.where(time >= 0.45e-6, 0.003, 0.0)
    assert wf.through_current(time, sourcing, sinking, 0, 1e-6) == pytest.approx(0.003)
    assert wf.through_current(time, sinking, sourcing, 0, 1e-6) == pytest.approx(0.003)
    assert wf.through_current(time, sourcing, sinking, 0.6e-6, 1e-6) == 0.0
    assert wf.through_current(time, sourcing, sinking, 0, 0.4e-6) == 0.0


def test_through_current_takes_reversed_current_as_zero():
    time = np.arange(0, 1e-6, 1e-9)
    sourcing = np.full_like(time, 0.02)
    sinking = np.where(time < 0.5e-6, -0.03, 0.001)
    assert wf.through_current(time, sourcing, sinking, 0, 1e-6) == pytest.approx(0.001)
    assert wf.through_current(time, sourcing, sinking, 0, 0.45e-6) == 0.0
    assert wf.through_current(time, -sourcing, sinking, 0, 1e-6) == 0.0


def test_through_current_missing_or_garbled():
    time = np.arange(0, 1e-6, 1e-9)
    current = np.full_like(time, 0.001)
    with pytest.raises(wf.MeasureError):
        wf.through_current(time, current, current, 2e-6, 3e-6)
    current[500] = np.nan
    with pytest.raises(wf.MeasureError):
        wf.through_current(time, current, current, 0, 1e-6)


# triangles and settling

def triangle(time, period, amplitude):
    phase = (time % period) / period
    return amplitude * (4 * np.abs(phase - 0.5) - 1)


def spiked(time, turns, amplitude, spike=0.0, recover=100e-9):
    """Triangle turning at the given times, with a step outward at each turn that decays linearly."""
    turns = np.asarray(turns)
    value = np.interp(time, turns, amplitude * (-1.0) ** np.arange(len(turns)))
    since = time - turns[np.clip(np.searchsorted(turns, time, side="right") - 1, 0, None)]
    level = np.interp(time, turns, (-1.0) ** np.arange(len(turns)), left=1, right=1)
    sign = -np.sign(np.gradient(value, time))
    return value + spike * sign * np.clip(1 - since / recover, 0, 1) * (np.abs(level) > 0)


def test_ramp_amplitude_ignores_the_step_at_each_turn():
    period = 2.5e-6
    time = np.arange(0, 30e-6, 1e-9)
    carrier = np.arange(0, 30.1e-6, period / 2)
    v2 = 0.9 + spiked(time, carrier, 0.164, spike=0.095)
    # V1 turns at the output edges, a quarter period away from the carrier edges
    v1 = 0.9 + spiked(time, carrier + period / 4, 0.028)
    assert np.ptp(v2[(time > 5e-6) & (time < 15e-6)]) / 2 > 0.2
    amplitude_v2 = wf.ramp_amplitude(time, v2, carrier, 5e-6, 15e-6)
    amplitude_v1 = wf.ramp_amplitude(time, v1, carrier + period / 4, 5e-6, 15e-6)
    assert amplitude_v2 == pytest.approx(0.164, rel=2e-3)
    assert amplitude_v1 == pytest.approx(0.028, rel=2e-3)
    assert amplitude_v2 / amplitude_v1 == pytest.approx(0.164 / 0.028, rel=5e-3)


def test_ramp_amplitude_needs_the_right_turns():
    period = 2.5e-6
    time = np.arange(0, 30e-6, 1e-9)
    carrier = np.arange(0, 30.1e-6, period / 2)
    v1 = 0.9 + spiked(time, carrier + period / 4, 0.028)
    # with the carrier edges as its turns, each of V1's fits would span a turn
    with pytest.raises(wf.MeasureError):
        wf.ramp_amplitude(time, v1, carrier, 5e-6, 15e-6)
    with pytest.raises(wf.MeasureError):
        wf.ramp_amplitude(time, v1, carrier, 5e-6, 6e-6)


def test_settle_cycles_known_step():
    duties = np.concatenate([np.zeros(6), np.full(24, 0.5)])
    # running mean of 4 reaches 0.5 at cycle 9 (index 6 + 4 - 1), so 10 cycles counted
    assert wf.settle_cycles(duties, 0.5, 0.01, 10) == 10
    # a final value 2% away is never reached
    with pytest.raises(wf.NotSettled):
        wf.settle_cycles(duties, 0.51, 0.01, 10)
    ringing = np.concatenate([np.zeros(6), np.tile([0.3, 0.7], 4), np.full(20, 0.5)])
    assert wf.settle_cycles(ringing, 0.5, 0.01, 10) > wf.settle_cycles(duties, 0.5, 0.01, 10)


@pytest.mark.parametrize("final", [0.5, 0.1, 0.9])
def test_settle_band_is_a_fraction_of_the_final_value(final):
    # 0.7% of the final value off for ten cycles, then 1.5% off for six, then on it; the running
    # means first stay within 1% from the one that starts at cycle 20, within 2% from cycle 6
    duties = np.concatenate([np.zeros(6), np.full(10, 1.007 * final), np.full(6, 1.015 * final),
                             np.full(14, final)])
    assert wf.settle_cycles(duties, final, 0.01, 10) == 24
    assert wf.settle_cycles(duties, final, 0.02, 10) == 10


def test_settle_band_at_low_duty():
    # 0.4% of duty off at 10% duty is 4% of the final value
    with pytest.raises(wf.NotSettled):
        wf.settle_cycles(np.full(20, 0.104), 0.1, 0.01, 10)
    assert wf.settle_cycles(np.full(20, 0.1009), 0.1, 0.01, 10) == 4


def test_slow_ramp_does_not_settle():
    # 0.1% a cycle: any 10 running means lie within 1% of their own mean, but the state
    # after the window is 3% or more away
    ramp = 0.45 + 0.001 * np.arange(36)
    with pytest.raises(wf.NotSettled):
        final = wf.steady_value(ramp[30:], 0.005)
        wf.settle_cycles(ramp[:30], final, 0.01, 10)
    with pytest.raises(wf.NotSettled):
        wf.settle_cycles(ramp[:30], float(np.mean(ramp[30:])), 0.01, 10)
    with pytest.raises(wf.NotSettled):
        wf.steady_value(0.45 + 0.004 * np.arange(6), 0.005)


def test_settle_cycles_garbled():
    with pytest.raises(wf.MeasureError):
        wf.settle_cycles([0.5, float("nan")] * 10, 0.5, 0.01, 10)
    with pytest.raises(wf.MeasureError):
        wf.settle_cycles([0.5] * 10, 0.5, 0.01, 10)
    with pytest.raises(wf.MeasureError):
        wf.settle_cycles([0.5] * 20, 0.0, 0.01, 10)
    with pytest.raises(wf.MeasureError):
        wf.steady_value([0.5], 0.005)


def test_steady_value():
    assert wf.steady_value([0.50, 0.505, 0.50, 0.505, 0.50, 0.505], 0.01) == pytest.approx(0.5025)
    # halves 0.1% of duty apart: within half a percent of 50%, not of 10%
    assert wf.steady_value([0.500, 0.500, 0.500, 0.501, 0.501, 0.501], 0.005) == pytest.approx(0.5005)
    with pytest.raises(wf.NotSettled):
        wf.steady_value([0.100, 0.100, 0.100, 0.101, 0.101, 0.101], 0.005)


def test_duties_per_period():
    time = np.linspace(0, 10e-6, 10001)
    edges = np.arange(0, 10e-6 + 1e-12, 2.5e-6)
    out = square(time, 2.5e-6, 0.3, 3.6, delay=0.5e-6)
    assert wf.duties(time, out, 1.8, edges) == pytest.approx([0.3] * 4, abs=1e-3)
    # a high pulse across the period boundary counts in both periods
    out = square(time, 2.5e-6, 0.9, 3.6, delay=0.5e-6)
    assert wf.duties(time, out, 1.8, edges) == pytest.approx([0.9] * 4, abs=1e-3)


def test_corrected_duties():
    time = np.linspace(-1e-6, 11e-6, 12001)
    edges = np.arange(0, 10e-6 + 1e-12, 2.5e-6)
    out = square(time, 2.5e-6, 0.5, 3.6, delay=0.5e-6)
    v1 = 0.9 + 0.01 * time / 2.5e-6
    # 10 mV a cycle with R1 C1 = 27.08 us adds 108 mV, 3% of 3.6 V
    assert wf.corrected_duties(time, out, v1, 3.6, 27.08e-6, edges) == pytest.approx([0.5 + 0.030089] * 4, abs=1e-3)


def test_largest_step_of_running_mean():
    period = 2.5e-6
    time = np.arange(0, 100e-6, 1e-9)
    ripple = 0.5 * np.sign(np.sin(2 * np.pi * time / period))
    value = np.where(time > 40e-6, 0.12, 0.0) + ripple
    # the ripple averages out over four whole periods, the 120 mV step does not
    assert wf.largest_step(time, value, 4 * period, 30e-6, 30e-6) == pytest.approx(0.12, abs=2e-3)
    assert wf.largest_step(time, -value, 4 * period, 30e-6, 30e-6) == pytest.approx(0.12, abs=2e-3)
    assert wf.largest_step(time, value, 4 * period, 50e-6, 30e-6) == pytest.approx(0.0, abs=2e-3)
    with pytest.raises(wf.MeasureError):
        wf.largest_step(time, value, 4 * period, 5e-6, 10e-6)


def test_limit_duty():
    duties = [0.86, 0.87, 0.88, 0.89, 0.90]
    assert wf.limit_duty(duties, [1, 1, 1, 0, 1], 1) == pytest.approx(0.88)
    assert wf.limit_duty(duties[::-1], [1, 1, 2, 1, 1], -1) == pytest.approx(0.89)
    with pytest.raises(wf.MeasureError):
        wf.limit_duty(duties, [1] * 5, 1)
    with pytest.raises(wf.MeasureError):
        wf.limit_duty(duties, [0, 1, 1, 1, 1], 1)
    with pytest.raises(wf.MeasureError):
        wf.limit_duty(duties, [1, 1], 1)


# log parsing

def test_read_windows(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nwindow p1 1.5e-4 100\nwindow p2 4e-4 100\n")
    assert wf.read_windows(log) == {"p1": (1.5e-4, 100), "p2": (4e-4, 100)}
    log.write_text("window p1 1.5e-4\n")
    with pytest.raises(wf.MeasureError):
        wf.read_windows(log)
    with pytest.raises(wf.MeasureError):
        wf.read_windows(tmp_path / "missing.log")


def test_cpu_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 12.5\n")
    assert wf.cpu_seconds(log) == 12.5
    log.write_text("nothing\n")
    with pytest.raises(wf.MeasureError):
        wf.cpu_seconds(log)
    with pytest.raises(wf.MeasureError):
        wf.cpu_seconds(tmp_path / "missing.log")


def test_read_marks(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("disabled d1 1e-6 2e-6\nenable e1 3e-6\n")
    assert wf.read_marks(log, "disabled", 2) == {"d1": (1e-6, 2e-6)}
    assert wf.read_marks(log, "enable", 1) == {"e1": (3e-6,)}
    log.write_text("enable e1 soon\n")
    with pytest.raises(wf.MeasureError):
        wf.read_marks(log, "enable", 1)


def test_fundamental_ignores_carrier_and_offset():
    time = np.linspace(0, 400e-6, 400001)
    value = 1.8 + 0.9 * np.sin(2 * np.pi * 5e3 * time + 0.3) + 0.5 * np.sign(np.sin(2 * np.pi * 400e3 * time))
    assert wf.fundamental(time, value, 5e3, 200e-6, 400e-6) == pytest.approx(0.9, rel=1e-3)
    assert wf.fundamental(time, 2 * value, 5e3, 200e-6, 400e-6) == pytest.approx(1.8, rel=1e-3)
    with pytest.raises(wf.MeasureError):
        wf.fundamental(time, value, 5e3, 200e-6, 350e-6)


def test_report_prints_nothing_when_one_figure_is_not_a_number(capsys):
    wf.report({"gain_err_pct": [-0.4], "pulses": [100, 99]})
    assert capsys.readouterr().out == "gain_err_pct = -0.4\npulses = 100\npulses = 99\n"
    with pytest.raises(wf.MeasureError):
        wf.report({"gain_err_pct": [-0.4], "pulses": [float("nan")]})
    assert capsys.readouterr().out == ""


# THD+N

def tones(time, parts):
    """Sum of (frequency, amplitude, phase) sines on 1.8 V."""
    return 1.8 + sum(amplitude * np.sin(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in parts)


SINE = [(1e3, 0.9, 0.3), (3e3, 0.5e-3, 1.0), (7e3, 0.3e-3, -2.0), (2.5e3, 0.4e-3, 0.0), (20e3, 0.2e-3, 0.5),
        (20.5e3, 3e-3, 0.0), (25e3, 5e-3, 0.0), (400e3, 0.3, 0.0)]


def test_thd_n_of_known_harmonics_and_tones():
    time = np.arange(0, 3e-3, 50e-9)
    ratio, fundamental, harmonics, between = wf.thd_n(time, tones(time, SINE), 1e3, 0.5e-3, 2.5e-3)
    assert fundamental == pytest.approx(0.9, rel=1e-4)
    # 20 kHz is in the band, 20.5 and 25 kHz and the carrier are not; 2.5 kHz lies between harmonics
    assert ratio == pytest.approx(np.sqrt(0.5 ** 2 + 0.3 ** 2 + 0.4 ** 2 + 0.2 ** 2) * 1e-3 / 0.9, rel=1e-3)
    assert harmonics[3] == pytest.approx(0.5e-3, rel=1e-3)
    assert harmonics[7] == pytest.approx(0.3e-3, rel=1e-3)
    assert harmonics[20] == pytest.approx(0.2e-3, rel=1e-3)
    assert harmonics[2] == pytest.approx(0.0, abs=1e-7)
    assert sorted(harmonics) == list(range(2, 21))
    assert between == pytest.approx(0.4e-3 / np.sqrt(2), rel=1e-3)


def test_thd_n_scales_with_the_distortion_alone():
    time = np.arange(0, 2e-3, 50e-9)
    clean = [(1e3, 0.9, 0.0)]
    once = wf.thd_n(time, tones(time, clean + [(5e3, 1e-3, 0.0)]), 1e3, 0.0, 1e-3)[0]
    twice = wf.thd_n(time, tones(time, clean + [(5e3, 2e-3, 0.0)]), 1e3, 0.0, 1e-3)[0]
    inverted = wf.thd_n(time, tones(time, clean + [(5e3, 1e-3, np.pi)]), 1e3, 0.0, 1e-3)[0]
    louder = wf.thd_n(time, 2 * tones(time, clean + [(5e3, 1e-3, 0.0)]), 1e3, 0.0, 1e-3)[0]
    assert once == pytest.approx(1e-3 / 0.9, rel=1e-3)
    assert twice == pytest.approx(2 * once, rel=1e-3)
    assert inverted == pytest.approx(once, rel=1e-3)
    assert louder == pytest.approx(once, rel=1e-3)


def test_thd_n_of_white_noise():
    # 1 mV RMS of white noise sampled every 1 us puts 20 kHz / 500 kHz of its power in the band
    generator = np.random.default_rng(11)
    time = np.arange(0, 4e-3 + 1e-9, 1e-6)
    value = tones(time, [(1e3, 0.9, 0.0)]) + 1e-3 * generator.standard_normal(len(time))
    ratio, _, _, between = wf.thd_n(time, value, 1e3, 0.0, 4e-3)
    assert ratio == pytest.approx(np.sqrt(20e3 / 500e3) * 1e-3 * np.sqrt(2) / 0.9, rel=0.15)
    assert between == pytest.approx(np.sqrt(20e3 / 500e3) * 1e-3 * np.sqrt(3 / 4), rel=0.15)


def test_thd_n_on_an_uneven_time_grid():
    generator = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 2e-3], generator.uniform(0, 2e-3, 60000))))
    ratio, fundamental, harmonics, _ = wf.thd_n(time, tones(time, SINE[:3]), 1e3, 0.0, 2e-3)
    assert fundamental == pytest.approx(0.9, rel=1e-4)
    assert harmonics[3] == pytest.approx(0.5e-3, rel=0.01)
    assert ratio == pytest.approx(np.hypot(0.5e-3, 0.3e-3) / 0.9, rel=0.01)


def test_thd_n_missing_or_garbled():
    time = np.arange(0, 3e-3, 50e-9)
    value = tones(time, SINE)
    with pytest.raises(wf.MeasureError):
        wf.thd_n(time, value, 1e3, 0.5e-3, 2.25e-3)
    with pytest.raises(wf.MeasureError):
        wf.thd_n(time, value, 1e3, 2e-3, 4e-3)
    with pytest.raises(wf.MeasureError):
        wf.thd_n(time, np.full_like(time, 1.8), 1e3, 0.0, 2e-3)
    with pytest.raises(wf.MeasureError):
        wf.thd_n(time, value, 25e3, 0.0, 2e-3)
    coarse = np.arange(0, 3e-3, 5e-6)
    with pytest.raises(wf.MeasureError):
        wf.thd_n(coarse, tones(coarse, SINE[:2]), 1e3, 0.0, 2e-3)
    value[1000] = np.nan
    with pytest.raises(wf.MeasureError):
        wf.thd_n(time, value, 1e3, 0.0, 2e-3)
