"""The start-up tables of kit/startup.md, from the Python model's start-up from cold at every corner and N.

Each run is the co-simulation of model/cosim.py: mapid_ctrl in Icarus around model.loop.Loop on the corner's
parameters of kit/parameters (the model bench runs that kit/make_model_pkg.py took), reset, the NDIV write, the
CTRL.enable write, then until lock. Two runs at a time.

    python3 kit/startup_table.py [--corners tt,ss_hot] [--ndiv 14,22]
"""

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "kit"))
from model import constants, cosim  # noqa: E402
from model.loop import Loop  # noqa: E402

import make_model_pkg  # noqa: E402

PERIOD_US = 1e6 / constants.F_REF
LOCK_WAIT = 4000
CALIBRATE = constants.BIAS_WAIT_CYCLES + 40 * constants.BAND_WINDOW + 4 * constants.TRIM_WINDOW + 2000
WORKERS = 2
DOCUMENT = ROOT / "kit" / "startup.md"
STATES = ("bias", "search", "trim", "close")
WRITE = re.compile(r"^cycle (\d+): write (\d+) (\d+)$")


class StartupError(RuntimeError):
    pass


def script(ndiv):
    return [
        ("reset", 4),
        ("write", cosim.ADDR["ndiv"], ndiv),
        ("write", cosim.ADDR["ctrl"], cosim.CTRL_ENABLE),
        ("until", f"lock == 1 or state == {cosim.STATE['no_band']}", CALIBRATE + LOCK_WAIT),
        ("read", cosim.ADDR["status"], "status"),
    ]


def phases(trace, events):
    """Cycles from the edge that takes the CTRL.enable write to the start of each state and to lock."""
    writes = [WRITE.match(event) for event in events]
    enable = [int(m.group(1)) + 1 for m in writes if m and int(m.group(2)) == cosim.ADDR["ctrl"]
              and int(m.group(3)) & cosim.CTRL_ENABLE]
    if not enable:
        raise StartupError("no CTRL.enable write in the run")
    cycles = trace["cycle"]
    state = trace["status"] >> 5
    found = {}
    for name in STATES:
        rows = np.flatnonzero((state == cosim.STATE[name]) & (cycles >= enable[0]))
        if not rows.size:
            raise StartupError(f"the sequencer never entered {name}")
        found[name] = int(cycles[rows[0]]) - enable[0]
    rows = np.flatnonzero(trace["lock"] == 1)
    if not rows.size:
        raise StartupError("no lock")
    found["lock"] = int(cycles[rows[0]]) - enable[0]
    return enable[0], found


def run_one(params, corner, ndiv, folder, build_dir):
    result = cosim.run(Loop(params), script(ndiv), folder / f"{corner}_n{ndiv}", build_dir=build_dir,
                       name="startup")
    trace = result["trace"]
    enable, found = phases(trace, result["events"])
    row = np.flatnonzero(trace["cycle"] == enable + found["close"])[0]
    return {"corner": corner, "ndiv": ndiv, "band": int(trace["band"][row]), "code": int(trace["icp"][row]),
            "cycles": found}


def us(cycles):
    return cycles * PERIOD_US


def span(values, digits=1):
    low, high = min(values), max(values)
    if round(low, digits) == round(high, digits):
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def tables(results, corners, ndivs, runs):
    """The step table and the lock table, each a list of lines."""
    durations = {"bias": [], "search": [], "trim": [], "close": []}
    for r in results:
        c = r["cycles"]
        durations["bias"].append(c["search"] - c["bias"])
        durations["search"].append(c["trim"] - c["search"])
        durations["trim"].append(c["close"] - c["trim"])
        durations["close"].append(c["lock"] - c["close"])
    hold = constants.BOOST_HOLD_CYCLES
    steps = [
        "| step | state | waits for | set by | cycles | µs |",
        "|---|---|---|---|---|---|",
        f"| bias wait | 1 | the V-I base filter after the bias starts | `BIAS_WAIT_CYCLES` = "
        f"{constants.BIAS_WAIT_CYCLES} | {span(durations['bias'], 0)} | {span([us(v) for v in durations['bias']])} |",
        f"| band search | 2 | 5 or 6 counts of 2^{constants.BAND_WINDOW_LOG2} cycles, each after "
        f"{constants.PRESET_SETTLE_CYCLES} cycles at its preset | `BAND_WINDOW_LOG2`, `PRESET_SETTLE_CYCLES` | "
        f"{span(durations['search'], 0)} | {span([us(v) for v in durations['search']])} |",
        f"| trim | 3 | 2 or 3 counts of 2^{constants.TRIM_WINDOW_LOG2} cycles, each after "
        f"{constants.PRESET_SETTLE_CYCLES} cycles at its preset | `TRIM_WINDOW_LOG2` | "
        f"{span(durations['trim'], 0)} | {span([us(v) for v in durations['trim']])} |",
        f"| loop close to lock | 4, then 5 | boost held {hold} cycles, then {constants.LOCK_GOOD_WINDOWS} count "
        f"windows of {constants.LOCK_WINDOW} cycles within {constants.LOCK_COUNT_TOLERANCE} count, comp_hi low "
        f"{constants.LOCK_COMP_LOW_CYCLES} cycles and vctrl inside the window | `BOOST_HOLD_CYCLES`, "
        f"`LOCK_GOOD_WINDOWS`, `LOCK_COMP_LOW_CYCLES` | {span(durations['close'], 0)} | "
        f"{span([us(v) for v in durations['close']], 2)} |",
    ]
    head = "| N | " + " | ".join(corners) + " |"
    lock = [head, "|---" * (len(corners) + 1) + "|"]
    by_key = {(r["corner"], r["ndiv"]): r for r in results}
    for ndiv in ndivs:
        cells = []
        for corner in corners:
            r = by_key[(corner, ndiv)]
            cells.append(f"{us(r['cycles']['lock']):.1f} (band {r['band']}, code {r['code']})")
        lock.append(f"| {ndiv} | " + " | ".join(cells) + " |")
    worst = max(results, key=lambda r: r["cycles"]["lock"])
    commits = ", ".join(sorted({runs[c]["commit"] for c in corners}))
    finished = "; ".join(f"{c} {runs[c]['finished']}" for c in corners)
    source = (f"Written by `python3 kit/startup_table.py` on {time.strftime('%Y-%m-%d')} from the Python model's "
              f"start-up from cold through cocotb, on the parameters of the model bench runs of commit {commits} "
              f"({finished}).")
    summary = (f"The longest start-up, {us(worst['cycles']['lock']):.1f} µs, is at {worst['corner']} N = "
               f"{worst['ndiv']}.")
    return [source, ""] + steps, lock + ["", summary]


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", default=",".join(make_model_pkg.CORNERS))
    parser.add_argument("--ndiv", default=f"{constants.NDIV_MIN}-{constants.NDIV_MAX}")
    parser.add_argument("--out", default=str(ROOT / "build" / "kit" / "startup"))
    parser.add_argument("--no-write", action="store_true", help="print the tables, leave kit/startup.md alone")
    args = parser.parse_args()
    corners = args.corners.split(",")
    if "-" in args.ndiv:
        low, high = (int(x) for x in args.ndiv.split("-"))
        ndivs = list(range(low, high + 1))
    else:
        ndivs = [int(x) for x in args.ndiv.split(",")]
    folder = Path(args.out).resolve()
    try:
        loaded = {corner: make_model_pkg.load(corner) for corner in corners}
        build_dir = cosim.build(folder / "logic")
        jobs = [(corner, ndiv) for corner in corners for ndiv in ndivs]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: run_one(loaded[job[0]][0], job[0], job[1], folder, build_dir), jobs))
    except (StartupError, make_model_pkg.KitError, cosim.CosimError) as error:
        print(f"startup_table: {error}")
        sys.exit(1)
    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    steps, lock = tables(results, corners, ndivs, {c: loaded[c][1] for c in corners})
    print("\n".join(steps + [""] + lock))
    if not args.no_write:
        make_model_pkg.write_section(DOCUMENT, "sequence", steps)
        make_model_pkg.write_section(DOCUMENT, "lock", lock)


if __name__ == "__main__":
    main()
