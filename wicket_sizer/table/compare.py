"""A cell's calculated-against-simulated table, in the style of Tables 2-1 and 2-3 of the dissertation.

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


def fmt(v: float) -> str:
    if v == 0:
        return "0"
    a = abs(v)
    return f"{v:.4g}" if 1e-3 <= a < 1e5 else f"{v:.3e}"


def table(calc: dict[str, dict], sim: dict[str, dict], corners: list[str], title: str, rows: list[Row]
          ) -> tuple[str, int]:
    """The Markdown table of the cell's rows and the count of misses."""
    head = ["parameter", "unit"]
    for c in corners:
        head += [f"{c} sim", f"{c} calc", "diff %"]
    head += ["worst corner", "equation"]
    lines = [f"# {title}", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    misses = []
    total = 0
    for row in rows:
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
            cells += [fmt(s), fmt(k), ("**" if miss else "") + (f"{100 * d:+.1f}" if math.isfinite(d) else "inf")
                      + ("**" if miss else "")]
            if miss:
                misses.append(f"- miss: {row.parameter} at {c}: simulated {fmt(s)} {row.unit}, calculated {fmt(k)} "
                              f"{row.unit} ({100 * d:+.1f} %; {row.equation})")
        cells += [worst_corner(diffs), row.equation]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"A row is a miss when its calculated figure lies more than {100 * TOLERANCE:g} % from the simulated "
                  "one (bold).", ""]
    lines += misses or ["- no misses"]
    lines += ["", f"misses: {len(misses)} of {total} figures"]
    return "\n".join(lines) + "\n", len(misses)


