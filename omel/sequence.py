"""Output pulses of the whole transistor loop through output enable, a ratio step and a reference loss."""

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import edges, flow, lock, loop, mash, ring, spice

OUTPUTS = ("clk_0", "clk_90", "clk_180", "clk_270")  # from i, q, ib, qb, in the order they must start and stop
CONTROLS = ("gate_en", "pump_en", "preset")
SAVES = tuple(f"v({name})" for name in (*OUTPUTS, *CONTROLS))  # beside the loop bench's probes
MIN_PULSES = 20  # complete high and low times of each output, fewer cannot be judged

# REGISTERS
CTRL, N_INT, N_FRAC = 0, 1, 2
ENABLE, OUT_EN = 1 << 0, 1 << 1
WRITE_SLOTS = 4
REGISTER_NAMES = {CTRL: "CTRL", N_INT: "N_INT", N_FRAC: "N_FRAC"}

# SEQUENCES
# Times count from the release, when the detector leaves reset and the pump is enabled.
LEAD_IN = 0.1e-6
ENABLE_HOLD = 0.1e-6  # out_en low
ENABLE_TAIL = 0.1e-6
RATIO_STEP = 0.01
STEP_SPAN = 0.6e-6  # the mean phase error peaks about 0.35 us after a 1% step at tt
LOSS_AT = 0.1e-6  # from the start of the run
LOSS = 1e-6
RETURN_SPAN = 0.3e-6  # the pump is released 5 feedback edges after the return
FAR_STEP = 0.02  # over the 1.1% that keeps the band, so band search runs again
STEP_LEAD = 20e-9  # from the release to the reference step
LOSS_FACTOR = 1.25  # reference frequency after the step, beyond any band's lock window
LOSS_WINDOWS = 2.5  # lock windows at the stepped reference until the loss has come (2.2 at tt)
HELD_SPAN = 0.3e-6  # preset held after the gate closes
STOP_PERIODS = 4  # output periods from gate_en's fall to the last output's last falling edge
JOBS = 2

# RULES OF THE LOGIC
# The reference monitor's runs of feedback periods with and without a reference edge.
TRISTATE_EMPTY = 2
LOSS_EMPTY = 8
RETURN_PRESENT = 4
LOCK_WINDOW = 32  # reference cycles a lock_detect window


def control_delay(setup):
    """Latest time from a feedback edge to its control at the pump or the gate.

    The edge passes the bridges and the logic's output delay, and the kit buffer adds under
    0.2 ns; 1 ns on top covers that with margin."""
    delays = flow.delays_at(setup.corner.name)
    return delays.insertion + delays.clock_to_output + loop.LOGIC_EDGE + 1e-9


@dataclass
class Pulses:
    begin: np.ndarray
    width: np.ndarray
    high: np.ndarray  # True for a high time


@dataclass
class Run:
    name: str
    time: np.ndarray
    waves: dict
    run: spice.Run
    release: float
    gap: tuple = None
    schedule: tuple = ()


# PULSE MEASUREMENT
def pulses(time, wave, level, start, stop):
    """Every complete high and low time of a wave between start and stop, from its crossings of level."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2 or not np.all(np.isfinite(wave)) or not np.all(np.isfinite(time)):
        raise ValueError("a wave needs finite samples, as many as its times")
    if not start < stop:
        raise ValueError(f"the window from {start:g} to {stop:g} s is empty")
    rising = edges.crossings(time, wave, level)
    falling = edges.crossings(time, wave, level, rising=False)
    moments = np.concatenate([rising, falling])
    order = np.argsort(moments, kind="stable")
    moments, up = moments[order], np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])[order]
    inside = (moments >= start) & (moments <= stop)
    moments, up = moments[inside], up[inside]
    if np.any(up[1:] == up[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    return Pulses(moments[:-1], np.diff(moments), up[:-1])


def shortest(found, period, hold=None):
    """Shortest high and low time in percent of period; a low time over hold (one period) is the gate's hold.

    Returns (high_pct, low_pct, begin of the shortest, held low times).
    """
    if period <= 0:
        raise ValueError("the period must be positive")
    hold = period if hold is None else hold
    held = ~found.high & (found.width > hold)
    kept = ~held
    if np.sum(kept & found.high) < MIN_PULSES // 2 or np.sum(kept & ~found.high) < MIN_PULSES // 2:
        raise ValueError(f"{np.sum(kept)} high and low times outside the hold, fewer than {MIN_PULSES}")
    high = found.width[kept & found.high]
    low = found.width[kept & ~found.high]
    candidates = np.flatnonzero(kept)
    worst = candidates[np.argmin(found.width[kept])]
    return high.min() / period * 100, low.min() / period * 100, found.begin[worst], int(np.sum(held))


def pulse_figures(time, waves, level, period, start, stop):
    """Shortest high and low time of every output in percent of the period, and where the shortest lies."""
    figures, worst = {}, (np.inf, None, None)
    holds = {}
    for name in OUTPUTS:
        try:
            found = pulses(time, waves[name], level, start, stop)
            high, low, moment, held = shortest(found, period)
        except (KeyError, ValueError) as error:
            raise loop.BenchError(f"{name}: {error}") from None
        figures[f"{name}_min_high_pct"] = high
        figures[f"{name}_min_low_pct"] = low
        holds[name] = held
        if min(high, low) < worst[0]:
            worst = (min(high, low), name, moment)
    figures["min_pulse_pct"] = worst[0]
    return figures, worst, holds


def holds_of(time, wave, level, period, start, stop):
    """Last falling edge before and first rising edge after each low time of over one period.

    A hold that runs to the end of the window has no rising edge (nan).
    """
    rising = edges.crossings(time, wave, level)
    falling = edges.crossings(time, wave, level, rising=False)
    rising, falling = rising[(rising >= start) & (rising <= stop)], falling[(falling >= start) & (falling <= stop)]
    found = []
    for fall in falling:
        after = rising[rising > fall]
        if after.size and after[0] - fall > period:
            found.append((fall, after[0]))
        elif not after.size and stop - fall > period:
            found.append((fall, np.nan))
    return found


def in_order(moments, period):
    """True when the moments of OUTPUTS come in that order, each within half a period of the one before."""
    moments = np.asarray(moments, float)
    if moments.shape != (len(OUTPUTS),):
        raise loop.BenchError(f"{moments.size} moments for {len(OUTPUTS)} outputs")
    steps = np.diff(moments)
    return bool(np.all(np.isfinite(moments)) and np.all(steps > 0) and np.all(steps < period / 2))


def phase_order(time, waves, level, period, start, stop):
    """Edges of the four outputs where the gate stops and starts them, and how many are out of order.

    At each stop the last falling edges, and at each start the first rising edges, must come in the
    order of OUTPUTS, each within half a period of the one before.
    """
    holds = [holds_of(time, waves[name], level, period, start, stop) for name in OUTPUTS]
    counts = {len(found) for found in holds}
    if len(counts) != 1:
        return [], 1
    events, errors = [], 0
    for index in range(counts.pop()):
        for kind, column in (("stop", 0), ("start", 1)):
            moments = np.array([found[index][column] for found in holds])
            if np.all(np.isnan(moments)):
                continue
            good = in_order(moments, period)
            errors += not good
            events.append((kind, moments, good))
    return events, errors


# CLOSING
def output_stops(time, waves, level, period, closed_at, end):
    """Each output's stop after the gate closes at closed_at, and its crossings of level from there to end.

    The stop is the falling edge that begins the output's first low time of over one period after
    closed_at (nan where none begins before end). Crossings count from the stop, or from STOP_PERIODS
    after closed_at where that comes first, so an output that runs on is counted.
    """
    time = np.asarray(time, float)
    if not time[0] < closed_at < closed_at + STOP_PERIODS * period < end <= time[-1]:
        raise loop.BenchError(f"a close at {closed_at * 1e6:.4f} us leaves too little of the run up to "
                              f"{end * 1e6:.4f} us to see the outputs stop")
    settled = closed_at + STOP_PERIODS * period
    found = {}
    for name in OUTPUTS:
        if name not in waves:
            raise loop.BenchError(f"no wave for {name}")
        wave = np.asarray(waves[name], float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise loop.BenchError(f"{name} needs finite samples, as many as its times")
        stops = [fall for fall, _ in holds_of(time, wave, level, period, closed_at, end)]
        stop = stops[0] if stops else np.nan
        since = min(stop, settled) if stops else settled
        moments = np.concatenate([edges.crossings(time, wave, level), edges.crossings(time, wave, level, rising=False)])
        found[name] = (stop, int(np.sum((moments > since) & (moments <= end))))
    return found


def close_figures(time, waves, level, period, closed_at):
    """How the four outputs stop after gate_en falls at closed_at, to the end of the run: the latest stop
    in output periods after it (nan where an output never stops), crossings after the stops, and outputs
    high at the end."""
    found = output_stops(time, waves, level, period, closed_at, np.asarray(time, float)[-1])
    stops = np.array([stop for stop, _ in found.values()])
    return {"stop_periods": (np.max(stops) - closed_at) / period,
            "late_crossings": sum(count for _, count in found.values()),
            "high_at_end": sum(int(np.asarray(waves[name], float)[-1] > level) for name in OUTPUTS)}


# RULES
def stays(time, wave, level, start, stop, high=True):
    """Time in s that a control spends on the wrong side of level between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 2:
        raise loop.BenchError(f"no samples from {start:g} to {stop:g} s")
    wrong = (wave < level) if high else (wave > level)
    spans = np.diff(time[inside])
    return float(np.sum(spans[wrong[inside][:-1]]))


def first_crossing(time, wave, level, after, rising):
    found = edges.crossings(time, wave, level, rising=rising)
    found = found[found > after]
    return float(found[0]) if found.size else np.nan


# BENCH
def writes(schedule):
    """Wrapper parameters for a list of (time in s, register, value) writes."""
    if len(schedule) > WRITE_SLOTS:
        raise loop.BenchError(f"{len(schedule)} register writes, the wrapper takes {WRITE_SLOTS}")
    parameters = {}
    for index, (moment, register, value) in enumerate(sorted(schedule)):
        parameters[f"WRITE{index}_PS"] = int(round(moment * 1e12))
        parameters[f"WRITE{index}"] = register << 16 | value
    return parameters


def stepped(n_int, n_frac, factor):
    """Integer and fraction of the mean ratio times factor, rounded to the register's 16 bits."""
    value = int(round((n_int + n_frac / mash.MODULUS) * factor * mash.MODULUS))
    n_int, n_frac = divmod(value, mash.MODULUS)
    if not mash.N_INT_RANGE[0] <= n_int <= mash.N_INT_RANGE[1]:
        raise loop.BenchError(f"a ratio step leaves the register's range at {value / mash.MODULUS:.5f}")
    return n_int, n_frac


def commit(moment, old_int, n_int, n_frac):
    """The writes that commit a ratio: N_INT first where the integer changes, then N_FRAC."""
    found = [(moment, N_INT, n_int)] if n_int != old_int else []
    return [*found, (moment + 20e-9 * bool(found), N_FRAC, n_frac)]


def prepare():
    """Blocks at the corner, the lock point and the free runs, as the loop bench starts its lock run."""
    root = Path.cwd()
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    corner = loop.Corner.from_environment()
    n_int, n_frac = loop.ratio_from_environment()
    target = loop.REFERENCE_HZ * (n_int + n_frac / mash.MODULUS)
    for name in loop.PARENTS:
        if not (root / name).is_file():
            raise loop.BenchError(f"missing {name}")
    loop.logic_sources(root)

    point = loop.ring_lock_point(header, netlist, folder / "ring", target)
    pump = loop.pump_currents(header, netlist, folder, corner, point.vlock)
    lead = pump["offset_ua"] / pump["icp_up_ua"] * loop.PERIOD
    loop.report({"ratio": target / loop.REFERENCE_HZ, "band": point.band, "vlock_v": point.vlock, **pump})
    buffer, inner = loop.kit_buffer(folder)
    setup = loop.Setup(header, netlist, root, folder, buffer, corner, point.band, n_int, n_frac, inner)

    measured, settled = loop.first_free_run(setup, point.vlock)
    vstart = loop.start_voltage(point.vlock, point.kvco_hz, measured, target)
    loop.run_loop(setup, vstart, loop.PRE_RUN, loop.FREE_REFERENCE, 2 * loop.PRE_RUN, "start", settled)
    time, waves = loop.read_waves(folder, loop.PROBES)
    feedback = edges.crossings(time, waves["v(fb_clk)"], corner.vdd / 2)
    first, release = loop.reference_schedule(feedback, lead)
    loop.report({"vstart_v": vstart, "release_ns": release * 1e9, "lead_planned_ps": lead * 1e12})
    return setup, vstart, settled, first, release, target


def transistor_run(setup, vstart, settled, first, release, stop, name, schedule=(), gap=None, step=None):
    """One whole-loop run from the lock point in its own folder, with its waves."""
    own = dataclasses.replace(setup, folder=setup.folder / name)
    own.folder.mkdir(parents=True, exist_ok=True)
    run = loop.run_loop(own, vstart, stop, first, release, name, settled, saves=SAVES,
                        parameters=writes(schedule), gap=gap, step=step)
    time, waves = loop.read_waves(own.folder, [*loop.PROBES, *SAVES])
    if time[-1] < 0.999 * stop:
        raise loop.BenchError(f"{name} stopped at {time[-1] * 1e6:.3f} us of {stop * 1e6:.3f}")
    return Run(name, time, {key.removeprefix("v(").removesuffix(")"): value for key, value in waves.items()}, run,
               release, gap, tuple(schedule))


def run_figures(result, setup, period):
    """Pulse figures of one run, with the notes on where the shortest lies and the order of the phases."""
    level = setup.corner.vdd / 2
    start, stop = result.release, result.time[-1]
    figures, worst, _ = pulse_figures(result.time, result.waves, level, period, start, stop)
    print(f"note: {result.name}: the shortest pulse is {worst[0]:.2f}% of the period on {worst[1]}, "
          f"from {worst[2] * 1e6:.4f} us")
    events, errors = phase_order(result.time, result.waves, level, period, start, stop)
    for kind, moments, good in events:
        spacing = ", ".join(f"{(moment - moments[0]) * 1e9:+.3f}" for moment in moments)
        edge = "last falling" if kind == "stop" else "first rising"
        print(f"note: {result.name}: the gate {kind}s the outputs at {np.nanmin(moments) * 1e6:.4f} us, "
              f"{edge} edges of {', '.join(OUTPUTS)} at {spacing} ns{'' if good else ', out of order'}")
    figures["gate_holds"] = max(len(holds_of(result.time, result.waves[name], level, period, start, stop))
                                for name in OUTPUTS)
    figures["phase_order_errors"] = errors
    figures["timepoints"] = result.run.timepoints
    figures["cpu_min"] = result.run.cpu_s / 60
    return figures


def pump_rule(result, setup, spans):
    """Time that pump_en spent low in spans where it must be high."""
    level = setup.corner.vdd / 2
    return sum(stays(result.time, result.waves["pump_en"], level, start, stop) for start, stop in spans)


def enable(setup, vstart, settled, first, release, target):
    off = release + LEAD_IN
    on = off + ENABLE_HOLD
    stop = on + ENABLE_TAIL
    result = transistor_run(setup, vstart, settled, first, release, stop, "enable",
                            [(off, CTRL, ENABLE), (on, CTRL, ENABLE | OUT_EN)])
    figures = run_figures(result, setup, 2 / target)
    figures["pump_en_low_ns"] = pump_rule(result, setup, [(release + control_delay(setup), stop)]) * 1e9
    figures["rule_breaks"] = int(figures["pump_en_low_ns"] > 0) + int(figures["gate_holds"] != 1)
    print("note: pump_en must stay high from the release to the end, because out_en acts on the gate alone, "
          "and the gate must close and open once")
    return figures, [result]


def ratio_step(setup, vstart, settled, first, release, target):
    up_at = release + LEAD_IN
    down_at = up_at + STEP_SPAN
    stop = down_at + STEP_SPAN
    up = stepped(setup.n_int, setup.n_frac, 1 + RATIO_STEP)
    down = stepped(*up, 1 - RATIO_STEP)
    schedule = [*commit(up_at, setup.n_int, *up), *commit(down_at, up[0], *down)]
    result = transistor_run(setup, vstart, settled, first, release, stop, "ratio_step", schedule)
    figures = run_figures(result, setup, 2 / target)
    figures["pump_en_low_ns"] = pump_rule(result, setup, [(release + control_delay(setup), stop)]) * 1e9
    figures["rule_breaks"] = int(figures["pump_en_low_ns"] > 0) + figures["gate_holds"]
    figures.update(phase_figures(result, setup))
    figures["ratio_up"] = up[0] + up[1] / mash.MODULUS
    figures["ratio_down"] = down[0] + down[1] / mash.MODULUS
    print("note: pump_en must stay high from the release to the end, because a 1% step leaves at most single "
          "empty feedback periods, and the gate must never close")
    return figures, [result]


def monitor_actions(reference, feedback, start):
    """Feedback edges at which the reference monitor tristates the pump, declares the loss and releases
    the pump, the first of each after start, from the edges as the logic sees them.

    A feedback period held a reference edge when one came between the two feedback edges before it,
    because the capture flop is read a whole period after it was loaded.
    """
    empty, present, tristate = 0, RETURN_PRESENT, False
    found = {"tristate": np.nan, "loss": np.nan, "release": np.nan}
    for index in range(2, feedback.size):
        seen = bool(np.any((reference > feedback[index - 2]) & (reference <= feedback[index - 1])))
        moment = feedback[index]
        if not seen and empty >= TRISTATE_EMPTY - 1 and not tristate:
            tristate = True
            if moment > start and np.isnan(found["tristate"]):
                found["tristate"] = moment
        elif seen and present >= RETURN_PRESENT - 1 and tristate:
            tristate = False
            if moment > start and np.isnan(found["release"]):
                found["release"] = moment
        if not seen and empty == LOSS_EMPTY - 1 and moment > start and np.isnan(found["loss"]):
            found["loss"] = moment
        empty, present = (0, min(present + 1, RETURN_PRESENT)) if seen else (min(empty + 1, LOSS_EMPTY), 0)
    return found


def phase_figures(result, setup):
    """Extremes of the phase error (feedback behind reference) by cycle and of its moving mean, after the release."""
    level = setup.corner.vdd / 2
    reference = edges.crossings(result.time, result.waves["ref"], level)
    feedback = edges.crossings(result.time, result.waves["fb_clk"], level)
    times, errors = lock.phase_errors(reference[reference > result.release], feedback, loop.PERIOD)
    mean = lock.moving_mean(errors, loop.SMOOTHING)
    peak = int(np.argmax(mean))
    return {"phase_error_min_ns": errors.min() * 1e9, "phase_error_max_ns": errors.max() * 1e9,
            "mean_phase_error_peak_ns": mean[peak] * 1e9, "mean_phase_error_peak_us": times[peak + loop.SMOOTHING - 1] * 1e6}


def loss_rules(result, setup):
    """Delays from the feedback edges at which the monitor must act to pump_en and gate_en, and the time
    pump_en spent low where it must be high."""
    level = setup.corner.vdd / 2
    time, waves = result.time, result.waves
    reference = edges.crossings(time, waves["ref"], level)
    feedback = edges.crossings(time, waves["fb_clk"], level)
    actions = monitor_actions(reference, feedback, result.release)
    if np.isnan(actions["tristate"]) or np.isnan(actions["loss"]) or np.isnan(actions["release"]):
        raise loop.BenchError(f"{result.name}: the edges call for no tristate, loss or release ({actions})")
    moments = {
        "pump_en_fall": first_crossing(time, waves["pump_en"], level, result.release + control_delay(setup), rising=False),
        "gate_en_fall": first_crossing(time, waves["gate_en"], level, result.release, rising=False),
        "pump_en_rise": first_crossing(time, waves["pump_en"], level, actions["tristate"], rising=True),
    }
    figures, breaks = {}, 0
    for (name, moment), action in zip(moments.items(), ("tristate", "loss", "release")):
        delay = moment - actions[action]
        figures[f"{name}_ns"] = delay * 1e9
        breaks += not 0 < delay < control_delay(setup)
    high = [(result.release + control_delay(setup), actions["tristate"])]
    if np.isfinite(moments["pump_en_rise"]):
        high.append((moments["pump_en_rise"] + 1e-9, time[-1]))
    figures["pump_en_low_ns"] = pump_rule(result, setup, high) * 1e9
    figures["rule_breaks"] = breaks + int(figures["pump_en_low_ns"] > 0)
    return figures


def both(figures, tags):
    """The worse pulse figure and the summed counts and CPU time of two runs whose figures carry tags."""
    figures["min_pulse_pct"] = min(figures[f"{tag}_min_pulse_pct"] for tag in tags)
    for key in ("phase_order_errors", "rule_breaks", "cpu_min"):
        figures[key] = sum(figures[f"{tag}_{key}"] for tag in tags)


def ref_loss(setup, vstart, settled, first, release, target, jobs=JOBS):
    start = LOSS_AT
    if start < release + 20e-9:
        raise loop.BenchError(f"the release at {release * 1e9:.0f} ns leaves no locked time before the loss")
    stop = start + LOSS + RETURN_SPAN

    def one(level):
        name = f"ref_loss_{'high' if level else 'low'}"
        return transistor_run(setup, vstart, settled, first, release, stop, name, gap=(start, start + LOSS, level, stop))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, (1, 0)))
    figures = {}
    for result in results:
        tag = result.name.removeprefix("ref_loss_")
        found = run_figures(result, setup, 2 / target)
        found.update(loss_rules(result, setup))
        figures.update({f"{tag}_{key}": value for key, value in found.items()})
    both(figures, ("high", "low"))
    print(f"note: pump_en must fall after {TRISTATE_EMPTY} feedback periods in a row without a reference edge, "
          f"gate_en after {LOSS_EMPTY}, and pump_en rise after {RETURN_PRESENT} with one; *_ns give each control's "
          f"delay from that feedback edge, which must lie within 0 to {control_delay(setup) * 1e9:.1f} ns. pump_en must be "
          "high from the release to the tristate and after its rise")
    print(f"note: the gate reopens after relock, which needs four good lock windows and comes later than "
          f"{RETURN_SPAN * 1e6:.1f} us after the return, so outputs are held from the loss to the end of each run")
    return figures, results


def closing_rules(result, setup, period):
    """Where gate_en and preset move after the release, and how the outputs stop."""
    level = setup.corner.vdd / 2
    time, waves = result.time, result.waves
    closed_at = first_crossing(time, waves["gate_en"], level, result.release, rising=False)
    preset_at = first_crossing(time, waves["preset"], level, result.release, rising=True)
    if np.isnan(closed_at) or np.isnan(preset_at):
        raise loop.BenchError(f"{result.name}: the logic did not close the gate and raise preset "
                              f"(gate_en fall {closed_at:g} s, preset rise {preset_at:g} s)")
    if time[-1] - closed_at < HELD_SPAN / 2:
        raise loop.BenchError(f"{result.name}: gate_en fell {(time[-1] - closed_at) * 1e6:.3f} us before the end, "
                              f"under the {HELD_SPAN / 2 * 1e6:.2f} us that the held outputs need")
    figures = close_figures(time, waves, level, period, closed_at)
    figures["gate_en_fall_us"] = closed_at * 1e6
    figures["preset_after_gate_ns"] = (preset_at - closed_at) * 1e9
    figures["held_us"] = (time[-1] - closed_at) * 1e6
    return figures


def closing(setup, vstart, settled, first, release, target, jobs=JOBS):
    """A far ratio commit and a loss of lock, each from lock into band search's preset."""
    period = 2 / target
    commit_at = release + LEAD_IN
    far = stepped(setup.n_int, setup.n_frac, 1 + FAR_STEP)
    step_at = release + STEP_LEAD
    loss_by = step_at + LOSS_WINDOWS * LOCK_WINDOW * loop.PERIOD / LOSS_FACTOR

    def one(case):
        if case == "far_commit":
            return transistor_run(setup, vstart, settled, first, release, commit_at + HELD_SPAN, case,
                                  commit(commit_at, setup.n_int, *far))
        return transistor_run(setup, vstart, settled, first, release, loss_by + HELD_SPAN, case,
                              step=(step_at, LOSS_FACTOR, loss_by + HELD_SPAN))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, ("far_commit", "lock_loss")))
    figures = {}
    for result in results:
        tag = result.name.removesuffix("_commit").removesuffix("_loss")
        found = run_figures(result, setup, period)
        found.update(closing_rules(result, setup, period))
        found["rule_breaks"] = found["late_crossings"] + found["high_at_end"] + found["phase_order_errors"]
        figures.update({f"{tag}_{key}": value for key, value in found.items()})
    figures["ratio_far"] = far[0] + far[1] / mash.MODULUS
    both(figures, ("far", "lock"))
    print(f"note: far_commit commits a mean ratio {FAR_STEP:.0%} from the searched one and lock_loss steps the "
          f"reference to {LOSS_FACTOR:g} times its frequency, so lock_detect declares the loss; both enter PRESET. "
          f"Every output must stop in its own low phase within {STOP_PERIODS} output periods of gate_en's fall and "
          "stay low to the end, with preset held; a crossing after an output's own stop or later than that, or an "
          "output high at the end, breaks a rule")
    return figures, results


SEQUENCES = {"enable": enable, "ratio_step": ratio_step, "ref_loss": ref_loss, "closing": closing}


# PLOT
def plot(path, results, setup, period):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    level = setup.corner.vdd / 2
    figure, axes = plt.subplots(3, len(results), figsize=(6.4 * len(results) ** 0.5, 5.2), sharex="col", squeeze=False,
                                gridspec_kw={"height_ratios": [2.2, 1, 1]})
    for column, result in enumerate(results):
        pulse_axis, control_axis, vctrl_axis = axes[:, column]
        time = result.time * 1e6
        for name in OUTPUTS:
            found = pulses(result.time, result.waves[name], level, result.release, result.time[-1])
            kept = found.width < period
            pulse_axis.plot(found.begin[kept] * 1e6, found.width[kept] / period * 100, ".", markersize=1.5,
                            label=name.replace("_", " "))
        pulse_axis.set_ylabel("high, low time (%)")
        pulse_axis.set_title(f"{result.name.replace('_', ' ')} at {setup.corner.name}", fontsize=9, pad=16)
        pulse_axis.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), fontsize=7, markerscale=5, ncol=4,
                          frameon=False, borderaxespad=0.1)
        pulse_axis.grid(True, alpha=0.3)
        for offset, name in enumerate(CONTROLS):
            control_axis.plot(time, result.waves[name] / setup.corner.vdd + 1.3 * offset, linewidth=0.8)
            control_axis.text(time[0], 1.3 * offset + 0.35, name.replace("_", " "), fontsize=7)
        if result.gap:
            control_axis.axvspan(result.gap[0] * 1e6, result.gap[1] * 1e6, color="0.85", label="no reference")
            control_axis.legend(loc="upper right", fontsize=7)
        for moment, register, value in result.schedule:
            control_axis.axvline(moment * 1e6, color="0.5", linestyle=":", linewidth=0.8)
            control_axis.text(moment * 1e6, 1.3 * len(CONTROLS) - 0.25, f" {REGISTER_NAMES[register]} {value:#06x}",
                              fontsize=6, va="top")
        control_axis.set_ylim(-0.2, 1.3 * len(CONTROLS) - 0.1)
        control_axis.set_yticks([])
        vctrl_axis.plot(time, result.waves["xpll.vctrl"], linewidth=0.8)
        vctrl_axis.set_ylabel("vctrl (V)")
        vctrl_axis.set_xlabel("time (us)")
        vctrl_axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sequence", choices=sorted(SEQUENCES))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    setup, vstart, settled, first, release, target = prepare()
    extra = {"jobs": args.jobs} if args.sequence in ("ref_loss", "closing") else {}
    figures, results = SEQUENCES[args.sequence](setup, vstart, settled, first, release, target, **extra)
    period = 2 / target
    plot(setup.folder / f"sequence_{args.sequence}.png", results, setup, period)
    figures["period_ns"] = period * 1e9
    loop.report(figures)


def entry(argv=None):
    try:
        main(argv)
        spice.report_cpu()
    except (loop.BenchError, ring.RingError, spice.SimulationError, ValueError, OSError) as error:
        print(f"sequence bench: {error}", file=sys.stderr)
        sys.exit(1)
