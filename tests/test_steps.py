from pathlib import Path

import numpy as np
import pytest

from dac import spice
from dac.metrics import MeasurementError
from dac.waveform import excursion, glitch_impulse, largest_deviation, window
from bench_scripts import clean_run_log, load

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


def synthetic_record(tau=55e-9, kick=0.0, runts=None, tails=None):
    """First-order steps through the deck's codes, with a kick of the given height at each pin edge.

    runts are {step name: (height in V, width in s)}, a rectangle from 10 ns after that step's pin
    edge, and tails are {step name: height in V}, a slow exponential of 2.6 us from the pin edge to
    the end of that step's hold, as the gate rail's recovery adds."""
    _, end = steps.step_times()
    time = np.arange(0, end + 0.5e-9, 1e-9)
    out = np.full(len(time), 1.4)
    level = 1.4
    for name, start, stop, before, after in steps.step_table():
        # the output moves 5 ns after the pin edge, as through the shifters and decoder
        inside = (time >= start + 5e-9) & (time < stop + 5e-9)
        target = 1.4 + after * LSB
        elapsed = time[inside] - start - 5e-9
        out[inside] = target + (level - target) * np.exp(-elapsed / tau) + kick * np.exp(-elapsed / tau) * (elapsed < 20e-9)
        level = target
    for name, start, stop, _, _ in steps.step_table():
        height, width = (runts or {}).get(name, (0.0, 0.0))
        out[(time >= start + 10e-9) & (time < start + 10e-9 + width)] += height
        hold = (time >= start) & (time <= stop)
        out[hold] += (tails or {}).get(name, 0.0) * np.exp(-(time[hold] - start) / RAIL_TAU)
    return time, out


RAIL_TAU = 2.6e-6


def figures_of(time, out, rail=None):
    flat = np.full(len(time), 1.4)
    return steps.measure(time, out, flat, flat, np.full(len(time), 3.3) if rail is None else rail)


def test_step_figures_of_first_order_steps():
    time, out = synthetic_record(tau=50e-9)
    figures = figures_of(time, out)
    for name, steps_taken in (("rise_full", 1023), ("fall_full", 1023), ("rise_mid", 511), ("rise_carry", 1), ("fall_carry", 1),
                              ("rise_reference", 1), ("fall_reference", 1)):
        expected = (5e-9 + 50e-9 * np.log(steps_taken / 0.5)) * 1e6
        assert figures[f"settle_us_{name}"] == pytest.approx(expected, abs=2e-3)
    assert figures["above_lsb_rise_carry"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sum_peak_mv_rise_full"] == pytest.approx(0.0)


def test_first_order_steps_read_no_glitch_either_way():
    """A clean one-LSB step through a 55 ns loop has an area of one LSB times 60 ns, less when rising
    and more when falling, and the carry less its reference in the same direction reads zero."""
    time, out = synthetic_record(tau=55e-9)
    figures = figures_of(time, out)
    clean = LSB * 60e-9 * 1e12
    assert figures["area_pvs_rise_carry"] == pytest.approx(-clean, rel=1e-2)
    assert figures["area_pvs_rise_reference"] == pytest.approx(-clean, rel=1e-2)
    assert figures["area_pvs_fall_reference"] == pytest.approx(clean, rel=1e-2)
    assert figures["area_pvs_fall_carry"] == pytest.approx(clean, rel=1e-2)
    assert figures["glitch_pvs_rise_carry"] == pytest.approx(0.0, abs=0.5)
    assert figures["glitch_pvs_fall_carry"] == pytest.approx(0.0, abs=0.5)
    assert figures["glitch_carry_pvs"] == pytest.approx(0.0, abs=0.5)
    assert figures["rail_tail_pvs"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("rise, fall", [((3 * LSB, 20e-9), (-5 * LSB, 20e-9)), ((6 * LSB, 20e-9), (-2 * LSB, 10e-9))])
def test_planted_runts_read_their_area_with_sign_and_the_larger_counts(rise, fall):
    time, out = synthetic_record(runts={"rise_carry": rise, "fall_carry": fall})
    figures = figures_of(time, out)
    expected_rise, expected_fall = rise[0] * rise[1] * 1e12, fall[0] * fall[1] * 1e12
    assert figures["glitch_pvs_rise_carry"] == pytest.approx(expected_rise, rel=2e-2)
    assert figures["glitch_pvs_fall_carry"] == pytest.approx(expected_fall, rel=2e-2)
    assert figures["glitch_carry_pvs"] == pytest.approx(max(abs(expected_rise), abs(expected_fall)), rel=2e-2)


def test_runt_on_the_reference_counts_against_the_carry():
    time, out = synthetic_record(runts={"fall_reference": (4 * LSB, 20e-9)})
    figures = figures_of(time, out)
    assert figures["glitch_pvs_fall_carry"] == pytest.approx(-4 * LSB * 20e-9 * 1e12, rel=2e-2)
    assert figures["glitch_pvs_rise_carry"] == pytest.approx(0.0, abs=0.5)


def slow_tail(height, start, stop):
    """Area of height exp(-t / tau) less its value at the end of the hold, from the end of the glitch window to the hold's end."""
    hold, begin = stop - start, steps.GLITCH_WINDOW
    return height * (RAIL_TAU * (np.exp(-begin / RAIL_TAU) - np.exp(-hold / RAIL_TAU)) - (hold - begin) * np.exp(-hold / RAIL_TAU))


@pytest.mark.parametrize("rise, fall", [(-0.04 * LSB, -0.02 * LSB), (0.01 * LSB, -0.03 * LSB)])
def test_rail_tail_of_each_carry_and_the_larger(rise, fall):
    time, out = synthetic_record(tails={"rise_carry": rise, "fall_carry": fall})
    figures = figures_of(time, out)
    rows = {name: (start, stop) for name, start, stop, _, _ in steps.step_table()}
    expected_rise = slow_tail(rise, *rows["rise_carry"]) * 1e12
    expected_fall = slow_tail(fall, *rows["fall_carry"]) * 1e12
    assert abs(expected_rise) > 10 or abs(expected_fall) > 10
    assert figures["rail_tail_pvs_rise_carry"] == pytest.approx(expected_rise, rel=2e-2)
    assert figures["rail_tail_pvs_fall_carry"] == pytest.approx(expected_fall, rel=2e-2)
    assert figures["rail_tail_pvs"] == pytest.approx(max(abs(expected_rise), abs(expected_fall)), rel=2e-2)


def test_carry_kick_shows_above_and_in_the_impulse():
    time, out = synthetic_record(kick=5 * LSB)
    figures = figures_of(time, out)
    assert figures["above_lsb_rise_carry"] == pytest.approx(4.0, abs=0.1)
    assert figures["area_pvs_rise_carry"] > 0


def test_step_table_follows_the_deck():
    rows = steps.step_table()
    assert [name for name, *_ in rows] == ["rise_full", "fall_full", "rise_mid", "rise_carry", "rise_reference",
                                           "fall_reference", "fall_carry"]
    for (_, _, stop, _, after), (_, start, _, before, _) in zip(rows, rows[1:]):
        assert stop == start and after == before
    for name, start, stop, _, _ in rows:
        assert stop - start >= (10e-6 if name in steps.RAIL_STEPS else 3e-6) - 1e-12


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
    figures = figures_of(time, out, rail)
    # the fall starts while the rail still recovers from the rise, so its depth is read from there
    assert figures["droop_mv_rise_full"] == pytest.approx(rise * 1e3, rel=1e-3)
    assert figures["droop_mv_fall_full"] == pytest.approx(fall * 1e3, rel=1e-3)
    assert figures["droop_mv"] == pytest.approx(max(rise, fall) * 1e3, rel=1e-3)


def test_drift_after_a_full_step_keeps_its_sign():
    time, out = synthetic_record()
    _, start, stop, _, _ = steps.step_table()[0]
    late = (time > start + 1e-6) & (time < stop)
    out[late] += 0.02 * LSB * (time[late] - start - 1e-6) / (stop - start - 1e-6)
    figures = figures_of(time, out)
    expected = 0.02 * (stop - 10e-9 - start - 2e-6) / (stop - start - 1e-6)
    assert figures["drift_lsb_rise_full"] == pytest.approx(expected, rel=1e-2)
    assert figures["drift_lsb_fall_full"] == pytest.approx(0.0, abs=1e-6)


def test_record_without_the_rail_fails(tmp_path):
    clean_run_log(tmp_path)
    time, out = synthetic_record()
    flat = np.full(len(time), 1.4)
    np.savetxt(tmp_path / "steps.txt", np.column_stack([time, out, flat, flat]))
    with pytest.raises(MeasurementError):
        steps.main(tmp_path)


def test_missing_record_fails(tmp_path):
    clean_run_log(tmp_path)
    with pytest.raises(MeasurementError):
        steps.main(tmp_path)


def write_record(path, time, out, columns=5):
    flat = np.full(len(time), 1.4)
    np.savetxt(path / "steps.txt", np.column_stack([time, out] + [flat] * (columns - 2)))


def test_full_record_is_read_back(tmp_path, capsys):
    clean_run_log(tmp_path)
    time, out = synthetic_record(runts={"rise_carry": (3 * LSB, 20e-9)})
    write_record(tmp_path, time, out)
    steps.main(tmp_path)
    assert spice.values(capsys.readouterr().out)["glitch_carry_pvs"] == pytest.approx(3 * LSB * 20e-9 * 1e12, rel=2e-2)


def test_record_cut_short_fails(tmp_path):
    clean_run_log(tmp_path)
    time, out = synthetic_record()
    keep = time < time[-1] - 2e-6
    write_record(tmp_path, time[keep], out[keep])
    with pytest.raises(MeasurementError):
        steps.main(tmp_path)


def test_record_with_a_value_that_is_not_a_number_fails(tmp_path):
    clean_run_log(tmp_path)
    time, out = synthetic_record()
    out[len(out) // 2] = np.nan
    write_record(tmp_path, time, out)
    with pytest.raises(MeasurementError):
        steps.main(tmp_path)


def test_record_with_an_extra_column_fails(tmp_path):
    clean_run_log(tmp_path)
    time, out = synthetic_record()
    write_record(tmp_path, time, out, columns=6)
    with pytest.raises(MeasurementError):
        steps.main(tmp_path)
