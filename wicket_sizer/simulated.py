"""The simulated column of the follower's table: ngspice on the schematic netlist at one corner.

Three decks a corner (the local deck after the op deck, whose v3 it holds), each in its own folder under
build/reports/runs/CORNER/, one thread, the kit loaded at the corner's process, resistor and capacitor corners
(wicket_sizer.corners):
  op: the operating point at the window's middle (every device's gm, gds, gmbs, capacitances, Vth, VDSsat, ID,
      composed as the tables compose them), a DC sweep of the input (node voltages, each device's VDSsat, the supply
      current) and an AC run of Vout/Vin;
  local: the local loop M1-M4 of Section 2.8.2 of the dissertation alone (Fig. 2-38), after the op deck: its
      devices biased as in the follower, M2's drain held at the op's v3, M1's gate driven; V2/V(SNS);
  window: the window bench itself (build/benches/window.sp as `wicket-sizer netlist` renders it);
  offset: a Monte Carlo of Vout - Vin in one run: MC_SAMPLES copies of the follower, each drawing its own mismatch
      from the kit's models (MC_MM_SWITCH = 1, the fixed seed of wicket_sizer.ngspice), at the window's middle, low
      end and high end, SNS tied to OUT as the offset bench ties it.
"""

from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .corners import Corner, header
from .design import KIT_MODEL, PFETS, ROOT, TRANSISTORS, Design, Window
from .calculated import components
from .kit_values import parse, values as kit_values
from .mismatch import statistics
from .netlist import WINDOW_SWEEP_V, fet_entries, template_env
from .tables import SAVED, compose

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
        lines.append(f"XRS1 s4 0 0 {KIT_MODEL['res']} l={design.rs1_l_um:.6g}")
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
    return {p: statistics([found[f"vos_{p}_{k}"] for k in range(1, samples + 1)]) for p in OFFSET_POINTS}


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


def figures_from_runs(folder: Path, window: Window, op_text: str, window_text: str, offset_text: str) -> dict:
    """Every simulated figure of one corner from its three runs' outputs."""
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
        "offset": read_offsets(offset_text),
    }


def _run(args) -> str:
    text, folder, outputs = args
    return ngspice.run(text, folder, outputs)


def simulate(design: Design, corners: list[Corner], window: Window, netlist: Path, window_bench: Path,
             loop_bench: Path, out: Path = RUNS, workers: int = ngspice.WORKERS) -> dict[str, dict]:
    """The simulated figures at each corner: 6 ngspice runs a corner, shared over a pool of workers."""
    first = []
    for c in corners:
        base = Path(out) / c.name
        first += [(op_deck(design, c, window, netlist), base / "op", ("sweep.txt", "ac.txt")),
                  (window_deck(design, c, window_bench, netlist), base / "window", ()),
                  (offset_deck(design, c, window, netlist), base / "offset", ()),
                  (window_deck(design, c, loop_bench, netlist, "loop bench"), base / "loop", ())]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        logs = list(pool.map(_run, first))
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
        rs2_ohm = 0.0
        if design.rs2_l_um is not None:
            rs2_ohm = kit_values(c, design.rs2_l_um, design.cc_w_um, design.cc_l_um)[0]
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
