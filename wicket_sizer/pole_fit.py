"""Pole Q of the lowpass at each tuned cutoff: the tune bench's post (`python -m wicket_sizer.pole_fit`).

signoff runs it in the project's root after each run of the lowpass's tune bench, with SIGNOFF_DIR the run's folder,
where the deck wrote two files after tuning IBIAS to each programmed cutoff: tune_lo.txt (fc_lo) and tune_hi.txt
(fc_hi), each wrdata's columns `frequency hr hi` (with wr_singlescale and wr_vecnames; hr and hi the real and
imaginary parts of v(out) under an ac 1 input, so Vout/Vin itself) of the tuning steps' own sweep (`ac dec 40 1e3 1e10`). It prints
`q_p = X` (6 significant digits) once a file, tune_lo.txt first: the spec row q_p of signoff/lowpass.limits.toml,
"quality factor of the pole pair fitted to Vout/Vin from f_c / 3 to 3 f_c, at each tuned cutoff (Butterworth 0.707
within 10 %)", min 0.64, max 0.78 (figure tune.q_p). For each file: H_0 = |H| at the sweep's first point, f_c the
first frequency where |H| falls to H_0 / sqrt 2 (interpolated in log f between sweep points), then the pole pair of
H(s) = H_0 w_p^2 / (s^2 + s w_p / Q_p + w_p^2) fitted over f_c / 3 to 3 f_c (fit_pole_pair). It exits 2, with the
reason on stderr and no figure at all, when either file is missing, empty or garbled (a line that does not parse, a
missing column, a value that is not finite), its response never falls to H_0 / sqrt 2 in the sweep, the sweep does
not hold the band or holds fewer than MIN_POINTS points in it, or the fit is refused (a coefficient of 1/H that is
not positive: no stable pole pair of that form). A folder may be given as the one argument in place of SIGNOFF_DIR.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from .ngspice import NgspiceError, read_columns

FILES = ("tune_lo.txt", "tune_hi.txt")   # fc_lo, then fc_hi: the order the figures are printed in
COLUMNS = ["frequency", "hr", "hi"]       # Hz, Re v(out), Im v(out) under an ac 1 input
BAND = (1.0 / 3.0, 3.0)                   # the fit's band, as factors of f_c (the spec row's f_c / 3 to 3 f_c)
MIN_POINTS = 8                            # the bench's 40 points a decade put 39 in the band
EDGE = 1e-9                               # relative slack at the band's edges (f printed to 9 digits)


class PoleFitError(ValueError):
    """A response that can't give a pole Q; the message says which file or which step and why."""


def read_response(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """(f in Hz, H = hr + j hi) from wrdata's file with the columns `frequency hr hi`."""
    path = Path(path)
    try:
        columns = read_columns(path, COLUMNS)
    except FileNotFoundError:
        raise PoleFitError(f"{path.name} is missing: the deck did not write it") from None
    except OSError as err:
        raise PoleFitError(f"{path.name} can't be read: {err}") from None
    except NgspiceError as err:
        raise PoleFitError(f"{path.name}: garbled: {err}") from None
    f_hz = np.array(columns["frequency"], dtype=float)
    h = np.array(columns["hr"], dtype=float) + 1j * np.array(columns["hi"], dtype=float)
    if f_hz.size == 0:
        raise PoleFitError(f"{path.name}: no points under its header")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(h))):
        raise PoleFitError(f"{path.name}: values that are not finite (first at line "
                           f"{int(np.flatnonzero(~(np.isfinite(f_hz) & np.isfinite(h)))[0]) + 2})")
    return f_hz, h


def _check(f_hz, h) -> tuple[np.ndarray, np.ndarray]:
    f = np.asarray(f_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.size < 3 or f.shape != h.shape:
        raise PoleFitError(f"a response needs 3 or more points of frequency and value alike, not {f.shape} and "
                           f"{h.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise PoleFitError("the response holds values that are not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise PoleFitError("frequencies must be positive and rise")
    if not abs(h[0]) > 0:
        raise PoleFitError(f"|H| is 0 at the sweep's first point ({f[0]:.4g} Hz): no DC gain")
    return f, h


def f3db_hz(f_hz, h) -> float:
    """f_c: the first frequency where |H| falls to H_0 / sqrt 2, H_0 = |H| at the sweep's first point; linear in
    dB against log f between the two sweep points either side. A response that stays above raises PoleFitError."""
    f, h = _check(f_hz, h)
    # Not from the dissertation: the spec's own definition of the cutoff (signoff/lowpass.limits.toml, row cutoff),
    # |H(f_c)| = H_0 / sqrt 2, read in dB as 20 log10 |H| = 20 log10 H_0 - 10 log10 2.
    mag_db = 20.0 * np.log10(np.abs(h))
    level_db = mag_db[0] - 10.0 * math.log10(2.0)
    below = np.flatnonzero(mag_db <= level_db)
    if below.size == 0:
        raise PoleFitError(f"no -3 dB point: |H| never falls to H_0 / sqrt 2 ({level_db:.4g} dB) from "
                           f"{f[0]:.4g} to {f[-1]:.4g} Hz")
    k = int(below[0])
    # Between points k - 1 and k: the fraction t of the step at which the dB level is met, then f by log f.
    t = (level_db - mag_db[k - 1]) / (mag_db[k] - mag_db[k - 1])
    return float(10 ** (math.log10(f[k - 1]) + t * (math.log10(f[k]) - math.log10(f[k - 1]))))


def fit_pole_pair(f_hz, h) -> dict[str, float]:
    """f3db_hz (f_c), f_p_hz, q_p and h0 (|H| at the first point) of a sampled lowpass Vout/Vin.

    The pole pair is that of H(s) = H_0 w_p^2 / (s^2 + s w_p / Q_p + w_p^2) fitted to the points from f_c / 3 to
    3 f_c: 1/H = a2 s^2 + a1 s + a0 with real a0, a1, a2 by linear least squares (real and imaginary parts stacked),
    each equation times |H| so that every point counts by its relative error; then w_p = sqrt(a0 / a2) and
    Q_p = sqrt(a0 a2) / a1. Raises PoleFitError where f_c can't be read, the sweep does not hold the band, fewer
    than MIN_POINTS points lie in it, or a0, a1 or a2 is not positive (no stable pole pair of that form)."""
    f, h = _check(f_hz, h)
    fc_hz = f3db_hz(f, h)
    lo_hz, hi_hz = BAND[0] * fc_hz, BAND[1] * fc_hz
    if f[0] > lo_hz * (1 + EDGE) or f[-1] < hi_hz * (1 - EDGE):
        raise PoleFitError(f"the sweep ({f[0]:.4g} to {f[-1]:.4g} Hz) does not hold the fit's band {lo_hz:.4g} to "
                           f"{hi_hz:.4g} Hz (f_c {fc_hz:.6g} Hz)")
    inside = (f >= lo_hz * (1 - EDGE)) & (f <= hi_hz * (1 + EDGE))
    points = int(inside.sum())
    if points < MIN_POINTS:
        raise PoleFitError(f"{points} points in the band {lo_hz:.4g} to {hi_hz:.4g} Hz, fewer than {MIN_POINTS}")
    fb, hb = f[inside], h[inside]
    # Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology, Section 2.8.3, Eq. 2.99's
    # form divided by its constant term: H = H_0 w_p^2 / (s^2 + s w_p / Q_p + w_p^2), so
    # 1/H = s^2 / (H_0 w_p^2) + s / (H_0 w_p Q_p) + 1 / H_0 = a2 s^2 + a1 s + a0.
    # s in units of w_c = 2 pi f_c (x = s / w_c = j f / f_c) keeps the columns of one size; a2 and a1 below are
    # a2 w_c^2 and a1 w_c, which leave Q_p unchanged and w_p = w_c sqrt(a0 / a2).
    x = 1j * fb / fc_hz
    weight = np.abs(hb)                                      # relative error of the model at each point
    rows = np.stack([x ** 2, x, np.ones_like(x)], axis=1) * weight[:, None]
    rhs = weight / hb
    a_mat = np.concatenate([rows.real, rows.imag])
    b_vec = np.concatenate([rhs.real, rhs.imag])
    (a2, a1, a0), *_ = np.linalg.lstsq(a_mat, b_vec, rcond=None)
    if not (a0 > 0 and a1 > 0 and a2 > 0):
        raise PoleFitError(f"the fit of 1/H = a2 s^2 + a1 s + a0 gives a2 = {a2:.4g}, a1 = {a1:.4g}, a0 = {a0:.4g} "
                           "(s in units of 2 pi f_c): not all positive, no stable pole pair of that form")
    # Section 2.8.3, Eq. 2.100's w_p and Q_p read from the coefficients: w_p^2 = a0 / a2, Q_p = sqrt(a0 a2) / a1.
    f_p_hz = fc_hz * math.sqrt(a0 / a2)
    q_p = math.sqrt(a0 * a2) / a1
    return {"f3db_hz": fc_hz, "f_p_hz": f_p_hz, "q_p": q_p, "h0": float(abs(h[0])), "points": points}


def figures(folder: Path) -> list[dict[str, float]]:
    """fit_pole_pair of each file of FILES in folder, in that order; raises PoleFitError, naming the file, where
    any of them gives no figure."""
    found = []
    for name in FILES:
        f_hz, h = read_response(Path(folder) / name)
        try:
            found.append(fit_pole_pair(f_hz, h))
        except PoleFitError as err:
            raise PoleFitError(f"{name}: {err}") from None
    return found


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    where = args[0] if len(args) == 1 else os.environ.get("SIGNOFF_DIR") if not args else None
    if not where:
        print("pole_fit: give the run's folder as the one argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        fits = figures(Path(where))
    except PoleFitError as err:
        print(f"pole_fit: {where}: {err}", file=sys.stderr)
        return 2
    for fit in fits:
        print(f"q_p = {fit['q_p']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
