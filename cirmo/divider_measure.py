# ----------------------------------------------------------------------------
# divider_measure.py : exact division check and bracket search
# ----------------------------------------------------------------------------
import numpy as np

from cirmo import measure


# ----------------------------------------------------------------------------
# Division check
# ----------------------------------------------------------------------------

def exact_division(time, clock, output, ratio, start, vdd, periods):
    """True when at least periods output periods follow start and each holds
    exactly ratio clock periods, with the output swinging rail to rail.

    An output with too few edges or short of the rails is a failed point, not an error.
    """
    if ratio < 1 or periods < 1:
        raise ValueError(f"ratio {ratio} and periods {periods} must both be at least 1")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    clock_edges = measure.crossings(time, clock, vdd / 2, "rising")
    output_edges = measure.crossings(time, output, vdd / 2, "rising")
    output_edges = output_edges[output_edges > start]
    if output_edges.size < periods + 1:
        return False
    late = np.asarray(time) > start
    swing = np.asarray(output)[late]
    if swing.min() > 0.1 * vdd or swing.max() < 0.9 * vdd:
        return False
    counts = np.diff(np.searchsorted(clock_edges, output_edges))
    return bool(np.all(counts == ratio))


# ----------------------------------------------------------------------------
# Bracket search
# ----------------------------------------------------------------------------

def _results(passed):
    if not passed:
        raise ValueError("no simulated point")
    for index, result in passed.items():
        if not isinstance(result, (bool, np.bool_)):
            raise ValueError(f"point {index} has no pass or fail, got {result!r}")
    return passed


def bracket(passed):
    """Highest grid index passed with every lower simulated index, and the next simulated one.

    passed maps grid index to pass or fail. Either end is None when no point
    qualifies, so a first point that fails gives (None, first).
    """
    low, high = None, None
    for index in sorted(_results(passed)):
        if passed[index]:
            if high is None:
                low = index
        elif high is None:
            high = index
    return low, high


def next_point(passed):
    """Grid index halfway into the open bracket, or None once it is closed."""
    low, high = bracket(passed)
    if low is not None and high is not None and high - low > 1:
        return (low + high) // 2
    return None


def common_fmax(highest):
    """Highest input frequency that every divider divides exactly."""
    if not highest:
        raise ValueError("no divider result")
    values = np.asarray(list(highest.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a divider has no highest frequency: {highest}")
    return float(values.min())
