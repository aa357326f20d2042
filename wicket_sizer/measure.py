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


# A second-order loop T = wn^2/(s (s + 2 zeta wn)) closes to wn^2/(s^2 + 2 zeta wn s + wn^2): its closed loop peaks
# only for zeta < 1/sqrt(2), that is a phase margin under this figure, in degrees.
NO_PEAKING_PM_DEG = math.degrees(math.atan(2 / math.sqrt(2) / math.sqrt(math.sqrt(2.0) - 1.0)))


def second_order_margin(zeta: float) -> tuple[float, float]:
    """(phase margin deg, crossover over wn) of the loop T = wn^2/(s (s + 2 zeta wn)): the crossover is
    wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2) and the margin atan(2 zeta / that ratio)."""
    if not (math.isfinite(zeta) and zeta > 0):
        raise MeasureError(f"a damping ratio must be positive and finite, not {zeta!r}")
    ratio = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / ratio)), ratio


def margin_from_peaking(f_hz, h) -> dict[str, float]:
    """The phase margin and crossover implied by a closed loop's peaking, read as a second-order loop's: the peak
    Mp = max |h|/|h(first point)| gives zeta (Mp = 1/(2 zeta sqrt(1 - zeta^2))), the peak's frequency
    fr = fn sqrt(1 - 2 zeta^2) gives fn, and `second_order_margin` the margin and crossover. A response that does
    not peak says only that the margin is at least NO_PEAKING_PM_DEG: it raises, as does a peak at the sweep's
    last point (the peak is not in the sweep)."""
    f, h = _check(f_hz, h)
    mag = np.abs(h) / np.abs(h[0])
    k = int(np.argmax(mag))
    if k == 0 or mag[k] <= 1.0:
        raise MeasureError(f"the closed loop does not peak: the margin is only known to exceed "
                           f"{NO_PEAKING_PM_DEG:.1f} degrees")
    if k == f.size - 1:
        raise MeasureError(f"|h| is greatest at the sweep's end ({f[k]:.3g} Hz): the peak is not in the sweep")
    # The peak between its neighbours: a parabola in log f through the three points.
    x = np.log10(f[k - 1:k + 2])
    y = mag[k - 1:k + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    dx = -b / (2 * a) if a < 0 else 0.0
    dx = min(max(dx, x[0] - x[1]), x[2] - x[1])
    mp = float(a * dx * dx + b * dx + c)
    fr = float(10 ** (x[1] + dx))
    zeta = math.sqrt((1 - math.sqrt(1 - 1 / mp ** 2)) / 2)
    pm, ratio = second_order_margin(zeta)
    fn = fr / math.sqrt(1 - 2 * zeta ** 2)
    return {"pm_deg": pm, "f_c_hz": fn * ratio, "peak": mp, "f_peak_hz": fr, "zeta": zeta}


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


# ---------------------------------------------------------------------------------------------------------------
# Harmonic distortion of a periodic record (the tran bench's thd_db row). Not from the dissertation: the usual
# definition, THD = sqrt(|V2|^2 + ... + |Vn|^2) / |V1| of the output's harmonic amplitudes Vk.

STEP_TOLERANCE = 1e-6     # largest spread of the time steps, relative to their mean: a uniform record
PERIOD_TOLERANCE = 1e-5   # samples a period must be a whole number to this, relative (f0 read to 6 digits)


def harmonic_amplitudes(t_s, v, f0_hz: float, periods: int, harmonics: int = 10,
                        skip_periods: int = 0) -> np.ndarray:
    """Complex peak amplitudes of harmonics 1 to `harmonics` of f0 in the `periods` whole periods of v that end
    `skip_periods` periods before the record's last sample. One DFT of those samples, no window: with a uniform
    step and a whole number S of samples a period, harmonic k falls exactly in bin k x periods. Raises MeasureError
    on a record that is garbled (shapes, values not finite, time not rising), not uniform, whose step is not a
    whole fraction of the period, too coarse for the highest harmonic, or too short."""
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError(f"a record needs 2 or more times and as many values, not {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the record holds values that are not finite")
    whole = (int, np.integer)
    if not (isinstance(periods, whole) and periods >= 1 and isinstance(harmonics, whole) and harmonics >= 2
            and isinstance(skip_periods, whole) and skip_periods >= 0):
        raise MeasureError(f"periods {periods!r} >= 1, harmonics {harmonics!r} >= 2, skip_periods "
                           f"{skip_periods!r} >= 0, whole numbers")
    if not (math.isfinite(f0_hz) and f0_hz > 0):
        raise MeasureError(f"the fundamental {f0_hz!r} Hz is not a positive frequency")
    steps = np.diff(t)
    if np.any(steps <= 0):
        raise MeasureError("time must rise from sample to sample")
    dt = (t[-1] - t[0]) / (t.size - 1)
    spread = float(np.max(np.abs(steps - dt)) / dt)
    if spread > STEP_TOLERANCE:
        raise MeasureError(f"the record is not uniformly sampled: its steps spread by {spread:.3g} of their mean")
    per_period = 1.0 / (f0_hz * dt)
    s = round(per_period)
    if s < 1 or abs(per_period - s) > PERIOD_TOLERANCE * s:
        raise MeasureError(f"the step {dt:.6g} s is no whole fraction of the period {1 / f0_hz:.6g} s "
                           f"({per_period:.8g} samples a period)")
    if s <= 2 * harmonics:
        raise MeasureError(f"{s} samples a period can't hold harmonic {harmonics} (it needs more than {2 * harmonics})")
    n = periods * s
    end = t.size - skip_periods * s
    if end - n < 0:
        raise MeasureError(f"the record holds {t.size} samples, {t.size / s:.3g} periods of {s}; "
                           f"{periods + skip_periods} periods are needed")
    spectrum = np.fft.rfft(v[end - n:end]) * (2.0 / n)
    return spectrum[[k * periods for k in range(1, harmonics + 1)]]


def thd_db(t_s, v, f0_hz: float, periods: int, harmonics: int = 10) -> float:
    """Total harmonic distortion in dB, 20 log10(sqrt(sum of |Vk|^2, k = 2..harmonics) / |V1|), of the last
    `periods` whole periods of a uniformly sampled record (harmonic_amplitudes). Raises MeasureError where those
    can't be read, and where the fundamental or the harmonics are nil (no figure in dB)."""
    a = np.abs(harmonic_amplitudes(t_s, v, f0_hz, periods, harmonics))
    if not a[0] > 0:
        raise MeasureError(f"the record holds no fundamental at {f0_hz:.6g} Hz")
    ratio = float(np.sqrt(np.sum(a[1:] ** 2)) / a[0])
    if not ratio > 0:
        raise MeasureError("the record holds no harmonic at all: no THD in dB")
    return 20.0 * math.log10(ratio)


def harmonic_drift(t_s, v, f0_hz: float, periods: int, harmonics: int = 10) -> float:
    """How far the record has yet to settle: the largest change of any harmonic 1 to `harmonics` (complex amplitude)
    from the `periods` periods before the last `periods` to the last, relative to the last fundamental."""
    last = harmonic_amplitudes(t_s, v, f0_hz, periods, harmonics)
    before = harmonic_amplitudes(t_s, v, f0_hz, periods, harmonics, skip_periods=periods)
    if not abs(last[0]) > 0:
        raise MeasureError(f"the record holds no fundamental at {f0_hz:.6g} Hz")
    return float(np.max(np.abs(last - before)) / abs(last[0]))


def read_points(text: str, name: str, count: int = 3) -> list[float]:
    """The values of the `name = value` lines a bench printed, in order; any other count than `count`, or a value
    that does not parse or is not finite, raises MeasureError."""
    values = []
    for line in text.splitlines():
        key, sep, rest = line.partition("=")
        if sep and key.strip() == name:
            try:
                v = float(rest.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"unparsed {name} line: {line.strip()}") from None
            if not np.isfinite(v):
                raise MeasureError(f"{name} = {v} is no figure")
            values.append(v)
    if len(values) != count:
        raise MeasureError(f"the bench printed {len(values)} values of {name}, not {count}")
    return values


# ---------------------------------------------------------------------------------------------------------------
# The active inductor's port impedance: the equivalent circuit of Fig. 2-11(c) of Design of Radio-Frequency
# Filters and Oscillators in Deep-Submicron CMOS Technology (R_p, C_p and L_eq in series with r_s, in parallel)
# read from a sampled Z(j w).

# The band of the fit around the resonance, as factors of the f_R that a first pass reads.
INDUCTOR_BAND = (0.1, 2.0)
INDUCTOR_MIN_POINTS = 12


def _inductor_levy(f: np.ndarray, z: np.ndarray, weight: np.ndarray) -> np.ndarray:
    """(b1, b0, a1, a0) of Z = (b1 s + b0) / (s^2 + a1 s + a0) (Eq. 2.7's form) by linear least squares:
    b1 s + b0 - a1 s Z - a0 Z = s^2 Z, each equation times weight."""
    s = 2j * np.pi * f
    rows = np.stack([s, np.ones_like(s), -s * z, -z], axis=1) * weight[:, None]
    rhs = s ** 2 * z * weight
    a_mat = np.concatenate([rows.real, rows.imag])
    b_vec = np.concatenate([rhs.real, rhs.imag])
    scale = np.abs(a_mat).max(axis=0)
    sol, *_ = np.linalg.lstsq(a_mat / scale, b_vec, rcond=None)
    return sol / scale


def inductor_fit(f_hz, z_ohm, band: tuple[float, float] = INDUCTOR_BAND, negative_rp: bool = False
                 ) -> dict[str, float]:
    """L_eq (H), r_s (ohm), R_p (ohm), C_p (F), f_R (Hz) and Q_R of the equivalent circuit fitted to a sampled
    port impedance. Z = (1/C_p)(s + r_s/L_eq) / (s^2 + s (r_s/L_eq + 1/(R_p C_p)) + (1 + r_s/R_p)/(L_eq C_p))
    (Eq. 2.7) is fitted by Levy's linear least squares with Sanathanan-Koerner reweighting (three passes) over the
    band band[0] f_R to band[1] f_R around the f_R of a first fit over the whole sweep; then C_p = 1/b1, r_s/L_eq =
    b0/b1, 1/(R_p C_p) = a1 - b0/b1, L_eq = 1/(C_p a0 - b0/(b1 R_p)), omega_R = sqrt(a0) and Q_R = sqrt(a0)/a1
    (Eq. 2.8). A sweep that does not hold the band, too few points in it, or elements that are not positive
    raise MeasureError. negative_rp=True takes a negative R_p (a loop lag that cancels more than the port's own
    conductance, Eq. 2.35 of Section 2.5.3, with Q_R still positive) as a figure; a non-positive Q_R still raises."""
    f, z = _check(f_hz, z_ohm)
    if f.size < INDUCTOR_MIN_POINTS:
        raise MeasureError(f"an inductor fit needs {INDUCTOR_MIN_POINTS} or more points, not {f.size}")

    def fit(ff, zz):
        weight = 1.0 / np.abs(2j * np.pi * ff) ** 2 / np.abs(zz)
        b1 = b0 = a1 = a0 = math.nan
        for _ in range(3):
            b1, b0, a1, a0 = _inductor_levy(ff, zz, weight)
            s = 2j * np.pi * ff
            den = np.abs(s ** 2 + a1 * s + a0)
            if not np.all(np.isfinite(den)) or np.any(den == 0):
                break
            weight = 1.0 / den / np.abs(zz)
        return b1, b0, a1, a0

    b1, b0, a1, a0 = fit(f, z)
    if not (a0 > 0):
        raise MeasureError(f"the whole-sweep fit gives a0 = {a0:.3g}: no resonance")
    f_r0 = math.sqrt(a0) / (2 * math.pi)
    lo, hi = band[0] * f_r0, band[1] * f_r0
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise MeasureError(f"the sweep ({f[0]:.4g} to {f[-1]:.4g} Hz) does not hold the fit's band {lo:.4g} to "
                           f"{hi:.4g} Hz around f_R {f_r0:.4g} Hz")
    inside = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    if int(inside.sum()) < INDUCTOR_MIN_POINTS:
        raise MeasureError(f"{int(inside.sum())} points in the band {lo:.4g} to {hi:.4g} Hz, fewer than "
                           f"{INDUCTOR_MIN_POINTS}")
    b1, b0, a1, a0 = fit(f[inside], z[inside])
    if not (b1 > 0 and b0 >= 0 and a0 > 0):
        raise MeasureError(f"the fit gives b1 = {b1:.3g}, b0 = {b0:.3g}, a0 = {a0:.3g}: no inductor's form")
    cp_f = 1.0 / b1
    w_z = b0 / b1
    g_p = cp_f * (a1 - w_z)
    if not (a1 > 0):
        raise MeasureError(f"the fit gives a1 = {a1:.3g} 1/s: Q_R is not positive")
    if not (g_p > 0 or (negative_rp and g_p < 0)):
        raise MeasureError(f"the fit gives 1/(R_p C_p) = {a1 - w_z:.3g} 1/s: no positive R_p")
    l_h = 1.0 / (cp_f * a0 - g_p * w_z)
    if not (l_h > 0):
        raise MeasureError(f"the fit gives L_eq = {l_h:.3g} H")
    w_r = math.sqrt(a0)
    return {"l_h": l_h, "rs_ohm": w_z * l_h, "rp_ohm": 1.0 / g_p, "cp_f": cp_f, "f_r_hz": w_r / (2 * math.pi),
            "q_r": w_r / a1}


def read_impedance(path) -> tuple[np.ndarray, np.ndarray]:
    """(f in Hz, Z in ohm) from an ngspice wrdata file of the port's voltage under a 1 A ac current, written with
    `set wr_singlescale` and `set wr_vecnames`: a line of names, then frequency, Re v, Im v on each line. A missing
    file, a line that does not parse or has another count of columns, or too few points raise MeasureError."""
    from pathlib import Path
    p = Path(path)
    try:
        lines = [line for line in p.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"no impedance sweep at {p}") from None
    rows = []
    for line in lines:
        parts = line.split()
        if parts[0].lower().startswith(("freq", "frequency")):
            continue   # the vector names of `set wr_vecnames`
        try:
            values = [float(x) for x in parts]
        except ValueError:
            raise MeasureError(f"{p}: unparsed line: {line.strip()[:80]}") from None
        if len(values) != 3:
            raise MeasureError(f"{p}: a line of {len(values)} columns, not 3: {line.strip()[:80]}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{p}: {len(rows)} points, too few for a sweep")
    a = np.array(rows)
    return a[:, 0], a[:, 1] + 1j * a[:, 2]
