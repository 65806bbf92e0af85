"""Synthetic logic waveforms for the measurement tests."""

import numpy as np

VDD = 1.2
EDGE = 30e-12


def logic(t, rises, falls, edge=EDGE, vdd=VDD):
    """Trapezoid logic signal with its 50% crossings at the given rises and falls."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge + 0.5, 0, 1)
    for fall in falls:
        v -= np.clip((t - fall) / edge + 0.5, 0, 1)
    return vdd * v
