"""The MIM capacitor and the high-resistance poly resistors, drawn by the kit's own generators in Magic.

The generators place a device with its lower left corner at the box; the offsets below (nm) are where they put the
plates and the end contacts, read from the generators' output for several sizes. tests/test_layout.py checks that
the wires land on them; LVS checks the drawing.
"""

from __future__ import annotations

from dataclasses import dataclass

from .geometry import Drawing, Instance, Rect, nm

RES_GENERATOR = "sky130::sky130_fd_pr__res_high_po_0p35"
MIM_GENERATOR = "sky130::sky130_fd_pr__cap_mim_m3_1"
RES_W_NM = 350
RES_L_MIN_UM = 0.51       # the generator draws the body 0.16 um short, and P+ poly.1a wants 0.35 um of it
RES_HEAD_NM = 2080        # poly from the resistor's end to the end of its contact head
RES_M1_X_NM = (50, 300)        # x range of the met1 on each end contact
RES_M1_LOW_NM = (30, 2135)     # y range of the lower end's met1, from the device's bottom
RES_M1_HIGH_NM = (2025, 4130)  # y range of the upper end's met1, from the top of the body (bottom + l)
MIM_M3_MORE_NM = (1860, 400)   # met3 (bottom plate) past w and l: surround plus the generator's side strip
MIM_CAPM_INSET_NM = 200        # capm inside the bottom plate's met3 (capm.3 is 0.14 um)
MIM_TOP_M4_NM = (395, 5)       # the top plate's met4: inset at the lower left, overhang at the upper right of w, l


@dataclass
class Resistor:
    name: str
    l_nm: int
    x: int
    y: int

    @property
    def bbox(self) -> Rect:
        return Rect(self.x, self.y, self.x + RES_W_NM, self.y + self.l_nm + 2 * RES_HEAD_NM)

    @property
    def low(self) -> Rect:
        """met1 of the lower end."""
        return Rect(self.x + RES_M1_X_NM[0], self.y + RES_M1_LOW_NM[0], self.x + RES_M1_X_NM[1], self.y + RES_M1_LOW_NM[1])

    @property
    def high(self) -> Rect:
        """met1 of the upper end."""
        b = self.y + self.l_nm
        return Rect(self.x + RES_M1_X_NM[0], b + RES_M1_HIGH_NM[0], self.x + RES_M1_X_NM[1], b + RES_M1_HIGH_NM[1])


def draw_resistor(d: Drawing, name: str, l_um: float, x: int, y: int) -> Resistor:
    if l_um < RES_L_MIN_UM:
        raise ValueError(f"{name} is {l_um} um long; the kit's generator draws a high-resistance poly resistor "
                         f"of {RES_L_MIN_UM} um or more without breaking P+ poly.1a")
    r = Resistor(name, nm(l_um), x, y)
    d.instances.append(Instance(name, RES_GENERATOR, {"l": l_um, "w": 0.35, "guard": 0}, x, y))
    return r


@dataclass
class Mim:
    w_nm: int
    l_nm: int
    x: int
    y: int

    @property
    def m3(self) -> Rect:
        """The bottom plate's met3 (c1)."""
        return Rect(self.x, self.y, self.x + self.w_nm + MIM_M3_MORE_NM[0], self.y + self.l_nm + MIM_M3_MORE_NM[1])

    @property
    def capm(self) -> Rect:
        i = MIM_CAPM_INSET_NM
        return Rect(self.x + i, self.y + i, self.x + i + self.w_nm, self.y + i + self.l_nm)

    @property
    def top(self) -> Rect:
        """The top plate's met4 (c0)."""
        return Rect(self.x + MIM_TOP_M4_NM[0], self.y + MIM_TOP_M4_NM[0], self.x + self.w_nm + MIM_TOP_M4_NM[1],
                    self.y + self.l_nm + MIM_TOP_M4_NM[1])


def draw_mim(d: Drawing, name: str, w_um: float, l_um: float, x: int, y: int) -> Mim:
    d.instances.append(Instance(name, MIM_GENERATOR, {"w": w_um, "l": l_um}, x, y))
    return Mim(nm(w_um), nm(l_um), x, y)
