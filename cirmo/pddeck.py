# ----------------------------------------------------------------------------
# pddeck.py : phase detector bench deck, trim search and offset runs
# ----------------------------------------------------------------------------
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
DECISIONS     = ["v(early)", "v(late)"]
SAVED         = ["v(early)", "v(late)", "v(refp)", "v(refn)", "v(fbp)", "v(fbn)"]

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

def calibration_step(corner, code, name, count_refs=detector.COUNT_REFS):
    """Decisions of one calibration run at a trim code, counted after the settling cycle.

    The reference reaches the data input through the replica, and the ring
    runs off the reference grid, so its edges pass the comparator at a new
    phase each cycle."""
    refs = detector.SETTLE_REFS + count_refs
    body, stop, samples = detector_body(code, True, 0.0, CAL_FB_PERIOD, refs)
    run = spice.run(corner, name, body, tstop=stop, save=DECISIONS)
    return read_decisions(corner, run, samples)[detector.SETTLE_REFS:]


def trim_search(corner):
    """Code of the logic's search, each step counted over detector.COUNT_REFS cycles."""
    def decide(code):
        return calibration_step(corner, code, f"trim_{code}")

    return detector.successive_approximation(decide).code


# ----------------------------------------------------------------------------
# Timing offset
# ----------------------------------------------------------------------------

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


def offset_near(corner, code, lead, tag, guess, span):
    """timing_offset's figure, searched from span grid steps either side of the shift guess.

    Returns the detector.Turn and the reference edge, so that a later search
    can start from this one's turn."""
    references = []

    def probe(shift):
        early, time, ref_edge = decision_at(corner, code, shift, f"{tag}_{len(references)}")
        references.append(ref_edge)
        return early, time

    turn = detector.bisect_near(probe, -BRACKET - lead, BRACKET - lead, ROUNDS, guess, span)
    return turn, float(np.median(references))
