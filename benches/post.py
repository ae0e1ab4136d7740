"""Figures of the whole-channel benches, from the waveforms that each deck wrote."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform as wf

DRIVE_EDGE = 1.0
IBIAS = 2e-6
RECEIVER_OHM = 32.0
SETTLE_FRACTION = 0.01
SETTLE_HOLD = 10
SETTLE_RUN = 30
FINAL_RUN = 6
POP_AVERAGE = 4
OFF_GRACE = 200e-9
REPLICA_R1_VOLTS = 1.0
CHANNEL_HIGH = "i(@m.xdut.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])"
CHANNEL_LOW = "i(@m.xdut.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])"
BAND = (20.0, 20e3)


def carrier_edges(signals, direction=1):
    phase = wf.signal(signals, "phase")
    return wf.crossings(wf.signal(signals, "time"), phase, float(np.max(phase)) / 2, direction)


def replica_r1c1(signals):
    """R1 C1 of this corner, from the replicas of R1 and C1 in the harness.

    R1 carries the replica source's 1 V; C1's current is read in the middle of
    its voltage ramp, where it equals C1 times the ramp's slope.
    """
    time = wf.signal(signals, "time")
    current_r1 = -wf.signal(signals, "i(vr1rep)")
    ramp = wf.signal(signals, "c1rep")
    current_c1 = -wf.signal(signals, "i(vc1rep)")
    if not np.all(np.isfinite(current_r1)) or np.median(current_r1) <= 0:
        raise wf.MeasureError("the R1 replica carries no current")
    r1 = REPLICA_R1_VOLTS / float(np.median(current_r1))

    slope = np.gradient(ramp, time)
    rising = slope > 0.5 * np.max(slope)
    if np.count_nonzero(rising) < 8:
        raise wf.MeasureError("the C1 replica's voltage never ramps")
    first, last = time[rising][0], time[rising][-1]
    start, stop = first + 0.25 * (last - first), last - 0.25 * (last - first)
    slope = (wf.value_at(time, ramp, stop) - wf.value_at(time, ramp, start)) / (stop - start)
    c1 = wf.window_mean(time, current_c1, start, stop) / slope
    if not (r1 > 0 and c1 > 0):
        raise wf.MeasureError("the replicas give no time constant")
    return r1 * c1


def channel_currents(signals):
    """MP's channel current into OUT and MN's channel current out of OUT, each zero while reversed.

    The kit's model reports a channel current as its size in whichever
    direction the drain-source voltage drives it, so the direction is taken
    from OUT against PVDD and PGND. Pin currents would add each edge's
    junction and gate displacement currents.
    """
    out = wf.signal(signals, "out_pin")
    high = wf.signal(signals, CHANNEL_HIGH)
    low = wf.signal(signals, CHANNEL_LOW)
    sourcing = np.where(wf.signal(signals, "pvdd_pin") > out, np.abs(high), 0.0)
    sinking = np.where(out > wf.signal(signals, "pgnd_pin"), np.abs(low), 0.0)
    return sourcing, sinking


def output_mean(time, out, v1, span, periods, r1c1):
    """R1 C1-corrected output mean over a window, V1 taken over a quarter period at each end."""
    start, stop = span
    return wf.corrected_mean(time, out, v1, start, stop, r1c1, (stop - start) / periods / 4)


def edge_levels(vpwr):
    return 0.25 * vpwr, 0.75 * vpwr


def loop(folder, vpwr, fsel):
    """Every figure of bench loop from one run that holds both its windows and its edges."""
    figures = loop_windows(folder, vpwr, fsel)
    figures.update(loop_edges(folder, vpwr, fsel))
    return figures


def loop_signals(folder, names):
    signals = wf.read_raw(os.path.join(folder, "wave.raw"))
    windows = wf.read_windows(os.path.join(folder, "run.log"))
    for name in names:
        if name not in windows:
            raise wf.MeasureError(f"the deck echoed no window {name}")
    edges = carrier_edges(signals)
    spans = {name: wf.carrier_window(edges, start, periods) for name, (start, periods) in windows.items()}
    return signals, windows, edges, spans


def loop_windows(folder, vpwr, fsel):
    """Gain, pulses, receiver current and triangle ratio of a run of bench loop."""
    windows = wf.read_windows(os.path.join(folder, "run.log"))
    # the duty ramps run only in make duty-range, and the deck echoes their windows then
    ramps = ("r3", "r4") if "r3" in windows or "r4" in windows else ()
    signals, windows, edges, spans = loop_signals(folder, ("p0", "p1", "p2", "p3", "p4") + ramps)
    r1c1 = replica_r1c1(signals)

    time = wf.signal(signals, "time")
    out = wf.signal(signals, "out_pin")
    v1 = wf.signal(signals, "xdut.v1")
    v2 = wf.signal(signals, "xdut.v2")
    current_high = wf.signal(signals, "i(vi_pvdd)")
    current_low = wf.signal(signals, "i(vi_pgnd)")
    difference = wf.signal(signals, "inp_pin") - wf.signal(signals, "inn_pin")
    figures = {}

    # gain from the 10% and 90% points
    low_start, low_stop = spans["p1"]
    high_start, high_stop = spans["p2"]
    out_low = output_mean(time, out, v1, spans["p1"], windows["p1"][1], r1c1)
    out_high = output_mean(time, out, v1, spans["p2"], windows["p2"][1], r1c1)
    in_low = wf.window_mean(time, difference, low_start, low_stop)
    in_high = wf.window_mean(time, difference, high_start, high_stop)
    figures["gain_err_pct"] = [((out_high - out_low) / (in_high - in_low) / 4.0 - 1.0) * 100.0]
    figures["duty_low_pct"] = [out_low / vpwr * 100.0]
    figures["duty_high_pct"] = [out_high / vpwr * 100.0]
    figures["pulses"] = [int(np.count_nonzero(period_pulses(time, out, vpwr, edges, *windows[name]) == 1))
                         for name in ("p1", "p2")]
    figures["loaded_pulse_errors"] = [int(np.count_nonzero(period_pulses(time, out, vpwr, edges, *windows[name]) != 1))
                                      for name in ("p3", "p4")]

    # receiver current left at the DC points, against the filter inductor's ripple
    receiver = wf.signal(signals, "i(lrcv)")
    inductor = wf.signal(signals, "i(lfilt)")
    for name in ("p1", "p2"):
        mean = wf.window_mean(time, receiver, *spans[name])
        ripple = ripple_peak(time, inductor, window_edges(edges, *windows[name]))
        figures.setdefault("rcv_ma", []).append(mean * 1e3)
        figures.setdefault("ripple_ma", []).append(ripple * 1e3)
        figures.setdefault("rcv_ripple_pct", []).append(abs(mean) / ripple * 100.0)
    figures["load_ma"] = [wf.window_mean(time, current_high - current_low, *spans[name]) * 1e3
                          for name in ("p3", "p4")]

    # duty range under load, ramped toward full scale with the load current of p3 and p4; each
    # period is centred on the pulse that the ramp narrows (low pulses on the rising carrier edge)
    if ramps:
        high_end = loaded_limit(time, out, vpwr, carrier_edges(signals, -1), windows["r3"], 1)
        low_end = loaded_limit(time, out, vpwr, edges, windows["r4"], -1)
        figures["duty_loaded_pct"] = [low_end * 100.0, high_end * 100.0]

    # triangles at zero input: V2 turns at the carrier edges, V1 at the output edges
    start, stop = spans["p0"]
    turns_v2 = np.concatenate((edges, carrier_edges(signals, -1)))
    turns_v1 = np.concatenate((wf.rising_edges(time, out, *edge_levels(vpwr)),
                               wf.falling_edges(time, out, *edge_levels(vpwr))))
    figures["tri_ratio"] = [wf.ramp_amplitude(time, v2, turns_v2, start, stop)
                            / wf.ramp_amplitude(time, v1, turns_v1, start, stop)]

    figures["r1c1_us"] = [r1c1 * 1e6]
    figures["cpu_s_per_cycle"] = [cpu_per_cycle(folder, time, fsel)]
    return figures


def loop_edges(folder, vpwr, fsel):
    """Dead times and through-current of every edge at the DC and loaded points of a run of bench loop."""
    signals, windows, edges, spans = loop_signals(folder, ("p1", "p2", "p3", "p4"))
    time = wf.signal(signals, "time")
    drive_high = wf.signal(signals, "pvdd_pin") - wf.signal(signals, "xdut.xpower.gate_p")
    drive_low = wf.signal(signals, "xdut.xpower.gate_n") - wf.signal(signals, "pgnd_pin")
    sourcing, sinking = channel_currents(signals)
    figures = {}

    # edges at every point, with and without load current
    rises = np.concatenate([wf.dead_times(time, drive_low, drive_high, DRIVE_EDGE, *spans[name])
                            for name in ("p1", "p2", "p3", "p4")])
    falls = np.concatenate([wf.dead_times(time, drive_high, drive_low, DRIVE_EDGE, *spans[name])
                            for name in ("p1", "p2", "p3", "p4")])
    figures["dt_rise_ns"] = [rises.min() * 1e9, rises.max() * 1e9]
    figures["dt_fall_ns"] = [falls.min() * 1e9, falls.max() * 1e9]
    figures["ithrough_ma"] = [max(wf.through_current(time, sourcing, sinking, *spans[name])
                                  for name in ("p1", "p2", "p3", "p4")) * 1e3]
    return figures


def ripple_peak(time, value, edges):
    """Half the peak-to-peak of value in each period between edges, averaged over the periods."""
    swings = []
    for t0, t1 in zip(edges[:-1], edges[1:]):
        first, last = np.searchsorted(time, [t0, t1])
        if last - first < 8:
            raise wf.MeasureError(f"the period at {t0:.9g} s holds too few samples for its ripple")
        swings.append(np.ptp(value[first:last]) / 2.0)
    if not swings or not np.all(np.isfinite(swings)) or min(swings) <= 0.0:
        raise wf.MeasureError("no ripple to compare with")
    return float(np.mean(swings))


def window_edges(edges, start, periods):
    first, _ = wf.carrier_window(edges, start, periods)
    return edges[edges >= first][: periods + 1]


def period_pulses(time, out, vpwr, edges, start, periods):
    return wf.pulses_per_period(time, out, *edge_levels(vpwr), window_edges(edges, start, periods))


def loaded_limit(time, out, vpwr, edges, window, direction):
    ramp_edges = window_edges(edges, *window)
    counts = wf.pulses_per_period(time, out, *edge_levels(vpwr), ramp_edges)
    return wf.limit_duty(wf.duties(time, out, vpwr / 2, ramp_edges), counts, direction)


def signal_span(folder):
    spans = wf.read_marks(os.path.join(folder, "run.log"), "span", 2)
    if "signal" not in spans:
        raise wf.MeasureError("the deck echoed no span signal")
    return spans["signal"]


def sine(folder, vpwr, fsel):
    signals = wf.read_raw(os.path.join(folder, "wave.raw"))
    time = wf.signal(signals, "time")
    difference = wf.signal(signals, "inp_pin") - wf.signal(signals, "inn_pin")
    out = wf.signal(signals, "out_pin")
    log = os.path.join(folder, "run.log")
    start, stop = signal_span(folder)
    tone = wf.read_marks(log, "tone", 1)
    if "signal" not in tone:
        raise wf.MeasureError("the deck echoed no tone signal")
    frequency = tone["signal"][0]
    amplitude = wf.fundamental(time, out, frequency, start, stop)
    signal_in = wf.fundamental(time, difference, frequency, start, stop)
    ratio, _, harmonics, between = wf.thd_n(time, out, frequency, start, stop, *BAND)
    figures = {"gain_err_pct": [(amplitude / (4.0 * signal_in) - 1.0) * 100.0],
               "thdn_pct": [ratio * 100.0],
               "between_mv": [between * 1e3]}
    for order, harmonic in sorted(harmonics.items()):
        figures[f"h{order}_mv"] = [harmonic * 1e3]
    figures["cpu_s_per_cycle"] = [cpu_per_cycle(folder, time, fsel)]
    return figures


def psrr(folder, vpwr, fsel):
    signals = wf.read_raw(os.path.join(folder, "wave.raw"))
    log = os.path.join(folder, "run.log")
    windows = wf.read_windows(log)
    steps = wf.read_marks(log, "step", 1)
    if "before" not in windows or "after" not in windows or "rail" not in steps:
        raise wf.MeasureError("the deck echoed no windows or step")
    time = wf.signal(signals, "time")
    out = wf.signal(signals, "out_pin")
    rail = wf.signal(signals, "vpwr_pin")
    v1 = wf.signal(signals, "xdut.v1")
    r1c1 = replica_r1c1(signals)
    edges = carrier_edges(signals)
    offsets = []
    for name in ("before", "after"):
        start, stop = wf.carrier_window(edges, *windows[name])
        offsets.append(output_mean(time, out, v1, (start, stop), windows[name][1], r1c1)
                       - wf.window_mean(time, rail, start, stop) / 2.0)
    change = abs(offsets[1] - offsets[0])
    if change == 0.0:
        raise wf.MeasureError("the output did not move at all, which no circuit does")
    return {"psrr_db": [20.0 * np.log10(abs(steps["rail"][0]) / change)],
            "offset_mv": [offset * 1e3 for offset in offsets],
            "r1c1_us": [r1c1 * 1e6]}


def iq(folder, vpwr, fsel):
    signals = wf.read_raw(os.path.join(folder, "wave.raw"))
    windows = wf.read_windows(os.path.join(folder, "run.log"))
    if "idle" not in windows:
        raise wf.MeasureError("the deck echoed no window idle")
    time = wf.signal(signals, "time")
    start, stop = wf.carrier_window(carrier_edges(signals), *windows["idle"])
    total = sum(wf.window_mean(time, wf.signal(signals, name), start, stop)
                for name in ("i(vi_vdd)", "i(vi_vpwr)", "i(vi_pvdd)"))
    return {"iq_ma": [(total + IBIAS) * 1e3],
            "iq_core_ma": [(wf.window_mean(time, wf.signal(signals, "i(vi_vdd)"), start, stop) + IBIAS) * 1e3]}


def eff(folder, vpwr, fsel):
    signals = wf.read_raw(os.path.join(folder, "wave.raw"))
    time = wf.signal(signals, "time")
    start, stop = signal_span(folder)
    receiver = (wf.signal(signals, "filt") - wf.signal(signals, "rcv")) ** 2 / RECEIVER_OHM
    supplied = (wf.signal(signals, "vpwr_pin") * wf.signal(signals, "i(vi_vpwr)")
                + wf.signal(signals, "pvdd_pin") * wf.signal(signals, "i(vi_pvdd)")
                + wf.signal(signals, "vdd_pin") * (wf.signal(signals, "i(vi_vdd)") + IBIAS))
    power_out = wf.window_mean(time, receiver, start, stop)
    power_in = wf.window_mean(time, supplied, start, stop)
    return {"eff_pct": [power_out / power_in * 100.0], "pout_mw": [power_out * 1e3]}


def startup(folder, vpwr, fsel):
    signals = wf.read_raw(os.path.join(folder, "wave.raw"))
    log = os.path.join(folder, "run.log")
    enables = wf.read_marks(log, "enable", 1)
    disabled = wf.read_marks(log, "disabled", 2)
    if len(enables) != 4 or len(disabled) != 4:
        raise wf.MeasureError("the deck echoed the wrong number of enable or disabled lines")
    time = wf.signal(signals, "time")
    out = wf.signal(signals, "out_pin")
    v1 = wf.signal(signals, "xdut.v1")
    receiver = wf.signal(signals, "filt") - wf.signal(signals, "rcvl")
    drive_high = wf.signal(signals, "pvdd_pin") - wf.signal(signals, "xdut.xpower.gate_p")
    drive_low = wf.signal(signals, "xdut.xpower.gate_n") - wf.signal(signals, "pgnd_pin")
    r1c1 = replica_r1c1(signals)
    edges = carrier_edges(signals)
    period = 1.0 / (400e3 * (1 + fsel))
    figures = {"settle_cycles": []}

    # settling: corrected duty each cycle, judged against the steady state that follows; the
    # largest distance of OUT's plain 4-cycle mean from that state is the drive behind a pop
    steps = []
    for (instant,) in enables.values():
        later = edges[edges > instant][: SETTLE_RUN + FINAL_RUN + 1]
        if len(later) < SETTLE_RUN + FINAL_RUN + 1:
            raise wf.MeasureError(f"fewer than {SETTLE_RUN + FINAL_RUN} carrier cycles after enable at {instant:.6g} s")
        duties = wf.corrected_duties(time, out, v1, vpwr, r1c1, later)
        try:
            final = wf.steady_value(duties[SETTLE_RUN:], SETTLE_FRACTION / 2)
        except wf.NotSettled:
            # no steady state after the cycles watched: one more than those, which fails the row
            figures["settle_cycles"].append(SETTLE_RUN + 1)
            continue
        means = [wf.window_mean(time, out, t0, t1) for t0, t1 in zip(later[:SETTLE_RUN], later[1:SETTLE_RUN + 1])]
        running = np.convolve(means, np.ones(POP_AVERAGE) / POP_AVERAGE, mode="valid")
        steps.append(float(np.max(np.abs(running - final * vpwr))))
        try:
            figures["settle_cycles"].append(wf.settle_cycles(duties[:SETTLE_RUN], final, SETTLE_FRACTION, SETTLE_HOLD))
        except wf.NotSettled:
            figures["settle_cycles"].append(SETTLE_RUN + 1)
    if not steps:
        raise wf.MeasureError("no enable reached a steady state")
    figures["enable_step_mv"] = [max(steps) * 1e3]

    # pop: steps of the receiver voltage's 4-cycle mean at the EN toggle, where the load is at
    # rest before the event (the supply events leave the load ringing for tens of microseconds)
    if "again" not in enables or "toggle" not in disabled:
        raise wf.MeasureError("the deck echoed no enable again or disabled toggle")
    fall, rise = disabled["toggle"]
    pop_enable = wf.largest_step(time, receiver, POP_AVERAGE * period, enables["again"][0],
                                 3 * POP_AVERAGE * period)
    pop_disable = wf.largest_step(time, receiver, POP_AVERAGE * period, fall, rise - fall)
    figures["pop_mv"] = [pop_enable * 1e3, pop_disable * 1e3]

    figures["off_drive_v"] = [off_drive(time, drive_high, drive_low, start, stop) for start, stop in disabled.values()]

    figures["ithrough_ma"] = [wf.through_current(time, *channel_currents(signals), time[0], time[-1]) * 1e3]
    return figures


def off_drive(time, drive_high, drive_low, start, stop):
    """Highest drive of either device while disabled, from OFF_GRACE after the span starts.

    The handshake needs a few clocks to turn a device off after EN falls.
    """
    inside = (time >= start + OFF_GRACE) & (time < stop)
    if not np.any(inside):
        raise wf.MeasureError("a disabled span holds no sample")
    return float(max(drive_high[inside].max(), drive_low[inside].max()))


def cpu_per_cycle(folder, time, fsel):
    return wf.cpu_seconds(os.path.join(folder, "run.log")) / (time[-1] * 400e3 * (1 + fsel))


BENCHES = {"loop": loop, "sine": sine, "psrr": psrr, "iq": iq, "eff": eff, "startup": startup}


def main():
    try:
        bench = BENCHES[sys.argv[1]]
        folder = os.environ["SIGNOFF_DIR"]
        vpwr = float(os.environ["SIGNOFF_VPWR"])
        fsel = int(float(os.environ.get("SIGNOFF_FSEL", "0")))
        wf.report(bench(folder, vpwr, fsel))
    except (IndexError, KeyError, ValueError, wf.MeasureError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
