"""benches/power_on.py on made-up records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import power_on  # noqa: E402
from dac.metrics import MeasurementError  # noqa: E402

STEP = 10e-9


def record(release_at=6e-6, dip=0.0, dip_at=None, pd_open=0, spike_at=None):
    time = np.arange(0.0, 10e-6, STEP)
    vret = np.clip(time / 2e-6, 0, 1) * 1.4
    out = vret.copy()
    force = np.where(time < 0.5e-6, 0.0, 3.3)
    if release_at is not None:
        force[time >= release_at] = 0.0
        # a code step after the release, which is not the power-up's
        out[time >= release_at] = 2.4
    lowest = vret.copy()
    if dip_at is not None:
        lowest[np.argmin(np.abs(time - dip_at))] -= dip
    vref_current = np.where(time < 3e-6, 0.0, -100e-6)
    if spike_at is not None:
        vref_current[np.argmin(np.abs(time - spike_at))] = -1e-3
    return {"time": time, "out": out, "vret": vret, "force": force, "lowest": lowest,
            "vdd_current": np.zeros_like(time), "vref_current": vref_current,
            "vret_current": np.zeros_like(time), "pd_open": np.full_like(time, pd_open)}


def test_known_record_until_the_release():
    found = power_on.measure(record(dip=0.2, dip_at=4e-6, spike_at=5e-6), released_expected=True)
    assert found["lowest_v"] == pytest.approx(-0.2)
    assert found["out_high_v"] == pytest.approx(1.4)
    assert found["vref_peak_ua"] == pytest.approx(1000)
    assert found["released_us"] == pytest.approx(6.0, abs=0.02)
    assert found["out_end_v"] == pytest.approx(2.4)


@pytest.mark.parametrize("at, counted", [(4e-6, True), (8e-6, False)])
def test_only_the_power_up_counts(at, counted):
    found = power_on.measure(record(dip=0.5, dip_at=at, spike_at=at), released_expected=True)
    assert found["lowest_v"] == pytest.approx(-0.5 if counted else 0.0)
    assert found["vref_peak_ua"] == pytest.approx(1000 if counted else 100)


def test_open_pd_runs_to_the_end_and_must_stay_down():
    found = power_on.measure(record(release_at=None, dip=0.1, dip_at=9e-6, pd_open=1), released_expected=False)
    assert found["lowest_v"] == pytest.approx(-0.1)
    assert found["released_us"] == -1.0
    with pytest.raises(MeasurementError, match="left power-down"):
        power_on.measure(record(pd_open=1), released_expected=False)
    with pytest.raises(MeasurementError, match="never released"):
        power_on.measure(record(release_at=None), released_expected=True)


def test_garbled_record_fails():
    good = record()
    with pytest.raises(MeasurementError):
        power_on.measure(dict(good, out=good["out"][:-1]), released_expected=True)
    with pytest.raises(MeasurementError, match="never rises"):
        power_on.measure(dict(good, force=np.zeros_like(good["time"])), released_expected=True)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(MeasurementError):
        power_on.main(tmp_path)
