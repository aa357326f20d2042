"""The project's small-signal model of the whole follower (wicket_sizer.model.follower), as lab notes.

Its figures are checked once against a second simulation: ngspice's own device figures at one operating point,
put into the model, against the loop bench and the closed loop run in ngspice on the same schematic. A model with
a device's stamp of the wrong sense (a transconductance or a transcapacitance reversed), or with two-terminal
capacitors in place of the capacitance matrix, misses by far more than the tolerance.
"""

import copy
import math

import numpy as np
import pytest

from conftest import ROOT, figures, run_ngspice
from wicket_sizer.model import follower as ss
from wicket_sizer.corners import corner, header
from wicket_sizer.design import load_design, load_spec
from wicket_sizer.kit_values import values as kit_values
from wicket_sizer.ngspice import read_columns
from wicket_sizer.netlist import render_benches
from wicket_sizer.table.follower import op_deck, read_op

SPEC = ROOT / "designs" / "follower.toml"
CORNER = "ss_m40_5v5"   # the least margin of the committed design point


@pytest.fixture(scope="module")
def second_simulation(tmp_path_factory):
    """ngspice's device figures at the window's middle, its loop bench and its closed loop, on the schematic."""
    out = tmp_path_factory.mktemp("small_signal")
    c = corner(CORNER)
    design, spec = load_design(), load_spec(SPEC)
    window = spec["_window"]
    netlist = ROOT / "build" / "netlist" / "wicket_follower.spice"
    assert netlist.is_file(), "make netlist writes the schematic this test reads"
    dev, _ = read_op(run_ngspice(op_deck(design, c, window, netlist.resolve()), out / "op"))
    bench = render_benches(design, spec, SPEC)["loop"].split("\n", 1)[1]
    loop = figures(run_ngspice(f"* loop bench at {c.name}\n{header(c)}.include {netlist}\n" + bench, out / "loop"))
    cols = read_columns(out / "op" / "ac.txt", ["frequency", "hr", "hi"])
    rz_ohm, cc_f = kit_values(c, design.rz_l_um, design.cc_w_um, design.cc_l_um)
    return {"dev": dev, "loop": loop, "f": np.array(cols["frequency"]),
            "h": np.array(cols["hr"]) + 1j * np.array(cols["hi"]), "rz": rz_ohm, "cc": cc_f}


def test_model_against_the_loop_probe_and_closed_loop(second_simulation):
    # Case: the committed design point at ss_m40_5v5, the window's middle. Second simulation: the loop bench
    # (Tian's probe at SNS) and Vout/Vin of the op deck's AC run, on the schematic. Tolerance: 2.5 deg in the margin,
    # 8 % in the crossover, 5 % in |Vout/Vin| at 10, 50 and 100 MHz (the model keeps no distributed or
    # non-quasi-static effect).
    g = second_simulation
    model = ss.exact(g["dev"], 1e-12, g["cc"], g["rz"])
    assert model["pm_deg"] == pytest.approx(g["loop"]["pm_deg"][1], abs=2.5)
    assert model["f_u_hz"] == pytest.approx(g["loop"]["fu_mhz"][1] * 1e6, rel=0.08)
    for f_hz in (10e6, 50e6, 100e6):
        k = int(np.argmin(np.abs(g["f"] - f_hz)))
        h = ss.closed_loop(g["dev"], 1e-12, g["cc"], g["rz"], g["f"][k])[0]
        assert abs(h) == pytest.approx(abs(g["h"][k]), rel=0.05)


def test_two_terminal_capacitors_miss_the_probe(second_simulation):
    # Case: the same point with each transistor's drain and source rows made reciprocal (dQd/dVg = dQg/dVd, as a
    # model of two-terminal capacitors has them). Hand figure: the margin moves more than the 2.5 deg tolerance
    # away from the probe (at ss_m40_5v5 such a model read 56.9 deg where the probe read 49.0), so the test above
    # tells the two models apart.
    g = second_simulation
    dev = copy.deepcopy(g["dev"])
    for q in dev.values():
        q["cdg"], q["csg"] = -q["cgd"], -q["cgs"]
    model = ss.exact(dev, 1e-12, g["cc"], g["rz"])
    assert abs(model["pm_deg"] - g["loop"]["pm_deg"][1]) > 2.5


def test_grid_figures_against_exact(second_simulation):
    # Case: on_grid (40 points a decade, log interpolation) against exact (brentq) at one point. Tolerance 1 % and
    # 0.3 deg.
    g = second_simulation
    model = ss.exact(g["dev"], 1e-12, g["cc"], g["rz"])
    bw, pm, fu = ss.on_grid(g["dev"], 1e-12, g["cc"], g["rz"])
    assert float(bw) == pytest.approx(model["bw_hz"], rel=0.01)
    assert float(pm) == pytest.approx(model["pm_deg"], abs=0.3)
    assert float(fu) == pytest.approx(model["f_u_hz"], rel=0.01)


def test_many_rz_by_rank_one_updates_against_a_solve_each(second_simulation):
    # Case: on_grid_rz (every RZ from one solve at the first by Sherman-Morrison, stage 2's reading) against on_grid
    # with each RZ solved on its own, at RZ from half to four times the point's, the point's first and last, and
    # at 1 ohm and 1 Mohm. Tolerance 1e-9 relative on the bandwidth and the crossover, 1e-7 deg on the margin: a
    # wrong sign or a factor in the update moves them by per cent. The first RZ's figures equal on_grid's exactly.
    g = second_simulation
    rz = np.array([g["rz"], 0.5 * g["rz"], 2.0 * g["rz"], 4.0 * g["rz"], 1.0, 1e6])
    bw, pm, fu = ss.on_grid_rz(g["dev"], 1e-12, g["cc"], rz)
    for k, r in enumerate(rz):
        one = ss.on_grid(g["dev"], 1e-12, g["cc"], float(r))
        assert bw[k] == pytest.approx(float(one[0]), rel=1e-9), r
        assert pm[k] == pytest.approx(float(one[1]), abs=1e-7), r
        assert fu[k] == pytest.approx(float(one[2]), rel=1e-9), r
    assert abs(pm[2] - pm[0]) > 1.0   # the RZ axis moves the margin: the update is not a no-op


@pytest.mark.parametrize("bad", [0.0, -5e3, math.nan, math.inf])
def test_rank_one_reading_refuses_a_garbled_rz(second_simulation, bad):
    g = second_simulation
    with pytest.raises(ss.ModelError, match="rz_ohm"):
        ss.on_grid_rz(g["dev"], 1e-12, g["cc"], np.array([g["rz"], bad]))


def test_reversed_transconductance_is_no_negative_feedback_loop(second_simulation):
    # Case: M2's gm reversed in sign, so the main loop's return ratio is negative at 10 Hz. exact must refuse the
    # margin, and on_grid must give -inf, never a number.
    g = second_simulation
    dev = copy.deepcopy(g["dev"])
    dev["M2"]["gm"] = -dev["M2"]["gm"]
    with pytest.raises(ss.ModelError, match="negative-feedback"):
        ss.exact(dev, 1e-12, g["cc"], g["rz"])
    assert float(ss.on_grid(dev, 1e-12, g["cc"], g["rz"])[1]) == -math.inf


@pytest.mark.parametrize("garble", ["missing device", "missing quantity", "nan", "zero resistance"])
def test_garbled_figures_fail(second_simulation, garble):
    # Case: a device or a quantity missing, a NaN, RZ of 0 ohm: each raises ModelError, never a figure.
    g = second_simulation
    dev = copy.deepcopy(g["dev"])
    rz = g["rz"]
    if garble == "missing device":
        del dev["M3"]
    elif garble == "missing quantity":
        del dev["M1"]["cdg"]
    elif garble == "nan":
        dev["MB3"]["cjd"] = float("nan")
    else:
        rz = 0.0
    with pytest.raises(ss.ModelError):
        ss.exact(dev, 1e-12, g["cc"], rz)
