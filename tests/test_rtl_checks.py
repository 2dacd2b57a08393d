# ----------------------------------------------------------------------------
# test_rtl_checks.py : lint, synthesis and Icarus checks of the control logic
# ----------------------------------------------------------------------------
import shutil
import subprocess

import pytest

from cirmo import rtl_checks

SEQUENCE_TESTBENCH = rtl_checks.ROOT / "tests" / "logic" / "sequence_tb.sv"
FINE_TESTBENCH     = rtl_checks.ROOT / "tests" / "logic" / "fine_step_tb.sv"
CAPTURE_TESTBENCH  = rtl_checks.ROOT / "tests" / "logic" / "capture_tb.sv"
WIDTH = rtl_checks.OUTPUTS


def copy_rtl(folder):
    for source in rtl_checks.sources():
        shutil.copy(source, folder / source.name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise AssertionError(f"{old!r} is not in {path.name}")
    path.write_text(text.replace(old, new, 1))


def log(name="all_running", resets=1, checks=100, differ=0, unknown="0" * WIDTH,
        closing=True):
    lines = ["note no lock within 10 reference cycles",
             f"scenario {name} resets {resets} checks {checks} differ {differ} "
             f"unknown {unknown}"]
    if closing:
        lines.append("done")
    lines.append("reset_tb.sv:300: $finish called at 2041000 (1ps)")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# The product
# ----------------------------------------------------------------------------

def test_product_is_clean(tmp_path):
    summary = rtl_checks.check(work=tmp_path)
    assert summary["lint_warnings"] == 0
    assert summary["icarus"] == "clean"
    assert summary["files"] == len(rtl_checks.sources())
    assert 1000 < summary["cells"] < 20000
    assert 300 < summary["flops"] < summary["cells"]


def test_product_has_no_unknown_output_after_reset(tmp_path):
    results = rtl_checks.reset_test(rtl_checks.RTL, tmp_path)
    assert set(results) == set(rtl_checks.RESET_SCENARIOS)
    for name, result in results.items():
        assert result["bits"] == set(), name
        assert result["differ"] == 0, name
    assert results["mid_run"]["resets"] == 4
    assert results["mid_run_ref_stopped"]["resets"] == 2


def test_sequence_testbench_passes(tmp_path):
    compiled = rtl_checks.icarus_build(tmp_path / "sequence.vvp",
                                       testbench=SEQUENCE_TESTBENCH)
    text = rtl_checks.icarus_run(compiled)
    assert "failures = 0" in text
    assert "FAIL" not in text
    assert text.count("ok   ") == 16


def test_decisions_are_taken_on_the_falling_edge(tmp_path):
    compiled = rtl_checks.icarus_build(tmp_path / "capture.vvp", testbench=CAPTURE_TESTBENCH)
    text = rtl_checks.icarus_run(compiled)
    assert "failures = 0" in text
    assert "FAIL" not in text
    assert text.count("ok   ") == 6


def test_fine_step_rounds_half_to_even(tmp_path):
    compiled = rtl_checks.icarus_build(tmp_path / "fine.vvp", testbench=FINE_TESTBENCH)
    text = rtl_checks.icarus_run(compiled)
    assert "ok   burst 1: 22 pulses, up 0" in text
    assert "failures = 0" in text
    assert "FAIL" not in text


# ----------------------------------------------------------------------------
# Broken copies
# ----------------------------------------------------------------------------

def test_width_slip_fails_lint(tmp_path):
    folder = copy_rtl(tmp_path)
    edit(folder / "cirmo_trim.sv", "timer_q + 4'd1", "timer_q + 5'd1")
    with pytest.raises(ValueError, match="WIDTH"):
        rtl_checks.lint(folder)


def test_latch_fails_lint_and_synthesis(tmp_path):
    folder = copy_rtl(tmp_path)
    edit(folder / "cirmo_regs.sv", "default:   read_value = 8'd0;", "")
    with pytest.raises(ValueError, match="LATCH"):
        rtl_checks.lint(folder)
    with pytest.raises(ValueError, match="yosys"):
        rtl_checks.synthesis(folder)


def test_syntax_error_fails_every_tool(tmp_path):
    folder = copy_rtl(tmp_path)
    edit(folder / "cirmo_sync.sv", "out_sync_q  <= meta_sync_q;", "out_sync_q  <= ;")
    with pytest.raises(ValueError, match="verilator"):
        rtl_checks.lint(folder)
    with pytest.raises(ValueError, match="yosys"):
        rtl_checks.synthesis(folder)
    with pytest.raises(ValueError, match="iverilog"):
        rtl_checks.icarus_build(tmp_path / "x.vvp", folder)


def test_flop_without_reset_fails_the_reset_test(tmp_path):
    folder = tmp_path / "rtl"
    folder.mkdir()
    copy_rtl(folder)
    edit(folder / "cirmo_sequencer.sv", "coarse_q        <= MIDDLE;\n", "")
    results = rtl_checks.reset_test(folder, tmp_path, scenarios=("all_running",))
    bits = results["all_running"]["bits"]
    assert {rtl_checks.OUTPUT_BITS[bit] for bit in bits} == {f"coarse[{bit}]"
                                                            for bit in range(5)}


def test_missing_top_and_empty_folder_fail(tmp_path):
    with pytest.raises(ValueError, match="no .sv files"):
        rtl_checks.sources(tmp_path)
    (tmp_path / "cirmo_sync.sv").write_text("module cirmo_sync; endmodule\n")
    with pytest.raises(ValueError, match="cirmo_ctrl.sv"):
        rtl_checks.sources(tmp_path)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(rtl_checks.shutil, "which", lambda name: None)
    for check in (rtl_checks.lint, rtl_checks.synthesis):
        with pytest.raises(ValueError, match="not installed"):
            check()


def test_unknown_verilator_line_fails(monkeypatch):
    def fake(command, cwd=None, env=None):
        return 0, "something else entirely\n"
    monkeypatch.setattr(rtl_checks, "run", fake)
    with pytest.raises(ValueError, match="does not print"):
        rtl_checks.lint()


def test_yosys_log_without_statistics_fails(monkeypatch):
    def fake(command, cwd=None, env=None):
        return 0, ("Build succeeded: 0 errors, 0 warnings\n"
                   "Found and reported 0 problems.\n")
    monkeypatch.setattr(rtl_checks, "run", fake)
    with pytest.raises(ValueError, match="statistics"):
        rtl_checks.synthesis()


def test_yosys_latch_in_statistics_fails(monkeypatch):
    def fake(command, cwd=None, env=None):
        return 0, ("Build succeeded: 0 errors, 0 warnings\n"
                   "Found and reported 0 problems.\n=== cirmo_ctrl ===\n"
                   "      120 cells\n       100   $_AND_\n        12   $_DFF_PN0_\n"
                   "         8   $_DLATCH_P_\n")
    monkeypatch.setattr(rtl_checks, "run", fake)
    with pytest.raises(ValueError, match="latches"):
        rtl_checks.synthesis()


def test_yosys_statistics_are_read(monkeypatch):
    def fake(command, cwd=None, env=None):
        return 0, ("Build succeeded: 0 errors, 0 warnings\n"
                   "Found and reported 0 problems.\n=== cirmo_ctrl ===\n"
                   "      120 cells\n       100   $_AND_\n        12   $_DFF_PN0_\n"
                   "         8   $_DFFE_PN1P_\n")
    monkeypatch.setattr(rtl_checks, "run", fake)
    assert rtl_checks.synthesis() == {"cells": 120, "flops": 20}


# ----------------------------------------------------------------------------
# Reset log
# ----------------------------------------------------------------------------

def test_reset_log_bits_are_counted_from_bit_zero():
    unknown = "1" + "0" * (WIDTH - 3) + "10"
    result = rtl_checks.reset_result(log(unknown=unknown), "all_running")
    assert result["bits"] == {1, WIDTH - 1}
    assert rtl_checks.OUTPUT_BITS[1] == "ref_lost"
    assert rtl_checks.OUTPUT_BITS[WIDTH - 1] == "coarse[4]"
    assert result["resets"] == 1 and result["checks"] == 100


@pytest.mark.parametrize("text", [
    log(closing=False),
    log(name="ref_first"),
    log(unknown="0" * (WIDTH - 1)),
    log(checks=0),
    log(resets=0),
    log() + "\nVVP ERROR: %cmp/u operand width mismatch",
    log() + "\n" + log().splitlines()[1],
    "",
])
def test_garbled_reset_log_fails(text):
    with pytest.raises(ValueError):
        rtl_checks.reset_result(text, "all_running")


def test_failed_vvp_fails(tmp_path):
    with pytest.raises(ValueError, match="vvp"):
        rtl_checks.icarus_run(tmp_path / "missing.vvp")


def test_reset_bench_prints_its_figure():
    done = subprocess.run([rtl_checks.ROOT / ".venv" / "bin" / "python", "-m",
                           "benches.logic_reset"], cwd=rtl_checks.ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["unknown_outputs = 0"]
    assert done.stderr.count("logic_reset: ") == len(rtl_checks.RESET_SCENARIOS) + 1
