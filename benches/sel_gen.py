# ----------------------------------------------------------------------------
# sel_gen.py : injection window timing and miss flag
# ----------------------------------------------------------------------------
import sys

import numpy as np

from cirmo import measure, spice, window_measure

FREQUENCIES = (2.8e9, 4.4e9)
OFFSET_T = 0.3
REFS = 3.3
CALIBRATION_REFS = 2.4
SAVED = ["v(n2)", "v(p2)", "v(p1)", "v(n1)", "v(sel)", "v(selb)", "v(refp)", "v(refc)", "v(miss)", "v(ref_src)", "v(src_n)"]

# Ring node driver. A ring node rises fast and falls slowly through the
# starved tail, and p and n cross near 0.6 of the supply; the weak pull-down
# and the node capacitance copy that, because the select taps switch there.
BENCH_CELLS = """
.subckt ring_driver in out vdd vss
Np1 mid in  vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in  vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=3
Nn2 out mid vss vss nmos_rvt l=30n nfin=2
Cn  out vss 4f
Cw1 mid vss {cwire}
.ends ring_driver
"""


def tag(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "g")


def body(corner, frequency, ring_start, refs, align_refs=1):
    """Ring phase, reference at f/16, the whole timing path and its loads."""
    period = 1 / frequency
    ref_period = 16 * period
    vdd = corner.vdd
    stop = refs * ref_period
    release = align_refs * ref_period - ref_period / 2
    ring_edge = 20e-12
    lines = [BENCH_CELLS,
             f"Vdd vdd 0 {vdd}",
             "",
             "* ring phase",
             f"Vn2 src_n 0 pulse({vdd} 0 {ring_start} {ring_edge} {ring_edge} "
             f"{period / 2 - ring_edge} {period})",
             f"Vp2 src_p 0 pulse(0 {vdd} {ring_start} {ring_edge} {ring_edge} "
             f"{period / 2 - ring_edge} {period})",
             f"Vn1 src_1p 0 pulse({vdd} 0 {ring_start + period / 4} {ring_edge} {ring_edge} "
             f"{period / 2 - ring_edge} {period})",
             f"Vp1 src_1n 0 pulse(0 {vdd} {ring_start + period / 4} {ring_edge} {ring_edge} "
             f"{period / 2 - ring_edge} {period})",
             "Rn2 src_n drv_n 100",
             "Rp2 src_p drv_p 100",
             "R1p src_1p drv_1p 100",
             "R1n src_1n drv_1n 100",
             "Xdn drv_n n2 vdd 0 ring_driver",
             "Xdp drv_p p2 vdd 0 ring_driver",
             "* stage 1 a quarter period behind, p1 following n2",
             "Xd1p drv_1p p1 vdd 0 ring_driver",
             "Xd1n drv_1n n1 vdd 0 ring_driver",
             "",
             "* reference through a pad-like source impedance",
             f"Vref ref_src 0 pulse(0 {vdd} {ref_period} 20p 20p {ref_period / 2 - 20e-12} "
             f"{ref_period})",
             "Rref ref_src ref_in 100",
             "Xref ref_in refp refn refc vdd 0 ref_buf",
             "",
             "* controls",
             "Vinj inj_en 0 {vdd}",
             f"Valign align 0 pwl(0 {vdd} {release} {vdd} {release + 20e-12} 0)",
             "",
             "* output buffers, divider and select generator as in the core",
             "Xbi  p1 i  vdd 0 out_buf",
             "Xbib n1 ib vdd 0 out_buf",
             "Xbq  p2 q  vdd 0 out_buf",
             "Xbqb n2 qb vdd 0 out_buf",
             "Ci  i  0 10f",
             "Cib ib 0 10f",
             "Cq  q  0 10f",
             "Cqb qb 0 10f",
             "Xdiv q qb rstb d0 d1 d2 d3 vdd 0 div16",
             "Xsel d0 d1 d2 d3 q qb p1 n1 p2 n2 refc inj_en align sel selb miss rstb vdd 0 sel_gen",
             "",
             "* the ring's muxes: injecting, its load dummy, stage 2 and the detector dummy",
             "Xmux1 n2 p2 refp refn sel selb m1p m1n vdd 0 inj_mux",
             "Xmuxd n2 p2 refp refn selb sel mdp mdn vdd 0 inj_mux",
             "Xmux2 p1 n1 refp refn 0 vdd m2p m2n vdd 0 inj_mux",
             "Xdpd  p1 n1 refp refn 0 vdd d1p d1n vdd 0 inj_mux",
             "Cm1p m1p 0 0.6f",
             "Cm1n m1n 0 0.6f",
             "Cmdp mdp 0 0.6f",
             "Cmdn mdn 0 0.6f",
             "Cm2p m2p 0 0.6f",
             "Cm2n m2n 0 0.6f",
             "Cd1p d1p 0 0.6f",
             "Cd1n d1n 0 0.6f",
             "* detector feedback input on the ring node and clock on the reference",
             "Cn2 n2 0 0.5f",
             "Cp2 p2 0 0.5f",
             "Crefc refc 0 3f",
             "",
             "",
             "* The transient starts without an operating point, because at -40 C the",
             "* off stacks of the TSPC stages leave floating nodes that the OSDI models",
             "* cannot solve. Every block is held in reset while it settles.",
             ".options method=trap",
             f".tran 0.2p {stop} 0 1p uic"]
    return "\n".join(lines), stop


def digital(values, vdd):
    return (np.asarray(values) > vdd / 2).astype(int)


def value_at(data, name, times):
    return np.interp(times, data["time"], data[name])


def increasing(data):
    """Saved vectors without the repeated time points of a run started with uic."""
    keep = np.concatenate([[True], np.diff(data["time"]) > 0])
    return {name: values[keep] for name, values in data.items()}


def calibration(corner, result):
    """Delays of the ring driver and of ref_buf, and the centre of the window
    against the rising n2 edge that it holds."""
    data = increasing(result.data)
    vdd = corner.vdd
    time = data["time"]
    source = measure.crossings(time, data["v(ref_src)"], vdd / 2, "rising")
    refp = measure.crossings(time, data["v(refp)"], vdd / 2, "rising")
    ring_source = measure.crossings(time, data["v(src_n)"], vdd / 2, "rising")
    n2 = measure.crossings(time, data["v(n2)"], vdd / 2, "rising")
    sel_rise = measure.crossings(time, data["v(sel)"], vdd / 2, "rising")
    sel_fall = measure.crossings(time, data["v(sel)"], vdd / 2, "falling")
    if source.size < 1 or refp.size < 1 or ring_source.size < 2 or n2.size < 2:
        raise spice.SimulationError("calibration run shows no reference or ring edge")
    reference_delay = refp[refp > source[0]][0] - source[0]
    follows = np.searchsorted(n2, ring_source[1:])
    ring_delay = float(np.median(n2[follows] - ring_source[1:]))
    sel_rise = sel_rise[sel_rise > source[0]]
    if sel_rise.size < 1:
        raise spice.SimulationError("calibration run shows no window")
    closing = sel_fall[sel_fall > sel_rise[-1]]
    if closing.size < 1:
        raise spice.SimulationError("calibration run ends inside a window")
    centre = (sel_rise[-1] + closing[0]) / 2
    inside = n2[(n2 > sel_rise[-1]) & (n2 < closing[0])]
    if inside.size != 1:
        raise spice.SimulationError(f"calibration window holds {inside.size} rising n2 edges")
    return reference_delay, ring_delay, centre - inside[0]


def windows(corner, frequency, result):
    """Edges of sel against the ring node, and miss at every falling reference edge."""
    period = 1 / frequency
    vdd = corner.vdd
    data = increasing(result.data)
    time = data["time"]
    n2_rise = measure.crossings(time, data["v(n2)"], vdd / 2, "rising")
    n2_fall = measure.crossings(time, data["v(n2)"], vdd / 2, "falling")
    sel_rise = measure.crossings(time, data["v(sel)"], vdd / 2, "rising")
    sel_fall = measure.crossings(time, data["v(sel)"], vdd / 2, "falling")
    ref_rise = measure.crossings(time, data["v(refp)"], vdd / 2, "rising")
    ref_fall = measure.crossings(time, data["v(refc)"], vdd / 2, "falling")
    # edges from the settling of a run without an operating point are dropped
    released = 16 * period
    sel_rise, sel_fall = sel_rise[sel_rise > released], sel_fall[sel_fall > released]
    if sel_rise.size < 2 or sel_fall.size < 2:
        raise spice.SimulationError(f"{frequency / 1e9:.1f} GHz: fewer than two windows")
    if sel_fall[0] < sel_rise[0]:
        sel_fall = sel_fall[1:]
    count = min(sel_rise.size, sel_fall.size)
    sel_rise, sel_fall = sel_rise[:count], sel_fall[:count]

    # sel edges against the stage-1 and feedback crossings
    stage1 = np.sort(np.concatenate([
        measure.crossings(time, data["v(p1)"] - data["v(n1)"], 0.0, direction)
        for direction in ("rising", "falling")]))
    feedback = np.sort(np.concatenate([
        measure.crossings(time, data["v(p2)"] - data["v(n2)"], 0.0, direction)
        for direction in ("rising", "falling")]))
    margins = window_measure.select_margins(sel_rise, sel_fall, stage1, feedback, period)

    # each window must hold one rising n2 edge, the one nearest a reference edge
    landed = []
    for opening, closing in zip(sel_rise, sel_fall):
        inside = n2_rise[(n2_rise > opening) & (n2_rise < closing)]
        reference = ref_rise[np.argmin(np.abs(ref_rise - (opening + closing) / 2))]
        target = n2_rise[np.argmin(np.abs(n2_rise - reference))]
        landed.append(inside.size == 1 and inside[0] == target)
    spacing = np.diff(sel_rise) / period

    # miss as the logic reads it, at falling reference edges after the first window
    samples = ref_fall[ref_fall > sel_fall[0]]
    if samples.size < 1:
        raise spice.SimulationError(f"{frequency / 1e9:.1f} GHz: no reference edge after a window")
    miss = digital(value_at(data, "v(miss)", samples), vdd)

    return {**margins,
            "width_min": (sel_fall - sel_rise).min(), "width_max": (sel_fall - sel_rise).max(),
            "landed": all(landed) and bool(np.all(np.abs(spacing - 16) < 0.25)),
            "miss": miss}


def main():
    corner = spice.corner_from_env()
    figures = {}
    worst = {"margin": np.inf, "feedback_margin_t": np.inf}

    # ring and reference delays at this corner
    jobs = [(corner, f"calibrate_{tag(f)}", *body(corner, f, 0.0, CALIBRATION_REFS), SAVED)
            for f in FREQUENCIES]
    delays = {f: calibration(corner, run) for f, run in zip(FREQUENCIES, spice.run_many(jobs))}

    # reference on the edge, then 0.3 T late and early of the window centre
    jobs, keys = [], []
    for frequency in FREQUENCIES:
        period = 1 / frequency
        reference_delay, ring_delay, centre = delays[frequency]
        for name, shift in (("aligned", 0.0), ("late", centre + OFFSET_T * period),
                            ("early", centre - OFFSET_T * period)):
            # n2 rises half a period after its source starts, shift ahead of refp
            start = (reference_delay - ring_delay - shift - period / 2) % period
            text, stop = body(corner, frequency, start, REFS)
            jobs.append((corner, f"{name}_{tag(frequency)}", text, stop, SAVED))
            keys.append((frequency, name))
    results = dict(zip(keys, spice.run_many(jobs)))

    miss_aligned, miss_offset = 0, 1
    for frequency in FREQUENCIES:
        label = tag(frequency)
        period = 1 / frequency
        aligned = windows(corner, frequency, results[(frequency, "aligned")])
        figures[f"sel_margin_{label}_ps"] = aligned["margin"] * 1e12
        figures[f"sel_margin_{label}_t"] = aligned["feedback_margin_t"]
        figures[f"select_delay_min_{label}_ps"] = aligned["delay_min"] * 1e12
        figures[f"select_delay_max_{label}_ps"] = aligned["delay_max"] * 1e12
        figures[f"window_width_min_{label}_t"] = aligned["width_min"] / period
        figures[f"window_width_max_{label}_t"] = aligned["width_max"] / period
        figures[f"window_on_edge_{label}"] = int(aligned["landed"])
        figures[f"window_centre_{label}_t"] = delays[frequency][2] / period
        spice.report({key: value for key, value in figures.items() if label in key})
        worst["margin"] = min(worst["margin"], aligned["margin"])
        worst["feedback_margin_t"] = min(worst["feedback_margin_t"], aligned["feedback_margin_t"])
        miss_aligned = max(miss_aligned, int(aligned["miss"].max()))
        for name in ("late", "early"):
            moved = windows(corner, frequency, results[(frequency, name)])
            spice.report({f"miss_{name}_{label}": int(moved["miss"].min())})
            miss_offset = min(miss_offset, int(moved["miss"].min()))
        spice.report({f"miss_aligned_{label}": int(aligned["miss"].max())})

    spice.report({"sel_margin_ps": worst["margin"] * 1e12,
                  "sel_margin_t": worst["feedback_margin_t"],
                  "miss_aligned": miss_aligned,
                  "miss_offset": miss_offset})


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"sel_gen: {error}", file=sys.stderr)
        sys.exit(1)
