# ----------------------------------------------------------------------------
# cp.py : charge pump packet size, preset and leakage
# ----------------------------------------------------------------------------
import sys

from cirmo import pump_measure, spice
from cirmo.pumpdeck import PATTERN, cycle, deck, samples

LEVELS       = (0.20, 0.35, 0.50)
MID_LEVEL    = 0.35
PRESET_START = 0.20
PRESET_REFS  = 60
HOLD_REFS    = 3
DRIFT_REFS   = 4
TAIL_REFS    = 2

# The preset run reads no packet, so it lets the truncation error set its
# step. The default chgtol of 10 fC is far above every charge in the deck and
# never shortens a step, so it is set to 10 aC, and the step may grow to
# 20 ps, above which the run stopped on its time step at ff. The packet runs
# keep the fixed 5 ps step: set by the truncation error, their spread at tt
# and tracking packet at ss came out farther from a 1 ps run than at 5 ps,
# unless the step was kept so short that the run cost about as much.
PRESET_TOL   = 1e-17
PRESET_STEP  = 20e-12

# ----------------------------------------------------------------------------
# Programs
# ----------------------------------------------------------------------------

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
    body, stop = deck(corner, preset, PRESET_START, max_step=PRESET_STEP,
                      charge_tolerance=PRESET_TOL)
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
