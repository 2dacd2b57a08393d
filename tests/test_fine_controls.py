# ----------------------------------------------------------------------------
# test_fine_controls.py : fine-step controls from the sequencer's testbench
# ----------------------------------------------------------------------------
import pytest

from cirmo import fine_controls, rtl_checks
from cirmo.spice import ROOT

CLOSING = "fine_controls_tb.sv:93: $finish called at 1947000 (1ps)"


def line(number, state=3, cp_en=0, boost=1, fup=0, fdn=0, vf_preset=0, cal_en=0):
    return (f"cycle {number} state {state} cp_en {cp_en} boost {boost} fup {fup} fdn {fdn} "
            f"vf_preset {vf_preset} cal_en {cal_en}")


def log(cycles=20, up=(6, 5), down=(14, 4), finish=True, cp_en=0):
    """A fine step: preset until the up burst, then an up and a down burst."""
    lines = []
    for number in range(cycles):
        fup = int(up is not None and up[0] <= number < sum(up))
        fdn = int(down is not None and down[0] <= number < sum(down))
        enable = cp_en and (fup or fdn)
        lines.append(line(number, state=3 if number >= 6 else 2, cp_en=enable, fup=fup,
                          fdn=fdn, vf_preset=int(number < 6), cal_en=int(6 <= number < 12)))
    if finish:
        lines.append(f"finished after {cycles} cycles")
    lines.append(CLOSING)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_log_of_a_known_answer():
    text = "\n".join([line(0, state=0, vf_preset=1),
                      line(1, state=3, cp_en=1, boost=1, fup=1, cal_en=1),
                      line(2, state=3, cp_en=0, boost=0, fdn=1),
                      "finished after 3 cycles", CLOSING])
    assert fine_controls.parse(text) == [
        {"early": 0, "late": 0, "boost": 1, "fup": 0, "fdn": 0, "cp_en": 0, "vf_preset": 1},
        {"early": 0, "late": 0, "boost": 1, "fup": 1, "fdn": 0, "cp_en": 1, "vf_preset": 0},
        {"early": 0, "late": 0, "boost": 0, "fup": 0, "fdn": 1, "cp_en": 0, "vf_preset": 0},
    ]


def test_log_dicts_have_the_deck_keys():
    from cirmo import pumpdeck

    controls = fine_controls.parse(log())
    assert all(step.keys() == pumpdeck.cycle().keys() for step in controls)


@pytest.mark.parametrize("case", ["unknown", "field", "word", "gap", "finish", "count",
                                  "after", "stopped", "empty", "missing"])
def test_garbled_log_fails(case):
    lines = log().splitlines()
    if case == "unknown":
        lines[3] = lines[3].replace("fup 0", "fup x")
    elif case == "field":
        lines[3] = lines[3].replace(" cal_en 0", "")
    elif case == "word":
        lines[3] = lines[3].replace("cp_en", "cp_on")
    elif case == "gap":
        del lines[3]
    elif case == "finish":
        lines = [text for text in lines if not text.startswith("finished")]
    elif case == "count":
        lines[-2] = "finished after 19 cycles"
    elif case == "after":
        lines.insert(-1, line(20))
    elif case == "stopped":
        lines[-2] = "stopped after 20 cycles, still in state 3"
    elif case == "empty":
        lines = ["finished after 0 cycles"]
    text = None if case == "missing" else "\n".join(lines)
    with pytest.raises(ValueError):
        fine_controls.parse(text)


def test_bursts_of_a_log():
    controls = fine_controls.parse(log())
    assert fine_controls.bursts(controls) == [(6, 5, "up"), (14, 4, "down")]


@pytest.mark.parametrize("up, down", [((6, 5), None), (None, (14, 4)), (None, None)])
def test_log_without_a_burst_in_each_direction_fails(up, down):
    controls = fine_controls.parse(log(up=up, down=down))
    with pytest.raises(ValueError, match="burst"):
        fine_controls.bursts(controls)
    with pytest.raises(ValueError, match="burst"):
        fine_controls.splice(controls)


def test_both_requests_in_one_cycle_fail():
    controls = fine_controls.parse(log(up=(6, 5), down=(10, 4)))
    with pytest.raises(ValueError, match="both high in cycle 10"):
        fine_controls.bursts(controls)


# ----------------------------------------------------------------------------
# Splice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cp_en", [0, 1])
def test_splice_keeps_the_logged_controls(cp_en):
    controls = fine_controls.parse(log(cp_en=cp_en))
    spliced = fine_controls.splice(controls)
    assert spliced.logged == [4, 5, 6, 7, 8, 9, 12, 13, 14, 15, 16, 17]
    assert spliced.requests == [None, None, "up", "up", "up", "up",
                                None, None, "down", "down", "down", "down"]
    for step, logged in zip(spliced.cycles, spliced.logged):
        for name in ("boost", "fup", "fdn", "cp_en", "vf_preset"):
            assert step[name] == controls[logged][name]
    assert [step["cp_en"] for step in spliced.cycles] == [0, 0] + [cp_en] * 4 + [0, 0] \
        + [cp_en] * 4
    assert [step["vf_preset"] for step in spliced.cycles] == [1, 1] + [0] * 10


def test_splice_sets_the_decisions():
    spliced = fine_controls.splice(fine_controls.parse(log()))
    early = [step["early"] for step in spliced.cycles]
    late = [step["late"] for step in spliced.cycles]

    # opposite to each request, alternating outside the bursts
    assert early == [1, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    assert late == [1 - value for value in early]


def test_splice_leaves_the_log_alone():
    controls = fine_controls.parse(log())
    before = [dict(step) for step in controls]
    fine_controls.splice(controls)
    assert controls == before


def test_splice_of_a_down_burst_first():
    controls = fine_controls.parse(log(up=(14, 4), down=(6, 5)))
    spliced = fine_controls.splice(controls)
    assert spliced.requests[2] == "down" and spliced.requests[8] == "up"
    assert spliced.logged[:2] == [4, 5]


@pytest.mark.parametrize("up, cycles", [((1, 5), 20), ((6, 5), 16)])
def test_splice_without_room_fails(up, cycles):
    controls = fine_controls.parse(log(cycles=cycles, up=up, down=(13, 4)))
    with pytest.raises(ValueError, match="no room"):
        fine_controls.splice(controls)


# ----------------------------------------------------------------------------
# Testbench run
# ----------------------------------------------------------------------------

def test_work_folder_is_never_the_sources(tmp_path, monkeypatch):
    with pytest.raises(ValueError, match="sources"):
        fine_controls.work_folder(ROOT)
    with pytest.raises(ValueError, match="sources"):
        fine_controls.work_folder(ROOT / "benches")
    assert fine_controls.work_folder(tmp_path) == tmp_path / fine_controls.FOLDER
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert fine_controls.work_folder() == tmp_path / "run" / fine_controls.FOLDER
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.chdir(tmp_path)
    assert fine_controls.work_folder() == tmp_path / fine_controls.FOLDER


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match="iverilog"):
        fine_controls.sequencer_controls(tmp_path)


def test_failed_build_fails(tmp_path):
    broken = tmp_path / "fine_controls_tb.sv"
    broken.write_text(fine_controls.TESTBENCH.read_text().replace("endmodule", ""))
    with pytest.raises(ValueError, match="iverilog"):
        fine_controls.run_testbench(tmp_path, testbench=broken)


def test_shipped_logic_gives_both_bursts(tmp_path):
    controls = fine_controls.sequencer_controls(tmp_path)
    assert [(length, direction) for _, length, direction in fine_controls.bursts(controls)] \
        == [(24, "up"), (22, "down")]
    assert (tmp_path / fine_controls.FOLDER / "fine_controls.log").is_file()
    assert fine_controls.parse(rtl_checks.icarus_run(
        tmp_path / fine_controls.FOLDER / "fine_controls_tb.vvp")) == controls
