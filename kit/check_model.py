"""The packaged model against the sampled model on the same start-up from cold and the same one-step N change.

The SystemVerilog model runs in Icarus (kit/mapid_model_tb.sv); the Python loop runs around the same mapid_ctrl
through model/cosim.py, on the same corner's parameters (kit/parameters/CORNER.json). Each lock time must lie
within 20 % of the Python model's, the STATUS register must pass through the same values in the same order, and each
FBCLK edge must lie within 2 ps of the Python model's.

    python3 kit/check_model.py [--corner tt] [--ndiv 22] [--step 21]
"""

import argparse
import json
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "kit"))
from model import constants, cosim, settling  # noqa: E402
from model.loop import Loop  # noqa: E402

import make_model_pkg  # noqa: E402

TOLERANCE = 0.2
# each FBCLK edge of the packaged model within this of the Python model's: both give the logic edges in 1 ps steps,
# inside the edge's own reference period, so agreeing models stay within 1 ps; a cycle apart reads 20000 ps
EDGE_LIMIT_PS = 2.0
PERIOD = 1.0 / constants.F_REF
LOCK_WAIT = 4000
TAIL = 20
# lock falls three cycles after an NDIV write
STEP_CLEAR = 4
# reference periods that the testbench holds REF low
REF_STOP = 20
CALIBRATE = constants.BIAS_WAIT_CYCLES + 40 * constants.BAND_WINDOW + 4 * constants.TRIM_WINDOW + 2000
SV_SOURCES = [ROOT / "logic" / name for name in cosim.SOURCES] + \
             [ROOT / "kit" / name for name in ("mapid_model_pkg.sv", "mapid_core_model.sv", "mapid_model.sv",
                                               "mapid_model_tb.sv")]
COLUMNS = ("cycle", "status", "p", "s", "cp_en", "vcsel", "band", "icp", "boost_en", "lock")
STATE_BIAS = cosim.STATE["bias"]

# comparisons that fail and stay in, with the reason: (corner, ndiv, figure) -> reason
LISTED_MISSES = {}


class CheckError(RuntimeError):
    pass


def script(ndiv, other):
    """The testbench's sequence, in the co-simulation's steps."""
    return [
        ("reset", 4),
        ("write", cosim.ADDR["ndiv"], ndiv),
        ("write", cosim.ADDR["ctrl"], cosim.CTRL_ENABLE),
        ("until", "lock == 1", CALIBRATE + LOCK_WAIT),
        ("mark", "locked"),
        ("write", cosim.ADDR["ndiv"], other),
        ("mark", "step"),
        ("wait", STEP_CLEAR),
        ("until", "lock == 1", LOCK_WAIT),
        ("mark", "relocked"),
        ("wait", TAIL),
    ]


def run_python(params, ndiv, other, folder):
    """The cycle table and absolute FBCLK edge times of the Python loop around mapid_ctrl."""
    result = cosim.run(Loop(params), script(ndiv, other), folder, name="python")
    trace = result["trace"]
    table = {name: np.asarray(trace[name], dtype=int) for name in COLUMNS}
    edges = []
    for row, cycle in enumerate(trace["cycle"]):
        for key in ("fb_edge_0", "fb_edge_1"):
            edge = trace[key][row]
            if np.isfinite(edge):
                edges.append(cycle * PERIOD + edge)
    if "step" not in result["marks"]:
        raise CheckError(f"the Python run never reached its step: {result['events'][-3:]}")
    return {"table": table, "edges": np.array(edges), "step": int(result["marks"]["step"])}


def compile_sv(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"mapid_model_tb_{corner}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), f"-Pmapid_model_tb.CORNER=\"{corner}\""]
    done = subprocess.run(command + [str(path) for path in SV_SOURCES], capture_output=True, text=True)
    if done.returncode:
        raise CheckError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return binary


def run_sv(corner, ndiv, other, folder):
    """The testbench's record of the SystemVerilog model."""
    binary = compile_sv(corner, folder)
    out = folder / f"sv_{corner}_{ndiv}.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["vvp", "-n", str(binary), f"+ndiv={ndiv}", f"+step={other}", f"+out={out}"],
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(done.stdout.strip())
    if done.returncode:
        raise CheckError(f"the testbench failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    run = read_sv(out)
    run["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return run


def read_sv(path):
    """Cycle rows (C), FBCLK edges in ns (E), marks (M) and the failure count (F) of the testbench's record."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path} is missing")
    rows, edges, marks, failures = [], [], {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "#" or fields[0] == "W":
            continue
        try:
            if fields[0] == "C" and len(fields) == len(COLUMNS) + 2:
                rows.append([-1 if value.lower().strip("x") == "" else int(value) for value in fields[1:-1]])
            elif fields[0] == "E" and len(fields) == 2:
                edges.append(float(fields[1]) * 1e-9)
            elif fields[0] == "M" and len(fields) == 3:
                marks[fields[1]] = int(fields[2])
            elif fields[0] == "F" and len(fields) == 2:
                failures = int(fields[1])
            else:
                raise ValueError("unknown record")
        except ValueError:
            raise CheckError(f"{path}:{number}: garbled line {line!r}") from None
    if failures is None or not rows:
        raise CheckError(f"{path} ends before the testbench finished")
    table = {name: np.array([row[k] for row in rows]) for k, name in enumerate(COLUMNS)}
    if np.any(np.diff(table["cycle"]) != 1):
        raise CheckError(f"{path}: the cycles do not follow one another")
    if "step" not in marks:
        raise CheckError(f"{path}: the testbench never reached its step")
    edges = np.array(edges)
    cycles = int(table["cycle"][-1]) + 1
    if "stop" in marks:
        # the stopped reference has no counterpart in the co-simulation
        keep = table["cycle"] < marks["stop"]
        table = {name: values[keep] for name, values in table.items()}
        edges = edges[edges < marks["stop"] * PERIOD]
    return {"table": table, "edges": edges, "step": marks["step"], "marks": marks, "cycles": cycles}


def status_sequence(table):
    """(cycle, STATUS) at the start and at each change."""
    status = table["status"]
    changes = [0] + [k for k in range(1, len(status)) if status[k] != status[k - 1]]
    return [(int(table["cycle"][k]), int(status[k])) for k in changes]


def first(table, condition, after=-1):
    """The first cycle after `after` where condition (an array over the table's rows) holds, or None."""
    found = np.flatnonzero(condition & (table["cycle"] > after))
    return int(table["cycle"][found[0]]) if found.size else None


def feedback(run, first_cycle, last_cycle):
    """FBCLK edges of cycles first_cycle..last_cycle - 1, each with the ratio of the row before its cycle."""
    table = run["table"]
    ratio = 2 * table["p"] + table["s"]
    cycles = np.floor(run["edges"] / PERIOD + 1e-9).astype(int)
    keep = (cycles >= first_cycle) & (cycles < last_cycle)
    rows = np.searchsorted(table["cycle"], cycles[keep])
    return run["edges"][keep], ratio[np.maximum(rows - 1, 0)]


def figures(run, ndiv, other):
    """Lock times in us: from cold (bias wait's start to lock), loop close to lock, settling to 500 kHz after
    the close, settling after the N step (the model bench's lock time) and the step's relock."""
    table = run["table"]
    state = table["status"] >> 5
    start = first(table, state == STATE_BIAS)
    close = first(table, table["cp_en"] == 1)
    lock = first(table, table["lock"] == 1)
    if start is None or close is None or lock is None:
        raise CheckError(f"no bias wait, close or lock (cycles {start}, {close}, {lock})")
    step = run["step"]
    ratio = 2 * table["p"] + table["s"]
    event = first(table, ratio == other, step - 1)
    unlocked = first(table, table["lock"] == 0, step - 1)
    relock = first(table, table["lock"] == 1, unlocked) if unlocked is not None else None
    if event is None or relock is None:
        raise CheckError(f"the step to N = {other} took no effect or never relocked (cycles {event}, {relock})")
    edges, ratios = feedback(run, close, step)
    settle_close = settling.frequency_settling(edges, ratios, ndiv * constants.F_REF, close * PERIOD)
    edges, ratios = feedback(run, event - 2, int(table["cycle"][-1]) + 1)
    settle_step = settling.frequency_settling(edges, ratios, other * constants.F_REF, event * PERIOD)
    marks = run.get("marks", {})
    extra = {}
    if marks.get("relocked_ref", -1) >= 0 and "back" in marks:
        extra["ref_relock_us"] = (marks["relocked_ref"] - marks["back"]) * PERIOD * 1e6
    if "cpu_s" in run:
        extra["cpu_s"] = run["cpu_s"]
        extra["simulated_us"] = run["cycles"] * PERIOD * 1e6
    return {
        "extra": extra,
        "band": int(table["band"][table["cycle"] == close][0]),
        "code": int(table["icp"][table["cycle"] == close][0]),
        "times": {
            "lock_from_cold_us": (lock - start) * PERIOD * 1e6,
            "close_to_lock_us": (lock - close) * PERIOD * 1e6,
            "settle_after_close_us": settle_close * 1e6,
            "step_settle_us": settle_step * 1e6,
            "step_relock_us": (relock - step) * PERIOD * 1e6,
        },
        "status": status_sequence(table),
    }


def edge_offset(python_run, model_run):
    """Largest distance in s from each FBCLK edge of the packaged model to the nearest of the Python model's, over
    the packaged model's edges (its FBCLK stays low until the bias is enabled)."""
    reference = np.sort(python_run["edges"])
    edges = model_run["edges"]
    if reference.size < 2 or edges.size == 0:
        raise CheckError("no FBCLK edges to compare")
    index = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
    nearest = np.minimum(np.abs(reference[index] - edges), np.abs(reference[index - 1] - edges))
    return float(nearest.max())


def compare(python, model, tolerance=TOLERANCE):
    """Rows (figure, python, model, difference in % of python, met); the codes and STATUS values must be equal, and
    the FBCLK edges within EDGE_LIMIT_PS when the model's figures give their distance (row fbclk_edges_ps, whose
    python column is the limit)."""
    rows = []
    for name in ("band", "code"):
        rows.append((name, python[name], model[name], 0.0 if python[name] == model[name] else math.inf,
                     python[name] == model[name]))
    for name, reference in python["times"].items():
        value = model["times"][name]
        if reference > 0:
            difference = abs(value - reference) / reference
        else:
            difference = 0.0 if value == reference else math.inf
        rows.append((name, reference, value, 100 * difference, difference <= tolerance))
    python_values = [value for _, value in python["status"]]
    model_values = [value for _, value in model["status"]]
    rows.append(("status_sequence", len(python_values), len(model_values), 0.0 if python_values == model_values
                 else math.inf, python_values == model_values))
    offset = model.get("extra", {}).get("edge_offset_ps")
    if offset is not None:
        met = offset <= EDGE_LIMIT_PS
        rows.append(("fbclk_edges_ps", EDGE_LIMIT_PS, offset, 0.0 if met else math.inf, met))
    return rows


def status_text(sequence):
    names = {value: name for name, value in cosim.STATE.items()}
    parts = []
    for cycle, value in sequence:
        if value < 0:
            parts.append(f"{cycle}:x")
            continue
        bits = [name for bit, name in ((0, "lock"), (1, "lost"), (2, "no-band"), (3, "ref-lost"), (4, "busy"))
                if value >> bit & 1]
        parts.append(f"{cycle}:{names[value >> 5]}{'+' + '+'.join(bits) if bits else ''}")
    return " ".join(parts)


def check(corner, ndiv, other, out):
    """Both runs at one corner; (rows, python figures, model figures, run record) or an error message."""
    folder = Path(out) / f"{corner}_n{ndiv}"
    try:
        params, run = make_model_pkg.load(corner)
        model_run = run_sv(corner, ndiv, other, folder)
        python_run = run_python(params, ndiv, other, folder)
        model = figures(model_run, ndiv, other)
        python = figures(python_run, ndiv, other)
        model["extra"]["edge_offset_ps"] = edge_offset(python_run, model_run) * 1e12
    except (CheckError, make_model_pkg.KitError, settling.SettlingError, cosim.CosimError) as error:
        return None, str(error)
    rows = compare(python, model)
    summary = {"corner": corner, "ndiv": ndiv, "step": other, "python": python, "model": model, "rows": rows,
               "run": run}
    (folder / "figures.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    return summary, None


def report(summary):
    """Prints one corner's comparison; returns the names of the figures that missed."""
    corner, ndiv, other, run = summary["corner"], summary["ndiv"], summary["step"], summary["run"]
    print(f"corner {corner}, N = {ndiv} to {other}, parameters of the model bench run of commit {run['commit']} "
          f"({run['finished']})")
    print(f"{'figure':24} {'python':>10} {'systemverilog':>14} {'difference':>11}  result")
    misses = []
    for name, reference, value, difference, met in summary["rows"]:
        listed = LISTED_MISSES.get((corner, ndiv, name))
        if not met:
            misses.append(name)
        verdict = "met" if met else ("listed miss" if listed else "MISSED")
        shown = f"{difference:.1f} %" if math.isfinite(difference) else "differs"
        if name == "fbclk_edges_ps":
            shown = f"<= {reference:g} ps" if met else f"> {reference:g} ps"
        print(f"{name:24} {reference:>10.4g} {value:>14.4g} {shown:>11}  {verdict}")
        if listed and not met:
            print(f"    listed: {listed}")
    print(f"FBCLK edges: each within {summary['model']['extra']['edge_offset_ps']:.2f} ps of the Python model's")
    print(f"python status:        {status_text(summary['python']['status'])}")
    print(f"systemverilog status: {status_text(summary['model']['status'])}")
    return misses


def record(summaries, command):
    """The agreement table of kit/model.md, from this run."""
    rows = ["| corner | N | band, code | close to lock, µs | settling after close, µs | N step settling, µs | "
            "N step relock, µs | STATUS sequence | FBCLK edges apart, ps | result |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        python, model = summary["python"], summary["model"]
        times = [f"{python['times'][k]:.2f} / {model['times'][k]:.2f}" for k in
                 ("close_to_lock_us", "settle_after_close_us", "step_settle_us", "step_relock_us")]
        same = [value for _, value in python["status"]] == [value for _, value in model["status"]]
        misses = [row[0] for row in summary["rows"] if not row[4]]
        rows.append(f"| {summary['corner']} | {summary['ndiv']} to {summary['step']} | "
                    f"{python['band']}, {python['code']} / {model['band']}, {model['code']} | {' | '.join(times)} | "
                    f"{'same' if same else 'differs'} | {model['extra']['edge_offset_ps']:.2f} | "
                    f"{'missed: ' + ', '.join(misses) if misses else 'met'} |")
    runs = sorted({f"{s['run']['commit']}" for s in summaries})
    head = (f"Written by `{command}` on {time.strftime('%Y-%m-%d')}, on the parameters of the model bench runs of "
            f"commit {', '.join(runs)}; each cell reads Python / SystemVerilog.")
    cpu = "; ".join(f"{s['corner']} {s['model']['extra']['simulated_us']:.0f} µs in "
                    f"{s['model']['extra']['cpu_s']:.1f} s" for s in summaries)
    tail = [f"The SystemVerilog runs, from reset to the end of the reference loss, took in CPU time: {cpu}."]
    make_model_pkg.write_section(ROOT / "kit" / "model.md", "agreement", [head, ""] + rows + [""] + tail)

    relock = [f"Written by `{command}` on {time.strftime('%Y-%m-%d')} (model bench runs of commit "
              f"{', '.join(runs)}). The N step is read from the Python model and the packaged model, the reference "
              f"loss ({REF_STOP} periods) from the packaged model alone.", "",
              "| corner | N step | lock again after the NDIV write, µs | lock again after REF returns, µs |",
              "|---|---|---|---|"]
    for summary in summaries:
        python, model = summary["python"], summary["model"]
        relock.append(f"| {summary['corner']} | {summary['ndiv']} to {summary['step']} | "
                      f"{python['times']['step_relock_us']:.2f} / {model['times']['step_relock_us']:.2f} | "
                      f"{model['extra'].get('ref_relock_us', math.nan):.2f} |")
    make_model_pkg.write_section(ROOT / "kit" / "relock.md", "relock", relock)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt", help="one or more corners, with commas between them")
    parser.add_argument("--ndiv", type=int, default=constants.NDIV_MAX)
    parser.add_argument("--step", type=int, help="the new N; default N - 1")
    parser.add_argument("--out", default=str(ROOT / "build" / "kit" / "check"))
    parser.add_argument("--record", action="store_true", help="write the table of kit/model.md")
    args = parser.parse_args()
    corners = args.corner.split(",")
    unknown = [c for c in corners if c not in make_model_pkg.CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")
    other = args.step if args.step is not None else args.ndiv - 1

    summaries, failed = [], []
    for corner in corners:
        summary, error = check(corner, args.ndiv, other, args.out)
        if error:
            print(f"check_model: {corner} N = {args.ndiv} to {other} could not be compared: {error}")
            failed.append(corner)
            continue
        summaries.append(summary)
        if report(summary):
            failed.append(corner)
    if args.record:
        if len(summaries) != len(corners):
            print("check_model: no table written, since a corner could not be compared")
        else:
            record(summaries, "python3 kit/check_model.py " + " ".join(sys.argv[1:]))
    if failed:
        print(f"check_model: FAIL at {', '.join(failed)} (N = {args.ndiv} to {other})")
        sys.exit(1)
    print(f"check_model: PASS at {', '.join(corners)} (N = {args.ndiv} to {other})")


if __name__ == "__main__":
    main()
