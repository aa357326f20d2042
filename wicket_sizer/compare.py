"""The calculated-against-simulated table of the follower, in the style of Tables 2-1 and 2-3 of the dissertation.

One row a figure: parameter, unit, then simulated, calculated and the difference in % at each corner, and the
equation. A figure whose calculated value lies more than 15 % from the simulated one is a miss: it is printed with
its figures under the table, never dropped, and the table ends with the count of misses. A figure that one column
could not give (missing, or not a number) stops the table with CompareError naming the row: no table is written
with a hole in it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

TOLERANCE = 0.15
BENCH = "table solve against the window bench"
SWEEP = "table solve against the DC sweep's VDSsat"
EXT = "Eq. 2.99 with CC-RZ and Eq. 2.91 (project's extension)"
PELGROM = "Pelgrom, the kit's sw_mm_vth0 (wicket_sizer.mismatch), against a 200-copy Monte Carlo"
EXT_LOOP = "return ratio at SNS of Eq. 2.99 with CC-RZ and Eq. 2.91 (project's extension)"
SS = "the project's small-signal model of the whole cell (wicket_sizer.small_signal)"
LOCAL = "Eq. 2.92: Q_p1 read as a second-order loop's margin (simulated: probe at M4's gate, SNS held)"
BOUND = PELGROM + "; abs(systematic) + 3 sigma (Eq. 2.88's form) against abs(mean) + 3 sigma"


class CompareError(ValueError):
    """A row that can't be built: a figure missing from a column, or one that is not a number."""


@dataclass(frozen=True)
class Row:
    parameter: str
    unit: str
    scale: float          # unit per SI unit: 1e6 for uS from S
    equation: str
    get: object           # figures of one corner -> the SI value
    get_sim: object = None  # the simulated column's, where it is read under another name


def _device(name: str, key: str):
    return lambda fig: fig["devices"][name][key]


def rows() -> list[Row]:
    table = []
    for n in ("M1", "M2", "M3", "M4"):
        table += [Row(f"gm {n}", "uS", 1e6, "device table at the operating point", _device(n, "gm")),
                  Row(f"gds {n}", "uS", 1e6, "device table at the operating point", _device(n, "gds")),
                  Row(f"Cgs {n}", "fF", 1e15, "device table at the operating point", _device(n, "cgs"))]
    table += [
        Row("g'm3", "uS", 1e6, "Eq. 2.94", lambda f: f["gm3p_s"]),
        Row("g1", "uS", 1e6, "Eq. 2.98", lambda f: f["g1_s"]),
        Row("g3", "nS", 1e9, "Eq. 2.95", lambda f: f["g3_s"]),
        Row("C1", "pF", 1e12, "Eq. 2.98", lambda f: f["c1_f"]),
        Row("C3", "fF", 1e15, "Eq. 2.97", lambda f: f["c3_f"]),
        Row("f_p1", "MHz", 1e-6, "Eq. 2.92", lambda f: f["f_p1_hz"]),
        Row("Q_p1", "", 1.0, "Eq. 2.92", lambda f: f["q_p1"]),
        Row("f_p (phase -90 deg)", "MHz", 1e-6, EXT, lambda f: f["f_p_hz"]),
        Row("Q_p (gain at f_p over H_0)", "", 1.0, EXT, lambda f: f["q_p"]),
        Row("H_0", "", 1.0, EXT, lambda f: f["h0"]),
        Row("-3 dB bandwidth", "MHz", 1e-6, EXT, lambda f: f["bw_hz"]),
        Row("-3 dB bandwidth, small-signal model", "MHz", 1e-6, SS, lambda f: f["bw_ss_hz"], lambda f: f["bw_hz"]),
        Row("main loop crossover (probe at SNS)", "MHz", 1e-6, EXT_LOOP, lambda f: f["f_u_ext_hz"],
            lambda f: f["f_u_sim_hz"]),
        Row("main loop phase margin (probe at SNS)", "deg", 1.0, EXT_LOOP, lambda f: f["pm_ext_deg"],
            lambda f: f["pm_sim_deg"]),
        Row("main loop crossover, small-signal model", "MHz", 1e-6, SS, lambda f: f["f_u_ss_hz"],
            lambda f: f["f_u_sim_hz"]),
        Row("main loop phase margin, small-signal model", "deg", 1.0, SS, lambda f: f["pm_ss_deg"],
            lambda f: f["pm_sim_deg"]),
        Row("local loop crossover (probe at M4's gate)", "MHz", 1e-6, LOCAL, lambda f: f["f_u_local_hz"]),
        Row("local loop phase margin (probe at M4's gate)", "deg", 1.0, LOCAL, lambda f: f["pm_local_deg"]),
        Row("dV3/dVin", "mV/V", 1e3, "Eqs. 2.84, 2.85 (-gds/gm, with MB3's share)", lambda f: f["dv3_dvin"]),
        Row("dV4/dVin", "mV/V", 1e3, "Eqs. 2.84, 2.85 (-gds/gm)", lambda f: f["dv4_dvin"]),
        Row("A_V - 1 at mid-window", "ppm", 1e6, "Eqs. 2.84 to 2.88", lambda f: f["gain_mid"] - 1.0),
        Row("supply current, most over the window", "uA", 1e6, "device tables: IBIAS + I1 + I2 + I3",
            lambda f: f["idd_a"]),
        Row("window low edge (gain in the bars)", "V", 1.0, BENCH, lambda f: f["window_lo_v"]),
        Row("window high edge (gain in the bars)", "V", 1.0, BENCH, lambda f: f["window_hi_v"]),
        Row("low edge: M4 at VDSsat", "V", 1.0, SWEEP, lambda f: f["sat_lo_v"]),
        Row("high edge: M1 or M2 at VDSsat", "V", 1.0, SWEEP, lambda f: f["sat_hi_v"]),
        Row("offset sigma at mid-window", "mV", 1.0, PELGROM, lambda f: f["offset"]["mid"]["sigma_mv"]),
        Row("offset bound at mid-window", "mV", 1.0, BOUND, lambda f: f["offset"]["mid"]["bound_mv"]),
        Row("offset bound at the window's low end", "mV", 1.0, BOUND, lambda f: f["offset"]["lo"]["bound_mv"]),
        Row("offset bound at the window's high end", "mV", 1.0, BOUND, lambda f: f["offset"]["hi"]["bound_mv"]),
    ]
    return table


def value(row: Row, figures: dict, column: str) -> float:
    try:
        v = float(row.get(figures))
    except (KeyError, TypeError, ValueError) as err:
        raise CompareError(f"{row.parameter}: the {column} column has no figure ({err!r})") from None
    if not math.isfinite(v):
        raise CompareError(f"{row.parameter}: the {column} column's figure {v} is not a number")
    return v


def difference(calc: float, sim: float) -> float:
    """(calculated - simulated) / |simulated|, as a fraction; infinite when the simulated figure is 0 and they differ."""
    if sim == 0:
        return 0.0 if calc == 0 else math.inf
    return (calc - sim) / abs(sim)


def is_miss(calc: float, sim: float, tolerance: float = TOLERANCE) -> bool:
    return not abs(difference(calc, sim)) <= tolerance


def worst_corner(diffs: dict[str, float]) -> str:
    """The corner of the largest |difference|; a tie keeps the first in the dictionary's order."""
    if not diffs:
        raise CompareError("no corners to pick a worst from")
    best = next(iter(diffs))
    for corner, d in diffs.items():
        if abs(d) > abs(diffs[best]):
            best = corner
    return best


def _fmt(v: float) -> str:
    if v == 0:
        return "0"
    a = abs(v)
    return f"{v:.4g}" if 1e-3 <= a < 1e5 else f"{v:.3e}"


def table(calc: dict[str, dict], sim: dict[str, dict], corners: list[str], title: str) -> tuple[str, int]:
    """The Markdown table and the count of misses."""
    head = ["parameter", "unit"]
    for c in corners:
        head += [f"{c} sim", f"{c} calc", "diff %"]
    head += ["worst corner", "equation"]
    lines = [f"# {title}", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    misses = []
    total = 0
    for row in rows():
        cells = [row.parameter, row.unit]
        diffs = {}
        for c in corners:
            if c not in calc or c not in sim:
                raise CompareError(f"corner {c} is missing from the {'calculated' if c not in calc else 'simulated'} column")
            s = value(row if row.get_sim is None else Row(row.parameter, row.unit, row.scale, row.equation,
                                                           row.get_sim), sim[c], "simulated") * row.scale
            k = value(row, calc[c], "calculated") * row.scale
            d = difference(k, s)
            diffs[c] = d
            total += 1
            miss = is_miss(k, s)
            cells += [_fmt(s), _fmt(k), ("**" if miss else "") + (f"{100 * d:+.1f}" if math.isfinite(d) else "inf")
                      + ("**" if miss else "")]
            if miss:
                misses.append(f"- miss: {row.parameter} at {c}: simulated {_fmt(s)} {row.unit}, calculated {_fmt(k)} "
                              f"{row.unit} ({100 * d:+.1f} %; {row.equation})")
        cells += [worst_corner(diffs), row.equation]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"A row is a miss when its calculated figure lies more than {100 * TOLERANCE:g} % from the simulated "
                  "one (bold).", ""]
    lines += misses or ["- no misses"]
    lines += ["", f"misses: {len(misses)} of {total} figures"]
    return "\n".join(lines) + "\n", len(misses)


def window_table(predicted: dict[str, dict], simulated: dict[str, dict], corners: list[str], vin_lo_v: float,
                 vin_hi_v: float, margin_v: float) -> tuple[str, int]:
    """The window's edges at each corner: the engine's predictions (gain edges and saturation edges, from the table
    solve) beside the window bench's gain edges (ngspice on the schematic), and each gain edge's margin outside the
    fixed window. A prediction is a miss when it lies more than the window margin from the bench's edge (the
    error the margin was meant to cover); a bench edge inside the fixed window is a window the design does not
    hold, printed as such."""
    head = ["corner", "low edge sim V", "low edge calc V", "diff mV", "high edge sim V", "high edge calc V", "diff mV",
            "low margin sim mV", "high margin sim mV", "M4 at VDSsat calc V", "M1/M2 at VDSsat calc V"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    notes = []
    misses = 0
    for c in corners:
        if c not in predicted or c not in simulated:
            raise CompareError(f"corner {c} is missing from the {'predicted' if c not in predicted else 'simulated'} "
                               "window edges")
        p, s = predicted[c], simulated[c]
        if p.get("window_lo_v") is None or p.get("window_hi_v") is None:
            raise CompareError(f"corner {c}: the prediction holds no window edges ({p.get('edges_failed', 'none')})")
        cells = [c]
        for end in ("lo", "hi"):
            sim_v, calc_v = float(s[f"window_{end}_v"]), float(p[f"window_{end}_v"])
            d_mv = 1e3 * (calc_v - sim_v)
            miss = abs(d_mv) > 1e3 * margin_v + 1e-6
            misses += miss
            cells += [f"{sim_v:.3f}", f"{calc_v:.3f}", ("**" if miss else "") + f"{d_mv:+.0f}" + ("**" if miss else "")]
            if miss:
                notes.append(f"- miss: window {end} edge at {c}: simulated {sim_v:.3f} V, predicted {calc_v:.3f} V "
                             f"({d_mv:+.0f} mV, more than the {1e3 * margin_v:g} mV margin)")
        lo_margin = 1e3 * (vin_lo_v - float(s["window_lo_v"]))
        hi_margin = 1e3 * (float(s["window_hi_v"]) - vin_hi_v)
        for name, m in (("low", lo_margin), ("high", hi_margin)):
            if m < 0:
                notes.append(f"- the window bench's {name} edge at {c} lies {-m:.0f} mV inside the fixed window")
        cells += [f"{lo_margin:+.0f}", f"{hi_margin:+.0f}"]
        cells += [f"{float(p['sat_lo_v']):.3f}" if p.get("sat_lo_v") is not None else "-",
                  f"{float(p['sat_hi_v']):.3f}" if p.get("sat_hi_v") is not None else "-"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"Fixed window {vin_lo_v:g} to {vin_hi_v:g} V (designs/follower.toml); the engine asks for the gain "
                  f"inside the gain rows' bars {1e3 * margin_v:g} mV beyond each end. A predicted edge more than that "
                  "from the bench's is a miss (bold).", ""]
    lines += notes or ["- no misses"]
    lines += ["", f"window misses: {misses} of {2 * len(corners)} edges"]
    return "\n".join(lines) + "\n", misses
