# ----------------------------------------------------------------------------
# test_cosim.py : lock detector logic run by d_cosim in ngspice
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop
from cirmo import cosim, loopdeck, measure, spice
from cirmo.spice import Corner

VDD      = 0.7
T_REF    = 4e-9
FIRST    = 1e-9
RELEASE  = 0.8e-9
TRACKING = 16
DECISION = 60e-12


def logic_run(folder, name, early, miss, edges):
    """Reference edges and crossings of the logic's outputs in a deck of sources only."""
    (folder / "header.spice").write_text("* sources only\n")
    (folder / "cells.spice").write_text("* no cells\n")
    corner = Corner("tt", VDD, 25, folder / "header.spice", folder / "cells.spice", folder)
    vvp = cosim.compile_lock(folder / "logic", TRACKING)
    body = "\n".join([
        f"Vref ref_clk 0 pulse(0 {VDD} {FIRST} 20p 20p {T_REF / 2 - 20e-12} {T_REF})",
        f"Valign align 0 pwl(0 0 100p {VDD} {RELEASE} {VDD} {RELEASE + 20e-12} 0)",
        early, miss,
        *cosim.lock_lines(vvp, VDD),
        *cosim.control_lines(VDD),
        f".tran 1p {FIRST + edges * T_REF} 0 20p"])
    run = spice.run(corner, name, body, save=cosim.SAVED + ["v(ref_clk)"])
    t = run.data["time"]
    ref = measure.crossings(t, run.data["v(ref_clk)"], VDD / 2, "rising")

    def after_first(node, direction):
        times = measure.crossings(t, run.data[f"v({node})"], VDD / 2, direction)
        return times[times > ref[0]]

    return ref, {node: (after_first(node, "rising"), after_first(node, "falling"))
                 for node in ("boost", "cp_en", "locked", "lock_lost", "lock_finish")}, run.data


def edge_of(ref, time):
    """Reference edge that time follows, and how long after it."""
    index = int(np.searchsorted(ref, time)) - 1
    return index, time - ref[index]


def decided(edge):
    """When the core changes early and miss after rising edge `edge`, as the detector
    and the window's close do, well ahead of the falling edge that takes them."""
    return FIRST + edge * T_REF + DECISION


def miss_at(edge):
    """miss set for the one decision that rising edge `edge` uses."""
    return (f"Vmiss miss 0 pwl(0 0 {decided(edge - 1)} 0 {decided(edge - 1) + 20e-12} {VDD} "
            f"{decided(edge)} {VDD} {decided(edge) + 20e-12} 0)")


ALTERNATE = f"Vearly early 0 pulse(0 {VDD} {decided(0)} 20p 20p {T_REF - 20e-12} {2 * T_REF})"
NO_MISS   = "Vmiss miss 0 0"


# ----------------------------------------------------------------------------
# Lock after 32 clean cycles
# ----------------------------------------------------------------------------

def test_gear_changes_after_32_clean_cycles(tmp_path):
    # edge 0 is the first with run set and its sample is dropped, so edges 1
    # to 32 hold the 32 clean decisions, 16 of them early
    ref, outputs, data = logic_run(tmp_path, "alternate", ALTERNATE, NO_MISS, 60)
    t = data["time"]
    rises, falls = outputs["boost"]
    assert rises.size == 0 and falls.size == 1
    edge, delay = edge_of(ref, falls[0])
    assert edge == 32
    assert 20e-12 < delay < 100e-12
    assert outputs["locked"][0].size == 1
    assert edge_of(ref, outputs["locked"][0][0])[0] == 32
    assert outputs["lock_lost"][0].size == 0

    # the pump is enabled by the align release alone, not by the supply ramp
    cp_en = np.interp([100e-12, RELEASE, ref[0]], t, data["v(cp_en)"])
    assert list(cp_en > VDD / 2) == [False, False, True]
    assert outputs["cp_en"][1].size == 0
    assert np.interp(ref[0], t, data["v(boost)"]) > VDD / 2

    # the run ends after the 16 tracking cycles and the falling edge that closes them
    finish = outputs["lock_finish"][0]
    assert finish.size == 1
    edge, delay = edge_of(ref, finish[0])
    assert edge == 32 + TRACKING
    assert T_REF / 2 + cosim.FINISH_DELAY < delay < T_REF / 2 + cosim.FINISH_DELAY + 100e-12
    assert t[-1] == pytest.approx(finish[0], abs=20e-12)
    assert ref.size == 32 + TRACKING + 1


def test_a_miss_restarts_the_clean_count(tmp_path):
    ref, outputs, _ = logic_run(tmp_path, "miss", ALTERNATE, miss_at(10), 70)
    falls = outputs["boost"][1]
    assert falls.size == 1
    assert edge_of(ref, falls[0])[0] == 10 + 32


def test_a_loss_turns_the_pump_off_and_ends_the_run(tmp_path):
    # a miss at tracking edge 40 is a loss there, which the top keeps from edge 41
    ref, outputs, _ = logic_run(tmp_path, "loss", ALTERNATE, miss_at(40), 70)
    assert edge_of(ref, outputs["boost"][1][0])[0] == 32
    assert edge_of(ref, outputs["boost"][0][0])[0] == 40
    lost = outputs["lock_lost"][0]
    assert lost.size == 1 and edge_of(ref, lost[0])[0] == 41
    assert edge_of(ref, outputs["cp_en"][1][0])[0] == 41
    finish = outputs["lock_finish"][0]
    assert finish.size == 1 and edge_of(ref, finish[0])[0] == 41


def test_every_decision_early_never_locks(tmp_path):
    ref, outputs, data = logic_run(tmp_path, "early", f"Vearly early 0 {VDD}", NO_MISS, 45)
    t = data["time"]
    assert outputs["boost"][1].size == 0
    assert outputs["locked"][0].size == 0
    assert outputs["lock_finish"][0].size == 0
    assert t[-1] == pytest.approx(FIRST + 45 * T_REF, rel=1e-6)


# ----------------------------------------------------------------------------
# Loop deck with the logic
# ----------------------------------------------------------------------------

def test_logic_plan_counts_its_reference_edges():
    plan = loopdeck.logic_plan(FIRST, 5.2e-9, 5)
    rises = [rise for rise, _ in plan.pulses]
    assert len(rises) == 1 + 5
    assert rises[1:] == pytest.approx(5.2e-9 + np.arange(5) * T_REF)
    assert plan.stop == pytest.approx(plan.pulses[-1][1] + loopdeck.RAMP_REF
                                      + 2 * loopdeck.MISS_READ)
    for limit in (1, 5.0):
        with pytest.raises(ValueError):
            loopdeck.logic_plan(FIRST, 5.2e-9, limit)
    with pytest.raises(ValueError, match="overlaps"):
        loopdeck.logic_plan(FIRST, FIRST + T_REF / 2, 5)


def test_the_logic_replaces_the_pump_sources():
    corner = Corner("tt", VDD, 25, None, None, None)
    setting = loopdeck.Setting(boost_drop=10e-9, refs=2)
    plain, _ = loopdeck.bench_body(corner, setting)
    setting.logic = ["* logic lines"]
    driven, _ = loopdeck.bench_body(corner, setting)
    for name in ("Vboost", "Vcp_en"):
        assert any(line.startswith(name + " ") for line in plain.splitlines())
        assert not any(line.startswith(name + " ") for line in driven.splitlines())
    assert "* logic lines" in driven.splitlines()


def steps(t, changes, start=0, ramp=20e-12):
    """A logic level starting at start and toggling at each time of changes."""
    points = [(t[0], start * VDD)]
    level = start
    for time in changes:
        points += [(time, level * VDD), (time + ramp, (1 - level) * VDD)]
        level = 1 - level
    points.append((t[-1], level * VDD))
    times, values = zip(*points)
    return np.interp(t, times, values)


GRID  = np.arange(0, 40e-9, 1e-12)
RISES = FIRST + np.arange(9) * T_REF


def test_gear_change_is_the_edge_ahead_of_the_boost_fall():
    found = SimpleNamespace(ref=RISES)
    falls = RISES + T_REF / 2
    data = {"time": GRID, "v(boost)": steps(GRID, [RISES[5] + 45e-12], start=1)}
    assert loop.gear_change(data, found, falls, VDD) == 5
    data["v(boost)"] = steps(GRID, [RISES[3] + 45e-12], start=1)
    assert loop.gear_change(data, found, falls, VDD) == 3

    # a fall after the falling edge, a second change or no fall at all fails
    data["v(boost)"] = steps(GRID, [falls[5] + 10e-12], start=1)
    with pytest.raises(ValueError, match="falling edge"):
        loop.gear_change(data, found, falls, VDD)
    data["v(boost)"] = steps(GRID, [RISES[5] + 45e-12, RISES[7] + 45e-12], start=1)
    with pytest.raises(ValueError, match="rose 1"):
        loop.gear_change(data, found, falls, VDD)
    data["v(boost)"] = steps(GRID, [], start=1)
    with pytest.raises(ValueError, match="fell 0"):
        loop.gear_change(data, found, falls, VDD)


def test_input_margin_is_the_closest_change_to_a_falling_clock():
    clock = steps(GRID, [time for rise in RISES for time in (rise, rise + T_REF / 2)])
    data = {"time": GRID, "v(ref_clk)": clock,
            "v(early)": steps(GRID, [RISES[1] + 70e-12, RISES[4] + 90e-12]),
            "v(miss)": steps(GRID, [RISES[6] + T_REF / 2 - 30e-12])}
    # the crossings sit half a ramp after each step's start
    assert loop.input_margin(data, VDD) == pytest.approx(30e-12, abs=0.5e-12)
    data["v(miss)"] = steps(GRID, [RISES[6] + T_REF / 2 + 45e-12])
    assert loop.input_margin(data, VDD) == pytest.approx(45e-12, abs=0.5e-12)
    # a change next to a rising edge is far from every falling one
    data["v(miss)"] = steps(GRID, [RISES[6] + 5e-12])
    assert loop.input_margin(data, VDD) == pytest.approx(T_REF / 2 - 90e-12, abs=0.5e-12)
    data["v(early)"] = data["v(miss)"] = np.zeros(GRID.size)
    with pytest.raises(ValueError):
        loop.input_margin(data, VDD)


# ----------------------------------------------------------------------------
# Missing parts
# ----------------------------------------------------------------------------

def test_a_missing_source_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        cosim.compile_lock(tmp_path, TRACKING, sources=(cosim.WRAPPER, tmp_path / "none.sv"))
    with pytest.raises(spice.SimulationError, match="missing"):
        cosim.lock_lines(tmp_path / "none.vvp", VDD)


def test_missing_tools_fail(tmp_path, monkeypatch):
    with pytest.raises(spice.SimulationError, match="ivlng.so and ivlng.vpi"):
        cosim.check_tools(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="iverilog"):
        cosim.check_tools()


def test_a_count_out_of_range_fails(tmp_path):
    with pytest.raises(ValueError):
        cosim.compile_lock(tmp_path, 0)
    with pytest.raises(ValueError):
        cosim.compile_lock(tmp_path, 16.0)
