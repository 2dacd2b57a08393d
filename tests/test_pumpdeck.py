# ----------------------------------------------------------------------------
# test_pumpdeck.py : pump fit program and packet reading
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches import cp
from cirmo import pumpdeck, spice
from cirmo.spice import SimulationError

MV    = 1e-3
UV    = 1e-6
DRIFT = -0.3 * UV
SIZES = {("acquisition", "up"): 0.47 * MV, ("acquisition", "down"): -0.46 * MV,
         ("tracking", "up"): 0.059 * MV, ("tracking", "down"): -0.058 * MV}


def levels(program, marks, sizes=SIZES, start=0.35, drift=DRIFT):
    """One sample a cycle: the drift every cycle and each marked packet's step."""
    step = {index: sizes[(gear, direction)] for index, gear, direction in marks}
    level = [start]
    for index in range(len(program) - 1):
        level.append(level[-1] + drift + step.get(index, 0.0))
    return np.array(level)


# ----------------------------------------------------------------------------
# Program
# ----------------------------------------------------------------------------

def test_fit_program_shape():
    program, marks = pumpdeck.fit_program()
    assert len(program) == 20
    assert program[0]["cp_en"] == 0 and program[-1]["cp_en"] == 0

    # drift cycles disabled, with the detector still toggling
    drift = program[1:1 + pumpdeck.FIT_DRIFT_REFS]
    assert all(step["cp_en"] == 0 for step in drift)
    assert [step["early"] for step in drift] == [1, 0]

    # each gear warmed up on the cycles ahead of its pattern
    for gear, boost in pumpdeck.GEARS.items():
        indices = [index for index, name, _ in marks if name == gear]
        assert [direction for _, name, direction in marks if name == gear] \
            == list(pumpdeck.PATTERN)
        assert indices == list(range(indices[0], indices[0] + len(pumpdeck.PATTERN)))
        warmup = program[indices[0] - len(pumpdeck.FIT_WARMUP):indices[0]]
        assert [step["boost"] for step in warmup] == [boost] * len(pumpdeck.FIT_WARMUP)
        assert all(step["cp_en"] == 1 for step in warmup)
    first_tracking = min(index for index, name, _ in marks if name == "tracking")
    first_acquisition = min(index for index, name, _ in marks if name == "acquisition")
    assert first_tracking < first_acquisition


def test_fit_program_marks_match_their_cycles():
    program, marks = pumpdeck.fit_program()
    for index, gear, direction in marks:
        step = program[index]
        assert step["cp_en"] == 1
        assert step["boost"] == pumpdeck.GEARS[gear]
        assert (step["late"], step["early"]) == ((1, 0) if direction == "up" else (0, 1))
        assert step["fup"] == step["fdn"] == 0
    assert max(index for index, _, _ in marks) == len(program) - 2


def test_fit_deck_length_and_start():
    program, _ = pumpdeck.fit_program()
    text, stop = pumpdeck.deck(SimpleNamespace(vdd=0.7, temp=25), program, 0.35)
    assert stop == pytest.approx(20 * pumpdeck.REF_PERIOD)
    assert ".ic v(vfine)=0.35 v(xlpf.mid)=0.35" in text
    assert "rshunt" not in text
    cold, _ = pumpdeck.deck(SimpleNamespace(vdd=0.735, temp=-40), program, 0.35)
    assert ".options rshunt=1e+10" in cold


def test_cp_bench_uses_the_moved_deck():
    assert cp.deck is pumpdeck.deck
    assert cp.cycle is pumpdeck.cycle
    assert cp.samples is pumpdeck.samples
    assert cp.PATTERN == pumpdeck.PATTERN


# ----------------------------------------------------------------------------
# Packet reading
# ----------------------------------------------------------------------------

def test_read_packets_of_known_sizes():
    program, marks = pumpdeck.fit_program()
    fit = pumpdeck.read_packets(levels(program, marks), marks)
    assert fit.acquisition_up == pytest.approx(0.47 * MV, abs=1e-12)
    assert fit.acquisition_down == pytest.approx(-0.46 * MV, abs=1e-12)
    assert fit.tracking_up == pytest.approx(0.059 * MV, abs=1e-12)
    assert fit.tracking_down == pytest.approx(-0.058 * MV, abs=1e-12)


def test_read_packets_takes_the_drift_off():
    program, marks = pumpdeck.fit_program()
    fast = pumpdeck.read_packets(levels(program, marks, drift=20 * UV), marks)
    assert fast.tracking_up == pytest.approx(0.059 * MV, abs=1e-12)
    assert fast.tracking_down == pytest.approx(-0.058 * MV, abs=1e-12)


@pytest.mark.parametrize("gear", ["acquisition", "tracking"])
def test_read_packets_fails_on_a_swapped_direction(gear):
    program, marks = pumpdeck.fit_program()
    swapped = dict(SIZES)
    swapped[(gear, "up")], swapped[(gear, "down")] = SIZES[(gear, "down")], SIZES[(gear, "up")]
    with pytest.raises(SimulationError):
        pumpdeck.read_packets(levels(program, marks, swapped), marks)


def test_read_packets_fails_on_a_dead_gear():
    program, marks = pumpdeck.fit_program()
    dead = dict(SIZES)
    dead[("acquisition", "up")] = 0.0
    with pytest.raises(SimulationError):
        pumpdeck.read_packets(levels(program, marks, dead, drift=0.0), marks)


@pytest.mark.parametrize("case", ["missing", "marks", "nan", "short", "no_marks", "gear",
                                  "direction", "one_gear", "drift"])
def test_read_packets_garbled_input_fails(case):
    program, marks = pumpdeck.fit_program()
    level = levels(program, marks)
    drift_refs = pumpdeck.FIT_DRIFT_REFS
    if case == "missing":
        level = None
    elif case == "marks":
        marks = None
    elif case == "nan":
        level[7] = np.nan
    elif case == "short":
        level = level[:-1]
    elif case == "no_marks":
        marks = []
    elif case == "gear":
        marks = [(index, "boost", direction) for index, _, direction in marks]
    elif case == "direction":
        marks = [(index, gear, "hold") for index, gear, _ in marks]
    elif case == "one_gear":
        marks = [mark for mark in marks if mark[1] == "tracking"]
    else:
        drift_refs = 0
    with pytest.raises(ValueError):
        pumpdeck.read_packets(level, marks, drift_refs)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def test_measure_packets_reads_its_run(monkeypatch):
    program, marks = pumpdeck.fit_program()
    level = levels(program, marks, start=0.40)
    asked = []

    def run(corner, name, body, tstop=None, save=()):
        asked.append((name, tstop, tuple(save), body))
        # each cycle's sample level holds from 0.5 ns before to 0.5 ns after its time
        time = np.linspace(0, tstop, 8001)
        cycles = np.clip(np.floor((time - pumpdeck.SAMPLE_TIME + 1e-9) / pumpdeck.REF_PERIOD),
                         0, len(level) - 1).astype(int)
        return spice.Run("", {}, {"time": time, "v(vfine)": level[cycles]})

    monkeypatch.setattr(spice, "run", run)
    fit = pumpdeck.measure_packets(SimpleNamespace(vdd=0.7, temp=25), 0.40)
    (name, tstop, save, body), = asked
    assert name == "pump_fit/packets_040"
    assert tstop == pytest.approx(20 * pumpdeck.REF_PERIOD)
    assert save == ("v(vfine)",)
    assert ".ic v(vfine)=0.4 " in body
    assert ".options method=trap" in body
    assert fit.acquisition_up == pytest.approx(0.47 * MV, abs=1e-12)
    assert fit.tracking_down == pytest.approx(-0.058 * MV, abs=1e-12)


def test_measure_packets_runs_gear_when_cold(monkeypatch):
    program, marks = pumpdeck.fit_program()
    level = levels(program, marks)
    bodies = []

    def run(corner, name, body, tstop=None, save=()):
        bodies.append(body)
        time = (np.arange(len(level)) * pumpdeck.REF_PERIOD + pumpdeck.SAMPLE_TIME
                + np.array([[-0.1e-9], [0.1e-9]])).T.ravel()
        return spice.Run("", {}, {"time": time, "v(vfine)": np.repeat(level, 2)})

    monkeypatch.setattr(spice, "run", run)
    pumpdeck.measure_packets(SimpleNamespace(vdd=0.735, temp=-40))
    assert ".options method=gear" in bodies[0]
    assert "method=trap" not in bodies[0]


def test_deck_names_no_method_unless_asked():
    program, _ = pumpdeck.fit_program()
    text, _ = pumpdeck.deck(SimpleNamespace(vdd=0.7, temp=25), program, 0.35)
    assert "method=" not in text


def test_deck_keeps_its_step_and_tolerance_unless_asked():
    program, _ = pumpdeck.fit_program()
    text, stop = pumpdeck.deck(SimpleNamespace(vdd=0.7, temp=25), program, 0.35)
    assert f".tran 1p {stop:.6g} 0 5e-12" in text
    assert "chgtol" not in text


def test_deck_takes_a_step_and_charge_tolerance():
    program, _ = pumpdeck.fit_program()
    text, stop = pumpdeck.deck(SimpleNamespace(vdd=0.7, temp=25), program, 0.35,
                               max_step=20e-12, charge_tolerance=3e-18)
    assert f".tran 1p {stop:.6g} 0 2e-11" in text
    assert ".options chgtol=3e-18" in text
    assert text.index("chgtol") < text.index(".tran")


def test_cp_bench_decks_carry_its_step_and_tolerance(monkeypatch):
    bodies = []

    def run_many(jobs):
        bodies.extend(job[2] for job in jobs)
        raise spice.SimulationError("stop after the decks")

    monkeypatch.setattr(spice, "run_many", run_many)
    monkeypatch.setattr(spice, "corner_from_env", lambda: SimpleNamespace(vdd=0.7, temp=25))
    with pytest.raises(spice.SimulationError):
        cp.main()
    assert len(bodies) == len(cp.LEVELS) + 1
    for body in bodies[:-1]:
        assert "chgtol" not in body
        assert body.splitlines()[-1].endswith(f" 0 {pumpdeck.MAX_STEP:.3g}")
    assert f".options chgtol={cp.PRESET_TOL:.3g}" in bodies[-1]
    assert bodies[-1].splitlines()[-1].endswith(f" 0 {cp.PRESET_STEP:.3g}")
