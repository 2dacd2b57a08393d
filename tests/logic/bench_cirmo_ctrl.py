# ----------------------------------------------------------------------------
# bench_cirmo_ctrl.py : cocotb cases of cirmo_ctrl around the loop model
# ----------------------------------------------------------------------------
import heapq
import math
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, Lock, RisingEdge, Timer
from cocotb.utils import get_sim_time

from cirmo import logic_core, model
from tests.logic import cases

CASE_FILE   = os.environ.get("CIRMO_LOGIC_CASES", str(cases.CASES))
RESULTS     = os.environ.get("CIRMO_LOGIC_RESULTS", ".")
SETS_FOLDER = os.environ.get("CIRMO_LOGIC_SETS", "")
ONLY        = [n for n in os.environ.get("CIRMO_LOGIC_ONLY", "").split(",") if n]
NAMES       = [c.name for c in cases.read_cases(CASE_FILE) if not ONLY or c.name in ONLY]

PCLK_NS     = 20
FAST_PCLK   = 10
PCLK_SETTLE = 4
RESET_NS    = 40
MONITOR_GAP = 32
SETTLED     = 96
LATENCY_REFS = 32
STOP_US     = 6.0

# Registers
CTRL, BAND, TRIM, STATUS, CODE, TRIMMED, MONITOR, LOSSES = range(8)
AUTO_RELOCK, MANUAL, RESTART = 0x01, 0x02, 0x04
GEAR_ACQUIRE, GEAR_TRACK = 0x10, 0x20
START, SEARCH, COMPARE, FINE, ALIGN, ACQUIRE, TRACK, LOST, FAIL, MANUAL_STATE = range(10)

OUTPUTS = ("coarse", "trim", "ring_en", "inj_en", "align", "cp_en", "boost", "fup", "fdn",
           "vf_preset", "cal_en")
RESET_VALUES = {"coarse": 16, "trim": 16, "ring_en": 1, "inj_en": 0, "align": 1, "cp_en": 0,
                "boost": 1, "fup": 0, "fdn": 0, "vf_preset": 1, "cal_en": 0, "locked": 0,
                "ref_lost": 0, "search_fail": 0, "prdata": 0, "pready": 1}
REGISTER_RESET = {CTRL: 0x01, BAND: 16, TRIM: 16, STATUS: 0, CODE: 16, TRIMMED: 16,
                  MONITOR: 0, LOSSES: 0}


class OutputFault(ValueError):
    """An output of the logic that the core cannot take: unknown, out of range, both pumps."""


def value(handle, name):
    bits = str(handle.value)
    if not bits or set(bits) - {"0", "1"}:
        raise OutputFault(f"{name} is {bits} (unknown)")
    return int(bits, 2)


def longest(requests):
    """Longest run of pump requests."""
    best = run = 0
    for request in requests:
        run = run + 1 if request else 0
        best = max(best, run)
    return best


# ----------------------------------------------------------------------------
# Bench around the core
# ----------------------------------------------------------------------------


class Bench:
    def __init__(self, dut, case, parameters, core, pclk_ns=PCLK_NS):
        self.dut = dut
        self.pclk_ns = pclk_ns
        self.case = case
        self.parameters = parameters
        self.core = core
        self.notes = []
        self.failed = False
        self.flags = []
        self.samples = []
        self.queue = []
        self.order = 0
        self.start_ps = 0
        self.waiters = []
        self.flag_ps = None
        self.monitor = []
        self.fault = None
        self.stopped = False
        self.bus = Lock()

    def check(self, condition, text):
        if not condition:
            self.failed = True
            self.notes.append(text)
        return condition

    def now(self):
        return (get_sim_time("ps") - self.start_ps) * 1e-12

    # reset and clocks
    async def start(self):
        dut = self.dut
        for name in ("ref_clk", "pre_clk", "early", "miss", "psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.preset_n.value = 0
        Clock(dut.pclk, self.pclk_ns, unit="ns").start()
        await Timer(1, unit="ns")
        self.reset_values("at reset")
        await Timer(RESET_NS, unit="ns")
        dut.preset_n.value = 1
        await Timer(1, unit="ps")
        self.start_ps = get_sim_time("ps")
        cocotb.start_soon(self.watch_flag())
        cocotb.start_soon(self.drive())
        await self.bus_ready()

    async def bus_ready(self):
        """The pclk domain leaves reset two clocks after the release; software waits four."""
        for _ in range(PCLK_SETTLE):
            await RisingEdge(self.dut.pclk)

    def reset_values(self, when, names=RESET_VALUES):
        wrong = []
        for name in names:
            try:
                got = value(getattr(self.dut, name), name)
            except OutputFault as fault:
                wrong.append(str(fault))
                continue
            if got != RESET_VALUES[name]:
                wrong.append(f"{name} {got} (reset {RESET_VALUES[name]})")
        self.check(not wrong, f"{when}: " + ", ".join(wrong))

    async def reset_pulse(self):
        """Reset asserted inside a run: every output at its reset value at once."""
        self.dut.preset_n.value = 0
        await Timer(1, unit="ps")
        self.reset_values(f"reset at cycle {self.core.cycle}")
        await Timer(RESET_NS, unit="ns")
        self.dut.preset_n.value = 1
        await Timer(1, unit="ps")
        return self.now()

    async def watch_flag(self):
        while True:
            await RisingEdge(self.dut.ref_lost)
            if self.flag_ps is None:
                self.flag_ps = get_sim_time("ps") - self.start_ps

    # core driver
    def outputs(self):
        dut = self.dut
        values = {name: value(getattr(dut, name), name) for name in OUTPUTS}
        return logic_core.Outputs(**values)

    async def play_until(self, target_ps):
        dut = self.dut
        while self.queue and self.queue[0][0] < target_ps:
            at, _, signal, level = heapq.heappop(self.queue)
            now = get_sim_time("ps")
            if at < now:
                raise ValueError(f"{signal} edge at {at} ps lies before {now} ps")
            if at > now:
                await Timer(at - now, unit="ps")
            getattr(dut, signal).value = level
        now = get_sim_time("ps")
        if target_ps > now:
            await Timer(target_ps - now, unit="ps")

    async def drive(self):
        try:
            while not self.stopped:
                sample = self.start_ps + math.floor(self.core.next_sample() * 1e12)
                await self.play_until(max(sample, get_sim_time("ps")))
                try:
                    outputs = self.outputs()
                    logic_core.controls(outputs)
                except ValueError as error:
                    raise OutputFault(str(error)) from None
                events = self.core.step(outputs)
                self.flags.append(value(self.dut.locked, "locked") == 1)
                self.samples.append(outputs)
                for event in events:
                    at = self.start_ps + round(event.time * 1e12)
                    heapq.heappush(self.queue, (at, self.order, event.signal, event.value))
                    self.order += 1
                for waiter in list(self.waiters):
                    if waiter[0]():
                        self.waiters.remove(waiter)
                        waiter[1].set()
        except Exception as error:
            self.fault = error
            self.stopped = True
            for waiter in self.waiters:
                waiter[1].set()

    async def until(self, condition, limit):
        """Reference cycles run until condition() holds or `limit` more cycles have run."""
        last = self.core.cycle + limit
        done = Event()
        reached = []

        def test():
            if condition():
                reached.append(True)
                return True
            return self.core.cycle >= last

        self.waiters.append((test, done))
        await done.wait()
        if self.fault:
            raise self.fault
        return bool(reached)

    async def cycles(self, count):
        await self.until(lambda: False, count)

    def port(self, name):
        return value(getattr(self.dut, name), name)

    # APB, one transfer at a time for the case and the monitor poller
    async def write(self, address, data):
        async with self.bus:
            await self.transfer(address, data)

    async def read(self, address):
        async with self.bus:
            return await self.transfer(address)

    async def transfer(self, address, data=None):
        if data is None:
            return await self.read_transfer(address)
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = address, data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        self.check(self.port("pready") == 1, f"pready low in a write of {address:#x}")
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read_transfer(self, address):
        """A read; prdata is taken in the access phase, and is 0 between transfers."""
        dut = self.dut
        await FallingEdge(dut.pclk)
        self.check(self.port("prdata") == 0, f"prdata {self.port('prdata')} between transfers")
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 0
        dut.paddr.value = address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        data = self.port("prdata")
        self.check(self.port("pready") == 1, f"pready low in a read of {address:#x}")
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value = 0, 0
        return data

    async def poll_monitor(self):
        """MONITOR every 32 cycles in lock, kept once the flag has stood for 96 cycles."""
        since = None
        while not self.stopped:
            await self.cycles(MONITOR_GAP)
            if not self.flags or not self.flags[-1]:
                since = None
                continue
            since = self.core.cycle if since is None else since
            count = await self.read(MONITOR)
            if self.core.cycle - since >= SETTLED and self.flags[-1]:
                self.monitor.append(count)

    # figures
    def lock_time(self):
        return self.core.lock_time(self.flags)

    def model_lock(self):
        return cases.model_cold(self.parameters, self.case)

    def allowance(self, extra=0, burst=0):
        """40 cycles of handshakes, and for each count more than the model's its settling,
        its count and the longest burst. A count can read one off the model's, because
        the logic's window starts a synchroniser later, and that costs one more band or
        fine step."""
        cycles = cases.ALLOWANCE_REFS + extra * (cases.FINE_STEP_REFS + burst)
        return cycles * self.core.period

    def judge_lock(self, figures, locked, reference, since=0.0, what="lock",
                   model_counts=None):
        """Lock reached and held, within the model's time and allowance and the limit."""
        if not self.check(locked is not None, f"{what} not reached and held"):
            figures["lock_time_us"] = (self.now() - since) * 1e6
            self.notes.append(f"its lock time is at least {figures['lock_time_us']:.2f} us, "
                              "the end of its run")
            return
        spent = locked - since
        figures["lock_time_us"] = spent * 1e6
        starts = [c for c in range(1, len(self.samples)) if self.samples[c - 1].align
                  and not self.samples[c].align
                  and since <= self.core.loop.records[c, model.R_START] <= locked]
        if starts:
            start = self.core.loop.records[starts[-1], model.R_START]
            figures["acquire_us"] = (start - since) * 1e6
        begin = int(np.searchsorted(self.core.loop.records[:len(self.samples), model.R_START],
                                    since))
        requests = [s.fup - s.fdn for s in self.samples[begin:]]
        figures["bursts"] = cases.bursts(requests)
        ending = int(np.searchsorted(self.core.loop.records[:len(self.samples), model.R_START],
                                     locked))
        logic_counts = cases.counts(self.samples[begin:ending])
        figures["band_trials"], figures["fine_steps"] = logic_counts
        if reference is not None:
            figures["model_lock_time_us"] = reference * 1e6
            extra = 0
            if model_counts is not None:
                figures["model_band_trials"], figures["model_fine_steps"] = model_counts
                extra = cases.extra_counts(logic_counts, model_counts)
            allowed = self.allowance(extra, longest(requests))
            figures["allowance_refs"] = round(allowed / self.core.period)
            self.check(spent <= reference + allowed,
                       f"{what} at {spent * 1e6:.3f} us, beyond the model's "
                       f"{reference * 1e6:.3f} us and {figures['allowance_refs']} cycles")
        self.check(spent * 1e6 <= cases.LIMIT_US, f"{what} at {spent * 1e6:.3f} us, beyond "
                   f"{cases.LIMIT_US} us")

    def judge_monitor(self, figures):
        if self.check(bool(self.monitor), "no monitor reading in lock"):
            figures["monitor_error_counts"] = cases.counts_in_lock(self.monitor)
            self.check(figures["monitor_error_counts"] <= model.COUNT_TOLERANCE,
                       f"monitor read {sorted(set(self.monitor))} in lock")

    def judge_trim(self, figures):
        trim = self.port("trim")
        residual = self.core.residual(trim)
        figures["trim"] = trim
        figures["trim_residual_ps"] = residual * 1e12
        self.check(abs(residual) <= cases.TRIM_LIMIT, f"trim {trim} leaves "
                   f"{residual * 1e12:.2f} ps of detector offset")

    def judge_flag(self, figures, last_ref, origin):
        """Watchdog flag within 8 periods of the last edge, injection and pump dropped."""
        if not self.check(self.flag_ps is not None, "ref_lost never set"):
            figures["watchdog_refs"] = (self.now() - last_ref) / origin
            self.notes.append(f"its flag time is at least {figures['watchdog_refs']:.1f} "
                              "periods, the end of its run")
            return
        flag = self.flag_ps * 1e-12
        figures["watchdog_refs"] = (flag - last_ref) / origin
        self.check(figures["watchdog_refs"] <= cases.WATCH_LIMIT,
                   f"ref_lost {figures['watchdog_refs']:.2f} periods after the last edge")
        for name in ("inj_en", "cp_en"):
            self.check(self.port(name) == 0, f"{name} still set with ref_lost")
        self.check(self.port("ref_lost") == 1, "ref_lost fell again without a reference")
        reference = model.watchdog(self.core.loop.prescaled(), self.core.refs)
        if reference is not None:
            figures["model_watchdog_refs"] = (reference - last_ref) / origin


# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------


async def cold(bench, figures):
    reference = bench.model_lock()
    ref = bench.case.ref_mhz * 1e6
    limit = int(STOP_US * 1e-6 * ref)
    cocotb.start_soon(bench.poll_monitor())
    if await bench.until(lambda: bench.flags and bench.flags[-1], limit):
        await bench.cycles(cases.HOLD_REFS)
    bench.judge_lock(figures, bench.lock_time(), reference["lock_time"],
                     model_counts=reference["counts"])
    figures["model_bursts"] = reference["bursts"]
    if reference["fine_end"] is not None:
        figures["model_fine_end_us"] = reference["fine_end"] * 1e6
    figures["code"] = bench.port("coarse")
    figures["model_code"] = reference["code"]
    bench.check(figures["code"] == reference["code"],
                f"code {figures['code']}, the model's {reference['code']}")
    bench.judge_trim(figures)
    bench.judge_monitor(figures)
    false = bench.core.false_lock_cycles(bench.flags)
    bench.check(false == 0, f"{false} flagged cycles beyond the pull-in")
    losses = await bench.read(LOSSES)
    bench.check(losses == 0, f"LOSSES reads {losses}")
    status = await bench.read(STATUS)
    bench.check(status == (TRACK << 4 | 1), f"STATUS reads {status:#04x} in lock")
    for address, name in ((CODE, "coarse"), (TRIMMED, "trim")):
        read = await bench.read(address)
        bench.check(read == bench.port(name), f"register {address} reads {read}, "
                    f"{name} is {bench.port(name)}")


async def cannot_land(bench, figures):
    reference = bench.model_lock()
    bench.check(reference["search_fail"], "the model's own sequence landed")
    failed = await bench.until(lambda: bench.port("search_fail") == 1, cases.FAIL_REFS)
    figures["fail_time_us"] = bench.now() * 1e6
    figures["model_fail_time_us"] = reference["end"] * 1e6
    bench.check(failed, f"search_fail not set within the contract's {cases.FAIL_REFS} cycles "
                "(start, search, comparison and 8 fine counts after bursts of 255)")
    figures["bursts"] = cases.bursts([s.fup - s.fdn for s in bench.samples])
    figures["model_bursts"] = reference["bursts"]
    await bench.cycles(64)
    bench.check(bench.port("search_fail") == 1, "search_fail fell without restart")
    bench.check(not any(bench.flags), "locked set in a search that cannot land")
    for name in ("inj_en", "cp_en"):
        bench.check(bench.port(name) == 0, f"{name} set after search_fail")
    status = await bench.read(STATUS)
    bench.check(status == (FAIL << 4 | 4), f"STATUS reads {status:#04x} after search_fail")


async def manual_start(bench, code, vfine, gear=0, trim=16):
    """Band and trim from the registers, the fine input left at vfine on its release."""
    bench.core.release_fine = vfine
    await bench.write(BAND, code)
    await bench.write(TRIM, trim)
    await bench.write(CTRL, AUTO_RELOCK | MANUAL | RESTART | gear)
    done = await bench.until(lambda: bench.samples[-1].vf_preset == 0
                             and bench.samples[-1].coarse == code, 256)
    bench.check(done, f"manual mode did not take band {code} with the fine input released")
    return bench.now()


async def residual(bench, figures):
    reference = cases.model_residual(bench.parameters, bench.case)
    released = await manual_start(bench, reference["code"], reference["vfine"])
    if await bench.until(lambda: bench.flags[-1], 1024):
        await bench.cycles(cases.HOLD_REFS)
    model_time = None
    if reference["lock_time"] is not None:
        model_time = reference["lock_time"] - reference["search_end"]
    bench.judge_lock(figures, bench.lock_time(), model_time, since=released,
                     what="acquisition")
    false = bench.core.false_lock_cycles(bench.flags)
    bench.check(false == 0, f"{false} flagged cycles beyond the pull-in")


async def false_lock(bench, figures):
    reference = cases.model_residual(bench.parameters, bench.case)
    released = await manual_start(bench, reference["code"], reference["vfine"])
    begin = bench.core.cycle
    await bench.cycles(512)
    records = bench.core.loop.records[begin:bench.core.cycle + 1]
    figures["misses"] = int(records[:, model.R_MISS].sum())
    figures["false_lock_cycles"] = bench.core.false_lock_cycles(bench.flags)
    figures["released_us"] = released * 1e6
    bench.check(figures["false_lock_cycles"] == 0,
                f"{figures['false_lock_cycles']} flagged cycles beyond the pull-in")
    bench.check(figures["misses"] > 0, "no cycle slipped, so the case did not test false lock")


async def lose_reference(bench, figures, after):
    bench.core.end_reference(after)
    last = float(bench.core.refs[-1])
    await bench.until(lambda: bench.flag_ps is not None, 2 * cases.WATCH_REFS
                      + max(0, after - bench.core.cycle))
    await bench.cycles(4)
    bench.judge_flag(figures, last, bench.core.period)
    await bench.cycles(cases.WATCH_REFS)
    status = await bench.read(STATUS)
    bench.check(status & 0x02, f"STATUS reads {status:#04x} with the reference lost")
    code = await bench.read(CODE)
    recent = {s.coarse for s in bench.samples[-2 * cases.WATCH_REFS - LATENCY_REFS:]}
    bench.check(code in recent, f"CODE reads {code} without a reference, none of the codes "
                f"{sorted(recent)} of its last cycles")
    await bench.write(BAND, 0x0B)
    band = await bench.read(BAND)
    bench.check(band == 0x0B, f"BAND reads {band:#04x} after 0x0b without a reference")


async def loss_in_lock(bench, figures):
    ref = bench.case.ref_mhz * 1e6
    locked = await bench.until(lambda: bench.flags[-1], int(STOP_US * 1e-6 * ref))
    if not bench.check(locked, "no lock before the reference was lost"):
        return
    await bench.cycles(cases.LOSS_HOLD_REFS)
    await lose_reference(bench, figures, bench.core.cycle + 1)


async def loss_in_search(bench, figures):
    await lose_reference(bench, figures, bench.case.after_refs)


async def loss_at_power_on(bench, figures):
    await bench.until(lambda: bench.flag_ps is not None, 2 * cases.WATCH_REFS)
    bench.judge_flag(figures, 0.0, 1 / cases.FASTEST_REF)
    bench.reset_values("without a reference", [n for n in RESET_VALUES if n != "ref_lost"])
    await registers_without_reference(bench)


async def registers_without_reference(bench):
    expected = dict(REGISTER_RESET)
    expected[STATUS] = 0x02
    for address in range(16):
        read = await bench.read(address)
        bench.check(read == expected.get(address, 0), f"register {address:#x} reads "
                    f"{read:#04x} without a reference, not {expected.get(address, 0):#04x}")
    await sweep(bench, expected[STATUS] >> 4, "without a reference", pattern=0x15)
    for address in range(CODE, 16):
        read = await bench.read(address)
        bench.check(read == expected.get(address, 0), f"register {address:#x} reads "
                    f"{read:#04x} after a write of 0xff")
    bench.reset_values("after the register writes", [n for n in RESET_VALUES if n != "ref_lost"])


async def sweep(bench, state, when, pattern):
    """Write every register, read every register: masks, read-only fields, restart reads 0."""
    await bench.write(BAND, pattern)
    await bench.write(TRIM, pattern ^ 0x1F)
    await bench.write(CTRL, AUTO_RELOCK)
    for address in range(STATUS, 16):
        await bench.write(address, 0xFF)
    reads = [await bench.read(address) for address in range(16)]
    bench.check(reads[CTRL] == AUTO_RELOCK, f"{when}: CTRL reads {reads[CTRL]:#04x}")
    bench.check(reads[BAND] == pattern & 0x1F, f"{when}: BAND reads {reads[BAND]:#04x}")
    bench.check(reads[TRIM] == (pattern ^ 0x1F) & 0x1F, f"{when}: TRIM reads {reads[TRIM]:#04x}")
    bench.check(reads[STATUS] & 0x08 == 0, f"{when}: STATUS bit 3 reads 1")
    for address in (CODE, TRIMMED):
        bench.check(reads[address] <= 31, f"{when}: register {address} reads {reads[address]}")
    bench.check(all(r == 0 for r in reads[8:]), f"{when}: unused registers read "
                f"{[hex(r) for r in reads[8:]]}")
    bench.check(reads[LOSSES] == 0, f"{when}: LOSSES reads {reads[LOSSES]}")
    return reads


async def glance(bench, state, when, pattern):
    """Write BAND, TRIM and STATUS, read every named register and one unused."""
    await bench.write(BAND, pattern)
    await bench.write(TRIM, pattern ^ 0x1F)
    await bench.write(STATUS, 0xFF)
    reads = {address: await bench.read(address) for address in (*range(8), 0xF)}
    bench.check(reads[CTRL] == AUTO_RELOCK, f"{when}: CTRL reads {reads[CTRL]:#04x}")
    bench.check(reads[BAND] == pattern & 0x1F, f"{when}: BAND reads {reads[BAND]:#04x}")
    bench.check(reads[TRIM] == (pattern ^ 0x1F) & 0x1F, f"{when}: TRIM reads {reads[TRIM]:#04x}")
    bench.check(reads[STATUS] & 0x0E == 0, f"{when}: STATUS reads {reads[STATUS]:#04x}")
    for address in (CODE, TRIMMED):
        bench.check(reads[address] <= 31, f"{when}: register {address} reads {reads[address]}")
    bench.check(reads[LOSSES] == 0 and reads[0xF] == 0,
                f"{when}: LOSSES and 0xf read {reads[LOSSES]}, {reads[0xF]}")


async def registers(bench, figures):
    """Registers in every state of a cold start, then restart and manual mode."""
    reference = bench.model_lock()
    ref = bench.case.ref_mhz * 1e6
    seen = []
    limit = bench.core.cycle + int(STOP_US * 1e-6 * ref)
    while bench.core.cycle < limit and not (bench.flags and bench.flags[-1]):
        state = await bench.read(STATUS) >> 4
        if not seen or seen[-1] != state:
            seen.append(state)
            await glance(bench, state, f"state {state}", pattern=0x0A + len(seen))
        if bench.fault:
            raise bench.fault
    await bench.cycles(SETTLED)
    seen.append(await bench.read(STATUS) >> 4)
    seen = [s for i, s in enumerate(seen) if i == 0 or s != seen[i - 1]]
    figures["states_seen"] = len(seen)
    bench.notes.append("states " + " ".join(map(str, seen)))
    bench.check(seen == sorted(seen) and seen[-1] == TRACK and {SEARCH, FINE} <= set(seen),
                f"states ran {seen}, not in the order of the sequence to TRACK")
    bench.judge_lock(figures, bench.lock_time(), reference["lock_time"],
                     model_counts=reference["counts"])
    code, trim = bench.port("coarse"), bench.port("trim")
    reads = await sweep(bench, TRACK, "in lock", pattern=code)
    bench.check(reads[STATUS] == (TRACK << 4 | 1), f"STATUS reads {reads[STATUS]:#04x} in lock")
    bench.check(reads[CODE] == code and reads[TRIMMED] == trim,
                f"CODE, TRIMMED read {reads[CODE]}, {reads[TRIMMED]}, in use {code}, {trim}")

    # restart
    await bench.write(CTRL, AUTO_RELOCK | RESTART)
    restarted = bench.now()
    fell = await bench.until(lambda: not bench.flags[-1], 64)
    bench.check(fell, "locked stayed set after restart")
    ctrl = await bench.read(CTRL)
    bench.check(ctrl == AUTO_RELOCK, f"CTRL reads {ctrl:#04x} after restart")
    if await bench.until(lambda: bench.flags[-1], int(STOP_US * 1e-6 * ref)):
        await bench.cycles(64)
    bench.judge_lock({}, bench.lock_time(), reference["lock_time"], since=restarted,
                     what="lock after restart", model_counts=reference["counts"])

    # manual mode, acquisition gear held, then tracking gear held
    vfine = float(bench.core.loop.state[model.V_OUT])
    await manual_start(bench, code, vfine, gear=GEAR_ACQUIRE, trim=trim)
    begin = len(bench.samples)
    relocked = await bench.until(lambda: bench.flags[-1], 512)
    bench.check(relocked, "no lock in manual mode with the acquisition gear held")
    await bench.cycles(64)
    held = bench.samples[begin:]
    bench.check(all(s.boost == 1 for s in held), "boost fell with gear 1")
    bench.check(all(s.coarse == code and s.trim == trim and s.cal_en == 0 and s.vf_preset == 0
                    for s in held), "manual mode left BAND, TRIM or the fine input")
    await bench.write(CTRL, AUTO_RELOCK | MANUAL | GEAR_TRACK)
    await bench.cycles(16)
    begin = len(bench.samples)
    await bench.cycles(64)
    bench.check(all(s.boost == 0 for s in bench.samples[begin:]), "boost set with gear 2")
    status = await bench.read(STATUS)
    bench.check(status >> 4 in (ACQUIRE, TRACK), f"STATUS reads {status:#04x} in manual mode")


async def reset_in_search(bench, figures):
    reference = bench.model_lock()
    ref = bench.case.ref_mhz * 1e6
    await bench.until(lambda: bench.core.cycle >= bench.case.after_refs, bench.case.after_refs)
    released = await bench.reset_pulse()
    if await bench.until(lambda: bench.flags[-1], int(STOP_US * 1e-6 * ref)):
        await bench.cycles(cases.HOLD_REFS)
    bench.judge_lock(figures, bench.lock_time(), reference["lock_time"], since=released,
                     model_counts=reference["counts"])


async def phase_jump(bench, figures):
    reference = bench.model_lock()
    ref = bench.case.ref_mhz * 1e6
    relock = bench.case.expect == "relock"
    if not relock:
        await bench.write(CTRL, 0)
    if not bench.check(await bench.until(lambda: bench.flags[-1], int(STOP_US * 1e-6 * ref)),
                       "no first lock"):
        return
    await bench.cycles(bench.case.after_refs)
    edge = bench.core.cycle + 2
    shift = bench.case.jump_ui * bench.core.period
    bench.core.jump_reference(edge, shift)
    if relock:
        refs = model.reference_train(ref, cases.MODEL_REFS)
        refs[edge:] += shift
        jumped = cases.model_cold(bench.parameters, bench.case, refs=refs)
        if jumped["lost_at"] and jumped["lock_time"] is not None:
            reference = dict(jumped, lock_time=jumped["lock_time"] - jumped["lost_at"][0],
                             bursts=jumped["relock_bursts"], counts=jumped["relock_counts"])
            bench.notes.append("relock held to the model's own relock after the same jump")
        else:
            bench.notes.append("the model did not lose lock at the same edge, so the relock "
                               "is held to the model's cold start")
    lost = await bench.until(lambda: not bench.flags[-1], 64)
    bench.check(lost, "lock held through the phase jump")
    since = bench.now()
    await bench.cycles(LATENCY_REFS)
    losses = await bench.read(LOSSES)
    bench.check(losses == 1, f"LOSSES reads {losses} after one loss")
    if relock:
        if await bench.until(lambda: bench.flags[-1], int(STOP_US * 1e-6 * ref)):
            await bench.cycles(64)
        bench.judge_lock(figures, bench.lock_time(), reference["lock_time"], since=since,
                         what="relock", model_counts=reference["counts"])
        return
    stays = not await bench.until(lambda: bench.flags[-1], 1024)
    bench.check(stays, "relocked with auto_relock 0")
    status = await bench.read(STATUS)
    bench.check(status >> 4 == LOST, f"STATUS reads {status:#04x} after a loss without relock")
    for name in ("inj_en", "cp_en"):
        bench.check(bench.port(name) == 0, f"{name} set in LOST")
    await bench.write(CTRL, RESTART)
    since = bench.now()
    if await bench.until(lambda: bench.flags[-1], int(STOP_US * 1e-6 * ref)):
        await bench.cycles(64)
    bench.judge_lock(figures, bench.lock_time(), reference["lock_time"], since=since,
                     what="lock after restart from LOST", model_counts=reference["counts"])


SCENARIOS = {"cold": cold, "cannot_land": cannot_land, "residual": residual,
             "false_lock": false_lock, "loss_in_lock": loss_in_lock,
             "loss_in_search": loss_in_search, "loss_at_power_on": loss_at_power_on,
             "registers": registers, "reset_in_search": reset_in_search,
             "phase_jump": phase_jump}


def make_core(case, parameters):
    offset, step = case.raw_offset_ps * 1e-12, case.trim_step_ps * 1e-12
    if case.kind == "loss_at_power_on":
        period = 1 / cases.FASTEST_REF
        return logic_core.Core(parameters, None, seed=case.seed, raw_offset=offset,
                               trim_step=step, ref_period=period, stop_time=4000 * period)
    refs = model.reference_train(case.ref_mhz * 1e6, cases.MODEL_REFS)
    return logic_core.Core(parameters, refs, seed=case.seed, raw_offset=offset, trim_step=step)


@cocotb.test()
@cocotb.parametrize(name=NAMES)
async def case(dut, name):
    chosen = {c.name: c for c in cases.read_cases(CASE_FILE)}[name]
    parameters, source = cases.parameter_set(chosen.parameters, SETS_FOLDER or None)
    pclk = FAST_PCLK if chosen.kind == "registers" else PCLK_NS
    bench = Bench(dut, chosen, parameters, make_core(chosen, parameters), pclk)
    figures = {"cycles": 0}
    await bench.start()
    try:
        await SCENARIOS[chosen.kind](bench, figures)
    except OutputFault as fault:
        bench.check(False, f"output fault at cycle {bench.core.cycle}: {fault}")
    if bench.fault and not isinstance(bench.fault, OutputFault):
        raise bench.fault
    if isinstance(bench.fault, OutputFault) and not any("output fault" in n for n in bench.notes):
        bench.check(False, f"output fault at cycle {bench.core.cycle}: {bench.fault}")
    bench.stopped = True
    figures["cycles"] = bench.core.cycle
    if not source:
        bench.notes.append(f"set {chosen.parameters} is the fallback, its file is missing")
    result = cases.Result(name, not bench.failed, figures, bench.notes)
    cases.write_result(RESULTS, result)
    assert result.passed, "; ".join(bench.notes)
