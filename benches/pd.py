# ----------------------------------------------------------------------------
# pd.py : phase detector timing offset and trim search
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from cirmo import measure, spice

REF_PERIOD    = 4e-9
FB_PERIOD     = 250e-12
CAL_FB_PERIOD = 256.3e-12
EDGE          = 20e-12
FIRST_EDGE    = 1e-9
CAL_REFS      = 16
BITS          = 5
MID_CODE      = 16
BRACKET       = 60e-12
ROUNDS        = 9
MAX_STEP      = 2e-12
SAMPLE_DELAY  = 100e-12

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


def level(bit):
    """A control level that ramps with the supply, like the logic that drives it."""
    return "pwl(0 0 200p {vdd})" if bit else "0"


def detector_body(code, cal, shift, fb_period, refs):
    """Bench deck around pd with the fb edge `shift` after the first reference edge."""
    start = (FIRST_EDGE + shift) % fb_period
    text = (DRIVERS
            .replace("@FIRST@", f"{FIRST_EDGE:.6g}")
            .replace("@REFPW@", f"{REF_PERIOD / 2 - EDGE:.6g}")
            .replace("@FBSTART@", f"{start:.6g}")
            .replace("@FBPW@", f"{fb_period / 2 - EDGE:.6g}")
            .replace("@FBPERIOD@", f"{fb_period:.6g}"))
    lines = [text, "* controls",
             f"Vcal cal_en 0 {level(cal)}"]
    for bit in range(BITS):
        lines.append(f"Vt{bit} trim{bit} 0 {level(code >> bit & 1)}")
    lines += ["", "Xpd refc refp refn fbp fbn cal_en trim0 trim1 trim2 trim3 trim4 early late"
              " vdd vss pd"]
    stop = FIRST_EDGE + (refs - 1) * REF_PERIOD + REF_PERIOD / 2 + 2 * SAMPLE_DELAY
    lines.append(".option method=gear")
    lines.append(f".tran 0.5p {stop:.6g} 0 {MAX_STEP:.3g}")
    samples = FIRST_EDGE + np.arange(refs) * REF_PERIOD + REF_PERIOD / 2 + SAMPLE_DELAY
    return "\n".join(lines), stop, samples


def decisions(corner, run, samples):
    """Early (1) or late (0) at each sample time; a level that is not clear fails."""
    t = run.data["time"]
    early = np.interp(samples, t, run.data["v(early)"])
    late = np.interp(samples, t, run.data["v(late)"])
    high = 0.8 * corner.vdd
    low = 0.2 * corner.vdd
    valid = ((early > high) & (late < low)) | ((early < low) & (late > high))
    if not np.all(valid):
        raise spice.SimulationError("early and late are not complementary at a sample")
    return (early > high).astype(int)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def calibration_body(corner, code):
    """Calibration deck: reference through the data replica, ring running off grid."""
    return detector_body(code, True, 0.0, CAL_FB_PERIOD, CAL_REFS)


def trim_search(corner, build=calibration_body, tag="trim"):
    """Successive approximation on the early fraction over CAL_REFS reference cycles.

    build(corner, code) returns (body, tstop, sample times) for a deck that
    instantiates pd in calibration and brings out its early and late nodes.
    A later decision point gives more early decisions, so a bit is kept while
    fewer than half of the decisions are early.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        body, stop, samples = build(corner, trial)
        run = spice.run(corner, f"{tag}_{trial}", body, tstop=stop, save=["v(early)", "v(late)"])
        fraction = decisions(corner, run, samples).mean()
        if fraction < 0.5:
            code = trial
    return code


# ----------------------------------------------------------------------------
# Timing offset
# ----------------------------------------------------------------------------

SAVED = ["v(early)", "v(late)", "v(refp)", "v(refn)", "v(fbp)", "v(fbn)"]


def decision_at(corner, code, shift, name):
    """One short run mode run: the decision and the measured fb to reference time."""
    body, stop, samples = detector_body(code, False, shift, FB_PERIOD, 1)
    run = spice.run(corner, name, body, tstop=stop, save=SAVED)
    data = run.data
    t = data["time"]
    ref = measure.crossings(t, data["v(refp)"] - data["v(refn)"], 0.0, "rising")
    fb = measure.crossings(t, data["v(fbp)"] - data["v(fbn)"], 0.0, "rising")
    if ref.size == 0 or fb.size == 0:
        raise spice.SimulationError(f"{name}: reference or fb edge missing")
    ref = ref[ref > FIRST_EDGE - 100e-12]
    if ref.size == 0:
        raise spice.SimulationError(f"{name}: reference edge missing")
    ref_edge = ref[0]
    fb_edge = fb[np.argmin(np.abs(fb - ref_edge))]
    return decisions(corner, run, samples)[0], fb_edge - ref_edge


def timing_offset(corner, code, tag):
    """fb-to-reference time at which the decision flips, by bisection on the fb shift."""
    _, lead = decision_at(corner, code, 0.0, f"{tag}_zero")
    low, high = -BRACKET - lead, BRACKET - lead
    early_low, dt_low = decision_at(corner, code, low, f"{tag}_lo")
    early_high, dt_high = decision_at(corner, code, high, f"{tag}_hi")
    if early_low != 1 or early_high != 0:
        raise spice.SimulationError(
            f"{tag}: decision does not flip inside +-{BRACKET * 1e12:.0f} ps "
            f"({early_low} at {dt_low * 1e12:.1f} ps, {early_high} at {dt_high * 1e12:.1f} ps)")
    for step in range(ROUNDS):
        middle = (low + high) / 2
        early, dt = decision_at(corner, code, middle, f"{tag}_{step}")
        if early:
            low, dt_low = middle, dt
        else:
            high, dt_high = middle, dt
    return (dt_low + dt_high) / 2


# ----------------------------------------------------------------------------
# Load on fbp
# ----------------------------------------------------------------------------

def fb_capacitance(corner, cal):
    """Charge drawn by fbp over a full-swing ramp, with fbn ramped the other way."""
    lines = [
        "Vdd  vdd 0 pwl(0 0 200p {vdd})",
        "Vss  vss 0 0",
        "Vfbp fbp 0 pwl(0 0 400p 0 500p {vdd} 800p {vdd})",
        "Vfbn fbn 0 pwl(0 0 200p {vdd} 400p {vdd} 500p 0 800p 0)",
        "Vrp  refp 0 0",
        "Vrn  refn 0 pwl(0 0 200p {vdd})",
        "Vrc  refc 0 0",
        f"Vcal cal_en 0 {level(cal)}",
    ]
    for bit in range(BITS):
        lines.append(f"Vt{bit} trim{bit} 0 {level(MID_CODE >> bit & 1)}")
    lines += ["Xpd refc refp refn fbp fbn cal_en trim0 trim1 trim2 trim3 trim4 early late"
              " vdd vss pd",
              ".tran 0.2p 800p 0 1p"]
    run = spice.run(corner, f"load_{'cal' if cal else 'run'}", "\n".join(lines), tstop=800e-12,
                    save=["i(vfbp)"])
    t = run.data["time"]
    window = t >= 300e-12
    charge = np.trapezoid(run.data["i(vfbp)"][window], t[window])
    return abs(charge) / corner.vdd


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner_from_env()
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        search = pool.submit(trim_search, corner)
        before = pool.submit(timing_offset, corner, MID_CODE, "before")
        lowest = pool.submit(timing_offset, corner, 0, "code0")
        highest = pool.submit(timing_offset, corner, 2 ** BITS - 1, "code31")
        run_load = pool.submit(fb_capacitance, corner, False)
        cal_load = pool.submit(fb_capacitance, corner, True)
        code = search.result()
        known = {MID_CODE: before, 0: lowest, 2 ** BITS - 1: highest}
        after = known.get(code) or pool.submit(timing_offset, corner, code, "after")
        offsets = {name: future.result() for name, future in
                   (("before", before), ("lowest", lowest), ("highest", highest),
                    ("after", after))}
        c_run, c_cal = run_load.result(), cal_load.result()

    spice.report({
        "offset_before_ps": offsets["before"] * 1e12,
        "offset_after_ps": offsets["after"] * 1e12,
        "offset_after_abs_ps": abs(offsets["after"]) * 1e12,
        "trim_code": code,
        "trim_end": int(code in (0, 2 ** BITS - 1)),
        "trim_step_ps": (offsets["highest"] - offsets["lowest"]) / (2 ** BITS - 1) * 1e12,
        "trim_range_low_ps": offsets["lowest"] * 1e12,
        "trim_range_high_ps": offsets["highest"] * 1e12,
        "fb_cap_run_ff": c_run * 1e15,
        "fb_cap_cal_ff": c_cal * 1e15,
        "fb_load_change_pct": (c_cal - c_run) / c_run * 100,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"pd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
