"""Output noise from ngspice's .noise analysis: reading the spectra, grouping them by block, integrating."""

import math
import re
from pathlib import Path

import numpy as np

from .extract import ASSIGNMENT, logical_lines
from .metrics import MeasurementError

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
GROUPS = ("opamp", "ladder", "feedback", "switches", "trim", "level_shifters", "decoder", "power_control", "bench")

# leaf sources of one device in ngspice's noise vectors (anything else is a sum of them)
MOS_SOURCE = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[^.]+\.(?P<source>1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")
MOS_SUM = re.compile(r"^onoise\.m\.(.+)\.m[^.]+$")
RESISTOR_SOURCE = re.compile(r"^onoise_(?:r\.)?(?P<path>.+)_(?P<source>thermal|1overf)$")
RESISTOR_SUM = re.compile(r"^onoise_(?:r\.)?(.+)$")
KIT_RESISTOR = re.compile(r"^(?P<device>.+)\.x0\.(rbody|rhead)$")
GENERATOR = re.compile(r"^(?P<prefix>(?:.+\.)?)rnoise_(?P<instance>[^.]+)$")
TOTALS = ("frequency", "inoise_spectrum", "onoise_spectrum")
CORE = "xdut.xloop.xcore."
BLOCKS = (("xdut.xloop.xopamp.", "opamp"), ("xdut.xloop.xdecoder.", "decoder"), ("xdut.xloop.xshift_", "level_shifters"),
          ("xdut.xloop.xpower.", "power_control"))


def thermal(temperature_c):
    """4kT in J (V^2/Hz per Ohm)."""
    return 4 * BOLTZMANN * (temperature_c + CELSIUS)


def is_thermal(source):
    """Every leaf source but flicker noise."""
    return not source.endswith("1overf")


# ngspice's binary raw file

def read_raw(path, plot=None):
    """{name: vector} of one plot in ngspice's binary raw format, real data only, whose plot name
    holds the text plot if one is given."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise MeasurementError(f"{path}: unreadable variable line '{line}'")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if plot is not None and plot not in fields.get("Plotname", ""):
        raise MeasurementError(f"{path} holds the plot '{fields.get('Plotname')}', not one of {plot}")
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasurementError(f"{path}: flags '{fields.get('Flags')}', only real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the header gives no variable or point count") from None
    if count != len(names) or count == 0 or points == 0:
        raise MeasurementError(f"{path}: {len(names)} variables listed against {count} counted, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data, not {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if len(set(names)) != count:
        raise MeasurementError(f"{path}: a variable name repeats")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


# devices and their groups

def leaf_sources(vectors):
    """{(device, source): vector} of every leaf noise source, each device named by its instance path.

    A hand-made generator rnoise_X is filed under the device X beside it, with source 'hand'.
    Sums that ngspice adds (a device's total, a resistor's body plus head) are left out, and a
    name of no known form fails."""
    found = {}
    for name, vector in vectors.items():
        if name in TOTALS or MOS_SUM.match(name) and not MOS_SOURCE.match(name):
            continue
        match = MOS_SOURCE.match(name)
        if match:
            key = (match["path"], match["source"])
        else:
            match = RESISTOR_SOURCE.match(name)
            if not match:
                if RESISTOR_SUM.match(name):
                    continue
                raise MeasurementError(f"noise vector {name} has no known form")
            path, source = match["path"], match["source"]
            kit = KIT_RESISTOR.match(path)
            generator = GENERATOR.match(path)
            if kit:
                key = (kit["device"], f"{path.rsplit('.', 1)[1]}_{source}")
            elif generator:
                key = (generator["prefix"] + generator["instance"], f"hand_{source}")
            else:
                key = (path, source)
        if key in found:
            raise MeasurementError(f"noise source {key} appears twice")
        found[key] = np.asarray(vector, dtype=float)
    if not found:
        raise MeasurementError("the noise plot holds no device sources")
    return found


def core_groups(netlist_text, cell="dac_core"):
    """{instance: group} for every kit device of the core, from the nets that it joins."""
    lines = logical_lines(netlist_text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist defines subcircuit {cell} {len(starts)} times, not once")
    groups = {}
    for line in lines[starts[0] + 1:]:
        words = ASSIGNMENT.sub("=", line).split()
        if words[0] == ".ends":
            return groups
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model, nets = positional[-1], positional[:-1]
        groups[words[0]] = core_group(model, nets)
    raise MeasurementError(f"subcircuit {cell} has no .ends")


FEEDBACK_NET = re.compile(r"^f\d+_")
SECTION_TOP = re.compile(r"^(t\d+|b)_top$")


def core_group(model, nets):
    if "__cap_" in model:
        return None
    if "__res_" in model:
        ends = nets[:2]
        if "out" in ends or any(FEEDBACK_NET.match(net) for net in ends):
            return "feedback"
        if model.endswith("_0p35") or "vref" in ends and any(SECTION_TOP.match(net) for net in ends):
            return "trim"
        return "ladder"
    if "fet_" in model:
        if len(nets) != 4:
            raise MeasurementError(f"transistor of {model} with {len(nets)} nets, not four")
        return "switches" if nets[3] == "vret" else "trim"
    raise MeasurementError(f"core device of model {model} fits no group")


def group_of(device, core):
    """The group of one device path, given core_groups() of the core."""
    if device.startswith(CORE):
        instance = device[len(CORE):].split(".")[0]
        group = core.get(instance)
        if group is None:
            raise MeasurementError(f"core device {device} is not in the netlist's core, or makes no noise there")
        return group
    for prefix, group in BLOCKS:
        if device.startswith(prefix):
            return group
    if device.startswith("xdut."):
        raise MeasurementError(f"device {device} is in no known block")
    return "bench"


# densities, integrals and shares

def corrected_sources(sources, replaced):
    """The sources with the kit's channel thermal noise ('id') of each replaced device left out.

    Every replaced device must carry a hand-made generator beside its own channel source."""
    replaced = set(replaced)
    hands = {device for device, source in sources if source.startswith("hand_")}
    kit = {device for device, source in sources if source == "id"}
    missing = replaced - (kit & hands)
    if missing:
        raise MeasurementError(f"replaced devices without both a channel source and a generator: {sorted(missing)[:3]}")
    return {key: vector for key, vector in sources.items() if not (key[1] == "id" and key[0] in replaced)}


def group_spectra(sources, core, length):
    spectra = {group: np.zeros(length) for group in GROUPS}
    for (device, _), vector in sources.items():
        if len(vector) != length:
            raise MeasurementError(f"the spectrum of {device} has {len(vector)} points, not {length}")
        spectra[group_of(device, core)] += vector
    return spectra


def integrate(frequency, density):
    """Integral of a density over frequency, each segment taken as a power law where both ends are
    positive (exact for white and 1/f noise) and as a straight line elsewhere."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("frequency and density must be equal-length lists of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("the density holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 > 0 and s2 > 0:
            slope = math.log(s2 / s1) / math.log(f2 / f1)
            if abs(slope + 1) < 1e-9:
                total += s1 * f1 * math.log(f2 / f1)
            else:
                total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
        else:
            total += 0.5 * (s1 + s2) * (f2 - f1)
    return total


def shares(frequency, spectra):
    """{group: (integral in V^2, share of the total)}; a negative or non-finite group fails."""
    integrals = {group: integrate(frequency, spectrum) for group, spectrum in spectra.items()}
    negative = [group for group, value in integrals.items() if value < 0]
    if negative:
        raise MeasurementError(f"groups with negative noise: {', '.join(negative)}")
    total = sum(integrals.values())
    if not total > 0:
        raise MeasurementError("the output noise is not positive")
    return {group: (value, value / total) for group, value in integrals.items()}


def density_at(frequency, density, at):
    """The density at a frequency of the grid, within 0.1 %."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency / at - 1)))
    if abs(frequency[index] / at - 1) > 1e-3:
        raise MeasurementError(f"{at:g} Hz is not on the frequency grid")
    value = float(np.asarray(density, dtype=float)[index])
    if not np.isfinite(value) or value < 0:
        raise MeasurementError(f"the density at {at:g} Hz is {value:g}")
    return value


def known_answer(measured, resistance, temperature_c, bounds):
    """Measured voltage density over 4kTR, which must lie within bounds (low, high)."""
    if not (np.isfinite(measured) and np.isfinite(resistance)) or resistance <= 0:
        raise MeasurementError(f"a known answer needs a finite density and a positive resistance, got {measured:g}, {resistance:g}")
    ratio = measured / (thermal(temperature_c) * resistance)
    low, high = bounds
    if not low <= ratio <= high:
        raise MeasurementError(f"the density is {ratio:.4f} times 4kTR, outside {low:g} to {high:g}")
    return ratio


def check_sum(sources, total, tolerance=1e-6):
    """The leaf sources must add up to ngspice's own output spectrum, so that none was missed or counted twice."""
    total = np.asarray(total, dtype=float)
    added = sum(sources.values())
    scale = np.max(np.abs(total))
    if not scale > 0 or np.max(np.abs(added - total)) > tolerance * scale:
        raise MeasurementError("the noise sources do not add up to the output spectrum")


def check_integral(integral, reference, tolerance=0.01):
    """An integral against ngspice's own over the same spectrum."""
    if not (np.isfinite(integral) and np.isfinite(reference)) or reference <= 0:
        raise MeasurementError(f"the integrals {integral:g} and {reference:g} cannot be compared")
    if abs(integral / reference - 1) > tolerance:
        raise MeasurementError(f"the integral {integral:g} V^2 differs from ngspice's {reference:g} V^2 by over {tolerance:.0%}")


# hand-made channel noise

def triode(values):
    """Devices in triode, where the channel's thermal noise is 4kT gds: |vds| below |vdsat|.

    values maps each device to (gds, vds, vdsat); a value that is not finite fails."""
    found = []
    for device, (gds, vds, vdsat) in values.items():
        if not all(np.isfinite(value) for value in (gds, vds, vdsat)):
            raise MeasurementError(f"device {device} has an operating point that is not finite")
        if abs(vds) < abs(vdsat):
            if gds < 0:
                raise MeasurementError(f"device {device} in triode has negative gds {gds:g}")
            found.append(device)
    return found


def generators(text):
    """The netlist with a noise generator across the channel of every MOS in its subcircuits.

    Each is a plain resistor rnoise_X beside its device X, with a noiseless rcancel_X of the
    opposite value in parallel, so the pair adds noise and no conductance. Both start at 1e18 Ohm,
    where they add under a part in 1e9 of the noise, and are set to 1/gds of their device by alter."""
    lines, inside, output = text.splitlines(), None, []
    index = 0
    while index < len(lines):
        line = lines[index]
        end = index + 1
        while end < len(lines) and lines[end].lstrip().startswith("+"):
            end += 1
        output += lines[index:end]
        words = " ".join([line] + [part.lstrip()[1:] for part in lines[index + 1:end]]).split()
        head = [word.lower() for word in words]
        if head[:1] == [".subckt"]:
            inside = head[1] if len(head) > 1 else None
        elif head[:1] == [".ends"]:
            inside = None
        elif inside and head and head[0].startswith("x"):
            positional = [word for word in ASSIGNMENT.sub("=", " ".join(head)).split()[1:] if "=" not in word]
            if "fet_" in positional[-1]:
                drain, source = positional[0], positional[2]
                output += [f"rnoise_{head[0]} {drain} {source} 1e18", f"rcancel_{head[0]} {drain} {source} -1e18 noisy=0"]
        index = end
    return "\n".join(output) + "\n"


def generator_names(device):
    """ngspice's names of the two resistors beside a device path a.b.x."""
    prefix, _, instance = device.rpartition(".")
    prefix = f"{prefix}." if prefix else ""
    return f"r.{prefix}rnoise_{instance}", f"r.{prefix}rcancel_{instance}"
