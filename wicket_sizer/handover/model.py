"""The follower's Verilog-A model (handover/wicket_follower.va): its parameters, from the project's characterisation
of the extracted cell, and the check that holds the compiled model to the extracted netlist.

`make model` (outside CI; a refit after a design change):
- `signoff extract signoff/follower.toml` writes build/extracted/wicket_follower.spice, the netlist to characterise;
- one characterisation deck a corner of the specification (templates/bench_model_char.sp.j2, 13 corners, one
  ngspice run each): the DC transfer with SNS at OUT over 0.4 to 3.4 V, the supply current and IBIAS's voltage at
  three reference currents, the main loop's return ratio at the window's middle (Tian's probe, as the loop bench),
  and the input capacitances of IN and SNS at 1 MHz;
- each corner's figures: A0 and pole 1 from the return ratio's low end; at each of the window's three points the
  LHP zero, the double pole and the RHP zero by least squares on that point's crossover, margin, closed-loop
  bandwidth and peaking (design review DR-78), then each as a quadratic in Vin through the three; the input offset
  from the DC transfer (a polynomial of degree 7 in Vin about the window's middle), the supply current over the
  reference's (a quadratic in Vin), the clamp's knees from the window's edges, vsg and rb from IBIAS's voltage;
- within each process corner, each figure as F_0 + F_t t + F_v v + F_tv t v (+ F_tt t^2 for tt, whose fifth corner
  lies at 27 C; DR-79) over its corners (t = (T - 27 C)/100 C, v = VDD - 3.3 V; gains in dB, frequencies as log10
  Hz), by least squares;
- handover/wicket_follower_params.spice: one .model card a process (wicket_follower_tt, _ss, _ff), committed.

`make model-check` (in `make test`): OpenVAF compiles the model into build/handover/wicket_follower.osdi; the dc,
ac, loop and offset benches of build/benches run at the six check points (check_points) once with the extracted
netlist and once with the model in the cell's place, both at ngspice's reltol 1e-6 (DR-77), and each figure is held
to the tolerance in TOLERANCES; build/reports/model_check.md. A figure out of tolerance that
tests/cases/model_check_misses.txt does not list fails the check; a missing .osdi or parameter file, a garbled one,
or a point whose process has no parameters fails with its reason.
"""

from __future__ import annotations

import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import corners as cn
from .. import ngspice
from ..design import ROOT, DesignError, load_design
from ..netlist import load_spec, template_env

CELL = "wicket_follower"
VA = ROOT / "handover" / f"{CELL}.va"
PARAMS = ROOT / "handover" / f"{CELL}_params.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
OSDI = ROOT / "build" / "handover" / f"{CELL}.osdi"
RUNS = ROOT / "build" / "handover" / "runs"
REPORT = ROOT / "build" / "reports" / "model_check.md"
MISSES = ROOT / "tests" / "cases" / "model_check_misses.txt"
BENCHES = ROOT / "build" / "benches"
MODULE = "wicket_follower_va"
PROCESSES = ("tt", "ss", "ff")
MOVING = ("lz1", "lp2", "lz2")   # the figures that move with the input: F_m + F_x x + F_xx x^2
FIGURES = ("a0db", "lp1", *(f + o for f in MOVING for o in ("", "x", "xx")),
           *(f"vos{k}" for k in range(8)), "vlo", "vhi", "cin", "csns", "vsg", "rb", "kdd", "kddx", "kddxx")
TERMS = ("0", "t", "v", "tv", "tt")
HCLAMP_V = 0.01            # the clamp's knee width (the model's hclamp)
VFIT_V = 0.55              # the offset's polynomial is fitted over the window's middle +- this (the model's vfit)
IBIAS_STEPS_A = (20e-6, 30e-6, 40e-6)
GAIN_BARS = (0.98, 1.01)   # the gain rows' bars, where the window's edges are read


class ModelError(Exception):
    """A characterisation, a parameter file or a check that can't be used."""


# --- the check's points and tolerances ----------------------------------------------------------------------------

def check_points() -> list[cn.Corner]:
    """tt_27_3v3, ss_125_3v0 and ff_m40_5v5; ss_m40_3v0 (where the window's low edge binds) and ss_m40_5v5 (the
    least phase margin), all corners of the specification; and tt at 85 C and 4.2 V, a point between corners that
    no fit saw (design review R3-4)."""
    corners = cn.load_corners()
    tt = corners["tt_27_3v3"]
    return [corners[n] for n in ("tt_27_3v3", "ss_125_3v0", "ff_m40_5v5", "ss_m40_3v0", "ss_m40_5v5")] + [
        cn.Corner("tt_85_4v2", "tt", 4.2, 85.0, tt.res, tt.cap, tt.params)]


# figure: (bench, kind, tolerance, unit, what). kind "abs" holds |model - extracted| <= tolerance, "rel" holds it
# within tolerance times |extracted|. Each is tight enough that the parameters it rests on, off by 2 times, move it
# past: the offset's polynomial doubled moves the gain's distance from 1 (some 8e-4 and more) and the offsets (some
# 0.11 mV and more) by their own size; kdd doubled nearly doubles the supply current; a pole or zero doubled moves
# the crossover, margin or bandwidth by tens of per cent or degrees. The input capacitances and IBIAS's voltage are
# not held: the benches drive IN from an ideal source, SNS from OUT and IBIAS by an ideal current.
TOLERANCES = {
    "gain_min": ("dc", "abs", 5e-4, "V/V", "least incremental gain over the window (21 points)"),
    "gain_max": ("dc", "abs", 5e-4, "V/V", "greatest incremental gain over the window"),
    "idd_ua": ("dc", "rel", 0.02, "uA", "supply current at IBIAS 30 uA"),
    "vos_lo_mv": ("offset", "abs", 0.1, "mV", "Vout - Vin at the window's low end (no mismatch)"),
    "vos_mv": ("offset", "abs", 0.1, "mV", "Vout - Vin at the window's middle (no mismatch)"),
    "vos_hi_mv": ("offset", "abs", 0.1, "mV", "Vout - Vin at the window's high end (no mismatch)"),
    "bw_mhz": ("ac", "rel", 0.10, "MHz", "-3 dB bandwidth of Vout/Vin, window's low end, middle, high end"),
    "peaking_db": ("ac", "abs", 1.0, "dB", "peak of Vout/Vin over its 1 kHz value, window's middle"),
    "fu_mhz": ("loop", "rel", 0.10, "MHz", "the return ratio's crossover, window's low end, middle, high end"),
    "pm_deg": ("loop", "abs", 3.0, "deg", "phase margin, window's low end, middle, high end"),
}


# --- reading the parameter file -----------------------------------------------------------------------------------

_CARD = re.compile(r"^\.model\s+(\S+)\s+(\S+)\s*\(?\s*(.*)$", re.I)
_PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_params(path: Path = PARAMS) -> dict[str, dict[str, float]]:
    """The parameter file's .model cards: {process: {parameter: value}}; a missing file, a card of another module,
    a value that is not a number, an unknown parameter or a card without every parameter raises ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file (`make model` writes it)")
    cards: dict[str, dict[str, float]] = {}
    current = None
    wanted = {f"{f}_{t}" for f in FIGURES for t in TERMS} | {"vmid", "vfit", "hclamp", "rout"}
    for n, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        m = _CARD.match(line)
        if m:
            name, module, rest = m.groups()
            if module != MODULE:
                raise ModelError(f"{path}, line {n}: model {name} is of {module!r}, not {MODULE}")
            if not name.startswith(f"{CELL}_"):
                raise ModelError(f"{path}, line {n}: model {name} is not named {CELL}_PROCESS")
            current = cards.setdefault(name[len(CELL) + 1:], {})
            line = rest
        elif line.startswith("+") and current is not None:
            line = line[1:]
        else:
            raise ModelError(f"{path}, line {n}: can't read {raw.strip()!r}")
        line = line.replace("(", " ").replace(")", " ")
        rest = _PAIR.sub("", line).strip()
        if rest:
            raise ModelError(f"{path}, line {n}: can't read {rest!r}")
        for key, value in _PAIR.findall(line):
            if key not in wanted:
                raise ModelError(f"{path}, line {n}: unknown parameter {key}")
            try:
                number = float(value)
            except ValueError:
                raise ModelError(f"{path}, line {n}: {key} = {value!r} is not a number") from None
            if not math.isfinite(number):
                raise ModelError(f"{path}, line {n}: {key} = {value!r} is not finite")
            current[key] = number
    if not cards:
        raise ModelError(f"{path}: no .model card")
    for process, values in cards.items():
        missing = sorted(wanted - set(values))
        if missing:
            raise ModelError(f"{path}: model {CELL}_{process} lacks {', '.join(missing[:4])}"
                             + (" and more" if len(missing) > 4 else ""))
    return cards


def evaluate(params: dict[str, float], figure: str, temp_c: float, vdd_v: float) -> float:
    """A figure of a process's card at a temperature and supply, as the model computes it."""
    t, v = (temp_c - 27.0) / 100.0, vdd_v - 3.3
    return (params[f"{figure}_0"] + params[f"{figure}_t"] * t + params[f"{figure}_v"] * v
            + params[f"{figure}_tv"] * t * v + params[f"{figure}_tt"] * t * t)


# --- characterisation ---------------------------------------------------------------------------------------------

def _deck_context() -> dict:
    design = load_design()
    spec = load_spec()
    window = spec["_window"]
    return {"cell": CELL, "ibias_a": f"{design.ibias_ua * 1e-6:g}", "vin_mid": f"{window.at('mid'):g}",
            "points": [f"{window.at(w):g}" for w in ("lo", "mid", "hi")],
            "ibias_steps": [f"{i:g}" for i in IBIAS_STEPS_A], "spec_file": "designs/follower.toml",
            "design_file": "designs/wicket_follower.design.json"}


def char_deck(corner: cn.Corner, netlist: Path) -> str:
    body = template_env().get_template("bench_model_char.sp.j2").render(**_deck_context())
    title, _, rest = body.partition("\n")
    return f"{title}\n{cn.header(corner)}{TOLERANCE_LINE}.include {netlist}\n{rest}"


def _run_char(args) -> tuple[str, dict]:
    corner, netlist = args
    folder = RUNS / "char" / corner.name
    log = ngspice.run(char_deck(corner, netlist), folder, ("dc.txt", "loop_0.txt", "loop_1.txt", "loop_2.txt"))
    return corner.name, {"log": log, "folder": str(folder)}


printed = ngspice.printed


def _one(found: dict, name: str, where: str) -> float:
    values = found.get(name, [])
    if len(values) != 1:
        raise ModelError(f"{where}: {name} printed {len(values)} times, not once")
    return values[0]


GRID_HZ = 10.0 ** np.linspace(1.0, 10.0, 451)   # the benches' 50 points a decade, 10 Hz to 10 GHz


def return_ratio(a0db: float, lp1: float, lz1: float, lp2: float, lz2: float, f: np.ndarray = GRID_HZ) -> np.ndarray:
    """The model's T = A0 (1 + s/wz1)(1 - s/wz2) / ((1 + s/wp1)(1 + s/wp2)^2) at the frequencies f."""
    s = 1j * f
    return (10 ** (a0db / 20) * (1 + s / 10 ** lz1) * (1 - s / 10 ** lz2)
            / ((1 + s / 10 ** lp1) * (1 + s / 10 ** lp2) ** 2))


def loop_figures(t: np.ndarray, f: np.ndarray = GRID_HZ) -> tuple[float, float, float, float]:
    """As the benches read them: the crossover of |T| (MHz) and the margin there (deg), and the closed loop's
    T/(1 + T) -3 dB frequency from its first point's value (MHz) and its peak over that value (dB); linear in
    log frequency between points."""
    mag = np.abs(t)
    k = np.nonzero(mag < 1)[0]
    if k.size == 0 or k[0] == 0:
        raise ModelError("|T| has no fall through 1")
    k = k[0]
    lf = np.log(f[k - 1:k + 1])
    fu = math.exp(np.interp(0.0, -np.log(mag[k - 1:k + 1]), lf))
    phase = np.unwrap(np.angle(t))
    pm = 180.0 + math.degrees(np.interp(math.log(fu), lf, phase[k - 1:k + 1]))
    h = 20 * np.log10(np.abs(t / (1 + t)))
    j = np.nonzero(h < h[0] - 3)[0]
    if j.size == 0:
        raise ModelError("the closed loop never falls 3 dB")
    j = j[0]
    bw = math.exp(np.interp(-(h[0] - 3), -h[j - 1:j + 1], np.log(f[j - 1:j + 1])))
    return fu / 1e6, pm, bw / 1e6, float(h.max() - h[0])


def fit_point(a0db: float, lp1: float, target: tuple[float, float, float, float],
              start: list[float] | None = None) -> tuple[list[float], tuple[float, float, float, float]]:
    """lz1, lp2 and lz2 by least squares on one window point's crossover, margin, bandwidth and peaking (weights:
    10 % in a frequency, 1 deg, 0.3 dB); from `start` if given, else from a grid of starts about the crossover."""
    from scipy.optimize import least_squares
    fu, pm, bw, pk = target

    def resid(x):
        try:
            m = loop_figures(return_ratio(a0db, lp1, *x))
        except ModelError:
            return [1e3] * 4
        return [10 * math.log(m[0] / fu), m[1] - pm, 10 * math.log(m[2] / bw), (m[3] - pk) / 0.3]

    lf = math.log10(fu * 1e6)
    starts = [start] if start else [[lf + a, lf + b, lf + c] for a in (-1.5, -1.0, -0.5) for b in (0.0, 0.4)
                                    for c in (0.5, 1.5)]
    best = None
    for x0 in starts:
        r = least_squares(resid, x0, bounds=(3.0, 12.0))
        if best is None or r.cost < best.cost:
            best = r
    x = [float(v) for v in best.x]
    return x, loop_figures(return_ratio(a0db, lp1, *x))


def low_end(freqs: np.ndarray, t: np.ndarray) -> dict[str, float]:
    """A0 (dB) from T's first point and pole 1 (log10 Hz) where |T| falls 3 dB below it."""
    mag = np.abs(t)
    a0 = mag[0]
    below = np.nonzero(mag < a0 / math.sqrt(2))[0]
    if below.size == 0 or a0 <= 1:
        raise ModelError("the return ratio has no -3 dB point or no gain above 1")
    k = below[0]
    p1 = float(np.exp(np.interp(-math.log(a0 / math.sqrt(2)), -np.log(mag[[k - 1, k]]), np.log(freqs[[k - 1, k]]))))
    return {"a0db": 20 * math.log10(a0), "lp1": math.log10(p1)}


def fit_dc(vin: np.ndarray, vout: np.ndarray, a0db: float, vmid: float, idd: np.ndarray | None = None,
           ibias_a: float = 30e-6) -> dict[str, float]:
    """The input offset's polynomial of degree 7 about vmid over vmid +- VFIT_V (vos_in = Vout (1 + 1/A0) - Vin, so
    that the model's closed loop gives Vout back), and the clamp's knees from the edges of the range where the
    incremental gain stays within the gain rows' bars around vmid: a knee lies HCLAMP_V ln(A0/49 - 1) inside its
    edge, where the clamp's slope leaves A0 times it at 49, the closed loop's gain at 0.98."""
    from ..measure import MeasureError, gain_edges
    a0 = 10 ** (a0db / 20)
    try:
        edge_lo, edge_hi = gain_edges(vin, vout, GAIN_BARS[0], GAIN_BARS[1], vmid)
    except MeasureError as err:
        raise ModelError(f"the window's edges: {err}") from None
    sel = np.abs(vin - vmid) <= VFIT_V + 1e-9
    if edge_lo > vmid - VFIT_V + 1e-9 or edge_hi < vmid + VFIT_V - 1e-9:
        raise ModelError(f"the gain leaves its bars within {VFIT_V:g} V of the window's middle")
    x = vin[sel] - vmid
    vos = vout[sel] * (1 + 1 / a0) - vin[sel]
    coef = np.polyfit(x, vos, 7)[::-1]
    knee = HCLAMP_V * math.log(max(a0 / 49.0 - 1.0, 1.0))
    supply = {}
    if idd is not None:   # the supply current over the reference's, less 1, quadratic in x over the window
        k2, k1, k0 = np.polyfit(x, idd[sel] / ibias_a - 1.0, 2)
        supply = {"kdd": float(k0), "kddx": float(k1), "kddxx": float(k2)}
    return {**{f"vos{k}": float(c) for k, c in enumerate(coef)}, **supply, "vlo": edge_lo + knee,
            "vhi": edge_hi - knee, "edge_lo": edge_lo, "edge_hi": edge_hi}


def corner_figures(name: str, folder: Path, log: str, vmid: float, half: float) -> dict[str, float]:
    """One corner's figures from its characterisation run (window points at vmid - half, vmid, vmid + half)."""
    found = printed(log)
    where = f"{folder}/ngspice.log"
    dc = ngspice.read_columns(folder / "dc.txt", ["v-sweep", "v(out)", "idd_sweep"])
    loop = ngspice.read_columns(folder / "loop_1.txt", ["frequency", "t_re", "t_im"])
    figs = low_end(np.array(loop["frequency"]), np.array(loop["t_re"]) + 1j * np.array(loop["t_im"]))
    moving = {}
    order = (1, 0, 2)   # the middle first: its solution starts the two ends' fits
    start = None
    for k in order:
        target = tuple(_one(found, f"{q}_{k}", where) for q in ("fu", "pm", "bw", "pk"))
        x, got = fit_point(figs["a0db"], figs["lp1"], target, start)
        start = start or x
        moving[k] = dict(zip(MOVING, x))
        figs[f"fit_{k}"] = got
        figs[f"target_{k}"] = target
    for f in MOVING:
        lo, mid, hi = moving[0][f], moving[1][f], moving[2][f]
        figs[f] = mid
        figs[f + "x"] = (hi - lo) / (2 * half)
        figs[f + "xx"] = (hi - 2 * mid + lo) / (2 * half * half)
    figs.update(fit_dc(np.array(dc["v-sweep"]), np.array(dc["v(out)"]), figs["a0db"], vmid,
                       np.array(dc["idd_sweep"]), float(_deck_context()["ibias_a"])))
    ib = np.array(IBIAS_STEPS_A)
    vbias = np.array([_one(found, f"vbias_{k}", where) for k in range(len(ib))])
    idd = np.array([_one(found, f"idd_{k}", where) for k in range(len(ib))])
    vdd = _one(found, "vdd_v", where)
    rb, vsg = np.polyfit(ib, vdd - vbias, 1)
    figs.update({"vsg": float(vsg), "rb": float(rb), "cin": _one(found, "cin_f", where),
                 "csns": _one(found, "csns_f", where), "idd_steps": [float(i) for i in idd]})
    return figs


def characterise(netlist: Path = EXTRACTED) -> dict[str, dict[str, float]]:
    """Each corner of the specification's figures from one characterisation run of the netlist."""
    if not Path(netlist).is_file():
        raise ModelError(f"{netlist}: no extracted netlist (`signoff extract signoff/follower.toml` writes it)")
    corners = list(cn.load_corners().values())
    ctx = _deck_context()
    vmid = float(ctx["vin_mid"])
    half = float(ctx["points"][2]) - vmid
    with ProcessPoolExecutor(max_workers=ngspice.WORKERS) as pool:
        done = dict(pool.map(_run_char, [(c, Path(netlist).resolve()) for c in corners]))
    return {c.name: corner_figures(c.name, Path(done[c.name]["folder"]), done[c.name]["log"], vmid, half)
            for c in corners}


def fit_process(figures: dict[str, dict[str, float]], process: str) -> tuple[dict[str, float], dict[str, float]]:
    """The card of a process: each figure's coefficients by least squares over the process's corners (F_tt only
    where a corner lies at 27 C besides the four extremes, as tt's tt_27_3v3; else 0), and each figure's largest
    residual there (in its own unit: dB, decades, V, F, ohm)."""
    corners = cn.load_corners()
    names = [n for n in figures if corners[n].process == process]
    if len(names) < 4:
        raise ModelError(f"process {process}: {len(names)} corners characterised, at least 4 needed")
    tv = [((corners[n].temp_c - 27) / 100, corners[n].vdd_v - 3.3) for n in names]
    curved = len(names) >= 5 and any(abs(t) < 1e-9 for t, _ in tv)
    rows = np.array([[1.0, t, v, t * v] + ([t * t] if curved else []) for t, v in tv])
    card, worst = {}, {}
    for f in FIGURES:
        y = np.array([figures[n][f] for n in names])
        coef, *_ = np.linalg.lstsq(rows, y, rcond=None)
        coef = list(coef) + ([] if curved else [0.0])
        for term, c in zip(TERMS, coef):
            card[f"{f}_{term}"] = float(c)
        worst[f] = float(np.max(np.abs(rows @ np.array(coef[:rows.shape[1]]) - y)))
    return card, worst


def params_text(cards: dict[str, dict[str, float]], vmid: float, residuals: dict[str, dict[str, float]]) -> str:
    lines = [
        f"* Parameters of {MODULE} (handover/{CELL}.va), one .model card a process corner: generated by `make model`",
        "* (wicket_sizer/handover/model.py) from the characterisation of the extracted cell at the specification's",
        "* corners; do not edit. Each figure F is F_0 + F_t t + F_v v + F_tv t v + F_tt t^2, t = (T - 27 C)/100 C,",
        "* v = VDD - 3.3 V, fitted by least squares over the process's corners (F_tt = 0 but for tt, which has a corner",
        "* at 27 C). Largest residual of a fit at its corners:",
    ]
    for process, worst in residuals.items():
        lines.append(f"*   {process}: " + ", ".join(f"{f} {worst[f]:.3g}" for f in FIGURES))
    for process, card in cards.items():
        lines.append(f".model {CELL}_{process} {MODULE} (")
        lines.append(f"+ vmid={vmid:g} vfit={VFIT_V:g} hclamp={HCLAMP_V:g} rout=10")
        for f in FIGURES:
            lines.append("+ " + " ".join(f"{f}_{t}={card[f'{f}_{t}']:.8g}" for t in TERMS))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def make_params(netlist: Path = EXTRACTED, out: Path = PARAMS) -> Path:
    figures = characterise(netlist)
    cards, residuals = {}, {}
    for process in PROCESSES:
        cards[process], residuals[process] = fit_process(figures, process)
    vmid = float(_deck_context()["vin_mid"])
    Path(out).write_text(params_text(cards, vmid, residuals))
    return Path(out)


# --- the check ------------------------------------------------------------------------------------------------------

def compile_model(va: Path = VA, osdi: Path = OSDI) -> Path:
    """OpenVAF compiles the model; a missing openvaf or a failed compile raises."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH: the model can't be compiled")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {va}: {(done.stdout + done.stderr).strip()[-400:]}")
    return osdi


def model_cell(process: str, params: Path, osdi: Path) -> str:
    """The model in the cell's place: a subcircuit of the cell's name and pins around one OSDI instance."""
    return (f".control\npre_osdi {Path(osdi).resolve()}\n.endc\n.include {Path(params).resolve()}\n"
            f".subckt {CELL} IN SNS OUT IBIAS VDD VSS\nN1 IN SNS OUT IBIAS VDD VSS {CELL}_{process}\n.ends {CELL}\n")


# The check's and the characterisation's ngspice tolerances: at the default reltol the dc bench's central differences
# read the extracted cell's gain up to 1e-3 off (1.00278 against 1.00178 at ff_m40_5v5; design review DR-77).
TOLERANCE_LINE = ".options reltol=1e-6 vntol=1e-9\n"


def bench_deck(bench: str, corner: cn.Corner, cell_lines: str) -> str:
    """A bench of build/benches with the corner's header, the check's tolerances and the given cell in front."""
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise ModelError(f"{path}: no bench (`make netlist` writes it)")
    title, _, body = path.read_text().partition("\n")
    return f"{title}\n{cn.header(corner)}{TOLERANCE_LINE}{cell_lines}{body}"


BENCH_OUTPUTS = {"dc": (), "offset": (), "ac": ("bode_mid.txt",), "loop": ("loop_mid.txt",)}


def _run_bench(args) -> tuple[tuple[str, str, str], dict[str, list[float]], float]:
    kind, corner, bench, cell_lines, runs = args
    folder = Path(runs) / "check" / kind / corner.name / bench
    start = time.monotonic()
    log = ngspice.run(bench_deck(bench, corner, cell_lines), folder, BENCH_OUTPUTS[bench])
    seconds = time.monotonic() - start
    found = printed(log)
    if bench == "ac":
        wave = ngspice.read_columns(folder / "bode_mid.txt", ["frequency", "bode_db"])
        found["peaking_db"] = [max(wave["bode_db"]) - wave["bode_db"][0]]
    return (kind, corner.name, bench), found, seconds


@dataclass
class Line:
    point: str
    figure: str
    index: int
    extracted: float
    model: float
    tolerance: str
    ok: bool


def judge(figure: str, extracted: float, model: float) -> tuple[bool, str]:
    _, kind, tol, unit, _ = TOLERANCES[figure]
    if kind == "abs":
        return abs(model - extracted) <= tol, f"{tol:g} {unit}"
    return abs(model - extracted) <= tol * abs(extracted), f"{tol * 100:g} %"


def compare(results: dict, points: list[cn.Corner]) -> list[Line]:
    """Each figure of each bench at each point, the model's against the extracted netlist's; a figure that one
    side printed and the other did not, or printed a different number of times, raises ModelError."""
    lines = []
    for c in points:
        for figure, (bench, *_rest) in TOLERANCES.items():
            ext = results[("extracted", c.name, bench)].get(figure, [])
            mod = results[("model", c.name, bench)].get(figure, [])
            if not ext or len(ext) != len(mod):
                raise ModelError(f"{c.name}, {bench}: {figure} printed {len(ext)} times on the extracted netlist and "
                                 f"{len(mod)} times on the model")
            for k, (e, m) in enumerate(zip(ext, mod)):
                ok, tol = judge(figure, e, m)
                lines.append(Line(c.name, figure, k, e, m, tol, ok))
    return lines


def check(params: Path = PARAMS, netlist: Path = EXTRACTED, osdi: Path = OSDI, compile_first: bool = True,
          points: list[cn.Corner] | None = None, runs: Path = RUNS, keep: dict | None = None,
          extracted: dict | None = None) -> tuple[list[Line], dict[str, float]]:
    """Run the benches with both at every point; returns the comparison and the run times (extracted, model, s).
    keep, where given, receives every bench's printed figures by (side, point, bench); extracted, where given, holds
    the extracted side's figures of an earlier check at the same points (its keep), which are compared again in place
    of running that side a second time (a check of another parameter file against the same extraction)."""
    points = points or check_points()
    cards = read_params(params)
    missing = sorted({c.process for c in points} - set(cards))
    if missing:
        raise ModelError(f"{params}: no parameters for process {', '.join(missing)}")
    if compile_first:
        compile_model(VA, osdi)
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi}: no compiled model (OpenVAF writes it)")
    if not Path(netlist).is_file():
        raise ModelError(f"{netlist}: no extracted netlist (`signoff extract signoff/follower.toml` writes it)")
    tasks, results = [], {}
    for c in points:
        cells = {"extracted": f".include {Path(netlist).resolve()}\n", "model": model_cell(c.process, params, osdi)}
        for kind, lines in cells.items():
            for bench in BENCH_OUTPUTS:
                if kind == "extracted" and extracted is not None:
                    if ("extracted", c.name, bench) not in extracted:
                        raise ModelError(f"the earlier check holds no {bench} bench at {c.name} on the extracted "
                                         "netlist")
                    results[("extracted", c.name, bench)] = extracted[("extracted", c.name, bench)]
                    continue
                tasks.append((kind, c, bench, lines, runs))
    seconds = {"extracted": 0.0, "model": 0.0}
    with ProcessPoolExecutor(max_workers=ngspice.WORKERS) as pool:
        for key, found, s in pool.map(_run_bench, tasks):
            results[key] = found
            seconds[key[0]] += s
    if keep is not None:
        keep.update(results)
    return compare(results, points), seconds


def key(line: Line) -> str:
    """A comparison line's name in the misses list: POINT FIGURE, with [K] for the window's three points."""
    return f"{line.point} {line.figure}" + (f" [{line.index}]" if line.figure in ("bw_mhz", "fu_mhz", "pm_deg") else "")


def read_misses(path: Path = MISSES) -> dict[str, str]:
    """The listed misses: one a line, 'POINT FIGURE[ [K]]: reason'; '#' starts a comment. A line without its
    reason, or of a figure the check does not have, raises ModelError; a missing file lists none."""
    path = Path(path)
    if not path.is_file():
        return {}
    out = {}
    for n, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        name, sep, reason = line.partition(":")
        words = name.split()
        if not sep or not reason.strip() or len(words) not in (2, 3) or words[1] not in TOLERANCES:
            raise ModelError(f"{path}, line {n}: not 'POINT FIGURE[ [K]]: reason': {raw.strip()!r}")
        out[" ".join(words)] = reason.strip()
    return out


def report(lines: list[Line], seconds: dict[str, float], points: list[cn.Corner],
           listed: dict[str, str] | None = None) -> str:
    out = [
        f"# {MODULE} against the extracted {CELL} (generated by `make model-check`, wicket_sizer/handover/model.py; "
        "do not edit)",
        "",
        "The dc, ac, loop and offset benches of build/benches, once with the extracted netlist and once with the "
        "compiled model in the cell's place, at: " + ", ".join(
            f"{c.name} ({c.process}, {c.vdd_v:g} V, {c.temp_c:g} C)" for c in points) + ". tt_85_4v2 is no corner "
        "of the specification: no fit saw it.",
        "",
        "| figure | bench | tolerance | what |",
        "|---|---|---|---|",
    ]
    for figure, (bench, kind, tol, unit, what) in TOLERANCES.items():
        out.append(f"| {figure} | {bench} | {tol * 100:g} % | {what} |" if kind == "rel"
                   else f"| {figure} | {bench} | {tol:g} {unit} | {what} |")
    out += ["", "| point | figure | extracted | model | model - extracted | tolerance | status |",
            "|---|---|---|---|---|---|---|"]
    for ln in lines:
        name = ln.figure + (f" [{ln.index}]" if ln.figure in ("bw_mhz", "fu_mhz", "pm_deg") else "")
        status = "within" if ln.ok else ("listed miss" if key(ln) in (listed or {}) else "MISS")
        out.append(f"| {ln.point} | {name} | {ln.extracted:.5g} | {ln.model:.5g} | {ln.model - ln.extracted:+.3g} | "
                   f"{ln.tolerance} | {status} |")
    misses = [ln for ln in lines if not ln.ok]
    out += ["", f"Out of tolerance ({len(misses)} of {len(lines)}): "
            + ("; ".join(key(ln) + (f" (listed: {listed[key(ln)]})" if key(ln) in (listed or {}) else " (not listed)")
                         for ln in misses) or "none") + ".",
            "", f"Run time of the benches (ngspice, summed over the runs): extracted netlist {seconds['extracted']:.1f} s, "
            f"model {seconds['model']:.1f} s.", ""]
    return "\n".join(out)
