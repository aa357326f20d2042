"""The lowpass's rows on the schematic at the 13 corners: docs/lowpass_schematic.md, from the runs of
`signoff sim signoff/lowpass.toml BENCH --schematic` (`make lowpass-schematic`; `python -m wicket_sizer.lowpass_report`).

Each bench's run folder, build/signoff/lowpass.sim.BENCH/spec/BENCH/CORNER (CORNER_sample_K for the offset's Monte
Carlo), holds run.log and, where the bench has a post, post.log; both print figures as `name = number`. Every bench
but the offset prints each of its figures once a tuned cutoff, fc_lo first; the offset prints vos_mv once a sample.
The rows and their bounds are the locked limits' (signoff/lowpass.limits.toml). Each row's worst figure over the
corners and both cutoffs is the one nearest its bound or past it (the least for a row with a min only, the greatest
for a max only, the nearer of the two for a row with both); the offset row is judged at each corner by its mean and
3 sigma (sample standard deviation) of the samples, as signoff judges its 3sigma statistic. A stretch row is
printed with its least and greatest, and no status.

A missing folder, log or figure, a figure printed the wrong number of times, a value that does not parse, an offset
with fewer samples than its row asks, or a missing run-information file raises ReportError, and nothing is written.
"""

from __future__ import annotations

import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .design import ROOT

LIMITS = ROOT / "signoff" / "lowpass.limits.toml"
RUNS = ROOT / "build" / "signoff"
INFO = RUNS / "lowpass_runinfo.txt"
OUT = ROOT / "docs" / "lowpass_schematic.md"
CONFIG = "lowpass"
CUTOFFS = ("lo", "hi")
# Each bench's figures, each printed once a cutoff (the offset's once a sample).
BENCHES = {"tune": ("fc_err_pct", "stop_db", "ibias_ua", "q_p"), "dc": ("gain_min", "gain_max", "idd_ua"),
           "tran": ("thd_db",), "noise": ("vout_uvrms",), "offset": ("vos_mv",)}
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReportError(ValueError):
    """A run, a figure or an input the report can't use; the message names it."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    lo: float | None
    hi: float | None
    stretch: bool
    samples: int


@dataclass(frozen=True)
class Judged:
    row: Row
    worst: float
    where: str
    margin: float | None     # distance inside the nearer bound (negative: past it); None for a stretch row
    least: float
    greatest: float
    count: int

    @property
    def status(self) -> str:
        if self.row.stretch:
            return "measured (stretch, no limit)"
        return "met" if self.margin >= 0 else "missed"


def read_rows(path: Path = LIMITS) -> tuple[list[Row], list[str]]:
    """The rows of the locked limits whose figure is a bench's, and the corners' names in their order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: the locked limits are not found") from None
    except tomllib.TOMLDecodeError as err:
        raise ReportError(f"{path}: not readable as TOML ({err})") from None
    rows = []
    for r in data.get("spec", []):
        bench, _, figure = str(r.get("figure", "")).partition(".")
        if bench not in BENCHES:
            continue
        if figure not in BENCHES[bench]:
            raise ReportError(f"{path}: row {r.get('name')!r} names {bench}.{figure}, which the bench does not print")
        rows.append(Row(r["name"], bench, figure, r.get("unit", ""), r.get("min"), r.get("max"),
                        bool(r.get("stretch", False)), int(r.get("samples", 0))))
    corners = [c["name"] for c in data.get("corner", [])]
    if not rows or not corners:
        raise ReportError(f"{path}: no rows of the lowpass's benches or no corners")
    return rows, corners


def read_figures(folder: Path, names: tuple[str, ...]) -> dict[str, list[float]]:
    """The values printed under each of names in folder's run.log and post.log (post.log where it exists), in order."""
    logs = [Path(folder) / "run.log", Path(folder) / "post.log"]
    if not logs[0].is_file():
        raise ReportError(f"{folder}: no run.log (the bench did not run there)")
    found: dict[str, list[float]] = {n: [] for n in names}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            m = LINE.match(line)
            if m and m.group(1) in found:
                try:
                    value = float(m.group(2))
                except ValueError:
                    raise ReportError(f"{log}: {m.group(1)} = {m.group(2)!r} is not a number") from None
                if not math.isfinite(value):
                    raise ReportError(f"{log}: {m.group(1)} = {m.group(2)} is not a finite number")
                found[m.group(1)].append(value)
    return found


def collect(runs: Path, corners: list[str], samples: int, config: str = CONFIG,
            benches: tuple[str, ...] = tuple(BENCHES)) -> dict[str, dict[str, dict[str, list[float]]]]:
    """Each corner's figures by bench and name: [lo, hi] for a cutoff's figure, every sample's for the offset; of the
    runs of the configuration named config (signoff's folders build/signoff/CONFIG.sim.BENCH), for the benches
    named."""
    data: dict[str, dict[str, dict[str, list[float]]]] = {c: {} for c in corners}
    for bench, names in BENCHES.items():
        if bench not in benches:
            continue
        base = Path(runs) / f"{config}.sim.{bench}" / "spec" / bench
        for c in corners:
            if bench == "offset":
                folders = sorted(base.glob(f"{c}_sample_*"))
                if len(folders) < samples:
                    raise ReportError(f"{base}: {len(folders)} sample folders of {c}, fewer than the row's {samples}")
                values = []
                for f in folders:
                    got = read_figures(f, names)["vos_mv"]
                    if len(got) != 1:
                        raise ReportError(f"{f}: vos_mv printed {len(got)} times, not once")
                    values += got
                data[c][bench] = {"vos_mv": values}
                continue
            got = read_figures(base / c, names)
            for n, v in got.items():
                if len(v) != len(CUTOFFS):
                    raise ReportError(f"{base / c}: {n} printed {len(v)} times, not once a cutoff")
            data[c][bench] = got
    return data


def _margin(row: Row, value: float) -> float:
    parts = ([value - row.lo] if row.lo is not None else []) + ([row.hi - value] if row.hi is not None else [])
    return min(parts)


def judge(row: Row, data: dict) -> Judged:
    """The row's worst figure over the corners (and cutoffs), with its place and margin."""
    points = []   # (value, where)
    for c, by in data.items():
        values = by[row.bench][row.figure]
        if row.bench == "offset":
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            points += [(mean - 3 * sigma, f"{c} (mean - 3 sigma of {len(values)})"),
                       (mean + 3 * sigma, f"{c} (mean + 3 sigma of {len(values)})")]
        else:
            points += [(v, f"{c} ({k})") for v, k in zip(values, CUTOFFS)]
    values = [v for v, _ in points]
    if row.stretch or (row.lo is None and row.hi is None):
        value, where = max(points, key=lambda p: p[0])
        return Judged(row, value, where, None, min(values), max(values), len(points))
    value, where = min(points, key=lambda p: _margin(row, p[0]))
    return Judged(row, value, where, _margin(row, value), min(values), max(values), len(points))


def _limit(row: Row) -> str:
    parts = ([f"at least {row.lo:g}"] if row.lo is not None else []) + (
        [f"at most {row.hi:g}"] if row.hi is not None else [])
    return ", ".join(parts) or "none (stretch)"


def render(judged: list[Judged], data: dict, info: str) -> str:
    out = ["<!-- Generated by `python -m wicket_sizer.lowpass_report` (make lowpass-schematic) from the runs named "
           "below; do not edit. -->", "# wicket_lowpass on the schematic: every row at the 13 corners", "",
           "Each bench of signoff/lowpass.toml run by `signoff sim signoff/lowpass.toml BENCH --schematic` at the 13 "
           "corners of the locked limits; each tunes IBIAS onto 5 MHz (lo) and 10 MHz (hi) first. This is not a "
           "sign-off: the layout, its extraction and the rows after extraction are open (signoff/pending).", "",
           "Run:", "", "```", info.strip(), "```", "",
           "| row | limit | worst | unit | where | margin | least | greatest | status |",
           "|---|---|---|---|---|---|---|---|---|"]
    for j in judged:
        margin = "" if j.margin is None else f"{j.margin:.4g}"
        out.append(f"| {j.row.name} | {_limit(j.row)} | {j.worst:.5g} | {j.row.unit} | {j.where} | {margin} | "
                   f"{j.least:.5g} | {j.greatest:.5g} | {j.status} |")
    out += ["", "Each corner's figures, lo / hi (the offset: mean and sample sigma of its Monte Carlo, tuned to 10 MHz):",
            "", "| corner | IBIAS (uA) | cutoff error (%) | q_p | stopband (dB) | gain min | gain max | supply (uA) | "
                "THD (dB) | noise (uV) | offset mean, sigma (mV) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    pair = lambda by, b, n, f: " / ".join(f % v for v in by[b][n])   # noqa: E731
    for c, by in data.items():
        vos = by["offset"]["vos_mv"]
        out.append(f"| {c} | {pair(by, 'tune', 'ibias_ua', '%.2f')} | {pair(by, 'tune', 'fc_err_pct', '%.3f')} | "
                   f"{pair(by, 'tune', 'q_p', '%.3f')} | {pair(by, 'tune', 'stop_db', '%.1f')} | "
                   f"{pair(by, 'dc', 'gain_min', '%.4f')} | {pair(by, 'dc', 'gain_max', '%.4f')} | "
                   f"{pair(by, 'dc', 'idd_ua', '%.1f')} | {pair(by, 'tran', 'thd_db', '%.1f')} | "
                   f"{pair(by, 'noise', 'vout_uvrms', '%.1f')} | {statistics.mean(vos):.2f}, "
                   f"{statistics.stdev(vos):.2f} |")
    return "\n".join(out) + "\n"


def report(runs: Path = RUNS, info: Path = INFO, limits: Path = LIMITS) -> str:
    rows, corners = read_rows(limits)
    if not Path(info).is_file():
        raise ReportError(f"{info}: no run information (date, commit, commands) beside the runs")
    samples = max((r.samples for r in rows if r.bench == "offset"), default=0)
    data = collect(runs, corners, samples)
    return render([judge(r, data) for r in rows], data, Path(info).read_text())


def main(argv: list[str] | None = None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m wicket_sizer.lowpass_report", description=__doc__.split("\n")[0])
    p.add_argument("--runs", type=Path, default=RUNS)
    p.add_argument("--info", type=Path, default=INFO)
    p.add_argument("--limits", type=Path, default=LIMITS)
    p.add_argument("--out", type=Path, default=OUT)
    args = p.parse_args(argv)
    try:
        text = report(args.runs, args.info, args.limits)
    except ReportError as err:
        print(f"lowpass_report: {err}; nothing written", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
