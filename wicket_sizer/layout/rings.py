"""Guard rings: a p-tap ring (VSS) round the nfets and an n-tap ring (VDD) round the pfets' n-well.

A ring is a 5 V tap (mvpsubdiff or mvnsubdiff) with a contact stripe, li and met1 along each side; the contact
stripes stop short of the corners (licon.2). A ring may have dividers, taps like its sides, that split it into
compartments: an upright one beside the resistors, and one between each two rows, so that no diffusion lies
farther than LU.2/LU.3 (15 um) from a tap. The n-tap ring lies inside its n-well, which surrounds it by nwell.5.
"""

from __future__ import annotations

from dataclasses import dataclass

from .geometry import NWELL_PAST_TAP_NM, TAP_CONT_INSET_NM, TAP_NM, CONT_NM, Drawing, Rect

CORNER_KEEP_NM = 100  # contact stripes stop this far inside the ring's inner corners


@dataclass
class Ring:
    inner: Rect
    outer: Rect
    sides: dict[str, Rect]   # met1 of each side: left, right, bottom, top, and divider0, divider1, ...
    well: Rect | None        # the n-well, for an n-tap ring

    def middle(self, side: str) -> int:
        r = self.sides[side]
        return r.cx if side in ("left", "right") or side.startswith("divider") else r.cy


def draw_ring(d: Drawing, inner: Rect, kind: str, upright: tuple[int, ...] = (),
              across: tuple[tuple[int, int, int], ...] = ()) -> Ring:
    """A tap ring whose inside is inner; kind "p" (substrate tap, VSS) or "n" (well tap, VDD). Each upright
    divider is given by its left edge, from the bottom side to the top side; each divider across by (x0, x1, y0):
    the inner edges of the sides or dividers that it runs between, and its lower edge."""
    tap, cont = ("mvpsubdiff", "mvpsubdiffcont") if kind == "p" else ("mvnsubdiff", "mvnsubdiffcont")
    outer = inner.grow(TAP_NM)
    sides = {
        "bottom": Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        "top": Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        "left": Rect(outer.x0, outer.y0, inner.x0, outer.y1),
        "right": Rect(inner.x1, outer.y0, outer.x1, outer.y1),
    }
    keep, inset = CORNER_KEEP_NM, TAP_CONT_INSET_NM
    conts = {
        "bottom": Rect(inner.x0 + keep, outer.y0 + inset, inner.x1 - keep, outer.y0 + inset + CONT_NM),
        "top": Rect(inner.x0 + keep, inner.y1 + inset, inner.x1 - keep, inner.y1 + inset + CONT_NM),
        "left": Rect(outer.x0 + inset, inner.y0 + keep, outer.x0 + inset + CONT_NM, inner.y1 - keep),
        "right": Rect(inner.x1 + inset, inner.y0 + keep, inner.x1 + inset + CONT_NM, inner.y1 - keep),
    }
    for n, x in enumerate(upright):
        sides[f"divider{n}"] = Rect(x, outer.y0, x + TAP_NM, outer.y1)
        conts[f"divider{n}"] = Rect(x + inset, inner.y0 + keep, x + inset + CONT_NM, inner.y1 - keep)
    for n, (x0, x1, y0) in enumerate(across):
        sides[f"across{n}"] = Rect(x0 - TAP_NM, y0, x1 + TAP_NM, y0 + TAP_NM)
        conts[f"across{n}"] = Rect(x0 + keep, y0 + inset, x1 - keep, y0 + inset + CONT_NM)
    for name, r in sides.items():
        d.add(tap, r)
        d.add("locali", r)
        d.add("metal1", r)
        d.add(cont, conts[name])
        d.add("mcon", conts[name])
    well = None
    if kind == "n":
        well = d.add("nwell", outer.grow(NWELL_PAST_TAP_NM))
    return Ring(inner, outer, sides, well)
