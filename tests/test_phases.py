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


def references():
    return START - LEAD + np.arange(CYCLES) * T_REF


def train(injected=0.0, amplitude=0.0, shift=0.0):
    """Edges at 4.0 GHz, the injected edge of each cycle moved by injected, phase modulated."""
    n = np.arange(CYCLES * 16)
    edges = START + shift + n * T + amplitude * np.sin(2 * np.pi * n / 16) / (2 * np.pi) * T
    edges[::16] += np.broadcast_to(np.asarray(injected, dtype=float), (CYCLES,))
    return edges


def figures(edges):
    return measure.phase_figures(edges, references(), np.zeros(CYCLES), FIRST, T_REF, "test")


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
    assert q.static_error == pytest.approx((31 * 3 + 12) / 32 * PS, abs=1e-15)

    worse = measure.worse_of_phases(i, q)
    assert worse.locked_refs == q.locked_refs
    assert worse.static_error == q.static_error


@pytest.mark.parametrize("swap", [False, True])
def test_worse_does_not_depend_on_order(swap):
    a = measure.PhaseFigures(20, 1.0 * PS, -40.0)
    b = measure.PhaseFigures(18, 2.0 * PS, -45.0)
    first, second = (b, a) if swap else (a, b)
    assert measure.worse_of_phases(first, second) == measure.PhaseFigures(18, 2.0 * PS, -40.0)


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
        edges = edges[:20 * 16]
    with pytest.raises(ValueError):
        measure.phase_figures(edges, refs, misses, first, T_REF, "test")
