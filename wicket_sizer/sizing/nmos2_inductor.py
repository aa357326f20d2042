"""Sizing of the all-NMOS-II active inductor (cell nmos2_inductor): a target (f_R, Q_R, and a current or L_eq) or a
drawn split (C_1 and C_3), and the device choices -> a design point with every prediction, or a refusal that names
the case, the corner, the limit that binds, the best figure reachable and the input that would lift it.

Source: "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology", Sections 2.8.5 and
2.8.6 (Figs. 2-46 and 2-49, Eqs. 2.103 to 2.110), Section 2.8.1 (the core's rules, Eqs. 2.76 and 2.77) and Section
2.5.3 (Eq. 2.37), in the forms of wicket_sizer.equations.nmos2_inductor and wicket_sizer.model.nmos2_inductor.

The cell: the all-NMOS-II core drawn by the core's rules (wicket_sizer.sizing.nmos2_core.draw: the mirrors in
whole fingers of the tables' finger, M1 and M2 from I1 = I2 at the pair's density, M4 from I1 + I2 at the sinks'
density and M3 of M4's fingers by Eq. 2.76, RS1 and RS2 by Eq. 2.77 in whole segments of res_high_po_0p35 where a
drop is given), with IN at V_CM, OUT and SNS joined at the port, no CC and no RZ; C1 a square MIM at the port and
C3 a square MIM at V3. IBIAS is I1 by default (MB0 drawn as MB1).

The gm/ID method at the case's corner:
1. The devices from their densities at the case's gm/ID and L (VDS 1 V, VSB 0 at the corner), and the currents.
2. The drawn cell's operating point from the tables (the core's at Vin = V_CM, SNS tied to OUT).
3. Targets: the node capacitances that give f_R and Q_R. The first guess is Eqs. 2.107 and 2.109 (the loss alone,
   the larger C_1 of the two splits, the smaller where the larger can't be drawn or the case asks for it with
   `split = "v3"`); then the whole
   cell's model (its poles, wicket_sizer.model.nmos2_inductor) is solved for f_R and Q_R, so that the loop's lag
   (the local loop's V2/V1, M3's Cgd) and the IBIAS node move Q_R as they do in the cell (Eq. 2.37; design review
   R3-1). What the devices do not give is drawn as MIM capacitors. A drawn case gives C_1 and C_3 (each node's
   whole capacitance by Eqs. 2.97 and 2.98) and is predicted as drawn.
4. The rule of Section 2.5.4: the phase term b (Eq. 2.37 solved for b, from the model's Q_R and Fig. 2-47's loss
   term a) must not exceed a/2, else Q_R rests on a cancellation whose sensitivity to b (Eq. 2.40b) exceeds 1 and
   a small lag more makes the cell oscillate. A target case past it is refused; a drawn case is predicted and
   carries the note.
5. Every prediction is made with the capacitors as drawn: f_R and Q_R from the model's pole pair; L_eq, r_s, R_p
   and C_p from the model's port impedance reduced by the same fit as the simulated one (wicket_sizer.measure,
   inductor_fit); gm2 and gm3 from the operating point; Eqs. 2.104 to 2.110 as printed beside.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve

from .. import kit_values, measure
from ..corners import Corner, load_corners
from ..design import KIT_MODEL, MIN_L_UM, ROOT, Design, DesignError
from ..equations import nmos2_inductor as eq
from ..grid import TableError
from ..model import nmos2_inductor as model
from ..model.nmos2_core import Core, ModelError, load_tables
from ..netlist import NETS as FOLLOWER_NETS
from . import nmos2_core as core
from .gyrator import (MIM_MAX_SIDE_UM, MIM_MIN_SIDE_UM, GyratorError, _number as cgcs_number, case_entries,
                      mim_side_um)

CELL = "nmos2_inductor"
CASES = ROOT / "tests" / "cases" / "gyrator_nmos2.toml"
DENSITY_VDS_V = 1.0
# The sweep of the model's port impedance (and of the bench's): f_R / 10^1.5 to f_R x 10^1.5, 40 points a decade.
SWEEP_DECADES = 1.5
PER_DECADE = 40
# The phase term's share of the loss term past which a target is refused (Section 2.5.4: S_b of Eq. 2.40b is b/(a - b),
# above 1 past a/2).
PHASE_SHARE_MAX = 0.5
# The node capacitances the devices exceed by more than this share of the need are a refusal; a MIM smaller than it
# is left out.
CAP_SHARE = 0.02
# A target's f_R and Q_R of the model with the MIMs as drawn (sides on the grid, 2 um at least) must lie this close to
# the target, else that split is not taken.
DRAWN_TOL = 0.02
# The split scan of a refusal: C_1/C_3 from 10^-3 to 10^3.
SCAN_RATIOS = np.logspace(-3.0, 3.0, 61)
# The bias current's range where L_eq is the target, in uA.
BIAS_SEARCH_UA = (0.5, 200.0)
BIAS_SEARCH_POINTS = 25
EQUATIONS = {
    "gm2_s": "gm/ID x I2 at the solved operating point (device tables)",
    "gm3_s": "gm/ID x I3 at the solved operating point (device tables)",
    "f_r_hz": "the whole cell's pole pair nearest Eq. 2.107 (nodal model, every device in full)",
    "q_r": "the same pole pair: |p| / (-2 Re p); Eq. 2.37 with the loop's lag and the IBIAS node",
    "l_eq_h": "the model's port impedance fitted to Fig. 2-27(b) (Eq. 2.7), as the simulated one",
    "rs_ohm": "the same fit",
    "rp_ohm": "the same fit",
    "cp_f": "the same fit",
}


class Nmos2Error(GyratorError):
    """A case that can't be read or sized; the message names the case, the corner, the limit and the way out."""


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    f_r_hz: float | None         # the target; None for a drawn case
    q_r: float | None
    i1_ua: float | None          # I1 = I2; None where L_eq is the target
    l_eq_h: float | None
    c1_f: float | None           # a drawn case's node capacitances (Eqs. 2.98 and 2.97); None for a target
    c3_f: float | None
    i3_per_i1: float
    l_pair_um: float
    gm_id_pair: float
    l_sink_um: float
    gm_id_sink: float
    l_pfet_um: float = 3.0
    gm_id_pfet: float = 5.0
    rs2_drop_v: float = 0.0
    vcm_v: float = 1.9
    split: str | None = None      # "port" (the larger C_1) or "v3" (the smaller); None: the larger where it draws
    note: str = ""

    @property
    def label(self) -> str:
        return f"{self.name} at {self.corner}"

    @property
    def drawn(self) -> bool:
        return self.c1_f is not None


KEYS = {"name", "corners", "f_r_mhz", "q_r", "i1_ua", "l_eq_uh", "c1_pf", "c3_pf", "i3_per_i1", "l_pair_um",
        "gm_id_pair", "l_sink_um", "gm_id_sink", "l_pfet_um", "gm_id_pfet", "rs2_drop_mv", "vcm_v", "split", "note"}


def _number(entry: dict, key: str, where: str, default=None, positive: bool = True) -> float | None:
    return cgcs_number(entry, key, where, default, positive, error=Nmos2Error)


def load_cases(path: Path = CASES, known: dict[str, Corner] | None = None) -> list[Case]:
    """Every [[case]] of a case file whose cell is nmos2_inductor, at each corner it names, in the file's order."""
    out, seen = [], set()
    for name, where, corners, entry in case_entries(path, CELL, KEYS, known, error=Nmos2Error):
        f_r, q_r = _number(entry, "f_r_mhz", where), _number(entry, "q_r", where)
        c1, c3 = _number(entry, "c1_pf", where), _number(entry, "c3_pf", where)
        i1, l_eq = _number(entry, "i1_ua", where), _number(entry, "l_eq_uh", where)
        if c1 is None and c3 is None:
            if f_r is None or q_r is None:
                raise Nmos2Error(f"{where}: give f_r_mhz and q_r (a target), or c1_pf and c3_pf (a drawn case)")
            if (i1 is None) == (l_eq is None):
                raise Nmos2Error(f"{where}: give either i1_ua or l_eq_uh")
        else:
            if c1 is None or c3 is None or f_r is not None or q_r is not None or l_eq is not None or i1 is None:
                raise Nmos2Error(f"{where}: a drawn case gives c1_pf, c3_pf and i1_ua, and no target")
        ratio = _number(entry, "i3_per_i1", where, 2.0)
        if abs(ratio / 2 - round(ratio / 2)) > 1e-9:
            raise Nmos2Error(f"{where}: i3_per_i1 = {ratio:g}: I3 must be a whole multiple of I1 + I2 (Eq. 2.76 drawn "
                             "with M4's fingers), so 2, 4, 6 ...")
        split = entry.get("split")
        if split not in (None, "port", "v3"):
            raise Nmos2Error(f"{where}: split is 'port' (the larger C_1) or 'v3' (the smaller), not {split!r}")
        drop = _number(entry, "rs2_drop_mv", where, 0.0, positive=False)
        if drop < 0:
            raise Nmos2Error(f"{where}: rs2_drop_mv must not be negative")
        for c in corners:
            if (name, c) in seen:
                raise Nmos2Error(f"{where}: {c} named twice")
            seen.add((name, c))
            out.append(Case(
                name=name, corner=c, f_r_hz=None if f_r is None else f_r * 1e6, q_r=q_r, i1_ua=i1,
                l_eq_h=None if l_eq is None else l_eq * 1e-6, c1_f=None if c1 is None else c1 * 1e-12,
                c3_f=None if c3 is None else c3 * 1e-12, i3_per_i1=ratio,
                l_pair_um=_number(entry, "l_pair_um", where), gm_id_pair=_number(entry, "gm_id_pair", where),
                l_sink_um=_number(entry, "l_sink_um", where), gm_id_sink=_number(entry, "gm_id_sink", where),
                l_pfet_um=_number(entry, "l_pfet_um", where, 3.0), gm_id_pfet=_number(entry, "gm_id_pfet", where, 5.0),
                rs2_drop_v=drop * 1e-3, vcm_v=_number(entry, "vcm_v", where, 1.9), split=split,
                note=str(entry.get("note", ""))))
    return out


# ---------------------------------------------------------------------------------------------------------------
# The drawn cell and its operating point


@dataclass
class Point:
    """The drawn devices and their operating point at one current."""
    design: Design
    i1_ua: float
    rs_ohm: tuple[float, float] | None
    nodes_v: dict[str, float]
    dev: dict[str, dict[str, float]]
    own: eq.Elements           # Fig. 2-47's elements with no MIM
    rate: dict = field(default_factory=dict)   # the kit's MIM and resistor rates at the corner


def _choices(case: Case, i1_ua: float, finger_w_um: float) -> core.DrawRules:
    return core.DrawRules(ibias_ua=i1_ua, finger_w_um=finger_w_um, sizing_corner=case.corner,
                      l_pfet_um=(case.l_pfet_um,), l_pair_um=(case.l_pair_um,), l_sink_um=(case.l_sink_um,),
                      gm_id_pfet=(case.gm_id_pfet,), gm_id_pair=(case.gm_id_pair,), gm_id_sink=(case.gm_id_sink,),
                      density_vds_v=DENSITY_VDS_V, rs2_drop_v=(case.rs2_drop_v,))


def draw_point(case: Case, i1_ua: float, c: Corner, tables: dict, rate: dict) -> Point:
    """Steps 1 and 2: the devices of a case at I1 and their operating point at V_CM."""
    for what, l_um in (("the pair", case.l_pair_um), ("the sinks", case.l_sink_um), ("the pfets", case.l_pfet_um)):
        if l_um < MIN_L_UM:
            raise Nmos2Error(f"{case.label}: L = {l_um:g} um of {what} is under the 5 V devices' {MIN_L_UM} um")
    choices = _choices(case, i1_ua, tables["nfet"].finger_w_um)
    try:
        (d,) = core.densities(choices, tables)
        # The active inductor is not laid out: its pairs keep the finger counts their widths give (the follower's
        # even counts put the 6 um M1/M2 of lo_1m_q10 on 3 um fingers, whose BSIM bin at ss_125_3v0 has a negative
        # Pclm and stops ngspice; design review DR-59).
        design = core.draw(d, choices, i1_ua, case.i3_per_i1 * i1_ua, 0.0, 0.0, cell=CELL, even_pairs=False)
    except core.SizingError as err:
        raise Nmos2Error(f"{case.label}: {err} (choose another gm/ID or L of that group)") from None
    rs = core.rs_ohm(design, rate)
    try:
        op = Core(design, c, tables, rs, dummies=False).solve(case.vcm_v)   # its cell draws no dummies
    except (TableError, DesignError, ValueError) as err:
        raise Nmos2Error(f"{case.label}: no operating point at V_CM {case.vcm_v:g} V ({err}); move V_CM (vcm_v) "
                         "towards the middle of the supply or lower the pair's gm/ID") from None
    rs2 = rs[1] if rs else 0.0
    own = model.elements(op.devices, 0.0, 0.0, rs2)
    return Point(design, i1_ua, rs, op.nodes_v, op.devices, own, rate)


# ---------------------------------------------------------------------------------------------------------------
# The capacitors


def _mims(p: Point, c1_f: float, c3_f: float) -> tuple[float, float]:
    """The MIM capacitances that bring each node to c1_f, c3_f (Fig. 2-47's whole capacitances)."""
    return c1_f - p.own.c1_f, c3_f - p.own.c3_f


def _resonance(p: Point, c1_mim_f: float, c3_mim_f: float) -> tuple[float, float]:
    e = model.elements(p.dev, max(c1_mim_f, 0.0), max(c3_mim_f, 0.0), p.own.rs2_ohm)
    return model.resonance(p.dev, max(c1_mim_f, 0.0), max(c3_mim_f, 0.0), eq.eq_2_107_omega_r(e), p.rs_ohm)


def loss_and_phase(p: Point, c1_mim_f: float, c3_mim_f: float) -> dict[str, float]:
    """omega_R and Q_R of the model, Fig. 2-47's loss term a, the phase term b (Eq. 2.37) and b/a."""
    w, q = _resonance(p, c1_mim_f, c3_mim_f)
    a = eq.loss_term(model.elements(p.dev, c1_mim_f, c3_mim_f, p.own.rs2_ohm))
    b = eq.phase_term(w, a, q)
    return {"omega_r": w, "q_r": q, "a": a, "b": b, "b_per_a": b / a}


def as_drawn(p: Point, c1_mim_f: float, c3_mim_f: float) -> tuple[float, float, float, float]:
    """(C1's side, C3's side, C1's MIM, C3's MIM) as the cell draws them: square sides on the grid, at least
    MIM_MIN_SIDE_UM, none where the need is under CAP_SHARE of the smallest; a side over the largest raises."""
    s1, s3 = (mim_side(p.rate, m, node, "the split") for m, node in ((c1_mim_f, "C_1"), (c3_mim_f, "C_3")))
    return (s1, s3, kit_values.capacitance_f(p.rate, s1, s1) if s1 else 0.0,
            kit_values.capacitance_f(p.rate, s3, s3) if s3 else 0.0)


def scan(p: Point, f_r_hz: float) -> list[dict]:
    """At f_R, for each C_1/C_3 of SCAN_RATIOS that the devices allow (both MIMs at least 0), the model's Q_R and
    b/a with the MIMs as drawn: C_1 C_3 solved for the model's f_R (brentq in log of the product); a split whose
    drawn MIMs move f_R by more than DRAWN_TOL, or can't be drawn, is left out."""
    w_t = 2 * math.pi * f_r_hz
    out = []
    for r in SCAN_RATIOS:
        def caps(x):
            prod = math.exp(x)
            return math.sqrt(prod * r), math.sqrt(prod / r)

        def miss(x):
            c1, c3 = caps(x)
            m1, m3 = _mims(p, c1, c3)
            return math.log(_resonance(p, m1, m3)[0] / w_t)
        # The smallest product the devices allow at this ratio: one node at its own capacitance.
        lo = 2 * math.log(max(p.own.c1_f / math.sqrt(r), p.own.c3_f * math.sqrt(r)))
        try:
            if miss(lo) < 0:
                continue          # even the devices alone resonate below f_R at this ratio
            hi = lo + 2.0
            while miss(hi) > 0:
                hi += 2.0
                if hi > lo + 40:
                    raise ValueError
            x = brentq(miss, lo, hi, xtol=1e-6)
            c1, c3 = caps(x)
            got = loss_and_phase(p, *as_drawn(p, *_mims(p, c1, c3))[2:])
        except (ValueError, ModelError, Nmos2Error):
            continue
        if abs(got["omega_r"] / w_t - 1) > DRAWN_TOL:
            continue
        out.append({"ratio": float(r), "c1_f": c1, "c3_f": c3, **got})
    return out


def within_rule(points: list[dict]) -> list[dict]:
    """The split scan's points that hold the phase rule: Q_R positive and b/a at most PHASE_SHARE_MAX."""
    return [g for g in points if g["q_r"] > 0 and g["b_per_a"] <= PHASE_SHARE_MAX]


def reach(points: list[dict]) -> tuple[dict, dict]:
    """(least, largest) Q_R of the scan's points within the phase rule; ValueError where none holds it."""
    got = within_rule(points)
    if not got:
        raise ValueError("no point of the scan holds the phase rule")
    return min(got, key=lambda g: g["q_r"]), max(got, key=lambda g: g["q_r"])


def _reach_text(p: Point, f_r_hz: float, points: list[dict] | None = None) -> str:
    """The Q_R range reachable at f_R with these devices and current within the phase rule (from the split scan,
    points where it was run already), and the way out."""
    try:
        least, best = reach(scan(p, f_r_hz) if points is None else points)
    except ValueError:
        return (f"no C_1/C_3 split reaches f_R {f_r_hz / 1e6:.4g} MHz within the phase rule: f_R is above the devices' "
                "own (more current, shorter devices)")
    return (f"at f_R {f_r_hz / 1e6:.4g} MHz and I1 {p.i1_ua:.4g} uA these devices reach Q_R {least['q_r']:.3g} to "
            f"{best['q_r']:.3g} within the phase rule (the largest at C_1/C_3 = {best['ratio']:.3g}, C_1 "
            f"{best['c1_f'] * 1e12:.3g} pF, C_3 {best['c3_f'] * 1e12:.3g} pF); a higher Q_R needs less loss at the same "
            "gm (longer pfets and pair: lower g_ds of MB2, MB3 and M2; a higher gm/ID of the pair and the sinks) or "
            "another split, a lower one more loss (shorter pfets, a lower f_R with a smaller C_3), and an f_R near "
            "the devices' own more current")


class _Miss(ValueError):
    """One start of the capacitor solve that does not give the target; its text is the reason, without the case."""


def needed_caps(p: Point, case: Case, f_r_hz: float, q_r: float, guess: tuple[float, float] | None = None
                ) -> tuple[float, float]:
    """Step 3: the MIM capacitances (C1 at the port, C3 at V3) that give the model f_R and Q_R, solved from Eqs.
    2.107 and 2.109's split on the case's side (or from the node capacitances of guess); _Miss where that start
    gives none."""
    w_t = 2 * math.pi * f_r_hz
    e = p.own
    gm_product = (e.gm2_s + e.gds2_s) * e.gm3_eff_s
    if guess is not None:
        c1, c3 = guess
    else:
        try:
            c1, c3 = eq.split_for(w_t, q_r, gm_product, e.g1_s, e.g_l_s, port_side=case.split != "v3")
        except ValueError as err:
            raise _Miss(f"by the losses alone (Eqs. 2.107 and 2.109), {err}") from None

    def resid(x):
        x = np.clip(x, -80.0, -10.0)       # 1.8e-35 to 4.5e-5 F: keeps the solver's trial steps finite
        m1, m3 = _mims(p, math.exp(x[0]), math.exp(x[1]))
        w, q = _resonance(p, m1, m3)
        return [math.log(w / w_t), q_r / q - 1.0]

    try:
        sol, info, ok, _ = fsolve(resid, [math.log(c1), math.log(c3)], full_output=True, xtol=1e-10)
        good = ok == 1 and max(abs(v) for v in resid(sol)) < 1e-6
    except (ModelError, ValueError, ZeroDivisionError):
        good = False
    if not good:
        raise _Miss(f"the pole pair reaches no f_R {f_r_hz / 1e6:.4g} MHz and Q_R {q_r:g} from the split of "
                    f"C_1 {c1 * 1e12:.3g} pF and C_3 {c3 * 1e12:.3g} pF")
    m1, m3 = _mims(p, math.exp(sol[0]), math.exp(sol[1]))
    for node, m, own in (("C_1 (the port)", m1, e.c1_f), ("C_3 (V3)", m3, e.c3_f)):
        if m < -CAP_SHARE * own:
            raise _Miss(f"it needs {node} under what the devices alone give ({own * 1e15:.4g} fF)")
    return max(m1, 0.0), max(m3, 0.0)


def mim_side(rate: dict, c_f: float, node: str, what: str) -> float:
    """The side (um) of the square MIM of c_f at the kit's rate; 0 where c_f is under CAP_SHARE of a 2 um MIM."""
    if c_f <= CAP_SHARE * kit_values.capacitance_f(rate, MIM_MIN_SIDE_UM, MIM_MIN_SIDE_UM):
        return 0.0
    side = max(mim_side_um(rate, c_f), MIM_MIN_SIDE_UM)
    if side > MIM_MAX_SIDE_UM:
        raise Nmos2Error(f"{what}: {node} needs {c_f * 1e12:.4g} pF, a MIM side of {side:.4g} um, over the "
                         f"{MIM_MAX_SIDE_UM:g} um the cell draws (raise the current or f_R)")
    return side


# ---------------------------------------------------------------------------------------------------------------
# The design point


@dataclass
class Sized:
    case: Case
    point: Point
    c1_side_um: float
    c3_side_um: float
    c1_mim_f: float
    c3_mim_f: float
    predicted: dict[str, float]
    printed: dict[str, float]
    rule: dict[str, float]          # omega_r, q_r, a, b, b_per_a; v2_lag_deg, eq_2_39_lag_max_deg
    local_loop: tuple[float, float]
    notes: list[str] = field(default_factory=list)

    @property
    def design(self) -> Design:
        return self.point.design


def sweep_hz(f_r_hz: float) -> np.ndarray:
    """The sweep of the model and of the bench: f_R / 10^1.5 to f_R x 10^1.5 at 40 points a decade (ngspice's
    `ac dec 40` from the same ends)."""
    n = int(round(2 * SWEEP_DECADES * PER_DECADE))
    return f_r_hz / 10 ** SWEEP_DECADES * 10 ** (np.arange(n + 1) / PER_DECADE)


def predict(p: Point, c1_mim_f: float, c3_mim_f: float, centre_hz: float) -> tuple[dict, list[str]]:
    """Step 5's figures of the drawn point; the fitted four are nan where the model's pair is unstable."""
    rule = loss_and_phase(p, c1_mim_f, c3_mim_f)
    out = {"gm2_s": p.dev["M2"]["gm"], "gm3_s": p.dev["M3"]["gm"], "f_r_hz": rule["omega_r"] / (2 * math.pi),
           "q_r": rule["q_r"], "l_eq_h": math.nan, "rs_ohm": math.nan, "rp_ohm": math.nan, "cp_f": math.nan}
    notes = []
    # Eq. 2.108's L_eq = 1/(omega_R^2 C_1) with C_p = C_1 (Eq. 2.106) from the model's pole pair, where the fit
    # can't give it.
    e = model.elements(p.dev, c1_mim_f, c3_mim_f, p.own.rs2_ohm)
    l_from_pair = 1.0 / (rule["omega_r"] ** 2 * e.c1_f)
    if rule["q_r"] <= 0:
        notes.append(f"the model's pole pair lies in the right half-plane (Q_R {rule['q_r']:.3g}): predicted to "
                     "oscillate; L_eq by Eq. 2.108 from the pair, 1/(omega_R^2 C_1)")
        out.update({"l_eq_h": l_from_pair, "cp_f": e.c1_f})
        return out, notes
    f = sweep_hz(centre_hz)
    z = model.port_response(p.dev, c1_mim_f, c3_mim_f, f, p.rs_ohm)["z"]
    try:
        fit = measure.inductor_fit(f, z, negative_rp=True)
    except measure.MeasureError as err:
        notes.append(f"the model's port impedance does not fit Fig. 2-27(b): {err}; L_eq by Eq. 2.108 from the "
                     "pair, 1/(omega_R^2 C_1)")
        out.update({"l_eq_h": l_from_pair, "cp_f": e.c1_f})
        return out, notes
    out.update({"l_eq_h": fit["l_h"], "rs_ohm": fit["rs_ohm"], "rp_ohm": fit["rp_ohm"], "cp_f": fit["cp_f"]})
    return out, notes


def target_caps(p: Point, case: Case, rate: dict) -> tuple[float, float]:
    """The MIM sides of a target: at the split the case names, else the larger C_1 and, where that can't be drawn
    (a MIM over the cell's largest), breaks the phase rule or misses the target as drawn, the smaller; where neither
    root of Eqs. 2.107 and 2.109 serves, the solve starts from the split scan's point of the nearest Q_R within the
    rule. A target none of them draws is refused with the first reason and the range the scan reaches."""
    def drawn(m1: float, m3: float) -> tuple[float, float]:
        try:
            s1, s3 = mim_side(rate, m1, "C_1", "the split"), mim_side(rate, m3, "C_3", "the split")
        except Nmos2Error as err:
            raise _Miss(str(err)) from None
        c1 = kit_values.capacitance_f(rate, s1, s1) if s1 else 0.0
        c3 = kit_values.capacitance_f(rate, s3, s3) if s3 else 0.0
        rule = loss_and_phase(p, c1, c3)
        if rule["b_per_a"] > PHASE_SHARE_MAX:
            raise _Miss(phase_text(rule))
        f_got = rule["omega_r"] / (2 * math.pi)
        if abs(f_got / case.f_r_hz - 1) > DRAWN_TOL or abs(rule["q_r"] / case.q_r - 1) > DRAWN_TOL:
            raise _Miss(f"the MIMs as drawn (sides {s1:g} and {s3:g} um, {MIM_MIN_SIDE_UM:g} um at least) give f_R "
                        f"{f_got / 1e6:.4g} MHz and Q_R {rule['q_r']:.3g}, over {100 * DRAWN_TOL:g} % from the target")
        return s1, s3

    reasons = []
    for split in [case.split] if case.split else ["port", "v3"]:
        try:
            return drawn(*needed_caps(p, replace(case, split=split), case.f_r_hz, case.q_r))
        except _Miss as err:
            reasons.append(str(err))
    points = scan(p, case.f_r_hz)
    got = within_rule(points)
    if got and not case.split:
        near = min(got, key=lambda g: abs(math.log(g["q_r"] / case.q_r)))
        try:
            return drawn(*needed_caps(p, case, case.f_r_hz, case.q_r, (near["c1_f"], near["c3_f"])))
        except _Miss as err:
            reasons.append(str(err))
    raise Nmos2Error(f"{case.label}: Q_R {case.q_r:g} at f_R {case.f_r_hz / 1e6:.4g} MHz is out of reach "
                     f"({reasons[0]}): {_reach_text(p, case.f_r_hz, points)}")


def phase_text(rule: dict) -> str:
    return (f"the phase term b = {rule['b']:.4g} 1/s is {rule['b_per_a']:.3g} of the loss term a = {rule['a']:.4g} "
            f"1/s, over the {PHASE_SHARE_MAX:g} Eq. 2.40b allows (model Q_R {rule['q_r']:.3g})")


def size_at(case: Case, i1_ua: float, c: Corner, tables: dict, rate: dict) -> Sized:
    p = draw_point(case, i1_ua, c, tables, rate)
    if case.drawn:
        m1, m3 = _mims(p, case.c1_f, case.c3_f)
        for node, m, own in (("C_1 (the port)", m1, p.own.c1_f), ("C_3 (V3)", m3, p.own.c3_f)):
            if m < -CAP_SHARE * own:
                raise Nmos2Error(f"{case.label}: {node} is drawn at {(case.c1_f if 'port' in node else case.c3_f) * 1e12:.4g} "
                                 f"pF, under the devices' own {own * 1e12:.4g} pF (a larger capacitance, or "
                                 "smaller devices)")
        m1, m3 = max(m1, 0.0), max(m3, 0.0)
        s1, s3 = mim_side(rate, m1, "C_1", case.label), mim_side(rate, m3, "C_3", case.label)
    else:
        s1, s3 = target_caps(p, case, rate)
    c1_mim = kit_values.capacitance_f(rate, s1, s1) if s1 else 0.0
    c3_mim = kit_values.capacitance_f(rate, s3, s3) if s3 else 0.0
    e = model.elements(p.dev, c1_mim, c3_mim, p.own.rs2_ohm)
    centre = case.f_r_hz if case.f_r_hz else eq.eq_2_107_f_r_hz(e)
    predicted, notes = predict(p, c1_mim, c3_mim, centre)
    rule = loss_and_phase(p, c1_mim, c3_mim)
    # The non-inverting G_M's lag at f_R, V2/V1 of the model, beside the lag Eq. 2.39 allows (Fig. 2-47's elements).
    h21 = model.port_response(p.dev, c1_mim, c3_mim, [rule["omega_r"] / (2 * math.pi)], p.rs_ohm)["h21"][0]
    rule["v2_lag_deg"] = -math.degrees(float(np.angle(h21)))
    rule["eq_2_39_lag_max_deg"] = math.degrees(eq.eq_2_39_phi_max_rad(rule["omega_r"], e))
    if rule["b_per_a"] > PHASE_SHARE_MAX:
        text = phase_text(rule)
        if not case.drawn:
            raise Nmos2Error(f"{case.label}: {text}: {_reach_text(p, case.f_r_hz)}")
        notes.append(f"as a target it would be refused: {text}")
    return Sized(case, p, s1, s3, c1_mim, c3_mim, predicted, eq.printed(e), rule,
                 model.local_loop(p.dev, p.own.rs2_ohm), notes)


def size(case: Case, c: Corner | None = None, tables: dict | None = None, rate: dict | None = None) -> Sized:
    """The design point of one case at its corner: at its current, or at the I1 whose predicted L_eq is the target
    (L_eq falls as the currents rise)."""
    c = c or load_corners()[case.corner]
    tables = tables or load_tables(c)
    rate = rate or kit_values.rates(c)
    if case.i1_ua is not None:
        return size_at(case, case.i1_ua, c, tables, rate)
    target = case.l_eq_h

    def miss(log_i1: float) -> float:
        got = size_at(case, math.exp(log_i1), c, tables, rate).predicted["l_eq_h"]
        if not math.isfinite(got):
            raise Nmos2Error(f"{case.label}: no L_eq predicted at I1 {math.exp(log_i1):.4g} uA")
        return math.log(got / target)

    grid = np.linspace(math.log(BIAS_SEARCH_UA[0]), math.log(BIAS_SEARCH_UA[1]), BIAS_SEARCH_POINTS)
    drawn, last = [], ""
    for x in grid:
        try:
            drawn.append((float(x), miss(float(x))))
        except Nmos2Error as err:
            last = str(err)
            continue
    if not drawn:
        raise Nmos2Error(f"{case.label}: L_eq {target * 1e6:.4g} uH: the cell can be drawn at no I1 from "
                         f"{BIAS_SEARCH_UA[0]:g} to {BIAS_SEARCH_UA[1]:g} uA (the last refusal: {last})")
    pair = next(((a, b) for a, b in zip(drawn, drawn[1:]) if a[1] * b[1] <= 0), None)
    if pair is None:
        got = [target * math.exp(m) * 1e6 for _, m in drawn]
        raise Nmos2Error(f"{case.label}: L_eq {target * 1e6:.4g} uH lies outside the {min(got):.4g} to "
                         f"{max(got):.4g} uH of the I1 the cell can be drawn at ({math.exp(drawn[0][0]):.3g} to "
                         f"{math.exp(drawn[-1][0]):.3g} uA): another f_R or Q_R, or other lengths")
    (xa, _), (xb, _) = pair
    i1 = math.exp(brentq(miss, xa, xb, xtol=1e-4))
    return size_at(case, round(i1, 4), c, tables, rate)


def design_point(s: Sized, generator: str) -> dict:
    case, d = s.case, s.design

    def num(v):
        return float(f"{v:.6g}") if math.isfinite(v) else None
    return {
        "generated": f"by {generator} from {case.name} of the case file at {case.corner}; do not edit",
        "cell": CELL, "case": case.name, "corner": case.corner,
        "targets": {"f_r_hz": case.f_r_hz, "q_r": case.q_r, "i1_ua": case.i1_ua, "l_eq_h": case.l_eq_h,
                    "c1_f": case.c1_f, "c3_f": case.c3_f},
        "ibias_ua": d.ibias_ua, "currents_ua": {k: round(v, 5) for k, v in d.currents_ua.items()},
        "devices": {n: {"kind": f.kind, "w_um": f.w_um, "l_um": f.l_um, "nf": f.nf} for n, f in d.fets.items()},
        "rs": None if s.point.rs_ohm is None else {"rs1_l_um": d.rs1_l_um, "rs1_segments": d.rs1_segments,
                                                    "rs2_l_um": d.rs2_l_um, "rs2_segments": d.rs2_segments,
                                                    "rs_ohm": [round(r, 2) for r in s.point.rs_ohm]},
        "c1_side_um": s.c1_side_um, "c3_side_um": s.c3_side_um,
        "bench": {"vcm_v": case.vcm_v, "ibias_ua": d.ibias_ua},
        "operating_point": {k: round(v, 5) for k, v in s.point.nodes_v.items()},
        "predicted": {k: {"value": num(v), "equation": EQUATIONS[k]} for k, v in s.predicted.items()},
        "printed_eqs_2_104_to_2_110": {k: num(v) for k, v in s.printed.items()},
        "loss_and_phase_eq_2_37": {k: num(v) for k, v in s.rule.items()},
        "local_loop_eq_2_92": {"f_p1_hz": num(s.local_loop[0]), "q_p1": num(s.local_loop[1])},
        "notes": s.notes,
    }


def _num(value: float) -> str:
    return f"{value:.6g}"


# The follower's nets with IN at V_CM and OUT and SNS joined at the port P (Fig. 2-46).
PORT_NETS = {"IN": "VCM", "SNS": "P", "OUT": "P"}
NETS = {n: " ".join(PORT_NETS.get(t, t) for t in v.split()) for n, v in FOLLOWER_NETS.items()}


def render_cell(s: Sized, source: str) -> str:
    from ..netlist import template_env
    d = s.design
    has_rs = d.rs1_l_um is not None
    fets = []
    for name in FOLLOWER_NETS:
        f = d.fets[name]
        j = f.junctions()
        fets.append({"name": name, "model": KIT_MODEL[f.kind],
                     "nets": NETS[name].format(s4="s4" if has_rs else "VSS", s3="s3" if has_rs else "VSS"),
                     "w": _num(f.w_um), "l": _num(f.l_um), "nf": f.nf, "ad": _num(j["ad"]), "as_": _num(j["as"]),
                     "pd": _num(j["pd"]), "ps": _num(j["ps"])})
    rs = [(name, net, _num(l), k) for name, net, l, n in (("RS1", "s4", d.rs1_l_um, d.rs1_segments),
                                                          ("RS2", "s3", d.rs2_l_um, d.rs2_segments))
          for k in (range(1, n + 1) if n > 1 else [""])] if has_rs else []
    return template_env().get_template("nmos2_inductor.spice.j2").render(
        source=source, cell=CELL, fets=fets, models={"mim": KIT_MODEL["mim"], "res": KIT_MODEL["res"]},
        currents=d.currents_ua, ibias_ua=d.ibias_ua, rs=rs,
        c1=_num(s.c1_side_um) if s.c1_side_um else None, c3=_num(s.c3_side_um) if s.c3_side_um else None)


def write_point(s: Sized, out: Path, generator: str = "`wicket-sizer gyrator`") -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{s.case.name}_{s.case.corner}.design.json"
    path.write_text(json.dumps(design_point(s, generator), indent=2) + "\n")
    return path
