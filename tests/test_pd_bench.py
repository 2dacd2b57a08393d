# ----------------------------------------------------------------------------
# test_pd_bench.py : order and guesses of the pd bench's offset searches
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches import pd
from cirmo import detector, pddeck

PS   = 1e-12
LEAD = 27 * PS


def turn_of(code):
    """Shift at which a made-up detector turns, 0.2 ps a code with a bow."""
    return -LEAD + 2 * PS + (code - 16) * 0.2 * PS + 0.001 * PS * (code - 16) ** 2


def fake_decision(calls):
    def decision_at(corner, code, shift, name):
        calls.append((code, name))
        time = shift + LEAD
        return int(shift < turn_of(code)), time, 1e-9 + code * 1e-15 + shift * 1e-3
    return decision_at


# ----------------------------------------------------------------------------
# Search from a guess
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 16, 31])
def test_offset_near_ends_on_the_bisection_of_the_full_bracket(monkeypatch, code):
    calls = []
    monkeypatch.setattr(pddeck, "decision_at", fake_decision(calls))
    full, full_edge = pddeck.timing_offset(None, code, LEAD, "full")
    near, near_edge = pddeck.offset_near(None, code, LEAD, "near", turn_of(code) + 1 * PS, 8)
    assert near.time == pytest.approx(full, rel=1e-9)
    assert near.time == pytest.approx(turn_of(code) + LEAD, abs=60 * PS / 2 ** 8)
    assert near.probes == len([name for _, name in calls if name.startswith("near")]) < 10
    assert [name for _, name in calls if name.startswith("near")] == \
        [f"near_{index}" for index in range(near.probes)]
    assert near_edge == pytest.approx(1e-9 + code * 1e-15, abs=40 * PS * 1e-3)
    assert np.isfinite(full_edge)


def test_offset_near_fails_outside_the_bracket(monkeypatch):
    monkeypatch.setattr(pddeck, "decision_at", fake_decision([]))
    with pytest.raises(ValueError, match="turn"):
        pddeck.offset_near(None, 16, LEAD - 40 * PS, "far", 0.0, 8)


# ----------------------------------------------------------------------------
# Bench order
# ----------------------------------------------------------------------------

def run_figures(monkeypatch, found_code):
    calls = []
    searches = []
    monkeypatch.setattr(pd, "decision_at", fake_decision(calls))
    monkeypatch.setattr(pddeck, "decision_at", fake_decision(calls))

    def offset_near(corner, code, lead, tag, guess, span):
        searches.append((code, tag, guess, span))
        return pddeck.offset_near(corner, code, lead, tag, guess, span)

    monkeypatch.setattr(pd, "offset_near", offset_near)
    monkeypatch.setattr(pd, "trim_search", lambda corner: found_code)
    monkeypatch.setattr(pd, "input_load", lambda corner, cal: {
        "fbp": 1.4e-15 + cal * 0.01e-15, "refp": 2e-15, "refn": 2e-15})
    return pd.figures(SimpleNamespace(vdd=0.7)), searches


def test_searches_start_from_the_turns_already_found(monkeypatch):
    figures, searches = run_figures(monkeypatch, 13)
    (middle, ends, after) = searches[0], searches[1:3], searches[3]
    assert middle == (16, "code16", pytest.approx(-LEAD), pd.MID_SPAN)
    middle_turn = turn_of(16)
    for code, tag, guess, span in ends:
        assert guess == pytest.approx(middle_turn, abs=60 * PS / 2 ** 8)
        assert (tag, span) == (f"code{code}", pd.END_SPAN)
    assert sorted(code for code, _, _, _ in ends) == [0, 31]
    assert after[:2] == (13, "after") and after[3] == pd.FOUND_SPAN
    line = turn_of(0) + (turn_of(31) - turn_of(0)) * 13 / 31
    assert after[2] == pytest.approx(line, abs=60 * PS / 2 ** 8)
    assert figures["offset_after_ps"] == pytest.approx(turn_of(13) / PS + 27, abs=0.24)
    assert figures["offset_before_ps"] == pytest.approx(turn_of(16) / PS + 27, abs=0.24)
    assert figures["trim_range_low_ps"] < figures["offset_before_ps"] \
        < figures["trim_range_high_ps"]
    assert figures["trim_step_ps"] == pytest.approx((turn_of(31) - turn_of(0)) / 31 / PS,
                                                   abs=0.02)


def test_a_found_code_that_was_searched_is_not_searched_again(monkeypatch):
    figures, searches = run_figures(monkeypatch, 31)
    assert len(searches) == 3
    assert figures["offset_after_ps"] == figures["trim_range_high_ps"]
    assert figures["trim_end"] == 1


def test_found_guess_is_on_the_line_through_the_end_codes():
    known = {0: (detector.Turn(0.0, -30 * PS, 7), 0.0),
             31: (detector.Turn(0.0, -24 * PS, 7), 0.0)}
    assert pd.found_guess(known, 0) == pytest.approx(-30 * PS)
    assert pd.found_guess(known, 31) == pytest.approx(-24 * PS)
    assert pd.found_guess(known, 13) == pytest.approx(-30 * PS + 6 * PS * 13 / 31)
