# ----------------------------------------------------------------------------
# sel_gen.py : injection window timing and miss flag
# ----------------------------------------------------------------------------
import sys

import numpy as np

from cirmo import measure, spice, window_measure

FREQUENCIES = (2.8e9, 4.4e9)
OFFSET_T = 0.3
# One train a frequency: the release edge and two reference edges on the
# replaced edge, then one 0.3 T late and one 0.3 T early of the window centre.
# The ring nodes come from sources, so the windows keep their place whatever
# the reference does, and each window is read against its own reference edge.
TRAIN = ("release", "aligned", "aligned", "late", "early")
SETTLE = 0.3e-9      # from the start to the release edge, rounded up to whole periods
TAIL_T = 1.0         # ring periods past the last reading
SPAN_T = (3.0, 2.0)  # ring periods marked ahead of and after each window's reference edge
MAX_STEP = 2e-12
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


def first_edge(frequency):
    """Time of the release edge, a whole number of ring periods after the start."""
    return np.ceil(SETTLE * frequency - 1e-9) / frequency


def ring_source(name, node, first, second, delay, period, edge=20e-12):
    """Square wave from first to second at delay, the trapezoid of a pulse source.

    A pulse source sets a breakpoint at every corner, and each one cuts the
    step to a tenth and restarts the integration at first order. The same
    trapezoid from a B source sets none, so the run keeps its largest step
    wherever corner_marks puts no breakpoints."""
    delay, period = float(delay), float(period)
    if not (np.isfinite(delay) and period > 0 and 0 < edge < period / 2):
        raise ValueError(f"ring source {name}: delay {delay:.6g} s, period {period:.6g} s "
                         f"and edge {edge:.6g} s make no square wave")
    phase = f"(time-{delay!r}-{period!r}*floor((time-{delay!r})/{period!r}))"
    return (f"B{name} {node} 0 V = time < {delay!r} ? {first} : pwl({phase}, 0, {first}, "
            f"{edge!r}, {second}, {period / 2!r}, {second}, {period / 2 + edge!r}, {first}, "
            f"{period!r}, {first})")


def corner_marks(delays, period, spans, edge=20e-12):
    """Source on its own node with a breakpoint at every ring corner inside spans.

    Inside the spans the steps are those that pulse sources on the ring gave."""
    corners = []
    for delay in delays:
        for count in range(int(np.ceil(max(stop for _, stop in spans) / period)) + 1):
            for offset in (0.0, edge, period / 2, period / 2 + edge):
                corner = float(delay) + count * period + offset
                if any(start <= corner <= stop for start, stop in spans):
                    corners.append(corner)
    corners = np.unique(corners)
    corners = corners[corners > 0]
    if corners.size == 0:
        raise ValueError("no ring corner falls inside the marked spans")
    points = ["0 0"] + [f"{float(corner)!r} {index % 2}" for index, corner in enumerate(corners, 1)]
    return ["Vmark mark 0 pwl(" + " ".join(points) + ")", "Rmark mark 0 1k"]


def window_spans(frequency, count):
    """Marked spans around the windows of reference edges 1 to count - 1."""
    period = 1 / frequency
    first = first_edge(frequency)
    return [(first + index * 16 * period - SPAN_T[0] * period,
             first + index * 16 * period + SPAN_T[1] * period) for index in range(1, count)]


def reference_source(vdd, first, ref_period, shifts):
    """Reference edges every ref_period from first on, each moved by its shift.

    Without shifts the reference is periodic."""
    if shifts is None:
        return (f"Vref ref_src 0 pulse(0 {vdd} {first} 20p 20p {ref_period / 2 - 20e-12} "
                f"{ref_period})")
    points = ["0 0"]
    for index, shift in enumerate(shifts):
        if abs(shift) >= ref_period / 4:
            raise ValueError(f"reference shift {shift:.6g} s is a quarter reference period or more")
        rise = first + index * ref_period + shift
        points += [f"{rise:.12g} 0", f"{rise + 20e-12:.12g} {vdd}",
                   f"{rise + ref_period / 2:.12g} {vdd}", f"{rise + ref_period / 2 + 20e-12:.12g} 0"]
    return "Vref ref_src 0 pwl(" + " ".join(points) + ")"


def body(corner, frequency, ring_start, shifts=None):
    """Ring phase, reference at f/16, the whole timing path and its loads.

    The calibration (no shifts) stops after the first window and is marked
    throughout. A train stops after the reference fall that follows its last
    window, and only the spans around its windows are marked."""
    period = 1 / frequency
    ref_period = 16 * period
    vdd = corner.vdd
    first = first_edge(frequency)
    if shifts is None:
        stop = first + ref_period + TAIL_T * period
        spans = [(0.0, stop)]
    else:
        stop = first + (len(shifts) - 1) * ref_period + shifts[-1] + ref_period / 2 + TAIL_T * period
        spans = window_spans(frequency, len(shifts))
    release = first / 2
    lines = [BENCH_CELLS,
             f"Vdd vdd 0 {vdd}",
             "",
             "* ring phase",
             ring_source("n2", "src_n", vdd, 0, ring_start, period),
             ring_source("p2", "src_p", 0, vdd, ring_start, period),
             ring_source("n1", "src_1p", vdd, 0, ring_start + period / 4, period),
             ring_source("p1", "src_1n", 0, vdd, ring_start + period / 4, period),
             "Rn2 src_n drv_n 100",
             "Rp2 src_p drv_p 100",
             "R1p src_1p drv_1p 100",
             "R1n src_1n drv_1n 100",
             "Xdn drv_n n2 vdd 0 ring_driver",
             "Xdp drv_p p2 vdd 0 ring_driver",
             "* stage 1 a quarter period behind, p1 following n2",
             "Xd1p drv_1p p1 vdd 0 ring_driver",
             "Xd1n drv_1n n1 vdd 0 ring_driver",
             *corner_marks([ring_start, ring_start + period / 4], period, spans),
             "",
             "* reference through a pad-like source impedance",
             reference_source(vdd, first, ref_period, shifts),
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
             f".tran 0.5p {stop} 0 {MAX_STEP} uic"]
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


def windows(corner, frequency, result, kinds):
    """Edges of sel against the ring node, and miss after each window.

    kinds names each reference edge of the train; every window is read
    against the reference edge nearest its centre."""
    period = 1 / frequency
    vdd = corner.vdd
    data = increasing(result.data)
    time = data["time"]
    n2_rise = measure.crossings(time, data["v(n2)"], vdd / 2, "rising")
    sel_rise = measure.crossings(time, data["v(sel)"], vdd / 2, "rising")
    sel_fall = measure.crossings(time, data["v(sel)"], vdd / 2, "falling")
    # refp can cross while the supply settles at the start of a run without
    # an operating point
    ref_rise = measure.crossings(time, data["v(refp)"], vdd / 2, "rising")
    ref_rise = ref_rise[ref_rise > first_edge(frequency) / 2]
    ref_fall = measure.crossings(time, data["v(refc)"], vdd / 2, "falling")
    if ref_rise.size != len(kinds):
        raise spice.SimulationError(f"{frequency / 1e9:.1f} GHz: {ref_rise.size} reference "
                                    f"edges at refp for a train of {len(kinds)}")
    # edges from the settling of a run without an operating point are dropped
    sel_rise, sel_fall = window_measure.pair_windows(sel_rise, sel_fall, after=first_edge(frequency))
    if sel_rise.size < 2:
        raise spice.SimulationError(f"{frequency / 1e9:.1f} GHz: fewer than two windows")
    # only the marked spans keep the steps of pulse sources on the ring
    inside = window_measure.within_spans(sel_rise, sel_fall, window_spans(frequency, len(kinds)))
    if not inside.all():
        raise spice.SimulationError(f"{frequency / 1e9:.1f} GHz: the window that opens at "
                                    f"{sel_rise[~inside][0]:.6g} s lies outside the marked spans")

    # sel edges against the stage-1 and feedback crossings
    stage1 = np.sort(np.concatenate([
        measure.crossings(time, data["v(p1)"] - data["v(n1)"], 0.0, direction)
        for direction in ("rising", "falling")]))
    feedback = np.sort(np.concatenate([
        measure.crossings(time, data["v(p2)"] - data["v(n2)"], 0.0, direction)
        for direction in ("rising", "falling")]))
    # The rows take the windows of aligned reference edges. A reference edge
    # off the window kicks the feedback node through the muxes, and those
    # windows' margins are printed apart.
    nearest = window_measure.nearest_reference(sel_rise, sel_fall, ref_rise)
    aligned = np.array([kinds[index] == "aligned" for index in nearest])
    if not aligned.any() or aligned.all():
        raise spice.SimulationError(f"{frequency / 1e9:.1f} GHz: the train needs windows of "
                                    "aligned and of offset reference edges")
    margins = window_measure.select_margins(sel_rise[aligned], sel_fall[aligned], stage1,
                                            feedback, period)
    offset = window_measure.select_margins(sel_rise[~aligned], sel_fall[~aligned], stage1,
                                           feedback, period)

    # each window must hold one rising n2 edge, the one nearest its reference edge
    landed = []
    for opening, closing, index in zip(sel_rise, sel_fall, nearest):
        inside = n2_rise[(n2_rise > opening) & (n2_rise < closing)]
        target = n2_rise[np.argmin(np.abs(n2_rise - ref_rise[index]))]
        landed.append(inside.size == 1 and inside[0] == target)
    spacing = np.diff(sel_rise) / period

    # miss as the logic reads it, at the falling reference edge after each window
    samples = window_measure.sample_after(sel_fall, ref_fall)
    miss = digital(value_at(data, "v(miss)", samples), vdd)
    by_kind = {}
    for index, flag in zip(nearest, miss):
        by_kind.setdefault(kinds[index], []).append(int(flag))

    return {**margins,
            "offset_margin": offset["margin"], "offset_feedback_margin_t": offset["feedback_margin_t"],
            "width_min": (sel_fall - sel_rise).min(), "width_max": (sel_fall - sel_rise).max(),
            "landed": all(landed) and bool(np.all(np.abs(spacing - 16) < 0.25)),
            "miss": by_kind}


def main():
    corner = spice.corner_from_env()

    # ring and reference delays at this corner
    jobs = [(corner, f"calibrate_{tag(f)}", *body(corner, f, 0.0), SAVED, True)
            for f in FREQUENCIES]
    delays = {f: calibration(corner, run) for f, run in zip(FREQUENCIES, spice.run_many(jobs))}

    # one train a frequency: on the edge, then 0.3 T late and early of the centre
    jobs = []
    for frequency in FREQUENCIES:
        period = 1 / frequency
        reference_delay, ring_delay, centre = delays[frequency]
        shift = {"release": 0.0, "aligned": 0.0, "late": centre + OFFSET_T * period,
                 "early": centre - OFFSET_T * period}
        # n2 rises half a period after its source starts, the reference delay ahead of refp
        start = (reference_delay - ring_delay - period / 2) % period
        text, stop = body(corner, frequency, start, [shift[kind] for kind in TRAIN])
        jobs.append((corner, f"train_{tag(frequency)}", text, stop, SAVED, True))
    trains = dict(zip(FREQUENCIES, spice.run_many(jobs)))

    margins, feedback_margins, aligned_flags, offset_flags = [], [], [], []
    for frequency in FREQUENCIES:
        label = tag(frequency)
        period = 1 / frequency
        found = windows(corner, frequency, trains[frequency], TRAIN)
        for kind in ("aligned", "late", "early"):
            if not found["miss"].get(kind):
                raise spice.SimulationError(f"{frequency / 1e9:.1f} GHz: no window read "
                                            f"against a {kind} reference edge")
        spice.report({
            f"sel_margin_{label}_ps": found["margin"] * 1e12,
            f"sel_margin_{label}_t": found["feedback_margin_t"],
            f"sel_margin_offset_ref_{label}_ps": found["offset_margin"] * 1e12,
            f"sel_margin_offset_ref_{label}_t": found["offset_feedback_margin_t"],
            f"select_delay_min_{label}_ps": found["delay_min"] * 1e12,
            f"select_delay_max_{label}_ps": found["delay_max"] * 1e12,
            f"window_width_min_{label}_t": found["width_min"] / period,
            f"window_width_max_{label}_t": found["width_max"] / period,
            f"window_on_edge_{label}": int(found["landed"]),
            f"window_centre_{label}_t": delays[frequency][2] / period,
            f"miss_late_{label}": min(found["miss"]["late"]),
            f"miss_early_{label}": min(found["miss"]["early"]),
            f"miss_aligned_{label}": max(found["miss"]["aligned"])})
        margins.append(found["margin"])
        feedback_margins.append(found["feedback_margin_t"])
        aligned_flags += found["miss"]["aligned"]
        offset_flags += found["miss"]["late"] + found["miss"]["early"]

    spice.report({"sel_margin_ps": min(margins) * 1e12,
                  "sel_margin_t": min(feedback_margins),
                  "miss_aligned": max(aligned_flags),
                  "miss_offset": min(offset_flags)})


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"sel_gen: {error}", file=sys.stderr)
        sys.exit(1)
