import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import whole  # noqa: E402
from dac import spice  # noqa: E402

SUPPLY, DIGITAL = 3.3, 1.8


def settled(static, shift=None):
    """Printed values of a run in which every bit is right and the output sits at its static value."""
    found = {}
    for check in whole.CHECKS:
        found[f"out_{check.name}"] = static[check.name] + (shift or {}).get(check.name, 0.0)
        for pin, bit in whole.expected_bits(check).items():
            found[f"pin_{pin}_{check.name}"] = DIGITAL * bit
            found[f"shifted_{pin}_{check.name}"] = SUPPLY * bit
    return found


STATIC = {check.name: 1.4 + check.code / 1024 for check in whole.CHECKS}


def test_a_clean_run_has_no_error():
    assert whole.judge(settled(STATIC), STATIC, SUPPLY, DIGITAL) == (0.0, "reset", 0, 0)


@pytest.mark.parametrize("shifts, expected", [({"full": 0.3e-3, "mid": -0.6e-3}, "mid"), ({"full": -0.6e-3, "mid": 0.3e-3}, "full")])
def test_the_largest_output_error_is_taken_in_lsb_in_either_order(shifts, expected):
    worst, check, _, _ = whole.judge(settled(STATIC, shifts), STATIC, SUPPLY, DIGITAL)
    assert worst == pytest.approx(0.6e-3 * 1024, rel=1e-6)
    assert check == expected


def test_reset_and_load_errors_are_counted_apart():
    found = settled(STATIC)
    # trim 3 bit 0 reads 0 after reset at the pin and behind the shifter, code 9 misses its load of 1023
    found["pin_trim3_0_reset"] = 0.0
    found["shifted_trim3_0_reset"] = 0.1
    found["shifted_code9_full"] = 0.2
    _, _, reset_errors, load_errors = whole.judge(found, STATIC, SUPPLY, DIGITAL)
    assert (reset_errors, load_errors) == (2, 1)


def test_a_level_is_judged_against_half_its_own_supply():
    found = settled(STATIC)
    found["pin_code0_reset"] = 0.95
    found["shifted_code0_reset"] = 1.6
    _, _, reset_errors, _ = whole.judge(found, STATIC, SUPPLY, DIGITAL)
    assert reset_errors == 1


def test_a_missing_value_fails():
    found = settled(STATIC)
    del found["shifted_trim7_3_zero_again"]
    with pytest.raises(spice.SimulationError):
        whole.judge(found, STATIC, SUPPLY, DIGITAL)


def test_the_inputs_load_each_code_and_trim_once():
    lines = whole.register_inputs()
    clock = next(line for line in lines if line.startswith("vclk "))
    assert clock.count("{vdig * 1}") == 2 * len(whole.LOADS)
    select = next(line for line in lines if line.startswith("vtrim_select0 "))
    assert "{vdig * 1}" in select
    assert next(line for line in lines if line.startswith("vrst_n ")).startswith("vrst_n rst_n_pin 0 pwl(0 {vdig * 0}")
