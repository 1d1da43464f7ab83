"""Waveform reading and edge measurements shared by the bench scripts."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no table")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number}: {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


def crossings(time, value, level, rising=True):
    """Times where value crosses level, interpolated linearly."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def digital_edges(time, value, low, high, rising=True):
    """Edges of a logic signal with hysteresis between low and high."""
    if not low < high:
        raise MeasureError("hysteresis levels out of order")
    state = None
    edges = []
    for index in range(len(value)):
        if value[index] >= high and state is not True:
            if state is False and rising:
                edges.append(_interpolate(time, value, index, (low + high) / 2))
            state = True
        elif value[index] <= low and state is not False:
            if state is True and not rising:
                edges.append(_interpolate(time, value, index, (low + high) / 2))
            state = False
    return np.array(edges)


def _interpolate(time, value, index, level):
    start = index
    while start > 0 and (value[start] - level) * (value[index] - level) > 0:
        start -= 1
    if start == index or value[index] == value[start]:
        return time[index]
    return time[start] + (level - value[start]) * (time[index] - time[start]) / (value[index] - value[start])


def sample(time, value, at):
    return np.interp(at, time, value)


def average(time, value, start, stop):
    if not start < stop:
        raise MeasureError("empty averaging window")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, value)
    return float(np.trapezoid(values, grid) / (stop - start))


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return f"{name} = {value:.6g}"
