"""Reading ngspice wrdata tables (wr_singlescale, wr_vecnames)."""

import numpy as np


def read(path):
    """Columns of a wrdata file by vector name; fails on a missing, empty or garbled file."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name.lower(): table[:, index] for index, name in enumerate(header)}


def sample(columns, name, times):
    """Values of a vector at given times, linearly interpolated."""
    if name not in columns:
        raise KeyError(f"vector {name} was not saved")
    time = columns["time"]
    times = np.asarray(times, dtype=float)
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise ValueError(f"{name}: sample time outside the simulated interval")
    return np.interp(times, time, columns[name])


def crossings(columns, name, level, rising):
    """Times where a vector crosses level in one direction."""
    time = columns["time"]
    value = columns[name] - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def nearest(edges, times, tolerance):
    """The edge nearest to each time; fails where none lies within tolerance."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.size == 0:
        raise ValueError("no edge found")
    index = np.abs(edges[None, :] - times[:, None]).argmin(axis=1)
    found = edges[index]
    if np.any(np.abs(found - times) > tolerance):
        missing = times[np.abs(found - times) > tolerance][0]
        raise ValueError(f"no edge within {tolerance:g} s of {missing:.4e} s")
    return found


def bits(columns, name, times, vdd):
    """Logic levels at given times; fails on a level between 30 and 70 % of the supply."""
    values = sample(columns, name, times)
    unsure = (values > 0.3 * vdd) & (values < 0.7 * vdd)
    if np.any(unsure):
        first = np.asarray(times)[unsure][0]
        raise ValueError(f"{name} is undecided ({values[unsure][0]:.3f} V) at {first:.4e} s")
    return (values > vdd / 2).astype(int)
