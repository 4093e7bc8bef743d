"""Error of the major-carry codes from the endpoint line, and the span, from benches/transfer.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac.spice import check_run_log, require, values  # noqa: E402

CODES = [0, 1, 63, 64, 127, 128, 255, 256, 383, 384, 511, 512, 639, 640, 767, 768, 895, 896, 1022, 1023]
VCM = 1.4
SPAN = 1.0
FEET = ["t4_foot"] + [f"b{bit}_foot" for bit in range(7)]


def main(folder):
    found = values(check_run_log(folder))
    levels = np.array(require(found, [f"out_{code:04d}" for code in CODES]))
    step = (levels[-1] - levels[0]) / 1023
    errors = (levels - levels[0] - step * np.array(CODES)) / step
    print(f"error_lsb = {np.max(np.abs(errors)):.4f}")
    print(f"zero_error_mv = {(levels[0] - VCM) * 1e3:.4f}")
    print(f"full_scale_error_mv = {(levels[-1] - VCM - SPAN * 1023 / 1024) * 1e3:.4f}")
    print(f"lowest_foot_v = {min(require(found, [f'low_{foot}' for foot in FEET])):.4f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
