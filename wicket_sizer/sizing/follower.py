"""The follower's sizing engine: designs/follower.toml and the device tables -> the design point.

The method is gm/ID-based, in three stages and a proof (architecture, section 3, steps 3b and 4c):

1. Current densities. The devices come in three groups: the pfet mirrors MB0 to MB3, the input pair M1/M2 and the
   sinks M3/M4. For each group and each (L, gm/ID) of the sizing choices, ID/W is read from the tables at the sizing
   corner (its gm/ID set there); MB0 takes IBIAS, so its finger count follows, and with it the unit current of
   one mirror finger. A reference design at the reference currents is solved from the tables at all 13 corners
   of the specification, at seven inputs: both window ends pushed out by the window margin (each with one point a
   sweep step either side, for the incremental gain), the window's low end, middle and high end. A set whose
   gain at a pushed-out end leaves the gain rows' bars, or whose Eqs. 2.84 to 2.88 gain at an end or the middle
   does, at any corner, is refused there: the window is judged, never chosen (design review DR-1, DR-2).
2. Currents and compensation. At a fixed density every gm, gds and capacitance of a group scales with its branch
   current and the node voltages do not, so each (I1 = I2, I3) of the grid is the reference's figures scaled
   (I1 for M1, M2, M4, MB1, MB2; I3 for M3, MB3). For each CC side and RZ length of the choices, the project's
   small-signal model of the whole cell (wicket_sizer.model.follower: every device's gm, gds, gmbs and capacitance
   matrix from the tables) gives the -3 dB bandwidth and the main loop's phase margin (Tian's return ratio at SNS)
   at the 39 corner-points, with the kit's CC and RZ values at each corner; the supply current is
   IBIAS + I1 + I2 + I3 from the solve. With a wiring allowance, the drawn cell's capacitances are added, scaled to
   each (currents, CC) by the layout generator's geometry (wiring_at). A candidate meets the targets when every
   figure does at every point.
3. Verification. The candidates that met the targets, lowest predicted supply current first, are drawn with whole
   fingers (W4/W3 by Eq. 2.76; mirror widths in whole unit fingers) and solved again from the tables at all 13
   corners, exactly (polynomials, brentq).
4. The proof. The first drawn candidate that still meets every target runs the ac and the loop bench in ngspice
   at every corner the engine holds, the wiring's capacitances as capacitors in the proof's own netlist (`prove`);
   it is the design point unless a simulated bandwidth or margin misses its target, and then the next is tried.

Where nothing meets the targets the engine raises SizingError naming the candidate that came closest, each target
it misses, by how much and at which corner, and writes nothing.
"""

from __future__ import annotations

import hashlib
import json
import math
import shutil
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import kit_values, measure, mismatch, ngspice, wiring
from ..corners import Corner, load_corners
from ..design import ROOT, Design, DesignError, Window, MIN_L_UM, _number
from ..netlist import DC_STEP_V, PAIR_DUMMIES
from ..layout.magic import drawn_nets_um2
from ..model import follower as model, nmos2_core as core_model
from ..model.follower import Follower, shifts, walk_edges
from ..model.nmos2_core import OperatingPoint, TableError, load_tables
from .nmos2_core import (  # the core's rules, which the follower's callers read through this module too
    Density, DrawRules, RS_STEP_UM, SizingError, _RATES, _even, _fet, _rate, _rate_named, _whole, densities, draw,
    eq_2_77_bound, eq_2_77_error, eq_2_77_misses, mirror_unit, prefetch_rates, rs_ohm, rs_segments)

# Window points of stage 1, by name: each end pushed out by the margin, with a point a step either side for the
# incremental gain (the window bench's sweep step), then the low end, middle and high end.
GAIN_STEP_V = 0.01
# Candidates checked in stage 3 before the engine gives up.
VERIFY_AT_MOST = 40
SOLVE_PARTS = 2   # tasks a corner's table solves are split into (solve_all)
# The frequency grid of stage 2: 10 Hz to 10 GHz, 25 points a decade (the crossings sit at 40 to 400 MHz).
GRID_HZ = np.logspace(1.0, 10.0, 226)
WORKERS = ngspice.WORKERS
# The screen of stage 2 lets through candidates this close under the bandwidth and phase-margin targets: the scaled
# figures on the grid were 0.02 to 0.1 % under the exact ones (tests/test_sizing.py); stage 3 judges exactly.
SCREEN_BW_REL = 0.01
SCREEN_PM_DEG = 0.5
GROUP_A = ("M1", "M2", "M4", "MB1", "MB2", *PAIR_DUMMIES)   # scale with I1 (the pairs' dummies with the pairs)
GROUP_B = ("M3", "MB3")                      # scale with I3
SCALED = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "cjd", "cdg", "cdd", "cds", "csg", "csd", "css", "cjs", "id",
          "isub", "gii_d", "gii_g")
AC_POINTS = ("lo", "mid", "hi")


# ---------------------------------------------------------------------------------------------------------------
# Inputs


@dataclass(frozen=True)
class Targets:
    bw_min_hz: float        # predicted schematic -3 dB bandwidth, every corner and window point
    pm_min_deg: float       # predicted phase margin of the main loop
    window_margin_v: float  # the gain inside the bars this far outside each end of the fixed window
    idd_max_ua: float       # predicted supply current, every corner
    offset_max_mv: float    # predicted |systematic| + 3 sigma of Vout - Vin, every corner and window point


@dataclass(frozen=True, kw_only=True)
class Choices(DrawRules):
    """The follower's choices: the core's draw rules (wicket_sizer.sizing.nmos2_core.DrawRules), its branch
    currents, CC and RZ, and the wiring allowance."""
    i1_ua: tuple[float, ...]
    i3_ua: tuple[float, ...]
    cc_side_um: tuple[float, ...]
    rz_l_um: tuple[float, ...]
    wiring_f: tuple = ()     # ((net, net), F) pairs: the drawn cell's capacitances (wicket_sizer.wiring), or none
    wiring_file: str = ""
    wiring_drawn: tuple = ()  # (net, um^2) pairs: each net's drawn wire area at the extracted point


def _num(table: dict, key: str, where: str, positive: bool = True) -> float:
    return _checked(table.get(key), f"{where}.{key}", positive)


def _checked(value, name: str, positive: bool = True) -> float:
    try:
        return _number(value, name, positive)
    except DesignError as err:
        raise SizingError(str(err)) from None


def _list(table: dict, key: str, where: str) -> tuple[float, ...]:
    value = table.get(key)
    if isinstance(value, dict):  # {start, stop, step}
        start, stop, step = (_num(value, k, f"{where}.{key}") for k in ("start", "stop", "step"))
        if stop < start:
            raise SizingError(f"{where}.{key}: stop {stop} is below start {start}")
        value = [round(start + k * step, 9) for k in range(int(math.floor((stop - start) / step + 1e-9)) + 1)]
    if not isinstance(value, list) or not value:
        raise SizingError(f"{where}.{key} must be a non-empty list of numbers or a {{start, stop, step}} table")
    return tuple(_checked(v, f"{where}.{key}[{k}]") for k, v in enumerate(value))


def read_inputs(spec: dict, corner_names: list[str], table_finger_w_um: float | None = None
                ) -> tuple[Targets, Choices]:
    """The [targets] and [sizing] tables of designs/follower.toml; a missing or garbled field raises
    SizingError naming it."""
    t, s = spec.get("targets"), spec.get("sizing")
    if not isinstance(t, dict):
        raise SizingError("designs/follower.toml: missing table [targets]")
    if not isinstance(s, dict):
        raise SizingError("designs/follower.toml: missing table [sizing]")
    targets = Targets(
        bw_min_hz=_num(t, "bw_min_mhz", "targets") * 1e6,
        pm_min_deg=_num(t, "pm_min_deg", "targets"),
        window_margin_v=_num(t, "window_margin_v", "targets", positive=False),
        idd_max_ua=_num(t, "idd_max_ua", "targets"),
        offset_max_mv=_num(t, "offset_max_mv", "targets"),
    )
    if targets.window_margin_v < 0:
        raise SizingError("targets.window_margin_v must not be negative")
    corner = s.get("sizing_corner")
    if corner not in corner_names:
        raise SizingError(f"sizing.sizing_corner {corner!r} is no corner of the locked limits")
    choices = Choices(
        ibias_ua=_num(s, "ibias_ua", "sizing"), finger_w_um=_num(s, "finger_w_um", "sizing"),
        sizing_corner=corner,
        l_pfet_um=_list(s, "l_pfet_um", "sizing"), l_pair_um=_list(s, "l_pair_um", "sizing"),
        l_sink_um=_list(s, "l_sink_um", "sizing"),
        gm_id_pfet=_list(s, "gm_id_pfet", "sizing"), gm_id_pair=_list(s, "gm_id_pair", "sizing"),
        gm_id_sink=_list(s, "gm_id_sink", "sizing"),
        i1_ua=_list(s, "i1_ua", "sizing"), i3_ua=_list(s, "i3_ua", "sizing"),
        cc_side_um=_list(s, "cc_side_um", "sizing"), rz_l_um=_list(s, "rz_l_um", "sizing"),
        density_vds_v=_num(s, "density_vds_v", "sizing"),
    )
    if "rs2_drop_mv" in s:
        drops = s["rs2_drop_mv"]
        if not isinstance(drops, list) or not drops:
            raise SizingError("sizing.rs2_drop_mv must be a non-empty list of drops in mV, 0 for no RS1 and RS2")
        drops = [_checked(v, f"sizing.rs2_drop_mv[{k}]", positive=False) for k, v in enumerate(drops)]
        if min(drops) < 0:
            raise SizingError("sizing.rs2_drop_mv: a drop is 0 (no RS1, RS2) or more")
        choices = replace(choices, rs2_drop_v=tuple(round(v * 1e-3, 6) for v in drops))
    if "wiring" in s:
        name = s["wiring"]
        if not isinstance(name, str) or not name:
            raise SizingError(f"sizing.wiring must name an allowance file, not {name!r}")
        try:
            pairs, drawn = wiring.load_all(ROOT / name)
        except wiring.WiringError as err:
            raise SizingError(f"sizing.wiring: {err}") from None
        choices = replace(choices, wiring_f=tuple(sorted(pairs.items())), wiring_file=name,
                          wiring_drawn=tuple(sorted(drawn.items())))
    for key in ("l_pfet_um", "l_pair_um", "l_sink_um"):
        if min(getattr(choices, key)) < MIN_L_UM:
            raise SizingError(f"sizing.{key}: lengths under the 5 V devices' {MIN_L_UM} um")
    if table_finger_w_um is not None and abs(choices.finger_w_um - table_finger_w_um) > 1e-9:
        raise SizingError(f"sizing.finger_w_um = {choices.finger_w_um:g} um is not the device tables' finger "
                          f"width, {table_finger_w_um:g} um: the tables hold that finger only")
    return targets, choices


def engine_corners(spec: dict, locked: dict[str, Corner], root: Path = ROOT) -> list[Corner]:
    """The corners the engine holds every target at: the locked specification's, then those of the corner file that
    [sizing] crossings names (the crossings its ranges allow and its corners do not hold), each name once."""
    sizing = spec.get("sizing")
    name = sizing.get("crossings") if isinstance(sizing, dict) else None
    corners = list(locked.values())
    if name is None:
        return corners
    if not isinstance(name, str) or not name:
        raise SizingError(f"sizing.crossings must name a corner file, not {name!r}")
    try:
        more = load_corners(Path(root) / name)
    except DesignError as err:
        raise SizingError(f"sizing.crossings: {err}") from None
    return corners + [c for n, c in more.items() if n not in locked]


def engine_load(spec: dict, corners: list[Corner]) -> list[Corner]:
    """The corners the engine holds, each with the load cl of the input's [load] cl_f (spec["_cl_f"], from
    design.load_spec): the engine sizes, and its proof by ngspice simulates, the input's load, which may be heavier
    than the specification's (the benches signoff runs take the corners' own cl)."""
    cl_f = spec.get("_cl_f")
    if cl_f is None:
        raise SizingError("the specification input gives no load ([load] cl_f)")
    return [replace(c, params=tuple((k, cl_f if k == "cl" else v) for k, v in c.params)) for c in corners]


def load_note(spec_cl_f: float, given: list[Corner], cl_f: float) -> str:
    """The engine's log line on its load: the input's, and the specification corners' where they differ."""
    theirs = sorted({float(dict(c.params).get("cl", math.nan)) for c in given})
    if theirs == [cl_f] and spec_cl_f == cl_f:
        return f"load: {cl_f * 1e12:g} pF, the input's [load] cl_f and the specification corners' cl"
    return (f"load: the engine sizes for {cl_f * 1e12:g} pF; the input's [load] cl_f is {spec_cl_f * 1e12:g} pF, the "
            f"specification corners' cl {', '.join(f'{x * 1e12:g}' for x in theirs)} pF, at which signoff's benches "
            "run")


# ---------------------------------------------------------------------------------------------------------------
# Stage 1: densities and the reference design


def window_points(window: Window, margin_v: float, every_point: bool = False) -> dict[str, float]:
    """The inputs a corner is solved at: each end of the window pushed out by the margin, with a point
    GAIN_STEP_V either side for the incremental gain ("lo_out-", "lo_out+", ...), the window's low end, middle and
    high end, and with every_point the dc bench's own points, each with a point DC_STEP_V either side ("p00-",
    "p00+", ... as the dc bench takes its central differences)."""
    lo, hi = window.vin_lo_v - margin_v, window.vin_hi_v + margin_v
    points = {"lo_out-": lo - GAIN_STEP_V, "lo_out+": lo + GAIN_STEP_V, "lo": window.at("lo"),
              "mid": window.at("mid"), "hi": window.at("hi"), "hi_out-": hi - GAIN_STEP_V, "hi_out+": hi + GAIN_STEP_V}
    if every_point:
        span = window.vin_hi_v - window.vin_lo_v
        for k in range(window.points):
            v = window.vin_lo_v + span * k / (window.points - 1)
            points[f"p{k:02d}-"], points[f"p{k:02d}+"] = round(v - DC_STEP_V, 9), round(v + DC_STEP_V, 9)
    return points


@dataclass
class CornerDC:
    """A design's table solves at one corner: the operating points at the window points, or what failed."""
    corner: str
    ops: dict[str, OperatingPoint]
    failed: str = ""

    def gain(self, name: str) -> float:
        """The incremental gain at a point solved with one point either side (name- and name+)."""
        a, b = self.ops[f"{name}-"], self.ops[f"{name}+"]
        return (b.nodes_v["OUT"] - a.nodes_v["OUT"]) / (b.vin_v - a.vin_v)

    def gain_out(self, end: str) -> float:
        return self.gain(f"{end}_out")

    def bench_gains(self) -> dict[str, float]:
        return {n[:-1]: self.gain(n[:-1]) for n in self.ops if n.startswith("p") and n.endswith("-")}


def solve_corner(design: Design, c: Corner, points: dict[str, float]) -> CornerDC:
    try:
        f = Follower(design, c, _tables(c), rs_ohm=rs_ohm(design, _rate(c)))
    except (TableError, DesignError, ValueError) as err:
        return CornerDC(c.name, {}, f"no bias: {err}")
    ops = {}
    for name, vin in points.items():
        try:
            ops[name] = f.solve(vin)
        except (TableError, ValueError) as err:
            return CornerDC(c.name, ops, f"no operating point at Vin = {vin:.3f} V ({err})")
    return CornerDC(c.name, ops)


_TABLES: dict = {}


def _tables(c: Corner) -> dict:
    """The corner's tables from the core model's TABLES_FOLDER, kept for this process by folder, process and
    temperature."""
    key = (str(core_model.TABLES_FOLDER), c.process, c.temp_c)
    if key not in _TABLES:
        _TABLES[key] = load_tables(c)
    return _TABLES[key]


def dc_misses(dc: CornerDC, targets: Targets, gain_lo: float, gain_hi: float) -> list[tuple[str, str, float]]:
    """(target, corner, figure) of each DC target a corner's solves miss: the window (the incremental gain at each
    end pushed out by the margin inside the bars) and the Eqs. 2.84 to 2.88 gain at the ends and the middle."""
    if dc.failed:
        return [("window", dc.corner, math.nan)]
    misses = []
    for end in ("lo", "hi"):
        g = dc.gain_out(end)
        if not gain_lo <= g <= gain_hi:
            misses.append((f"window ({end} end)", dc.corner, g))
    for p in (p for p in AC_POINTS if p in dc.ops):   # the second pass of stage 1 adds them
        g = shifts(dc.ops[p].devices)["gain_mid"]
        if not gain_lo <= g <= gain_hi:
            misses.append((f"Eq. 2.84 gain ({p})", dc.corner, g))
    for name, g in dc.bench_gains().items():
        if not gain_lo <= g <= gain_hi:
            misses.append((f"gain at the dc bench's point {name}", dc.corner, g))
    return misses


# ---------------------------------------------------------------------------------------------------------------
# Stage 2: currents and compensation, scaled from the reference


def scaled(dev: dict[str, dict[str, float]], a: float, b: float) -> dict[str, dict[str, float]]:
    out = {}
    for name, fig in dev.items():
        k = a if name in GROUP_A else b if name in GROUP_B else 1.0
        out[name] = {key: (v * k if key in SCALED else v) for key, v in fig.items()}
    return out


def ac_on_grid(devs: list[dict], cl_f: float, cc_f: np.ndarray, rz_ohm: np.ndarray, wiring_f=None, rs_ohm=None
               ) -> tuple[np.ndarray, np.ndarray]:
    """(bandwidth Hz, phase margin deg) on GRID_HZ, interpolated in log f (wicket_sizer.model.follower.on_grid_rz,
    which takes every RZ from one solve at the first by a rank-one update), for
    each corner-point (first axis) and each CC (second axis) and RZ (third axis); cc_f and rz_ohm are (points, n_cc)
    and (points, n_rz). wiring_f is one allowance for every CC, or a list of one for each; rs_ohm, where RS1 and
    RS2 are drawn, their values (points, 1, 1). A bandwidth or unity-gain
    frequency beyond the grid is inf; a loop without one (|T| at the grid's first point not above 1, or T not
    positive there) gives phase margin -inf."""
    stacked = {n: {k: np.array([d[n][k] for d in devs])[:, None, None] for k in devs[0][n] if k in SCALED}
               for n in devs[0]}
    n_cc, n_rz = cc_f.shape[1], rz_ohm.shape[1]
    bw = np.empty((len(devs), n_cc, n_rz))
    pm = np.empty((len(devs), n_cc, n_rz))
    per_cc = wiring_f if isinstance(wiring_f, list) else [wiring_f] * n_cc
    for j in range(n_cc):   # one CC at a time: the batch of matrices stays tens of MB
        b, p, _ = model.on_grid_rz(stacked, cl_f, cc_f[:, j, None, None], rz_ohm[:, None, :], GRID_HZ,
                                   rs_ohm=rs_ohm, wiring_f=per_cc[j])
        bw[:, j, :], pm[:, j, :] = b[:, 0, :], p[:, 0, :]
    return bw, pm


@dataclass
class Candidate:
    density: Density
    i1_ua: float
    i3_ua: float
    cc_side_um: float
    rz_l_um: float
    idd_ua: float          # worst over the corner-points, predicted
    bw_hz: float           # least
    pm_deg: float          # least
    bw_corner: str
    pm_corner: str
    idd_corner: str

    def misses(self, targets: Targets, slack: bool = False) -> list[tuple[str, str, float]]:
        """The targets the candidate's stage-2 figures miss. With slack (the screen before stage 3) the bandwidth and
        the margin may fall short by SCREEN_BW_REL and SCREEN_PM_DEG, the error of the scaled figures on the grid:
        stage 3 judges the drawn design exactly."""
        out = []
        bw_min = targets.bw_min_hz * (1 - SCREEN_BW_REL if slack else 1)
        pm_min = targets.pm_min_deg - (SCREEN_PM_DEG if slack else 0)
        if not self.bw_hz >= bw_min:
            out.append(("bandwidth", self.bw_corner, self.bw_hz / 1e6))
        if not self.pm_deg >= pm_min:
            out.append(("phase margin", self.pm_corner, self.pm_deg))
        if not self.idd_ua <= targets.idd_max_ua:
            out.append(("supply current", self.idd_corner, self.idd_ua))
        return out

    @property
    def key(self):
        """The engine's order: lowest supply current, then the widest worst bandwidth, then the widest margin,
        then the smallest CC and shortest RZ (a fixed order, so that equal figures pick one point every run)."""
        return (round(self.idd_ua, 1), -round(self.bw_hz / 1e6, 2), -round(self.pm_deg, 2), self.cc_side_um,
                self.rz_l_um, self.density.label)


def currents_grid(d: Density, choices: Choices, refused: list | None = None) -> list[tuple[float, float]]:
    """(I1, I3) pairs of the choices, I3 rounded to whole mirror fingers of I1's unit (mirror_unit), without repeats.
    An I1 whose unit IBIAS is no whole number of draws no pair; its reason goes to refused, where given."""
    seen = []
    for i1 in choices.i1_ua:
        try:
            _, unit = mirror_unit(d, choices, i1)
        except SizingError as err:
            if refused is not None:
                refused.append(str(err))
            continue
        for i3 in choices.i3_ua:
            pair = (i1, max(1, _whole(i3 / unit)) * unit)
            nf4 = max(1, math.ceil(2 * pair[0] * 1e-6 / d.a_per_um_sink / choices.finger_w_um - 1e-9))
            nf3 = nf4 * pair[1] / (2 * pair[0])
            if abs(nf3 - round(nf3)) < 1e-9 and pair not in seen:
                seen.append(pair)
    return seen


def stage2(d: Density, refs: dict[float, tuple[Design, dict[str, CornerDC]]], corners: list[Corner],
           choices: Choices, cl_f: float) -> list[Candidate]:
    """The candidates of a density: each (I1, I3) of the grid scaled from the reference drawn at its I1 (refs: I1 ->
    the reference and its solves at the window's points), with every CC and RZ of the choices. An I1 without a
    reference draws no candidate."""
    rates = {c.name: _rate(c) for c in corners}
    names = [c.name for c in corners for _ in AC_POINTS]
    cc_f = np.array([[kit_values.capacitance_f(rates[c.name], s, s) for s in choices.cc_side_um]
                     for c in corners for _ in AC_POINTS])
    rz = np.array([[kit_values.resistance_ohm(rates[c.name], l) for l in choices.rz_l_um]
                   for c in corners for _ in AC_POINTS])
    out = []
    for i1, i3 in currents_grid(d, choices):
        if i1 not in refs:
            continue
        ref, dc = refs[i1]
        i1_ref, i3_ref = ref.currents_ua["I1"], ref.currents_ua["I3"]
        a, b = i1 / i1_ref, i3 / i3_ref
        devs, idd = [], []
        for c in corners:
            for p in AC_POINTS:
                op = dc[c.name].ops[p]
                devs.append(scaled(op.devices, a, b))
                cur = op.currents_a
                idd.append((cur["IBIAS"] + a * (cur["I1"] + cur["I2"]) + b * cur["I3"]) * 1e6)
        # The wiring allowance scaled to each drawn (currents, CC) by the layout generator's geometry.
        wirings = [wiring_at(draw(d, choices, i1, i3, side, choices.rz_l_um[0], ref.cell), choices)
                   for side in choices.cc_side_um]
        rs = None
        if ref.rs1_l_um is not None:
            # At one drop RS1 and RS2 scale as 1/I1 and 1/I3 (Eq. 2.77 holds, the node voltages stay).
            ref_rs = [rs_ohm(ref, rates[c.name]) for c in corners for _ in AC_POINTS]
            rs = (np.array([r[0] / a for r in ref_rs])[:, None, None], np.array([r[1] / b for r in ref_rs])[:, None, None])
        bw, pm = ac_on_grid(devs, cl_f, cc_f, rz, wirings, rs)
        k_idd = int(np.argmax(idd))
        for j, side in enumerate(choices.cc_side_um):
            for m, rl in enumerate(choices.rz_l_um):
                kb, kp = int(np.argmin(bw[:, j, m])), int(np.argmin(pm[:, j, m]))
                out.append(Candidate(d, i1, i3, side, rl, idd[k_idd], float(bw[kb, j, m]), float(pm[kp, j, m]),
                                     names[kb], names[kp], names[k_idd]))
    return out


# ---------------------------------------------------------------------------------------------------------------
# Stage 3: the drawn design, exactly


def wiring_at(design: Design, choices: Choices) -> dict | None:
    """The wiring allowance scaled to a drawn design point by the layout generator's geometry (wicket_sizer.wiring
    .scaled); None without an allowance."""
    if not choices.wiring_f:
        return None
    try:
        return wiring.scaled(dict(choices.wiring_f), dict(choices.wiring_drawn), drawn_nets_um2(design))
    except wiring.WiringError as err:
        raise SizingError(f"sizing.wiring: {err}") from None


def exact_figures(design: Design, dc: dict[str, CornerDC], corners: list[Corner], cl_f: float,
                  wiring_f=None) -> dict[str, dict]:
    """Per corner: bandwidth and phase margin (exact, at the window's low end, middle and high end), supply current,
    the Eqs. 2.84 to 2.88 gain and the offset (wicket_sizer.model.follower.predict_offset: Pelgrom with the kit's coefficients, and
    the systematic part) at those points."""
    coefficients = mismatch.kit_coefficients()
    out = {}
    for c in corners:
        rate = _rate(c)
        rz_ohm = kit_values.resistance_ohm(rate, design.rz_l_um)
        cc_f = kit_values.capacitance_f(rate, design.cc_w_um, design.cc_l_um)
        fig = {"bw_hz": {}, "pm_deg": {}, "f_u_hz": {}, "gain_eq": {}, "idd_ua": {}, "vos": {}}
        for p in AC_POINTS:
            dev = dc[c.name].ops[p].devices
            try:
                got = model.exact(dev, cl_f, cc_f, rz_ohm, rs_ohm(design, rate), wiring_f=wiring_f)
                fig["bw_hz"][p], fig["pm_deg"][p], fig["f_u_hz"][p] = got["bw_hz"], got["pm_deg"], got["f_u_hz"]
            except model.ModelError:
                fig["bw_hz"][p], fig["pm_deg"][p], fig["f_u_hz"][p] = 0.0, -math.inf, math.nan
            fig["gain_eq"][p] = shifts(dev)["gain_mid"]
            fig["idd_ua"][p] = dc[c.name].ops[p].idd_a * 1e6
            fig["vos"][p] = model.predict_offset(design, dev, dc[c.name].ops[p].nodes_v, coefficients,
                                                 dc[c.name].ops[p].vin_v)
        out[c.name] = fig
    return out


def exact_misses(figs: dict[str, dict], targets: Targets) -> list[tuple[str, str, float]]:
    out = []
    for name, fig in figs.items():
        for p in AC_POINTS:
            if not fig["bw_hz"][p] >= targets.bw_min_hz:
                out.append(("bandwidth", f"{name} ({p})", fig["bw_hz"][p] / 1e6))
            if not fig["pm_deg"][p] >= targets.pm_min_deg:
                out.append(("phase margin", f"{name} ({p})", fig["pm_deg"][p]))
            if not fig["idd_ua"][p] <= targets.idd_max_ua:
                out.append(("supply current", f"{name} ({p})", fig["idd_ua"][p]))
            if not fig["vos"][p]["bound_mv"] <= targets.offset_max_mv:
                out.append(("offset", f"{name} ({p})", fig["vos"][p]["bound_mv"]))
    return out


def edge_misses(edges: dict[str, dict], window: Window, targets: Targets) -> list[tuple[str, str, float]]:
    """The window's gain edges at each corner against the fixed window pushed out by the margin."""
    out = []
    for name, e in edges.items():
        if "failed" in e:
            out.append(("window edges", name, math.nan))
            continue
        if e["window_lo_v"] > window.vin_lo_v - targets.window_margin_v + 1e-9:
            out.append(("window (lo edge)", name, e["window_lo_v"]))
        if e["window_hi_v"] < window.vin_hi_v + targets.window_margin_v - 1e-9:
            out.append(("window (hi edge)", name, e["window_hi_v"]))
    return out


def _stage2_task(args):
    return stage2(*args)


def _solve_task(args):
    design, c, points = args
    return solve_corner(design, c, points)


def solve_all(designs: list[Design], corners: list[Corner], points: dict[str, float],
              workers: int = WORKERS) -> list[dict[str, CornerDC]]:
    """Table solves of each design at each corner, in a pool of `workers` processes."""
    if not designs:
        return []
    # A corner's points go in SOLVE_PARTS tasks of consecutive points, so that 13 corners keep 8 workers busy; the
    # parts are joined as one corner's solve in the points' order would have left them (solve_corner stops at the
    # first point that fails: the parts after it are dropped).
    names = list(points)
    size = max(1, -(-len(names) // SOLVE_PARTS)) if len(names) >= 2 * SOLVE_PARTS else len(names)
    parts = [{n: points[n] for n in names[i:i + size]} for i in range(0, len(names), size)] or [{}]
    tasks = [(d, c, part) for d in designs for c in corners for part in parts]
    if workers > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            got = list(pool.map(_solve_task, tasks, chunksize=1))
    else:
        got = [_solve_task(t) for t in tasks]
    out, k = [], 0
    for _ in designs:
        by_corner = {}
        for c in corners:
            joined = CornerDC(c.name, {})
            for _part in parts:
                g = got[k]
                k += 1
                if joined.failed:
                    continue
                joined.ops.update(g.ops)
                joined.failed = g.failed
            by_corner[c.name] = joined
        out.append(by_corner)
    return out


@dataclass
class Result:
    design: Design
    candidate: Candidate
    dc: dict[str, CornerDC]
    figures: dict[str, dict]
    edges: dict[str, dict]
    candidates: list[Candidate]
    refused: list[tuple[Density, list]]
    log: list[str]
    targets: Targets
    choices: Choices
    proof: dict = field(default_factory=dict)         # {corner: {"bw_mhz": {point: MHz}, "pm_deg": {...}}}
    proof_refused: list = field(default_factory=list)  # [{"candidate", "wiring_total_ff", "netlist_sha256", "misses"}]
    schematic: dict = field(default_factory=dict)      # exact figures without the wiring allowance, by corner


def _wiring_total_ff(w: dict | None) -> float:
    return round(sum((w or {}).values()) * 1e15, 2)


def size(spec: dict, window: Window, corners: list[Corner], gain_lo: float, gain_hi: float, cl_f: float,
         workers: int = WORKERS, cell: str = "wicket_follower", spec_path: Path | None = None,
         proof: bool = True, recorded: list | None = None) -> Result:
    """The design point of the inputs: stage 1 (densities), stage 2 (currents and compensation, scaled), stage 3
    (the drawn candidate, exact) and the proof by ngspice (`prove`) of the first that meets every target. A
    candidate the proof refuses is recorded, and the next is tried; `recorded` holds refusals recorded by an earlier
    run (a design point's proof.refused), which are taken as they are where the candidate, its wiring, its proof
    netlist (proof_digest) and the recorded figures' misses under the present targets agree, so that a second run
    proves only the chosen one."""
    names = [c.name for c in corners]
    sizing_corner = next((c for c in corners if c.name == spec.get("sizing", {}).get("sizing_corner")), None)
    tables = _tables(sizing_corner) if sizing_corner else None
    targets, choices = read_inputs(spec, names, tables["nfet"].finger_w_um if tables else None)
    log = [load_note(spec.get("_cl_f", math.nan), load_corners().values(), cl_f)]
    prefetch_rates(corners, workers)
    dens = densities(choices, tables)
    refs = []
    for d in dens:
        why = []
        grid = currents_grid(d, choices, why)
        if not grid:
            raise SizingError(f"sizing: no (I1, I3) of the choices draws Eq. 2.76 with whole fingers at {d.label}"
                              + (": " + "; ".join(why) if why else ""))
        i1_ref, i3_ref = grid[len(grid) // 2]
        refs.append(draw(d, choices, i1_ref, i3_ref, choices.cc_side_um[0], choices.rz_l_um[0], cell))
    points = window_points(window, targets.window_margin_v)
    # Two passes: the pushed-out ends first (the window), then the window's own points of the sets that keep it.
    ends = {k: v for k, v in points.items() if k not in AC_POINTS}
    refused, kept = [], []
    for d, ref, dc in zip(dens, refs, solve_all(refs, corners, ends, workers)):
        misses = [m for c in names for m in dc_misses(dc[c], targets, gain_lo, gain_hi)]
        if misses:
            refused.append((d, misses))
        else:
            kept.append((d, ref, dc))
    inner = {k: v for k, v in points.items() if k in AC_POINTS}
    survivors = []
    for (d, ref, dc), more in zip(kept, solve_all([r for _, r, _ in kept], corners, inner, workers)):
        for c in names:
            dc[c].ops.update(more[c].ops)
            dc[c].failed = dc[c].failed or more[c].failed
        misses = [m for c in names for m in dc_misses(dc[c], targets, gain_lo, gain_hi)]
        if misses:
            refused.append((d, misses))
        else:
            survivors.append((d, ref, dc))
    log.append(f"stage 1: {len(dens)} density sets, {len(survivors)} keep the window "
               f"({window.vin_lo_v:g} to {window.vin_hi_v:g} V, margin {targets.window_margin_v:g} V) at all "
               f"{len(corners)} corners" + (": " + "; ".join(d.label for d, _, _ in survivors)
                                            if 0 < len(survivors) <= 8 else ""))
    if not survivors:
        err = SizingError(_nearest("window", refused, "no density set keeps the gain of "
                                   f"{gain_lo:g} to {gain_hi:g} at both ends of the window pushed out by "
                                   f"{targets.window_margin_v:g} V, at every corner"))
        err.log = log
        raise err
    # Stage 2 scales each (I1, I3) from a reference drawn at its own I1 (the middle I3 of that I1's pairs): a matched
    # pair's devices have even finger counts (design review R3-5), so the finger width of M1/M2 moves with I1 and a
    # reference at another I1 would scale their per-finger parts wrongly (design review DR-60).
    per_i1, todo = [], []
    for d, ref, dc in survivors:
        grid = currents_grid(d, choices)
        per_i1.append({ref.currents_ua["I1"]: (ref, dc)} if any(abs(p[0] - ref.currents_ua["I1"]) < 1e-9
                                                                 for p in grid) else {})
        for i1 in sorted({p[0] for p in grid}):
            if i1 not in per_i1[-1]:
                pairs = [p for p in grid if p[0] == i1]
                todo.append((len(per_i1) - 1, i1, draw(d, choices, i1, pairs[len(pairs) // 2][1],
                                                       choices.cc_side_um[0], choices.rz_l_um[0], cell)))
    for (k, i1, ref), got in zip(todo, solve_all([t[2] for t in todo], corners, inner, workers)):
        if not any(v.failed for v in got.values()):
            per_i1[k][i1] = (ref, got)
    cands = []
    tasks = [(d, refs, corners, choices, cl_f) for (d, _, _), refs in zip(survivors, per_i1)]
    with ProcessPoolExecutor(max_workers=workers) as pool:   # the kit's rates are fetched: no ngspice run here
        for got in pool.map(_stage2_task, tasks):
            cands.extend(got)
    passing = sorted((c for c in cands if not c.misses(targets, slack=True)), key=lambda c: c.key)
    log.append(f"stage 2: {len(cands)} candidates (currents x CC x RZ), {len(passing)} pass the screen (every target "
               f"on the scaled figures, within {100 * SCREEN_BW_REL:g} % and {SCREEN_PM_DEG:g} deg)")
    if not passing:
        err = SizingError(_nearest_candidate(cands, targets))
        err.log = log
        raise err
    tried, proof_refused = [], []
    every = window_points(window, targets.window_margin_v, every_point=True)
    # Candidates that differ only in CC and RZ draw the same transistors and RS, so their DC solves are one
    # computation: each is kept by the drawn devices (dc_key) and taken again, the same values. (The window edges
    # read the gain through the whole-cell model with CC and RZ in it, so they are computed for each candidate.)
    kept_dc = {}
    for cand in passing[:VERIFY_AT_MOST]:
        design = draw(cand.density, choices, cand.i1_ua, cand.i3_ua, cand.cc_side_um, cand.rz_l_um, cell)
        key_dc = dc_key(design)
        if key_dc not in kept_dc:
            kept_dc[key_dc] = solve_all([design], corners, every, workers)[0]
        dc = kept_dc[key_dc]
        misses = eq_2_77_misses(design, _rate_named(choices.sizing_corner))
        misses += [m for c in names for m in dc_misses(dc[c], targets, gain_lo, gain_hi)]
        figs = {} if misses else exact_figures(design, dc, corners, cl_f, wiring_at(design, choices))
        misses += exact_misses(figs, targets)
        pushed = (window.vin_lo_v - targets.window_margin_v, window.vin_hi_v + targets.window_margin_v)
        edges = {} if misses else edges_all(design, corners, window, gain_lo, gain_hi, workers, inside_v=pushed)
        misses += edge_misses(edges, window, targets)
        log.append(f"stage 3: I1 {cand.i1_ua:g} uA, I3 {cand.i3_ua:g} uA, CC {cand.cc_side_um:g} um, RZ "
                   f"{cand.rz_l_um:g} um, {cand.density.label}: "
                   + ("meets every target at every corner" if not misses else
                      "misses " + "; ".join(f"{t} at {c} ({v:.4g})" for t, c, v in misses[:3])))
        if not misses and proof:
            wired = wiring_at(design, choices)
            key, total, sha = describe(cand), _wiring_total_ff(wired), proof_digest(design, wired)
            old = next((r for r in recorded or [] if r.get("candidate") == key
                        and r.get("wiring_total_ff") == total and r.get("netlist_sha256") == sha), None)
            if old is not None and _recorded_misses(old, targets):
                misses = _recorded_misses(old, targets)
                proof_refused.append(old)
                log.append(f"proof: refused as recorded ({len(misses)} misses under the present targets)")
            else:
                simulated = prove(design, spec, spec_path or ROOT / "designs" / "follower.toml", corners, wired,
                                  workers)
                misses = proof_misses(simulated, targets)
                log.append(f"proof: ngspice at {len(corners)} corners, ac and loop bench: "
                           + ("meets the bandwidth and margin targets" if not misses else
                              "misses " + "; ".join(f"{t} at {c} ({v:.4g})" for t, c, v in misses[:3])))
                if misses:
                    proof_refused.append({"candidate": key, "wiring_total_ff": total, "netlist_sha256": sha,
                                          "misses": [[t, c, _r(v)] for t, c, v in misses]})
                else:
                    return Result(design, cand, dc, figs, edges, cands, refused, log, targets, choices, simulated,
                                  proof_refused, exact_figures(design, dc, corners, cl_f, None))
        tried.append((cand, misses))
        if not misses:
            return Result(design, cand, dc, figs, edges, cands, refused, log, targets, choices, {}, proof_refused,
                          exact_figures(design, dc, corners, cl_f, None))
    err = SizingError(_stage3_refusal(tried, targets))
    err.log = log
    raise err


def dc_key(design: Design) -> tuple:
    """What a design's DC solve and window edges depend on: its transistors, IBIAS and RS1/RS2 as drawn (not CC or
    RZ, which carry no DC current)."""
    return (design.cell, design.ibias_ua, tuple(sorted(design.fets.items())), design.rs1_l_um, design.rs1_segments,
            design.rs2_l_um, design.rs2_segments)


def _recorded_misses(record: dict, targets: Targets) -> list[tuple[str, str, float]]:
    """The misses of a recorded proof refusal that still miss under the present targets."""
    out = []
    for target, corner, value in record.get("misses", []):
        limit = {"bandwidth": targets.bw_min_hz / 1e6, "phase margin": targets.pm_min_deg}.get(target)
        if limit is not None and not value >= limit:
            out.append((target, corner, value))
    return out


# ---------------------------------------------------------------------------------------------------------------
# The proof by ngspice: the ac and the loop bench on the chosen point's schematic at every corner the engine holds,
# with the wiring's capacitances (scaled to the point) as explicit capacitors in the proof's own copy of the netlist


PROOF_RUNS = ROOT / "build" / "proof"


def proof_netlist(design: Design, wiring_f: dict | None) -> str:
    """The cell's netlist as `wicket-sizer netlist` renders it, with each wiring capacitance as a capacitor inside
    the subcircuit (net "0" is ground): the proof's own copy, never the cell's netlist."""
    from ..netlist import render_cell
    text = render_cell(replace(design, source=Path("candidate")))
    body = text.split("\n", 1)[1]
    lines = [f"* {design.cell} as the sizing engine's proof simulates it: the candidate's netlist with the wiring "
             "allowance's capacitances inside (never the cell's own netlist)"]
    caps = [f"CW{k} {a} {b} {c:.6g}" for k, ((a, b), c) in enumerate(sorted((wiring_f or {}).items()))]
    cut = body.rindex(".ends")
    return "\n".join(lines) + "\n" + body[:cut] + "".join(line + "\n" for line in caps) + body[cut:]


def proof_digest(design: Design, wiring_f: dict | None) -> str:
    """The first 16 hex digits of the SHA-256 of the proof's netlist: a recorded refusal stands only for the netlist it
    was proven on, so that a change to the cell's drawing (a dummy's nets, say) proves the candidate again."""
    return hashlib.sha256(proof_netlist(design, wiring_f).encode()).hexdigest()[:16]


def proof_decks(design: Design, benches: dict[str, str], c: Corner, netlist: Path) -> dict[str, str]:
    """The ac and the loop bench (as `wicket-sizer netlist` renders them: netlist.render_benches) behind the corner's
    header, on the proof's netlist."""
    from ..corners import header
    return {name: "\n".join([f"* the sizing engine's proof: {name} bench of {design.cell} at {c.name}",
                              header(c).rstrip(), f".include {netlist}"]) + "\n" + benches[name].split("\n", 1)[1]
            for name in ("ac", "loop")}


def _proof_task(args) -> str:
    text, folder = args
    return ngspice.run(text, folder)


def prove(design: Design, spec: dict, spec_path: Path, corners: list[Corner], wiring_f: dict | None,
          workers: int = WORKERS) -> dict[str, dict]:
    """The simulated bandwidth (MHz) and phase margin (deg) at the window's three points at each corner: two
    ngspice runs a corner, one thread each, shared over the cores, in a run folder of this call's own under
    build/proof (removed when every run succeeds; a failed run's folder stays for the log its error names)."""
    from ..netlist import render_benches
    PROOF_RUNS.mkdir(parents=True, exist_ok=True)
    top = Path(tempfile.mkdtemp(prefix="size.", dir=PROOF_RUNS))
    netlist = top / "candidate.spice"
    netlist.write_text(proof_netlist(design, wiring_f))
    benches = render_benches(replace(design, source=Path("candidate")), spec, spec_path)
    runs = []
    for c in corners:
        decks = proof_decks(design, benches, c, netlist)
        runs += [(decks["ac"], top / c.name / "ac"), (decks["loop"], top / c.name / "loop")]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        logs = list(pool.map(_proof_task, runs))
    out = {}
    for i, c in enumerate(corners):
        bw = measure.read_points(logs[2 * i], "bw_mhz")
        pm = measure.read_points(logs[2 * i + 1], "pm_deg")
        out[c.name] = {"bw_mhz": dict(zip(AC_POINTS, bw)), "pm_deg": dict(zip(AC_POINTS, pm))}
    shutil.rmtree(top)
    return out


def proof_misses(proof: dict[str, dict], targets: Targets) -> list[tuple[str, str, float]]:
    """The bandwidth and phase-margin targets the proof's figures miss, as (target, corner (point), figure)."""
    out = []
    for name, fig in proof.items():
        for p in AC_POINTS:
            if not fig["bw_mhz"][p] >= targets.bw_min_hz / 1e6:
                out.append(("bandwidth", f"{name} ({p})", fig["bw_mhz"][p]))
            if not fig["pm_deg"][p] >= targets.pm_min_deg:
                out.append(("phase margin", f"{name} ({p})", fig["pm_deg"][p]))
    return out


def _nearest(target: str, refused: list, text: str) -> str:
    """The message of a window no density set keeps: the corners that refused the most sets."""
    sets_at: dict[str, int] = {}
    for _, misses in refused:
        for c in sorted({c for _, c, _v in misses}):
            sets_at[c] = sets_at.get(c, 0) + 1
    worst = sorted(sets_at.items(), key=lambda kv: (-kv[1], kv[0]))[:3]
    return f"{target}: {text}; failed most at " + ", ".join(
        f"{c} ({n} set{'s' if n != 1 else ''})" for c, n in worst)


def describe(cand: Candidate) -> str:
    return (f"I1 = I2 = {cand.i1_ua:g} uA, I3 = {cand.i3_ua:g} uA, CC {cand.cc_side_um:g} x {cand.cc_side_um:g} um, "
            f"RZ {cand.rz_l_um:g} um ({cand.density.label})")


def _bound(target: str, targets: Targets) -> tuple[str, float, str] | None:
    """("at least" or "at most", the target's value, its unit) of a target the engine judges by a figure; None for
    the window's, which the message names by its figure alone."""
    key = target.split(" (")[0]
    return {"bandwidth": ("at least", targets.bw_min_hz / 1e6, "MHz"),
            "phase margin": ("at least", targets.pm_min_deg, "deg"),
            "supply current": ("at most", targets.idd_max_ua, "uA"),
            "offset": ("at most", targets.offset_max_mv, "mV")}.get(key)


def shortfall(target: str, value: float, targets: Targets) -> float:
    """How far a figure misses its target, as a fraction of the target (0 where it meets it; infinite where the
    figure is not a number or the target is judged by no figure)."""
    bound = _bound(target, targets)
    if bound is None or not math.isfinite(value):
        return math.inf
    sense, limit, _ = bound
    over = (limit - value) if sense == "at least" else (value - limit)
    return max(over, 0.0) / abs(limit)


def miss_text(target: str, corner: str, value: float, targets: Targets) -> str:
    """One miss: the target, by how much, at which corner, with the figure and the target."""
    bound = _bound(target, targets)
    if bound is None or not math.isfinite(value):
        return f"{target} at {corner} ({value:.4g})"
    sense, limit, unit = bound
    return (f"{target} by {abs(value - limit):.4g} {unit} at {corner} ({value:.4g} {unit}, target {sense} "
            f"{limit:g} {unit})")


def closest_candidate(cands: list[Candidate], targets: Targets) -> Candidate:
    """The candidate whose stage-2 figures come closest to every target: the least sum of its shortfalls, each a
    fraction of its target; equal sums keep the engine's order (Candidate.key)."""
    if not cands:
        raise SizingError("no candidate to name")

    def distance(c: Candidate) -> float:
        return sum(shortfall(t, v, targets) for t, _, v in c.misses(targets))
    return min(cands, key=lambda c: (distance(c), c.key))


def _nearest_candidate(cands: list[Candidate], targets: Targets) -> str:
    """The message of a stage 2 that refuses every candidate: the closest one, each target it misses (by how much,
    at which corner), its figures on the others, and how many candidates miss each target."""
    best = closest_candidate(cands, targets)
    misses = best.misses(targets)
    missed = {t for t, _, _ in misses}
    met = [f"{name} {v:.4g} {unit} at {corner}" for name, v, unit, corner in
           (("bandwidth", best.bw_hz / 1e6, "MHz", best.bw_corner), ("phase margin", best.pm_deg, "deg", best.pm_corner),
            ("supply current", best.idd_ua, "uA", best.idd_corner)) if name not in missed]
    counts = {}
    for c in cands:
        for t in {t for t, _, _ in c.misses(targets)}:
            counts[t] = counts.get(t, 0) + 1
    text = (f"no candidate meets every target at every corner; the closest, {describe(best)}, misses "
            + "; ".join(miss_text(t, c, v, targets) for t, c, v in misses))
    if met:
        text += " and meets the rest (" + ", ".join(met) + ")"
    return text + f". Of the {len(cands)} candidates, " + ", ".join(
        f"{n} miss {t}" for t, n in sorted(counts.items())) + (" (the screen allows "
        f"{100 * SCREEN_BW_REL:g} % of bandwidth and {SCREEN_PM_DEG:g} deg of margin below their targets). "
        + trade_text(cands, targets))


def trade_text(cands: list[Candidate], targets: Targets) -> str:
    """The bandwidth against margin trade of the candidates within the supply-current target: the widest margin of
    those that meet the bandwidth target and the widest bandwidth of those that meet the margin target (stage 2's
    figures, no screen slack), each with its candidate and corner; "none" where no candidate meets the one target."""
    within = [c for c in cands if c.idd_ua <= targets.idd_max_ua]
    wide = [c for c in within if c.bw_hz >= targets.bw_min_hz]
    safe = [c for c in within if c.pm_deg >= targets.pm_min_deg]
    one = two = "none"
    if wide:   # equal figures keep the engine's order (the lower current first)
        c = min(wide, key=lambda c: (-c.pm_deg, c.key))
        one = f"{c.pm_deg:.4g} deg at {c.pm_corner} ({describe(c)})"
    if safe:
        c = min(safe, key=lambda c: (-c.bw_hz, c.key))
        two = f"{c.bw_hz / 1e6:.4g} MHz at {c.bw_corner} ({describe(c)})"
    return (f"Within the supply-current target ({len(within)} candidates) the widest margin where the bandwidth "
            f"is met is {one}, and the widest bandwidth where the margin is met is {two}")


def _stage3_refusal(tried: list[tuple[Candidate, list]], targets: Targets) -> str:
    """The message of a stage 3 that refuses every candidate it drew: the one with the fewest misses (the first
    drawn of equal ones) and its misses."""
    best, misses = min(tried, key=lambda cm: len(cm[1]))
    shown = "; ".join(miss_text(t, c, v, targets) for t, c, v in misses[:4])
    more = f"; and {len(misses) - 4} more" if len(misses) > 4 else ""
    return (f"none of the {len(tried)} best candidates meets every target once drawn with whole fingers; the "
            f"closest ({len(misses)} miss{'es' if len(misses) != 1 else ''}), {describe(best)}, misses {shown}{more}")


# ---------------------------------------------------------------------------------------------------------------
# The window's edges at every corner, the design point's text and the design-space plot


def _edges_task(args):
    design, c, mid_v, gain_lo, gain_hi, inside_v = args
    try:
        rate = _rate(c)
        rs = rs_ohm(design, rate)
        f = Follower(design, c, _tables(c), rs_ohm=rs)
        rz = kit_values.resistance_ohm(rate, design.rz_l_um)
        cc = kit_values.capacitance_f(rate, design.cc_w_um, design.cc_l_um)
        cl = float(dict(c.params)["cl"])

        def gain_of(op):
            # The whole-cell model at DC at the drawn devices' solve (design review DR-49): smooth where M1 and M2
            # are drawn unequal, where the solve's central difference ripples.
            return model.dc_gain(op.devices, cl, cc, rz, rs)
        return walk_edges(f, mid_v, gain_lo, gain_hi, inside_v=inside_v, gain_of=gain_of)
    except (ValueError, TableError, DesignError, KeyError) as err:
        return {"failed": str(err)}


def edges_all(design: Design, corners: list[Corner], window: Window, gain_lo: float, gain_hi: float,
              workers: int = WORKERS, inside_v: tuple[float, float] | None = None) -> dict[str, dict]:
    """Both edges of the window at each corner from the table solve (wicket_sizer.model.follower.walk_edges): the gain
    edges (the gain rows' bars, each point's gain by the whole-cell model at DC, model.dc_gain) and the saturation
    edges (bottom: M4 at its VDSsat; top: M1 or M2 at theirs). The engine passes inside_v, the window's ends pushed
    out by the margin, where stage 3 found the gain inside its bars (as at the dc bench's points between them, 50 mV
    apart): the gain walk starts there."""
    tasks = [(design, c, window.at("mid"), gain_lo, gain_hi, inside_v) for c in corners]
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            got = list(pool.map(_edges_task, tasks, chunksize=1))
    else:
        got = [_edges_task(t) for t in tasks]
    return {c.name: g for c, g in zip(corners, got)}


EQUATIONS = {
    "bw_mhz": "-3 dB bandwidth of Vout/Vin into cl, SNS tied to OUT: the project's small-signal model of the whole "
              "cell, every device's gm, gds, gmbs and capacitance matrix from the tables (wicket_sizer.model.follower), "
              "with the wiring's capacitances of sizing.wiring (an extraction's), so an extracted figure",
    "pm_deg": "phase margin of the main loop broken at SNS (Tian's method, as the loop bench): the same model's "
              "return ratio (wicket_sizer.model.follower.return_ratio)",
    "f_u_mhz": "unity-gain frequency of that return ratio",
    "gain_eq": "incremental gain 1 + (A_V - 1) of Eqs. 2.84 to 2.88 at the operating point",
    "idd_ua": "IBIAS + I1 + I2 + I3 from the table solve (the mirrors at their drain voltages)",
    "gain_lo_out": "incremental gain from the table solve at the window's low end less the window margin",
    "gain_hi_out": "incremental gain from the table solve at the window's high end plus the window margin",
    "window_lo_v": "window edge: the last 10 mV sweep point below the middle with the gain in the gain rows' bars",
    "window_hi_v": "window edge: the last 10 mV sweep point above the middle with the gain in the gain rows' bars",
    "sat_lo_v": "saturation edge: M4's VDS at its VDSsat (table solve)",
    "sat_hi_v": "saturation edge: M1's or M2's VDS at its VDSsat (table solve)",
    "w4_over_w3": "Eq. 2.76: W4/W3 = (I1 + I2)/I3, as drawn and as the mirror ratios ask",
    "vos_sigma_mv": "sigma of Vout - Vin: Pelgrom, the kit's sw_mm_vth0 coefficients over the root of each gate "
                    "area, input-referred (wicket_sizer.model.follower.offset_terms_v)",
    "vos_sys_mv": "systematic Vout - Vin: the table solve of the devices as drawn, OUT - IN (Eq. 2.88's form for "
                  "matched devices, (V4 - V3)(k1 - gds_MB1/gm1), agrees within 0.1 mV where they are)",
    "vos_bound_mv": "|systematic| + 3 sigma, against the offset rows' |mean| + 3 sigma",
}


def _r(x: float, digits: int = 5) -> float:
    """A figure rounded to `digits` significant digits, so that the file reads the same on every run."""
    if not math.isfinite(x) or x == 0:
        return x
    return float(f"{x:.{digits}g}")


def design_point(result: Result, window: Window, generator: str) -> str:
    """The design point's text: its first line says what generated it; then the sizes, the sizing and, per corner,
    each prediction the engine relied on, with its equation."""
    targets, choices = result.targets, result.choices
    d, cand = result.design, result.candidate
    devices = {}
    for name in ("MB0", "MB1", "MB2", "MB3", "M1", "M2", "M3", "M4"):
        f = d.fets[name]
        devices[name] = {"kind": f.kind, "w_um": f.w_um, "l_um": f.l_um, "nf": f.nf}
    devices["CC"] = {"kind": "mim", "w_um": d.cc_w_um, "l_um": d.cc_l_um}
    devices["RZ"] = {"kind": "res", "l_um": d.rz_l_um}
    if d.rs1_l_um is not None:
        devices["RS1"] = {"kind": "res", "l_um": d.rs1_l_um, "segments": d.rs1_segments}
        devices["RS2"] = {"kind": "res", "l_um": d.rs2_l_um, "segments": d.rs2_segments}
    cur = d.currents_ua
    w43, i43 = d.eq_2_76()
    dens = cand.density
    corners = {}
    for name, fig in result.figures.items():
        dc, e = result.dc[name], result.edges[name]
        corners[name] = {
            "bw_mhz": {p: _r(fig["bw_hz"][p] / 1e6) for p in AC_POINTS},
            "pm_deg": {p: _r(fig["pm_deg"][p]) for p in AC_POINTS},
            "f_u_mhz": {p: _r(fig["f_u_hz"][p] / 1e6) for p in AC_POINTS},
            "gain_eq": {p: _r(fig["gain_eq"][p], 6) for p in AC_POINTS},
            "idd_ua": _r(max(fig["idd_ua"].values())),
            "vos_sigma_mv": {p: _r(fig["vos"][p]["sigma_mv"], 4) for p in AC_POINTS},
            "vos_sys_mv": {p: _r(fig["vos"][p]["sys_mv"], 4) for p in AC_POINTS},
            "vos_bound_mv": {p: _r(fig["vos"][p]["bound_mv"], 4) for p in AC_POINTS},
            "gain_lo_out": _r(dc.gain_out("lo"), 6), "gain_hi_out": _r(dc.gain_out("hi"), 6),
            **{k: (_r(e[k], 4) if k in e else None) for k in ("window_lo_v", "window_hi_v", "sat_lo_v", "sat_hi_v")},
        }
        if "failed" in e:
            corners[name]["edges_failed"] = e["failed"]

    def worst(key, pick):
        vals = [(corners[n][key][p], f"{n} ({p})") for n in corners for p in AC_POINTS]
        v, where = pick(vals, key=lambda t: t[0])
        return {"value": v, "at": where}
    data = {
        "cell": d.cell,
        "ibias_ua": d.ibias_ua,
        "devices": devices,
        "sizing": {
            "currents_ua": {k: _r(v) for k, v in cur.items()},
            "densities": {
                "pfets": {"l_um": dens.l_pfet_um, "gm_id_per_v": dens.gm_id_pfet, "id_per_w_a_per_m": _r(dens.a_per_um_pfet * 1e6)},
                "pair": {"l_um": dens.l_pair_um, "gm_id_per_v": dens.gm_id_pair, "id_per_w_a_per_m": _r(dens.a_per_um_pair * 1e6)},
                "sinks": {"l_um": dens.l_sink_um, "gm_id_per_v": dens.gm_id_sink, "id_per_w_a_per_m": _r(dens.a_per_um_sink * 1e6)},
                "read_at": f"{choices.sizing_corner}, VDS {choices.density_vds_v:g} V, VSB 0 V",
            },
            "w4_over_w3": {"drawn": _r(w43), "eq_2_76": _r(i43)},
            **({"rs": {"drop_mv": _r(1e3 * dens.rs2_drop_v),
                       "eq_2_77_error": _r(eq_2_77_error(d, _rate_named(choices.sizing_corner)), 4),
                       "eq_2_77_bound": _r(eq_2_77_bound(d, _rate_named(choices.sizing_corner)), 4),
                       "read_at": choices.sizing_corner}} if d.rs1_l_um is not None else {}),
            "targets": {"bw_min_mhz": targets.bw_min_hz / 1e6, "pm_min_deg": targets.pm_min_deg,
                        "window_margin_v": targets.window_margin_v, "idd_max_ua": targets.idd_max_ua,
                        "offset_max_mv": targets.offset_max_mv},
            "mismatch_v_um": mismatch.kit_coefficients(),
            "wiring": {"file": choices.wiring_file or None,
                       "capacitance_ff": {f"{a}-{b}": _r(c * 1e15, 4) for (a, b), c in choices.wiring_f},
                       "drawn_um2_extracted": dict(choices.wiring_drawn),
                       "drawn_um2": drawn_nets_um2(result.design) if choices.wiring_f else {},
                       "capacitance_ff_at_this_point": {f"{a}-{b}": _r(c * 1e15, 4) for (a, b), c in
                                                        sorted((wiring_at(result.design, choices) or {}).items())}},
            "window": {"vin_lo_v": window.vin_lo_v, "vin_hi_v": window.vin_hi_v},
            "log": result.log,
        },
        "predictions": {
            "equations": EQUATIONS,
            "worst": {"bw_mhz": worst("bw_mhz", min), "pm_deg": worst("pm_deg", min),
                      "vos_bound_mv": worst("vos_bound_mv", max),
                      "idd_ua": max(({"value": corners[n]["idd_ua"], "at": n} for n in corners), key=lambda t: t["value"])},
            "corners": corners,
        },
        "proof": {
            "method": "ngspice on the candidate's schematic with the wiring allowance (scaled to the point) as "
                      "capacitors inside the proof's own copy of the netlist: the ac bench's -3 dB bandwidth and the "
                      "loop bench's phase margin at the window's three points, every corner the engine holds",
            "corners": {n: {k: {p: _r(v[k][p]) for p in AC_POINTS} for k in ("bw_mhz", "pm_deg")}
                        for n, v in result.proof.items()},
            "refused": result.proof_refused,
        },
    }
    if result.schematic:
        for name, fig in result.schematic.items():
            corners[name]["bw_mhz_schematic"] = {p: _r(fig["bw_hz"][p] / 1e6) for p in AC_POINTS}
            corners[name]["pm_deg_schematic"] = {p: _r(fig["pm_deg"][p]) for p in AC_POINTS}
    body = json.dumps(data, indent=2)
    first = json.dumps({"generated": generator})[:-1]   # '{"generated": "..."'
    return first + ",\n" + body[2:] + "\n"


def plot(result: Result, targets: Targets, path, v0: dict | None = None) -> None:
    """Predicted worst-corner bandwidth and phase margin against the predicted supply current over every candidate
    of stage 2, the chosen point and v0 marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c = result.candidates
    x = np.array([k.idd_ua for k in c])
    bw = np.array([k.bw_hz / 1e6 for k in c])
    pm = np.array([k.pm_deg for k in c])
    ok = np.array([not k.misses(targets) for k in c])
    with_rs = np.array([k.density.rs2_drop_v > 0 for k in c], dtype=bool)
    fig, axes = plt.subplots(2, 1, figsize=(7, 7), sharex=True)
    for ax, y, name, target in ((axes[0], bw, "worst-corner bandwidth (MHz)", targets.bw_min_hz / 1e6),
                                (axes[1], pm, "worst-corner phase margin (deg)", targets.pm_min_deg)):
        y = np.clip(y, -90, 400)
        for rs, marker, note in ((False, "o", "without RS"), (True, "^", "with RS1, RS2")):
            sel = with_rs == rs
            if not sel.any():
                continue
            ax.scatter(x[~ok & sel], y[~ok & sel], s=4 if not rs else 10, c="0.7", marker=marker,
                       label=f"candidates missing a target, {note}")
            ax.scatter(x[ok & sel], y[ok & sel], s=8 if not rs else 16, c="tab:blue" if not rs else "tab:purple",
                       marker=marker, label=f"candidates meeting every target, {note}")
        ax.axhline(target, color="tab:red", lw=1, ls="--", label="the project's target")
        ax.set_ylabel(name)
        ax.grid(True, alpha=0.3)
    chosen = result.candidate
    axes[0].scatter([chosen.idd_ua], [chosen.bw_hz / 1e6], marker="*", s=200, c="tab:green", label="chosen")
    axes[1].scatter([chosen.idd_ua], [chosen.pm_deg], marker="*", s=200, c="tab:green", label="chosen")
    if v0:
        axes[0].scatter([v0["idd_ua"]], [v0["bw_mhz"]], marker="D", s=60, c="tab:orange", label="v0")
        axes[1].scatter([v0["idd_ua"]], [v0["pm_deg"]], marker="D", s=60, c="tab:orange", label="v0")
    axes[1].set_xlabel("predicted supply current, most over the corners (uA)")
    axes[0].legend(fontsize=7, loc="lower right")
    axes[0].set_title("wicket_follower design space (`wicket-sizer size`, predictions from the device tables)",
                      fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def predicted_worst(design: Design, corners: list[Corner], window: Window, cl_f: float,
                    workers: int = WORKERS, wiring_f=None) -> dict[str, float]:
    """Worst-corner bandwidth, phase margin and supply current of any design point, as the engine predicts them
    (with the wiring allowance given, whichever layout it was read from)."""
    points = {p: window.at(p) for p in AC_POINTS}
    dc = solve_all([design], corners, points, workers)[0]
    bad = [c for c, v in dc.items() if v.failed]
    if bad:
        raise SizingError(f"{bad[0]}: {dc[bad[0]].failed}")
    return worst_of(exact_figures(design, dc, corners, cl_f, wiring_f))


def worst_of(figs: dict[str, dict]) -> dict[str, float]:
    """The least bandwidth (MHz) and phase margin and the greatest supply current and offset bound over corners
    and points."""
    return {"bw_mhz": min(f["bw_hz"][p] for f in figs.values() for p in AC_POINTS) / 1e6,
            "pm_deg": min(f["pm_deg"][p] for f in figs.values() for p in AC_POINTS),
            "idd_ua": max(v for f in figs.values() for v in f["idd_ua"].values()),
            "vos_bound_mv": max(f["vos"][p]["bound_mv"] for f in figs.values() for p in AC_POINTS)}
