import numpy as np
import pytest

from dac.loop import falling_corner, loop_gain, phase_at, phase_margin
from dac.metrics import MeasurementError
from dac.waveform import read_columns, settling_time


def first_order_step(time, start, tau, height):
    return np.where(time < start, 0.0, height * (1 - np.exp(-(time - start) / tau)))


def test_first_order_step_settles_in_known_time():
    time = np.linspace(0, 10e-6, 200001)
    out = first_order_step(time, 1e-6, 0.2e-6, 0.5)
    expected = 0.2e-6 * np.log(0.5 / 0.5e-3)  # band of 1e-3 of the step
    assert settling_time(time, out, 1e-6, 0.5, 0.5e-3) == pytest.approx(expected, rel=1e-3)


def test_ringing_settles_at_the_last_crossing_of_either_edge():
    time = np.linspace(0, 10e-6, 100001)
    tau, frequency = 1e-6, 2e6
    ringing = 1.0 - np.exp(-time / tau) * np.cos(2 * np.pi * frequency * time)
    measured = settling_time(time, ringing, 0.0, 1.0, 1e-3)
    outside = np.abs(ringing - 1.0) > 1e-3
    assert measured == pytest.approx(time[np.nonzero(outside)[0][-1]], abs=2e-9)
    falling = settling_time(time, 2.0 - ringing, 0.0, 1.0, 1e-3)
    assert falling == pytest.approx(measured, abs=2e-9)


def test_response_ending_outside_band_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, time * 1e6, 0.0, 2.0, 1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt", 2)
    (tmp_path / "garbled.txt").write_text("0 1\n1 x\n")
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "garbled.txt", 2)


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_loop_has_known_phase_margin():
    frequency = np.logspace(0, 9, 4001)
    gain = two_pole(frequency, 1e4, 300.0, 5e6)
    margin, crossing = phase_margin(frequency, gain)
    # unity crossing of the two-pole loop, solved directly
    omega = np.linspace(1e5, 1e8, 2000001)
    magnitude = np.abs(two_pole(omega / (2 * np.pi), 1e4, 300.0, 5e6))
    exact = omega[np.argmin(np.abs(magnitude - 1))] / (2 * np.pi)
    exact_margin = 180 - np.degrees(np.arctan(exact / 300.0) + np.arctan(exact / 5e6))
    assert crossing == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.2)
    assert 55 < margin < 70


def test_loop_with_a_leading_phase_fails():
    # an open-loop right-half-plane pole at 300 Hz makes the phase rise toward +90 degrees
    frequency = np.logspace(0, 9, 4001)
    s = 2j * np.pi * frequency
    gain = 1e4 / ((1 - s / (2 * np.pi * 300.0)) * (1 + s / (2 * np.pi * 5e6)))
    with pytest.raises(MeasurementError):
        phase_margin(frequency, gain)


def test_middlebrook_combination_returns_the_loop_gain_of_a_unilateral_loop():
    # driver: v_left = -A v_right - Z1 i, load Z2; Tv and Ti as the probe measures them
    frequency = np.logspace(1, 8, 50)
    amplifier = two_pole(frequency, 1e4, 300.0, 5e6)
    driver, load = 200.0 + 0j, 1.0 / (1.0 / 20e3 + 2j * np.pi * frequency * 10e-12)
    voltage_ratio = amplifier + driver / load
    current_ratio = (amplifier + 1) * load / driver
    expected = amplifier * load / (driver + load)
    assert np.allclose(loop_gain(voltage_ratio, current_ratio), expected, rtol=1e-9)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, np.full(10, 100.0 + 0j))
    with pytest.raises(MeasurementError):
        phase_margin(frequency, np.full(10, np.nan + 0j))


def test_single_pole_falls_3_db_at_its_pole():
    frequency = np.logspace(3, 9, 601)
    response = 0.5 / (1 + 1j * frequency / 7e6)
    assert falling_corner(frequency, response) == pytest.approx(7e6 * np.sqrt(10 ** 0.3 - 1), rel=2e-3)
    assert phase_at(frequency, response, 7e6) == pytest.approx(-45.0, abs=0.1)


def test_flat_or_broken_response_has_no_corner():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        falling_corner(frequency, np.full(61, 0.5 + 0j))
    with pytest.raises(MeasurementError):
        falling_corner(frequency[::-1], 1.0 / (1 + 1j * frequency / 7e6))
    with pytest.raises(MeasurementError):
        phase_at(frequency, np.ones(61), 1e10)
