"""Lock figures of the closed loop: phase error per reference cycle, window means, supply power."""

import numpy as np

WINDOW = 25  # reference cycles a window
WINDOWS = 4  # windows judged at the end of the run


def phase_errors(reference, feedback, period):
    """Feedback edge minus the nearest reference edge, one value for each reference edge.

    A positive error means that the feedback edge lags. Reference edges with no feedback edge
    within half a period (the start and end of the run) are dropped, and so are feedback edges
    that pair with no reference edge.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if period <= 0:
        raise ValueError("the reference period must be positive")
    if reference.size < 2 or feedback.size < 2:
        raise ValueError("too few edges to pair")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise ValueError("edge times must rise")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    nearest = np.where(np.abs(feedback[index - 1] - reference) <= np.abs(feedback[index] - reference), index - 1, index)
    error = feedback[nearest] - reference
    keep = np.abs(error) < period / 2
    return reference[keep], error[keep]


def window_means(errors, window=WINDOW, windows=WINDOWS):
    """Means of the last `windows` windows of `window` reference cycles, oldest first."""
    errors = np.asarray(errors, float)
    if errors.size < window * windows:
        raise ValueError(f"{errors.size} reference cycles, fewer than {window * windows}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a phase error is not a number")
    return errors[errors.size - window * windows:].reshape(windows, window).mean(axis=1)


def lock_error(errors, window=WINDOW, windows=WINDOWS):
    """Largest departure of a window mean from the common mean of the last windows."""
    means = window_means(errors, window, windows)
    return float(np.max(np.abs(means - means.mean())))


def mean_power(time, current, vdd, start, stop):
    """Power drawn from a supply over [start, stop], from the current of the source that feeds it.

    ngspice gives a source's current as flowing into its positive node, so a supply that
    delivers power shows a negative current.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current need the same length, two samples or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("fewer than two samples in the power window")
    t, i = time[inside], current[inside]
    power = -vdd * np.trapezoid(i, t) / (t[-1] - t[0])
    if not np.isfinite(power) or power <= 0:
        raise ValueError(f"the supply delivers no power ({power:g} W)")
    return float(power)


def moving_mean(errors, span):
    """Mean of each run of `span` consecutive phase errors, which averages out the modulator's swing."""
    errors = np.asarray(errors, float)
    if span < 1 or errors.size < span:
        raise ValueError(f"{errors.size} phase errors, fewer than the span of {span}")
    sums = np.cumsum(np.concatenate(([0.0], errors)))
    return (sums[span:] - sums[:-span]) / span


def settling(times, errors, final, band):
    """First time after which the phase error stays within band of its final value, or None."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    outside = np.flatnonzero(np.abs(errors - final) > band)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        return None
    return float(times[outside[-1] + 1])


def division_lengths(oscillator, feedback):
    """Oscillator rising edges in each interval between consecutive feedback edges.

    The edge that ends a division comes a fixed delay before the feedback edge that it makes, so
    counting the edges in (f[k], f[k+1]] gives the length of the division between them. Intervals
    that the oscillator edges do not cover give -1.
    """
    oscillator, feedback = np.asarray(oscillator, float), np.asarray(feedback, float)
    if feedback.size < 2 or oscillator.size < 2:
        raise ValueError("too few edges to count divisions")
    if np.any(np.diff(oscillator) <= 0) or np.any(np.diff(feedback) <= 0):
        raise ValueError("edge times must rise")
    counts = np.diff(np.searchsorted(oscillator, feedback, side="right"))
    covered = (feedback[:-1] >= oscillator[0]) & (feedback[1:] <= oscillator[-1])
    return np.where(covered, counts, -1)


def align(lengths, ratios, first=0, offsets=range(-2, 5)):
    """Offset at which lengths[i] best matches ratios[i + offset] for i from first, and the mismatches there.

    Uncounted divisions (-1) are left out, and the smallest offset wins a tie.
    """
    lengths, ratios = np.asarray(lengths, int), np.asarray(ratios, int)
    best = None
    for offset in offsets:
        index = np.arange(max(first, -offset), lengths.size)
        index = index[(index + offset < ratios.size) & (lengths[index] >= 0)]
        if index.size == 0:
            continue
        mismatches = int(np.sum(lengths[index] != ratios[index + offset]))
        if best is None or mismatches < best[1]:
            best = (offset, mismatches, index.size)
    if best is None:
        raise ValueError(f"no counted division can be set against {ratios.size} ratios")
    return best


def correction_slope(errors, charges):
    """Charge into the filter per second of phase error, fitted over the cycles (a current, in A).

    A feedback edge that lags must pull the control voltage up, so a working loop gives a positive slope.
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size < 3:
        raise ValueError("the fit needs three or more cycles of phase error and charge")
    if np.ptp(errors) == 0:
        raise ValueError("the phase error does not vary, so the fit has no slope")
    return float(np.polyfit(errors, charges, 1)[0])
