"""Block benches at the crossings of the specification's ranges (make crossings).

The configuration is written to build/crossings from signoff/receiver_driver.toml:
its cells and its block benches, every row whose figure those benches print,
and the crossing corners below in place of the specification's three.
"""

import subprocess
import sys
import tomllib
from pathlib import Path

from config_copy import cells_and_settings, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "receiver_driver.toml"
FOLDER = ROOT / "build" / "crossings"
BLOCK_BENCHES = ("bias_op", "gm_dc", "ota_ac", "stab", "carrier_dc", "comparator_tran", "ref_settle",
                 "ps_timing", "trim")
CORES = 2

CORNERS = [
    {"name": "ss_cold_high_supply", "process": "ss", "vdd": 1.98, "temp": -20, "res": "high", "cap": "high",
     "params": {"vpwr": 5.5}},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low",
     "params": {"vpwr": 3.0}},
    {"name": "ss_cold_low_rc", "process": "ss", "vdd": 1.62, "temp": -20, "res": "low", "cap": "low",
     "params": {"vpwr": 3.0}},
    {"name": "ff_hot_high_rc", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high",
     "params": {"vpwr": 5.5}},
    {"name": "ss_cold_low_core_high_vpwr", "process": "ss", "vdd": 1.62, "temp": -20, "res": "high", "cap": "high",
     "params": {"vpwr": 5.5}},
]


def write_config():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    benches = [bench for bench in config["bench"] if bench["name"] in BLOCK_BENCHES]
    missing = set(BLOCK_BENCHES) - {bench["name"] for bench in benches}
    if missing:
        raise SystemExit(f"crossings: {CONFIG.relative_to(ROOT)} has no bench {', '.join(sorted(missing))}")

    lines = ['name = "crossings"', f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', ""]
    for corner in CORNERS:
        lines += table("[[corner]]", corner)
    lines += cells_and_settings(config)
    for bench in benches:
        lines += table("[[bench]]", bench)

    # rows at one corner or with mismatch samples stay with their own configuration
    for row in limits.get("spec", []) + config.get("spec", []):
        if row["figure"].split(".")[0] not in BLOCK_BENCHES or "corners" in row or "samples" in row:
            continue
        lines += table("[[spec]]", {key: entry for key, entry in row.items() if key not in ("reason",)})

    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "crossings.toml"
    path.write_text("\n".join(lines))
    return path, [bench["name"] for bench in benches]


def run(path, bench):
    corners = ",".join(corner["name"] for corner in CORNERS)
    result = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", corners,
                             "--samples", "0", "-j", str(CORES)], cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (FOLDER / f"{bench}.log").write_text(output)
    return result.returncode, output


def main():
    path, benches = write_config()
    status = 0
    for bench in benches:
        code, output = run(path, bench)
        print(f"== {bench}: exit {code}")
        lines = [line for line in output.splitlines() if line.startswith(f"{bench} ")]
        for corner in CORNERS:
            if not any(line.startswith(f"{bench} {corner['name']}") for line in lines):
                print(f"   {corner['name']}: no figures printed")
                code = code or 1
        for line in output.splitlines():
            print(f"   {line}")
        status = max(status, code)
    return status


if __name__ == "__main__":
    sys.exit(main())
