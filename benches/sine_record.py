"""THD+N of the transistor channel at 1 kHz and half scale, tt, both ranges, under several solver settings.

Usage: python3 benches/sine_record.py [--report] [LABEL ...]

Each setting runs bench sine from a copy of its deck that differs only in the
tone, the settling time before the measured period and the .options line, through
`signoff sim` on a copy of the configuration in build/sine_record. The two
ranges of one setting run at once, and the settings one after the other.
--report prints the record again from the logs of the last runs.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

from config_copy import cells_and_settings, table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "sine_record"
DECK = "benches/sine.sp"
TONE = ".param ten=2u tsine=17u fsig=1k tlead=0.25m periods=1"
SETTINGS = {
    "trap_5e-4": ".options method=trap reltol=5e-4 klu chgtol=1e-13",
    "trap_1e-4": ".options method=trap reltol=1e-4 klu chgtol=1e-13",
    "gear_1e-2": ".options method=gear reltol=1e-2 klu chgtol=1e-13",
}
LEADING = 5


def deck_copy(label, options):
    text = (ROOT / DECK).read_text()
    lines = [line for line in text.splitlines() if line.startswith(".param ten=")]
    if len(lines) != 1 or "\n.control" not in text:
        raise SystemExit(f"sine_record: {DECK} has no single tone line or no .control section")
    text = text.replace(lines[0], TONE, 1).replace("\n.control", f"\n{options}\n.control", 1)
    path = FOLDER / f"sine_{label}.sp"
    path.write_text(text)
    return path


def write_config(labels):
    config = tomllib.loads((ROOT / "signoff" / "receiver_driver.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "sine")
    lines = [f'include = "{config["include"]}"', ""] + cells_and_settings(config)
    for label in labels:
        deck = deck_copy(label, SETTINGS[label])
        lines += table("[[bench]]", {"name": f"sine_{label}", "deck": str(deck.relative_to(ROOT)),
                                     "post": bench["post"], "minutes": 600})
    path = FOLDER / "sine_record.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(line):
    values = {}
    for field in line.split(": ", 1)[1].split(", "):
        name, value = field.split("=", 1)
        values[name] = float(value.split("..")[0])
    return values


def summary(label, output):
    """One line a range: THD+N, the leading harmonics and the gain error."""
    lines = []
    bench = f"sine_{label}"
    for fsel in (0, 1):
        match = re.search(rf"^{re.escape(bench)} tt fsel={fsel}(\.0)?: (.*)$", output, re.MULTILINE)
        if not match:
            lines.append(f"{label:10s} {400 * (1 + fsel)} kHz: no figures, see {bench}.log")
            continue
        values = figures(match.group(0))
        harmonics = sorted(((value, name) for name, value in values.items() if re.fullmatch(r"h\d+_mv", name)),
                           reverse=True)[:LEADING]
        leading = ", ".join(f"{name[:-3]} {value:.3f}" for value, name in harmonics)
        lines.append(f"{label:10s} {400 * (1 + fsel)} kHz: THD+N {values['thdn_pct']:.4f}%, "
                     f"leading harmonics (mV) {leading}, gain error {values['gain_err_pct']:.3f}%, "
                     f"CPU {values['cpu_s_per_cycle']:.3f} s a cycle")
    return lines


def main():
    arguments = sys.argv[1:]
    report_only = "--report" in arguments
    labels = [label for label in arguments if label != "--report"] or list(SETTINGS)
    unknown = set(labels) - set(SETTINGS)
    if unknown:
        raise SystemExit(f"sine_record: no setting {', '.join(sorted(unknown))}; known: {', '.join(SETTINGS)}")
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "sine_record.toml" if report_only else write_config(labels)
    record = []
    for label in labels:
        bench = f"sine_{label}"
        log = FOLDER / f"{bench}.log"
        if not report_only:
            result = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", "tt",
                                     "--samples", "0", "--at", "fsel=0,1", "-j", "2"],
                                    cwd=ROOT, capture_output=True, text=True)
            log.write_text(result.stdout + result.stderr)
        lines = summary(label, log.read_text() if log.is_file() else "")
        print("\n".join(lines), flush=True)
        record += lines
    (FOLDER / "record.txt").write_text("\n".join(record) + "\n")
    return 1 if any("no figures" in line for line in record) else 0


if __name__ == "__main__":
    sys.exit(main())
