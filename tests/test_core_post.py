import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import core_post
import waveform as wf
from test_waveform import write_binary_raw

TC = 2.5e-6
TEN = 2e-6
CYCLES = 10
SPANS = [TEN + k * CYCLES * TC for k in range(5)]
SPAN_LINE = "spans " + " ".join(f"{value:.6g}" for value in SPANS) + f" {TC} {CYCLES}"


def drives(time, dead_rise, dead_fall, skip=(), extra=()):
    """Gate drives of a half-bridge whose output rises 0.3 period into each cycle, 10% duty then 90%;
    extra holds the cycles that get a second pulse of 5% late in the cycle."""
    high = np.zeros_like(time)
    low = np.full_like(time, 3.0)
    pulses = [(k, 0.3, 0.1 if k < 2 * CYCLES else 0.9) for k in range(4 * CYCLES) if k not in skip]
    pulses += [(k, 0.85, 0.05) for k in extra]
    for k, offset, duty in pulses:
        start = TEN + offset * TC + k * TC
        stop = start + duty * TC
        rise, fall = dead_rise[k >= 2 * CYCLES], dead_fall[k >= 2 * CYCLES]
        low[(time >= start - rise) & (time < stop + fall)] = 0.0
        high[(time >= start) & (time < stop)] = 3.0
    return high, low


def write_folder(folder, log_lines=None, dead_rise=(40e-9, 55e-9), dead_fall=(70e-9, 35e-9),
                 currents=(-30e-3, 30e-3, -30e-3, 30e-3), skip=(), extra=()):
    time = np.arange(0.0, SPANS[-1], 0.5e-9)
    high, low = drives(time, dead_rise, dead_fall, skip, extra)
    load = np.select([time < SPANS[1], time < SPANS[2], time < SPANS[3]], list(currents[:3]), currents[3])
    rows = np.column_stack([time, np.full_like(time, 3.6), 3.6 - high, low, np.zeros_like(time), load])
    write_binary_raw(folder / "wave.raw", ["time", "v(pvdd_pin)", "v(xcore.gate_p)", "v(xcore.gate_n)", "v(pgnd_pin)", "i(lfilt)"], rows)
    lines = log_lines if log_lines is not None else ["Total analysis time (seconds) = 4.0", SPAN_LINE]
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
    assert figures["i_load_ma"] == pytest.approx([-30.0, 30.0, -30.0, 30.0], rel=0.01)


def test_worst_taken_in_both_orders(tmp_path):
    write_folder(tmp_path, dead_rise=(90e-9, 40e-9), dead_fall=(50e-9, 20e-9))
    figures = core_post.core(str(tmp_path))
    assert figures["dt_ns"] == [pytest.approx(20.0, abs=1.0), pytest.approx(90.0, abs=1.0)]


def test_missing_pulses_fail(tmp_path):
    write_folder(tmp_path, skip=(23, 24, 25, 26))
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


@pytest.mark.parametrize("skip", [(5,), (14,), (25,), (34,)])
def test_one_missing_pulse_fails(tmp_path, skip):
    write_folder(tmp_path, skip=skip)
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


@pytest.mark.parametrize("extra", [(2,), (16,)])
def test_one_extra_pulse_fails(tmp_path, extra):
    write_folder(tmp_path, extra=extra)
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_end_cycles_of_a_span_are_excepted(tmp_path):
    # the comparator's duty changes within the last cycle of a span, which may then hold two pulses
    write_folder(tmp_path)
    every = core_post.core(str(tmp_path))["edges"][0]
    write_folder(tmp_path, extra=(9,))
    assert core_post.core(str(tmp_path))["edges"] == [every + 2]
    write_folder(tmp_path, skip=(0,))
    assert core_post.core(str(tmp_path))["edges"] == [every - 2]


def test_span_of_too_few_cycles_fails():
    time = np.arange(0.0, 1e-5, 1e-9)
    flat = np.zeros_like(time)
    with pytest.raises(wf.MeasureError):
        core_post.edges(time, flat, flat, 0.0, 2 * TC, TC)
    with pytest.raises(wf.MeasureError):
        core_post.edges(time, flat, flat, 0.0, 3.5 * TC, TC)


def test_one_way_load_current_fails(tmp_path):
    write_folder(tmp_path, currents=(-30e-3, -30e-3, -30e-3, 30e-3))
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_missing_span_fails(tmp_path):
    write_folder(tmp_path, log_lines=["Total analysis time (seconds) = 4.0"])
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_garbled_span_fails(tmp_path):
    write_folder(tmp_path, log_lines=["Total analysis time (seconds) = 4.0", "spans 2e-6 oops"])
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_missing_analysis_time_fails(tmp_path):
    write_folder(tmp_path, log_lines=[SPAN_LINE])
    with pytest.raises(wf.MeasureError):
        core_post.core(str(tmp_path))


def test_missing_waveform_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "wave.raw").unlink()
    with pytest.raises((wf.MeasureError, OSError)):
        core_post.core(str(tmp_path))
