import numpy as np
import pytest

from dac.metrics import MeasurementError, dnl, endpoint_line, inl, worst


def test_straight_line_has_no_error():
    levels = 1.4 + 0.5e-3 * np.arange(1024)
    assert np.max(np.abs(inl(levels))) < 1e-9
    assert np.max(np.abs(dnl(levels))) < 1e-9


def test_bow_gives_known_inl_in_steps_of_the_endpoint_line():
    codes = np.arange(11)
    levels = 2.0 * codes + 0.6 * (codes * (10 - codes)) / 25.0  # peak 0.6 at code 5, step 2
    start, step = endpoint_line(levels)
    assert start == 0 and step == pytest.approx(2.0)
    assert inl(levels)[5] == pytest.approx(0.3)
    assert dnl(levels)[0] == pytest.approx((levels[1] - levels[0]) / 2.0 - 1.0)


def test_one_long_step_gives_its_dnl_with_sign():
    levels = np.arange(8, dtype=float)
    levels[4:] += 0.5
    steps = dnl(levels)
    step = 7.5 / 7
    assert steps[3] == pytest.approx(1.5 / step - 1)
    assert steps[0] == pytest.approx(1 / step - 1) and steps[0] < 0


def test_falling_curve_counts_error_in_its_own_negative_step():
    rising = np.array([0.0, 1.2, 2.0, 3.0])
    assert inl(rising)[1] == pytest.approx(0.2)
    assert inl(rising[::-1])[2] == pytest.approx(-0.2)


@pytest.mark.parametrize("values, expected", [([0.1, -0.7, 0.3], (-0.7, 1)), ([0.7, -0.1, -0.3], (0.7, 0))])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected
    assert worst(values[::-1]) == (expected[0], len(values) - 1 - expected[1])


@pytest.mark.parametrize("bad", [[], [1.0], [0.0, float("nan"), 1.0], [[0.0, 1.0]], [2.0, 2.0], "garbage", [0.0, "x", 1.0], None])
def test_bad_input_fails(bad):
    with pytest.raises(MeasurementError):
        inl(bad)
