# ----------------------------------------------------------------------------
# ring_noise.py : ring period jitter estimate from kicks and .noise
# ----------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from cirmo import benchdeck, checks, loopdeck, measure, spice
from cirmo.spice import SimulationError

NODES          = ("p1", "n1", "p2", "n2")
STAGES         = (("p1", "n1"), ("p2", "n2"))
CELLS          = ("xcell1", "xcell2")
PHASES         = 12            # bias points a period, also the grid of kick phases
KICK_CHARGE    = 40e-18        # C, about 1% of an output node's charge swing
KICK_WIDTH     = 4e-12         # s, base of the triangular current pulse
LINEAR_SCALE   = 2             # charge of a linearity kick over a regular one
MAX_STEP       = 2e-12
FIRST_WINDOW   = 1.0e-9        # the first offset window opens after the ring has started
RECOVERY       = 0.5           # periods from a kick to the window that reads it
STOP_GRID      = 10e-12
CROSSINGS      = 4             # quadrature crossings a period, one window
NOMINAL_PERIOD = loopdeck.REF_PERIOD / 16
PERIOD_MARGIN  = 1.01
FIT_BAND       = (1e4, 1e9)
FLICKER_BAND   = (1e4, 1e6)    # below every pole of the held ring
DECADE_POINTS  = 3
FIT_ERROR      = 0.05          # largest relative misfit of white plus 1/f
FLOOR_SHARE    = 0.05          # shift of the empty slot against the largest kick shift
LINEAR_SPREAD  = 0.10
STEP_SHARE     = 0.05          # voltage step of a kick against the node's swing
DEVICE_SHARE   = 0.9           # cell devices' part of a node's flicker
SHAPE_SHARE    = 1e-4          # devices below this part of a node's flicker skip the 1/f check
STEP           = 7             # grid phases from one kick to the next, coprime with PHASES


def _kick_order():
    """Node (None for the empty slot), grid phase and charge scale of each slot, in run order.

    The grid phase advances by STEP a slot, which keeps every gap near the
    shortest one that the recovery allows and walks each stage through all
    PHASES phases, p on even and n on odd ones. One linearity kick a stage
    falls where the sensitivity peaks, at the mirror of a regular kick of
    the other node (the slow edge in stage 1, the fast one in stage 2)."""
    order = []
    for index in range(2 * PHASES + 3):
        grid = STEP * index % PHASES
        if index < PHASES:
            order.append((STAGES[0][grid % 2], grid, 1))
        elif index == PHASES:
            order.append((STAGES[0][1], grid, LINEAR_SCALE))
        elif index == PHASES + 1:
            order.append((None, grid, 0))
        elif index < 2 * PHASES + 2:
            order.append((STAGES[1][1 - grid % 2], grid, 1))
        else:
            order.append((STAGES[1][0], grid, LINEAR_SCALE))
    return order


KICK_ORDER = _kick_order()

# nodes held in the .noise deck, and the free nodes its operating point starts from
HELD = ("refp", "refn", "sel", "selb", "cb0", "cb1", "cb2", "cb3", "cb4", "vbn", "vfn") + NODES
MUX_NODES  = ("m1p", "m1n", "m2p", "m2n", "d1p", "d1n", "mdp", "mdn", "odp", "odn")
TAIL_NODES = ("tail", "t0", "t1", "t2", "t3", "t4")
FREE = (tuple(f"xring.{node}" for node in MUX_NODES)
        + tuple(f"xring.{cell}.{node}" for cell in CELLS + ("xcelld",) for node in TAIL_NODES))


class RingNoise(NamedTuple):
    """Period jitter ESTIMATE of the ring from sensitivities and device noise."""
    period: float               # s, ring period at this code and fine voltage
    white_jitter: float         # s rms, period jitter of one output period from white device noise
    flicker_coefficient: float  # s^2, one-sided period deviation PSD S_T(f) = this / f (s^2/Hz)
    kicks: int                  # charge kicks used for the impulse sensitivity
    nodes: tuple                # names of the ring nodes that were kicked


class Kick(NamedTuple):
    time: float
    node: str                   # None for the empty slot
    charge: float
    grid: int
    scale: int                  # 1 for a regular kick, LINEAR_SCALE for a linearity kick


class Sensitivity(NamedTuple):
    period: float
    phases: dict                # node: phases of its samples, fractions of a period
    values: dict                # node: h at those phases, s/C
    floor: float                # s, shift across the empty slot
    largest_shift: float        # s
    linearity: tuple            # h of each linearity kick over h of its regular kick
    step_share: float           # largest kick step against its node's swing
    reference: dict             # saved vectors of the reference run
    edges: np.ndarray           # I rising crossings of the reference run


class Spectra(NamedTuple):
    phases: np.ndarray          # bias points, fractions of a period
    white: dict                 # node: S_w at each bias point, A^2/Hz
    flicker: dict               # node: K at each bias point, A^2
    amplitudes: dict            # device: {node: signed c_dn at each bias point}, A
    correlation: dict           # stage: white cross-spectrum of its two nodes, A^2/Hz


class Analysis(NamedTuple):
    noise: RingNoise
    sensitivity: Sensitivity
    spectra: Spectra
    correlated_white: float     # s rms, white jitter with each stage's p/n correlation added


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

_finite = checks.finite


def _increasing(values, name, least=2):
    return checks.increasing(values, name, least)


def _phases(values, name):
    phases = _finite(values, name)
    if np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError(f"{name} must lie in [0, 1) of a period")
    if np.unique(phases).size != phases.size:
        raise ValueError(f"{name} holds a phase twice")
    return phases


# ----------------------------------------------------------------------------
# Kick schedule
# ----------------------------------------------------------------------------

def kick_plan(edges, order=KICK_ORDER, first_window=FIRST_WINDOW):
    """Kick times on the reference run's I rising crossings, and the end of the last window.

    Each kick sits at grid phase j / PHASES of the period it falls in, at the
    earliest such time that leaves RECOVERY periods and one window of
    crossings after the kick before it. Charges alternate in sign, so the
    kicked run drifts little from the reference."""
    edges = _increasing(edges, "I edges", 3)
    later = edges[edges > first_window]
    if later.size < 3:
        raise SimulationError(f"{later.size} I edges after {first_window * 1e9:.2f} ns")
    period = float(np.mean(np.diff(later)))
    earliest = first_window + period + KICK_WIDTH
    kicks, sign = [], 1
    for node, grid, scale in order:
        if not 0 <= grid < PHASES:
            raise ValueError(f"grid phase {grid} is outside 0 to {PHASES - 1}")
        starts, spans = edges[:-1], np.diff(edges)
        times = starts + grid / PHASES * spans
        times = times[times >= earliest]
        if times.size == 0:
            raise SimulationError(f"the reference run ends before the kick at grid {grid} "
                                  f"after {earliest * 1e9:.3f} ns")
        charge = sign * scale * KICK_CHARGE if node else 0.0
        kicks.append(Kick(float(times[0]), node, charge, grid, scale))
        if node:
            sign = -sign
        earliest = times[0] + (RECOVERY + 1) * period + KICK_WIDTH
    return kicks, float(earliest)


def run_length(period, order=KICK_ORDER):
    """Stop time that holds the kick plan for a ring of the given period.

    The first kick waits up to one period for its phase, depending on where
    the ring's edges fall, so one period is added to the plan's end."""
    if not period > 0:
        raise ValueError(f"period {period} must be positive")
    count = int(FIRST_WINDOW / period) + 3 * (len(order) + 2)
    _, end = kick_plan(np.arange(count) * period, order)
    return end + 1.25 * period


def kick_sources(kicks):
    """One triangular current source into each kicked node.

    The empty slot is a pulse of no charge on the first node's source. Its
    breakpoints move the time steps as a kick's do, so its shift is the
    numerical floor of a kick."""
    lines = []
    for node in NODES:
        own = sorted((kick for kick in kicks
                      if kick.node == node or (kick.node is None and node == NODES[0])),
                     key=lambda k: k.time)
        if not own:
            continue
        points = ["0 0"]
        for kick in own:
            peak = 2 * kick.charge / KICK_WIDTH
            points += [f"{kick.time - KICK_WIDTH / 2:.12g} 0", f"{kick.time:.12g} {peak:.6g}",
                       f"{kick.time + KICK_WIDTH / 2:.12g} 0"]
        lines.append(f"Ikick_{node} 0 {node} pwl(" + " ".join(points) + ")")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Edge shifts
# ----------------------------------------------------------------------------

def quadrature_crossings(data, name):
    """Both crossings of both differential pairs, in time order."""
    for key in ("time", "v(p1)", "v(n1)", "v(p2)", "v(n2)"):
        if key not in data:
            raise SimulationError(f"{name}: {key} was not saved")
    time = data["time"]
    found = [measure.crossings(time, data[f"v(p{k})"] - data[f"v(n{k})"], 0.0, "both")
             for k in (1, 2)]
    return np.sort(np.concatenate(found))


def edge_shifts(reference, kicked, slots, end, period):
    """Offsets of the kicked run's crossings before each slot, and the shift across each slot.

    reference and kicked hold the crossing times of the two runs, paired in
    order up to the end of the last window. The offset before a slot is the
    mean of kicked minus reference over the CROSSINGS crossings that end
    half a kick width ahead of it, and a
    slot's shift is the next offset (the one before end after the last slot)
    less its own. A window that reaches back into the recovery of the slot
    before it is an error."""
    reference = _increasing(reference, "reference crossings", CROSSINGS + 1)
    kicked = _increasing(kicked, "kicked crossings", CROSSINGS + 1)
    slots = _increasing(slots, "slot times", 1)
    if not period > 0:
        raise ValueError(f"period {period} must be positive")
    if not end > slots[-1]:
        raise ValueError("the last window ends before the last slot")
    count = int(np.searchsorted(reference, end - KICK_WIDTH / 2, side="right"))
    if count == reference.size and reference[-1] < end - KICK_WIDTH / 2 - period / 2:
        raise SimulationError("the reference run ends before the last window")
    if kicked.size < count:
        raise SimulationError(f"{kicked.size} kicked crossings for {count} reference crossings")
    reference, kicked = reference[:count], kicked[:count]
    offsets = kicked - reference
    if np.max(np.abs(offsets)) > period / 8:
        raise SimulationError(f"kicked crossings moved {np.max(np.abs(offsets)) * 1e12:.2f} ps, "
                              "they no longer pair with the reference")

    bounds = np.append(slots, end)
    before = np.empty(bounds.size)
    for index, bound in enumerate(bounds):
        last = np.searchsorted(reference, bound - KICK_WIDTH / 2, side="right")
        if last < CROSSINGS:
            raise SimulationError(f"no window of crossings ahead of {bound * 1e9:.3f} ns")
        window = slice(last - CROSSINGS, last)
        if index and reference[window.start] < bounds[index - 1] + (RECOVERY - 0.05) * period:
            raise SimulationError(f"the window ahead of {bound * 1e9:.3f} ns overlaps the "
                                  "recovery of the slot before it")
        before[index] = offsets[window].mean()
    return before[:-1], np.diff(before)


def kick_steps(reference, kicked, kicks):
    """Voltage step of each kick on its node, over that node's swing in the reference run."""
    shares = []
    for kick in kicks:
        if not kick.node:
            continue
        key = f"v({kick.node})"
        moves = []
        for time in (kick.time - KICK_WIDTH / 2, kick.time + KICK_WIDTH / 2):
            moves.append(np.interp(time, kicked["time"], kicked[key])
                         - np.interp(time, reference["time"], reference[key]))
        swing = np.ptp(reference[key][reference["time"] > FIRST_WINDOW])
        if not swing > 0:
            raise SimulationError(f"{kick.node} does not swing in the reference run")
        shares.append(abs(moves[1] - moves[0]) / swing)
    if not shares:
        raise ValueError("no kick to size")
    return float(max(shares))


def _frame(node, grid):
    """Stage and grid phase of a kick in the frame of the stage's p node."""
    for pair in STAGES:
        if node == pair[0]:
            return pair, grid
        if node == pair[1]:
            return pair, (grid + PHASES // 2) % PHASES
    raise ValueError(f"{node} is not a ring node")


def node_samples(kicks, offsets, shifts, period):
    """Phases and h of each output node, its own kicks and the mirrored kicks of its pair.

    The cell is differential, so h of n at tau equals h of p at tau + T/2.
    A kick's phase is taken against the kicked run, which lags the reference
    by the offset before it. Only regular kicks are used."""
    phases, values = {}, {}
    for pair in STAGES:
        for node, mirror in (pair, pair[::-1]):
            samples = []
            for kick, offset, shift in zip(kicks, offsets, shifts):
                if kick.scale != 1 or kick.node not in (node, mirror):
                    continue
                phase = (kick.grid / PHASES - offset / period) % 1.0
                if kick.node == mirror:
                    phase = (phase + 0.5) % 1.0
                samples.append((phase, shift / kick.charge))
            samples.sort()
            if len(samples) != PHASES:
                raise SimulationError(f"{node}: {len(samples)} sensitivity samples, "
                                      f"{PHASES} needed")
            phases[node] = np.array([phase for phase, _ in samples])
            values[node] = np.array([h for _, h in samples])
    return phases, values


def linearity(kicks, shifts):
    """h of each linearity kick over h of the regular kick at the same phase of its stage."""
    regular, ratios = {}, []
    for kick, shift in zip(kicks, shifts):
        if kick.node and kick.scale == 1:
            regular[_frame(kick.node, kick.grid)] = shift / kick.charge
    for kick, shift in zip(kicks, shifts):
        if not kick.node or kick.scale == 1:
            continue
        key = _frame(kick.node, kick.grid)
        if not regular.get(key):
            raise SimulationError(f"{kick.node} at grid {kick.grid} has no regular kick to compare")
        ratios.append(shift / kick.charge / regular[key])
    if not ratios:
        raise ValueError("no linearity kick in the plan")
    return tuple(float(ratio) for ratio in ratios)


# ----------------------------------------------------------------------------
# Period integrals
# ----------------------------------------------------------------------------
# With h_n(tau) the sensitivity of node n (edge shift over kick charge, s/C)
# and S_n(tau, f) = S_w,n(tau) + K_n(tau) / f the one-sided short-circuit
# noise current into it at phase tau of the period T (A^2/Hz):
#
#   white     sigma_T^2 = sum_n int_0^T h_n(tau)^2 S_w,n(tau) / 2 dtau
#   flicker   S_T(f)    = sum_d (sum_n int_0^T h_n(tau) c_dn(tau) dtau)^2 / f
#
# A slow current i(tau) into a node moves each period by int h i dtau. The
# flicker of device d reaches node n as c_dn(tau) y_d(t), where c_dn^2 is
# its part of K_n, signed by the direction of its current, and y_d is slow
# with a PSD of 1/f. Devices are independent, so they add in power. For a
# current that does not vary over the cycle the flicker term is the plain
# (int h dtau)^2 K / f.

def trapezoid_weights(phases):
    """Weights of periodic trapezoid integration at the given phases, summing to one."""
    phases = _phases(phases, "phases")
    order = np.argsort(phases)
    ordered = phases[order]
    gaps = np.diff(np.append(ordered, ordered[0] + 1.0))
    weights = np.empty_like(ordered)
    weights[order] = (gaps + np.roll(gaps, 1)) / 2
    return weights


def periodic_interp(grid_values, phases):
    """Values at the given phases, linear between bias points at j / len(grid_values)."""
    grid_values = _finite(grid_values, "bias point values", 2)
    phases = _finite(phases, "phases")
    count = grid_values.size
    grid = np.arange(count + 1) / count
    return np.interp(phases % 1.0, grid, np.append(grid_values, grid_values[0]))


def period_integral(phases, values, period):
    """Integral over one period of samples taken at the given phases."""
    values = _finite(values, "integrand")
    if values.size != np.size(phases):
        raise ValueError(f"{np.size(phases)} phases for {values.size} values")
    if not period > 0:
        raise ValueError(f"period {period} must be positive")
    return float(period * np.sum(trapezoid_weights(phases) * values))


def white_variance(phases, values, white, period):
    """sigma_T^2 = sum_n int h_n^2 S_w,n / 2 dtau, in s^2."""
    total = 0.0
    for node in values:
        if np.any(np.asarray(white[node]) < 0):
            raise ValueError(f"{node}: negative white noise")
        level = periodic_interp(white[node], phases[node])
        total += period_integral(phases[node], values[node] ** 2 * level / 2, period)
    return total


def correlation_variance(phases, values, correlation, period):
    """The p/n cross terms that white_variance leaves out, 2 int h_p h_n C_pn / 2 dtau."""
    total = 0.0
    for (plus, minus), cross in correlation.items():
        h_minus = np.interp(phases[plus], phases[minus], values[minus], period=1.0)
        level = periodic_interp(cross, phases[plus])
        total += period_integral(phases[plus], values[plus] * h_minus * level, period)
    return total


def flicker_coefficient(phases, values, amplitudes, period):
    """sum_d (sum_n int h_n c_dn dtau)^2, in s^2, from signed amplitudes c_dn."""
    total = 0.0
    for device, nodes in amplitudes.items():
        shift = 0.0
        for node, amplitude in nodes.items():
            level = periodic_interp(amplitude, phases[node])
            shift += period_integral(phases[node], values[node] * level, period)
        total += shift ** 2
    return total


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------

def fit_psd(frequency, psd, band=FIT_BAND):
    """White level S_w (A^2/Hz) and flicker K (A^2) of S(f) = S_w + K / f = S_w (1 + f_c / f).

    The fit weighs every point by its own level, so each decade counts alike.
    A spectrum that is not positive, or that white plus 1/f does not follow
    within FIT_ERROR, fails."""
    frequency = _increasing(frequency, "frequency")
    psd = _finite(psd, "noise spectrum")
    if psd.size != frequency.size:
        raise ValueError(f"{frequency.size} frequencies for {psd.size} noise values")
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(keep) < 4:
        raise ValueError(f"{np.count_nonzero(keep)} noise points in {band[0]:.3g} to "
                         f"{band[1]:.3g} Hz")
    f, s = frequency[keep], psd[keep]
    if np.any(s <= 0):
        raise SimulationError("the noise spectrum is not positive")
    design = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    if not white > 0:
        raise SimulationError(f"white level {white:.3g} A^2/Hz is not positive")
    if flicker < 0:
        if -flicker / f[0] > FIT_ERROR * white:
            raise SimulationError(f"flicker {flicker:.3g} A^2 is negative")
        flicker = 0.0
    misfit = np.max(np.abs((white + flicker / f) / s - 1))
    if misfit > FIT_ERROR:
        raise SimulationError(f"white plus 1/f misses the spectrum by {misfit:.1%}")
    return float(white), float(flicker)


def device_flicker(frequency, density, least=0.0, band=FLICKER_BAND):
    """K of one device's 1/f density, from the mean of density^2 f over the band.

    A device above least (A^2) must fall as 1/f there. Below it the shape is
    not checked, because a part too small to matter can still rise with
    frequency through the held ring's capacitance."""
    frequency = _increasing(frequency, "frequency")
    density = _finite(density, "flicker density")
    if density.size != frequency.size:
        raise ValueError(f"{frequency.size} frequencies for {density.size} flicker values")
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not np.any(keep):
        raise ValueError("no flicker point in the band")
    if np.any(density[keep] < 0):
        raise SimulationError("a flicker density is negative")
    levels = density[keep] ** 2 * frequency[keep]
    if levels.max() > least and np.ptp(levels) > 0.02 * levels.max():
        raise SimulationError("a device's flicker density does not fall as 1/f")
    return float(levels.mean())


def cell_devices(netlist):
    """Instance names of the delay_cell subcircuit in a cells netlist."""
    names, inside = [], False
    for line in open(netlist).read().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "delay_cell"
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "n":
            names.append(head)
    if not names:
        raise SimulationError(f"{netlist} holds no delay_cell devices")
    return names


# Only p1, n1, p2 and n2 are held. The tails stay free, so the tail and
# switch devices reach the outputs through the cell as in the running ring.
# A kicked tail reads within about 6% of that routing where its sensitivity
# is large (a run at tt outside CI). Loads of the ring nodes (taps, buffers,
# the detector's mux) are left out, because their noise reaches the held
# nodes only through gate capacitance and the taps' steering loop stalls the
# operating point of a held deck.
NOISE_DECK = """
* supply and nodes held at one instant of the running ring
Vdd   vdd  0 {{vdd}}
Vss   vss  0 0
{held}

Xring refp refn sel selb cb0 cb1 cb2 cb3 cb4 vbn vfn p1 n1 p2 n2 vdd vss ring

* short-circuit current into the held nodes, read as a voltage
{sense}
Vin   in   0 0 ac 1
Rin   in   0 1k

.nodeset {nodeset}
.options sparse
.noise v(out) Vin dec {points} {start:.4g} {stop:.4g} 1
"""


def noise_deck(held, free, outputs, vdd_value=None):
    """.noise deck of the ring with the held node voltages, summing the currents of outputs."""
    missing = [name for name in HELD if name not in held]
    if missing:
        raise ValueError("held voltages missing for " + " ".join(missing))
    lines = [f"V{name} {name} 0 {held[name]:.6f}" for name in HELD if name not in NODES]
    lines += [f"Vh{name} {name} 0 {held[name]:.6f}" for name in NODES]
    if not outputs or any(name not in NODES for name in outputs):
        raise ValueError(f"outputs {outputs} are not ring nodes")
    sense, last = [], "0"
    for index, name in enumerate(outputs):
        node = "out" if index == len(outputs) - 1 else f"sum{index}"
        sense.append(f"Hsense{index} {node} {last} Vh{name} 1")
        last = node
    nodeset = " ".join(f"v({name})={value:.6f}" for name, value in free.items())
    assembly = loopdeck.strip_includes((spice.ROOT / "core" / "ring.sp").read_text())
    return assembly + NOISE_DECK.format(held="\n".join(lines), sense="\n".join(sense),
                                        nodeset=nodeset, points=DECADE_POINTS,
                                        start=FIT_BAND[0], stop=FIT_BAND[1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

REFERENCE_SAVE = [f"v({name})" for name in HELD + FREE]
KICKED_SAVE    = [f"v({name})" for name in NODES]


def _ring_run(corner, name, code, vfine, stop, extra, save):
    # the ring deck prints its stop with four digits, so it is rounded up here
    stop = float(f"{np.ceil(stop / STOP_GRID) * STOP_GRID:.4g}")
    body = benchdeck.ring(benchdeck.static_code(code), vfine, MAX_STEP, stop, trap=True)
    return spice.run(corner, name, body + "\n" + extra + "\n", tstop=stop, save=save)


def sensitivity(corner, code, vfine, label="ring_noise"):
    """Impulse sensitivity of the four ring nodes from one kicked run against a reference run."""
    stop = run_length(NOMINAL_PERIOD * PERIOD_MARGIN)
    for attempt in range(2):
        reference = _ring_run(corner, f"{label}/reference", code, vfine, stop, "", REFERENCE_SAVE)
        data = reference.data
        edges = measure.crossings(data["time"], data["v(p1)"] - data["v(n1)"], 0.0, "rising")
        try:
            kicks, end = kick_plan(edges)
        except SimulationError:
            kicks, end = None, None
        if kicks and end <= stop:
            break
        later = edges[edges > FIRST_WINDOW]
        if later.size < 3 or attempt:
            raise SimulationError(f"{label}: the reference run does not hold the kick plan")
        stop = run_length(float(np.mean(np.diff(later))) * PERIOD_MARGIN)
    kicked = _ring_run(corner, f"{label}/kicked", code, vfine, end, kick_sources(kicks),
                       KICKED_SAVE)
    if kicked.method != reference.method:
        raise SimulationError(f"{label}: the runs used {reference.method} and {kicked.method}")

    later = edges[(edges > FIRST_WINDOW) & (edges < end)]
    period = float(np.mean(np.diff(later)))
    offsets, shifts = edge_shifts(quadrature_crossings(data, f"{label}/reference"),
                                  quadrature_crossings(kicked.data, f"{label}/kicked"),
                                  [kick.time for kick in kicks], end, period)
    floor = max(abs(shift) for kick, shift in zip(kicks, shifts) if not kick.node)
    largest = max(abs(shift) for kick, shift in zip(kicks, shifts) if kick.scale == 1)
    if floor > FLOOR_SHARE * largest:
        raise SimulationError(f"{label}: the empty slot moved {floor * 1e15:.1f} fs against "
                              f"{largest * 1e15:.1f} fs for the largest kick")
    ratios = linearity(kicks, shifts)
    if max(abs(ratio - 1) for ratio in ratios) > LINEAR_SPREAD:
        raise SimulationError(f"{label}: kick response is not linear, ratios {ratios}")
    share = kick_steps(data, kicked.data, kicks)
    if share > STEP_SHARE:
        raise SimulationError(f"{label}: a kick moves its node by {share:.1%} of its swing")
    phases, values = node_samples(kicks, offsets, shifts, period)
    return Sensitivity(period, phases, values, floor, largest, ratios, share, data, edges)


def bias_points(data, edges, stop):
    """Held and free node voltages at PHASES instants of the last whole period before stop."""
    whole = edges[edges <= stop]
    if whole.size < 2:
        raise SimulationError("no whole period for the bias points")
    start, span = whole[-2], whole[-1] - whole[-2]
    points = []
    for grid in range(PHASES):
        time = start + grid / PHASES * span
        held = {name: float(np.interp(time, data["time"], data[f"v({name})"])) for name in HELD}
        free = {name: float(np.interp(time, data["time"], data[f"v({name})"])) for name in FREE}
        points.append((held, free))
    return points


def spectra(corner, points, label="ring_noise"):
    """White level, flicker and per-device flicker amplitudes of each node at each bias point.

    Each point runs one .noise a node and one for the sum of each stage's
    pair, whose per-device parts give the relative sign of a device's current
    into p and into n."""
    devices = cell_devices(corner.netlist)
    names = {cell: [f"n.xring.{cell}.{device}" for device in devices] for cell in CELLS}
    white = {node: np.zeros(PHASES) for node in NODES}
    flicker = {node: np.zeros(PHASES) for node in NODES}
    parts = {}
    cross = {pair: np.zeros(PHASES) for pair in STAGES}
    for grid, (held, free) in enumerate(points):
        for cell, pair in zip(CELLS, STAGES):
            save = ["noise1.onoise_spectrum"] + [f"noise1.onoise_{name}_1overf"
                                                 for name in names[cell]]
            outputs = [(node,) for node in pair] + [pair]
            levels = {}
            for output in outputs:
                run = spice.run(corner, f"{label}/bias{grid:02d}_{'_'.join(output)}",
                                noise_deck(held, free, output), save=save)
                data = run.data
                if "frequency" not in data:
                    raise SimulationError(f"{label}: .noise wrote no frequency scale")
                frequency = data["frequency"]
                psd = data["noise1.onoise_spectrum"] ** 2
                levels[output] = fit_psd(frequency, psd)
                least = SHAPE_SHARE * levels[output][1]
                for name in names[cell]:
                    parts.setdefault((name, output), np.zeros(PHASES))[grid] = device_flicker(
                        frequency, data[f"noise1.onoise_{name}_1overf"], least)
            for node in pair:
                white[node][grid], flicker[node][grid] = levels[(node,)]
                found = sum(parts[(name, (node,))][grid] for name in names[cell])
                if levels[(node,)][1] > 0 and found < DEVICE_SHARE * levels[(node,)][1]:
                    raise SimulationError(f"{label}: cell devices hold {found:.3g} of "
                                          f"{levels[(node,)][1]:.3g} A^2 of {node}'s flicker")
            cross[pair][grid] = (levels[pair][0] - levels[(pair[0],)][0]
                                 - levels[(pair[1],)][0]) / 2

    amplitudes = {}
    for cell, (plus, minus) in zip(CELLS, STAGES):
        for name in names[cell]:
            own = parts[(name, (plus,))]
            other = parts[(name, (minus,))]
            both = parts[(name, (plus, minus))]
            # A device's current reaches each node with one sign over the whole
            # cycle, and p and n with one relative sign, which the pair's run gives.
            sign = 1.0 if np.sum(both - own - other) >= 0 else -1.0
            amplitudes[name] = {plus: np.sqrt(own), minus: sign * np.sqrt(other)}
    return Spectra(np.arange(PHASES) / PHASES, white, flicker, amplitudes, cross)


def analysis(corner, code, vfine, label="ring_noise"):
    """Sensitivity, spectra and the estimate of one code and fine voltage at a corner."""
    found = sensitivity(corner, code, vfine, label)
    points = bias_points(found.reference, found.edges, found.reference["time"][-1])
    noise = spectra(corner, points, label)
    variance = white_variance(found.phases, found.values, noise.white, found.period)
    flicker = flicker_coefficient(found.phases, found.values, noise.amplitudes, found.period)
    extra = correlation_variance(found.phases, found.values, noise.correlation, found.period)
    if not (variance > 0 and np.isfinite(flicker) and flicker >= 0):
        raise SimulationError(f"{label}: white variance {variance:.3g} s^2, "
                              f"flicker {flicker:.3g} s^2")
    kicks = sum(1 for node, _, scale in KICK_ORDER if scale == 1)
    result = RingNoise(found.period, float(np.sqrt(variance)), flicker, kicks, NODES)
    return Analysis(result, found, noise, float(np.sqrt(max(variance + extra, 0.0))))


def estimate(corner, code, vfine):
    """Period jitter ESTIMATE of the ring at one band code and fine voltage.

    Runs two transients of the ring deck (a reference and one with 26 charge
    kicks and an empty slot, about 12 ns each at 4 GHz) and 72 small .noise
    runs of the ring held at 12 bias points. The bias cell's own noise on vbn
    and vfn is not included, since both are held by ideal sources."""
    return analysis(corner, code, vfine).noise
