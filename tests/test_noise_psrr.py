"""The stretch rows psrr (the ac bench's psrr line) and output_noise (the noise bench), as lab notes.

First the unit of ngspice's integrated noise, on an RC whose kT/C is known. Then both benches on stand-in cells of
known supply coupling or known noise, each in place of wicket_follower behind the header signoff would give, and
without a cell, which must fail. Last, the follower's own noise on its schematic at tt_27_3v3 against a hand
estimate from its input pair.
"""

import json
import math

import pytest

from conftest import ROOT, figures, lowpass_standin, run_ngspice, run_ngspice_raw
from wicket_sizer import ngspice
from wicket_sizer.corners import corner, header
from wicket_sizer.design import load_design, load_spec
from wicket_sizer.netlist import render_benches, write_all
from wicket_sizer.table.follower import op_deck, read_op

SPEC = ROOT / "designs" / "follower.toml"
DESIGN = ROOT / "designs" / "wicket_follower.design.json"
K_J_PER_K = 1.380649e-23
T_300_K = 300.0
NOISE_BAND_HZ = (10.0, 1e8)   # the output_noise row: 10 Hz to 100 MHz


def bench(name: str) -> str:
    """The bench's text after its title line, as `wicket-sizer netlist` renders it."""
    return render_benches(load_design(), load_spec(SPEC), SPEC)[name].split("\n", 1)[1]


def stand_in_header(f_psrr_hz: float = 1e6) -> str:
    """What signoff writes before a bench: vdd and the corner's parameters; 26.85 C is 300 K."""
    return f".param vdd=3.0\n.param cl=1e-12\n.param f_psrr={f_psrr_hz:g}\n.temp 26.85\n"


def run_with(tmp_path, name: str, standin: str, head: str | None = None) -> dict[str, list[float]]:
    deck = f"* {name} bench on a stand-in\n" + (head or stand_in_header()) + standin + bench(name)
    return figures(run_ngspice(deck, tmp_path))


def run_failing(tmp_path, name: str, deck_body: str) -> tuple[int, str]:
    return run_ngspice_raw(f"* {name} bench that must fail\n" + deck_body, tmp_path)


# ---------------------------------------------------------------------------------------------------------------
# The unit of ngspice's integrated noise


def test_onoise_total_of_ngspice_is_in_volts_rms(tmp_path):
    # Case: R = 1 kOhm into C = 1 pF at 300 K (corner 159 MHz), .noise of v(out) from 1 Hz to 10 THz, five decades
    # past the corner. Hand figures: sqrt(kT/C) = 64.36 uV rms (in V^2 it would read 4.142e-9), and a spectrum of
    # sqrt(4kTR) = 4.0704 nV/sqrt(Hz) at 1 Hz. Simulated when written: 64.355 uV and 4.0704 nV/sqrt(Hz).
    # Tolerance 0.1 %: stopping at 10 THz leaves out (2/pi)(fc/f_stop) = 1e-5 of the power.
    deck = """* kT/C of an RC
.temp 26.85
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
noise v(out) V1 dec 50 1 1e13
let total_v = onoise_total
print total_v
let density_v = noise1.onoise_spectrum[0]
print density_v
.endc
.end
"""
    got = figures(run_ngspice(deck, tmp_path))
    assert got["total_v"] == [pytest.approx(math.sqrt(K_J_PER_K * T_300_K / 1e-12), rel=1e-3)]
    assert got["density_v"] == [pytest.approx(math.sqrt(4 * K_J_PER_K * T_300_K * 1e3), rel=1e-3)]


# ---------------------------------------------------------------------------------------------------------------
# The noise bench on stand-ins of known noise


def rc_standin(r_ohm: float, c_inner_f: float) -> str:
    """A resistor from IN to OUT (VIN is noiseless), a capacitor at OUT besides the bench's CL."""
    return f"""
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
R1 IN OUT {r_ohm:g}
C1 OUT VSS {c_inner_f:g}
VB VDD IBIAS 1
.ends
"""


def band_limited_uv(r_ohm: float, c_f: float) -> float:
    """sqrt(4kTR x noise bandwidth) of R into C over the row's band: the integral of 4kTR / (1 + (f/fc)^2) from f1
    to f2 is 4kTR fc (atan(f2/fc) - atan(f1/fc))."""
    fc = 1.0 / (2 * math.pi * r_ohm * c_f)
    f1, f2 = NOISE_BAND_HZ
    return 1e6 * math.sqrt(4 * K_J_PER_K * T_300_K * r_ohm * fc * (math.atan(f2 / fc) - math.atan(f1 / fc)))


@pytest.mark.parametrize("r_ohm, c_inner_f, hand_uv", [
    (10e3, 0.0, 61.039),
    (1e6, 15.9145e-9, 0.36073),
], ids=["10 kOhm, 1 pF: the 100 MHz end matters", "1 MOhm, 15.9 nF: the 10 Hz end matters"])
def test_noise_bench_reads_a_band_limited_resistor(tmp_path, r_ohm, c_inner_f, hand_uv):
    # Case 1: 10 kOhm into the bench's CL = 1 pF, corner 15.92 MHz. Hand figure: sqrt(4kTR fc (atan(100 MHz/fc) -
    # atan(10 Hz/fc))) = 61.039 uV; integrated to 1 GHz it would be 64.03 uV, sqrt(kT/C) 64.36 uV.
    # Case 2: 1 MOhm into 15.9145 nF + 1 pF, corner 10.000 Hz, the band's low end. Hand figure: 0.36073 uV; from
    # 1 Hz it would be 0.4937 uV. Simulated when written: 61.036 and 0.36071 uV. Tolerance 0.2 %: ngspice
    # integrates between its 50 points a decade, which on these cases reads within 6e-5.
    assert band_limited_uv(r_ohm, c_inner_f + 1e-12) == pytest.approx(hand_uv, rel=1e-4)
    got = run_with(tmp_path, "noise", rc_standin(r_ohm, c_inner_f))
    assert got["vout_uvrms"] == [pytest.approx(hand_uv, rel=2e-3)]


def test_noise_bench_fails_without_its_cell(tmp_path):
    # Case: a garbled input, the bench with no cell to instantiate. ngspice must fail and print no vout_uvrms.
    rc, out = run_failing(tmp_path, "noise", stand_in_header() + bench("noise"))
    assert "vout_uvrms" not in figures(out)
    assert rc != 0 or "error" in out.lower()


def test_noise_bench_fails_on_the_negative_thermal_noise_of_a_fully_on_switch(tmp_path):
    # Case (signoff's trap): the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. The stand-in holds
    # 10 kOhm from IN to OUT and such a switch (gate at VDD, W 10 um, L 0.5 um) from OUT to VSS, at tt_27_3v3.
    # ngspice's total reads nan there (-nan when written); the bench must stop with an error, never print it.
    standin = """
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
R1 IN OUT 10k
XS OUT VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
VB VDD IBIAS 1
.ends
"""
    rc, out = run_failing(tmp_path, "noise", header(corner("tt_27_3v3")) + standin + bench("noise"))
    assert "vout_uvrms" not in figures(out)
    assert rc != 0 and "the output noise is not a positive number" in out


# ---------------------------------------------------------------------------------------------------------------
# The ac bench's psrr line on stand-ins of known supply coupling


def psrr_standin(coupling: float, f_hp_hz: float | None) -> str:
    """Vout = Vin through a second-order lowpass (f0 100 MHz, Q 0.5, so bw_mhz = 64.36 MHz) behind an ideal buffer
    (conftest's stand-in), plus coupling x V(VDD), flat or through a first-order highpass at f_hp_hz (CH, RH)."""
    if f_hp_hz is None:
        path = "EC nc VSS VDD VSS 1"
    else:
        path = f"CH VDD nc 1n\nRH nc VSS {1.0 / (2 * math.pi * f_hp_hz * 1e-9):.9g}"
    return lowpass_standin(100e6, 0.5, coupling=coupling, control="nc", extra=path)


@pytest.mark.parametrize("coupling, f_hp_hz, f_psrr_hz, hand_db", [
    (0.01, None, 1e6, 40.0),
    (1e-3 * math.sqrt(2), 1e6, 1e6, 60.0),
    (1e-3 * math.sqrt(2), 1e6, 2e6, 57.9588),
    (2.0, 1e4, 1e6, -6.0202),
], ids=["flat -40 dB", "-60 dB at 1 MHz on a highpass", "the same at f_psrr = 2 MHz",
        "coupling above 0 dB: a negative figure"])
def test_psrr_line_reads_a_known_coupling_at_f_psrr(tmp_path, coupling, f_hp_hz, f_psrr_hz, hand_db):
    # Case: Vout/VDD = k, or k (f/fh)/sqrt(1 + (f/fh)^2) on a highpass at fh. Hand figures: -20 log10 of it at
    # f_psrr: 40.000 dB (k = 0.01); 60.000 dB (k = 1.414e-3, fh = 1 MHz, at 1 MHz; at 1.1 MHz it would read
    # 59.606); 57.959 dB (the same at f_psrr = 2 MHz: the corner's parameter, not a constant); -6.0202 dB (k = 2,
    # fh = 10 kHz: 2 x 100/sqrt(10001) = 1.9999, above 0 dB, so the rejection prints negative). Tolerance 0.01 dB:
    # one frequency point, ideal sources. The three bw_mhz lines before it stay the lowpass's 64.36 MHz (f3/f0 =
    # 0.6436 at Q 0.5, test_benches.py), 1 %: the psrr run changes none of them.
    got = run_with(tmp_path, "ac", psrr_standin(coupling, f_hp_hz), stand_in_header(f_psrr_hz))
    assert got["psrr_db"] == [pytest.approx(hand_db, abs=0.01)]
    assert got["bw_mhz"] == [pytest.approx(64.36, rel=0.01)] * 3


def test_psrr_line_reads_at_the_window_middle(tmp_path):
    # Case: a coupling that grows with the input's dc level, Vout = ... + (0.01/Vmid) V(IN) V(VDD), so that its
    # small-signal Vout/VDD is 0.01 V(IN)/Vmid. Hand figure: 40.000 dB at the window's middle; at its high end,
    # where the bandwidth runs leave VIN, it would read 40 - 20 log10(hi/mid) (37.97 dB for 2.4 V over 1.9 V).
    # Tolerance 0.01 dB.
    window = load_spec(SPEC)["_window"]
    mid, hi = window.at("mid"), window.at("hi")
    standin = psrr_standin(0.0, None).replace("E3 OUT n4 nc VSS 0", f"B3 OUT n4 V = {0.01 / mid:.9g} * V(IN) * V(VDD)")
    got = run_with(tmp_path, "ac", standin)
    assert 20 * math.log10(hi / mid) > 1.0
    assert got["psrr_db"] == [pytest.approx(40.0, abs=0.01)]


def test_psrr_line_fails_on_a_cell_without_supply_coupling(tmp_path):
    # Case: the lowpass stand-in with no path from VDD to OUT: Vout/VDD = 0 has no dB figure. ngspice must report
    # an error ("argument out of range for db") and print no psrr_db, never a number.
    rc, out = run_failing(tmp_path, "ac", stand_in_header() + psrr_standin(0.0, None) + bench("ac"))
    assert "psrr_db" not in figures(out)
    assert "error" in out.lower()


def test_ac_bench_fails_without_its_cell(tmp_path):
    # Case: the bench with no cell to instantiate; ngspice must fail and print neither bw_mhz nor psrr_db.
    rc, out = run_failing(tmp_path, "ac", stand_in_header() + bench("ac"))
    assert not {"bw_mhz", "psrr_db"} & set(figures(out))
    assert rc != 0 or "error" in out.lower()


# ---------------------------------------------------------------------------------------------------------------
# The follower's own noise against its input pair


def test_follower_noise_at_tt_27_3v3_against_its_input_pair(tmp_path):
    # Case: the committed design point on its schematic at tt_27_3v3 (300.15 K), the noise bench as rendered, and
    # the table's op deck (wicket_sizer.table.follower.op_deck) for the devices' gm at the window's middle.
    # Hand estimate (the saturated MOSFET's channel noise 4kT gamma gm, not an equation of the dissertation): the
    # pair M1/M2 and the mirror MB1/MB2 referred to the input, gamma = 2/3 (long channel). The local loop holds M1's
    # current at MB1's and the main loop M2's at MB2's, so the four noise currents each refer through gm1:
    # e_n^2 = 4kT gamma (2/gm1)(1 + gm_MB/gm1). Over the band, a closed loop of one pole at the design point's
    # predicted bandwidth f3 (tt_27_3v3, middle): B = f3 (atan(100 MHz/f3) - atan(10 Hz/f3)).
    # Figures at the design point of commit 78a01be: gm1 = 356.98 uS, gm_MB1 = 99.82 uS, e_n = 8.90 nV/sqrt(Hz);
    # f3 = 183.47 MHz,
    # B = 91.56 MHz; estimate 85.2 uV rms. Simulated: 125.68 uV rms, 1.48 times the estimate (under signoff's
    # .spiceinit, ngbehavior=hsa, the bench reads 123.15 uV). At the design point sized with the small-signal model
    # (I3 240 uA; f3 now the predicted extracted figure, 115.38 MHz, B = 82.39 MHz): estimate 80.79 uV, simulated
    # 123.72 uV, 1.53 times.
    # Why the simulation reads above, from a run of the same deck under signoff's settings with .noise's summary
    # argument, device by device: the kit's nfet thermal noise (tnoimod = 1) is 1.8 times 4kT (2/3) gm at M1
    # (7.46 against 5.58 nV/sqrt(Hz) referred), so the pair and mirror give 102 uV; M3, MB3 and RZ, which the loop
    # suppresses less toward 100 MHz, give 32, 27 and 42 uV; flicker, 1.54 uV/sqrt(Hz) at 10 Hz, adds the pair's
    # 22 + 22 uV in quadrature, 4 uV of the total. Nothing reads low, nan or negative: no device is a fully-on
    # switch (M4, the one nfet in the local loop, sits at VDS 0.79 V over a VDSsat of 0.51 V).
    # Tolerance: the estimate is a floor (every share it leaves out adds in quadrature), so the simulated figure
    # must lie between 1 and 2 times it: a doubled amplitude (2.95 times) or a halved one (0.74 times) fails.
    d = load_design()
    c = corner("tt_27_3v3")
    spec = load_spec(SPEC)
    written = write_all(DESIGN, SPEC, tmp_path / "views")
    netlist = next(p for p in written if p.suffix == ".spice")
    noise_bench = next(p for p in written if p.name == "noise.sp").read_text().split("\n", 1)[1]
    deck = f"* noise bench of the follower at {c.name}\n" + header(c) + f".include {netlist}\n" + noise_bench
    sim_uv = figures(run_ngspice(deck, tmp_path / "noise"))["vout_uvrms"]
    assert len(sim_uv) == 1

    devices, _ = read_op(ngspice.run(op_deck(d, c, spec["_window"], netlist), tmp_path / "op",
                                     ("sweep.txt", "ac.txt")))
    gm1_s, gm_mb_s = devices["M1"]["gm"], devices["MB1"]["gm"]
    t_k = c.temp_c + 273.15
    en2_v2_per_hz = 4 * K_J_PER_K * t_k * (2 / 3) * (2 / gm1_s) * (1 + gm_mb_s / gm1_s)
    f3_hz = 1e6 * json.loads(DESIGN.read_text())["predictions"]["corners"][c.name]["bw_mhz"]["mid"]
    f1, f2 = NOISE_BAND_HZ
    band_hz = f3_hz * (math.atan(f2 / f3_hz) - math.atan(f1 / f3_hz))
    hand_uv = 1e6 * math.sqrt(en2_v2_per_hz * band_hz)
    assert hand_uv <= sim_uv[0] <= 2 * hand_uv, f"simulated {sim_uv[0]:.4g} uV, estimate {hand_uv:.4g} uV"
