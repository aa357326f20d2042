"""The lowpass's sizing engine (`wicket-sizer size --spec designs/lowpass.toml`), on the all-NMOS-II core's rules
(wicket_sizer.sizing.nmos2_core) and the lowpass's model (wicket_sizer.model.lowpass).

1. The input (`read_inputs`). designs/lowpass.toml is written directly: the load, the 1 V input window, the two
   cutoffs and the reference range (each checked against the locked limits, signoff/lowpass.limits.toml, at every
   corner), the design targets (each refused where it is looser than the specification's limit: a target is a
   limit with margin), and the engine's choices (the core's densities and lengths, I3/I1, k, the MIM sides of C1
   and C3, RS2's drop). An entry that nothing reads, a missing table, a garbled number or a target past its limit
   raises LowpassError naming it.
2. The candidates (`candidates`, `draw_point`): every combination of the choices, drawn by the core's draw rules
   (mirrors in whole fingers, even finger counts for the matched pairs, Eq. 2.76), with MBQ k times MB3's fingers
   and MQ of M3's fingers and length; each geometry put to the kit's models at every corner (`kit_check`).
3. The predictions (`predict`), at every corner and both cutoffs: the tuning law's IBIAS (the model's f_-3dB on
   the cutoff), Q_p as the tune bench's post fits it, H_0, the stopband at 10 f_c, the incremental gain over the
   window, the supply current, THD at f_c/10 from M2's Vgs-I curve (design review R4-1), the systematic offset.
4. The choice and the proof (`size`, `prove`): candidates ranked by their worst predicted miss of the targets and
   proven in that order by the tune bench on their schematic at the 13 corners; the design point
   (`design_point`) records the predictions, the targets they miss, the proof and the rows it misses.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..design import ROOT, Window
from .gyrator import MIM_MAX_SIDE_UM, MIM_MIN_SIDE_UM
from .nmos2_core import DrawRules

CELL = "wicket_lowpass"
PORTS = ("IN", "OUT", "IBIAS", "VDD", "VSS")
INPUT = ROOT / "designs" / "lowpass.toml"
LIMITS = ROOT / "signoff" / "lowpass.limits.toml"

# Every entry the input may hold, by table (None: a top-level entry); one not listed is refused by name.
ENTRIES = {
    None: {"cell", "ports", "load", "window", "cutoffs", "targets", "sizing"},
    "load": {"cl_f"},
    "window": {"vin_lo_v", "vin_hi_v", "points"},
    "cutoffs": {"fc_lo_hz", "fc_hi_hz", "ibias_min_ua", "ibias_max_ua"},
    "targets": {"tuned_ibias_min_ua", "tuned_ibias_max_ua", "q_p_min", "q_p_max", "stop_max_db", "gain_min",
                "gain_max", "thd_max_db", "idd_max_ua", "offset_max_mv"},
    "sizing": {"ibias_ref_ua", "finger_w_um", "sizing_corner", "density_vds_v", "l_pfet_um", "l_pair_um",
               "l_sink_um", "gm_id_pfet", "gm_id_pair", "gm_id_sink", "i3_per_i1", "q_fingers", "c1_side_um",
               "c3_side_um", "rs2_drop_mv"},
}
# Each target against its row of the limits: (target, row, bound of the row it may not pass, sense). "min": the
# target may not be below the row's min; "max": not above its max.
TARGET_ROWS = (("q_p_min", "q_p", "min", "min"), ("q_p_max", "q_p", "max", "max"),
               ("stop_max_db", "stopband", "max", "max"), ("gain_min", "gain_min", "min", "min"),
               ("gain_max", "gain_max", "max", "max"), ("thd_max_db", "thd", "max", "max"),
               ("idd_max_ua", "supply_current", "max", "max"))


class LowpassError(ValueError):
    """An input the engine can't use; the message names the file, the entry and why."""


@dataclass(frozen=True)
class Targets:
    tuned_ibias_min_ua: float
    tuned_ibias_max_ua: float
    q_p_min: float
    q_p_max: float
    stop_max_db: float
    gain_min: float
    gain_max: float
    thd_max_db: float
    idd_max_ua: float
    offset_max_mv: float


@dataclass(frozen=True, kw_only=True)
class Choices(DrawRules):
    """The lowpass's choices: the core's draw rules at the reference current, and the lowpass's own."""
    i3_per_i1: tuple[int, ...]
    q_fingers: tuple[float, ...]
    c1_side_um: tuple[float, ...]
    c3_side_um: tuple[float, ...]


@dataclass(frozen=True)
class Inputs:
    cl_f: float
    window: Window
    fc_hz: tuple[float, float]              # fc_lo, fc_hi
    ibias_range_ua: tuple[float, float]     # the locked reference range
    targets: Targets
    choices: Choices


def _number(value, where: str, positive: bool = True, signed: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LowpassError(f"{where} must be a number, not {value!r}")
    if positive and not signed and value <= 0:
        raise LowpassError(f"{where} must be greater than 0, not {value!r}")
    return float(value)


def _list(table: dict, key: str, where: str, whole: bool = False) -> tuple:
    value = table.get(key)
    if not isinstance(value, list) or not value:
        raise LowpassError(f"{where}.{key} must be a non-empty list of numbers, not {value!r}")
    out = tuple(_number(v, f"{where}.{key}[{k}]") for k, v in enumerate(value))
    if whole and any(v != int(v) for v in out):
        raise LowpassError(f"{where}.{key} must hold whole numbers, not {list(value)!r}")
    return tuple(int(v) for v in out) if whole else out


def _table(data: dict, name: str, where: str) -> dict:
    table = data.get(name)
    if not isinstance(table, dict):
        raise LowpassError(f"{where}: missing table [{name}]")
    return table


def _limits(path: Path) -> tuple[dict, dict]:
    """(each row's bounds by name, each corner parameter's single value) of the locked limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LowpassError(f"{path}: the locked limits are not found") from None
    except tomllib.TOMLDecodeError as err:
        raise LowpassError(f"{path}: not readable as TOML ({err})") from None
    rows = {r["name"]: r for r in data.get("spec", []) if isinstance(r, dict) and "name" in r}
    params: dict[str, set] = {}
    for c in data.get("corner", []):
        for k, v in (c.get("params") or {}).items():
            params.setdefault(k, set()).add(v)
    single = {}
    for k, values in params.items():
        if len(values) != 1:
            raise LowpassError(f"{path}: the corners' {k} differ ({sorted(values)}); the engine reads one value")
        single[k] = values.pop()
    return rows, single


def read_inputs(path: Path | str = INPUT, limits: Path | str = LIMITS) -> Inputs:
    """designs/lowpass.toml, read and checked against the locked limits (the module's docstring)."""
    path = Path(path)
    where = str(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LowpassError(f"{path}: the lowpass's input is not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise LowpassError(f"{path}: not readable as TOML ({err})") from None
    unknown = sorted(set(data) - ENTRIES[None])
    for table, keys in ENTRIES.items():
        if table is not None and isinstance(data.get(table), dict):
            unknown += [f"{table}.{k}" for k in sorted(set(data[table]) - keys)]
    if unknown:
        raise LowpassError(f"{path}: no part of the project reads {', '.join(unknown)}")
    if data.get("cell") != CELL:
        raise LowpassError(f"{path}: cell must be {CELL!r}, the cell this input sizes, not {data.get('cell')!r}")
    if data.get("ports") != list(PORTS):
        raise LowpassError(f"{path}: ports must be {list(PORTS)}, the drawn cell's pins in order, not "
                           f"{data.get('ports')!r}")
    rows, params = _limits(Path(limits))
    cl_f = _number(_table(data, "load", where).get("cl_f"), f"{where}: load.cl_f")
    w = _table(data, "window", where)
    lo = _number(w.get("vin_lo_v"), f"{where}: window.vin_lo_v")
    hi = _number(w.get("vin_hi_v"), f"{where}: window.vin_hi_v")
    if abs(hi - lo - params.get("vin_span", 1.0)) > 1e-9:
        raise LowpassError(f"{path}: the window is vin_lo_v to vin_lo_v + {params.get('vin_span', 1.0)} V (the "
                           f"locked vin_span), not {lo} to {hi}")
    points = w.get("points")
    if isinstance(points, bool) or not isinstance(points, int) or points < 3:
        raise LowpassError(f"{path}: window.points must be a whole number of 3 or more, not {points!r}")
    cut = _table(data, "cutoffs", where)
    locked = {"fc_lo_hz": ("fc_lo", 1.0), "fc_hi_hz": ("fc_hi", 1.0), "ibias_min_ua": ("ibias_min", 1e-6),
              "ibias_max_ua": ("ibias_max", 1e-6)}
    got = {}
    for key, (param, unit) in locked.items():
        got[key] = _number(cut.get(key), f"{where}: cutoffs.{key}")
        if param not in params or abs(got[key] * unit - params[param]) > 1e-9 * abs(params[param]):
            raise LowpassError(f"{path}: cutoffs.{key} = {got[key]:g} is not the locked limits' {param} "
                               f"({params.get(param)!r})")
    t = _table(data, "targets", where)
    targets = Targets(**{k: _number(t.get(k), f"{where}: targets.{k}", signed=k.endswith("_db"))
                         for k in ENTRIES["targets"]})
    for key, row, bound, sense in TARGET_ROWS:
        limit = rows.get(row, {}).get(bound)
        if not isinstance(limit, (int, float)):
            raise LowpassError(f"{limits}: row {row!r} has no {bound}, which targets.{key} is held to")
        value = getattr(targets, key)
        if (sense == "min" and value < limit) or (sense == "max" and value > limit):
            raise LowpassError(f"{path}: targets.{key} = {value:g} is looser than the row {row}'s {bound} {limit:g}")
    offset = rows.get("offset", {})
    if not isinstance(offset.get("max"), (int, float)) or targets.offset_max_mv > offset["max"]:
        raise LowpassError(f"{path}: targets.offset_max_mv = {targets.offset_max_mv:g} is looser than the row "
                           f"offset's max {offset.get('max')!r}")
    if not (got["ibias_min_ua"] <= targets.tuned_ibias_min_ua < targets.tuned_ibias_max_ua <= got["ibias_max_ua"]):
        raise LowpassError(f"{path}: targets.tuned_ibias_min_ua and tuned_ibias_max_ua must lie inside the reference "
                           f"range {got['ibias_min_ua']:g} to {got['ibias_max_ua']:g} uA, the first below the second")
    if not targets.q_p_min < targets.q_p_max or not targets.gain_min < targets.gain_max:
        raise LowpassError(f"{path}: targets.q_p_min and gain_min must be below q_p_max and gain_max")
    s = _table(data, "sizing", where)
    corner = s.get("sizing_corner")
    if not isinstance(corner, str) or not corner:
        raise LowpassError(f"{path}: sizing.sizing_corner must name a corner, not {corner!r}")
    sides = {}
    for key in ("c1_side_um", "c3_side_um"):
        sides[key] = _list(s, key, f"{where}: sizing")
        bad = [v for v in sides[key] if not MIM_MIN_SIDE_UM <= v <= MIM_MAX_SIDE_UM]
        if bad:
            raise LowpassError(f"{path}: sizing.{key} {bad} outside the MIM sides the cell draws, "
                               f"{MIM_MIN_SIDE_UM:g} to {MIM_MAX_SIDE_UM:g} um")
    choices = Choices(
        ibias_ua=_number(s.get("ibias_ref_ua"), f"{where}: sizing.ibias_ref_ua"),
        finger_w_um=_number(s.get("finger_w_um"), f"{where}: sizing.finger_w_um"),
        sizing_corner=corner,
        l_pfet_um=_list(s, "l_pfet_um", f"{where}: sizing"), l_pair_um=_list(s, "l_pair_um", f"{where}: sizing"),
        l_sink_um=_list(s, "l_sink_um", f"{where}: sizing"), gm_id_pfet=_list(s, "gm_id_pfet", f"{where}: sizing"),
        gm_id_pair=_list(s, "gm_id_pair", f"{where}: sizing"), gm_id_sink=_list(s, "gm_id_sink", f"{where}: sizing"),
        density_vds_v=_number(s.get("density_vds_v"), f"{where}: sizing.density_vds_v"),
        rs2_drop_v=tuple(_number(v, f"{where}: sizing.rs2_drop_mv[{k}]", positive=False) * 1e-3
                         for k, v in enumerate(s.get("rs2_drop_mv") if isinstance(s.get("rs2_drop_mv"), list)
                                               and s.get("rs2_drop_mv") else [None])),
        i3_per_i1=_list(s, "i3_per_i1", f"{where}: sizing", whole=True),
        q_fingers=_list(s, "q_fingers", f"{where}: sizing"),
        c1_side_um=sides["c1_side_um"], c3_side_um=sides["c3_side_um"])
    if any(d != 0 for d in choices.rs2_drop_v):
        raise LowpassError(f"{path}: sizing.rs2_drop_mv must be [0.0]: the lowpass's schematic draws no RS1 and RS2 "
                           "yet (wicket_sizer/templates/wicket_lowpass.spice.j2)")
    return Inputs(cl_f, Window(lo, hi, points), (got["fc_lo_hz"], got["fc_hi_hz"]),
                  (got["ibias_min_ua"], got["ibias_max_ua"]), targets, choices)


# ---------------------------------------------------------------------------------------------------------------
# The engine: candidates drawn by the core's rules, predictions at every corner and cutoff by the lowpass's model
# (wicket_sizer.model.lowpass), and the proof by ngspice with the tune bench on the schematic.

@dataclass(frozen=True)
class Candidate:
    density: object          # nmos2_core.Density
    i3_per_i1: int
    k: float                 # MBQ's fingers over MB3's (I_Q = k I3); MQ's fingers are each k times M3's
    c1_side_um: float
    c3_side_um: float

    @property
    def label(self) -> str:
        return (f"{self.density.label}, I3 = {self.i3_per_i1} I1, k = {self.k:g}, C1 {self.c1_side_um:g} um, "
                f"C3 {self.c3_side_um:g} um")


def candidates(inputs: Inputs, tables: dict) -> list[Candidate]:
    """Every combination of the choices, with the densities at the sizing corner."""
    from .nmos2_core import densities
    ch = inputs.choices
    return [Candidate(d, n, k, s1, s3) for d in densities(ch, tables) for n in ch.i3_per_i1 for k in ch.q_fingers
            for s1 in ch.c1_side_um for s3 in ch.c3_side_um]


def draw_point(cand: Candidate, ch: Choices, source: Path | None = None):
    """The design point of a candidate: the core by its draw rules with I1 = I2 = the reference current and
    I3 = i3_per_i1 I1 (wicket_sizer.sizing.nmos2_core.draw, Eq. 2.76), MBQ of k times MB3's fingers (a whole count,
    or SizingError), MQ of M3's fingers and length, each finger k times as wide, so that I_Q = k I3 at M3's density;
    C1 and C3 square MIMs."""
    from dataclasses import replace
    from ..design import Fet, LowpassDesign
    from .nmos2_core import SizingError, draw
    i1 = ch.ibias_ua
    core = draw(cand.density, ch, i1, cand.i3_per_i1 * i1, 0.0, 0.0, cell=CELL)
    m3, mb3 = core.fets["M3"], core.fets["MB3"]
    nq = cand.k * mb3.nf
    if abs(nq - round(nq)) > 1e-9:
        raise SizingError(f"k = {cand.k:g} of MB3's {mb3.nf} fingers is no whole finger count: MBQ can't be drawn "
                          "of the mirror's fingers")
    nq = int(round(nq))
    fets = dict(core.fets)
    fets["MBQ"] = Fet("MBQ", "pfet", round(mb3.finger_w_um * nq, 2), mb3.l_um, nq)
    fets["MQ"] = Fet("MQ", "nfet", round(m3.finger_w_um * cand.k, 2) * m3.nf, m3.l_um, m3.nf)
    from ..design import LOWPASS_POINT
    design = replace(core, fets=fets, cc_w_um=0.0, cc_l_um=0.0, rz_l_um=0.0, source=source or LOWPASS_POINT)
    return LowpassDesign(design, cand.c1_side_um, cand.c1_side_um, cand.c3_side_um, cand.c3_side_um)


def mim_f(c, side_um: float) -> float:
    """A square MIM's capacitance at corner c, from the kit's rates (wicket_sizer.kit_values)."""
    from .. import kit_values
    from .nmos2_core import _rate
    return kit_values.capacitance_f(_rate(c), side_um, side_um)


def _thd_db(m2, op, vin_v: float, verr_v: float, h_f: np.ndarray, vpk_v: float) -> float:
    """THD of Vout at f_c/10 predicted from M2's Vgs-I curve in the tables (design review R4-1): M2's Vgs carries the
    error Vin - Vout = |1 - H(j f)| of the input (verr_v, its peak), about its operating point (VDS and VSB held);
    the harmonics of its drain current, each referred to the input by the fundamental's transconductance, pass to
    Vout as a signal at the input does (|H(j n f)|, h_f[n - 1]), against the fundamental vpk_v |H(j f)|."""
    v2, v3 = op.nodes_v["v2"], op.nodes_v["v3"]
    theta = 2 * math.pi * np.arange(THD_POINTS) / THD_POINTS
    i = np.array([m2.current_a(vin_v - v2 + verr_v * math.cos(t), v3 - v2, v2) for t in theta])
    spectrum = np.abs(np.fft.rfft(i)) * 2 / THD_POINTS
    gm = spectrum[1] / verr_v
    harm = [spectrum[n] / gm * abs(h_f[n - 1]) for n in range(2, THD_HARMONICS + 1)]
    return 20 * math.log10(math.sqrt(sum(h * h for h in harm)) / (vpk_v * abs(h_f[0])))


THD_POINTS = 64          # samples of M2's current over one period of the error voltage
THD_HARMONICS = 10       # harmonics 2 to 10, as the tran bench's post reads
VIN_PP_V = 1.0           # the thd row's 1 Vpp


def predict(point, inputs: Inputs, c, tables=None) -> dict[str, dict]:
    """The model's figures at corner c and each cutoff ("lo", "hi"): the tuning law's IBIAS, f_-3dB, H_0, the pole
    pair, the stopband, the supply current, the incremental gain over the window, THD at f_c/10 and the systematic
    offset at mid-window; a cutoff the model can't tune to holds its error instead."""
    from dataclasses import replace as _replace
    from .. import pole_fit
    from ..equations.follower import eq_2_100
    from ..grid import TableError
    from ..model import lowpass as model
    from ..model.nmos2_core import ModelError, load_tables
    tables = tables or load_tables(c)
    c1_f = mim_f(c, point.c1_w_um) + inputs.cl_f
    c3_f = mim_f(c, point.c3_w_um)
    mid = inputs.window.at("mid")
    out = {}
    for tag, fc in zip(("lo", "hi"), inputs.fc_hz):
        try:
            t = model.tune(point.design, c, fc, mid, c1_f, c3_f, *inputs.ibias_range_ua, tables=tables)
            h = model.transfer(t.op.devices, c1_f, c3_f, [10 * fc])[0]
            core = model.LowpassCore(_replace(point.design, ibias_ua=t.ibias_ua), c, tables)
            n = inputs.window.points
            vins = [inputs.window.vin_lo_v + (inputs.window.vin_hi_v - inputs.window.vin_lo_v) * j / (n - 1)
                    for j in range(n)]
            step = 0.005
            gains = []
            for v in vins:
                a, b = core.solve(v - step).nodes_v["OUT"], core.solve(v + step).nodes_v["OUT"]
                gains.append((b - a) / (2 * step))
            f_thd = fc / 10
            hs = model.transfer(t.op.devices, c1_f, c3_f, [f_thd * m for m in range(1, THD_HARMONICS + 1)])
            verr = abs(1 - hs[0]) * VIN_PP_V / 2
            thd = _thd_db(core.dev["M2"], t.op, mid, verr, hs, VIN_PP_V / 2)
            # q_p as the tune bench's post reads it: the pole pair fitted to the model's Vout/Vin from f_c/3 to
            # 3 f_c on the bench's own sweep (wicket_sizer.pole_fit), beside the model's pole pair (q_p_pair).
            f_sweep = 10 ** (3 + np.arange(7 * 40 + 1) / 40)
            fit = pole_fit.fit_pole_pair(f_sweep, model.transfer(t.op.devices, c1_f, c3_f, f_sweep))
            # Eq. 2.99 as printed (Section 2.8.3, Eq. 2.100's f_p, Q_p and H_0) of the tuned point's elements, with
            # the loss at v3 in g_3 (wicket_sizer.model.lowpass.elements).
            f_eq, q_eq, h0_eq = eq_2_100(**model.elements(t.op.devices, c1_f, c3_f))
            out[tag] = {"ibias_ua": t.ibias_ua, "f_3db_mhz": t.f_3db_hz / 1e6, "h0": t.h0, "f_p_mhz": t.f_p_hz / 1e6,
                        "q_p": fit["q_p"], "q_p_pair": t.q_p, "f_p_eq_mhz": f_eq / 1e6, "q_p_eq": q_eq, "h0_eq": h0_eq, "stop_db": 20 * math.log10(abs(h) / t.h0), "idd_ua": t.op.idd_a * 1e6,
                        "gain_min": min(gains), "gain_max": max(gains), "thd_db": thd,
                        "vos_sys_mv": (t.op.nodes_v["OUT"] - mid) * 1e3}
        except (ModelError, TableError, ValueError, pole_fit.PoleFitError) as err:
            out[tag] = {"error": str(err)}
    return out


# Each predicted figure against its target: (figure, target, sense).
PREDICTED_TARGETS = (("ibias_ua", "tuned_ibias_min_ua", "min"), ("ibias_ua", "tuned_ibias_max_ua", "max"),
                     ("q_p", "q_p_min", "min"), ("q_p", "q_p_max", "max"), ("stop_db", "stop_max_db", "max"),
                     ("gain_min", "gain_min", "min"), ("gain_max", "gain_max", "max"),
                     ("thd_db", "thd_max_db", "max"), ("idd_ua", "idd_max_ua", "max"))


def misses(figures: dict[str, dict], targets: Targets) -> list[tuple[str, str, float]]:
    """Each target a candidate's predictions miss: (target, where (corner and cutoff), by how much, in the target's
    unit), the worst place of each target only; a cutoff the model could not tune counts as a miss of its own."""
    worst: dict[str, tuple[str, float]] = {}
    for corner_name, by in figures.items():
        for tag, f in by.items():
            where = f"{corner_name} ({tag})"
            if "error" in f:
                worst.setdefault("tuning", (where, math.inf))
                continue
            for fig, target, sense in PREDICTED_TARGETS:
                bound = getattr(targets, target)
                by_how = (bound - f[fig]) if sense == "min" else (f[fig] - bound)
                if by_how > 0 and by_how > worst.get(target, ("", 0.0))[1]:
                    worst[target] = (where, by_how)
    return [(t, w, b) for t, (w, b) in sorted(worst.items())]


# The proof: the tune bench (wicket_sizer.netlist.render_tune) on the schematic of a candidate, at every corner, by
# ngspice, with q_p from its post (wicket_sizer.pole_fit). Figures by corner and cutoff; each against its row.
PROOF_ROWS = (("fc_err_pct", "cutoff", "max"), ("q_p", "q_p", "min"), ("q_p", "q_p", "max"),
              ("stop_db", "stopband", "max"))
PROOF_FOLDER = ROOT / "build" / "lowpass_proof"


def _prove_one(args) -> tuple[str, dict]:
    from .. import ngspice, pole_fit
    from ..corners import header
    from ..netlist import render_lowpass_cell, render_tune
    point, vin_mid_v, c, folder = args
    cell = render_lowpass_cell(point)
    bench = render_tune(point.design.cell, vin_mid_v)
    title, _, body = bench.partition("\n")
    deck = f"{title}\n{header(c)}{cell}{body}"
    text = ngspice.run(deck, folder, outputs=pole_fit.FILES)
    got = ngspice.printed(text)
    fits = pole_fit.figures(folder)
    out = {}
    for k, tag in enumerate(("lo", "hi")):
        out[tag] = {name: got[name][k] for name in ("fc_err_pct", "stop_db", "ibias_ua")}
        out[tag]["q_p"] = fits[k]["q_p"]
    return c.name, out


def prove(point, inputs: Inputs, corners: list, folder: Path = PROOF_FOLDER, workers: int | None = None
          ) -> dict[str, dict]:
    """The tune bench's figures at each corner on the candidate's schematic (one ngspice run a corner, WORKERS at
    once)."""
    from concurrent.futures import ThreadPoolExecutor
    from .nmos2_core import WORKERS
    jobs = [(point, inputs.window.at("mid"), c, Path(folder) / c.name) for c in corners]
    with ThreadPoolExecutor(workers or WORKERS) as pool:
        return dict(pool.map(_prove_one, jobs))


def proof_misses(proof: dict[str, dict], limits: Path | str = LIMITS) -> list[tuple[str, str, float]]:
    """Each row of the tune bench the proof misses, at its worst corner and cutoff: (row, where, by how much)."""
    rows, _ = _limits(Path(limits))
    worst: dict[str, tuple[str, float]] = {}
    for corner_name, by in proof.items():
        for tag, f in by.items():
            for fig, row, bound in PROOF_ROWS:
                limit = rows[row][bound]
                by_how = (limit - f[fig]) if bound == "min" else (f[fig] - limit)
                key = f"{row} ({bound})"
                if by_how > 0 and by_how > worst.get(key, ("", 0.0))[1]:
                    worst[key] = (f"{corner_name} ({tag})", by_how)
    return [(r, w, b) for r, (w, b) in sorted(worst.items())]


def _predict_task(args):
    point, inputs, c = args
    return c.name, predict(point, inputs, c)


@dataclass
class Result:
    candidate: Candidate
    point: object
    predictions: dict
    misses: list
    proof: dict
    proof_misses: list
    log: list


def _score(m: list[tuple[str, str, float]], targets: Targets) -> float:
    """The worst miss, each over its target's own scale (0.01 of Q_p or gain, 1 dB, 10 uA, 1 uA of the tuned
    range's bottom); 0 where every target is met, infinite where a cutoff can't be tuned."""
    scale = {"q_p_min": 0.01, "q_p_max": 0.01, "stop_max_db": 1.0, "gain_min": 0.01, "gain_max": 0.01,
             "thd_max_db": 1.0, "idd_max_ua": 10.0, "tuned_ibias_min_ua": 1.0, "tuned_ibias_max_ua": 10.0}
    return max((b / scale.get(t, 1.0) for t, _, b in m), default=0.0)


def size(inputs: Inputs, corners: list, proof: bool = True, workers: int | None = None) -> Result:
    """Every candidate of the choices that the draw rules and the kit's models take (kit_check) predicted at every
    corner and both cutoffs, ranked by its worst predicted miss of the targets (_score), and proven by ngspice in
    that order until one meets the tune bench's rows (where none does, the one whose proof misses least). A candidate
    that misses targets is still the design point (the specification's rows it misses stay open in signoff/pending);
    its misses are recorded, each with where and by how much."""
    from concurrent.futures import ProcessPoolExecutor
    from ..corners import load_corners
    from ..model.nmos2_core import load_tables
    from .nmos2_core import WORKERS, SizingError
    ch = inputs.choices
    sizing_corner = load_corners(LIMITS).get(ch.sizing_corner)
    if sizing_corner is None:
        raise LowpassError(f"sizing.sizing_corner {ch.sizing_corner!r} is no corner of {LIMITS}")
    log = []
    drawn = []
    for cand in candidates(inputs, load_tables(sizing_corner)):
        try:
            point = draw_point(cand, ch)
        except SizingError as err:
            log.append(f"refused by the draw rules: {cand.label}: {err}")
            continue
        refused = kit_check(point, corners, workers=workers)
        if refused:
            log.append(f"refused by the kit's models: {cand.label}: {refused[0]}"
                       + (f" (and {len(refused) - 1} more)" if len(refused) > 1 else ""))
            continue
        drawn.append((cand, point))
    if not drawn:
        raise LowpassError("no candidate of the choices can be drawn:\n" + "\n".join(log))
    jobs = [(point, inputs, c) for _, point in drawn for c in corners]
    with ProcessPoolExecutor(workers or WORKERS) as pool:
        got = list(pool.map(_predict_task, jobs))
    ranked = []
    for k, (cand, point) in enumerate(drawn):
        preds = dict(got[k * len(corners):(k + 1) * len(corners)])
        m = misses(preds, inputs.targets)
        ranked.append((_score(m, inputs.targets), k, cand, point, preds, m))
        log.append(f"candidate {k + 1}: {cand.label}: "
                   + ("meets every predicted target" if not m else
                      "misses " + "; ".join(f"{t} by {b:.4g} at {w}" for t, w, b in m)))
    ranked.sort(key=lambda r: (r[0], r[1]))
    # The proof, in the order of the predictions' ranking: the first candidate whose tune bench meets the cutoff,
    # q_p and stopband rows at every corner is chosen; where none does, the one whose worst proof miss (over the
    # row's own scale, as _score) is least.
    best = None
    for score, k, cand, point, preds, m in ranked:
        if not proof:
            best = (0.0, k, cand, point, preds, m, {}, [])
            break
        done = prove(point, inputs, corners, workers=workers)
        pm = proof_misses(done)
        worst = max((b / (0.01 if r.startswith("q_p") else 1.0) for r, _, b in pm), default=0.0)
        log.append(f"proof by ngspice of candidate {k + 1}: "
                   + ("meets the cutoff, q_p and stopband rows at every corner" if not pm else
                      "misses " + "; ".join(f"{r} by {b:.4g} at {w}" for r, w, b in pm)))
        if best is None or worst < best[0]:
            best = (worst, k, cand, point, preds, m, done, pm)
        if not pm:
            break
    _, k, cand, point, preds, m, done, pm = best
    log.append(f"chosen: candidate {k + 1}, {cand.label}")
    return Result(cand, point, preds, m, done, pm, log)


def design_point(result: Result, inputs: Inputs, generated: str) -> str:
    """The design point as JSON text: the devices, the choices it was drawn from, the predictions at every corner and
    cutoff, the targets the predictions miss, and the proof by ngspice with the rows it misses."""
    import json
    d = result.point.design
    devices = {n: {"kind": f.kind, "w_um": f.w_um, "l_um": f.l_um, "nf": f.nf} for n, f in d.fets.items()}
    devices["C1"] = {"kind": "mim", "w_um": result.point.c1_w_um, "l_um": result.point.c1_l_um}
    devices["C3"] = {"kind": "mim", "w_um": result.point.c3_w_um, "l_um": result.point.c3_l_um}
    r = lambda x: round(x, 5) if isinstance(x, float) else x   # noqa: E731
    data = {
        "generated": generated,
        "cell": d.cell,
        "ibias_ua": d.ibias_ua,
        "devices": devices,
        "sizing": {"candidate": result.candidate.label, "currents_ua_at_reference": {
                       "I1": d.current_ua("MB1"), "I2": d.current_ua("MB2"), "I3": d.current_ua("MB3"),
                       "IQ": d.current_ua("MBQ")},
                   "k": result.candidate.k, "log": result.log},
        "predictions": {c: {t: {k: r(v) for k, v in f.items()} for t, f in by.items()}
                        for c, by in result.predictions.items()},
        "misses": [{"target": t, "where": w, "by": r(b)} for t, w, b in result.misses],
        "proof": {c: {t: {k: r(v) for k, v in f.items()} for t, f in by.items()} for c, by in result.proof.items()},
        "proof_misses": [{"row": t, "where": w, "by": r(b)} for t, w, b in result.proof_misses],
    }
    return json.dumps(data, indent=1) + "\n"


# The kit's models refuse some drawn geometries at some corners (BSIM4's parameter check: a 5 V nfet of two
# fingers 2.75 to 3.5 um wide at L = 3 or 4 um gets a negative Pclm from its bin), and the refusal is fatal to any
# deck that holds the device. Each geometry a candidate draws is put alone into a deck at each corner's process
# and temperature before it is predicted; one the kit refuses refuses the candidate, naming the device and corner.
KIT_CHECK_FOLDER = ROOT / "build" / "lowpass_kit_check"


def _kit_one(args) -> str | None:
    from .. import ngspice
    from ..corners import header
    from ..design import KIT_MODEL
    f, c, folder = args
    deck = (f"* kit check of {f.name}: {KIT_MODEL[f.kind]} w={f.w_um:g} l={f.l_um:g} nf={f.nf} at {c.name}\n"
            f"{header(c)}X1 d g 0 0 {KIT_MODEL[f.kind]} w={f.w_um:.6g} l={f.l_um:.6g} nf={f.nf}\n"
            "Vd d 0 1\nVg g 0 1\n.control\nop\n.endc\n.end\n")
    if f.kind == "pfet":
        deck = deck.replace("Vd d 0 1\nVg g 0 1", "Vd d 0 -1\nVg g 0 -1")
    try:
        ngspice.run(deck, folder)
    except ngspice.NgspiceError as err:
        return f"{f.name} ({f.kind} w {f.w_um:g} um, l {f.l_um:g} um, {f.nf} finger(s)) at {c.name}: {err}"
    return None


def kit_check(point, corners: list, folder: Path = KIT_CHECK_FOLDER, workers: int | None = None) -> list[str]:
    """Each transistor of the point alone in a deck at each corner (one process and temperature each once); the
    refusals, empty where the kit takes every geometry."""
    from concurrent.futures import ThreadPoolExecutor
    from .nmos2_core import WORKERS
    seen, jobs = set(), []
    for c in corners:
        for f in point.design.fets.values():
            key = (f.kind, f.w_um, f.l_um, f.nf, c.process, c.temp_c)
            if key not in seen:
                seen.add(key)
                jobs.append((f, c, Path(folder) / f"{f.kind}_{f.w_um:g}_{f.l_um:g}_{f.nf}_{c.process}_{c.temp_c:g}"))
    with ThreadPoolExecutor(workers or WORKERS) as pool:
        return [r for r in pool.map(_kit_one, jobs) if r]
