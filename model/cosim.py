"""Co-simulation of mapid_ctrl in Icarus (cocotb) closed around a Python plant, one call a reference cycle.

A plant has reference_cycle(logic) -> {"fb_edges": [...], "comp_hi": bool, "vc_low": bool, "vc_high": bool};
further numeric entries of its answer (vctrl, f_mhz, ...) are kept in the trace.

A script is a list of steps:
    ("write", addr, data[, label])  bus write, one cycle; data may be a Python expression over the trace fields
                                 and the plant (plant), evaluated when the write starts; the value goes to
                                 written[label]
    ("read", addr, label)        bus read, one cycle; the value goes to reads[label]
    ("wait", cycles)
    ("until", condition, cycles) until the condition (a Python expression over the trace fields) holds
    ("reset", cycles)            rst_n low
    ("ref_stop", cycles[, addr, label])  REF stopped low for that many periods, FBCLK at its last period,
                                 with a bus read in the last of them
    ("mark", label)              the cycle is kept in marks[label]
"""

import heapq
import json
import os
import pickle
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import constants  # noqa: E402

SOURCES = ["mapid_pkg.sv", "sync.sv", "reset_sync.sv", "count.sv", "refmon.sv", "bandsearch.sv", "trim.sv",
           "lockdet.sv", "regs.sv", "seq.sv", "boost_fsm.sv", "mapid_ctrl.sv"]
TOP = "mapid_ctrl"
OUTPUTS = ["band", "icp", "kp", "kd", "win", "p", "s", "vcsel", "cp_en", "hold", "boost_en", "en", "lock"]
PLANT_FIELDS = ["n_edges", "comp_hi", "vc_low", "vc_high"]
INTERNAL = ["status", "count_done", "count_value"]

ADDR = {"ctrl": 0, "ndiv": 1, "band": 2, "icp": 3, "kpkd": 4, "win": 5, "status": 6, "count": 7, "count_high": 8}
CTRL_ENABLE, CTRL_BOOST_OFF, CTRL_FORCED_BAND, CTRL_RELOCK, CTRL_CLEAR_ERROR = 1, 2, 4, 8, 128
STATUS_LOCK, STATUS_LOST, STATUS_NO_BAND, STATUS_REF_LOST, STATUS_BUSY = 1, 2, 4, 8, 16
STATE = {"off": 0, "bias": 1, "search": 2, "trim": 3, "close": 4, "track": 5, "no_band": 6, "ref_lost": 7}

PERIOD_PS = round(1e12 / constants.F_REF)
FB_HIGH_PS = 2000
SAMPLE_PS = 1
BUS_SETUP_PS = 3 * PERIOD_PS // 4


class CosimError(RuntimeError):
    pass


def build(folder):
    """Compiles mapid_ctrl into folder/sim_build; one folder a worker."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(folder).resolve() / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "logic" / name for name in SOURCES], hdl_toplevel=TOP, build_dir=build_dir,
                 timescale=("1ns", "1ps"), always=True, log_file=build_dir / "build.log")
    return build_dir


def run(plant, script, folder, build_dir=None, name="job"):
    """Runs the script with the plant closed around mapid_ctrl; returns trace, reads, written, marks and events."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if build_dir is None:
        build_dir = folder / "sim_build"
        compiled = build_dir / "sim.vvp"
        newest = max((ROOT / "logic" / source).stat().st_mtime for source in SOURCES)
        if not compiled.exists() or compiled.stat().st_mtime < newest:
            build(folder)
    job = folder / f"{name}.job.pkl"
    job.write_bytes(pickle.dumps({"plant": plant, "script": list(script)}))
    for stale in (folder / f"{name}.trace.npz", folder / f"{name}.result.json"):
        stale.unlink(missing_ok=True)

    path = os.pathsep.join([str(ROOT), str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")])
    runner = get_runner("icarus")
    runner.test(test_module="model.cosim", testcase="cosim_job", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                build_dir=build_dir,
                test_dir=folder, results_xml=str(folder / f"{name}.results.xml"),
                extra_env={"MAPID_COSIM_JOB": str(job), "PYTHONPATH": path}, log_file=folder / f"{name}.sim.log")
    result_file = folder / f"{name}.result.json"
    if not result_file.exists():
        raise CosimError(f"the co-simulation {name} left no result: see {folder / (name + '.sim.log')}")
    result = json.loads(result_file.read_text())
    if result.get("error"):
        raise CosimError(f"the co-simulation {name} failed: {result['error']}")
    with np.load(folder / f"{name}.trace.npz") as data:
        result["trace"] = {key: data[key] for key in data.files}
    return result


def calibrate(plant, ndiv, folder, build_dir=None, max_cycles=None, name="calibrate"):
    """Reset, enable, NDIV write, then the sequencer until the loop closes or no band is found."""
    if max_cycles is None:
        max_cycles = constants.BIAS_WAIT_CYCLES + 40 * constants.BAND_WINDOW + 4 * constants.TRIM_WINDOW + 2000
    script = [
        ("reset", 4),
        ("write", ADDR["ndiv"], ndiv),
        ("write", ADDR["ctrl"], CTRL_ENABLE),
        ("until", f"cp_en == 1 or state == {STATE['no_band']}", max_cycles),
        ("mark", "closed"),
        ("read", ADDR["status"], "status"),
        ("read", ADDR["ctrl"], "ctrl"),
    ]
    result = run(plant, script, folder, build_dir=build_dir, name=name)
    return summary(result)


def calibrate_many(plant, ndivs, folder, build_dir=None, name="calibrate_many"):
    """calibrate for several N in one simulation: one bias wait, then a relock for each N; one dict an N."""
    script = [("reset", 4), ("write", ADDR["ctrl"], CTRL_ENABLE)]
    for ndiv in ndivs:
        script += [("mark", f"begin {ndiv}"), ("write", ADDR["ndiv"], ndiv),
                   ("write", ADDR["ctrl"], CTRL_ENABLE | CTRL_RELOCK), ("wait", 2),
                   ("until", f"(cp_en == 1 and vcsel == 0) or state == {STATE['no_band']}",
                    constants.BIAS_WAIT_CYCLES + 40 * constants.BAND_WINDOW + 4 * constants.TRIM_WINDOW + 2000),
                   ("mark", f"closed {ndiv}"), ("wait", 1)]
    result = run(plant, script, folder, build_dir=build_dir, name=name)
    trace = result["trace"]
    found = {}
    for ndiv in ndivs:
        first = int(np.searchsorted(trace["cycle"], result["marks"][f"begin {ndiv}"]))
        last = int(np.searchsorted(trace["cycle"], result["marks"][f"closed {ndiv}"])) + 1
        part = {key: values[first:last] for key, values in trace.items()}
        found[ndiv] = summary({"trace": part, "marks": {"closed": result["marks"][f"closed {ndiv}"]},
                               "reads": {}, "events": result["events"]})
    return found


def summary(result):
    trace = result["trace"]
    last = -1
    closed = result["marks"].get("closed")
    return {
        "band": int(trace["band"][last]),
        "icp": int(trace["icp"][last]),
        "no_band": bool(trace["state"][last] == STATE["no_band"]),
        "closed": bool(trace["cp_en"][last] == 1),
        "closed_cycle": closed if trace["cp_en"][last] == 1 else None,
        "counts": counts_read(trace),
        "reads": result["reads"],
        "events": result["events"],
    }


def counts_read(trace):
    """Each count the logic read: (cycle, client, band, vcsel, value); clients 0 lock, 1 band search, 2 trim."""
    done = trace["count_done"]
    found = []
    for cycle in np.flatnonzero(done):
        for client in range(3):
            if int(done[cycle]) >> client & 1:
                found.append((int(trace["cycle"][cycle]), client, int(trace["band"][cycle]),
                              int(trace["vcsel"][cycle]), int(trace["count_value"][cycle])))
    return found


# simulator side

try:
    import cocotb
    from cocotb.triggers import Timer
except ImportError:
    cocotb = None


def _value(handle):
    try:
        return int(handle.value)
    except ValueError:
        return -1


class _Harness:
    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.now = 0
        self.cycle = 0
        self.pending_falls = []
        self.last_edges = []
        self.drive = {"comp_hi": 0, "vc_low": 0, "vc_high": 0}
        self.bus = None
        self.clear_bus = False
        self.rows = []
        self.extra = {}
        self.reads = {}
        self.written = {}
        self.marks = {}
        self.events = []
        self.record = {}

    async def advance_to(self, when):
        if when > self.now:
            await Timer(when - self.now, unit="ps")
            self.now = when

    async def fb_events(self, until, rises):
        """FBCLK edges up to until: falls carried over and new rises, each high for FB_HIGH_PS."""
        queue = [(t, 0) for t in self.pending_falls] + [(t, 1) for t in rises]
        heapq.heapify(queue)
        self.pending_falls = []
        while queue:
            when, level = heapq.heappop(queue)
            if when >= until:
                self.pending_falls.append(when)
                continue
            await self.advance_to(when)
            self.dut.fbclk.value = level
            if level == 1:
                self.last_edges = (self.last_edges + [when])[-2:]
                heapq.heappush(queue, (when + FB_HIGH_PS, 0))

    def sample(self, running):
        record = {"cycle": self.cycle, "time_ns": self.now / 1000.0, "ref_running": int(running),
                  "rst_n": _value(self.dut.rst_n)}
        for name in OUTPUTS + INTERNAL:
            record[name] = _value(getattr(self.dut, name))
        record["state"] = record["status"] >> 5 if record["status"] >= 0 else -1
        return record

    def logic(self, record):
        return {name: record[name] for name in OUTPUTS if name != "lock"}

    async def reference_cycle(self, running=True):
        start = self.now
        half = start + PERIOD_PS // 2
        end = start + PERIOD_PS
        if running:
            self.dut.ref_clk.value = 1
        await self.advance_to(start + SAMPLE_PS)
        if self.clear_bus:
            self.dut.sel.value = 0
            self.dut.we.value = 0
            self.clear_bus = False
        record = self.sample(running)

        if running:
            answer = self.plant.reference_cycle(self.logic(record))
            edges = answer.get("fb_edges", [])
            if any(not 0 <= t < 1.0 / constants.F_REF for t in edges):
                raise CosimError(f"cycle {self.cycle}: the plant returned an FBCLK edge outside the cycle")
            rises = sorted(start + min(max(SAMPLE_PS, round(t * 1e12)), PERIOD_PS - 1) for t in edges)
            for key in ("comp_hi", "vc_low", "vc_high"):
                self.drive[key] = int(bool(answer.get(key, False)))
            for key, value in answer.items():
                if key not in ("fb_edges", "comp_hi", "vc_low", "vc_high") and np.isscalar(value):
                    self.extra.setdefault(key, {})[self.cycle] = float(value)
        else:
            # the reference is away: FBCLK keeps its last period
            rises = []
            if len(self.last_edges) == 2:
                period = self.last_edges[1] - self.last_edges[0]
                edge = self.last_edges[1] + period
                while edge < end:
                    if edge >= self.now:
                        rises.append(edge)
                    edge += period
        record["n_edges"] = len(rises)

        await self.fb_events(half, [t for t in rises if t < half])
        await self.advance_to(half)
        if running:
            self.dut.ref_clk.value = 0
            for key, value in self.drive.items():
                getattr(self.dut, key).value = value
        record.update({key: self.drive[key] for key in ("comp_hi", "vc_low", "vc_high")})

        await self.fb_events(start + BUS_SETUP_PS, [t for t in rises if half <= t < start + BUS_SETUP_PS])
        await self.advance_to(start + BUS_SETUP_PS)
        bus = self.bus
        self.bus = None
        if bus is not None:
            self.dut.sel.value = 1
            self.dut.we.value = int(bus[0] == "write")
            self.events.append(f"cycle {self.cycle}: {bus[0]} {bus[1]} {bus[2]}")
            self.dut.addr.value = bus[1]
            self.dut.wdata.value = bus[2] if bus[0] == "write" else 0
        await self.fb_events(end - 500, [t for t in rises if start + BUS_SETUP_PS <= t < end - 500])
        await self.advance_to(end - 500)
        if bus is not None and bus[0] == "read":
            self.reads[bus[3]] = _value(self.dut.rdata)
            self.dut.sel.value = 0
        await self.fb_events(end, [t for t in rises if end - 500 <= t])
        await self.advance_to(end)
        self.rows.append(record)
        self.record = record
        self.cycle += 1

        # a write is taken at the rising edge that starts the next cycle
        self.clear_bus = bus is not None

    async def run(self, script):
        for name in ("ref_clk", "fbclk", "comp_hi", "vc_low", "vc_high", "sel", "we", "addr", "wdata"):
            getattr(self.dut, name).value = 0
        self.dut.rst_n.value = 0
        for step in script:
            kind = step[0]
            if kind == "reset":
                self.dut.rst_n.value = 0
                for _ in range(step[1]):
                    await self.reference_cycle()
                self.dut.rst_n.value = 1
            elif kind == "write":
                data = step[2]
                if isinstance(data, str):
                    data = eval(data, {}, dict(self.record, plant=self.plant))
                if isinstance(data, bool) or not isinstance(data, (int, np.integer)) or data < 0:
                    raise CosimError(f"cycle {self.cycle}: the write of {step[2]!r} to {step[1]} gave {data!r}, "
                                     "not a register value")
                if len(step) == 4:
                    self.written[step[3]] = int(data)
                self.bus = ("write", step[1], int(data))
                await self.reference_cycle()
            elif kind == "read":
                self.bus = ("read", step[1], 0, step[2])
                await self.reference_cycle()
            elif kind == "wait":
                for _ in range(step[1]):
                    await self.reference_cycle()
            elif kind == "until":
                condition = compile(step[1], "<until>", "eval")
                for _ in range(step[2]):
                    await self.reference_cycle()
                    if eval(condition, {}, dict(self.record)):
                        break
                else:
                    self.events.append(f"cycle {self.cycle}: timeout waiting for {step[1]}")
            elif kind == "ref_stop":
                self.dut.ref_clk.value = 0
                for index in range(step[1]):
                    if len(step) == 4 and index == step[1] - 1:
                        self.bus = ("read", step[2], 0, step[3])
                    await self.reference_cycle(running=False)
            elif kind == "mark":
                self.marks[step[1]] = self.cycle
            else:
                raise CosimError(f"unknown script step {step!r}")
        await self.reference_cycle()

    def save(self, folder, name, error=None):
        columns = {}
        if self.rows:
            for key in self.rows[0]:
                columns[key] = np.array([row.get(key, -1) for row in self.rows])
            cycles = columns["cycle"]
            for key, values in self.extra.items():
                columns[key] = np.array([values.get(int(c), np.nan) for c in cycles])
        np.savez_compressed(folder / f"{name}.trace.npz", **columns)
        (folder / f"{name}.result.json").write_text(json.dumps(
            {"reads": self.reads, "written": self.written, "marks": self.marks, "events": self.events,
             "error": error}))


if cocotb is not None:
    @cocotb.test()
    async def cosim_job(dut):
        job = Path(os.environ["MAPID_COSIM_JOB"])
        name = job.name.removesuffix(".job.pkl")
        work = pickle.loads(job.read_bytes())
        harness = _Harness(dut, work["plant"])
        try:
            await harness.run(work["script"])
        except Exception as failure:
            harness.save(job.parent, name, error=f"{type(failure).__name__}: {failure}")
            raise
        harness.save(job.parent, name)
