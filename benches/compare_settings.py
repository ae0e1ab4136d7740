"""Run one bench with its own solver settings and again with reltol 1e-4 on the default solver.

Usage: python3 benches/compare_settings.py BENCH [CORNER] [FSEL] [CONFIG]

Both runs go through `signoff sim` at once, on a copy of the configuration in
build/settings, each in its own run folder, and their figures are printed
one line each.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

from config_copy import cells_and_settings, table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "settings"
REFERENCE = ".options method=trap reltol=1e-4 sparse"


def bench_entry(config, name):
    for bench in config.get("bench", []):
        if bench["name"] == name:
            return bench
    raise SystemExit(f"compare_settings: no bench {name} in the configuration")


def reference_deck(deck, target):
    text = (ROOT / deck).read_text()
    if "\n.control" not in text:
        raise SystemExit(f"compare_settings: {deck} has no .control section")
    # the later .options line wins, so the reference overrides whatever the harness sets
    target.write_text(text.replace("\n.control", f"\n{REFERENCE}\n.control", 1))


def write_config(config, bench, deck_copy):
    lines = [f'include = "{config["include"]}"', ""] + cells_and_settings(config)
    for name, deck in ((bench["name"], bench["deck"]), (bench["name"] + "_reference", str(deck_copy.relative_to(ROOT)))):
        entries = {"name": name, "deck": deck, "minutes": 120}
        if "post" in bench:
            entries["post"] = bench["post"]
        lines += table("[[bench]]", entries)
    path = FOLDER / f"{bench['name']}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(output, bench, corner):
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}[^:]*: (.*)$", output, re.MULTILINE)
    if not match:
        raise SystemExit(f"compare_settings: {bench} printed no figures\n{output}")
    return match.group(1)


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    name = sys.argv[1]
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    fsel = sys.argv[3] if len(sys.argv) > 3 else "0"
    path = ROOT / (sys.argv[4] if len(sys.argv) > 4 else "signoff/receiver_driver.toml")
    config = tomllib.loads(path.read_text())
    bench = bench_entry(config, name)
    if "deck" not in bench:
        raise SystemExit(f"compare_settings: bench {name} is a command bench")
    FOLDER.mkdir(parents=True, exist_ok=True)
    deck_copy = FOLDER / f"{name}_reference.sp"
    reference_deck(bench["deck"], deck_copy)
    path = write_config(config, bench, deck_copy)
    runs = {}
    for run in (name, name + "_reference"):
        runs[run] = subprocess.Popen(["signoff", "sim", str(path.relative_to(ROOT)), run, "--corner", corner,
                                      "--samples", "0", "--at", f"fsel={fsel}"],
                                     cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for run, process in runs.items():
        output, _ = process.communicate()
        print(f"{run:24s} {figures(output, run, corner)}")


if __name__ == "__main__":
    main()
