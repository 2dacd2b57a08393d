# ----------------------------------------------------------------------------
# test_ring_bench.py : segment plan of the ring bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import ring

PS = 1e-12


def test_segments_hold_settling_and_the_bound_periods():
    bounds = np.linspace(500, 200, 32) * PS
    starts, stop = ring.segments(bounds)
    lengths = np.diff(np.append(starts, stop))

    assert starts[0] == ring.SWEEP_START
    np.testing.assert_allclose(lengths[:-1], ring.SEGMENT_SETTLE + 2.25 * 1.02 * bounds[:-1],
                               rtol=0, atol=1.0 * PS)
    assert lengths[-1] >= ring.SEGMENT_SETTLE + 2.25 * 1.02 * bounds[-1]
    assert lengths[-1] < ring.SEGMENT_SETTLE + 2.25 * 1.02 * bounds[-1] + 0.1e-9
    np.testing.assert_allclose(starts / PS, np.round(starts / PS), rtol=0, atol=1e-6)
    assert stop * 1e10 == pytest.approx(round(stop * 1e10), abs=1e-6)


def test_floor_lies_below_the_slowest_corner():
    # code 0 at 1.4 GHz and code 31 at 3.26 GHz, below ss at -40 C
    floor = ring.floor_periods()
    assert 1 / floor[0] == pytest.approx(1.4e9, rel=1e-12)
    assert 1 / floor[-1] == pytest.approx(3.26e9, rel=1e-12)


@pytest.mark.parametrize("bounds", [np.full(31, 300 * PS), np.full(32, np.nan),
                                    np.concatenate((np.full(31, 300 * PS), [-1 * PS])), None])
def test_segments_garbled_bounds_fail(bounds):
    with pytest.raises((ValueError, TypeError)):
        ring.segments(bounds)


def test_stepped_source_switches_each_bit_at_its_codes():
    starts = ring.SWEEP_START + np.arange(32) * 1e-9
    line = ring.stepped_source(4, 0.7, starts).splitlines()[0]
    points = line[line.index("(") + 1:-1].split()
    times = [float(value) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]

    # bit 4 rises once, at code 16, over the code edge
    assert times == pytest.approx([0, 19e-9, 19e-9 + ring.CODE_EDGE], abs=1e-15)
    assert levels == [0, 0, 0.7]
