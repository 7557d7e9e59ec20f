"""Bench loop: the whole transistor PLL at one corner, and the sampled model against it.

Measures the blocks, takes the band and pump code from the logic run around the corner's band table, then
runs the transistor loop as one-thread ngspice runs side by side: the lock from those presets with a phase
error, and the loop started in lock at N = 22, which settles, is measured, and then takes a reference phase
step; a third run continues the started-in-lock state with a one-step N change. Each run is driven through
ngspice's pipe, so it halts every few cycles to report its progress and ends as soon as its purpose is met.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402
from model import constants, cosim, settling  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.parameters import measure as measure_blocks  # noqa: E402

TEMPLATE = ROOT / "benches" / "loop_core.sp"
FSM_VVP = ROOT / "build" / "logic" / "boost_fsm.vvp"

F_REF = constants.F_REF
T_REF = 1 / F_REF
NDIV = 22
NDIV_STEP = 21
F_TARGET = NDIV * F_REF
LOCK_TOL_HZ = 500e3
STEPS_PER_CYCLE = 50
# time points every GRID_STEP over GRID_WINDOW about each reference edge (a PWL source's corners): at TMAX alone
# the feedback edge falls anywhere between two time points, and the pump's charge a cycle followed its place on
# that grid, not the phase error: a sawtooth of -0.30 to +0.23 fC about the straight line with a period of one
# time step, falling over 8 of every 19 ps of error (PFD and pump at ff_cold, code 3, vctrl held, the loop's
# 18.2 ps step). Corners every 8 ps over -64 to +440 ps keep it within 0.016 fC of the line of a run at a 3 ps
# step, for about 22 % more points a cycle (5 ps over -100 to +500 ps: 0.003 fC, 44 % more points, about 20 %
# more time); a window of -60 to +95 ps alone leaves 0.33 fC, since the pulses' ends at the reset count as much as
# their starts. The window holds the feedback edge, both pulses and the reset within about 30 ps of lock. Only
# the runs read in lock and through the steps take them (their reference is listed): by estimate, 0.3 fC a cycle
# on the filter moves the output about 7 kHz a cycle at ff_cold, under a seventieth of the lock run's 500 kHz
# band, and the lock-point runs have the pump off. The finer window once a cycle brings a numerical spur
# (pending spur_reading)
GRID_STEP = 8e-12
GRID_WINDOW = (-64e-12, 440e-12)

# run lengths in reference cycles; the oscillator is counted on CLKOUT over a fixed span after it starts
COUNT_SETTLE = 30e-9
COUNT_EDGES_MIN = 10
CLOSE_AT = 3.35
# lock from presets: the run ends once the lock is seen to hold (measure.lock_held: LOCK_HOLD cycles inside
# 500 kHz, boost released for as long, and the error past its peak by LOCK_TURN cycles), or when the lock
# row's 5 us have passed without it
LOCK_HOLD = 10
LOCK_TURN = 3
LOCK_LIMIT = 5e-6
LOCK_FIRST = 30
# started in lock: a frequency error of 1 MHz at the close moves the phase by about 150 ps, so the lock
# point is found to 20 kHz; static phase error and spur are read after INLOCK_SETTLE cycles, and the
# phase may move at most PHASE_DRIFT_MAX across the measuring window. The phase reaches its static offset
# about 18 cycles after the close (tt) and then creeps by 2 to 4 ps as the bias and the residual lock-point
# error settle, which a shorter settling would put into the window (4.23 ps at ff_cold with 30 cycles)
# The band table's estimate lies within a few mV of the loop deck's lock point (6.4 mV at tt, 0.6 mV at
# ff_cold), so a secant over 10 mV about it should miss the lock point by a few kHz (its curvature, estimated);
# the next run checks it: 1.9 to 10.3 kHz off at the four corners in the clean-clone CI run of 945736f
POINT_CYCLES = 4
LOCK_POINT_SPAN = 0.01
LOCK_POINT_TOL_HZ = 20e3
LOCK_POINT_ROUNDS = 3
INLOCK_SETTLE = 30
INLOCK_MEASURED = 20
PHASE_DRIFT_MAX = 5e-12
# the steps: the phase step follows the measuring window in the same run; the N step continues the same
# state from the start of the window in a run of its own, so the two steps run side by side. Each lasts
# the model's settling over (1 - AGREEMENT): a transistor settling up to that long still meets the 20 %
# agreement bound, and STEP_TAIL cycles more show the band held after it
AGREEMENT = 0.2
STEP_TAIL = 2
# a step that has not settled STEP_TAIL cycles before its planned end goes on, PROGRESS_CYCLES at a time, up
# to STEP_EXTEND times the model's settling: a transistor settling that long is 50 % off the model, well past
# the bound, and its figure is still printed; a step unsettled even then gives no settling figure
STEP_EXTEND = 2.0
FORK_LEAD = 0.25
UNMODELLED_STEP_CYCLES = 60
MODEL_SETTLE = 200
MODEL_STEP_CYCLES = 150
REF_DELAY = 1e-9
EDGE = 100e-12
# a long run halts this often to print its progress
PROGRESS_CYCLES = 10
# the vectors that the measures read; ngspice would otherwise keep every node
SAVED = "v(ref) v(fbclk) v(clkout) v(vctrl) v(boost_en) v(comp_hi) i(vcore)"


# as signoff runs its own decks: the kit symbols' junction expressions need ngbehavior=hsa
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# the kit's res_xhigh_po body expression overflows in the first Newton steps of the operating point
# with the d_cosim FSM present; ngspice reports it and goes on to converge, so it alone voids no run
OVERFLOW_NOTE = re.compile(r"^\s*Error: [-+0-9.e]+, 2 out of range for \^")
FSM_FAILURE = "Unable to open input file"


class BenchError(Exception):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def pwl(points, origin=0.0):
    """A PWL source of (time, value) points; a run that starts at origin sees the value there at 0 s."""
    if origin > 0:
        times, values = zip(*points)
        points = [(0.0, float(np.interp(origin, times, values)))] + \
            [(t - origin, v) for t, v in points if t > origin]
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def level_source(steps, vdd, origin=0.0):
    """A code pin: (time, bit) steps, each move taking 100 ps."""
    points = [(0.0, vdd * steps[0][1])]
    for time, bit in steps[1:]:
        points += [(time, points[-1][1]), (time + EDGE, vdd * bit)]
    return pwl(points, origin)


def grid_source(edges, origin=0.0):
    """A source whose corners put time points every GRID_STEP over GRID_WINDOW about each reference edge."""
    offsets = np.arange(GRID_WINDOW[0], GRID_WINDOW[1] + GRID_STEP / 2, GRID_STEP)
    points = [(0.0, 0.0)] + [(edge + offset, 1e-3 * (k % 2)) for edge in edges for k, offset in enumerate(offsets)
                             if edge + offset > 0]
    return "vgrid gridsrc 0 " + pwl(points, origin) + "\nrgrid gridsrc 0 1meg"


def pulse_source(starts, vdd, origin=0.0):
    """One reference period high from each start; 0 V when there is none."""
    points = [(0.0, 0.0)]
    for start in sorted(starts):
        if start <= points[-1][0]:
            raise BenchError("boost force pulses overlap")
        points += [(start, 0.0), (start + EDGE, vdd), (start + T_REF, vdd), (start + T_REF + EDGE, 0.0)]
    return pwl(points, origin)


def reference_source(edges, vdd, origin=0.0):
    """The reference as a PWL source rising at each of edges, high for half a period."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0.0)]
    return "vref refsrc 0 " + pwl(points, origin)


# nodes that the bench's own sources drive: their sources set them in a continued run too
SOURCE_NODE = re.compile(r"^(\w+src|x\w+\.src|vddcore|vdrive)$")
STATE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
STATE_TIME = re.compile(r"^\*\s*Recorded at simulation time:\s*(\S+)", re.IGNORECASE)
STATE_NEEDED = ("vctrl", "fbclk", "clkout", "xcore.ring1", "xcore.ring2", "xcore.ring3")


def read_state(path, at):
    """Node voltages of a run's last time point, written by ngspice's wrnodev, as .ic lines for a continued run.

    The file must be recorded at time at (to 10 ppm, its six digits), hold a finite value for each node
    in STATE_NEEDED and nothing but comments and .ic lines; the bench's source nodes are left to their sources.
    """
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no state was written")
    values = {}
    recorded = None
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        stamp = STATE_TIME.match(line)
        if stamp:
            recorded = float(stamp.group(1))
            continue
        if line.startswith("*"):
            continue
        found = STATE_LINE.match(line)
        if not found:
            raise BenchError(f"{path}: not a node voltage: {line[:60]}")
        try:
            value = float(found.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{path}: {found.group(1)} is not finite")
        values[found.group(1).lower()] = value
    if recorded is None or abs(recorded - at) > 1e-5 * at:
        raise BenchError(f"{path}: recorded at {recorded} s, not at the fork {at:.6g} s")
    missing = [node for node in STATE_NEEDED if node not in values]
    if missing:
        raise BenchError(f"{path}: no voltage for {', '.join(missing)}")
    return "\n".join(f".ic v({node})={value:.10g}" for node, value in values.items()
                     if not SOURCE_NODE.match(node))


def stitched(before, after, origin):
    """One record of a run and its continuation from origin; the continuation's first point is the state."""
    if set(before) != set(after):
        raise BenchError("a run and its continuation save different vectors")
    if abs(before["time"][-1] - origin) > 1e-6 * origin or after["time"][0] != 0.0:
        raise BenchError(f"the continuation does not start where its run ends ({before['time'][-1]:.6g} s)")
    return {name: np.concatenate((before[name], after[name][1:] + (origin if name == "time" else 0.0)))
            for name in before}


def fsm_reset_state(raw, vdd, fork):
    """True when the boost FSM holds its reset state at fork: boost_en and comp_hi low over the last cycle."""
    last = raw["time"] >= fork - T_REF
    if not np.any(last):
        return False
    return bool(np.all(raw["v(boost_en)"][last] < vdd / 2) and np.all(raw["v(comp_hi)"][last] < vdd / 2))


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        if not FSM_VVP.exists():
            raise BenchError(f"{FSM_VVP} is missing: run make logic first")

    codes = {"kp": constants.KP_DEFAULT, "kd": constants.KD_DEFAULT, "win": constants.WIN_DEFAULT}

    def deck(self, name, band, icp, preset, cp_on, force, close, ref_delay, cycles, vctrl=None,
             phase_step=None, ndiv_step=None, boost=True, listed=False, origin=0.0, state=None):
        """One run folder; phase_step = (time, shift) moves every later reference edge, ndiv_step = (time, N)
        writes a new N at time: P and S move on the next falling reference edge, which also forces boost on.

        listed gives the reference as a list of edges. A continued run starts at origin of the same timeline
        from state (.ic lines) and runs to cycles; its FSM starts from reset.
        """
        p, s = divmod(NDIV, 2)
        values = {"vdd": self.vdd, "fref": F_REF, "ref_delay": ref_delay}
        for prefix, value, width in (("b", band, 3), ("i", icp, 4), ("kp", self.codes["kp"], 2),
                                     ("kd", self.codes["kd"], 2), ("w", self.codes["win"], 2)):
            for k, bit in enumerate(bits(value, width)):
                values[f"{prefix}{width - 1 - k}"] = bit
        # loop close: preset released, pump on, OTA filter released
        closing = {f"sel{2 - k}": [(0.0, bit), (close, 0)] for k, bit in enumerate(bits(constants.VCSEL[preset], 3))}
        closing["cpen"] = [(0.0, 1 if cp_on else 0), (close, 1)]
        closing["hold"] = [(0.0, 0 if cp_on else 1), (close, 0)]
        node = {"cpen": "cp_en", "hold": "hold", "sel2": "vcsel2", "sel1": "vcsel1", "sel0": "vcsel0"}
        pulses = [close] if force else []
        divider = {pin: [(0.0, level)] for pin, level in zip(("p3", "p2", "p1", "p0"), bits(p, 4))}
        divider["s"] = [(0.0, s)]
        if ndiv_step is not None:
            write, ndiv = ndiv_step
            fall = ref_delay + (np.floor((write - ref_delay) / T_REF) + 0.5) * T_REF
            fall = fall if fall >= write else fall + T_REF
            p_new, s_new = divmod(ndiv, 2)
            for pin, level in zip(("p3", "p2", "p1", "p0", "s"), bits(p_new, 4) + [s_new]):
                divider[pin].append((fall, level))
            pulses.append(fall)
        edges = ref_delay + T_REF * np.arange(int(np.ceil(cycles)) + 1)
        if phase_step is not None:
            edges = np.where(edges >= phase_step[0], edges + phase_step[1], edges)
        if origin > 0 and (state is None or not listed):
            raise BenchError("a continued run needs a state and a listed reference")
        ref = reference_source(edges, self.vdd, origin) if phase_step is not None or listed else (
            "vref refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p {0.5/fref-100p} {1/fref})")
        grid = grid_source(edges, origin) if listed else ""
        params = "\n".join(f".param {key}={float(value):.12g}" for key, value in values.items())
        # the ring starts from a set state, not from its balanced operating point, whose escape time follows
        # every small difference of the run (the reference's edges among them) and moves the feedback's phase
        ic = state if state is not None else (f".ic v(vctrl)={vctrl:.6f} " if vctrl is not None else ".ic ") + \
            f"v(xcore.ring1)=0 v(xcore.ring2)={0.6 * self.vdd:.4f} v(xcore.ring3)=0"
        code = "\n".join(f"v{pin} {pin}src 0 {level_source(steps, self.vdd, origin)}\nr{pin} {pin}src {pin} 1k"
                         for pin, steps in divider.items())
        sources = {pin: f"v{pin} {pin}src 0 {level_source(steps, self.vdd, origin)}" for pin, steps in closing.items()}
        resistors = {pin: f"r{pin} {pin}src {node[pin]} 1k" for pin in closing}
        levels = "\n".join([sources[pin] for pin in ("sel2", "sel1", "sel0")] +
                           [resistors[pin] for pin in ("sel2", "sel1", "sel0")] +
                           [sources["cpen"], resistors["cpen"], sources["hold"], resistors["hold"]])
        force_line = f"vforce forcesrc 0 {pulse_source(pulses, self.vdd, origin)}"
        tmax = 1 / (STEPS_PER_CYCLE * F_TARGET)
        stop = cycles * T_REF - origin
        text = TEMPLATE.read_text()
        for field, value in (("@ROOT@", str(ROOT)), ("@PARAMS@", params), ("@IC@", ic), ("@REF@", ref),
                             ("@GRID@", grid),
                             ("@DIVIDER_CODE@", code), ("@CLOSE@", levels), ("@FORCE@", force_line),
                             ("@BOOST_OFF@", "d_pulldown" if boost else "d_pullup"),
                             ("@FSM_VVP@", FSM_VVP.name)):
            text = text.replace(field, value)
        title, _, body = text.partition("\n")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}")
        (folder / "tran").write_text(f"tran {tmax / 2:.4g} {stop:.12g} 0 {tmax:.4g}\n")
        for stale in ("state.ic", "run.raw"):
            (folder / stale).unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        # ngspice lower-cases the d_cosim path, so the FSM is read from the run folder under a lower-case name
        shutil.copyfile(FSM_VVP, folder / FSM_VVP.name)
        return folder

    def run(self, folders):
        """Runs decks to their end side by side, one thread each; any failure fails the bench."""
        results = [None] * len(folders)
        failures = []

        def one(k, folder):
            try:
                with Simulation(folder) as simulation:
                    results[k] = simulation.advance(math.inf)
            except BenchError as error:
                failures.append(str(error))

        threads = [threading.Thread(target=one, args=(k, folder)) for k, folder in enumerate(folders)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if failures:
            raise BenchError("; ".join(failures))
        return results


class Simulation:
    """One ngspice run driven through its pipe (ngspice -p), a single process from start to end.

    advance() simulates up to a time and returns the record so far: the transient halts there (stop when),
    and resume takes it on, so the boost FSM in d_cosim keeps its state. A halt lands on the first time
    point past the requested time. Errors, an FSM that cannot load, a process that exits and a transient
    that ends early all fail the run.
    """

    POLL_S = 0.5

    def __init__(self, folder, label=None, origin=0.0):
        self.folder = Path(folder)
        self.label = label
        self.origin = origin
        self.tran = (self.folder / "tran").read_text().strip()
        self.length = float(self.tran.split()[2])
        self.started = time.monotonic()
        self.running = False
        self.marks = 0
        self.log = open(self.folder / "run.log", "w")
        self.read_to = 0
        self.text = ""
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, env=env, text=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def _new_output(self):
        with open(self.folder / "run.log", errors="replace") as log:
            log.seek(self.read_to)
            text = log.read()
            self.read_to = log.tell()
        self.text += text
        return text

    def command(self, *lines):
        """Sends lines and waits until ngspice has carried them out."""
        self.marks += 1
        mark = f"loop-bench-mark-{self.marks}"
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {mark}",)) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"ngspice in {self.folder} has exited") from None
        while True:
            self._new_output()
            if FSM_FAILURE in self.text:
                self.process.kill()
                raise BenchError(f"ngspice could not load the boost FSM in {self.folder}")
            if re.search(rf"^{mark}\s*$", self.text, re.MULTILINE):
                break
            if self.process.poll() is not None:
                raise BenchError(f"ngspice in {self.folder} exited with {self.process.returncode}")
            time.sleep(self.POLL_S)
        errors = [line for line in self.text.splitlines()
                  if line.lstrip().lower().startswith("error") and not OVERFLOW_NOTE.search(line)]
        if errors:
            raise BenchError(f"ngspice failed in {self.folder}: {errors[0].strip()}")

    def advance(self, until):
        """Simulates to until (seconds of this run's own time) or to the run's end; returns the record."""
        lines = ["delete all"]
        if until < self.length:
            lines.append(f"stop when time > {until:.12g}")
        lines += ["resume"] if self.running else ["set filetype=binary", f"save {SAVED}", self.tran]
        lines.append("write run.raw")
        self.running = True
        self.command(*lines)
        raw = measure.read_raw(self.folder / "run.raw")
        reached = raw["time"][-1]
        if reached < min(until, 0.999 * self.length):
            raise BenchError(f"{self.folder}: the run stopped at {reached:.4g} s of {min(until, self.length):.4g} s")
        if self.label:
            done = (self.origin + reached) / T_REF
            total = (self.origin + self.length) / T_REF
            print(f"{self.label}: cycle {done:.0f} of at most {total:.0f}, "
                  f"{(time.monotonic() - self.started) / 60:.1f} min", flush=True)
        return raw

    def save_state(self, raw):
        """The node voltages at the record's last point, as .ic lines for a continued run."""
        self.command("wrnodev state.ic")
        return read_state(self.folder / "state.ic", raw["time"][-1])


def fb_edges(raw, vdd):
    return measure.crossings(raw["time"], raw["v(fbclk)"], vdd / 2)


def output_frequency(raw, vdd, after):
    """Oscillator frequency from CLKOUT's rising edges after a settling time."""
    edges = measure.crossings(raw["time"], raw["v(clkout)"], vdd / 2)
    edges = edges[edges > after]
    if edges.size < COUNT_EDGES_MIN:
        raise BenchError(f"{edges.size} output edges in the counting span, {COUNT_EDGES_MIN} needed")
    period, _ = np.polyfit(np.arange(edges.size), edges, 1)
    return 1 / period


def lock_point(corner, band, icp, v_estimate):
    """vctrl at which the pump-off oscillator runs within LOCK_POINT_TOL_HZ of the target.

    Two runs side by side, LOCK_POINT_SPAN apart about the estimate, give the secant; further single runs
    step on its slope. Returns the voltage, the last run and its frequency error.
    """
    vdd = corner.vdd
    volts = [v_estimate + k * LOCK_POINT_SPAN / 2 for k in (-1, 1)]
    raws = corner.run([corner.deck(f"point{k}", band, icp, "off", False, False, 1.0, 0.0, POINT_CYCLES, vctrl=v)
                       for k, v in enumerate(volts)])
    freqs = [output_frequency(raw, vdd, COUNT_SETTLE) for raw in raws]
    local = (freqs[1] - freqs[0]) / (volts[1] - volts[0])
    if not local > 0:
        raise BenchError(f"the pump-off oscillator's frequency does not rise with vctrl about {v_estimate:.4f} V "
                         f"({freqs[0] / 1e6:.3f} and {freqs[1] / 1e6:.3f} MHz)")
    v = volts[0] + (F_TARGET - freqs[0]) / local
    for step in range(LOCK_POINT_ROUNDS):
        (raw,) = corner.run([corner.deck(f"point{2 + step}", band, icp, "off", False, False, 1.0, 0.0,
                                         POINT_CYCLES, vctrl=v)])
        error = output_frequency(raw, vdd, COUNT_SETTLE) - F_TARGET
        print(f"lock point {step}: vctrl {v:.5f} V, {error / 1e3:+.1f} kHz")
        if abs(error) <= LOCK_POINT_TOL_HZ:
            return v, raw, error
        v -= error / local
    raise BenchError(f"the pump-off oscillator is still {error / 1e3:+.1f} kHz off the target "
                     f"after {LOCK_POINT_ROUNDS} steps")


def calibration(params, folder):
    """The logic's band and pump code for N = 22, run around the corner's measured band table."""
    result = cosim.calibrate(Loop(params), NDIV, folder)
    if result["no_band"] or not result["closed"]:
        raise BenchError(f"the logic closed no loop at N = {NDIV}: {result['events'][-3:]}")
    for _, client, band, vcsel, value in result["counts"]:
        print(f"count: {('lock', 'band search', 'trim')[client]}, band {band}, vcsel {vcsel}: {value}")
    return {"band": result["band"], "icp": result["icp"], "kp": constants.KP_DEFAULT,
            "kd": constants.KD_DEFAULT, "win": constants.WIN_DEFAULT}


def model_frequency_step(params, folder):
    """The model's one-step N change from lock with boost on (the model bench's run at N = 22)."""
    result = cosim.run(Loop(params), model_bench.script(NDIV, NDIV_STEP), folder, name="frequency_step")
    if any("timeout" in event for event in result["events"]):
        raise BenchError(f"the model's frequency step run timed out: {result['events'][-3:]}")
    trace = result["trace"]
    mark = result["marks"]["step_on"]
    ratio = 2 * trace["p"] + trace["s"]
    changed = np.flatnonzero((trace["cycle"] >= mark) & (ratio == NDIV_STEP))
    if changed.size == 0:
        raise BenchError("the logic never moved P and S in the model's frequency step")
    # P and S move on the falling reference edge before the cycle that first shows them
    event = (int(trace["cycle"][changed[0]]) - 0.5) * T_REF
    edges, ratios = model_bench.feedback_edges(trace, mark - 4, mark + model_bench.STEP_CYCLES)
    return step_figures(edges, ratios, event)


def step_figures(edges, ratios, event):
    """Settling to 500 kHz and overshoot (% of the step) of a record of feedback edges around an N step."""
    times, freqs = settling.feedback_frequency(edges, ratios)
    try:
        settle = settling.frequency_settling(edges, ratios, NDIV_STEP * F_REF, event)
    except settling.SettlingError as error:
        settle, unsettled = None, str(error)
    after = times > event
    overshoot = settling.overshoot_pct(freqs[after], NDIV * F_REF, NDIV_STEP * F_REF)
    return {"settle": settle, "overshoot": overshoot, "times": times, "values": freqs, "event": event,
            "unsettled": None if settle is not None else unsettled}


def model_phase_step(params, codes, shift):
    """The plain loop's response to a reference delayed by shift, started in lock.

    Boost stays off: the step is at most half the smaller window edge, and the model's comparator must agree.
    """
    loop = Loop(params, ndiv=NDIV)
    loop.start_locked(codes["band"], NDIV)
    p, s = divmod(NDIV, 2)
    logic = {"band": codes["band"], "icp": codes["icp"], "kp": codes["kp"], "kd": codes["kd"], "win": codes["win"],
             "p": p, "s": s, "vcsel": 0, "cp_en": 1, "hold": 0, "boost_en": 0, "en": 1}
    start = 0.0
    fb, comp = [], []
    for cycle in range(MODEL_SETTLE + MODEL_STEP_CYCLES):
        period = loop.period
        if cycle == MODEL_SETTLE:
            # one cycle lengthened by the shift moves every later reference edge
            loop.period = period + shift
        answer = loop.reference_cycle(logic)
        fb += [start + edge for edge in answer["fb_edges"]]
        comp.append(answer["comp_hi"])
        start += loop.period
        loop.period = period
    if any(comp[MODEL_SETTLE:]):
        raise BenchError("the model's comparator turns boost on after the phase step: the step is too large")
    ref = T_REF * np.arange(MODEL_SETTLE + MODEL_STEP_CYCLES + 1)
    ref[MODEL_SETTLE + 1:] += shift
    fb = np.asarray(fb)
    before = measure.static_phase_error(ref, fb, T_REF, (MODEL_SETTLE - INLOCK_MEASURED) * T_REF,
                                        MODEL_SETTLE * T_REF)
    return phase_figures(ref, fb, shift, ref[MODEL_SETTLE + 1], before)


def phase_figures(ref, fb, shift, moved, before):
    """Settling to 2 % of the step and overshoot of the fb - ref offset after the reference edge at moved.

    Both are taken from half a period before the moved edge, so the first feedback edge after it counts.
    """
    times, offsets = measure.paired_edges(ref, fb, T_REF)
    event = moved - T_REF / 2
    try:
        settle = settling.phase_settling(times, offsets, shift, event, final=before)
    except settling.SettlingError as error:
        settle, unsettled = None, str(error)
    after = times > event
    overshoot = settling.overshoot_pct(offsets[after], before - shift, before)
    return {"settle": settle, "overshoot": overshoot, "times": times, "values": offsets, "event": event,
            "unsettled": None if settle is not None else unsettled}


def step_cycles(model_settle):
    """Cycles after a step: the model's settling over 1 - AGREEMENT, and STEP_TAIL more."""
    return math.ceil(model_settle / T_REF / (1 - AGREEMENT)) + STEP_TAIL


def step_cap_cycles(model_settle):
    """The most cycles after a step that a run goes on for when the step has not settled: STEP_EXTEND times
    the model's settling, and STEP_TAIL more, never fewer than the planned run."""
    return max(step_cycles(model_settle), math.ceil(model_settle / T_REF * STEP_EXTEND) + STEP_TAIL)


def settled_before(figures, end):
    """True when a step's settling figure exists and lies STEP_TAIL cycles or more before end."""
    return figures["settle"] is not None and figures["event"] + figures["settle"] <= end - STEP_TAIL * T_REF


def lock_run(corner, folder, close, label):
    """The lock from presets, halted every PROGRESS_CYCLES until the lock holds or the lock row's time is out.

    The deck's length is close + LOCK_LIMIT and LOCK_HOLD cycles more. Returns the record.
    """
    vdd = corner.vdd
    with Simulation(folder, label) as simulation:
        until = close + LOCK_FIRST * T_REF
        while True:
            raw = simulation.advance(until)
            t = raw["time"]
            if t[-1] >= 0.999 * simulation.length:
                return raw
            fb = fb_edges(raw, vdd)
            freqs, ends = measure.cycle_frequencies(fb, NDIV)
            after = ends > close
            released = t > t[-1] - LOCK_HOLD * T_REF
            if (np.count_nonzero(after) and np.all(raw["v(boost_en)"][released] < vdd / 2) and
                    measure.lock_held(freqs[after], F_TARGET, LOCK_TOL_HZ, LOCK_HOLD, LOCK_TURN)):
                return raw
            until = t[-1] + PROGRESS_CYCLES * T_REF


def lock_cycles(close):
    """The lock run's deck length in cycles: the lock row's limit after the close, and the hold after it."""
    return (close + LOCK_LIMIT) / T_REF + LOCK_HOLD


def main():
    # a line at a time, so that make lock can show the log while the runs go on
    sys.stdout.reconfigure(line_buffering=True)
    corner = Corner()
    vdd = corner.vdd
    began = time.monotonic()

    # blocks, and the codes from the logic around their band table
    params = measure_blocks(corner.folder)
    codes = calibration(params, corner.folder / "logic")
    band, icp = codes["band"], codes["icp"]
    corner.codes = codes
    print(f"presets from the logic: band {band}, pump code {icp} ({constants.pump_current(icp, vdd) * 1e6:.0f} uA), "
          f"kp {codes['kp']}, kd {codes['kd']}, window {codes['win']}, P {NDIV // 2}, S {NDIV % 2}", flush=True)
    v_estimate = params.lock_vctrl(band, NDIV)
    if v_estimate is None:
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e6:.0f} MHz in the measured table")

    # the model's steps set the transistor runs' lengths
    shift = 0.5 * min(params.window_hi_s, params.window_lo_s)
    try:
        model_frequency = model_frequency_step(params, corner.folder / "logic")
        model_phase = model_phase_step(params, codes, shift)
        for name, step in (("phase", model_phase), ("frequency", model_frequency)):
            if step["settle"] is None:
                raise BenchError(f"the model's {name} step does not settle: {step['unsettled']}")
        phase_cycles = step_cycles(model_phase["settle"])
        frequency_cycles = step_cycles(model_frequency["settle"])
        phase_cap = step_cap_cycles(model_phase["settle"])
        frequency_cap = step_cap_cycles(model_frequency["settle"])
        print(f"model: phase step of {shift * 1e12:.0f} ps settles in {model_phase['settle'] * 1e6:.3f} us; "
              f"N {NDIV} to {NDIV_STEP} in {model_frequency['settle'] * 1e6:.3f} us")
    except (BenchError, settling.SettlingError, cosim.CosimError) as error:
        model_frequency = model_phase = None
        phase_cycles = frequency_cycles = phase_cap = frequency_cap = UNMODELLED_STEP_CYCLES
        print(f"model steps failed, so no agreement is measured: {error}")
    print(f"transistor runs of {phase_cycles} and {frequency_cycles} cycles after the steps, going on to at most "
          f"{phase_cap} and {frequency_cap} while a step has not settled "
          f"({(time.monotonic() - began) / 60:.1f} min)", flush=True)

    # lock run: the loop closes between reference edges at whatever phase the divider has reached
    close = REF_DELAY + CLOSE_AT * T_REF
    lock_folder = corner.deck("lock", band, icp, "mid", False, True, close, REF_DELAY, lock_cycles(close))
    results = {}
    steps = {}

    def in_lock():
        v, check_raw, error = lock_point(corner, band, icp, v_estimate)
        print(f"started in lock: vctrl {v:.5f} V, {error / 1e3:+.1f} kHz with the pump off", flush=True)

        # the pump turns on after the divider's first periods, between the strobe and the reference's
        # falling edge (a change on that edge stalls ngspice)
        start = measure.aligned_delay(measure.crossings(check_raw["time"], check_raw["v(ref)"], vdd / 2),
                                      fb_edges(check_raw, vdd)[-1], T_REF)
        close = start + CLOSE_AT * T_REF
        settled = math.ceil(CLOSE_AT) + INLOCK_SETTLE
        ndiv_at = start + settled * T_REF
        step_at = ndiv_at + INLOCK_MEASURED * T_REF
        fork = step_at - FORK_LEAD * T_REF
        steps.update(close=close, window=(fork - INLOCK_MEASURED * T_REF, fork), step_at=step_at, fork=fork,
                     ndiv_at=ndiv_at)

        # one run: settling, the measuring window, then the phase step
        settle = corner.deck("settle", band, icp, "off", False, False, close, start,
                             step_at / T_REF + phase_cap, vctrl=v, phase_step=(fork, shift), listed=True)
        with Simulation(settle, "started in lock, then the phase step") as simulation:
            # the N step continues this state from the start of the measuring window
            until = ndiv_at - FORK_LEAD * T_REF
            raw = simulation.advance(min(until, close + PROGRESS_CYCLES * T_REF))
            while raw["time"][-1] < until:
                raw = simulation.advance(min(until, raw["time"][-1] + PROGRESS_CYCLES * T_REF))
            if not fsm_reset_state(raw, vdd, raw["time"][-1]):
                raise BenchError("boost_en or comp_hi is high in the cycle before the N step's fork: the FSM "
                                 "cannot restart from reset there")
            origin = float(raw["time"][-1])
            state = simulation.save_state(raw)
            results["fork"] = raw
            frequency = corner.deck("nstep", band, icp, "off", False, False, close, start,
                                    ndiv_at / T_REF + frequency_cap,
                                    ndiv_step=(ndiv_at, NDIV_STEP), listed=True, origin=origin, state=state)
            nstep = threading.Thread(target=guarded(lambda: n_step(frequency, origin), "N step"))
            nstep.start()
            try:
                planned = step_at + phase_cycles * T_REF
                while raw["time"][-1] < min(planned, simulation.length) * 0.999:
                    raw = simulation.advance(min(planned, raw["time"][-1] + PROGRESS_CYCLES * T_REF))
                while raw["time"][-1] < simulation.length * 0.999 and not phase_settled(raw):
                    raw = simulation.advance(raw["time"][-1] + PROGRESS_CYCLES * T_REF)
            finally:
                nstep.join()
            results["settle"] = results["inlock"] = raw

    def phase_settled(raw):
        """The phase step settled STEP_TAIL cycles before the record's end (the record reaches past the step)."""
        t = raw["time"]
        fb = fb_edges(raw, vdd)
        ref = measure.crossings(t, raw["v(ref)"], vdd / 2)
        before = measure.static_phase_error(ref, fb, T_REF, *steps["window"])
        moved = ref[np.searchsorted(ref, steps["fork"])]
        return settled_before(phase_figures(ref, fb, shift, moved, before), t[-1])

    def frequency_settled(record):
        fb = fb_edges(record, vdd)
        event = steps["ndiv_at"] + T_REF / 2
        ratios = np.where(np.concatenate(([0.0], fb[:-1])) > event, NDIV_STEP, NDIV)
        return settled_before(step_figures(fb, ratios, event), record["time"][-1])

    def n_step(folder, origin):
        with Simulation(folder, "N step", origin=origin) as simulation:
            planned = steps["ndiv_at"] + frequency_cycles * T_REF - origin
            raw = simulation.advance(PROGRESS_CYCLES * T_REF)
            while raw["time"][-1] < min(planned, simulation.length) * 0.999:
                raw = simulation.advance(min(planned, raw["time"][-1] + PROGRESS_CYCLES * T_REF))
            while (raw["time"][-1] < simulation.length * 0.999 and
                   not frequency_settled(stitched(results["fork"], raw, origin))):
                raw = simulation.advance(raw["time"][-1] + PROGRESS_CYCLES * T_REF)
        results["nstep"] = stitched(results["fork"], raw, origin)

    def lock():
        results["lock"] = lock_run(corner, lock_folder, close, "lock from presets")
        report_lock(results["lock"], params, band, close, vdd)

    failures = []

    def guarded(target, name):
        def run():
            try:
                target()
            except (BenchError, measure.MeasureError, ValueError) as error:
                failures.append(f"{name}: {error}")
        return run

    threads = [threading.Thread(target=guarded(lock, "lock")), threading.Thread(target=guarded(in_lock, "in lock"))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise BenchError("; ".join(failures))

    # started in lock at N = 22: the measuring window before the phase step
    raw = results["settle"]
    t = raw["time"]
    start, stop = steps["window"]
    fb = fb_edges(raw, vdd)
    ref = measure.crossings(t, raw["v(ref)"], vdd / 2)
    out = measure.crossings(t, raw["v(clkout)"], vdd / 2)
    offset = measure.static_phase_error(ref, fb, T_REF, start, stop)
    drift = measure.phase_drift(ref, fb, T_REF, start, stop)
    print(f"phase_offset_ps = {offset * 1e12:.1f}")
    print(f"phase_error_ps = {abs(offset) * 1e12:.1f}")
    print(f"spur_dbc = {measure.spur_dbc(out, F_REF, start, stop):.1f}")
    # the same spur from the control path alone: vctrl's ripple at f_ref through the band's measured gain at the
    # window's mean vctrl; the time points about each reference edge change the ring's numerical period error
    # once a cycle, which the output's edges read as a spur of their own (doc/failures.md) and this reading has not
    window = (t > start) & (t < stop)
    kvco = params.kvco(band, float(np.mean(raw["v(vctrl)"][window])))
    print(f"spur_control_dbc = {measure.control_spur_dbc(t, raw['v(vctrl)'], kvco, F_REF, start, stop):.1f}")
    print(f"power_mw = {measure.average_power(t, -raw['i(vcore)'], vdd, start, stop) * 1e3:.3f}")
    high = raw["v(boost_en)"] > vdd / 2
    keep = (t[:-1] >= steps["close"]) & (t[:-1] < stop)
    on = int(np.ceil(np.sum(np.diff(t)[high[:-1] & keep]) / T_REF))
    print(f"boost_on_cycles = {on}")
    print(f"vctrl_lock_v = {np.mean(raw['v(vctrl)'][(t > start) & (t < stop)]):.4f}")
    print(f"phase_drift_signed_ps = {drift * 1e12:.2f}")
    print(f"phase_drift_ps = {abs(drift) * 1e12:.2f}")
    if abs(drift) > PHASE_DRIFT_MAX:
        print(f"the phase moves {drift * 1e12:+.2f} ps across the measuring window, more than "
              f"{PHASE_DRIFT_MAX * 1e12:.0f} ps: the loop started in lock has not settled (row inlock_phase_drift)")
    if model_phase is not None:
        try:
            agreement(corner, results, steps, shift, offset, model_phase, model_frequency)
        except (BenchError, measure.MeasureError, settling.SettlingError) as error:
            print(f"agreement not measured: {error}")
    print(f"loop bench: {(time.monotonic() - began) / 60:.1f} min")
    return 0


def report_lock(raw, params, band, close, vdd):
    """The lock run's figures, printed as soon as it ends."""
    t = raw["time"]
    fb = fb_edges(raw, vdd)
    ref = measure.crossings(t, raw["v(ref)"], vdd / 2)
    after = fb[fb > close]
    start_error = measure.pair_offsets(ref, after[:1], T_REF)
    lock = measure.lock_time(fb, NDIV, F_TARGET, LOCK_TOL_HZ, close, LOCK_HOLD)
    freqs, _ = measure.cycle_frequencies(after, NDIV)
    print(f"lock run: start {(params.frequency(band, constants.TAPS['mid'] * vdd) - F_TARGET) / 1e6:+.1f} MHz "
          f"(table), phase {start_error[0] * 1e9 if start_error.size else float('nan'):+.2f} ns, "
          f"first cycle {freqs[0] / 1e6:.1f} MHz, {(t[-1] - close) / T_REF:.0f} cycles after the close")
    releases = measure.crossings(t, raw["v(boost_en)"], vdd / 2, rising=False)
    if releases.size:
        print(f"boost_release_us = {(releases[-1] - close) * 1e6:.3f}")
    if lock is None:
        print(f"not locked: {LOCK_LIMIT * 1e6:g} us after the close, the last {LOCK_HOLD} cycles of the lock run "
              f"are not all within 500 kHz", flush=True)
    else:
        print(f"lock_time_us = {lock * 1e6:.3f}", flush=True)


def agreement(corner, results, steps, shift, offset, model_phase, model_frequency):
    """Settling and overshoot of both transistor steps against the model's, printed as the worst error."""
    vdd = corner.vdd
    raw = results["inlock"]
    t = raw["time"]
    fb = fb_edges(raw, vdd)
    ref = measure.crossings(t, raw["v(ref)"], vdd / 2)

    # reference phase step, boost off, against the model from the same offset
    if np.any((raw["v(boost_en)"] > vdd / 2) & (t > steps["step_at"])):
        raise BenchError("boost turned on after the phase step: the plain loop cannot be compared")
    moved = ref[np.searchsorted(ref, steps["fork"])]
    transistor_phase = phase_figures(ref, fb, shift, moved, offset)

    # one-step N change with boost forced on by the write, against the model
    raw = results["nstep"]
    fb = fb_edges(raw, vdd)
    event = steps["ndiv_at"] + T_REF / 2
    ratios = np.where(np.concatenate(([0.0], fb[:-1])) > event, NDIV_STEP, NDIV)
    transistor_frequency = step_figures(fb, ratios, event)

    # each figure on its own: a step that has not settled leaves its settling figure out, not its overshoot
    errors, missing = {}, {"settle": [], "overshoot": []}
    for name, model_step, transistor_step in (("phase", model_phase, transistor_phase),
                                              ("frequency", model_frequency, transistor_frequency)):
        for figure in ("settle", "overshoot"):
            reference = transistor_step[figure]
            if reference is None:
                missing[figure].append(f"the transistors' {name} step: {transistor_step['unsettled']}")
            elif reference <= 0:
                missing[figure].append(f"the transistors' {name} step shows no {figure}: no ratio to take")
            else:
                errors[(name, figure)] = abs(model_step[figure] - reference) / reference * 100
        settle = transistor_step["settle"]
        print(f"{name} step: settling {'unsettled' if settle is None else f'{settle * 1e6:.3f} us'} transistors, "
              f"{model_step['settle'] * 1e6:.3f} us model; overshoot {transistor_step['overshoot']:.1f} % "
              f"transistors, {model_step['overshoot']:.1f} % model")
    np.savez(corner.folder / "steps.npz",
             **{f"{source}_{name}_{key}": np.asarray(value[key])
                for source, steps_of in (("model", (model_phase, model_frequency)),
                                         ("transistors", (transistor_phase, transistor_frequency)))
                for name, value in zip(("phase", "frequency"), steps_of)
                for key in ("times", "values")})
    for figure, row in (("settle", "settle_error_pct"), ("overshoot", "overshoot_error_pct")):
        if missing[figure]:
            print(f"{row} not measured: {'; '.join(missing[figure])}")
        else:
            print(f"{row} = {max(errors[(n, figure)] for n in ('phase', 'frequency')):.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, settling.SettlingError, cosim.CosimError, ValueError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
