"""Sizing of the CG-CS active inductor (cell cgcs_inductor): a target (f_R, Q_R, and a bias current or L_eq) and the
device choices -> a design point with every prediction and its equation, or a refusal that names the limit.

Source: "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology", Section 2.4.3
(Fig. 2-11, Eqs. 2.20 to 2.22) and Section 2.2.3 (Eqs. 2.7, 2.8), in the general form of
wicket_sizer.equations.gyrator.

The cell (Fig. 2-11(a) on the SKY130 5 V devices): M2 (common gate, gate at VB2) from the port P to node X, M1
(common source) from X back to P; MPX feeds M2's drain with I2, MPP feeds the port with I1 - I2 (none where I1 =
I2), both mirrored from the diode MPB that takes the reference current IREF; an optional MIM capacitor CX at X (it
lowers f_R) and CP at the port (it raises Q_R). The bench supplies VDD, IREF, VB2 and the ac current into P.

The gm/ID method at the case's corner:
1. I1 = (I1/I2) I2; M1's and M2's widths from their current densities at their gm/ID and L, read at the operating
   point's VDS and VSB; the port's voltage VP sits mid-way between M1's VDSsat and node X's voltage (VGS1) less
   M2's VDSsat, so that both stay saturated; VB2 = VP + VGS2. The pfets' widths follow their currents from MPB's
   density (a diode at its gm/ID).
2. The drawn devices' operating point is solved from the tables (every current from its device; no ideal source
   but the bench's), and their small-signal figures read there.
3. The node capacitances C_x and C_p that f_R and Q_R need (Eq. 2.8 on the general form's elements) are solved;
   what the devices do not already give is drawn as a square MIM capacitor of the kit's value at the corner.
   A node whose devices alone exceed what the target needs is a refusal: f_R above the devices' limit, or Q_R
   beyond what the f_T ratio of M1 and M2 allows (design review R2-5: with gate capacitance only, Q_R^2 is
   about f_T1/f_T2, whatever gm1/gm2 is).
4. Every prediction is made with the capacitors as drawn, from the equations of the general form.
"""

from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve

from .. import kit_values
from ..corners import Corner, load_corners
from ..design import KIT_MODEL, MIN_FINGER_W_UM, MIN_L_UM, ROOT, Fet
from ..equations import gyrator as eq
from ..grid import TableError
from ..model.follower import Device, load_tables

CELL = "cgcs_inductor"
CASES = ROOT / "tests" / "cases" / "gyrator_cgcs.toml"
# Headroom each device keeps over its VDSsat at the sized operating point, in V.
SAT_MARGIN_V = 0.05
# A node's capacitor is left out where what it should add is below this share of the node's whole capacitance;
# a node whose devices exceed the need by more than it is a refusal.
CAP_SHARE = 0.02
# The MIM capacitor's smallest and largest side drawn, and the grid of its side, in um.
MIM_MIN_SIDE_UM = 2.0
MIM_MAX_SIDE_UM = 200.0
MIM_GRID_UM = 0.01
# The bias current's range where L_eq is the target, in uA.
BIAS_SEARCH_UA = (1.0, 400.0)
BIAS_SEARCH_POINTS = 25
# Nets of each transistor, drain gate source body (Fig. 2-11(a)).
NETS = {"MPB": "IREF IREF VDD VDD", "MPX": "X IREF VDD VDD", "MPP": "P IREF VDD VDD",
        "M2": "X VB2 P VSS", "M1": "P X VSS VSS"}
# The equation each prediction comes from (design point and report).
EQUATIONS = {
    "gm1_s": "gm/ID x I1 at the solved operating point (device tables)",
    "gm2_s": "gm/ID x I2 at the solved operating point (device tables)",
    "cp_f": "C_p: the port's capacitance, devices and CP (Fig. 2-11(b))",
    "cx_f": "C_x: node X's capacitance, devices and CX (Fig. 2-11(b))",
    "l_eq_h": "Eq. 2.21, general form: C_x / ((gm1 - gds2)(gm2 + gmb2 + gds2))",
    "rs_ohm": "Eq. 2.21, general form: (g_px + gds2) / ((gm1 - gds2)(gm2 + gmb2 + gds2))",
    "rp_ohm": "Eq. 2.21, general form: 1 / (gm2 + gmb2 + gds2 + gds1 + g_pp)",
    "q_r": "Eq. 2.8 with the general form's elements (Eq. 2.22's R_p sqrt(C_p/L_eq) where r_s = 0)",
    "f_r_hz": "Eq. 2.8: sqrt((1 + r_s/R_p) / (L_eq C_p)) / (2 pi)",
}


class GyratorError(ValueError):
    """A case that can't be read or sized; the message names the case and the limit."""


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    f_r_hz: float
    q_r: float
    i2_ua: float | None          # the bias current of M2, or None where L_eq is the target
    l_eq_h: float | None
    i1_per_i2: float             # I1 / I2 (at least 1: MPP feeds the port with the difference)
    l1_um: float
    gm_id1: float
    l2_um: float
    gm_id2: float
    l_pfet_um: float = 4.0
    gm_id_pfet: float = 6.0
    iref_ua: float = 10.0
    note: str = ""

    @property
    def label(self) -> str:
        return f"{self.name} at {self.corner}"


def _number(entry: dict, key: str, where: str, default=None, positive: bool = True) -> float | None:
    value = entry.get(key, default)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GyratorError(f"{where}: {key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise GyratorError(f"{where}: {key} must be greater than 0, not {value!r}")
    return float(value)


KEYS = {"name", "corners", "f_r_mhz", "q_r", "i2_ua", "l_eq_uh", "i1_per_i2", "l1_um", "gm_id1", "l2_um", "gm_id2",
        "l_pfet_um", "gm_id_pfet", "iref_ua", "note", "gm1_per_gm2"}


def load_cases(path: Path = CASES, known: dict[str, Corner] | None = None) -> list[Case]:
    """Every [[case]] of the file at each corner it names, in the file's order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise GyratorError(f"{path}: no case file") from None
    except tomllib.TOMLDecodeError as err:
        raise GyratorError(f"{path}: not TOML ({err})") from None
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise GyratorError(f"{path}: no [[case]]")
    known = load_corners() if known is None else known
    out, seen = [], set()
    for k, entry in enumerate(entries):
        where = f"{Path(path).name} case {k + 1}"
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise GyratorError(f"{where}: a case needs a name")
        where = f"{Path(path).name} case {name}"
        unknown = sorted(set(entry) - KEYS)
        if unknown:
            raise GyratorError(f"{where}: unknown key {', '.join(unknown)}")
        corners = entry.get("corners")
        if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
            raise GyratorError(f"{where}: corners must list corner names")
        for c in corners:
            if c not in known:
                raise GyratorError(f"{where}: no corner {c} in the locked limits")
        i2, l_eq = _number(entry, "i2_ua", where), _number(entry, "l_eq_uh", where)
        if (i2 is None) == (l_eq is None):
            raise GyratorError(f"{where}: give either i2_ua or l_eq_uh")
        ratio = _number(entry, "i1_per_i2", where, 1.0)
        if ratio < 1.0:
            raise GyratorError(f"{where}: i1_per_i2 = {ratio:g}: I1 under I2 would need a sink at the port, "
                               "which the cell does not draw")
        hand = _number(entry, "gm1_per_gm2", where)
        if hand is not None:
            got = ratio * _number(entry, "gm_id1", where) / _number(entry, "gm_id2", where)
            if abs(got / hand - 1) > 0.01:
                raise GyratorError(f"{where}: gm1_per_gm2 = {hand:g}, but (gm/ID1 x I1)/(gm/ID2 x I2) of its inputs "
                                   f"is {got:.4g}")
        for c in corners:
            if (name, c) in seen:
                raise GyratorError(f"{where}: {c} named twice")
            seen.add((name, c))
            out.append(Case(
                name=name, corner=c, f_r_hz=_number(entry, "f_r_mhz", where) * 1e6, q_r=_number(entry, "q_r", where),
                i2_ua=i2, l_eq_h=None if l_eq is None else l_eq * 1e-6, i1_per_i2=ratio,
                l1_um=_number(entry, "l1_um", where), gm_id1=_number(entry, "gm_id1", where),
                l2_um=_number(entry, "l2_um", where), gm_id2=_number(entry, "gm_id2", where),
                l_pfet_um=_number(entry, "l_pfet_um", where, 4.0), gm_id_pfet=_number(entry, "gm_id_pfet", where, 6.0),
                iref_ua=_number(entry, "iref_ua", where, 10.0), note=str(entry.get("note", ""))))
    return out


# ---------------------------------------------------------------------------------------------------------------
# The drawn cell


@dataclass(frozen=True)
class Cell:
    """A drawn CG-CS cell: transistors, capacitor sides (0: none), the bench's bias values."""
    fets: dict[str, Fet]
    cx_side_um: float
    cp_side_um: float
    iref_ua: float
    vb2_v: float


@dataclass(frozen=True)
class OperatingPoint:
    vp_v: float
    vx_v: float
    vsg_v: float                  # the pfets' source-gate voltage (MPB's diode)
    currents_ua: dict[str, float]
    devices: dict[str, dict[str, float]]   # each transistor's small-signal figures (wicket_sizer.model.follower)


def _fet(name: str, kind: str, w_um: float, l_um: float, finger_w_um: float) -> Fet:
    if w_um < MIN_FINGER_W_UM:
        raise GyratorError(f"{name}: W = {w_um:.3g} um is under the kit's {MIN_FINGER_W_UM} um")
    nf = max(1, math.ceil(w_um / finger_w_um - 1e-9))
    return Fet(name, kind, round(w_um, 2), l_um, nf)


def _per_um(table, gm_id: float, l_um: float, vds_v: float, vsb_v: float, what: str) -> float:
    try:
        return table.lookup("id", gm_id, l_um, vds_v, vsb_v) / table.finger_w_um
    except TableError as err:
        raise GyratorError(f"{what}: {err}") from None


def _vgs(table, gm_id: float, l_um: float, vds_v: float, vsb_v: float, what: str) -> float:
    try:
        return table.lookup("vgs", gm_id, l_um, vds_v, vsb_v)
    except TableError as err:
        raise GyratorError(f"{what}: {err}") from None


def _vdsat(table, gm_id: float, l_um: float, vds_v: float, vsb_v: float, what: str) -> float:
    try:
        return table.lookup("vdsat", gm_id, l_um, vds_v, vsb_v)
    except TableError as err:
        raise GyratorError(f"{what}: {err}") from None


def draw_devices(case: Case, i2_ua: float, c: Corner, tables: dict) -> tuple[dict[str, Fet], float, float]:
    """Step 1: the transistors of a case at I2, and (VP, VB2)."""
    n, p = tables["nfet"], tables["pfet"]
    i1_ua = case.i1_per_i2 * i2_ua
    for l_um in (case.l1_um, case.l2_um, case.l_pfet_um):
        if l_um < MIN_L_UM:
            raise GyratorError(f"{case.label}: L = {l_um:g} um is under the 5 V devices' {MIN_L_UM} um")
    vp, vx = 0.4, 1.0
    for _ in range(8):
        vx = _vgs(n, case.gm_id1, case.l1_um, max(vp, 0.05), 0.0, f"{case.label}, M1")
        sat1 = _vdsat(n, case.gm_id1, case.l1_um, max(vp, 0.05), 0.0, f"{case.label}, M1")
        vds2 = max(vx - vp, 0.05)
        sat2 = _vdsat(n, case.gm_id2, case.l2_um, vds2, vp, f"{case.label}, M2")
        room = vx - sat2 - sat1 - 2 * SAT_MARGIN_V
        if room < 0:
            raise GyratorError(f"{case.label}: VGS1 = {vx:.3f} V leaves no room for M1's VDSsat {sat1:.3f} V and "
                               f"M2's {sat2:.3f} V with {SAT_MARGIN_V:g} V each (lower M1's gm/ID, raise M2's)")
        vp = sat1 + SAT_MARGIN_V + room / 2
    vds2 = vx - vp
    vb2 = vp + _vgs(n, case.gm_id2, case.l2_um, vds2, vp, f"{case.label}, M2")
    w1 = i1_ua * 1e-6 / _per_um(n, case.gm_id1, case.l1_um, vp, 0.0, f"{case.label}, M1")
    w2 = i2_ua * 1e-6 / _per_um(n, case.gm_id2, case.l2_um, vds2, vp, f"{case.label}, M2")
    # MPB is a diode: its VSD is its VSG.
    vsg = _vgs(p, case.gm_id_pfet, case.l_pfet_um, 1.0, 0.0, f"{case.label}, MPB")
    vsg = _vgs(p, case.gm_id_pfet, case.l_pfet_um, vsg, 0.0, f"{case.label}, MPB")
    per_ua = 1e-6 / _per_um(p, case.gm_id_pfet, case.l_pfet_um, vsg, 0.0, f"{case.label}, MPB")
    fw = n.finger_w_um
    fets = {"MPB": _fet("MPB", "pfet", case.iref_ua * per_ua, case.l_pfet_um, fw),
            "MPX": _fet("MPX", "pfet", i2_ua * per_ua, case.l_pfet_um, fw)}
    if i1_ua - i2_ua > 1e-9:
        fets["MPP"] = _fet("MPP", "pfet", (i1_ua - i2_ua) * per_ua, case.l_pfet_um, fw)
    fets["M2"] = _fet("M2", "nfet", w2, case.l2_um, fw)
    fets["M1"] = _fet("M1", "nfet", w1, case.l1_um, fw)
    return fets, vp, round(vb2, 4)


def solve_op(fets: dict[str, Fet], iref_ua: float, vb2_v: float, c: Corner, tables: dict) -> OperatingPoint:
    """Step 2: the drawn cell's operating point from the tables: MPB's VSG from IREF; for each VP, VX from M1's
    current (MPX's and MPP's); VP where M2 carries MPX's current."""
    dev = {name: Device(f, tables[f.kind]) for name, f in fets.items()}
    vdd = c.vdd_v
    iref = iref_ua * 1e-6

    def src(name: str, vsg: float, vsd: float) -> float:
        return dev[name].current_a(vsg, vsd, 0.0) if name in dev else 0.0

    try:
        vsg = brentq(lambda v: src("MPB", v, v) - iref, 0.05, vdd, xtol=1e-7)

        def vx_at(vp: float) -> float:
            return brentq(lambda vx: dev["M1"].current_a(vx, vp, 0.0) - src("MPX", vsg, vdd - vx)
                          - src("MPP", vsg, vdd - vp), 0.0, vdd - 1e-3, xtol=1e-7)

        def m2_excess(vp: float) -> float:
            vx = vx_at(vp)
            return dev["M2"].current_a(vb2_v - vp, vx - vp, vp) - src("MPX", vsg, vdd - vx)

        # M2's excess current falls as VP rises (its VGS shrinks): the first sign change on a 10 mV scan from
        # where M1 can carry the current at all brackets the root.
        grid = np.arange(0.01, min(vb2_v, vdd), 0.01)
        prev = None
        for vp_try in grid:
            try:
                got = m2_excess(float(vp_try))
            except ValueError:
                continue
            if prev is not None and prev[1] > 0 >= got:
                break
            prev = (float(vp_try), got)
        else:
            raise ValueError("M2's current meets MPX's at no port voltage")
        vp = brentq(m2_excess, prev[0], float(vp_try), xtol=1e-7)
    except ValueError as err:
        raise GyratorError(f"no operating point of the drawn cell at {c.name} ({err})") from None
    vx = vx_at(vp)
    ss = {"M1": dev["M1"].small_signal(vx, vp, 0.0), "M2": dev["M2"].small_signal(vb2_v - vp, vx - vp, vp),
          "MPX": dev["MPX"].small_signal(vsg, vdd - vx, 0.0), "MPB": dev["MPB"].small_signal(vsg, vsg, 0.0)}
    if "MPP" in dev:
        ss["MPP"] = dev["MPP"].small_signal(vsg, vdd - vp, 0.0)
    currents = {name: 1e6 * fig["id"] for name, fig in ss.items()}
    return OperatingPoint(vp, vx, vsg, currents, ss)


def node_capacitances(op: OperatingPoint) -> tuple[float, float, float]:
    """(C_x, C_p, Cgd1) of the devices alone: X holds M1's gate (Cgg), M2's and MPX's drains (their Cdd with the
    junction); P holds M2's source (Css with the junction), M1's and MPP's drains."""
    d = op.devices
    cx = d["M1"]["cgg"] + d["M2"]["cdd"] + d["M2"]["cjd"] + d["MPX"]["cdd"] + d["MPX"]["cjd"]
    cp = d["M2"]["css"] + d["M2"]["cjs"] + d["M1"]["cdd"] + d["M1"]["cjd"]
    if "MPP" in d:
        cp += d["MPP"]["cdd"] + d["MPP"]["cjd"]
    return cx, cp, d["M1"]["cgd"]


def small_signal(op: OperatingPoint, cx_f: float, cp_f: float) -> eq.SmallSignal:
    d = op.devices
    return eq.SmallSignal(gm1_s=d["M1"]["gm"], gm2_s=d["M2"]["gm"], gmb2_s=d["M2"]["gmbs"], gds1_s=d["M1"]["gds"],
                          gds2_s=d["M2"]["gds"], g_pp_s=d["MPP"]["gds"] if "MPP" in d else 0.0,
                          g_px_s=d["MPX"]["gds"], cp_f=cp_f, cx_f=cx_f, cgd1_f=min(d["M1"]["cgd"], cp_f, cx_f))


def needed_caps(op: OperatingPoint, f_r_hz: float, q_r: float, what: str) -> tuple[float, float]:
    """Step 3: the node capacitances (C_x, C_p) that give f_R and Q_R (Eq. 2.8 on the general form's elements),
    from the lossless guess C_x C_p = gm1' gm2' / w^2, C_p / C_x = Q_R^2 gm2'/gm1'."""
    base = small_signal(op, 1e-15, 1e-15)
    gm1, gm2 = base.gm1_eff_s, base.gm2_eff_s
    if gm1 <= 0:
        raise GyratorError(f"{what}: gm1 - gds2 = {gm1:.3g} S is not positive")
    w = 2 * math.pi * f_r_hz
    ratio = q_r ** 2 * (gm2 + base.g_out_s) ** 2 / (gm1 * gm2)
    prod = gm1 * gm2 / w ** 2
    guess = np.log([math.sqrt(prod / ratio), math.sqrt(prod * ratio)])

    def resid(x):
        cx, cp = np.exp(x)
        ss = replace(base, cx_f=float(cx), cp_f=float(cp), cgd1_f=0.0)
        e = eq.elements(ss)
        return [math.log(eq.f_r(e) / f_r_hz), math.log(eq.q_r_of(ss) / q_r)]

    sol, info, ok, msg = fsolve(resid, guess, full_output=True, xtol=1e-10)
    if ok != 1 or max(abs(v) for v in resid(sol)) > 1e-6:
        raise GyratorError(f"{what}: no C_x and C_p give f_R {f_r_hz / 1e6:.4g} MHz and Q_R {q_r:g} with these "
                           f"devices' losses ({msg.strip()})")
    cx, cp = np.exp(sol)
    return float(cx), float(cp)


def mim_side_um(rate: dict[str, float], c_f: float) -> float:
    """The side of the square MIM capacitor of capacitance c_f at the kit's rate (C = ca s^2 + 4 cp s), on the
    drawing grid; 0 for none."""
    if c_f <= 0:
        return 0.0
    a, b = rate["c_f_per_um2"], 4 * rate["c_f_per_um"]
    s = (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)
    return round(s / MIM_GRID_UM) * MIM_GRID_UM


def capacitor(rate: dict[str, float], own_f: float, need_f: float, node: str, what: str) -> float:
    """The side (um) of the capacitor a node needs beside its devices' own capacitance; 0 for none. A node whose
    devices exceed the need by more than CAP_SHARE is a refusal that names it."""
    add = need_f - own_f
    if add < -CAP_SHARE * need_f:
        # Q_R^2 goes as (gm1/gm2)(C_p/C_x) and f_R^2 as 1/(C_x C_p): a C_x the devices can't go under caps Q_R from
        # above, a C_p they can't go under caps it from below, and either caps f_R.
        limit = ("f_R above the devices' own limit, or Q_R above what M1's and M2's f_T ratio allows (raise M1's "
                 "f_T against M2's: a shorter M1, a lower gm/ID of M1 or a longer M2)" if node == "C_x" else
                 "f_R above the devices' own limit, or Q_R below what M1's and M2's f_T ratio allows (raise M2's "
                 "f_T against M1's, or lower gm1/gm2)")
        raise GyratorError(f"{what}: the target needs {node} = {need_f * 1e15:.4g} fF, but the devices alone give "
                           f"{own_f * 1e15:.4g} fF: {limit} (design review R2-5)")
    if add <= CAP_SHARE * need_f:
        return 0.0
    side = max(mim_side_um(rate, add), MIM_MIN_SIDE_UM)
    if side > MIM_MAX_SIDE_UM:
        raise GyratorError(f"{what}: {node} needs {add * 1e12:.4g} pF beside the devices, a MIM side of {side:.4g} um, "
                           f"over the {MIM_MAX_SIDE_UM:g} um the cell draws (raise the bias current or f_R)")
    return side


@dataclass
class Sized:
    case: Case
    i2_ua: float
    cell: Cell
    op: OperatingPoint
    ss: eq.SmallSignal
    elements: eq.Elements
    predicted: dict[str, float]
    printed: dict[str, float]
    caps_f: dict[str, float] = field(default_factory=dict)


def size_at(case: Case, i2_ua: float, c: Corner, tables: dict, rate: dict[str, float]) -> Sized:
    fets, vp_design, vb2 = draw_devices(case, i2_ua, c, tables)
    op = solve_op(fets, case.iref_ua, vb2, c, tables)
    cx_dev, cp_dev, _ = node_capacitances(op)
    cx_need, cp_need = needed_caps(op, case.f_r_hz, case.q_r, case.label)
    cx_side = capacitor(rate, cx_dev, cx_need, "C_x", case.label)
    cp_side = capacitor(rate, cp_dev, cp_need, "C_p", case.label)
    cx_mim = kit_values.capacitance_f(rate, cx_side, cx_side) if cx_side else 0.0
    cp_mim = kit_values.capacitance_f(rate, cp_side, cp_side) if cp_side else 0.0
    ss = small_signal(op, cx_dev + cx_mim, cp_dev + cp_mim)
    e = eq.elements(ss)
    predicted = {"gm1_s": ss.gm1_s, "gm2_s": ss.gm2_s, "cp_f": e.cp_f, "cx_f": ss.cx_f, "l_eq_h": e.l_h,
                 "rs_ohm": e.rs_ohm, "rp_ohm": e.rp_ohm, "q_r": eq.q_r_of(ss), "f_r_hz": eq.f_r(e)}
    d = op.devices
    # Eqs. 2.21 and 2.22 as printed, C_gs2 standing for the port's whole capacitance (as C_p does in Fig. 2-11(b)).
    printed = eq.printed(ss.gm1_s, ss.gm2_s, ss.cp_f, ss.g_x_s)
    cell = Cell(fets, cx_side, cp_side, case.iref_ua, vb2)
    return Sized(case, i2_ua, cell, op, ss, e, predicted, printed,
                 {"cx_devices_f": cx_dev, "cp_devices_f": cp_dev, "cx_mim_f": cx_mim, "cp_mim_f": cp_mim,
                  "cgs1_f": d["M1"]["cgs"], "cgs2_f": d["M2"]["cgs"]})


def size(case: Case, c: Corner | None = None, tables: dict | None = None, rate: dict | None = None) -> Sized:
    """The design point of one case at its corner: at its bias current, or at the I2 whose predicted L_eq is the
    target (L_eq falls as the currents rise)."""
    c = c or load_corners()[case.corner]
    tables = tables or load_tables(c)
    rate = rate or kit_values.rates(c)
    if case.i2_ua is not None:
        return size_at(case, case.i2_ua, c, tables, rate)
    target = case.l_eq_h

    def miss(log_i2: float) -> float:
        return math.log(size_at(case, math.exp(log_i2), c, tables, rate).predicted["l_eq_h"] / target)

    # The predicted L_eq on a geometric grid of I2 (where the cell can be drawn at all); the first pair of drawn
    # neighbours on either side of the target brackets the current.
    grid = np.linspace(math.log(BIAS_SEARCH_UA[0]), math.log(BIAS_SEARCH_UA[1]), BIAS_SEARCH_POINTS)
    drawn = []
    for x in grid:
        try:
            drawn.append((float(x), miss(float(x))))
        except GyratorError:
            continue
    if not drawn:
        raise GyratorError(f"{case.label}: L_eq {target * 1e6:.4g} uH: the cell can be drawn at no I2 from "
                           f"{BIAS_SEARCH_UA[0]:g} to {BIAS_SEARCH_UA[1]:g} uA")
    pair = next(((a, b) for a, b in zip(drawn, drawn[1:]) if a[1] * b[1] <= 0), None)
    if pair is None:
        got = [target * math.exp(m) * 1e6 for _, m in drawn]
        raise GyratorError(f"{case.label}: L_eq {target * 1e6:.4g} uH lies outside the {min(got):.4g} to "
                           f"{max(got):.4g} uH of the I2 the cell can be drawn at ({math.exp(drawn[0][0]):.3g} to "
                           f"{math.exp(drawn[-1][0]):.3g} uA)")
    (xa, _), (xb, _) = pair
    i2 = math.exp(brentq(miss, xa, xb, xtol=1e-4))
    return size_at(case, round(i2, 4), c, tables, rate)


# ---------------------------------------------------------------------------------------------------------------
# The design point and its views


def design_point(s: Sized, generator: str) -> dict:
    case = s.case
    return {
        "generated": f"by {generator} from {case.name} of the case file at {case.corner}; do not edit",
        "cell": CELL, "case": case.name, "corner": case.corner,
        "targets": {"f_r_hz": case.f_r_hz, "q_r": case.q_r, "i2_ua": case.i2_ua, "l_eq_h": case.l_eq_h},
        "devices": {n: {"kind": f.kind, "w_um": f.w_um, "l_um": f.l_um, "nf": f.nf} for n, f in s.cell.fets.items()},
        "cx_side_um": s.cell.cx_side_um, "cp_side_um": s.cell.cp_side_um,
        "bench": {"iref_ua": s.cell.iref_ua, "vb2_v": s.cell.vb2_v},
        "operating_point": {"vp_v": round(s.op.vp_v, 5), "vx_v": round(s.op.vx_v, 5),
                            "currents_ua": {k: round(v, 5) for k, v in s.op.currents_ua.items()}},
        "capacitances_f": {k: float(f"{v:.6g}") for k, v in s.caps_f.items()},
        "predicted": {k: {"value": float(f"{v:.6g}"), "equation": EQUATIONS[k]} for k, v in s.predicted.items()},
        "printed_eqs_2_21_2_22": {k: float(f"{v:.6g}") for k, v in s.printed.items()},
    }


def _num(value: float) -> str:
    return f"{value:.6g}"


def render_cell(s: Sized, source: str) -> str:
    from ..netlist import template_env
    fets = []
    for name in ("MPB", "MPX", "MPP", "M2", "M1"):
        if name not in s.cell.fets:
            continue
        f = s.cell.fets[name]
        j = f.junctions()
        fets.append({"name": name, "model": KIT_MODEL[f.kind], "nets": NETS[name], "w": _num(f.w_um),
                     "l": _num(f.l_um), "nf": f.nf, "ad": _num(j["ad"]), "as_": _num(j["as"]), "pd": _num(j["pd"]),
                     "ps": _num(j["ps"])})
    i1 = s.case.i1_per_i2 * s.i2_ua
    return template_env().get_template("cgcs_inductor.spice.j2").render(
        source=source, cell=CELL, fets=fets, mim=KIT_MODEL["mim"], i1_ua=i1, i2_ua=s.i2_ua,
        iref_ua=s.cell.iref_ua, has_mpp="MPP" in s.cell.fets,
        cx=_num(s.cell.cx_side_um) if s.cell.cx_side_um else None,
        cp=_num(s.cell.cp_side_um) if s.cell.cp_side_um else None)


def write_point(s: Sized, out: Path, generator: str = "`wicket-sizer gyrator`") -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{s.case.name}_{s.case.corner}.design.json"
    path.write_text(json.dumps(design_point(s, generator), indent=2) + "\n")
    return path
