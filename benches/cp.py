# ----------------------------------------------------------------------------
# cp.py : charge pump packet size, preset and leakage
# ----------------------------------------------------------------------------
import sys

from cirmo import benchdeck, pump_measure, spice

REF_PERIOD   = 4e-9
EDGE         = 18e-12
WIN_RISE     = 0.5e-9
CONTROL_TIME = 0.7e-9
SAMPLE_TIME  = 2.4e-9
LEVELS       = (0.20, 0.35, 0.50)
MID_LEVEL    = 0.35
MAX_STEP     = 5e-12
PRESET_START = 0.20
PRESET_REFS  = 60
HOLD_REFS    = 3
DRIFT_REFS   = 4
COLD_SHUNT   = 1e10
TAIL_REFS    = 2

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


def deck(corner, program, start_level):
    """Deck for a list of per-cycle control dicts, vfine starting at start_level."""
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
    lines.append(f".ic v(vfine)={start_level} v(xlpf.mid)={start_level}")
    stop = cycles * REF_PERIOD

    # A 5 ps step gave packets within 2% of a 2 ps step at tt in a third of the
    # CPU; 10 ps stopped on its time step in the bias enable.
    lines.append(f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g}")
    return "\n".join(lines), stop


# ----------------------------------------------------------------------------
# Programs
# ----------------------------------------------------------------------------

def cycle(direction=None, boost=0, enable=1, request=None, preset=0):
    """One reference cycle: direction 'up' or 'down' on early and late, or a
    logic request that overrides the detector with the opposite decision."""
    step = {"early": 0, "late": 0, "boost": boost, "fup": 0, "fdn": 0,
            "cp_en": enable, "vf_preset": preset}
    if direction == "up":
        step["late"] = 1
    elif direction == "down":
        step["early"] = 1
    if request == "up":
        step.update(fup=1, early=1, late=0)
    elif request == "down":
        step.update(fdn=1, late=1, early=0)
    return step


# Each gear is warmed up before its measured packets, because a leg that has
# been idle since the start needs more charge on its inner nodes than one used
# a cycle earlier.
PATTERN = ("up", "up", "down", "down", "up", "down")


def packet_program():
    """Leakage cycles from the operating point, then the measured packets, then
    idle cycles that show the tail of the last packet."""
    program = [cycle(enable=0)]
    for index in range(DRIFT_REFS):
        program.append(cycle("up" if index % 2 else "down", enable=0))
    marks = []
    for boost in (0, 1):
        program += [cycle("up", boost), cycle("down", boost)] * 2
        for direction in PATTERN:
            marks.append((len(program), "acq" if boost else "trk", direction))
            program.append(cycle(direction, boost))
    for request in ("up", "down"):
        marks.append((len(program), "request", request))
        program.append(cycle(boost=1, request=request))
    tail_start = len(program)
    program += [cycle(enable=0)] * (TAIL_REFS + 2)
    return program, marks, tail_start


def preset_program():
    return ([cycle(enable=0)] + [cycle(enable=0, preset=1)] * PRESET_REFS
            + [cycle(enable=0)] * (HOLD_REFS + 1))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def samples(run, cycles):
    """vfine just before each falling edge of win."""
    return pump_measure.samples(run.data["time"], run.data["v(vfine)"], cycles,
                                REF_PERIOD, SAMPLE_TIME)


def packets(run, program, marks, tail_start):
    return pump_measure.packets(samples(run, len(program)), marks, tail_start,
                                DRIFT_REFS, TAIL_REFS)


def main():
    corner = spice.corner_from_env()
    program, marks, tail_start = packet_program()
    jobs = []
    for level in LEVELS:
        body, stop = deck(corner, program, level)
        jobs.append((corner, f"packets_{int(round(level * 100)):03d}", body, stop, ["v(vfine)"]))
    preset = preset_program()
    body, stop = deck(corner, preset, PRESET_START)
    jobs.append((corner, "preset", body, stop, ["v(vfine)"]))
    runs = spice.run_many(jobs)

    results = {level: packets(run, program, marks, tail_start)
               for level, run in zip(LEVELS, runs)}
    held = samples(runs[-1], len(preset))
    preset_v = held[PRESET_REFS]
    release_step = held[-1] - held[PRESET_REFS]

    middle = results[MID_LEVEL][0]
    size_sets = [sizes for sizes, _, _ in results.values()]
    size = {gear: pump_measure.mean_packet(middle, gear) for gear in ("trk", "acq", "request")}
    mismatch = pump_measure.worst_mismatch(size_sets, ("trk", "acq"))
    spread = pump_measure.worst_spread(size_sets, middle)
    drift = pump_measure.worst_drift(value for _, value, _ in results.values())

    for level, (sizes, value, tail) in results.items():
        for (gear, direction), step in sorted(sizes.items()):
            print(f"# vfine {level:.2f} V {gear:7s} {direction:4s} {step * 1e3:+.4f} mV")
        print(f"# vfine {level:.2f} V drift {value * 1e6:+.3f} uV per reference cycle")
        print(f"# vfine {level:.2f} V tail {tail * 1e6:+.3f} uV over the {TAIL_REFS} cycles"
              " after the first idle one")
    print(f"# preset moved {release_step * 1e6:+.2f} uV over {HOLD_REFS} cycles after release")

    spice.report({
        "packet_acq_mv": size["acq"] * 1e3,
        "packet_trk_mv": size["trk"] * 1e3,
        "gear_ratio": size["acq"] / size["trk"],
        "updown_mismatch_pct": mismatch,
        "packet_spread_pct": spread,
        "preset_v": preset_v,
        "drift_uv_per_ref": drift * 1e6,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
