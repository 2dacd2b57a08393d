# ----------------------------------------------------------------------------
# cases.py : cases of the logic bench and the model's answers
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from cirmo import checks, model
from cirmo.spice import ROOT

CASES          = ROOT / "tests" / "cases" / "logic_cases.toml"
SETS           = ("tt", "ss", "ff")
KINDS          = {"cold": ("lock",), "cannot_land": ("search_fail",), "residual": ("lock",),
                  "false_lock": ("no_false_lock",), "loss_in_lock": ("ref_lost",),
                  "loss_in_search": ("ref_lost",), "loss_at_power_on": ("ref_lost",),
                  "reset_in_search": ("lock",), "registers": ("registers",),
                  "phase_jump": ("relock", "stays_lost")}
HOLD_REFS      = 256
LOSS_HOLD_REFS = 128
WATCH_REFS     = 16
LIMIT_US       = 5.0
ALLOWANCE_REFS = 40
WATCH_LIMIT    = 8
TRIM_LIMIT     = 1.0e-12
FASTEST_REF    = 275e6
MODEL_REFS     = 6000
FINE_STEP_REFS = model.SETTLE_REFS + model.FINE_WINDOW

# Longest run of the contract's sequence to FAIL: start, search, comparison and
# 8 fine counts, each after a burst of the most pulses, with the allowance.
FAIL_REFS = (model.START_REFS + sum(model.SETTLE_REFS + w for w in model.SEARCH_WINDOWS)
             + 2 * FINE_STEP_REFS + model.FINE_STEPS * (FINE_STEP_REFS + model.MOST_PULSES)
             + ALLOWANCE_REFS)


class Case(NamedTuple):
    name: str
    kind: str
    expect: str
    parameters: str
    ref_mhz: float
    seed: int
    raw_offset_ps: float = 0.0
    trim_step_ps: float = 0.3
    error: float = 0.0
    after_refs: int = 0
    jump_ui: float = 0.0


def read_cases(path=CASES):
    """Cases from their file; an unknown kind, outcome, field or set fails."""
    cases = checks.named_cases(path, Case, KINDS)
    for case in cases:
        if case.expect not in KINDS[case.kind]:
            raise ValueError(f"case {case.name}: a {case.kind} case cannot expect {case.expect}")
        if case.parameters not in SETS:
            raise ValueError(f"case {case.name}: unknown parameter set {case.parameters}")
    return cases


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

FALLBACK_SCALE = {"tt": 1.0, "ss": 0.9, "ff": 1.07}


def fallback(name):
    """A typical set from the model's tests, the ring scaled for the slow and fast sets."""
    scale = FALLBACK_SCALE[name]

    def law(code, v):
        return scale * 2.6e9 * math.exp(0.03 * code) * (1 + 0.4 * (v - model.FINE_MID))

    return model.check(model.Parameters(
        corner=name, ring_table=model.ring_table(law), resistor=500.0, c_series=2.2e-12,
        c_shunt=0.22e-12, acquisition_up=0.46e-3, acquisition_down=-0.46e-3,
        tracking_up=0.058e-3, tracking_down=-0.058e-3, pump_delay=0.5e-9,
        detector_offset=0.0, detector_noise=0.3e-12, transfer_slope=0.0,
        injection_offset=0.0, window_shift=0.0, reference_jitter=0.1e-12, ring_white=0.1e-12,
        ring_flicker=0.0, fine_white=0.0, fine_flicker=0.0))


def parameter_set(name, folder=None):
    """The model bench's parameters of a set, or the fallback while its file is missing.

    Returns the parameters and the file they came from ("" for the fallback)."""
    folder = Path(folder) if folder else ROOT / "tests" / "cases"
    path = folder / f"model_{name}.toml"
    if path.is_file():
        return model.read(path), str(path)
    return fallback(name), ""


# ----------------------------------------------------------------------------
# References of a case
# ----------------------------------------------------------------------------


def reference(case, parameters):
    """Reference edges of the case from power-on, before the model adds its jitter."""
    ref = case.ref_mhz * 1e6
    if case.kind == "loss_at_power_on":
        return None
    refs = model.reference_train(ref, MODEL_REFS)
    if case.kind == "loss_in_search":
        refs = refs[:case.after_refs]
    return refs


def split(counted, first, last, controls):
    """The model's band trials and fine bursts between two cycles."""
    inside = sum(1 for count in counted if first <= count[0] <= last)
    fine = bursts(controls[first:last + 1, model.C_REQUEST])
    return inside - fine, fine


def model_cold(parameters, case, hold=HOLD_REFS, refs=None, auto_relock=True):
    """The model's own sequence on the same reference, seed and parameters."""
    ref = case.ref_mhz * 1e6
    refs = model.reference_train(ref, MODEL_REFS) if refs is None else refs
    loop = model.Loop(parameters, refs, seed=case.seed)
    outcome = model.Controller(loop, auto_relock=auto_relock).cold_start(hold=hold)
    locked = None if outcome.search_fail else model.lock_time(loop, outcome)
    first = outcome.locked_at[0] if outcome.locked_at else loop.cycle
    lost = outcome.lost_at[0] if outcome.lost_at else loop.cycle
    return {"code": outcome.code, "bursts": bursts(loop.controls[:first + 1, model.C_REQUEST]),
            "counts": split(outcome.counts, 0, first, loop.controls),
            "relock_counts": split(outcome.counts, lost + 1, loop.cycle, loop.controls),
            "search_fail": bool(outcome.search_fail),
            "lock_time": locked, "fine_end": outcome.fine_end, "end": loop.time(),
            "locked_at": [float(loop.records[c, model.R_START]) for c in outcome.locked_at],
            "lost_at": [float(loop.records[c, model.R_START]) for c in outcome.lost_at],
            "relock_bursts": bursts(loop.controls[outcome.lost_at[0]:loop.cycle + 1,
                                                  model.C_REQUEST]) if outcome.lost_at else 0}


def model_residual(parameters, case):
    """Acquisition from the case's frequency error, as the model's residual cases run it."""
    ref = case.ref_mhz * 1e6
    code, vfine = model.tuning(parameters, model.DIVIDE * ref * (1 + case.error))
    loop = model.Loop(parameters, model.reference_train(ref, MODEL_REFS), seed=case.seed)
    outcome = model.Controller(loop).residual_start(code, vfine, hold=HOLD_REFS)
    locked = model.lock_time(loop, outcome)
    return {"code": code, "vfine": vfine, "search_end": outcome.search_end,
            "lock_time": locked}


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------


class Result(NamedTuple):
    name: str
    passed: bool
    figures: dict
    notes: list


def write_result(folder, result):
    path = Path(folder) / f"{result.name}.json"
    path.write_text(json.dumps(result._asdict(), indent=1, default=float) + "\n")


def read_results(folder, cases):
    """One result a case; a missing, garbled or foreign one fails."""
    results = []
    for case in cases:
        path = Path(folder) / f"{case.name}.json"
        if not path.is_file():
            raise ValueError(f"case {case.name} left no result")
        try:
            data = json.loads(path.read_text())
            result = Result(**data)
        except (json.JSONDecodeError, TypeError) as error:
            raise ValueError(f"case {case.name}: unreadable result ({error})") from None
        if result.name != case.name or not isinstance(result.passed, bool):
            raise ValueError(f"case {case.name}: result names {result.name!r}")
        results.append(result)
    return results


def worst(values, name):
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise ValueError(f"{name} needs a value from every case that gives one")
    return max(values)


def rows(cases, results):
    """Bench figures: failures, worst cold lock time, monitor error and watchdog periods.

    A cold case without lock counts with its bound (the end of its run), so the
    worst lock time is never less than the truth."""
    kinds = {case.name: case.kind for case in cases}
    figures = {"failures": sum(1 for result in results if not result.passed)}
    cold = [r for r in results if kinds[r.name] == "cold"]
    if cold:
        figures["lock_time_us"] = worst((r.figures.get("lock_time_us") for r in cold),
                                        "lock_time_us")
        readings = [r.figures["monitor_error_counts"] for r in results
                    if "monitor_error_counts" in r.figures]
        if readings:
            figures["monitor_error_counts"] = worst(readings, "monitor_error_counts")
    flags = [r.figures["watchdog_refs"] for r in results
             if kinds[r.name].startswith("loss") and "watchdog_refs" in r.figures]
    if flags:
        figures["watchdog_refs"] = worst(flags, "watchdog_refs")
    return figures


def counts(samples):
    """Band trials and fine bursts that the logic ran, each followed by a count.

    A band trial shows as a run of one code with the fine preset held, and
    two trials in a row never share a code."""
    trials = 0
    last = None
    for sample in samples:
        code = sample.coarse if sample.vf_preset else None
        if code is not None and code != last:
            trials += 1
        last = code
    return trials, bursts([sample.fup - sample.fdn for sample in samples])


def extra_counts(logic, reference):
    """Counts that the logic ran beyond the model's, band trials and fine steps apart."""
    return max(0, logic[0] - reference[0]) + max(0, logic[1] - reference[1])


def bursts(requests):
    """Runs of pump requests, one a step of the fine search."""
    active = np.asarray(requests) != 0
    return int(np.sum(active[1:] & ~active[:-1]) + (active[0] if active.size else 0))


def counts_in_lock(values):
    return float(np.max(np.abs(np.asarray(values) - model.MONITOR_TARGET)))
