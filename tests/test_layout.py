"""Checks on the drawn ladder core: its extracted netlist and the layout build's bus figures."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "dac_core.spice"
MAGIC_LOG = ROOT / "build" / "layout" / "magic.log"

# kit metal3 sheet resistance, Ohm per square
METAL3_OHM = 0.047
BUS_LIMIT_OHM = 0.5

# Nets that the benches and the model extraction probe by name
PROBED = (
    [f"t{k}_{part}" for k in range(1, 8) for part in ("top", "mid", "foot", "s0", "s1", "s2", "s3")]
    + ["b_top"] + [f"n{i}" for i in range(7)]
    + [f"b{i}_{part}" for i in range(7) for part in ("mid", "foot")]
    + ["term_mid", "term_foot"]
    + [f"f{j}_{part}" for j in range(1, 9) for part in ("top", "mid", "foot")]
)


def net_names(text, cell="dac_core"):
    """Nets of the subcircuit `cell`: its ports and every node of its elements."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    nets, inside, found = set(), False, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            nets.update(words[2:])
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() in "xcrm":
            nodes = [w for w in words[1:] if "=" not in w]
            if words[0][0].lower() == "x":
                nodes = nodes[:-1]
            elif words[0][0].lower() in "cr":
                nodes = nodes[:2]
            nets.update(nodes)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return nets


def floating_wells(text):
    """Nets that Magic names after a deep n-well with no tap, sorted."""
    return sorted(n for n in net_names(text) if re.search(r"dw#?$", n, re.IGNORECASE))


def bus_figures(log):
    """(name, length um, width um, Ohm) from the layout build's bus lines."""
    pattern = re.compile(r"^bus (\w+)\s+([\d.]+) um of metal3 at ([\d.]+) um, ([\d.]+) Ohm$")
    figures = [pattern.match(line) for line in log.splitlines() if line.startswith("bus ")]
    if not figures or None in figures:
        raise ValueError("missing or unreadable bus lines in the Magic log")
    return [(m[1], float(m[2]), float(m[3]), float(m[4])) for m in figures]


# known answers

CLEAN = """* test netlist
.subckt dac_core vss vret sum
X0 sum g t1_foot vret sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 w=0.5 l=0.5
X1 t1_top t1_mid vss sky130_fd_pr__res_high_po_1p41 l=172.5
C0 sum vss 1e-15
.ends dac_core
"""

FLOATING = CLEAN.replace("C0 sum vss 1e-15", "C0 sum vss 1e-15\nC1 w_100_200#_dw vss 2e-15")


def test_clean_netlist_has_no_floating_well():
    assert net_names(CLEAN) == {"vss", "vret", "sum", "g", "t1_foot", "t1_top", "t1_mid"}
    assert floating_wells(CLEAN) == []


def test_floating_well_is_found_wherever_it_stands():
    assert floating_wells(FLOATING) == ["w_100_200#_dw"]
    moved = FLOATING.replace("C1 w_100_200#_dw vss", "C1 vss a_3_dw")
    assert floating_wells(moved) == ["a_3_dw"]


def test_continued_port_line_is_read():
    text = CLEAN.replace(".subckt dac_core vss vret sum", ".subckt dac_core vss\n+ vret sum p_dw")
    assert floating_wells(text) == ["p_dw"]


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        net_names(CLEAN.replace(".subckt dac_core", ".subckt other"))
    with pytest.raises(ValueError):
        net_names("")


def test_bus_lines_known_answer():
    log = "bus sum  134.9 um of metal3 at 18.0 um, 0.352 Ohm\nbus vret 74.4 um of metal3 at 10.0 um, 0.350 Ohm\n"
    assert bus_figures(log) == [("sum", 134.9, 18.0, 0.352), ("vret", 74.4, 10.0, 0.35)]
    with pytest.raises(ValueError):
        bus_figures("bus sum far away\n")
    with pytest.raises(ValueError):
        bus_figures("")


# the drawn core

def test_extracted_core_has_no_floating_deep_nwell():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run signoff extract signoff/dac_core.toml dac_core"
    assert floating_wells(EXTRACTED.read_text()) == []


def test_extracted_core_keeps_probed_names():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing"
    nets = net_names(EXTRACTED.read_text())
    assert [n for n in PROBED if n not in nets] == []


def test_extracted_core_takes_its_always_on_gates_from_the_rail():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing"
    nets = net_names(EXTRACTED.read_text())
    assert "vgate" in nets
    assert "vdd" not in nets


def test_bus_resistance_from_drawn_widths():
    assert MAGIC_LOG.exists(), f"{MAGIC_LOG} is missing: run make layout"
    figures = bus_figures(MAGIC_LOG.read_text())
    assert sorted(name for name, *_ in figures) == ["sum", "vret"]
    for name, length, width, ohm in figures:
        assert ohm == pytest.approx(METAL3_OHM * length / width, abs=0.002), name
        assert ohm <= BUS_LIMIT_OHM, name
