"""Output noise of the whole DAC on transistors at codes 0, 512 and 1023, with the kit's switch noise replaced."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac import deck, flow, noise, spice  # noqa: E402
from dac.metrics import MeasurementError  # noqa: E402

CODES = {"zero": 0, "mid": 512, "full": 1023}
SWEEP = "dec 10 1 1e6 1"
SPECTRAL = "Spectral Density"
CONDITIONS = [".option sparse"]
INPUT = "vcommon common 0 {1.4 + vcm_offset}"
OFF = 1e18
LEG_CURRENT = 12.5e-6
RESISTOR_BOUNDS = (0.98, 1.02)
# The generator sits across the switch's terminals, outside the kit's series resistance, so the
# switch's thermal noise reads high by (Z gds)^2 and that resistance's own noise: 1.08 to 1.25
# times 4kT Re(Z) over the corners. We take that margin rather than guess at the kit's inner nodes.
SWITCH_BOUNDS = (0.97, 1.35)
OUT_TOLERANCE = 0.01
SUM_TOLERANCE = 0.005


def dut_deck(bench, netlist, control, title):
    text = deck.transistor_deck(title, bench.header, netlist, bench.digital_supply, control, CONDITIONS,
                                return_resistance=bench.return_resistance, vcm_offset=bench.vcm_offset, dc=False)
    if text.count(INPUT + "\n") != 1:
        raise SystemExit("benches/fixture.spice must drive vcm from the one source vcommon")
    return text.replace(INPUT + "\n", INPUT + " ac 1\n")


def checked_log(log):
    """Refuse a log whose operating point fell back to a transient one or whose solver was not Sparse."""
    spice.check_operating_points(log)
    solvers = re.findall(r"Using (\S+).* as Direct Linear Solver", log)
    if not solvers or any(solver.upper() != "SPARSE" for solver in solvers):
        raise MeasurementError(f"the analyses used {sorted(set(solvers))}, not Sparse alone, and KLU breaks .noise")
    return log


def devices(bench, netlist):
    """{device path: probe name} of every MOS of the DAC."""
    control = deck.set_code(CODES["mid"], bench.digital_supply)
    control += ["set sqrnoise", "op", "noise v(out) vcommon dec 1 1e5 1e5 1", "setplot noise1", "write noise_devices.raw"]
    checked_log(bench.run(dut_deck(bench, netlist, control, "Noise sources of the DAC"), "noise_devices"))
    vectors = noise.read_raw(bench.folder / "noise_devices.raw")
    found = {}
    for name in vectors:
        match = noise.MOS_SOURCE.match(name)
        if match and match["path"].startswith("xdut."):
            found[match["path"]] = name[len("onoise."):-len(match["source"]) - 1]
    if not found:
        raise MeasurementError("the DAC shows no MOS in its noise sources")
    return found


def operating_points(bench, netlist, probes):
    """{code: {device: (gds, vds, vdsat)}} and the printed out, sum and vcm at each code."""
    order = sorted(probes)
    control = []
    for code in CODES.values():
        control += deck.set_code(code, bench.digital_supply) + ["op"]
        control += [line for what in ("out", "vcm") for line in deck.print_value(f"{what}_{code}", f"v({what})")]
        control += deck.print_value(f"sum_{code}", "v(xdut.sum)")
        for index, device in enumerate(order):
            names = [f"{what}_{code}_{index}" for what in ("gds", "vds", "vdsat")]
            control += [f"let {name} = @{probes[device]}[{what}]" for name, what in zip(names, ("gds", "vds", "vdsat"))]
            control.append("print " + " ".join(names))
    found = spice.values(checked_log(bench.run(dut_deck(bench, netlist, control, "Operating points of the DAC"), "noise_op")))
    points = {}
    for code in CODES.values():
        check_levels(found, code)
        names = [f"{what}_{code}_{index}" for index in range(len(order)) for what in ("gds", "vds", "vdsat")]
        values = np.array(spice.require(found, names)).reshape(len(order), 3)
        points[code] = dict(zip(order, map(tuple, values)))
    return points


def check_levels(found, code):
    out, vcm, summing = spice.require(found, [f"out_{code}", f"vcm_{code}", f"sum_{code}"])
    if abs(out - vcm - code / 1024) > OUT_TOLERANCE or abs(summing - vcm) > SUM_TOLERANCE:
        raise MeasurementError(f"code {code}: out {out:.4f} V and sum {summing:.4f} V against vcm {vcm:.4f} V,"
                               " so the operating point is not the DAC's")


def spectra(bench, netlist, points):
    """Run .noise at each code with the triode devices' generators set, and return
    {code: (vectors, replaced devices, ngspice's integral)}."""
    control = ["set sqrnoise"]
    replaced = {}
    for index, (name, code) in enumerate(CODES.items()):
        replaced[code] = noise.triode(points[code])
        control += deck.set_code(code, bench.digital_supply)
        for device, (gds, _, _) in points[code].items():
            resistance = min(1 / gds, OFF) if device in replaced[code] and gds > 0 else OFF
            plus, minus = noise.generator_names(device)
            control += [f"alter {plus} = {resistance:.9g}", f"alter {minus} = {-resistance:.9g}"]
        control += ["op"] + deck.print_value(f"out_{code}", "v(out)") + deck.print_value(f"vcm_{code}", "v(vcm)")
        control += deck.print_value(f"sum_{code}", "v(xdut.sum)")
        control += [f"noise v(out) vcommon {SWEEP}", f"setplot noise{2 * index + 1}", f"write noise_{code}.raw",
                    f"setplot noise{2 * index + 2}"] + deck.print_value(f"ngspice_total_{code}", "onoise_total")
    log = checked_log(bench.run(dut_deck(bench, netlist, control, "Output noise of the DAC"), "noise"))
    found = spice.values(log)
    results = {}
    for code in CODES.values():
        check_levels(found, code)
        vectors = noise.read_raw(bench.folder / f"noise_{code}.raw", SPECTRAL)
        results[code] = (vectors, replaced[code], spice.require(found, [f"ngspice_total_{code}"])[0])
    return results


def known_answers(bench):
    """Density of one res_high_po unit and of one leg switch, each at the leg current, against 4kT Re(Z)."""
    lines = [
        "* Known answers of the kit's resistor and switch noise", f'.include "{bench.header}"', *CONDITIONS,
        "vfoot foot 0 1.4", "vgate gate 0 {vdd}",
        f"iresistor 0 resistor_top dc {LEG_CURRENT:g} ac 1",
        "xresistor resistor_top foot 0 sky130_fd_pr__res_high_po_1p41 l=172.5",
        f"iswitch 0 switch_drain dc {LEG_CURRENT:g} ac 1",
        "xswitch switch_drain gate foot foot sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22"
        " nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0",
        f"rnoise_xswitch switch_drain foot {OFF:g}", f"rcancel_xswitch switch_drain foot {-OFF:g} noisy=0",
        ".control", "set sqrnoise", "set numdgt=12", "op",
        *deck.print_value("check_vdd", "v(gate)"),
        *deck.print_value("switch_gds", "@m.xswitch.msky130_fd_pr__nfet_g5v0d10v5[gds]"),
        "let generator = 1 / switch_gds", "let cancel = -generator",
        "alter rnoise_xswitch = $&generator", "alter rcancel_xswitch = $&cancel",
        "ac dec 1 1e5 1e5", *deck.print_value("resistor_z", "real(v(resistor_top))"),
        *deck.print_value("switch_z", "real(v(switch_drain))"),
        "noise v(resistor_top) iresistor dec 1 1e5 1e5 1", "setplot noise1", "write check_resistor.raw",
        "noise v(switch_drain) iswitch dec 1 1e5 1e5 1", "setplot noise2", "write check_switch.raw",
        ".endc", ".end"]
    log = checked_log(bench.run("\n".join(lines) + "\n", "noise_check"))
    spice.check_conditions(log, bench.temperature, bench.supply, "check_vdd")
    resistor_z, switch_z = spice.require(spice.values(log), ["resistor_z", "switch_z"])

    resistor = noise.read_raw(bench.folder / "check_resistor.raw", SPECTRAL)["onoise_spectrum"][0]
    resistor_ratio = noise.known_answer(resistor, resistor_z, bench.temperature, RESISTOR_BOUNDS)
    vectors = noise.read_raw(bench.folder / "check_switch.raw", SPECTRAL)
    sources = noise.leaf_sources(vectors)
    kit = sum(vector[0] for (_, source), vector in sources.items() if noise.is_thermal(source) and not source.startswith("hand"))
    kit_ratio = kit / (noise.thermal(bench.temperature) * switch_z)
    hand = sum(vector[0] for (_, source), vector in noise.corrected_sources(sources, ["xswitch"]).items() if noise.is_thermal(source))
    switch_ratio = noise.known_answer(hand, switch_z, bench.temperature, SWITCH_BOUNDS)
    print(f"resistor_ratio = {resistor_ratio:.4f}")
    print(f"switch_kit_ratio = {kit_ratio:.4f}")
    print(f"switch_hand_ratio = {switch_ratio:.4f}")


def report(bench, core, results):
    worst = 0.0
    for name, code in CODES.items():
        vectors, replaced, ngspice_total = results[code]
        frequency = vectors["frequency"]
        sources = noise.leaf_sources(vectors)
        noise.check_sum(sources, vectors["onoise_spectrum"])
        noise.check_integral(noise.integrate(frequency, vectors["onoise_spectrum"]), ngspice_total)
        kit = vectors["onoise_spectrum"] - sum(vector for (_, source), vector in sources.items() if source.startswith("hand"))
        kit_integral = noise.integrate(frequency, kit)
        groups = noise.group_spectra(noise.corrected_sources(sources, replaced), core, len(frequency))
        total = sum(groups.values())
        parts = noise.shares(frequency, groups)
        integral = sum(value for value, _ in parts.values())
        worst = max(worst, integral)
        print(f"density_1k_nv_{name} = {np.sqrt(noise.density_at(frequency, total, 1e3)) * 1e9:.3f}")
        print(f"density_100k_nv_{name} = {np.sqrt(noise.density_at(frequency, total, 1e5)) * 1e9:.3f}")
        print(f"integral_uv_{name} = {np.sqrt(integral) * 1e6:.3f}")
        print(f"kit_integral_uv_{name} = {np.sqrt(max(kit_integral, 0.0)) * 1e6:.3f}")
        print(f"replaced_{name} = {len(replaced)}")
        for group, (_, share) in parts.items():
            print(f"share_{group}_pct_{name} = {share * 100:.4g}")
        if code == CODES["mid"]:
            columns = [frequency, total, kit] + [groups[group] for group in noise.GROUPS]
            np.savetxt(bench.folder / "noise_density_512.txt", np.column_stack(columns), fmt="%.6e",
                       header="frequency_hz total_v2_per_hz kit_v2_per_hz " + " ".join(f"{group}_v2_per_hz" for group in noise.GROUPS))
    print(f"integral_max_uv = {np.sqrt(worst) * 1e6:.3f}")


def main():
    bench = flow.Bench()
    text = bench.netlist.read_text()
    core = noise.core_groups(text)
    netlist = bench.folder / "noise_cells.spice"
    netlist.write_text(noise.generators(text))

    try:
        known_answers(bench)
        probes = devices(bench, netlist)
        points = operating_points(bench, netlist, probes)
        report(bench, core, spectra(bench, netlist, points))
    except (MeasurementError, spice.SimulationError) as error:
        raise SystemExit(f"noise: {error}") from None


if __name__ == "__main__":
    main()
