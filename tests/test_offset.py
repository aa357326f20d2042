"""The offset bench, the offset prediction (wicket_sizer.model.follower with wicket_sizer.mismatch) and the table's
Monte Carlo, as lab notes.

The bench runs on stand-in cells whose Vout - Vin is known in closed form at the three points; the prediction is
checked against hand figures, and once against a Monte Carlo of the design point in ngspice (a second simulation).
"""

import math
import tomllib

import pytest

from conftest import ROOT, figures, run_ngspice, run_ngspice_raw
from wicket_sizer import mismatch as mm
from wicket_sizer.corners import corner, pdk_root
from wicket_sizer.design import load_design, load_spec
from wicket_sizer.netlist import render_benches
from wicket_sizer.model import follower as fm
from wicket_sizer.model.follower import Follower
from wicket_sizer.table.follower import offset_deck, read_offsets

SPEC = ROOT / "designs" / "follower.toml"
HEADER = ".param vdd=3.0\n.param cl=1e-12\n.temp 27\n"


def window():
    w = tomllib.loads(SPEC.read_text())["window"]
    return w["vin_lo_v"], 0.5 * (w["vin_lo_v"] + w["vin_hi_v"]), w["vin_hi_v"]


def offset_standin(lo_mv: float, mid_mv: float, hi_mv: float) -> str:
    """Vout = Vin + the quadratic through (lo, lo_mv), (mid, mid_mv), (hi, hi_mv): Lagrange's form."""
    lo, mid, hi = window()
    terms = []
    for v, y, (a, b) in ((lo, lo_mv, (mid, hi)), (mid, mid_mv, (lo, hi)), (hi, hi_mv, (lo, mid))):
        terms.append(f"{y}e-3 * (V(IN) - {a}) * (V(IN) - {b}) / (({v} - {a}) * ({v} - {b}))")
    return f"""
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
BOUT OUT VSS V = V(IN) + {' + '.join(terms)}
VB VDD IBIAS 1
.ends
"""


def run_offset(tmp_path, standin):
    bench = render_benches(load_design(), load_spec(SPEC), SPEC)["offset"]
    deck = "* offset bench on a stand-in\n" + HEADER + standin + bench.split("\n", 1)[1]
    return figures(run_ngspice(deck, tmp_path))


@pytest.mark.parametrize("lo_mv, mid_mv, hi_mv", [(3.0, -1.0, 7.0), (7.0, -1.0, 3.0), (-12.5, 0.4, -2.0)],
                         ids=["larger at the high end", "larger at the low end", "negative ends"])
def test_offset_bench_reads_each_point_with_its_sign(tmp_path, lo_mv, mid_mv, hi_mv):
    # Case: a stand-in whose Vout - Vin is lo_mv, mid_mv and hi_mv at the window's low end, middle and high end.
    # Hand figures: the same three, each under its own name (a swap of the ends reads 7 where 3 is due, in one of
    # the first two cases). Tolerance 1 uV: a DC solution of a behavioural source.
    got = run_offset(tmp_path, offset_standin(lo_mv, mid_mv, hi_mv))
    assert got["vos_mv"] == [pytest.approx(mid_mv, abs=1e-3)]
    assert got["vos_lo_mv"] == [pytest.approx(lo_mv, abs=1e-3)]
    assert got["vos_hi_mv"] == [pytest.approx(hi_mv, abs=1e-3)]


def test_offset_bench_fails_without_its_cell(tmp_path):
    # Case: the bench with no cell to instantiate; ngspice must not print offsets.
    bench = render_benches(load_design(), load_spec(SPEC), SPEC)["offset"]
    _, out = run_ngspice_raw("* offset bench without a cell\n" + HEADER + bench.split("\n", 1)[1], tmp_path)
    got = figures(out)
    assert not {"vos_mv", "vos_lo_mv", "vos_hi_mv"} & set(got)


# ---------------------------------------------------------------------------------------------------------------
# The kit's coefficients


def fake_kit(tmp_path, global_text: str, fets_text: str | None = None):
    lib = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    lib.mkdir(parents=True)
    (lib / "models_global.spice").write_text(global_text)
    if fets_text is None:
        fets_text = "\n".join(f"+ delvto = {{sw_mm_vth0_sky130_fd_pr__{k}_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*"
                              "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}" for k in ("nfet", "pfet"))
    (lib / "models_fet.spice").write_text(fets_text)
    return tmp_path


GOOD = ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.000e-03 ; made-up\n"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.500e-02 ; made-up\n")


def test_coefficients_read_from_a_made_up_kit(tmp_path):
    # Case: a kit folder holding the two coefficients. Figures: 8 and 15 mV um, as written.
    got = mm.read_coefficients(fake_kit(tmp_path, GOOD))
    assert got == {"nfet": pytest.approx(8e-3), "pfet": pytest.approx(15e-3)}


@pytest.mark.parametrize("text, fets, match", [
    (GOOD.replace("1.500e-02", "fast"), None, "not a number"),
    (GOOD.splitlines()[0] + "\n", None, "0 definitions of sw_mm_vth0_sky130_fd_pr__pfet"),
    (GOOD + GOOD.splitlines()[0] + "\n", None, "2 definitions of sw_mm_vth0_sky130_fd_pr__nfet"),
    (GOOD.replace("8.000e-03", "-8.000e-03"), None, "no usable coefficient"),
    (GOOD, "+ delvto = {0}\n", "no threshold term"),
], ids=["garbled value", "missing pfet", "twice defined", "negative", "form changed"])
def test_coefficients_refuse_a_garbled_kit(tmp_path, text, fets, match):
    with pytest.raises(mm.MismatchError, match=match):
        mm.read_coefficients(fake_kit(tmp_path, text, fets))


def test_coefficients_refuse_a_missing_file(tmp_path):
    with pytest.raises(mm.MismatchError, match="missing"):
        mm.read_coefficients(tmp_path)


def test_coefficients_of_the_kit_on_this_machine():
    # Case: the kit under PDK_ROOT. Figure: two positive coefficients under 0.1 V um (a pair of 1 um2 would
    # otherwise mismatch by more than 140 mV); the form check passes.
    got = mm.read_coefficients(pdk_root())
    assert set(got) == {"nfet", "pfet"} and all(0 < v < 0.1 for v in got.values())


# ---------------------------------------------------------------------------------------------------------------
# The prediction against closed-form figures


def devices(**changes) -> dict:
    """Device figures of a made-up operating point: gm, gds in S."""
    dev = {"M1": {"gm": 300e-6, "gds": 3e-6}, "M2": {"gm": 300e-6, "gds": 3e-6},
           "M3": {"gm": 1e-3, "gds": 20e-6}, "M4": {"gm": 200e-6, "gds": 4e-6},
           "MB0": {"gm": 100e-6, "gds": 0.1e-6}, "MB1": {"gm": 100e-6, "gds": 0.1e-6},
           "MB2": {"gm": 100e-6, "gds": 0.1e-6}, "MB3": {"gm": 1e-3, "gds": 1e-6}}
    for key, value in changes.items():
        name, part = key.split("_")
        dev[name][part] = value
    return dev


def made_up_design():
    """The committed design point with fixed areas (those it holds at commit 880f61b), so that the closed-form
    figures below hold whatever the engine draws next."""
    import dataclasses
    d = load_design()
    sizes = {"MB0": (30, 4, 3), "MB1": (30, 4, 3), "MB2": (30, 4, 3), "MB3": (300, 4, 30), "M1": (49, 1, 5),
             "M2": (49, 1, 5), "M3": (11.9, 1.5, 5), "M4": (2.38, 1.5, 1)}
    fets = {n: dataclasses.replace(f, w_um=sizes[n][0], l_um=sizes[n][1], nf=sizes[n][2]) for n, f in d.fets.items()}
    return dataclasses.replace(d, fets=fets)


def test_sigma_in_closed_form_for_made_up_areas():
    # Case: areas M1, M2 49 x 1 um; MB1, MB2 30 x 4 um; M4 2.38 x 1.5; M3 11.9 x 1.5; MB3 300 x 4, with the made-up
    # figures above and coefficients 8.2 and 12 mV um.
    # Hand figures: sigma(VT) M1 = 8.2/sqrt(49) = 1.1714 mV; MB1 = 12/sqrt(120) = 1.0954 mV, times gm_MB/gm1 = 1/3:
    # 0.3651 mV; M4 = 8.2/sqrt(3.57) = 4.3399 mV times (3 + 0.1)/300: 0.04485 mV; M3 = 8.2/sqrt(17.85) = 1.9409 mV
    # times 3.1/300: 0.02006 mV; MB3 = 12/sqrt(1200) = 0.34641 mV times 1 x 3.1/300: 0.00358 mV.
    # sigma = sqrt(2 x 1.1714^2 + 2 x 0.3651^2 + 0.04485^2 + 0.02006^2 + 0.00358^2) = 1.7360 mV. Tolerance 1e-4 mV.
    d = made_up_design()
    got = fm.offset_terms_v(d, devices(), {"nfet": 8.2e-3, "pfet": 12e-3})
    assert 1e3 * got["M1"] == pytest.approx(1.17143, abs=1e-4)
    assert 1e3 * got["MB1"] == pytest.approx(0.36515, abs=1e-4)
    assert 1e3 * got["M4"] == pytest.approx(0.044847, abs=1e-5)
    sigma = fm.predict_offset(d, devices(), {"v4": 1.0, "v3": 1.0, "OUT": 1.9}, {"nfet": 8.2e-3, "pfet": 12e-3},
                              1.9)["sigma_mv"]
    assert sigma == pytest.approx(1.7360, abs=1e-4)


@pytest.mark.parametrize("v4, v3, sys_mv", [(1.010, 1.000, -0.1033), (1.000, 1.010, 0.1033)],
                         ids=["v4 above v3", "v3 above v4"])
def test_systematic_part_of_eq_2_88_in_closed_form_in_both_senses(v4, v3, sys_mv):
    # Case: V4 - V3 = +-10 mV at the made-up figures. Hand figure (Eq. 2.88's form): (V4 - V3)(-gds1/gm1 - gds_MB1/gm1)
    # = +-10 mV x -(3 + 0.1)/300 = -+0.10333 mV: v4 above v3 pulls Vout below Vin.
    assert 1e3 * fm.offset_systematic_v(devices(), v4, v3) == pytest.approx(sys_mv, abs=1e-4)
    got = fm.predict_offset(made_up_design(), devices(), {"v4": v4, "v3": v3, "OUT": 1.9}, {"nfet": 8.2e-3,
                            "pfet": 12e-3}, 1.9)
    assert got["sys_eq_mv"] == pytest.approx(sys_mv, abs=1e-4)


@pytest.mark.parametrize("out_v, sys_mv", [(1.9031, 3.1), (1.8969, -3.1)], ids=["OUT above IN", "OUT below IN"])
def test_systematic_part_is_the_drawn_operating_points_in_both_senses(out_v, sys_mv):
    # Case: an operating point with OUT 3.1 mV above, then below, Vin = 1.9 V (v4 = v3, so Eq. 2.88's form reads 0).
    # Hand figure: sys = OUT - IN = +-3.1 mV; bound = |sys| + 3 sigma.
    got = fm.predict_offset(made_up_design(), devices(), {"v4": 1.0, "v3": 1.0, "OUT": out_v},
                            {"nfet": 8.2e-3, "pfet": 12e-3}, 1.9)
    assert got["sys_mv"] == pytest.approx(sys_mv, abs=1e-6)
    assert got["sys_eq_mv"] == 0.0
    assert got["bound_mv"] == pytest.approx(abs(sys_mv) + 3 * got["sigma_mv"], abs=1e-9)
    with pytest.raises(mm.MismatchError, match="no OUT"):
        fm.predict_offset(made_up_design(), devices(), {"v4": 1.0, "v3": 1.0}, {"nfet": 8.2e-3, "pfet": 12e-3}, 1.9)


def test_prediction_refuses_a_dead_device():
    with pytest.raises(mm.MismatchError, match="M2: gm = 0"):
        fm.predict_offset(load_design(), devices(M2_gm=0.0), {"v4": 1.0, "v3": 1.0, "OUT": 1.9},
                          {"nfet": 8.2e-3, "pfet": 12e-3}, 1.9)


# ---------------------------------------------------------------------------------------------------------------
# The Monte Carlo's statistics


@pytest.mark.parametrize("samples, mean, sigma", [([1.0, 2.0, 3.0, 4.0], 2.5, 1.290994),
                                                  ([-4.0, -3.0, -2.0, -1.0], -2.5, 1.290994)],
                         ids=["positive mean", "negative mean"])
def test_statistics_in_closed_form(samples, mean, sigma):
    # Hand figures: mean +-2.5, sigma (n - 1) sqrt(5/3) = 1.290994, bound |mean| + 3 sigma = 6.372983 either sign.
    got = mm.statistics(samples)
    assert got["mean_mv"] == pytest.approx(mean)
    assert got["sigma_mv"] == pytest.approx(sigma, abs=1e-6)
    assert got["bound_mv"] == pytest.approx(6.372983, abs=1e-6)


@pytest.mark.parametrize("samples", [[1.0], [], [1.0, math.nan]], ids=["one sample", "none", "not a number"])
def test_statistics_refuse_too_few_or_garbled_samples(samples):
    with pytest.raises(mm.MismatchError):
        mm.statistics(samples)


def test_read_offsets_refuses_a_missing_sample():
    # Case: a log of 2 samples where the high end's second sample is missing, then one with a garbled value.
    text = "\n".join(f"vos_{p}_{k} = 1.0{k}" for p in ("mid", "lo", "hi") for k in (1, 2))
    assert read_offsets(text, 2)["lo"]["mean_mv"] == pytest.approx(1.015)
    with pytest.raises(Exception, match="vos_hi_2"):
        read_offsets(text.replace("vos_hi_2 = 1.02", ""), 2)
    with pytest.raises(Exception, match="unparsed"):
        read_offsets(text.replace("vos_hi_2 = 1.02", "vos_hi_2 = nan-ish"), 2)


# ---------------------------------------------------------------------------------------------------------------
# The prediction against a second simulation


def test_predicted_sigma_against_a_monte_carlo_in_ngspice(tmp_path):
    # Case: the committed design point at tt_27_3v3 on its schematic: the table's Monte Carlo deck, 200 copies with
    # their own mismatch, fixed seed. The deck is the one `make table` runs (make test runs it before pytest), so it
    # is read from that run, not run a second time: its deck must be the one offset_deck writes for the committed
    # point on the table's own netlist, and that netlist the one the committed point renders, else the case fails.
    # Figures, when this test was written: predicted 1.72 mV at mid-window, the copies' sigma 1.815 mV (seeds 2
    # and 3 of the same deck read 1.88 and 1.69 mV). Tolerance 15 %: a 200-sample sigma scatters by about 5 % (one
    # sigma), and the errors this guards against (a pair's sqrt(2), or the area of one finger in place of the
    # device's) are 41 % and more.
    from wicket_sizer import ngspice
    from wicket_sizer.netlist import write_all
    from wicket_sizer.table.follower import RUNS
    d = load_design()
    c = corner("tt_27_3v3")
    spec = load_spec(SPEC)
    views = RUNS.parent / "views"
    table_netlist = (views / "netlist" / f"{d.cell}.spice").resolve()
    run = RUNS / c.name / "offset"
    assert (run / "deck.sp").is_file() and (run / "ngspice.log").is_file(), \
        f"no Monte Carlo run of `make table` in {run}: make table runs it"
    written = write_all(ROOT / "designs" / "wicket_follower.design.json", SPEC, tmp_path / "views")
    fresh = next(p for p in written if p.suffix == ".spice")
    assert table_netlist.read_text() == fresh.read_text(), "the table ran on another design point: run make table"
    title, _, body = offset_deck(d, c, spec["_window"], table_netlist).partition("\n")
    assert (run / "deck.sp").read_text() == f"{title}\n.option seed={ngspice.SEED}\n{body}", \
        "the table's Monte Carlo deck is not the one this case reads: run make table"
    sim = read_offsets((run / "ngspice.log").read_text())
    f = Follower(d, c)
    for point in ("lo", "mid", "hi"):
        op = f.solve(spec["_window"].at(point))
        calc = fm.predict_offset(d, op.devices, op.nodes_v, mm.kit_coefficients(), op.vin_v)
        assert calc["sigma_mv"] == pytest.approx(sim[point]["sigma_mv"], rel=0.15), point


# ---------------------------------------------------------------------------------------------------------------
# A drawn asymmetry: the fault mb2_weak's design point


@pytest.fixture(scope="module")
def weak_point(tmp_path_factory):
    """The committed design point with tests/faults/mb2_weak.patch applied to a copy (MB2 20 um in 2 fingers where
    the engine drew 30 in 3), its views rendered from that copy."""
    import shutil
    import subprocess
    from wicket_sizer.netlist import write_all
    tmp = tmp_path_factory.mktemp("mb2_weak")
    (tmp / "designs").mkdir()
    shutil.copy2(ROOT / "designs" / "wicket_follower.design.json", tmp / "designs")
    text = (ROOT / "tests" / "faults" / "mb2_weak.patch").read_text()
    done = subprocess.run(["patch", "-p1", "-d", str(tmp)], input=text, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    path = tmp / "designs" / "wicket_follower.design.json"
    return load_design(path), write_all(path, SPEC, tmp / "views"), tmp


def test_offset_of_a_drawn_asymmetry_against_a_monte_carlo(weak_point):
    # Case: the mb2_weak point (tests/faults/mb2_weak.patch on a copy of the committed design point) at ss_125_5v5;
    # the table's Monte Carlo on its schematic, 200 copies, fixed seed. Figure: the prediction |systematic| + 3 sigma
    # within 15 % of the copies' |mean| + 3 sigma, and the systematic part within 15 % of their mean, at the
    # window's middle and both ends. When this test was written: predicted 56.83 mV at mid-window (systematic
    # 51.37 mV), Monte Carlo 54.52 mV (mean 49.55 mV); Eq. 2.88's form of matched devices, which the prediction
    # used before, read 0.99 mV of systematic offset there. At the design point before (MB2 30 um in 3 fingers
    # drawn as 20 in 2), the same comparison read 35.83 against 34.52 mV, and `signoff run` measured 35.96 mV.
    d, written, tmp = weak_point
    c = corner("ss_125_5v5")
    netlist = next(p for p in written if p.suffix == ".spice")
    window = load_spec(SPEC)["_window"]
    sim = read_offsets(run_ngspice(offset_deck(d, c, window, netlist), tmp / "mc"))
    f = Follower(d, c)
    for point in ("lo", "mid", "hi"):
        op = f.solve(window.at(point))
        calc = fm.predict_offset(d, op.devices, op.nodes_v, mm.kit_coefficients(), op.vin_v)
        print(f"mb2_weak {point}: predicted {calc['bound_mv']:.2f} mV (systematic {calc['sys_mv']:.2f}, Eq. 2.88's "
              f"form {calc['sys_eq_mv']:.2f}), Monte Carlo {sim[point]['bound_mv']:.2f} mV (mean "
              f"{sim[point]['mean_mv']:.2f})")
        assert calc["bound_mv"] == pytest.approx(sim[point]["bound_mv"], rel=0.15), point
        assert calc["sys_mv"] == pytest.approx(sim[point]["mean_mv"], rel=0.15), point


def test_window_edges_of_a_drawn_asymmetry(weak_point, capsys):
    # Case: the mb2_weak point's window edges at the 13 corners: the engine's edge walk against the window bench on
    # its schematic. A listed comparison, not a gate: the misses (edges more than the 50 mV window margin from the
    # bench's) are printed, and stand in the design review; the case fails only when the comparison can't be made.
    from wicket_sizer.corners import load_corners
    from wicket_sizer.netlist import limit
    from wicket_sizer.sizing.follower import edges_all
    from wicket_sizer.table.follower import window_edges, window_table
    d, written, tmp = weak_point
    corners = list(load_corners().values())
    window = load_spec(SPEC)["_window"]
    netlist = next(p for p in written if p.suffix == ".spice").resolve()
    bench = next(p for p in written if p.name == "window.sp")
    predicted = edges_all(d, corners, window, limit("gain_min", "min"), limit("gain_max", "max"))
    simulated = window_edges(d, corners, netlist, bench, out=tmp / "runs")
    text, misses = window_table(predicted, simulated, [c.name for c in corners], window.vin_lo_v, window.vin_hi_v,
                                0.05)
    with capsys.disabled():
        print("\nmb2_weak's window edges, predicted against the window bench on the schematic:\n" + text)
    assert 0 <= misses <= 26
