"""Dead times of bench core, from the waveform that its deck wrote."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform as wf

DRIVE_EDGE = 1.0


def edges(time, drive_p, drive_n, start, stop, period):
    """Dead times of the rising and the falling edges in [start, stop), a whole number of carrier cycles.

    Every cycle must hold exactly one edge of each kind, except the first and
    the last of the span, where the comparator's duty changes.
    """
    cycles = int(round((stop - start) / period))
    if cycles < 3 or abs((stop - start) / period - cycles) > 1e-6:
        raise wf.MeasureError(f"a span of {(stop - start) / period:.6g} carrier cycles")
    result = []
    for name, drive_off, drive_on in (("rising", drive_n, drive_p), ("falling", drive_p, drive_n)):
        starts = wf.crossings(time, drive_off, DRIVE_EDGE, -1)
        counts = np.histogram(starts, bins=start + period * np.arange(cycles + 1))[0]
        wrong = [index for index in range(1, cycles - 1) if counts[index] != 1]
        if wrong:
            raise wf.MeasureError(f"{name} edges per cycle {counts.tolist()} in the span from {start:.6g} s")
        result.append(wf.dead_times(time, drive_off, drive_on, DRIVE_EDGE, start, stop))
    return tuple(result)


def cpu_seconds(log_path):
    text = open(log_path, encoding="latin-1").read()
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise wf.MeasureError(f"ngspice printed {len(found)} analysis times, not 1")
    return float(found[0])


def core(folder):
    log = os.path.join(folder, "run.log")
    text = open(log, encoding="latin-1").read()
    found = re.findall(r"^spans\s+(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise wf.MeasureError(f"the deck echoed {len(found)} span lines, not 1")
    try:
        ten, t1, t2, t3, tend, tc, cycles = (float(field) for field in found[0].split())
    except ValueError as error:
        raise wf.MeasureError(f"garbled span line: {found[0]}") from error
    signals = wf.read_raw(os.path.join(folder, "wave.raw"))
    time = wf.signal(signals, "time")
    drive_p = wf.signal(signals, "pvdd_pin") - wf.signal(signals, "xcore.gate_p")
    drive_n = wf.signal(signals, "xcore.gate_n") - wf.signal(signals, "pgnd_pin")
    current = wf.signal(signals, "i(lfilt)")
    rise, fall, loads = [], [], []
    # the last edge of the run may not complete before it ends
    for start, stop in ((ten, t1), (t1, t2), (t2, t3), (t3, tend - tc)):
        rising, falling = edges(time, drive_p, drive_n, start, stop, tc)
        rise += list(rising * 1e9)
        fall += list(falling * 1e9)
        loads.append(wf.window_mean(time, current, stop - 3 * tc, stop) * 1e3)
    # current out of OUT is positive
    if not (loads[0] < 0 < loads[1] and loads[2] < 0 < loads[3]):
        raise wf.MeasureError(f"the load current does not flow each way at each duty: {loads} mA")
    every = rise + fall
    return {
        "dt_ns": [min(every), max(every)],
        "dt_rise_min_ns": [min(rise)], "dt_rise_max_ns": [max(rise)],
        "dt_fall_min_ns": [min(fall)], "dt_fall_max_ns": [max(fall)],
        "edges": [float(len(every))],
        "i_load_ma": loads,
        "cpu_s_per_cycle": [cpu_seconds(log) / ((tend - ten) / tc)],
    }


def main():
    try:
        wf.report(core(os.environ["SIGNOFF_DIR"]))
    except (KeyError, ValueError, OSError, wf.MeasureError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
