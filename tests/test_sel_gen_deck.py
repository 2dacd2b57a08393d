# ----------------------------------------------------------------------------
# test_sel_gen_deck.py : ring sources, corner marks and run lengths
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches import sel_gen
from cirmo import measure, spice
from cirmo.spice import Corner

VDD    = 0.7
PERIOD = 250e-12
DELAY  = 100e-12
EDGE   = 20e-12


def trapezoid(t, first, second, delay=DELAY, period=PERIOD, edge=EDGE):
    """The pulse source's waveform, from first to second at delay."""
    phase = np.mod(t - delay, period)
    shaped = np.interp(phase, [0, edge, period / 2, period / 2 + edge, period],
                       [first, second, second, first, first])
    return np.where(t < delay, first, shaped)


def source_run(folder, lines, usage=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* sources only\n")
    (folder / "cells.spice").write_text("* no cells\n")
    corner = Corner("tt", VDD, 25, folder / "header.spice", folder / "cells.spice", folder)
    body = "\n".join([*lines, "Ra a 0 1k", "Rb b 0 1k", ".tran 1p 1n 0 3p"])
    return spice.run(corner, "sources", body, 1e-9, ["v(a)", "v(b)"], usage)


# ----------------------------------------------------------------------------
# Ring sources
# ----------------------------------------------------------------------------

def test_ring_source_follows_the_trapezoid_in_both_directions(tmp_path):
    run = source_run(tmp_path, [sel_gen.ring_source("a", "a", VDD, 0, DELAY, PERIOD),
                                sel_gen.ring_source("b", "b", 0, VDD, DELAY, PERIOD)])
    t = run.data["time"]
    assert np.max(np.abs(run.data["v(a)"] - trapezoid(t, VDD, 0))) < 1e-6
    assert np.max(np.abs(run.data["v(b)"] - trapezoid(t, 0, VDD))) < 1e-6

    falls = measure.crossings(t, run.data["v(a)"], VDD / 2, "falling")
    rises = measure.crossings(t, run.data["v(b)"], VDD / 2, "rising")
    expected = DELAY + EDGE / 2 + PERIOD * np.arange(4)
    assert falls == pytest.approx(expected, abs=0.05e-12)
    assert rises == pytest.approx(expected, abs=0.05e-12)


def test_ring_source_sets_no_breakpoint(tmp_path):
    run = source_run(tmp_path, [sel_gen.ring_source("a", "a", VDD, 0, DELAY, PERIOD),
                                f"Vb b 0 pulse({VDD} 0 {DELAY} {EDGE} {EDGE} "
                                f"{PERIOD / 2 - EDGE} {PERIOD})"])
    behavioural = source_run(tmp_path / "alone", [
        sel_gen.ring_source("a", "a", VDD, 0, DELAY, PERIOD), "Vb b 0 0"]).data["time"]
    # a pulse source's 16 corners in the run each add points
    assert run.data["time"].size >= behavioural.size + 2 * 16
    assert behavioural.size < 1e-9 / 3e-12 + 15
    assert np.max(np.diff(behavioural)) == pytest.approx(3e-12, rel=1e-6)


def test_source_run_logs_usage_only_when_asked(tmp_path):
    lines = [sel_gen.ring_source("a", "a", VDD, 0, DELAY, PERIOD), "Vb b 0 0"]
    assert "Transient iterations" in source_run(tmp_path, lines, usage=True).log
    assert "Transient iterations" not in source_run(tmp_path / "plain", lines, usage=False).log


@pytest.mark.parametrize("delay, period, edge", [(DELAY, 0.0, EDGE), (DELAY, PERIOD, 0.0),
                                                 (DELAY, PERIOD, PERIOD / 2),
                                                 (np.nan, PERIOD, EDGE)])
def test_ring_source_without_a_square_wave_fails(delay, period, edge):
    with pytest.raises(ValueError):
        sel_gen.ring_source("a", "a", VDD, 0, delay, period, edge)


# ----------------------------------------------------------------------------
# Corner marks
# ----------------------------------------------------------------------------

def mark_times(lines):
    words = lines[0].split("pwl(")[1].rstrip(")").split()
    return np.array([float(word) for word in words[0::2]])


def test_corner_marks_take_both_phases_inside_the_span():
    lines = sel_gen.corner_marks([DELAY, DELAY + PERIOD / 4], PERIOD, [(300e-12, 600e-12)])
    expected = np.array([307.5, 350, 370, 412.5, 432.5, 475, 495, 537.5, 557.5, 600]) * 1e-12
    assert mark_times(lines)[1:] == pytest.approx(expected, abs=1e-18)
    assert mark_times(lines)[0] == 0
    assert lines[1].split()[:3] == ["Rmark", "mark", "0"]


def test_corner_marks_place_time_points_on_the_corners(tmp_path):
    spans = [(300e-12, 600e-12)]
    marks = sel_gen.corner_marks([DELAY], PERIOD, spans)
    run = source_run(tmp_path, [sel_gen.ring_source("a", "a", VDD, 0, DELAY, PERIOD),
                                "Vb b 0 0", *marks])
    t = run.data["time"]
    for corner in mark_times(marks)[1:]:
        assert np.min(np.abs(t - corner)) < 1e-18
    assert np.max(np.abs(run.data["v(a)"] - trapezoid(t, VDD, 0))) < 1e-6
    # after the span the run keeps its largest step
    assert np.diff(t[t > 700e-12])[:-1] == pytest.approx(3e-12, rel=1e-6)


def test_corner_marks_without_a_corner_in_the_spans_fail():
    with pytest.raises(ValueError):
        sel_gen.corner_marks([DELAY], PERIOD, [(125e-12, 140e-12)])


def test_window_spans_surround_each_window_reference_edge():
    period = 1 / 4.4e9
    spans = sel_gen.window_spans(4.4e9, 5)
    edges = 2 * period + 16 * period * np.arange(1, 5)
    assert len(spans) == 4
    assert [start for start, _ in spans] == pytest.approx(edges - 3 * period, rel=1e-12)
    assert [stop for _, stop in spans] == pytest.approx(edges + 2 * period, rel=1e-12)


# ----------------------------------------------------------------------------
# Run lengths
# ----------------------------------------------------------------------------

def test_first_edge_is_a_whole_number_of_periods():
    assert sel_gen.first_edge(2.8e9) == pytest.approx(1 / 2.8e9, rel=1e-12)
    assert sel_gen.first_edge(4.4e9) == pytest.approx(2 / 4.4e9, rel=1e-12)


def test_calibration_stops_a_period_after_the_second_reference_edge():
    period = 1 / 4.4e9
    _, stop = sel_gen.body(SimpleNamespace(vdd=VDD), 4.4e9, 0.0)
    assert stop == pytest.approx(2 * period + 16 * period + period, rel=1e-12)


def test_train_stops_a_period_after_its_last_reference_falls():
    period = 1 / 2.8e9
    shifts = [0.0, 0.0, 0.0, 40e-12, -70e-12]
    text, stop = sel_gen.body(SimpleNamespace(vdd=VDD), 2.8e9, 10e-12, shifts)
    last_rise = period + 4 * 16 * period - 70e-12
    assert stop == pytest.approx(last_rise + 8 * period + period, rel=1e-12)
    assert f"{last_rise:.12g} 0" in text


def test_train_shift_of_a_quarter_reference_period_fails():
    with pytest.raises(ValueError):
        sel_gen.body(SimpleNamespace(vdd=VDD), 2.8e9, 0.0, [0.0, 4 / 2.8e9])
