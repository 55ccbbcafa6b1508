"""Noise sources of the loop at its lock point, estimated from .noise and simulated sensitivities."""

import math
import resource
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from . import edges, ring, spice

# RING NODES
# Stage outputs of vco_ring by their names inside it. Those that are not ports are brought out by
# a copy of the subcircuit with extra ports, so a bench can kick and hold them.
RING_NODES = ("ph1", "ph2", "osc")
BIAS_NODES = ("vbn", "vbp")
RING_CELL, V2I_CELL, BUFFER_CELL, BIAS_CELL, PUMP_CELL, FILTER_CELL = (
    "vco_ring", "vco_v2i", "vco_buf", "bias_ref", "charge_pump", "loop_filter")
FILTER_RESISTORS = {"r1": "xr1", "r3": "xr3"}  # instance names inside loop_filter

# ISF TRANSIENT
KICKS = 20  # per node
KICK_SPACING = 3  # oscillator cycles from one kick to the next
KICK_WIDTH = 1 / 40  # base of the triangular kick, in periods
KICK_CHARGE = 1e-15  # coulomb
SETTLE = 1  # cycles after a kick before its phase is read
UNSETTLED = 0.1  # largest drift of the shift after a kick, as a share of the largest step
WARM_UP = 12  # cycles before the first kick
JITTER_STEPS = 200  # steps a cycle
STEP_MARGIN = 1.02  # the 50-step frequency can read a little slow

# FREQUENCY SENSITIVITY
OFFSET = 0.01  # volts on vbn or vbp
CURRENT_OFFSET = 10e-6  # amperes into vr
FREQUENCY_CYCLES = 16  # at the ring bench's slowest bound, of which it skips the first few

# .NOISE
CYCLE_POINTS = 24  # frozen points of the oscillator cycle
NOISE_FREQUENCIES = (1e5, 1e6, 1e7, 1e8)  # one a decade
LOW, REFERENCE, FAST = 0, 1, 3  # flicker slope from LOW to REFERENCE; white at REFERENCE, and at FAST for the pump
FLICKER_PARTS = ("1overf", "flicker")


class NoiseError(RuntimeError):
    pass


# SPECTRA
@dataclass(frozen=True)
class Spectrum:
    """A one-sided spectrum as a sum of power laws, each term c (reference_hz / f)^n.

    White and flicker terms are kept apart so that a bench can print them and find the corner.
    """

    white: tuple = ()  # (coefficient at reference_hz, exponent n)
    flicker: tuple = ()
    reference_hz: float = 1e6

    @staticmethod
    def _sum(terms, reference, hertz):
        hertz = np.asarray(hertz, float)
        if np.any(hertz <= 0):
            raise NoiseError("a spectrum is read at positive frequencies only")
        return sum((coefficient * (reference / hertz) ** exponent for coefficient, exponent in terms), np.zeros_like(hertz))

    def white_part(self, hertz):
        return self._sum(self.white, self.reference_hz, hertz)

    def flicker_part(self, hertz):
        return self._sum(self.flicker, self.reference_hz, hertz)

    def __call__(self, hertz):
        return self.white_part(hertz) + self.flicker_part(hertz)

    def corner_hz(self, low=1.0, high=1e10):
        """Frequency at which the flicker part falls to the white part, or None if one side rules throughout."""
        grid = np.logspace(math.log10(low), math.log10(high), 2001)
        above = self.flicker_part(grid) > self.white_part(grid)
        falling = np.flatnonzero(above[:-1] & ~above[1:])
        if falling.size == 0:
            return None
        low, high = grid[falling[-1]], grid[falling[-1] + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if self.flicker_part(middle) > self.white_part(middle) else (low, middle)
        return math.sqrt(low * high)


def phase_spectrum(white, flicker, reference_hz=1e6):
    """Phase spectrum S_phi(f) = (white + sum of F (reference / f)^e) / (2 pi f)^2.

    white is in rad^2/s^2 per Hz, each flicker term (F, e) likewise at the reference frequency.
    """
    scale = (2 * math.pi * reference_hz) ** 2
    return Spectrum(white=((white / scale, 2.0),) if white else (),
                    flicker=tuple((value / scale, 2.0 + exponent) for value, exponent in flicker if value),
                    reference_hz=reference_hz)


def ssb_dbc(spectrum, hertz):
    """L(f) in dBc/Hz of a one-sided phase spectrum, L = S_phi / 2."""
    return 10 * math.log10(float(spectrum(hertz)) / 2)


# NETLIST
def subcircuits(netlist):
    """Port lists and bodies of every subcircuit in a netlist file, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise NoiseError(f"no netlist at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        elif text.strip():
            lines.append(text.strip())
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def need(cells, name):
    if name not in cells:
        raise NoiseError(f"the netlist holds no {name}")
    return cells[name]


def opened_ring(cells):
    """vco_ring with every node of RING_NODES as a port, so that a bench can reach it."""
    ports, body = need(cells, RING_CELL)
    extra = [node for node in RING_NODES if node not in ports]
    for node in extra:
        if not any(node in line.split()[1:] for line in body):
            raise NoiseError(f"{RING_CELL} has no node {node}")
    text = "\n".join([f".subckt {RING_CELL}_open {' '.join(ports + extra)}", *body, f".ends {RING_CELL}_open"])
    return ports + extra, text


def instance(name, cell, ports, nets):
    """One subcircuit instance, its ports connected by name."""
    if missing := [port for port in ports if port not in nets]:
        raise NoiseError(f"{cell} has port {', '.join(missing)}, which the noise decks do not know how to connect")
    return f"{name} {' '.join(str(nets[port]) for port in ports)} {cell}"


def band_sources(band, vdd):
    return [f"vband{bit} band{bit} 0 {vdd if on else 0}" for bit, on in enumerate(ring.bits(band))]


def oscillator(cells, vdd, band, vtune, held=False):
    """The oscillator core as the loop has it: V-to-I (with bias_ref and the pump's input diode when
    the V-to-I takes a reference current), the opened ring and vco_buf with its clock loads.

    Small sources sit between the V-to-I and the ring gates, to offset vbn and vbp. With held set,
    the buffer is left out and the ring's nodes are left for the caller to hold.
    """
    v2i_ports, _ = need(cells, V2I_CELL)
    ring_ports, ring_text = opened_ring(cells)
    nets = {"vdd": "vdd", "vss": 0, "vtune": "vtune", "ibias": "ibias_vco", "vbn": "vbn_v2i", "vbp": "vbp_v2i",
            "preset": 0, "vr": "vr", "osc": "osc", "en": "vdd", "ibias_vco": "ibias_vco", "ibias_pump": "ibias_pump",
            "up": 0, "upb": "vdd", "dn": 0, "dnb": "vdd", "vctrl": "vctrl_load", "clk": "clk", "clkb": "clkb",
            "clk_div": "clk_div"}
    nets.update({f"band{bit}": f"band{bit}" for bit in range(ring.BITS)})
    nets.update({node: node for node in RING_NODES})
    lines = [ring_text, "", "* OSCILLATOR CORE", f"vtune vtune 0 dc {vtune:.6f} ac 1", *band_sources(band, vdd)]
    if "ibias" in v2i_ports:
        # The pump's input diode alone loads ibias_pump, as in the ring bench. With the whole pump
        # beside the buffer, no operating point is found at ff and the transient start takes minutes.
        lines += [instance("xbias", BIAS_CELL, need(cells, BIAS_CELL)[0], nets),
                  f"xpump_load ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 {ring.PUMP_LOAD}"]
    lines += [instance("xv2i", V2I_CELL, v2i_ports, {**nets, "vr": "vr_v2i"}),
              "voffset_vbn vbn vbn_v2i dc 0",
              "voffset_vbp vbp vbp_v2i dc 0"]
    if "vr" in v2i_ports:
        # The tuning current reaches the ring's supply node straight, past vbn and vbp, so it is
        # sensed as a current and offset by one.
        lines += ["vsense_vr vr_v2i vr dc 0", "ioffset_vr 0 vr dc 0"]
    ring_nets = {**nets, **{node: node for node in BIAS_NODES}}
    lines.append(instance("xring", f"{RING_CELL}_open", ring_ports, ring_nets))
    if not held:
        lines += [instance("xbuf", BUFFER_CELL, need(cells, BUFFER_CELL)[0], nets),
                  f"cclk clk 0 {ring.CLOCK_LOAD}",
                  f"cclkb clkb 0 {ring.CLOCK_LOAD}",
                  f"cclk_div clk_div 0 {ring.DIVIDER_LOAD}"]
    return lines


def start_levels(vdd):
    """Set levels that start the ring at once and the buffer near its operating point, as the ring bench does."""
    first, second = RING_NODES[0], RING_NODES[1]
    return f".ic v({first})=0 v({second})={vdd} v(xbuf.a)={0.57 * vdd:.4f} v(xbuf.ctl)={0.38 * vdd:.4f}"


def deck_head(title, header, netlist, vdd):
    return [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", "",
            "* SUPPLY", f"vdd vdd 0 {vdd}", ""]


# FREQUENCY SENSITIVITY TO VBN AND VBP
SENSITIVITY_RUNS = (("centre", None, 0.0), ("vbn_up", "vbn", OFFSET), ("vbn_down", "vbn", -OFFSET),
                    ("vbp_up", "vbp", OFFSET), ("vbp_down", "vbp", -OFFSET))


def sensitivity_runs(cells):
    if "vr" in need(cells, V2I_CELL)[0]:
        return SENSITIVITY_RUNS + (("vr_up", "vr", CURRENT_OFFSET), ("vr_down", "vr", -CURRENT_OFFSET))
    return SENSITIVITY_RUNS


def sensitivity_deck(header, netlist, cells, vdd, band, vtune):
    step, stop = ring.run_plan(band)
    stop = stop * (FREQUENCY_CYCLES / ring.CYCLES)
    lines = deck_head(f"oscillator frequency with offsets on {' and '.join(BIAS_NODES)}", header, netlist, vdd)
    lines += oscillator(cells, vdd, band, vtune)
    lines += ["", start_levels(vdd), ".control", "set num_threads=1", "option method=trap"]
    runs = sensitivity_runs(cells)
    for name, node, volts in runs:
        lines += ["alter voffset_vbn dc = 0", "alter voffset_vbp dc = 0"]
        if len(runs) > len(SENSITIVITY_RUNS):
            lines.append("alter ioffset_vr dc = 0")
        if node:
            lines.append(f"alter {'ioffset' if node == 'vr' else 'voffset'}_{node} dc = {volts}")
        lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata {name} v(osc) i(vdd) v(vdd)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sensitivities(header, netlist, cells, folder, vdd, band, vtune):
    """Free-running frequency (Hz) and its slopes to vbn and vbp (Hz/V), and to a current into vr (Hz/A)
    where the V-to-I feeds vr, by central differences."""
    spice.run(sensitivity_deck(header, netlist, cells, vdd, band, vtune), folder, "sensitivity")
    hertz = {}
    runs = sensitivity_runs(cells)
    for name, _, _ in runs:
        time, (osc, current, supply) = spice.read_table(Path(folder) / name, 3)
        hertz[name] = ring.measure_point(time, osc, current, supply, band, vtune)[0]
    slopes = {node: (hertz[f"{node}_up"] - hertz[f"{node}_down"]) / (2 * OFFSET) for node in BIAS_NODES}
    if len(runs) > len(SENSITIVITY_RUNS):
        slopes["vr"] = (hertz["vr_up"] - hertz["vr_down"]) / (2 * CURRENT_OFFSET)
    return hertz["centre"], slopes


# IMPULSE SENSITIVITY FROM CHARGE KICKS
def kick_times(period, kicks=KICKS, nodes=len(RING_NODES)):
    """Start of each kick and the node it hits, nodes in turn, phases spread over the cycle."""
    plan = []
    for index in range(kicks * nodes):
        node, slot = index % nodes, index // nodes
        phase = (slot + 0.5) / kicks
        plan.append((node, (WARM_UP + index * KICK_SPACING + phase) * period))
    return plan


def kick_source(node, starts, width, charge):
    """A current into node of triangular pulses, each of the given charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return f"ikick_{node} 0 {node} pwl({' '.join(points)})"


def kick_deck(header, netlist, cells, vdd, band, vtune, period, charge):
    """The oscillator with a kick train on every ring node. A charge of zero keeps the breakpoints,
    so the unkicked run takes the same time steps as the kicked one."""
    plan = kick_times(period)
    width = KICK_WIDTH * period
    step = period / (JITTER_STEPS * STEP_MARGIN)
    stop = plan[-1][1] + KICK_SPACING * period
    lines = deck_head(f"oscillator with charge kicks of {charge:.3g} C", header, netlist, vdd)
    lines += oscillator(cells, vdd, band, vtune)
    lines += ["", "* KICKS"]
    lines += [kick_source(node, [start for index, start in plan if index == number], width, charge)
              for number, node in enumerate(RING_NODES)]
    saved = " ".join(f"v({node})" for node in RING_NODES + BIAS_NODES)
    lines += ["", start_levels(vdd), f".save {saved}", ".control", "set num_threads=1", "option method=trap",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata kicks {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_times(time, waves, level):
    """Rising and falling crossings of every wave, as one sorted list of (time, wave, direction)."""
    found = []
    for index, wave in enumerate(waves):
        for direction, rising in ((1, True), (-1, False)):
            found += [(moment, index, direction) for moment in edges.crossings(time, wave, level, rising)]
    return sorted(found)


def kick_response(unkicked, kicked, plan, period, width, charge, level):
    """Phase and phase sensitivity (rad/C) of each kick, from the edges of a kicked and an unkicked run.

    unkicked and kicked are (time, waves) with one wave for each ring node, the last being the
    one whose rising edge sets phase zero. A kick that delays the edges is a negative phase step.
    """
    if charge == 0:
        raise NoiseError("a kick of no charge tells nothing")
    before = edge_times(*unkicked, level)
    after = edge_times(*kicked, level)
    # A kick can move the run's last edge past its end, so one edge more on either side is dropped.
    count = min(len(before), len(after))
    if abs(len(before) - len(after)) > 1 or count < 6:
        raise NoiseError(f"the kicked run has {len(after)} node edges and the unkicked one {len(before)}")
    before, after = before[:count], after[:count]
    base = np.array([moment for moment, _, _ in before])
    shift = np.array([moment for moment, _, _ in after]) - base
    if [key[1:] for key in before] != [key[1:] for key in after] or np.max(np.abs(shift)) > period / 4:
        raise NoiseError("the kicked run's edges do not pair with the unkicked run's")
    reference = edges.crossings(kicked[0], kicked[1][-1], level)

    starts = [start for _, start in plan]
    results = []
    for index, (node, start) in enumerate(plan):
        earlier = starts[index - 1] + width + SETTLE * period if index else start - (KICK_SPACING - SETTLE) * period
        later = starts[index + 1] if index + 1 < len(starts) else base[-1] + period
        ahead = shift[(base >= earlier) & (base < start)]
        behind = shift[(base >= start + width + SETTLE * period) & (base < later)]
        if ahead.size < 2 or behind.size < 2:
            raise NoiseError(f"kick {index} has too few edges around it to read its phase step")
        step = behind.mean() - ahead.mean()
        centre = start + width / 2
        last = reference[reference <= centre]
        following = reference[reference > centre]
        if last.size == 0 or following.size == 0:
            raise NoiseError(f"kick {index} at {centre * 1e9:.3f} ns has no oscillator cycle around it")
        phase = (centre - last[-1]) / (following[0] - last[-1])
        results.append((node, phase, -2 * math.pi * step / period / charge, float(np.ptp(behind))))
    return results


def settled(responses, charge, hertz):
    """Largest edge shift of any kick and largest drift of the shift after one (s); a drift over
    UNSETTLED of that shift means that the amplitude had not settled before the next kick."""
    if not responses:
        raise NoiseError("no kick responses")
    largest = max(abs(value) for _, _, value, _ in responses) * charge / (2 * math.pi * hertz)
    spread = max(drift for *_, drift in responses)
    if spread > UNSETTLED * largest:
        raise NoiseError(f"the phase drifts {spread * 1e15:.1f} fs after a kick, over {UNSETTLED:.0%} of the "
                         f"largest step ({largest * 1e15:.1f} fs); the kicks are too close or too large")
    return largest, spread


def isf_at(samples, phases):
    """A sampled periodic function (phase, value pairs) read at other phases by linear interpolation."""
    samples = sorted(samples)
    if len(samples) < 4:
        raise NoiseError("too few kicks to trace a sensitivity over the cycle")
    where = np.array([phase for phase, _ in samples])
    value = np.array([value for _, value in samples])
    return np.interp(np.asarray(phases) % 1.0, where, value, period=1.0)


# .NOISE OUTPUT
def read_raw(path):
    """Vectors of the first plot in an ASCII raw file of real values, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        flags = next(line for line in lines if line.startswith("Flags:"))
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    if "complex" in flags or count < 2 or points < 1:
        raise NoiseError(f"{path} holds {count} real vectors of {points} points, not a noise spectrum")
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values:]:
        words = line.split()
        if not words:
            continue
        if len(numbers) % count == 0:
            words = words[1:]  # the point's index
        numbers += words
        if len(numbers) >= count * points:
            break
    try:
        data = np.array(numbers[:count * points], float).reshape(points, count)
    except ValueError:
        raise NoiseError(f"{path} holds {len(numbers)} values, not {count * points}") from None
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_noise(vectors):
    """Output noise of each device in a noise spectrum, as {device: (total, flicker)} arrays over frequency.

    ngspice names a MOSFET's generators onoise.m.PATH.PART and a resistor's onoise_r.PATH_PART; a
    device's flicker is its 1overf part and the rest of its total is white.
    """
    keys = {}
    for name in vectors:
        if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum":
            keys[name[len("onoise."):]] = vectors[name]
    if not keys:
        raise NoiseError("the noise spectrum lists no device; was it run with a summary point?")
    totals, flickers = {}, {}
    for key, value in keys.items():
        parent = max((key[:cut] for cut in (key.rfind("."), key.rfind("_")) if cut > 0 and key[:cut] in keys),
                     key=len, default=None)
        if parent is None:
            totals[key] = value
        elif key[len(parent) + 1:] in FLICKER_PARTS:
            flickers[parent] = flickers.get(parent, 0) + value
    if orphans := set(flickers) - set(totals):
        raise NoiseError(f"flicker parts came without their device's total: {', '.join(sorted(orphans))}")
    return {key: (total, flickers.get(key, np.zeros_like(total))) for key, total in totals.items()}


def owner(device):
    """The top-level instance that holds a device, from its ngspice noise name (m.xring.xn1.m...)."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else parts[-1]


# RING AND BIAS NOISE AT THE CYCLE'S BIAS POINTS
def frozen_points(time, waves, period, before, points=CYCLE_POINTS):
    """Voltages of RING_NODES and BIAS_NODES at evenly spaced phases of the last whole cycle before
    `before`, phase zero at a rising edge of the last ring node. waves follow RING_NODES + BIAS_NODES."""
    level = 0.5 * (np.max(waves[len(RING_NODES) - 1]) + np.min(waves[len(RING_NODES) - 1]))
    rising = edges.crossings(time, waves[len(RING_NODES) - 1], level)
    rising = rising[rising < before - period]
    if rising.size < 2:
        raise NoiseError("no whole oscillator cycle to freeze before the first kick")
    start = rising[-1]
    moments = start + period * np.arange(points) / points
    return np.arange(points) / points, np.array([[np.interp(moment, time, wave) for wave in waves] for moment in moments])


def hold_lines(nodes, output, volts=None):
    """Sources that hold each node; the current of each output node's hold comes out as a voltage."""
    lines = []
    for node, value in zip(nodes, volts if volts is not None else [0.0] * len(nodes)):
        lines.append(f"vhold_{node} hold_{node} 0 dc {value:.6f} ac 1")
        lines.append(f"vsense_{node} {node} hold_{node} 0")
    lines += [f"hsense_{node} sense_{node} 0 vsense_{node} 1" for node in output]
    return lines


def noise_commands(output, source, name):
    start, stop = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    return [f"noise v({output}) {source} dec 1 {start:g} {stop:g} 1", "setplot noise1", f"write {name}.raw", "destroy all"]


def ring_noise_deck(header, netlist, cells, vdd, band, vtune, voltages):
    """The ring held at each frozen point, with the noise current into each stage output."""
    held = RING_NODES + BIAS_NODES
    lines = deck_head("ring device noise at frozen points of the cycle", header, netlist, vdd)
    lines += oscillator(cells, vdd, band, vtune, held=True)
    lines += ["", "* HOLDS", *hold_lines(held, RING_NODES), "", ".control", "set num_threads=1", "set sqrnoise",
              "set filetype=ascii"]
    for point, row in enumerate(voltages):
        lines += [f"alter vhold_{node} dc = {volts:.6f}" for node, volts in zip(held, row)]
        for node in RING_NODES:
            lines += noise_commands(f"sense_{node}", f"vhold_{node}", f"ring_{point}_{node}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias_noise_deck(header, netlist, cells, vdd, band, vtune, voltages, slopes):
    """The V-to-I (and its reference) driving the ring's gates, with the ring held at one frozen point.
    The output is the ring's frequency deviation in Hz, the slopes times the noise on vbn and vbp."""
    lines = deck_head("bias noise on the ring's gates as frequency", header, netlist, vdd)
    lines += oscillator(cells, vdd, band, vtune, held=True)
    lines += ["", "* HOLDS", *hold_lines(RING_NODES, (), voltages)]
    deviation = " + ".join(f"{slopes[node]:.6e} * v({node})" for node in BIAS_NODES)
    if "vr" in slopes:
        deviation += f" + {slopes['vr']:.6e} * i(vsense_vr)"
    lines += [f"bdeviation deviation 0 v = {deviation}", "", ".control", "set num_threads=1", "set sqrnoise",
              "set filetype=ascii", *noise_commands("deviation", "vtune", "bias"), ".endc", ".end", ""]
    return "\n".join(lines)


# COMBINATION
# A noise current i(t) into a node moves the phase by h(t) i(t) dt, where h = Gamma / q_max is the
# node's impulse sensitivity (rad/C). For white noise of one-sided density S_w(t) at each point of
# the cycle, only the cycle mean of h^2 S_w reaches low offsets; flicker, with amplitude a(t) such
# that S_fl(t, f) = a(t)^2 S(f), is carried by the cycle mean of h a. Integrating frequency to phase,
#     S_phi(f) = [mean(h^2 S_w) + sum over devices of mean(h a)^2 S(f)] / (2 pi f)^2,
# one-sided in rad^2/Hz, the same as (Gamma_rms^2 S_w + Gamma_dc^2 S_fl) / (q_max^2 (2 pi f)^2), and
# L(f) = S_phi(f) / 2. A device keeps one sign of current into its node over the cycle.
def combine(sensitivity, white, flicker):
    """White rate and flicker rates (rad^2/s^2 per Hz) of one node.

    sensitivity and white are arrays over the cycle's points (rad/C, A^2/Hz); flicker maps each
    device to its flicker density over the same points at one frequency.
    """
    sensitivity, white = np.asarray(sensitivity, float), np.asarray(white, float)
    if sensitivity.shape != white.shape or sensitivity.ndim != 1 or sensitivity.size < 2:
        raise NoiseError("sensitivity and noise must be given at the same points of the cycle")
    if np.any(white < 0) or any(np.any(np.asarray(value) < 0) for value in flicker.values()):
        raise NoiseError("a noise density is negative")
    rate = float(np.mean(sensitivity**2 * white))
    flickers = {device: float(np.mean(sensitivity * np.sqrt(np.asarray(value, float))))**2
                for device, value in flicker.items()}
    return rate, flickers


def slope(low, high, low_hz, high_hz):
    """Exponent n of a density falling as 1/f^n between two frequencies."""
    if low <= 0 or high <= 0:
        raise NoiseError("a flicker density that is not positive has no slope")
    return math.log(low / high) / math.log(high_hz / low_hz)


def read_noise(path, owners):
    """White and flicker density of each device of the given owners, over NOISE_FREQUENCIES."""
    vectors = read_raw(path)
    frequency = vectors.get("frequency")
    if frequency is None or frequency.size != len(NOISE_FREQUENCIES) or not np.allclose(frequency, NOISE_FREQUENCIES, rtol=1e-6):
        raise NoiseError(f"{path} is not a noise run at {', '.join(f'{hertz:g}' for hertz in NOISE_FREQUENCIES)} Hz")
    found = {device: (total - flicker, flicker) for device, (total, flicker) in device_noise(vectors).items()
             if owner(device) in owners}
    if not found:
        raise NoiseError(f"{path} holds no device of {', '.join(sorted(owners))}")
    return found


# PUMP IN LOCK
PUMP_STATES = {"idle": (0, 0), "up": (1, 0), "down": (0, 1)}  # up and dn levels
SIGN_STEP = 0.002  # volts of threshold


def pump_circuit(cells, vdd, vtune):
    nets = {"vdd": "vdd", "vss": 0, "en": "vdd", "ibias_pump": "ibias_pump", "ibias_vco": "ibias_vco",
            "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "ibias_vco", "vctrl": "vctrl",
            "vtune": "vtune", "vbn": "vbn", "vbp": "vbp", "preset": 0, "vr": "vdd"}
    lines = ["* PUMP AND BIAS", instance("xbias", BIAS_CELL, need(cells, BIAS_CELL)[0], nets),
             instance("xpump", PUMP_CELL, need(cells, PUMP_CELL)[0], {**nets, "ibias": "ibias_pump"})]
    v2i_ports = need(cells, V2I_CELL)[0]
    if "ibias" in v2i_ports:
        lines += [instance("xv2i", V2I_CELL, v2i_ports, nets), f"vtune vtune 0 {vtune:.6f}"]
    lines += [f"v{name} {name} 0 dc 0" for name in ("up", "upb", "dn", "dnb")]
    lines += ["", "* HOLD", *hold_lines(("vctrl",), ("vctrl",), (vtune,))]
    return lines


def state_commands(state, vdd):
    up, down = PUMP_STATES[state]
    return [f"alter vup dc = {vdd * up}", f"alter vupb dc = {vdd * (1 - up)}",
            f"alter vdn dc = {vdd * down}", f"alter vdnb dc = {vdd * (1 - down)}"]


def pump_deck(header, netlist, cells, vdd, vtune):
    """bias_ref and charge_pump into vctrl held at the lock voltage: the current and noise of each state."""
    lines = deck_head("charge pump and its bias into vctrl at the lock voltage", header, netlist, vdd)
    lines += pump_circuit(cells, vdd, vtune)
    lines += ["", ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    for state in PUMP_STATES:
        lines += state_commands(state, vdd)
        lines += ["op", f"echo pump_{state}_a = $&i(vsense_vctrl)", "destroy all"]
        if state != "down":
            lines += noise_commands("sense_vctrl", "vhold_vctrl", f"pump_{state}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sign_deck(header, netlist, cells, vdd, vtune, devices):
    """The pump's output current with each device's threshold raised by SIGN_STEP, idle and up.
    Channel noise acts as such a shift, so the sign says how a device's noise in one state adds to
    its noise in the other."""
    lines = deck_head("charge pump current against device thresholds", header, netlist, vdd)
    lines += pump_circuit(cells, vdd, vtune)
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    for state in ("idle", "up"):
        lines += state_commands(state, vdd)
        lines += ["op", f"let sign_{state}_base = i(vsense_vctrl)", f"print sign_{state}_base", "destroy all"]
        for index, device in enumerate(devices):
            handle = f"@{device}[delvto]"
            # alter takes no expression, so the shifted threshold goes through a variable.
            lines += [f"let original = {handle}", "set original = $&original",
                      f"let moved = {handle} + {SIGN_STEP}", "set moved = $&moved",
                      f"alter {handle} = $moved", "op", f"let sign_{state}_{index} = i(vsense_vctrl)",
                      f"print sign_{state}_{index}",
                      f"alter {handle} = $original", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# FILTER RESISTORS
def resistor_deck(header, netlist, cells):
    """Each filter resistor alone, one end grounded and the other open, so that its own noise voltage
    is the output."""
    _, body = need(cells, FILTER_CELL)
    lines = deck_head("loop filter resistors' own noise", header, netlist, 0.0)
    commands = []
    for key, name in FILTER_RESISTORS.items():
        line = next((line for line in body if line.split()[0].lower() == name), None)
        if line is None:
            raise NoiseError(f"{FILTER_CELL} has no {name}")
        words = line.split()
        if len(words) < 5 or "res" not in words[4].lower():
            raise NoiseError(f"{FILTER_CELL}.{name} is not a kit resistor: {line}")
        lines += [f"{name} end_{key} 0 0 {' '.join(words[4:])}", f"iopen_{key} 0 end_{key} dc 0 ac 1"]
        commands += noise_commands(f"end_{key}", f"iopen_{key}", f"resistor_{key}")
    lines += ["", ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii", *commands, ".endc", ".end", ""]
    return "\n".join(lines)


def frequency_to_phase(white, flicker, reference_hz=1e6):
    """Phase spectrum S_phi(f) = S_f(f) / f^2 of a frequency noise S_f in Hz^2/Hz, one-sided.

    white is S_f's white density, flicker a list of (density at reference_hz, exponent)."""
    scale = (2 * math.pi) ** 2
    return phase_spectrum(white * scale, [(value * scale, exponent) for value, exponent in flicker], reference_hz)


def flicker_term(low, high):
    """(density at the reference frequency, exponent) of a flicker density read at LOW and REFERENCE."""
    if high <= 0 or low <= 0:
        return None
    return high, slope(low, high, NOISE_FREQUENCIES[LOW], NOISE_FREQUENCIES[REFERENCE])


def ring_spectrum(folder, responses, phases):
    """S_phi of the ring's own devices from the kicks' sensitivities and the held noise runs."""
    white, flicker = 0.0, []
    for number, node in enumerate(RING_NODES):
        sensitivity = isf_at([(phase, value) for index, phase, value, _ in responses if index == number], phases)
        density = np.zeros(len(phases))
        low, high = {}, {}
        for point in range(len(phases)):
            for device, (white_part, flicker_part) in read_noise(Path(folder) / f"ring_{point}_{node}.raw", {"xring"}).items():
                density[point] += white_part[REFERENCE]
                low.setdefault(device, np.zeros(len(phases)))[point] = flicker_part[LOW]
                high.setdefault(device, np.zeros(len(phases)))[point] = flicker_part[REFERENCE]
        rate, at_reference = combine(sensitivity, density, high)
        _, at_low = combine(sensitivity, density, low)
        white += rate
        flicker += [term for device in at_reference if (term := flicker_term(at_low[device], at_reference[device]))]
    return phase_spectrum(white, flicker, NOISE_FREQUENCIES[REFERENCE])


def device_sum(path, owners):
    """White density at REFERENCE and flicker terms of the devices of the given owners, added."""
    white, flicker = 0.0, []
    for white_part, flicker_part in read_noise(path, owners).values():
        white += float(white_part[REFERENCE])
        if term := flicker_term(float(flicker_part[LOW]), float(flicker_part[REFERENCE])):
            flicker.append(term)
    return white, flicker


def bias_spectrum(path):
    """S_phi of the V-to-I and bias_ref devices from the frequency deviation that their noise makes."""
    return frequency_to_phase(*device_sum(path, {"xv2i", "xbias"}), NOISE_FREQUENCIES[REFERENCE])


# The up branch is on for `share` of the reference cycle and the pump idles (offset on) for the
# rest; the reset interval with both branches on is left out. Noise that is slow beside the
# reference (flicker, and the white noise of the bias chain past its gate capacitance) reaches
# low offsets as the cycle mean of its amplitude, share * up + (1 - share) * idle, with the sign
# of each state's transfer, so bias noise that moves up and offset together cancels. Noise that
# stays white past the reference frequency adds as share * S_up + (1 - share) * S_idle. The
# fraction of each device's white density still there at FAST decides between the two.
def pump_spectrum(share, idle, up, signs):
    """Mean current noise into vctrl over the reference cycle (A^2/Hz).

    idle and up map each device to its (white, flicker) densities over NOISE_FREQUENCIES; signs
    maps a device to the sign of its transfer in (idle, up), or is missing it for incoherent sums."""
    if not 0 < share < 1:
        raise NoiseError(f"the up branch's share of the cycle is {share:.3f}, not between 0 and 1")
    zero = (np.zeros(len(NOISE_FREQUENCIES)), np.zeros(len(NOISE_FREQUENCIES)))
    white, flicker = 0.0, []
    for device in sorted(set(idle) | set(up)):
        (white_idle, flicker_idle), (white_up, flicker_up) = idle.get(device, zero), up.get(device, zero)
        weights = (1 - share, share)
        whites = (white_idle, white_up)
        fast = [float(np.clip(value[FAST] / value[REFERENCE], 0, 1)) if value[REFERENCE] > 0 else 1.0 for value in whites]
        if device in signs:
            sign = signs[device]
            white += sum(weight * part * value[REFERENCE] for weight, part, value in zip(weights, fast, whites))
            white += sum(weight * mark * math.sqrt(max(0.0, (1 - part) * value[REFERENCE]))
                         for weight, mark, part, value in zip(weights, sign, fast, whites)) ** 2
            low, high = (sum(weight * mark * math.sqrt(max(0.0, value[index]))
                             for weight, mark, value in zip(weights, sign, (flicker_idle, flicker_up))) ** 2
                         for index in (LOW, REFERENCE))
        else:
            white += sum(weight * value[REFERENCE] for weight, value in zip(weights, whites))
            low, high = (sum(weight * value[index] for weight, value in zip(weights, (flicker_idle, flicker_up)))
                         for index in (LOW, REFERENCE))
        if high > 0 and (term := flicker_term(low, high)):
            flicker.append(term)
    return Spectrum(white=((white, 0.0),), flicker=tuple(flicker), reference_hz=NOISE_FREQUENCIES[REFERENCE])


def resistor_spectrum(path, name):
    white, flicker = device_sum(path, {name})
    return Spectrum(white=((white, 0.0),), flicker=tuple(flicker), reference_hz=NOISE_FREQUENCIES[REFERENCE])


# THE ESTIMATE
SOURCES = ("ring", "bias", "pump", "r1", "r3")


@dataclass(frozen=True)
class NoiseSources:
    frequency_hz: float  # the ring's frequency at the lock point
    ring: Callable  # S_phi (rad^2/Hz, one-sided) of the free-running ring from its own devices
    bias: Callable  # S_phi of the free-running ring from the V-to-I and bias_ref devices
    pump: Callable  # current noise into vctrl in lock (A^2/Hz), averaged over the reference cycle
    r1: Callable  # R1's own noise voltage (V^2/Hz)
    r3: Callable  # R3's own noise voltage (V^2/Hz)
    origins: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)

    def describe(self) -> str:
        return "\n".join(f"{name}: {self.origins.get(name, 'not estimated')}" for name in SOURCES)


def cpu_seconds():
    """CPU time of this process and of the simulators it has run."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def read_kicks(folder):
    return spice.read_table(Path(folder) / "kicks", len(RING_NODES) + len(BIAS_NODES))


def ring_figures(header, netlist, cells, folder, vdd, band, vtune):
    """Frequency, slopes to vbn and vbp, kick responses and frozen points of the oscillator."""
    folder = Path(folder)
    planned, slopes = sensitivities(header, netlist, cells, folder / "sensitivity", vdd, band, vtune)
    period = 1 / planned
    runs = {}
    for name, charge in (("unkicked", 0.0), ("kicked", KICK_CHARGE)):
        spice.run(kick_deck(header, netlist, cells, vdd, band, vtune, period, charge), folder / name, "kicks")
        runs[name] = read_kicks(folder / name)
    time, waves = runs["unkicked"]
    osc = waves[len(RING_NODES) - 1]
    level = 0.5 * (np.max(osc) + np.min(osc))
    if np.ptp(osc) < 0.5 * vdd:
        raise NoiseError(f"the ring swings {np.ptp(osc):.3f} V at band {band} and {vtune:.3f} V, not oscillating")
    plan = kick_times(period)
    rising = edges.crossings(time, osc, level)
    rising = rising[(rising > (WARM_UP // 2) * period) & (rising < plan[0][1])]
    if rising.size < 3:
        raise NoiseError("too few oscillator cycles before the first kick for a frequency")
    hertz = (rising.size - 1) / (rising[-1] - rising[0])
    widest = np.max(np.diff(time[time > rising[0]]))
    if widest * hertz > 1.0001 / JITTER_STEPS:
        raise NoiseError(f"the kick run's step of {widest * 1e12:.2f} ps is over 1/{JITTER_STEPS} of a cycle")
    responses = kick_response((time, waves[:len(RING_NODES)]), (runs["kicked"][0], runs["kicked"][1][:len(RING_NODES)]),
                              plan, 1 / hertz, KICK_WIDTH * period, KICK_CHARGE, level)
    largest, spread = settled(responses, KICK_CHARGE, hertz)
    phases, voltages = frozen_points(time, waves, 1 / hertz, plan[0][1])
    figures = {"frequency_hz": hertz, "kvbn_hz_per_v": slopes["vbn"], "kvbp_hz_per_v": slopes["vbp"],
               "kick_step_max_fs": largest * 1e15, "kick_drift_max_fs": spread * 1e15}
    if "vr" in slopes:
        figures["kvr_hz_per_ua"] = slopes["vr"] * 1e-6
    return hertz, slopes, responses, phases, voltages, figures


def pump_figures(header, netlist, cells, folder, vdd, vtune):
    folder = Path(folder)
    expect = [f"pump_{state}_a" for state in PUMP_STATES]
    values = spice.run(pump_deck(header, netlist, cells, vdd, vtune), folder, "pump", expect).values
    idle, rise = values["pump_idle_a"], values["pump_up_a"]
    icp, offset = rise - idle, -idle
    if icp <= 0 or offset <= 0:
        raise NoiseError(f"the pump gives {icp * 1e6:.2f} uA up and {offset * 1e6:.2f} uA of offset")
    spectra = {state: read_noise(folder / f"pump_{state}.raw", {"xpump", "xbias"}) for state in ("idle", "up")}
    largest = max(float(white[REFERENCE] + flicker[REFERENCE]) for state in spectra.values() for white, flicker in state.values())
    devices = sorted({device for state in spectra.values() for device, (white, flicker) in state.items()
                      if device.startswith("m.") and white[REFERENCE] + flicker[REFERENCE] > 1e-4 * largest})
    values = spice.run(sign_deck(header, netlist, cells, vdd, vtune, devices), folder, "sign",
                       [f"sign_{state}_{index}" for state in ("idle", "up") for index in range(len(devices))]).values
    signs = {}
    for index, device in enumerate(devices):
        change = [values[f"sign_{state}_{index}"] - values[f"sign_{state}_base"] for state in ("idle", "up")]
        level = [float(sum(part[REFERENCE] for part in spectra[state][device])) if device in spectra[state] else 0.0
                 for state in ("idle", "up")]
        # A state whose current does not move carries none of the device's noise, so its sign is free.
        if all(value != 0 or level[state] <= 1e-2 * max(level) for state, value in enumerate(change)):
            signs[device] = tuple(float(np.sign(value)) or 1.0 for value in change)
    share = offset / icp
    figures = {"icp_up_ua": icp * 1e6, "offset_ua": offset * 1e6, "up_share": share, "signed_devices": len(signs)}
    return pump_spectrum(share, spectra["idle"], spectra["up"], signs), figures


def estimate(header, netlist, folder, corner, band, vtune) -> NoiseSources:
    """Every noise source of the loop at one corner, at the ring's lock point (band, vtune)."""
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise NoiseError(f"no file at {path}")
    cells = subcircuits(netlist)
    vdd = float(corner.vdd)
    started = cpu_seconds()

    # OSCILLATOR
    hertz, slopes, responses, phases, voltages, figures = ring_figures(header, netlist, cells, folder / "ring", vdd, band, vtune)
    spice.run(ring_noise_deck(header, netlist, cells, vdd, band, vtune, voltages), folder / "held", "held")
    ring_part = ring_spectrum(folder / "held", responses, phases)
    spice.run(bias_noise_deck(header, netlist, cells, vdd, band, vtune, voltages[0][:len(RING_NODES)], slopes),
              folder / "bias", "bias")
    bias_part = bias_spectrum(folder / "bias" / "bias.raw")

    # PUMP AND FILTER
    pump_part, pump_numbers = pump_figures(header, netlist, cells, folder / "pump", vdd, vtune)
    spice.run(resistor_deck(header, netlist, cells), folder / "filter", "filter")
    resistors = {key: resistor_spectrum(folder / "filter" / f"resistor_{key}.raw", name) for key, name in FILTER_RESISTORS.items()}

    figures.update(pump_numbers)
    figures["cpu_s"] = cpu_seconds() - started
    place = f"{corner.name}, band {band}, vtune {vtune:.4f} V"
    kicks = len(RING_NODES) * KICKS
    origins = {
        "ring": f"{kicks} kicks of {KICK_CHARGE * 1e15:g} fC against an unkicked run ({JITTER_STEPS} steps a cycle) for the "
                f"sensitivity of {', '.join(RING_NODES)}; .noise with the ring held at {len(phases)} points of its cycle; "
                f"schematic at {place}",
        "bias": f".noise of {V2I_CELL}{' and ' + BIAS_CELL if 'ibias' in need(cells, V2I_CELL)[0] else ''} on "
                f"{' and '.join(BIAS_NODES)} times the ring's slopes ({slopes['vbn'] / 1e9:.3f} and {slopes['vbp'] / 1e9:.3f} GHz/V, "
                f"from runs {OFFSET * 1e3:g} mV either side); schematic at {place}",
        "pump": f".noise into vctrl held at {vtune:.4f} V, idle and up, weighted by the up share "
                f"{pump_numbers['up_share']:.3f} (offset over icp), signs from threshold shifts; schematic at {corner.name}",
        "r1": f".noise of {FILTER_CELL}.{FILTER_RESISTORS['r1']} alone (res_high_po) at {corner.name}",
        "r3": f".noise of {FILTER_CELL}.{FILTER_RESISTORS['r3']} alone (res_high_po) at {corner.name}",
    }
    return NoiseSources(hertz, ring_part, bias_part, pump_part, resistors["r1"], resistors["r3"], origins, figures)
