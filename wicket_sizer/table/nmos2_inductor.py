"""The all-NMOS-II active inductor's prediction check, the second cell of `make gyrator`: every case of
tests/cases/gyrator_nmos2.toml sized by wicket_sizer.sizing.nmos2_inductor at its corner, simulated in ngspice (the
port's impedance under an ac current, and the operating point's device figures), reduced to the equivalent circuit
of Fig. 2-27(b) of "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology"
(wicket_sizer.measure.inductor_fit, R_p of either sign) and held against the prediction.

Judged (the specification's third requirement, for this cell on its own): gm (gm2 and gm3 both), L_eq and f_R each
within 15 % on at least 80 % of the runs, with at least ten runs, and Q_R within 25 % by the same count (since the
model holds the mirrors' impact-ionization current, design review DR-89). R_p, C_p and r_s are compared and printed,
not judged. A run the sizing refuses is a miss of every figure; so is a run whose simulated port impedance has
Re Z of zero or less at its peak (recorded as unstable: the cell oscillates) or does not fit the equivalent
circuit (recorded with the fit's reason). The report, build/reports/gyrator_nmos2.md, holds one row a run, the
misses under it, Fig. 2-49's redraw beside Table 2-4, and the acceptance figures.
"""

from __future__ import annotations

import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import measure, ngspice
from ..corners import header
from ..design import ROOT
from ..sizing import nmos2_inductor as sz
from .gyrator import (CheckError, device_ref, error, read_prints, run_benches, size_each,  # shared with the CG-CS cell
                      within)

REPORT = ROOT / "build" / "reports" / "gyrator_nmos2.md"
RUNS = ROOT / "build" / "gyrator"
TABLE_2_4 = ROOT / "tests" / "fixtures" / "table_2_4.txt"
REDRAW = "fig_2_49"          # the case that redraws Fig. 2-49's example
GM_TOL = LEQ_TOL = FR_TOL = 0.15
QR_TOL = 0.25
SHARE = 0.80
MIN_RUNS = 10
FIGURES = ("gm2_s", "gm3_s", "l_eq_h", "f_r_hz", "q_r", "rs_ohm", "rp_ohm", "cp_f")
UNITS = {"gm2_s": ("gm2", "uS", 1e6), "gm3_s": ("gm3", "uS", 1e6), "l_eq_h": ("L_eq", "uH", 1e6),
         "f_r_hz": ("f_R", "MHz", 1e-6), "q_r": ("Q_R", "", 1.0), "rs_ohm": ("r_s", "ohm", 1.0),
         "rp_ohm": ("R_p", "kohm", 1e-3), "cp_f": ("C_p", "fF", 1e15)}
JUDGED = {"gm": (("gm2_s", "gm3_s"), GM_TOL), "l_eq": (("l_eq_h",), LEQ_TOL), "f_r": (("f_r_hz",), FR_TOL),
          "q_r": (("q_r",), QR_TOL)}




def bench(s: sz.Sized, netlist: Path, corner) -> str:
    from ..netlist import template_env
    f = sz.sweep_hz(s.predicted["f_r_hz"])
    return template_env().get_template("bench_zin_nmos2.sp.j2").render(
        cell=sz.CELL, case=s.case.name, corner=corner.name, header=header(corner).rstrip(), netlist=netlist,
        vdd=f"{corner.vdd_v:g}", ibias=f"{s.design.ibias_ua * 1e-6:.6g}", vcm=f"{s.case.vcm_v:.6g}",
        devices=[(n, device_ref(n, "nfet")) for n in ("M2", "M3")],
        per_decade=sz.PER_DECADE, f_start=f"{f[0]:.6g}", f_stop=f"{f[-1]:.6g}")


@dataclass
class Result:
    case: sz.Case
    sized: sz.Sized | None
    refusal: str = ""
    simulated: dict[str, float] = field(default_factory=dict)
    sim_note: str = ""            # "unstable: ..." or "no fit: ..." where the simulated figures are missing


def peak_state(f_hz: np.ndarray, z_ohm: np.ndarray) -> tuple[float, complex]:
    """(frequency, Z) at the sweep's largest |Z|: the resonance's peak."""
    k = int(np.argmax(np.abs(z_ohm)))
    return float(f_hz[k]), complex(z_ohm[k])


def simulated_figures(f_hz: np.ndarray, z_ohm: np.ndarray) -> tuple[dict[str, float], str]:
    """The fitted figures of a sweep, or ({}, the reason): Re Z of zero or less at the |Z| peak is unstable (the
    port's pole pair in the right half-plane); a sweep that does not fit Fig. 2-27(b) names the fit's reason."""
    f_pk, z_pk = peak_state(f_hz, z_ohm)
    if not z_pk.real > 0:
        return {}, (f"unstable: Re Z = {z_pk.real / 1e3:.4g} kohm at the peak ({f_pk / 1e6:.4g} MHz, |Z| "
                    f"{abs(z_pk) / 1e3:.4g} kohm)")
    try:
        fit = measure.inductor_fit(f_hz, z_ohm, negative_rp=True)
    except measure.MeasureError as err:
        return {}, f"no fit: {err}"
    return {"l_eq_h": fit["l_h"], **{k: v for k, v in fit.items() if k != "l_h"}}, ""


def verdicts(r: Result) -> dict[str, bool]:
    """Each judged figure of one run: gm (gm2 and gm3 both), L_eq, f_R and Q_R; all False for a refused, unstable
    or unfitted run."""
    if r.sized is None or r.sim_note or not r.simulated:
        return {key: False for key in JUDGED}
    p, s = r.sized.predicted, r.simulated
    return {key: all(within(p[f], s[f], tol) for f in figs) for key, (figs, tol) in JUDGED.items()}


def acceptance(results: list[Result]) -> dict[str, tuple[int, int, bool]]:
    """(runs within, runs judged, met) for gm, L_eq, f_R and Q_R: met where at least SHARE of at least MIN_RUNS
    runs are within."""
    all_v = [verdicts(r) for r in results]
    out = {}
    for key in JUDGED:
        n_ok = sum(1 for v in all_v if v[key])
        n = len(all_v)
        out[key] = (n_ok, n, n >= MIN_RUNS and n_ok >= SHARE * n - 1e-9)
    return out


def size_all(cases: list[sz.Case]) -> list[Result]:
    return size_each(cases, sz.size, Result)


def simulate_all(results: list[Result], workers: int = ngspice.WORKERS, keep: bool = False) -> None:
    top, todo, got = run_benches(results, sz.CELL, sz.render_cell, bench, "check_nmos2.", workers)
    for r, run in zip(todo, got):
        names = [device_ref("M2", "nfet"), device_ref("M3", "nfet")]
        try:
            prints = read_prints(run["log"], names)
            f, z = measure.read_impedance(run["zin"])
        except (CheckError, measure.MeasureError) as err:
            raise CheckError(f"{r.case.label}: {err}") from None
        figs, note = simulated_figures(f, z)
        r.simulated = {"gm2_s": prints[names[0]], "gm3_s": prints[names[1]], **figs}
        r.sim_note = note
    if not keep:
        shutil.rmtree(top)


def _fmt(v: float, scale: float) -> str:
    return f"{v * scale:.4g}" if math.isfinite(v) else "-"


def _get(d: dict, k: str) -> float:
    return d.get(k, math.nan)


def table_2_4(path: Path = TABLE_2_4) -> dict[str, tuple[float, float, str]]:
    """Table 2-4's right half as cut from the dissertation's text (tests/fixtures/cut_table_2_4.sh): parameter ->
    (simulated, calculated, unit). A missing fixture or row raises CheckError."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CheckError(f"{path}: no Table 2-4 fixture") from None
    out = {}
    for line in lines:
        cells = line.split("\t")
        if len(cells) >= 8 and cells[4] in ("f_R", "Q_R", "L_{eq}", "r_s", "R_p"):
            try:
                out[cells[4]] = (float(cells[6]), float(cells[7]), cells[5])
            except ValueError:
                raise CheckError(f"{path}: unparsed Table 2-4 row: {line.strip()}") from None
    missing = [k for k in ("f_R", "Q_R", "L_{eq}", "r_s", "R_p") if k not in out]
    if missing:
        raise CheckError(f"{path}: Table 2-4 has no row {', '.join(missing)}")
    return out


TABLE_2_4_ROWS = (("f_R", "f_r_hz", {"MHz": 1e-6}), ("Q_R", "q_r", {"": 1.0}), ("L_{eq}", "l_eq_h", {"mH": 1e3}),
                  ("r_s", "rs_ohm", {"kOhm": 1e-3}), ("R_p", "rp_ohm", {"MOhm": 1e-6}))


def redraw_block(results: list[Result]) -> list[str]:
    """Fig. 2-49's redraw beside Table 2-4: the dissertation's simulated and calculated columns, and this cell's
    printed equations, model and ngspice at each corner the case runs."""
    runs = [r for r in results if r.case.name == REDRAW]
    if not runs:
        return [f"No case {REDRAW}: Fig. 2-49's redraw is not in the case file."]
    t24 = table_2_4()
    lines = [f"Fig. 2-49's example redrawn on these devices (case {REDRAW}) beside Table 2-4 (its columns cut from "
             "the dissertation's text):", ""]
    head = "| parameter | unit | Table 2-4 sims | Table 2-4 calc'ed |"
    for r in runs:
        head += f" {r.case.corner} Eqs. 2.104-2.110 | {r.case.corner} model | {r.case.corner} ngspice |"
    lines += [head, "|---|---|---|---|" + "---|---|---|" * len(runs)]
    for name, key, unit in TABLE_2_4_ROWS:
        (u, scale), = unit.items()
        sim24, calc24, u24 = t24[name]
        if u24 != u:
            raise CheckError(f"Table 2-4's {name} is in {u24!r}, not {u!r}")
        row = f"| {name} | {u} | {sim24:g} | {calc24:g} |"
        for r in runs:
            if r.sized is None:
                row += " refused | refused | - |"
                continue
            row += (f" {_fmt(r.sized.printed[key], scale)} | {_fmt(r.sized.predicted[key], scale)} | "
                    f"{_fmt(_get(r.simulated, key), scale) if not r.sim_note else r.sim_note.split(':')[0]} |")
        lines.append(row)
    for r in runs:
        if r.sized is not None:
            d = r.sized
            lines += ["", f"- {r.case.label}: gm2 {d.predicted['gm2_s'] * 1e6:.4g} uS, gm3 "
                      f"{d.predicted['gm3_s'] * 1e6:.4g} uS, g_m3' {d.point.own.gm3_eff_s * 1e6:.4g} uS (Eq. 2.94), "
                      f"C_1 {d.printed['cp_f'] * 1e12:.4g} pF, C_3 "
                      f"{(d.point.own.c3_f + d.c3_mim_f) * 1e12:.4g} pF, R_S2 "
                      f"{(d.point.rs_ohm[1] if d.point.rs_ohm else 0) / 1e3:.4g} kohm; b/a "
                      f"{d.rule['b_per_a']:.3g}" + (f"; ngspice: {r.sim_note}" if r.sim_note else "")]
        else:
            lines += ["", f"- {r.case.label}: refused: {r.refusal}"]
    return lines


def report(results: list[Result], title: str) -> tuple[str, dict]:
    acc = acceptance(results)
    lines = [f"# {title}", "",
             "Calculated (the sizing's prediction: gm from the operating point; f_R and Q_R from the whole cell's "
             "pole pair; L_eq, r_s, R_p and C_p from the model's port impedance, fitted as the simulated one) against "
             "simulated (ngspice: the operating point's gm; the port impedance fitted to Fig. 2-27(b)). Beside: "
             "f_R and Q_R by Eqs. 2.107 and 2.109 as printed, Eq. 2.37's phase term over the loss term (b/a), the "
             "model's V2/V1 lag at f_R beside the loop lag Eq. 2.39 allows, and the local loop's pole pair f_p1 "
             "(Eq. 2.92) over f_R.", "",
             "| case | corner | RS2 | " + " | ".join(
                 f"{UNITS[k][0]}{f' ({UNITS[k][1]})' if UNITS[k][1] else ''} calc / sim" for k in FIGURES)
             + " | f_R printed (MHz) | Q_R printed | b/a | V2/V1 lag / Eq. 2.39 (deg) | f_p1/f_R |",
             "|---|---|---|" + "---|" * len(FIGURES) + "---|---|---|---|---|"]
    misses = []
    for r in results:
        rs2 = "yes" if r.case.rs2_drop_v > 0 else "no"
        if r.sized is None:
            lines.append(f"| {r.case.name} | {r.case.corner} | {rs2} | refused |" + " |" * (len(FIGURES) + 4))
            misses.append(f"- {r.case.label}: refused by the sizing, a miss of every figure: {r.refusal}")
            continue
        p, s = r.sized.predicted, r.simulated
        lines.append(f"| {r.case.name} | {r.case.corner} | {rs2} | " + " | ".join(
            f"{_fmt(p[k], UNITS[k][2])} / {_fmt(_get(s, k), UNITS[k][2])}" for k in FIGURES)
            + f" | {r.sized.printed['f_r_hz'] / 1e6:.4g} | {r.sized.printed['q_r']:.3g} | "
              f"{r.sized.rule['b_per_a']:.3g} | {r.sized.rule['v2_lag_deg']:.3g} / "
              f"{r.sized.rule['eq_2_39_lag_max_deg']:.3g} | {r.sized.local_loop[0] / p['f_r_hz']:.3g} |")
        if r.sim_note:
            misses.append(f"- {r.case.label}: {r.sim_note}; a miss of every figure")
            continue
        for key, (figs, tol) in JUDGED.items():
            for fig in figs:
                if within(p[fig], s[fig], tol):
                    continue
                name, unit, scale = UNITS[fig]
                misses.append(f"- {r.case.label}: {name} calculated {_fmt(p[fig], scale)} {unit}, simulated "
                              f"{_fmt(s[fig], scale)} {unit} ({100 * error(p[fig], s[fig]):+.1f} %, bound "
                              f"{100 * tol:g} %)")
    notes = [f"- {r.case.label}: {n}" for r in results if r.sized is not None for n in r.sized.notes]
    lines += ["", f"Misses ({len(misses)}):", "", *(misses or ["- no misses"]), "",
              f"Notes of the sizing ({len(notes)}):", "", *(notes or ["- none"]), "", *redraw_block(results), "",
              "Acceptance (this cell on its own):", "",
              "| figure | bound | runs within | runs judged | share | at least | met |", "|---|---|---|---|---|---|---|"]
    lines += acceptance_rows(acc)
    lines += ["", "Acceptance " + ("met." if all(met for _, _, met in acc.values()) else "not met: " + ", ".join(
        NAMES[k][0] for k, (_, _, met) in acc.items() if not met) + ".")]
    return "\n".join(lines) + "\n", acc


NAMES = {"gm": ("gm (gm2 and gm3)", GM_TOL), "l_eq": ("L_eq", LEQ_TOL), "f_r": ("f_R", FR_TOL), "q_r": ("Q_R", QR_TOL)}


def acceptance_rows(acc: dict) -> list[str]:
    rows = []
    for key, (n_ok, n, met) in acc.items():
        label, tol = NAMES[key]
        share = f"{100 * n_ok / n:.1f} %" if n else "none judged"
        rows.append(f"| {label} | {100 * tol:g} % | {n_ok} | {n} | {share} | {100 * SHARE:g} % of {MIN_RUNS} or more "
                    f"| {'yes' if met else 'no'} |")
    return rows
