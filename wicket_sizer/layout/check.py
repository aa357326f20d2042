"""The follower's structure check: its guard rings and its matched pairs' dummies and common centroid, read from the
GDS and the design point alone (klayout.db; architecture section 2b, design review R3-2 and R3-5).

It never reads the layout generator's lists: the transistors are gate poly over diffusion (an nfet where the gate
lies in n+ implant, a pfet in p+ implant on the n-well), the rings are the tap layer (p-tap: p+ implant off the
n-well; n-tap: n+ implant on it), the islands are the diffusion's own polygons, and every net is KLayout's
extraction from the layers and the port labels. The matched pairs are the design point's devices, found by the
cell's connections (Section 2.8.1 of the dissertation): M1's gate is SNS and M2's gate is IN; M1 and M2 share their
source (the tail), and the other side of each is its drain; MB1 is the pfet with its gate on IBIAS on M1's drain and
MB2 the one on M2's.

Rules, each printed with PASS or FAIL and, on a failure, the place in the cell's um:
- p-tap ring: closed, on VSS, enclosing every nfet gate; n-tap ring: closed, on VDD, on the n-well, enclosing every
  pfet gate.
- Each pair (M1/M2, MB1/MB2): found with the design point's L and finger W; its gates on one diffusion island that
  holds no other device; the next gate past each end of its fingers a dummy (the same island, the same L and W,
  its poly on VSS for an nfet or VDD for a pfet); common centroid (both devices with the design point's number of
  gates, their gate centroids the same to the layout grid).
A rule that can't be judged (no GDS, a garbled one, no top cell of the cell's name, a layer missing, a pair not
found) fails with its reason. `make structure` runs it and writes the layout's picture with what it found marked.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..design import ROOT, Design, DesignError, load_design

GDS = ROOT / "build" / "gds" / "wicket_follower.gds"
PICTURE = ROOT / "build" / "reports" / "wicket_follower_layout.png"
GRID_NM = 5            # the layout grid (SKY130's manufacturing grid): centroids and sizes agree to it
PROBE_NM = 5           # a source/drain is probed this far beside a gate's edge

# SKY130 GDS layers (layer, datatype).
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
# Without these the devices, the rings or the supplies' nets can't be found.
REQUIRED = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm")
SUPPLY = {"n": "VSS", "p": "VDD"}        # an nfet dummy's poly is on VSS, a pfet's on VDD
KIND = {"n": "nfet", "p": "pfet"}


class CheckError(Exception):
    """The check can't be judged at all (no GDS, a garbled one, no top cell of the cell's name)."""


@dataclass
class Gate:
    """One gate: poly over diffusion. x0..y1 in nm; along is the axis its channel runs along (x for an upright gate)."""
    x0: int
    y0: int
    x1: int
    y1: int
    kind: str                 # "n" or "p"
    island: int               # index of its diffusion polygon
    poly: str                 # its poly's net ("" where unnamed: then its cluster id)
    sides: tuple[str, str]    # the nets of the source/drain on its two sides along its channel
    along: str = "x"

    @property
    def l_nm(self) -> int:
        return self.x1 - self.x0 if self.along == "x" else self.y1 - self.y0

    @property
    def w_nm(self) -> int:
        return self.y1 - self.y0 if self.along == "x" else self.x1 - self.x0

    @property
    def c2(self) -> tuple[int, int]:
        """Twice its centre (exact in nm)."""
        return self.x0 + self.x1, self.y0 + self.y1

    def at(self) -> str:
        return f"({(self.x0 + self.x1) / 2000:.3f}, {(self.y0 + self.y1) / 2000:.3f}) um"


@dataclass
class Rule:
    name: str
    ok: bool
    text: str

    def line(self) -> str:
        return f"{'PASS' if self.ok else 'FAIL'}  {self.name}: {self.text}"


@dataclass
class Found:
    """What the check read from the layout, for the rules and the picture."""
    gates: list[Gate] = field(default_factory=list)
    rings: dict[str, list] = field(default_factory=dict)        # kind -> ring polygons (nm boxes of their hulls)
    dummies: dict[tuple[str, str], Gate] = field(default_factory=dict)   # (pair, "left" or "right") -> its dummy
    pairs: dict[str, list[Gate]] = field(default_factory=dict)  # device -> its gates


def _net_text(net: str) -> str:
    """A net as the messages name it: its label, or an unnamed net."""
    return "no net" if not net else f"an unnamed net ({net})" if net.startswith("#") else net


def _um(v: float) -> str:
    return f"{v / 1000:.3f}"


def _place(x2: int, y2: int) -> str:
    """A place given as twice its nm coordinates, in um."""
    return f"({x2 / 2000:.3f}, {y2 / 2000:.3f}) um"


def read(gds: Path, cell: str):
    """The layout's top cell, flattened, and its layout. CheckError where the file is missing, can't be read, or its
    one top cell is not the cell."""
    import klayout.db as db
    if not gds.is_file():
        raise CheckError(f"{gds}: no GDS (run `make layout`)")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as err:
        raise CheckError(f"{gds}: not a GDS that KLayout reads ({str(err).splitlines()[0]})") from None
    tops = ly.top_cells()
    names = [t.name for t in tops]
    if names != [cell]:
        raise CheckError(f"{gds}: the top cell is {', '.join(names) or 'missing'}, not {cell}")
    top = tops[0]
    top.flatten(True)
    return ly, top


class Layout:
    """The layers, the nets (KLayout's extraction) and the gates of the cell."""

    def __init__(self, ly, top):
        import klayout.db as db
        self.db = db
        self.scale = round(ly.dbu * 1000 * 1000) / 1000   # nm per database unit
        present = {(i.layer, i.datatype) for i in ly.layer_infos()}
        self.missing = [n for n in REQUIRED if LAYERS[n] not in present
                        or db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[n]))).is_empty()]
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        r = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in LAYERS.items()}
        t = {n: l2n.make_text_layer(ly.layer(*ld), f"{n}_text") for n, ld in TEXTS.items()}
        poly = r["poly"] - r["polyres"]            # a poly resistor's body joins nothing
        sd = r["diff"] - r["poly"]
        via3_m3, via3_cap = r["via3"] - r["capm"], r["via3"] & r["capm"]   # over a MIM, via3 meets the top plate
        for name, region in (("poly_wire", poly), ("sd", sd), ("via3_m3", via3_m3), ("via3_cap", via3_cap)):
            l2n.register(region, name)
        for a, b in ((sd, r["licon"]), (r["tap"], r["licon"]), (poly, r["licon"]), (r["licon"], r["li"]),
                     (r["li"], r["mcon"]), (r["mcon"], r["met1"]), (r["met1"], r["via1"]), (r["via1"], r["met2"]),
                     (r["met2"], r["via2"]), (r["via2"], r["met3"]), (r["met3"], via3_m3), (via3_m3, r["met4"]),
                     (r["capm"], via3_cap), (via3_cap, r["met4"])):
            l2n.connect(a, b)
        for n in TEXTS:
            l2n.connect(r[n], t[n])
        for region in (sd, poly, r["tap"], r["licon"], r["li"], r["mcon"], r["met1"], r["via1"], r["met2"], r["via2"],
                       r["met3"], via3_m3, via3_cap, r["met4"], r["capm"]):
            l2n.connect(region)        # each conductor joins its own touching shapes
        l2n.extract_netlist()
        self.l2n, self.r, self.poly, self.sd = l2n, r, poly, sd

    def nm(self, v) -> int:
        return round(v * self.scale)

    def net(self, region, x_nm: float, y_nm: float) -> str | None:
        """The net at a point of a layer: its name, or #<cluster> where it has none; None where no shape is there."""
        n = self.l2n.probe_net(region, self.db.DPoint(x_nm / 1000, y_nm / 1000))
        if n is None:
            return None
        return n.name or f"#{n.cluster_id}"

    def gates(self) -> list[Gate]:
        db, r = self.db, self.r
        islands = list((r["diff"]).each_merged())
        n_gates = (self.poly & r["diff"]) & r["nsdm"]
        p_gates = (self.poly & r["diff"]) & r["psdm"] & r["nwell"]
        out = []
        for kind, region in (("n", n_gates), ("p", p_gates)):
            for poly in region.each_merged():
                b = poly.bbox()
                x0, y0, x1, y1 = (self.nm(v) for v in (b.left, b.bottom, b.right, b.top))
                cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
                island = next((i for i, isl in enumerate(islands) if isl.inside(db.Point(b.center().x, b.center().y))),
                              -1)
                gate_net = self.net(self.poly, cx, cy) or ""
                across = (self.net(self.sd, x0 - PROBE_NM, cy), self.net(self.sd, x1 + PROBE_NM, cy))
                along = "x"
                if across == (None, None):
                    along = "y"
                    across = (self.net(self.sd, cx, y0 - PROBE_NM), self.net(self.sd, cx, y1 + PROBE_NM))
                out.append(Gate(x0, y0, x1, y1, kind, island, gate_net, (across[0] or "", across[1] or ""), along))
        return sorted(out, key=lambda g: (g.kind, g.y0, g.x0))


# ---------------------------------------------------------------------------------------------------------------
# The rings


def ring_rule(lay: Layout, gates: list[Gate], kind: str, found: Found) -> Rule:
    """The p-tap ring (kind "n": round the nfets, on VSS) or the n-tap ring (kind "p": round the pfets, on VDD, on
    the n-well): closed, on its supply, and enclosing every gate of its kind in one of its holes."""
    db, r = lay.db, lay.r
    tap_kind, supply = ("p-tap", "VSS") if kind == "n" else ("n-tap", "VDD")
    name = f"{tap_kind} ring"
    taps = (r["tap"] & r["psdm"]) - r["nwell"] if kind == "n" else r["tap"] & r["nsdm"] & r["nwell"]
    mine = [g for g in gates if g.kind == kind]
    if taps.is_empty():
        return Rule(name, False, f"no {tap_kind} on the tap layer")
    if not mine:
        return Rule(name, False, f"no {KIND[kind]} gate to enclose")
    taps = taps.merged()
    holes = db.Region()
    for poly in taps.each():
        for h in range(poly.holes()):
            holes.insert(db.Polygon(list(poly.each_point_hole(h))))
        found.rings.setdefault(kind, []).append(poly)
    problems = []
    for g in mine:
        box = db.Region(db.Box(*(round(v / lay.scale) for v in (g.x0, g.y0, g.x1, g.y1))))
        if not (box - holes).is_empty():
            problems.append(f"{KIND[kind]} gate at {g.at()} not enclosed" + _gap(lay, taps, box))
            break
    nets = {_tap_net(lay, poly) for poly in taps.each()}
    if nets != {supply}:
        problems.append(f"the ring is on {', '.join(sorted(_net_text(n or '') for n in nets))}, not {supply}")
    if kind == "p":
        hull = db.Region()
        for poly in taps.each():
            hull.insert(db.Polygon(list(poly.each_point_hull())))
        outside = hull - r["nwell"]
        if not outside.is_empty():
            c = outside.bbox().center()
            problems.append(f"the ring leaves the n-well at ({_um(lay.nm(c.x))}, {_um(lay.nm(c.y))}) um")
    if problems:
        return Rule(name, False, "; ".join(problems))
    return Rule(name, True, f"closed, on {supply}, encloses all {len(mine)} {KIND[kind]} gates"
                + (", on the n-well" if kind == "p" else ""))


def _tap_net(lay: Layout, poly) -> str | None:
    """The net of a ring polygon: probed at a point inside it (a corner of its hull, moved in by a database unit)."""
    db = lay.db
    b = poly.bbox()
    for p in poly.each_point_hull():
        for dx, dy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
            q = db.Point(p.x + dx, p.y + dy)
            if poly.inside(q):
                return lay.net(lay.r["tap"], lay.nm(q.x), lay.nm(q.y))
    return lay.net(lay.r["tap"], lay.nm(b.center().x), lay.nm(b.center().y))


def _gap(lay: Layout, taps, box) -> str:
    """Where the ring is open: the part of its bounding box's edge that the region round the gate reaches."""
    db = lay.db
    bb = taps.bbox()
    if not (box - db.Region(bb)).is_empty():
        return ", outside the ring's bounds"
    inside = (db.Region(bb) - taps).merged()
    around = inside.interacting(box)
    edge = db.Region(bb) - db.Region(bb.enlarged(-1, -1))
    reach = around & edge
    if reach.is_empty():
        return ""
    b = reach.bbox()
    return f": the ring is open at ({_um(lay.nm(b.center().x))}, {_um(lay.nm(b.center().y))}) um"


# ---------------------------------------------------------------------------------------------------------------
# The matched pairs


@dataclass(frozen=True)
class Pair:
    a: str
    b: str
    kind: str

    @property
    def name(self) -> str:
        return f"{self.a}/{self.b}"


PAIRS = (Pair("M1", "M2", "n"), Pair("MB1", "MB2", "p"))


def devices(gates: list[Gate]) -> tuple[dict[str, list[Gate]], dict[str, str]]:
    """The gates of M1, M2, MB1 and MB2 by the cell's connections, and why a pair can't be found (by pair name):
    M1 the nfets whose poly is SNS, M2 those on IN; the tail the source/drain net both share, each one's drain its
    other side; MB1 the pfets whose poly is IBIAS on M1's drain, MB2 those on M2's."""
    out: dict[str, list[Gate]] = {}
    why: dict[str, str] = {}
    out["M1"] = [g for g in gates if g.kind == "n" and g.poly == "SNS"]
    out["M2"] = [g for g in gates if g.kind == "n" and g.poly == "IN"]
    for name, port in (("M1", "SNS"), ("M2", "IN")):
        if not out[name]:
            why["M1/M2"] = why["MB1/MB2"] = f"no nfet gate on {port}, so {name} is not found"
            return out, why
    sides = {n: {s for g in out[n] for s in g.sides} for n in ("M1", "M2")}
    tail = sides["M1"] & sides["M2"]
    drains = {n: sides[n] - tail for n in ("M1", "M2")}
    if len(tail) != 1 or any(len(d) != 1 or "" in d for d in drains.values()):
        why["MB1/MB2"] = (f"M1's gates touch {', '.join(sorted(sides['M1']))} and M2's "
                          f"{', '.join(sorted(sides['M2']))}: no one shared source with one drain each, so MB1 and "
                          "MB2 (the pfets on those drains) are not found")
        return out, why
    for name, first in (("MB1", "M1"), ("MB2", "M2")):
        (drain,) = drains[first]
        out[name] = [g for g in gates if g.kind == "p" and g.poly == "IBIAS" and drain in g.sides]
        if not out[name]:
            why["MB1/MB2"] = f"no pfet gate on {first}'s drain, so {name} is not found"
    return out, why


def _beyond(gates: list[Gate], end: Gate, sign: int) -> Gate | None:
    """The nearest gate past end along its channel's axis (sign -1: to the left or below, +1: to the right or
    above), among those in its row (their extents across the axis overlap)."""
    def pos(g: Gate) -> tuple[int, int]:
        return (g.x0, g.x1) if end.along == "x" else (g.y0, g.y1)

    def across(g: Gate) -> tuple[int, int]:
        return (g.y0, g.y1) if end.along == "x" else (g.x0, g.x1)
    lo, hi = across(end)
    row = [g for g in gates if g is not end and across(g)[0] < hi and lo < across(g)[1]]
    if sign < 0:
        left = [g for g in row if pos(g)[1] <= pos(end)[0]]
        return max(left, key=lambda g: pos(g)[1]) if left else None
    right = [g for g in row if pos(g)[0] >= pos(end)[1]]
    return min(right, key=lambda g: pos(g)[0]) if right else None


def pair_rules(pair: Pair, design: Design, gates: list[Gate], found_devices: dict[str, list[Gate]],
               why: dict[str, str], found: Found) -> list[Rule]:
    """The four rules of one matched pair: found as the design point draws it, on an island of its own, a dummy
    past each end, common centroid."""
    names = ("found", "island", "dummies", "common centroid")
    rules = [f"{pair.name} {n}" for n in names]
    mine = {n: found_devices.get(n, []) for n in (pair.a, pair.b)}
    if pair.name in why or not all(mine.values()):
        reason = why.get(pair.name) or f"{pair.name} not found"
        return [Rule(r, False, f"can't be judged: {reason}") for r in rules]
    fets = {n: design.fets[n] for n in (pair.a, pair.b)}
    want = {n: (round(f.l_um * 1000), round(f.finger_w_um * 1000), f.nf) for n, f in fets.items()}
    out = []
    wrong = [f"{n}'s gate at {g.at()} is {_um(g.w_nm)} x {_um(g.l_nm)} um (W x L), the design point's "
             f"{_um(want[n][1])} x {_um(want[n][0])} um" for n in mine for g in mine[n]
             if abs(g.l_nm - want[n][0]) > GRID_NM or abs(g.w_nm - want[n][1]) > GRID_NM]
    out.append(Rule(rules[0], not wrong, wrong[0] if wrong else
                    f"{len(mine[pair.a])} + {len(mine[pair.b])} {KIND[pair.kind]} gates of "
                    f"{_um(want[pair.a][1])} x {_um(want[pair.a][0])} um (W x L), as the design point"))
    both = sorted(mine[pair.a] + mine[pair.b], key=lambda g: (g.x0, g.y0) if g.along == "x" else (g.y0, g.x0))
    found.pairs.update(mine)
    islands = {g.island for g in both}
    if len(islands) != 1 or -1 in islands:
        out.append(Rule(rules[1], False, f"its gates lie on {len(islands)} diffusion islands (the first at "
                                         f"{both[0].at()})"))
    else:
        (island,) = islands
        others = [g for g in gates if g.island == island and g not in both and g.poly != SUPPLY[pair.kind]]
        out.append(Rule(rules[1], not others, f"the island also holds a device's gate at {others[0].at()}"
                        if others else "one island, no other device's gate on it"))
    problems = []
    for side, end, sign in (("left", both[0], -1), ("right", both[-1], +1)):
        if end.along == "y":
            side = {"left": "lower", "right": "upper"}[side]
        nxt = _beyond(gates, end, sign)
        if nxt is None:
            problems.append(f"no gate past the {side} end (the end finger at {end.at()})")
        elif nxt.island != end.island:
            problems.append(f"the gate past the {side} end, at {nxt.at()}, is on another diffusion island")
        elif abs(nxt.l_nm - end.l_nm) > GRID_NM or abs(nxt.w_nm - end.w_nm) > GRID_NM:
            problems.append(f"the gate past the {side} end, at {nxt.at()}, is {_um(nxt.w_nm)} x {_um(nxt.l_nm)} um, "
                            f"the pair's {_um(end.w_nm)} x {_um(end.l_nm)} um")
        elif nxt.poly != SUPPLY[pair.kind]:
            problems.append(f"the gate past the {side} end, at {nxt.at()}, has its poly on "
                            f"{_net_text(nxt.poly)}, not {SUPPLY[pair.kind]}")
        else:
            found.dummies[(pair.name, "left" if sign < 0 else "right")] = nxt
    out.append(Rule(rules[2], not problems, "; ".join(problems) if problems else
                    f"a dummy past each end, on the island, its poly on {SUPPLY[pair.kind]}"))
    counts = {n: len(mine[n]) for n in mine}
    c2 = {n: (sum(g.c2[0] for g in mine[n]), sum(g.c2[1] for g in mine[n])) for n in mine}
    # centroids in nm: sum of doubled centres over twice the count
    cx = {n: c2[n][0] / (2 * counts[n]) for n in mine}
    cy = {n: c2[n][1] / (2 * counts[n]) for n in mine}
    problems = []
    if counts[pair.a] != counts[pair.b] or any(counts[n] != want[n][2] for n in mine):
        problems.append(f"{pair.a} has {counts[pair.a]} gates and {pair.b} {counts[pair.b]} (the design point: "
                        f"{want[pair.a][2]} each)")
    dx, dy = cx[pair.a] - cx[pair.b], cy[pair.a] - cy[pair.b]
    if abs(dx) > GRID_NM or abs(dy) > GRID_NM:
        at = {n: f"({_um(cx[n])}, {_um(cy[n])}) um" for n in mine}
        problems.append(f"the gate centroids are apart by ({_um(dx)}, {_um(dy)}) um: {pair.a} at {at[pair.a]}, "
                        f"{pair.b} at {at[pair.b]}")
    out.append(Rule(rules[3], not problems, "; ".join(problems) if problems else
                    f"{counts[pair.a]} gates each, both centroids at ({_um(cx[pair.a])}, {_um(cy[pair.a])}) um"))
    return out


# ---------------------------------------------------------------------------------------------------------------
# The check, its picture and its command


def check(gds: Path, design: Design) -> tuple[list[Rule], Found]:
    """Every rule on the layout at gds for the design point; a rule that can't be judged fails with its reason."""
    names = ["p-tap ring", "n-tap ring"] + [f"{p.name} {n}" for p in PAIRS
                                            for n in ("found", "island", "dummies", "common centroid")]
    found = Found()
    try:
        ly, top = read(gds, design.cell)
    except CheckError as err:
        return [Rule(n, False, f"can't be judged: {err}") for n in names], found
    lay = Layout(ly, top)
    if lay.missing:
        why = "layer " + ", ".join(f"{n} ({LAYERS[n][0]}/{LAYERS[n][1]})" for n in lay.missing) + " missing"
        return [Rule(n, False, f"can't be judged: {why}") for n in names], found
    gates = lay.gates()
    found.gates = gates
    rules = [ring_rule(lay, gates, "n", found), ring_rule(lay, gates, "p", found)]
    by_device, why = devices(gates)
    for pair in PAIRS:
        rules += pair_rules(pair, design, gates, by_device, why, found)
    return rules, found


MARKS = {  # the picture's marker layers: (layer, datatype), colour, what
    "rings": ((1000, 0), 0xff00ff, "rings found"),
    "dummies": ((1001, 0), 0x00ff00, "dummies found"),
    "a": ((1002, 0), 0xffff00, "first device of a pair"),
    "b": ((1003, 0), 0x00ffff, "second device of a pair"),
}


def picture(gds: Path, found: Found, out: Path, lyp: Path | None, width_px: int = 1000) -> Path:
    """KLayout's rendering of the GDS, with the rings, dummies and pairs' gates the check found outlined."""
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if lyp is not None:
        view.load_layer_props(str(lyp))
    cv = view.cellview(0)
    ly = cv.layout()
    dbu = ly.dbu
    top = cv.cell
    layers = {k: ly.layer(*v[0]) for k, v in MARKS.items()}

    def box(g: Gate, grow_nm: int = 150):
        return db.Box(*(round(v / 1000 / dbu) for v in (g.x0 - grow_nm, g.y0 - grow_nm, g.x1 + grow_nm,
                                                          g.y1 + grow_nm)))
    for kind, polys in found.rings.items():
        for p in polys:
            top.shapes(layers["rings"]).insert(p)
    for g in found.dummies.values():
        top.shapes(layers["dummies"]).insert(box(g))
    for pair in PAIRS:
        for key, name in (("a", pair.a), ("b", pair.b)):
            for g in found.pairs.get(name, []):
                top.shapes(layers["b" if key == "b" else "a"]).insert(box(g, 50))
    for key, (ld, colour, text) in MARKS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{ld[0]}/{ld[1]}@1"
        props.name = text
        props.frame_color = colour
        props.fill_color = colour
        props.dither_pattern = 1          # hollow: the layout shows through
        props.width = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    b = top.dbbox()
    height_px = max(200, round(width_px * b.height() / max(b.width(), 1e-9)))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width_px, height_px)
    if not out.is_file() or out.stat().st_size == 0:
        raise CheckError(f"{out}: KLayout wrote no picture")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wicket_sizer.layout.check", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", type=Path, default=GDS)
    ap.add_argument("--design", type=Path, default=None, help="the design point (default: the committed one)")
    ap.add_argument("--picture", default=str(PICTURE), help="the layout's picture; '' draws none")
    args = ap.parse_args(argv)
    try:
        design = load_design(args.design) if args.design else load_design()
    except DesignError as err:
        print(f"structure: FAIL: {err}", file=sys.stderr)
        return 1
    rules, found = check(args.gds, design)
    for r in rules:
        print(f"structure: {r.line()}")
    failed = [r for r in rules if not r.ok]
    code = 0
    if args.picture and args.gds.is_file() and found.gates:
        import os
        pdk = os.environ.get("PDK_ROOT")
        lyp = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp" if pdk else None
        if lyp is None or not lyp.is_file():
            print(f"structure: no picture: the kit's KLayout layer properties ({lyp or 'PDK_ROOT unset'}) are missing",
                  file=sys.stderr)
            code = 1
        else:
            print(f"structure: picture {picture(args.gds, found, Path(args.picture), lyp)}")
    if failed:
        print(f"structure: FAIL ({len(failed)} of {len(rules)} rules fail: "
              + ", ".join(r.name for r in failed) + ")")
        return 1
    print(f"structure: PASS ({len(rules)} rules)")
    return code


if __name__ == "__main__":
    sys.exit(main())
