# ----------------------------------------------------------------------------
# pumpdeck.py : charge pump deck, programs and packet fit
# ----------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from cirmo import benchdeck, pump_measure, spice

REF_PERIOD     = 4e-9
EDGE           = 18e-12
WIN_RISE       = 0.5e-9
CONTROL_TIME   = 0.7e-9
SAMPLE_TIME    = 2.4e-9
MAX_STEP       = 5e-12
COLD_SHUNT     = 1e10
FIT_DRIFT_REFS = 2
FIT_WARMUP     = ("up", "down")
FIT_FOLDER     = "pump_fit"

# ----------------------------------------------------------------------------
# Bench circuit
# ----------------------------------------------------------------------------

CIRCUIT = benchdeck.DRIVERS + """
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias block, enabled, with vfine as its V-to-I input
Xbias vfine vdd vbn vfn vbp vdd vss bias
Cw1 vbn vss {cwire}
Cw2 vfn vss {cwire}
Cw3 vbp vss {cwire}

Xcp early late win cp_en boost fup fdn vf_preset vfine vbp vbn vdd vss cp
Xlpf vfine vss lpf
"""

SIGNALS = ("early", "late", "boost", "fup", "fdn", "cp_en", "vf_preset")


def source(name, levels, vdd):
    """PWL source for one control, changed CONTROL_TIME into each reference cycle."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = cycle * REF_PERIOD + CONTROL_TIME
            points.append((start, levels[cycle - 1]))
            points.append((start + EDGE, levels[cycle]))
    text = " ".join(f"{t:.6g} {vdd if bit else 0}" for t, bit in points)
    return [f"V{name} {name}_src 0 pwl({text})",
            f"X{name} {name}_src {name} vdd vss bench_drive"]


def deck(corner, program, start_level, method=None, max_step=MAX_STEP, charge_tolerance=None):
    """Deck for a list of per-cycle control dicts, vfine starting at start_level.

    A method, when given, is named in the options (spice.run runs a named trap
    again with gear if it stops on its time step). A charge tolerance, when
    given, is set as chgtol, so that the truncation error and not only
    max_step sets the step."""
    vdd = corner.vdd
    cycles = len(program)
    lines = [CIRCUIT,
             f"Vwin win_src 0 pulse(0 {vdd} {WIN_RISE:.6g} {EDGE:.6g} {EDGE:.6g}"
             f" {REF_PERIOD / 2 - EDGE:.6g} {REF_PERIOD:.6g})",
             "Xwin win_src win vdd vss bench_drive"]
    for name in SIGNALS:
        lines += source(name, [step[name] for step in program], vdd)
    if corner.temp < 0:
        # Below 0 C the off devices leave some inner nodes of the gates with too
        # little conductance for the operating point, so every node gets a shunt.
        # The shunts draw up to 1 nA from vfine through the stacks and the preset
        # divider, so the cold drift figure is an upper bound.
        lines.append(f".options rshunt={COLD_SHUNT:.3g}")
    if method is not None:
        lines.append(f".options method={method}")
    if charge_tolerance is not None:
        lines.append(f".options chgtol={charge_tolerance:.3g}")
    lines.append(f".ic v(vfine)={start_level} v(xlpf.mid)={start_level}")
    stop = cycles * REF_PERIOD

    # A 5 ps step gave packets within 2% of a 2 ps step at tt in a third of the
    # CPU; 10 ps stopped on its time step in the bias enable.
    lines.append(f".tran 1p {stop:.6g} 0 {max_step:.3g}")
    return "\n".join(lines), stop


# ----------------------------------------------------------------------------
# Programs
# ----------------------------------------------------------------------------

def cycle(direction=None, boost=0, enable=1, preset=0):
    """One reference cycle: direction 'up' or 'down' on early and late."""
    step = {"early": 0, "late": 0, "boost": boost, "fup": 0, "fdn": 0,
            "cp_en": enable, "vf_preset": preset}
    if direction == "up":
        step["late"] = 1
    elif direction == "down":
        step["early"] = 1
    return step


# Each gear is warmed up before its measured packets, because a leg that has
# been idle since the start needs more charge on its inner nodes than one used
# a cycle earlier.
PATTERN = ("up", "up", "down", "down", "up", "down")


def method(corner):
    """Integration method of a pump deck at a corner.

    Below 0 C trap stopped on its time step at the first acquisition packet
    (ff, node xbias.enb), so the cold decks run gear from the start. Gear read
    packets up to 1.6% off trap at tt. Trap is named at the other corners, so
    that spice.run can run gear when trap stops there."""
    return "gear" if corner.temp < 0 else "trap"


def samples(run, cycles):
    """vfine just before each falling edge of win."""
    return pump_measure.samples(run.data["time"], run.data["v(vfine)"], cycles,
                                REF_PERIOD, SAMPLE_TIME)


# ----------------------------------------------------------------------------
# Packet fit
# ----------------------------------------------------------------------------

class PumpFit(NamedTuple):
    acquisition_up: float
    acquisition_down: float
    tracking_up: float
    tracking_down: float


GEARS = {"tracking": 0, "acquisition": 1}


def fit_program():
    """Cycle from the operating point, drift cycles with the pump disabled, then
    each gear warmed up and its pattern measured, and one cycle to read the last."""
    program = [cycle(enable=0)]
    program += [cycle("up" if index % 2 else "down", enable=0)
                for index in range(FIT_DRIFT_REFS)]
    marks = []
    for gear, boost in GEARS.items():
        program += [cycle(direction, boost) for direction in FIT_WARMUP]
        for direction in PATTERN:
            marks.append((len(program), gear, direction))
            program.append(cycle(direction, boost))
    program.append(cycle(enable=0))
    return program, marks


def read_packets(level, marks, drift_refs=FIT_DRIFT_REFS):
    """Settled step of vfine per packet for each gear and direction, less the drift.

    level holds one sample a reference cycle, and the drift per cycle is taken
    from cycles 1 to 1 + drift_refs. A packet whose sign differs from its
    direction fails."""
    if level is None or marks is None:
        raise ValueError("samples or packet marks are missing")
    level = np.asarray(level, dtype=float)
    if level.ndim != 1 or not np.all(np.isfinite(level)):
        raise ValueError("samples must be a finite 1-D array")
    if drift_refs < 1:
        raise ValueError(f"a drift over {drift_refs} cycles has no value")
    if not marks:
        raise ValueError("no packet is marked")
    last = max(1 + drift_refs, max(index for index, _, _ in marks) + 1)
    if last >= level.size:
        raise ValueError(f"{level.size} samples do not reach cycle {last}")

    drift = (level[1 + drift_refs] - level[1]) / drift_refs
    steps = {}
    for index, gear, direction in marks:
        if gear not in GEARS or direction not in ("up", "down"):
            raise ValueError(f"packet mark {gear!r} {direction!r} is not a gear and direction")
        steps.setdefault((gear, direction), []).append(level[index + 1] - level[index] - drift)

    sizes = {}
    for gear in GEARS:
        for direction in ("up", "down"):
            if (gear, direction) not in steps:
                raise ValueError(f"no {gear} {direction} packet is marked")
            size = float(np.mean(steps[(gear, direction)]))
            if size == 0 or (size > 0) != (direction == "up"):
                raise spice.SimulationError(f"{gear} {direction} packet moved vfine by "
                                            f"{size * 1e3:.4f} mV")
            sizes[f"{gear}_{direction}"] = size
    return PumpFit(**sizes)


def measure_packets(corner, vfine=0.35):
    """Packet sizes of both gears at one fine level, from one short run."""
    program, marks = fit_program()
    body, stop = deck(corner, program, vfine, method(corner))
    name = f"{FIT_FOLDER}/packets_{int(round(vfine * 100)):03d}"
    run = spice.run(corner, name, body, tstop=stop, save=["v(vfine)"])
    return read_packets(samples(run, len(program)), marks)
