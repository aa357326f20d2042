"""The sizing rules of the all-NMOS-II core, which every cell on the core draws by (the follower,
wicket_sizer.sizing.follower; the all-NMOS-II inductor, wicket_sizer.sizing.nmos2_inductor): the current densities
of its three device groups from the tables, the draw rules that turn a density and the branch currents into whole
fingers, and RS1, RS2 (Eq. 2.77) in whole resistor segments.

The devices come in three groups: the pfet mirrors MB0 to MB3, the input pair M1/M2 and the sinks M3/M4. For each
group and each (L, gm/ID) of a cell's choices, ID/W is read from the tables at the sizing corner (`densities`); MB0
takes IBIAS, so its finger count follows, and with it the unit current of one mirror finger (`mirror_unit`); the
mirrors are drawn in whole unit fingers, M1/M2 from I1, M3 and M4 by Eq. 2.76 (`draw`).
"""

from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from .. import kit_values, ngspice
from ..corners import Corner
from ..design import Design, Fet, MIN_FINGER_W_UM
from ..grid import TableError
from ..layout.passives import RES_L_MIN_UM

WORKERS = ngspice.WORKERS


class SizingError(ValueError):
    """Nothing meets the targets, or an input can't be used; the message names the target or field and corner."""


@dataclass(frozen=True, kw_only=True)
class DrawRules:
    """What the core's densities and draw read of a cell's choices: the reference current, the finger, the sizing
    corner, each group's lengths and gm/ID, the VDS the densities are read at, and RS2's drops."""
    ibias_ua: float
    finger_w_um: float
    sizing_corner: str
    l_pfet_um: tuple[float, ...]
    l_pair_um: tuple[float, ...]
    l_sink_um: tuple[float, ...]
    gm_id_pfet: tuple[float, ...]
    gm_id_pair: tuple[float, ...]
    gm_id_sink: tuple[float, ...]
    density_vds_v: float
    rs2_drop_v: tuple = (0.0,)  # RS2's drop I3 RS2 (Eq. 2.77: RS1's too); 0 draws neither


# ---------------------------------------------------------------------------------------------------------------
# Densities and the draw rules


@dataclass(frozen=True)
class Density:
    """One (L, gm/ID) for each group, with ID/W (A/um) at the sizing corner."""
    l_pfet_um: float
    l_pair_um: float
    l_sink_um: float
    gm_id_pfet: float
    gm_id_pair: float
    gm_id_sink: float
    a_per_um_pfet: float
    a_per_um_pair: float
    a_per_um_sink: float
    rs2_drop_v: float = 0.0   # the drop across RS2 (and RS1, Eq. 2.77); 0: neither is drawn

    @property
    def label(self) -> str:
        return (f"pfets L {self.l_pfet_um:g} um gm/ID {self.gm_id_pfet:g}, pair L {self.l_pair_um:g} um gm/ID "
                f"{self.gm_id_pair:g}, sinks L {self.l_sink_um:g} um gm/ID {self.gm_id_sink:g}"
                + (f", RS drop {1e3 * self.rs2_drop_v:g} mV" if self.rs2_drop_v else ""))


def densities(choices: DrawRules, tables: dict) -> list[Density]:
    """Every combination of the choices, with ID/W at the sizing corner (VDS = density_vds_v, VSB = 0)."""
    out = []
    vds = choices.density_vds_v

    def per_um(kind, gm_id, l):
        t = tables[kind]
        try:
            return t.lookup("id", gm_id, l, vds, 0.0) / t.finger_w_um
        except (TableError, ValueError) as err:
            raise SizingError(f"sizing: {kind} gm/ID {gm_id:g} at L {l:g} um has no point in the tables ({err})") from None
    for lp in choices.l_pfet_um:
        for gp in choices.gm_id_pfet:
            ap = per_um("pfet", gp, lp)
            for l12 in choices.l_pair_um:
                for g12 in choices.gm_id_pair:
                    a12 = per_um("nfet", g12, l12)
                    for l34 in choices.l_sink_um:
                        for g34 in choices.gm_id_sink:
                            a34 = per_um("nfet", g34, l34)
                            for drop in choices.rs2_drop_v:
                                out.append(Density(lp, l12, l34, gp, g12, g34, ap, a12, a34, drop))
    return out


def _fet(name: str, kind: str, w_um: float, l_um: float, finger_w_um: float, even: bool = False) -> Fet:
    """W drawn as whole fingers no wider than finger_w_um, each on a 0.01 um grid; an even count where even is set
    (a device of a matched pair, drawn ABBA about one centre: design review R3-5)."""
    nf = max(1, math.ceil(w_um / finger_w_um - 1e-9))
    if even:
        nf += nf % 2
    wf = max(round(w_um / nf, 2), MIN_FINGER_W_UM)
    return Fet(name, kind, round(wf * nf, 2), l_um, nf)


def mirror_unit(d: Density, choices: DrawRules, i1_ua: float, even: bool = True) -> tuple[int, float]:
    """(MB0's finger count, the current of one mirror finger in uA) of a branch current I1: I1 in whole fingers of
    the tables' finger width at the pfets' density (the nearest even count, at least two: MB1 and MB2 are a matched
    pair drawn ABBA, design review R3-5; the nearest whole count, at least one, where even is not set), so I1 is
    drawn as asked and the unit is I1 over that count. MB0 is IBIAS over the unit: the reference current draws MB0 and nothing
    else. Where IBIAS is no whole number of units, MB0 can't be drawn of the mirror's own fingers: SizingError names
    the unit and IBIAS."""
    fingers = i1_ua * 1e-6 / (d.a_per_um_pfet * choices.finger_w_um)
    k1 = _even(fingers) if even else max(1, _whole(fingers))
    unit = i1_ua / k1
    n0 = choices.ibias_ua / unit
    if abs(n0 - round(n0)) > 1e-6 or round(n0) < 1:
        raise SizingError(f"IBIAS = {choices.ibias_ua:g} uA is no whole number of the mirror's unit finger "
                          f"({unit:.4g} uA, I1 = {i1_ua:g} uA in {k1} finger(s) at {d.label}): MB0 can't be drawn "
                          "of the mirror's fingers")
    return int(round(n0)), unit


def draw(d: Density, choices: DrawRules, i1_ua: float, i3_ua: float, cc_side_um: float, rz_l_um: float,
         cell: str = "wicket_follower", even_pairs: bool = True) -> Design:
    """The design point of a density and branch currents: mirrors in whole unit fingers (the unit set by I1,
    mirror_unit; I3 rounded to it), M1/M2 from I1, M3 from I3 at the sinks' density, W4 = W3 (I1 + I2)/I3
    (Eq. 2.76). Each device of the matched pairs M1/M2 and MB1/MB2 has an even finger count where even_pairs is
    set, as the layout draws them ABBA about one centre (design review R3-5)."""
    wf = choices.finger_w_um
    n0, unit = mirror_unit(d, choices, i1_ua, even_pairs)
    k1, k3 = max(1, _whole(i1_ua / unit)), max(1, _whole(i3_ua / unit))
    i1, i3 = k1 * unit, k3 * unit
    fets = {
        "MB0": Fet("MB0", "pfet", n0 * wf, d.l_pfet_um, n0),
        "MB1": Fet("MB1", "pfet", k1 * wf, d.l_pfet_um, k1),
        "MB2": Fet("MB2", "pfet", k1 * wf, d.l_pfet_um, k1),
        "MB3": Fet("MB3", "pfet", k3 * wf, d.l_pfet_um, k3),
    }
    w12 = i1 * 1e-6 / d.a_per_um_pair
    fets["M1"] = _fet("M1", "nfet", w12, d.l_pair_um, wf, even=even_pairs)
    fets["M2"] = _fet("M2", "nfet", w12, d.l_pair_um, wf, even=even_pairs)
    # Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology, Section 2.8.1,
    # Eq. 2.76: W4/W3 = (I1 + I2)/I3 with L4 = L3. M4 carries I1 + I2 at the sinks' density; M3 is drawn of
    # M4's own fingers, (I3/(I1 + I2)) times as many, so that both sit at one density whatever the narrow-width
    # effects of the finger (I3 must be a whole multiple of I1 + I2 over M4's finger count).
    m4 = _fet("M4", "nfet", 2 * i1 * 1e-6 / d.a_per_um_sink, d.l_sink_um, wf)
    nf3 = m4.nf * i3 / (2 * i1)
    if abs(nf3 - round(nf3)) > 1e-9:
        raise SizingError(f"I3 = {i3:g} uA is no whole multiple of (I1 + I2) = {2 * i1:g} uA over M4's {m4.nf} "
                          f"fingers: Eq. 2.76 can't be drawn with M4's fingers")
    fets["M4"] = m4
    fets["M3"] = Fet("M3", "nfet", round(m4.finger_w_um * round(nf3), 2), d.l_sink_um, round(nf3))
    rs = {}
    if d.rs2_drop_v > 0:
        # Eq. 2.77, RS1 (I1 + I2) = RS2 I3: both carry the one drop, each drawn in whole segments at the kit's
        # resistance at the sizing corner.
        rate = _rate_named(choices.sizing_corner)
        (l1, n1), (l2, n2) = (rs_segments(d.rs2_drop_v / (2 * i1 * 1e-6), rate),
                              rs_segments(d.rs2_drop_v / (i3 * 1e-6), rate))
        rs = dict(rs1_l_um=l1, rs1_segments=n1, rs2_l_um=l2, rs2_segments=n2)
    return Design(cell=cell, ibias_ua=choices.ibias_ua, fets=fets, cc_w_um=cc_side_um, cc_l_um=cc_side_um,
                  rz_l_um=rz_l_um, rs1_l_um=rs.get("rs1_l_um"), rs2_l_um=rs.get("rs2_l_um"), source=None,
                  rs1_segments=rs.get("rs1_segments", 1), rs2_segments=rs.get("rs2_segments", 1))


def _whole(x: float) -> int:
    """x to the nearest whole number, halves up (Python's round takes halves to even)."""
    return int(math.floor(x + 0.5))


def _even(x: float) -> int:
    """x to the nearest even whole number, at least 2, halves up: the finger count of each device of a matched pair
    (design review R3-5)."""
    return max(2, 2 * _whole(x / 2))


# ---------------------------------------------------------------------------------------------------------------
# RS1 and RS2 (Eq. 2.77) in whole segments of sky130_fd_pr__res_high_po_0p35

RS_STEP_UM = 0.01


def rs_segments(target_ohm: float, rate: dict[str, float]) -> tuple[float, int]:
    """(length, count) of the fewest equal segments in parallel, each at least the kit generator's shortest
    (RES_L_MIN_UM) and on a RS_STEP_UM grid, whose parallel value is target_ohm at the rate's corner."""
    if not target_ohm > 0:
        raise SizingError(f"RS: a resistance of {target_ohm} ohm can't be drawn")
    shortest = kit_values.resistance_ohm(rate, RES_L_MIN_UM)
    n = max(1, math.ceil(shortest / target_ohm - 1e-9))
    l_um = (n * target_ohm - rate["r_end_ohm"]) / rate["r_ohm_per_um"]
    return max(RES_L_MIN_UM, round(round(l_um / RS_STEP_UM) * RS_STEP_UM, 2)), n


def rs_ohm(design: Design, rate: dict[str, float]) -> tuple[float, float] | None:
    """(RS1, RS2) in ohm at the rate's corner, each its segments in parallel; None where the point draws neither."""
    if design.rs1_l_um is None:
        return None
    return (kit_values.resistance_ohm(rate, design.rs1_l_um) / design.rs1_segments,
            kit_values.resistance_ohm(rate, design.rs2_l_um) / design.rs2_segments)


def eq_2_77_error(design: Design, rate: dict[str, float]) -> float:
    """(RS1 (I1 + I2) - RS2 I3)/(RS2 I3) as drawn, at the rate's corner (Eq. 2.77 holds at 0)."""
    r1, r2 = rs_ohm(design, rate)
    i = design.currents_ua
    return (r1 * (i["I1"] + i["I2"]) - r2 * i["I3"]) / (r2 * i["I3"])


def eq_2_77_bound(design: Design, rate: dict[str, float]) -> float:
    """The most that whole segments on the RS_STEP_UM grid can leave Eq. 2.77 broken: half a step of each
    segment's length, as a fraction of its resistance, added."""
    return sum(0.5 * RS_STEP_UM * rate["r_ohm_per_um"] / kit_values.resistance_ohm(rate, l)
               for l in (design.rs1_l_um, design.rs2_l_um))


def eq_2_77_misses(design: Design, rate: dict[str, float]) -> list[tuple[str, str, float]]:
    """The engine's check of a drawn point's RS1 and RS2: a miss where Eq. 2.77 is broken beyond the rounding of
    whole segments."""
    if design.rs1_l_um is None:
        return []
    err = eq_2_77_error(design, rate)
    return [] if abs(err) <= eq_2_77_bound(design, rate) + 1e-12 else [("Eq. 2.77 (RS1, RS2)", "sizing corner", err)]


# ---------------------------------------------------------------------------------------------------------------
# The kit's rates at a corner


def _rates_task(c: Corner) -> dict[str, float]:
    return kit_values.rates(c)


def prefetch_rates(corners: list[Corner], workers: int = WORKERS) -> None:
    """The kit's resistor and capacitor rates at every corner (ngspice, in a pool), cached for this process."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        got = list(pool.map(_rates_task, corners))
    for c, rate in zip(corners, got):
        _RATES[c] = rate


_RATES: dict = {}


def _rate(c: Corner) -> dict[str, float]:
    if c not in _RATES:
        _RATES[c] = kit_values.rates(c)
    return _RATES[c]


def _rate_named(name: str) -> dict[str, float]:
    """The kit's rates at the named corner of the locked limits."""
    from ..corners import corner
    return _rate(next((c for c in _RATES if c.name == name), None) or corner(name))
