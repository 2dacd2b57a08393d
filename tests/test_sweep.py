# ----------------------------------------------------------------------------
# test_sweep.py : known answers for the open-loop sweep
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import injection, measure, sweep

PS        = 1e-12
T         = 250 * PS
REF_DELAY = 90 * PS
DELAY     = 120 * PS
SLOPE     = 0.2
ALIGN     = sweep.ALIGN_EDGE


# ----------------------------------------------------------------------------
# Grid and train
# ----------------------------------------------------------------------------

def test_grids_hold_the_named_points():
    full = injection.sweep_offsets(T) / PS
    assert full == pytest.approx([-15, -6, -2, -1, 0, 1, 2, 6, 15, -31.25, 31.25])
    assert injection.sweep_offsets(T, full=False) / PS == pytest.approx([-15, -6, 0, 6, 15])
    assert injection.sweep_offsets(1 / 2.8e9)[-2] / PS == pytest.approx(-44.64, abs=0.01)
    labels = [injection.offset_label(offset, T) for offset in injection.sweep_offsets(T)]
    assert labels == ["m15", "m6", "m2", "m1", "0", "p1", "p2", "p6", "p15", "mt8", "pt8"]


def test_train_places_each_pulse_from_the_one_before():
    pulses = injection.reference_train((ALIGN, ALIGN + 2e-9), 5e-9, 249 * PS, [-3 * PS, 2 * PS])
    rises = [rise for rise, _ in pulses]
    assert rises == pytest.approx([ALIGN, 5e-9, 5e-9 + 16 * 249 * PS - 3 * PS,
                                   5e-9 + 32 * 249 * PS - PS], abs=1e-18)
    # the alignment pulse is the closed run's, whatever the measured period
    assert [fall - rise for rise, fall in pulses] == pytest.approx([2e-9] + [8 * 249 * PS] * 3)


def test_train_refuses_a_lead_inside_the_alignment_pulse():
    with pytest.raises(ValueError, match="after the alignment"):
        injection.reference_train(sweep.alignment(T), ALIGN + 4 * T, T, [])
    with pytest.raises(ValueError, match="quarter"):
        injection.reference_train(sweep.alignment(T), 5e-9, T, [4 * T])
    with pytest.raises(ValueError):
        injection.reference_train(sweep.alignment(T), 5e-9, T, [np.nan])


# ----------------------------------------------------------------------------
# Replaced edge of the closed run
# ----------------------------------------------------------------------------

FEEDBACK = ALIGN + 27 * PS + np.arange(30) * T
CLOCKS   = FEEDBACK - 0.29 * T


def test_replaced_edge_follows_the_clock_that_catches_the_state():
    hit = FEEDBACK[16] - 1.18 * T
    edge, count = injection.replaced_edge(FEEDBACK, CLOCKS, [hit], [hit + 0.96 * T], ALIGN)
    assert edge == pytest.approx(FEEDBACK[16])
    assert count == 16
    # the state one period later picks the next edge, never the same one
    edge, count = injection.replaced_edge(FEEDBACK, CLOCKS, [hit + T], [hit + 1.96 * T], ALIGN)
    assert edge == pytest.approx(FEEDBACK[17])
    assert count == 17


def test_replaced_edge_takes_the_first_state_after_the_start():
    early, late = FEEDBACK[3] - 1.18 * T, FEEDBACK[16] - 1.18 * T
    edge, count = injection.replaced_edge(FEEDBACK, CLOCKS, [early, late],
                                          [early + 0.96 * T, late + 0.96 * T], FEEDBACK[5])
    assert edge == pytest.approx(FEEDBACK[16])
    assert count == 10


def test_replaced_edge_fails_on_an_unclear_state():
    hit = FEEDBACK[16] - 1.18 * T
    with pytest.raises(ValueError, match="2 clock edges"):
        injection.replaced_edge(FEEDBACK, CLOCKS, [hit], [hit + 2.2 * T], ALIGN)
    with pytest.raises(ValueError, match="no decoded"):
        injection.replaced_edge(FEEDBACK, CLOCKS, [hit], [hit + T], FEEDBACK[-1])
    with pytest.raises(ValueError, match="increasing"):
        injection.replaced_edge(FEEDBACK[::-1], CLOCKS, [hit], [hit + T], ALIGN)


def test_ring_period_from_the_free_edges():
    edges = ALIGN + np.arange(20) * 248.5 * PS
    assert injection.ring_period(edges, ALIGN - PS, edges[-1]) == pytest.approx(248.5 * PS)
    with pytest.raises(ValueError, match="fewer than"):
        injection.ring_period(edges, ALIGN, edges[4])


# ----------------------------------------------------------------------------
# Disturbance and runts
# ----------------------------------------------------------------------------

def test_disturbance_pairs_crossings_by_count():
    closed = ALIGN + np.arange(10) * T / 2
    moved = closed.copy()
    assert injection.disturbance(moved, closed, ALIGN - PS, closed[-1]) == 0.0
    moved[6] += 0.2 * PS
    assert injection.disturbance(moved, closed, ALIGN - PS, closed[-1]) == pytest.approx(0.2 * PS)
    # a crossing past the window's opening is not ahead of it
    assert injection.disturbance(moved, closed, ALIGN - PS, closed[6] - PS) == 0.0
    assert injection.disturbance(moved[:-3], closed, ALIGN - PS, closed[-1] + PS) == np.inf


def test_window_holds_counts_the_edges():
    feedback = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    opened = np.array([[0.9, 1.1], [2.2, 2.4], [2.9, 4.1]]) * 1e-9
    assert list(injection.window_holds(opened, feedback)) == [1, 0, 2]
    with pytest.raises(ValueError):
        injection.window_holds([1e-9, 2e-9], feedback)


# ----------------------------------------------------------------------------
# Detector null
# ----------------------------------------------------------------------------

def test_null_lies_between_the_points_where_the_decisions_turn():
    errors = np.array([-30, -14, -5, -1, 0.5, 2, 7, 16, 32]) * PS
    decisions = np.array([0, 0, 0, 0, 0, 1, 1, 1, 1])
    assert injection.detector_null(errors, decisions) == pytest.approx(1.25 * PS)
    order = np.array([4, 8, 0, 6, 2, 7, 1, 5, 3])
    assert injection.detector_null(errors[order], decisions[order]) == pytest.approx(1.25 * PS)
    assert injection.detector_null(errors + 3 * PS, decisions) == pytest.approx(4.25 * PS)


def test_null_on_the_other_side():
    errors = np.array([-30, -14, -5, -1, 0.5, 2, 7]) * PS
    assert injection.detector_null(errors, [0, 0, 1, 1, 1, 1, 1]) == pytest.approx(-9.5 * PS)
    assert injection.detector_null(errors, [0, 0, 0, 0, 0, 0, 1]) == pytest.approx(4.5 * PS)


def test_null_that_the_grid_leaves_out_is_unmeasured():
    errors = np.array([-8, -1, 3, 9]) * PS
    with pytest.raises(measure.Unmeasurable, match="every decision is early"):
        injection.detector_null(errors, [1, 1, 1, 1])
    with pytest.raises(measure.Unmeasurable, match="every decision is late"):
        injection.detector_null(errors, [0, 0, 0, 0])
    with pytest.raises(measure.Unmeasurable, match="2 times"):
        injection.detector_null(errors, [0, 1, 0, 0])
    with pytest.raises(measure.Unmeasurable, match="wrong way"):
        injection.detector_null(errors, [1, 1, 0, 0])


@pytest.mark.parametrize("errors, decisions", [
    (None, [0, 1]),
    ([1 * PS, np.nan], [0, 1]),
    ([1 * PS, 2 * PS], [0, 2]),
    ([1 * PS, 2 * PS], [0, 1, 1]),
    ([1 * PS, 1 * PS], [0, 1]),
    ([1 * PS], [0]),
])
def test_garbled_null_input_fails(errors, decisions):
    with pytest.raises(ValueError):
        injection.detector_null(errors, decisions)


# ----------------------------------------------------------------------------
# Transfer slope
# ----------------------------------------------------------------------------

def test_slope_leaves_out_the_points_beyond_15_ps():
    offsets = injection.sweep_offsets(T)
    errors = offsets - 4 * PS
    delays = DELAY + 0.1 * errors
    far = np.flatnonzero(np.abs(offsets) > 15 * PS)
    delays[far] += np.array([20, -20]) * PS
    assert injection.transfer_slope(offsets, errors, delays) == pytest.approx(0.1)
    delays[np.flatnonzero(np.isclose(offsets, -6 * PS, rtol=0, atol=1e-15))] += 0.5 * PS
    slope = injection.transfer_slope(offsets, errors, delays)
    assert slope == pytest.approx((0.1 * 9 + 0.5) / 9)
    assert injection.transfer_slope(offsets[::-1], errors[::-1], delays[::-1]) == \
        pytest.approx(slope)
    with pytest.raises(ValueError):
        injection.transfer_slope(offsets[:3], errors, delays)


# ----------------------------------------------------------------------------
# A synthetic open-loop run
# ----------------------------------------------------------------------------

def synthetic(offsets, lead_error=-2 * PS, slope=SLOPE, runt=False, kick=0.0, kicked="stage"):
    """Edges of a closed run and of an injection run that follows injected_train's law.

    Each injected I edge comes DELAY + slope * e after its reference edge, and
    the ring then runs at its own period, so every e_k is the offset that
    placed it plus lead_error. The window holds the feedback edge 30 ps ahead
    of each injected I edge, which the reference reaches at the mux."""
    closed_feedback = ALIGN + 20 * PS + np.arange(40) * T
    replaced = closed_feedback[16]
    stage_closed = np.sort(np.concatenate([closed_feedback + T / 4, closed_feedback + 3 * T / 4]))
    feedback_all = np.sort(np.concatenate([closed_feedback, closed_feedback + T / 2]))
    closed_i = replaced - 15 * T + np.arange(15) * T + 30 * PS
    place = sweep.Placement(T, REF_DELAY, float(replaced), 16, sweep.Edges(
        closed_i, np.array([ALIGN]), np.array([ALIGN + REF_DELAY]), closed_feedback,
        feedback_all, stage_closed, np.array([]), np.array([])))

    errors = np.concatenate(([lead_error], np.asarray(offsets) + lead_error))
    i_edges = list(closed_i)
    refs, feedback, held = [ALIGN], list(closed_feedback[closed_feedback < replaced]), []
    for error in errors:
        injected = i_edges[-1] + T + error
        refs.append(injected - DELAY - slope * error)
        held.append(injected - 30 * PS)
        i_edges += list(injected + np.arange(16) * T)
        feedback += list(injected - 30 * PS + np.arange(16) * T)
    feedback, held = np.array(feedback), np.array(held)
    sel_rise, sel_fall = held - 40 * PS, held + 50 * PS
    if runt:
        sel_rise = np.sort(np.append(sel_rise, held[2] + 100 * PS))
        sel_fall = np.sort(np.append(sel_fall, held[2] + 120 * PS))
    stage = np.sort(np.concatenate([feedback + T / 4, feedback + 3 * T / 4]))
    found = sweep.Edges(np.array(i_edges), np.array(refs), np.array(refs) + REF_DELAY, feedback,
                        np.sort(np.concatenate([feedback, feedback + T / 2])), stage,
                        sel_rise, sel_fall)
    moved = getattr(found, sweep.MOVED_EDGES[kicked]).copy()
    moved[3 if kicked != "reference" else 0] += kick
    return place, found._replace(**{sweep.MOVED_EDGES[kicked]: moved}), errors


def decide_on(errors):
    """Early where the injected error is above 0.5 ps, read at the reference edges."""
    def decide(times):
        assert times.size == errors.size
        return (errors > 0.5 * PS).astype(int)
    return decide


def test_injections_take_the_counted_reference_edges():
    offsets = injection.sweep_offsets(T, full=False)
    place, found, errors = synthetic(offsets)
    run = sweep.injections(found, decide_on(errors), place, offsets.size)
    assert list(run.refs) == [2, 3, 4, 5, 6]
    assert run.errors == pytest.approx(offsets - 2 * PS, abs=1e-16)
    assert run.delays == pytest.approx(DELAY + SLOPE * (offsets - 2 * PS), abs=1e-16)
    assert run.lead_delay == pytest.approx(DELAY + SLOPE * -2 * PS, abs=1e-16)
    assert list(run.decisions) == [0, 0, 0, 1, 1]
    assert run.faults == [""] * 5
    # the lead window holds the replaced edge moved by the lead's error
    assert run.shift == pytest.approx(-2 * PS, abs=1e-16)

    result = sweep.figures("4g0", run, offsets, T)
    assert result.slope == pytest.approx(SLOPE)
    assert result.null == pytest.approx(((0 - 2) + (6 - 2)) / 2 * PS)
    assert result.values["point_4g0_m15_error_ps"] == pytest.approx(-17)
    assert result.values["point_4g0_p15_delay_ps"] == pytest.approx(120 + 0.2 * 13)
    assert result.reasons == []


def test_a_runt_window_voids_the_point_after_it():
    offsets = injection.sweep_offsets(T, full=False)
    place, found, errors = synthetic(offsets, runt=True)
    run = sweep.injections(found, decide_on(errors), place, offsets.size)
    assert [bool(fault) for fault in run.faults] == [False, False, True, False, False]
    assert "window 3 is a runt" in run.faults[2]
    result = sweep.figures("4g0", run, offsets, T)
    assert result.slope is None
    assert result.null == pytest.approx(((-6 - 2) + (6 - 2)) / 2 * PS)


def test_a_runt_lead_window_voids_the_run():
    offsets = injection.sweep_offsets(T, full=False)
    place, found, errors = synthetic(offsets)
    late = found.sel_rise[0] - 2 * T
    runt = found._replace(sel_rise=np.sort(np.append(found.sel_rise, late)),
                          sel_fall=np.sort(np.append(found.sel_fall, late + 20 * PS)))
    with pytest.raises(measure.Unmeasurable, match="lead window is a runt"):
        sweep.injections(runt, decide_on(errors), place, offsets.size)


@pytest.mark.parametrize("kicked", ["feedback", "i", "reference"])
def test_a_read_crossing_moved_ahead_of_the_window_voids_the_run(kicked):
    offsets = injection.sweep_offsets(T, full=False)
    place, found, errors = synthetic(offsets, kick=0.3 * PS, kicked=kicked)
    with pytest.raises(measure.Unmeasurable, match=f"a {kicked} crossing moved by 0.3 ps"):
        sweep.injections(found, decide_on(errors), place, offsets.size)
    place, found, errors = synthetic(offsets, kick=0.05 * PS, kicked=kicked)
    run = sweep.injections(found, decide_on(errors), place, offsets.size)
    assert run.moves[kicked] == pytest.approx(0.05 * PS, abs=1e-3 * PS)
    values = sweep.figures("4g0", run, offsets, T).values
    assert values[f"moved_ahead_{kicked}_4g0_ps"] == pytest.approx(0.05, abs=1e-3)
    assert values["moved_ahead_4g0_ps"] == pytest.approx(0.05, abs=1e-3)


def test_a_stage_crossing_moved_ahead_is_a_figure_only():
    offsets = injection.sweep_offsets(T, full=False)
    place, found, errors = synthetic(offsets, kick=0.3 * PS)
    run = sweep.injections(found, decide_on(errors), place, offsets.size)
    values = sweep.figures("4g0", run, offsets, T).values
    assert values["moved_ahead_stage_4g0_ps"] == pytest.approx(0.3, abs=1e-3)
    assert values["moved_ahead_4g0_ps"] == pytest.approx(0.0, abs=1e-3)
    assert run.faults == [""] * 5


def test_a_lead_on_another_edge_fails_the_run():
    offsets = injection.sweep_offsets(T, full=False)
    place, found, errors = synthetic(offsets)
    with pytest.raises(measure.Unmeasurable, match="feedback edge 16"):
        sweep.injections(found, decide_on(errors), place._replace(count=15), offsets.size)


def test_a_train_of_the_wrong_length_fails():
    offsets = injection.sweep_offsets(T, full=False)
    place, found, errors = synthetic(offsets)
    with pytest.raises(ValueError, match="reference edges for a train"):
        sweep.injections(found, decide_on(errors), place, offsets.size + 1)


def test_a_window_with_two_crossings_makes_its_point_no_injection():
    offsets = injection.sweep_offsets(T, full=False)
    place, found, errors = synthetic(offsets)
    # the feedback node of the third counted window crosses back and again
    kicked = found.sel_rise[3] + 60 * PS
    feedback = np.sort(np.append(found.feedback, [kicked, kicked + 5 * PS]))
    run = sweep.injections(found._replace(feedback=feedback), decide_on(errors), place,
                           offsets.size)
    assert run.faults == ["", "", "its window holds 3 feedback edges", "", ""]
    result = sweep.figures("4g0", run, offsets, T)
    assert result.slope is None
    assert result.null == pytest.approx(((-6 - 2) + (6 - 2)) / 2 * PS)
    with pytest.raises(measure.Unmeasurable, match="lead window holds 3"):
        lead = found.sel_rise[0] + 60 * PS
        sweep.injections(found._replace(feedback=np.sort(np.append(found.feedback,
                                                                   [lead, lead + 5 * PS]))),
                         decide_on(errors), place, offsets.size)


def test_floor_source_corners_fall_off_the_grid():
    for dense, least in ((True, 50), (False, 2)):
        lines = sweep.floor_source(2e-9, dense)
        points = [float(value) for value in lines[0].split("pwl(")[1].rstrip(")").split()]
        times = np.array(points[0::2])
        assert np.all(np.diff(times) > 0)
        assert times.size > least
        # no corner on the 1 ps grid of the pulses
        assert np.all(np.abs(times[1:] / 1e-12 - np.round(times[1:] / 1e-12)) > 0.02)
        assert "floor_node" in lines[1]
