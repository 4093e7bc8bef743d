"""benches/power_modes.py on a made-up record with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import power_modes  # noqa: E402
from dac.metrics import MeasurementError  # noqa: E402
from make_decks import MODES_END, MODES_EVENTS  # noqa: E402

VDD = 3.3
STEP = 5e-9
TAU = 0.15e-6


def record(release_delay=2.5e-6, dip=0.0, dip_at=None):
    """Out parked at vcm from each entry, a first-order return to the code after each release, force high from
    each entry to release_delay after each wake, and the lowest foot at vret less dip at dip_at."""
    time = np.arange(0.0, MODES_END + STEP, STEP)
    vcm = np.full_like(time, 1.4)
    vret = np.full_like(time, 1.4)
    # the DAC answers a pin edge a few ns late
    codes = np.where(time < MODES_EVENTS["code_mid"] + 20e-9, 1023, 512)
    level = 1.4 + codes / 1024
    out = level.copy()
    force = np.zeros_like(time)
    for entry, wake in ((MODES_EVENTS["entry_full"], MODES_EVENTS["wake_full"]),
                        (MODES_EVENTS["entry_mid"], MODES_EVENTS["wake_mid"])):
        release = wake + release_delay
        down = (time >= entry) & (time < release)
        force[down] = VDD
        out[down] = 1.4
        after = (time >= release) & (time < release + 4e-6)
        out[after] = level[after] - (level[after] - 1.4) * np.exp(-(time[after] - release) / TAU)
    lowest = vret.copy()
    if dip_at is not None:
        lowest[np.argmin(np.abs(time - dip_at))] -= dip
    currents = {"vdd_current": np.full_like(time, -0.4e-6), "vref_current": np.full_like(time, 0.02e-6),
                "vret_current": np.full_like(time, 0.09e-6)}
    return {"time": time, "out": out, "vcm": vcm, "vret": vret, "vgate": np.full_like(time, 3.2), "force": force,
            "lowest": lowest, **currents}


def test_known_record():
    found = power_modes.measure(record(), VDD)
    assert found["down_vdd_dvdd_on_ua"] == pytest.approx(0.4)
    assert found["down_vref_dvdd_off_ua"] == pytest.approx(0.02)
    assert found["down_vret_dvdd_on_ua"] == pytest.approx(0.09)
    assert found["parked_mv"] == pytest.approx(0.0, abs=1e-9)
    # 2.5 us to the release, then ln(1023 / 0.5) time constants to reach 0.5 LSB
    assert found["wake_full_us"] == pytest.approx(2.5 + 0.15 * np.log(1023 / 0.5), abs=0.01)
    assert found["wake_mid_us"] == pytest.approx(2.5 + 0.15 * np.log(512 / 0.5), abs=0.01)
    assert found["wake_high_v"] == pytest.approx(1.4 + 1023 / 1024)
    assert found["wake_below_vret_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("dip_at, entry, wake", [(MODES_EVENTS["wake_full"] + 1e-6, 0.0, -0.2),
                                                 (MODES_EVENTS["entry_mid"] + 1e-6, -0.2, 0.0)])
def test_dip_counts_in_its_own_window(dip_at, entry, wake):
    found = power_modes.measure(record(dip=0.2, dip_at=dip_at), VDD)
    assert found["lowest_entry_v"] == pytest.approx(entry, abs=1e-9)
    assert found["lowest_wake_v"] == pytest.approx(wake, abs=1e-9)


def test_dip_after_the_release_is_not_the_wake_window():
    found = power_modes.measure(record(dip=0.4, dip_at=MODES_EVENTS["wake_full"] + 3e-6), VDD)
    assert found["lowest_wake_v"] == pytest.approx(0.0, abs=1e-9)


def test_garbled_or_short_record_fails():
    good = record()
    short = {name: column[: len(column) // 2] for name, column in good.items()}
    with pytest.raises(MeasurementError):
        power_modes.measure(short, VDD)
    uneven = dict(good, out=good["out"][:-1])
    with pytest.raises(MeasurementError):
        power_modes.measure(uneven, VDD)
    never = dict(good, force=np.full_like(good["time"], VDD))
    with pytest.raises(MeasurementError, match="not released"):
        power_modes.measure(never, VDD)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(MeasurementError):
        power_modes.main(tmp_path)
