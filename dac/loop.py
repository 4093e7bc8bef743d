"""Loop gain from a double-injection probe, and its phase margin."""

import numpy as np

from .metrics import MeasurementError


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's combination of the voltage-injection ratio Tv and the current-injection ratio Ti.

    Tv = -v(driver side) / v(load side) with the series voltage source driven.
    Ti = -i(from driver) / i(into load) with the shunt current source driven.
    """
    voltage_ratio, current_ratio = np.asarray(voltage_ratio), np.asarray(current_ratio)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the unity-gain frequency, at the first fall of |T| through 1."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise and match the gain in length")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the loop gain holds values that are not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasurementError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls below 1")
    high = int(below[0])
    low = high - 1
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    fraction = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    crossing = np.exp(np.log(frequency[low]) + fraction * (np.log(frequency[high]) - np.log(frequency[low])))
    angle = phase[low] + fraction * (phase[high] - phase[low])
    return float(180.0 + np.degrees(angle)), float(crossing)


def falling_corner(frequency, response):
    """First frequency at which |response| falls 3 dB below its value at the lowest frequency."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if len(frequency) != len(response) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise and match the response in length")
    if not np.all(np.isfinite(response)) or abs(response[0]) == 0:
        raise MeasurementError("the response holds values that are not finite, or starts at zero")
    relative = np.abs(response) / abs(response[0])
    below = np.nonzero(relative < 10 ** (-3 / 20))[0]
    if len(below) == 0:
        raise MeasurementError("the response never falls 3 dB within the sweep")
    high = int(below[0])
    low = high - 1
    target = np.log(10 ** (-3 / 20))
    fraction = (np.log(relative[low]) - target) / (np.log(relative[low]) - np.log(relative[high]))
    return float(np.exp(np.log(frequency[low]) + fraction * (np.log(frequency[high]) - np.log(frequency[low]))))


def phase_at(frequency, response, at):
    """Phase of the response in degrees at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    phase = np.degrees(np.unwrap(np.angle(np.asarray(response, dtype=complex))))
    return float(np.interp(np.log(at), np.log(frequency), phase))
