"""The lowpass's engine (wicket_sizer.sizing.lowpass), its design point and its schematic, as lab notes: the draw of
MQ and MBQ, the THD prediction against a hand figure on a square-law device, the choice of the worst place of a miss
in both orders, the kit's refusal of a geometry, and the design point's and netlist's checks."""

import dataclasses
import json
import math

import pytest

from conftest import ROOT
from wicket_sizer.corners import load_corners
from wicket_sizer.design import DesignError, LOWPASS_POINT, load_lowpass_design
from wicket_sizer.netlist import render_lowpass_cell
from wicket_sizer.sizing import lowpass as lp
from wicket_sizer.sizing.nmos2_core import Density, SizingError

INPUTS = lp.read_inputs(ROOT / "designs" / "lowpass.toml")
# One density of the committed choices, its ID/W set here (uA/um, near the sizing corner's tables): pfets
# 0.25, pair 0.48, sinks 4.7, so that I1 = 10 uA is 4 pfet fingers of 10 um (unit 2.5 uA), M1/M2 20.8 um, M4 4.26 um.
DENSITY = Density(4.0, 2.0, 3.0, 9.0, 12.25, 3.5, 0.25e-6, 10e-6 / 20.8, 20e-6 / 4.26)


def candidate(k: float = 1.125) -> lp.Candidate:
    return lp.Candidate(DENSITY, 4, k, 31.0, 27.0)


def test_mbq_and_mq_are_k_times_mb3_and_m3():
    # Hand figures: MB3 carries I3 = 40 uA in 16 fingers of the 2.5 uA unit; k = 1.125 gives MBQ 18 fingers
    # (180 um); M3 is 2 fingers of M4's 4.26 um (Eq. 2.76, I3 = 2 (I1 + I2)), MQ 2 fingers of 1.125 x 4.26 =
    # 4.79 um, L 3 um as M3.
    d = lp.draw_point(candidate(), INPUTS.choices).design
    assert (d.fets["MB3"].nf, d.fets["MBQ"].nf, d.fets["MBQ"].w_um) == (16, 18, 180.0)
    assert (d.fets["M3"].nf, d.fets["M3"].w_um) == (2, 8.52)
    assert (d.fets["MQ"].nf, d.fets["MQ"].w_um, d.fets["MQ"].l_um) == (2, 9.58, 3.0)


def test_a_k_of_no_whole_finger_count_is_refused():
    # k = 1.1 of MB3's 16 fingers is 17.6 fingers.
    with pytest.raises(SizingError, match="no whole finger count"):
        lp.draw_point(candidate(1.1), INPUTS.choices)


class SquareLaw:
    """A device of drain current K (VGS - VT)^2 in saturation, whatever VDS and VSB."""
    def __init__(self, k_a_per_v2: float, vt_v: float):
        self.k, self.vt = k_a_per_v2, vt_v

    def current_a(self, vgs, vds, vsb):
        return self.k * max(vgs - self.vt, 0.0) ** 2


def test_thd_prediction_against_the_square_law_by_hand():
    # Case: M2 of K = 100 uA/V^2, VT 0.7 V, at VGS = 1.0 V (V_ov 0.3 V); the error's peak v = 0.0709 V (|1 - H| of a
    # Butterworth at f_c/10 times 0.5 V); H = 1 at every harmonic. Hand figure: the second harmonic of
    # K (V_ov + v cos)^2 is K v^2/2 over the fundamental's 2 K V_ov v, referred to the input v^2/(4 V_ov) = 4.189 mV;
    # no higher harmonics; against 0.5 V: -41.54 dB. Tolerance 0.01 dB.
    op = type("Op", (), {"nodes_v": {"v2": 0.9, "v3": 1.5}})()
    got = lp._thd_db(SquareLaw(100e-6, 0.7), op, 1.9, 0.0709, [1.0] * lp.THD_HARMONICS, 0.5)
    assert got == pytest.approx(20 * math.log10(0.0709 ** 2 / (4 * 0.3) / 0.5), abs=0.01)


def test_thd_prediction_scales_with_the_error_squared():
    # Hand figure: twice the error, four times the second harmonic at the same output: +12.04 dB.
    op = type("Op", (), {"nodes_v": {"v2": 0.9, "v3": 1.5}})()
    one = lp._thd_db(SquareLaw(100e-6, 0.7), op, 1.9, 0.03, [1.0] * lp.THD_HARMONICS, 0.5)
    two = lp._thd_db(SquareLaw(100e-6, 0.7), op, 1.9, 0.06, [1.0] * lp.THD_HARMONICS, 0.5)
    assert two - one == pytest.approx(20 * math.log10(4), abs=0.01)


def figures(q_lo: float, q_hi: float) -> dict:
    base = {"ibias_ua": 10.0, "q_p": 0.7, "stop_db": -40.0, "gain_min": 0.99, "gain_max": 1.0, "thd_db": -60.0,
            "idd_ua": 100.0}
    return {"lo": dict(base, q_p=q_lo), "hi": dict(base, q_p=q_hi)}


@pytest.mark.parametrize("first, second, where", [((0.655, 0.7), (0.7, 0.65), "b (hi)"),
                                                  ((0.65, 0.7), (0.7, 0.655), "a (lo)")])
def test_a_miss_is_named_at_its_worst_place_in_either_order(first, second, where):
    # Targets: q_p_min 0.66. Case: 0.655 and 0.65 at two places, in both orders. Hand figure: the miss is 0.01 at
    # the place of 0.65.
    got = lp.misses({"a": figures(*first), "b": figures(*second)}, INPUTS.targets)
    assert [(t, w) for t, w, _ in got] == [("q_p_min", where)]
    assert got[0][2] == pytest.approx(INPUTS.targets.q_p_min - 0.65)


def test_a_target_just_met_is_no_miss_and_an_untuned_cutoff_is_one():
    ok = figures(INPUTS.targets.q_p_min, INPUTS.targets.q_p_max)
    assert lp.misses({"a": ok}, INPUTS.targets) == []
    got = lp.misses({"a": {"lo": ok["lo"], "hi": {"error": "out of reach"}}}, INPUTS.targets)
    assert got == [("tuning", "a (hi)", math.inf)]


def test_proof_misses_just_past_the_rows():
    # Rows: cutoff at most 1 %, q_p 0.64 to 0.78, stopband at most -35 dB. Case: 1.01 %, 0.7801, -34.99 dB.
    good = {"fc_err_pct": 0.1, "q_p": 0.7, "stop_db": -40.0, "ibias_ua": 5.0}
    proof = {"x": {"lo": dict(good, fc_err_pct=1.01), "hi": dict(good, q_p=0.7801, stop_db=-34.99)}}
    got = {r: (w, b) for r, w, b in lp.proof_misses(proof)}
    assert got["cutoff (max)"][0] == "x (lo)" and got["cutoff (max)"][1] == pytest.approx(0.01)
    assert got["q_p (max)"][1] == pytest.approx(1e-4) and got["stopband (max)"][1] == pytest.approx(0.01)
    assert lp.proof_misses({"x": {"lo": good, "hi": good}}) == []


def test_the_kit_refuses_a_geometry_and_takes_another(tmp_path):
    # Case: the kit's 5 V nfet of 2 fingers, 6 um in all at L = 3 um, at tt_m40_3v0: BSIM4's parameter check finds
    # a negative Pclm in its bin (seen while sizing); 8.52 um in 2 fingers is taken.
    from wicket_sizer.design import Fet
    c = load_corners(lp.LIMITS)["tt_m40_3v0"]
    bad = lp._kit_one((Fet("M3", "nfet", 6.0, 3.0, 2), c, tmp_path / "bad"))
    assert bad is not None and "M3" in bad and "tt_m40_3v0" in bad
    assert lp._kit_one((Fet("M3", "nfet", 8.52, 3.0, 2), c, tmp_path / "good")) is None


def test_the_committed_design_point_and_its_schematic():
    # The generated point reads; its schematic has M1's gate on OUT, MQ a diode at v3, MBQ gated by IBIAS into v3,
    # C1 at OUT and C3 at v3 (MIMs, top plate first), and no CC or RZ.
    point = load_lowpass_design(LOWPASS_POINT)
    text = render_lowpass_cell(point)
    lines = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln.startswith("X")}
    assert lines["XM1"][1:5] == ["v4", "OUT", "v2", "VSS"]
    assert lines["XMQ"][1:5] == ["v3", "v3", "VSS", "VSS"]
    assert lines["XMBQ"][1:5] == ["v3", "IBIAS", "VDD", "VDD"]
    assert lines["XC1"][1:3] == ["OUT", "VSS"] and lines["XC3"][1:3] == ["v3", "VSS"]
    assert "XCC" not in lines and "XRZ" not in lines
    assert text.splitlines()[0].startswith("* Generated by `wicket-sizer netlist`")


def test_a_garbled_design_point_is_refused(tmp_path):
    data = json.loads(LOWPASS_POINT.read_text())
    cases = [("MQ", {"kind": "nfet", "w_um": 9.58, "l_um": 2.0, "nf": 2}, "M3's length"),
             ("C3", None, "devices.C3"), ("MBQ", {"kind": "nfet", "w_um": 180.0, "l_um": 4.0, "nf": 18}, "kind")]
    for name, entry, says in cases:
        bad = json.loads(json.dumps(data))
        if entry is None:
            del bad["devices"][name]
        else:
            bad["devices"][name] = entry
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(bad))
        with pytest.raises(DesignError, match=says):
            load_lowpass_design(path)
    with pytest.raises(DesignError, match="not found"):
        load_lowpass_design(tmp_path / "none.json")


@pytest.mark.xfail(strict=True, reason="listed miss (design review DR-92): the tuning law is 16 to 19 % above the "
                                       "tune bench's IBIAS at the six -40 C points at 5 MHz of the committed point")
def test_the_tuning_law_within_ten_percent_of_the_proof_at_every_point():
    # Case: the committed design point's predictions against its proof (the tune bench on its schematic at the 13
    # corners, both cutoffs). Bound: the engine's tuning law within 10 % of the bench's tuned IBIAS (issue 33).
    data = json.loads(LOWPASS_POINT.read_text())
    off = {(c, t): data["predictions"][c][t]["ibias_ua"] / f["ibias_ua"] - 1
           for c, by in data["proof"].items() for t, f in by.items()}
    assert len(off) == 26
    assert max(abs(v) for v in off.values()) <= 0.10, sorted(off.items(), key=lambda kv: -abs(kv[1]))[:6]


def test_the_tuning_law_holds_ten_percent_where_it_is_not_a_listed_miss():
    # The other 20 points of the committed point: within 10 % (the listed miss above names the six it misses).
    data = json.loads(LOWPASS_POINT.read_text())
    off = {(c, t): data["predictions"][c][t]["ibias_ua"] / f["ibias_ua"] - 1
           for c, by in data["proof"].items() for t, f in by.items()}
    rest = {k: v for k, v in off.items() if not (k[0].split("_")[1] == "m40" and k[1] == "lo")}
    assert len(rest) == 20 and max(abs(v) for v in rest.values()) <= 0.10
