"""The q_p row of the lowpass: its post script (python -m wicket_sizer.pole_fit) and the pole pair's fit.

1. A second simulation: passive series-R, series-L, shunt-C lowpasses of known f0 and Q in ngspice, the deck writing
   tune_lo.txt and tune_hi.txt with the tune bench's wrdata columns and sweeps; hand figures from the elements.
2. The row's limits (0.64, 0.78): analytic responses just either side of each, written as wrdata writes them.
3. Responses and files that give no figure: the fit's refusals, and the post's exit code 2 with nothing printed.
4. The post on a good folder: two figures, tune_lo.txt's first.
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, figures, run_ngspice
from wicket_sizer import pole_fit
from wicket_sizer.pole_fit import PoleFitError, fit_pole_pair, read_response

FC_LO_HZ = 5e6             # the spec's fc_lo and fc_hi (signoff/lowpass.limits.toml)
FC_HI_HZ = 10e6
L_H = 1e-6                 # the RLC's inductor
HEADER = " frequency       hr              hi             \n"   # wrdata's line of names, as ngspice 45 writes it


def sweep(fc_hz, per_decade=40, start=0.01, stop=100.0):
    """The bench's `ac dec 40 fc/100 fc*100`: per_decade points a decade from start fc to stop fc, both ends."""
    decades = math.log10(stop / start)
    return fc_hz * start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def lowpass(f_hz, f0_hz, q, h0=1.0):
    """H(j f) = h0 w0^2 / (s^2 + s w0 / q + w0^2) (Section 2.8.3, Eq. 2.99's form)."""
    s = 2j * np.pi * f_hz
    w0 = 2 * np.pi * f0_hz
    return h0 * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def hand_f3db_hz(f0_hz, q):
    """|H|^2 = 1 / ((1 - u)^2 + u / q^2) = 1/2 with u = (f / f0)^2: u^2 - (2 - 1/q^2) u - 1 = 0, the root > 0."""
    b = 2 - 1 / q ** 2
    return f0_hz * math.sqrt((b + math.sqrt(b * b + 4)) / 2)


def write_response(path, f_hz, h, header=HEADER):
    """One file as wrdata writes it: the names, then frequency, Re and Im in 9 significant digits."""
    rows = "".join(f"{a: .8e} {b: .8e} {c: .8e} \n" for a, b, c in zip(f_hz, h.real, h.imag))
    path.write_text(header + rows)
    return path


def write_run(folder, q_lo=0.7, q_hi=1.5):
    """A run's two files: analytic lowpasses of unity gain with f0 on fc_lo and fc_hi, each on its cutoff's sweep."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, fc_hz, q in zip(pole_fit.FILES, (FC_LO_HZ, FC_HI_HZ), (q_lo, q_hi)):
        f = sweep(fc_hz)
        write_response(folder / name, f, lowpass(f, fc_hz, q))
    return folder


# ---------------------------------------------------------------------------------------------------------------
# 1. Passive RLC lowpasses in ngspice


def rlc(tag, f0_hz, q):
    """Series R and L from the ac 1 source, shunt C at out{tag}: H = 1 / (L C s^2 + R C s + 1), so
    w0 = 1 / sqrt(L C) and Q = sqrt(L / C) / R; C from f0, R from Q."""
    c_f = 1 / ((2 * math.pi * f0_hz) ** 2 * L_H)
    r_ohm = math.sqrt(L_H / c_f) / q
    return (f"V{tag} in{tag} 0 dc 0 ac 1\nR{tag} in{tag} m{tag} {r_ohm:.9g}\nL{tag} m{tag} out{tag} {L_H:g}\n"
            f"C{tag} out{tag} 0 {c_f:.9g}\n")


def write_block(tag, name, fc_hz):
    return (f"ac dec 40 {fc_hz / 100:g} {fc_hz * 100:g}\nlet hr = real(v(out{tag}))\nlet hi = imag(v(out{tag}))\n"
            f"wrdata {name} hr hi\n")


def test_rlc_lowpasses_in_ngspice(tmp_path, capsys):
    # Case: tune_lo.txt from an RLC with f0 = fc_lo = 5 MHz and Q = 0.707 (Butterworth), tune_hi.txt from one with
    # f0 = fc_hi = 10 MHz and Q = 1.5 (L = 1 uH; C = 1.01321 nF and 253.303 pF; R = 44.4355 and 41.8879 ohm), each
    # on the bench's sweep and columns. Hand figures: Q 0.707 and 1.5; f_c of the Butterworth 4.99924 MHz (its Q is
    # not quite 1/sqrt 2), within 1 % of f0; f_c of the Q 1.5 pair 14.2991 MHz (hand_f3db_hz); f_p on f0.
    # Simulated, when this test was written: Q 0.707000 and 1.50000, f_c 4.99920 and 14.2986 MHz, f_p 5.00000 and
    # 10.0000 MHz. Tolerances: 1 % on Q and on the Butterworth's f_c against f0; 0.1 % on f_c against the hand
    # figure (dB interpolated in log f over 1/40 decade); 1e-4 on f_p (the pair is exactly second order).
    deck = ("* passive RLC lowpasses of known Q: the q_p post's second simulation\n" + rlc("lo", FC_LO_HZ, 0.707)
            + rlc("hi", FC_HI_HZ, 1.5) + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + write_block("lo", "tune_lo.txt", FC_LO_HZ) + write_block("hi", "tune_hi.txt", FC_HI_HZ)
            + ".endc\n.end\n")
    run_ngspice(deck, tmp_path)
    assert (tmp_path / "tune_lo.txt").read_text().splitlines()[0].split() == ["frequency", "hr", "hi"]
    lo, hi = pole_fit.figures(tmp_path)
    assert lo["q_p"] == pytest.approx(0.707, rel=0.01)
    assert hi["q_p"] == pytest.approx(1.5, rel=0.01)
    assert lo["f3db_hz"] == pytest.approx(FC_LO_HZ, rel=0.01)
    assert lo["f3db_hz"] == pytest.approx(hand_f3db_hz(FC_LO_HZ, 0.707), rel=1e-3)
    assert hi["f3db_hz"] == pytest.approx(hand_f3db_hz(FC_HI_HZ, 1.5), rel=1e-3)
    assert lo["f_p_hz"] == pytest.approx(FC_LO_HZ, rel=1e-4)
    assert hi["f_p_hz"] == pytest.approx(FC_HI_HZ, rel=1e-4)
    assert lo["h0"] == pytest.approx(1.0, rel=1e-4) and lo["points"] >= pole_fit.MIN_POINTS
    assert pole_fit.main([str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["q_p"] == pytest.approx([lo["q_p"], hi["q_p"]], rel=1e-5)


# ---------------------------------------------------------------------------------------------------------------
# 2. The row's limits


@pytest.mark.parametrize("q, inside", [(0.6399, False), (0.6401, True), (0.7799, True), (0.7801, False)],
                         ids=["just under 0.64", "just over 0.64", "just under 0.78", "just over 0.78"])
def test_fit_either_side_of_the_rows_limits(tmp_path, q, inside):
    # Case: H0 = 1, f0 = fc_lo, Q 1e-4 past or short of a limit, written to tune_lo.txt in wrdata's 9 digits on the
    # bench's sweep and read back. Hand figure: q. Fitted, when this test was written: q to within 3e-10. Tolerance
    # 1e-4, half the 2e-4 between the two cases at a limit, so a limit check tells each side.
    f = sweep(FC_LO_HZ)
    got = fit_pole_pair(*read_response(write_response(tmp_path / "tune_lo.txt", f, lowpass(f, FC_LO_HZ, q))))
    assert got["q_p"] == pytest.approx(q, abs=1e-4)
    assert (0.64 <= got["q_p"] <= 0.78) == inside


@pytest.mark.parametrize("h0", [1.0, 0.93], ids=["unity gain", "H0 0.93"])
def test_fit_reads_q_whatever_the_dc_gain(h0):
    # Case: Q = 0.707, f0 = fc_hi, H0 = 1 and 0.93. Hand figures: Q 0.707, f_p 10 MHz, h0 = H0. Tolerance 1e-6.
    f = sweep(FC_HI_HZ)
    got = fit_pole_pair(f, lowpass(f, FC_HI_HZ, 0.707, h0))
    assert got["q_p"] == pytest.approx(0.707, abs=1e-6)
    assert got["f_p_hz"] == pytest.approx(FC_HI_HZ, rel=1e-6)
    assert got["h0"] == pytest.approx(h0, rel=1e-6)


# ---------------------------------------------------------------------------------------------------------------
# 3. What gives no figure


@pytest.mark.parametrize("make, match", [
    (lambda f: np.ones_like(f, dtype=complex), "no -3 dB point"),
    (lambda f: lowpass(f, 300 * FC_LO_HZ, 0.707), "no -3 dB point"),
    (lambda f: lowpass(f, FC_LO_HZ, -0.707), "not all positive"),
    (lambda f: -lowpass(f, FC_LO_HZ, 0.707), "not all positive"),
], ids=["flat", "cutoff past the sweep", "right-half-plane pair", "inverting"])
def test_fit_refuses_a_response(make, match):
    f = sweep(FC_LO_HZ)
    with pytest.raises(PoleFitError, match=match):
        fit_pole_pair(f, make(f))


def test_fit_refuses_a_sweep_that_stops_below_f_c():
    # Case: a Butterworth at 5 MHz swept from 50 kHz to 2.5 MHz only: |H| never reaches H_0 / sqrt 2.
    f = sweep(FC_LO_HZ, stop=0.5)
    with pytest.raises(PoleFitError, match="no -3 dB point"):
        fit_pole_pair(f, lowpass(f, FC_LO_HZ, 0.707))


@pytest.mark.parametrize("per_decade, start, stop, match", [
    (5, 0.01, 100.0, "fewer than 8"),
    (40, 0.5, 100.0, "does not hold the fit's band"),
    (40, 0.01, 2.0, "does not hold the fit's band"),
], ids=["5 points a decade", "sweep from f_c / 2", "sweep to 2 f_c"])
def test_fit_refuses_a_band_it_cannot_read(per_decade, start, stop, match):
    f = sweep(FC_LO_HZ, per_decade, start, stop)
    with pytest.raises(PoleFitError, match=match):
        fit_pole_pair(f, lowpass(f, FC_LO_HZ, 0.707))


def _replace_line(path, k, text):
    lines = path.read_text().splitlines(keepends=True)
    lines[k] = text
    path.write_text("".join(lines))


def _respond(name, h_of_f, stop=100.0):
    def edit(folder):
        f = sweep(FC_LO_HZ if name == "tune_lo.txt" else FC_HI_HZ, stop=stop)
        write_response(folder / name, f, h_of_f(f))
    return edit


@pytest.mark.parametrize("edit, match", [
    (lambda d: (d / "tune_lo.txt").unlink(), "tune_lo.txt is missing"),
    (lambda d: (d / "tune_hi.txt").unlink(), "tune_hi.txt is missing"),
    (lambda d: (d / "tune_lo.txt").write_text(""), "empty"),
    (lambda d: (d / "tune_hi.txt").write_text(HEADER), "no points"),
    (lambda d: _replace_line(d / "tune_lo.txt", 60, " 1.00000000e+06  9.9x  -1.0e-02 \n"), "not a number"),
    (lambda d: _replace_line(d / "tune_hi.txt", 60, " 1.00000000e+06  nan  -1.0e-02 \n"), "not finite"),
    (lambda d: _replace_line(d / "tune_hi.txt", 60, " 1.00000000e+06  9.9e-01 \n"), "fields"),
    (lambda d: (d / "tune_lo.txt").write_text("".join(
        " ".join(line.split()[:2]) + "\n" for line in (d / "tune_lo.txt").read_text().splitlines())),
     "no column 'hi'"),
    (_respond("tune_hi.txt", lambda f: np.ones_like(f, dtype=complex)), "tune_hi.txt: no -3 dB point"),
    (_respond("tune_lo.txt", lambda f: lowpass(f, FC_LO_HZ, 0.707), stop=0.5), "tune_lo.txt: no -3 dB point"),
    (_respond("tune_hi.txt", lambda f: lowpass(f, FC_HI_HZ, -0.707)), "tune_hi.txt: the fit"),
], ids=["no tune_lo", "no tune_hi", "empty", "names only", "garbled value", "NaN", "a value short",
        "no hi column", "flat", "sweep below f_c", "fit refused"])
def test_post_gives_no_figure_on_a_bad_run(tmp_path, capsys, edit, match):
    # Case: a good run's folder with one file spoilt. Exit 2, the reason on stderr, and no q_p line at all, not even
    # the other file's.
    edit(write_run(tmp_path))
    assert pole_fit.main([str(tmp_path)]) == 2
    out = capsys.readouterr()
    assert "q_p" not in out.out and match in out.err


def test_post_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pole_fit.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ---------------------------------------------------------------------------------------------------------------
# 4. The post on a good run


def test_post_prints_two_figures_lo_first(tmp_path, capsys):
    # Case: tune_lo.txt holds Q 0.7 at fc_lo, tune_hi.txt Q 1.5 at fc_hi. Hand figures: `q_p = 0.7` then
    # `q_p = 1.5`, exit 0. Tolerance 1e-6 (wrdata's 9 digits).
    assert pole_fit.main([str(write_run(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and all(line.startswith("q_p = ") for line in lines)
    assert figures("\n".join(lines))["q_p"] == pytest.approx([0.7, 1.5], abs=1e-6)


def test_post_as_signoff_runs_it(tmp_path):
    # Case: `python -m wicket_sizer.pole_fit` from the project's root with SIGNOFF_DIR the run's folder (Q 0.75 at
    # fc_lo, 0.66 at fc_hi). Hand figures: `q_p = 0.75` then `q_p = 0.66`, exit 0.
    env = dict(os.environ, SIGNOFF_DIR=str(write_run(tmp_path, 0.75, 0.66)))
    done = subprocess.run([sys.executable, "-m", "wicket_sizer.pole_fit"], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["q_p"] == pytest.approx([0.75, 0.66], abs=1e-6)
    assert len(done.stdout.splitlines()) == 2
