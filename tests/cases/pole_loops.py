# ==============================================================================
# pole_loops.py  loop gains of all-pole blocks, sampled and exact
# ==============================================================================

import math

import numpy as np


def pole_response(gain, poles, freq):
    response = np.full(np.shape(freq), gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * np.asarray(freq) / pole
    return response


def exact_crossing(gain, poles):
    """Unity-gain frequency in rad/s and phase margin in deg, from the root of |T|^2 = 1 in w^2."""
    omegas = [2 * math.pi * pole for pole in poles]
    polynomial = np.array([1.0])
    for omega in omegas:
        polynomial = np.polymul(polynomial, [1 / omega ** 2, 1])
    polynomial[-1] -= gain ** 2
    roots = np.roots(polynomial)
    squares = roots[(abs(roots.imag) < 1e-9 * abs(roots)) & (roots.real > 0)].real
    assert squares.size == 1
    unity = math.sqrt(squares[0])
    return unity, 180 - sum(math.degrees(math.atan(unity / omega)) for omega in omegas)
