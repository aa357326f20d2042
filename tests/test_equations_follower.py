"""The follower's equations (wicket_sizer/equations/follower.py) against the dissertation's own figures, hand
figures, and one ngspice run of the project's CC-RZ extension of Eq. 2.99.

Table 2-3 and the component values before it are read from tests/fixtures/table_2_3.txt, cut from the text of
"Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology", Section 2.8.4, by
tests/fixtures/cut_table_2_3.sh; the figures are never typed here.
"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import as_printed as conftest_as_printed, figures, paragraph_values, run_ngspice
from wicket_sizer.equations import follower as fo

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "table_2_3.txt"

# ---------------------------------------------------------------------------------------------------------------
# Reading the fixture

TABLE_UNITS = {"uS": 1e-6, "nS": 1e-9, "MHz": 1e6, "": 1.0}
OPERATING_POINT = ("g_{m2}", "g_{m3}", "C_1", "C_3", "g_{ds2}", "g_{ds,MB2}", "g_{ds,MB3}", "g_{ds3}", "R_{S2}")
CALCULATED = ("g_1", "g_3", "g_{m3}'", "f_p", "Q_p", "H_0")
TABLE_HEAD = "Parameter\tUnit\tValue\tEquation\tParameter\tUnit\tSims\tCalc'ed\tEquation"
NUMBER = re.compile(r"[0-9]+(\.[0-9]+)?")


def operating_point(text: str) -> dict[str, float]:
    """The component values of the paragraph before Table 2-3, in SI units; a missing one raises ValueError."""
    return paragraph_values(text, "obtained from the operating points:", "Using these", OPERATING_POINT)


def printed_calculated(text: str) -> dict[str, tuple[str, str]]:
    """Table 2-3's calculated figures as printed: name -> (digits, unit); a missing one raises ValueError."""
    lines = text.splitlines()
    if TABLE_HEAD not in lines:
        raise ValueError("Table 2-3's head row is missing")
    found = {}
    for line in lines[lines.index(TABLE_HEAD) + 1:]:
        cells = line.split("\t") + [""] * 9
        left, right = cells[0].strip("$"), cells[4].strip("$")
        if left in CALCULATED[:3]:
            found[left] = (cells[2], cells[1])  # Value column
        if right in CALCULATED[3:]:
            found[right] = (cells[7], cells[5])  # Calc'ed column
    for name in CALCULATED:
        if name not in found or not NUMBER.fullmatch(found[name][0]) or found[name][1] not in TABLE_UNITS:
            raise ValueError(f"Table 2-3 has no printed calculated figure for {name}")
    return found


def as_printed(value_si: float, printed: tuple[str, str]) -> float:
    return conftest_as_printed(value_si, printed, TABLE_UNITS)


def parse_fixture(text: str) -> tuple[dict[str, float], dict[str, tuple[str, str]]]:
    return operating_point(text), printed_calculated(text)


def table_2_3_figures():
    op, _ = parse_fixture(FIXTURE.read_text())
    g1_s = fo.eq_2_98_g1_s(op["g_{ds,MB3}"], op["R_{S2}"], op["g_{m3}"], op["g_{ds3}"])
    g3_s = fo.eq_2_95_g3_s(op["g_{ds,MB2}"])
    gm3p_s = fo.eq_2_94_gm3_eff_s(op["g_{m3}"], op["R_{S2}"])
    fig_2_39 = dict(gm2_s=op["g_{m2}"], gds2_s=op["g_{ds2}"], gm3p_s=gm3p_s, g1_s=g1_s, g3_s=g3_s,
                    c1_f=op["C_1"], c3_f=op["C_3"])
    return op, fig_2_39


# ---------------------------------------------------------------------------------------------------------------
# 1. Table 2-3 reproduced


def test_table_2_3_calculated_column_reproduced():
    # Case: Table 2-3 (Section 2.8.4). From the paragraph's component values: g1 by Eq. 2.98, g3 by Eq. 2.95,
    # g'm3 by Eq. 2.94, then f_p, Q_p and H_0 by the full forms of Eq. 2.100. Hand figures: the table's printed
    # calculated figures, 0.245 uS, 80 nS, 16.88 uS, 29.8 MHz, 1.26, 0.98. Tolerance: each rounded to as many
    # decimals as printed and compared equal.
    _, printed = parse_fixture(FIXTURE.read_text())
    _, fig = table_2_3_figures()
    f_p_hz, q_p, h0 = fo.eq_2_100(**fig)
    ours = {"g_1": fig["g1_s"], "g_3": fig["g3_s"], "g_{m3}'": fig["gm3p_s"], "f_p": f_p_hz, "Q_p": q_p, "H_0": h0}
    for name in CALCULATED:
        assert as_printed(ours[name], printed[name]) == float(printed[name][0]), name


@pytest.mark.parametrize("cut, left", [(r"$g_{ds3} = 0.48 \mu\text{S}$, ", ""), ("\t1.26\t", "\t\t")],
                         ids=["g_ds3 cut from the paragraph", "Q_p cut from the table"])
def test_garbled_fixture_fails_the_parser(tmp_path, cut, left):
    # Case: a copy of the fixture with one printed value removed; the parser must raise, not pass a gap on.
    text = FIXTURE.read_text()
    assert text.count(cut) == 1
    garbled = tmp_path / "table_2_3.txt"
    garbled.write_text(text.replace(cut, left))
    parse_fixture(FIXTURE.read_text())  # the committed fixture parses
    with pytest.raises(ValueError):
        parse_fixture(garbled.read_text())


# ---------------------------------------------------------------------------------------------------------------
# 2. Eq. 2.99 and the measures of a response


def test_eq_2_99_polynomials_equal_the_printed_closed_form():
    # Case: Table 2-3's figures. Hand figure: Eq. 2.99 as printed, evaluated directly at 1 kHz to 1 GHz.
    # Tolerance rel 1e-12 (the same arithmetic in another order).
    _, fig = table_2_3_figures()
    num, den = fo.eq_2_99_polys(**fig)
    g = fig
    for f_hz in (1e3, 1e6, 10e6, 29.8e6, 100e6, 1e9):
        s = 2j * math.pi * f_hz
        closed = (g["gm2_s"] * g["gm3p_s"] / (g["c1_f"] * g["c3_f"])) / (
            s * s + s * (g["g1_s"] / g["c1_f"] + (g["g3_s"] + g["gds2_s"]) / g["c3_f"])
            + ((g["gm2_s"] + g["gds2_s"]) * g["gm3p_s"] + g["g1_s"] * (g["g3_s"] + g["gds2_s"]))
            / (g["c1_f"] * g["c3_f"]))
        assert fo.response(num, den, f_hz) == pytest.approx(closed, rel=1e-12)


def test_measures_of_eq_2_99_give_eq_2_100():
    # Case: Table 2-3's figures (f_p near 29.8 MHz, Q_p near 1.26). Hand figure: for a second-order lowpass the
    # phase is -90 degrees at w_p exactly, and |T(j w_p)|/|T(0)| = Q_p; the roots' pair has |p| = w_p and
    # Q = |p|/(2|Re p|). Tolerance rel 1e-6 (brentq's and np.roots' accuracy is far finer).
    _, fig = table_2_3_figures()
    f_p_hz, q_p, h0 = fo.eq_2_100(**fig)
    num, den = fo.eq_2_99_polys(**fig)
    assert fo.pole_pair_at_minus_90(num, den) == pytest.approx((f_p_hz, q_p), rel=1e-6)
    assert fo.dominant_pair(den) == pytest.approx((f_p_hz, q_p), rel=1e-6)
    assert fo.dc_gain(num, den) == pytest.approx(h0, rel=1e-12)


def test_general_form_with_a_loss_at_v3_against_the_hand_forms():
    # Case: Eq. 2.99 in its general form, a conductance gq_s from v3 to ground (the lowpass's MQ at k = 1.1 of g_m3,
    # Section 3.1.2 of the dissertation), at the test-4 figures with C3 = 10 pF (Q_p near 0.7). Hand figures: H_0 =
    # gm2 g'm3 / ((gm2 + gds2) g'm3 + g1 (g3 + gds2 + gq)) (KCL at v3 and OUT of Fig. 2-39 with the loss); Q_p
    # by Eq. 2.100 with g3 + gq in place of g3; and, with the loss far above g1 C3/C1, the first-order form
    # Q_p = sqrt(gm2 C3/(g'm3 C1))/k within 10 %. A swapped sign of the loss (or none) is far from it: without the
    # loss Q_p is above 10.
    fig = dict(TEST4, c3_f=10e-12)
    gq = 1.1 * fig["gm3p_s"]
    f_p_hz, q_p, h0 = fo.eq_2_100(**fig, gq_s=gq)
    g = fig
    assert h0 == pytest.approx(g["gm2_s"] * g["gm3p_s"] / ((g["gm2_s"] + g["gds2_s"]) * g["gm3p_s"]
                                                           + g["g1_s"] * (g["g3_s"] + g["gds2_s"] + gq)), rel=1e-12)
    w_p = math.sqrt(((g["gm2_s"] + g["gds2_s"]) * g["gm3p_s"] + g["g1_s"] * (g["g3_s"] + gq + g["gds2_s"]))
                    / (g["c1_f"] * g["c3_f"]))
    assert f_p_hz == pytest.approx(w_p / (2 * math.pi), rel=1e-12)
    assert q_p == pytest.approx(w_p / (g["g1_s"] / g["c1_f"] + (g["g3_s"] + gq + g["gds2_s"]) / g["c3_f"]), rel=1e-12)
    assert q_p == pytest.approx(math.sqrt(g["gm2_s"] * g["c3_f"] / (g["gm3p_s"] * g["c1_f"])) / 1.1, rel=0.10)
    num, den = fo.eq_2_99_polys(**fig, gq_s=gq)
    assert fo.dominant_pair(den) == pytest.approx((f_p_hz, q_p), rel=1e-6)
    assert fo.eq_2_100(**fig)[1] > 10.0
    assert fo.eq_2_99_polys(**fig, gq_s=0.0)[1].tolist() == fo.eq_2_99_polys(**fig)[1].tolist()


def test_bw_3db_of_a_known_second_order_lowpass():
    # Case: w0^2/(s^2 + s w0/Q + w0^2), f0 = 10 MHz, Q = 1/sqrt(2) (Butterworth). Hand figure: f_3dB = f0
    # exactly. Tolerance rel 1e-9.
    w0 = 2 * math.pi * 10e6
    assert fo.bw_3db_hz([w0 * w0], [1.0, w0 * math.sqrt(2), w0 * w0]) == pytest.approx(10e6, rel=1e-9)


# ---------------------------------------------------------------------------------------------------------------
# 3. The project's CC-RZ extension of Eq. 2.99

TEST4 = dict(gm2_s=300e-6, gds2_s=2e-6, gm3p_s=4e-3, g1_s=20e-6, g3_s=0.5e-6, c1_f=1.3e-12, c3_f=120e-15)
TEST4_MILLER = dict(cc_f=600e-15, rz_ohm=1.5e3, cbridge_f=10e-15)


@pytest.mark.parametrize("rz_ohm", [0.0, 1.5e3])
def test_extension_without_cc_is_eq_2_99(rz_ohm):
    # Case: cc_f = 0 and cbridge_f = 0, at Table 2-3's figures and at the test-4 figures. Hand figure: Eq. 2.99's
    # polynomials, coefficient by coefficient after dividing by the leading one. Tolerance rel 1e-12.
    for fig in (table_2_3_figures()[1], TEST4):
        num, den = fo.eq_2_99_polys(**fig)
        num_x, den_x = fo.cc_rz_polys(**fig, cc_f=0.0, rz_ohm=rz_ohm, cbridge_f=0.0)
        assert len(den_x) == len(den) and len(num_x) == len(num)
        assert num_x / den_x[0] == pytest.approx(num / den[0], rel=1e-12)
        assert den_x / den_x[0] == pytest.approx(den / den[0], rel=1e-12)


def test_extension_equals_its_node_equations_solved_numerically():
    # Case: the test-4 figures with the Miller branch. Hand figure: the two node equations of Fig. 2-39 with the
    # branch Yb between OUT and v3 (currents leaving each node), solved by numpy at each frequency:
    #   v3:  (g3 + s C3 + gds2 + Yb) V3 - (gm2 + gds2 + Yb) Vout = -gm2 Vin
    #   OUT: (g'm3 - Yb) V3 + (g1 + s C1 + Yb) Vout = 0
    # Tolerance rel 1e-9 (a 2 x 2 solve against a polynomial ratio).
    g, m = TEST4, TEST4_MILLER
    num, den = fo.cc_rz_polys(**g, **m)
    assert len(den) == 4
    for f_hz in (1e3, 1e6, 50e6, 300e6, 3e9):
        s = 2j * math.pi * f_hz
        yb = s * m["cc_f"] / (1 + s * m["cc_f"] * m["rz_ohm"]) + s * m["cbridge_f"]
        a = np.array([[g["g3_s"] + s * g["c3_f"] + g["gds2_s"] + yb, -(g["gm2_s"] + g["gds2_s"] + yb)],
                      [g["gm3p_s"] - yb, g["g1_s"] + s * g["c1_f"] + yb]])
        v3, vout = np.linalg.solve(a, np.array([-g["gm2_s"], 0.0]))
        assert fo.response(num, den, f_hz) == pytest.approx(vout, rel=1e-9)


def test_extension_with_the_local_loop_equals_its_node_equations():
    # Case: the test-4 figures with the Miller branch and the local loop of Eq. 2.91 in place of V2 = Vout (the
    # project's extension): gm1 = 300 uS, gm4 = 80 uS, Cgs1 = 70 fF, C4 = 30 fF (f_p1 = 535 MHz). Hand figure:
    # the node equations with V2 = T(s) Vout, solved by numpy at each frequency:
    #   v3:  (g3 + s C3 + gds2 + Yb) V3 - ((gm2 + gds2) T + Yb) Vout = -gm2 Vin
    #   OUT: (g'm3 - Yb) V3 + (g1 + s C1 + Yb) Vout = 0
    # Tolerance rel 1e-9. With T = 1 (Nt = Dt = 1) the polynomials are cc_rz_polys' (rel 1e-12 after normalising).
    g, m = TEST4, TEST4_MILLER
    nt, dt = fo.eq_2_91_polys(300e-6, 80e-6, 70e-15, 30e-15)
    num, den = fo.cc_rz_local_polys(*g.values(), m["cc_f"], m["rz_ohm"], m["cbridge_f"], nt, dt)
    for f_hz in (1e3, 1e6, 50e6, 300e6, 3e9):
        s = 2j * math.pi * f_hz
        t = fo.eq_2_91_t(s, 300e-6, 80e-6, 70e-15, 30e-15)
        yb = s * m["cc_f"] / (1 + s * m["cc_f"] * m["rz_ohm"]) + s * m["cbridge_f"]
        a = np.array([[g["g3_s"] + s * g["c3_f"] + g["gds2_s"] + yb, -((g["gm2_s"] + g["gds2_s"]) * t + yb)],
                      [g["gm3p_s"] - yb, g["g1_s"] + s * g["c1_f"] + yb]])
        v3, vout = np.linalg.solve(a, np.array([-g["gm2_s"], 0.0]))
        assert fo.response(num, den, f_hz) == pytest.approx(vout, rel=1e-9)
    n1, d1 = fo.cc_rz_local_polys(*g.values(), m["cc_f"], m["rz_ohm"], m["cbridge_f"], [1.0], [1.0])
    n0, d0 = fo.cc_rz_polys(**g, **m)
    assert np.allclose(n1 / d1[0], n0 / d0[0], rtol=1e-12, atol=0)
    assert np.allclose(d1 / d1[0], d0 / d0[0], rtol=1e-12, atol=0)
    # The local loop's lag raises the pole Q: the -3 dB bandwidth with T(s) is higher than with V2 = Vout.
    assert fo.bw_3db_hz(num, den) > fo.bw_3db_hz(n0, d0)


@pytest.mark.parametrize("gm3p_s", [4e-3, 40e-3], ids=["g'm3 = 4 mS", "g'm3 = 40 mS"])
def test_large_cc_bandwidth_approaches_gm2_over_cc(gm3p_s):
    # Case: the test-4 figures, RZ = 0, no bridge, CC = 100 pF (77 x C1). Hand figure: one dominant pole,
    #   w1 = g'm3 (gm2 + gds2) / (CC (g'm3 - gm2 + g1 + g3)) = gm2/CC x (1 + gds2/gm2)/(1 - (gm2 - g1 - g3)/g'm3),
    # 516.8 kHz at 4 mS and 482.1 kHz at 40 mS, which approaches gm2/(2 pi CC) = 477.5 kHz as g'm3/gm2 grows.
    # Tolerance for w1, 1 %: left out are the right-half-plane zero at g'm3/CC, which lifts the -3 dB point by
    # (w1 CC/g'm3)^2 = 0.66 % at 4 mS (0.007 % at 40 mS), the second pole near g'm3/(C1 + C3), 900 x above w1
    # (1e-6), and the constant g1 (g3 + gds2), 4e-5 of g'm3 (gm2 + gds2).
    # Tolerance for gm2/(2 pi CC) at 40 mS, 2 %: gm2/g'm3 = 0.75 % plus gds2/gm2 = 0.67 % plus the 0.007 %.
    g = dict(TEST4, gm3p_s=gm3p_s)
    cc_f = 100e-12
    num, den = fo.cc_rz_polys(**g, cc_f=cc_f, rz_ohm=0.0)
    got_hz = fo.bw_3db_hz(num, den)
    w1 = gm3p_s * (g["gm2_s"] + g["gds2_s"]) / (cc_f * (gm3p_s - g["gm2_s"] + g["g1_s"] + g["g3_s"]))
    assert got_hz == pytest.approx(w1 / (2 * math.pi), rel=0.01)
    if gm3p_s == 40e-3:
        assert got_hz == pytest.approx(g["gm2_s"] / (2 * math.pi * cc_f), rel=0.02)


# ---------------------------------------------------------------------------------------------------------------
# 4. A second simulation of the extension: the same small-signal circuit in ngspice


def extension_deck(g3_sense: str) -> str:
    """Fig. 2-39 with V2 = Vout (E2, which sinks gds2's current as the dissertation's buffer does) and the
    Miller branch; linear elements only. g3_sense "out 0" is M3 pulling g'm3 V3 out of OUT; "0 out" flips it.
    The full measures when the sense is right; t0, bw_hz and the phase at ph_at_hz when flipped (its phase
    never reaches -90 degrees, and a failed meas would print an error)."""
    g, m = TEST4, TEST4_MILLER
    num, den = fo.cc_rz_polys(**g, **m)
    f90_hz, _ = fo.pole_pair_at_minus_90(num, den)
    right = g3_sense == "out 0"
    measures = """let ph = cph(v(out))
meas ac f90_hz when ph=-1.5707963267948966 fall=1
meas ac t90 find vm(out) at=f90_hz
let q90 = t90/t0
print q90""" if right else f"""let ph = cph(v(out))
meas ac ph_at_rad find ph at={f90_hz:.9e}"""
    return f"""* written by tests/test_equations_follower.py: Fig. 2-39 with CC-RZ and Cbridge, g'm3 sense {g3_sense}
VIN in 0 dc 0 ac 1
G2 v3 v2 in v2 {g['gm2_s']:.9e}
E2 v2 0 out 0 1
RDS2 v3 v2 {1 / g['gds2_s']:.9e}
R3 v3 0 {1 / g['g3_s']:.9e}
C3 v3 0 {g['c3_f']:.9e}
G3 {g3_sense} v3 0 {g['gm3p_s']:.9e}
R1 out 0 {1 / g['g1_s']:.9e}
C1 out 0 {g['c1_f']:.9e}
CC out ncc {m['cc_f']:.9e}
RZ ncc v3 {m['rz_ohm']:.9e}
CB out v3 {m['cbridge_f']:.9e}
.control
ac dec 400 1 1e12
meas ac t0 find vm(out) at=1
let t3 = t0/sqrt(2)
meas ac bw_hz when vm(out)=t3 fall=1
{measures}
.endc
.end
"""


def test_extension_against_ngspice(tmp_path):
    # Case: the test-4 figures (near the real follower's) with CC = 600 fF, RZ = 1.5 kOhm, Cbridge = 10 fF.
    # Calculated: bw_3db_hz, dc_gain and pole_pair_at_minus_90 of cc_rz_polys. Simulated: ngspice's ac run of
    # the same circuit, measured by the same rules (|T| 3 dB below |T| at 1 Hz; the first -90 degree crossing of
    # the continuous phase, and |T|/|T0| there). Tolerance 1 % (400 points a decade, linear interpolation; a
    # factor of 2 or a swapped sense lies far outside, see the next test).
    num, den = fo.cc_rz_polys(**TEST4, **TEST4_MILLER)
    f90_hz, q90 = fo.pole_pair_at_minus_90(num, den)
    got = figures(run_ngspice(extension_deck("out 0"), tmp_path))
    print(f"bw_hz  ngspice {got['bw_hz'][0]:.6e}  polynomials {fo.bw_3db_hz(num, den):.6e}")
    print(f"t0     ngspice {got['t0'][0]:.6e}  polynomials {fo.dc_gain(num, den):.6e}")
    print(f"f90_hz ngspice {got['f90_hz'][0]:.6e}  polynomials {f90_hz:.6e}")
    print(f"q90    ngspice {got['q90'][0]:.6e}  polynomials {q90:.6e}")
    assert got["bw_hz"] == [pytest.approx(fo.bw_3db_hz(num, den), rel=0.01)]
    assert got["t0"] == [pytest.approx(fo.dc_gain(num, den), rel=0.01)]
    assert got["f90_hz"] == [pytest.approx(f90_hz, rel=0.01)]
    assert got["q90"] == [pytest.approx(q90, rel=0.01)]


def test_ngspice_comparison_catches_a_swapped_gm3_sense(tmp_path):
    # Case: the deck of the test above with M3's controlled source flipped (positive feedback). Hand figure: the
    # comparison of the test above must fail by far more than its 1 %: the -3 dB bandwidth moves from 72 MHz to
    # 53 MHz (26 %) and the phase at the polynomials' -90 degree frequency is nowhere near -90 degrees. (The dc
    # gain moves by only 8e-5, gm2 g'm3 / (g'm3 (gm2 + gds2) -+ g1 (g3 + gds2)): it cannot tell the sense.)
    num, den = fo.cc_rz_polys(**TEST4, **TEST4_MILLER)
    got = figures(run_ngspice(extension_deck("0 out"), tmp_path))
    print(f"flipped: bw_hz {got['bw_hz'][0]:.6e}, phase at f90 {math.degrees(got['ph_at_rad'][0]):.2f} deg")
    assert abs(got["bw_hz"][0] / fo.bw_3db_hz(num, den) - 1) > 0.10
    assert abs(math.degrees(got["ph_at_rad"][0]) + 90) > 30


# ---------------------------------------------------------------------------------------------------------------
# 5. Bounds

TINY_NEG = -math.ulp(0.0)  # the float just below 0
TINY_POS = 1e-300

# Each function's valid inputs and the bound each input must keep: "nonneg" (0 accepted, just below 0 raises),
# "positive" (a tiny positive accepted, 0 raises) or "finite" (inf raises).
BOUNDS = [
    (fo.eq_2_76_w4_over_w3, dict(i1_a=20e-6, i2_a=20e-6, i3_a=400e-6), dict(i1_a="positive", i2_a="positive",
                                                                            i3_a="positive")),
    (fo.eq_2_77_rs2_ohm, dict(rs1_ohm=10e3, i1_a=20e-6, i2_a=20e-6, i3_a=400e-6),
     dict(rs1_ohm="nonneg", i1_a="positive", i2_a="positive", i3_a="positive")),
    (fo.eq_2_84_dvgs_dvds, dict(gds_s=2e-6, vod_v=0.2, ids_a=20e-6),
     dict(gds_s="nonneg", vod_v="positive", ids_a="positive")),
    (fo.dvgs_dvds_general, dict(gds_s=2e-6, gm_s=200e-6), dict(gds_s="nonneg", gm_s="positive")),
    (fo.gain_deviation_eqs_2_84_to_2_88, dict(k1=-0.01, k3=-0.02, k4=-0.01, gds_mb_s=1e-6, gm1_s=100e-6),
     dict(k1="finite", k3="finite", k4="finite", gds_mb_s="nonneg", gm1_s="positive")),
    (fo.eq_2_91_t, dict(s=1e9j, gm1_s=100e-6, gm4_s=100e-6, cgs1_f=10e-15, c4_f=10e-15),
     dict(gm1_s="positive", gm4_s="positive", cgs1_f="positive", c4_f="positive")),
    (fo.eq_2_92_local_loop, dict(gm1_s=100e-6, gm4_s=100e-6, cgs1_f=10e-15, c4_f=10e-15),
     dict(gm1_s="positive", gm4_s="positive", cgs1_f="positive", c4_f="positive")),
    (fo.eq_2_94_gm3_eff_s, dict(gm3_s=51.96e-6, rs2_ohm=40e3), dict(gm3_s="nonneg", rs2_ohm="nonneg")),
    (fo.eq_2_95_g3_s, dict(gds_mb2_s=80e-9), dict(gds_mb2_s="nonneg")),
    (fo.eq_2_96_cgs3_eff_f, dict(cgs3_f=20e-15, rs2_ohm=40e3, gm3_s=51.96e-6),
     dict(cgs3_f="nonneg", rs2_ohm="nonneg", gm3_s="nonneg")),
    (fo.eq_2_97_c3_f, dict(cjd_mb2_f=2e-15, cjd2_f=2e-15, cgs3_f=20e-15, rs2_ohm=40e3, gm3_s=51.96e-6),
     dict(cjd_mb2_f="nonneg", cjd2_f="nonneg", cgs3_f="nonneg", rs2_ohm="nonneg", gm3_s="nonneg")),
    (fo.eq_2_98_c1_f, dict(cl_f=4e-12, cjd3_f=2e-15, cjd_mb3_f=1e-15),
     dict(cl_f="nonneg", cjd3_f="nonneg", cjd_mb3_f="nonneg")),
    (fo.eq_2_98_g1_s, dict(gds_mb3_s=90e-9, rs2_ohm=40e3, gm3_s=51.96e-6, gds3_s=0.48e-6),
     dict(gds_mb3_s="nonneg", rs2_ohm="nonneg", gm3_s="nonneg", gds3_s="nonneg")),
    (fo.eq_2_99_polys, TEST4, {name: "nonneg" for name in TEST4}),
    (fo.eq_2_100, TEST4, dict({name: "nonneg" for name in TEST4}, c1_f="positive", c3_f="positive")),
    (fo.eq_2_99_polys, dict(TEST4, gq_s=1e-3), dict(gq_s="nonneg")),
    (fo.eq_2_100, dict(TEST4, gq_s=1e-3), dict(gq_s="nonneg")),
    (fo.cc_rz_polys, dict(TEST4, **TEST4_MILLER),
     dict({name: "nonneg" for name in TEST4}, cc_f="nonneg", rz_ohm="nonneg", cbridge_f="nonneg")),
]
BOUND_CASES = [(func, kwargs, name, kind) for func, kwargs, kinds in BOUNDS for name, kind in kinds.items()]
PAST = {"nonneg": TINY_NEG, "positive": 0.0, "finite": math.inf}
AT = {"nonneg": 0.0, "positive": TINY_POS, "finite": -1.0}


@pytest.mark.parametrize("func, kwargs, name, kind", BOUND_CASES,
                         ids=[f"{f.__name__}-{n}" for f, _, n, _ in BOUND_CASES])
def test_input_just_past_its_bound_raises_naming_it(func, kwargs, name, kind):
    # Case: every input of every function one step past its bound (the float just below 0 for a conductance,
    # capacitance, resistance; 0 for a divisor; inf for a slope), then at the bound (0 for a conductance,
    # zero CC among them; 1e-300 for a divisor). Figures: ValueError naming the input, then no error.
    with pytest.raises(ValueError, match=re.escape(name)):
        func(**dict(kwargs, **{name: PAST[kind]}))
    with pytest.raises(ValueError, match=re.escape(name)):
        func(**dict(kwargs, **{name: math.nan}))
    func(**dict(kwargs, **{name: AT[kind]}))


def test_eq_2_91_refuses_a_non_finite_s():
    with pytest.raises(ValueError, match="s must be finite"):
        fo.eq_2_91_t(complex(math.nan, 1.0), 100e-6, 100e-6, 10e-15, 10e-15)


def test_bw_3db_raises_on_a_flat_response():
    # Case: num = den, |T| = 1 at every frequency; it never falls 3 dB.
    with pytest.raises(ValueError, match="3 dB"):
        fo.bw_3db_hz([1.0, 3.0, 2.0], [1.0, 3.0, 2.0])


def test_minus_90_raises_on_a_first_order_lowpass():
    # Case: 1/(1 + s/w1) with f1 = 1 MHz; its phase is -89.99994 degrees at 1e12 Hz and reaches -90 only at
    # infinite frequency, so "reaches" must fail. The same pole squared (second order) reaches -90 at 1 MHz
    # with |T|/|T0| = 0.5 (Q = 0.5).
    w1 = 2 * math.pi * 1e6
    with pytest.raises(ValueError, match="-90"):
        fo.pole_pair_at_minus_90([1.0], [1 / w1, 1.0])
    assert fo.pole_pair_at_minus_90([1.0], np.polymul([1 / w1, 1.0], [1 / w1, 1.0])) == pytest.approx(
        (1e6, 0.5), rel=1e-9)


def test_dominant_pair_raises_on_real_poles():
    # Case: (s + 1)(s + 2), two real poles; Q = 0.5 exactly, (s + 1)^2, is real too.
    with pytest.raises(ValueError, match="real"):
        fo.dominant_pair([1.0, 3.0, 2.0])
    with pytest.raises(ValueError, match="real"):
        fo.dominant_pair([1.0, 2.0, 1.0])


# ---------------------------------------------------------------------------------------------------------------
# 6. Eq. 2.91 and Eq. 2.92, the local loop


def test_eq_2_92_local_loop_hand_figure():
    # Case: gm1 = gm4 = 100 uS, Cgs1 = C4 = 10 fF. Hand figures: w_p1 = 100e-6/10e-15 = 1e10 rad/s, so
    # f_p1 = 1.5915 GHz; Q_p1 = 0.5 sqrt(1) = 0.5; Q_z1 = 1.0. Tolerance rel 1e-12 (and 1e-4 on the printed
    # 1.5915 GHz).
    f_p1_hz, q_p1, q_z1 = fo.eq_2_92_local_loop(100e-6, 100e-6, 10e-15, 10e-15)
    assert f_p1_hz == pytest.approx(1e10 / (2 * math.pi), rel=1e-12)
    assert f_p1_hz == pytest.approx(1.5915e9, rel=1e-4)
    assert (q_p1, q_z1) == pytest.approx((0.5, 1.0), rel=1e-12)


def test_eq_2_91_is_one_half_at_w_p1():
    # Case: the same figures. Hand figure: at s = j w_p1 the s^2 and constant terms cancel in both numerator
    # and denominator, leaving (gm1/Cgs1)/(2 gm1/Cgs1) = 0.5. Tolerance abs 1e-12.
    w_p1 = 2 * math.pi * fo.eq_2_92_local_loop(100e-6, 100e-6, 10e-15, 10e-15)[0]
    assert fo.eq_2_91_t(1j * w_p1, 100e-6, 100e-6, 10e-15, 10e-15) == pytest.approx(0.5 + 0j, abs=1e-12)
    assert fo.eq_2_91_t(0.0, 100e-6, 100e-6, 10e-15, 10e-15) == pytest.approx(1.0 + 0j, abs=1e-12)


# ---------------------------------------------------------------------------------------------------------------
# 7. Eqs. 2.76, 2.77, 2.84 and the dc gain chain


def test_eq_2_76_and_2_77_hand_figures():
    # Case: I1 = I2 = 20 uA, I3 = 400 uA, RS1 = 10 kOhm. Hand figures: W4/W3 = 40/400 = 0.1 (Eq. 2.76);
    # RS2 = 10k x 40u/400u = 1 kOhm (Eq. 2.77). Tolerance rel 1e-12.
    assert fo.eq_2_76_w4_over_w3(20e-6, 20e-6, 400e-6) == pytest.approx(0.1, rel=1e-12)
    assert fo.eq_2_77_rs2_ohm(10e3, 20e-6, 20e-6, 400e-6) == pytest.approx(1e3, rel=1e-12)


def test_eq_2_84_printed_and_general_forms_agree_on_the_square_law():
    # Case: gds = 2 uS, Vod = 0.2 V, Ids = 20 uA, so gm = 2 Ids/Vod = 200 uS. Hand figure: -gds Vod/(2 Ids) =
    # -2e-6 x 0.2 / 40e-6 = -0.01 = -gds/gm. Tolerance rel 1e-12.
    printed = fo.eq_2_84_dvgs_dvds(2e-6, 0.2, 20e-6)
    assert printed == pytest.approx(-0.01, rel=1e-12)
    assert fo.dvgs_dvds_general(2e-6, 2 * 20e-6 / 0.2) == pytest.approx(printed, rel=1e-12)


def test_gain_deviation_hand_figure_and_zero_when_m3_m4_shift_equally():
    # Case: k1 = -0.01, k3 = -0.02, k4 = -0.01, gds_MB = 1 uS, gm1 = 100 uS. Hand figure:
    # (k4 - k3)(k1 - gds_MB/gm1) = 0.01 x (-0.01 - 0.01) = -2e-4. With k3 = k4 = -0.02: 0 exactly (Eq. 2.87).
    assert fo.gain_deviation_eqs_2_84_to_2_88(-0.01, -0.02, -0.01, 1e-6, 100e-6) == pytest.approx(-2e-4, rel=1e-12)
    assert fo.gain_deviation_eqs_2_84_to_2_88(-0.01, -0.02, -0.02, 1e-6, 100e-6) == 0.0


@pytest.mark.parametrize("k3, k4", [(-0.02, -0.01), (-0.01, -0.02)], ids=["k3 < k4", "k3 > k4"])
def test_gain_deviation_changes_sign_when_k3_and_k4_swap(k3, k4):
    # Case: the same figures, k3 and k4 in either order. Hand figure: the swapped pair gives the same size of
    # deviation with the other sign (the deviation is odd in k4 - k3). Tolerance rel 1e-12.
    ahead = fo.gain_deviation_eqs_2_84_to_2_88(-0.01, k3, k4, 1e-6, 100e-6)
    swapped = fo.gain_deviation_eqs_2_84_to_2_88(-0.01, k4, k3, 1e-6, 100e-6)
    assert ahead != 0.0
    assert swapped == pytest.approx(-ahead, rel=1e-12)
    assert math.copysign(1.0, ahead) == math.copysign(1.0, k4 - k3) * math.copysign(1.0, -0.01 - 1e-6 / 100e-6)
