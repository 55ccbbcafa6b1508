"""Quadrature spacing and duty of the four loaded output phases over the oscillator's lowest and highest bands."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import blocks, edges, ring, spice

ROOT = Path(__file__).resolve().parents[1]
OWN_CELLS = ("bias_ref", "vco_v2i", "vco_ring", "vco_buf")
PHASES = ("clk_0", "clk_90", "clk_180", "clk_270")
GATED = {"clk_0": "gi", "clk_90": "gq", "clk_180": "gib", "clk_270": "gqb"}
PAIRS = tuple(zip(PHASES, PHASES[1:] + PHASES[:1]))
TARGETS = {"low": 850e6, "high": 1150e6}  # oscillator, for 425 and 575 MHz out
OUTPUT_LOAD = "100f"

# BAND SEARCH
# Each trial after the first is sized from a guess of its frequency, fitted to the trials so far
# (1/f nearly linear in the code), so it runs about ten cycles where the ring bench's plan covers
# every corner and runs up to twenty.
SEARCH_CYCLES = 10
GUESS_MARGIN = 1.2
SPAN_GUESS = 1.35  # band 31 slower than band 0, between the ring plan's bounds

# OPERATING POINT
# The duty integrator of vco_buf rings for over 400 ns from a start 0.2 V off, which no
# sample can afford at 100 steps a cycle. Every run holds its output (ctl) and filter nodes
# (lpk, lpkb) with sources instead, at the loop's own equilibrium: a step of lpk in the first run gives
# the integrator's offset, a transient gives the clk and clkb averages at that ctl, and a
# secant moves ctl until the two agree. The measured run prints what is left of the difference.
TRIAL_STEPS = 100  # a cycle, in the held runs
TRIAL_SETTLE = 10  # oscillator cycles; clk and clkb settle over about 10 ns at ss after ctl moves
TRIAL_CYCLES = 6
TRIALS = 6
OFFSET_STEP = 5e-3  # V on lpk either side of lpkb
KVCO_GUESS = 0.17  # per volt, for the first step of vtune
TUNING_RUNS = 4
FREQUENCY_SPREAD = 0.03  # the whole circuit against the ring alone at one vtune
CONTROL_GUESS = 0.28  # ctl as a share of vdd for the first run; samples at tt settle at 0.28 to 0.40
CONTROL_SLOPE_GUESS = -0.7  # V of clk minus clkb average per V of ctl
FREQUENCY_TOLERANCE = 0.005
BALANCE_TOLERANCE = 1.5e-3  # V of clk minus clkb average against the offset, about 0.08 degrees
MEASURED_TOLERANCE = 2.5e-3  # the same in the measured run, which settles over fewer cycles

# MEASUREMENT
STEPS_PER_CYCLE = 100  # oscillator cycle; 200 doubled a sample's time (4 CPU minutes) to fit 60 samples in CI
SETTLE_CYCLES = 8  # oscillator cycles, for the gate to open and the start to pass
MEASURE_CYCLES = 6  # output cycles
SLOW_NODES = ("xring.vr", "vbn", "vbp", "xbuf.a")  # settle over 20 to 30 ns from the operating point
FREE_NODES = ("xbuf.a",)  # nodeset only
KICK_CURRENT = "250u"
KICK_WIDTH = "40p"


class QuadratureError(RuntimeError):
    pass


# DECKS
def by_name(lines, netlist):
    """Each instance of an own cell in lines, connected by port name against the netlist.

    The lines give nodes in the schematic's port order, so the schematic names them, and the
    instance then follows whatever order the simulated netlist has."""
    connected = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in OWN_CELLS:
            cell = words[-1]
            names = blocks.ports(ROOT / "spice" / f"{cell}.spice", cell)
            if len(names) != len(words) - 2:
                raise QuadratureError(f"{words[0]} gives {len(words) - 2} nodes to {cell}, which has {len(names)} ports")
            if sorted(blocks.ports(netlist, cell)) != sorted(names):
                raise QuadratureError(f"{cell} in {netlist} does not have the schematic's ports {', '.join(names)}")
            line = blocks.instance(words[0], netlist, cell, **dict(zip(names, words[1:-1])))
        connected.append(line)
    return connected


def core(netlist):
    """The ring bench's oscillator core on one supply, without its stand-in loads on clk and clkb."""
    lines = ring.core_lines(supply="vdd", buffer_supply="vdd")
    return [line for line in by_name(lines, netlist) if not line.startswith(("cclk ", "cclkb "))]


def circuit(netlist, band, vtune):
    """Core, div2_quad, open clock_gate, the divider's first cell and four out_buffer into 100 fF.

    The core comes first, so every deck of one sample draws the same mismatch for it as the
    ring decks of the band search."""
    quad = ROOT / "spice" / "div2_quad.spice"
    lines = ["* OSCILLATOR CORE", *core(netlist), ""]
    lines += [
        "* SUPPLY AND CONTROLS",
        "vsupply vdd 0 {vdd}",
        f"vtune vtune 0 {vtune:.5f}",
    ]
    lines += [f"vband{bit} band{bit} 0 {'{vdd}' if on else '0'}" for bit, on in enumerate(ring.bits(band))]
    lines += [
        "",
        "* DIVIDER AND GATE",
        "* The gate is held open through 1 kohm. The divider's first cell loads clk, toggling",
        "* with p low and its mod input idle.",
        blocks.instance("xquad", quad, "div2_quad", vdd="vdd", vss="0", clk="clk", clkb="clkb", i="i", q="q", ib="ib", qb="qb"),
        "venable enable_source 0 {vdd}",
        "renable enable_source gate_en 1k",
        blocks.instance("xgate", netlist, "clock_gate", vdd="vdd", vss="0", i="i", q="q", ib="ib", qb="qb", gate_en="gate_en",
                        gi="gi", gq="gq", gib="gib", gqb="gqb"),
        blocks.instance("xfirst", netlist, "tspc23", vdd="vdd", vss="0", ck="clk", p="0", mod_in="vdd", ext="vdd",
                        ck_out="first_out", mod_out="first_mod"),
        "cfirst first_out 0 13f $ the second cell's clock input",
        "",
        "* OUTPUT BUFFERS",
    ]
    for phase in PHASES:
        lines += [
            blocks.instance(f"xout_{phase}", netlist, "out_buffer", vdd="vdd", vss="0", **{"in": GATED[phase]}, out=phase),
            f"cload_{phase} {phase} 0 {OUTPUT_LOAD}",
        ]
    return lines


def header_lines(title, header, netlist):
    return [
        title,
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {ROOT / 'spice' / 'div2_quad.spice'}",
        "",
    ]


def start_line(values):
    """The divider's latches start in one state of their sequence, and the slow nodes at values.

    vco_buf's input gets a nodeset only. With it or the ring's stages forced, ngspice under
    ngbehavior=hsa found no operating point at ff, and its transient operating point did not
    finish in ten minutes."""
    forced = {"i": "{vdd}", "q": "0", "ib": "0", "qb": "{vdd}"}
    forced.update({node: f"{value:.5f}" for node, value in values.items() if node not in FREE_NODES})
    hinted = {**forced, **{node: f"{value:.5f}" for node, value in values.items() if node in FREE_NODES}}
    return "\n".join(f"{card} " + " ".join(f"v({node})={value}" for node, value in levels.items())
                     for card, levels in ((".ic", forced), (".nodeset", hinted)))


def deck(header, netlist, band, point, steps, settle, cycles, outputs, name, offset=True):
    """The circuit with the duty loop held at point.control, run for settle and then cycles oscillator cycles.

    With offset, the run also gives the integrator's current either side of balance, for its offset."""
    step = 1 / (steps * point.hertz)
    start = settle / point.hertz
    stop = (settle + cycles + 2) / point.hertz
    # The integrator's offset comes from its current into the held ctl with lpk a step above lpkb
    # over the first half of the window and a step below over the second. lpk feeds nothing but
    # the integrator's input pair, so clk and clkb do not see the step. Operating points served
    # at first, but at ff ngspice fell back to a transient operating point for every one.
    middle = (start + stop) / 2
    edge = 0.02 / point.hertz
    if offset:
        plus, minus = point.common + OFFSET_STEP, point.common - OFFSET_STEP
        lpk = (f"vhold_lpk xbuf.lpk 0 pwl(0 {plus:.5f} {middle - edge:.6g} {plus:.5f} "
               f"{middle + edge:.6g} {minus:.5f})")
    else:
        lpk = f"vhold_lpk xbuf.lpk 0 {point.common:.5f}"
    lines = header_lines(f"quadrature of the loaded output phases, band {band} at {point.vtune:.4f} V, duty loop held "
                         f"at ctl {point.control:.4f} V", header, netlist)
    lines += [*circuit(netlist, band, point.vtune), ""]
    lines += [
        "* DUTY LOOP HELD",
        f"vhold_ctl xbuf.ctl 0 {point.control:.5f}",
        lpk,
        f"vhold_lpkb xbuf.lpkb 0 {point.common:.5f}",
        "",
        start_line(point.start),
        "* One 10 fC kick takes the ring off its balance point at once.",
        f"ikick 0 xring.ph1 pulse(0 {KICK_CURRENT} 0 10p 10p {KICK_WIDTH} 1)",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        # At ff some samples' operating points failed source stepping at ngspice's default of 10
        # steps and fell back to a transient start that never finished. More gmin steps are not
        # set, since that selects the older gmin algorithm, which fails at tt.
        "option srcsteps=100",
        # ngspice falls back to a transient start at ff, where its own of 10 us at 100 ns steps never
        # ended. 100 ns at 50 ps settles the bias nodes, which 3 ns left 5% fast in half the samples.
        "optran 1 1 1 50p 100n 0",
    ]
    lines += [f"tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}"]
    if offset:
        quarter = (stop - start) / 4
        lines += [
            f"meas tran integrator_plus avg i(vhold_ctl) from={start + quarter:.6g} to={middle - edge:.6g}",
            f"meas tran integrator_minus avg i(vhold_ctl) from={middle + quarter:.6g} to={stop:.6g}",
        ]
    lines += [
        "rusage all",
        f"wrdata {name} " + " ".join(f"v({node})" for node in outputs),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# MEASUREMENT
def check_wave(time, wave, name):
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise QuadratureError("time must rise through two samples or more")
    if wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise QuadratureError(f"{name} has missing or non-finite samples")
    return time, wave


def cycles_of(time, wave, level, count, name, start=None):
    """The first count whole periods of wave after start, from rising edges: their edges and mean period."""
    time, wave = check_wave(time, wave, name)
    rising = edges.crossings(time, wave, level)
    if start is not None:
        rising = rising[rising >= start]
    if rising.size < count + 1:
        raise QuadratureError(f"{name} has {rising.size} rising edges where {count} whole periods need {count + 1}")
    rising = rising[:count + 1]
    return rising, (rising[-1] - rising[0]) / count


def duty(time, wave, level, count, name, start=None):
    """High time of wave at level over count whole periods, in percent of the period."""
    rising, period = cycles_of(time, wave, level, count, name, start)
    falling = edges.crossings(time, wave, level, rising=False)
    highs = []
    for edge in rising[:-1]:
        after = falling[falling > edge]
        if after.size == 0 or after[0] - edge >= period:
            raise QuadratureError(f"{name} does not fall within a period of its rising edge at {edge * 1e9:.3f} ns")
        highs.append(after[0] - edge)
    return 100 * float(np.mean(highs)) / period


def window(time, wave, level, count, name, start=None):
    """Start and end of the first count whole periods of wave after start."""
    rising, _ = cycles_of(time, wave, level, count, name, start)
    return float(rising[0]), float(rising[-1])


def average(time, wave, start, stop):
    """Mean of wave from start to stop."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not time[0] <= start < stop <= time[-1]:
        raise QuadratureError(f"an average over {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))


@dataclass
class Spacing:
    period: float  # s, output
    rising: dict  # (phase, next phase) -> degrees
    falling: dict
    duty: dict  # phase -> percent
    halves: dict = field(default_factory=dict)  # (edge, phase, next phase) -> second half minus first, degrees

    @property
    def departures(self):
        found = {("rise", *pair): value - 90 for pair, value in self.rising.items()}
        found.update({("fall", *pair): value - 90 for pair, value in self.falling.items()})
        return found

    @property
    def error(self):
        """Largest departure from 90 degrees and where it is."""
        departures = self.departures
        worst = max(departures, key=lambda key: abs(departures[key]))
        return abs(departures[worst]), worst


def spacing(time, waves, level, count=MEASURE_CYCLES):
    """Spacing of adjacent output phases over count whole output periods, on rising and on falling edges.

    Each edge of a phase is paired with the next edge of the same sense on the phase after it,
    so phases out of order give spacings far from 90 degrees rather than an error. A phase with
    too few edges, or one that runs at another rate, is an error."""
    for phase in PHASES:
        if phase not in waves:
            raise QuadratureError(f"no waveform for {phase}")
    time = np.asarray(time, float)
    first, period = cycles_of(time, waves[PHASES[0]], level, count, PHASES[0])
    # The window starts an eighth of a period after the first edge of clk_0, away from every
    # nominal edge, since with 50% duty clk_180 falls as clk_0 rises.
    start, stop = first[0] + period / 8, first[-1] + period / 8
    found = {}
    for sense, rising in (("rise", True), ("fall", False)):
        crossing = {phase: edges.crossings(*check_wave(time, waves[phase], phase), level, rising=rising) for phase in PHASES}
        for phase, times in crossing.items():
            inside = times[(times >= start) & (times < stop)]
            if inside.size != count:
                raise QuadratureError(f"{phase} has {inside.size} {sense} edges in {count} output periods")
        for a, b in PAIRS:
            values = []
            for edge in crossing[a][(crossing[a] >= start) & (crossing[a] < stop)]:
                later = crossing[b][crossing[b] > edge]
                if later.size == 0 or later[0] - edge >= period:
                    raise QuadratureError(f"{b} has no {sense} edge within a period after {a} at {edge * 1e9:.3f} ns")
                values.append(360 * (later[0] - edge) / period)
            values = np.array(values)
            half = len(values) // 2
            found[(sense, a, b)] = (float(np.mean(values)), float(np.mean(values[half:]) - np.mean(values[:half])) if half else 0.0)
    duties = {phase: duty(time, waves[phase], level, count, phase, first[0]) for phase in PHASES}
    return Spacing(
        period=float(period),
        rising={(a, b): found[("rise", a, b)][0] for a, b in PAIRS},
        falling={(a, b): found[("fall", a, b)][0] for a, b in PAIRS},
        duty=duties,
        halves={key: value[1] for key, value in found.items()},
    )


def supply_level(wave):
    """Middle of a wave's swing."""
    return 0.5 * (float(np.max(wave)) + float(np.min(wave)))


def integrator_offset(plus, minus, step=OFFSET_STEP):
    """lpk minus lpkb at which the held integrator gives ctl no current, from its currents at +step and -step."""
    if not (math.isfinite(plus) and math.isfinite(minus)) or plus == minus:
        raise QuadratureError(f"the duty integrator gives {plus:.3g} and {minus:.3g} A either side of balance")
    return -step * (plus + minus) / (plus - minus)


def secant(points, goal, first_slope):
    """Next x for y(x) = goal from the last two (x, y) points, or from first_slope with one."""
    if not points:
        raise QuadratureError("a secant needs one point or more")
    x1, y1 = points[-1]
    slope = first_slope
    if len(points) > 1:
        x0, y0 = points[-2]
        if x1 != x0 and y1 != y0:
            slope = (y1 - y0) / (x1 - x0)
    return x1 + (goal - y1) / slope


# RING ALONE
def ring_run(header, netlist, folder, points, name):
    """Frequency of the ring bench's core at each (band, vtune, guess), all in one deck.

    A point with a guess of its frequency runs SEARCH_CYCLES of it with margin; one without
    runs the ring bench's plan for its band."""
    folder = Path(folder)
    lines = by_name(ring.deck(header, netlist, [(band, vtune) for band, vtune, _ in points]).splitlines(), netlist)
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(transients) != len(points):
        raise QuadratureError(f"the ring deck runs {len(transients)} transients for {len(points)} points")
    for index, (band, _, guess) in zip(transients, points):
        if guess is None:
            step, stop = ring.run_plan(band)
        else:
            step = 1 / (ring.STEPS_PER_CYCLE * GUESS_MARGIN * guess)
            stop = SEARCH_CYCLES * GUESS_MARGIN / guess
        lines[index] = f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"
    for stale in folder.glob("point*"):
        stale.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("\n".join(lines) + "\n", folder, name)
    found = {}
    for index, (band, vtune, _) in enumerate(points):
        time, (osc, current, level, _) = spice.read_table(folder / f"point{index}", 4)
        found[(band, vtune)] = ring.measure_point(time, osc, current, level, band, vtune)[0]
    return found


def frequency_guess(measured, band):
    """Frequency of a band from those measured so far: 1/f linear in the code."""
    if not measured:
        return None
    codes = np.array(sorted(measured), float)
    inverse = np.array([1 / measured[code] for code in sorted(measured)])
    if codes.size == 1:
        code = codes[0]
        return float(measured[int(code)] * (1 + SPAN_GUESS * code / (ring.BANDS - 1)) / (1 + SPAN_GUESS * band / (ring.BANDS - 1)))
    slope, offset = np.polyfit(codes, inverse, 1)
    return float(1 / (offset + slope * band))


def find_bands(header, netlist, folder):
    """The band that the logic's search keeps for each target, from ring runs at vmid, and its frequency there."""
    measured = {}
    trial = 0

    def measure(band):
        nonlocal trial
        if band not in measured:
            guess = frequency_guess(measured, band)
            try:
                found = ring_run(header, netlist, Path(folder) / f"search{trial}", [(band, ring.VMID, guess)], "search")
            except ring.RingError:
                if guess is None:
                    raise
                found = ring_run(header, netlist, Path(folder) / f"search{trial}", [(band, ring.VMID, None)], "search")
            trial += 1
            measured[band] = found[(band, ring.VMID)]
        return measured[band]

    chosen = {tag: ring.search_band(measure, target) for tag, target in TARGETS.items()}
    return {tag: (band, measured[band]) for tag, band in chosen.items()}, trial


# OPERATING POINT
@dataclass
class Point:
    vtune: float
    control: float  # V, ctl of vco_buf's duty loop
    hertz: float  # expected oscillator frequency, which sets the step and the length
    common: float  # V, lpk and lpkb for the offset
    start: dict = field(default_factory=dict)  # initial voltages of the slow nodes


@dataclass
class Held:
    point: Point
    hertz: float
    balance: float  # V, clk average minus clkb average
    offset: float  # V, lpk minus lpkb at which the integrator would hold ctl
    common: float  # V, mean of the clk and clkb averages
    averages: dict  # V, each slow node over the window
    waves: dict
    time: np.ndarray
    window: tuple
    run: spice.Run

    @property
    def residual(self):
        return self.balance - self.offset


def held_run(header, netlist, folder, band, point, steps, settle, cycles, name, extra=(), offset=None):
    """One run with the duty loop held: clk and clkb averages and slow-node averages over cycles.

    The integrator's offset is measured unless given."""
    outputs = ("clk", "clkb", "osc", *SLOW_NODES, *extra)
    text = deck(header, netlist, band, point, steps, settle, cycles, outputs, name, offset is None)
    if offset is None:
        run = spice.run(text, folder, name, expect=("integrator_plus", "integrator_minus"))
        offset = integrator_offset(run.values["integrator_plus"], run.values["integrator_minus"])
    else:
        run = spice.run(text, folder, name)
    time, columns = spice.read_table(Path(folder) / name, len(outputs))
    waves = dict(zip(outputs, columns))
    start, stop = window(time, waves["clk"], supply_level(waves["clk"]), cycles, "clk")
    high = average(time, waves["clk"], start, stop)
    low = average(time, waves["clkb"], start, stop)
    averages = {node: average(time, waves[node], start, stop) for node in SLOW_NODES}
    return Held(point, cycles / (stop - start), high - low, offset, 0.5 * (high + low), averages, waves, time, (start, stop), run)


def tune(header, netlist, folder, bands):
    """vtune that brings each band to its target on the ring bench's core alone, by secants in shared decks.

    bands maps a tag to (band, frequency at vmid, target)."""
    points = {tag: [(ring.VMID, vmid_hertz)] for tag, (_, vmid_hertz, _) in bands.items()}
    chosen = {}
    for run in range(TUNING_RUNS):
        trials = {}
        for tag, (band, _, target) in bands.items():
            if tag not in chosen:
                trials[tag] = secant([(vtune, math.log(hertz)) for vtune, hertz in points[tag]], math.log(target), KVCO_GUESS)
                if not ring.WINDOW[0] - ring.MAX_EXTRAPOLATION <= trials[tag] <= ring.WINDOW[1] + ring.MAX_EXTRAPOLATION:
                    raise QuadratureError(f"band {band} needs vtune {trials[tag]:.3f} V for {target / 1e6:.0f} MHz")
        found = ring_run(header, netlist, Path(folder) / f"tune{run}",
                         [(bands[tag][0], vtune, bands[tag][2]) for tag, vtune in trials.items()], "tune")
        for tag, vtune in trials.items():
            hertz = found[(bands[tag][0], vtune)]
            points[tag].append((vtune, hertz))
            if abs(hertz / bands[tag][2] - 1) <= FREQUENCY_TOLERANCE:
                chosen[tag] = (vtune, hertz)
        if len(chosen) == len(bands):
            return chosen, run + 1
    raise QuadratureError(f"vtune for {', '.join(tag for tag in bands if tag not in chosen)} not found in {TUNING_RUNS} ring runs")


def operating_point(header, netlist, folder, band, vtune, target, supply, control=None, start=None):
    """The duty loop's equilibrium, by secants on ctl over short held runs that start from control and start."""
    point = Point(vtune, CONTROL_GUESS * supply if control is None else control, target, supply / 2, dict(start or {}))
    history = []
    for index in range(TRIALS):
        # The offset moves about 0.1 mV for 10 mV of ctl, so the first run's serves the others.
        offset = history[0].offset if history else None
        held = held_run(header, netlist, folder, band, point, TRIAL_STEPS, TRIAL_SETTLE, TRIAL_CYCLES, f"held{index}",
                        offset=offset)
        history.append(held)
        if abs(held.hertz / target - 1) > FREQUENCY_SPREAD:
            raise QuadratureError(f"band {band} runs at {held.hertz / 1e6:.1f} MHz at {vtune:.4f} V with the whole circuit, "
                                  f"{held.hertz / target - 1:+.1%} from the ring alone")
        # A run whose slow nodes started at the operating point is never taken. The high band's
        # first run starts from the low band's.
        if point.start and abs(held.residual) <= BALANCE_TOLERANCE:
            return Point(vtune, point.control, held.hertz, held.common, dict(held.averages)), history
        control = secant([(run.point.control, run.residual) for run in history], 0.0, CONTROL_SLOPE_GUESS)
        if not 0 < control < supply:
            raise QuadratureError(f"band {band}: the duty loop has no equilibrium inside the supply (ctl {control:.3f} V)")

        # The whole circuit runs up to about 1.5% slower than the ring alone, so vtune follows it.
        # Only a run whose slow nodes came from this band's own run before reads its frequency
        # within about 0.2%.
        if index and abs(held.hertz / target - 1) > FREQUENCY_TOLERANCE:
            vtune += math.log(target / held.hertz) / KVCO_GUESS
        point = Point(vtune, control, target, held.common, dict(held.averages))
    raise QuadratureError(f"band {band}: no equilibrium of the duty loop in {TRIALS} held runs "
                          f"(residual {1e3 * history[-1].residual:.2f} mV)")


# MEASURED RUN
@dataclass
class Result:
    band: int
    held: Held
    spacing: Spacing
    clk_duty: float
    clkb_duty: float
    osc_duty: float


def measured_run(header, netlist, folder, band, point, supply, history):
    """The spacing over the measured cycles. The equilibrium is checked again in this run and moved once if off."""
    cycles = 2 * MEASURE_CYCLES + 2
    for attempt in range(2):
        held = held_run(header, netlist, folder, band, point, STEPS_PER_CYCLE, SETTLE_CYCLES, cycles, f"measured{attempt}",
                        extra=PHASES)
        if abs(held.residual) <= MEASURED_TOLERANCE:
            break
        history = [*history, held]
        point = Point(point.vtune, secant([(run.point.control, run.residual) for run in history], 0.0, CONTROL_SLOPE_GUESS),
                      held.hertz, held.common, dict(held.averages))
    else:
        raise QuadratureError(f"band {band}: the duty loop's residual is {1e3 * held.residual:.2f} mV at "
                              f"{STEPS_PER_CYCLE} steps a cycle after a second measured run")
    time, waves = held.time, held.waves
    start = held.window[0]
    found = spacing(time, {phase: waves[phase] for phase in PHASES}, supply / 2)
    osc_level = supply_level(waves["osc"])
    return Result(
        band, held, found,
        duty(time, waves["clk"], supply / 2, 2 * MEASURE_CYCLES, "clk", start),
        duty(time, waves["clkb"], supply / 2, 2 * MEASURE_CYCLES, "clkb", start),
        duty(time, waves["osc"], osc_level, 2 * MEASURE_CYCLES, "osc", start),
    )


# SAMPLES OVER MISMATCH
SAMPLE_FOLDER = "spec/quadrature"
BANDS = tuple(TARGETS)
ERROR_FIGURES = tuple(f"{tag}_{sense}_{'_'.join(phase.removeprefix('clk_') for phase in pair)}_error_deg"
                      for tag in BANDS for sense in ("rise", "fall") for pair in PAIRS)
DUTY_FIGURES = tuple(f"{tag}_{name}_duty_pct" for tag in BANDS for name in (*PHASES, "clk", "clkb", "osc"))


def read_figures(text):
    """Every name = number line of a bench log."""
    return {name.lower(): float(value) for name, value in spice.VALUE.findall(text)}


def read_samples(folder, failed=None):
    """Figures of every mismatch sample of the bench under a sign-off run folder, by corner and sample number.

    A sample without its figures is an error, unless failed is a list, which then collects its log."""
    logs = sorted(Path(folder, SAMPLE_FOLDER).glob("*_sample_*/command.log"))
    if not logs:
        raise QuadratureError(f"{Path(folder, SAMPLE_FOLDER)} holds no sample logs")
    samples = {}
    for log in logs:
        corner, _, number = log.parent.name.rpartition("_sample_")
        figures = read_figures(log.read_text())
        if missing := [name for name in ("error_deg", *ERROR_FIGURES, *DUTY_FIGURES) if name not in figures]:
            if failed is None:
                raise QuadratureError(f"{log} lacks {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
            failed.append(log)
            continue
        samples.setdefault(corner, {})[int(number)] = figures
    return {corner: [found[number] for number in sorted(found)] for corner, found in samples.items()}


def read_row(folder):
    """The row's judged values in signoff's values.csv, by where they were taken."""
    import csv

    path = Path(folder, "spec", "values.csv")
    if not path.is_file():
        raise QuadratureError(f"{path} was not written")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "quadrature"]
    found = {}
    for row in rows:
        found.setdefault(row["where"], []).append(float(row["value"]))
    return found


def statistics(values):
    """Mean and 3 sigma (sample deviation) of a list of two or more values."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise QuadratureError(f"{values.size} values, or a non-finite one, give no spread")
    return float(np.mean(values)), float(3 * np.std(values, ddof=1))


def summary(samples):
    """By corner: error_deg's mean and mean + 3 sigma, and each signed error's systematic part and 3 sigma."""
    table = {}
    for corner, figures in samples.items():
        error_mean, error_spread = statistics([sample["error_deg"] for sample in figures])
        parts = {name: statistics([sample[name] for sample in figures]) for name in ERROR_FIGURES}
        systematic = max(parts, key=lambda name: abs(parts[name][0]))
        mismatch = max(parts, key=lambda name: parts[name][1])
        table[corner] = {
            "samples": len(figures),
            "error_mean_deg": error_mean,
            "error_3sigma_deg": error_mean + error_spread,
            "systematic_deg": parts[systematic][0],
            "systematic_pair": systematic,
            "mismatch_3sigma_deg": parts[mismatch][1],
            "mismatch_pair": mismatch,
            "parts": parts,
            "duty": {name: statistics([sample[name] for sample in figures]) for name in DUTY_FIGURES},
        }
    return table


def plot_samples(samples, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = list(samples)
    figure, axes = pyplot.subplots(2, len(corners), figsize=(max(3.2 * len(corners), 5), 4.6), dpi=80, sharex=True, squeeze=False)
    for column, corner in enumerate(corners):
        figures = samples[corner]
        number = np.arange(1, len(figures) + 1)
        top, bottom = axes[0, column], axes[1, column]
        for name in ERROR_FIGURES:
            colour = "tab:blue" if name.startswith("low") else "tab:red"
            top.plot(number, [sample[name] for sample in figures], ".", color=colour, markersize=3, alpha=0.5)
        top.plot(number, [sample["error_deg"] for sample in figures], "k_", markersize=8, label="error_deg")
        top.axhline(5, color="0.5", linewidth=0.8)
        top.axhline(-5, color="0.5", linewidth=0.8)
        top.set_title(corner)
        for tag, colour in (("low", "tab:blue"), ("high", "tab:red")):
            for phase in PHASES:
                bottom.plot(number, [sample[f"{tag}_{phase}_duty_pct"] for sample in figures], ".", color=colour,
                            markersize=3, alpha=0.5)
            bottom.plot(number, [sample[f"{tag}_clk_duty_pct"] for sample in figures], "x", color=colour, markersize=4)
        bottom.set_xlabel("sample")
    axes[0, 0].set_ylabel("spacing - 90 (deg)")
    axes[1, 0].set_ylabel("duty (%)")
    axes[0, 0].legend(loc="lower left", fontsize=7, frameon=False)
    figure.text(0.5, 0.005, "dots: outputs, crosses: vco_buf clk; blue 425 MHz, red 575 MHz", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)
