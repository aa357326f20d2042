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
   A Q_R above what the devices' losses allow at f_R is a refusal that gives that largest Q_R (Eq. 2.8's Q_R
   peaks over the split of C_x and C_p at 1/2 sqrt(1 + gm1' gm2' / (g_p g_x)), whatever f_R). Where the split
   solved leaves a node under its devices' own capacitance, the other split of the same f_R and Q_R is taken if it
   keeps both nodes; else a refusal gives what the devices' own capacitance allows: the highest f_R, or the Q_R
   range at this f_R (design review R2-5: with gate capacitance only, Q_R^2 is about f_T1/f_T2, whatever
   gm1/gm2 is).
4. Every prediction is made with the capacitors as drawn, from the equations of the general form.

Every refusal of a case's sizing names the case at its corner, the limit that binds, the best figure the case's
devices reach where there is one, and the inputs of the case file that would lift it.
"""

from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve, minimize_scalar

from .. import kit_values
from ..corners import Corner, load_corners
from ..design import KIT_MODEL, MIN_FINGER_W_UM, MIN_L_UM, ROOT, Fet
from ..equations import gyrator as eq
from ..grid import TableError
from ..model.nmos2_core import Device, load_tables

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


def _number(entry: dict, key: str, where: str, default=None, positive: bool = True, error=None) -> float | None:
    """A case entry's number (default where it is absent); a word, a bool, a non-finite number or (positive) one
    not over 0 raises error (GyratorError unless given) naming the case and the key."""
    error = error or GyratorError
    value = entry.get(key, default)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: {key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise error(f"{where}: {key} must be greater than 0, not {value!r}")
    return float(value)


KEYS = {"name", "corners", "f_r_mhz", "q_r", "i2_ua", "l_eq_uh", "i1_per_i2", "l1_um", "gm_id1", "l2_um", "gm_id2",
        "l_pfet_um", "gm_id_pfet", "iref_ua", "note", "gm1_per_gm2"}


def case_entries(path: Path, cell: str, keys: set, known: dict[str, Corner] | None = None, error=None
                 ) -> list[tuple[str, str, list[str], dict]]:
    """(name, where, corners, entry) of each [[case]] of a case file of cell, in the file's order: the file must
    name the cell and hold nothing else at its top; each case a name, only keys of keys, and corners of the locked
    limits. A missing or garbled file or entry raises error (GyratorError unless given) naming it."""
    error = error or GyratorError
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no case file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise error(f"{path}: not TOML ({err})") from None
    if data.get("cell") != cell:
        raise error(f"{path}: cell must be {cell!r}, the cell this file's cases size, not {data.get('cell')!r}")
    unknown = sorted(set(data) - {"cell", "case"})
    if unknown:
        raise error(f"{path}: unknown entry {', '.join(unknown)}")
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise error(f"{path}: no [[case]]")
    known = load_corners() if known is None else known
    out = []
    for k, entry in enumerate(entries):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise error(f"{Path(path).name} case {k + 1}: a case needs a name")
        where = f"{Path(path).name} case {name}"
        unknown = sorted(set(entry) - keys)
        if unknown:
            raise error(f"{where}: unknown key {', '.join(unknown)}")
        corners = entry.get("corners")
        if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
            raise error(f"{where}: corners must list corner names")
        for c in corners:
            if c not in known:
                raise error(f"{where}: no corner {c} in the locked limits")
        out.append((name, where, corners, entry))
    return out


def load_cases(path: Path = CASES, known: dict[str, Corner] | None = None) -> list[Case]:
    """Every [[case]] of the file at each corner it names, in the file's order."""
    out, seen = [], set()
    for name, where, corners, entry in case_entries(path, CELL, KEYS, known):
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
    devices: dict[str, dict[str, float]]   # each transistor's small-signal figures (wicket_sizer.model.nmos2_core)


def _fet(name: str, kind: str, w_um: float, l_um: float, finger_w_um: float, narrow=None) -> Fet:
    """One transistor of W (um) on fingers of at most finger_w_um; narrow(w_um) words the refusal of a W under the
    kit's finger (the case, the corner and the ways out)."""
    if w_um < MIN_FINGER_W_UM:
        raise GyratorError(narrow(w_um) if narrow else f"{name}: W = {w_um:.3g} um is under the kit's "
                           f"{MIN_FINGER_W_UM} um")
    nf = max(1, math.ceil(w_um / finger_w_um - 1e-9))
    return Fet(name, kind, round(w_um, 2), l_um, nf)


# Each device's inputs in the case file: its length and gm/ID (the pfets share theirs).
DEVICE_INPUTS = {"M1": ("l1_um", "gm_id1"), "M2": ("l2_um", "gm_id2"), "MPB": ("l_pfet_um", "gm_id_pfet"),
                 "MPX": ("l_pfet_um", "gm_id_pfet"), "MPP": ("l_pfet_um", "gm_id_pfet")}


def _table_refusal(err: TableError, what: str) -> GyratorError:
    """A look-up outside the device tables, as a refusal naming the input of the device (what ends in its name)."""
    dev = what.rsplit(", ", 1)[-1]
    l_key, gm_key = DEVICE_INPUTS.get(dev, ("its L", "its gm/ID"))
    text = str(err)
    if text.startswith("gm/ID"):
        way = f"set {dev}'s gm/ID ({gm_key}) within that range"
    elif text.startswith("L (um)"):
        way = f"set {dev}'s L ({l_key}) within the table's lengths"
    else:
        way = f"the operating point leaves the tables: change {dev}'s gm/ID ({gm_key}) or L ({l_key})"
    return GyratorError(f"{what}: {text}: {way}")


def _per_um(table, gm_id: float, l_um: float, vds_v: float, vsb_v: float, what: str) -> float:
    try:
        return table.lookup("id", gm_id, l_um, vds_v, vsb_v) / table.finger_w_um
    except TableError as err:
        raise _table_refusal(err, what) from None


def _vgs(table, gm_id: float, l_um: float, vds_v: float, vsb_v: float, what: str) -> float:
    try:
        return table.lookup("vgs", gm_id, l_um, vds_v, vsb_v)
    except TableError as err:
        raise _table_refusal(err, what) from None


def _vdsat(table, gm_id: float, l_um: float, vds_v: float, vsb_v: float, what: str) -> float:
    try:
        return table.lookup("vdsat", gm_id, l_um, vds_v, vsb_v)
    except TableError as err:
        raise _table_refusal(err, what) from None


def _up(value: float, digits: int = 3) -> float:
    """value rounded up to its first digits figures (a least current that is printed must suffice)."""
    step = 10.0 ** (math.floor(math.log10(value)) - digits + 1)
    return math.ceil(value / step - 1e-9) * step


def _narrow(case: Case, name: str, i_ua: float, l_um: float, gm_id: float, table, vds_v: float, vsb_v: float):
    """The refusal of a device drawn under the kit's finger width: W = I / (current density at its gm/ID, L, VDS
    and VSB), so the width grows with L (the density falls as about 1/L) and with gm/ID (the density falls towards
    weak inversion), and with the current; the least current is the kit's width times the same density."""
    l_key, gm_key = DEVICE_INPUTS[name]
    ratio = case.i1_per_i2

    def words(w_um: float) -> str:
        density = i_ua / w_um                          # uA/um, the density the width was drawn from
        i_min = _up(MIN_FINGER_W_UM * density)
        if name == "MPB":
            current = f"an IREF of {i_min:.3g} uA or more (iref_ua; it carries {i_ua:.3g} uA)"
        elif name == "M1":
            current = (f"an I1 of {i_min:.3g} uA or more (it carries {i_ua:.3g} uA): an I2 of "
                       f"{_up(i_min / ratio):.3g} uA or more at I1/I2 = {ratio:g} (i2_ua), or a higher I1/I2 "
                       "(i1_per_i2)")
        elif name == "MPP":
            current = (f"an I1 - I2 of {i_min:.3g} uA or more (it carries {i_ua:.3g} uA): an I2 of "
                       f"{_up(i_min / (ratio - 1)):.3g} uA or more at I1/I2 = {ratio:g} (i2_ua), or a higher I1/I2 "
                       "(i1_per_i2)")
        else:
            current = f"an I2 of {i_min:.3g} uA or more (i2_ua; it carries {i_ua:.3g} uA)"
        reach = None
        for v in (float(v) for v in table.l_um if v > l_um + 1e-6):
            try:
                if i_ua * 1e-6 / (table.lookup("id", gm_id, v, vds_v, vsb_v) / table.finger_w_um) >= MIN_FINGER_W_UM:
                    reach = v
                    break
            except TableError:
                continue
        at_l = (f"{reach:g} um or longer does it at this VDS and VSB" if reach is not None else
                f"no length of the tables up to {float(table.l_um[-1]):g} um does it alone")
        shared = " (the pfets share it)" if name.startswith("MP") else ""
        return (f"{case.label}: {name}'s W would be {w_um:.3g} um, under the kit's {MIN_FINGER_W_UM} um finger "
                f"({i_ua:.3g} uA at gm/ID {gm_id:g} 1/V and L {l_um:g} um, {density:.3g} uA/um); widen it by any of: "
                f"a longer L of {name} ({l_key}{shared}: W grows with L at one gm/ID; {at_l}), a higher gm/ID of "
                f"{name} ({gm_key}{shared}: the current density falls as gm/ID rises), or more current: {current}")
    return words


def draw_devices(case: Case, i2_ua: float, c: Corner, tables: dict) -> tuple[dict[str, Fet], float, float]:
    """Step 1: the transistors of a case at I2, and (VP, VB2)."""
    n, p = tables["nfet"], tables["pfet"]
    i1_ua = case.i1_per_i2 * i2_ua
    for dev, key, l_um, table in (("M1", "l1_um", case.l1_um, n), ("M2", "l2_um", case.l2_um, n),
                                  ("the pfets", "l_pfet_um", case.l_pfet_um, p)):
        if l_um < MIN_L_UM:
            raise GyratorError(f"{case.label}: L of {dev} = {l_um:g} um is under the 5 V devices' {MIN_L_UM} um: "
                               f"draw it {MIN_L_UM} um or longer ({key})")
        # The operating point is solved on the tables at the device's own length (wicket_sizer.model.nmos2_core).
        grid = [float(v) for v in table.l_um]
        if not any(abs(l_um - v) < 1e-6 for v in grid):
            raise GyratorError(f"{case.label}: L of {dev} = {l_um:g} um is not a length of the tables "
                               f"({', '.join(f'{v:g}' for v in grid)} um): choose one of them ({key})")
    vp, vx = 0.4, 1.0
    for _ in range(8):
        vx = _vgs(n, case.gm_id1, case.l1_um, max(vp, 0.05), 0.0, f"{case.label}, M1")
        sat1 = _vdsat(n, case.gm_id1, case.l1_um, max(vp, 0.05), 0.0, f"{case.label}, M1")
        vds2 = max(vx - vp, 0.05)
        sat2 = _vdsat(n, case.gm_id2, case.l2_um, vds2, vp, f"{case.label}, M2")
        room = vx - sat2 - sat1 - 2 * SAT_MARGIN_V
        if room < 0:
            # VGS1 - VDSsat1 rises as gm/ID1 falls; VDSsat2 falls as gm/ID2 rises (the device tables).
            raise GyratorError(f"{case.label}: VGS1 = {vx:.3f} V leaves no room for M1's VDSsat {sat1:.3f} V and "
                               f"M2's {sat2:.3f} V with {SAT_MARGIN_V:g} V each: {-room * 1e3:.0f} mV short (lower "
                               "M1's gm/ID (gm_id1) or raise M2's (gm_id2))")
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

    def pfet(name: str, i_ua: float) -> Fet:
        return _fet(name, "pfet", i_ua * per_ua, case.l_pfet_um, fw,
                    _narrow(case, name, i_ua, case.l_pfet_um, case.gm_id_pfet, p, vsg, 0.0))

    fets = {"MPB": pfet("MPB", case.iref_ua), "MPX": pfet("MPX", i2_ua)}
    if i1_ua - i2_ua > 1e-9:
        fets["MPP"] = pfet("MPP", i1_ua - i2_ua)
    fets["M2"] = _fet("M2", "nfet", w2, case.l2_um, fw,
                      _narrow(case, "M2", i2_ua, case.l2_um, case.gm_id2, n, vds2, vp))
    fets["M1"] = _fet("M1", "nfet", w1, case.l1_um, fw,
                      _narrow(case, "M1", i1_ua, case.l1_um, case.gm_id1, n, vp, 0.0))
    return fets, vp, round(vb2, 4)


def solve_op(fets: dict[str, Fet], iref_ua: float, vb2_v: float, c: Corner, tables: dict,
             what: str | None = None) -> OperatingPoint:
    """Step 2: the drawn cell's operating point from the tables: MPB's VSG from IREF; for each VP, VX from M1's
    current (MPX's and MPP's); VP where M2 carries MPX's current. what names the case in a refusal."""
    where = what or f"the drawn cell at {c.name}"
    try:
        dev = {name: Device(f, tables[f.kind]) for name, f in fets.items()}
    except TableError as err:
        raise GyratorError(f"{where}: {err}: choose L among the tables' lengths") from None
    vdd = c.vdd_v
    iref = iref_ua * 1e-6

    def src(name: str, vsg: float, vsd: float) -> float:
        return dev[name].current_a(vsg, vsd, 0.0) if name in dev else 0.0

    # What failed, in place of the root finder's own words.
    stage = f"MPB carries IREF {iref_ua:g} uA at no VSG from 0.05 V to VDD {vdd:g} V"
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
        stage = (f"M2 (gate at VB2 {vb2_v:g} V) carries MPX's current at no port voltage from 10 mV up to VB2 with "
                 f"M1 carrying the port's")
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
            raise ValueError(stage)
        vp = brentq(m2_excess, prev[0], float(vp_try), xtol=1e-7)
    except ValueError:
        # The widths and VB2 were drawn from these same tables at this corner: no input of the case is known to
        # move this, so the refusal says so rather than guess a lever.
        raise GyratorError(f"{where}: no operating point of the drawn cell at VDD {vdd:g} V: {stage}; the widths "
                           "and VB2 were drawn from the same tables at this corner, so this is a miss of the sizing, "
                           "not a limit of the target that an input is known to lift: report the case") from None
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


@dataclass(frozen=True)
class Reach:
    """Eq. 2.8's Q_R over the splits of C_x and C_p that give one f_R, with one operating point's conductances."""
    q_max: float          # the largest Q_R
    cx_f: float           # the split that gives it
    cp_f: float
    q_min: float          # the least Q_R: at an end of the range of C_x (0 where the range has no floor)


# The scan of C_x at one f_R where the nodes have no floor: from 1e-9 to 1e3 times the lossless root of C_x C_p,
# sqrt(gm1' gm2') / w (the largest Q_R sits at sqrt(g_x/g_p) times it), on a geometric grid, then refined.
SPLIT_SPAN = (1e-9, 1e3)
SPLIT_POINTS = 481


def _cp_at_f_r(base: eq.SmallSignal, cx_f: float, f_r_hz: float) -> float:
    """Eq. 2.8: the C_p that puts f_R at f_r_hz beside C_x = cx_f. f_R goes as 1/sqrt(C_p), for R_p, r_s and L_eq
    hold no C_p (Eq. 2.21, general form)."""
    ref_f = 1e-12
    got = eq.f_r(eq.elements(replace(base, cx_f=cx_f, cp_f=ref_f, cgd1_f=0.0)))
    return ref_f * (got / f_r_hz) ** 2


def _q_r_at(base: eq.SmallSignal, cx_f: float, f_r_hz: float) -> float:
    """Eq. 2.8's Q_R on the general form's elements with C_x = cx_f and the C_p that gives f_R."""
    return eq.q_r_of(replace(base, cx_f=cx_f, cp_f=_cp_at_f_r(base, cx_f, f_r_hz), cgd1_f=0.0))


def q_r_reach(op: OperatingPoint, f_r_hz: float, cx_min_f: float | None = None,
              cp_min_f: float | None = None) -> Reach | None:
    """Eq. 2.8's Q_R (general form's elements, these devices' conductances) over the splits of C_x and C_p that
    give f_R: its largest and the split there, and its least. With floors (C_x no less than cx_min_f, C_p no less
    than cp_min_f, C_x then at most where C_p meets its floor) the least sits at an end of that range; None where
    the floors leave no split at f_R (f_R above what they allow). Without floors Q_R falls towards 0 at either end:
    C_x C_p is fixed by f_R, so Q_R = w_R / (g_x/C_x + g_p/C_p) peaks where the two terms are equal, at
    1/2 sqrt(1 + gm1' gm2' / (g_p g_x)), g_p = gm2' + g_out, whatever f_R is."""
    base = small_signal(op, 1e-15, 1e-15)
    root_f = math.sqrt(base.gm1_eff_s * base.gm2_eff_s) / (2 * math.pi * f_r_hz)
    lo = math.log(cx_min_f if cx_min_f else root_f * SPLIT_SPAN[0])
    if cp_min_f:
        # C_p goes as 1/C_x at one f_R (Eq. 2.8: L_eq goes as C_x).
        hi = math.log(root_f * _cp_at_f_r(base, root_f, f_r_hz) / cp_min_f)
    else:
        hi = math.log(root_f * SPLIT_SPAN[1])
    if hi < lo:
        return None

    def q_at(x: float) -> float:
        return _q_r_at(base, math.exp(x), f_r_hz)

    xs = np.linspace(lo, hi, SPLIT_POINTS)
    qs = [q_at(float(x)) for x in xs]
    k = int(np.argmax(qs))
    x_best, q_best = float(xs[k]), qs[k]
    if 0 < k < len(xs) - 1:
        got = minimize_scalar(lambda x: -q_at(x), bounds=(float(xs[k - 1]), float(xs[k + 1])), method="bounded",
                              options={"xatol": 1e-9})
        if -got.fun > q_best:
            x_best, q_best = float(got.x), float(-got.fun)
    cx = math.exp(x_best)
    q_min = min(qs[0], qs[-1]) if (cx_min_f or cp_min_f) else 0.0
    return Reach(q_best, cx, _cp_at_f_r(base, cx, f_r_hz), q_min)


def _losses_levers(base: eq.SmallSignal, at_longest: tuple[str, ...] = ()) -> str:
    """What lifts the largest Q_R, 1/2 sqrt(1 + gm1' gm2' / (g_p g_x)) (q_r_reach): more gm1', or less g_x by the
    length of the device that gives a tenth of it or more (the larger first; none already at the tables' longest,
    named in at_longest by its input); g_p = gm2' + g_out holds gm2' itself, so a longer M1 counts only where g_out
    is a tenth of g_p or more. More I2 at the same I1/I2, gm/IDs and lengths scales gm1' and g_x alike."""
    g_x = base.g_x_s
    terms = [(base.gds2_s, "l2_um", "a longer M2 (l2_um: less gds2)"),
             (base.g_px_s, "l_pfet_um", "longer pfets (l_pfet_um: less of MPX's conductance at X)")]
    x_levers = [t for g, key, t in sorted(terms, key=lambda v: -v[0]) if g >= 0.1 * g_x and key not in at_longest]
    levers = x_levers[:1] + ["more I1 against I2 (i1_per_i2: more gm1')",
                             "a higher gm/ID of M1 (gm_id1: more gm1')"] + x_levers[1:]
    if base.g_out_s >= 0.1 * (base.gm2_eff_s + base.g_out_s) and "l1_um" not in at_longest:
        levers.append("a longer M1 (l1_um: less gds1 at the port)")
    return ", ".join(levers)


def needed_caps(op: OperatingPoint, f_r_hz: float, q_r: float, what: str, at_longest: tuple[str, ...] = (),
                case: Case | None = None) -> tuple[float, float]:
    """Step 3: the node capacitances (C_x, C_p) that give f_R and Q_R (Eq. 2.8 on the general form's elements),
    from the lossless guess C_x C_p = gm1' gm2' / w^2, C_p / C_x = Q_R^2 gm2'/gm1'. Where that solve does not
    reach the target, the largest Q_R of these devices' losses at f_R (q_r_reach) is the refusal's figure, or, where
    the target is under it, the split is found on the branch of the guess (C_x above the split of the largest Q_R,
    where Q_R falls as C_x rises). at_longest names the length inputs already at the tables' longest; case, where
    given, keeps the refusal from asking for a length under the shortest."""
    base = small_signal(op, 1e-15, 1e-15)
    gm1, gm2 = base.gm1_eff_s, base.gm2_eff_s
    if gm1 <= 0:
        raise GyratorError(f"{what}: gm1 - gds2 = {gm1:.3g} S is not positive: M2's output conductance "
                           f"({base.gds2_s * 1e6:.3g} uS) cancels M1's transconductance ({base.gm1_s * 1e6:.3g} uS); "
                           "lift gm1 with more I1 against I2 (i1_per_i2) or a higher gm/ID of M1 (gm_id1), or lower "
                           "gds2 with a longer M2 (l2_um)")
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
    if ok == 1 and max(abs(v) for v in resid(sol)) <= 1e-6:
        cx, cp = np.exp(sol)
        return float(cx), float(cp)
    reach = q_r_reach(op, f_r_hz)
    if q_r < reach.q_max:
        # Q_R falls from its largest to 0 as C_x rises past the split of the largest: one root on that branch.
        def miss(x: float) -> float:
            return math.log(_q_r_at(base, math.exp(x), f_r_hz) / q_r)

        x0 = math.log(reach.cx_f)
        x1 = x0 + math.log(SPLIT_SPAN[1] / SPLIT_SPAN[0])
        if miss(x1) < 0:
            cx = math.exp(brentq(miss, x0, x1, xtol=1e-12))
            return cx, _cp_at_f_r(base, cx, f_r_hz)
        raise GyratorError(f"{what}: Q_R {q_r:g} lies under the largest Q_R these devices' losses allow at f_R "
                           f"{f_r_hz / 1e6:.4g} MHz ({reach.q_max:.3g}), but no split of C_x and C_p up to "
                           f"{SPLIT_SPAN[1] / SPLIT_SPAN[0]:.0e} times the largest's C_x gives it: a miss of the "
                           "sizing, not a limit an input is known to lift: report the case")
    g_p = gm2 + base.g_out_s
    # The devices' own capacitance is the least each node can have (capacitor): where it holds Q_R under the
    # losses' largest at this f_R, that is the figure a target can have, and it is said too.
    cx_dev, cp_dev, _ = node_capacitances(op)
    floored = q_r_reach(op, f_r_hz, cx_dev, cp_dev)
    if floored is None:
        own = (f"; with neither node under its devices' own capacitance no split gives f_R at all: "
               f"{floor_words(op, f_r_hz, q_r, cx_dev, cp_dev, case)}")
    elif floored.q_max < 0.999 * reach.q_max:
        own = (f"; with neither node under its devices' own capacitance the largest is {floored.q_max:.3g} at this "
               f"f_R: {floor_words(op, f_r_hz, q_r, cx_dev, cp_dev, case)}")
    else:
        own = ""
    raise GyratorError(
        f"{what}: Q_R {q_r:g} is out of reach at f_R {f_r_hz / 1e6:.4g} MHz with these devices' losses: the largest "
        f"Q_R is {reach.q_max:.3g} (Eq. 2.8 on the general form's elements, at C_x {reach.cx_f * 1e15:.4g} fF and "
        f"C_p {reach.cp_f * 1e15:.4g} fF, C_x/C_p = {reach.cx_f / reach.cp_f:.3g}). It is 1/2 sqrt(1 + gm1' gm2' / "
        f"(g_p g_x)) with gm1' = {gm1 * 1e6:.4g} uS, gm2' = {gm2 * 1e6:.4g} uS, g_p = gm2' + g_out = "
        f"{g_p * 1e6:.4g} uS at the port and g_x = gds2 + g_px = {base.gds2_s * 1e6:.3g} + {base.g_px_s * 1e6:.3g} uS "
        f"at X, whatever f_R; more I2 at the same I1/I2, gm/IDs and lengths scales gm1' and g_x alike and leaves it. "
        f"Lift it with {_losses_levers(base, at_longest)}, or ask for a Q_R of {reach.q_max:.3g} or less{own}")


def mim_side_um(rate: dict[str, float], c_f: float) -> float:
    """The side of the square MIM capacitor of capacitance c_f at the kit's rate (C = ca s^2 + 4 cp s), on the
    drawing grid; 0 for none."""
    if c_f <= 0:
        return 0.0
    a, b = rate["c_f_per_um2"], 4 * rate["c_f_per_um"]
    s = (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)
    return round(s / MIM_GRID_UM) * MIM_GRID_UM


def _short(own_f: float, need_f: float) -> bool:
    """A node whose devices alone exceed what the target needs by more than CAP_SHARE of it."""
    return need_f - own_f < -CAP_SHARE * need_f


def split_within(op: OperatingPoint, f_r_hz: float, q_r: float, cx_min_f: float,
                 cp_min_f: float) -> tuple[float, float] | None:
    """The split (C_x, C_p) that gives f_R and Q_R with neither node under its devices' own capacitance, or None
    where Q_R lies outside what those floors allow at f_R (q_r_reach). Q_R rises to its largest and falls after
    it as C_x rises: the root on the falling side (needed_caps' branch) is taken where it keeps the floors, else
    the one on the rising side."""
    reach = q_r_reach(op, f_r_hz, cx_min_f, cp_min_f)
    if reach is None or not reach.q_min <= q_r <= reach.q_max:
        return None
    base = small_signal(op, 1e-15, 1e-15)

    def miss(x: float) -> float:
        return _q_r_at(base, math.exp(x), f_r_hz) - q_r

    lo, mid = math.log(cx_min_f), math.log(reach.cx_f)
    hi = math.log(reach.cx_f * reach.cp_f / cp_min_f)
    for a, b in ((mid, hi), (lo, mid)):
        if b > a and miss(a) * miss(b) <= 0:
            cx = math.exp(brentq(miss, a, b, xtol=1e-12))
            return cx, _cp_at_f_r(base, cx, f_r_hz)
    return None


def _node_parts(op: OperatingPoint) -> dict[str, dict[str, float]]:
    """Each node's own capacitance by the device that gives it (the terms of node_capacitances), in F."""
    d = op.devices
    cx = {"M1's gate": d["M1"]["cgg"], "M2's drain": d["M2"]["cdd"] + d["M2"]["cjd"],
          "MPX's drain": d["MPX"]["cdd"] + d["MPX"]["cjd"]}
    cp = {"M2's source": d["M2"]["css"] + d["M2"]["cjs"], "M1's drain": d["M1"]["cdd"] + d["M1"]["cjd"]}
    if "MPP" in d:
        cp["MPP's drain"] = d["MPP"]["cdd"] + d["MPP"]["cjd"]
    return {"C_x": cx, "C_p": cp}


# What lifts each figure of floor_words by the part of a node's own capacitance it lessens, in the case's inputs,
# each way with the length input it shortens (None: no length). A device's width goes as its current over its
# density, and the density rises as its L shortens (about 1/L) or its gm/ID falls. Each way was checked, when
# written, to move its figure the right way on the device tables at tt_27_3v3; where a way also raises a
# conductance (a shorter M2 or shorter pfets raise g_x, which lowers the largest Q_R) and the tables showed either
# sign, it is left out.
FIGURE_LEVERS = {
    # The largest Q_R, about gm1' / (w_R C_x) with node X at its floor.
    "q_max": {"M1's gate": [("a shorter M1 (l1_um: the same gm1 on less gate)", "l1_um")],
              "M2's drain": [("a lower gm/ID of M2 (gm_id2: a narrower M2, less drain at X)", None)],
              "MPX's drain": [("a lower gm/ID of the pfets (gm_id_pfet: a narrower MPX, less drain at X)", None)]},
    # The least Q_R, about w_R C_p / (gm2' + g_out) with the port at its floor.
    "q_min": {"M2's source": [("a shorter M2 (l2_um: the same gm2 on less source)", "l2_um")],
              "M1's drain": [("a shorter M1 (l1_um: a narrower M1 at the port)", "l1_um"),
                             ("a lower gm/ID of M1 (gm_id1: a narrower M1 at the port)", None)],
              "MPP's drain": [("less I1 against I2 (i1_per_i2: a narrower MPP)", None),
                              ("a lower gm/ID of the pfets (gm_id_pfet: a narrower MPP)", None)]},
    # The highest f_R, (gm1' gm2' + g_p g_x) / (C_x C_p) with both nodes at their floors: the same gm on less
    # capacitance.
    "f_max": {"M1's gate": [("a shorter M1 (l1_um)", "l1_um")], "M2's drain": [("a shorter M2 (l2_um)", "l2_um")],
              "MPX's drain": [("shorter pfets (l_pfet_um)", "l_pfet_um"),
                              ("a lower gm/ID of the pfets (gm_id_pfet)", None)],
              "M2's source": [("a shorter M2 (l2_um)", "l2_um")], "M1's drain": [("a shorter M1 (l1_um)", "l1_um")],
              "MPP's drain": [("shorter pfets (l_pfet_um)", "l_pfet_um"),
                              ("a lower gm/ID of the pfets (gm_id_pfet)", None)]},
}


def _part_words(op: OperatingPoint, nodes: tuple[str, ...], figure: str, case: Case | None) -> tuple[str, list[str]]:
    """The nodes' own capacitance by its parts, largest first, and the ways (FIGURE_LEVERS) that lift the figure by
    the parts of a tenth of their node or more; none that asks for a length under the 5 V devices' shortest."""
    shortest = set()
    if case is not None:
        shortest = {key for key, l_um in (("l1_um", case.l1_um), ("l2_um", case.l2_um),
                                          ("l_pfet_um", case.l_pfet_um)) if l_um <= MIN_L_UM + 1e-6}
    shown, levers = [], []
    for node in nodes:
        parts = sorted(_node_parts(op)[node].items(), key=lambda v: -v[1])
        total = sum(v for _, v in parts)
        shown.append(f"{'node X' if node == 'C_x' else 'the port'} {total * 1e15:.4g} fF: "
                     + ", ".join(f"{name} {v * 1e15:.3g} fF" for name, v in parts))
        for name, v in parts:
            if v >= 0.1 * total:
                levers += [text for text, key in FIGURE_LEVERS[figure][name]
                           if key not in shortest and text not in levers]
    return "; ".join(shown), levers


def floor_words(op: OperatingPoint, f_r_hz: float, q_r: float, cx_min_f: float, cp_min_f: float,
                case: Case | None = None) -> str:
    """Why a node's devices alone exceed what the target needs, with the figure they allow and the parts of the
    node that set it: f_R above what the devices reach with no capacitor at either node, or Q_R outside what these
    floors allow at f_R (q_r_reach)."""
    reach = q_r_reach(op, f_r_hz, cx_min_f, cp_min_f)
    base = small_signal(op, cx_min_f, cp_min_f)
    if reach is None:
        f_max = eq.f_r(eq.elements(replace(base, cgd1_f=0.0)))
        parts, levers = _part_words(op, ("C_x", "C_p"), "f_max", case)
        # Eq. 2.8 at the floors; more current at the same gm/IDs and lengths scales gm and capacitance alike.
        ways = f"lift it with {', '.join(levers)}, or" if levers else "every device is at its shortest:"
        return (f"f_R above the devices' own limit: with no capacitor at either node ({parts}) they reach "
                f"{f_max / 1e6:.4g} MHz (Eq. 2.8: (2 pi f_R)^2 = (gm1' gm2' + g_p g_x) / (C_x C_p)); {ways} ask for an "
                f"f_R of {f_max / 1e6:.4g} MHz or less (more current at the same gm/IDs and lengths scales gm and "
                "capacitance alike)")
    span = (f"at f_R {f_r_hz / 1e6:.4g} MHz with neither node under its devices' own capacitance Q_R reaches "
            f"{reach.q_min:.3g} to {reach.q_max:.3g} (Eq. 2.8)")
    if q_r > reach.q_max:
        parts, levers = _part_words(op, ("C_x",), "q_max", case)
        levers = ["more I1 against I2 (i1_per_i2: gm1' grows, and of node X's parts only M1's gate with it)"] + levers
        # With node X at its floor, Q_R = w_R / (g_x/C_x + g_p/C_p) is about gm1' / (w_R C_x) (g_x small).
        return (f"Q_R above what node X's own capacitance allows: {span}; its largest goes about as gm1' / "
                f"(2 pi f_R C_x), with {parts}: lift it with "
                f"{', '.join(levers + ['a lower f_R'])}, or ask for a Q_R of {reach.q_max:.3g} or less")
    parts, levers = _part_words(op, ("C_p",), "q_min", case)
    # With the port at its floor, Q_R is about w_R C_p / g_p, g_p = gm2' + g_out.
    return (f"Q_R below what the port's own capacitance allows: {span}; its least goes about as 2 pi f_R C_p / "
            f"(gm2' + g_out), with {parts}: lower it with "
            f"{', '.join(levers + ['a lower f_R'])}, or ask for a Q_R of {reach.q_min:.3g} or more")


def capacitor(rate: dict[str, float], own_f: float, need_f: float, node: str, what: str, why=None) -> float:
    """The side (um) of the capacitor a node needs beside its devices' own capacitance; 0 for none. A node whose
    devices exceed the need by more than CAP_SHARE is a refusal that names it, and why() (floor_words) says what
    binds and what the devices allow."""
    add = need_f - own_f
    if _short(own_f, need_f):
        # Q_R^2 goes as (gm1/gm2)(C_p/C_x) and f_R^2 as 1/(C_x C_p): a C_x the devices can't go under caps Q_R from
        # above, a C_p they can't go under caps it from below, and either caps f_R.
        limit = why() if why else (
            "f_R above the devices' own limit, or Q_R above what M1's and M2's f_T ratio allows (raise M1's "
            "f_T against M2's: a shorter M1, a lower gm/ID of M1 or a longer M2)" if node == "C_x" else
            "f_R above the devices' own limit, or Q_R below what M1's and M2's f_T ratio allows (raise M2's "
            "f_T against M1's, or lower gm1/gm2)")
        raise GyratorError(f"{what}: the target needs {node} = {need_f * 1e15:.4g} fF, but the devices alone give "
                           f"{own_f * 1e15:.4g} fF: {limit} (design review R2-5)")
    if add <= CAP_SHARE * need_f:
        return 0.0
    side = max(mim_side_um(rate, add), MIM_MIN_SIDE_UM)
    if side > MIM_MAX_SIDE_UM:
        # The capacitance a node needs goes as gm / w_R (C_x C_p = (gm1' gm2' + g_p g_x) / w_R^2, Eq. 2.8), and its
        # devices' own as their widths: both follow the bias current at the same gm/IDs and lengths.
        top_f = kit_values.capacitance_f(rate, MIM_MAX_SIDE_UM, MIM_MAX_SIDE_UM)
        raise GyratorError(f"{what}: {node} needs {add * 1e12:.4g} pF beside the devices, a MIM side of {side:.4g} um, "
                           f"over the {MIM_MAX_SIDE_UM:g} um ({top_f * 1e12:.4g} pF) the cell draws: lower the bias "
                           f"current about {add / top_f:.3g} times or more (i2_ua; where L_eq is the target, a higher "
                           "L_eq), or raise f_R")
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
    op = solve_op(fets, case.iref_ua, vb2, c, tables, case.label)
    cx_dev, cp_dev, _ = node_capacitances(op)
    longest = [("l1_um", case.l1_um, tables["nfet"]), ("l2_um", case.l2_um, tables["nfet"]),
               ("l_pfet_um", case.l_pfet_um, tables["pfet"])]
    at_longest = tuple(key for key, l_um, t in longest if l_um >= float(t.l_um[-1]) - 1e-6)
    cx_need, cp_need = needed_caps(op, case.f_r_hz, case.q_r, case.label, at_longest, case)
    if _short(cx_dev, cx_need) or _short(cp_dev, cp_need):
        # needed_caps' split leaves a node under its devices' own capacitance: the other root of Eq. 2.8 at this
        # f_R and Q_R, where it keeps both floors.
        cx_need, cp_need = split_within(op, case.f_r_hz, case.q_r, cx_dev, cp_dev) or (cx_need, cp_need)

    def why() -> str:
        return floor_words(op, case.f_r_hz, case.q_r, cx_dev, cp_dev, case)

    cx_side = capacitor(rate, cx_dev, cx_need, "C_x", case.label, why)
    cp_side = capacitor(rate, cp_dev, cp_need, "C_p", case.label, why)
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
    drawn, refused = [], {}
    for x in grid:
        try:
            drawn.append((float(x), miss(float(x))))
        except GyratorError as err:
            refused[float(x)] = str(err).removeprefix(case.label).lstrip(":, ")
            continue
    if not drawn:
        first, last = refused[float(grid[0])], refused[float(grid[-1])]
        ends = (f"at {BIAS_SEARCH_UA[0]:g} uA and at {BIAS_SEARCH_UA[1]:g} uA: {first}" if first == last else
                f"at {BIAS_SEARCH_UA[0]:g} uA: {first}; at {BIAS_SEARCH_UA[1]:g} uA: {last}")
        raise GyratorError(f"{case.label}: L_eq {target * 1e6:.4g} uH: the cell can be drawn at no I2 from "
                           f"{BIAS_SEARCH_UA[0]:g} to {BIAS_SEARCH_UA[1]:g} uA ({ends})")
    pair = next(((a, b) for a, b in zip(drawn, drawn[1:]) if a[1] * b[1] <= 0), None)
    if pair is None:
        got = [target * math.exp(m) * 1e6 for _, m in drawn]
        # Eq. 2.21's L_eq = C_x / (gm1' gm2') at the C_x the target needs: about 1 / (2 pi f_R Q_R gm2') in the
        # lossless limit (needed_caps' guess), so the range falls as f_R, Q_R or gm2' per uA (gm/ID2) rises.
        raise GyratorError(f"{case.label}: L_eq {target * 1e6:.4g} uH lies outside the {min(got):.4g} to "
                           f"{max(got):.4g} uH of the I2 the cell can be drawn at ({math.exp(drawn[0][0]):.3g} to "
                           f"{math.exp(drawn[-1][0]):.3g} uA): ask for an L_eq in that range, or move the range: "
                           "L_eq goes about as 1 / (2 pi f_R Q_R gm2'), so a higher f_R, Q_R or gm/ID of M2 (gm_id2) "
                           "lowers it and a lower one raises it")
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
