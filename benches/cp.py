# ----------------------------------------------------------------------------
# cp.py : charge pump packet size, preset, leakage and requests
# ----------------------------------------------------------------------------
import sys
from typing import NamedTuple

from cirmo import fine_controls, pump_measure, spice
from cirmo.pumpdeck import PATTERN, cycle, deck, method, samples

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
    tail_start = len(program)
    program += [cycle(enable=0)] * (TAIL_REFS + 2)
    return program, marks, tail_start


def request_program(controls):
    """Leakage cycles from the operating point, the acquisition gear warmed up
    and its packets measured, then the sequencer's controls around its first
    up and down bursts, then idle cycles.

    Returns the program, the acquisition marks, the start of the tail and
    (cycle, request, logged cycle) of every spliced cycle."""
    program = [cycle(enable=0)]
    for index in range(DRIFT_REFS):
        program.append(cycle("up" if index % 2 else "down", enable=0))
    program += [cycle("up", 1), cycle("down", 1)] * 2
    marks = []
    for direction in PATTERN:
        marks.append((len(program), "acq", direction))
        program.append(cycle(direction, 1))

    # The last packet is read across an idle cycle, because the preset that
    # the sequencer may hold ahead of its first burst starts pulling vfine
    # before the next sample.
    program.append(cycle(enable=0))
    spliced = fine_controls.splice(controls)
    start = len(program)
    program += spliced.cycles
    spliced_cycles = [(start + offset, request, logged) for offset, (request, logged)
                      in enumerate(zip(spliced.requests, spliced.logged))]
    tail_start = len(program)
    program += [cycle(enable=0)] * (TAIL_REFS + 2)
    return program, marks, tail_start, spliced_cycles


def preset_program():
    return ([cycle(enable=0)] + [cycle(enable=0, preset=1)] * PRESET_REFS
            + [cycle(enable=0)] * (HOLD_REFS + 1))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def packets(run, program, marks, tail_start):
    return pump_measure.packets(samples(run, len(program)), marks, tail_start,
                                DRIFT_REFS, TAIL_REFS)


class Requests(NamedTuple):
    sizes: dict
    drift: float
    steps: list
    ratios: dict
    figure: float


def requests(run, program, marks, tail_start, spliced):
    """Acquisition packets and drift of the requests run, the step of every
    spliced cycle, and the request ratios of each direction and the lesser."""
    level = samples(run, len(program))
    sizes, drift, _ = pump_measure.packets(level, marks, tail_start, DRIFT_REFS, TAIL_REFS)
    steps = pump_measure.steps(level, [index for index, _, _ in spliced], drift)
    asked = {direction: [step for step, (_, request, _) in zip(steps, spliced)
                         if request == direction] for direction in ("up", "down")}
    return Requests(sizes, drift, steps, pump_measure.request_ratios(asked, sizes),
                    pump_measure.request_ratio(asked, sizes))


def print_requests(result, program, spliced):
    others = []
    for step, (index, request, logged) in zip(result.steps, spliced):
        if request is None:
            others.append((abs(step), step, logged, program[index]["vf_preset"]))
        else:
            print(f"# request {request:4s} log cycle {logged:4d} {step * 1e3:+.4f} mV")

    # outside the bursts, apart from the preset's own pull
    quiet = [other for other in others if not other[3]]
    for label, group in (("", others), (" with the preset off", quiet)):
        if group:
            _, step, logged, preset = max(group)
            print(f"# request largest step outside the bursts{label} {step * 1e6:+.2f} uV"
                  f" (log cycle {logged}, vf_preset {preset})")
    for direction in ("up", "down"):
        print(f"# request acq {direction:4s} {result.sizes[('acq', direction)] * 1e3:+.4f} mV,"
              f" request ratio {result.ratios[direction]:+.4f}")
    print(f"# request drift {result.drift * 1e6:+.3f} uV per reference cycle")


def main():
    corner = spice.corner_from_env()
    chosen = method(corner)
    controls = fine_controls.sequencer_controls(corner.folder)
    program, marks, tail_start = packet_program()
    jobs = []
    for level in LEVELS:
        body, stop = deck(corner, program, level, chosen)
        jobs.append((corner, f"packets_{int(round(level * 100)):03d}", body, stop, ["v(vfine)"]))
    preset = preset_program()
    body, stop = deck(corner, preset, PRESET_START, chosen, max_step=PRESET_STEP,
                      charge_tolerance=PRESET_TOL)
    jobs.append((corner, "preset", body, stop, ["v(vfine)"]))
    fine, fine_marks, fine_tail, spliced = request_program(controls)
    body, stop = deck(corner, fine, MID_LEVEL, chosen)
    jobs.append((corner, "requests", body, stop, ["v(vfine)"]))
    runs = spice.run_many(jobs)

    results = {level: packets(run, program, marks, tail_start)
               for level, run in zip(LEVELS, runs)}
    held = samples(runs[len(LEVELS)], len(preset))
    preset_v = held[PRESET_REFS]
    release_step = held[-1] - held[PRESET_REFS]
    asked = requests(runs[-1], fine, fine_marks, fine_tail, spliced)

    middle = results[MID_LEVEL][0]
    size_sets = [sizes for sizes, _, _ in results.values()]
    size = {gear: pump_measure.mean_packet(middle, gear) for gear in ("trk", "acq")}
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
    print_requests(asked, fine, spliced)

    spice.report({
        "packet_acq_mv": size["acq"] * 1e3,
        "packet_trk_mv": size["trk"] * 1e3,
        "gear_ratio": size["acq"] / size["trk"],
        "updown_mismatch_pct": mismatch,
        "packet_spread_pct": spread,
        "preset_v": preset_v,
        "drift_uv_per_ref": drift * 1e6,
        "fine_request_ratio": asked.figure,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
