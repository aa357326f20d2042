"""The calculated column of the follower's table: the device tables and the equations, without ngspice.

At one corner: the operating point from the tables (wicket_sizer.operating_point) at the window's middle; the
components of Fig. 2-39 of the dissertation (Section 2.8.3) from each device's figures; the response from the
project's extension of Eq. 2.99 (the CC-RZ branch, and Eq. 2.91's local loop in place of Eq. 2.93); the local loop
from Eq. 2.92; the Vgs shifts of Eq. 2.84 and 2.85; the gain deviation of Eqs. 2.84 to 2.88; the supply current; the
offset at the window's middle and ends (wicket_sizer.mismatch: Pelgrom and Eq. 2.88's form); and the window's edges
found by walking the table solve.

The components are composed the same way for both columns (`components`), from ngspice's figures for the simulated
column, so a row such as C3 compares the tables against ngspice at the same definitions. The project's readings:
- C_jd, a drain's junction capacitance, is the table's Cjd (BSIM4's capbd), not Cdb: ngspice's Cdb adds the
  intrinsic drain-body transcapacitance, which for MB3 (400 um x 4 um) is about 0.38 pF and is no capacitance the
  drain node charges; taking it put C1 0.4 pF high and the calculated bandwidth 30 % low at tt_27_3v3;
- the drain capacitance to AC ground of a device whose gate is an AC ground or a driven input (MB1, MB2, MB3, M2,
  M1) is C_jd + Cgd; M3's Cgd bridges v3 and OUT beside CC and RZ (the extension's cbridge);
- C4, the capacitance at v4 (Eq. 2.92), is Cgs4 + Cgd4 + C_jd1 + Cgd1 + C_jd(MB1) + Cgd(MB1);
- the CC-RZ branch's resistance and capacitance are the kit's devices' values at the corner (wicket_sizer.kit_values).
"""

from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor

from . import measure, mismatch, ngspice, small_signal
from .corners import Corner
from .design import Design, Window
from .equations import follower as eq
from .kit_values import values as kit_values
from .netlist import WINDOW_SWEEP_V as SWEEP_V  # the window bench's sweep grid: the walk keeps to its points
from .operating_point import Follower, OperatingPoint, TableError


def components(dev: dict[str, dict[str, float]], cl_f: float, rs2_ohm: float = 0.0) -> dict[str, float]:
    """g'm3, g3, C3, C1, g1, C4 and cbridge from each device's gm, gds, Cgs, Cgd, Cdb (Section 2.8.3, Eqs. 2.94 to
    2.98; C4 of Eq. 2.92 and cbridge as the module's docstring reads them)."""
    cjd = {n: dev[n]["cjd"] + dev[n]["cgd"] for n in ("MB1", "MB2", "MB3", "M1", "M2")}
    m3 = dev["M3"]
    return {
        "gm3p_s": eq.eq_2_94_gm3_eff_s(m3["gm"], rs2_ohm),
        "g3_s": eq.eq_2_95_g3_s(dev["MB2"]["gds"]),
        "c3_f": eq.eq_2_97_c3_f(cjd["MB2"], cjd["M2"], m3["cgs"], rs2_ohm, m3["gm"]),
        "c1_f": eq.eq_2_98_c1_f(cl_f, m3["cjd"], cjd["MB3"]),
        "g1_s": eq.eq_2_98_g1_s(dev["MB3"]["gds"], rs2_ohm, m3["gm"], m3["gds"]),
        "c4_f": dev["M4"]["cgs"] + dev["M4"]["cgd"] + cjd["M1"] + cjd["MB1"],
        "cbridge_f": m3["cgd"],
    }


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
      (wicket_sizer.small_signal, Tian's return ratio as the loop bench takes it), the engine's figures;
    - the local loop M1-M4 by Section 2.8.3, Eq. 2.92: its closed loop s^2 + 2 (gm1/Cgs1) s + gm1 gm4/(Cgs1 C4)
      is that of the return ratio wp1^2/(s (s + wp1/Q_p1)), whose margin and crossover follow from Q_p1 alone
      (wicket_sizer.measure.second_order_margin with zeta = 1/(2 Q_p1))."""
    local = eq.eq_2_91_polys(dev["M1"]["gm"], dev["M4"]["gm"], dev["M1"]["cgs"], comp["c4_f"])
    args = (dev["M2"]["gm"], dev["M2"]["gds"], comp["gm3p_s"], comp["g1_s"], comp["g3_s"], comp["c1_f"], comp["c3_f"],
            cc_f, rz_ohm, comp["cbridge_f"], *local)
    pm_ext, fu_ext = eq.phase_margin_deg(*eq.main_loop_polys(*args))
    model = small_signal.exact(dev, cl_f, cc_f, rz_ohm, rs_ohm)
    f_p1, q_p1, _ = eq.eq_2_92_local_loop(dev["M1"]["gm"], dev["M4"]["gm"], dev["M1"]["cgs"], comp["c4_f"])
    pm_local, ratio = measure.second_order_margin(1.0 / (2.0 * q_p1))
    return {"pm_ext_deg": pm_ext, "f_u_ext_hz": fu_ext, "pm_ss_deg": model["pm_deg"], "f_u_ss_hz": model["f_u_hz"],
            "bw_ss_hz": model["bw_hz"], "pm_local_deg": pm_local, "f_u_local_hz": f_p1 * ratio}


def shifts(dev: dict[str, dict[str, float]]) -> dict[str, float]:
    """dV3/dVin and dV4/dVin (Eqs. 2.84 and 2.85 in their general form, -gds/gm, with M3's share of the current
    change of MB3 that footnote 4 of Section 2.8.1 neglects) and A_V - 1 (Eqs. 2.84 to 2.88)."""
    m1, m3, m4 = dev["M1"], dev["M3"], dev["M4"]
    k1 = eq.dvgs_dvds_general(m1["gds"], m1["gm"])
    k3 = eq.dvgs_dvds_general(m3["gds"], m3["gm"]) - dev["MB3"]["gds"] / m3["gm"]
    k4 = eq.dvgs_dvds_general(m4["gds"], m4["gm"])
    dev_av = eq.gain_deviation_eqs_2_84_to_2_88(k1, k3, k4, dev["MB1"]["gds"], m1["gm"])
    return {"dv3_dvin": k3, "dv4_dvin": k4, "gain_mid": 1.0 + dev_av}


def _sat_margin(op: OperatingPoint, which: str) -> float:
    d = op.devices
    if which == "lo":
        return d["M4"]["vds"] - d["M4"]["vdsat"]
    return min(d["M1"]["vds"] - d["M1"]["vdsat"], d["M2"]["vds"] - d["M2"]["vdsat"])


def walk_edges(f: Follower, mid_v: float, gain_lo: float, gain_hi: float, stride: int = 5,
               inside_v: tuple[float, float] | None = None) -> dict[str, float]:
    """Both window edges by walking the sweep grid outward from the middle: the gain edges (incremental gain by
    central differences, the last points inside [gain_lo, gain_hi], as the window bench reads them) and the
    saturation edges (M4's VDS reaching its VDSsat below the middle; M1's or M2's above it), each interpolated
    between grid points. The gain walk takes `stride` grid steps at a time and, past an edge, walks back to it one
    step at a time; the saturation walk takes twice that on the points the gain walk solved, then bisects. Both
    read the same edge as a one-step walk wherever the figure does not leave its bars (or saturation) and come
    back within one of their strides. With inside_v = (low, high), inputs at which the caller has found the gain
    inside its bars at points no further apart than a stride, the gain walk starts from those two instead of the
    middle. A solve that fails before an edge is reached raises: the edge is then not known."""
    start, stop, step = SWEEP_V
    k_mid = round((mid_v - start) / step)
    cache: dict[int, OperatingPoint] = {}

    def op(k: int) -> OperatingPoint:
        if not 1 <= k <= round((stop - start) / step) - 1:
            raise measure.MeasureError(f"{f.corner.name}: the walk left the sweep's {start} to {stop} V")
        if k not in cache:
            try:
                cache[k] = f.solve(round(start + k * step, 9))
            except (TableError, ValueError) as err:
                raise measure.MeasureError(f"{f.corner.name}: the table solve failed at Vin = "
                                           f"{start + k * step:.3f} V before the edge was found ({err})") from None
        return cache[k]

    def gain(k: int) -> float:
        return (op(k + 1).nodes_v["OUT"] - op(k - 1).nodes_v["OUT"]) / (2 * step)

    def last_inside(inside, direction: int, k: int = k_mid) -> int:
        """The last grid point, walking outward from k, where inside(k) holds."""
        while inside(k + direction * stride):
            k += direction * stride
        while inside(k + direction):
            k += direction
        return k

    edges = {}
    for name, direction in (("lo", -1), ("hi", 1)):
        if not gain_lo <= gain(k_mid) <= gain_hi:
            raise measure.MeasureError(f"{f.corner.name}: the gain at the middle, {gain(k_mid):.5g}, is outside the bars")
        k0 = k_mid
        if inside_v is not None:
            k0 = round((inside_v[0 if direction < 0 else 1] - start) / step)
            if (k0 - k_mid) * direction < 0 or not gain_lo <= gain(k0) <= gain_hi:
                raise measure.MeasureError(f"{f.corner.name}: the gain at {start + k0 * step:.3f} V, given as inside "
                                           "its bars, is not")
        k = last_inside(lambda j: gain_lo <= gain(j) <= gain_hi, direction, k0)
        edges[f"window_{name}_v"] = round(start + k * step, 9)
        if _sat_margin(op(k_mid + 1), name) <= 0 or _sat_margin(op(k_mid - 1), name) <= 0:
            raise measure.MeasureError(f"{f.corner.name}: a device is out of saturation at the window's middle")
        # The saturation walk keeps to odd offsets from the middle, the points the gain walk solved already.
        k = k_mid + direction
        while _sat_margin(op(k + direction * stride * 2), name) > 0:
            k += direction * stride * 2
        out = k + direction * stride * 2            # past the edge: bisect between k (inside) and out
        while abs(out - k) > 1:
            m = k + direction * (abs(out - k) // 2)
            if _sat_margin(op(m), name) > 0:
                k = m
            else:
                out = m
        a, b = _sat_margin(op(k), name), _sat_margin(op(k + direction), name)
        edges[f"sat_{name}_v"] = start + (k + direction * a / (a - b)) * step
    return edges


def calculate(design: Design, c: Corner, window: Window, cl_f: float, gain_lo: float, gain_hi: float) -> dict:
    """Every calculated figure of one corner."""
    rz_ohm, cc_f = kit_values(c, design.rz_l_um, design.cc_w_um, design.cc_l_um)
    rs = None
    if design.rs1_l_um is not None:
        rs = (kit_values(c, design.rs1_l_um, design.cc_w_um, design.cc_l_um)[0],
              kit_values(c, design.rs2_l_um, design.cc_w_um, design.cc_l_um)[0])
    f = Follower(design, c, rs_ohm=rs)
    mid = f.solve(window.at("mid"))
    ends = {"lo": f.solve(window.at("lo")), "hi": f.solve(window.at("hi"))}
    dev = mid.devices
    coefficients = mismatch.kit_coefficients()
    offset = {p: mismatch.predict(design, op.devices, op.nodes_v, coefficients)
              for p, op in (("mid", mid), *ends.items())}
    comp = components(dev, cl_f, f.rs2_ohm)
    local = eq.eq_2_92_local_loop(dev["M1"]["gm"], dev["M4"]["gm"], dev["M1"]["cgs"], comp["c4_f"])
    result = {"devices": dev, "nodes": dict(mid.nodes_v), "rz_ohm": rz_ohm, "cc_f": cc_f, **comp,
              **response(dev, comp, cc_f, rz_ohm), **shifts(dev), "f_p1_hz": local[0], "q_p1": local[1],
              "idd_a": max(ends["lo"].idd_a, ends["hi"].idd_a), "offset": offset,
              **loops(dev, comp, cc_f, rz_ohm, cl_f, None if rs is None else (rs[0], f.rs2_ohm))}
    result.update(walk_edges(f, window.at("mid"), gain_lo, gain_hi))
    return result


def _one(args):
    return calculate(*args)


def calculate_all(design: Design, corners: list[Corner], window: Window, cl_f: float, gain_lo: float,
                  gain_hi: float, workers: int = ngspice.WORKERS) -> dict[str, dict]:
    with ProcessPoolExecutor(max_workers=workers) as pool:
        got = list(pool.map(_one, [(design, c, window, cl_f, gain_lo, gain_hi) for c in corners]))
    return {c.name: g for c, g in zip(corners, got)}
