"""The follower's calculated-against-simulated table (`wicket-sizer table`): its two columns and its rows.

The calculated column: the device tables and the equations, without ngspice. At one corner: the operating point from
the tables (wicket_sizer.model.follower) at the window's middle; the components of Fig. 2-39 of the dissertation
(Section 2.8.3) from each device's figures; the response from the project's extension of Eq. 2.99 (the CC-RZ branch,
and Eq. 2.91's local loop in place of Eq. 2.93); the local loop from Eq. 2.92; the Vgs shifts of Eq. 2.84 and 2.85;
the gain deviation of Eqs. 2.84 to 2.88; the supply current; the offset at the window's middle and ends (Pelgrom and
Eq. 2.88's form); and the window's edges found by walking the table solve. The components are composed the same way
for both columns (wicket_sizer.model.nmos2_core.components), from ngspice's figures for the simulated column, so a
row such as C3 compares the tables against ngspice at the same definitions; the CC-RZ branch's resistance and
capacitance are the kit's devices' values at the corner (wicket_sizer.kit_values).

The simulated column: ngspice on the schematic netlist at one corner. Decks a corner (the local decks after the op
deck, whose v3 they hold), each in its own folder under build/reports/runs/CORNER/, one thread, the kit loaded at
the corner's process, resistor and capacitor corners (wicket_sizer.corners):
  op: the operating point at the window's middle (every device's gm, gds, gmbs, capacitances, Vth, VDSsat, ID,
      composed as the tables compose them), a DC sweep of the input (node voltages, each device's VDSsat, the supply
      current) and an AC run of Vout/Vin;
  local: the local loop M1-M4 of Section 2.8.2 of the dissertation alone (Fig. 2-38), after the op deck: its
      devices biased as in the follower, M2's drain held at the op's v3, M1's gate driven; V2/V(SNS);
  window: the window bench itself (build/benches/window.sp as `wicket-sizer netlist` renders it);
  loop: the loop bench itself (Tian's probe at SNS);
  offset: a Monte Carlo of Vout - Vin in one run: MC_SAMPLES copies of the follower, each drawing its own mismatch
      from the kit's models (MC_MM_SWITCH = 1, the fixed seed of wicket_sizer.ngspice), at the window's middle, low
      end and high end, SNS tied to OUT as the offset bench ties it.

The rows (wicket_sizer.table.compare draws the table): one a figure, each with the equation or method it checks.
"""

from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import measure, mismatch, ngspice
from ..corners import Corner, header
from ..design import KIT_MODEL, PFETS, ROOT, TRANSISTORS, Design, Window
from ..equations import follower as eq
from ..kit_values import parse, values as kit_values
from ..model import follower as model
from ..model.follower import Follower, shifts, walk_edges
from ..model.nmos2_core import components
from ..netlist import WINDOW_SWEEP_V, fet_entries, template_env
from ..tables import SAVED, compose
from . import compare
from .compare import CompareError, Row


# ---------------------------------------------------------------------------------------------------------------
# The calculated column


def response(dev: dict[str, dict[str, float]], comp: dict[str, float], cc_f: float, rz_ohm: float) -> dict[str, float]:
    """H_0, the -3 dB bandwidth and (f_p, Q_p) by the -90 degree rule, of the project's extension of Eq. 2.99: the
    CC-RZ branch, and the local loop's V2/Vout of Eq. 2.91 in place of V2 = Vout (Eq. 2.93). The local loop's pole
    pair sits only 3 to 5 times above the follower's bandwidth; its phase lag raised the calculated bandwidth at
    tt_27_3v3 from 114 to 179 MHz (ngspice: 157 MHz), computed from ngspice's own device figures."""
    local = eq.eq_2_91_polys(dev["M1"]["gm"], dev["M4"]["gm"], dev["M1"]["cgs"], comp["c4_f"])
    num, den = eq.cc_rz_local_polys(dev["M2"]["gm"], dev["M2"]["gds"], comp["gm3p_s"], comp["g1_s"], comp["g3_s"],
                                    comp["c1_f"], comp["c3_f"], cc_f, rz_ohm, comp["cbridge_f"], *local)
    f_p, q_p = eq.pole_pair_at_minus_90(num, den)
    return {"h0": eq.dc_gain(num, den), "bw_hz": eq.bw_3db_hz(num, den), "f_p_hz": f_p, "q_p": q_p}


def loops(dev: dict[str, dict[str, float]], comp: dict[str, float], cc_f: float, rz_ohm: float, cl_f: float,
          rs_ohm: tuple[float, float] | None = None) -> dict[str, float]:
    """The loops' crossovers and margins at one operating point, three ways:
    - the main loop by the project's extension of Eq. 2.99 (its return ratio at SNS, `main_loop_polys`);
    - the main loop and the closed loop's bandwidth by the project's small-signal model of the whole cell
      (wicket_sizer.model.follower, Tian's return ratio as the loop bench takes it), the engine's figures;
    - the local loop M1-M4 by Section 2.8.3, Eq. 2.92: its closed loop s^2 + 2 (gm1/Cgs1) s + gm1 gm4/(Cgs1 C4)
      is that of the return ratio wp1^2/(s (s + wp1/Q_p1)), whose margin and crossover follow from Q_p1 alone
      (wicket_sizer.measure.second_order_margin with zeta = 1/(2 Q_p1))."""
    local = eq.eq_2_91_polys(dev["M1"]["gm"], dev["M4"]["gm"], dev["M1"]["cgs"], comp["c4_f"])
    args = (dev["M2"]["gm"], dev["M2"]["gds"], comp["gm3p_s"], comp["g1_s"], comp["g3_s"], comp["c1_f"], comp["c3_f"],
            cc_f, rz_ohm, comp["cbridge_f"], *local)
    pm_ext, fu_ext = eq.phase_margin_deg(*eq.main_loop_polys(*args))
    whole = model.exact(dev, cl_f, cc_f, rz_ohm, rs_ohm)
    f_p1, q_p1, _ = eq.eq_2_92_local_loop(dev["M1"]["gm"], dev["M4"]["gm"], dev["M1"]["cgs"], comp["c4_f"])
    pm_local, ratio = measure.second_order_margin(1.0 / (2.0 * q_p1))
    return {"pm_ext_deg": pm_ext, "f_u_ext_hz": fu_ext, "pm_ss_deg": whole["pm_deg"], "f_u_ss_hz": whole["f_u_hz"],
            "bw_ss_hz": whole["bw_hz"], "pm_local_deg": pm_local, "f_u_local_hz": f_p1 * ratio}


def passives(design: Design, c: Corner) -> tuple[float, float, tuple[float, float] | None]:
    """RZ (ohm), CC (F) and, where the design point draws them, (RS1, RS2) in ohm, each its segments in parallel:
    the kit's values at corner c."""
    rz_ohm, cc_f = kit_values(c, design.rz_l_um, design.cc_w_um, design.cc_l_um)
    rs = None
    if design.rs1_l_um is not None:
        rs = (kit_values(c, design.rs1_l_um, design.cc_w_um, design.cc_l_um)[0] / design.rs1_segments,
              kit_values(c, design.rs2_l_um, design.cc_w_um, design.cc_l_um)[0] / design.rs2_segments)
    return rz_ohm, cc_f, rs


def calculate(design: Design, c: Corner, window: Window, cl_f: float, gain_lo: float, gain_hi: float) -> dict:
    """Every calculated figure of one corner."""
    rz_ohm, cc_f, rs = passives(design, c)
    f = Follower(design, c, rs_ohm=rs)
    mid = f.solve(window.at("mid"))
    ends = {"lo": f.solve(window.at("lo")), "hi": f.solve(window.at("hi"))}
    dev = mid.devices
    coefficients = mismatch.kit_coefficients()
    offset = {p: model.predict_offset(design, op.devices, op.nodes_v, coefficients, op.vin_v)
              for p, op in (("mid", mid), *ends.items())}
    comp = components(dev, cl_f, f.rs2_ohm)
    local = eq.eq_2_92_local_loop(dev["M1"]["gm"], dev["M4"]["gm"], dev["M1"]["cgs"], comp["c4_f"])
    result = {"devices": dev, "nodes": dict(mid.nodes_v), "rz_ohm": rz_ohm, "cc_f": cc_f, **comp,
              **response(dev, comp, cc_f, rz_ohm), **shifts(dev), "f_p1_hz": local[0], "q_p1": local[1],
              "idd_a": max(ends["lo"].idd_a, ends["hi"].idd_a), "offset": offset,
              **loops(dev, comp, cc_f, rz_ohm, cl_f, rs)}

    def gain_of(op):
        return model.dc_gain(op.devices, cl_f, cc_f, rz_ohm, rs)
    # The gain and the gain edges of the drawn devices' solve, read by the whole-cell model at DC (design review
    # DR-49): Eqs. 2.84 to 2.88 hold for matched devices only, and the solve's central difference ripples where M1
    # and M2 are drawn unequal.
    result["gain_solve_mid"] = gain_of(mid)
    result.update(walk_edges(f, window.at("mid"), gain_lo, gain_hi, gain_of=gain_of))
    return result


def _one(args):
    return calculate(*args)


def calculate_all(design: Design, corners: list[Corner], window: Window, cl_f: float, gain_lo: float,
                  gain_hi: float, workers: int = ngspice.WORKERS) -> dict[str, dict]:
    with ProcessPoolExecutor(max_workers=workers) as pool:
        got = list(pool.map(_one, [(design, c, window, cl_f, gain_lo, gain_hi) for c in corners]))
    return {c.name: g for c, g in zip(corners, got)}


# ---------------------------------------------------------------------------------------------------------------
# The simulated column


RUNS = ROOT / "build" / "reports" / "runs"
MC_SAMPLES = 200                  # copies: sigma within about 5 % (1/sqrt(2 x 199)); the rows judge 40 runs
OFFSET_POINTS = ("mid", "lo", "hi")
SWEEP_V = WINDOW_SWEEP_V          # 0.4 V to 3.4 V in 10 mV steps, as the window bench sweeps
AC_HZ = (1e3, 1e10, 50)           # start, stop, points a decade
LOCAL_HZ = (1e5, 1e11, 50)
# The local loop's pole pair is read by a second-order fit over one decade either side of the least |V2/V(SNS)|,
# which the form of Eq. 2.91 puts at its pole frequency; below that band the loop is flat, and the body effect of
# M1 (gmbs, which Eq. 2.91 leaves out) sets its level at gm1/(gm1 + gmbs1) rather than 1.


def _ref(name: str, part: str) -> str:
    kind = "pfet" if name in PFETS else "nfet"
    return f"@m.xdut.x{name.lower()}.m{KIT_MODEL[kind]}[{part}]"


def _top(design: Design, c: Corner, netlist: Path, title: str) -> list[str]:
    return [f"* {title} of {design.cell} at {c.name} (wicket-sizer table, simulated column)", header(c).rstrip(),
            f".include {netlist}", f".param ibias={design.ibias_ua * 1e-6:.6g}"]


def op_deck(design: Design, c: Corner, window: Window, netlist: Path) -> str:
    mid = window.at("mid")
    start, stop, step = SWEEP_V
    lines = _top(design, c, netlist, "operating point, DC sweep and AC run")
    lines += [f"XDUT IN OUT OUT IBIAS VDD 0 {design.cell}", "VDD VDD 0 {vdd}", f"VIN IN 0 dc {mid:.6g} ac 1",
              "IBIAS IBIAS 0 {ibias}", "CL OUT 0 {cl}", ".control", "option numdgt=7", "op"]
    for name in TRANSISTORS:
        for part in SAVED:
            lines.append(f"let {name.lower()}_{part} = {_ref(name, part)}")
            lines.append(f"print {name.lower()}_{part}")
    for node in ("v2", "v3", "v4"):
        lines += [f"let n_{node} = v(xdut.{node})", f"print n_{node}"]
    lines += ["let n_out = v(out)", "print n_out", "let n_ibias = v(ibias)", "print n_ibias",
              "let idd_op = -i(vdd)", "print idd_op", "set wr_singlescale", "set wr_vecnames",
              "save all " + " ".join(_ref(n, "vdsat") for n in ("M1", "M2", "M4")),
              f"dc VIN {start:.6g} {stop:.6g} {step:.6g}",
              "let vin = v(in)", "let vout = v(out)", "let v2 = v(xdut.v2)", "let v3 = v(xdut.v3)",
              "let v4 = v(xdut.v4)", "let idd = -i(vdd)",
              f"let sat1 = {_ref('M1', 'vdsat')}", f"let sat2 = {_ref('M2', 'vdsat')}", f"let sat4 = {_ref('M4', 'vdsat')}",
              "wrdata sweep.txt vin vout v2 v3 v4 idd sat1 sat2 sat4", "save all",
              f"ac dec {AC_HZ[2]} {AC_HZ[0]:g} {AC_HZ[1]:g}",
              "let hr = real(v(out))", "let hi = imag(v(out))", "wrdata ac.txt hr hi", ".endc", ".end", ""]
    return "\n".join(lines)


def _local_circuit(design: Design, c: Corner, window: Window, v3_v: float, m4_gate: str) -> list[str]:
    """MB0, MB1, M1, M2 and M4 of the design point (and RS1 when it has one) as Fig. 2-38 of the dissertation draws
    the local loop, M2's gate held at the window's middle and its drain at the operating point's v3 (M2's gds then
    feeds nothing into v2, as Section 2.8.3 assumes); M4's gate on the net m4_gate."""
    lines = [header(c).rstrip(), f".param ibias={design.ibias_ua * 1e-6:.6g}"]
    keep = ("MB0", "MB1", "M1", "M2", "M4")
    for f in fet_entries(design):
        if f["name"] in keep:
            nets = ["0" if n == "VSS" else n for n in f["nets"].split()]
            if f["name"] == "M2":
                nets[0] = "v3q"
            if f["name"] == "M4":
                nets[1] = m4_gate
            lines.append(f"X{f['name']} {' '.join(nets)} {f['model']} w={f['w']} l={f['l']} nf={f['nf']} "
                         f"ad={f['ad']} as={f['as_']} pd={f['pd']} ps={f['ps']}")
    if design.rs1_l_um is not None:
        for k in range(1, design.rs1_segments + 1):
            lines.append(f"XRS1_{k} s4 0 0 {KIT_MODEL['res']} l={design.rs1_l_um:.6g}")
    return lines + ["VDD VDD 0 {vdd}", f"VIN IN 0 dc {window.at('mid'):.6g}", f"VQ v3q 0 dc {v3_v:.7g}",
                    "IBIAS IBIAS 0 {ibias}"]


def local_deck(design: Design, c: Corner, window: Window, v3_v: float, vout_v: float) -> str:
    """The local loop alone (`_local_circuit`), M1's gate driven at the operating point's OUT with an AC source:
    V2/V(SNS)."""
    lines = [f"* local loop M1-M4 of {design.cell} at {c.name}, V2/V(SNS) (wicket-sizer table, simulated column)"]
    lines += _local_circuit(design, c, window, v3_v, "v4")
    lines += [f"VSNS SNS 0 dc {vout_v:.7g} ac 1",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"ac dec {LOCAL_HZ[2]} {LOCAL_HZ[0]:g} {LOCAL_HZ[1]:g}",
              "let t = v(v2) / v(sns)", "let tr = real(t)", "let ti = imag(t)", "wrdata local.txt tr ti",
              ".endc", ".end", ""]
    return "\n".join(lines)


def window_deck(design: Design, c: Corner, bench: Path, netlist: Path, title: str = "window bench") -> str:
    """A bench as `wicket-sizer netlist` renders it (the window or the loop bench), behind the corner's header."""
    body = Path(bench).read_text().split("\n", 1)[1]
    return "\n".join(_top(design, c, netlist, title)) + "\n" + body


def local_probe_deck(design: Design, c: Corner, window: Window, v3_v: float, vout_v: float) -> str:
    """The local loop alone (`_local_circuit`, SNS held at the operating point's OUT), broken at M4's gate by the
    loop bench's probe (wicket_sizer/templates/tian_probe.sp.j2, Tian's method): VP from v4 to M4's gate v4g, IP
    into v4, two AC runs. Prints pm_local_deg and fu_local_mhz; a return ratio not positive at 10 Hz stops the run."""
    lines = [f"* local loop M1-M4 of {design.cell} at {c.name}, probe at M4's gate (wicket-sizer table, simulated column)"]
    lines += _local_circuit(design, c, window, v3_v, "v4g")
    lines += [f"VSNS SNS 0 dc {vout_v:.7g}", "VP v4g v4 dc 0 ac 1", "IP 0 v4 dc 0 ac 0", ".control"]
    lines.append(template_env().get_template("tian_probe.sp.j2").render(
        vp="VP", ip="IP", fwd="v4g", ret="v4", pm="pm_local_deg", fu="fu_local_mhz",
        where="of the local loop at 10 Hz is not positive", sweep=f"ac dec {LOCAL_HZ[2]} 10 {LOCAL_HZ[1]:g}"))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(design: Design, c: Corner, window: Window, netlist: Path, samples: int = MC_SAMPLES) -> str:
    """samples copies of the follower (X1 ...), each with its own IBIAS source and output, one input; the offset of
    each at the three points, printed as vos_<point>_<k> in mV."""
    if samples < 2:
        raise ValueError(f"a Monte Carlo of {samples} sample(s) gives no sigma")
    lines = [f"* offset Monte Carlo of {design.cell} at {c.name}, {samples} copies (wicket-sizer table, simulated column)",
             header(c, mismatch=True).rstrip(), f".include {netlist}", f".param ibias={design.ibias_ua * 1e-6:.6g}",
             "VDD VDD 0 {vdd}", f"VIN IN 0 dc {window.at('mid'):.6g}"]
    for k in range(1, samples + 1):
        lines += [f"X{k} IN OUT{k} OUT{k} IBIAS{k} VDD 0 {design.cell}", f"IB{k} IBIAS{k} 0 {{ibias}}"]
    lines += [".control", "option numdgt=7"]
    for point in OFFSET_POINTS:
        lines += [f"alter VIN dc = {window.at(point):.6g}", "op"]
        for k in range(1, samples + 1):
            lines += [f"let vos_{point}_{k} = (v(out{k}) - v(in)) * 1e3", f"print vos_{point}_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_offsets(text: str, samples: int = MC_SAMPLES) -> dict[str, dict[str, float]]:
    """Mean, sigma and |mean| + 3 sigma of each point's offsets (wicket_sizer.mismatch.statistics) from the offset
    deck's log; a sample missing at any point raises."""
    names = tuple(f"vos_{p}_{k}" for p in OFFSET_POINTS for k in range(1, samples + 1))
    found = parse(text, names, positive=False)
    return {p: mismatch.statistics([found[f"vos_{p}_{k}"] for k in range(1, samples + 1)]) for p in OFFSET_POINTS}


def _complex(path: Path, re_name: str, im_name: str) -> tuple[np.ndarray, np.ndarray]:
    cols = ngspice.read_columns(path, ["frequency", re_name, im_name])
    return np.array(cols["frequency"]), np.array(cols[re_name]) + 1j * np.array(cols[im_name])


def read_op(text: str) -> tuple[dict[str, dict[str, float]], dict[str, float]]:
    """Each device's figures (composed as the tables compose them) and the node voltages from the op deck's log."""
    names = tuple(f"{n.lower()}_{p}" for n in TRANSISTORS for p in SAVED)
    nodes = ("n_v2", "n_v3", "n_v4", "n_out", "n_ibias", "idd_op")
    # Values may be zero or negative (gmbs, the intrinsic capacitances): no sign check.
    found = parse(text, names + nodes, positive=False)
    devices = {}
    for n in TRANSISTORS:
        parts = {p: np.array([found[f"{n.lower()}_{p}"]]) for p in SAVED}
        devices[n] = {k: float(v[0]) for k, v in compose(parts, "pfet" if n in PFETS else "nfet").items()}
    nodes_v = {"v2": found["n_v2"], "v3": found["n_v3"], "v4": found["n_v4"], "OUT": found["n_out"],
               "IBIAS": found["n_ibias"], "idd": found["idd_op"]}
    return devices, nodes_v


def read_loop(text: str) -> dict[str, float]:
    """The loop bench's figures at the window's middle (the second of its three points)."""
    got = {}
    for name in ("pm_deg", "fu_mhz"):
        values = [v for line in text.splitlines() for key, sep, v in [line.partition("=")]
                  if sep and key.strip() == name]
        if len(values) != 3:
            raise measure.MeasureError(f"the loop bench printed {len(values)} values of {name}, not 3")
        try:
            got[name] = float(values[1].split()[0])
        except (ValueError, IndexError):
            raise measure.MeasureError(f"unparsed {name} line: {values[1].strip()}") from None
    return {"pm_deg": got["pm_deg"], "f_u_hz": got["fu_mhz"] * 1e6}


def figures_from_runs(folder: Path, window: Window, op_text: str, window_text: str, offset_text: str | None) -> dict:
    """Every simulated figure of one corner from its three runs' outputs (no "offset" where offset_text is None)."""
    devices, nodes = read_op(op_text)
    sw = ngspice.read_columns(folder / "op" / "sweep.txt", ["vin", "vout", "v2", "v3", "v4", "idd", "sat1", "sat2", "sat4"])
    sw = {k: np.array(v) for k, v in sw.items()}
    vin = sw["vin"]
    k = int(np.argmin(np.abs(vin - window.at("mid"))))
    if abs(vin[k] - window.at("mid")) > 1e-6 or not 0 < k < vin.size - 1:
        raise measure.MeasureError(f"the sweep has no point at the window's middle {window.at('mid')} V")
    d = vin[k + 1] - vin[k - 1]
    slope = {key: (sw[key][k + 1] - sw[key][k - 1]) / d for key in ("vout", "v3", "v4")}
    inside = (vin >= window.vin_lo_v - 1e-6) & (vin <= window.vin_hi_v + 1e-6)
    f, h = _complex(folder / "op" / "ac.txt", "hr", "hi")
    f_p, q_p = measure.pair_at_minus_90(f, h)
    fl, tl = _complex(folder / "local" / "local.txt", "tr", "ti")
    f_dip = measure.least_magnitude_hz(fl, tl)
    band = (fl >= f_dip / 10) & (fl <= f_dip * 10)
    f_p1, q_p1 = measure.biquad_fit(fl[band], tl[band])
    lo_edge = measure.crossing(vin, (sw["v2"] - sw["sat4"]), 0.0, k, -1)
    # The high edge is where the first of M1 and M2 reaches its VDSsat (M2 does, at ss_125_3v0 M1 never does).
    hi_edge = measure.crossing(vin, np.minimum(sw["v4"] - sw["v2"] - sw["sat1"], sw["v3"] - sw["v2"] - sw["sat2"]),
                               0.0, k, 1)
    win = parse(window_text, ("window_lo_v", "window_hi_v"))
    return {
        "devices": devices, "nodes": nodes,
        "gain_mid": slope["vout"], "dv3_dvin": slope["v3"], "dv4_dvin": slope["v4"],
        "idd_a": float(np.max(sw["idd"][inside])),
        "h0": float(abs(h[0])), "bw_hz": measure.bw_3db_hz(f, h), "f_p_hz": f_p, "q_p": q_p,
        "f_p1_hz": f_p1, "q_p1": q_p1,
        "sat_lo_v": lo_edge, "sat_hi_v": hi_edge,
        "window_lo_v": win["window_lo_v"], "window_hi_v": win["window_hi_v"],
        **({"offset": read_offsets(offset_text)} if offset_text is not None else {}),
    }


def _run(args) -> str:
    text, folder, outputs = args
    return ngspice.run(text, folder, outputs)


def _map_some(pool, tasks: list) -> list:
    """_run over the tasks that are not None, in a pool; None in the others' places."""
    done = iter(pool.map(_run, [t for t in tasks if t is not None]))
    return [None if t is None else next(done) for t in tasks]


def simulate(design: Design, corners: list[Corner], window: Window, netlist: Path, window_bench: Path,
             loop_bench: Path, out: Path = RUNS, workers: int = ngspice.WORKERS, offset: bool = True
             ) -> dict[str, dict]:
    """The simulated figures at each corner: 6 ngspice runs a corner, shared over a pool of workers. offset False
    leaves out the Monte Carlo run (5 a corner) for a caller that reads no offset: the figures then hold no
    "offset"."""
    first = []
    for c in corners:
        base = Path(out) / c.name
        first += [(op_deck(design, c, window, netlist), base / "op", ("sweep.txt", "ac.txt")),
                  (window_deck(design, c, window_bench, netlist), base / "window", ()),
                  (offset_deck(design, c, window, netlist), base / "offset", ()) if offset else None,
                  (window_deck(design, c, loop_bench, netlist, "loop bench"), base / "loop", ())]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        logs = _map_some(pool, first)
        ops = {c.name: read_op(logs[4 * i])[1] for i, c in enumerate(corners)}
        second = []
        for c in corners:
            v3, vo = ops[c.name]["v3"], ops[c.name]["OUT"]
            second += [(local_deck(design, c, window, v3, vo), Path(out) / c.name / "local", ("local.txt",)),
                       (local_probe_deck(design, c, window, v3, vo), Path(out) / c.name / "local_probe", ())]
        probes = list(pool.map(_run, second))[1::2]
    result = {}
    for i, c in enumerate(corners):
        fig = figures_from_runs(Path(out) / c.name, window, logs[4 * i], logs[4 * i + 1], logs[4 * i + 2])
        loop = read_loop(logs[4 * i + 3])
        local = parse(probes[i], ("pm_local_deg", "fu_local_mhz"))
        fig.update(pm_sim_deg=loop["pm_deg"], f_u_sim_hz=loop["f_u_hz"], pm_local_deg=local["pm_local_deg"],
                   f_u_local_hz=local["fu_local_mhz"] * 1e6)
        rs = passives(design, c)[2]
        rs2_ohm = 0.0 if rs is None else rs[1]
        # The components of Fig. 2-39 from ngspice's device figures, composed as the calculated column composes them.
        fig.update(components(fig["devices"], float(dict(c.params)["cl"]), rs2_ohm))
        result[c.name] = fig
    return result


def window_edges(design: Design, corners: list[Corner], netlist: Path, window_bench: Path, out: Path = RUNS,
                 workers: int = ngspice.WORKERS) -> dict[str, dict[str, float]]:
    """The window bench's edges (window_lo_v, window_hi_v) at each corner on the schematic, one ngspice run each."""
    runs = [(window_deck(design, c, window_bench, netlist), Path(out) / c.name / "window", ()) for c in corners]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        logs = list(pool.map(_run, runs))
    return {c.name: parse(text, ("window_lo_v", "window_hi_v")) for c, text in zip(corners, logs)}


# ---------------------------------------------------------------------------------------------------------------
# The rows and the tables


BENCH = "table solve of the drawn devices, gain by the whole-cell model at DC, against the window bench"
SS_DC = "the whole-cell model at DC at the table solve of the drawn devices, against the DC sweep's slope"
SWEEP = "table solve against the DC sweep's VDSsat"
EXT = "Eq. 2.99 with CC-RZ and Eq. 2.91 (project's extension)"
PELGROM = "Pelgrom, the kit's sw_mm_vth0 (wicket_sizer.mismatch, wicket_sizer.model.follower), against a 200-copy Monte Carlo"
EXT_LOOP = "return ratio at SNS of Eq. 2.99 with CC-RZ and Eq. 2.91 (project's extension)"
SS = "the project's small-signal model of the whole cell (wicket_sizer.model.follower)"
LOCAL = "Eq. 2.92: Q_p1 read as a second-order loop's margin (simulated: probe at M4's gate, SNS held)"
BOUND = PELGROM + "; abs(systematic) + 3 sigma (Eq. 2.88's form) against abs(mean) + 3 sigma"


def _device(name: str, key: str):
    return lambda fig: fig["devices"][name][key]


# The gds rows that miss at the committed design point (M1, M2 and M4), with their cause (design review DR-88,
# tests/test_kit_bins.py): the kit's 5 V nfet is binned by width, the tables hold one 10 um finger scaled
# by W, and ngspice's default mode (the simulated column's) bins a device by its whole W. M4 sits between the grid's
# VDS points 0.75 and 1 V besides, where its gds falls some threefold.
GDS_SOURCE = {n: "device table at the operating point; the kit's W bins: the tables' finger scaled against the drawn W"
              for n in ("M1", "M2", "M4")}


def rows() -> list[Row]:
    table = []
    for n in ("M1", "M2", "M3", "M4"):
        table += [Row(f"gm {n}", "uS", 1e6, "device table at the operating point", _device(n, "gm")),
                  Row(f"gds {n}", "uS", 1e6, GDS_SOURCE.get(n, "device table at the operating point"), _device(n, "gds")),
                  Row(f"Cgs {n}", "fF", 1e15, "device table at the operating point", _device(n, "cgs"))]
    table += [
        Row("g'm3", "uS", 1e6, "Eq. 2.94", lambda f: f["gm3p_s"]),
        Row("g1", "uS", 1e6, "Eq. 2.98", lambda f: f["g1_s"]),
        Row("g3", "nS", 1e9, "Eq. 2.95", lambda f: f["g3_s"]),
        Row("C1", "pF", 1e12, "Eq. 2.98", lambda f: f["c1_f"]),
        Row("C3", "fF", 1e15, "Eq. 2.97", lambda f: f["c3_f"]),
        Row("f_p1", "MHz", 1e-6, "Eq. 2.92", lambda f: f["f_p1_hz"]),
        Row("Q_p1", "", 1.0, "Eq. 2.92", lambda f: f["q_p1"]),
        Row("f_p (phase -90 deg)", "MHz", 1e-6, EXT, lambda f: f["f_p_hz"]),
        Row("Q_p (gain at f_p over H_0)", "", 1.0, EXT, lambda f: f["q_p"]),
        Row("H_0", "", 1.0, EXT, lambda f: f["h0"]),
        Row("-3 dB bandwidth", "MHz", 1e-6, EXT, lambda f: f["bw_hz"]),
        Row("-3 dB bandwidth, small-signal model", "MHz", 1e-6, SS, lambda f: f["bw_ss_hz"], lambda f: f["bw_hz"]),
        Row("main loop crossover (probe at SNS)", "MHz", 1e-6, EXT_LOOP, lambda f: f["f_u_ext_hz"],
            lambda f: f["f_u_sim_hz"]),
        Row("main loop phase margin (probe at SNS)", "deg", 1.0, EXT_LOOP, lambda f: f["pm_ext_deg"],
            lambda f: f["pm_sim_deg"]),
        Row("main loop crossover, small-signal model", "MHz", 1e-6, SS, lambda f: f["f_u_ss_hz"],
            lambda f: f["f_u_sim_hz"]),
        Row("main loop phase margin, small-signal model", "deg", 1.0, SS, lambda f: f["pm_ss_deg"],
            lambda f: f["pm_sim_deg"]),
        Row("local loop crossover (probe at M4's gate)", "MHz", 1e-6, LOCAL, lambda f: f["f_u_local_hz"]),
        Row("local loop phase margin (probe at M4's gate)", "deg", 1.0, LOCAL, lambda f: f["pm_local_deg"]),
        Row("dV3/dVin", "mV/V", 1e3, "Eqs. 2.84, 2.85 (-gds/gm, with MB3's share)", lambda f: f["dv3_dvin"]),
        Row("dV4/dVin", "mV/V", 1e3, "Eqs. 2.84, 2.85 (-gds/gm)", lambda f: f["dv4_dvin"]),
        Row("A_V - 1 at mid-window", "ppm", 1e6, SS_DC, lambda f: f["gain_solve_mid"] - 1.0,
            lambda f: f["gain_mid"] - 1.0),
        Row("A_V - 1 at mid-window, matched devices", "ppm", 1e6, "Eqs. 2.84 to 2.88", lambda f: f["gain_mid"] - 1.0),
        Row("supply current, most over the window", "uA", 1e6, "device tables: IBIAS + I1 + I2 + I3",
            lambda f: f["idd_a"]),
        Row("window low edge (gain in the bars)", "V", 1.0, BENCH, lambda f: f["window_lo_v"]),
        Row("window high edge (gain in the bars)", "V", 1.0, BENCH, lambda f: f["window_hi_v"]),
        Row("low edge: M4 at VDSsat", "V", 1.0, SWEEP, lambda f: f["sat_lo_v"]),
        Row("high edge: M1 or M2 at VDSsat", "V", 1.0, SWEEP, lambda f: f["sat_hi_v"]),
        Row("offset sigma at mid-window", "mV", 1.0, PELGROM, lambda f: f["offset"]["mid"]["sigma_mv"]),
        Row("offset bound at mid-window", "mV", 1.0, BOUND, lambda f: f["offset"]["mid"]["bound_mv"]),
        Row("offset bound at the window's low end", "mV", 1.0, BOUND, lambda f: f["offset"]["lo"]["bound_mv"]),
        Row("offset bound at the window's high end", "mV", 1.0, BOUND, lambda f: f["offset"]["hi"]["bound_mv"]),
    ]
    return table


def table(calc: dict[str, dict], sim: dict[str, dict], corners: list[str], title: str) -> tuple[str, int]:
    """The follower's Markdown table of every row and the count of misses (wicket_sizer.table.compare.table)."""
    return compare.table(calc, sim, corners, title, rows())


def window_table(predicted: dict[str, dict], simulated: dict[str, dict], corners: list[str], vin_lo_v: float,
                 vin_hi_v: float, margin_v: float) -> tuple[str, int]:
    """The window's edges at each corner: the engine's predictions (gain edges and saturation edges, from the table
    solve) beside the window bench's gain edges (ngspice on the schematic), and each gain edge's margin outside the
    fixed window. A prediction is a miss when it lies more than the window margin from the bench's edge (the
    error the margin was meant to cover); a bench edge inside the fixed window is a window the design does not
    hold, printed as such."""
    head = ["corner", "low edge sim V", "low edge calc V", "diff mV", "high edge sim V", "high edge calc V", "diff mV",
            "low margin sim mV", "high margin sim mV", "M4 at VDSsat calc V", "M1/M2 at VDSsat calc V"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    notes = []
    misses = 0
    for c in corners:
        if c not in predicted or c not in simulated:
            raise CompareError(f"corner {c} is missing from the {'predicted' if c not in predicted else 'simulated'} "
                               "window edges")
        p, s = predicted[c], simulated[c]
        if "failed" in p:
            # The engine's walk found no edge here (a solve failed before it): both edges are misses, listed.
            misses += 2
            notes.append(f"- miss: both window edges at {c}: the engine's edge walk failed ({p['failed']})")
            lines.append(f"| {c} | {float(s['window_lo_v']):.3f} | - | **-** | {float(s['window_hi_v']):.3f} | - | "
                         f"**-** | {1e3 * (vin_lo_v - float(s['window_lo_v'])):+.0f} | "
                         f"{1e3 * (float(s['window_hi_v']) - vin_hi_v):+.0f} | - | - |")
            continue
        if p.get("window_lo_v") is None or p.get("window_hi_v") is None:
            raise CompareError(f"corner {c}: the prediction holds no window edges")
        cells = [c]
        for end in ("lo", "hi"):
            sim_v, calc_v = float(s[f"window_{end}_v"]), float(p[f"window_{end}_v"])
            d_mv = 1e3 * (calc_v - sim_v)
            miss = abs(d_mv) > 1e3 * margin_v + 1e-6
            misses += miss
            cells += [f"{sim_v:.3f}", f"{calc_v:.3f}", ("**" if miss else "") + f"{d_mv:+.0f}" + ("**" if miss else "")]
            if miss:
                notes.append(f"- miss: window {end} edge at {c}: simulated {sim_v:.3f} V, predicted {calc_v:.3f} V "
                             f"({d_mv:+.0f} mV, more than the {1e3 * margin_v:g} mV margin)")
        lo_margin = 1e3 * (vin_lo_v - float(s["window_lo_v"]))
        hi_margin = 1e3 * (float(s["window_hi_v"]) - vin_hi_v)
        for name, m in (("low", lo_margin), ("high", hi_margin)):
            if m < 0:
                notes.append(f"- the window bench's {name} edge at {c} lies {-m:.0f} mV inside the fixed window")
        cells += [f"{lo_margin:+.0f}", f"{hi_margin:+.0f}"]
        cells += [f"{float(p['sat_lo_v']):.3f}" if p.get("sat_lo_v") is not None else "-",
                  f"{float(p['sat_hi_v']):.3f}" if p.get("sat_hi_v") is not None else "-"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"Fixed window {vin_lo_v:g} to {vin_hi_v:g} V (designs/follower.toml); the engine asks for the gain "
                  f"inside the gain rows' bars {1e3 * margin_v:g} mV beyond each end. A predicted edge more than that "
                  "from the bench's is a miss (bold).", ""]
    lines += notes or ["- no misses"]
    lines += ["", f"window misses: {misses} of {2 * len(corners)} edges"]
    return "\n".join(lines) + "\n", misses


# ---------------------------------------------------------------------------------------------------------------
# The bandwidth at every corner point: the engine's model against the ac bench


BW_POINTS = ("lo", "mid", "hi")      # the ac bench's three window points, in the order it prints them


def read_bandwidths(text: str) -> dict[str, float]:
    """The ac bench's three `bw_mhz = ...` lines (the window's low end, middle, high end) as {point: Hz}; any other
    count, or a line that does not parse, raises MeasureError."""
    return {p: v * 1e6 for p, v in zip(BW_POINTS, measure.read_points(text, "bw_mhz", len(BW_POINTS)))}


def bench_bandwidths(design: Design, corners: list[Corner], netlist: Path, ac_bench: Path, out: Path = RUNS,
                     workers: int = ngspice.WORKERS) -> dict[str, dict[str, float]]:
    """The ac bench's -3 dB bandwidth at the window's three points at each corner, on the given netlist (one
    ngspice run a corner, in its own folder)."""
    runs = [(window_deck(design, c, ac_bench, netlist, "ac bench"), Path(out) / c.name / "ac", ()) for c in corners]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        logs = list(pool.map(_run, runs))
    return {c.name: read_bandwidths(text) for c, text in zip(corners, logs)}


def _bw_task(args) -> dict[str, float]:
    design, c, window, cl_f, wiring_f = args
    rz_ohm, cc_f, rs = passives(design, c)
    f = Follower(design, c, rs_ohm=rs)
    out = {}
    for point in BW_POINTS:
        dev = f.solve(window.at(point)).devices
        out[point] = model.exact(dev, cl_f, cc_f, rz_ohm, None if rs is None else (rs[0], f.rs2_ohm),
                                 wiring_f=wiring_f)["bw_hz"]
    return out


def predicted_bandwidths(design: Design, corners: list[Corner], window: Window, cl_f: float, wiring_f=None,
                         workers: int = ngspice.WORKERS) -> dict[str, dict[str, float]]:
    """The engine's -3 dB bandwidth (the small-signal model of the whole cell at the table solve) at the window's
    three points at each corner; with wiring_f, the drawn cell's capacitances added (an extracted figure)."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        got = list(pool.map(_bw_task, [(design, c, window, cl_f, wiring_f) for c in corners]))
    return {c.name: g for c, g in zip(corners, got)}


def bandwidth_table(predicted: dict[str, dict[str, float]], simulated: dict[str, dict[str, float]],
                    corners: list[str], tolerance: float = compare.TOLERANCE) -> tuple[str, int]:
    """Predicted against simulated bandwidth at each corner and window point; a point more than `tolerance` from the
    simulated figure is a miss, printed under the table. A missing corner or point raises CompareError."""
    head = ["corner"] + [f"{p} {k}" for p in BW_POINTS for k in ("sim MHz", "calc MHz", "diff %")]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    notes, misses, worst = [], 0, (0.0, "")
    for c in corners:
        if c not in predicted or c not in simulated:
            raise CompareError(f"corner {c} is missing from the {'predicted' if c not in predicted else 'simulated'} "
                               "bandwidths")
        cells = [c]
        for p in BW_POINTS:
            try:
                s, k = float(simulated[c][p]) / 1e6, float(predicted[c][p]) / 1e6
            except (KeyError, TypeError, ValueError):
                raise CompareError(f"corner {c}: no bandwidth at the window's {p} point") from None
            d = compare.difference(k, s)
            miss = compare.is_miss(k, s, tolerance)
            misses += miss
            if abs(d) > abs(worst[0]) or not worst[1]:
                worst = (d, f"{c} ({p})")
            cells += [compare.fmt(s), compare.fmt(k), ("**" if miss else "") + f"{100 * d:+.1f}" + ("**" if miss else "")]
            if miss:
                notes.append(f"- miss: bandwidth at {c} ({p}): simulated {s:.4g} MHz, predicted {k:.4g} MHz "
                             f"({100 * d:+.1f} %)")
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"A point is a miss when the prediction lies more than {100 * tolerance:g} % from the bench (bold); "
                  f"the largest difference is {100 * worst[0]:+.1f} % at {worst[1]}.", ""]
    lines += notes or ["- no misses"]
    lines += ["", f"bandwidth misses: {misses} of {len(BW_POINTS) * len(corners)} points"]
    return "\n".join(lines) + "\n", misses
