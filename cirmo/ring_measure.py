# ----------------------------------------------------------------------------
# ring_measure.py : ring period, band and quadrature figures
# ----------------------------------------------------------------------------
import numpy as np

from cirmo import checks, measure
from cirmo.spice import SimulationError

MIN_PERIODS  = 8
PERIOD_DRIFT = 0.005


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

_column = checks.finite


def _pair(plus, minus, name):
    plus = _column(plus, f"{name} plus")
    minus = _column(minus, f"{name} minus")
    if plus.size != minus.size:
        raise ValueError(f"{name}: the two sides have {plus.size} and {minus.size} points")
    return plus, minus


def _bands(columns, names):
    columns = [_column(values, name, 2) for values, name in zip(columns, names)]
    if len({values.size for values in columns}) != 1:
        raise ValueError(" and ".join(names) + " differ in length")
    return columns


def _phases(time, i, ib, q, qb):
    time = checks.increasing(time, "time", 4)
    i, ib = _pair(i, ib, "I")
    q, qb = _pair(q, qb, "Q")
    if not time.size == i.size == q.size:
        raise ValueError(f"time, I and Q have {time.size}, {i.size} and {q.size} points")
    return time, i, ib, q, qb


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

NEWTON_STEPS = 30


def crossings(time, values, direction="rising"):
    """Times at which values passes zero, each on the cubic through the four
    samples around its crossing.

    direction is "rising", "falling" or "both". On the ring's waveforms at
    tt, a straight line between two samples 2 ps apart misplaced an edge by up
    to 0.15 ps and the cubic by 0.003 ps, against the edges of a 0.5 ps run.
    """
    time = checks.increasing(time, "time", 4)
    values = _column(values, "values", 4)
    if values.size != time.size:
        raise ValueError(f"time has {time.size} points and values has {values.size}")
    if direction == "falling":
        values = -values
    elif direction not in ("rising", "both"):
        raise ValueError(f"direction must be 'rising', 'falling' or 'both', not {direction!r}")

    below = values < 0
    if direction == "both":
        index = np.flatnonzero(below[:-1] != below[1:])
    else:
        index = np.flatnonzero(below[:-1] & ~below[1:])

    # Newton form through samples first to first + 3, time taken from each crossing's left sample
    first = np.clip(index - 1, 0, time.size - 4)
    stencil = first[:, None] + np.arange(4)
    at = time[stencil] - time[index][:, None]
    divided = [values[stencil]]
    for order in range(1, 4):
        last = divided[-1]
        divided.append((last[:, 1:] - last[:, :-1]) / (at[:, order:] - at[:, :-order]))
    c0, c1, c2, c3 = (column[:, 0] for column in divided)

    def cubic(s):
        a, b, c = s - at[:, 0], s - at[:, 1], s - at[:, 2]
        value = c0 + a * (c1 + b * (c2 + c * c3))
        slope = c1 + c2 * (a + b) + c3 * (a * b + a * c + b * c)
        return value, slope

    # Newton's method held inside the bracket, bisection where it leaves
    low = np.zeros(index.size)
    high = time[index + 1] - time[index]
    left = values[index]
    s = -left / (values[index + 1] - left) * high
    for _ in range(NEWTON_STEPS):
        value, slope = cubic(s)
        same = (value < 0) == (left < 0)
        low = np.where(same, s, low)
        high = np.where(same, high, s)
        with np.errstate(divide="ignore", invalid="ignore"):
            newton = s - value / slope
        s = np.where((newton > low) & (newton < high), newton, 0.5 * (low + high))
    return time[index] + s


def phase_edges(time, i, ib, q, qb):
    """Edges of the four phases in ring order: I rising, Q rising, I falling, Q falling."""
    time, i, ib, q, qb = _phases(time, i, ib, q, qb)
    return [crossings(time, i - ib, "rising"), crossings(time, q - qb, "rising"),
            crossings(time, i - ib, "falling"), crossings(time, q - qb, "falling")]


# ----------------------------------------------------------------------------
# Period and quadrature
# ----------------------------------------------------------------------------

def settled_period(time, plus, minus, settle, label, least_periods=MIN_PERIODS):
    """Mean period of the differential signal after settle, checked for drift and swing."""
    time = _column(time, "time")
    plus, minus = _pair(plus, minus, label)
    if least_periods < 2:
        raise ValueError(f"a drift check needs two periods, not {least_periods}")
    edges = measure.crossings(time, plus - minus)
    edges = edges[edges > settle]
    if len(edges) < least_periods + 1:
        raise SimulationError(f"{label}: {max(len(edges) - 1, 0)} periods after "
                              f"{settle * 1e9:.1f} ns, the ring does not oscillate")
    periods = np.diff(edges)
    half = len(periods) // 2
    early, late = periods[:half].mean(), periods[half:].mean()
    if abs(late - early) > PERIOD_DRIFT * late:
        raise SimulationError(f"{label}: period still drifts "
                              f"({early * 1e12:.2f} to {late * 1e12:.2f} ps)")
    swing = np.ptp((plus - minus)[time > settle])
    if swing < 0.5 * np.max(plus):
        raise SimulationError(f"{label}: differential swing {swing:.3f} V is too small")
    return periods.mean()


def segment_period(time, i, ib, q, qb, settle, end, label, least_periods=2):
    """Mean period between settle and end, checked for drift and swing as settled_period is.

    It is taken on the phase whose first edge after settle comes first, so a
    segment needs a quarter period ahead of its whole periods and not a whole one.
    """
    time, i, ib, q, qb = _phases(time, i, ib, q, qb)
    if least_periods < 2:
        raise ValueError(f"a drift check needs two periods, not {least_periods}")
    if not settle < end:
        raise ValueError(f"{label}: settling at {settle} is not before the end at {end}")
    phases = [edges[(edges > settle) & (edges < end)]
              for edges in phase_edges(time, i, ib, q, qb)]
    started = [edges for edges in phases if edges.size]
    edges = min(started, key=lambda edges: edges[0]) if started else np.array([])
    if len(edges) < least_periods + 1:
        raise SimulationError(f"{label}: {max(len(edges) - 1, 0)} periods between "
                              f"{settle * 1e9:.3f} and {end * 1e9:.3f} ns, fewer than "
                              f"{least_periods}")
    periods = np.diff(edges)
    half = len(periods) // 2
    early, late = periods[:half].mean(), periods[half:].mean()
    if abs(late - early) > PERIOD_DRIFT * late:
        raise SimulationError(f"{label}: period still drifts "
                              f"({early * 1e12:.2f} to {late * 1e12:.2f} ps)")
    inside = (time > settle) & (time < end)
    for name, plus, minus in (("I", i, ib), ("Q", q, qb)):
        swing = np.ptp((plus - minus)[inside])
        if swing < 0.5 * np.max(plus[inside]):
            raise SimulationError(f"{label}: differential swing of {name}, {swing:.3f} V, "
                                  "is too small")
    return float(periods.mean())


def quadrature_error(time, i, ib, q, qb, settle):
    """Worst mean spacing error of the four phases, against a quarter period.

    The edges in order are I rising, Q rising, I falling and Q falling, each
    taken from the differential crossing of its pair.
    """
    time, i, ib, q, qb = _phases(time, i, ib, q, qb)
    phases = [edges[edges > settle] for edges in phase_edges(time, i, ib, q, qb)]
    if phases[0].size == 0:
        raise SimulationError("quadrature: no I edge after settling")
    start = phases[0][0]
    phases = [edges[edges >= start] for edges in phases]
    count = min(len(edges) for edges in phases) - 1
    if count < MIN_PERIODS:
        raise SimulationError(f"quadrature: only {count} periods after settling")
    phases = [edges[:count + 1] for edges in phases]
    period = np.mean(np.diff(phases[0]))
    errors = []
    for k in range(4):
        later = phases[(k + 1) % 4]
        if k == 3:
            later = later[1:]
            spacing = later - phases[k][:count]
        else:
            spacing = later[:count] - phases[k][:count]
        if np.any(spacing <= 0) or np.any(spacing >= period):
            raise SimulationError("quadrature: phases out of order")
        errors.append(np.mean(spacing) - period / 4)
    return float(np.max(np.abs(errors))), period


# ----------------------------------------------------------------------------
# Tuning table
# ----------------------------------------------------------------------------

def require_fine_rise(table):
    """Fails unless frequency rises with vfine in every band (one row a code)."""
    if table is None:
        raise ValueError("tuning table is missing")
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] < 2:
        raise ValueError(f"tuning table must hold codes by fine levels, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("tuning table holds NaN or infinite values")
    if np.any(np.diff(table, axis=1) <= 0):
        raise SimulationError("frequency does not rise with vfine in every band")


def band_overlap(low, high):
    """Least overlap of adjacent bands, in percent.

    For codes k and k+1 the shared fine range is f(k, high end) - f(k+1, low
    end), and it is taken as a share of the smaller of the two bands' fine
    spans f(high end) - f(low end). A gap between bands gives a negative value.
    """
    low, high = _bands((low, high), ("low", "high"))
    span = high - low
    if np.any(span <= 0):
        raise ValueError("a band has no fine span")
    shared = high[:-1] - low[1:]
    return float(np.min(100 * shared / np.minimum(span[:-1], span[1:])))


def band_steps(mid):
    """Steps between adjacent codes at mid fine; every one must be positive."""
    mid = _column(mid, "mid", 2)
    steps = np.diff(mid)
    if np.any(steps <= 0):
        worst = int(np.argmin(steps))
        raise ValueError(f"frequency falls from code {worst} to {worst + 1}")
    return steps


def largest_step_pct(steps, mid):
    """Largest step at mid fine, as a share of the lower band."""
    steps = _column(steps, "steps")
    mid = _column(mid, "mid", 2)
    if steps.size != mid.size - 1:
        raise ValueError(f"{steps.size} steps for {mid.size} codes")
    return float(np.max(100 * steps / mid[:-1]))


def least_span_steps(steps, low, high):
    """Least ratio of a band's fine span to its step to the next code."""
    steps = _column(steps, "steps")
    low, high = _bands((low, high), ("low", "high"))
    if steps.size != low.size - 1:
        raise ValueError(f"{steps.size} steps for {low.size} codes")
    if np.any(steps <= 0):
        raise ValueError("a step between codes is not positive")
    return float(np.min((high - low)[:-1] / steps))


def nearest_band(mid, target):
    """Code whose mid-fine frequency lies nearest target, the lower code on a tie."""
    mid = _column(mid, "mid")
    if not np.isfinite(target) or target <= 0:
        raise ValueError(f"target must be a positive frequency, got {target}")
    return int(np.argmin(np.abs(mid - target)))


def fine_for_target(levels, freqs, target):
    """vfine at which the quadratic through the three fine points meets target.

    Of two roots within 50 mV of the fine span, the one nearer the middle level
    is taken.
    """
    levels = _column(levels, "levels", 3)
    freqs = _column(freqs, "freqs", 3)
    if levels.size != freqs.size:
        raise ValueError(f"{levels.size} fine levels for {freqs.size} frequencies")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("fine levels are not strictly increasing")
    coeff = np.polyfit(levels, freqs, 2)
    roots = np.roots(coeff - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= levels[0] - 0.05) & (roots <= levels[-1] + 0.05)]
    if len(roots) == 0:
        raise SimulationError(f"no fine setting reaches {target / 1e9:.2f} GHz")
    return float(roots[np.argmin(np.abs(roots - levels[len(levels) // 2]))])
