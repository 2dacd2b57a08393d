# ----------------------------------------------------------------------------
# detector.py : phase detector decisions, trim search and timing offset
# ----------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from cirmo import loopdeck, measure, spice
from cirmo.loopdeck import REF_PERIOD

BITS         = 5
SAMPLE_AFTER = 500e-12

# A noiseless transient mostly repeats one decision every cycle once the first
# has settled, so a calibration step counts 3 cycles after 1 and not the
# logic's 16. A step near the turn can still change later: at ss the pd
# bench's step at code 19 read late, late, early, early. The count is odd, so
# a step never ties at half. A step of the whole core costs about 35 s of CPU a
# cycle, so the core deck counts the one cycle that follows the settling one.
SETTLE_REFS      = 1
COUNT_REFS       = 3
CORE_COUNT_REFS  = 1


class Step(NamedTuple):
    code: int
    decisions: np.ndarray


class Search(NamedTuple):
    code: int
    steps: tuple


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def sample_times(first_edge, count, period=REF_PERIOD):
    """Times at which the decisions of count reference edges are read.

    The latch holds a decision from its rising reference edge to the next one,
    so each is read SAMPLE_AFTER the rising edge, long after it has settled."""
    if count < 1:
        raise ValueError(f"{count} reference edges leave nothing to read")
    return first_edge + np.arange(count) * period + SAMPLE_AFTER


def decisions(t, early, late, samples, vdd):
    """Early (1) or late (0) at each sample time; a level that is not clear fails."""
    t, early = measure._waveform(t, early, "early")
    late = measure._vector(late, "late")
    if late.size != t.size:
        raise ValueError(f"time has {t.size} points and late has {late.size}")
    samples = measure._vector(samples, "samples")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    if samples.min() < t[0] or samples.max() > t[-1]:
        raise ValueError(f"samples {samples.min():.6g} to {samples.max():.6g} s lie outside "
                         f"the run {t[0]:.6g} to {t[-1]:.6g} s")

    high, low = 0.8 * vdd, 0.2 * vdd
    early_level = np.interp(samples, t, early)
    late_level = np.interp(samples, t, late)
    valid = (((early_level > high) & (late_level < low))
             | ((early_level < low) & (late_level > high)))
    if not np.all(valid):
        bad = ", ".join(f"{time * 1e9:.3f}" for time in samples[~valid])
        raise ValueError(f"early and late are not complementary at {bad} ns")
    return (early_level > high).astype(int)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def successive_approximation(decide, bits=BITS):
    """Trim code of a successive approximation on the early fraction.

    decide(code) returns the counted decisions at that code. A later decision
    point gives more early decisions, so a bit is kept while fewer than half
    of the decisions are early."""
    code = 0
    steps = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        counted = np.asarray(decide(trial))
        if counted.ndim != 1 or counted.size == 0 or not np.all(np.isin(counted, (0, 1))):
            raise ValueError(f"code {trial}: decisions {counted!r} are not a row of 0 and 1")
        steps.append(Step(trial, counted.astype(int)))
        if counted.mean() < 0.5:
            code = trial
    return Search(code, tuple(steps))


def trim_end(code, bits=BITS):
    """1 when a search ended on its first or last code, so ran out of range."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
            or not 0 <= code < 2 ** bits:
        raise ValueError(f"{code!r} is not a {bits}-bit trim code")
    return int(code in (0, 2 ** bits - 1))


# ----------------------------------------------------------------------------
# Timing offset
# ----------------------------------------------------------------------------

def nearest(edges, time):
    """The edge nearest to time."""
    edges = measure._vector(edges, "edges")
    if not np.isfinite(time):
        raise ValueError(f"time {time} is not finite")
    return float(edges[np.argmin(np.abs(edges - time))])


def edge_lead(t, refp, refn, fbp, fbn, after):
    """Reference crossing after `after`, and the nearest fb crossing less that time."""
    t, refp = measure._waveform(t, refp, "refp")
    ref = measure.crossings(t, refp - measure._vector(refn, "refn"), 0.0, "rising")
    fb = measure.crossings(t, measure._vector(fbp, "fbp") - measure._vector(fbn, "fbn"),
                           0.0, "rising")
    ref = ref[ref > after]
    if ref.size == 0:
        raise ValueError(f"no rising reference crossing after {after:.6g} s")
    if fb.size == 0:
        raise ValueError("no rising fb crossing")
    return nearest(fb, ref[0]) - ref[0], float(ref[0])


def bisect_offset(probe, low, high, rounds):
    """fb-to-reference time at which the decision turns from early to late.

    probe(shift) returns the decision and the fb-to-reference time with the fb
    edge moved by shift; the decision must be early at low and late at high."""
    if not low < high:
        raise ValueError(f"bracket {low:.6g} to {high:.6g} s is empty")
    if rounds < 0:
        raise ValueError(f"{rounds} rounds")
    early_low, time_low = probe(low)
    early_high, time_high = probe(high)
    if early_low != 1 or early_high != 0:
        raise ValueError(f"decision does not turn inside the bracket ({early_low} at "
                         f"{time_low * 1e12:.1f} ps, {early_high} at {time_high * 1e12:.1f} ps)")
    for _ in range(rounds):
        middle = (low + high) / 2
        early, time = probe(middle)
        if early not in (0, 1):
            raise ValueError(f"decision {early!r} at {middle:.6g} s is not 0 or 1")
        if early:
            low, time_low = middle, time
        else:
            high, time_high = middle, time
    return (time_low + time_high) / 2


class Turn(NamedTuple):
    time: float
    shift: float
    probes: int


def bisect_near(probe, low, high, rounds, guess, span):
    """bisect_offset's turn, searched from span grid steps either side of guess.

    The grid is that of bisect_offset over low to high, so a decision that
    turns once ends on the same pair of grid points. The bracket doubles
    outwards until its ends are early and late, and a turn outside low to high
    fails as it does there. Returns the time, the shift halfway between the
    pair and the number of probes."""
    if not low < high:
        raise ValueError(f"bracket {low:.6g} to {high:.6g} s is empty")
    if rounds < 1 or span < 1:
        raise ValueError(f"{rounds} rounds and a span of {span} steps leave no search")
    if not np.isfinite(guess):
        raise ValueError(f"guess {guess} is not finite")
    count = 2 ** rounds
    step = (high - low) / count
    seen = {}

    def at(index):
        if index not in seen:
            early, time = probe(low + index * step)
            if early not in (0, 1):
                raise ValueError(f"decision {early!r} at grid point {index} is not 0 or 1")
            seen[index] = (early, time)
        return seen[index]

    def outside(index):
        early, time = at(index)
        return ValueError(f"decision does not turn inside the bracket ({early} at "
                          f"{time * 1e12:.1f} ps at the {'low' if index == 0 else 'high'} end)")

    centre = min(max(int(round((guess - low) / step)), 0), count)
    first, last = max(centre - span, 0), min(centre + span, count)
    width = last - first
    while at(first)[0] != 1:
        if first == 0:
            raise outside(first)
        first, last, width = max(first - width, 0), first, 2 * width
    while at(last)[0] != 0:
        if last == count:
            raise outside(last)
        first, last, width = last, min(last + width, count), 2 * width
    while last - first > 1:
        middle = (first + last) // 2
        if at(middle)[0]:
            first = middle
        else:
            last = middle
    shift = low + (first + last) / 2 * step
    return Turn((at(first)[1] + at(last)[1]) / 2, shift, len(seen))


# ----------------------------------------------------------------------------
# Input load
# ----------------------------------------------------------------------------

def capacitance(t, current, swing, start, stop):
    """Charge through a source over [start, stop], divided by the swing that drew it."""
    t, current = measure._waveform(t, current, "current")
    if not (np.isfinite(swing) and swing > 0):
        raise ValueError(f"swing must be positive, got {swing}")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the run "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")

    # trapezoid over the window, ends interpolated
    inside = (t > start) & (t < stop)
    time = np.concatenate(([start], t[inside], [stop]))
    value = np.interp(time, t, current)
    charge = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(abs(charge) / swing)


# ----------------------------------------------------------------------------
# Calibration in the core deck
# ----------------------------------------------------------------------------

def core_trim_search(corner, setting, run=spice.run):
    """Trim code from a calibration of the whole core deck at its corner.

    cal_en is high, the ring runs at the band code and fine value of setting
    with the divider held, and injection and the pump are off. The search is
    the logic's, one deck a step. Returns Search(code, steps), each step with
    the decisions that it counted."""
    vfine = setting.vfine_forced if setting.vfine_forced is not None else setting.vfine_start
    refs = SETTLE_REFS + CORE_COUNT_REFS
    samples = sample_times(setting.ref_delay, refs)
    stop = samples[-1] + 100e-12

    def decide(code):
        step = loopdeck.Setting(
            coarse=setting.coarse, trim=code, ring_en=1, inj_en=0, cp_en=0, boost=0, cal_en=1,
            vf_preset=0, fup=0, fdn=0, pre_rstb=1, align_refs=refs, vfine_start=vfine,
            vfine_forced=vfine, refs=stop / REF_PERIOD, max_step=setting.max_step,
            settled=dict(setting.settled), ref_delay=setting.ref_delay,
            extra=[".save v(early) v(late)"])
        body, tstop = loopdeck.bench_body(corner, step)
        data = run(corner, f"core_trim_{code}", body, tstop=tstop,
                   save=["v(early)", "v(late)"]).data
        seen = decisions(data["time"], data["v(early)"], data["v(late)"], samples, corner.vdd)
        return seen[SETTLE_REFS:]

    return successive_approximation(decide)
