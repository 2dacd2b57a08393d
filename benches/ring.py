# ----------------------------------------------------------------------------
# ring.py : ring tuning curves, quadrature and power
# ----------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

import numpy as np

from cirmo import measure, ring_measure, spice

CODES        = range(32)
FINE_LOW     = 0.20
FINE_MID     = 0.35
FINE_HIGH    = 0.50
FINE_LEVELS  = (FINE_LOW, FINE_MID, FINE_HIGH)
TARGET       = 4.0e9
EDGE         = 18e-12
EN_RISE      = 150e-12
SWEEP_START  = 3.0e-9
SEGMENT      = 2.0e-9
SEGMENT_SETTLE = 0.4e-9
SEGMENT_PERIODS = 2
CODE_EDGE    = 20e-12
SWEEP_STOP   = SWEEP_START + len(CODES) * SEGMENT
SWEEP_STEP   = 2e-12
IQ_STOP      = 9.0e-9
IQ_SETTLE    = 4.0e-9
IQ_STEP      = 0.5e-12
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


def code_source(bit, code):
    level = "hi" if code >> bit & 1 else "vss"
    return f"Rcb{bit} {level} cb{bit} {{1k*rscale}}"


def stepped_source(bit, vdd):
    """Code bit that follows codes 0 to 31, one segment each, through the same 1 kOhm."""
    points, level = ["0 0"], 0
    for code in CODES:
        new = code >> bit & 1
        if new != level:
            at = SWEEP_START + code * SEGMENT
            points += [f"{at:.6g} {level * vdd:.4g}", f"{at + CODE_EDGE:.6g} {new * vdd:.4g}"]
            level = new
    return "\n".join([f"Vcb{bit} cbs{bit} 0 pwl({' '.join(points)})",
                      f"Rcb{bit} cbs{bit} cb{bit} {{1k*rscale}}"])


def bench_body(code_lines, vfine, step, stop):
    body = CIRCUIT.format(en_start=f"{EN_RISE:.4g}", en_end=f"{EN_RISE + EDGE:.4g}",
                          code_lines="\n".join(code_lines), vfine=f"{vfine:.4f}",
                          step=f"{step:.3g}", stop=f"{stop:.4g}")
    return ring_assembly() + "\n" + body


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep(corner):
    """Tuning table from one run a fine level, the code stepped through every band.

    Each code holds for one segment, and its period is taken after the segment
    has settled; a segment whose period still drifts fails the bench."""
    jobs = []
    for vfine in FINE_LEVELS:
        name = f"sweep_f{int(round(vfine * 100)):02d}"
        lines = [stepped_source(bit, corner.vdd) for bit in range(5)]
        jobs.append((corner, name, bench_body(lines, vfine, SWEEP_STEP, SWEEP_STOP),
                     SWEEP_STOP, SAVED))
    start = child_cpu()
    runs = spice.run_many(jobs)
    cpu = child_cpu() - start
    table = np.zeros((len(CODES), len(FINE_LEVELS)))
    points = 0
    for level, ((_, name, *_), run) in enumerate(zip(jobs, runs)):
        data = run.data
        time = data["time"]
        for code in CODES:
            begin = SWEEP_START + code * SEGMENT
            inside = time < begin + SEGMENT
            period = ring_measure.settled_period(time[inside], data["v(i)"][inside],
                                                 data["v(ib)"][inside], begin + SEGMENT_SETTLE,
                                                 f"{name} code {code}", SEGMENT_PERIODS)
            table[code, level] = 1 / period
        points += len(time)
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
    ring_measure.require_fine_rise(table)
    steps = ring_measure.band_steps(mid)

    # band nearest 4.0 GHz at mid fine
    # The secant over the whole fine span equals the slope at mid fine of the
    # quadratic through the three fine points, so it serves as kvco there.
    code = ring_measure.nearest_band(mid, TARGET)
    vfine = ring_measure.fine_for_target(np.array(FINE_LEVELS), table[code], TARGET)
    kvco = (high[code] - low[code]) / (FINE_HIGH - FINE_LOW)

    write_table(corner, table)

    lines = [code_source(bit, code) for bit in range(5)]
    run = spice.run(corner, "quadrature", bench_body(lines, vfine, IQ_STEP, IQ_STOP),
                    tstop=IQ_STOP, save=SAVED)
    data = run.data
    time = data["time"]
    ring_measure.settled_period(time, data["v(i)"], data["v(ib)"], IQ_SETTLE, "quadrature")
    iq_error, period = ring_measure.quadrature_error(time, data["v(i)"], data["v(ib)"],
                                                     data["v(q)"], data["v(qb)"], IQ_SETTLE)
    settled = time[time > IQ_SETTLE]
    power = measure.average_power_mw(time, -data["i(vring)"], corner.vdd,
                                     settled[0], settled[-1])

    spice.report({
        "fmin_ghz":          low[0] / 1e9,
        "fmax_ghz":          high[-1] / 1e9,
        "overlap_pct":       ring_measure.band_overlap(low, high),
        "band_step_pct":     ring_measure.largest_step_pct(steps, mid),
        "fine_span_steps":   ring_measure.least_span_steps(steps, low, high),
        "kvco_mhz_per_v":    kvco / 1e6,
        "code_4g0":          code,
        "vfine_4g0":         vfine,
        "f_4g0_ghz":         1 / period / 1e9,
        "stage_delay_ps":    period / 4 * 1e12,
        "iq_systematic_ps":  iq_error * 1e12,
        "ring_power_mw":     power,
        "cpu_s_per_ns":      cpu / (count * SWEEP_STOP * 1e9),
        "cpu_ms_per_point":  cpu / points * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
