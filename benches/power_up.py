"""Output and pin currents of benches/power_up.sp: vdd absent with the references up, then vdd ramped."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from dac.metrics import MeasurementError  # noqa: E402
from dac.spice import check_run_log  # noqa: E402
from dac.waveform import read_columns, settling_time  # noqa: E402
from make_decks import POWER_ABSENT, POWER_END  # noqa: E402

LSB = 1 / 1024
# the state with vdd absent is read 0.1 us before the ramp starts
ABSENT_AT = POWER_ABSENT - 0.1e-6
# how far the record's last point may fall short of the deck's end
END_TOLERANCE = 1e-12


def measure(time, out, return_current, reference_current, supply_current):
    """{figure: value}. Each current is ngspice's i() of its source, positive into the source's + terminal,
    so a source that feeds the circuit reads negative."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0) or time[0] > 0 or time[-1] < POWER_END - END_TOLERANCE:
        raise MeasurementError(f"the record must run from 0 to {POWER_END:g} s with time rising")
    before = np.interp(ABSENT_AT, time, out), *(np.interp(ABSENT_AT, time, current)
                                                for current in (return_current, reference_current, supply_current))
    after = time >= POWER_ABSENT
    peak = int(np.argmax(np.where(after, out, -np.inf)))
    low = peak + int(np.argmin(out[peak:]))
    final = float(out[-1])
    return {"out_absent_v": before[0], "vret_feeds_absent_ua": -before[1] * 1e6, "vref_feeds_absent_ua": -before[2] * 1e6,
            "vdd_feeds_absent_ua": -before[3] * 1e6, "out_peak_v": float(out[peak]), "out_peak_us": (time[peak] - POWER_ABSENT) * 1e6,
            "out_low_after_peak_v": float(out[low]), "out_low_after_peak_us": (time[low] - POWER_ABSENT) * 1e6, "out_final_v": final,
            "settle_us": settling_time(time, out, POWER_ABSENT, final, 0.5 * LSB) * 1e6}


def main(folder):
    check_run_log(folder)
    table = read_columns(folder / "power_up.txt", 5)
    if table.shape[1] != 5:
        raise MeasurementError(f"{folder / 'power_up.txt'} holds {table.shape[1]} columns, not time, out and three currents")
    for name, value in measure(*(table[:, column] for column in range(5))).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
