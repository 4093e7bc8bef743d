import re
from pathlib import Path

import pytest

from dac import extract, ladder
from dac.metrics import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "dac_core.spice"
CASE = ROOT / "tests" / "cases" / "dac_core_extracted_leg.spice"
EXTRACTED = ROOT / "build" / "extracted" / "dac_core.spice"
LEG_ONE = ["t1_section", "t1_trim0", "t1_trim1", "t1_trim2", "t1_trim3", "t1_leg", "t1_sum", "t1_ret"]
DOUBLE = "X16 t1_top t1_mid vss sky130_fd_pr__res_high_po_1p41 l=172.5\n.ends dac_core"
NODE = re.compile(r"v\(([^)]+)\)")
PROBE = re.compile(r"@r\.xdut\.xloop\.xcore\.(\w+)\.x0\.rbody\[i\]")


def net(node):
    ports = {top: port for port, top in extract.PORTS.items()}
    return ports.get(node, node.removeprefix(extract.CORE).removeprefix("xdut."))


def evaluate(expression, voltages, resistors, resistances):
    """The expression's value with each body's current, from its r0 end to its r1 end, set by Ohm's law."""
    ends = {resistor.name: resistor.ends for resistor in resistors}

    def current(match):
        first, second = ends[match[1]]
        return repr((voltages[first] - voltages[second]) / resistances[match[1]])

    text = PROBE.sub(current, NODE.sub(lambda match: repr(voltages[net(match[1])]), expression))
    assert re.fullmatch(r"[-+*/()\s\deE.]+", text), text
    return eval(text)


def spread_voltages(resistors):
    nets = sorted({end for resistor in resistors for end in resistor.ends} | {"sum", "out", "vref", "vret"})
    return {name: 0.3 + 0.011 * index + 0.0007 * index ** 2 for index, name in enumerate(nets)}


def check_orientation(resistors):
    """Every branch reads (v(start) - v(end)) over the current that flows from each body's first net to its second."""
    voltages = spread_voltages(resistors)
    resistances = {resistor.name: 1e3 * (index + 1) for index, resistor in enumerate(resistors)}
    for name, branch in extract.plan().items():
        expression, code = extract.resolve(name, branch, resistors)
        total = 0.0
        for first, second, model in branch.bodies:
            (body,) = [resistor for resistor in resistors
                       if sorted(resistor.ends) == sorted((first, second)) and resistor.model == model]
            total += (voltages[first] - voltages[second]) / resistances[body.name]
        expected = (voltages[branch.start] - voltages[branch.end]) / total
        assert evaluate(expression, voltages, resistors, resistances) == pytest.approx(expected, rel=1e-12), name


# schematic

def schematic_instances(name):
    leg, _, part = name.partition("_")
    if name == "feedback":
        return [f"xrf{copy}_u1" for copy in range(1, 9)]
    if name == "top_series":
        return ["xrb_head"]
    if name.startswith("termination"):
        return ["xrterm_u1" if part == "leg" else "xrterm_u2"]
    if part == "series":
        return [f"xrn{leg[1:]}"]
    prefix = "xrt" if leg.startswith("t") else "xrb"
    suffix = {"section": "sec", "leg": "u1", "sum": "u2", "ret": "u2"}.get(part, part)
    return [f"{prefix}{leg[1:]}_{suffix}"]


def test_every_branch_resolves_on_the_schematic_to_its_named_resistor():
    table = extract.branches(extract.read_core(SCHEMATIC))
    assert len(table) == 7 * 8 + 1 + 7 * 3 + 6 + 2 + 1
    for name, (expression, code) in table.items():
        assert PROBE.findall(expression) == schematic_instances(name), name
        assert "-@r" not in expression, name
        assert code == (0 if name.endswith("_ret") else ladder.CODES - 1), name


def test_schematic_branch_reads_as_before():
    table = extract.branches(extract.read_core(SCHEMATIC))
    assert table["t1_leg"][0] == ("(v(xdut.xloop.xcore.t1_top) - v(xdut.xloop.xcore.t1_foot))"
                                  " / @r.xdut.xloop.xcore.xrt1_u1.x0.rbody[i]")
    assert table["b3_ret"][0] == "(v(xdut.xloop.xcore.b3_foot) - v(vret)) / @r.xdut.xloop.xcore.xrb3_u2.x0.rbody[i]"


def test_schematic_branches_carry_their_current_the_right_way():
    check_orientation(extract.read_core(SCHEMATIC))


# extracted form

def test_extracted_case_finds_the_instance_and_its_sign():
    resistors = extract.core_resistors(CASE.read_text())
    plan = extract.plan()
    found = {name: extract.resolve(name, plan[name], resistors)[0] for name in LEG_ONE}
    assert found["t1_leg"].endswith("/ (-@r.xdut.xloop.xcore.x0.x0.rbody[i])")
    assert found["t1_sum"].endswith("/ @r.xdut.xloop.xcore.x2.x0.rbody[i]")
    assert found["t1_ret"].endswith("/ @r.xdut.xloop.xcore.x2.x0.rbody[i]")
    assert found["t1_section"].endswith("/ (-@r.xdut.xloop.xcore.x3.x0.rbody[i])")
    assert found["t1_trim0"].endswith("/ (-@r.xdut.xloop.xcore.x5.x0.rbody[i])")
    assert found["t1_trim1"].endswith("/ @r.xdut.xloop.xcore.x6.x0.rbody[i]")
    assert found["t1_trim3"].endswith("/ (-@r.xdut.xloop.xcore.x10.x0.rbody[i])")


def test_extracted_case_gives_known_resistances():
    # current flows from the foot up to vref, as in the DAC
    resistors = extract.core_resistors(CASE.read_text())
    voltages = {"vref": 0.4, "t1_top": 0.42, "t1_mid": 0.91, "t1_foot": 1.4, "sum": 1.4002, "vret": 1.4,
                "t1_s0": 0.4001, "t1_s1": 0.4002, "t1_s2": 0.4004, "t1_s3": 0.4008, "vss": 0.0,
                "a_n1391_212#": 0.0}
    resistances = {"x0": 40e3, "x1": 40e3, "x2": 40.4e3, "x3": 4.65e3, "x5": 264e3, "x6": 132e3, "x8": 66e3,
                   "x10": 33e3, "x14": 40e3, "x15": 40e3}
    plan = extract.plan()

    def value(name):
        return evaluate(extract.resolve(name, plan[name], resistors)[0], voltages, resistors, resistances)

    assert value("t1_section") == pytest.approx(4.65e3, rel=1e-12)
    assert value("t1_leg") == pytest.approx(80e3, rel=1e-12)
    assert value("t1_sum") == pytest.approx(40.4e3 * 0.0002 / 0.49, rel=1e-9)
    assert value("t1_trim0") == pytest.approx(264e3 * 0.02 / 0.0199, rel=1e-12)
    assert value("t1_trim3") == pytest.approx(33e3 * 0.02 / 0.0192, rel=1e-12)


def test_feedback_adds_copies_of_either_orientation():
    resistors = [extract.Resistor(f"x{copy}", (f"f{copy}_top", f"f{copy}_mid")[::1 if copy % 2 else -1], extract.UNIT)
                 for copy in range(1, 9)]
    expression, _ = extract.resolve("feedback", extract.plan()["feedback"], resistors)
    assert expression.count("-") == 1 + 4
    voltages = {"out": 2.4, "sum": 1.4} | {f"f{copy}_top": 2.39 for copy in range(1, 9)}
    voltages |= {f"f{copy}_mid": 1.895 for copy in range(1, 9)}
    resistances = {f"x{copy}": 40e3 for copy in range(1, 9)}
    assert evaluate(expression, voltages, resistors, resistances) == pytest.approx(1.0 / (8 * 0.495 / 40e3))


def test_extracted_case_skips_dummies_capacitors_and_switches():
    resistors = extract.core_resistors(CASE.read_text())
    assert [resistor.name for resistor in resistors] == ["x0", "x1", "x2", "x3", "x5", "x6", "x8", "x10", "x14", "x15"]
    assert resistors[0] == extract.Resistor("x0", ("t1_mid", "t1_top"), extract.UNIT)
    expression, _ = extract.resolve("t1_leg", extract.plan()["t1_leg"], resistors)
    assert "x15." not in expression and "x1." not in expression


# failures

def test_missing_net_fails():
    text = CASE.read_text().replace("t1_mid", "a_n212_40#")
    with pytest.raises(MeasurementError, match="t1_leg: no resistor joins t1_top and t1_mid"):
        extract.resolve("t1_leg", extract.plan()["t1_leg"], extract.core_resistors(text))


def test_whole_core_fails_on_the_one_leg_case():
    with pytest.raises(MeasurementError, match="t2_section: no resistor joins vref and t2_top"):
        extract.branches(extract.core_resistors(CASE.read_text()))


def test_doubly_joined_net_fails():
    text = CASE.read_text().replace(".ends dac_core", DOUBLE)
    with pytest.raises(MeasurementError, match="t1_leg: 2 resistors of sky130_fd_pr__res_high_po_1p41 join"):
        extract.resolve("t1_leg", extract.plan()["t1_leg"], extract.core_resistors(text))


def test_doubly_joined_schematic_fails():
    text = SCHEMATIC.read_text().replace(".ends dac_core", "xrextra n3 n2 vss sky130_fd_pr__res_high_po_1p41 l=172.5\n.ends dac_core")
    with pytest.raises(MeasurementError, match="s3_series: 2 resistors"):
        extract.branches(extract.core_resistors(text))


def test_net_joined_by_another_model_only_fails():
    text = CASE.read_text().replace("X0 t1_mid t1_top vss sky130_fd_pr__res_high_po_1p41",
                                    "X0 t1_mid t1_top vss sky130_fd_pr__res_high_po_0p35")
    with pytest.raises(MeasurementError, match="0 resistors of sky130_fd_pr__res_high_po_1p41 join t1_top and t1_mid"):
        extract.resolve("t1_leg", extract.plan()["t1_leg"], extract.core_resistors(text))


@pytest.mark.parametrize("text", [
    "* no core\n.subckt opamp a b\n.ends opamp\n",
    ".subckt dac_core a b\n.ends\n.subckt dac_core a b\n.ends\n",
    ".subckt dac_core vref t1_top vss\nX3 t1_top vref vss sky130_fd_pr__res_high_po_1p41 l=18.98\n",
    ".subckt dac_core vref t1_top vss\nX3 t1_top vref vss sky130_fd_pr__res_high_po_1p41 l=18.98\n.subckt opamp a\n.ends\n",
    ".subckt dac_core vref t1_top vss\nX3 t1_top sky130_fd_pr__res_high_po_1p41 l=18.98\n.ends\n",
    "+ t1_top\n.subckt dac_core vref\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasurementError):
        extract.core_resistors(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extract.read_core(tmp_path / "cells.spice")


# Reads the core that `signoff extract signoff/dac_core.toml dac_core` writes, and fails while it is
# missing. Run it alone with `pytest tests/test_extract.py -k extracted_core`.

def test_every_branch_resolves_on_the_extracted_core():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} does not exist: run signoff extract signoff/dac_core.toml dac_core")
    resistors = extract.read_core(EXTRACTED)
    assert set(extract.branches(resistors)) == set(extract.plan())
    check_orientation(resistors)
