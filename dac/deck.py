"""Decks for the whole DAC on transistors and for its network model, with the testbench's pins."""

import re
from pathlib import Path

from . import ladder

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
PRECISION = ".option reltol=1e-6 vntol=1e-9 abstol=1e-13"
OFFSET_BITS = 6
# At the default gmin the decoder's floating PMOS stack nodes never settle at reltol = 1e-6, and
# the loop wanders off from zero at ff_cold, so the DC decks raise gmin and give out a starting
# guess (doc/notes/ci-time.md).
DC_AIDS = "klu gmin=1e-11"
# Every DC deck holds pd low with dvdd and the references present, where the power control
# holds force and cut low and their complements at vdd. Given that as a starting guess, each
# code's operating point of the whole DAC takes about 50 Newton iterations; without it about 330,
# with gmin steps at one code in four (doc/notes/ci-time.md).
POWER_GUESS = ".nodeset v(xdut.xloop.force)=0 v(xdut.xloop.force_n)={vdd} v(xdut.xloop.cut)=0 v(xdut.xloop.cut_n)={vdd}"
VCM = 1.4


def top_level():
    """circuits/dac10.spice without its includes, since the bench's netlist brings the cells."""
    text = (CIRCUITS / "dac10.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def code_pins():
    lines = []
    for bit in range(ladder.BITS - 1, -1, -1):
        lines += [f"vcode{bit} code{bit}_pin 0 0", f"rcode{bit} code{bit}_pin code{bit} 1k"]
    return lines


def index_pins():
    """Code pins through 1 kOhm that follow the source vindex, one code a volt, for a DC sweep of all codes.

    A DC sweep of all codes takes under a minute, where 1024 separate operating points after
    alter took ten (doc/notes/agreement-sweep.md)."""
    lines = ["vindex index 0 0",
             ".func pin(position) {vdig * (floor((v(index) + 0.5) / pow(2, position))"
             " - 2 * floor((v(index) + 0.5) / pow(2, position + 1)))}"]
    for bit in range(ladder.BITS - 1, -1, -1):
        lines += [f"bcode{bit} code{bit}_pin 0 v = pin({bit})", f"rcode{bit} code{bit}_pin code{bit} 1k"]
    return lines


def table_pins(codes):
    """Code pins through 1 kOhm that follow the source vindex through a table: index i puts codes[i] on the pins."""
    table = str(codes[-1])
    for index in range(len(codes) - 2, -1, -1):
        table = f"(x < {index + 0.5:g} ? {codes[index]} : {table})"
    lines = ["vindex index 0 0", f".func table_code(x) {{{table}}}",
             ".func table_pin(position) {vdig * (floor(table_code(v(index)) / pow(2, position))"
             " - 2 * floor(table_code(v(index)) / pow(2, position + 1)))}"]
    for bit in range(ladder.BITS - 1, -1, -1):
        lines += [f"bcode{bit} code{bit}_pin 0 v = table_pin({bit})", f"rcode{bit} code{bit}_pin code{bit} 1k"]
    return lines


def swept_pins(text, name, index, start, bits):
    """A fixture's text with the static sources of pins NAME0, NAME1 ... replaced by ones that follow the source
    v{index}, one code a volt, from start."""
    source = re.compile(rf"^v{name}\d .*$\n", re.M)
    if len(source.findall(text)) != bits:
        raise ValueError(f"the fixture must drive the {bits} pins {name}0 to {name}{bits - 1} from sources v{name}0 onwards")
    lines = [source.sub("", text), f"v{index} {index} 0 {start}",
             f".func {index}_pin(position) {{vdig * (floor((v({index}) + 0.5) / pow(2, position))"
             f" - 2 * floor((v({index}) + 0.5) / pow(2, position + 1)))}}"]
    lines += [f"b{name}{bit} {name}{bit}_pin 0 v = {index}_pin({bit})" for bit in range(bits)]
    return "\n".join(lines)


def swept_trim(leg, start, text=None):
    """benches/fixture_trim.spice, or text, with one leg's trim pins following the source vtrimindex."""
    text = (BENCHES / "fixture_trim.spice").read_text() if text is None else text
    return swept_pins(text, f"trim{leg}_", "trimindex", start, 4)


def swept_offset(start, text=None):
    """benches/fixture_trim.spice, or text, with the offset pins following the source voffsetindex."""
    text = (BENCHES / "fixture_trim.spice").read_text() if text is None else text
    return swept_pins(text, "offset", "offsetindex", start, OFFSET_BITS)


def dut():
    pins = " ".join(f"code{bit}" for bit in range(ladder.BITS - 1, -1, -1))
    trims = " ".join(f"trim{leg}_{bit}" for leg in range(1, ladder.LEGS + 1) for bit in range(4))
    offsets = " ".join(f"offset{bit}" for bit in range(OFFSET_BITS - 1, -1, -1))
    return f"xdut vdd dvdd 0 vref vcm vret ibias pd out {pins} {trims} {offsets} dac10"


def set_code(code, vdig):
    """Control lines that put a code on the pins."""
    return [f"alter vcode{bit} dc = {vdig * ((code >> bit) & 1):g}" for bit in range(ladder.BITS)]


def set_trim(leg, trim, vdig):
    return [f"alter vtrim{leg}_{bit} dc = {vdig * ((trim >> bit) & 1):g}" for bit in range(4)]


def set_trims(codes, vdig):
    return [line for leg, trim in enumerate(codes, start=1) for line in set_trim(leg, trim, vdig)]


def set_offset(code, vdig):
    return [f"alter voffset{bit} dc = {vdig * ((code >> bit) & 1):g}" for bit in range(OFFSET_BITS)]


def fixture_text(return_resistance, vcm_offset=0.0):
    """benches/fixture.spice with vret's source resistance and vcm's offset above vret set.

    A command bench must set both here, because the fixture's own .param cards come after
    signoff's header and would hide a value that a run sets there."""
    text = (BENCHES / "fixture.spice").read_text()
    for name, value in (("return_resistance", return_resistance), ("vcm_offset", vcm_offset)):
        card = re.compile(rf"^\.param {name} = .*$", re.M)
        if len(card.findall(text)) != 1:
            raise ValueError(f"benches/fixture.spice must set {name} exactly once")
        text = card.sub(f".param {name} = {value:.12g}", text)
    return text


def start_guess(code, vcm_offset=0.0):
    """A .nodeset card that puts out at the ideal level of the code, for the first operating point."""
    if not 0 <= code < ladder.CODES:
        raise ValueError(f"code {code} is outside 0 to {ladder.CODES - 1}")
    return f".nodeset v(out)={VCM + vcm_offset + code / ladder.CODES:.9g}"


def transistor_deck(title, header, netlist, vdig, control, conditions=(), pins=None, return_resistance=1.0, vcm_offset=0.0,
                    trims=None, dc=True, first_code=0):
    """The whole DAC on its pins. conditions are cards placed after the header, where the last one counts.
    pins are the code pins' cards, by default static sources that set_code alters, and trims the trim pins' cards,
    by default benches/fixture_trim.spice. A DC deck (dc=True) solves with KLU and DC_AIDS, its first operating
    point, at first_code, starts from out at that code's level, and every point from the power control's outputs
    in normal operation (POWER_GUESS). dc=False keeps ngspice's default solver and gmin,
    which .noise needs."""
    fixture = fixture_text(return_resistance, vcm_offset)
    trims = (BENCHES / "fixture_trim.spice").read_text() if trims is None else trims
    options = [f"{PRECISION} {DC_AIDS}", start_guess(first_code, vcm_offset), POWER_GUESS] if dc else [PRECISION]
    lines = [f"* {title}", f'.include "{header}"', *conditions, f'.include "{netlist}"', *options,
             top_level(), fixture, trims, *(code_pins() if pins is None else pins), dut(), ".control", "set numdgt=12", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the parameter that carries the vref series switch's resistance, which is no part of the model card
VREF_SERIES = "vref_series"


def model_card(parameters, vref_resistance):
    """The model card's values, and vref's source resistance with the series switch of the parameters added."""
    values = " ".join(f"{name}={value:.12g}" for name, value in parameters.items() if name != VREF_SERIES)
    return values, vref_resistance + parameters.get(VREF_SERIES, 0.0)


def model_deck(title, parameters, control, vref_resistance=10, vcm_resistance=10, vret_resistance=1, vcm_offset=0.0):
    """The network model on the testbench's pins, whose sources are those of benches/fixture.spice. A vref_series
    among the parameters, the DAC's own series switch, adds to vref's source resistance."""
    values, vref_resistance = model_card(parameters, vref_resistance)
    lines = [f"* {title}", ".option reltol=1e-8 vntol=1e-9 abstol=1e-12",
             "vreference reference 0 0.4", f"rreference reference vref {vref_resistance:.12g}",
             f"vcommon common 0 {1.4 + vcm_offset:.12g}", f"rcommon common vcm {vcm_resistance:g}",
             "vreturn return 0 1.4", f"rreturn return vret {vret_resistance:g}",
             ".model network dac10_model " + values,
             "nmodel vref vcm vret out network code=0",
             ".control", "set numdgt=12", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def index_sweep_control(filename):
    """Control lines that sweep vindex over every code and write out to a file."""
    return ["set wr_singlescale", f"dc vindex 0 {ladder.CODES - 1} 1", f"wrdata {filename} v(out)"]


def sweep_control(filename, setter):
    """Control lines that run an operating point at each of the 1024 codes and write out to a file."""
    lines = ["set wr_singlescale", "set appendwrite", f"shell rm -f {filename}"]
    for code in range(ladder.CODES):
        lines += [*setter(code), "op", f"wrdata {filename} v(out)"]
    return lines


def model_code(code):
    return [f"alter nmodel code = {code}"]


def model_trims(codes, offset_code):
    return [f"alter nmodel trim{leg} = {trim}" for leg, trim in enumerate(codes, start=1)] + [f"alter nmodel offset = {offset_code}"]


def print_value(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def offset_search_control(source, expression, codes, step):
    """Control lines that sweep source over codes in steps of step, then over every code of the group in
    which expression changes sign. Without a sign change they take the end group nearer zero.

    They print offset_coarse_NN at each coarse code NN, offset_first, the group's first code, and
    offset_fine_K at code offset_first + K."""
    coarse = list(range(0, codes, step))
    if coarse[-1] != codes - 1:
        raise ValueError(f"a step of {step} does not end on code {codes - 1}")
    groups = len(coarse) - 1
    lines = [f"dc {source} 0 {codes - 1} {step}", f"let offset_coarse = {expression}"]
    lines += ["let offset_group = 0", f"if abs(offset_coarse[{groups}]) < abs(offset_coarse[0])",
              f"let offset_group = {groups - 1}", "end"]

    # a monotonic trim has one crossing, and any crossing leaves a code within one step of zero
    lines += ["let offset_position = 0", f"while offset_position < {groups}",
              "if offset_coarse[offset_position] * offset_coarse[offset_position + 1] <= 0",
              "let offset_group = offset_position", "end", "let offset_position = offset_position + 1", "end"]
    for index, code in enumerate(coarse):
        lines += print_value(f"offset_coarse_{code:02d}", f"offset_coarse[{index}]")

    lines += [f"let offset_first = offset_group * {step}", f"let offset_last = offset_first + {step}",
              "print offset_first", f"dc {source} $&offset_first $&offset_last 1", f"let offset_fine = {expression}"]
    for index in range(step + 1):
        lines += print_value(f"offset_fine_{index}", f"offset_fine[{index}]")
    return lines
