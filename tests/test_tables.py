"""Device tables: the build's plumbing, the lookup, and three second simulations of the tables.

The second simulations (architecture, section 6) run the kit's model once more at one point of each device and
compare with what the table says there: gm against a finite difference of ID from a second sweep (2 %), Cgg
against the gate admittance of an AC run (5 %), and Vth against ngspice's operating-point print (0.5 mV).
They read build/tables, which `make tables` builds before the tests; a missing table fails them.
"""

import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT, figures, run_ngspice
from wicket_sizer import ngspice
from wicket_sizer.design import Fet
from wicket_sizer.grid import TableError, load_grid
from wicket_sizer.tables import QUANTITIES, DeviceTable, extreme_corner

TABLES = ROOT / "build" / "tables"


# --- synthetic tables of known form ---------------------------------------------------------------------------

def synthetic(path, vth_shift=0.0):
    """A table with gm/ID = 10 - 4 VGS (1/V) over VGS 0..2 V at every node, so VGS = (10 - gm/ID)/4, and
    Vth = 0.5 + 0.1 L + 0.05 VDS + 0.2 VSB + vth_shift, flat in VGS. ID = 1e-7 exp(10 VGS - 2 VGS^2)."""
    vgs = np.round(np.arange(0.0, 2.0001, 0.02), 6)
    l_um, vds, vsb = np.array([0.5, 1.0, 2.0]), np.array([0.1, 0.5, 1.5]), np.array([0.0, 1.0])
    shape = (l_um.size, vsb.size, vds.size, vgs.size)
    idv = np.broadcast_to(1e-7 * np.exp(10 * vgs - 2 * vgs ** 2), shape)
    arrays = {q: np.ones(shape, np.float32) * 1e-15 for q in QUANTITIES}
    arrays["id"] = idv.astype(np.float32)
    arrays["gm"] = (idv * (10 - 4 * vgs)).astype(np.float32)
    L, B, D = np.meshgrid(l_um, vsb, vds, indexing="ij")
    arrays["vth"] = np.broadcast_to((0.5 + 0.1 * L + 0.05 * D + 0.2 * B + vth_shift)[..., None], shape).astype(np.float32)
    np.savez(path, vgs_v=vgs.astype(np.float32), l_um=l_um.astype(np.float32), vds_v=vds.astype(np.float32),
             vsb_v=vsb.astype(np.float32), finger_w_um=np.float32(10.0), **arrays)
    return DeviceTable(path)


def test_lookup_of_a_known_table(tmp_path):
    # Case: gm/ID = 6 1/V gives VGS = (10 - 6)/4 = 1.0 V; Vth at L = 1.5 um, VDS = 1.0 V, VSB = 0.25 V is
    # 0.5 + 0.15 + 0.05 + 0.05 = 0.75 V (linear in each axis, so the interpolation is exact). Tolerance 1e-3.
    t = synthetic(tmp_path / "t.npz")
    assert t.vgs(6.0, 1.5, 1.0, 0.25) == pytest.approx(1.0, abs=1e-3)
    assert t.lookup("vth", 6.0, 1.5, 1.0, 0.25) == pytest.approx(0.75, abs=1e-3)
    # ID there: 1e-7 exp(10 - 2) = 2.981e-4 A
    assert t.lookup("id", 6.0, 1.0, 0.5, 0.0) == pytest.approx(1e-7 * math.exp(8), rel=0.01)


@pytest.mark.parametrize("point, bound", [
    (dict(gm_id=6.0, l_um=0.49, vds_v=1.0, vsb_v=0.0), "L \\(um\\) = 0.49 is outside the table's 0.5 to 2"),
    (dict(gm_id=6.0, l_um=2.01, vds_v=1.0, vsb_v=0.0), "L \\(um\\) = 2.01 is outside"),
    (dict(gm_id=6.0, l_um=1.0, vds_v=1.6, vsb_v=0.0), "VDS \\(V\\) = 1.6 is outside"),
    (dict(gm_id=6.0, l_um=1.0, vds_v=1.0, vsb_v=-0.1), "VSB \\(V\\) = -0.1 is outside"),
    (dict(gm_id=10.1, l_um=1.0, vds_v=1.0, vsb_v=0.0), "gm/ID = 10.1 1/V is outside"),
    (dict(gm_id=1.9, l_um=1.0, vds_v=1.0, vsb_v=0.0), "gm/ID = 1.9 1/V is outside"),
])
def test_lookup_just_past_each_bound_fails(tmp_path, point, bound):
    # Case: a point just past each edge of the grid (L under 0.5 um, over 2 um, VDS, VSB) or a gm/ID just past
    # the range the table reaches (above the peak of 10 - 4 x 0.0 ... the first usable point, below 10 - 4 x 2 = 2).
    t = synthetic(tmp_path / "t.npz")
    with pytest.raises(TableError, match=bound):
        t.lookup("gm", **point)


def test_lookup_just_inside_each_bound_answers(tmp_path):
    # Case: the same points just inside: L = 0.5 um and 2 um, VDS = 0.1 V (the float32 axis holds 0.1 + 1.5e-9),
    # gm/ID = 2.1 1/V (VGS = 1.975 V).
    t = synthetic(tmp_path / "t.npz")
    assert t.vgs(2.1, 0.5, 1.5, 1.0) == pytest.approx(1.975, abs=2e-3)
    assert t.vgs(6.0, 2.0, 0.1, 0.0) == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("pick, shifts, expect", [
    ("min", (0.1, -0.1), "b"), ("min", (-0.1, 0.1), "a"), ("max", (0.1, -0.1), "a"), ("max", (-0.1, 0.1), "b")])
def test_extreme_corner_in_both_orders(tmp_path, pick, shifts, expect):
    # Case: two corners whose Vth differs by 0.2 V, in both orders; the lowest and the highest Vth are picked
    # whichever comes first. Hand figure: 0.75 V + shift at the point of test_lookup_of_a_known_table.
    tables = {"a": synthetic(tmp_path / "a.npz", shifts[0]), "b": synthetic(tmp_path / "b.npz", shifts[1])}
    corner, value = extreme_corner(tables, "vth", pick, gm_id=6.0, l_um=1.5, vds_v=1.0, vsb_v=0.25)
    assert corner == expect
    assert value == pytest.approx(0.75 + shifts["ab".index(expect)], abs=1e-3)
    reversed_tables = dict(reversed(list(tables.items())))
    assert extreme_corner(reversed_tables, "vth", pick, gm_id=6.0, l_um=1.5, vds_v=1.0, vsb_v=0.25)[0] == expect


def test_missing_and_garbled_tables_fail(tmp_path):
    # Case: no file; a file cut short; a table lacking one quantity; a table holding a NaN.
    with pytest.raises(TableError, match="table not found"):
        DeviceTable(tmp_path / "none.npz")
    synthetic(tmp_path / "t.npz")
    data = (tmp_path / "t.npz").read_bytes()
    (tmp_path / "cut.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="not a readable table"):
        DeviceTable(tmp_path / "cut.npz")
    with np.load(tmp_path / "t.npz") as f:
        arrays = {k: f[k] for k in f.files}
    lacking = {k: v for k, v in arrays.items() if k != "cgd"}
    np.savez(tmp_path / "lacking.npz", **lacking)
    with pytest.raises(TableError, match="no cgd"):
        DeviceTable(tmp_path / "lacking.npz")
    arrays["gds"] = arrays["gds"].copy()
    arrays["gds"][0, 0, 0, 5] = np.nan
    np.savez(tmp_path / "nan.npz", **arrays)
    with pytest.raises(TableError, match="gds holds values that are not finite"):
        DeviceTable(tmp_path / "nan.npz")


def test_grid_of_the_project():
    # Case: the grid the plan states: 8 lengths from 0.5 um, VGS 0 to 5.5 V in 20 mV (276 points), 19 VDS values
    # with 8 at or below 0.5 V, at most 0.5 V apart above 1 V and up to 5.5 V (VDD's top, where MB3 and M3 sit at
    # 3 V and more), 5 VSB values from 0 to 2 V, 5 corners, 3 temperatures, 2 devices: 30 tables.
    g = load_grid()
    assert g.lengths_um == (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0)
    assert len(g.vgs_v) == 276 and g.vgs_v[0] == 0.0 and g.vgs_v[-1] == 5.5
    assert len(g.vds_v) == 19 and sum(v <= 0.5 for v in g.vds_v) == 8 and g.vds_v[-1] == 5.5
    above = [v for v in g.vds_v if v >= 1.0]
    assert max(b - a for a, b in zip(above, above[1:])) <= 0.5
    assert g.vsb_v == (0.0, 0.5, 1.0, 1.5, 2.0)
    assert len(g.names()) == 30


def test_garbled_grid_fails(tmp_path):
    # Case: a grid whose lengths do not rise, and one that is not TOML.
    text = (ROOT / "tables" / "grid.toml").read_text()
    bad = tmp_path / "grid.toml"
    bad.write_text(text.replace("lengths_um = [0.5, 0.6,", "lengths_um = [0.6, 0.5,"))
    with pytest.raises(TableError, match="lengths_um must rise"):
        load_grid(bad)
    bad.write_text(text + "\n[[[")
    with pytest.raises(TableError, match="not readable as TOML"):
        load_grid(bad)


# --- the ngspice runner ----------------------------------------------------------------------------------------

def test_ngspice_error_raises_with_the_log(tmp_path):
    # Case: a deck naming a subcircuit that does not exist; the run must raise and name its log.
    with pytest.raises(ngspice.NgspiceError, match="ngspice.log"):
        ngspice.run("* bad deck\nX1 a 0 nosuchcell\n.end\n", tmp_path)


def test_ngspice_missing_output_raises(tmp_path):
    # Case: a clean deck that writes no file although one is expected.
    with pytest.raises(ngspice.NgspiceError, match="wrote no out.txt"):
        ngspice.run("* quiet deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, ("out.txt",))


def test_a_failed_run_names_its_reason_with_no_wall_clock_limit(tmp_path):
    # Case: the runner has no time-out since design review DR-83; a run that fails still fails, and says why. An
    # unknown subcircuit: the error line is quoted. A deck that ngspice can't read to its end (an unclosed .control):
    # no output file is written, and the message names the one expected. Hand figure: both raise NgspiceError.
    import inspect
    assert "timeout" not in inspect.signature(ngspice.run).parameters
    with pytest.raises(ngspice.NgspiceError, match=r"(?i)nosuchcell.*ngspice.log"):
        ngspice.run("* bad deck\nX1 a 0 nosuchcell\n.end\n", tmp_path / "a")
    with pytest.raises(ngspice.NgspiceError, match=r"wrote no out\.txt|ngspice failed"):
        ngspice.run("* cut deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n", tmp_path / "b", ("out.txt",))


def test_a_garbled_output_of_a_run_raises(tmp_path):
    # Case: a run that ends cleanly but whose output file (written by the deck itself with wrdata) is then cut to a
    # header and a row that is not numbers: the reader raises naming the file's line.
    ngspice.run("* wrdata deck\nR1 a 0 1k\nV1 a 0 1\n.control\nset wr_singlescale\nset wr_vecnames\n"
                "dc V1 0 1 0.5\nwrdata out.txt v(a)\n.endc\n.end\n", tmp_path, ("out.txt",))
    path = tmp_path / "out.txt"
    assert ngspice.read_columns(path, ["v(a)"])["v(a)"] == pytest.approx([0.0, 0.5, 1.0])
    head = path.read_text().splitlines()[0]
    path.write_text(head + "\n0 garbled\n")
    with pytest.raises(ngspice.NgspiceError, match="out.txt:2"):
        ngspice.read_columns(path, ["v(a)"])


def test_unparsed_output_line_raises(tmp_path):
    # Case: a wrdata file with one line that is not numbers, and one with a short row.
    path = tmp_path / "w.txt"
    path.write_text("v-sweep a b\n0 1 2\n0.1 x 2\n")
    with pytest.raises(ngspice.NgspiceError, match="w.txt:3"):
        ngspice.read_columns(path, ["a"])
    path.write_text("v-sweep a b\n0 1 2\n0.1 2\n")
    with pytest.raises(ngspice.NgspiceError, match="2 fields where the header has 3"):
        ngspice.read_columns(path, ["a"])
    with pytest.raises(ngspice.NgspiceError, match="no column 'c'"):
        ngspice.read_columns(path, ["c"])


# --- the build and its dependencies ----------------------------------------------------------------------------

def test_design_edits_rebuild_no_table():
    # Case (design review DR-7): with the tables built, `make -n netlist layout` as if the design point and the
    # specification input had just changed (-W) plans no table run.
    missing = [name for name in load_grid().names() if not (TABLES / f"{name}.npz").is_file()]
    assert not missing, f"build the tables first (make tables); missing {missing[:3]}"
    done = subprocess.run(["make", "-n", "-W", "designs/wicket_follower.design.json", "-W", "designs/follower.toml",
                           "netlist", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "wicket_sizer.cli netlist" in done.stdout  # the design edit does rebuild the netlist
    assert "tables" not in done.stdout


# --- second simulations of the tables -------------------------------------------------------------------------

POINT = dict(l_um=1.0, vds_v=1.5, vsb_v=0.5, vgs_v=1.2)


def second_deck(device: str, model: str, pdk: str) -> str:
    """One transistor as the table deck draws it (L = 1 um, one 10 um finger), at |VGS| = 1.2 V, |VDS| = 1.5 V,
    |VSB| = 0.5 V: an operating point, a +-10 mV VGS sweep, and a 1 MHz AC run on the gate, whose drain and source
    currents give the transcapacitances dQd/dVg and dQs/dVg (the drain's and the source's rows of the matrix)."""
    s = -1.0 if device == "pfet" else 1.0
    j = Fet("unit", device, 10.0, POINT["l_um"], 1).junctions()
    name = f"@m.xm0.m{model}"
    return f"""* second simulation of the {device} table
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
XM0 d g s b {model} w=10 l=1 nf=1 ad={j['ad']:.6g} as={j['as']:.6g} pd={j['pd']:.6g} ps={j['ps']:.6g}
VD d 0 {s * POINT['vds_v']}
VG g 0 dc {s * POINT['vgs_v']} ac 1
VB b 0 {-s * POINT['vsb_v']}
VS s 0 0
.control
op
let vth_v = abs({name}[vth])
print vth_v
dc VG {s * (POINT['vgs_v'] - 0.01)} {s * (POINT['vgs_v'] + 0.01)} {s * 0.01}
let idd = i(VD)
let gm_fd_s = abs(idd[2] - idd[0]) / 0.02
print gm_fd_s
ac lin 1 1e6 1e6
let cgg_ac_f = abs(imag(i(VG))) / (2 * 3.141592653589793 * 1e6)
print cgg_ac_f
let cdg_ac_f = imag(-i(VD)) / (2 * 3.141592653589793 * 1e6)
print cdg_ac_f
let csg_ac_f = imag(-i(VS)) / (2 * 3.141592653589793 * 1e6)
print csg_ac_f
.endc
.end
"""


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_second_simulations_of_the_tt_27_table(tmp_path, device):
    import os
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set; the second simulation needs the sky130A kit")
    path = TABLES / f"{device}_tt_27.npz"
    assert path.is_file(), f"{path} is missing: make tables builds it"
    table = DeviceTable(path)
    model = load_grid().devices[device]
    got = figures(run_ngspice(second_deck(device, model, pdk), tmp_path))
    at = dict(l_um=POINT["l_um"], vds_v=POINT["vds_v"], vsb_v=POINT["vsb_v"])
    # gm: the table's against the finite difference of a second sweep, within 2 %.
    assert table.at_vgs("gm", POINT["vgs_v"], **at) == pytest.approx(got["gm_fd_s"][0], rel=0.02, abs=0)
    # Cgg: the table's against the gate admittance at 1 MHz, within 5 %.
    assert table.at_vgs("cgg", POINT["vgs_v"], **at) == pytest.approx(got["cgg_ac_f"][0], rel=0.05, abs=0)
    # The drain's and the source's charge against the gate (signed: both negative for a device in saturation, the
    # source's the larger): the table's Cdg and Csg against the drain and source currents of the AC run, within 5 %.
    assert table.at_vgs("cdg", POINT["vgs_v"], **at) == pytest.approx(got["cdg_ac_f"][0], rel=0.05, abs=0)
    assert table.at_vgs("csg", POINT["vgs_v"], **at) == pytest.approx(got["csg_ac_f"][0], rel=0.05, abs=0)
    assert got["csg_ac_f"][0] < got["cdg_ac_f"][0] < 0
    # Vth: the table's against the operating point's print, within 0.5 mV.
    assert table.at_vgs("vth", POINT["vgs_v"], **at) == pytest.approx(got["vth_v"][0], abs=5e-4)
    # And the same gm through the gm/ID lookup, which inverts the table at this VGS (within 1 %).
    gm_id = table.at_vgs("gm", POINT["vgs_v"], **at) / table.at_vgs("id", POINT["vgs_v"], **at)
    assert table.vgs(gm_id, **at) == pytest.approx(POINT["vgs_v"], abs=0.005)


def test_cli_lists_the_grid_and_refuses_an_unknown_table(tmp_path):
    # Case: `wicket-sizer tables --list` names the 30 tables; a table of a kit corner that does not exist
    # (nfet_nokit_27) exits 2 with its reason and builds nothing.
    import sys
    listed = subprocess.run([sys.executable, "-m", "wicket_sizer.cli", "tables", "--list"], cwd=ROOT,
                            capture_output=True, text=True)
    assert listed.returncode == 0 and len(listed.stdout.split()) == 30
    bad = subprocess.run([sys.executable, "-m", "wicket_sizer.cli", "tables", "nfet_nokit_27", "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 2 and "'nfet_nokit_27' is no table of the grid" in bad.stderr
    assert not any(tmp_path.iterdir())


def test_build_without_the_kit_fails(tmp_path):
    # Case: PDK_ROOT naming a folder without the kit's models; the build refuses before running ngspice.
    from wicket_sizer.tables import build
    with pytest.raises(TableError, match="not under PDK_ROOT"):
        build("nfet_tt_27", out=tmp_path, pdk_root=str(tmp_path))


def test_plot_draws_built_tables_without_running_ngspice(tmp_path, monkeypatch):
    # Case: a grid of two tables, one already built on it (a synthetic table whose axes are the grid's) and one
    # built on another grid's axes. `tables --plot` must draw the first without a build and build only the second;
    # the build is replaced by a stand-in that records its name and writes a table on the grid.
    from wicket_sizer import cli, tables
    text = (ROOT / "tables" / "grid.toml").read_text()
    text = text.replace("lengths_um = [0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0]", "lengths_um = [0.5, 1.0, 2.0]")
    text = text.replace("vgs_v = {start = 0.0, stop = 5.5, step = 0.02}", "vgs_v = {start = 0.0, stop = 2.0, step = 0.02}")
    text = text.replace("vds_v = [0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, "
                        "4.5, 5.0, 5.5]", "vds_v = [0.1, 0.5, 1.5]")
    text = text.replace("vsb_v = [0.0, 0.5, 1.0, 1.5, 2.0]", "vsb_v = [0.0, 1.0]")
    text = text.replace('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["tt"]')
    text = text.replace("temps_c = [-40, 27, 125]", "temps_c = [27]")
    grid_path = tmp_path / "grid.toml"
    grid_path.write_text(text)
    grid = load_grid(grid_path)
    assert grid.names() == ["nfet_tt_27", "pfet_tt_27"]
    out = tmp_path / "tables"
    out.mkdir()
    synthetic(out / "nfet_tt_27.npz")                       # on the grid's axes
    np.savez(out / "pfet_tt_27.npz", vgs_v=np.zeros(3, np.float32))   # another grid's (and no quantities)
    assert tables.built_on_grid(out / "nfet_tt_27.npz", grid)
    assert not tables.built_on_grid(out / "pfet_tt_27.npz", grid)
    assert not tables.built_on_grid(out / "none.npz", grid)
    built = []

    def stand_in(name, grid_file, folder):
        built.append(name)
        synthetic(folder / f"{name}.npz")
        return folder / f"{name}.npz"

    monkeypatch.setattr(tables, "build", stand_in)
    assert cli.main(["tables", "--plot", "--grid", str(grid_path), "--out", str(out)]) == 0
    assert built == ["pfet_tt_27"]
    assert sorted(p.name for p in (out / "plots").iterdir()) == ["nfet_tt_27.png", "pfet_tt_27.png"]


def test_built_on_grid_refuses_a_finger_width_of_another_grid(tmp_path):
    # Case: the axes match but the finger width (10 um in the synthetic table) differs from the grid's by 0.1 um.
    from wicket_sizer import tables
    path = tmp_path / "t.npz"
    synthetic(path)
    base = dict(models="m", lengths_um=(0.5, 1.0, 2.0), vgs_v=tuple(np.round(np.arange(0.0, 2.0001, 0.02), 6)),
                vds_v=(0.1, 0.5, 1.5), vsb_v=(0.0, 1.0), corners=("tt",), temps_c=(27,), devices={"nfet": "x"})
    from wicket_sizer.grid import Grid
    assert tables.built_on_grid(path, Grid(finger_w_um=10.0, **base))
    assert not tables.built_on_grid(path, Grid(finger_w_um=10.1, **base))
