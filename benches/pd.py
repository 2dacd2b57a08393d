# ----------------------------------------------------------------------------
# pd.py : phase detector timing offset and trim search
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor

from cirmo import detector, spice
from cirmo.pddeck import (DETECTOR, MID_CODE, TOP_CODE, controls, decision_at, timing_offset,
                          trim_search)

# ----------------------------------------------------------------------------
# Input load
# ----------------------------------------------------------------------------

FB_WINDOW  = (300e-12, 800e-12)
REF_WINDOW = (800e-12, 1300e-12)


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

def figures(corner):
    _, lead, _ = decision_at(corner, MID_CODE, 0.0, "lead")
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        search = pool.submit(trim_search, corner)
        known = {code: pool.submit(timing_offset, corner, code, lead, f"code{code}")
                 for code in (MID_CODE, 0, TOP_CODE)}
        loads = {cal: pool.submit(input_load, corner, cal) for cal in (False, True)}
        code = search.result()
        after = known.get(code) or pool.submit(timing_offset, corner, code, lead, "after")
        offsets = {key: future.result() for key, future in known.items()}
        offset_after, _ = after.result()
        run_load, cal_load = loads[False].result(), loads[True].result()

    lowest, highest = offsets[0][0], offsets[TOP_CODE][0]
    return {
        "offset_before_ps": offsets[MID_CODE][0] * 1e12,
        "offset_after_ps": offset_after * 1e12,
        "offset_after_abs_ps": abs(offset_after) * 1e12,
        "trim_code": code,
        "trim_end": detector.trim_end(code),
        "trim_step_ps": (highest - lowest) / TOP_CODE * 1e12,
        "trim_range_low_ps": lowest * 1e12,
        "trim_range_high_ps": highest * 1e12,
        "ref_edge_trim_shift_ps": (offsets[TOP_CODE][1] - offsets[0][1]) * 1e12,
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
