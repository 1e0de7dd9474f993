"""cocotb cases of ctrl, with the divided clock forced or closed around the loop model."""

import json
import os
import random
import traceback
from bisect import insort
from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer

from essaline.logicbench import (ADDR_BAND, ADDR_CTRL, ADDR_FREQ_HI, ADDR_FREQ_LO, ADDR_MONITOR,
                                 ADDR_PHASE, ADDR_STATUS, CTRL_POWER_DOWN, MONITOR_ENABLE,
                                 MONITOR_LIMIT, MONITOR_WINDOW, PERIOD_PS, STATUS_FREQ_FLAG,
                                 STATUS_LOCK, STATUS_LOCK_LOST, STATUS_NO_CLOCK,
                                 STATUS_PHASE_EARLY, STATUS_SEARCH_FAIL, divider_ratio,
                                 edge_decision, expected_count, sampler_decision)

HALF_PS = PERIOD_PS // 2
RESET_PS = 50_000
STATE_COUNT = 2
CLK_TO_Q_PS = 150
WINDOW_PS = MONITOR_WINDOW * PERIOD_PS

# trace entries of the closed loop
TIME, LOCK, PRESET, EN, BAND, RATIO, VCTRL, PD, C1, PDPH, REFI_RISE, REFON = range(12)
PRESET_CYCLES = 16
# A wake write is held for this many reference cycles, as a host that keeps
# reg_write up for a few cycles would; each repeat restarts the sequence.
# refbuf's latch takes refon only while the reference is low, so a write that
# starts just after a reference edge lets refi rise one period later, and it
# must still be held then. Two cycles is the least that covers every phase.
WAKE_WRITE_CYCLES = 3


def now_ps():
    return cocotb.utils.get_sim_time(unit="ps")


async def reset(dut):
    """Assert rst_n with both clocks low and release it half a period before a reference edge.

    Reference edges fall on whole periods of simulation time from then on.
    """
    await Timer(1, unit="ps")
    dut.rst_n.value = 1
    await Timer(1, unit="ps")
    dut.rst_n.value = 0
    dut.refi.value = 0
    dut.fb.value = 0
    dut.q.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = ADDR_STATUS
    dut.reg_wdata.value = 0
    release = -(-(now_ps() + RESET_PS - HALF_PS) // PERIOD_PS) * PERIOD_PS + HALF_PS
    await Timer(release - now_ps(), unit="ps")
    dut.rst_n.value = 1


class Checks:
    """Named pass or fail results and figures of one case."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, what, passed):
        self.checks.append({"check": what, "passed": bool(passed)})

    def result(self, error=None):
        passed = error is None and bool(self.checks) and all(c["passed"] for c in self.checks)
        return {"name": self.name, "passed": passed, "checks": self.checks,
                "figures": self.figures, "error": error}


class Watch:
    """Lock transitions and search window counts of a free-running case."""

    def __init__(self, dut):
        self.dut = dut
        self.lock_changes = []
        self.counts = []
        self.tasks = [cocotb.start_soon(self._lock()), cocotb.start_soon(self._search())]

    async def _lock(self):
        while True:
            await Edge(self.dut.lock)
            self.lock_changes.append((now_ps(), int(self.dut.lock.value)))

    async def _search(self):
        previous = int(self.dut.state.value)
        while True:
            await Edge(self.dut.state)
            await ReadOnly()
            state = int(self.dut.state.value)
            if previous == STATE_COUNT and state != STATE_COUNT:
                self.counts.append(int(self.dut.last_count.value))
            previous = state

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def longest_lock_ps(self, end_ps):
        longest, since = 0, None
        for time, value in self.lock_changes:
            if value and since is None:
                since = time
            elif not value and since is not None:
                longest, since = max(longest, time - since), None
        if since is not None:
            longest = max(longest, end_ps - since)
        return longest


async def forced(dut, case):
    """Divided clock driven straight from a source at ratio x f_REF, no loop."""
    checks = Checks(case["name"])
    ratio, skew = case["ratio"], case.get("skew_ps", 0)
    fb_period = 2 * round(PERIOD_PS / ratio / 2)

    await reset(dut)
    release = now_ps()
    watch = Watch(dut)
    reference = Clock(dut.refi, PERIOD_PS, unit="ps")
    divided = Clock(dut.fb, fb_period, unit="ps")
    await Timer(HALF_PS, unit="ps")
    reference.start(start_high=True)
    if skew > 0:
        await Timer(skew, unit="ps")
    elif skew < 0:
        await Timer(fb_period + skew, unit="ps")
    divided.start(start_high=True)

    await Timer(case["cycles"] * PERIOD_PS, unit="ps")
    await ReadOnly()
    end = now_ps()
    locked_at_end = int(dut.lock.value)
    reference.stop()
    divided.stop()
    watch.stop()

    expected = 32 * PERIOD_PS / fb_period
    checks.figures["window_counts"] = watch.counts
    checks.check("three search windows counted", len(watch.counts) == 3)
    checks.check("every window count within 1 of 32 f_fb/f_REF",
                 all(abs(count - expected) <= 1 for count in watch.counts))

    longest = watch.longest_lock_ps(end)
    checks.figures["longest_lock_us"] = longest / 1e6
    if case["expect"] == "hold":
        declared = [time for time, value in watch.lock_changes if value]
        checks.check("lock declared", bool(declared))
        checks.check("lock never dropped after it was declared",
                     all(value for _, value in watch.lock_changes) and locked_at_end)
        if declared:
            checks.figures["lock_us"] = (declared[0] - release) / 1e6
    elif case["expect"] == "never":
        checks.check("lock never declared", not watch.lock_changes and not locked_at_end)
    else:
        checks.check("lock never held for 300 reference cycles",
                     longest < 300 * PERIOD_PS)
        checks.check("lock dropped at least once", any(not v for _, v in watch.lock_changes))
    return checks


class ClosedLoop:
    """ctrl and the time-stepped loop model, stepped together every half reference period.

    The model is advanced from each reference edge to the next with the codes
    that the logic shows just after the edge, and the divided edges it returns
    are played into fb before the logic reaches them. refi is the reference
    through refbuf's gate, whose latch takes refon while the reference is low
    and holds it while the reference is high, so refi only rises when the
    reference does and the latch is open.
    """

    def __init__(self, dut, params, model):
        self.dut = dut
        self.params = params
        self.model_class = model
        self.loop = None
        self.pending = []
        self.last_rise = None
        self.half = 0
        self.missing = None
        self.accesses = []
        self.reading = None
        self.reads = []
        self.written = []
        self.trace = []
        self.status = 0
        self.late_falls = 0
        self.fb_changes = deque(maxlen=16)
        self.sampler = None
        self.reset_low = None
        self.gate_open = False

    def reference_present(self, time):
        return self.missing is None or not self.missing[0] <= time < self.missing[1]

    async def start(self):
        await reset(self.dut)
        self.release = now_ps()
        self.half = 1

    def write(self, address, data, cycles=1):
        """Queue a register write held for cycles reference cycles; each rising edge it spans is kept in written."""
        self.accesses += [(address, data)] * cycles

    def pulse_reset(self, start_ps, end_ps):
        """Hold rst_n low from start_ps to end_ps while the loop runs on."""
        self.reset_low = (start_ps, end_ps)

    async def read(self, addresses):
        """Read registers through the port, one a reference cycle, while the loop runs."""
        first = len(self.reads)
        self.accesses += [(address, None) for address in addresses]
        while len(self.reads) < first + len(addresses):
            await self.step()
        return [value for _, _, value in self.reads[first:]]

    async def read_monitor(self):
        status, low, high, phase = await self.read([ADDR_STATUS, ADDR_FREQ_LO, ADDR_FREQ_HI,
                                                    ADDR_PHASE])
        return {"status": status, "count": low | high << 8, "phase": phase, "freq_hi": high}

    def start_sampler(self, offset_ps, random_ps, seed):
        """Play the monitor sampler into q from the divided edges that the model gives."""
        self.generator = random.Random(seed)
        self.sampler = cocotb.start_soon(self._sample(offset_ps, random_ps))

    async def _sample(self, offset_ps, random_ps):
        while True:
            await RisingEdge(self.dut.refi)
            decision, _ = edge_decision(now_ps(), list(self.fb_changes), offset_ps, random_ps,
                                        self.generator)
            await Timer(CLK_TO_Q_PS, unit="ps")
            self.dut.q.value = decision

    def stop(self):
        if self.sampler is not None:
            self.sampler.cancel()

    def _set_fb(self, time, value):
        self.dut.fb.value = value
        self.fb_changes.append((time, value))

    def _schedule(self, edges, ratio):
        now = now_ps()
        for edge in edges:
            rise = max(round(edge * 1e12), now + 2)

            # A fall still pending after this rise was timed for a longer
            # period (N just fell), so it is moved between the two rises.
            if self.last_rise is not None:
                for index, (time, value) in enumerate(self.pending):
                    if value == 0 and time >= rise:
                        self.pending[index] = (max((self.last_rise + rise) // 2, now + 1), 0)
                        self.late_falls += 1
                self.pending.sort()

            high = ratio / (2 * self.loop.frequency) if self.loop.frequency > 0 else HALF_PS * 1e-12
            insort(self.pending, (rise, 1))
            insort(self.pending, (rise + max(100, round(high * 1e12)), 0))
            self.last_rise = rise

    async def _play(self, until):
        while self.pending and self.pending[0][0] < until:
            time, value = self.pending.pop(0)
            if time > now_ps():
                await Timer(time - now_ps(), unit="ps")
            self._set_fb(now_ps(), value)
        await Timer(until - now_ps(), unit="ps")

    async def step(self):
        dut = self.dut
        time = now_ps()
        rising = self.half % 2 == 0

        while self.pending and self.pending[0][0] <= time:
            self._set_fb(time, self.pending.pop(0)[1])
        if self.reset_low is not None:
            dut.rst_n.value = int(not self.reset_low[0] <= time < self.reset_low[1])
        present = self.reference_present(time)
        refi_rise = rising and present and self.gate_open
        if present:
            dut.refi.value = int(refi_rise)
        if not rising:
            access = self.accesses.pop(0) if self.accesses else None
            address, data = access or (ADDR_STATUS, None)
            dut.reg_addr.value = address
            dut.reg_write.value = int(data is not None)
            if data is not None:
                dut.reg_wdata.value = data
                self.written.append(time + HALF_PS)
            elif access is not None:
                self.reading = address

        await ReadOnly()
        lock = int(dut.lock.value)
        preset = int(dut.preset.value)
        en = int(dut.en.value)
        pd = int(dut.pd.value)
        pdph = int(dut.pdph.value)
        band = int(dut.band.value)
        ratio = divider_ratio(int(dut.n.value))
        refon = int(dut.refon.value)
        if not (rising and present):
            self.gate_open = bool(refon)
        if int(dut.reg_addr.value) == ADDR_STATUS:
            self.status = int(dut.reg_rdata.value)
        if self.reading is not None:
            self.reads.append((time, self.reading, int(dut.reg_rdata.value)))
            self.reading = None
        if self.loop is None:
            self.loop = self.model_class(self.params, band, ratio, t=time * 1e-12)
        self.trace.append((time, lock, preset, en, band, ratio, self.loop.vctrl, pd,
                           self.loop.c1_voltage, pdph, refi_rise, refon))

        # the phase detector compares against refi, so a gated edge is no edge
        end = time + HALF_PS
        references = ([end * 1e-12] if end % PERIOD_PS == 0 and self.reference_present(end)
                      and self.gate_open else [])
        edges = self.loop.advance(end * 1e-12, references, band, ratio, bool(preset), bool(en),
                                  bool(pd))
        # pdph holds the phase buffers and the divider, so fb rests while it is high.
        if pdph:
            edges = []
        self._schedule(edges, ratio)
        self.half += 1
        await self._play(end)

    async def run(self, cycles, stop=None):
        """Run up to cycles reference periods, or until stop(self) is true."""
        for _ in range(2 * cycles):
            await self.step()
            if stop is not None and stop(self):
                return True
        return False

    def locked(self):
        return bool(self.trace and self.trace[-1][1])


def load_model():
    from essaline.model import LoopParameters, TimeSteppedLoop
    return LoopParameters, TimeSteppedLoop


def closed_loop(dut, case):
    parameters, model = load_model()
    return ClosedLoop(dut, parameters.from_json(case["params"]), model)


async def lock_and_hold(loop, checks, what, cycles=100):
    """Run to lock and on for cycles more, and check that lock is there."""
    locked = await loop.run(1000, stop=ClosedLoop.locked)
    await loop.run(cycles)
    checks.check(f"locked before {what}", locked and loop.locked())
    return locked and loop.locked()


def locked_since(loop):
    """Time of the first trace entry of the lock that is on at the end."""
    return next(entry[TIME] for entry in reversed(loop.trace) if not entry[LOCK]) + HALF_PS


def release_checks(loop, checks, since, what):
    """The phase buffers' release, read on the logic's outputs in the first sequence after since.

    The sequence starts where rst_n rises or, on a wake by a write, where
    preset rises. pdph must stay high for the PRESET_CYCLES cycles of the
    preset state and fall within three cycles more, which is before the
    search's first count window. The reset synchronizer's cycles take up to
    two of the three.
    """
    entries = [entry for entry in loop.trace if entry[TIME] >= since]
    resets = [end for end in (loop.release, loop.reset_low and loop.reset_low[1])
              if end is not None and end >= since]
    rises = [after[TIME] for before, after in zip(entries, entries[1:]) if after[PRESET] and not before[PRESET]]
    start = min(resets) if resets else (rises[0] if rises else None)
    if start is None:
        checks.check(f"{what}: the sequence starts", False)
        return
    released = next((entry[TIME] for entry in entries if entry[TIME] >= start and not entry[PDPH]), None)
    held = all(entry[PDPH] for entry in entries if entry[TIME] < start)
    checks.check(f"{what}: the phase buffers held through the preset state",
                 held and released is not None and released - start >= PRESET_CYCLES * PERIOD_PS)
    checks.check(f"{what}: the phase buffers released within three cycles of the preset state's end",
                 released is not None and released - start <= (PRESET_CYCLES + 3) * PERIOD_PS)
    if released is not None:
        checks.figures[f"{what}_release_ns"] = (released - start) / 1e3


async def buffer_release(dut, case):
    """Reset release: the phase buffers stay held until the preset state ends, then lock."""
    checks = Checks(case["name"])
    loop = closed_loop(dut, case)
    await loop.start()
    locked = await loop.run(1000, stop=ClosedLoop.locked)
    await loop.run(20)
    checks.check("locked after reset release", locked)
    release_checks(loop, checks, loop.release, "reset")
    return checks


async def cold_start(dut, case):
    """Reset release to lock at one N, then hold."""
    checks = Checks(case["name"])
    parameters, model = load_model()
    loop = ClosedLoop(dut, parameters.from_json(case["params"]), model)
    await loop.start()
    if case["n"] != 8:
        await loop.run(3)
        loop.write(ADDR_CTRL, case["n"])

    locked = await loop.run(case.get("cycles", 1000), stop=ClosedLoop.locked)
    checks.check("lock declared", locked)
    if locked:
        lock_time = loop.trace[-1][0]
        checks.figures["lock_us"] = (lock_time - loop.release) / 1e6
        await loop.run(case.get("hold", 200))
        held = all(entry[1] for entry in loop.trace if entry[0] >= lock_time)
        checks.check("lock held afterwards", held)
    checks.figures["band"] = loop.trace[-1][4]
    checks.figures["vctrl"] = round(loop.trace[-1][6], 4)
    if "code7_count" in case:
        counts = case["code7_count"]
        checks.check("the code 7 trial counts the planned edges, within 1",
                     abs(int(dut.last_count.value) - counts) <= 1 and loop.trace[-1][4] == 7)
        checks.figures["code7_count"] = int(dut.last_count.value)
    return checks


async def out_of_reach(dut, case):
    """Band table short of the target: search_fail, no lock, no restart."""
    checks = Checks(case["name"])
    parameters, model = load_model()
    loop = ClosedLoop(dut, parameters.from_json(case["params"]), model)
    await loop.start()
    await loop.run(case.get("cycles", 1200))

    presets = [entry[2] for entry in loop.trace]
    releases = sum(1 for a, b in zip(presets, presets[1:]) if a and not b)
    checks.check("lock never declared", not any(entry[1] for entry in loop.trace))
    checks.check("search_fail reads 1", bool(loop.status & STATUS_SEARCH_FAIL))
    checks.check("loop closed once and never restarted", releases == 1 and not presets[-1])
    checks.figures["band"] = loop.trace[-1][4]
    checks.figures["vctrl"] = round(loop.trace[-1][6], 4)
    return checks


async def change_n(dut, case):
    """N written in lock: a new sequence, lock again within 5 us, vctrl inside the window."""
    checks = Checks(case["name"])
    parameters, model = load_model()
    params = parameters.from_json(case["params"])
    loop = ClosedLoop(dut, params, model)
    await loop.start()
    if case["from"] != 8:
        await loop.run(3)
        loop.write(ADDR_CTRL, case["from"])
    locked = await loop.run(1000, stop=ClosedLoop.locked)
    await loop.run(100)
    checks.check("locked before the change", locked and loop.locked())

    written = now_ps()
    loop.write(ADDR_CTRL, case["to"])
    await loop.run(20)
    restarted = any(entry[2] for entry in loop.trace if entry[0] >= written)
    checks.check("the write started a new sequence", restarted)
    relocked = await loop.run(500, stop=ClosedLoop.locked)
    relock_time = loop.trace[-1][0] if relocked else None
    if relocked:
        await loop.run(100)
    checks.check("lock again within 5 us of the write",
                 relocked and relock_time - written <= 5_000_000)
    if relocked:
        checks.figures["relock_us"] = (relock_time - written) / 1e6
    after = [entry[6] for entry in loop.trace if entry[0] >= written]
    low, high = params.window
    checks.figures["vctrl_min"] = round(min(after), 4)
    checks.figures["vctrl_max"] = round(max(after), 4)
    checks.check("vctrl inside the window throughout", low <= min(after) and max(after) <= high)
    checks.check("N in force is the written one", loop.trace[-1][5] == case["to"])
    return checks


async def reference_loss(dut, case):
    """Reference stopped for 2 us in lock."""
    checks = Checks(case["name"])
    loop = closed_loop(dut, case)
    await loop.start()
    await lock_and_hold(loop, checks, "the loss")

    first_missing = now_ps() + HALF_PS
    back = first_missing + case["loss_ps"]
    loop.missing = (first_missing, back)
    await loop.run(case["loss_ps"] // PERIOD_PS)
    fall = next((entry[0] for entry in loop.trace if entry[0] >= first_missing and not entry[1]),
                None)
    checks.check("lock falls within 100 ns of the first missing reference edge",
                 fall is not None and fall - first_missing <= 100_000)
    if fall is not None:
        checks.figures["lock_fall_ns"] = (fall - first_missing) / 1e3

    def relocked(run):
        restarted = any(entry[2] for entry in run.trace if entry[0] >= back)
        return restarted and run.locked()

    again = await loop.run(600, stop=relocked)
    relock_time = loop.trace[-1][0]
    await loop.run(2)
    checks.check("lock_lost reads 1 after the reference returns",
                 bool(loop.status & STATUS_LOCK_LOST))
    checks.check("lock again within 5 us of the reference returning",
                 again and relock_time - back <= 5_000_000)
    if again:
        checks.figures["relock_us"] = (relock_time - back) / 1e6
    return checks


async def write_register(dut, address, data):
    await FallingEdge(dut.refi)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.refi)
    dut.reg_write.value = 0
    dut.reg_addr.value = ADDR_STATUS


async def read_register(dut, address):
    await FallingEdge(dut.refi)
    dut.reg_addr.value = address
    await ReadOnly()
    return int(dut.reg_rdata.value)


async def registers(dut, case):
    """Register map: reset values, band override, N limits and clearing lock_lost."""
    checks = Checks(case["name"])
    await reset(dut)
    reference = Clock(dut.refi, PERIOD_PS, unit="ps")
    divided = Clock(dut.fb, PERIOD_PS, unit="ps")
    await Timer(HALF_PS, unit="ps")
    reference.start(start_high=True)
    divided.start(start_high=True)
    for _ in range(4):
        await FallingEdge(dut.refi)

    reads = [await read_register(dut, address) for address in range(16)]
    checks.figures["reset_reads"] = [f"{value:02x}" for value in reads[:6]]
    checks.check("reset values 0x08, 0x00, 0x04 and zero elsewhere",
                 reads == [0x08, 0x00, 0x04] + [0] * 13)

    # band override at N = 6
    await write_register(dut, ADDR_BAND, 0x03)
    await write_register(dut, ADDR_CTRL, 0x16)
    written = now_ps()
    checks.check("CTRL and BAND read back 0x16 and 0x03",
                 await read_register(dut, ADDR_CTRL) == 0x16
                 and await read_register(dut, ADDR_BAND) == 0x03)
    checks.check("band 3 and N = 6 in force", int(dut.band.value) == 3 and int(dut.n.value) == 6)
    bands = set()
    while not int(dut.lock.value) and now_ps() - written < 3_000_000:
        await FallingEdge(dut.refi)
        bands.add(int(dut.band.value))
    lock_us = (now_ps() - written) / 1e6
    checks.figures["override_lock_us"] = lock_us
    checks.check("no search with the override: lock within 1.6 us on band 3",
                 int(dut.lock.value) and lock_us < 1.6 and bands == {3})

    # N outside 4 to 8 and the override off
    await write_register(dut, ADDR_CTRL, 0x0F)
    high = int(dut.n.value)
    await write_register(dut, ADDR_CTRL, 0x81)
    low = int(dut.n.value)
    checks.figures["n_written_15_and_1"] = [high, low]
    checks.check("N written as 15 and 1 is taken as 8 and 4", (high, low) == (8, 4))
    checks.check("the search runs again without the override", int(dut.band.value) == 4)

    # lock_lost set by a drop and cleared by writing 1
    await write_register(dut, ADDR_CTRL, 0x08)
    while not int(dut.lock.value) and now_ps() - written < 12_000_000:
        await FallingEdge(dut.refi)
    divided.stop()

    # The detector is judged once a block on a count sampled a block before,
    # so a drop can take three blocks to show.
    for _ in range(32):
        await FallingEdge(dut.refi)
    lost = await read_register(dut, ADDR_STATUS)
    await Timer(1, unit="ps")
    divided.start(start_high=True)
    await write_register(dut, ADDR_STATUS, 0x02)
    cleared = await read_register(dut, ADDR_STATUS)
    checks.figures["status_after_drop_and_clear"] = [f"{lost:02x}", f"{cleared:02x}"]
    checks.check("lock_lost set by the drop", bool(lost & STATUS_LOCK_LOST)
                 and not lost & STATUS_LOCK)
    checks.check("lock_lost cleared by writing 1", not cleared & STATUS_LOCK_LOST)

    reference.stop()
    divided.stop()
    return checks


class Sampler:
    """The monitor sampler: q takes the level of fb at each rising edge of refi.

    fb must lead refi by offset_ps for a rising fb edge to read as high. Within
    random_ps of that point, on either edge of fb, the decision is drawn from a
    seeded generator. q changes clk_to_q_ps after the reference edge.
    """

    def __init__(self, dut, fb_start, fb_period, offset_ps, random_ps, seed, clk_to_q_ps=150):
        self.dut = dut
        self.fb_start = fb_start
        self.fb_period = fb_period
        self.offset_ps = offset_ps
        self.random_ps = random_ps
        self.clk_to_q_ps = clk_to_q_ps
        self.generator = random.Random(seed)
        self.decisions = 0
        self.ones = 0
        self.drawn = 0
        self.task = cocotb.start_soon(self._run())

    def decide(self, time):
        if self.fb_start is None:
            return 0
        decision, drawn = sampler_decision(time, self.fb_start, self.fb_period, self.offset_ps,
                                           self.random_ps, self.generator)
        self.drawn += drawn
        return decision

    async def _run(self):
        while True:
            await RisingEdge(self.dut.refi)
            decision = self.decide(now_ps())
            await Timer(self.clk_to_q_ps, unit="ps")
            self.dut.q.value = decision
            self.decisions += 1
            self.ones += decision

    def stop(self):
        self.task.cancel()


MONITOR_FLAGS = STATUS_NO_CLOCK | STATUS_FREQ_FLAG | STATUS_PHASE_EARLY


async def read_monitor(dut):
    status = await read_register(dut, ADDR_STATUS)
    low = await read_register(dut, ADDR_FREQ_LO)
    high = await read_register(dut, ADDR_FREQ_HI)
    phase = await read_register(dut, ADDR_PHASE)
    return {"status": status, "count": low | high << 8, "phase": phase, "freq_hi": high}


def monitor_part(reads):
    return reads["status"] & MONITOR_FLAGS, reads["count"], reads["phase"]


async def monitor(dut, case):
    """fb from a source at ratio x f_REF, or held low, read through the register port."""
    checks = Checks(case["name"])
    await reset(dut)
    release = now_ps()
    reference = Clock(dut.refi, PERIOD_PS, unit="ps")
    await Timer(HALF_PS, unit="ps")
    reference.start(start_high=True)

    ratio = case["ratio"]
    divided, fb_start, fb_period = None, None, PERIOD_PS
    if ratio > 0:
        fb_period = 2 * round(PERIOD_PS / ratio / 2)
        lead = case["lead_ps"] or 0
        wait = round(-lead) % fb_period
        if wait:
            await Timer(wait, unit="ps")
        divided = Clock(dut.fb, fb_period, unit="ps")
        divided.start(start_high=True)
        fb_start = now_ps()
    sampler = Sampler(dut, fb_start, fb_period, case["offset_ps"], case["random_ps"], case["seed"])

    # the test program clears lock_lost, starts the sequence at N = 8 and enables the monitor
    await write_register(dut, ADDR_STATUS, 0x02)
    await write_register(dut, ADDR_CTRL, 0x08)
    await write_register(dut, ADDR_MONITOR, MONITOR_ENABLE)

    window_ps = MONITOR_WINDOW * PERIOD_PS
    await Timer(release + window_ps // 2 - now_ps(), unit="ps")
    first = await read_monitor(dut)
    await Timer(release + 5 * window_ps // 2 - now_ps(), unit="ps")
    second = await read_monitor(dut)
    await Timer(window_ps // 4, unit="ps")
    again = await read_monitor(dut)

    reference.stop()
    if divided is not None:
        divided.stop()
    sampler.stop()

    status, count = second["status"], second["count"]
    expected = expected_count(PERIOD_PS / fb_period) if ratio > 0 else 0
    checks.figures["count"] = count
    checks.figures["status"] = status
    checks.figures["phase"] = second["phase"]
    checks.figures["expected_count"] = round(expected, 2)
    checks.figures["random_decisions"] = sampler.drawn

    checks.check("nothing reported before the first window ends",
                 first["count"] == 0 and first["phase"] == 0
                 and not first["status"] & MONITOR_FLAGS)
    checks.check("results held until the next window ends",
                 monitor_part(again) == monitor_part(second))
    checks.check("FREQ_HI reads zero above bit 2", second["freq_hi"] < 8)
    checks.check("count read through FREQ_LO and FREQ_HI within 1 of 1,024 f_fb/f_REF",
                 abs(count - expected) <= 1)
    checks.check("freq_flag is set exactly when the count is more than 8 from 1,024",
                 bool(status & STATUS_FREQ_FLAG) == (abs(count - MONITOR_WINDOW) > MONITOR_LIMIT))
    checks.check(f"freq_flag reads {int(case['flag'])}",
                 bool(status & STATUS_FREQ_FLAG) == case["flag"])
    checks.check(f"no_clock reads {int(ratio == 0)}",
                 bool(status & STATUS_NO_CLOCK) == (ratio == 0))
    if ratio == 0:
        checks.check("lock reads 0", not status & STATUS_LOCK)
    if case["early"] is not None:
        checks.check(f"phase_early reads {int(case['early'])}",
                     bool(status & STATUS_PHASE_EARLY) == case["early"])
        checks.check("PHASE reads 0x80 for every decision early, 0x00 for none",
                     second["phase"] == (0x80 if case["early"] else 0x00))
    if case["lead_ps"] is not None and abs(case["lead_ps"] - case["offset_ps"]) < case["random_ps"]:
        checks.check("every decision drawn at random", sampler.drawn == sampler.decisions)
        checks.check("PHASE within 8 of 0x40", abs(second["phase"] - 0x40) <= 8)
    return checks


async def wait_until(time_ps):
    if time_ps > now_ps():
        await Timer(time_ps - now_ps(), unit="ps")


async def monitor_hold(dut, case):
    """Monitor disabled after a whole window, then fb moved: the results hold until it is enabled."""
    checks = Checks(case["name"])
    await reset(dut)
    reference = Clock(dut.refi, PERIOD_PS, unit="ps")
    await Timer(HALF_PS, unit="ps")
    reference.start(start_high=True)
    await Timer(PERIOD_PS - case["lead_ps"], unit="ps")
    divided = Clock(dut.fb, PERIOD_PS, unit="ps")
    divided.start(start_high=True)
    sampler = Sampler(dut, now_ps(), PERIOD_PS, case["offset_ps"], case["random_ps"], case["seed"])

    await write_register(dut, ADDR_STATUS, 0x02)
    await write_register(dut, ADDR_CTRL, 0x08)
    await write_register(dut, ADDR_MONITOR, MONITOR_ENABLE)
    enabled = now_ps()

    # The first window holds the band search, so the second is the reference,
    # and the monitor goes off in the middle of the third.
    await wait_until(enabled + WINDOW_PS + 100 * PERIOD_PS)
    first = await read_monitor(dut)
    await wait_until(enabled + 2 * WINDOW_PS + 100 * PERIOD_PS)
    second = await read_monitor(dut)
    await wait_until(enabled + 5 * WINDOW_PS // 2)
    before = await read_monitor(dut)
    await write_register(dut, ADDR_MONITOR, 0x00)
    disabled = await read_register(dut, ADDR_MONITOR)

    # fb moves while the monitor is off
    divided.stop()
    fb_period = 2 * round(PERIOD_PS / case["ratio"] / 2)
    divided = Clock(dut.fb, fb_period, unit="ps")
    divided.start(start_high=True)
    sampler.fb_start, sampler.fb_period = now_ps(), fb_period
    moved = now_ps()
    held = []
    for quarter in range(1, 4 * case["windows"] + 1):
        await wait_until(moved + quarter * WINDOW_PS // 4)
        held.append(await read_monitor(dut))

    await write_register(dut, ADDR_MONITOR, MONITOR_ENABLE)
    enabled_again = await read_register(dut, ADDR_MONITOR)
    again = now_ps()
    await wait_until(again + WINDOW_PS + 100 * PERIOD_PS)
    after = await read_monitor(dut)
    await Timer(WINDOW_PS // 4, unit="ps")
    later = await read_monitor(dut)

    reference.stop()
    divided.stop()
    sampler.stop()

    expected = expected_count(PERIOD_PS / fb_period)
    checks.figures["first_window_count"] = first["count"]
    checks.figures["count_before"] = before["count"]
    checks.figures["status_before"] = before["status"]
    checks.figures["phase_before"] = before["phase"]
    checks.figures["count"] = after["count"]
    checks.figures["status"] = after["status"]
    checks.figures["phase"] = after["phase"]
    checks.figures["expected_count"] = round(expected, 2)

    checks.check("the second window reads 1,024 and PHASE 0x80 with fb 100 ps early",
                 second["count"] == MONITOR_WINDOW and second["phase"] == 0x80
                 and monitor_part(before) == monitor_part(second))
    checks.check("MONITOR reads 0x00 when disabled and 0x01 when enabled",
                 (disabled, enabled_again) == (0x00, MONITOR_ENABLE))
    checks.check(f"every monitor register holds its value over {case['windows']} windows "
                 "with the monitor disabled",
                 all(monitor_part(reads) == monitor_part(before) for reads in held))
    checks.check("the next whole window after the enable counts the new clock, within 1",
                 abs(after["count"] - expected) <= 1)
    checks.check("freq_flag agrees with that count",
                 bool(after["status"] & STATUS_FREQ_FLAG)
                 == (abs(after["count"] - MONITOR_WINDOW) > MONITOR_LIMIT))
    checks.check("results held until the next window ends",
                 monitor_part(later) == monitor_part(after))
    return checks


async def with_sampler(dut, case, body):
    """A closed-loop case with the monitor sampler playing q from the model's divided edges."""
    checks = Checks(case["name"])
    loop = closed_loop(dut, case)
    await loop.start()
    loop.start_sampler(case["offset_ps"], case["random_ps"], case["seed"])
    try:
        return await body(loop, checks, case)
    finally:
        loop.stop()


async def lock_monitor(loop, checks, case):
    """Monitor enabled in lock: lock holds, and the first whole window reads 1,024."""
    await lock_and_hold(loop, checks, "the monitor is enabled")
    lock_time = locked_since(loop)

    loop.write(ADDR_MONITOR, MONITOR_ENABLE)
    (enabled,) = await loop.read([ADDR_MONITOR])
    written = loop.written[-1]
    await loop.run(round((written + WINDOW_PS - 24 * PERIOD_PS - now_ps()) / PERIOD_PS))
    early = await loop.read_monitor()
    await loop.run(round((written + WINDOW_PS + 20 * PERIOD_PS - now_ps()) / PERIOD_PS))
    first = await loop.read_monitor()
    await loop.run(WINDOW_PS // 2 // PERIOD_PS)
    later = await loop.read_monitor()

    after = [entry for entry in loop.trace if entry[TIME] >= lock_time]
    checks.figures["count"] = first["count"]
    checks.figures["status"] = first["status"]
    checks.figures["phase"] = first["phase"]
    checks.check("MONITOR reads 0x01", enabled == MONITOR_ENABLE)
    checks.check("lock never falls", all(entry[LOCK] for entry in after))
    checks.check("no restart: preset stays low and en high",
                 all(entry[EN] and not entry[PRESET] for entry in after))
    checks.check("lock_lost stays 0", not any(reads["status"] & STATUS_LOCK_LOST
                                               for reads in (early, first, later)))
    checks.check("nothing reported before the first window after the enable ends",
                 early["count"] == 0 and not early["status"] & MONITOR_FLAGS)
    checks.check("the first whole window reads 1,024 with freq_flag 0",
                 first["count"] == MONITOR_WINDOW and not first["status"] & STATUS_FREQ_FLAG)
    checks.check("results held until the next window ends",
                 monitor_part(later) == monitor_part(first))
    return checks


async def power_down(dut, case):
    """CTRL written with power_down in lock, held with refi stopped, then woken.

    The wake is a write of 0x08 to CTRL held for WAKE_WRITE_CYCLES reference
    cycles, or with route "reset" a pulse of rst_n. The reference source runs
    throughout, and refbuf's gate must hold refi low from a cycle after pd
    rises until the wake, then let every reference edge through again.
    """
    checks = Checks(case["name"])
    loop = closed_loop(dut, case)
    await loop.start()
    await lock_and_hold(loop, checks, "the power-down")
    codes = loop.trace[-1][BAND], loop.trace[-1][RATIO]

    loop.write(ADDR_CTRL, CTRL_POWER_DOWN | 0x08)
    await loop.run(1)
    down_write = loop.written[-1]
    hold_end = down_write + case["hold_ps"]
    await loop.run(round((hold_end - now_ps()) / PERIOD_PS))
    held = [entry for entry in loop.trace if down_write <= entry[TIME] < now_ps()]
    down = next((entry[TIME] for entry in held if entry[PD] and not entry[EN]
                 and not entry[PRESET] and not entry[LOCK]), None)
    checks.check("pd high, en, preset and lock low within 8 reference cycles of the write",
                 down is not None and down - down_write <= 8 * PERIOD_PS)
    if down is not None:
        checks.figures["down_ns"] = (down - down_write) / 1e3
    settled = [entry for entry in held if down is not None and entry[TIME] >= down]
    checks.check("held powered down until the next write",
                 bool(settled) and all(entry[PD] and not entry[EN] and not entry[PRESET]
                                       and not entry[LOCK] for entry in settled))
    checks.check("band and N hold their values in power-down",
                 all((entry[BAND], entry[RATIO]) == codes for entry in held))
    vctrl, c1_voltage = loop.trace[-1][VCTRL], loop.trace[-1][C1]
    checks.figures["vctrl_mv"] = round(1e3 * vctrl, 3)
    checks.figures["c1_mv"] = round(1e3 * c1_voltage, 3)
    checks.check(f"vctrl and C1 below {1e3 * case['discharged_v']:g} mV after "
                 f"{case['hold_ps'] / 1e6:g} us",
                 abs(vctrl) < case["discharged_v"] and abs(c1_voltage) < case["discharged_v"])
    checks.check("the phase buffers held in power-down",
                 bool(settled) and all(entry[PDPH] for entry in settled))
    pd_rise = next((entry[TIME] for entry in held if entry[PD]), None)

    # wake is when rst_n falls or reg_write rises
    if case.get("route") == "reset":
        wake = now_ps()
        up_write = wake + 2 * PERIOD_PS
        loop.pulse_reset(wake, up_write)
        await loop.run(3)
    else:
        first = len(loop.written)
        loop.write(ADDR_CTRL, 0x08, cycles=WAKE_WRITE_CYCLES)
        await loop.run(WAKE_WRITE_CYCLES)
        up_write = loop.written[first]
        wake = up_write - HALF_PS
    relocked = await loop.run(600, stop=ClosedLoop.locked)
    relock_time = loop.trace[-1][TIME] if relocked else None
    await loop.run(300)
    checks.check("lock again within 5 us of the wake",
                 relocked and relock_time - up_write <= 5_000_000)
    if relocked:
        checks.figures["relock_us"] = (relock_time - up_write) / 1e6

    # refi through refbuf's gate
    stopped = [entry for entry in loop.trace
               if pd_rise is not None and pd_rise + PERIOD_PS <= entry[TIME] < wake]
    checks.check("refi has no rising edge from a cycle after pd rises until the wake",
                 bool(stopped) and not any(entry[REFI_RISE] for entry in stopped))
    woken = [entry for entry in loop.trace if entry[TIME] >= wake]

    # In the netlist's cell models a flip-flop takes 1 ns, so a reset clears
    # pd, and raises refon, after the sample at the wake itself.
    checks.check("refon high from half a cycle after the wake on",
                 bool(woken) and all(entry[REFON] for entry in woken
                                     if entry[TIME] >= wake + HALF_PS))
    restart = next((entry[TIME] for entry in woken if entry[REFI_RISE]), None)
    checks.check("refi rises again within a reference cycle of the wake",
                 restart is not None and restart - wake <= PERIOD_PS)
    running = [entry for entry in woken
               if restart is not None and entry[TIME] >= restart and entry[TIME] % PERIOD_PS == 0]
    checks.check("refi rises on every reference cycle after that",
                 bool(running) and all(entry[REFI_RISE] for entry in running))
    if pd_rise is not None and restart is not None:
        last = max((entry[TIME] for entry in loop.trace
                    if down_write <= entry[TIME] < wake and entry[REFI_RISE]), default=None)
        checks.figures["refi_last_edge_ns"] = None if last is None else (last - pd_rise) / 1e3
        checks.figures["refi_restart_ns"] = (restart - wake) / 1e3

    after = [entry for entry in loop.trace if entry[TIME] >= up_write]
    checks.check("pd low again within 8 reference cycles of the wake",
                 all(not entry[PD] for entry in after if entry[TIME] >= up_write + 8 * PERIOD_PS))
    release_checks(loop, checks, up_write - 2 * PERIOD_PS, "wake")
    presets = [entry[PRESET] for entry in loop.trace if entry[TIME] >= down_write]
    starts = sum(1 for a, b in zip(presets, presets[1:]) if b and not a)
    checks.figures["sequences"] = starts
    checks.check("one sequence from the write and no restart by itself", starts == 1)
    checks.check("lock held afterwards",
                 relocked and all(entry[LOCK] for entry in loop.trace
                                  if entry[TIME] >= relock_time))
    return checks


async def locked_trace(loop, checks, case):
    """Lock, enable the monitor, let one window end and run the traced interval."""
    if not await lock_and_hold(loop, checks, "the monitor is enabled"):
        return checks
    lock_time = locked_since(loop)

    loop.write(ADDR_MONITOR, MONITOR_ENABLE)
    await loop.run(1)
    written = loop.written[-1]
    await loop.run(round((written + WINDOW_PS + 20 * PERIOD_PS - now_ps()) / PERIOD_PS))
    first = await loop.read_monitor()
    checks.figures["count"] = first["count"]
    checks.check("a whole window in lock read 1,024", first["count"] == MONITOR_WINDOW)

    # whole reference cycles from a rising edge
    await loop.run(1, stop=lambda run: now_ps() % PERIOD_PS == 0)
    start = now_ps()
    await loop.run(case["cycles"])
    end = now_ps()
    await loop.run(4)

    checks.check("lock held and no restart through the trace",
                 all(entry[LOCK] and entry[EN] and not entry[PRESET]
                     for entry in loop.trace if entry[TIME] >= lock_time))
    checks.figures["lock_us"] = (lock_time - loop.release) / 1e6
    checks.figures["trace_start_ps"] = round(start)
    checks.figures["trace_end_ps"] = round(end)
    return checks


KINDS = {
    "forced": forced,
    "cold": cold_start,
    "reach": out_of_reach,
    "change_n": change_n,
    "loss": reference_loss,
    "registers": registers,
    "monitor": monitor,
    "monitor_hold": monitor_hold,
    "lock_monitor": lambda dut, case: with_sampler(dut, case, lock_monitor),
    "power_down": power_down,
    "release": buffer_release,
    "locked_trace": lambda dut, case: with_sampler(dut, case, locked_trace),
}


@cocotb.test()
async def logic_cases(dut):
    with open(os.environ["LOGIC_CASES"]) as stream:
        cases = json.load(stream)
    results_path = os.environ["LOGIC_RESULTS"]
    results = []
    for case in cases:
        try:
            checks = await KINDS[case["kind"]](dut, case)
            results.append(checks.result())
        except Exception:
            results.append(Checks(case["name"]).result(error=traceback.format_exc(limit=4)))
        with open(results_path, "w") as stream:
            json.dump(results, stream, indent=1)
