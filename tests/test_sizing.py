"""The sizing engine (wicket_sizer/sizing/follower.py), the loop equations it relies on and `wicket-sizer size`, each
against a hand figure or a second figure.

The equations' cases are closed forms; the engine's pieces take stand-in candidates, corners and edges built here;
the kit's rates are held against a direct ngspice run of the kit's devices; stage 2's scaled figures against the
exact figures the committed design point stores; the command against bad input and against the committed design
point. The cases past the equations read build/tables, which `make tables` builds before the tests.
"""

import copy
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from wicket_sizer import kit_values
from wicket_sizer.model import follower as model, nmos2_core as core_model
from wicket_sizer.model.follower import shifts
from wicket_sizer.cli import main
from wicket_sizer.corners import corner, load_corners
from wicket_sizer.design import DESIGN_POINT, SPEC_INPUT, Window, load_design, load_spec
from wicket_sizer.equations import follower as fo
from wicket_sizer.netlist import limit
from wicket_sizer.model.follower import Follower, OperatingPoint, load_tables
from wicket_sizer.sizing import follower as sz
from wicket_sizer.tables import DeviceTable

TABLES = ROOT / "build" / "tables"
NAMES = list(load_corners())

# ---------------------------------------------------------------------------------------------------------------
# 1. The loop equations

# Component values near the follower's at tt_27_3v3 (S, F, ohm).
FIG = dict(gm2_s=330e-6, gds2_s=1.2e-6, gm3p_s=500e-6, g1_s=5e-6, g3_s=1e-6, c1_f=1.3e-12, c3_f=0.15e-12)
MILLER = dict(cc_f=0.8e-12, rz_ohm=7000.0, cbridge_f=5e-15)
LOCAL = dict(gm1_s=330e-6, gm4_s=500e-6, cgs1_f=70e-15, c4_f=60e-15)
F_HZ = (1e3, 1e6, 50e6, 300e6, 3e9)


def two_pole_loop(a0, f1_hz, f2_hz):
    """L(s) = a0 / ((1 + s/w1)(1 + s/w2)) as (num, den), highest power first."""
    w1, w2 = 2 * math.pi * f1_hz, 2 * math.pi * f2_hz
    return np.array([a0]), np.polymul([1 / w1, 1.0], [1 / w2, 1.0])


def test_phase_margin_of_a_two_pole_loop():
    # Case: L = 1000 / ((1 + s/w1)(1 + s/w2)), f1 = 10 kHz, f2 = 20 MHz. Hand figure: |L| = 1 is a quadratic in
    # x = w^2, x^2/(w1 w2)^2 + x (1/w1^2 + 1/w2^2) + 1 - A^2 = 0, so f_u = 9.1018 MHz; the margin is
    # 180 - atan(wu/w1) - atan(wu/w2) = 65.593 deg. Tolerance 0.1 deg and 0.1 %.
    a0, f1_hz, f2_hz = 1000.0, 10e3, 20e6
    w1, w2 = 2 * math.pi * f1_hz, 2 * math.pi * f2_hz
    qa, qb, qc = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - a0 * a0
    wu = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm_hand_deg = 180.0 - math.degrees(math.atan(wu / w1) + math.atan(wu / w2))
    pm_deg, f_u_hz = fo.phase_margin_deg(*two_pole_loop(a0, f1_hz, f2_hz))
    assert pm_deg == pytest.approx(pm_hand_deg, abs=0.1)
    assert f_u_hz == pytest.approx(wu / (2 * math.pi), rel=1e-3)
    assert fo.unity_gain_hz(*two_pole_loop(a0, f1_hz, f2_hz)) == pytest.approx(wu / (2 * math.pi), rel=1e-3)
    assert abs(pm_hand_deg - 65.593) < 0.01 and abs(wu / (2 * math.pi) / 9.1018e6 - 1) < 1e-4


@pytest.mark.parametrize("a0, match", [(1.0, "not above 1"), (0.5, "not above 1"), (-1000.0, "not positive")],
                         ids=["L(0) = 1", "L(0) = 0.5", "L(0) = -1000"])
def test_phase_margin_refuses_a_loop_without_one(a0, match):
    # Case: the same two poles with L(0) = 1 and 0.5 (|L| never crosses 1 from above) and -1000 (positive
    # feedback at dc). Figure: ValueError naming the cause.
    with pytest.raises(ValueError, match=match):
        fo.phase_margin_deg(*two_pole_loop(a0, 10e3, 20e6))


def test_main_loop_closes_to_the_follower_response():
    # Case: the component values above. Hand figure: the closed loop of the return ratio broken at SNS,
    #   H = gm2/(gm2 + gds2) (Dt/Nt) L/(1 + L), Nt/Dt = V2/Vout of Eq. 2.91 (Section 2.8.3),
    # equals Vout/Vin of cc_rz_local_polys at 1 kHz to 3 GHz. Tolerance rel 1e-9.
    nt, dt = fo.eq_2_91_polys(*LOCAL.values())
    num, den = fo.cc_rz_local_polys(*FIG.values(), *MILLER.values(), nt, dt)
    l_num, l_den = fo.main_loop_polys(*FIG.values(), *MILLER.values(), nt, dt)
    assert fo.dc_gain(l_num, l_den) > 1
    for f_hz in F_HZ:
        loop, t = fo.response(l_num, l_den, f_hz), fo.response(nt, dt, f_hz)
        closed = FIG["gm2_s"] / (FIG["gm2_s"] + FIG["gds2_s"]) / t * loop / (1 + loop)
        assert fo.response(num, den, f_hz) == pytest.approx(closed, rel=1e-9), f_hz


# ---------------------------------------------------------------------------------------------------------------
# 2. The engine's pieces

# Made-up targets for the engine's pieces (those of designs/follower.toml at commit 78a01be): 90 MHz, 60 deg, 0.05 V,
# 500 uA.
TARGETS = sz.Targets(bw_min_hz=90e6, pm_min_deg=60.0, window_margin_v=0.05, idd_max_ua=500.0,
                     offset_max_mv=10.0)
WINDOW = Window(1.4, 2.4, 21)
# The committed design point's densities (pfets L 4 um gm/ID 5, pair L 1 um gm/ID 16.5, sinks L 1.5 um gm/ID 2.5),
# ID/W in A/um at tt_27_3v3.
DENSITY = sz.Density(4.0, 1.0, 1.5, 5.0, 16.5, 2.5, 0.65504e-6, 0.40835e-6, 16.784e-6)


def candidate(idd_ua=270.0, bw_hz=95e6, pm_deg=65.0):
    return sz.Candidate(DENSITY, 20.0, 200.0, 20.0, 6.0, idd_ua, bw_hz, pm_deg, "ff_125_3v0", "ss_m40_5v5",
                        "ff_m40_5v5")


@pytest.mark.parametrize("figures, miss", [
    (dict(bw_hz=90e6 * 0.99), ("bandwidth", "ff_125_3v0", pytest.approx(89.1))),
    (dict(bw_hz=90e6 * 1.01), None),
    (dict(pm_deg=59.9), ("phase margin", "ss_m40_5v5", pytest.approx(59.9))),
    (dict(pm_deg=60.0), None),
    (dict(idd_ua=500.1), ("supply current", "ff_m40_5v5", pytest.approx(500.1))),
    (dict(idd_ua=500.0), None),
], ids=["bw 1 % under", "bw 1 % over", "pm 0.1 deg under", "pm at target", "idd 0.1 uA over", "idd at target"])
def test_candidate_misses_just_past_each_target(figures, miss):
    # Case: a candidate meeting every target (95 MHz, 65 deg, 270 uA) with one figure moved just past its target or
    # onto it. Hand figure: one miss naming the target, the corner of the figure and the figure (MHz, deg, uA);
    # none at or inside the target.
    got = candidate(**figures).misses(TARGETS)
    assert got == ([miss] if miss else [])


def test_candidate_key_picks_the_lowest_supply_current():
    # Case: two candidates, 270 uA and 300 uA (the 300 uA one wider and with more margin), sorted in both input
    # orders; then equal currents, 95 and 92 MHz. Hand figure: 270 uA first; at equal current 95 MHz first.
    low, high = candidate(idd_ua=270.0, bw_hz=92e6), candidate(idd_ua=300.0, bw_hz=150e6, pm_deg=80.0)
    for pair in ([low, high], [high, low]):
        assert sorted(pair, key=lambda c: c.key)[0] is low
    wide, narrow = candidate(bw_hz=95e6), candidate(bw_hz=92e6)
    for pair in ([wide, narrow], [narrow, wide]):
        assert sorted(pair, key=lambda c: c.key)[0] is wide


def exact(vos_mv: dict[str, float]) -> dict:
    """One corner's exact figures meeting every target but the offset, set point by point."""
    pts = sz.AC_POINTS
    return {"bw_hz": {p: 95e6 for p in pts}, "pm_deg": {p: 65.0 for p in pts}, "idd_ua": {p: 270.0 for p in pts},
            "vos": {p: {"sigma_mv": (vos_mv[p] - 0.1) / 3, "sys_mv": -0.1, "bound_mv": vos_mv[p]} for p in pts}}


@pytest.mark.parametrize("vos_mv, misses", [
    ({"lo": 10.01, "mid": 5.0, "hi": 9.0}, [("offset", "ss_125_3v0 (lo)", 10.01)]),
    ({"lo": 9.0, "mid": 5.0, "hi": 10.01}, [("offset", "ss_125_3v0 (hi)", 10.01)]),
    ({"lo": 10.0, "mid": 5.0, "hi": 9.99}, []),
], ids=["low end 10 uV over", "high end 10 uV over", "at and under the target"])
def test_exact_misses_offset_just_past_its_target(vos_mv, misses):
    # Case: the offset target 10 mV (|systematic| + 3 sigma); the ends' bounds unequal, the larger at either end.
    # Hand figure: 10.01 mV misses at its own point, 10.00 mV does not.
    assert sz.exact_misses({"ss_125_3v0": exact(vos_mv)}, TARGETS) == misses


def test_worst_of_picks_the_largest_offset_bound_in_either_order():
    # Case: two corners with bounds 6.05 and 5.4 mV, given in both orders. Hand figure: 6.05 mV.
    a, b = exact({"lo": 5.4, "mid": 5.2, "hi": 5.3}), exact({"lo": 5.7, "mid": 5.3, "hi": 6.05})
    for figs in ({"tt": a, "ff": b}, {"ff": b, "tt": a}):
        assert sz.worst_of(figs)["vos_bound_mv"] == pytest.approx(6.05)


@pytest.mark.parametrize("edges, misses", [
    ({"window_lo_v": 1.34, "window_hi_v": 2.46}, []),
    ({"window_lo_v": 1.36, "window_hi_v": 2.46}, [("window (lo edge)", "tt_27_3v3", 1.36)]),
    ({"window_lo_v": 1.34, "window_hi_v": 2.44}, [("window (hi edge)", "tt_27_3v3", 2.44)]),
], ids=["both 10 mV outside", "lo edge 10 mV inside", "hi edge 10 mV inside"])
def test_edge_misses_against_the_pushed_out_window(edges, misses):
    # Case: the window 1.4 to 2.4 V with a 0.05 V margin, so the gain edges must reach 1.35 V and 2.45 V. Hand
    # figure: an edge 10 mV beyond its mark passes; 10 mV short misses, naming the end and the corner.
    assert sz.edge_misses({"tt_27_3v3": edges}, WINDOW, TARGETS) == misses


def test_edge_misses_counts_a_failed_walk():
    # Case: a corner whose edge walk failed. Hand figure: one "window edges" miss at that corner.
    got = sz.edge_misses({"ss_125_3v0": {"failed": "the walk left the sweep"}}, WINDOW, TARGETS)
    assert [m[:2] for m in got] == [("window edges", "ss_125_3v0")] and math.isnan(got[0][2])


# Small-signal figures for the Eqs. 2.84 to 2.88 gain (S): k3 = -(gds3 + gds_MB3)/gm3 = -(10 + 2) uS / 2 mS and
# k4 = -gds4/gm4 = -3 uS / 0.5 mS, both -0.006, so A_V = 1 by Eq. 2.87 (Section 2.8.1), inside the bars.
BALANCED = {"M1": {"gm": 330e-6, "gds": 1e-6}, "M3": {"gm": 2e-3, "gds": 10e-6}, "M4": {"gm": 0.5e-3, "gds": 3e-6},
            "MB1": {"gds": 0.2e-6}, "MB3": {"gds": 2e-6}}
GAIN_LO, GAIN_HI = limit("gain_min", "min"), limit("gain_max", "max")


def corner_dc(gain_lo_end, gain_hi_end, name="tt_27_3v3"):
    """A stand-in CornerDC: OUT = gain x Vin about each pushed-out end, so its incremental gain there is that
    gain; the window's low end, middle and high end carry BALANCED."""
    ops = {}
    for point, vin in sz.window_points(WINDOW, TARGETS.window_margin_v).items():
        gain = gain_lo_end if point.startswith("lo_out") else gain_hi_end if point.startswith("hi_out") else 1.0
        ops[point] = OperatingPoint(name, 3.3, vin, {"OUT": gain * vin}, {}, BALANCED)
    return sz.CornerDC(name, ops)


@pytest.mark.parametrize("lo, hi, missed", [
    (1.0, 1.0, []), (1.009, 0.981, []),
    (1.011, 1.0, ["window (lo end)"]), (0.979, 1.0, ["window (lo end)"]),
    (1.0, 1.011, ["window (hi end)"]), (1.0, 0.979, ["window (hi end)"]),
], ids=["both 1", "both just inside", "lo just above", "lo just below", "hi just above", "hi just below"])
def test_dc_misses_at_the_pushed_out_ends(lo, hi, missed):
    # Case: the gain rows' bars 0.98 to 1.01 (locked limits), the gain at each end pushed out by the margin set
    # 0.001 inside or outside a bar; the Eqs. 2.84 to 2.88 gain at the low end, middle and high end is 1 (BALANCED).
    # Hand figure: a miss named for the end and the corner, with its gain (within 1e-9), only where it is outside.
    assert (GAIN_LO, GAIN_HI) == (0.98, 1.01)
    assert shifts(BALANCED)["gain_mid"] == pytest.approx(1.0, abs=1e-12)
    got = sz.dc_misses(corner_dc(lo, hi), TARGETS, GAIN_LO, GAIN_HI)
    assert [m[0] for m in got] == missed and all(m[1] == "tt_27_3v3" for m in got)
    for target, _, gain in got:
        assert gain == pytest.approx(lo if "lo" in target else hi, abs=1e-9)


def test_dc_misses_counts_a_failed_corner():
    # Case: a corner whose solve failed (no operating point). Hand figure: one "window" miss at that corner.
    got = sz.dc_misses(sz.CornerDC("ss_125_3v0", {}, "no operating point at Vin = 1.340 V"), TARGETS, GAIN_LO,
                       GAIN_HI)
    assert [m[:2] for m in got] == [("window", "ss_125_3v0")]


@pytest.mark.parametrize("fails_at", [None, "p1", "p4"], ids=["no failure", "fails in the first part",
                                                          "fails in the second part"])
def test_solve_all_in_parts_joins_as_one_corner_solve(monkeypatch, fails_at):
    # Case: solve_all with a corner's 6 points in 2 tasks (SOLVE_PARTS), the solve replaced by a stand-in that
    # records each point's input and fails at fails_at, as solve_corner does (the ops before it kept, the rest not
    # solved). Hand figure: the joined result is solve_corner's over all 6 points in one task: the ops in the
    # points' order up to the failure, and the failure's message; the second corner is not mixed in.
    points = {f"p{k}": 1.0 + 0.1 * k for k in range(6)}

    def stand_in(args):
        _design, c, part = args
        ops = {}
        for name, vin in part.items():
            if name == fails_at:
                return sz.CornerDC(c.name, ops, f"no operating point at Vin = {vin:.3f} V")
            ops[name] = (c.name, vin)
        return sz.CornerDC(c.name, ops)
    monkeypatch.setattr(sz, "_solve_task", stand_in)
    corners = [corner("tt_27_3v3"), corner("ss_125_3v0")]
    whole = {c.name: stand_in((None, c, points)) for c in corners}
    monkeypatch.setattr(sz, "SOLVE_PARTS", 2)
    (got,) = sz.solve_all([None], corners, points, workers=1)
    assert list(got) == [c.name for c in corners]
    for name in got:
        assert list(got[name].ops.items()) == list(whole[name].ops.items())
        assert got[name].failed == whole[name].failed
    assert bool(got["tt_27_3v3"].failed) == (fails_at is not None)


def spec_with(changes):
    """designs/follower.toml as load_spec reads it, with (table, key) -> value changed; value None drops the key,
    a key None drops the table."""
    spec = copy.deepcopy(load_spec())
    for (table, key), value in changes.items():
        if key is None:
            del spec[table]
        elif value is None:
            del spec[table][key]
        else:
            spec[table][key] = value
    return spec


@pytest.mark.parametrize("change, field", [
    ({("targets", None): 0}, r"missing table \[targets\]"),
    ({("sizing", None): 0}, r"missing table \[sizing\]"),
    ({("targets", "bw_min_mhz"): "fast"}, r"targets\.bw_min_mhz must be a number, not 'fast'"),
    ({("targets", "pm_min_deg"): None}, r"targets\.pm_min_deg must be a number"),
    ({("targets", "offset_max_mv"): None}, r"targets\.offset_max_mv must be a number"),
    ({("sizing", "i1_ua"): []}, r"sizing\.i1_ua must be a non-empty list"),
    ({("sizing", "l_pair_um"): [1.0, 0.4]}, r"sizing\.l_pair_um: lengths under the 5 V devices' 0\.5 um"),
    ({("sizing", "sizing_corner"): "nokit_27_3v3"}, r"sizing\.sizing_corner 'nokit_27_3v3' is no corner"),
    ({("sizing", "finger_w_um"): 5.0}, r"sizing\.finger_w_um = 5 um is not the device tables' finger width, 10 um"),
], ids=["no [targets]", "no [sizing]", "bw_min_mhz a string", "pm_min_deg missing", "offset_max_mv missing",
        "i1_ua empty",
        "l_pair_um 0.4 um", "sizing_corner unknown", "finger 5 um"])
def test_read_inputs_names_the_garbled_field(change, field):
    # Case: designs/follower.toml with one table or field removed or garbled; the tables' finger is that of
    # build/tables/nfet_tt_27.npz (10 um). Figure: SizingError naming the table or field.
    finger_w_um = DeviceTable(TABLES / "nfet_tt_27.npz").finger_w_um
    sz.read_inputs(load_spec(), NAMES, finger_w_um)  # the committed input reads
    with pytest.raises(sz.SizingError, match=field):
        sz.read_inputs(spec_with(change), NAMES, finger_w_um)


@pytest.fixture(scope="module")
def choices():
    return sz.read_inputs(load_spec(), NAMES)[1]


def test_draw_keeps_eq_2_76_with_whole_fingers(choices):
    # Case: the density below, IBIAS 20 uA, and every (I1, I3) pair of the sizing choices that the engine offers
    # (currents_grid). Hand figures: a 10 um pfet finger carries 0.65504 uA/um x 10 um = 6.5504 uA; MB1 and MB2
    # are a matched pair, so I1 takes the nearest even count (design review R3-5): I1 = 20 uA takes 20 / 6.5504 =
    # 3.05, so 4 fingers, one mirror finger carries 5 uA and MB0 is 20 / 5 = 4 fingers; I1 = 10 uA takes 1.53, so 2
    # fingers of 5 uA (MB0 4 fingers); I1 = 30 uA takes 4.58, so 4 fingers of 7.5 uA, and 20 uA is no whole number
    # of 7.5 uA fingers, so I1 = 30 uA draws no pair. MB1..MB3 are whole 10 um fingers, M1 and M2 an even count;
    # W4/W3 = (I1 + I2)/I3 (Section 2.8.1, Eq. 2.76) within 1 %, with M3's fingers as wide as M4's. At I1 = 20 uA,
    # I3 = 200 uA: M4 one finger of 40 uA / 16.784 uA/um = 2.38 um, M3 five of them, 11.9 um.
    choices = dataclasses.replace(choices, ibias_ua=20.0)   # the case's IBIAS, 20 uA
    assert choices.i1_ua == (10.0, 20.0, 30.0)
    assert sz.mirror_unit(DENSITY, choices, 20.0) == (4, 5.0)
    assert sz.mirror_unit(DENSITY, choices, 10.0) == (4, 5.0)
    with pytest.raises(sz.SizingError, match=r"IBIAS = 20 uA is no whole number of the mirror's unit finger \(7.5 uA"):
        sz.mirror_unit(DENSITY, choices, 30.0)
    pairs = sz.currents_grid(DENSITY, choices)
    assert (20.0, 200.0) in [(round(a, 6), round(b, 6)) for a, b in pairs]
    assert {a for a, _ in pairs} == {10.0, 20.0}
    for i1_ua, i3_ua in pairs:
        unit_ua = sz.mirror_unit(DENSITY, choices, i1_ua)[1]
        d = sz.draw(DENSITY, choices, i1_ua, i3_ua, 20.0, 6.0)
        for name in ("MB0", "MB1", "MB2", "MB3"):
            f = d.fets[name]
            assert f.w_um == pytest.approx(f.nf * choices.finger_w_um, abs=1e-9), name
        cur = d.currents_ua
        assert cur["I1"] / unit_ua == pytest.approx(round(cur["I1"] / unit_ua), abs=1e-9)
        assert cur["I3"] / unit_ua == pytest.approx(round(cur["I3"] / unit_ua), abs=1e-9)
        assert d.fets["MB1"].nf % 2 == 0 and d.fets["M1"].nf % 2 == 0 and d.fets["M1"].nf == d.fets["M2"].nf
        drawn, asked = d.eq_2_76()
        assert drawn == pytest.approx(asked, rel=0.01), (i1_ua, i3_ua)
        assert d.fets["M3"].finger_w_um == pytest.approx(d.fets["M4"].finger_w_um, abs=1e-9)
    d = sz.draw(DENSITY, choices, 20.0, 200.0, 20.0, 6.0)
    assert (d.fets["M4"].w_um, d.fets["M4"].nf, d.fets["M3"].w_um, d.fets["M3"].nf) == (2.38, 1, 11.9, 5)


def test_even_fingers_for_a_matched_pair_and_the_inductor_keeps_its_own(choices):
    # Case: 49 um of M1 in fingers of at most 10 um, and 6 um. Hand figures: ceil(4.9) = 5 fingers, so 6 of
    # 8.17 um for a matched pair (8.17 x 6 = 49.02 um on the 0.01 um grid), 5 of 9.8 um otherwise; 6 um is one
    # finger, so 2 of 3 um as a pair. _even: 1.527 -> 2, 3.05 -> 4, 0.4 -> 2 (at least two), 4.58 -> 4, 5.0 -> 6
    # (halves up). The all-NMOS-II inductor's draw (even_pairs False, design review DR-59) keeps the counts the
    # widths give: at I1 = 20 uA and IBIAS 20 uA the density below gives MB1 3 fingers of 6.667 uA and MB0 3, where
    # the follower's draw gives 4 of 5 uA and MB0 4. Figure: the Fets drawn. Tolerance: exact.
    pair, alone = sz._fet("M1", "nfet", 49.0, 1.0, 10.0, even=True), sz._fet("M1", "nfet", 49.0, 1.0, 10.0)
    assert (pair.nf, pair.w_um, alone.nf, alone.w_um) == (6, 49.02, 5, 49.0)
    assert sz._fet("M1", "nfet", 6.0, 1.0, 10.0, even=True).nf == 2
    assert [sz._even(x) for x in (1.527, 3.05, 0.4, 4.58, 5.0)] == [2, 4, 2, 4, 6]
    choices = dataclasses.replace(choices, ibias_ua=20.0)   # the case's IBIAS, 20 uA
    own = sz.draw(DENSITY, choices, 20.0, 200.0, 20.0, 6.0, even_pairs=False)
    follower = sz.draw(DENSITY, choices, 20.0, 200.0, 20.0, 6.0)
    assert (own.fets["MB1"].nf, own.fets["MB0"].nf, follower.fets["MB1"].nf, follower.fets["MB0"].nf) == (3, 3, 4, 4)
    w12 = own.fets["M1"].w_um
    assert own.fets["M1"].nf == math.ceil(w12 / choices.finger_w_um - 1e-9)
    assert follower.fets["M1"].nf % 2 == 0


def test_draw_refuses_a_pair_eq_2_76_cannot_draw(choices):
    # Case: I1 = 20 uA, I3 = 220 uA (44 unit fingers of 5 uA): M4 is one finger, so M3 would be
    # 220/40 = 5.5 of M4's fingers. Figure: SizingError naming I3 and Eq. 2.76.
    with pytest.raises(sz.SizingError, match=r"I3 = 220 uA is no whole multiple .*Eq\. 2\.76"):
        sz.draw(DENSITY, choices, 20.0, 220.0, 20.0, 6.0)


def test_nearest_window_miss_counts_density_sets():
    # Case: one density set refused with two misses at ff_125_3v0 (window at the low end and the Eq. 2.84 gain).
    # Hand figure: the message counts the sets refused at a corner, so "ff_125_3v0 (1 set)".
    refused = [(DENSITY, [("window (lo end)", "ff_125_3v0", 1.02), ("Eq. 2.84 gain (lo)", "ff_125_3v0", 1.015)])]
    text = sz._nearest("window", refused, "no density set keeps the gain")
    assert "ff_125_3v0 (1 set)" in text



# ---------------------------------------------------------------------------------------------------------------
# 3. The kit's rates against a second simulation


def test_kit_rates_against_a_direct_run(tmp_path):
    # Case: tt_27_3v3. kit_values.rates fits R(l) = r_end + rate x l from l = 2 and 10 um and C(w, l) from 5 x 5
    # and 20 x 20 um squares; its R at l = 3 um and C at 17 x 17 um against a direct ngspice run of the kit's
    # devices at that size (kit_values.values). Tolerance 0.1 %. Hand figures: end resistance about 1 kOhm, about
    # 1 kOhm/um, so R(6 um)/R(3 um) about 7/4 = 1.75, inside 1.7 to 2.1 (a length mistaken for a width, or the
    # end left out, falls outside).
    c = corner("tt_27_3v3")
    rate = kit_values.rates(c, out=tmp_path / "kit")
    r3_ohm, c17_f = kit_values.values(c, 3.0, 17.0, 17.0, out=tmp_path / "kit")
    assert kit_values.resistance_ohm(rate, 3.0) == pytest.approx(r3_ohm, rel=1e-3)
    assert kit_values.capacitance_f(rate, 17.0, 17.0) == pytest.approx(c17_f, rel=1e-3)
    r6_ohm, _ = kit_values.values(c, 6.0, 17.0, 17.0, out=tmp_path / "kit")
    assert 1.7 < r6_ohm / r3_ohm < 2.1
    assert 1.7 < kit_values.resistance_ohm(rate, 6.0) / kit_values.resistance_ohm(rate, 3.0) < 2.1
    assert 0.7e3 < rate["r_end_ohm"] < 1.3e3 and 0.7e3 < rate["r_ohm_per_um"] < 1.3e3


# ---------------------------------------------------------------------------------------------------------------
# 4. Stage 2's scaled figures against stage 3's exact ones


def test_stage2_scaled_figures_against_the_exact_worst():
    # Case: the committed design point's density and choice (its currents, CC and RZ, read from the file).
    # The engine's stage-2 reference for that density and I1 (the middle I3 of that I1's pairs) is solved at all 13
    # corners; stage 2 scales it to the chosen currents and reads bandwidth and phase margin off its grid,
    # with the wiring allowance of designs/follower.toml. Second figure: the exact worst figures the design point
    # stores (predictions.worst). Tolerance 10 % and 3 deg; the worst corners must agree.
    dp = json.loads(DESIGN_POINT.read_text())
    worst, dens = dp["predictions"]["worst"], dp["sizing"]["densities"]
    spec = load_spec()
    spec["sizing"].update({f"l_{g}_um": [dens[k]["l_um"]] for g, k in
                           (("pfet", "pfets"), ("pair", "pair"), ("sink", "sinks"))})
    spec["sizing"].update({f"gm_id_{g}": [dens[k]["gm_id_per_v"]] for g, k in
                           (("pfet", "pfets"), ("pair", "pair"), ("sink", "sinks"))})
    corners = list(load_corners().values())
    targets, ch = sz.read_inputs(spec, NAMES)
    (d,) = sz.densities(ch, load_tables(corner(ch.sizing_corner)))
    grid = sz.currents_grid(d, ch)
    pairs = [p for p in grid if abs(p[0] - dp["sizing"]["currents_ua"]["I1"]) < 1e-6]
    ref = sz.draw(d, ch, *pairs[len(pairs) // 2], ch.cc_side_um[0], ch.rz_l_um[0])
    sz.prefetch_rates(corners)
    dc = sz.solve_all([ref], corners, sz.window_points(spec["_window"], targets.window_margin_v))[0]
    assert not [c.failed for c in dc.values() if c.failed]
    cands = sz.stage2(d, {ref.currents_ua["I1"]: (ref, dc)}, corners, ch, float(dict(corners[0].params)["cl"]))
    cur, dev = dp["sizing"]["currents_ua"], dp["devices"]
    (chosen,) = [c for c in cands if abs(c.i1_ua - cur["I1"]) < 1e-6 and abs(c.i3_ua - cur["I3"]) < 1e-6
                 and c.cc_side_um == dev["CC"]["w_um"] and c.rz_l_um == dev["RZ"]["l_um"]]
    print(f"stage 2: {chosen.bw_hz / 1e6:.3f} MHz at {chosen.bw_corner}, {chosen.pm_deg:.3f} deg at "
          f"{chosen.pm_corner}; exact: {worst['bw_mhz']}, {worst['pm_deg']}")
    assert chosen.bw_hz / 1e6 == pytest.approx(worst["bw_mhz"]["value"], rel=0.10)
    assert chosen.pm_deg == pytest.approx(worst["pm_deg"]["value"], abs=3.0)
    assert worst["bw_mhz"]["at"].startswith(chosen.bw_corner + " ")
    assert worst["pm_deg"]["at"].startswith(chosen.pm_corner + " ")


def test_grid_figures_against_exact_at_one_operating_point(tmp_path):
    # Case: the committed design point at tt_27_3v3, Vin = 1.9 V (the window's middle), its kit CC and RZ there.
    # ac_on_grid (stage 2's grid, 25 points a decade, interpolated in log f) against the small-signal model's exact
    # figures (brentq) at the same point. Tolerance 1 % and 0.5 deg.
    design, c = load_design(), corner("tt_27_3v3")
    dev = Follower(design, c).solve(1.9).devices
    rate = kit_values.rates(c, out=tmp_path / "kit")
    cc_f = kit_values.capacitance_f(rate, design.cc_w_um, design.cc_l_um)
    rz_ohm = kit_values.resistance_ohm(rate, design.rz_l_um)
    bw, pm = sz.ac_on_grid([dev], 1e-12, np.array([[cc_f]]), np.array([[rz_ohm]]))
    exact = model.exact(dev, 1e-12, cc_f, rz_ohm)
    assert bw[0, 0, 0] == pytest.approx(exact["bw_hz"], rel=0.01)
    assert pm[0, 0, 0] == pytest.approx(exact["pm_deg"], abs=0.5)


# ---------------------------------------------------------------------------------------------------------------
# 5. The command line on bad input

NARROW = {"l_pfet_um": "[3.0]", "l_sink_um": "[2.0]", "gm_id_pair": "[16.5]", "gm_id_sink": "[2.5]",
          "i1_ua": "[20.0]", "i3_ua": "[360.0]", "cc_side_um": "[20.0]", "rz_l_um": "[3.27]"}


def spec_file(folder: Path, **lines) -> Path:
    """A copy of designs/follower.toml with the sizing lists narrowed to the committed choice and each `key = ...`
    line of `lines` set to its value (TOML text)."""
    text = SPEC_INPUT.read_text()
    for key, value in {**NARROW, **lines}.items():
        text, n = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert n == 1, key
    path = folder / "follower.toml"
    path.write_text(text)
    return path


@pytest.fixture
def fresh_engine(monkeypatch):
    # `size --tables` moves the core model's TABLES_FOLDER for its own call, and the engine keeps the tables it
    # read for the process: each command-line case starts from build/tables with no table kept, and leaves the
    # process so.
    monkeypatch.setattr(core_model, "TABLES_FOLDER", core_model.TABLES)
    monkeypatch.setattr(sz, "_TABLES", {})


def size_fails(tmp_path, capsys, *extra, spec=None):
    """Run `wicket-sizer size` in the process; expect exit 2, the committed design point's bytes unchanged and
    no --out file; return stderr."""
    before = DESIGN_POINT.read_bytes()
    out = tmp_path / "dp.json"
    argv = ["size", "--out", str(out), "--plot", ""] + (["--spec", str(spec)] if spec else []) + list(extra)
    assert main(argv) == 2
    err = capsys.readouterr().err
    assert DESIGN_POINT.read_bytes() == before
    assert not out.exists() and not out.with_name(out.name + ".tmp").exists()
    assert "nothing written" in err
    return err


def test_cli_missing_tables(tmp_path, capsys, fresh_engine):
    # Case: --tables an empty folder. Figure: exit 2 naming the missing .npz table.
    (tmp_path / "empty").mkdir()
    err = size_fails(tmp_path, capsys, "--tables", str(tmp_path / "empty"), spec=spec_file(tmp_path))
    assert re.search(r"empty/nfet_tt_27\.npz: table not found", err), err


def test_cli_target_no_size_meets(tmp_path, capsys, fresh_engine):
    # Case: bw_min_mhz = 2000 (the chosen point gives under 100 MHz at its worst corner). Figure: exit 2 naming the
    # candidate, the bandwidth, by how much, a corner of the locked limits and the target.
    err = size_fails(tmp_path, capsys, spec=spec_file(tmp_path, bw_min_mhz="2000.0"))
    got = re.search(r"the closest, I1 = I2 = 20 uA, I3 = 360 uA, CC 20 x 20 um, RZ 3.27 um \([^)]*\), misses "
                    r"bandwidth by ([0-9.]+) MHz at ((tt|ss|ff)_\w+) \(([0-9.]+) MHz, target at least 2000 MHz\)", err)
    assert got, err
    assert float(got.group(1)) == pytest.approx(2000 - float(got.group(4)), rel=2e-3)


def one_miss_refusal(tmp_path, capsys, **lines) -> None:
    """`size` on the committed choice with idd_max_ua = 250 (under its predicted supply current, about 450 uA) and
    the given input lines: exit 2; the message names the candidate, the supply current as its only miss, by the
    figure less 250 uA at a corner, and the others as met."""
    err = size_fails(tmp_path, capsys, spec=spec_file(tmp_path, idd_max_ua="250.0", **lines))
    got = re.search(r"the closest, I1 = I2 = 20 uA, I3 = 360 uA, CC 20 x 20 um, RZ 3.27 um \([^)]*\), misses "
                    r"supply current by ([0-9.]+) uA at (\w+) \(([0-9.]+) uA, target at most 250 uA\) and meets the rest "
                    r"\(bandwidth [0-9.]+ MHz at \w+, phase margin [0-9.]+ deg at \w+\)", err)
    assert got, err
    assert float(got.group(1)) == pytest.approx(float(got.group(3)) - 250, rel=2e-3)
    assert got.group(2) in NAMES
    assert "misses bandwidth" not in err and "misses phase margin" not in err
    assert re.search(r"Of the [0-9]+ candidates, .*[0-9]+ miss supply current", err), err


def test_cli_refusal_names_the_one_target_missed(tmp_path, capsys, fresh_engine):
    # Case: the committed choice (one candidate) with idd_max_ua = 250 and the input's bandwidth target, which its
    # stage-2 figures meet (at commit 7ac8025's choice, RZ 3.25 um, they read 58.92 MHz and this case was a listed
    # miss: design review DR-68). Figure: one_miss_refusal's.
    one_miss_refusal(tmp_path, capsys)


def test_cli_refusal_names_the_one_target_missed_at_58_mhz(tmp_path, capsys, fresh_engine):
    # Case: the committed choice with idd_max_ua = 250 and bw_min_mhz = 58, under its stage-2 bandwidth. Figure:
    # one_miss_refusal's.
    one_miss_refusal(tmp_path, capsys, bw_min_mhz="58.0")


def stand_in(i3_ua, bw_mhz, pm_deg, idd_ua):
    d = sz.Density(2.0, 1.0, 1.5, 10.0, 16.5, 2.5, 1e-6, 1e-6, 1e-6)
    return sz.Candidate(d, 20.0, i3_ua, 20.0, 5.0, idd_ua, bw_mhz * 1e6, pm_deg, "ss_125_3v0", "ff_m40_5v5",
                        "ff_125_5v5")


REFUSAL_TARGETS = sz.Targets(bw_min_hz=55e6, pm_min_deg=52.0, window_margin_v=0.05, idd_max_ua=475.0,
                             offset_max_mv=10.0)


@pytest.mark.parametrize("order", [1, -1], ids=["closer first", "closer last"])
def test_closest_candidate_is_the_least_sum_of_shortfalls(order):
    # Case: the 2 pF refusal of the review in miniature: one candidate has the best bandwidth (60 MHz) but misses the
    # supply current by 20 % (570 uA); one has the least current (200 uA) but misses the bandwidth by 20 %
    # (44 MHz); one misses the margin by 1 deg (51 deg, 1.9 %), the closest. Hand figure: the third, in both
    # orders of the list; its message names the margin, 1 deg, at its corner.
    cands = [stand_in(400, 60.0, 60.0, 570.0), stand_in(160, 44.0, 60.0, 200.0), stand_in(240, 58.0, 51.0, 300.0)]
    got = sz.closest_candidate(cands[::order], REFUSAL_TARGETS)
    assert got.i3_ua == 240
    text = sz._nearest_candidate(cands[::order], REFUSAL_TARGETS)
    assert "I3 = 240 uA" in text.split("misses")[0]
    assert "misses phase margin by 1 deg at ff_m40_5v5 (51 deg, target at least 52 deg)" in text
    assert "1 miss bandwidth, 1 miss phase margin, 1 miss supply current" in text


def test_shortfall_just_past_each_target():
    # Case: each figure at its target and just past it. Hand figure: 0 at the target, a fraction of it past it.
    assert sz.shortfall("bandwidth", 55.0, REFUSAL_TARGETS) == 0.0
    assert sz.shortfall("bandwidth", 54.945, REFUSAL_TARGETS) == pytest.approx(0.001)
    assert sz.shortfall("supply current", 475.0, REFUSAL_TARGETS) == 0.0
    assert sz.shortfall("supply current", 475.475, REFUSAL_TARGETS) == pytest.approx(0.001)
    assert sz.shortfall("phase margin", 51.948, REFUSAL_TARGETS) == pytest.approx(0.001)
    assert sz.shortfall("window (lo edge)", 1.4, REFUSAL_TARGETS) == math.inf
    assert sz.shortfall("bandwidth", math.nan, REFUSAL_TARGETS) == math.inf
    with pytest.raises(sz.SizingError):
        sz.closest_candidate([], REFUSAL_TARGETS)


# ---------------------------------------------------------------------------------------------------------------
# What a run writes: nothing outside build/ and its given paths; two runs at once


def tree_state(root: Path) -> dict[str, tuple[int, int]]:
    """Every file of the project outside build/ (and outside .git, .venv and caches): its size and mtime."""
    skip = {"build", ".git", ".venv", "__pycache__", ".pytest_cache", "wicket_sizer.egg-info"}
    out = {}
    for dirpath, dirnames, filenames in __import__("os").walk(root):
        dirnames[:] = [d for d in dirnames if d not in skip]
        for name in filenames:
            f = Path(dirpath) / name
            st = f.stat()
            out[str(f.relative_to(root))] = (st.st_size, st.st_mtime_ns)
    return out


def run_cli(args: list[str], cwd: Path) -> "subprocess.Popen":
    import subprocess
    import sys
    return subprocess.Popen([sys.executable, "-m", "wicket_sizer.cli", *args], cwd=cwd, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def test_two_size_runs_at_once_agree_and_write_only_their_paths(tmp_path):
    # Case: two `wicket-sizer size` runs of the narrowed choice started at once, from an empty working folder, each
    # told its own --out and --plot under given/. Before each kit-value run had a folder of its own, the two shared
    # build/kit_values/CORNER and one read a corrupt rate. Hand figures: both exit 0 with the same bytes, the
    # committed design point's devices; the working folder stays empty; no project file outside build/ is
    # created or touched; the given folder holds just the four files asked for.
    spec = spec_file(tmp_path)
    (tmp_path / "cwd").mkdir()
    given = tmp_path / "given"
    given.mkdir()
    before = tree_state(ROOT)
    runs = [run_cli(["size", "--spec", str(spec), "--out", str(given / f"dp{k}.json"), "--plot",
                     str(given / f"plot{k}.png")], tmp_path / "cwd") for k in (1, 2)]
    done = [r.communicate() for r in runs]
    for r, (out, err) in zip(runs, done):
        assert r.returncode == 0, err[-3000:]
    assert (given / "dp1.json").read_bytes() == (given / "dp2.json").read_bytes()
    assert json.loads((given / "dp1.json").read_text())["devices"] == json.loads(DESIGN_POINT.read_text())["devices"]
    assert sorted(p.name for p in given.iterdir()) == ["dp1.json", "dp2.json", "plot1.png", "plot2.png"]
    assert list((tmp_path / "cwd").iterdir()) == []
    assert tree_state(ROOT) == before


def test_table_writes_where_its_options_say(tmp_path):
    # Case: `wicket-sizer table` at tt_27_3v3 from an empty working folder with --build given/ and --out
    # given/table.md (design review DR-48: --out once named a build folder). Hand figure: exit 0; the table is
    # given/table.md and nothing else under given/ but its reports/views and reports/runs; the working folder stays
    # empty; no project file outside build/ is created or touched.
    (tmp_path / "cwd").mkdir()
    before = tree_state(ROOT)
    given = tmp_path / "given"
    r = run_cli(["table", "--corners", "tt_27_3v3", "--build", str(given), "--out", str(given / "table.md")],
                tmp_path / "cwd")
    out, err = r.communicate()
    assert r.returncode == 0, err[-3000:]
    assert (given / "table.md").read_text().startswith("# wicket_follower")
    assert sorted(p.name for p in given.iterdir()) == ["reports", "table.md"]
    assert sorted(p.name for p in (given / "reports").iterdir()) == ["runs", "views"]
    assert list((tmp_path / "cwd").iterdir()) == []
    assert tree_state(ROOT) == before


def test_tree_state_sees_a_stray_file(tmp_path):
    # Case: a file written at a stand-in project's root, as the stray design-space plot was (`.png`), and one under
    # its build/. Figure: the first changes the state, the second does not.
    (tmp_path / "build").mkdir()
    before = tree_state(tmp_path)
    (tmp_path / "build" / "x.txt").write_text("x")
    assert tree_state(tmp_path) == before
    (tmp_path / ".png").write_bytes(b"x")
    assert tree_state(tmp_path) != before


def test_cli_garbled_specification(tmp_path, capsys, fresh_engine):
    # Case: targets.bw_min_mhz = "fast"; then a file that is not TOML. Figure: exit 2, naming the field, then
    # the file's unreadable TOML.
    err = size_fails(tmp_path, capsys, spec=spec_file(tmp_path, bw_min_mhz='"fast"'))
    assert "targets.bw_min_mhz must be a number, not 'fast'" in err, err
    bad = tmp_path / "bad.toml"
    bad.write_text("[[[ not toml\n")
    err = size_fails(tmp_path, capsys, spec=bad)
    assert "not readable as TOML" in err, err


def test_cli_window_out_of_reach(tmp_path, capsys, fresh_engine):
    # Case: the window 3.6 to 4.6 V, above the 3.0 V supply of the 3v0 corners and the follower's reach at every
    # corner. Figure: exit 2, the message on the window.
    err = size_fails(tmp_path, capsys, spec=spec_file(tmp_path, vin_lo_v="3.6", vin_hi_v="4.6"))
    assert re.search(r"wicket-sizer size: window: no density set keeps the gain", err), err


def test_cli_tables_option_ends_with_its_call(tmp_path, capsys, fresh_engine):
    # Case: `size --tables EMPTY` (exit 2), then the tables of tt_27_3v3 read with the default folder. Hand figure:
    # the default folder, build/tables, holds them.
    (tmp_path / "empty").mkdir()
    size_fails(tmp_path, capsys, "--tables", str(tmp_path / "empty"), spec=spec_file(tmp_path))
    load_tables(corner("tt_27_3v3"))


def test_cli_tables_option_is_not_served_from_kept_tables(tmp_path, capsys, fresh_engine):
    # Case: the sizing corner's tables read once from build/tables in this process, then `size --tables EMPTY`.
    # Hand figure: as with no table kept, exit 2 naming the missing .npz table.
    sz._tables(corner("tt_27_3v3"))
    (tmp_path / "empty").mkdir()
    err = size_fails(tmp_path, capsys, "--tables", str(tmp_path / "empty"), spec=spec_file(tmp_path))
    assert "table not found" in err, err


def test_cli_narrowed_lists_choose_the_committed_point(tmp_path, capsys, fresh_engine):
    # Case: designs/follower.toml with the sizing lists narrowed to the committed choice (its density, I1 = 20 uA,
    # I3 = 360 uA, CC 20 um, RZ 3.27 um). Hand figure: the same devices as the committed design point.
    # The engine's predictions alone (--no-proof): the proof of the same point runs in test_reproducible.py and in
    # test_two_size_runs_at_once_agree_and_write_only_their_paths.
    out = tmp_path / "dp.json"
    assert main(["size", "--spec", str(spec_file(tmp_path)), "--out", str(out), "--plot", "", "--no-proof"]) == 0, \
        capsys.readouterr().err
    assert json.loads(out.read_text())["devices"] == json.loads(DESIGN_POINT.read_text())["devices"]


def test_a_larger_reference_current_widens_mb0_alone(tmp_path, capsys, fresh_engine):
    # Case: the narrowed input with ibias_ua = 40 against the committed 30 (design review DR-46): before, MB0 was
    # rounded from the density (40 uA / 8.714 uA a 10 um finger at pfets L 3 um gm/ID 5 = 4.59, so 5 fingers of
    # 8 uA), the mirror's unit fell from 10 to 8 uA and I1 = 20 uA could not be drawn. Now I1 sets the unit (20 uA
    # in 2 fingers of 10 uA) and MB0 is 40 / 10 = 4 fingers. Hand figure: every device as committed but MB0, 40 um
    # in 4 fingers; the predicted supply current 10 uA more. The engine's predictions alone (--no-proof); the proof of this case was
    # run once (DR-46).
    out = tmp_path / "dp.json"
    assert main(["size", "--spec", str(spec_file(tmp_path, ibias_ua="40.0")), "--out", str(out), "--plot", "",
                 "--no-proof"]) == 0, capsys.readouterr().err
    got, committed = json.loads(out.read_text()), json.loads(DESIGN_POINT.read_text())
    assert got["ibias_ua"] == 40.0
    assert got["devices"]["MB0"] == {**committed["devices"]["MB0"], "w_um": 40.0, "nf": 4}
    assert {k: v for k, v in got["devices"].items() if k != "MB0"} == \
        {k: v for k, v in committed["devices"].items() if k != "MB0"}
    idd = (got["predictions"]["worst"]["idd_ua"]["value"], committed["predictions"]["worst"]["idd_ua"]["value"])
    assert idd[0] - idd[1] == pytest.approx(10.0, abs=0.5)


def test_a_reference_current_off_the_mirrors_unit_is_refused_by_name(tmp_path, capsys, fresh_engine):
    # Case: the narrowed input with ibias_ua = 25: I1 = 20 uA in 2 fingers of 10 uA, and 25 uA is 2.5 of them.
    # Hand figure: exit 2, the message naming IBIAS, the 10 uA unit and I1.
    err = size_fails(tmp_path, capsys, spec=spec_file(tmp_path, ibias_ua="25.0"))
    assert "IBIAS = 25 uA is no whole number of the mirror's unit finger (10 uA, I1 = 20 uA in 2 finger(s)" in err


# ---------------------------------------------------------------------------------------------------------------
# 7. The edge walk from points known inside


def test_edge_walk_from_the_pushed_out_ends_reads_the_middles_edges():
    # Case: the committed design point at tt_27_3v3. The walk from the window's ends pushed out by 50 mV (where the
    # engine found the gain inside its bars) against the walk from the middle. Hand figure: the same four edges
    # (gain edges on the 10 mV grid exactly, saturation edges within 1 mV), the low ones under 1.4 V - 50 mV and the
    # high ones over 2.4 V + 50 mV. A start given as inside that is not (0.9 V, far below the low edge) fails.
    from wicket_sizer.model.follower import walk_edges
    from wicket_sizer.measure import MeasureError
    f = Follower(load_design(), corner("tt_27_3v3"))
    gain_lo, gain_hi = limit("gain_min", "min"), limit("gain_max", "max")
    from_mid = walk_edges(f, 1.9, gain_lo, gain_hi)
    from_ends = walk_edges(f, 1.9, gain_lo, gain_hi, inside_v=(1.35, 2.45))
    assert from_ends["window_lo_v"] == from_mid["window_lo_v"] <= 1.35
    assert from_ends["window_hi_v"] == from_mid["window_hi_v"] >= 2.45
    for key in ("sat_lo_v", "sat_hi_v"):
        assert from_ends[key] == pytest.approx(from_mid[key], abs=1e-3)
    with pytest.raises(MeasureError, match="given as inside"):
        walk_edges(f, 1.9, gain_lo, gain_hi, inside_v=(0.9, 2.45))


# ---------------------------------------------------------------------------------------------------------------
# The corners the engine holds


def test_engine_corners_add_a_crossings_file_once(tmp_path):
    # Case: a corner file with the specification's tt_27_3v3 and one crossing, sf_125_3v0. Hand figure: the 13
    # locked corners in their order, then sf_125_3v0 alone (tt_27_3v3 is not held twice); with no crossings key,
    # the 13 alone.
    (tmp_path / "x.toml").write_text(
        '[[corner]]\nname = "tt_27_3v3"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\nparams = {cl = 1e-12}\n'
        '[[corner]]\nname = "sf_125_3v0"\nprocess = "sf"\nvdd = 3.0\ntemp = 125\nparams = {cl = 1e-12}\n')
    locked = load_corners()
    got = sz.engine_corners({"sizing": {"crossings": "x.toml"}}, locked, root=tmp_path)
    assert [c.name for c in got] == list(locked) + ["sf_125_3v0"]
    assert [c.name for c in sz.engine_corners({"sizing": {}}, locked)] == list(locked)


@pytest.mark.parametrize("value, match", [("nokit.toml", "limits file not found"), (3, "must name a corner file"),
                                          ("", "must name a corner file")],
                         ids=["missing file", "a number", "empty"])
def test_engine_corners_refuse_a_missing_or_garbled_crossings_file(tmp_path, value, match):
    with pytest.raises(sz.SizingError, match=match):
        sz.engine_corners({"sizing": {"crossings": value}}, load_corners(), root=tmp_path)


# ---------------------------------------------------------------------------------------------------------------
# The proof by ngspice


def test_proof_netlist_holds_the_wiring_inside_the_cell_only():
    # Case: the committed design point with two wiring capacitances, 58 fF OUT-ground and 10 fF OUT-v3. Figure: the
    # proof's copy has both as capacitors inside the subcircuit (before its .ends) and otherwise the cell's lines;
    # the cell's own netlist (`wicket-sizer netlist`) has none.
    from wicket_sizer.netlist import render_cell
    d = load_design()
    text = sz.proof_netlist(d, {("0", "OUT"): 58e-15, ("OUT", "v3"): 10e-15})
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0]
    assert "CW0 0 OUT 5.8e-14" in body and "CW1 OUT v3 1e-14" in body
    assert text.splitlines()[0].startswith("* wicket_follower as the sizing engine's proof simulates it")
    cell = render_cell(d)
    assert "CW0" not in cell
    assert [l for l in text.splitlines()[1:] if not l.startswith("CW")] == cell.splitlines()[1:]


def test_proof_decks_at_a_held_crossing_load_its_passives():
    # Case (design review R2-4): the engine holding signoff/crossings.toml; size() hands prove() the engine's corner
    # list, so the proof runs every crossing held. Figure: that list is the 13 corners then the 16 crossings, and
    # the proof's decks at ss_lrc_125_3v0 load the ss devices with res and cap low at 3.0 V and 125 C, where the
    # locked ss_125_3v0's decks load them high.
    from wicket_sizer.netlist import render_benches
    spec = load_spec(SPEC_INPUT)
    spec = {**spec, "sizing": {**spec["sizing"], "crossings": "signoff/crossings.toml"}}
    corners = sz.engine_corners(spec, load_corners())
    assert [c.name for c in corners[:13]] == NAMES and len(corners) == 29
    held = {c.name: c for c in corners}
    d = load_design()
    benches = render_benches(d, spec, SPEC_INPUT)
    low = sz.proof_decks(d, benches, held["ss_lrc_125_3v0"], Path("candidate.spice"))
    high = sz.proof_decks(d, benches, held["ss_125_3v0"], Path("candidate.spice"))
    for name in ("ac", "loop"):
        assert "rescap/res_low__cap_low.spice" in low[name] and ".temp 125" in low[name]
        assert ".param vdd=3" in low[name] and "corners/ss.spice" in low[name]
        assert "rescap/res_high__cap_high.spice" in high[name]


@pytest.mark.parametrize("bw_mhz, pm_deg, misses", [(59.0, 52.0, []), (58.99, 52.0, [("bandwidth", "tt (mid)", 58.99)]),
                                                    (59.0, 51.99, [("phase margin", "tt (mid)", 51.99)])],
                         ids=["at both targets", "bandwidth just under", "margin just under"])
def test_proof_misses_just_past_each_target(bw_mhz, pm_deg, misses):
    targets = sz.Targets(bw_min_hz=59e6, pm_min_deg=52.0, window_margin_v=0.05, idd_max_ua=475.0, offset_max_mv=10.0)
    proof = {"tt": {"bw_mhz": {"lo": 70.0, "mid": bw_mhz, "hi": 70.0}, "pm_deg": {"lo": 60.0, "mid": pm_deg, "hi": 60.0}}}
    assert sz.proof_misses(proof, targets) == misses


def test_recorded_refusal_stands_only_while_it_misses_the_present_targets():
    # Case: a refusal recorded at 51.8 deg (target 52). Hand figure: it still misses at 52 deg; at a 51 deg target it
    # misses nothing, so the candidate is proven again.
    record = {"candidate": "x", "wiring_total_ff": 1.0, "misses": [["phase margin", "tt (lo)", 51.8]]}
    at = lambda pm: sz.Targets(59e6, pm, 0.05, 475.0, 10.0)
    assert sz._recorded_misses(record, at(52.0)) == [("phase margin", "tt (lo)", 51.8)]
    assert sz._recorded_misses(record, at(51.0)) == []


def test_recorded_refusal_holds_only_for_the_netlist_it_was_proven_on(monkeypatch):
    # Case: the committed point's proof netlist, then the same point with the nfet dummies' outer side on VSS (the
    # drawing before design review DR-67). Hand figure: the same netlist gives the same digest; the moved dummy nets
    # give another, so a refusal recorded on the old drawing is not taken for the new one. Tolerance: exact.
    from wicket_sizer import netlist
    d = load_design(DESIGN_POINT)
    first = sz.proof_digest(d, None)
    assert first == sz.proof_digest(d, None) and re.fullmatch(r"[0-9a-f]{16}", first)
    assert sz.proof_digest(d, {("v3", "0"): 1e-15}) != first
    monkeypatch.setitem(netlist.PAIR_DUMMIES, "MD12", ("M2", "M1", "VSS", "VSS"))
    assert sz.proof_digest(d, None) != first


def test_cli_refuses_a_garbled_proof_record(tmp_path, capsys, fresh_engine):
    # Case: --proven names a file that is not JSON, then one whose top level is a list. Figure: exit 2 naming the
    # file, nothing written.
    bad = tmp_path / "bad.json"
    for body in ("{not json", "[1, 2]"):
        bad.write_text(body)
        err = size_fails(tmp_path, capsys, "--proven", str(bad), spec=spec_file(tmp_path))
        assert "not a design point whose proof record can be read" in err, err


# ---------------------------------------------------------------------------------------------------------------
# RS1 and RS2 by Eq. 2.77, in whole segments

RATE = {"r_end_ohm": 200.0, "r_ohm_per_um": 5000.0, "c_f_per_um2": 2e-15, "c_f_per_um": 1e-16}   # a stand-in kit


def test_rs_segments_in_closed_form():
    # Case: the stand-in kit, R(l) = 200 + 5000 l ohm; the shortest segment (0.51 um) is 2750 ohm. Hand figures:
    # 278 ohm takes ceil(2750/278) = 10 segments of (10 x 278 - 200)/5000 = 0.516 -> 0.52 um (280 ohm in parallel);
    # 5 kohm takes one of 0.96 um; 2750 ohm exactly one of 0.51 um; 0 ohm can't be drawn.
    assert sz.rs_segments(278.0, RATE) == (0.52, 10)
    assert sz.rs_segments(5000.0, RATE) == (0.96, 1)
    assert sz.rs_segments(2750.0, RATE) == (0.51, 1)
    with pytest.raises(sz.SizingError, match="can't be drawn"):
        sz.rs_segments(0.0, RATE)


def rs_design(l1, n1, l2, n2):
    import dataclasses
    return dataclasses.replace(load_design(), rs1_l_um=l1, rs1_segments=n1, rs2_l_um=l2, rs2_segments=n2)


def test_eq_2_77_holds_within_the_rounding_of_whole_segments():
    # Case: the committed currents (I1 + I2 = 40 uA, I3 = 360 uA) with RS2 ten segments of 0.52 um (280 ohm) and
    # RS1 one segment. Hand figures: Eq. 2.77 wants RS1 = 280 x 9 = 2520 ohm, l1 = 0.464 um at this kit; the bound
    # is half a 0.01 um step of each, 25/2800 + 25/R1. RS1 lengths whose error lies just inside the bound are met
    # and just past it (either side) missed.
    base = rs_design(0.464, 1, 0.52, 10)
    assert sz.eq_2_77_error(base, RATE) == pytest.approx(0.0, abs=1e-12)
    bound = sz.eq_2_77_bound(base, RATE)
    assert bound == pytest.approx(25 / 2800 + 25 / 2520, rel=1e-3)
    for sign in (1, -1):
        for frac, missed in ((0.98, False), (1.02, True)):
            l1 = (2520 * (1 + sign * frac * bound) - 200) / 5000     # RS1 off by frac x bound in the sign's sense
            d = rs_design(l1, 1, 0.52, 10)
            assert (sz.eq_2_77_misses(d, RATE) != []) == missed, (sign, frac)
    assert sz.eq_2_77_misses(load_design(), RATE) == []      # no RS1, RS2: nothing to check


@pytest.mark.parametrize("value, match", [("[-10.0]", "0 \\(no RS1, RS2\\) or more"), ('["x"]', "must be a number"),
                                          ("[]", "non-empty list")], ids=["negative", "garbled", "empty"])
def test_rs_drops_garbled_fail(value, match):
    import tomllib
    spec = tomllib.loads(SPEC_INPUT.read_text())
    spec["sizing"]["rs2_drop_mv"] = tomllib.loads(f"x = {value}")["x"]
    with pytest.raises(sz.SizingError, match=match):
        sz.read_inputs(spec, NAMES)


def test_engine_draws_rs_by_eq_2_77_at_a_drop():
    # Case: tests/cases/follower_rs_study.design.json, the engine's point at a 50 mV drop (I1 + I2 = 40 uA,
    # I3 = 360 uA). Hand figures: RS2 about 50 mV/360 uA = 139 ohm and RS1 about 50 mV/40 uA = 1250 ohm at
    # tt_27_3v3, whole segments in parallel, Eq. 2.77 within its rounding bound; the drawn drops within 5 %.
    d = load_design(ROOT / "tests" / "cases" / "follower_rs_study.design.json")
    rate = kit_values.rates(corner("tt_27_3v3"))
    r1, r2 = sz.rs_ohm(d, rate)
    assert r2 * 360e-6 == pytest.approx(0.050, rel=0.05) and r1 * 40e-6 == pytest.approx(0.050, rel=0.05)
    assert d.rs2_segments > 1 and sz.eq_2_77_misses(d, rate) == []


@pytest.mark.parametrize("order", [1, -1], ids=["wider first", "wider last"])
def test_trade_names_the_widest_margin_and_bandwidth_within_the_current(order):
    # Case: four stand-ins against 55 MHz, 52 deg and 475 uA: A 60 MHz at 45 deg, B 58 MHz at 48 deg (both meet the
    # bandwidth), C 50 MHz at 56 deg and D 53 MHz at 53 deg (both meet the margin), E 70 MHz at 70 deg but 480 uA,
    # just over the current. Hand figures: the widest margin with the bandwidth met is B's 48 deg, the widest
    # bandwidth with the margin met D's 53 MHz, in both orders of the list; E is left out (4 candidates within).
    cands = [stand_in(200, 60.0, 45.0, 300.0), stand_in(220, 58.0, 48.0, 310.0), stand_in(240, 50.0, 56.0, 320.0),
             stand_in(260, 53.0, 53.0, 330.0), stand_in(280, 70.0, 70.0, 480.0)]
    text = sz.trade_text(cands[::order], REFUSAL_TARGETS)
    assert "(4 candidates)" in text
    assert "where the bandwidth is met is 48 deg at ff_m40_5v5 (I1 = I2 = 20 uA, I3 = 220 uA" in text
    assert "where the margin is met is 53 MHz at ss_125_3v0 (I1 = I2 = 20 uA, I3 = 260 uA" in text


def test_trade_says_none_where_no_candidate_meets_a_target():
    # Case: one stand-in meeting neither the bandwidth (54.9 MHz, just under 55) nor the margin (51.9 deg, just
    # under 52). Hand figure: "none" for both.
    text = sz.trade_text([stand_in(200, 54.9, 51.9, 300.0)], REFUSAL_TARGETS)
    assert text.endswith("where the bandwidth is met is none, and the widest bandwidth where the margin is met is none")


# ---------------------------------------------------------------------------------------------------------------
# The input's load (design review DR-47): the engine sizes and proves for [load] cl_f


def test_engine_load_sets_every_corners_cl_and_the_proof_decks_carry_it():
    # Case: the committed input with cl_f = 2 pF, at the 13 corners. Hand figures: every corner's cl 2e-12, its
    # other parameters as locked; the proof's ac and loop decks at ss_125_3v0 say ".param cl=2e-12"; the engine's
    # log line names 2 pF against the corners' 1 pF, and with cl_f = 1 pF says the two agree.
    spec = load_spec()
    spec["_cl_f"] = 2e-12
    locked = list(load_corners().values())
    corners = sz.engine_load(spec, locked)
    assert [dict(c.params)["cl"] for c in corners] == [2e-12] * 13
    assert all({k: v for k, v in c.params if k != "cl"} == {k: v for k, v in l.params if k != "cl"}
               for c, l in zip(corners, locked))
    ss = next(c for c in corners if c.name == "ss_125_3v0")
    decks = sz.proof_decks(load_design(DESIGN_POINT), {"ac": "* ac\n", "loop": "* loop\n"}, ss, Path("cand.spice"))
    assert all(".param cl=2e-12" in text for text in decks.values())
    note = sz.load_note(2e-12, locked, 2e-12)
    assert "sizes for 2 pF" in note and "corners' cl 1 pF" in note
    assert sz.load_note(1e-12, locked, 1e-12) == "load: 1 pF, the input's [load] cl_f and the specification corners' cl"
    with pytest.raises(sz.SizingError, match=r"no load"):
        sz.engine_load({}, locked)


def test_a_doubled_load_lowers_the_predicted_bandwidth_and_the_narrowed_input_is_refused(tmp_path, capsys,
                                                                                       fresh_engine):
    # Case: the narrowed input (the committed choice) with cl_f = 2e-12. Figure: the engine's worst predicted
    # bandwidth falls with the heavier load (the model read 59.88 MHz at 1 pF and 54.38 MHz at 2 pF when this test
    # was written: CC sets the dominant pole, so the fall is far less than half), under the 59 MHz target, so the
    # narrowed input is refused: exit 2, the message naming bandwidth and the load.
    spec = load_spec()
    window = spec["_window"]
    design = load_design(DESIGN_POINT)
    wiring_f = sz.wiring_at(design, sz.read_inputs(spec, NAMES)[1])
    at = {}
    for cl_f in (1e-12, 2e-12):
        spec["_cl_f"] = cl_f
        corners = sz.engine_load(spec, list(load_corners().values()))
        at[cl_f] = sz.predicted_worst(design, corners, window, cl_f, wiring_f=wiring_f)["bw_mhz"]
    assert at[1e-12] >= 59.0 > at[2e-12] and at[1e-12] - at[2e-12] > 2.0
    err = size_fails(tmp_path, capsys, "--no-proof", spec=spec_file(tmp_path, cl_f="2e-12"))
    assert "bandwidth" in err and "load: the engine sizes for 2 pF" in err
