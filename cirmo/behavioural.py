# ----------------------------------------------------------------------------
# behavioural.py : fitted ring stage and dividers of the settling run
# ----------------------------------------------------------------------------
import re
from dataclasses import replace
from typing import NamedTuple

import numpy as np

from cirmo import benchdeck, loopdeck, measure, ring_measure, spice
from cirmo.spice import ROOT

FOLDER    = ROOT / "benches" / "behavioural"
REPLACED  = ("delay_cell", "div16", "prescaler")
STAGE_START = (1.2, 1.2)
FIT_STEPS = 4
FIT_TOLERANCE = 1e-3
PERTURB   = 0.05
RING_STOP = 3.2e-9
RING_SETTLE = 1.0e-9
RING_STEP = 2e-12
RING_SAVED = ["v(i)", "v(ib)", "v(p2)", "v(n2)"]
EDGE_SHARE = 0.6


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def with_values(text, values):
    """A subcircuit's text with its .param lines set to values; an unknown name fails."""
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"parameter {name} = {value!r} is not a number")
        text, count = re.subn(rf"^\.param {name}\s*=\s*\S+", f".param {name} = {value:.6g}", text,
                              flags=re.M)
        if count != 1:
            raise ValueError(f"the subcircuit has {count} .param lines for {name}")
    return text


def swap_subckt(netlist, name, text):
    """netlist with the subcircuit name replaced by text, which must define it."""
    head = re.compile(rf"^\.subckt {name}\s", re.M | re.I)
    tail = re.compile(rf"^\.ends {name}\b", re.M | re.I)
    if len(head.findall(text)) != 1:
        raise ValueError(f"the replacement does not define {name} once")
    starts = [match.start() for match in head.finditer(netlist)]
    if len(starts) != 1:
        raise ValueError(f"the netlist defines {name} {len(starts)} times")
    end = tail.search(netlist, starts[0])
    if end is None:
        raise ValueError(f"{name} has no .ends in the netlist")
    stop = netlist.index("\n", end.end()) if "\n" in netlist[end.end():] else len(netlist)
    return netlist[:starts[0]] + text.strip() + netlist[stop:]


def model_text(name, values):
    path = FOLDER / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(path)
    return with_values(loopdeck.strip_includes(path.read_text()), values)


def settling_corner(corner, folder, stage, divider, prescaler):
    """The corner with its netlist's ring stage and dividers swapped for fitted models.

    Every other block keeps the transistor subcircuit of corner.netlist."""
    netlist = corner.netlist.read_text()
    for name, values in zip(REPLACED, (stage, divider, prescaler)):
        netlist = swap_subckt(netlist, name, model_text(name, values))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "settling_cells.spice"
    path.write_text(netlist)
    return replace(corner, netlist=path, folder=folder)


# ----------------------------------------------------------------------------
# Edge shape
# ----------------------------------------------------------------------------

def edge_times(t, plus, minus, settle, share=EDGE_SHARE):
    """Median rise and fall times of plus - minus between -share and +share of its swing.

    The swing is the mean of the settled peaks; the ring stage's feedback is
    close to a triangle, so its edges are taken over most of the swing."""
    t, plus = measure._waveform(t, plus, "plus")
    minus = measure._vector(minus, "minus")
    if minus.size != t.size:
        raise ValueError(f"time has {t.size} points and minus has {minus.size}")
    keep = t > settle
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"no samples after {settle:.3g} s")
    t, x = t[keep], (plus - minus)[keep]
    half = 0.5 * (x.max() - x.min())
    middle = 0.5 * (x.max() + x.min())
    if not half > 0:
        raise ValueError("the signal does not swing")
    low, high = middle - share * half, middle + share * half
    times = {}
    for direction, start, stop in (("rising", low, high), ("falling", high, low)):
        sign = 1 if direction == "rising" else -1
        begins = measure.crossings(t, sign * x, sign * start, "rising")
        ends = measure.crossings(t, sign * x, sign * stop, "rising")
        spans = [ends[ends > begin][0] - begin for begin in begins if np.any(ends > begin)]
        if not spans:
            raise ValueError(f"no complete {direction} edge after {settle:.3g} s")
        times[direction] = float(np.median(spans))
    return times["rising"], times["falling"]


# ----------------------------------------------------------------------------
# Ring stage
# ----------------------------------------------------------------------------

class StageFit(NamedTuple):
    values: dict
    rows: tuple
    edges: tuple
    runs: int


def ring_run(corner, code, vfine, name):
    body = benchdeck.ring(benchdeck.static_code(code), vfine, RING_STEP, RING_STOP, trap=True)
    data = spice.run(corner, name, body, tstop=RING_STOP, save=RING_SAVED).data
    period = ring_measure.settled_period(data["time"], data["v(i)"], data["v(ib)"],
                                         RING_SETTLE, name, 3)
    edges = edge_times(data["time"], data["v(n2)"], data["v(p2)"], RING_SETTLE)
    return 1 / period, edges


def fit_stage(corner, folder, code, points, edge_at):
    """Base and fine gains of the behavioural stage's tail from transistor ring points.

    points are (vfine, frequency) of the transistor ring deck at the band
    code. One more transistor run at edge_at gives the feedback edges and
    the first point of the fit, and the nearest of points the second, so
    the fit holds the frequency and the fine gain there. A Gauss-Newton fit of both gains on the relative
    frequency error starts from a Jacobian of perturbed runs and takes
    Broyden updates after it, at most FIT_STEPS of them."""
    points = [(float(v), float(f)) for v, f in points]
    if any(not (np.isfinite(v) and f > 0) for v, f in points):
        raise ValueError("a transistor point has no fine voltage or frequency")
    folder.mkdir(parents=True, exist_ok=True)
    frequency, transistor_edges = ring_run(replace(corner, folder=folder), code, edge_at,
                                           "transistor_edge")
    runs = 1
    others = [point for point in points if abs(point[0] - edge_at) > 1e-3]
    if not others:
        raise ValueError("the stage fit needs a transistor point away from the edge's")
    # the lock's own point and the nearest other one set the gain there
    points = [(float(edge_at), frequency), min(others, key=lambda p: abs(p[0] - edge_at))]

    def residuals(gains, tag):
        nonlocal runs
        values = {"base_gain": gains[0], "fine_gain": gains[1]}
        stage = settling_corner(corner, folder / tag, values, {}, {})
        found = []
        for index, (vfine, target) in enumerate(points):
            reached, _ = ring_run(stage, code, vfine, f"point_{index}")
            runs += 1
            found.append(reached / target - 1)
        return np.array(found)

    gains = np.array(STAGE_START)
    error = residuals(gains, "start")
    jacobian = np.column_stack([(residuals(gains + step, f"perturb_{index}") - error) / PERTURB
                                for index, step in enumerate(np.eye(2) * PERTURB)])
    for count in range(FIT_STEPS):
        if np.max(np.abs(error)) <= FIT_TOLERANCE:
            break
        move = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        gains = gains + move
        if np.any(gains <= 0):
            raise spice.SimulationError(f"the stage fit left a gain at {gains}")
        fresh = residuals(gains, f"step_{count}")
        jacobian += np.outer(fresh - error - jacobian @ move, move) / (move @ move)
        error = fresh
    if np.max(np.abs(error)) > FIT_TOLERANCE:
        raise spice.SimulationError(f"the stage fit left {np.max(np.abs(error)):.2%} of "
                                    f"frequency error after {FIT_STEPS} steps")

    values = {"base_gain": float(gains[0]), "fine_gain": float(gains[1])}
    stage = settling_corner(corner, folder / "fitted", values, {}, {})
    _, fitted_edges = ring_run(stage, code, edge_at, "edge")
    runs += 1
    rows = tuple((v, f, f * (1 + e)) for (v, f), e in zip(points, error))
    return StageFit(values, rows, (transistor_edges, fitted_edges), runs)


# ----------------------------------------------------------------------------
# Dividers
# ----------------------------------------------------------------------------

DIVIDER_STAGES = 4
PRESCALER_STAGES = 3
DIVIDER_RELEASE = 0.2e-9
DIVIDER_CYCLES = 1
DIVIDER_SAVED = ["v(q)", "v(i)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(pre_clk)",
                 "i(Vsq)", "i(Vsqb)", "i(Vsi)"]
SENSE = 1e-12
DELAY_TOLERANCE = 0.5e-12


class DividerFit(NamedTuple):
    divider: dict
    prescaler: dict
    transistor: dict
    fitted: dict


def divider_body(vdd, ring_hz):
    """The dividers on out_buf drivers of a ring-like source, with their core loads.

    The source's edges pass 100 Ohm and the output buffer of the core, whose
    10 fF load the dividers' inputs join through sense sources, and the
    select generator takes the divide-by-16's outputs as in the core."""
    period = 1 / ring_hz
    edge = 15e-12
    high = period / 2 - edge
    stop = DIVIDER_RELEASE + (DIVIDER_CYCLES + 1.5) * 16 * period
    lines = [
        f"Vdd vdd 0 {vdd}",
        "",
        "* ring phases",
        f"Vckp srcp 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})",
        f"Vckn srcn 0 pulse({vdd} 0 0 {edge} {edge} {high} {period})",
        "Rckp srcp inp 100",
        "Rckn srcn inn 100",
        "Xbq  inp q  vdd 0 out_buf",
        "Xbqb inn qb vdd 0 out_buf",
        "Xbi  inp i  vdd 0 out_buf",
        f"Cq  q  0 {loopdeck.OUTPUT_LOAD}",
        f"Cqb qb 0 {loopdeck.OUTPUT_LOAD}",
        f"Ci  i  0 {loopdeck.OUTPUT_LOAD}",
        "Vsq  q  ckq  0",
        "Vsqb qb ckqb 0",
        "Vsi  i  cki  0",
        "",
        "* resets released together",
        f"Vrst rstb 0 pwl(0 0 {DIVIDER_RELEASE} 0 {DIVIDER_RELEASE + 20e-12} {vdd})",
        "",
        "* dividers and the decode",
        "Xdiv ckq ckqb rstb d0 d1 d2 d3 vdd 0 div16",
        "Xsel d0 d1 d2 d3 q qb i 0 q qb 0 vdd vdd sel selb miss nc vdd 0 sel_gen",
        "Xpre cki rstb pre_clk vdd 0 prescaler",
        f"Cpre pre_clk 0 {loopdeck.LOGIC_LOAD}",
        "Cnc nc 0 {cwire}",
        ".options klu method=trap",
        f".tran 0.2p {stop} 0 {RING_STEP} uic"]
    return "\n".join(lines), stop


def _delays(outputs, clocks, name):
    """Median delay from the latest rising clock crossing to each output crossing."""
    outputs = outputs[outputs > clocks[0]]
    if outputs.size < 2:
        raise ValueError(f"{name}: fewer than two output crossings after the first clock")
    index = np.searchsorted(clocks, outputs) - 1
    return float(np.median(outputs - clocks[index]))


def divider_timing(data, vdd, start):
    """Delays, ramps and input loads of the dividers in one run.

    Each stage of the divide-by-16 is timed from the rising crossing of its
    own clock (the ring phase q, then the stage before), and the prescaler's
    output from the rising crossing of i. Ramps are 20-80 % times; loads are
    the charge into each input over its rising edges, divided by the supply."""
    t = data["time"]

    def rising(name, level=0.5):
        found = measure.crossings(t, data[name], level * vdd, "rising")
        return found[found > start]

    def falling(name):
        found = measure.crossings(t, data[name], 0.5 * vdd, "falling")
        return found[found > start]

    timing = {}
    clock = rising("v(q)")
    if clock.size < 2:
        raise ValueError("the ring phase has fewer than two edges after the release")
    ramps = []
    for stage in range(DIVIDER_STAGES):
        name = f"v(d{stage})"
        timing[f"rise{stage}"] = _delays(rising(name), clock, f"d{stage} rising")
        timing[f"fall{stage}"] = _delays(falling(name), clock, f"d{stage} falling")
        low, high = rising(name, 0.2), rising(name, 0.8)
        ramps += [high[high > begin][0] - begin for begin in low if np.any(high > begin)]
        clock = rising(name)
    if not ramps:
        raise ValueError("no divider output completes a ramp")
    timing["ramp"] = float(np.median(ramps))
    clock = rising("v(i)")
    timing["pre_rise"] = _delays(rising("v(pre_clk)"), clock, "pre_clk rising")
    timing["pre_fall"] = _delays(falling("v(pre_clk)"), clock, "pre_clk falling")
    low, high = rising("v(pre_clk)", 0.2), rising("v(pre_clk)", 0.8)
    spans = [high[high > begin][0] - begin for begin in low if np.any(high > begin)]
    if not spans:
        raise ValueError("pre_clk completes no ramp")
    timing["pre_ramp"] = float(np.median(spans))
    for name, key in (("i(Vsq)", "cin"), ("i(Vsqb)", "cinb"), ("i(Vsi)", "pre_cin")):
        edges = rising("v(q)" if key != "pre_cin" else "v(i)")
        charges = []
        for begin, end in zip(edges[:-1] - 30e-12, edges[:-1] + 30e-12):
            inside = (t >= begin) & (t <= end)
            charges.append(np.trapezoid(data[name][inside], t[inside]))
        timing[key] = abs(float(np.median(charges))) / vdd
    return timing


def _model_values(timing, offsets):
    """Behavioural parameters from transistor timing less each path's own offset."""
    ramp = timing["ramp"] / 0.6
    divider = {"ramp": ramp, "cin": timing["cin"], "cinb": timing["cinb"], "sense": SENSE}
    for stage in range(DIVIDER_STAGES):
        for edge in ("rise", "fall"):
            key = f"{edge}{stage}"
            divider[key] = timing[key] - offsets[key]
    pre_ramp = timing["pre_ramp"] / 0.6
    prescaler = {"ramp": pre_ramp, "cin": timing["pre_cin"], "sense": SENSE,
                 "rise0": 1e-12, "fall0": 1e-12, "rise1": 1e-12, "fall1": 1e-12,
                 "rise2": timing["pre_rise"] - offsets["pre_rise"],
                 "fall2": timing["pre_fall"] - offsets["pre_fall"]}
    if any(value <= 0 for value in list(divider.values()) + list(prescaler.values())):
        raise spice.SimulationError("a fitted divider delay or load is not positive")
    return divider, prescaler


def fit_dividers(corner, folder, ring_hz):
    """Behavioural dividers timed like the transistor ones in a lean run at ring_hz.

    The delays of a behavioural run differ from its parameters by the input
    sense and the output ramp, a fixed offset for each path, which one
    behavioural run with trial values gives; a second run checks the fit."""
    folder.mkdir(parents=True, exist_ok=True)
    body, stop = divider_body(corner.vdd, ring_hz)
    start = DIVIDER_RELEASE + 2 / ring_hz
    lean = replace(corner, folder=folder)
    transistor = divider_timing(spice.run(lean, "dividers", body, tstop=stop,
                                          save=DIVIDER_SAVED).data, corner.vdd, start)

    def behavioural(divider, prescaler, tag):
        model = settling_corner(corner, folder / tag, {}, divider, prescaler)
        data = spice.run(model, "dividers", body, tstop=stop, save=DIVIDER_SAVED).data
        return divider_timing(data, corner.vdd, start)

    zero = {key: 0.0 for key in transistor}
    trial_divider, trial_prescaler = _model_values(transistor, zero)
    trial = behavioural(trial_divider, trial_prescaler, "trial")
    offsets = {key: trial[key] - transistor[key] for key in transistor}
    divider, prescaler = _model_values(transistor, offsets)
    fitted = behavioural(divider, prescaler, "fitted")
    for key in [key for key in transistor if key.startswith(("rise", "fall", "pre_r", "pre_f"))]:
        if abs(fitted[key] - transistor[key]) > DELAY_TOLERANCE:
            raise spice.SimulationError(f"the behavioural dividers miss {key} by "
                                        f"{(fitted[key] - transistor[key]) * 1e12:.2f} ps")
    return DividerFit(divider, prescaler, transistor, fitted)
