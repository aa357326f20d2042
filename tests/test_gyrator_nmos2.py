"""The all-NMOS-II active inductor: its equations (Design of Radio-Frequency Filters and Oscillators in Deep-Submicron
CMOS Technology, Sections 2.8.5 and 2.8.6, Eqs. 2.103 to 2.110; Section 2.5.3, Eq. 2.37), the whole cell's port
model, the sizing's refusals, and the prediction check's reading of a sweep and its count rule (each cell on its
own, and both together). Lab notes: the case, the hand figure, the simulated figure, the tolerance.

Table 2-4 and the component values before it are read from tests/fixtures/table_2_4.txt, cut from the text of the
dissertation, Section 2.8.6, by tests/fixtures/cut_table_2_4.sh; the figures are never typed here.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import as_printed as conftest_as_printed, paragraph_values
from wicket_sizer import measure
from wicket_sizer.corners import load_corners
from wicket_sizer.design import load_design
from wicket_sizer.equations import nmos2_inductor as eq
from wicket_sizer.model import nmos2_inductor as model
from wicket_sizer.model.nmos2_core import Core, load_tables
from wicket_sizer.sizing import nmos2_inductor as sz
from wicket_sizer.table import gyrator as cgcs_check, inductors
from wicket_sizer.table import nmos2_inductor as chk

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "table_2_4.txt"
TT = "tt_27_3v3"

# ---------------------------------------------------------------------------------------------------------------
# Reading the fixture

OPERATING_POINT = ("g_{m2}", "g_{m3}", "C_1", "C_3", "g_{ds2}", "g_3", "g_1", "R_{S2}")
TABLE_HEAD = "Parameter\tUnit\tValue\tEquation\tParameter\tUnit\tSims\tCalc'ed\tEquation"
TABLE_UNITS = {"uS": 1e-6, "MHz": 1e6, "mH": 1e-3, "kOhm": 1e3, "MOhm": 1e6, "": 1.0}
CALCULATED = ("f_R", "Q_R", "L_{eq}", "r_s", "R_p")
NUMBER = re.compile(r"[0-9]+(\.[0-9]+)?")


def operating_point(text: str) -> dict[str, float]:
    """The component values of the paragraph before Table 2-4, in SI units; a missing one raises ValueError."""
    return paragraph_values(text, "The component values of the equivalent", "Using the above", OPERATING_POINT)


def printed_calculated(text: str) -> dict[str, tuple[str, str]]:
    """Table 2-4's calculated figures as printed (the right half's Calc'ed column, and g_m3' of the left half's
    Value column): name -> (digits, unit); a missing one raises ValueError."""
    lines = text.splitlines()
    if TABLE_HEAD not in lines:
        raise ValueError("Table 2-4's head row is missing")
    found = {}
    for line in lines[lines.index(TABLE_HEAD) + 1:]:
        cells = line.split("\t") + [""] * 9
        if cells[0] == "g_{m3}'":
            found["g_{m3}'"] = (cells[2], cells[1])
        if cells[4] in CALCULATED:
            found[cells[4]] = (cells[7], cells[5])
    for name in CALCULATED + ("g_{m3}'",):
        if name not in found or not NUMBER.fullmatch(found[name][0]) or found[name][1] not in TABLE_UNITS:
            raise ValueError(f"Table 2-4 has no printed calculated figure for {name}")
    return found


def as_printed(value_si: float, printed: tuple[str, str]) -> float:
    return conftest_as_printed(value_si, printed, TABLE_UNITS)


def table_2_4_elements() -> eq.Elements:
    op = operating_point(FIXTURE.read_text())
    return eq.Elements(gm2_s=op["g_{m2}"], gds2_s=op["g_{ds2}"], gm3_s=op["g_{m3}"], g1_s=op["g_1"],
                       g3_s=op["g_3"], c1_f=op["C_1"], c3_f=op["C_3"], rs2_ohm=op["R_{S2}"])


# ---------------------------------------------------------------------------------------------------------------
# 1. Table 2-4 reproduced; the general form and Eq. 2.103


def test_table_2_4_calculated_column_reproduced():
    # Case: Table 2-4 (Section 2.8.6). From the paragraph's component values: g_m3' by Eq. 2.94, f_R by Eq. 2.107,
    # Q_R by Eq. 2.109, L_eq by Eq. 2.108, r_s by Eq. 2.104, R_p by Eq. 2.110, each in its full form. Hand figures:
    # the table's printed calculated column, 2.65 MHz, 23.30, 1.79 mH, 1.061 kohm, 0.694 Mohm, and 16.88 uS.
    # Tolerance: each rounded to as many decimals as printed (three digits) and compared equal.
    printed = printed_calculated(FIXTURE.read_text())
    e = table_2_4_elements()
    p = eq.printed(e)
    ours = {"f_R": p["f_r_hz"], "Q_R": p["q_r"], "L_{eq}": p["l_eq_h"], "r_s": p["rs_ohm"], "R_p": p["rp_ohm"],
            "g_{m3}'": e.gm3_eff_s}
    for name, value in ours.items():
        assert as_printed(value, printed[name]) == float(printed[name][0]), name


@pytest.mark.parametrize("cut, left", [(r"$g_1 = 0.245 \mu\text{S}$, ", ""), ("\t23.30\t", "\t\t")],
                         ids=["g_1 cut from the paragraph", "Q_R cut from the table"])
def test_garbled_fixture_fails_the_parser(tmp_path, cut, left):
    # Case: a copy of the fixture with one printed value removed; the parser must raise, not pass a gap on.
    text = FIXTURE.read_text()
    assert text.count(cut) == 1
    garbled = text.replace(cut, left)
    operating_point(text), printed_calculated(text)
    with pytest.raises(ValueError):
        operating_point(garbled), printed_calculated(garbled)


def test_general_form_is_eq_2_103_in_its_special_case():
    # Case: Table 2-4's elements, h21 = 1, g_mb2 = 0, C_gs3 = 0 (g_m3' real). Hand figure: Eq. 2.103 as printed, at
    # 0.1 to 30 MHz. Tolerance rel 1e-12.
    e = table_2_4_elements()
    f = np.array([1e5, 1e6, 2.65e6, 1e7, 3e7])
    assert np.allclose(1.0 / eq.admittance(e, f), eq.eq_2_103_zin(e, f), rtol=1e-12, atol=0)


def test_eq_2_37_holds_the_pole_pair_of_a_lagging_loop():
    # Case: Table 2-4's elements with a loop lag: V2/V1 = exp(-j phi) with phi = 2 deg held constant near f_R
    # (Fig. 2-24's form). Hand figure: Eq. 2.37, Q_R = omega_R/(a - b), b = G_M1 G_M2 sin(phi)/(omega_R C_1 C_3),
    # against the peak of |Z| of the node equations: the half-power width of a resonance of quality Q is f_R/Q.
    # Tolerance 3 % (the constant lag is not causal; the peak is read on a fine grid).
    e = table_2_4_elements()
    phi = math.radians(2.0)
    w = eq.eq_2_107_omega_r(e)
    gm = (e.gm2_s + e.gds2_s) * e.gm3_eff_s
    a = eq.loss_term(e)
    b = gm * math.sin(phi) / (w * e.c1_f * e.c3_f)
    q_hand = eq.eq_2_37_q_r(w, a, b)
    f = np.linspace(2.0e6, 3.4e6, 200001)
    z = np.abs(1.0 / eq.admittance(e, f, h21=np.exp(-1j * phi), general=False))
    k = int(np.argmax(z))
    half = f[z >= z[k] / math.sqrt(2)]
    q_sim = f[k] / (half[-1] - half[0])
    assert q_hand > eq.eq_2_109_q_r(e)          # a lag raises Q_R (Section 2.5.3, observation 1)
    assert q_sim == pytest.approx(q_hand, rel=0.03)


def test_split_for_gives_f_r_and_q_r_back_in_both_roots():
    # Case: Table 2-4's conductances and gm, f_R 2.65 MHz, Q_R 20. Hand figure: Eqs. 2.107 and 2.109 of the returned
    # C_1 and C_3 give 2.65 MHz and 20 again, the port root's C_1 the larger. Past the losses' largest Q_R
    # (q_r_max_losses) the split raises. Tolerance 1e-9.
    e = table_2_4_elements()
    gm = (e.gm2_s + e.gds2_s) * e.gm3_eff_s
    w = 2 * math.pi * 2.65e6
    roots = [eq.split_for(w, 20.0, gm, e.g1_s, e.g_l_s, port_side=side) for side in (True, False)]
    assert roots[0][0] > roots[1][0]
    for c1, c3 in roots:
        got = eq.Elements(gm2_s=e.gm2_s, gds2_s=e.gds2_s, gm3_s=e.gm3_s, g1_s=e.g1_s, g3_s=e.g3_s, c1_f=c1,
                          c3_f=c3, rs2_ohm=e.rs2_ohm)
        assert eq.eq_2_107_omega_r(got) == pytest.approx(w, rel=1e-9)
        assert eq.eq_2_109_q_r(got) == pytest.approx(20.0, rel=1e-9)
    q_max = eq.q_r_max_losses(gm, e.g1_s, e.g_l_s)
    with pytest.raises(ValueError, match="exceeds the largest"):
        eq.split_for(w, 1.01 * q_max, gm, e.g1_s, e.g_l_s)
    eq.split_for(w, 0.99 * q_max, gm, e.g1_s, e.g_l_s)


# ---------------------------------------------------------------------------------------------------------------
# 2. The whole cell's model: the committed follower's devices wired as the inductor (design review R3-1)


@pytest.fixture(scope="module")
def r3_1_devices():
    c = load_corners()[TT]
    return Core(load_design(), c, load_tables(c), dummies=False).solve(1.9).devices


def test_r3_1_lag_and_instability_of_the_follower_devices(r3_1_devices):
    # Case (design review R3-1): the committed follower's devices as the inductor, M2's gate at 1.9 V, 2 pF MIMs at
    # the port and at V3, tt_27_3v3. Figures from the review's ngspice run: V2/V1 lags 3.7 deg at 20 MHz; the peak
    # at 39.8 MHz with Re Z = -27.2 kohm (unstable). Model: the lag within 0.5 deg; the pole pair in the right
    # half-plane (Q_R < 0) within 10 % of 39.8 MHz; Eq. 2.109 as printed says Q_R above 40 (it misses the lag).
    dev = r3_1_devices
    lag = -math.degrees(float(np.angle(model.port_response(dev, 2e-12, 2e-12, [20e6])["h21"][0])))
    assert lag == pytest.approx(3.7, abs=0.5)
    e = model.elements(dev, 2e-12, 2e-12)
    w, q = model.resonance(dev, 2e-12, 2e-12, eq.eq_2_107_omega_r(e))
    assert q < 0
    assert w / (2 * math.pi) == pytest.approx(39.8e6, rel=0.10)
    assert eq.eq_2_109_q_r(e) > 40


def test_pole_pair_is_the_peak_of_the_port_impedance(r3_1_devices):
    # Case: the same devices with 2 pF at the port and 10 pF at V3 and 20 pF at V3 (more C_3: a lower f_R, less lag).
    # Hand figure: where the pair is stable, the peak of |Z| of the model's sweep lies at the pair's omega_R within
    # 1 % (a resonance of Q above 2), and its sign of Re Z at the peak agrees with the sign of Q_R.
    dev = r3_1_devices
    for c3 in (10e-12, 20e-12):
        e = model.elements(dev, 2e-12, c3)
        w, q = model.resonance(dev, 2e-12, c3, eq.eq_2_107_omega_r(e))
        f = sz.sweep_hz(w / (2 * math.pi))
        f = np.linspace(f[0], f[-1], 40001)
        z = model.port_response(dev, 2e-12, c3, f)["z"]
        f_pk, z_pk = chk.peak_state(f, z)
        assert (z_pk.real > 0) == (q > 0)
        if abs(q) > 2:
            assert f_pk == pytest.approx(w / (2 * math.pi), rel=0.01)


# ---------------------------------------------------------------------------------------------------------------
# 3. Reading a sweep: the fit with R_p of either sign, and the unstable record


def _eq_2_7_z(f_hz, l_h, rs_ohm, rp_ohm, cp_f):
    s = 2j * np.pi * np.asarray(f_hz)
    return 1.0 / (1.0 / rp_ohm + s * cp_f + 1.0 / (rs_ohm + s * l_h))


@pytest.mark.parametrize("rp_ohm", [150e3, -150e3], ids=["R_p positive", "R_p negative, Q_R positive"])
def test_fit_reads_r_p_of_either_sign(rp_ohm):
    # Case: Fig. 2-27(b) with L_eq 10 uH, r_s 100 ohm, C_p 20 pF and R_p +-150 kohm. Hand figures: f_R =
    # sqrt((1 + r_s/R_p)/(L C))/(2 pi) = 11.25 MHz; Q_R = omega_R/(r_s/L - ... ) by Eq. 2.8 (positive in both).
    # Tolerance 1e-6 (the fit of an exact curve).
    l_h, rs, cp = 10e-6, 100.0, 20e-12
    w = math.sqrt((1 + rs / rp_ohm) / (l_h * cp))
    q = w / (rs / l_h + 1 / (rp_ohm * cp))
    f = sz.sweep_hz(w / (2 * math.pi))
    fit = measure.inductor_fit(f, _eq_2_7_z(f, l_h, rs, rp_ohm, cp), negative_rp=True)
    assert fit["rp_ohm"] == pytest.approx(rp_ohm, rel=1e-6)
    assert fit["l_h"] == pytest.approx(l_h, rel=1e-6)
    assert fit["q_r"] == pytest.approx(q, rel=1e-6) and q > 0
    figs, note = chk.simulated_figures(f, _eq_2_7_z(f, l_h, rs, rp_ohm, cp))
    assert note == "" and figs["l_eq_h"] == pytest.approx(l_h, rel=1e-6)
    if rp_ohm < 0:
        with pytest.raises(measure.MeasureError, match="no positive R_p"):
            measure.inductor_fit(f, _eq_2_7_z(f, l_h, rs, rp_ohm, cp))   # the CG-CS check's reading stays strict


@pytest.mark.parametrize("rp_ohm, unstable", [(-3e3, True), (-1e12, False)],
                         ids=["R_p -3 kohm: Q_R negative", "R_p -1 Tohm: Q_R still positive"])
def test_unstable_sweep_is_recorded_not_fitted(rp_ohm, unstable):
    # Case: L_eq 10 uH, r_s 100 ohm, C_p 20 pF, R_p -3 kohm or -1 Tohm. Hand figure: the denominator's s term is
    # r_s/L + 1/(R_p C_p) = 1e7 - 1.67e7 1/s (negative: the pair in the right half-plane) at -3 kohm and 1e7 1/s
    # at -1 Tohm; Re Z at the |Z| peak is negative where the tank's net conductance, 1/R_p + r_s/(r_s^2 + (w L)^2),
    # is, and the first is recorded unstable, the second fitted (R_p negative, Q_R positive).
    l_h, rs, cp = 10e-6, 100.0, 20e-12
    f = sz.sweep_hz(11.25e6)
    z = _eq_2_7_z(f, l_h, rs, rp_ohm, cp)
    f_pk, z_pk = chk.peak_state(f, z)
    w = 2 * math.pi * f_pk
    g_net = 1 / rp_ohm + rs / (rs ** 2 + (w * l_h) ** 2)
    assert (g_net < 0) == unstable
    figs, note = chk.simulated_figures(f, z)
    if unstable:
        assert figs == {} and note.startswith("unstable: Re Z = -")
    else:
        assert note == "" and figs["rp_ohm"] < 0


def test_zero_re_z_at_the_peak_is_unstable():
    # Case: a sweep whose peak point has Re Z exactly 0. Hand figure: zero or less is unstable (the rule's edge).
    f = np.array([1e6, 2e6, 3e6])
    z = np.array([1 + 1j, 0 + 5j, 1 - 1j])
    figs, note = chk.simulated_figures(f, z)
    assert figs == {} and note.startswith("unstable")


# ---------------------------------------------------------------------------------------------------------------
# 4. The count rule, each cell on its own and both together (design review R3-3)


def _nmos2_runs(n_ok: int, n: int) -> list[chk.Result]:
    """n runs of the all-NMOS-II cell, n_ok of them within every bound (calc = sim), the rest 20 % off in f_R and
    30 % off in Q_R."""
    case = sz.Case("x", TT, 1e7, 5.0, 10.0, None, None, None, 2.0, 1.0, 13.0, 2.0, 5.0)
    out = []
    for k in range(n):
        pred = {"gm2_s": 1e-4, "gm3_s": 1e-4, "l_eq_h": 1e-5, "f_r_hz": 1e7, "q_r": 5.0}
        sim = dict(pred)
        if k >= n_ok:
            sim["f_r_hz"] = 1.2e7 * (1 + 1e-3)
            sim["q_r"] = 5.0 / 1.3
        sized = type("S", (), {"predicted": pred})()
        out.append(chk.Result(case, sized, simulated=sim))
    return out


@pytest.mark.parametrize("n_ok, n, met", [(8, 10, True), (7, 10, False), (9, 9, False), (24, 30, True),
                                          (23, 30, False), (44, 55, True), (43, 55, False)],
                         ids=["8 of 10", "7 of 10, just past", "9 of 9, under ten runs", "24 of 30", "23 of 30",
                              "44 of 55", "43 of 55, just past"])
def test_nmos2_count_rule(n_ok, n, met):
    # Case: n runs of the all-NMOS-II cell, n_ok within 15 % in f_R. Hand figure: met where n is 10 or more and
    # n_ok is at least 80 % of n.
    acc = chk.acceptance(_nmos2_runs(n_ok, n))
    assert acc["f_r"] == (n_ok, n, met)
    assert acc["q_r"] == (n_ok, n, met)
    assert acc["gm"][2] == (n >= 10)


def test_unstable_and_refused_runs_miss_every_figure():
    # Case: one run recorded unstable (its simulated figures missing) and one refused by the sizing, among 10.
    runs = _nmos2_runs(10, 10)
    runs[0].sim_note = "unstable: Re Z = -1 kohm at the peak"
    runs[1] = chk.Result(runs[1].case, None, refusal="out of reach")
    assert chk.verdicts(runs[0]) == {"gm": False, "l_eq": False, "f_r": False, "q_r": False}
    assert chk.verdicts(runs[1]) == {"gm": False, "l_eq": False, "f_r": False, "q_r": False}
    assert chk.acceptance(runs)["l_eq"] == (8, 10, True)


def _cgcs_runs(n_ok: int, n: int) -> list[cgcs_check.Result]:
    from wicket_sizer.sizing import gyrator as gsz
    case = gsz.Case("y", TT, 1e7, 1.0, 10.0, None, 1.0, 1.0, 12.0, 1.0, 12.0)
    out = []
    for k in range(n):
        pred = {"gm1_s": 1e-4, "gm2_s": 1e-4, "l_eq_h": 1e-5, "f_r_hz": 1e7, "q_r": 1.0}
        sim = dict(pred)
        if k >= n_ok:
            sim["l_eq_h"] = 1.2e-5
        sized = type("S", (), {"predicted": pred})()
        out.append(cgcs_check.Result(case, sized, simulated=sim))
    return out


@pytest.mark.parametrize("n_ok, n, met", [(8, 10, True), (7, 10, False), (9, 9, False)],
                         ids=["8 of 10", "7 of 10, just past", "9 of 9, under ten runs"])
def test_cgcs_count_rule(n_ok, n, met):
    # Case: n runs of the CG-CS cell (equal gm, so Q_R is not judged), n_ok within 15 % in L_eq. Hand figure: met
    # where n is 10 or more and n_ok is at least 80 % of n.
    assert cgcs_check.acceptance(_cgcs_runs(n_ok, n))["l_eq"] == (n_ok, n, met)


def test_pool_cannot_hide_a_failing_cell():
    # Case (design review R3-3): 27 CG-CS runs all within, 6 all-NMOS-II runs all missing (and, in a second draw,
    # 10 all-NMOS-II runs, 7 within). Hand figure: the pool is 27/33 = 81.8 % (met) and 34/37 = 91.9 % (met), but
    # the all-NMOS-II cell fails on its own (under ten runs; 70 %), so the acceptance over both is not met.
    cg = cgcs_check.acceptance(_cgcs_runs(27, 27))
    for n_ok, n in ((0, 6), (7, 10)):
        nm = chk.acceptance(_nmos2_runs(n_ok, n))
        pool = cgcs_check.pooled(cg, nm)
        assert pool["f_r"][2] is True
        text, ok = inductors.pooled_text(cg, nm)
        assert not ok and "not met" in text


# ---------------------------------------------------------------------------------------------------------------
# 5. Case files and refusals


def _write(tmp_path, body: str) -> Path:
    p = tmp_path / "cases.toml"
    p.write_text(body)
    return p


GOOD = """cell = "nmos2_inductor"
[[case]]
name = "a"
corners = ["tt_27_3v3"]
f_r_mhz = 10.0
q_r = 5.0
i1_ua = 10.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0
"""


@pytest.mark.parametrize("edit, says", [
    (None, "no case file"),
    ('cell = "nmos2_inductor"\n[[case]\n', "not TOML"),
    (GOOD.replace('"nmos2_inductor"', '"cgcs_inductor"'), "cell must be 'nmos2_inductor'"),
    (GOOD + "gm_id_cascode = 3.0\n", "unknown key gm_id_cascode"),
    (GOOD + "c1_pf = 2.0\nc3_pf = 2.0\n", "a drawn case gives"),
    (GOOD + "i3_per_i1 = 3.0\n", "whole multiple of I1 + I2"),
    (GOOD.replace('"tt_27_3v3"', '"nokit_27_3v3"'), "no corner nokit_27_3v3"),
    (GOOD.replace("i1_ua = 10.0", "i1_ua = 10.0\nl_eq_uh = 5.0"), "either i1_ua or l_eq_uh"),
], ids=["missing file", "garbled TOML", "another cell", "unknown key", "target and drawn", "I3 of 1.5 I1",
        "unknown corner", "current and L_eq"])
def test_case_file_refused_by_name(tmp_path, edit, says):
    path = tmp_path / "absent.toml" if edit is None else _write(tmp_path, edit)
    with pytest.raises(sz.Nmos2Error, match=re.escape(says)):
        sz.load_cases(path)
    assert len(sz.load_cases(_write(tmp_path, GOOD))) == 1


def test_refusal_names_case_corner_reach_and_way_out():
    # Case: the long devices (pair L 1 um gm/ID 13, sinks L 2 um gm/ID 5) at 5 uA, f_R 60 MHz, Q_R 4 at tt_27_3v3:
    # the loop's lag there exceeds half the loss at every split (the split scan). The refusal names the case, the
    # corner, the phase rule, and the ways out (more current, shorter devices).
    case = sz.Case("near_pole", TT, 60e6, 4.0, 5.0, None, None, None, 2.0, 1.0, 13.0, 2.0, 5.0)
    with pytest.raises(sz.Nmos2Error) as err:
        sz.size(case)
    text = str(err.value)
    assert text.startswith("near_pole at tt_27_3v3:") and "phase rule" in text
    assert "more current" in text and "shorter devices" in text


def test_refusal_reports_a_reachable_range_that_holds():
    # Case: the long devices at 5 uA, f_R 2 MHz, Q_R 200 (past reach). The refusal gives the largest Q_R within
    # the phase rule with the MIMs as drawn; a target at 0.9 of it sizes, and its predicted Q_R is that target
    # (to 1e-3: the drawn MIMs' grid).
    case = sz.Case("past", TT, 2e6, 200.0, 5.0, None, None, None, 2.0, 1.0, 13.0, 2.0, 5.0)
    with pytest.raises(sz.Nmos2Error) as err:
        sz.size(case)
    m = re.search(r"reach Q_R ([0-9.]+) to ([0-9.]+) within the phase rule", str(err.value))
    assert m, str(err.value)
    q_max = float(m[2])
    s = sz.size(sz.Case("within", TT, 2e6, round(0.9 * q_max, 3), 5.0, None, None, None, 2.0, 1.0, 13.0, 2.0, 5.0))
    assert s.predicted["q_r"] == pytest.approx(round(0.9 * q_max, 3), rel=sz.DRAWN_TOL)
    assert s.rule["b_per_a"] <= sz.PHASE_SHARE_MAX


def test_netlist_wires_the_inductor():
    # Case: a sized target. The cell's netlist: M2's gate at VCM, M1's gate (SNS) and M3's drain (OUT) at the port
    # P, no CC or RZ, C1 from P and C3 from v3 to VSS.
    s = sz.size(sz.Case("n", TT, 10e6, 5.0, 10.0, None, None, None, 2.0, 1.0, 13.0, 2.0, 5.0))
    text = sz.render_cell(s, "test")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XM2"][1:5] == ["v3", "VCM", "v2", "VSS"]
    assert lines["XM1"][1:5] == ["v4", "P", "v2", "VSS"]
    assert lines["XM3"][1:5] == ["P", "v3", "VSS", "VSS"]
    assert "XCC" not in lines and "XRZ" not in lines
    assert lines["XC1"][1:3] == ["P", "VSS"] and lines["XC3"][1:3] == ["v3", "VSS"]
    assert ".subckt nmos2_inductor P VCM IBIAS VDD VSS" in text


# ---------------------------------------------------------------------------------------------------------------
# 6. The picks and the edges of each rule


@pytest.mark.parametrize("order", [1, -1], ids=["near pair first", "near pair last"])
def test_nearest_pair_in_both_orders(order):
    # Case: two complex pairs, at 1e7 rad/s (Q_R 5) and at 1e9 rad/s (Q_R 0.5), and a real pole, in both orders;
    # the guess 2e7 rad/s. Hand figure: the pair at 1e7 rad/s, Q_R = |p|/(-2 Re p) = 5 (to 1e-12).
    w1, q1, w2, q2 = 1e7, 5.0, 1e9, 0.5
    p1 = complex(-w1 / (2 * q1), w1 * math.sqrt(1 - 1 / (4 * q1 * q1)))
    p2 = complex(-w2 / (2 * q2), w2 * math.sqrt(1 - 1 / (4 * q2 * q2)))
    poles = [p1, p1.conjugate(), -3e8 + 0j, p2, p2.conjugate()][::order]
    w, q = model.nearest_pair(np.array(poles), 2e7)
    assert w == pytest.approx(w1, rel=1e-12) and q == pytest.approx(q1, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.nearest_pair(np.array([-1e6 + 0j, -1e8 + 0j]), 2e7)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_reach_picks_least_and_largest_within_the_rule(order):
    # Case: four scan points, Q_R 3 (b/a 0.2), 12 (b/a 0.5, at the rule's edge), 30 (b/a 0.5001, just past) and
    # -4 (unstable), in both orders. Hand figure: least 3, largest 12; none within the rule raises.
    pts = [{"q_r": 3.0, "b_per_a": 0.2}, {"q_r": 12.0, "b_per_a": 0.5}, {"q_r": 30.0, "b_per_a": 0.5001},
           {"q_r": -4.0, "b_per_a": 2.0}][::order]
    least, best = sz.reach(pts)
    assert least["q_r"] == 3.0 and best["q_r"] == 12.0
    with pytest.raises(ValueError):
        sz.reach([{"q_r": 30.0, "b_per_a": 0.5001}, {"q_r": -4.0, "b_per_a": 2.0}])


@pytest.mark.parametrize("calc, within", [(115.0, True), (115.01, False), (85.0, True), (84.99, False)],
                         ids=["+15 %", "just past +15 %", "-15 %", "just past -15 %"])
def test_fifteen_percent_edge(calc, within):
    assert chk.within(calc, 100.0, chk.FR_TOL) is within


@pytest.mark.parametrize("order", [1, -1], ids=["peak first", "peak last"])
def test_peak_state_picks_the_largest_magnitude(order):
    # Case: three points, |Z| 5, 2 and 1, in both orders. Hand figure: the point of |Z| 5.
    f = np.array([1e6, 2e6, 3e6])[::order]
    z = np.array([3 + 4j, 2 + 0j, 0 + 1j])[::order]
    f_pk, z_pk = chk.peak_state(f, z)
    assert f_pk == 1e6 and z_pk == 3 + 4j


@pytest.mark.parametrize("body, says", [(None, "no Table 2-4 fixture"),
                                        ("Table 2-4\nParameter\tUnit\n", "has no row"),
                                        ("g\tuS\t1\t\tf_R\tMHz\tx.y\t2.65\t(2.107)\n", "unparsed Table 2-4 row")],
                         ids=["missing fixture", "no rows", "garbled figure"])
def test_table_2_4_reader_fails_on_a_bad_fixture(tmp_path, body, says):
    path = tmp_path / "table_2_4.txt"
    if body is not None:
        path.write_text(body)
    with pytest.raises(chk.CheckError, match=says):
        chk.table_2_4(path)
    printed = printed_calculated(FIXTURE.read_text())     # the committed fixture, read by this file's own parser
    for name in CALCULATED:
        assert chk.table_2_4()[name][1] == float(printed[name][0]), name


def test_both_inductors_sized_as_their_record():
    # Case: every case of both active inductors' prediction check, sized at its corner (the sizing alone), against
    # tests/cases/gyrator_predictions.json, written by tests/cases/write_gyrator_predictions.py. Its first writing, at
    # commit 656d2e4 before the all-NMOS-II core's model moved into wicket_sizer.model.nmos2_core, held every run
    # of the moved code number for number (the move changed no prediction); a change of the model that moves a
    # prediction writes it again, committed with that change, so that the moved figures show in its diff. Figure:
    # every run's predicted and printed figures, drawn capacitors or refusal equal to the record's, number for
    # number (82 runs: 27 of the CG-CS cell, 55 of the all-NMOS-II cell).
    import importlib.util
    import json
    path = Path(__file__).parent / "cases" / "write_gyrator_predictions.py"
    spec = importlib.util.spec_from_file_location("write_gyrator_predictions", path)
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    record = json.loads(writer.OUT.read_text())
    record.pop("generated")
    got = json.loads(json.dumps(writer.predictions()))
    assert sorted(got) == sorted(record)
    for cell in record:
        assert sorted(got[cell]) == sorted(record[cell]), cell
        for run in record[cell]:
            assert got[cell][run] == record[cell][run], f"{cell} {run}"
    assert sum(len(v) for v in record.values()) == 82


@pytest.mark.parametrize("sim_q, within", [(4.0, True), (3.99, False), (6.0 / 0.9, True), (6.0 / 0.9 + 0.01, False)],
                         ids=["+25 %", "just past +25 %", "-25 %", "just past -25 %"])
def test_q_r_bound_in_both_senses(sim_q, within):
    # Case: one run predicted Q_R 5 against a simulated Q_R; the bound is 25 % of the simulated figure (chk.within),
    # so 5 against 4 is +25 % (within) and against 3.99 just past it; 5 against 6.667 is -25 % (within).
    r = _nmos2_runs(1, 1)[0]
    r.simulated["q_r"] = sim_q
    assert chk.verdicts(r)["q_r"] is within
