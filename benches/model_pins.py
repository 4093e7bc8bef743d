"""Pin-driven view of the model against the transistors at the transfer bench's codes."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from dac import deck, flow, ladder, metrics, spice, trim  # noqa: E402
from make_decks import TRANSFER_CODES  # noqa: E402

OSDI = deck.ROOT / "build" / "dac10_pins.osdi"
TRIM_BITS = 4


def pin_names():
    codes = [f"code{bit}" for bit in range(ladder.BITS - 1, -1, -1)]
    trims = [f"trim{leg}_{bit}" for leg in range(1, ladder.LEGS + 1) for bit in range(TRIM_BITS)]
    offsets = [f"offset{bit}" for bit in range(deck.OFFSET_BITS - 1, -1, -1)]
    return codes + trims + offsets


def pins_deck(title, parameters, dvdd, control, vref_resistance=10, vcm_resistance=10, vret_resistance=1, vcm_offset=0.0,
              osdi=OSDI):
    """dac10_pins on the testbench's sources, its code, trim and offset pins driven from dvdd through 1 kOhm.

    The pin sources are named as the transistor fixture's, so deck.set_code, deck.set_trims and deck.set_offset
    drive them."""
    if not Path(osdi).is_file():
        raise spice.SimulationError(f"{osdi} does not exist: compile model/dac10_pins.va with openvaf")
    values, vref_resistance = deck.model_card(parameters, vref_resistance)
    lines = [f"* {title}", ".option reltol=1e-8 vntol=1e-9 abstol=1e-12",
             f"vdigital dvdd 0 {dvdd:.12g}",
             "vreference reference 0 0.4", f"rreference reference vref {vref_resistance:.12g}",
             f"vcommon common 0 {1.4 + vcm_offset:.12g}", f"rcommon common vcm {vcm_resistance:g}",
             "vreturn return 0 1.4", f"rreturn return vret {vret_resistance:g}"]
    for pin in pin_names():
        lines += [f"v{pin} {pin}_pin 0 0", f"r{pin} {pin}_pin {pin} 1k"]
    lines += [".model pins dac10_pins " + values,
              *instance_lines("npins", "dvdd vref vcm vret out", pin_names(), "pins"),
              ".control", f"pre_osdi '{osdi}'", "set numdgt=12", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def instance_lines(name, head, pins, model):
    lines, line = [], f"{name} {head}"
    for pin in pins:
        if len(line) + len(pin) > 100:
            lines.append(line)
            line = "+"
        line += f" {pin}"
    return lines + [line + f" {model}"]


def pin_outputs(parameters, settings, dvdd, folder, name, environment=None, **pins):
    """Output of the pin-driven view at each (code, trim codes, offset code) setting, in order.
    pins are pins_deck's source settings."""
    control = []
    for index, (code, trims, offset) in enumerate(settings):
        control += deck.set_trims(trims, dvdd) + deck.set_offset(offset, dvdd) + deck.set_code(code, dvdd) + ["op"]
        control += deck.print_value(f"out_{index:04d}", "v(out)")
    text = pins_deck(f"Pin-driven model, {name}", parameters, dvdd, control, **pins)
    return read_outputs(spice.run(text, folder, name, environment=environment), len(settings))


def read_outputs(log, count):
    return np.array(spice.require(spice.values(log), [f"out_{index:04d}" for index in range(count)]))


def transistor_levels(bench, trim_codes, offset_code, vdig, codes, name="transistors"):
    control = deck.set_trims(trim_codes, vdig) + deck.set_offset(offset_code, vdig)
    for index, code in enumerate(codes):
        control += deck.set_code(code, vdig) + ["op"] + deck.print_value(f"out_{index:04d}", "v(out)")
    text = deck.transistor_deck("Whole DAC on transistors at the transfer codes", bench.header, bench.netlist, vdig, control,
                                return_resistance=bench.return_resistance, vcm_offset=bench.vcm_offset, first_code=codes[0])
    return read_outputs(bench.run(text, name), len(codes))


def largest_error(model, transistors, codes):
    """Largest |model - transistors| in LSB of the transistors' line through codes 0 and 1023, and its code."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    codes = list(codes)
    if 0 not in codes or ladder.CODES - 1 not in codes:
        raise metrics.MeasurementError("the codes must hold 0 and 1023 to set the LSB")
    lsb = (transistors[codes.index(ladder.CODES - 1)] - transistors[codes.index(0)]) / (ladder.CODES - 1)
    if not lsb > 0:
        raise metrics.MeasurementError(f"the transistors' LSB is {lsb:g} V, not positive")
    error, index = metrics.worst((model - transistors) / lsb)
    return abs(error), codes[index]


def main():
    bench = flow.Bench()
    dvdd = bench.digital_supply
    result = trim.search(flow.measure_for_trim(bench))
    parameters, _ = flow.extract_model(bench, result.codes, result.offset_code)
    settings = [(code, result.codes, result.offset_code) for code in TRANSFER_CODES]
    model = pin_outputs(parameters, settings, dvdd, bench.folder, "model_pins", environment=bench.environment,
                        vret_resistance=bench.return_resistance, vcm_offset=bench.vcm_offset)
    transistors = transistor_levels(bench, result.codes, result.offset_code, dvdd, TRANSFER_CODES)
    error, code = largest_error(model, transistors, TRANSFER_CODES)
    print(f"error_lsb = {error:.4f}")
    print(f"error_code = {code}")
    print(f"dvdd_v = {dvdd:g}")
    for leg, value in enumerate(result.codes, start=1):
        print(f"trim_code_{leg} = {value}")
    print(f"offset_code = {result.offset_code}")


if __name__ == "__main__":
    main()
