"""Runs of the Verilog-A network model (model/dac10_model.va) over every code."""

from . import ladder, spice
from .trim import OFFSET_NOMINAL
from .deck import model_code, model_deck, model_trims, sweep_control
from .waveform import read_columns

UNIT = 40e3


def ideal_parameters(vos=0.0, section=4.65e3, trims=(264e3, 132e3, 66e3, 33e3)):
    """An ideal ladder of unit UNIT with the design's trim section: every leg is exactly 2R at code 7."""
    section_at_nominal = 1.0 / (1.0 / section + sum(1.0 / value for value in trims[:3]))
    switch = 1e-3
    found = {}
    for leg in range(1, ladder.LEGS + 1):
        found |= {f"t{leg}_section": section, f"t{leg}_leg": 2 * UNIT - section_at_nominal,
                  f"t{leg}_sum": switch, f"t{leg}_ret": switch}
        found |= {f"t{leg}_trim{bit}": value for bit, value in enumerate(trims)}
    found["top_series"] = UNIT
    for bit in range(ladder.BINARY_BITS):
        found |= {f"b{bit}_leg": 2 * UNIT, f"b{bit}_sum": switch, f"b{bit}_ret": switch}
    found |= {f"s{bit}_series": UNIT for bit in range(1, ladder.BINARY_BITS)}
    found |= {"termination_leg": 2 * UNIT, "termination_switch": switch}
    found |= {"feedback": 2 * UNIT / 8, "gain": 1e7, "rout": 1e-3, "vos": vos, "offset_step": 0.11e-3}
    return found


def levels(parameters, trim_codes, folder, name, offset_code=OFFSET_NOMINAL, environment=None, transient_op=False, **pins):
    """Output of every code, trims held at trim_codes and the op-amp at offset_code. pins are model_deck's source
    settings. transient_op lets an operating point fall back to a transient one, which only the tests' ideal ladder
    needs."""
    control = model_trims(trim_codes, offset_code) + sweep_control(f"{name}.txt", model_code)
    spice.run(model_deck(f"Network model, {name}", parameters, control, **pins), folder, name, environment=environment,
              transient_op=transient_op)
    found = read_columns(folder / f"{name}.txt", 2)[:, -1]
    if len(found) != ladder.CODES:
        raise spice.SimulationError(f"{name}.txt holds {len(found)} codes, not {ladder.CODES}")
    return found


def outputs(parameters, settings, folder, name, environment=None, probe="v(out)", transient_op=False, **pins):
    """The probed voltage at each (code, trim codes, offset code) setting, in order."""
    control = ["set wr_singlescale", "set appendwrite", f"shell rm -f {name}.txt"]
    for code, trims, offset_code in settings:
        control += model_trims(trims, offset_code) + model_code(code) + ["op", f"wrdata {name}.txt {probe}"]
    spice.run(model_deck(f"Network model, {name}", parameters, control, **pins), folder, name, environment=environment,
              transient_op=transient_op)
    found = read_columns(folder / f"{name}.txt", 2)[:, -1]
    if len(found) != len(settings):
        raise spice.SimulationError(f"{name}.txt holds {len(found)} outputs, not {len(settings)}")
    return found
