"""The pin-driven view against the static model, its pin threshold, and the bench's error figure."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

from dac import model, spice
from dac.flow import spice_environment
from dac.metrics import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LSB = 1.0 / 1024
PINS_IDEAL = {"vref_resistance": 1e-3, "vcm_resistance": 1e-3, "vret_resistance": 1e-3}

sys.path.insert(0, str(ROOT / "benches"))
import model_pins as bench  # noqa: E402


@pytest.fixture(scope="module")
def environment():
    return spice_environment({"PATH": os.environ["PATH"]})


def uneven_parameters():
    """An ideal ladder with an offset, a long and a short leg, and unequal switches, so that trims and codes all show."""
    parameters = model.ideal_parameters(vos=1.5e-3)
    parameters["t3_leg"] *= 1.004
    parameters["t6_leg"] *= 0.996
    parameters["b5_sum"] = 2e3
    parameters["t2_sum"] = 500.0
    return parameters


SETTINGS = [(0, [7] * 7, 32), (1, [0, 15, 7, 8, 3, 12, 5], 0), (677, [0, 15, 7, 8, 3, 12, 5], 63),
            (384, [15, 0, 9, 6, 7, 1, 14], 21), (1023, [15, 0, 9, 6, 7, 1, 14], 42)]


@pytest.mark.parametrize("dvdd", [1.8, 1.62])
def test_pin_view_equals_the_static_model(tmp_path, environment, dvdd):
    parameters = uneven_parameters()
    static = model.outputs(parameters, SETTINGS, tmp_path, "static", environment=environment)
    pins = bench.pin_outputs(parameters, SETTINGS, dvdd, tmp_path, "pins", environment=environment)
    assert np.max(np.abs(pins - static)) < 1e-6
    # the settings differ by far more than the tolerance
    assert np.min(np.abs(np.diff(static))) > 1e-4


def threshold_outputs(folder, environment, dvdd, pin, code, trims, name):
    """Output with one pin at 0, 1 mV below half of dvdd, 1 mV above, and at dvdd."""
    control = bench.deck.set_trims(trims, dvdd) + bench.deck.set_offset(32, dvdd) + bench.deck.set_code(code, dvdd)
    for index, level in enumerate((0.0, dvdd / 2 - 1e-3, dvdd / 2 + 1e-3, dvdd)):
        control += [f"alter v{pin} dc = {level:.6f}", "op", *bench.deck.print_value(f"out_{index:04d}", "v(out)")]
    text = bench.pins_deck(name, model.ideal_parameters(), dvdd, control, **PINS_IDEAL)
    return bench.read_outputs(spice.run(text, folder, name, environment=environment), 4)


@pytest.mark.parametrize("dvdd", [1.8, 1.62])
def test_code_pin_reads_high_just_above_half_dvdd(tmp_path, environment, dvdd):
    low, below, above, high = threshold_outputs(tmp_path, environment, dvdd, "code7", 0, [7] * 7, "code7")
    assert below == pytest.approx(low, abs=1e-9)
    assert above == pytest.approx(high, abs=1e-9)
    assert above - below == pytest.approx(128 * LSB, abs=1e-6)


def test_trim_pin_reads_high_just_above_half_dvdd(tmp_path, environment):
    low, below, above, high = threshold_outputs(tmp_path, environment, 1.8, "trim1_3", 128, [7] * 7, "trim1_3")
    assert below == pytest.approx(low, abs=1e-9)
    assert above == pytest.approx(high, abs=1e-9)
    # code 15 on leg 1 against code 7 lowers the leg by about 0.5 %, so its share rises
    assert 0.3 * LSB < above - below < 1.5 * LSB


def test_offset_pin_reads_high_just_above_half_dvdd(tmp_path, environment):
    low, below, above, high = threshold_outputs(tmp_path, environment, 1.8, "offset5", 0, [7] * 7, "offset5")
    assert below == pytest.approx(low, abs=1e-9)
    assert above == pytest.approx(high, abs=1e-9)
    # offset5 alone is 32 steps of the model's 0.11 mV, at code 0 with no current in Rf
    assert above - below == pytest.approx(32 * 0.11e-3, abs=1e-7)


def test_largest_error_in_either_order():
    codes = [0, 1, 512, 1023]
    transistors = 1.4 + LSB * np.array(codes, dtype=float)
    model_levels = transistors + LSB * np.array([0.0, 0.1, -0.2, 0.0])
    assert bench.largest_error(model_levels, transistors, codes) == (pytest.approx(0.2), 512)
    model_levels = transistors + LSB * np.array([0.0, -0.3, 0.2, 0.0])
    assert bench.largest_error(model_levels, transistors, codes) == (pytest.approx(0.3), 1)


def test_error_needs_both_end_codes():
    with pytest.raises(MeasurementError):
        bench.largest_error([1.4, 1.5], [1.4, 1.5], [0, 512])


def test_missing_pin_model_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.pins_deck("missing", model.ideal_parameters(), 1.8, [], osdi=tmp_path / "none.osdi")
