# ----------------------------------------------------------------------------
# loop.py : open-loop sweep, settling run and transistor run of the core
# ----------------------------------------------------------------------------
import os
import sys
from dataclasses import replace
from typing import NamedTuple

import numpy as np

from cirmo import (agreement, behavioural, cosim, detector, injection, loopdeck, measure, model,
                   netlist, plots, pumpdeck, spice, sweep)
from cirmo.loopdeck import REF_PERIOD, Setting

TARGET_HZ        = 16 / REF_PERIOD
REF_FREQUENCIES  = (250e6, 175e6, 275e6)
FULL_GRID_AT     = 250e6
TRIM_CODES       = (0, 31)
START_ERROR      = 12e-12
START_RANGE      = (10e-12, 20e-12)
START_ATTEMPTS   = 2
TRACKING_REFS    = 16
LOOP_REF_LIMIT   = 64
TRANSISTOR_REFS  = 21
HANDOFF_CYCLES   = 4
MAX_STEP         = sweep.MAX_STEP

LOOP_SAVED = ["v(ref_in)", "v(i)", "v(ib)", "v(q)", "v(qb)", "v(miss)", "v(early)", "v(late)",
              "v(vfine)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.sel)", "v(xcore.p1)",
              "v(xcore.n1)", "v(xcore.p2)", "v(xcore.n2)", "v(ref_clk)", "i(Vdd)"]
CLOSED_SAVED = LOOP_SAVED + sweep.WINDOW_STATE
LOGIC_SAVED  = LOOP_SAVED + cosim.SAVED
FIGURE_NAMES = {"locked_refs": ("{}locked_refs{}", 1), "static_error": ("{}static_error{}_ps", 1e12),
                "spur_dbc": ("{}spur{}_dbc", 1)}


# ----------------------------------------------------------------------------
# Open-loop sweep
# ----------------------------------------------------------------------------

def sweep_figures(runs, sweeps):
    """Transfers of every frequency, the trim leads at 250 MHz, then the worst figures."""
    results = {}
    delays = {}

    def transfer(item):
        results[item.f] = item.transfer()

    def lead(item, code):
        delays[code] = item.lead(code)
        if len(delays) == len(TRIM_CODES):
            spice.report({"trim_shift_ps": abs(delays[TRIM_CODES[1]] - delays[TRIM_CODES[0]])
                          * 1e12})

    jobs = []
    for item in sweeps:
        if item.place is None:
            continue
        jobs.append((f"transfer {item.label}", lambda item=item: transfer(item)))
        if item.f == FULL_GRID_AT:
            jobs += [(f"trim {code} lead", lambda item=item, code=code: lead(item, code))
                     for code in TRIM_CODES]
    runs.each(jobs)

    slopes = [results[f].slope for f in REF_FREQUENCIES if f in results]
    if len(slopes) == len(REF_FREQUENCIES) and None not in slopes:
        spice.report({"transfer_slope": abs(injection.largest_magnitude(slopes))})
    else:
        runs.explain("transfer_slope", f"{sum(s is not None for s in slopes)} of "
                      f"{len(REF_FREQUENCIES)} frequencies gave a slope")
    shifts = [results[f].shift for f in REF_FREQUENCIES if f in results]
    if len(shifts) == len(REF_FREQUENCIES):
        spice.report({"window_load_shift_ps": abs(injection.largest_magnitude(shifts)) * 1e12})
    else:
        runs.explain("window_load_shift_ps", f"{len(shifts)} of {len(REF_FREQUENCIES)} "
                      "frequencies gave a shift")
    null = results[FULL_GRID_AT].null if FULL_GRID_AT in results else None
    if null is not None:
        spice.report({"null_error_ps": abs(null) * 1e12})
    else:
        runs.explain("null_error_ps", "the 250 MHz sweep gave no null")
    if len(delays) < len(TRIM_CODES):
        runs.explain("trim_shift_ps", "a trim lead gave no injected edge")


# ----------------------------------------------------------------------------
# Deck settings
# ----------------------------------------------------------------------------

def loop_setting(tune, trim, settled, vstart, pulses, stop, inj_en=1, boost=1, saved=LOOP_SAVED):
    return Setting(coarse=tune.code, trim=trim, inj_en=inj_en, cp_en=1, boost=boost,
                   vfine_start=vstart, settled=settled, max_step=MAX_STEP, ref_pulses=pulses,
                   align_release=sweep.ALIGN_RELEASE, stop=sweep.grid(stop),
                   extra=[".options klu", ".save " + " ".join(saved)])


def with_logic(setting, vvp, vdd, end):
    """The lock detector logic in place of the cp_en and boost sources."""
    setting.logic = cosim.lock_lines(vvp, vdd)
    setting.extra += cosim.control_lines(vdd, end)
    return setting


def report_figure(prefix=""):
    def report(figure, phase, value):
        name, scale = FIGURE_NAMES[figure]
        spice.report({name.format(prefix, "" if phase is None else f"_{phase}"): value * scale})
    return report


def input_margin(data, vdd):
    """Least time between a falling ref_clk, where the logic registers early and miss,
    and a change of either."""
    t = data["time"]
    clocks = measure.crossings(t, data["v(ref_clk)"], vdd / 2, "falling")
    changes = np.concatenate([measure.crossings(t, data[name], vdd / 2, "both")
                              for name in ("v(early)", "v(miss)")])
    changes = changes[changes > sweep.ALIGN_RELEASE]
    if clocks.size == 0 or changes.size == 0:
        raise ValueError("the run holds no ref_clk edge or no decision to time against it")
    return float(np.min(np.abs(changes[:, None] - clocks[None, :])))


def decisions_at(data, refs, vdd):
    return np.asarray(detector.decisions(data["time"], data["v(early)"], data["v(late)"],
                                         refs + detector.SAMPLE_AFTER, vdd))


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
# The ring stage and both dividers are the fitted behavioural models, every
# other block is in transistors, and the lock detector logic sets the gear.

class Settled(NamedTuple):
    vstart: float
    place: sweep.Placement
    error: float
    errors: measure.EdgeErrors
    first_tracking: int | None
    period: float
    offset: float
    margin: float


def fit_models(runs, corner, tune, points):
    """Behavioural ring stage and dividers fitted to lean transistor runs at the corner."""
    folder = corner.folder / "fit"
    stage = behavioural.fit_stage(corner, folder / "stage", tune.code, points, tune.vfine)
    for index, (vfine, transistor, fitted) in enumerate(stage.rows):
        spice.report({f"fit_stage_{index}_vfine_v": vfine,
                      f"fit_stage_{index}_error_pct": (fitted / transistor - 1) * 100})
    (rise, fall), (fit_rise, fit_fall) = stage.edges
    spice.report({"fit_base_gain": stage.values["base_gain"],
                  "fit_fine_gain": stage.values["fine_gain"], "fit_stage_runs": stage.runs,
                  "fit_edge_rise_ps": rise * 1e12, "fit_edge_fall_ps": fall * 1e12,
                  "fit_model_edge_rise_ps": fit_rise * 1e12,
                  "fit_model_edge_fall_ps": fit_fall * 1e12})
    dividers = behavioural.fit_dividers(corner, folder / "dividers", TARGET_HZ)
    loads = ("cin", "cinb", "pre_cin")
    spice.report({**{f"fit_divider_{key}_ps": value * 1e12
                     for key, value in dividers.transistor.items() if key not in loads},
                  **{f"fit_divider_{key}_ff": dividers.transistor[key] * 1e15 for key in loads}})
    return behavioural.settling_corner(corner, corner.folder / "settling", stage.values,
                                       dividers.divider, dividers.prescaler)


def start(runs, corner, tune, trim, core_period, vvp):
    """Fine voltage and first reference edge of a run from 10 to 20 ps of error a cycle.

    The fine voltage comes from the ring's period in the core at the band's
    fine voltage, and the run with the window held closed, which is the loop
    deck with inj_en low, gives the error a cycle and the replaced edge. The
    first reference reaches the mux that error after the replaced edge.

    That run carries the lock detector logic too. The logic enables the pump
    50 ps after the align release and raises boost only after its reset, and
    a window-closed run with sources in their place had the ring's crossings
    ahead of the first window 0.95 ps away from the closed run's at tt."""
    folder = sweep.frequency_corner(corner, "loop")
    vstart = loopdeck.start_voltage(tune.vfine, tune.gain, core_period, START_ERROR)
    draft = loopdeck.loop_plan(sweep.ALIGN_EDGE, sweep.ALIGN_EDGE + REF_PERIOD, 1, 1)
    for attempt in range(START_ATTEMPTS):
        settled = loopdeck.settle_bias(folder, vstart, spice.run)
        setting = with_logic(loop_setting(tune, trim, settled, vstart, draft.pulses[:1],
                                          sweep.closed_stop(REF_PERIOD / 16), inj_en=0,
                                          saved=CLOSED_SAVED),
                             vvp, corner.vdd, end=False)
        run = runs.simulate(sweep.job(folder, f"closed_{attempt}", setting, CLOSED_SAVED))
        place = sweep.placement(run.data, corner.vdd)
        error = REF_PERIOD - 16 * place.period
        spice.report({"vfine_start_v": vstart, "start_error_ps": error * 1e12})
        if START_RANGE[0] <= error <= START_RANGE[1]:
            return vstart, settled, place, error
        vstart = loopdeck.start_voltage(vstart, tune.gain, place.period, START_ERROR)
    raise measure.Unmeasurable(f"the start error {error * 1e12:.1f} ps a cycle is outside "
                               f"{START_RANGE[0] * 1e12:.0f} to {START_RANGE[1] * 1e12:.0f} ps "
                               f"after {START_ATTEMPTS} attempts")


def logic_run(runs, corner, tune, trim, settled, vstart, plan, vvp):
    """The closed run with the lock detector logic, which ends it by its own marker.

    The run stops at the logic's end marker, short of the plan's stop, so it is
    checked here to have ended either there or at the cap."""
    folder = sweep.frequency_corner(corner, "loop")
    setting = with_logic(loop_setting(tune, trim, settled, vstart, plan.pulses, plan.stop,
                                      saved=LOGIC_SAVED), vvp, corner.vdd, end=True)
    body, stop = loopdeck.bench_body(folder, setting)
    before = sweep.child_cpu()
    run = spice.run(folder, "loop", body, save=LOGIC_SAVED)
    t = run.data["time"]
    runs.points += len(t)
    runs.spent.append({"run": f"{folder.folder.name}/loop", "stop_ns": t[-1] * 1e9,
                       "points": len(t), "cpu_s": sweep.child_cpu() - before})
    finished = run.data["v(lock_finish)"][-1] > corner.vdd / 2
    if not finished and t[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"loop: transient stopped at {t[-1]:.6g} s, before the "
                                    f"logic's end marker and the cap at {stop:.6g} s")
    return run, finished, sweep.child_cpu() - before


def gear_change(data, found, falls, vdd):
    """Reference edge after which the logic's boost falls, read from the deck."""
    t = data["time"]
    drops = sweep.after(measure.crossings(t, data["v(boost)"], vdd / 2, "falling"),
                        sweep.ALIGN_EDGE)
    rises = sweep.after(measure.crossings(t, data["v(boost)"], vdd / 2, "rising"),
                        sweep.ALIGN_EDGE)
    if drops.size != 1 or rises.size:
        raise ValueError(f"boost fell {drops.size} and rose {rises.size} times in the run")
    edge = int(np.searchsorted(found.ref, drops[0])) - 1
    if edge < 1:
        raise ValueError(f"boost fell at {drops[0]:.6g} s, before the first injection")
    # the gear must change between the rising edge and the packet after its fall
    if not drops[0] < falls[edge]:
        raise ValueError(f"boost fell at {drops[0]:.6g} s, after the falling edge of "
                         f"reference {edge}")
    return edge


def closed_loop(runs, corner, tune, trim, core_period, prefix=""):
    """A closed run from 10 to 20 ps of error a cycle until the logic has tracked 16 cycles,
    or until the cap of 64 reference edges, whose end state is then that of the
    acquisition gear, with no tracking cycle to measure.

    On the settling corner this is the settling run; on the transistor corner
    it is the closed transistor run that the fallback replaces."""
    vvp = cosim.compile_lock(corner.folder / "loop" / "logic", TRACKING_REFS)
    vstart, settled, place, error = start(runs, corner, tune, trim, core_period, vvp)
    plan = loopdeck.logic_plan(sweep.ALIGN_EDGE, sweep.lead_rise(place, error), LOOP_REF_LIMIT)
    run, finished, spent = logic_run(runs, corner, tune, trim, settled, vstart, plan, vvp)
    data, vdd = run.data, corner.vdd
    t = data["time"]
    spice.report({f"{prefix}gear_retries": int(run.retried),
                  f"{prefix}loop_time_points": len(t), f"{prefix}loop_cpu_s": spent})
    if data["v(lock_lost)"][-1] > vdd / 2:
        raise measure.Unmeasurable(f"the lock detector lost lock, the run ended at "
                                   f"{t[-1]:.6g} s")
    found = sweep.edges(data, vdd)
    falls = measure.crossings(t, data["v(ref_in)"], vdd / 2, "falling")
    if falls.size != found.ref.size:
        raise ValueError(f"{falls.size} falling reference edges for {found.ref.size} rising")
    margin = input_margin(data, vdd)
    spice.report({f"{prefix}loop_refs": found.ref.size - 1,
                  f"{prefix}logic_input_margin_ps": margin * 1e12})
    if finished:
        first_tracking = gear_change(data, found, falls, vdd)
        spice.report({f"{prefix}gear_change_ref": first_tracking})
        if found.ref.size != first_tracking + TRACKING_REFS + 1:
            raise ValueError(f"{found.ref.size} reference edges for a gear change at edge "
                             f"{first_tracking} and {TRACKING_REFS} tracking cycles")
        misses = measure.levels_after(t, data["v(miss)"], falls, loopdeck.MISS_READ, vdd)
        q_edges = measure.crossings(t, data["v(q)"] - data["v(qb)"], 0.0, "rising")
        _, failures = measure.report_phases({"i": found.i, "q": q_edges}, found.ref, misses,
                                            first_tracking, REF_PERIOD, report_figure(prefix))
        for failure in failures:
            runs.explain(f"{prefix}phase figure", failure)
    else:
        # At the cap the run has no tracking cycle to measure, and the end state
        # that it hands on is that of the acquisition gear.
        first_tracking = None
        if found.ref.size != LOOP_REF_LIMIT + 1:
            raise ValueError(f"{found.ref.size} reference edges in a run that ended at the cap "
                             f"of {LOOP_REF_LIMIT}")
        runs.explain(f"{prefix}phase figures", f"the lock detector did not change gear "
                     f"within {LOOP_REF_LIMIT} reference edges, so the run has no tracking cycle")

    # ring period and reference lateness at the end, which the transistor run takes up
    errors = measure.injected_errors(found.i, found.ref)
    periods = measure.free_periods(found.i, found.ref)
    lateness = measure.own_offsets(found.feedback, sweep.after(found.ref_mux, sweep.ALIGN_EDGE))
    if periods.errors.size < 1 or lateness.errors.size < HANDOFF_CYCLES:
        raise ValueError("the run ends without the cycles that its end state is read from")
    period = float(periods.errors[-1])
    offset = float(lateness.errors[-HANDOFF_CYCLES:].mean())
    first = errors.errors[errors.refs == 1]
    spice.report({f"{prefix}end_error_ps": (REF_PERIOD - 16 * period) * 1e12,
                  f"{prefix}end_lateness_ps": offset * 1e12,
                  **({f"{prefix}first_error_ps": first[0] * 1e12} if first.size else {})})
    plots.lock_transient(errors, corner.folder / f"{prefix}lock_transient.png",
                         f"loop bench at {corner.name}, {prefix.rstrip('_') or 'closed'} run")
    return Settled(vstart, place, error, errors, first_tracking, period, offset, margin)


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------
# The whole core in transistors, started where the settling run ended: the
# fine voltage at which the transistor ring has the period that the
# behavioural ring had, the reference as late against the ring's own edge,
# and the gear, tracking after the logic's gear change (in lock where the
# settling run locked), acquisition where it reached its cap without one.

def handoff_fine(settled, core_period, tune):
    """Fine voltage of the transistor ring at the settling run's last period.

    core_period is the transistor core's period at tune.vfine (the 250 MHz run
    of the sweep with the window held closed) and tune.gain its fine gain."""
    return tune.vfine + (1 / settled.period - 1 / core_period) / tune.gain


def transistor_run(runs, corner, tune, trim, vfine, offset, boost):
    """The whole core from the settling run's end state, in the gear that it ended in
    (boost 0 for tracking, 1 where the settling run reached its cap in acquisition)."""
    folder = sweep.frequency_corner(corner, "transistor")
    settled = loopdeck.settle_bias(folder, vfine, spice.run)
    draft = loopdeck.loop_plan(sweep.ALIGN_EDGE, sweep.ALIGN_EDGE + REF_PERIOD, 1, 1)
    closed = loop_setting(tune, trim, settled, vfine, draft.pulses[:1],
                          sweep.closed_stop(REF_PERIOD / 16), inj_en=0, boost=boost,
                          saved=CLOSED_SAVED)
    run = runs.simulate(sweep.job(folder, "closed", closed, CLOSED_SAVED))
    place = sweep.placement(run.data, corner.vdd)
    spice.report({"transistor_vfine_v": vfine,
                  "transistor_start_error_ps": (REF_PERIOD - 16 * place.period) * 1e12,
                  "transistor_start_lateness_ps": offset * 1e12, "transistor_boost": boost})

    plan = loopdeck.logic_plan(sweep.ALIGN_EDGE, sweep.lead_rise(place, offset), TRANSISTOR_REFS)
    setting = loop_setting(tune, trim, settled, vfine, plan.pulses, plan.stop, boost=boost)
    run = runs.simulate(sweep.job(folder, "locked", setting, LOOP_SAVED))
    data, vdd = run.data, corner.vdd
    t = data["time"]
    found = sweep.edges(data, vdd)
    falls = measure.crossings(t, data["v(ref_in)"], vdd / 2, "falling")
    if found.ref.size != TRANSISTOR_REFS + 1 or falls.size != found.ref.size:
        raise ValueError(f"{found.ref.size} rising and {falls.size} falling reference edges for "
                         f"a train of {TRANSISTOR_REFS + 1}")
    misses = measure.levels_after(t, data["v(miss)"], falls, loopdeck.MISS_READ, vdd)
    periods = measure.periods_per_reference(found.i, found.ref)
    cycles = np.arange(1, TRANSISTOR_REFS)
    margin = input_margin(data, vdd)
    spice.report({"transistor_cycles": cycles.size,
                  "transistor_cycles_16": int(np.count_nonzero(periods[cycles] == 16)),
                  "transistor_misses": int(misses[cycles].sum()),
                  "transistor_time_points": len(t),
                  "transistor_logic_input_margin_ps": margin * 1e12})

    q_edges = measure.crossings(t, data["v(q)"] - data["v(qb)"], 0.0, "rising")
    worse, failures = measure.report_phases({"i": found.i, "q": q_edges}, found.ref, misses,
                                            1, REF_PERIOD, report_figure())
    for failure in failures:
        runs.explain("phase figure", failure)

    # power from the locked cycles alone; the power over all the measured cycles,
    # locked or not, is printed apart for the datasheet
    spice.report({"transistor_power_mw": measure.average_power_mw(
        t, -data["i(Vdd)"], vdd, found.ref[cycles[0]], found.ref[cycles[-1] + 1])})
    locked = worse.get("locked_refs")
    if not locked:
        runs.explain("power_mw", "no locked cycle at the end of the transistor run"
                      if locked == 0 else "the locked count is unknown")
    else:
        begin, end, count = measure.locked_span(found.ref, int(locked))
        spice.report({"power_mw": measure.average_power_mw(t, -data["i(Vdd)"], vdd, begin, end),
                      "power_cycles": count})

    # each decision must follow the reference's lateness against the ring's own edge,
    # and its packet must move the ring's period its own way
    reached = sweep.after(found.ref_mux, sweep.ALIGN_EDGE)
    if reached.size != found.ref.size:
        raise ValueError(f"{reached.size} reference crossings at the mux for "
                         f"{found.ref.size} reference edges")
    lateness = measure.own_offsets(found.feedback, reached)
    injected = lateness.refs[lateness.refs >= 1]
    decisions = decisions_at(data, found.ref[injected], vdd)
    faults, threshold = measure.decision_split(lateness.errors[lateness.refs >= 1], decisions)
    free = measure.free_periods(found.i, found.ref)
    keep = (free.refs >= 1) & (free.refs <= TRANSISTOR_REFS)
    right, counted = measure.correction_signs(free.errors[keep], free.refs[keep],
                                              decisions_at(data, found.ref[free.refs[keep]], vdd))
    errors = measure.injected_errors(found.i, found.ref)
    spice.report({"decision_faults": faults, "decisions_early": int(decisions.sum()),
                  "decisions_counted": decisions.size, "correction_right": right,
                  "correction_cycles": counted,
                  **({} if threshold is None else {"decision_threshold_ps": threshold * 1e12})})
    plots.lock_transient(errors, corner.folder / "transistor_lock.png",
                         f"loop bench at {corner.name}, transistor run started in lock")
    return place, errors, margin


# ----------------------------------------------------------------------------
# Model from the same starts
# ----------------------------------------------------------------------------

def model_parameters(corner, core, vfine, period, gain):
    """The model fitted to the core's 250 MHz sweep, with one band at the run's own period."""
    offsets, sweep_run, result = core.sweep
    slope, own, offset = agreement.injection_fit(offsets, sweep_run.errors, sweep_run.decisions,
                                                 sweep_run.faults, result.null, result.shift)
    pump = pumpdeck.measure_packets(sweep.frequency_corner(corner, "pump"), vfine=vfine)
    params = {name: corner.params[name] for name in ("rscale", "cscale", "cwire")}
    parameters = model.check(model.Parameters(
        corner=corner.name, ring_table=agreement.core_table(1 / period, gain, vfine),
        resistor=netlist.element_value(corner.netlist, "lpf", "R1", params),
        c_series=netlist.element_value(corner.netlist, "lpf", "C1", params),
        c_shunt=netlist.element_value(corner.netlist, "lpf", "C2", params),
        acquisition_up=pump.acquisition_up, acquisition_down=pump.acquisition_down,
        tracking_up=pump.tracking_up, tracking_down=pump.tracking_down,
        pump_delay=agreement.PUMP_DELAY, detector_offset=offset, detector_noise=0.0,
        transfer_slope=slope, injection_offset=own, window_shift=result.shift,
        reference_jitter=0.0, ring_white=0.0, ring_flicker=0.0, fine_white=0.0,
        fine_flicker=0.0))
    spice.report({"model_slope": slope, "model_own_offset_ps": own * 1e12,
                  "model_detector_offset_ps": offset * 1e12,
                  "model_packet_acq_mv": pump.acquisition_up * 1e3,
                  "model_packet_trk_mv": pump.tracking_up * 1e3})
    return parameters


def measured_cycles(errors, cycles):
    keep = np.isin(errors.refs, cycles)
    measured = (errors.refs[keep], errors.errors[keep])
    if not np.array_equal(measured[0], cycles):
        raise ValueError(f"the run has e_k for {measured[0].size} of the model's "
                         f"{cycles.size} cycles")
    return measured


def compare(runs, corner, tune, core, settled, locked):
    """Noiseless model runs from the settling run's start and the transistor run's start.

    The ring is the run's own period at its start voltage with the fine gain
    of the band search, the pump's packets come from a lean pump run at that
    voltage, and the injection from the 250 MHz sweep. The first injection is
    the lead, as in the sweep, so both are compared from reference 2. The
    settling gives agreement_pct; the transistor run, which starts in lock,
    gives the model's mean error and the rms gap over its cycles."""
    if core.sweep is None or core.sweep[2].null is None:
        runs.explain("agreement_pct", "the 250 MHz sweep gave no injections or no detector "
                      "null to fit the model to")
        return
    parameters = model_parameters(corner, core, settled.vstart, settled.place.period, tune.gain)
    if settled.first_tracking is None:
        acquisition, tracking = LOOP_REF_LIMIT - 1, 0
    else:
        acquisition, tracking = settled.first_tracking - 1, TRACKING_REFS
    cycles, modelled = agreement.model_run(parameters, tune.code, settled.vstart, REF_PERIOD,
                                           settled.error, acquisition, tracking)
    measured = measured_cycles(settled.errors, cycles)
    spice.report({"model_error_2_ps": modelled[0] * 1e12, "error_2_ps": measured[1][0] * 1e12})
    plots.agreement(measured, (cycles, modelled), corner.folder / "agreement.png",
                    f"loop bench at {corner.name}, model from the settling run's start",
                    "settling run")
    try:
        spice.report({"agreement_pct": agreement.agreement_pct(measured, (cycles, modelled)),
                      "settle_settling_refs": agreement.settle_cycle(*measured),
                      "settle_model_refs": agreement.settle_cycle(cycles, modelled)})
    except ValueError as reason:
        runs.explain("agreement_pct", str(reason))

    if locked is None:
        return
    (place, errors, _), vfine, offset = locked
    parameters = replace(parameters, ring_table=agreement.core_table(1 / place.period, tune.gain,
                                                                     vfine))
    # the transistor run keeps the settling run's last gear throughout
    boost = int(settled.first_tracking is None)
    acquisition, tracking = (TRANSISTOR_REFS - 1, 0) if boost else (1, TRANSISTOR_REFS - 2)
    cycles, modelled = agreement.model_run(parameters, tune.code, vfine, REF_PERIOD, offset,
                                           acquisition, tracking, gear=boost)
    measured = measured_cycles(errors, cycles)
    spice.report({"model_locked_mean_ps": modelled[-TRACKING_REFS:].mean() * 1e12,
                  "transistor_locked_mean_ps": measured[1][-TRACKING_REFS:].mean() * 1e12,
                  "model_locked_gap_ps": float(np.sqrt(np.mean((modelled - measured[1]) ** 2)))
                  * 1e12})


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner_from_env()
    runs = sweep.Runs(corner, "loop")
    begin = sweep.child_cpu()
    spent = {}

    def lap(part, since):
        spent[part] = sweep.child_cpu() - since
        return sweep.child_cpu()

    # bands, bias and the trim calibrated in the core
    ready = sweep.prepare(runs, corner, REF_FREQUENCIES, FULL_GRID_AT)
    tune = ready.tunes[FULL_GRID_AT]
    spice.report({"band_code": tune.code, "kvco_mhz_per_v": tune.gain / 1e6})
    since = lap("setup", begin)

    # open-loop sweep: windows held closed, then the injections
    sweeps = [sweep.Frequency(runs, corner, f, ready.tunes[f], ready.biases[f], ready.trim,
                              f == FULL_GRID_AT)
              for f in REF_FREQUENCIES if f in ready.biases]
    runs.each([(f"closed {item.label}", item.closed) for item in sweeps])
    closed_only = bool(os.environ.get("CIRMO_LOOP_CLOSED"))
    if not closed_only:
        sweep_figures(runs, sweeps)
    since = lap("sweep", since)

    core = next((item for item in sweeps if item.f == FULL_GRID_AT), None)
    if core is None or core.place is None:
        runs.explain("loop figures", "the 250 MHz run with the window held closed gave no "
                      "core period")
    elif closed_only:
        # the closed transistor run from 10 to 20 ps, outside CI, without the sweep
        runs.each([("closed loop", lambda: closed_loop(runs, corner, tune, ready.trim,
                                                        core.place.period, "closed_"))])
        since = lap("closed", since)
    else:
        # settling run on the behavioural ring, then the transistor run from its end
        points = [(vfine, hz) for code, vfine, hz in ready.points if code == tune.code]
        model_corner = runs.each([("fit", lambda: fit_models(runs, corner, tune, points))])[0]
        since = lap("fit", since)
        settled = None
        if model_corner is not None:
            settled = runs.each([("settling run", lambda: closed_loop(
                runs, model_corner, tune, ready.trim, core.place.period, "settling_"))])[0]
        since = lap("settling", since)
        locked = None
        if settled is not None:
            vfine = handoff_fine(settled, core.place.period, tune)
            boost = int(settled.first_tracking is None)
            found = runs.each([("transistor run", lambda: transistor_run(
                runs, corner, tune, ready.trim, vfine, settled.offset, boost))])[0]
            locked = None if found is None else (found, vfine, settled.offset)
            if found is not None:
                spice.report({"logic_input_margin_ps": min(settled.margin, found[2]) * 1e12})
            print("loop: locked_refs, static_error_ps, spur_dbc and power_mw come from the "
                  "transistor run started where the settling run ended, in the "
                  f"{'acquisition' if boost else 'tracking'} gear; settling_ figures from the "
                  "settling run", file=sys.stderr, flush=True)
        since = lap("transistor", since)
        if settled is not None:
            runs.each([("model", lambda: compare(runs, corner, tune, core, settled, locked))])
        lap("model", since)

    if spice.workers() == 1 and runs.spent:
        sweep.write_rows(corner.folder / "core_runs.csv", runs.spent)
    spice.report({"core_time_points": runs.points, "ring_probes": ready.probes,
                  **{f"cpu_{part}_s": seconds for part, seconds in spent.items()},
                  "bench_cpu_s": sweep.child_cpu() - begin})
    if runs.failures:
        raise spice.SimulationError(f"{len(runs.failures)} failures, the first: "
                                    f"{runs.failures[0]}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
