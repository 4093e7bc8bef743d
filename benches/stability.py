"""Phase margin and unity-gain frequency from the two probe runs of benches/stability.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac.loop import falling_corner, loop_gain, phase_at, phase_margin  # noqa: E402
from dac.spice import check_run_log  # noqa: E402
from dac.waveform import read_columns  # noqa: E402


def complex_column(table, index):
    return table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]


def main(folder):
    check_run_log(folder)
    voltages = read_columns(folder / "stability_voltage.txt", 9)
    currents = read_columns(folder / "stability_current.txt", 5)
    network = read_columns(folder / "stability_feedback.txt", 9)
    if len({voltages.shape[0], currents.shape[0], network.shape[0]}) != 1 or not (
            np.allclose(voltages[:, 0], currents[:, 0]) and np.allclose(voltages[:, 0], network[:, 0])):
        raise SystemExit("the probe runs do not share their frequencies")
    frequency = voltages[:, 0]
    for index, name in enumerate(("zero", "full")):
        drive, out = complex_column(voltages, 2 * index), complex_column(voltages, 2 * index + 1)
        from_driver = -complex_column(currents, index)
        gain = loop_gain(-drive / out, -from_driver / (from_driver + 1.0))
        margin, crossing = phase_margin(frequency, gain)
        print(f"pm_{name}_deg = {margin:.3f}")
        print(f"ugb_{name}_mhz = {crossing / 1e6:.4f}")
        print(f"dc_loop_gain_{name}_db = {20 * np.log10(abs(gain[0])):.2f}")
        feedback = complex_column(network, 2 * index) / complex_column(network, 2 * index + 1)
        if name == "zero":
            # at full scale the feedback capacitor balances the ladder, and the network stays within 1 dB
            print(f"feedback_f3db_{name}_mhz = {falling_corner(frequency, feedback) / 1e6:.4f}")
        print(f"feedback_phase_at_ugb_{name}_deg = {phase_at(frequency, feedback, crossing):.3f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
