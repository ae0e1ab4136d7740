import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim" / "trim.sp"

NOMINAL_CODE = 8
HIGHEST_CODE = 15
# the carrier's DAC: 21 fixed mirror units and one unit a code, so 29 units at code 8
FIXED_UNITS = 21
SEARCH_CONDITIONS = {"temp": 27.0, "vdd": 1.8, "vpwr": 3.6}
LEAF_CELLS = ("carrier", "bias", "ota_p", "ota_n", "comparator", "sky130_fd_sc_hd__buf_2")
PARENT_CELLS = ("integrator1", "integrator2")

# preset is released a quarter period into the first high phase, where the
# triangle crosses its centre; the next period is skipped and the four after
# it are measured, each ramp over its middle 60 %, clear of the edge spike
SKIPPED_PERIODS = 1
MEASURED_PERIODS = 4
STEPS_PER_PERIOD = 1000
RAMP_GUARD = 0.2
STEP_AVERAGE = 5e-9


class BenchError(Exception):
    pass


def carrier_units(code):
    """Units of carrier current at a trim code; the triangle's amplitude is proportional to them."""
    return FIXED_UNITS + code


def carrier_period(fsel):
    return 1.0 / (800e3 if fsel else 400e3)


def target_amplitude(vpwr, fsel):
    return vpwr / (44.0 if fsel else 22.0)


def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no samples")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise BenchError(f"{path} repeats a column name")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise BenchError(f"{path} line {number} has a non-number: {field!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number} has a non-finite value")
            columns[name].append(value)
    return columns


def fit_line(times, values, start, stop):
    """Least-squares slope and intercept of the samples from start to stop."""
    points = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(points) < 3:
        raise BenchError(f"too few samples from {start:.4g} s to {stop:.4g} s")
    mean_time = sum(t for t, _ in points) / len(points)
    mean_value = sum(v for _, v in points) / len(points)
    spread = sum((t - mean_time) ** 2 for t, _ in points)
    slope = sum((t - mean_time) * (v - mean_value) for t, v in points) / spread
    return slope, mean_value - slope * mean_time


def ramp_lines(times, values, first_peak, period, periods):
    """Slope and intercept of a line fitted to the middle of every ramp, falling ramp first."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("waveform is empty or its columns differ in length")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("waveform time is not increasing")
    if periods < 2 or period <= 0:
        raise BenchError("need at least two whole periods")
    if times[0] > first_peak or times[-1] < first_peak + periods * period:
        raise BenchError("waveform does not cover the measured periods")

    half = period / 2
    guard = RAMP_GUARD * half
    lines = []
    for ramp in range(2 * periods):
        start = first_peak + ramp * half
        slope, intercept = fit_line(times, values, start + guard, start + half - guard)
        falling = ramp % 2 == 0
        if slope == 0 or (slope < 0) != falling:
            raise BenchError("waveform is not a triangle with maxima at the given times")
        lines.append((slope, intercept))
    return lines


def corner_times(lines):
    return [(other_intercept - intercept) / (slope - other_slope)
            for (slope, intercept), (other_slope, other_intercept) in zip(lines, lines[1:])]


def triangle_amplitude(times, values, first_peak, period, periods):
    """Half the peak-to-peak of a triangle with maxima at first_peak + k * period.

    The corners are taken where the lines fitted to neighbouring ramps meet,
    so the spike that the integrator puts on each carrier edge does not count.
    Rising and falling swings are averaged in equal numbers, so a steady drift
    (unequal up and down currents) cancels.
    """
    lines = ramp_lines(times, values, first_peak, period, periods)
    corners = [slope * time + intercept for (slope, intercept), time in zip(lines, corner_times(lines))]
    swings = [abs(later - earlier) for earlier, later in zip(corners, corners[1:])]
    return sum(swings) / (2 * len(swings))


def trailing_mean(times, values, width):
    """Mean of the piecewise-linear waveform over the width before each sample, from times[0] + width on."""
    means = []
    area = [0.0]
    for index in range(1, len(times)):
        area.append(area[-1] + (values[index] + values[index - 1]) * (times[index] - times[index - 1]) / 2)
    first = 0
    for index, time in enumerate(times):
        start = time - width
        if start < times[0]:
            continue
        while times[first + 1] <= start:
            first += 1
        fraction = (start - times[first]) / (times[first + 1] - times[first])
        value_at_start = values[first] + fraction * (values[first + 1] - values[first])
        before = area[first] + (values[first] + value_at_start) * (start - times[first]) / 2
        means.append((time, (area[index] - before) / width))
    return means


def edge_step(times, values, first_peak, period, periods):
    """Largest departure of the waveform from its fitted ramps near the inner corners.

    Near each corner the ideal triangle is the line of the ramp before the
    corner up to where the two lines meet and the line after it from there on.
    The departure is averaged over STEP_AVERAGE before each sample, which is
    far shorter than the comparator's response, so that a switch glitch of
    well under a nanosecond, which the bench's time step resolves only
    roughly, does not set the figure.
    """
    lines = ramp_lines(times, values, first_peak, period, periods)
    guard = RAMP_GUARD * period / 2
    worst = 0.0
    for (before, after), corner in zip(zip(lines, lines[1:]), corner_times(lines)):
        window = [(t, v) for t, v in zip(times, values) if corner - guard - STEP_AVERAGE <= t <= corner + guard]
        if sum(t < corner for t, _ in window) < 3 or sum(t >= corner for t, _ in window) < 3:
            raise BenchError(f"too few samples about the corner at {corner:.4g} s")
        departures = [v - (before if t < corner else after)[0] * t - (before if t < corner else after)[1]
                      for t, v in window]
        averaged = trailing_mean([t for t, _ in window], departures, STEP_AVERAGE)
        worst = max([worst] + [abs(value) for _, value in averaged])
    return worst


def half_peak_to_peak(times, values, start, stop):
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if not window:
        raise BenchError(f"no samples from {start:.4g} s to {stop:.4g} s")
    return (max(window) - min(window)) / 2


def closest_code(measure, target, low=0, high=HIGHEST_CODE, first=NOMINAL_CODE):
    """Code whose measured value is closest to target.

    The value at `first` predicts the code through carrier_units. Secant steps
    on the value follow, and the search ends by walking one code at a time
    until the target lies between two neighbouring codes or the range ends.
    The values must change monotonically with the code, either way round.
    Each code is measured at most once.
    """
    measured = {}

    def value(code):
        if code not in measured:
            result = float(measure(code))
            if not math.isfinite(result) or result <= 0.0:
                raise BenchError(f"code {code} gave no positive value")
            measured[code] = result
        return measured[code]

    def clamp(code):
        return max(low, min(high, int(round(code))))

    previous = clamp(first)
    per_unit = value(previous) / carrier_units(previous)
    current = min(range(low, high + 1), key=lambda code: abs(carrier_units(code) * per_unit - target))
    if current == previous:
        current = previous + 1 if previous < high else previous - 1
    for _ in range(high - low):
        if value(current) == value(previous):
            raise BenchError("the trim does not change the value")
        slope = (value(current) - value(previous)) / (current - previous)
        following = clamp(current + (target - value(current)) / slope)
        if abs(following - current) <= 1 or following in measured:
            break
        previous, current = current, following

    rising = (value(current) > value(previous)) == (current > previous)
    code = min(measured, key=lambda known: abs(measured[known] - target))
    below = value(code) < target
    step = 1 if below == rising else -1
    while low <= code + step <= high:
        if (value(code + step) < target) != below:
            return min((code, code + step), key=lambda known: abs(value(known) - target))
        code += step
    return code


def subckt_names(path):
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    return {name.lower() for name in pattern.findall(Path(path).read_text())}


def parent_cells(netlist):
    """Include lines for the parent cells that the bench adds to signoff's netlist of leaf cells."""
    defined = subckt_names(netlist)
    missing = sorted(set(LEAF_CELLS) - defined)
    if missing:
        raise BenchError(f"{netlist} lacks {', '.join(missing)}; list them in the bench's cell key")
    return "\n".join(f".include {ROOT / 'cells' / f'{cell}.spice'}" for cell in PARENT_CELLS)


class Bench:
    def __init__(self, run_dir, header, netlist, fsel):
        self.run_dir = Path(run_dir)
        self.header = header
        self.netlist = netlist
        self.fsel = fsel
        self.period = carrier_period(fsel)
        self.includes = parent_cells(netlist)
        self.measured = {}

    @property
    def runs(self):
        return len(self.measured)

    def amplitude(self, conditions, code, name):
        return self.triangle(conditions, code, name)["amplitude"]

    def triangle(self, conditions, code, name):
        """Fitted amplitude, half the raw peak-to-peak and the edge step of v2."""
        key = (conditions["temp"], conditions["vdd"], conditions["vpwr"], code)
        if key not in self.measured:
            self.measured[key] = self.simulate(conditions, code, name)
        return self.measured[key]

    def simulate(self, conditions, code, name):
        period = self.period
        release = 0.75 * period
        first_peak = release + (0.75 + SKIPPED_PERIODS) * period
        stop = first_peak + (MEASURED_PERIODS + 0.5) * period
        tag = f"{name}_code{code:02d}"
        waveform = self.run_dir / f"{tag}.txt"
        if waveform.exists():
            waveform.unlink()
        deck = Template(TEMPLATE.read_text()).substitute(
            header=self.header, netlist=self.netlist, extra_includes=self.includes,
            vdd=conditions["vdd"], vpwr=conditions["vpwr"], temp=conditions["temp"],
            fsel=self.fsel, release=f"{release:.6g}", release_end=f"{release + 1e-9:.6g}",
            half_period=f"{period / 2:.6g}", high_time=f"{period / 2 - 1e-9:.6g}",
            period=f"{period:.6g}", step=f"{period / STEPS_PER_PERIOD:.6g}", stop=f"{stop:.6g}",
            waveform=waveform.name,
            **{f"bit{bit}": (code >> bit) & 1 for bit in range(4)})
        deck_path = self.run_dir / f"{tag}.sp"
        deck_path.write_text(deck)

        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.run_dir,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.run_dir / f"{tag}.log").write_text(output)
        failed = re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", output,
                           re.IGNORECASE | re.MULTILINE)
        if result.returncode != 0 or failed:
            raise BenchError(f"ngspice failed in {tag}, see {tag}.log")

        temperatures = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", output)]
        if not temperatures or any(abs(t - conditions["temp"]) > 1e-6 for t in temperatures):
            raise BenchError(f"{tag} ran at {temperatures} C, not at {conditions['temp']} C")
        columns = read_waveform(waveform)
        missing = {"time", "v(v2)", "v(vdd)", "v(vpwr)"} - set(columns)
        if missing:
            raise BenchError(f"{waveform.name} lacks {sorted(missing)}")
        for supply in ("vdd", "vpwr"):
            simulated = columns[f"v({supply})"][0]
            if abs(simulated - conditions[supply]) > 1e-6 * conditions[supply]:
                raise BenchError(f"{tag} ran with {supply} at {simulated} V, not {conditions[supply]} V")
        times, values = columns["time"], columns["v(v2)"]
        end = first_peak + MEASURED_PERIODS * period
        return {"amplitude": triangle_amplitude(times, values, first_peak, period, MEASURED_PERIODS),
                "peak": half_peak_to_peak(times, values, first_peak, end),
                "step": edge_step(times, values, first_peak, period, MEASURED_PERIODS)}


def trim_figures(bench, corner, fsel):
    """Search the code at the search conditions, then measure it and the nominal code at the corner."""
    search_target = target_amplitude(SEARCH_CONDITIONS["vpwr"], fsel)
    code = closest_code(lambda c: bench.amplitude(SEARCH_CONDITIONS, c, "search"), search_target)
    target = target_amplitude(corner["vpwr"], fsel)
    trimmed = bench.triangle(corner, code, "corner")
    untrimmed = bench.amplitude(corner, NOMINAL_CODE, "corner")
    return {
        "trim_code": code,
        "tri_amplitude_mv": trimmed["amplitude"] * 1e3,
        "tri_peak_mv": trimmed["peak"] * 1e3,
        "tri_err_pct": (trimmed["amplitude"] / target - 1) * 100,
        "v2_step_mv": trimmed["step"] * 1e3,
        "v2_step_pct": trimmed["step"] / trimmed["amplitude"] * 100,
        "tri_untrimmed_pct": (untrimmed / target - 1) * 100,
        "trim_runs": bench.runs,
    }


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        fsel = int(float(os.environ.get("SIGNOFF_FSEL", "0")))
        corner = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("temp", "vdd", "vpwr")}
    except (KeyError, ValueError) as problem:
        print(f"trim: environment incomplete: {problem}", file=sys.stderr)
        return 2

    try:
        figures = trim_figures(Bench(run_dir, header, netlist, fsel), corner, fsel)
    except BenchError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    for name in ("trim_code", "trim_runs"):
        print(f"{name} = {figures[name]}")
    for name, value in figures.items():
        if name not in ("trim_code", "trim_runs"):
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
