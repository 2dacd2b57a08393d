# ----------------------------------------------------------------------------
# test_run_lengths.py : runs of equal decisions and their tail
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cirmo import model, run_lengths
from cirmo.run_lengths import Tail
from test_model import parameters


def geometric_lengths(ratio, first_count, longest):
    """Run lengths whose counts fall by `ratio` a cycle, rounded to whole runs."""
    counts = [round(first_count * ratio ** (n - 1)) for n in range(1, longest + 1)]
    return np.repeat(np.arange(1, longest + 1), counts)


def decisions_of(lengths):
    signs = np.where(np.arange(len(lengths)) % 2 == 0, 1, -1)
    return np.repeat(signs, lengths)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_runs_drop_the_cut_ends():
    decisions = [1, 1, -1, -1, -1, 1, -1, -1]
    assert list(run_lengths.run_lengths(decisions)) == [3, 1]
    assert list(run_lengths.run_lengths([-1, 1, 1, -1, -1, -1, -1, 1])) == [2, 4]
    lengths = [5, 1, 2, 7, 3]
    assert list(run_lengths.run_lengths(decisions_of(lengths))) == lengths[1:-1]


def test_garbled_decisions_fail():
    for garbled in ([1, 0, -1, 1, -1], [1, 2, -1, 1], [1.0, math.nan, -1.0, 1.0],
                    [[1, -1], [-1, 1]], None, [1, 1, 1, -1]):
        with pytest.raises(ValueError):
            run_lengths.run_lengths(garbled)


def test_histogram_counts_by_length():
    counts = run_lengths.histogram([1, 3, 3, 2, 3])
    assert list(counts) == [0, 1, 1, 3]
    with pytest.raises(ValueError):
        run_lengths.histogram([])
    with pytest.raises(ValueError):
        run_lengths.histogram([2, 0])


# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

def test_fit_finds_the_ratio_of_a_geometric_sequence():
    for ratio in (0.5, 0.25):
        lengths = geometric_lengths(ratio, 2 ** 20, 40)
        for least in (1, 4):
            tail = run_lengths.fit_tail(lengths, int(lengths.sum()), least)
            assert tail.ratio == pytest.approx(ratio, abs=0.002)
            assert tail.ratio < tail.ratio_upper < tail.ratio + 0.01
            assert tail.fit_p > 0.05
            assert tail.tail_runs == int(np.sum(lengths >= least))
            assert tail.longest == lengths.max()


def test_fit_of_random_runs_has_its_bound_above():
    rng = np.random.default_rng(5)
    lengths = run_lengths.run_lengths(np.where(rng.random(400_000) < 0.5, 1, -1))
    tail = run_lengths.fit_tail(lengths, 400_000, 3)
    assert tail.ratio == pytest.approx(0.5, abs=0.02)
    assert tail.ratio_upper > 0.5
    assert tail.fit_p > 0.01


def test_supported_tail_starts_where_the_geometric_holds():
    # twice the short runs of a geometric, then a geometric from 3 on
    lengths = geometric_lengths(0.5, 2 ** 16, 30)
    extra = np.repeat([1, 2], [2 ** 16, 2 ** 15])
    tail = run_lengths.supported_tail(np.concatenate((lengths, extra)), 10 ** 7)
    assert tail.least == 3
    assert tail.ratio == pytest.approx(0.5, abs=0.005)
    assert run_lengths.supported_tail(lengths, 10 ** 7, shortest=1).least == 1


def test_fit_fails_on_too_few_runs_or_cycles():
    lengths = geometric_lengths(0.5, 64, 8)
    with pytest.raises(ValueError):
        run_lengths.fit_tail(lengths, int(lengths.sum()), 9)
    with pytest.raises(ValueError):
        run_lengths.fit_tail(lengths, int(lengths.sum()) - 1, 1)
    with pytest.raises(ValueError):
        run_lengths.fit_tail(lengths, float(lengths.sum()), 1)
    with pytest.raises(ValueError):
        run_lengths.fit_tail(np.full(100, 4), 1000, 4)


# ----------------------------------------------------------------------------
# Length of a false-loss rate
# ----------------------------------------------------------------------------

def tail(ratio, upper, tail_runs=1000, cycles=10 ** 6, least=4):
    return Tail(least=least, longest=20, cycles=cycles, runs=500_000, tail_runs=tail_runs,
                ratio=ratio, ratio_upper=upper, fit_p=0.5)


def test_rate_reads_the_tail():
    item = tail(0.5, 0.55)
    assert run_lengths.false_loss_rate(item, 10, upper=False) == pytest.approx(1e-3 / 64)
    assert run_lengths.false_loss_rate(item, 10) == pytest.approx(1e-3 * 0.55 ** 6)
    assert run_lengths.false_loss_rate(item, 4) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        run_lengths.false_loss_rate(item, 3)


def test_shortest_length_is_the_first_below_the_target():
    # 1e-3 * 0.5^(L - 4) < 1e-9 first at L = 24
    item = tail(0.5, 0.55)
    assert run_lengths.shortest_length(item, upper=False) == 24
    assert run_lengths.false_loss_rate(item, 23, upper=False) >= 1e-9
    # with the bound: 1e-3 * 0.55^(L - 4) < 1e-9 first at L = 28
    assert run_lengths.shortest_length(item) == 28
    with pytest.raises(ValueError):
        run_lengths.shortest_length(tail(0.999999, 0.999999))


def test_choice_takes_the_worst_in_either_order():
    short, long = tail(0.5, 0.5), tail(0.6, 0.6)
    for items in ({"tt_250": short, "ss_275": long}, {"ss_275": long, "tt_250": short}):
        assert run_lengths.choose(items) == (run_lengths.shortest_length(long), "ss_275")
    # equal lengths: the higher rate at that length is the worst
    low, high = tail(0.5, 0.5, tail_runs=1000), tail(0.5, 0.5, tail_runs=1100)
    for items in ({"a": low, "b": high}, {"b": high, "a": low}):
        assert run_lengths.choose(items)[1] == "b"
    with pytest.raises(ValueError):
        run_lengths.choose({})


# ----------------------------------------------------------------------------
# Decisions of the model
# ----------------------------------------------------------------------------

def test_model_decisions_are_one_a_cycle():
    decisions = run_lengths.decisions(parameters(), 250e6, 4000, seed=3, settle=500)
    assert decisions.size == 4000
    assert set(np.unique(decisions)) == {-1, 1}
    lengths = run_lengths.run_lengths(decisions)
    assert 1.5 < lengths.mean() < 4


def test_model_decisions_fail_out_of_lock():
    # a detector 0.3 ns off holds the ring's edge outside the window, so it never locks
    with pytest.raises(ValueError, match="lock"):
        run_lengths.decisions(parameters(detector_offset=0.3e-9), 250e6, 2000, seed=3,
                              settle=200)
