import json
import math
import os
import time as clock
from dataclasses import replace

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from omel import mash, ring
from omel.model import BiasSettling, LoopParameters, ModelError, Plant

PERIOD = 10e-9
TARGET_COUNT = 256
START_VCTRL = 0.45  # the filter at the low end of the control window before the preset pulls it
WINDOW = (0.45, 1.25)
RUNAWAY_HZ = 4e9  # a plant past this has left every band, and its edges would stall the bench
# The ring's current after bias_en, bias_ref's start and the bypassed filter together, is within 0.5% of its
# final value 1.45, 1.83 and 1.18 us after the enable at tt, ss and ff (bias_settle bench, schematic of
# bias_ref and vco_v2i); the plant takes the slowest, ss, as one time constant.
BIAS_SETTLED = 1.83e-6
BIAS_SHARE = 0.005

# observe bits, from omel_ctrl_bench
DIV_P, DIV_EXT, BAND = (0, 4), (4, 2), (6, 5)
GATE_EN, PRESET, PUMP_EN, PFD_RST, BIAS_EN, LOCK = 11, 12, 13, 14, 15, 16
TRIAL_COUNT, TRIAL_BAND, TRIAL_DONE = (17, 10), (27, 5), 32
WATCHED = (1 << 17) - 1 - ((1 << 6) - 1)  # every pin but the divider's

# registers
CTRL, N_INT, N_FRAC, STATUS = 0, 1, 2, 3
ENABLE, OUT_EN = 1, 2
LOCKED, CAL_DONE, CAL_FAIL, BAD_RATIO = 1, 2, 4, 16

RESULTS = []


def field(word, place):
    start, width = place
    return (word >> start) & ((1 << width) - 1)


def bit(word, index):
    return (word >> index) & 1


def split_ratio(ratio):
    n_int = int(math.floor(ratio))
    n_frac = int(round((ratio - n_int) * mash.MODULUS))
    if n_frac == mash.MODULUS:
        n_int, n_frac = n_int + 1, 0
    return n_int, n_frac


def check(case, name, passed, detail=""):
    RESULTS.append({"case": case, "check": name, "passed": bool(passed), "detail": detail})
    cocotb.log.info(f"{'pass' if passed else 'FAIL'}  {case}: {name}  {detail}")
    return passed


def parameters():
    return LoopParameters.nominal()


# REFERENCE
class Reference:
    """Rising reference edges every PERIOD, with gaps and single late edges that a case puts in."""

    def __init__(self, start):
        self.start = start
        self.index = 0
        self.gaps = []  # (from, to): no edge in between
        self.late = {}  # index -> extra delay

    def edge(self, index):
        return self.start + index * PERIOD + self.late.get(index, 0.0)

    def peek(self):
        while True:
            time = self.edge(self.index)
            if not any(low <= time < high for low, high in self.gaps):
                return time
            self.index += 1

    def pop(self):
        time = self.peek()
        self.index += 1
        return time


# LOOP
class Loop:
    """omel_ctrl_bench and the loop model, advanced edge by edge."""

    def __init__(self, dut, parameters, band_start=0, vctrl=START_VCTRL):
        self.dut = dut
        self.parameters = parameters
        now = self.now()
        self.plant = Plant(parameters, band_start, vctrl, time=now)
        self.plant.preset, self.plant.pump_en, self.plant.pfd_rst = True, False, True  # the pins in reset
        self.plant.start_division(mash.RESET_RATIO)
        self.reference = Reference(math.ceil(now / PERIOD + 1) * PERIOD)
        self.word = 0
        self.history = []  # (time, watched pins) at each change
        self.trials = []  # (time, band, count)
        self.ref_high = self.fb_high = False
        self.reference_seen = True  # a reference edge since the last feedback edge
        self.feedback_log = None  # list of (time, empty, pump_en) while a case records
        self.divisions = 0
        self.division_sum = 0
        self.write_queue = []
        self.writing = None
        self.reference_edges = 0
        self.feedback_edges = 0
        self.empty_periods = 0  # feedback periods that held no reference edge
        self.on_reference = None  # hook(loop, reference, feedback) before each reference edge that comes first
        self.bias_on = False

    @staticmethod
    def now():
        return get_sim_time("ps") * 1e-12

    # PINS TO THE PLANT
    def apply(self, word):
        plant = self.plant
        band = field(word, BAND)
        if band != plant.band:
            plant.band = band
        bias = bool(bit(word, BIAS_EN))
        if bias and not self.bias_on:  # the ring's current rises again from each enable of the bias
            plant.settling = BiasSettling.within(plant.time, BIAS_SETTLED, BIAS_SHARE)
        self.bias_on = bias
        for index, name in ((PRESET, "preset"), (PUMP_EN, "pump_en"), (PFD_RST, "pfd_rst")):
            value = bool(bit(word, index))
            if value != getattr(plant, name):
                setattr(plant, name, value)

    def ratio(self, word):
        value = field(word, DIV_P) + 16 * (field(word, DIV_EXT) >> 1)
        if (field(word, DIV_EXT) & 1) != (value >= 8):
            raise ModelError(f"div_ext[0] disagrees with ratio {value}")
        return value

    async def read_word(self):
        await ReadOnly()
        # The simulator's bit string is read directly: building a LogicArray on every edge
        # costs a tenth of the bench's time.
        text = self.dut.observe._handle.get_signal_val_binstr()
        try:
            return int(text, 2)
        except ValueError:
            raise ModelError(f"an output is unknown: {text}") from None

    async def settle_inputs(self):
        """A step of 1 ps so that register inputs change away from any clock edge."""
        await Timer(1, "ps")

    # EVENT LOOP
    async def run(self, duration=None, until=None, limit=None):
        """Run for duration seconds, or until until(self) holds (checked after every edge) within limit seconds.
        Returns True when the condition was met."""
        stop = self.now() + (duration if duration is not None else limit)
        plant = self.plant
        while True:
            reference = self.reference.peek()
            feedback = plant.next_feedback()
            edge = min(reference, feedback)
            if edge > stop:
                await Timer(max(1, round(stop * 1e12) - get_sim_time("ps")), "ps")
                plant.advance(max(plant.time, self.now()))
                return until is None
            if reference <= feedback and self.on_reference:
                self.on_reference(self, reference, feedback)
                if self.reference.peek() != reference:
                    continue
            step = max(1, round(edge * 1e12) - get_sim_time("ps"))

            if reference <= feedback:
                if self.ref_high:
                    if step > 1:
                        await Timer(step - 1, "ps")
                    self.dut.ref_clk.value = 0
                    step = 1
                await Timer(step, "ps")
                plant.reference_edge(reference)
                self.reference.pop()
                self.dut.ref_clk.value = 1
                self.ref_high = True
                if self.fb_high:
                    self.dut.fb_clk.value = 0
                    self.fb_high = False
                self.reference_seen = True
                self.reference_edges += 1
                word = await self.read_word()
                self.after_reference(word)
            else:
                delivered = bit(self.word, BIAS_EN)  # no feedback clock while the bias is off
                if delivered and self.fb_high:
                    if step > 1:
                        await Timer(step - 1, "ps")
                    self.dut.fb_clk.value = 0
                    step = 1
                await Timer(step, "ps")
                plant.feedback_edge()
                if delivered:
                    self.dut.fb_clk.value = 1
                    self.fb_high = True
                    if self.ref_high:
                        self.dut.ref_clk.value = 0
                        self.ref_high = False
                word = await self.read_word()
                ratio = self.ratio(word)
                plant.start_division(ratio)
                if self.feedback_edges % 256 == 0 and plant.frequency > RUNAWAY_HZ:
                    raise ModelError(f"the ring ran away to {plant.frequency / 1e9:.2f} GHz at {plant.time * 1e6:.3f} us")
                if delivered:
                    self.divisions += 1
                    self.division_sum += ratio
                    self.feedback_edges += 1
                    if not self.reference_seen:
                        self.empty_periods += 1
                    if self.feedback_log is not None:
                        self.feedback_log.append((plant.time, not self.reference_seen, bit(word, PUMP_EN)))
                    self.reference_seen = False

            if (word ^ self.word) & WATCHED:
                self.history.append((plant.time, word & WATCHED))
            self.word = word
            self.apply(word)
            if self.write_queue or self.writing is not None:
                await self.drive_registers(reference <= feedback)
            if until is not None and until(self):
                return True

    def after_reference(self, word):
        if bit(word, TRIAL_DONE) and (not self.trials or self.trials[-1][0] != self.plant.time):
            self.trials.append((self.plant.time, field(word, TRIAL_BAND), field(word, TRIAL_COUNT)))

    async def drive_registers(self, at_reference):
        """Writes change the register inputs 1 ps after a reference edge and hold them to the next one."""
        if not at_reference:
            return
        await self.settle_inputs()
        dut = self.dut
        if self.writing is not None:
            self.writing = None
            dut.reg_we.value = 0
        if self.write_queue:
            address, data = self.write_queue.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            self.writing = (address, data)

    async def write(self, address, data):
        self.write_queue.append((address, data))
        if not await self.run(until=lambda loop: not loop.write_queue and loop.writing is None, limit=1e-6):
            raise ModelError(f"the write of {data:#x} to register {address} did not finish within 1 us")

    async def read(self, address):
        """A register read: the address is set after a reference edge, and the data comes two edges later."""
        await self.run(until=lambda loop: True, limit=1e-6)
        await self.settle_inputs()
        self.dut.reg_addr.value = address
        start = self.reference_edges
        if not await self.run(until=lambda loop: loop.reference_edges >= start + 2, limit=1e-6):
            raise ModelError(f"register {address} could not be read: no reference edges")
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise ModelError(f"register {address} reads {value}")
        return value.to_unsigned()

    async def commit(self, ratio):
        n_int, n_frac = split_ratio(ratio)
        await self.write(N_INT, n_int)
        await self.write(N_FRAC, n_frac)

    # HISTORY
    def pin(self, index, time):
        """The pin's value just after time. The history starts from a word of zeros."""
        value = 0
        for moment, word in self.history:
            if moment > time:
                break
            value = bit(word, index)
        return value

    def changes(self, index, start, stop=math.inf):
        """(time, new value) of each change of a pin in (start, stop]."""
        found, last = [], self.pin(index, start)
        for moment, word in self.history:
            if start < moment <= stop and bit(word, index) != last:
                last = bit(word, index)
                found.append((moment, last))
        return found

    def first(self, index, value, start, stop=math.inf):
        if self.pin(index, start) == value:
            return start
        return next((moment for moment, level in self.changes(index, start, stop) if level == value), None)

    def band_changes(self, start, stop=math.inf):
        found, last = [], None
        for moment, word in self.history:
            if moment > stop:
                break
            band = field(word, BAND)
            if moment > start and band != last and last is not None:
                found.append((moment, band))
            last = band
        return found

    def mean_ratio_since(self, mark):
        divisions, total = mark
        if self.divisions == divisions:
            raise ModelError("no division since the mark")
        return (self.division_sum - total) / (self.divisions - divisions)

    def division_mark(self):
        return self.divisions, self.division_sum

    # PLANT CHANGES
    async def swap_parameters(self, parameters):
        """Carry the filter and the division on in a plant with other parameters.

        The new plant starts with its detector idle, so the swap waits for a moment just after a
        feedback edge's reset. Swapped while the up output was on, the next feedback edge would
        leave down latched for a whole reference period."""
        for _ in range(100):
            edges = self.feedback_edges
            await self.run(until=lambda loop: loop.feedback_edges > edges, limit=1e-6)
            await self.run(duration=self.parameters.reset_width + 0.2e-9)
            if not (self.plant.up or self.plant.dn):
                break
        else:
            raise ModelError("the detector never came idle after a feedback edge")
        old = self.plant
        plant = Plant(parameters, old.band, old.vctrl, time=old.time, nodes=(old.vctrl, old.zero, old.vtune))
        plant.preset, plant.pump_en, plant.pfd_rst = old.preset, old.pump_en, old.pfd_rst
        plant.settling = old.settling
        plant.phase = old.phase
        plant.start_division(old.ratio)
        self.plant = plant
        self.parameters = parameters


async def start(dut, parameters, ratio, out_en=True):
    """Reset, write the ratio and enable; returns the loop and the time of the enable."""
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    await Timer(1, "ns")
    loop = Loop(dut, parameters)
    await loop.run(duration=50e-9)
    await loop.settle_inputs()
    dut.rst_n.value = 1
    await loop.run(duration=50e-9)
    await loop.commit(ratio)
    await loop.write(CTRL, ENABLE | (OUT_EN if out_en else 0))
    return loop, loop.now()


def predicted_band(trials):
    """The band that omel.ring.search_band keeps for the logic's own trial counts, and the counts."""
    counts = {}
    for _, band, count in trials:
        counts.setdefault(band, count)
    missing = []

    def measure(band):
        if band not in counts:
            missing.append(band)
            return float("nan")
        return counts[band]

    try:
        band = ring.search_band(measure, TARGET_COUNT)
    except ring.RingError:
        band = None
    return (None if missing else band), counts


def expected_count(parameters, band, ratio):
    return TARGET_COUNT * parameters.frequency(band, parameters.vmid) / (ratio * parameters.reference_hz)


# CASES
async def startup(dut, case, parameters, ratio, limit=60e-6):
    loop, enabled = await start(dut, parameters, ratio)
    loop.trials.clear()
    locked = await loop.run(until=lambda loop: bit(loop.word, LOCK), limit=limit)
    lock_time = loop.now()
    check(case, "lock", locked, f"{(lock_time - enabled) * 1e6:.2f} us after enable" if locked else f"none within {limit * 1e6:.0f} us")

    bias = loop.first(BIAS_EN, 1, enabled - 1e-9)
    first_trial = loop.band_changes(enabled)[0][0] if loop.band_changes(enabled) else None
    pump = loop.first(PUMP_EN, 1, enabled)
    check(case, "bias and preset waits before the first trial",
          bias is not None and first_trial is not None and first_trial - bias >= 4.7e-6,
          f"first trial {((first_trial or 0) - (bias or 0)) * 1e6:.2f} us after bias_en")
    check(case, "detector in reset and preset held until the pump is enabled",
          pump is not None and not loop.changes(PFD_RST, enabled - 1e-9, pump - 1e-12)
          and not loop.changes(PRESET, enabled - 1e-9, pump - 1e-12) and loop.pin(PFD_RST, pump) == 0)

    settling = loop.plant.settling
    share = settling(loop.trials[0][0] - 256 * PERIOD) if settling and loop.trials else None
    check(case, "the plant's bias settles from bias_en, and the first trial counts a settled ring",
          settling is not None and bias is not None and abs(settling.on - bias) < 1e-9 and share > 1 - 1 / TARGET_COUNT,
          f"ring at {share:.6f} of its settled frequency as the first trial starts" if share else "no settling or no trial")

    band, counts = predicted_band(loop.trials)
    kept = field(loop.word, BAND)
    trials = [trial_band for _, trial_band, _ in loop.trials]
    check(case, "band as search_band keeps for the trial counts", band == kept,
          f"kept {kept}, predicted {band}, trials {trials}")
    off = [(trial_band, count, round(expected_count(parameters, trial_band, ratio), 1))
           for trial_band, count in counts.items() if abs(count - expected_count(parameters, trial_band, ratio)) > 2]
    check(case, "trial counts within 2 of 256 f(vmid) / (N fref)", counts and not off, f"off: {off}" if off else f"{len(counts)} trials")
    table_band = parameters.search_band(ratio * parameters.reference_hz)
    check(case, "band within one of the table's choice", abs(kept - table_band) <= 1, f"kept {kept}, table {table_band}")

    gate = loop.first(GATE_EN, 1, enabled)
    check(case, "gate opens at lock and not before", locked and gate is not None and 0 <= gate - lock_time < 1e-12 + 2 * PERIOD
          and not loop.changes(GATE_EN, enabled - 1e-9, lock_time - 1e-12),
          f"gate {(gate or 0) * 1e6:.3f} us, lock {lock_time * 1e6:.3f} us")
    status = await loop.read(STATUS)
    check(case, "STATUS reads locked and cal_done with the band", status & (LOCKED | CAL_DONE | CAL_FAIL) == LOCKED | CAL_DONE
          and (status >> 5) & 31 == kept, f"STATUS {status:#06x}")

    mark = loop.division_mark()
    await loop.run(duration=3e-6)
    mean = loop.mean_ratio_since(mark)
    vctrl = loop.plant.vctrl
    check(case, "mean division ratio and control voltage in lock",
          abs(mean - ratio) < 0.01 and WINDOW[0] < vctrl < WINDOW[1] and bit(loop.word, LOCK),
          f"mean ratio {mean:.4f}, vctrl {vctrl:.3f} V")
    return loop


async def steps(loop, case, base, seeds=50):
    """1% ratio steps from a locked state, one commit a seed: up from base, back, down from base, back.

    A seed sets the number of reference cycles (0 to 63) before its commit, so each step meets the
    modulator and the loop's phase at another point."""
    if not bit(loop.word, LOCK):
        await loop.run(until=lambda loop: bit(loop.word, LOCK), limit=15e-6)
    band = field(loop.word, BAND)
    trials = len(loop.trials)
    empty = loop.empty_periods
    for seed in range(seeds):
        generator = np.random.default_rng(seed)
        ratio = base * (1.01, 1.0, 0.99, 1.0)[seed % 4]
        await loop.run(duration=int(generator.integers(0, 64)) * PERIOD)
        begin = loop.now()
        await loop.commit(ratio)
        await loop.run(duration=3e-6)

        problems = []
        for index, name in ((LOCK, "lock"), (GATE_EN, "gate_en"), (PUMP_EN, "pump_en")):
            fell = loop.first(index, 0, begin)
            if fell is not None:
                problems.append(f"{name} fell at {fell * 1e6:.3f} us")
        if loop.band_changes(begin) or field(loop.word, BAND) != band:
            problems.append(f"band moved from {band}")
        if len(loop.trials) != trials:
            problems.append("band search ran")
            trials = len(loop.trials)
        check(case, f"seed {seed} (to {ratio:.4f})", not problems,
              "; ".join(problems + [f"{loop.empty_periods - empty} empty feedback periods"]))
        empty = loop.empty_periods
        if problems and not bit(loop.word, LOCK):
            await loop.run(until=lambda loop: bit(loop.word, LOCK), limit=40e-6)
            band = field(loop.word, BAND)


async def three_commits(loop, case, ratios=(8.75, 9.0, 9.25)):
    for ratio in ratios:
        begin = loop.now()
        trials = len(loop.trials)
        await loop.commit(ratio)
        closed = await loop.run(until=lambda loop: not bit(loop.word, GATE_EN), limit=0.2e-6)
        check(case, f"{ratio}: gate closes at the commit", closed)
        locked = await loop.run(until=lambda loop: bit(loop.word, LOCK) and len(loop.trials) > trials, limit=45e-6)
        searched = loop.trials[trials:]
        done = searched[-1][0] if searched else None
        band, _ = predicted_band(searched)
        kept = field(loop.word, BAND)
        check(case, f"{ratio}: band search ran and kept search_band's band", len(searched) >= 5 and band == kept,
              f"{len(searched)} trials, kept {kept}, predicted {band}")
        check(case, f"{ratio}: lock within 15 us of the search", locked and done is not None and loop.now() - done <= 15e-6,
              f"lock {(loop.now() - begin) * 1e6:.2f} us after the commit, {((loop.now() - done) if done else math.nan) * 1e6:.2f} us after the last trial")
        await loop.run(duration=2e-6)
        check(case, f"{ratio}: control voltage inside the window in lock", WINDOW[0] < loop.plant.vctrl < WINDOW[1],
              f"vctrl {loop.plant.vctrl:.3f} V")


async def reference_loss(loop, case, absence):
    await loop.run(duration=2e-6)
    band = field(loop.word, BAND)
    div_word = None
    loop.feedback_log = []
    gap_start = loop.reference.peek() + 0.1 * PERIOD
    loop.reference.gaps.append((gap_start, gap_start + absence))
    back = loop.reference.start + math.ceil((gap_start + absence - loop.reference.start) / PERIOD) * PERIOD

    await loop.run(duration=back - loop.now() - 1e-9)
    log = loop.feedback_log
    loop.feedback_log = None
    first_empty = next((index for index, (moment, empty, _) in enumerate(log) if moment > gap_start and empty), None)
    fall = next((index for index, (_, _, pump) in enumerate(log) if index >= (first_empty or 0) and not pump), None)
    check(case, "pump tristated after two empty feedback periods",
          first_empty is not None and fall is not None and fall - first_empty == 2,
          f"pump_en fell at feedback edge {None if fall is None or first_empty is None else fall - first_empty} after the first empty period")
    if first_empty is not None and fall is not None:
        pulse = log[fall][0] - log[first_empty][0]
        check(case, "latched down pulse about 25 ns", 15e-9 < pulse < 35e-9, f"{pulse * 1e9:.1f} ns")
    gate = loop.first(GATE_EN, 0, gap_start)
    lost_at = log[first_empty + 8][0] if first_empty is not None and len(log) > first_empty + 8 else None
    check(case, "gate_en falls at the declared loss", gate is not None and lost_at is not None and gate <= lost_at + 1e-12,
          f"gate_en fell {((gate or 0) - gap_start) * 1e9:.1f} ns into the absence")
    frozen = [moment for moment, word in loop.history if gap_start + 200e-9 < moment < back and field(word, BAND) != band]
    check(case, "band held through the absence", not frozen and field(loop.word, BAND) == band)

    status_time = loop.now()
    relocked = await loop.run(until=lambda loop: bit(loop.word, LOCK) and bit(loop.word, GATE_EN), limit=30e-6)
    seconds = loop.now() - back
    check(case, "lock and gate back within 20 us of the return", relocked and seconds <= 20e-6,
          f"{seconds * 1e6:.2f} us" if relocked else "no lock within 30 us")
    check(case, "old band kept", field(loop.word, BAND) == band and not loop.band_changes(status_time),
          f"band {field(loop.word, BAND)}, was {band}")


async def late_edge(loop, case):
    await loop.run(duration=2e-6)
    chosen = {}

    def delay(loop, reference, feedback):
        if not chosen and 0 < feedback - reference < 1e-9:
            index = loop.reference.index
            loop.reference.late[index] = 1e-9
            chosen.update(index=index, reference=reference, feedback=feedback)

    loop.on_reference = delay
    begin = loop.now()
    await loop.run(until=lambda loop: bool(chosen), limit=20e-6)
    loop.on_reference = None
    found = bool(chosen)
    check(case, "a reference edge less than 1 ns ahead of its feedback edge was delayed 1 ns past it", found,
          f"lead {(chosen['feedback'] - chosen['reference']) * 1e12:.0f} ps" if found else "none found in 20 us")
    await loop.run(duration=2e-6)
    check(case, "pump_en and lock stay high", loop.first(PUMP_EN, 0, begin) is None and loop.first(LOCK, 0, begin) is None)


async def refused_writes(loop, case):
    n_int = await loop.read(N_INT)
    n_frac = await loop.read(N_FRAC)
    band = field(loop.word, BAND)
    begin = loop.now()
    for value in (7, 12):
        await loop.write(N_INT, value)
        status = await loop.read(STATUS)
        check(case, f"N_INT {value}: bad_ratio set", status & BAD_RATIO, f"STATUS {status:#06x}")
        check(case, f"N_INT {value}: N_INT and N_FRAC unchanged", await loop.read(N_INT) == n_int and await loop.read(N_FRAC) == n_frac)

    # A commit after a refused N_INT uses the integer that was kept.
    mark = loop.division_mark()
    await loop.write(N_FRAC, n_frac)
    await loop.run(duration=2e-6)
    mean = loop.mean_ratio_since(mark)
    check(case, "ratio unchanged by a commit after the refusal", abs(mean - (n_int + n_frac / mash.MODULUS)) < 0.01, f"mean ratio {mean:.4f}")
    check(case, "lock, gate and band held", loop.first(LOCK, 0, begin) is None and loop.first(GATE_EN, 0, begin) is None
          and field(loop.word, BAND) == band)
    await loop.write(N_INT, n_int)
    status = await loop.read(STATUS)
    check(case, "an accepted N_INT clears bad_ratio", not status & BAD_RATIO, f"STATUS {status:#06x}")


def shifted(parameters, scale):
    """The same loop with every band of the ring scaled in frequency."""
    return replace(parameters, table=tuple(tuple(hertz * scale for hertz in row) for row in parameters.table))


async def loss_of_lock(loop, case, moved):
    """The ring moves out of its band's reach in lock: lock is lost, the gate closes and band search runs."""
    band = field(loop.word, BAND)
    trials = len(loop.trials)
    begin = loop.now()
    await loop.swap_parameters(moved)
    lost = await loop.run(until=lambda loop: not bit(loop.word, LOCK), limit=5e-6)
    check(case, "lock lost and gate closed", lost and not bit(loop.word, GATE_EN),
          f"{(loop.now() - begin) * 1e6:.2f} us after the jump" if lost else "lock held for 5 us")
    locked = await loop.run(until=lambda loop: bit(loop.word, LOCK), limit=45e-6)
    searched = loop.trials[trials:]
    kept = field(loop.word, BAND)
    predicted, _ = predicted_band(searched)
    check(case, "band search ran and lock returned", locked and len(searched) >= 5 and kept == predicted and kept != band,
          f"{len(searched)} trials, band {band} to {kept}, predicted {predicted}")


async def relock_timeout(loop, case, slow, restored, absence=5e-6):
    """During a reference loss the ring moves and the pump weakens, so the old band does not lock again
    and band search runs 15 us after the return. The model's control voltage has no rail, so a weak
    pump stands in for a band that cannot reach."""
    await loop.run(until=lambda loop: bit(loop.word, LOCK), limit=45e-6)
    band = field(loop.word, BAND)
    gap_start = loop.reference.peek() + 0.1 * PERIOD
    loop.reference.gaps.append((gap_start, gap_start + absence))
    back = loop.reference.start + math.ceil((gap_start + absence - loop.reference.start) / PERIOD) * PERIOD
    await loop.run(duration=1e-6)
    await loop.swap_parameters(slow)
    await loop.run(duration=back - loop.now() - 1e-9)
    await loop.run(until=lambda loop: bit(loop.word, PRESET), limit=30e-6)
    preset = loop.first(PRESET, 1, back)
    check(case, "no lock on the old band, and the preset back 15 us after the return",
          preset is not None and 15e-6 <= preset - back < 15.2e-6 and loop.first(LOCK, 1, back) is None,
          f"preset {(preset - back) * 1e6:.2f} us after the return" if preset is not None else "no preset within 30 us")
    await loop.swap_parameters(restored)
    locked = await loop.run(until=lambda loop: bit(loop.word, LOCK), limit=45e-6)
    check(case, "lock on a new band", locked and field(loop.word, BAND) != band, f"band {band} to {field(loop.word, BAND)}")


async def calibration_fails(dut, case, nominal, ratio=10.3):
    target = ratio * nominal.reference_hz
    # Scaled from band 0 at the window's top, since a scale at vmid leaves it short only while Kvco/f stays
    # under about 0.2 per volt.
    scale = 0.97 * target / nominal.frequency(0, WINDOW[1])
    slow = shifted(nominal, scale)
    check(case, "the fastest band at 1.25 V falls short of the target", slow.frequency(0, WINDOW[1]) < target,
          f"band 0 at 1.25 V: {slow.frequency(0, WINDOW[1]) / 1e6:.1f} MHz for {target / 1e6:.1f} MHz")
    loop, enabled = await start(dut, slow, ratio)
    await loop.run(until=lambda loop: len(loop.trials) >= 5 and not loop.write_queue, limit=40e-6)
    await loop.run(duration=30e-6)
    status = await loop.read(STATUS)
    check(case, "cal_fail set and cal_done clear", status & (CAL_FAIL | CAL_DONE) == CAL_FAIL, f"STATUS {status:#06x}")
    check(case, "gate never opens and lock never shows", loop.first(GATE_EN, 1, enabled) is None and loop.first(LOCK, 1, enabled) is None)
    check(case, "pump stays off with the preset held", loop.first(PUMP_EN, 1, enabled) is None and bit(loop.word, PRESET))


async def midpoint(dut, case, nominal):
    """Target at the midpoint of two bands plus one count, so the faster band is nearer by two counts."""
    middle = [nominal.frequency(band, nominal.vmid) for band in range(32)]
    choices = [band for band in range(1, 30, 2) if 8.2e8 < 0.5 * (middle[band] + middle[band + 1]) < 11.8e8]
    if not check(case, "an odd band with its midpoint in range", choices):
        return
    band = min(choices, key=lambda band: abs(0.5 * (middle[band] + middle[band + 1]) - 1e9))
    target = 0.5 * (middle[band] + middle[band + 1]) * (1 + 1 / TARGET_COUNT)
    ratio = target / nominal.reference_hz
    loop, _ = await start(dut, nominal, ratio)
    await loop.run(until=lambda loop: bit(loop.word, LOCK), limit=60e-6)
    predicted, counts = predicted_band(loop.trials)
    kept = field(loop.word, BAND)
    check(case, f"kept band {band}, the nearer of {band} and {band + 1}", kept == band == predicted,
          f"kept {kept}, search_band {predicted}, counts {counts.get(band)} and {counts.get(band + 1)}")


# GROUPS
def selected(group):
    wanted = os.environ.get("OMEL_LOGIC_CASES")
    return wanted is None or group in wanted.split(",")


async def guarded(case, body):
    """Run one group; an error inside it is a failed check of that group, and the bench goes on."""
    begin = clock.perf_counter()
    try:
        await body()
    except Exception as error:  # a check that cannot run fails, and the other groups still run
        check(case, "ran to its end", False, f"{type(error).__name__}: {error}")
    cocotb.log.info(f"{case} took {clock.perf_counter() - begin:.0f} s")


def step_group(ratio):
    async def body(dut):
        if not selected(f"ratio_{ratio}"):
            return
        nominal = parameters()

        async def run():
            loop = await startup(dut, f"startup {ratio}", nominal, ratio)
            for gain in (0.5, 2.0):
                await loop.swap_parameters(nominal.scaled(gain))
                await loop.run(duration=5e-6)
                await steps(loop, f"ratio steps {ratio} gain {gain}", ratio)
            if ratio == 8.5:
                await loop.swap_parameters(nominal)
                await loop.run(duration=5e-6)
                await three_commits(loop, "three commits from 8.5")
            if ratio == 11.5:
                await loop.swap_parameters(nominal)
                await loop.run(duration=5e-6)
                await loss_of_lock(loop, "loss of lock", shifted(nominal, 1.15))
                await relock_timeout(loop, "relock that does not come", nominal.scaled(0.02), nominal)
            if ratio == 10.3:
                await loop.swap_parameters(nominal)
                await loop.run(duration=5e-6)
                await late_edge(loop, "single late reference edge")
                await refused_writes(loop, "refused writes")
                await reference_loss(loop, "reference loss 1 us", 1e-6)
                await reference_loss(loop, "reference loss 100 us", 100e-6)

        await guarded(f"group {ratio}", run)

    body.__name__ = body.__qualname__ = f"group_{str(ratio).replace('.', '_')}"
    return cocotb.test()(body)


group_8_5 = step_group(8.5)
group_10_3 = step_group(10.3)
group_11_5 = step_group(11.5)


@cocotb.test()
async def group_calibration(dut):
    if selected("calibration"):
        await guarded("calibration that cannot succeed", lambda: calibration_fails(dut, "calibration that cannot succeed", parameters()))


@cocotb.test()
async def group_midpoint(dut):
    if selected("midpoint"):
        await guarded("band midpoint plus one count", lambda: midpoint(dut, "band midpoint plus one count", parameters()))


@cocotb.test()
async def write_results(dut):
    failed = [entry for entry in RESULTS if not entry["passed"]]
    with open(os.environ["OMEL_LOGIC_RESULTS"], "w") as file:
        json.dump({"checks": len(RESULTS), "failures": len(failed), "results": RESULTS}, file, indent=1)
