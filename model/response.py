"""Closed-loop transfer of the sampled loop at a lock point: -3 dB bandwidth and peaking."""

import numpy as np
from scipy.linalg import expm

from model.parameters import KP_SCALE


def open_loop(r, c1, c2, icp, kvco, ndiv, period, frequencies):
    """L(z) on z = exp(j 2 pi f T) for the charge-pump loop sampled once a reference cycle.

    The pump's charge I_cp T e / 2 pi lands at the start of each cycle (e the phase error in rad); between
    samples the filter and the ring run free: state v1 (C1), v2 (vctrl), theta (feedback phase in rad).
    """
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                  [1 / (r * c2), -1 / (r * c2), 0.0],
                  [0.0, 2 * np.pi * kvco / ndiv, 0.0]])
    b = np.array([0.0, 1 / c2, 0.0])
    c = np.array([0.0, 0.0, 1.0])
    phi = expm(a * period)
    gain = icp * period / (2 * np.pi)
    z = np.exp(2j * np.pi * np.asarray(frequencies) * period)
    result = np.empty(z.shape, dtype=complex)
    for k, zk in enumerate(z):
        result[k] = gain * c @ np.linalg.solve(zk * np.eye(3) - phi, phi @ b)
    return result


def closed_loop(loop_gain):
    return loop_gain / (1 + loop_gain)


def bandwidth_and_peaking(frequencies, transfer):
    """(-3 dB frequency, peaking in dB) of a closed-loop transfer with unit gain at low frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = 20 * np.log10(np.abs(transfer))
    if frequencies.size < 3 or np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("the transfer needs three or more rising, finite frequency points")
    if abs(magnitude[0]) > 0.1:
        raise ValueError(f"the transfer is {magnitude[0]:.2f} dB at {frequencies[0]:.3g} Hz, not a unit-gain loop")
    below = np.nonzero(magnitude < -3.0103)[0]
    if below.size == 0:
        raise ValueError("the transfer does not fall to -3 dB within the frequencies given")
    k = below[0]
    f3 = np.interp(-3.0103, [magnitude[k], magnitude[k - 1]], [frequencies[k], frequencies[k - 1]])
    return float(f3), float(max(magnitude.max(), 0.0))


def loop_response(params, band, ndiv, code, points=1500):
    """Bandwidth and peaking with the pump current and K_VCO at this N's lock voltage (boost off)."""
    v = params.lock_vctrl(band, ndiv)
    if v is None:
        raise ValueError(f"band {band} does not reach N = {ndiv} inside the window")
    icp = params.icp(code, v)
    kvco = params.kvco(band, v)
    f = np.logspace(4, np.log10(0.49 * params.f_ref), points)
    transfer = closed_loop(open_loop(params.r_ohm, params.c1_f, params.c2_f, icp, kvco, ndiv, 1 / params.f_ref, f))
    bw, peak = bandwidth_and_peaking(f, transfer)
    return {"vctrl": v, "icp": icp, "kvco": kvco, "bw": bw, "peaking_db": peak, "f": f, "transfer": transfer}


def natural(params, band, ndiv, code, boost=False, kp_code=1):
    """omega_n and zeta of the continuous loop without C2; boost's proportional current scales the pump's."""
    v = params.lock_vctrl(band, ndiv)
    icp = params.icp(code, v)
    if boost:
        icp += params.icopy(code) * params.kp * KP_SCALE[kp_code]
    kvco = params.kvco(band, v)
    wn = np.sqrt(icp * kvco / (ndiv * (params.c1_f + params.c2_f)))
    zeta = params.r_ohm * params.c1_f * wn / 2
    return float(wn), float(zeta)
