"""Bench and post scripts loaded by path, since benches/ is not a package."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem + "_module", ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the ngspice log of a deck whose operating points converged directly
CLEAN_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"


def clean_run_log(folder):
    (Path(folder) / "run.log").write_text(CLEAN_LOG)
