"""Settling of a step response."""

import numpy as np

from .metrics import MeasurementError


def read_columns(path, columns):
    """Rows of a wrdata file: the first column and the last `columns - 1`, as floats."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path} cannot be read as numbers: {error}") from error
    if table.shape[0] < 2 or table.shape[1] < columns:
        raise MeasurementError(f"{path} holds {table.shape} values, fewer than needed")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not finite")
    return table


def settling_time(time, value, start, final, half_band):
    """Time from start until the response stays within final +- half_band.

    It is the later of the last crossings of the two band edges. An edge that the response never
    crosses after start does not count, and a response that ends outside the band fails.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time and value must be equal-length lists with time rising")
    if half_band <= 0:
        raise MeasurementError("the band must have a positive width")
    after = time >= start
    if not np.any(after):
        raise MeasurementError("the step starts after the end of the record")
    time, value = time[after], value[after]
    if abs(value[-1] - final) > half_band:
        raise MeasurementError("the response ends outside the band")
    outside = np.abs(value - final) > half_band
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    edge = final + half_band if value[last] > final else final - half_band
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def window(time, value, start, stop):
    """The samples from start to stop, with the response interpolated at both ends."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time and value must be equal-length lists with time rising")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("the response holds values that are not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def glitch_impulse(time, value, start, stop, final):
    """Area of the response less its final value from start to stop, in V s."""
    time, value = window(time, value, start, stop)
    excess = value - final
    return float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time)))


def excursion(time, value, start, stop, initial, final):
    """How far the response runs above the higher and below the lower of its initial and final
    values between start and stop, each zero or positive."""
    _, value = window(time, value, start, stop)
    return max(0.0, float(np.max(value)) - max(initial, final)), max(0.0, min(initial, final) - float(np.min(value)))


def largest_deviation(time, value, reference, start, stop):
    """The difference value - reference of largest magnitude between start and stop, with its sign."""
    time_window, difference = window(time, np.asarray(value, dtype=float) - np.asarray(reference, dtype=float), start, stop)
    return float(difference[int(np.argmax(np.abs(difference)))])
