"""The follower's model from the device tables, without ngspice: what the sizing engine and the table's calculated
column both read. The core it stands on (the device lookup, the DC solve, the nodal stamps of every transistor and
Fig. 2-39's components) is wicket_sizer.model.nmos2_core's; this module adds the follower's own elements and reads
its own figures.

1. The DC operating point: the core's (`Follower` is the core's solve, SNS tied to OUT as every bench ties it; CC and
the load carry no DC current).

2. The small-signal model of the whole cell: nodal analysis, every device in full. Not the dissertation's
equations: Section 2.8.3 of "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology"
(Eqs. 2.91 to 2.100) and the project's CC-RZ extension of Eq. 2.99 (wicket_sizer.equations.follower) keep a few
elements a node. The core's nodal model (wicket_sizer.model.nmos2_core) keeps every transistor's gm, gds, gmbs and
its whole quasi-static capacitance matrix, both junctions, and RS1, RS2 when drawn; the follower adds CC and RZ and
the load. AC grounds: VDD, VSS and, for the loop, IN. Two figures, each on any batch of operating points at once
(every device quantity, cl_f, cc_f and rz_ohm may be a numpy array; they broadcast together, and the frequency axis
comes last):
- `closed_loop`: Vout/Vin with SNS tied to OUT, as the ac bench measures it;
- `return_ratio`: the main loop's return ratio at SNS by Tian's method, as the loop bench measures it: a 0 V
  source from OUT to SNS and a current injected into OUT, two solves, T = (Tv Ti - 1)/(Tv + Ti + 2).
`wiring_f` adds the drawn cell's capacitances between two nets (wicket_sizer.wiring), for extracted figures.
At ss_m40_5v5, with ngspice's own device figures of the design point of commit 78a01be, a model of two-terminal
capacitors (Cgs, Cgd, Cgb) read the margin 56.9 degrees where the loop probe read 49.0 on the schematic, and the
whole capacitance matrix with IBIAS at AC ground 47.4; tests/test_small_signal.py holds this one to the probe.

3. Figures of one operating point: the components of Fig. 2-39 (the core's `components`); the Vgs shifts of
Eqs. 2.84 and 2.85 and the gain deviation of Eqs. 2.84 to 2.88 (`shifts`); the window's edges by walking the
table solve (`walk_edges`); and the offset (`predict_offset`): Pelgrom's law with the kit's coefficients
(wicket_sizer.mismatch) and the sized areas, plus the systematic part: Vout - Vin of the table solve of the
devices as drawn (Eq. 2.88's form of the matched design is kept beside it). Each device's VT
error, held at its current by the loops, reaches Vout - Vin (= Vgs1 - Vgs2, SNS tied to OUT) as:
- M1, M2: directly (gain 1);
- MB1, MB2: as a current error gm_MB dVT, which M1 (M2) turns into gm_MB/gm1 dVT;
- M4 (M3): as a shift of v4 (v3), which moves M1's (M2's) drain and MB1's (MB2's) VSD, so
  (gds1 + gds_MB1)/gm1 dVT (Eq. 2.84's -gds/gm for M1 and the mirror's channel-length modulation, as Eq. 2.88);
- MB3: as a current error of M3, gm_MB3/gm3 dVT at v3, then as M3's own;
- MB0: moves I1 and I2 together, which first order leaves Vgs1 - Vgs2 alone: left out.
The sigmas add in power. Eq. 2.88's form of the systematic part, Vout - Vin = (V4 - V3)(k1 - gds_MB1/gm1),
k1 = -gds1/gm1, holds for matched devices only: a mirror drawn unequal (the fault mb2_weak's MB2 at two thirds
of MB1) gave it 0.5 mV where the solve of the drawn devices gave 30.6 mV at ss_125_5v5 (`signoff run` measured
35.96 mV for |mean| + 3 sigma there). The specification judges |mean| + 3 sigma; the prediction is
|systematic| + 3 sigma.
"""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from .. import measure, mismatch
from ..design import Design
from ..equations import follower as eq
from ..netlist import WINDOW_SWEEP_V as SWEEP_V  # the window bench's sweep grid: the edge walk keeps to its points
from .nmos2_core import (  # the core's model, which the follower's callers read through this module too
    DUMMY_NETS, Core, Device, ModelError, Nodal, OperatingPoint, TableError, check_positive, components, device_shape,
    dummy_fets, load_tables, stamp_devices, stamp_rs, stamp_wiring, val)


class Follower(Core):
    """The follower's design point at one corner: the core's DC solve and small-signal figures (no element the
    follower adds carries DC current)."""


# ---------------------------------------------------------------------------------------------------------------
# The small-signal model of the whole cell

MINUS_3DB = 1.0 / math.sqrt(2.0)
# The frequency grid of `on_grid` and `exact`: 10 Hz (the return ratio still flat, its phase near 0) to 100 GHz.
GRID_HZ = np.logspace(1.0, 11.0, 401)


def _matrix(dev: dict, cl_f, cc_f, rz_ohm, s: np.ndarray, nodes: list[str], merge: dict[str, str],
            rs_ohm=None, wiring_f=None) -> np.ndarray:
    """The nodal admittance matrix, shape batch + (frequencies, nodes, nodes): the core's stamps, then the load, CC
    and RZ, RS1 and RS2, and the wiring. merge maps a net onto another (SNS onto OUT for the closed loop); a net
    neither in nodes nor merged is an AC ground. wiring_f holds the drawn cell's capacitances between two nets,
    {(net, net): F} (wicket_sizer.wiring; "0" is ground). cl_f None stamps no load; a value given must be finite
    and greater than 0."""
    if (cc_f is None) != (rz_ohm is None):
        raise ModelError("CC and RZ come together or not at all")
    given = [x for x in (cl_f, cc_f, rz_ohm) if x is not None]
    shape = np.broadcast_shapes(device_shape(dev), *(np.shape(x) for x in given),
                                *(np.shape(r) for r in (rs_ohm or ())))
    # The devices and the load are stamped on their own batch shape (the stage-2 grid's CC and RZ axes are 1 there),
    # and the matrix is widened to the whole batch before CC and RZ: each entry is the same sum in the same order.
    own = np.broadcast_shapes(device_shape(dev), *(np.shape(x) for x in (cl_f,) if x is not None))
    y = Nodal(nodes, merge, own, s.size)
    stamp_devices(y, dev, s, rs_ohm is not None)
    for name, x in (("cl_f", cl_f), ("cc_f", cc_f), ("rz_ohm", rz_ohm), *(("rs_ohm", r) for r in (rs_ohm or ()))):
        if x is not None:
            check_positive(name, x)
    if cl_f is not None:
        y.admit("OUT", "0", s * val(cl_f))
    y.widen(shape)
    if cc_f is not None:
        y.admit("ncc", "OUT", s * val(cc_f))      # CC: top plate at ncc, bottom plate at OUT
        y.admit("ncc", "v3", 1.0 / val(rz_ohm))   # RZ
    stamp_rs(y, rs_ohm)
    stamp_wiring(y, s, wiring_f)
    return y.y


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
    h = closed_loop(dev, cl_f, cc_f, rz_ohm, f, rs_ohm, wiring_f)
    loop = return_ratio(dev, cl_f, cc_f, rz_ohm, f, rs_ohm, wiring_f)
    return _read_grid(h, loop, f)


def _rank_one(x: np.ndarray, z: np.ndarray, dg: np.ndarray, ka: int, kb: int) -> np.ndarray:
    """Sherman-Morrison: the solution of (Y + dg u u^T) x' = b from x = Y^-1 b and z = Y^-1 u, u = e_ka - e_kb (a
    conductance dg added between nodes ka and kb): x' = x - dg (u.x) / (1 + dg (u.z)) z. x and z carry the unknowns
    on their last axis; dg broadcasts against the others."""
    ux = x[..., ka] - x[..., kb]
    uz = z[..., ka] - z[..., kb]
    return x - (dg * ux / (1.0 + dg * uz))[..., None] * z


def on_grid_rz(dev: dict, cl_f, cc_f, rz_ohm: np.ndarray, f_hz: np.ndarray = GRID_HZ, rs_ohm=None, wiring_f=None
               ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """on_grid for many RZ at once: rz_ohm's last axis holds the values (the devices', CC's and RS's batch axes have
    length 1 there), and the result carries that axis. RZ is one conductance between ncc and v3, so each RZ is a
    rank-one change of the matrix at the first RZ: both systems are solved once, at the first RZ, with the change's
    own vector as a second right-hand side, and each other RZ follows by the Sherman-Morrison formula (_rank_one),
    in place of a solve of its own; the figures are read on the grid as on_grid reads them."""
    f = np.asarray(f_hz, dtype=float)
    rz = np.asarray(rz_ohm, dtype=float)
    if not (np.all(np.isfinite(rz)) and np.all(rz > 0)):
        raise ModelError("rz_ohm must be finite and greater than 0")
    rz0 = rz[..., :1]
    dg = (1.0 / rz - 1.0 / rz0)[..., None]     # against the frequency axis
    s = 2j * np.pi * f
    # The closed loop, as closed_loop: SNS on OUT, IN driven by 1 V.
    nodes = _inner(rs_ohm) + ["OUT", "IN"]
    y = _matrix(dev, cl_f, cc_f, rz0, s, nodes, {"SNS": "OUT"}, rs_ohm, wiring_f)
    k_in, k_out, k_ncc, k_v3 = (nodes.index(n) for n in ("IN", "OUT", "ncc", "v3"))
    y[..., k_in, :] = 0.0
    y[..., k_in, k_in] = 1.0
    rhs = np.zeros(y.shape[:-1] + (2,), dtype=complex)
    rhs[..., k_in, 0] = 1.0
    rhs[..., k_ncc, 1], rhs[..., k_v3, 1] = 1.0, -1.0
    x = np.linalg.solve(y, rhs)
    h = _rank_one(x[..., 0], x[..., 1], dg, k_ncc, k_v3)[..., k_out]
    # The return ratio, as return_ratio: Tian's two solves, with u as a third right-hand side.
    nodes = _inner(rs_ohm) + ["OUT", "SNS"]
    y = _matrix(dev, cl_f, cc_f, rz0, s, nodes, {}, rs_ohm, wiring_f)
    n = len(nodes)
    k_out, k_sns, k_ncc, k_v3 = (nodes.index(m) for m in ("OUT", "SNS", "ncc", "v3"))
    a = np.zeros(y.shape[:-2] + (n + 1, n + 1), dtype=complex)
    a[..., :n, :n] = y
    a[..., k_sns, n] = 1.0
    a[..., k_out, n] = -1.0
    a[..., n, k_sns] = 1.0
    a[..., n, k_out] = -1.0
    rhs = np.zeros(a.shape[:-1] + (3,), dtype=complex)
    rhs[..., n, 0] = 1.0
    rhs[..., k_out, 1] = 1.0
    rhs[..., k_ncc, 2], rhs[..., k_v3, 2] = 1.0, -1.0
    sol = np.linalg.solve(a, rhs)
    z = sol[..., 2]
    x1, x2 = _rank_one(sol[..., 0], z, dg, k_ncc, k_v3), _rank_one(sol[..., 1], z, dg, k_ncc, k_v3)
    tv = -x1[..., k_out] / x1[..., k_sns]
    j = x2[..., n]
    ti = -(1.0 + j) / j
    loop = (tv * ti - 1.0) / (tv + ti + 2.0)
    return _read_grid(h, loop, f)


def _read_grid(h: np.ndarray, loop: np.ndarray, f: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """on_grid's reading of the closed loop h and the return ratio loop on the grid f (last axis)."""
    logf = np.log10(f)
    mag = np.abs(h) / np.abs(h[..., :1])
    k, any_ = _first_below(mag, MINUS_3DB)
    k = np.maximum(k, 1)
    y0 = np.take_along_axis(mag, (k - 1)[..., None], -1)[..., 0]
    y1 = np.take_along_axis(mag, k[..., None], -1)[..., 0]
    t = (np.log(y0) - math.log(MINUS_3DB)) / (np.log(y0) - np.log(y1))
    bw = np.where(any_, 10 ** (logf[k - 1] + t * (logf[k] - logf[k - 1])), np.inf)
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


# ---------------------------------------------------------------------------------------------------------------
# Figures of one operating point: Fig. 2-39's components, the Vgs shifts, the offset; the window's edges


DC_HZ = 1.0   # the frequency `dc_gain` reads the closed loop at: far below every pole (the least is above 10 kHz)


def dc_gain(dev: dict, cl_f: float, cc_f: float, rz_ohm: float, rs_ohm=None) -> float:
    """The incremental gain dVout/dVin at one operating point: the whole-cell model's closed loop (SNS tied to OUT)
    at DC_HZ, its real part. It takes every device as solved, so two devices drawn unequal (M1 against M2, MB1
    against MB2) enter with their own gm, gds and gmbs, and it is smooth in the input: the central difference of
    the table solve's OUT carries the lookup's interpolation error in Vgs1 - Vgs2, which cancels only where M1 and
    M2 are drawn equal (a drawn asymmetry read ripples of about 1 % a 50 mV step; design review DR-49)."""
    h = closed_loop(dev, cl_f, cc_f, rz_ohm, np.array([DC_HZ]), rs_ohm)
    g = float(np.real(np.asarray(h).reshape(-1)[0]))
    if not math.isfinite(g):
        raise ModelError(f"the model's DC gain is not a number ({g})")
    return g


def shifts(dev: dict[str, dict[str, float]]) -> dict[str, float]:
    """dV3/dVin and dV4/dVin (Eqs. 2.84 and 2.85 in their general form, -gds/gm, with M3's share of the current
    change of MB3 that footnote 4 of Section 2.8.1 neglects) and A_V - 1 (Eqs. 2.84 to 2.88)."""
    m1, m3, m4 = dev["M1"], dev["M3"], dev["M4"]
    k1 = eq.dvgs_dvds_general(m1["gds"], m1["gm"])
    k3 = eq.dvgs_dvds_general(m3["gds"], m3["gm"]) - dev["MB3"]["gds"] / m3["gm"]
    k4 = eq.dvgs_dvds_general(m4["gds"], m4["gm"])
    dev_av = eq.gain_deviation_eqs_2_84_to_2_88(k1, k3, k4, dev["MB1"]["gds"], m1["gm"])
    return {"dv3_dvin": k3, "dv4_dvin": k4, "gain_mid": 1.0 + dev_av}


def _sat_margin(op: OperatingPoint, which: str) -> float:
    d = op.devices
    if which == "lo":
        return d["M4"]["vds"] - d["M4"]["vdsat"]
    return min(d["M1"]["vds"] - d["M1"]["vdsat"], d["M2"]["vds"] - d["M2"]["vdsat"])


def walk_edges(f: Follower, mid_v: float, gain_lo: float, gain_hi: float, stride: int = 5,
               inside_v: tuple[float, float] | None = None, gain_of=None) -> dict[str, float]:
    """Both window edges by walking the sweep grid outward from the middle: the gain edges (incremental gain by
    central differences, the last points inside [gain_lo, gain_hi], as the window bench reads them) and the
    saturation edges (M4's VDS reaching its VDSsat below the middle; M1's or M2's above it), each interpolated
    between grid points. The gain walk takes `stride` grid steps at a time and, past an edge, walks back to it one
    step at a time; the saturation walk takes twice that on the points the gain walk solved, then bisects. Both
    read the same edge as a one-step walk wherever the figure does not leave its bars (or saturation) and come
    back within one of their strides. With inside_v = (low, high), inputs at which the caller has found the gain
    inside its bars at points no further apart than a stride, the gain walk starts from those two instead of the
    middle. With gain_of, a function of one operating point, the incremental gain at a grid point is gain_of of its
    solve (`dc_gain`: the whole-cell model at DC) in place of the central difference of the neighbours' OUT. A
    solve that fails before an edge is reached raises: the edge is then not known."""
    start, stop, step = SWEEP_V
    k_mid = round((mid_v - start) / step)
    cache: dict[int, OperatingPoint] = {}

    def op(k: int) -> OperatingPoint:
        if not 1 <= k <= round((stop - start) / step) - 1:
            raise measure.MeasureError(f"{f.corner.name}: the walk left the sweep's {start} to {stop} V")
        if k not in cache:
            try:
                cache[k] = f.solve(round(start + k * step, 9))
            except (TableError, ValueError) as err:
                raise measure.MeasureError(f"{f.corner.name}: the table solve failed at Vin = "
                                           f"{start + k * step:.3f} V before the edge was found ({err})") from None
        return cache[k]

    def gain(k: int) -> float:
        if gain_of is not None:
            return gain_of(op(k))
        return (op(k + 1).nodes_v["OUT"] - op(k - 1).nodes_v["OUT"]) / (2 * step)

    def last_inside(inside, direction: int, k: int = k_mid) -> int:
        """The last grid point, walking outward from k, where inside(k) holds."""
        while inside(k + direction * stride):
            k += direction * stride
        while inside(k + direction):
            k += direction
        return k

    edges = {}
    for name, direction in (("lo", -1), ("hi", 1)):
        if not gain_lo <= gain(k_mid) <= gain_hi:
            raise measure.MeasureError(f"{f.corner.name}: the gain at the middle, {gain(k_mid):.5g}, is outside the bars")
        k0 = k_mid
        if inside_v is not None:
            k0 = round((inside_v[0 if direction < 0 else 1] - start) / step)
            if (k0 - k_mid) * direction < 0 or not gain_lo <= gain(k0) <= gain_hi:
                raise measure.MeasureError(f"{f.corner.name}: the gain at {start + k0 * step:.3f} V, given as inside "
                                           "its bars, is not")
        k = last_inside(lambda j: gain_lo <= gain(j) <= gain_hi, direction, k0)
        edges[f"window_{name}_v"] = round(start + k * step, 9)
        if _sat_margin(op(k_mid + 1), name) <= 0 or _sat_margin(op(k_mid - 1), name) <= 0:
            raise measure.MeasureError(f"{f.corner.name}: a device is out of saturation at the window's middle")
        # The saturation walk keeps to odd offsets from the middle, the points the gain walk solved already.
        k = k_mid + direction
        while _sat_margin(op(k + direction * stride * 2), name) > 0:
            k += direction * stride * 2
        out = k + direction * stride * 2            # past the edge: bisect between k (inside) and out
        while abs(out - k) > 1:
            m = k + direction * (abs(out - k) // 2)
            if _sat_margin(op(m), name) > 0:
                k = m
            else:
                out = m
        a, b = _sat_margin(op(k), name), _sat_margin(op(k + direction), name)
        edges[f"sat_{name}_v"] = start + (k + direction * a / (a - b)) * step
    return edges


def offset_terms_v(design: Design, devices: dict[str, dict[str, float]], coefficients: dict[str, float]
                   ) -> dict[str, float]:
    """Each device's share of sigma(Vout - Vin) in V, input-referred as the module's docstring reads them."""
    s = {n: mismatch.sigma_vt_v(coefficients[f.kind], f.w_um, f.l_um) for n, f in design.fets.items()}
    d = devices
    for name in ("M1", "M2", "M3", "MB1", "MB2", "MB3"):
        if not d[name]["gm"] > 0:
            raise mismatch.MismatchError(f"{name}: gm = {d[name]['gm']} at the operating point")
    via_v4 = (d["M1"]["gds"] + d["MB1"]["gds"]) / d["M1"]["gm"]
    via_v3 = (d["M2"]["gds"] + d["MB2"]["gds"]) / d["M2"]["gm"]
    return {
        "M1": s["M1"],
        "M2": s["M2"],
        "MB1": s["MB1"] * d["MB1"]["gm"] / d["M1"]["gm"],
        "MB2": s["MB2"] * d["MB2"]["gm"] / d["M2"]["gm"],
        "M4": s["M4"] * via_v4,
        "M3": s["M3"] * via_v3,
        "MB3": s["MB3"] * d["MB3"]["gm"] / d["M3"]["gm"] * via_v3,
    }


def offset_systematic_v(devices: dict[str, dict[str, float]], v4_v: float, v3_v: float) -> float:
    """Vout - Vin of the matched design: Eq. 2.88's form, (V4 - V3)(k1 - gds_MB1/gm1), k1 of Eq. 2.84."""
    m1 = devices["M1"]
    k1 = eq.dvgs_dvds_general(m1["gds"], m1["gm"])
    return (v4_v - v3_v) * (k1 - devices["MB1"]["gds"] / m1["gm"])


def predict_offset(design: Design, devices: dict[str, dict[str, float]], nodes_v: dict[str, float],
                   coefficients: dict[str, float], vin_v: float) -> dict[str, float]:
    """sigma, the systematic part and |systematic| + 3 sigma of Vout - Vin at one operating point, in mV.

    The systematic part is Vout - Vin of the operating point itself (nodes_v["OUT"] - vin_v): the table solve of the
    devices as drawn, so a mirror or a pair drawn unequal (I1 from MB1 and I2 from MB2, M1 and M2 at their own
    sizes) moves it as it moves the cell. Eq. 2.88's form of the matched design (V4 - V3)(k1 - gds_MB1/gm1) is
    returned beside it as sys_eq_mv; the two agree within 0.1 mV where the devices are drawn matched."""
    sigma = math.sqrt(sum(t * t for t in offset_terms_v(design, devices, coefficients).values()))
    if "OUT" not in nodes_v:
        raise mismatch.MismatchError("the operating point has no OUT: the systematic offset needs it")
    sys_v = nodes_v["OUT"] - vin_v
    sys_eq_v = offset_systematic_v(devices, nodes_v["v4"], nodes_v["v3"])
    if not (math.isfinite(sigma) and math.isfinite(sys_v)):
        raise mismatch.MismatchError(f"the offset prediction is not a number (sigma {sigma}, systematic {sys_v})")
    return {"sigma_mv": float(1e3 * sigma), "sys_mv": float(1e3 * sys_v), "sys_eq_mv": float(1e3 * sys_eq_v),
            "bound_mv": float(1e3 * (abs(sys_v) + 3 * sigma))}
