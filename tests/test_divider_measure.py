# ----------------------------------------------------------------------------
# test_divider_measure.py : known answers for the divider bench figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import divider_measure

PS      = 1e-12
PERIOD  = 250 * PS       # 4.0 GHz input
FIRST   = 50 * PS        # first rising input edge
DELAY   = 12 * PS        # divider output behind its clock edge
EDGE    = 10 * PS
VDD     = 0.7
CYCLES  = 120
PERIODS = 4


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def pulses(t, rising, width, low=0.0, high=VDD):
    """Pulses of the given width from each rising edge, ramps centred on the edges."""
    wave = np.full_like(t, low)
    for edge in rising:
        wave += (high - low) * np.clip((t - edge + EDGE / 2) / EDGE, 0, 1)
        wave -= (high - low) * np.clip((t - edge - width + EDGE / 2) / EDGE, 0, 1)
    return wave


def divider(ratio, counts=None, low=0.0, high=VDD):
    """Input clock and a divided output whose periods hold counts input periods."""
    clock_edges = FIRST + np.arange(CYCLES) * PERIOD
    if counts is None:
        counts = np.full(CYCLES // ratio - 1, ratio)
    output_edges = clock_edges[np.concatenate(([0], np.cumsum(counts)))] + DELAY
    corners = np.concatenate([edges + offset for edges in (clock_edges, output_edges)
                              for offset in (-EDGE / 2, EDGE / 2)])
    stop = clock_edges[-1] + PERIOD
    t = np.union1d(np.arange(0, stop, 5 * PS), corners[corners < stop])
    return (t, pulses(t, clock_edges, PERIOD / 2),
            pulses(t, output_edges, ratio * PERIOD / 2, low, high))


# ----------------------------------------------------------------------------
# Exact division
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [16, 8])
def test_exact_division(ratio):
    t, clock, output = divider(ratio)
    assert divider_measure.exact_division(t, clock, output, ratio, 0.0, VDD, PERIODS)
    assert not divider_measure.exact_division(t, clock, output, ratio // 2, 0.0, VDD, PERIODS)


@pytest.mark.parametrize("counts", [[16, 15, 17, 16, 16, 16], [16, 17, 15, 16, 16, 16],
                                    [16, 16, 16, 16, 16, 17]])
def test_one_wrong_period_fails(counts):
    t, clock, output = divider(16, counts)
    assert not divider_measure.exact_division(t, clock, output, 16, 0.0, VDD, PERIODS)


def test_wrong_period_before_start_is_ignored():
    t, clock, output = divider(16, [15, 17, 16, 16, 16, 16])
    start = FIRST + 32 * PERIOD
    assert divider_measure.exact_division(t, clock, output, 16, start, VDD, PERIODS)


def test_counted_periods_after_start():
    # output edges at input edges 0, 16 ... 96, so five follow input edge 31 and four edge 33
    t, clock, output = divider(16)
    assert divider_measure.exact_division(t, clock, output, 16, FIRST + 31 * PERIOD, VDD, 4)
    assert not divider_measure.exact_division(t, clock, output, 16, FIRST + 33 * PERIOD, VDD, 4)


@pytest.mark.parametrize("low, high", [(0.0, 0.6), (0.1, 0.7), (0.0, 0.0)])
def test_output_short_of_the_rails_fails(low, high):
    t, clock, output = divider(16, low=low, high=high)
    assert not divider_measure.exact_division(t, clock, output, 16, 0.0, VDD, PERIODS)


@pytest.mark.parametrize("case", ["missing", "nan", "backwards", "lengths", "ratio", "vdd",
                                  "periods"])
def test_exact_division_garbled_input_fails(case):
    t, clock, output = divider(16)
    ratio, vdd, periods = 16, VDD, PERIODS
    if case == "missing":
        output = None
    elif case == "nan":
        clock[100] = np.nan
    elif case == "backwards":
        t[[100, 101]] = t[[101, 100]]
    elif case == "lengths":
        output = output[:-1]
    elif case == "ratio":
        ratio = 0
    elif case == "vdd":
        vdd = 0.0
    else:
        periods = 0
    with pytest.raises(ValueError):
        divider_measure.exact_division(t, clock, output, ratio, 0.0, vdd, periods)


# ----------------------------------------------------------------------------
# Bracket search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("passed, expected", [
    ({0: True, 3: True, 10: False, 15: False}, (3, 10)),
    ({15: False, 10: False, 3: True, 0: True}, (3, 10)),
    ({0: True, 5: False, 10: True, 86: True}, (0, 5)),
    ({0: True, 86: True}, (86, None)),
    ({0: False, 5: True}, (None, 0)),
    ({0: np.True_, 8: np.False_}, (0, 8)),
])
def test_bracket(passed, expected):
    assert divider_measure.bracket(passed) == expected


@pytest.mark.parametrize("passed, expected", [
    ({0: True, 10: False}, 5),
    ({0: True, 4: True, 7: False}, 5),
    ({4: True, 5: False}, None),
    ({0: True, 86: True}, None),
    ({0: False, 86: False}, None),
])
def test_next_point(passed, expected):
    assert divider_measure.next_point(passed) == expected


def test_search_closes_on_the_highest_pass():
    # grid of 2.8 to 20.0 GHz in 0.2 GHz, started at both ends and 4.4 GHz
    results = np.arange(87) <= 37
    known = {index: bool(results[index]) for index in (0, 8, 86)}
    while (point := divider_measure.next_point(known)) is not None:
        known[point] = bool(results[point])
    assert divider_measure.bracket(known) == (37, 38)


@pytest.mark.parametrize("passed", [{}, None, {0: None}, {0: True, 5: "fail"}, {0: 1}])
def test_bracket_garbled_input_fails(passed):
    with pytest.raises(ValueError):
        divider_measure.bracket(passed)


@pytest.mark.parametrize("highest, expected", [
    ({"div16": 6.2, "prescaler": 9.4}, 6.2),
    ({"div16": 9.4, "prescaler": 6.2}, 6.2),
    ({"div16": 20.0}, 20.0),
])
def test_common_fmax(highest, expected):
    assert divider_measure.common_fmax(highest) == expected


@pytest.mark.parametrize("highest", [{}, None, {"div16": 6.2, "prescaler": np.nan},
                                     {"div16": 6.2, "prescaler": None}])
def test_common_fmax_garbled_input_fails(highest):
    with pytest.raises(ValueError):
        divider_measure.common_fmax(highest)
