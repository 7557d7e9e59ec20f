"""Flow bench: mapid_ctrl through the stock ORFS flow on sky130hd (logic/flow/config.mk), the flow's KLayout DRC
beside the kit's whole deck, and power at the typical corner (logic/flow/power.tcl). Prints setup_slack_ns and
hold_slack_ns (worst of the slow and fast corners), drc_violations, electrical_violations and power_mw, each read
from the flow's final reports; a report that is missing or can't be read ends the bench with a non-zero exit."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "logic" / "flow" / "config.mk"
POWER_TCL = ROOT / "logic" / "flow" / "power.tcl"
CORES = 2
CORNERS = ("slow", "fast")
TIMEOUT_S = 40 * 60


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def number(text, pattern, path, kind=float):
    """The one value that pattern's group holds in text; none, several or a non-number fail."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} matches of '{pattern}', one expected")
    try:
        return kind(found[0])
    except ValueError:
        raise ReportError(f"{path}: '{found[0]}' is not a number") from None


def slacks(path):
    """Worst setup and hold slack (ns) over the corners, from final.tcl's report."""
    text = read(path)
    setup = [number(text, rf"^setup_slack {corner} (\S+)$", path) for corner in CORNERS]
    hold = [number(text, rf"^hold_slack {corner} (\S+)$", path) for corner in CORNERS]
    return min(setup), min(hold)


def antenna_violations(path):
    text = read(path)
    return number(text, r"^antenna_violations (\S+)$", path, int)


def electrical_counts(path):
    """Slew, capacitance and fanout violations over both corners, from the flow's 6_finish.rpt."""
    text = read(path)
    return {
        "slew": number(text, r"^max slew violation count (\S+)$", path, int),
        "cap": number(text, r"^max cap violation count (\S+)$", path, int),
        "fanout": number(text, r"^max fanout violation count (\S+)$", path, int),
    }


def router_drc(path):
    """Violations left by the detailed router: one 'violation type' entry each; a clean route leaves it empty."""
    return len(re.findall(r"^violation type:", read(path), re.MULTILINE))


def klayout_drc(path):
    """Markers in a KLayout report database: the items of its items section."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ReportError(f"{path}: not a KLayout report database with categories and items")
    return len(items.findall("item"))


def power_mw(path):
    """Total power of report_power, in W in its Total row, as mW."""
    text = read(path)
    if "Power (Watts)" not in text:
        raise ReportError(f"{path}: no 'Power (Watts)' heading")
    row = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%?\s*$", text, re.MULTILINE)
    if len(row) != 1:
        raise ReportError(f"{path}: {len(row)} Total rows, one expected")
    try:
        internal, switching, leakage, total = (float(value) for value in row[0])
    except ValueError:
        raise ReportError(f"{path}: Total row '{' '.join(row[0])}' is not numbers") from None
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 0.02 * total + 1e-12:
        raise ReportError(f"{path}: Total row {row[0]} does not add up")
    return total * 1e3


def figures(reports):
    """Every figure from a folder of the flow's final reports."""
    setup, hold = slacks(reports / "6_mapid.rpt")
    counts = electrical_counts(reports / "6_finish.rpt")
    antennas = antenna_violations(reports / "6_mapid.rpt")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": (router_drc(reports / "5_route_drc.rpt") + klayout_drc(reports / "6_drc.lyrdb")
                           + klayout_drc(reports / "6_kit_drc.lyrdb")),
        "electrical_violations": sum(counts.values()) + antennas,
        "power_mw": power_mw(reports / "6_power_tt.rpt"),
    }


def logic_sources():
    result = subprocess.run(["make", "-s", "--no-print-directory", "logic-sources"], cwd=ROOT,
                            capture_output=True, text=True)
    sources = result.stdout.split()
    if result.returncode != 0 or not sources:
        raise RuntimeError(f"make logic-sources failed: {result.stderr.strip()}")
    return [str(ROOT / name) for name in sources]


def run(commands, log, env):
    """Commands side by side, each into its own log; any non-zero exit fails."""
    runs = []
    for k, command in enumerate(commands):
        path = log.with_suffix(f".{k}.log") if len(commands) > 1 else log
        with open(path, "a") as out:
            out.write("$ " + " ".join(command) + "\n")
            out.flush()
            runs.append((command, path, subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env)))
    failed = []
    for command, path, process in runs:
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            code = "time-out"
        if code != 0:
            tail = path.read_text().splitlines()[-15:]
            failed.append(f"{command[0]} {command[-1]} exit {code}:\n" + "\n".join(tail))
    if failed:
        raise RuntimeError("\n".join(failed))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", f"MAPID_SOURCES={' '.join(logic_sources())}"]
    start = time.monotonic()
    results = work / "results" / "sky130hd" / "mapid_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "mapid_ctrl" / "base"
    try:
        run([make + ["finish"]], log, env)
        # the flow's DRC (back end and grid) beside the kit's whole deck (front end too)
        kit_deck = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
        kit_drc = ["klayout", "-b", "-rd", f"input={results / '6_final.gds'}",
                   "-rd", f"report={reports / '6_kit_drc.lyrdb'}", "-rd", "feol=true", "-rd", "beol=true",
                   "-rd", "offgrid=true", "-r", str(kit_deck)]
        run([make + ["drc"], kit_drc], work / "drc.log", env)
        power_env = dict(env, RESULTS_DIR=str(results), REPORTS_DIR=str(reports))
        run([["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(POWER_TCL)]], work / "power.log",
            power_env)
        values = figures(reports)
    except (RuntimeError, ReportError, KeyError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow time: wall {time.monotonic() - start:.0f} s, processor {usage.ru_utime + usage.ru_stime:.0f} s "
          f"on {CORES} cores; reports in {reports}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
