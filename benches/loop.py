# ----------------------------------------------------------------------------
# loop.py : closed transistor loop of the CIRMO core at one corner
# ----------------------------------------------------------------------------
import resource
import sys
from dataclasses import replace

import numpy as np

from cirmo import detector, loopdeck, measure, plots, spice, tuning
from cirmo.loopdeck import REF_PERIOD, Setting

TARGET_HZ       = 16 / REF_PERIOD
START_ERROR     = 17e-12
START_RANGE     = (15e-12, 20e-12)
ACQUISITION_REFS = 18
TRACKING_REFS   = 34
WINDOW          = measure.WINDOW
MAX_STEP        = 2e-12


def differential_edges(data, plus, minus):
    return measure.crossings(data["time"], data[plus] - data[minus], 0.0, +1)


PHASE_SAVED = ["v(i)", "v(ib)", "v(ref_in)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.p1)",
               "v(xcore.n1)", "v(xcore.p2)", "v(xcore.n2)"]
FIRST_WINDOW = 3


def following(starts, ends):
    """Delay from each start to the first end after it."""
    index = np.searchsorted(ends, starts)
    valid = index < len(ends)
    return ends[index[valid]] - starts[valid]


def free_run(corner, setting):
    """The ring free in the whole core with the divider held: its period and edge delays.

    The delay of an injected edge is taken as reference buffer, plus the first
    stage from its feedback input, plus the output buffer, each measured in
    the same run."""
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
    steady = own[own > settled]
    if steady.size < 16:
        raise spice.SimulationError("phase run: the ring did not oscillate")
    delay = (np.median(following(ref, refp))
             + np.median(following(feedback[feedback > settled], stage))
             + np.median(following(stage[stage > settled], own)))
    period = (steady[-1] - steady[0]) / (steady.size - 1)
    return period, delay, own


def aligned_reference(setting, delay, own):
    """Reference delay that puts the first injected edge START_ERROR after the ring's own."""
    window = setting.ref_delay + FIRST_WINDOW * REF_PERIOD
    nearest = own[np.argmin(abs(own - (window + delay)))]
    return setting.ref_delay + nearest - delay + START_ERROR - window


def start_setting(corner, tune, trim):
    """Fine voltage START_ERROR of edge error per reference cycle fast of lock in the core.

    The ring deck of the band search lacks the core's loads, so the core's own
    period at the chosen voltage corrects it once. Returns the setting with
    its reference placed, the start error and the injected edge's delay."""
    setting = Setting(coarse=tune.code, trim=trim, refs=FIRST_WINDOW + 1, align_refs=1,
                      max_step=MAX_STEP)
    vstart = tune.vfine + START_ERROR / REF_PERIOD * TARGET_HZ / tune.gain
    for attempt in range(2):
        settled = loopdeck.settle_bias(corner, vstart, spice.run)
        trial = replace(setting, vfine_start=vstart, settled=settled)
        period, delay, own = free_run(corner, trial)
        error = REF_PERIOD - 16 * period
        if START_RANGE[0] <= error <= START_RANGE[1]:
            return replace(trial, ref_delay=aligned_reference(trial, delay, own)), error, delay
        vstart += (START_ERROR - error) / REF_PERIOD * TARGET_HZ / tune.gain
    raise spice.SimulationError(f"start error {error * 1e12:.1f} ps a cycle is outside "
                                f"{START_RANGE[0] * 1e12:.0f} to {START_RANGE[1] * 1e12:.0f} ps")


FIGURE_NAMES = {"locked_refs": ("locked_refs{}", 1), "static_error": ("static_error{}_ps", 1e12),
                "spur_dbc": ("spur{}_dbc", 1)}


def report_figure(figure, phase, value):
    name, scale = FIGURE_NAMES[figure]
    spice.report({name.format("" if phase is None else f"_{phase}"): value * scale})


def measured(failures, name, compute):
    """compute(), or None with its reason kept, so that later figures still print."""
    try:
        return compute()
    except (spice.SimulationError, ValueError, IndexError) as error:
        failures.append(f"{name}: {error}")
        return None


def main():
    corner = spice.corner_from_env()
    cpu_start = child_cpu()

    # band, fine voltage and trim at this corner
    tune = tuning.find_setting(corner, TARGET_HZ)
    spice.report({"band_code": tune.code, "vfine_ring_v": tune.vfine,
                  "kvco_mhz_per_v": tune.gain / 1e6})
    settled = loopdeck.settle_bias(corner, tune.vfine, spice.run)
    calibration = detector.core_trim_search(
        corner, Setting(coarse=tune.code, vfine_start=tune.vfine, vfine_forced=tune.vfine,
                        settled=settled, max_step=MAX_STEP))
    trim = calibration.code
    spice.report({"trim_code": trim, "trim_end": int(trim in (0, 31))})

    # start fast of lock, with the divider aligned
    setting, start_error, injection_delay = start_setting(corner, tune, trim)
    spice.report({"vfine_start_v": setting.vfine_start, "start_error_ps": start_error * 1e12,
                  "injection_delay_ps": injection_delay * 1e12})
    setting = replace(setting, refs=1 + ACQUISITION_REFS + TRACKING_REFS,
                      boost_refs=1 + ACQUISITION_REFS)

    body, stop = loopdeck.bench_body(corner, setting)
    before = child_cpu()
    run = spice.run(corner, "loop", body, tstop=stop, save=loopdeck.SAVED)
    loop_cpu = child_cpu() - before
    data, vdd = run.data, corner.vdd
    t = data["time"]
    spice.report({"gear_retries": int(run.retried), "time_points": len(t),
                  "loop_cpu_s": loop_cpu, "point_cost_ms": 1e3 * loop_cpu / len(t)})

    # Every figure is printed as soon as it is known, and a figure that cannot be
    # computed stops the bench only after all the others are out.
    failures = []
    i_edges = differential_edges(data, "v(i)", "v(ib)")
    q_edges = differential_edges(data, "v(q)", "v(qb)")
    ref_edges = measure.crossings(t, data["v(ref_in)"], vdd / 2, +1)
    misses = measured(failures, "misses", lambda: miss_flags(data, ref_edges, vdd))

    # power over the last whole reference cycles of tracking
    measured(failures, "power", lambda: spice.report({
        "power_mw": measure.average_power_mw(t, -data["i(Vdd)"], vdd,
                                             ref_edges[-WINDOW - 1], ref_edges[-1])}))

    # figures from the tracking gear, after boost has dropped, on I and on Q
    first_tracking = 1 + ACQUISITION_REFS + 1
    _, phase_failures = measure.report_phases({"i": i_edges, "q": q_edges}, ref_edges, misses,
                                              first_tracking, REF_PERIOD, report_figure)
    failures += phase_failures

    # the plot also for a run that loses lock, to show how
    errors = measured(failures, "injected errors",
                      lambda: measure.injected_errors(i_edges, ref_edges))
    if errors is not None:
        plots.lock_transient(errors, corner.folder / "lock_transient.png",
                             f"loop bench at {corner.name}")
        measured(failures, "first error", lambda: spice.report(
            {"first_error_ps": errors.errors[errors.refs >= FIRST_WINDOW][0] * 1e12}))

    spice.report({"bench_cpu_s": child_cpu() - cpu_start})
    if failures:
        raise spice.SimulationError("; ".join(failures))


def miss_flags(data, ref_edges, vdd):
    """The miss output read 100 ps after each falling reference edge."""
    t = data["time"]
    ref_falls = measure.crossings(t, data["v(ref_in)"], vdd / 2, -1)
    if ref_falls.size < ref_edges.size:
        raise spice.SimulationError("the run ends before the last reference edge falls")
    return np.interp(ref_falls[:ref_edges.size] + 100e-12, t, data["v(miss)"]) > vdd / 2


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
