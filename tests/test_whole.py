import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import whole  # noqa: E402
import whole_step  # noqa: E402
from dac import deck, spice  # noqa: E402

SUPPLY, DIGITAL = 3.3, 1.8


def settled(static, shift=None):
    """Printed values of a run in which every bit is right and the output sits at its static value."""
    found = {}
    for check in whole.CHECKS:
        found[f"out_{check.name}"] = static[check.name] + (shift or {}).get(check.name, 0.0)
        for pin, bit in whole.expected_bits(check).items():
            found[f"pin_{pin}_{check.name}"] = DIGITAL * bit
            found[f"shifted_{pin}_{check.name}"] = SUPPLY * bit
    return found


STATIC = {check.name: 1.4 + check.code / 1024 for check in whole.CHECKS}


def test_a_clean_run_has_no_error():
    assert whole.judge(settled(STATIC), STATIC, SUPPLY, DIGITAL) == (0.0, "reset", 0, 0)


@pytest.mark.parametrize("shifts, expected", [({"full": 0.3e-3, "mid": -0.6e-3}, "mid"), ({"full": -0.6e-3, "mid": 0.3e-3}, "full")])
def test_the_largest_output_error_is_taken_in_lsb_in_either_order(shifts, expected):
    worst, check, _, _ = whole.judge(settled(STATIC, shifts), STATIC, SUPPLY, DIGITAL)
    assert worst == pytest.approx(0.6e-3 * 1024, rel=1e-6)
    assert check == expected


def test_reset_and_load_errors_are_counted_apart():
    found = settled(STATIC)
    # trim 3 bit 0 reads 0 after reset at the pin and behind the shifter, code 9 misses its load of 1023
    found["pin_trim3_0_reset"] = 0.0
    found["shifted_trim3_0_reset"] = 0.1
    found["shifted_code9_full"] = 0.2
    _, _, reset_errors, load_errors = whole.judge(found, STATIC, SUPPLY, DIGITAL)
    assert (reset_errors, load_errors) == (2, 1)


def test_a_missed_offset_write_is_a_load_error():
    found = settled(STATIC)
    # offset bit 3 is the one bit that 40 sets beyond the middle code 32
    assert whole.expected_bits(next(check for check in whole.CHECKS if check.name == "offset_up"))["offset3"] == 1
    found["shifted_offset3_offset_up"] = 0.0
    _, _, reset_errors, load_errors = whole.judge(found, STATIC, SUPPLY, DIGITAL)
    assert (reset_errors, load_errors) == (0, 1)


def test_reset_expects_the_middle_offset_code():
    bits = whole.expected_bits(whole.CHECKS[0])
    assert [bits[pin] for pin in whole.OFFSET_PINS] == [1, 0, 0, 0, 0, 0]


def test_a_level_is_judged_against_half_its_own_supply():
    found = settled(STATIC)
    found["pin_code0_reset"] = 0.95
    found["shifted_code0_reset"] = 1.6
    _, _, reset_errors, _ = whole.judge(found, STATIC, SUPPLY, DIGITAL)
    assert reset_errors == 1


def test_a_missing_value_fails():
    found = settled(STATIC)
    del found["shifted_trim7_3_zero_again"]
    with pytest.raises(spice.SimulationError):
        whole.judge(found, STATIC, SUPPLY, DIGITAL)


def rising_edges(points):
    return sum(1 for (_, earlier), (_, later) in zip(points, points[1:]) if earlier < 0.5 <= later)


def test_the_inputs_load_each_code_and_trim_once():
    lines = whole.register_inputs()
    assert rising_edges(source_corners(lines, "clk")) == len(whole.LOADS)
    assert rising_edges(source_corners(lines, "code_load")) == sum(load.code is not None for load in whole.LOADS)
    assert rising_edges(source_corners(lines, "trim_load")) == sum(load.trim is not None for load in whole.LOADS)
    assert rising_edges(source_corners(lines, "trim_select0")) == 1
    assert rising_edges(source_corners(lines, "offset_load")) == sum(load.offset is not None for load in whole.LOADS) == 2
    assert rising_edges(source_corners(lines, "offset_in3")) == 1
    assert rising_edges(source_corners(lines, "offset_in5")) == 1
    assert source_corners(lines, "rst_n")[:2] == [(0.0, 0.0), (whole.RESET_RELEASE, 0.0)]


# Time step

def source_corners(lines, name):
    """(time, level) corners of one PWL source among the deck lines."""
    start = next(index for index, line in enumerate(lines) if line.startswith(f"v{name} "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        text += " " + line[2:]
    text = text.replace("pwl(", "pwl( ")
    pairs = re.findall(r"(\S+) \{vdig \* (\S+)\}", text)
    return [(float(when), float(level)) for when, level in pairs]


def largest_gap_in_windows(points):
    times = [when for when, _ in points]
    largest = 0.0
    for start, stop in whole.event_windows():
        inside = [when for when in times if start - 1e-15 <= when <= stop + 1e-15]
        assert inside[0] == pytest.approx(start, abs=1e-15) and inside[-1] == pytest.approx(stop, abs=1e-15)
        largest = max(largest, *(later - earlier for earlier, later in zip(inside, inside[1:])))
    return largest


@pytest.mark.parametrize("scale", [1, 10])
def test_the_clock_carries_breakpoints_through_every_window(scale):
    lines = whole.transient(scale)
    assert largest_gap_in_windows(source_corners(lines, "clk")) == pytest.approx(whole.BREAKPOINT_SPACING / scale, rel=1e-3)
    tran = next(line for line in lines if line.startswith(".tran"))
    assert float(tran.split()[-1]) == pytest.approx(whole.MAXIMUM_STEP / scale)


def test_the_breakpoints_leave_the_clock_waveform_alone():
    dense = source_corners(whole.register_inputs(), "clk")
    plain = whole.corners([(0.0, 0)] + [step for load in whole.LOADS for step in [(load.time, 1), (load.time + whole.CLOCK_HIGH, 0)]])
    for when, level in dense:
        assert level == pytest.approx(whole.level_at(plain, when), abs=1e-6)
    assert rising_edges(dense) == len(whole.LOADS)


def edges(points):
    return [(earlier, later) for (earlier, low), (later, high) in zip(points, points[1:]) if low != high]


@pytest.mark.parametrize("loads", [whole.LOADS, whole_step.LOADS])
def test_clock_and_reset_edges_lie_in_windows_and_data_moves_while_the_clock_is_low(loads):
    lines = whole.register_inputs(loads=loads)
    names = [line.split()[0][1:] for line in lines if line.startswith("v")]
    assert len(names) == 2 + 10 + 1 + 4 + 3 + 1 + 6 + 1
    windows = whole.event_windows(loads)
    clock = source_corners(lines, "clk")
    for name in names:
        for earlier, later in edges(source_corners(lines, name)):
            if name in ("clk", "rst_n"):
                assert any(start - 1e-15 <= earlier and later + whole.SETTLE <= stop + 1e-15 for start, stop in windows), name
            else:
                assert all(whole.level_at(clock, when) == 0 for when in (earlier - whole.EDGE, earlier, later, later + whole.EDGE)), name


# Step guard

def guard_levels(shifted_pin=None, register_pin=None):
    """Printed values of a guard run with every output at its loaded value, one shifter or register output flipped."""
    found = {}
    for check in whole.CHECKS:
        for pin, bit in whole.expected_bits(check).items():
            found[f"pin_{pin}_{check.name}"] = DIGITAL * bit
            found[f"shifted_{pin}_{check.name}"] = SUPPLY * bit
    if shifted_pin:
        key = f"shifted_{shifted_pin}"
        found[key] = SUPPLY - found[key]
    if register_pin:
        key = f"pin_{register_pin}"
        found[key] = DIGITAL - found[key]
    return found


def test_equal_runs_differ_nowhere():
    assert whole_step.differences(guard_levels(), guard_levels(), SUPPLY, DIGITAL) == 0
    assert whole_step.errors(guard_levels(), SUPPLY, DIGITAL) == 0


@pytest.mark.parametrize("order", ["own", "fine"])
def test_a_flipped_output_counts_once_in_either_run(order):
    flipped = guard_levels(shifted_pin="code9_full", register_pin="trim1_3_trim_up")
    runs = (flipped, guard_levels()) if order == "own" else (guard_levels(), flipped)
    assert whole_step.differences(*runs, SUPPLY, DIGITAL) == 2
    assert whole_step.errors(flipped, SUPPLY, DIGITAL) == 2


def test_a_guard_level_is_judged_against_its_own_supply():
    own, fine = guard_levels(), guard_levels()
    own["pin_code0_full"], fine["pin_code0_full"] = 0.95, 1.8
    own["shifted_code1_full"], fine["shifted_code1_full"] = 1.6, 3.3
    assert whole_step.differences(own, fine, SUPPLY, DIGITAL) == 1


def test_a_missing_guard_value_fails():
    fine = guard_levels()
    del fine["shifted_trim7_3_zero_again"]
    with pytest.raises(spice.SimulationError):
        whole_step.differences(guard_levels(), fine, SUPPLY, DIGITAL)


def test_each_trim_pin_drives_its_own_switch():
    switches = whole_step.trim_switches()
    widths = [float(re.search(r" w=(\S+)", switches[bit])[1]) for bit in range(4)]
    assert widths == [0.5, 1, 2, 4]
    lines = whole_step.shifters()
    assert len([line for line in lines if line.startswith("xshift_")]) == 44
    assert next(line for line in lines if line.startswith("xswitch_trim4_2 ")).endswith(switches[2])


# Pins

def test_the_registers_instance_has_one_net_for_every_port_bit():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "dac_registers.sv").read_text()
    widths = [int(high) - int(low) + 1 if high else 1
              for high, low in re.findall(r"^\s*(?:input|output)\s+logic\s+(?:\[(\d+):(\d+)\]\s+)?\w+", text, re.M)]
    words = " ".join(line.removeprefix("+ ") for line in whole.registers_instance()).split()
    assert words[:3] == ["xregisters", "dvdd", "0"] and words[-1] == "dac_registers"
    assert len(words) - 4 == sum(widths) == 28 + 44
    assert words[-7:-1] == whole.OFFSET_PINS == ["offset5", "offset4", "offset3", "offset2", "offset1", "offset0"]


def test_the_dac_takes_the_offset_pins_after_the_trim_pins():
    words = deck.dut().split()
    assert words[-8:] == ["trim7_3", *whole.OFFSET_PINS, "dac10"]
    assert words[8:10] == ["pd", "out"] and len(set(words[10:-1])) == 10 + 28 + 6


def test_the_static_offset_pins_follow_the_code():
    assert deck.set_offset(40, 1.8) == [f"alter voffset{bit} dc = {level:g}" for bit, level in enumerate([0, 0, 0, 1.8, 0, 1.8])]
    fixture = (deck.BENCHES / "fixture_trim.spice").read_text()
    assert all(f"v{pin} {pin}_pin 0 " in fixture and f"r{pin} {pin}_pin {pin} 1k" in fixture for pin in whole.OFFSET_PINS)
