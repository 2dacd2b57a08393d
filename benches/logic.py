# ----------------------------------------------------------------------------
# logic.py : cirmo_ctrl in Icarus around the loop model
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

from cirmo import spice, sweep
from cirmo.spice import ROOT
from tests.logic import cases

TOP    = "cirmo_ctrl"
MODULE = "tests.logic.bench_cirmo_ctrl"
RTL    = ROOT / "rtl"


def work_folder():
    """$SIGNOFF_OUT, else $SIGNOFF_DIR, else the current directory; never the repository's sources.

    The folder must not lie inside the repository other than under build/."""
    folder = Path(os.environ.get("SIGNOFF_OUT") or os.environ.get("SIGNOFF_DIR") or Path.cwd())
    folder = folder.resolve()
    inside = folder == ROOT or ROOT in folder.parents
    if inside and not (ROOT / "build" in folder.parents or folder == ROOT / "build"):
        raise spice.SimulationError(f"{folder} is inside the repository; run the bench from a "
                                    "work folder or set SIGNOFF_OUT")
    folder = folder / "logic"
    (folder / "results").mkdir(parents=True, exist_ok=True)
    return folder


def rtl_problems(folder):
    """Lint and synthesis problems from the RTL's own check, as lines."""
    from cirmo import rtl_checks

    work = folder / "rtl_checks"
    work.mkdir(parents=True, exist_ok=True)
    try:
        summary = rtl_checks.check(work=work)
    except ValueError as error:
        lines = [line for line in str(error).splitlines() if line.strip()]
        (folder / "rtl_checks.log").write_text(str(error) + "\n")
        return lines[-5:] or ["the RTL check failed without a message"]
    (folder / "rtl_checks.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in summary.items()))
    return []


def simulate(folder, chosen):
    from cocotb_tools.runner import get_runner

    sources = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise spice.SimulationError(f"rtl/{TOP}.sv is missing")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise spice.SimulationError(f"the Icarus build failed ({error}); see "
                                    f"{folder / 'build.log'}") from None
    environment = {"CIRMO_LOGIC_RESULTS": str(folder / "results"),
                   "CIRMO_LOGIC_CASES": str(cases.CASES),
                   "CIRMO_LOGIC_ONLY": ",".join(case.name for case in chosen),
                   "NUMBA_CACHE_DIR": str(folder / "numba")}
    if os.environ.get("CIRMO_LOGIC_SETS"):
        environment["CIRMO_LOGIC_SETS"] = os.environ["CIRMO_LOGIC_SETS"]
    for case in chosen:
        stale = folder / "results" / f"{case.name}.json"
        stale.unlink(missing_ok=True)
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                test_dir=folder, extra_env=environment, log_file=folder / "test.log",
                results_xml=str(folder / "results.xml"), timescale=("1ns", "1ps"))


def line(case, result):
    state = "passed" if result.passed else "FAILED"
    shown = ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                      for name, value in result.figures.items())
    notes = "; ".join(result.notes)
    return f"logic: {case.name} {state}: {shown}" + (f" ({notes})" if notes else "")


def main():
    folder = work_folder()
    every = cases.read_cases()
    only = [name for name in os.environ.get("CIRMO_LOGIC_ONLY", "").split(",") if name]
    chosen = [case for case in every if not only or case.name in only]
    if not chosen:
        raise ValueError(f"no case named {only}")
    for name in cases.SETS:
        _, source = cases.parameter_set(name, os.environ.get("CIRMO_LOGIC_SETS") or None)
        print(f"logic: set {name} from {source or 'the fallback in tests/logic/cases.py, since '}"
              f"{'' if source else f'tests/cases/model_{name}.toml is missing'}",
              file=sys.stderr, flush=True)
    begin = sweep.child_cpu()
    problems = rtl_problems(folder)
    simulate(folder, chosen)
    results = cases.read_results(folder / "results", chosen)
    for case, result in zip(chosen, results):
        print(line(case, result), file=sys.stderr, flush=True)
    figures = cases.rows(chosen, results)
    for name, reason in (("monitor_error_counts", "no case read the monitor in lock"),
                         ("watchdog_refs", "no reference-loss case reached its loss")):
        if name not in figures:
            print(f"logic: {name} is not printed, because {reason}", file=sys.stderr,
                  flush=True)
    if problems:
        figures["failures"] += 1
        print("logic: lint or synthesis problem: " + " | ".join(problems), file=sys.stderr)
    print(f"logic: CPU {sweep.child_cpu() - begin:.1f} s in Icarus and the checks",
          file=sys.stderr, flush=True)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
