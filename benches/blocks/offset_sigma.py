"""Output offset sigma of the transconductor from fixed-seed mismatch samples of bench gm_dc.

python3 benches/blocks/offset_sigma.py [SAMPLES] [FOLDER] runs the samples at tt and prints
the mean and sigma of offset_na. With --read FOLDER it reads the samples of an earlier run.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/receiver_driver.toml"
FIGURE = re.compile(r"^offset_na\s*=\s*(\S+)\s*$", re.MULTILINE)


def sample_offset(log):
    values = FIGURE.findall(log)
    if len(values) != 1:
        raise ValueError(f"expected one offset_na, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"offset_na is {values[0]}")
    return value


def read_samples(folder):
    runs = sorted(Path(folder).glob("spec/gm_dc/*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise ValueError(f"no samples of gm_dc in {folder}")
    offsets = {}
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise ValueError(f"{log} is missing")
        try:
            offsets[run.name] = sample_offset(log.read_text())
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    return offsets


def statistics(values):
    if len(values) < 2:
        raise ValueError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def report(offsets):
    for name, value in offsets.items():
        print(f"{name} offset_na = {value:.3f}")
    mean, sigma = statistics(list(offsets.values()))
    print(f"samples = {len(offsets)}")
    print(f"offset_mean_na = {mean:.3f}")
    print(f"offset_sigma_na = {sigma:.3f}")


def main(argv):
    if argv[:1] == ["--read"]:
        if len(argv) != 2:
            raise SystemExit("usage: offset_sigma.py --read FOLDER")
        folder = argv[1]
    else:
        samples = int(argv[0]) if argv else 40
        folder = argv[1] if len(argv) > 1 else "build/gm_dc_mm"
        command = ["signoff", "sim", CONFIG, "gm_dc", "--corner", "tt", "--samples", str(samples), "-j", "2",
                   "--out", folder]
        print("command:", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            raise SystemExit(f"offset_sigma: signoff sim exited {result.returncode}")
    try:
        report(read_samples(ROOT / folder))
    except ValueError as error:
        raise SystemExit(f"offset_sigma: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
