"""The follower's datasheet: docs/datasheet.md and its plots under docs/datasheet/, generated from one sign-off run.

Inputs, all of them read and none retyped:
- build/signoff/follower/report.json: the run's verdict, its checks, each row's worst figure (figures "spec.ROW")
  and the corner the row's item names;
- build/signoff/follower/spec/values.csv: every corner's (and every statistic's) value of every row, for the typical
  column (tt_27_3v3) and the stretch rows' least and greatest;
- the benches' outputs of that run: spec/ac/CORNER/bode_mid.txt (Vout/Vin), spec/loop/CORNER/loop_mid.txt (the
  return ratio at SNS) and spec/offset/CORNER_sample_N/run.log (the Monte Carlo's samples);
- build/signoff/follower.sim.window/spec/window/CORNER/: the window bench at the two window-limiting corners (`make
  window`), made from the GDS that the run judged;
- signoff/follower.limits.toml (rows, limits, corners), designs/follower.toml (the input window), the design point
  (IBIAS), lef/wicket_follower.lef (pins and outline), build/gds/wicket_follower.gds (the layout's picture) and
  docs/crossings.md (its worst-of-crossings table, copied with its run line).

Each plot's data goes beside it as a CSV, rounded as printed, and the plot is drawn from that CSV. Each figure and
table names the run that made it on a line that starts with 'Run:'. `compare` holds a regenerated datasheet to the
committed one: every line but the 'Run:' lines must agree, text exactly and each number within one step of its last
printed digit; the same for each CSV. A missing or garbled input, a missing section or an unparsed figure raises
DatasheetError with its reason.
"""

from __future__ import annotations

import csv
import datetime as dt
import io
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..design import ROOT, DesignError, load_design

CELL = "wicket_follower"
RUN = ROOT / "build" / "signoff" / "follower"
WINDOW_RUN = ROOT / "build" / "signoff" / "follower.sim.window"
LIMITS = ROOT / "signoff" / "follower.limits.toml"
SPEC_INPUT = ROOT / "designs" / "follower.toml"
LEF = ROOT / "lef" / f"{CELL}.lef"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
CROSSINGS = ROOT / "docs" / "crossings.md"
TYPICAL = "tt_27_3v3"
PLOT_CORNERS = ("tt_27_3v3", "ss_125_3v0", "ff_m40_5v5")   # the Bode and loop-gain plots
WINDOW_CORNERS = ("ss_m40_3v0", "ff_125_3v0")              # the window's limiting corners (`make window`)
OFFSET_FIGURES = (("offset", "vos_mv", "middle"), ("offset_low_end", "vos_lo_mv", "low end"),
                  ("offset_high_end", "vos_hi_mv", "high end"))
PIN_ABOUT = {
    "IN": "input; the follower drives OUT to it",
    "SNS": "sense input: M1's gate, the loop's return; joined to OUT at the load for a follower",
    "OUT": "output; drives the 1 pF load",
    "IBIAS": "reference current, drawn out of the pin by an external sink (MB0's diode to VDD); see the operating "
             "range",
    "VDD": "supply, on the n-tap ring",
    "VSS": "ground, on the p-tap ring",
}
RUN_PREFIX = "Run:"


class DatasheetError(Exception):
    """An input that can't be read, or a datasheet that differs from the committed one."""


# --- reading ---------------------------------------------------------------------------------------------------

def read_report(path: Path) -> dict:
    """The run's report.json; a missing file, one that is not JSON, or one without its verdict, figures, checks or
    spec section raises DatasheetError."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{_rel(path)}: no report (run `make signoff` first)")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise DatasheetError(f"{_rel(path)}: not a JSON report ({err})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{_rel(path)}: not a JSON report (no object at its top)")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{_rel(path)}: no '{key}' section")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{_rel(path)}: no spec check with its items (the run left the spec check out)")
    return report


def read_values(path: Path) -> list[tuple[str, str, float, str]]:
    """spec/values.csv as (row, where, value, unit); a missing file, a missing column or a value that is not a
    number raises DatasheetError."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{_rel(path)}: no values (the run's spec check writes them)")
    rows = []
    reader = csv.DictReader(io.StringIO(path.read_text()))
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{_rel(path)}: not a values table (columns row, where, value, unit)")
    for n, line in enumerate(reader, start=2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{_rel(path)}, line {n}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{_rel(path)}, line {n}: value {line['value']!r} is not finite")
        rows.append((line["row"], line["where"], value, line["unit"]))
    if not rows:
        raise DatasheetError(f"{_rel(path)}: no values")
    return rows


def read_limits(path: Path = LIMITS) -> tuple[list[dict], list[dict]]:
    """The specification's rows and corners, in the file's order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{_rel(path)}: no limits file") from None
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{_rel(path)}: not TOML ({err})") from None
    rows, corners = data.get("spec", []), data.get("corner", [])
    if not rows or not corners:
        raise DatasheetError(f"{_rel(path)}: no [[spec]] rows or no [[corner]]")
    return rows, corners


_WHERE = re.compile(r"\) at ([A-Za-z0-9_]+)(?:, ([^;]+))?;")


def worst_corner(item: dict) -> tuple[str, str]:
    """The corner (and the statistic, if any) that a spec item's text names: '... (at least 50) at ss_125_3v0; ...'
    gives ('ss_125_3v0', ''); an item text without it raises DatasheetError."""
    m = _WHERE.search(str(item.get("text", "")))
    if not m:
        raise DatasheetError(f"spec item {item.get('name')!r}: can't read its corner from {item.get('text')!r}")
    return m.group(1), (m.group(2) or "").strip()


def read_wave(path: Path, columns: tuple[str, ...]) -> dict[str, list[float]]:
    """A wrdata file with its vector names (wr_vecnames, wr_singlescale): the named columns as lists; a missing
    file, a missing column or a line that is not numbers raises DatasheetError."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{_rel(path)}: no bench output (the bench writes it; rerun the run)")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    missing = [c for c in columns if c not in head]
    if missing:
        raise DatasheetError(f"{_rel(path)}: no column {', '.join(missing)} (has {' '.join(head)})")
    out = {c: [] for c in columns}
    for n, raw in enumerate(lines[1:], start=2):
        if not raw.strip():
            continue
        words = raw.split()
        try:
            numbers = [float(w) for w in words]
        except ValueError:
            raise DatasheetError(f"{_rel(path)}, line {n}: not numbers: {raw.strip()!r}") from None
        if len(numbers) != len(head) or not all(math.isfinite(v) for v in numbers):
            raise DatasheetError(f"{_rel(path)}, line {n}: {len(numbers)} numbers for {len(head)} columns, or one "
                                 f"not finite")
        for c in columns:
            out[c].append(numbers[head.index(c)])
    if not out[columns[0]]:
        raise DatasheetError(f"{_rel(path)}: no data")
    return out


def printed(path: Path) -> dict[str, list[float]]:
    """The 'name = number' lines of a run's log, as ngspice's print writes them; a missing log raises."""
    from ..ngspice import printed as printed_text
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{_rel(path)}: no run log")
    return printed_text(path.read_text(errors="replace"))


def offset_samples(run: Path, corner: str) -> dict[str, list[float]]:
    """The Monte Carlo's samples at a corner: vos_mv, vos_lo_mv and vos_hi_mv of each spec/offset/CORNER_sample_N
    run, in sample order; a sample without all three raises."""
    folder = Path(run) / "spec" / "offset"
    samples = sorted((int(p.name.rsplit("_", 1)[1]), p) for p in folder.glob(f"{corner}_sample_*")
                     if p.name.rsplit("_", 1)[1].isdigit())
    if not samples:
        raise DatasheetError(f"{_rel(folder)}: no Monte Carlo samples at {corner}")
    out = {figure: [] for _, figure, _ in OFFSET_FIGURES}
    for _, path in samples:
        found = printed(path / "run.log")
        for figure in out:
            if len(found.get(figure, [])) != 1:
                raise DatasheetError(f"{_rel(path / 'run.log')}: {figure} printed {len(found.get(figure, []))} "
                                     f"times, not once")
            out[figure].append(found[figure][0])
    return out


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    box_um: tuple[float, float, float, float]


def read_pins(path: Path = LEF) -> tuple[list[Pin], tuple[float, float]]:
    """The LEF's pins (direction, use, first layer and first rectangle) and its SIZE in um."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{_rel(path)}: no LEF (run `make layout` and copy build/lef/ to lef/)")
    pins, size, pin = [], None, None
    for raw in path.read_text().splitlines():
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "SIZE" and len(w) == 4:
            size = (float(w[1]), float(w[3]))
        elif w[0] == "PIN" and len(w) == 2:
            pin = {"name": w[1]}
        elif pin is not None and w[0] in ("DIRECTION", "USE") and len(w) == 2:
            pin[w[0]] = w[1]
        elif pin is not None and w[0] == "LAYER" and "layer" not in pin:
            pin["layer"] = w[1]
        elif pin is not None and w[0] == "RECT" and "box" not in pin:
            pin["box"] = tuple(float(v) for v in w[1:5])
        elif pin is not None and w[0] == "END" and w[1:2] == [pin["name"]]:
            if not {"DIRECTION", "USE", "layer", "box"} <= set(pin):
                raise DatasheetError(f"{_rel(path)}: pin {pin['name']} lacks its direction, use or shape")
            pins.append(Pin(pin["name"], pin["DIRECTION"], pin["USE"], pin["layer"], pin["box"]))
            pin = None
    if size is None or not pins:
        raise DatasheetError(f"{_rel(path)}: no SIZE or no PIN")
    return pins, size


def crossings_summary(path: Path = CROSSINGS) -> tuple[str, list[str], str]:
    """docs/crossings.md's run line, its worst-of-crossings table and its misses line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{_rel(path)}: no crossings report")
    lines = path.read_text().splitlines()
    run = next((l for l in lines if l.startswith("Run:")), None)
    try:
        start = next(i for i, l in enumerate(lines) if l.startswith("Worst of the"))
    except StopIteration:
        raise DatasheetError(f"{_rel(path)}: no 'Worst of the' section") from None
    table = []
    for l in lines[start + 1:]:
        if l.startswith("|"):
            table.append(l)
        elif table:
            break
    misses = next((l for l in lines if l.startswith("Misses (")), None)
    if run is None or len(table) < 3 or misses is None:
        raise DatasheetError(f"{_rel(path)}: its run line, worst table or misses line is missing")
    return run[len("Run:"):].strip(), table, misses.rstrip(":")


# --- the run's identity -----------------------------------------------------------------------------------------

def commit_of(root: Path = ROOT) -> str:
    """The short commit of the project's tree, with '(working tree dirty)' where files other than the datasheet's
    own outputs differ from it; 'no git' outside a repository."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "no git"
    dirty = [s for s in status if not s[3:].startswith("docs/datasheet")]
    return head + (" (working tree dirty)" if dirty else "")


def _stamp(path: Path) -> str:
    return dt.datetime.fromtimestamp(Path(path).stat().st_mtime, dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def _rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# --- figures ----------------------------------------------------------------------------------------------------

def fmt(value: float, digits: int = 5) -> str:
    """A figure as the datasheet prints it: `digits` significant digits, no exponent for |value| in 1e-4..1e6."""
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        exp = math.floor(math.log10(abs(value)))
        text = f"{value:.{max(digits - 1 - exp, 0)}f}"
    return text


@dataclass
class Row:
    name: str
    about: str
    unit: str
    limit: str
    worst: float | None = None
    corner: str = ""
    statistic: str = ""
    margin: float | None = None
    typical: list[float] = field(default_factory=list)
    status: str = ""
    least: tuple[float, str] | None = None
    greatest: tuple[float, str] | None = None


def _limit_text(spec: dict) -> str:
    parts = []
    if "min" in spec:
        parts.append(f"at least {fmt(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {fmt(spec['max'])}")
    return ", ".join(parts) or "no limit"


def margin(spec: dict, value: float) -> float | None:
    """The distance from a figure to its limit, positive inside: value - min, max - value, or the nearer of both."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides) if sides else None


def rows_of(report: dict, limits: list[dict], values: list[tuple[str, str, float, str]]) -> list[Row]:
    """Each row of the specification with its run's figures: binding rows from the report (worst, corner, status),
    stretch rows from the values (least and greatest), each with its typical-corner values."""
    items = {it.get("name"): it for it in report["checks"]["spec"]["items"]}
    out = []
    for spec in limits:
        name = spec["name"]
        row = Row(name, spec.get("about", ""), spec.get("unit", ""), _limit_text(spec))
        mine = [(where, v) for r, where, v, _ in values if r == name]
        if not mine:
            raise DatasheetError(f"values: no value of row {name}")
        row.typical = [v for where, v in mine if where.split(",")[0].strip() == TYPICAL]
        key = f"spec.{name}"
        if key not in report["figures"]:
            raise DatasheetError(f"report: no figure {key}")
        try:
            figure = float(report["figures"][key])
        except (TypeError, ValueError):
            raise DatasheetError(f"report: figure {key} is {report['figures'][key]!r}, not a number") from None
        if spec.get("stretch"):
            low = min(mine, key=lambda wv: wv[1])
            high = max(mine, key=lambda wv: wv[1])
            row.least, row.greatest = (low[1], low[0]), (high[1], high[0])
            row.worst, row.status = figure, "measured (stretch)"
        else:
            item = items.get(name)
            if item is None:
                raise DatasheetError(f"report: no spec item {name}")
            row.corner, row.statistic = worst_corner(item)
            row.worst, row.status = figure, {"pass": "met", "fail": "not met"}.get(item.get("status"),
                                                                                  str(item.get("status")))
            row.margin = margin(spec, figure)
            if not any(abs(v - figure) <= 1e-6 * max(1.0, abs(figure)) for _, v in mine):
                raise DatasheetError(f"report: figure {key} = {figure:g} is none of the values' {name} figures "
                                     f"(the report and the values are of different runs)")
        out.append(row)
    return out


# --- the plots --------------------------------------------------------------------------------------------------

def _csv_text(header: list[str], columns: list[list[str]]) -> str:
    lines = [",".join(header)]
    lines += [",".join(col[i] for col in columns) for i in range(len(columns[0]))]
    return "\n".join(lines) + "\n"


def read_csv_columns(path: Path) -> tuple[list[str], list[list[float]]]:
    text = Path(path).read_text().splitlines()
    header = text[0].split(",")
    cols = [[] for _ in header]
    for raw in text[1:]:
        for k, w in enumerate(raw.split(",")):
            cols[k].append(float(w))
    return header, cols


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "svg.hashsalt": "wicket"})
    return plt


def _save(fig, path: Path, run_line: str) -> None:
    import textwrap
    fig.text(0.005, 0.005, "\n".join(textwrap.wrap(run_line, 150)), fontsize=6, color="0.35", ha="left",
             va="bottom")
    fig.savefig(path, dpi=100, metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(fig)


def same_frequencies(waves: dict[str, dict[str, list[float]]], what: str) -> list[float]:
    freqs = [w["frequency"] for w in waves.values()]
    if any(len(f) != len(freqs[0]) or any(abs(a - b) > 1e-6 * b for a, b in zip(f, freqs[0])) for f in freqs):
        raise DatasheetError(f"{what}: the corners' frequency points differ")
    return freqs[0]


# The plotted responses stop at 1 GHz and are printed to 0.01 dB and 0.1 deg: above some 500 MHz the extraction of a
# clean clone read up to 0.26 dB and 0.6 deg off the repository's at 10 GHz (design review DR-81).
PLOT_STOP_HZ = 1e9


def bode_csv(waves: dict[str, dict[str, list[float]]], db: str, deg: str, what: str) -> str:
    freqs = same_frequencies(waves, what)
    keep = [k for k, f in enumerate(freqs) if f <= PLOT_STOP_HZ * (1 + 1e-9)]
    header, cols = ["frequency_hz"], [[fmt(freqs[k], 6) for k in keep]]
    for corner, w in waves.items():
        header += [f"{corner}_db", f"{corner}_deg"]
        cols += [[f"{w[db][k]:.2f}" for k in keep], [f"{w[deg][k]:.1f}" for k in keep]]
    return _csv_text(header, cols)


def plot_bode(csv_path: Path, png: Path, title: str, run_line: str, unity: bool = False) -> None:
    plt = _plt()
    header, cols = read_csv_columns(csv_path)
    f = cols[0]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for k in range(1, len(header), 2):
        corner = header[k][:-3]
        top.semilogx(f, cols[k], label=corner)
        bottom.semilogx(f, cols[k + 1], label=corner)
    top.axhline(0 if unity else -3, color="0.5", lw=0.6, ls="--")
    bottom.axhline(-180 if unity else 0, color="0.5", lw=0.6, ls="--")
    top.set(ylabel="|T| (dB)" if unity else "|Vout/Vin| (dB)", title=title)
    if not unity:
        top.set_ylim(-30, 6)
    bottom.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    top.legend()
    for ax in (top, bottom):
        ax.grid(True, which="both", lw=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    _save(fig, png, run_line)


OFFSET_DECIMALS = 2   # the samples in mV to 10 uV: two extractions of one GDS read a sample up to 1.1 uV apart (DR-87)


def offset_csv(samples: dict[str, list[float]]) -> str:
    n = len(samples["vos_mv"])
    header = ["sample"] + [figure for _, figure, _ in OFFSET_FIGURES]
    cols = [[str(k + 1) for k in range(n)]] + [[f"{v:.{OFFSET_DECIMALS}f}" for v in samples[figure]]
                                               for _, figure, _ in OFFSET_FIGURES]
    return _csv_text(header, cols)


def plot_offset(csv_path: Path, png: Path, corner: str, run_line: str) -> None:
    import statistics
    plt = _plt()
    header, cols = read_csv_columns(csv_path)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for (row, figure, where), values in zip(OFFSET_FIGURES, cols[1:]):
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        ax.hist(values, bins=16, range=(-10, 10), histtype="step", lw=1.2,
                label=f"{where}: mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    for bar in (-20, 20):
        ax.axvline(bar, color="r", lw=0.8, ls="--")
    ax.set(xlim=(-22, 22), xlabel="Vout - Vin (mV)", ylabel="samples",
           title=f"Offset, Monte Carlo of {len(cols[0])} samples at {corner} (limits +/-20 mV dashed)")
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    _save(fig, png, run_line)


def window_csv(waves: dict[str, dict[str, list[float]]]) -> str:
    vins = [w["v-sweep"] for w in waves.values()]
    if any(len(v) != len(vins[0]) or any(abs(a - b) > 1e-9 for a, b in zip(v, vins[0])) for v in vins):
        raise DatasheetError("window: the corners' input sweeps differ")
    # The sweep's two end points carry no central difference (the bench sets them to 0): left out.
    header, cols = ["vin_v"], [[f"{v:.3f}" for v in vins[0][1:-1]]]
    for corner, w in waves.items():
        header.append(f"{corner}_gain")
        # To 1e-3: two extractions of one GDS read the gain up to 6e-4 apart at a point (design review DR-76).
        cols.append([f"{v:.3f}" for v in w["g"][1:-1]])
    return _csv_text(header, cols)


def plot_window(csv_path: Path, png: Path, bars: tuple[float, float], window: tuple[float, float],
                run_line: str) -> None:
    plt = _plt()
    header, cols = read_csv_columns(csv_path)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for name, g in zip(header[1:], cols[1:]):
        ax.plot(cols[0], g, label=name[:-5])
    for bar in bars:
        ax.axhline(bar, color="r", lw=0.8, ls="--")
    ax.axvspan(*window, color="0.9", zorder=0)
    ax.set(ylim=(0.95, 1.03), xlabel="Vin (V)", ylabel="dVout/dVin",
           title=f"Incremental gain; the input window {window[0]:g} to {window[1]:g} V shaded, the gain rows' "
                 f"bars dashed")
    ax.legend()
    ax.grid(True, lw=0.3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    _save(fig, png, run_line)


LAYOUT_LAYERS = (  # (GDS layer, datatype), colour, name
    ((64, 20), "#e3f2e3", "nwell"), ((65, 20), "#5faa5f", "diff"), ((65, 44), "#2e7d32", "tap"),
    ((66, 20), "#d32f2f", "poly"), ((67, 20), "#b39ddb", "li"), ((68, 20), "#64b5f6", "met1"),
    ((69, 20), "#f06292", "met2"), ((70, 20), "#26a69a", "met3"), ((89, 44), "#ffb300", "capm"),
    ((71, 20), "#6d4c41", "met4"))


def plot_layout(gds: Path, png: Path, pins: list[Pin], run_line: str) -> tuple[float, float, float, float]:
    """The layout's picture: the main drawn layers, flattened, with the pins' names; returns the GDS's bounding
    box in um."""
    import klayout.db as db
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch
    plt = _plt()
    if not Path(gds).is_file():
        raise DatasheetError(f"{_rel(gds)}: no GDS (run `make layout`)")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(CELL):
        raise DatasheetError(f"{_rel(gds)}: no cell {CELL}")
    top = layout.cell(CELL)
    box = top.dbbox()
    fig, ax = plt.subplots(figsize=(6.4, 6.6))
    handles = []
    for (layer, datatype), colour, name in LAYOUT_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polys = [[(pt.x * layout.dbu, pt.y * layout.dbu) for pt in p.each_point_hull()] for p in region.each()]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=0.35))
            handles.append(Patch(color=colour, alpha=0.6, label=name))
    for pin in pins:
        x = (pin.box_um[0] + pin.box_um[2]) / 2
        y = (pin.box_um[1] + pin.box_um[3]) / 2
        ax.plot([x], [y], "k.", ms=3)
        ax.annotate(pin.name, (x, y), xytext=(3, 3), textcoords="offset points", fontsize=7, weight="bold")
    ax.set(xlim=(box.left - 1, box.right + 1), ylim=(box.bottom - 1, box.top + 1), aspect="equal",
           xlabel="x (um)", ylabel="y (um)", title=f"{CELL}, {box.width():.2f} x {box.height():.2f} um")
    ax.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    _save(fig, png, run_line)
    return box.left, box.bottom, box.right, box.top


# --- second readings: each plot's data against the figure its bench printed -------------------------------------

def _log_interp(x0: float, x1: float, y0: float, y1: float, y: float) -> float:
    """The x (on a log axis) where a straight line in log x from (x0, y0) to (x1, y1) reaches y."""
    t = (y - y0) / (y1 - y0)
    return 10 ** (math.log10(x0) + t * (math.log10(x1) - math.log10(x0)))


def bandwidth_mhz(freqs: list[float], db: list[float]) -> float:
    """The -3 dB frequency of a response, against its first point (the ac bench's reference), in MHz: the first
    fall through the first point's dB minus 3, interpolated in log frequency; none raises."""
    target = db[0] - 3.0
    for k in range(1, len(db)):
        if db[k - 1] > target >= db[k]:
            return _log_interp(freqs[k - 1], freqs[k], db[k - 1], db[k], target) / 1e6
    raise DatasheetError("the response never falls 3 dB below its first point")


def crossover(freqs: list[float], db: list[float], deg: list[float]) -> tuple[float, float]:
    """Where |T| first falls through 0 dB: (frequency in MHz, phase margin = 180 + phase in degrees), linear in log
    frequency between the two points; none raises."""
    for k in range(1, len(db)):
        if db[k - 1] > 0.0 >= db[k]:
            f = _log_interp(freqs[k - 1], freqs[k], db[k - 1], db[k], 0.0)
            t = (math.log10(f) - math.log10(freqs[k - 1])) / (math.log10(freqs[k]) - math.log10(freqs[k - 1]))
            return f / 1e6, 180.0 + deg[k - 1] + t * (deg[k] - deg[k - 1])
    raise DatasheetError("|T| never falls through 0 dB")


def window_edges(vin: list[float], gain: list[float], middle: float, bars: tuple[float, float]) -> tuple[float, float]:
    """The last inputs on each side of the point nearest `middle` where the gain stays within the bars, walking out
    from it (as the window bench does); a middle outside the bars raises."""
    k = min(range(len(vin)), key=lambda i: abs(vin[i] - middle))
    inside = [bars[0] <= g <= bars[1] for g in gain]
    if not inside[k]:
        raise DatasheetError(f"the gain at {vin[k]:g} V is outside {bars[0]:g} to {bars[1]:g}")
    lo = k
    while lo > 0 and inside[lo - 1]:
        lo -= 1
    hi = k
    while hi < len(vin) - 1 and inside[hi + 1]:
        hi += 1
    return vin[lo], vin[hi]


def offset_bounds(samples: list[float]) -> tuple[float, float]:
    """mean - 3 sigma and mean + 3 sigma of a sample set (sigma with n - 1), as the offset rows' 3sigma statistic."""
    import statistics
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    return mean - 3 * sigma, mean + 3 * sigma


def _agree(what: str, ours: float, printed_value: float, rel: float = 0.0, abs_: float = 0.0) -> None:
    if abs(ours - printed_value) > max(rel * abs(printed_value), abs_):
        raise DatasheetError(f"{what}: {ours:.6g} from the plotted data against {printed_value:.6g} printed by the "
                             f"bench (the data and the figure are not of one run, or one is misread)")


def hold_to_benches(run: Path, corners: tuple[str, ...], bode_csv_path: Path, loop_csv_path: Path) -> None:
    """The plotted Bode data's -3 dB frequency within 1 % of the ac bench's bw_mhz at the window's middle (its second
    print), and the plotted return ratio's crossover within 1 % and its margin within 0.5 deg of the loop bench's
    fu_mhz and pm_deg there, at each corner."""
    _, bode = read_csv_columns(bode_csv_path)
    _, loop = read_csv_columns(loop_csv_path)
    for k, corner in enumerate(corners):
        bw = printed(Path(run) / "spec" / "ac" / corner / "run.log").get("bw_mhz", [])
        lp = printed(Path(run) / "spec" / "loop" / corner / "run.log")
        if len(bw) != 3 or len(lp.get("pm_deg", [])) != 3 or len(lp.get("fu_mhz", [])) != 3:
            raise DatasheetError(f"{corner}: the ac or loop bench printed no three bw_mhz, pm_deg or fu_mhz")
        _agree(f"bandwidth at {corner}", bandwidth_mhz(bode[0], bode[1 + 2 * k]), bw[1], rel=0.01)
        fu, pm = crossover(loop[0], loop[1 + 2 * k], loop[2 + 2 * k])
        _agree(f"crossover at {corner}", fu, lp["fu_mhz"][1], rel=0.01)
        _agree(f"phase margin at {corner}", pm, lp["pm_deg"][1], abs_=0.5)


def hold_offset_to_values(samples: dict[str, list[float]], values: list[tuple[str, str, float, str]],
                          corner: str) -> None:
    """The histogram's samples give the offset rows' two 3sigma figures at that corner, as the run's values hold
    them (to 1e-6 of the figure)."""
    for row, figure, _ in OFFSET_FIGURES:
        judged = sorted(v for r, where, v, _ in values if r == row and where.split(",")[0].strip() == corner)
        if len(judged) != 2:
            raise DatasheetError(f"values: {len(judged)} figures of {row} at {corner}, not the 3sigma pair")
        for ours, theirs in zip(offset_bounds(samples[figure]), judged):
            _agree(f"{row} at {corner}", ours, theirs, rel=1e-6, abs_=1e-9)


# --- the datasheet ----------------------------------------------------------------------------------------------

@dataclass
class Inputs:
    run: Path = RUN
    window_run: Path = WINDOW_RUN
    limits: Path = LIMITS
    spec_input: Path = SPEC_INPUT
    lef: Path = LEF
    gds: Path = GDS
    crossings: Path = CROSSINGS
    design: Path | None = None


def _window_edges(folder: Path, corner: str) -> tuple[float, float]:
    found = printed(folder / "run.log")
    try:
        return found["window_lo_v"][-1], found["window_hi_v"][-1]
    except KeyError:
        raise DatasheetError(f"{_rel(folder / 'run.log')}: no window_lo_v or window_hi_v printed") from None


def _sha256(path: Path) -> str:
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def same_layout(report: dict, gds: Path, window_logs: list[Path]) -> None:
    """The run judged the GDS that is built now (report.json's inputs hold its SHA-256), and each window run was
    made from it (its log is newer than the GDS). Magic's extraction names its pieces differently on each run, so
    the extracted netlists themselves can't be compared."""
    key = f"build/gds/{CELL}.gds"
    recorded = report.get("inputs", {}).get(key) if isinstance(report.get("inputs"), dict) else None
    if recorded is None:
        raise DatasheetError(f"report: no 'inputs' entry for {key}")
    if not Path(gds).is_file():
        raise DatasheetError(f"{_rel(gds)}: no GDS (run `make layout`)")
    if _sha256(gds) != recorded:
        raise DatasheetError(f"{_rel(gds)} is not the GDS that the run judged: run `make signoff` again")
    for log in window_logs:
        if not Path(log).is_file():
            raise DatasheetError(f"{_rel(log)}: missing (run `make window`)")
        if Path(log).stat().st_mtime < Path(gds).stat().st_mtime:
            raise DatasheetError(f"{_rel(log)} is older than {_rel(gds)}: run `make window` again")


def write(out: Path, inputs: Inputs = Inputs()) -> list[Path]:
    """Write OUT/datasheet.md and its plots and their data under OUT/datasheet/; returns the files written."""
    out = Path(out)
    report = read_report(inputs.run / "report.json")
    values = read_values(inputs.run / "spec" / "values.csv")
    limits, corners = read_limits(inputs.limits)
    rows = rows_of(report, limits, values)
    pins, size = read_pins(inputs.lef)
    cross_run, cross_table, cross_misses = crossings_summary(inputs.crossings)
    try:
        design = load_design(inputs.design) if inputs.design else load_design()
        window_in = tomllib.loads(Path(inputs.spec_input).read_text())["window"]
        window = (float(window_in["vin_lo_v"]), float(window_in["vin_hi_v"]))
    except (DesignError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as err:
        raise DatasheetError(f"the design point or the specification input can't be read ({err})") from None
    commit = commit_of()
    command = "`signoff run signoff/follower.toml`"
    gds_id = str(report.get("inputs", {}).get(f"build/gds/{CELL}.gds", "?"))[:12]
    drawn = f"drawn by `make datasheet` at commit {commit}"
    run_line = (f"{RUN_PREFIX} {command} (signoff {report.get('version', '?')}) on the GDS of SHA-256 {gds_id}..., "
                f"verdict {report['verdict']}, report written {_stamp(inputs.run / 'report.json')}; {drawn}.")
    plots = out / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    written = []

    def put(name: str, text: str) -> Path:
        path = plots / name
        path.write_text(text)
        written.append(path)
        return path

    # Bode plot of Vout/Vin and the return ratio at the three corners (the window's middle).
    bode = {c: read_wave(inputs.run / "spec" / "ac" / c / "bode_mid.txt", ("frequency", "bode_db", "bode_deg"))
            for c in PLOT_CORNERS}
    path = put("bode.csv", bode_csv(bode, "bode_db", "bode_deg", "bode"))
    plot_bode(path, plots / "bode.png", f"Vout/Vin, SNS at OUT, 1 pF load, Vin = {sum(window) / 2:g} V", run_line)
    loop = {c: read_wave(inputs.run / "spec" / "loop" / c / "loop_mid.txt", ("frequency", "t_db", "t_deg"))
            for c in PLOT_CORNERS}
    path = put("loop.csv", bode_csv(loop, "t_db", "t_deg", "loop"))
    plot_bode(path, plots / "loop.png", f"Return ratio T of the main loop at SNS (Tian's probe), Vin = "
              f"{sum(window) / 2:g} V", run_line, unity=True)
    hold_to_benches(inputs.run, PLOT_CORNERS, plots / "bode.csv", plots / "loop.csv")
    written += [plots / "bode.png", plots / "loop.png"]

    # The offset's Monte Carlo at the worst corner of the offset rows.
    offset_rows = [r for r in rows if r.name in [o for o, _, _ in OFFSET_FIGURES]]
    worst_offset = min(offset_rows, key=lambda r: r.margin)
    samples = offset_samples(inputs.run, worst_offset.corner)
    hold_offset_to_values(samples, values, worst_offset.corner)
    path = put("offset.csv", offset_csv(samples))
    plot_offset(path, plots / "offset.png", worst_offset.corner, run_line)
    written.append(plots / "offset.png")

    # The incremental gain over the input window at its two limiting corners (`make window`).
    edges = {}
    waves = {}
    same_layout(report, inputs.gds, [inputs.window_run / "spec" / "window" / c / "run.log" for c in WINDOW_CORNERS])
    for c in WINDOW_CORNERS:
        folder = inputs.window_run / "spec" / "window" / c
        waves[c] = read_wave(folder / "window.txt", ("v-sweep", "g"))
        edges[c] = _window_edges(folder, c)
    window_stamp = _stamp(inputs.window_run / "spec" / "window" / WINDOW_CORNERS[0] / "run.log")
    window_line = (f"{RUN_PREFIX} `make window` (`signoff sim signoff/follower.toml window --corner "
                   f"{','.join(WINDOW_CORNERS)}`) on the GDS that the run judged, {window_stamp}; {drawn}.")
    gain_rows = {r["name"]: r for r in limits}
    bars = (gain_rows["gain_min"]["min"], gain_rows["gain_max"]["max"])
    path = put("window.csv", window_csv(waves))
    for c in WINDOW_CORNERS:   # on the bench's own numbers: the CSV's rounding may move a point across a bar
        again = window_edges(waves[c]["v-sweep"][1:-1], waves[c]["g"][1:-1], sum(window) / 2, bars)
        for what, ours, theirs in zip(("low", "high"), again, edges[c]):
            _agree(f"window's {what} edge at {c}", ours, theirs, abs_=1e-6)
    plot_window(path, plots / "window.png", bars, window, window_line)
    written.append(plots / "window.png")

    # The layout's picture.
    layout_line = (f"{RUN_PREFIX} `make layout`, build/gds/{CELL}.gds of SHA-256 {gds_id}..., {_stamp(inputs.gds)}; "
                   f"{drawn}.")
    bbox = plot_layout(inputs.gds, plots / "layout.png", pins, layout_line)
    written.append(plots / "layout.png")

    md = markdown(report, rows, corners, pins, size, bbox, design, window, edges, worst_offset, samples,
                  (cross_run, cross_table, cross_misses), run_line, window_line, layout_line)
    path = out / "datasheet.md"
    path.write_text(md)
    written.insert(0, path)
    return written


def markdown(report, rows, corners, pins, size, bbox, design, window, edges, worst_offset, samples, crossings,
             run_line, window_line, layout_line) -> str:
    """The datasheet's text."""
    import statistics
    vdds = sorted({c["vdd"] for c in corners})
    temps = sorted({c["temp"] for c in corners})
    cls = sorted({c["params"]["cl"] for c in corners})
    processes = []
    for c in corners:
        text = c["process"] + (f" (res/cap {c['res']})" if "res" in c else "")
        if text not in processes:
            processes.append(text)
    L = [
        f"# {CELL}: precision voltage follower, SKY130 5 V devices",
        "",
        "Generated by `make datasheet` (wicket_sizer/handover/datasheet.py) from a sign-off run's report and its "
        "benches' outputs; do not edit. `make datasheet-check` regenerates it into build/datasheet/ and fails where "
        "a figure differs from this one by more than its last printed digit.",
        "",
        run_line,
        "",
        "## Description",
        "",
        f"{CELL} is a unity-gain voltage buffer for sensor front ends: the all-NMOS-II precision follower of the "
        "dissertation \"Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology\" "
        "(Section 2.8.1), drawn on the kit's 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) with a Miller "
        "capacitor and zero-setting resistor (CC, RZ) for the main loop. SNS is the loop's sense input: joined to "
        "OUT at the load, the cell follows IN. Every figure below is of the extracted layout (Magic, R and C) at "
        f"the specification's corners, with IN and IBIAS driven by ideal sources ({fmt(design.ibias_ua)} uA), with "
        "the Monte Carlo for the offset rows.",
        "",
        f"Sign-off verdict of the run: **{report['verdict']}**. Checks: "
        + ", ".join(f"{name} {check.get('status', '?')}" for name, check in report["checks"].items()) + ".",
        "",
        "## Pins",
        "",
        f"From lef/{CELL}.lef (the cell's abstract, {fmt(size[0])} x {fmt(size[1])} um, the GDS's bounding box "
        f"{fmt(bbox[2] - bbox[0])} x {fmt(bbox[3] - bbox[1])} um).",
        "",
        "| pin | direction | use | layer | centre x, y (um) | function |",
        "|---|---|---|---|---|---|",
    ]
    for p in pins:
        x, y = (p.box_um[0] + p.box_um[2]) / 2, (p.box_um[1] + p.box_um[3]) / 2
        L.append(f"| {p.name} | {p.direction.lower()} | {p.use.lower()} | {p.layer} | {x:.3f}, {y:.3f} | "
                 f"{PIN_ABOUT.get(p.name, '')} |")
    L += [
        "",
        "## Operating range",
        "",
        "| quantity | range | note |",
        "|---|---|---|",
        f"| VDD | {fmt(vdds[0])} to {fmt(vdds[-1])} V | corners at {', '.join(fmt(v) for v in vdds)} V |",
        f"| temperature | {fmt(temps[0])} to {fmt(temps[-1])} C | corners at {', '.join(fmt(t) for t in temps)} C |",
        f"| process | {', '.join(processes)} | the specification's corners |",
        f"| input (IN) | {fmt(window[0])} to {fmt(window[1])} V | the input window, the same at every corner |",
        f"| load at OUT | {', '.join(fmt(c * 1e12) for c in cls)} pF | |",
        f"| IBIAS | {fmt(design.ibias_ua)} uA | drawn out of the pin and held at every supply by a sink of high output "
        "impedance, with nothing else on the pin; every current of the cell scales with it. Every figure is taken "
        f"with an ideal {fmt(design.ibias_ua)} uA source. IBIAS a few percent high (a simple mirror at 5.5 V), or "
        "capacitance on the pin (1 pF) with IBIAS 1 % high, takes the phase margin below its row at ff with res/cap "
        "high, -40 C and 5.5 V; IBIAS 10 % low takes the bandwidth below its row at sf, 125 C and 3.0 V; capacitance "
        "on the pin lowers the PSRR. |",
        "",
        "## Specification",
        "",
        "Each row's worst figure over the corners after extraction, its corner and its margin to the limit; the "
        f"typical column is {TYPICAL} (the row's figures there, the one nearest the worst figure first where a row has "
        "several: the window's three points for bandwidth and phase margin, mean - 3 sigma and mean + 3 sigma for "
        "the offset rows).",
        "",
        "| row | limit | worst | unit | corner | margin | typical | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    specs = {r.name: r for r in rows}
    for r in rows:
        if r.status == "measured (stretch)":
            continue
        where = r.corner + (f" ({r.statistic})" if r.statistic else "")
        typ = " / ".join(fmt(v) for v in sorted(r.typical, key=lambda v: abs(v - r.worst)))
        about = r.about.replace("|", "\\|")
        L.append(f"| {r.name}: {about} | {r.limit} | {fmt(r.worst)} | {r.unit} | {where} | "
                 f"{fmt(r.margin, 4)} | {typ} | {r.status} |")
    L += [
        "",
        "The gain rows' figures are the dc bench's central differences over +-5 mV under signoff's ngspice settings, "
        "where each point of the sweep on the extracted cell takes gmin stepping; at ngspice's default tolerance "
        "they carry an error of up to some 3e-3 (at tt_27_3v3 gain_min reads 0.99918 at reltol 1e-6; design review "
        "DR-77).",
        "",
        "Stretch rows (measured, no limit): least and greatest over the corners.",
        "",
        "| row | least | corner | greatest | corner | typical | unit |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        if r.status != "measured (stretch)":
            continue
        typ = " / ".join(fmt(v) for v in r.typical) or "one figure, not by corner"
        L.append(f"| {r.name}: {r.about} | {fmt(r.least[0])} | {r.least[1]} | {fmt(r.greatest[0])} | "
                 f"{r.greatest[1]} | {typ} | {r.unit} |")
    vos = samples["vos_mv"]
    L += [
        "",
        "## Frequency response",
        "",
        f"Vout/Vin with SNS at OUT into the 1 pF load, and the main loop's return ratio T broken at SNS, at "
        f"{', '.join(PLOT_CORNERS)}, at the window's middle. Data: datasheet/bode.csv, datasheet/loop.csv.",
        "",
        "![Vout/Vin](datasheet/bode.png)",
        "",
        run_line,
        "",
        "![Return ratio](datasheet/loop.png)",
        "",
        run_line,
        "",
        "## Offset",
        "",
        f"The Monte Carlo (40 fixed-seed samples of the kit's mismatch) at {worst_offset.corner}, the corner of the "
        f"offset rows' least margin ({worst_offset.name}, {fmt(worst_offset.worst)} mV). Mean and sigma of the "
        f"{len(vos)} samples there: "
        + "; ".join(f"{where} {fmt(statistics.fmean(samples[figure]), 3)} mV and "
                    f"{fmt(statistics.stdev(samples[figure]), 3)} mV" for _, figure, where in OFFSET_FIGURES)
        + ". Data: datasheet/offset.csv.",
        "",
        "![Offset](datasheet/offset.png)",
        "",
        run_line,
        "",
        "## Input window",
        "",
        "The incremental gain dVout/dVin against Vin at the two corners that limit the window, from the window "
        "bench on the extraction of the GDS that the run judged; the range where the gain stays within the gain rows' "
        "bars around the "
        "window's middle:",
        "",
        "| corner | from (V) | to (V) | width (V) |",
        "|---|---|---|---|",
    ]
    for c, (lo, hi) in edges.items():
        L.append(f"| {c} | {fmt(lo, 4)} | {fmt(hi, 4)} | {fmt(hi - lo, 4)} |")
    L += [
        "",
        "![Window](datasheet/window.png)",
        "",
        window_line,
        "",
        "## Crossings",
        "",
        "The specification's corners hold tt, ss and ff with their own res/cap; `make crossings` runs the dc, ac, "
        "loop and tran benches at the 16 crossings they do not hold (ss with res/cap low, ff with high, sf, fs), on "
        "the extracted netlist. Its worst figures, copied from docs/crossings.md:",
        "",
        *crossings[1],
        "",
        crossings[2] + ".",
        "",
        f"{RUN_PREFIX} {crossings[0]}",
        "",
        "## Layout",
        "",
        f"The drawn cell, {fmt(bbox[2] - bbox[0])} x {fmt(bbox[3] - bbox[1])} um "
        f"({fmt(specs['area'].worst) if 'area' in specs else '?'} um2): the nfets in their p-tap guard ring (VSS) "
        "below, the resistor RZ and the MIM capacitor CC to the right, the pfets in their n-tap ring (VDD) above.",
        "",
        "![Layout](datasheet/layout.png)",
        "",
        layout_line,
        "",
    ]
    return "\n".join(L)


# --- holding a regenerated datasheet to the committed one -------------------------------------------------------

# A number standing on its own: not part of a name such as tt_27_3v3, um2 or Section 2.8.1.
_NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?!\w|\.\w)")


def _step(text: str) -> float:
    """One step of a printed number's last digit: '0.99442' -> 1e-5, '458.45' -> 0.01, '4292' -> 1, '1.5e-3' ->
    1e-4."""
    mantissa, _, exp = text.lower().partition("e")
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    return 10.0 ** (-decimals + (int(exp) if exp else 0))


def compare_text(committed: str, built: str, what: str) -> list[str]:
    """Where a regenerated text differs from the committed one: the same lines but those that start with 'Run:',
    text equal, each number within one step of the committed number's last printed digit."""
    a = [l for l in committed.splitlines() if not l.startswith(RUN_PREFIX)]
    b = [l for l in built.splitlines() if not l.startswith(RUN_PREFIX)]
    problems = []
    if len(a) != len(b):
        problems.append(f"{what}: {len(b)} lines regenerated against {len(a)} committed")
    for n, (x, y) in enumerate(zip(a, b), start=1):
        if _NUMBER.sub("#", x) != _NUMBER.sub("#", y):
            problems.append(f"{what}, line {n}: text differs: {x!r} committed, {y!r} regenerated")
            continue
        for u, v in zip(_NUMBER.findall(x), _NUMBER.findall(y)):
            if abs(float(u) - float(v)) > _step(u) * (1 + 1e-9):
                problems.append(f"{what}, line {n}: {v} regenerated against {u} committed (beyond its printed "
                                f"rounding, {_step(u):g})")
    return problems


def compare(committed: Path, built: Path) -> list[str]:
    """A regenerated datasheet (under built) against the committed one (under committed): datasheet.md and each
    CSV of its plots; a missing file on either side is a problem, and so is a plot (PNG) missing from either."""
    committed, built = Path(committed), Path(built)
    problems = []
    names = ["datasheet.md"] + sorted({p.relative_to(committed).as_posix() for p in committed.glob("datasheet/*")}
                                      | {p.relative_to(built).as_posix() for p in built.glob("datasheet/*")})
    for name in names:
        a, b = committed / name, built / name
        if not a.is_file() or not b.is_file():
            problems.append(f"{name}: {'not committed' if not a.is_file() else 'not regenerated'}")
            continue
        if name.endswith((".md", ".csv")):
            problems += compare_text(a.read_text(), b.read_text(), name)
    return problems
