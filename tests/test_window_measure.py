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


# ----------------------------------------------------------------------------
# Windows, their reference edges and their miss samples
# ----------------------------------------------------------------------------

def test_pair_windows_drops_a_leading_fall():
    rises, falls = window_measure.pair_windows([3.0, 7.0, 11.0], [1.0, 4.0, 8.0], after=2.0)
    assert list(rises) == [3.0, 7.0]
    assert list(falls) == [4.0, 8.0]


def test_pair_windows_ignores_edges_before_after():
    rises, falls = window_measure.pair_windows([1.0, 5.0], [2.0, 6.0], after=3.0)
    assert list(rises) == [5.0] and list(falls) == [6.0]


def test_pair_windows_fails_without_a_close():
    with pytest.raises(ValueError):
        window_measure.pair_windows([5.0], [1.0], after=0.0)
    with pytest.raises(ValueError):
        window_measure.pair_windows([], [1.0])
    with pytest.raises(ValueError):
        window_measure.pair_windows([1.0, 2.0], [3.0, 4.0])
    with pytest.raises(ValueError):
        window_measure.pair_windows([1.0], [float("nan")])


def test_nearest_reference_in_either_order_of_offsets():
    opening = np.array([10.0, 30.0, 50.0])
    closing = opening + 2.0
    late_first = window_measure.nearest_reference(opening, closing, [11.6, 30.4, 51.0])
    early_first = window_measure.nearest_reference(opening, closing, [10.4, 31.6, 51.0])
    assert list(late_first) == [0, 1, 2]
    assert list(early_first) == [0, 1, 2]


def test_nearest_reference_fails_on_unequal_or_missing_edges():
    with pytest.raises(ValueError):
        window_measure.nearest_reference([1.0, 2.0], [1.5], [1.2])
    with pytest.raises(ValueError):
        window_measure.nearest_reference([1.0], [1.5], [])


def test_sample_after_each_window():
    found = window_measure.sample_after([2.0, 6.0], [1.0, 3.0, 5.0, 7.0])
    assert list(found) == [3.0, 7.0]


def test_sample_after_fails_for_the_last_window_without_a_sample():
    with pytest.raises(ValueError):
        window_measure.sample_after([2.0, 6.0], [1.0, 3.0, 5.0])


SPANS = [(1000 * PS, 1500 * PS), (4000 * PS, 4500 * PS)]


def test_within_spans_known_answer():
    opening = np.array([1100, 1400, 4050]) * PS
    closing = np.array([1300, 1600, 4400]) * PS
    assert list(window_measure.within_spans(opening, closing, SPANS)) == [True, False, True]


def test_within_spans_in_either_order_of_spans():
    opening = np.array([1100, 2000, 4050]) * PS
    closing = np.array([1300, 2100, 4400]) * PS
    forward = window_measure.within_spans(opening, closing, SPANS)
    backward = window_measure.within_spans(opening, closing, SPANS[::-1])
    assert list(forward) == list(backward) == [True, False, True]


def test_within_spans_needs_one_span_for_the_whole_window():
    # opens in the first span and closes in the second
    assert not window_measure.within_spans([1400 * PS], [4100 * PS], SPANS)[0]


@pytest.mark.parametrize("spans", [[], [(1, 2, 3)], [(2000 * PS, 1000 * PS)], [(np.nan, 1.0)]])
def test_within_spans_fails_on_garbled_spans(spans):
    with pytest.raises(ValueError):
        window_measure.within_spans([1100 * PS], [1300 * PS], spans)


def test_within_spans_fails_on_unequal_or_missing_edges():
    with pytest.raises(ValueError):
        window_measure.within_spans([1100 * PS, 1200 * PS], [1300 * PS], SPANS)
    with pytest.raises(ValueError):
        window_measure.within_spans([], [], SPANS)
