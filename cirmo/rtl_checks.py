# ----------------------------------------------------------------------------
# rtl_checks.py : lint, synthesis and Icarus runs of the control logic
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
RTL     = ROOT / "rtl"
TOP     = "cirmo_ctrl"

# bits of the reset testbench's output vector, from bit 0 up
OUTPUT_BITS = (["search_fail", "ref_lost", "locked", "pready"]
               + [f"prdata[{bit}]" for bit in range(8)]
               + ["cal_en", "vf_preset", "fdn", "fup", "boost", "cp_en", "align", "inj_en",
                  "ring_en"]
               + [f"trim[{bit}]" for bit in range(5)]
               + [f"coarse[{bit}]" for bit in range(5)])
OUTPUTS = len(OUTPUT_BITS)

# reset testbench scenarios, each a run of its own from power-up
RESET_TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
RESET_SCENARIOS = ("all_running", "ref_first", "pre_first", "pclk_first",
                   "ref_absent_in_reset", "pre_absent_in_reset", "pclk_absent_in_reset",
                   "ref_absent", "short_pulse", "mid_run", "mid_run_ref_stopped")

SCENARIO_LINE = re.compile(r"^scenario (\w+) resets (\d+) checks (\d+) differ (\d+) "
                           r"unknown ([01]+)$")


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def sources(folder=RTL, top=TOP):
    """The .sv files of a folder, in name order; the top must have its own file."""
    folder = Path(folder)
    files = sorted(folder.glob("*.sv"))
    if not files:
        raise ValueError(f"no .sv files in {folder}")
    if folder / f"{top}.sv" not in files:
        raise ValueError(f"{folder} has no {top}.sv")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ValueError(f"{name} is not installed")
    return path


def run(command, cwd=None, env=None):
    done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def failure(name, returncode, text, reason, most=40):
    """The tool's lines in an error; a long log keeps its flagged lines and its end."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) > most:
        flagged = [line for line in lines[:-10] if re.search(r"error|warning", line, re.I)]
        lines = flagged + ["..."] + lines[-10:]
    joined = "\n".join(lines)
    return ValueError(f"{name} {reason} (exit {returncode}):\n{joined}")


# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

def lint(folder=RTL, top=TOP):
    """verilator --lint-only -Wall; any warning, error or unknown line fails."""
    files = sources(folder, top)
    command = [tool("verilator"), "--lint-only", "-Wall", "--top-module", top,
               *map(str, files)]
    returncode, text = run(command)
    lines = [line for line in text.splitlines() if line.strip()]
    flagged = [line for line in lines if line.startswith("%")]
    # Verilator 5 closes with a report of lines that begin with "- "
    unknown = [line for line in lines if not line.startswith(("%", "-", " "))]
    if returncode != 0 or flagged:
        raise failure("verilator", returncode, text, "reported problems")
    if unknown:
        raise failure("verilator", returncode, text, "printed lines it does not print on a "
                      "clean run")
    return {"lint_warnings": 0, "files": len(files)}


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def synthesis(folder=RTL, top=TOP):
    """Yosys generic synthesis through its built-in slang front end.

    Any warning, a latch, a failed check or a missing statistics block fails."""
    files = sources(folder, top)
    script = (f"read_slang {' '.join(str(f) for f in files)} --top {top}; "
              f"synth -top {top}; check -assert; stat")
    # abc writes its scratch files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    returncode, text = run([tool("yosys"), "-p", script], cwd="/tmp", env=env)
    if returncode != 0:
        raise failure("yosys", returncode, text, "failed")

    # abc prints this of the flop-free logic that yosys hands it, no design problem
    warnings = [line for line in text.splitlines() if re.search(r"\bwarning\b", line, re.I)
                and not re.search(r"\b0 warnings\b", line)
                and not line.startswith("ABC: Warning: The network is combinational")]
    if warnings:
        raise ValueError("yosys warned:\n" + "\n".join(warnings))
    built = re.findall(r"Build succeeded: (\d+) errors, (\d+) warnings", text)
    if built != [("0", "0")]:
        raise failure("yosys", returncode, text, "has no clean slang build line")
    problems = re.findall(r"Found and reported (\d+) problems", text)
    if not problems or any(count != "0" for count in problems):
        raise failure("yosys", returncode, text, "check found problems")

    blocks = text.split(f"=== {top} ===")
    if len(blocks) < 2:
        raise failure("yosys", returncode, text, "printed no statistics")
    last = blocks[-1]
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", last, re.M)
    if cells is None:
        raise failure("yosys", returncode, text, "printed no cell count")
    kinds = {name: int(count) for count, name in
             re.findall(r"^\s*(\d+)\s+(\$_\w+_)\s*$", last, re.M)}
    latches = {name: count for name, count in kinds.items() if "DLATCH" in name
               or "SR_" in name}
    if latches:
        raise ValueError(f"yosys inferred latches: {latches}")
    flops = sum(count for name, count in kinds.items() if "DFF" in name)
    if flops == 0:
        raise failure("yosys", returncode, text, "found no flops")
    return {"cells": int(cells.group(1)), "flops": flops}


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def icarus_build(output, folder=RTL, top=TOP, testbench=None):
    """iverilog -g2012 of the RTL, with a testbench when given; any message fails.

    A testbench's top module is named after its file."""
    files = [*map(str, sources(folder, top))]
    command = [tool("iverilog"), "-g2012", "-o", str(output)]
    if testbench is None:
        command += ["-s", top]
    else:
        command += ["-s", Path(testbench).stem]
        files.insert(0, str(testbench))
    returncode, text = run(command + files)
    if returncode != 0 or text.strip():
        raise failure("iverilog", returncode, text, "did not compile cleanly")
    return Path(output)


def icarus_run(compiled, *plusargs):
    returncode, text = run([tool("vvp"), "-n", str(compiled), *plusargs])
    if returncode != 0:
        raise failure("vvp", returncode, text, "failed")
    return text


# ----------------------------------------------------------------------------
# Reset testbench log
# ----------------------------------------------------------------------------

def reset_result(text, scenario):
    """Unknown output bits (a set of indices) of one scenario's log.

    The log must hold exactly the scenario line of that scenario, with at least
    one reset and one check, and the closing line; any other line fails except
    the testbench's own notes."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = []
    done = 0
    for line in lines:
        match = SCENARIO_LINE.match(line)
        if match:
            found.append(match)
        elif line == "done":
            done += 1
        elif not (line.startswith("note ") or "$finish called" in line):
            raise ValueError(f"scenario {scenario}: unexpected line {line!r}")
    if len(found) != 1 or done != 1:
        raise ValueError(f"scenario {scenario}: {len(found)} result lines and {done} closing "
                         f"lines, expected one of each")
    name, resets, checks, differ, unknown = found[0].groups()
    if name != scenario:
        raise ValueError(f"scenario {scenario}: the log is of scenario {name}")
    if len(unknown) != OUTPUTS:
        raise ValueError(f"scenario {scenario}: {len(unknown)} output bits, expected {OUTPUTS}")
    if int(resets) < 1 or int(checks) < 1:
        raise ValueError(f"scenario {scenario}: {resets} resets and {checks} checks")
    bits = {OUTPUTS - 1 - index for index, flag in enumerate(unknown) if flag == "1"}
    return {"bits": bits, "resets": int(resets), "checks": int(checks),
            "differ": int(differ)}


def reset_test(folder, work, scenarios=RESET_SCENARIOS, testbench=RESET_TESTBENCH):
    """Every scenario of the reset testbench; returns the results by scenario."""
    compiled = icarus_build(Path(work) / "reset_tb.vvp", folder, TOP, testbench)
    return {name: reset_result(icarus_run(compiled, f"+scenario={name}"), name)
            for name in scenarios}


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def check(folder=RTL, top=TOP, work="/tmp"):
    """Lint, synthesis and a clean Icarus build; a small summary."""
    summary = {}
    summary.update(lint(folder, top))
    summary.update(synthesis(folder, top))
    icarus_build(Path(work) / f"{top}.vvp", folder, top)
    summary["icarus"] = "clean"
    return summary
