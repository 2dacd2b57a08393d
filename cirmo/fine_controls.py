# ----------------------------------------------------------------------------
# fine_controls.py : pump controls of the sequencer's fine step
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path
from typing import NamedTuple

from cirmo import rtl_checks
from cirmo.spice import ROOT

TESTBENCH = ROOT / "benches" / "fine_controls_tb.sv"
FOLDER    = "fine_controls"
BEFORE    = 2
FIRST     = 4

LINE     = re.compile(r"^cycle (\d+) state (\d+) cp_en ([01]) boost ([01]) fup ([01]) "
                      r"fdn ([01]) vf_preset ([01]) cal_en ([01])$")
FINISHED = re.compile(r"^finished after (\d+) cycles$")
CLOSING  = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")

# ----------------------------------------------------------------------------
# Testbench run
# ----------------------------------------------------------------------------

def work_folder(folder=None):
    """folder, else $SIGNOFF_DIR, else the current directory, with the run's
    own folder below it; never the repository's sources."""
    base = Path(folder or os.environ.get("SIGNOFF_DIR") or Path.cwd()).resolve()
    inside = base == ROOT or ROOT in base.parents
    if inside and not (base == ROOT / "build" or ROOT / "build" in base.parents):
        raise ValueError(f"{base} is inside the repository's sources; run from a work folder")
    work = base / FOLDER
    work.mkdir(parents=True, exist_ok=True)
    return work


def run_testbench(folder=None, rtl=rtl_checks.RTL, testbench=TESTBENCH):
    """The testbench's log, compiled and run with the RTL in the work folder."""
    work = work_folder(folder)
    compiled = rtl_checks.icarus_build(work / "fine_controls_tb.vvp", rtl, rtl_checks.TOP,
                                       testbench)
    text = rtl_checks.icarus_run(compiled)
    (work / "fine_controls.log").write_text(text)
    return text


def sequencer_controls(folder=None):
    """Per-cycle pump controls of the shipped logic up to the end of its fine step."""
    controls = parse(run_testbench(folder))
    bursts(controls)
    return controls


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def parse(text):
    """Control dicts of the log, one a reference cycle, with early and late low.

    Every line must be a cycle line, numbered from 0 on, or the finish line
    with the count of cycles, or Icarus's closing line."""
    if text is None:
        raise ValueError("the testbench log is missing")
    controls = []
    finished = None
    for line in (line.strip() for line in text.splitlines()):
        if not line or CLOSING.match(line):
            continue
        match = LINE.match(line)
        if match and finished is None:
            number, _, cp_en, boost, fup, fdn, vf_preset, _ = map(int, match.groups())
            if number != len(controls):
                raise ValueError(f"cycle {number} follows {len(controls)} cycles")
            controls.append({"early": 0, "late": 0, "boost": boost, "fup": fup, "fdn": fdn,
                             "cp_en": cp_en, "vf_preset": vf_preset})
            continue
        match = FINISHED.match(line)
        if match and finished is None:
            finished = int(match.group(1))
            continue
        raise ValueError(f"testbench line {line!r} is not a cycle or finish line")
    if finished is None:
        raise ValueError(f"the testbench did not finish ({len(controls)} cycles logged)")
    if finished != len(controls) or not controls:
        raise ValueError(f"the testbench finished after {finished} cycles and logged "
                         f"{len(controls)}")
    return controls


def bursts(controls):
    """(first cycle, length, direction) of every run of fup or fdn.

    A cycle with both requests, or a log without a burst in each direction,
    fails."""
    found = []
    for index, step in enumerate(controls):
        if step["fup"] and step["fdn"]:
            raise ValueError(f"fup and fdn are both high in cycle {index}")
        direction = "up" if step["fup"] else "down" if step["fdn"] else None
        if direction is None:
            continue
        if found and found[-1][2] == direction and sum(found[-1][:2]) == index:
            first, length, _ = found[-1]
            found[-1] = (first, length + 1, direction)
        else:
            found.append((index, 1, direction))
    for direction in ("up", "down"):
        if not any(burst[2] == direction for burst in found):
            raise ValueError(f"the fine step logged no {direction} burst")
    return found


# ----------------------------------------------------------------------------
# Splice
# ----------------------------------------------------------------------------

class Splice(NamedTuple):
    cycles: list
    requests: list
    logged: list


def splice(controls, before=BEFORE, first=FIRST):
    """Cycles around the first up and the first down burst, in log order.

    Each window holds the before cycles ahead of the burst and its first
    cycles with the logged controls. In a request cycle early and late give
    the decision opposite to the request; in the others they alternate, as
    the trim search's decisions would. Returns the cycles, the request of
    each (None outside a burst) and its cycle in the log."""
    found = bursts(controls)
    starts = sorted(next(index for index, _, direction in found if direction == wanted)
                    for wanted in ("up", "down"))
    cycles, requests, logged = [], [], []
    others = 0
    for start in starts:
        if start < before or start + first > len(controls):
            raise ValueError(f"the burst at cycle {start} leaves no room for its window")
        for index in range(start - before, start + first):
            step = dict(controls[index])
            request = "up" if step["fup"] else "down" if step["fdn"] else None
            if request is None:
                down = others % 2 == 0
                others += 1
            else:
                down = request == "up"
            step.update(early=int(down), late=int(not down))
            cycles.append(step)
            requests.append(request)
            logged.append(index)
    return Splice(cycles, requests, logged)
