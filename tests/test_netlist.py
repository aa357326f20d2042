"""The schematic netlist and the benches, as written from the design point and the specification input."""

import json
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from wicket_sizer.design import DesignError, load_design, load_spec
from wicket_sizer.netlist import render_benches, render_cell, write_all

DESIGN = ROOT / "designs" / "wicket_follower.design.json"
SPEC = ROOT / "designs" / "follower.toml"


def subckt_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_ports_in_order():
    # Case: the architecture's pin order, IN SNS OUT IBIAS VDD VSS (section 2), on the .subckt line.
    text = render_cell(load_design(DESIGN))
    head = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert head.split() == [".subckt", "wicket_follower", "IN", "SNS", "OUT", "IBIAS", "VDD", "VSS"]


def test_device_count_and_kinds():
    # Case: eight transistors (MB0..MB3, M1..M4), the matched pairs' two dummies (MD12: two nfet fingers of M2's,
    # drain and outer side on v3, gate and body on VSS; MDB12: two pfet fingers of MB2's, drain on v3 and the rest on
    # VDD), CC and RZ; RS1 and RS2 only when the design point has them.
    lines = subckt_lines(render_cell(load_design(DESIGN)))
    devices = [line.split()[0] for line in lines if line.startswith("X")]
    data = json.loads(DESIGN.read_text())["devices"]
    expected = 12 + (2 if "RS1" in data else 0)
    assert len(devices) == expected
    models = {line.split()[0]: line.split()[5] if line.startswith("XM") else None for line in lines if line.startswith("XM")}
    assert {name for name, model in models.items() if model.endswith("pfet_g5v0d10v5")} == \
        {"XMB0", "XMB1", "XMB2", "XMB3", "XMDB12"}
    assert {name for name, model in models.items() if model.endswith("nfet_g5v0d10v5")} == \
        {"XM1", "XM2", "XM3", "XM4", "XMD12"}
    dummies = {line.split()[0]: line.split() for line in lines if line.startswith("XMD")}
    assert dummies["XMD12"][1:5] == ["v3", "VSS", "v3", "VSS"] and dummies["XMDB12"][1:5] == ["v3", "VDD", "VDD", "VDD"]
    for name, end in (("XMD12", "M2"), ("XMDB12", "MB2")):
        f = data[end]
        assert f"w={2 * f['w_um'] / f['nf']:.6g}" in dummies[name] and f"l={f['l_um']:g}" in dummies[name]
        assert "nf=2" in dummies[name] and "ad=0" in dummies[name]


def test_dummies_follow_the_ends_of_an_unequal_pair():
    # Case: MB2 drawn with one finger where MB1 has two (the fault mb2_weak). Hand figure: the pair is drawn
    # MB1 MB1 MB2 (B in the middle, A split round it: A's one finger at the right end), so one pfet dummy sits on MB1's
    # drain v4 and one on MB2's v3, one finger each. Found: the schematic's dummy lines. Tolerance: exact.
    import dataclasses
    d = load_design(DESIGN)
    weak = dataclasses.replace(d, fets={**d.fets, "MB2": dataclasses.replace(d.fets["MB2"], w_um=10.0, nf=1)})
    lines = subckt_lines(render_cell(weak))
    dummies = sorted(line.split()[:5] + [line.split()[8]] for line in lines if line.startswith("XMDB"))
    assert dummies == [["XMDB12A", "v3", "VDD", "VDD", "VDD", "nf=1"], ["XMDB12B", "v4", "VDD", "VDD", "VDD", "nf=1"]]


def test_sns_reaches_only_m1_gate_and_mim_top_plate_first():
    # Case: SNS is the feedback input, M1's gate alone; the MIM's top plate (c0) is RZ's node, not OUT.
    lines = subckt_lines(render_cell(load_design(DESIGN)))
    sns = [line.split()[0] for line in lines if line.startswith("X") and "SNS" in line.split()[1:5]]
    assert sns == ["XM1"]
    cc = next(line.split() for line in lines if line.startswith("XCC"))
    assert cc[1:3] == ["ncc", "OUT"]


def test_eq_2_76_from_the_design_point():
    # Case: Eq. 2.76 of the dissertation (Section 2.8.1), W4/W3 = (I1 + I2)/I3 with L3 = L4. Hand figures from
    # the design point: I1 = I2 = 20 uA x 20/20, I3 = 20 uA x 400/20, so (I1 + I2)/I3 = 0.1; W4/W3 = 2/20 = 0.1.
    design = load_design(DESIGN)
    drawn, wanted = design.eq_2_76()
    assert drawn == pytest.approx(wanted, rel=1e-9)
    assert design.fets["M3"].l_um == design.fets["M4"].l_um
    # and the netlist carries the same widths
    text = render_cell(design)
    w = {m: float(re.search(rf"^XM{m} .* w=([0-9.e+-]+)", text, re.M)[1]) for m in ("3", "4")}
    assert w["4"] / w["3"] == pytest.approx(wanted, rel=1e-6)


def test_junctions_from_finger_geometry():
    # Case: an nf = 2 device of W = 20 um: 10 um fingers, one inner drain, two outer sources, 0.29 um each.
    # Hand figures: ad = 10 x 0.29 = 2.9 um2, as = 5.8 um2, pd = 2 x (10 + 0.29) = 20.58 um, ps = 41.16 um.
    from wicket_sizer.design import Fet
    j = Fet("M", "nfet", 20.0, 1.0, 2).junctions()
    assert j == pytest.approx({"ad": 2.9, "as": 5.8, "pd": 20.58, "ps": 41.16})


def test_benches_take_the_window_from_the_specification_input():
    # Case (design review DR-2): the window the benches sweep is the one written in designs/follower.toml,
    # read here straight from the TOML, not through the project's reader.
    window = tomllib.loads(SPEC.read_text())["window"]
    lo, hi = window["vin_lo_v"], window["vin_hi_v"]
    assert hi - lo == pytest.approx(1.0)
    benches = render_benches(load_design(DESIGN), load_spec(SPEC), SPEC)
    sweep = re.search(r"^dc VIN (\S+) (\S+) (\S+)$", benches["dc"], re.M)
    start, stop, step = map(float, sweep.groups())
    assert start + step == pytest.approx(lo) and stop - step == pytest.approx(hi)
    points = [float(v) for v in re.findall(r"^alter VIN dc = (\S+)$", benches["ac"], re.M)]
    assert points == pytest.approx([lo, 0.5 * (lo + hi), hi])


def test_window_moved_in_the_specification_input_moves_the_benches(tmp_path):
    # Case: a copy of the specification input with the window 0.1 V lower; the benches follow it.
    text = SPEC.read_text()
    lo = tomllib.loads(text)["window"]["vin_lo_v"]
    moved = re.sub(r"^vin_lo_v = .*$", f"vin_lo_v = {lo - 0.1:.2f}", text, flags=re.M)
    moved = re.sub(r"^vin_hi_v = .*$", f"vin_hi_v = {lo + 0.9:.2f}", moved, flags=re.M)
    spec = tmp_path / "follower.toml"
    spec.write_text(moved)
    ac = render_benches(load_design(DESIGN), load_spec(spec), spec)["ac"]
    assert float(re.findall(r"^alter VIN dc = (\S+)$", ac, re.M)[0]) == pytest.approx(lo - 0.1)


@pytest.mark.parametrize("garble", ["missing", "not json", "no M4", "nf of 0", "width as text", "L under 0.5 um",
                                    "RS1 without RS2", "RS segments 0", "RS segments as text"])
def test_bad_design_point_fails_and_writes_nothing(tmp_path, garble):
    # Case: a missing or garbled design point. Hand figure: a DesignError naming the file, and no file under out.
    data = json.loads(DESIGN.read_text())
    path = tmp_path / "design.json"
    if garble == "not json":
        path.write_text(DESIGN.read_text()[:-40])
    elif garble != "missing":
        if garble == "no M4":
            del data["devices"]["M4"]
        elif garble == "nf of 0":
            data["devices"]["M1"]["nf"] = 0
        elif garble == "width as text":
            data["devices"]["M2"]["w_um"] = "40u"
        elif garble == "L under 0.5 um":
            data["devices"]["M3"]["l_um"] = 0.49
        elif garble == "RS1 without RS2":
            data["devices"]["RS1"] = {"kind": "res", "l_um": 2.0}
        elif garble.startswith("RS segments"):
            data["devices"]["RS1"] = {"kind": "res", "l_um": 2.0, "segments": 0 if garble.endswith("0") else "2"}
            data["devices"]["RS2"] = {"kind": "res", "l_um": 2.0}
        path.write_text(json.dumps(data))
    out = tmp_path / "build"
    with pytest.raises(DesignError, match=str(path.name)):
        write_all(path, SPEC, out)
    assert not out.exists() or not any(out.rglob("*"))


def test_bad_window_fails(tmp_path):
    # Case: a window of 0.9 V instead of 1.0 V; the specification input is refused, nothing written.
    spec = tmp_path / "follower.toml"
    spec.write_text(re.sub(r"^vin_hi_v = .*$", "vin_hi_v = 2.3", SPEC.read_text(), flags=re.M))
    with pytest.raises(DesignError, match="1.0 V"):
        write_all(DESIGN, spec, tmp_path / "build")
    assert not (tmp_path / "build").exists()


# The specification input's entries (design review DR-47): each is read and takes effect, or is refused by name.


def _spec_text(old, new):
    text = SPEC.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, says", [
    ("[load]", "[supply]\nvdd_min_v = 3.0\n\n[load]",
     r"no part of the project reads supply; the supplies and temperatures are the locked limits' corners"),
    ("ibias_ua = 30.0", "ibias_uA = 30.0", r"no part of the project reads sizing.ibias_uA\b"),
    ("idd_max_ua = 475.0", "idd_max_ua = 475.0\nidd_typ_ua = 400.0", r"reads targets.idd_typ_ua"),
    ("cl_f = 1e-12", "cl_f = 1e-12\ncl_max_f = 2e-12", r"reads load.cl_max_f"),
    ('cell = "wicket_follower"', 'cell = "nokit_follower"', r"cell must be 'wicket_follower'"),
    ('["IN", "SNS", "OUT",', '["IN", "OUT", "SNS",', r"ports must be \['IN', 'SNS', 'OUT'"),
    ("cl_f = 1e-12", "cl_f = 0", r"load.cl_f must be greater than 0"),
    ("cl_f = 1e-12", "cl_f = \"1p\"", r"load.cl_f must be a number"),
], ids=["supply", "misspelt sizing entry", "unread target", "unread load entry", "other cell", "pins swapped",
        "zero load", "load as text"])
def test_an_unread_or_wrong_entry_of_the_specification_input_is_refused(tmp_path, old, new, says):
    # Case: designs/follower.toml with one entry added, misspelt or changed. Hand figure: DesignError naming it.
    spec = tmp_path / "follower.toml"
    spec.write_text(_spec_text(old, new))
    with pytest.raises(DesignError, match=says):
        load_spec(spec)


def test_the_load_is_read():
    # Case: designs/follower.toml. Hand figure: its [load] cl_f, 1 pF, kept as _cl_f.
    assert load_spec(SPEC)["_cl_f"] == 1e-12


def test_cli_exits_2_on_a_garbled_design_point(tmp_path):
    # Case: the command line on a garbled design point prints the reason and exits 2.
    path = tmp_path / "design.json"
    path.write_text("{")
    done = subprocess.run([sys.executable, "-m", "wicket_sizer.cli", "netlist", "--design", str(path), "--out",
                           str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "not readable as JSON" in done.stderr
    assert not (tmp_path / "build").exists()


def test_netlist_runs_in_ngspice_with_the_kit(tmp_path):
    # Case: the written netlist loads with the kit's models at tt and holds Vout = Vin at mid-window within
    # 20 mV (the offset row's bound; no mismatch here, so the figure is the systematic offset alone).
    import os
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set; this test needs the sky130A kit")
    spec = load_spec(SPEC)
    vin = spec["_window"].at("mid")
    deck = f"""* netlist smoke test
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
{render_cell(load_design(DESIGN))}
XDUT IN OUT OUT IBIAS VDD 0 wicket_follower
VDD VDD 0 3.3
VIN IN 0 {vin}
IB IBIAS 0 20u
.control
op
let vos_mv = (v(out) - v(in)) * 1000
print vos_mv
.endc
.end
"""
    from conftest import figures, run_ngspice
    got = figures(run_ngspice(deck, tmp_path))
    assert abs(got["vos_mv"][0]) < 20.0


def test_rs_segments_in_parallel_in_the_netlist():
    # Case: tests/cases/follower_rs_study.design.json (RS1 in 2 segments, RS2 in 11, Eq. 2.77 at a 50 mV drop).
    # Hand figure: XRS1_1, XRS1_2 from s4 to VSS and XRS2_1 .. XRS2_11 from s3 to VSS, each at its segment's length;
    # M4's source on s4 and M3's on s3.
    from wicket_sizer.netlist import render_cell
    d = load_design(ROOT / "tests" / "cases" / "follower_rs_study.design.json")
    text = render_cell(d)
    rs1 = re.findall(r"^XRS1_(\d+) s4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=(\S+)$", text, re.M)
    rs2 = re.findall(r"^XRS2_(\d+) s3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=(\S+)$", text, re.M)
    assert [int(k) for k, _ in rs1] == list(range(1, d.rs1_segments + 1)) and d.rs1_segments == 2
    assert [int(k) for k, _ in rs2] == list(range(1, d.rs2_segments + 1)) and d.rs2_segments == 11
    assert {float(l) for _, l in rs1} == {d.rs1_l_um} and {float(l) for _, l in rs2} == {d.rs2_l_um}
    assert re.search(r"^XM4 v2 v4 s4 ", text, re.M) and re.search(r"^XM3 OUT v3 s3 ", text, re.M)
