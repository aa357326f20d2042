"""The lowpass's benches (wicket_lowpass, pins IN OUT IBIAS VDD VSS), rendered from wicket_sizer/templates.

Each bench tunes IBIAS onto a programmed cutoff with the one routine, templates/lowpass_tune.sp.j2 (imported, never
copied), and then runs its own analysis at that IBIAS: tune(fc_lo), the analysis, tune(fc_hi), the analysis again;
the offset bench tunes to fc_hi only. The input's DC level is the middle of the input window [vin_lo, vin_lo + 1 V].

    tune    bench_tune.sp.j2 (netlist.render_tune): fc_err_pct, stop_db, ibias_ua; post wicket_sizer.pole_fit, q_p
    dc      bench_lp_dc.sp.j2: gain_min, gain_max, idd_ua once a cutoff
    offset  bench_lp_offset.sp.j2: vos_mv at fc_hi, one value a run (signoff's Monte Carlo runs it 40 times)
    tran    bench_lp_tran.sp.j2: records thd_vout_lo.txt, thd_vout_hi.txt; post wicket_sizer.thd_lowpass, thd_db
    noise   bench_lp_noise.sp.j2: vout_uvrms once a cutoff, 10 Hz to 10 f_c
"""

from __future__ import annotations

from pathlib import Path

from .netlist import (AC_PER_DECADE, DC_STEP_V, TUNE_F_H0_HZ, TUNE_F_TOP_HZ, TUNE_PER_DECADE, TUNE_SCAN, TUNE_STEPS,
                      _num, render_tune, template_env)

WINDOW_SPAN_V = 1.0        # the input window, [vin_lo, vin_lo + 1.0 V] (signoff/lowpass.limits.toml, vin_span)
THD_FC_RATIO = 10          # the thd row's sine at f_c / 10
THD_SETTLE_PERIODS = 4     # periods run before the record
THD_KEPT_PERIODS = 8       # periods recorded: the post reads the last 4 and compares them with the 4 before
THD_SAMPLES = 512          # uniform points a period, as the follower's tran bench
NOISE_F_LO_HZ = 10.0       # the output_noise row's band: 10 Hz to 10 f_c
NOISE_FC_RATIO = 10

# The measures that a tuning step may miss (the routine's tg0 and tf3, at every step of the scan and the secant
# steps): each bench's may_fail in the signoff configuration.
MAY_FAIL = {bench: ["tg0", "tf3"] for bench in ("tune", "dc", "offset", "tran", "noise")}


def window_context(vin_lo_v: float, points: int) -> dict:
    """The dc bench's sweep over the window: its ends one step outside, and every judged point on its grid."""
    h = DC_STEP_V
    vin_hi_v = vin_lo_v + WINDOW_SPAN_V
    if not (isinstance(points, int) and points >= 2):
        raise ValueError(f"the window needs 2 or more judged points, not {points!r}")
    stride = round(WINDOW_SPAN_V / (points - 1) / h)
    if stride < 1 or abs(stride * h * (points - 1) - WINDOW_SPAN_V) > 1e-9:
        raise ValueError(f"the window's {points} points do not fall on the dc bench's {h} V grid")
    return {
        "vin_lo": _num(vin_lo_v), "vin_hi": _num(vin_hi_v), "points": points, "stride": stride,
        "h": _num(h), "h2": _num(2 * h), "h_mv": _num(h * 1e3),
        "sweep_start": _num(vin_lo_v - h), "sweep_stop": _num(vin_hi_v + h),
        "sweep_points": stride * (points - 1) + 3,
    }


def render_benches(cell: str, vin_lo_v: float, points: int = 21) -> dict[str, str]:
    """The lowpass's five benches, by name: tune, dc, offset, tran and noise."""
    vin_mid_v = vin_lo_v + WINDOW_SPAN_V / 2
    routine = {"steps": TUNE_STEPS, "scan": TUNE_SCAN, "f_h0": _num(TUNE_F_H0_HZ), "f_top": _num(TUNE_F_TOP_HZ),
               "step_per_decade": TUNE_PER_DECADE}
    ctx = {"cell": cell, "vin_mid": _num(vin_mid_v), **routine}
    env = template_env()
    return {
        "tune": render_tune(cell, vin_mid_v),
        "dc": env.get_template("bench_lp_dc.sp.j2").render(**ctx, **window_context(vin_lo_v, points)),
        "offset": env.get_template("bench_lp_offset.sp.j2").render(**ctx),
        "tran": env.get_template("bench_lp_tran.sp.j2").render(
            **ctx, fc_ratio=THD_FC_RATIO, settle=THD_SETTLE_PERIODS, kept=THD_KEPT_PERIODS, samples=THD_SAMPLES),
        "noise": env.get_template("bench_lp_noise.sp.j2").render(
            **ctx, f_lo=_num(NOISE_F_LO_HZ), f_ratio=NOISE_FC_RATIO, per_decade=AC_PER_DECADE),
    }


def write_lowpass(design_path: Path, input_path: Path, out: Path) -> list[Path]:
    """Render the lowpass's netlist and its benches (wicket_sizer.lowpass_benches), then write them under out
    (build/netlist/wicket_lowpass.spice, build/benches/lowpass/BENCH.sp); returns the files written."""
    from .design import load_lowpass_design
    from .netlist import render_lowpass_cell
    from .sizing.lowpass import read_inputs
    point = load_lowpass_design(design_path)
    inputs = read_inputs(input_path)
    files = {out / "netlist" / f"{point.design.cell}.spice": render_lowpass_cell(point)}
    for name, text in render_benches(point.design.cell, inputs.window.vin_lo_v, inputs.window.points).items():
        files[out / "benches" / "lowpass" / f"{name}.sp"] = text
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(files)
