"""Waveform files."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time vector and one array per name.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: cannot read waveform data ({error})") from error

    if table.shape[0] < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if table.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: data holds a value that is not a finite number")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold downwards, linearly interpolated."""
    return rising_edges(time, -signal, -threshold)


def value_at(time, signal, instant):
    """Signal at one instant, linearly interpolated; the instant must lie inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"instant {instant:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(instant, time, signal))


def average(time, signal, start, stop):
    """Time average of signal over [start, stop], by the trapezoid rule on the simulator's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))
