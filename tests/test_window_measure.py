# ----------------------------------------------------------------------------
# test_window_measure.py : known answers for the sel edge margins
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import window_measure

PS     = 1e-12
PERIOD = 228 * PS
STAGE1 = np.arange(20) * PERIOD / 2 + PERIOD / 4
FEEDBACK = np.arange(20) * PERIOD / 2


def test_known_answer():
    opening = np.array([STAGE1[3] + 20 * PS])
    closing = np.array([STAGE1[4] + 25 * PS])
    found = window_measure.select_margins(opening, closing, STAGE1, FEEDBACK, PERIOD)
    assert found["margin"] == pytest.approx(20 * PS)
    assert found["feedback_margin_t"] == pytest.approx((57 - 25) * PS / PERIOD)
    assert found["delay_min"] == pytest.approx(20 * PS)
    assert found["delay_max"] == pytest.approx(25 * PS)


def test_worst_edge_in_either_order():
    early = np.array([STAGE1[3] + 16 * PS])
    late = np.array([STAGE1[4] + 30 * PS])
    one = window_measure.select_margins(early, late, STAGE1, FEEDBACK, PERIOD)
    two = window_measure.select_margins(late, early, STAGE1, FEEDBACK, PERIOD)
    assert one["margin"] == pytest.approx(16 * PS)
    assert two["margin"] == pytest.approx(16 * PS)
    assert one["feedback_margin_t"] == pytest.approx(27 * PS / PERIOD)
    assert two["feedback_margin_t"] == pytest.approx(27 * PS / PERIOD)


def test_edge_on_a_feedback_crossing():
    opening = np.array([FEEDBACK[5] + 1 * PS])
    closing = np.array([STAGE1[6] + 28 * PS])
    found = window_measure.select_margins(opening, closing, STAGE1, FEEDBACK, PERIOD)
    assert found["margin"] == pytest.approx(1 * PS)


def test_missing_edges_fail():
    with pytest.raises(ValueError):
        window_measure.select_margins([], [STAGE1[4]], STAGE1, FEEDBACK, PERIOD)
    with pytest.raises(ValueError):
        window_measure.select_margins([STAGE1[3]], [STAGE1[4]], [], FEEDBACK, PERIOD)


def test_garbled_edges_fail():
    with pytest.raises(ValueError):
        window_measure.select_margins([np.nan], [STAGE1[4]], STAGE1, FEEDBACK, PERIOD)
    with pytest.raises(ValueError):
        window_measure.select_margins([STAGE1[3]], [STAGE1[4]], STAGE1, FEEDBACK, 0.0)


def test_edge_ahead_of_every_crossing_fails():
    with pytest.raises(ValueError):
        window_measure.delay_after([-1 * PS], STAGE1)
