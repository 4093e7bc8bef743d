"""benches/power_control.py on made-up sequences with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import power_control  # noqa: E402
from dac.metrics import MeasurementError  # noqa: E402

VDD = 3.3
STEP = 1e-9


def sequence(events, end=10e-6):
    """time, vdd, force, cut and park on a 1 ns grid; events are (signal, start, stop) high intervals."""
    time = np.arange(0.0, end, STEP)
    levels = {name: np.zeros_like(time) for name in ("force", "cut", "park")}
    for name, start, stop in events:
        levels[name][(time >= start) & (time < stop)] = VDD
    return time, np.full_like(time, VDD), levels["force"], levels["cut"], levels["park"]


def measure(events):
    return power_control.measure(*sequence(events), start=0.0, stop=9e-6)


def test_wait_from_the_bias_return_to_the_release():
    found = measure([("force", 1e-6, 5e-6), ("cut", 2e-6, 3e-6), ("park", 2e-6, 4.5e-6)])
    assert found["pulse_release_wait_us"] == pytest.approx(2.0, abs=0.01)
    assert found["pulse_cuts"] == 1
    assert found["pulse_unsafe_ns"] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [(1.5e-6, 0.4e-6), (0.4e-6, 1.5e-6)])
def test_the_shorter_wait_counts_in_either_order(order):
    first, second = order
    events = [("force", 0.5e-6, 1e-6 + first), ("cut", 0.6e-6, 1e-6), ("park", 0.6e-6, 1e-6 + first),
              ("force", 4.5e-6, 5e-6 + second), ("cut", 4.6e-6, 5e-6), ("park", 4.6e-6, 5e-6 + second)]
    assert measure(events)["pulse_release_wait_us"] == pytest.approx(0.4, abs=0.01)


def test_a_release_before_the_bias_returns_is_not_the_wait():
    # the code comes back at 2.5 us while the bias is still cut, and nothing after the bias returns
    events = [("force", 1e-6, 2.5e-6), ("cut", 2e-6, 3e-6)]
    with pytest.raises(MeasurementError, match="not released"):
        measure(events)


def test_released_code_while_parked_counts_as_unsafe():
    events = [("force", 1e-6, 2e-6), ("cut", 1.5e-6, 1.8e-6), ("park", 1.5e-6, 2.6e-6)]
    found = measure(events)
    assert found["pulse_unsafe_ns"] == pytest.approx(600, abs=2)
    assert found["pulse_release_wait_us"] == pytest.approx(0.2, abs=0.01)


def test_no_cut_in_the_window_fails():
    with pytest.raises(MeasurementError, match="no pd pulse"):
        measure([("force", 1e-6, 2e-6)])


def test_garbled_record_fails():
    time, vdd, force, cut, park = sequence([("cut", 1e-6, 2e-6)])
    with pytest.raises(MeasurementError):
        power_control.measure(time, vdd, force[:-1], cut, park, start=0.0, stop=9e-6)
    with pytest.raises(MeasurementError):
        power_control.measure(time[::-1], vdd, force, cut, park, start=0.0, stop=9e-6)
    with pytest.raises(MeasurementError, match="cover"):
        power_control.measure(time, vdd, force, cut, park, start=0.0, stop=20e-6)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(MeasurementError):
        power_control.main(tmp_path)
