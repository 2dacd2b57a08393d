# ----------------------------------------------------------------------------
# agreement.py : model against transistors on the settling of e_k
# ----------------------------------------------------------------------------
import numpy as np

from cirmo import injection, model

SETTLE_SHARE = 0.10
PUMP_DELAY   = 0.5e-9
FINAL_CYCLES = 4
STILL_CYCLES = 8


def settle_cycle(cycles, errors, share=SETTLE_SHARE):
    """First cycle from which e_k stays within share of its first distance from the end value.

    The end value is the mean of the last FINAL_CYCLES errors. A run whose last
    STILL_CYCLES errors spread wider than that band has not settled, and fails."""
    cycles = np.asarray(cycles)
    errors = np.asarray(errors, dtype=float)
    if errors.size < STILL_CYCLES + 2 or cycles.shape != errors.shape:
        raise ValueError(f"settling needs at least {STILL_CYCLES + 2} errors, one a cycle")
    if not np.all(np.isfinite(errors)) or not np.all(np.diff(cycles) > 0):
        raise ValueError("settling needs finite errors on increasing cycles")
    final = errors[-FINAL_CYCLES:].mean()
    band = share * abs(errors[0] - final)
    if np.ptp(errors[-STILL_CYCLES:]) > band:
        spread = np.ptp(errors[-STILL_CYCLES:])
        raise ValueError(f"the last {STILL_CYCLES} errors spread {spread * 1e12:.2f} ps, wider "
                         f"than the band of {band * 1e12:.2f} ps, so the run has not settled")
    outside = np.flatnonzero(np.abs(errors - final) > band)
    index = outside[-1] + 1 if outside.size else 0
    return int(cycles[index])


def agreement_pct(transistor, modelled):
    """|settling of the model - settling of the transistors| / settling of the transistors.

    Both are (cycles, errors) from the same first injection, cycle counts
    taken from that injection."""
    start = transistor[0][0]
    if modelled[0][0] != start:
        raise ValueError("the model and the transistor run start at different cycles")
    settled = settle_cycle(*transistor) - start
    if settled <= 0:
        raise ValueError("the transistor run is settled from its first cycle")
    return abs(settle_cycle(*modelled) - start - settled) / settled * 100


# ----------------------------------------------------------------------------
# Model of the core's closed run
# ----------------------------------------------------------------------------

def injection_fit(offsets, errors, decisions, faults, null, shift, span=15e-12):
    """Transfer, own offset and detector offset of the model from an open-loop sweep.

    The model injects at t = r + s (t_own - r) + c, so a reference placed o
    after the ring's own edge gives e = c + (1 - s) o + s shift, and the
    decisions turn at o = shift + offset. The slope comes from a straight line
    through the injections placed within span, the turn o* from the decisions
    of every injection, and c puts the model's error at o* on the sweep's
    null. A gain above 1, so s below 0, is an injected edge that moves further
    than the reference does (the CI run of commit e80f5f4 read 1.196 at ff).
    Returns (s, c, offset)."""
    offsets = np.asarray(offsets, dtype=float)
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if not offsets.shape == errors.shape == decisions.shape or len(faults) != offsets.size:
        raise ValueError("the sweep needs one error, decision and fault entry an offset")
    injected = np.array([not fault for fault in faults])
    inner = injected & (np.abs(offsets) <= span * (1 + 1e-9))
    if np.count_nonzero(inner) < 2 or np.ptp(offsets[inner]) == 0:
        raise ValueError("fewer than two injections within the span")
    gain = np.polyfit(offsets[inner], errors[inner], 1)[0]
    slope = 1 - gain
    if not -1 < slope < 1:
        raise ValueError(f"the sweep's errors follow the offset with a gain of {gain:.3f}, "
                         "outside 0 to 2")
    turn = injection.detector_null(offsets[injected], decisions[injected])
    own = null - (1 - slope) * turn - slope * shift
    return float(slope), float(own), float(turn - shift)


def core_table(frequency_hz, gain, vfine, codes=32, fine_mid=0.35):
    """Ring table of one band, linear in the fine voltage through the core's own period."""
    row = (frequency_hz + gain * (fine_mid - vfine), gain, 0.0)
    return tuple(row for _ in range(codes))


def model_run(parameters, code, vfine, ref_period, first_offset, acquisition, tracking,
              gear=1):
    """Injected-edge errors of the model from the start of a run on the core.

    The ring starts at vfine with its replaced edge, 16 periods after the first
    edge that follows the alignment reference, first_offset ahead of
    reference 1, as the run's first reference is placed. References 1 to
    acquisition run in gear (1 for the acquisition gear, 0 for a run that
    starts in tracking), the following tracking ones in the tracking gear.
    Returns (cycles, errors) from reference 2, with cycles numbered as the
    run's reference edges."""
    count = acquisition + tracking + 1
    first = 10 * ref_period
    period = 1 / model.frequency(np.array(parameters.ring_table), code, vfine)
    align = first - ref_period - period / 2
    refs = np.concatenate(([align], first + ref_period * np.arange(count)))
    loop = model.Loop(parameters, refs, seed=1, sources=(), ref_period=ref_period)
    loop.state[model.T_EDGE] = first - first_offset - 17 * period
    loop.state[model.V_OUT] = loop.state[model.V_SERIES] = vfine
    loop.controls[0] = (code, 0, 0, 1, 0, 1, 0)
    loop.run(1, align=0, inj_en=1, cp_en=1, boost=gear, preset=0)

    # The first injection is the lead that phases the ring to the reference,
    # as in the open-loop sweep, which places its points from the ring after
    # that lead; it injects exactly, and its cycle is left out of the result.
    kept = loop.numbers.copy()
    loop.numbers[[model.N_SLOPE, model.N_INJECT, model.N_SHIFT]] = 0.0
    loop.run(1, boost=gear)
    loop.numbers[:] = kept
    if acquisition > 1:
        loop.run(acquisition - 1, boost=gear)
    if tracking:
        loop.run(tracking, boost=0)
    rows = np.arange(3, count + 1)
    return rows - 1, loop.records[rows, model.R_ERROR]
