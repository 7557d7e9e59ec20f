"""Settling and overshoot of the loop's steps, the one definition for the model and the transistor loop.

Frequency step: each feedback period gives N/T_fb at its closing edge, N being the ratio that the divider
counted in it. Of the periods that open after the step, settling ends at the last one outside the band around the final frequency N*f_ref (500 kHz), and overshoot is the largest excursion beyond
that frequency, away from the start, in % of the step. Phase step: each reference cycle gives the feedback
edge's offset from its reference edge. Settling ends at the last cycle outside 2 % of the step around the
final offset, and overshoot is the largest excursion beyond the final offset, away from the start, in % of
the step.
"""

import numpy as np

FREQUENCY_BAND_HZ = 500e3
PHASE_BAND = 0.02


class SettlingError(ValueError):
    pass


def feedback_frequency(edges, ndiv):
    """(times, N/T_fb) of each feedback period, at its closing edge; ndiv is one value or one per edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise SettlingError("three or more finite feedback edges are needed")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise SettlingError("feedback edges must rise")
    ndiv = np.broadcast_to(np.asarray(ndiv, dtype=float), edges.shape)[1:]
    return edges[1:], ndiv / periods


def last_outside(times, values, final, band):
    """Time of the last sample outside final +- band; None when every sample lies inside."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size == 0 or not np.all(np.isfinite(values)):
        raise SettlingError("times and values differ in length, are empty or are not finite")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return None
    if outside[-1] == values.size - 1:
        raise SettlingError("the last sample is still outside the band: the run ends before settling")
    return float(times[outside[-1]])


def frequency_settling(edges, ndiv, target_hz, t_event, band_hz=FREQUENCY_BAND_HZ):
    """Seconds from t_event to the end of the last feedback period outside target +- band (0 when none).

    Only periods that open after t_event count."""
    times, f = feedback_frequency(edges, ndiv)
    later = np.asarray(edges, dtype=float)[:-1] >= t_event
    if np.count_nonzero(later) < 3:
        raise SettlingError("fewer than three feedback periods after the event")
    last = last_outside(times[later], f[later], target_hz, band_hz)
    return 0.0 if last is None else last - t_event


def overshoot_pct(values, start, final):
    """Largest excursion beyond final, away from start, in % of the step (0 when it never passes final)."""
    values = np.asarray(values, dtype=float)
    step = final - start
    if step == 0 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SettlingError("a step of zero, or no finite values")
    beyond = (values - final) / step
    return float(max(beyond.max(), 0.0) * 100)


def phase_settling(times, offsets, step, t_event, band=PHASE_BAND, final=None):
    """Seconds from t_event to the last cycle whose offset lies outside band*|step| of the final offset.

    final defaults to the mean of the last quarter of the cycles after the event.
    """
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    later = times > t_event
    if np.count_nonzero(later) < 8 or step == 0:
        raise SettlingError("eight or more cycles after the event and a step are needed")
    tail = offsets[later][-max(2, np.count_nonzero(later) // 4):]
    final = float(np.mean(tail)) if final is None else final
    last = last_outside(times[later], offsets[later], final, band * abs(step))
    return 0.0 if last is None else last - t_event
