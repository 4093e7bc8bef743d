"""Gate-signal crossing, delay and idle current of the decoder from benches/decoder.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac.metrics import MeasurementError  # noqa: E402
from dac.waveform import settling_time  # noqa: E402

PAIRS = [f"t{leg}" for leg in range(1, 8)] + [f"b{bit}" for bit in range(7)]
PINS = [f"code{bit}" for bit in range(10)]
SETTLE_BAND = 0.1  # of vdd
IDLE_DRIFT = 0.1  # allowed change of the idle current across its window
# Pin crossings closer than this are one step, and each step's window closes this long
# before the next step's 50 % point, because the pins start to move 2.5 ns ahead of it.
GUARD = 10e-9


def read_record(path):
    """Columns of a wrdata file written with wr_vecnames, by vector name."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path} cannot be read as numbers: {error}") from error
    needed = ["time", "v(vdd)", "v(dvdd)", "i(vsupply)"] + [f"v({pin})" for pin in PINS]
    needed += [f"v({side}_{pair})" for pair in PAIRS for side in ("sum", "ret")]
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path} holds {table.shape} values under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not finite")
    record = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(record["time"]) <= 0):
        raise MeasurementError(f"{path} has time that does not rise")
    return record


def crossing_levels(first, second):
    """Voltages at which two signals cross, by linear interpolation between samples."""
    difference = first - second
    index = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return first[index] + fraction * (first[index + 1] - first[index])


def level_crossings(time, value, threshold):
    """Times at which a signal passes a threshold."""
    above = value > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def steered(code):
    """Pairs whose sum switch is on at a code."""
    legs = {f"t{leg}" for leg in range(1, 8) if code >> 7 >= leg}
    return legs | {f"b{bit}" for bit in range(7) if (code >> bit) & 1}


def code_at(record, moment):
    levels = [np.interp(moment, record["time"], record[f"v({pin})"]) for pin in PINS]
    return sum(1 << bit for bit, level in enumerate(levels) if level > record["v(dvdd)"][0] / 2)


def edges(record):
    """Start of each code step (its first pin's 50 % point of dvdd) and the end of the window that it owns."""
    time, half = record["time"], record["v(dvdd)"][0] / 2
    points = sorted(moment for pin in PINS for moment in level_crossings(time, record[f"v({pin})"], half))
    if not points:
        raise MeasurementError("no code pin switches")
    starts = [points[0]] + [later for earlier, later in zip(points, points[1:]) if later - earlier > GUARD]
    closes = [start - GUARD for start in starts[1:]] + [time[-1]]
    return starts, closes


def off_rail(sum_, ret, on, vdd, band):
    """Whether a pair's samples leave the rails that its state needs by more than band."""
    return np.max(np.abs(sum_ - (vdd if on else 0.0))) > band or np.max(np.abs(ret - (0.0 if on else vdd))) > band


def mean_current(time, current, index):
    """Time average of the current drawn from a supply over samples `index`."""
    return float(-np.trapezoid(current[index], time[index]) / (time[index[-1]] - time[index[0]]))


def measure(record):
    """Lowest crossing, largest delay and idle supply current, with the pair and step of each worst case."""
    time, vdd = record["time"], float(np.mean(record["v(vdd)"]))
    band = SETTLE_BAND * vdd
    starts, closes = edges(record)
    lowest, slowest = (np.inf, None), (-np.inf, None)
    old = code_at(record, time[0])
    for start, close in zip(starts, closes):
        new = code_at(record, close)
        window = (time >= start - GUARD) & (time <= close)
        if np.count_nonzero(window) < 2:
            raise MeasurementError(f"the step at {start:.4g} s has no samples")
        for pair in PAIRS:
            sum_, ret = record[f"v(sum_{pair})"][window], record[f"v(ret_{pair})"][window]
            on = pair in steered(new)
            if off_rail(sum_[-1], ret[-1], on, vdd, band):
                raise MeasurementError(f"pair {pair} is not steered as code {new} needs at {close:.4g} s")
            for level in crossing_levels(sum_, ret):
                if level < lowest[0]:
                    lowest = (float(level), (pair, old, new))
            if on == (pair in steered(old)):
                continue
            delay = max(settling_time(time[window], signal, start, signal[-1], band) for signal in (sum_, ret))
            if delay > slowest[0]:
                slowest = (delay, (pair, old, new))
        old = new
    if slowest[1] is None:
        raise MeasurementError("no pair changed over")

    # idle current
    # It is taken over the second half of the hold before the first step. After a step, the
    # inner nodes of the gates' series stacks drift back for microseconds and draw a few nA.
    close = starts[0] - GUARD
    idle = (time >= close / 2) & (time <= close)
    if np.count_nonzero(idle) < 4:
        raise MeasurementError("the first code is held too briefly for an idle current")
    for pair in PAIRS:
        on = pair in steered(code_at(record, time[0]))
        if off_rail(record[f"v(sum_{pair})"][idle], record[f"v(ret_{pair})"][idle], on, vdd, band):
            raise MeasurementError(f"pair {pair} is not steered as the first code needs while idle")
    halves = [mean_current(time, record["i(vsupply)"], part) for part in np.array_split(np.nonzero(idle)[0], 2)]
    current = (halves[0] + halves[1]) / 2
    if not current > 0:
        raise MeasurementError(f"the idle supply current is {current:.3g} A, not a positive value")
    if abs(halves[0] - halves[1]) > IDLE_DRIFT * current:
        raise MeasurementError(f"the idle supply current still moves, {halves[0]:.3g} A then {halves[1]:.3g} A")
    return lowest, slowest, float(current)


def main(folder):
    (crossing, where_crossing), (delay, where_delay), current = measure(read_record(folder / "decoder.txt"))
    print("lowest crossing: pair {}, code {} to {}".format(*where_crossing))
    print("longest delay: pair {}, code {} to {}".format(*where_delay))
    print(f"crossing_min_v = {crossing:.4f}")
    print(f"delay_max_ns = {delay * 1e9:.3f}")
    print(f"idle_current_ua = {current * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasurementError as error:
        raise SystemExit(f"decoder: {error}")
