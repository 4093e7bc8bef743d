"""Whole circuit under its register logic: reset, code loads, a trim write and an offset write, all on transistors."""

import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac import deck, flow, ladder, spice, trim  # noqa: E402

REGISTERS = deck.ROOT / "build" / "logic" / "dac_registers.spice"
LSB = 1.0 / ladder.CODES
NOMINAL = [7] * ladder.LEGS
OFFSET_BITS = deck.OFFSET_BITS
OFFSET_MIDDLE = trim.OFFSET_NOMINAL
EDGE = 5e-9
RESET_RELEASE = 0.5e-6
# data and enables lead the clock's rising edge and stay past its falling edge
SETUP = 40e-9
CLOCK_HIGH = 10e-9
HOLD = 20e-9
END = 11.6e-6

# time step
# Every corner of a PWL source is a breakpoint, so the clock source carries one every 0.5 ns
# from the start of each clock edge, and of the reset release, to 2 ns past its end. That holds
# the step under 0.2 ns while the flops switch, because the step control can't see their nodes
# (doc/notes/whole-flop-time-step.md). Elsewhere the step may grow to 20 ns.
MAXIMUM_STEP = 20e-9
BREAKPOINT_SPACING = 0.5e-9
SETTLE = 2e-9


@dataclass(frozen=True)
class Load:
    time: float
    code: int = None
    leg: int = None
    trim: int = None
    offset: int = None


@dataclass(frozen=True)
class Check:
    name: str
    time: float
    code: int
    trims: tuple
    offset: int = OFFSET_MIDDLE


LOADS = [Load(0.6e-6, code=0), Load(1.6e-6, code=1023), Load(3.6e-6, leg=1, trim=8), Load(4.6e-6, leg=1, trim=7),
         Load(5.6e-6, offset=40), Load(6.6e-6, offset=OFFSET_MIDDLE), Load(7.6e-6, code=512), Load(9.6e-6, code=0)]
CHECKS = [Check("reset", 0.45e-6, 0, tuple(NOMINAL)), Check("zero", 1.5e-6, 0, tuple(NOMINAL)),
          Check("full", 3.5e-6, 1023, tuple(NOMINAL)), Check("trim_up", 4.5e-6, 1023, (8, *NOMINAL[1:])),
          Check("trim_back", 5.5e-6, 1023, tuple(NOMINAL)), Check("offset_up", 6.5e-6, 1023, tuple(NOMINAL), 40),
          Check("offset_back", 7.5e-6, 1023, tuple(NOMINAL)), Check("mid", 9.5e-6, 512, tuple(NOMINAL)),
          Check("zero_again", 11.5e-6, 0, tuple(NOMINAL))]

CODE_PINS = [f"code{bit}" for bit in range(ladder.BITS - 1, -1, -1)]
TRIM_PINS = [f"trim{leg}_{bit}" for leg in range(1, ladder.LEGS + 1) for bit in range(4)]
OFFSET_PINS = [f"offset{bit}" for bit in range(OFFSET_BITS - 1, -1, -1)]


def corners(points):
    """(time, level) corners of a PWL from (time, level) steps, each step a 5 ns ramp."""
    level = points[0][1]
    result = [(0.0, level)]
    for when, new in points[1:]:
        if new != level:
            result += [(when, level), (when + EDGE, new)]
            level = new
    return result


def event_windows(loads=LOADS):
    """(start, stop) of every clock edge and of the reset release, each with 2 ns after it."""
    edges = [RESET_RELEASE]
    for load in loads:
        edges += [load.time, load.time + CLOCK_HIGH]
    windows = []
    for edge in sorted(edges):
        start, stop = edge, edge + EDGE + SETTLE
        if windows and start <= windows[-1][1] + 1e-15:
            windows[-1] = (windows[-1][0], max(windows[-1][1], stop))
        else:
            windows.append((start, stop))
    return windows


def level_at(points, when):
    for (time0, level0), (time1, level1) in zip(points, points[1:]):
        if time0 <= when <= time1 and time1 > time0:
            return level0 + (level1 - level0) * (when - time0) / (time1 - time0)
    return points[-1][1]


def with_breakpoints(points, spacing, loads=LOADS):
    """The corners with one more every spacing through each event window, on the same waveform."""
    extra = []
    for start, stop in event_windows(loads):
        count = round((stop - start) / spacing)
        extra += [start + index * (stop - start) / count for index in range(count + 1)]
    times = sorted({round(when * 1e15) for when, _ in points} | {round(when * 1e15) for when in extra})
    return [(femtoseconds * 1e-15, round(level_at(points, femtoseconds * 1e-15), 9)) for femtoseconds in times]


def pwl(name, points):
    """A register input at dvdd levels through 1 kOhm, from its PWL corners."""
    pairs = [f"{when:.9g} {{vdig * {level:.6g}}}" for when, level in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return [f"v{name} {name}_pin 0 pwl({rows[0]}", *[f"+ {row}" for row in rows[1:]], "+ )", f"r{name} {name}_pin {name} 1k"]


def register_inputs(spacing=BREAKPOINT_SPACING, loads=LOADS):
    """clk, rst_n and the load buses, which change only around the loads; the clock carries the breakpoints."""
    steps = {name: [(0.0, 0)] for name in ["clk", "code_load", "trim_load", "offset_load"]}
    steps["rst_n"] = [(0.0, 0), (RESET_RELEASE, 1)]
    for bit in range(ladder.BITS):
        steps[f"code_in{bit}"] = [(0.0, 0)]
    for bit in range(4):
        steps[f"trim_in{bit}"] = [(0.0, 0)]
    for bit in range(3):
        steps[f"trim_select{bit}"] = [(0.0, 0)]
    for bit in range(OFFSET_BITS):
        steps[f"offset_in{bit}"] = [(0.0, 0)]
    for load in loads:
        start, stop = load.time - SETUP, load.time + CLOCK_HIGH + HOLD
        steps["clk"] += [(load.time, 1), (load.time + CLOCK_HIGH, 0)]
        if load.code is not None:
            steps["code_load"] += [(start, 1), (stop, 0)]
            for bit in range(ladder.BITS):
                steps[f"code_in{bit}"].append((start, (load.code >> bit) & 1))
        elif load.offset is not None:
            steps["offset_load"] += [(start, 1), (stop, 0)]
            for bit in range(OFFSET_BITS):
                steps[f"offset_in{bit}"].append((start, (load.offset >> bit) & 1))
        else:
            steps["trim_load"] += [(start, 1), (stop, 0)]
            for bit in range(4):
                steps[f"trim_in{bit}"].append((start, (load.trim >> bit) & 1))
            for bit in range(3):
                steps[f"trim_select{bit}"].append((start, (load.leg >> bit) & 1))
    lines = []
    for name, points in steps.items():
        points = corners(points)
        if name == "clk":
            points = with_breakpoints(points, spacing, loads)
        lines += pwl(name, points)
    return lines


def transient(scale=1, loads=LOADS, end=END):
    """Integration method, solver, step bound and register inputs; scale divides every step bound."""
    return [".option method=gear klu", f".tran 2n {end:g} 0 {MAXIMUM_STEP / scale:.6g}",
            *register_inputs(BREAKPOINT_SPACING / scale, loads)]


def registers_instance():
    inputs = (["clk", "rst_n"] + [f"code_in{bit}" for bit in range(ladder.BITS - 1, -1, -1)] + ["code_load"]
              + [f"trim_in{bit}" for bit in range(3, -1, -1)] + [f"trim_select{bit}" for bit in range(2, -1, -1)]
              + ["trim_load"] + [f"offset_in{bit}" for bit in range(OFFSET_BITS - 1, -1, -1)] + ["offset_load"])
    outputs = (CODE_PINS + [f"trim{leg}_{bit}" for leg in range(1, ladder.LEGS + 1) for bit in range(3, -1, -1)]
               + OFFSET_PINS)
    return ["xregisters dvdd 0 " + " ".join(inputs), "+ " + " ".join(outputs) + " dac_registers"]


def expected_bits(check):
    """{pin: 0 or 1} that the registers must hold at a check."""
    bits = {f"code{bit}": (check.code >> bit) & 1 for bit in range(ladder.BITS)}
    for leg, trim in enumerate(check.trims, start=1):
        bits.update({f"trim{leg}_{bit}": (trim >> bit) & 1 for bit in range(4)})
    bits.update({f"offset{bit}": (check.offset >> bit) & 1 for bit in range(OFFSET_BITS)})
    return bits


def probes(check):
    """Measures at a check: the output, each register output at dvdd and each shifter output at vdd."""
    lines = [f".meas tran out_{check.name} find v(out) at={check.time:.6g}"]
    for pin in CODE_PINS + TRIM_PINS + OFFSET_PINS:
        lines.append(f".meas tran pin_{pin}_{check.name} find v({pin}) at={check.time:.6g}")
        lines.append(f".meas tran shifted_{pin}_{check.name} find v(xdut.xloop.{pin}_high) at={check.time:.6g}")
    return lines


def transient_deck(bench):
    lines = ["* Whole circuit under its register logic", f'.include "{bench.header}"', f'.include "{bench.netlist}"',
             f'.include "{REGISTERS}"', deck.top_level(), deck.fixture_text(bench.return_resistance, bench.vcm_offset),
             *registers_instance(), deck.dut(), *transient(), *[line for check in CHECKS for line in probes(check)], ".end"]
    return "\n".join(lines) + "\n"


def static_levels(bench):
    """The output at each check's code, trims and offset, from static pins as the static benches set them."""
    vdig = bench.digital_supply
    control = []
    for check in CHECKS:
        control += deck.set_code(check.code, vdig) + deck.set_trims(check.trims, vdig) + deck.set_offset(check.offset, vdig)
        control += ["op", *deck.print_value(f"static_{check.name}", "v(out)")]
    text = deck.transistor_deck("Static outputs at the whole-circuit checks", bench.header, bench.netlist, vdig, control,
                                return_resistance=bench.return_resistance, vcm_offset=bench.vcm_offset)
    found = spice.values(bench.run(text, "static"))
    return dict(zip([check.name for check in CHECKS], spice.require(found, [f"static_{check.name}" for check in CHECKS])))


def judge(found, static, supply, digital_supply):
    """(largest output error in LSB and its check, wrong bits after reset, wrong bits at the later checks)."""
    worst, worst_check = -1.0, None
    reset_errors = load_errors = 0
    for check in CHECKS:
        output = spice.require(found, [f"out_{check.name}"])[0]
        error = abs(output - static[check.name]) / LSB
        if error > worst:
            worst, worst_check = error, check.name
        wrong = 0
        for pin, bit in expected_bits(check).items():
            pin_level, shifted = spice.require(found, [f"pin_{pin}_{check.name}", f"shifted_{pin}_{check.name}"])
            wrong += int((pin_level > digital_supply / 2) != bool(bit))
            wrong += int((shifted > supply / 2) != bool(bit))
        if check.name == "reset":
            reset_errors += wrong
        else:
            load_errors += wrong
    return worst, worst_check, reset_errors, load_errors


def main():
    bench = flow.Bench()
    if not REGISTERS.is_file():
        raise SystemExit(f"{REGISTERS} does not exist: run make logic")
    static = static_levels(bench)
    start = time.monotonic()
    found = spice.values(spice.run(transient_deck(bench), bench.folder, "whole", timeout=1800, environment=bench.environment))
    seconds = time.monotonic() - start
    worst, worst_check, reset_errors, load_errors = judge(found, static, bench.supply, bench.digital_supply)
    print(f"code_error_lsb = {worst:.4f}")
    print(f"code_error_check = {[check.name for check in CHECKS].index(worst_check)}")
    print(f"reset_errors = {reset_errors}")
    print(f"load_errors = {load_errors}")
    for check in CHECKS:
        print(f"out_{check.name}_v = {found[f'out_{check.name}']:.6f}")
        print(f"static_{check.name}_v = {static[check.name]:.6f}")
    print(f"transient_s = {seconds:.0f}")


if __name__ == "__main__":
    main()
