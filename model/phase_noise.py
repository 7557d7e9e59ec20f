"""Phase noise of the locked loop by source, and its integrated jitter.

Spectra are one-sided: S_phi in rad^2/Hz, S_i in A^2/Hz, S_t in s^2/Hz; L = S_phi / 2 in dBc/Hz.
"""

import numpy as np

from model import response

BOLTZMANN = 1.380649e-23

# crystal reference, an assumption of the plan: -135 dBc/Hz at 10 kHz falling as 1/f^2 onto a -150 dBc/Hz floor
XO_L10K_DBC = -135.0
XO_FLOOR_DBC = -150.0
XO_CORNER_HZ = 10e3


class NoiseError(ValueError):
    pass


def l_dbc(s_phi):
    """L(f) in dBc/Hz of a one-sided phase spectrum."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def reference(f, l10k_dbc=XO_L10K_DBC, floor_dbc=XO_FLOOR_DBC):
    """S_phi of the crystal at f_ref: L = floor + (L(10 kHz) - floor) (10 kHz / f)^2."""
    floor = 10 ** (floor_dbc / 10)
    close = 10 ** (l10k_dbc / 10) - floor
    if close <= 0:
        raise NoiseError(f"the reference's L(10 kHz) {l10k_dbc} dBc/Hz lies below its floor {floor_dbc} dBc/Hz")
    return 2 * (floor + close * (XO_CORNER_HZ / np.asarray(f, dtype=float)) ** 2)


def oscillator(f, gamma, amplitude, f_carrier):
    """S_phi(f) of one noise generator of the free-running oscillator, from the nodes' impulse sensitivities.

    gamma[k, j]: the ISF of node j at the k-th of K equally spaced bias points of the cycle, in rad of the
    oscillation per C into the node, signed as the generator's current enters (+) or leaves (-) the node.
    amplitude[k, j, n]: the generator's current density into node j at bias point k and frequency f[n],
    A/sqrt(Hz). With E_k(f) = sum_j gamma[k, j] amplitude[k, j, f], the slow part of the noise (offsets f) acts
    through the cycle's mean of E and the part near the carrier's harmonics through its variance over the cycle,
    taken at the carrier:

        S_phi(f) = [ mean_k E_k(f)^2 + var_k E_k(f_carrier) ] / (2 pi f)^2
    """
    f = np.asarray(f, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if gamma.ndim != 2 or gamma.shape[0] < 2 or amplitude.shape != gamma.shape + (f.size,):
        raise NoiseError(f"sensitivities {gamma.shape} and amplitudes {amplitude.shape} against {f.size} "
                         "frequencies")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(amplitude)) and np.all(amplitude >= 0)):
        raise NoiseError("sensitivities and amplitudes must be finite, amplitudes not negative")
    if not f[0] <= f_carrier <= f[-1]:
        raise NoiseError(f"the carrier {f_carrier:.4g} Hz lies outside the frequencies {f[0]:.3g} to {f[-1]:.3g} Hz")
    product = np.einsum("kj,kjn->kn", gamma, amplitude)
    slow = np.mean(product, axis=0) ** 2
    at_carrier = np.array([np.interp(np.log(f_carrier), np.log(f), row) for row in product])
    fast = np.var(at_carrier)
    return (slow + fast) / (2 * np.pi * f) ** 2


def edge_jitter(f, s_white, s_flicker, drive_a, window_s, edge_rate):
    """S_t(f) of the edges that a switching node passes on, from its noise at mid-swing.

    A charge q at the node during its transition moves its crossing by q / I, I the current that drives it
    (the node held at mid-swing); the transition lasts window_s. White noise adds (S/2) window / I^2 of variance
    to each edge, independent edge to edge, spread over 0 .. edge_rate/2; slow noise moves every edge by
    i window / I.
    """
    f = np.asarray(f, dtype=float)
    if drive_a <= 0 or window_s <= 0 or edge_rate <= 0 or not np.isfinite(drive_a * window_s * edge_rate):
        raise NoiseError(f"drive {drive_a} A, window {window_s} s, edge rate {edge_rate} Hz must be positive")
    variance = 0.5 * s_white * window_s / drive_a ** 2
    return variance / (edge_rate / 2) + np.asarray(s_flicker, dtype=float) * (window_s / drive_a) ** 2


def gated(f, f_spectrum, spectrum, duty, f_ref):
    """S_i of the cycle mean of a current noise that reaches vctrl for duty of each reference period.

    The charge of each pulse samples the noise through a window t_on = duty / f_ref; the cycle means, one a
    period, fold every band n f_ref +- f onto f:

        S(f) = duty^2 sum_n S_noise(n f_ref +- f) sinc^2((n f_ref +- f) t_on)

    so a noise much slower than the pulse keeps duty^2 of its density and a white one duty of it. The spectrum
    is read log-log on f_spectrum and held at its last value above it.
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"pump duty {duty} outside (0, 1]")
    f = np.asarray(f, dtype=float)
    grid = np.asarray(f_spectrum, dtype=float)
    values = np.log(np.maximum(np.asarray(spectrum, dtype=float), 1e-300))
    if grid.shape != values.shape or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise NoiseError("the gated spectrum needs rising frequencies and one value each")
    t_on = duty / f_ref
    bands = np.arange(0, int(np.ceil(40 / duty)) + 1) * f_ref

    def density(x):
        return np.exp(np.interp(np.log(np.maximum(x, grid[0])), np.log(grid), values))

    out = np.empty(f.shape)
    for k, fk in enumerate(f):
        upper = bands + fk
        lower = bands[1:] - fk
        out[k] = np.sum(density(upper) * np.sinc(upper * t_on) ** 2) + \
            np.sum(density(lower) * np.sinc(lower * t_on) ** 2)
    return duty ** 2 * out


def loop_transfer(params, band, ndiv, code, f):
    """Closed-loop H (input phase to feedback phase) at the N's lock point, boost off; the lock point's
    I_CP and K_VCO."""
    v = params.lock_vctrl(band, ndiv)
    if v is None:
        raise NoiseError(f"band {band} does not reach N = {ndiv}")
    icp = params.icp(code, v)
    kvco = params.kvco(band, v)
    gain = response.open_loop(params.r_ohm, params.c1_f, params.c2_f, icp, kvco, ndiv, 1 / params.f_ref, f)
    return response.closed_loop(gain), icp, kvco, v


def shaped(f, transfer, ndiv, f_ref, sources):
    """Output S_phi of each source through the loop.

    sources: name -> (kind, spectrum) with kind
      "oscillator"  S_phi of the free-running oscillator          |1 - H|^2 S
      "input"       S_phi at the reference, rad at f_ref           N^2 |H|^2 S
      "current"     S_i into vctrl, A^2/Hz, pump-like              N^2 |H|^2 (2 pi / I_CP)^2 S   (needs "icp")
      "feedback"    S_t of the feedback edge, s^2/Hz               (2 pi N f_ref)^2 |H|^2 S
      "output"      S_t of the output edge after the loop, s^2/Hz  (2 pi N f_ref)^2 S
    """
    transfer = np.asarray(transfer)
    error = np.abs(1 - transfer) ** 2
    closed = np.abs(transfer) ** 2
    f_out = ndiv * f_ref
    out = {}
    for name, entry in sources.items():
        kind, spectrum = entry[0], np.asarray(entry[1], dtype=float)
        if spectrum.shape != np.shape(f) or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
            raise NoiseError(f"source {name}: spectrum shape {spectrum.shape} or values unusable")
        if kind == "oscillator":
            out[name] = error * spectrum
        elif kind == "input":
            out[name] = ndiv ** 2 * closed * spectrum
        elif kind == "current":
            out[name] = ndiv ** 2 * closed * (2 * np.pi / entry[2]) ** 2 * spectrum
        elif kind == "feedback":
            out[name] = (2 * np.pi * f_out) ** 2 * closed * spectrum
        elif kind == "output":
            out[name] = (2 * np.pi * f_out) ** 2 * spectrum
        else:
            raise NoiseError(f"source {name}: unknown kind {kind}")
    return out


def jitter_s(f, s_phi, f_carrier, f_lo=10e3, f_hi=25e6):
    """RMS jitter in s of a one-sided S_phi integrated over f_lo .. f_hi (log-log trapezoids)."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or f.size < 2 or np.any(np.diff(f) <= 0) or np.any(s_phi < 0) \
            or not np.all(np.isfinite(s_phi)):
        raise NoiseError("the spectrum needs rising frequencies and finite, non-negative values")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise NoiseError(f"the spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_lo:.3g} to {f_hi:.3g} Hz")
    grid = np.geomspace(f_lo, f_hi, 4000)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s_phi, 1e-300))))
    variance = np.trapezoid(values, grid)
    return float(np.sqrt(variance) / (2 * np.pi * f_carrier))


def flicker_corner(f, s_slow, s_white):
    """The offset at which the flicker part of the oscillator's S_phi meets its white part; NaN where it
    stays below it over f."""
    f = np.asarray(f, dtype=float)
    ratio = np.asarray(s_slow, dtype=float) / np.asarray(s_white, dtype=float)
    above = np.nonzero(ratio >= 1)[0]
    if above.size == 0:
        return float("nan")
    k = above[-1]
    if k == f.size - 1:
        return float(f[-1])
    a, b = np.log(ratio[k]), np.log(ratio[k + 1])
    return float(np.exp(np.log(f[k]) + (np.log(f[k + 1]) - np.log(f[k])) * a / (a - b)))
