"""The CG-CS active inductor's equations: the port admittance from the node analysis, its equivalent circuit and
the resonator's f_R and Q_R.

Source: "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology", Section 2.4.3
(Fig. 2-11, Eqs. 2.20 to 2.22) and Section 2.2.3 (the equivalent circuit, Eqs. 2.7 and 2.8); below
"Eq. 2.yy" cites that text.

Fig. 2-11(b) on two nodes: the port P (M2's source, M1's drain) and the internal node X (M2's drain, M1's gate).
M2 is common-gate (its gate at ac ground), M1 common-source. The general form keeps what the printed form drops:
M2's body transconductance and both devices' output conductance, the current sources' conductances (g_px at X,
g_pp at P), any capacitance at each node, and M1's gate-drain capacitance between them. It gives

    Y(s) = g_pp + gds1 + gm2' + s C_p + (gm1 - gds2 - s Cgd1) (gm2' + s Cgd1) / (g_x + s C_x),
    gm2' = gm2 + gmb2 + gds2,  g_x = g_px + gds2,

with C_p and C_x each node's whole capacitance, Cgd1 included in both. Without Cgd1 its equivalent circuit
(Fig. 2-11(c): R_p, C_p and L_eq in series with r_s, in parallel) is

    R_p = 1 / (g_pp + gds1 + gm2'),  L_eq = C_x / (gm1' gm2'),  r_s = g_x / (gm1' gm2'),  gm1' = gm1 - gds2,

and with every conductance but gm1 and gm2 zero it is Eq. 2.20's: Y = gm2 + s C_p + gm1 gm2 / (s C_x + g_1).
Eq. 2.20's third term puts C_gs1, the capacitance of node X, in L_eq; Eq. 2.21 prints C_gs2 there and Eq. 2.22's
Q_R = sqrt(gm1/gm2) follows from it. The node analysis gives Q_R = sqrt((gm1/gm2)(C_p/C_x)) in that limit, so the
printed forms hold only where C_p = C_x; the AC sweep of a case with C_p and C_x apart settles it (design review).

Every quantity is a float in SI units, its unit in its name (gm_s, cp_f, l_h, f_hz). A non-finite or negative
conductance or capacitance, or a transconductance that is not positive, raises ValueError naming it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import nonneg as _nonneg, positive as _positive


@dataclass(frozen=True)
class SmallSignal:
    """The small-signal elements of Fig. 2-11(b) at one operating point."""
    gm1_s: float
    gm2_s: float
    gmb2_s: float = 0.0
    gds1_s: float = 0.0
    gds2_s: float = 0.0
    g_pp_s: float = 0.0    # the current source's output conductance at the port
    g_px_s: float = 0.0    # the current source's output conductance at node X (the printed g_1 with gds2)
    cp_f: float = 0.0      # the port's whole capacitance (C_gs2 and the junctions, any capacitor at the port)
    cx_f: float = 0.0      # node X's whole capacitance (C_gs1 and the junctions, any capacitor at X)
    cgd1_f: float = 0.0    # M1's gate-drain capacitance, between X and the port (also counted in cp_f and cx_f)

    def __post_init__(self):
        for name in ("gm1_s", "gm2_s", "cp_f", "cx_f"):
            _positive(name, getattr(self, name))
        for name in ("gmb2_s", "gds1_s", "gds2_s", "g_pp_s", "g_px_s", "cgd1_f"):
            _nonneg(name, getattr(self, name))
        if self.cgd1_f > min(self.cp_f, self.cx_f):
            raise ValueError("cgd1_f is counted in cp_f and cx_f and must not exceed either")

    @property
    def gm1_eff_s(self) -> float:
        """gm1' = gm1 - gds2: M1's transconductance from X back to the port, less M2's output conductance."""
        return self.gm1_s - self.gds2_s

    @property
    def gm2_eff_s(self) -> float:
        """gm2' = gm2 + gmb2 + gds2: M2's transconductance from the port to X (its source is the port)."""
        return self.gm2_s + self.gmb2_s + self.gds2_s

    @property
    def g_out_s(self) -> float:
        """The port's conductance besides gm2': the current source's and M1's output conductance."""
        return self.g_pp_s + self.gds1_s

    @property
    def g_x_s(self) -> float:
        """Node X's conductance: the current source's and M2's output conductance."""
        return self.g_px_s + self.gds2_s


def admittance(ss: SmallSignal, f_hz) -> np.ndarray:
    """Y(j 2 pi f) of the port from the node equations of Fig. 2-11(b), Cgd1 as the coupling between X and the
    port (the general form of Eq. 2.20)."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    y_pp = ss.g_out_s + ss.gm2_eff_s + s * ss.cp_f
    y_px = ss.gm1_s - ss.gds2_s - s * ss.cgd1_f       # current into the port's elements per volt at X
    y_xp = -(ss.gm2_eff_s + s * ss.cgd1_f)            # current out of X per volt at the port
    y_xx = ss.g_x_s + s * ss.cx_f
    return y_pp - y_px * y_xp / y_xx


@dataclass(frozen=True)
class Elements:
    """The equivalent circuit of Fig. 2-11(c): R_p, C_p and L_eq in series with r_s, all in parallel."""
    rp_ohm: float
    cp_f: float
    l_h: float
    rs_ohm: float


def elements(ss: SmallSignal) -> Elements:
    """The equivalent circuit of the general form without Cgd1's coupling (Eq. 2.21's elements, C_x for the
    printed C_gs2 in L_eq): R_p = 1/(g_out + gm2'), C_p, L_eq = C_x/(gm1' gm2'), r_s = g_x/(gm1' gm2')."""
    gm1, gm2 = ss.gm1_eff_s, ss.gm2_eff_s
    if gm1 <= 0:
        raise ValueError(f"gm1 - gds2 = {gm1:g} S: M2's output conductance cancels M1's transconductance")
    return Elements(rp_ohm=1.0 / (ss.g_out_s + gm2), cp_f=ss.cp_f, l_h=ss.cx_f / (gm1 * gm2),
                    rs_ohm=ss.g_x_s / (gm1 * gm2))


def omega_r(e: Elements) -> float:
    """Eq. 2.8: the resonator's omega_R = sqrt((1 + g_p r_s) / (L_eq C_p)), g_p = 1/R_p, in rad/s."""
    return math.sqrt((1.0 + e.rs_ohm / e.rp_ohm) / (e.l_h * e.cp_f))


def f_r(e: Elements) -> float:
    """f_R = omega_R / (2 pi) of Eq. 2.8, in Hz."""
    return omega_r(e) / (2 * math.pi)


def q_of(e: Elements) -> float:
    """Eq. 2.8: Q_R, the quality factor of Z_in's denominator (Eq. 2.7), omega_R / (r_s/L_eq + g_p/C_p); it is
    R_p sqrt(C_p/L_eq) (Eq. 2.22's first form) where r_s = 0."""
    return omega_r(e) / (e.rs_ohm / e.l_h + 1.0 / (e.rp_ohm * e.cp_f))


def q_r(gm1_s: float, gm2_s: float, g_out_s: float, g_x_s: float, cp_f: float, cx_f: float) -> float:
    """Eq. 2.8's Q_R of the CG-CS cell in its transconductances (gm1', gm2' of the general form), the port's other
    conductance g_out, node X's conductance g_x and the two nodes' capacitances. R_p = 1/(gm2' + g_out) holds
    gm2 alone: with g_out = g_x = 0, Q_R = sqrt((gm1/gm2)(C_p/C_x)), Eq. 2.22 with the node analysis's C_x."""
    g_p_s = gm2_s + g_out_s
    l_h = cx_f / (gm1_s * gm2_s)
    rs_ohm = g_x_s / (gm1_s * gm2_s)
    w_rad_s = math.sqrt((1.0 + g_p_s * rs_ohm) / (l_h * cp_f))
    return w_rad_s / (rs_ohm / l_h + g_p_s / cp_f)


def q_r_of(ss: SmallSignal) -> float:
    """Q_R of one operating point by q_r (equal to q_of(elements(ss)))."""
    return q_r(ss.gm1_eff_s, ss.gm2_eff_s, ss.g_out_s, ss.g_x_s, ss.cp_f, ss.cx_f)


def printed(gm1_s: float, gm2_s: float, cgs2_f: float, g1_s: float) -> dict[str, float]:
    """Eqs. 2.21 and 2.22 as printed: R_p = 1/gm2, C_p = C_gs2, L_eq = C_gs2/(gm1 gm2), r_s = g_1/(gm1 gm2),
    Q_R = sqrt(gm1/gm2); f_R = 1/(2 pi sqrt(L_eq C_p)) (Eq. 2.8 without r_s). Reported beside the general form."""
    _positive("gm1_s", gm1_s), _positive("gm2_s", gm2_s), _positive("cgs2_f", cgs2_f), _nonneg("g1_s", g1_s)
    l_h = cgs2_f / (gm1_s * gm2_s)
    return {"rp_ohm": 1.0 / gm2_s, "cp_f": cgs2_f, "l_h": l_h, "rs_ohm": g1_s / (gm1_s * gm2_s),
            "q_r": math.sqrt(gm1_s / gm2_s), "f_r_hz": 1.0 / (2 * math.pi * math.sqrt(l_h * cgs2_f))}
