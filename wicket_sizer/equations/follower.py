"""The all-NMOS-II follower's equations: bias ratios, dc gain, local loop and the whole circuit's response.

Source: "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology", Section 2.8
(Sections 2.8.1 to 2.8.4, Eqs. 2.76 to 2.100, Table 2-3); below "Section 2.8.x, Eq. 2.yy" cites that text.
The Miller branch (CC in series with RZ, and a bridging capacitance) in `cc_rz_polys` is the project's own
extension of the node analysis of Eq. 2.99, not the dissertation's.

Every quantity is a float in SI units, its unit in its name (gm_s, c1_f, rs2_ohm, f_hz). Polynomials in s are
numpy arrays, highest power first. A non-finite or negative conductance, capacitance, resistance or current
raises ValueError naming it.
"""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from . import finite as _finite, nonneg as _nonneg, positive as _positive

# Highest frequency the response searches look at, in Hz.
F_MAX_HZ = 1e12
# Points a decade of the search grids.
POINTS_PER_DECADE = 400
# A root counts as one of a complex pair when |Im p| exceeds this fraction of |p| (a real double root comes out
# of np.roots with |Im p| / |p| near 1e-8; a pair of Q_p = 0.5 + 1e-9 has |Im p| / |p| near 6e-5).
COMPLEX_ROOT_REL = 1e-6
# 3 dB below the dc value: a factor 1/sqrt(2) in |T|.
MINUS_3DB = 1.0 / math.sqrt(2.0)


def _poly(name: str, coeffs) -> np.ndarray:
    p = np.atleast_1d(np.asarray(coeffs, dtype=float))
    if p.ndim != 1 or p.size == 0 or not np.all(np.isfinite(p)):
        raise ValueError(f"{name} must be a non-empty 1-D array of finite coefficients")
    if not np.any(p):
        raise ValueError(f"{name} must not be the zero polynomial")
    return p


# ---------------------------------------------------------------------------------------------------------------
# Section 2.8.1: bias ratios and the dc gain


def eq_2_76_w4_over_w3(i1_a: float, i2_a: float, i3_a: float) -> float:
    """Section 2.8.1, Eq. 2.76: W4/W3 = (I1 + I2)/I3 (M3 and M4 at one length)."""
    i1_a, i2_a, i3_a = _positive("i1_a", i1_a), _positive("i2_a", i2_a), _positive("i3_a", i3_a)
    return (i1_a + i2_a) / i3_a


def eq_2_77_rs2_ohm(rs1_ohm: float, i1_a: float, i2_a: float, i3_a: float) -> float:
    """Section 2.8.1, Eq. 2.77: RS1 (I1 + I2) = RS2 I3, so that VS4 = VS3; returns RS2."""
    rs1_ohm = _nonneg("rs1_ohm", rs1_ohm)
    i1_a, i2_a, i3_a = _positive("i1_a", i1_a), _positive("i2_a", i2_a), _positive("i3_a", i3_a)
    return rs1_ohm * (i1_a + i2_a) / i3_a


def eq_2_84_dvgs_dvds(gds_s: float, vod_v: float, ids_a: float) -> float:
    """Section 2.8.1, Eq. 2.84 as printed: dVgs/dVds = -gds Vod / (2 Ids) at constant Ids (square law)."""
    gds_s, vod_v, ids_a = _nonneg("gds_s", gds_s), _positive("vod_v", vod_v), _positive("ids_a", ids_a)
    return -gds_s * vod_v / (2.0 * ids_a)


def dvgs_dvds_general(gds_s: float, gm_s: float) -> float:
    """dVgs/dVds = -gds/gm for a device held at constant current: the general form of Section 2.8.1, Eq. 2.84,
    equal to the printed -gds Vod / (2 Ids) when gm = 2 Ids/Vod (square law); holds for any I-V law."""
    gds_s, gm_s = _nonneg("gds_s", gds_s), _positive("gm_s", gm_s)
    return -gds_s / gm_s


def gain_deviation_eqs_2_84_to_2_88(k1: float, k3: float, k4: float, gds_mb_s: float, gm1_s: float) -> float:
    """A_V - 1 by the chain of Section 2.8.1, Eqs. 2.84 to 2.88, when M3 and M4 do not shift equally.

    The project's reading of Eqs. 2.84 to 2.88, with k = dVgs/dVds of each device (k3 for M3, whose Vds is Vout;
    k4 for M4, whose Vds is V2; k1 for M1 and M2), for a unit step of Vin (so Vout and V2 step by about 1):
    dV3 = k3 and dV4 = k4 (Eq. 2.85 with each device's own figure); dVds1 - dVds2 = dV4 - dV3 = k4 - k3
    (Eq. 2.86); dI1 - dI2 = -gds_MB (k4 - k3) (channel-length modulation of the matched MB1 and MB2);
    d(Vgs1 - Vgs2) = (dI1 - dI2)/gm1 + k1 (k4 - k3); and A_V - 1 = d(Vgs1 - Vgs2) (Eq. 2.88). So
    A_V - 1 = (k4 - k3)(k1 - gds_MB/gm1), zero when k3 = k4 (Eq. 2.87).
    """
    k1, k3, k4 = _finite("k1", k1), _finite("k3", k3), _finite("k4", k4)
    gds_mb_s, gm1_s = _nonneg("gds_mb_s", gds_mb_s), _positive("gm1_s", gm1_s)
    d_vds_diff = k4 - k3  # Eq. 2.86: dVds1 - dVds2
    d_i_diff_a = -gds_mb_s * d_vds_diff  # MB1 drains at V4, MB2 at V3
    return d_i_diff_a / gm1_s + k1 * d_vds_diff  # Eq. 2.88: A_V - 1 = d(Vgs1 - Vgs2)


# ---------------------------------------------------------------------------------------------------------------
# Section 2.8.3: the local loop from Vout to V2


def eq_2_91_t(s: complex, gm1_s: float, gm4_s: float, cgs1_f: float, c4_f: float) -> complex:
    """Section 2.8.3, Eq. 2.91: V2/Vout of the local loop at the complex frequency s (rad/s)."""
    s = complex(s)
    if not (math.isfinite(s.real) and math.isfinite(s.imag)):
        raise ValueError(f"s must be finite, not {s!r}")
    gm1_s, gm4_s = _positive("gm1_s", gm1_s), _positive("gm4_s", gm4_s)
    cgs1_f, c4_f = _positive("cgs1_f", cgs1_f), _positive("c4_f", c4_f)
    w0_sq = gm1_s * gm4_s / (cgs1_f * c4_f)
    return (s * s + s * gm1_s / cgs1_f + w0_sq) / (s * s + s * 2.0 * gm1_s / cgs1_f + w0_sq)


def eq_2_92_local_loop(gm1_s: float, gm4_s: float, cgs1_f: float, c4_f: float) -> tuple[float, float, float]:
    """Section 2.8.3, Eq. 2.92: (f_p1_hz, q_p1, q_z1) of the local loop; Q_z1 = 2 Q_p1."""
    gm1_s, gm4_s = _positive("gm1_s", gm1_s), _positive("gm4_s", gm4_s)
    cgs1_f, c4_f = _positive("cgs1_f", cgs1_f), _positive("c4_f", c4_f)
    w_p1 = math.sqrt(gm1_s * gm4_s / (cgs1_f * c4_f))
    q_z1 = math.sqrt(gm4_s * cgs1_f / (gm1_s * c4_f))
    return w_p1 / (2.0 * math.pi), 0.5 * q_z1, q_z1


# ---------------------------------------------------------------------------------------------------------------
# Section 2.8.3: the components of Fig. 2-39


def eq_2_94_gm3_eff_s(gm3_s: float, rs2_ohm: float) -> float:
    """Section 2.8.3, Eq. 2.94: g'm3 = gm3 / (1 + gm3 RS2), M3 degenerated by RS2."""
    gm3_s, rs2_ohm = _nonneg("gm3_s", gm3_s), _nonneg("rs2_ohm", rs2_ohm)
    return gm3_s / (1.0 + gm3_s * rs2_ohm)


def eq_2_95_g3_s(gds_mb2_s: float) -> float:
    """Section 2.8.3, Eq. 2.95: g3 = gds,MB2 (gds2 is counted on its own)."""
    return _nonneg("gds_mb2_s", gds_mb2_s)


def eq_2_96_cgs3_eff_f(cgs3_f: float, rs2_ohm: float, gm3_s: float) -> float:
    """Section 2.8.3, Eq. 2.96, the low-frequency form printed: C'gs3 = Cgs3 / (1 + RS2 gm3)."""
    cgs3_f, rs2_ohm, gm3_s = _nonneg("cgs3_f", cgs3_f), _nonneg("rs2_ohm", rs2_ohm), _nonneg("gm3_s", gm3_s)
    return cgs3_f / (1.0 + rs2_ohm * gm3_s)


def eq_2_97_c3_f(cjd_mb2_f: float, cjd2_f: float, cgs3_f: float, rs2_ohm: float, gm3_s: float) -> float:
    """Section 2.8.3, Eq. 2.97: C3 = Cjd,MB2 + Cjd2 + Cgs3 / (1 + RS2 gm3)."""
    cjd_mb2_f, cjd2_f = _nonneg("cjd_mb2_f", cjd_mb2_f), _nonneg("cjd2_f", cjd2_f)
    return cjd_mb2_f + cjd2_f + eq_2_96_cgs3_eff_f(cgs3_f, rs2_ohm, gm3_s)


def eq_2_98_c1_f(cl_f: float, cjd3_f: float, cjd_mb3_f: float) -> float:
    """Section 2.8.3, Eq. 2.98: C1 = CL + Cjd3 + Cjd,MB3."""
    return _nonneg("cl_f", cl_f) + _nonneg("cjd3_f", cjd3_f) + _nonneg("cjd_mb3_f", cjd_mb3_f)


def eq_2_98_g1_s(gds_mb3_s: float, rs2_ohm: float, gm3_s: float, gds3_s: float) -> float:
    """Section 2.8.3, Eq. 2.98: g1 = gds,MB3 + 1 / (RS2 + (1 + gm3 RS2)/gds3).

    The second term is written gds3 / (gds3 RS2 + 1 + gm3 RS2), equal to the printed one and 0 at gds3 = 0."""
    gds_mb3_s, rs2_ohm = _nonneg("gds_mb3_s", gds_mb3_s), _nonneg("rs2_ohm", rs2_ohm)
    gm3_s, gds3_s = _nonneg("gm3_s", gm3_s), _nonneg("gds3_s", gds3_s)
    return gds_mb3_s + gds3_s / (gds3_s * rs2_ohm + 1.0 + gm3_s * rs2_ohm)


# ---------------------------------------------------------------------------------------------------------------
# Section 2.8.3: the whole circuit, Fig. 2-39


def _fig_2_39(gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f) -> tuple[float, ...]:
    return (_nonneg("gm2_s", gm2_s), _nonneg("gds2_s", gds2_s), _nonneg("gm3p_s", gm3p_s),
            _nonneg("g1_s", g1_s), _nonneg("g3_s", g3_s), _nonneg("c1_f", c1_f), _nonneg("c3_f", c3_f))


def eq_2_99_polys(gm2_s: float, gds2_s: float, gm3p_s: float, g1_s: float, g3_s: float, c1_f: float,
                  c3_f: float, gq_s: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Section 2.8.3, Eq. 2.99: Vout/Vin = num(s)/den(s), numerator and denominator multiplied by C1 C3:
    num = gm2 g'm3, den = C1 C3 s^2 + (g1 C3 + (g3 + gds2) C1) s + (gm2 + gds2) g'm3 + g1 (g3 + gds2).
    In the general form a conductance gq_s from v3 to AC ground (the lowpass's Q-setting loss, Section 3.1.2 of the
    dissertation) adds to g3 wherever g3 stands (KCL at v3 of Fig. 2-39); gq_s = 0 is Eq. 2.99 as printed."""
    gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f = _fig_2_39(gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f)
    g3_s = g3_s + _nonneg("gq_s", gq_s)
    num = np.array([gm2_s * gm3p_s])
    den = np.array([c1_f * c3_f,
                    g1_s * c3_f + (g3_s + gds2_s) * c1_f,
                    (gm2_s + gds2_s) * gm3p_s + g1_s * (g3_s + gds2_s)])
    return num, den


def eq_2_100(gm2_s: float, gds2_s: float, gm3p_s: float, g1_s: float, g3_s: float, c1_f: float,
             c3_f: float, gq_s: float = 0.0) -> tuple[float, float, float]:
    """Section 2.8.3, Eq. 2.100, the full forms: (f_p_hz, q_p, h0) of Eq. 2.99; gq_s as in eq_2_99_polys.

    Reading note: the prose of Section 2.8.4 cites Eq. 2.95 and Table 2-3 cites Eq. 2.98 for f_p, Q_p and H_0;
    the formulas used here are those printed as Eq. 2.100."""
    gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f = _fig_2_39(gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f)
    g3_s = g3_s + _nonneg("gq_s", gq_s)
    c1_f = _positive("c1_f", c1_f)
    c3_f = _positive("c3_f", c3_f)
    dc_s2 = (gm2_s + gds2_s) * gm3p_s + g1_s * (g3_s + gds2_s)
    w_p = math.sqrt(dc_s2 / (c1_f * c3_f))
    damping = g1_s / c1_f + (g3_s + gds2_s) / c3_f
    if damping <= 0:
        raise ValueError("g1_s, g3_s and gds2_s are all 0: Q_p of Eq. 2.100 is unbounded")
    if dc_s2 <= 0:
        raise ValueError("the constant term of Eq. 2.99's denominator is 0: H_0 of Eq. 2.100 is undefined")
    return w_p / (2.0 * math.pi), w_p / damping, gm2_s * gm3p_s / dc_s2


def cc_rz_polys(gm2_s: float, gds2_s: float, gm3p_s: float, g1_s: float, g3_s: float, c1_f: float, c3_f: float,
                cc_f: float, rz_ohm: float, cbridge_f: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """The project's extension of Section 2.8.3, Eq. 2.99 (not the dissertation's): Vout/Vin of Fig. 2-39 with
    a Miller branch from OUT to v3, CC in series with RZ, and cbridge_f (M3's Cgd) beside it.

    Node equations, with V2 = Vout (Eq. 2.93), Y1 = g1 + s C1, Y3 = g3 + s C3 and the branch admittance
    Yb = s CC / (1 + s CC RZ) + s Cbridge (currents leaving each node):
        v3:  (Y3 + gds2 + Yb) V3 + gm2 Vin - (gm2 + gds2 + Yb) Vout = 0
        OUT: (Y1 + Yb) Vout + (g'm3 - Yb) V3 = 0
    T = gm2 (g'm3 - Yb) / [(Y1 + Yb)(Y3 + gds2 + Yb) + (g'm3 - Yb)(gm2 + gds2 + Yb)]. The Yb^2 terms cancel,
    so the denominator is Y1 (Y3 + gds2) + g'm3 (gm2 + gds2) + Yb (Y1 + Y3 + gds2 + g'm3 - gm2 - gds2).
    Writing Yb = Nb/D with D = 1 + s CC RZ and Nb = s CC + s Cbridge D, and multiplying by D:
        num = gm2 (g'm3 D - Nb)
        den = [Y1 (Y3 + gds2) + g'm3 (gm2 + gds2)] D + Nb (Y1 + Y3 + g'm3 - gm2)
    With CC = 0 and Cbridge = 0 this is Eq. 2.99 (multiplied by C1 C3, as eq_2_99_polys); order up to 3.
    """
    gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f = _fig_2_39(gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f)
    cc_f, rz_ohm, cbridge_f = _nonneg("cc_f", cc_f), _nonneg("rz_ohm", rz_ohm), _nonneg("cbridge_f", cbridge_f)
    P = np.polynomial.polynomial  # coefficients lowest power first inside this function
    y1 = np.array([g1_s, c1_f])
    y3_gds2 = np.array([g3_s + gds2_s, c3_f])
    d = np.array([1.0, cc_f * rz_ohm])
    nb = P.polyadd(np.array([0.0, cc_f]), P.polymul(np.array([0.0, cbridge_f]), d))
    num = gm2_s * P.polysub(gm3p_s * d, nb)
    core = P.polyadd(P.polymul(y1, y3_gds2), np.array([gm3p_s * (gm2_s + gds2_s)]))
    den = P.polyadd(P.polymul(core, d),
                    P.polymul(nb, P.polyadd(P.polyadd(y1, np.array([g3_s, c3_f])), np.array([gm3p_s - gm2_s]))))
    return _trim(num[::-1]), _trim(den[::-1])


def _trim(p: np.ndarray) -> np.ndarray:
    """Drop leading zero coefficients (highest power first), keeping at least one."""
    nonzero = np.flatnonzero(p)
    return p[nonzero[0]:] if nonzero.size else p[-1:]


# ---------------------------------------------------------------------------------------------------------------
# Response measures on a (num, den) pair; the same rules are applied to ngspice's ac output


def response(num, den, f_hz):
    """T(j 2 pi f) = num/den at f_hz (a number or an array of them)."""
    num, den = _poly("num", num), _poly("den", den)
    f = np.asarray(f_hz, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("f_hz must be finite and not negative")
    s = 2j * np.pi * f
    t = np.polyval(num, s) / np.polyval(den, s)
    return complex(t) if t.ndim == 0 else t


def dc_gain(num, den) -> float:
    """T(0) = num(0)/den(0)."""
    num, den = _poly("num", num), _poly("den", den)
    if den[-1] == 0:
        raise ValueError("den(0) = 0: the dc gain is unbounded")
    return float(num[-1] / den[-1])


def _grid_hz(num: np.ndarray, den: np.ndarray) -> np.ndarray:
    """Log grid from a thousandth of the lowest nonzero root (or 1 Hz without one) up to F_MAX_HZ."""
    roots = np.concatenate([np.roots(num), np.roots(den)]) if num.size > 1 else np.roots(den)
    mags = np.abs(roots[np.abs(roots) > 0])
    f_lo = float(np.min(mags)) / (2 * np.pi) / 1e3 if mags.size else 1.0
    f_lo = min(f_lo, F_MAX_HZ / 1e3)
    decades = math.log10(F_MAX_HZ / f_lo)
    return np.logspace(math.log10(f_lo), math.log10(F_MAX_HZ), int(math.ceil(decades * POINTS_PER_DECADE)) + 1)


def bw_3db_hz(num, den) -> float:
    """The first frequency where |T| falls to |T(0)|/sqrt(2), 3 dB below its dc value: a dense log grid, then
    brentq between the two grid points that bracket it. ValueError if it does not fall so far by F_MAX_HZ."""
    num, den = _poly("num", num), _poly("den", den)
    limit = abs(dc_gain(num, den)) * MINUS_3DB
    if limit == 0:
        raise ValueError("the dc gain is 0: no -3 dB bandwidth")
    f = _grid_hz(num, den)
    below = np.flatnonzero(np.abs(response(num, den, f)) <= limit)
    if below.size == 0:
        raise ValueError(f"|T| does not fall 3 dB below its dc value up to {F_MAX_HZ:g} Hz")
    i = int(below[0])
    if i == 0:
        raise ValueError("|T| is already 3 dB below its dc value at the grid's first point")
    return brentq(lambda x: abs(response(num, den, x)) - limit, f[i - 1], f[i], xtol=1e-300, rtol=1e-13)


def pole_pair_at_minus_90(num, den) -> tuple[float, float]:
    """(f_p_hz, q_p): the first frequency where the phase of T reaches -90 degrees, and Q_p = |T(f_p)|/|T(0)|.

    For a second-order lowpass K/(s^2 + s w_p/Q_p + w_p^2) these are w_p/(2 pi) and Q_p exactly. The phase is
    unwrapped over a dense log grid (np.unwrap) from its principal value at the grid's first point; "reaches"
    means phase <= -90 degrees at a finite frequency up to F_MAX_HZ, so a first-order lowpass, which only
    approaches -90 degrees, raises ValueError. The crossing is refined with brentq between two grid points."""
    num, den = _poly("num", num), _poly("den", den)
    t0 = dc_gain(num, den)
    if t0 == 0:
        raise ValueError("the dc gain is 0: Q_p = |T(f_p)|/|T(0)| is undefined")
    f = _grid_hz(num, den)
    t = response(num, den, f)
    phase = np.unwrap(np.angle(t))
    target = -math.pi / 2
    reached = np.flatnonzero(phase <= target)
    if reached.size == 0:
        raise ValueError(f"the phase of T does not reach -90 degrees up to {F_MAX_HZ:g} Hz")
    i = int(reached[0])
    if i == 0:
        raise ValueError("the phase of T is already at or below -90 degrees at the grid's first point")
    if phase[i] == target:
        f_p = float(f[i])
    else:
        base_t, base_phase = t[i - 1], phase[i - 1]

        def past_target(x):
            return base_phase + np.angle(response(num, den, x) / base_t) - target

        f_p = brentq(past_target, f[i - 1], f[i], xtol=1e-300, rtol=1e-13)
    return float(f_p), float(abs(response(num, den, f_p)) / abs(t0))


def dominant_pair(den) -> tuple[float, float]:
    """(f_hz, q) of the complex pole pair of lowest magnitude among the roots of den: f = |p|/(2 pi),
    Q = |p|/(2 |Re p|). ValueError if every pole is real."""
    den = _poly("den", den)
    roots = np.roots(den)
    pairs = roots[np.abs(roots.imag) > COMPLEX_ROOT_REL * np.abs(roots)]
    if pairs.size == 0:
        raise ValueError("every pole is real: no complex pair")
    p = pairs[np.argmin(np.abs(pairs))]
    q = math.inf if p.real == 0 else float(abs(p) / (2.0 * abs(p.real)))
    return float(abs(p) / (2.0 * math.pi)), q


def eq_2_91_polys(gm1_s: float, gm4_s: float, cgs1_f: float, c4_f: float) -> tuple[np.ndarray, np.ndarray]:
    """Section 2.8.3, Eq. 2.91 as polynomials in s (highest power first): V2/Vout = Nt/Dt."""
    gm1_s, gm4_s = _positive("gm1_s", gm1_s), _positive("gm4_s", gm4_s)
    cgs1_f, c4_f = _positive("cgs1_f", cgs1_f), _positive("c4_f", c4_f)
    a, b = gm1_s / cgs1_f, gm1_s * gm4_s / (cgs1_f * c4_f)
    return np.array([1.0, a, b]), np.array([1.0, 2.0 * a, b])


def cc_rz_local_polys(gm2_s: float, gds2_s: float, gm3p_s: float, g1_s: float, g3_s: float, c1_f: float,
                      c3_f: float, cc_f: float, rz_ohm: float, cbridge_f: float, local_num, local_den
                      ) -> tuple[np.ndarray, np.ndarray]:
    """The project's extension of Section 2.8.3, Eq. 2.99 (not the dissertation's), as `cc_rz_polys` but with the
    local loop's V2/Vout = Nt/Dt (Eq. 2.91) in place of V2 = Vout (Eq. 2.93): where the local loop's pole pair is
    only a few times the follower's bandwidth, its phase lag in the feedback path raises Q_p.

    The v3 node equation becomes (Y3 + gds2 + Yb) V3 + gm2 Vin - (gm2 + gds2) T Vout - Yb Vout = 0, OUT's is
    unchanged, and with D = 1 + s CC RZ, Nb = s CC + s Cbridge D:
        num = gm2 (g'm3 D - Nb) Dt
        den = [Y1 (Y3 + gds2) D + Nb (Y1 + Y3 + gds2 + g'm3)] Dt + (gm2 + gds2) Nt (g'm3 D - Nb)
    With Nt = Dt = 1 this is `cc_rz_polys`."""
    fwd, inner, nt, dt, gm2_s, gds2_s = _extension_parts(gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f, cc_f, rz_ohm,
                                                         cbridge_f, local_num, local_den)
    P = np.polynomial.polynomial
    num = gm2_s * P.polymul(fwd, dt)
    den = P.polyadd(P.polymul(inner, dt), (gm2_s + gds2_s) * P.polymul(nt, fwd))
    return _trim(num[::-1]), _trim(den[::-1])


def _extension_parts(gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f, cc_f, rz_ohm, cbridge_f, local_num, local_den):
    """The pieces both forms of the extension are made of, lowest power first: g'm3 D - Nb, the rest of the
    denominator Y1 (Y3 + gds2) D + Nb (Y1 + Y3 + gds2 + g'm3), Nt and Dt; with gm2 and gds2 as checked."""
    gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f = _fig_2_39(gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f)
    cc_f, rz_ohm, cbridge_f = _nonneg("cc_f", cc_f), _nonneg("rz_ohm", rz_ohm), _nonneg("cbridge_f", cbridge_f)
    nt, dt = _poly("local_num", local_num)[::-1], _poly("local_den", local_den)[::-1]
    P = np.polynomial.polynomial
    y1 = np.array([g1_s, c1_f])
    y3 = np.array([g3_s, c3_f])
    d = np.array([1.0, cc_f * rz_ohm])
    nb = P.polyadd(np.array([0.0, cc_f]), P.polymul(np.array([0.0, cbridge_f]), d))
    fwd = P.polysub(gm3p_s * d, nb)                      # g'm3 D - Nb
    inner = P.polyadd(P.polymul(P.polymul(y1, P.polyadd(y3, np.array([gds2_s]))), d),
                      P.polymul(nb, P.polyadd(P.polyadd(y1, y3), np.array([gds2_s + gm3p_s]))))
    return fwd, inner, nt, dt, gm2_s, gds2_s


def main_loop_polys(gm2_s: float, gds2_s: float, gm3p_s: float, g1_s: float, g3_s: float, c1_f: float,
                    c3_f: float, cc_f: float, rz_ohm: float, cbridge_f: float, local_num, local_den
                    ) -> tuple[np.ndarray, np.ndarray]:
    """The project's extension (not the dissertation's): the main loop's return ratio, broken at SNS (M1's gate)
    with Vin at AC ground, as `cc_rz_local_polys` composes the circuit. Driving SNS alone, the v3 node equation is
    (Y3 + gds2 + Yb) V3 - (gm2 + gds2) T Vsns - Yb Vout = 0 and OUT's is unchanged, so
        L = -Vout/Vsns = (gm2 + gds2) Nt (g'm3 D - Nb) / ([Y1 (Y3 + gds2) D + Nb (Y1 + Y3 + gds2 + g'm3)] Dt),
    the feedback term of `cc_rz_local_polys`'s denominator over the rest, so that its closed loop is
    gm2/(gm2 + gds2) (Dt/Nt) L/(1 + L).
    L(0) is positive; the phase margin is 180 degrees plus its phase where |L| falls to 1."""
    fwd, inner, nt, dt, gm2_s, gds2_s = _extension_parts(gm2_s, gds2_s, gm3p_s, g1_s, g3_s, c1_f, c3_f, cc_f, rz_ohm,
                                                         cbridge_f, local_num, local_den)
    P = np.polynomial.polynomial
    return _trim(((gm2_s + gds2_s) * P.polymul(nt, fwd))[::-1]), _trim(P.polymul(inner, dt)[::-1])


def unity_gain_hz(num, den) -> float:
    """The first frequency where |L| = |num/den| falls to 1 (a dense log grid, then brentq). ValueError where
    |L(0)| is not above 1 or |L| stays above 1 up to F_MAX_HZ."""
    num, den = _poly("num", num), _poly("den", den)
    if abs(dc_gain(num, den)) <= 1.0:
        raise ValueError("|L(0)| is not above 1: the loop has no unity-gain frequency")
    f = _grid_hz(num, den)
    below = np.flatnonzero(np.abs(response(num, den, f)) <= 1.0)
    if below.size == 0:
        raise ValueError(f"|L| stays above 1 up to {F_MAX_HZ:g} Hz")
    i = int(below[0])
    if i == 0:
        raise ValueError("|L| is already at or below 1 at the grid's first point")
    return brentq(lambda x: abs(response(num, den, x)) - 1.0, f[i - 1], f[i], xtol=1e-300, rtol=1e-13)


def phase_margin_deg(num, den) -> tuple[float, float]:
    """(phase margin in degrees, unity-gain frequency in Hz) of a return ratio L = num/den with L(0) > 0: 180
    degrees plus the phase of L at its first unity-gain frequency, the phase unwrapped from 0 at dc along the
    grid. ValueError where L(0) is not positive (positive feedback at dc) or as `unity_gain_hz`."""
    num, den = _poly("num", num), _poly("den", den)
    if dc_gain(num, den) <= 0:
        raise ValueError("L(0) is not positive: the loop is not a negative-feedback loop at dc")
    f_u = unity_gain_hz(num, den)
    f = _grid_hz(num, den)
    f = np.append(f[f < f_u], f_u)
    phase = np.unwrap(np.angle(response(num, den, f)))
    return 180.0 + math.degrees(float(phase[-1])), float(f_u)
