# ----------------------------------------------------------------------------
# ring.py : ring tuning curves, quadrature and power
# ----------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

import numpy as np

from cirmo import spice

CODES        = range(32)
FINE_LOW     = 0.20
FINE_MID     = 0.35
FINE_HIGH    = 0.50
FINE_LEVELS  = (FINE_LOW, FINE_MID, FINE_HIGH)
TARGET       = 4.0e9
EDGE         = 18e-12
EN_RISE      = 150e-12
SWEEP_STOP   = 8.0e-9
SWEEP_SETTLE = 3.0e-9
SWEEP_STEP   = 2e-12
IQ_STOP      = 9.0e-9
IQ_SETTLE    = 4.0e-9
IQ_STEP      = 0.5e-12
MIN_PERIODS  = 8
PERIOD_DRIFT = 0.005
SAVED        = ["v(i)", "v(ib)", "v(q)", "v(qb)", "i(vring)"]

# ----------------------------------------------------------------------------
# Bench circuit
# ----------------------------------------------------------------------------

# The ring has its own supply so that its power is read apart from the bias,
# the buffers and the drivers. Static controls come through real drivers, and
# stage 2 carries an inj_mux in place of the detector's feedback replica.
CIRCUIT = """
.subckt bench_inv a y vdd vss
Nn  y a vss vss nmos_rvt l=20n nfin=2
Np  y a vdd vdd pmos_rvt l=20n nfin=2
.ends bench_inv

.subckt bench_drive src out vdd vss
Rs  src in {{1k*rscale}}
Xa  in  mid vdd vss bench_inv
Xb  mid out vdd vss bench_inv
Cw1 in  vss {{cwire}}
Cw2 mid vss {{cwire}}
.ends bench_drive

* supplies, ramped from zero
Vdd   vdd  0 pwl(0 0 100p {{vdd}})
Vring vdr  0 pwl(0 0 100p {{vdd}})
Vss   vss  0 0

* static controls
Vhi   hi   0 pwl(0 0 100p {{vdd}})
Ven   ensrc 0 pwl(0 0 {en_start} 0 {en_end} {{vdd}})
Xden  ensrc ring_en vdd vss bench_drive
Xdrp  vss  refp vdd vss bench_drive
Xdrn  hi   refn vdd vss bench_drive
Xdsl  vss  sel  vdd vss bench_drive
Xdsb  hi   selb vdd vss bench_drive
{code_lines}

* fine input
Vfine vfsrc 0 {vfine}
Rfine vfsrc vfine {{10k*rscale}}

* device under test
Xbias vfine ring_en vbn vfn vbp vdd vss bias
Xring refp refn sel selb cb0 cb1 cb2 cb3 cb4 vbn vfn p1 n1 p2 n2 vdr vss ring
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

Cw1 refp vss {{cwire}}
Cw2 refn vss {{cwire}}
Cw3 sel  vss {{cwire}}
Cw4 selb vss {{cwire}}
Cw5 vbn  vss {{cwire}}
Cw6 vfn  vss {{cwire}}
Cw7 vbp  vss {{cwire}}
Cw8 p1   vss {{cwire}}
Cw9 n1   vss {{cwire}}
Cw10 p2  vss {{cwire}}
Cw11 n2  vss {{cwire}}
Cw12 pdp vss {{cwire}}
Cw13 pdn vss {{cwire}}

.tran {step} {stop} 0 {step} uic
"""

# No .ic and no operating point: uic starts every node at zero with the
# supplies, and the supplies and ring_en then ramp, so each run shows that the
# ring starts from power-up.


def ring_assembly():
    """core/ring.sp without its includes, since signoff supplies the cells."""
    text = (spice.ROOT / "core" / "ring.sp").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def bench_body(code, vfine, step, stop):
    lines = []
    for bit in range(5):
        level = "hi" if code >> bit & 1 else "vss"
        lines.append(f"Rcb{bit} {level} cb{bit} {{1k*rscale}}")
    body = CIRCUIT.format(en_start=f"{EN_RISE:.4g}", en_end=f"{EN_RISE + EDGE:.4g}",
                          code_lines="\n".join(lines), vfine=f"{vfine:.4f}",
                          step=f"{step:.3g}", stop=f"{stop:.4g}")
    return ring_assembly() + "\n" + body


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def crossings(time, signal, rising=True):
    """Interpolated zero crossings of signal in one direction."""
    if rising:
        index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.where((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 - s0 * (t1 - t0) / (s1 - s0)


def settled_period(time, plus, minus, settle, label):
    """Mean period of the differential signal after settle, checked for drift."""
    edges = crossings(time, plus - minus)
    edges = edges[edges > settle]
    if len(edges) < MIN_PERIODS + 1:
        raise spice.SimulationError(f"{label}: {max(len(edges) - 1, 0)} periods after "
                                    f"{settle * 1e9:.1f} ns, the ring does not oscillate")
    periods = np.diff(edges)
    half = len(periods) // 2
    early, late = periods[:half].mean(), periods[half:].mean()
    if abs(late - early) > PERIOD_DRIFT * late:
        raise spice.SimulationError(f"{label}: period still drifts "
                                    f"({early * 1e12:.2f} to {late * 1e12:.2f} ps)")
    swing = np.ptp((plus - minus)[time > settle])
    if swing < 0.5 * np.max(plus):
        raise spice.SimulationError(f"{label}: differential swing {swing:.3f} V is too small")
    return periods.mean()


def band_overlap(low, high):
    """Least overlap of adjacent bands, in percent.

    For codes k and k+1 the shared fine range is f(k, high end) - f(k+1, low
    end), and it is taken as a share of the smaller of the two bands' fine
    spans f(high end) - f(low end). A gap between bands gives a negative value.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    span = high - low
    if np.any(span <= 0):
        raise ValueError("a band has no fine span")
    shared = high[:-1] - low[1:]
    return float(np.min(100 * shared / np.minimum(span[:-1], span[1:])))


def band_steps(mid):
    """Steps between adjacent codes at mid fine; every one must be positive."""
    mid = np.asarray(mid, float)
    steps = np.diff(mid)
    if np.any(steps <= 0):
        worst = int(np.argmin(steps))
        raise ValueError(f"frequency falls from code {worst} to {worst + 1}")
    return steps


def quadrature_error(time, i, ib, q, qb, settle):
    """Worst mean spacing error of the four phases, against a quarter period.

    The edges in order are I rising, Q rising, I falling and Q falling, each
    taken from the differential crossing of its pair.
    """
    keep = time > settle
    t = time[keep]
    phases = [crossings(t, i[keep] - ib[keep], True),
              crossings(t, q[keep] - qb[keep], True),
              crossings(t, i[keep] - ib[keep], False),
              crossings(t, q[keep] - qb[keep], False)]
    start = phases[0][0]
    phases = [edges[edges >= start] for edges in phases]
    count = min(len(edges) for edges in phases) - 1
    if count < MIN_PERIODS:
        raise spice.SimulationError(f"quadrature: only {count} periods after settling")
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
            raise spice.SimulationError("quadrature: phases out of order")
        errors.append(np.mean(spacing) - period / 4)
    return float(np.max(np.abs(errors))), period


def fine_for_target(levels, freqs, target):
    """vfine at which the quadratic through the three fine points meets target."""
    coeff = np.polyfit(levels, freqs, 2)
    roots = np.roots(coeff - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= levels[0] - 0.05) & (roots <= levels[-1] + 0.05)]
    if len(roots) == 0:
        raise spice.SimulationError(f"no fine setting reaches {target / 1e9:.2f} GHz")
    return float(roots[np.argmin(np.abs(roots - levels[len(levels) // 2]))])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sweep(corner):
    jobs = []
    for code in CODES:
        for vfine in FINE_LEVELS:
            name = f"c{code:02d}_f{int(round(vfine * 100)):02d}"
            jobs.append((corner, name, bench_body(code, vfine, SWEEP_STEP, SWEEP_STOP),
                         SWEEP_STOP, SAVED))
    start = child_cpu()
    runs = spice.run_many(jobs)
    cpu = child_cpu() - start
    table = np.zeros((len(CODES), len(FINE_LEVELS)))
    points = 0
    for (_, name, *_), run in zip(jobs, runs):
        code, level = int(name[1:3]), FINE_LEVELS.index(int(name[-2:]) / 100)
        data = run.data
        period = settled_period(data["time"], data["v(i)"], data["v(ib)"], SWEEP_SETTLE, name)
        table[code, level] = 1 / period
        points += len(data["time"])
    return table, cpu, points, len(jobs)


def write_table(corner, table):
    """Tuning table for the datasheet plot, one row a code."""
    rows = ["code," + ",".join(f"f_{level:.2f}_ghz" for level in FINE_LEVELS)]
    for code, freqs in zip(CODES, table):
        rows.append(f"{code}," + ",".join(f"{value / 1e9:.5f}" for value in freqs))
    (Path(corner.folder) / "ring_tuning.csv").write_text("\n".join(rows) + "\n")


def main():
    corner = spice.corner_from_env()
    table, cpu, points, count = sweep(corner)
    low, mid, high = table[:, 0], table[:, 1], table[:, 2]
    if np.any(np.diff(table, axis=1) <= 0):
        raise spice.SimulationError("frequency does not rise with vfine in every band")
    steps = band_steps(mid)

    # band nearest 4.0 GHz at mid fine
    # The secant over the whole fine span equals the slope at mid fine of the
    # quadratic through the three fine points, so it serves as kvco there.
    code = int(np.argmin(np.abs(mid - TARGET)))
    vfine = fine_for_target(np.array(FINE_LEVELS), table[code], TARGET)
    kvco = (high[code] - low[code]) / (FINE_HIGH - FINE_LOW)

    write_table(corner, table)

    run = spice.run(corner, "quadrature", bench_body(code, vfine, IQ_STEP, IQ_STOP),
                    tstop=IQ_STOP, save=SAVED)
    data = run.data
    time = data["time"]
    settled_period(time, data["v(i)"], data["v(ib)"], IQ_SETTLE, "quadrature")
    iq_error, period = quadrature_error(time, data["v(i)"], data["v(ib)"],
                                        data["v(q)"], data["v(qb)"], IQ_SETTLE)
    keep = time > IQ_SETTLE
    current = -np.trapezoid(data["i(vring)"][keep], time[keep]) / np.ptp(time[keep])

    # band_step_pct is the largest step at mid fine as a share of the lower
    # band, and fine_span_steps the least ratio of a band's fine span to its
    # step to the next code.
    spice.report({
        "fmin_ghz":          low[0] / 1e9,
        "fmax_ghz":          high[-1] / 1e9,
        "overlap_pct":       band_overlap(low, high),
        "band_step_pct":     float(np.max(100 * steps / mid[:-1])),
        "fine_span_steps":   float(np.min((high - low)[:-1] / steps)),
        "kvco_mhz_per_v":    kvco / 1e6,
        "code_4g0":          code,
        "vfine_4g0":         vfine,
        "f_4g0_ghz":         1 / period / 1e9,
        "stage_delay_ps":    period / 4 * 1e12,
        "iq_systematic_ps":  iq_error * 1e12,
        "ring_power_mw":     current * corner.vdd * 1e3,
        "cpu_s_per_ns":      cpu / (count * SWEEP_STOP * 1e9),
        "cpu_ms_per_point":  cpu / points * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
