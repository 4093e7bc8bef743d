"""INL and DNL over all 1024 codes from benches/ramp.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac.metrics import MeasurementError, dnl, inl, worst  # noqa: E402
from dac.spice import check_run_log  # noqa: E402
from dac.waveform import read_columns  # noqa: E402


def main(folder):
    check_run_log(folder)
    levels = read_columns(folder / "ramp.txt", 2)[:, -1]
    if len(levels) != 1024:
        raise MeasurementError(f"ramp.txt holds {len(levels)} codes, not 1024")
    value, code = worst(inl(levels))
    print(f"inl_lsb = {abs(value):.4f}")
    print(f"inl_worst_code = {code}")
    print(f"dnl_lsb = {abs(worst(dnl(levels))[0]):.4f}")


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
