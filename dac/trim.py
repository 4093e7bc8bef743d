"""Trim search: the op-amp's offset code, leg weights from measured outputs, offset removal with the ratio model, and the
leg-code picker."""

from dataclasses import dataclass, field

import numpy as np

from . import ladder
from .metrics import MeasurementError, dnl, inl

NOMINAL = 7
TRIM_CODES = 16
OFFSET_NOMINAL = 32
OFFSET_CODES = 64
OFFSET_COARSE_STEP = 9  # codes 0, 9, ..., 63 bound seven groups


def measured_codes():
    """Codes whose outputs the search needs: zero, each binary bit alone and each thermometer code."""
    return [0] + [1 << bit for bit in range(ladder.BINARY_BITS)] + [ladder.SEGMENT * legs for legs in range(1, ladder.LEGS + 1)]


@dataclass
class Measurement:
    """Outputs of one sample at the trim conditions, every leg at the nominal code and the op-amp at the middle
    offset code unless stated.

    vret and vcm are the pins' voltages at code 0."""

    vret: float
    vcm: float
    outputs: dict
    leg_table: list  # output at code 128 with leg 1 at trim codes 0 to 15
    offset_table: dict  # output less vret at code 0 with the op-amp at each measured offset code
    return_resistance: float = 1.0
    reference_current: float = 100e-6
    feedback_ratio: float = 1.0 / 8.0  # Rf over one leg
    conductance: np.ndarray = field(default=None, repr=False)
    temperature: float = float("nan")  # of the trim run, as its log reports it
    supply: float = float("nan")  # of the trim run, as its log prints it
    digital_supply: float = float("nan")  # dvdd of the trim run, as its log prints it

    def __post_init__(self):
        missing = [code for code in measured_codes() if code not in self.outputs]
        if missing:
            raise MeasurementError(f"outputs at codes {missing} are missing")
        if len(self.leg_table) != TRIM_CODES:
            raise MeasurementError(f"the leg table needs {TRIM_CODES} outputs, got {len(self.leg_table)}")
        if not isinstance(self.offset_table, dict):
            raise MeasurementError("the offset table must map offset codes to outputs")
        codes = list(self.offset_table)
        if any(not isinstance(code, int) or not 0 <= code < OFFSET_CODES for code in codes):
            raise MeasurementError(f"the offset table holds codes outside 0 to {OFFSET_CODES - 1}: {codes}")
        if not set(coarse_offset_codes()) <= set(codes):
            raise MeasurementError(f"the offset table needs the coarse codes {coarse_offset_codes()}, got {sorted(codes)}")
        numbers = [self.vret, self.vcm, *self.outputs.values(), *self.leg_table, *self.offset_table.values(),
                   self.return_resistance]
        try:
            finite = np.all(np.isfinite(np.asarray(numbers, dtype=float)))
        except (TypeError, ValueError):
            finite = False
        if not finite:
            raise MeasurementError("a measured output is not a finite number")
        if self.conductance is None:
            self.conductance = np.array([ladder.output_conductance(code) for code in range(ladder.CODES)])


def offset(measurement):
    """Summing node against the return pin at code 0, the offset that the ladder sees.

    No current flows in Rf at code 0, so the output is the summing node. The op-amp's own offset
    and any difference between vcm and vret both count, and vcm itself does not."""
    return measurement.outputs[0] - measurement.vret


def offset_term(measurement, code):
    """Output moved by the offset and by the rise of vret, each acting through the ladder.

    The offset raises the summing node alone, so it meets the output conductance Gout. As the code
    rises, less current returns through vret's source resistance and vret rises above its value
    at code 0. Raising vret alone is raising both nodes (the on-legs' share of the reference
    conductance, code/128 legs) less raising the summing node, so it meets code/128 - Gout.
    """
    rise = measurement.return_resistance * measurement.reference_current * code / ladder.CODES
    common = code / ladder.SEGMENT
    conductance = measurement.conductance[code]
    return measurement.feedback_ratio * (offset(measurement) * conductance + rise * (common - conductance))


def weight(measurement, code, output=None):
    """Output above code zero with the offset removed."""
    level = measurement.outputs[code] if output is None else output
    return level - measurement.outputs[0] - offset_term(measurement, code)


def weights(measurement):
    """Binary bit weights, thermometer leg weights at the nominal code, and leg weight against trim code relative to nominal."""
    binary = np.array([weight(measurement, 1 << bit) for bit in range(ladder.BINARY_BITS)])
    cumulative = [0.0] + [weight(measurement, ladder.SEGMENT * legs) for legs in range(1, ladder.LEGS + 1)]
    legs = np.diff(cumulative)
    table = np.array([weight(measurement, ladder.SEGMENT, output) for output in measurement.leg_table])
    if table[NOMINAL] <= 0 or np.any(legs <= 0) or np.any(binary <= 0):
        raise MeasurementError("a weight is not positive, so the outputs do not rise with the code")
    return binary, legs, table / table[NOMINAL]


def levels(binary, legs, ratios, codes, residual=0.0):
    """Output of every code with each leg scaled to its trim code, free of offset but for residual, an array
    of the output that a residual offset adds at each code."""
    binary_levels = np.array([sum(binary[bit] for bit in range(ladder.BINARY_BITS) if (value >> bit) & 1)
                              for value in range(ladder.SEGMENT)])
    trimmed = np.asarray(legs) * np.asarray(ratios)[np.asarray(codes)]
    starts = np.concatenate([[0.0], np.cumsum(trimmed)])
    return (starts[:, None] + binary_levels[None, :])[: ladder.LEGS + 1].reshape(-1)[: ladder.CODES] + residual


def score(values):
    """The worse of INL and DNL against their limits (1 and 0.5 LSB), in INL terms."""
    return max(np.max(np.abs(inl(values))), 2.0 * np.max(np.abs(dnl(values))))


@dataclass
class Result:
    codes: list
    predicted_inl: float
    predicted_dnl: float
    at_range_end: list
    offset_code: int = OFFSET_NOMINAL
    offset_residual: float = 0.0  # output less vret at code 0 with offset_code applied


def coarse_offset_codes():
    return list(range(0, OFFSET_CODES, OFFSET_COARSE_STEP))


def pick_offset(table):
    """The measured offset code whose output at code 0 lies nearest vret, the lower code on a tie."""
    return min(sorted(table), key=lambda code: abs(table[code]))


def residual_term(measurement, residual):
    """Output above code 0 that a residual offset adds at every code, through the ladder's Gout."""
    return measurement.feedback_ratio * residual * measurement.conductance


def nearest(binary, legs, ratios):
    """Each leg's code on its own: the weight closest to the binary segment's full scale plus one LSB."""
    target = np.sum(binary) + binary[0]
    return [int(np.argmin(np.abs(weight * np.asarray(ratios) - target))) for weight in legs]


def pick(binary, legs, ratios, residual=0.0):
    """Choose the seven leg codes together, against the residual offset's share of each output.

    The search starts from each leg's own nearest code, then takes single-leg and paired moves while
    either lowers the score. Starting from the nominal codes instead can stall, because moving the
    first legs toward a low later leg lowers the score before that leg itself is moved.
    """
    codes = nearest(binary, legs, ratios)
    best = score(levels(binary, legs, ratios, codes, residual))
    moves = [[(leg, code)] for leg in range(ladder.LEGS) for code in range(TRIM_CODES)]
    moves += [[(first, +step), (second, -step)] for first in range(ladder.LEGS) for second in range(ladder.LEGS)
              for step in (1, -1) if first != second]
    improved = True
    while improved:
        improved = False
        for move in moves:
            trial = list(codes)
            for leg, value in move:
                trial[leg] = value if len(move) == 1 else trial[leg] + value
            if not all(0 <= code < TRIM_CODES for code in trial):
                continue
            trial_score = score(levels(binary, legs, ratios, trial, residual))
            if trial_score < best - 1e-6:
                best, codes, improved = trial_score, trial, True
    values = levels(binary, legs, ratios, codes, residual)
    ends = [leg + 1 for leg, code in enumerate(codes) if code in (0, TRIM_CODES - 1)]
    return Result(codes, float(np.max(np.abs(inl(values)))), float(np.max(np.abs(dnl(values)))), ends)


def search(measurement):
    """Offset code first, from the offset table, then the leg codes against what that code leaves.

    The weights come from the outputs at the middle offset code, with that code's offset removed
    through the ratio model, so they do not depend on the code picked here."""
    offset_code = pick_offset(measurement.offset_table)
    residual = float(measurement.offset_table[offset_code])
    binary, legs, ratios = weights(measurement)
    result = pick(binary, legs, ratios, residual_term(measurement, residual))
    result.offset_code, result.offset_residual = offset_code, residual
    if offset_code in (0, OFFSET_CODES - 1):
        result.at_range_end.append("offset")
    return result
