"""Known answers of the network model on an ideal ladder, and the trim search on the model's outputs."""

import numpy as np
import pytest

from dac import ladder, model, trim
from dac.flow import spice_environment
from dac.metrics import dnl, inl

LSB = 1.0 / 1024
PINS_IDEAL = {"vref_resistance": 1e-3, "vcm_resistance": 1e-3, "vret_resistance": 1e-3}


@pytest.fixture(scope="module")
def environment():
    return spice_environment({"PATH": __import__("os").environ["PATH"]})


def run(parameters, folder, environment, name, trims=(7,) * 7, **pins):
    return model.levels(parameters, list(trims), folder, name, environment=environment, **pins)


def test_ideal_ladder_is_exact(tmp_path, environment):
    levels = run(model.ideal_parameters(), tmp_path, environment, "ideal", **PINS_IDEAL)
    assert np.max(np.abs(levels - 1.4 - LSB * np.arange(1024))) < 1e-6


def test_offset_meets_the_code_dependent_noise_gain(tmp_path, environment):
    offset = 3e-3
    levels = run(model.ideal_parameters(vos=offset), tmp_path, environment, "offset", **PINS_IDEAL)
    error = levels - 1.4 - LSB * np.arange(1024)
    for code, factor in ((0, 1.0), (1, 1.083), (127, 1.206), (128, 1.125)):
        exact = 1 + ladder.output_conductance(code) / 8
        assert exact == pytest.approx(factor, abs=5e-4)
        assert error[code] == pytest.approx(offset * exact, abs=1e-6)


def test_one_millivolt_of_offset_costs_known_inl_and_dnl(tmp_path, environment):
    levels = run(model.ideal_parameters(vos=1e-3), tmp_path, environment, "one_mv", **PINS_IDEAL)
    assert inl(levels)[43] == pytest.approx(0.195, abs=0.003)
    assert dnl(levels)[127] == pytest.approx(-0.084, abs=0.002)
    assert abs(dnl(levels)[0]) == pytest.approx(0.084, abs=0.002)


def test_return_resistance_moves_inl_as_the_ratio_model_says(tmp_path, environment):
    pins = dict(PINS_IDEAL, vret_resistance=10.0)
    levels = run(model.ideal_parameters(), tmp_path, environment, "return", **pins)
    current = 100e-6 * (1024 - np.arange(1024)) / 1024
    conductance = np.array([ladder.output_conductance(code) for code in range(1024)])
    expected = inl(1.4 + LSB * np.arange(1024) + 10.0 * current * (conductance - np.arange(1024) / 128) / 8)
    assert inl(levels)[43] == pytest.approx(expected[43], abs=0.005)
    assert inl(levels)[43] == pytest.approx(0.19, abs=0.005)


def measurement_from_model(parameters, folder, environment, name):
    settings = [(code, [7] * 7) for code in trim.measured_codes()]
    settings += [(ladder.SEGMENT, [code] + [7] * 6) for code in range(trim.TRIM_CODES)]
    found = model.outputs(parameters, settings, folder, name, environment=environment)
    count = len(trim.measured_codes())
    return trim.Measurement(vcm=1.4, outputs=dict(zip(trim.measured_codes(), found[:count])), leg_table=list(found[count:]))


@pytest.mark.parametrize("offset", [1e-3, -1e-3, 3e-3, -3e-3])
def test_picker_keeps_the_nominal_code_on_an_ideal_ladder_with_offset(tmp_path, environment, offset):
    measurement = measurement_from_model(model.ideal_parameters(vos=offset), tmp_path, environment, "picker")
    assert trim.offset(measurement) == pytest.approx(offset, abs=2e-6)
    assert trim.search(measurement).codes == [7] * 7


@pytest.mark.parametrize("leg, change, sign", [(3, +0.003, +1), (5, -0.003, -1)])
def test_picker_corrects_a_leg_with_the_right_sign(tmp_path, environment, leg, change, sign):
    parameters = model.ideal_parameters(vos=1e-3)
    parameters[f"t{leg}_leg"] += change * 2 * model.UNIT
    result = trim.search(measurement_from_model(parameters, tmp_path, environment, "corrects"))
    assert np.sign(result.codes[leg - 1] - 7) == sign
    assert abs(result.codes[leg - 1] - 7) >= 3
    assert result.predicted_inl < 0.3


def test_nan_output_fails():
    outputs = {code: 1.4 + code * LSB for code in trim.measured_codes()}
    outputs[64] = float("nan")
    with pytest.raises(ValueError):
        trim.Measurement(vcm=1.4, outputs=outputs, leg_table=[1.525] * 16)


def test_missing_code_fails():
    outputs = {code: 1.4 + code * LSB for code in trim.measured_codes() if code != 256}
    with pytest.raises(ValueError):
        trim.Measurement(vcm=1.4, outputs=outputs, leg_table=[1.525] * 16)
