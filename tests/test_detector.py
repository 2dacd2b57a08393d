# ----------------------------------------------------------------------------
# test_detector.py : known answers for the detector measurements
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from cirmo import detector, loopdeck, spice

PS    = 1e-12
NS    = 1e-9
VDD   = 0.7
T_REF = 4 * NS


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def latch(pattern, first=1 * NS, swing=VDD, edge=20 * PS):
    """early and late of an SR latch that takes pattern[k] 50 ps after reference edge k."""
    t = np.arange(0, first + len(pattern) * T_REF, 5 * PS)
    early = np.zeros_like(t)
    level = 0.0
    for k, bit in enumerate(pattern):
        start = first + k * T_REF + 50 * PS
        after = t >= start
        ramp = np.clip((t[after] - start) / edge, 0, 1)
        early[after] = level + (swing * bit - level) * ramp
        level = swing * bit
    return t, early, swing - early


def pair(t, rises, falls, edge=20 * PS):
    """p and n of a differential pair whose difference crosses zero at rises and falls."""
    points = sorted([(at - edge / 2, 0.0) for at in rises] + [(at + edge / 2, VDD) for at in rises]
                    + [(at - edge / 2, VDD) for at in falls] + [(at + edge / 2, 0.0) for at in falls])
    start = 0.0 if not rises or (falls and min(rises) < min(falls)) else VDD
    p = np.interp(t, [0.0] + [x for x, _ in points], [start] + [v for _, v in points])
    return p, VDD - p


def reference_and_fb(ref_at, fb_rises, fb_falls):
    t = np.arange(0, 3 * NS, 1 * PS)
    refp, refn = pair(t, [ref_at], [])
    fbp, fbn = pair(t, fb_rises, fb_falls)
    return t, refp, refn, fbp, fbn


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_sample_times_follow_each_rising_edge():
    times = detector.sample_times(1 * NS, 3, T_REF)
    assert times == pytest.approx([1.5 * NS, 5.5 * NS, 9.5 * NS], abs=1e-15)


def test_sample_times_need_an_edge():
    with pytest.raises(ValueError):
        detector.sample_times(1 * NS, 0, T_REF)


def test_decisions_read_the_pattern():
    pattern = [1, 0, 1, 1, 0]
    t, early, late = latch(pattern)
    samples = detector.sample_times(1 * NS, len(pattern), T_REF)
    assert list(detector.decisions(t, early, late, samples, VDD)) == pattern


def test_decisions_with_early_and_late_swapped_read_the_inverse():
    pattern = [1, 0, 0]
    t, early, late = latch(pattern)
    samples = detector.sample_times(1 * NS, len(pattern), T_REF)
    assert list(detector.decisions(t, late, early, samples, VDD)) == [0, 1, 1]


def test_decisions_fail_when_both_outputs_are_high():
    t, early, _ = latch([1, 1])
    samples = detector.sample_times(1 * NS, 2, T_REF)
    with pytest.raises(ValueError, match="complementary"):
        detector.decisions(t, early, np.full_like(t, VDD), samples, VDD)


def test_decisions_fail_on_a_level_at_mid_supply():
    t, early, late = latch([1, 0])
    samples = detector.sample_times(1 * NS, 2, T_REF)
    with pytest.raises(ValueError):
        detector.decisions(t, early * 0 + VDD / 2, late, samples, VDD)


def test_decisions_fail_on_a_missing_output():
    t, early, _ = latch([1])
    with pytest.raises(ValueError):
        detector.decisions(t, early, None, detector.sample_times(1 * NS, 1, T_REF), VDD)


def test_decisions_fail_on_unequal_lengths():
    t, early, late = latch([1, 0])
    with pytest.raises(ValueError):
        detector.decisions(t, early, late[:-3], detector.sample_times(1 * NS, 2, T_REF), VDD)


def test_decisions_fail_on_a_sample_after_the_run():
    t, early, late = latch([1, 0])
    with pytest.raises(ValueError, match="outside"):
        detector.decisions(t, early, late, detector.sample_times(1 * NS, 3, T_REF), VDD)


def test_decisions_fail_on_nan():
    t, early, late = latch([1, 0])
    early[100] = np.nan
    with pytest.raises(ValueError):
        detector.decisions(t, early, late, detector.sample_times(1 * NS, 2, T_REF), VDD)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def threshold(null, count=3):
    """A detector that is early at every code above null."""
    return lambda code: [int(code > null)] * count


@pytest.mark.parametrize("null", range(32))
def test_search_finds_every_code(null):
    assert detector.successive_approximation(threshold(null)).code == null


def test_search_steps_record_each_trial_and_its_decisions():
    search = detector.successive_approximation(threshold(21))
    assert [step.code for step in search.steps] == [16, 24, 20, 22, 21]
    assert [list(step.decisions) for step in search.steps] == [[0] * 3, [1] * 3, [0] * 3,
                                                                [1] * 3, [0] * 3]


def test_search_keeps_a_bit_below_half_early_only():
    # one early in three keeps the bit, two in three and exactly half drop it
    fractions = {16: [1, 0, 0], 24: [1, 1, 0], 20: [1, 0], 18: [0, 0, 1], 19: [1, 1, 1]}
    search = detector.successive_approximation(lambda code: fractions[code])
    assert search.code == 18
    fractions = {16: [1, 1, 0], 8: [0, 0, 1], 12: [1, 0], 10: [0, 0, 0], 11: [1, 1, 1]}
    assert detector.successive_approximation(lambda code: fractions[code]).code == 10


def test_search_fails_on_garbled_decisions():
    with pytest.raises(ValueError):
        detector.successive_approximation(lambda code: [1, 2, 0])
    with pytest.raises(ValueError):
        detector.successive_approximation(lambda code: [])
    with pytest.raises(ValueError):
        detector.successive_approximation(lambda code: [[1, 0], [0, 1]])


@pytest.mark.parametrize("code, end", [(0, 1), (31, 1), (1, 0), (30, 0), (16, 0)])
def test_trim_end(code, end):
    assert detector.trim_end(code) == end


@pytest.mark.parametrize("code", [-1, 32, 12.0, None, True])
def test_trim_end_fails_outside_the_code_range(code):
    with pytest.raises(ValueError):
        detector.trim_end(code)


# ----------------------------------------------------------------------------
# Timing offset
# ----------------------------------------------------------------------------

def test_nearest_picks_the_closer_edge_in_both_orders():
    assert detector.nearest([1.0, 5.0, 9.0], 6.0) == 5.0
    assert detector.nearest([1.0, 5.0, 9.0], 8.0) == 9.0
    assert detector.nearest([9.0, 5.0, 1.0], 6.0) == 5.0
    assert detector.nearest([9.0, 5.0, 1.0], 8.0) == 9.0


def test_nearest_fails_without_edges():
    with pytest.raises(ValueError):
        detector.nearest([], 1.0)


@pytest.mark.parametrize("rises, falls, lead", [
    ((0.99 * NS, 1.49 * NS), (1.24 * NS,), -10 * PS),
    ((0.762 * NS, 1.262 * NS), (1.012 * NS, 1.512 * NS), -238 * PS),
    ((0.738 * NS, 1.238 * NS), (0.988 * NS, 1.488 * NS), 238 * PS),
    ((0.512 * NS, 1.012 * NS), (0.762 * NS, 1.262 * NS), 12 * PS)])
def test_edge_lead_takes_the_nearest_fb_edge_before_or_after(rises, falls, lead):
    t, refp, refn, fbp, fbn = reference_and_fb(1.0 * NS, rises, falls)
    measured, ref_edge = detector.edge_lead(t, refp, refn, fbp, fbn, 0.9 * NS)
    assert ref_edge == pytest.approx(1.0 * NS, abs=0.05 * PS)
    assert measured == pytest.approx(lead, abs=0.05 * PS)


def test_edge_lead_fails_with_the_reference_pair_swapped():
    t, refp, refn, fbp, fbn = reference_and_fb(1.0 * NS, (0.99 * NS,), ())
    with pytest.raises(ValueError, match="reference"):
        detector.edge_lead(t, refn, refp, fbp, fbn, 0.9 * NS)


def test_edge_lead_fails_without_an_fb_edge():
    t, refp, refn, _, _ = reference_and_fb(1.0 * NS, (0.99 * NS,), ())
    with pytest.raises(ValueError, match="fb"):
        detector.edge_lead(t, refp, refn, np.zeros_like(t), np.full_like(t, VDD), 0.9 * NS)


def comparator(turn, lead=-40 * PS):
    """Early while the fb edge arrives before turn; the time is the shift plus lead."""
    def probe(shift):
        time = shift + lead
        return int(time < turn), time
    return probe


@pytest.mark.parametrize("turn", [-4.3 * PS, 0.0, 3.3 * PS, 7.9 * PS])
def test_bisection_finds_the_turning_time(turn):
    found = detector.bisect_offset(comparator(turn), -30 * PS + 40 * PS, 30 * PS + 40 * PS, 8)
    assert found == pytest.approx(turn, abs=60 * PS / 2 ** 8)


def test_bisection_fails_when_the_decision_is_reversed():
    reversed_probe = lambda shift: (1 - comparator(0.0)(shift)[0], shift - 40 * PS)
    with pytest.raises(ValueError, match="turn"):
        detector.bisect_offset(reversed_probe, 10 * PS, 70 * PS, 8)


def test_bisection_fails_when_the_turn_is_outside_the_bracket():
    with pytest.raises(ValueError, match="turn"):
        detector.bisect_offset(comparator(50 * PS), 10 * PS, 70 * PS, 8)


def test_bisection_fails_on_an_empty_bracket():
    with pytest.raises(ValueError):
        detector.bisect_offset(comparator(0.0), 70 * PS, 10 * PS, 8)


def counted(probe):
    """The probe, with the shifts it was called at."""
    shifts = []

    def wrapped(shift):
        shifts.append(shift)
        return probe(shift)
    return wrapped, shifts


def bent(turn):
    """Early below turn, with a time that bends like the slow corner's fb edge."""
    def probe(shift):
        time = 2.2 * (shift - 40 * PS) + 3e9 * (shift - 40 * PS) ** 2
        return int(time < turn), time
    return probe


@pytest.mark.parametrize("probe_of", [comparator, bent])
@pytest.mark.parametrize("turn, guess", [(-4.3 * PS, 40 * PS), (0.0, 40 * PS),
                                         (3.3 * PS, 36 * PS), (7.9 * PS, 12 * PS),
                                         (-25 * PS, 68 * PS), (19 * PS, 11 * PS)])
def test_search_near_a_guess_ends_where_the_bisection_does(probe_of, turn, guess):
    low, high = 10 * PS, 70 * PS
    expected = detector.bisect_offset(probe_of(turn), low, high, 8)
    probe, shifts = counted(probe_of(turn))
    found = detector.bisect_near(probe, low, high, 8, guess, 32)
    assert found.time == pytest.approx(expected, rel=1e-9, abs=1e-21)
    assert found.probes == len(set(shifts))
    assert probe_of(turn)(found.shift - 0.5 * 60 * PS / 2 ** 8)[0] == 1
    assert probe_of(turn)(found.shift + 0.5 * 60 * PS / 2 ** 8)[0] == 0


def test_search_near_a_good_guess_saves_probes():
    probe, shifts = counted(comparator(3.3 * PS))
    found = detector.bisect_near(probe, 10 * PS, 70 * PS, 8, 43 * PS, 4)
    assert found.time == pytest.approx(3.3 * PS, abs=60 * PS / 2 ** 8)
    assert found.probes == 5 and len(shifts) == 5
    assert found.shift == pytest.approx(43.3 * PS, abs=60 * PS / 2 ** 8)


@pytest.mark.parametrize("turn, guess", [(50 * PS, 40 * PS), (-50 * PS, 40 * PS)])
def test_search_near_fails_when_the_turn_is_outside_the_bracket(turn, guess):
    with pytest.raises(ValueError, match="turn"):
        detector.bisect_near(comparator(turn), 10 * PS, 70 * PS, 8, guess, 8)


def test_search_near_fails_when_the_decision_is_reversed():
    reversed_probe = lambda shift: (1 - comparator(0.0)(shift)[0], shift - 40 * PS)
    with pytest.raises(ValueError, match="turn"):
        detector.bisect_near(reversed_probe, 10 * PS, 70 * PS, 8, 40 * PS, 8)


@pytest.mark.parametrize("low, high, guess, span", [(70 * PS, 10 * PS, 40 * PS, 8),
                                                    (10 * PS, 70 * PS, np.nan, 8),
                                                    (10 * PS, 70 * PS, 40 * PS, 0)])
def test_search_near_fails_on_a_bad_request(low, high, guess, span):
    with pytest.raises(ValueError):
        detector.bisect_near(comparator(0.0), low, high, 8, guess, span)


def test_search_near_fails_on_a_decision_that_is_not_a_bit():
    with pytest.raises(ValueError, match="not 0 or 1"):
        detector.bisect_near(lambda shift: (0.5, shift), 10 * PS, 70 * PS, 8, 40 * PS, 8)


# ----------------------------------------------------------------------------
# Input load
# ----------------------------------------------------------------------------

def ramp_current(capacitance, sign=1.0):
    t = np.linspace(0, 1 * NS, 2001)
    v = np.clip((t - 0.4 * NS) / (100 * PS), 0, 1) * VDD
    return t, sign * capacitance * np.gradient(v, t)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_capacitance_of_a_ramped_capacitor(sign):
    t, current = ramp_current(1.5e-15, sign)
    assert detector.capacitance(t, current, VDD, 0.3 * NS, 0.8 * NS) == pytest.approx(
        1.5e-15, rel=1e-3)


def test_capacitance_fails_outside_the_run():
    t, current = ramp_current(1.5e-15)
    with pytest.raises(ValueError):
        detector.capacitance(t, current, VDD, 0.3 * NS, 1.3 * NS)


def test_capacitance_fails_on_a_missing_current():
    t, _ = ramp_current(1.5e-15)
    with pytest.raises(ValueError):
        detector.capacitance(t, None, VDD, 0.3 * NS, 0.8 * NS)


# ----------------------------------------------------------------------------
# Calibration in the core deck
# ----------------------------------------------------------------------------

class FakeCore:
    """Stands in for ngspice: a detector that is early at every trim code above null."""

    def __init__(self, null, first_wrong=True, garbled=False):
        self.null = null
        self.first_wrong = first_wrong
        self.garbled = garbled
        self.bodies = []

    def __call__(self, corner, name, body, tstop=None, save=()):
        self.bodies.append(body)
        code = sum(1 << bit for bit in range(5)
                   if re.search(rf"^Vtrim{bit} trim{bit} 0 pwl", body, re.MULTILINE))
        early = int(code > self.null)
        refs = detector.SETTLE_REFS + detector.CORE_COUNT_REFS
        pattern = [early] * refs
        if self.first_wrong:
            pattern[0] = 1 - early
        t, e, l = latch(pattern, first=loopdeck.Setting().ref_delay, swing=corner.vdd)
        if self.garbled:
            l = e.copy()
        return spice.Run("", {}, {"time": t, "v(early)": e, "v(late)": l})


def corner(tmp_path):
    return spice.Corner("tt", VDD, 25, Path(tmp_path / "header"), Path(tmp_path / "cells"),
                        tmp_path, {})


@pytest.mark.parametrize("null", [0, 11, 30])
def test_core_search_finds_the_code_and_skips_the_settling_cycle(tmp_path, null):
    fake = FakeCore(null)
    search = detector.core_trim_search(corner(tmp_path), loopdeck.Setting(coarse=16), run=fake)
    assert search.code == null
    assert len(search.steps) == 5
    assert all(len(step.decisions) == detector.CORE_COUNT_REFS for step in search.steps)


def test_core_search_deck_calibrates_with_injection_and_pump_off(tmp_path):
    fake = FakeCore(11)
    setting = loopdeck.Setting(coarse=21, vfine_start=0.31)
    detector.core_trim_search(corner(tmp_path), setting, run=fake)
    body = fake.bodies[0]
    assert re.search(r"^Vcal_en cal_en 0 pwl", body, re.MULTILINE)
    for name in ("inj_en", "cp_en", "boost", "fup", "fdn", "vf_preset"):
        assert re.search(rf"^V{name} {name} 0 0$", body, re.MULTILINE), name
    assert re.search(r"^Vring_en ring_en 0 pwl", body, re.MULTILINE)
    coarse = sum(1 << bit for bit in range(5)
                 if re.search(rf"^Vcb{bit} cb{bit} 0 pwl", body, re.MULTILINE))
    assert coarse == 21
    assert "0.31)" in body and "Rfine vfine_src vfine" in body


def test_core_search_fails_on_garbled_outputs(tmp_path):
    with pytest.raises(ValueError):
        detector.core_trim_search(corner(tmp_path), loopdeck.Setting(),
                                  run=FakeCore(11, garbled=True))
