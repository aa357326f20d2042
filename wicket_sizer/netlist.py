"""Schematic netlist and benches of the follower, written from the design point and the specification input.

Every file is rendered from a Jinja2 template in wicket_sizer/templates; a file is written only once all of them
rendered, so a garbled input leaves nothing behind.
"""

from __future__ import annotations

import tomllib
from pathlib import Path

import jinja2

from .design import KIT_MODEL, ROOT, SD_LENGTH_UM, Design, DesignError, load_design, load_spec

LIMITS = ROOT / "signoff" / "follower.limits.toml"

TEMPLATES = Path(__file__).resolve().parent / "templates"
# Nets of each transistor, drain gate source body (Section 2.8.1 of the dissertation; architecture section 2).
NETS = {
    "MB0": "IBIAS IBIAS VDD VDD",
    "MB1": "v4 IBIAS VDD VDD",
    "MB2": "v3 IBIAS VDD VDD",
    "MB3": "OUT IBIAS VDD VDD",
    "M1": "v4 SNS v2 VSS",
    "M2": "v3 IN v2 VSS",
    "M4": "v2 v4 {s4} VSS",
    "M3": "OUT v3 {s3} VSS",
}
# The tied-off dummy fingers of each matched pair (design review R3-2): one at each end of the pair's diffusion island,
# with the pair's finger W and L: name -> (the device at the ends, the other, the tie, the outer side). Each pair is
# drawn M2 M1 M1 M2 ... (MB2 MB1 MB1 MB2 ...) about one centre (wicket_sizer/layout/rows.py, pair_order), so both ends
# are fingers of M2 (MB2) and each dummy shares that finger's drain, v3; its gate is on the tie (VSS for the nfets,
# VDD for the pfets). The pfets' outer side is on the tie too; the nfets' outer side is on the shared drain ("drain"),
# so that an nfet dummy holds no channel across it: with its outer side on VSS, an off channel from v3, the
# high-impedance node, to VSS took ngspice's dc sweep on the extracted netlist to gmin stepping at most of its points
# (design review DR-67). On v4, M4's gate in the local loop, the dummies cost 6 % of the bandwidth at ss_125_3v0
# (design review DR-61). Two dummies on one drain are in parallel: one instance of two fingers.
PAIR_DUMMIES = {"MD12": ("M2", "M1", "VSS", "drain"), "MDB12": ("MB2", "MB1", "VDD", "VDD")}


def dummy_nets(drain: str, tie: str, outer: str) -> str:
    """A pair dummy's drain gate source body: the outer side on the tie, or on the shared drain ("drain")."""
    return f"{drain} {tie} {drain if outer == 'drain' else outer} {tie}"


DC_STEP_V = 0.005      # the dc bench's sweep step and the half-width of each central difference
AC_REF_HZ = 1e3
AC_STOP_HZ = 1e10
AC_PER_DECADE = 50
WINDOW_SWEEP_V = (0.4, 3.4, 0.01)  # the window bench's sweep: start, stop, step
LOOP_START_HZ = 10.0   # the loop bench's sweep starts where the return ratio is still flat (its phase near 0)


def _num(value: float) -> str:
    """A number as SPICE reads it, exact to 6 significant digits, with no unit prefix."""
    return f"{value:.6g}"


def template_env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def _rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


def fet_entries(design: Design) -> list[dict]:
    """Each transistor's instance fields (name, model, nets, sizes, junctions) as the schematic writes them."""
    has_rs = design.rs1_l_um is not None
    return [fet_entry(design.fets[name], NETS[name].format(s4="s4" if has_rs else "VSS", s3="s3" if has_rs else "VSS"))
            for name in NETS]


def fet_entry(f, nets: str) -> dict:
    """One transistor's instance fields on its nets, as the schematics write them."""
    j = f.junctions()
    return {"name": f.name, "model": KIT_MODEL[f.kind], "nets": nets, "w": _num(f.w_um), "l": _num(f.l_um),
            "nf": f.nf, "ad": _num(j["ad"]), "as_": _num(j["as"]), "pd": _num(j["pd"]), "ps": _num(j["ps"])}


def dummy_entries(design: Design) -> list[dict]:
    """The matched pairs' dummies (PAIR_DUMMIES) as the schematic writes them, on the drains of the pair's two end
    fingers as the layout draws them (pair_order; both on the end device's where the counts are equal, one on each
    device's where a size fault made them unequal). The shared drain's junction is the end finger's, so a dummy has
    only its outer side's."""
    from .layout.rows import pair_order
    out = []
    for name, (end, other, tie, outer) in PAIR_DUMMIES.items():
        f = design.fets[end]
        order = pair_order(end, other, f.nf, design.fets[other].nf)
        drains = [NETS[order[0]].split()[0], NETS[order[-1]].split()[0]]
        wf, sd = f.finger_w_um, SD_LENGTH_UM
        for k, net in enumerate(sorted(set(drains))):
            n = drains.count(net)
            out.append({"name": name + ("" if n == 2 else "AB"[k]), "model": KIT_MODEL[f.kind],
                        "nets": dummy_nets(net, tie, outer), "w": _num(n * wf), "l": _num(f.l_um), "nf": n,
                        "ad": "0", "as_": _num(n * wf * sd), "pd": "0", "ps": _num(2 * n * (wf + sd))})
    return out


def render_cell(design: Design) -> str:
    has_rs = design.rs1_l_um is not None
    fets = fet_entries(design)
    return template_env().get_template("wicket_follower.spice.j2").render(
        design_file=_rel(design.source), cell=design.cell, ibias_ua=design.ibias_ua, currents=design.currents_ua,
        fets=fets, dummies=dummy_entries(design), models={"mim": KIT_MODEL["mim"], "res": KIT_MODEL["res"]},
        cc_w=_num(design.cc_w_um), cc_l=_num(design.cc_l_um), rz_l=_num(design.rz_l_um),
        rs1_l=_num(design.rs1_l_um) if has_rs else None, rs2_l=_num(design.rs2_l_um) if has_rs else None,
        rs=[(name, net, _num(l), k) for name, net, l, n in (("RS1", "s4", design.rs1_l_um, design.rs1_segments),
                                                           ("RS2", "s3", design.rs2_l_um, design.rs2_segments))
            for k in (range(1, n + 1) if n > 1 else [""])] if has_rs else [],
    )


def bench_context(design: Design, spec: dict, spec_path: Path) -> dict:
    window = spec["_window"]
    h = DC_STEP_V
    stride = round((window.vin_hi_v - window.vin_lo_v) / (window.points - 1) / h)
    if abs(stride * h * (window.points - 1) - (window.vin_hi_v - window.vin_lo_v)) > 1e-9:
        raise ValueError(f"the window's {window.points} points do not fall on the dc bench's {h} V grid")
    return {
        "cell": design.cell, "design_file": _rel(design.source), "spec_file": _rel(spec_path),
        "ibias_a": _num(design.ibias_ua * 1e-6),
        "vin_lo": _num(window.at("lo")), "vin_mid": _num(window.at("mid")), "vin_hi": _num(window.at("hi")),
        "points": window.points, "h": _num(h), "h2": _num(2 * h), "h_mv": _num(h * 1e3), "stride": stride,
        "sweep_start": _num(window.vin_lo_v - h), "sweep_stop": _num(window.vin_hi_v + h),
        "f_ref": _num(AC_REF_HZ), "f_stop": _num(AC_STOP_HZ), "per_decade": AC_PER_DECADE,
    }


def limit(row: str, bound: str, path: Path = LIMITS) -> float:
    """A bar of the locked specification, read from its limits file: the row's min or max."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as err:
        raise DesignError(f"{path}: the specification's limits can't be read ({err})") from None
    for entry in rows:
        if entry.get("name") == row and isinstance(entry.get(bound), (int, float)):
            return float(entry[bound])
    raise DesignError(f"{path}: no row {row!r} with a {bound}")


def window_context(spec: dict) -> dict:
    """The window bench's sweep, with the index of the window's middle on its grid and the gain limits."""
    start, stop, step = WINDOW_SWEEP_V
    mid = spec["_window"].at("mid")
    k_mid = round((mid - start) / step)
    if abs(start + k_mid * step - mid) > 1e-9 or not 0 < k_mid < round((stop - start) / step):
        raise ValueError(f"the window's middle {mid} V does not fall on the window bench's grid")
    return {"w_lo": _num(start), "w_hi": _num(stop), "w_step": _num(step), "w_step_mv": _num(step * 1e3),
            "k_mid": k_mid, "gain_min": _num(limit("gain_min", "min")), "gain_max": _num(limit("gain_max", "max"))}


def render_benches(design: Design, spec: dict, spec_path: Path) -> dict[str, str]:
    ctx = bench_context(design, spec, spec_path)
    env = template_env()
    window = spec["_window"]
    return {
        "window": env.get_template("bench_window.sp.j2").render(**ctx, **window_context(spec)),
        "dc": env.get_template("bench_dc.sp.j2").render(**ctx),
        "offset": env.get_template("bench_offset.sp.j2").render(**ctx),
        "ac": env.get_template("bench_ac.sp.j2").render(
            **ctx, ac_points=[_num(window.at(w)) for w in ("lo", "mid", "hi")]),
        "loop": env.get_template("bench_loop.sp.j2").render(
            **ctx, ac_points=[_num(window.at(w)) for w in ("lo", "mid", "hi")], loop_start=_num(LOOP_START_HZ)),
        "tran": env.get_template("bench_tran.sp.j2").render(**ctx),
        "noise": env.get_template("bench_noise.sp.j2").render(**ctx),
    }


# The lowpass's tuning routine (templates/lowpass_tune.sp.j2): a scan up the reference range, then secant steps, and the
# sweep each step reads f_-3dB on (H_0 at TUNE_F_H0_HZ; 40 points a decade up to TUNE_F_TOP_HZ).
TUNE_STEPS = 8
TUNE_SCAN = 6       # the scan's points from the range's bottom to its top, evenly spaced in ln IBIAS
TUNE_F_H0_HZ = 1e3
TUNE_F_TOP_HZ = 1e10
TUNE_PER_DECADE = 40


def render_tune(cell: str, vin_mid_v: float) -> str:
    """The lowpass's tune bench (templates/bench_tune.sp.j2) for a cell with the pins IN OUT IBIAS VDD VSS."""
    return template_env().get_template("bench_tune.sp.j2").render(
        cell=cell, vin_mid=_num(vin_mid_v), steps=TUNE_STEPS, scan=TUNE_SCAN, f_h0=_num(TUNE_F_H0_HZ),
        f_top=_num(TUNE_F_TOP_HZ), step_per_decade=TUNE_PER_DECADE)


def write_all(design_path: Path, spec_path: Path, out: Path) -> list[Path]:
    """Render the cell netlist and every bench, then write them under out (build/); returns the files written."""
    design = load_design(design_path)
    spec = load_spec(spec_path)
    files = {out / "netlist" / f"{design.cell}.spice": render_cell(design)}
    for name, text in render_benches(design, spec, spec_path).items():
        files[out / "benches" / f"{name}.sp"] = text
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(files)


# ---------------------------------------------------------------------------------------------------------------
# The lowpass (wicket_lowpass): its schematic netlist from its design point, and its benches

# Nets of each transistor of the lowpass, drain gate source body: the core's with M1's gate on OUT (Section 3.1.2 of
# the dissertation, Fig. 3-3), and the Q-setting loss MQ (a diode at v3) with its mirror MBQ.
LOWPASS_NETS = {**{k: v.format(s4="VSS", s3="VSS") for k, v in NETS.items()}, "M1": "v4 OUT v2 VSS",
                "MBQ": "v3 IBIAS VDD VDD", "MQ": "v3 v3 VSS VSS"}


def render_lowpass_cell(point) -> str:
    """The lowpass's schematic (templates/wicket_lowpass.spice.j2) from its design point (design.LowpassDesign)."""
    design = point.design
    fets = [fet_entry(design.fets[name], nets) for name, nets in LOWPASS_NETS.items()]
    currents = dict(design.currents_ua, IQ=design.current_ua("MBQ"))
    return template_env().get_template("wicket_lowpass.spice.j2").render(
        design_file=_rel(design.source), cell=design.cell, ibias_ua=design.ibias_ua, currents=currents, fets=fets,
        dummies=dummy_entries(design), models={"mim": KIT_MODEL["mim"]}, c1_w=_num(point.c1_w_um),
        c1_l=_num(point.c1_l_um), c3_w=_num(point.c3_w_um), c3_l=_num(point.c3_l_um))
