"""Rectangles in integer nanometres, the kit's drawing rules that the generator keeps, and the shapes of one cell.

Every coordinate is a whole number of nm on the kit's 5 nm grid, so that no rounding creeps into Magic's units. A
Drawing collects paint, labels and the kit's generated devices, then writes them as Magic Tcl (magic.py).
Rule names are those of the SKY130 design rules (periphery rules, 5 V devices where they differ).
"""

from __future__ import annotations

from dataclasses import dataclass, field

from ..design import SD_LENGTH_UM

GRID_NM = 5

# --- front end (nm) ---
CONT_NM = 170            # licon.1: a contact is 0.17 um square
# source/drain stripe between two gates: licon.11 (0.055, drawn 0.06) + licon.1 + 0.06; the schematic's ad/as/pd/ps
# take the same length from the design module
SD_NM = round(SD_LENGTH_UM * 1000)
CONT_TO_GATE_NM = 60     # licon.11: diffusion contact to gate >= 0.055 um
DIFF_BREAK_NM = 340      # diff/tap.15a: 5 V diffusion to 5 V diffusion >= 0.30 um
POLY_PAST_DIFF_NM = 150  # poly.8: poly extends past the diffusion by >= 0.13 um
PC_TO_DIFF_NM = 350      # licon.14 (0.19 um) and licon.9 + psdm.5a (0.235 um): poly contact clear of diffusion
PC_POLY_NM = 80          # licon.8a: poly surrounds a poly contact by 0.08 um in one direction
LI_PAST_CONT_NM = 80     # li.5: local interconnect past a contact by 0.08 um in one direction
LEVEL_PITCH_NM = 750     # one gate-contact level below a row: 0.33 um of li pad plus li.3 and met1.2 spacing
TAP_NM = 410             # a guard ring's tap: licon.1 + 2 x licon.7 (0.12 um)
TAP_CONT_INSET_NM = 120  # licon.7
# --- back end (nm); Magic draws a via as its cut plus the metal it needs all round ---
M1_SD_NM = 290           # met1 over a source/drain stripe: mcon + 2 x met1.5 (0.06 um)
M1_PAST_MCON_NM = 60     # met1.5
VIA1_NM = 260            # via.1a + 2 x via.4a, as Magic draws it
VIA2_NM = 280            # via2.1a + 2 x via2.4
VIA3_NM = 320            # via3.1 + 2 x via3.4
TRACK_NM = 320           # a met2 track: via1 plus met2.5 (0.03 um) above and below
TRACK_PITCH_NM = 600     # met2.2 is 0.14 um; 0.28 um leaves room for the vias' metal
M2_PAD_NM = 370          # met2 under via2: via2 plus via2.4a (0.045 um) on two sides
M3_NM = 400              # met3.1 is 0.3 um; a trunk also holds via2 with met3.4 (0.025 um) round it
M4_NM = 400              # met4.1
CLEAR_NM = 600           # what a row keeps from a guard ring and from a tap between rows: diff/tap.15b (0.37 um)
NWELL_PAST_TAP_NM = 330  # diff/tap.17, diff/tap.19: n-well surrounds 5 V p-diffusion and n-tap by 0.33 um
WELL_GAP_NM = 1500       # p-tap ring to the n-well: diff/tap.11 (0.13 um), hvi.5 (0.7 um) between thick-oxide
                         # markers, with room


def nm(um: float) -> int:
    """A length in um as whole nm on the 5 nm grid (rounded to the nearest grid point)."""
    return int(round(um * 1000 / GRID_NM)) * GRID_NM


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")
        if any(v % GRID_NM for v in (self.x0, self.y0, self.x1, self.y1)):
            raise ValueError(f"rectangle off the {GRID_NM} nm grid: {self}")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2 // GRID_NM * GRID_NM

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2 // GRID_NM * GRID_NM

    def grow(self, dx: int, dy: int | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def square(cx: int, cy: int, size: int, height: int | None = None) -> Rect:
    """A rectangle of size x height centred (to the grid) on (cx, cy)."""
    height = size if height is None else height
    x0 = (cx - size // 2) // GRID_NM * GRID_NM
    y0 = (cy - height // 2) // GRID_NM * GRID_NM
    return Rect(x0, y0, x0 + size, y0 + height)


def hull(rects) -> Rect:
    rects = list(rects)
    out = rects[0]
    for r in rects[1:]:
        out = out.union(r)
    return out


# Paint order: bodies first, then the contacts that join two planes, so that a contact is never painted over.
ORDER = ("nwell", "mvndiff", "mvpdiff", "mvpsubdiff", "mvnsubdiff", "poly", "locali", "metal1", "metal2", "metal3",
         "metal4", "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont", "polycont", "mcon", "via1", "via2",
         "via3")


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int


@dataclass
class Instance:
    """A device drawn by the kit's generator in Magic (magic::gencell), its lower left corner at (x, y)."""
    name: str
    generator: str
    params: dict
    x: int
    y: int


@dataclass
class Drawing:
    paint: dict[str, list[Rect]] = field(default_factory=dict)
    labels: list[Label] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def add(self, layer: str, rect: Rect) -> Rect:
        if layer not in ORDER:
            raise ValueError(f"unknown layer {layer}")
        self.paint.setdefault(layer, []).append(rect)
        return rect

    def label(self, text: str, layer: str, rect: Rect, port: int) -> None:
        self.labels.append(Label(text, layer, rect, port))

    def bbox(self, layers=None) -> Rect:
        rects = [r for layer, rs in self.paint.items() if layers is None or layer in layers for r in rs]
        return hull(rects)
