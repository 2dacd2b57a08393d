# ----------------------------------------------------------------------------
# test_ring_law.py : ring law fit on points of a known law
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from numba import njit

from cirmo import ring_law, spice, tuning
from cirmo.ring_law import RingLaw

# close to the tt probes: 2.43 GHz at code 0 and 5.34 GHz at code 31, mid fine
KNOWN = RingLaw((67e-12, 2.90e9, 0.175e9, 3.08e9, 0.10e9), 0.35, 0.0, 0)


def points(law=KNOWN, probes=ring_law.PROBES):
    return [(code, vfine, ring_law.frequency(law, code, vfine)) for code, vfine in probes]


# ----------------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------------

def test_frequency_of_the_known_law():
    # n = 2.90 GHz at code 0 and mid fine, and 1/f = 67 ps + 1/n
    assert ring_law.frequency(KNOWN, 0, 0.35) == pytest.approx(1 / (67e-12 + 1 / 2.90e9))
    rate = 2.90e9 + 0.175e9 * 31 + 3.08e9 * 0.15 + 0.10e9 * 0.15 ** 2
    assert ring_law.frequency(KNOWN, 31, 0.50) == pytest.approx(rate / (1 + 67e-12 * rate))


def test_frequency_takes_arrays_and_numba():
    codes = np.array([0, 16, 31])
    levels = np.array([0.20, 0.35, 0.50])
    one_by_one = [ring_law.frequency(KNOWN, int(c), float(v)) for c, v in zip(codes, levels)]
    np.testing.assert_allclose(ring_law.frequency(KNOWN, codes, levels), one_by_one, rtol=1e-12)
    compiled = njit(ring_law.frequency)
    assert compiled(KNOWN, 16, 0.35) == pytest.approx(one_by_one[1], rel=1e-12)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_returns_the_known_law():
    law = ring_law.fit(points())
    np.testing.assert_allclose(law.coefficients, KNOWN.coefficients, rtol=1e-6)
    assert law.fine_mid == 0.35
    assert law.probes == len(ring_law.PROBES)
    assert law.fit_error_pct < 1e-6
    grid = [(code, vfine) for code in range(32) for vfine in (0.20, 0.35, 0.50)]
    for code, vfine in grid:
        assert ring_law.frequency(law, code, vfine) == pytest.approx(
            ring_law.frequency(KNOWN, code, vfine), rel=1e-6)


def test_fit_follows_a_scaled_law():
    # twice every frequency is twice every rate with half the fixed time
    doubled = RingLaw((KNOWN.coefficients[0] / 2,) + tuple(2 * value for value in
                      KNOWN.coefficients[1:]), 0.35, 0.0, 0)
    law = ring_law.fit(points(doubled))
    assert ring_law.frequency(law, 16, 0.35) == pytest.approx(
        2 * ring_law.frequency(KNOWN, 16, 0.35), rel=1e-6)


def test_fit_reports_its_largest_error():
    # one probe 0.4% high leaves an error below that on the probes
    shifted = points()
    code, vfine, f_hz = shifted[2]
    shifted[2] = (code, vfine, f_hz * 1.004)
    law = ring_law.fit(shifted)
    assert 0.05 < law.fit_error_pct < 0.4


@pytest.mark.parametrize("order", [(1, 7), (7, 1)])
def test_swapped_points_fail(order):
    garbled = points()
    first, second = order
    (c1, v1, f1), (c2, v2, f2) = garbled[first], garbled[second]
    garbled[first], garbled[second] = (c1, v1, f2), (c2, v2, f1)
    with pytest.raises(spice.SimulationError):
        ring_law.fit(garbled)


def test_law_that_falls_with_fine_fails():
    falling = RingLaw(KNOWN.coefficients[:3] + (-3.08e9, 0.0), 0.35, 0.0, 0)
    with pytest.raises(spice.SimulationError):
        ring_law.fit(points(falling))


@pytest.mark.parametrize("case", ["none", "few", "two_levels", "two_codes", "twice", "nan",
                                  "negative", "code_high", "code_half", "code_bool", "text",
                                  "short", "vfine_far"])
def test_missing_or_garbled_points_fail(case):
    given = points()
    code, vfine, f_hz = given[0]
    if case == "none":
        given = None
    elif case == "few":
        given = given[:6]
    elif case == "two_levels":
        given = points(probes=[(code, level) for code in (0, 4, 8, 16, 24, 31)
                               for level in (0.20, 0.50)])
    elif case == "two_codes":
        given = points(probes=[(code, level) for code in (0, 31)
                               for level in (0.20, 0.30, 0.35, 0.40, 0.50)])
    elif case == "twice":
        given = given + [given[0]]
    elif case == "nan":
        given[0] = (code, vfine, float("nan"))
    elif case == "negative":
        given[0] = (code, vfine, -f_hz)
    elif case == "code_high":
        given[0] = (32, vfine, f_hz)
    elif case == "code_half":
        given[0] = (3.5, vfine, f_hz)
    elif case == "code_bool":
        given[0] = (True, vfine, f_hz)
    elif case == "text":
        given[0] = (code, "mid", f_hz)
    elif case == "short":
        given[0] = (code, f_hz)
    else:
        given[0] = (code, 0.9, f_hz)
    with pytest.raises(ValueError):
        ring_law.fit(given)


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

def test_measure_probes_the_tuning_deck(monkeypatch):
    asked = []

    def probe(corner, code, vfine, folder):
        asked.append((code, vfine, folder))
        return ring_law.frequency(KNOWN, code, vfine)

    monkeypatch.setattr(tuning, "ring_frequency", probe)
    monkeypatch.setenv("OMP_NUM_THREADS", "2")
    law = ring_law.measure(object())
    assert sorted(asked) == sorted((code, vfine, ring_law.FOLDER)
                                   for code, vfine in ring_law.PROBES)
    assert {code for code, vfine, _ in asked if vfine == 0.35} == {2, 9, 16, 31}
    assert {vfine for _, vfine, _ in asked} == {0.20, 0.35, 0.50}
    np.testing.assert_allclose(law.coefficients, KNOWN.coefficients, rtol=1e-6)


def test_measure_fails_with_a_failed_probe(monkeypatch):
    def probe(corner, code, vfine, folder):
        if code == 31:
            raise spice.SimulationError("the ring does not oscillate")
        return ring_law.frequency(KNOWN, code, vfine)

    monkeypatch.setattr(tuning, "ring_frequency", probe)
    with pytest.raises(spice.SimulationError):
        ring_law.measure(object())
