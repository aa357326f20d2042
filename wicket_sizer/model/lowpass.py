"""The lowpass's model on the all-NMOS-II core, without ngspice: what its sizing and its calculated column will read.

The cell (Section 3.1.2 of "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology",
Fig. 3-3; Eq. 2.99 is the same circuit as a driver): the core (wicket_sizer.model.nmos2_core) with M1's gate joined
to OUT inside the cell (SNS merged onto OUT), M2's gate at IN, no CC and no RZ; C1 at OUT (with the load), C3 at v3,
and the Q-setting loss at v3: MQ, an nfet diode (drain and gate at v3, source and body at VSS) with M3's L, fed by
its own pfet mirror MBQ (drain at v3, gate at IBIAS), so that MB1/MB2 stay a matched pair.

1. The transfer Vout/Vin: the core's stamps, then this cell's own elements (MQ and MBQ by the core's stamp_fet, C1,
   the load and C3), IN driven by a 1 V source; every device in full, as the follower's closed loop.
2. The pole pair: the model is Y(s) = G + s C exactly, so with IN at AC ground the natural frequencies are the
   generalized eigenvalues of (G, -C); f_p and Q_p are those of the complex pair nearest Eq. 2.100's w_p
   (|p| = w_p, Q_p = |p| / (-2 Re p)).
3. The DC operating point (`LowpassCore`): the core's solve with MQ and MBQ at v3, v3 from
   I(MB2) + I(MBQ) = I(M2) + I(MQ); M2 carries what MBQ gives and MQ does not take (Section 2c of the plan: each 1 %
   of I_Q lands in M2), and M4 sinks I1 and M2's current.
4. The tuning law (`tune`): IBIAS scales every current of the cell through the mirrors; at a corner the IBIAS that
   puts the model's -3 dB frequency (|H| = H_0 / sqrt 2, H_0 the gain at DC) on a cutoff, found as the tune bench
   finds it (a scan up the reference range, then a bracketed root of log f_-3dB against log IBIAS), with the pole
   pair and H_0 there.
5. Eq. 2.99's elements of an operating point (`elements`): Fig. 2-39's components of the core (the core's
   `components`, C1 with the MIM and the load), and the loss at v3, g_Q = gm + gds of MQ plus gds of MBQ, with MQ's
   and MBQ's capacitance at v3 added to C3 (wicket_sizer.equations.follower.eq_2_99_polys in its general form).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg
from scipy.optimize import brentq

from ..design import Design
from ..equations.follower import eq_2_100
from ..grid import TableError
from .nmos2_core import (XTOL_V, Core, ModelError, Nodal, OperatingPoint, check_fet, check_positive, components,
                         device_shape, load_tables, nearest_pair, stamp_devices, stamp_fet, stamp_rs, stamp_wiring)

# The lowpass's own devices on their drain, gate, source and body nets.
LOSS_NETS = {"MQ": ("v3", "v3", "VSS", "VSS"), "MBQ": ("v3", "IBIAS", "VDD", "VDD")}


def _nodes(rs_ohm) -> list[str]:
    return ["v2", "v3", "v4", "IBIAS"] + (["s3", "s4"] if rs_ohm is not None else []) + ["OUT", "IN"]


def _y(dev: dict, c1_f: float, c3_f: float, s: np.ndarray, rs_ohm=None, wiring_f=None) -> tuple[np.ndarray, list]:
    """The cell's nodal matrix: the core's stamps (SNS on OUT), RS1 and RS2 where drawn, MQ and MBQ, C1 at OUT (the
    MIM and the load together) and C3 at v3, and the wiring."""
    for name, x in (("c1_f", c1_f), ("c3_f", c3_f)):
        check_positive(name, x)
    for r in rs_ohm or ():
        check_positive("rs_ohm", r)
    nodes = _nodes(rs_ohm)
    y = Nodal(nodes, {"SNS": "OUT"}, device_shape(dev), s.size)
    stamp_devices(y, {k: v for k, v in dev.items() if k not in LOSS_NETS}, s, rs_ohm is not None)
    for name, nets in LOSS_NETS.items():
        check_fet(name, dev.get(name))
        stamp_fet(y, dev[name], nets, s)
    y.admit("OUT", "0", s * c1_f)
    y.admit("v3", "0", s * c3_f)
    stamp_rs(y, rs_ohm)
    stamp_wiring(y, s, wiring_f)
    return y.y, nodes


def transfer(dev: dict, c1_f: float, c3_f: float, f_hz, rs_ohm=None, wiring_f=None) -> np.ndarray:
    """Vout/Vin at f_hz: IN driven by a 1 V source. c1_f is the whole capacitance added at OUT (the MIM and the
    load), c3_f the MIM at v3. One operating point."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    y, nodes = _y(dev, c1_f, c3_f, s, rs_ohm, wiring_f)
    if y.ndim != 3:
        raise ModelError("transfer takes one operating point, not a batch")
    k_in = nodes.index("IN")
    y[..., k_in, :] = 0.0
    y[..., k_in, k_in] = 1.0
    rhs = np.zeros(y.shape[:-1] + (1,), dtype=complex)
    rhs[..., k_in, 0] = 1.0
    return np.linalg.solve(y, rhs)[..., nodes.index("OUT"), 0]


def poles(dev: dict, c1_f: float, c3_f: float, rs_ohm=None, wiring_f=None) -> np.ndarray:
    """The natural frequencies (rad/s, complex, finite ones) with IN at AC ground: det(G + s C) = 0."""
    y0, nodes = _y(dev, c1_f, c3_f, np.array([0j]), rs_ohm, wiring_f)
    y1, _ = _y(dev, c1_f, c3_f, np.array([1j]), rs_ohm, wiring_f)
    keep = [k for k, n in enumerate(nodes) if n != "IN"]
    g = y0[0].real[np.ix_(keep, keep)]
    c = ((y1[0] - y0[0]) / 1j).real[np.ix_(keep, keep)]
    w = scipy.linalg.eigvals(g, -c)
    return w[np.isfinite(w)]


def pole_pair(dev: dict, c1_f: float, c3_f: float, rs_ohm=None, wiring_f=None) -> tuple[float, float]:
    """(f_p in Hz, Q_p) of the complex pole pair nearest in log frequency to Eq. 2.100's w_p of the point's own
    elements (`elements`): the model holds other natural frequencies beside it (the IBIAS node's, a real pole
    near a zero of its own, below the pair at a large MBQ; the local loop's pair far above). ModelError where that
    pair lies in the right half-plane or the model has no complex pair."""
    try:
        guess_hz = eq_2_100(**elements(dev, c1_f, c3_f, rs_ohm[1] if rs_ohm else 0.0))[0]
    except ValueError as err:
        raise ModelError(f"no pole pair of the lowpass: Eq. 2.100 of the point's elements can't be read ({err})") from None
    w_p, q_p = nearest_pair(poles(dev, c1_f, c3_f, rs_ohm, wiring_f), 2 * math.pi * guess_hz)
    if not q_p > 0:
        raise ModelError(f"the lowpass's pole pair near {guess_hz / 1e6:.4g} MHz is not in the left half-plane "
                         f"(Q_p {q_p:.4g})")
    return w_p / (2 * math.pi), q_p


def elements(dev: dict, c1_f: float, c3_f: float, rs2_ohm: float = 0.0) -> dict[str, float]:
    """Eq. 2.99's elements in its general form: gm2_s, gds2_s, gm3p_s, g1_s, g3_s (Eq. 2.95, MB2's gds), gq_s (the
    loss at v3: MQ's gm + gds, MBQ's gds), c1_f (Eq. 2.98 with the MIM and the load), c3_f (Eq. 2.97 with the MIM,
    MQ's Cgg - Cgd + Cjd and MBQ's Cjd + Cgd)."""
    comp = components(dev, c1_f, rs2_ohm)
    mq, mbq = dev["MQ"], dev["MBQ"]
    # MQ's gate and drain are one node: its Cgd is inside it, so v3 sees Cgg - Cgd (gate to source and body) and the
    # drain's junction; MBQ's drain, as the core reads a mirror's (components: C_jd + Cgd).
    c_q = mq["cgg"] - mq["cgd"] + mq["cjd"] + mbq["cjd"] + mbq["cgd"]
    return {"gm2_s": dev["M2"]["gm"], "gds2_s": dev["M2"]["gds"], "gm3p_s": comp["gm3p_s"], "g1_s": comp["g1_s"],
            "g3_s": comp["g3_s"], "gq_s": mq["gm"] + mq["gds"] + mbq["gds"], "c1_f": comp["c1_f"],
            "c3_f": comp["c3_f"] + c3_f + c_q}


# ---------------------------------------------------------------------------------------------------------------
# The DC operating point with the loss at v3, and the tuning law


@dataclass
class LowpassPoint(OperatingPoint):
    """The lowpass's operating point: the core's, with MBQ's current IQ drawn from VDD."""

    @property
    def idd_a(self) -> float:
        """Current drawn from VDD: IBIAS, the three mirror outputs and MBQ's."""
        return super().idd_a + self.currents_a["IQ"]


class LowpassCore(Core):
    """The core with the lowpass's MQ (an nfet diode at v3) and MBQ (a pfet mirror into v3) in the design point's
    devices. No dummies of the pairs are solved (the lowpass's layout draws its own)."""

    def __init__(self, design: Design, c, tables=None, rs_ohm=None):
        missing = [n for n in LOSS_NETS if n not in design.fets]
        if missing:
            raise ModelError(f"the lowpass's design point has no {', '.join(missing)}")
        super().__init__(design, c, tables, rs_ohm, dummies=False)

    def _inner(self, vin: float, v2: float, vout: float) -> tuple[float, float, float, float]:
        """v4 and v3 at given v2 and OUT, with I1 and M2's current (I(MB2) + I(MBQ) - I(MQ)), kept as the core's."""
        key = (vin, v2, vout)
        got = self._kept_inner.get(key)
        if got is not None:
            return got
        m1, m2, mq = self.dev["M1"], self.dev["M2"], self.dev["MQ"]
        v4 = brentq(lambda v: m1.current_a(vout - v2, v - v2, v2) - self._mirror("MB1", v), v2, self.vdd, xtol=XTOL_V)
        # KCL at v3: MB2 and MBQ in, M2 and MQ out; each side monotone in v3 (M2's and MQ's currents rise with it,
        # the mirrors' fall), M2 off below v2.
        v3 = brentq(lambda v: m2.current_a(vin - v2, v - v2, v2) + mq.current_a(v, v, 0.0) - self._mirror("MB2", v)
                    - self._mirror("MBQ", v), 1e-6, self.vdd, xtol=XTOL_V)
        got = (v4, v3, self._mirror("MB1", v4), self._mirror("MB2", v3) + self._mirror("MBQ", v3)
               - mq.current_a(v3, v3, 0.0))
        self._kept_inner[key] = got
        return got

    def solve(self, vin_v: float) -> LowpassPoint:
        op = super().solve(vin_v)
        v3 = op.nodes_v["v3"]
        op.devices["MQ"] = self.dev["MQ"].small_signal(v3, v3, 0.0)
        op.devices["MBQ"] = self.dev["MBQ"].small_signal(self.vsg_b, self.vdd - v3, 0.0)
        currents = dict(op.currents_a, I2=self._mirror("MB2", v3), IQ=self._mirror("MBQ", v3),
                        I_M2=op.currents_a["I2"], I_MQ=self.dev["MQ"].current_a(v3, v3, 0.0))
        return LowpassPoint(op.corner, op.vdd_v, op.vin_v, op.nodes_v, currents, op.devices)


def f_3db_hz(dev: dict, c1_f: float, c3_f: float, rs_ohm=None, f_lo_hz: float = 1e3, f_hi_hz: float = 1e10
             ) -> tuple[float, float]:
    """(f_-3dB, H_0) of the model's Vout/Vin: H_0 at f_lo_hz (far below every pole), f_-3dB where |H| first falls to
    H_0 / sqrt 2, on a grid of 40 points a decade and then by brentq between its two points. ModelError where |H|
    does not fall 3 dB below f_hi_hz."""
    h0 = abs(transfer(dev, c1_f, c3_f, [f_lo_hz], rs_ohm)[0])
    f = f_lo_hz * 10 ** (np.arange(int(round(40 * math.log10(f_hi_hz / f_lo_hz))) + 1) / 40)
    mag = np.abs(transfer(dev, c1_f, c3_f, f, rs_ohm))
    below = np.flatnonzero(mag <= h0 / math.sqrt(2.0))
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"|Vout/Vin| does not fall 3 dB between {f_lo_hz:g} and {f_hi_hz:g} Hz")
    k = int(below[0])
    g = lambda x: abs(transfer(dev, c1_f, c3_f, [x], rs_ohm)[0]) - h0 / math.sqrt(2.0)   # noqa: E731
    return float(brentq(g, f[k - 1], f[k], rtol=1e-10)), float(h0)


@dataclass(frozen=True)
class Tuned:
    """The tuning law's point at one corner and cutoff."""
    ibias_ua: float
    f_3db_hz: float
    h0: float
    f_p_hz: float
    q_p: float
    op: LowpassPoint


def at_ibias(design: Design, c, tables, vin_v: float, c1_f: float, c3_f: float, ibias_ua: float, rs_ohm=None):
    """The operating point, f_-3dB and H_0 of the design point with IBIAS set to ibias_ua (every mirror with it)."""
    op = LowpassCore(replace(design, ibias_ua=ibias_ua), c, tables, rs_ohm).solve(vin_v)
    f3, h0 = f_3db_hz(op.devices, c1_f, c3_f, rs_ohm)
    return op, f3, h0


TUNE_SCAN = 6   # the tune bench's scan (wicket_sizer.netlist.TUNE_SCAN): points up the reference range, even in ln


def tune(design: Design, c, fc_hz: float, vin_v: float, c1_f: float, c3_f: float, ibias_min_ua: float,
         ibias_max_ua: float, tables=None, rs_ohm=None) -> Tuned:
    """The IBIAS inside [ibias_min_ua, ibias_max_ua] that puts the model's f_-3dB on fc_hz (to 1e-6 in log f), and
    the pole pair and H_0 there. As the tune bench (templates/lowpass_tune.sp.j2): a scan of TUNE_SCAN points from
    the range's bottom up, evenly spaced in ln IBIAS, stops at the first point at or above the cutoff, and the root is
    taken in the bracket it found, so a cell out of its headroom at the top of the range (its H_0 collapsed and its
    f_-3dB read low) is still tuned where it works. ModelError where no point reaches fc_hz or the first is above
    it, naming the f_-3dB of the points scanned, or where a scanned point can't be solved."""
    tables = tables or load_tables(c)
    memo: dict[float, tuple] = {}

    def err(log_i):
        if log_i not in memo:
            memo[log_i] = at_ibias(design, c, tables, vin_v, c1_f, c3_f, math.exp(log_i), rs_ohm)
        return math.log(memo[log_i][1] / fc_hz)
    lo, hi = math.log(ibias_min_ua), math.log(ibias_max_ua)
    xs = [lo + (hi - lo) * k / (TUNE_SCAN - 1) for k in range(TUNE_SCAN)]
    seen = []
    bracket = None
    for k, x in enumerate(xs):
        try:
            y = err(x)
        except (TableError, ModelError, ValueError) as e:
            raise ModelError(f"{c.name}: IBIAS {math.exp(x):.4g} uA of the scan can't be solved ({e})") from None
        seen.append(f"{math.exp(x):.3g} uA: {memo[x][1] / 1e6:.4g} MHz")
        if y >= 0:
            bracket = (xs[k - 1], x) if k > 0 else None
            break
    if bracket is None:
        raise ModelError(f"{c.name}: the cutoff {fc_hz / 1e6:g} MHz is out of reach of IBIAS {ibias_min_ua:g} to "
                         f"{ibias_max_ua:g} uA (f_-3dB scanned: {'; '.join(seen)})")
    log_i = brentq(err, *bracket, xtol=1e-6)
    op, f3, h0 = memo[log_i] if log_i in memo else at_ibias(design, c, tables, vin_v, c1_f, c3_f, math.exp(log_i),
                                                            rs_ohm)
    f_p, q_p = pole_pair(op.devices, c1_f, c3_f, rs_ohm)
    return Tuned(math.exp(log_i), f3, h0, f_p, q_p, op)
