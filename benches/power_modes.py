"""Figures of benches/power_modes.sp: power-down currents, the parked output, the lowest foot and wake-up."""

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
from make_decks import MODES_DOWN, MODES_END, MODES_EVENTS  # noqa: E402

LSB = 1 / 1024
COLUMNS = ("time", "out", "vcm", "vret", "vgate", "force", "lowest", "vdd_current", "vref_current", "vret_current")
# how far the record's last point may fall short of the deck's end
END_TOLERANCE = 1e-12
# each wake-up runs until the next event: (name, wake, end of its window)
WAKES = (("full", MODES_EVENTS["wake_full"], MODES_EVENTS["code_mid"]), ("mid", MODES_EVENTS["wake_mid"], MODES_END))
# entry and power-down: from pd rising to pd falling
ENTRIES = ((MODES_EVENTS["entry_full"], MODES_EVENTS["wake_full"]), (MODES_EVENTS["entry_mid"], MODES_EVENTS["wake_mid"]))


def window(time, start, stop):
    return (time >= start) & (time <= stop)


def release_time(time, force, half, start, stop):
    """First time after start at which force falls through half, before stop."""
    inside = np.nonzero(window(time, start, stop))[0]
    for index in inside[:-1]:
        if force[index] > half[index] and force[index + 1] <= half[index + 1]:
            return float(time[index + 1])
    raise MeasurementError(f"the code is not released between {start:g} and {stop:g} s")


def measure(record, vdd):
    """{figure: value} from the columns of COLUMNS. Currents are ngspice's i() of each source, and the power-down
    figures are their magnitudes, whichever way they flow."""
    columns = {name: np.asarray(record[name], dtype=float) for name in COLUMNS}
    time = columns["time"]
    if len({len(column) for column in columns.values()}) != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the columns must have one length, with time rising")
    if time[0] > 0 or time[-1] < MODES_END - END_TOLERANCE:
        raise MeasurementError(f"the record must run from 0 to {MODES_END:g} s")
    out, vret = columns["out"], columns["vret"]
    foot = columns["lowest"] - vret
    half = np.full_like(time, vdd / 2)
    found = {}
    parked = []
    for name, start, stop in MODES_DOWN:
        inside = window(time, start, stop)
        for supply in ("vdd", "vref", "vret"):
            found[f"down_{supply}_{name}_ua"] = abs(float(np.mean(columns[f"{supply}_current"][inside]))) * 1e6
        parked.append(float(np.max(np.abs(out[inside] - columns["vcm"][inside]))))
    found["parked_mv"] = max(parked) * 1e3
    found["lowest_entry_v"] = min(float(np.min(foot[window(time, start, stop)])) for start, stop in ENTRIES)
    lowest_wake, low, high, rail = [], [], [], []
    for name, wake, stop in WAKES:
        release = release_time(time, columns["force"], half, wake, stop)
        lowest_wake.append(float(np.min(foot[window(time, wake, release)])))
        inside = window(time, wake, stop)
        final = float(out[inside][-1])
        found[f"wake_{name}_us"] = settling_time(time[inside], out[inside], wake, final, 0.5 * LSB) * 1e6
        low.append(float(np.min(out[inside] - vret[inside])))
        high.append(float(np.max(out[inside])))
        rail.append(float(np.min(columns["vgate"][inside])))
    found["lowest_wake_v"] = min(lowest_wake)
    found["wake_below_vret_v"] = min(low)
    found["wake_high_v"] = max(high)
    found["wake_rail_min_v"] = min(rail)
    return found


def main(folder):
    check_run_log(folder)
    table = read_columns(folder / "power_modes.txt", len(COLUMNS))
    if table.shape[1] != len(COLUMNS):
        raise MeasurementError(f"{folder / 'power_modes.txt'} holds {table.shape[1]} columns, not {len(COLUMNS)}")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasurementError("SIGNOFF_VDD is not set, so the logic threshold of force is unknown")
    record = {name: table[:, column] for column, name in enumerate(COLUMNS)}
    for name, value in measure(record, float(vdd)).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
