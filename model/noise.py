"""Output noise estimate: A1's input noise and the divider's, through the closed loop."""

import numpy as np

BOLTZMANN = 1.380649e-23


def divider_density(divider_current, beta, temperature_c, vout=1.2):
    """Thermal noise density (V^2/Hz) of the divider's two halves in parallel, at VFB."""
    total = vout / divider_current
    return 4 * BOLTZMANN * (temperature_c + 273.15) * total * beta * (1 - beta)


def output_density(frequency, input_density, divider, loop_gain, beta):
    """VOUT noise density (V/sqrt(Hz)) from A1's input-referred density (V/sqrt(Hz))."""
    closed = np.abs(loop_gain / (1 + loop_gain)) / beta
    return np.sqrt(np.asarray(input_density) ** 2 + divider) * closed


def integrate(frequency, density, low=10.0, high=100e3):
    """RMS of a density over [low, high], trapezoids on the sampled points."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if keep.sum() < 2:
        raise ValueError("no noise points in the band")
    return float(np.sqrt(np.trapezoid(np.asarray(density)[keep] ** 2, frequency[keep])))
