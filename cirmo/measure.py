# ----------------------------------------------------------------------------
# measure.py : edge, spur, count and power measurements
# ----------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np


class Unmeasurable(Exception):
    """A figure that the circuit's behaviour leaves without a value, with the reason.

    It is not a ValueError, because a garbled input must fail the bench and
    this must not."""


class EdgeErrors(NamedTuple):
    errors: np.ndarray
    refs: np.ndarray


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v, name):
    t = _increasing(t, "time")
    v = _vector(v, name)
    if v.size != t.size:
        raise ValueError(f"time has {t.size} points and {name} has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    return t, v


# ----------------------------------------------------------------------------
# Edge times
# ----------------------------------------------------------------------------

def crossings(t, v, level=0.0, direction="rising"):
    """Linearly interpolated times at which v passes level.

    direction is "rising" (or +1), "falling" (or -1) or "both" (or 0), the
    last in time order.
    """
    t, v = _waveform(t, v, "v")
    if direction in ("falling", -1):
        v, level = -v, -level
    elif direction not in ("rising", 1, "both", 0):
        raise ValueError(f"direction must be 'rising', 'falling' or 'both', not {direction!r}")

    below = v < level
    if direction in ("both", 0):
        index = np.flatnonzero(below[:-1] != below[1:])
    else:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _line_fits(edges, ends, fit):
    """Prediction of edge ends[k] and the period, from a line through the fit edges ahead of it."""
    x = np.arange(fit) - (fit - 1) / 2
    window = edges[ends[:, None] - fit + np.arange(fit)]
    origin = window[:, :1]
    slope = (window - origin) @ x / (x @ x)
    predicted = origin[:, 0] + (window - origin).mean(axis=1) + slope * (fit + 1) / 2
    return predicted, slope


def _first_after(i_edges, ref_edges, fit):
    injected = np.searchsorted(i_edges, ref_edges, side="right")
    refs = np.flatnonzero((injected >= fit) & (injected < i_edges.size))
    return injected[refs], refs


def injected_errors(i_edges, ref_edges, fit=15):
    """e_k of every reference edge that has fit I edges ahead of its injected edge.

    Returns EdgeErrors(errors, refs), refs indexing ref_edges.
    """
    i_edges = _increasing(i_edges, "i_edges")
    ref_edges = _increasing(ref_edges, "ref_edges")
    if fit < 2:
        raise ValueError("the straight-line fit needs at least two edges")
    injected, refs = _first_after(i_edges, ref_edges, fit)
    predicted, _ = _line_fits(i_edges, injected, fit)
    return EdgeErrors(i_edges[injected] - predicted, refs)


def free_periods(i_edges, ref_edges, fit=15):
    """Period of the ring's own edges ahead of each injected edge, from the same line fit.

    Returns EdgeErrors(periods, refs), refs indexing ref_edges as in injected_errors."""
    i_edges = _increasing(i_edges, "i_edges")
    ref_edges = _increasing(ref_edges, "ref_edges")
    if fit < 2:
        raise ValueError("the straight-line fit needs at least two edges")
    injected, refs = _first_after(i_edges, ref_edges, fit)
    _, periods = _line_fits(i_edges, injected, fit)
    return EdgeErrors(periods, refs)


def own_offsets(edges, times, fit=15):
    """Each time less the ring's own edge nearest to it, predicted from the fit edges before that.

    With the feedback crossings at the mux and the reference's crossings
    there, this is how late each reference reaches the ring's own edge, the
    edge that the window replaces, whatever the window does to it. Times
    without fit edges ahead of their nearest edge are left out; returns
    EdgeErrors(offsets, indices into times)."""
    edges = _increasing(edges, "edges")
    times = _increasing(times, "times")
    if fit < 2:
        raise ValueError("the straight-line fit needs at least two edges")
    nearest = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    nearest -= (times - edges[nearest - 1] < edges[nearest] - times).astype(int)
    keep = np.flatnonzero(nearest >= fit)
    predicted, _ = _line_fits(edges, nearest[keep], fit)
    return EdgeErrors(times[keep] - predicted, keep)


def decision_split(lateness, decisions):
    """How well one threshold on the reference's lateness separates the decisions.

    lateness holds how late each reference reached the ring's own edge, and
    decisions the detector's decision at it (1 early, 0 late). An early
    decision means the ring's edge came first, so early decisions must lie
    above every late one. Returns (faults, threshold): the fewest decisions
    that break that order for the best threshold, and that threshold, the
    midpoint between the two latenesses it falls between (None where every
    decision is alike)."""
    lateness = _vector(lateness, "lateness")
    decisions = np.asarray(decisions)
    if decisions.shape != lateness.shape:
        raise ValueError(f"{decisions.size} decisions for {lateness.size} latenesses")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError(f"decisions {decisions!r} are not a row of 0 and 1")
    if decisions.min() == decisions.max():
        return 0, None
    order = np.argsort(lateness, kind="stable")
    values, early = lateness[order], decisions[order].astype(int)
    # faults with the threshold below point k: early ones below it plus late ones above
    below_early = np.concatenate(([0], np.cumsum(early)))
    above_late = np.concatenate((np.cumsum((1 - early)[::-1])[::-1], [0]))
    faults = below_early + above_late
    best = int(np.argmin(faults))
    if best == 0:
        threshold = values[0]
    elif best == values.size:
        threshold = values[-1]
    else:
        threshold = 0.5 * (values[best - 1] + values[best])
    return int(faults[best]), float(threshold)


def correction_signs(periods, refs, decisions):
    """Cycles whose change of the ring's period follows the decision that made it.

    periods[k] is the free-running period ahead of the injection at
    reference refs[k], and decisions[k] the detector's decision at that
    reference (1 early, 0 late). The pump's packet of decision k acts in the
    cycle that follows it, so an early decision (ring ahead) must lengthen
    the period ahead of reference refs[k] + 1, and a late one shorten it.
    Returns (right, counted) over the references that have both periods."""
    periods = _vector(periods, "periods")
    refs = np.asarray(refs)
    decisions = np.asarray(decisions)
    if not periods.shape == refs.shape == decisions.shape:
        raise ValueError(f"{periods.size} periods, {refs.size} references and "
                         f"{decisions.size} decisions")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError(f"decisions {decisions!r} are not a row of 0 and 1")
    if np.any(np.diff(refs) <= 0):
        raise ValueError("references are not increasing")
    pairs = np.flatnonzero(np.diff(refs) == 1)
    if pairs.size == 0:
        raise ValueError("no two consecutive references to compare")
    longer = periods[pairs + 1] > periods[pairs]
    right = longer == (decisions[pairs] == 1)
    return int(np.count_nonzero(right)), int(pairs.size)


def periods_per_reference(i_edges, ref_edges):
    """Output periods in reference cycle k, from reference edge k to edge k+1."""
    i_edges = _increasing(i_edges, "i_edges")
    ref_edges = _increasing(ref_edges, "ref_edges")
    if ref_edges.size < 2:
        raise ValueError("a reference cycle needs two reference edges")

    # I edges in (ref k, ref k+1], so the injected edge opens its own cycle
    return np.diff(np.searchsorted(i_edges, ref_edges, side="right"))


# ----------------------------------------------------------------------------
# Lock and static error
# ----------------------------------------------------------------------------

def locked_refs(errors, periods, misses, limit=10e-12, periods_wanted=16):
    """Locked reference cycles counted back from the end of the run.

    errors, periods and misses are aligned on the same reference cycles.
    """
    errors = _vector(errors, "errors")
    periods = _vector(periods, "periods")
    misses = _vector(misses, "misses")
    if not errors.size == periods.size == misses.size:
        raise ValueError(f"errors, periods and misses have {errors.size}, {periods.size} "
                         f"and {misses.size} cycles")

    locked = (periods == periods_wanted) & (misses == 0) & (np.abs(errors) <= limit)
    unlocked = np.flatnonzero(~locked)
    return int(locked.size if unlocked.size == 0 else locked.size - 1 - unlocked[-1])


def static_error(errors, last=32):
    """|mean e_k| over the last cycles of the run."""
    errors = _vector(errors, "errors")
    if errors.size < last:
        raise ValueError(f"static error needs {last} cycles, got {errors.size}")
    return float(abs(errors[-last:].mean()))


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def spur_dbc(edges, ref_period, cycles=32):
    """Reference spur 20*log10(A/2) from the edge times of the last cycles."""
    edges = _increasing(edges, "edges")
    if not np.isfinite(ref_period) or ref_period <= 0:
        raise ValueError(f"ref_period must be positive, got {ref_period}")

    # edges per reference cycle
    per_ref = int(round(ref_period / np.median(np.diff(edges))))
    if per_ref < 3:
        raise ValueError(f"{per_ref} edges per reference cycle leave no spur bin")
    count = cycles * per_ref
    if edges.size < count:
        raise ValueError(f"spur needs {count} edges, got {edges.size}")
    t = edges[-count:] - edges[-count]
    n = np.arange(count)

    # Fit the trend through the cycle means, because they hold no component at
    # the reference frequency or its harmonics and a plain fit would leak one.
    means = t.reshape(cycles, per_ref).mean(axis=1)
    centres = n.reshape(cycles, per_ref).mean(axis=1)
    slope, intercept = np.polyfit(centres, means, 1)
    if abs(per_ref * slope - ref_period) > 0.02 * slope:
        raise ValueError(f"{per_ref} periods of {slope:.6g} s do not fill "
                         f"a reference period of {ref_period:.6g} s")

    # single-bin DFT at one cycle per reference period
    phase = 2 * np.pi * (t - (intercept + slope * n)) / slope
    amplitude = 2 / count * abs(np.sum(phase * np.exp(-2j * np.pi * n / per_ref)))
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(amplitude / 2))


# ----------------------------------------------------------------------------
# Figures of I and Q
# ----------------------------------------------------------------------------

WINDOW = 16
PHASE_FIGURES = ("locked_refs", "static_error", "spur_dbc")


class PhaseFigures(NamedTuple):
    locked_refs: int
    static_error: float
    spur_dbc: float


class PhaseCycles(NamedTuple):
    errors: np.ndarray
    refs: np.ndarray
    periods: np.ndarray
    edges: np.ndarray
    ref_edges: np.ndarray


def phase_cycles(edges, ref_edges, first, name):
    """Injected errors and periods of one output phase from reference edge first on.

    The edges kept are those of the counted cycles, after reference edge first
    and up to the last reference edge, so that a spur over the last cycles
    reads exactly the cycles that the other figures count."""
    edges = _increasing(edges, f"{name} edges")
    ref_edges = _increasing(ref_edges, "ref_edges")
    if not 0 <= first < ref_edges.size - 1:
        raise ValueError(f"first cycle {first} is outside the {ref_edges.size} reference edges")

    errors, refs = injected_errors(edges, ref_edges)
    periods = periods_per_reference(edges, ref_edges)
    keep = (refs >= first) & (refs < periods.size)
    if not np.any(keep):
        raise ValueError(f"{name}: no injected edge from cycle {first} on")
    return PhaseCycles(errors[keep], refs[keep], periods[refs[keep]],
                       edges[(edges > ref_edges[first]) & (edges <= ref_edges[-1])], ref_edges)


def phase_figure(figure, cycles, misses, ref_period, window=WINDOW):
    """One figure of a phase; misses is indexed by reference edge, as the miss flag
    read after each falling reference edge."""
    if figure == "locked_refs":
        misses = _vector(misses, "misses")
        if misses.size != cycles.ref_edges.size:
            raise ValueError(f"{misses.size} miss samples for {cycles.ref_edges.size} "
                             f"reference edges")
        return locked_refs(cycles.errors, cycles.periods, misses[cycles.refs])
    if figure == "static_error":
        return static_error(cycles.errors, window)
    if figure == "spur_dbc":
        return spur_dbc(cycles.edges, ref_period, window)
    raise ValueError(f"{figure!r} is not a figure of a phase")


def phase_figures(edges, ref_edges, misses, first, ref_period, name, window=WINDOW):
    """Locked cycles, static error and spur of one output phase."""
    cycles = phase_cycles(edges, ref_edges, first, name)
    return PhaseFigures(*(phase_figure(figure, cycles, misses, ref_period, window)
                          for figure in PHASE_FIGURES))


def worse_of_phases(i_figures, q_figures):
    """The worse of I and Q for each figure: fewer locked cycles, larger error and spur."""
    for figures, name in ((i_figures, "I"), (q_figures, "Q")):
        if not isinstance(figures, PhaseFigures):
            raise ValueError(f"{name} figures are missing")
    return PhaseFigures(min(i_figures.locked_refs, q_figures.locked_refs),
                        max(i_figures.static_error, q_figures.static_error),
                        max(i_figures.spur_dbc, q_figures.spur_dbc))


def report_phases(phases, ref_edges, misses, first, ref_period, report, window=WINDOW):
    """Each figure of each phase, reported as soon as it is known, then the worse of them.

    phases maps a phase name to its edges; report(figure, phase, value) is called
    once a figure, with phase None for the worse. A figure that cannot be computed
    leaves the others to be reported, and its reason is returned in the list of
    failures, which the caller must treat as a failed bench."""
    values = {}
    failures = []
    for name, edges in phases.items():
        try:
            cycles = phase_cycles(edges, ref_edges, first, name)
        except ValueError as error:
            failures.append(f"{name}: {error}")
            continue
        for figure in PHASE_FIGURES:
            try:
                value = phase_figure(figure, cycles, misses, ref_period, window)
            except ValueError as error:
                failures.append(f"{figure} of {name}: {error}")
                continue
            if not np.isfinite(value):
                failures.append(f"{figure} of {name}: {value} is not a figure")
                continue
            values[figure, name] = value
            report(figure, name, value)

    # worse of the phases, where every phase has the figure
    pick = {"locked_refs": min, "static_error": max, "spur_dbc": max}
    worse = {}
    for figure in PHASE_FIGURES:
        known = [values[figure, name] for name in phases if (figure, name) in values]
        if phases and len(known) == len(phases):
            worse[figure] = pick[figure](known)
            report(figure, None, worse[figure])
    if not phases:
        failures.append("no phase to measure")
    return worse, failures


# ----------------------------------------------------------------------------
# Monitor count and power
# ----------------------------------------------------------------------------

def monitor_count(pre_clk_edges, ref_edges, window=64):
    """pre_clk edges in the last window reference cycles."""
    pre_clk_edges = _increasing(pre_clk_edges, "pre_clk_edges")
    ref_edges = _increasing(ref_edges, "ref_edges")
    if ref_edges.size < window + 1:
        raise ValueError(f"a window of {window} cycles needs {window + 1} reference edges, "
                         f"got {ref_edges.size}")

    start, stop = ref_edges[-window - 1], ref_edges[-1]
    return int(np.count_nonzero((pre_clk_edges >= start) & (pre_clk_edges < stop)))


def locked_span(ref_edges, locked, window=WINDOW):
    """Start and end of the locked cycles at the end of a run, at most window of them.

    A cycle runs from its reference edge to the next, so the last reference
    edge closes the last counted cycle."""
    ref_edges = _increasing(ref_edges, "ref_edges")
    if isinstance(locked, bool) or not isinstance(locked, (int, np.integer)) or locked < 1:
        raise ValueError(f"{locked!r} locked cycles hold no span")
    cycles = min(int(locked), window)
    if cycles >= ref_edges.size:
        raise ValueError(f"{cycles} cycles need {cycles + 1} reference edges, "
                         f"got {ref_edges.size}")
    return float(ref_edges[-1 - cycles]), float(ref_edges[-1]), cycles


def levels_after(t, v, times, delay, vdd):
    """Whether v is high delay after each of times (1) or low (0)."""
    t, v = _waveform(t, v, "v")
    times = _vector(times, "times")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not (np.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay must be zero or positive, got {delay}")
    if times.min() + delay < t[0] or times.max() + delay > t[-1]:
        raise ValueError(f"a reading {delay:.3g} s after {times.max():.6g} s lies outside the run "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")
    return (np.interp(times + delay, t, v) > vdd / 2).astype(int)


def average_power_mw(t, supply_current, vdd, start, stop):
    """vdd times the mean supply current over [start, stop], in mW.

    supply_current flows into the circuit, so ngspice's i(vdd) must be negated.
    """
    t, current = _waveform(t, supply_current, "supply_current")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start}..{stop} is not inside the run {t[0]}..{t[-1]}")

    # trapezoid over the window, ends interpolated
    inside = (t > start) & (t < stop)
    time = np.concatenate(([start], t[inside], [stop]))
    value = np.interp(time, t, current)
    charge = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    power = vdd * charge / (stop - start) * 1e3
    if power < 0:
        raise ValueError(f"average power {power:.4g} mW is negative, check the current's sign")
    return float(power)
