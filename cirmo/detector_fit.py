# ----------------------------------------------------------------------------
# detector_fit.py : lean trim search and run-mode offset
# ----------------------------------------------------------------------------
from cirmo import detector, pddeck

COUNT_REFS = 1
FOLDER     = "detector_fit"

# The bisection starts on the middle sixteenth of the pd bench's bracket,
# whose ends lie on the bench's grid of fb shifts, so four rounds end on the
# same pair of shifts as the bench's eight. Offsets so far lie within 0.7 ps
# of zero. A turn outside falls back to the whole bracket.
NARROW_LEVELS = 4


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

    Each shift runs once, so a fall-back to the whole bracket reuses the
    narrow bracket's ends."""
    seen = {}
    grid = 2 * pddeck.BRACKET / 2 ** pddeck.ROUNDS

    def probe(shift):
        key = round((shift + lead) / grid * 64)
        if key not in seen:
            early, time, _ = pddeck.decision_at(corner, code, shift,
                                                f"{FOLDER}/after_{len(seen)}")
            seen[key] = (early, time)
        return seen[key]

    narrow = pddeck.BRACKET / 2 ** NARROW_LEVELS
    if probe(-narrow - lead)[0] == 1 and probe(narrow - lead)[0] == 0:
        return detector.bisect_offset(probe, -narrow - lead, narrow - lead,
                                      pddeck.ROUNDS - NARROW_LEVELS)
    return detector.bisect_offset(probe, -pddeck.BRACKET - lead, pddeck.BRACKET - lead,
                                  pddeck.ROUNDS)
