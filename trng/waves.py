"""Edges and samples of transient waveforms"""

from pathlib import Path

import numpy as np


def load(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path} is not a table of numbers: {error}") from None
    header = [name.lower() for name in header]
    if not header or data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path} has {data.shape[1] if data.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} holds a non-number or time running back")
    columns = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in header:
            raise ValueError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(key)]
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, upward or downward, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be one-dimensional and alike")
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def sample(time, value, instants):
    """Values at the given instants, by linear interpolation."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def first_after(times, start):
    """The first time after start, or an error naming it."""
    later = np.asarray(times)[np.asarray(times) > start]
    if not later.size:
        raise ValueError(f"no edge after {start * 1e9:.1f} ns")
    return float(later[0])


def between(times, start, stop):
    times = np.asarray(times)
    return times[(times > start) & (times < stop)]


def transitions(bits):
    """Changes between successive bits."""
    bits = np.asarray(bits)
    return int(np.count_nonzero(bits[1:] != bits[:-1]))


def phase_step(period, ring_period):
    """Distance of period / ring_period from the nearest whole number: the sampled phase moves this much each period."""
    if not (period > 0 and ring_period > 0):
        raise ValueError(f"periods must be positive, not {period} and {ring_period}")
    ratio = period / ring_period
    return float(abs(ratio - round(ratio)))
