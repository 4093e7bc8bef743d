"""The datasheet's curves from one signoff run of signoff/dac.toml."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dac import ladder  # noqa: E402
from dac.loop import loop_gain  # noqa: E402
from dac.metrics import MeasurementError, dnl, inl  # noqa: E402
from dac.waveform import read_columns  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LSB = 1.0 / ladder.CODES
STEP_TIME = 1e-6
SIZE = (6, 4)
DPI = 100


class PlotError(RuntimeError):
    """A run folder or file that is missing or cannot be read."""


def need_folder(path):
    path = Path(path)
    if not path.is_dir():
        raise PlotError(f"{path} is not a folder")
    return path


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    return path


def columns(path, count):
    try:
        return read_columns(need_file(path), count)
    except MeasurementError as error:
        raise PlotError(str(error)) from error


def figure_value(log, name):
    """The number that a bench printed as 'name = number' in its log."""
    found = None
    for line in need_file(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match and match[1] == name:
            try:
                found = float(match[2])
            except ValueError:
                raise PlotError(f"{log}: {name} = {match[2]} is not a number") from None
    if found is None or not np.isfinite(found):
        raise PlotError(f"{log} prints no number for {name}")
    return found


def corner_key(corner):
    return (CORNER_ORDER.index(corner), "") if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def corners(bench):
    """Corner folders of a bench that runs without samples, in the usual order."""
    found = sorted((path.name for path in need_folder(bench).iterdir() if path.is_dir()), key=corner_key)
    if not found:
        raise PlotError(f"{bench} holds no corner")
    return found


def sample_runs(bench):
    """(corner, sample, folder) of every mismatch run of a bench."""
    runs = []
    for path in need_folder(bench).iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if path.is_dir() and match:
            runs.append((match["corner"], int(match["sample"]), path))
    if not runs:
        raise PlotError(f"{bench} holds no corner_sample_N run")
    return sorted(runs, key=lambda run: (corner_key(run[0]), run[1]))


def worst_sample(linearity):
    """(corner, sample, folder, value) of the run with the largest trimmed INL, from each run's command.log."""
    worst = None
    for corner, sample, folder in sample_runs(linearity):
        value = figure_value(folder / "command.log", "inl_trimmed_lsb")
        if worst is None or value > worst[3]:
            worst = (corner, sample, folder, value)
    return worst


def source(run):
    """Which netlists the run simulated: 'extracted' or 'schematic' for each cell."""
    netlists = sorted(need_folder(Path(run) / "netlists").glob("*.spice"))
    if not netlists:
        raise PlotError(f"{run}/netlists holds no netlist")
    kinds = {}
    for path in netlists:
        cell, _, rest = path.name.partition(".")
        kinds[cell] = "schematic" if rest == "schematic.spice" else "extracted"
    if "dac_core" not in kinds:
        raise PlotError(f"{run}/netlists has no dac_core netlist")
    return kinds


def core_label(kinds):
    return f"{kinds['dac_core']} core"


def blocks_label(kinds):
    others = [cell for cell, kind in kinds.items() if cell != "dac_core" and kind == "schematic"]
    label = core_label(kinds)
    if len(others) == 1:
        label += f", {others[0]} schematic"
    elif others:
        label += ", other blocks schematic"
    return label


def save(figure, name, out, title):
    path = Path(out) / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plot_datasheet.py", "Source": title})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def inl_dnl(run, title, out):
    kinds = source(run)
    corner, sample, folder, value = worst_sample(Path(run) / "spec" / "linearity")
    curves = {}
    for name in ("trimmed", "untrimmed"):
        levels = columns(folder / f"model_{name}.txt", 2)[:, -1]
        if len(levels) != ladder.CODES:
            raise PlotError(f"{folder}/model_{name}.txt holds {len(levels)} codes, not {ladder.CODES}")
        curves[name] = levels

    codes = np.arange(ladder.CODES)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name, width in (("untrimmed", 0.6), ("trimmed", 0.9)):
        upper.plot(codes, inl(curves[name]), linewidth=width, label=f"{name}, worst {np.max(np.abs(inl(curves[name]))):.3f}")
        lower.plot(codes[1:], dnl(curves[name]), linewidth=width, label=f"{name}, worst {np.max(np.abs(dnl(curves[name]))):.3f}")
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
        axis.legend(loc="lower center", fontsize=7, ncol=2)
    upper.set_title(f"Model of the {core_label(kinds)}, {corner} sample {sample} (largest trimmed INL)\n{title}", fontsize=9)
    save(figure, "inl_dnl.png", out, title)
    return corner, sample, value


def settling(run, title, out):
    kinds = source(run)
    bench = Path(run) / "spec" / "settling"
    waves = {corner: columns(bench / corner / "settling.txt", 2) for corner in corners(bench)}

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, table in waves.items():
        time, value = table[:, 0], table[:, -1]
        shown = (time >= STEP_TIME - 0.1e-6) & (time <= STEP_TIME + 1.2e-6)
        upper.plot(time[shown] * 1e6, value[shown], linewidth=0.9, label=corner)
        lower.plot(time[shown] * 1e6, (value[shown] - value[-1]) / LSB, linewidth=0.9, label=corner)
    for edge in (-0.5, 0.5):
        lower.axhline(edge, color="black", linewidth=0.6, linestyle=":")
    lower.set_ylim(-4, 4)
    upper.set_ylabel("out (V)")
    lower.set_ylabel("out less final (LSB)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    upper.legend(loc="lower right", fontsize=7)
    upper.set_title(f"Code 0 to 512, 10 pF, {blocks_label(kinds)}\n{title}", fontsize=9)
    save(figure, "settling.png", out, title)


def loop_gains(folder):
    """Frequency and the loop gain at code 0 and at full scale, combined as benches/stability.py does."""
    voltages = columns(Path(folder) / "stability_voltage.txt", 9)
    currents = columns(Path(folder) / "stability_current.txt", 5)
    if voltages.shape[0] != currents.shape[0] or not np.allclose(voltages[:, 0], currents[:, 0]):
        raise PlotError(f"{folder}: the probe runs do not share their frequencies")

    def complex_column(table, index):
        return table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]

    gains = {}
    for index, name in enumerate(("code 0", "code 1023")):
        drive, load = complex_column(voltages, 2 * index), complex_column(voltages, 2 * index + 1)
        from_driver = -complex_column(currents, index)
        gains[name] = loop_gain(-drive / load, -from_driver / (from_driver + 1.0))
    return voltages[:, 0], gains


def loop(run, title, out):
    kinds = source(run)
    bench = Path(run) / "spec" / "stability"
    found = {corner: loop_gains(bench / corner) for corner in corners(bench)}

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, (corner, (frequency, gains)) in zip(colours, found.items()):
        for name, style in (("code 0", "-"), ("code 1023", "--")):
            gain = gains[name]
            phase = np.unwrap(np.angle(gain))
            phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
            label = f"{corner}, {name}"
            upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour, linewidth=0.8, label=label)
            lower.semilogx(frequency, np.degrees(phase), style, color=colour, linewidth=0.8, label=label)
    upper.axhline(0, color="black", linewidth=0.6)
    lower.axhline(-180, color="black", linewidth=0.6)
    upper.set_ylim(-60, 120)
    lower.set_ylim(-270, 20)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    lower.legend(loc="lower left", fontsize=6, ncol=2)
    upper.set_title(f"Loop gain with 10 pF, solid at code 0, dashed at code 1023\n{blocks_label(kinds)}, {title}", fontsize=9)
    save(figure, "loop.png", out, title)


def leg_resistance(log):
    """The 16 values of the 'resistance' vector that benches/trim_leg.sp prints."""
    lines = need_file(log).read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if line.split() == ["Index", "resistance"]]
    if len(heads) != 1:
        raise PlotError(f"{log} prints the resistance vector {len(heads)} times, not once")
    values = {}
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if words and set(line.strip()) == {"-"}:
            continue
        if len(words) != 2 or not words[0].isdigit():
            break
        try:
            values[int(words[0])] = float(words[1])
        except ValueError:
            raise PlotError(f"{log}: '{line.strip()}' is not an index and a number") from None
    if sorted(values) != list(range(16)) or not all(np.isfinite(list(values.values()))):
        raise PlotError(f"{log} holds {len(values)} leg resistances, not 16 numbers for codes 0 to 15")
    return np.array([values[code] for code in range(16)])


def trim_leg(run, title, out):
    kinds = source(run)
    bench = Path(run) / "spec" / "trim_leg"
    found = {corner: leg_resistance(bench / corner / "run.log") for corner in corners(bench)}

    codes = np.arange(16)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, resistance in found.items():
        upper.plot(codes, resistance / 1e3, marker="o", markersize=2.5, linewidth=0.9, label=corner)
        lower.plot(codes, 100 * (resistance / resistance[7] - 1), marker="o", markersize=2.5, linewidth=0.9, label=corner)
    upper.set_ylabel("leg (kOhm)")
    lower.set_ylabel("against code 7 (%)")
    lower.set_xlabel("trim code")
    lower.set_xticks(codes)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    lower.legend(loc="lower left", fontsize=7, ncol=2)
    upper.set_title(f"Thermometer leg 1 against its trim code, {core_label(kinds)}\n{title}", fontsize=9)
    save(figure, "trim_leg.png", out, title)


def finish_spectrum(figure, axis, label, heading, kinds, title, out, name):
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(label)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right", fontsize=7)
    axis.set_title(f"{heading}\n{blocks_label(kinds)}, {title}", fontsize=9)
    save(figure, name, out, title)


REJECTION_CODES = [0, 512, 1023]
REJECTION_STYLES = ["-", "--", ":"]


def supply_rejection(run, title, out):
    bench = Path(run) / "spec" / "supply_rejection"
    kinds = source(run)
    figure, axis = plt.subplots(figsize=SIZE)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corners(bench)):
        for code, style in zip(REJECTION_CODES, REJECTION_STYLES):
            table = columns(bench / corner / f"supply_rejection_{code}.txt", 2)
            axis.semilogx(table[:, 0], table[:, -1], style, color=colours[index % len(colours)], linewidth=1,
                          label=corner if code == 0 else None)
    axis.axhline(26, color="black", linewidth=0.8)
    axis.axhline(38, color="black", linewidth=0.8, linestyle="--")
    finish_spectrum(figure, axis, "rejection, vdd to out (dB)",
                    "Supply rejection, solid at code 0, dashed at 512, dotted at 1023", kinds, title, out, "supply_rejection.png")


NOISE_GROUPS = ["opamp", "feedback", "ladder"]


def noise_table(path):
    """{column name: values} of benches/noise.py's density file, named by its header."""
    lines = need_file(path).read_text().splitlines()
    names = lines[0].lstrip("#").split() if lines and lines[0].startswith("#") else []
    table = columns(path, len(names))
    if table.shape[1] != len(names) or "frequency_hz" not in names or "total_v2_per_hz" not in names:
        raise PlotError(f"{path} has no header naming its {table.shape[1]} columns")
    found = {name.removesuffix("_v2_per_hz"): table[:, index] for index, name in enumerate(names)}
    for name, values in found.items():
        if name != "kit" and np.any(values < 0):
            raise PlotError(f"{path} holds a negative density of {name}")
    return found


def noise_density(run, title, out):
    bench = Path(run) / "spec" / "noise"
    kinds = source(run)
    figure, axis = plt.subplots(figsize=SIZE)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corners(bench)):
        found = noise_table(bench / corner / "noise_density_512.txt")
        frequency = found["frequency_hz"]
        axis.loglog(frequency, np.sqrt(found["total"]) * 1e9, color=colours[index % len(colours)], linewidth=1, label=corner)
        if index == 0:
            for group, style in zip(NOISE_GROUPS, ["--", "-.", ":"]):
                if group not in found:
                    raise PlotError(f"{bench / corner}/noise_density_512.txt has no column for {group}")
                axis.loglog(frequency, np.sqrt(found[group]) * 1e9, style, color="grey", linewidth=0.8,
                            label=f"{group}, {corner}")
    finish_spectrum(figure, axis, "noise at out (nV/sqrt(Hz))",
                    "Output noise density at code 512, triode channel noise set to 4kT gds", kinds, title, out, "noise.png")


STEP_EDGES = re.compile(r"^#\s*pin edges \(s\):(?P<edges>.*)$")


def step_edges(path):
    """{step name: time of its pin edge} from the header of benches/steps.py's waveform file."""
    for line in need_file(path).read_text().splitlines():
        match = STEP_EDGES.match(line)
        if match:
            words = match["edges"].split()
            if not words or len(words) % 2:
                break
            try:
                return {name: float(when) for name, when in zip(words[::2], words[1::2])}
            except ValueError:
                break
    raise PlotError(f"{path} names no pin edges")


STEP_NAMES = {"rise_full": "0 to 1023", "fall_full": "1023 to 0", "rise_carry": "511 to 512", "fall_carry": "512 to 511"}
STEP_SHOWN = 2.5e-6


def steps(run, title, out):
    bench = Path(run) / "spec" / "steps"
    kinds = source(run)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corners(bench)):
        path = bench / corner / "steps_waveforms.txt"
        edges = step_edges(path)
        if not set(STEP_NAMES) <= set(edges):
            raise PlotError(f"{path} names the steps {sorted(edges)}, not all of {sorted(STEP_NAMES)}")
        table = columns(path, 4)
        time, value = table[:, 0], table[:, 1]
        ends = sorted(edges.values()) + [time[-1]]
        for name, style in zip(STEP_NAMES, ["-", "--", "-", "--"]):
            start = edges[name]
            stop = ends[ends.index(start) + 1]
            shown = (time >= start - 0.1e-6) & (time <= min(stop, start + STEP_SHOWN))
            final = value[time < stop][-1]
            axis = upper if name.endswith("full") else lower
            axis.plot((time[shown] - start) * 1e6, (value[shown] - final) / LSB, style,
                      color=colours[index % len(colours)], linewidth=0.9, label=corner if name == "rise_full" else None)
    for axis in (upper, lower):
        for edge in (-0.5, 0.5):
            axis.axhline(edge, color="black", linewidth=0.6, linestyle=":")
        axis.grid(True, alpha=0.3)
        axis.set_ylim(-8, 8)
    upper.set_ylabel("0 and 1023 (LSB)")
    lower.set_ylabel("511 and 512 (LSB)")
    lower.set_xlabel("time after the pin edge (us)")
    upper.legend(loc="upper right", fontsize=7)
    upper.set_title(f"Out less its final value, 10 pF, solid rising, dashed falling\n{blocks_label(kinds)}, {title}",
                    fontsize=9)
    save(figure, "steps.png", out, title)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff run of signoff/dac.toml, such as build/signoff/dac")
    parser.add_argument("--run", dest="name", required=True, help="the run's name for the titles")
    parser.add_argument("--out", default=str(HERE), help="folder for the PNGs")
    options = parser.parse_args(arguments)
    try:
        run = need_folder(options.run)
        need_folder(run / "spec")
        need_folder(options.out)
        inl_dnl(run, options.name, options.out)
        settling(run, options.name, options.out)
        loop(run, options.name, options.out)
        trim_leg(run, options.name, options.out)
        supply_rejection(run, options.name, options.out)
        noise_density(run, options.name, options.out)
        steps(run, options.name, options.out)
    except (PlotError, MeasurementError) as error:
        raise SystemExit(f"plot_datasheet: {error}") from None


if __name__ == "__main__":
    main()
