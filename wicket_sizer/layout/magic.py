"""The layout of wicket_follower as Magic Tcl: floorplan, wiring and pins, written from the design point.

Floorplan (y up): the nfets in a p-tap guard ring (VSS), rows B (M4, M3) under row A (M1, M2), with the poly
resistors RZ (and RS1, RS2) in a compartment of the same ring on the right and the MIM capacitor CC beyond it; above
them the pfets' n-well in its n-tap ring (VDD), rows P1.. (MB0, MB1/MB2 interleaved, MB3). met3 trunks join the rows'
tracks and buses; IN, SNS and IBIAS come out on met2 pads at the left edge, OUT on its trunk at the top edge, VDD
and VSS on the rings. Magic runs the Tcl from the project's root and writes build/gds/<cell>.gds.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..design import ROOT, Design, DesignError, load_design
from . import placement
from .geometry import (CLEAR_NM, M3_NM, NWELL_PAST_TAP_NM, ORDER, TAP_NM, TRACK_NM, VIA1_NM, WELL_GAP_NM, Drawing, Rect,
                       hull, nm, square)
from .passives import MIM_M3_MORE_NM, Mim, Resistor, draw_mim, draw_resistor
from .rings import Ring, draw_ring
from .rows import PlacedRow, Row, draw_row
from .routing import bus_drop, m2_wire, m3_wire, m4_wire, stack_to_m4, track_drop, trunk, via1_on

PORTS = ("IN", "SNS", "OUT", "IBIAS", "VDD", "VSS")   # the .subckt order; a label's port number is its place + 1
SUPPLIES = ("VDD", "VSS")
TRUNK_ORDER = ("IBIAS", "v4", "v2", "v3", "s4", "s3", "OUT")   # left to right; OUT last, so that its wire to CC
TRUNK_PITCH_NM = 1000                                           # crosses no other trunk
RES_CLEAR_NM = 1000      # poly.9: a poly resistor keeps 0.48 um from diffusion and taps; more for its implants
RES_PITCH_NM = 2500      # rpm.2: the resistors' rpm (1.27 um wide) 0.84 um apart
RES_HIGH_MID_NM = 3075   # from a resistor's body top to the middle of its upper end's met1
CAP_GAP_NM = 1500        # guard ring to the MIM's met3; capm.11 keeps unrelated met3 1.34 um from the capm
CAP_BELOW_NCC_NM = 800   # the MIM's lower edge under the RZ-to-CC wire, so that the wire lands on the top plate
OUT_ABOVE_NCC_NM = 900   # the OUT wire to CC's bottom plate runs this far above the RZ-to-CC wire
PIN_W_NM = 800
PIN_GAP_NM = 1000


@dataclass
class Plan:
    """What was drawn, for the report and the tests."""
    design: Design
    rows: dict[str, PlacedRow]     # "B1".."Bk", "A", "P1".."Pm"
    rings: dict[str, Ring]
    resistors: dict[str, Resistor]
    cap: Mim
    pads: dict[str, Rect]
    trunks: dict[str, Rect]
    bbox: Rect


def trunk_nets(rows: list[Row]) -> list[str]:
    """Nets on more than one track or gate bus (IBIAS joins MB0's drain to the gates even in one row), and OUT,
    which also goes to CC."""
    count: dict[str, int] = {}
    for row in rows:
        for net in [*row.track_nets, *row.gate_nets]:
            count[net] = count.get(net, 0) + 1
    wanted = {net for net, n in count.items() if n > 1 and net not in SUPPLIES} | {"OUT"}
    return [net for net in TRUNK_ORDER if net in wanted]


def draw(design: Design) -> tuple[Drawing, Plan]:
    """Every shape of the cell, and the plan that says where things went."""
    d = Drawing()
    rows_b, row_a, rows_p = placement.rows(design)
    nets = trunk_nets([*rows_b, row_a, *rows_p])
    placed, divider, taps_n = draw_nfets(d, rows_b, row_a, len(nets))
    n_span = (placed["A"].bbox.x0, divider - CLEAR_NM)
    first = (n_span[0] + n_span[1]) // 2 - (len(nets) - 1) * TRUNK_PITCH_NM // 2
    trunk_x = {net: (first + i * TRUNK_PITCH_NM) // 10 * 10 for i, net in enumerate(nets)}

    resistors, hung = draw_resistors(d, design, placed, divider)
    res_box = hull(r.bbox for r in resistors.values())
    inner_p = Rect(0, min(0, res_box.y0 - RES_CLEAR_NM), res_box.x1 + RES_CLEAR_NM,
                   max(placed["A"].bbox.y1 + CLEAR_NM, res_box.y1 + RES_CLEAR_NM))
    ring_p = draw_ring(d, inner_p, "p", (divider,), tuple(taps_n))
    y_ncc = resistors["RZ"].low.cy
    cap = draw_cap(d, design, ring_p, y_ncc)

    well_y0 = max(ring_p.outer.y1, cap.m3.y1) + WELL_GAP_NM
    placed_p, ring_n = draw_pfets(d, rows_p, well_y0, n_span)
    placed |= placed_p

    wire_supplies(d, placed, ring_p, ring_n)
    trunks = wire_trunks(d, placed, trunk_x, cap, y_ncc)
    wire_passives(d, resistors, hung, ring_p, cap)
    pads = draw_pins(d, placed, trunks, ring_p, ring_n)
    bbox = hull([d.bbox(), cap.m3, ring_n.well])
    return d, Plan(design, placed, {"p": ring_p, "n": ring_n}, resistors, cap, pads, trunks, bbox)


def drawn_nets_um2(design: Design) -> dict[str, float]:
    """Each signal net's drawn wire area in um^2, as the generator draws it: its met2 source/drain tracks and met1
    gate buses in every row, and its met3 trunk. The part of a net's extracted capacitance that grows with the cell
    grows with these (wicket_sizer.wiring scales the allowance by them)."""
    _, plan = draw(design)
    area: dict[str, float] = {}
    for row in plan.rows.values():
        for part in (row.tracks, row.buses):
            for net, r in part.items():
                area[net] = area.get(net, 0.0) + r.w * r.h
    for net, r in plan.trunks.items():
        area[net] = area.get(net, 0.0) + r.w * r.h
    return {net: round(a / 1e6, 3) for net, a in sorted(area.items()) if net not in SUPPLIES}


def draw_nfets(d: Drawing, rows_b: list[Row], row_a: Row, trunks: int) -> tuple[dict[str, PlacedRow], int, list]:
    """Rows B1.. and A from the bottom, CLEAR inside the p-tap ring (whose inside starts at x = 0, y = 0), with a
    tap across between each two (LU.2). Their tracks and buses run over one span, wide enough for the trunks.
    Returns the rows, the x of the ring's upright divider, and the taps across."""
    n_rows = [*rows_b, row_a]
    span = (CLEAR_NM, CLEAR_NM + max(*(r.width_nm for r in n_rows), (trunks + 1) * TRUNK_PITCH_NM))
    divider = span[1] + CLEAR_NM
    keys = [f"B{i + 1}" for i in range(len(rows_b))] + ["A"]
    placed, taps, y = {}, [], CLEAR_NM
    for key, row in zip(keys, n_rows):
        if placed:
            taps.append((0, divider, y))
            y += TAP_NM + CLEAR_NM
        placed[key] = draw_row(d, row, CLEAR_NM, y, span, (-TAP_NM // 2, divider + TAP_NM // 2))
        y += row.height_nm + CLEAR_NM
    return placed, divider, taps


def draw_resistors(d: Drawing, design: Design, placed: dict[str, PlacedRow],
                   divider: int) -> tuple[dict[str, Resistor], dict[str, Rect]]:
    """RS1, RS2 (when drawn) and RZ upright in the ring's right compartment, each hung from the met2 track of the
    net at its upper end: s4, s3 (rows B) and v3 (row A). Returns them and the tracks they hang from."""
    ends = []
    if design.rs1_l_um is not None:
        for name, l_um, net, n in (("RS1", design.rs1_l_um, "s4", design.rs1_segments),
                                   ("RS2", design.rs2_l_um, "s3", design.rs2_segments)):
            ends += [(f"{name}_{k}" if n > 1 else name, l_um, net) for k in range(1, n + 1)]
    ends.append(("RZ", design.rz_l_um, "v3"))
    resistors, hung = {}, {}
    for i, (name, l_um, net) in enumerate(ends):
        track = next(row.tracks[net] for key, row in sorted(placed.items()) if net in row.tracks)
        x = divider + TAP_NM + RES_CLEAR_NM + i * RES_PITCH_NM
        resistors[name] = draw_resistor(d, name, l_um, x, track.cy - nm(l_um) - RES_HIGH_MID_NM)
        hung[name] = track
    return resistors, hung


def draw_cap(d: Drawing, design: Design, ring_p: Ring, y_ncc: int) -> Mim:
    """CC beyond the p-tap ring, as low as it goes while its top plate still meets the wire from RZ's lower end
    (ncc, at y_ncc) and its bottom plate the OUT wire above that."""
    lowest = y_ncc + OUT_ABOVE_NCC_NM + M3_NM - nm(design.cc_l_um) - MIM_M3_MORE_NM[1]
    y = min(max(ring_p.outer.y0, lowest), y_ncc - CAP_BELOW_NCC_NM)
    return draw_mim(d, "CC", design.cc_w_um, design.cc_l_um, ring_p.outer.x1 + CAP_GAP_NM, y)


def draw_pfets(d: Drawing, rows_p: list[Row], well_y0: int,
               n_span: tuple[int, int]) -> tuple[dict[str, PlacedRow], Ring]:
    """Rows P1.. from the bottom in one n-well whose lower edge is well_y0, inside an n-tap ring level with the
    p-tap ring at x = 0, with a tap across between each two rows (LU.3)."""
    inner_y0 = well_y0 + NWELL_PAST_TAP_NM + TAP_NM
    span = (CLEAR_NM, CLEAR_NM + max(*(r.width_nm for r in rows_p), n_span[1] - n_span[0]))
    inner_x1 = span[1] + CLEAR_NM
    placed, taps, y = {}, [], inner_y0 + CLEAR_NM
    for i, row in enumerate(rows_p):
        if i:
            taps.append((0, inner_x1, y))
            y += TAP_NM + CLEAR_NM
        placed[f"P{i + 1}"] = draw_row(d, row, CLEAR_NM, y, span, (-TAP_NM // 2, inner_x1 + TAP_NM // 2))
        y += row.height_nm + CLEAR_NM
    return placed, draw_ring(d, Rect(0, inner_y0, inner_x1, y), "n", (), tuple(taps))


def draw_pins(d: Drawing, placed: dict[str, PlacedRow], trunks: dict[str, Rect], ring_p: Ring,
              ring_n: Ring) -> dict[str, Rect]:
    """A labelled shape on metal for every port: met2 pads at the left edge for IN, SNS (row A's gate buses) and
    IBIAS (row P1's), the OUT trunk run up to the top edge, and the rings' corners for VDD and VSS."""
    pad_x1 = min(ring_n.well.x0, ring_p.outer.x0) - PIN_GAP_NM
    pads = {}
    for net, key in (("IN", "A"), ("SNS", "A"), ("IBIAS", "P1")):
        cy = placed[key].buses[net].cy
        pads[net] = d.add("metal2", Rect(pad_x1 - PIN_W_NM, cy - TRACK_NM // 2, pad_x1, cy + TRACK_NM // 2))
    wire_pin(d, pads["IN"], placed["A"].buses["IN"])
    wire_pin(d, pads["IBIAS"], placed["P1"].buses["IBIAS"])
    wire_sns(d, pads["SNS"], placed["A"].buses["SNS"])
    out = d.add("metal3", Rect(trunks["OUT"].x0, trunks["OUT"].y1 - M3_NM, trunks["OUT"].x1, ring_n.well.y1))
    pads["OUT"] = Rect(out.x0, out.y1 - M3_NM, out.x1, out.y1)
    pads["VDD"] = square(ring_n.sides["top"].x0 + PIN_GAP_NM, ring_n.sides["top"].cy, TAP_NM)
    pads["VSS"] = square(ring_p.sides["bottom"].x0 + PIN_GAP_NM, ring_p.sides["bottom"].cy, TAP_NM)
    layers = {"IN": "metal2", "SNS": "metal2", "IBIAS": "metal2", "OUT": "metal3", "VDD": "metal1", "VSS": "metal1"}
    for n, port in enumerate(PORTS):
        d.label(port, layers[port], pads[port], n + 1)
    return pads


def wire_supplies(d: Drawing, placed: dict[str, PlacedRow], ring_p: Ring, ring_n: Ring) -> None:
    """Sources on VSS (rows B without RS1, RS2) and on VDD (the pfets): each such track runs onto its ring's sides."""
    for key, row in placed.items():
        ring, net, right = (ring_n, "VDD", "right") if key.startswith("P") else (ring_p, "VSS", "divider0")
        track = row.tracks.get(net)
        if track is None:
            continue
        d.add("metal2", Rect(ring.sides["left"].x0, track.y0, ring.sides[right].x1, track.y1))
        via1_on(d, ring.middle("left"), track.cy, pad_m1=False)
        via1_on(d, ring.middle(right), track.cy, pad_m1=False)


def wire_trunks(d: Drawing, placed: dict[str, PlacedRow], trunk_x: dict[str, int], cap: Mim,
                y_ncc: int) -> dict[str, Rect]:
    """met3 trunks between the rows: each lands on its net's tracks (via2) and gate buses (via1, via2); OUT's also
    runs on to CC's bottom plate."""
    y_out = y_ncc + OUT_ABOVE_NCC_NM
    trunks = {}
    for net, x in trunk_x.items():
        ys = []
        for row in placed.values():
            if net in row.tracks:
                track_drop(d, x, row.tracks[net])
                ys.append(row.tracks[net].cy)
            if net in row.buses:
                bus_drop(d, x, row.buses[net])
                ys.append(row.buses[net].cy)
        if net == "OUT":
            ys.append(y_out)
            m3_wire(d, x, cap.m3.x0 + 400, y_out)   # to CC's bottom plate (c1)
        trunks[net] = trunk(d, x, ys)
    return trunks


def wire_passives(d: Drawing, resistors: dict[str, Resistor], hung: dict[str, Rect], ring_p: Ring, cap: Mim) -> None:
    """Each resistor's upper end onto the track it hangs from (v3 for RZ, s4 and s3 for RS1 and RS2); RS1's and
    RS2's lower ends down to the ring (VSS); RZ's lower end up to met4 and on to CC's top plate (ncc)."""
    for name, r in resistors.items():
        track = hung[name]
        d.add("metal2", Rect(track.x1 - 100, track.y0, r.high.cx + 300, track.y1))
        via1_on(d, r.high.cx, track.cy)
        if name != "RZ":
            d.add("metal1", Rect(r.low.x0, ring_p.sides["bottom"].y0, r.low.x1, r.low.y1))
    y_ncc = resistors["RZ"].low.cy
    stack_to_m4(d, resistors["RZ"].low.cx, y_ncc)
    m4_wire(d, resistors["RZ"].low.cx, cap.top.x0 + 400, y_ncc)


def wire_pin(d: Drawing, pad: Rect, bus: Rect) -> None:
    """A pin's pad (met2, at the left edge) to the end of its gate bus (met1)."""
    m2_wire(d, pad.x1, bus.x0 + 2 * VIA1_NM, bus.cy)
    d.add("via1", square(bus.x0 + VIA1_NM, bus.cy, VIA1_NM))


def wire_sns(d: Drawing, pad: Rect, bus: Rect) -> None:
    """SNS, the feedback input, from its pin's pad to M1's gate bus; kept apart so that the fault fb_open can cut it."""
    m2_wire(d, pad.x1, bus.x0 + 2 * VIA1_NM, bus.cy)
    d.add("via1", square(bus.x0 + VIA1_NM, bus.cy, VIA1_NM))


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


def summary(plan: Plan) -> list[str]:
    """The rows as a short table: size in um, fingers left to right (d: a dummy, |: a break in the diffusion)."""
    lines = [f"{'row':<4} {'w_um':>7} {'h_um':>7}  fingers"]
    for key, p in sorted(plan.rows.items(), key=lambda kv: kv[1].bbox.y0):
        starts = [x0 for x0, _, _ in p.row.islands]
        order, island = [], 0
        for g in p.row.gates:
            now = sum(g.x >= x0 for x0 in starts) - 1
            order.append(("| " if now != island else "") + (g.finger.device or "d"))
            island = now
        lines.append(f"{key:<4} {_um(p.bbox.w):>7} {_um(p.bbox.h):>7}  {' '.join(order)}")
    return lines


def render(design: Design, d: Drawing, plan: Plan) -> str:
    gds = f"build/gds/{design.cell}.gds"
    b = plan.bbox
    lines = [
        f"# Generated by `wicket-sizer layout` from {_rel(design.source)} with wicket_sizer/layout/magic.py; do not edit.",
        f"# {design.cell}: the all-NMOS-II precision follower on SKY130 5 V devices, {_um(b.w)} x {_um(b.h)} um.",
        "# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc "
        f"build/layout/{design.cell}.tcl",
        *(f"#   {line}" for line in summary(plan)),
        "if {[catch {",
        "drc off",
        "units microns",
        "snap internal",
        f"file delete -force {gds}",
        f"cellname rename (UNNAMED) {design.cell}",
    ]
    for layer in ORDER:
        for r in d.paint.get(layer, []):
            lines.append(f"box values {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}; paint {layer}")
    for inst in d.instances:
        params = " ".join(f"{k} {v:g}" if isinstance(v, float) else f"{k} {v}" for k, v in inst.params.items())
        lines.append(f"box values {_um(inst.x)} {_um(inst.y)} {_um(inst.x)} {_um(inst.y)}")
        lines.append(f"magic::gencell {inst.generator} {inst.name} {params}")
        lines.append("select clear")
    lines.append(f"load {design.cell}")
    for lab in d.labels:
        r = lab.rect
        lines.append(f"box values {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}; label {lab.text} c {lab.layer}; "
                     f"port make {lab.port}")
    lines += [
        "select top cell",
        f"gds write {gds}",
        "} problem]} {",
        f'    puts stderr "{design.cell}.tcl: $problem"',
        f"    file delete -force {gds}",
        "    exit 1",
        "}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def write_tcl(design_path: Path | str, out: Path | str) -> list[Path]:
    """Write out/layout/<cell>.tcl for the design point at design_path; returns the files written. A design point
    that can't be read, or drawn, raises DesignError and writes nothing."""
    design = load_design(design_path)
    try:
        d, plan = draw(design)
    except (ValueError, KeyError, IndexError) as err:
        raise DesignError(f"{design.source}: can't lay out this design point ({err})") from None
    text = render(design, d, plan)
    path = Path(out) / "layout" / f"{design.cell}.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return [path]
