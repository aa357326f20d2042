"""The lowpass's schematic report (wicket_sizer.lowpass_report) on made-up run folders, as lab notes: two corners,
each bench's figures written as signoff's runs write them (run.log, post.log, CORNER_sample_K for the offset). The
case, the hand figure and the report's figure: the worst of each row with its place, a figure just past a limit, the
worst picked whichever corner holds it, the offset's mean +- 3 sigma, and every missing or garbled input refused."""

import statistics

import pytest

from wicket_sizer import lowpass_report as rep

LIMITS = """
[[corner]]
name = "c_cold"
process = "tt"
vdd = 3.0
temp = -40

[[corner]]
name = "c_hot"
process = "tt"
vdd = 3.0
temp = 125

[[spec]]
name = "cutoff"
figure = "tune.fc_err_pct"
max = 1.0
unit = "%"

[[spec]]
name = "q_p"
figure = "tune.q_p"
min = 0.64
max = 0.78

[[spec]]
name = "stopband"
figure = "tune.stop_db"
max = -35.0

[[spec]]
name = "gain_min"
figure = "dc.gain_min"
min = 0.98

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 600.0

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -20.0
max = 20.0
samples = 4
statistic = "3sigma"

[[spec]]
name = "thd"
figure = "tran.thd_db"
max = -50.0

[[spec]]
name = "output_noise"
figure = "noise.vout_uvrms"
stretch = true

[[spec]]
name = "area"
figure = "wicket_lowpass.area_um2"
stretch = true
"""

GOOD = {  # corner -> bench -> (run.log figures, post.log figures), each a name -> [lo, hi]
    "c_cold": {"tune": ({"fc_err_pct": [0.01, 0.02], "stop_db": [-40.0, -41.0], "ibias_ua": [3.0, 8.0]},
                        {"q_p": [0.70, 0.76]}),
               "dc": ({"gain_min": [0.99, 0.985], "gain_max": [1.0, 1.0], "idd_ua": [40.0, 120.0]}, {}),
               "tran": ({}, {"thd_db": [-55.0, -60.0]}), "noise": ({"vout_uvrms": [120.0, 130.0]}, {})},
    "c_hot": {"tune": ({"fc_err_pct": [0.03, 0.5], "stop_db": [-39.0, -38.0], "ibias_ua": [6.0, 20.0]},
                       {"q_p": [0.66, 0.74]}),
              "dc": ({"gain_min": [0.982, 0.99], "gain_max": [1.0, 1.0], "idd_ua": [80.0, 300.0]}, {}),
              "tran": ({}, {"thd_db": [-52.0, -58.0]}), "noise": ({"vout_uvrms": [150.0, 140.0]}, {})},
}
OFFSET = {"c_cold": [1.0, 2.0, 3.0, 2.0], "c_hot": [-1.0, -2.0, 0.0, -1.0]}


def write_runs(root, figures=GOOD, offset=OFFSET):
    for c, benches in figures.items():
        for bench, (run, post) in benches.items():
            folder = root / f"lowpass.sim.{bench}" / "spec" / bench / c
            folder.mkdir(parents=True, exist_ok=True)
            lines = [f"{n} = {v:.7e}" for k in range(2) for n, vs in run.items() for v in vs[k:k + 1]]
            (folder / "run.log").write_text("some ngspice chatter\n" + "\n".join(lines) + "\n")
            if post:
                (folder / "post.log").write_text("\n".join(f"{n} = {v:.6g}" for k in range(2) for n, vs in post.items()
                                                           for v in vs[k:k + 1]) + "\n")
    for c, values in offset.items():
        for k, v in enumerate(values):
            folder = root / "lowpass.sim.offset" / "spec" / "offset" / f"{c}_sample_{k + 1}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text(f"vos_mv = {v:.7e}\n")


@pytest.fixture
def setup(tmp_path):
    limits = tmp_path / "lowpass.limits.toml"
    limits.write_text(LIMITS)
    info = tmp_path / "info.txt"
    info.write_text("date: made up\n")
    runs = tmp_path / "runs"
    return limits, info, runs


def judged(runs, limits):
    rows, corners = rep.read_rows(limits)
    data = rep.collect(runs, corners, 4)
    return {r.name: rep.judge(r, data) for r in rows}


def test_each_rows_worst_with_its_place(setup):
    # Hand figures: cutoff worst 0.5 % at c_hot (hi); q_p nearest a bound 0.66 at c_hot (lo) and 0.76 at c_cold (hi),
    # each 0.02 inside its bound (margin 0.02); stopband -38 at c_hot (hi); gain_min 0.982 at c_hot (lo); supply 300
    # at c_hot (hi); thd -52 at c_hot (lo); noise (stretch, no margin) 150 at c_hot (lo).
    limits, info, runs = setup
    write_runs(runs)
    j = judged(runs, limits)
    assert (j["cutoff"].worst, j["cutoff"].where) == (pytest.approx(0.5), "c_hot (hi)")
    assert j["q_p"].margin == pytest.approx(0.02)
    assert (j["stopband"].worst, j["stopband"].where) == (pytest.approx(-38.0), "c_hot (hi)")
    assert (j["gain_min"].worst, j["gain_min"].where) == (pytest.approx(0.982), "c_hot (lo)")
    assert (j["supply_current"].worst, j["supply_current"].where) == (pytest.approx(300.0), "c_hot (hi)")
    assert (j["thd"].worst, j["thd"].where, j["thd"].status) == (pytest.approx(-52.0), "c_hot (lo)", "met")
    assert (j["output_noise"].worst, j["output_noise"].margin) == (pytest.approx(150.0), None)
    assert "area" not in j          # a figure of the layout, not of a bench


def test_the_offset_rows_mean_and_three_sigma(setup):
    # Hand figures: c_cold 1, 2, 3, 2 mV: mean 2.0, sample sigma 0.8165, mean + 3 sigma 4.449 mV; c_hot -1, -2, 0,
    # -1: mean -1.0, sigma 0.8165, mean - 3 sigma -3.449 mV. Worst: 4.449 at c_cold (15.55 mV inside 20).
    limits, info, runs = setup
    write_runs(runs)
    j = judged(runs, limits)["offset"]
    assert j.worst == pytest.approx(2.0 + 3 * statistics.stdev([1.0, 2.0, 3.0, 2.0]))
    assert j.where.startswith("c_cold (mean + 3 sigma")
    assert j.margin == pytest.approx(20.0 - j.worst)


@pytest.mark.parametrize("corner, k", [("c_cold", 0), ("c_hot", 1)])
def test_a_figure_just_past_its_limit_is_missed_whichever_corner_holds_it(setup, corner, k):
    # Case: thd -49.99 dB (0.01 dB past the -50 dB limit) at one corner, the other corner's unchanged: missed there.
    # Unequal values in both orders: the worst is found at c_cold (lo) and at c_hot (hi).
    limits, info, runs = setup
    figs = {c: dict(b) for c, b in GOOD.items()}
    post = {"thd_db": list(figs[corner]["tran"][1]["thd_db"])}
    post["thd_db"][k] = -49.99
    figs[corner] = dict(figs[corner], tran=({}, post))
    write_runs(runs, figs)
    j = judged(runs, limits)["thd"]
    assert (j.worst, j.where, j.status) == (pytest.approx(-49.99), f"{corner} ({('lo', 'hi')[k]})", "missed")
    assert j.margin == pytest.approx(-0.01)


def test_q_p_just_past_either_bound_is_missed(setup):
    limits, info, runs = setup
    for value, bound in ((0.7801, "max"), (0.6399, "min")):
        figs = {c: dict(b) for c, b in GOOD.items()}
        figs["c_hot"] = dict(figs["c_hot"], tune=(GOOD["c_hot"]["tune"][0], {"q_p": [value, 0.70]}))
        write_runs(runs, figs)
        j = judged(runs, limits)["q_p"]
        assert (j.worst, j.status) == (pytest.approx(value), "missed"), bound
        assert j.margin == pytest.approx(-1e-4)


def test_the_report_is_written_with_its_run(setup, tmp_path):
    limits, info, runs = setup
    write_runs(runs)
    text = rep.report(runs, info, limits)
    assert "date: made up" in text and "| thd | at most -50 | -52 |" in text
    assert text.splitlines()[0].startswith("<!-- Generated by `python -m wicket_sizer.lowpass_report`")


def test_missing_or_garbled_inputs_are_refused(setup, tmp_path):
    limits, info, runs = setup
    write_runs(runs)
    with pytest.raises(rep.ReportError, match="no run information"):
        rep.report(runs, tmp_path / "none.txt", limits)
    (runs / "lowpass.sim.dc" / "spec" / "dc" / "c_hot" / "run.log").unlink()
    with pytest.raises(rep.ReportError, match="no run.log"):
        rep.report(runs, info, limits)
    write_runs(runs)
    (runs / "lowpass.sim.noise" / "spec" / "noise" / "c_cold" / "run.log").write_text("vout_uvrms = 12x\n")
    with pytest.raises(rep.ReportError, match="not a number"):
        rep.report(runs, info, limits)
    write_runs(runs)
    (runs / "lowpass.sim.noise" / "spec" / "noise" / "c_cold" / "run.log").write_text("vout_uvrms = 1.2e2\n")
    with pytest.raises(rep.ReportError, match="printed 1 times, not once a cutoff"):
        rep.report(runs, info, limits)
    write_runs(runs)
    import shutil
    shutil.rmtree(runs / "lowpass.sim.offset" / "spec" / "offset" / "c_hot_sample_4")
    with pytest.raises(rep.ReportError, match="fewer than the row's 4"):
        rep.report(runs, info, limits)
    with pytest.raises(rep.ReportError, match="not found"):
        rep.report(runs, info, tmp_path / "none.toml")
