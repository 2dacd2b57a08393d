# ----------------------------------------------------------------------------
# run_lengths.py : runs of equal decisions in the locked loop
# ----------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np

from cirmo import model

# BOUND_DROP is half the 95 % point of chi-square with one degree of freedom,
# the fall of the log-likelihood at a 95 % bound of one parameter.
TARGET_RATE    = 1e-9
LEAST_EXPECTED = 5
FIT_LEVEL      = 0.05
BOUND_DROP     = 1.920729
LONGEST_LIMIT  = 256
SETTLE_REFS    = 2000


class Tail(NamedTuple):
    """Geometric fit of the runs of `least` cycles or more.

    P(n | n >= least) = (1 - ratio) ratio^(n - least). ratio_upper is the
    ratio's 95 % upper bound from the profile likelihood, and fit_p the
    chi-square p-value of the fit over its span."""
    least: int
    longest: int
    cycles: int
    runs: int
    tail_runs: int
    ratio: float
    ratio_upper: float
    fit_p: float


# ----------------------------------------------------------------------------
# Runs and their histogram
# ----------------------------------------------------------------------------

def run_lengths(decisions):
    """Lengths of the runs of equal decisions (+1 late, -1 early, one a cycle).

    The first and the last run are cut by the record's ends and are left
    out. A value other than +1 or -1, or a record without a complete run, fails."""
    if decisions is None:
        raise ValueError("the decisions are missing")
    values = np.asarray(decisions)
    if values.ndim != 1:
        raise ValueError(f"decisions must be one a cycle, got shape {values.shape}")
    if values.size and not np.all(np.isin(values, (-1, 1))):
        raise ValueError("a decision is neither +1 nor -1")
    changes = np.flatnonzero(np.diff(values) != 0) + 1
    if changes.size < 2:
        raise ValueError("the decisions hold no complete run")
    return np.diff(changes).astype(np.int64)


def histogram(lengths):
    """Count of runs by length, index 0 unused."""
    lengths = np.asarray(lengths)
    if lengths.size == 0 or lengths.min() < 1:
        raise ValueError("run lengths must be at least 1")
    return np.bincount(lengths)


# ----------------------------------------------------------------------------
# Tail fit
# ----------------------------------------------------------------------------

def log_likelihood(ratio, excess, count):
    return count * math.log(1 - ratio) + excess * math.log(ratio)


def upper_bound(excess, count, ratio):
    """Ratio above the best fit where the log-likelihood has dropped by BOUND_DROP."""
    if excess == 0:
        return 1 - math.exp(-BOUND_DROP / count)
    best = log_likelihood(ratio, excess, count)
    low, high = ratio, 1.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if best - log_likelihood(middle, excess, count) < BOUND_DROP:
            low = middle
        else:
            high = middle
    return low


def goodness(lengths, least, ratio):
    """Chi-square p-value of the geometric tail, trailing bins merged to 5 expected."""
    from scipy.stats import chi2

    tail = lengths[lengths >= least]
    observed, expected = [], []
    length = least
    while True:
        chance = (1 - ratio) * ratio ** (length - least)
        rest = ratio ** (length + 1 - least)
        if tail.size * rest < LEAST_EXPECTED or length - least >= LONGEST_LIMIT:
            observed.append(int(np.sum(tail >= length)))
            expected.append(tail.size * ratio ** (length - least))
            break
        observed.append(int(np.sum(tail == length)))
        expected.append(tail.size * chance)
        length += 1
    if len(observed) < 3:
        return math.nan
    observed, expected = np.array(observed), np.array(expected)
    statistic = float(np.sum((observed - expected) ** 2 / expected))
    return float(chi2.sf(statistic, len(observed) - 2))


def fit_tail(lengths, cycles, least):
    """Geometric fit, by maximum likelihood, of the runs of `least` or more."""
    lengths = np.asarray(lengths)
    histogram(lengths)
    if not isinstance(cycles, (int, np.integer)) or cycles < lengths.sum():
        raise ValueError(f"{cycles!r} cycles cannot hold runs of {lengths.sum()} cycles")
    tail = lengths[lengths >= least]
    if tail.size < LEAST_EXPECTED:
        raise ValueError(f"only {tail.size} runs of {least} or more, too few to fit")
    excess = int(np.sum(tail - least))
    ratio = excess / (excess + tail.size)
    if ratio == 0:
        raise ValueError(f"every run of {least} or more is exactly {least} long")
    return Tail(least=int(least), longest=int(lengths.max()), cycles=int(cycles),
                runs=int(lengths.size), tail_runs=int(tail.size), ratio=ratio,
                ratio_upper=upper_bound(excess, tail.size, ratio),
                fit_p=goodness(lengths, least, ratio))


def supported_tail(lengths, cycles, shortest=2):
    """Fit from the shortest length at which the geometric passes its chi-square
    test at FIT_LEVEL, scanning upward from `shortest`."""
    lengths = np.asarray(lengths)
    for least in range(shortest, min(int(lengths.max()), LONGEST_LIMIT) + 1):
        try:
            tail = fit_tail(lengths, cycles, least)
        except ValueError:
            break
        if tail.fit_p >= FIT_LEVEL:
            return tail
    raise ValueError(f"no geometric tail from {shortest} passes the chi-square test")


# ----------------------------------------------------------------------------
# False loss of lock
# ----------------------------------------------------------------------------

def false_loss_rate(tail, length, upper=True):
    """Runs that reach `length` a reference cycle, read from the fitted tail."""
    if length < tail.least:
        raise ValueError(f"length {length} lies below the fit's span from {tail.least}")
    ratio = tail.ratio_upper if upper else tail.ratio
    return tail.tail_runs / tail.cycles * ratio ** (length - tail.least)


def shortest_length(tail, target=TARGET_RATE, upper=True):
    """Shortest run length whose false-loss rate lies below target."""
    for length in range(tail.least, tail.least + LONGEST_LIMIT):
        if false_loss_rate(tail, length, upper) < target:
            return length
    raise ValueError(f"no length up to {tail.least + LONGEST_LIMIT} gives a rate "
                     f"below {target:g}")


def choose(tails, target=TARGET_RATE, upper=True):
    """The length for every item, and the item that needs it.

    tails maps a name to its Tail; the worst item is the one that needs the
    longest run, then the higher rate at that length."""
    if not tails:
        raise ValueError("no tail to choose from")
    needs = {name: shortest_length(tail, target, upper) for name, tail in tails.items()}
    length = max(needs.values())
    worst = max((name for name in tails if needs[name] == length),
                key=lambda name: false_loss_rate(tails[name], length, upper))
    return length, worst


# ----------------------------------------------------------------------------
# Locked runs of the model
# ----------------------------------------------------------------------------

def decisions(parameters, ref_frequency, cycles, seed, settle=SETTLE_REFS):
    """Decisions of `cycles` tracking cycles after `settle` more, every noise source on.

    A miss or a cycle without a decision fails, because then the run did not
    stay in lock."""
    loop, first = model.tracking_run(parameters, ref_frequency, settle + cycles, seed)
    records = loop.records[first + settle:loop.cycle + 1]
    if records.shape[0] != cycles:
        raise ValueError(f"the run holds {records.shape[0]} cycles, not {cycles}")
    if np.any(records[:, model.R_MISS] != 0) or np.any(records[:, model.R_DECISION] == 0):
        raise ValueError(f"the locked run at {ref_frequency / 1e6:.0f} MHz and seed {seed} "
                         "has a miss or a cycle without a decision")
    return records[:, model.R_DECISION].astype(np.int64)
