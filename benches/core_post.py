"""Dead times of bench core, from the two waveforms that its deck wrote."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform as wf

DRIVE_EDGE = 1.0
# a pulse may be lost or added at either end of a direction's span, never more
EDGE_SLACK = 2


def edges(time, drive_p, drive_n, start, stop, cycles):
    """Dead times of the rising and the falling edges that start in [start, stop)."""
    rising = wf.dead_times(time, drive_n, drive_p, DRIVE_EDGE, start, stop)
    falling = wf.dead_times(time, drive_p, drive_n, DRIVE_EDGE, start, stop)
    for name, found in (("rising", rising), ("falling", falling)):
        if abs(len(found) - cycles) > EDGE_SLACK:
            raise wf.MeasureError(f"{len(found)} {name} edges in {cycles} carrier cycles")
    return rising, falling


def load_current(time, current, start, stop):
    return wf.window_mean(time, current, start, stop)


def run(path, span):
    ten, thalf, tend, tc, cycles = span
    signals = wf.read_raw(path)
    time = wf.signal(signals, "time")
    drive_p = wf.signal(signals, "pvdd_pin") - wf.signal(signals, "xcore.gate_p")
    drive_n = wf.signal(signals, "xcore.gate_n") - wf.signal(signals, "pgnd_pin")
    current = wf.signal(signals, "i(lfilt)")
    figures = {"dt_rise_ns": [], "dt_fall_ns": [], "i_load_ma": []}
    # the last edge of the run may not complete before it ends
    for start, stop in ((ten, thalf), (thalf, tend - tc)):
        count = int(round((stop - start) / tc))
        rising, falling = edges(time, drive_p, drive_n, start, stop, count)
        figures["dt_rise_ns"] += list(rising * 1e9)
        figures["dt_fall_ns"] += list(falling * 1e9)
        figures["i_load_ma"].append(load_current(time, current, stop - 3 * tc, stop) * 1e3)
    return figures


def cpu_seconds(log_path):
    text = open(log_path, encoding="latin-1").read()
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if len(found) != 2:
        raise wf.MeasureError(f"ngspice printed {len(found)} analysis times, not 2")
    return float(found[-1])


def core(folder):
    log = os.path.join(folder, "run.log")
    marks = wf.read_marks(log, "run", 5)
    if "span" not in marks:
        raise wf.MeasureError("the deck echoed no run span")
    span = marks["span"]
    low = run(os.path.join(folder, "wave10.raw"), span)
    high = run(os.path.join(folder, "wave90.raw"), span)
    rise = low["dt_rise_ns"] + high["dt_rise_ns"]
    fall = low["dt_fall_ns"] + high["dt_fall_ns"]
    every = rise + fall
    loads = low["i_load_ma"] + high["i_load_ma"]
    if not (min(loads) < 0 < max(loads)):
        raise wf.MeasureError(f"the load current never changes direction: {loads} mA")
    ten, thalf, tend, tc, cycles = span
    return {
        "dt_ns": [min(every), max(every)],
        "dt_rise_min_ns": [min(rise)], "dt_rise_max_ns": [max(rise)],
        "dt_fall_min_ns": [min(fall)], "dt_fall_max_ns": [max(fall)],
        "edges": [float(len(every))],
        "i_load_ma": loads,
        "cpu_s_per_cycle": [cpu_seconds(log) / (2 * (tend - ten) / tc)],
    }


def main():
    try:
        figures = core(os.environ["SIGNOFF_DIR"])
        for name, values in figures.items():
            for value in values:
                wf.finite(name, value)
    except (KeyError, ValueError, OSError, wf.MeasureError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
