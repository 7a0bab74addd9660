"""Waveform tables written by ngspice wrdata"""

import math

import numpy as np


class WaveformError(Exception):
    """A waveform table that cannot be measured."""


def load_table(path, required):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into {name: array}.

    Every name in required must be present, every value a finite number,
    and time must rise strictly.
    """
    table = read_columns(path, required, least_rows=2)
    if np.any(np.diff(table["time"]) <= 0):
        raise WaveformError(f"{path}: time does not rise strictly")
    return table


def read_columns(path, required, least_rows=1):
    """Read a wrdata table into {name: array}, with every value finite."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 1 + least_rows:
        raise WaveformError(f"{path} holds {max(len(lines) - 1, 0)} rows, {least_rows} needed")

    names = [normalise(name) for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in table]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return table


def normalise(name):
    """Turn 'v(xcore.eao)' and 'V(XCORE.EAO)' into 'xcore.eao'."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(value):
    """Mid-level of a logic signal, or None where it never switches."""
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 0.3:
        return None
    return 0.5 * (low + high)


def at(time, value, instant):
    """Value at an instant, linearly interpolated."""
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"instant {instant:.4g} s lies outside the run")
    return float(np.interp(instant, time, value))


def window(time, value, start, stop):
    """Samples within [start, stop], with both ends interpolated in."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)]))
    return times, values


def average(time, value, start, stop):
    """Time average over [start, stop]."""
    times, values = window(time, value, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def integral(time, value, start, stop):
    """Time integral over [start, stop]."""
    times, values = window(time, value, start, stop)
    return float(np.trapezoid(values, times))
