"""The wiring's capacitances of the drawn cell, read from signoff's RC extraction: the engine's layout allowance.

`wicket-sizer wiring EXTRACTED` reads an extracted netlist of wicket_follower (the subcircuit signoff simulates,
such as build/signoff/follower.sim.ac/spec/ac/tt_27_3v3/cells.spice after `signoff sim signoff/follower.toml ac`),
sums its capacitors between each two nets (a net's pieces NET__... are one net; VDD and VSS are AC grounds, "0"),
and writes designs/wicket_follower.wiring.toml, which says in its first line what generated it. The extraction's
resistors are left out: at the design point of this file's first extraction the model with its capacitances alone
read the extracted loop probe's margin within 0.5 to 2.9 degrees at ff_125_3v0.

The sizing engine adds these capacitances to its small-signal model (wicket_sizer.model.follower), so that its
bandwidth and phase-margin targets are extracted figures. The allowance is one layout's, fitted once to one
extraction and named with it; for another design point it is scaled by the layout generator's own geometry
(`scaled`): the file also holds each signal net's drawn wire area of the extracted point (its tracks, gate buses
and trunk, wicket_sizer.layout.magic.drawn_nets_um2), and a capacitance to ground grows with its net's drawn area,
one between two nets with the root of the product of both nets' growth. A net the generator draws no track, bus or
trunk for (ncc) keeps its figure. The file's comments also give each signal net's extracted resistance: the most,
over the net's pieces, of the least resistance from the net's pin to the piece through the extraction's resistors.
"""

from __future__ import annotations

import heapq
import math
import re
import tomllib
from pathlib import Path

from .design import ROOT, DesignError

WIRING = ROOT / "designs" / "wicket_follower.wiring.toml"
NETS = ("v2", "v3", "v4", "OUT", "SNS", "IN", "IBIAS", "ncc", "s3", "s4")
GROUNDS = ("VDD", "VSS")
UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
LEAST_F = 0.01e-15   # pairs under this are left out of the file


class WiringError(DesignError):
    """An extraction or an allowance file that can't be read; the message names the file and the line."""


def _net(name: str, where: str) -> str:
    base = name.split("__")[0]
    for known in NETS + GROUNDS:
        if base.lower() == known.lower():
            return "0" if known in GROUNDS else known
    raise WiringError(f"{where}: net {name!r} is none of the cell's ({', '.join(NETS + GROUNDS)})")


def _farad(text: str, where: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)F?", text, re.I)
    if not m:
        raise WiringError(f"{where}: capacitance {text!r} is not a number")
    return float(m.group(1)) * UNITS[m.group(2).lower()]


def _cell_lines(path: Path, cell: str) -> list[tuple[str, list[str], str]]:
    """(where, fields, line) of each line inside the cell's subcircuit of an extracted netlist; a missing file or
    subcircuit raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WiringError(f"{path}: extracted netlist not found") from None
    out, inside, seen = [], False, False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, seen = True, True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside:
            out.append((f"{path}:{number}", fields, line))
    if not seen:
        raise WiringError(f"{path}: no subcircuit {cell}")
    return out


def read_extracted(path: Path, cell: str = "wicket_follower") -> dict[tuple[str, str], float]:
    """The capacitance between each two nets of the cell's subcircuit, in F, keyed by the nets in sorted order."""
    pairs: dict[tuple[str, str], float] = {}
    for where, fields, line in _cell_lines(path, cell):
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise WiringError(f"{where}: a capacitor line needs two nets and a value: {line.strip()}")
            a, b = _net(fields[1], where), _net(fields[2], where)
            if a != b:
                key = tuple(sorted((a, b)))
                pairs[key] = pairs.get(key, 0.0) + _farad(fields[3], where)
    if not pairs:
        raise WiringError(f"{path}: the subcircuit {cell} holds no capacitor between two nets")
    return pairs


def read_resistance(path: Path, cell: str = "wicket_follower") -> dict[str, tuple[int, float]]:
    """Each signal net's resistors in the extraction: (how many, the most over the net's pieces of the least
    resistance from the net's pin to the piece, in ohm). VDD and VSS are left out."""
    edges: dict[str, dict[str, float]] = {}
    count: dict[str, int] = {}
    for where, fields, line in _cell_lines(path, cell):
        if fields[0][0] in "Rr":
            if len(fields) < 4:
                raise WiringError(f"{where}: a resistor line needs two nodes and a value: {line.strip()}")
            net = _net(fields[1], where)
            if net == "0":
                continue
            if _net(fields[2], where) != net:
                raise WiringError(f"{where}: a resistor between two nets: {line.strip()}")
            try:
                r = float(fields[3])
            except ValueError:
                raise WiringError(f"{where}: resistance {fields[3]!r} is not a number") from None
            a, b = fields[1], fields[2]
            for x, y in ((a, b), (b, a)):
                edges.setdefault(x, {})
                edges[x][y] = min(edges[x].get(y, math.inf), r)
            count[net] = count.get(net, 0) + 1
    out = {}
    for net in sorted(count):
        if net not in edges:
            raise WiringError(f"{path}: {net}'s resistors do not reach its pin, node {net}")
        best, todo = {net: 0.0}, [(0.0, net)]
        while todo:
            d, n = heapq.heappop(todo)
            if d > best.get(n, math.inf):
                continue
            for m, r in edges[n].items():
                if d + r < best.get(m, math.inf):
                    best[m] = d + r
                    heapq.heappush(todo, (d + r, m))
        out[net] = (count[net], max(best.values()))
    return out


def text(pairs: dict[tuple[str, str], float], source: str, drawn: dict[str, float],
         resistance: dict[str, tuple[int, float]] | None = None, design: str = "") -> str:
    """The allowance file: its first line says what generated it; then one line a pair, in fF; then the drawn wire
    area of each signal net of the extracted design point."""
    lines = [f"# generated by `wicket-sizer wiring` from {source} (signoff's RC extraction of the design point"
             + (f" {design}" if design else "") + "); do not edit: run `make wiring` (it fits the allowance to the "
             "layout of the design point then committed)",
             "# Capacitance between two nets of wicket_follower in fF; 0 is AC ground (VDD and VSS). The sizing engine",
             "# adds each to its small-signal model, scaled to another design point by the drawn areas below",
             "# (wicket_sizer.wiring)."]
    for net, (n, r) in sorted((resistance or {}).items()):
        lines.append(f"# resistance of {net}: {n} resistors, at most {r:.4g} ohm from its pin to a piece")
    lines.append("[capacitance_ff]")
    for (a, b), c in sorted(pairs.items()):
        if c >= LEAST_F:
            lines.append(f'"{a}-{b}" = {c * 1e15:.4g}')
    lines += ["", "# each signal net's drawn wire area at the extracted design point (tracks, gate buses, trunk)",
              "[drawn_um2]"]
    lines += [f'"{net}" = {a:g}' for net, a in sorted(drawn.items())]
    return "\n".join(lines) + "\n"


def scaled(pairs: dict[tuple[str, str], float], ref_drawn: dict[str, float], drawn: dict[str, float]
           ) -> dict[tuple[str, str], float]:
    """The allowance at another design point: a capacitance to ground (net "0") times its net's drawn area over
    the reference's; one between two nets times the root of the product of both ratios. A net drawn at neither
    point keeps ratio 1; a net drawn at one and not the other, or with no area at the reference, raises."""
    def ratio(net: str) -> float:
        if net == "0":
            return 1.0
        a, r = drawn.get(net), ref_drawn.get(net)
        if a is None and r is None:
            return 1.0
        if a is None or r is None or not r > 0 or not a >= 0:
            raise WiringError(f"net {net}: drawn area {a} at this point against {r} at the extracted one")
        return a / r
    out = {}
    for (a, b), c in pairs.items():
        if a == "0" or b == "0":
            out[(a, b)] = c * ratio(b if a == "0" else a)
        else:
            out[(a, b)] = c * math.sqrt(ratio(a) * ratio(b))
    return out


def load(path: Path = WIRING) -> dict[tuple[str, str], float]:
    """The allowance file's capacitances in F, keyed by the nets; a missing or garbled file raises."""
    return load_all(path)[0]


def load_all(path: Path = WIRING) -> tuple[dict[tuple[str, str], float], dict[str, float]]:
    """The allowance file's capacitances in F, keyed by the nets, and its drawn wire areas in um^2 by net; a
    missing or garbled file, or one without its [drawn_um2] table, raises."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise WiringError(f"{path}: wiring allowance not found (make wiring writes it)") from None
    except tomllib.TOMLDecodeError as err:
        raise WiringError(f"{path}: not readable as TOML ({err})") from None
    table = data.get("capacitance_ff")
    if not isinstance(table, dict) or not table:
        raise WiringError(f"{path}: no [capacitance_ff] table")
    out = {}
    for key, value in table.items():
        nets = key.split("-")
        if len(nets) != 2 or any(n not in NETS + ("0",) for n in nets) or nets[0] == nets[1]:
            raise WiringError(f"{path}: {key!r} names no two nets of the cell")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise WiringError(f"{path}: {key} = {value!r} is no capacitance in fF")
        out[tuple(sorted(nets))] = float(value) * 1e-15
    areas = data.get("drawn_um2")
    if not isinstance(areas, dict) or not areas:
        raise WiringError(f"{path}: no [drawn_um2] table (make wiring writes it)")
    drawn = {}
    for net, value in areas.items():
        if net not in NETS:
            raise WiringError(f"{path}: drawn_um2 names no net of the cell: {net!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise WiringError(f"{path}: drawn_um2.{net} = {value!r} is no area in um^2")
        drawn[net] = float(value)
    return out, drawn
