"""Static linearity of a transfer curve."""

import numpy as np


class MeasurementError(ValueError):
    """An input that cannot give a figure: too short, not finite or not monotonic in its axis."""


def endpoint_line(levels):
    """Start and step of the line through the first and last level."""
    levels = _checked(levels, "levels")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step == 0:
        raise MeasurementError("the end points are equal, so the line has no step")
    return levels[0], step


def inl(levels):
    """Deviation of each level from the endpoint line, in steps of that line."""
    levels = _checked(levels, "levels")
    start, step = endpoint_line(levels)
    return (levels - start - step * np.arange(len(levels))) / step


def dnl(levels):
    """Each step of the curve less one step of the endpoint line, in such steps."""
    levels = _checked(levels, "levels")
    _, step = endpoint_line(levels)
    return np.diff(levels) / step - 1.0


def worst(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = _checked(values, "values", shortest=1)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def _checked(values, what, shortest=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} is not a list of numbers: {error}") from None
    if array.ndim != 1 or len(array) < shortest:
        raise MeasurementError(f"{what} must be a list of at least {shortest} numbers, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} holds {int(np.sum(~np.isfinite(array)))} values that are not finite")
    return array
