# ----------------------------------------------------------------------------
# test_logic_core.py : known answers of the model core for the logic
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cirmo import logic_core, model
from tests.test_model import flat, parameters

REF = 250e6


def quiet(**changes):
    values = dict(ring_table=flat(4.0e9), ring_white=0.0, reference_jitter=0.0,
                  detector_noise=0.0)
    values.update(changes)
    return parameters(**values)


def core(cycles=200, **changes):
    return logic_core.Core(quiet(**changes), model.reference_train(REF, cycles), seed=1)


def run(core, cycles, **outputs):
    state = logic_core.RESET._replace(**outputs)
    return [core.step(state) for _ in range(cycles)]


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def test_events_of_a_cycle_in_order():
    unit = core()
    run(unit, 3)
    sample = unit.next_sample()
    events = unit.step(logic_core.RESET)
    times = [event.time for event in events]
    assert times == sorted(times)
    assert min(times) > sample
    ref = unit.refs[unit.cycle - 1]
    rises = [e.time for e in events if e.signal == "ref_clk" and e.value == 1]
    falls = [e.time for e in events if e.signal == "ref_clk" and e.value == 0]
    assert rises == [ref]
    assert falls == [pytest.approx(ref + 0.5 / REF)]
    # early and miss change after the rising edge, well before the falling one
    for name in ("early", "miss"):
        assert [e.time for e in events if e.signal == name] == [pytest.approx(ref + 90e-12)]
    assert sample == pytest.approx(ref - 0.25e-9)


def test_sixteen_prescaled_edges_in_eight_cycles():
    unit = core()
    run(unit, 20)
    events = [e for step in run(unit, 8) for e in step if e.signal == "pre_clk"]
    rises = [e.time for e in events if e.value == 1]
    assert len(rises) == 16
    assert np.diff(rises) == pytest.approx(np.full(15, 2e-9), abs=1e-15)


def test_prescaled_edge_falls_half_way_to_the_next():
    unit = core()
    events = [e for step in run(unit, 12) for e in step if e.signal == "pre_clk"]
    values = [e.value for e in events]
    assert values[:6] == [1, 0, 1, 0, 1, 0]
    times = np.array([e.time for e in events])
    assert np.diff(times)[:10] == pytest.approx(np.full(10, 1e-9), abs=1e-15)
    assert times[0] == pytest.approx(8 / 4.0e9, abs=1e-15)


def test_control_change_takes_effect_in_the_next_cycle():
    unit = logic_core.Core(parameters(ring_white=0.0, reference_jitter=0.0),
                           model.reference_train(REF, 100), seed=1)
    run(unit, 10)
    run(unit, 1, coarse=31)
    records = unit.loop.records
    before = records[9, model.R_PERIODS] / records[9, model.R_EDGES]
    after = records[10, model.R_PERIODS] / records[10, model.R_EDGES]
    table = unit.loop.table
    assert before == pytest.approx(1 / model.frequency(table, 16, model.FINE_MID), rel=1e-3)
    assert after == pytest.approx(1 / model.frequency(table, 31, model.FINE_MID), rel=0.05)
    assert unit.loop.controls[10, model.C_CODE] == 31
    assert unit.loop.controls[9, model.C_CODE] == 16


def shared_fine(unit):
    """Fine voltage once the filter's two capacitors have shared their charge."""
    numbers = unit.loop.parameters
    total = numbers.c_series + numbers.c_shunt
    return (numbers.c_series * unit.loop.state[model.V_SERIES]
            + numbers.c_shunt * unit.loop.state[model.V_OUT]) / total


def test_pump_requests_give_one_packet_a_cycle():
    unit = core(acquisition_up=1e-3, acquisition_down=-1e-3)
    run(unit, 4, vf_preset=0)
    run(unit, 24, vf_preset=0, cp_en=1, fup=1)
    run(unit, 6, vf_preset=0, cp_en=1, fdn=1)
    run(unit, 20, vf_preset=0)
    assert shared_fine(unit) == pytest.approx(model.FINE_MID + 18e-3, abs=1e-6)


def test_pump_requests_without_cp_en_give_no_packet():
    unit = core(acquisition_up=1e-3, acquisition_down=-1e-3)
    run(unit, 4, vf_preset=0)
    run(unit, 24, vf_preset=0, fup=1)
    run(unit, 6, vf_preset=0, cp_en=1, fdn=1)
    run(unit, 20, vf_preset=0)
    assert shared_fine(unit) == pytest.approx(model.FINE_MID - 6e-3, abs=1e-6)


def test_request_takes_its_direction_while_the_trim_calibrates():
    unit = core(acquisition_up=1e-3, acquisition_down=-1e-3)
    run(unit, 4, vf_preset=0)
    run(unit, 10, vf_preset=0, cal_en=1, cp_en=1, fdn=1)
    run(unit, 20, vf_preset=0, cal_en=1)
    assert shared_fine(unit) == pytest.approx(model.FINE_MID - 10e-3, abs=1e-6)


# ----------------------------------------------------------------------------
# Calibrating detector
# ----------------------------------------------------------------------------

def trim_search(unit):
    """The logic's trim search: keep a bit while fewer than 8 of 16 decisions are early."""
    trim = 0
    for bit in (16, 8, 4, 2, 1):
        trial = trim | bit
        early = sum(e.value for step in run(unit, 16, trim=trial, cal_en=1, vf_preset=0)
                    for e in step if e.signal == "early")
        if early < 8:
            trim = trial
    return trim


@pytest.mark.parametrize("raw, expected", [(2.0e-12, 22), (-2.0e-12, 9), (0.0, 16)])
def test_trim_search_converges_on_the_raw_offset(raw, expected):
    unit = logic_core.Core(quiet(), model.reference_train(REF, 200), seed=1, raw_offset=raw,
                           trim_step=0.3e-12)
    run(unit, 2)
    trim = trim_search(unit)
    assert trim == expected
    assert abs(unit.residual(trim)) <= 0.3e-12
    run(unit, 1, trim=trim)
    assert unit.loop.numbers[model.N_OFFSET] == pytest.approx(unit.residual(trim))


def test_calibration_decisions_follow_the_trim_sign():
    unit = logic_core.Core(quiet(), model.reference_train(REF, 100), seed=1,
                           raw_offset=1.0e-12)
    low = [e.value for s in run(unit, 8, trim=0, cal_en=1) for e in s if e.signal == "early"]
    high = [e.value for s in run(unit, 8, trim=31, cal_en=1) for e in s if e.signal == "early"]
    assert set(low) == {0} and set(high) == {1}


# ----------------------------------------------------------------------------
# Reference loss
# ----------------------------------------------------------------------------

def test_prescaler_runs_on_after_the_reference_ends():
    refs = model.reference_train(REF, 20)
    unit = logic_core.Core(quiet(), refs, seed=1, stop_time=refs[-1] + 30 / REF)
    steps = run(unit, 40)
    late = [e for step in steps[25:] for e in step]
    assert {e.signal for e in late} == {"pre_clk"}
    assert sum(e.value for e in late) == 2 * 15
    flag = model.watchdog(unit.loop.prescaled(), unit.refs)
    assert 0 < flag - unit.refs[-1] < 8 / REF


def test_reference_ends_and_jumps_during_a_run():
    unit = core(cycles=100)
    run(unit, 10)
    unit.jump_reference(20, 1e-9)
    unit.end_reference(30)
    assert unit.refs.size == 30
    assert unit.refs[20] - unit.refs[19] == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        unit.end_reference(5)
    with pytest.raises(ValueError):
        unit.jump_reference(3, 1e-9)


def test_absent_reference_runs_the_ring_from_power_on():
    unit = logic_core.Core(quiet(), None, seed=1, ref_period=1 / 275e6, stop_time=100e-9)
    events = [e for step in run(unit, 20) for e in step]
    assert {e.signal for e in events} == {"pre_clk"}
    rises = [e.time for e in events if e.value == 1]
    assert rises[-1] == pytest.approx(20 / 275e6, abs=2.1e-9)
    flag = model.watchdog(unit.loop.prescaled(), [])
    assert flag * 275e6 < 8


def test_lock_time_from_flags_of_the_logic():
    unit = logic_core.Core(quiet(), model.reference_train(REF, 300), seed=1)
    run(unit, 10)
    run(unit, 6, align=1, vf_preset=0)
    run(unit, 100, align=0, inj_en=1, cp_en=1, vf_preset=0)
    flags = np.zeros(unit.cycle + 1, dtype=bool)
    flags[60:] = True
    assert unit.lock_time(flags) == pytest.approx(unit.loop.records[60, model.R_START])
    assert unit.false_lock_cycles(flags) == 0
    flags[-1] = False
    assert unit.lock_time(flags) is None
    with pytest.raises(ValueError):
        unit.lock_time(flags[:-1])


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [dict(coarse=32), dict(trim=-1), dict(fup=1, fdn=1),
                                    dict(ring_en=0), dict(inj_en=2), dict(coarse=3.5),
                                    dict(cal_en=1, cp_en=1), dict(boost=None)])
def test_garbled_outputs_fail(change):
    unit = core()
    with pytest.raises(ValueError):
        unit.step(logic_core.RESET._replace(**change))


def test_core_without_reference_needs_a_stop_time():
    with pytest.raises(ValueError):
        logic_core.Core(quiet(), None, seed=1, ref_period=4e-9)
    with pytest.raises(ValueError):
        logic_core.Core(quiet(), model.reference_train(REF, 10), seed=1, trim_step=0.0)


# ----------------------------------------------------------------------------
# Cases of the logic bench
# ----------------------------------------------------------------------------

from tests.logic import cases  # noqa: E402


def test_case_file_reads():
    read = cases.read_cases()
    kinds = {case.kind for case in read}
    assert kinds == set(cases.KINDS)
    cold = [(c.parameters, c.ref_mhz) for c in read if c.kind == "cold"]
    assert sorted(cold) == sorted((s, r) for s in cases.SETS for r in (175, 250, 275))


@pytest.mark.parametrize("text", [
    'name = "a"\nkind = "warm"\nexpect = "lock"\nparameters = "tt"\nref_mhz = 250\nseed = 1',
    'name = "a"\nkind = "cold"\nexpect = "relock"\nparameters = "tt"\nref_mhz = 250\nseed = 1',
    'name = "a"\nkind = "cold"\nexpect = "lock"\nparameters = "sf"\nref_mhz = 250\nseed = 1',
    'name = "a"\nkind = "cold"\nexpect = "lock"\nparameters = "tt"\nref_mhz = 250\nsead = 1',
    'name = "a"\nkind = "cold"\nexpect = "lock"\nparameters = "tt"\nref_mhz = 250'])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text("[[case]]\n" + text + "\n")
    with pytest.raises(ValueError):
        cases.read_cases(path)


def results(first, second):
    read = [cases.Case("a", "cold", "lock", "tt", 250, 1),
            cases.Case("b", "cold", "lock", "ss", 175, 2),
            cases.Case("c", "loss_in_lock", "ref_lost", "tt", 250, 3)]
    found = [cases.Result("a", True, {"lock_time_us": first, "monitor_error_counts": 1.0}, []),
             cases.Result("b", False, {"lock_time_us": second, "monitor_error_counts": 0.0}, []),
             cases.Result("c", True, {"watchdog_refs": 6.5}, [])]
    return read, found


@pytest.mark.parametrize("first, second", [(2.0, 3.5), (3.5, 2.0)])
def test_rows_take_the_worst_in_either_order(first, second):
    figures = cases.rows(*results(first, second))
    assert figures == {"failures": 1, "lock_time_us": 3.5, "monitor_error_counts": 1.0,
                       "watchdog_refs": 6.5}


def test_rows_fail_on_a_cold_case_without_time():
    with pytest.raises(ValueError):
        cases.rows(*results(2.0, None))


def test_results_missing_or_garbled_fail(tmp_path):
    read, found = results(2.0, 3.0)
    for result in found:
        cases.write_result(tmp_path, result)
    assert cases.read_results(tmp_path, read) == found
    (tmp_path / "b.json").write_text("{")
    with pytest.raises(ValueError):
        cases.read_results(tmp_path, read)
    (tmp_path / "b.json").unlink()
    with pytest.raises(ValueError):
        cases.read_results(tmp_path, read)


def test_fallback_sets_reach_the_reference_range():
    for name in cases.SETS:
        table = cases.fallback(name).table()
        low = model.frequency(table, 0, model.FINE_MID)
        high = model.frequency(table, model.CODES - 1, model.FINE_MID)
        assert low < 16 * 175e6 and high > 16 * 275e6
