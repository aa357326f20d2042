"""The all-NMOS-II active inductor's model from the device tables, without ngspice: what its sizing and its
prediction check's calculated column read.

The cell (Section 2.8.5 of "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology",
Fig. 2-46) is the follower's core with M2's gate (IN) at a bias V_CM and the port at V1, where OUT and SNS are
joined; no CC and no RZ; C1 a MIM at the port, C3 a MIM at V3 (v3); RS1 and RS2 where drawn.

1. The DC operating point. No DC current enters the port and C1, C3 carry none, so the cell's operating point is
   the core's at Vin = V_CM with SNS tied to OUT (wicket_sizer.model.nmos2_core.Core.solve).
2. The port impedance of the whole cell: the core's nodal model (wicket_sizer.model.nmos2_core: every device's gm,
   gds, gmbs, its whole capacitance matrix and both junctions, and RS1, RS2 where drawn) with IN at AC ground, SNS
   merged onto OUT, and this cell's own elements: C1 at OUT and C3 at v3, and a 1 A current into OUT. It keeps what
   Fig. 2-47's two nodes leave out: V2/V1 of the M1-M4 local loop (Eq. 2.91) and its lag well below the pole pair,
   M3's Cgd between V1 and V3, M1's gate at the port, and the IBIAS node, which the port reaches through MB3's Cgd
   and which moves MB2's and MB3's currents (design review R3-1).
3. The natural frequencies: the model is Y(s) = G + s C exactly (every element a conductance or a capacitance),
   so the port's poles are the generalized eigenvalues of det(G + s C) = 0 (the port driven by a current, open).
   The resonance is the complex pair nearest in log frequency to Eq. 2.107's omega_R; omega_R = |p| and
   Q_R = |p| / (-2 Re p), negative where the pair lies in the right half-plane (the cell oscillates).
4. Fig. 2-47's elements of an operating point (`elements`), read as Section 2.8.3 reads them for the follower
   (wicket_sizer.model.nmos2_core.components), with C_L of Eq. 2.98 the MIM at the port plus M1's gate-drain and
   gate-body capacitance (its gate-source part sees V2, which follows the port).
"""

from __future__ import annotations

import math

import numpy as np
import scipy.linalg

from ..equations import nmos2_inductor as eq
from .nmos2_core import (ModelError, Nodal, check_positive, components, device_shape, nearest_pair, stamp_devices,
                         stamp_rs, stamp_wiring)

# The nodes of the port's model: the follower's inner nodes less CC's, and the port (OUT, with SNS merged onto it).
NODES = ("v2", "v3", "v4", "IBIAS", "OUT")


def _nodes(rs_ohm) -> list[str]:
    return list(NODES[:-1]) + (["s3", "s4"] if rs_ohm is not None else []) + ["OUT"]


def _y(dev: dict, c1_mim_f: float, c3_mim_f: float, s: np.ndarray, rs_ohm=None, wiring_f=None) -> tuple:
    """The port's nodal matrix: the core's stamps, RS1 and RS2 where drawn, then this cell's C1 at OUT and C3 at v3,
    each added to the wiring's capacitance from its net to ground."""
    nodes = _nodes(rs_ohm)
    extra = dict(wiring_f or {})
    for net, c in (("OUT", c1_mim_f), ("v3", c3_mim_f)):
        if not (math.isfinite(c) and c >= 0):
            raise ModelError(f"the MIM capacitance at {net} must be finite and not negative, not {c!r}")
        extra[(net, "0")] = extra.get((net, "0"), 0.0) + c
    y = Nodal(nodes, {"SNS": "OUT"}, device_shape(dev), s.size)
    stamp_devices(y, dev, s, rs_ohm is not None)
    for r in rs_ohm or ():
        check_positive("rs_ohm", r)
    stamp_rs(y, rs_ohm)
    stamp_wiring(y, s, extra)
    return y.y, nodes


def port_response(dev: dict, c1_mim_f: float, c3_mim_f: float, f_hz, rs_ohm=None, wiring_f=None) -> dict:
    """Z(j 2 pi f) of the port (V/A) under a 1 A current into it, and V2/V1 and V3/V1 at each frequency."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    y, nodes = _y(dev, c1_mim_f, c3_mim_f, s, rs_ohm, wiring_f)
    if y.ndim != 3:
        raise ModelError("port_response takes one operating point, not a batch")
    rhs = np.zeros(y.shape[:-1] + (1,), dtype=complex)
    k = nodes.index("OUT")
    rhs[..., k, 0] = 1.0
    v = np.linalg.solve(y, rhs)[..., 0]
    z = v[:, k]
    return {"z": z, "h21": v[:, nodes.index("v2")] / z, "h31": v[:, nodes.index("v3")] / z}


def poles(dev: dict, c1_mim_f: float, c3_mim_f: float, rs_ohm=None, wiring_f=None) -> np.ndarray:
    """The port's natural frequencies (rad/s, complex), finite ones only: det(G + s C) = 0, G = Y(0) and
    C = (Y(s1) - G)/s1 (the model is linear in s)."""
    s1 = np.array([1j])
    y0, _ = _y(dev, c1_mim_f, c3_mim_f, np.array([0j]), rs_ohm, wiring_f)
    y1, _ = _y(dev, c1_mim_f, c3_mim_f, s1, rs_ohm, wiring_f)
    g = y0[0].real
    c = ((y1[0] - y0[0]) / 1j).real
    w = scipy.linalg.eigvals(g, -c)
    return w[np.isfinite(w)]


def resonance(dev: dict, c1_mim_f: float, c3_mim_f: float, omega_guess: float, rs_ohm=None, wiring_f=None
              ) -> tuple[float, float]:
    """(omega_R in rad/s, Q_R) of the complex pole pair nearest in log frequency to omega_guess; Q_R is negative
    where the pair lies in the right half-plane. ModelError where the port has no complex pair."""
    return nearest_pair(poles(dev, c1_mim_f, c3_mim_f, rs_ohm, wiring_f), omega_guess)


def elements(dev: dict, c1_mim_f: float, c3_mim_f: float, rs2_ohm: float = 0.0) -> eq.Elements:
    """Fig. 2-47's elements of an operating point: g_m2, g_ds2, g_mb2 (M2), g_m3, C_gs3 and R_S2 (M3), g_1 and
    C_1 by Eq. 2.98 (C_L the MIM at the port and M1's Cgd + Cgb), g_3 by Eq. 2.95, C_3 by Eq. 2.97 plus C3's
    MIM."""
    m1 = dev["M1"]
    c_l = c1_mim_f + m1["cgg"] - m1["cgs"]
    comp = components(dev, c_l, rs2_ohm)
    return eq.Elements(gm2_s=dev["M2"]["gm"], gds2_s=dev["M2"]["gds"], gm3_s=dev["M3"]["gm"], g1_s=comp["g1_s"],
                       g3_s=comp["g3_s"], c1_f=comp["c1_f"], c3_f=comp["c3_f"] + c3_mim_f, rs2_ohm=rs2_ohm,
                       gmb2_s=dev["M2"]["gmbs"], cgs3_f=dev["M3"]["cgs"])


def local_loop(dev: dict, rs2_ohm: float = 0.0) -> tuple[float, float]:
    """(f_p1 in Hz, Q_p1) of the M1-M4 local loop's pole pair, Eq. 2.92, with C4 as model.nmos2_core reads it."""
    from ..equations import follower as fo
    comp = components(dev, 1e-12, rs2_ohm)
    f_p1, q_p1, _ = fo.eq_2_92_local_loop(dev["M1"]["gm"], dev["M4"]["gm"], dev["M1"]["cgs"], comp["c4_f"])
    return f_p1, q_p1
