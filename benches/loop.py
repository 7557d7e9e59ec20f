"""Bench loop: the whole transistor PLL at one corner.

Counts each band at the VC_MID preset and picks the band and pump code by the logic's
algorithms, then runs, as separate one-thread ngspice runs, the lock from those presets
with a phase error and the loop started in lock at N = 22.
"""

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import presets  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "loop_core.sp"
FSM_VVP = ROOT / "build" / "logic" / "boost_fsm.vvp"

F_REF = presets.F_REF
T_REF = 1 / F_REF
NDIV = 22
F_TARGET = NDIV * F_REF
LOCK_TOL_HZ = 500e3
STEPS_PER_CYCLE = 50

# run lengths in reference cycles; the oscillator is counted on CLKOUT over a fixed span after it starts
COUNT_CYCLES = 3.5
COUNT_SETTLE = 30e-9
COUNT_EDGES_MIN = 10
CLOSE_AT = 3.35
LOCK_CYCLES = 100
LOCK_CYCLES_AFTER = 40
# started in lock: a frequency error of 1 MHz at the close moves the phase by about 150 ps, so the lock
# point is found to 20 kHz; static phase error and spur are read after INLOCK_SETTLE cycles, and the
# phase may move at most PHASE_DRIFT_MAX across the measuring window
POINT_CYCLES = 4
LOCK_POINT_SPAN = 0.01
LOCK_POINT_TOL_HZ = 20e3
LOCK_POINT_ROUNDS = 3
INLOCK_SETTLE = 30
INLOCK_MEASURED = 20
PHASE_DRIFT_MAX = 5e-12
REF_DELAY = 1e-9
EDGE = 100e-12
KP_CODE = 1
KD_CODE = 1
WIN_CODE = 1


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


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def level_source(steps, vdd):
    """A code pin: (time, bit) steps, each move taking 100 ps."""
    points = [(0.0, vdd * steps[0][1])]
    for time, bit in steps[1:]:
        points += [(time, points[-1][1]), (time + EDGE, vdd * bit)]
    return pwl(points)


def pulse_source(starts, vdd):
    """One reference period high from each start; 0 V when there is none."""
    points = [(0.0, 0.0)]
    for start in sorted(starts):
        if start <= points[-1][0]:
            raise BenchError("boost force pulses overlap")
        points += [(start, 0.0), (start + EDGE, vdd), (start + T_REF, vdd), (start + T_REF + EDGE, 0.0)]
    return pwl(points)


def reference_source(edges, vdd):
    """The reference as a PWL source rising at each of edges, high for half a period."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0.0)]
    return "vref refsrc 0 " + pwl(points)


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

    def deck(self, name, band, icp, preset, cp_on, force, close, ref_delay, cycles, vctrl=None,
             phase_step=None, ndiv_step=None):
        """One run folder; phase_step = (time, shift) moves every later reference edge, ndiv_step = (time, N)
        writes a new N at time: P and S move on the next falling reference edge, which also forces boost on."""
        p, s = divmod(NDIV, 2)
        values = {"vdd": self.vdd, "fref": F_REF, "ref_delay": ref_delay, "t_close": close,
                  "cp_pre": 1 if cp_on else 0}
        for prefix, value, width in (("b", band, 3), ("i", icp, 4), ("kp", KP_CODE, 2), ("kd", KD_CODE, 2),
                                     ("w", WIN_CODE, 2), ("sel", presets.VCSEL[preset], 3)):
            for k, bit in enumerate(bits(value, width)):
                values[f"{prefix}{width - 1 - k}"] = bit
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
        ref = reference_source(edges, self.vdd) if phase_step is not None else (
            "vref refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p {0.5/fref-100p} {1/fref})")
        params = "\n".join(f".param {key}={float(value):.12g}" for key, value in values.items())
        ic = f".ic v(vctrl)={vctrl:.6f}" if vctrl is not None else ""
        code = "\n".join(f"v{pin} {pin}src 0 {level_source(steps, self.vdd)}\nr{pin} {pin}src {pin} 1k"
                         for pin, steps in divider.items())
        force_line = f"vforce forcesrc 0 {pulse_source(pulses, self.vdd)}"
        tmax = 1 / (STEPS_PER_CYCLE * F_TARGET)
        text = TEMPLATE.read_text()
        for field, value in (("@ROOT@", str(ROOT)), ("@PARAMS@", params), ("@IC@", ic), ("@REF@", ref),
                             ("@DIVIDER_CODE@", code), ("@FORCE@", force_line),
                             ("@FSM_VVP@", FSM_VVP.name), ("@TSTEP@", f"{tmax / 2:.4g}"),
                             ("@TSTOP@", f"{cycles * T_REF:.6g}"), ("@TMAX@", f"{tmax:.4g}")):
            text = text.replace(field, value)
        title, _, body = text.partition("\n")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}")
        (folder / "tstop").write_text(f"{cycles * T_REF:.6g}\n")
        (folder / ".spiceinit").write_text(SPICEINIT)
        # ngspice lower-cases the d_cosim path, so the FSM is read from the run folder under a lower-case name
        shutil.copyfile(FSM_VVP, folder / FSM_VVP.name)
        return folder

    def run(self, folders):
        """Runs decks side by side, one thread each; any failure fails the bench."""
        env = dict(os.environ, OMP_NUM_THREADS="1")
        jobs = []
        for folder in folders:
            log = open(folder / "run.log", "w")
            jobs.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                                       stdout=log, stderr=subprocess.STDOUT, env=env)))
        # a d_cosim that cannot load the FSM can leave ngspice waiting for ever, so its message stops every run
        while any(job.poll() is None for _, _, job in jobs):
            for folder, _, job in jobs:
                if FSM_FAILURE in (folder / "run.log").read_text(errors="replace"):
                    for _, _, other in jobs:
                        other.kill()
                    raise BenchError(f"ngspice could not load the boost FSM in {folder}")
            time.sleep(1)
        results = []
        for folder, log, job in jobs:
            job.wait()
            log.close()
            errors = [line for line in (folder / "run.log").read_text(errors="replace").splitlines()
                      if line.lstrip().lower().startswith("error") and not OVERFLOW_NOTE.search(line)]
            if FSM_FAILURE in (folder / "run.log").read_text(errors="replace"):
                raise BenchError(f"ngspice could not load the boost FSM in {folder}")
            if job.returncode != 0 or errors:
                raise BenchError(f"ngspice failed in {folder}: {errors[:1] or job.returncode}")
            raw = measure.read_raw(folder / "run.raw")
            stop = float((folder / "tstop").read_text())
            if raw["time"][-1] < 0.999 * stop:
                raise BenchError(f"{folder}: the run stopped at {raw['time'][-1]:.4g} s of {stop:.4g} s")
            results.append(raw)
        return results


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


def lock_point(corner, band, icp, v_estimate, slope):
    """vctrl at which the pump-off oscillator runs within LOCK_POINT_TOL_HZ of the target.

    Three runs about the estimate fit a parabola; further single runs step on the local slope.
    Returns the voltage, the last run and its frequency error.
    """
    vdd = corner.vdd
    volts = [v_estimate + k * LOCK_POINT_SPAN for k in (-1, 0, 1)]
    raws = corner.run([corner.deck(f"point{k}", band, icp, "off", False, False, 1.0, 0.0, POINT_CYCLES, vctrl=v)
                       for k, v in enumerate(volts)])
    freqs = [output_frequency(raw, vdd, COUNT_SETTLE) for raw in raws]
    curve = np.polyfit(volts, np.asarray(freqs) - F_TARGET, 2)
    roots = [r.real for r in np.roots(curve) if abs(r.imag) < 1e-12]
    v = min(roots, key=lambda r: abs(r - v_estimate)) if roots else v_estimate + (F_TARGET - freqs[1]) / slope
    local = (freqs[2] - freqs[0]) / (volts[2] - volts[0])
    for step in range(LOCK_POINT_ROUNDS):
        (raw,) = corner.run([corner.deck(f"point{3 + step}", band, icp, "off", False, False, 1.0, 0.0,
                                         POINT_CYCLES, vctrl=v)])
        error = output_frequency(raw, vdd, COUNT_SETTLE) - F_TARGET
        print(f"lock point {step}: vctrl {v:.5f} V, {error / 1e3:+.1f} kHz")
        if abs(error) <= LOCK_POINT_TOL_HZ:
            return v, raw, error
        v -= error / local
    raise BenchError(f"the pump-off oscillator is still {error / 1e3:+.1f} kHz off the target "
                     f"after {LOCK_POINT_ROUNDS} steps")


def main():
    corner = Corner()
    vdd = corner.vdd
    settle = COUNT_SETTLE

    # band counts at VC_MID, every band
    length = COUNT_CYCLES
    far = 10 * length * T_REF
    folders = [corner.deck(f"band{b}_mid", b, 7, "mid", False, False, far, 0.0, length) for b in range(8)]
    band_runs = corner.run(folders)
    f_mid = [output_frequency(raw, vdd, settle) for raw in band_runs]
    for b, f in enumerate(f_mid):
        print(f"band {b} at VC_MID: {f / 1e6:.1f} MHz")
    band = presets.search_band([presets.count(f, NDIV, presets.BAND_WINDOW) for f in f_mid])

    # reach check and trim counts, run side by side for the chosen band and its neighbour on the
    # target's side: the chosen band at the preset beyond VC_MID, both at the trim's side preset
    end = presets.reach_preset(presets.count(f_mid[band], NDIV, presets.BAND_WINDOW))
    neighbour = min(max(band + (1 if end == "hi" else -1), 0), presets.BANDS - 1)
    side = {b: presets.trim_side(presets.count(f_mid[b], NDIV, presets.TRIM_WINDOW)) for b in (band, neighbour)}
    points = [(band, end)] + [(b, side[b]) for b in sorted({band, neighbour})]
    raws = corner.run([corner.deck(f"band{b}_{preset}", b, 7, preset, False, False, far, 0.0, length)
                       for b, preset in points])
    f_at = {point: output_frequency(raw, vdd, settle) for point, raw in zip(points, raws)}
    for (b, preset), f in f_at.items():
        print(f"band {b} at VC_{preset.upper()}: {f / 1e6:.1f} MHz")
    band, reachable = presets.reach_band(band, presets.count(f_at[(band, end)], NDIV, presets.BAND_WINDOW), end)
    if not reachable:
        print("no band reaches the target: the loop runs on the nearest end band")
    side = side[band]
    f_side = f_at[(band, side)]
    icp = presets.trim_code(presets.count(f_mid[band], NDIV, presets.TRIM_WINDOW),
                            presets.count(f_side, NDIV, presets.TRIM_WINDOW), side)
    print(f"presets: band {band}, pump code {icp} ({presets.pump_current(icp, vdd) * 1e6:.0f} uA), "
          f"kp {KP_CODE}, kd {KD_CODE}, window {WIN_CODE}, P {NDIV // 2}, S {NDIV % 2}")

    # lock run: the loop closes between reference edges at whatever phase the divider has reached
    close = REF_DELAY + CLOSE_AT * T_REF
    lock_folder = corner.deck("lock", band, icp, "mid", False, True, close, REF_DELAY, CLOSE_AT + LOCK_CYCLES)

    # started in lock: the lock point found with the pump off, the reference on the feedback's edges
    v_mid, v_side = presets.TAPS["mid"] * vdd, presets.TAPS[side] * vdd
    slope = (f_side - f_mid[band]) / (v_side - v_mid)
    v_estimate = v_mid + (F_TARGET - f_mid[band]) / slope
    results = {}

    def in_lock():
        v, check_raw, error = lock_point(corner, band, icp, v_estimate, slope)
        print(f"started in lock: vctrl {v:.5f} V, {error / 1e3:+.1f} kHz with the pump off")

        # the pump turns on after the divider's first periods, between the strobe and the reference's
        # falling edge (a change on that edge stalls ngspice)
        start = measure.aligned_delay(measure.crossings(check_raw["time"], check_raw["v(ref)"], vdd / 2),
                                      fb_edges(check_raw, vdd)[-1], T_REF)
        close = start + CLOSE_AT * T_REF
        folder = corner.deck("inlock", band, icp, "off", False, False, close, start,
                             CLOSE_AT + 1 + INLOCK_SETTLE + INLOCK_MEASURED, vctrl=v)
        (results["inlock"],) = corner.run([folder])

    def lock():
        (results["lock"],) = corner.run([lock_folder])

    threads = [threading.Thread(target=target) for target in (lock, in_lock)]
    failures = []
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for name in ("lock", "inlock"):
        if name not in results:
            failures.append(name)
    if failures:
        raise BenchError(f"runs failed: {', '.join(failures)}")

    # lock from presets
    raw = results["lock"]
    t = raw["time"]
    fb = fb_edges(raw, vdd)
    ref = measure.crossings(t, raw["v(ref)"], vdd / 2)
    after = fb[fb > close]
    start_error = measure.pair_offsets(ref, after[:1], T_REF)
    lock = measure.lock_time(fb, NDIV, F_TARGET, LOCK_TOL_HZ, close, LOCK_CYCLES_AFTER)
    freqs, _ = measure.cycle_frequencies(after, NDIV)
    print(f"lock run: start {(f_mid[band] - F_TARGET) / 1e6:+.1f} MHz, phase "
          f"{start_error[0] * 1e9 if start_error.size else float('nan'):+.2f} ns, "
          f"first cycle {freqs[0] / 1e6:.1f} MHz")
    boost = raw["v(boost_en)"]
    releases = measure.crossings(t, boost, vdd / 2, rising=False)
    if releases.size:
        print(f"boost_release_us = {(releases[-1] - close) * 1e6:.3f}")
    if lock is None:
        print(f"not locked: the last {LOCK_CYCLES_AFTER} cycles of the lock run are not all within 500 kHz")
    else:
        print(f"lock_time_us = {lock * 1e6:.3f}")

    # started in lock at N = 22
    raw = results["inlock"]
    t = raw["time"]
    stop = t[-1]
    start = stop - INLOCK_MEASURED * T_REF
    fb = fb_edges(raw, vdd)
    ref = measure.crossings(t, raw["v(ref)"], vdd / 2)
    out = measure.crossings(t, raw["v(clkout)"], vdd / 2)
    offset = measure.static_phase_error(ref, fb, T_REF, start, stop)
    drift = measure.phase_drift(ref, fb, T_REF, start, stop)
    on = raw["v(boost_en)"] > vdd / 2
    print(f"phase_offset_ps = {offset * 1e12:.1f}")
    print(f"phase_error_ps = {abs(offset) * 1e12:.1f}")
    print(f"spur_dbc = {measure.spur_dbc(out, F_REF, start, stop):.1f}")
    print(f"power_mw = {measure.average_power(t, -raw['i(vcore)'], vdd, start, stop) * 1e3:.3f}")
    print(f"boost_on_cycles = {int(np.ceil(np.sum(np.diff(t)[on[:-1]]) / T_REF))}")
    print(f"vctrl_lock_v = {np.mean(raw['v(vctrl)'][t > start]):.4f}")
    print(f"phase_drift_ps = {drift * 1e12:.2f}")
    if abs(drift) > PHASE_DRIFT_MAX:
        raise BenchError(f"the phase moves {drift * 1e12:+.2f} ps across the measuring window, more than "
                         f"{PHASE_DRIFT_MAX * 1e12:.0f} ps: the loop started in lock has not settled")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
