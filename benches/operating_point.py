"""Post script of the plain decks of the whole DAC that print their figures themselves: fails the run when an
operating point fell back to a transient one."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac.spice import SimulationError, check_run_log  # noqa: E402


def main(folder):
    try:
        check_run_log(folder)
    except SimulationError as error:
        raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
