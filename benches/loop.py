"""Bench loop: the deck benches/loop.sp run twice at this corner, and the figures of both runs.

Part 0 holds the 100-cycle windows (gain, pulses, receiver current, triangle ratio)
under gear at reltol 1e-2; part 1 the dead-time edges (dead times, through-current)
under the trapezoidal method at reltol 5e-4, over 10-cycle DC windows. A mismatch
sample judges only the gain and runs part 0 alone.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402
import waveform as wf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
PARTS = {"windows": 0, "edges": 1}
# ngbehavior acts while the netlist is read, so these go into the run folder's .spiceinit, as
# signoff writes them for its own deck runs with the configuration's init lines
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set num_threads=1",
             "set xtrtol=7"]


class BenchError(Exception):
    pass


def header_parameters(header):
    """The .param lines of signoff's header, which must follow the deck's own defaults."""
    lines = [line for line in header.splitlines() if line.lower().startswith(".param ")]
    if not any(re.match(r"\.param\s+vpwr\s*=", line, re.IGNORECASE) for line in lines):
        raise BenchError("the header sets no vpwr")
    return lines


def is_sample(header):
    match = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError("the header does not say whether this run is a mismatch sample")
    return float(match.group(1)) != 0


def inline(match):
    path = ROOT / match.group(1)
    if not path.is_file():
        raise BenchError(f"the deck includes {path}, which is missing")
    return path.read_text().replace("$ROOT", str(ROOT))


def render(deck, header_path, netlist_path, parameters, part):
    """The deck with signoff's header and netlist, its $ROOT resolved, and this corner's parameters last.

    A file that the deck includes through $ROOT is written in place, because ngspice does not
    resolve $ROOT inside the logic's quoted path in the harness.
    """
    title, _, body = deck.partition("\n")
    if not re.search(r"^\.end\s*$", body, re.MULTILINE):
        raise BenchError("the deck has no .end line")
    body = re.sub(r"^\.include\s+\$ROOT/(\S+)\s*$", inline, body, flags=re.MULTILINE)
    body = body.replace("$ROOT", str(ROOT))
    last = "\n".join(parameters + [f".param part={part}"])
    body = re.sub(r"^\.end\s*$", lambda _: last + "\n.end", body, count=1, flags=re.MULTILINE)
    return f"{title}\n.include {header_path}\n.include {netlist_path}\n{body}"


def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(deck)
    # the harness names the logic's build through $ROOT, which ngspice takes from the environment
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    failed = re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", output, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed or not (folder / "wave.raw").is_file():
        raise BenchError(f"ngspice failed in {folder.name}, see {folder / 'run.log'}")


def run(folder, header_path, netlist_path, vpwr, fsel):
    header = Path(header_path).read_text()
    parameters = header_parameters(header)
    deck = DECK.read_text()
    parts = ["windows"] if is_sample(header) else ["windows", "edges"]
    figures = {}
    for name in parts:
        simulate(folder / name, render(deck, header_path, netlist_path, parameters, PARTS[name]))
    figures.update(post.loop_windows(str(folder / "windows"), vpwr, fsel))
    if "edges" in parts:
        figures.update(post.loop_edges(str(folder / "edges"), vpwr, fsel))
    # CPU of every analysis over the carrier cycles of the windows
    total = sum(wf.cpu_seconds(str(folder / name / "run.log")) for name in parts)
    share = total / wf.cpu_seconds(str(folder / "windows" / "run.log"))
    figures["cpu_s_per_cycle"] = [figures["cpu_s_per_cycle"][0] * share]
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vpwr = float(os.environ["SIGNOFF_VPWR"])
        fsel = int(float(os.environ.get("SIGNOFF_FSEL", "0")))
        wf.report(run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vpwr, fsel))
    except (KeyError, ValueError, OSError, BenchError, wf.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
