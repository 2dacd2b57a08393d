# ----------------------------------------------------------------------------
# model_cases.py : named cases and rows of the loop model
# ----------------------------------------------------------------------------
import math
import resource
from typing import NamedTuple

import numpy as np

from cirmo import checks, model
from cirmo.spice import ROOT

CASES          = ROOT / "tests" / "cases" / "model_cases.toml"
KINDS          = ("cold", "residual", "false_lock", "loss_in_lock", "loss_in_search",
                  "loss_at_power_on", "cannot_land", "locked")
HOLD_REFS      = 512
LOSS_HOLD_REFS = 128
TRAIN_REFS     = 6000
WATCH_REFS     = 16
JITTER_REFS    = 100_000
FASTEST_REF    = 275e6
BANDWIDTH_REFS = (175e6, 250e6, 275e6)
JITTER_REF     = 250e6


class Case(NamedTuple):
    name: str
    kind: str
    ref_mhz: float
    seed: int
    error: float = 0.0
    after_refs: int = 0
    cycles: int = 0


class Result(NamedTuple):
    case: Case
    passed: bool
    lock_time: float = None
    search_time: float = None
    monitor: tuple = ()
    watchdog_refs: float = None
    note: str = ""
    figures: dict = {}


def read_cases(path=CASES):
    """Cases from their file; an unknown kind or field fails."""
    return checks.named_cases(path, Case, KINDS)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------


def cold(parameters, case, hold=HOLD_REFS):
    ref = case.ref_mhz * 1e6
    loop = model.Loop(parameters, model.reference_train(ref, TRAIN_REFS), seed=case.seed)
    outcome = model.Controller(loop).cold_start(hold=hold)
    if outcome.search_fail:
        return loop, outcome, Result(case, False, loop.time(),
                                     note=unlocked(loop.time(), "search_fail set"))
    locked = model.lock_time(loop, outcome)
    false = model.false_lock_cycles(loop, outcome, ref)
    monitor = tuple(outcome.monitor)
    if locked is None:
        return loop, outcome, Result(case, False, loop.time(), outcome.fine_end, monitor,
                                     note=unlocked(loop.time(), "lock not reached and held"))
    return loop, outcome, Result(case, false == 0, locked, outcome.fine_end, monitor,
                                 note=f"{false} flagged cycles beyond the pull-in" if false else "")


def residual(parameters, case, search_time):
    """Acquisition from a frequency error left by the search, after the longest search."""
    ref = case.ref_mhz * 1e6
    code, vfine = model.tuning(parameters, model.DIVIDE * ref * (1 + case.error))
    loop = model.Loop(parameters, model.reference_train(ref, TRAIN_REFS), seed=case.seed)
    outcome = model.Controller(loop).residual_start(code, vfine, hold=HOLD_REFS)
    locked = model.lock_time(loop, outcome)
    false = model.false_lock_cycles(loop, outcome, ref)
    if search_time is None:
        return Result(case, False, note="no cold start gave a search time")
    if locked is None:
        bound = search_time + loop.time() - outcome.search_end
        return Result(case, False, bound, search_time,
                      note=unlocked(bound, "lock not reached and held"))
    total = search_time + locked - outcome.search_end
    return Result(case, false == 0, total, search_time, tuple(outcome.monitor),
                  note=f"{false} flagged cycles beyond the pull-in" if false else "")


def unlocked(bound, reason):
    """Note of a case without lock, whose lock time is then the end of its run, a bound."""
    return f"{reason}, so its lock time is at least {bound * 1e6:.2f} us, the end of its run"


def false_lock(parameters, case):
    """A residual above the pull-in: no cycle may be flagged while it lasts."""
    ref = case.ref_mhz * 1e6
    code, vfine = model.tuning(parameters, model.DIVIDE * ref * (1 + case.error))
    loop = model.Loop(parameters, model.reference_train(ref, TRAIN_REFS), seed=case.seed)
    outcome = model.Controller(loop).residual_start(code, vfine, hold=HOLD_REFS)
    false = model.false_lock_cycles(loop, outcome, ref)
    return Result(case, false == 0, note=f"{false} flagged cycles beyond the pull-in")


def loss_in_lock(parameters, case):
    ref = case.ref_mhz * 1e6
    loop, outcome, result = cold(parameters, case, hold=LOSS_HOLD_REFS)
    if not result.passed:
        return Result(case, False, note="no lock before the reference was lost: " + result.note)
    return lose_reference(loop, case, ref)


def loss_in_search(parameters, case):
    """The reference stops after_refs cycles from power-on, inside the band search."""
    ref = case.ref_mhz * 1e6
    loop = model.Loop(parameters, model.reference_train(ref, TRAIN_REFS), seed=case.seed)
    controller = model.Controller(loop)
    loop.run(model.START_REFS, preset=1, code=16, align=1, inj_en=0, cp_en=0, request=0)
    loop.refs = loop.refs[:case.after_refs]
    try:
        controller.search()
    except ValueError:
        pass
    else:
        return Result(case, False, note="the search ended before the reference stopped")
    return lose_reference(loop, case, ref)


def lose_reference(loop, case, ref):
    loop.refs = loop.refs[:loop.cycle]
    last = float(loop.refs[-1])
    loop.run_until(last + WATCH_REFS / ref)
    flag = model.watchdog(loop.prescaled(), loop.refs)
    if flag is None:
        return Result(case, False, note=f"no flag within {WATCH_REFS} reference periods")
    return Result(case, True, watchdog_refs=(flag - last) * ref)


def loss_at_power_on(parameters, case):
    """No reference at all: periods of the fastest reference from power-on to the flag."""
    stop = WATCH_REFS / FASTEST_REF
    loop = model.Loop(parameters, None, seed=case.seed, ref_period=1 / FASTEST_REF,
                      stop_time=stop)
    loop.run_until(stop)
    flag = model.watchdog(loop.prescaled(), [])
    if flag is None:
        return Result(case, False, note=f"no flag within {WATCH_REFS} periods of 275 MHz")
    return Result(case, True, watchdog_refs=flag * FASTEST_REF)


def cannot_land(parameters, case):
    ref = case.ref_mhz * 1e6
    loop = model.Loop(parameters, model.reference_train(ref, TRAIN_REFS), seed=case.seed)
    outcome = model.Controller(loop).cold_start(hold=64)
    return Result(case, outcome.search_fail and not np.any(outcome.locked_flags),
                  note="" if outcome.search_fail else "search_fail was not set")


def locked(parameters, case):
    """case.cycles in the tracking gear from a locked start; any loss of lock fails.

    Its figures are the longest run of equal decisions, the ring edges run
    and the CPU seconds of the case."""
    if case.cycles < model.MONITOR_REFS:
        raise ValueError(f"case {case.name}: {case.cycles} cycles is less than a monitor window")
    begin = cpu()
    loop, first = model.tracking_run(parameters, case.ref_mhz * 1e6, case.cycles, seed=case.seed)
    lost, monitor, longest = model.losses(loop.records, first, loop.cycle)
    figures = {"longest_run": longest, "ring_edges": int(loop.index[model.EDGE]),
               "cpu_s": cpu() - begin}
    if lost is None:
        return Result(case, True, monitor=monitor, figures=figures)
    record = loop.records[lost]
    reason = ("a miss" if record[model.R_MISS] else
              f"{longest} equal decisions" if longest >= model.EQUAL_LIMIT else
              "the monitor count")
    return Result(case, False, monitor=monitor, figures=figures,
                  note=f"lost lock on {reason} at tracking cycle {lost - first + 1}")


def cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run_cases(parameters, cases):
    """Every case; residual cases take the longest search of the cold starts."""
    results = []
    runners = {"false_lock": false_lock, "loss_in_lock": loss_in_lock,
               "loss_in_search": loss_in_search, "loss_at_power_on": loss_at_power_on,
               "cannot_land": cannot_land, "locked": locked}
    for case in cases:
        if case.kind == "cold":
            results.append(cold(parameters, case)[2])
    searches = [r.search_time for r in results if r.search_time is not None]
    longest = max(searches) if searches else None
    for case in cases:
        if case.kind == "residual":
            results.append(residual(parameters, case, longest))
        elif case.kind != "cold":
            results.append(runners[case.kind](parameters, case))
    order = {case.name: index for index, case in enumerate(cases)}
    return sorted(results, key=lambda r: order[r.case.name])


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


def worst(values):
    """Largest of the values; an empty list or a missing value fails."""
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise ValueError("a worst figure needs every value")
    return max(values)


def rows(results):
    """Row figures over the cases, and the reasons for each figure that has none.

    A cold or residual case that does not lock counts with the end of its run,
    which its note names as a bound, so the worst lock time is never less than
    the truth."""
    figures, missing = {}, {}
    timed = [r for r in results if r.case.kind in ("cold", "residual")]
    if timed and all(r.lock_time is not None for r in timed):
        figures["lock_time_us"] = worst(r.lock_time for r in timed) * 1e6
    else:
        missing["lock_time_us"] = "a cold or residual case gave no time: " + ", ".join(
            r.case.name for r in timed if r.lock_time is None)
    read = [r for r in results if r.case.kind in ("cold", "residual", "locked")]
    counts = [abs(count - model.MONITOR_TARGET) for r in read for count in r.monitor]
    if counts:
        figures["monitor_error_counts"] = float(worst(counts))
    else:
        missing["monitor_error_counts"] = "no monitor window in lock"
    losses = [r for r in results if r.case.kind.startswith("loss")]
    if losses and all(r.watchdog_refs is not None for r in losses):
        figures["watchdog_refs"] = worst(r.watchdog_refs for r in losses)
    else:
        missing["watchdog_refs"] = "a loss case gave no flag: " + ", ".join(
            r.case.name for r in losses if r.watchdog_refs is None)
    return figures, missing
