"""The thd row: its bench, reduction and post script (tran bench, measure.thd_db, python -m wicket_sizer.thd).

1. The reduction on records written with numpy: harmonics of known amplitude and phase, so the hand figure is the
   definition itself; the settling check; every garbled input, which must raise, and the post's exit code on it.
2. The tran bench in ngspice on stand-in cells whose distortion follows in closed form, the post reading its files.
3. The real schematic at ss_125_3v0: against ngspice's own `fourier` command in the same run, and against a run with
   half the step and a tenth of the tolerance.
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, lowpass_standin, run_ngspice, run_ngspice_raw
from wicket_sizer import thd
from wicket_sizer.corners import corner, header, pdk_root
from wicket_sizer.design import load_design, load_spec
from wicket_sizer.measure import MeasureError, harmonic_amplitudes, harmonic_drift, thd_db
from wicket_sizer.netlist import render_benches

SPEC = ROOT / "designs" / "follower.toml"
MID_V = load_spec(SPEC)["_window"].at("mid")
F0_HZ = 1e6
S = 512                      # samples a period, as the bench writes them


def record(harmonics: dict, f0_hz=F0_HZ, s=S, periods=8, t0_s=4e-6, extra=None):
    """What the bench writes: periods x s + 1 uniform samples from t0 (both ends), MID_V plus
    sum of A sin(2 pi k f0 t + phi) over harmonics {k: (A, phi)}, plus extra(t) if given."""
    t = t0_s + np.arange(periods * s + 1) / (f0_hz * s)
    v = MID_V + sum(a * np.sin(2 * np.pi * k * f0_hz * t + phi) for k, (a, phi) in harmonics.items())
    return t, v + (extra(t) if extra else 0.0)


def hand_db(a1, *others):
    return 20 * math.log10(math.sqrt(sum(a * a for a in others)) / a1)


# ---------------------------------------------------------------------------------------------------------------
# 1. The reduction


@pytest.mark.parametrize("target_db", [-49.9, -50.1], ids=["just past the -50 dB bar", "just inside it"])
def test_thd_just_either_side_of_the_bar(target_db):
    # Case: 0.5 V at f0 and one harmonic (the second) 0.5 x 10^(target/20): -49.9 dB fails the row, -50.1 dB meets
    # it. Hand figure: target_db. Tolerance 1e-6 dB (one DFT of whole periods: float rounding only).
    t, v = record({1: (0.5, 0.0), 2: (0.5 * 10 ** (target_db / 20), 0.3)})
    got = thd_db(t, v, F0_HZ, 4)
    assert got == pytest.approx(target_db, abs=1e-6)
    assert (got > -50.0) == (target_db > -50.0)


@pytest.mark.parametrize("parts", [
    {1: (0.5, 0.0), 2: (4e-4, 0.0), 3: (3e-4, 1.0)},
    {1: (0.5, 0.0), 3: (4e-4, 2.5), 2: (3e-4, -1.0)},
    {1: (0.5, 0.7), 5: (3e-4, 0.0), 9: (4e-4, 3.0)},
    {1: (0.5, 0.0), 10: (5e-4, 0.2)},
], ids=["HD2 > HD3", "HD3 > HD2, phases moved", "HD5 and HD9", "HD10 alone"])
def test_thd_whatever_the_harmonics_order_and_phase(parts):
    # Case: the same root sum of squares, 5e-4 V against 0.5 V, carried by different harmonics at different phases.
    # Hand figure: 20 log10(5e-4 / 0.5) = -60 dB in every case. Tolerance 1e-6 dB.
    t, v = record(parts)
    assert thd_db(t, v, F0_HZ, 4) == pytest.approx(-60.0, abs=1e-6)


def test_thd_counts_harmonics_up_to_the_last_asked_for():
    # Case: HD2 of 5e-4 V and HD11 of 5e-4 V on 0.5 V. Hand figures: -60 dB with harmonics 2 to 10 (HD11 left
    # out), -56.99 dB (sqrt(2) x 1e-3) with 2 to 11. Tolerance 1e-6 dB.
    t, v = record({1: (0.5, 0.0), 2: (5e-4, 0.0), 11: (5e-4, 0.0)})
    assert thd_db(t, v, F0_HZ, 4, harmonics=10) == pytest.approx(-60.0, abs=1e-6)
    assert thd_db(t, v, F0_HZ, 4, harmonics=11) == pytest.approx(hand_db(0.5, 5e-4, 5e-4), abs=1e-6)


def test_thd_reads_the_last_periods_only():
    # Case: 8 periods whose first 4 carry HD2 of 5e-3 V and whose last 4 carry 5e-4 V (each a whole-period piece).
    # Hand figures: -60 dB over the last 4 periods, -40 dB over the 4 before; the drift is 4.5e-3 / 0.5 = 9e-3.
    t, v = record({1: (0.5, 0.0)})
    late = t >= t[0] + 4 / F0_HZ - 0.5 / (F0_HZ * S)
    v = v + np.where(late, 5e-4, 5e-3) * np.sin(4 * np.pi * F0_HZ * t)
    assert thd_db(t, v, F0_HZ, 4) == pytest.approx(-60.0, abs=1e-6)
    before = harmonic_amplitudes(t, v, F0_HZ, 4, skip_periods=4)
    assert hand_db(abs(before[0]), *np.abs(before[1:])) == pytest.approx(-40.0, abs=1e-6)
    assert harmonic_drift(t, v, F0_HZ, 4) == pytest.approx(9e-3, rel=1e-6)


@pytest.mark.parametrize("d2, d3", [(2e-5, 1e-5), (1e-5, 2e-5)], ids=["HD2 moves most", "HD3 moves most"])
def test_drift_is_the_largest_change_of_any_harmonic(d2, d3):
    # Case: from the first 4 periods to the last 4, HD2 grows by d2 and HD3 by d3 (V), on 0.5 V. Hand figure:
    # max(d2, d3) / 0.5 = 4e-5 in either order. Tolerance 1e-6 relative.
    t, v = record({1: (0.5, 0.0), 2: (1e-4, 0.0), 3: (1e-4, 0.0)})
    late = t >= t[0] + 4 / F0_HZ - 0.5 / (F0_HZ * S)
    w = 2 * np.pi * F0_HZ * t
    v = v + np.where(late, 1.0, 0.0) * (d2 * np.sin(2 * w) + d3 * np.sin(3 * w))
    assert harmonic_drift(t, v, F0_HZ, 4) == pytest.approx(4e-5, rel=1e-6)


def exp_drift(a_v, tau_s, a1_v=0.5, periods=4, t1_s=4e-6):
    """The drift that a_v exp(-t/tau) puts on a_v1 at f0: its harmonic k over a window of W = periods/f0 from t_a is
    (2/W) a_v exp(-t_a/tau) (1 - exp(-W/tau)) / (1/tau + j k w0); the change from t_a = t1 to t1 + W, largest at
    k = 1, over a_v1."""
    w_s, w0 = periods / F0_HZ, 2 * math.pi * F0_HZ
    per = (2 / w_s) * a_v * (1 - math.exp(-w_s / tau_s)) / math.hypot(1 / tau_s, w0)
    return per * (math.exp(-t1_s / tau_s) - math.exp(-(t1_s + w_s) / tau_s)) / a1_v


@pytest.mark.parametrize("a_v", [4e-3, 10e-3], ids=["4 mV tail, settled enough", "10 mV tail, not settled"])
def test_drift_of_a_decaying_tail_either_side_of_the_post_bar(a_v):
    # Case: a clean 0.5 V sine plus a_v exp(-t / 5 us) from t = 0, recorded from 4 us to 12 us. Hand figure
    # (exp_drift): 8.7e-5 for 4 mV, under DRIFT_MAX = 1e-4; 2.17e-4 for 10 mV, past it. Tolerance 1 % (the DFT of
    # samples against the integral: a step of 1/512 of a period). The post refuses the second.
    t, v = record({1: (0.5, 0.0)}, extra=lambda t: a_v * np.exp(-t / 5e-6))
    got = harmonic_drift(t, v, F0_HZ, 4)
    assert got == pytest.approx(exp_drift(a_v, 5e-6), rel=0.01)
    assert (got > thd.DRIFT_MAX) == (a_v > 5e-3)


def garble(kind):
    t, v = record({1: (0.5, 0.0), 2: (5e-4, 0.0)})
    if kind == "nan":
        v[100] = np.nan
    elif kind == "short":
        t, v = t[:3 * S], v[:3 * S]
    elif kind == "jitter":
        t[200] += 1e-3 / (F0_HZ * S)
    elif kind == "falling":
        t = t[::-1].copy()
    elif kind == "shapes":
        v = v[:-1]
    elif kind == "flat":
        v = np.full_like(t, MID_V)
    return t, v


@pytest.mark.parametrize("kind, f0_hz, harmonics, match", [
    ("nan", F0_HZ, 10, "not finite"),
    ("short", F0_HZ, 10, "periods are needed"),
    ("jitter", F0_HZ, 10, "not uniformly sampled"),
    ("falling", F0_HZ, 10, "rise"),
    ("shapes", F0_HZ, 10, "as many values"),
    ("flat", F0_HZ, 10, "no fundamental"),
    ("good", F0_HZ * (1 + 1e-4), 10, "no whole fraction"),
    ("good", F0_HZ, 256, "can't hold harmonic 256"),
    ("good", -F0_HZ, 10, "not a positive frequency"),
], ids=["NaN", "3 periods", "one step off by 1e-3", "time falling", "one value short", "no signal",
        "f0 off by 1e-4", "harmonic at Nyquist", "negative f0"])
def test_thd_refuses_a_garbled_record(kind, f0_hz, harmonics, match):
    t, v = garble(kind)
    with pytest.raises(MeasureError, match=match):
        thd_db(t, v, f0_hz, 4, harmonics=harmonics)


def write_run(folder, t, v, f0_hz=F0_HZ, periods=8):
    """The two files the bench writes, in its format (wrdata with vector names, ngspice's echo)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / thd.SETUP).write_text(f"f_thd_hz {f0_hz:G} periods {periods}\n")
    rows = "".join(f" {a:.15e}  {b:.15e} \n" for a, b in zip(t, v))
    (folder / thd.DATA).write_text(" time                   v(out)                \n" + rows)
    return folder


def post(folder, via_env=True):
    """python -m wicket_sizer.thd as signoff runs it: from the project's root, the run's folder in SIGNOFF_DIR."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder)) if via_env else {k: v for k, v in os.environ.items()
                                                                     if k != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "wicket_sizer.thd"], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def test_post_prints_the_figure_from_the_runs_folder(tmp_path):
    # Case: the files of a run holding HD2 4e-4 V and HD3 3e-4 V on 0.5 V. Hand figure: -60 dB, printed as
    # `thd_db = -60` (6 digits), exit 0.
    t, v = record({1: (0.5, 0.0), 2: (4e-4, 0.0), 3: (3e-4, 1.0)})
    done = post(write_run(tmp_path, t, v))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["thd_db = -60"]


def test_post_fails_on_a_missing_file_and_with_no_folder(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 2 and "thd_db" not in done.stdout and "missing" in done.stderr
    done = post(tmp_path, via_env=False)
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr


def _setup_only(folder):
    (folder / thd.SETUP).unlink()


@pytest.mark.parametrize("edit, match", [
    (lambda f: (f / thd.DATA).unlink(), "thd_vout.txt is missing"),
    (_setup_only, "thd_setup.txt is missing"),
    (lambda f: (f / thd.SETUP).write_text("f_thd_hz 1E+06\n"), "garbled"),
    (lambda f: (f / thd.SETUP).write_text("f_thd_hz fast periods 8\n"), "garbled"),
    (lambda f: (f / thd.DATA).write_text((f / thd.DATA).read_text().replace("time", "t", 1)), "first line"),
    (lambda f: (f / thd.DATA).write_text((f / thd.DATA).read_text() + " 1.2e-05  1.9x\n"), "line 4099"),
    (lambda f: (f / thd.DATA).write_text((f / thd.DATA).read_text() + " 1.2e-05\n"), "line 4099"),
    (lambda f: (f / thd.DATA).write_text(" time v(out)\n"), "no samples"),
    (lambda f: (f / thd.SETUP).write_text("f_thd_hz 1E+06 periods 6\n"), "names 6"),
], ids=["no record", "no setup", "setup cut short", "setup garbled", "header renamed", "garbled value",
        "one column", "empty record", "periods disagree"])
def test_post_fails_on_a_garbled_run(tmp_path, capsys, edit, match):
    t, v = record({1: (0.5, 0.0), 2: (5e-4, 0.0)})
    edit(write_run(tmp_path, t, v))
    assert thd.main([str(tmp_path)]) == 2
    out = capsys.readouterr()
    assert "thd_db" not in out.out and match in out.err


@pytest.mark.parametrize("kind, match", [("nan", "not finite"), ("jitter", "not uniformly sampled")])
def test_post_fails_on_a_record_the_reduction_refuses(tmp_path, capsys, kind, match):
    t, v = garble(kind)
    write_run(tmp_path, t, v)
    assert thd.main([str(tmp_path)]) == 2
    out = capsys.readouterr()
    assert "thd_db" not in out.out and match in out.err


def test_post_fails_on_a_record_too_short_for_two_windows(tmp_path, capsys):
    # Case: 6 periods written, as the setup says: 4 to read and only 2 to compare with. Exit 2.
    t, v = record({1: (0.5, 0.0), 2: (5e-4, 0.0)}, periods=6)
    write_run(tmp_path, t, v, periods=6)
    assert thd.main([str(tmp_path)]) == 2
    assert "8 periods are needed" in capsys.readouterr().err


def test_post_refuses_an_output_that_has_not_settled(tmp_path):
    # Case: 10 mV exp(-t / 5 us) on the sine (drift 2.17e-4, past DRIFT_MAX 1e-4). Exit 2, "not settled".
    t, v = record({1: (0.5, 0.0)}, extra=lambda t: 10e-3 * np.exp(-t / 5e-6))
    done = post(write_run(tmp_path, t, v))
    assert done.returncode == 2 and "thd_db" not in done.stdout and "not settled" in done.stderr


# ---------------------------------------------------------------------------------------------------------------
# 2. The tran bench on stand-in cells


def header_params(vin_pp=1.0, f_thd=F0_HZ):
    return f".param vdd=3.0\n.param cl=1e-12\n.param vin_pp={vin_pp}\n.param f_thd={f_thd}\n.temp 27\n"


def bench() -> str:
    return render_benches(load_design(), load_spec(SPEC), SPEC)["tran"]


def run_tran(tmp_path, standin, vin_pp=1.0, f_thd=F0_HZ):
    """The bench behind the header signoff would give it, a stand-in in place of the cell; the post's figure and
    drift read from the files the run wrote."""
    deck = "* tran bench on a stand-in\n" + header_params(vin_pp, f_thd) + standin + bench().split("\n", 1)[1]
    run_ngspice(deck, tmp_path)
    return thd.figure(tmp_path)


def poly_standin(b: float, c: float) -> str:
    """Vout = Vin + b (Vin - mid)^2 + c (Vin - mid)^3: an ideal source, so CL does not load it."""
    x = f"(V(IN) - {MID_V})"
    return f"""
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
BOUT OUT VSS V = V(IN) + {b} * {x} * {x} + {c} * {x} * {x} * {x}
VB VDD IBIAS 1
.ends
"""


def poly_hand_db(b, c, a):
    """Vin = mid + A sin wt: b A^2 sin^2 = b A^2 / 2 (1 - cos 2wt) and c A^3 sin^3 = c A^3 (3 sin wt - sin 3wt) / 4,
    so V1 = A + 3 c A^3 / 4, V2 = b A^2 / 2, V3 = c A^3 / 4 and nothing above."""
    return hand_db(abs(a + 0.75 * c * a ** 3), b * a * a / 2, c * a ** 3 / 4)


@pytest.mark.parametrize("target_db", [-49.9, -50.1], ids=["just past the -50 dB bar", "just inside it"])
def test_bench_on_a_quadratic_standin_either_side_of_the_bar(tmp_path, target_db):
    # Case: Vout = Vin + b (Vin - mid)^2 with A = 0.5 V, so THD = HD2 = b A / 2; b = 4 x 10^(target/20), 0.012796
    # and 0.012504. Hand figures: -49.9 and -50.1 dB. Simulated, when this test was written: -49.9004 and -50.1004.
    # Tolerance 0.01 dB, a twentieth of the 0.2 dB between the two.
    b = 2 * 10 ** (target_db / 20) / 0.5
    got, drift = run_tran(tmp_path, poly_standin(b, 0.0))
    assert got == pytest.approx(poly_hand_db(b, 0.0, 0.5), abs=0.01)
    assert (got > -50.0) == (target_db > -50.0)
    assert drift < thd.DRIFT_MAX


@pytest.mark.parametrize("b, c", [(0.004, 0.02), (0.004, -0.02), (0.0, 0.04)],
                         ids=["HD2 and HD3", "HD3 of the other sign", "HD3 alone"])
def test_bench_on_quadratic_and_cubic_standins(tmp_path, b, c):
    # Case: both terms, and the cubic alone; hand figures (poly_hand_db): -55.946 dB, -55.881 dB (V1 = A + 3 c A^3 / 4
    # falls with c < 0) and -52.106 dB. Simulated, when this test was written: -55.947, -55.882 and -52.107 dB.
    # Tolerance 0.01 dB.
    got, _ = run_tran(tmp_path, poly_standin(b, c))
    assert got == pytest.approx(poly_hand_db(b, c, 0.5), abs=0.01)


def test_bench_follows_the_corners_vin_pp_and_f_thd(tmp_path):
    # Case: the same quadratic, b = 0.02, with vin_pp = 0.6 V and f_thd = 2.5 MHz in the header in place of 1 V
    # and 1 MHz. Hand figure: b A / 2 with A = 0.3 V, -50.458 dB (simulated -50.458 dB); the setup file names
    # 2.5 MHz. A bench that kept 1 Vpp would read -46.02 dB; one that kept 1 MHz would be refused (no whole number
    # of samples a period). Tolerance 0.01 dB.
    got, _ = run_tran(tmp_path, poly_standin(0.02, 0.0), vin_pp=0.6, f_thd=2.5e6)
    assert got == pytest.approx(poly_hand_db(0.02, 0.0, 0.3), abs=0.01)
    assert thd.read_setup(tmp_path / thd.SETUP) == (2.5e6, 8)


@pytest.mark.parametrize("f0_hz, q", [(100e6, 0.5), (5e6, 2.0)], ids=["100 MHz, Q 0.5", "5 MHz, Q 2, ringing"])
def test_bench_numerical_floor_on_a_linear_standin(tmp_path, f0_hz, q):
    # Case: a linear cell, with a transient to settle (the 5 MHz, Q 2 pair rings for about 0.1 us). Hand figure:
    # no harmonics at all. The bench's floor must lie far under the -50 dB row: below -90 dB. Read, when this test
    # was written: -185 dB (100 MHz, Q 0.5) and -165 dB (5 MHz, Q 2).
    got, drift = run_tran(tmp_path, lowpass_standin(f0_hz, q))
    assert got < -90.0
    assert drift < thd.DRIFT_MAX


def test_bench_refuses_a_standin_that_has_not_settled(tmp_path):
    # Case: Vout = Vin + 10 mV exp(-t / 5 us) (a slow tail, time from the run's start). Hand figure: drift 2.17e-4
    # (exp_drift), past DRIFT_MAX: the post gives no figure. Tolerance on the drift 1 %.
    standin = """
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
BOUT OUT VSS V = V(IN) + 10e-3 * exp(-time / 5e-6)
VB VDD IBIAS 1
.ends
"""
    with pytest.raises(thd.ThdError, match="not settled"):
        run_tran(tmp_path, standin)
    t, v = thd.read_record(tmp_path / thd.DATA)
    assert harmonic_drift(t, v, F0_HZ, 4) == pytest.approx(exp_drift(10e-3, 5e-6), rel=0.01)


def test_bench_without_its_cell_gives_no_figure(tmp_path):
    # Case: the bench with no cell to instantiate: ngspice fails, writes no record, and the post exits 2.
    deck = "* tran bench without a cell\n" + header_params() + bench().split("\n", 1)[1]
    run_ngspice_raw(deck, tmp_path)
    done = post(tmp_path)
    assert done.returncode == 2 and "thd_db" not in done.stdout


# ---------------------------------------------------------------------------------------------------------------
# 3. The real schematic against ngspice's fourier command


def read_fourier(text: str) -> tuple[float, list[float]]:
    """(THD in %, magnitudes of harmonics 0 to 10 in V) from ngspice's `fourier` table."""
    lines = text.splitlines()
    head = next(k for k, line in enumerate(lines) if line.startswith("Fourier analysis for v(out)"))
    thd_pct = float(lines[head + 1].split("THD:")[1].split("%")[0])
    start = next(k for k in range(head, len(lines)) if lines[k].startswith("--------")) + 1
    mags = []
    for k, line in enumerate(lines[start:start + 11]):
        words = line.split()
        assert int(words[0]) == k, line
        mags.append(float(words[2]))
    return thd_pct, mags


def schematic_run(tmp_path, corner_name: str, edit=lambda body: body):
    """The tran bench as rendered from the committed design point, on its schematic at a corner, the kit loaded as
    wicket_sizer.table.follower loads it; edit changes the bench's body. The run's folder holds the kit's own spinit as
    .spiceinit (ngbehavior=hsa), so the kit's models read as in signoff's runs (without it, the same deck reads
    1.5 dB lower at ss_125_3v0, 2.0 dB at tt_27_3v3). Returns the run's folder and ngspice's output."""
    from wicket_sizer.netlist import write_all
    views = tmp_path / "views"
    written = write_all(ROOT / "designs" / "wicket_follower.design.json", SPEC, views)
    netlist = next(p for p in written if p.suffix == ".spice")
    body = edit((views / "benches" / "tran.sp").read_text().split("\n", 1)[1])
    deck = "\n".join([f"* tran bench at {corner_name}", header(corner(corner_name)).rstrip(), f".include {netlist}",
                      body])
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text((pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit").read_text())
    text = run_ngspice(deck, run)
    assert "Compatibility modes selected: hs a" in text
    return run, text


def test_schematic_thd_against_ngspice_fourier(tmp_path):
    # Case: the committed design point's schematic at ss_125_3v0 (the corner of the largest THD on the schematic),
    # the tran bench as rendered, with ngspice's `fourier` over the last period of the same run (harmonics 0 to 10,
    # 1024 grid points) beside the post's DFT of the last 4 periods. Figures at the design point of commit 78a01be: post
    # -59.7990 dB; fourier 0.102343 % = -59.7988 dB; V1 0.500055 V against 0.500057 V; HD2, HD3 and HD4 (-59.91,
    # -78.14 and -80.08 dB re V1) within 0.005 % of fourier's, 3e-9 V. Tolerances: 0.01 dB on THD (a factor 2 is
    # 6 dB; HD3 or HD4 dropped moves it by 0.065 or 0.04 dB); 1e-4 on V1; 0.1 % (or 2e-8 V, if larger) on each of
    # HD2, HD3 and HD4. At the design point of the commit that sized it with the small-signal model (I3 240 uA):
    # post -59.9061 dB, fourier 0.101087 % = -59.9061 dB.
    four = "set nfreqs=11\nset fourgridsize=1024\nfourier $&fthd v(out)\nlinearize v(out)"

    def edit(body):
        assert body.count("linearize v(out)") == 1
        return body.replace("linearize v(out)", four)

    run, text = schematic_run(tmp_path, "ss_125_3v0", edit)
    got_db, drift = thd.figure(run)
    thd_pct, mags = read_fourier(text)
    assert got_db == pytest.approx(20 * math.log10(thd_pct / 100), abs=0.01)
    f0_hz, _ = thd.read_setup(run / thd.SETUP)
    t, v = thd.read_record(run / thd.DATA)
    ours = np.abs(harmonic_amplitudes(t, v, f0_hz, thd.PERIODS, thd.HARMONICS))
    assert ours[0] == pytest.approx(mags[1], rel=1e-4)
    for k in (2, 3, 4):
        assert ours[k - 1] == pytest.approx(mags[k], rel=1e-3, abs=2e-8), f"HD{k}"
    assert drift < thd.DRIFT_MAX


def test_schematic_thd_holds_with_half_the_step_and_a_tenth_of_reltol(tmp_path):
    # Case: the same corner with 1024 points a period in place of 512 and reltol 1e-6 in place of 1e-5. Hand
    # figure: the bench's own, -59.799 dB when this test was written; read -59.7987 dB. Tolerance 0.01 dB: what
    # the bench gives away to its step and tolerance, against the row's 50 dB. (A run at reltol 1e-2 read
    # -59.797 dB: the step, the largest ngspice takes, sets the accuracy here more than reltol does.)
    def finer(body):
        assert body.count("f_thd*512") == 2 and body.count("reltol=1e-5") == 1
        return body.replace("f_thd*512", "f_thd*1024").replace("reltol=1e-5", "reltol=1e-6")

    fine, _ = schematic_run(tmp_path / "fine", "ss_125_3v0", finer)
    bench_run, _ = schematic_run(tmp_path / "bench", "ss_125_3v0")
    assert thd.figure(fine)[0] == pytest.approx(thd.figure(bench_run)[0], abs=0.01)
