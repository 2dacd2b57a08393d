# ----------------------------------------------------------------------------
# block_noise.py : noise estimates of detector, reference path and fine input
# ----------------------------------------------------------------------------
import math
import re
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

from cirmo import benchdeck, measure, spice

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# spectra
BAND_LOW          = 1e4
FIT_HIGH          = 1e9
SWEEP_HIGH        = 1e12
PER_DECADE        = 10
FIT_TOLERANCE     = 0.5

# node noise decks
SENSE             = 1.0
CAPACITANCE_RANGE = (0.05e-15, 200e-15)

# edge run
REF_EDGE          = 500e-12
FB_LEAD           = 32e-12
FB_EARLIEST       = 250e-12
EDGE_START        = 400e-12
EDGE_STOP         = 650e-12
MAX_STEP          = 1e-12
SLOPE_STEP        = 1e-12
MID_CODE          = 16

# detector
PAIR_NODES        = (("xp", "dap"), ("xn", "dan"))
DECISION          = 0.9
MAX_WINDOW        = 100e-12
ALIGN_GOAL        = 1e-12
ALIGNMENT         = 3e-12
ALIGN_RUNS        = 3

# reference path, complementary pairs together
REF_STAGES        = (("ina",), ("ref",), ("refpb", "refnb"), ("refp", "refn"))

# fine input
FINE_HOLD         = 1e6
FINE_STEP         = 10e-3
FINE_MATCH        = 1e-3
FINE_CELLS        = 3
COLD_SHUNT        = 1e10


class DetectorNoise(NamedTuple):
    timing_noise: float      # s rms, input-referred timing noise of one decision
    slope: float             # V/s, slope of dap - dan at the decision


class ReferenceNoise(NamedTuple):
    edge_jitter: float       # s rms added to each rising reference edge by ref_buf


class FineNoise(NamedTuple):
    white: float             # V^2/Hz one-sided, referred to vfine
    flicker: float           # V^2, S(f) = flicker / f, referred to vfine
    corner_hz: float         # flicker / white


class FineSpectrum(NamedTuple):
    frequency: np.ndarray    # Hz
    density: np.ndarray      # V^2/Hz referred to vfine
    white: float             # V^2/Hz
    flicker: float           # V^2
    walk: float              # V^2 Hz, S(f) = walk / f^2
    vfine: float             # V
    gain: float              # d(vfn)/d(vfine)


class Device(NamedTuple):
    name: str
    nets: tuple
    rest: str


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def checked_spectrum(frequency, density, name):
    """Frequency and one-sided density as arrays; a negative, NaN or empty one fails.

    A fully-on device's thermal noise can come out negative in the kit's models,
    so every density is checked before it is used."""
    frequency = measure._increasing(frequency, f"{name} frequency")
    density = measure._vector(density, name)
    if density.size != frequency.size:
        raise ValueError(f"{name} has {density.size} points for {frequency.size} frequencies")
    if frequency[0] <= 0:
        raise ValueError(f"{name} starts at {frequency[0]} Hz")
    if np.any(density < 0):
        worst = frequency[np.argmin(density)]
        raise spice.SimulationError(f"{name} is negative at {worst:.3g} Hz")
    return frequency, density


def integrate(frequency, density, low, high):
    """Integral of a density from low to high.

    Each segment between two points is taken as a power of frequency (a
    straight line in log-log) and integrated exactly, so white, 1/f and 1/f^2
    parts come out right at any point spacing."""
    frequency, density = checked_spectrum(frequency, density, "density")
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise ValueError(f"band {low:.3g} to {high:.3g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:.3g} to {high:.3g} Hz lies outside the sweep "
                         f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if np.any(density <= 0):
        raise spice.SimulationError("density has a zero inside the band")

    log_f = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([math.log(low)], log_f[inside], [math.log(high)]))
    values = np.interp(points, log_f, np.log(density))
    span = np.diff(points)
    power = np.diff(values) / span + 1
    start = np.exp(values[:-1] + points[:-1])
    flat = np.abs(power) < 1e-9
    growth = np.where(flat, span, np.expm1(power * span) / np.where(flat, 1, power))
    return float(np.sum(start * growth))


def timing_rms(voltage_rms, slope):
    """Timing noise of a voltage noise on an edge of the given slope."""
    if not (np.isfinite(voltage_rms) and voltage_rms >= 0):
        raise ValueError(f"voltage noise {voltage_rms} must be finite and not negative")
    if not (np.isfinite(slope) and slope != 0):
        raise ValueError(f"slope {slope} V/s cannot refer a voltage to time")
    return float(voltage_rms / abs(slope))


def power_sum(values):
    """Root of the sum of squares of independent rms figures."""
    values = measure._vector(values, "rms values")
    if np.any(values < 0):
        raise ValueError("an rms figure is negative")
    return float(math.sqrt(np.sum(values ** 2)))


def charge_timing(current_density, frequency, window, current, low=BAND_LOW):
    """Timing noise of a node that integrates its noise current over window.

    The charge of a window of length T has the noise of the current density
    integrated up to 1/(2T), times T; divided by the current that moves the
    edge it gives the edge's timing noise."""
    if not (np.isfinite(window) and window > 0):
        raise ValueError(f"window {window} s must be positive")
    if not (np.isfinite(current) and current != 0):
        raise ValueError(f"current {current} A moves no edge")
    charge = window * math.sqrt(integrate(frequency, current_density, low, 1 / (2 * window)))
    return float(charge / abs(current))


def fit_white_flicker(frequency, density, low=BAND_LOW, high=FIT_HIGH):
    """white + flicker/f + walk/f^2 fitted to a density over [low, high].

    Least squares on the relative error, no term negative. The 1/f^2 term holds
    leakage current noise integrated on the filter. A density that the three
    terms miss by more than FIT_TOLERANCE anywhere fails."""
    frequency, density = checked_spectrum(frequency, density, "density")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 4:
        raise ValueError(f"{band.sum()} points between {low:.3g} and {high:.3g} Hz")
    f, s = frequency[band], density[band]
    if np.any(s <= 0):
        raise spice.SimulationError("density has a zero inside the fit band")
    basis = np.column_stack([np.ones_like(f), 1 / f, 1 / f ** 2]) / s[:, None]
    terms, _ = nnls(basis, np.ones_like(f))
    white, flicker, walk = (float(value) for value in terms)
    if not white > 0:
        raise spice.SimulationError("the fit leaves no white part")
    model = white + flicker / f + walk / f ** 2
    miss = float(np.max(np.abs(model / s - 1)))
    if miss > FIT_TOLERANCE:
        raise spice.SimulationError(f"white, 1/f and 1/f^2 parts miss the density by "
                                    f"{miss:.0%}")
    return white, flicker, walk


# ----------------------------------------------------------------------------
# .noise output
# ----------------------------------------------------------------------------

def noise_lines(output, source, low, high):
    """Analysis lines of one .noise run, with densities in V^2/Hz and every device.

    KLU gives wrong .noise results, so the sparse solver is named."""
    return [".options sparse",
            f".noise {output} {source} dec {PER_DECADE} {low:.6g} {high:.6g} 1",
            ".control", "set sqrnoise", ".endc"]


def device_totals(data):
    """Density of each noise source in a noise1 plot, keyed by device path.

    wrdata names a device's total onoise_<device> and its parts
    onoise_<device>_<part>; only totals are kept."""
    keys = {key for key in data if key.startswith("onoise_") and key != "onoise_spectrum"}

    def part(key):
        cuts = [index for index, letter in enumerate(key) if letter == "_"][1:]
        return any(key[:index] in keys for index in cuts)

    return {key[len("onoise_"):]: data[key] for key in sorted(keys) if not part(key)}


def read_noise(data, name):
    """Frequency, output and input densities and device totals of a .noise run."""
    if not data:
        raise spice.SimulationError(f"{name}: no .noise output")
    for key in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if key not in data:
            raise spice.SimulationError(f"{name}: .noise output has no {key}")
    frequency, output = checked_spectrum(data["frequency"], data["onoise_spectrum"],
                                         f"{name} output")
    _, referred = checked_spectrum(frequency, data["inoise_spectrum"], f"{name} input")
    totals = device_totals(data)
    if not totals:
        raise spice.SimulationError(f"{name}: .noise output has no device densities")
    for device, density in totals.items():
        checked_spectrum(frequency, density, f"{name} {device}")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise spice.SimulationError(f"{name}: output or input density is zero")
    return frequency, output, referred, totals


def selected(totals, pattern, name):
    """Sum of the device densities whose path matches pattern."""
    chosen = [density for device, density in totals.items() if re.search(pattern, device)]
    if not chosen:
        raise spice.SimulationError(f"{name}: no device matches {pattern}")
    return np.sum(chosen, axis=0)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subckt(text, name):
    """Ports and devices (N lines) of one subcircuit in a netlist text."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [line.split("$")[0].strip() for line in joined.splitlines()]
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
            break
    if start is None:
        raise ValueError(f"subcircuit {name} is not in the netlist")
    ports = tuple(lines[start].split()[2:])
    devices = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return ports, devices
        words = line.split()
        if words and words[0][0] in "Nn":
            if len(words) < 6:
                raise ValueError(f"device line {line!r} has too few fields")
            devices.append(Device(words[0], tuple(words[1:5]), " ".join(words[5:])))
    raise ValueError(f"subcircuit {name} has no .ends")


def devices_on(devices, net):
    """Devices whose channel ends at net."""
    chosen = [device for device in devices if net in (device.nets[0], device.nets[2])]
    if not chosen:
        raise ValueError(f"no channel ends at {net}")
    return chosen


def net_vectors(ports, instance, nets):
    """Saved vector of each net of an instance whose ports carry their own names."""
    vectors = {}
    for net in nets:
        if net in ("vdd", "vss"):
            continue
        vectors[net] = f"v({net})" if net in ports else f"v({instance}.{net})"
    return vectors


# ----------------------------------------------------------------------------
# Edge run
# ----------------------------------------------------------------------------

# The detector bench's circuit: the reference through ref_buf with the ring's
# muxes as lumped load, the feedback from starved drivers with the cell latch.
EDGE_DECK = """
.subckt noise_inv a y vdd vss nfin=2
Nn y a vss vss nmos_rvt l=20n nfin={nfin}
Np y a vdd vdd pmos_rvt l=20n nfin={nfin}
.ends noise_inv

.subckt noise_starved a y vbn vdd vss
Nn  y a sn vss nmos_rvt l=20n nfin=2
Ntn sn vbn vss vss nmos_rvt l=20n nfin=2
Np  y a vdd vdd pmos_rvt l=20n nfin=2
Cwn sn vss {cwire}
.ends noise_starved

* supply ramps from zero, since the latches leave no operating point
Vdd  vdd 0 pwl(0 0 200p {vdd})
Vss  vss 0 0
Vbn  vbn 0 {0.45*vdd/0.7}

* reference
Vref ref_src 0 pulse(0 {vdd} @REF@ 20p 20p 1.98n 4n)
Rref ref_src ref_in {100*rscale}
Xref ref_in refp refn refc vdd vss ref_buf
Clp  refp 0 {4.5f*cscale}
Cln  refn 0 {4.5f*cscale}
Clc  refc 0 {2f*cscale}

* feedback, ring stage 2 stand-in
Vfa  fa 0 pwl(0 0 @FB@ 0 @FBEND@ {vdd})
Vfb  fb 0 pwl(0 {vdd} @FB@ {vdd} @FBEND@ 0)
Rfa  fa fa1 {1k*rscale}
Rfb  fb fb1 {1k*rscale}
Xfa1 fa1 fa2 vdd vss noise_inv nfin=2
Xfb1 fb1 fb2 vdd vss noise_inv nfin=2
Xfa2 fa2 fbp vbn vdd vss noise_starved
Xfb2 fb2 fbn vbn vdd vss noise_starved
Xla  fbp fbn vdd vss noise_inv nfin=1
Xlb  fbn fbp vdd vss noise_inv nfin=1
Xmux fbp fbn refp refn vss vdd lmp lmn vdd vss inj_mux
Clmp lmp 0 {1f*cscale}
Clmn lmn 0 {1f*cscale}
Cfp  fbp 0 {2f*cscale}
Cfn  fbn 0 {2f*cscale}

* pump inputs
Xle  early lea vdd vss noise_inv nfin=2
Xll  late  lla vdd vss noise_inv nfin=2
"""

DETECTOR = ("Xpd refc refp refn fbp fbn cal_en trim0 trim1 trim2 trim3 trim4 early late"
            " vdd vss pd")


def edge_body(lead=FB_LEAD):
    """Deck of one reference edge and one feedback edge whose source leads it.

    The feedback makes a single edge from settled levels. At ss the stand-in
    driver does not reach the rails within half of a 250 ps period, and a
    periodic feedback then crossed off its own edge."""
    start = REF_EDGE - lead
    if not FB_EARLIEST <= start <= EDGE_STOP - 100e-12:
        raise ValueError(f"a feedback edge {lead * 1e12:.1f} ps ahead of the reference "
                         "leaves the run")
    lines = [EDGE_DECK
             .replace("@REF@", f"{REF_EDGE:.6g}")
             .replace("@FB@", f"{start:.6g}")
             .replace("@FBEND@", f"{start + 20e-12:.6g}"),
             "* run mode at mid trim", "Vcal cal_en 0 0"]
    for bit in range(5):
        level = "pwl(0 0 200p {vdd})" if MID_CODE >> bit & 1 else "0"
        lines.append(f"Vt{bit} trim{bit} 0 {level}")
    lines += [DETECTOR, ".option method=gear",
              f".tran 0.5p {EDGE_STOP:.6g} {EDGE_START:.6g} {MAX_STEP:.3g}"]
    return "\n".join(lines)


def edge_run(corner, tag, vectors, lead=FB_LEAD, shared=None):
    """Saved vectors of the edge run at lead.

    shared holds a run at FB_LEAD that saved more vectors, which serves in
    place of a new run at that lead."""
    if shared is not None and lead == FB_LEAD:
        data = shared
    else:
        data = spice.run(corner, f"{tag}_edge", edge_body(lead), tstop=EDGE_STOP,
                         save=sorted(set(vectors))).data
    missing = [vector for vector in vectors if vector not in data]
    if missing:
        raise spice.SimulationError(f"{tag} edge run lost {' '.join(missing)}")
    return data


def slope_at(t, v, time, step=SLOPE_STEP):
    """Central difference of a waveform at one time."""
    t, v = measure._waveform(t, v, "waveform")
    if not (t[0] <= time - step and time + step <= t[-1]):
        raise ValueError(f"{time:.6g} s is too close to the end of the run")
    return float((np.interp(time + step, t, v) - np.interp(time - step, t, v)) / (2 * step))


def first_crossing(t, v, level, after):
    """First crossing of level, either way, after a time, and the slope there."""
    times = measure.crossings(t, v, level, "both")
    times = times[times > after]
    if times.size == 0:
        raise spice.SimulationError(f"no crossing of {level:.3g} V after {after:.6g} s")
    return float(times[0]), slope_at(t, v, times[0])


def levels(data, vectors, time, vdd):
    """Voltage of every net at one time of the edge run."""
    values = {"vdd": vdd, "vss": 0.0}
    for net, vector in vectors.items():
        values[net] = float(np.interp(time, data["time"], data[vector]))
    return values


# ----------------------------------------------------------------------------
# Node noise at a held bias
# ----------------------------------------------------------------------------

# A DC point of the whole block does not serve. With the clock high the
# StrongARM's integrating nodes discharge fully and leave the input pair in
# triode (6 mV across it at tt), and every stage of ref_buf after the input
# sits inside a latch loop whose mid point lies on the unstable branch of its
# DC curve, which Newton does not hold. The devices whose channels end on one
# node are therefore put on DC sources at the voltages that the edge run shows
# at the chosen instant, with the node held through a 1 Ohm sense resistor, and
# .noise of that deck gives the node's noise current.

def node_body(devices, voltages, node, source=None):
    """Devices of one node with every other net on a DC source and the node held
    through the sense resistor; source names the net whose source gets ac 1."""
    nets = sorted({net for device in devices for net in device.nets} - {node})
    stimulus = " ac 1" if source == node else ""
    lines = [f"Vsense node_src 0 dc {voltages[node]:.9g}{stimulus}",
             f"Rsense node_src n_{node} {SENSE}"]
    for net in nets:
        stimulus = " ac 1" if source == net else ""
        lines.append(f"V_{net} n_{net} 0 dc {voltages[net]:.9g}{stimulus}")
    for device in devices:
        lines.append(" ".join([device.name] + [f"n_{net}" for net in device.nets]
                              + [device.rest]))
    return lines


def node_noise(corner, tag, devices, voltages, node, gate=None, high=SWEEP_HIGH):
    """Noise current density into node (A^2/Hz), the devices' DC current into it
    (A) and, with a gate net, their noise referred to that gate (V^2/Hz).

    Two runs: one DC point for the current through the sense resistor and one
    .noise at the same point, of which only the node's own devices are kept."""
    if gate is not None and gate not in {net for device in devices for net in device.nets}:
        raise ValueError(f"{gate} is not a net of the devices on {node}")
    hold = voltages[node]
    point = spice.run(corner, f"{tag}_dc", "\n".join(
        node_body(devices, voltages, node)
        + [".options sparse", f".dc Vsense {hold:.9g} {hold:.9g} 1"]), save=["i(vsense)"])
    current = point.data.get("i(vsense)")
    if current is None or current.size != 1 or not np.isfinite(current[0]):
        raise spice.SimulationError(f"{tag}: the DC point gave no current")

    stimulus = gate if gate is not None else node
    source = f"V_{gate}" if gate is not None else "Vsense"
    run = spice.run(corner, f"{tag}_noise", "\n".join(
        node_body(devices, voltages, node, stimulus)
        + noise_lines(f"v(n_{node})", source, BAND_LOW, high)), save=["noise1.all"])
    frequency, output, referred, totals = read_noise(run.data, tag)
    names = [device.name.lower() for device in devices]
    missing = [name for name in names if name not in totals]
    if missing:
        raise spice.SimulationError(f"{tag}: no density for {' '.join(missing)}")
    own = np.sum([totals[name] for name in names], axis=0)
    density = own / SENSE ** 2
    input_density = own * referred / output if gate is not None else None
    return frequency, density, float(current[0]), input_density


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def decision_edge(data, vectors, vdd):
    """Integration window, its middle, and the crossing of dap - dan nearest it
    with its slope."""
    t = data["time"]
    clock, _ = first_crossing(t, data[vectors["ckp"]], vdd / 2, REF_EDGE)
    common = (data[vectors["sp"]] + data[vectors["sn"]]) / 2
    end, _ = first_crossing(t, common, DECISION * vdd, clock)
    window = end - clock
    if not 0 < window < MAX_WINDOW:
        raise spice.SimulationError(f"integration time {window * 1e12:.2f} ps is not a window")
    middle = clock + window / 2
    difference = data[vectors["dap"]] - data[vectors["dan"]]
    crossings = measure.crossings(t, difference, 0.0, "both")
    if crossings.size == 0:
        raise spice.SimulationError("the feedback edge never crosses at the comparator")
    crossing = float(crossings[np.argmin(np.abs(crossings - middle))])
    return window, middle, crossing, abs(slope_at(t, difference, crossing))


def detector_vectors(corner):
    """Devices on each integrating node and the vectors that the edge run must save."""
    ports, devices = subckt(corner.netlist.read_text(), "pd")
    sides = {node: devices_on(devices, node) for node, _ in PAIR_NODES}
    nets = {net for group in sides.values() for device in group for net in device.nets}
    return sides, net_vectors(ports, "xpd", nets | {"ckp", "sp", "sn", "dap", "dan"})


def detector_noise(corner, shared=None):
    """Input-referred timing noise of one decision of the detector (an ESTIMATE).

    ngspice has no periodic noise analysis and its devices are silent in a
    transient, so the figure is an estimate from device noise at simulated
    bias points. A short run of the detector bench's circuit gives the
    integration time T (the clock's mid crossing to the mean of sp and sn
    falling to 0.9 vdd) and the bias at T/2. The devices on each integrating
    node are held at that bias, their noise is referred to the input pair's
    gate and integrated from 10 kHz to 1/(2T), the noise bandwidth of a
    window of length T. The slope is that of dap - dan, the feedback edge at
    the comparator's gates, at its crossing nearest the decision."""
    sides, vectors = detector_vectors(corner)
    # each run moves the feedback edge by what it missed the decision by in the last
    lead = FB_LEAD
    for attempt in range(ALIGN_RUNS):
        data = edge_run(corner, f"detector_{attempt}", vectors.values(), lead, shared)
        window, middle, crossing, slope = decision_edge(data, vectors, corner.vdd)
        if abs(crossing - middle) <= ALIGN_GOAL:
            break
        lead += crossing - middle
    if abs(crossing - middle) > ALIGNMENT:
        raise spice.SimulationError(f"the feedback edge crosses {(crossing - middle) * 1e12:.2f} "
                                    "ps from the decision")
    bias = levels(data, vectors, middle, corner.vdd)

    referred = []
    for node, gate in PAIR_NODES:
        frequency, _, _, input_density = node_noise(corner, f"detector_{node}", sides[node],
                                                    bias, node, gate=gate)
        referred.append(integrate(frequency, input_density, BAND_LOW, 1 / (2 * window)))
    voltage = math.sqrt(sum(referred))
    return DetectorNoise(timing_rms(voltage, slope), slope)


# ----------------------------------------------------------------------------
# Reference path
# ----------------------------------------------------------------------------

def reference_vectors(corner):
    """Devices on each stage's node and the vectors that the edge run must save."""
    ports, devices = subckt(corner.netlist.read_text(), "ref_buf")
    nodes = [node for stage in REF_STAGES for node in stage]
    groups = {node: devices_on(devices, node) for node in nodes}
    nets = {net for group in groups.values() for device in group for net in device.nets}
    return groups, net_vectors(ports, "xref", nets | set(nodes) | {"ref_in"})


def reference_noise(corner, shared=None):
    """Jitter that ref_buf adds to each rising reference edge (an ESTIMATE).

    ngspice has no periodic noise analysis and its devices are silent in a
    transient, so the figure is an estimate from device noise at simulated
    bias points. A short run of the detector bench's circuit gives each
    stage's crossing of mid-supply and its slope. At that instant the devices
    whose channels end on the stage's node are held at the run's voltages,
    and their noise current is integrated over the window T = (vdd/2)/slope
    in which the node moves to mid-supply, that is up to the stage's own
    bandwidth 1/(2T). Charge over current gives the node's timing noise; a
    complementary pair's crossing moves by the mean of its two nodes. The
    stages add in power. refp and refn reach the muxes directly, so nothing
    else lies on the path."""
    groups, vectors = reference_vectors(corner)
    data = edge_run(corner, "reference", vectors.values(), FB_LEAD, shared)
    t = data["time"]
    vdd = corner.vdd
    edge, _ = first_crossing(t, data[vectors["ref_in"]], vdd / 2, REF_EDGE - 50e-12)

    stages = []
    for stage in REF_STAGES:
        timing = []
        for node in stage:
            time, slope = first_crossing(t, data[vectors[node]], vdd / 2, edge)
            window = vdd / 2 / abs(slope)
            frequency, density, current, _ = node_noise(
                corner, f"reference_{node}", groups[node], levels(data, vectors, time, vdd),
                node)
            capacitance = abs(current / slope)
            if not CAPACITANCE_RANGE[0] < capacitance < CAPACITANCE_RANGE[1]:
                raise spice.SimulationError(
                    f"{node}: current {current:.3g} A over slope {slope:.3g} V/s is "
                    f"{capacitance * 1e15:.3g} fF, not a node capacitance")
            timing.append(charge_timing(density, frequency, window, current))
        stages.append(power_sum(timing) / len(stage))
    return ReferenceNoise(power_sum(stages))


def edge_noise(corner):
    """Detector and reference path estimates, whose decks share the first edge run.

    The reference's run is the detector's first alignment run, so one run at
    FB_LEAD saves the vectors of both."""
    _, detector_saved = detector_vectors(corner)
    _, reference_saved = reference_vectors(corner)
    shared = edge_run(corner, "detector_0",
                      [*detector_saved.values(), *reference_saved.values()])
    return detector_noise(corner, shared), reference_noise(corner, shared)


# ----------------------------------------------------------------------------
# Fine input
# ----------------------------------------------------------------------------

FINE_DECK = """
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}

* controls of a locked, idle pump: window high, no decision, tracking gear
Xen    hi  en        vdd vss bench_drive
Xwin   hi  win       vdd vss bench_drive
Xcpen  hi  cp_en     vdd vss bench_drive
Xearly vss early     vdd vss bench_drive
Xlate  vss late      vdd vss bench_drive
Xboost vss boost     vdd vss bench_drive
Xfup   vss fup       vdd vss bench_drive
Xfdn   vss fdn       vdd vss bench_drive
Xpre   vss vf_preset vdd vss bench_drive

Xbias vfine en vbn vfn vbp vdd vss bias
Xcp   early late win cp_en boost fup fdn vf_preset vfine vbp vbn vdd vss cp
Xlpf  vfine vss lpf
Cw1   vbn vss {cwire}
Cw2   vfn vss {cwire}
Cw3   vbp vss {cwire}
"""


def fine_body(corner, hold, stimulus=""):
    """Pump, filter and bias with the ring's tails as load, vfine held at DC.

    vfine is fed through a 1 MH inductor, which stands for the loop holding
    its DC level: it carries the pump's leakage (about 6 nA at ss, which lifted
    vfine by 0.6 V through a 100 MOhm feed), adds no noise, and resonates with
    the filter near 100 Hz, far below the band."""
    lines = [benchdeck.DRIVERS, FINE_DECK, "* fine tails of the ring stages, code 16"]
    for index in range(1, FINE_CELLS + 1):
        lines.append(f"Xcell{index} hi vss o{index}p o{index}n vss vss vss vss hi vbn vfn "
                     "vdd vss delay_cell")
    lines += [f"Vhold hold 0 dc {hold:.9g}{stimulus}", f"Lhold hold vfine {FINE_HOLD:.6g}",
              # gmin stepping fails on the cells' latches and costs seconds
              ".options gminsteps=0"]
    if corner.temp < 0:
        # as in the pump bench: below 0 C some inner nodes of the gates have too
        # little conductance for the operating point, so every node gets a shunt
        lines.append(f".options rshunt={COLD_SHUNT:.3g}")
    return lines


def fine_point(corner, vfine, tag):
    """d(vfn)/d(vfine) at vfine, from three DC points FINE_STEP apart."""
    run = spice.run(corner, f"{tag}_sweep", "\n".join(
        fine_body(corner, vfine)
        + [".options sparse", f".dc Vhold {vfine - FINE_STEP:.6g} {vfine + FINE_STEP:.6g} "
                              f"{FINE_STEP:.6g}"]),
        save=["v(vfine)", "v(vfn)"])
    hold = measure._vector(run.data.get("v-sweep"), "hold sweep")
    level = measure._vector(run.data.get("v(vfine)"), "vfine")
    output = measure._vector(run.data.get("v(vfn)"), "vfn")
    if not hold.size == level.size == output.size == 3:
        raise spice.SimulationError(f"{tag}: the hold sweep is incomplete")
    if np.max(np.abs(level - hold)) > FINE_MATCH:
        raise spice.SimulationError(f"{tag}: vfine is {level[1]:.4f} V, not held at "
                                    f"{hold[1]:.4f} V")
    gain = (output[2] - output[0]) / (level[2] - level[0])
    if not (np.isfinite(gain) and gain > 0):
        raise spice.SimulationError(f"{tag}: d(vfn)/d(vfine) is {gain}")
    return float(gain)


def fine_spectrum(corner, vfine):
    """Noise density referred to vfine, its fit and the operating point (ESTIMATE).

    The pump is idle with cp_en on, the filter and the bias are at the fine
    voltage, and the ring's fine tails load vfn. The density is the pump and
    filter noise at vfine plus the bias's own noise at vfn over the square of
    d(vfn)/d(vfine). The drivers and the ring's cells are left out. The fit's
    1/f^2 term is leakage current noise of the idle pump integrated on the
    filter, which the loop corrects every reference cycle."""
    if not 0.1 < vfine < corner.vdd - 0.1:
        raise ValueError(f"vfine {vfine} V is outside the pump's span")
    tag = f"fine_{int(round(vfine * 1000)):03d}"
    gain = fine_point(corner, vfine, tag)
    body = fine_body(corner, vfine, " ac 1")

    parts = {}
    for node, pattern in (("vfine", r"^[a-z]\.x(cp|lpf)\."), ("vfn", r"^[a-z]\.xbias\.")):
        run = spice.run(corner, f"{tag}_{node}", "\n".join(
            body + noise_lines(f"v({node})", "Vhold", BAND_LOW, FIT_HIGH)),
            save=["noise1.all"])
        frequency, _, _, totals = read_noise(run.data, f"{tag}_{node}")
        parts[node] = (frequency, selected(totals, pattern, f"{tag}_{node}"))
    frequency = parts["vfine"][0]
    if not np.array_equal(frequency, parts["vfn"][0]):
        raise spice.SimulationError(f"{tag}: the two runs have different frequencies")
    density = parts["vfine"][1] + parts["vfn"][1] / gain ** 2
    white, flicker, walk = fit_white_flicker(frequency, density)
    return FineSpectrum(frequency, density, white, flicker, walk, vfine, gain)


def fine_noise(corner, vfine):
    """White and 1/f noise on the fine input, referred to vfine (an ESTIMATE).

    ngspice has no periodic noise analysis and its devices are silent in a
    transient; this is .noise at the locked DC point, fitted from 10 kHz to
    1 GHz (see fine_spectrum)."""
    spectrum = fine_spectrum(corner, vfine)
    return FineNoise(spectrum.white, spectrum.flicker, spectrum.flicker / spectrum.white)
