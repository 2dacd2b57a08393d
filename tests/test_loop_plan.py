# ----------------------------------------------------------------------------
# test_loop_plan.py : closed-run plan, start and lock windows
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import loopdeck, measure

PS    = 1e-12
T     = 250 * PS
T_REF = 16 * T
ALIGN = 1e-9
FIRST = 5.2e-9


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_plan_counts_its_reference_edges():
    plan = loopdeck.loop_plan(ALIGN, FIRST, 3, 4)
    rises = [rise for rise, _ in plan.pulses]
    assert len(rises) == 1 + 3 + 4 + 1
    assert rises[0] == ALIGN
    assert rises[1:] == pytest.approx(FIRST + np.arange(8) * T_REF)
    assert [fall - rise for rise, fall in plan.pulses] == pytest.approx([T_REF / 2] * 9)
    assert plan.first_tracking == 4
    # the gear drops while edge 4 is high, after the packet of edge 3
    assert plan.boost_drop == pytest.approx(FIRST + 3 * T_REF + T_REF / 4)
    assert plan.stop > plan.pulses[-1][1] + loopdeck.MISS_READ


def test_plan_refuses_an_empty_gear_or_an_overlap():
    with pytest.raises(ValueError):
        loopdeck.loop_plan(ALIGN, FIRST, 0, 16)
    with pytest.raises(ValueError):
        loopdeck.loop_plan(ALIGN, FIRST, 15, 0)
    with pytest.raises(ValueError, match="overlaps"):
        loopdeck.loop_plan(ALIGN, ALIGN + T_REF / 2, 15, 16)


def test_start_voltage_moves_the_ring_by_the_wanted_error():
    gain = 1.5e9
    # a ring on the reference needs 12 ps a cycle: its period falls to 249.25 ps
    raised = loopdeck.start_voltage(0.385, gain, T, 12 * PS)
    assert raised - 0.385 == pytest.approx((1 / (249.25 * PS) - 1 / T) / gain)
    assert (raised - 0.385) * 1e3 == pytest.approx(8.024, abs=0.001)
    # a ring already 12 ps fast is left where it is, and a fast one is slowed
    assert loopdeck.start_voltage(0.385, gain, 249.25 * PS, 12 * PS) == pytest.approx(0.385)
    assert loopdeck.start_voltage(0.385, gain, 248.5 * PS, 12 * PS) < 0.385
    with pytest.raises(ValueError):
        loopdeck.start_voltage(0.385, -gain, T, 12 * PS)


# ----------------------------------------------------------------------------
# Lock windows of a synthetic closed run
# ----------------------------------------------------------------------------

CYCLES = 1 + 15 + 16 + 1               # alignment, acquisition, tracking, closing edge


def references():
    plan = loopdeck.loop_plan(ALIGN, FIRST, 15, 16)
    return np.array([rise for rise, _ in plan.pulses]) + 10 * PS, plan


def run_edges(errors, wobble=None):
    """I edges that the reference edges 1 on inject with error errors[k], the ring at its
    own period between them; wobble adds a phase pattern to chosen cycles."""
    refs, _ = references()
    edges = [refs[1] - 16 * T + 40 * PS + n * T for n in range(16)]
    for k in range(1, CYCLES):
        injected = edges[-1] + T + errors[k]
        cycle = injected + np.arange(16) * T
        if wobble is not None and wobble[k]:
            cycle = cycle + 2 * PS * np.sin(2 * np.pi * np.arange(16) / 16)
        edges += list(cycle)
    return np.array(edges)


def report(edges, misses=None):
    refs, plan = references()
    seen = {}

    def keep(figure, phase, value):
        seen[figure, phase] = value

    if misses is None:
        misses = np.zeros(refs.size)
    worse, failures = measure.report_phases({"i": edges}, refs, misses, plan.first_tracking,
                                            T_REF, keep)
    assert failures == []
    return seen


def test_static_error_takes_the_last_16_cycles_and_no_more():
    errors = np.zeros(CYCLES)
    errors[15] = 9 * PS                   # last acquisition cycle, just ahead of the window
    errors[16:32] = 1 * PS
    errors[31] = 3 * PS                   # last counted cycle
    seen = report(run_edges(errors))
    assert seen["static_error", "i"] == pytest.approx((15 * 1 + 3) / 16 * PS, abs=1e-16)
    assert seen["locked_refs", "i"] == 16


def test_locked_count_starts_at_the_gear_change():
    errors = np.zeros(CYCLES)
    errors[20] = 11 * PS
    seen = report(run_edges(errors))
    assert seen["locked_refs", "i"] == 31 - 20
    misses = np.zeros(CYCLES)
    misses[29] = 1
    assert report(run_edges(np.zeros(CYCLES)), misses)["locked_refs", "i"] == 31 - 29
    # a miss on the closing edge or in acquisition counts for nothing
    misses = np.zeros(CYCLES)
    misses[[15, 32]] = 1
    assert report(run_edges(np.zeros(CYCLES)), misses)["locked_refs", "i"] == 16


def test_spur_reads_only_the_counted_cycles():
    assert report(run_edges(np.zeros(CYCLES)))["spur_dbc", "i"] < -200
    wobble = np.zeros(CYCLES, dtype=bool)
    wobble[[15, 32]] = True               # the cycle ahead of the window and the closing one
    assert report(run_edges(np.zeros(CYCLES), wobble))["spur_dbc", "i"] < -200
    wobble[31] = True
    # 2 ps in one cycle of 16: A = 2 pi 2/250 / 16, spur 20 log10(A / 2)
    expected = 20 * np.log10(2 * np.pi * 2 / 250 / 16 / 2)
    assert report(run_edges(np.zeros(CYCLES), wobble))["spur_dbc", "i"] == \
        pytest.approx(expected, abs=0.5)


def test_power_span_closes_on_the_last_reference_edge():
    refs, _ = references()
    assert measure.locked_span(refs, 16) == (refs[-17], refs[-1], 16)
    assert measure.locked_span(refs, 5) == (refs[-6], refs[-1], 5)
    assert measure.locked_span(refs, 30) == (refs[-17], refs[-1], 16)
    for locked in (0, -1, 2.5, True):
        with pytest.raises(ValueError):
            measure.locked_span(refs, locked)
    with pytest.raises(ValueError):
        measure.locked_span(refs[::-1], 4)


def test_levels_are_read_after_each_edge():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 3e-9) & (t < 5e-9), 0.7, 0.0)
    assert list(measure.levels_after(t, v, [2.95e-9, 4.95e-9, 6e-9], 0.1e-9, 0.7)) == [1, 0, 0]
    with pytest.raises(ValueError):
        measure.levels_after(t, v, [9.95e-9], 0.1e-9, 0.7)
    with pytest.raises(ValueError):
        measure.levels_after(t, v, [np.nan], 0.1e-9, 0.7)
