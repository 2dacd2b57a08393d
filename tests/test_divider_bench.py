# ----------------------------------------------------------------------------
# test_divider_bench.py : divider bench deck timing and step
# ----------------------------------------------------------------------------
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import divider
from cirmo import divider_measure

CORNER = SimpleNamespace(vdd=0.7)
EDGE   = 10e-12


def ramps(t, rising, width):
    wave = np.zeros_like(t)
    for edge in rising:
        wave += CORNER.vdd * np.clip((t - edge + EDGE / 2) / EDGE, 0, 1)
        wave -= CORNER.vdd * np.clip((t - edge - width + EDGE / 2) / EDGE, 0, 1)
    return wave


def window(ghz, delay, ratio=16, counts=None):
    """Clock and divided output over the deck's run, output edges delay after clock edges."""
    period = 1 / (ghz * 1e9)
    _, stop, settle = divider.body(CORNER, ghz * 1e9)
    clock_edges = np.arange(0, stop, period)
    first = int(np.ceil(divider.RELEASE / period))
    if counts is None:
        counts = np.full(len(clock_edges) // ratio, ratio)
    picks = first + np.concatenate(([0], np.cumsum(counts)))
    output_edges = clock_edges[picks[picks < len(clock_edges)]] + delay
    t = np.union1d(np.linspace(0, stop, 40001), clock_edges[clock_edges < stop])
    start = divider.RELEASE + settle
    return (t, ramps(t, clock_edges, period / 2),
            ramps(t, output_edges, ratio * period / 2), start)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ghz", [2.8, 4.4, 20.0])
def test_step_is_a_sixtieth_of_the_period(ghz):
    text, _, _ = divider.body(CORNER, ghz * 1e9)
    tran = re.search(r"^\.tran 0\.2p (\S+) 0 (\S+) uic$", text, re.MULTILINE)
    assert float(tran.group(2)) == pytest.approx(1 / (ghz * 1e9) / 60)
    assert ".options chgtol=1e-16" in text
    assert text.index("chgtol") < text.index(".tran")


def test_run_holds_one_output_period_more_than_it_counts():
    period = 1 / 2.8e9
    _, stop, settle = divider.body(CORNER, 2.8e9)
    assert settle == pytest.approx(8 * period)
    assert stop == pytest.approx(divider.RELEASE + 8 * period + 4 * 16 * period)


# ----------------------------------------------------------------------------
# Window against the division check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ghz", [2.8, 20.0])
@pytest.mark.parametrize("delay_share", [0.05, 0.5, 0.95])
def test_window_passes_a_good_divider_at_any_delay(ghz, delay_share):
    # output edges up to most of a clock period behind their clock edges
    delay = delay_share / (ghz * 1e9)
    for ratio in (16, 8):
        t, clock, output, start = window(ghz, delay, ratio)
        assert divider_measure.exact_division(t, clock, output, ratio, start, CORNER.vdd,
                                              divider.COUNTED_PERIODS)


@pytest.mark.parametrize("counts", [[16, 16, 15, 16, 16, 16], [16, 16, 16, 17, 16, 16],
                                    [16, 15, 16, 16, 16, 16]])
def test_window_fails_a_wrong_counted_period(counts):
    # the first output period is the shortened one before the count starts
    t, clock, output, start = window(2.8, 20e-12, 16, counts)
    assert not divider_measure.exact_division(t, clock, output, 16, start, CORNER.vdd,
                                              divider.COUNTED_PERIODS)


def test_window_ignores_a_wrong_first_period():
    t, clock, output, start = window(2.8, 20e-12, 16, [15, 16, 16, 16, 16, 16])
    assert divider_measure.exact_division(t, clock, output, 16, start, CORNER.vdd,
                                          divider.COUNTED_PERIODS)
