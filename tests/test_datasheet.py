"""The datasheet's generator (wicket_sizer/handover/datasheet.py) on a made-up sign-off run of known figures.

The run is built here in the test's folder: report.json and spec/values.csv for every row of the locked limits,
a one-pole Vout/Vin (f0 known) and a two-pole return ratio (crossover and margin solved here by hand) at the three
plot corners, 40 offset samples at the worst offset corner, and the window bench's gain at its two corners. The
pins come from the committed LEF, the picture from build/gds (which `make layout` builds before `make test`) and
the crossings table from docs/crossings.md. Cases: the whole datasheet written and held to itself; a figure two
steps of its last printed digit off, in both senses (fails), and one step off (passes); a missing report, a
garbled one, a report without its spec section, an unparsed figure and an item without its corner; plot data
that disagree with the figure its bench printed (swapped corners' Bode data, an offset sample set of another
corner or another draw); a report of another GDS and a window run older than the GDS.
"""

import json
import math
import os
import shutil

import numpy as np
import pytest

from wicket_sizer.handover import datasheet as ds

CORNERS = [c["name"] for c in ds.read_limits()[1]]
OFFSET_CORNER = "ff_125_5v5"
F0 = {"tt_27_3v3": 90e6, "ss_125_3v0": 60e6, "ff_m40_5v5": 150e6}      # Vout/Vin's pole
LOOP = {"tt_27_3v3": (400.0, 2e5, 90e6), "ss_125_3v0": (300.0, 2e5, 70e6), "ff_m40_5v5": (500.0, 2e5, 110e6)}
FREQS = 10 ** np.linspace(3, 10, 351)
LOOP_FREQS = 10 ** np.linspace(1, 10, 451)


def one_pole(f0):
    h = 1 / (1 + 1j * FREQS / f0)
    return 20 * np.log10(abs(h)), np.degrees(np.unwrap(np.angle(h)))


def two_pole(a0, p1, p2, freqs=LOOP_FREQS):
    t = a0 / ((1 + 1j * freqs / p1) * (1 + 1j * freqs / p2))
    return 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))


def hand_margin(a0, p1, p2):
    """Crossover of a0/((1 + jf/p1)(1 + jf/p2)) by hand: |T| = 1 solves (1 + x^2/p1^2)(1 + x^2/p2^2) = a0^2, a
    quadratic in x^2; the margin is 180 - atan(fu/p1) - atan(fu/p2) in degrees."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fu / 1e6, 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))


def samples(seed=7, n=40):
    rng = np.random.default_rng(seed)
    return {fig: list(rng.normal(mu, 1.6, n)) for (_, fig, _), mu in zip(ds.OFFSET_FIGURES, (-0.5, -0.9, -0.3))}


def wrdata(path, names, columns):
    lines = [" ".join(f"{n:<17}" for n in names)]
    lines += [" ".join(f"{v: .10e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def window_gain(vin, lo, hi):
    """1.0 inside [lo, hi], falling to 0.9 outside (the bench's sweep ends set to 0)."""
    g = np.where((vin >= lo - 1e-9) & (vin <= hi + 1e-9), 1.0, 0.9)
    g[0] = g[-1] = 0.0
    return g


def make_run(root, offset_corner=OFFSET_CORNER, shuffle_bode=False, offset_seed=7):
    """A made-up sign-off run under root/run and its window run under root/window; returns ds.Inputs."""
    run, win = root / "run", root / "window"
    limits, _ = ds.read_limits()
    figures, items, values = {}, [], []
    vos = samples()
    for k, spec in enumerate(limits):
        name = spec["name"]
        if name in [o for o, _, _ in ds.OFFSET_FIGURES]:
            fig = dict((o, f) for o, f, _ in ds.OFFSET_FIGURES)[name]
            for c in CORNERS:
                lo, hi = ds.offset_bounds(vos[fig]) if c == OFFSET_CORNER else (-4.0, 4.0)
                values += [(name, f"{c}, 3sigma of 40 samples", lo), (name, f"{c}, 3sigma of 40 samples", hi)]
            worst = ds.offset_bounds(vos[fig])[0]
            where = f"{OFFSET_CORNER}, 3sigma of 40 samples"
            worst_corner = OFFSET_CORNER
        else:
            base = {"gain_min": 0.995, "gain_max": 1.003, "bandwidth": 80.0, "phase_margin": 60.0, "thd": -60.0,
                    "supply_current": 440.0, "psrr": 70.0, "output_noise": 110.0, "area": 4291.8}[name]
            per = 3 if name in ("bandwidth", "phase_margin") else 1
            vals = {c: [base + 0.1 * (i + j) for j in range(per)] for i, c in enumerate(CORNERS)}
            for c, vs in vals.items():
                values += [(name, c, v) for v in vs]
            everything = [(v, c) for c, vs in vals.items() for v in vs]
            worst, worst_corner = (min(everything) if "min" in spec or "max" not in spec else max(everything))
            where = worst_corner
        figures[f"spec.{name}"] = worst
        if not spec.get("stretch"):
            items.append({"name": name, "status": "pass",
                          "text": f"{worst:.7g} {spec['unit']} (at least 0) at {where}; 13 values from 0 to 1"})
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({
        "version": "test", "verdict": "PASS", "figures": figures,
        "inputs": {f"build/gds/{ds.CELL}.gds": ds._sha256(ds.GDS)},
        "checks": {"drc": {"status": "pass", "items": []}, "spec": {"status": "pass", "items": items}}}))
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f'{r},"{w}",{v!r},u,layout\n' for r, w, v in values))
    corners = list(ds.PLOT_CORNERS)
    for k, c in enumerate(corners):
        src = corners[(k + 1) % 3] if shuffle_bode else c       # swapped corners' data, each bench log its own
        folder = run / "spec" / "ac" / c
        folder.mkdir(parents=True)
        db, deg = one_pole(F0[src])
        wrdata(folder / "bode_mid.txt", ["frequency", "bode_db", "bode_deg"], [FREQS, db, deg])
        (folder / "run.log").write_text("".join(f"bw_mhz = {F0[c] / 1e6 * m:.6e}\n" for m in (1.1, 1.0, 0.9)))
        folder = run / "spec" / "loop" / c
        folder.mkdir(parents=True)
        tdb, tdeg = two_pole(*LOOP[c])
        wrdata(folder / "loop_mid.txt", ["frequency", "t_db", "t_deg"], [LOOP_FREQS, tdb, tdeg])
        fu, pm = hand_margin(*LOOP[c])
        (folder / "run.log").write_text("".join(f"fu_mhz = {fu:.6e}\npm_deg = {pm:.6e}\n" for _ in range(3)))
    logged = samples(offset_seed)
    for n in range(40):
        folder = run / "spec" / "offset" / f"{offset_corner}_sample_{n + 1}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{fig} = {logged[fig][n]:.10e}\n" for _, fig, _ in ds.OFFSET_FIGURES))
    vin = np.round(np.arange(0.4, 3.4001, 0.01), 6)
    for c, (lo, hi) in zip(ds.WINDOW_CORNERS, ((1.2, 2.6), (1.1, 2.5))):
        for folder in (run / "spec" / "dc" / c, win / "spec" / "window" / c):
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("* the same extraction\n")
        folder = win / "spec" / "window" / c
        wrdata(folder / "window.txt", ["v-sweep", "g"], [vin, window_gain(vin, lo, hi)])
        (folder / "run.log").write_text(f"window_lo_v = {lo}\nwindow_hi_v = {hi}\nwindow_v = {hi - lo}\n")
    return ds.Inputs(run=run, window_run=win)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = tmp_path_factory.mktemp("datasheet")
    inputs = make_run(root)
    out = root / "out"
    return root, inputs, out, ds.write(out, inputs)


def test_the_datasheet_is_written_and_agrees_with_itself(written):
    root, inputs, out, files = written
    names = sorted(p.relative_to(out).as_posix() for p in files)
    assert names == ["datasheet.md"] + [f"datasheet/{n}" for n in sorted(
        ["bode.csv", "bode.png", "loop.csv", "loop.png", "offset.csv", "offset.png", "window.csv", "window.png",
         "layout.png"])]
    text = (out / "datasheet.md").read_text()
    for section in ("## Pins", "## Operating range", "## Specification", "## Frequency response", "## Offset",
                    "## Input window", "## Crossings", "## Layout"):
        assert section in text
    # the worst figure, its corner and its margin: gain_min's least is 0.995 at the first corner, margin 0.015
    assert f"| 0.995 | V/V | {CORNERS[0]} | 0.015 |" in text
    # the window table: the edges the bench printed
    assert "| ss_m40_3v0 | 1.2 | 2.6 | 1.4 |" in text
    again = root / "again"
    ds.write(again, inputs)
    assert ds.compare(out, again) == []


def test_a_figure_two_steps_off_fails_in_both_senses_one_step_passes(written):
    _, _, out, _ = written
    text = (out / "datasheet.md").read_text()
    line = next(l for l in text.splitlines() if l.startswith("| gain_min"))
    assert "| 0.995 |" in line
    for printed_value in ("0.99502", "0.99498"):       # two steps of 1e-5 off: past one step
        stale = text.replace(line, line.replace("| 0.995 |", f"| {printed_value} |"))
        problems = ds.compare_text(stale, text, "datasheet.md")
        assert len(problems) == 1 and "beyond its printed rounding" in problems[0]
    within = text.replace(line, line.replace("| 0.995 |", "| 0.99501 |"))
    assert ds.compare_text(within, text, "datasheet.md") == []


def test_compare_text_names_changed_words_lines_and_skips_run_lines():
    a = "Run: commit abc\n| gain_min | tt_27_3v3 | 0.99442 |\n"
    assert ds.compare_text(a, a.replace("abc", "def"), "x") == []
    assert "text differs" in ds.compare_text(a, a.replace("tt_27_3v3", "tt_28_3v3"), "x")[0]
    assert "lines regenerated" in ds.compare_text(a, a + "more\n", "x")[0]


def test_compare_finds_a_missing_plot(written, tmp_path):
    _, _, out, _ = written
    copy = tmp_path / "copy"
    shutil.copytree(out, copy)
    (copy / "datasheet" / "offset.png").unlink()
    assert ds.compare(out, copy) == ["datasheet/offset.png: not regenerated"]
    assert ds.compare(copy, out) == ["datasheet/offset.png: not committed"]


def test_missing_garbled_and_sectionless_reports_fail(written, tmp_path):
    root, inputs, _, _ = written
    with pytest.raises(ds.DatasheetError, match="no report"):
        ds.read_report(tmp_path / "report.json")
    bad = tmp_path / "report.json"
    bad.write_text('{"verdict": "PASS", "figures": {')
    with pytest.raises(ds.DatasheetError, match="not a JSON report"):
        ds.read_report(bad)
    report = json.loads((inputs.run / "report.json").read_text())
    del report["checks"]["spec"]
    bad.write_text(json.dumps(report))
    with pytest.raises(ds.DatasheetError, match="no spec check"):
        ds.read_report(bad)
    report = json.loads((inputs.run / "report.json").read_text())
    del report["figures"]
    bad.write_text(json.dumps(report))
    with pytest.raises(ds.DatasheetError, match="no 'figures' section"):
        ds.read_report(bad)


def test_unparsed_figure_and_item_without_corner_fail(written):
    _, inputs, _, _ = written
    limits, _ = ds.read_limits()
    values = ds.read_values(inputs.run / "spec" / "values.csv")
    report = json.loads((inputs.run / "report.json").read_text())
    report["figures"]["spec.thd"] = "-58.2 dB"
    with pytest.raises(ds.DatasheetError, match="spec.thd is '-58.2 dB', not a number"):
        ds.rows_of(report, limits, values)
    report = json.loads((inputs.run / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["text"] = "met"
    with pytest.raises(ds.DatasheetError, match="can't read its corner"):
        ds.rows_of(report, limits, values)
    report = json.loads((inputs.run / "report.json").read_text())
    report["figures"]["spec.bandwidth"] = 12.5                  # a figure none of the values hold
    with pytest.raises(ds.DatasheetError, match="different runs"):
        ds.rows_of(report, limits, values)


def test_window_runs_and_report_must_be_of_the_built_gds(written, tmp_path):
    # Case: a report whose recorded GDS is another one; a window run older than the GDS; no inputs at all.
    _, inputs, _, _ = written
    report = json.loads((inputs.run / "report.json").read_text())
    logs = [inputs.window_run / "spec" / "window" / c / "run.log" for c in ds.WINDOW_CORNERS]
    ds.same_layout(report, ds.GDS, logs)
    other = dict(report, inputs={f"build/gds/{ds.CELL}.gds": "0" * 64})
    with pytest.raises(ds.DatasheetError, match="not the GDS that the run judged"):
        ds.same_layout(other, ds.GDS, logs)
    with pytest.raises(ds.DatasheetError, match="no 'inputs' entry"):
        ds.same_layout({k: v for k, v in report.items() if k != "inputs"}, ds.GDS, logs)
    old = tmp_path / "run.log"
    old.write_text("window_lo_v = 1.2\n")
    gds_time = ds.GDS.stat().st_mtime
    os.utime(old, (gds_time - 60, gds_time - 60))
    with pytest.raises(ds.DatasheetError, match="is older than"):
        ds.same_layout(report, ds.GDS, [old])


def test_garbled_values_and_bench_outputs_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit\nthd,tt_27_3v3,abc,dB\n")
    with pytest.raises(ds.DatasheetError, match="'abc' is not a number"):
        ds.read_values(bad)
    bad.write_text("row,value\nthd,1\n")
    with pytest.raises(ds.DatasheetError, match="not a values table"):
        ds.read_values(bad)
    wave = tmp_path / "bode_mid.txt"
    wave.write_text(" frequency bode_db\n 1.0e3 0.0\n")
    with pytest.raises(ds.DatasheetError, match="no column bode_deg"):
        ds.read_wave(wave, ("frequency", "bode_db", "bode_deg"))
    wave.write_text(" frequency bode_db bode_deg\n 1.0e3 0.0 nan?\n")
    with pytest.raises(ds.DatasheetError, match="not numbers"):
        ds.read_wave(wave, ("frequency", "bode_db", "bode_deg"))
    with pytest.raises(ds.DatasheetError, match="no bench output"):
        ds.read_wave(tmp_path / "none.txt", ("frequency",))


def test_plot_data_held_to_the_benches(tmp_path):
    # Swapped corners' Bode data (each corner's log keeps its own bw_mhz) must fail the bandwidth reading; an
    # offset sample set of another corner than the one the values judge must fail the offset reading.
    inputs = make_run(tmp_path / "a", shuffle_bode=True)
    with pytest.raises(ds.DatasheetError, match="bandwidth at"):
        ds.write(tmp_path / "a" / "out", inputs)
    inputs = make_run(tmp_path / "b", offset_corner="tt_27_3v3")
    with pytest.raises(ds.DatasheetError, match="no Monte Carlo samples at ff_125_5v5"):
        ds.write(tmp_path / "b" / "out", inputs)
    inputs = make_run(tmp_path / "c", offset_seed=8)         # the right corner, another sample set
    with pytest.raises(ds.DatasheetError, match="offset at ff_125_5v5"):
        ds.write(tmp_path / "c" / "out", inputs)


def test_second_readings_against_hand_figures():
    # A one-pole response falls 3 dB (the bench's 3, not 10 log10 2) at f0 sqrt(10^0.3 - 1), 0.24 % below its pole;
    # a factor of 2 in the pole is far outside the 1 % that the bench's figure is held to.
    for f0 in (90e6, 180e6):
        db, _ = one_pole(f0)
        hand = f0 * math.sqrt(10 ** 0.3 - 1) / 1e6
        assert ds.bandwidth_mhz(list(FREQS), list(db)) == pytest.approx(hand, rel=1e-3)
    # The crossover and margin of a two-pole loop against the quadratic solved by hand.
    a0, p1, p2 = LOOP["tt_27_3v3"]
    tdb, tdeg = two_pole(a0, p1, p2)
    fu, pm = ds.crossover(list(LOOP_FREQS), list(tdb), list(tdeg))
    hand_fu, hand_pm = hand_margin(a0, p1, p2)
    assert fu == pytest.approx(hand_fu, rel=2e-3) and pm == pytest.approx(hand_pm, abs=0.1)
    # The 3sigma pair of a known set: mean 0, sigma (n - 1) 1 for [-1, 1, -1, 1] * sqrt(3/4).
    s = [v * math.sqrt(0.75) for v in (-1, 1, -1, 1)]
    assert ds.offset_bounds(s) == pytest.approx((-3.0, 3.0))
    # The window's edges, walking out from the middle; a dip beyond a gap is not joined.
    vin = [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6]
    assert ds.window_edges(vin, [1.0, 0.9, 1.0, 1.0, 1.0, 1.02, 1.0], 1.3, (0.98, 1.01)) == (1.2, 1.4)
    with pytest.raises(ds.DatasheetError, match="outside"):
        ds.window_edges(vin, [1.0] * 3 + [0.5] + [1.0] * 3, 1.3, (0.98, 1.01))


def test_margin_picks_the_nearer_limit_in_both_orders():
    assert ds.margin({"min": -20.0, "max": 20.0}, -5.0) == 15.0
    assert ds.margin({"min": -20.0, "max": 20.0}, 5.0) == 15.0
    assert ds.margin({"min": -20.0, "max": 20.0}, 19.0) == pytest.approx(1.0)
    assert ds.margin({"min": -20.0, "max": 20.0}, -19.5) == pytest.approx(0.5)
    assert ds.margin({"min": 50.0}, 49.0) == -1.0
    assert ds.margin({"max": 600.0}, 601.0) == -1.0
    assert ds.margin({}, 3.0) is None


def test_worst_corner_of_real_item_texts():
    assert ds.worst_corner({"text": "57.97798 MHz (at least 50) at ss_125_3v0; 39 values from 57.978 to 192.62"}) \
        == ("ss_125_3v0", "")
    assert ds.worst_corner({"text": "-5.681185 mV (at least -20, at most 20) at ff_125_5v5, 3sigma of 40 samples; "
                                    "26 values from -5.6812 to 4.8226"}) == ("ff_125_5v5", "3sigma of 40 samples")


def test_offset_samples_of_two_extractions_agree_within_their_printing():
    # Case: the clean-clone CI of commit 656d2e4 read sample 13's vos_hi_mv as -3.3114 mV where the committed run
    # read -3.3125 mV (the Monte Carlo on another extraction of the same GDS; design review DR-87). Figure: the two
    # printed samples agree within one step of their last digit; a sample 0.02 mV off (two steps) still fails, in
    # both senses.
    def csv_of(v):
        return ds.offset_csv({"vos_mv": [0.5], "vos_lo_mv": [-0.2], "vos_hi_mv": [v]})
    assert ds.compare_text(csv_of(-3.3125), csv_of(-3.3114), "offset.csv") == []
    for off in (0.02, -0.02):
        assert ds.compare_text(csv_of(-3.3125), csv_of(-3.3125 + off), "offset.csv")
