"""Block figures that the loop model takes, each measured on transistors at the corner."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import edges, loop, model, ring, spice

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 10.3  # the loop bench's lock point
SMALL_CURRENT = 2.5e-6  # A, forced each way through R1 and R3
AC_POINTS = np.geomspace(100, 100e6, 61)
FIT_TOLERANCE = 0.05  # the pump loads vctrl with a little more than a capacitance near 5 MHz (3% at tt)
PRESET_STOP = 12e-6
PRESET_STARTS = (0.45, 1.25)  # V on every filter node when preset rises
EDGE = 100e-12
TABLE_VOLTS = tuple(np.round(np.linspace(0.45, 1.25, 9), 3))  # the ring's gain bends within the window, so nine points
ROUTE_LOADS = {  # routes of omel_pll on the nets the decks use
    "vctrl": "5f", "vtune": "3f", "up": "2f", "upb": "2f", "dn": "2f", "dnb": "2f", "ref": "10f", "fb": "15f",
}


class BlockError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temperature: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        except (KeyError, ValueError) as error:
            raise BlockError(f"the corner is not given: {error}") from None


# INSTANCES BY PORT NAME
def ports(netlist, cell):
    """Port names of a subcircuit in the netlist, in order."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            names = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                names.append(word)
            return names
    raise BlockError(f"{netlist} holds no subcircuit {cell}")


def instance(name, netlist, cell, **nodes):
    """An instance line that connects each port by name; a port left unconnected is an error."""
    names = ports(netlist, cell)
    if missing := [port for port in names if port not in nodes]:
        raise BlockError(f"{cell} has ports {', '.join(missing)} that the deck does not connect")
    return f"{name} {' '.join(nodes[port] for port in names)} {cell}"


def v2i(netlist, vtune, suffix="", bias=True, vr="vdd"):
    """The V-to-I on vtune. When it takes a bias input it is fed from ibias_vco, and from a bias_ref of
    its own where the deck has none. Its tuning current goes to vr, the supply unless a ring takes it."""
    lines = []
    if "ibias" in ports(netlist, "vco_v2i") and not bias:
        lines.append(instance(f"xbias_vco{suffix}", netlist, "bias_ref", vdd="vdd", vss="0", en="vdd",
                              ibias_pump=f"ibias_spare{suffix}", ibias_vco=f"ibias_vco{suffix}"))
    lines.append(instance(f"xv2i{suffix}", netlist, "vco_v2i", vdd="vdd", vss="0", vtune=vtune, vbn=f"vbn{suffix}",
                          vbp=f"vbp{suffix}", ibias=f"ibias_vco{suffix}", preset="0", vr=vr))
    return "\n".join(lines)


def bias_and_pump(netlist, enable):
    return "\n".join([
        instance("xbias", netlist, "bias_ref", vdd="vdd", vss="0", en="vdd", ibias_pump="ibias_pump", ibias_vco="ibias_vco"),
        instance("xpump", netlist, "charge_pump", vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", en=enable,
                 ibias="ibias_pump", vctrl="vctrl"),
    ])


def route_loads(*nets):
    return "\n".join(f"cw_{net} {net} 0 {ROUTE_LOADS[net]}" for net in nets)


# FILTER AND LEAKAGE
def filter_deck(header, netlist, corner, vctrl):
    vdd = corner.vdd
    return f"""loop filter with its pump, bias and V-to-I at {corner.name}, vctrl {vctrl:.4f} V
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vpreset preset 0 0
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{bias_and_pump(netlist, "en")}
{instance("xfilter", netlist, "loop_filter", vdd="vdd", vss="0", vctrl="vctrl", vtune="vtune", preset="preset")}
{v2i(netlist, "vtune")}
* route loads of the top level
{route_loads("vctrl", "vtune")}
vhold vctrl 0 dc {vctrl:.4f} ac 1
izero 0 xfilter.zero dc 0
itune 0 vtune dc 0
.control
set num_threads=1
op
alter izero dc = {SMALL_CURRENT}
op
let zero_plus = v(xfilter.zero) - v(vctrl)
print zero_plus
alter izero dc = {-SMALL_CURRENT}
op
let zero_minus = v(xfilter.zero) - v(vctrl)
print zero_minus
alter izero dc = 0
alter itune dc = {SMALL_CURRENT}
op
let tune_plus = v(vtune) - v(vctrl)
print tune_plus
alter itune dc = {-SMALL_CURRENT}
op
let tune_minus = v(vtune) - v(vctrl)
print tune_minus
alter itune dc = 0
ac dec 10 {AC_POINTS[0]:g} {AC_POINTS[-1]:g}
wrdata filter_ac.dat i(vhold) v(vtune)
alter ven dc = 0
op
let leak = i(vhold)
print leak
.endc
.end
"""


def fit_filter(hertz, admittance, tune, r1, r3):
    """C1, C2, C3 and the pump's output conductance from the admittance at vctrl and vtune/vctrl.

    R1 and R3 are known from DC. The R3 branch is taken out with the measured vtune, then
    Y = G0 + sC2 + sC1 / (1 + sR1C1) is fitted. Returns (c1, c2, c3, g0, misfit).
    """
    hertz, admittance, tune = (np.asarray(value) for value in (hertz, admittance, tune))
    if hertz.size < 10 or admittance.shape != hertz.shape or tune.shape != hertz.shape:
        raise BlockError("the filter's AC run has too few or mismatched points")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(tune))):
        raise BlockError("the filter's AC run holds a value that is not a number")
    omega = 2 * np.pi * hertz

    # THIRD POLE
    middle = (hertz >= 1e5) & (hertz <= 3e7)
    if middle.sum() < 3:
        raise BlockError("the filter's AC run does not cover 100 kHz to 30 MHz")
    c3 = float(np.median((1 / tune[middle]).imag / (omega[middle] * r3)))
    if not c3 > 0:
        raise BlockError(f"C3 came out {c3:.3g} F")

    # ZERO AND RIPPLE CAPACITORS
    rest = admittance - (1 - tune) / r3

    def residual(values):
        g0, c2, c1 = values * scale
        fitted = g0 + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)
        error = (fitted - rest) / np.abs(rest)
        return np.concatenate((error.real, error.imag))

    low = rest[0].imag / omega[0]
    high = rest[-1].imag / omega[-1]
    scale = np.array([1e-7, max(high, 1e-15), max(low, 1e-13)])
    fit = optimize.least_squares(residual, [1.0, 1.0, 1.0], bounds=([-10, 0, 0], [10, 10, 10]), x_scale="jac")
    g0, c2, c1 = fit.x * scale
    misfit = float(np.max(np.abs(residual(fit.x))))
    if misfit > FIT_TOLERANCE or not (c1 > 0 and c2 > 0):
        raise BlockError(f"the filter fit misses the measured admittance by {misfit:.1%} (C1 {c1:.3g}, C2 {c2:.3g} F)")
    return float(c1), float(c2), c3, float(g0), misfit


@dataclass
class FilterFigures:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    conductance: float  # S, the pump's output conductance at vctrl
    misfit: float
    leak: float  # A into vctrl with the pump tristated and the preset off


def filter_figures(header, netlist, folder, corner, vctrl):
    names = ("zero_plus", "zero_minus", "tune_plus", "tune_minus", "leak")
    figures = spice.run(filter_deck(header, netlist, corner, vctrl), folder, "filter", expect=names).values
    r1 = (figures["zero_plus"] - figures["zero_minus"]) / (2 * SMALL_CURRENT)
    r3 = (figures["tune_plus"] - figures["tune_minus"]) / (2 * SMALL_CURRENT)
    if not (r1 > 0 and r3 > 0):
        raise BlockError(f"R1 {r1:.4g} and R3 {r3:.4g} ohm must be positive")
    data = np.loadtxt(spice_file(folder, "filter_ac.dat"), ndmin=2)
    if data.shape[1] != 6:
        raise BlockError(f"filter_ac.dat holds {data.shape[1]} columns, not 6")
    hertz = data[:, 0]
    admittance = -(data[:, 1] + 1j * data[:, 2])  # the source's current flows out of the network
    c1, c2, c3, g0, misfit = fit_filter(hertz, admittance, data[:, 4] + 1j * data[:, 5], r1, r3)
    return FilterFigures(r1, c1, c2, r3, c3, g0, misfit, figures["leak"])


def spice_file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise BlockError(f"{path} was not written")
    return path


# DETECTOR
def pfd_deck(header, netlist, corner, vctrl, lag, periods=6, current=False):
    """Detector and pump on real edges; with current, the charge into vctrl is written as well."""
    vdd = corner.vdd
    first = 3e-9
    return f"""pfd with real edges and the pump as its load at {corner.name}, feedback {lag * 1e12:.0f} ps late
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} {first:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
rref ref_source ref_in 50
vfb_source fb_source 0 pulse(0 {vdd} {first + lag:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
rfb fb_source fb_in 50
{instance("xref", netlist, "ref_buffer", vdd="vdd", vss="0", **{"in": "ref_in"}, out="ref")}
{instance("xfb", netlist, "ref_buffer", vdd="vdd", vss="0", **{"in": "fb_in"}, out="fb")}
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
{instance("xpfd", netlist, "pfd", vdd="vdd", vss="0", ref="ref", fb="fb", rst="rst", up="up", upb="upb", dn="dn", dnb="dnb")}
{bias_and_pump(netlist, "vdd")}
vhold vctrl 0 {vctrl:.4f}
* route loads of the top level
{route_loads("up", "upb", "dn", "dnb", "ref", "fb")}
.control
set num_threads=1
option method=trap
tran 2p {first + periods * PERIOD:.4e} 0 5p
wrdata pfd.dat v(up) v(dn){" i(vhold)" if current else ""}
.endc
.end
"""


def pulse_widths(time, value, level, skip=1):
    """Width of each whole high pulse after the first `skip` ones."""
    rises = edges.crossings(time, value, level, rising=True)
    falls = edges.crossings(time, value, level, rising=False)
    widths = []
    for rise in rises[skip:]:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    if len(widths) < 3:
        raise BlockError(f"only {len(widths)} whole pulses after the first {skip}")
    return np.array(widths)


def detector_widths(time, up, dn, level, lag):
    """Reset width (the dn pulse, with the feedback `lag` late) and the up pulse width.

    Every dn pulse must have the same width, and the up pulse must exceed it by about the lag."""
    down = pulse_widths(time, dn, level)
    rise = pulse_widths(time, up, level)
    width, up_width = float(np.mean(down)), float(np.mean(rise))
    if np.ptp(down) > 0.05 * width or not 0 < width < PERIOD / 4:
        raise BlockError(f"the dn pulses are {np.min(down) * 1e12:.0f} to {np.max(down) * 1e12:.0f} ps, not one reset width")
    if abs(up_width - width - lag) > 0.2 * lag:
        raise BlockError(f"the up pulse ({up_width * 1e12:.0f} ps) is not the dn pulse ({width * 1e12:.0f} ps) plus the lag")
    return width, up_width


def reset_width(header, netlist, folder, corner, vctrl, lag=1.5e-9):
    """Time both detector outputs stay high after the later edge, and the up pulse width, in lock."""
    spice.run(pfd_deck(header, netlist, corner, vctrl, lag), folder, "pfd")
    time, (up, dn) = spice.read_table(spice_file(folder, "pfd.dat"), 2)
    return detector_widths(time, up, dn, corner.vdd / 2, lag)


# CHARGE OF THE PULSES
# In lock the pump delivers its charge in pulses of about 2 ns, and its switches and the current sources'
# own nodes take part of each pulse, so the charge per cycle is not quite the currents times the output
# widths. It is read with the feedback late by each lag, as in lock, and averaged over whole periods that
# begin half a period before a reference edge.
PULSE_LAGS = (1.2e-9, 1.6e-9, 2.0e-9)
PULSE_PERIODS = (4, 12)  # the first whole period averaged, and the run's length
PULSE_TOLERANCE = 0.05  # largest departure from the fitted line, as a share of the charge at the widest lag


@dataclass
class PulseFigures:
    charge: float  # C per cycle beyond the currents times the widths, at the lag of zero charge
    slope: float  # A, charge per cycle per second of lag
    zero: float  # s, the lag at which the detector and pump put no net charge on vctrl


def cycle_charges(time, current, first=3e-9, periods=PULSE_PERIODS):
    """Mean charge per period into vctrl from half a period before reference edge periods[0] to periods[1]."""
    start, stop = first + (periods[0] - 0.5) * PERIOD, first + (periods[1] - 0.5) * PERIOD
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 100 or time[-1] < stop:
        raise BlockError("the pulse run does not cover its averaging periods")
    return float(np.trapezoid(current[inside], time[inside]) / (periods[1] - periods[0]))


def fit_pulses(lags, charges, icp_up, icp_dn, offset, width):
    """The zero of the straight line through the charges per cycle, and the charge that the currents times
    the widths leave unexplained there: icp_up (zero + width) - icp_dn width - offset period."""
    lags, charges = np.asarray(lags, float), np.asarray(charges, float)
    slope, intercept = np.polyfit(lags, charges, 1)
    if not slope > 0:
        raise BlockError(f"the charge per cycle does not rise with the lag ({slope * 1e6:.3g} uA)")
    misfit = float(np.max(np.abs(charges - (slope * lags + intercept))))
    if misfit > PULSE_TOLERANCE * np.max(np.abs(charges)):
        raise BlockError(f"the charge per cycle leaves its line by {misfit * 1e15:.3f} fC")
    zero = -intercept / slope
    if not lags[0] - 1e-9 < zero < lags[-1] + 1e-9:
        raise BlockError(f"the detector and pump balance at {zero * 1e12:.0f} ps, far outside the lags run")
    return PulseFigures(float(-(icp_up * (zero + width) - icp_dn * width - offset * PERIOD)), float(slope), float(zero))


def pulse_figures(header, netlist, folder, corner, vctrl, pump, width):
    charges = []
    for index, lag in enumerate(PULSE_LAGS):
        name = f"pulses{index}"
        spice.run(pfd_deck(header, netlist, corner, vctrl, lag, PULSE_PERIODS[1], current=True), folder, name)
        time, (_, _, current) = spice.read_table(spice_file(folder, "pfd.dat"), 3)
        charges.append(cycle_charges(time, current))
    return fit_pulses(PULSE_LAGS, charges, pump["icp_up_ua"] * 1e-6, pump["icp_dn_ua"] * 1e-6, pump["offset_ua"] * 1e-6, width)


# PRESET
def preset_deck(header, netlist, corner):
    vdd = corner.vdd
    lines = [
        f"loop filter preset from {' and '.join(f'{start} V' for start in PRESET_STARTS)} at {corner.name}",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vpreset_source preset_source 0 pwl(0 0 1n 0 {1e-9 + EDGE:.4e} {vdd})",
        "rpreset preset_source preset 50",
    ]
    for index, start in enumerate(PRESET_STARTS):
        lines += [
            instance(f"xfilter{index}", netlist, "loop_filter", vdd="vdd", vss="0", vctrl=f"vctrl{index}", vtune=f"vtune{index}",
                     preset="preset"),
            v2i(netlist, f"vtune{index}", suffix=str(index), bias=False),
            f"cw_vctrl{index} vctrl{index} 0 {ROUTE_LOADS['vctrl']}",
            f"cw_vtune{index} vtune{index} 0 {ROUTE_LOADS['vtune']}",
            f".ic v(vctrl{index})={start} v(xfilter{index}.zero)={start} v(vtune{index})={start}",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1n {PRESET_STOP:.3e} 0 10n",
        "wrdata preset.dat " + " ".join(f"v(xfilter{index}.zero) v(xfilter{index}.vmid)" for index in range(len(PRESET_STARTS))),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def decay_time(time, value, final, start=1e-9):
    """Time constant of value's approach to final after start, fitted between 70% and 5% of the first departure."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    after = time >= start
    departure = np.abs(value[after] - final)
    if departure.size < 3 or departure[0] <= 0:
        raise BlockError("the preset run has no departure to fit")
    inside = (departure < 0.7 * departure[0]) & (departure > 0.05 * departure[0])
    if inside.sum() < 5:
        raise BlockError("the preset run does not settle within its length")
    slope = np.polyfit(time[after][inside], np.log(departure[inside]), 1)[0]
    if not slope < 0:
        raise BlockError("the preset does not pull the node towards its final value")
    return float(-1 / slope)


def preset_figures(header, netlist, folder, corner):
    """The preset's time constant (the slower start) and vmid at its end."""
    spice.run(preset_deck(header, netlist, corner), folder, "preset")
    time, columns = spice.read_table(spice_file(folder, "preset.dat"), 2 * len(PRESET_STARTS))
    constants, finals = [], []
    for index in range(len(PRESET_STARTS)):
        zero, vmid = columns[2 * index], columns[2 * index + 1]
        final = float(vmid[-1])
        if abs(zero[-1] - final) > 2e-3:
            raise BlockError(f"the zero node ends {1e3 * (zero[-1] - final):.1f} mV from vmid after {PRESET_STOP * 1e6:.0f} us")
        constants.append(decay_time(time, zero, final))
        finals.append(final)
    return max(constants), float(np.mean(finals))


# TUNING PATH
POLE_SPAN = (0.5e6, 2e6)  # Hz, around the crossover, where the delay is read
DELAY_TOLERANCE = 0.5e-9  # s, a lead this small is read as no delay
OSC_LOAD = "10f"  # vco_buf's input on osc


def tune_pole_deck(header, netlist, corner, band, vtune):
    """AC run from vtune to the tuning current, read in a zero-volt source between the V-to-I's vr and the
    ring's vr with the ring at its balance point."""
    vdd = corner.vdd
    bits = ring.bits(band)
    return f"""vtune to the tuning current into the ring's vr through vco_v2i at {corner.name}, band {band}, vtune {vtune:.4f} V
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vring vdd vdd_ring 0
vtune vtune 0 dc {vtune:.4f} ac 1
{chr(10).join(f"vband{bit} band{bit} 0 {vdd if on else 0}" for bit, on in enumerate(bits))}
{instance("xbias", netlist, "bias_ref", vdd="vdd", vss="0", en="vdd", ibias_pump="ibias_pump", ibias_vco="ibias_vco")}
xpump_load ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 {ring.PUMP_LOAD}
{v2i(netlist, "vtune", vr="vr_v2i")}
vsense vr_v2i vr 0
{instance("xring", netlist, "vco_ring", vdd="vdd_ring", vss="0", vbn="vbn", vbp="vbp", vr="vr", band4="band4",
          band3="band3", band2="band2", band1="band1", band0="band0", osc="osc")}
* vco_buf is left out, because at ff ngspice finds no operating point for its duty loop and the
* ring's balance point does not need it. Its input stands in as a capacitance.
cosc osc 0 {OSC_LOAD}
cw_ibias_vco ibias_vco 0 8f
{route_loads("vtune")}
.control
set num_threads=1
op
let ring_ua = i(vring) * 1e6
let tune_ua = i(vsense) * 1e6
print ring_ua tune_ua
ac dec 20 1e4 1e9
wrdata tune_ac.dat i(vsense)
.endc
.end
"""


def pole_from_response(hertz, response, span=POLE_SPAN):
    """The tuning path as a real pole and an excess delay: (pole Hz, delay s, 3 dB frequency Hz).

    Where the magnitude falls through 5 to 25% before it rises again, the pole is read from those points.
    Otherwise the pole is the single pole that lags 45 degrees where the path does. The delay is the phase lag
    near the crossover (span) that the pole leaves unexplained. The response is taken relative to its value at
    the lowest frequency, real and of that value's sign, so the lag already there counts and the sign does not
    matter. The 3 dB frequency is infinite when the magnitude never falls that far.
    """
    hertz, response = np.asarray(hertz, float), np.asarray(response, complex)
    if hertz.size < 10 or response.shape != hertz.shape or not np.all(np.isfinite(response)) or response[0].real == 0:
        raise BlockError("the tuning path's AC run has too few points or a value that is not a number")
    if not (hertz[0] <= span[0] / 10 and hertz[-1] >= span[1] * 10):
        raise BlockError("the tuning path's AC run does not reach a decade either side of the crossover")
    relative = response / (np.sign(response[0].real) * abs(response[0]))
    lag = -np.unwrap(np.angle(relative))
    inside = (hertz >= span[0]) & (hertz <= span[1])
    if inside.sum() < 3 or not np.all(lag[inside] > 0):
        raise BlockError("the tuning path shows no phase lag near the crossover")

    # POLE FROM THE MAGNITUDE
    size = np.abs(relative)
    through = np.flatnonzero(size <= 0.75)
    by_magnitude = through.size > 0
    if by_magnitude:
        falling = (size < 0.95) & (size > 0.75) & (hertz > span[0]) & (np.arange(hertz.size) < through[0])
        if falling.sum() < 2:
            raise BlockError("the tuning path's magnitude does not fall through 5 to 25% above the crossover")
        pole = float(np.median(hertz[falling] / np.sqrt(1 / size[falling] ** 2 - 1)))

    # POLE FROM THE PHASE
    # The resistor's own capacitance in the V-to-I lifts the magnitude again above the pole, so there the
    # 45 degree point is taken instead. That pole lags more near the crossover than the path does, which
    # leaves a small negative rest; it is read as no delay rather than as a lead.
    else:
        beyond = np.flatnonzero((lag >= np.pi / 4) & (hertz > span[1]))
        if beyond.size == 0 or beyond[0] == 0:
            raise BlockError("the tuning path neither falls through 5 to 25% nor lags 45 degrees within the AC run")
        index = beyond[0]
        share = (np.pi / 4 - lag[index - 1]) / (lag[index] - lag[index - 1])
        pole = float(10 ** np.interp(share, (0, 1), np.log10(hertz[index - 1:index + 1])))

    # DELAY FROM THE REST OF THE PHASE
    rest = (lag[inside] - np.arctan(hertz[inside] / pole)) / (2 * np.pi * hertz[inside])
    delay = float(np.median(rest))
    if by_magnitude and delay < -DELAY_TOLERANCE:
        raise BlockError(f"the tuning path leads its pole by {-delay * 1e9:.2f} ns near the crossover")
    delay = max(delay, 0.0)

    below = np.flatnonzero(size < 1 / np.sqrt(2))
    if below.size == 0:
        return pole, delay, math.inf
    if below[0] == 0:
        raise BlockError("the tuning path is already 3 dB down at the start of the AC run")
    first = below[0]
    levels = np.log(size[first - 1:first + 1])
    corner = float(np.exp(np.interp(np.log(1 / np.sqrt(2)), levels[::-1], np.log(hertz[first - 1:first + 1])[::-1])))
    return pole, delay, corner


@dataclass
class TunePole:
    hertz: float  # the real pole, from the magnitude or the 45 degree point
    delay: float  # s, the phase lag near the crossover that the pole leaves
    corner_hz: float  # the response's 3 dB frequency, infinite when it never falls that far
    ring_current: float  # A at the operating point


def tune_pole(header, netlist, folder, corner, band, vtune):
    figures = spice.run(tune_pole_deck(header, netlist, corner, band, vtune), folder, "tune_pole", expect=("ring_ua",)).values
    data = np.loadtxt(spice_file(folder, "tune_ac.dat"), ndmin=2)
    if data.shape[1] != 3:
        raise BlockError(f"tune_ac.dat holds {data.shape[1]} columns, not 3")
    pole, delay, corner_hz = pole_from_response(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return TunePole(pole, delay, corner_hz, figures["ring_ua"] * 1e-6)


# ALL BLOCKS
@dataclass
class Blocks:
    parameters: model.LoopParameters
    point: model.LockPoint  # at RATIO, as the loop bench chooses it
    pump: dict  # uA figures of omel.loop.pump_figures
    filter: FilterFigures
    up_width: float  # s, the up pulse with the feedback 1.5 ns late
    pole: TunePole
    pulses: PulseFigures


def measure(header, netlist, folder, corner, ratio=RATIO, jobs=1):
    """Every figure the loop model takes, from the corner's transistors; none is reused from another run."""
    folder = Path(folder)
    volts, table, _ = ring.tuning_table(header, netlist, folder / "ring", volts=TABLE_VOLTS, jobs=jobs)

    # Lock point as band search finds it, from the table's values at vmid
    target = ratio * REFERENCE_HZ
    curves = [model.band_curve(volts, row) for row in table]
    band = ring.search_band(lambda code: float(curves[code](ring.VMID)), target)
    try:
        vlock = model.voltage_for(curves[band], target, ring.VMID)
    except model.ModelError as error:
        raise BlockError(f"band {band}: {error}") from None
    if not ring.WINDOW[0] <= vlock <= ring.WINDOW[1]:
        raise BlockError(f"band {band} needs {vlock:.3f} V for {target / 1e6:.1f} MHz, outside the control window")
    pole = tune_pole(header, netlist, folder, corner, band, vlock)
    parameters, pump, filtered, up_width, pulses = loop_figures(header, netlist, folder, corner, volts, table,
                                                                tuple(range(ring.BANDS)), vlock, pole)
    point = model.LockPoint(ratio, band, vlock, target, float(parameters.gain(band, vlock)))
    return Blocks(parameters, point, pump, filtered, up_width, pole, pulses)


def measure_band(header, netlist, folder, corner, band, vlock):
    """The loop model's figures with the tuning table of one band only, for a run that stays in that band."""
    folder = Path(folder)
    points = [(band, vtune) for vtune in TABLE_VOLTS]
    found = ring.frequencies(header, netlist, folder / "ring", points, name="band")
    table = [[found[point] for point in points]]
    pole = tune_pole(header, netlist, folder, corner, band, vlock)
    return loop_figures(header, netlist, folder, corner, TABLE_VOLTS, table, (band,), vlock, pole)[0]


def loop_figures(header, netlist, folder, corner, volts, table, bands, vlock, pole=None):
    """Pump, filter, detector and preset figures at the lock voltage, and the model's parameters with the table."""
    pump = loop.pump_currents(header, netlist, folder, loop.Corner(corner.name, corner.vdd), vlock)
    filtered = filter_figures(header, netlist, folder, corner, vlock)
    width, up_width = reset_width(header, netlist, folder, corner, vlock)
    pulses = pulse_figures(header, netlist, folder, corner, vlock, pump, width)
    tau, vmid = preset_figures(header, netlist, folder, corner)
    parameters = model.LoopParameters(
        corner=corner.name, vdd=corner.vdd, temperature=corner.temperature,
        icp_up=pump["icp_up_ua"] * 1e-6, icp_dn=pump["icp_dn_ua"] * 1e-6, offset=pump["offset_ua"] * 1e-6,
        leak=filtered.leak, reset_width=width,
        r1=filtered.r1, c1=filtered.c1, c2=filtered.c2, r3=filtered.r3, c3=filtered.c3,
        preset_tau=tau, volts=tuple(volts), table=tuple(map(tuple, table)), vmid=vmid, reference_hz=REFERENCE_HZ,
        bands=tuple(bands), tune_pole=pole.hertz if pole else math.inf, tune_delay=pole.delay if pole else 0.0,
        pulse_charge=pulses.charge)
    return parameters, pump, filtered, up_width, pulses
