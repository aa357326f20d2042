"""The CG-CS active inductor's part of the prediction check of both active inductors (`make gyrator`,
wicket_sizer.table.inductors): every case of
tests/cases/gyrator_cgcs.toml sized by wicket_sizer.sizing.gyrator at its corner, simulated in ngspice (the port's
impedance under an ac current, and the operating point's device figures), reduced to the equivalent circuit of
Fig. 2-11(c) of "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology"
(wicket_sizer.measure.inductor_fit), and held against the prediction. The all-NMOS-II cell's part is
wicket_sizer.table.nmos2_inductor, on tests/cases/gyrator_nmos2.toml.

Acceptance (the specification's third requirement), for each cell on its own and over both together (design
review R3-3): gm, L_eq and f_R each within 15 % on at least 80 % of the runs, with at least ten runs a cell (gm:
gm1 and gm2 of the CG-CS cell, gm2 and gm3 of the all-NMOS-II cell); and Q_R of the CG-CS cell within 25 % on at
least 80 % of its runs with unequal gm (gm1/gm2 at least 2.5 or at most 0.4, as predicted). A case the sizing
refuses counts as a miss of every figure. The reports, build/reports/gyrator_cgcs.md and gyrator_nmos2.md, hold
one row a run with the calculated and simulated figures, the misses under it and the acceptance figures. The code
both cells' checks share (the runner, the prints' reader, the acceptance) is here; the all-NMOS-II cell's module
reads it, and this one reads nothing of that cell's.
"""

from __future__ import annotations

import math
import re
import shutil
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit_values, measure, ngspice
from ..corners import header, load_corners
from ..design import KIT_MODEL, ROOT
from ..grid import TableError
from ..model.nmos2_core import load_tables
from ..sizing import gyrator as sz

REPORT = ROOT / "build" / "reports" / "gyrator_cgcs.md"
RUNS = ROOT / "build" / "gyrator"
GM_TOL = LEQ_TOL = FR_TOL = 0.15
QR_TOL = 0.25
SHARE = 0.80
MIN_RUNS = 10              # each cell's acceptance needs at least this many runs (design review R3-3)
UNEQUAL_HIGH, UNEQUAL_LOW = 2.5, 0.4
SWEEP_DECADES = 1.5        # the sweep runs from f_R / 10^1.5 to f_R x 10^1.5 of the prediction
PER_DECADE = 40
FIGURES = ("gm1_s", "gm2_s", "l_eq_h", "f_r_hz", "q_r", "rs_ohm", "rp_ohm", "cp_f")
_PRINT = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class CheckError(RuntimeError):
    """The check can't run: the message names the case and what failed."""


def device_ref(name: str, kind: str, quantity: str = "gm") -> str:
    return f"@m.xdut.x{name.lower()}.m{KIT_MODEL[kind]}[{quantity}]"


def bench(s: sz.Sized, netlist: Path, corner) -> str:
    from ..netlist import template_env
    f_r = s.predicted["f_r_hz"]
    return template_env().get_template("bench_zin.sp.j2").render(
        cell=sz.CELL, case=s.case.name, corner=corner.name, header=header(corner).rstrip(), netlist=netlist,
        vdd=f"{corner.vdd_v:g}", iref=f"{s.cell.iref_ua * 1e-6:.6g}", vb2=f"{s.cell.vb2_v:.6g}",
        devices=[(n, device_ref(n, s.cell.fets[n].kind)) for n in ("M1", "M2")],
        per_decade=PER_DECADE, f_start=f"{f_r / 10 ** SWEEP_DECADES:.6g}", f_stop=f"{f_r * 10 ** SWEEP_DECADES:.6g}")


def read_prints(text: str, names: list[str]) -> dict[str, float]:
    """The values of ngspice's `print` lines NAME = VALUE; a name printed no time, twice, or not as a number raises."""
    got: dict[str, float] = {}
    for line in text.splitlines():
        m = _PRINT.match(line)
        if m and m.group(1) in names:
            if m.group(1) in got:
                raise CheckError(f"{m.group(1)} printed twice")
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                raise CheckError(f"unparsed line: {line.strip()}") from None
    missing = [n for n in names if n not in got]
    if missing:
        raise CheckError(f"the bench printed no {', '.join(missing)}")
    return got


def _simulate(args) -> dict:
    deck, folder = args
    log = ngspice.run(deck, folder, outputs=("zin.txt",))
    return {"log": log, "zin": str(Path(folder) / "zin.txt")}


@dataclass
class Result:
    case: sz.Case
    sized: sz.Sized | None
    refusal: str = ""
    simulated: dict[str, float] = field(default_factory=dict)

    @property
    def ratio(self) -> float:
        return self.sized.predicted["gm1_s"] / self.sized.predicted["gm2_s"] if self.sized else math.nan

    @property
    def unequal(self) -> bool:
        """Unequal gm by the case's targets where it was refused (I1/I2 and the gm/IDs), by the prediction else."""
        r = self.ratio if self.sized else self.case.i1_per_i2 * self.case.gm_id1 / self.case.gm_id2
        return r >= UNEQUAL_HIGH or r <= UNEQUAL_LOW


def error(calc: float, sim: float) -> float:
    """(calculated - simulated) / |simulated|; infinite where the simulated figure is 0 or not a number."""
    if not (math.isfinite(calc) and math.isfinite(sim)) or sim == 0:
        return math.inf
    return (calc - sim) / abs(sim)


def within(calc: float, sim: float, tol: float) -> bool:
    return abs(error(calc, sim)) <= tol


def verdicts(r: Result) -> dict[str, bool]:
    """Each acceptance figure of one case: gm (both), L_eq, f_R, and Q_R (None where gm is equal)."""
    if r.sized is None:
        return {"gm": False, "l_eq": False, "f_r": False, "q_r": False if r.unequal else None}
    p, s = r.sized.predicted, r.simulated
    return {"gm": within(p["gm1_s"], s["gm1_s"], GM_TOL) and within(p["gm2_s"], s["gm2_s"], GM_TOL),
            "l_eq": within(p["l_eq_h"], s["l_eq_h"], LEQ_TOL), "f_r": within(p["f_r_hz"], s["f_r_hz"], FR_TOL),
            "q_r": within(p["q_r"], s["q_r"], QR_TOL) if r.unequal else None}


def acceptance(results: list[Result]) -> dict[str, tuple[int, int, bool]]:
    """(cases within, cases judged, met) for gm, L_eq, f_R over every case and Q_R over the unequal-gm ones; a
    figure with no case to judge is not met, nor are gm, L_eq and f_R on fewer than MIN_RUNS runs."""
    out = {}
    all_v = [verdicts(r) for r in results]
    for key in ("gm", "l_eq", "f_r", "q_r"):
        judged = [v[key] for v in all_v if v[key] is not None]
        n_ok = sum(1 for v in judged if v)
        enough = bool(judged) if key == "q_r" else len(judged) >= MIN_RUNS
        out[key] = (n_ok, len(judged), enough and n_ok >= SHARE * len(judged) - 1e-9)
    return out


def pooled(*accs: dict) -> dict[str, tuple[int, int, bool]]:
    """gm, L_eq and f_R over both cells' runs together: (runs within, runs judged, met at SHARE)."""
    out = {}
    for key in ("gm", "l_eq", "f_r"):
        n_ok = sum(a[key][0] for a in accs)
        n = sum(a[key][1] for a in accs)
        out[key] = (n_ok, n, n > 0 and n_ok >= SHARE * n - 1e-9)
    return out


def size_each(cases: list, size, result):
    """Each case sized at its corner by size(case, corner, tables, rates), one set of tables and kit values a
    corner; result(case, sized) or result(case, None, refusal=...) where the sizing refuses (GyratorError). A
    corner whose tables or kit values can't be read stops the check (CheckError)."""
    known = load_corners()
    by_corner = {}
    out = []
    for case in cases:
        c = known[case.corner]
        if c.name not in by_corner:
            try:
                by_corner[c.name] = (load_tables(c), kit_values.rates(c))
            except (TableError, ngspice.NgspiceError) as err:
                raise CheckError(f"{case.label}: {err}") from None
        tables, rate = by_corner[c.name]
        try:
            out.append(result(case, size(case, c, tables, rate)))
        except sz.GyratorError as err:
            out.append(result(case, None, refusal=str(err)))
    return out


def size_all(cases: list[sz.Case]) -> list[Result]:
    return size_each(cases, sz.size, Result)


def run_benches(results: list, cell: str, render, bench_of, prefix: str, workers: int) -> tuple[Path, list, list]:
    """Each sized run's netlist (render(sized, source)) and bench (bench_of(sized, netlist, corner)) in a folder of
    its own under RUNS, run through one process pool, one ngspice thread a run: (the runs' top folder, the results
    run, their outputs: the log and the zin.txt path). An ngspice run that fails stops the check (CheckError)."""
    known = load_corners()
    RUNS.mkdir(parents=True, exist_ok=True)
    top = Path(tempfile.mkdtemp(prefix=prefix, dir=RUNS))
    runs, todo = [], []
    for r in results:
        if r.sized is None:
            continue
        folder = top / f"{r.case.name}_{r.case.corner}"
        folder.mkdir(parents=True)
        netlist = folder / f"{cell}.spice"
        netlist.write_text(render(r.sized, f"{r.case.name} at {r.case.corner}"))
        runs.append((bench_of(r.sized, netlist, known[r.case.corner]), folder))
        todo.append(r)
    try:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            got = list(pool.map(_simulate, runs))
    except ngspice.NgspiceError as err:
        raise CheckError(str(err)) from None
    return top, todo, got


def simulate_all(results: list[Result], workers: int = ngspice.WORKERS, keep: bool = False) -> None:
    top, todo, got = run_benches(results, sz.CELL, sz.render_cell, bench, "check.", workers)
    for r, run in zip(todo, got):
        names = [device_ref("M1", "nfet"), device_ref("M2", "nfet")]
        try:
            prints = read_prints(run["log"], names)
            f, z = measure.read_impedance(run["zin"])
            fit = measure.inductor_fit(f, z)
        except (CheckError, measure.MeasureError) as err:
            raise CheckError(f"{r.case.label}: {err}") from None
        r.simulated = {"gm1_s": prints[names[0]], "gm2_s": prints[names[1]], "l_eq_h": fit["l_h"],
                       **{k: v for k, v in fit.items() if k != "l_h"}}
    if not keep:
        shutil.rmtree(top)


def _fmt(v: float, scale: float) -> str:
    return f"{v * scale:.4g}"


UNITS = {"gm1_s": ("gm1", "uS", 1e6), "gm2_s": ("gm2", "uS", 1e6), "l_eq_h": ("L_eq", "uH", 1e6),
         "f_r_hz": ("f_R", "MHz", 1e-6), "q_r": ("Q_R", "", 1.0), "rs_ohm": ("r_s", "ohm", 1.0),
         "rp_ohm": ("R_p", "kohm", 1e-3), "cp_f": ("C_p", "fF", 1e15)}


def report(results: list[Result], title: str) -> tuple[str, bool]:
    acc = acceptance(results)
    lines = [f"# {title}", "",
             "Calculated (the sizing's prediction from the general form of Eqs. 2.20 to 2.22 and Eq. 2.8) against "
             "simulated (ngspice: the operating point's gm; the port impedance's fit to Fig. 2-11(c)) for each case, "
             "and the printed Eqs. 2.21 and 2.22 (L_eq with C_gs2, Q_R = sqrt(gm1/gm2)) beside.", "",
             "| case | corner | gm1/gm2 | C_x/C_p | " + " | ".join(f"{UNITS[k][0]}{f' ({UNITS[k][1]})' if UNITS[k][1] else ''} calc / sim"
                                                        for k in FIGURES) + " | L_eq printed (uH) | Q_R printed |",
             "|---|---|---|---|" + "---|" * len(FIGURES) + "---|---|"]
    misses = []
    for r in results:
        if r.sized is None:
            lines.append(f"| {r.case.name} | {r.case.corner} | refused | | " + " | ".join("" for _ in FIGURES)
                         + " | | |")
            misses.append(f"- {r.case.label}: refused by the sizing, a miss of every figure: {r.refusal}")
            continue
        p, s = r.sized.predicted, r.simulated
        cx_cp = r.sized.ss.cx_f / r.sized.ss.cp_f
        lines.append(f"| {r.case.name} | {r.case.corner} | {r.ratio:.3g} | {cx_cp:.3g} | " + " | ".join(
            f"{_fmt(p[k], UNITS[k][2])} / {_fmt(s[k], UNITS[k][2])}" for k in FIGURES)
            + f" | {r.sized.printed['l_h'] * 1e6:.4g} | {r.sized.printed['q_r']:.3g} |")
        v = verdicts(r)
        for key, fig, tol in (("gm", "gm1_s", GM_TOL), ("gm", "gm2_s", GM_TOL), ("l_eq", "l_eq_h", LEQ_TOL),
                              ("f_r", "f_r_hz", FR_TOL), ("q_r", "q_r", QR_TOL)):
            if v[key] is None or within(p[fig], s[fig], tol):
                continue
            name, unit, scale = UNITS[fig]
            misses.append(f"- {r.case.label}: {name} calculated {_fmt(p[fig], scale)} {unit}, simulated "
                          f"{_fmt(s[fig], scale)} {unit} ({100 * error(p[fig], s[fig]):+.1f} %, bound "
                          f"{100 * tol:g} %)")
    lines += ["", f"Misses ({len(misses)}):", "", *(misses or ["- no misses"]), "", "Acceptance:", "",
              "| figure | bound | cases within | cases judged | share | at least | met |", "|---|---|---|---|---|---|---|"]
    names = {"gm": ("gm (gm1 and gm2)", GM_TOL), "l_eq": ("L_eq", LEQ_TOL), "f_r": ("f_R", FR_TOL),
             "q_r": ("Q_R (unequal gm)", QR_TOL)}
    for key, (n_ok, n, met) in acc.items():
        label, tol = names[key]
        share = f"{100 * n_ok / n:.1f} %" if n else "none judged"
        least = f"{100 * SHARE:g} %" + ("" if key == "q_r" else f" of {MIN_RUNS} or more")
        lines.append(f"| {label} | {100 * tol:g} % | {n_ok} | {n} | {share} | {least} | {'yes' if met else 'no'} |")
    ok = all(met for _, _, met in acc.values())
    lines += ["", "Acceptance " + ("met." if ok else "not met: " + ", ".join(
        names[k][0] for k, (_, _, met) in acc.items() if not met) + ".")]
    return "\n".join(lines) + "\n", ok
