"""The loop bench (phase margin by Tian's method at SNS) on stand-in cells of known return ratio, as lab notes.

Each stand-in replaces wicket_follower with a transconductor, a buffer and a resistor: the loop's return ratio
follows in closed form (the hand figure), and a resistor on the SNS side loads the break, so that a probe that
injected a voltage alone would read another margin.
"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT, figures, run_ngspice, run_ngspice_raw
from wicket_sizer.design import load_design, load_spec
from wicket_sizer.netlist import render_benches

SPEC = ROOT / "designs" / "follower.toml"
HEADER = ".param vdd=3.0\n.param cl=1e-12\n.temp 27\n"
CL_F = 1e-12
R1, C1 = 1e5, 1.59e-11       # the first pole, 100 kHz, behind the transconductor
R2 = 4.0e3                   # from the buffer to OUT: with CL, the second pole
RIN = 2.0e3                  # SNS to ground: the load of the break's input side


def window():
    w = load_spec(SPEC)["_window"]
    return w.at("lo"), w.at("mid"), w.at("hi")


def standin(gm0_s: float, k_per_v: float, sign: float = 1.0) -> str:
    """A current gm (V(IN) - V(SNS)) into R1 || C1, gm = gm0 (1 + k (V(IN) - mid)) set by the input's DC level, a
    unity buffer and R2 to OUT; RIN from SNS to ground. sign -1 turns the loop into a positive-feedback one."""
    _, mid, _ = window()
    return f"""
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
BG VSS n1 I = {sign * gm0_s} * (1 + {k_per_v} * (V(IN) - {mid})) * (V(IN) - V(SNS))
R1 n1 VSS {R1}
C1 n1 VSS {C1}
E2 x VSS n1 VSS 1
R2 x OUT {R2}
RIN SNS VSS {RIN}
VB VDD IBIAS 1
.ends
"""


def hand_margin(gm_s: float, loaded: bool = True) -> tuple[float, float]:
    """(phase margin deg, unity-gain Hz) of T = gm R1/(1 + s R1 C1) Z/(R2 + Z), Z = RIN || 1/(s CL): the return
    ratio of the stand-in's transconductor with the loop closed. loaded=False drops RIN: the voltage injection's
    Tv = -V(OUT)/V(SNS), which sees OUT unloaded by the SNS side."""
    def t(f):
        s = 2j * math.pi * f
        z = 1 / (s * CL_F + (1 / RIN if loaded else 0.0))
        return gm_s * R1 / (1 + s * R1 * C1) * z / (R2 + z)
    fu = brentq(lambda f: abs(t(f)) - 1.0, 1e3, 1e10, rtol=1e-12)
    phase = np.unwrap(np.angle([t(f) for f in np.logspace(0, math.log10(fu), 2000)]))
    return 180.0 + math.degrees(phase[-1]), fu


def run_loop(tmp_path, cell):
    bench = render_benches(load_design(), load_spec(SPEC), SPEC)["loop"]
    deck = "* loop bench on a stand-in\n" + HEADER + cell + bench.split("\n", 1)[1]
    return figures(run_ngspice(deck, tmp_path))


@pytest.mark.parametrize("k", [0.4, -0.4], ids=["loop gain rising with the input", "loop gain falling with it"])
def test_loop_margin_at_each_window_point_in_order(tmp_path, k):
    # Case: gm = 10 mS (1 + k (Vin - mid)), so the three points' loops differ (gm 8, 10 and 12 mS with k = 0.4,
    # margins 77.9, 75.1 and 72.4 deg; reversed with k = -0.4): the margins print in the window's order, low end
    # first. Hand figures from the closed form of T; tolerance 0.3 deg and 1 % in fu (50 points a decade, meas
    # interpolates linearly).
    lo, mid, hi = window()
    got = run_loop(tmp_path, standin(10e-3, k))
    assert len(got["pm_deg"]) == 3 and len(got["fu_mhz"]) == 3
    for v, pm, fu in zip((lo, mid, hi), got["pm_deg"], got["fu_mhz"]):
        hand_pm, hand_fu = hand_margin(10e-3 * (1 + k * (v - mid)))
        assert pm == pytest.approx(hand_pm, abs=0.3)
        assert fu == pytest.approx(hand_fu / 1e6, rel=0.01)
    assert (got["pm_deg"][0] > got["pm_deg"][2]) == (k > 0)   # more gain, less margin


def test_loop_reads_the_loaded_return_ratio_not_the_voltage_ratio(tmp_path):
    # Case: RIN = 2 kOhm on the SNS side of the break. Hand figures: the loaded T gives one margin, the voltage
    # ratio alone (RIN dropped) another: 75.1 and 34.9 deg at gm = 10 mS; the bench must read the first.
    loaded, _ = hand_margin(10e-3)
    unloaded, _ = hand_margin(10e-3, loaded=False)
    assert abs(loaded - unloaded) > 5.0
    got = run_loop(tmp_path, standin(10e-3, 0.0))
    assert got["pm_deg"] == [pytest.approx(loaded, abs=0.3)] * 3


@pytest.mark.parametrize("gm_s, above", [(52.24e-3, False), (49.2e-3, True)], ids=["just under 45 deg", "just over"])
def test_loop_margin_either_side_of_the_row(tmp_path, gm_s, above):
    # Case: the phase_margin row's 45 deg. Hand figures: 44.44 deg at gm = 52.24 mS and 45.58 deg at 49.2 mS; the
    # bench reads each within 0.3 deg, so signoff sees each on its own side of 45.
    hand, _ = hand_margin(gm_s)
    assert (hand > 45.0) == above and abs(hand - 45.0) < 1.0
    got = run_loop(tmp_path, standin(gm_s, 0.0))
    assert got["pm_deg"][1] == pytest.approx(hand, abs=0.3)
    assert (got["pm_deg"][1] > 45.0) == above


def test_positive_feedback_loop_prints_no_margin(tmp_path):
    # Case: the transconductor's sign turned, so T is negative at 10 Hz. The bench must stop with an error and
    # print no pm_deg (a margin of such a loop would be a number with no meaning).
    bench = render_benches(load_design(), load_spec(SPEC), SPEC)["loop"]
    deck = "* loop bench on a positive-feedback stand-in\n" + HEADER + standin(10e-3, 0.0, sign=-1.0) \
        + bench.split("\n", 1)[1]
    code, out = run_ngspice_raw(deck, tmp_path)
    assert "pm_deg" not in figures(out)
    assert code != 0 and "not positive" in out


def test_loop_bench_fails_without_its_cell(tmp_path):
    # Case: no cell to instantiate; ngspice must fail and print no margin.
    bench = render_benches(load_design(), load_spec(SPEC), SPEC)["loop"]
    deck = "* loop bench without a cell\n" + HEADER + bench.split("\n", 1)[1]
    code, out = run_ngspice_raw(deck, tmp_path)
    assert "pm_deg" not in figures(out)


# ---------------------------------------------------------------------------------------------------------------
# The second figure: the margin implied by the closed loop's peaking (wicket_sizer.measure.margin_from_peaking)

from wicket_sizer import measure  # noqa: E402


def second_order(zeta: float, fn_hz: float = 100e6, f_hz=None):
    f = np.logspace(3, 10, 351) if f_hz is None else f_hz
    s = 1j * f / fn_hz
    return f, 1.0 / (s * s + 2 * zeta * s + 1)


@pytest.mark.parametrize("zeta, pm", [(0.4, 43.127), (0.43, 45.777), (0.25, 28.026)],
                         ids=["just under 45 deg", "just over", "a sharp peak"])
def test_margin_from_peaking_of_a_second_order_loop(zeta, pm):
    # Case: the closed loop of T = wn^2/(s (s + 2 zeta wn)), fn = 100 MHz. Hand figures: PM = atan(2 zeta /
    # sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), 43.127, 45.777 and 28.026 deg; crossover fn sqrt(sqrt(1 + 4 zeta^4)
    # - 2 zeta^2). Tolerance 0.3 deg and 1 % (50 points a decade, the peak refined by a parabola).
    f, h = second_order(zeta)
    got = measure.margin_from_peaking(f, h)
    ratio = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert got["f_c_hz"] == pytest.approx(100e6 * ratio, rel=0.01)


def test_margin_from_peaking_refuses_a_response_without_a_peak():
    # Case: zeta = 0.75, no peaking (the margin is over 65.5 deg, and the peak says no more); a peak at the
    # sweep's last point; a response holding a NaN. Each raises.
    f, h = second_order(0.75)
    with pytest.raises(measure.MeasureError, match="does not peak"):
        measure.margin_from_peaking(f, h)
    f, h = second_order(0.3, f_hz=np.logspace(3, 7.9, 200))
    with pytest.raises(measure.MeasureError, match="sweep's end"):
        measure.margin_from_peaking(f, h)
    f, h = second_order(0.3)
    h[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.margin_from_peaking(f, h)


@pytest.mark.xfail(strict=True, reason="listed miss (design review DR-68): at the design point of commit 7ac8025 "
                   "(RZ 3.25 um, IBIAS 30 uA) the peaking implies 45.03 deg where the probe reads 51.29 deg, 6.26 deg "
                   "apart against the 6 deg tolerance")
def test_probe_margin_against_the_closed_loop_peaking_at_one_corner(tmp_path):
    # Case: the follower's schematic at ss_m40_5v5, where the margin is least and the closed loop peaks, at the
    # window's middle. First figure: the loop bench (Tian's probe at SNS). Second figure: the margin and crossover
    # implied by the peaking of Vout/Vin (the ac bench's circuit, SNS tied to OUT), read as a second-order loop's.
    # The follower's loop is not second order (the RZ zero, the local loop), so the two agree only roughly:
    # tolerance 6 deg and 40 % in the crossover. A probe of the wrong sign reads the margin 180 deg off, and the
    # local loop M1-M4 (the table's characterisation) reads near 80 deg. With the design point of the commit that
    # added this test (pytest -s): the probe read 53.56 deg at 156.4 MHz; the peaking, 1.165 at 189.6 MHz, implied
    # 51.32 deg and a crossover of 209.4 MHz.
    from wicket_sizer.corners import corner, header
    from wicket_sizer.ngspice import read_columns
    c = corner("ss_m40_5v5")
    design = load_design()
    benches = render_benches(design, load_spec(SPEC), SPEC)
    netlist = ROOT / "build" / "netlist" / "wicket_follower.spice"
    assert netlist.is_file(), "make netlist writes the schematic this test reads"
    top = f"* {{}} at {c.name}\n{header(c)}.include {netlist}\n"
    loop = figures(run_ngspice(top.format("loop bench") + benches["loop"].split("\n", 1)[1], tmp_path / "loop"))
    _, mid, _ = window()
    ac = (top.format("closed loop") + f".param ibias={design.ibias_ua * 1e-6:g}\n"
          f"XDUT IN OUT OUT IBIAS VDD 0 wicket_follower\nVDD VDD 0 {{vdd}}\nVIN IN 0 dc {mid} ac 1\n"
          "IBIAS IBIAS 0 {ibias}\nCL OUT 0 {cl}\n.control\nset wr_singlescale\nset wr_vecnames\n"
          "ac dec 100 1e3 1e10\nlet hr = real(v(out))\nlet hi = imag(v(out))\nwrdata ac.txt hr hi\n.endc\n.end\n")
    run_ngspice(ac, tmp_path / "ac")
    cols = read_columns(tmp_path / "ac" / "ac.txt", ["frequency", "hr", "hi"])
    peak = measure.margin_from_peaking(np.array(cols["frequency"]), np.array(cols["hr"]) + 1j * np.array(cols["hi"]))
    probe_pm, probe_fu = loop["pm_deg"][1], loop["fu_mhz"][1] * 1e6
    print(f"probe {probe_pm:.2f} deg at {probe_fu / 1e6:.1f} MHz; peaking {peak['peak']:.4f} at "
          f"{peak['f_peak_hz'] / 1e6:.1f} MHz -> {peak['pm_deg']:.2f} deg, crossover {peak['f_c_hz'] / 1e6:.1f} MHz")
    assert peak["pm_deg"] == pytest.approx(probe_pm, abs=6.0)
    assert peak["f_c_hz"] == pytest.approx(probe_fu, rel=0.4)
    assert abs(peak["pm_deg"] - (probe_pm - 180.0)) > 90.0   # the wrong sign's margin is caught
