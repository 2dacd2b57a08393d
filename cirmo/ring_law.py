# ----------------------------------------------------------------------------
# ring_law.py : ring frequency law fitted to a few probes
# ----------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from cirmo import benchdeck, spice, tuning

FINE_MID      = tuning.FINE_MID
FINE_SPAN     = (tuning.FINE_LOW, tuning.FINE_HIGH)
CODES         = 2 ** benchdeck.CODE_BITS
MIN_POINTS    = 7
MIN_LEVELS    = 3
MAX_ERROR_PCT = 1.0
FOLDER        = "ring_law"

# Four codes at mid fine set the coarse slope and the compression of the top
# bands, and two codes at each fine limit set the fine terms. At ss the ring's
# start-up still reaches into the tuning deck's window on slow settings, and
# codes 0 and 4 at 0.20 V failed its drift check there, so the low fine probes
# sit on codes 8 and 24 and the lowest mid fine probe on code 2.
PROBES = ([(code, FINE_MID) for code in (2, 9, 16, 31)]
          + [(code, FINE_SPAN[0]) for code in (8, 24)]
          + [(code, FINE_SPAN[1]) for code in (0, 31)])


class RingLaw(NamedTuple):
    coefficients: tuple
    fine_mid: float
    fit_error_pct: float
    probes: int


# ----------------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------------

# The tail current is the base segment, code units of the binary bank and the
# fine tail, so the starved fall rate n = n0 + n1 code + n2 u + n3 u^2 is
# linear in code, with u = vfine - fine_mid. The pull-up, the latch and the
# mux add a fixed time t0 to the period, which compresses the top bands:
# 1/f = t0 + 1/n. The coefficients are (t0, n0, n1, n2, n3) in s and Hz.
# The law from the probes at tt met the ring bench's table of 32 codes at
# three fine levels within 0.52%. The steps of the bank alone leave 0.37% to
# a law fitted to the whole table.

def frequency(law, code, vfine):
    """Ring frequency in Hz at a band code and fine voltage."""
    t0, n0, n1, n2, n3 = law.coefficients
    u = vfine - law.fine_mid
    rate = n0 + n1 * code + n2 * u + n3 * u * u
    return rate / (1.0 + t0 * rate)


def _model(scaled, code, u):
    # t0 in ns and the rates in GHz keep the solver's steps of one size
    t0, n0, n1, n2, n3 = scaled
    rate = n0 + n1 * code + n2 * u + n3 * u * u
    return rate / (1.0 + t0 * rate)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def _points(points):
    if points is None:
        raise ValueError("no ring points")
    rows = []
    for point in points:
        try:
            code, vfine, f_hz = point
            number, vfine, f_hz = float(code), float(vfine), float(f_hz)
        except (TypeError, ValueError):
            raise ValueError(f"ring point {point!r} is not (code, vfine, f_hz)") from None
        if isinstance(code, bool) or not number.is_integer() or not 0 <= number < CODES:
            raise ValueError(f"ring point {point!r}: {code!r} is not a band code")
        if not np.isfinite(vfine) or not FINE_SPAN[0] - 0.05 <= vfine <= FINE_SPAN[1] + 0.05:
            raise ValueError(f"ring point {point!r}: vfine {vfine!r} is outside the fine span")
        if not np.isfinite(f_hz) or not 1e8 < f_hz < 1e11:
            raise ValueError(f"ring point {point!r}: {f_hz!r} Hz is not a ring frequency")
        rows.append((int(number), vfine, f_hz))
    if len(rows) < MIN_POINTS:
        raise ValueError(f"{len(rows)} ring points, the law needs at least {MIN_POINTS}")
    keys = [(code, round(vfine, 6)) for code, vfine, _ in rows]
    if len(set(keys)) != len(keys):
        raise ValueError("a code and fine voltage appear twice among the ring points")
    array = np.array(rows)
    if len(np.unique(array[:, 0])) < MIN_LEVELS or len(np.unique(array[:, 1])) < MIN_LEVELS:
        raise ValueError(f"the ring points need {MIN_LEVELS} codes and {MIN_LEVELS} fine levels")
    return array


def _start(code, u, f):
    """Best linear fit of n = 1/(1/f - t0) over a grid of t0, by largest error."""
    terms = np.column_stack([np.ones_like(u), code, u, u * u])
    best = None
    for t0 in np.linspace(0.0, 0.9 / f.max(), 46):
        rate = 1.0 / (1.0 / f - t0)
        coefficients = np.linalg.lstsq(terms / rate[:, None], np.ones_like(rate), rcond=None)[0]
        trial = np.concatenate(([t0], coefficients))
        error = np.max(np.abs(_model(trial, code, u) / f - 1))
        if best is None or error < best[0]:
            best = (error, trial)
    return best[1]


def fit(points):
    """Ring law fitted to (code, vfine, f_hz) points, by least relative error.

    The law must follow every point within MAX_ERROR_PCT and rise with both
    code and vfine over every band and the whole fine span."""
    array = _points(points)
    code, u, f = array[:, 0], array[:, 1] - FINE_MID, array[:, 2] / 1e9

    solved = least_squares(lambda scaled: _model(scaled, code, u) / f - 1,
                           _start(code, u, f), method="lm", xtol=1e-12, ftol=1e-12)
    if not solved.success or not np.all(np.isfinite(solved.x)):
        raise spice.SimulationError(f"ring law fit did not converge: {solved.message}")
    scaled = solved.x
    error_pct = float(100 * np.max(np.abs(_model(scaled, code, u) / f - 1)))
    if error_pct > MAX_ERROR_PCT:
        raise spice.SimulationError(f"ring law misses a point by {error_pct:.2f}%, "
                                    f"more than {MAX_ERROR_PCT}%")

    # rises with code and fine over the whole grid
    t0 = scaled[0]
    grid_code, grid_u = np.meshgrid(np.arange(CODES), np.linspace(*FINE_SPAN, 31) - FINE_MID)
    rate = scaled[1] + scaled[2] * grid_code + scaled[3] * grid_u + scaled[4] * grid_u ** 2
    grid = _model(scaled, grid_code, grid_u)
    if t0 < 0 or np.any(rate <= 0) or np.any(np.diff(grid, axis=0) <= 0) \
            or np.any(np.diff(grid, axis=1) <= 0):
        raise spice.SimulationError(f"ring law with t0 {t0 * 1e3:.1f} ps does not rise with "
                                    "code and fine over the span")

    coefficients = (float(t0 * 1e-9),) + tuple(float(value * 1e9) for value in scaled[1:])
    return RingLaw(coefficients, FINE_MID, error_pct, len(array))


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

def measure(corner, probes=PROBES):
    """Ring law of a corner from probes of the tuning deck, spice.workers() at a time."""
    def probe(setting):
        code, vfine = setting
        return (code, vfine, tuning.ring_frequency(corner, code, vfine, FOLDER))

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        points = list(pool.map(probe, probes))
    return fit(points)
