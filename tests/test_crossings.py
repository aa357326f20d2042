"""wicket_sizer/crossings/follower.py (`make crossings`): the reading of signoff sim's dc, ac, loop and tran lines,
the judgement against the locked rows, the worst pick, the engine's predicted margin beside the loop bench's and the
report. The loop and tran outputs are those captured in tests/cases/crossings_sim_loop.txt and _tran.txt (the run
that wrote docs/crossings.md). The dc output is the one captured in
tests/cases/crossings_sim_dc.txt (a dc-only run of an earlier design point, commit 78a01be's docs/crossings.md);
the ac lines are written here in the form signoff sim prints (a figure over the bench's three points as LOW..HIGH);
no test runs signoff or ngspice.
"""

import subprocess
import tomllib

import pytest

from wicket_sizer.crossings import follower as cr
from wicket_sizer.corners import load_corners
from wicket_sizer.crossings.follower import CrossingsError
from wicket_sizer.netlist import LIMITS

from conftest import ROOT

CAPTURED = (ROOT / "tests" / "cases" / "crossings_sim_dc.txt").read_text()
CROSSINGS = [f"{p}_{t}_{v}" for p in ("ss_lrc", "ff_hrc", "sf", "fs") for v in ("3v0", "5v5") for t in ("m40", "125")]
CORNERS = [cr.REFERENCE, *CROSSINGS]


def _without(text, corner):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"dc {corner}:"))


# ---------------------------------------------------------------------------------------------------------------
# 1. the configuration


def test_the_configuration_holds_the_16_crossings_and_the_reference():
    # Case: signoff/crossings.toml. Hand figures: 16 crossings, ss with res/cap low, ff with res/cap high, sf and
    # fs nominal, each at 3.0 and 5.5 V and -40 and 125 C, none equal to a locked corner; the reference tt_27_3v3
    # equal to the locked one; every corner's params equal to the locked corners' (cl = 1e-12, ...). Exact.
    mine, locked = load_corners(cr.CONFIG), load_corners(LIMITS)
    assert sorted(mine) == sorted(CORNERS)
    assert mine[cr.REFERENCE] == locked[cr.REFERENCE]
    held = {(c.process, c.res, c.cap, c.vdd_v, c.temp_c) for c in locked.values()}
    rescap = {"ss": ("low", "low"), "ff": ("high", "high"), "sf": ("nom", "nom"), "fs": ("nom", "nom")}
    for name in CROSSINGS:
        c = mine[name]
        assert (c.res, c.cap) == rescap[c.process], name
        assert (c.vdd_v, c.temp_c) == ({"3v0": 3.0, "5v5": 5.5}[name[-3:]], -40 if "_m40_" in name else 125), name
        assert (c.process, c.res, c.cap, c.vdd_v, c.temp_c) not in held, name
    assert {c.params for c in mine.values()} == {c.params for c in locked.values()} and len(locked) == 13
    assert cr.parasitics() == "rc"


# ---------------------------------------------------------------------------------------------------------------
# 2. the parser


def test_the_captured_run_reads_17_lines():
    # Case: the captured output, 16 crossings and the reference. Hand figures, read off the text: sf_125_3v0
    # gain_min 0.97702, fs_m40_3v0 gain_max 1.0063, fs_m40_5v5 idd_ua 270.25, tt_27_3v3 gain_min 0.99915.
    # Tolerance: exact (the parser keeps the printed digits).
    figures = cr.parse(CAPTURED, CORNERS)
    assert list(figures) == CORNERS
    assert all(set(f) == {"gain_min", "gain_max", "idd_ua"} for f in figures.values())
    assert figures["sf_125_3v0"]["gain_min"] == 0.97702
    assert figures["fs_m40_3v0"]["gain_max"] == 1.0063
    assert figures["fs_m40_5v5"]["idd_ua"] == 270.25
    assert figures[cr.REFERENCE]["gain_min"] == 0.99915


def test_a_missing_corner_fails():
    # Case: the captured text less its line for fs_125_5v5. Hand figure: 1 of 17 corners without a line.
    with pytest.raises(CrossingsError, match=r"no dc line for 1 of 17 corners: fs_125_5v5"):
        cr.parse(_without(CAPTURED, "fs_125_5v5"), CORNERS)


@pytest.mark.parametrize("bad, says", [
    ("dc sf_m40_3v0: gain_min=0.99492, gain_max=1.0008, idd_ua=2x59.95", "unread figure 'idd_ua=2x59.95'"),
    ("dc sf_m40_3v0: gain_min=none, gain_max=1.0008, idd_ua=259.95", "unread figure 'gain_min=none'"),
    ("dc sf_m40_3v0: gain_max=1.0008, idd_ua=259.95", "no gain_min"),
    ("dc sf_m40_3v0: ngspice error: singular matrix; see build/signoff/x/run.log", "unread figure"),
    ("dc sf_m40_3v0 gain_min=0.99492, gain_max=1.0008, idd_ua=259.95", "unread line"),
    ("dc sf_m40_3v0: gain_min=nan, gain_max=1.0008, idd_ua=259.95", "unread figure 'gain_min=nan'"),
])
def test_a_garbled_line_fails(bad, says):
    # Case: the captured text with sf_m40_3v0's line garbled: a letter in a number, a figure printed as none, a
    # figure left out, a failed run, a missing colon, a nan. Hand figure: each raises, naming what it could not read.
    text = _without(CAPTURED, "sf_m40_3v0") + "\n" + bad + "\n"
    with pytest.raises(CrossingsError, match=says):
        cr.parse(text, CORNERS)


def test_a_second_line_an_unknown_corner_or_a_schematic_run_fails():
    # Case: the captured text with its sf_m40_3v0 line twice; with a line for a corner not asked for (nokit_27_3v3);
    # with signoff's last line saying it ran a schematic. Hand figure: each raises.
    line = next(l for l in CAPTURED.splitlines() if l.startswith("dc sf_m40_3v0:"))
    with pytest.raises(CrossingsError, match="a second line for sf_m40_3v0"):
        cr.parse(CAPTURED + line + "\n", CORNERS)
    with pytest.raises(CrossingsError, match="nokit_27_3v3, which is no corner"):
        cr.parse(CAPTURED + line.replace("sf_m40_3v0", "nokit_27_3v3") + "\n", CORNERS)
    schematic = CAPTURED.replace("Extracted netlists", "Schematic of wicket_follower")
    with pytest.raises(CrossingsError, match="did not say it ran the extracted netlists"):
        cr.parse(schematic, CORNERS)


def test_a_failing_signoff_fails(monkeypatch):
    # Case: signoff sim exits 1 after printing every line (a run that faulted). Hand figure: run_sim raises naming
    # the exit. signoff itself is not run: subprocess.run is replaced.
    def fake_run(command, **kwargs):
        return subprocess.CompletedProcess(command, 1, stdout=CAPTURED, stderr="")
    monkeypatch.setattr(cr.subprocess, "run", fake_run)
    with pytest.raises(CrossingsError, match=r"`signoff sim signoff/crossings.toml dc` exited 1"):
        cr.run_sim()


@pytest.mark.parametrize("printed, says", [
    ("", "no dc line for 17 of 17 corners"),
    ("GARBLED", "unread figure 'gain_min=none'"),
], ids=["no output", "garbled output"])
def test_a_run_that_exits_0_with_no_or_garbled_output_fails(monkeypatch, printed, says):
    # Case: the runner has no time-out (design review DR-83); signoff sim exits 0 but prints nothing, or a garbled
    # line: the run's figures can't be read, and the reading raises rather than giving a figure. subprocess.run
    # is replaced; signoff itself is not run.
    import inspect
    assert "timeout" not in inspect.getsource(cr.run_sim)
    if printed == "GARBLED":
        printed = _without(CAPTURED, "sf_m40_3v0") + "\ndc sf_m40_3v0: gain_min=none, gain_max=1.0008, idd_ua=259.95\n"
    def fake_run(command, **kwargs):
        return subprocess.CompletedProcess(command, 0, stdout=printed, stderr="")
    monkeypatch.setattr(cr.subprocess, "run", fake_run)
    with pytest.raises(CrossingsError, match=says):
        cr.parse(cr.run_sim(), CORNERS)


# ---------------------------------------------------------------------------------------------------------------
# 3. the judgement and the worst pick


def test_the_locked_bars():
    # Case: signoff/follower.limits.toml. Hand figures: gain_min min 0.98, gain_max max 1.01, supply_current max 600,
    # bandwidth min 50 MHz, phase_margin min 45 deg, thd max -50 dB; the dc bench's alone without the others.
    assert cr.limits() == {"gain_min": 0.98, "gain_max": 1.01, "idd_ua": 600.0, "bw_mhz": 50.0, "pm_deg": 45.0,
                           "thd_db": -50.0}
    assert cr.limits(benches=("dc",)) == {"gain_min": 0.98, "gain_max": 1.01, "idd_ua": 600.0}


@pytest.mark.parametrize("figure, bar, past, inside", [
    ("gain_min", 0.98, 0.9799, 0.9801),
    ("gain_max", 1.01, 1.0101, 1.0099),
    ("idd_ua", 600.0, 600.1, 599.9),
])
def test_just_past_a_bar_is_a_miss_just_inside_is_met(figure, bar, past, inside):
    # Case: 1e-4 past and inside gain_min 0.98 (min) and gain_max 1.01 (max), 0.1 uA past and inside 600 uA.
    # Hand figures: past missed, inside met; the bar itself met (at least / at most). Exact.
    assert not cr.judge(figure, past, bar).met
    assert cr.judge(figure, inside, bar).met
    assert cr.judge(figure, bar, bar).met


def test_a_negative_figure_under_a_lone_max_is_a_miss():
    # Case: idd_ua -5 uA against max 600 (a sign error in the bench). Hand figure: a miss, as signoff's spec check
    # fails a figure that meets a lone max only by being negative.
    assert not cr.judge("idd_ua", -5.0, 600.0).met


def test_the_worst_pick_in_both_orders():
    # Case: two corners a and b with gain_min 0.990/0.985, gain_max 1.002/1.006, idd_ua 262/270, in both orders.
    # Hand figures: worst gain_min 0.985 (lowest), gain_max 1.006 and idd_ua 270 (highest), all at b. Exact.
    a = {"gain_min": 0.990, "gain_max": 1.002, "idd_ua": 262.0}
    b = {"gain_min": 0.985, "gain_max": 1.006, "idd_ua": 270.0}
    for figures in ({"a": a, "b": b}, {"b": b, "a": a}):
        assert cr.worst(figures, "gain_min") == ("b", 0.985)
        assert cr.worst(figures, "gain_max") == ("b", 1.006)
        assert cr.worst(figures, "idd_ua") == ("b", 270.0)


# ---------------------------------------------------------------------------------------------------------------
# 4. the report


def test_the_report_of_the_captured_run_lists_its_miss():
    # Case: the captured run. Hand figures: one miss, gain_min 0.97702 at sf_125_3v0 (0.98 - 0.97702 = 0.00298
    # under the bar); worst gain_min 0.97702 at sf_125_3v0, gain_max 1.0063 at fs_m40_3v0, idd_ua 270.25 at
    # fs_m40_5v5, over the 16 crossings. First line names `make crossings` and the module.
    corners = load_corners(cr.CONFIG)
    text = cr.report(corners, cr.parse(CAPTURED, list(corners)), cr.limits(benches=("dc",)),
                     "Run: the captured one.")
    first = text.splitlines()[0]
    assert "generated by `make crossings`" in first and "do not edit" in first
    assert "wicket_sizer/crossings/follower.py" in first
    assert "| sf_125_3v0 | sf | nominal | 3 | 125 | 0.97702 | 1.0021 | 260.58 | missed: gain_min |" in text
    assert "Misses (1):" in text
    assert "- miss: gain_min at sf_125_3v0: gain_min 0.97702 V/V, min 0.98" in text
    assert "| gain_min | V/V | 0.97702 | sf_125_3v0 | gain_min | min 0.98 |" in text
    assert "| gain_max | V/V | 1.0063 | fs_m40_3v0 | gain_max | max 1.01 |" in text
    assert "| idd_ua | uA | 270.25 | fs_m40_5v5 | supply_current | max 600 |" in text
    assert text.count("| met |") == 16


def test_a_run_with_no_miss_says_so():
    # Case: the captured run with sf_125_3v0's gain_min raised to 0.98 (the bar itself). Hand figure: no miss;
    # the figure printed at its bar is named below the list.
    corners = load_corners(cr.CONFIG)
    figures = cr.parse(CAPTURED.replace("gain_min=0.97702", "gain_min=0.98"), list(corners))
    text = cr.report(corners, figures, cr.limits(benches=("dc",)), "Run: the captured one, edited.")
    assert "Misses (0):\n\n- no misses\n- at the bar as printed: gain_min at sf_125_3v0" in text


# ---------------------------------------------------------------------------------------------------------------
# 5. the ac bench's lines


AC = "\n".join([f"ac {c}: g0_db=-0.0079703..0.017142, f3=1.479e+08..1.7679e+08, bw_mhz={60 + k}..{90 + k}, "
                f"psrr_db=71.778" for k, c in enumerate(CORNERS)]
               + ["Not a sign-off. Extracted netlists of wicket_follower; runs in build/signoff/crossings.sim.ac/spec"])


def test_ac_lines_give_the_least_bandwidth():
    # Case: 17 ac lines, corner k with bw_mhz = (60 + k)..(90 + k). Hand figure: the bandwidth row is a min, so each
    # corner's figure is the low end, 60 + k MHz; the other figures are read and left out.
    got = cr.parse(AC, CORNERS, "ac")
    assert [got[c]["bw_mhz"] for c in CORNERS] == [60.0 + k for k in range(len(CORNERS))]
    assert set(got[cr.REFERENCE]) == {"bw_mhz"}


@pytest.mark.parametrize("bad, says", [("bw_mhz=70..6O", "unread figure"),
                                       ("bw_mhz=90..70", "not a finite number or range"), ("psrr_db=71", "no bw_mhz")],
                         ids=["garbled", "range reversed", "missing"])
def test_a_garbled_ac_line_fails(bad, says):
    text = AC.replace(f"ac sf_125_3v0: g0_db=-0.0079703..0.017142, f3=1.479e+08..1.7679e+08, bw_mhz=",
                      "ac sf_125_3v0: ", 1)
    line = next(l for l in text.splitlines() if l.startswith("ac sf_125_3v0:"))
    text = text.replace(line, f"ac sf_125_3v0: {bad}")
    with pytest.raises(CrossingsError, match=says):
        cr.parse(text, CORNERS, "ac")


def test_a_bandwidth_just_under_its_row_is_a_miss_in_the_report():
    # Case: the captured dc figures with the ac lines above, sf_125_3v0's bandwidth set to 49.99 MHz (the row is at
    # least 50). Hand figure: one more miss, bandwidth at sf_125_3v0; the worst bandwidth 49.99 MHz there; 50.0
    # itself met.
    corners = load_corners(cr.CONFIG)
    figures = cr.parse(CAPTURED, list(corners))
    ac = cr.parse(AC, list(corners), "ac")
    for name in figures:
        figures[name].update(ac[name])
    figures["sf_125_3v0"]["bw_mhz"] = 49.99
    text = cr.report(corners, figures, cr.limits(benches=("dc", "ac")), "Run: the captured one with made-up ac lines.")
    assert "- miss: bandwidth at sf_125_3v0: bw_mhz 49.99 MHz, min 50" in text
    assert "| bw_mhz | MHz | 49.99 | sf_125_3v0 | bandwidth | min 50 |" in text
    assert "missed: gain_min, bandwidth |" in text
    assert cr.judge("bw_mhz", 50.0, 50.0).met and not cr.judge("bw_mhz", 49.99, 50.0).met


def test_the_captured_ac_run_reads_17_lines():
    # Case: tests/cases/crossings_sim_ac.txt, the ac run that wrote docs/crossings.md (the design point of commit
    # dc9fc77). Hand figures, read off the text: sf_125_3v0 bw_mhz=50.979..74.523, so 50.979 MHz (the least of
    # its three window points); tt_27_3v3 99.431 MHz. Exact.
    captured = (ROOT / "tests" / "cases" / "crossings_sim_ac.txt").read_text()
    got = cr.parse(captured, CORNERS, "ac")
    assert list(got) == CORNERS
    assert got["sf_125_3v0"]["bw_mhz"] == 50.979 and got[cr.REFERENCE]["bw_mhz"] == 99.431
    assert cr.worst({k: v for k, v in got.items() if k != cr.REFERENCE}, "bw_mhz") == ("sf_125_3v0", 50.979)


def test_attempt_spec_sets_the_entries_and_leaves_the_input():
    # Case: the committed input and attempt 2's entries. Figure: the copy holds the crossings and the drops; the
    # loaded input is unchanged.
    from wicket_sizer.design import load_spec
    spec = load_spec(ROOT / "designs" / "follower.toml")
    name, _, sizing, targets = cr.ATTEMPTS[1]
    got = cr.attempt_spec(spec, sizing, targets)
    assert got["sizing"]["crossings"] == "signoff/crossings.toml"
    assert got["sizing"]["rs2_drop_mv"] == [50.0, 100.0]
    assert "crossings" not in spec["sizing"] and spec["sizing"]["rs2_drop_mv"] == [0.0]
    assert got["targets"] == spec["targets"]


def test_attempt_spec_refuses_an_unknown_entry_or_a_missing_table():
    # Case: a misspelt entry (l_sinks_um) and an input without [targets]. Figure: each fails by name.
    from wicket_sizer.design import load_spec
    spec = load_spec(ROOT / "designs" / "follower.toml")
    with pytest.raises(CrossingsError, match="l_sinks_um"):
        cr.attempt_spec(spec, {"l_sinks_um": [1.0]}, {})
    with pytest.raises(CrossingsError, match=r"no \[targets\]"):
        cr.attempt_spec({k: v for k, v in spec.items() if k != "targets"}, {}, {"idd_max_ua": 600.0})


# ---------------------------------------------------------------------------------------------------------------
# 6. the loop and tran benches' lines, and the engine's predicted margin beside the loop bench's


LOOP = (ROOT / "tests" / "cases" / "crossings_sim_loop.txt").read_text()
TRAN = (ROOT / "tests" / "cases" / "crossings_sim_tran.txt").read_text()


def test_the_captured_loop_and_tran_runs_read_17_lines():
    # Case: the captured loop and tran runs. Hand figures, read off the text: ff_hrc_m40_5v5
    # pm_deg=46.838..51.187, so 46.838 deg (the margin row is a min: the least of the three window points);
    # sf_125_3v0 thd_db=-56.739. Worst over the crossings: the least margin 46.838 deg at ff_hrc_m40_5v5, the
    # greatest THD -56.739 dB at sf_125_3v0. Exact.
    loop, tran = cr.parse(LOOP, CORNERS, "loop"), cr.parse(TRAN, CORNERS, "tran")
    assert list(loop) == CORNERS and list(tran) == CORNERS
    assert loop["ff_hrc_m40_5v5"] == {"pm_deg": 46.838} and tran["sf_125_3v0"] == {"thd_db": -56.739}
    crossings = [c for c in CORNERS if c != cr.REFERENCE]
    assert cr.worst({c: loop[c] for c in crossings}, "pm_deg") == ("ff_hrc_m40_5v5", 46.838)
    assert cr.worst({c: tran[c] for c in crossings}, "thd_db") == ("sf_125_3v0", -56.739)


@pytest.mark.parametrize("bench, line, says", [
    ("loop", "loop sf_125_3v0: fu_mhz=50..60, pm_deg=none", "unread figure 'pm_deg=none'"),
    ("loop", "loop sf_125_3v0: fu_mhz=50..60", "no pm_deg"),
    ("tran", "tran sf_125_3v0: thd_db=-5O", "unread figure"),
    ("tran", "tran sf_125_3v0: the record has not settled", "unread figure"),
])
def test_a_garbled_loop_or_tran_line_fails(bench, line, says):
    # Case: sf_125_3v0's line of the captured run garbled: a margin printed as none, a margin left out, a letter in
    # the THD, the post's refusal in place of a figure. Hand figure: each raises, naming what it could not read.
    text = LOOP if bench == "loop" else TRAN
    old = next(l for l in text.splitlines() if l.startswith(f"{bench} sf_125_3v0:"))
    with pytest.raises(CrossingsError, match=says):
        cr.parse(text.replace(old, line), CORNERS, bench)


@pytest.mark.parametrize("figure, bar, past, inside", [
    ("pm_deg", 45.0, 44.99, 45.01),
    ("thd_db", -50.0, -49.99, -50.01),
])
def test_just_past_the_margin_and_thd_bars(figure, bar, past, inside):
    # Case: 0.01 past and inside phase_margin >= 45 deg and thd <= -50 dB. Hand figures: past missed, inside and the
    # bar itself met. THD's bar is negative: a figure meets it by being more negative (signoff's guard against a lone
    # max met only by sign applies to a positive bar alone), so -56.7 dB is met and -49.99 dB missed.
    assert not cr.judge(figure, past, bar).met
    assert cr.judge(figure, inside, bar).met and cr.judge(figure, bar, bar).met
    assert cr.judge("thd_db", -56.739, -50.0).met


def test_a_thd_miss_is_listed_without_the_negative_note():
    # Case: the captured runs with sf_125_3v0's THD raised to -48 dB. Hand figure: one miss, "thd at sf_125_3v0:
    # thd_db -48 dB, max -50", with no "(negative)" note, which belongs to a positive lone max met only by sign.
    corners = load_corners(cr.CONFIG)
    figures = _all_figures(corners)
    figures["sf_125_3v0"]["thd_db"] = -48.0
    text = cr.report(corners, figures, cr.limits(), "Run: the captured ones, edited.")
    assert "- miss: thd at sf_125_3v0: thd_db -48 dB, max -50\n" in text
    assert "(negative)" not in text


def _all_figures(corners):
    figures = {name: {} for name in corners}
    for bench, text in (("dc", CAPTURED), ("ac", (ROOT / "tests" / "cases" / "crossings_sim_ac.txt").read_text()),
                        ("loop", LOOP), ("tran", TRAN)):
        for name, got in cr.parse(text, list(corners), bench).items():
            figures[name].update(got)
    return figures


def test_the_margin_table_names_the_largest_error_each_way_in_both_orders():
    # Case: two corners a (bench 50.0 deg, predicted 55.0) and b (bench 60.0, predicted 58.5), in both orders.
    # Hand figures: predicted - bench +5.00 at a and -1.50 at b; the sentence names -1.50 (b) to +5.00 (a).
    a, b = {"pm_deg": 50.0}, {"pm_deg": 60.0}
    predicted = {"a": 55.0, "b": 58.5}
    for sim in ({"a": a, "b": b}, {"b": b, "a": a}):
        lines = cr.margin_table(sim, predicted)
        assert "| a | 50 | 55 | +5.00 |" in lines and "| b | 60 | 58.5 | -1.50 |" in lines
        assert lines[-1].startswith("The prediction reads from -1.50 deg (b) to +5.00 deg (a) off")


def test_a_corner_without_a_prediction_fails():
    # Case: the bench has b, the prediction only a. Hand figure: CrossingsError naming b.
    with pytest.raises(CrossingsError, match="no predicted margin at b"):
        cr.margin_table({"a": {"pm_deg": 50.0}, "b": {"pm_deg": 60.0}}, {"a": 55.0})


def test_the_report_of_the_captured_runs_with_the_prediction():
    # Case: the four captured runs (the dc one of an earlier design point, with its gain_min miss at sf_125_3v0)
    # and the predicted margins of docs/crossings.md's run at two corners (the others set to the bench's figure).
    # Hand figures: the dc miss alone; the worst margin 46.838 deg at ff_hrc_m40_5v5 and THD
    # -56.739 dB at sf_125_3v0; ff_hrc_m40_5v5 predicted 51.44 deg, +4.60 over the bench (51.44 - 46.838).
    corners = load_corners(cr.CONFIG)
    figures = _all_figures(corners)
    predicted = {name: f["pm_deg"] for name, f in figures.items()}
    predicted.update({"ff_hrc_m40_5v5": 51.44, "ss_lrc_125_5v5": 49.83})
    text = cr.report(corners, figures, cr.limits(), "Run: the captured ones.", predicted)
    assert "Misses (1):\n\n- miss: gain_min at sf_125_3v0" in text
    assert "| pm_deg | deg | 46.838 | ff_hrc_m40_5v5 | phase_margin | min 45 |" in text
    assert "| thd_db | dB | -56.739 | sf_125_3v0 | thd | max -50 |" in text
    assert "| ff_hrc_m40_5v5 | 46.838 | 51.44 | +4.60 |" in text
    assert "| ss_lrc_125_5v5 | 51.211 | 49.83 | -1.38 |" in text
