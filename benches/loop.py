# ----------------------------------------------------------------------------
# loop.py : closed transistor loop of the CIRMO core at one corner
# ----------------------------------------------------------------------------
import resource
import sys
from dataclasses import replace

import numpy as np

from cirmo import loopdeck, measure, spice
from cirmo.loopdeck import REF_PERIOD, Setting

TARGET_HZ = 16 / REF_PERIOD
START_ERROR = 17e-12
OPEN_LOOP_REFS = 0.75
ACQUISITION_REFS = 26
TRACKING_REFS = 34


def differential_edges(data, plus, minus):
    return measure.crossings(data["time"], data[plus] - data[minus], 0.0, +1)


def open_loop_frequency(corner, coarse, vfine, tag):
    """Free-running ring in the whole core, injection and pump off, fine input held."""
    setting = Setting(coarse=coarse, inj_en=0, cp_en=0, boost=0, vfine_start=vfine,
                      vfine_forced=vfine, refs=OPEN_LOOP_REFS, align_refs=0, max_step=1e-12)
    body, stop = loopdeck.bench_body(corner, setting)
    run = spice.run(corner, f"open_{tag}", body, tstop=stop, save=["v(i)", "v(ib)"])
    edges = differential_edges(run.data, "v(i)", "v(ib)")
    edges = edges[edges > stop / 3]
    if len(edges) < 6:
        raise spice.SimulationError(f"open loop at code {coarse}: ring did not oscillate")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_band(corner):
    """Successive approximation on the code at mid fine, then the nearer neighbour."""
    code, frequencies = 0, {}
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        frequencies[trial] = open_loop_frequency(corner, trial, 0.35, f"c{trial}")
        if frequencies[trial] <= TARGET_HZ:
            code = trial
    if code not in frequencies:
        frequencies[code] = open_loop_frequency(corner, code, 0.35, f"c{code}")
    neighbour = code + 1 if frequencies[code] < TARGET_HZ else code - 1
    if 0 <= neighbour < 32:
        if neighbour not in frequencies:
            frequencies[neighbour] = open_loop_frequency(corner, neighbour, 0.35, f"c{neighbour}")
        if abs(frequencies[neighbour] - TARGET_HZ) < abs(frequencies[code] - TARGET_HZ):
            code = neighbour
    return code, frequencies[code]


def find_fine(corner, code, frequency_mid):
    """Secant search on the fine input for the target at the chosen code."""
    points = [(0.35, frequency_mid)]
    vfine = 0.30 if frequency_mid > TARGET_HZ else 0.40
    for step in range(3):
        points.append((vfine, open_loop_frequency(corner, code, vfine, f"f{step}")))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        gain = (f1 - f0) / (v1 - v0)
        if gain <= 0:
            raise spice.SimulationError(f"fine gain {gain:.3g} Hz/V is not positive")
        vfine = v1 + (TARGET_HZ - f1) / gain
        if abs(f1 - TARGET_HZ) < 2e-4 * TARGET_HZ:
            break
    if not 0.20 <= vfine <= 0.50:
        raise spice.SimulationError(f"lock needs vfine {vfine:.3f} V, outside the fine span")
    return vfine, gain


def main():
    corner = spice.corner_from_env()
    code, frequency = find_band(corner)
    vlock, gain = find_fine(corner, code, frequency)
    from benches.pd import trim_search
    trim = trim_search(corner)

    # start the ring fast by START_ERROR of edge error per reference cycle
    offset = START_ERROR / REF_PERIOD * TARGET_HZ / gain
    refs = 1 + ACQUISITION_REFS + TRACKING_REFS
    setting = Setting(coarse=code, trim=trim, vfine_start=vlock + offset, refs=refs,
                      align_refs=1, boost_refs=1 + ACQUISITION_REFS)
    body, stop = loopdeck.bench_body(corner, setting)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = spice.run(corner, "loop", body, tstop=stop, save=loopdeck.SAVED)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    data, vdd = run.data, corner.vdd
    t = data["time"]
    i_edges = differential_edges(data, "v(i)", "v(ib)")
    ref_edges = measure.crossings(t, data["v(ref_in)"], vdd / 2, +1)
    ref_falls = measure.crossings(t, data["v(ref_in)"], vdd / 2, -1)
    errors, index = measure.injected_errors(i_edges, ref_edges)
    periods = measure.periods_per_reference(i_edges, ref_edges)
    misses = np.interp(ref_falls + 100e-12, t, data["v(miss)"]) > vdd / 2

    # figures only from the tracking gear, after boost has dropped
    first_tracking = 1 + ACQUISITION_REFS + 1
    tracking = (index >= first_tracking) & (index < len(periods))
    k = index[tracking]
    e = errors[tracking]
    locked = measure.locked_refs(e, periods[k], misses[k])
    static = measure.static_error(e)
    spur = measure.spur_dbc(i_edges[i_edges >= ref_edges[first_tracking]], REF_PERIOD)
    last = ref_edges[k[-32]]
    power = measure.average_power_mw(t, -data["i(Vdd)"], vdd, last, t[-1])

    from cirmo import plots
    plots.lock_transient(measure.EdgeErrors(errors, index), corner.folder / "lock_transient.png",
                         f"loop bench at {corner.name}")
    spice.report({
        "locked_refs": locked,
        "static_error_ps": static * 1e12,
        "spur_dbc": spur,
        "power_mw": power,
        "band_code": code,
        "trim_code": trim,
        "vfine_lock_v": vlock,
        "kvco_mhz_per_v": gain / 1e6,
        "start_error_ps": errors[0] * 1e12,
        "time_points": len(t),
        "loop_cpu_s": cpu,
        "point_cost_ms": 1e3 * cpu / len(t),
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
