"""Bench model: the corner's blocks measured, the logic's codes for each N, then the sampled loop's figures.

Bandwidth and peaking come from the closed-loop transfer at each N's lock point after the logic's band search
and trim (boost off). Lock time is the settling to 500 kHz after a one-step N change within the band, from the
settled in-lock state, once with boost and once with boost off.
"""

import json
import math
import os
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import constants, cosim, response, settling  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.parameters import measure  # noqa: E402

NDIVS = range(constants.NDIV_MIN, constants.NDIV_MAX + 1)
WORKERS = 3
LOCK_WAIT = 4000
STEP_CYCLES = 200


class BenchError(RuntimeError):
    pass


def step_target(params, band, ndiv):
    """The one-step change within the band: N + 1 where the band reaches it, else N - 1."""
    return params.step_target(band, ndiv)


def script(ndiv, other):
    """Calibrate, lock, the step to other with boost, back, the step with boost off; other may be an expression
    that the co-simulation evaluates at the step (the band is the logic's own by then)."""
    ctrl = cosim.ADDR["ctrl"]
    divide = cosim.ADDR["ndiv"]
    calibrate = constants.BIAS_WAIT_CYCLES + 40 * constants.BAND_WINDOW + 4 * constants.TRIM_WINDOW + 2000
    return [
        ("reset", 4),
        ("write", divide, ndiv),
        ("write", ctrl, cosim.CTRL_ENABLE),
        ("until", f"cp_en == 1 or state == {cosim.STATE['no_band']}", calibrate),
        ("mark", "closed"),
        ("until", "lock == 1", LOCK_WAIT),
        ("mark", "locked"),
        ("write", divide, other, "other"),
        ("mark", "step_on"),
        ("wait", STEP_CYCLES),
        ("write", divide, ndiv),
        ("until", "lock == 1", LOCK_WAIT),
        ("write", ctrl, cosim.CTRL_ENABLE | cosim.CTRL_BOOST_OFF),
        ("wait", 100),
        ("mark", "settled_off"),
        ("write", divide, other),
        ("mark", "step_off"),
        ("wait", STEP_CYCLES),
    ]


def feedback_edges(trace, first, last):
    """Absolute FBCLK edge times of cycles first..last - 1 and the divide ratio of the period each one closes."""
    period = 1 / constants.F_REF
    cycles = trace["cycle"]
    times, ratios = [], []
    for row in range(len(cycles)):
        if not first <= cycles[row] < last:
            continue
        for key in ("fb_edge_0", "fb_edge_1"):
            edge = trace[key][row]
            if np.isfinite(edge):
                times.append(cycles[row] * period + edge)
                before = max(row - 1, 0)
                ratios.append(2 * int(trace["p"][before]) + int(trace["s"][before]))
    return np.array(times), np.array(ratios)


def lock_time(trace, mark, other, cycles=STEP_CYCLES):
    """Seconds from the NDIV write's effect on P and S to the last period outside 500 kHz of the new target."""
    cycles_all = trace["cycle"]
    ratio = 2 * trace["p"] + trace["s"]
    after = np.flatnonzero((cycles_all >= mark) & (ratio == other))
    if after.size == 0:
        raise BenchError(f"the divide ratio never became {other} after cycle {mark}")
    event = int(cycles_all[after[0]])
    times, ratios = feedback_edges(trace, event - 2, mark + cycles)
    return settling.frequency_settling(times, ratios, other * constants.F_REF, event / constants.F_REF)


def worst(values, pick):
    """The worst (pick = max or min) of (N, value) pairs; every value must be a finite number."""
    values = list(values)
    if not values or any(not isinstance(v, (int, float)) or not math.isfinite(v) for _, v in values):
        raise BenchError(f"no figure or one not finite among {values}")
    return pick(values, key=lambda item: item[1])


def run_ndiv(params, ndiv, folder, build_dir):
    """One co-simulation: calibrate, lock, the step with boost, back, the step with boost off; the step's target
    follows the band that the logic closed the loop in."""
    result = cosim.run(Loop(params), script(ndiv, f"plant.params.step_target(band, {ndiv})"), folder / f"n{ndiv}",
                       build_dir=build_dir, name=f"n{ndiv}")
    trace = result["trace"]
    marks = result["marks"]
    # the cycle that closed the loop (or found no band)
    closed = marks["closed"] - 1
    if int(trace["state"][closed]) == cosim.STATE["no_band"] or int(trace["cp_en"][closed]) != 1:
        raise BenchError(f"N = {ndiv}: the logic found no band ({result['events'][-3:]})")
    timeouts = [event for event in result["events"] if "timeout" in event]
    if timeouts:
        raise BenchError(f"N = {ndiv}: {timeouts[0]}")
    band = int(trace["band"][closed])
    other = result["written"]["other"]
    if other != step_target(params, band, ndiv):
        raise BenchError(f"N = {ndiv}: the step went to {other}, not to the target of band {band}")
    if int(trace["band"][-1]) != band:
        raise BenchError(f"N = {ndiv}: the band moved from {band} to {int(trace['band'][-1])}")
    plain = response.loop_response(params, band, ndiv, int(trace["icp"][marks["locked"]]))
    np.savez(folder / f"n{ndiv}" / "response.npz", f=plain["f"], transfer=plain["transfer"])
    return {"ndiv": ndiv, "band": band, "icp": int(trace["icp"][marks["locked"]]), "other": other,
            "vctrl": plain["vctrl"], "bw": plain["bw"], "peaking": plain["peaking_db"],
            "lock_on": lock_time(trace, marks["step_on"], other),
            "lock_off": lock_time(trace, marks["step_off"], other)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set: run this bench through signoff") from None
    params = measure(folder)
    print(f"blocks ({params.corner}, vdd {params.vdd:.3f} V): R {params.r_ohm / 1e3:.2f} kohm "
          f"({min(params.r_boost_ohm) / 1e3:.2f} to {max(params.r_boost_ohm) / 1e3:.2f} kohm with boost on), "
          f"C1 {params.c1_f * 1e12:.2f} pF, C2 {params.c2_f * 1e12:.3f} pF, pump code 7 at VC_MID "
          f"{params.icp(7, params.taps['mid'] * params.vdd) * 1e6:.2f} uA (copy x4 {params.icopy(7) * 1e6:.2f} uA), leakage {params.leak_a * 1e9:.2f} nA, reset pulse "
          f"{params.t_reset_s * 1e12:.0f} ps")
    print(f"controller: kp {params.kp:.3f}, kd {params.kd:.3f}, OTA pole {1e-6 / (2 * np.pi * params.tau_ota_s):.2f} "
          f"MHz, derivative {params.tau_d_s * 1e9:.1f} ns, bound +{params.limit:.2f}/-{params.limit_sink:.2f} I_CP, "
          f"window +{params.window_hi_s * 1e9:.2f}/-{params.window_lo_s * 1e9:.2f} ns, strobe "
          f"{params.t_strobe_s * 1e9:.2f} ns, steering {params.steer_delay_s * 1e9:.1f} ns + "
          f"{params.tau_steer_s * 1e9:.1f} ns")

    build_dir = cosim.build(folder / "logic")
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda n: run_ndiv(params, n, folder, build_dir), NDIVS))

    print("N band code other vctrl_V bw_MHz peaking_dB lock_boost_us lock_plain_us")
    for row in rows:
        print(f"{row['ndiv']} {row['band']} {row['icp']} {row['other']} {row['vctrl']:.3f} {row['bw'] / 1e6:.3f} "
              f"{row['peaking']:.2f} {row['lock_on'] * 1e6:.3f} {row['lock_off'] * 1e6:.3f}")
    bw_min = worst(((r["ndiv"], r["bw"]) for r in rows), min)
    bw_max = worst(((r["ndiv"], r["bw"]) for r in rows), max)
    peak = worst(((r["ndiv"], r["peaking"]) for r in rows), max)
    lock_on = worst(((r["ndiv"], r["lock_on"]) for r in rows), max)
    lock_off = worst(((r["ndiv"], r["lock_off"]) for r in rows), max)
    speedup = worst(((r["ndiv"], r["lock_off"] / r["lock_on"] if r["lock_on"] > 0 else math.inf) for r in rows), min)
    print(f"worst: bandwidth low at N {bw_min[0]}, high at N {bw_max[0]}, peaking at N {peak[0]}, lock at N "
          f"{lock_on[0]} (plain {lock_off[0]}), speed-up at N {speedup[0]}")
    (folder / "model_rows.json").write_text(json.dumps(
        {"corner": params.corner, "rows": [{k: v for k, v in r.items()} for r in rows]}, indent=1) + "\n")
    print(f"bw_min_mhz = {bw_min[1] / 1e6:.4f}")
    print(f"bw_max_mhz = {bw_max[1] / 1e6:.4f}")
    print(f"peaking_max_db = {peak[1]:.3f}")
    print(f"lock_time_us = {lock_on[1] * 1e6:.4f}")
    print(f"lock_time_boost_off_us = {lock_off[1] * 1e6:.4f}")
    print(f"lock_speedup = {speedup[1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception:
        traceback.print_exc()
        sys.exit(1)
