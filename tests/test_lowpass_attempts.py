"""The lowpass attempts' summary (wicket_sizer.lowpass_attempts.summarize and render), as lab notes on made-up
figures of two corners: the count of points whose gain holds both bars, a gain just past each bar, the worst and
best picked in both orders, a corner whose run gave no figure, and an attempt with no figure at all."""

import pytest

from wicket_sizer import lowpass_attempts as att


def corner(gmin, gmax, thd, q=(0.7, 0.72), idd=(50.0, 150.0), ib=(3.0, 9.0), err=(0.01, 0.02)):
    return {"dc": {"gain_min": list(gmin), "gain_max": list(gmax), "idd_ua": list(idd)},
            "tran": {"thd_db": list(thd)}, "tune": {"q_p": list(q), "ibias_ua": list(ib), "fc_err_pct": list(err)}}


def test_the_gain_count_with_values_just_past_each_bar():
    # Case: a: lo 0.98 / 1.01 (on both bars: held), hi 0.9799 (just under: not held); b: lo 1.0101 gain_max (just
    # over: not held), hi 0.99 / 1.0 (held). Hand figure: 2 of 4 held.
    data = {"a": corner((0.98, 0.9799), (1.01, 1.0), (-40, -45)), "b": corner((0.99, 0.99), (1.0101, 1.0), (-42, -41))}
    got = att.summarize(data, [], "x", {})
    assert got["gain_met"] == 2
    assert got["gain_min"] == (0.9799, "a (hi)") and got["gain_max"] == (1.0101, "b (lo)")


@pytest.mark.parametrize("first, second, worst, best", [((-30, -45), (-20, -50), (-20, "b (lo)"), (-50, "b (hi)")),
                                                        ((-20, -50), (-30, -45), (-20, "a (lo)"), (-50, "a (hi)"))])
def test_worst_and_best_thd_in_either_order(first, second, worst, best):
    data = {"a": corner((0.99, 0.99), (1.0, 1.0), first), "b": corner((0.99, 0.99), (1.0, 1.0), second)}
    got = att.summarize(data, [], "x", {})
    assert got["thd_db"] == worst and got["thd_best"] == best


def test_a_corner_without_figures_is_left_out_and_counted_not_held():
    # Case: b's runs gave no figure (None): the worsts are a's; b's points are not held.
    none = {"dc": {"gain_min": [None, None], "gain_max": [None, None], "idd_ua": [None, None]},
            "tran": {"thd_db": [None, None]},
            "tune": {"q_p": [None, None], "ibias_ua": [None, None], "fc_err_pct": [None, None]}}
    data = {"a": corner((0.99, 0.985), (1.0, 1.0), (-40, -45)), "b": none}
    got = att.summarize(data, ["dc at b"], "x", {})
    assert got["gain_met"] == 2 and got["gain_min"] == (0.985, "a (hi)")
    text = att.render([("t", "a lever", got)])
    assert "| t | a lever | 2 | 0.9850 at a (hi) |" in text and "dc at b" in text


def test_an_attempt_with_no_figure_at_all_fails():
    none = {"dc": {"gain_min": [None, None], "gain_max": [None, None], "idd_ua": [None, None]},
            "tran": {"thd_db": [None, None]},
            "tune": {"q_p": [None, None], "ibias_ua": [None, None], "fc_err_pct": [None, None]}}
    with pytest.raises(att.AttemptError, match="no dc.gain_min"):
        att.summarize({"a": none}, [], "x", {})


def test_a_refused_attempt_is_printed_with_its_reason():
    text = att.render([("r", "a lever", {"refused": "the kit's models: M3 at tt_m40_3v0"})])
    assert "| r | a lever | refused by the kit's models: M3 at tt_m40_3v0 |" in text
