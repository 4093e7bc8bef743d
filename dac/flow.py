"""Runs shared by the linearity and agreement benches: trim search, extraction, model and transistor sweeps."""

import os
import re
from pathlib import Path

import numpy as np

from . import extract, ladder, model, spice, trim
from .deck import (ROOT, index_pins, index_sweep_control, offset_search_control, print_value, set_offset, set_trims,
                   swept_offset, swept_trim, table_pins, transistor_deck)
from .waveform import read_columns

TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 3.3
TRIM_DIGITAL_SUPPLY = 1.8


class Bench:
    """One corner and sample, as signoff describes it in the environment."""

    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.supply = float(environment["SIGNOFF_VDD"])
            self.digital_supply = spice_number(environment["SIGNOFF_DVDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
            # vret's source resistance and vcm above vret, 1 Ohm and 0 V unless a run sets them
            self.return_resistance = spice_number(environment.get("SIGNOFF_RETURN_RESISTANCE", "1"))
            self.vcm_offset = spice_number(environment.get("SIGNOFF_VCM_OFFSET", "0"))
        except KeyError as error:
            raise SystemExit(f"the bench needs {error.args[0]} in its environment") from None
        except ValueError as error:
            raise SystemExit(f"the bench cannot read its environment: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path} does not exist")
        self.environment = spice_environment(environment)

    def run(self, deck, name, **options):
        """spice.run in the bench's folder and environment; options such as timeout go to spice.run."""
        return spice.run(deck, self.folder, name, environment=self.environment, **options)


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)


def spice_number(text):
    """A number as a run's parameter writes it, with an optional SPICE scale (1m, 2.5meg, 1e-3)."""
    match = SPICE_NUMBER.fullmatch(str(text).strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def spice_environment(environment):
    """ngspice's start-up file: signoff's where it gives one, else one written here with the model."""
    if environment.get("SPICE_USERINIT_DIR"):
        return dict(environment)
    folder = ROOT / "build" / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
        f"osdi '{ROOT / 'build' / 'dac10_model.osdi'}'"]) + "\n")
    return dict(environment, SPICE_USERINIT_DIR=str(folder))


def measure_for_trim(bench):
    """Outputs at the trim conditions: zero, each binary bit, each thermometer code and leg 1's trim table at the
    middle offset code, then the offset table at code 0.

    Each set is a DC sweep of an index source. The supplies, vret and vcm are read at the first point, code 0,
    which is the state that a separate operating point would solve again. The offset table holds every ninth
    code and every code of the group where the offset changes sign, 18 points in place of 64."""
    vdig = TRIM_DIGITAL_SUPPLY
    codes = trim.measured_codes()
    if codes[0] != 0:
        raise ValueError("the trim deck reads vret and vcm at its first code, which must be 0")
    control = [f"dc vindex 0 {len(codes) - 1} 1"]
    control += print_value("trim_vdd", "v(vdd)[0]") + print_value("trim_dvdd", "v(dvdd)[0]")
    control += print_value("trim_vret", "v(vret)[0]") + print_value("trim_vcm", "v(vcm)[0]")
    for index, code in enumerate(codes):
        control += print_value(f"out_{code:04d}", f"v(out)[{index}]")
    control += [f"alter vindex dc = {codes.index(ladder.SEGMENT)}", f"dc vtrimindex 0 {trim.TRIM_CODES - 1} 1"]
    for code in range(trim.TRIM_CODES):
        control += print_value(f"table_{code:02d}", f"v(out)[{code}]")
    control += ["alter vindex dc = 0", f"alter vtrimindex dc = {trim.NOMINAL}"]
    control += offset_search_control("voffsetindex", "v(out) - v(vret)", trim.OFFSET_CODES, trim.OFFSET_COARSE_STEP)
    conditions = [f".temp {TRIM_TEMPERATURE:g}", f".param vdd={TRIM_SUPPLY:g}", f".param dvdd={TRIM_DIGITAL_SUPPLY:g}"]
    deck = transistor_deck("Trim measurement at 27 C, 3.3 V and dvdd 1.8 V", bench.header, bench.netlist, vdig, control, conditions,
                           pins=table_pins(codes), trims=swept_offset(trim.OFFSET_NOMINAL, swept_trim(1, trim.NOMINAL)),
                           return_resistance=bench.return_resistance, vcm_offset=bench.vcm_offset)
    log = bench.run(deck, "trim")
    temperature, supply = spice.check_conditions(log, TRIM_TEMPERATURE, TRIM_SUPPLY)
    _, digital_supply = spice.check_conditions(log, TRIM_TEMPERATURE, TRIM_DIGITAL_SUPPLY, "trim_dvdd")
    found = spice.values(log)
    outputs = dict(zip(codes, spice.require(found, [f"out_{code:04d}" for code in codes])))
    table = spice.require(found, [f"table_{code:02d}" for code in range(trim.TRIM_CODES)])
    offsets = offset_table(found)
    vret, vcm = spice.require(found, ["trim_vret", "trim_vcm"])
    return trim.Measurement(vret=vret, vcm=vcm, outputs=outputs, leg_table=table, offset_table=offsets,
                            temperature=temperature, supply=supply, digital_supply=digital_supply,
                            return_resistance=bench.return_resistance)


def offset_table(found):
    """{code: output less vret} from the lines that offset_search_control prints; the fine values stand where
    the two overlap."""
    coarse = trim.coarse_offset_codes()
    table = dict(zip(coarse, spice.require(found, [f"offset_coarse_{code:02d}" for code in coarse])))
    first = spice.require(found, ["offset_first"])[0]
    if first not in coarse[:-1]:
        raise spice.SimulationError(f"the offset search's group starts at {first:g}, not at a coarse code")
    step = trim.OFFSET_COARSE_STEP
    fine = spice.require(found, [f"offset_fine_{index}" for index in range(step + 1)])
    table.update(zip(range(int(first), int(first) + step + 1), fine))
    return table


def extract_model(bench, trim_codes, offset_code):
    """The model's parameters at the corner, and the offset that the ladder sees there at code 0."""
    control = extract.control(bench.digital_supply, trim_codes, offset_code, bench.netlist)
    deck = transistor_deck("Model parameters at the corner", bench.header, bench.netlist, bench.digital_supply, control,
                           return_resistance=bench.return_resistance, vcm_offset=bench.vcm_offset)
    found = spice.values(bench.run(deck, "extract"))
    spice.require(found, extract.names())
    return extract.parameters(found, offset_code), extract.trimmed_offset(found)


def model_levels(bench, parameters, trim_codes, offset_code, name):
    return model.levels(parameters, trim_codes, bench.folder, name, offset_code=offset_code, environment=bench.environment,
                        vret_resistance=bench.return_resistance, vcm_offset=bench.vcm_offset)


# The sweep of all 1024 codes of the whole DAC took 500 to 650 s at tt alone, with gmin steps at up
# to 34 codes of a mismatch sample (doc/notes/ci-time.md). Its own limit stays under the 30 minutes
# that signoff/dac.toml gives the bench.
ALL_CODES_TIMEOUT = 1500


def transistor_levels(bench, trim_codes, offset_code, name):
    vdig = bench.digital_supply
    control = set_trims(trim_codes, vdig) + set_offset(offset_code, vdig) + index_sweep_control(f"{name}.txt")
    deck = transistor_deck(f"All codes on transistors, {name}", bench.header, bench.netlist, vdig, control, pins=index_pins(),
                           return_resistance=bench.return_resistance, vcm_offset=bench.vcm_offset)
    bench.run(deck, name, timeout=ALL_CODES_TIMEOUT)
    return sweep_levels(bench.folder / f"{name}.txt")


def sweep_levels(path):
    levels = read_columns(path, 2)[:, -1]
    if len(levels) != ladder.CODES:
        raise spice.SimulationError(f"{path} holds {len(levels)} codes, not {ladder.CODES}")
    return np.asarray(levels)
