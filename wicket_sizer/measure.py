"""Measurements on sampled responses: what the calculated-against-simulated table reads from ngspice's output.

Every function takes plain arrays (frequency in Hz and a complex response, or a DC sweep) and raises
MeasureError when the figure can't be read (too few points, a crossing that never happens, a value that is not
finite); nothing returns a default in place of a figure.
"""

from __future__ import annotations

import math

import numpy as np


class MeasureError(ValueError):
    """A figure that can't be read from the data given; the message says which and why."""


def _check(f_hz, h) -> tuple[np.ndarray, np.ndarray]:
    f = np.asarray(f_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.size < 3 or f.shape != h.shape:
        raise MeasureError(f"a response needs 3 or more points of frequency and value alike, not {f.shape} and {h.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise MeasureError("the response holds values that are not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    return f, h


def _log_crossing(f: np.ndarray, y: np.ndarray, level: float, k: int) -> float:
    """Frequency where y crosses level between points k and k + 1, linear in y against log f."""
    t = (level - y[k]) / (y[k + 1] - y[k])
    return float(10 ** (math.log10(f[k]) + t * (math.log10(f[k + 1]) - math.log10(f[k]))))


def bw_3db_hz(f_hz, h) -> float:
    """The first frequency at which |h| falls 3 dB (a factor 10^(-3/20)) below its value at the first point."""
    f, h = _check(f_hz, h)
    db = 20 * np.log10(np.abs(h))
    level = db[0] - 3.0
    below = np.flatnonzero(db < level)
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB below {db[0]:.3g} dB up to {f[-1]:.3g} Hz")
    k = int(below[0])
    return _log_crossing(f, db, level, k - 1)


def pair_at_minus_90(f_hz, h) -> tuple[float, float]:
    """(f_p, Q_p) of a lowpass by the rule the project applies to both columns: f_p where the unwrapped phase of h
    first reaches -90 degrees, Q_p = |h(f_p)| / |h(first point)|. For a second-order lowpass these are its pole
    frequency and pole Q exactly."""
    f, h = _check(f_hz, h)
    phase = np.degrees(np.unwrap(np.angle(h)))
    phase -= 360.0 * round(phase[0] / 360.0)
    past = np.flatnonzero(phase <= -90.0)
    if past.size == 0:
        raise MeasureError(f"the phase never reaches -90 degrees up to {f[-1]:.3g} Hz (lowest {phase.min():.1f})")
    k = int(past[0])
    if k == 0:
        raise MeasureError("the phase is at or past -90 degrees at the first point")
    fp = _log_crossing(f, phase, -90.0, k - 1)
    t = (math.log10(fp) - math.log10(f[k - 1])) / (math.log10(f[k]) - math.log10(f[k - 1]))
    mag_db = 20 * np.log10(np.abs(h))
    at_db = mag_db[k - 1] + t * (mag_db[k] - mag_db[k - 1])
    return fp, float(10 ** ((at_db - mag_db[0]) / 20))


def biquad_fit(f_hz, t) -> tuple[float, float]:
    """(f_p, Q_p) of the pole pair of a second-order fit T = (c2 s^2 + c1 s + c0)/(s^2 + d1 s + d0) to sampled T,
    by linear least squares (Levy's form): c2 s^2 + c1 s + c0 - T d1 s - T d0 = T s^2, each equation scaled by
    1/|s|^2 so that no frequency dominates. Then f_p = sqrt(d0)/(2 pi), Q_p = sqrt(d0)/d1. The local loop's
    V2/Vout of Eq. 2.91 of Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology
    (Section 2.8.3) has this form with c2 = 1; the numerator is left free because the real circuit's source
    capacitances at v2 make T at high frequency a capacitive divider rather than 1."""
    f, t = _check(f_hz, t)
    if f.size < 5:
        raise MeasureError("a second-order fit needs 5 or more points")
    s = 2j * np.pi * f
    rows = np.stack([s ** 2, s, np.ones_like(s), -t * s, -t], axis=1)
    rhs = t * s ** 2
    w = 1.0 / np.abs(s) ** 2
    a_mat = np.concatenate([(rows * w[:, None]).real, (rows * w[:, None]).imag])
    b_vec = np.concatenate([(rhs * w).real, (rhs * w).imag])
    scale = np.abs(a_mat).max(axis=0)
    sol, *_ = np.linalg.lstsq(a_mat / scale, b_vec, rcond=None)
    d1, d0 = (sol / scale)[3:]
    if not (d1 > 0 and d0 > 0):
        raise MeasureError(f"the fit gives d1 = {d1:.3g}, d0 = {d0:.3g}: no stable pole pair")
    w_p = math.sqrt(d0)
    return w_p / (2 * math.pi), w_p / d1


def least_magnitude_hz(f_hz, h) -> float:
    """The frequency of the least |h| strictly inside the sweep (an end point is no minimum: it raises)."""
    f, h = _check(f_hz, h)
    k = int(np.argmin(np.abs(h)))
    if k == 0 or k == f.size - 1:
        raise MeasureError(f"|h| is least at the sweep's end ({f[k]:.3g} Hz): no dip inside the sweep")
    return float(f[k])


def crossing(x, y, level: float, start: int, step: int) -> float:
    """The x at which y first crosses level walking from index start by step (+1 or -1), linear between points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or not 0 <= start < x.size or step not in (1, -1):
        raise MeasureError("crossing needs two equal 1-D arrays, a start inside them and a step of +1 or -1")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(x))):
        raise MeasureError("the data hold values that are not finite")
    above = y[start] > level
    k = start
    while 0 <= k + step < x.size:
        if (y[k + step] > level) != above:
            t = (level - y[k]) / (y[k + step] - y[k])
            return float(x[k] + t * (x[k + step] - x[k]))
        k += step
    raise MeasureError(f"no crossing of {level:g} from x = {x[start]:g} toward {'higher' if step > 0 else 'lower'} x")


def gain_edges(vin, vout, lo: float, hi: float, mid_v: float) -> tuple[float, float]:
    """The input range about mid_v over which the incremental gain (central differences of one sweep) stays
    within [lo, hi]: the last points inside on either side, as the window bench reads them."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("the sweep holds values that are not finite")
    if vin.shape != vout.shape or vin.size < 5 or np.any(np.diff(vin) <= 0):
        raise MeasureError("a sweep needs 5 or more rising input points and as many outputs")
    if not np.all(np.isfinite(vout)):
        raise MeasureError("the sweep holds values that are not finite")
    gain = np.full(vin.size, np.nan)
    gain[1:-1] = (vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2])
    inside = (gain >= lo) & (gain <= hi)
    k_mid = int(np.argmin(np.abs(vin - mid_v)))
    if not inside[k_mid]:
        raise MeasureError(f"the gain at {vin[k_mid]:g} V ({gain[k_mid]:.5g}) is outside {lo:g} to {hi:g}")
    k = k_mid
    while k - 1 >= 1 and inside[k - 1]:
        k -= 1
    if k - 1 < 1:
        raise MeasureError("the gain stays inside the bars to the sweep's low end: its edge is not in the sweep")
    low_edge = vin[k]
    k = k_mid
    while k + 1 <= vin.size - 2 and inside[k + 1]:
        k += 1
    if k + 1 > vin.size - 2:
        raise MeasureError("the gain stays inside the bars to the sweep's high end: its edge is not in the sweep")
    return float(low_edge), float(vin[k])
