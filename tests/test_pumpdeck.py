# ----------------------------------------------------------------------------
# test_pumpdeck.py : pump fit program and packet reading
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches import cp
from cirmo import fine_controls, pumpdeck, spice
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


def cp_bench_decks(monkeypatch, tmp_path, temp):
    """The decks that the cp bench hands to ngspice at a temperature, without running them."""
    bodies = []

    def run_many(jobs):
        bodies.extend(job[2] for job in jobs)
        raise spice.SimulationError("stop after the decks")

    monkeypatch.setattr(spice, "run_many", run_many)
    monkeypatch.setattr(spice, "corner_from_env",
                        lambda: SimpleNamespace(vdd=0.7, temp=temp, folder=tmp_path))
    monkeypatch.setattr(fine_controls, "sequencer_controls", lambda folder: fine_log())
    with pytest.raises(spice.SimulationError):
        cp.main()
    return bodies


def test_cp_bench_decks_carry_its_step_and_tolerance(monkeypatch, tmp_path):
    bodies = cp_bench_decks(monkeypatch, tmp_path, 25)
    assert len(bodies) == len(cp.LEVELS) + 2
    preset = bodies[len(cp.LEVELS)]
    for body in bodies[:len(cp.LEVELS)] + bodies[-1:]:
        assert "chgtol" not in body
        assert body.splitlines()[-1].endswith(f" 0 {pumpdeck.MAX_STEP:.3g}")
    assert f".options chgtol={cp.PRESET_TOL:.3g}" in preset
    assert preset.splitlines()[-1].endswith(f" 0 {cp.PRESET_STEP:.3g}")
    assert ".ic v(vfine)=0.35 " in bodies[-1]


@pytest.mark.parametrize("temp, chosen", [(25, "trap"), (125, "trap"), (-40, "gear")])
def test_cp_bench_decks_take_the_method_of_the_corner(monkeypatch, tmp_path, temp, chosen):
    bodies = cp_bench_decks(monkeypatch, tmp_path, temp)
    assert pumpdeck.method(SimpleNamespace(temp=temp)) == chosen
    assert len(bodies) == len(cp.LEVELS) + 2
    for body in bodies:
        assert f".options method={chosen}" in body
        assert body.count("method=") == 1


def test_cp_bench_reads_the_controls_in_its_run_folder(monkeypatch, tmp_path):
    folders = []

    def controls(folder):
        folders.append(folder)
        raise ValueError("stop after the controls")

    monkeypatch.setattr(spice, "corner_from_env",
                        lambda: SimpleNamespace(vdd=0.7, temp=25, folder=tmp_path))
    monkeypatch.setattr(fine_controls, "sequencer_controls", controls)
    with pytest.raises(ValueError):
        cp.main()
    assert folders == [tmp_path]


# ----------------------------------------------------------------------------
# Requests run
# ----------------------------------------------------------------------------

def fine_log(cp_en=0):
    """Controls of a fine step: preset until an up burst of 6, a down burst of 5."""
    controls = []
    for number in range(30):
        fup = int(8 <= number < 14)
        fdn = int(20 <= number < 25)
        controls.append({"early": 0, "late": 0, "boost": 1, "fup": fup, "fdn": fdn,
                         "cp_en": int(cp_en and (fup or fdn)), "vf_preset": int(number < 8)})
    return controls


def test_packet_program_has_no_forced_request():
    program, marks, _ = cp.packet_program()
    assert {gear for _, gear, _ in marks} == {"trk", "acq"}
    assert all(step["fup"] == step["fdn"] == 0 for step in program)


def test_request_program_shape():
    controls = fine_log()
    program, marks, tail_start, spliced = cp.request_program(controls)
    assert len(program) == 1 + cp.DRIFT_REFS + 4 + len(cp.PATTERN) + 1 + 12 + cp.TAIL_REFS + 2

    # drift cycles disabled, then the acquisition gear warmed up and measured
    assert all(step["cp_en"] == 0 for step in program[:1 + cp.DRIFT_REFS])
    assert [(gear, direction) for _, gear, direction in marks] \
        == [("acq", direction) for direction in cp.PATTERN]
    first = marks[0][0]
    assert first == 1 + cp.DRIFT_REFS + 4
    for index in range(1 + cp.DRIFT_REFS, first + len(cp.PATTERN)):
        assert program[index]["cp_en"] == program[index]["boost"] == 1
    for index, _, direction in marks:
        assert (program[index]["late"], program[index]["early"]) \
            == ((1, 0) if direction == "up" else (0, 1))

    # the last packet read across an idle cycle, the logged controls, idle cycles
    reading = first + len(cp.PATTERN)
    assert program[reading] == pumpdeck.cycle(enable=0)
    assert [index for index, _, _ in spliced] == list(range(reading + 1, tail_start))
    assert [logged for _, _, logged in spliced] == [6, 7, 8, 9, 10, 11, 18, 19, 20, 21, 22, 23]
    assert [request for _, request, _ in spliced] \
        == [None, None] + ["up"] * 4 + [None, None] + ["down"] * 4
    for index, _, logged in spliced:
        for name in ("boost", "fup", "fdn", "cp_en", "vf_preset"):
            assert program[index][name] == controls[logged][name]
    assert all(step == pumpdeck.cycle(enable=0) for step in program[tail_start:])


def fake_run(level):
    """A run whose vfine holds each cycle's level around its sample time."""
    time = (np.arange(len(level)) * pumpdeck.REF_PERIOD + pumpdeck.SAMPLE_TIME
            + np.array([[-0.1e-9], [0.1e-9]])).T.ravel()
    return spice.Run("", {}, {"time": time, "v(vfine)": np.repeat(level, 2)})


@pytest.mark.parametrize("up, down, figure", [(0.0, 0.0, 0.0), (0.40 * MV, -0.33 * MV, 0.75),
                                              (0.46 * MV, 0.11 * MV, -0.25)])
def test_requests_run_gives_its_figure(up, down, figure, capsys):
    program, marks, tail_start, spliced = cp.request_program(fine_log())
    sizes = {("acq", "up"): 0.46 * MV, ("acq", "down"): -0.44 * MV}
    step = {index: sizes[(gear, direction)] for index, gear, direction in marks}
    step.update({index: up if request == "up" else down
                 for index, request, _ in spliced if request is not None})

    # the preset's pull ahead of the up burst, and a small step before the down burst
    outside = {6: -75 * UV, 7: -40 * UV, 18: 2 * UV, 19: -1 * UV}
    step.update({index: outside[logged] for index, request, logged in spliced
                 if request is None})
    level = [0.35]
    for index in range(len(program) - 1):
        level.append(level[-1] + DRIFT + step.get(index, 0.0))

    result = cp.requests(fake_run(np.array(level)), program, marks, tail_start, spliced)
    assert result.drift == pytest.approx(DRIFT, abs=1e-12)
    assert result.sizes[("acq", "up")] == pytest.approx(0.46 * MV, abs=1e-12)
    assert result.figure == pytest.approx(figure, abs=1e-6)
    assert result.ratios["up"] == pytest.approx(up / (0.46 * MV), abs=1e-6)
    assert len(result.steps) == len(spliced)

    cp.print_requests(result, program, spliced)
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("# request up   log cycle") for line in lines) == 4
    assert sum(line.startswith("# request down log cycle") for line in lines) == 4
    outside = [line for line in lines if "outside the bursts" in line]
    assert outside == ["# request largest step outside the bursts -75.00 uV (log cycle 6, "
                       "vf_preset 1)",
                       "# request largest step outside the bursts with the preset off +2.00 uV "
                       "(log cycle 18, vf_preset 0)"]


def test_requests_run_without_acquisition_packets_fails():
    program, marks, tail_start, spliced = cp.request_program(fine_log())
    level = np.full(len(program), 0.35)
    with pytest.raises(SimulationError, match="packet moved vfine"):
        cp.requests(fake_run(level), program, marks, tail_start, spliced)
