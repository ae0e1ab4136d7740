import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import core_post
import waveform as wf
from test_waveform import write_binary_raw

TC = 2.5e-6
TEN = 0.5e-6
CYCLES = 10
THALF = TEN + CYCLES * TC
TEND = TEN + 2 * CYCLES * TC


def drives(time, duty, dead_rise, dead_fall, skip=()):
    """Gate drives of a half-bridge whose output rises at each carrier edge after TEN."""
    high = np.zeros_like(time)
    low = np.full_like(time, 3.0)
    for k in range(2 * CYCLES):
        if k in skip:
            continue
        start = TEN + 0.3 * TC + k * TC
        stop = start + duty * TC
        low[(time >= start - dead_rise) & (time < stop + dead_fall)] = 0.0
        high[(time >= start) & (time < stop)] = 3.0
    return high, low


def write_run(path, duty, dead_rise, dead_fall, current, skip=()):
    time = np.arange(0.0, TEND, 0.5e-9)
    high, low = drives(time, duty, dead_rise, dead_fall, skip)
    load = np.where(time < THALF, current, -current)
    rows = np.column_stack([time, np.full_like(time, 3.6), 3.6 - high, low, np.zeros_like(time), load])
    write_binary_raw(path, ["time", "v(pvdd_pin)", "v(xcore.gate_p)", "v(xcore.gate_n)", "v(pgnd_pin)", "i(lfilt)"], rows)


def write_folder(folder, log_lines=None, **overrides):
    settings = {"dead_rise": 40e-9, "dead_fall": 70e-9, "current": -0.03}
    settings.update(overrides)
    write_run(folder / "wave10.raw", 0.1, settings["dead_rise"], settings["dead_fall"], settings["current"])
    write_run(folder / "wave90.raw", 0.9, 55e-9, 35e-9, -settings["current"], overrides.get("skip", ()))
    lines = log_lines if log_lines is not None else [
        "Total analysis time (seconds) = 1.5",
        "Total analysis time (seconds) = 4.0",
        f"run span {TEN} {THALF} {TEND} {TC} {CYCLES}",
    ]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_known_dead_times(tmp_path):
    write_folder(tmp_path)
    figures = core_post.core(str(tmp_path))
    low, high = figures["dt_ns"]
    assert low == pytest.approx(35.0, abs=1.0)
    assert high == pytest.approx(70.0, abs=1.0)
    assert figures["dt_rise_min_ns"][0] == pytest.approx(40.0, abs=1.0)
    assert figures["dt_rise_max_ns"][0] == pytest.approx(55.0, abs=1.0)
    assert figures["dt_fall_min_ns"][0] == pytest.approx(35.0, abs=1.0)
    assert figures["dt_fall_max_ns"][0] == pytest.approx(70.0, abs=1.0)
    assert figures["cpu_s_per_cycle"][0] == pytest.approx(4.0 / 40)


def test_worst_taken_in_both_orders(tmp_path):
    write_folder(tmp_path, dead_rise=90e-9, dead_fall=20e-9)
    figures = core_post.core(str(tmp_path))
    assert figures["dt_ns"] == [pytest.approx(20.0, abs=1.0), pytest.approx(90.0, abs=1.0)]


def test_missing_pulses_fail(tmp_path):
    write_folder(tmp_path, skip=(3, 4, 5, 6))
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_one_way_load_current_fails(tmp_path):
    write_folder(tmp_path, current=0.0)
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_missing_span_fails(tmp_path):
    write_folder(tmp_path, log_lines=["Total analysis time (seconds) = 1.5", "Total analysis time (seconds) = 4.0"])
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_garbled_span_fails(tmp_path):
    write_folder(tmp_path, log_lines=["Total analysis time (seconds) = 4.0", "run span 0.5e-6 oops"])
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_one_analysis_time_fails(tmp_path):
    write_folder(tmp_path, log_lines=["Total analysis time (seconds) = 4.0", f"run span {TEN} {THALF} {TEND} {TC} {CYCLES}"])
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_missing_waveform_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "wave90.raw").unlink()
    with pytest.raises((wf.MeasureError, OSError)):
        core_post.core(str(tmp_path))
