# ==============================================================================
# waveform.py -- ngspice wrdata tables and edge times
# ==============================================================================

import math

import numpy as np


class WaveformError(ValueError):
    """A table that is missing, truncated or garbled."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_wrdata(path, names, t_stop):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Every name must be a column, every row must hold one number a column, time
    must not decrease, and the table must reach t_stop (a run cut short fails).
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path} holds {len(lines)} lines, too few for a run")

    header = lines[0]
    width = len(header)
    columns = {}
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: value is not finite")
        rows.append(values)
    table = np.array(rows)

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    if time[-1] < t_stop * (1 - 1e-6):
        raise WaveformError(f"{path} ends at {time[-1]:.4g} s, before {t_stop:.4g} s")

    lookup = {name.lower(): index for index, name in enumerate(header)}
    columns["time"] = time
    for name in names:
        key = name.lower()
        if key not in lookup:
            raise WaveformError(f"{path} has no column {name}")
        columns[name] = table[:, lookup[key]]
    return columns


# ------------------------------------------------------------------------------
# Edges and values
# ------------------------------------------------------------------------------
def crossings(time, value, level, direction, after=None, before=None):
    """Times at which value crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 (rising) or -1 (falling)")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if after is not None:
        times = times[times > after]
    if before is not None:
        times = times[times < before]
    return times


def first_crossing(time, value, level, direction, after=None, before=None, what="edge"):
    times = crossings(time, value, level, direction, after, before)
    if times.size == 0:
        raise WaveformError(f"no {what} found")
    return float(times[0])


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise WaveformError(f"{at:.4g} s lies outside the table")
    return float(np.interp(at, time, value))
