# ----------------------------------------------------------------------------
# detector_fit.py : lean trim search and run-mode offset
# ----------------------------------------------------------------------------
from cirmo import detector, pddeck

COUNT_REFS = 1
FOLDER     = "detector_fit"

# The bisection starts on a sixteenth of the pd bench's bracket, centred on
# it and with its ends on the bench's grid of fb shifts, so four rounds end on
# the same pair of shifts as the bench's eight. At ss the fb-to-reference time
# does not follow the shift one for one, and the turn lay 28 grid steps above
# the centre. A bracket that misses the turn moves by its own width, at most
# twice, before the whole bracket is bisected.
NARROW_LEVELS = 4
NARROW_MOVES  = 2


def offset_after_trim(corner):
    """Trim code of the calibration search and the run-mode offset (s) at that code.

    The search, the lead and the bisection are those of the pd bench on its
    deck, except that each search step counts one cycle after the settling
    one instead of three. Next to the null a step can take longer to settle:
    at ss code 19 read late, late, early, early, so this search ends on 19
    where the bench's ends on 18, and both bisections then gave -0.35 ps."""
    def decide(code):
        return pddeck.calibration_step(corner, code, f"{FOLDER}/trim_{code}", COUNT_REFS)

    code = detector.successive_approximation(decide).code
    _, lead, _ = pddeck.decision_at(corner, pddeck.MID_CODE, 0.0, f"{FOLDER}/lead")
    return code, timing_offset(corner, code, lead)


def timing_offset(corner, code, lead):
    """fb-to-reference time at which the decision turns, on the pd bench's grid.

    Each shift runs once, so a moved bracket or the whole one reuses the
    shifts already run."""
    seen = {}
    grid = 2 * pddeck.BRACKET / 2 ** pddeck.ROUNDS
    half = 2 ** pddeck.ROUNDS // 2
    width = 2 ** (pddeck.ROUNDS - NARROW_LEVELS)

    def shift(index):
        return index * grid - lead

    def probe(value):
        key = round((value + lead) / grid * 64)
        if key not in seen:
            early, time, _ = pddeck.decision_at(corner, code, value,
                                                f"{FOLDER}/after_{len(seen)}")
            seen[key] = (early, time)
        return seen[key]

    low, high = -width // 2, width // 2
    for _ in range(NARROW_MOVES + 1):
        early_low, early_high = probe(shift(low))[0], probe(shift(high))[0]
        if early_low == 1 and early_high == 0:
            return detector.bisect_offset(probe, shift(low), shift(high),
                                          pddeck.ROUNDS - NARROW_LEVELS)
        if early_low == early_high == 1 and high + width <= half:
            low, high = high, high + width
        elif early_low == early_high == 0 and low - width >= -half:
            low, high = low - width, low
        else:
            break
    return detector.bisect_offset(probe, shift(-half), shift(half), pddeck.ROUNDS)
