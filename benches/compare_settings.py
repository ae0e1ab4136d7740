"""Run one bench with its own solver settings and again with reltol 1e-4 on the default solver.

Usage: python3 benches/compare_settings.py BENCH [CORNER] [FSEL] [CONFIG] [--candidate OPTIONS ...] [--no-reference]

Every run goes through `signoff sim` at once, on a copy of the configuration in
build/settings, each in its own run folder, and their figures are printed
one line each. Each --candidate is a whole .options line, run from a copy of
the deck that differs only in that line. --no-reference leaves the reference
run out, for candidates judged against one made before on the same circuit.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

from config_copy import cells_and_settings, table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "settings"
REFERENCE = ".options method=trap reltol=1e-4 sparse bypass=0"


def bench_entry(config, name):
    for bench in config.get("bench", []):
        if bench["name"] == name:
            return bench
    raise SystemExit(f"compare_settings: no bench {name} in the configuration")


def deck_with_options(deck, target, options):
    if not options.startswith(".options "):
        raise SystemExit(f"compare_settings: not an .options line: {options}")
    text = (ROOT / deck).read_text()
    if "\n.control" not in text:
        raise SystemExit(f"compare_settings: {deck} has no .control section")
    # the later .options line wins, so the copy overrides whatever the harness sets
    target.write_text(text.replace("\n.control", f"\n{options}\n.control", 1))


def write_config(config, bench, copies):
    lines = [f'include = "{config["include"]}"', ""] + cells_and_settings(config)
    decks = [(bench["name"], bench["deck"])] + [(name, str(deck.relative_to(ROOT))) for name, deck in copies]
    for name, deck in decks:
        entries = {"name": name, "deck": deck, "minutes": 240}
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


def arguments(argv):
    positional, candidates, reference = [], [], True
    index = 0
    while index < len(argv):
        if argv[index] == "--no-reference":
            reference = False
            index += 1
        elif argv[index] == "--candidate":
            if index + 1 >= len(argv):
                raise SystemExit("compare_settings: --candidate needs an .options line")
            candidates.append(argv[index + 1])
            index += 2
        else:
            positional.append(argv[index])
            index += 1
    if not positional or len(positional) > 4:
        raise SystemExit(__doc__)
    defaults = ["", "tt", "0", "signoff/receiver_driver.toml"]
    return positional + defaults[len(positional):], candidates, reference


def main():
    (name, corner, fsel, config_path), candidates, reference = arguments(sys.argv[1:])
    path = ROOT / config_path
    config = tomllib.loads(path.read_text())
    bench = bench_entry(config, name)
    if "deck" not in bench:
        raise SystemExit(f"compare_settings: bench {name} is a command bench")
    FOLDER.mkdir(parents=True, exist_ok=True)
    copies = []
    runs = [("reference", REFERENCE)] if reference else []
    for label, options in runs + [(f"candidate{n + 1}", line) for n, line in enumerate(candidates)]:
        deck_copy = FOLDER / f"{name}_{label}.sp"
        deck_with_options(bench["deck"], deck_copy, options)
        copies.append((f"{name}_{label}", deck_copy))
    path = write_config(config, bench, copies)
    for label, options in zip([run for run, _ in copies[1 if reference else 0:]], candidates):
        print(f"{label:24s} {options}")
    runs = {}
    for run in [name] + [run for run, _ in copies]:
        runs[run] = subprocess.Popen(["signoff", "sim", str(path.relative_to(ROOT)), run, "--corner", corner,
                                      "--samples", "0", "--at", f"fsel={fsel}"],
                                     cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for run, process in runs.items():
        output, _ = process.communicate()
        print(f"{run:24s} {figures(output, run, corner)}")


if __name__ == "__main__":
    main()
