"""Waveform measures on non-uniform time points"""

import numpy as np


class MeasureError(ValueError):
    pass


def window(time, start, stop):
    """Indices of the points in [start, stop], which must hold data."""
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data {time[0]:.4g} to {time[-1]:.4g} s")
    return (time >= start) & (time <= stop)


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], its ends interpolated."""
    inside = window(time, start, stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, times))


def mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    return integral(time, value, start, stop) / (stop - start)


def rising_edges(time, value, high, low):
    """Times at which value rises through high after having been below low."""
    if low >= high:
        raise MeasureError("the low level must lie below the high level")
    edges = []
    armed = value[0] < low
    for index in range(1, len(value)):
        if armed and value[index] >= high:
            before, after = value[index - 1], value[index]
            fraction = (high - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
        elif value[index] < low:
            armed = True
    return np.array(edges)


def first_rise(time, value, level, after=0.0):
    """First time after `after` at which value rises through level."""
    above = value >= level
    for index in range(1, len(value)):
        if time[index] > after and above[index] and not above[index - 1]:
            before, now = value[index - 1], value[index]
            fraction = (level - before) / (now - before)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"never rises through {level} after {after:.4g} s")


def slope_at(time, value, instant, half_width):
    """Mean slope of value over instant +- half_width."""
    before = np.interp(instant - half_width, time, value)
    after = np.interp(instant + half_width, time, value)
    return (after - before) / (2 * half_width)


def gate_edges(time, gate, supply):
    """Rises and falls of a gate through half its supply, re-armed a quarter supply beyond."""
    margin = -0.25 * float(np.mean(supply))
    rises = rising_edges(time, gate - 0.5 * supply, 0.0, margin)
    falls = rising_edges(time, 0.5 * supply - gate, 0.0, margin)
    return rises, falls
