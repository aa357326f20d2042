"""gds of the follower's M1 as drawn against the device tables' finger, as lab notes: the run that isolates why the
table reads gds of M1 and M2 27 to 35 % above ngspice (`make table`; design review DR-88).

The 5 V nfet's model is binned by width and length (sky130_fd_pr__nfet_g5v0d10v5, the kit's nhv_model bins, read
from the kit's models_fet.spice by `width_bins` below), and at these biases its gds per um of width moves by tens of
per cent across a bin and between bins. The tables hold one finger of 10 um, scaled by W over 10 um. Every device is biased at M1's
VGS, VDS and VSB of the table solve at tt_27_3v3, the window's middle, in one ngspice run each mode:
- ngspice's default mode (the project's own runs: the tables, `make table`, the engine's proof) picks the bin by
  the instance's whole W: the drawn M1 (48.96 um in 6 fingers) reads as one finger of 48.96 um;
- the kit's compatibility mode (ngbehavior=hsa, from the kit's spinit, as signoff runs) picks it by W/nf: the drawn
  M1 reads as six fingers of 8.16 um, in the table finger's own bin (7 to 15 um), 13 % above the finger scaled.
"""

import re

import pytest

from conftest import ROOT, figures, run_ngspice
from wicket_sizer.corners import corner, header, pdk_root
from wicket_sizer.design import KIT_MODEL, Fet, load_design, load_spec
from wicket_sizer.model.nmos2_core import Core, Device, load_tables

SPEC = ROOT / "designs" / "follower.toml"


def width_bins(l_um: float) -> list[tuple[float, float]]:
    """(wmin, wmax) in um of every bin of the kit's 5 V nfet (nhv_model) whose length range holds l_um."""
    text = (pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    bins = set()
    for m in re.finditer(r"\.model\s+nhv_model\.\d+\s+nmos(.*?)(?=\n\.model|\n\.ends|\Z)", text, re.S):
        g = {k.lower(): float(v) * 1e6 for k, v in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)",
                                                               m.group(1), re.I)}
        if len(g) == 4 and g["lmin"] <= l_um < g["lmax"]:
            bins.add((round(g["wmin"], 4), round(g["wmax"], 4)))
    assert bins, f"no bin of nhv_model holds L = {l_um} um: the kit's models_fet.spice was not read"
    return sorted(bins)


def bin_of(w_um: float, bins: list[tuple[float, float]]) -> tuple[float, float]:
    return next(b for b in bins if b[0] <= w_um < b[1])


def gds_deck(c, bias: tuple[float, float, float], fets: dict[str, Fet]) -> str:
    vgs, vds, vsb = bias
    lines = [f"* gds of M1's sizes at M1's bias at {c.name} (tests/test_kit_bins.py)", header(c).rstrip()]
    for name, f in fets.items():
        j = f.junctions()
        lines += [f"X{name} d{name} g{name} s{name} 0 {KIT_MODEL[f.kind]} w={f.w_um:.6g} l={f.l_um:.6g} nf={f.nf} "
                  f"ad={j['ad']:.6g} as={j['as']:.6g} pd={j['pd']:.6g} ps={j['ps']:.6g}",
                  f"VS{name} s{name} 0 {vsb:.7g}", f"VD{name} d{name} 0 {vsb + vds:.7g}",
                  f"VG{name} g{name} 0 {vsb + vgs:.7g}"]
    lines += [".control", "option numdgt=7", "op"]
    for name, f in fets.items():
        lines += [f"let gds_{name.lower()} = @m.x{name.lower()}.m{KIT_MODEL[f.kind]}[gds]", f"print gds_{name.lower()}"]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    c = corner("tt_27_3v3")
    design = load_design()
    tables = load_tables(c)
    op = Core(design, c, tables).solve(load_spec(SPEC)["_window"].at("mid"))
    m1 = design.fets["M1"]
    bias = tuple(op.devices["M1"][k] for k in ("vgs", "vds", "vsb"))
    wf = tables["nfet"].finger_w_um
    fets = {"drawn": m1, "one": Fet("one", "nfet", m1.w_um, m1.l_um, 1),
            "finger": Fet("finger", "nfet", wf, m1.l_um, 1),
            "own": Fet("own", "nfet", m1.finger_w_um, m1.l_um, 1)}
    out = {}
    for mode in ("default", "hsa"):
        folder = tmp_path_factory.mktemp(mode)
        if mode == "hsa":
            (folder / ".spiceinit").write_text((pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit").read_text())
        text = run_ngspice(gds_deck(c, bias, fets), folder)
        if mode == "hsa":
            assert "ngbehavior" in (folder / ".spiceinit").read_text()
        got = figures(text)
        out[mode] = {n: got[f"gds_{n}"][0] * m1.w_um / f.w_um for n, f in fets.items()}   # each scaled to M1's W
    lookup = Device(m1, tables["nfet"]).small_signal(*bias)["gds"]
    return {"bias": bias, "modes": out, "lookup": lookup, "table": op.devices["M1"]["gds"]}


def _uS(d: dict) -> str:
    return ", ".join(f"{k} {v * 1e6:.4g} uS" for k, v in d.items())


def test_default_mode_bins_the_drawn_m1_by_its_whole_width(runs):
    # Figures when this test was written (scaled to M1's 48.96 um): drawn 1.396 uS, one finger of 48.96 um 1.376,
    # the table's 10 um finger 1.715 (+23 %), one finger of 8.16 um 1.934. Tolerance: the drawn device within 3 % of
    # one finger of its whole width (the finger count does not pick the bin; the fingers' shared diffusions move it
    # 1.4 %), the table's finger more than 15 % above it.
    d = runs["modes"]["default"]
    assert d["drawn"] == pytest.approx(d["one"], rel=0.03), _uS(d)
    assert d["finger"] > 1.15 * d["drawn"], _uS(d)


def test_hsa_bins_the_drawn_m1_by_its_finger(runs):
    # Figures when this test was written: drawn 1.934 uS, one finger of 8.16 um scaled 1.934, one finger of 48.96 um
    # 1.376, the table's 10 um finger 1.715. Tolerance 3 % for the drawn device against its own finger scaled (the shared diffusions).
    h = runs["modes"]["hsa"]
    assert h["drawn"] == pytest.approx(h["own"], rel=0.03), _uS(h)
    assert abs(h["one"] / h["drawn"] - 1.0) > 0.15, _uS(h)


def test_the_lookup_reads_the_tables_finger(runs):
    # Case: the lookup at the same bias against the 10 um finger scaled, in the mode the tables were built in.
    # Figures when this test was written: lookup 1.585 uS, finger 1.715 uS (-7.6 %, the trilinear interpolation
    # between the grid's VDS and VSB points). Tolerance 10 %: the lookup follows its finger, and the rest of the
    # table's miss against the cell (+27.5 %) is the finger's bin against the drawn device's.
    assert runs["lookup"] == pytest.approx(runs["modes"]["default"]["finger"], rel=0.10)
    assert runs["lookup"] == pytest.approx(runs["table"], rel=1e-9)


def test_the_kits_bins_put_the_drawn_m1_and_the_tables_finger_apart():
    # Case: the bins of the kit's 5 V nfet at M1's L, read from the kit. Figure: M1's whole width (48.96 um) and the
    # tables' 10 um finger in different bins (default mode's reading), M1's own finger (8.16 um) in the finger's bin
    # (hsa's reading), M4's 3.19 um in another again.
    design = load_design()
    bins = width_bins(design.fets["M1"].l_um)
    finger = bin_of(10.0, bins)
    assert bin_of(design.fets["M1"].w_um, bins) != finger
    assert bin_of(design.fets["M1"].finger_w_um, bins) == finger
    assert bin_of(design.fets["M4"].finger_w_um, width_bins(design.fets["M4"].l_um)) != bin_of(
        10.0, width_bins(design.fets["M4"].l_um))
