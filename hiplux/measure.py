"""Waveform measurements shared by the harvester benches."""

import numpy as np


# Every VAUX-powered logic output is read here, whatever the rail
LOGIC_HIGH = 0.7


class MeasurementError(ValueError):
    pass


def load_columns(path, names, rising=True):
    """Read an ngspice wrdata file written as time/value pairs, one pair per name.

    The scale (time, or a DC sweep's source) must rise unless rising is false.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasurementError(f"cannot read {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    time = data[:, 0]
    if rising and np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def sweep(inputs, outputs):
    """Two matching one-dimensional arrays of finite values, as float arrays; else raises."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 2:
        raise MeasurementError(f"a sweep needs matching arrays, got {inputs.shape} and {outputs.shape}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("the sweep holds non-finite values")
    return inputs, outputs


def window(time, values, start, stop):
    if not start < stop:
        raise MeasurementError(f"empty window {start}..{stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start}..{stop} outside {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return t, v


def average(time, values, start, stop):
    t, v = window(time, values, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def peak_to_peak(time, values, start, stop):
    _, v = window(time, values, start, stop)
    return float(v.max() - v.min())


def minimum(time, values, start, stop):
    _, v = window(time, values, start, stop)
    return float(v.min())


def maximum(time, values, start, stop):
    _, v = window(time, values, start, stop)
    return float(v.max())


def crossings(time, values, level, edge="rise"):
    """Times where values cross level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty(time, values, level, start, stop):
    """Share of the window during which values are above level."""
    t, v = window(time, values, start, stop)
    return average(t, (v > level).astype(float), start, stop)


def edges(time, values, level):
    """Number of crossings of level in either direction."""
    return len(crossings(time, values, level, "rise")) + len(crossings(time, values, level, "fall"))


def first_together(time, conditions):
    """First time at which every (values, level) pair is at or above its level.

    The time is interpolated on the last condition to come true. None when they never
    hold together.
    """
    held = [np.asarray(values) >= level for values, level in conditions]
    together = np.logical_and.reduce(held)
    index = np.nonzero(together)[0]
    if len(index) == 0:
        return None
    first = index[0]
    if first == 0:
        return float(time[0])
    times = []
    for (values, level), holds in zip(conditions, held):
        if not holds[first - 1]:
            v0, v1 = values[first - 1], values[first]
            times.append(time[first - 1] + (level - v0) * (time[first] - time[first - 1]) / (v1 - v0))
    return float(max(times))
