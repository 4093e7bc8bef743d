"""Running ngspice in batch mode and reading what it printed."""

import math
import os
import re
import subprocess
from pathlib import Path

from .metrics import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a min or max measure prints its time after the value: "low = 1.37e+00 at= 4.4e-05"
VALUE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|singular matrix|Too (few|many) parameters")
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
# When Newton's iteration, gmin stepping and source stepping all fail on an operating point, ngspice
# prints on stderr
#   Warning: Dynamic gmin stepping failed
#   Warning: True gmin stepping failed
#   Warning: source stepping failed
#   Note: Transient op started
#   Note: Transient op finished successfully
# and takes the end of a short transient as the operating point. That end need not be a DC solution:
# the gate rail recharges with 2.6 us, and a latch can be left between its states.
TRANSIENT_FALLBACK = re.compile(r"^\s*Note: Transient op started", re.M)
FAILED_STEPPING = re.compile(r"^\s*Warning: ((?:Dynamic |True )?gmin stepping|source stepping) failed", re.M | re.I)


class SimulationError(RuntimeError):
    """ngspice failed, or printed nothing that could be read."""


def run(deck, folder, name, timeout=600, environment=None, transient_op=False):
    """Write the deck, run ngspice on it in the folder, and return the log text. An operating point that fell
    back to a transient one fails, unless transient_op is set."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(environment or os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran longer than {timeout} s on {path}") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path} (exit {done.returncode}): {errors[:3]}")
    if transient_op:
        return log
    try:
        return check_operating_points(log)
    except SimulationError as error:
        raise SimulationError(f"{path}: {error}") from None


def check_operating_points(log):
    """The log, unless an operating point in it fell back to a transient one."""
    if TRANSIENT_FALLBACK.search(log):
        failed = [f"{name} failed" for name in FAILED_STEPPING.findall(log)]
        raise SimulationError(f"an operating point fell back to a transient one ({', '.join(failed) or 'no stepping logged'})")
    return log


def check_run_log(folder):
    """signoff's ngspice log of a plain deck, run.log in folder, unless an operating point in it fell back to a
    transient one."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise SimulationError(f"there is no ngspice log {path}")
    try:
        return check_operating_points(path.read_text())
    except SimulationError as error:
        raise SimulationError(f"{path}: {error}") from None


def values(log):
    """{name: last value} of every 'name = number' line."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def require(found, names):
    """The named values, in order; a name that ngspice did not print, or printed as no number, fails."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {missing[:5]}{' and more' if len(missing) > 5 else ''}")
    numbers = [found[name] for name in names]
    if not all(math.isfinite(number) for number in numbers):
        raise SimulationError("ngspice printed a value that is not a finite number")
    return numbers


def check_conditions(log, temperature, supply, supply_name="trim_vdd"):
    """Fail unless every analysis in the log ran at the temperature and the printed supply is the one asked for."""
    temperatures = {float(value) for value in ANALYSIS_TEMPERATURE.findall(log)}
    if not temperatures:
        raise MeasurementError("the log shows no analysis, so its temperature is unknown")
    if any(abs(value - temperature) > 0.01 for value in temperatures):
        raise MeasurementError(f"the log ran at {sorted(temperatures)} C, not {temperature} C")
    printed = values(log).get(supply_name)
    if printed is None:
        raise MeasurementError(f"the log does not print {supply_name}")
    if abs(printed - supply) > 1e-6:
        raise MeasurementError(f"the log ran at {supply_name} = {printed} V, not {supply} V")
    return sorted(temperatures)[0], printed
