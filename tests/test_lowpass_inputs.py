"""The lowpass's input, designs/lowpass.toml, as the engine reads it (wicket_sizer.sizing.lowpass.read_inputs), as lab
notes: the committed input reads with the locked limits' cutoffs and reference range; an entry nothing reads, a
missing table, a garbled number, a cutoff or range other than the locked one, a window other than 1 V and a target
just past its limit are each refused by name; a target on its limit is taken."""

import re

import pytest

from conftest import ROOT
from wicket_sizer.sizing import lowpass as lp

INPUT = ROOT / "designs" / "lowpass.toml"


def write(tmp_path, text: str):
    path = tmp_path / "lowpass.toml"
    path.write_text(text)
    return path


def edited(tmp_path, pattern: str, new: str):
    text, n = re.subn(pattern, new, INPUT.read_text(), count=1, flags=re.M)
    assert n == 1, pattern
    return write(tmp_path, text)


def test_the_committed_input_reads_with_the_locked_cutoffs():
    # Hand figures: the locked limits' fc_lo 5 MHz, fc_hi 10 MHz, reference range 1 to 100 uA; the window 1.4 to
    # 2.4 V at 21 points; the load 1 pF.
    got = lp.read_inputs(INPUT)
    assert got.fc_hz == (5e6, 10e6)
    assert got.ibias_range_ua == (1.0, 100.0)
    assert (got.window.vin_lo_v, got.window.vin_hi_v, got.window.points) == (1.4, 2.4, 21)
    assert got.cl_f == 1e-12


@pytest.mark.parametrize("pattern, new, says", [
    (r"^cl_f = .*$", "cl_f = 1e-12\nload_r = 1e3", "load.load_r"),
    (r"^\[targets\]$", "[targets]\nbandwidth = 3", "targets.bandwidth"),
    (r"^cell = .*$", 'cell = "wicket_lowpass"\ncolour = "red"', "colour"),
])
def test_an_entry_that_nothing_reads_is_refused_by_name(tmp_path, pattern, new, says):
    with pytest.raises(lp.LowpassError, match=re.escape(says)):
        lp.read_inputs(edited(tmp_path, pattern, new))


@pytest.mark.parametrize("pattern, new, says", [
    (r"^fc_lo_hz = .*$", "fc_lo_hz = 5.1e6", "fc_lo"),
    (r"^fc_hi_hz = .*$", "fc_hi_hz = 9e6", "fc_hi"),
    (r"^ibias_max_ua = .*$", "ibias_max_ua = 120.0", "ibias_max"),
    (r"^vin_hi_v = .*$", "vin_hi_v = 2.5", "vin_span"),
    (r"^cl_f = .*$", 'cl_f = "1p"', "load.cl_f"),
    (r"^points = .*$", "points = 2", "window.points"),
    (r"^q_fingers = .*$", "q_fingers = []", "q_fingers"),
    (r"^i3_per_i1 = .*$", "i3_per_i1 = [2.5]", "i3_per_i1"),
    (r"^c3_side_um = .*$", "c3_side_um = [250.0]", "c3_side_um"),
    (r"^rs2_drop_mv = .*$", "rs2_drop_mv = [100.0]", "rs2_drop_mv"),
])
def test_a_garbled_or_unlocked_value_is_refused(tmp_path, pattern, new, says):
    with pytest.raises(lp.LowpassError, match=re.escape(says)):
        lp.read_inputs(edited(tmp_path, pattern, new))


@pytest.mark.parametrize("pattern, past, on", [
    # Each target just past its row's limit, then on it. Limits: q_p 0.64 to 0.78, stopband -35 dB, gain 0.98 to
    # 1.01, thd -50 dB, supply 600 uA, offset 20 mV.
    (r"^q_p_min = [^ \n]*", "q_p_min = 0.639", "q_p_min = 0.64"),
    (r"^q_p_max = [^ \n]*", "q_p_max = 0.781", "q_p_max = 0.78"),
    (r"^stop_max_db = [^ \n]*", "stop_max_db = -34.9", "stop_max_db = -35.0"),
    (r"^gain_min = [^ \n]*", "gain_min = 0.979", "gain_min = 0.98"),
    (r"^gain_max = [^ \n]*", "gain_max = 1.011", "gain_max = 1.01"),
    (r"^thd_max_db = [^ \n]*", "thd_max_db = -49.9", "thd_max_db = -50.0"),
    (r"^idd_max_ua = [^ \n]*", "idd_max_ua = 600.1", "idd_max_ua = 600.0"),
    (r"^offset_max_mv = [^ \n]*", "offset_max_mv = 20.1", "offset_max_mv = 20.0"),
])
def test_a_target_just_past_its_limit_is_refused_and_one_on_it_is_taken(tmp_path, pattern, past, on):
    with pytest.raises(lp.LowpassError, match="looser than"):
        lp.read_inputs(edited(tmp_path, pattern, past))
    lp.read_inputs(edited(tmp_path, pattern, on))


def test_a_tuned_range_outside_the_reference_range_is_refused(tmp_path):
    with pytest.raises(lp.LowpassError, match="inside the reference"):
        lp.read_inputs(edited(tmp_path, r"^tuned_ibias_max_ua = [^ \n]*", "tuned_ibias_max_ua = 101.0"))


def test_a_missing_table_or_file_and_garbled_text_are_refused(tmp_path):
    text = INPUT.read_text()
    with pytest.raises(lp.LowpassError, match=r"missing table \[cutoffs\]"):
        lp.read_inputs(write(tmp_path, re.sub(r"(?ms)^\[cutoffs\].*?(?=^\[targets\])", "", text)))
    with pytest.raises(lp.LowpassError, match="not found"):
        lp.read_inputs(tmp_path / "none.toml")
    with pytest.raises(lp.LowpassError, match="not readable as TOML"):
        lp.read_inputs(write(tmp_path, text + "\n[[[\n"))
    with pytest.raises(lp.LowpassError, match="locked limits are not found"):
        lp.read_inputs(INPUT, limits=tmp_path / "none.limits.toml")
