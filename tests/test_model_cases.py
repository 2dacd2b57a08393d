# ----------------------------------------------------------------------------
# test_model_cases.py : cases and rows of the loop model
# ----------------------------------------------------------------------------
import pytest

from cirmo import model, model_cases
from cirmo.model_cases import Case, Result
from test_model import parameters


def test_case_file_reads():
    cases = model_cases.read_cases()
    kinds = {case.kind for case in cases}
    assert set(model_cases.KINDS) <= kinds


def test_unknown_kind_or_field_fails(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[case]]\nname = "a"\nkind = "warm"\nref_mhz = 250\nseed = 1\n')
    with pytest.raises(ValueError):
        model_cases.read_cases(path)
    path.write_text('[[case]]\nname = "a"\nkind = "cold"\nref_mhz = 250\nseed = 1\nspeed = 2\n')
    with pytest.raises(ValueError):
        model_cases.read_cases(path)
    path.write_text('[[case]\nname = "a"\n')
    with pytest.raises(ValueError):
        model_cases.read_cases(path)


def test_worst_in_both_orders():
    assert model_cases.worst([2.0, 5.0, 3.0]) == 5.0
    assert model_cases.worst([5.0, 3.0, 2.0]) == 5.0
    with pytest.raises(ValueError):
        model_cases.worst([])
    with pytest.raises(ValueError):
        model_cases.worst([1.0, None])


def test_rows_take_the_worst_and_name_what_is_missing():
    cold = Case("c", "cold", 250, 1)
    late = Case("r", "residual", 175, 2)
    loss = Case("l", "loss_in_lock", 250, 3)
    results = [Result(cold, True, 2e-6, 1e-6, (128, 129)),
               Result(late, True, 3e-6, 1e-6, (127, 128)),
               Result(loss, True, watchdog_refs=6.2)]
    figures, missing = model_cases.rows(results)
    assert figures == {"lock_time_us": pytest.approx(3.0), "monitor_error_counts": 1.0,
                       "watchdog_refs": 6.2}
    assert not missing
    figures, missing = model_cases.rows([Result(cold, False, None, 1e-6),
                                         Result(loss, False, note="no flag")])
    assert "lock_time_us" in missing and "watchdog_refs" in missing
    figures, _ = model_cases.rows([Result(cold, False, 34e-6, note="at least"),
                                   Result(late, True, 3e-6, 1e-6, (128,))])
    assert figures["lock_time_us"] == pytest.approx(34.0)


def shortened(cases, cycles=20_000):
    return [case._replace(cycles=cycles) if case.kind == "locked" else case for case in cases]


def test_locked_case_fails_on_a_loss():
    case = Case("locked_250", "locked", 250, 5, cycles=4000)
    result = model_cases.locked(parameters(), case)
    assert result.passed and not result.note
    assert set(result.monitor) == {128} and len(result.monitor) == 4000 // 64
    assert 3 < result.figures["longest_run"] < model.EQUAL_LIMIT
    assert result.figures["ring_edges"] > 4000 * 16
    lopsided = model_cases.locked(parameters(tracking_up=2.3e-3), case)
    assert not lopsided.passed
    assert "equal decisions" in lopsided.note
    assert lopsided.figures["longest_run"] == model.EQUAL_LIMIT
    with pytest.raises(ValueError):
        model_cases.locked(parameters(), case._replace(cycles=10))


def test_every_case_passes_on_a_plain_loop():
    results = model_cases.run_cases(parameters(), shortened(model_cases.read_cases()))
    assert [r.case.name for r in results if not r.passed] == []
    figures, missing = model_cases.rows(results)
    assert not missing
    assert figures["lock_time_us"] < 5
    assert figures["watchdog_refs"] < 8
