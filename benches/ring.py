# ----------------------------------------------------------------------------
# ring.py : ring tuning curves, quadrature and power
# ----------------------------------------------------------------------------
import math
import resource
import sys
from pathlib import Path

import numpy as np

from cirmo import benchdeck, measure, ring_measure, spice

CODES        = range(32)
FINE_LOW     = 0.20
FINE_MID     = 0.35
FINE_HIGH    = 0.50
FINE_LEVELS  = (FINE_LOW, FINE_MID, FINE_HIGH)
TARGET       = 4.0e9
SWEEP_START  = 3.0e-9
SEGMENT_SETTLE = 0.4e-9
SEGMENT_PERIODS = 2
HELD_PERIODS = 3
FLOOR_GHZ    = 1.4
FLOOR_STEP_GHZ = 0.06
CODE_EDGE    = 20e-12
SWEEP_STEP   = 2e-12
IQ_STOP      = 9.0e-9
IQ_SETTLE    = 4.0e-9
IQ_STEP      = 0.5e-12
SAVED        = ["v(i)", "v(ib)", "v(q)", "v(qb)", "i(vring)"]

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

# Each code holds its settling time and then HELD_PERIODS periods at a floor
# frequency that lies below every corner and crossing run (code 0 reached
# 1.52 GHz at ss and -40 C with the fine input low), so a fast code gets a
# short segment. Times are kept on a 1 ps grid, which the sources print exactly.

def segments():
    """Start of each code's segment, and the end of the sweep on a 0.1 ns grid,
    which the deck's stop time prints exactly."""
    lengths = [SEGMENT_SETTLE + HELD_PERIODS / ((FLOOR_GHZ + FLOOR_STEP_GHZ * code) * 1e9)
               for code in CODES]
    edges = np.round(SWEEP_START + np.concatenate(([0.0], np.cumsum(lengths))), 12)
    return edges[:-1], math.ceil(edges[-1] * 1e10 - 1e-6) / 1e10


SEGMENT_STARTS, SWEEP_STOP = segments()


# ----------------------------------------------------------------------------
# Bench circuit
# ----------------------------------------------------------------------------

def stepped_source(bit, vdd):
    """Code bit that follows codes 0 to 31, one segment each, through the same 1 kOhm."""
    points, level = ["0 0"], 0
    for code in CODES:
        new = code >> bit & 1
        if new != level:
            at = SEGMENT_STARTS[code]
            points += [f"{at:.6g} {level * vdd:.4g}", f"{at + CODE_EDGE:.6g} {new * vdd:.4g}"]
            level = new
    return "\n".join([f"Vcb{bit} cbs{bit} 0 pwl({' '.join(points)})",
                      f"Rcb{bit} cbs{bit} cb{bit} {{1k*rscale}}"])


def bench_body(code_lines, vfine, step, stop):
    """Ring deck with the ring on its own supply, so its power is read apart."""
    return benchdeck.ring(code_lines, vfine, step, stop, own_supply=True)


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
        lines = [stepped_source(bit, corner.vdd) for bit in range(benchdeck.CODE_BITS)]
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
            begin = SEGMENT_STARTS[code]
            inside = time < (SEGMENT_STARTS[code + 1] if code + 1 < len(CODES) else SWEEP_STOP)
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

    # quadrature run with vfine to the nearest 0.1 mV
    body = bench_body(benchdeck.static_code(code), round(vfine, 4), IQ_STEP, IQ_STOP)
    run = spice.run(corner, "quadrature", body, tstop=IQ_STOP, save=SAVED)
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
