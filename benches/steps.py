"""Settling, glitch impulse, excursions, gate-rail droop and the rail's slow recovery of benches/steps.sp:
full scale and the major carry, both ways, with the carry's one-LSB references."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from dac.metrics import MeasurementError  # noqa: E402
from dac.spice import check_run_log  # noqa: E402
from dac.waveform import excursion, glitch_impulse, largest_deviation, read_columns, settling_time  # noqa: E402
from make_decks import STEP_CODES, step_times  # noqa: E402

LSB = 1 / 1024
HALF_BAND = 0.5 * LSB
# Each step's area is taken over the first microsecond after the code pins move, which holds the
# whole glitch and the loop's settling of a one-LSB step, against the settled output: the value at
# the end of the step's hold.
GLITCH_WINDOW = 1e-6
# The glitch of each carry is its area less that of a one-LSB step the same way that moves bit 0
# alone, so that a clean first-order step through the loop reads zero.
CARRIES = {"rise_carry": "rise_reference", "fall_carry": "fall_reference"}
# From the end of that window to the end of a 10 us hold, the output's area against its settled
# value is the gate rail's slow recovery, which the glitch leaves out.
RAIL_STEPS = ("rise_mid", "rise_carry", "rise_reference", "fall_reference", "fall_carry")
# The rail's droop is judged on the full-scale steps, where every switch pair changes. The output's
# drift from 2 us after such a step to the end of its hold is the droop's own effect, since the
# loop has settled by then.
DROOP_STEPS = ("rise_full", "fall_full")
DRIFT_FROM = 2e-6
DRIFT_BEFORE_END = 10e-9
NAMES = {(0, 1023): "rise_full", (1023, 0): "fall_full", (0, 511): "rise_mid", (511, 512): "rise_carry",
         (512, 513): "rise_reference", (513, 512): "fall_reference", (512, 511): "fall_carry"}
# how far the record's last point may fall short of the deck's end
END_TOLERANCE = 1e-12


def step_table():
    """(name, time of the pin edge, end of the hold, code before, code after) of every step of the deck."""
    times, end = step_times()
    ends = times[2:] + [end]
    rows = []
    for index in range(1, len(STEP_CODES)):
        before, after = STEP_CODES[index - 1], STEP_CODES[index]
        rows.append((NAMES[(before, after)], times[index], ends[index - 1], before, after))
    return rows


def larger(first, second):
    """The larger magnitude of two figures."""
    return max(abs(first), abs(second))


def measure(time, out, summing, vcm, rail):
    """{figure: value} of every step."""
    time = np.asarray(time, dtype=float)
    _, end = step_times()
    if len(time) < 2 or time[-1] < end - END_TOLERANCE:
        raise MeasurementError(f"the record ends at {time[-1] if len(time) else 0:g} s, before the deck's end at {end:g} s")
    figures = {}
    for name, start, stop, _, _ in step_table():
        if name in DROOP_STEPS:
            during = (time >= start) & (time < stop)
            figures[f"droop_mv_{name}"] = (float(np.interp(start, time, rail)) - float(np.min(rail[during]))) * 1e3
            drift = np.interp([start + DRIFT_FROM, stop - DRIFT_BEFORE_END], time, out)
            figures[f"drift_lsb_{name}"] = (drift[1] - drift[0]) / LSB
        initial = float(np.interp(start, time, out))
        last = time < stop
        final = float(out[last][-1])
        figures[f"settle_us_{name}"] = settling_time(time[last], out[last], start, final, HALF_BAND) * 1e6
        figures[f"area_pvs_{name}"] = glitch_impulse(time, out, start, start + GLITCH_WINDOW, final) * 1e12
        if name in RAIL_STEPS:
            figures[f"rail_tail_pvs_{name}"] = glitch_impulse(time, out, start + GLITCH_WINDOW, stop, final) * 1e12
        above, below = excursion(time, out, start, stop, initial, final)
        figures[f"above_lsb_{name}"] = above / LSB
        figures[f"below_lsb_{name}"] = below / LSB
        figures[f"sum_peak_mv_{name}"] = largest_deviation(time, summing, vcm, start, stop) * 1e3
        figures[f"final_v_{name}"] = final
    for carry, reference in CARRIES.items():
        figures[f"glitch_pvs_{carry}"] = figures[f"area_pvs_{carry}"] - figures[f"area_pvs_{reference}"]
    figures["glitch_carry_pvs"] = larger(figures["glitch_pvs_rise_carry"], figures["glitch_pvs_fall_carry"])
    figures["rail_tail_pvs"] = larger(figures["rail_tail_pvs_rise_carry"], figures["rail_tail_pvs_fall_carry"])
    figures["droop_mv"] = max(figures[f"droop_mv_{name}"] for name in DROOP_STEPS)
    return figures


def main(folder):
    check_run_log(folder)
    table = read_columns(folder / "steps.txt", 5)
    if table.shape[1] != 5:
        raise MeasurementError(f"{folder / 'steps.txt'} holds {table.shape[1]} columns, not time and four voltages")
    time, out, summing, vcm, rail = (table[:, column] for column in range(5))
    figures = measure(time, out, summing, vcm, rail)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if not name.startswith("final") else f"{name} = {value:.6f}")
    edges = " ".join(f"{name} {start:g}" for name, start, _, _, _ in step_table())
    np.savetxt(folder / "steps_waveforms.txt", table, fmt="%.9e",
               header=f"time_s out_v sum_v vcm_v vgate_v\npin edges (s): {edges}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
