"""Model parameters from operating points of the transistor DAC at one corner and sample.

Each branch of the network model is a voltage across the transistor circuit's nodes over the
current of one of its res_high_po bodies, so temperature and mismatch come with the simulation.
"""

import numpy as np

from . import ladder
from .deck import print_value, set_code, set_trims
from .metrics import MeasurementError

CORE = "xdut.xloop.xcore."
PORTS = {"vref": "vref", "vret": "vret", "sum": "xdut.sum", "out": "out", "vcm": "vcm"}
OPAMP_CODES = (0, 512, 1023)


def node(name):
    return f"v({PORTS.get(name, CORE + name)})"


def current(resistor):
    """Current from the resistor's r0 end to its r1 end."""
    return f"@r.{CORE}{resistor}.x0.rbody[i]"


def path(a, b, resistor):
    """Resistance from node a to node b, carrying the current of the resistor, oriented a to b."""
    return f"({node(a)} - {node(b)}) / {current(resistor)}"


def branches():
    """{model parameter: (expression, code)}: the operating point that the branch is read at."""
    found = {}
    for leg in range(1, ladder.LEGS + 1):
        top, foot = f"t{leg}_top", f"t{leg}_foot"
        found[f"t{leg}_section"] = (path("vref", top, f"xrt{leg}_sec"), ladder.CODES - 1)
        for bit in range(4):
            found[f"t{leg}_trim{bit}"] = (path("vref", top, f"xrt{leg}_trim{bit}"), ladder.CODES - 1)
        found[f"t{leg}_leg"] = (path(top, foot, f"xrt{leg}_u1"), ladder.CODES - 1)
        found[f"t{leg}_sum"] = (path(foot, "sum", f"xrt{leg}_u2"), ladder.CODES - 1)
        found[f"t{leg}_ret"] = (path(foot, "vret", f"xrt{leg}_u2"), 0)
    found["top_series"] = (path("vref", "n6", "xrb_head"), ladder.CODES - 1)
    for bit in range(ladder.BINARY_BITS):
        found[f"b{bit}_leg"] = (path(f"n{bit}", f"b{bit}_foot", f"xrb{bit}_u1"), ladder.CODES - 1)
        found[f"b{bit}_sum"] = (path(f"b{bit}_foot", "sum", f"xrb{bit}_u2"), ladder.CODES - 1)
        found[f"b{bit}_ret"] = (path(f"b{bit}_foot", "vret", f"xrb{bit}_u2"), 0)
    for bit in range(1, ladder.BINARY_BITS):
        found[f"s{bit}_series"] = (path(f"n{bit}", f"n{bit - 1}", f"xrn{bit}"), ladder.CODES - 1)
    found["termination_leg"] = (path("n0", "term_foot", "xrterm_u1"), ladder.CODES - 1)
    found["termination_switch"] = (path("term_foot", "vret", "xrterm_u2"), ladder.CODES - 1)
    copies = " + ".join(current(f"xrf{copy}_u1") for copy in range(1, 9))
    found["feedback"] = (f"({node('out')} - {node('sum')}) / ({copies})", ladder.CODES - 1)
    return found


def control(vdig, trim_codes):
    """Operating points at codes 0, 512 and 1023 with every trim leg on, then the op-amp's points at the given trims."""
    lines = []
    table = branches()
    for code in sorted({code for _, code in table.values()}):
        lines += set_trims([15] * ladder.LEGS, vdig) + set_code(code, vdig) + ["op"]
        lines += [line for name, (expression, at) in table.items() if at == code for line in print_value(name, expression)]
    lines += set_trims(trim_codes, vdig)
    for code in OPAMP_CODES:
        lines += set_code(code, vdig) + ["op"]
        lines += print_value(f"opamp_out_{code}", node("out")) + print_value(f"opamp_sum_{code}", node("sum"))
        lines += print_value(f"opamp_vcm_{code}", node("vcm"))
    return lines


OUTPUT_RESISTANCE = 1e-3


def opamp(values):
    """Gain and offset from out = gain (vcm + vos - sum), least squares over the three codes.

    A third unknown for the output resistance makes the three equations nearly singular, since
    the load current follows the code as closely as the output does (doc/notes/extract-opamp-fit.md).
    So the loaded gain is fitted, and the model's output resistance is held small."""
    rows, right = [], []
    for code in OPAMP_CODES:
        out, summing, common = (values[f"opamp_{what}_{code}"] for what in ("out", "sum", "vcm"))
        rows.append([common - summing, 1.0])
        right.append(out)
    (gain, gain_offset), *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    if not np.isfinite(gain) or not gain > 0:
        raise MeasurementError(f"the op-amp's fitted gain is {gain:g}, not positive")
    return {"gain": gain, "vos": gain_offset / gain, "rout": OUTPUT_RESISTANCE}


def parameters(values):
    """The model's parameters from the printed values; every branch must be a positive resistance."""
    found = {}
    for name in branches():
        value = values.get(name)
        if value is None or not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"branch {name} reads {value}, not a positive resistance")
        found[name] = value
    return found | opamp(values)


def names():
    return list(branches()) + [f"opamp_{what}_{code}" for code in OPAMP_CODES for what in ("out", "sum", "vcm")]
