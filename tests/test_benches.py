import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dac import deck, extract, flow, spice
from dac.metrics import MeasurementError
from bench_scripts import clean_run_log, load

ROOT = Path(__file__).resolve().parent.parent
LSB = 1.0 / 1024


def printed(capsys):
    return spice.values(capsys.readouterr().out)


# log parsing

def test_measure_lines_are_read_with_and_without_their_time():
    log = "out_0000            =  1.399944e+00\nlow_t4_foot         =  1.379280e+00 at=  4.400455e-05\n"
    assert spice.values(log) == {"out_0000": pytest.approx(1.399944), "low_t4_foot": pytest.approx(1.37928)}


def test_garbled_or_missing_value_fails():
    found = spice.values("gain = 1.5e+00 dB\nphase = nan\n")
    with pytest.raises(spice.SimulationError):
        spice.require(found, ["gain"])
    with pytest.raises(spice.SimulationError):
        spice.require(spice.values("phase = 1e400\n"), ["phase"])


# operating points that fell back to a transient one

# as ngspice 45 logged the trim deck of tt sample 7, whose DC sweep failed at code 896
FALLBACK_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 15
out_0000 = 1.398927195219e+00
"""
# gmin stepping failed, and source stepping found the operating point
STEPPED_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
out_0000 = 1.398927195219e+00
"""
DIRECT_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 15\nout_0000 = 1.398927195219e+00\n"


def test_log_with_a_transient_operating_point_fails():
    with pytest.raises(spice.SimulationError, match="source stepping failed"):
        spice.check_operating_points(FALLBACK_LOG)


@pytest.mark.parametrize("log", [DIRECT_LOG, STEPPED_LOG])
def test_log_without_a_transient_operating_point_passes(log):
    assert spice.check_operating_points(log) == log


def fake_ngspice(folder, printed):
    """An ngspice on the PATH that prints the given text to stderr and exits 0."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat >&2 <<'END'\n{printed}END\n")
    script.chmod(0o755)
    return {"PATH": f"{folder}:/usr/bin:/bin"}


def test_run_fails_on_a_transient_operating_point(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", FALLBACK_LOG)
    with pytest.raises(spice.SimulationError, match="transient"):
        spice.run("* deck\n.end\n", tmp_path / "run", "trim", environment=environment)
    assert (tmp_path / "run" / "trim.log").read_text().count("Transient op started") == 1


def test_run_passes_a_direct_operating_point(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", DIRECT_LOG)
    assert "out_0000" in spice.run("* deck\n.end\n", tmp_path / "run", "trim", environment=environment)


# trim conditions read back from the log

def trim_log(temperature, supply):
    return f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000\ntrim_vdd = {supply:e}\n"


def test_trim_log_at_the_trim_conditions_passes():
    assert spice.check_conditions(trim_log(27, 3.3), 27.0, 3.3) == (27.0, 3.3)


@pytest.mark.parametrize("temperature, supply", [(-40, 3.3), (27, 3.0), (-40, 3.0), (125, 3.6)])
def test_trim_log_at_a_corner_is_refused(temperature, supply):
    with pytest.raises(MeasurementError):
        spice.check_conditions(trim_log(temperature, supply), 27.0, 3.3)


def test_trim_log_with_one_analysis_at_another_temperature_is_refused():
    log = trim_log(27, 3.3) + "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    with pytest.raises(MeasurementError):
        spice.check_conditions(log, 27.0, 3.3)


def test_trim_log_at_a_corner_dvdd_is_refused():
    log = trim_log(27, 3.3) + "trim_dvdd = 1.800000e+00\n"
    assert spice.check_conditions(log, 27.0, 1.8, "trim_dvdd") == (27.0, 1.8)
    for dvdd in (1.62, 1.98):
        with pytest.raises(MeasurementError):
            spice.check_conditions(trim_log(27, 3.3) + f"trim_dvdd = {dvdd:e}\n", 27.0, 1.8, "trim_dvdd")
    with pytest.raises(MeasurementError):
        spice.check_conditions(trim_log(27, 3.3), 27.0, 1.8, "trim_dvdd")


def test_trim_log_without_analysis_or_supply_is_refused():
    with pytest.raises(MeasurementError):
        spice.check_conditions("trim_vdd = 3.3\n", 27.0, 3.3)
    with pytest.raises(MeasurementError):
        spice.check_conditions("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 27.0, 3.3)


# op-amp fit of the model extraction

def opamp_points(gain, offset, common=1.4, step=0.11e-3):
    """The extraction's printed values for an op-amp of the given gain and offset at the applied offset code, whose
    trim moves the output at code 0 by step a code from -32 steps to +31 steps."""
    values = {}
    for code in extract.OPAMP_CODES:
        out = 1.4 + code * LSB
        summing = common + offset - out / gain
        values |= {f"opamp_out_{code}": out, f"opamp_sum_{code}": summing,
                   f"opamp_vcm_{code}": common, f"opamp_vret_{code}": common - 1e-4, f"opamp_load_{code}": code * 1e-7}
    values |= {"offset_end_0": -32 * step, "offset_end_63": 31 * step}
    return values


@pytest.mark.parametrize("gain, offset", [(2e4, 1e-3), (2e4, -2e-3), (4e3, 0.5e-3)])
def test_opamp_fit_returns_the_gain_and_offset_it_was_given(gain, offset):
    found = extract.opamp(opamp_points(gain, offset), 32)
    assert found["gain"] == pytest.approx(gain, rel=1e-6)
    assert found["vos"] == pytest.approx(offset, abs=1e-9)
    assert found["offset_step"] == pytest.approx(0.11e-3, rel=1e-9)


@pytest.mark.parametrize("offset_code", [40, 20])
def test_model_offset_at_the_middle_code_steps_back_from_the_applied_code(offset_code):
    found = extract.opamp(opamp_points(2e4, 0.2e-3, step=0.1e-3), offset_code)
    assert found["vos"] == pytest.approx(0.2e-3 - 0.1e-3 * (offset_code - 32), abs=1e-9)


def test_opamp_fit_refuses_a_negative_gain():
    with pytest.raises(MeasurementError):
        extract.opamp(opamp_points(-2e4, 1e-3), 32)


@pytest.mark.parametrize("step", [-0.1e-3, 0.0, float("nan")])
def test_opamp_fit_refuses_an_offset_trim_that_does_not_rise(step):
    with pytest.raises(MeasurementError):
        extract.opamp(opamp_points(2e4, 1e-3, step=step), 32)


def test_trimmed_offset_is_taken_against_vret():
    values = opamp_points(2e4, 1e-3)
    assert extract.trimmed_offset(values) == pytest.approx(1e-4, abs=1e-12)
    values["opamp_vret_0"] = 1.4012
    assert extract.trimmed_offset(values) == pytest.approx(-1.2e-3, abs=1e-12)


# post scripts of the benches

def test_settling_post_gives_the_time_of_a_first_order_step(tmp_path, capsys):
    clean_run_log(tmp_path)
    tau = 0.1e-6
    time = np.linspace(0, 7e-6, 70001)
    out = 1.4 + np.where(time < 1e-6, 0.0, 0.5 * (1 - np.exp(-(time - 1e-6) / tau)))
    np.savetxt(tmp_path / "settling.txt", np.column_stack([time, out]))
    load("benches/settling.py").main(tmp_path)
    # band of 0.5 LSB about a 0.5 V step: tau ln(1024)
    assert printed(capsys)["settle_us"] == pytest.approx(tau * np.log(1024) * 1e6, abs=2e-4)


def transfer_log(levels, feet):
    codes = load("benches/transfer.py").CODES
    lines = [f"out_{code:04d} = {level:.9e}" for code, level in zip(codes, levels)]
    lines += [f"low_{foot} = {value:e} at= 4.4e-05" for foot, value in feet.items()]
    return "\n".join(lines) + "\n"


def test_transfer_post_gives_error_span_and_lowest_foot(tmp_path, capsys):
    transfer = load("benches/transfer.py")
    codes = np.array(transfer.CODES)
    levels = 1.402 + 0.999 * LSB * codes
    levels[codes == 512] += 0.3 * 0.999 * LSB
    feet = {foot: 1.38 for foot in transfer.FEET}
    feet["b3_foot"] = 1.31
    (tmp_path / "run.log").write_text(transfer_log(levels, feet))
    transfer.main(tmp_path)
    found = printed(capsys)
    assert found["error_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert found["zero_error_mv"] == pytest.approx(2.0, abs=1e-4)
    assert found["full_scale_error_mv"] == pytest.approx((0.002 - 0.001 * 1023 * LSB) * 1e3, abs=1e-4)
    assert found["lowest_foot_v"] == pytest.approx(1.31)


def test_transfer_post_fails_on_a_missing_code(tmp_path):
    transfer = load("benches/transfer.py")
    codes = np.array(transfer.CODES)
    text = transfer_log(1.4 + LSB * codes, {foot: 1.38 for foot in transfer.FEET})
    (tmp_path / "run.log").write_text(text.replace("out_0512", "out_x512"))
    with pytest.raises(spice.SimulationError):
        transfer.main(tmp_path)


def test_ramp_post_finds_a_known_step(tmp_path, capsys):
    clean_run_log(tmp_path)
    codes = np.arange(1024)
    levels = 1.4 + LSB * codes + np.where(codes >= 300, 0.25 * LSB, 0.0)
    np.savetxt(tmp_path / "ramp.txt", np.column_stack([codes, levels]))
    load("benches/ramp.py").main(tmp_path)
    found = printed(capsys)
    assert found["dnl_lsb"] == pytest.approx(0.25, abs=1e-3)
    assert found["inl_worst_code"] in (299, 300)


def test_ramp_post_fails_on_a_short_sweep(tmp_path):
    clean_run_log(tmp_path)
    np.savetxt(tmp_path / "ramp.txt", np.column_stack([np.arange(1000), np.arange(1000) * LSB]))
    with pytest.raises(MeasurementError):
        load("benches/ramp.py").main(tmp_path)


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def write_probe_files(folder, frequency, gains, driver=200.0, load_resistance=20e3):
    """Probe outputs of a loop of gain A with a resistive driver and load (Tv = A + Z1/Z2, Ti = (A + 1) Z2/Z1)."""
    voltage, current = [frequency], [frequency]
    for gain in gains:
        voltage_ratio = gain + driver / load_resistance
        current_ratio = (gain + 1) * load_resistance / driver
        drive, out = -voltage_ratio, np.ones_like(gain)
        through = current_ratio / (1 + current_ratio)
        voltage += [drive.real, drive.imag, out.real, out.imag]
        current += [through.real, through.imag]
    np.savetxt(folder / "stability_voltage.txt", np.column_stack(voltage))
    np.savetxt(folder / "stability_current.txt", np.column_stack(current))
    network = [frequency]
    for corner in (8e6, 1e12):
        summing = 1.0 / (1 + 1j * frequency / corner)
        network += [summing.real, summing.imag, np.ones_like(frequency), np.zeros_like(frequency)]
    np.savetxt(folder / "stability_feedback.txt", np.column_stack(network))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stability_post_gives_each_loop_its_own_margin(tmp_path, capsys, order):
    clean_run_log(tmp_path)
    frequency = np.logspace(1, 9, 2001)
    loops = [two_pole(frequency, 1e4, 300.0, 5e6), two_pole(frequency, 1e4, 300.0, 50e6)]
    loops = [loops[index] for index in order]
    write_probe_files(tmp_path, frequency, loops)
    load("benches/stability.py").main(tmp_path)
    found = printed(capsys)
    low, high = sorted([found["pm_zero_deg"], found["pm_full_deg"]])
    assert 55 < low < 70 and high > 80
    assert (found["pm_zero_deg"] < found["pm_full_deg"]) == (order == (0, 1))
    assert found["feedback_f3db_zero_mhz"] == pytest.approx(8.0 * np.sqrt(10 ** 0.3 - 1), rel=2e-3)
    assert found["feedback_phase_at_ugb_full_deg"] == pytest.approx(0.0, abs=1e-3)
    assert found["dc_loop_gain_zero_db"] == pytest.approx(80.0 + 20 * np.log10(20e3 / 20.2e3), abs=0.01)


def test_stability_post_fails_when_the_runs_disagree(tmp_path):
    clean_run_log(tmp_path)
    frequency = np.logspace(1, 9, 201)
    gain = two_pole(frequency, 1e4, 300.0, 5e6)
    write_probe_files(tmp_path, frequency, [gain, gain])
    table = np.loadtxt(tmp_path / "stability_current.txt")
    np.savetxt(tmp_path / "stability_current.txt", table[:-1])
    with pytest.raises(SystemExit):
        load("benches/stability.py").main(tmp_path)


# generated files

GENERATED = {"benches/make_decks.py": ["opamp_dc.sp", "settling.sp", "steps.sp", "transfer.sp", "power_up.sp"], "circuits/dac_core.py": ["dac_core.spice"]}


def test_generated_netlists_are_current(tmp_path):
    """Each generator writes into a folder of its own, and its output must equal the committed file."""
    for script, names in GENERATED.items():
        folder = tmp_path / Path(script).stem
        folder.mkdir()
        subprocess.run([sys.executable, str(ROOT / script), str(folder)], check=True, cwd=tmp_path)
        for name in names:
            committed = ROOT / Path(script).parent / name
            assert (folder / name).read_text() == committed.read_text(), f"{committed} differs from {script}'s output"


def test_generated_netlist_check_sees_a_stale_file(tmp_path):
    folder = tmp_path / "decks"
    folder.mkdir()
    subprocess.run([sys.executable, str(ROOT / "benches/make_decks.py"), str(folder)], check=True, cwd=tmp_path)
    stale = (ROOT / "benches" / "settling.sp").read_text().replace(".tran 1n", ".tran 2n")
    assert (folder / "settling.sp").read_text() != stale


def test_transistor_decks_set_the_return_resistance():
    assert ".param return_resistance = 10\n" in deck.fixture_text(10.0)
    assert "rreturn return vret {return_resistance}" in deck.fixture_text(10.0)
    assert ".param return_resistance = 0.001\n" in deck.fixture_text(1e-3)


def test_transistor_decks_set_vcm_above_vret():
    text = deck.fixture_text(1.0, 1e-3)
    assert ".param vcm_offset = 0.001\n" in text
    assert "vcommon common 0 {1.4 + vcm_offset}" in text
    assert ".param vcm_offset = -0.002\n" in deck.fixture_text(1.0, -2e-3)
    assert "vcommon common 0 1.401\n" in deck.model_deck("lifted", {}, [], vcm_offset=1e-3)
    assert "vreturn return 0 1.4\n" in deck.model_deck("lifted", {}, [], vcm_offset=1e-3)



def options_and_guesses(text):
    """The deck's own .option and .nodeset cards, without those inside the subcircuits of circuits/dac10.spice."""
    return [line for line in text.splitlines() if line.startswith((".option", ".nodeset v(out)", ".nodeset v(xdut"))]


# the fixture's own shunt from every node, which every deck of the whole DAC carries
FIXTURE_SHUNT = ".option rshunt=1e11"


@pytest.mark.parametrize("first_code, vcm_offset, level", [(0, 0.0, "1.4"), (512, 0.0, "1.9"), (1023, 1e-3, "2.40002344")])
def test_dc_decks_carry_the_convergence_aids_and_start_out_at_the_first_code(first_code, vcm_offset, level):
    text = deck.transistor_deck("t", "header.spice", "cells.spice", 1.8, ["op"], vcm_offset=vcm_offset, first_code=first_code)
    assert options_and_guesses(text) == [".option reltol=1e-6 vntol=1e-9 abstol=1e-13 klu gmin=1e-11", f".nodeset v(out)={level}",
                                         deck.POWER_GUESS, FIXTURE_SHUNT]


def test_power_guess_names_the_power_controls_outputs_in_the_dut():
    # the guess's nodes are nets of dac10_loop, instance xloop of dac10, instance xdut of the decks and the ramp
    netlist = (deck.CIRCUITS / "dac10.spice").read_text()
    assert re.search(r"^xpower vdd vss dvdd pd vgate vret vref vref_ladder vcm out force force_n cut cut_n power_control$",
                     netlist, re.M)
    assert re.search(r"^xloop vdd dvdd vss ", netlist, re.M) and deck.dut().startswith("xdut ")
    guesses = dict(re.findall(r"v\(xdut\.xloop\.(\w+)\)=(\S+)", deck.POWER_GUESS))
    assert guesses == {"force": "0", "force_n": "{vdd}", "cut": "0", "cut_n": "{vdd}"}
    assert deck.POWER_GUESS in (deck.BENCHES / "ramp.sp").read_text().splitlines()


def test_noise_decks_keep_the_default_solver_and_gmin():
    text = deck.transistor_deck("t", "header.spice", "cells.spice", 1.8, ["op"], dc=False)
    assert options_and_guesses(text) == [".option reltol=1e-6 vntol=1e-9 abstol=1e-13", FIXTURE_SHUNT]


@pytest.mark.parametrize("code", [-1, 1024])
def test_start_guess_outside_the_codes_fails(code):
    with pytest.raises(ValueError):
        deck.start_guess(code)


# parameters that a run sets in the environment

@pytest.mark.parametrize("text, value", [("1m", 1e-3), ("-2m", -2e-3), ("10", 10.0), ("1e-3", 1e-3),
                                         ("2.5MEG", 2.5e6), ("3u", 3e-6), (".5k", 500.0), ("0", 0.0)])
def test_spice_numbers_are_read_with_their_scale(text, value):
    assert flow.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "m", "1mx", "1 m", "one", "1.2.3"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        flow.spice_number(text)


def bench_environment(folder, **settings):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.8", "SIGNOFF_TEMP": "27",
            "SPICE_USERINIT_DIR": str(folder)} | settings


def test_bench_takes_vcm_offset_and_return_resistance_from_the_run(tmp_path):
    bench = flow.Bench(bench_environment(tmp_path, SIGNOFF_VCM_OFFSET="1m", SIGNOFF_RETURN_RESISTANCE="10"))
    assert (bench.vcm_offset, bench.return_resistance) == (pytest.approx(1e-3), pytest.approx(10.0))
    plain = flow.Bench(bench_environment(tmp_path))
    assert (plain.vcm_offset, plain.return_resistance) == (0.0, 1.0)


def test_bench_takes_dvdd_from_the_run_and_needs_it(tmp_path):
    assert flow.Bench(bench_environment(tmp_path, SIGNOFF_DVDD="1.62")).digital_supply == pytest.approx(1.62)
    environment = bench_environment(tmp_path)
    del environment["SIGNOFF_DVDD"]
    with pytest.raises(SystemExit):
        flow.Bench(environment)


def test_bench_refuses_a_garbled_vcm_offset(tmp_path):
    with pytest.raises(SystemExit):
        flow.Bench(bench_environment(tmp_path, SIGNOFF_VCM_OFFSET="1mV!"))


def test_perimeter_capacitance_goes_on_both_ends_of_each_unit_only():
    perimeter = load("benches/perimeter.py")
    text = "\n".join([
        ".subckt dac_core vss a b c",
        "X0 a b vss sky130_fd_pr__res_high_po_1p41 l=172.5",
        "X1 c b vss sky130_fd_pr__res_high_po_1p41 l=172.5",
        "X2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=172.5",
        "X3 a c vss sky130_fd_pr__res_high_po_1p41 l=18.98",
        ".ends dac_core",
        ".subckt opamp a b",
        "X0 a b vss sky130_fd_pr__res_high_po_1p41 l=172.5",
        ".ends opamp"])
    added, count = perimeter.with_perimeter(text, 20e-15)
    capacitors = [line.split() for line in added.splitlines() if line.startswith("cperimeter")]
    assert count == 2
    assert sorted(words[1] for words in capacitors) == ["a", "b", "b", "c"]
    assert all(words[3] == "1e-14" for words in capacitors)
    with pytest.raises(SystemExit):
        perimeter.with_perimeter(".subckt opamp a b\n.ends opamp\n")


# top level and its pins

PINS = ([f"code{bit}" for bit in range(9, -1, -1)] + [f"trim{leg}_{bit}" for leg in range(1, 8) for bit in range(4)]
        + [f"offset{bit}" for bit in range(5, -1, -1)])


def subcircuit(text, name):
    lines = extract.logical_lines(text)
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


def instances(lines, cell):
    return [line.split() for line in lines if line.split()[0].startswith("x") and line.split()[-1] == cell]


def test_every_code_and_trim_pin_reaches_its_block_through_one_shifter():
    lines = subcircuit((ROOT / "circuits/dac10.spice").read_text(), "dac10_loop")
    assert lines[0].split()[2:5] == ["vdd", "dvdd", "vss"]
    shifters = instances(lines, "level_shifter_force0") + instances(lines, "level_shifter_force1")
    assert len(shifters) == 44
    assert all(words[1:6] == ["vdd", "dvdd", "vss", "force", "force_n"] and len(words) == 9 for words in shifters)
    assert sorted(words[6] for words in shifters) == sorted(PINS)
    shifted = {words[6]: words[7] for words in shifters}
    assert len(set(shifted.values())) == 44 and not set(shifted.values()) & set(PINS)
    (decoder,), (core,), (opamp,) = (instances(lines, cell) for cell in ("thermo_decoder", "dac_core", "opamp"))
    assert decoder[3:13] == [shifted[pin] for pin in PINS[:10]]
    assert core[-29:-1] == [shifted[pin] for pin in PINS[10:38]]
    assert opamp[-7:-1] == [shifted[pin] for pin in PINS[38:]]
    assert not (set(decoder) | set(core) | set(opamp)) & set(PINS)



def test_each_shifter_is_forced_to_its_pin_reset_value():
    # code 0, every trim leg at 7 and the offset at 32
    lines = subcircuit((ROOT / "circuits/dac10.spice").read_text(), "dac10_loop")
    forced = {words[6]: int(words[-1][-1]) for cell in ("level_shifter_force0", "level_shifter_force1")
              for words in instances(lines, cell)}
    expected = {pin: 0 for pin in PINS} | {f"trim{leg}_{bit}": 1 for leg in range(1, 8) for bit in range(3)} | {"offset5": 1}
    assert forced == expected

def test_every_deck_gives_the_dac_its_dvdd_pin():
    top = subcircuit((ROOT / "circuits/dac10.spice").read_text(), "dac10")
    assert top[0].split()[2:5] == ["vdd", "dvdd", "vss"]
    assert instances(top, "dac10_loop")[0][1:4] == ["vdd", "dvdd", "vss"]
    found = 0
    for path in sorted((ROOT / "benches").glob("*.sp")):
        for words in (line.split() for line in extract.logical_lines(path.read_text())):
            if words[0].startswith("x") and words[-1] in ("dac10", "dac10_loop"):
                assert words[1:4] == ["vdd", "dvdd", "0"], path.name
                found += 1
    assert found >= 9
    assert deck.dut().split()[1:4] == ["vdd", "dvdd", "0"]


def test_fixture_drives_the_pins_at_dvdd():
    text = deck.fixture_text(1.0)
    assert ".param vdig = {dvdd}\n" in text
    assert "vdigital digital 0 {dvdd}\n" in text and "rdigital digital dvdd 1\n" in text



def test_table_and_trim_sweeps_put_each_code_on_the_pins(tmp_path):
    # the trim deck's index sources alone with their pins, swept as the trim deck sweeps them
    from dac import deck, trim

    codes = trim.measured_codes()
    lines = ["* table pins", ".param vdig = 1.8", ".func bit(value, position) {floor(value / pow(2, position))"
             " - 2 * floor(value / pow(2, position + 1))}", *deck.table_pins(codes), deck.swept_trim(1, trim.NOMINAL)]
    lines += [f"rload_code{bit} code{bit} 0 1meg" for bit in range(10)]
    lines += [f"rload_trim{leg}_{bit} trim{leg}_{bit} 0 1meg" for leg in range(1, 8) for bit in range(4)]
    code = " + ".join(f"(v(code{bit}) gt 0.9) * {1 << bit}" for bit in range(10))
    trim1 = " + ".join(f"(v(trim1_{bit}) gt 0.9) * {1 << bit}" for bit in range(4))
    trim2 = " + ".join(f"(v(trim2_{bit}) gt 0.9) * {1 << bit}" for bit in range(4))
    lines += [".control", "set wr_singlescale", f"dc vindex 0 {len(codes) - 1} 1", f"let codes = {code}",
              "wrdata codes.txt codes", "alter vindex dc = 8", "dc vtrimindex 0 15 1", f"let trims = {trim1}",
              f"let others = {trim2}", f"let held = {code}", "wrdata trims.txt trims others held", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path, "table")
    assert [round(value) for value in np.loadtxt(tmp_path / "codes.txt")[:, 1]] == codes
    trims = np.loadtxt(tmp_path / "trims.txt")
    assert [round(value) for value in trims[:, 1]] == list(range(16))
    assert set(np.round(trims[:, 2])) == {trim.NOMINAL}
    assert set(np.round(trims[:, 3])) == {codes[8]} == {128}


# offset search: a swept source stands in for the offset code, and a line for the output less vret

def offset_search_log(tmp_path, expression):
    from dac import trim

    lines = ["* offset search", "voffsetindex index 0 0", "rindex index 0 1k", ".control",
             *deck.offset_search_control("voffsetindex", expression, trim.OFFSET_CODES, trim.OFFSET_COARSE_STEP),
             ".endc", ".end"]
    return spice.values(spice.run("\n".join(lines) + "\n", tmp_path, "offset_search"))


@pytest.mark.parametrize("expression, first, code", [("1e-4 * (v(index) - 20.4)", 18, 20),
                                                     ("-1e-4 * (v(index) - 20.6)", 18, 21),
                                                     ("1e-4 * (v(index) - 62.2)", 54, 62),
                                                     ("1e-4 * (v(index) - 0.3)", 0, 0),
                                                     ("1e-4 * (v(index) - 27)", 27, 27)])
def test_offset_search_measures_the_group_that_crosses_zero(tmp_path, expression, first, code):
    from dac import trim

    table = flow.offset_table(offset_search_log(tmp_path, expression))
    assert min(code for code in table if code not in trim.coarse_offset_codes()) == first + 1
    assert set(range(first, first + 10)) <= set(table)
    assert trim.pick_offset(table) == code


@pytest.mark.parametrize("expression, code", [("1e-4 * (v(index) + 5)", 0), ("-1e-4 * (v(index) + 5)", 0),
                                              ("1e-4 * (v(index) - 70)", 63), ("-1e-4 * (v(index) - 70)", 63)])
def test_offset_search_without_a_crossing_takes_the_end_nearer_zero(tmp_path, expression, code):
    from dac import trim

    assert trim.pick_offset(flow.offset_table(offset_search_log(tmp_path, expression))) == code


def test_offset_table_without_its_group_fails():
    found = {f"offset_coarse_{code:02d}": 1e-4 * code for code in range(0, 64, 9)}
    with pytest.raises(spice.SimulationError):
        flow.offset_table(found)
    found.update({"offset_first": 18.0, **{f"offset_fine_{index}": 1e-4 for index in range(9)}})
    with pytest.raises(spice.SimulationError):
        flow.offset_table(found)
    found.update({"offset_first": 20.0, "offset_fine_9": 1e-4})
    with pytest.raises(spice.SimulationError, match="group"):
        flow.offset_table(found)


# plain decks of the whole DAC: each post script fails the run on a transient operating point

PLAIN_DECK_POSTS = ["benches/ramp.py", "benches/settling.py", "benches/stability.py", "benches/steps.py",
                    "benches/transfer.py", "benches/operating_point.py", "benches/power_up.py",
                    "benches/power_modes.py", "benches/power_on.py"]


@pytest.mark.parametrize("script", PLAIN_DECK_POSTS)
def test_post_fails_on_a_transient_operating_point(tmp_path, script):
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    with pytest.raises((spice.SimulationError, SystemExit), match="transient"):
        load(script).main(tmp_path)


@pytest.mark.parametrize("script", PLAIN_DECK_POSTS)
def test_post_without_the_ngspice_log_fails(tmp_path, script):
    with pytest.raises((spice.SimulationError, SystemExit), match="run.log"):
        load(script).main(tmp_path)


def test_operating_point_post_passes_a_stepped_operating_point(tmp_path, capsys):
    (tmp_path / "run.log").write_text(STEPPED_LOG)
    load("benches/operating_point.py").main(tmp_path)
    assert capsys.readouterr().out == ""


def test_every_plain_deck_of_the_whole_dac_has_a_post_that_checks_its_operating_points():
    import tomllib

    benches = [bench for path in ("signoff/dac.toml", "benches/power_up.toml")
               for bench in tomllib.loads((ROOT / path).read_text())["bench"]]
    for bench in benches:
        deck = bench.get("deck")
        if deck and re.search(r"^\+.*\bdac10(_loop)?\s*$", (ROOT / deck).read_text(), re.M):
            post = bench.get("post", "").split()[-1:]
            assert post and post[0] in PLAIN_DECK_POSTS, bench["name"]
