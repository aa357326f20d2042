"""The engine's operating point, the corners' headers and the kit's passive values, each against a second figure.

The operating point from the tables is held against ngspice's operating point of the same schematic at tt_27_3v3
(a second simulation): node voltages within 10 mV, the supply current within 1 %, the window's edges within 0.1 V
and on the right sides of the middle. The kit's resistor and MIM values are held against a second ngspice run that
measures them another way (a current forced through the resistor; a current ramping the capacitor). These read
build/tables, which `make tables` builds before the tests; a missing table fails them.
"""

import dataclasses
import math
import os

import pytest

from conftest import ROOT, figures, run_ngspice
from wicket_sizer import kit_values
from wicket_sizer.table.follower import calculate
from wicket_sizer.corners import corner, header, load_corners
from wicket_sizer.design import DesignError, Fet, load_design, load_spec
from wicket_sizer.grid import TableError
from wicket_sizer.netlist import limit, write_all
from wicket_sizer.model.follower import Device, Follower, load_tables
from wicket_sizer.table.follower import simulate
from wicket_sizer.tables import DeviceTable

TABLES = ROOT / "build" / "tables"


def table(name):
    path = TABLES / f"{name}.npz"
    assert path.is_file(), f"{path} is missing: make tables builds it"
    return DeviceTable(path)


# --- lengths off the grid (design review DR-13) ---------------------------------------------------------------

def test_off_grid_length_is_refused():
    # Case: the review's point, nfet at L = 1.2 um (tt, 27 C; VGS 1.2 V, VDS 1.5 V, VSB 0.5 V), where the lookup,
    # linear in L between 1 and 1.5 um, gave gm 237.2 uS against ngspice's 221.4 uS (+7.1 %). The engine keeps to
    # grid lengths: a device at 1.2 um is refused, naming the device and the grid's lengths.
    with pytest.raises(TableError, match=r"M3: L = 1.2 um is not a length of the table grid \(0.5, 0.6, 0.8, 1, 1.5"):
        Device(Fet("M3", "nfet", 20.0, 1.2, 2), table("nfet_tt_27"))
    # A design point with that length is refused by the solver before anything is computed.
    design = load_design()
    fets = dict(design.fets, M4=dataclasses.replace(design.fets["M4"], l_um=1.2))
    with pytest.raises(TableError, match="M4: L = 1.2 um is not a length"):
        Follower(dataclasses.replace(design, fets=fets), corner("tt_27_3v3"))


def test_device_refuses_points_past_the_grid():
    # Case: VSB just past the grid's 2 V, VDS just past its 5.5 V, VGS just past 5.5 V; each raises naming the bound.
    d = Device(Fet("M1", "nfet", 40.0, 1.0, 4), table("nfet_tt_27"))
    with pytest.raises(TableError, match="VSB = 2.01 V is outside"):
        d.current_a(1.2, 1.0, 2.01)
    with pytest.raises(TableError, match="VDS = 5.51 V is above"):
        d.current_a(1.2, 5.51, 0.0)
    with pytest.raises(TableError, match="VGS = 5.51 V is above"):
        d.small_signal(5.51, 1.0, 0.0)
    with pytest.raises(TableError, match="not all finite"):
        d.current_a(math.nan, 1.0, 0.0)
    # Just inside: VSB 2 V, VDS 5.5 V answer. At VDS = 0 the current is 0.
    assert d.current_a(1.2, 5.5, 2.0) > 0 and d.current_a(1.2, 0.0, 0.0) == 0.0


def test_missing_table_and_garbled_design_fail(tmp_path):
    # Case: a corner whose tables are not in the folder; a design point that is not JSON.
    with pytest.raises(TableError, match="table not found"):
        load_tables(corner("tt_27_3v3"), tmp_path)
    bad = tmp_path / "bad.design.json"
    bad.write_text("{not json")
    with pytest.raises(DesignError, match="not readable as JSON"):
        load_design(bad)


def test_cli_table_refuses_a_garbled_design_point_and_an_unknown_corner(tmp_path):
    # Case: `wicket-sizer table` with a garbled design point, and with a corner the locked limits don't hold
    # (nokit_27_3v3): each exits 2 naming the cause and writes no table.
    import subprocess
    import sys
    bad = tmp_path / "bad.design.json"
    bad.write_text("{not json")
    run = [sys.executable, "-m", "wicket_sizer.cli", "table", "--build", str(tmp_path / "build"), "--out",
           str(tmp_path / "table.md")]
    done = subprocess.run(run + ["--design", str(bad)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "not readable as JSON" in done.stderr
    done = subprocess.run(run + ["--corners", "nokit_27_3v3"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "no corner nokit_27_3v3" in done.stderr
    assert not (tmp_path / "table.md").exists() and not (tmp_path / "build" / "reports" / "follower_table.md").exists()


# --- corners ----------------------------------------------------------------------------------------------------

def test_corner_headers_take_the_resistor_and_capacitor_corners():
    # Case: ss_125_3v0 is res high, cap high; ff_125_3v0 low, low; tt_27_3v3 nominal. Each header includes the fet
    # parameters of its process and the resistor and capacitor files of its corners, and sets .temp and vdd.
    ss = header(corner("ss_125_3v0"))
    assert "parameters_fet_ss.spice" in ss and "parameters_res_high.spice" in ss and "res_high__cap_high.spice" in ss
    assert ".temp 125" in ss and ".param vdd=3" in ss and ".param cl=1e-12" in ss
    ff = header(corner("ff_125_3v0"))
    assert "parameters_res_low.spice" in ff and "res_low__cap_low__lin.spice" in ff
    tt = header(corner("tt_27_3v3"))
    assert "parameters_res_nom.spice" in tt and "res_typical__cap_typical.spice" in tt and ".param vdd=3.3" in tt
    assert len(load_corners()) == 13


def test_garbled_limits_and_unknown_corner_fail(tmp_path):
    # Case: a limits file whose corner names the process nokit; one that is not TOML; a corner name not in it.
    text = (ROOT / "signoff" / "follower.limits.toml").read_text()
    bad = tmp_path / "limits.toml"
    bad.write_text(text.replace('process = "ss"', 'process = "nokit"', 1))
    with pytest.raises(DesignError, match="process 'nokit' is none of"):
        load_corners(bad)
    bad.write_text(text + "\n[[[")
    with pytest.raises(DesignError, match="not readable as TOML"):
        load_corners(bad)
    with pytest.raises(DesignError, match="no corner 'nokit_27_3v3'"):
        corner("nokit_27_3v3")


# --- the kit's passive values against a second simulation --------------------------------------------------------

def test_kit_values_against_a_second_simulation(tmp_path):
    # Case: RZ (res_high_po_0p35, l = 3 um) and CC (cap_mim_m3_1, 17 x 17 um) at ss_125_3v0, as kit_values reads
    # them (10 mV across the resistor; the capacitor's admittance at 1 MHz), against a second run: 1 uA forced
    # through the resistor (R = V / 1 uA) and 1 uA ramping the capacitor for 1 us (C = 1 uA x 1 us / V). Tolerance
    # 0.5 % (a factor of 2, or the nominal corner's values, 14 % and 12 % away, fail it).
    c = corner("ss_125_3v0")
    r_ohm, c_f = kit_values.values(c, 3.0, 17.0, 17.0, out=tmp_path / "kit")
    deck = "\n".join(["* second simulation of the kit's resistor and MIM", header(c).rstrip(),
                      "XR r 0 0 sky130_fd_pr__res_high_po_0p35 l=3", "IR 0 r 1u",
                      "XC c 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17", "IC 0 c 1u",
                      ".control", "op", "let r_forced = v(r) / 1e-6", "print r_forced",
                      "tran 10n 1u", "let c_ramp = 1e-6 * 1e-6 / v(c)[length(v(c)) - 1]", "print c_ramp",
                      ".endc", ".end", ""])
    got = figures(run_ngspice(deck, tmp_path / "second"))
    assert r_ohm == pytest.approx(got["r_forced"][0], rel=0.005)
    assert c_f == pytest.approx(got["c_ramp"][0], rel=0.005)
    nominal_r, nominal_c = kit_values.values(corner("tt_27_3v3"), 3.0, 17.0, 17.0, out=tmp_path / "kit")
    assert abs(nominal_r / r_ohm - 1) > 0.1 and abs(nominal_c / c_f - 1) > 0.1


def test_kit_values_parse_fails_on_a_missing_or_garbled_line():
    from wicket_sizer.ngspice import NgspiceError
    with pytest.raises(NgspiceError, match="printed no c_f"):
        kit_values.parse("r_ohm = 3.9e3\n", ("r_ohm", "c_f"))
    with pytest.raises(NgspiceError, match="unparsed line"):
        kit_values.parse("r_ohm = nan?x\nc_f = 1e-12\n", ("r_ohm", "c_f"))
    with pytest.raises(NgspiceError, match="no usable value"):
        kit_values.parse("r_ohm = -3.9e3\nc_f = 1e-12\n", ("r_ohm", "c_f"))


# --- the operating point against ngspice's (a second simulation) ---------------------------------------------------

@pytest.fixture(scope="module")
def both_columns(tmp_path_factory):
    out = tmp_path_factory.mktemp("table")
    # The case is the v0 design point (written directly, kept beside the engine's), whose hand figures follow.
    v0 = ROOT / "designs" / "wicket_follower_v0.design.json"
    written = write_all(v0, ROOT / "designs" / "follower.toml", out)
    design, spec = load_design(v0), load_spec()
    c = corner("tt_27_3v3")
    calc = calculate(design, c, spec["_window"], 1e-12, limit("gain_min", "min"), limit("gain_max", "max"))
    netlist = next(p for p in written if p.suffix == ".spice").resolve()
    bench = next(p for p in written if p.name == "window.sp")
    loop_bench = next(p for p in written if p.name == "loop.sp")
    # No test of this file reads the offset: the 200-copy Monte Carlo is left out (test_offset.py holds it).
    sim = simulate(design, [c], spec["_window"], netlist, bench, loop_bench, out=out / "runs", offset=False)[c.name]
    return calc, sim, spec["_window"]


V4_MISS = pytest.mark.xfail(strict=True, reason="listed miss: v4 is Vgs of M4, whose 2 um finger the table's 10 um "
                            "finger does not hold: ngspice's Vth of M4 is 5 mV higher (narrow width) and v4 17 mV")


@pytest.mark.parametrize("node", ["v2", "v3", pytest.param("v4", marks=V4_MISS), "OUT"])
def test_operating_point_against_ngspice(both_columns, node):
    # Case: the v0 design point at tt_27_3v3, Vin at the window's middle. Hand figures: OUT = Vin less the
    # M1-M2 mismatch (none in the schematic), so about 1.9 V; v3 = v4 = Vgs3 = Vgs4 by Eq. 2.78 (equal current
    # densities, Eq. 2.76), about 1.6 V, and v2 = OUT - Vgs1, about 0.8 V. Tolerance 10 mV a node against ngspice.
    calc, sim, window = both_columns
    hand = {"v2": 0.8, "v3": 1.6, "v4": 1.6, "OUT": window.at("mid")}[node]
    assert abs(calc["nodes"][node] - hand) < 0.05
    assert calc["nodes"][node] == pytest.approx(sim["nodes"][node], abs=0.010)


def test_supply_current_against_ngspice(both_columns):
    # Case: IBIAS + I1 + I2 + I3, about 20 + 20 + 20 + 400 uA; within 1 % of ngspice's largest over the window (the
    # mirror outputs' channel-length modulation moves it by about 2 uA).
    calc, sim, _ = both_columns
    assert calc["idd_a"] == pytest.approx(sim["idd_a"], rel=0.01)
    assert 440e-6 < calc["idd_a"] < 480e-6


def test_window_edges_against_the_window_bench(both_columns):
    # Case: the gain-in-the-bars edges of the table solve against the window bench (schematic, tt_27_3v3), within
    # 0.1 V, each on its own side of the middle (a swapped edge fails); the saturation edges against the DC sweep's
    # VDSsat crossings within 30 mV; the gain edges lie outside the saturation edges (the gain leaves its bars only
    # well into triode).
    calc, sim, window = both_columns
    mid = window.at("mid")
    for edge in ("window_lo_v", "window_hi_v"):
        assert calc[edge] == pytest.approx(sim[edge], abs=0.1), edge
    for edge in ("sat_lo_v", "sat_hi_v"):
        assert calc[edge] == pytest.approx(sim[edge], abs=0.03), edge
    assert calc["window_lo_v"] < calc["sat_lo_v"] < mid < calc["sat_hi_v"]
    assert calc["window_lo_v"] < mid < calc["window_hi_v"]


def test_bandwidth_and_gm_against_ngspice(both_columns):
    # Case: gm of M3 (the output device, strong inversion) within 2 %; the -3 dB bandwidth of the project's
    # extension of Eq. 2.99 within the acceptance's 15 % of the AC run's (a factor of 2 fails it).
    calc, sim, _ = both_columns
    assert calc["devices"]["M3"]["gm"] == pytest.approx(sim["devices"]["M3"]["gm"], rel=0.02)
    assert calc["bw_hz"] == pytest.approx(sim["bw_hz"], rel=0.15)


# --- RS1 and RS2 drawn: the table solve and Eq. 2.94 against ngspice (a second simulation) ------------------------

def test_rs_point_against_ngspice(tmp_path):
    # Case: tests/cases/follower_rs_study.design.json at tt_27_3v3, Vin at the window's middle: RS1 and RS2 at a
    # 50 mV drop (Eq. 2.77), each its segments in parallel at the kit's values from ngspice. Against the table's op
    # deck on its schematic. Hand figures: RS2 I3 and RS1 (I1 + I2) each about 50 mV; v3 = Vgs3 + RS2 I3 and
    # v4 = Vgs4 + RS1 (I1 + I2), so both about 50 mV above the committed point's 1.6 V or so; g'm3 =
    # gm3/(1 + gm3 RS2) (Eq. 2.94, with RS2 about 139 ohm and gm3 near 0.9 mS, about 0.89 gm3). Tolerances: 10 mV a
    # node (as the committed point's op test; v4 15 mV, its narrow M4 finger, DR-15); g'm3 and C3 within 15 % of
    # the same composition of ngspice's device figures; g'm3 within 1e-9 of Eq. 2.94 evaluated in the test from
    # the calculated gm3.
    from wicket_sizer.model.follower import components
    from wicket_sizer.table.follower import op_deck, passives, read_op
    case = ROOT / "tests" / "cases" / "follower_rs_study.design.json"
    d, c = load_design(case), corner("tt_27_3v3")
    window = load_spec()["_window"]
    written = write_all(case, ROOT / "designs" / "follower.toml", tmp_path / "views")
    netlist = next(p for p in written if p.suffix == ".spice").resolve()
    dev_sim, nodes_sim = read_op(run_ngspice(op_deck(d, c, window, netlist), tmp_path / "op"))
    _, _, rs = passives(d, c)
    assert rs[1] * d.currents_ua["I3"] * 1e-6 == pytest.approx(0.05, rel=0.05)
    assert rs[0] * 2 * d.currents_ua["I1"] * 1e-6 == pytest.approx(0.05, rel=0.05)
    op = Follower(d, c, rs_ohm=rs).solve(window.at("mid"))
    for node, tol in (("v2", 0.010), ("v3", 0.010), ("v4", 0.015), ("OUT", 0.010)):
        assert op.nodes_v[node] == pytest.approx(nodes_sim[node], abs=tol), node
    calc, sim = components(op.devices, 1e-12, rs[1]), components(dev_sim, 1e-12, rs[1])
    gm3 = op.devices["M3"]["gm"]
    assert calc["gm3p_s"] == pytest.approx(gm3 / (1 + gm3 * rs[1]), rel=1e-9)
    for key in ("gm3p_s", "c3_f"):
        assert calc[key] == pytest.approx(sim[key], rel=0.15), key


# --- a drawn asymmetry (design review DR-49) ---------------------------------------------------------------------

ASYMMETRY = ROOT / "tests" / "cases" / "follower_drawn_asymmetry.design.json"
# The bench's figures of the case at tt_27_3v3, from `wicket-sizer table --design` on it (the run of the commit that
# adds DR-49): the window bench's gain edges and the DC sweep's slope at the window's middle.
ASYMMETRY_BENCH = {"window_lo_v": 1.15, "window_hi_v": 2.57, "gain_mid_minus_1_ppm": -275.0}


@pytest.fixture(scope="module")
def asymmetry_calc():
    from wicket_sizer.design import load_design, load_spec
    from wicket_sizer.netlist import limit
    from wicket_sizer.table.follower import calculate
    return calculate(load_design(ASYMMETRY), corner("tt_27_3v3"), load_spec()["_window"], 1e-12,
                     limit("gain_min", "min"), limit("gain_max", "max"))


def test_a_drawn_asymmetrys_window_edges_from_its_own_solve(asymmetry_calc):
    # Case: tests/cases/follower_drawn_asymmetry.design.json at tt_27_3v3. Bench: gain edges 1.15 V and 2.57 V.
    # Before DR-49 the edges were walked by the central difference of the solve's OUT, which ripples by about 1 % a
    # 50 mV step where M1 and M2 are drawn unequal: 1.66 V and 2.18 V. Tolerance: 15 %, the table's band.
    for key in ("window_lo_v", "window_hi_v"):
        assert asymmetry_calc[key] == pytest.approx(ASYMMETRY_BENCH[key], rel=0.15), key


def test_a_drawn_asymmetrys_gain_deviation_has_the_benchs_sign(asymmetry_calc):
    # Case: the same. Bench: A_V - 1 = -275 ppm at mid-window. The whole-cell model at DC at the drawn devices' solve
    # read -498 ppm; Eqs. 2.84 to 2.88, which hold for matched devices, +109 ppm (the wrong sign). Figure: the
    # model's sign is the bench's.
    assert asymmetry_calc["gain_solve_mid"] - 1.0 < 0


@pytest.mark.xfail(strict=True, reason="listed miss (DR-49): A_V - 1 of the drawn asymmetry at tt_27_3v3 reads "
                                       "-498 ppm against the bench's -275 ppm, 81 % off")
def test_a_drawn_asymmetrys_gain_deviation_within_the_tables_band(asymmetry_calc):
    # Case: the same; tolerance 15 %.
    assert 1e6 * (asymmetry_calc["gain_solve_mid"] - 1.0) == pytest.approx(ASYMMETRY_BENCH["gain_mid_minus_1_ppm"],
                                                                          rel=0.15)


def test_dc_gain_against_the_solves_difference_on_the_committed_point():
    # Case: the committed design point at tt_27_3v3, Vin 1.2 V and 1.9 V (M1 and M2 drawn equal, where the solve's
    # central difference does not ripple). Figure: the whole-cell model's DC gain and the difference of OUT over
    # +-10 mV agree within 0.1 % (the committed point read 1.0093 against 1.0098 at 1.2 V).
    import numpy as np
    from wicket_sizer.design import load_design
    from wicket_sizer.model.follower import dc_gain
    from wicket_sizer.table.follower import passives
    d, c = load_design(ROOT / "designs" / "wicket_follower.design.json"), corner("tt_27_3v3")
    rz_ohm, cc_f, _ = passives(d, c)
    f = Follower(d, c)
    for vin in (1.2, 1.9):
        diff = (f.solve(vin + 0.01).nodes_v["OUT"] - f.solve(vin - 0.01).nodes_v["OUT"]) / 0.02
        assert dc_gain(f.solve(vin).devices, 1e-12, cc_f, rz_ohm) == pytest.approx(diff, rel=1e-3), vin
    assert np.isfinite(dc_gain(f.solve(1.9).devices, 1e-12, cc_f, rz_ohm))


def test_dc_gain_of_a_garbled_operating_point_fails():
    # Case: the committed point's operating point at tt_27_3v3 with M2's gm taken out, then set to nan. Figure:
    # ModelError naming M2 each time, never a number.
    from wicket_sizer.design import load_design
    from wicket_sizer.model.follower import ModelError, dc_gain
    f = Follower(load_design(ROOT / "designs" / "wicket_follower.design.json"), corner("tt_27_3v3"))
    dev = f.solve(1.9).devices
    dev["M2"] = {k: v for k, v in dev["M2"].items() if k != "gm"}
    with pytest.raises(ModelError, match="M2 has no gm"):
        dc_gain(dev, 1e-12, 4e-13, 5e3)
    dev["M2"]["gm"] = float("nan")
    with pytest.raises(ModelError, match="M2's gm is not finite"):
        dc_gain(dev, 1e-12, 4e-13, 5e3)


def test_pair_dummies_in_the_operating_point():
    # Case: the committed point at tt_27_3v3, Vin 1.9 V. The matched pairs' dummies (wicket_sizer.netlist.PAIR_DUMMIES:
    # MD12, two nfet fingers of M2's with drain and outer side on v3, gate and body on VSS; MDB12, two pfet fingers of
    # MB2's on v3 with the rest on VDD) are off, with no drain junction of their own (the shared diffusion is M2's and
    # MB2's). MD12: VDS 0, VSB v3, read at VGS 0 (its -v3 is below the tables' grid), no current, and its outer
    # side's junction (as of two fingers' outer sides) on v3. MDB12: VGS 0, VDS VDD - v3, no source junction that
    # counts. Hand figure: each one's Cdd is the table finger's at that bias times 2 W_finger / 10 um, MD12's Cjs the
    # finger's times the ratio of the two as. With dummies=False (the all-NMOS-II inductor, which draws none) they
    # are absent. Tolerance 1e-9 relative (the same lookup).
    d, c = load_design(ROOT / "designs" / "wicket_follower.design.json"), corner("tt_27_3v3")
    tables = load_tables(c)
    op = Follower(d, c, tables).solve(1.9)
    v3 = op.nodes_v["v3"]
    for name, end, kind, bias in (("MD12", "M2", "nfet", (-v3, 0.0, v3)), ("MDB12", "MB2", "pfet", (0.0, c.vdd_v - v3, 0.0))):
        q = op.devices[name]
        assert (q["vgs"], q["vds"], q["vsb"]) == pytest.approx(bias, abs=1e-12)
        assert q["cjd"] == 0.0
        unit_fet = Fet("unit", kind, tables[kind].finger_w_um, d.fets[end].l_um, 1)
        unit = Device(unit_fet, tables[kind])
        got = unit.small_signal(*bias)
        want = got["cdd"] * 2 * d.fets[end].finger_w_um / tables[kind].finger_w_um
        assert q["cdd"] == pytest.approx(want, rel=1e-9)
        if name == "MD12":
            two = Fet("two", kind, 2 * d.fets[end].finger_w_um, d.fets[end].l_um, 2).junctions()["as"]
            assert q["cjs"] == pytest.approx(got["cjs"] * two / unit_fet.junctions()["as"], rel=1e-9) and q["cjs"] > 0
            assert q["id"] == 0.0 and q["gm"] == 0.0 and q["gds"] == 0.0
        else:
            assert q["cjs"] == 0.0
    bare = Follower(d, c, tables, dummies=False).solve(1.9).devices
    assert "MD12" not in bare and "MDB12" not in bare
    assert bare["M1"]["gm"] == pytest.approx(op.devices["M1"]["gm"], rel=1e-12)
