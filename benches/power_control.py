"""Sequence of benches/power_control.sp over its pd pulses: how soon the code returns after the bias does."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from dac.metrics import MeasurementError  # noqa: E402
from dac.spice import check_run_log  # noqa: E402
from dac.waveform import read_columns  # noqa: E402

# the deck's window of pd pulses
PULSES_FROM = 29e-6
PULSES_TO = 150e-6


def edges(time, level, threshold, rising):
    """Times at which level crosses threshold, rising or falling, interpolated between samples."""
    above = level > threshold
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in found:
        if above[index + 1] != rising:
            continue
        fraction = (threshold - level[index]) / (level[index + 1] - level[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return times


def measure(time, vdd, force, cut, park, start=PULSES_FROM, stop=PULSES_TO):
    """{figure: value} over [start, stop]: the shortest wait from a return of the bias (cut falling) to the next
    release of the code (force falling), and the time with the code released while out is parked or the bias cut."""
    columns = [np.asarray(column, dtype=float) for column in (time, vdd, force, cut, park)]
    time, vdd, force, cut, park = columns
    if len({len(column) for column in columns}) != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the columns must have one length, with time rising")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record must cover {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    time, vdd, force, cut, park = (column[inside] for column in (time, vdd, force, cut, park))
    half = vdd / 2
    returns = edges(time, cut - half, 0.0, rising=False)
    releases = edges(time, force - half, 0.0, rising=False)
    if not returns:
        raise MeasurementError("no pd pulse in the window cut the bias, so the wake-up after a cut is not measured")
    waits = []
    for moment in returns:
        later = [release for release in releases if release > moment]
        if not later:
            raise MeasurementError(f"the code is not released after the bias returns at {moment:g} s")
        waits.append(later[0] - moment)
    released = force < half
    unsafe = released & ((park > half) | (cut > half))
    step = np.diff(time)
    return {"pulse_release_wait_us": min(waits) * 1e6, "pulse_cuts": float(len(returns)),
            "pulse_unsafe_ns": float(np.sum(step * unsafe[:-1])) * 1e9}


def main(folder):
    check_run_log(folder)
    table = read_columns(folder / "power_control.txt", 5)
    if table.shape[1] != 5:
        raise MeasurementError(f"{folder / 'power_control.txt'} holds {table.shape[1]} columns, not time and four levels")
    for name, value in measure(*(table[:, column] for column in range(5))).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
