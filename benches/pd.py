# ----------------------------------------------------------------------------
# pd.py : phase detector timing offset and trim search
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from cirmo import detector, spice
from cirmo.detector import BITS

REF_PERIOD    = 4e-9
FB_PERIOD     = 250e-12
CAL_FB_PERIOD = 256.3e-12
EDGE          = 20e-12
FIRST_EDGE    = 1e-9
MID_CODE      = 16
TOP_CODE      = 2 ** BITS - 1
BRACKET       = 30e-12
ROUNDS        = 8
MAX_STEP      = 2e-12

# ----------------------------------------------------------------------------
# Bench circuit
# ----------------------------------------------------------------------------

DRIVERS = """
.subckt bench_inv a y vdd vss nfin=2
Nn y a vss vss nmos_rvt l=20n nfin={nfin}
Np y a vdd vdd pmos_rvt l=20n nfin={nfin}
.ends bench_inv

.subckt bench_starved a y vbn vdd vss
Nn  y a sn vss nmos_rvt l=20n nfin=2
Ntn sn vbn vss vss nmos_rvt l=20n nfin=2
Np  y a vdd vdd pmos_rvt l=20n nfin=2
Cwn sn vss {cwire}
.ends bench_starved

* The supply ramps from zero, because the latches leave no operating point
* that Newton can find from the full supply.
Vdd  vdd 0 pwl(0 0 200p {vdd})
Vss  vss 0 0
Vbn  vbn 0 {0.45*vdd/0.7}

* reference through the product buffer, the muxes of the ring as lumped load
Vref ref_src 0 pulse(0 {vdd} @FIRST@ 20p 20p @REFPW@ 4n)
Rref ref_src ref_in {100*rscale}
Xref ref_in refp refn refc vdd vss ref_buf
Clp  refp 0 {4.5f*cscale}
Cln  refn 0 {4.5f*cscale}
Clc  refc 0 {2f*cscale}

* ring stage 2 output, starved falling edges and the cell latch
Vfa  fa 0 pulse(0 {vdd} @FBSTART@ 20p 20p @FBPW@ @FBPERIOD@)
Vfb  fb 0 pulse({vdd} 0 @FBSTART@ 20p 20p @FBPW@ @FBPERIOD@)
Rfa  fa fa1 {1k*rscale}
Rfb  fb fb1 {1k*rscale}
Xfa1 fa1 fa2 vdd vss bench_inv nfin=2
Xfb1 fb1 fb2 vdd vss bench_inv nfin=2
Xfa2 fa2 fbp vbn vdd vss bench_starved
Xfb2 fb2 fbn vbn vdd vss bench_starved
Xla  fbp fbn vdd vss bench_inv nfin=1
Xlb  fbn fbp vdd vss bench_inv nfin=1

* the other loads of ring nodes n2 and p2
Xmux fbp fbn refp refn vss vdd lmp lmn vdd vss inj_mux
Clmp lmp 0 {1f*cscale}
Clmn lmn 0 {1f*cscale}
Cfp  fbp 0 {2f*cscale}
Cfn  fbn 0 {2f*cscale}

* pump inputs
Xle  early lea vdd vss bench_inv nfin=2
Xll  late  lla vdd vss bench_inv nfin=2
"""

DETECTOR = ("Xpd refc refp refn fbp fbn cal_en trim0 trim1 trim2 trim3 trim4 early late"
            " vdd vss pd")


def level(bit):
    """A control level that ramps with the supply, like the logic that drives it."""
    return "pwl(0 0 200p {vdd})" if bit else "0"


def controls(code, cal):
    lines = ["* controls", f"Vcal cal_en 0 {level(cal)}"]
    lines += [f"Vt{bit} trim{bit} 0 {level(code >> bit & 1)}" for bit in range(BITS)]
    return lines


def detector_body(code, cal, shift, fb_period, refs):
    """Bench deck around pd with the fb edge `shift` after the first reference edge."""
    start = (FIRST_EDGE + shift) % fb_period
    text = (DRIVERS
            .replace("@FIRST@", f"{FIRST_EDGE:.6g}")
            .replace("@REFPW@", f"{REF_PERIOD / 2 - EDGE:.6g}")
            .replace("@FBSTART@", f"{start:.6g}")
            .replace("@FBPW@", f"{fb_period / 2 - EDGE:.6g}")
            .replace("@FBPERIOD@", f"{fb_period:.6g}"))
    samples = detector.sample_times(FIRST_EDGE, refs, REF_PERIOD)
    stop = samples[-1] + 100e-12
    lines = [text, *controls(code, cal), "", DETECTOR,
             ".option method=gear",
             f".tran 0.5p {stop:.6g} 0 {MAX_STEP:.3g}"]
    return "\n".join(lines), stop, samples


def read_decisions(corner, run, samples):
    data = run.data
    return detector.decisions(data["time"], data["v(early)"], data["v(late)"], samples,
                              corner.vdd)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def trim_search(corner):
    """Code of the logic's search, with the reference through the data replica.

    The ring runs off the reference grid, so its edges pass the comparator at a
    new phase each cycle."""
    refs = detector.SETTLE_REFS + detector.COUNT_REFS

    def decide(code):
        body, stop, samples = detector_body(code, True, 0.0, CAL_FB_PERIOD, refs)
        run = spice.run(corner, f"trim_{code}", body, tstop=stop, save=["v(early)", "v(late)"])
        return read_decisions(corner, run, samples)[detector.SETTLE_REFS:]

    return detector.successive_approximation(decide).code


# ----------------------------------------------------------------------------
# Timing offset
# ----------------------------------------------------------------------------

SAVED = ["v(early)", "v(late)", "v(refp)", "v(refn)", "v(fbp)", "v(fbn)"]


def decision_at(corner, code, shift, name):
    """One short run-mode run: the decision, the fb-to-reference time and the reference edge."""
    body, stop, samples = detector_body(code, False, shift, FB_PERIOD, 1)
    run = spice.run(corner, name, body, tstop=stop, save=SAVED)
    data = run.data
    lead, ref_edge = detector.edge_lead(data["time"], data["v(refp)"], data["v(refn)"],
                                        data["v(fbp)"], data["v(fbn)"], FIRST_EDGE - 100e-12)
    return read_decisions(corner, run, samples)[0], lead, ref_edge


def timing_offset(corner, code, lead, tag):
    """fb-to-reference time at which the decision turns, and the reference edge time.

    lead is the fb-to-reference time with the fb edge unshifted."""
    references = []

    def probe(shift):
        early, time, ref_edge = decision_at(corner, code, shift, f"{tag}_{len(references)}")
        references.append(ref_edge)
        return early, time

    offset = detector.bisect_offset(probe, -BRACKET - lead, BRACKET - lead, ROUNDS)
    return offset, float(np.median(references))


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
