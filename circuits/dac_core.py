#!/usr/bin/env python3
"""Writes dac_core.spice, the ladder, trim and feedback network of the DAC."""

import sys
from pathlib import Path

LEGS = 7
BITS = 7
TRIM_BITS = 4
NOMINAL_TRIM = 7
FEEDBACK_COPIES = 8

# res_high_po lengths in um, fitted to these values at tt and 27 C
UNIT_L = 172.5                           # 1p41, 40.0 kOhm
SECTION_L = 18.98                        # 1p41, 4.65 kOhm
TRIM_L = [264.37, 131.70, 65.37, 32.20]  # 0p35, 264, 132, 66 and 33 kOhm

# unit switch in um, W/L = 1 at the shortest thick-oxide channel
SWITCH_W = 0.5
SWITCH_L = 0.5

# units per switch, in parallel (positive) or in series (negative)
LEG_SWITCH = 16
BINARY_SWITCH = {6: 8, 5: 4, 4: 2, 3: 1, 2: -2, 1: -4, 0: -8}
TERMINATION_SWITCH = -8

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RES_WIDE = "sky130_fd_pr__res_high_po_1p41"
RES_NARROW = "sky130_fd_pr__res_high_po_0p35"


def number(value):
    return f"{value:.6g}"


def nfet(name, drain, gate, source, body, fingers):
    """Kit NMOS of `fingers` unit fingers, junctions as the kit's xschem symbol writes them."""
    width = fingers * SWITCH_W
    ad = int((fingers + 1) / 2) * SWITCH_W * 0.29
    as_ = int((fingers + 2) / 2) * SWITCH_W * 0.29
    pd = 2 * int((fingers + 1) / 2) * (SWITCH_W + 0.29)
    ps = 2 * int((fingers + 2) / 2) * (SWITCH_W + 0.29)
    return (f"x{name} {drain} {gate} {source} {body} {NFET} "
            f"w={number(width)} l={number(SWITCH_L)} nf={fingers} "
            f"ad={number(ad)} as={number(as_)} pd={number(pd)} ps={number(ps)} "
            f"nrd={number(0.29 / width)} nrs={number(0.29 / width)} sa=0 sb=0 sd=0")


def resistor(name, top, bottom, model, length):
    return f"x{name} {top} {bottom} vss {model} l={number(length)}"


def unit(name, top, bottom):
    return resistor(name, top, bottom, RES_WIDE, UNIT_L)


def trim_section(prefix, top, bottom, legs):
    """Fixed section beside trim legs given as (bit, gate); gate None means no switch."""
    lines = [resistor(f"r{prefix}_sec", top, bottom, RES_WIDE, SECTION_L)]
    for bit, gate in legs:
        if gate is None:
            lines.append(resistor(f"r{prefix}_trim{bit}", top, bottom,
                                  RES_NARROW, TRIM_L[bit]))
        else:
            node = f"{prefix}_s{bit}"
            lines.append(nfet(f"m{prefix}_trim{bit}", top, gate, node, "vss", 2 ** bit))
            lines.append(resistor(f"r{prefix}_trim{bit}", node, bottom,
                                  RES_NARROW, TRIM_L[bit]))
    return lines


def switch(prefix, foot, gate, target, units):
    # The drain has one stripe fewer than the source, so it goes to the target
    # to keep the summing node light.
    if units > 0:
        return [nfet(prefix, target, gate, foot, "vret", units)]
    count = -units
    nodes = [target] + [f"{prefix[1:]}_{i}" for i in range(1, count)] + [foot]
    return [nfet(f"{prefix}_{i}", nodes[i], gate, nodes[i + 1], "vret", 1)
            for i in range(count)]


def ports():
    names = ["vgate", "vss", "vref", "vret", "sum", "out"]
    names += [f"sum_t{k}" for k in range(1, LEGS + 1)]
    names += [f"ret_t{k}" for k in range(1, LEGS + 1)]
    names += [f"sum_b{i}" for i in range(BITS)]
    names += [f"ret_b{i}" for i in range(BITS)]
    names += [f"trim{k}_{b}" for k in range(1, LEGS + 1) for b in range(TRIM_BITS)]
    return names


def wrap(head, words, width=100):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def thermometer_leg(k):
    leg = f"t{k}"
    lines = ["", f"* thermometer leg {k}"]
    if k == 1:
        lines += [
            "* The section is about 5 % of the leg, which gives +0.59 % and -0.54 % about",
            "* code 7 in steps of 0.061 to 0.093 % (trim_leg.sp, tt). Each trim switch is",
            "* scaled with its leg and stays near 2 % of it.",
        ]
    lines += trim_section(leg, "vref", f"{leg}_top",
                          [(b, f"trim{k}_{b}") for b in range(TRIM_BITS)])
    if k == 1:
        lines += ["* 40 kOhm units, sigma(dR/R) 0.13 %"]
    lines += [unit(f"r{leg}_u1", f"{leg}_top", f"{leg}_mid"),
              unit(f"r{leg}_u2", f"{leg}_mid", f"{leg}_foot")]
    if k == 1:
        lines += ["* 16 units, so that every switch in the ladder drops the same voltage"]
    lines += switch(f"m{leg}_sum", f"{leg}_foot", f"sum_t{k}", "sum", LEG_SWITCH)
    lines += switch(f"m{leg}_ret", f"{leg}_foot", f"ret_t{k}", "vret", LEG_SWITCH)
    return lines


def binary_segment(nominal):
    lines = ["", "* binary segment head",
             "* Trim bits 0 to 2 are held on and bit 3 is left out, so the head matches",
             "* a thermometer leg at code 7, trim switches included."]
    lines += trim_section("b", "vref", "b_top", [(b, "vgate") for b in nominal])
    lines += [unit("rb_head", "b_top", f"n{BITS - 1}")]

    for i in range(BITS - 1, -1, -1):
        leg = f"b{i}"
        size = BINARY_SWITCH[i]
        lines += ["", f"* binary bit {i}",
                  f"* {abs(size)} {'parallel' if size > 0 else 'series'}"
                  f" unit{'s' if abs(size) > 1 else ''} for 2^{i} LSB"]
        lines += [unit(f"r{leg}_u1", f"n{i}", f"{leg}_mid"),
                  unit(f"r{leg}_u2", f"{leg}_mid", f"{leg}_foot")]
        lines += switch(f"m{leg}_sum", f"{leg}_foot", f"sum_b{i}", "sum", size)
        lines += switch(f"m{leg}_ret", f"{leg}_foot", f"ret_b{i}", "vret", size)
        if i > 0:
            lines += [unit(f"rn{i}", f"n{i}", f"n{i - 1}")]

    lines += ["", "* termination, always on, sized as bit 0"]
    lines += [unit("rterm_u1", "n0", "term_mid"),
              unit("rterm_u2", "term_mid", "term_foot")]
    lines += switch("mterm", "term_foot", "vgate", "vret", TERMINATION_SWITCH)
    return lines


def feedback_copy(j, nominal):
    copy = f"f{j}"
    lines = ["", f"* feedback copy {j}"]
    if j == 1:
        lines += [
            "* A leg at code 7 with fixed trim legs and its one switch at the summing end.",
            "* A switch on out would lose its gate drive at 2.4 V. Without trim switches a",
            "* copy sits slightly below a leg, which is a gain error only.",
        ]
    lines += trim_section(copy, "out", f"{copy}_top", [(b, None) for b in nominal])
    lines += [unit(f"r{copy}_u1", f"{copy}_top", f"{copy}_mid"),
              unit(f"r{copy}_u2", f"{copy}_mid", f"{copy}_foot")]
    lines += switch(f"m{copy}", f"{copy}_foot", "vgate", "sum", LEG_SWITCH)
    return lines


def netlist():
    nominal = [b for b in range(TRIM_BITS) if (NOMINAL_TRIM >> b) & 1]
    lines = [
        "* Generated by circuits/dac_core.py, not edited by hand",
        "",
        *wrap(".subckt dac_core", ports()),
        "",
        "* Resistor bodies are on vss. The ladder and feedback switches share one isolated",
        "* p-well on vret, inside a deep n-well also on vret (drawn in layout), so they see",
        "* no body effect at 1.4 V. The trim switches sit near 0.4 V and must stay in the",
        "* substrate, because a well on vret would forward-bias their sources.",
        "* Unit switches are W/L = 0.5/0.5 rather than 1/1, which halves the summing-node load.",
        "* Gates that are always on take the decoder's filtered rail vgate, not vdd, because a",
        "* conducting switch couples its gate into the summing node.",
    ]
    for k in range(1, LEGS + 1):
        lines += thermometer_leg(k)
    lines += binary_segment(nominal)
    for j in range(1, FEEDBACK_COPIES + 1):
        lines += feedback_copy(j, nominal)

    lines += ["", "* feedback capacitor across Rf",
              "* About 1.8 pF, which cancels most of the lag of Rf against the summing-node capacitance.",
              "* The bottom plate (metal3) is on out, where the op-amp drives it.",
              "xcf sum out sky130_fd_pr__cap_mim_m3_1 w=30 l=30"]

    lines += ["", ".ends dac_core", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    # an optional folder, so that a test can generate apart from the committed netlist
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (folder / "dac_core.spice").write_text(netlist())
