# ----------------------------------------------------------------------------
# test_ring_measure.py : known answers for the ring bench figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import measure, ring_measure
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


def sampled(stop, seed=1):
    """Uneven sample times, 1 to 3 ps apart."""
    steps = np.random.default_rng(seed).uniform(1 * PS, 3 * PS, int(stop / PS))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t < stop]


def sine_pairs(t, period=T, first=FIRST, q_lag=T / 4):
    """I and Q pairs of sine waves, I rising at first + k period and Q rising q_lag later."""
    i = VDD / 2 * (1 + np.sin(2 * np.pi * (t - first) / period))
    q = VDD / 2 * (1 + np.sin(2 * np.pi * (t - first - q_lag) / period))
    return i, VDD - i, q, VDD - q


def stepped_pairs(t, periods, first=FIRST):
    """Sine-shaped pairs whose rising I edges are spaced by the given periods, Q a quarter later."""
    rising = first + np.concatenate(([0.0], np.cumsum(periods)))
    phase = np.interp(t, rising, np.arange(rising.size), left=np.nan, right=np.nan)
    before, after = t < rising[0], t > rising[-1]
    phase[before] = (t[before] - rising[0]) / periods[0]
    phase[after] = rising.size - 1 + (t[after] - rising[-1]) / periods[-1]
    i = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    q = VDD / 2 * (1 + np.sin(2 * np.pi * (phase - 0.25)))
    return i, VDD - i, q, VDD - q


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_of_a_sine_on_an_uneven_grid():
    t = sampled(3e-9)
    wave = np.sin(2 * np.pi * (t - FIRST) / T)
    rising = FIRST + np.arange(12) * T
    falling = rising + T / 2

    np.testing.assert_allclose(ring_measure.crossings(t, wave), rising, rtol=0, atol=1e-16)
    np.testing.assert_allclose(ring_measure.crossings(t, wave, "falling"), falling,
                               rtol=0, atol=1e-16)
    np.testing.assert_allclose(ring_measure.crossings(t, wave, "both"),
                               np.sort(np.concatenate((rising, falling))), rtol=0, atol=1e-16)


def test_crossings_on_a_curved_edge():
    # exp((t - edge) / 20 ps) - 1 bends through zero; at a 5 ps step a straight
    # line between samples puts it 0.12 ps early
    edge = 101.3 * PS
    t = np.arange(0, 200 * PS, 5 * PS)
    wave = np.exp((t - edge) / (20 * PS)) - 1
    assert ring_measure.crossings(t, wave)[0] == pytest.approx(edge, abs=0.005 * PS)
    assert edge - measure.crossings(t, wave)[0] > 0.1 * PS


def test_crossings_in_the_first_and_last_intervals():
    t = np.arange(0, 12) * 2 * PS
    wave = np.sin(2 * np.pi * (t - 1 * PS) / (20 * PS))
    edges = ring_measure.crossings(t, wave, "both")
    np.testing.assert_allclose(edges, [1 * PS, 11 * PS, 21 * PS], rtol=0, atol=0.02 * PS)


@pytest.mark.parametrize("case", ["missing", "lengths", "nan", "backwards", "short", "direction"])
def test_crossings_garbled_input_fails(case):
    t = sampled(1e-9)
    wave = np.sin(2 * np.pi * t / T)
    direction = "rising"
    if case == "missing":
        wave = None
    elif case == "lengths":
        wave = wave[:-1]
    elif case == "nan":
        wave[100] = np.nan
    elif case == "backwards":
        t[[100, 101]] = t[[101, 100]]
    elif case == "short":
        t, wave = t[:3], wave[:3]
    else:
        direction = "up"
    with pytest.raises(ValueError):
        ring_measure.crossings(t, wave, direction)


def test_phase_edges_in_ring_order():
    t = sampled(2e-9)
    # Q lags by a quarter period and 3 ps, so its falling edge comes first
    edges = ring_measure.phase_edges(t, *sine_pairs(t, q_lag=T / 4 + 3 * PS))
    starts = [edges[k][0] for k in range(4)]
    np.testing.assert_allclose(starts, FIRST + np.array([0, T / 4 + 3 * PS, T / 2,
                                                         3 * PS - T / 4]),
                               rtol=0, atol=1e-16)


# ----------------------------------------------------------------------------
# Segment period
# ----------------------------------------------------------------------------

def test_segment_period_takes_the_first_phase_after_settling():
    # After settle the Q falling edge comes first; only it holds two periods before end.
    t = sampled(2e-9)
    settle = FIRST + 3 * T / 4 - 10 * PS
    end = settle + 2 * T + 20 * PS
    period = ring_measure.segment_period(t, *stepped_pairs(t, np.full(8, T)), settle, end, "q")

    assert period == pytest.approx(T, abs=1e-17)


def test_segment_period_stops_at_the_end():
    t = sampled(4e-9)
    periods = np.concatenate((np.full(6, T), np.full(8, 200 * PS)))
    end = FIRST + 6 * T + T / 8
    period = ring_measure.segment_period(t, *stepped_pairs(t, periods), FIRST + T / 8, end, "end")

    assert period == pytest.approx(T, abs=1e-17)


@pytest.mark.parametrize("early, late", [(250, 252), (252, 250)])
def test_segment_period_drift_fails_either_way(early, late):
    t = sampled(3e-9)
    periods = np.concatenate((np.full(4, early * PS), np.full(4, late * PS)))
    with pytest.raises(SimulationError, match="drifts"):
        ring_measure.segment_period(t, *stepped_pairs(t, periods), FIRST - 10 * PS,
                                    FIRST + 8 * T, "drift")


@pytest.mark.parametrize("early, late", [(250, 251), (251, 250)])
def test_segment_period_drift_within_limit(early, late):
    t = sampled(3e-9)
    periods = np.concatenate((np.full(4, early * PS), np.full(4, late * PS)))
    period = ring_measure.segment_period(t, *stepped_pairs(t, periods), FIRST - 10 * PS,
                                         FIRST + 8 * 251 * PS + 10 * PS, "drift")

    assert period == pytest.approx(250.5 * PS, abs=0.01 * PS)


def test_segment_period_needs_its_periods():
    t = sampled(2e-9)
    pairs = sine_pairs(t)
    settle = FIRST + 10 * PS
    assert ring_measure.segment_period(t, *pairs, settle, settle + 2.25 * T, "two") == \
        pytest.approx(T, abs=1e-17)
    with pytest.raises(SimulationError, match="1 periods"):
        ring_measure.segment_period(t, *pairs, settle, settle + 2.2 * T, "short")
    with pytest.raises(SimulationError, match="fewer than 3"):
        ring_measure.segment_period(t, *pairs, settle, settle + 2.25 * T, "three", 3)
    with pytest.raises(ValueError):
        ring_measure.segment_period(t, *pairs, settle, settle + 2.25 * T, "one", 1)
    with pytest.raises(ValueError):
        ring_measure.segment_period(t, *pairs, settle, settle, "empty")


def test_segment_period_of_stopped_ring_fails():
    t = sampled(2e-9)
    high, low = np.full(t.size, VDD), np.zeros(t.size)
    with pytest.raises(SimulationError, match="0 periods"):
        ring_measure.segment_period(t, high, low, high, low, 0.5e-9, 2e-9, "stopped")


@pytest.mark.parametrize("weak", ["I", "Q"])
def test_segment_period_small_swing_fails(weak):
    # 0.14 V of differential swing against 0.19 V, half the top of plus
    t = sampled(2e-9)
    i, ib, q, qb = sine_pairs(t)
    squeezed = [VDD / 2 + (wave - VDD / 2) / 10 for wave in ((i, ib) if weak == "I" else (q, qb))]
    pairs = squeezed + [q, qb] if weak == "I" else [i, ib] + squeezed
    with pytest.raises(SimulationError, match=f"swing of {weak}"):
        ring_measure.segment_period(t, *pairs, FIRST, 2e-9, "weak")


@pytest.mark.parametrize("case", ["missing", "lengths", "nan"])
def test_segment_period_garbled_input_fails(case):
    t = sampled(2e-9)
    i, ib, q, qb = sine_pairs(t)
    if case == "missing":
        qb = None
    elif case == "lengths":
        q, qb = q[:-1], qb[:-1]
    else:
        ib[300] = np.nan
    with pytest.raises(ValueError):
        ring_measure.segment_period(t, i, ib, q, qb, FIRST, 2e-9, "garbled")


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
