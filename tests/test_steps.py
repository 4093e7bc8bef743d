from pathlib import Path

import numpy as np
import pytest

from dac.metrics import MeasurementError
from dac.waveform import excursion, glitch_impulse, largest_deviation, window
from bench_scripts import load

ROOT = Path(__file__).resolve().parent.parent
LSB = 1 / 1024


steps = load("benches/steps.py")


def test_rectangular_glitch_has_its_area_with_sign():
    time = np.linspace(0, 2e-6, 2001)
    pulse = np.where((time >= 0.5e-6) & (time < 0.6e-6), 5e-3, 0.0) + 1.9
    assert glitch_impulse(time, pulse, 0.2e-6, 1.2e-6, 1.9) == pytest.approx(500e-12, rel=1e-2)
    assert glitch_impulse(time, 3.8 - pulse, 0.2e-6, 1.2e-6, 1.9) == pytest.approx(-500e-12, rel=1e-2)


def test_first_order_step_area_is_step_times_tau():
    time = np.linspace(0, 3e-6, 30001)
    tau, height = 100e-9, LSB
    out = np.where(time < 1e-6, 1.4, 1.4 + height * (1 - np.exp(-(time - 1e-6) / tau)))
    area = glitch_impulse(time, out, 1e-6, 2e-6, 1.4 + height)
    assert area == pytest.approx(-height * tau, rel=1e-3)


def test_window_ends_are_interpolated():
    time_window, value = window([0.0, 1.0, 2.0], [0.0, 2.0, 4.0], 0.25, 1.5)
    assert time_window.tolist() == [0.25, 1.0, 1.5]
    assert value.tolist() == [0.5, 2.0, 3.0]


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (0.5, 3.0), (1.5, 0.5)])
def test_window_outside_the_record_fails(start, stop):
    with pytest.raises(MeasurementError):
        window([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], start, stop)


def test_broken_response_fails():
    with pytest.raises(MeasurementError):
        glitch_impulse([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, 2.0, 1.0)
    with pytest.raises(MeasurementError):
        glitch_impulse([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.0, 1.0, 1.0)


def test_excursions_above_and_below_in_both_directions():
    time = np.linspace(0, 1, 101)
    rising = np.full(101, 1.0)
    rising[10], rising[20], rising[30:] = 1.0 - 2 * LSB, 2.0 + 3 * LSB, 2.0
    above, below = excursion(time, rising, 0.0, 1.0, 1.0, 2.0)
    assert (above / LSB, below / LSB) == pytest.approx((3.0, 2.0))
    falling = 3.0 - rising
    above, below = excursion(time, falling, 0.0, 1.0, 2.0, 1.0)
    assert (above / LSB, below / LSB) == pytest.approx((2.0, 3.0))


def test_largest_deviation_keeps_its_sign_in_both_orders():
    time = np.linspace(0, 1, 5)
    reference = np.full(5, 1.4)
    assert largest_deviation(time, [1.4, 1.07, 1.4, 2.03, 1.4], reference, 0.0, 1.0) == pytest.approx(0.63)
    assert largest_deviation(time, [1.4, 2.03, 1.4, 0.70, 1.4], reference, 0.0, 1.0) == pytest.approx(-0.70)


def synthetic_record(tau=50e-9, kick=0.0):
    """First-order steps through the deck's codes, with a kick of the given height at each pin edge."""
    time = np.arange(0, steps.STEP_START + len(steps.STEP_CODES[1:]) * steps.STEP_HOLD + 0.5e-9, 1e-9)
    out = np.full(len(time), 1.4)
    level = 1.4
    for _, start, stop, before, after in steps.step_table():
        # the output moves 5 ns after the pin edge, as through the shifters and decoder
        inside = (time >= start + 5e-9) & (time < stop + 5e-9)
        target = 1.4 + after * LSB
        elapsed = time[inside] - start - 5e-9
        out[inside] = target + (level - target) * np.exp(-elapsed / tau) + kick * np.exp(-elapsed / tau) * (elapsed < 20e-9)
        level = target
    return time, out


def test_step_figures_of_first_order_steps():
    time, out = synthetic_record()
    figures = steps.measure(time, out, np.full(len(time), 1.4), np.full(len(time), 1.4), np.full(len(time), 3.3))
    for name, steps_taken in (("rise_full", 1023), ("fall_full", 1023), ("rise_mid", 511), ("rise_carry", 1), ("fall_carry", 1)):
        expected = (5e-9 + 50e-9 * np.log(steps_taken / 0.5)) * 1e6
        assert figures[f"settle_us_{name}"] == pytest.approx(expected, abs=2e-3)
    assert figures["glitch_pvs_rise_carry"] == pytest.approx(-LSB * 55e-9 * 1e12, rel=2e-2)
    assert figures["glitch_pvs_fall_carry"] == pytest.approx(LSB * 55e-9 * 1e12, rel=2e-2)
    assert figures["glitch_carry_pvs"] == pytest.approx(LSB * 55e-9 * 1e12, rel=2e-2)
    assert figures["above_lsb_rise_carry"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sum_peak_mv_rise_full"] == pytest.approx(0.0)


def test_carry_kick_shows_above_and_in_the_impulse():
    time, out = synthetic_record(kick=5 * LSB)
    figures = steps.measure(time, out, np.full(len(time), 1.4), np.full(len(time), 1.4), np.full(len(time), 3.3))
    assert figures["above_lsb_rise_carry"] == pytest.approx(4.0, abs=0.1)
    assert figures["glitch_pvs_rise_carry"] > 0


def rail_record(time, dips):
    """A 3.3 V rail that drops by each {step name: depth} at its pin edge and recovers with 2.6 us."""
    rail = np.full(len(time), 3.3)
    for name, start, _, _, _ in steps.step_table():
        after = time >= start + 5e-9
        rail[after] -= dips.get(name, 0.0) * np.exp(-(time[after] - start - 5e-9) / 2.6e-6)
    return rail


@pytest.mark.parametrize("rise, fall", [(0.078, 0.072), (0.055, 0.109)])
def test_droop_of_each_full_step_and_the_larger_in_both_orders(rise, fall):
    time, out = synthetic_record()
    rail = rail_record(time, {"rise_full": rise, "fall_full": fall, "rise_carry": 0.5})
    figures = steps.measure(time, out, np.full(len(time), 1.4), np.full(len(time), 1.4), rail)
    # the fall starts while the rail still recovers from the rise, so its depth is read from there
    assert figures["droop_mv_rise_full"] == pytest.approx(rise * 1e3, rel=1e-3)
    assert figures["droop_mv_fall_full"] == pytest.approx(fall * 1e3, rel=1e-3)
    assert figures["droop_mv"] == pytest.approx(max(rise, fall) * 1e3, rel=1e-3)


def test_drift_after_a_full_step_keeps_its_sign():
    time, out = synthetic_record()
    _, start, stop, _, _ = steps.step_table()[0]
    late = (time > start + 1e-6) & (time < stop)
    out[late] += 0.02 * LSB * (time[late] - start - 1e-6) / (stop - start - 1e-6)
    figures = steps.measure(time, out, np.full(len(time), 1.4), np.full(len(time), 1.4), np.full(len(time), 3.3))
    expected = 0.02 * (stop - 10e-9 - start - 2e-6) / (stop - start - 1e-6)
    assert figures["drift_lsb_rise_full"] == pytest.approx(expected, rel=1e-2)
    assert figures["drift_lsb_fall_full"] == pytest.approx(0.0, abs=1e-6)


def test_record_without_the_rail_fails(tmp_path):
    time, out = synthetic_record()
    flat = np.full(len(time), 1.4)
    np.savetxt(tmp_path / "steps.txt", np.column_stack([time, out, flat, flat]))
    with pytest.raises(MeasurementError):
        steps.main(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        steps.main(tmp_path)
