"""The Verilog-A model's parameter file, its fit and its check (wicket_sizer/handover/model.py).

The parameter file's reader is held to a missing file, a garbled value, an unknown and a missing parameter and a card
of another module; the check to a missing .osdi, a missing extracted netlist and a point whose process has no card,
each failing with its reason before any run. The fit is held to hand figures: a process's card reproduces figures
made from known coefficients at its corners and predicts a point between them; the return ratio's crossover and
margin against a two-pole loop solved in closed form. The tolerance rule is held just past each kind of bar in both
senses. One case runs ngspice: the committed parameters with the double pole's frequency doubled must move some
figure of the check at tt_27_3v3 out of its tolerance (build/extracted and build/benches, which `make test` builds
before pytest, and openvaf on PATH; without it the case fails).
"""

import math

import numpy as np
import pytest

from wicket_sizer import corners as cn
from wicket_sizer.handover import model as md


def card_text(process="tt", skip=None, extra="", module=md.MODULE):
    lines = [f".model {md.CELL}_{process} {module} (", "+ vmid=1.9 vfit=0.55 hclamp=0.01 rout=10"]
    for f in md.FIGURES:
        lines.append("+ " + " ".join(f"{f}_{t}=1.5" for t in md.TERMS if f"{f}_{t}" != skip))
    lines.append(f"+ {extra} )" if extra else "+ )")
    return "\n".join(lines) + "\n"


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "p.spice"
    path.write_text("* a comment\n" + card_text("tt") + card_text("ss"))
    cards = md.read_params(path)
    assert sorted(cards) == ["ss", "tt"] and cards["tt"]["lp2_tv"] == 1.5 and cards["ss"]["vmid"] == 1.9


@pytest.mark.parametrize("text,reason", [
    (None, "no parameter file"),
    (card_text(extra="lp2_0=fast"), "lp2_0 = 'fast' is not a number"),
    (card_text(extra="lp9_0=1"), "unknown parameter lp9_0"),
    (card_text(skip="lz2x_tt"), "lacks lz2x_tt"),
    (card_text(module="other_va"), "is of 'other_va'"),
    ("junk line\n", "can't read"),
])
def test_garbled_parameter_files_fail(tmp_path, text, reason):
    path = tmp_path / "p.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(md.ModelError, match=reason):
        md.read_params(path)


def test_check_refuses_before_running(tmp_path):
    params = tmp_path / "p.spice"
    params.write_text(card_text("tt"))
    ss_point = [cn.load_corners()["ss_125_3v0"]]
    with pytest.raises(md.ModelError, match="no parameters for process ss"):
        md.check(params=params, points=ss_point, compile_first=False)
    tt_point = [cn.load_corners()["tt_27_3v3"]]
    with pytest.raises(md.ModelError, match="no compiled model"):
        md.check(params=params, osdi=tmp_path / "none.osdi", points=tt_point, compile_first=False)
    osdi = tmp_path / "x.osdi"
    osdi.write_bytes(b"")
    with pytest.raises(md.ModelError, match="no extracted netlist"):
        md.check(params=params, osdi=osdi, netlist=tmp_path / "none.spice", points=tt_point, compile_first=False)
    # An earlier check's extracted figures that lack a bench at the point: refused before any run.
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* stand-in\n")
    partial = {("extracted", "tt_27_3v3", "dc"): {"gain_min": [1.0]}}
    with pytest.raises(md.ModelError, match="no (ac|loop|offset) bench at tt_27_3v3"):
        md.check(params=params, osdi=osdi, netlist=netlist, points=tt_point, compile_first=False, extracted=partial)


def test_check_points_hold_one_point_between_corners():
    points = md.check_points()
    names = [p.name for p in points]
    assert names == ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5", "ss_m40_3v0", "ss_m40_5v5", "tt_85_4v2"]
    held_out = points[-1]
    assert (held_out.process, held_out.vdd_v, held_out.temp_c) == ("tt", 4.2, 85.0)
    assert held_out.name not in cn.load_corners()


def test_fit_process_reproduces_known_coefficients_and_predicts_between():
    # Figures made from F = 2 + 0.3 t - 0.1 v + 0.05 t v + 0.2 t^2 at tt's five corners: the card gives the same
    # coefficients back; at ss's four corners (no 27 C corner) F_tt is 0 and F_tv takes what t^2 would add.
    corners = cn.load_corners()

    def known(name):
        c = corners[name]
        t, v = (c.temp_c - 27) / 100, c.vdd_v - 3.3
        return 2 + 0.3 * t - 0.1 * v + 0.05 * t * v + 0.2 * t * t

    figures = {n: {f: known(n) for f in md.FIGURES} for n, c in corners.items()}
    card, worst = md.fit_process(figures, "tt")
    assert [card[f"a0db_{t}"] for t in md.TERMS] == pytest.approx([2, 0.3, -0.1, 0.05, 0.2])
    assert max(worst.values()) < 1e-12
    # tt at 85 C and 4.2 V, from the same coefficients: t = 0.58, v = 0.9
    assert md.evaluate(card, "lp2", 85, 4.2) == pytest.approx(2 + 0.3 * 0.58 - 0.09 + 0.05 * 0.522 + 0.2 * 0.3364)
    card_ss, _ = md.fit_process(figures, "ss")
    assert card_ss["a0db_tt"] == 0.0
    for n in ("ss_m40_3v0", "ss_125_5v5"):
        c = corners[n]
        assert md.evaluate(card_ss, "a0db", c.temp_c, c.vdd_v) == pytest.approx(known(n))


def test_loop_figures_against_a_two_pole_loop_by_hand():
    # T = A0 / ((1 + s/p1)(1 + s/p2)) written as the model's form with the zeros far out: |T| = 1 where
    # (1 + f^2/p1^2)(1 + f^2/p2^2) = A0^2, a quadratic in f^2; the margin is 180 - atan(fu/p1) - atan(fu/p2).
    a0db, p1, p2 = 60.0, 1e5, 2e8
    f = 10.0 ** np.linspace(1, 10, 4501)
    s = 1j * f
    t = 10 ** (a0db / 20) / ((1 + s / p1) * (1 + s / p2))
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - 10 ** (a0db / 10)
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    got = md.loop_figures(t, f)
    assert got[0] == pytest.approx(fu / 1e6, rel=2e-3) and got[1] == pytest.approx(pm, abs=0.05)
    # the model's own form with a double pole and far zeros gives the same crossover as its two-pole hand figure
    t2 = md.return_ratio(a0db, math.log10(p1), 12.0, math.log10(p2), 12.0, f)
    s2 = 10 ** (a0db / 20) / ((1 + s / p1) * (1 + s / p2) ** 2)
    assert np.allclose(t2, s2, rtol=1e-3)


@pytest.mark.parametrize("figure,extracted,model,ok", [
    ("gain_min", 0.9990, 0.9990 + 5.1e-4, False), ("gain_min", 0.9990, 0.9990 - 5.1e-4, False),
    ("gain_min", 0.9990, 0.9990 + 4.9e-4, True), ("vos_mv", -0.11, -0.11 + 0.101, False),
    ("vos_mv", -0.11, -0.11 - 0.101, False), ("vos_mv", -0.11, -0.11 + 0.099, True),
    ("bw_mhz", 100.0, 110.1, False), ("bw_mhz", 100.0, 89.9, False), ("bw_mhz", 100.0, 109.9, True),
    ("pm_deg", 60.0, 63.01, False), ("pm_deg", 60.0, 56.99, False), ("pm_deg", 60.0, 62.99, True),
])
def test_tolerance_just_past_each_bar_in_both_senses(figure, extracted, model, ok):
    assert md.judge(figure, extracted, model)[0] is ok


def test_compare_refuses_a_figure_printed_on_one_side_only():
    point = [cn.load_corners()["tt_27_3v3"]]
    results = {}
    for kind in ("extracted", "model"):
        for bench in md.BENCH_OUTPUTS:
            results[(kind, "tt_27_3v3", bench)] = {f: [1.0] for f, (b, *_) in md.TOLERANCES.items() if b == bench}
    assert all(ln.ok for ln in md.compare(results, point))
    results[("model", "tt_27_3v3", "loop")]["pm_deg"] = [1.0, 1.0]
    with pytest.raises(md.ModelError, match="pm_deg printed 1 times on the extracted netlist and 2 times"):
        md.compare(results, point)


def test_misses_list_reads_and_refuses_garbled_lines(tmp_path):
    path = tmp_path / "m.txt"
    path.write_text("# comment\nss_m40_5v5 bw_mhz [1]: the fit's least-squares compromise at the cold corner\n")
    assert md.read_misses(path) == {"ss_m40_5v5 bw_mhz [1]": "the fit's least-squares compromise at the cold corner"}
    path.write_text("ss_m40_5v5 bw_mhz [1]\n")
    with pytest.raises(md.ModelError, match="not 'POINT FIGURE"):
        md.read_misses(path)
    path.write_text("ss_m40_5v5 nofigure: why\n")
    with pytest.raises(md.ModelError, match="not 'POINT FIGURE"):
        md.read_misses(path)
    assert md.read_misses(tmp_path / "none.txt") == {}


def test_a_doubled_pole_fails_the_check(tmp_path):
    # Case: the committed parameters with tt's double pole at twice its frequency (lp2_0 + log10 2). At tt_27_3v3 the
    # committed card holds every AC figure; the patched one must put some AC figure out of its tolerance. The
    # extracted netlist's benches run once, for the clean check; the patched check compares its model runs with
    # those figures.
    assert md.EXTRACTED.is_file(), "`make test` extracts the cell before pytest (make model-check)"
    text = md.PARAMS.read_text()
    card = md.read_params(md.PARAMS)["tt"]
    old = f"lp2_0={card['lp2_0']:.8g}"
    assert old in text
    patched = tmp_path / "doubled.spice"
    patched.write_text(text.replace(old, f"lp2_0={card['lp2_0'] + math.log10(2):.8g}"))
    point = [cn.load_corners()["tt_27_3v3"]]
    osdi = tmp_path / "model.osdi"
    raw = {}
    clean, _ = md.check(points=point, osdi=osdi, runs=tmp_path / "clean", keep=raw)
    # The extracted side is the same netlist at the same point: its figures of the clean check are compared again.
    doubled, seconds = md.check(params=patched, points=point, osdi=osdi, compile_first=False,
                                runs=tmp_path / "doubled", extracted=raw)
    assert seconds["extracted"] == 0.0 and not (tmp_path / "doubled" / "check" / "extracted").exists()
    ac = ("bw_mhz", "peaking_db", "fu_mhz", "pm_deg")
    assert all(ln.ok for ln in clean if ln.figure in ac)
    assert any(not ln.ok for ln in doubled if ln.figure in ac)
