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


def quadrature_error(time, i, ib, q, qb, settle):
    """Worst mean spacing error of the four phases, against a quarter period.

    The edges in order are I rising, Q rising, I falling and Q falling, each
    taken from the differential crossing of its pair.
    """
    time = _column(time, "time")
    i, ib = _pair(i, ib, "I")
    q, qb = _pair(q, qb, "Q")
    if not time.size == i.size == q.size:
        raise ValueError(f"time, I and Q have {time.size}, {i.size} and {q.size} points")
    keep = time > settle
    t = time[keep]
    phases = [measure.crossings(t, i[keep] - ib[keep], 0.0, "rising"),
              measure.crossings(t, q[keep] - qb[keep], 0.0, "rising"),
              measure.crossings(t, i[keep] - ib[keep], 0.0, "falling"),
              measure.crossings(t, q[keep] - qb[keep], 0.0, "falling")]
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
