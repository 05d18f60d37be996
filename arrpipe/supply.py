"""Mean currents and power from simulated supply waveforms."""

import numpy as np


def mean_current(time, current, start, stop):
    """Mean of current over [start, stop], trapezoidal, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("non-finite sample in the waveform")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not stop > start:
        raise ValueError("interval is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"interval {start:g}..{stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([np.interp([start], time, current), current[inside], np.interp([stop], time, current)])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def power(vdd, currents):
    """Power drawn from VDD, counting every reference's charge as drawn from VDD too.

    currents: mean currents (A) into the macro from the supply and from each reference;
    a reference that sinks charge still costs it from the supply of its buffer.
    """
    if vdd <= 0:
        raise ValueError("supply must be positive")
    return vdd * sum(abs(value) for value in currents)
