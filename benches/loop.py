# ----------------------------------------------------------------------------
# loop.py : closed transistor loop of the CIRMO core at one corner
# ----------------------------------------------------------------------------
import resource
import sys
from dataclasses import replace

import numpy as np

from cirmo import loopdeck, measure, plots, spice
from cirmo.loopdeck import REF_PERIOD, Setting

TARGET_HZ = 16 / REF_PERIOD
START_ERROR = 17e-12
OPEN_LOOP_REFS = 1.5
MID_FINE = 0.35
ACQUISITION_REFS = 26
TRACKING_REFS = 34


def differential_edges(data, plus, minus):
    return measure.crossings(data["time"], data[plus] - data[minus], 0.0, +1)


def open_loop_job(corner, coarse, vfine, settled):
    """Free-running ring in the whole core, injection and pump off, fine input held."""
    setting = Setting(coarse=coarse, inj_en=0, cp_en=0, boost=0, vfine_start=vfine,
                      vfine_forced=vfine, refs=OPEN_LOOP_REFS, align_refs=0, settled=settled)
    body, stop = loopdeck.bench_body(corner, setting)
    return (corner, f"open_c{coarse}_v{vfine:.4f}", body, stop, ["v(i)", "v(ib)"])


def frequency(run):
    edges = differential_edges(run.data, "v(i)", "v(ib)")
    edges = edges[edges > run.data["time"][-1] / 2]
    if len(edges) < 6:
        raise spice.SimulationError("open loop: the ring did not oscillate")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequencies(corner, points, settled):
    jobs = [open_loop_job(corner, coarse, vfine, settled) for coarse, vfine in points]
    return dict(zip(points, map(frequency, spice.run_many(jobs))))


def find_band(corner, settled):
    """Code nearest the target at mid fine: a coarse grid, then the codes between."""
    grid = frequencies(corner, [(code, MID_FINE) for code in range(0, 32, 4)], settled)
    below = [code for (code, _), f in grid.items() if f <= TARGET_HZ]
    low = max(below) if below else 0
    between = [(code, MID_FINE) for code in range(max(low - 1, 0), min(low + 5, 32))
               if (code, MID_FINE) not in grid]
    grid.update(frequencies(corner, between, settled))
    code = min((abs(f - TARGET_HZ), code) for (code, _), f in grid.items())[1]
    return code, grid[(code, MID_FINE)]


def find_fine(corner, code, frequency_mid, settled):
    """Fine input for the target at the chosen code, from a line through three points."""
    points = frequencies(corner, [(code, MID_FINE - 0.05), (code, MID_FINE + 0.05)], settled)
    points[(code, MID_FINE)] = frequency_mid
    vfine = np.array([v for (_, v) in sorted(points)])
    values = np.array([points[key] for key in sorted(points)])
    gain, offset = np.polyfit(vfine, values, 1)
    if gain <= 0:
        raise spice.SimulationError(f"fine gain {gain:.3g} Hz/V is not positive")
    lock = (TARGET_HZ - offset) / gain
    if not 0.20 <= lock <= 0.50:
        raise spice.SimulationError(f"lock needs vfine {lock:.3f} V, outside the fine span")
    return lock, gain


PHASE_SAVED = ["v(i)", "v(ib)", "v(ref_in)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.p1)",
               "v(xcore.n1)", "v(xcore.p2)", "v(xcore.n2)"]
FIRST_WINDOW = 3


def following(starts, ends):
    """Delay from each start to the first end after it."""
    index = np.searchsorted(ends, starts)
    valid = index < len(ends)
    return ends[index[valid]] - starts[valid]


def aligned_reference(corner, setting):
    """Reference delay that puts the first injected edge START_ERROR after the ring's own.

    The ring runs free with the divider held, and the delay of an injected edge is
    taken as reference buffer, plus the first stage from its feedback input, plus
    the output buffer, each measured in the same run."""
    free = replace(setting, inj_en=0, cp_en=0, align_refs=setting.refs)
    body, stop = loopdeck.bench_body(corner, free)
    data = spice.run(corner, "phase", body, tstop=stop, save=PHASE_SAVED).data
    t, vdd = data["time"], corner.vdd
    ref = measure.crossings(t, data["v(ref_in)"], vdd / 2, +1)
    refp = measure.crossings(t, data["v(xcore.refp)"] - data["v(xcore.refn)"], 0.0, +1)
    feedback = measure.crossings(t, data["v(xcore.n2)"] - data["v(xcore.p2)"], 0.0, +1)
    stage = measure.crossings(t, data["v(xcore.p1)"] - data["v(xcore.n1)"], 0.0, +1)
    own = differential_edges(data, "v(i)", "v(ib)")
    settled = t[-1] / 3
    delay = (np.median(following(ref, refp))
             + np.median(following(feedback[feedback > settled], stage))
             + np.median(following(stage[stage > settled], own)))
    window = setting.ref_delay + FIRST_WINDOW * REF_PERIOD
    nearest = own[np.argmin(abs(own - (window + delay)))]
    return setting.ref_delay + nearest - delay + START_ERROR - window, delay


def main():
    corner = spice.corner_from_env()
    settled = loopdeck.settle_bias(corner, MID_FINE, spice.run)
    code, frequency = find_band(corner, settled)
    vlock, gain = find_fine(corner, code, frequency, settled)
    from benches.pd import trim_search
    trim = trim_search(corner)

    # start the ring fast by START_ERROR of edge error per reference cycle
    offset = START_ERROR / REF_PERIOD * TARGET_HZ / gain
    refs = 1 + ACQUISITION_REFS + TRACKING_REFS
    settled = loopdeck.settle_bias(corner, vlock + offset, spice.run)
    setting = Setting(coarse=code, trim=trim, vfine_start=vlock + offset, refs=refs,
                      align_refs=1, boost_refs=1 + ACQUISITION_REFS, max_step=2e-12,
                      settled=settled)
    ref_delay, injection_delay = aligned_reference(corner, replace(setting, refs=FIRST_WINDOW + 1))
    setting = replace(setting, ref_delay=ref_delay)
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

    # the plot first, so that a run which loses lock still shows how
    plots.lock_transient(measure.EdgeErrors(errors, index), corner.folder / "lock_transient.png",
                         f"loop bench at {corner.name}")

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

    spice.report({
        "locked_refs": locked,
        "static_error_ps": static * 1e12,
        "spur_dbc": spur,
        "power_mw": power,
        "band_code": code,
        "trim_code": trim,
        "vfine_lock_v": vlock,
        "kvco_mhz_per_v": gain / 1e6,
        "injection_delay_ps": injection_delay * 1e12,
        "first_error_ps": errors[index >= FIRST_WINDOW][0] * 1e12,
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
