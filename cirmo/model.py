# ----------------------------------------------------------------------------
# model.py : edge-by-edge model of the CIRMO loop
# ----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from numba import njit

CODES            = 32
DIVIDE           = 16
PRESCALE         = 8
FINE_MID         = 0.35
FINE_LOW         = 0.20
FINE_HIGH        = 0.50
WINDOW_HALF      = 0.25
MONITOR_REFS     = 64
MONITOR_TARGET   = MONITOR_REFS * DIVIDE // PRESCALE

# ----------------------------------------------------------------------------
# Parameters of one corner
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Parameters:
    """Fitted figures of one corner, in SI units.

    ring_table holds, for each band code, the ring frequency as a quadratic in
    (vfine - FINE_MID) over the fine span: f = a0 + a1 u + a2 u^2."""
    corner: str
    ring_table: tuple
    resistor: float
    c_series: float
    c_shunt: float
    acquisition_up: float
    acquisition_down: float
    tracking_up: float
    tracking_down: float
    pump_delay: float
    detector_offset: float
    detector_noise: float
    transfer_slope: float
    injection_offset: float
    window_shift: float
    reference_jitter: float
    ring_white: float
    ring_flicker: float
    fine_white: float
    fine_flicker: float

    def table(self):
        table = np.array(self.ring_table, dtype=float)
        if table.shape != (CODES, 3):
            raise ValueError(f"ring table has shape {table.shape}, not ({CODES}, 3)")
        return table

    def charges(self):
        """Packet charges (C) into the filter: acquisition up, down, tracking up, down.

        The pump figures are the filter's settled step, so the charge is that
        step on both capacitors."""
        total = self.c_series + self.c_shunt
        return np.array([self.acquisition_up, self.acquisition_down, self.tracking_up,
                         self.tracking_down]) * total


NUMBERS = [item.name for item in fields(Parameters) if item.name not in ("corner", "ring_table")]


def check(parameters):
    """Every figure finite, the passives and step sizes positive, the noise not negative."""
    for name in NUMBERS:
        value = getattr(parameters, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"parameter {name} = {value!r} is not a finite number")
    for name in ("resistor", "c_series", "c_shunt", "acquisition_up", "tracking_up"):
        if getattr(parameters, name) <= 0:
            raise ValueError(f"parameter {name} must be positive")
    for name in ("acquisition_down", "tracking_down"):
        if getattr(parameters, name) >= 0:
            raise ValueError(f"parameter {name} must be negative, a down packet")
    for name in ("detector_noise", "reference_jitter", "ring_white", "ring_flicker",
                 "fine_white", "fine_flicker", "pump_delay"):
        if getattr(parameters, name) < 0:
            raise ValueError(f"parameter {name} is negative")
    if not -1 < parameters.transfer_slope < 1:
        raise ValueError(f"transfer slope {parameters.transfer_slope} is outside -1 to 1")
    table = parameters.table()
    if not np.all(np.isfinite(table)):
        raise ValueError("ring table holds a value that is not finite")
    for code in range(CODES):
        low, high = (frequency(table, code, v) for v in (FINE_LOW, FINE_HIGH))
        if not 1e9 < low < high < 20e9:
            raise ValueError(f"code {code}: ring law gives {low:.4g} to {high:.4g} Hz over the "
                             "fine span")
    return parameters


def write(parameters, path, first_line):
    """Parameter file in TOML, its first line naming what wrote it."""
    lines = [f"# {first_line}", f'corner = "{parameters.corner}"']
    lines += [f"{name:<17s}= {float(getattr(parameters, name))!r}" for name in NUMBERS]
    lines.append("ring_table = [")
    lines += [f"  [{float(a0)!r}, {float(a1)!r}, {float(a2)!r}],"
              for a0, a1, a2 in parameters.ring_table]
    lines.append("]")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Parameters from a file written by write(); a missing or garbled figure fails."""
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    names = {item.name for item in fields(Parameters)}
    missing = sorted(names - data.keys())
    extra = sorted(data.keys() - names)
    if missing or extra:
        raise ValueError(f"{path}: missing {missing}, unknown {extra}")
    data["ring_table"] = tuple(tuple(float(value) for value in row) for row in data["ring_table"])
    return check(Parameters(**data))


# ----------------------------------------------------------------------------
# Ring and filter
# ----------------------------------------------------------------------------


def ring_table(law, codes=range(CODES), points=5):
    """Quadratic in the fine voltage for each code, from a ring law f(code, vfine)."""
    u = np.linspace(FINE_LOW, FINE_HIGH, points) - FINE_MID
    rows = []
    for code in codes:
        f = np.array([law(code, FINE_MID + value) for value in u])
        a2, a1, a0 = np.polyfit(u, f, 2)
        rows.append((float(a0), float(a1), float(a2)))
    return tuple(rows)


@njit(cache=True)
def frequency(table, code, vfine):
    """Ring frequency (Hz) at a code and fine voltage, the fine input held to its span."""
    v = min(max(vfine, FINE_LOW), FINE_HIGH) - FINE_MID
    return table[code, 0] + table[code, 1] * v + table[code, 2] * v * v


@njit(cache=True)
def filter_step(v_out, v_series, resistor, c_series, c_shunt, dt):
    """Filter node and series capacitor after dt with no pump current.

    The difference between the two decays with tau = R C1 C2 / (C1 + C2)
    around the shared charge. Returns both voltages and the mean of the
    filter node over dt."""
    total = c_series + c_shunt
    shared = (c_series * v_series + c_shunt * v_out) / total
    tau = resistor * c_series * c_shunt / total
    difference = v_out - v_series
    decay = math.exp(-dt / tau)
    mean = shared + c_series / total * difference * tau / dt * (1.0 - decay)
    return (shared + c_series / total * difference * decay,
            shared - c_shunt / total * difference * decay, mean)


# ----------------------------------------------------------------------------
# Edge-by-edge kernel
# ----------------------------------------------------------------------------

# Floating state
T_EDGE, V_OUT, V_SERIES, PACKET_AT, PACKET_Q = range(5)
# Integer state
DIV, PRE, EDGE, REF, CYCLE, NOISE, CLAMPED, PRE_EDGES = range(8)
# Controls, one row a reference cycle
C_CODE, C_INJ, C_CP, C_BOOST, C_REQUEST, C_ALIGN, C_PRESET = range(7)
# Records, one row a reference cycle
(R_EDGES, R_PRE, R_DECISION, R_MISS, R_LATENESS, R_ERROR, R_VFINE, R_START, R_PERIODS,
 R_INJECTED) = range(10)
RECORDS = 10
# Constants of a run
N_RESISTOR, N_SERIES, N_SHUNT, N_PUMP, N_OFFSET, N_SLOPE, N_SHIFT, N_HIGH, N_REF, N_INJECT = \
    range(10)

NO_PACKET = 1e30
STOPPED_CYCLES, STOPPED_TIME, OUT_OF_CONTROLS, OUT_OF_NOISE = range(4)


@njit(cache=True)
def advance(state, index, controls, cycles, t_stop, refs, table, numbers, charges,
            ring_noise, fine_noise, decision_noise, records, pre_times, edge_times):
    """Run the ring edge by edge for `cycles` reference cycles or until t_stop.

    A reference cycle runs from one window opening (the reference at the mux
    minus a quarter period) to the next, so the edge that a reference injects
    falls inside its own cycle. Controls of a cycle take effect at its start,
    and the call returns before the start of a cycle that it was not asked to
    run, so the caller can set that cycle's controls first.

    After alignment the divider counts from the first edge after the
    reference, and the edge 16 periods later is the replaced one. The window
    opens a quarter period before the ring's own edge and closes a quarter
    period after it: a reference inside it injects, one outside is clamped to
    the window's edge and sets miss. The injection's own offset moves the
    injected edge that the error is read on, not the ring's phase after it,
    as the core's closed runs show (-15 ps of error at the first injection at
    ff, and the next cycle's error set by the period alone). The detector
    compares the ring's own edge with the reference that clocks it, and the
    packet reaches the filter pump_delay after the later of the two. A
    request of the logic makes an acquisition packet in its direction
    whatever the detector decides, and like any packet only with cp_en."""
    resistor, c_series, c_shunt = numbers[N_RESISTOR], numbers[N_SERIES], numbers[N_SHUNT]
    done = 0
    while True:
        cycle = index[CYCLE]
        if cycle >= controls.shape[0]:
            return OUT_OF_CONTROLS
        row = controls[cycle]
        code = row[C_CODE]
        noise = index[NOISE]
        if noise >= ring_noise.shape[0]:
            return OUT_OF_NOISE

        # filter over the coming period, with a packet that falls inside it
        t0 = state[T_EDGE]
        dt = 1.0 / frequency(table, code, state[V_OUT])
        v_out, v_series = state[V_OUT], state[V_SERIES]
        packet_at = state[PACKET_AT]
        if packet_at <= t0 + dt:
            first = min(max(packet_at - t0, 1e-15), dt)
            v_out, v_series, mean_a = filter_step(v_out, v_series, resistor, c_series, c_shunt,
                                                  first)
            v_out += state[PACKET_Q] / c_shunt
            rest = max(dt - first, 1e-15)
            v_out, v_series, mean_b = filter_step(v_out, v_series, resistor, c_series, c_shunt,
                                                  rest)
            mean = (mean_a * first + mean_b * rest) / (first + rest)
            packet_at = NO_PACKET
        else:
            v_out, v_series, mean = filter_step(v_out, v_series, resistor, c_series, c_shunt, dt)
        if row[C_PRESET]:
            v_out = v_series = mean = FINE_MID
        period = 1.0 / frequency(table, code, mean + fine_noise[noise]) + ring_noise[noise]
        t_free = t0 + period

        # cycles that start before this edge
        while index[REF] < refs.shape[0] and refs[index[REF]] - WINDOW_HALF * period <= t_free:
            if done >= cycles:
                return STOPPED_CYCLES
            if cycle + 1 >= controls.shape[0]:
                return OUT_OF_CONTROLS
            ref = refs[index[REF]]
            index[REF] += 1
            cycle += 1
            done += 1
            index[CYCLE] = cycle
            records[cycle, R_START] = ref - WINDOW_HALF * period
            records[cycle, R_VFINE] = v_out
            previous = row
            row = controls[cycle]
            code = row[C_CODE]
            if previous[C_ALIGN] == 1 and row[C_ALIGN] == 0:
                index[DIV] = -1 if t_free >= ref else -2
            if row[C_REQUEST] != 0 and row[C_CP]:
                packet_at = ref + numbers[N_PUMP]
                state[PACKET_Q] = charges[0] if row[C_REQUEST] > 0 else charges[1]
        if t_free > t_stop:
            return STOPPED_TIME
        if row[C_PRESET]:
            v_out = v_series = FINE_MID
        if mean < FINE_LOW or mean > FINE_HIGH:
            index[CLAMPED] = 1
        state[V_OUT], state[V_SERIES], state[PACKET_AT] = v_out, v_series, packet_at
        index[NOISE] += 1

        # replaced edge, window and detector
        t_new = t_free
        if index[DIV] == DIVIDE - 1 and row[C_ALIGN] == 0:
            own = t_free + numbers[N_SHIFT] * row[C_INJ]
            half = WINDOW_HALF * period
            pick = index[REF]
            if pick >= refs.shape[0] or refs[pick] > own + half:
                pick -= 1
            lateness = 1e30
            if pick >= 0:
                lateness = own - refs[pick]
            if row[C_INJ]:
                shape = 0.0
                if abs(lateness) <= half:
                    t_new = refs[pick] + numbers[N_SLOPE] * lateness
                    shape = numbers[N_INJECT]
                elif lateness > half and lateness - half < numbers[N_HIGH]:
                    t_new = own - half
                    records[cycle, R_MISS] = 1
                else:
                    t_new = own + half
                    records[cycle, R_MISS] = 1
                records[cycle, R_ERROR] = t_new - t_free + shape
                records[cycle, R_INJECTED] = 1
            if pick >= 0 and abs(lateness) < 0.5 * numbers[N_REF]:
                records[cycle, R_LATENESS] = lateness
                late = lateness + numbers[N_OFFSET] + decision_noise[pick] > 0
                records[cycle, R_DECISION] = 1 if late else -1
                if row[C_CP] and row[C_REQUEST] == 0:
                    if row[C_BOOST]:
                        state[PACKET_Q] = charges[0] if late else charges[1]
                    else:
                        state[PACKET_Q] = charges[2] if late else charges[3]
                    state[PACKET_AT] = max(own, refs[pick]) + numbers[N_PUMP]
        index[DIV] = 0 if index[DIV] == DIVIDE - 1 else index[DIV] + 1

        # edge and prescaler
        state[T_EDGE] = t_new
        if index[EDGE] < edge_times.shape[0]:
            edge_times[index[EDGE]] = t_new
        index[EDGE] += 1
        records[cycle, R_EDGES] += 1
        records[cycle, R_PERIODS] += period
        index[PRE] += 1
        if index[PRE] == PRESCALE:
            index[PRE] = 0
            records[cycle, R_PRE] += 1
            if index[PRE_EDGES] < pre_times.shape[0]:
                pre_times[index[PRE_EDGES]] = t_new
            index[PRE_EDGES] += 1


# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------

SOURCES = ("ring", "fine", "detector", "reference")


def coloured(rng, count, rate, psd):
    """Sequence of `count` samples at `rate` whose one-sided PSD is psd(f).

    Each bin gets a complex Gaussian of variance psd * rate * count / 2,
    which the inverse FFT turns into that density."""
    f = np.fft.rfftfreq(count, 1.0 / rate)
    density = np.zeros_like(f)
    density[1:] = psd(f[1:])
    scale = np.sqrt(density * rate * count / 4.0)
    spectrum = scale * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size))
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2.0)
    return np.fft.irfft(spectrum, n=count)


def noise_arrays(parameters, edges, refs, ring_rate, seed, sources):
    """Per-edge ring and fine-input noise and per-reference detector noise.

    The fine input's white noise is averaged over one ring period, so its
    per-period variance is S/(2T); its flicker part and the ring's flicker
    are shaped as 1/f over the whole run."""
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise ValueError(f"unknown noise sources {sorted(unknown)}")
    rng = np.random.default_rng(seed)
    ring = np.zeros(edges)
    fine = np.zeros(edges)
    decision = np.zeros(max(refs, 1))
    if "ring" in sources:
        ring += parameters.ring_white * rng.standard_normal(edges)
        if parameters.ring_flicker > 0:
            ring += coloured(rng, edges, ring_rate, lambda f: parameters.ring_flicker / f)
    if "fine" in sources:
        fine += math.sqrt(parameters.fine_white * ring_rate / 2.0) * rng.standard_normal(edges)
        if parameters.fine_flicker > 0:
            fine += coloured(rng, edges, ring_rate, lambda f: parameters.fine_flicker / f)
    if "detector" in sources:
        decision += parameters.detector_noise * rng.standard_normal(decision.size)
    reference = np.zeros(max(refs, 1))
    if "reference" in sources:
        reference += parameters.reference_jitter * rng.standard_normal(reference.size)
    return ring, fine, decision, reference


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------


class Loop:
    """The core at one corner, reference and noise fixed at construction.

    refs: reference edge times at the mux, before the reference path's
    jitter is added (None for no reference at all). Cycle c of the records
    starts a quarter period before refs[c - 1]; cycle 0 runs from power-on
    to the first reference."""

    def __init__(self, parameters, refs, seed=1, sources=SOURCES, edges=None, keep_edges=False,
                 ref_period=None, stop_time=None):
        check(parameters)
        self.parameters = parameters
        refs = np.zeros(0) if refs is None else np.asarray(refs, dtype=float)
        if refs.size > 1 and not np.all(np.diff(refs) > 0):
            raise ValueError("reference edges must increase")
        if ref_period is None:
            if refs.size < 2:
                raise ValueError("a reference period is needed without a reference train")
            ref_period = float(np.median(np.diff(refs)))
        self.ref_period = ref_period
        self.table = parameters.table()
        span = refs[-1] if refs.size else stop_time
        if span is None:
            raise ValueError("a run with no reference needs a stop time")
        slowest = min(frequency(self.table, 0, FINE_LOW), 1e10)
        fastest = frequency(self.table, CODES - 1, FINE_HIGH)
        if edges is None:
            edges = int((max(span, stop_time or 0.0) + 2 * ref_period) * fastest * 1.05) + 64
        ring, fine, decision, reference = noise_arrays(parameters, edges, refs.size,
                                                       0.5 * (slowest + fastest), seed, sources)
        self.refs = refs + reference[:refs.size]
        self.ring_noise, self.fine_noise, self.decision_noise = ring, fine, decision
        self.controls = np.zeros((self.refs.size + 2, 7), dtype=np.int64)
        self.controls[:, C_CODE] = 16
        self.controls[:, C_PRESET] = 1
        self.controls[:, C_ALIGN] = 1
        self.records = np.zeros((self.refs.size + 2, RECORDS))
        self.state = np.array([0.0, FINE_MID, FINE_MID, NO_PACKET, 0.0])
        self.index = np.zeros(8, dtype=np.int64)
        self.pre_times = np.zeros(edges // PRESCALE + 2)
        self.edge_times = np.zeros(edges if keep_edges else 1)
        self.numbers = np.array([parameters.resistor, parameters.c_series, parameters.c_shunt,
                                 parameters.pump_delay, parameters.detector_offset,
                                 parameters.transfer_slope, parameters.window_shift,
                                 0.5 * ref_period, ref_period, parameters.injection_offset])
        self.charges = parameters.charges()

    @property
    def cycle(self):
        return int(self.index[CYCLE])

    def time(self):
        return float(self.state[T_EDGE])

    def run(self, count, stop_time=math.inf, **controls):
        """Run `count` more cycles with the controls given (others kept from the last cycle).

        Returns the records of those cycles."""
        begin = self.cycle
        rows = slice(begin + 1, begin + 1 + count)
        if begin + 1 + count > self.controls.shape[0]:
            raise ValueError(f"the reference train ends before cycle {begin + count}")
        self.controls[rows] = self.controls[begin]
        for name, value in controls.items():
            self.controls[rows, CONTROL_NAMES[name]] = int(value)
        status = advance(self.state, self.index, self.controls, count, stop_time, self.refs,
                         self.table, self.numbers, self.charges, self.ring_noise, self.fine_noise,
                         self.decision_noise, self.records, self.pre_times, self.edge_times)
        if status == OUT_OF_NOISE:
            raise ValueError("the run needs more ring edges than were drawn")
        if status == OUT_OF_CONTROLS and stop_time == math.inf:
            raise ValueError("the run reached the end of its reference train")
        return self.records[begin + 1:self.cycle + 1]

    def run_until(self, stop_time, **controls):
        """Run past the end of the reference train until stop_time."""
        if controls:
            self.controls[self.cycle:] = self.controls[self.cycle]
            for name, value in controls.items():
                self.controls[self.cycle:, CONTROL_NAMES[name]] = int(value)
        advance(self.state, self.index, self.controls, 1 << 40, stop_time, self.refs, self.table,
                self.numbers, self.charges, self.ring_noise, self.fine_noise, self.decision_noise,
                self.records, self.pre_times, self.edge_times)

    def prescaled(self):
        return self.pre_times[:min(int(self.index[PRE_EDGES]), self.pre_times.size)]

    def edges(self):
        return self.edge_times[:min(int(self.index[EDGE]), self.edge_times.size)]

    def clamped(self):
        return bool(self.index[CLAMPED])


CONTROL_NAMES = {"code": C_CODE, "inj_en": C_INJ, "cp_en": C_CP, "boost": C_BOOST,
                 "request": C_REQUEST, "align": C_ALIGN, "preset": C_PRESET}


def reference_train(ref_frequency, cycles, first=1e-9, modulation=None):
    """Reference edge times; modulation(t) adds a time deviation (s) to each edge."""
    if not 1e6 < ref_frequency < 1e9:
        raise ValueError(f"reference {ref_frequency:.4g} Hz is not a reference frequency")
    t = first + np.arange(cycles) / ref_frequency
    if modulation is not None:
        t = t + modulation(t)
    return t


# ----------------------------------------------------------------------------
# Start-up sequence
# ----------------------------------------------------------------------------

# make lock-statistics chooses EQUAL_LIMIT, the shortest run of equal decisions
# whose false-loss rate in the locked loop stays below 1e-9 a cycle everywhere.
START_REFS      = 8
SETTLE_REFS     = 4
SEARCH_WINDOWS  = (16, 16, 16, 64, 64)
COMPARE_WINDOW  = 64
FINE_WINDOW     = 64
FIRST_PER_COUNT = 24
FINE_STEPS      = 8
MOST_PULSES     = 255
TRIM_REFS       = 5 * 16
ALIGN_REFS      = 6
LOCK_REFS       = 32
EARLY_LEAST     = 8
EARLY_MOST      = 24
EQUAL_LIMIT     = 29
COUNT_TOLERANCE = 2
LOCK_WINDOW     = 10e-12
ERROR_REFS      = 16


class Outcome:
    """Events of one run of the sequence, times in seconds from power-on."""

    def __init__(self):
        self.code = None
        self.search_fail = False
        self.search_end = None
        self.fine_end = None
        self.locked_at = []
        self.lost_at = []
        self.locked_flags = None
        self.counts = []
        self.monitor = []


class Controller:
    """The start-up sequence, lock detector and loss of lock, cycle by cycle."""

    def __init__(self, loop, auto_relock=True):
        self.loop = loop
        self.auto_relock = auto_relock
        self.outcome = Outcome()
        self.flags = np.zeros(loop.controls.shape[0], dtype=bool)

    def count(self, window, **controls):
        """Prescaled edges over `window` cycles after the settling cycles."""
        self.loop.run(SETTLE_REFS, **controls)
        records = self.loop.run(window, **controls)
        if records.shape[0] != window:
            raise ValueError("the reference train ended inside a count")
        value = int(records[:, R_PRE].sum())
        self.outcome.counts.append((self.loop.cycle, controls.get("code"), window, value))
        return value

    def search(self):
        """Successive approximation on the count, then the nearer of the code and its neighbour."""
        code = 0
        counted = {}
        for step, window in enumerate(SEARCH_WINDOWS):
            trial = code | 1 << (len(SEARCH_WINDOWS) - 1 - step)
            value = self.count(window, code=trial, preset=1, inj_en=0, cp_en=0, align=1,
                               request=0)
            if window == COMPARE_WINDOW:
                counted[trial] = value
            if value <= window * DIVIDE // PRESCALE:
                code = trial
        for candidate in (code, code + 1):
            if candidate < CODES and candidate not in counted:
                counted[candidate] = self.count(COMPARE_WINDOW, code=candidate, preset=1,
                                                inj_en=0, cp_en=0, align=1, request=0)
        choices = [c for c in (code, code + 1) if c in counted]
        code = min(choices, key=lambda c: (abs(counted[c] - MONITOR_TARGET), c))
        self.outcome.code = code
        self.outcome.search_end = self.loop.time()
        return code, counted[code]

    def fine_step(self, code, value):
        """Pump pulses after each count until it reads exactly 128.

        The first burst takes FIRST_PER_COUNT pulses a count of error, below
        what any corner needs, and later bursts use the counts per pulse that
        the previous burst moved. Returns False when no fine setting reaches
        128 within FINE_STEPS counts or the fine input leaves its span."""
        begin = self.loop.cycle
        pulses, moved_from = 0, None
        per_count = 1.0 / FIRST_PER_COUNT
        for _ in range(FINE_STEPS):
            error = MONITOR_TARGET - value
            if error == 0:
                spent = self.loop.cycle - begin
                if spent < TRIM_REFS:
                    self.loop.run(TRIM_REFS - spent, code=code, preset=0, request=0)
                self.outcome.fine_end = self.loop.time()
                return not self.loop.clamped()
            if moved_from is not None and pulses:
                moved = (value - moved_from) * np.sign(pulses)
                if moved > 0:
                    per_count = moved / abs(pulses)
                else:
                    per_count /= 2
            pulses = int(np.clip(round(error / per_count), -MOST_PULSES, MOST_PULSES)) or \
                int(np.sign(error))
            self.loop.run(abs(pulses), code=code, preset=0, cp_en=1, request=np.sign(pulses))
            moved_from = value
            value = self.count(FINE_WINDOW, code=code, preset=0, cp_en=0, request=0)
            if self.loop.clamped():
                return False
        return False

    def align(self):
        self.loop.run(ALIGN_REFS, align=1, request=0)
        self.loop.run(1, align=0, inj_en=1, cp_en=1, boost=1)

    def acquire(self, limit):
        """Acquisition gear until 32 cycles without a miss hold 8 to 24 early decisions."""
        clean = 0
        history = []
        for _ in range(limit):
            record = self.loop.run(1, boost=1)[0]
            history.append(record[R_DECISION])
            clean = 0 if record[R_MISS] else clean + 1
            recent = history[-LOCK_REFS:]
            early = sum(1 for d in recent if d < 0)
            if clean >= LOCK_REFS and EARLY_LEAST <= early <= EARLY_MOST:
                self.outcome.locked_at.append(self.loop.cycle)
                return True
        return False

    def track(self, cycles):
        """Tracking gear with the loss-of-lock checks; returns False on a loss."""
        equal, last = 0, 0
        window = 0
        for _ in range(cycles):
            record = self.loop.run(1, boost=0)[0]
            self.flags[self.loop.cycle] = True
            window += int(record[R_PRE])
            decision = record[R_DECISION]
            equal = equal + 1 if decision == last and decision != 0 else 1
            last = decision
            stamp = self.loop.cycle - self.outcome.locked_at[-1]
            if stamp % MONITOR_REFS == 0:
                self.outcome.monitor.append(window)
                if abs(window - MONITOR_TARGET) > COUNT_TOLERANCE:
                    return self.lose()
                window = 0
            if record[R_MISS] or equal >= EQUAL_LIMIT:
                return self.lose()
        return True

    def lose(self):
        self.outcome.lost_at.append(self.loop.cycle)
        self.flags[self.loop.cycle] = False
        return False

    def cold_start(self, hold, acquisition=512, tries=2):
        """From power-on: reset, search, fine step, alignment, acquisition, then `hold` cycles."""
        self.loop.run(START_REFS, preset=1, code=16, align=1, inj_en=0, cp_en=0, request=0)
        for _ in range(tries):
            code, value = self.search()
            if not self.fine_step(code, value):
                self.outcome.search_fail = True
                return self.outcome
            self.align()
            if self.acquire(acquisition) and self.track(hold):
                break
            if not self.auto_relock:
                break
            self.loop.run(1, preset=1, inj_en=0, cp_en=0, align=1, boost=1, request=0)
        self.outcome.locked_flags = self.flags[:self.loop.cycle + 1].copy()
        return self.outcome

    def residual_start(self, code, vfine, hold, acquisition=512):
        """Alignment and acquisition from a code and fine voltage, without the search."""
        self.loop.state[V_OUT] = self.loop.state[V_SERIES] = vfine
        self.loop.run(START_REFS, preset=0, code=code, align=1, inj_en=0, cp_en=0, request=0)
        self.loop.state[V_OUT] = self.loop.state[V_SERIES] = vfine
        self.outcome.code = code
        self.outcome.search_end = self.outcome.fine_end = self.loop.time()
        self.align()
        if self.acquire(acquisition):
            self.track(hold)
        self.outcome.locked_flags = self.flags[:self.loop.cycle + 1].copy()
        return self.outcome


def mean_error(records, count):
    """Mean injected-edge error of each cycle and the ERROR_REFS - 1 cycles before it.

    NaN where one of those cycles has no injected edge, or where fewer cycles
    precede."""
    rows = records[:count]
    injected = rows[:, R_INJECTED] == 1
    errors = np.where(injected, rows[:, R_ERROR], 0.0)
    sums = np.concatenate(([0.0], np.cumsum(errors)))
    seen = np.concatenate(([0], np.cumsum(injected)))
    means = np.full(rows.shape[0], np.nan)
    if rows.shape[0] >= ERROR_REFS:
        ends = np.arange(ERROR_REFS, rows.shape[0] + 1)
        whole = seen[ends] - seen[ends - ERROR_REFS] == ERROR_REFS
        means[ERROR_REFS - 1:] = np.where(whole, (sums[ends] - sums[ends - ERROR_REFS])
                                          / ERROR_REFS, np.nan)
    return means


def locked_cycles(records, flags):
    """Cycles with exactly 16 periods, no miss and the mean error of the cycle and the
    15 before it within the lock window.

    The loop bench holds each cycle's own error e_k to the window, which suits
    its short noiseless run. With device noise e_k carries the ring's
    accumulated jitter (several ps rms at 2.8 GHz), so the model holds the
    mean over 16 cycles to it."""
    count = flags.size
    near = np.abs(np.nan_to_num(mean_error(records, count), nan=np.inf)) <= LOCK_WINDOW
    return (records[:count, R_EDGES] == DIVIDE) & (records[:count, R_MISS] == 0) & near


def lock_time(loop, outcome):
    """Start of the first cycle from which the flag stays set and every cycle is locked
    (locked_cycles).

    None when the run ends without such a cycle, or holds fewer than LOCK_REFS of them."""
    flags = outcome.locked_flags
    if flags is None or not flags.any() or not flags[-1]:
        return None
    good = flags & locked_cycles(loop.records, flags)
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if flags.size - first < LOCK_REFS:
        return None
    return float(loop.records[first, R_START])


def false_lock_cycles(loop, outcome, ref_frequency):
    """Flagged cycles whose frequency error lies beyond the injection's pull-in of 1/64."""
    flags = outcome.locked_flags
    cycles = np.flatnonzero(flags)
    if not cycles.size:
        return 0
    codes = loop.controls[cycles, C_CODE]
    f = np.array([frequency(loop.table, int(c), v) for c, v in
                  zip(codes, loop.records[cycles, R_VFINE])])
    return int(np.sum(np.abs(f / (DIVIDE * ref_frequency) - 1) > 1 / 64))


# ----------------------------------------------------------------------------
# Runs in lock
# ----------------------------------------------------------------------------


def tuning(parameters, target_hz):
    """Code and fine voltage for target_hz: the code whose solution lies nearest mid fine."""
    table = parameters.table()
    best = None
    for code in range(CODES):
        a0, a1, a2 = table[code]
        roots = np.roots([a2, a1, a0 - target_hz]) if abs(a2) > 0 else \
            np.array([(target_hz - a0) / a1])
        for root in roots:
            if abs(root.imag) < 1e-12 and FINE_LOW <= FINE_MID + root.real <= FINE_HIGH:
                if best is None or abs(root.real) < abs(best[1] - FINE_MID):
                    best = (code, FINE_MID + float(root.real))
    if best is None:
        raise ValueError(f"no code and fine voltage reach {target_hz / 1e9:.3f} GHz")
    return best


def locked_loop(parameters, ref_frequency, cycles, seed=1, sources=SOURCES, modulation=None,
                settle=2000, keep_edges=True):
    """A loop started at the right code and fine voltage, aligned, settled in the
    tracking gear and then run for `cycles` more; returns the loop and the first
    cycle after settling."""
    code, vfine = tuning(parameters, DIVIDE * ref_frequency)
    refs = reference_train(ref_frequency, settle + cycles + ALIGN_REFS + 16,
                           modulation=modulation)
    loop = Loop(parameters, refs, seed=seed, sources=sources, keep_edges=keep_edges)
    loop.state[V_OUT] = loop.state[V_SERIES] = vfine
    loop.run(2, preset=0, code=code, align=1, inj_en=0, cp_en=0)
    loop.run(ALIGN_REFS, align=1)
    loop.run(LOCK_REFS, align=0, inj_en=1, cp_en=1, boost=1)
    loop.run(settle - LOCK_REFS, boost=0)
    first = loop.cycle + 1
    loop.run(cycles, boost=0)
    return loop, first


def tracking_run(parameters, ref_frequency, cycles, seed=1, sources=SOURCES,
                 acquisition=512):
    """A loop started at the right code and fine voltage, aligned, in the acquisition
    gear until the lock detector flags lock and then `cycles` in the tracking gear;
    returns the loop and its first tracking cycle.

    Noise is drawn for the ring edges that those cycles need, not for the
    fastest code as Loop does by default, and their count is rounded up to a
    length with small factors. The flicker noise's FFT of 16.8 million edges
    took 2.7 GB at its plain length and 0.9 GB at 2^24."""
    from scipy.fft import next_fast_len

    code, vfine = tuning(parameters, DIVIDE * ref_frequency)
    total = 2 + ALIGN_REFS + acquisition + cycles + 16
    edges = next_fast_len(int(total * DIVIDE * 1.02) + 4096, real=True)
    loop = Loop(parameters, reference_train(ref_frequency, total), seed=seed, sources=sources,
                edges=edges)
    loop.state[V_OUT] = loop.state[V_SERIES] = vfine
    loop.run(2, preset=0, code=code, align=1, inj_en=0, cp_en=0, request=0)
    controller = Controller(loop)
    controller.align()
    if not controller.acquire(acquisition):
        raise ValueError(f"no lock within {acquisition} cycles of acquisition at "
                         f"{ref_frequency / 1e6:.0f} MHz")
    first = loop.cycle + 1
    loop.run(cycles, boost=0)
    return loop, first


def equal_runs(decisions):
    """Place of each decision in its run of equal decisions, as the lock detector counts."""
    decisions = np.asarray(decisions)
    same = np.zeros(decisions.size, dtype=bool)
    same[1:] = (decisions[1:] == decisions[:-1]) & (decisions[1:] != 0)
    index = np.arange(decisions.size)
    starts = np.maximum.accumulate(np.where(same, 0, index))
    return index - starts + 1


def losses(records, first, last, equal_limit=EQUAL_LIMIT):
    """Loss of lock over the tracking cycles first to last, lock flagged at first - 1.

    Returns the first cycle at which Controller.track would lose lock (None
    without a loss), the monitor counts up to it and the longest run of
    equal decisions. Cycles after a loss are not judged, because there the
    controller would have left the tracking gear."""
    rows = records[first:last + 1]
    if rows.shape[0] == 0:
        raise ValueError("no tracking cycle to judge")
    places = equal_runs(rows[:, R_DECISION])
    bad = (rows[:, R_MISS] != 0) | (places >= equal_limit)
    windows = rows.shape[0] // MONITOR_REFS
    counts = rows[:windows * MONITOR_REFS, R_PRE].reshape(windows, MONITOR_REFS).sum(axis=1)
    ends = (np.arange(windows) + 1) * MONITOR_REFS - 1
    bad[ends[np.abs(counts - MONITOR_TARGET) > COUNT_TOLERANCE]] = True
    lost = np.flatnonzero(bad)
    stop = int(lost[0]) if lost.size else rows.shape[0] - 1
    monitor = tuple(int(count) for count, end in zip(counts, ends) if end <= stop)
    return (first + stop if lost.size else None), monitor, int(places[:stop + 1].max())


def time_deviation(edges):
    """Edge times less their straight-line fit, in seconds."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16 or not np.all(np.diff(edges) > 0):
        raise ValueError("time deviation needs at least 16 increasing edges")
    n = np.arange(edges.size)
    slope, intercept = np.polyfit(n, edges, 1)
    return edges - (intercept + slope * n), 1.0 / slope


def jitter_spectrum(edges, resolution=10e3):
    """One-sided PSD (s^2/Hz) of the edges' time deviation, sampled at the output rate.

    Welch segments are long enough for bins of resolution/2 or finer."""
    from scipy.signal import welch
    deviation, rate = time_deviation(edges)
    segment = 1 << int(math.ceil(math.log2(2 * rate / resolution)))
    if deviation.size < segment:
        raise ValueError(f"{deviation.size} edges are fewer than a {segment}-point segment")
    f, density = welch(deviation, fs=rate, window="hann", nperseg=segment, detrend="linear")
    return f, density


def integrate(f, density, low=10e3, high=125e6):
    """Rms of a one-sided density between low and high, trapezoids on the bins."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.size != density.size or f.size < 2 or not np.all(np.diff(f) > 0):
        raise ValueError("the spectrum needs increasing frequencies, one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the spectrum holds a negative or non-finite density")
    if low < f[0] or high > f[-1] or not low < high:
        raise ValueError(f"{low:.3g} to {high:.3g} Hz is outside the spectrum "
                         f"{f[0]:.3g} to {f[-1]:.3g} Hz")
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    values = np.interp(grid, f, density)
    return math.sqrt(np.trapezoid(values, grid))


def phase_noise_dbc(f, density, carrier):
    """Single-sideband phase noise L(f) = 10 log10((2 pi f0)^2 S_x / 2) in dBc/Hz."""
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * np.maximum(density, 1e-60) / 2)


def random_jitter(parameters, ref_frequency, cycles, seed=1, sources=SOURCES):
    """Integrated jitter (s rms, 10 kHz to 125 MHz) of a locked run with the sources given."""
    loop, first = locked_loop(parameters, ref_frequency, cycles, seed, sources)
    begin = int(np.searchsorted(loop.edges(), loop.records[first, R_START]))
    f, density = jitter_spectrum(loop.edges()[begin:])
    return integrate(f, density), f, density


# ----------------------------------------------------------------------------
# Loop bandwidth
# ----------------------------------------------------------------------------


def ring_sums(loop, first, last):
    """The ring's 16 free periods of each cycle, the reference periods and the cycle starts.

    The free periods are those that the fine voltage sets, before any
    injection moves an edge, scaled to 16 where a cycle holds another count."""
    rows = loop.records[first:last + 1]
    if np.any(rows[:, R_EDGES] == 0):
        raise ValueError("a cycle holds no ring edge")
    sums = DIVIDE * rows[:, R_PERIODS] / rows[:, R_EDGES]
    periods = np.diff(loop.refs[first - 1:last + 1])
    return sums, periods, loop.refs[first - 1:last]


def tracking_gain(loop, first, last, frequency_hz):
    """|P / R| at frequency_hz, the ring's period sums against the reference periods."""
    sums, periods, times = ring_sums(loop, first, last)
    rotation = np.exp(-2j * math.pi * frequency_hz * times)
    ring = np.sum((sums - sums.mean()) * rotation)
    reference = np.sum((periods - periods.mean()) * rotation)
    if abs(reference) == 0:
        raise ValueError("the reference carries no modulation")
    return abs(ring / reference)


def bandwidth(parameters, ref_frequency, seed=1, points=14, periods=64, least_cycles=8000):
    """-3 dB frequency of the ring's period tracking under reference phase modulation.

    The phase modulation's period step is a third of the rms lateness that the
    unmodulated loop shows at the detector, so the bang-bang gain stays in its
    linear range. Returns (bandwidth in Hz, bound, frequencies, gains). Where the
    gain does not cross 1/sqrt(2) inside the swept 0.1 MHz to a third of the
    reference, the bandwidth is the top of the sweep and bound says "at least";
    otherwise bound is empty. A loop that does not follow the slowest
    modulation fails."""
    loop, first = locked_loop(parameters, ref_frequency, least_cycles, seed, keep_edges=False)
    spread = float(np.std(loop.records[first:loop.cycle + 1, R_LATENESS]))
    step = max(spread / 3, 0.02e-12)
    frequencies = np.geomspace(0.1e6, ref_frequency / 3, points)
    gains = []
    for index, fm in enumerate(frequencies):
        amplitude = step / (2 * math.sin(math.pi * fm / ref_frequency))
        cycles = max(least_cycles, int(periods * ref_frequency / fm))
        loop, first = locked_loop(parameters, ref_frequency, cycles, seed + index + 1,
                                  modulation=lambda t: amplitude * np.sin(2 * math.pi * fm * t),
                                  keep_edges=False)
        gains.append(tracking_gain(loop, first, loop.cycle, fm))
    gains = np.array(gains)
    below = np.flatnonzero(gains < 1 / math.sqrt(2))
    if not below.size:
        return float(frequencies[-1]), "at least", frequencies, gains
    if below[0] == 0:
        raise ValueError(f"the ring's periods follow the reference by {gains[0]:.2f} at "
                         f"{frequencies[0] / 1e6:.2g} MHz, below -3 dB at the slowest "
                         "modulation, so the loop does not track")
    upper = below[0]
    lower = upper - 1
    x = np.log([frequencies[lower], frequencies[upper]])
    g = np.log([gains[lower], gains[upper]])
    crossing = x[0] + (math.log(1 / math.sqrt(2)) - g[0]) * (x[1] - x[0]) / (g[1] - g[0])
    return float(math.exp(crossing)), "", frequencies, gains


# ----------------------------------------------------------------------------
# Watchdog
# ----------------------------------------------------------------------------

WATCH_PERIODS = 8
WATCH_RESET   = DIVIDE // PRESCALE


def watchdog(pre_times, refs, synchronisers=2):
    """Time of the loss flag, or None.

    A reference edge reaches the prescaled domain at the second prescaled edge
    after it. The counter counts prescaled cycles since the last synchronised
    reference edge and flags when it passes 5/8 of its count over the previous
    8 reference periods; those 8 counts start at their value in lock."""
    history = [WATCH_RESET] * WATCH_PERIODS
    pending = []
    pointer = 0
    count = 0
    for t in pre_times:
        while pointer < len(refs) and refs[pointer] <= t:
            pending.append(synchronisers)
            pointer += 1
        pending = [left - 1 for left in pending]
        count += 1
        if pending and pending[0] == 0:
            pending.pop(0)
            history = history[1:] + [count]
            count = 0
        elif count > 5 * sum(history) // 8:
            return float(t)
    return None
