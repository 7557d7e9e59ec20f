"""Band tables for the logic bench from the vco bench's tuning table (its run log), one JSON file a corner.

Rerun after the oscillator changes:
    python3 tests/cases/make_band_tables.py                  # runs the vco bench at every corner
    python3 tests/cases/make_band_tables.py --log tt=run.log # reads a saved vco bench run log
"""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/mapid.toml"
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
BANDS = 8
POINTS = 7

TAPS_LINE = re.compile(r"^tuning, MHz; vctrl as fractions of vdd:\s+(.*)$")
BAND_LINE = re.compile(r"^band (\d): (.*)$")


def corner_vdd(corner):
    limits = tomllib.loads((ROOT / "signoff/mapid.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise ValueError(f"corner {corner} is not in the limits file")


def parse(text):
    """The tuning table of one vco bench printout: taps as fractions of vdd and f(vctrl) of each band in MHz."""
    taps = None
    bands = {}
    for line in text.splitlines():
        line = line.strip()
        found = TAPS_LINE.match(line)
        if found:
            taps = [float(word) for word in found.group(1).split()]
            continue
        found = BAND_LINE.match(line)
        if found:
            bands[int(found.group(1))] = [float(word) for word in found.group(2).split()]
    if taps is None or len(taps) != POINTS:
        raise ValueError("no tuning table header with seven vctrl points in the printout")
    if sorted(bands) != list(range(BANDS)):
        raise ValueError(f"bands {sorted(bands)} in the printout, 0 to {BANDS - 1} expected")
    table = [bands[band] for band in range(BANDS)]
    for band, row in enumerate(table):
        if len(row) != POINTS:
            raise ValueError(f"band {band} has {len(row)} points, {POINTS} expected")
        if any(later <= earlier for earlier, later in zip(row, row[1:])):
            raise ValueError(f"band {band} does not rise with vctrl: {row}")
    return taps, table


def run_vco(corner):
    result = subprocess.run(["signoff", "sim", CONFIG, "vco", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"vco bench failed at {corner}")
    log = ROOT / "build/signoff/mapid.sim.vco/spec/vco" / corner / "run.log"
    return log.read_text()


def write_table(corner, text, folder):
    taps, table = parse(text)
    record = {
        "generated_by": "tests/cases/make_band_tables.py from the vco bench "
                        f"(signoff sim {CONFIG} vco --corner {corner}); do not edit by hand",
        "corner": corner,
        "vdd": corner_vdd(corner),
        "vctrl_share_of_vdd": taps,
        "f_mhz": table,
    }
    path = Path(folder) / f"{corner}.json"
    text = json.dumps(record, indent=1)
    text = re.sub(r"\[\s+([^\[\]]*?)\s+\]", lambda m: "[" + " ".join(m.group(1).split()) + "]", text)
    path.write_text(text + "\n")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--log", action="append", default=[], metavar="CORNER=FILE")
    parser.add_argument("--out", default=str(ROOT / "tests/cases/band_tables"))
    args = parser.parse_args()

    logs = dict(item.split("=", 1) for item in args.log)
    corners = args.corner or (list(logs) if logs else list(CORNERS))
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        text = Path(logs[corner]).read_text() if corner in logs else run_vco(corner)
        print(write_table(corner, text, args.out))


if __name__ == "__main__":
    main()
