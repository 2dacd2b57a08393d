# ----------------------------------------------------------------------------
# test_measure.py : known answers for the loop measurements
# ----------------------------------------------------------------------------
import struct
from pathlib import Path

import numpy as np
import pytest

from cirmo import measure, plots
from cirmo.spice import read_data

CASES = Path(__file__).resolve().parent / "cases"

PS     = 1e-12
T      = 250 * PS        # 4.0 GHz output
T_REF  = 16 * T          # 250 MHz reference
START  = 37 * PS         # first I edge
LEAD   = 45 * PS         # reference edge ahead of its injected I edge
VDD    = 0.7


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def edge_train(cycles, injected=None, period=T, per_ref=16):
    """Rising I edges on a regular grid, injected edge of cycle k moved by injected[k]."""
    edges = START + np.arange(cycles * per_ref) * period
    if injected is not None:
        edges[::per_ref] += np.asarray(injected, dtype=float)
    refs = START - LEAD + np.arange(cycles) * per_ref * period
    return edges, refs


def free_running(cycles, period):
    """Injected edges on the reference grid, the ring running at its own period between them."""
    edges = (START + np.arange(cycles)[:, None] * T_REF + np.arange(16) * period).ravel()
    refs = START - LEAD + np.arange(cycles) * T_REF
    return edges, refs


def modulated(cycles, amplitude, harmonic=1, theta=0.0, period=T, per_ref=16):
    """Edges whose phase in radians is amplitude*sin(2*pi*harmonic*n/per_ref + theta)."""
    n = np.arange(cycles * per_ref)
    phase = amplitude * np.sin(2 * np.pi * harmonic * n / per_ref + theta)
    return START + n * period + phase / (2 * np.pi) * period


def differential(rising, ramp=20 * PS, grid=7 * PS):
    """Piecewise-linear v(i) - v(ib) with 20 ps ramps centred on the rising times.

    Every corner of the ramps is a sample, so linear interpolation is exact.
    """
    centres = np.concatenate((rising, rising + T / 2))
    corners = np.concatenate((centres - ramp / 2, centres + ramp / 2))
    t = np.union1d(np.arange(0, rising[-1] + T, grid), corners)
    i = np.zeros_like(t)
    for centre in rising:
        i += VDD * np.clip((t - centre + ramp / 2) / ramp, 0, 1)
        i -= VDD * np.clip((t - centre - T / 2 + ramp / 2) / ramp, 0, 1)
    return t, i - (VDD - i)


GARBLED = {
    "empty":     ([], []),
    "lengths":   ([0, 1e-12, 2e-12], [0.1, -0.1]),
    "backwards": ([0, 2e-12, 1e-12], [-0.1, 0.1, 0.2]),
    "repeated":  ([0, 1e-12, 1e-12], [-0.1, 0.1, 0.2]),
    "nan_v":     ([0, 1e-12, 2e-12], [-0.1, np.nan, 0.2]),
    "nan_t":     ([0, np.nan, 2e-12], [-0.1, 0.1, 0.2]),
    "single":    ([0], [0.1]),
    "missing":   (None, None),
}


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_of_case_file():
    # ib ramps 4 ps behind i, so v(i) - v(ib) crosses 12 ps into each ramp
    data = read_data(CASES / "crossings_pwl.txt")
    rising = measure.crossings(data["time"], data["v(i)"] - data["v(ib)"], 0.0, "rising")
    falling = measure.crossings(data["time"], data["v(i)"] - data["v(ib)"], 0.0, "falling")

    np.testing.assert_allclose(rising, np.array([112, 362, 612]) * PS, rtol=0, atol=1e-18)
    np.testing.assert_allclose(falling, np.array([237, 487, 737]) * PS, rtol=0, atol=1e-18)


def test_crossings_swapped_pair_gives_falling_edges():
    data = read_data(CASES / "crossings_pwl.txt")
    swapped = measure.crossings(data["time"], data["v(ib)"] - data["v(i)"])

    np.testing.assert_allclose(swapped, np.array([237, 487, 737]) * PS, rtol=0, atol=1e-18)


def test_crossings_level():
    # v(i) alone reaches 0.35 V 10 ps into its 20 ps ramp
    data = read_data(CASES / "crossings_pwl.txt")
    rising = measure.crossings(data["time"], data["v(i)"], VDD / 2)

    np.testing.assert_allclose(rising, np.array([110, 360, 610]) * PS, rtol=0, atol=1e-18)


def test_crossings_of_sampled_sine():
    rng = np.random.default_rng(11)
    t = np.sort(rng.uniform(0, 4e-9, 4000))
    v = np.sin(2 * np.pi * t / T - 0.3)
    rising = measure.crossings(t, v)

    expected = (0.3 / (2 * np.pi) + np.arange(16)) * T
    expected = expected[(expected > t[0]) & (expected < t[-1])]
    np.testing.assert_allclose(rising, expected, rtol=0, atol=0.01 * PS)


def test_crossings_sample_on_level():
    rising = measure.crossings([0, 1e-12, 2e-12, 3e-12], [-1.0, 0.0, 1.0, 2.0])

    np.testing.assert_allclose(rising, [1e-12], rtol=0, atol=1e-24)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_crossings_garbled_input_fails(case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        measure.crossings(t, v)


def test_crossings_signed_direction():
    data = read_data(CASES / "crossings_pwl.txt")
    v = data["v(i)"] - data["v(ib)"]
    np.testing.assert_array_equal(measure.crossings(data["time"], v, 0.0, +1),
                                  measure.crossings(data["time"], v, 0.0, "rising"))
    np.testing.assert_array_equal(measure.crossings(data["time"], v, 0.0, -1),
                                  measure.crossings(data["time"], v, 0.0, "falling"))


def test_crossings_unknown_direction_fails():
    with pytest.raises(ValueError):
        measure.crossings([0, 1e-12], [-1, 1], 0.0, "up")


# ----------------------------------------------------------------------------
# Injected-edge error
# ----------------------------------------------------------------------------

def test_injected_errors_of_known_train():
    injected = np.array([0, 4, -6, 2.5, -2.5, 7, -0.5, 0, -9, 3]) * PS
    edges, refs = edge_train(injected.size, injected)
    errors, index = measure.injected_errors(edges, refs)

    np.testing.assert_array_equal(index, np.arange(1, injected.size))
    np.testing.assert_allclose(errors, injected[1:], rtol=0, atol=1e-17)


def test_injected_errors_after_the_last_edge_left_out():
    edges, refs = edge_train(6, np.full(6, 3 * PS))
    refs = np.append(refs, edges[-1] + 10 * PS)
    result = measure.injected_errors(edges, refs)

    np.testing.assert_array_equal(result.refs, [1, 2, 3, 4, 5])


@pytest.mark.parametrize("step, expected", [(+0.1 * PS, -1.6 * PS), (-0.1 * PS, +1.6 * PS)])
def test_injected_errors_sign_of_ring_frequency(step, expected):
    # A slow ring would place its own edge late, so the injected edge reads early.
    edges, refs = free_running(8, T + step)
    result = measure.injected_errors(edges, refs)

    np.testing.assert_allclose(result.errors, expected, rtol=0, atol=1e-17)


@pytest.mark.parametrize("offset, change", [(-1, -4 / 15), (-15, +2 / 15), (-16, 0.0)])
def test_injected_errors_fit_over_fifteen_edges(offset, change):
    # The line through 15 edges predicts the next with weight 4/15 on the last
    # and -2/15 on the first, and the edge before the window has none.
    delta = 3 * PS
    edges, refs = edge_train(10)
    edges[16 * 5 + offset] += delta
    result = measure.injected_errors(edges, refs)

    assert result.refs[4] == 5
    assert result.errors[4] == pytest.approx(change * delta, abs=1e-17)


def test_injected_errors_swapped_edge_moves_the_answer():
    delta = 5 * PS
    on_injected, refs = edge_train(10)
    on_injected[16 * 5] += delta
    on_next, _ = edge_train(10)
    on_next[16 * 5 + 1] += delta

    right = measure.injected_errors(on_injected, refs).errors
    wrong = measure.injected_errors(on_next, refs).errors
    assert right[4] == pytest.approx(delta, abs=1e-17)
    assert wrong[4] == pytest.approx(0.0, abs=1e-17)
    assert wrong[5] == pytest.approx(2 / 15 * delta, abs=1e-17)


def test_injected_errors_through_crossings():
    injected = np.array([0, -3, 5, -1, 8, -8]) * PS
    edges, refs = edge_train(injected.size, injected)
    t, v = differential(edges)
    result = measure.injected_errors(measure.crossings(t, v), refs)

    np.testing.assert_allclose(result.errors, injected[1:], rtol=0, atol=1e-16)


@pytest.mark.parametrize("case", ["empty_edges", "nan_edges", "swapped_edges", "swapped_refs",
                                  "missing_refs"])
def test_injected_errors_garbled_input_fails(case):
    edges, refs = edge_train(6)
    if case == "empty_edges":
        edges = []
    elif case == "nan_edges":
        edges[40] = np.nan
    elif case == "swapped_edges":
        edges[[40, 41]] = edges[[41, 40]]
    elif case == "swapped_refs":
        refs[[2, 3]] = refs[[3, 2]]
    else:
        refs = None
    with pytest.raises(ValueError):
        measure.injected_errors(edges, refs)


# ----------------------------------------------------------------------------
# Periods per reference cycle
# ----------------------------------------------------------------------------

def test_periods_of_locked_train():
    edges, refs = edge_train(8)
    periods = measure.periods_per_reference(edges, refs)

    np.testing.assert_array_equal(periods, np.full(7, 16))


@pytest.mark.parametrize("dropped, added", [(3 * 16 + 7, 5 * 16 + 2), (5 * 16 + 2, 3 * 16 + 7)])
def test_periods_slip_and_extra_edge(dropped, added):
    edges, refs = edge_train(8)
    extra = edges[added] + T / 2
    edges = np.sort(np.append(np.delete(edges, dropped), extra))
    periods = measure.periods_per_reference(edges, refs)

    expected = np.full(7, 16)
    expected[dropped // 16] -= 1
    expected[added // 16] += 1
    np.testing.assert_array_equal(periods, expected)


def test_periods_edge_on_reference_edge_closes_the_cycle():
    edges, refs = edge_train(4)
    refs[2] = edges[32]
    periods = measure.periods_per_reference(edges, refs)

    np.testing.assert_array_equal(periods, [16, 17, 15])


def test_periods_need_two_reference_edges():
    edges, refs = edge_train(4)
    with pytest.raises(ValueError):
        measure.periods_per_reference(edges, refs[:1])
    with pytest.raises(ValueError):
        measure.periods_per_reference(edges[::-1], refs)


# ----------------------------------------------------------------------------
# Locked cycles
# ----------------------------------------------------------------------------

def clean_cycles(count=40):
    errors = np.linspace(-4, 4, count) * PS
    return errors, np.full(count, 16), np.zeros(count, dtype=bool)


def test_locked_refs_whole_run():
    errors, periods, misses = clean_cycles()
    assert measure.locked_refs(errors, periods, misses) == 40


@pytest.mark.parametrize("position", [0, 7, 23, 38, 39])
@pytest.mark.parametrize("fault", ["error_high", "error_low", "slip", "extra", "miss"])
def test_locked_refs_bad_cycle_positions(position, fault):
    errors, periods, misses = clean_cycles()
    if fault == "error_high":
        errors[position] = 10.5 * PS
    elif fault == "error_low":
        errors[position] = -10.5 * PS
    elif fault == "slip":
        periods[position] = 15
    elif fault == "extra":
        periods[position] = 17
    else:
        misses[position] = True

    assert measure.locked_refs(errors, periods, misses) == 39 - position


@pytest.mark.parametrize("first, second", [(5, 30), (30, 5)])
def test_locked_refs_latest_fault_counts(first, second):
    errors, periods, misses = clean_cycles()
    errors[first] = 25 * PS
    periods[second] = 15

    assert measure.locked_refs(errors, periods, misses) == 39 - max(first, second)


def test_locked_refs_band_edge():
    errors, periods, misses = clean_cycles()
    errors[-1] = -10 * PS
    assert measure.locked_refs(errors, periods, misses) == 40
    errors[-1] = 10.01 * PS
    assert measure.locked_refs(errors, periods, misses) == 0


@pytest.mark.parametrize("case", ["lengths", "nan", "empty", "missing"])
def test_locked_refs_garbled_input_fails(case):
    errors, periods, misses = clean_cycles()
    if case == "lengths":
        periods = periods[:-1]
    elif case == "nan":
        errors[3] = np.nan
    elif case == "empty":
        errors, periods, misses = [], [], []
    else:
        misses = None
    with pytest.raises(ValueError):
        measure.locked_refs(errors, periods, misses)


# ----------------------------------------------------------------------------
# Static error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1])
def test_static_error_of_last_cycles(sign):
    # Thirty-two cycles alternating 4 and -1 ps average 1.5 ps, and the acquisition
    # ahead is ignored.  Run backwards, the window holds all eight acquisition
    # cycles (116 ps) and twelve pairs (36 ps), so it reads 152/32 ps.
    acquisition = np.linspace(18, 11, 8) * PS
    settled = np.tile([4.0, -1.0], 16) * PS
    errors = sign * np.concatenate((acquisition, settled))

    assert measure.static_error(errors) == pytest.approx(1.5 * PS, abs=1e-18)
    assert measure.static_error(errors[::-1]) == pytest.approx(152 / 32 * PS, abs=1e-18)


def test_static_error_needs_thirty_two_cycles():
    with pytest.raises(ValueError):
        measure.static_error(np.full(31, 2 * PS))
    with pytest.raises(ValueError):
        measure.static_error(np.append(np.full(32, 2 * PS), np.nan))
    with pytest.raises(ValueError):
        measure.static_error(None)


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.005, 0.01, 0.02, 0.04])
@pytest.mark.parametrize("theta", [0.0, 1.0, 2.5])
def test_spur_of_sinusoidal_phase(amplitude, theta):
    edges = modulated(32, amplitude, theta=theta)
    assert measure.spur_dbc(edges, T_REF) == pytest.approx(20 * np.log10(amplitude / 2), abs=1e-9)


def test_spur_with_frequency_offset_and_start_phase():
    period = 249.9 * PS
    edges = modulated(40, 0.02, theta=0.7, period=period)[5:] + 1.234e-6
    assert measure.spur_dbc(edges, 16 * period) == pytest.approx(20 * np.log10(0.01), abs=1e-9)


def test_spur_ignores_harmonics_and_earlier_cycles():
    harmonic = modulated(32, 0.03, harmonic=2) - modulated(32, 0.0)
    edges = modulated(32, 0.01) + harmonic
    assert measure.spur_dbc(edges, T_REF) == pytest.approx(20 * np.log10(0.005), abs=1e-9)

    acquisition = modulated(40, 0.3)[:8 * 16]
    settled = modulated(32, 0.01) + 8 * T_REF
    edges = np.concatenate((acquisition, settled))
    assert measure.spur_dbc(edges, T_REF) == pytest.approx(20 * np.log10(0.005), abs=1e-9)


def test_spur_of_sawtooth():
    # The ring gains d on every edge and the injected edge takes it back, so the
    # phase is a sawtooth s*m over the edges m = 0..M-1 of each reference cycle,
    # with s = 2*pi*d/T.  With w = exp(-2j*pi/M) and w**M = 1, the geometric
    # series gives sum(m*w**m) = M/(w - 1), so the bin at f_ref has
    # A = (2/M)*s*M/|w - 1| = s/sin(pi/M).  The continuous series s*M/pi sits
    # 0.056 dB higher at M = 16, and e/T with e = M*d is the same figure.
    d = 0.2 * PS
    per_ref = 16
    n = np.arange(32 * per_ref)
    edges = START + n * T + d * (n % per_ref)
    slope = 2 * np.pi * d / T
    amplitude = slope / np.sin(np.pi / per_ref)

    spur = measure.spur_dbc(edges, T_REF)
    assert spur == pytest.approx(20 * np.log10(amplitude / 2), abs=1e-9)
    assert abs(spur - 20 * np.log10(slope * per_ref / np.pi / 2)) > 0.05
    assert spur == pytest.approx(20 * np.log10(per_ref * d / T), abs=0.1)


def test_spur_of_clean_train_is_far_down():
    edges, _ = edge_train(32)
    assert measure.spur_dbc(edges, T_REF) < -200


@pytest.mark.parametrize("case", ["short", "nan", "swapped", "ref_period", "zero", "negative",
                                  "missing"])
def test_spur_garbled_input_fails(case):
    edges = modulated(32, 0.01)
    ref_period = T_REF
    if case == "short":
        edges = edges[1:]
    elif case == "nan":
        edges[100] = np.nan
    elif case == "swapped":
        edges[[100, 101]] = edges[[101, 100]]
    elif case == "ref_period":
        ref_period = 3.9e-9
    elif case == "zero":
        ref_period = 0.0
    elif case == "negative":
        ref_period = -T_REF
    else:
        edges = None
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, ref_period)


# ----------------------------------------------------------------------------
# Monitor count
# ----------------------------------------------------------------------------

def prescaled(f_out, stop, offset=0.3e-9):
    return offset + np.arange(int((stop - offset) * f_out / 8) + 1) * 8 / f_out


REF_EDGES = 0.1e-9 + np.arange(70) * T_REF


@pytest.mark.parametrize("f_out, expected", [(4.0e9, 128), (3.875e9, 124), (4.125e9, 132)])
def test_monitor_count(f_out, expected):
    pre_clk = prescaled(f_out, REF_EDGES[-1] + 5e-9)
    assert measure.monitor_count(pre_clk, REF_EDGES) == expected


def test_monitor_count_window():
    pre_clk = prescaled(4.0e9, REF_EDGES[-1] + 5e-9)
    assert measure.monitor_count(pre_clk, REF_EDGES, window=32) == 64


def test_monitor_count_edges_on_reference_edges():
    pre_clk = np.arange(150) * 2e-9
    ref_edges = np.arange(70) * 4e-9
    assert measure.monitor_count(pre_clk, ref_edges) == 128


def test_monitor_count_ignores_cycles_before_the_window():
    pre_clk = prescaled(4.0e9, REF_EDGES[-1] + 5e-9)
    burst = REF_EDGES[2] + (np.arange(19) + 0.5) * 0.1e-9
    pre_clk = np.sort(np.concatenate((pre_clk, burst)))
    assert measure.monitor_count(pre_clk, REF_EDGES) == 128


@pytest.mark.parametrize("case", ["short_refs", "empty", "nan", "swapped"])
def test_monitor_count_garbled_input_fails(case):
    pre_clk = prescaled(4.0e9, REF_EDGES[-1] + 5e-9)
    ref_edges = REF_EDGES.copy()
    if case == "short_refs":
        ref_edges = ref_edges[-64:]
    elif case == "empty":
        pre_clk = []
    elif case == "nan":
        pre_clk[50] = np.nan
    else:
        pre_clk[[50, 51]] = pre_clk[[51, 50]]
    with pytest.raises(ValueError):
        measure.monitor_count(pre_clk, ref_edges)


# ----------------------------------------------------------------------------
# Average power
# ----------------------------------------------------------------------------

TIME = np.arange(0, 100.5, 0.5) * 1e-9


def test_power_of_constant_current():
    current = np.full(TIME.size, 10e-3)
    assert measure.average_power_mw(TIME, current, VDD, 10e-9, 90e-9) == pytest.approx(7.0, rel=1e-12)
    assert measure.average_power_mw(TIME, current, 0.665, 10e-9, 90e-9) == pytest.approx(6.65, rel=1e-12)


def test_power_of_ramp_between_samples():
    # The mean of a linear current is its value at the middle of the window.
    current = 5e-3 + 10e-3 * TIME / 100e-9
    start, stop = 20.3e-9, 60.45e-9
    expected = VDD * (5e-3 + 10e-3 * (start + stop) / 2 / 100e-9) * 1e3
    assert measure.average_power_mw(TIME, current, VDD, start, stop) == pytest.approx(expected, rel=1e-12)
    assert measure.average_power_mw(TIME, current, VDD, 60e-9, 100e-9) > \
        measure.average_power_mw(TIME, current, VDD, 0, 40e-9)


def test_power_ripple_over_whole_cycles_averages_out():
    t = np.arange(0, 40.001, 0.05) * 1e-9
    current = 10e-3 + 5e-3 * np.sin(2 * np.pi * t / T_REF)
    assert measure.average_power_mw(t, current, VDD, 0, 40e-9) == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("case", ["ngspice_sign", "outside", "reversed", "lengths", "nan", "vdd",
                                  "missing"])
def test_power_garbled_input_fails(case):
    t, current, vdd, start, stop = TIME, np.full(TIME.size, 10e-3), VDD, 10e-9, 90e-9
    if case == "ngspice_sign":
        current = -current
    elif case == "outside":
        stop = 120e-9
    elif case == "reversed":
        start, stop = stop, start
    elif case == "lengths":
        current = current[:-1]
    elif case == "nan":
        current = current.copy()
        current[7] = np.nan
    elif case == "vdd":
        vdd = 0.0
    else:
        current = None
    with pytest.raises(ValueError):
        measure.average_power_mw(t, current, vdd, start, stop)


# ----------------------------------------------------------------------------
# Lock-transient plot
# ----------------------------------------------------------------------------

def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_lock_transient_png(tmp_path):
    cycles = np.arange(60)
    errors = measure.EdgeErrors(18 * PS * np.exp(-cycles / 9) * np.cos(cycles / 3), cycles + 1)
    path = plots.lock_transient(errors, tmp_path / "plots" / "loop_tt.png", "loop tt")

    assert png_size(path) == (640, 400)
    assert path.stat().st_size < 100_000


def test_lock_transient_plain_list(tmp_path):
    path = plots.lock_transient([12 * PS, 6 * PS, -2 * PS, 1 * PS], tmp_path / "plain.png", "plain")
    assert png_size(path) == (640, 400)


@pytest.mark.parametrize("errors", [[], [1 * PS, np.nan], [12.0, 6.0, -2.0],
                                    measure.EdgeErrors(np.zeros(4), np.arange(3))])
def test_lock_transient_garbled_input_fails(tmp_path, errors):
    with pytest.raises(ValueError):
        plots.lock_transient(errors, tmp_path / "bad.png", "bad")


# ----------------------------------------------------------------------------
# Free periods, own offsets and correction signs
# ----------------------------------------------------------------------------

def injected_train(periods, ref_period=4e-9, first=1e-9, jump=0.0):
    """I edges of a ring whose free period in cycle k is periods[k], injected on each reference."""
    refs = first + ref_period * np.arange(len(periods) + 1)
    edges = [refs[0] - 15 * periods[0] + periods[0] * np.arange(15)]
    for ref, period in zip(refs[:-1], periods):
        edges.append(ref + jump + period * np.arange(16))
    return np.concatenate(edges), refs


def test_free_periods_read_each_cycle():
    periods = [250e-12, 251e-12, 249.5e-12]
    edges, refs = injected_train(periods)
    found = measure.free_periods(edges, refs)
    assert list(found.refs) == [0, 1, 2]
    # the edges ahead of reference k belong to cycle k - 1 (the first to the lead-in)
    assert found.errors == pytest.approx([250e-12, 250e-12, 251e-12], rel=1e-9)


def test_own_offsets_of_a_known_lead_and_lag():
    period = 250e-12
    edges = 1e-9 + period * np.arange(40)
    times = np.array([edges[20] + 7e-12, edges[36] - 5e-12])
    # the window moves the edge it holds, which the prediction leaves out
    moved = edges.copy()
    moved[[20, 36]] += [3e-12, -4e-12]
    found = measure.own_offsets(moved, times)
    assert list(found.refs) == [0, 1]
    assert found.errors == pytest.approx([7e-12, -5e-12], abs=1e-16)


def test_own_offsets_leave_out_times_without_enough_edges():
    edges = 1e-9 + 250e-12 * np.arange(20)
    found = measure.own_offsets(edges, np.array([edges[3], edges[18] + 1e-12]))
    assert list(found.refs) == [1]


def test_correction_signs_follow_the_decisions():
    periods = np.array([250.0, 250.1, 250.0, 249.9, 250.0]) * 1e-12
    refs = np.arange(1, 6)
    # early lengthens the next period, late shortens it
    assert measure.correction_signs(periods, refs, [1, 0, 0, 1, 1]) == (4, 4)
    assert measure.correction_signs(periods, refs, [0, 1, 1, 0, 0]) == (0, 4)
    assert measure.correction_signs(periods[[0, 1, 3, 4]], refs[[0, 1, 3, 4]],
                                    [1, 0, 1, 1]) == (2, 2)


@pytest.mark.parametrize("periods, refs, decisions", [
    ([1.0, 2.0], [1, 2], [1]),
    ([1.0, 2.0], [1, 2], [1, 2]),
    ([1.0, 2.0], [2, 1], [1, 0]),
    ([1.0, 2.0], [1, 3], [1, 0]),
    (None, [1, 2], [1, 0]),
])
def test_garbled_correction_input_fails(periods, refs, decisions):
    with pytest.raises(ValueError):
        measure.correction_signs(periods, refs, decisions)


def test_decisions_split_by_one_lateness():
    lateness = np.array([-3, -1, 2, 4, -2, 5]) * 1e-12
    decisions = np.array([0, 0, 1, 1, 0, 1])
    faults, threshold = measure.decision_split(lateness, decisions)
    assert faults == 0
    assert threshold == pytest.approx(0.5e-12)
    # one early decision below the late ones, in either order of the input
    decisions = np.array([1, 0, 1, 1, 0, 1])
    assert measure.decision_split(lateness, decisions)[0] == 1
    assert measure.decision_split(lateness[::-1], decisions[::-1])[0] == 1
    # swapped signs break every decision's order but the best threshold's ends
    assert measure.decision_split(lateness, 1 - np.array([0, 0, 1, 1, 0, 1]))[0] == 3


def test_alike_decisions_have_no_threshold():
    assert measure.decision_split(np.array([1e-12, 2e-12]), np.array([1, 1])) == (0, None)


@pytest.mark.parametrize("lateness, decisions", [
    ([1e-12, 2e-12], [1]),
    ([1e-12, 2e-12], [1, 2]),
    (None, [1, 0]),
])
def test_garbled_split_input_fails(lateness, decisions):
    with pytest.raises(ValueError):
        measure.decision_split(lateness, decisions)
