# ----------------------------------------------------------------------------
# injection.py : open-loop injection transfer of the whole core
# ----------------------------------------------------------------------------
import csv
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import replace

import numpy as np

from cirmo import benchdeck, injection, loopdeck, measure, ring_measure, spice, tuning
from cirmo.loopdeck import Setting

REF_FREQUENCIES = (175e6, 250e6, 275e6)
TRIM_FREQUENCY  = 250e6
OFFSETS         = np.array([15, 8, 4, 2, 0, -2, -4, -8, -15]) * 1e-12
TRIM            = 0
TRIM_OTHER      = 31
ALIGN_RELEASE   = 0.8e-9
ALIGN_EDGE      = 1.0e-9
TAIL            = 0.25e-9
TIMER_WAIT      = 1.0e-9
GRID            = 10e-12
MAX_STEP        = 2e-12
FIT_EDGES       = 15
MIN_FREE_EDGES  = 8
SAVED = ["v(ref_in)", "v(i)", "v(ib)", "v(xcore.refp)", "v(xcore.refn)", "v(xcore.sel)",
         "v(xcore.selb)", "v(xcore.xring.m1p)", "v(xcore.xring.m1n)", "v(xcore.p1)",
         "v(xcore.n1)", "v(xcore.p2)", "v(xcore.n2)", "v(miss)"]


def tag(ref_frequency):
    return f"{16 * ref_frequency / 1e9:.1f}".replace(".", "g")


def grid(time):
    """A stop time on a 10 ps grid.

    A stop one rounding step away from a breakpoint ends the transient on a
    time step too small."""
    return math.ceil(time / GRID) * GRID


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(corner, name, setting, settled, pulses, stop, trim=TRIM, inj_en=1):
    """Whole core, loop open: pump off and the fine input held by a source.

    The fine source starts at its final value, because a ramp from zero
    discharges the filter and pulls the ring's period for a few ns. Only the
    measured nodes are kept and KLU solves the matrix. Neither moves a time
    point, and KLU moved the feedback edges of a window run by less than 0.1 fs."""
    vfine = setting.vfine
    options = Setting(coarse=setting.code, trim=trim, inj_en=inj_en, cp_en=0, boost=0,
                      vfine_start=vfine, settled=settled, max_step=MAX_STEP,
                      ref_pulses=tuple(pulses), align_release=ALIGN_RELEASE, stop=grid(stop),
                      extra=[f"Vfine vfine_src 0 {vfine:.6f}", "Rfine vfine_src vfine 100",
                             ".options klu", ".save " + " ".join(SAVED)])
    body, end = loopdeck.bench_body(corner, options)
    return (corner, name, body, end, SAVED)


def alignment(period):
    return (ALIGN_EDGE, ALIGN_EDGE + 8 * period)


def window_stop(period):
    """End of a window run: the first window opens about 16.75 periods after the
    alignment edge and, with the reference held low, only the select generator's
    timer closes it (0.50 ns at tt and 0.34 ns at ff in the CI run of commit
    c367e43), so the run waits TIMER_WAIT past the opening for the close and the
    ring's restart."""
    return ALIGN_EDGE + 16 * period + 3 * period / 4 + TIMER_WAIT


def closed_stop(place):
    """End of the window-closed run: the replaced edge may move by half a period."""
    return place["open"] + place["period"] / 2 + GRID


def reference_train(place, offsets):
    """Alignment pulse, a lead injection on the replaced edge, then one injection
    at each offset.

    The lead injection puts every counted one behind an injection, so the fit
    ahead of each sees the same 16-cycle pattern of the running divider. Each
    reference edge comes 16 periods after the previous one plus its offset,
    because an injection re-times the ring to the reference."""
    period = place["period"]
    rise = place["open"] - place["ref_delay"]
    pulses = [alignment(period), (rise, rise + 8 * period)]
    for offset in offsets:
        rise += 16 * period + offset
        pulses.append((rise, rise + 8 * period))
    return pulses


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edges(data, vdd):
    t = data["time"]

    def rising(plus, minus):
        return measure.crossings(t, data[plus] - data[minus], 0.0, "rising")

    def both(plus, minus):
        difference = data[plus] - data[minus]
        return np.sort(np.concatenate([measure.crossings(t, difference, 0.0, "rising"),
                                       measure.crossings(t, difference, 0.0, "falling")]))

    return {
        "i": rising("v(i)", "v(ib)"),
        "ref": measure.crossings(t, data["v(ref_in)"], vdd / 2, "rising"),
        "ref_mux": rising("v(xcore.refp)", "v(xcore.refn)"),
        "feedback": rising("v(xcore.n2)", "v(xcore.p2)"),
        "feedback_all": both("v(xcore.n2)", "v(xcore.p2)"),
        "stage": both("v(xcore.p1)", "v(xcore.n1)"),
        "sel_rise": measure.crossings(t, data["v(xcore.sel)"], vdd / 2, "rising"),
        "sel_fall": measure.crossings(t, data["v(xcore.sel)"], vdd / 2, "falling"),
    }


def after(values, start):
    return values[values > start]


def placement(corner, run):
    """Period, reference delay and replaced feedback edge of the first window.

    The window run holds the reference low through the window, so the edge
    that the window holds is the ring's own, with the window's load."""
    found = edges(run.data, corner.vdd)
    ref_mux = after(found["ref_mux"], ALIGN_EDGE)
    if ref_mux.size < 1:
        raise spice.SimulationError("window run: no reference edge at the mux")
    opened = injection.windows(after(found["sel_rise"], ALIGN_EDGE),
                               after(found["sel_fall"], ALIGN_EDGE))
    free = found["feedback"][(found["feedback"] > ALIGN_EDGE) & (found["feedback"] < opened[0, 0])]
    if free.size < MIN_FREE_EDGES:
        raise spice.SimulationError(f"window run: {free.size} free-running feedback edges "
                                    "before the first window")
    period = float(np.polyfit(np.arange(free.size), free, 1)[0])

    # a runt window that holds no feedback edge can come first
    for opening, closing in opened:
        try:
            replaced = injection.inside(found["feedback"], opening, closing)
        except ValueError:
            continue
        # the timer closed the window, since the reference stayed low: the ring
        # stood still while it was open and must run again after it
        restarted = after(found["feedback"], closing)
        return {"period": period, "ref_delay": float(ref_mux[0] - ALIGN_EDGE), "open": replaced,
                "feedback": found["feedback"], "runts": int(np.count_nonzero(opened[:, 0] < opening)),
                "timer": float(closing - opening), "restarted": int(restarted.size)}
    raise spice.SimulationError("window run: no window holds a feedback edge")


def landing(found):
    """Each window's sel edges against the ring's crossings and the reference."""
    rows = []
    for opening, closing in injection.windows(after(found["sel_rise"], ALIGN_EDGE),
                                              after(found["sel_fall"], ALIGN_EDGE)):
        held = found["ref_mux"][(found["ref_mux"] > opening) & (found["ref_mux"] < closing)]
        open_feedback, close_feedback = injection.gaps([opening, closing], found["feedback_all"])
        open_stage, close_stage = injection.gaps([opening, closing], found["stage"])
        rows.append({"opening": opening, "closing": closing,
                     "open_feedback": open_feedback, "open_stage": open_stage,
                     "close_feedback": close_feedback, "close_stage": close_stage,
                     "close_after_ref": closing - held[0] if held.size else math.nan,
                     "ref_inside": int(held.size == 1)})
    return rows


def transfer(corner, run):
    """e_k, delay and fault of the counted injections, with every window's landing."""
    found = edges(run.data, corner.vdd)
    points = injection.transfer_points(found["i"], found["ref"], FIT_EDGES)
    counted = np.arange(2, OFFSETS.size + 2)
    keep = np.isin(points.refs, counted)
    if np.count_nonzero(keep) != OFFSETS.size:
        raise spice.SimulationError(f"{np.count_nonzero(keep)} of {OFFSETS.size} injections "
                                    "have an injected edge and 15 edges ahead of it")
    periods = measure.periods_per_reference(found["i"], found["ref"])
    rows = landing(found)
    opened = [(row["opening"], row["closing"]) for row in rows]
    following = np.searchsorted(found["ref_mux"], found["ref"][counted])
    if np.any(following >= found["ref_mux"].size):
        raise spice.SimulationError("a reference edge never reaches the mux")
    at_mux = found["ref_mux"][following]
    inside = injection.held(at_mux, opened) if opened else np.zeros(counted.size, bool)
    return {"errors": points.errors[keep], "delays": points.delays[keep],
            "faults": injection.injection_faults(counted, periods, inside),
            "slipped": int(np.count_nonzero(periods != 16)), "windows": rows}


def lead_delay(corner, run):
    """First I edge after the lead reference edge, less that edge."""
    found = edges(run.data, corner.vdd)
    ref = after(found["ref"], ALIGN_EDGE)
    if ref.size < 2:
        raise spice.SimulationError("the lead reference edge is missing")
    later = after(found["i"], ref[1])
    if later.size < 1:
        raise spice.SimulationError("no I edge after the lead reference edge")
    return float(later[0] - ref[1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    """Runs at most spice.workers() at once and keeps going past a failure."""

    def __init__(self, corner):
        self.corner = corner
        self.failures = []
        self.points = 0
        self.spent = []

    def note(self, label, error):
        self.failures.append(f"{label}: {error}")
        print(f"injection: {label}: {error}", file=sys.stderr, flush=True)

    def each(self, labelled, done=None):
        """Call each (label, function) pair, in order where one process runs at a time.

        A failure is noted and gives no result. done(label, result) is called
        as each result comes in, so that a figure is printed once it is known,
        and a failure there is noted by its own message."""
        def guarded(function):
            try:
                return function(), None
            except (spice.SimulationError, ValueError) as error:
                return None, str(error)

        results = {}
        with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
            pending = {pool.submit(guarded, function): label for label, function in labelled}
            for future in as_completed(pending):
                label = pending[future]
                result, error = future.result()
                if error:
                    self.note(label, error)
                    continue
                results[label] = result
                if done is None:
                    continue
                try:
                    done(label, result)
                except (spice.SimulationError, ValueError) as failure:
                    self.failures.append(str(failure))
                    print(f"injection: {failure}", file=sys.stderr, flush=True)
        return results

    def simulate(self, job):
        before = child_cpu()
        result = spice.run(*job)
        self.points += len(result.data["time"])
        self.spent.append({"folder": job[0].folder.name, "run": job[1],
                           "stop_ns": job[3] * 1e9, "points": len(result.data["time"]),
                           "cpu_s": child_cpu() - before})
        return result

    def runs(self, jobs, done=None):
        return self.each([(label, lambda job=job: self.simulate(job)) for label, job in jobs], done)


def frequency_corner(corner, ref_frequency):
    folder = corner.folder / tag(ref_frequency)
    folder.mkdir(parents=True, exist_ok=True)
    return replace(corner, folder=folder)


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def ring_probe(corner, code, vfine):
    """Ring frequency on the tuning deck, measured as tuning.find_setting measures it."""
    name = f"tune/c{code:02d}_v{vfine:.4f}"
    body = benchdeck.ring(benchdeck.static_code(code), vfine, tuning.MAX_STEP, tuning.STOP,
                          trap=True)
    data = spice.run(corner, name, body, tstop=tuning.STOP, save=tuning.SAVED).data
    period = ring_measure.settled_period(data["time"], data["v(i)"], data["v(ib)"],
                                         tuning.SETTLE, name, tuning.MIN_PERIODS)
    return 1 / period


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class Figures:
    """Per-frequency results, and each worst figure once every frequency has its part."""

    def __init__(self, corner, corners, places, bench):
        self.corner = corner
        self.corners = corners
        self.places = places
        self.bench = bench
        self.shifts = {}
        self.steepest = {}
        self.delays = {}
        self.rows = {}

    def closed(self, f, run):
        place = self.places[(f, TRIM)]
        held = injection.same_edge(edges(run.data, self.corner.vdd)["feedback"],
                                   place["feedback"], place["open"], ALIGN_EDGE,
                                   place["period"] / 2)
        self.shifts[f] = place["open"] - held
        spice.report({f"window_load_shift_{tag(f)}_ps": self.shifts[f] * 1e12})
        if len(self.shifts) == len(REF_FREQUENCIES):
            worst = injection.largest_magnitude([self.shifts[f] for f in REF_FREQUENCIES])
            spice.report({"window_load_shift_ps": abs(worst) * 1e12})

    def lead(self, code, run):
        self.delays[code] = lead_delay(self.corner, run)
        if len(self.delays) == 2:
            spice.report({"trim_shift_ps": abs(self.delays[TRIM_OTHER] - self.delays[TRIM]) * 1e12})

    def transfer(self, f, run):
        if f == TRIM_FREQUENCY:
            try:
                self.lead(TRIM, run)
            except spice.SimulationError as error:
                self.bench.note(f"trim {TRIM}", error)
        label = tag(f)
        result = transfer(self.corners[f], run)
        windows = result["windows"]
        self.rows[f] = landing_rows(f, result)
        held = [window for window in windows if window["ref_inside"]]
        good = [index for index, fault in enumerate(result["faults"]) if not fault]
        values = {f"injections_{label}": len(good), f"slipped_cycles_{label}": result["slipped"],
                  f"windows_held_{label}": len(held)}
        for key in ("open_feedback", "open_stage", "close_feedback", "close_stage"):
            if held:
                values[f"sel_{key}_gap_{label}_ps"] = min(abs(w[key]) for w in held) * 1e12
        spice.report(values)

        # every counted injection must be one, or the slope has no meaning
        faults = [(index, fault) for index, fault in enumerate(result["faults"]) if fault]
        if faults:
            index, fault = faults[0]
            raise ValueError(f"injection at {OFFSETS[index] * 1e12:+.0f} ps: {fault}")
        slopes = injection.neighbour_slopes(result["errors"], result["delays"])
        fitted = injection.fitted_slope(result["errors"], result["delays"])
        self.steepest[f] = injection.largest_magnitude(slopes)
        # a loop held at the detector's null leaves the injected edge here
        null = int(np.flatnonzero(OFFSETS == 0)[0])
        spice.report({f"transfer_slope_{label}": self.steepest[f], f"transfer_fit_{label}": fitted,
                      f"error_at_null_{label}_ps": result["errors"][null] * 1e12,
                      f"error_min_{label}_ps": result["errors"].min() * 1e12,
                      f"error_max_{label}_ps": result["errors"].max() * 1e12})
        if len(self.steepest) == len(REF_FREQUENCIES):
            worst = injection.largest_magnitude([self.steepest[f] for f in REF_FREQUENCIES])
            spice.report({"transfer_slope": abs(worst)})

    def missing(self):
        """Each worst figure that was not printed, with its reason."""
        if len(self.steepest) < len(REF_FREQUENCIES):
            self.bench.note("transfer_slope", f"{len(self.steepest)} of {len(REF_FREQUENCIES)} "
                            "frequencies gave a transfer")
        if len(self.shifts) < len(REF_FREQUENCIES):
            self.bench.note("window_load_shift_ps", f"{len(self.shifts)} of "
                            f"{len(REF_FREQUENCIES)} frequencies gave a shift")
        if len(self.delays) < 2:
            self.bench.note("trim_shift_ps", "a lead injection gave no injected edge")


def landing_rows(f, result):
    rows = []
    for index, window in enumerate(result["windows"]):
        row = {"ring_ghz": 16 * f / 1e9, "window": index}
        counted = index - 1
        if 0 <= counted < OFFSETS.size:
            row.update(offset_ps=OFFSETS[counted] * 1e12,
                       error_ps=result["errors"][counted] * 1e12,
                       delay_ps=result["delays"][counted] * 1e12,
                       fault=result["faults"][counted])
        else:
            row.update(offset_ps=math.nan, error_ps=math.nan, delay_ps=math.nan, fault="")
        row.update({key: value * 1e12 for key, value in window.items() if key != "ref_inside"})
        row["ref_inside"] = window["ref_inside"]
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner_from_env()
    bench = Bench(corner)
    start = child_cpu()
    corners = {f: frequency_corner(corner, f) for f in REF_FREQUENCIES}
    spent = {}

    def lap(part, since):
        spent[part] = child_cpu() - since
        return child_cpu()

    # band and fine voltage on the ring deck, probes shared by the three searches
    # The reference is placed from the period measured in the core, so a ring
    # a few tenths of a percent off target moves no figure.
    probes = injection.Probes(lambda code, vfine: ring_probe(corner, code, vfine))

    def tuned(f, setting):
        spice.report({f"band_code_{tag(f)}": setting.code, f"vfine_{tag(f)}_v": setting.vfine,
                      f"fine_gain_{tag(f)}_mhz_per_v": setting.gain / 1e6})

    settings = bench.each([(f, lambda f=f: tuning.search(probes.frequency, 16 * f))
                           for f in REF_FREQUENCIES], tuned)
    since = lap("setting", start)
    biases = bench.each([(f, lambda f=f: loopdeck.settle_bias(corners[f], settings[f].vfine,
                                                              spice.run))
                         for f in REF_FREQUENCIES if f in settings])
    since = lap("bias", since)

    # window runs: alignment, then the first window with the reference held low
    # The trim bank loads the feedback nodes, so the other trim code gets a
    # window run of its own and its lead injection lands on its own edge.
    places = {}

    def placed(label, run):
        f, code = cases[label]
        key = (f, code)
        try:
            places[key] = placement(corner, run)
        except (spice.SimulationError, ValueError) as error:
            raise spice.SimulationError(f"window {tag(f)} trim {code}: {error}") from None
        if code == TRIM:
            place = places[key]
            spice.report({f"ring_{tag(f)}_ghz": 1e-9 / place["period"],
                          f"ref_delay_{tag(f)}_ps": place["ref_delay"] * 1e12,
                          f"runt_windows_{tag(f)}": place["runts"],
                          f"window_timer_{tag(f)}_ns": place["timer"] * 1e9,
                          f"feedback_after_timer_{tag(f)}": place["restarted"]})
        if f == TRIM_FREQUENCY and {(f, TRIM), (f, TRIM_OTHER)} <= places.keys():
            moved = places[(f, TRIM_OTHER)]["open"] - places[(f, TRIM)]["open"]
            spice.report({"trim_ring_shift_ps": moved * 1e12})

    cases = {f"window {tag(f)} trim {code}": (f, code)
             for f, code in [(f, TRIM) for f in REF_FREQUENCIES] + [(TRIM_FREQUENCY, TRIM_OTHER)]}
    jobs = []
    for label, (f, code) in cases.items():
        if f in biases:
            period = 1 / (16 * f)
            jobs.append((label, deck(corners[f], f"window_trim{code}_inj1", settings[f],
                                         biases[f], [alignment(period)], window_stop(period),
                                         code)))
    bench.runs(jobs, placed)
    since = lap("window", since)

    # window closed, lead at the other trim code, transfers
    # The closed run is the window run with injection off, alignment pulse
    # included, so it matches the window run up to the window and needs to
    # reach only half a period past the replaced edge.
    figures = Figures(corner, corners, places, bench)
    jobs = []
    for f in REF_FREQUENCIES:
        place = places.get((f, TRIM))
        if place is not None:
            jobs.append((f"closed {tag(f)}", deck(corners[f], "window_trim0_inj0", settings[f],
                                             biases[f], [alignment(1 / (16 * f))],
                                             closed_stop(place), TRIM, 0)))
    place = places.get((TRIM_FREQUENCY, TRIM_OTHER))
    if place is not None:
        pulses = reference_train(place, [])
        jobs.append((f"lead {tag(TRIM_FREQUENCY)} trim {TRIM_OTHER}",
                     deck(corners[TRIM_FREQUENCY], f"lead_trim{TRIM_OTHER}",
                          settings[TRIM_FREQUENCY], biases[TRIM_FREQUENCY], pulses,
                          pulses[-1][0] + TAIL, TRIM_OTHER)))
    for f in sorted(REF_FREQUENCIES, key=lambda f: (f != TRIM_FREQUENCY, -f)):
        place = places.get((f, TRIM))
        if place is not None:
            pulses = reference_train(place, OFFSETS)
            jobs.append((f"transfer {tag(f)}", deck(corners[f], "transfer", settings[f], biases[f],
                                               pulses, pulses[-1][0] + TAIL)))

    frequencies = {tag(f): f for f in REF_FREQUENCIES}

    def finished(label, run):
        kind, f = label.split()[0], frequencies[label.split()[1]]
        if kind == "closed":
            try:
                figures.closed(f, run)
            except ValueError as error:
                raise ValueError(f"window load {tag(f)}: {error}") from None
        elif kind == "lead":
            try:
                figures.lead(TRIM_OTHER, run)
            except spice.SimulationError as error:
                raise spice.SimulationError(f"trim {TRIM_OTHER}: {error}") from None
        else:
            try:
                figures.transfer(f, run)
            except (spice.SimulationError, ValueError) as error:
                raise spice.SimulationError(f"transfer {tag(f)}: {error}") from None

    bench.runs(jobs, finished)
    lap("injection", since)
    rows = [row for f in REF_FREQUENCIES for row in figures.rows.get(f, [])]
    if rows:
        write_rows(corner.folder / "injections.csv", rows)

    # CPU time of each core run, which only one process at a time can give
    if spice.workers() == 1 and bench.spent:
        write_rows(corner.folder / "core_runs.csv", bench.spent)
    figures.missing()

    spice.report({"core_time_points": bench.points, "ring_probes": probes.runs,
                  **{f"cpu_{part}_s": seconds for part, seconds in spent.items()},
                  "cpu_s": child_cpu() - start})
    if bench.failures:
        raise spice.SimulationError(f"{len(bench.failures)} failures, the first: "
                                    f"{bench.failures[0]}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)
