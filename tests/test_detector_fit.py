# ----------------------------------------------------------------------------
# test_detector_fit.py : lean trim search and offset on a stand-in detector
# ----------------------------------------------------------------------------
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import pd
from cirmo import detector, detector_fit, pddeck, spice

PS       = 1e-12
VDD      = 0.7
REF_LAG  = 31 * PS
FB_LAG   = 47 * PS
SETTLED  = 1.8e-9
CORNER   = SimpleNamespace(vdd=VDD)


class Detector:
    """Stand-in for the deck: decisions from the trim code and the fb edge.

    In calibration the decision is early from code `turn` up. In run mode it
    is early while the fb-to-reference time lies below the offset of the
    code, which grows by `step` a code from `offset` at code `turn - 1`. A
    calibration decision read before SETTLED is late, as if it had not settled."""

    def __init__(self, turn, offset, step=0.2 * PS, garble=False):
        self.turn, self.offset, self.step, self.garble = turn, offset, step, garble
        self.runs = []

    def run(self, corner, name, body, tstop=None, save=()):
        self.runs.append((name, tstop, tuple(save), body))
        code = sum(1 << bit for bit in range(5) if f"Vt{bit} trim{bit} 0 pwl" in body)
        cal = "Vcal cal_en 0 pwl" in body
        words = re.search(r"^Vfa\s+fa\s+0\s+pulse\((.*)\)$", body, re.M).group(1).split()
        start, period = float(words[2]), float(words[6])

        time = np.linspace(0, tstop, 40001)
        ref_edge = pddeck.FIRST_EDGE + REF_LAG
        fb_edge = start + FB_LAG
        fb_lead = (fb_edge - ref_edge + period / 2) % period - period / 2
        if cal:
            early = code >= self.turn
        else:
            early = fb_lead < self.offset + self.step * (code - self.turn + 1)
        settled = time > (SETTLED if cal else 0.0)
        early_level = np.where(settled & early, VDD, 0.0)
        late_level = VDD - early_level
        if self.garble:
            late_level = early_level

        ref = np.sin(2 * np.pi * (time - ref_edge) / pddeck.REF_PERIOD)
        fb = np.sin(2 * np.pi * (time - fb_edge) / period)
        data = {"time": time, "v(early)": early_level, "v(late)": late_level,
                "v(refp)": ref, "v(refn)": -ref, "v(fbp)": fb, "v(fbn)": -fb}
        return spice.Run("", {}, {key: data[key] for key in ["time", *save]})


def lean(monkeypatch, stand_in):
    monkeypatch.setattr(spice, "run", stand_in.run)
    return detector_fit.offset_after_trim(CORNER)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

RESOLUTION = 2 * pddeck.BRACKET / 2 ** pddeck.ROUNDS


@pytest.mark.parametrize("turn, offset", [(16, 0.4 * PS), (16, -0.7 * PS), (19, -0.7 * PS),
                                          (11, 0.4 * PS)])
def test_code_and_offset_of_a_known_detector(monkeypatch, turn, offset):
    code, found = lean(monkeypatch, Detector(turn, offset))
    assert code == turn - 1
    assert abs(found - offset) <= RESOLUTION / 2 + 0.01 * PS


def test_runs_of_the_lean_search(monkeypatch):
    stand_in = Detector(16, 0.4 * PS)
    lean(monkeypatch, stand_in)
    names = [run[0] for run in stand_in.runs]
    assert names[:5] == [f"detector_fit/trim_{code}" for code in (16, 8, 12, 14, 15)]
    assert names[5] == "detector_fit/lead"
    rounds = pddeck.ROUNDS - detector_fit.NARROW_LEVELS
    assert names[6:] == [f"detector_fit/after_{index}" for index in range(2 + rounds)]

    # one counted cycle after the settling one
    for _, tstop, save, body in stand_in.runs[:5]:
        assert tstop == pytest.approx(pddeck.FIRST_EDGE + pddeck.REF_PERIOD + 600 * PS)
        assert "Vcal cal_en 0 pwl" in body
        assert set(save) == set(pddeck.DECISIONS)

    # lead at code 16 and the bisection in run mode
    lead_code = sum(1 << bit for bit in range(5)
                    if f"Vt{bit} trim{bit} 0 pwl" in stand_in.runs[5][3])
    assert lead_code == pddeck.MID_CODE
    for _, tstop, save, body in stand_in.runs[5:]:
        assert tstop == pytest.approx(pddeck.FIRST_EDGE + 600 * PS)
        assert "Vcal cal_en 0 0" in body
        assert set(save) == set(pddeck.SAVED)


def test_lean_offset_equals_the_bench_figure(monkeypatch):
    # the pd bench's own search, lead and offset searches on the same stand-in
    stand_in = Detector(19, -0.3 * PS)
    monkeypatch.setattr(spice, "run", stand_in.run)
    monkeypatch.setattr(pd, "input_load", lambda corner, cal: {
        "fbp": 1.4e-15, "refp": 2e-15, "refn": 2e-15})
    bench = pd.figures(CORNER)
    _, lead, _ = pd.decision_at(CORNER, pddeck.MID_CODE, 0.0, "lead")
    code, offset = detector_fit.offset_after_trim(CORNER)
    assert lead == pytest.approx(FB_LAG - REF_LAG, abs=0.01 * PS)
    assert code == bench["trim_code"] == 18
    assert offset == pytest.approx(bench["offset_after_ps"] * PS, rel=1e-9)
    assert offset == pytest.approx(-0.3 * PS, abs=RESOLUTION / 2 + 0.01 * PS)


@pytest.mark.parametrize("offset, runs", [(0.03 * PS, 6), (-0.35 * PS, 6), (0.69 * PS, 6),
                                          (1.6 * PS, 6), (-1.6 * PS, 6), (2.5 * PS, 7),
                                          (-2.5 * PS, 7), (6.6 * PS, 8), (-7 * PS, 8),
                                          (22 * PS, None), (-29 * PS, None)])
def test_offset_equals_the_full_bisection_wherever_the_turn_lies(monkeypatch, offset, runs):
    stand_in = Detector(16, offset)
    monkeypatch.setattr(spice, "run", stand_in.run)
    _, lead, _ = pddeck.decision_at(CORNER, 15, 0.0, "lead")
    bench, _ = pddeck.timing_offset(CORNER, 15, lead, "after")
    stand_in.runs.clear()
    found = detector_fit.timing_offset(CORNER, 15, lead)
    assert found == bench
    assert found == pytest.approx(offset, abs=RESOLUTION / 2 + 0.01 * PS)

    # no shift runs twice; a turn beyond the moved brackets costs the bench's runs and more
    bodies = [run[3] for run in stand_in.runs]
    assert len(set(bodies)) == len(bodies)
    if runs is None:
        assert 2 + pddeck.ROUNDS < len(bodies) <= 4 + detector_fit.NARROW_MOVES + pddeck.ROUNDS
    else:
        assert len(bodies) == runs


def test_pd_bench_search_keeps_three_counted_cycles(monkeypatch):
    stand_in = Detector(19, 0.4 * PS)
    monkeypatch.setattr(spice, "run", stand_in.run)
    assert pd.trim_search(CORNER) == 18
    for _, tstop, _, _ in stand_in.runs:
        assert tstop == pytest.approx(pddeck.FIRST_EDGE + 3 * pddeck.REF_PERIOD + 600 * PS)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [40 * PS, -40 * PS])
def test_offset_outside_the_bracket_fails(monkeypatch, offset):
    with pytest.raises(ValueError):
        lean(monkeypatch, Detector(16, offset))


def test_swapped_decisions_fail(monkeypatch):
    stand_in = Detector(16, 0.4 * PS)

    def run(corner, name, body, tstop=None, save=()):
        result = stand_in.run(corner, name, body, tstop, save)
        result.data["v(early)"], result.data["v(late)"] = (result.data["v(late)"],
                                                           result.data["v(early)"])
        return result

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(ValueError):
        detector_fit.timing_offset(CORNER, 15, FB_LAG - REF_LAG)


def test_garbled_decisions_fail(monkeypatch):
    with pytest.raises(ValueError):
        lean(monkeypatch, Detector(16, 0.4 * PS, garble=True))


def test_missing_vector_fails(monkeypatch):
    stand_in = Detector(16, 0.4 * PS)

    def run(corner, name, body, tstop=None, save=()):
        result = stand_in.run(corner, name, body, tstop, save)
        result.data.pop("v(fbp)", None)
        return result

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(KeyError):
        detector_fit.offset_after_trim(CORNER)
