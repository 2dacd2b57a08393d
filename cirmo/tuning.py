# ----------------------------------------------------------------------------
# tuning.py : band code and fine voltage for a ring frequency
# ----------------------------------------------------------------------------
from typing import NamedTuple

from cirmo import benchdeck, ring_measure, spice

FINE_LOW    = 0.20
FINE_MID    = 0.35
FINE_HIGH   = 0.50
FINE_STEP   = 0.10
TOLERANCE   = 0.005
STOP        = 3.2e-9
SETTLE      = 1.0e-9
MAX_STEP    = 2e-12
MIN_PERIODS = 3
SAVED       = ["v(i)", "v(ib)"]


class Tuning(NamedTuple):
    code: int
    vfine: float
    gain: float


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search(frequency, target_hz):
    """Code and fine voltage for target_hz, given frequency(code, vfine) in Hz.

    A successive approximation at mid fine keeps the highest code at or below
    the target (code 0 when every code is above it). A line through mid fine
    and a point FINE_STEP towards the target gives the fine voltage, and one
    more point at that voltage replaces the farther point while the result
    is more than TOLERANCE away from the target.
    """
    code = 0
    for bit in reversed(range(benchdeck.CODE_BITS)):
        trial = code | 1 << bit
        if frequency(trial, FINE_MID) <= target_hz:
            code = trial

    # fine line, then secant steps
    first = (FINE_MID, frequency(code, FINE_MID))
    toward = FINE_MID + (FINE_STEP if first[1] < target_hz else -FINE_STEP)
    points = [first, (toward, frequency(code, toward))]
    for _ in range(3):
        (v0, f0), (v1, f1) = points
        gain = (f1 - f0) / (v1 - v0)
        if not gain > 0:
            raise spice.SimulationError(f"code {code}: fine gain {gain:.3g} Hz/V is not positive")
        vfine = v1 + (target_hz - f1) / gain
        if not FINE_LOW <= vfine <= FINE_HIGH:
            raise spice.SimulationError(f"code {code}: {target_hz / 1e9:.3f} GHz needs vfine "
                                        f"{vfine:.3f} V, outside {FINE_LOW} to {FINE_HIGH} V")
        reached = frequency(code, vfine)
        if abs(reached / target_hz - 1) <= TOLERANCE:
            return Tuning(code, float(vfine), float(gain))
        points = sorted(points + [(vfine, reached)], key=lambda p: abs(p[1] - target_hz))[:2]
        points.sort()
    raise spice.SimulationError(f"code {code}: fine search did not reach {target_hz / 1e9:.3f} GHz "
                                f"within {TOLERANCE:.1%}")


def find_setting(corner, target_hz):
    """Band code, fine voltage and fine gain of the ring for target_hz at a corner.

    Runs short transients of the ring bench's small deck (ring, bias, output
    buffers, the detector's dummy mux and the select taps, no core) in
    corner.folder, one at a time: five at mid fine for the code, then two to
    five for the fine voltage. Returns Tuning(code, vfine in V, gain in Hz/V near that voltage),
    with the ring within 0.5% of target_hz on that deck. The whole core runs
    slightly off that frequency, so a caller that needs the exact period
    measures it in its own deck.
    """
    if not 1e9 < target_hz < 10e9:
        raise ValueError(f"target {target_hz:.4g} Hz is not a ring frequency")
    label = f"{target_hz / 1e9:.2f}".replace(".", "g")
    seen = {}

    def frequency(code, vfine):
        key = (code, round(vfine, 5))
        if key not in seen:
            seen[key] = ring_frequency(corner, code, vfine, f"tune_{label}")
        return seen[key]

    return search(frequency, target_hz)


def ring_frequency(corner, code, vfine, folder="tune"):
    """Settled frequency of the tuning deck at one code and fine voltage, in Hz."""
    name = f"{folder}/c{code:02d}_v{vfine:.4f}"
    body = benchdeck.ring(benchdeck.static_code(code), vfine, MAX_STEP, STOP, trap=True)
    data = spice.run(corner, name, body, tstop=STOP, save=SAVED).data
    period = ring_measure.settled_period(data["time"], data["v(i)"], data["v(ib)"],
                                         SETTLE, name, MIN_PERIODS)
    return 1 / period
