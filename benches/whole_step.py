"""Registers and shifters of the whole-circuit bench, at its step bound and at one ten times smaller."""

import dataclasses
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole  # noqa: E402
from dac import deck, flow, spice  # noqa: E402

FINER = 10
PINS = whole.CODE_PINS + whole.TRIM_PINS + whole.OFFSET_PINS

# The registers need no settling time between loads, so the guard keeps the bench's loads, edges
# and step bounds but spaces the loads 150 ns apart and checks 100 ns after each one.
SPACING = 150e-9
LOADS = [dataclasses.replace(load, time=whole.LOADS[0].time + index * SPACING) for index, load in enumerate(whole.LOADS)]
CHECKS = [whole.CHECKS[0]] + [dataclasses.replace(check, time=load.time + 100e-9)
                              for check, load in zip(whole.CHECKS[1:], LOADS)]
END = LOADS[-1].time + SPACING


def trim_switches():
    """{bit: device and sizes} of leg 1's trim switches in circuits/dac_core.spice."""
    found = {}
    for line in (deck.CIRCUITS / "dac_core.spice").read_text().splitlines():
        match = re.match(r"xmt1_trim(\d) \S+ \S+ \S+ \S+ (sky130_fd_pr__nfet_g5v0d10v5 .*)$", line)
        if match:
            found[int(match[1])] = match[2]
    if sorted(found) != [0, 1, 2, 3]:
        raise SystemExit("circuits/dac_core.spice does not hold leg 1's four trim switches")
    return found



def reset_value(pin):
    """The level that power-down forces on a pin's shifter: code 0, trim 7 and offset code 32."""
    if pin.startswith("trim"):
        return int(int(pin[-1]) < 3)
    return int(pin == "offset5")

def shifters():
    """The 44 shifters as dac10 places them, each into its next stage.

    A code pin drives a decoder input buffer with its rail inverter, and a trim pin the gate of its
    trim switch, with drain and source on vss so that the gate sees its whole channel. An offset pin
    drives nothing yet, since the op-amp's tap switches are not in the netlist, so its shifter
    switches faster here than it will in dac10."""
    switches = trim_switches()
    lines = []
    for pin in PINS:
        lines.append(f"xshift_{pin} vdd dvdd 0 0 vdd {pin} {pin}_high level_shifter_force{reset_value(pin)}")
        if pin.startswith("code"):
            lines += [f"xbuffer_{pin} {pin}_high {pin}_buffer vdd 0 thermo_decoder_input",
                      f"xrail_{pin} {pin}_buffer {pin}_rail vdd 0 thermo_decoder_rail"]
        elif pin.startswith("trim"):
            lines.append(f"xswitch_{pin} 0 {pin}_high 0 0 {switches[int(pin[-1])]}")
    return lines


def probes():
    lines = []
    for check in CHECKS:
        for pin in PINS:
            lines.append(f".meas tran pin_{pin}_{check.name} find v({pin}) at={check.time:.6g}")
            lines.append(f".meas tran shifted_{pin}_{check.name} find v({pin}_high) at={check.time:.6g}")
    return lines


def step_deck(bench, scale):
    lines = [f"* Registers and shifters, step bounds divided by {scale}", f'.include "{bench.header}"',
             f'.include "{bench.netlist}"', f'.include "{whole.REGISTERS}"',
             ".param vdig = {dvdd}", "vsupply vdd 0 {vdd}", "vdigital digital 0 {dvdd}", "rdigital digital dvdd 1",
             *whole.registers_instance(), *shifters(), *whole.transient(scale, LOADS, END), *probes(), ".end"]
    return "\n".join(lines) + "\n"


def levels(found, supply, digital_supply):
    """{(check, pin, side): True for high} of every register output and shifter output at every check."""
    result = {}
    for check in CHECKS:
        for pin in PINS:
            pin_level, shifted = spice.require(found, [f"pin_{pin}_{check.name}", f"shifted_{pin}_{check.name}"])
            result[(check.name, pin, "register")] = pin_level > digital_supply / 2
            result[(check.name, pin, "shifter")] = shifted > supply / 2
    return result


def differences(own, fine, supply, digital_supply):
    """Outputs whose level at a check differs between the two runs."""
    own_levels = levels(own, supply, digital_supply)
    fine_levels = levels(fine, supply, digital_supply)
    return sum(own_levels[key] != fine_levels[key] for key in own_levels)


def errors(found, supply, digital_supply):
    """Outputs not at the value that the loads put there."""
    found_levels = levels(found, supply, digital_supply)
    wrong = 0
    for check in CHECKS:
        for pin, bit in whole.expected_bits(check).items():
            wrong += (found_levels[(check.name, pin, "register")] != bool(bit))
            wrong += (found_levels[(check.name, pin, "shifter")] != bool(bit))
    return wrong


def main():
    bench = flow.Bench()
    if not whole.REGISTERS.is_file():
        raise SystemExit(f"{whole.REGISTERS} does not exist: run make logic")
    runs = {}
    for name, scale in (("own", 1), ("fine", FINER)):
        start = time.monotonic()
        log = spice.run(step_deck(bench, scale), bench.folder, f"step_{name}", timeout=1800, environment=bench.environment)
        runs[name] = (spice.values(log), time.monotonic() - start)
    own, fine = runs["own"][0], runs["fine"][0]
    print(f"differences = {differences(own, fine, bench.supply, bench.digital_supply)}")
    print(f"own_errors = {errors(own, bench.supply, bench.digital_supply)}")
    print(f"fine_errors = {errors(fine, bench.supply, bench.digital_supply)}")
    print(f"own_s = {runs['own'][1]:.0f}")
    print(f"fine_s = {runs['fine'][1]:.0f}")


if __name__ == "__main__":
    main()
