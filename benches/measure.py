"""Measurements on ngspice transients of the loop: edges, per-cycle frequency, lock, phase, spur, power."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file (real transient), by lower-case name."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:split].decode("latin-1").splitlines()
    nvars = npoints = None
    names = []
    flags = ""
    in_vars = False
    for line in header:
        if in_vars:
            fields = line.split()
            if len(fields) >= 3 and fields[0].isdigit():
                names.append(fields[1].lower())
                continue
            in_vars = False
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            nvars = int(value)
        elif key == "no. points":
            npoints = int(value)
        elif key == "flags":
            flags = value.strip().lower()
        elif key == "variables":
            in_vars = True
    if nvars is None or npoints is None or len(names) != nvars:
        raise MeasureError(f"{path}: raw header incomplete")
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data, a transient was expected")
    body = data[split + len(marker):]
    if len(body) != 8 * nvars * npoints:
        raise MeasureError(f"{path}: {len(body)} data bytes for {npoints} points of {nvars} vectors")
    values = np.frombuffer(body, dtype="<f8").reshape(npoints, nvars)
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings: time and value vectors differ or are too short")
    if rising:
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        k = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def cycle_frequencies(fb_edges, ndiv):
    """Output frequency of each reference cycle as N / T_fb, and the edge that ends each cycle."""
    edges = np.asarray(fb_edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two feedback edges")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("feedback edges out of order")
    return ndiv / periods, edges[1:]


def lock_time(fb_edges, ndiv, target_hz, tol_hz, start, min_cycles_after):
    """Time from start to the end of the last cycle outside target +- tol.

    Every later cycle lies within the tolerance. None when the run ends outside it or
    fewer than min_cycles_after cycles follow the lock point.
    """
    freqs, ends = cycle_frequencies(fb_edges, ndiv)
    keep = ends > start
    freqs, ends = freqs[keep], ends[keep]
    if freqs.size == 0:
        raise MeasureError("no feedback cycle after the start")
    outside = np.nonzero(np.abs(freqs - target_hz) > tol_hz)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if freqs.size - 1 - last < min_cycles_after:
        return None
    return ends[last] - start


def lock_held(freqs, target_hz, tol_hz, hold, turn, ratio=0.8):
    """True when the cycles after the last one outside target +- tol show a lock that stays.

    At least hold cycles lie inside, and their error has passed its largest value: that peak lies turn or more
    cycles before the end and each of the last turn cycles is within ratio of it. After a peak inside the band
    the next swing of a damped loop is smaller, so the run can end there.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or hold < 1 or turn < 1 or not 0 < ratio < 1:
        raise MeasureError("lock_held: no finite cycles, or a hold, turn or ratio out of range")
    error = np.abs(freqs - target_hz)
    outside = np.nonzero(error > tol_hz)[0]
    inside = error[outside[-1] + 1:] if outside.size else error
    if inside.size < max(hold, turn + 1):
        return False
    peak = int(np.argmax(inside))
    return inside.size - 1 - peak >= turn and bool(np.all(inside[-turn:] <= ratio * inside[peak]))


def pair_offsets(ref_edges, fb_edges, period):
    """fb edge minus its nearest reference edge, for each fb edge within half a period of one."""
    return paired_edges(ref_edges, fb_edges, period)[1]


def paired_edges(ref_edges, fb_edges, period):
    """(fb edge times, fb minus nearest reference edge) for each fb edge within half a period of one."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no edges to pair")
    if ref.size == 1:
        offsets = fb - ref[0]
    else:
        k = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
        nearer = np.where(np.abs(fb - ref[k - 1]) <= np.abs(fb - ref[k]), k - 1, k)
        offsets = fb - ref[nearer]
    keep = np.abs(offsets) < period / 2
    return fb[keep], offsets[keep]


def aligned_delay(ref_edges, fb_edge, period):
    """Reference source delay that puts the reference's crossing on fb_edge (modulo the period).

    ref_edges are the crossings of a reference whose source starts at 0 s; their offset from the period's
    multiples is the path from the source to the PFD input.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2:
        raise MeasureError("fewer than two reference edges")
    path = ref - period * np.round(ref / period)
    if np.ptp(path) > 0.01 * period:
        raise MeasureError("the reference edges do not lie on one period grid")
    return float((fb_edge - np.median(path)) % period)


def static_phase_error(ref_edges, fb_edges, period, start, stop):
    """Mean of fb minus ref edge times over [start, stop]; positive when fb lags."""
    fb = np.asarray(fb_edges, dtype=float)
    fb = fb[(fb >= start) & (fb <= stop)]
    offsets = pair_offsets(ref_edges, fb, period)
    if offsets.size < 4:
        raise MeasureError("fewer than four paired edges in the window")
    return float(np.mean(offsets))


def phase_drift(ref_edges, fb_edges, period, start, stop):
    """Change of the fb minus ref offset across [start, stop], from a straight-line fit to each cycle's offset."""
    fb = np.asarray(fb_edges, dtype=float)
    fb = fb[(fb >= start) & (fb <= stop)]
    offsets = pair_offsets(ref_edges, fb, period)
    if offsets.size < 8 or offsets.size != fb.size:
        raise MeasureError("fewer than eight paired edges in the window, or an edge without its pair")
    slope, _ = np.polyfit(fb, offsets, 1)
    return float(slope * (stop - start))


def spur_dbc(out_edges, f_ref, start, stop):
    """Reference spur of a clock from its edge times: phase modulation at f_ref, in dBc.

    The time error of each edge against a straight-line fit gives the phase;
    its component at f_ref, peak phase beta, puts each sideband at 20 log10(beta / 2).
    Uses a whole number of reference cycles.
    """
    edges = np.asarray(out_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = math.floor((edges[-1] - edges[0]) * f_ref) if edges.size > 1 else 0
    if cycles < 4:
        raise MeasureError("fewer than four reference cycles of output edges")
    edges = edges[edges <= edges[0] + cycles / f_ref]
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    f_out = 1.0 / slope
    error = edges - (offset + slope * index)
    phase = 2 * math.pi * f_out * error
    w = 2 * math.pi * f_ref * edges
    a = 2 * np.mean(phase * np.cos(w))
    b = 2 * np.mean(phase * np.sin(w))
    beta = math.hypot(a, b)
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def control_spur_dbc(t, vctrl, kvco, f_ref, start, stop):
    """Reference spur carried by the control voltage: its ripple at f_ref as frequency modulation, in dBc.

    The component of vctrl at f_ref over whole reference cycles from start, amplitude V1, moves the oscillator
    by kvco * V1, a peak phase beta = kvco * V1 / f_ref, so each sideband is 20 log10(beta / 2) as in spur_dbc.
    It reads the control path only, from the node voltage; no clock edge enters it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(vctrl, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("control spur: time and voltage are not vectors of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("control spur: a value is not finite or time does not rise")
    if not (math.isfinite(kvco) and kvco > 0 and f_ref > 0):
        raise MeasureError(f"control spur: oscillator gain {kvco} Hz/V or reference {f_ref} Hz is not positive")
    cycles = math.floor((min(stop, t[-1]) - start) * f_ref + 1e-9)
    if start < t[0] or cycles < 4:
        raise MeasureError("control spur: fewer than four reference cycles in the record")
    end = start + cycles / f_ref
    keep = (t > start) & (t < end)
    tw = np.concatenate(([start], t[keep], [end]))
    vw = np.concatenate(([np.interp(start, t, v)], v[keep], [np.interp(end, t, v)]))
    if tw.size < 8 * cycles:
        raise MeasureError("control spur: fewer than eight points a reference cycle")
    # the record as ngspice interpolates it, straight between time points, integrated exactly against
    # exp(-jwt): a sum by the trapezoid rule over uneven points (the loop bench's denser points about each
    # reference edge) would give the mean a component at f_ref of its own
    w = 2 * math.pi * f_ref
    slope = np.diff(vw) / np.diff(tw)
    turn = np.exp(-1j * w * (tw - start))
    piece = (vw[1:] * turn[1:] - vw[:-1] * turn[:-1]) / (-1j * w) + slope * (turn[1:] - turn[:-1]) / w ** 2
    amplitude = 2 * abs(np.sum(piece)) / (end - start)
    beta = kvco * amplitude / f_ref
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def average_power(t, supply_current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn out of the supply."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(supply_current, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window outside the run")
    keep = (t >= start) & (t <= stop)
    tw, iw = t[keep], i[keep]
    charge = np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw))
    return vdd * charge / (tw[-1] - tw[0])
