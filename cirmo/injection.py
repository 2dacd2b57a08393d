# ----------------------------------------------------------------------------
# injection.py : injection transfer, edge shifts and window landing
# ----------------------------------------------------------------------------
import threading
from typing import NamedTuple

import numpy as np

from cirmo import measure


class Transfer(NamedTuple):
    errors: np.ndarray
    delays: np.ndarray
    refs: np.ndarray


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _values(values, name, least=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} must be a 1-D array of at least {least} values, "
                         f"got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name, least=1):
    array = _values(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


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
