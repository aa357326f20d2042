"""The follower at the specification's crossings: the dc, ac, loop and tran benches on the extracted netlist at the
16 combinations of process, res/cap, supply and temperature that the locked specification's ranges allow and its 13
corners do not hold (ss with res/cap low, ff with res/cap high, sf and fs; 3.0 and 5.5 V; -40 and 125 C),
signoff/crossings.toml.

One `signoff sim signoff/crossings.toml BENCH` a bench runs them all. Each printed line `dc CORNER: gain_min=...,
gain_max=..., idd_ua=...`, `ac CORNER: ..., bw_mhz=LOW..HIGH, ...`, `loop CORNER: pm_deg=LOW..HIGH, ...` and `tran
CORNER: thd_db=...` is read (a figure printed as a range LOW..HIGH is its values over the bench's points: a min row
takes LOW, a max row HIGH), and each figure is judged against the locked rows gain_min (min), gain_max (max),
supply_current (max), bandwidth (min), phase_margin (min) and thd (max) of signoff/follower.limits.toml; the table
goes to docs/crossings.md and to the terminal. Beside the loop bench's margin stands the sizing engine's predicted
margin at the same crossing (the small-signal model of wicket_sizer/model/follower.py at the table solve of the
committed design point, with the wiring allowance scaled to it, the least of the window's three points), so that
the engine's prediction is measured where it never sized. A missing corner or figure, an unread line, a failed run
or a non-zero exit of signoff fails the command (exit 2) and writes nothing; a missed row is a listed miss, not a
failure: the report is not a gate (`make crossings`, outside CI).

With --attempts it runs the sizing engine instead (no ngspice proof: the engine's predictions alone) on the committed
input with [sizing] crossings set and the choices of each entry of ATTEMPTS, and writes what the engine says to
docs/crossing_attempts.md: the candidate it would write, or its refusal (`make crossing-attempts`, outside CI).
A refusal is a recorded attempt, not a failure; a crash or any other error fails the command (exit 2).
"""

from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner, load_corners
from ..design import ROOT, DesignError, load_design
from ..netlist import LIMITS, limit

CONFIG = ROOT / "signoff" / "crossings.toml"
REPORT = ROOT / "docs" / "crossings.md"
ATTEMPTS_REPORT = ROOT / "docs" / "crossing_attempts.md"
SPEC = ROOT / "designs" / "follower.toml"
DESIGN = ROOT / "designs" / "wicket_follower.design.json"
_WIDE_CC = [14.0, 17.0, 20.0, 23.0, 26.0, 30.0]
_WIDE_RZ = [2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 6.0, 7.0, 8.0]
_WIDE_DENSITIES = {"l_sink_um": [1.0, 1.5, 2.0], "gm_id_sink": [1.5, 2.0, 2.5], "gm_id_pair": [16.5, 17.5, 18.5]}
# The engine holding the crossings: (name, why, [sizing] entries set over the committed input's, [targets] entries
# set). Attempts 1 to 3 keep every target; the study after them raises the supply-current target to the
# specification's 600 uA limit to see whether current alone reaches the others (it is no design input).
ATTEMPTS = (
    ("attempt 1", "the committed choices", {"crossings": "signoff/crossings.toml"}, {}),
    ("attempt 2", "RS1 and RS2 at 50 and 100 mV (Eq. 2.77), the window's lever; CC and RZ lists widened",
     {"crossings": "signoff/crossings.toml", "rs2_drop_mv": [50.0, 100.0], "cc_side_um": _WIDE_CC,
      "rz_l_um": _WIDE_RZ}, {}),
    ("attempt 3", "no RS; the sinks' and the pair's densities widened (sinks L 1 um and gm/ID 1.5, pair gm/ID "
     "17.5 and 18.5), CC and RZ lists widened",
     {"crossings": "signoff/crossings.toml", "cc_side_um": _WIDE_CC, "rz_l_um": _WIDE_RZ, **_WIDE_DENSITIES}, {}),
    ("study at the limit", "attempt 3's choices with I3 up to 560 uA and the supply-current target at the "
     "specification's 600 uA limit (a study, not a design input)",
     {"crossings": "signoff/crossings.toml", "cc_side_um": _WIDE_CC, "rz_l_um": _WIDE_RZ, **_WIDE_DENSITIES,
      "i3_ua": {"start": 160.0, "stop": 560.0, "step": 20.0}}, {"idd_max_ua": 600.0}),
)
BENCHES = ("dc", "ac", "loop", "tran")
# signoff refuses a configuration without a typical corner, so the specification's own tt_27_3v3 runs beside the
# crossings as a reference: shown, judged and listed like them, but no crossing and no part of the worst figures.
REFERENCE = "tt_27_3v3"
# figure a bench prints, its unit, the locked row that judges it, the row's bound, and the bench.
FIGURES = (("gain_min", "V/V", "gain_min", "min", "dc"),
           ("gain_max", "V/V", "gain_max", "max", "dc"),
           ("idd_ua", "uA", "supply_current", "max", "dc"),
           ("bw_mhz", "MHz", "bandwidth", "min", "ac"),
           ("pm_deg", "deg", "phase_margin", "min", "loop"),
           ("thd_db", "dB", "thd", "max", "tran"))
EXTRACTED_LINE = "Not a sign-off. Extracted netlists"
_LINE = re.compile(r"(\w+) (\S+): (.*)")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"(\w+)=({_NUMBER})(?:\.\.({_NUMBER}))?")


class CrossingsError(RuntimeError):
    """The sim could not be run or read: the message says which corner, figure or line."""


@dataclass(frozen=True)
class Verdict:
    figure: str
    value: float
    row: str
    bound: str
    limit: float
    met: bool


def sim_command(config: Path = CONFIG, bench: str = "dc") -> list[str]:
    return ["signoff", "sim", _rel(config), bench]


def _rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def parse(text: str, corners: list[str], bench: str = "dc") -> dict[str, dict[str, float]]:
    """The bench's figures of every corner from signoff sim's output, {corner: {figure: value}}.

    Every corner must have one line with every figure that FIGURES names for the bench, each a finite number or a
    range LOW..HIGH of them (a min row's figure takes LOW, a max row's HIGH); a line of the bench that does not
    read as that (a failed run, `name=none`, a garbled figure), a second line for a corner, a corner not asked for
    and output that does not say it ran the extracted netlists all raise CrossingsError.
    """
    wanted = {fig: bound for fig, _, _, bound, b in FIGURES if b == bench}
    if not wanted:
        raise CrossingsError(f"no figure of a bench {bench!r} is judged here")
    found: dict[str, dict[str, float]] = {}
    extracted = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(EXTRACTED_LINE):
            extracted = True
        if not line.startswith(f"{bench} "):
            continue
        m = _LINE.fullmatch(line)
        if not m or m.group(1) != bench:
            raise CrossingsError(f"unread line: {line!r}")
        name, rest = m.group(2), m.group(3)
        if name not in corners:
            raise CrossingsError(f"a line for {name}, which is no corner of the run: {line!r}")
        if name in found:
            raise CrossingsError(f"a second line for {name}: {line!r}")
        figures = {}
        for word in rest.split(", "):
            f = _FIGURE.fullmatch(word.strip())
            if not f:
                raise CrossingsError(f"{name}: unread figure {word.strip()!r} in {line!r}")
            low = float(f.group(2))
            high = float(f.group(3)) if f.group(3) is not None else low
            if not (math.isfinite(low) and math.isfinite(high)) or high < low:
                raise CrossingsError(f"{name}: figure {word.strip()!r} is not a finite number or range")
            figures[f.group(1)] = high if wanted.get(f.group(1)) == "max" else low
        if missing := [fig for fig in wanted if fig not in figures]:
            raise CrossingsError(f"{name}: no {', '.join(missing)} in {line!r}")
        found[name] = {fig: figures[fig] for fig in wanted}
    if missing := [name for name in corners if name not in found]:
        raise CrossingsError(f"no {bench} line for {len(missing)} of {len(corners)} corners: {', '.join(missing)}")
    if not extracted:
        raise CrossingsError(f"signoff sim did not say it ran the extracted netlists (no line {EXTRACTED_LINE!r})")
    return found


def limits(path: Path = LIMITS, benches: tuple[str, ...] = BENCHES) -> dict[str, float]:
    """{figure: the locked row's bar} of FIGURES, of the benches given."""
    return {fig: limit(row, bound, path) for fig, _, row, bound, bench in FIGURES if bench in benches}


def judge(figure: str, value: float, bar: float) -> Verdict:
    """A figure against its locked row: a min is met at or above the bar, a max at or below it. As in signoff's spec
    check (`signoff help spec`), a figure that meets a positive lone max only by being negative is a miss; a max at
    or under zero (thd, -50 dB) is met by any figure at or under it."""
    _, _, row, bound, _ = next(entry for entry in FIGURES if entry[0] == figure)
    met = value >= bar if bound == "min" else value <= bar and (bar <= 0 or value >= 0)
    return Verdict(figure, value, row, bound, bar, met)


def worst(figures: dict[str, dict[str, float]], figure: str) -> tuple[str, float]:
    """(corner, value) of the worst of a figure: the lowest for a min row, the highest for a max row; on a tie, the
    first corner in the run's order."""
    bound = next(entry[3] for entry in FIGURES if entry[0] == figure)
    sign = 1 if bound == "min" else -1
    name = min(figures, key=lambda c: sign * figures[c][figure])
    return name, figures[name][figure]


def git_state(root: Path = ROOT, report: Path = REPORT) -> tuple[str, bool]:
    """(short commit, whether the working tree differs from it); the report itself is left out of the comparison."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        raise CrossingsError(f"git can't name the run ({err})") from None
    mine = _rel(report)
    dirty = any(line[3:].strip() != mine for line in status.splitlines() if line.strip())
    return head, dirty


def run_sim(config: Path = CONFIG, bench: str = "dc") -> str:
    """signoff sim's output of one bench, one call for every corner of the configuration; a non-zero exit raises.
    No wall-clock limit is set here: signoff's own limit on a run and the calling job's bound a hang."""
    command = sim_command(config, bench)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise CrossingsError("no signoff command on this machine") from None
    text = done.stdout + done.stderr
    print(text, end="" if text.endswith("\n") else "\n")
    if done.returncode != 0:
        raise CrossingsError(f"`{' '.join(command)}` exited {done.returncode}")
    return text


def parasitics(config: Path = CONFIG) -> str:
    """The extraction that the configuration's cell asks for ("rc" as in signoff/follower.toml)."""
    try:
        cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as err:
        raise CrossingsError(f"{_rel(config)} can't be read ({err})") from None
    if len(cells) != 1 or not cells[0].get("layout") or not isinstance(cells[0].get("parasitics"), str):
        raise CrossingsError(f"{_rel(config)} needs one [[cell]] with its layout and parasitics")
    return cells[0]["parasitics"]


def _rescap(c: Corner) -> str:
    return "nominal" if c.res == c.cap == "nom" else f"{c.res}/{c.cap}"


def predicted_margins(corners: list[Corner], design_path: Path = DESIGN, spec_path: Path = SPEC) -> dict[str, float]:
    """{corner: the sizing engine's predicted phase margin (deg)}, the least of the window's three points: the
    small-signal model at the table solve of the design point at each corner, with the wiring allowance of the
    input's [sizing] wiring scaled to the point (the figure the engine holds to its phase-margin target) and the
    load of the corners' cl. A corner whose solve fails raises CrossingsError."""
    from ..design import load_spec
    from ..sizing import follower as sizing
    from ..cli import load_cl_f
    design, spec = load_design(design_path), load_spec(spec_path)
    try:
        _, choices = sizing.read_inputs(spec, [c.name for c in load_corners().values()])
        sizing.prefetch_rates(corners)
        points = {p: spec["_window"].at(p) for p in sizing.AC_POINTS}
        dc = sizing.solve_all([design], corners, points)[0]
        bad = [name for name, v in dc.items() if v.failed]
        if bad:
            raise CrossingsError(f"the engine can't solve the design point at {bad[0]}: {dc[bad[0]].failed}")
        figs = sizing.exact_figures(design, dc, corners, load_cl_f(corners), sizing.wiring_at(design, choices))
    except sizing.SizingError as err:
        raise CrossingsError(f"the engine's prediction: {err}") from None
    return {name: min(f["pm_deg"][p] for p in sizing.AC_POINTS) for name, f in figs.items()}


def margin_table(simulated: dict[str, dict[str, float]], predicted: dict[str, float]) -> list[str]:
    """The loop bench's phase margin beside the engine's prediction at each corner, with their difference, and the
    largest difference each way."""
    lines = ["| corner | loop bench (deg) | engine predicted (deg) | predicted - bench (deg) |", "|---|---|---|---|"]
    diffs = {}
    for name, figs in simulated.items():
        if name not in predicted:
            raise CrossingsError(f"no predicted margin at {name}")
        diffs[name] = predicted[name] - figs["pm_deg"]
        lines.append(f"| {name} | {figs['pm_deg']:.5g} | {predicted[name]:.4g} | {diffs[name]:+.2f} |")
    high = max(diffs, key=lambda n: diffs[n])
    low = min(diffs, key=lambda n: diffs[n])
    lines += ["", f"The prediction reads from {diffs[low]:+.2f} deg ({low}) to {diffs[high]:+.2f} deg ({high}) off "
              "the bench after extraction."]
    return lines


def report(corners: dict[str, Corner], figures: dict[str, dict[str, float]], bars: dict[str, float], run: str,
           predicted: dict[str, float] | None = None) -> str:
    """docs/crossings.md: the run, the table of every corner, the worst of each figure over the crossings, misses,
    and, given the engine's predicted margins, the loop bench's margin beside them."""
    shown = [entry for entry in FIGURES if entry[0] in bars]
    units = {fig: unit for fig, unit, *_ in shown}
    rows = {fig: (row, bound) for fig, _, row, bound, _ in shown}
    lines = ["# wicket_follower at the specification's crossings (generated by `make crossings`, module "
             "wicket_sizer/crossings/follower.py; do not edit)", "", run, "",
             "Locked rows (signoff/follower.limits.toml): " + ", ".join(
                 f"{rows[f][0]} {'>=' if rows[f][1] == 'min' else '<='} {bars[f]:g} {units[f]} ({f})" for f in bars)
             + ". Figures as signoff sim prints them (5 significant digits).", "",
             "| crossing | process | res/cap | vdd (V) | temp (C) | "
             + " | ".join(f"{fig} ({units[fig]})" for fig in units) + " | status |",
             "|---|---|---|---|---|" + "---|" * len(units) + "---|"]
    misses, at_bar = [], []
    for name, c in corners.items():
        verdicts = [judge(fig, figures[name][fig], bars[fig]) for fig in units]
        missed = [v for v in verdicts if not v.met]
        label = f"{name} (reference: a corner of the specification)" if name == REFERENCE else name
        status = "met" if not missed else "missed: " + ", ".join(v.row for v in missed)
        lines.append(f"| {label} | {c.process} | {_rescap(c)} | {c.vdd_v:g} | {c.temp_c:g} | "
                     + " | ".join(f"{v.value:.5g}" for v in verdicts) + f" | {status} |")
        for v in verdicts:
            word = "min" if v.bound == "min" else "max"
            text = f"{v.row} at {label}: {v.figure} {v.value:.5g} {units[v.figure]}, {word} {v.limit:g}"
            if not v.met:
                misses.append(f"- miss: {text}" + (" (negative)" if v.value < 0 < v.limit and v.bound == "max" else ""))
            elif v.value == v.limit:
                at_bar.append(f"- at the bar as printed: {text}")
    crossings = {name: figs for name, figs in figures.items() if name != REFERENCE}
    lines += ["", f"Worst of the {len(crossings)} crossings (the reference left out):", "",
              "| figure | unit | worst | crossing | row | bar |", "|---|---|---|---|---|---|"]
    for fig, unit, row, bound, _ in shown:
        name, value = worst(crossings, fig)
        lines.append(f"| {fig} | {unit} | {value:.5g} | {name} | {row} | {bound} {bars[fig]:g} |")
    lines += ["", f"Misses ({len(misses)}):", "", *(misses or ["- no misses"]), *at_bar]
    if predicted is not None:
        lines += ["", "## The phase margin: the loop bench against the sizing engine's prediction", "",
                  "Predicted: the engine's small-signal model of the whole cell at the table solve of the committed "
                  "design point, with the wiring allowance scaled to it (the figure the engine holds to its target "
                  "at the 13 corners; it holds none of the crossings), the least of the window's three points. "
                  "Bench: pm_deg above, after extraction.", "", *margin_table(figures, predicted)]
    return "\n".join(lines) + "\n"


def attempt_spec(spec: dict, sizing: dict, targets: dict) -> dict:
    """A copy of the loaded specification input with the entries of one attempt set (the input is not changed)."""
    out = dict(spec)
    for table, changes in (("sizing", sizing), ("targets", targets)):
        if not isinstance(spec.get(table), dict):
            raise CrossingsError(f"the specification input has no [{table}] table")
        unknown = sorted(set(changes) - set(spec[table]) - {"crossings"})
        if unknown:
            raise CrossingsError(f"an attempt sets {', '.join(unknown)}, which [{table}] does not hold")
        out[table] = {**spec[table], **changes}
    return out


def run_attempt(spec: dict) -> tuple[bool, list[str], str]:
    """(whether the engine found a point, its log, its design point's choice or its refusal) of one attempt."""
    from ..cli import load_cl_f
    from ..sizing import follower as sizing
    corners = sizing.engine_load(spec, sizing.engine_corners(spec, load_corners()))
    try:
        result = sizing.size(spec, spec["_window"], corners, limit("gain_min", "min"), limit("gain_max", "max"),
                             load_cl_f(corners), spec_path=SPEC, proof=False)
    except sizing.SizingError as err:
        return False, list(getattr(err, "log", [])), str(err)
    return True, result.log, sizing.describe(result.candidate)


def attempts_report(entries: list[tuple[str, str, dict, dict, bool, list[str], str]], run: str) -> str:
    lines = ["# wicket_follower: the sizing engine holding the crossings (generated by `make crossing-attempts`, module "
             "wicket_sizer/crossings/follower.py; do not edit)", "", run, "",
             "Each attempt is the committed input (designs/follower.toml) with `[sizing] crossings = "
             "\"signoff/crossings.toml\"` and the entries shown; the engine holds every target at the specification's "
             "13 corners and the 16 crossings, from its predictions (no ngspice proof).", ""]
    for name, why, sizing, targets, found, log, text in entries:
        lines += [f"## {name}: {why}", "", "```toml"]
        lines += [f"{table}.{key} = {value!r}" for table, changes in (("sizing", sizing), ("targets", targets))
                  for key, value in changes.items()]
        lines += ["```", "", *(f"- {line}" for line in log), "",
                  ("Found: " if found else "Refused: ") + text, ""]
    return "\n".join(lines)


def attempts_main(out: Path) -> int:
    from ..design import load_spec
    try:
        spec = load_spec(SPEC)
        head, dirty = git_state(report=out)
        started = datetime.datetime.now(datetime.timezone.utc)
        entries = []
        for name, why, sizing, targets in ATTEMPTS:
            print(f"{name}: {why}", flush=True)
            found, log, text = run_attempt(attempt_spec(spec, sizing, targets))
            print(("found: " if found else "refused: ") + text, flush=True)
            entries.append((name, why, sizing, targets, found, log, text))
    except (CrossingsError, DesignError) as err:
        print(f"crossing attempts: {err}", file=sys.stderr)
        return 2
    run = (f"Run: {started:%Y-%m-%d %H:%M} UTC, commit {head} "
           f"({'working tree dirty' if dirty else 'clean working tree'}), "
           "`python -m wicket_sizer.crossings.follower --attempts`.")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(attempts_report(entries, run))
    print(f"wrote {_rel(out)}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wicket_sizer.crossings.follower", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--attempts", action="store_true",
                        help="run the sizing engine's attempts at holding the crossings (docs/crossing_attempts.md)")
    args = parser.parse_args(argv)
    if args.attempts:
        return attempts_main(args.out or ATTEMPTS_REPORT)
    args.out = args.out or REPORT
    try:
        corners = load_corners(args.config)
        bars = limits()
        if REFERENCE not in corners or len(corners) < 2:
            raise CrossingsError(f"{_rel(args.config)} holds no crossing beside the reference {REFERENCE}")
        extraction = parasitics(args.config)
        ibias_ua = load_design(DESIGN).ibias_ua  # the benches' IBIAS source (build/benches, rendered from it)
        head, dirty = git_state(report=args.out)
        started = datetime.datetime.now(datetime.timezone.utc)
        commands = [" ".join(sim_command(args.config, bench)) for bench in BENCHES]
        figures: dict[str, dict[str, float]] = {name: {} for name in corners}
        for bench, command in zip(BENCHES, commands):
            print(f"running `{command}` ({len(corners) - 1} crossings and the reference {REFERENCE})", flush=True)
            for name, got in parse(run_sim(args.config, bench), list(corners), bench).items():
                figures[name].update(got)
        run = (f"Run: {started:%Y-%m-%d %H:%M} UTC, commit {head} "
               f"({'working tree dirty' if dirty else 'clean working tree'}), "
               + " and ".join(f"`{c}`" for c in commands)
               + f" on the extracted netlist (parasitics {extraction}), {len(corners)} corners, IBIAS an ideal "
               f"{ibias_ua:g} uA source, IN an ideal source.")
        print("the engine's predicted phase margin at each corner", flush=True)
        predicted = predicted_margins(list(corners.values()))
        text = report(corners, figures, bars, run, predicted)
    except (CrossingsError, DesignError) as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text, end="")
    print(f"wrote {_rel(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
