"""Start of div2_quad from the state with i equal to ib, and the time to the right quadrature order."""

from pathlib import Path

import numpy as np

from . import edges

ROOT = Path(__file__).resolve().parents[1]
PHASES = ("i", "q", "ib", "qb")

# SOURCE
# Ring output stand-in: edges of a fifth of the period behind 1 kohm into the buffer's coupling cap.
SOURCE_OHMS = 1000
SOURCE_EDGE = 0.2
STEPS_PER_CYCLE = 50

# PRESET
# The sequencer holds preset for 2.88 us or more before the gate can open. The bench releases
# it much sooner, so a set that breaks i = ib only slowly still shows, and each case releases it
# in another quarter of the clock period, since the phase of the release decides how it starts.
PRESET_S = 10e-9
PRESET_EDGE = 100e-12

# ORDER
# An edge is in order when it is the next phase of i, q, ib, qb and comes a quarter output
# period after the one before, within an eighth. The order must then hold for the rest of the
# run, and for at least this many output periods.
SPACING_TOLERANCE = 0.125
HELD_PERIODS = 8


class StartError(RuntimeError):
    pass


class NotInOrder(StartError):
    """The run ended before the divider had held its order long enough."""


def deck(header, netlist, f_osc, level, stop, name, release=PRESET_S):
    """vco_buf, div2_quad and their loads, with i = ib = level and q = qb = the other rail at the start and
    preset held high until release."""
    if level not in (0, 1):
        raise StartError(f"start level {level} is not 0 or 1")
    if not f_osc > 0 or not stop > 0:
        raise StartError("the clock frequency and the run length must be positive")
    if not 0 <= release < stop:
        raise StartError(f"preset is released at {release * 1e9:.3f} ns, outside the run")
    period = 1 / f_osc
    edge = SOURCE_EDGE * period
    high, low = ("{vdd}", "0") if level else ("0", "{vdd}")
    step = period / STEPS_PER_CYCLE
    lines = [
        "div2_quad start from i = ib and q = qb with the clocks running",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {ROOT / 'spice' / 'div2_quad.spice'}",
        "",
        "* SUPPLY AND CLOCK SOURCE",
        "vsupply vdd 0 {vdd}",
        f"vosc osc_source 0 pulse(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
        f"rosc osc_source osc {SOURCE_OHMS}",
        "cosc osc 0 2f",
        "",
        "* CLOCK PATH",
        "xbuf vdd 0 osc clk clkb clk_div vco_buf",
        "xquad vdd 0 clk clkb preset i q ib qb div2_quad",
        "",
        "* LOADS",
        "* The gate stays closed through the start, as it does until after band search. The",
        "* divider's first cell loads clk_div, toggling with p low and its mod input idle.",
        "venable enable_source 0 0",
        "renable enable_source gate_en 1k",
        "xgate vdd 0 i q ib qb gate_en 0 gi gq gib gqb gate_set clock_gate",
        "cgate_set gate_set 0 2f",
        "cgi gi 0 5f",
        "cgq gq 0 5f",
        "cgib gib 0 5f",
        "cgqb gqb 0 5f",
        "xfirst vdd 0 clk_div 0 vdd vdd first_out first_mod tspc23",
        "cfirst first_out 0 13f $ the second cell's clock input",
        "",
        "* PRESET",
        f"vpreset preset 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + PRESET_EDGE:.6g} 0)",
        "",
        "* START",
        "* The buffer's input and duty integrator start near their operating point, as in the ring",
        "* decks, so the clocks run from the first cycle.",
        f".ic v(xbuf.a)={{0.57 * vdd}} v(xbuf.ctl)={{0.38 * vdd}} v(i)={high} v(ib)={high} v(q)={low} v(qb)={low}",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "rusage all",
        f"wrdata {name} v(i) v(q) v(ib) v(qb)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def order_time(time, waves, supply, f_osc):
    """Time of the first rising edge from which i, q, ib and qb rise in that order a quarter period apart.

    waves maps each of i, q, ib and qb to its voltage. The order must hold to the end of the run
    and for at least HELD_PERIODS output periods."""
    time = np.asarray(time, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise StartError("time must rise through two samples or more")
    found = []
    for index, phase in enumerate(PHASES):
        if phase not in waves:
            raise StartError(f"no waveform for {phase}")
        wave = np.asarray(waves[phase], float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise StartError(f"{phase} has missing or non-finite samples")
        found += [(at, index) for at in edges.crossings(time, wave, supply / 2)]
    if not f_osc > 0:
        raise StartError("the clock frequency must be positive")
    found.sort()
    quarter = 2 / f_osc / 4
    if len(found) < 4 * HELD_PERIODS:
        raise NotInOrder(f"{len(found)} rising edges over all phases: the divider is not in quadrature")

    # Walk back from the last edge while each edge follows the one before in order.
    first = len(found) - 1
    while first > 0:
        (before, phase_before), (at, phase) = found[first - 1], found[first]
        in_order = phase == (phase_before + 1) % 4
        spaced = abs((at - before) / quarter - 1) <= SPACING_TOLERANCE * 4
        if not (in_order and spaced):
            break
        first -= 1
    held = (found[-1][0] - found[first][0]) / (4 * quarter)
    if held < HELD_PERIODS:
        raise NotInOrder(f"the order holds for {held:.1f} output periods at the end of the run, "
                         f"under {HELD_PERIODS}: not in quadrature by {time[-1] * 1e9:.1f} ns")
    return float(found[first][0])


def break_time(time, waves, supply):
    """First time at which i and ib, and q and qb, are each more than half the supply apart."""
    time = np.asarray(time, float)
    apart = np.ones(time.shape, bool)
    for true, complement in (("i", "ib"), ("q", "qb")):
        for phase in (true, complement):
            if phase not in waves:
                raise StartError(f"no waveform for {phase}")
        apart &= np.abs(np.asarray(waves[true], float) - np.asarray(waves[complement], float)) > supply / 2
    if not apart.any():
        raise NotInOrder("i and ib, or q and qb, never part by half the supply")
    return float(time[np.argmax(apart)])


def mean_levels(time, waves, f_osc):
    """Mean voltage of each phase over the last HELD_PERIODS output periods of the run."""
    time = np.asarray(time, float)
    last = time >= time[-1] - HELD_PERIODS * 2 / f_osc
    if np.count_nonzero(last) < 2:
        raise StartError("the run is shorter than the periods it is averaged over")
    return {phase: float(np.mean(np.asarray(waves[phase], float)[last])) for phase in PHASES}


def worst(times):
    """The latest of the start times, keyed by case, with its case."""
    if not times:
        raise StartError("no start time was measured")
    for case, value in times.items():
        if not np.isfinite(value) or value < 0:
            raise StartError(f"case {case} has start time {value}")
    case = max(times, key=times.get)
    return case, float(times[case])
