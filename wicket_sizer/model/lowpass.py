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
3. Eq. 2.99's elements of an operating point (`elements`): Fig. 2-39's components of the core (the core's
   `components`, C1 with the MIM and the load), and the loss at v3, g_Q = gm + gds of MQ plus gds of MBQ, with MQ's
   and MBQ's capacitance at v3 added to C3 (wicket_sizer.equations.follower.eq_2_99_polys in its general form).
"""

from __future__ import annotations

import math

import numpy as np
import scipy.linalg

from ..equations.follower import eq_2_100
from .nmos2_core import (ModelError, Nodal, check_fet, check_positive, components, device_shape, nearest_pair,
                         stamp_devices, stamp_fet, stamp_rs, stamp_wiring)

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
