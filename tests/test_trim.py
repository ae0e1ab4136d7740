import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim

PERIOD = 2.5e-6
FIRST_PEAK = 2.5 * PERIOD


def triangle(amplitude, centre=0.9, drift=0.0, periods=7, steps=1000):
    """Samples of a triangle whose maxima fall on whole multiples of PERIOD after PERIOD / 2."""
    times, values = [], []
    for index in range(periods * steps + 1):
        time = index * PERIOD / steps
        phase = ((time - PERIOD / 2) / PERIOD) % 1.0
        shape = 1 - 4 * phase if phase < 0.5 else 4 * phase - 3
        times.append(time)
        values.append(centre + amplitude * shape + drift * time)
    return times, values


def write_columns(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# amplitude over whole periods

def test_amplitude_of_known_triangle():
    times, values = triangle(0.1636)
    amplitude = trim.triangle_amplitude(times, values, FIRST_PEAK, PERIOD, 4)
    assert abs(amplitude - 0.1636) < 1e-3 * 0.1636


def test_amplitude_is_half_of_peak_to_peak():
    times, values = triangle(0.05)
    amplitude = trim.triangle_amplitude(times, values, FIRST_PEAK, PERIOD, 4)
    assert 0.049 < amplitude < 0.051


def test_steady_drift_cancels():
    times, values = triangle(0.1636, drift=4e3)
    amplitude = trim.triangle_amplitude(times, values, FIRST_PEAK, PERIOD, 4)
    assert abs(amplitude - 0.1636) < 1e-3 * 0.1636


def test_edge_spikes_do_not_count():
    times, values = triangle(0.1636)
    for index, time in enumerate(times):
        since_edge = (time - PERIOD / 2) % (PERIOD / 2)
        if since_edge < 0.01 * PERIOD:
            values[index] += 0.1
    amplitude = trim.triangle_amplitude(times, values, FIRST_PEAK, PERIOD, 4)
    assert abs(amplitude - 0.1636) < 1e-3 * 0.1636
    peak = trim.half_peak_to_peak(times, values, FIRST_PEAK, FIRST_PEAK + 4 * PERIOD)
    assert peak > 0.2


def test_triangle_in_the_wrong_phase_fails():
    times, values = triangle(0.1636)
    with pytest.raises(trim.BenchError):
        trim.triangle_amplitude(times, values, FIRST_PEAK + PERIOD / 2, PERIOD, 4)


def test_one_period_is_too_few():
    times, values = triangle(0.1636)
    with pytest.raises(trim.BenchError):
        trim.triangle_amplitude(times, values, FIRST_PEAK, PERIOD, 1)


def test_sparse_samples_fail():
    times, values = triangle(0.1636, steps=4)
    with pytest.raises(trim.BenchError):
        trim.triangle_amplitude(times, values, FIRST_PEAK, PERIOD, 4)


def test_short_waveform_fails():
    times, values = triangle(0.1636, periods=4)
    with pytest.raises(trim.BenchError):
        trim.triangle_amplitude(times, values, FIRST_PEAK, PERIOD, 4)


def test_flat_waveform_fails():
    times, _ = triangle(0.1636)
    with pytest.raises(trim.BenchError):
        trim.triangle_amplitude(times, [0.9] * len(times), FIRST_PEAK, PERIOD, 4)


def test_time_going_back_fails():
    times, values = triangle(0.1636)
    times[100], times[101] = times[101], times[100]
    with pytest.raises(trim.BenchError):
        trim.triangle_amplitude(times, values, FIRST_PEAK, PERIOD, 4)


def test_columns_of_unequal_length_fail():
    times, values = triangle(0.1636)
    with pytest.raises(trim.BenchError):
        trim.triangle_amplitude(times, values[:-1], FIRST_PEAK, PERIOD, 4)


# step at the carrier edges

def add_edge_spikes(times, values, heights, decay=0.02 * PERIOD):
    """Outward exponential spikes starting at every corner, heights taken in turn."""
    corner = 0
    spiked = list(values)
    while PERIOD / 2 + corner * PERIOD / 2 <= times[-1]:
        start = PERIOD / 2 + corner * PERIOD / 2
        outward = 1.0 if corner % 2 == 0 else -1.0
        height = heights[corner % len(heights)]
        for index, time in enumerate(times):
            if 0 <= time - start < 20 * decay:
                spiked[index] += outward * height * math.exp(-(time - start) / decay)
        corner += 1
    return spiked


def test_clean_triangle_has_no_step():
    times, values = triangle(0.1636)
    assert trim.edge_step(times, values, FIRST_PEAK, PERIOD, 4) < 1e-4 * 0.1636


def test_step_is_the_spike_height():
    times, values = triangle(0.0818)
    spiked = add_edge_spikes(times, values, [0.03])
    step = trim.edge_step(times, spiked, FIRST_PEAK, PERIOD, 4)
    assert abs(step - 0.03) < 0.06 * 0.03
    amplitude = trim.triangle_amplitude(times, spiked, FIRST_PEAK, PERIOD, 4)
    assert abs(amplitude - 0.0818) < 1e-3 * 0.0818


@pytest.mark.parametrize("heights", [[0.02, 0.05], [0.05, 0.02]])
def test_step_takes_the_larger_spike(heights):
    times, values = triangle(0.1636)
    spiked = add_edge_spikes(times, values, heights)
    assert abs(trim.edge_step(times, spiked, FIRST_PEAK, PERIOD, 4) - 0.05) < 0.06 * 0.05


def test_inward_step_counts():
    times, values = triangle(0.1636)
    spiked = add_edge_spikes(times, values, [-0.01])
    assert abs(trim.edge_step(times, spiked, FIRST_PEAK, PERIOD, 4) - 0.01) < 0.06 * 0.01


def test_step_ignores_steady_drift():
    times, values = triangle(0.1636, drift=4e3)
    spiked = add_edge_spikes(times, values, [0.01])
    assert abs(trim.edge_step(times, spiked, FIRST_PEAK, PERIOD, 4) - 0.01) < 0.06 * 0.01


def test_glitch_far_shorter_than_the_average_hardly_counts():
    times, values = triangle(0.1636, steps=10000)
    spiked = add_edge_spikes(times, values, [0.01], decay=0.2e-9)
    assert trim.edge_step(times, spiked, FIRST_PEAK, PERIOD, 4) < 0.1 * 0.01


def test_trailing_mean_of_a_line():
    times = [index * 1e-9 for index in range(21)]
    values = [2.0 + 1e6 * time for time in times]
    means = trim.trailing_mean(times, values, 4.5e-9)
    assert means[0][0] == pytest.approx(5e-9)
    for time, mean in means:
        assert mean == pytest.approx(2.0 + 1e6 * (time - 2.25e-9))


def test_step_in_the_wrong_phase_fails():
    times, values = triangle(0.1636)
    with pytest.raises(trim.BenchError):
        trim.edge_step(times, values, FIRST_PEAK + PERIOD / 2, PERIOD, 4)


def test_step_with_sparse_samples_fails():
    times, values = triangle(0.1636, steps=20)
    with pytest.raises(trim.BenchError):
        trim.edge_step(times, values, FIRST_PEAK, PERIOD, 4)


def test_step_of_short_waveform_fails():
    times, values = triangle(0.1636, periods=4)
    with pytest.raises(trim.BenchError):
        trim.edge_step(times, values, FIRST_PEAK, PERIOD, 4)


# code search

RISING = [0.755, 0.786, 0.816, 0.847, 0.878, 0.908, 0.939, 0.970,
          1.000, 1.031, 1.062, 1.092, 1.123, 1.153, 1.184, 1.215]


def search(table, target, most=6):
    calls = []

    def measure(code):
        calls.append(code)
        return table[code]

    code = trim.closest_code(measure, target)
    assert len(calls) == len(set(calls))
    assert len(calls) <= most
    return code


def carrier_table(scale, fixed=None):
    """Amplitudes of a carrier, scale at the nominal code, that grow with its units of current:
    the trim's own law, or fixed + code units for a carrier off its design."""
    units = trim.carrier_units if fixed is None else (lambda code: fixed + code)
    return [scale * units(code) / units(trim.NOMINAL_CODE) for code in range(16)]


def closest(table, target):
    return min(range(len(table)), key=lambda code: abs(table[code] - target))


@pytest.mark.parametrize("target", [0.70, 0.76, 0.80, 0.95, 1.0, 1.01, 1.10, 1.2, 1.3])
def test_search_rising_table(target):
    assert search(RISING, target) == closest(RISING, target)


@pytest.mark.parametrize("target", [0.70, 0.76, 0.80, 0.95, 1.0, 1.01, 1.10, 1.2, 1.3])
def test_search_falling_table(target):
    falling = RISING[::-1]
    assert search(falling, target) == closest(falling, target)


def test_search_every_code_is_reachable():
    for code in range(16):
        assert search(RISING, RISING[code] + 0.001) == code
        assert search(RISING[::-1], RISING[code] - 0.001) == 15 - code


@pytest.mark.parametrize("scale", [0.78, 0.85, 0.93, 1.0, 1.04, 1.12, 1.2])
def test_search_of_a_carrier_takes_three_runs(scale):
    table = carrier_table(scale)
    assert search(table, 1.0, most=3) == closest(table, 1.0)


@pytest.mark.parametrize("fixed", [15, 30])
@pytest.mark.parametrize("scale", [0.8, 1.0, 1.2])
def test_search_of_a_carrier_off_its_design(fixed, scale):
    table = carrier_table(scale, fixed)
    assert search(table, 1.0, most=5) == closest(table, 1.0)


def test_search_ends_at_the_range():
    assert search(carrier_table(0.5), 1.0, most=3) == 15
    assert search(carrier_table(1.6), 1.0, most=3) == 0


@pytest.mark.parametrize("scale, direction", [(0.9, 1), (1.1, -1)])
def test_search_first_step_goes_the_right_way(scale, direction):
    # a small triangle needs more current, so a higher code; a large one a lower code
    table = carrier_table(scale)
    calls = []

    def measure(code):
        calls.append(code)
        return table[code]

    assert trim.closest_code(measure, 1.0) == closest(table, 1.0)
    assert calls[0] == trim.NOMINAL_CODE
    assert calls[1] == closest(table, 1.0)
    assert (calls[1] - trim.NOMINAL_CODE) * direction > 0


def test_search_with_negative_value_fails():
    with pytest.raises(trim.BenchError):
        trim.closest_code(lambda code: -1.0, 1.0)


def test_search_with_dead_trim_fails():
    with pytest.raises(trim.BenchError):
        trim.closest_code(lambda code: 1.0, 1.0)


def test_search_with_missing_value_fails():
    with pytest.raises(trim.BenchError):
        trim.closest_code(lambda code: float("nan"), 1.0)


# waveform file

def test_read_waveform(tmp_path):
    path = tmp_path / "wave.txt"
    write_columns(path, ["time", "v(v2)"], [[0.0, 0.9], [1e-9, 0.91]])
    columns = trim.read_waveform(path)
    assert columns["time"] == [0.0, 1e-9]
    assert columns["v(v2)"] == [0.9, 0.91]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.read_waveform(tmp_path / "absent.txt")


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(trim.BenchError):
        trim.read_waveform(path)


def test_header_only_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(v2)\n")
    with pytest.raises(trim.BenchError):
        trim.read_waveform(path)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(v2)\n0.0 0.9\n1e-9 0.9x1\n")
    with pytest.raises(trim.BenchError):
        trim.read_waveform(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(v2)\n0.0 0.9\n1e-9\n")
    with pytest.raises(trim.BenchError):
        trim.read_waveform(path)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(v2)\n0.0 0.9\n1e-9 nan\n")
    with pytest.raises(trim.BenchError):
        trim.read_waveform(path)


# targets

def test_targets_follow_the_rail():
    assert trim.target_amplitude(3.6, 0) == pytest.approx(3.6 / 22)
    assert trim.target_amplitude(5.5, 1) == pytest.approx(5.5 / 44)
    assert trim.carrier_period(0) == pytest.approx(2.5e-6)
    assert trim.carrier_period(1) == pytest.approx(1.25e-6)


# the search procedure

class StandInBench:
    """Records every simulation's conditions and code. The amplitude follows the carrier's law and
    moves with temperature and core supply, so a search at the wrong conditions picks another code."""

    def __init__(self, process):
        self.process = process
        self.calls = []

    def law(self, conditions, code):
        drift = (1 - 0.004 * (conditions["temp"] - 27.0)) * (1 + 0.2 * (conditions["vdd"] - 1.8))
        nominal = trim.target_amplitude(conditions["vpwr"], 0) / trim.carrier_units(trim.NOMINAL_CODE)
        return self.process * drift * nominal * trim.carrier_units(code)

    def triangle(self, conditions, code, name):
        self.calls.append((conditions["temp"], conditions["vdd"], conditions["vpwr"], code))
        amplitude = self.law(conditions, code)
        return {"amplitude": amplitude, "peak": 1.3 * amplitude, "step": 0.04 * amplitude}

    def amplitude(self, conditions, code, name):
        return self.triangle(conditions, code, name)["amplitude"]

    @property
    def runs(self):
        return len(set(self.calls))


SEARCH = (27.0, 1.8, 3.6)


@pytest.mark.parametrize("process, corner", [
    (0.9, {"temp": -20.0, "vdd": 1.62, "vpwr": 3.0}),
    (1.1, {"temp": 85.0, "vdd": 1.98, "vpwr": 5.5}),
])
def test_trim_searched_at_nominal_and_judged_at_the_corner(process, corner):
    bench = StandInBench(process)
    figures = trim.trim_figures(bench, corner, 0)
    code = figures["trim_code"]
    conditions = (corner["temp"], corner["vdd"], corner["vpwr"])

    # every search run at 27 C and nominal supplies, then the code and the nominal code at the corner
    *search, trimmed, untrimmed = bench.calls
    assert all(call[:3] == SEARCH for call in search)
    assert trimmed == conditions + (code,)
    assert untrimmed == conditions + (trim.NOMINAL_CODE,)
    table = [bench.law(dict(zip(("temp", "vdd", "vpwr"), SEARCH)), c) for c in range(16)]
    assert code == closest(table, trim.target_amplitude(3.6, 0))
    # at the corner's own conditions the search would pick another code
    own = [bench.law(corner, c) for c in range(16)]
    assert closest(own, trim.target_amplitude(corner["vpwr"], 0)) != code

    target = trim.target_amplitude(corner["vpwr"], 0)
    assert figures["tri_err_pct"] == pytest.approx((bench.law(corner, code) / target - 1) * 100)
    assert figures["tri_untrimmed_pct"] == pytest.approx(
        (bench.law(corner, trim.NOMINAL_CODE) / target - 1) * 100)
    assert figures["tri_untrimmed_pct"] != pytest.approx(figures["tri_err_pct"])
    assert figures["v2_step_pct"] == pytest.approx(4.0)
    assert figures["tri_peak_mv"] == pytest.approx(1.3 * figures["tri_amplitude_mv"])
    assert figures["trim_runs"] == len(set(bench.calls))


def test_trim_at_800_khz_takes_its_own_target():
    bench = StandInBench(1.0)
    corner = {"temp": 27.0, "vdd": 1.8, "vpwr": 3.6}
    figures = trim.trim_figures(bench, corner, 1)
    # the stand-in's amplitude is sized for 400 kHz, twice the 800 kHz target
    assert figures["tri_untrimmed_pct"] == pytest.approx(100.0)
    assert figures["trim_code"] == 0


def test_trim_stops_on_a_failed_run():
    class Broken(StandInBench):
        def triangle(self, conditions, code, name):
            raise trim.BenchError("ngspice failed")

    with pytest.raises(trim.BenchError):
        trim.trim_figures(Broken(1.0), {"temp": 27.0, "vdd": 1.8, "vpwr": 3.6}, 0)
