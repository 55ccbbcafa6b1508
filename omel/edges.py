"""Edge times of sampled waveforms."""

import numpy as np


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value need the same length, two samples or more")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    above = value > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def frequency(time, value, level, skip=2):
    """Mean frequency over whole periods after the first few rising edges."""
    edges = crossings(time, value, level)
    if edges.size < skip + 3:
        raise ValueError(f"only {edges.size} rising edges, too few for a frequency")
    edges = edges[skip:]
    return (edges.size - 1) / (edges[-1] - edges[0])
