"""The impact-ionization current of the tables (isub) and its place in the core's model, as lab notes (design review
DR-89: the all-NMOS-II inductor's Q_R at ff_m40_5v5 read 10 predicted against 5.42 simulated in lo_1m_q10, where
MB2 at |VDS| 4.3 V carries isub of some 4 % of its ID and a slope in VDS two to three times its gds)."""

import os

import numpy as np
import pytest

from conftest import ROOT, figures, run_ngspice
from wicket_sizer.design import Fet
from wicket_sizer.grid import load_grid
from wicket_sizer.model.nmos2_core import Device, Nodal, stamp_fet
from wicket_sizer.tables import DeviceTable

TABLES = ROOT / "build" / "tables"
VSG_V, VSD_V, STEP_V = 1.4, 4.26, 0.02   # a pfet mirror's bias at ff_m40_5v5 (MB2 of the inductor's cases)


def isub_deck(model: str, pdk: str) -> str:
    """One pfet finger of the tables (10 um, L = 3 um) at ff, -40 C, |VGS| 1.4 V: the operating point at |VDS| 4.26 V
    and a sweep of +-20 mV about it: isub, the channel's id and the drain's own current i(VD)."""
    j = Fet("unit", "pfet", 10.0, 3.0, 1).junctions()
    name = f"@m.xm0.m{model}"
    return f"""* isub of a pfet finger at ff_m40 (tests/test_isub.py)
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
XM0 d g 0 0 {model} w=10 l=3 nf=1 ad={j['ad']:.6g} as={j['as']:.6g} pd={j['pd']:.6g} ps={j['ps']:.6g}
VD d 0 {-VSD_V}
VG g 0 {-VSG_V}
.control
option numdgt=7
op
let isub_a = abs({name}[isub])
let id_a = abs({name}[id])
let idrain_a = abs(i(VD))
print isub_a id_a idrain_a
save all {name}[isub]
dc VD {-(VSD_V - STEP_V)} {-(VSD_V + STEP_V)} {-STEP_V}
let isw = abs({name}[isub])
let gii_fd_s = (isw[2] - isw[0]) / {2 * STEP_V}
print gii_fd_s
.endc
.end
"""


@pytest.fixture(scope="module")
def second_simulation(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set; the second simulation needs the sky130A kit")
    path = TABLES / "pfet_ff_m40.npz"
    assert path.is_file(), f"{path} is missing: make tables builds it"
    got = figures(run_ngspice(isub_deck(load_grid().devices["pfet"], pdk), tmp_path_factory.mktemp("isub")))
    dev = Device(Fet("MB2", "pfet", 10.0, 3.0, 1), DeviceTable(path))
    return got, dev.small_signal(VSG_V, VSD_V, 0.0), dev.current_a(VSG_V, VSD_V, 0.0)


def test_isub_and_its_slope_against_ngspice(second_simulation):
    # Case: the finger above. Figures: the lookup's isub within 5 % of ngspice's (log-interpolated between the grid's
    # |VDS| 4.0 and 4.5 V), its slope gii_d within 10 % of the sweep's central difference, isub more than 1 % of the
    # channel's current and gii_d above the channel's gds (else the case tests nothing), and the drain's current
    # (the DC solve's) the channel's and isub's sum, as ngspice's i(VD) is, within 2 %.
    got, ss, drain_a = second_simulation
    assert ss["isub"] == pytest.approx(got["isub_a"][0], rel=0.05)
    assert ss["gii_d"] == pytest.approx(got["gii_fd_s"][0], rel=0.10)
    assert got["isub_a"][0] > 0.01 * got["id_a"][0]
    assert ss["gii_d"] > ss["gds"]
    assert got["idrain_a"][0] == pytest.approx(got["id_a"][0] + got["isub_a"][0], rel=1e-4)
    assert drain_a == pytest.approx(got["idrain_a"][0], rel=0.02)
    assert ss["id"] == drain_a


def _bare(**q) -> dict:
    base = {k: 0.0 for k in ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "cjd",
                             "cjs")}
    base.update(q)
    return base


def test_the_stamp_of_isub_by_hand():
    # Case: a device whose only figures are gii_d = 2 uS and gii_g = 0.5 uS, drain at node X, gate at node G held
    # at 1 V (1 S to ground and 1 A into it), source and body at ground. Hand figure: isub leaves X into the body,
    # gii_g V(G) + gii_d V(X) = 0, so V(X) = -gii_g/gii_d = -0.25 V; with the body at X's own node no current
    # leaves X and V(X) is undefined, so the body at ground is what the case holds.
    y = Nodal(["X", "G"], {}, (), 1)
    stamp_fet(y, _bare(gii_d=2e-6, gii_g=0.5e-6), ("X", "G", "VSS", "VSS"), np.array([0j]))
    y.admit("G", "0", 1.0)
    v = np.linalg.solve(y.y[0], np.array([0.0, 1.0]))
    assert v[1] == pytest.approx(1.0, rel=1e-6)
    assert v[0].real == pytest.approx(-0.25, rel=1e-9)


def test_figures_without_isub_stamp_the_channel_alone():
    # Case: the same device's figures from ngspice (no gii_d or gii_g) with a gds of 1 uS. Hand figure: X's only
    # conductance is gds, the stamp adds nothing for isub.
    y = Nodal(["X"], {}, (), 1)
    stamp_fet(y, _bare(gds=1e-6), ("X", "G", "VSS", "VSS"), np.array([0j]))
    assert y.y[0, 0, 0].real == pytest.approx(1e-6, rel=1e-12)


def test_a_table_without_isub_is_refused(tmp_path):
    # Case: a table written before isub was saved (every other quantity there). Figure: TableError naming isub,
    # never a lookup with isub read as 0.
    from wicket_sizer.grid import TableError
    path = TABLES / "pfet_ff_m40.npz"
    with np.load(path) as f:
        arrays = {k: f[k] for k in f.files if k != "isub"}
    np.savez(tmp_path / "old.npz", **arrays)
    with pytest.raises(TableError, match="no isub"):
        DeviceTable(tmp_path / "old.npz")


def test_isub_is_what_moves_the_inductors_q_r_at_ff_m40_5v5():
    # The run that isolates the cause of the all-NMOS-II inductor's Q_R miss at ff_m40_5v5 (design review DR-89).
    # Case: lo_1m_q10 at ff_m40_5v5 as the check sizes it, its port simulated by the check's own bench, and the
    # model's Q_R of the same drawn cell twice: with the tables' isub slopes, and with them set to 0 (the model as
    # it was). Figures when this test was written: simulated 8.08, predicted 10.0 with isub, 14.8 without. Bound:
    # with isub within the check's 25 %, without it past 25 % (the miss it was: 10 predicted against 5.42).
    import copy
    from wicket_sizer.equations import nmos2_inductor as eq
    from wicket_sizer.model import nmos2_inductor as model
    from wicket_sizer.sizing import nmos2_inductor as sz
    from wicket_sizer.table import nmos2_inductor as chk
    case = next(c for c in sz.load_cases() if c.name == "lo_1m_q10" and c.corner == "ff_m40_5v5")
    (r,) = chk.size_all([case])
    chk.simulate_all([r], workers=1)
    assert not r.sim_note, r.sim_note
    s, p = r.sized, r.sized.point
    bare = copy.deepcopy(p.dev)
    for q in bare.values():
        q["gii_d"] = q["gii_g"] = 0.0

    def q_r(dev):
        e = model.elements(dev, s.c1_mim_f, s.c3_mim_f, p.own.rs2_ohm)
        return model.resonance(dev, s.c1_mim_f, s.c3_mim_f, eq.eq_2_107_omega_r(e), p.rs_ohm)[1]
    sim = r.simulated["q_r"]
    assert chk.within(q_r(p.dev), sim, chk.QR_TOL)
    assert not chk.within(q_r(bare), sim, chk.QR_TOL)
