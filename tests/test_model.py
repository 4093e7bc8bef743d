"""Known answers of the network model on an ideal ladder, and the trim search on the model's outputs."""

import numpy as np
import pytest

from dac import deck, ladder, model, trim
from dac.flow import spice_environment
from dac.metrics import dnl, inl

LSB = 1.0 / 1024
PINS_IDEAL = {"vref_resistance": 1e-3, "vcm_resistance": 1e-3, "vret_resistance": 1e-3}


@pytest.fixture(scope="module")
def environment():
    return spice_environment({"PATH": __import__("os").environ["PATH"]})


# The ideal ladder's 1 mOhm switches and pins beside 1e-12 S off switches leave ngspice's operating
# point at a few codes to its transient fallback, which in a network without capacitors is the DC
# solution. Decks of the extracted model do not need it.
IDEAL = {"transient_op": True}


def run(parameters, folder, environment, name, trims=(7,) * 7, **pins):
    return model.levels(parameters, list(trims), folder, name, environment=environment, **IDEAL, **pins)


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


def measurement_from_model(parameters, folder, environment, name, **pins):
    middle = trim.OFFSET_NOMINAL
    settings = [(code, [7] * 7, middle) for code in trim.measured_codes()]
    settings += [(ladder.SEGMENT, [code] + [7] * 6, middle) for code in range(trim.TRIM_CODES)]
    settings += [(0, [7] * 7, offset) for offset in range(trim.OFFSET_CODES)]
    found = model.outputs(parameters, settings, folder, name, environment=environment, **IDEAL, **pins)
    vret, vcm = (model.outputs(parameters, settings[:2], folder, f"{name}_{pin}", environment=environment,
                               probe=f"v({pin})", **IDEAL, **pins)[0] for pin in ("vret", "vcm"))
    count = len(trim.measured_codes())
    return trim.Measurement(vret=vret, vcm=vcm, outputs=dict(zip(trim.measured_codes(), found[:count])),
                            leg_table=list(found[count:count + trim.TRIM_CODES]),
                            offset_table=dict(enumerate(found[count + trim.TRIM_CODES:] - vret)),
                            return_resistance=pins.get("vret_resistance", 1.0))


@pytest.mark.parametrize("offset", [1e-3, -1e-3, 3e-3, -3e-3])
def test_picker_keeps_the_nominal_code_on_an_ideal_ladder_with_offset(tmp_path, environment, offset):
    measurement = measurement_from_model(model.ideal_parameters(vos=offset), tmp_path, environment, "picker")
    # the model's vret pin sits 1 Ohm x 100 uA below its source at code 0
    assert trim.offset(measurement) == pytest.approx(offset + 100e-6, abs=2e-6)
    result = trim.search(measurement)
    assert result.codes == [7] * 7
    # the model's trim steps 0.11 mV a code, so the code undoes the offset to within half a step
    assert result.offset_code == trim.OFFSET_NOMINAL - round((offset + 100e-6) / 0.11e-3)
    assert abs(result.offset_residual) <= 0.055e-3 + 1e-9


def test_vcm_above_vret_acts_as_an_offset_in_the_model(tmp_path, environment):
    lifted = run(model.ideal_parameters(), tmp_path, environment, "lifted", vcm_offset=1e-3, **PINS_IDEAL)
    offset = run(model.ideal_parameters(vos=1e-3), tmp_path, environment, "offset", **PINS_IDEAL)
    assert np.max(np.abs(lifted - offset)) < 1e-6
    assert inl(lifted)[43] == pytest.approx(0.195, abs=0.003)


@pytest.mark.parametrize("vcm_offset", [1e-3, -1e-3])
def test_picker_keeps_the_nominal_code_with_vcm_above_vret(tmp_path, environment, vcm_offset):
    measurement = measurement_from_model(model.ideal_parameters(), tmp_path, environment, "lifted", vcm_offset=vcm_offset)
    assert measurement.vcm - measurement.vret == pytest.approx(vcm_offset + 100e-6, abs=2e-6)
    assert trim.offset(measurement) == pytest.approx(vcm_offset + 100e-6, abs=2e-6)
    assert trim.search(measurement).codes == [7] * 7


OFFSET_TABLE = {code: 1e-4 * (code - 40) for code in range(64)}


def synthetic(zero, vret, vcm, return_resistance=1.0):
    outputs = {code: zero + code * LSB for code in trim.measured_codes()}
    return trim.Measurement(vret=vret, vcm=vcm, outputs=outputs, leg_table=[zero + 128 * LSB] * 16,
                            offset_table=OFFSET_TABLE, return_resistance=return_resistance)


def test_offset_is_taken_against_vret_not_vcm():
    measurement = synthetic(1.4012, vret=1.3999, vcm=1.4010)
    assert trim.offset(measurement) == pytest.approx(1.3e-3, abs=1e-12)
    assert trim.offset(synthetic(1.4012, vret=1.3999, vcm=1.3)) == pytest.approx(1.3e-3, abs=1e-12)
    assert trim.offset(synthetic(1.4012, vret=1.4025, vcm=1.4010)) == pytest.approx(-1.3e-3, abs=1e-12)
    # one leg alone: Gout is one leg and the vret term cancels, so the term is offset x Rf / 2R
    assert trim.offset_term(measurement, 128) == pytest.approx(1.3e-3 / 8, abs=1e-12)
    assert trim.offset_term(measurement, 512) == pytest.approx(4 * 1.3e-3 / 8, abs=1e-12)


def test_vret_rise_meets_the_code_share_less_gout():
    measurement = synthetic(1.4, vret=1.4, vcm=1.4, return_resistance=10.0)
    # code 1: vret rises 10 Ohm x 100 uA / 1024, Gout is 2/3 of a leg and the code share 1/128
    expected = 10.0 * 100e-6 / 1024 * (1 / 128 - 2 / 3) / 8
    assert trim.offset_term(measurement, 1) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("vret", [float("nan"), "1.4x", None])
def test_garbled_vret_fails(vret):
    with pytest.raises(ValueError):
        synthetic(1.4, vret=vret, vcm=1.4)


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
        trim.Measurement(vret=1.4, vcm=1.4, outputs=outputs, leg_table=[1.525] * 16, offset_table=OFFSET_TABLE)


def test_missing_code_fails():
    outputs = {code: 1.4 + code * LSB for code in trim.measured_codes() if code != 256}
    with pytest.raises(ValueError):
        trim.Measurement(vret=1.4, vcm=1.4, outputs=outputs, leg_table=[1.525] * 16, offset_table=OFFSET_TABLE)


@pytest.mark.parametrize("table, code", [([abs(code - 40) * 1e-4 + 1e-5 for code in range(64)], 40),
                                         ([1e-4 * (code - 20.4) for code in range(64)], 20),
                                         ([1e-4 * (code - 20.6) for code in range(64)], 21)])
def test_offset_code_is_the_one_nearest_vret(table, code):
    assert trim.pick_offset(dict(enumerate(table))) == code
    assert trim.pick_offset(dict(reversed(list(enumerate(table))))) == code


@pytest.mark.parametrize("table", [{code: value for code, value in OFFSET_TABLE.items() if code != 63},
                                   {**OFFSET_TABLE, 64: 0.0}, list(OFFSET_TABLE.values())])
def test_offset_table_without_a_coarse_code_or_with_a_stray_one_fails(table):
    outputs = {code: 1.4 + code * LSB for code in trim.measured_codes()}
    with pytest.raises(ValueError):
        trim.Measurement(vret=1.4, vcm=1.4, outputs=outputs, leg_table=[1.525] * 16, offset_table=table)


def test_nan_in_the_offset_table_fails():
    outputs = {code: 1.4 + code * LSB for code in trim.measured_codes()}
    table = dict(OFFSET_TABLE)
    table[18] = float("nan")
    with pytest.raises(ValueError):
        trim.Measurement(vret=1.4, vcm=1.4, outputs=outputs, leg_table=[1.525] * 16, offset_table=table)


def test_offset_code_at_a_range_end_is_reported():
    measurement = synthetic(1.4, vret=1.4, vcm=1.4)
    measurement.offset_table = {code: 1e-4 * (code + 5) for code in range(64)}
    result = trim.search(measurement)
    assert result.offset_code == 0 and "offset" in result.at_range_end


def test_residual_offset_adds_its_share_through_gout():
    measurement = synthetic(1.4, vret=1.4, vcm=1.4)
    term = trim.residual_term(measurement, 1e-3)
    assert term[0] == 0.0
    assert term[128] == pytest.approx(1e-3 / 8, rel=1e-9)
    assert term[512] == pytest.approx(4e-3 / 8, rel=1e-9)


def test_series_switch_joins_the_reference_source_and_leaves_the_card():
    values, resistance = deck.model_card({"gain": 1e5, "vref_series": 3.5}, 10)
    assert "vref_series" not in values and "gain=100000" in values
    assert resistance == 13.5
    assert deck.model_card({"gain": 1e5}, 10)[1] == 10
