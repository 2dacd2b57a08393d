# ----------------------------------------------------------------------------
# logic_core.py : the loop model as the analog core of the logic
# ----------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np

from cirmo import model

CODES      = model.CODES
TRIM_MID   = 16
FALL_EDGES = model.PRESCALE // 2
SIGNALS    = ("ref_clk", "pre_clk", "early", "miss")

# The detector settles 30 to 90 ps after the reference edge and the window's
# close clocks miss about as soon, so both change at the latest of these.
DECISION_DELAY = 90e-12


class Outputs(NamedTuple):
    """Outputs of cirmo_ctrl that the core reads, as integers."""
    coarse: int
    trim: int
    ring_en: int = 1
    inj_en: int = 0
    align: int = 1
    cp_en: int = 0
    boost: int = 1
    fup: int = 0
    fdn: int = 0
    vf_preset: int = 1
    cal_en: int = 0


class Event(NamedTuple):
    time: float
    signal: str
    value: int


RESET = Outputs(coarse=16, trim=16)


def controls(outputs):
    """The model's controls of one cycle; an output out of its range fails."""
    for name, value in outputs._asdict().items():
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool):
            raise ValueError(f"{name} = {value!r} is not an integer")
        top = CODES - 1 if name in ("coarse", "trim") else 1
        if not 0 <= value <= top:
            raise ValueError(f"{name} = {value} is outside 0 to {top}")
    if outputs.ring_en != 1:
        raise ValueError("ring_en is 0, and the model's ring cannot stop")
    if outputs.fup and outputs.fdn:
        raise ValueError("fup and fdn are both requested")
    request = 1 if outputs.fup else -1 if outputs.fdn else 0
    if outputs.cal_en and outputs.cp_en and not request:
        raise ValueError("cal_en and cp_en are set without a request, so the pump would "
                         "follow the calibration decisions")
    return {"code": outputs.coarse, "inj_en": outputs.inj_en, "cp_en": outputs.cp_en,
            "boost": outputs.boost, "request": request, "align": outputs.align,
            "preset": outputs.vf_preset}


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------


class Core:
    """The core around the logic for one run, a reference cycle a step.

    refs are the reference edges from power-on (None or empty when the
    reference is absent); after the last one the ring runs on and the steps
    go on in chunks of one reference period. The detector is the model's,
    except with cal_en, when it compares the reference with itself through
    the trim: a decision is early when raw_offset - (trim - 16) * trim_step
    plus the cycle's decision noise is below zero, so a higher trim gives
    more early decisions. That residual is the model's detector offset
    outside calibration too. release_fine, when set, is the fine voltage
    that each release of vf_preset leaves, as a search would."""

    def __init__(self, parameters, refs, seed, raw_offset=0.0, trim_step=0.3e-12,
                 ref_period=None, stop_time=None):
        if not trim_step > 0:
            raise ValueError(f"trim step {trim_step!r} must be positive")
        refs = np.zeros(0) if refs is None else np.asarray(refs, dtype=float)
        if refs.size == 0 and (ref_period is None or stop_time is None):
            raise ValueError("a core without reference needs a period and a stop time")
        self.loop = model.Loop(parameters, refs, seed=seed, keep_edges=True,
                               ref_period=ref_period, stop_time=stop_time)
        self.raw_offset = float(raw_offset)
        self.trim_step = float(trim_step)
        self.release_fine = None
        self.cycle = -1
        self.preset = 1
        self.rises = 0
        self.falls = 0
        self.applied = []

    @property
    def refs(self):
        return self.loop.refs

    @property
    def period(self):
        return self.loop.ref_period

    def residual(self, trim):
        return self.raw_offset - (trim - TRIM_MID) * self.trim_step

    def boundary(self, cycle):
        """Reference edge that closes `cycle`, or the end of its chunk past the train."""
        refs = self.refs
        if cycle < refs.size:
            return float(refs[cycle])
        last = float(refs[-1]) if refs.size else 0.0
        return last + (cycle - refs.size + 1) * self.period

    def next_sample(self):
        """Time at which the logic's outputs for the next cycle are read.

        One ring period before the reference that opens it: after every change
        from the previous reference edge and before any edge of that cycle."""
        if self.cycle < 0:
            return 0.0
        loop = self.loop
        code = int(loop.controls[min(max(self.cycle, 0), loop.refs.size), model.C_CODE])
        ring = 1.0 / model.frequency(loop.table, code, loop.state[model.V_OUT])
        return self.boundary(self.cycle) - ring

    def step(self, outputs):
        """Run the next cycle with these outputs; its events in time order."""
        values = controls(outputs)
        loop = self.loop
        cycle = self.cycle + 1
        refs = loop.refs
        row = min(cycle, refs.size)
        for name, value in values.items():
            loop.controls[row, model.CONTROL_NAMES[name]] = value
        loop.numbers[model.N_OFFSET] = self.residual(outputs.trim)

        # ring edges of this cycle
        count = 0 if cycle == 0 else 1
        stop = math.inf if cycle < refs.size else self.boundary(cycle)
        status = model.advance(loop.state, loop.index, loop.controls, count, stop, refs,
                               loop.table, loop.numbers, loop.charges, loop.ring_noise,
                               loop.fine_noise, loop.decision_noise, loop.records,
                               loop.pre_times, loop.edge_times)
        if status == model.OUT_OF_NOISE:
            raise ValueError("the run needs more ring edges than were drawn")
        expected = model.STOPPED_CYCLES if cycle < refs.size else model.STOPPED_TIME
        if status != expected:
            raise ValueError(f"cycle {cycle} ended with status {status}, not {expected}")
        self.cycle = cycle
        self.applied.append(outputs)

        # The first edge of a step still runs on the last cycle's preset, which holds the
        # filter at mid span, so a released fine voltage is set once the cycle has run.
        if self.preset and not outputs.vf_preset and self.release_fine is not None:
            loop.state[model.V_OUT] = loop.state[model.V_SERIES] = self.release_fine
        self.preset = outputs.vf_preset

        events = []
        if 1 <= cycle <= refs.size:
            ref = float(refs[cycle - 1])
            fall = ref + 0.5 * self.period
            events += [Event(ref, "ref_clk", 1), Event(fall, "ref_clk", 0)]
            record = loop.records[cycle]
            if outputs.cal_en:
                noise = loop.decision_noise[cycle - 1]
                early = int(self.residual(outputs.trim) + noise < 0)
            else:
                early = int(record[model.R_DECISION] < 0)
            decided = ref + DECISION_DELAY
            events += [Event(decided, "early", early),
                       Event(decided, "miss", int(record[model.R_MISS]))]
        events += self.prescaled()
        return sorted(events, key=lambda event: event.time)

    def prescaled(self):
        """Prescaler edges new since the last step; each falls four ring edges after it rises."""
        loop = self.loop
        rises = loop.prescaled()
        events = [Event(float(t), "pre_clk", 1) for t in rises[self.rises:]]
        self.rises = rises.size
        edges = loop.edges()
        while self.falls < self.rises:
            edge = model.PRESCALE * self.falls + model.PRESCALE - 1 + FALL_EDGES
            if edge >= edges.size:
                break
            events.append(Event(float(edges[edge]), "pre_clk", 0))
            self.falls += 1
        return events

    def end_reference(self, count):
        """The reference stops after its first `count` edges, none of them yet run."""
        if count < self.loop.index[model.REF] or count > self.refs.size:
            raise ValueError(f"the reference cannot end at edge {count}")
        self.loop.refs = self.loop.refs[:count]

    def jump_reference(self, count, shift):
        """Every reference edge from edge `count` on moves by `shift` seconds."""
        if count <= self.loop.index[model.REF] or count >= self.refs.size:
            raise ValueError(f"the reference cannot jump at edge {count}")
        if shift <= -self.period:
            raise ValueError("a jump of a period or more back would reorder the edges")
        self.loop.refs[count:] += shift

    def locked_cycles(self, flags):
        """Flagged cycles as the model's lock criterion counts them, and its lock time."""
        flags = np.asarray(flags, dtype=bool)
        if flags.size != self.cycle + 1:
            raise ValueError(f"{flags.size} flags for {self.cycle + 1} cycles")
        outcome = model.Outcome()
        outcome.locked_flags = flags
        return outcome

    def lock_time(self, flags):
        """Start of the cycle from which the logic's flag stays set on locked cycles, or None."""
        return model.lock_time(self.loop, self.locked_cycles(flags))

    def false_lock_cycles(self, flags):
        return model.false_lock_cycles(self.loop, self.locked_cycles(flags), 1.0 / self.period)
