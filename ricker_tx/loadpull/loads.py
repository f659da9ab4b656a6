"""Reflection coefficient grid and impedances of the load pull."""

import numpy as np

from ricker_tx import compress


FREQUENCY = compress.FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
SOURCE_OHM = compress.R0

# GRID
# Reflection coefficients referred to 8 ohm at the array side of the collector wiring, on a
# hexagonal grid of step 1/6 within |gamma| of 1/3: 19 points, 4 to 16 ohm on the real axis
# and up to about +-6 ohm of reactance.
REFERENCE_OHM = 8.0
GRID_STEP = 1 / 6
GRID_RADIUS = 1 / 3


# GRID AND IMPEDANCES

def impedance(gamma):
    return REFERENCE_OHM * (1 + gamma) / (1 - gamma)


def reflection(load):
    return (load - REFERENCE_OHM) / (load + REFERENCE_OHM)


def grid():
    """Hexagonal grid of reflection coefficients, the centre first, then by rows."""
    reach = int(np.ceil(GRID_RADIUS / GRID_STEP)) + 1
    points = []
    for row in range(-reach, reach + 1):
        for column in range(-2 * reach, 2 * reach + 1):
            gamma = GRID_STEP * complex(column + row / 2, row * np.sqrt(3) / 2)
            if abs(gamma) <= GRID_RADIUS + 1e-9:
                points.append(complex(round(gamma.real, 9), round(gamma.imag, 9)))
    points.sort(key=lambda gamma: (abs(gamma) > 1e-9, gamma.imag, gamma.real))
    return points


def amplitude(power_dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return float(compress.emf_peak(power_dbm))


def _ohm(value):
    return f"{value.real:.2f}{value.imag:+.2f}j"
