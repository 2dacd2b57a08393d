# ----------------------------------------------------------------------------
# sweep.py : open-loop injection sweep of the whole core
# ----------------------------------------------------------------------------
import csv
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from typing import NamedTuple

import numpy as np

from cirmo import detector, injection, loopdeck, measure, spice, tuning
from cirmo.loopdeck import Setting

ALIGN_RELEASE  = 0.8e-9
ALIGN_EDGE     = 1.0e-9
CLOSED_PERIODS = 18
TAIL           = 0.6e-9
GRID           = 10e-12
MAX_STEP       = 1.5e-12
CAL_STEP       = 2e-12
FIT_EDGES      = 15
MIN_FREE_EDGES = 8
# Largest move ahead of the lead window, against the run with the window held
# closed, of each crossing that a figure reads; a larger one voids the run.
# window_load_shift reads the open feedback edge against the closed run's
# replaced edge one for one, so the feedback crossings may take a fifth of
# its 0.5 ps limit. The points' errors are read on I edges and their offsets
# from the reference crossing at the mux; the null_error limit of 2 ps is the
# tightest that reads either, and both keep the same 0.1 ps. A stage-1
# crossing enters no figure, so its move is printed and voids nothing
# (design-failure note on the disturbance ahead of the window).
MOVE_LIMITS    = {"feedback": 0.1e-12, "i": 0.1e-12, "reference": 0.1e-12}
MOVED_EDGES    = {"feedback": "feedback_all", "i": "i", "reference": "ref_mux",
                  "stage": "stage"}

SAVED = ["v(ref_in)", "v(i)", "v(ib)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.sel)",
         "v(xcore.p1)", "v(xcore.n1)", "v(xcore.p2)", "v(xcore.n2)", "v(early)", "v(late)"]
WINDOW_STATE = ["v(xcore.xsel.hit)", "v(xcore.xsel.ta)"]


def tag(ref_frequency):
    return f"{16 * ref_frequency / 1e9:.1f}".replace(".", "g")


def grid(time):
    """A stop time on a 10 ps grid.

    A stop one rounding step away from a breakpoint ends the transient on a
    time step too small."""
    return math.ceil(time / GRID) * GRID


# ----------------------------------------------------------------------------
# Runs and their troubles
# ----------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Runs:
    """Runs, CPU records and the two kinds of trouble.

    A failure (a simulation that fails or a garbled input) makes the bench
    exit non-zero once every figure that can be printed is out. A figure that
    the circuit leaves unmeasured is only explained on stderr."""

    def __init__(self, corner, name):
        self.corner = corner
        self.name = name
        self.failures = []
        self.spent = []
        self.points = 0

    def fail(self, label, error):
        self.failures.append(f"{label}: {error}")
        print(f"{self.name}: {label}: {error}", file=sys.stderr, flush=True)

    def explain(self, label, reason):
        print(f"{self.name}: no {label}: {reason}", file=sys.stderr, flush=True)

    def simulate(self, job):
        before = child_cpu()
        result = spice.run(*job)
        self.points += len(result.data["time"])
        self.spent.append({"run": f"{job[0].folder.name}/{job[1]}", "stop_ns": job[3] * 1e9,
                           "points": len(result.data["time"]), "cpu_s": child_cpu() - before})
        return result

    def each(self, labelled):
        """Call each (label, function) pair, at most spice.workers() at once, in order
        where one runs at a time; a failed call gives None and is recorded."""
        def guarded(label, function):
            try:
                return function()
            except measure.Unmeasurable as reason:
                self.explain(label, reason)
            except (spice.SimulationError, ValueError, IndexError) as error:
                self.fail(label, error)
            return None

        with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
            futures = [pool.submit(guarded, label, function) for label, function in labelled]
            return [future.result() for future in futures]


def frequency_corner(corner, name):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return replace(corner, folder=folder)


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def open_setting(tune, trim, settled, pulses, stop, inj_en=1, saved=SAVED, max_step=MAX_STEP):
    """Whole core with the loop open: pump off and the fine input held by a source.

    The fine source starts at its final value, because a ramp from zero
    discharges the filter and pulls the ring's period for a few ns."""
    vfine = tune.vfine
    return Setting(coarse=tune.code, trim=trim, inj_en=inj_en, cp_en=0, boost=0,
                   vfine_start=vfine, settled=settled, max_step=max_step,
                   ref_pulses=tuple(pulses), align_release=ALIGN_RELEASE, stop=grid(stop),
                   extra=[f"Vfine vfine_src 0 {vfine:.6f}", "Rfine vfine_src vfine 100",
                          ".options klu", ".save " + " ".join(saved)])


FLOOR_SPACING = 37.3e-12
FLOOR_OFFSET  = 1.234e-12
FLOOR_PULSE   = (1.0003e-9, 1.0203e-9)


def floor_source(stop, dense):
    """An unconnected source whose corners fall off every grid of the decks: two corners
    just after the alignment edge, or (dense) one every FLOOR_SPACING over the run."""
    if dense:
        corners = np.arange(FLOOR_OFFSET, stop, FLOOR_SPACING)
    else:
        corners = np.array(FLOOR_PULSE)
    points = " ".join(f"{time:.12g} {0.1 * (index % 2):.3g}" for index, time in enumerate(corners))
    return [f"Vfloor floor_node 0 pwl(0 0 {points})", "Rfloor floor_node 0 1k"]


def alignment(ring_period):
    return (ALIGN_EDGE, ALIGN_EDGE + 8 * ring_period)


def closed_stop(ring_period):
    """End of a run with the window held closed, past the replaced edge and half a period."""
    return ALIGN_EDGE + CLOSED_PERIODS * ring_period


def job(corner, name, setting, saved):
    body, stop = loopdeck.bench_body(corner, setting)
    return (corner, name, body, stop, saved)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

class Edges(NamedTuple):
    i: np.ndarray
    ref: np.ndarray
    ref_mux: np.ndarray
    feedback: np.ndarray
    feedback_all: np.ndarray
    stage: np.ndarray
    sel_rise: np.ndarray
    sel_fall: np.ndarray


def edges(data, vdd):
    t = data["time"]

    def differential(plus, minus, direction="rising"):
        return measure.crossings(t, data[plus] - data[minus], 0.0, direction)

    return Edges(
        i=differential("v(i)", "v(ib)"),
        ref=measure.crossings(t, data["v(ref_in)"], vdd / 2, "rising"),
        ref_mux=differential("v(xcore.refp)", "v(xcore.refn)"),
        feedback=differential("v(xcore.n2)", "v(xcore.p2)"),
        feedback_all=differential("v(xcore.n2)", "v(xcore.p2)", "both"),
        stage=differential("v(xcore.p1)", "v(xcore.n1)", "both"),
        sel_rise=measure.crossings(t, data["v(xcore.sel)"], vdd / 2, "rising"),
        sel_fall=measure.crossings(t, data["v(xcore.sel)"], vdd / 2, "falling"))


def after(values, start):
    return values[values > start]


# ----------------------------------------------------------------------------
# Window held closed
# ----------------------------------------------------------------------------

class Placement(NamedTuple):
    period: float
    ref_delay: float
    replaced: float
    count: int
    edges: Edges


def placement(data, vdd):
    """Ring period, reference delay to the mux and the replaced feedback edge of a
    run with the window held closed, from the window flop's decoded state."""
    t = data["time"]
    found = edges(data, vdd)
    clocks = measure.crossings(t, data["v(xcore.xsel.ta)"], vdd / 2, "rising")
    hit = data["v(xcore.xsel.hit)"]
    replaced, count = injection.replaced_edge(
        found.feedback, clocks, measure.crossings(t, hit, vdd / 2, "rising"),
        measure.crossings(t, hit, vdd / 2, "falling"), ALIGN_EDGE)
    period = injection.ring_period(found.feedback, ALIGN_EDGE, replaced, MIN_FREE_EDGES)
    if t[-1] < replaced + period / 2:
        raise ValueError(f"the closed run ends at {t[-1]:.6g} s, within half a period of "
                         f"the replaced edge at {replaced:.6g} s")
    ref_mux = after(found.ref_mux, ALIGN_EDGE)
    if ref_mux.size == 0:
        raise ValueError("no reference edge reaches the mux in the closed run")
    return Placement(period, float(ref_mux[0] - ALIGN_EDGE), replaced, count, found)


def lead_rise(place, offset=0.0):
    """Reference rise that reaches the mux offset after the replaced edge."""
    return place.replaced + offset - place.ref_delay


# ----------------------------------------------------------------------------
# Injections
# ----------------------------------------------------------------------------

class SweepRun(NamedTuple):
    refs: np.ndarray
    errors: np.ndarray
    delays: np.ndarray
    decisions: np.ndarray
    faults: list
    lead_delay: float
    open_edge: float
    shift: float
    windows: np.ndarray
    moves: dict


def read_run(data, vdd, place, counted):
    """Injections of one open-loop run, read from its saved vectors."""
    t = data["time"]

    def decide(times):
        return detector.decisions(t, data["v(early)"], data["v(late)"], times, vdd)

    return injections(edges(data, vdd), decide, place, counted)


def injections(found, decide, place, counted):
    """Injections of one open-loop run placed from a run with the window held closed.

    Reference edge 0 aligns the divider, edge 1 is the lead injection on the
    replaced edge, and edges 2 on are the counted ones. decide(times) gives
    the detector's decision read at each time. The run gives no figures when
    the lead window is a runt (it holds no feedback edge) or holds another
    edge than the closed run's replaced one, or when a crossing that a figure
    reads moves against the closed run ahead of the lead window by more than
    its limit. A later runt window makes the point after it no injection, as
    does a window that holds two feedback edges."""
    rises = after(found.sel_rise, ALIGN_EDGE)
    if rises.size == 0:
        raise measure.Unmeasurable("no window opens after the alignment edge")
    opened = injection.windows(rises, after(found.sel_fall, ALIGN_EDGE))
    holds = injection.window_holds(opened, found.feedback)
    if holds[0] == 0:
        raise measure.Unmeasurable(f"the lead window is a runt: it opens at "
                                   f"{opened[0, 0] * 1e9:.4f} ns and closes at "
                                   f"{opened[0, 1] * 1e9:.4f} ns with no feedback edge inside")
    if holds[0] != 1:
        raise measure.Unmeasurable(f"the lead window holds {holds[0]} feedback edges, not one")

    # the lead window and the ring ahead of it
    open_edge = injection.inside(found.feedback, *opened[0])
    count = int(np.count_nonzero((found.feedback > ALIGN_EDGE) & (found.feedback < open_edge)))
    if count != place.count:
        raise measure.Unmeasurable(f"the lead window holds feedback edge {count} after the "
                                   f"alignment edge, the closed run's replaced edge is "
                                   f"{place.count}")
    moves = {name: injection.disturbance(getattr(found, field), getattr(place.edges, field),
                                         ALIGN_EDGE, opened[0, 0])
             for name, field in MOVED_EDGES.items()}
    for name, limit in MOVE_LIMITS.items():
        if moves[name] > limit:
            raise measure.Unmeasurable(f"a {name} crossing moved by {moves[name] * 1e12:.3g} ps "
                                       f"against the closed run before the lead window opened, "
                                       f"more than its {limit * 1e12:.2g} ps")

    # reference edges, injected edges and decisions
    if found.ref.size != counted + 2:
        raise ValueError(f"{found.ref.size} reference edges for a train of {counted + 2}")
    points = injection.transfer_points(found.i, found.ref, FIT_EDGES)
    refs = np.arange(1, counted + 2)
    keep = np.isin(points.refs, refs)
    if np.count_nonzero(keep) != refs.size:
        raise ValueError(f"{np.count_nonzero(keep)} of {refs.size} injections have an "
                         f"injected edge and {FIT_EDGES} edges ahead of it")
    periods = measure.periods_per_reference(found.i, found.ref)
    following = np.searchsorted(found.ref_mux, found.ref[refs])
    if np.any(following >= found.ref_mux.size):
        raise ValueError("a reference edge never reaches the mux")
    at_mux = found.ref_mux[following]
    inside = injection.held(at_mux, opened)
    faults = injection.injection_faults(refs, periods, inside)

    # An early reference can kick the feedback node back across zero inside its
    # window, so that window holds two crossings; the point is then no injection.
    for index, time in enumerate(at_mux):
        window = np.flatnonzero((opened[:, 0] < time) & (opened[:, 1] > time))
        if not faults[index] and window.size and holds[window[0]] != 1:
            faults[index] = f"its window holds {holds[window[0]]} feedback edges"

    # a runt window voids the first injection that follows its opening
    for index in np.flatnonzero(holds == 0):
        opening, closing = opened[index]
        later = np.flatnonzero(at_mux[1:] > opening) + 1
        where = f"window {index} is a runt, from {opening * 1e9:.4f} to {closing * 1e9:.4f} ns"
        if later.size == 0:
            print(f"sweep: {where}, after the last point", file=sys.stderr, flush=True)
            continue
        point = int(later[0])
        faults[point] = "; ".join(filter(None, [faults[point], where]))
    try:
        decisions = np.asarray(decide(found.ref[refs] + detector.SAMPLE_AFTER))
    except ValueError as error:
        raise measure.Unmeasurable(f"detector: {error}") from None

    errors, delays = points.errors[keep], points.delays[keep]
    return SweepRun(refs[1:], errors[1:], delays[1:], decisions[1:], faults[1:],
                    float(delays[0]), open_edge, open_edge - place.replaced, opened, moves)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class Result(NamedTuple):
    values: dict
    reasons: list
    slope: float
    null: float
    shift: float


def figures(label, run, offsets, ring_period):
    """Figures of one frequency, with the reason for each one left out.

    Every point is printed. The slope takes the points placed within 15 ps
    and needs each of them to be an injection; the null takes every point
    that is one."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size != run.errors.size:
        raise ValueError(f"{offsets.size} offsets for {run.errors.size} injections")
    values, reasons = {}, []
    good = np.array([not fault for fault in run.faults])
    for offset, error, delay, decision, fault in zip(offsets, run.errors, run.delays,
                                                     run.decisions, run.faults):
        name = f"point_{label}_{injection.offset_label(offset, ring_period)}"
        values[f"{name}_error_ps"] = error * 1e12
        values[f"{name}_delay_ps"] = delay * 1e12
        values[f"{name}_early"] = int(decision)
        if fault:
            reasons.append(f"{name}: {fault}")

    slope = null = None
    inner = np.abs(offsets) <= injection.SLOPE_SPAN * (1 + 1e-9)
    if np.all(good[inner]):
        slope = injection.transfer_slope(offsets, run.errors, run.delays)
        values[f"transfer_slope_{label}"] = slope
    else:
        reasons.append(f"transfer_slope_{label}: a point within 15 ps is no injection")
    if np.count_nonzero(good) < 2:
        reasons.append(f"null_error_{label}_ps: fewer than two points are injections")
    else:
        try:
            null = injection.detector_null(run.errors[good], run.decisions[good])
            values[f"null_error_{label}_ps"] = null * 1e12
        except measure.Unmeasurable as error:
            reasons.append(f"null_error_{label}_ps: {error}")
    values[f"window_load_shift_{label}_ps"] = run.shift * 1e12
    for name, move in run.moves.items():
        values[f"moved_ahead_{name}_{label}_ps"] = move * 1e12
    values[f"moved_ahead_{label}_ps"] = max(run.moves[name] for name in MOVE_LIMITS) * 1e12
    return Result(values, reasons, slope, null, run.shift)


# ----------------------------------------------------------------------------
# One frequency's runs
# ----------------------------------------------------------------------------

class Frequency:
    """Closed run, transfer run and lead runs of one reference frequency."""

    def __init__(self, runs, corner, f, tune, settled, trim, full):
        self.runs = runs
        self.corner = frequency_corner(corner, tag(f))
        self.f = f
        self.label = tag(f)
        self.tune = tune
        self.settled = settled
        self.trim = trim
        self.full = full
        self.place = None
        self.sweep = None

    def closed(self):
        period = 1 / (16 * self.f)
        saved = SAVED + WINDOW_STATE
        setting = open_setting(self.tune, self.trim, self.settled, [alignment(period)],
                               closed_stop(period), inj_en=0, saved=saved)
        run = self.runs.simulate(job(self.corner, "closed", setting, saved))
        self.place = placement(run.data, self.corner.vdd)
        spice.report({f"ring_{self.label}_ghz": 1e-9 / self.place.period,
                      f"ref_delay_{self.label}_ps": self.place.ref_delay * 1e12})
        return self.place

    def injections(self, name, offsets, trim):
        place = self.place
        pulses = injection.reference_train(alignment(1 / (16 * self.f)),
                                           lead_rise(place), place.period, offsets)
        setting = open_setting(self.tune, trim, self.settled, pulses, pulses[-1][0] + TAIL)
        run = self.runs.simulate(job(self.corner, name, setting, SAVED))
        return read_run(run.data, self.corner.vdd, place, len(offsets))

    def transfer(self):
        offsets = injection.sweep_offsets(self.place.period, self.full)
        run = self.injections("transfer", offsets, self.trim)
        result = figures(self.label, run, offsets, self.place.period)
        self.sweep = (offsets, run, result)
        spice.report(result.values)
        for reason in result.reasons:
            self.runs.explain(reason.split(":")[0], reason.split(": ", 1)[1])
        rows = [{"ring_ghz": 16 * self.f / 1e9, "offset_ps": offset * 1e12,
                 "error_ps": error * 1e12, "delay_ps": delay * 1e12, "early": int(decision),
                 "fault": fault}
                for offset, error, delay, decision, fault
                in zip(offsets, run.errors, run.delays, run.decisions, run.faults)]
        write_rows(self.corner.folder / "injections.csv", rows)
        return result

    def lead(self, code):
        return self.injections(f"lead_trim{code}", [], code).lead_delay

    def floor(self):
        """Numerical floor: the closed run again with an unconnected source of its own breakpoints.

        Its crossings move against the closed run's only through the time steps
        that the source's corners force, which bounds what two runs of one deck
        can differ by for numerical reasons alone: two corners, as a deck with one
        more pulse has, and one corner every FLOOR_SPACING."""
        period = 1 / (16 * self.f)
        saved = SAVED + WINDOW_STATE
        found = {}
        for dense in (False, True):
            setting = open_setting(self.tune, self.trim, self.settled, [alignment(period)],
                                   closed_stop(period), inj_en=0, saved=saved)
            setting.extra = floor_source(setting.stop, dense) + setting.extra
            tag = "dense" if dense else "two"
            run = self.runs.simulate(job(self.corner, f"floor_{tag}", setting, saved))
            edges_found = edges(run.data, self.corner.vdd)
            for name, field in MOVED_EDGES.items():
                found[f"numerical_floor_{tag}_{name}_{self.label}_ps"] = injection.disturbance(
                    getattr(edges_found, field), getattr(self.place.edges, field), ALIGN_EDGE,
                    self.place.replaced + period / 2) * 1e12
        spice.report(found)
        return found


# ----------------------------------------------------------------------------
# Bands, bias and trim
# ----------------------------------------------------------------------------

class Prepared(NamedTuple):
    tunes: dict
    biases: dict
    trim: int
    probes: int
    points: tuple


def prepare(runs, corner, frequencies, calibrate_at):
    """Band of each reference frequency on the ring deck, bias settled at each fine
    voltage, and the detector trim calibrated in the core (cal_en high) at calibrate_at.

    The searches share their ring probes, since each starts at code 16."""
    probes = injection.Probes(lambda code, vfine: tuning.ring_frequency(corner, code, vfine))
    found = runs.each([(f"band {tag(f)}", lambda f=f: tuning.search(probes.frequency, 16 * f))
                       for f in frequencies])
    tunes = {f: tune for f, tune in zip(frequencies, found) if tune is not None}
    for f, tune in tunes.items():
        spice.report({f"band_code_{tag(f)}": tune.code, f"vfine_{tag(f)}_v": tune.vfine,
                      f"fine_gain_{tag(f)}_mhz_per_v": tune.gain / 1e6})
    if calibrate_at not in tunes:
        raise spice.SimulationError(f"no band at {16 * calibrate_at / 1e9:.1f} GHz, so the "
                                    "trim cannot be calibrated")

    settled = runs.each([(f"bias {tag(f)}", lambda f=f: loopdeck.settle_bias(
        frequency_corner(corner, tag(f)), tunes[f].vfine, spice.run)) for f in tunes])
    biases = {f: bias for f, bias in zip(tunes, settled) if bias is not None}
    if calibrate_at not in biases:
        raise spice.SimulationError("the bias did not settle for the calibration")

    tune = tunes[calibrate_at]
    calibration = detector.core_trim_search(
        frequency_corner(corner, "calibration"),
        Setting(coarse=tune.code, vfine_start=tune.vfine, vfine_forced=tune.vfine,
                settled=biases[calibrate_at], max_step=CAL_STEP))
    spice.report({"trim_code": calibration.code, "trim_end": detector.trim_end(calibration.code)})
    points = tuple((code, vfine, point["hz"]) for (code, vfine), point in probes.points.items()
                   if "hz" in point)
    return Prepared(tunes, biases, calibration.code, probes.runs, points)
