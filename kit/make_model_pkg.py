"""Parameters of the packaged model from model bench runs, and the SystemVerilog package made from them.

    python3 kit/make_model_pkg.py run          model bench at every corner into build/kit/model/CORNER
    python3 kit/make_model_pkg.py take FOLDER  the runs' parameters into kit/parameters/CORNER.json
    python3 kit/make_model_pkg.py package      kit/mapid_model_pkg.sv and the table of kit/modes.md from them
    python3 kit/make_model_pkg.py --check      fails when the committed package differs from the parameters
"""

import argparse
import datetime
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import constants, cosim  # noqa: E402
from model.loop import GRID_POINTS, STEPS_PER_CYCLE, Loop  # noqa: E402
from model.parameters import KD_SCALE, KP_SCALE, PRESETS, WIN_SCALE, Parameters  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
KIT = ROOT / "kit"
PARAMETERS = KIT / "parameters"
PACKAGE = KIT / "mapid_model_pkg.sv"
RUNS = ROOT / "build" / "kit" / "model"
RUN_RECORD = "kit_run.json"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)\s*$")

SCALARS = ("vdd", "r_ohm", "c1_f", "c2_f", "leak_a", "t_div_s", "t_reset_s", "kp", "kd", "tau_ota_s", "tau_d_s",
           "limit", "limit_sink", "tau_window_s", "t_strobe_s", "tau_steer_s", "steer_delay_s", "steer_on_delay_s")

# package names that would shadow the core's ports
RENAMED = {"vdd": "supply_voltage"}


class KitError(RuntimeError):
    pass


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def run_corners(corners, cores):
    """The model bench at each corner, one after the other; each folder records the commit it ran on.

    signoff sim exits non-zero when a row is missed, so a run counts when its bench printed its figures."""
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    for corner in corners:
        folder = RUNS / corner
        command = ["signoff", "sim", "signoff/mapid.toml", "model", "--corner", corner, "-j", str(cores),
                   "--out", str(folder.relative_to(ROOT))]
        started = time.time()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log = RUNS / f"{corner}.log"
        log.write_text(done.stdout + done.stderr)
        missed = [line for line in done.stdout.splitlines() if line.startswith("row ") and ", missed" in line]
        record = {"command": " ".join(command), "commit": commit, "changed_files": changed.splitlines(),
                  "finished": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                  "minutes": round((time.time() - started) / 60, 1), "exit": done.returncode, "missed": missed}
        if folder.exists():
            (folder / RUN_RECORD).write_text(json.dumps(record, indent=1) + "\n")
        print(f"{corner}: exit {done.returncode} after {record['minutes']} min; {len(missed)} rows missed")


def find_run(folder, corner):
    """parameters.json and the printed figures of a model or loop bench at the corner under an --out folder."""
    found = sorted(Path(folder).glob(f"spec/*/{corner}/model_blocks/parameters.json"))
    if not found:
        raise KitError(f"no parameters.json of {corner} under {folder}/spec/*/{corner}/model_blocks")
    bench_dir = found[0].parents[1]
    figures = {}
    log = bench_dir / "command.log"
    if log.exists():
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return found[0], bench_dir.parent.name, figures


def take(folders):
    """Copies each corner's parameters with the run's record into kit/parameters/CORNER.json."""
    PARAMETERS.mkdir(exist_ok=True)
    for corner in CORNERS:
        candidates = [Path(f) for f in folders]
        candidates += [Path(f) / corner for f in folders]
        for folder in candidates:
            try:
                path, bench, figures = find_run(folder, corner)
                break
            except KitError:
                continue
        else:
            raise KitError(f"no run of {corner} in {', '.join(folders)}")
        # folder/spec/BENCH/CORNER/model_blocks/parameters.json; a run made elsewhere (signoff run) has no record,
        # so only what the files show is kept
        record_file = path.parents[4] / RUN_RECORD
        if record_file.exists():
            record = json.loads(record_file.read_text())
        else:
            finished = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
            record = {"command": f"not recorded ({path.parents[4]})",
                      "commit": f"not recorded (HEAD {git('rev-parse', '--short', 'HEAD')} when taken)",
                      "changed_files": [], "finished": finished.strftime("%Y-%m-%d %H:%M UTC"), "minutes": None,
                      "exit": None, "missed": []}
        if "lock_time_us" not in figures:
            raise KitError(f"the run of {corner} printed no lock_time_us (exit {record.get('exit')}): see its log")
        params = Parameters.from_json(path)
        if params.corner != corner:
            raise KitError(f"{path} holds corner {params.corner}, not {corner}")
        run = dict(record, bench=bench, figures=figures)
        text = json.dumps({"generated_by": "kit/make_model_pkg.py take, from the run below; do not edit",
                           "run": run, "parameters": json.loads(params.to_json())}, indent=1) + "\n"
        (PARAMETERS / f"{corner}.json").write_text(text)
        print(f"{corner}: {path} (commit {record['commit']}, {record['finished']})")


def write_section(path, name, lines):
    """Replaces the generated section `name` of a document, between its two marker comments."""
    text = Path(path).read_text()
    begin = f"<!-- {name}: generated, do not edit -->"
    end = f"<!-- end of {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise KitError(f"{path} lacks one pair of markers '{begin}' ... '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    Path(path).write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def load(corner):
    """(Parameters, run record) of a corner from kit/parameters."""
    path = PARAMETERS / f"{corner}.json"
    if not path.exists():
        raise KitError(f"{path} is missing: run 'make_model_pkg.py take'")
    try:
        record = json.loads(path.read_text())
        params = Parameters.from_json(json.dumps(record["parameters"]))
        run = record["run"]
    except (KeyError, ValueError) as error:
        raise KitError(f"{path} is not a kit parameter file: {error}") from None
    return params, run


def number(value):
    return f"{float(value):.10g}"


def scalar_function(name, values):
    lines = [f"    function automatic real {name}(input int corner);", "        case (corner)"]
    lines += [f"            {k}: return {number(v)};" for k, v in enumerate(values)]
    lines += ["            default: return 0.0;", "        endcase", "    endfunction", ""]
    return lines


def table_function(name, arguments, rows):
    """rows: (key fields, value); the key is the concatenation of the arguments' low bits, each as wide as its
    largest field needs."""
    widths = [max(1, max(key[k] for key, _ in rows).bit_length()) for k in range(len(arguments))]
    head = ", ".join(f"input int {argument}" for argument in arguments)
    select = ", ".join(f"{argument}[{width - 1}:0]" for argument, width in zip(arguments, widths))
    lines = [f"    function automatic real {name}({head});", f"        case ({{{select}}})"]
    for key, value in rows:
        fields = ", ".join(f"{width}'d{field}" for field, width in zip(key, widths))
        lines.append(f"            {{{fields}}}: return {number(value)};")
    lines += ["            default: return 0.0;", "        endcase", "    endfunction", ""]
    return lines


def windows(params):
    """Comparator thresholds (high, low) for every kp, kd and win code, in the units of kp*x + kd*y."""
    loop = Loop(params)
    found = {}
    for kp in range(len(KP_SCALE)):
        for kd in range(len(KD_SCALE)):
            for win in range(len(WIN_SCALE)):
                found[(kp, kd, win)] = loop._window({"kp": kp, "kd": kd, "win": win})
    return found


def text():
    loaded = [load(corner) for corner in CORNERS]
    params = [p for p, _ in loaded]
    runs = [r for _, r in loaded]
    for name in ("band_vctrl", "icp_codes", "icp_vctrl", "r_boost_vctrl", "vi_idle_vctrl"):
        sizes = {len(getattr(p, name)) for p in params}
        if len(sizes) != 1:
            raise KitError(f"{name} has {sorted(sizes)} points over the corners; one size is needed")
    points = len(params[0].band_vctrl)
    commits = sorted({r["commit"] for r in runs})
    source = "; ".join(f"{c} {r['finished']}" for c, r in zip(CORNERS, runs))

    lines = [
        f"// generated by kit/make_model_pkg.py from kit/parameters/*.json: model bench runs of commit "
        f"{', '.join(commits)} ({source}); do not edit",
        "`timescale 1ns/1ps",
        "",
        "package mapid_model_pkg;",
        "",
        f"    localparam int CORNERS = {len(CORNERS)};",
        f"    localparam int BANDS = {constants.BANDS};",
        f"    localparam int BAND_POINTS = {points};",
        f"    localparam int PUMP_CODES = {len(params[0].icp_codes)};",
        f"    localparam int PUMP_POINTS = {len(params[0].icp_vctrl)};",
        f"    localparam int BOOST_R_POINTS = {len(params[0].r_boost_vctrl)};",
        f"    localparam int IDLE_POINTS = {len(params[0].vi_idle_vctrl)};",
        f"    localparam int STEPS_PER_CYCLE = {STEPS_PER_CYCLE};",
        f"    localparam int GRID_POINTS = {GRID_POINTS};",
        f"    localparam real F_REF = {number(constants.F_REF)};",
        f"    localparam real FB_HIGH_S = {number(cosim.FB_HIGH_PS * 1e-12)};",
        "    // an FBCLK edge rises inside its reference period, as model/cosim.py gives it to the logic",
        f"    localparam real FB_FIRST_S = {number(cosim.SAMPLE_PS * 1e-12)};",
        f"    localparam real FB_LAST_S = {number((cosim.PERIOD_PS - 1) * 1e-12)};",
        "",
        "    // gain of each kp and kd code over code 1",
    ]
    for name, scale in (("kp_scale", KP_SCALE), ("kd_scale", KD_SCALE)):
        lines += table_function(name, ["code"], [((k,), v) for k, v in enumerate(scale)])[:-1]
        lines.append("")
    lines += ["    function automatic int corner_index(input string name);"]
    lines += [f"        if (name == \"{c}\") return {k};" for k, c in enumerate(CORNERS)]
    lines += ["        return -1;", "    endfunction", ""]

    lines.append("    // scalars of each corner")
    for name in SCALARS:
        lines += scalar_function(RENAMED.get(name, name), [getattr(p, name) for p in params])

    lines.append("    // ladder taps as shares of vdd: lo, t1, mid, t2, hi")
    lines += table_function("tap", ["corner", "preset"],
                            [((c, k), p.taps[name]) for c, p in enumerate(params) for k, name in enumerate(PRESETS)])

    lines.append("    // band table: f at each vctrl point, and the slope of its monotone cubic there (Hz/V)")
    lines += table_function("band_vctrl", ["corner", "point"],
                            [((c, k), v) for c, p in enumerate(params) for k, v in enumerate(p.band_vctrl)])
    rows, slopes = [], []
    for c, p in enumerate(params):
        for band in range(constants.BANDS):
            curve = PchipInterpolator(p.band_vctrl, p.band_f[band])
            derivative = curve.derivative()(p.band_vctrl)
            for k in range(points):
                rows.append(((c, band, k), p.band_f[band][k]))
                slopes.append(((c, band, k), derivative[k]))
    lines += table_function("band_f", ["corner", "band", "point"], rows)
    lines += table_function("band_slope", ["corner", "band", "point"], slopes)

    lines.append("    // pump: up and down currents at the measured codes and vctrl points, and the controller's copy")
    lines += table_function("pump_code", ["corner", "index"],
                            [((c, k), v) for c, p in enumerate(params) for k, v in enumerate(p.icp_codes)])
    lines += table_function("pump_vctrl", ["corner", "point"],
                            [((c, k), v) for c, p in enumerate(params) for k, v in enumerate(p.icp_vctrl)])
    for name in ("icp_up", "icp_dn"):
        lines += table_function(f"pump_{name[4:]}", ["corner", "index", "point"],
                                [((c, i, k), v) for c, p in enumerate(params)
                                 for i, row in enumerate(getattr(p, name)) for k, v in enumerate(row)])
    lines += table_function("icopy_a", ["corner", "index"],
                            [((c, k), v) for c, p in enumerate(params) for k, v in enumerate(p.icopy_a)])

    lines.append("    // filter R with boost on, and the V/I's idle current over I_CP, against vctrl")
    for name, field in (("boost_r_vctrl", "r_boost_vctrl"), ("boost_r_ohm", "r_boost_ohm"),
                        ("idle_vctrl", "vi_idle_vctrl"), ("idle_share", "vi_idle_share")):
        lines += table_function(name, ["corner", "point"],
                                [((c, k), v) for c, p in enumerate(params) for k, v in enumerate(getattr(p, field))])

    lines.append("    // comparator thresholds for each kp, kd and win code, in the units of kp*x + kd*y")
    high, low = [], []
    for c, p in enumerate(params):
        for key, (upper, lower) in windows(p).items():
            high.append(((c, *key), upper))
            low.append(((c, *key), lower))
    arguments = ["corner", "kp", "kd", "win"]
    lines += table_function("window_high", arguments, high)
    lines += table_function("window_low", arguments, low)
    lines[-1:] = ["endpackage", ""]
    return "\n".join(lines)


def boost_table():
    """The lock-time table of kit/modes.md, from the figures that the model bench runs printed."""
    runs = {corner: load(corner)[1] for corner in CORNERS}
    commits = ", ".join(sorted({run["commit"] for run in runs.values()}))
    lines = [f"Written by `python3 kit/make_model_pkg.py` from the figures of the model bench runs of commit {commits}: "
             "the longest lock time over N = 14 to 22 with boost and with boost off, and the least ratio of the "
             "two at one N (the row lock_speedup, whose limit is 1.5).", "",
             "| corner | lock with boost, µs | lock with boost off, µs | least boost-off over boost-on |",
             "|---|---|---|---|"]
    for corner, run in runs.items():
        figures = run["figures"]
        try:
            lines.append(f"| {corner} | {figures['lock_time_us']:.2f} | {figures['lock_time_boost_off_us']:.2f} | "
                         f"{figures['lock_speedup']:.2f} |")
        except KeyError as missing:
            raise KitError(f"the run of {corner} printed no {missing}") from None
    return lines


def write_package():
    PACKAGE.write_text(text())
    write_section(KIT / "modes.md", "boost", boost_table())


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", nargs="?", choices=("run", "take", "package"), default="package")
    parser.add_argument("folders", nargs="*", help="signoff --out folders of model or loop bench runs")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", type=int, default=2, help="cores for each run")
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    try:
        if args.check:
            if not PACKAGE.exists() or PACKAGE.read_text() != text():
                raise KitError(f"{PACKAGE.relative_to(ROOT)} differs from kit/parameters: "
                               "run python3 kit/make_model_pkg.py package")
            print(f"{PACKAGE.relative_to(ROOT)} matches kit/parameters")
        elif args.action == "run":
            run_corners(args.corners.split(","), args.j)
            take([str(RUNS)])
            write_package()
        elif args.action == "take":
            take(args.folders or [str(RUNS)])
            write_package()
        else:
            write_package()
    except KitError as error:
        print(f"make_model_pkg: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
