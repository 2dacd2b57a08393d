# ----------------------------------------------------------------------------
# detector_fit.py : lean trim search and run-mode offset
# ----------------------------------------------------------------------------
from cirmo import detector, pddeck

COUNT_REFS = 1
FOLDER     = "detector_fit"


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
    offset, _ = pddeck.timing_offset(corner, code, lead, f"{FOLDER}/after")
    return code, offset
