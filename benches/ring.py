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
SEGMENT_SETTLE  = 0.6e-9
SEGMENT_PERIODS = 2
HELD_PERIODS = SEGMENT_PERIODS + 0.25
HELD_MARGIN  = 1.02
FLOOR_GHZ    = 1.4
FLOOR_STEP_GHZ = 0.06
CODE_EDGE    = 20e-12
SWEEP_STEP   = 2.2e-12
IQ_STOP      = 7.0e-9
IQ_SETTLE    = 4.0e-9
IQ_STEP      = 2.8e-12
SAVED        = ["v(i)", "v(ib)", "v(q)", "v(qb)", "i(vring)"]

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

# Each code holds its settling time and then HELD_PERIODS periods of a bound
# on its period, since the first edge of the four phases after the settling
# comes within a quarter period. After a code step the period's error shrinks
# about fivefold a period, and at ss it is still about 2.5e-4 half a nanosecond
# after the step, which moves the fine span and the fine voltage for 4.0 GHz,
# so each code settles for 0.6 ns. The lowest fine level is bounded by a floor
# frequency that lies below every corner and crossing run (code 0 reached
# 1.52 GHz at ss and -40 C with the fine input low). Each higher level is
# bounded by the period measured at the level below, because frequency rises
# with vfine in every band. A band that does not rise leaves its segment short
# of periods, which fails the bench as the rise check would. Times are kept on
# a 1 ps grid, which the sources print exactly.

def floor_periods():
    return np.array([1 / ((FLOOR_GHZ + FLOOR_STEP_GHZ * code) * 1e9) for code in CODES])


def segments(bounds):
    """Start of each code's segment, and the end of the sweep on a 0.1 ns grid,
    which the deck's stop time prints exactly."""
    bounds = np.asarray(bounds, dtype=float)
    if bounds.shape != (len(CODES),) or not np.all(np.isfinite(bounds) & (bounds > 0)):
        raise ValueError(f"one positive period bound a code is needed, got {bounds}")
    lengths = SEGMENT_SETTLE + HELD_PERIODS * HELD_MARGIN * bounds
    edges = np.round(SWEEP_START + np.concatenate(([0.0], np.cumsum(lengths))), 12)
    return edges[:-1], math.ceil(edges[-1] * 1e10 - 1e-6) / 1e10


# ----------------------------------------------------------------------------
# Bench circuit
# ----------------------------------------------------------------------------

def stepped_source(bit, vdd, starts):
    """Code bit that follows codes 0 to 31, one segment each, through the same 1 kOhm."""
    points, level = ["0 0"], 0
    for code in CODES:
        new = code >> bit & 1
        if new != level:
            at = starts[code]
            points += [f"{at:.6g} {level * vdd:.4g}", f"{at + CODE_EDGE:.6g} {new * vdd:.4g}"]
            level = new
    return "\n".join([f"Vcb{bit} cbs{bit} 0 pwl({' '.join(points)})",
                      f"Rcb{bit} cbs{bit} cb{bit} {{1k*rscale}}"])


def bench_body(code_lines, vfine, step, stop):
    """Ring deck with the ring on its own supply, so its power is read apart.

    Only the measured vectors are kept, which moves no time point."""
    deck = benchdeck.ring(code_lines, vfine, step, stop, own_supply=True)
    return deck + "\n.save " + " ".join(SAVED) + "\n"


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep_level(corner, vfine, bounds):
    """Periods of every code at one fine level, from one run with the code stepped.

    Each code holds for one segment, and its period is taken after the segment
    has settled; a segment whose period still drifts fails the bench."""
    name = f"sweep_f{int(round(vfine * 100)):02d}"
    starts, stop = segments(bounds)
    lines = [stepped_source(bit, corner.vdd, starts) for bit in range(benchdeck.CODE_BITS)]
    run = spice.run(corner, name, bench_body(lines, vfine, SWEEP_STEP, stop), tstop=stop,
                    save=SAVED)
    data = run.data
    ends = np.append(starts[1:], stop)
    periods = np.array([
        ring_measure.segment_period(data["time"], data["v(i)"], data["v(ib)"], data["v(q)"],
                                    data["v(qb)"], begin + SEGMENT_SETTLE, end,
                                    f"{name} code {code}", SEGMENT_PERIODS)
        for code, begin, end in zip(CODES, starts, ends)])
    return periods, stop, len(data["time"])


def sweep(corner):
    """Tuning table, one row a code, from one run a fine level, lowest level first."""
    start = child_cpu()
    bounds = floor_periods()
    columns, simulated, points = [], 0.0, 0
    for vfine in FINE_LEVELS:
        periods, stop, count = sweep_level(corner, vfine, bounds)
        columns.append(1 / periods)
        simulated += stop
        points += count
        bounds = periods
    cpu = child_cpu() - start
    return np.column_stack(columns), cpu, points, simulated


def write_table(corner, table):
    """Tuning table for the datasheet plot, one row a code."""
    rows = ["code," + ",".join(f"f_{level:.2f}_ghz" for level in FINE_LEVELS)]
    for code, freqs in zip(CODES, table):
        rows.append(f"{code}," + ",".join(f"{value / 1e9:.5f}" for value in freqs))
    (Path(corner.folder) / "ring_tuning.csv").write_text("\n".join(rows) + "\n")


def main():
    corner = spice.corner_from_env()
    table, cpu, points, simulated = sweep(corner)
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
    phases = [data[name] for name in ("v(i)", "v(ib)", "v(q)", "v(qb)")]
    ring_measure.segment_period(time, *phases, IQ_SETTLE, IQ_STOP, "quadrature",
                                ring_measure.MIN_PERIODS)
    iq_error, period = ring_measure.quadrature_error(time, *phases, IQ_SETTLE)

    # power over whole periods, from the first to the last I edge after settling
    edges = ring_measure.phase_edges(time, *phases)[0]
    edges = edges[edges > IQ_SETTLE]
    power = measure.average_power_mw(time, -data["i(vring)"], corner.vdd, edges[0], edges[-1])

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
        "cpu_s_per_ns":      cpu / (simulated * 1e9),
        "cpu_ms_per_point":  cpu / points * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
