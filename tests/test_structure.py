"""The structure check (wicket_sizer/layout/check.py) on the built layout and on cut copies of it.

The clean case is build/gds/wicket_follower.gds, which `make layout` builds before `make test`; a missing one fails
here. Each cut copy is made in the test with klayout.db from that GDS (flattened), written to the test's folder and
checked with the committed design point. Each case notes the cut, the hand figure, the figure found, and the
tolerance.
"""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from wicket_sizer.design import load_design
from wicket_sizer.layout import check as ck
from wicket_sizer.layout.geometry import SD_NM, TAP_NM

DESIGN = load_design()
RULES = ["p-tap ring", "n-tap ring"] + [f"{p} {n}" for p in ("M1/M2", "MB1/MB2")
                                        for n in ("found", "island", "dummies", "common centroid")]


def verdicts(rules) -> dict[str, ck.Rule]:
    return {r.name: r for r in rules}


@pytest.fixture(scope="module")
def clean():
    """The built layout's rules and what the check found there."""
    assert ck.GDS.is_file(), f"{ck.GDS} is missing: `make layout` builds it before `make test`"
    return ck.check(ck.GDS, DESIGN)


def cut(tmp_path, edit, name="cut.gds"):
    """A flattened copy of the built GDS with edit(layout, top) applied, written to tmp_path."""
    ly = db.Layout()
    ly.read(str(ck.GDS))
    assert ly.dbu == pytest.approx(0.001), "the cuts below count in nm: one database unit each"
    top = ly.top_cell()
    top.flatten(True)
    edit(ly, top)
    out = tmp_path / name
    ly.write(str(out))
    return out


def region(ly, top, layer: str):
    return db.Region(top.shapes(ly.layer(*ck.LAYERS[layer])))


def put(ly, top, layer: str, r) -> None:
    shapes = top.shapes(ly.layer(*ck.LAYERS[layer]))
    shapes.clear()
    shapes.insert(r)


def erase(ly, top, layer: str, box) -> None:
    put(ly, top, layer, region(ly, top, layer) - db.Region(box))


def gate_box(g: ck.Gate, grow: int = 0):
    return db.Box(g.x0 - grow, g.y0 - grow, g.x1 + grow, g.y1 + grow)


def drop_poly(ly, top, g: ck.Gate) -> None:
    """Take the whole poly shape of gate g away (its contact head too)."""
    put(ly, top, "poly", region(ly, top, "poly").not_interacting(db.Region(gate_box(g))))


def move_poly(ly, top, g: ck.Gate, dx: int) -> None:
    """Move the whole poly shape of gate g by dx nm along x."""
    poly = region(ly, top, "poly")
    mine = poly.interacting(db.Region(gate_box(g)))
    put(ly, top, "poly", (poly - mine) + mine.moved(dx, 0))


def pair_order(found, a: str, b: str) -> list[tuple[str, ck.Gate]]:
    return sorted([(a, g) for g in found.pairs[a]] + [(b, g) for g in found.pairs[b]], key=lambda ng: ng[1].x0)


# ---------------------------------------------------------------------------------------------------------------
# The clean layout


def test_clean_layout_passes_every_rule(clean):
    """Case: the built layout of the committed design point. Hand figure: all ten rules pass; M1/M2 with the design
    point's finger count each, both centroids at one place (ABBA... with an even count is exact). Found: the
    rules. Tolerance: exact."""
    rules, found = clean
    assert [r.name for r in rules] == RULES
    assert all(r.ok for r in rules), "\n".join(r.line() for r in rules if not r.ok)
    v = verdicts(rules)
    nf = DESIGN.fets["M1"].nf
    assert nf % 2 == 0 and DESIGN.fets["MB1"].nf % 2 == 0
    assert v["M1/M2 common centroid"].text.startswith(f"{nf} gates each, both centroids at (")
    assert set(found.dummies) == {(p, s) for p in ("M1/M2", "MB1/MB2") for s in ("left", "right")}


def test_clean_rows_are_abba_with_dummies_on_the_island(clean):
    """Case: the pair's row in the built layout. Hand figure: M2 M1 M1 M2 repeated, the dummies one gate pitch
    (L + the 0.29 um source/drain stripe) beyond each end, on the pair's island, with the pair's L and W. Found: the
    gates the check read. Tolerance: exact to the nm."""
    _, found = clean
    order = pair_order(found, "M1", "M2")
    names = [n for n, _ in order]
    assert names == (["M2", "M1", "M1", "M2"] * (len(names) // 4))
    pitch = DESIGN.fets["M1"].l_um * 1000 + SD_NM
    left, right = found.dummies[("M1/M2", "left")], found.dummies[("M1/M2", "right")]
    assert order[0][1].x0 - left.x0 == pitch and right.x0 - order[-1][1].x0 == pitch
    assert left.island == right.island == order[0][1].island
    assert (left.l_nm, left.w_nm) == (order[0][1].l_nm, order[0][1].w_nm)


def test_main_prints_every_rule_and_writes_the_picture(tmp_path):
    """Case: `python -m wicket_sizer.layout.check` on the built layout with the picture in tmp_path. Hand figure:
    exit 0, one 'structure: PASS' line a rule, a last line naming ten rules, a PNG. Found: its output and the file.
    Tolerance: exact."""
    png = tmp_path / "layout.png"
    done = subprocess.run([sys.executable, "-m", "wicket_sizer.layout.check", "--picture", str(png)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert sum(line.startswith("structure: PASS  ") for line in lines) == 10
    assert lines[-1] == "structure: PASS (10 rules)"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_without_the_kits_layer_properties_fails(tmp_path):
    """Case: PDK_ROOT unset. Hand figure: no picture, a message naming the missing layer properties, exit 1 (the
    rules still print). Found: the exit code and stderr. Tolerance: exact."""
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "wicket_sizer.layout.check", "--picture", str(tmp_path / "x.png")],
                          capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert "layer properties (PDK_ROOT unset) are missing" in done.stderr
    assert not (tmp_path / "x.png").exists()


# ---------------------------------------------------------------------------------------------------------------
# Rings


@pytest.mark.parametrize("kind", ["n", "p"], ids=["p-tap", "n-tap"])
def test_ring_with_one_gap_fails(clean, tmp_path, kind):
    """Case: a gap one tap wide (0.41 um) cut across the p-tap ring's bottom side, or the n-tap ring's top side, at
    its middle. Hand figure: that ring's rule fails, naming a gate of its kind not enclosed and the gap's place:
    the cut's centre on the ring's outer edge. Found: the rule's text. Tolerance: the place within one tap width."""
    _, found = clean
    hull = db.Region()
    for p in found.rings[kind]:
        hull.insert(p)
    bb = hull.bbox()
    cx = (bb.left + bb.right) // 2
    if kind == "n":
        box, edge_y = db.Box(cx - TAP_NM // 2, bb.bottom - 10, cx + TAP_NM // 2, bb.bottom + TAP_NM + 10), bb.bottom
    else:
        box, edge_y = db.Box(cx - TAP_NM // 2, bb.top - TAP_NM - 10, cx + TAP_NM // 2, bb.top + 10), bb.top
    rules, _ = ck.check(cut(tmp_path, lambda ly, top: erase(ly, top, "tap", box)), DESIGN)
    v = verdicts(rules)
    name, other = ("p-tap ring", "n-tap ring") if kind == "n" else ("n-tap ring", "p-tap ring")
    assert not v[name].ok and v[other].ok
    assert f"{ck.KIND[kind]} gate at (" in v[name].text and "not enclosed: the ring is open at (" in v[name].text
    place = v[name].text.split("open at (")[1].split(")")[0]
    x_um, y_um = (float(t) for t in place.split(","))
    assert abs(x_um * 1000 - cx) <= TAP_NM and abs(y_um * 1000 - edge_y) <= TAP_NM


def test_ring_off_its_supply_fails(clean, tmp_path):
    """Case: the VSS label moved off the p-tap ring onto nothing (60 um left of the cell). Hand figure: the ring is
    closed but on an unnamed net, so its rule fails naming that; the n-tap ring still passes. Found: the rule's text.
    Tolerance: exact."""
    def edit(ly, top):
        texts = top.shapes(ly.layer(*ck.TEXTS["met1"]))
        for s in list(texts.each()):
            if s.is_text() and s.text.string == "VSS":
                t = s.text
                texts.erase(s)
                texts.insert(db.Text("VSS", db.Trans(db.Vector(t.x - 60000, t.y))))
    v = verdicts(ck.check(cut(tmp_path, edit), DESIGN)[0])
    assert not v["p-tap ring"].ok and "the ring is on an unnamed net" in v["p-tap ring"].text
    assert v["p-tap ring"].text.endswith(", not VSS")
    assert v["n-tap ring"].ok


# ---------------------------------------------------------------------------------------------------------------
# Dummies


def take_dummy(found, pair: str, side: str):
    """A cut that takes a pair's dummy away with its outer diffusion: its poly, and the island's diffusion from the
    dummy's inner gate edge out to the island's end, as a generator that drew no dummy would leave it."""
    g = found.dummies[(pair, side)]

    def edit(ly, top):
        diff = region(ly, top, "diff")
        island = diff.merged().interacting(db.Region(gate_box(g))).bbox()
        x0, x1 = (island.left - 10, g.x1) if side == "left" else (g.x0, island.right + 10)
        drop_poly(ly, top, g)
        erase(ly, top, "diff", db.Box(x0, g.y0 - 10, x1, g.y1 + 10))
    return edit


@pytest.mark.parametrize("pair,side,says", [
    ("M1/M2", "left", "no gate past the left end"),
    ("M1/M2", "right", "no gate past the right end"),
    ("MB1/MB2", "left", "is on another diffusion island"),
    ("MB1/MB2", "right", "is on another diffusion island"),
])
def test_dummy_removed_fails(clean, tmp_path, pair, side, says):
    """Case: one dummy taken away (both ends, both rows). Hand figure: that pair's dummies rule fails on that side:
    row A holds nothing past its pair's ends; past MB1/MB2 lie MB0 and MB3 on their own islands. The other pair's
    rule passes. Found: the rule's text. Tolerance: exact."""
    _, found = clean
    v = verdicts(ck.check(cut(tmp_path, take_dummy(found, pair, side)), DESIGN)[0])
    rule = v[f"{pair} dummies"]
    assert not rule.ok
    assert says in rule.text and f"the {side} end" in rule.text
    other = "MB1/MB2" if pair == "M1/M2" else "M1/M2"
    assert v[f"{other} dummies"].ok


@pytest.mark.parametrize("grow,ok", [(5, True), (10, False)], ids=["at the grid", "past the grid"])
def test_dummy_length_against_the_grid(clean, tmp_path, grow, ok):
    """Case: M1/M2's left dummy's poly drawn longer by 5 nm (one grid step: the limit) or by 10 nm (past it), on
    its outer edge. Hand figure: pass at 5 nm, fail at 10 nm naming the dummy's size against the pair's. Found: the
    dummies rule. Tolerance: exact."""
    _, found = clean
    g = found.dummies[("M1/M2", "left")]

    def edit(ly, top):
        poly = region(ly, top, "poly")
        mine = poly.interacting(db.Region(gate_box(g)))
        b = mine.bbox()
        put(ly, top, "poly", (poly - mine) + db.Region(db.Box(b.left - grow, b.bottom, b.right, b.top)))
    v = verdicts(ck.check(cut(tmp_path, edit), DESIGN)[0])
    assert v["M1/M2 dummies"].ok is ok, v["M1/M2 dummies"].text
    if not ok:
        assert "the gate past the left end" in v["M1/M2 dummies"].text and "the pair's" in v["M1/M2 dummies"].text


def test_dummy_off_its_tie_fails(clean, tmp_path):
    """Case: MB1/MB2's right dummy's poly cut off below the diffusion (its contact head gone), so it floats. Hand
    figure: the dummies rule fails naming an unnamed net, not VDD. Found: the rule's text. Tolerance: exact."""
    _, found = clean
    g = found.dummies[("MB1/MB2", "right")]
    v = verdicts(ck.check(cut(tmp_path, lambda ly, top: erase(ly, top, "poly", db.Box(g.x0 - 10, g.y0 - 20000,
                                                                                  g.x1 + 10, g.y0))), DESIGN)[0])
    rule = v["MB1/MB2 dummies"]
    assert not rule.ok and "has its poly on an unnamed net" in rule.text and rule.text.endswith("not VDD")


# ---------------------------------------------------------------------------------------------------------------
# Common centroid


def swap_columns(found):
    """A cut that turns row A's M2 M1 M1 M2 ... into M2 M1 M2 M1 ...: below the diffusion (poly, contacts, li) the gate
    columns of each M1 M2 at places 4k + 2 and 4k + 3 are swapped, so those gates change nets."""
    order = pair_order(found, "M1", "M2")

    def edit(ly, top):
        for k in range(2, len(order), 4):
            (na, ga), (nb, gb) = order[k], order[k + 1]
            assert (na, nb) == ("M1", "M2")
            dx = gb.x0 - ga.x0
            ca = db.Box(ga.x0, ga.y0 - 20000, ga.x1, ga.y0)
            cb = db.Box(gb.x0, gb.y0 - 20000, gb.x1, gb.y0)
            for layer in ("poly", "licon", "li", "mcon"):
                r = region(ly, top, layer)
                a, b = r & db.Region(ca), r & db.Region(cb)
                put(ly, top, layer, (r - db.Region(ca) - db.Region(cb)) + a.moved(dx, 0) + b.moved(-dx, 0))
    return edit


def test_abab_fails_by_one_pitch(clean, tmp_path):
    """Case: row A drawn ABAB... where ABBA... is drawn. Hand figure: M2 at places 0, 2, 4, ... and M1 at 1, 3, 5,
    ...: M1's centroid one gate pitch right of M2's, L + 0.29 um = 1.290 um at L = 1 um. Found: the common centroid
    rule's text. Tolerance: exact to the printed nm."""
    _, found = clean
    v = verdicts(ck.check(cut(tmp_path, swap_columns(found)), DESIGN)[0])
    rule = v["M1/M2 common centroid"]
    pitch_um = DESIGN.fets["M1"].l_um + SD_NM / 1000
    assert not rule.ok
    assert f"apart by ({pitch_um:.3f}, 0.000) um" in rule.text
    assert v["M1/M2 found"].ok


def test_one_finger_taken_off_fails(clean, tmp_path):
    """Case: the poly of M2's right-most finger taken away. Hand figure: the common centroid rule fails: M1 has the
    design point's count and M2 one less. Found: the rule's text. Tolerance: exact."""
    _, found = clean
    last = max(found.pairs["M2"], key=lambda g: g.x0)
    v = verdicts(ck.check(cut(tmp_path, lambda ly, top: drop_poly(ly, top, last)), DESIGN)[0])
    nf = DESIGN.fets["M2"].nf
    rule = v["M1/M2 common centroid"]
    assert not rule.ok and f"M1 has {nf} gates and M2 {nf - 1} (the design point: {nf} each)" in rule.text


@pytest.mark.parametrize("sign", [+1, -1], ids=["right", "left"])
@pytest.mark.parametrize("past", [False, True], ids=["at the grid", "past the grid"])
def test_centroid_against_the_grid(clean, tmp_path, sign, past):
    """Case: one M1 finger's poly moved right or left by nf x 5 nm (M1's centroid moves by one 5 nm grid step: the
    limit) or by nf x 6 nm (6 nm: past it). Hand figure: pass at the limit, fail past it, in both directions, with
    the centroids 0.006 um apart. Found: the common centroid rule. Tolerance: exact."""
    _, found = clean
    nf = DESIGN.fets["M1"].nf
    g = sorted(found.pairs["M1"], key=lambda g: g.x0)[1]
    dx = sign * nf * (6 if past else ck.GRID_NM)
    v = verdicts(ck.check(cut(tmp_path, lambda ly, top: move_poly(ly, top, g, dx)), DESIGN)[0])
    rule = v["M1/M2 common centroid"]
    assert rule.ok is (not past), rule.text
    if past:
        assert f"apart by ({sign * 0.006:.3f}, 0.000) um" in rule.text


# ---------------------------------------------------------------------------------------------------------------
# What can't be judged


def test_missing_gds_fails_every_rule(tmp_path):
    """Case: no GDS. Hand figure: every rule fails with 'no GDS'. Found: the rules. Tolerance: exact."""
    rules, _ = ck.check(tmp_path / "none.gds", DESIGN)
    assert [r.name for r in rules] == RULES
    assert all(not r.ok and "can't be judged" in r.text and "no GDS" in r.text for r in rules)


def test_other_top_cell_fails(tmp_path):
    """Case: the GDS with its top cell renamed 'other'. Hand figure: every rule fails naming 'other'. Found: the
    rules. Tolerance: exact."""
    def edit(ly, top):
        top.name = "other"
    rules, _ = ck.check(cut(tmp_path, edit), DESIGN)
    assert all(not r.ok and "the top cell is other, not wicket_follower" in r.text for r in rules)


def test_garbled_gds_fails(tmp_path):
    """Case: a file of text where the GDS should be. Hand figure: every rule fails, saying KLayout can't read it.
    Found: the rules, and the command's exit code. Tolerance: exact."""
    bad = tmp_path / "bad.gds"
    bad.write_text("not a stream file\n" * 20)
    rules, _ = ck.check(bad, DESIGN)
    assert all(not r.ok and "not a GDS that KLayout reads" in r.text for r in rules)
    done = subprocess.run([sys.executable, "-m", "wicket_sizer.layout.check", "--gds", str(bad), "--picture",
                           str(tmp_path / "p.png")], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout.splitlines()[-1].startswith("structure: FAIL (10 of 10 rules fail")
    assert not (tmp_path / "p.png").exists()


def test_missing_layer_fails(tmp_path):
    """Case: the GDS with its n+ implant (93/44) taken away. Hand figure: every rule fails naming nsdm (93/44)
    missing. Found: the rules. Tolerance: exact."""
    rules, _ = ck.check(cut(tmp_path, lambda ly, top: top.shapes(ly.layer(*ck.LAYERS["nsdm"])).clear()), DESIGN)
    assert all(not r.ok and "layer nsdm (93/44) missing" in r.text for r in rules)


def test_pair_not_found_fails(tmp_path):
    """Case: the IN label renamed INX, so no nfet gate is on IN. Hand figure: the pairs' rules fail as not judged
    (M2 not found, and with it MB2); the rings still pass. Found: the rules. Tolerance: exact."""
    def edit(ly, top):
        for key in ck.TEXTS.values():
            texts = top.shapes(ly.layer(*key))
            for s in list(texts.each()):
                if s.is_text() and s.text.string == "IN":
                    t = s.text
                    texts.erase(s)
                    texts.insert(db.Text("INX", t.trans))
    v = verdicts(ck.check(cut(tmp_path, edit), DESIGN)[0])
    assert v["p-tap ring"].ok and v["n-tap ring"].ok
    for name in RULES[2:]:
        assert not v[name].ok and "no nfet gate on IN, so M2 is not found" in v[name].text
