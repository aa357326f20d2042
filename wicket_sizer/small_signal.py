"""The project's small-signal model of the whole follower: nodal analysis of the cell, every device in full.

Not the dissertation's equations: Section 2.8.3 of "Design of Radio-Frequency Filters and Oscillators in
Deep-Submicron CMOS Technology" (Eqs. 2.91 to 2.100) and the project's CC-RZ extension of Eq. 2.99
(wicket_sizer.equations.follower) keep a few elements a node. This model keeps every transistor's gm, gds, gmbs
and its whole quasi-static capacitance matrix (BSIM4's transcapacitances, which are not reciprocal: dQd/dVg is not
dQg/dVd), both junctions, CC and RZ (and RS1, RS2 when drawn), and the load. The transistors sit on the nets of
wicket_sizer.netlist.NETS; IBIAS is a node (MB0's diode and the mirrors' gates, fed by the ideal bias sink of the
benches). AC grounds: VDD, VSS and, for the loop, IN.

Two figures, each on any batch of operating points at once (every device quantity, cl_f, cc_f and rz_ohm may be
a numpy array; they broadcast together, and the frequency axis comes last):
- `closed_loop`: Vout/Vin with SNS tied to OUT, as the ac bench measures it;
- `return_ratio`: the main loop's return ratio at SNS by Tian's method, as the loop bench measures it: a 0 V
  source from OUT to SNS and a current injected into OUT, two solves, T = (Tv Ti - 1)/(Tv + Ti + 2).
`wiring_f` adds the drawn cell's capacitances between two nets (wicket_sizer.wiring), for extracted figures.
At ss_m40_5v5, with ngspice's own device figures of the design point of commit 78a01be, a model of two-terminal
capacitors (Cgs, Cgd, Cgb) read the margin 56.9 degrees where the loop probe read 49.0 on the schematic, and the
whole capacitance matrix with IBIAS at AC ground 47.4; tests/test_small_signal.py holds this one to the probe.
"""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from .netlist import NETS

GROUND = ("VDD", "VSS", "0")
MINUS_3DB = 1.0 / math.sqrt(2.0)
# The frequency grid of `on_grid` and `exact`: 10 Hz (the return ratio still flat, its phase near 0) to 100 GHz.
GRID_HZ = np.logspace(1.0, 11.0, 401)


class ModelError(ValueError):
    """A figure the model can't give: the message says which and why."""


NEEDED = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "cjd", "cjs")


def _check(dev: dict, has_rs: bool) -> None:
    """Every device the model stamps has every quantity it reads, each finite: else ModelError names it."""
    for name, terms in _nets(has_rs).items():
        if all(t in GROUND for t in terms):
            continue
        q = dev.get(name)
        if not isinstance(q, dict):
            raise ModelError(f"no figures of {name}")
        for key in NEEDED:
            if key not in q:
                raise ModelError(f"{name} has no {key}")
            if not np.all(np.isfinite(np.asarray(q[key], dtype=float))):
                raise ModelError(f"{name}'s {key} is not finite")


def _nets(has_rs: bool) -> dict[str, tuple[str, ...]]:
    return {n: tuple(v.format(s4="s4" if has_rs else "VSS", s3="s3" if has_rs else "VSS").split())
            for n, v in NETS.items()}


def _matrix(dev: dict, cl_f, cc_f, rz_ohm, s: np.ndarray, nodes: list[str], merge: dict[str, str],
            rs_ohm=None, wiring_f=None) -> np.ndarray:
    """The nodal admittance matrix, shape batch + (frequencies, nodes, nodes). merge maps a net onto another
    (SNS onto OUT for the closed loop); a net neither in nodes nor merged is an AC ground. wiring_f holds the
    drawn cell's capacitances between two nets, {(net, net): F} (wicket_sizer.wiring; "0" is ground)."""
    idx = {n: k for k, n in enumerate(nodes)}
    for a, b in merge.items():
        idx[a] = idx[b]
    shape = np.broadcast_shapes(*(np.shape(v) for d in dev.values() for v in d.values()), np.shape(cl_f),
                                np.shape(cc_f), np.shape(rz_ohm), *(np.shape(r) for r in (rs_ohm or ())))
    y = np.zeros(shape + (s.size, len(nodes), len(nodes)), dtype=complex)

    def val(x):
        return np.asarray(x, dtype=float)[..., None]   # a batch value against the frequency axis

    def admit(a, b, v):
        ia, ib = idx.get(a), idx.get(b)
        if ia is not None:
            y[..., ia, ia] += v
        if ib is not None:
            y[..., ib, ib] += v
        if ia is not None and ib is not None:
            y[..., ia, ib] -= v
            y[..., ib, ia] -= v

    def entry(row, col, v):
        """v * V(col) added to the current leaving node row."""
        ir, ic = idx.get(row), idx.get(col)
        if ir is not None and ic is not None:
            y[..., ir, ic] += v

    _check(dev, rs_ohm is not None)
    for name, (d, g, src, b) in _nets(rs_ohm is not None).items():
        if all(t in GROUND for t in (d, g, src, b)):
            continue
        q = dev[name]
        # Drain current gm Vgs + gds Vds + gmbs Vbs, leaving the drain and entering the source.
        for node, sign in ((d, 1.0), (src, -1.0)):
            for ctl, coef in ((g, val(q["gm"])), (d, val(q["gds"])), (b, val(q["gmbs"])),
                              (src, -val(q["gm"]) - val(q["gds"]) - val(q["gmbs"]))):
                entry(node, ctl, sign * coef)
        # The capacitance matrix, rows and columns g, d, s, b: C_xy = dQx/dVy; each row sums to 0 over its columns
        # and each column over its rows (charge conservation), which gives the body's row and column.
        rows = [[val(q["cgg"]), -val(q["cgd"]), -val(q["cgs"])],
                [val(q["cdg"]), val(q["cdd"]), val(q["cds"])],
                [val(q["csg"]), val(q["csd"]), val(q["css"])]]
        rows = [r + [-(r[0] + r[1] + r[2])] for r in rows]
        rows.append([-(rows[0][k] + rows[1][k] + rows[2][k]) for k in range(4)])
        terms = (g, d, src, b)
        for i, ti in enumerate(terms):
            for j, tj in enumerate(terms):
                entry(ti, tj, s * rows[i][j])
        admit(d, b, s * val(q["cjd"]))
        admit(src, b, s * val(q["cjs"]))
    for name, x in (("cl_f", cl_f), ("cc_f", cc_f), ("rz_ohm", rz_ohm), *(("rs_ohm", r) for r in (rs_ohm or ()))):
        if not (np.all(np.isfinite(np.asarray(x, dtype=float))) and np.all(np.asarray(x, dtype=float) > 0)):
            raise ModelError(f"{name} must be finite and greater than 0")
    admit("OUT", "0", s * val(cl_f))
    admit("ncc", "OUT", s * val(cc_f))          # CC: top plate at ncc, bottom plate at OUT
    admit("ncc", "v3", 1.0 / val(rz_ohm))       # RZ
    if rs_ohm is not None:
        admit("s4", "VSS", 1.0 / val(rs_ohm[0]))
        admit("s3", "VSS", 1.0 / val(rs_ohm[1]))
    for (a, b), c_f in (wiring_f or {}).items():
        if not (math.isfinite(c_f) and c_f >= 0):
            raise ModelError(f"the wiring's capacitance {a}-{b} must be finite and not negative, not {c_f!r}")
        admit(a, b, s * c_f)
    return y


def _inner(rs_ohm) -> list[str]:
    return ["v2", "v3", "v4", "ncc", "IBIAS"] + (["s3", "s4"] if rs_ohm is not None else [])


def closed_loop(dev: dict, cl_f, cc_f, rz_ohm, f_hz, rs_ohm=None, wiring_f=None) -> np.ndarray:
    """Vout/Vin at f_hz (last axis), SNS tied to OUT; IN driven by a 1 V source."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    nodes = _inner(rs_ohm) + ["OUT", "IN"]
    y = _matrix(dev, cl_f, cc_f, rz_ohm, s, nodes, {"SNS": "OUT"}, rs_ohm, wiring_f)
    k_in = nodes.index("IN")
    y[..., k_in, :] = 0.0
    y[..., k_in, k_in] = 1.0
    rhs = np.zeros(y.shape[:-1] + (1,), dtype=complex)
    rhs[..., k_in, 0] = 1.0
    return np.linalg.solve(y, rhs)[..., nodes.index("OUT"), 0]


def return_ratio(dev: dict, cl_f, cc_f, rz_ohm, f_hz, rs_ohm=None, wiring_f=None) -> np.ndarray:
    """T at f_hz (last axis): the main loop broken at SNS by Tian's method, IN at AC ground. Unknowns: the node
    voltages and j, the probe source's current from SNS through it into OUT. Solve 1, Vp = 1: Tv = -V(OUT)/V(SNS);
    solve 2, 1 A into OUT: Ti = -(1 + j)/j; T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    nodes = _inner(rs_ohm) + ["OUT", "SNS"]
    y = _matrix(dev, cl_f, cc_f, rz_ohm, s, nodes, {}, rs_ohm, wiring_f)
    n = len(nodes)
    k_out, k_sns = nodes.index("OUT"), nodes.index("SNS")
    a = np.zeros(y.shape[:-2] + (n + 1, n + 1), dtype=complex)
    a[..., :n, :n] = y
    a[..., k_sns, n] = 1.0       # j leaves SNS into the source
    a[..., k_out, n] = -1.0      # and enters OUT
    a[..., n, k_sns] = 1.0       # V(SNS) - V(OUT) = Vp
    a[..., n, k_out] = -1.0
    rhs = np.zeros(a.shape[:-1] + (2,), dtype=complex)
    rhs[..., n, 0] = 1.0         # solve 1: Vp = 1
    rhs[..., k_out, 1] = 1.0     # solve 2: 1 A into OUT
    x = np.linalg.solve(a, rhs)
    tv = -x[..., k_out, 0] / x[..., k_sns, 0]
    j = x[..., n, 1]
    ti = -(1.0 + j) / j
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def _first_below(y: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    below = y <= level
    return np.argmax(below, axis=-1), below.any(axis=-1)


def on_grid(dev: dict, cl_f, cc_f, rz_ohm, f_hz: np.ndarray = GRID_HZ, rs_ohm=None, wiring_f=None
            ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(bandwidth Hz, phase margin deg, unity-gain frequency Hz) of every operating point of the batch, read on the
    grid f_hz and interpolated in log f: the bandwidth where |Vout/Vin| first falls 3 dB under its value at the
    grid's first point, the margin 180 degrees plus T's phase (unwrapped from that point) where |T| first falls to
    1. A bandwidth or crossover beyond the grid is inf; a loop whose |T| starts at or under 1, or whose T is not
    positive at the grid's first point, has margin -inf and crossover nan."""
    f = np.asarray(f_hz, dtype=float)
    logf = np.log10(f)
    h = closed_loop(dev, cl_f, cc_f, rz_ohm, f, rs_ohm, wiring_f)
    mag = np.abs(h) / np.abs(h[..., :1])
    k, any_ = _first_below(mag, MINUS_3DB)
    k = np.maximum(k, 1)
    y0 = np.take_along_axis(mag, (k - 1)[..., None], -1)[..., 0]
    y1 = np.take_along_axis(mag, k[..., None], -1)[..., 0]
    t = (np.log(y0) - math.log(MINUS_3DB)) / (np.log(y0) - np.log(y1))
    bw = np.where(any_, 10 ** (logf[k - 1] + t * (logf[k] - logf[k - 1])), np.inf)
    loop = return_ratio(dev, cl_f, cc_f, rz_ohm, f, rs_ohm, wiring_f)
    lm = np.abs(loop)
    k, any_ = _first_below(lm, 1.0)
    k = np.maximum(k, 1)
    phase = np.unwrap(np.angle(loop), axis=-1)
    m0 = np.take_along_axis(lm, (k - 1)[..., None], -1)[..., 0]
    m1 = np.take_along_axis(lm, k[..., None], -1)[..., 0]
    t = np.log(m0) / (np.log(m0) - np.log(m1))
    p0 = np.take_along_axis(phase, (k - 1)[..., None], -1)[..., 0]
    p1 = np.take_along_axis(phase, k[..., None], -1)[..., 0]
    fu = np.where(any_, 10 ** (logf[k - 1] + t * (logf[k] - logf[k - 1])), np.inf)
    pm = np.where(any_, 180.0 + np.degrees(p0 + t * (p1 - p0)), np.inf)
    bad = (lm[..., 0] <= 1.0) | (loop[..., 0].real <= 0)
    return bw, np.where(bad, -np.inf, pm), np.where(bad, np.nan, fu)


def exact(dev: dict, cl_f: float, cc_f: float, rz_ohm: float, rs_ohm=None,
          f_hz: np.ndarray = GRID_HZ, wiring_f=None) -> dict[str, float]:
    """One operating point's bandwidth, unity-gain frequency (Hz) and phase margin (deg), each crossing found on
    the grid and then by brentq between its two grid points. ModelError where a crossing is not on the grid or
    the loop is not a negative-feedback loop at the grid's first point."""
    f = np.asarray(f_hz, dtype=float)

    def h(x):
        return closed_loop(dev, cl_f, cc_f, rz_ohm, np.atleast_1d(x), rs_ohm, wiring_f)

    def t(x):
        return return_ratio(dev, cl_f, cc_f, rz_ohm, np.atleast_1d(x), rs_ohm, wiring_f)

    hg, tg = h(f), t(f)
    if hg.ndim != 1:
        raise ModelError("exact takes one operating point, not a batch")
    h0 = abs(hg[0])
    below = np.flatnonzero(np.abs(hg) <= h0 * MINUS_3DB)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"|Vout/Vin| does not fall 3 dB on the grid {f[0]:g} to {f[-1]:g} Hz")
    i = int(below[0])
    bw = brentq(lambda x: abs(h(x)[0]) - h0 * MINUS_3DB, f[i - 1], f[i], rtol=1e-12)
    if tg[0].real <= 0 or abs(tg[0]) <= 1.0:
        raise ModelError(f"the return ratio at {f[0]:g} Hz is {tg[0]:.4g}: no negative-feedback loop with gain")
    below = np.flatnonzero(np.abs(tg) <= 1.0)
    if below.size == 0:
        raise ModelError(f"|T| stays above 1 up to {f[-1]:g} Hz")
    i = int(below[0])
    fu = brentq(lambda x: abs(t(x)[0]) - 1.0, f[i - 1], f[i], rtol=1e-12)
    phase = np.unwrap(np.angle(np.append(tg[:i], t(fu))))
    return {"bw_hz": float(bw), "f_u_hz": float(fu), "pm_deg": 180.0 + math.degrees(float(phase[-1]))}
