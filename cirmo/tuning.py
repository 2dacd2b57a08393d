# ----------------------------------------------------------------------------
# tuning.py : band code and fine voltage for a ring frequency
# ----------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from cirmo import measure, spice

BITS        = 5
FINE_LOW    = 0.20
FINE_MID    = 0.35
FINE_HIGH   = 0.50
FINE_STEP   = 0.10
TOLERANCE   = 0.005
EN_RISE     = 150e-12
EDGE        = 18e-12
STOP        = 3.2e-9
SETTLE      = 1.0e-9
MAX_STEP    = 2e-12
MIN_PERIODS = 3
DRIFT       = 0.005
SAVED       = ["v(i)", "v(ib)"]


class Tuning(NamedTuple):
    code: int
    vfine: float
    gain: float


# ----------------------------------------------------------------------------
# Ring deck
# ----------------------------------------------------------------------------

# The ring with its bias, the four output buffers and the detector's dummy
# mux, as on the ring bench. Static controls come through real drivers.
CIRCUIT = """
.subckt tune_inv a y vdd vss
Nn  y a vss vss nmos_rvt l=20n nfin=2
Np  y a vdd vdd pmos_rvt l=20n nfin=2
.ends tune_inv

.subckt tune_drive src out vdd vss
Rs  src in {{1k*rscale}}
Xa  in  mid vdd vss tune_inv
Xb  mid out vdd vss tune_inv
Cw1 in  vss {{cwire}}
Cw2 mid vss {{cwire}}
.ends tune_drive

* supplies
Vdd   vdd  0 pwl(0 0 100p {{vdd}})
Vss   vss  0 0

* static controls
Vhi   hi    0 pwl(0 0 100p {{vdd}})
Ven   ensrc 0 pwl(0 0 {en_start} 0 {en_end} {{vdd}})
Xden  ensrc ring_en vdd vss tune_drive
Xdrp  vss   refp    vdd vss tune_drive
Xdrn  hi    refn    vdd vss tune_drive
Xdsl  vss   sel     vdd vss tune_drive
Xdsb  hi    selb    vdd vss tune_drive
{code_lines}

* fine input
Vfine vfsrc 0 {vfine}
Rfine vfsrc vfine {{10k*rscale}}

* ring
Xbias vfine ring_en vbn vfn vbp vdd vss bias
Xring refp refn sel selb cb0 cb1 cb2 cb3 cb4 vbn vfn p1 n1 p2 n2 vdd vss ring
Xpd   n2 p2 refp refn vss vdd pdp pdn vdd vss inj_mux

* outputs
Xbi   p1 i  vdd vss out_buf
Xbib  n1 ib vdd vss out_buf
Xbq   p2 q  vdd vss out_buf
Xbqb  n2 qb vdd vss out_buf
Cli   i  vss {{10f*cscale}}
Clib  ib vss {{10f*cscale}}
Clq   q  vss {{10f*cscale}}
Clqb  qb vss {{10f*cscale}}

Cw1  refp vss {{cwire}}
Cw2  refn vss {{cwire}}
Cw3  sel  vss {{cwire}}
Cw4  selb vss {{cwire}}
Cw5  vbn  vss {{cwire}}
Cw6  vfn  vss {{cwire}}
Cw7  vbp  vss {{cwire}}
Cw8  p1   vss {{cwire}}
Cw9  n1   vss {{cwire}}
Cw10 p2   vss {{cwire}}
Cw11 n2   vss {{cwire}}
Cw12 pdp  vss {{cwire}}
Cw13 pdn  vss {{cwire}}

.options method=trap
.tran {step} {stop} 0 {step} uic
"""


def ring_body(code, vfine):
    """Deck of the ring at one code and fine voltage, from power-up."""
    codes = []
    for bit in range(BITS):
        level = "hi" if code >> bit & 1 else "vss"
        codes.append(f"Rcb{bit} {level} cb{bit} {{1k*rscale}}")
    ring = "\n".join(line for line in (spice.ROOT / "core" / "ring.sp").read_text().splitlines()
                     if not line.strip().lower().startswith(".include"))
    return ring + "\n" + CIRCUIT.format(en_start=f"{EN_RISE:.4g}", en_end=f"{EN_RISE + EDGE:.4g}",
                                        code_lines="\n".join(codes), vfine=f"{vfine:.5f}",
                                        step=f"{MAX_STEP:.3g}", stop=f"{STOP:.4g}")


def settled_frequency(data, label):
    """Mean frequency of I after SETTLE, rejected if the period still drifts."""
    edges = measure.crossings(data["time"], data["v(i)"] - data["v(ib)"], 0.0, "rising")
    edges = edges[edges > SETTLE]
    if edges.size < MIN_PERIODS + 1:
        raise spice.SimulationError(f"{label}: {max(edges.size - 1, 0)} periods after settling, "
                                    "the ring does not oscillate")
    periods = np.diff(edges)
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[half:].mean()
    if abs(late - early) > DRIFT * late:
        raise spice.SimulationError(f"{label}: period still drifts "
                                    f"({early * 1e12:.2f} to {late * 1e12:.2f} ps)")
    return 1 / periods.mean()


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
    for bit in reversed(range(BITS)):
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
    buffers and the detector's dummy mux, no core) in corner.folder, one at a
    time: five at mid fine for the code, then two to five for the fine
    voltage. Returns Tuning(code, vfine in V, gain in Hz/V near that voltage),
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
            name = f"tune_{label}/c{code:02d}_v{vfine:.4f}"
            run = spice.run(corner, name, ring_body(code, vfine), tstop=STOP, save=SAVED)
            seen[key] = settled_frequency(run.data, name)
        return seen[key]

    return search(frequency, target_hz)
