"""Model parameters from operating points of the transistor DAC at one corner and sample.

Each branch of the network model is a voltage across the transistor circuit's nodes over the
current of one of its res_high_po bodies, so temperature and mismatch come with the simulation.
A body is found by the two nets that it joins in the dac_core subcircuit of the netlist being
simulated, because an extracted core numbers its devices X0, X1 in Magic's order and writes a
resistor's ends in whatever order the layout has.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ladder
from .deck import VREF_SERIES, print_value, set_code, set_offset, set_trims
from .metrics import MeasurementError
from .trim import OFFSET_CODES, OFFSET_NOMINAL

CELL = "dac_core"
CORE = "xdut.xloop.xcore."
# The core's vref is the ladder's side of the vref series switch, whose resistance is taken apart as SERIES.
PORTS = {"vref": "xdut.xloop.vref_ladder", "vret": "vret", "sum": "xdut.sum", "out": "out", "vcm": "vcm"}
SERIES = VREF_SERIES
OPAMP_CODES = (0, 512, 1023)
UNIT = "sky130_fd_pr__res_high_po_1p41"
TRIM = "sky130_fd_pr__res_high_po_0p35"
RESISTOR_PREFIX = "sky130_fd_pr__res_"
COMMENT = re.compile(r"\s[$;].*$")
ASSIGNMENT = re.compile(r"\s*=\s*")


@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple
    model: str


@dataclass(frozen=True)
class Branch:
    """Resistance from start to end. Each of bodies is (net, net, model) for one resistor whose
    current, from the first net to the second, the branch carries."""
    start: str
    end: str
    bodies: tuple
    code: int


def node(name):
    return f"v({PORTS.get(name, CORE + name)})"


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = COMMENT.sub("", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def core_resistors(text, cell=CELL):
    """Every kit resistor of the cell's subcircuit, with its ends in the order written."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist defines subcircuit {cell} {len(starts)} times, not once")
    resistors = []
    for line in lines[starts[0] + 1:]:
        words = ASSIGNMENT.sub("=", line).split()
        if words[0] == ".ends":
            return resistors
        if words[0] == ".subckt":
            raise MeasurementError(f"subcircuit {cell} has no .ends before the next .subckt")
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise MeasurementError(f"instance line '{line}' in {cell} names no nets and subcircuit")
        model, nets = positional[-1], positional[:-1]
        if model.startswith(RESISTOR_PREFIX):
            if len(nets) != 3:
                raise MeasurementError(f"resistor {words[0]} in {cell} has {len(nets)} nets, not r0, r1 and body")
            resistors.append(Resistor(words[0], tuple(nets[:2]), model))
    raise MeasurementError(f"subcircuit {cell} has no .ends")


def read_core(netlist):
    return core_resistors(Path(netlist).read_text())


def find(resistors, first, second, model, branch):
    """The one resistor of the model that joins the two nets, and +1 if its first end is on first, else -1."""
    joining = [resistor for resistor in resistors if sorted(resistor.ends) == sorted((first, second))]
    if not joining:
        raise MeasurementError(f"branch {branch}: no resistor joins {first} and {second} in {CELL}")
    matching = [resistor for resistor in joining if resistor.model == model]
    if len(matching) != 1:
        found = ", ".join(f"{resistor.name} ({resistor.model})" for resistor in joining)
        raise MeasurementError(f"branch {branch}: {len(matching)} resistors of {model} join {first} and {second}"
                               f" in {CELL}, not one ({found})")
    resistor = matching[0]
    return resistor.name, 1 if resistor.ends[0] == first else -1


def current(bodies):
    """Sum of the bodies' currents, each (instance, sign) from its r0 end to its r1 end times the sign."""
    text = ""
    for name, sign in bodies:
        probe = f"@r.{CORE}{name}.x0.rbody[i]"
        if not text:
            text = probe if sign > 0 else f"-{probe}"
        else:
            text += f" {'+' if sign > 0 else '-'} {probe}"
    return text if len(bodies) == 1 and bodies[0][1] > 0 else f"({text})"


def plan():
    """{model parameter: Branch}, with the code that each branch is read at."""
    full = ladder.CODES - 1
    found = {}
    for leg in range(1, ladder.LEGS + 1):
        top, mid, foot = f"t{leg}_top", f"t{leg}_mid", f"t{leg}_foot"
        found[f"t{leg}_section"] = Branch("vref", top, (("vref", top, UNIT),), full)
        for bit in range(4):
            found[f"t{leg}_trim{bit}"] = Branch("vref", top, ((f"t{leg}_s{bit}", top, TRIM),), full)
        found[f"t{leg}_leg"] = Branch(top, foot, ((top, mid, UNIT),), full)
        found[f"t{leg}_sum"] = Branch(foot, "sum", ((mid, foot, UNIT),), full)
        found[f"t{leg}_ret"] = Branch(foot, "vret", ((mid, foot, UNIT),), 0)
    found["top_series"] = Branch("vref", f"n{ladder.BINARY_BITS - 1}",
                                 (("b_top", f"n{ladder.BINARY_BITS - 1}", UNIT),), full)
    for bit in range(ladder.BINARY_BITS):
        top, mid, foot = f"n{bit}", f"b{bit}_mid", f"b{bit}_foot"
        found[f"b{bit}_leg"] = Branch(top, foot, ((top, mid, UNIT),), full)
        found[f"b{bit}_sum"] = Branch(foot, "sum", ((mid, foot, UNIT),), full)
        found[f"b{bit}_ret"] = Branch(foot, "vret", ((mid, foot, UNIT),), 0)
    for bit in range(1, ladder.BINARY_BITS):
        found[f"s{bit}_series"] = Branch(f"n{bit}", f"n{bit - 1}", ((f"n{bit}", f"n{bit - 1}", UNIT),), full)
    found["termination_leg"] = Branch("n0", "term_foot", (("n0", "term_mid", UNIT),), full)
    found["termination_switch"] = Branch("term_foot", "vret", (("term_mid", "term_foot", UNIT),), full)
    copies = tuple((f"f{copy}_top", f"f{copy}_mid", UNIT) for copy in range(1, 9))
    found["feedback"] = Branch("out", "sum", copies, full)
    return found


def resolve(name, branch, resistors):
    """(expression, code) of one branch, with each of its bodies found in the core's resistors."""
    bodies = [find(resistors, first, second, model, name) for first, second, model in branch.bodies]
    return f"({node(branch.start)} - {node(branch.end)}) / {current(bodies)}", branch.code


def branches(resistors):
    """{model parameter: (expression, code)}"""
    return {name: resolve(name, branch, resistors) for name, branch in plan().items()}


def control(vdig, trim_codes, offset_code, netlist):
    """Operating points at codes 0, 512 and 1023 with every trim leg on, then the op-amp's points at the given trims
    and offset code, and at code 0 with the offset code at either end of its range."""
    lines = []
    table = branches(read_core(netlist))
    for code in sorted({code for _, code in table.values()}):
        lines += set_trims([15] * ladder.LEGS, vdig) + set_code(code, vdig) + ["op"]
        lines += [line for name, (expression, at) in table.items() if at == code for line in print_value(name, expression)]
    lines += set_trims(trim_codes, vdig) + set_offset(offset_code, vdig)
    for code in OPAMP_CODES:
        lines += set_code(code, vdig) + ["op"]
        lines += print_value(f"opamp_out_{code}", node("out")) + print_value(f"opamp_sum_{code}", node("sum"))
        lines += print_value(f"opamp_vcm_{code}", node("vcm")) + print_value(f"opamp_vret_{code}", node("vret"))
    lines += print_value(SERIES, f"({node('vref')} - v(vref)) / i(vreference)")
    lines += set_code(0, vdig)
    for end in OFFSET_ENDS:
        lines += set_offset(end, vdig) + ["op"] + print_value(f"offset_end_{end}", f"{node('out')} - {node('vret')}")
    return lines


OUTPUT_RESISTANCE = 1e-3
OFFSET_ENDS = (0, OFFSET_CODES - 1)


def opamp(values, offset_code):
    """Gain and offset from out = gain (vcm + vos - sum), least squares over the three codes, and the offset
    trim's mean step from the two ends of its range.

    A third unknown for the output resistance makes the three equations nearly singular, since
    the load current follows the code as closely as the output does (doc/notes/extract-opamp-fit.md).
    So the loaded gain is fitted, and the model's output resistance is held small. The fitted offset
    is the one at offset_code, and the model's vos is its value at the middle code on the mean step,
    so that the model gives exactly the fitted offset at offset_code."""
    rows, right = [], []
    for code in OPAMP_CODES:
        out, summing, common = (values[f"opamp_{what}_{code}"] for what in ("out", "sum", "vcm"))
        rows.append([common - summing, 1.0])
        right.append(out)
    (gain, gain_offset), *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    if not np.isfinite(gain) or not gain > 0:
        raise MeasurementError(f"the op-amp's fitted gain is {gain:g}, not positive")
    low, high = (values[f"offset_end_{end}"] for end in OFFSET_ENDS)
    step = (high - low) / (OFFSET_ENDS[1] - OFFSET_ENDS[0])
    if not np.isfinite(step) or not step > 0:
        raise MeasurementError(f"the offset trim's step is {step:g} V, not positive")
    trimmed = gain_offset / gain
    return {"gain": gain, "vos": trimmed - step * (offset_code - OFFSET_NOMINAL), "rout": OUTPUT_RESISTANCE,
            "offset_step": step}


def trimmed_offset(values):
    """Output less vret at code 0 with the trims applied, the offset that the ladder sees."""
    return values["opamp_out_0"] - values["opamp_vret_0"]


def parameters(values, offset_code):
    """The model's parameters from the printed values; every branch must be a positive resistance."""
    found = {}
    for name in plan():
        value = values.get(name)
        if value is None or not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"branch {name} reads {value}, not a positive resistance")
        found[name] = value
    series = values.get(SERIES)
    if series is None or not np.isfinite(series) or series <= 0:
        raise MeasurementError(f"the vref series switch reads {series}, not a positive resistance")
    return found | opamp(values, offset_code) | {SERIES: series}


def names():
    return (list(plan()) + [f"opamp_{what}_{code}" for code in OPAMP_CODES for what in ("out", "sum", "vcm", "vret")]
            + [f"offset_end_{end}" for end in OFFSET_ENDS] + [SERIES])
