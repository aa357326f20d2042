"""The CG-CS active inductor: its equations (Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS
Technology, Section 2.4.3, Eqs. 2.20 to 2.22, and Eq. 2.8), the impedance reduction, the sizing and the prediction
check's count rule. Lab notes: the case, the hand figure, the simulated figure, the tolerance."""

from __future__ import annotations

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from wicket_sizer import measure, ngspice
from wicket_sizer.equations import gyrator as eq
from wicket_sizer.sizing import gyrator as sz
from wicket_sizer.table import gyrator as chk

TT = "tt_27_3v3"


# ---------------------------------------------------------------------------------------------------------------
# Equations


def test_general_form_is_eq_2_20_without_the_losses():
    # Case: gm1 = 300 uS, gm2 = 100 uS, g_px = 2 uS, C_p = 200 fF, C_x = 600 fF, every other conductance and Cgd1
    # zero. Hand figure: Eq. 2.20, Y = gm2 + s C_p + gm1 gm2 / (s C_x + g_1), at 1, 10 and 100 MHz, to 1e-12.
    ss = eq.SmallSignal(gm1_s=300e-6, gm2_s=100e-6, g_px_s=2e-6, cp_f=200e-15, cx_f=600e-15)
    f = np.array([1e6, 1e7, 1e8])
    s = 2j * np.pi * f
    hand = 100e-6 + s * 200e-15 + 300e-6 * 100e-6 / (s * 600e-15 + 2e-6)
    assert np.allclose(eq.admittance(ss, f), hand, rtol=1e-12, atol=0)


@pytest.mark.parametrize("gm1, gm2, q_hand", [(300e-6, 100e-6, 1.0), (100e-6, 300e-6, 1.0 / 3.0)],
                         ids=["gm1 three times gm2", "gm2 three times gm1"])
def test_q_r_holds_gm1_over_gm2_and_c_p_over_c_x(gm1, gm2, q_hand):
    # Case: C_p = 200 fF, C_x = 600 fF, no losses but gm1 and gm2, in both orders of unequal gm. Hand figure:
    # Q_R = sqrt((gm1/gm2)(C_p/C_x)): sqrt(3 x 1/3) = 1 and sqrt(1/3 x 1/3) = 1/3; the printed Eq. 2.22,
    # sqrt(gm1/gm2), reads 1.732 and 0.577 there. Tolerance 1e-12.
    ss = eq.SmallSignal(gm1_s=gm1, gm2_s=gm2, cp_f=200e-15, cx_f=600e-15)
    assert eq.q_r_of(ss) == pytest.approx(q_hand, rel=1e-12)
    assert eq.q_of(eq.elements(ss)) == pytest.approx(q_hand, rel=1e-12)
    assert eq.printed(gm1, gm2, 200e-15, 0.0)["q_r"] == pytest.approx(math.sqrt(gm1 / gm2), rel=1e-12)


def test_same_ft_gives_q_r_of_one_at_any_gm_ratio():
    # Case (design review R2-5): M1 three times as wide as M2 at the same L and gm/ID, gate capacitance only, so
    # gm1 = 3 gm2 and C_x = C_gs1 = 3 C_gs2 = 3 C_p. Hand figure: Q_R^2 = (gm1/gm2)(C_p/C_x) = f_T1/f_T2 = 1.
    ss = eq.SmallSignal(gm1_s=300e-6, gm2_s=100e-6, cp_f=50e-15, cx_f=150e-15)
    assert eq.q_r_of(ss) == pytest.approx(1.0, rel=1e-12)


def test_elements_and_f_r_by_hand():
    # Case: gm1 = 300 uS, gm2 = 100 uS, gmb2 = 20 uS, gds1 = 3 uS, gds2 = 1 uS, g_pp = 1 uS, g_px = 2 uS,
    # C_p = 200 fF, C_x = 600 fF. Hand figures: gm1' = 299 uS, gm2' = 121 uS; R_p = 1/(121 + 3 + 1) uS = 8 kohm;
    # L_eq = 600 fF / (299 uS x 121 uS) = 16.585 uH; r_s = 3 uS / (299 uS x 121 uS) = 82.92 ohm;
    # f_R = sqrt((1 + r_s/R_p)/(L_eq C_p)) / (2 pi) = 87.84 MHz. Tolerance 1e-4.
    ss = eq.SmallSignal(gm1_s=300e-6, gm2_s=100e-6, gmb2_s=20e-6, gds1_s=3e-6, gds2_s=1e-6, g_pp_s=1e-6,
                        g_px_s=2e-6, cp_f=200e-15, cx_f=600e-15)
    e = eq.elements(ss)
    assert e.rp_ohm == pytest.approx(8000.0, rel=1e-4)
    assert e.l_h == pytest.approx(600e-15 / (299e-6 * 121e-6), rel=1e-4)
    assert e.l_h == pytest.approx(16.585e-6, rel=1e-4)
    assert e.rs_ohm == pytest.approx(82.92, rel=1e-4)
    assert eq.f_r(e) == pytest.approx(math.sqrt((1 + 82.92 / 8000) / (16.585e-6 * 200e-15)) / (2 * math.pi), rel=1e-4)
    assert eq.f_r(e) == pytest.approx(87.84e6, rel=1e-3)


@pytest.mark.parametrize("field, value", [("gm1_s", 0.0), ("gds2_s", -1e-6), ("cp_f", math.nan), ("cx_f", "1p")],
                         ids=["gm1 zero", "negative gds2", "C_p not a number", "C_x a string"])
def test_small_signal_refuses_a_garbled_element(field, value):
    good = dict(gm1_s=300e-6, gm2_s=100e-6, cp_f=200e-15, cx_f=600e-15)
    with pytest.raises(ValueError, match=field):
        eq.SmallSignal(**{**good, field: value})


# ---------------------------------------------------------------------------------------------------------------
# The impedance reduction


RLC = {"rp_ohm": 5e3, "cp_f": 1e-12, "l_h": 10e-6, "rs_ohm": 50.0}


def test_inductor_fit_against_a_passive_network_in_ngspice(tmp_path):
    # Case: R_p = 5 kohm, C_p = 1 pF and L = 10 uH in series with r_s = 50 ohm, in parallel, simulated in ngspice
    # (ac, 40 points a decade over 100 kHz to 10 GHz). Hand figures: the same elements; f_R = sqrt((1 + r_s/R_p) /
    # (L C_p)) / (2 pi) = 50.58 MHz; Q_R = omega_R / (r_s/L + 1/(R_p C_p)) = 1.550. Tolerance 1 %: a factor of 2
    # or L taken for C (1e7 apart) fails it.
    deck = "\n".join(["* passive R-L-C network for the inductor fit", "RP p 0 5k", "CP p 0 1p", "LS p m 10u",
                      "RS m 0 50", "IIN 0 p dc 0 ac 1", ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=7", "ac dec 40 1e5 1e10", "wrdata zin.txt v(p)", ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, outputs=("zin.txt",))
    f, z = measure.read_impedance(tmp_path / "zin.txt")
    got = measure.inductor_fit(f, z)
    for key, hand in RLC.items():
        assert got[key] == pytest.approx(hand, rel=0.01), key
    assert got["f_r_hz"] == pytest.approx(50.58e6, rel=0.01)
    assert got["q_r"] == pytest.approx(1.550, rel=0.01)


def _rlc_z(f):
    s = 2j * np.pi * f
    return 1 / (1 / RLC["rp_ohm"] + s * RLC["cp_f"] + 1 / (RLC["rs_ohm"] + s * RLC["l_h"]))


def test_inductor_fit_refuses_a_sweep_short_of_the_band():
    # Case: the network's Z from 1 MHz to 60 MHz only (f_R 50.6 MHz; the band reaches 2 f_R). Figure: refused.
    f = np.logspace(6, math.log10(60e6), 60)
    with pytest.raises(measure.MeasureError, match="does not hold the fit's band"):
        measure.inductor_fit(f, _rlc_z(f))


def test_inductor_fit_refuses_too_few_points():
    f = np.logspace(5, 10, 11)
    with pytest.raises(measure.MeasureError, match="12 or more points"):
        measure.inductor_fit(f, _rlc_z(f))


def test_read_impedance_refuses_a_missing_or_garbled_sweep(tmp_path):
    # Case: no file; a line with text in a number's place; a line of two columns; a name line alone.
    with pytest.raises(measure.MeasureError, match="no impedance sweep"):
        measure.read_impedance(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency v(p) v(p)\n 1e6 1.0 2.0\n 2e6 nan? 3\n 3e6 1 1\n")
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        measure.read_impedance(bad)
    bad.write_text(" frequency v(p) v(p)\n 1e6 1.0\n 2e6 1 3\n 3e6 1 1\n")
    with pytest.raises(measure.MeasureError, match="2 columns"):
        measure.read_impedance(bad)
    bad.write_text(" frequency v(p) v(p)\n")
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.read_impedance(bad)


# ---------------------------------------------------------------------------------------------------------------
# The sizing


def case(**kw) -> sz.Case:
    base = dict(name="t", corner=TT, f_r_hz=50e6, q_r=1.5, i2_ua=10.0, l_eq_h=None, i1_per_i2=1.5, l1_um=1.0,
                gm_id1=12.0, l2_um=1.0, gm_id2=12.0)
    return sz.Case(**{**base, **kw})


def test_sized_point_meets_its_targets_within_the_capacitors_grid():
    # Case: f_R 50 MHz, Q_R 1.5 at I2 = 10 uA, I1 = 15 uA, M1 and M2 at L 1 um, gm/ID 12, tt_27_3v3. Figure: the
    # drawn point's predicted f_R and Q_R within 1 % of the targets (the MIM sides on a 0.01 um grid), gm1 within
    # 5 % of gm/ID x I1 = 180 uS (the mirrors' VSD moves the currents), every device saturated.
    s = sz.size(case())
    assert s.predicted["f_r_hz"] == pytest.approx(50e6, rel=0.01)
    assert s.predicted["q_r"] == pytest.approx(1.5, rel=0.01)
    assert s.predicted["gm1_s"] == pytest.approx(180e-6, rel=0.05)
    for name in ("M1", "M2"):
        d = s.op.devices[name]
        assert d["vds"] > d["vdsat"], name


def test_sizing_refuses_a_q_r_beyond_the_ft_ratio():
    # Case: M1 at gm/ID 5 and M2 at 15 (gm1/gm2 = 0.33) and Q_R 1.0 at 700 MHz: node X's devices alone exceed the
    # C_x it needs. Figure: refused, the message naming C_x, node X's own capacitance, the Q_R range it allows
    # (0.139 to 0.87 at the tables of this writing) and R2-5.
    with pytest.raises(sz.GyratorError, match=r"C_x = .* Q_R above what node X's own capacitance allows: .* Q_R "
                                              r"reaches [0-9.]+ to [0-9.]+ .*R2-5"):
        sz.size(case(f_r_hz=700e6, q_r=1.0, i2_ua=60.0, i1_per_i2=1.0, l1_um=0.5, gm_id1=5.0, l2_um=0.5, gm_id2=15.0))


def test_sizing_refuses_a_q_r_under_the_ft_ratio_and_one_past_the_losses():
    # Case: M1 at gm/ID 15 and M2 at 5 (gm1/gm2 = 3), L 0.5 um, I2 = 60 uA. Q_R 0.3 at 900 MHz: the port's devices
    # alone exceed the C_p it needs (Q_R below what the port's own capacitance allows). Q_R 3 at 600 MHz: no C_x and
    # C_p give it with these losses (r_s/L_eq = g_x/C_x grows as C_x falls). Figure: each refused by its own reason.
    hi = dict(i2_ua=60.0, i1_per_i2=1.0, l1_um=0.5, gm_id1=15.0, l2_um=0.5, gm_id2=5.0)
    with pytest.raises(sz.GyratorError, match=r"C_p = .* Q_R below what the port's own capacitance allows"):
        sz.size(case(f_r_hz=900e6, q_r=0.3, **hi))
    with pytest.raises(sz.GyratorError, match=r"Q_R 3 is out of reach at f_R 600 MHz with these devices' losses: "
                                              r"the largest Q_R is [0-9.]+"):
        sz.size(case(f_r_hz=600e6, q_r=3.0, **hi))


# The two targets found at review whose refusals did not say what to change, as cases at tt_27_3v3.
PAST_LOSSES = dict(name="review_50m_q10", f_r_hz=50e6, q_r=10.0, i2_ua=20.0, i1_per_i2=1.0, l1_um=0.5, gm_id1=10.0,
                   l2_um=0.5, gm_id2=10.0)
NARROW_M1 = dict(name="review_5m_narrow_m1", f_r_hz=5e6, q_r=1.5, i2_ua=2.0, i1_per_i2=1.0, l1_um=1.0, gm_id1=5.0,
                 l2_um=1.0, gm_id2=14.0)


def _refusal(**kw) -> str:
    with pytest.raises(sz.GyratorError) as got:
        sz.size(case(**kw))
    return str(got.value)


def _largest_q_r(text: str) -> float:
    found = re.search(r"the largest Q_R is (\d+(?:\.\d+)?)", text)
    assert found, text
    return float(found.group(1))


def test_refusal_past_the_losses_names_the_largest_q_r_and_its_levers():
    # Case (review): f_R 50 MHz, Q_R 10, I2 = I1 = 20 uA, M1 and M2 at L 0.5 um and gm/ID 10, tt_27_3v3. Hand
    # figure: the largest Q_R of Eq. 2.8 over the split of C_x and C_p at this f_R is 1/2 sqrt(1 + gm1' gm2' /
    # (g_p g_x)) from the drawn devices' conductances, about 2.0. Message: the case at its corner, "largest Q_R"
    # with that figure (to its 3 printed digits, 0.5 %), the inputs that lift it (a longer M2, more I1 against I2),
    # and none of the solver's own text.
    text = _refusal(**PAST_LOSSES)
    assert "review_50m_q10 at tt_27_3v3" in text
    assert "Q_R 10 is out of reach at f_R 50 MHz" in text
    c = sz.load_corners()[TT]
    tables = sz.load_tables(c)
    k = case(**PAST_LOSSES)
    fets, _, vb2 = sz.draw_devices(k, k.i2_ua, c, tables)
    ss = sz.small_signal(sz.solve_op(fets, k.iref_ua, vb2, c, tables), 1e-15, 1e-15)
    hand = 0.5 * math.sqrt(1 + ss.gm1_eff_s * ss.gm2_eff_s / ((ss.gm2_eff_s + ss.g_out_s) * ss.g_x_s))
    assert _largest_q_r(text) == pytest.approx(hand, rel=0.005)
    assert "a longer M2 (l2_um" in text and "more I1 against I2 (i1_per_i2" in text
    assert "or ask for a Q_R of" in text
    for solver in ("iteration", "not making good progress", "fsolve"):
        assert solver not in text


def test_reported_largest_q_r_is_the_edge_of_what_sizes():
    # Case: the devices of review_50m_q10 at the figure its refusal reports. Figure: 0.97 times it sizes, the drawn
    # point's predicted Q_R within 1 % of the target; 1.03 times it is refused with the same largest Q_R.
    largest = _largest_q_r(_refusal(**PAST_LOSSES))
    inside = sz.size(case(**{**PAST_LOSSES, "q_r": 0.97 * largest}))
    assert inside.predicted["q_r"] == pytest.approx(0.97 * largest, rel=0.01)
    assert inside.predicted["f_r_hz"] == pytest.approx(50e6, rel=0.01)
    assert _largest_q_r(_refusal(**{**PAST_LOSSES, "q_r": 1.03 * largest})) == largest


def test_refusal_of_a_narrow_m1_names_the_width_and_the_three_ways_out():
    # Case (review): f_R 5 MHz, Q_R 1.5, I2 = I1 = 2 uA, M1 at L 1 um and gm/ID 5, M2 at L 1 um and gm/ID 14,
    # tt_27_3v3. Hand figure: M1's W = 2 uA / (7.58 uA/um at gm/ID 5, L 1 um) = 0.264 um, under the kit's 0.42 um;
    # the least current at that density 0.42 um x 7.58 uA/um = 3.19 uA (rounded up). Message: the case at its
    # corner, M1, the width, the 0.42 um, and the ways out: a longer L of M1, a higher gm/ID of M1 (the density falls
    # as gm/ID rises), more current with that least current. Figure: M1 is drawn at 3.19 uA, refused at 3.17 uA.
    text = _refusal(**NARROW_M1)
    assert "review_5m_narrow_m1 at tt_27_3v3" in text
    assert "M1's W would be 0.264 um" in text and "0.42 um" in text
    assert "a longer L of M1 (l1_um" in text
    assert "a higher gm/ID of M1 (gm_id1" in text
    assert "more current" in text and "an I2 of 3.19 uA or more" in text
    c = sz.load_corners()[TT]
    tables = sz.load_tables(c)
    fets, _, _ = sz.draw_devices(case(**{**NARROW_M1, "i2_ua": 3.19}), 3.19, c, tables)
    assert fets["M1"].w_um >= 0.42
    with pytest.raises(sz.GyratorError, match="M1's W would be 0.418 um"):
        sz.draw_devices(case(**{**NARROW_M1, "i2_ua": 3.17}), 3.17, c, tables)


def test_sizing_refuses_a_gm_id_the_device_does_not_reach():
    # Case: M1 at gm/ID 15 at ss_125_3v0, where the nfet at L 1 um reaches about 14.2 1/V. Figure: refused by name.
    with pytest.raises(sz.GyratorError, match="M1: gm/ID = 15"):
        sz.size(case(corner="ss_125_3v0", gm_id1=15.0, gm_id2=5.0, i1_per_i2=1.0))


def test_sizing_to_an_l_eq_finds_the_bias_current():
    # Case: eq_leq of the case file, L_eq 50 uH at 10 MHz, Q_R 1.2. Figure: the predicted L_eq within 0.1 % of 50 uH.
    got = sz.size(next(c for c in sz.load_cases() if c.name == "eq_leq"))
    assert got.predicted["l_eq_h"] == pytest.approx(50e-6, rel=1e-3)


@pytest.mark.parametrize("text, match", [
    ("", "no \\[\\[case\\]\\]"),
    ('[[case]]\nname = "a"\ncorners = ["nokit_27_3v3"]\nf_r_mhz = 1.0\nq_r = 1.0\ni2_ua = 1.0\nl1_um = 1.0\n'
     'gm_id1 = 10.0\nl2_um = 1.0\ngm_id2 = 10.0\n', "no corner nokit_27_3v3"),
    ('[[case]]\nname = "a"\ncorners = ["tt_27_3v3"]\nf_r_mhz = 1.0\nq_r = 1.0\nl1_um = 1.0\n'
     'gm_id1 = 10.0\nl2_um = 1.0\ngm_id2 = 10.0\n', "either i2_ua or l_eq_uh"),
    ('[[case]]\nname = "a"\ncorners = ["tt_27_3v3"]\nf_r_mhz = 1.0\nq_r = 1.0\ni2_ua = 1.0\ni1_per_i2 = 0.5\n'
     'l1_um = 1.0\ngm_id1 = 10.0\nl2_um = 1.0\ngm_id2 = 10.0\n', "I1 under I2"),
    ('[[case]]\nname = "a"\ncorners = ["tt_27_3v3"]\nf_r_mhz = "fast"\nq_r = 1.0\ni2_ua = 1.0\nl1_um = 1.0\n'
     'gm_id1 = 10.0\nl2_um = 1.0\ngm_id2 = 10.0\n', "f_r_mhz must be a number"),
    ('[[case]]\nname = "a"\ncorners = ["tt_27_3v3"]\nfr_mhz = 1.0\n', "unknown key fr_mhz"),
    ("[[case]\n", "not TOML"),
    ('[[case]]\nname = "a"\ncorners = ["tt_27_3v3"]\nf_r_mhz = 1.0\nq_r = 1.0\ni2_ua = 1.0\nl1_um = 1.0\n'
     'gm_id1 = 15.0\nl2_um = 1.0\ngm_id2 = 5.0\ngm1_per_gm2 = 3.04\n', "gm1_per_gm2 = 3.04"),
    ('[[case]]\nname = "a"\n', "cell must be 'cgcs_inductor'"),
    ('seed = 1\n[[case]]\nname = "a"\n', "unknown entry seed"),
], ids=["no case", "unknown corner", "no bias nor L_eq", "I1 under I2", "a word for a number", "misspelt key",
        "not TOML", "hand ratio 1.3 % off its inputs", "another cell", "an unknown top-level entry"])
def test_case_file_refuses_garbled_input(tmp_path, text, match):
    path = tmp_path / "cases.toml"
    # Every text but the one of another cell names the CG-CS cell first, as the committed file does.
    head = 'cell = "nmos2_inductor"\n' if "cgcs_inductor" in match else 'cell = "cgcs_inductor"\n'
    path.write_text(head + text if text != "[[case]\n" else text)
    with pytest.raises(sz.GyratorError, match=match):
        sz.load_cases(path)


def test_case_file_takes_a_hand_ratio_just_inside_one_percent(tmp_path):
    # Case: gm/ID 15 against 5 at I1 = I2 (3.0) with the hand figure written 3.02 (0.67 % off). Figure: read.
    path = tmp_path / "cases.toml"
    path.write_text('cell = "cgcs_inductor"\n[[case]]\nname = "a"\ncorners = ["tt_27_3v3"]\nf_r_mhz = 1.0\nq_r = 1.0\n'
                    'i2_ua = 1.0\nl1_um = 1.0\ngm_id1 = 15.0\nl2_um = 1.0\ngm_id2 = 5.0\ngm1_per_gm2 = 3.02\n')
    assert [c.name for c in sz.load_cases(path)] == ["a"]


def test_case_file_missing_fails(tmp_path):
    with pytest.raises(sz.GyratorError, match="no case file"):
        sz.load_cases(tmp_path / "none.toml")


def test_committed_cases_cover_the_ranges_the_specification_asks():
    # Case: tests/cases/gyrator_cgcs.toml. Figure: 16 or more cases at tt_27_3v3; f_R from 1 MHz or less to 1 GHz
    # or more; Q_R from 0.6 to 2.5; five or more at gm1/gm2 >= 2.5 and five at <= 0.4 by their gm/IDs and I1/I2;
    # some at ss_125_3v0 and at ff_m40_5v5.
    cases = sz.load_cases()
    tt = [c for c in cases if c.corner == TT]
    assert len(tt) >= 16
    assert min(c.f_r_hz for c in tt) <= 1e6 and max(c.f_r_hz for c in tt) >= 1e9
    assert min(c.q_r for c in tt) <= 0.6 and max(c.q_r for c in tt) >= 2.5
    ratio = [c.i1_per_i2 * c.gm_id1 / c.gm_id2 for c in tt]
    assert sum(r >= 2.5 for r in ratio) >= 5 and sum(r <= 0.4 for r in ratio) >= 5
    assert {c.corner for c in cases} >= {TT, "ss_125_3v0", "ff_m40_5v5"}


# ---------------------------------------------------------------------------------------------------------------
# The prediction check


def result(ratio: float, calc: dict, sim: dict, refused: bool = False) -> chk.Result:
    c = case(gm_id1=12.0 * ratio)
    if refused:
        return chk.Result(c, None, refusal="refused")
    predicted = {"gm1_s": ratio * 100e-6, "gm2_s": 100e-6, "l_eq_h": 1e-6, "f_r_hz": 1e8, "q_r": 1.0, **calc}
    simulated = {"gm1_s": ratio * 100e-6, "gm2_s": 100e-6, "l_eq_h": 1e-6, "f_r_hz": 1e8, "q_r": 1.0, **sim}
    return chk.Result(c, SimpleNamespace(predicted=predicted), simulated=simulated)


def test_within_just_past_each_bound():
    # Case: calculated 15 % and 15.01 % over the simulated, and 25 % and 25.01 %. Figure: in, out, in, out.
    assert chk.within(1.15, 1.0, 0.15) and not chk.within(1.1501, 1.0, 0.15)
    assert chk.within(0.75, 1.0, 0.25) and not chk.within(0.7499, 1.0, 0.25)
    assert not chk.within(1.0, 0.0, 0.15) and not chk.within(math.nan, 1.0, 0.15)


@pytest.mark.parametrize("missed, met", [(2, True), (3, False)], ids=["8 of 10 within", "7 of 10 within"])
def test_acceptance_count_just_past_the_share(missed, met):
    # Case: 10 cases; L_eq 20 % off on 2 of them (80 % within: met) or on 3 (70 %: not met); the rest exact.
    rs = [result(1.0, {"l_eq_h": 1.2e-6} if k < missed else {}, {}) for k in range(10)]
    acc = chk.acceptance(rs)
    assert acc["l_eq"] == (10 - missed, 10, met)
    assert acc["gm"] == (10, 10, True) and acc["f_r"] == (10, 10, True)


@pytest.mark.parametrize("order", [1, -1], ids=["unequal first", "unequal last"])
def test_q_r_is_judged_on_the_unequal_gm_cases_only(order):
    # Case: gm1/gm2 of 2.5 and 0.4 (unequal, at the bounds) with Q_R 30 % off, and 2.49 and 0.41 (equal enough) with
    # Q_R 30 % off too, in both orders of the list. Figure: Q_R judged on 2 cases, 0 within: not met; a refused
    # case at a ratio of 3 counts as judged and missed. gm: 4 of 5 within, but 5 runs are fewer than the
    # MIN_RUNS (10) a cell's acceptance needs (design review R3-3): not met.
    rs = [result(2.5, {"q_r": 1.3}, {}), result(0.4, {"q_r": 1.3}, {}), result(2.49, {"q_r": 1.3}, {}),
          result(0.41, {"q_r": 1.3}, {})][::order]
    assert chk.acceptance(rs)["q_r"] == (0, 2, False)
    rs.append(result(3.0, {}, {}, refused=True))
    assert chk.acceptance(rs)["q_r"] == (0, 3, False)
    assert chk.MIN_RUNS == 10 and chk.acceptance(rs)["gm"] == (4, 5, False)


def test_acceptance_with_no_unequal_case_is_not_met():
    rs = [result(1.0, {}, {}) for _ in range(5)]
    assert chk.acceptance(rs)["q_r"] == (0, 0, False)


def test_read_prints_refuses_a_missing_or_doubled_figure():
    names = ["@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]", "@m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]"]
    text = f"{names[0]} = 1.5e-04\n{names[1]} = 5.0e-05\n"
    assert chk.read_prints(text, names) == {names[0]: 1.5e-4, names[1]: 5e-5}
    with pytest.raises(chk.CheckError, match="printed no"):
        chk.read_prints(text.splitlines()[0], names)
    with pytest.raises(chk.CheckError, match="twice"):
        chk.read_prints(text + text, names)


def test_node_analysis_holds_where_c_x_and_c_p_are_apart(tmp_path, monkeypatch):
    # Case: lo_80m at tt_27_3v3 (C_x about a tenth of C_p) through the check's own bench in ngspice. Hand figure:
    # the node analysis, L_eq = C_x/(gm1' gm2'), within 15 % of the sweep's; the printed Eq. 2.21 with C_gs2 (the
    # port's capacitance) more than 5 times off it.
    monkeypatch.setattr(chk, "RUNS", tmp_path)
    c = next(k for k in sz.load_cases() if k.name == "lo_80m" and k.corner == TT)
    rs = [chk.Result(c, sz.size(c))]
    chk.simulate_all(rs, workers=1)
    s = rs[0]
    assert s.sized.ss.cx_f / s.sized.ss.cp_f < 0.2
    assert chk.within(s.sized.predicted["l_eq_h"], s.simulated["l_eq_h"], 0.15)
    assert s.sized.printed["l_h"] / s.simulated["l_eq_h"] > 5


def test_cli_writes_a_design_point_with_every_prediction_and_its_equation(tmp_path, capsys):
    # Case: `wicket-sizer gyrator --case eq_5m`. Figure: exit 0; the design point names each of gm1, gm2, C_p, L_eq,
    # r_s, R_p, Q_R and f_R with a value and an equation, and the netlist beside it is the cell's subcircuit.
    import json
    from wicket_sizer.cli import main
    assert main(["gyrator", "--case", "eq_5m", "--out", str(tmp_path)]) == 0
    point = json.loads((tmp_path / "eq_5m_tt_27_3v3.design.json").read_text())
    for key in ("gm1_s", "gm2_s", "cp_f", "l_eq_h", "rs_ohm", "rp_ohm", "q_r", "f_r_hz"):
        assert point["predicted"][key]["value"] > 0 and point["predicted"][key]["equation"], key
    assert point["predicted"]["q_r"]["value"] == pytest.approx(2.0, rel=0.01)
    net = (tmp_path / "eq_5m_tt_27_3v3.spice").read_text()
    assert ".subckt cgcs_inductor P VB2 IREF VDD VSS" in net and net.splitlines()[0].startswith("* Generated by")


def test_cli_refuses_an_unknown_case(tmp_path, capsys):
    from wicket_sizer.cli import main
    assert main(["gyrator", "--case", "nokit_case", "--out", str(tmp_path)]) == 2
    assert "no case nokit_case" in capsys.readouterr().err
