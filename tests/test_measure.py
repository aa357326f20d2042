"""The measurements of wicket_sizer/measure.py on synthetic responses of known form, computed with numpy.

Each case states the response, the hand figure (closed form), the figure the function reads from the samples,
and the tolerance with where it comes from. The frequency grid is the project's ac sweep (wicket_sizer.table.follower.AC_HZ): 50
points a decade from 1 kHz to 10 GHz; where a figure depends on where the grid falls, a grid shifted by half a
step (0.01 decade) is measured too. No ngspice run here.
"""

import math

import numpy as np
import pytest

from wicket_sizer import measure as me
from wicket_sizer.measure import MeasureError

# The project's grid: 10^(3 + k/50) Hz, k = 0..350; 10 MHz (k = 200) and 100 MHz (k = 250) are grid points.
F_HZ = np.logspace(3, 10, 351)
# The same grid shifted by half a step: 10 MHz and 100 MHz fall midway between two points.
F_HALF_HZ = np.logspace(3.01, 10.01, 351)


def lowpass1(f_hz, f0_hz):
    """1/(1 + j f/f0)."""
    return 1 / (1 + 1j * np.asarray(f_hz) / f0_hz)


def lowpass2(f_hz, f0_hz, q):
    """w0^2/(s^2 + s w0/Q + w0^2)."""
    s, w0 = 2j * np.pi * np.asarray(f_hz), 2 * np.pi * f0_hz
    return w0 * w0 / (s * s + s * w0 / q + w0 * w0)


def biquad(f_hz, c2, c1, c0, d1, d0):
    """(c2 s^2 + c1 s + c0)/(s^2 + d1 s + d0)."""
    s = 2j * np.pi * np.asarray(f_hz)
    return (c2 * s * s + c1 * s + c0) / (s * s + d1 * s + d0)


def notch(f_hz, fn_hz, q_pole, q_zero=math.inf):
    """(s^2 + s wn/Qz + wn^2)/(s^2 + s wn/Qp + wn^2): a dip at fn of depth Qp/Qz (0 for Qz = inf)."""
    s, wn = 2j * np.pi * np.asarray(f_hz), 2 * np.pi * fn_hz
    return (s * s + s * wn / q_zero + wn * wn) / (s * s + s * wn / q_pole + wn * wn)


# ---------------------------------------------------------------------------------------------------------------
# 1. bw_3db_hz


def test_bw_3db_of_a_first_order_lowpass():
    # Case: 1/(1 + j f/f0), f0 = 10 MHz, on the project's grid and on the half-step grid.
    # Hand figure: 10 MHz. The function's level is 3.00 dB below the first point, not 10 log10(2) = 3.0103 dB,
    # so the exact crossing is f0 sqrt(10^0.3 - 1) = 0.997628 f0 = 9.97628 MHz (-0.237 %; the first point's
    # own -4.3e-8 dB at 1 kHz moves it by 1e-8).
    # Interpolation error, linear in dB against log10 f: the curve y = -10 log10(1 + 10^(2v)), v = log10(f/f0),
    # has y'' = -20 ln10 x 2 z/(1 + z)^2 = -23.0 dB/decade^2 at z = (f/f0)^2 = 1 and slope -10 dB/decade there;
    # a step of h = 0.02 decade errs at most h^2/8 |y''| = 1.15e-3 dB, i.e. 1.15e-4 decade = 0.027 % in f.
    # Read: 9.97575 MHz on the project's grid (-0.005 % from 9.97628), 9.97367 MHz on the half-step grid (-0.026 %).
    # Tolerance: 0.5 % of 10 MHz (the 0.237 % plus the 0.027 %); and 0.03 % of 9.97628 MHz (the 0.027 %).
    exact_hz = 10e6 * math.sqrt(10 ** 0.3 - 1)
    for f in (F_HZ, F_HALF_HZ):
        got_hz = me.bw_3db_hz(f, lowpass1(f, 10e6))
        assert got_hz == pytest.approx(10e6, rel=0.005)
        assert got_hz == pytest.approx(exact_hz, rel=0.0003)


def test_bw_3db_of_a_shelf_just_past_3_db():
    # Case: a shelf (1 + j f/fz)/(1 + j f/fp), fp = 1 MHz, fz = fp/A: |H| falls from 1 to A at high frequency.
    # A = -2.99 dB: it never falls 3 dB (raises). A = -3.01 dB: it falls 3 dB far up the shelf, where
    # |H|^2 = (1 + f^2/fz^2)/(1 + f^2/fp^2) = L = 10^((H_dB(1 kHz) - 3)/10), so
    # f^2 = (L - 1)/(1/fz^2 - L/fp^2): hand figure 20.8045 MHz. Read: 20.8082 MHz (+0.017 %; the curve is
    # nearly flat there, so 1e-5 dB of interpolation error moves f the most). Tolerance 0.1 %.
    fp_hz = 1e6
    a = 10 ** (-2.99 / 20)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        me.bw_3db_hz(F_HZ, (1 + 1j * F_HZ / (fp_hz / a)) / (1 + 1j * F_HZ / fp_hz))
    a = 10 ** (-3.01 / 20)
    fz_hz = fp_hz / a
    h = (1 + 1j * F_HZ / fz_hz) / (1 + 1j * F_HZ / fp_hz)
    level = 10 ** ((20 * math.log10(abs(h[0])) - 3) / 10)
    hand_hz = math.sqrt((level - 1) / (1 / fz_hz ** 2 - level / fp_hz ** 2))
    assert hand_hz == pytest.approx(20.8045e6, rel=1e-5)
    assert me.bw_3db_hz(F_HZ, h) == pytest.approx(hand_hz, rel=0.001)


def test_bw_3db_raises_when_the_response_never_falls_3_db():
    # Case: a first-order lowpass at f0 = 100 GHz, beyond the sweep: 0.04 dB down at 10 GHz.
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        me.bw_3db_hz(F_HZ, lowpass1(F_HZ, 100e9))


# ---------------------------------------------------------------------------------------------------------------
# 2. pair_at_minus_90


@pytest.mark.parametrize("q", [0.7, 2.0])
def test_pair_at_minus_90_of_a_second_order_lowpass(q):
    # Case: w0^2/(s^2 + s w0/Q + w0^2), f0 = 100 MHz, Q = 0.7 and Q = 2, on the project's grid (100 MHz is a
    # grid point) and the half-step grid (100 MHz midway between 97.72 and 102.33 MHz).
    # Hand figures: the phase is -90 degrees at f0 exactly and |H(f0)| = Q; |H(1 kHz)| = 1 within 1e-9.
    # f_p: the phase is odd about f0 in log f (phase(f0 r) + phase(f0/r) = -180 degrees), so the chord through
    # the two points either side crosses -90 at f0 when f0 lies midway: read 100 MHz within 1e-9 on both grids.
    # Q_p: |H| is interpolated linear in dB against log f; the dB curve at f0 has y'' = -80 ln10 Q^2 =
    # -184.2 Q^2 dB/decade^2, so a step of h = 0.02 decade errs at most h^2/8 |y''| = 9.21e-3 Q^2 dB, 0.052 %
    # at Q = 0.7 and 0.425 % at Q = 2 (read: -0.052 % and -0.422 % on the half-step grid, 0 on the project's).
    # Tolerance: 0.5 % on each.
    for f in (F_HZ, F_HALF_HZ):
        f_p_hz, q_p = me.pair_at_minus_90(f, lowpass2(f, 100e6, q))
        assert f_p_hz == pytest.approx(100e6, rel=0.005)
        assert q_p == pytest.approx(q, rel=0.005)


def test_pair_at_minus_90_with_the_sweep_ending_either_side_of_f0():
    # Case: Q = 0.7, f0 = 100 MHz, on the half-step grid cut to end at 102.33 MHz (the first point past f0,
    # phase -91.8 degrees) and at 97.72 MHz (the last point before it, phase -88.2 degrees).
    # Hand figure: 100 MHz from the first; the second never reaches -90 degrees and raises.
    f = F_HALF_HZ[F_HALF_HZ < 103e6]
    assert me.pair_at_minus_90(f, lowpass2(f, 100e6, 0.7))[0] == pytest.approx(100e6, rel=0.005)
    f = F_HALF_HZ[F_HALF_HZ < 100e6]
    with pytest.raises(MeasureError, match="never reaches -90"):
        me.pair_at_minus_90(f, lowpass2(f, 100e6, 0.7))


def test_pair_at_minus_90_raises_on_a_first_order_lowpass():
    # Case: 1/(1 + j f/f0), f0 = 100 MHz: its phase is -89.43 degrees at 10 GHz and reaches -90 only at
    # infinite frequency. Figure: MeasureError.
    with pytest.raises(MeasureError, match="never reaches -90"):
        me.pair_at_minus_90(F_HZ, lowpass1(F_HZ, 100e6))


def test_pair_at_minus_90_raises_when_the_first_point_is_already_past():
    # Case: Q = 0.7, f0 = 100 MHz, the half-step grid from its first point past f0 (102.33 MHz, phase -91.8
    # degrees): the crossing lies before the sweep. Figure: MeasureError, not the first point as f_p.
    f = F_HALF_HZ[F_HALF_HZ > 100e6]
    with pytest.raises(MeasureError, match="first point"):
        me.pair_at_minus_90(f, lowpass2(f, 100e6, 0.7))


@pytest.mark.parametrize("q", [0.7, 2.0])
def test_pair_at_minus_90_of_an_inverted_lowpass_raises(q):
    # Case: -H, the lowpass of the tests above with its sense swapped. Hand figure: at 1 kHz,
    # -H = (-(1 - x^2) + j x/Q)/D with x = 1e-5, so its angle is 180 - 5.7e-4/Q degrees, just under 180;
    # phase[0]/360 is just under 0.5 and round() gives 0, so the function subtracts nothing and the phase runs
    # from 180 down towards 0 degrees (0.82 at 10 GHz for Q = 0.7): it never reaches -90. Figure: MeasureError,
    # never the 100 MHz of +H.
    h = -lowpass2(F_HZ, 100e6, q)
    assert 179.9 < math.degrees(np.angle(h[0])) < 180.0
    with pytest.raises(MeasureError, match="never reaches -90"):
        me.pair_at_minus_90(F_HZ, h)


# ---------------------------------------------------------------------------------------------------------------
# 3. biquad_fit

F_FIT_HZ = np.logspace(math.log10(40e6), math.log10(4e9), 101)  # one decade either side of 400 MHz


@pytest.mark.parametrize("q", [0.3, 0.8])
def test_biquad_fit_returns_the_pole_pair(q):
    # Case: (c2 s^2 + c1 s + c0)/(s^2 + s w0/Q + w0^2), f0 = 400 MHz, Q = 0.3 (two real poles) and Q = 0.8,
    # c2 = 0.4, c1 = 0.6 w0/Q, c0 = 0.77 w0^2, 101 points from 40 MHz to 4 GHz. Hand figures: f0 and Q (the
    # data are the model, so least squares returns them to rounding; read within 4e-15). Tolerance 0.1 %.
    w0 = 2 * math.pi * 400e6
    t = biquad(F_FIT_HZ, 0.4, 0.6 * w0 / q, 0.77 * w0 * w0, w0 / q, w0 * w0)
    f_p_hz, q_p = me.biquad_fit(F_FIT_HZ, t)
    assert f_p_hz == pytest.approx(400e6, rel=0.001)
    assert q_p == pytest.approx(q, rel=0.001)


@pytest.mark.parametrize("q", [0.3, 0.8])
def test_biquad_fit_of_eq_2_91_as_printed(q):
    # Case: Eq. 2.91 of Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology
    # (Section 2.8.3) in its printed form, (s^2 + a s + b)/(s^2 + 2 a s + b), with b = w0^2 and 2 a = w0/Q,
    # f0 = 400 MHz. Hand figures: f_p = sqrt(b)/(2 pi) = 400 MHz, Q_p = sqrt(b)/(2 a) = Q. Tolerance 0.1 %.
    w0 = 2 * math.pi * 400e6
    a, b = w0 / (2 * q), w0 * w0
    f_p_hz, q_p = me.biquad_fit(F_FIT_HZ, biquad(F_FIT_HZ, 1.0, a, b, 2 * a, b))
    assert f_p_hz == pytest.approx(400e6, rel=0.001)
    assert q_p == pytest.approx(q, rel=0.001)


def test_biquad_fit_raises_on_an_unstable_pair():
    # Case: w0^2/(s^2 - s w0/Q + w0^2), Q = 0.8, f0 = 400 MHz: negative damping, poles in the right half-plane.
    # The fit gives d1 = -w0/Q = -3.14e9 1/s. Figure: MeasureError. The same with s w0/Q and -w0^2 (d0 < 0, one
    # pole in the right half-plane) raises too.
    w0 = 2 * math.pi * 400e6
    with pytest.raises(MeasureError, match="no stable pole pair"):
        me.biquad_fit(F_FIT_HZ, biquad(F_FIT_HZ, 0.0, 0.0, w0 * w0, -w0 / 0.8, w0 * w0))
    with pytest.raises(MeasureError, match="no stable pole pair"):
        me.biquad_fit(F_FIT_HZ, biquad(F_FIT_HZ, 0.0, 0.0, w0 * w0, w0 / 0.8, -w0 * w0))


def test_biquad_fit_needs_five_points():
    # Case: the Q = 0.8 lowpass at 5 points (the least the fit takes: 5 unknowns) and at 4. Hand figure:
    # 400 MHz and 0.8 from 5 (tolerance 0.1 %); MeasureError from 4.
    w0 = 2 * math.pi * 400e6
    f = F_FIT_HZ[::25]
    t = biquad(f, 0.0, 0.0, w0 * w0, w0 / 0.8, w0 * w0)
    assert f.size == 5
    assert me.biquad_fit(f, t) == pytest.approx((400e6, 0.8), rel=0.001)
    with pytest.raises(MeasureError, match="5 or more"):
        me.biquad_fit(f[:4], t[:4])


# ---------------------------------------------------------------------------------------------------------------
# 4. least_magnitude_hz

F_LIN_HZ = np.arange(10, 301) * 1e7  # 100 MHz to 3 GHz in 10 MHz steps; 1 GHz is a grid point


def test_least_magnitude_at_a_notch():
    # Case: (s^2 + wn^2)/(s^2 + s wn/0.5 + wn^2). At fn = 1 GHz, a grid point: hand figure 1 GHz (|H| = 0 there).
    # At fn = 1.003 GHz, between points: |H| ~ |1 - (f/fn)^2|/2 near fn, 0.0060 at 1.00 GHz against 0.0140 at
    # 1.01 GHz and 0.0258 at 0.99 GHz: hand figure 1.00 GHz. Read: the grid frequency, exactly.
    assert me.least_magnitude_hz(F_LIN_HZ, notch(F_LIN_HZ, 1e9, 0.5)) == 1e9
    assert me.least_magnitude_hz(F_LIN_HZ, notch(F_LIN_HZ, 1.003e9, 0.5)) == 1e9


def test_least_magnitude_picks_the_deeper_of_two_dips_in_either_order():
    # Case: two notch sections in cascade, Qp = 1, at 500 MHz and 2 GHz, one 20 dB deep (Qz = 10) and one
    # 40 dB deep (Qz = 100); the other section adds 0.966 at each dip. |H| is 0.0966 and 0.00966 at the dips.
    # Hand figure: the deeper one's frequency, whether it comes second (2 GHz) or first (500 MHz).
    deeper_last = notch(F_LIN_HZ, 0.5e9, 1.0, 10.0) * notch(F_LIN_HZ, 2e9, 1.0, 100.0)
    deeper_first = notch(F_LIN_HZ, 0.5e9, 1.0, 100.0) * notch(F_LIN_HZ, 2e9, 1.0, 10.0)
    assert me.least_magnitude_hz(F_LIN_HZ, deeper_last) == 2e9
    assert me.least_magnitude_hz(F_LIN_HZ, deeper_first) == 0.5e9


def test_least_magnitude_just_inside_and_at_the_ends():
    # Case: the notch at the second grid point (110 MHz): hand figure 110 MHz. At the first point (100 MHz), and
    # monotone responses whose least is at an end (a lowpass: the last point; a highpass: the first): each
    # raises MeasureError, an end point being no dip.
    assert me.least_magnitude_hz(F_LIN_HZ, notch(F_LIN_HZ, 110e6, 0.5)) == 110e6
    with pytest.raises(MeasureError, match="end"):
        me.least_magnitude_hz(F_LIN_HZ, notch(F_LIN_HZ, 100e6, 0.5))
    with pytest.raises(MeasureError, match="end"):
        me.least_magnitude_hz(F_LIN_HZ, notch(F_LIN_HZ, 3e9, 0.5))
    with pytest.raises(MeasureError, match="end"):
        me.least_magnitude_hz(F_LIN_HZ, lowpass1(F_LIN_HZ, 1e9))
    with pytest.raises(MeasureError, match="end"):
        me.least_magnitude_hz(F_LIN_HZ, 1 - lowpass1(F_LIN_HZ, 1e9))


# ---------------------------------------------------------------------------------------------------------------
# 5. Garbled responses, for each function that reads one

GOOD = {
    "bw_3db_hz": (me.bw_3db_hz, F_HZ, lowpass2(F_HZ, 100e6, 0.7)),
    "pair_at_minus_90": (me.pair_at_minus_90, F_HZ, lowpass2(F_HZ, 100e6, 0.7)),
    "biquad_fit": (me.biquad_fit, F_FIT_HZ, lowpass2(F_FIT_HZ, 400e6, 0.8)),
    "least_magnitude_hz": (me.least_magnitude_hz, F_LIN_HZ, notch(F_LIN_HZ, 1e9, 0.5)),
}


def _set(a, k, v):
    a = a.copy()
    a[k] = v
    return a


def _swap(a, k):
    a = a.copy()
    a[k], a[k + 1] = a[k + 1], a[k]
    return a


GARBLES = {
    "NaN inside the response": lambda f, h: (f, _set(h, 20, complex(math.nan, 0.0))),
    "inf inside the response": lambda f, h: (f, _set(h, 20, complex(math.inf, 0.0))),
    "NaN inside the frequencies": lambda f, h: (_set(f, 20, math.nan), h),
    "frequencies not rising (two swapped)": lambda f, h: (_swap(f, 20), h),
    "a frequency repeated": lambda f, h: (_set(f, 21, f[20]), h),
    "frequencies falling (reversed)": lambda f, h: (f[::-1].copy(), h[::-1].copy()),
    "a first frequency of 0": lambda f, h: (_set(f, 0, 0.0), h),
    "shape mismatch (one value short)": lambda f, h: (f, h[:-1]),
    "two points": lambda f, h: (f[:2], h[:2]),
    "two-dimensional": lambda f, h: (f[:100].reshape(10, 10), h[:100].reshape(10, 10)),
}


@pytest.mark.parametrize("garble", list(GARBLES))
@pytest.mark.parametrize("name", list(GOOD))
def test_garbled_response_raises(name, garble):
    # Case: a response the function reads (control, no error), then the same with one fault. Figure: MeasureError.
    func, f, h = GOOD[name]
    func(f, h)
    with pytest.raises(MeasureError):
        func(*GARBLES[garble](f, h))


# ---------------------------------------------------------------------------------------------------------------
# 6. crossing

X = np.arange(301) * 0.01  # 0 to 3 in steps of 0.01


def test_crossing_of_a_line_from_either_end():
    # Case: y = x - 1.234 on the grid X, level 0, walking up from index 0 and down from index 300.
    # Hand figure: 1.234 (a line is interpolated exactly). Tolerance 1e-9.
    y = X - 1.234
    assert me.crossing(X, y, 0.0, 0, 1) == pytest.approx(1.234, abs=1e-9)
    assert me.crossing(X, y, 0.0, 300, -1) == pytest.approx(1.234, abs=1e-9)
    # From the middle (x = 2): walking down meets 1.234; walking up never crosses.
    assert me.crossing(X, y, 0.0, 200, -1) == pytest.approx(1.234, abs=1e-9)
    with pytest.raises(MeasureError, match="no crossing"):
        me.crossing(X, y, 0.0, 200, 1)


def test_crossing_finds_the_first_of_two_in_the_walk_direction():
    # Case: y = (x - a)(x - b), a = 0.755, b = 2.245, each root midway between grid points. Hand figure: the
    # chord across the root a between a - h/2 and a + h/2 (h = 0.01) crosses 0 at a + h^2/(4 (b - a)) =
    # 0.7550168, and at b - h^2/(4 (b - a)) = 2.2449832 for b: walking up gives the first, walking down the
    # second. Tolerance 1e-9 (the 1.68e-5 offset is 4 orders larger, so a swapped side fails).
    a, b, h = 0.755, 2.245, 0.01
    y = (X - a) * (X - b)
    assert me.crossing(X, y, 0.0, 0, 1) == pytest.approx(a + h * h / (4 * (b - a)), abs=1e-9)
    assert me.crossing(X, y, 0.0, 300, -1) == pytest.approx(b - h * h / (4 * (b - a)), abs=1e-9)


def test_crossing_raises_on_bad_input():
    # Case: the line of the first crossing test with one fault each. Figure: MeasureError.
    y = X - 1.234
    with pytest.raises(MeasureError, match="no crossing"):
        me.crossing(X, y, 5.0, 0, 1)  # level above every y
    with pytest.raises(MeasureError):
        me.crossing(X, y, 0.0, 0, 0)
    with pytest.raises(MeasureError):
        me.crossing(X, y, 0.0, 0, 2)
    with pytest.raises(MeasureError):
        me.crossing(X, y, 0.0, 300, -2)
    with pytest.raises(MeasureError):
        me.crossing(X, y[:-1], 0.0, 0, 1)
    with pytest.raises(MeasureError):
        me.crossing(X, y, 0.0, 301, -1)  # start one past the end
    with pytest.raises(MeasureError):
        me.crossing(X, y, 0.0, -1, 1)
    with pytest.raises(MeasureError, match="not finite"):
        me.crossing(X, _set(y, 150, math.nan), 0.0, 0, 1)


def test_crossing_raises_on_nan_in_x():
    # Case: the line y = x - 1.234 with x[123] (1.23) replaced by NaN, in the interval where the walk up from
    # index 0 meets the level. Figure: MeasureError (the module's rule: nothing that is not finite is read).
    with pytest.raises(MeasureError):
        me.crossing(_set(X, 123, math.nan), X - 1.234, 0.0, 0, 1)


# ---------------------------------------------------------------------------------------------------------------
# 7. gain_edges

VIN_V = 0.4 + np.arange(301) * 0.01  # the window bench's sweep: 0.4 to 3.4 V in 10 mV steps
GAIN_LO, GAIN_HI = 0.98, 1.01


def curve(b, c, sense=1):
    """vout = vin + sense b (vin - c)^2: central differences of a quadratic are exact, so the incremental gain
    at each point is 1 + 2 sense b (vin - c)."""
    return VIN_V + sense * b * (VIN_V - c) ** 2


def test_gain_edges_of_a_known_curve():
    # Case: b = 0.008 1/V, c = 1.902 V: gain = 1 + 0.016 (vin - 1.902), middle 1.9 V (gain 0.99997).
    # Hand figures: the gain is 0.98 at vin = c - 0.02/0.016 = 0.652 V and 1.01 at c + 0.01/0.016 = 2.527 V.
    # Last grid points inside: 0.66 V (gain 0.980128; 0.65 V gives 0.979968, just past the bar) and 2.52 V
    # (1.009888; 2.53 V gives 1.010048). The high side (0.618 V from c) is the narrow one. Tolerance 1e-9.
    lo_v, hi_v = me.gain_edges(VIN_V, curve(0.008, 1.902), GAIN_LO, GAIN_HI, 1.9)
    assert lo_v == pytest.approx(0.66, abs=1e-9)
    assert hi_v == pytest.approx(2.52, abs=1e-9)


def test_gain_edges_of_the_mirrored_curve():
    # Case: the curve of the test above mirrored about 1.9 V: c = 3.8 - 1.902 = 1.898 V and the gain falls,
    # 1 - 0.016 (vin - 1.898); now the low side is the narrow one. Hand figures: the mirror images of
    # (0.66, 2.52), i.e. (3.8 - 2.52, 3.8 - 0.66) = (1.28, 3.14) V: gain 1.009888 at 1.28 V (1.27 V: 1.010048)
    # and 0.980128 at 3.14 V (3.15 V: 0.979968). Tolerance 1e-9.
    lo_v, hi_v = me.gain_edges(VIN_V, curve(0.008, 1.898, -1), GAIN_LO, GAIN_HI, 1.9)
    assert lo_v == pytest.approx(1.28, abs=1e-9)
    assert hi_v == pytest.approx(3.14, abs=1e-9)


def test_gain_edges_at_the_sweep_ends():
    # Case: b = 0.008, c chosen so the low bar (c - 1.25 V) falls between the sweep's points 1 and 2
    # (c = 1.6655 V: bar at 0.4155 V), then between points 0 and 1 (c = 1.655 V: bar at 0.405 V). The gain is
    # known from point 1 on (central differences). Hand figures: low edge 0.42 V and high edge
    # c + 0.625 = 2.2905 -> 2.29 V; then MeasureError, the low edge not being in the sweep.
    assert me.gain_edges(VIN_V, curve(0.008, 1.6655), GAIN_LO, GAIN_HI, 1.9) == pytest.approx((0.42, 2.29), abs=1e-9)
    with pytest.raises(MeasureError, match="low end"):
        me.gain_edges(VIN_V, curve(0.008, 1.655), GAIN_LO, GAIN_HI, 1.9)


def test_gain_edges_raise_when_an_edge_is_not_in_the_sweep():
    # Case: b = 0.004 1/V, gain = 1 + 0.008 (vin - 1.902): the 0.98 bar is at 1.902 - 2.5 = -0.598 V, below the
    # sweep; the high edge, 1.902 + 1.25 = 3.152 V, is inside. Mirrored (c = 1.898 V, falling gain): the 0.98
    # bar is at 4.398 V, above the sweep. Figure: MeasureError naming the low end, then the high end.
    with pytest.raises(MeasureError, match="low end"):
        me.gain_edges(VIN_V, curve(0.004, 1.902), GAIN_LO, GAIN_HI, 1.9)
    with pytest.raises(MeasureError, match="high end"):
        me.gain_edges(VIN_V, curve(0.004, 1.898, -1), GAIN_LO, GAIN_HI, 1.9)


def test_gain_edges_raise_when_the_middle_is_outside():
    # Case: the curve of the first gain test with the middle at 0.5 V, where the gain is
    # 1 + 0.016 (0.5 - 1.902) = 0.97757 < 0.98. Figure: MeasureError.
    with pytest.raises(MeasureError, match="outside"):
        me.gain_edges(VIN_V, curve(0.008, 1.902), GAIN_LO, GAIN_HI, 0.5)


def test_gain_edges_raise_on_a_garbled_sweep():
    # Case: the curve of the first gain test with one fault each. Figure: MeasureError.
    vout = curve(0.008, 1.902)
    me.gain_edges(VIN_V, vout, GAIN_LO, GAIN_HI, 1.9)  # the sweep as built reads
    with pytest.raises(MeasureError):
        me.gain_edges(_swap(VIN_V, 100), vout, GAIN_LO, GAIN_HI, 1.9)  # vin not rising
    with pytest.raises(MeasureError):
        me.gain_edges(VIN_V[::-1].copy(), vout[::-1].copy(), GAIN_LO, GAIN_HI, 1.9)  # vin falling
    with pytest.raises(MeasureError):
        me.gain_edges(_set(VIN_V, 101, VIN_V[100]), vout, GAIN_LO, GAIN_HI, 1.9)  # a vin repeated
    with pytest.raises(MeasureError):
        me.gain_edges(VIN_V, vout[:-1], GAIN_LO, GAIN_HI, 1.9)
    with pytest.raises(MeasureError, match="not finite"):
        me.gain_edges(VIN_V, _set(vout, 150, math.nan), GAIN_LO, GAIN_HI, 1.9)
    with pytest.raises(MeasureError):
        me.gain_edges(VIN_V[:4], vout[:4], GAIN_LO, GAIN_HI, 0.42)


def test_gain_edges_raise_on_nan_in_vin():
    # Case: the curve of the first gain test with vin at the middle point (1.9 V, index 150) replaced by NaN.
    # Figure: MeasureError (the module's rule: nothing that is not finite is read); without the check np.argmin
    # would take the NaN as the point nearest the middle and both edges would come back as nan.
    with pytest.raises(MeasureError):
        me.gain_edges(_set(VIN_V, 150, math.nan), curve(0.008, 1.902), GAIN_LO, GAIN_HI, 1.9)


# ---------------------------------------------------------------------------------------------------------------
# A bench's printed figures


def test_read_points_in_order_and_refusals():
    # Case: three `bw_mhz = ...` lines between other lines; then two, a garbled one and an infinite one.
    text = "note\nbw_mhz = 6.1e+01\npsrr_db = 60\nbw_mhz = 7.5e+01\nbw_mhz = 7.0e+01\n"
    assert me.read_points(text, "bw_mhz") == [61.0, 75.0, 70.0]
    with pytest.raises(MeasureError, match="2 values"):
        me.read_points(text.replace("bw_mhz = 7.0e+01\n", ""), "bw_mhz")
    with pytest.raises(MeasureError, match="unparsed"):
        me.read_points(text.replace("7.0e+01", "seventy"), "bw_mhz")
    with pytest.raises(MeasureError, match="no figure"):
        me.read_points(text.replace("7.0e+01", "inf"), "bw_mhz")
