"""The dc and ac benches' own measurements, run on stand-in cells of known response in ngspice.

signoff judges the rows; these tests check what the benches print before it judges: the incremental gain at
21 points of the window, the largest supply current (-i(VDD), design review DR-11) and the -3 dB bandwidth.
Each stand-in replaces wicket_follower with ideal sources whose figures follow in closed form (the hand figures).
"""

import math
import tomllib

import pytest

from conftest import ROOT, figures, lowpass_standin, run_ngspice, run_ngspice_raw
from wicket_sizer.design import load_design, load_spec
from wicket_sizer.netlist import render_benches

SPEC = ROOT / "designs" / "follower.toml"
# signoff writes f_psrr at every corner; the ac bench's psrr line reads it.
HEADER = ".param vdd=3.0\n.param cl=1e-12\n.param f_psrr=1e6\n.temp 27\n"


def bench(name: str) -> str:
    design = load_design()
    return render_benches(design, load_spec(SPEC), SPEC)[name]


def window():
    w = tomllib.loads(SPEC.read_text())["window"]
    return w["vin_lo_v"], w["vin_hi_v"]


def dc_standin(a: float, b: float, c: float, i0_ua: float, di_ua_per_v: float) -> str:
    """Vout = a Vin + b (Vin - c)^2, so the gain is a + 2 b (Vin - c); the cell draws i0 + di (Vin - lo) from VDD
    besides the bias sink (the design point's IBIAS), which it feeds from VDD through a 1 V source."""
    lo, _ = window()
    return f"""
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
BOUT OUT VSS V = {a} * V(IN) + {b} * (V(IN) - {c}) * (V(IN) - {c})
BIDD VDD VSS I = {i0_ua}e-6 + {di_ua_per_v}e-6 * (V(IN) - {lo})
VB VDD IBIAS 1
.ends
"""


def run_bench(tmp_path, name, standin):
    """A bench's deck behind the header signoff would give it, with a stand-in in place of the cell."""
    deck = f"* {name} bench on a stand-in\n" + HEADER + standin + bench(name).split("\n", 1)[1]
    return figures(run_ngspice(deck, tmp_path))


def run_dc(tmp_path, standin):
    return run_bench(tmp_path, "dc", standin)


@pytest.mark.parametrize("b", [0.01, -0.01], ids=["least gain at the low end", "least gain at the high end"])
def test_dc_gain_min_and_max_at_either_end(tmp_path, b):
    # Case: gain = 1 + 2 b (Vin - c) with c the window's middle. Hand figures: the gain at the two ends,
    # 1 -+ b * 1.0 V; a central difference of a quadratic is exact, and the DC solution's own tolerance
    # (1 uV over a 10 mV difference) leaves 2e-4, a tenth of the 0.02 between the two figures.
    lo, hi = window()
    c = 0.5 * (lo + hi)
    got = run_dc(tmp_path, dc_standin(1.0, b, c, 100.0, 0.0))
    ends = sorted([1.0 + 2 * b * (lo - c), 1.0 + 2 * b * (hi - c)])
    assert got["gain_min"] == [pytest.approx(ends[0], abs=2e-4)]
    assert got["gain_max"] == [pytest.approx(ends[1], abs=2e-4)]


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["most current at the high end", "most current at the low end"])
def test_dc_supply_current_is_the_largest_draw_printed_positive(tmp_path, sign):
    # Case (DR-11): the cell draws 500 uA -> (571 uA at the design point's IBIAS of 30 uA) across the window plus
    # the bias sink fed from VDD, so 601 uA at one end, just past the 600 uA row. Hand figure: 601 uA whichever end;
    # ngspice's i(VDD) is negative, and a bench that took the raw value's largest would print -530 or -601.
    from wicket_sizer.design import load_design
    di = sign * (601.0 - 500.0 - load_design().ibias_ua)
    lo, hi = window()
    i0 = 500.0 if di > 0 else 500.0 - di * (hi - lo)
    got = run_dc(tmp_path, dc_standin(1.0, 0.0, 0.0, i0, di))
    assert got["idd_ua"] == [pytest.approx(601.0, abs=0.01)]


def test_dc_bench_fails_without_its_cell(tmp_path):
    # Case: a garbled input, the bench with no cell to instantiate. ngspice must fail, never print figures.
    deck = "* dc bench without a cell\n" + HEADER + bench("dc").split("\n", 1)[1]
    code, out = run_ngspice_raw(deck, tmp_path)
    assert "gain_min" not in figures(out) or code != 0
    assert "unknown subckt" in out.lower() or "error" in out.lower()


def test_the_tests_runner_fails_a_run_with_its_log_and_sets_no_wall_clock_limit(tmp_path):
    # Case: conftest's run_ngspice, which carries no time-out (design review DR-83), on a deck with no cell: the test
    # fails (pytest.fail), and its message holds ngspice's own error line.
    import inspect
    import conftest
    assert "timeout" not in inspect.getsource(conftest.run_ngspice_raw)
    deck = "* dc bench without a cell\n" + HEADER + bench("dc").split("\n", 1)[1]
    with pytest.raises(pytest.fail.Exception, match=r"(?is)ngspice failed.*unknown subckt"):
        run_ngspice(deck, tmp_path)


def ac_standin(f0_hz: float, q: float) -> str:
    """conftest's lowpass stand-in with a -60 dB supply coupling in series with the buffer, since the bench's psrr
    line has no dB figure for none."""
    return lowpass_standin(f0_hz, q, coupling=1e-3)


@pytest.mark.parametrize("q", [0.5, 1.5], ids=["Q 0.5, no peaking", "Q 1.5, 3.5 dB of peaking"])
def test_ac_bandwidth_of_a_known_second_order_lowpass(tmp_path, q):
    # Case: f0 = 100 MHz. Hand figure: f3/f0 = sqrt(1 - 1/(2Q^2) + sqrt((1 - 1/(2Q^2))^2 + 1)),
    # 0.6436 at Q = 0.5 and 1.4299 at Q = 1.5 (the peaked case crosses -3 dB on its falling side only).
    # Tolerance 1 % (50 points a decade, linear interpolation between them).
    a = 1 - 1 / (2 * q * q)
    hand_mhz = 100.0 * math.sqrt(a + math.sqrt(a * a + 1))
    got = run_bench(tmp_path, "ac", ac_standin(100e6, q))
    assert len(got["bw_mhz"]) == 3
    for value in got["bw_mhz"]:
        assert value == pytest.approx(hand_mhz, rel=0.01)


def window_standin(expr: str) -> str:
    return f"""
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
BOUT OUT VSS V = {expr}
VB VDD IBIAS 1
.ends
"""


def run_window(tmp_path, standin):
    return run_bench(tmp_path, "window", standin)


@pytest.mark.parametrize("b", [0.04, -0.04], ids=["gain over 1.01 at both ends", "gain under 0.98 at both ends"])
def test_window_edges_of_a_quadratic_gain(tmp_path, b):
    # Case: gain = 1 + 2 b (Vin - c), c the window's middle. With b = 0.04 the gain passes 1.01 at
    # c + 0.125 V and 0.98 at c - 0.25 V; with b = -0.04 the edges swap sides. The bench prints the last
    # 10 mV grid points inside; tolerance one grid step.
    lo, hi = window()
    c = 0.5 * (lo + hi)
    got = run_window(tmp_path, window_standin(f"V(IN) + {b} * (V(IN) - {c}) * (V(IN) - {c})"))
    up, down = (0.01 / (2 * abs(b)), 0.02 / (2 * abs(b)))  # distance to the 1.01 and 0.98 crossings
    edges = (c - down, c + up) if b > 0 else (c - up, c + down)
    assert got["window_lo_v"] == [pytest.approx(edges[0], abs=0.011)]
    assert got["window_hi_v"] == [pytest.approx(edges[1], abs=0.011)]
    assert got["window_v"] == [pytest.approx(edges[1] - edges[0], abs=0.021)]


@pytest.mark.parametrize("gain, inside", [(0.981, True), (0.979, False), (1.009, True), (1.011, False)])
def test_window_bar_just_inside_and_just_past(tmp_path, gain, inside):
    # Case: the gain is `gain` on a 0.2 V stretch above the middle, 1.0 elsewhere. Just inside a bar the window
    # spans the whole sweep's central run; just past it the window stops under the stretch (c + 0.1 V).
    lo, hi = window()
    c = 0.5 * (lo + hi)
    expr = f"V(IN) + {gain - 1} * min(max(V(IN) - {c + 0.1}, 0), 0.2)"
    got = run_window(tmp_path, window_standin(expr))
    if inside:
        assert got["window_hi_v"][0] > c + 0.5
    else:
        assert got["window_hi_v"][0] == pytest.approx(c + 0.1, abs=0.011)


def test_window_fails_without_its_cell(tmp_path):
    # Case: no cell to instantiate; ngspice must not print window figures.
    deck = "* window bench without a cell\n" + HEADER + bench("window").split("\n", 1)[1]
    _, out = run_ngspice_raw(deck, tmp_path)
    assert "window_v" not in figures(out)
