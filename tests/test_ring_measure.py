# ----------------------------------------------------------------------------
# test_ring_measure.py : known answers for the ring bench figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import ring_measure
from cirmo.spice import SimulationError

PS    = 1e-12
T     = 250 * PS         # 4.0 GHz
FIRST = 100 * PS         # first rising I edge
RAMP  = 20 * PS
VDD   = 0.7


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def level(t, rising, falling, low=0.0, high=VDD):
    """Piecewise-linear wave between low and high, ramps centred on the given edges."""
    wave = np.full_like(t, low)
    for edge in rising:
        wave += (high - low) * np.clip((t - edge + RAMP / 2) / RAMP, 0, 1)
    for edge in falling:
        wave -= (high - low) * np.clip((t - edge + RAMP / 2) / RAMP, 0, 1)
    return wave


def grid(edges, stop, step=7 * PS):
    """Sample times holding every ramp corner, so linear interpolation is exact."""
    edges = np.concatenate(edges)
    return np.union1d(np.arange(0, stop, step), np.concatenate((edges - RAMP / 2,
                                                                edges + RAMP / 2)))


def ring(periods, low=0.0, high=VDD):
    """Differential pair whose rising edges are spaced by the given periods."""
    rising = FIRST + np.concatenate(([0.0], np.cumsum(periods)))
    falling = rising[:-1] + np.asarray(periods) / 2
    t = grid((rising, falling), rising[-1] + T)
    plus = level(t, rising, falling, low, high)
    return t, plus, low + high - plus


def quadrature(errors, cycles=20):
    """I and Q pairs whose four spacings are T/4 plus errors[0] to errors[2]."""
    rise_i = FIRST + np.arange(cycles) * T
    rise_q = rise_i + T / 4 + errors[0]
    fall_i = rise_i + T / 2 + errors[0] + errors[1]
    fall_q = rise_i + 3 * T / 4 + errors[0] + errors[1] + errors[2]
    t = grid((rise_i, rise_q, fall_i, fall_q), rise_i[-1] + T)
    i = level(t, rise_i, fall_i)
    q = level(t, rise_q, fall_q)
    return t, i, VDD - i, q, VDD - q


# ----------------------------------------------------------------------------
# Settled period
# ----------------------------------------------------------------------------

def test_period_of_steady_ring():
    t, plus, minus = ring(np.full(40, T))
    period = ring_measure.settled_period(t, plus, minus, 1e-9, "steady")

    assert period == pytest.approx(T, abs=1e-18)


def test_period_ignores_the_start_up():
    periods = np.concatenate((np.full(8, 400 * PS), np.full(30, T)))
    t, plus, minus = ring(periods)
    period = ring_measure.settled_period(t, plus, minus, FIRST + 8 * 400 * PS + T / 2, "start")

    assert period == pytest.approx(T, abs=1e-18)


@pytest.mark.parametrize("early, late", [(250, 252), (252, 250)])
def test_period_drift_fails_either_way(early, late):
    # 2 ps between the halves is 0.8 percent, above the 0.5 percent allowed
    t, plus, minus = ring(np.concatenate((np.full(15, early * PS), np.full(15, late * PS))))
    with pytest.raises(SimulationError, match="drifts"):
        ring_measure.settled_period(t, plus, minus, FIRST - T / 2, "drift")


@pytest.mark.parametrize("early, late", [(250, 251), (251, 250)])
def test_period_drift_within_limit(early, late):
    t, plus, minus = ring(np.concatenate((np.full(15, early * PS), np.full(15, late * PS))))
    period = ring_measure.settled_period(t, plus, minus, FIRST - T / 2, "drift")

    assert period == pytest.approx(250.5 * PS, abs=1e-18)


def test_period_needs_eight_periods_after_settling():
    t, plus, minus = ring(np.full(12, T))
    settle = FIRST + 3 * T + T / 2
    assert ring_measure.settled_period(t, plus, minus, settle, "eight") == \
        pytest.approx(T, abs=1e-18)
    with pytest.raises(SimulationError, match="7 periods"):
        ring_measure.settled_period(t, plus, minus, settle + T, "seven")


def test_period_count_can_be_lowered():
    t, plus, minus = ring(np.full(12, T))
    settle = FIRST + 7 * T + T / 2
    assert ring_measure.settled_period(t, plus, minus, settle, "four", least_periods=4) == \
        pytest.approx(T, abs=1e-18)
    with pytest.raises(SimulationError, match="3 periods"):
        ring_measure.settled_period(t, plus, minus, settle + T, "three", least_periods=4)
    with pytest.raises(ValueError):
        ring_measure.settled_period(t, plus, minus, settle, "one", least_periods=1)


def test_period_of_stopped_ring_fails():
    t = np.arange(0, 8e-9, 2 * PS)
    with pytest.raises(SimulationError, match="0 periods"):
        ring_measure.settled_period(t, np.full(t.size, VDD), np.zeros(t.size), 1e-9, "stopped")


def test_period_small_swing_fails():
    # 0.12 V of differential swing against 0.19 V, half the top of plus
    t, plus, minus = ring(np.full(30, T), low=0.32, high=0.38)
    with pytest.raises(SimulationError, match="swing"):
        ring_measure.settled_period(t, plus, minus, FIRST, "weak")


@pytest.mark.parametrize("case", ["missing", "lengths", "nan", "backwards", "empty"])
def test_period_garbled_input_fails(case):
    t, plus, minus = ring(np.full(30, T))
    if case == "missing":
        minus = None
    elif case == "lengths":
        minus = minus[:-1]
    elif case == "nan":
        plus[200] = np.nan
    elif case == "backwards":
        t[[200, 201]] = t[[201, 200]]
    else:
        t, plus, minus = [], [], []
    with pytest.raises(ValueError):
        ring_measure.settled_period(t, plus, minus, FIRST, "garbled")


# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, worst", [
    ((0.6, -0.2, -0.1), 0.6),     # spacings 0.6, -0.2, -0.1, -0.3 ps
    ((-0.3, -0.1, -0.2), 0.6),    # spacings -0.3, -0.1, -0.2, 0.6 ps
    ((0.1, -0.8, 0.4), 0.8),      # spacings 0.1, -0.8, 0.4, 0.3 ps
    ((-0.1, 0.3, -0.9), 0.9),     # spacings -0.1, 0.3, -0.9, 0.7 ps
])
def test_quadrature_worst_spacing(errors, worst):
    t, i, ib, q, qb = quadrature(np.array(errors) * PS)
    error, period = ring_measure.quadrature_error(t, i, ib, q, qb, 1e-9)

    assert error == pytest.approx(worst * PS, abs=1e-18)
    assert period == pytest.approx(T, abs=1e-18)


def test_quadrature_of_exact_phases():
    t, i, ib, q, qb = quadrature(np.zeros(3))
    error, _ = ring_measure.quadrature_error(t, i, ib, q, qb, 1e-9)

    assert error == pytest.approx(0.0, abs=1e-18)


def test_quadrature_swapped_phases_fail():
    t, i, ib, q, qb = quadrature(np.zeros(3))
    with pytest.raises(SimulationError, match="out of order"):
        ring_measure.quadrature_error(t, q, qb, i, ib, 1e-9)


def test_quadrature_needs_eight_periods():
    t, i, ib, q, qb = quadrature(np.zeros(3), cycles=12)
    with pytest.raises(SimulationError, match="periods"):
        ring_measure.quadrature_error(t, i, ib, q, qb, 2.5e-9)


def test_quadrature_without_edges_fails():
    t, i, ib, q, qb = quadrature(np.zeros(3))
    with pytest.raises(SimulationError, match="no I edge"):
        ring_measure.quadrature_error(t, i, ib, q, qb, t[-1] - 40 * PS)


@pytest.mark.parametrize("case", ["missing", "lengths", "nan"])
def test_quadrature_garbled_input_fails(case):
    t, i, ib, q, qb = quadrature(np.zeros(3))
    if case == "missing":
        qb = None
    elif case == "lengths":
        q, qb = q[:-1], qb[:-1]
    else:
        ib[300] = np.nan
    with pytest.raises(ValueError):
        ring_measure.quadrature_error(t, i, ib, q, qb, 1e-9)


# ----------------------------------------------------------------------------
# Tuning table
# ----------------------------------------------------------------------------

TABLE = np.array([[3.0, 3.2, 3.5],
                  [3.2, 3.5, 3.8],
                  [3.5, 3.8, 4.1]]) * 1e9


@pytest.mark.parametrize("row, column", [(0, 1), (2, 2)])
def test_fine_rise_fails_on_a_flat_step(row, column):
    ring_measure.require_fine_rise(TABLE)
    table = TABLE.copy()
    table[row, column] = table[row, column - 1]
    with pytest.raises(SimulationError):
        ring_measure.require_fine_rise(table)


@pytest.mark.parametrize("table", [None, TABLE[0], TABLE[:, :1], np.where(TABLE > 3.6e9, np.nan,
                                                                            TABLE)])
def test_fine_rise_garbled_input_fails(table):
    with pytest.raises(ValueError):
        ring_measure.require_fine_rise(table)


@pytest.mark.parametrize("low, high, least", [
    ([3.0, 3.2, 3.5], [3.5, 3.8, 4.1], 50.0),    # 60 then 50 percent
    ([3.0, 3.3, 3.5], [3.6, 3.9, 4.0], 50.0),    # 50 then 80 percent
    ([3.0, 3.6, 3.9], [3.5, 4.0, 4.4], -25.0),   # a gap of 0.1 GHz, then 25 percent
])
def test_band_overlap(low, high, least):
    overlap = ring_measure.band_overlap(np.array(low) * 1e9, np.array(high) * 1e9)
    assert overlap == pytest.approx(least, abs=1e-9)


@pytest.mark.parametrize("low, high", [
    ([3.0, 3.2, 3.5], [3.5, 3.2, 4.1]),          # no span
    ([3.0, 3.2], [3.5, 3.8, 4.1]),               # lengths
    ([3.0], [3.5]),                              # one band
    ([3.0, np.nan, 3.5], [3.5, 3.8, 4.1]),
    (None, [3.5, 3.8, 4.1]),
])
def test_band_overlap_garbled_input_fails(low, high):
    with pytest.raises(ValueError):
        ring_measure.band_overlap(low, high)


@pytest.mark.parametrize("mid, falling", [
    ([3.0, 3.2, 3.15, 3.4, 3.1, 3.5], "code 3 to 4"),   # falls of 0.05 and 0.3
    ([3.0, 2.7, 3.1, 3.05, 3.3], "code 0 to 1"),        # falls of 0.3 and 0.05
    ([3.0, 3.2, 3.2, 3.4], "code 1 to 2"),              # flat
])
def test_band_steps_name_the_largest_fall(mid, falling):
    with pytest.raises(ValueError, match=falling):
        ring_measure.band_steps(np.array(mid) * 1e9)


def test_band_steps_of_rising_bands():
    steps = ring_measure.band_steps([3.0e9, 3.3e9, 3.4e9])
    np.testing.assert_allclose(steps, [0.3e9, 0.1e9], rtol=1e-12)


@pytest.mark.parametrize("mid, largest", [
    ([3.0, 3.3, 3.4, 3.6], 10.0),                # 10, 3.03 and 5.88 percent
    ([3.0, 3.1, 3.2, 3.6], 12.5),                # 3.33, 3.23 and 12.5 percent
])
def test_largest_step(mid, largest):
    mid = np.array(mid) * 1e9
    steps = ring_measure.band_steps(mid)
    assert ring_measure.largest_step_pct(steps, mid) == pytest.approx(largest, abs=1e-9)


@pytest.mark.parametrize("low, high, mid, least", [
    ([3.0, 3.2, 3.3, 3.6], [3.6, 3.8, 3.9, 4.2], [3.3, 3.6, 3.7, 3.9], 2.0),   # 2, 6, 3
    ([3.0, 3.2, 3.3, 3.6], [3.6, 3.8, 3.9, 4.2], [3.3, 3.4, 3.6, 3.9], 2.0),   # 6, 3, 2
])
def test_least_span_steps(low, high, mid, least):
    low, high, mid = (np.array(values) * 1e9 for values in (low, high, mid))
    steps = ring_measure.band_steps(mid)
    assert ring_measure.least_span_steps(steps, low, high) == pytest.approx(least, abs=1e-9)


def test_step_figures_garbled_input_fails():
    mid = np.array([3.0, 3.3, 3.4]) * 1e9
    with pytest.raises(ValueError):
        ring_measure.largest_step_pct([0.3e9], mid)
    with pytest.raises(ValueError):
        ring_measure.least_span_steps([0.3e9, -0.1e9], mid - 0.3e9, mid + 0.3e9)
    with pytest.raises(ValueError):
        ring_measure.least_span_steps(None, mid - 0.3e9, mid + 0.3e9)


@pytest.mark.parametrize("mid, code", [
    ([3.70e9, 3.95e9, 4.10e9], 1),               # 50 MHz below against 100 MHz above
    ([3.70e9, 3.90e9, 4.05e9], 2),               # 100 MHz below against 50 MHz above
    ([3.90e9, 4.10e9, 4.30e9], 0),               # tie, the lower code
])
def test_nearest_band(mid, code):
    assert ring_measure.nearest_band(mid, 4.0e9) == code


@pytest.mark.parametrize("mid, target", [([], 4.0e9), ([3.9e9, np.nan], 4.0e9),
                                         ([3.9e9, 4.1e9], 0.0), (None, 4.0e9)])
def test_nearest_band_garbled_input_fails(mid, target):
    with pytest.raises(ValueError):
        ring_measure.nearest_band(mid, target)


# ----------------------------------------------------------------------------
# Fine setting
# ----------------------------------------------------------------------------

LEVELS = np.array([0.20, 0.35, 0.50])


def test_fine_for_target_on_a_line():
    freqs = 3.6e9 + 2e9 * (LEVELS - 0.2)
    assert ring_measure.fine_for_target(LEVELS, freqs, 4.0e9) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("peak, root", [(0.33, 0.33 + np.sqrt(0.005)),
                                        (0.37, 0.37 - np.sqrt(0.005))])
def test_fine_for_target_takes_the_root_nearer_mid_fine(peak, root):
    # roots at peak -+ 71 mV, 51 and 91 mV from mid fine, the nearer on either side
    freqs = (4.2 - 40 * (LEVELS - peak) ** 2) * 1e9
    assert ring_measure.fine_for_target(LEVELS, freqs, 4.0e9) == pytest.approx(root, abs=1e-9)


@pytest.mark.parametrize("target", [2.0e9, 5.0e9])
def test_fine_for_target_out_of_reach_fails(target):
    freqs = 3.6e9 + 2e9 * (LEVELS - 0.2)
    with pytest.raises(SimulationError):
        ring_measure.fine_for_target(LEVELS, freqs, target)


@pytest.mark.parametrize("levels, freqs", [
    (LEVELS[::-1], [3.6e9, 3.9e9, 4.2e9]),
    (LEVELS, [3.6e9, 3.9e9]),
    (LEVELS, [3.6e9, np.nan, 4.2e9]),
    (None, [3.6e9, 3.9e9, 4.2e9]),
])
def test_fine_for_target_garbled_input_fails(levels, freqs):
    with pytest.raises(ValueError):
        ring_measure.fine_for_target(levels, freqs, 4.0e9)
