# ----------------------------------------------------------------------------
# test_injection.py : known answers for the injection measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import injection, spice, tuning

PS    = 1e-12
T     = 250 * PS
DELAY = 120 * PS


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def injected_train(errors, slope, delay=DELAY, period=T):
    """I edges and reference edges whose injections follow delay + slope * e_k.

    The ring runs at its own period between injections, so the fit through the
    15 edges ahead of each injected edge predicts it exactly."""
    edges, refs = list(37 * PS + np.arange(16) * period), []
    for error in errors:
        injected = edges[-1] + period + error
        refs.append(injected - delay - slope * error)
        edges += list(injected + np.arange(16) * period)
    return np.array(edges), np.array(refs)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def test_transfer_points_give_back_errors_and_delays():
    errors = np.array([-15, -8, -4, -2, 0, 2, 4, 8, 15]) * PS
    edges, refs = injected_train(errors, 0.25)
    points = injection.transfer_points(edges, refs)
    assert list(points.refs) == list(range(9))
    assert points.errors == pytest.approx(errors, abs=1e-16)
    assert points.delays == pytest.approx(DELAY + 0.25 * errors, abs=1e-16)


@pytest.mark.parametrize("slope", [0.0, 0.25, -0.4, 1.3])
def test_known_slope_between_neighbours(slope):
    errors = np.array([4, -15, 0, 15, -2, 8, -8, 2, -4]) * PS
    edges, refs = injected_train(errors, slope)
    points = injection.transfer_points(edges, refs)
    slopes = injection.neighbour_slopes(points.errors, points.delays)
    assert slopes.size == 8
    assert slopes == pytest.approx(np.full(8, slope), abs=1e-6)
    assert injection.fitted_slope(points.errors, points.delays) == pytest.approx(slope, abs=1e-6)


def test_neighbours_are_taken_in_order_of_error():
    # a kink at e = 0: slope 0.1 below, 0.6 above
    errors = np.array([5, -10, 10, 0, -5]) * PS
    delays = DELAY + np.where(errors < 0, 0.1 * errors, 0.6 * errors)
    slopes = injection.neighbour_slopes(errors, delays)
    assert slopes == pytest.approx([0.1, 0.1, 0.6, 0.6])
    assert injection.largest_magnitude(slopes) == pytest.approx(0.6)


def test_equal_errors_have_no_slope():
    with pytest.raises(ValueError, match="same error"):
        injection.neighbour_slopes([1 * PS, 1 * PS, 2 * PS], [0, 1 * PS, 2 * PS])
    with pytest.raises(ValueError, match="same error"):
        injection.fitted_slope([1 * PS, 1 * PS], [0, 1 * PS])


# ----------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([0.2, -0.7], -0.7),
    ([-0.7, 0.2], -0.7),
    ([0.35, 0.1], 0.35),
    ([0.1, 0.35], 0.35),
    ([-0.05, -0.4, 0.3], -0.4),
    ([0.3, -0.4, -0.05], -0.4),
])
def test_largest_magnitude_in_both_orders(values, worst):
    assert injection.largest_magnitude(values) == pytest.approx(worst)


def test_largest_magnitude_starts_from_the_first_value():
    # a single failing value is its own worst, never a passing default
    assert injection.largest_magnitude([1.7]) == pytest.approx(1.7)
    assert injection.largest_magnitude([-0.9]) == pytest.approx(-0.9)
    assert injection.largest_magnitude([0.5, -0.5]) == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Edge shifts and windows
# ----------------------------------------------------------------------------

def test_same_edge_counts_from_the_start():
    edges = 1e-9 + np.arange(20) * T
    moved_edges = edges.copy()
    moved_edges[7:] += 0.4 * T
    moved = moved_edges[7]
    # the nearest edge would be edge 8, the same edge is edge 7
    assert injection.same_edge(edges, moved_edges, moved, 0.9e-9, T / 2) == pytest.approx(edges[7])
    assert injection.same_edge(edges, moved_edges, moved, 1.5e-9, T / 2) == pytest.approx(edges[7])
    with pytest.raises(ValueError, match="more than"):
        injection.same_edge(edges, moved_edges, moved, 0.9e-9, T / 4)
    with pytest.raises(ValueError, match="not one of"):
        injection.same_edge(edges, moved_edges, moved + PS, 0.9e-9, T / 2)
    with pytest.raises(ValueError, match="missing"):
        injection.same_edge(edges[:5], moved_edges, moved, 0.9e-9, T / 2)


def test_windows_pair_rises_with_falls():
    rises = np.array([1.0, 5.0, 9.0]) * 1e-9
    falls = np.array([0.5, 1.1, 5.1, 9.1]) * 1e-9
    assert injection.windows(rises, falls) == pytest.approx(
        np.array([[1.0, 1.1], [5.0, 5.1], [9.0, 9.1]]) * 1e-9)
    # a record that ends inside the last window drops it
    assert injection.windows(rises, falls[:-1]).shape == (2, 2)


def test_inside_needs_exactly_one_edge():
    edges = np.array([1.0, 2.0, 3.0])
    assert injection.inside(edges, 1.5, 2.5) == 2.0
    with pytest.raises(ValueError, match="holds 2 edges"):
        injection.inside(edges, 0.5, 2.5)
    with pytest.raises(ValueError, match="holds 0 edges"):
        injection.inside(edges, 3.5, 4.5)


def test_gaps_are_signed_to_the_nearest_crossing():
    crossings = np.array([100, 225, 350]) * PS
    events = np.array([160, 215, 400]) * PS
    assert injection.gaps(events, crossings) == pytest.approx(np.array([60, -10, 50]) * PS)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

GARBLED = {
    "missing":   None,
    "empty":     [],
    "nan":       [0.0, np.nan, 2e-9],
    "backwards": [0.0, 2e-9, 1e-9],
    "matrix":    [[0.0, 1e-9], [2e-9, 3e-9]],
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_edges_fail(case):
    edges, refs = injected_train(np.zeros(3), 0.0)
    with pytest.raises(ValueError):
        injection.transfer_points(GARBLED[case], refs)
    with pytest.raises(ValueError):
        injection.transfer_points(edges, GARBLED[case])
    with pytest.raises(ValueError):
        injection.same_edge(GARBLED[case], edges, edges[3], 0.0, T)
    with pytest.raises(ValueError):
        injection.same_edge(edges, GARBLED[case], edges[3], 0.0, T)
    with pytest.raises(ValueError):
        injection.gaps([1e-9], GARBLED[case])


def test_mismatched_or_single_points_fail():
    with pytest.raises(ValueError, match="errors for"):
        injection.neighbour_slopes([0, 1 * PS, 2 * PS], [0, 1 * PS])
    with pytest.raises(ValueError):
        injection.neighbour_slopes([1 * PS], [DELAY])
    with pytest.raises(ValueError):
        injection.largest_magnitude([])
    with pytest.raises(ValueError):
        injection.largest_magnitude([0.1, np.nan])


def test_no_injection_with_a_full_fit_fails():
    edges, refs = injected_train(np.zeros(2), 0.0)
    # reference edges ahead of the fifteenth I edge have no prediction
    points = injection.transfer_points(edges, refs[:1] - 10 * T)
    assert points.refs.size == 0
    with pytest.raises(ValueError):
        injection.neighbour_slopes(points.errors, points.delays)


def test_window_without_a_closing_fails():
    with pytest.raises(ValueError, match="no window closes"):
        injection.windows([5e-9], [1e-9, 2e-9])
    with pytest.raises(ValueError, match="missing"):
        injection.windows(None, [1e-9])


# ----------------------------------------------------------------------------
# Band and fine search
# ----------------------------------------------------------------------------

def ring_model(base=2.3e9, step=0.07e9, gain=1.6e9, bend=-1.0e9):
    """Monotone bands with a slightly compressed fine curve, in Hz."""
    calls = []

    def frequency(code, vfine):
        calls.append((code, round(vfine, 5)))
        x = vfine - tuning.FINE_MID
        return base + step * code + gain * x + bend * x * x

    return frequency, calls


@pytest.mark.parametrize("target", [2.8e9, 4.0e9, 4.4e9])
def test_search_lands_within_tolerance(target):
    frequency, calls = ring_model()
    found = tuning.search(frequency, target)
    expected_code = int((target - 2.3e9) // 0.07e9)
    assert found.code == expected_code
    assert abs(frequency(found.code, found.vfine) / target - 1) <= tuning.TOLERANCE
    assert tuning.FINE_LOW <= found.vfine <= tuning.FINE_HIGH
    assert found.gain == pytest.approx(1.6e9, rel=0.15)
    # five codes at mid fine, then at most four fine points
    assert len(calls) <= 5 + 4 + 1


def test_search_below_every_band_uses_code_zero():
    frequency, _ = ring_model()
    found = tuning.search(frequency, 2.25e9)
    assert found.code == 0
    assert found.vfine < tuning.FINE_MID


def test_search_out_of_fine_span_fails():
    frequency, _ = ring_model()
    with pytest.raises(spice.SimulationError, match="outside"):
        tuning.search(frequency, 1.5e9)


def test_search_with_a_falling_fine_curve_fails():
    frequency, _ = ring_model(gain=-1.6e9, bend=0.0)
    with pytest.raises(spice.SimulationError, match="not positive"):
        tuning.search(frequency, 4.0e9)


def test_find_setting_rejects_a_target_that_is_no_ring_frequency():
    with pytest.raises(ValueError):
        tuning.find_setting(None, 250e6)


# ----------------------------------------------------------------------------
# Injections that are not
# ----------------------------------------------------------------------------

def test_held_marks_times_inside_windows():
    windows = [[1.0, 2.0], [5.0, 6.0]]
    assert list(injection.held([1.5, 3.0, 5.9, 6.0], windows)) == [True, False, True, False]
    with pytest.raises(ValueError, match="pairs"):
        injection.held([1.5], [1.0, 2.0])


def test_injection_faults_name_a_stall_and_a_miss():
    periods = [16, 16, 9, 16, 16]
    faults = injection.injection_faults([1, 2, 3, 4], periods, [True, True, True, False])
    assert faults[0] == "" and faults[1] == ""
    assert "9 output periods" in faults[2]
    assert "outside every window" in faults[3]


def test_injection_faults_refuse_garbled_input():
    with pytest.raises(ValueError):
        injection.injection_faults([0, 1], [16, 16], [True, True])
    with pytest.raises(ValueError):
        injection.injection_faults([1, 2], [16], [True, True])
    with pytest.raises(ValueError):
        injection.injection_faults([1, 2], [16, 16, 16], [True])
    with pytest.raises(ValueError):
        injection.injection_faults([1], None, [True])


# ----------------------------------------------------------------------------
# Ring probes shared by the three searches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("targets", [(2.8e9, 4.0e9, 4.4e9), (4.4e9, 2.8e9, 4.0e9)])
def test_shared_probes_give_each_search_its_own_answer(targets):
    frequency, calls = ring_model()
    alone = {}
    for target in targets:
        alone[target] = tuning.search(frequency, target)
    separate = len(calls)

    frequency, calls = ring_model()
    probes = injection.Probes(frequency)
    for target in targets:
        assert tuning.search(probes.frequency, target) == alone[target]
    assert len(calls) == probes.runs == len(set(calls))
    # code 16 at mid fine is probed by every search
    assert probes.runs <= separate - 2


def test_probes_measure_a_point_once_across_threads():
    import threading
    import time

    count = []

    def slow(code, vfine):
        count.append((code, vfine))
        time.sleep(0.05)
        return 4e9 + code

    probes = injection.Probes(slow)
    workers = [threading.Thread(target=probes.frequency, args=(16, 0.35)) for _ in range(4)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert count == [(16, 0.35)]
    assert probes.frequency(16, 0.350001) == 4e9 + 16
    assert probes.runs == 1


def test_a_failed_probe_is_measured_again():
    attempts = []

    def flaky(code, vfine):
        attempts.append(code)
        if len(attempts) == 1:
            raise spice.SimulationError("the ring does not oscillate")
        return 3e9

    probes = injection.Probes(flaky)
    with pytest.raises(spice.SimulationError):
        probes.frequency(3, 0.35)
    assert probes.frequency(3, 0.35) == 3e9
    assert attempts == [3, 3]
    assert probes.runs == 1


def test_shared_probe_is_the_deck_and_measure_of_find_setting(monkeypatch, tmp_path):
    import re

    frequency, _ = ring_model()
    decks = []

    def fake_run(corner, name, body, tstop=None, save=()):
        code, vfine = re.search(r"c(\d+)_v([0-9.]+)$", name).groups()
        decks.append(body)
        period = 1 / frequency(int(code), float(vfine))
        time = np.arange(0, tstop, 1 * PS)
        swing = 0.35 * np.sin(2 * np.pi * time / period)
        return spice.Run("", {}, {"time": time, "v(i)": 0.35 + swing, "v(ib)": 0.35 - swing})

    monkeypatch.setattr(spice, "run", fake_run)
    corner = spice.Corner("tt", 0.7, 25, tmp_path, tmp_path, tmp_path)
    found = tuning.find_setting(corner, 4.0e9)
    alone = list(decks)
    decks.clear()
    probes = injection.Probes(lambda code, vfine: tuning.ring_frequency(corner, code, vfine))
    assert tuning.search(probes.frequency, 4.0e9) == found
    assert decks == alone
