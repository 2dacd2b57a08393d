# ----------------------------------------------------------------------------
# test_phases.py : worse-of-I-and-Q loop figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import measure

PS     = 1e-12
T      = 250 * PS
T_REF  = 16 * T
START  = 37 * PS
LEAD   = 45 * PS
CYCLES = 40
FIRST  = 1
WINDOW = measure.WINDOW


def references():
    return START - LEAD + np.arange(CYCLES) * T_REF


def train(injected=0.0, amplitude=0.0, shift=0.0, period=T):
    """Edges at 4.0 GHz, the injected edge of each cycle moved by injected, phase modulated."""
    n = np.arange(CYCLES * 16)
    edges = (START + shift + n * period
             + amplitude * np.sin(2 * np.pi * n / 16) / (2 * np.pi) * period)
    edges[::16] += np.broadcast_to(np.asarray(injected, dtype=float), (CYCLES,))
    return edges


def figures(edges):
    return measure.phase_figures(edges, references(), np.zeros(CYCLES), FIRST, T_REF, "test")


class Printed:
    """Collects figures in the order in which they are reported."""

    def __init__(self):
        self.lines = []

    def __call__(self, figure, phase, value):
        self.lines.append((figure, phase, value))

    def value(self, figure, phase):
        found = [value for name, where, value in self.lines if (name, where) == (figure, phase)]
        assert len(found) == 1, (figure, phase, self.lines)
        return found[0]


def report(phases, misses=None):
    printed = Printed()
    if misses is None:
        misses = np.zeros(CYCLES)
    worse, failures = measure.report_phases(phases, references(), misses, FIRST, T_REF, printed)
    return printed, worse, failures


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_spur_takes_the_worse_phase():
    i = figures(train(amplitude=0.01))
    q = figures(train(amplitude=0.04, shift=T / 4))
    worse = measure.worse_of_phases(i, q)
    assert i.spur_dbc == pytest.approx(20 * np.log10(0.005), abs=1e-6)
    assert worse.spur_dbc == pytest.approx(20 * np.log10(0.02), abs=1e-6)


def test_static_error_and_lock_take_the_worse_phase():
    q_offsets = np.full(CYCLES, 3 * PS)
    q_offsets[30] = 12 * PS
    i = figures(train(injected=2 * PS))
    q = figures(train(injected=q_offsets, shift=T / 4))
    assert i.static_error == pytest.approx(2 * PS, abs=1e-15)
    assert i.locked_refs == CYCLES - 2
    assert q.locked_refs == CYCLES - 2 - 30
    assert q.static_error == pytest.approx(((WINDOW - 1) * 3 + 12) / WINDOW * PS, abs=1e-15)

    worse = measure.worse_of_phases(i, q)
    assert worse.locked_refs == q.locked_refs
    assert worse.static_error == q.static_error


def test_window_is_the_last_cycles():
    # the last reference edge closes no whole cycle, so the window ends one before it
    offsets = np.zeros(CYCLES)
    offsets[CYCLES - 2 - WINDOW] = 8 * PS
    assert figures(train(injected=offsets)).static_error == pytest.approx(0.0, abs=1e-15)
    offsets[CYCLES - 1 - WINDOW] = 8 * PS
    assert figures(train(injected=offsets)).static_error == pytest.approx(8 * PS / WINDOW,
                                                                          abs=1e-15)


def test_report_prints_each_phase_in_turn_then_the_worse():
    q_offsets = np.full(CYCLES, 3 * PS)
    q_offsets[30] = 12 * PS
    i, q = train(injected=2 * PS), train(injected=q_offsets, shift=T / 4)
    printed, worse, failures = report({"i": i, "q": q})
    assert failures == []
    assert [line[:2] for line in printed.lines] == [
        ("locked_refs", "i"), ("static_error", "i"), ("spur_dbc", "i"),
        ("locked_refs", "q"), ("static_error", "q"), ("spur_dbc", "q"),
        ("locked_refs", None), ("static_error", None), ("spur_dbc", None)]
    assert printed.value("locked_refs", "i") == CYCLES - 2
    assert printed.value("locked_refs", None) == CYCLES - 2 - 30
    assert printed.value("static_error", None) == pytest.approx(
        ((WINDOW - 1) * 3 + 12) / WINDOW * PS, abs=1e-15)
    assert printed.value("spur_dbc", None) == max(figures(i).spur_dbc, figures(q).spur_dbc)
    assert worse == {"locked_refs": CYCLES - 2 - 30,
                     "static_error": printed.value("static_error", None),
                     "spur_dbc": printed.value("spur_dbc", None)}


@pytest.mark.parametrize("swap", [False, True])
def test_worse_does_not_depend_on_order(swap):
    a = measure.PhaseFigures(20, 1.0 * PS, -40.0)
    b = measure.PhaseFigures(18, 2.0 * PS, -45.0)
    first, second = (b, a) if swap else (a, b)
    assert measure.worse_of_phases(first, second) == measure.PhaseFigures(18, 2.0 * PS, -40.0)


@pytest.mark.parametrize("swap", [False, True])
def test_report_does_not_depend_on_order(swap):
    offsets = np.zeros(CYCLES)
    offsets[CYCLES - 4] = 11 * PS
    a = train(injected=1 * PS)
    b = train(injected=offsets, shift=T / 4)
    phases = {"q": b, "i": a} if swap else {"i": a, "q": b}
    _, worse, failures = report(phases)
    assert failures == []
    assert worse["locked_refs"] == 2
    assert worse["static_error"] == pytest.approx(1 * PS, abs=1e-15)
    assert worse["spur_dbc"] == max(figures(a).spur_dbc, figures(b).spur_dbc)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["i", "q"])
def test_missing_phase_fails(missing):
    known = figures(train())
    with pytest.raises(ValueError):
        if missing == "i":
            measure.worse_of_phases(None, known)
        else:
            measure.worse_of_phases(known, None)


@pytest.mark.parametrize("case", ["no_edges", "nan", "misses", "first", "short"])
def test_garbled_phase_input_fails(case):
    edges, refs, misses, first = train(), references(), np.zeros(CYCLES), FIRST
    if case == "no_edges":
        edges = None
    elif case == "nan":
        edges[40] = np.nan
    elif case == "misses":
        misses = misses[1:]
    elif case == "first":
        first = CYCLES
    elif case == "short":
        edges = edges[:(WINDOW - 2) * 16]
    with pytest.raises(ValueError):
        measure.phase_figures(edges, refs, misses, first, T_REF, "test")


def test_report_without_q_edges_prints_i_and_fails():
    printed, worse, failures = report({"i": train(), "q": None})
    assert [line[:2] for line in printed.lines] == [
        ("locked_refs", "i"), ("static_error", "i"), ("spur_dbc", "i")]
    assert worse == {}
    assert len(failures) == 1 and failures[0].startswith("q:")


def test_report_without_misses_prints_the_other_figures_and_fails():
    printed = Printed()
    worse, failures = measure.report_phases({"i": train(), "q": train(shift=T / 4)},
                                            references(), None, FIRST, T_REF, printed)
    assert [line[:2] for line in printed.lines] == [
        ("static_error", "i"), ("spur_dbc", "i"), ("static_error", "q"), ("spur_dbc", "q"),
        ("static_error", None), ("spur_dbc", None)]
    assert "locked_refs" not in worse
    assert [failure.split(":")[0] for failure in failures] == ["locked_refs of i",
                                                               "locked_refs of q"]


def test_report_with_no_phase_fails():
    printed, worse, failures = report({})
    assert printed.lines == [] and worse == {} and failures


# ----------------------------------------------------------------------------
# A spur that fails after the lock count
# ----------------------------------------------------------------------------

def test_failed_spur_leaves_lock_count_printed():
    # I off frequency, as a ring that slips: 16 periods of 254.3 ps overrun
    # the reference period, so the spur cannot be taken on I.
    slipping = train(period=254.3 * PS)
    expected = figures(train(amplitude=0.02))
    printed, worse, failures = report({"i": slipping, "q": train(amplitude=0.02, shift=T / 4)})

    assert printed.lines[0][:2] == ("locked_refs", "i")
    assert printed.lines[1][:2] == ("static_error", "i")
    assert ("spur_dbc", "i") not in [line[:2] for line in printed.lines]
    assert printed.value("locked_refs", "q") == expected.locked_refs
    assert printed.value("spur_dbc", "q") == pytest.approx(20 * np.log10(0.01), abs=1e-6)
    assert "spur_dbc" not in worse
    assert worse["locked_refs"] == min(printed.value("locked_refs", "i"), expected.locked_refs)
    assert len(failures) == 1
    assert failures[0].startswith("spur_dbc of i:") and "do not fill" in failures[0]
    with pytest.raises(ValueError, match="do not fill"):
        measure.spur_dbc(slipping[slipping >= references()[FIRST]], T_REF, WINDOW)
