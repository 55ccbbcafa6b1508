"""Closing and reopening of the output gate for every order in which gate_en and preset arrive."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, edges, loop, quadrature, quadrature_start, sequence

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = sequence.OUTPUTS
GATED = quadrature.GATED
PHASES = quadrature_start.PHASES
SAVED = (*OUTPUTS, "gate_en", "preset", "quad_set", *PHASES)
ROUTES = ("i", "q", "ib", "qb", "quad_set", "gi", "gq", "gib", "gqb")  # 2 fF each, as in omel_pll

# SOURCES
# Ring output stand-in as in the divider's start bench, with edges of a fifth of the period behind
# 1 kohm. The controls come from the logic through 1 kohm with 100 ps edges.
SOURCE_OHMS = 1000
SOURCE_EDGE = 0.2
STEPS_PER_CYCLE = 50
CONTROL_OHMS = 1000
CONTROL_EDGE = 100e-12

# SCHEDULE
FREQUENCIES = (850e6, 1150e6)
OFFSETS = (-2e-9, 0.0, 0.1e-9, 2e-9)  # preset's rise after gate_en's fall
# Closing moments a third of an output period apart. A quarter apart, 32 cases took 15 CPU minutes
# at tt, over the bench's budget of about 10.
CLOSE_PHASES = 3
RELEASE = 5e-9
ENABLE_AFTER = 3e-9
RUN_PERIODS = 16  # output periods from each rise of gate_en, of which the gate takes up to 4 to open
# Each case holds preset for the delay of set, measured first with the phases still, and 65 ns more.
HELD_MARGIN = 5e-9
DELAY_RUN = 200e-9
REOPEN_AFTER = 20e-9
STOP_AFTER = 5e-9  # from the clock's stop to preset
JOBS = 3

# RULES
MIN_PULSE_PCT = 40
CLOSE_PERIODS = 4  # from the close to each output's last falling edge
OPEN_PERIODS = 12  # whole output periods run after each opening
SET_DELAY_MIN = 25e-9
SET_HELD_MIN = 60e-9
LOW_SHARE = 0.1  # of the supply, for an output that must be low


class ArrivalError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    f_osc: float
    preset: tuple  # (time, level) corners of the control's PWL, level 0 or 1
    gate_en: tuple
    stop: float
    clock_stop: float = None  # the source is held low from here
    stuck: bool = False  # i = ib and q = qb at the start, with the gate open


# CASES
def steps(*moments, start):
    """PWL corners of a control that starts at start and toggles at each moment."""
    corners, level = [(0.0, start)], start
    for moment in moments:
        corners += [(moment, level), (moment + CONTROL_EDGE, 1 - level)]
        level = 1 - level
    return tuple(corners)


def offset_tag(offset):
    picoseconds = int(round(offset * 1e12))
    return f"{'m' if picoseconds < 0 else 'p'}{abs(picoseconds)}ps"


def arrival(f_osc, offset, phase, held):
    """Open, close with preset offset from gate_en's fall, hold preset for held, release and open again.

    The first of the two arrivals comes at the same moment for every offset."""
    period = 2 / f_osc
    opened = RELEASE + ENABLE_AFTER
    first = opened + (RUN_PERIODS + phase / CLOSE_PHASES) * period
    closed, raised = first + max(-offset, 0.0), first + max(offset, 0.0)
    released = raised + held
    reopened = released + REOPEN_AFTER
    return Case(f"f{f_osc / 1e6:.0f}_{offset_tag(offset)}_k{phase}", f_osc,
                steps(RELEASE, raised, released, start=1), steps(opened, closed, reopened, start=0),
                reopened + RUN_PERIODS * period)


def stuck(f_osc, held):
    """The gate open on a divider held at i = ib by the running clock, then preset alone.

    preset rises at once, since the divider leaves i = ib by itself after about 50 ns at tt."""
    raised = 1e-9
    return Case(f"stuck_f{f_osc / 1e6:.0f}", f_osc, steps(raised, start=0), steps(start=1), raised + held, stuck=True)


def stopped(f_osc, held):
    """The gate open, then the clock stops and preset rises with gate_en still high."""
    period = 2 / f_osc
    opened = RELEASE + ENABLE_AFTER
    clock_stop = np.ceil((opened + RUN_PERIODS * period) * f_osc) / f_osc
    raised = clock_stop + STOP_AFTER
    return Case(f"stopped_f{f_osc / 1e6:.0f}", f_osc, steps(RELEASE, raised, start=1), steps(opened, start=0),
                raised + held, clock_stop=clock_stop)


def cases(set_delay, offsets=OFFSETS, frequencies=FREQUENCIES):
    """Every case, each holding preset until SET_HELD_MIN and a margin after set_delay."""
    if not set_delay >= 0:
        raise ArrivalError(f"set rises {set_delay * 1e9:.3f} ns after preset")
    held = set_delay + SET_HELD_MIN + HELD_MARGIN
    found = [arrival(f_osc, offset, phase, held) for f_osc in frequencies for offset in offsets
             for phase in range(CLOSE_PHASES)]
    return found + [stuck(f_osc, held) for f_osc in frequencies] + [stopped(f_osc, held) for f_osc in frequencies]


# DECK
def pwl(corners):
    return "pwl(" + " ".join(f"{moment:.6g} {'{vdd}' if level else '0'}" for moment, level in corners) + ")"


def clock_source(case):
    """The source's trapezoid, 0 to vdd with edges of SOURCE_EDGE of the period, rising at every whole period.

    It is a behavioural source, since a pulse source's four breakpoints a cycle cost a fifth more time points.
    """
    phase = f"(time * {case.f_osc:.6g} - floor(time * {case.f_osc:.6g}))"
    shape = f"max(0, min(1, min({phase} / {SOURCE_EDGE}, ({0.5 + SOURCE_EDGE} - {phase}) / {SOURCE_EDGE})))"
    if case.clock_stop is not None:
        shape += f" * (time < {case.clock_stop:.6g} ? 1 : 0)"
    return f"bosc osc_source 0 v = {{vdd}} * {shape}"


def deck(header, netlist, case):
    """vco_buf, div2_quad, clock_gate and their loads as omel_pll wires them, the gate's set driving the divider."""
    if not case.f_osc > 0 or not case.stop > 0:
        raise ArrivalError(f"{case.name}: the clock frequency and the run length must be positive")
    for control in (case.preset, case.gate_en):
        if any(moment > case.stop for moment, _ in control):
            raise ArrivalError(f"{case.name}: a control moves after the end of the run")
    step = 1 / case.f_osc / STEPS_PER_CYCLE

    def cell(name, kind, **nodes):
        return blocks.instance(name, netlist, kind, vdd="vdd", vss="0", **nodes)

    if case.stuck:
        start = {"i": "{vdd}", "ib": "{vdd}", "q": "0", "qb": "0"}
        # Open levels of the gate's dynamic nodes, which no operating point fixes with the phases still.
        start.update({f"xgate.{node}": level for node, level in (
            ("sync1_x", "0"), ("sync1_y", "{vdd}"), ("sync1_qn", "0"), ("sync2_x", "{vdd}"), ("sync2_y", "0"),
            ("sync2_q", "{vdd}"), ("store_i", "{vdd}"), ("store_q", "0"), ("store_ib", "{vdd}"), ("store_qb", "0"))})
    else:
        start = {"i": "{vdd}", "q": "{vdd}", "ib": "0", "qb": "0", "xgate.delay": "0"}
    lines = [
        *quadrature.header_lines(f"output gate arrivals, {case.name}", header, netlist),
        "* SUPPLY AND CLOCK SOURCE",
        "vsupply vdd 0 {vdd}",
        clock_source(case),
        f"rosc osc_source osc {SOURCE_OHMS}",
        "cosc osc 0 2f",
        "",
        "* CLOCK PATH",
        cell("xbuf", "vco_buf", osc="osc", clk="clk", clkb="clkb", clk_div="clk_div"),
        blocks.instance("xquad", ROOT / "spice" / "div2_quad.spice", "div2_quad", vdd="vdd", vss="0", clk="clk",
                        clkb="clkb", preset="quad_set", i="i", q="q", ib="ib", qb="qb"),
        cell("xfirst", "tspc23", ck="clk_div", p="0", mod_in="vdd", ext="vdd", ck_out="first_out", mod_out="first_mod"),
        "cfirst first_out 0 13f $ the second cell's clock input",
        "",
        "* GATE",
        cell("xgate", "clock_gate", i="i", q="q", ib="ib", qb="qb", gate_en="gate_en", preset="preset", gi="gi",
             gq="gq", gib="gib", gqb="gqb", set="quad_set"),
        *(f"cw_{net} {net} 0 2f" for net in ROUTES),
        "",
        "* OUTPUT BUFFERS",
    ]
    for name in OUTPUTS:
        lines += [cell(f"xout_{name}", "out_buffer", **{"in": GATED[name]}, out=name),
                  f"cload_{name} {name} 0 {quadrature.OUTPUT_LOAD}"]
    lines += [
        "",
        "* CONTROLS",
        f"vpreset preset_source 0 {pwl((*case.preset, (case.stop, case.preset[-1][1])))}",
        f"rpreset preset_source preset {CONTROL_OHMS}",
        f"venable enable_source 0 {pwl((*case.gate_en, (case.stop, case.gate_en[-1][1])))}",
        f"renable enable_source gate_en {CONTROL_OHMS}",
        "",
        "* START",
        "* The buffer's input and duty integrator start near their operating point, so the clocks run",
        "* from the first cycle.",
        ".ic v(xbuf.a)={0.57 * vdd} v(xbuf.ctl)={0.38 * vdd} "
        + " ".join(f"v({node})={level}" for node, level in start.items()),
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {step:.4g} {case.stop:.6g} 0 {step:.4g}",
        "rusage all",
        f"wrdata {case.name} " + " ".join(f"v({name})" for name in SAVED),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def delay_deck(header, netlist, supply):
    """clock_gate alone with its phases still at the divider's set levels, and one pulse of preset."""
    nodes = {"i": "vdd", "q": "vdd", "ib": "0", "qb": "0", "gate_en": "0", "preset": "preset", "gi": "gi", "gq": "gq",
             "gib": "gib", "gqb": "gqb", "set": "quad_set"}
    raised = 1e-9
    return "\n".join([
        "delay of the output gate's set",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "vsupply vdd 0 {vdd}",
        blocks.instance("xgate", netlist, "clock_gate", vdd="vdd", vss="0", **nodes),
        "cw_quad_set quad_set 0 2f",
        "cset quad_set 0 5f $ the divider's set",
        f"vpreset preset_source 0 {pwl(steps(raised, start=0))}",
        f"rpreset preset_source preset {CONTROL_OHMS}",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 50p {DELAY_RUN:.6g} 0 50p",
        f"meas tran set_delay trig v(preset) val={supply / 2:.4g} rise=1 targ v(quad_set) val={supply / 2:.4g} rise=1",
        ".endc",
        ".end",
        "",
    ])


# MEASUREMENT
def checked(time, waves, names):
    """time and the named waves as arrays; a missing, short or non-finite wave raises."""
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ArrivalError("time must rise through two finite samples or more")
    found = {}
    for name in names:
        if name not in waves:
            raise ArrivalError(f"no wave for {name}")
        wave = np.asarray(waves[name], float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ArrivalError(f"{name} needs finite samples, as many as its times")
        found[name] = wave
    return time, found


def set_timing(time, preset, held, level, after=0.0):
    """Delay from preset's first rise after `after` to the rise of set, and from preset's next fall to the fall of set.

    Both edges of set are looked for from `after`, so a set that moves with preset (or before it) is found. A set
    that never rises gives nan, and so does a release without a fall."""
    raised = sequence.first_crossing(time, preset, level, after, rising=True)
    if np.isnan(raised):
        raise ArrivalError(f"preset does not rise after {after * 1e9:.3f} ns")
    set_at = sequence.first_crossing(time, held, level, after, rising=True)
    released = sequence.first_crossing(time, preset, level, raised, rising=False)
    cleared = sequence.first_crossing(time, held, level, set_at, rising=False) if np.isfinite(set_at) else np.nan
    return {"raised": raised, "set": set_at - raised, "released": released, "release": cleared - released,
            "held": released - set_at}


def first_rises(time, waves, level, after):
    return np.array([sequence.first_crossing(time, waves[name], level, after, rising=True) for name in OUTPUTS])


def shortest_pulse(time, waves, level, period, start, stop):
    """Shortest high or low time of the four outputs from start to stop in percent of the period, leaving out
    the gate's holds, with its output; where an output has too few pulses, nan with the reason."""
    try:
        figures, worst, _ = sequence.pulse_figures(time, waves, level, period, start, stop)
    except loop.BenchError as error:
        return np.nan, str(error)
    return figures["min_pulse_pct"], worst[1]


def arrival_figures(time, waves, supply, f_osc):
    """Figures and misses of one arrival case: open, close, hold and reopen."""
    time, waves = checked(time, waves, (*OUTPUTS, "gate_en", "preset", "quad_set"))
    level, period = supply / 2, 2 / f_osc
    opened = sequence.first_crossing(time, waves["gate_en"], level, 0.0, rising=True)
    closed = sequence.first_crossing(time, waves["gate_en"], level, opened, rising=False)
    timing = set_timing(time, waves["preset"], waves["quad_set"], level, after=opened)
    reopened = sequence.first_crossing(time, waves["gate_en"], level, closed, rising=True)
    if not np.all(np.isfinite([opened, closed, reopened, timing["released"]])):
        raise ArrivalError("gate_en does not rise, fall and rise again, or preset is not released")
    closed_at = min(closed, timing["raised"])
    if not closed_at < reopened:
        raise ArrivalError(f"the close at {closed_at * 1e9:.3f} ns does not come before the reopening")
    found = sequence.output_stops(time, waves, level, period, closed_at, reopened)
    falls = np.array([found[name][0] for name in OUTPUTS])
    started, restarted = first_rises(time, waves, level, opened), first_rises(time, waves, level, reopened)
    pulse, pulse_output = shortest_pulse(time, waves, level, period, opened, time[-1])
    figures = {
        "min_pulse_pct": pulse,
        "close_ns": (np.max(falls) - closed_at) * 1e9,
        "close_periods": (np.max(falls) - closed_at) / period,
        "hold_edges": sum(count for _, count in found.values()),
        "close_order": int(sequence.in_order(falls, period)),
        "reopen_order": int(sequence.in_order(restarted, period)),
        "set_delay_ns": timing["set"] * 1e9,
        "set_held_ns": timing["held"] * 1e9,
        "release_ns": timing["release"] * 1e9,
        "hold_end_v": max(float(np.interp(timing["released"], time, waves[name])) for name in OUTPUTS),
        "first_run_periods": (closed_at - np.max(started)) / period,
        "last_run_periods": (time[-1] - np.max(restarted)) / period,
    }
    misses = []
    if np.isnan(pulse):
        misses.append(f"no pulse figure: {pulse_output}")
    elif pulse < MIN_PULSE_PCT:
        misses.append(f"{pulse_output} has a pulse of {pulse:.1f}% of the period")
    if not figures["close_periods"] <= CLOSE_PERIODS:
        stuck_open = [name for name in OUTPUTS if np.isnan(found[name][0])]
        misses.append(f"{', '.join(stuck_open)} never stopped" if stuck_open else
                      f"the last output stopped {figures['close_periods']:.2f} periods after the close")
    if figures["hold_edges"]:
        misses.append(f"{figures['hold_edges']} output edges in the hold")
    if not figures["close_order"]:
        misses.append("the outputs stopped out of order")
    if not figures["reopen_order"]:
        misses.append("the outputs started again out of order")
    misses += set_misses(timing)
    if not figures["hold_end_v"] < LOW_SHARE * supply:
        misses.append(f"an output stood at {figures['hold_end_v']:.3f} V at the end of the hold")
    for run in ("first_run_periods", "last_run_periods"):
        if not figures[run] >= OPEN_PERIODS:
            misses.append(f"{figures[run]:.1f} output periods after the {run.split('_')[0]} opening")
    return figures, misses


def set_misses(timing):
    misses = []
    if not timing["set"] >= SET_DELAY_MIN:
        misses.append(f"set rose {timing['set'] * 1e9:.2f} ns after preset")
    if not timing["held"] >= SET_HELD_MIN:
        misses.append(f"preset was held {timing['held'] * 1e9:.1f} ns after set rose")
    return misses


def held_figures(time, waves, supply, f_osc, clock_stop=None, stuck=False):
    """Figures and misses of a case that ends with preset held: the divider stuck at i = ib, or its clock stopped."""
    time, waves = checked(time, waves, (*OUTPUTS, "preset", "quad_set", *PHASES))
    level, period = supply / 2, 2 / f_osc
    timing = set_timing(time, waves["preset"], waves["quad_set"], level)
    set_at = timing["raised"] + timing["set"]
    if not np.isfinite(set_at):
        return {"set_delay_ns": np.nan}, ["set never rose"]
    last = time >= time[-1] - period
    before = (time >= set_at - period) & (time < set_at)
    rises = [edges.crossings(time, waves[name], level) for name in OUTPUTS]
    figures = {
        "set_delay_ns": timing["set"] * 1e9,
        "end_v": max(float(waves[name][-1]) for name in OUTPUTS),
        "rises_after_set": int(sum(np.sum(found > set_at) for found in rises)),
        "q_end_v": float(waves["q"][-1]),
        "qb_end_v": float(waves["qb"][-1]),
        "i_over_ib_v": float(np.mean(waves["i"][last] - waves["ib"][last])),
        "i_ib_apart_v": float(np.mean(np.abs(waves["i"][before] - waves["ib"][before]))),
    }
    misses = [] if timing["set"] >= SET_DELAY_MIN else [f"set rose {timing['set'] * 1e9:.2f} ns after preset"]
    if not time[-1] - set_at >= SET_HELD_MIN:
        misses.append(f"the run ends {(time[-1] - set_at) * 1e9:.1f} ns after set rose")
    if not figures["end_v"] < LOW_SHARE * supply:
        misses.append(f"an output stood at {figures['end_v']:.3f} V at the end")
    if figures["rises_after_set"]:
        misses.append(f"{figures['rises_after_set']} output rising edges after set rose")
    # With the clock stopped the master may be left open, and its forward path then holds i against the set.
    running = clock_stop is None
    if not (figures["q_end_v"] > level > figures["qb_end_v"] and (not running or figures["i_over_ib_v"] > 0)):
        misses.append("the divider was not set")
    if stuck:
        figures["shown"] = int(figures["i_ib_apart_v"] < level)  # 0 where the divider left i = ib before set rose
    if clock_stop is not None:
        opened = sequence.first_crossing(time, waves["clk_0"], level, 0.0, rising=True)
        pulse, pulse_output = shortest_pulse(time, waves, level, period, opened, clock_stop)
        figures["min_pulse_pct"] = pulse
        if np.isnan(pulse):
            misses.append(f"no pulse figure before the clock stopped: {pulse_output}")
        elif pulse < MIN_PULSE_PCT:
            misses.append(f"{pulse_output} has a pulse of {pulse:.1f}% of the period before the clock stopped")
    return figures, misses


def worst(values, largest=True):
    """The case with the largest (or smallest) value, and the value; nan counts as the worst."""
    if not values:
        raise ArrivalError("no case was measured")
    for case, value in values.items():
        if np.isnan(value):
            return case, value
    case = (max if largest else min)(values, key=values.get)
    return case, values[case]
