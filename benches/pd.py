# ----------------------------------------------------------------------------
# pd.py : phase detector timing offset and trim search
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor

from cirmo import detector, spice
from cirmo.pddeck import (DETECTOR, MID_CODE, TOP_CODE, controls, decision_at, offset_near,
                          trim_search)

# ----------------------------------------------------------------------------
# Input load
# ----------------------------------------------------------------------------

FB_WINDOW  = (300e-12, 800e-12)
REF_WINDOW = (800e-12, 1300e-12)

# Search spans in grid steps of the bisection (60 ps over 256): the middle
# code from the unshifted edge, the end codes from the middle code's turn and
# the calibrated code from the line through the end codes. At tt, ss and ff on
# commit e3e7c96 the turns lay up to 6.4, 3.3 and 0.4 ps from these guesses,
# and a miss only widens the search.
MID_SPAN   = 32
END_SPAN   = 16
FOUND_SPAN = 4


def input_load(corner, cal):
    """Capacitance of fbp, refp and refn, each ramped full swing with its partner reversed.

    The reference ramp also clocks the comparator, and in calibration its kick
    returns to refp and refn through the closed switches, so the reference
    figures are taken in run mode."""
    lines = [
        "Vdd  vdd 0 pwl(0 0 200p {vdd})",
        "Vss  vss 0 0",
        "Vfbp fbp 0 pwl(0 0 400p 0 500p {vdd})",
        "Vfbn fbn 0 pwl(0 0 200p {vdd} 400p {vdd} 500p 0)",
        "Vrp  refp 0 pwl(0 0 900p 0 1000p {vdd})",
        "Vrn  refn 0 pwl(0 0 200p {vdd} 900p {vdd} 1000p 0)",
        "Vrc  refc 0 0",
        *controls(MID_CODE, cal),
        DETECTOR,
        f".tran 0.2p {REF_WINDOW[1]:.6g} 0 1p"]
    run = spice.run(corner, f"load_{'cal' if cal else 'run'}", "\n".join(lines),
                    tstop=REF_WINDOW[1], save=["i(vfbp)", "i(vrp)", "i(vrn)"])
    t = run.data["time"]
    return {
        "fbp": detector.capacitance(t, run.data["i(vfbp)"], corner.vdd, *FB_WINDOW),
        "refp": detector.capacitance(t, run.data["i(vrp)"], corner.vdd, *REF_WINDOW),
        "refn": detector.capacitance(t, run.data["i(vrn)"], corner.vdd, *REF_WINDOW),
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def found_guess(known, code):
    """Shift at which the decision should turn at code, on the line through the end codes."""
    low, high = known[0][0].shift, known[TOP_CODE][0].shift
    return low + (high - low) * code / TOP_CODE


def figures(corner):
    _, lead, _ = decision_at(corner, MID_CODE, 0.0, "lead")
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        search = pool.submit(trim_search, corner)
        loads = {cal: pool.submit(input_load, corner, cal) for cal in (False, True)}
        known = {MID_CODE: pool.submit(offset_near, corner, MID_CODE, lead, f"code{MID_CODE}",
                                       -lead, MID_SPAN).result()}
        middle = known[MID_CODE][0].shift
        ends = {code: pool.submit(offset_near, corner, code, lead, f"code{code}", middle,
                                  END_SPAN) for code in (0, TOP_CODE)}
        known.update({code: future.result() for code, future in ends.items()})
        code = search.result()
        after = known.get(code) or pool.submit(offset_near, corner, code, lead, "after",
                                               found_guess(known, code), FOUND_SPAN).result()
        run_load, cal_load = loads[False].result(), loads[True].result()

    offset_after = after[0].time
    lowest, highest = known[0][0].time, known[TOP_CODE][0].time
    return {
        "offset_before_ps": known[MID_CODE][0].time * 1e12,
        "offset_after_ps": offset_after * 1e12,
        "offset_after_abs_ps": abs(offset_after) * 1e12,
        "trim_code": code,
        "trim_end": detector.trim_end(code),
        "trim_step_ps": (highest - lowest) / TOP_CODE * 1e12,
        "trim_range_low_ps": lowest * 1e12,
        "trim_range_high_ps": highest * 1e12,
        "ref_edge_trim_shift_ps": (known[TOP_CODE][1] - known[0][1]) * 1e12,
        "fb_cap_run_ff": run_load["fbp"] * 1e15,
        "fb_cap_cal_ff": cal_load["fbp"] * 1e15,
        "fb_load_change_pct": (cal_load["fbp"] - run_load["fbp"]) / run_load["fbp"] * 100,
        "ref_cap_imbalance_ff": (run_load["refp"] - run_load["refn"]) * 1e15,
    }


def main():
    spice.report(figures(spice.corner_from_env()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"pd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
