"""Generates the datasheet, doc/datasheet.md, and its figures from the run folders of a sign-off run.

python3 doc/make_datasheet.py [--run LABEL] [--output doc/datasheet.md] RUN_FOLDER...

A run folder is what `signoff run` or `signoff sim` leaves (spec/values.csv, spec/table.md, report.json after a
whole run, each bench's folders), or a folder holding one such folder for each configuration in signoff/
(build/signoff). Every number of the results comes from those files; a row with no figure in them reads
"not run in this run".
"""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import os
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

from model import constants  # noqa: E402
import plot_tuning  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}

# benches whose figures are not a transistor simulation of the netlist that signoff names
BENCH_SOURCES = {
    "model": "model",
    "noise": "{netlist}, estimate from .noise and simulated sensitivities through the model's loop",
    "logic": "RTL",
    "flow": "routed logic (OpenROAD, sky130hd)",
}

# the loop bench's own runs under its corner folder, by figure
LOOP_RUNS = {"lock_time_us": "lock", "settle_error_pct": "settle, nstep", "overshoot_error_pct": "settle, nstep"}

# what a row's run does unlike the chip, where the row's own words (the locked limits) do not say it
CLOSE_NOTE = "the loop bench's lock run closes from VC_MID; the chip closes from the preset its trim ends on"
ROW_NOTES = {"lock_typical": CLOSE_NOTE, "lock": CLOSE_NOTE}

# core pins that are not a port of mapid_ctrl
CORE_PINS = {
    "ref": ("in", "reference clock (REF), the logic's `ref_clk`"),
    "clkout": ("out", "output clock, N times REF, from the inverter-chain output buffer"),
    "vctrl": ("analog", "control voltage on the loop filter, brought out for observation"),
    "vdd": ("supply", "supply"),
    "vss": ("supply", "ground"),
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    config: str
    origin: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    def margin(self, value):
        bars = ((1, self.min), (-1, self.max))
        return min([sign * (value - bar) for sign, bar in bars if bar is not None], default=0)


@dataclass
class Config:
    name: str
    kind: str
    corners: dict
    rows: list
    goals: list
    benches: dict


@dataclass
class Entry:
    run: "Run"
    corner: str
    sample: int
    value: float
    netlist: str


@dataclass(eq=False)
class Run:
    folder: Path
    label: str
    config: str = ""
    values: list = field(default_factory=list)
    table: dict = field(default_factory=dict)
    report: dict | None = None
    number: int = 0

    @property
    def id(self):
        return f"R{self.number}"

    @property
    def written(self):
        stamp = (self.folder / "spec" / "values.csv").stat().st_mtime
        return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)


# configurations


def load_config(path):
    path = Path(path)
    own = read_toml(path)
    parts = [(own, "project")]
    if "include" in own:
        parts.insert(0, (read_toml(ROOT / own["include"]), "specification"))
    kind, corners, rows, goals, benches = "", {}, [], [], {}
    for part, origin in parts:
        kind = part.get("kind", kind)
        corners |= {corner["name"]: corner for corner in part.get("corner", [])}
        goals += part.get("goal", [])
        benches |= {bench["name"]: bench for bench in part.get("bench", [])}
        for spec in part.get("spec", []):
            rows.append(Row(spec["name"], path.stem, origin, spec["figure"], spec.get("about", ""),
                            spec.get("unit", ""), spec.get("min"), spec.get("max"), spec.get("stretch", False),
                            list(spec.get("corners", [])), spec.get("samples", 0)))
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    typical = next((name for name, corner in corners.items() if corner.get("process") == "tt"), next(iter(corners)))
    for row in rows:
        if row.samples and not row.corners:
            row.corners = [typical]
        row.corners = row.corners or list(corners)
        if unknown := [name for name in row.corners if name not in corners]:
            raise DatasheetError(f"{path}: row {row.name} names corners {unknown}")
    return Config(path.stem, kind, corners, rows, goals, benches)


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_configs(folder=ROOT / "signoff"):
    configs = {path.stem: load_config(path) for path in sorted(Path(folder).glob("*.toml"))
               if not path.name.endswith(".limits.toml")}
    seen = {}
    for config in configs.values():
        for row in config.rows:
            if row.name in seen:
                raise DatasheetError(f"row {row.name} is in both {seen[row.name]} and {config.name}")
            seen[row.name] = config.name
    return configs


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    key = f"{config}:spec:{row}"
    return next((reason for pattern, reason in pending.items()
                 if fnmatch.fnmatchcase(key, pattern) or pattern == f"{config}:spec"), "")


# run folders


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    entries = []
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}, line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: value {text!r} is not finite")
            match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
            if not row or not match or netlist not in NETLISTS:
                raise DatasheetError(f"{path}, line {number}: cannot read {','.join(fields)!r}")
            entries.append((row, match[1], int(match[2] or 0), value, unit, netlist))
    return entries


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{path}: not signoff's table (header {lines[:1]})")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8 or not STATUS.fullmatch(cells[7]) or cells[0] in table:
            raise DatasheetError(f"{path}, line {number}: cannot read {line!r}")
        table[cells[0]] = dict(zip(("limit", "worst", "unit", "where", "least", "greatest", "status"), cells[1:]))
    return table


def find_runs(folders, configs):
    runs = []
    for given in folders:
        folder = Path(given)
        if (folder / "spec" / "values.csv").is_file() or (folder / "report.json").is_file():
            runs.append(Run(folder, str(given)))
            continue
        inner = [folder / name for name in configs if (folder / name).is_dir()]
        if not inner:
            raise DatasheetError(f"{given}: neither a run folder (spec/values.csv) nor a folder of runs "
                                 f"({', '.join(configs)})")
        runs += [Run(path, str(Path(given) / path.name)) for path in inner]
    for number, run in enumerate(runs, 1):
        run.number = number
    return runs


def read_run(run, configs):
    rows = {row.name: (config, row) for config in configs.values() for row in config.rows}
    run.values = read_values(run.folder / "spec" / "values.csv")
    run.table = read_table(run.folder / "spec" / "table.md")
    if (run.folder / "report.json").is_file():
        try:
            run.report = json.loads((run.folder / "report.json").read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{run.folder / 'report.json'}: {error}") from None
        if not isinstance(run.report, dict) or "verdict" not in run.report:
            raise DatasheetError(f"{run.folder / 'report.json'}: no verdict")
    names = {name for name, *_ in run.values}
    if unknown := sorted(names - set(rows)):
        raise DatasheetError(f"{run.folder}: rows {unknown} are in no configuration of signoff/")
    abouts = {row.about or row.name: config.name for config, row in rows.values()}
    if unknown := sorted(set(run.table) - set(abouts)):
        raise DatasheetError(f"{run.folder / 'spec' / 'table.md'}: rows {unknown} are in no configuration of signoff/")
    owners = {rows[name][0].name for name in names} | {abouts[about] for about in run.table if about in abouts}
    if len(owners) != 1:
        raise DatasheetError(f"{run.folder}: rows of {sorted(owners) or 'no configuration'}")
    run.config = owners.pop()
    config = configs[run.config]
    for name, corner, sample, value, unit, netlist in run.values:
        row = rows[name][1]
        if corner not in config.corners or unit != row.unit or (row.about or row.name) not in run.table:
            raise DatasheetError(f"{run.folder}: row {name} at {corner} in {unit!r} does not match {run.config}")


def entries_of(runs, configs):
    found = {}
    for run in runs:
        for name, corner, sample, value, unit, netlist in run.values:
            found.setdefault(name, []).append(Entry(run, corner, sample, value, netlist))
    for name, entries in found.items():
        places = [(entry.corner, entry.sample) for entry in entries]
        if len(set(places)) != len(places):
            twice = [entry for entry in entries if places.count((entry.corner, entry.sample)) > 1]
            raise DatasheetError(f"row {name} at {twice[0].corner} is in more than one run: "
                                 + ", ".join(sorted({entry.run.label for entry in twice})))
    return found


def extracted_cells(run, bench, corner, sample):
    folder = run.folder / "spec" / bench / (f"{corner}_sample_{sample}" if sample else corner)
    path = folder / "cells.spice"
    if not path.is_file():
        return []
    return re.findall(r"^\* (\S+), extracted by", path.read_text(errors="replace"), re.M)


def source_of(row, entry):
    cells = extracted_cells(entry.run, row.bench, entry.corner, entry.sample)
    word = BENCH_SOURCES.get(row.bench)
    if word == "model":
        return "model (blocks on the schematic" + "".join(f", {cell} extracted" for cell in cells) + ")"
    word = (word or "{netlist}").format(netlist=NETLISTS[entry.netlist])
    if cells and entry.netlist != "layout":
        word += f", {', '.join(cells)} extracted"
    return word


# the rows' results


@dataclass
class Result:
    row: Row
    cells: dict
    worst: Entry | None
    status: str
    met: bool | None
    sources: list
    runs: list
    reason: str = ""


def result_of(row, entries, runs, pending):
    entries = [entry for entry in entries or [] if entry.corner in row.corners]
    about = row.about or row.name
    words, failed = set(), set()
    for run in runs:
        if run.config != row.config or about not in run.table:
            continue
        word = STATUS.fullmatch(run.table[about]["status"])[1]
        if word == "not measured":
            failed |= failed_corners(run, row)
        elif any(entry.run is run for entry in entries):
            words.add(word)
    present = [corner for corner in row.corners if any(entry.corner == corner for entry in entries)]
    failed = [corner for corner in row.corners if corner in failed and corner not in present]
    missing = [corner for corner in row.corners if corner not in present and corner not in failed]
    cells = {}
    for corner in row.corners:
        here = [entry for entry in entries if entry.corner == corner]
        if not here:
            cells[corner] = "no value" if corner in failed else "not run"
        elif row.samples:
            numbers = [entry.value for entry in here]
            cells[corner] = f"{len(here)} samples: {number(min(numbers))} to {number(max(numbers))}"
        else:
            cells[corner] = number(here[0].value)
    worst = min(entries, key=lambda entry: (row.margin(entry.value), -entry.value)) if entries else None
    word = "missed" if "missed" in words else "met" if words == {"met"} else "measured"
    parts = []
    if entries:
        parts.append(word + f" at {', '.join(present)}" * bool(failed or missing))
        if row.samples and len(entries) < row.samples:
            parts[-1] += f" in {len(entries)} of {row.samples} samples"
    if failed:
        parts.append(f"no value at {', '.join(failed)}: its bench failed")
    if missing:
        parts.append(f"not run at {', '.join(missing)}" if entries or failed else "not run in this run")
    status = "; ".join(parts)
    complete = not failed and not missing and not (row.samples and len(entries) < row.samples)
    met = False if word == "missed" or failed else True if word == "met" and complete else None
    if row.stretch:
        status += " (stretch row, gates nothing)"
    sources = list(dict.fromkeys(source_of(row, entry) for entry in entries))
    used = list(dict.fromkeys(entry.run for entry in entries))
    result = Result(row, cells, worst, status, met, sources, used)
    if met is not True and not row.stretch:
        result.reason = pending_reason(pending, row.config, row.name)
    return result


def failed_corners(run, row):
    """Corners at which a run's bench left a folder but gave no value; all of the row's when it left none."""
    folder = run.folder / "spec" / row.bench
    if not folder.is_dir():
        return set(row.corners)
    return {path.name.split("_sample_")[0] for path in folder.iterdir() if path.is_dir()} & set(row.corners)


def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text.replace("-", "−")


def unit_text(unit):
    return {"us": "µs", "uA": "µA", "x": "×", "0/1": ""}.get(unit, unit)


def limit_text(row):
    unit = unit_text(row.unit)
    if row.min is not None and row.max is not None:
        return f"{number(row.min)} to {number(row.max)} {unit}".strip()
    if row.max is not None:
        return f"≤ {number(row.max)} {unit}".strip()
    if row.min is not None:
        return f"≥ {number(row.min)} {unit}".strip()
    return "none, recorded"


def margin_text(result):
    row = result.row
    if not result.worst or (row.min is None and row.max is None):
        return ""
    margin = row.margin(result.worst.value) + 0.0
    return f"{'+' * (margin >= 0)}{number(margin)} {unit_text(row.unit)}".strip()


def worst_text(result):
    if not result.worst:
        return ""
    where = result.worst.corner + (f" sample {result.worst.sample}" if result.worst.sample else "")
    return f"{number(result.worst.value)} {unit_text(result.row.unit)} ({where})".replace("  ", " ")


def runs_text(result):
    words = []
    for run in result.runs:
        detail = f" ({LOOP_RUNS.get(result.row.quantity, 'settle')})" if result.row.bench == "loop" else ""
        words.append(f"{run.id}, `{result.row.bench}`{detail}")
    return "; ".join(words)


def goal_results(configs, runs):
    found = []
    for config in configs.values():
        for goal in config.goals:
            name = goal["figure"]
            report = next((run for run in runs if run.config == config.name and run.report
                           and name in run.report.get("figures", {})), None)
            bound = " and ".join(text for text in (f"≥ {number(goal['min'])}" if "min" in goal else "",
                                                    f"≤ {number(goal['max'])}" if "max" in goal else "") if text)
            if not report:
                found.append((name, goal.get("value", ""), bound or "none", "", "not run in this run (a goal is "
                              "computed by a whole `signoff run`)", ""))
                continue
            value = report.report["figures"][name]
            items = [item for item in report.report.get("checks", {}).get("goals", {}).get("items", [])
                     if item.get("name", "").split("/")[0] == name]
            status = "met" if items and all(item.get("status") == "pass" for item in items) else \
                     "missed" if items else "no bound"
            found.append((name, goal.get("value", ""), bound or "none", number(value), status, report.id))
    return found


# figures


def figure_name(output, kind, slug):
    return output.parent / f"{output.stem}_{kind}_{slug}.png"


def slug_of(text):
    return re.sub(r"[^A-Za-z0-9]+", "-", text).strip("-").lower()


def stamp_slug(run):
    return run.written.strftime("%Y%m%d-%H%M")


def tuning_figure(runs, configs, output, label):
    curves, used = {}, []
    for run in runs:
        config = configs[run.config]
        for corner in config.corners:
            log = run.folder / "spec" / "vco" / corner / "run.log"
            if log.is_file() and corner not in curves:
                shares, bands = plot_tuning.read_tuning(log.read_text(errors="replace"), str(log))
                curves[corner] = (config.corners[corner]["vdd"], shares, bands)
                used.append(run)
    if not curves:
        return None
    order = list(configs["mapid"].corners) if "mapid" in configs else list(curves)
    curves = {corner: curves[corner] for corner in order if corner in curves}
    runs_used = list(dict.fromkeys(used))
    path = figure_name(output, "tuning", label or stamp_slug(runs_used[-1]))
    span = band_span(configs)
    plot_tuning.plot(curves, path, span, "MAPID oscillator, vco bench: every band over the control window")
    return path, runs_used, list(curves)


def band_span(configs):
    rows = {row.name: row for config in configs.values() for row in config.rows}
    low, high = rows.get("range_low"), rows.get("range_high")
    return (low.max, high.min) if low and high and low.max is not None and high.min is not None else None


def lock_figure(runs, configs, output, label):
    import plot_lock

    for run in runs:
        folder = run.folder / "spec" / "loop" / "tt" / "lock"
        if (folder / "run.raw").is_file():
            path = figure_name(output, "lock", label or stamp_slug(run))
            plot_lock.main(folder, path, configs[run.config].corners["tt"]["vdd"])
            return path, run
    return None


def noise_figure(results, output, label):
    result = results.get("jitter")
    if not result or not result.worst:
        return None
    entry = result.worst
    source = entry.run.folder / "spec" / "noise" / entry.corner / f"phase_noise_{entry.corner}.png"
    if not source.is_file():
        return None
    path = figure_name(output, f"phase_noise_{entry.corner}", label or stamp_slug(entry.run))
    shutil.copyfile(source, path)
    return path, entry.run, entry.corner


# the document


def markdown_section(path, heading):
    text = Path(path).read_text()
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{path}: no section '## {heading}'")
    return match[1].strip()


def first_table(path, heading):
    lines = markdown_section(path, heading).splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith("|")), None)
    if start is None:
        raise DatasheetError(f"{path}: no table under '## {heading}'")
    end = next((k for k in range(start, len(lines)) if not lines[k].startswith("|")), len(lines))
    return "\n".join(lines[start:end])


def block_diagram(path):
    match = re.search(r"^```\n(.*?)^```", Path(path).read_text(), re.M | re.S)
    if not match:
        raise DatasheetError(f"{path}: no block diagram")
    return match[1].rstrip("\n")


def logic_ports(path):
    ports = {}
    for line in markdown_section(path, "Ports").splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0].startswith("`"):
            for name in re.findall(r"`(\w+)`", cells[0]):
                ports[name] = (cells[1], cells[3])
    if not ports:
        raise DatasheetError(f"{path}: no port table")
    return ports


def core_ports(path, logic):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt mapid_core ((?:.*\n)(?:\+.*\n)*)", text, re.M)
    if not match:
        raise DatasheetError(f"{path}: no .subckt mapid_core")
    pins = match[1].replace("\n+", " ").split()
    groups = {}
    for pin in pins:
        bus = re.fullmatch(r"([a-z_]+?)(\d+)", pin)
        base = bus[1] if bus and bus[1] in logic else pin
        groups.setdefault(base, []).append(pin)
    table = []
    for base, members in groups.items():
        if base in CORE_PINS:
            direction, function = CORE_PINS[base]
        elif base in logic:
            direction = {"in": "out", "out": "in"}[logic[base][0]]
            function = logic[base][1]
        else:
            raise DatasheetError(f"{path}: pin {base} of mapid_core is neither a port of mapid_ctrl nor described here")
        name = f"{base}[{len(members) - 1}:0]" if len(members) > 1 else base
        if table and table[-1][1:3] == [direction, len(members)] and table[-1][4] == function:
            table[-1][0].append(name)
            table[-1][3] += f", {' '.join(members)}"
        else:
            table.append([[name], direction, len(members), " ".join(members), function])
    return table


def figure_text(row):
    unit = unit_text(row.unit)
    note = f"; {ROW_NOTES[row.name]}" if row.name in ROW_NOTES else ""
    return (row.about or row.name).replace("|", r"\|") + f" ({unit})" * bool(unit) + note


def recorded_only(result):
    """A row with no limit, measured at every corner it lists: neither met nor missed, and not missing."""
    return (result.met is None and result.status.startswith("measured") and "not run" not in result.status
            and "no value" not in result.status)


def results_table(results, order):
    lines = ["| row | figure | limit | " + " | ".join(order) + " | worst | margin | source | run | status |",
             "|---" * (len(order) + 8) + "|"]
    for result in results:
        row = result.row
        cells = [result.cells.get(corner, "—") for corner in order]
        lines.append("| " + " | ".join([
            f"`{row.name}`", figure_text(row),
            limit_text(row), *cells, worst_text(result), margin_text(result), "; ".join(result.sources),
            runs_text(result), f"**{result.status}**" if result.met is False else result.status]) + " |")
    return "\n".join(lines)


README_BEGIN = "<!-- results: written by doc/make_datasheet.py from the run named below; do not edit -->"
README_END = "<!-- end of results -->"


def summary_table(results, run_label):
    """The README's table: each row's worst figure, limit, source and status, from the same run."""
    lines = [f"From the {run_label or 'run folders given'}; every corner's figure is in `doc/datasheet.md`.", "",
             "| row | worst figure | limit | source | status |", "|---|---|---|---|---|"]
    for result in results:
        row = result.row
        status = f"**{result.status}**" if result.met is False else result.status
        lines.append(f"| `{row.name}` | {worst_text(result)} | {limit_text(row)} | {'; '.join(result.sources)} | "
                     f"{status} |")
    notes = {}
    for result in results:
        if result.row.name in ROW_NOTES:
            notes.setdefault(ROW_NOTES[result.row.name], []).append(f"`{result.row.name}`")
    for note, names in notes.items():
        lines += ["", f"{' and '.join(names)}: {note}."]
    return "\n".join(lines)


def write_readme(path, results, run_label):
    """Replaces the README's results between its two markers; a README without both fails."""
    path = Path(path)
    text = path.read_text()
    begin, end = text.find(README_BEGIN), text.find(README_END)
    if begin < 0 or end < begin:
        raise DatasheetError(f"{path}: no results markers")
    body = summary_table(results, run_label)
    path.write_text(text[:begin + len(README_BEGIN)] + "\n" + body + "\n" + text[end:])


def render(configs, runs, results, goals, figures, run_label, output):
    mapid = configs["mapid"]
    temps = [corner["temp"] for corner in mapid.corners.values()]
    vdds = [corner["vdd"] for corner in mapid.corners.values()]
    rows = {row.name: row for config in configs.values() for row in config.rows}
    names = ", ".join(f"{run.id} `{run.label}`" for run in runs)
    corners = list(dict.fromkeys(corner for config in configs.values() for corner in config.corners))
    out = []
    say = out.append

    say("# MAPID datasheet")
    say("")
    say(f"Generated by `python3 doc/make_datasheet.py` (`make datasheet OUT=...`) from "
        f"{'the ' + run_label + ', ' if run_label else ''}run folders {names}; the runs are listed at the end. "
        "Do not edit: generate it again from a new run.")
    complete = sum(all(cell != "not run" for cell in result.cells.values()) for result in results)
    absent = sorted({result.row.bench for result in results if not result.worst})
    say("")
    say(f"These runs hold a figure at every corner for {complete} of the {len(results)} rows"
        + (", and no figure of the benches " + ", ".join(f"`{bench}`" for bench in absent) if absent else "")
        + ". A row without a figure reads \"not run\" and is never shown as met.")
    say("")
    say("## Design")
    say("")
    say(f"MAPID is an integer-N charge-pump PLL on SKY130 for the core clock of a many-core accelerator. It makes "
        f"{number(rows['range_low'].max)} to {number(rows['range_high'].min)} MHz from a "
        f"{number(constants.F_REF / 1e6)} MHz reference with N from {constants.NDIV_MIN} to {constants.NDIV_MAX}, "
        f"at {number(min(vdds))} to {number(max(vdds))} V and {number(min(temps))} to {number(max(temps))} °C. "
        "It is delivered as two parts: the analog core `mapid_core` (`pll/mapid_core.sp`, SPICE subcircuits over "
        "xschem leaf cells in `cells/`) and the logic `mapid_ctrl` (synthesisable SystemVerilog in `logic/`), which "
        "runs on the reference clock. Its distinctive part is a gated PD acquisition controller, which adds "
        "proportional and derivative current to the loop filter during acquisition and is switched out after lock, "
        "so the locked loop keeps its low-noise dynamics.")
    say("")
    say("```")
    say(block_diagram(ROOT / "README.md"))
    say("```")
    say("")
    say("### Loop")
    say("")
    say("The two-flop PFD with NAND reset drives a current-steering charge pump with a replica-biased amplifier "
        "into a series RC loop filter with a shunt capacitor. A V-I converter turns vctrl into the supply current of "
        "a current-starved three-stage ring oscillator, whose 3-bit capacitor bank selects one of "
        f"{constants.BANDS} overlapping bands. The ring drives the inverter-chain output buffer to CLKOUT and, "
        "through its own buffer, a TSPC 2/3 prescaler and a programmable counter (N = 2P + S), whose output FBCLK "
        "closes the loop. The beta-multiplier bias with start-up gives the pump a reference current that follows "
        "VDD/R of the loop filter's resistor material, and a ladder of preset voltages (VC_LO to VC_HI) that vcforce "
        "holds on vctrl while the logic counts. vcmon flags vctrl below VC_LO or above VC_HI. The ring with its bank "
        "is drawn in Magic; the other blocks are schematics. Block by block, the design is described in "
        "`doc/blocks.md`.")
    say("")
    say("### Calibration and lock")
    say("")
    say(f"Setting CTRL.enable starts the sequencer. It waits {constants.BIAS_WAIT_CYCLES} reference cycles for the "
        "bias and the V-I, then searches the band: with vctrl held at VC_MID it counts FBCLK cycles in a window of "
        f"{constants.BAND_WINDOW} reference cycles, whose count is exactly the window on target, and chooses a band "
        "by binary search. The trim then counts the chosen band at two presets in windows of "
        f"{constants.TRIM_WINDOW} cycles and sets the pump code so that I_CP·K_VCO/N, and with it the bandwidth, "
        "stays the same over bands, N and corners. The loop then closes: vctrl is released, the pump is enabled "
        f"and boost is forced on for {constants.BOOST_HOLD_CYCLES} cycles. Lock is asserted after "
        f"{constants.LOCK_GOOD_WINDOWS} consecutive {constants.LOCK_WINDOW}-cycle windows within "
        f"{constants.LOCK_COUNT_TOLERANCE} count of target, with comp_hi low for {constants.LOCK_COMP_LOW_CYCLES} "
        "cycles and vctrl inside its window. An NDIV write within the band relocks without a search. The sequence "
        "is in `kit/startup.md`, the modes in `kit/modes.md`, relock in `kit/relock.md` and the logic in "
        "`doc/logic.md`.")
    say("")
    say("### Acquisition controller")
    say("")
    say("A first-order OTA filter takes UP minus DN. Proportional and derivative transconductors (gains KP and KD) "
        "sum into a V/I converter whose bounded current is steered into vctrl while boost_en is high and into its "
        "own dump otherwise. While boost is on, a switch in the loop filter also shunts part of its resistor, so the "
        "acquiring loop runs with higher damping and natural frequency. A window comparator, a clocked latch strobed "
        "after the PFD pulses and retimed on the inverted reference, raises comp_hi while the filtered phase error "
        "lies outside the window (WIN). The boost FSM turns boost on at each acquisition event and when comp_hi "
        f"rises, and off only after {constants.BOOST_RELEASE_CYCLES} consecutive reference cycles inside the window.")
    say("")
    say("CTRL chooses one of three modes when the sequencer is enabled (`kit/modes.md`):")
    say("")
    say(first_table(ROOT / "doc/logic.md", "Boost"))
    say("")
    say("## Ports")
    say("")
    say("### Analog core")
    say("")
    say("Multi-bit codes are separate pins, most significant bit first. Every digital pin swings the full supply. "
        "Directions are those of the core; each code pin is driven by the port of `mapid_ctrl` of the same name.")
    say("")
    say("| port | direction | width | pins | function |")
    say("|---|---|---|---|---|")
    logic = logic_ports(ROOT / "doc/logic.md")
    for names, direction, width, pins, function in core_ports(ROOT / "pll/mapid_core.sp", logic):
        say(f"| {', '.join(f'`{name}`' for name in names)} | {direction} | {width} | {pins} | {function} |")
    say("")
    say("### Logic")
    say("")
    say(markdown_section(ROOT / "doc/logic.md", "Ports"))
    say("")
    say("## Registers")
    say("")
    say(markdown_section(ROOT / "doc/logic.md", "Registers"))
    say("")
    say("## Results")
    say("")
    say("Every figure below is read from the run folders named in the run column (listed under Runs). The source "
        "column says whether it comes from the model, the schematic or an extracted layout: schematics are simulated "
        "with junction areas and estimated wire loads, extracted cells with their extracted capacitance, and the "
        "model takes its parameters from block simulations at the same corner. The worst figure is the one with the "
        "least margin to its limit, and a negative margin means that the row is missed. A corner marked — is not "
        "judged for that row (the specification states it at fewer corners), and \"not run\" means that no run "
        "given here holds the figure. Jitter is an estimate from .noise and simulated sensitivities, never from a "
        "noiseless transient.")
    for origin, title in (("specification", "Rows of the specification"), ("project", "Rows of the project")):
        chosen = [result for result in results if result.row.origin == origin]
        met = sum(result.met is True for result in chosen)
        missed = sum(result.met is False for result in chosen)
        say("")
        say(f"### {title}")
        say("")
        recorded = sum(recorded_only(result) for result in chosen)
        say(f"Of {len(chosen)} rows, {met} are met at every corner, {missed} are missed, {recorded} are recorded "
            f"without a limit and {len(chosen) - met - missed - recorded} are not run at every corner in these runs.")
        say("")
        say(results_table(chosen, corners))
    say("")
    say("### Goal")
    say("")
    say("| goal | formula | bound | figure | status | run |")
    say("|---|---|---|---|---|---|")
    for name, formula, bound, value, status, run in goals:
        say(f"| `{name}` | `{formula}` | {bound} | {value} | {status} | {run} |")
    say("")
    say("### Rows not met")
    say("")
    missed = [result for result in results if result.met is False and not result.row.stretch]
    listed = [result for result in results if result.met is None and result.reason and not result.row.stretch]
    partial = [result for result in results if result.met is None and not result.reason and not result.row.stretch]
    if missed:
        say("Missed in these runs, each with the reason that `signoff/pending` records for it:")
        say("")
        for result in missed:
            say(f"- `{result.row.name}`, {result.status}: {result.reason or 'no reason is recorded for it'}")
    else:
        say("No row is missed in these runs.")
    if listed:
        say("")
        say("Not met according to `signoff/pending`, and not missed at the corners run here:")
        say("")
        for result in listed:
            say(f"- `{result.row.name}`, {result.status}: {result.reason}")
    if partial:
        say("")
        say("Not run at every corner in these runs, so not shown as met: "
            + ", ".join(f"`{result.row.name}`" for result in partial) + ".")
    say("")
    say("The project's other open items, parts not built yet among them, are listed in `signoff/pending`.")
    layout = layout_lines(runs)
    if layout:
        say("")
        say("### Drawn ring")
        say("")
        say("\n".join(layout))
    say("")
    say("## Figures")
    for line in figure_lines(figures, output):
        say(line)
    say("")
    say("## Runs")
    say("")
    say("| run | folder | written | made by | benches, corners |")
    say("|---|---|---|---|---|")
    for run in runs:
        made = f"`signoff run`, {run.report['verdict']}" if run.report else "`signoff sim`, not a sign-off"
        benches = {}
        for name, corner, sample, *_ in run.values:
            bench = next(row.bench for config in configs.values() for row in config.rows if row.name == name)
            benches.setdefault(bench, set()).add(corner)
        held = "; ".join(f"{bench} {', '.join(corner for corner in corners if corner in found)}"
                         for bench, found in sorted(benches.items()))
        say(f"| {run.id} | `{run.label}` | {run.written:%Y-%m-%d %H:%M} UTC | {made} | {held or 'no figure'} |")
    say("")
    return "\n".join(out)


def layout_lines(runs):
    for run in runs:
        figures = (run.report or {}).get("figures", {})
        checks = (run.report or {}).get("checks", {})
        if "vco_ring.area_um2" in figures:
            lines = ["| check | result |", "|---|---|",
                     f"| area | {number(figures['vco_ring.area_um2'])} µm² |"]
            if "vco_ring.wiring_fF" in figures:
                lines.append(f"| extracted wiring capacitance | {number(figures['vco_ring.wiring_fF'])} fF |")
            for name in ("drc", "lvs"):
                for item in checks.get(name, {}).get("items", []):
                    lines.append(f"| {name.upper()}, {item.get('name')} | {item.get('status')}: {item.get('text')} |")
            return [f"From the report of {run.id}, the ring's own sign-off.", ""] + lines
    return []


def figure_lines(figures, output):
    lines = []
    tuning = figures.get("tuning")
    if tuning:
        path, runs, corners = tuning
        lines += ["", f"![tuning curves]({path.name})", "",
                  f"*Tuning curves of every band over the control window at {', '.join(corners)}: the tuning table "
                  f"that the vco bench prints in its run log, run {', '.join(run.id for run in runs)}; the shaded "
                  "band is the output range of the specification.*"]
    else:
        lines += ["", "Tuning curves: no vco bench run log in these runs."]
    lock = figures.get("lock")
    if lock:
        path, run = lock
        lines += ["", f"![lock transient]({path.name})", "",
                  f"*Lock transient of the transistor loop at tt: vctrl, the output frequency of each reference cycle "
                  f"and boost_en, from the lock run of the loop bench in {run.id}, plotted by `benches/plot_lock.py`.*"]
    else:
        lines += ["", "Lock transient: no lock run of the loop bench at tt with its waveform in these runs."]
    noise = figures.get("noise")
    if noise:
        path, run, corner = noise
        lines += ["", f"![phase noise by source]({path.name})", "",
                  f"*Phase noise by source at {corner}, the worst corner for jitter, as the noise bench of {run.id} "
                  "plots it: each source at the output and their total, and the oscillator alone before the loop. "
                  "These are estimates from .noise and simulated sensitivities.*"]
    else:
        lines += ["", "Phase noise by source: no noise bench run in these runs."]
    layout = ROOT / "doc" / "vco_ring_layout.png"
    if layout.is_file():
        lines += ["", f"![layout of the ring]({os.path.relpath(layout, output.parent)})", "",
                  "*The drawn ring with its capacitor bank, from its GDS by `make layout-png`.*"]
    return lines


def generate(folders, output, run_label="", configs=None, pending=None):
    configs = configs or load_configs()
    pending = read_pending(ROOT / "signoff" / "pending") if pending is None else pending
    runs = find_runs(folders, configs)
    for run in runs:
        read_run(run, configs)
    found = entries_of(runs, configs)
    results = [result_of(row, found.get(row.name), runs, pending) for config in configs.values() for row in config.rows]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    for old in output.parent.glob(f"{output.stem}_*.png"):
        old.unlink()
    label = slug_of(run_label) if run_label else ""
    figures = {}
    if tuning := tuning_figure(runs, configs, output, label):
        figures["tuning"] = tuning
    if lock := lock_figure(runs, configs, output, label):
        figures["lock"] = lock
    if noise := noise_figure({result.row.name: result for result in results}, output, label):
        figures["noise"] = noise
    text = render(configs, runs, results, goal_results(configs, runs), figures, run_label, output)
    output.write_text(text)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet from a sign-off run")
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--run", default="", help="what the run was, for instance 'CI run of commit abc1234'")
    parser.add_argument("--readme", help="also write the summary table into this README between its markers")
    args = parser.parse_args(argv)
    try:
        results = generate(args.folders, args.output, args.run)
        if args.readme:
            write_readme(args.readme, results, args.run)
    except (DatasheetError, plot_tuning.TuningError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    met = sum(result.met is True for result in results)
    print(f"{args.output}: {len(results)} rows, {met} met at every corner, "
          f"{sum(result.met is False for result in results)} missed, "
          f"{sum(recorded_only(result) for result in results)} recorded without a limit, "
          f"{sum(result.met is None and not recorded_only(result) for result in results)} not run at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
