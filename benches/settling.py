"""Settling time of benches/settling.sp: code 0 to 512 within 0.5 LSB of the final output."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac.spice import check_run_log  # noqa: E402
from dac.waveform import read_columns, settling_time  # noqa: E402

STEP_TIME = 1e-6
HALF_BAND = 0.5 / 1024  # 0.5 LSB of the 1 V span


def main(folder):
    check_run_log(folder)
    table = read_columns(folder / "settling.txt", 2)
    time, out = table[:, 0], table[:, -1]
    final = out[-1]
    print(f"settle_us = {settling_time(time, out, STEP_TIME, final, HALF_BAND) * 1e6:.4f}")
    print(f"final_v = {final:.6f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
