# ----------------------------------------------------------------------------
# test_model.py : known answers of the loop model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from cirmo import model

REF = 250e6


def law(code, v):
    return 2.6e9 * math.exp(0.03 * code) * (1 + 0.4 * (v - model.FINE_MID))


def parameters(**changes):
    values = dict(corner="tt", ring_table=model.ring_table(law), resistor=500.0,
                  c_series=2.2e-12, c_shunt=0.22e-12, acquisition_up=0.46e-3,
                  acquisition_down=-0.46e-3, tracking_up=0.058e-3, tracking_down=-0.058e-3,
                  pump_delay=0.5e-9, detector_offset=0.0, detector_noise=0.3e-12,
                  transfer_slope=0.0, injection_offset=0.0, window_shift=0.0,
                  reference_jitter=0.1e-12,
                  ring_white=0.1e-12, ring_flicker=0.0, fine_white=0.0, fine_flicker=0.0)
    values.update(changes)
    return model.Parameters(**values)


def flat(frequency_hz):
    """A ring table at one frequency over the whole fine span, but for a tiny slope."""
    return tuple((frequency_hz, 1e3, 0.0) for _ in range(model.CODES))


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_filter_packet_matches_network():
    r, c1, c2 = 500.0, 2.2e-12, 0.22e-12
    charge, width, after = 1.0e-15, 5e-12, 1.0e-9

    def network(t, v):
        current = charge / width if t < width else 0.0
        out, series = v
        flow = (out - series) / r
        return [(current - flow) / c2, flow / c1]

    solved = solve_ivp(network, (0, width + after), [0.3, 0.3], max_step=0.2e-12, rtol=1e-9,
                       atol=1e-12)
    out, series = 0.3 + charge / c2, 0.3
    out, series, _ = model.filter_step(out, series, r, c1, c2, after + width / 2)
    assert out == pytest.approx(solved.y[0, -1], abs=2e-6)
    assert series == pytest.approx(solved.y[1, -1], abs=2e-6)
    assert out == pytest.approx(0.3 + charge / (c1 + c2), rel=1e-3)


def test_filter_mean_matches_integral():
    r, c1, c2 = 500.0, 2.2e-12, 0.22e-12
    dt = 0.25e-9
    t = np.linspace(0, dt, 20001)
    tau = r * c1 * c2 / (c1 + c2)
    shared = (c1 * 0.30 + c2 * 0.31) / (c1 + c2)
    curve = shared + c1 / (c1 + c2) * 0.01 * np.exp(-t / tau)
    _, _, mean = model.filter_step(0.31, 0.30, r, c1, c2, dt)
    assert mean == pytest.approx(np.trapezoid(curve, t) / dt, rel=1e-6)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_noiseless_loop_settles_to_dither_of_one_step():
    p = parameters()
    loop, first = model.locked_loop(p, REF, 400, sources=())
    lateness = loop.records[first:loop.cycle + 1, model.R_LATENESS]
    code, vfine = model.tuning(p, 16 * REF)
    gain = (model.frequency(p.table(), code, vfine + 1e-3)
            - model.frequency(p.table(), code, vfine - 1e-3)) / 2e-3
    step = 16 * gain * p.tracking_up / (16 * REF) ** 2
    assert np.ptp(lateness) <= 3 * step
    assert np.ptp(lateness) >= 0.5 * step
    assert abs(lateness.mean()) <= step
    decisions = loop.records[first:loop.cycle + 1, model.R_DECISION]
    assert 0.3 < np.mean(decisions > 0) < 0.7


def test_detector_offset_moves_the_lock_point():
    offset = 3e-12
    loop, first = model.locked_loop(parameters(detector_offset=offset), REF, 400, sources=())
    lateness = loop.records[first:loop.cycle + 1, model.R_LATENESS]
    assert lateness.mean() == pytest.approx(-offset, abs=0.3e-12)


def test_cold_start_locks_at_three_references():
    for ref in (175e6, 250e6, 275e6):
        loop = model.Loop(parameters(), model.reference_train(ref, 3000), seed=3)
        outcome = model.Controller(loop).cold_start(hold=400)
        assert not outcome.search_fail
        assert model.lock_time(loop, outcome) is not None
        assert model.false_lock_cycles(loop, outcome, ref) == 0
        assert set(outcome.monitor) == {128}


# ----------------------------------------------------------------------------
# Lock window
# ----------------------------------------------------------------------------

def records_of(errors, injected=None):
    records = np.zeros((len(errors), model.RECORDS))
    records[:, model.R_ERROR] = errors
    records[:, model.R_INJECTED] = 1 if injected is None else injected
    return records


def test_mean_error_takes_the_cycle_and_the_fifteen_before():
    errors = np.zeros(40)
    errors[20] = 16e-12
    means = model.mean_error(records_of(errors), 40)
    assert np.all(np.isnan(means[:15]))
    assert means[19] == 0
    assert means[20:36] == pytest.approx(np.full(16, 1e-12))
    assert means[36] == 0
    ramp = np.arange(40) * 1e-12
    assert model.mean_error(records_of(ramp), 40)[30] == pytest.approx(22.5e-12)
    # a cycle without an injected edge voids the 16 means that hold it
    gap = np.ones(40)
    gap[25] = 0
    means = model.mean_error(records_of(np.full(40, 2e-12), gap), 40)
    assert np.all(np.isnan(means[25:41]))
    assert means[24] == pytest.approx(2e-12)
    assert model.mean_error(records_of(errors), 10).size == 10


def test_locked_cycles_hold_the_mean_to_the_window():
    errors = np.full(64, 9e-12)
    errors[40:] = -11e-12
    records = records_of(errors)
    records[:, model.R_EDGES] = 16
    records[50, model.R_MISS] = 1
    records[30, model.R_EDGES] = 17
    locked = model.locked_cycles(records, np.ones(64, dtype=bool))
    assert not locked[:15].any()
    assert locked[15:30].all() and not locked[30] and locked[31:44].all()
    # 15 cycles at -11 ps and one at +9 ps still average -9.75 ps
    assert locked[40:50].all() and not locked[50] and locked[51:55].all()
    assert not locked[55:].any()


def settled(offset, seed=4):
    p = parameters(detector_offset=offset)
    code, vfine = model.tuning(p, 16 * REF)
    loop = model.Loop(p, model.reference_train(REF, 1200), seed=seed)
    outcome = model.Controller(loop).residual_start(code, vfine, hold=600)
    return loop, outcome


def test_loop_settled_twenty_ps_off_is_not_locked():
    loop, outcome = settled(20e-12)
    assert outcome.locked_flags[-1]
    means = model.mean_error(loop.records, loop.cycle + 1)[-200:]
    assert means == pytest.approx(np.full(200, 20e-12), abs=2e-12)
    assert model.lock_time(loop, outcome) is None


def test_loop_settled_inside_the_window_is_locked():
    for offset in (0.0, -6e-12):
        loop, outcome = settled(offset)
        means = model.mean_error(loop.records, loop.cycle + 1)[-200:]
        assert means == pytest.approx(np.full(200, offset), abs=2e-12)
        locked = model.lock_time(loop, outcome)
        assert locked is not None
        assert locked < loop.records[loop.cycle - 500, model.R_START]


# ----------------------------------------------------------------------------
# Loss of lock
# ----------------------------------------------------------------------------

def test_equal_runs_count_as_the_lock_detector():
    decisions = [1, 1, 1, -1, -1, 0, 0, -1, -1, -1, -1, 1]
    assert list(model.equal_runs(decisions)) == [1, 2, 3, 1, 2, 1, 1, 1, 2, 3, 4, 1]
    assert list(model.equal_runs([-1, -1])) == [1, 2]


def lopsided():
    """The pump's tracking up packet 40 times the down one, so the loop needs about
    40 down decisions for each up."""
    return parameters(tracking_up=2.3e-3)


def test_losses_agree_with_the_controller():
    p = lopsided()
    code, vfine = model.tuning(p, 16 * REF)
    stepped = model.Loop(p, model.reference_train(REF, 3000), seed=6)
    controller = model.Controller(stepped)
    controller.residual_start(code, vfine, hold=2000)
    assert controller.outcome.lost_at
    first = controller.outcome.locked_at[0] + 1

    whole = model.Loop(p, model.reference_train(REF, 3000), seed=6)
    whole.state[model.V_OUT] = whole.state[model.V_SERIES] = vfine
    whole.run(model.START_REFS, preset=0, code=code, align=1, inj_en=0, cp_en=0, request=0)
    whole.state[model.V_OUT] = whole.state[model.V_SERIES] = vfine
    whole.run(model.ALIGN_REFS, align=1, request=0)
    whole.run(first - whole.cycle - 1, align=0, inj_en=1, cp_en=1, boost=1)
    whole.run(2000, boost=0)
    lost, monitor, longest = model.losses(whole.records, first, whole.cycle)
    assert lost == controller.outcome.lost_at[0]
    assert monitor == tuple(controller.outcome.monitor)
    assert longest == model.EQUAL_LIMIT
    assert model.losses(whole.records, first, whole.cycle, equal_limit=1000)[0] is None


def test_losses_find_a_miss_and_a_bad_count():
    records = np.zeros((300, model.RECORDS))
    records[:, model.R_DECISION] = np.where(np.arange(300) % 2, 1, -1)
    records[:, model.R_PRE] = 2
    assert model.losses(records, 10, 299) == (None, (128, 128, 128, 128), 1)
    records[200, model.R_MISS] = 1
    assert model.losses(records, 10, 299)[0] == 200
    records[100, model.R_PRE] = 5
    assert model.losses(records, 10, 299)[:2] == (137, (128, 131))
    with pytest.raises(ValueError):
        model.losses(records, 300, 299)


def test_tracking_run_holds_its_cycles():
    loop, first = model.tracking_run(parameters(), REF, 3000, seed=2)
    assert loop.cycle - first + 1 == 3000
    assert np.all(loop.controls[first:loop.cycle + 1, model.C_BOOST] == 0)
    assert np.all(loop.controls[first - model.LOCK_REFS:first, model.C_BOOST] == 1)
    assert np.all(loop.records[first - model.LOCK_REFS:first, model.R_MISS] == 0)
    assert model.losses(loop.records, first, loop.cycle)[0] is None
    assert loop.ring_noise.size < (3000 + 540) * 16 * 1.1 + 4096


def test_search_that_cannot_land_sets_fail():
    loop = model.Loop(parameters(), model.reference_train(120e6, 3000), seed=3)
    outcome = model.Controller(loop).cold_start(hold=100)
    assert outcome.search_fail
    assert model.lock_time(loop, outcome) is None


def test_residual_beyond_pull_in_reports_no_lock_outside_it():
    p = parameters()
    code, _ = model.tuning(p, 16 * REF)
    u = np.roots([p.table()[code, 2], p.table()[code, 1],
                  p.table()[code, 0] - 16 * REF * 1.025]).real
    vfine = model.FINE_MID + u[np.argmin(abs(u))]
    loop = model.Loop(p, model.reference_train(REF, 1500), seed=2)
    outcome = model.Controller(loop).residual_start(code, vfine, hold=300)
    assert model.false_lock_cycles(loop, outcome, REF) == 0
    assert np.any(loop.records[:, model.R_MISS] > 0)


# ----------------------------------------------------------------------------
# Monitor
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale, expected", [(1.0, 128), (129 / 128, 129), (127 / 128, 127)])
def test_monitor_count_at_exact_frequencies(scale, expected):
    p = parameters(ring_table=flat(4.0e9 * scale), ring_white=0.0, reference_jitter=0.0,
                   detector_noise=0.0)
    loop = model.Loop(p, model.reference_train(REF, 200), seed=1)
    controller = model.Controller(loop)
    loop.run(3, preset=1)
    assert controller.count(model.MONITOR_REFS, code=16, preset=1) == expected


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def test_integrate_known_shapes():
    f = np.geomspace(1e3, 1e9, 4001)
    assert model.integrate(f, np.full(f.size, 2e-30)) == \
        pytest.approx(math.sqrt(2e-30 * (125e6 - 10e3)), rel=1e-9)
    value = model.integrate(f, 1e-20 / f ** 2)
    assert value == pytest.approx(math.sqrt(1e-20 * (1 / 10e3 - 1 / 125e6)), rel=2e-3)


def test_integrate_refuses_bad_spectra():
    f = np.geomspace(1e3, 1e9, 100)
    with pytest.raises(ValueError):
        model.integrate(f, -np.ones(f.size))
    with pytest.raises(ValueError):
        model.integrate(f[::-1], np.ones(f.size))
    with pytest.raises(ValueError):
        model.integrate(f[f > 20e3], np.ones(np.sum(f > 20e3)))


def test_white_edge_jitter_spectrum():
    rng = np.random.default_rng(5)
    sigma, period = 0.5e-12, 0.25e-9
    edges = np.arange(1 << 21) * period + sigma * rng.standard_normal(1 << 21)
    f, density = model.jitter_spectrum(edges)
    expected = sigma * math.sqrt((125e6 - 10e3) / (0.5 / period))
    assert model.integrate(f, density) == pytest.approx(expected, rel=0.05)


def test_coloured_noise_has_its_density():
    rng = np.random.default_rng(7)
    rate, count = 4e9, 1 << 20
    x = model.coloured(rng, count, rate, lambda f: np.full(f.size, 1e-30))
    assert np.var(x) == pytest.approx(1e-30 * rate / 2, rel=0.02)


# ----------------------------------------------------------------------------
# Bandwidth and watchdog
# ----------------------------------------------------------------------------

def test_tracking_gain_of_synthetic_sums():
    class Fake:
        pass
    loop = Fake()
    loop.parameters = parameters()
    n = 4001
    refs = np.cumsum(np.full(n, 4e-9) + 1e-13 * np.sin(2 * math.pi * 1e6 * np.arange(n) * 4e-9))
    loop.refs = refs
    loop.records = np.zeros((n + 1, model.RECORDS))
    loop.records[:, model.R_EDGES] = 16
    periods = np.diff(refs)
    for ratio in (1.0, 0.5):
        loop.records[1:n, model.R_PERIODS] = 4e-9 + ratio * (periods - 4e-9)
        assert model.tracking_gain(loop, 1, n - 1, 1e6) == pytest.approx(ratio, abs=0.02)


def test_watchdog_flags_after_five_eighths_of_eight_periods():
    pre = np.arange(1, 400) * 2e-9 + 0.1e-9
    refs = np.arange(0, 60) * 4e-9 + 1e-9
    flag = model.watchdog(pre, refs)
    last_sync = pre[np.searchsorted(pre, refs[-1])] + 2e-9
    assert flag == pytest.approx(last_sync + 11 * 2e-9)


def test_watchdog_follows_a_slower_ring():
    pre = np.arange(1, 400) * 3e-9 + 0.1e-9
    refs = np.arange(0, 40) * 4e-9 + 1e-9
    flag = model.watchdog(pre, refs)
    assert flag is not None
    assert (flag - refs[-1]) / 4e-9 < 8
    assert model.watchdog(pre[:20], refs) is None


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.toml"
    model.write(parameters(), path, "written by a test")
    assert path.read_text().startswith("# written by a test")
    assert model.read(path) == parameters()


def test_garbled_or_missing_parameter_fails(tmp_path):
    path = tmp_path / "p.toml"
    model.write(parameters(), path, "written by a test")
    text = path.read_text()
    (tmp_path / "missing.toml").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("tracking_up")))
    (tmp_path / "garbled.toml").write_text(text.replace("resistor", "resistor ==", 1))
    (tmp_path / "nan.toml").write_text(text.replace("ring_white       = 1e-13",
                                                    "ring_white       = nan"))
    for name in ("missing", "garbled", "nan"):
        with pytest.raises(ValueError):
            model.read(tmp_path / f"{name}.toml")


def test_wrong_sign_of_a_packet_fails():
    with pytest.raises(ValueError):
        model.check(parameters(tracking_down=0.05e-3))


def test_transfer_slope_inside_minus_one_to_one():
    model.check(parameters(transfer_slope=-0.2))
    for slope in (-1.0, 1.0):
        with pytest.raises(ValueError):
            model.check(parameters(transfer_slope=slope))


def test_bandwidth_crosses_inside_the_sweep_and_grows_with_the_step():
    value, bound, _, gains = model.bandwidth(parameters(), REF)
    assert bound == "" and 0.3e6 < value < 30e6
    assert gains[0] > 0.8 and gains[-1] < 0.5
    bigger, _, _, _ = model.bandwidth(parameters(tracking_up=0.2e-3, tracking_down=-0.2e-3), REF)
    assert bigger > 1.5 * value


def test_bandwidth_beyond_the_sweep_is_a_bound():
    value, bound, frequencies, _ = model.bandwidth(
        parameters(tracking_up=1e-3, tracking_down=-1e-3, detector_noise=0.05e-12), REF)
    assert bound == "at least" and value == frequencies[-1]
