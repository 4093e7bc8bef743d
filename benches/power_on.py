"""Figures of benches/power_on.sp: the lowest foot, out's range and the reference currents until the code is
released, and the state at the end."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from dac.metrics import MeasurementError  # noqa: E402
from dac.spice import check_run_log  # noqa: E402
from dac.waveform import read_columns  # noqa: E402

COLUMNS = ("time", "out", "vret", "force", "lowest", "vdd_current", "vref_current", "vret_current", "pd_open")
# force counts as released below this fraction of the supply at the end
RELEASED = 0.5


def measure(record, released_expected):
    """{figure: value} from the columns of COLUMNS. The power-up runs until force last falls, or to the end of the
    record when the DAC stays powered down (pd open), which released_expected tells apart."""
    columns = {name: np.asarray(record[name], dtype=float) for name in COLUMNS}
    time = columns["time"]
    if len({len(column) for column in columns.values()}) != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the columns must have one length, with time rising")
    force = columns["force"]
    level = RELEASED * float(np.max(force))
    if level <= 0:
        raise MeasurementError("force never rises, so the power-down state was never applied")
    low = force < level
    falls = np.nonzero(~low[:-1] & low[1:])[0]
    if released_expected:
        if not len(falls) or not low[-1]:
            raise MeasurementError("the code is never released, or is forced again at the end")
        stop = int(falls[-1]) + 1
    else:
        if low[-1]:
            raise MeasurementError("the DAC left power-down with pd open")
        stop = len(time)
    span = slice(0, stop)
    vret = columns["vret"]
    return {"lowest_v": float(np.min(columns["lowest"][span] - vret[span])),
            "out_below_vret_v": float(np.min(columns["out"][span] - vret[span])),
            "out_high_v": float(np.max(columns["out"][span])),
            "vref_peak_ua": float(np.max(np.abs(columns["vref_current"][span]))) * 1e6,
            "vret_peak_ua": float(np.max(np.abs(columns["vret_current"][span]))) * 1e6,
            "released_us": float(time[stop - 1]) * 1e6 if released_expected else -1.0,
            "out_end_v": float(columns["out"][-1])}


def main(folder):
    check_run_log(folder)
    table = read_columns(folder / "power_on.txt", len(COLUMNS))
    if table.shape[1] != len(COLUMNS):
        raise MeasurementError(f"{folder / 'power_on.txt'} holds {table.shape[1]} columns, not {len(COLUMNS)}")
    record = {name: table[:, column] for column, name in enumerate(COLUMNS)}
    cases = set(np.round(record["pd_open"], 6))
    if cases not in ({0.0}, {1.0}):
        raise MeasurementError(f"the pd_open column holds {sorted(cases)}, not one 0 or 1")
    for name, value in measure(record, released_expected=cases == {0.0}).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
