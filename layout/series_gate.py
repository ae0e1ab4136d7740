"""Bench core on a copy of the merged extraction with each output gate's resistance in series.

Usage: python3 layout/series_gate.py [--ohms GATE_P GATE_N] [CORNER ...]

The resistance is the larger of the two that `make resistance` prints for the gate, from its pull-up and from
its pull-down drivers to the farthest finger. The drivers, the gate hold devices and the hold resistors move to
a node GATE_drive; the output device, its ready sensor and the gate's wiring capacitance keep the gate's name,
which bench core probes. Each corner runs both carriers through `signoff sim` on a configuration in
build/series_gate, and each run prints the largest drive of each output device while the other one is on.
--ohms puts other values in series, for a run against the layout's figures.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import resistance  # noqa: E402
import waveform as wf  # noqa: E402
from merge_parallel import logical_lines  # noqa: E402

GDS = ROOT / "build" / "layout" / "power_stage.gds"
MERGED = ROOT / "build" / "extracted" / "power_stage_merged.spice"
FOLDER = ROOT / "build" / "series_gate"
# the gate of the device between each pair of labelled nets, and the device's name
GATES = {("PVDD", "OUT"): ("gate_p", "XMP"), ("OUT", "PGND"): ("gate_n", "XMN")}
# a device is on above this drive, as in bench core
ON = 1.0


def series_copy(text, ohms):
    """The netlist with a resistor of ohms[gate] between each gate's drivers and its device."""
    lines = logical_lines(text)
    devices = {name for gate, name in GATES.values()}
    out, moved, opened = [], {gate: 0 for gate in ohms}, False
    for line in lines:
        words = line.split()
        if not words:
            out.append(line)
            continue
        if words[0].lower() == ".subckt":
            out.append(line)
            out += [f"Rseries_{gate} {gate}_drive {gate} {value:.4g}" for gate, value in ohms.items()]
            opened = True
            continue
        if words[0][0] not in "Xx" or words[0] in devices:
            out.append(line)
            continue
        model = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise ValueError(f"no kit model in: {line[:80]}")
        nodes = words[1:model]
        # a ready sensor reads the gate at the device
        if "fet" in words[model] and nodes[0].startswith("xready_") and nodes[1] in ohms:
            out.append(line)
            continue
        for k, node in enumerate(nodes):
            if node in ohms:
                nodes[k] = f"{node}_drive"
                moved[node] += 1
        out.append(" ".join([words[0]] + nodes + words[model:]))
    if not opened:
        raise ValueError("the netlist has no .subckt line")
    missing = [gate for gate, count in moved.items() if count == 0]
    if missing:
        raise ValueError(f"no driver on {', '.join(missing)}")
    return "\n".join(out) + "\n"


def gate_ohms():
    found = {}
    for names, sides in resistance.gates(GDS):
        if names not in GATES:
            raise ValueError(f"an output device between {names}, which has no gate here")
        found[GATES[names][0]] = max(side["farthest"] for side in sides.values())
    if sorted(found) != sorted(gate for gate, _ in GATES.values()):
        raise ValueError(f"gate resistance found for {sorted(found)} only")
    return found


def config(netlist):
    text = (ROOT / "signoff" / "power_stage.toml").read_text()
    if "# planted layout fault" not in text or "build/extracted/power_stage_merged.spice" not in text:
        raise ValueError("signoff/power_stage.toml has changed its form; update this copy")
    text = text[:text.index("# planted layout fault")]
    return text.replace("build/extracted/power_stage_merged.spice", str(netlist.relative_to(ROOT)))


def peak_off_drive(time, drive_off, drive_on, level, start, stop):
    """The largest drive of one device at the samples in [start, stop) where the other one's drive is above level."""
    window = (time >= start) & (time < stop) & (drive_on > level)
    if not window.any():
        raise wf.MeasureError("the other device is never on in the window")
    return float(drive_off[window].max())


def off_drives(folder):
    """The largest drive of mp while mn is on and of mn while mp is on, over the spans of one run of bench core."""
    text = (folder / "run.log").read_text(encoding="latin-1")
    found = re.findall(r"^spans\s+(.*)$", text, re.MULTILINE)
    if len(found) != 1 or len(found[0].split()) != 7:
        raise wf.MeasureError(f"the deck echoed {len(found)} span lines, not 1 of 7 values")
    start, stop = (float(value) for value in found[0].split()[0:5:4])
    signals = wf.read_raw(folder / "wave.raw")
    time = wf.signal(signals, "time")
    drive_p = wf.signal(signals, "pvdd_pin") - wf.signal(signals, "xcore.gate_p")
    drive_n = wf.signal(signals, "xcore.gate_n") - wf.signal(signals, "pgnd_pin")
    return peak_off_drive(time, drive_p, drive_n, ON, start, stop), peak_off_drive(time, drive_n, drive_p, ON, start, stop)


def main(argv):
    corners, ohms = list(argv), None
    if "--ohms" in corners:
        at = corners.index("--ohms")
        try:
            ohms = {"gate_p": float(corners[at + 1]), "gate_n": float(corners[at + 2])}
        except (IndexError, ValueError):
            raise SystemExit(__doc__)
        del corners[at:at + 3]
    corners = corners or ["ff_hot"]
    FOLDER.mkdir(parents=True, exist_ok=True)
    ohms = ohms or gate_ohms()
    netlist = FOLDER / "power_stage_series.spice"
    netlist.write_text(series_copy(MERGED.read_text(), ohms))
    path = FOLDER / "core.toml"
    path.write_text(config(netlist))
    print("series gate resistance: " + ", ".join(f"{gate} {value:.3f} ohm" for gate, value in ohms.items()), flush=True)
    status = 0
    for corner in corners:
        command = ["signoff", "sim", str(path.relative_to(ROOT)), "core", "--corner", corner, "-j", "2",
                   "--out", str((FOLDER / corner).relative_to(ROOT))]
        print(" ".join(command), flush=True)
        status = max(status, subprocess.run(command, cwd=ROOT).returncode)
        runs = sorted((FOLDER / corner / "spec" / "core").glob(f"{corner}_fsel_*"))
        if not runs:
            print(f"series_gate: no run of {corner}", file=sys.stderr)
            status = max(status, 1)
        for run in runs:
            try:
                mp, mn = off_drives(run)
            except (OSError, wf.MeasureError) as error:
                print(f"series_gate: {run.name}: {error}", file=sys.stderr)
                status = max(status, 1)
                continue
            print(f"{run.name}: mp's largest drive while mn is on {mp:.3f} V, mn's while mp is on {mn:.3f} V", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
