"""Placement of the follower's transistors in rows, from the design point.

- nfet row A: M1 and M2 (the input pair, Section 2.8.1 of the dissertation) interleaved M2 M1 M1 M2 ... about one
  centre on one diffusion island, with a tied-off dummy finger at each end of the island; never folded.
- nfet rows B: M4 and M3, folded onto more rows when they would be wider than the cell.
- pfet rows P, in one n-well: MB0, then MB2 MB1 MB1 MB2 ... on an island of their own between two dummies, in the
  first, then MB3 beside them while it fits and on further rows after that.
Each row ends in one dummy finger on each side. Nets are those of wicket_sizer/netlist.py (drain gate source). M2
and MB2 end their islands, so each pair's dummies share v3 (netlist.PAIR_DUMMIES, design review R3-2 and DR-61); the
nfet pair's dummies have their outer side on v3 too, the pfet pair's on VDD (design review DR-67).
"""

from __future__ import annotations

import math

from ..design import Design
from ..netlist import PAIR_DUMMIES
from .geometry import SD_NM, nm
from .rows import Finger, Row, pair_order

NETS = {  # drain, gate, source; {s4}/{s3} are VSS unless RS1 and RS2 are drawn
    "MB0": ("IBIAS", "IBIAS", "VDD"),
    "MB1": ("v4", "IBIAS", "VDD"),
    "MB2": ("v3", "IBIAS", "VDD"),
    "MB3": ("OUT", "IBIAS", "VDD"),
    "M1": ("v4", "SNS", "v2"),
    "M2": ("v3", "IN", "v2"),
    "M4": ("v2", "v4", "{s4}"),
    "M3": ("OUT", "v3", "{s3}"),
}
ROW_OVERHEAD_NM = 3000   # a row's height besides its fingers: gate levels, tracks and the space to the next
ASPECT = 1.5             # the cell's width over the square root of its estimated area


def nets_of(design: Design, name: str) -> tuple[str, str, str]:
    has_rs = design.rs1_l_um is not None
    return tuple(n.format(s4="s4" if has_rs else "VSS", s3="s3" if has_rs else "VSS") for n in NETS[name])


def finger(design: Design, name: str, group: str = "") -> Finger:
    f = design.fets[name]
    d, g, s = nets_of(design, name)
    return Finger(name, d, g, s, nm(f.finger_w_um), nm(f.l_um), group)


def fingers(design: Design, name: str) -> list[Finger]:
    return [finger(design, name)] * design.fets[name].nf


def dummy(next_to: Finger, tie: str) -> Finger:
    """A row's end: every terminal on the tie net."""
    return Finger(None, tie, tie, tie, next_to.w_nm, next_to.l_nm, next_to.group)


def pair_dummy(next_to: Finger, tie: str, outer: str) -> Finger:
    """A matched pair's end: its drain shares the end finger's drain, its gate is on the tie, and its outer side on
    the net outer, or on that drain where outer is "drain" (wicket_sizer.netlist.PAIR_DUMMIES)."""
    source = next_to.drain if outer == "drain" else outer
    return Finger(None, next_to.drain, tie, source, next_to.w_nm, next_to.l_nm, next_to.group)


def with_dummies(fingers: list[Finger], tie: str) -> list[Finger]:
    """A row's fingers with a dummy at each end, where the end is not a dummy already."""
    left = [] if fingers[0].device is None else [dummy(fingers[0], tie)]
    right = [] if fingers[-1].device is None else [dummy(fingers[-1], tie)]
    return [*left, *fingers, *right]


def matched(design: Design, a: str, b: str, tie: str) -> list[Finger]:
    """A and B about one centre on an island of their own between two tied-off dummies: with as many fingers each,
    ABBA... finger by finger (exact with an even count: design review R3-5), so that A's fingers end the island;
    otherwise B in the middle with A split round it."""
    order = pair_order(a, b, design.fets[a].nf, design.fets[b].nf)
    group = f"{a}/{b}"
    fingers = [finger(design, n, group) for n in order]
    outer = next(o for end, other, _tie, o in PAIR_DUMMIES.values() if {end, other} == {a, b})
    return [pair_dummy(fingers[0], tie, outer), *fingers, pair_dummy(fingers[-1], tie, outer)]


def width(fingers: list[Finger], tie: str, kind: str, keep: frozenset[str] = frozenset()) -> int:
    return Row(with_dummies(fingers, tie), kind, tie, keep).width_nm


def fold(blocks: list[tuple[list[Finger], bool]], tie: str, kind: str, limit_nm: int,
         keep: frozenset[str] = frozenset()) -> list[Row]:
    """Rows of at most limit_nm from blocks in order, as even in width as the same number of rows allows."""
    count = len(_fold(blocks, tie, kind, limit_nm, keep))
    lo, hi = 0, limit_nm
    while hi - lo > 100:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if len(_fold(blocks, tie, kind, mid, keep)) <= count else (mid, hi)
    return [Row(with_dummies(f, tie), kind, tie, keep) for f in _fold(blocks, tie, kind, hi, keep)]


def _fold(blocks: list[tuple[list[Finger], bool]], tie: str, kind: str, limit_nm: int,
          keep: frozenset[str]) -> list[list[Finger]]:
    """Greedy rows of at most limit_nm; a block marked whole stays in one row, the others split two fingers at a
    time (so that a row of one device ends in sources). A row holds at least one block or pair."""
    out, cur = [], []
    for block, whole in blocks:
        pieces = [block] if whole else [block[i:i + 2] for i in range(0, len(block), 2)]
        for piece in pieces:
            if cur and width([*cur, *piece], tie, kind, keep) > limit_nm:
                out.append(cur)
                cur = []
            cur = [*cur, *piece]
    if cur:
        out.append(cur)
    return out


def area_nm2(design: Design) -> float:
    """A rough area of the cell: each finger's pitch by its width plus a row's overhead, and the MIM capacitor."""
    total = 0.0
    for f in design.fets.values():
        total += f.nf * nm(f.l_um + SD_NM / 1000) * (nm(f.finger_w_um) + ROW_OVERHEAD_NM)
    return total + nm(design.cc_w_um + 4) * nm(design.cc_l_um + 2)


def rows(design: Design) -> tuple[list[Row], Row, list[Row]]:
    """The follower's rows: the nfet rows B (M4, M3) from the bottom up, row A (M1, M2), the pfet rows from the
    bottom up."""
    pair_keep, mirror_keep = frozenset({"M1", "M2"}), frozenset({"MB1", "MB2"})
    pair = matched(design, "M2", "M1", "VSS")
    mb0, mb3 = fingers(design, "MB0"), fingers(design, "MB3")
    mirror = matched(design, "MB2", "MB1", "VDD")
    row_a = Row(pair, "n", "VSS", pair_keep)
    limit = max(row_a.width_nm, width([*mb0, *mirror], "VDD", "p", mirror_keep),
                int(ASPECT * math.sqrt(area_nm2(design))))
    rows_b = fold([(fingers(design, "M4"), False), (fingers(design, "M3"), False)], "VSS", "n", limit)
    rows_p = fold([(mb0, True), (mirror, True), (mb3, False)], "VDD", "p", limit, mirror_keep)
    return rows_b, row_a, rows_p
