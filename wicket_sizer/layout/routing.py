"""Wiring between the rows, guard rings and passives: met3 trunks up and down, vias onto met2 tracks and met1 buses,
via stacks, and the pins at the cell's edge.

Layers by direction: met1 buses and met2 tracks run along x inside a row, met1 stripes and met3 trunks along y;
met4 joins the nulling resistor to the MIM capacitor's top plate.
"""

from __future__ import annotations

from .geometry import M2_PAD_NM, M3_NM, M4_NM, TRACK_NM, VIA1_NM, VIA2_NM, VIA3_NM, Drawing, Rect, square

M1_VIA_PAD_NM = 320   # met1 round a via1 where the met1 is narrower: via1 plus via.5a (0.03 um) each side
M3_PAD_NM = 500       # met3 round via2 and via3: via3 plus via3.5 (0.03 um) each side; met3.6 (0.24 um2)
M4_PAD_NM = 500       # met4.4a (0.24 um2)


def track_drop(d: Drawing, x: int, track: Rect) -> None:
    """A via2 from a met2 track (or pad) up to a trunk at x."""
    d.add("via2", square(x, track.cy, VIA2_NM))


def bus_drop(d: Drawing, x: int, bus: Rect) -> Rect:
    """From a met1 bus up to a met3 trunk at x: via1, a met2 pad and via2. Returns the pad."""
    pad = d.add("metal2", square(x, bus.cy, M2_PAD_NM))
    d.add("via1", square(x, bus.cy, VIA1_NM))
    d.add("via2", square(x, bus.cy, VIA2_NM))
    return pad


def trunk(d: Drawing, x: int, ys: list[int]) -> Rect:
    """An upright met3 trunk at x from the lowest to the highest of ys (the centres of its vias)."""
    return d.add("metal3", Rect(x - M3_NM // 2, min(ys) - M3_NM // 2, x + M3_NM // 2, max(ys) + M3_NM // 2))


def via1_on(d: Drawing, x: int, y: int, pad_m1: bool = True) -> None:
    """A via1 at (x, y) with met1 round it (for met1 narrower than the via) and the track's met2 assumed there."""
    if pad_m1:
        d.add("metal1", square(x, y, M1_VIA_PAD_NM))
    d.add("via1", square(x, y, VIA1_NM))


def stack_to_m4(d: Drawing, x: int, y: int) -> Rect:
    """From met1 at (x, y) up to met4: via1, via2 and via3 with a pad on each metal. Returns the met4 pad."""
    d.add("metal1", square(x, y, M1_VIA_PAD_NM))
    d.add("via1", square(x, y, VIA1_NM))
    d.add("metal2", square(x, y, M2_PAD_NM))
    d.add("via2", square(x, y, VIA2_NM))
    d.add("metal3", square(x, y, M3_PAD_NM))
    d.add("via3", square(x, y, VIA3_NM))
    return d.add("metal4", square(x, y, M4_PAD_NM))


def m2_wire(d: Drawing, x0: int, x1: int, y: int) -> Rect:
    """A met2 wire along x at height y, as wide as a track."""
    return d.add("metal2", Rect(min(x0, x1), y - TRACK_NM // 2, max(x0, x1), y - TRACK_NM // 2 + TRACK_NM))


def m3_wire(d: Drawing, x0: int, x1: int, y: int) -> Rect:
    return d.add("metal3", Rect(min(x0, x1), y - M3_NM // 2, max(x0, x1), y + M3_NM // 2))


def m4_wire(d: Drawing, x0: int, x1: int, y: int) -> Rect:
    return d.add("metal4", Rect(min(x0, x1), y - M4_NM // 2, max(x0, x1), y + M4_NM // 2))
