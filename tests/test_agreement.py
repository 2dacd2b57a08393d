# ----------------------------------------------------------------------------
# test_agreement.py : settling cycles and agreement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import agreement


def decay(cycles, first, final, ratio):
    k = np.arange(cycles)
    return k + 1, final + (first - final) * ratio ** k


def test_settle_cycle_of_a_known_decay():
    cycles, errors = decay(60, -14e-12, -2e-12, 0.8)
    # 0.8^k <= 0.1 from k = 11, cycle 12
    assert agreement.settle_cycle(cycles, errors) == 12


def test_settle_cycle_of_a_rising_start():
    cycles, errors = decay(60, 8e-12, 0.0, 0.5)
    assert agreement.settle_cycle(cycles, errors) == 5


def test_unsettled_run_fails():
    cycles = np.arange(1, 34)
    errors = -15e-12 - 0.1e-12 * cycles
    with pytest.raises(ValueError):
        agreement.settle_cycle(cycles, errors)
    with pytest.raises(ValueError):
        agreement.settle_cycle(cycles[:5], errors[:5])
    with pytest.raises(ValueError):
        agreement.settle_cycle(cycles, np.full(cycles.size, np.nan))


def test_agreement_both_ways():
    fast = decay(60, -14e-12, 0.0, 0.7)
    slow = decay(60, -14e-12, 0.0, 0.8)
    fast_cycles = agreement.settle_cycle(*fast) - 1
    slow_cycles = agreement.settle_cycle(*slow) - 1
    assert agreement.agreement_pct(slow, fast) == \
        pytest.approx(abs(fast_cycles - slow_cycles) / slow_cycles * 100)
    assert agreement.agreement_pct(fast, slow) == \
        pytest.approx(abs(fast_cycles - slow_cycles) / fast_cycles * 100)
    assert agreement.agreement_pct(fast, fast) == 0
    with pytest.raises(ValueError):
        agreement.agreement_pct(fast, (fast[0] + 1, fast[1]))


def test_injection_fit_recovers_the_model():
    slope, own, shift, offset = 0.3, -5e-12, 4e-12, 1e-12
    offsets = np.array([-31, -15, -6, -2, -1, 0, 1, 2, 6, 15, 31]) * 1e-12
    errors = own + (1 - slope) * offsets + slope * shift
    decisions = (offsets > shift + offset).astype(int)
    turn = (2e-12 + 6e-12) / 2
    null = own + (1 - slope) * turn + slope * shift
    faults = [""] * offsets.size
    faults[0] = "no injection"
    errors[0] = 99e-12
    fitted = agreement.injection_fit(offsets, errors, decisions, faults, null, shift)
    assert fitted == pytest.approx((slope, own, turn - shift), abs=1e-15)
    with pytest.raises(ValueError):
        agreement.injection_fit(offsets[:2], errors[:2], decisions[:2], ["x", "x"], null, shift)


def test_injection_fit_takes_a_gain_above_one():
    offsets = np.array([-15, -6, 0, 6, 15]) * 1e-12
    errors = -20e-12 + 1.2 * offsets
    decisions = np.array([0, 0, 1, 1, 1])
    slope, own, offset = agreement.injection_fit(offsets, errors, decisions, [""] * 5,
                                                 -23.6e-12, 0.0)
    assert slope == pytest.approx(-0.2)
    assert offset == pytest.approx(-3e-12)
    assert own == pytest.approx(-23.6e-12 + 1.2 * 3e-12)
    with pytest.raises(ValueError):
        agreement.injection_fit(offsets, -20e-12 + 2.5 * offsets, decisions, [""] * 5,
                                -20e-12, 0.0)


def test_model_run_starts_after_the_lead():
    from cirmo import model
    from test_model import parameters
    p = parameters(transfer_slope=0.3, injection_offset=-5e-12, window_shift=4e-12,
                   detector_noise=0.0, reference_jitter=0.0, ring_white=0.0,
                   ring_table=agreement.core_table(3.995e9, 1.6e9, 0.34))
    cycles, errors = agreement.model_run(p, 15, 0.34, 4e-9, 12e-12, 16, 16)
    assert cycles[0] == 2 and cycles.size == 31
    start = 4e-9 - 16 / 3.995e9
    # the lead cycle's acquisition packet moves the second error by about 0.5 ps
    assert errors[0] == pytest.approx(-5e-12 + 0.7 * start + 0.3 * 4e-12, abs=1e-12)


def test_model_run_in_the_tracking_gear_steps_less():
    from test_model import parameters
    p = parameters(transfer_slope=0.3, injection_offset=-5e-12, window_shift=4e-12,
                   detector_noise=0.0, reference_jitter=0.0, ring_white=0.0,
                   ring_table=agreement.core_table(3.995e9, 1.6e9, 0.34))
    _, acquired = agreement.model_run(p, 15, 0.34, 4e-9, 12e-12, 8, 4)
    _, tracked = agreement.model_run(p, 15, 0.34, 4e-9, 12e-12, 8, 4, gear=0)
    # the lead's packet differs by a gear, then the tracking gear steps 8 times less
    assert tracked[0] == pytest.approx(acquired[0], abs=1e-12)
    step_acquired = abs(acquired[7] - acquired[3])
    step_tracked = abs(tracked[9] - tracked[5])
    assert step_acquired / 10 < step_tracked < step_acquired / 6


def test_model_run_without_a_gear_change_stays_in_acquisition():
    from test_model import parameters
    p = parameters(transfer_slope=0.3, injection_offset=-5e-12, window_shift=4e-12,
                   detector_noise=0.0, reference_jitter=0.0, ring_white=0.0,
                   ring_table=agreement.core_table(3.995e9, 1.6e9, 0.34))
    cycles, whole = agreement.model_run(p, 15, 0.34, 4e-9, 12e-12, 12, 0)
    _, changed = agreement.model_run(p, 15, 0.34, 4e-9, 12e-12, 8, 4)
    # the run of a settling run that ended at its cap: as many cycles, no tracking gear
    assert cycles[0] == 2 and cycles.size == 11
    assert whole[:8] == pytest.approx(changed[:8], abs=1e-15)
    assert abs(whole[-1] - whole[-2]) > 6 * abs(changed[-1] - changed[-2])
