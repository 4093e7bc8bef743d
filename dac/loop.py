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


def _sweep(frequency, response, what):
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if len(frequency) != len(response) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"frequency must rise and match the {what} in length")
    if not np.all(np.isfinite(response)):
        raise MeasurementError(f"the {what} holds values that are not finite")
    return frequency, response


def _first_fall(frequency, magnitude, level):
    """Index before the first fall of magnitude below level, the fraction of that step, and the frequency."""
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        return None
    high = int(below[0])
    low = high - 1
    fraction = (np.log(magnitude[low]) - np.log(level)) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    crossing = np.exp(np.log(frequency[low]) + fraction * (np.log(frequency[high]) - np.log(frequency[low])))
    return low, fraction, float(crossing)


LEAD_LIMIT = 30.0


def phase_margin(frequency, gain):
    """Phase margin in degrees and the unity-gain frequency, at the first fall of |T| through 1."""
    frequency, gain = _sweep(frequency, gain, "loop gain")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasurementError("the loop gain is below 1 at the lowest frequency")
    fall = _first_fall(frequency, magnitude, 1.0)
    if fall is None:
        raise MeasurementError("the loop gain never falls below 1")
    low, fraction, crossing = fall
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    # A phase that leads its low-frequency value before the crossing comes from a right-half-plane
    # pole, and a margin read at one crossing means nothing for such a loop.
    lead = np.degrees(np.max(phase[: low + 2]) - phase[0])
    if lead > LEAD_LIMIT:
        raise MeasurementError(f"the loop phase leads by {lead:.0f} degrees before the crossing")
    angle = phase[low] + fraction * (phase[low + 1] - phase[low])
    return float(180.0 + np.degrees(angle)), crossing


def falling_corner(frequency, response):
    """First frequency at which |response| falls 3 dB below its value at the lowest frequency."""
    frequency, response = _sweep(frequency, response, "response")
    if abs(response[0]) == 0:
        raise MeasurementError("the response starts at zero")
    fall = _first_fall(frequency, np.abs(response) / abs(response[0]), 10 ** (-3 / 20))
    if fall is None:
        raise MeasurementError("the response never falls 3 dB within the sweep")
    return fall[2]


def phase_at(frequency, response, at):
    """Phase of the response in degrees at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    phase = np.degrees(np.unwrap(np.angle(np.asarray(response, dtype=complex))))
    return float(np.interp(np.log(at), np.log(frequency), phase))
