"""The lowpass's tune bench and its tuning routine (wicket_sizer/templates/bench_tune.sp.j2, lowpass_tune.sp.j2), as
lab notes, on a stand-in for wicket_lowpass: a gm-C biquad of behavioural transconductors whose gm is K times the
current drawn at IBIAS (gm = K IBIAS), C at each node (the load's 1 pF part of OUT's), Q set by a loss gm/Q at the
first node. Hand figures: H = gm^2 / (s^2 C^2 + s C gm/Q + gm^2), so f_0 = K IBIAS / (2 pi C); at Q = 1/sqrt 2 the
-3 dB frequency is f_0 and |H(10 f_0)| = 1/sqrt(1 + 10^4), -40.0 dB. The bench runs as signoff runs it, behind
the corner's parameters as .param lines."""

import math

import numpy as np
import pytest

from conftest import figures, run_ngspice
from wicket_sizer import pole_fit
from wicket_sizer.netlist import TUNE_SCAN, TUNE_STEPS, render_tune

C_F, CL_F = 12e-12, 1e-12


def standin(k_a_per_v_per_a: float, q: float) -> str:
    return f"""
.subckt wicket_lowpass IN OUT IBIAS VDD VSS
Vs VDD IBIAS 0
Ba VSS a I = {k_a_per_v_per_a:g} * i(Vs) * (V(IN) - V(OUT))
Bq a VSS I = {k_a_per_v_per_a / q:.9g} * i(Vs) * V(a)
Ca a VSS {C_F:g}
Bo VSS OUT I = {k_a_per_v_per_a:g} * i(Vs) * V(a)
Co OUT VSS {C_F - CL_F:g}
.ends
"""


def run(tmp_path, k: float, q: float = 1 / math.sqrt(2)) -> tuple[dict, str]:
    params = (".param vdd=3.3 cl=1e-12 fc_lo=5e6 fc_hi=10e6 ibias_min=1e-6 ibias_max=100e-6 vin_span=1.0 "
              "vin_pp=1.0")
    body = render_tune("wicket_lowpass", 1.9).split("\n", 1)[1]
    text = run_ngspice(f"* tune bench on a stand-in (tests/test_tune_bench.py)\n{params}\n{standin(k, q)}\n{body}",
                       tmp_path)
    return figures(text), text


def test_tuned_to_both_cutoffs(tmp_path):
    # Case: K = 40 A/V per A. Hand figures: IBIAS = 2 pi f_c C / K, 9.425 uA at 5 MHz and 18.850 uA at 10 MHz;
    # stop_db -40.0 dB; the post's q_p 0.7071. Tolerances: fc_err_pct under 0.01 % (the row allows 1 %), IBIAS
    # within 0.1 %, stop_db within 0.05 dB, q_p within 0.5 %.
    got, text = run(tmp_path, 40.0)
    assert len(got["fc_err_pct"]) == 2 and max(got["fc_err_pct"]) < 0.01
    for i_ua, fc in zip(got["ibias_ua"], (5e6, 10e6)):
        assert i_ua == pytest.approx(2 * math.pi * fc * C_F / 40.0 * 1e6, rel=1e-3)
    assert got["stop_db"] == pytest.approx([-40.0, -40.0], abs=0.05)
    q = [fit["q_p"] for fit in pole_fit.figures(tmp_path)]
    assert q == pytest.approx([1 / math.sqrt(2)] * 2, rel=5e-3)
    # The count: the scan's points at IBIAS = 1 uA x 100^(k/5) (1, 2.51, 6.31, 15.85, 39.8, 100 uA) up to the first
    # at or above the cutoff (the 4th for 9.42 uA, the 5th for 18.85 uA), TUNE_STEPS secant steps, and each cutoff's
    # reporting run: so many resets.
    assert TUNE_SCAN == 6
    assert text.count("Reset re-loads circuit") == (4 + TUNE_STEPS + 1) + (5 + TUNE_STEPS + 1)


def test_a_cutoff_the_range_cannot_reach_fails_the_row(tmp_path):
    # Case: K = 0.5 A/V per A: f_0 at 100 uA is 0.5 x 1e-4 / (2 pi 12 pF) = 663 kHz, under both cutoffs. Figure: no
    # point of the scan reaches the cutoff, so the routine ends at the range's top (ibias_ua 100) and fc_err_pct reads (5 MHz / 663 kHz - 1) = 654 % and 1408 %,
    # far past the cutoff row's 1 %.
    got, _ = run(tmp_path, 0.5)
    assert got["ibias_ua"] == pytest.approx([100.0, 100.0], rel=1e-6)
    f0 = 0.5 * 1e-4 / (2 * math.pi * C_F)
    assert got["fc_err_pct"] == pytest.approx([abs(f0 / 5e6 - 1) * 100, abs(f0 / 10e6 - 1) * 100], rel=1e-3)


def test_a_sharper_pair_is_read_by_the_post(tmp_path):
    # Case: Q = 1 in the stand-in. Hand figure: q_p 1.000 at both cutoffs (within 0.5 %), which the q_p row's
    # 0.78 fails; the routine still tunes f_-3dB (not f_0) onto each cutoff.
    got, _ = run(tmp_path, 40.0, q=1.0)
    assert max(got["fc_err_pct"]) < 0.01
    assert [fit["q_p"] for fit in pole_fit.figures(tmp_path)] == pytest.approx([1.0, 1.0], rel=5e-3)


def collapsing(tmp_path, collapse_a: float) -> dict:
    """The stand-in with K = 40 A/V per A whose gm collapses a thousandfold above IBIAS = collapse_a (a cell out of its
    headroom), tuned by the bench."""
    params = (".param vdd=3.3 cl=1e-12 fc_lo=5e6 fc_hi=10e6 ibias_min=1e-6 ibias_max=100e-6 vin_span=1.0 "
              "vin_pp=1.0")
    cell = standin(40.0, 1 / math.sqrt(2)).replace("i(Vs)", f"(i(Vs) < {collapse_a:g} ? i(Vs) : i(Vs) * 1e-3)")
    body = render_tune("wicket_lowpass", 1.9).split("\n", 1)[1]
    return figures(run_ngspice(f"* tune bench on a stand-in (tests/test_tune_bench.py)\n{params}\n{cell}\n{body}",
                               tmp_path))


def test_a_cell_that_fails_at_the_top_of_the_range_is_tuned_where_it_works(tmp_path):
    # Case: gm collapses above 50 uA, so f_-3dB at the range's top (100 uA) reads 0.053 MHz, under both cutoffs: a
    # routine that judged the range by its two ends would call both out of reach. The scan (1, 2.51, 6.31, 15.85,
    # 39.8 uA, ...) stops at 15.85 uA (8.4 MHz) for 5 MHz and at 39.8 uA (21.1 MHz) for 10 MHz, both under the
    # collapse. Hand figure: IBIAS 9.425 and 18.850 uA, within 0.1 %; fc_err_pct under 0.01 %.
    got = collapsing(tmp_path, 50e-6)
    for i_ua, fc in zip(got["ibias_ua"], (5e6, 10e6)):
        assert i_ua == pytest.approx(2 * math.pi * fc * C_F / 40.0 * 1e6, rel=1e-3)
    assert max(got["fc_err_pct"]) < 0.01


@pytest.mark.xfail(strict=True, reason="listed miss: a collapse inside the scan's interval that holds the crossing "
                                       "(30 uA, between the points 15.85 and 39.8 uA) hides the crossing at 18.85 uA "
                                       "from the scan, and the 10 MHz cutoff reads out of reach")
def test_a_collapse_inside_the_crossing_interval_is_missed(tmp_path):
    # Case: gm collapses above 30 uA. Hand figure: IBIAS 18.850 uA at 10 MHz. The scan reads 15.85 uA below the
    # cutoff and 39.8 uA (collapsed) below it too, so it finds no crossing and ends at the range's top.
    got = collapsing(tmp_path, 30e-6)
    assert got["ibias_ua"][1] == pytest.approx(2 * math.pi * 10e6 * C_F / 40.0 * 1e6, rel=1e-3)
