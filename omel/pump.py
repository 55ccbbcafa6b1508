"""Reference spur, pump currents and off leakage of the detector, pump and filter."""

import math

import numpy as np

REFERENCE_HZ = 100e6
QUADRATURE_DB = 20 * math.log10(2)  # the divide-by-two halves the phase deviation
WHOLE_CYCLE_SLACK = 1e-3  # cycles a record may run over or short of a whole count
STEADY_SLACK = 0.02  # share by which the two halves of a record may disagree on a harmonic
STEADY_FLOOR = 1e-6  # volts; below this the halves are taken to agree


class PumpError(RuntimeError):
    pass


# RIPPLE
def whole_cycles(time, value, frequency):
    """Check a record and return it as arrays, with its count of whole cycles."""
    if time is None or value is None:
        raise PumpError("no record")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise PumpError("time and value need the same length, three samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise PumpError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise PumpError("time must rise from sample to sample")
    if frequency <= 0:
        raise PumpError("the frequency must be positive")
    span = (time[-1] - time[0]) * frequency
    cycles = round(span)
    if cycles < 1 or abs(span - cycles) > WHOLE_CYCLE_SLACK:
        raise PumpError(f"the record spans {span:.4f} cycles, not a whole count of one or more")
    return time, value, cycles


def _cycle_mean(time, value, start, stop):
    """Mean over [start, stop] by the trapezoid rule, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(v, t) / (stop - start)


def harmonic(time, value, frequency, order=1):
    """Amplitude (V) of the order-th harmonic of frequency in a record of whole cycles."""
    time, value, cycles = whole_cycles(time, value, frequency)
    if order < 1 or order != int(order):
        raise PumpError(f"harmonic order {order} is not a whole number of one or more")
    period = (time[-1] - time[0]) / cycles
    phase = np.exp(-2j * np.pi * order * (time - time[0]) / period)
    return float(abs(2 * np.trapezoid(value * phase, time) / (time[-1] - time[0])))


def check_drift(drift, amplitude, order=1, share=0.01):
    """Refuse a harmonic that a steady drift (volts a cycle) moves by more than share of it.

    A ramp of d volts a cycle adds d / (pi x order) to the order-th harmonic over any count of
    whole cycles. The drift is checked rather than taken out, because any estimate of it from
    the record also picks up ripple at frequencies other than the harmonics.
    """
    if not (math.isfinite(drift) and math.isfinite(amplitude)) or amplitude <= 0:
        raise PumpError(f"no drift check for a drift of {drift} V and an amplitude of {amplitude} V")
    if abs(drift) / (math.pi * order) > share * amplitude:
        raise PumpError(f"vctrl drifts {drift * 1e6:.3f} uV a cycle, which moves harmonic {order} "
                        f"({amplitude * 1e6:.2f} uV) by more than {share:.0%}")


def steady_harmonic(time, value, frequency, order=1):
    """harmonic() over the record, after checking that its two halves give the same amplitude."""
    time, value, cycles = whole_cycles(time, value, frequency)
    if cycles < 4 or cycles % 2:
        raise PumpError(f"a steady-state check needs an even count of four cycles or more, not {cycles}")
    middle = time[0] + (time[-1] - time[0]) / 2
    halves = []
    for low, high in ((time[0], middle), (middle, time[-1])):
        inside = (time > low) & (time < high)
        t = np.concatenate(([low], time[inside], [high]))
        v = np.concatenate(([np.interp(low, time, value)], value[inside], [np.interp(high, time, value)]))
        halves.append(harmonic(t, v, frequency, order))
    if abs(halves[0] - halves[1]) > max(STEADY_SLACK * max(halves), STEADY_FLOOR):
        raise PumpError(f"harmonic {order} is {halves[0] * 1e3:.4f} mV in the first half of the record and "
                        f"{halves[1] * 1e3:.4f} mV in the second, so the run is not in its periodic steady state")
    return harmonic(time, value, frequency, order)


def spur_dbc(kvco_hz_per_v, amplitude_v, frequency, order=1):
    """Sideband at order x frequency from the oscillator, for a tuning ripple of that amplitude."""
    if not kvco_hz_per_v > 0:
        raise PumpError(f"Kvco {kvco_hz_per_v} Hz/V is not positive")
    if not amplitude_v > 0:
        raise PumpError(f"ripple amplitude {amplitude_v} V is not positive")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * order * frequency))


# NET CHARGE AND THE LEAD
def drift_per_cycle(time, value, start, period, count):
    """Slope of the cycle means of value over count cycles from start, in volts a cycle."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if count < 3:
        raise PumpError("a drift needs three cycles or more")
    if time.size < 2 or start < time[0] or start + count * period > time[-1] * (1 + 1e-12):
        raise PumpError(f"the record does not cover {count} cycles from {start * 1e9:.3f} ns")
    means = [_cycle_mean(time, value, start + index * period, start + (index + 1) * period) for index in range(count)]
    return float(np.polyfit(np.arange(count), means, 1)[0])


def find_lead(measure, first, second, tolerance, limit=6):
    """The feedback lag at which measure(lead), the drift of vctrl a cycle, is zero.

    The drift rises with the lag, because a longer up pulse brings more charge. A secant search
    stops when the next step is under tolerance. It returns the lead, its drift and every
    (lead, drift) tried. A falling or flat drift, or no convergence in limit runs, raises.
    """
    if first == second or tolerance <= 0 or limit < 2:
        raise PumpError("the lead search needs two different starting leads, a tolerance and two runs or more")
    tried = [(first, measure(first)), (second, measure(second))]
    while True:
        (lead_a, drift_a), (lead_b, drift_b) = tried[-2], tried[-1]
        if not (math.isfinite(drift_a) and math.isfinite(drift_b)):
            raise PumpError(f"the drift is not a number at a lead of {lead_b * 1e12:.1f} ps")
        slope = (drift_b - drift_a) / (lead_b - lead_a)
        if not slope > 0:
            raise PumpError(f"the drift does not rise with the lead ({lead_a * 1e12:.1f} ps: {drift_a:.3e} V, "
                            f"{lead_b * 1e12:.1f} ps: {drift_b:.3e} V), so a longer up pulse brings no more charge")
        step = -drift_b / slope
        if abs(step) < tolerance:
            return lead_b, drift_b, tried
        if len(tried) >= limit:
            raise PumpError(f"the lead search did not settle in {limit} runs: {tried}")
        lead = lead_b + step
        tried.append((lead, measure(lead)))


def edge_lag(reference, feedback, period):
    """Mean time by which each feedback edge trails the reference edge before it."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 1 or feedback.size < 1:
        raise PumpError("no edges to pair")
    lags = []
    for edge in reference:
        after = feedback[(feedback >= edge) & (feedback < edge + period / 2)]
        if after.size:
            lags.append(after[0] - edge)
    if len(lags) < reference.size:
        raise PumpError(f"{reference.size - len(lags)} of {reference.size} reference edges have no feedback edge "
                        "within half a period after them")
    return float(np.mean(lags))


# PUMP CURRENTS
def pump_currents(idle, rise, fall):
    """Up, down and offset currents (A) from the current into vctrl with the pump idle, up and down.

    A current into vctrl is positive, so the sinking offset makes the idle current negative.
    """
    idle, rise, fall = (np.asarray(value, float) for value in (idle, rise, fall))
    if not idle.shape == rise.shape == fall.shape or idle.size == 0:
        raise PumpError("the idle, up and down records differ in length or are empty")
    up, down, offset = rise - idle, idle - fall, -idle
    for name, value in (("up", up), ("down", down), ("offset", offset)):
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise PumpError(f"the {name} current is not positive everywhere: {value}")
    return up, down, offset


def worst(values):
    """The value of largest magnitude and its index."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PumpError("no values, or one that is not a number")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def mismatch_pct(up, down):
    """Up minus down as a share of their mean, in percent, at each point."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    return 200 * (up - down) / (up + down)


def leakage_at(volts, currents, target, slack=1e-6):
    """Current into vctrl (A, signed) at the held voltage target, from a record over vctrl."""
    volts, currents = np.asarray(volts, float), np.asarray(currents, float)
    if volts.shape != currents.shape or volts.size == 0:
        raise PumpError("voltages and currents differ in length or are empty")
    found = np.flatnonzero(np.abs(volts - target) <= slack)
    if found.size != 1:
        raise PumpError(f"vctrl was held at {target:.3f} V {found.size} times, not once")
    value = float(currents[found[0]])
    if not math.isfinite(value):
        raise PumpError(f"the leakage at {target:.3f} V is not a number")
    return value
