"""Stability with the res_high_po units' perimeter capacitance added to a finished stability run.

The combined models give a res_high_po_1p41 unit only its area capacitance (about 26 fF at l = 172.5 um),
and Magic's extraction gives the resistor body none, so the kit's perimeter part (about 21 fF a unit) is
missing from every simulation. This script copies one stability run, puts half of that capacitance on
each end of every unit of dac_core, runs ngspice again with the run's own start-up file, and prints the
margins from benches/stability.py.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import stability  # noqa: E402

PERIMETER = 21e-15
UNIT_MODEL = "sky130_fd_pr__res_high_po_1p41"
UNIT_LENGTH = "l=172.5"


def with_perimeter(text, capacitance=PERIMETER):
    """dac_core's text with capacitance / 2 from each end of every unit to vss; units whose ends meet are dummies."""
    lines, inside, count = [], False, 0
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith(".subckt dac_core"):
            inside = True
        elif inside and lower.startswith(".ends"):
            inside = False
        words = lower.split()
        if inside and len(words) > 5 and UNIT_MODEL in words and UNIT_LENGTH in words and words[1] != words[2]:
            lines += [f"cperimeter{count}_r0 {words[1]} vss {capacitance / 2:g}",
                      f"cperimeter{count}_r1 {words[2]} vss {capacitance / 2:g}"]
            count += 1
        lines.append(line)
    if count == 0:
        raise SystemExit("no res_high_po_1p41 unit found in dac_core")
    return "\n".join(lines) + "\n", count


def main(output, corner):
    source = Path(output) / "spec" / "stability" / corner
    startup = Path(output) / "spice"
    if not (source / "cells.spice").is_file() or not (startup / ".spiceinit").is_file():
        raise SystemExit(f"{source} holds no finished stability run")
    folder = source.with_name(f"{corner}_perimeter")
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder)
    text, count = with_perimeter((folder / "cells.spice").read_text())
    (folder / "cells.spice").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(startup.resolve())))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    print(f"perimeter_units = {count}")
    stability.main(folder)


if __name__ == "__main__":
    main(*sys.argv[1:3])
