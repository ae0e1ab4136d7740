"""Waveform measurements shared by the whole-channel benches."""

import math
import re

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    pass


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real data) into {name: array}."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    names = []
    points = None
    variables = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data is not read here")
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if variables is None:
                raise MeasureError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line")
                name = fields[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
        elif line.startswith("Binary:"):
            if points is None or not names:
                raise MeasureError(f"{path}: header incomplete")
            count = points * len(names)
            values = np.frombuffer(data, dtype="<f8", count=count, offset=position) \
                if len(data) - position >= 8 * count else None
            if values is None:
                raise MeasureError(f"{path}: binary data cut short")
            values = values.reshape(points, len(names))
            break
        elif line.startswith("Values:"):
            if points is None or not names:
                raise MeasureError(f"{path}: header incomplete")
            numbers = data[position:].decode("latin-1").split()
            stride = len(names) + 1
            if len(numbers) < points * stride:
                raise MeasureError(f"{path}: ASCII data cut short")
            try:
                table = np.array(numbers[: points * stride], dtype=float).reshape(points, stride)
            except ValueError as error:
                raise MeasureError(f"{path}: garbled number") from error
            values = table[:, 1:]
            break

    signals = {name: values[:, index].copy() for index, name in enumerate(names)}
    if "time" not in signals:
        raise MeasureError(f"{path}: no time vector")
    if np.any(np.diff(signals["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return signals


def signal(signals, name):
    try:
        return signals[name.lower()]
    except KeyError as error:
        raise MeasureError(f"signal {name} was not saved") from error


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


EDGE_TOLERANCE = 1e-12


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if time[-1] < stop <= time[-1] + EDGE_TOLERANCE:
        stop = float(time[-1])
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (stop - start))


def value_at(time, value, instant):
    if time[-1] < instant <= time[-1] + EDGE_TOLERANCE:
        instant = float(time[-1])
    if not (time[0] <= instant <= time[-1]):
        raise MeasureError(f"instant {instant:.6g} s lies outside the run")
    return float(np.interp(instant, time, value))


def carrier_window(edges, start, periods):
    """First carrier edge at or after start, and the edge `periods` later."""
    later = edges[edges >= start]
    if len(later) < periods + 1:
        raise MeasureError(f"only {max(len(later) - 1, 0)} carrier periods after {start:.6g} s, {periods} needed")
    return float(later[0]), float(later[periods])


def corrected_mean(time, out, v1, start, stop, r1c1, smooth):
    """Mean of OUT over a window, corrected for the charge left on C1.

    Charge balance at the first integrator's virtual ground makes the DC
    equivalent of the output mean(OUT) + R1 C1 (V1(stop) - V1(start)) / window.
    V1 steps briefly at each carrier and output edge, so it is taken as its mean
    over `smooth` around each end, and OUT is weighted to match: its weight
    ramps from 0 to 1 across smooth at the start and back to 0 at the stop,
    which keeps the balance exact.
    """
    half = smooth / 2.0
    if not 0.0 < smooth < stop - start:
        raise MeasureError("the smoothing span must be positive and shorter than the window")
    corners = [start - half, start + half, stop - half, stop + half]
    v1_start = window_mean(time, v1, corners[0], corners[1])
    v1_stop = window_mean(time, v1, corners[2], corners[3])
    inside = (time > corners[0]) & (time < corners[3])
    grid = np.union1d(time[inside], corners)
    weight = np.interp(grid, corners, [0.0, 1.0, 1.0, 0.0])
    product = np.interp(grid, time, out) * weight
    weighted = float(np.sum((product[1:] + product[:-1]) * np.diff(grid)) / 2.0)
    return (weighted + r1c1 * (v1_stop - v1_start)) / (stop - start)


def rising_edges(time, value, low, high):
    """Times where value rises through high after it was last below low."""
    state = np.where(value < low, -1, np.where(value > high, 1, 0))
    marked = np.nonzero(state)[0]
    if len(marked) < 2:
        return np.array([])
    steps = marked[1:][np.diff(state[marked]) > 0]
    before = steps - 1
    return time[before] + (high - value[before]) * (time[steps] - time[before]) / (value[steps] - value[before])


def falling_edges(time, value, low, high):
    """Times where value falls through low after it was last above high."""
    return rising_edges(time, -value, -high, -low)


def pulses_per_period(time, out, low, high, edges):
    """Rising edges of OUT in each carrier period between successive edges."""
    rising = rising_edges(time, out, low, high)
    return np.array([np.count_nonzero((rising >= t0) & (rising < t1)) for t0, t1 in zip(edges[:-1], edges[1:])])


def dead_times(time, drive_off, drive_on, level, start, stop):
    """Dead time of each edge: drive_off falls below level until drive_on rises above it.

    Every fall of drive_off in the window must be followed by a rise of
    drive_on before drive_off rises again; anything else is a broken edge.
    """
    falls = crossings(time, drive_off, level, -1)
    falls = falls[(falls >= start) & (falls < stop)]
    if len(falls) == 0:
        raise MeasureError("no edge in the window")
    rises_on = crossings(time, drive_on, level, 1)
    rises_off = crossings(time, drive_off, level, 1)
    result = []
    for fall in falls:
        following = rises_on[rises_on > fall]
        if len(following) == 0:
            raise MeasureError(f"the edge at {fall:.9g} s never completes")
        reopen = rises_off[rises_off > fall]
        if len(reopen) and reopen[0] < following[0]:
            raise MeasureError(f"the edge at {fall:.9g} s turned the same device on again")
        result.append(float(following[0] - fall))
    return np.array(result)


def through_current(time, sourcing, sinking, start, stop):
    """Peak of the smaller of two channel currents over [start, stop], each taken as zero while negative.

    sourcing is the high side's current into OUT and sinking the low side's current out of it, so
    their smaller one is current that passes through both devices at once.
    """
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("the window holds no sample")
    both = np.minimum(np.maximum(sourcing[inside], 0.0), np.maximum(sinking[inside], 0.0))
    if np.any(~np.isfinite(both)):
        raise MeasureError("a channel current is not a number")
    return float(np.max(both))


RAMP_RESIDUAL = 0.15


def ramp_amplitude(time, value, turns, start, stop, middle=0.5):
    """Half the peak-to-peak swing of a triangle, from line fits to the middle of its ramps.

    turns are the triangle's turning points. Each ramp between two of them
    inside [start, stop] is fitted over its middle fraction only, so a step or
    a settling tail at a turning point is not counted, and its swing is the
    fitted slope times the ramp's length.
    """
    turns = np.sort(np.asarray(turns, dtype=float))
    turns = turns[(turns >= start) & (turns <= stop)]
    if len(turns) < 3:
        raise MeasureError("fewer than two ramps in the window")
    slopes = []
    swings = []
    for t0, t1 in zip(turns[:-1], turns[1:]):
        margin = (1.0 - middle) / 2.0 * (t1 - t0)
        inside = (time >= t0 + margin) & (time <= t1 - margin)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"the ramp at {t0:.9g} s holds too few samples to fit")
        fit = np.polyfit(time[inside] - t0, value[inside], 1)
        slope = fit[0]
        residual = value[inside] - np.polyval(fit, time[inside] - t0)
        if np.sqrt(np.mean(residual ** 2)) > RAMP_RESIDUAL * abs(slope) * (t1 - t0):
            raise MeasureError(f"the ramp at {t0:.9g} s is not straight")
        slopes.append(slope)
        swings.append(abs(slope) * (t1 - t0))
    signs = np.sign(slopes)
    if np.any(signs == 0) or np.any(signs[1:] == signs[:-1]):
        raise MeasureError("the ramps do not alternate in direction")
    return float(np.mean(swings)) / 2.0


def settle_cycles(duties, final, fraction, hold, average=4):
    """Cycles from the first one until the running mean duty stays within fraction of final.

    duties holds one duty a carrier cycle; final comes from a steady state
    after these cycles. Settled means `hold` consecutive running means of
    `average` cycles all lie within fraction x final of final.
    """
    duties = np.asarray(duties, dtype=float)
    if len(duties) < average + hold - 1:
        raise MeasureError("too few cycles to judge settling")
    if np.any(~np.isfinite(duties)) or not np.isfinite(final):
        raise MeasureError("a duty is not a number")
    if final <= 0.0:
        raise MeasureError("the final duty is not positive")
    running = np.convolve(duties, np.ones(average) / average, mode="valid")
    inside = np.abs(running - final) <= fraction * final
    for index in range(len(running) - hold + 1):
        if np.all(inside[index:index + hold]):
            return index + average
    raise NotSettled("the duty never settles")


def steady_value(values, fraction):
    """Mean of values, which must be steady: the means of both halves agree within fraction of it."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or np.any(~np.isfinite(values)):
        raise MeasureError("too few cycles, or a value that is not a number, for a steady state")
    half = len(values) // 2
    mean = float(np.mean(values))
    if abs(np.mean(values[half:]) - np.mean(values[:half])) > fraction * abs(mean):
        raise NotSettled("the state after the settling window still drifts")
    return mean


def duties(time, out, level, edges):
    """Fraction of each carrier period between successive edges that OUT spends above level."""
    rising = crossings(time, out, level, 1)
    falling = crossings(time, out, level, -1)
    result = []
    for t0, t1 in zip(edges[:-1], edges[1:]):
        starts = rising[(rising > t0) & (rising < t1)]
        stops = falling[(falling > t0) & (falling < t1)]
        if value_at(time, out, t0) > level:
            starts = np.concatenate(([t0], starts))
        if value_at(time, out, t1) > level:
            stops = np.concatenate((stops, [t1]))
        if len(starts) != len(stops):
            raise MeasureError(f"unpaired output edges in the period at {t0:.9g} s")
        result.append(float(np.sum(stops - starts)) / (t1 - t0))
    return np.array(result)


def corrected_duties(time, out, v1, vpwr, r1c1, edges):
    """Output mean of each carrier period, corrected by R1 C1, over VPWR."""
    return np.array([corrected_mean(time, out, v1, t0, t1, r1c1, (t1 - t0) / 4) / vpwr
                     for t0, t1 in zip(edges[:-1], edges[1:])])


def running_mean(time, value, span, instants):
    """Mean of value over [t - span, t] at each instant t."""
    area = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2.0)))
    instants = np.asarray(instants, dtype=float)
    if np.any(instants - span < time[0] - EDGE_TOLERANCE) or np.any(instants > time[-1] + EDGE_TOLERANCE):
        raise MeasureError("a running mean reaches outside the run")
    return (np.interp(instants, time, area) - np.interp(instants - span, time, area)) / span


def largest_step(time, value, span, event, after, points=400):
    """Largest change of the running mean of value over span, in the time after event, from its value at event."""
    instants = event + np.linspace(0.0, after, points + 1)
    means = running_mean(time, value, span, instants)
    return float(np.max(np.abs(means - means[0])))


def limit_duty(duties, counts, direction):
    """Extreme duty, highest for direction +1 and lowest for -1, of the cycles before the first one
    that lacks exactly one pulse."""
    duties = np.asarray(duties, dtype=float)
    counts = np.asarray(counts)
    if len(duties) != len(counts) or len(duties) == 0:
        raise MeasureError("duties and pulse counts do not pair up")
    missed = np.nonzero(counts != 1)[0]
    if len(missed) == 0:
        raise MeasureError("the duty ramp never lost a pulse, so it found no limit")
    good = duties[: missed[0]]
    if len(good) == 0:
        raise MeasureError("the duty ramp lost a pulse in its first cycle")
    return float(good.max() if direction > 0 else good.min())


def read_marks(log_path, keyword, count):
    """Lines that a deck echoes as 'KEYWORD NAME VALUE...' with count values each."""
    marks = {}
    try:
        text = open(log_path, encoding="latin-1").read()
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error
    for match in re.finditer(rf"^{keyword}\s+(.*)$", text, re.MULTILINE):
        fields = match.group(1).split()
        try:
            if len(fields) != count + 1:
                raise ValueError
            marks[fields[0]] = tuple(float(field) for field in fields[1:])
        except ValueError as error:
            raise MeasureError(f"garbled {keyword} line: {match.group(0)}") from error
    return marks


def read_windows(log_path):
    """Window lines that a deck echoes: 'window NAME START PERIODS'."""
    windows = {}
    for name, (start, periods) in read_marks(log_path, "window", 2).items():
        if periods != int(periods) or periods < 1:
            raise MeasureError(f"window {name} has {periods} periods")
        windows[name] = (start, int(periods))
    return windows


def fundamental(time, value, frequency, start, stop):
    """Amplitude of the component at frequency over [start, stop], a whole number of its periods."""
    whole_periods(frequency, start, stop)
    angle = 2 * np.pi * frequency * time
    cosine = window_mean(time, value * np.cos(angle), start, stop)
    sine = window_mean(time, value * np.sin(angle), start, stop)
    return 2.0 * float(np.hypot(cosine, sine))


def whole_periods(frequency, start, stop):
    periods = (stop - start) * frequency
    if not np.isfinite(periods) or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError("the window is not a whole number of periods")
    return int(round(periods))


def bins(time, value, start, stop, lowest, highest):
    """Amplitudes of the components at k / (stop - start) from lowest to highest in frequency.

    The window's frequency grid is exact for a waveform that is periodic in
    it, so no taper is used.
    """
    span = stop - start
    first = max(1, int(np.ceil(lowest * span - 1e-9)))
    last = int(np.floor(highest * span + 1e-9))
    if last < first:
        raise MeasureError("the band holds no frequency of the window's grid")
    if time[-1] < stop <= time[-1] + EDGE_TOLERANCE:
        stop = float(time[-1])
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run")
    if np.any(~np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not a number")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    if np.max(np.diff(t)) > 1.0 / (20.0 * highest):
        raise MeasureError("the waveform is sampled too coarsely for the band")
    numbers = np.arange(first, last + 1)
    amplitudes = np.empty(len(numbers))
    for index, number in enumerate(numbers):
        product = v * np.exp(-2j * np.pi * number * (t - start) / span)
        amplitudes[index] = 2.0 * abs(np.sum((product[1:] + product[:-1]) * np.diff(t)) / 2.0) / span
    return numbers / span, amplitudes


def thd_n(time, value, frequency, start, stop, lowest=20.0, highest=20e3):
    """THD+N of a sine over [start, stop], a whole number of its periods.

    Every component of the window's frequency grid from lowest to highest
    except the fundamental counts, harmonic or not. Returns the ratio of their
    RMS sum to the fundamental, the fundamental's amplitude, the amplitude of
    each harmonic in the band by its order, and the RMS sum of what lies
    between the harmonics.
    """
    periods = whole_periods(frequency, start, stop)
    if not lowest <= frequency <= highest:
        raise MeasureError("the fundamental lies outside the band")
    frequencies, amplitudes = bins(time, value, start, stop, lowest, highest)
    order = frequencies * (stop - start) / periods
    harmonic = np.abs(order - np.round(order)) < 1e-6
    fundamental_index = np.nonzero(harmonic & (np.round(order) == 1))[0]
    if len(fundamental_index) != 1 or amplitudes[fundamental_index[0]] <= 0.0:
        raise MeasureError("the window holds no fundamental")
    carrier = amplitudes[fundamental_index[0]]
    rest = np.ones(len(amplitudes), dtype=bool)
    rest[fundamental_index[0]] = False
    harmonics = {int(round(n)): float(a) for n, a, keep in zip(order, amplitudes, harmonic & rest) if keep}
    between = float(np.sqrt(np.sum(amplitudes[~harmonic] ** 2) / 2.0))
    ratio = float(np.sqrt(np.sum(amplitudes[rest] ** 2)) / carrier)
    if not ratio < 1.0:
        raise MeasureError("the band holds more than the fundamental, so no sine was measured")
    return ratio, float(carrier), harmonics, between


def cpu_seconds(log_path):
    try:
        text = open(log_path, encoding="latin-1").read()
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error
    match = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise MeasureError("ngspice printed no analysis time")
    return float(match[-1])


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value


def report(figures):
    """Print every figure as 'name = value', once all of them are finite numbers."""
    for name, values in figures.items():
        for value in values:
            finite(name, value)
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
