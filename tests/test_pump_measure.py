# ----------------------------------------------------------------------------
# test_pump_measure.py : known answers for the cp bench figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import pump_measure
from cirmo.spice import SimulationError

UV         = 1e-6
REF_PERIOD = 4e-9
SAMPLE     = 2.4e-9
DRIFT_REFS = 4
TAIL_REFS  = 2
START      = 0.35


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def test_samples_of_a_ramp():
    # 10 mV per ns, sampled 2.4 ns into each 4 ns cycle
    time = np.linspace(0, 40e-9, 401)
    vfine = 0.2 + 1e7 * time
    level = pump_measure.samples(time, vfine, 10, REF_PERIOD, SAMPLE)

    np.testing.assert_allclose(level, 0.2 + 0.04 * np.arange(10) + 0.024, rtol=0, atol=1e-12)


def test_samples_beyond_the_run_fail():
    time = np.linspace(0, 38e-9, 381)
    with pytest.raises(SimulationError):
        pump_measure.samples(time, np.full(time.size, 0.3), 10, REF_PERIOD, SAMPLE)


@pytest.mark.parametrize("case", ["missing", "lengths", "nan", "backwards", "cycles"])
def test_samples_garbled_input_fails(case):
    time = np.linspace(0, 40e-9, 401)
    vfine = np.full(time.size, 0.3)
    cycles = 10
    if case == "missing":
        vfine = None
    elif case == "lengths":
        vfine = vfine[:-1]
    elif case == "nan":
        vfine[50] = np.nan
    elif case == "backwards":
        time[[50, 51]] = time[[51, 50]]
    else:
        cycles = 0
    with pytest.raises(ValueError):
        pump_measure.samples(time, vfine, cycles, REF_PERIOD, SAMPLE)


# ----------------------------------------------------------------------------
# Packets
# ----------------------------------------------------------------------------

DRIFT = -0.3 * UV
MARKS = [(6, "trk", "up"), (7, "trk", "down"), (8, "trk", "up"), (9, "trk", "down"),
         (10, "acq", "up"), (11, "acq", "down")]
STEPS = [60 * UV, -59 * UV, 62 * UV, -57 * UV, 470 * UV, -460 * UV]
TAIL_START = 12


def levels(steps=STEPS, tail=(-3 * UV, -1 * UV), drift=DRIFT, cycles=16):
    """One sample a cycle: the drift every cycle, the packets and the tail on top."""
    change = np.full(cycles - 1, drift)
    for (index, _, _), step in zip(MARKS, steps):
        change[index] += step
    change[TAIL_START + 1:TAIL_START + 1 + len(tail)] += tail
    return START + np.concatenate(([0.0], np.cumsum(change)))


def test_packets_of_known_steps():
    sizes, drift, tail = pump_measure.packets(levels(), MARKS, TAIL_START, DRIFT_REFS, TAIL_REFS)

    assert drift == pytest.approx(DRIFT, abs=1e-15)
    assert tail == pytest.approx(-4 * UV, abs=1e-15)
    assert sizes.keys() == {("trk", "up"), ("trk", "down"), ("acq", "up"), ("acq", "down")}
    assert sizes[("trk", "up")] == pytest.approx(61 * UV, abs=1e-15)
    assert sizes[("trk", "down")] == pytest.approx(-58 * UV, abs=1e-15)
    assert sizes[("acq", "up")] == pytest.approx(470 * UV, abs=1e-15)
    assert sizes[("acq", "down")] == pytest.approx(-460 * UV, abs=1e-15)


@pytest.mark.parametrize("position, step", [(0, -2 * UV), (1, 2 * UV), (4, -470 * UV),
                                            (5, 460 * UV)])
def test_packet_against_its_direction_fails(position, step):
    # both tracking packets of a direction turn, so that their mean does
    steps = list(STEPS)
    steps[position] = step
    if position < 4:
        steps[position + 2] = step
    with pytest.raises(SimulationError, match="packet moved vfine"):
        pump_measure.packets(levels(steps), MARKS, TAIL_START, DRIFT_REFS, TAIL_REFS)


@pytest.mark.parametrize("position", [4, 5])
def test_packet_of_zero_fails(position):
    # no drift, so that the step is exactly zero
    steps = list(STEPS)
    steps[position] = 0.0
    with pytest.raises(SimulationError, match="by 0.0000 mV"):
        pump_measure.packets(levels(steps, drift=0.0), MARKS, TAIL_START, DRIFT_REFS, TAIL_REFS)


@pytest.mark.parametrize("case", ["short", "nan", "no_marks", "direction", "missing",
                                  "drift_refs"])
def test_packets_garbled_input_fails(case):
    level, marks, drift_refs = levels(), MARKS, DRIFT_REFS
    if case == "short":
        level = level[:TAIL_START + TAIL_REFS + 1]
    elif case == "nan":
        level[8] = np.nan
    elif case == "no_marks":
        marks = []
    elif case == "direction":
        marks = MARKS[:-1] + [(11, "acq", "sideways")]
    elif case == "missing":
        level = None
    else:
        drift_refs = 0
    with pytest.raises(ValueError):
        pump_measure.packets(level, marks, TAIL_START, drift_refs, TAIL_REFS)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def gears(trk, acq, request=(470 * UV, -470 * UV)):
    return {("trk", "up"): trk[0], ("trk", "down"): trk[1],
            ("acq", "up"): acq[0], ("acq", "down"): acq[1],
            ("request", "up"): request[0], ("request", "down"): request[1]}


def test_mean_packet():
    sizes = gears((60 * UV, -50 * UV), (470 * UV, -460 * UV))
    assert pump_measure.mean_packet(sizes, "trk") == pytest.approx(55 * UV, abs=1e-15)
    assert pump_measure.mean_packet(sizes, "acq") == pytest.approx(465 * UV, abs=1e-15)


@pytest.mark.parametrize("up, down", [(1.0, -0.9), (-0.9, 1.0), (0.9, 1.0)])
def test_mismatch(up, down):
    assert pump_measure.mismatch_pct(up, down) == pytest.approx(0.1 / 0.95 * 100, rel=1e-12)


@pytest.mark.parametrize("up, down", [(0.0, 0.0), (np.nan, 1.0), (1.0, np.inf)])
def test_mismatch_garbled_input_fails(up, down):
    with pytest.raises(ValueError):
        pump_measure.mismatch_pct(up, down)


# Mismatches: first level trk 2 and acq 7 percent, second trk 5 and acq 1 percent,
# and request 50 percent at both, which the figure leaves out.
FIRST  = gears((101 * UV, -99 * UV), (103.5 * UV, -96.5 * UV), (1.25, -0.75))
SECOND = gears((102.5 * UV, -97.5 * UV), (100.5 * UV, -99.5 * UV), (1.25, -0.75))


@pytest.mark.parametrize("size_sets", [[FIRST, SECOND], [SECOND, FIRST]])
def test_worst_mismatch(size_sets):
    assert pump_measure.worst_mismatch(size_sets, ("trk", "acq")) == pytest.approx(7.0, rel=1e-9)
    assert pump_measure.worst_mismatch(size_sets, ("acq", "trk")) == pytest.approx(7.0, rel=1e-9)
    assert pump_measure.worst_mismatch(size_sets, ("trk",)) == pytest.approx(5.0, rel=1e-9)


def test_worst_mismatch_garbled_input_fails():
    with pytest.raises(ValueError):
        pump_measure.worst_mismatch([], ("trk", "acq"))
    with pytest.raises(ValueError):
        pump_measure.worst_mismatch([{("trk", "up"): 1.0}], ("trk",))
    with pytest.raises(ValueError):
        pump_measure.worst_mismatch([gears((1.0, np.nan), (1.0, -1.0))], ("trk", "acq"))


MIDDLE = gears((100 * UV, -100 * UV), (400 * UV, -400 * UV))
LOWER  = gears((103 * UV, -100 * UV), (400 * UV, -400 * UV))      # 3 percent
UPPER  = gears((100 * UV, -100 * UV), (400 * UV, -380 * UV))      # 5 percent


@pytest.mark.parametrize("size_sets", [[LOWER, MIDDLE, UPPER], [UPPER, MIDDLE, LOWER]])
def test_worst_spread(size_sets):
    assert pump_measure.worst_spread(size_sets, MIDDLE) == pytest.approx(5.0, rel=1e-9)


def test_worst_spread_garbled_input_fails():
    with pytest.raises(ValueError):
        pump_measure.worst_spread([LOWER], {})
    with pytest.raises(ValueError):
        pump_measure.worst_spread([{("trk", "up"): 1.0}], MIDDLE)
    with pytest.raises(ValueError):
        pump_measure.worst_spread([LOWER], gears((0.0, -100 * UV), (400 * UV, -400 * UV)))


@pytest.mark.parametrize("drifts", [[-0.3 * UV, 0.1 * UV, 0.2 * UV],
                                    [0.2 * UV, 0.1 * UV, -0.3 * UV]])
def test_worst_drift(drifts):
    assert pump_measure.worst_drift(drifts) == pytest.approx(0.3 * UV, abs=1e-18)
    assert pump_measure.worst_drift(iter(drifts)) == pytest.approx(0.3 * UV, abs=1e-18)


@pytest.mark.parametrize("drifts", [[], [0.1 * UV, np.nan]])
def test_worst_drift_garbled_input_fails(drifts):
    with pytest.raises(ValueError):
        pump_measure.worst_drift(drifts)


# ----------------------------------------------------------------------------
# Request steps and ratio
# ----------------------------------------------------------------------------

MV       = 1e-3
ACQUIRED = {("acq", "up"): 0.46 * MV, ("acq", "down"): -0.44 * MV}


def test_steps_take_the_drift_off():
    level = START + np.array([0.0, 1.0, 1.5, 1.5, 0.5]) * MV
    steps = pump_measure.steps(level, [0, 2, 3], 0.1 * MV)
    np.testing.assert_allclose(steps, [0.9 * MV, -0.1 * MV, -1.1 * MV], rtol=0, atol=1e-15)


@pytest.mark.parametrize("case", ["missing", "nan", "none", "beyond", "negative", "drift"])
def test_steps_garbled_input_fails(case):
    level, indices, drift = START + np.zeros(6), [1, 2], 0.0
    if case == "missing":
        level = None
    elif case == "nan":
        level[2] = np.nan
    elif case == "none":
        indices = []
    elif case == "beyond":
        indices = [1, 5]
    elif case == "negative":
        indices = [-1, 2]
    else:
        drift = np.nan
    with pytest.raises(ValueError):
        pump_measure.steps(level, indices, drift)


@pytest.mark.parametrize("up, down, lesser", [
    ([0.40 * MV], [-0.10 * MV], 0.10 / 0.44),
    ([0.10 * MV], [-0.40 * MV], 0.10 / 0.46),
    ([0.30 * MV, 0.50 * MV], [-0.44 * MV], 0.40 / 0.46),
])
def test_request_ratio_is_the_lesser(up, down, lesser):
    requests = {"up": up, "down": down}
    assert pump_measure.request_ratio(requests, ACQUIRED) == pytest.approx(lesser, rel=1e-12)
    ratios = pump_measure.request_ratios(requests, ACQUIRED)
    assert ratios["up"] == pytest.approx(np.mean(up) / 0.46e-3, rel=1e-12)
    assert ratios["down"] == pytest.approx(-np.mean(down) / 0.44e-3, rel=1e-12)


def test_request_ratio_of_no_step_is_zero():
    requests = {"up": [0.0, 0.0], "down": [-0.44 * MV]}
    assert pump_measure.request_ratio(requests, ACQUIRED) == 0.0


@pytest.mark.parametrize("requests", [{"up": [-0.2 * MV], "down": [-0.44 * MV]},
                                      {"up": [0.46 * MV], "down": [0.1 * MV]}])
def test_request_against_its_direction_is_negative(requests):
    assert pump_measure.request_ratio(requests, ACQUIRED) < 0


@pytest.mark.parametrize("case", ["no_up", "empty_down", "nan", "no_packet", "dead_packet",
                                  "missing"])
def test_request_ratio_garbled_input_fails(case):
    requests = {"up": [0.4 * MV], "down": [-0.4 * MV]}
    sizes = dict(ACQUIRED)
    if case == "no_up":
        del requests["up"]
    elif case == "empty_down":
        requests["down"] = []
    elif case == "nan":
        requests["up"] = [np.nan]
    elif case == "no_packet":
        del sizes[("acq", "down")]
    elif case == "dead_packet":
        sizes[("acq", "up")] = 0.0
    else:
        requests = None
    with pytest.raises(ValueError):
        pump_measure.request_ratio(requests, sizes)
