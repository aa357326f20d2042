"""Transistor rows: the order of the fingers (common centroid, dummies at the ends), which way each finger faces so
that neighbours share a source or drain, and the drawing of one row in 5 V diffusion.

A row lies along x with its gates upright. Below the diffusion each gate net has its own level, where a poly
contact on every finger of that net meets a horizontal met1 bus; above the diffusion each source/drain net has its
own horizontal met2 track, reached by a met1 stripe from every source/drain stripe of that net. A dummy finger
(gate and outer side on the tie net) ends the row on each side, and each matched pair on its own diffusion island;
a dummy's gate and tie-side stripe meet a li bar that runs out to the guard ring at the row's ends, or, inside the
row, a short li bar whose stripe goes up to the tie net's track like a device's. A dummy's side on another net (the
nfet pair's outer side, on v3) goes up to that net's track like a device's.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .geometry import (CONT_NM, CONT_TO_GATE_NM, DIFF_BREAK_NM, LEVEL_PITCH_NM, LI_PAST_CONT_NM,
                       M1_PAST_MCON_NM, M1_SD_NM, PC_POLY_NM, PC_TO_DIFF_NM, POLY_PAST_DIFF_NM, SD_NM, TRACK_NM,
                       TRACK_PITCH_NM, VIA1_NM, Drawing, Rect, square)

TRACK_GAP_NM = 300  # diffusion top (plus the poly past it) to the first met2 track


@dataclass(frozen=True)
class Finger:
    """One gate of a row: a finger of a device, or a dummy (device None, gate on the tie net). Neighbours
    share a diffusion stripe only within one group (a matched pair and its dummies are one island)."""
    device: str | None
    drain: str
    gate: str
    source: str
    w_nm: int
    l_nm: int
    group: str = ""


def interleaved(a: str, b: str, nf: int) -> list[str]:
    """The finger order of two matched devices of nf fingers each about one centre: ABBA repeated (ABBAABBA for
    four fingers each), finger by finger. An odd count ends with AB; then the centroids are off by part of a pitch
    (the engine draws a matched pair's devices with even counts, design review R3-5)."""
    pattern = "ABBA" * (nf // 2) + "AB" * (nf % 2)
    return [a if ch == "A" else b for ch in pattern]


def pair_order(a: str, b: str, na: int, nb: int) -> list[str]:
    """The finger order of a matched pair, a's fingers at the ends: with as many fingers each, ABBA... finger by
    finger (exact with an even count: design review R3-5); otherwise B in the middle with A split round it. The
    schematic's dummies (wicket_sizer/netlist.py, dummy_entries) sit on the drains of its two ends."""
    if na != nb:
        return [a] * (na // 2) + [b] * nb + [a] * (na - na // 2)
    return interleaved(a, b, na)


def centroid(order: list[str], name: str) -> float:
    places = [i for i, one in enumerate(order) if one == name]
    return sum(places) / len(places)


def faces(fingers: list[Finger], keep: frozenset[str] = frozenset()) -> list[tuple[str, str]]:
    """(left net, right net) of each finger, chosen so that as many neighbours as can share a diffusion stripe
    (same net, same finger width) do: the fewest breaks in the diffusion, by dynamic programming. A break between
    two fingers of the devices in keep (a matched pair) costs more, so that it goes to the pair's ends."""
    options = [[(f.source, f.drain), (f.drain, f.source)] if f.source != f.drain else [(f.source, f.drain)]
               for f in fingers]

    def cost(i: int, left: tuple[str, str], right: tuple[str, str]) -> int:
        a, b = fingers[i - 1], fingers[i]
        if left[1] == right[0] and a.w_nm == b.w_nm and a.group == b.group:
            return 0
        return 3 if a.device in keep and b.device in keep else 2

    best = [(0, [o]) for o in options[0]]
    for i in range(1, len(fingers)):
        best = [min(((c + cost(i, p[-1], o), p + [o]) for c, p in best), key=lambda cp: cp[0]) for o in options[i]]
    return min(best, key=lambda cp: cp[0])[1]


@dataclass
class Stripe:
    """A source/drain stripe: its net, x of its left edge, its diffusion height, whether it goes up to its net's
    track (a real finger uses it, or it is the tie side of a dummy inside the row), and whether its li runs down to
    a dummy's tie bar."""
    net: str
    x: int
    w_nm: int
    real: bool
    tie: bool = False


@dataclass
class Gate:
    finger: Finger
    x: int
    left: int = 0     # the indices of its stripes in Row.stripes
    right: int = 0


@dataclass
class Row:
    """A row of fingers, laid out along x from 0; draw_row() places it."""
    fingers: list[Finger]
    kind: str            # "n" or "p"
    tie: str             # the net of the dummies (VSS for nfets, VDD for pfets)
    keep: frozenset[str] = frozenset()   # a matched pair, whose diffusion breaks only at its ends if it must
    stripes: list[Stripe] = field(default_factory=list)
    gates: list[Gate] = field(default_factory=list)
    islands: list[tuple[int, int, int]] = field(default_factory=list)   # (x0, x1, w) of each diffusion island

    def __post_init__(self):
        sides = faces(self.fingers, self.keep)
        x, prev = 0, None
        island_start = 0
        for f, (left, right) in zip(self.fingers, sides):
            shared = (prev is not None and self.stripes[-1].net == left and prev.w_nm == f.w_nm
                      and prev.group == f.group)
            if not shared:
                if prev is not None:
                    x += SD_NM
                    self.islands.append((island_start, x, prev.w_nm))
                    x += DIFF_BREAK_NM
                island_start = x
                self.stripes.append(Stripe(left, x, f.w_nm, f.device is not None))
            else:
                self.stripes[-1].real |= f.device is not None
            self.gates.append(Gate(f, x + SD_NM, len(self.stripes) - 1, len(self.stripes)))
            x += SD_NM + f.l_nm
            self.stripes.append(Stripe(right, x, f.w_nm, f.device is not None))
            prev = f
        x += SD_NM
        self.islands.append((island_start, x, prev.w_nm))
        self.width_nm = x
        # A dummy inside the row (beside a matched pair, away from the row's ends) can't reach the ring on li: its
        # tie-side stripe goes up to the tie net's track, and its li runs down to the dummy's own tie bar. A dummy's
        # side on another net (a pair dummy's outer side on the shared drain) goes up to that net's track.
        for i, g in enumerate(self.gates):
            if g.finger.device is None:
                inner = 0 < i < len(self.gates) - 1
                for k in (g.left, g.right):
                    if self.stripes[k].net != self.tie:
                        self.stripes[k].real = True
                    elif inner:
                        self.stripes[k].tie = True
                        self.stripes[k].real = True

    @property
    def gate_nets(self) -> list[str]:
        """Nets of the real gates, in order of first appearance: net k has contact level k."""
        out = []
        for g in self.gates:
            if g.finger.device is not None and g.finger.gate not in out:
                out.append(g.finger.gate)
        return out

    @property
    def track_nets(self) -> list[str]:
        out = []
        for s in self.stripes:
            if s.real and s.net not in out:
                out.append(s.net)
        return out

    @property
    def w_max_nm(self) -> int:
        return max(f.w_nm for f in self.fingers)

    @property
    def below_nm(self) -> int:
        """From the lowest shape of the gate levels to the diffusion's bottom edge."""
        levels = max(1, len(self.gate_nets))
        return PC_TO_DIFF_NM + (levels - 1) * LEVEL_PITCH_NM + CONT_NM + LI_PAST_CONT_NM

    @property
    def above_nm(self) -> int:
        """From the diffusion's bottom edge to the top of the last met2 track."""
        return self.w_max_nm + POLY_PAST_DIFF_NM + TRACK_GAP_NM + (len(self.track_nets) - 1) * TRACK_PITCH_NM + TRACK_NM

    @property
    def height_nm(self) -> int:
        return self.below_nm + self.above_nm

    def track_cy(self, bottom: int, net: str) -> int:
        """Centre line of the met2 track of net when the row's lowest shape is at bottom."""
        t = self.track_nets.index(net)
        return (bottom + self.below_nm + self.w_max_nm + POLY_PAST_DIFF_NM + TRACK_GAP_NM + t * TRACK_PITCH_NM
                + TRACK_NM // 2)


@dataclass
class PlacedRow:
    row: Row
    x0: int
    y0: int                      # the diffusion's bottom edge
    tracks: dict[str, Rect]      # met2, one for each source/drain net
    buses: dict[str, Rect]       # met1, one for each gate net
    bbox: Rect


def level_box(y0: int, k: int) -> tuple[int, int]:
    """y range of the poly contacts of gate level k below a diffusion whose bottom edge is at y0."""
    top = y0 - PC_TO_DIFF_NM - k * LEVEL_PITCH_NM
    return top - CONT_NM, top


def draw_row(d: Drawing, row: Row, x0: int, bottom: int, span: tuple[int, int], tie_x: tuple[int, int]) -> PlacedRow:
    """Draw row with its left edge at x0 and its lowest shape at bottom. Tracks and buses run over span (x0, x1);
    the dummies' li bars run out to tie_x (left, right), the middles of the guard ring's sides."""
    diff, cont = ("mvndiff", "mvndiffc") if row.kind == "n" else ("mvpdiff", "mvpdiffc")
    y0 = bottom + row.below_nm
    levels = {net: k for k, net in enumerate(row.gate_nets)}
    tracks = {}
    ty = y0 + row.w_max_nm + POLY_PAST_DIFF_NM + TRACK_GAP_NM
    for t, net in enumerate(row.track_nets):
        tracks[net] = d.add("metal2", Rect(span[0], ty + t * TRACK_PITCH_NM, span[1], ty + t * TRACK_PITCH_NM + TRACK_NM))
    buses = {}
    for net, k in levels.items():
        lo, hi = level_box(y0, k)
        buses[net] = d.add("metal1", Rect(span[0], lo - M1_PAST_MCON_NM, span[1], hi + M1_PAST_MCON_NM))

    for ix0, ix1, w in row.islands:
        d.add(diff, Rect(x0 + ix0, y0, x0 + ix1, y0 + w))

    tie_lo, tie_hi = level_box(y0, 0)
    tie_lo, tie_hi = tie_lo - LI_PAST_CONT_NM, tie_hi + LI_PAST_CONT_NM
    conts = []
    for s in row.stripes:
        cx0 = x0 + s.x + CONT_TO_GATE_NM
        c = Rect(cx0, y0 + CONT_TO_GATE_NM, cx0 + CONT_NM, y0 + s.w_nm - CONT_TO_GATE_NM)
        conts.append(c)
        d.add(cont, c)
        if s.real:
            d.add("locali", c.grow(0, LI_PAST_CONT_NM))
            d.add("mcon", c)
            track = tracks[s.net]
            m1 = d.add("metal1", Rect(x0 + s.x, y0, x0 + s.x + M1_SD_NM, track.y1))
            d.add("via1", square(m1.cx, track.cy, VIA1_NM))
        if s.tie or not s.real:
            d.add("locali", Rect(c.x0, tie_lo, c.x1, c.y1 + LI_PAST_CONT_NM))

    last = len(row.gates) - 1
    for i, g in enumerate(row.gates):
        f = g.finger
        gx = x0 + g.x
        k = levels.get(f.gate, 0) if f.device is not None else 0
        lo, hi = level_box(y0, k)
        d.add("poly", Rect(gx, lo - PC_POLY_NM, gx + f.l_nm, y0 + f.w_nm + POLY_PAST_DIFF_NM))
        pc = Rect(gx + PC_POLY_NM, lo, gx + f.l_nm - PC_POLY_NM, hi)
        d.add("polycont", pc)
        d.add("locali", pc.grow(0, LI_PAST_CONT_NM))
        if f.device is not None:
            d.add("mcon", pc)
            continue
        # A dummy's li bar: its gate and its tie-side stripes, out to the guard ring at the row's ends.
        spans = [(pc.x0, pc.x1)] + [(conts[j].x0, conts[j].x1) for j in (g.left, g.right)
                                    if row.stripes[j].tie or not row.stripes[j].real]
        lo_x, hi_x = min(a for a, _ in spans), max(b for _, b in spans)
        if i == 0:
            lo_x = tie_x[0]
        if i == last:
            hi_x = tie_x[1]
        d.add("locali", Rect(lo_x, tie_lo, hi_x, tie_hi))

    top = max(r.y1 for r in tracks.values())
    bbox = Rect(x0, bottom, x0 + row.width_nm, top)
    return PlacedRow(row, x0, y0, tracks, buses, bbox)
