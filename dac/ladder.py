"""Ideal segmented ladder: codes, bit weights and the output conductance seen from the summing node."""

import numpy as np

BITS = 10
BINARY_BITS = 7
LEGS = 7
CODES = 1 << BITS
SEGMENT = 1 << BINARY_BITS


def legs_on(code):
    """Thermometer legs steered to the summing node."""
    return code >> BINARY_BITS


def binary_part(code):
    return code & (SEGMENT - 1)


def output_conductance(code):
    """Conductance from the summing node to the AC-grounded vref and vret, in units of one leg (1/2R).

    Every thermometer leg that is on adds one leg. A binary bit that is on connects the summing node to
    its ladder node through 2R, and the ladder between those nodes is solved by nodal analysis.
    """
    on = [(code >> bit) & 1 for bit in range(BINARY_BITS)]
    if code == 0:
        return 0.0
    nodes = BINARY_BITS + 1
    summing = BINARY_BITS
    matrix = np.zeros((nodes, nodes))

    def branch(a, b, conductance):
        matrix[a, a] += conductance
        if b is not None:
            matrix[b, b] += conductance
            matrix[a, b] -= conductance
            matrix[b, a] -= conductance

    # conductances in units of 1/R
    branch(BINARY_BITS - 1, None, 1.0)
    for node in range(1, BINARY_BITS):
        branch(node, node - 1, 1.0)
    branch(0, None, 0.5)
    for bit in range(BINARY_BITS):
        branch(bit, summing if on[bit] else None, 0.5)
    branch(summing, None, 0.5 * legs_on(code))

    excitation = np.zeros(nodes)
    excitation[summing] = 1.0
    voltages = np.linalg.solve(matrix, excitation)
    return 2.0 / voltages[summing]


def output_conductance_table():
    return np.array([output_conductance(code) for code in range(CODES)])


def ideal_levels(lsb=1.0):
    return lsb * np.arange(CODES, dtype=float)
