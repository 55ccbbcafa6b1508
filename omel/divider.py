"""Control timing and division counts of fb_divider."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import edges, flow

ROOT = Path(__file__).resolve().parents[1]

# RATIO TABLE
# Three warm-up divisions at 10, a walk through every ordered pair of 7 to 13 (repeats
# included), then each ratio from 4 to 31 three times.
WARM = 3
WALK = [10, 7, 13, 13, 12, 13, 11, 13, 10, 13, 9, 13, 8, 13, 7, 12, 12, 11, 12, 10, 12, 9, 12, 8, 12, 7, 11, 11,
        10, 11, 9, 11, 8, 11, 7, 10, 10, 9, 10, 8, 10, 7, 9, 9, 8, 9, 7, 8, 8, 7, 7]
FIXED = [ratio for ratio in range(4, 32) for _ in range(3)]
TABLE = [10] * (WARM - 1) + WALK + FIXED
WALK_END = WARM - 1 + len(WALK)  # last division of the walk, counted from 1
IDLE_RATIO = 10
LOWEST, HIGHEST = 4, 31

# CONTROL TIMING
# The divider must take a control word that arrives 3 oscillator cycles after fb_clk, or
# later where the logic is slower. The logic's fb_clk-to-divider path is the routed one
# (flow.control_delays), constrained to 2.0 ns at the flow's slow corner (ss, 100 C, 1.60 V).
CONTROL_CYCLES = 3

# CLOCK AND LINES
CLOCK_EDGE = 100e-12
CLOCK_SOURCE_OHMS = 200
LINE_OHMS = 1000
LINE_RAMP = 100e-12
BRIDGE_DELAY = 10e-12
REGISTER_LEAD = 60e-12  # the bridge, half the output ramp and the line RC
STEPS_PER_CYCLE = 58
EXTRA_CYCLES = 40  # the division after the last entry, and its fb_clk edge


class DividerError(RuntimeError):
    pass


# CONTROL WORDS
def lines(ratio):
    """Levels of div_p3..0 and div_ext1..0 for one ratio, as a dict of 0 and 1."""
    if ratio != int(ratio) or not LOWEST <= ratio <= HIGHEST:
        raise DividerError(f"ratio {ratio} is outside {LOWEST} to {HIGHEST}")
    ratio = int(ratio)
    word = {f"div_p{bit}": (ratio >> bit) & 1 for bit in range(4)}
    word["div_ext1"] = (ratio >> 4) & 1
    word["div_ext0"] = int(ratio >= 8)
    return word


def ratio_of(levels):
    """The ratio that six line levels (0 or 1, keyed by line) command."""
    ratio = sum(levels[f"div_p{bit}"] << bit for bit in range(4)) + (levels["div_ext1"] << 4)
    if ratio < LOWEST or levels["div_ext0"] != int(ratio >= 8):
        raise DividerError(f"the lines hold no valid word: {levels}")
    return ratio


def control_time(f_clk, process):
    """Latest arrival of the control after fb_clk: 3 oscillator cycles, or the logic's path where later."""
    try:
        logic = flow.control_delays(process).divider
    except flow.FlowError as error:
        raise DividerError(f"no logic path delay for process {process!r}: {error}") from None
    if not f_clk > 0:
        raise DividerError(f"clock frequency {f_clk} is not positive")
    return max(CONTROL_CYCLES / f_clk, logic)


# DECK
LINES = ["div_p0", "div_p1", "div_p2", "div_p3", "div_ext0", "div_ext1"]


def deck(header, netlist, f_clk, t_ctl, table=TABLE):
    """fb_divider under an XSPICE sequencer that walks the table, control t_ctl after each fb_clk edge."""
    if not REGISTER_LEAD < t_ctl < LOWEST / f_clk:
        raise DividerError(f"control time {t_ctl * 1e9:.3f} ns does not fall inside the shortest division")
    entries = len(table)
    if entries > 255:
        raise DividerError(f"{entries} table entries do not fit the 8-bit count")
    padded = list(table) + [IDLE_RATIO] * (256 - entries)
    words = [lines(ratio) for ratio in padded]
    idle = lines(IDLE_RATIO)
    period = 1 / f_clk
    stop = (sum(table) + EXTRA_CYCLES) * period
    counts = " ".join(f"count{bit}" for bit in range(8))
    out = [
        "fb_divider control timing and division count",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {ROOT / 'spice' / 'fb_divider.spice'}",
        "",
        "* SUPPLY AND DIVIDER",
        "vdd_div vdd_div 0 {vdd}",
        "xdut vdd_div 0 clk div_p3 div_p2 div_p1 div_p0 div_ext1 div_ext0 fb_clk fb_divider",
        "",
        "* CLOCK",
        "* Oscillator buffer stand-in: 100 ps edges behind 200 ohm.",
        f"vclk clk_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})",
        f"rclk clk_source clk {CLOCK_SOURCE_OHMS}",
        "",
        "* FB_CLK LOAD",
        "cfb_detector fb_clk 0 5f",
        "cfb_flop fb_clk 0 3f",
        "cfb_route fb_clk 0 15f",
        "",
        "* SEQUENCER",
        "* A ripple count of fb_clk edges addresses one table per line, and each register takes",
        "* its entry on the fb_clk edge. XSPICE delays default to 1 ns, so every one is set.",
        "vone one 0 {vdd}",
        "ainput [fb_clk one] [fb_edge logic_one] input_bridge",
        f".model input_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g}",
    ]
    for bit in range(8):
        clock = "fb_edge" if bit == 0 else f"count{bit - 1}_n"
        out.append(f"acount{bit} logic_one {clock} NULL NULL count{bit} count{bit}_n counter_bit")
    out += [
        ".model counter_bit d_tff clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p",
        "",
        "* RATIO TABLE AND CONTROL REGISTER",
        f"* The register shows its word t_ctl - {REGISTER_LEAD * 1e12:.0f} ps after the edge, so the line crosses mid-rail",
        "* at t_ctl. Its reset word is ratio 10. The marker toggles with every update through",
        "* the same path, to measure when the lines move.",
    ]
    for line in LINES:
        values = "".join(str(word[line]) for word in words)
        out += [
            f"alut_{line} [{counts}] next_{line} table_{line}",
            f".model table_{line} d_lut rise_delay=10p fall_delay=10p input_load=1p table_values=\"{values}\"",
            f"areg_{line} next_{line} fb_edge NULL NULL set_{line} NULL register_{idle[line]}",
        ]
    out += [
        "amarker logic_one fb_edge NULL NULL set_marker NULL marker_bit",
        f".model register_0 d_dff clk_delay={t_ctl - REGISTER_LEAD:.6g} set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p",
        f".model register_1 d_dff clk_delay={t_ctl - REGISTER_LEAD:.6g} set_delay=10p reset_delay=10p ic=1 rise_delay=10p fall_delay=10p",
        f".model marker_bit d_tff clk_delay={t_ctl - REGISTER_LEAD:.6g} set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p",
        "",
        "* CONTROL LINES",
        "* Flop output stand-in: 100 ps ramp behind 1 kohm, 5 fF of route on each line.",
        f"aoutput [{' '.join(f'set_{line}' for line in LINES)} set_marker] "
        f"[{' '.join(f'drive_{line}' for line in LINES)} drive_marker] output_bridge",
        f".model output_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={LINE_RAMP:.3g} t_fall={LINE_RAMP:.3g}",
    ]
    for line in LINES + ["marker"]:
        out.append(f"r{line} drive_{line} {line} {LINE_OHMS}")
    out += [f"c{line} {line} 0 5f" for line in LINES]
    out += [
        "cmarker marker 0 10f $ line route and one cell input (4.7 fF on p)",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "* Start from zero rather than an operating point: the dynamic nodes have no DC path, so",
        "* the solver can spend many minutes looking for one. The warm-up divisions cover the start.",
        f"tran 5p {stop:.6g} 0 {period / STEPS_PER_CYCLE:.6g} uic",
        "rusage all",
        "wrdata divider v(fb_clk) v(marker) v(clk) i(vdd_div) " + " ".join(f"v({line})" for line in LINES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(out)


# MEASUREMENT
@dataclass
class Count:
    divisions: int
    errors: int
    transition_errors: int
    fixed_errors: int
    misses: list
    control_delay_min: float
    control_delay_max: float
    fb_delay: float
    fb_delay_spread: float
    runts: int
    power: float


def measure(time, fb_clk, marker, clock, current, line_levels, supply, f_clk, table=TABLE, warm=WARM, walk_end=WALK_END):
    """Count every division of a divider run against its table.

    line_levels maps each of LINES to its voltage. Division k runs from fb_clk rising edge k
    to k+1 (counted from 1) at table entry k-1, and the lines hold that word at edge k+1."""
    time = np.asarray(time, float)
    arrays = {"fb_clk": fb_clk, "marker": marker, "clk": clock, "current": current}
    arrays.update({line: line_levels[line] for line in LINES})
    for name, values in arrays.items():
        values = np.asarray(values, float)
        if values.shape != time.shape:
            raise DividerError(f"{name} has {values.size} samples where time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise DividerError(f"{name} holds a value that is not finite")
        arrays[name] = values
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise DividerError("time must rise through two samples or more")
    half = supply / 2
    entries = len(table)
    period = 1 / f_clk

    rising = edges.crossings(time, arrays["fb_clk"], half)
    if rising.size < entries + 1:
        raise DividerError(f"fb_clk rose {rising.size} times where {entries} divisions need {entries + 1}")
    marks = np.sort(np.concatenate([edges.crossings(time, arrays["marker"], half),
                                    edges.crossings(time, arrays["marker"], half, rising=False)]))
    if marks.size < entries:
        raise DividerError(f"the control marker moved {marks.size} times where {entries} are needed")
    clock_edges = edges.crossings(time, arrays["clk"], half)
    if clock_edges.size < 1:
        raise DividerError("the clock never rose")

    def word_at(at):
        levels = {line: int(np.interp(at, time, arrays[line]) > half) for line in LINES}
        return ratio_of(levels)

    # DIVISIONS
    misses = []
    transition_errors = fixed_errors = divisions = 0
    control_delays = []
    fb_delays = []
    for k in range(warm + 1, entries + 1):
        expected = table[k - 1]
        held = word_at(rising[k])  # edge k+1, counted from 1
        if held != expected:
            raise DividerError(f"the lines held {held} in division {k} where the table has {expected}")
        length = (rising[k] - rising[k - 1]) * f_clk
        counted = int(np.floor(length + 0.5))
        if abs(length - counted) > 0.25:
            raise DividerError(f"division {k} lasts {length:.3f} clock periods")
        if counted != expected:
            misses.append((k, counted, expected))
            if k <= walk_end:
                transition_errors += 1
            else:
                fixed_errors += 1
        divisions += 1
        control_delays.append(marks[k - 1] - rising[k - 1])
        if k <= walk_end:
            since = rising[k - 1] - clock_edges[0]
            fb_delays.append(since - np.floor(since / period) * period)
    control_delays = np.array(control_delays)
    if np.any(control_delays <= 0) or np.any(control_delays >= period * min(table)):
        raise DividerError("the control marker does not follow each fb_clk edge within a division")

    # RUNTS
    # A pulse that passes a quarter of the supply and not three quarters. Counting starts where
    # the first fb_clk pulse falls, since from a zero start the output can twitch first.
    falling = edges.crossings(time, arrays["fb_clk"], half, rising=False)
    if falling.size < 1:
        raise DividerError("fb_clk never fell")
    after = time >= falling[0]
    low = edges.crossings(time[after], arrays["fb_clk"][after], supply / 4)
    high = edges.crossings(time[after], arrays["fb_clk"][after], 3 * supply / 4)
    runts = int(low.size - high.size)

    # POWER OVER THE WALK
    inside = (time >= rising[warm]) & (time <= rising[walk_end])
    power = -np.trapezoid(arrays["current"][inside], time[inside]) * supply / (time[inside][-1] - time[inside][0])

    fb_delays = np.array(fb_delays)
    return Count(divisions, len(misses), transition_errors, fixed_errors, misses,
                 float(control_delays.min()), float(control_delays.max()),
                 float(fb_delays.max()), float(fb_delays.max() - fb_delays.min()), runts, float(power))


# FASTEST RING FREQUENCY
def fastest(frequencies):
    """The highest of a set of measured ring frequencies (Hz), keyed by (band, vtune)."""
    if not frequencies:
        raise DividerError("no ring frequency was measured")
    for point, hertz in frequencies.items():
        if not np.isfinite(hertz) or hertz <= 0:
            raise DividerError(f"ring point {point} measured {hertz} Hz")
    point = max(frequencies, key=frequencies.get)
    return point, float(frequencies[point])
