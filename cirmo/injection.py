# ----------------------------------------------------------------------------
# injection.py : injection transfer, edge shifts and window landing
# ----------------------------------------------------------------------------
import threading
from typing import NamedTuple

import numpy as np

from cirmo import checks, measure


class Transfer(NamedTuple):
    errors: np.ndarray
    delays: np.ndarray
    refs: np.ndarray


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

_values = checks.finite
_increasing = checks.increasing


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def transfer_points(i_edges, ref_edges, fit=15):
    """Error e_k and delay of the injected edge for every reference edge that has one.

    e_k is the loop's own definition (measure.injected_errors). The delay is
    the first I edge after the reference edge minus the reference edge.
    """
    i_edges = _increasing(i_edges, "i_edges")
    ref_edges = _increasing(ref_edges, "ref_edges")
    errors, refs = measure.injected_errors(i_edges, ref_edges, fit)
    injected = np.searchsorted(i_edges, ref_edges[refs], side="right")
    return Transfer(errors, i_edges[injected] - ref_edges[refs], refs)


def neighbour_slopes(errors, delays):
    """Slopes of delay against error between neighbouring points, sorted by error."""
    errors = _values(errors, "errors", least=2)
    delays = _values(delays, "delays", least=2)
    if errors.size != delays.size:
        raise ValueError(f"{errors.size} errors for {delays.size} delays")
    order = np.argsort(errors, kind="stable")
    step = np.diff(errors[order])
    if np.any(step == 0):
        raise ValueError("two injections have the same error, so their slope is undefined")
    return np.diff(delays[order]) / step


def fitted_slope(errors, delays):
    """Least-squares slope of delay against error over all points."""
    errors = _values(errors, "errors", least=2)
    delays = _values(delays, "delays", least=2)
    if errors.size != delays.size:
        raise ValueError(f"{errors.size} errors for {delays.size} delays")
    if np.ptp(errors) == 0:
        raise ValueError("every injection has the same error")
    return float(np.polyfit(errors, delays, 1)[0])


def largest_magnitude(values):
    """The value farthest from zero, with its sign; the earlier one wins a tie."""
    values = _values(values, "values")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return float(worst)


# ----------------------------------------------------------------------------
# Edge shifts
# ----------------------------------------------------------------------------

def same_edge(edges, moved_edges, moved, start, limit):
    """The edge of edges that has the index of moved among moved_edges, both counted
    from start; it must lie within limit of moved."""
    edges = _increasing(edges, "edges")
    moved_edges = _increasing(moved_edges, "moved_edges")
    if not all(np.isfinite(value) for value in (moved, start, limit)) or limit <= 0:
        raise ValueError(f"moved {moved}, start {start} and limit {limit} must be finite, "
                         "limit positive")
    if not np.any(moved_edges == moved):
        raise ValueError(f"{moved:.6g} s is not one of moved_edges")
    index = np.count_nonzero((moved_edges > start) & (moved_edges < moved))
    counted = edges[edges > start]
    if index >= counted.size:
        raise ValueError(f"edges hold {counted.size} edges after {start:.6g} s, "
                         f"edge {index} is missing")
    if abs(counted[index] - moved) > limit:
        raise ValueError(f"edge {index} moved by {(moved - counted[index]):.4g} s, "
                         f"more than {limit:.4g} s")
    return float(counted[index])


def windows(rises, falls):
    """(opening, closing) of every window that opens and closes in the record."""
    rises = _increasing(rises, "sel rises")
    falls = _increasing(falls, "sel falls")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0:
        raise ValueError("no window closes after it opens")
    rises, falls = rises[:count], falls[:count]
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise ValueError("sel rises and falls do not alternate")
    return np.column_stack((rises, falls))


def inside(edges, opening, closing):
    """The one edge inside a window."""
    edges = _values(edges, "edges")
    held = edges[(edges > opening) & (edges < closing)]
    if held.size != 1:
        raise ValueError(f"window {opening:.6g} to {closing:.6g} s holds {held.size} edges, "
                         "not one")
    return float(held[0])


def gaps(events, crossings):
    """Signed distance from each event to the nearest crossing (event minus crossing)."""
    events = _values(events, "events")
    crossings = _increasing(crossings, "crossings")
    nearest = np.abs(events[:, None] - crossings[None, :]).argmin(axis=1)
    return events - crossings[nearest]


def held(times, windows):
    """Whether each time falls inside one of the (opening, closing) windows."""
    times = _values(times, "times")
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2 or not np.all(np.isfinite(windows)):
        raise ValueError(f"windows must be (opening, closing) pairs, got shape {windows.shape}")
    return np.any((times[:, None] > windows[None, :, 0]) & (times[:, None] < windows[None, :, 1]),
                  axis=1)


def injection_faults(refs, periods, inside, per_ref=16):
    """Why each counted injection is not one, or an empty string where it is.

    refs indexes the reference edges, periods holds the output periods of each
    reference cycle (measure.periods_per_reference) and inside whether each of
    refs fell in a window. An injection needs its reference inside a window and
    a whole cycle of the ring's own edges ahead of it for the fit."""
    refs = np.asarray(refs, dtype=int)
    periods = _values(periods, "periods")
    inside = np.asarray(inside, dtype=bool)
    if refs.ndim != 1 or inside.shape != refs.shape:
        raise ValueError(f"{inside.size} window flags for {refs.size} reference edges")
    if refs.size == 0 or refs.min() < 1 or refs.max() > periods.size:
        raise ValueError("every counted reference edge needs the cycle ahead of it")
    faults = []
    for ref, held_ref in zip(refs, inside):
        count = int(periods[ref - 1])
        if count != per_ref:
            faults.append(f"{count} output periods in the cycle ahead of it")
        elif not held_ref:
            faults.append("reference edge outside every window")
        else:
            faults.append("")
    return faults


# ----------------------------------------------------------------------------
# Ring probes shared by several searches
# ----------------------------------------------------------------------------

class Probes:
    """frequency(code, vfine) for tuning.search, each point measured once.

    Searches for several targets probe the same codes at mid fine (code 16
    always), so they share one set of ring runs. Searches may run in threads,
    and a point asked for by two at once is measured by the first only."""

    def __init__(self, measure):
        self.measure = measure
        self.lock = threading.Lock()
        self.points = {}
        self.runs = 0

    def frequency(self, code, vfine):
        key = (int(code), round(float(vfine), 5))
        with self.lock:
            point = self.points.setdefault(key, {"lock": threading.Lock()})
        with point["lock"]:
            if "hz" not in point:
                hz = self.measure(code, vfine)
                with self.lock:
                    self.runs += 1
                point["hz"] = hz
        return point["hz"]


# ----------------------------------------------------------------------------
# Sweep grid and reference train
# ----------------------------------------------------------------------------

PS          = 1e-12
FULL_GRID   = (-15, -6, -2, -1, 0, 1, 2, 6, 15)
FIVE_POINTS = (-15, -6, 0, 6, 15)
SLOPE_SPAN  = 15e-12


def sweep_offsets(ring_period, full=True):
    """Reference offsets of the sweep, in s, in the order that they are injected.

    The full grid adds -T/8 and +T/8, the most that the fine step's residual
    of 1/128 leaves between two injections. They come last, because each
    pulse is placed from the one before on the ring that the injection
    re-timed, and an injection that fails there (a cycle of 17 output periods
    at ss and 250 MHz, CI run of commit 92c4d83 and the local run of commit
    74735e0) would misplace every point after it."""
    if not (np.isfinite(ring_period) and ring_period > 0):
        raise ValueError(f"ring period must be positive, got {ring_period}")
    inner = np.array(FULL_GRID if full else FIVE_POINTS, dtype=float) * PS
    if not full:
        return inner
    return np.concatenate((inner, [-ring_period / 8, ring_period / 8]))


def offset_label(offset, ring_period):
    """Short name of an offset for a figure: m15, 0, p6, mt8, pt8."""
    if abs(abs(offset) - ring_period / 8) < 1e-15:
        body = "t8"
    else:
        body = f"{abs(offset) / PS:.0f}"
    if abs(offset) < 1e-16:
        return "0"
    return ("m" if offset < 0 else "p") + body


def reference_train(alignment, lead, ring_period, offsets):
    """(rise, fall) of the alignment pulse, the lead injection and one injection at each offset.

    The alignment pulse is passed as the closed run has it, because its falling
    edge kicks the ring and a fall moved by a few ps moves the ring ahead of
    the window by tenths of a ps. The lead rises on the replaced edge, less
    the reference's delay to the mux, and each later pulse 16 ring periods
    after the one before plus its offset, because an injection re-times the
    ring to its reference. Each of these is high for 8 ring periods."""
    if not (np.isfinite(ring_period) and ring_period > 0):
        raise ValueError(f"ring period must be positive, got {ring_period}")
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be a 1-D array of numbers")
    if np.any(np.abs(offsets) >= 4 * ring_period):
        raise ValueError("an offset of a quarter reference period or more is no placement")
    rise, fall = alignment
    if not rise < fall < lead:
        raise ValueError(f"the lead at {lead:.6g} s must rise after the alignment pulse "
                         f"falls at {fall:.6g} s")
    high = 8 * ring_period
    pulses = [(rise, fall), (lead, lead + high)]
    rise = lead
    for offset in offsets:
        rise += 16 * ring_period + offset
        pulses.append((rise, rise + high))
    return pulses


# ----------------------------------------------------------------------------
# Placement in a run with the window held closed
# ----------------------------------------------------------------------------

def replaced_edge(feedback, clocks, hit_rises, hit_falls, after):
    """The feedback edge that the first window after `after` replaces, and its count.

    feedback holds the rising feedback crossings of a run with the window held
    closed. The window flop takes the decoded divider state (high from each hit
    rise to its fall) on a rising edge of its stage-1 clock tap (clocks), and
    the window then holds the first rising feedback crossing after that clock
    edge. The count is that of the feedback crossings after `after` ahead of it."""
    feedback = _increasing(feedback, "feedback edges")
    clocks = _increasing(clocks, "clock edges")
    hit_rises = _increasing(hit_rises, "hit rises")
    hit_falls = _increasing(hit_falls, "hit falls")
    if not np.isfinite(after):
        raise ValueError(f"after {after} is not a time")
    rises = hit_rises[hit_rises > after]
    if rises.size == 0:
        raise ValueError(f"no decoded window state after {after:.6g} s")
    pulses = windows(rises, hit_falls)
    opening, closing = pulses[0]
    caught = clocks[(clocks > opening) & (clocks < closing)]
    if caught.size != 1:
        raise ValueError(f"the decoded state {opening:.6g} to {closing:.6g} s holds "
                         f"{caught.size} clock edges, not one")
    later = feedback[feedback > caught[0]]
    if later.size == 0:
        raise ValueError(f"no feedback edge after the window's clock at {caught[0]:.6g} s")
    count = int(np.count_nonzero((feedback > after) & (feedback < later[0])))
    return float(later[0]), count


def ring_period(edges, start, stop, least=8):
    """Period of the edges in (start, stop), from a straight-line fit to their count."""
    edges = _increasing(edges, "edges")
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size < least:
        raise ValueError(f"{inside.size} edges between {start:.6g} and {stop:.6g} s, "
                         f"fewer than {least}")
    return float(np.polyfit(np.arange(inside.size), inside, 1)[0])


def disturbance(moved, closed, start, until):
    """Largest shift of the crossings in (start, until) against the same crossings of
    a run with the window held closed, paired by count; infinite where the counts differ."""
    moved = _increasing(moved, "crossings")
    closed = _increasing(closed, "closed crossings")
    if not start < until:
        raise ValueError(f"span {start:.6g} to {until:.6g} s is empty")
    one = moved[(moved > start) & (moved < until)]
    two = closed[(closed > start) & (closed < until)]
    if one.size != two.size:
        return float("inf")
    if one.size == 0:
        return 0.0
    return float(np.max(np.abs(one - two)))


def window_holds(opened, feedback):
    """Count of feedback edges inside each (opening, closing) window."""
    opened = np.asarray(opened, dtype=float)
    if opened.ndim != 2 or opened.shape[1] != 2 or not np.all(np.isfinite(opened)):
        raise ValueError(f"windows must be (opening, closing) pairs, got shape {opened.shape}")
    feedback = _increasing(feedback, "feedback edges")
    return np.array([np.count_nonzero((feedback > opening) & (feedback < closing))
                     for opening, closing in opened], dtype=int)


# ----------------------------------------------------------------------------
# Detector null and transfer slope
# ----------------------------------------------------------------------------

def detector_null(errors, decisions):
    """Injected-edge error at which the detector's decisions turn from late to early.

    decisions holds 1 for early and 0 for late at each point. In order of
    error they must read late up to one point and early from the next, since
    a ring edge ahead of the reference is early; the null is the midpoint of
    the errors of those two points. A grid that holds no turn, or more than
    one, leaves the null unmeasured."""
    errors = _values(errors, "errors", least=2)
    decisions = np.asarray(decisions)
    if decisions.shape != errors.shape:
        raise ValueError(f"{decisions.size} decisions for {errors.size} errors")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError(f"decisions {decisions!r} are not a row of 0 and 1")
    order = np.argsort(errors, kind="stable")
    errors, decisions = errors[order], decisions[order].astype(int)
    if np.any(np.diff(errors) == 0):
        raise ValueError("two points have the same error")
    turns = np.flatnonzero(np.diff(decisions) != 0)
    if turns.size == 0:
        side = "early" if decisions[0] else "late"
        raise measure.Unmeasurable(f"every decision is {side} from {errors[0] * 1e12:+.2f} to "
                                   f"{errors[-1] * 1e12:+.2f} ps, so the null lies outside the grid")
    if turns.size > 1:
        raise measure.Unmeasurable(f"the decisions turn {turns.size} times between "
                                   f"{errors[0] * 1e12:+.2f} and {errors[-1] * 1e12:+.2f} ps")
    turn = turns[0]
    if decisions[turn] == 1:
        raise measure.Unmeasurable(f"the decisions turn from early to late at "
                                   f"{errors[turn] * 1e12:+.2f} ps, the wrong way for the loop")
    return float((errors[turn] + errors[turn + 1]) / 2)


def transfer_slope(offsets, errors, delays, span=SLOPE_SPAN):
    """Largest neighbour slope of delay against error among the points placed within span."""
    offsets = _values(offsets, "offsets", least=2)
    errors = _values(errors, "errors", least=2)
    delays = _values(delays, "delays", least=2)
    if not offsets.size == errors.size == delays.size:
        raise ValueError(f"{offsets.size} offsets, {errors.size} errors and "
                         f"{delays.size} delays")
    inner = np.abs(offsets) <= span * (1 + 1e-9)
    if np.count_nonzero(inner) < 2:
        raise ValueError(f"fewer than two points within {span * 1e12:.0f} ps")
    return largest_magnitude(neighbour_slopes(errors[inner], delays[inner]))
