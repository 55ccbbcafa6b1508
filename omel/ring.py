"""Tuning curves of vco_v2i and vco_ring, and the band figures taken from them."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import edges, spice

VMID = 0.85
WINDOW = (0.45, 1.25)
# The ring's supply node vr runs near this share of vdd; the static operating point leaves it at vdd, where
# the ring runs about 4% fast, so runs that start from one set it here.
VR_SHARE = 0.75
BANDS = 32
BITS = 5
CURVE_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
COUNT_RESOLUTION = 0.0048  # 256-cycle count, each end moved up to one oscillator period by the modulator
COMMIT = 0.011  # ratio commit kept without a new band search
DRIFT = 0.02  # band drift over supply and temperature
CLOCK_LOAD = "20f"  # each of clk and clkb
DIVIDER_LOAD = "18f"  # clk_div: the first TSPC cell's input and its route
PUMP_LOAD = "w=4 l=4 m=32 mult=32"  # the pump's input units, xnb of charge_pump
THERMOMETER_TC = 0.01  # per kelvin, referred to 27 C
TEMPERATURE_TOLERANCE = 0.5

# STEP AND LENGTH OF A RUN
# Bounds on the frequency of a band over every corner, with margin. The fast bound sets the step
# (50 steps a cycle), the slow bound the length, so every run is checked against both afterwards.
FAST_HZ = 2.2e9
SLOW_HZ = 0.8e9
FAST_SPAN = 1.1  # band 31 runs at least this much slower than band 0
SLOW_SPAN = 1.6  # and at most this much
MAX_STEP = 20e-12
STEPS_PER_CYCLE = 50
CYCLES = 12
SKIP = 4  # cycles left for the bias and the open bank plates to settle
MAX_EXTRAPOLATION = 0.3  # volts past the simulated curve that a window end may be placed


class RingError(RuntimeError):
    pass


# DECKS
def band_speed(band, top, span):
    return top / (1 + span * band / (BANDS - 1))


def run_plan(band, window=None):
    """Largest step and stop time for one band; a window (start, span) in s runs to its end."""
    step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * band_speed(band, FAST_HZ, FAST_SPAN)))
    stop = CYCLES / band_speed(band, SLOW_HZ, SLOW_SPAN) if window is None else sum(window)
    return step, stop


def bits(band):
    if not 0 <= band < BANDS or band != int(band):
        raise RingError(f"band {band} is not a code from 0 to {BANDS - 1}")
    return [(band >> bit) & 1 for bit in range(BITS)]


def core_lines(supply="vdd_core", buffer_supply="vdd_buf", vtune="vtune", enable=None, bands=None, preset="0"):
    """SPICE lines of the oscillator core: bias_ref, vco_v2i, vco_ring and vco_buf with its loads.

    The ring's output is osc and the buffer's clk and clkb, each loaded as the divider loads it. The pump's
    input diode loads ibias_pump. enable defaults to the core supply; bands default to band4 ... band0.
    preset defaults to low, which leaves the bias filter in.
    """
    bands = bands or [f"band{bit}" for bit in reversed(range(BITS))]
    if len(bands) != BITS:
        raise RingError(f"the band bus needs {BITS} nets, not {len(bands)}")
    return [
        f"xbias {supply} 0 {enable or supply} ibias_pump ibias_vco bias_ref",
        f"xpump_load ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 {PUMP_LOAD}",
        f"xv2i {supply} 0 {vtune} ibias_vco {preset} vbn vbp vr vco_v2i",
        f"xring {supply} 0 vbn vbp vr {' '.join(bands)} osc vco_ring",
        f"xbuf {buffer_supply} 0 osc clk clkb clk_div vco_buf",
        f"cclk clk 0 {CLOCK_LOAD}",
        f"cclkb clkb 0 {CLOCK_LOAD}",
        f"cclk_div clk_div 0 {DIVIDER_LOAD}",
        "cw_ibias_vco ibias_vco 0 8f",
        "cw_ibias_pump ibias_pump 0 5f",
    ]


def deck(header, netlist, points, supply=None, temperature=None, window=None):
    """One ngspice deck that runs every (band, vtune) point in turn and writes its waveforms.

    supply and temperature, when given, override the corner's. A resistor with a known coefficient is
    written out with every point, so the temperature that each run used can be read back. A window
    (start, span) in s runs each point to the window's end.
    """
    level = "{vdd}" if supply is None else f"{supply:.4f}"
    buffer_in, integrator = ("{0.57 * vdd}", "{0.38 * vdd}") if supply is None else (f"{0.57 * supply:.4f}", f"{0.38 * supply:.4f}")
    lines = [
        "bias_ref, vco_v2i, vco_ring and a loaded vco_buf over bands and control voltages",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* SUPPLIES AND CONTROLS",
        f"vcore vdd_core 0 {level}",
        f"vbuf vdd_buf 0 {level}",
        f"vtune vtune 0 {VMID}",
    ]
    lines += [f"eband{bit} band{bit} 0 vdd_core 0 0" for bit in range(BITS)]  # gain 1 sets the bit
    lines += ["", "* OSCILLATOR AND LOADS", *core_lines()]
    lines += [
        "",
        "* THERMOMETER",
        f".model rthermo r(tc1={THERMOMETER_TC} tnom=27)",
        "rthermo thermo 0 rthermo r=1k",
        "ithermo 0 thermo 1m",
        "",
        "* Two stages start from set levels, so the ring leaves its balance point at once. The",
        "* buffer's input and duty integrator start near their own operating point, since under",
        "* ngbehavior=hsa ngspice finds none for the buffer's bias loop at ff and falls back to a",
        "* transient start of 5 to 10 minutes a point. A gmin of 1e-10 cured only some points,",
        "* and a low start on the input read 0.2% slow while the integrator settled.",
        f".ic v(xring.ph1)=0 v(xring.ph2)={level} v(xbuf.a)={buffer_in} v(xbuf.ctl)={integrator}",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
    ]
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")  # after the header's .temp, so this one holds
    for index, (band, vtune) in enumerate(points):
        step, stop = run_plan(band, window)
        lines += [f"alter eband{bit} gain = {on}" for bit, on in enumerate(bits(band))]
        lines += [
            f"alter vtune dc = {vtune:.4f}",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"wrdata point{index} v(osc) i(vcore) v(vdd_core) v(thermo)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def thermometer_celsius(volts):
    """Temperature from the thermometer resistor's voltage at 1 mA."""
    reading = float(np.mean(volts))
    if not math.isfinite(reading) or reading <= 0:
        raise RingError(f"the thermometer read {reading} V")
    return 27 + (reading - 1) / THERMOMETER_TC


# MEASUREMENT OF ONE WAVEFORM
def measure_point(time, osc, current, supply, band, vtune, start=None):
    """Frequency and core power of one run, from its settled cycles: after SKIP cycles, or after start (s)."""
    level = 0.5 * (np.max(osc) + np.min(osc))
    swing = np.max(osc) - np.min(osc)
    if swing < 0.5:
        raise RingError(f"band {band} at {vtune:.3f} V: osc swings {swing:.3f} V, not oscillating")
    rising = edges.crossings(time, osc, level)
    skip = SKIP if start is None else int(np.searchsorted(rising, start))
    if rising.size < skip + 4:
        raise RingError(f"band {band} at {vtune:.3f} V: {rising.size - skip} rising edges, too few for a frequency")
    hertz = edges.frequency(time, osc, level, skip=skip)
    largest = np.max(np.diff(time[time >= rising[skip]]))
    if largest * hertz > 1.0001 / STEPS_PER_CYCLE:
        raise RingError(f"band {band} at {vtune:.3f} V: step {largest * 1e12:.1f} ps is over 1/{STEPS_PER_CYCLE} "
                        f"of a {hertz / 1e6:.0f} MHz cycle")
    start, end = rising[skip], rising[-1]
    inside = (time >= start) & (time <= end)
    power = -np.trapezoid(current[inside] * supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return hertz, power


def run_points(header, netlist, folder, points, name="ring", supply=None, temperature=None, window=None):
    """Frequency (Hz), core power (W) and the temperature that ngspice used (C) at every (band, vtune) point.

    With a temperature given, a run that used another one is an error. With a window (start, span) in s,
    the frequency is read over the window alone."""
    points = [(band, float(vtune)) for band, vtune in points]
    if not points:
        raise RingError("no points to simulate")
    folder = Path(folder)
    for stale in folder.glob("point*"):  # a run that writes nothing must not leave an older waveform to read
        stale.unlink()
    spice.run(deck(header, netlist, points, supply, temperature, window), folder, name)
    results = {}
    for index, (band, vtune) in enumerate(points):
        time, (osc, current, level, thermo) = spice.read_table(folder / f"point{index}", 4)
        celsius = thermometer_celsius(thermo)
        if temperature is not None and abs(celsius - temperature) > TEMPERATURE_TOLERANCE:
            raise RingError(f"band {band} at {vtune:.3f} V ran at {celsius:.2f} C, not {temperature:g} C")
        if supply is not None and abs(float(np.mean(level)) - supply) > 1e-3:
            raise RingError(f"band {band} at {vtune:.3f} V ran from {np.mean(level):.4f} V, not {supply:g} V")
        start = None if window is None else window[0]
        results[(band, vtune)] = (*measure_point(time, osc, current, level, band, vtune, start), celsius)
    return results


def simulate(header, netlist, folder, points, name="ring", supply=None, temperature=None, window=None):
    """Frequency (Hz) and core power (W) at every (band, vtune) point."""
    found = run_points(header, netlist, folder, points, name, supply, temperature, window)
    return {point: (hertz, watts) for point, (hertz, watts, _) in found.items()}


def frequencies(header, netlist, folder, points, name="ring", window=None):
    """Frequency (Hz) at every (band, vtune) point, keyed by the point."""
    return {point: hertz for point, (hertz, _) in simulate(header, netlist, folder, points, name, window=window).items()}


# FIGURES OF A TUNING TABLE
def check_table(volts, table, least=2):
    """The table as arrays: one row per band (least or more), one column per control voltage, rising along each row."""
    volts = np.asarray(volts, float)
    table = np.asarray(table, float)
    if volts.ndim != 1 or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise RingError("control voltages must be two or more, rising")
    if table.ndim != 2 or table.shape[1] != volts.size or table.shape[0] < least:
        raise RingError(f"a tuning table needs {least} or more bands of {volts.size} frequencies, not shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise RingError("a tuning table holds a missing, infinite or non-positive frequency")
    if np.any(np.diff(table, axis=1) <= 0):
        band = int(np.flatnonzero(np.any(np.diff(table, axis=1) <= 0, axis=1))[0])
        raise RingError(f"band {band} does not rise with the control voltage")
    return volts, table


def band_overlaps(volts, table):
    """Overlap of each band with the next (slower) one, in percent of the narrower band's span."""
    volts, table = check_table(volts, table)
    low, high = table[:, 0], table[:, -1]
    span = high - low
    return 100 * (high[1:] - low[:-1]) / np.minimum(span[:-1], span[1:])


def smallest_overlap(volts, table):
    overlaps = band_overlaps(volts, table)
    worst = int(np.argmin(overlaps))
    return float(overlaps[worst]), worst


def curve_fit(volts, row):
    """Quadratic through three points of a band's tuning curve, or the nearest cubic through more."""
    return np.polynomial.Polynomial.fit(volts, row, deg=min(2 if len(volts) <= 3 else 3, len(volts) - 1))


def frequency_at(volts, row, vtune):
    return float(curve_fit(volts, row)(vtune))


def kvco_per_v(volts, row, vtune=VMID):
    """Kvco/f of one band at vtune, in 1/V."""
    fit = curve_fit(volts, row)
    return float(fit.deriv()(vtune) / fit(vtune))


def voltage_for(volts, row, hertz):
    """Control voltage at which a band's curve reaches hertz, extrapolated a little past its ends."""
    fit = curve_fit(volts, row)
    lowest, highest = volts[0] - MAX_EXTRAPOLATION, volts[-1] + MAX_EXTRAPOLATION
    grid = np.linspace(lowest, highest, 401)
    above = fit(grid) >= hertz
    crossings = np.flatnonzero(~above[:-1] & above[1:])  # rising through hertz only
    if crossings.size == 0:
        raise RingError(f"the curve does not reach {hertz / 1e6:.2f} MHz within {lowest:.2f} to {highest:.2f} V")
    roots = []
    for index in crossings:
        low, high = grid[index], grid[index + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if fit(middle) < hertz else (low, middle)
        roots.append(0.5 * (low + high))
    return float(min(roots, key=lambda root: abs(root - VMID)))


def half_steps(volts, table, vmid=VMID):
    """Half of each band's larger step to a neighbour at vmid, as a fraction of its own frequency."""
    volts, table = check_table(volts, table)
    centre = np.array([frequency_at(volts, row, vmid) for row in table])
    return np.array([max(abs(centre[other] / centre[band] - 1) for other in (band - 1, band + 1) if 0 <= other < len(table)) / 2
                     for band in range(len(table))])


def lock_windows(volts, table, vmid=VMID):
    """Each band's lock window in volts: vmid +/- (half its larger step, count, commit and drift) in frequency."""
    volts, table = check_table(volts, table)
    centre = np.array([frequency_at(volts, row, vmid) for row in table])
    windows = []
    for band, (row, step) in enumerate(zip(table, half_steps(volts, table, vmid))):
        half = step + COUNT_RESOLUTION + COMMIT + DRIFT
        try:
            windows.append((voltage_for(volts, row, centre[band] * (1 - half)),
                            voltage_for(volts, row, centre[band] * (1 + half))))
        except RingError as error:
            raise RingError(f"band {band} lock window: {error}") from None
    return windows


def kvco_range(volts, row, low, high, samples=41):
    """Lowest and highest Kvco/f (1/V) of one band between two control voltages."""
    if not low < high:
        raise RingError(f"an empty range of control voltage, {low:.3f} to {high:.3f} V")
    fit = curve_fit(volts, row)
    grid = np.linspace(low, high, samples)
    gain = fit.deriv()(grid) / fit(grid)
    return float(gain.min()), float(gain.max())


def largest_step(volts, table, vmid=VMID):
    """Largest frequency step between adjacent bands at vmid, as a fraction, and the faster band of it."""
    volts, table = check_table(volts, table)
    centre = np.array([frequency_at(volts, row, vmid) for row in table])
    steps = centre[:-1] / centre[1:] - 1
    worst = int(np.argmax(steps))
    return float(steps[worst]), worst


# BAND SEARCH
def search_band(measure, target_hz, bits=BITS):
    """The band kept by the search: successive approximation over the code, then one neighbour trial.

    measure(band) gives the frequency at vmid; a higher code is a lower frequency. Every code that the
    logic would try is measured once, in the logic's order."""
    seen = {}

    def at(band):
        if band not in seen:
            hertz = float(measure(band))
            if not math.isfinite(hertz) or hertz <= 0:
                raise RingError(f"band {band} measured {hertz} Hz")
            seen[band] = hertz
        return seen[band]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if at(trial) >= target_hz:
            code = trial
    neighbour = code + 1 if code + 1 < (1 << bits) else code - 1
    candidates = sorted({code, neighbour})
    return min(candidates, key=lambda band: (abs(at(band) - target_hz), band))


def choose_band(header, netlist, folder, target_hz, vmid=VMID):
    """Run the band search on transistors: each trial is its own simulation at vmid."""
    folder = Path(folder)
    return search_band(lambda band: frequencies(header, netlist, folder, [(band, vmid)], name=f"search_band{band}")[(band, vmid)],
                       target_hz)


# TUNING CURVES OF EVERY BAND
def tuning_table(header, netlist, folder, volts=CURVE_POINTS, jobs=1):
    """Frequencies of every band at every control voltage (Hz), and the core power (W) at every point."""
    points = [(band, vtune) for band in range(BANDS) for vtune in volts]
    shares = [points[index::jobs] for index in range(jobs)]
    with ThreadPoolExecutor(jobs) as pool:
        parts = list(pool.map(lambda index: simulate(header, netlist, Path(folder) / f"part{index}", shares[index]),
                              range(jobs)))
    results = {point: value for part in parts for point, value in part.items()}
    table = np.array([[results[(band, vtune)][0] for vtune in volts] for band in range(BANDS)])
    power = {point: watts for point, (_, watts) in results.items()}
    return np.asarray(volts, float), table, power


def plot_curves(volts, table, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)
    fine = np.linspace(volts[0], volts[-1], 41)
    for band, row in enumerate(table):
        axes.plot(fine, curve_fit(volts, row)(fine) / 1e6, color=pyplot.cm.viridis(band / (len(table) - 1)), linewidth=0.8)
        axes.plot(volts, row / 1e6, ".", color=pyplot.cm.viridis(band / (len(table) - 1)), markersize=3)
    axes.axhspan(850, 1150, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("vco_ring bands 0 (top) to 31")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
