# ----------------------------------------------------------------------------
# noise.py: spot noise figure from ngspice .noise output
# ----------------------------------------------------------------------------
"""Noise figure from the input-referred noise of a noiseless-source bench.

inoise_spectrum is the noise voltage density referred to the source EMF, so
F = 1 + inoise^2 / (4 k T0 Rs) with T0 = 290 K.
"""

import numpy as np

from . import MeasureError
from . import wrdata

BOLTZMANN         = 1.380649e-23
REFERENCE_KELVIN  = 290.0
NOISE_VECTOR      = "inoise_spectrum"
FREQUENCY_MARGIN  = 1e-9


def noise_figure(path, source_resistance, frequency):
    """Noise figure in dB at one frequency, inoise^2 interpolated linearly."""
    table = wrdata.read(path, "frequency")
    density = table.real(NOISE_VECTOR)
    grid = table.scale
    if len(grid) < 2:
        raise MeasureError(f"{table.path}: {len(grid)} frequency point, at least 2 are needed")
    if np.any(density < 0):
        raise MeasureError(f"{table.path}: {NOISE_VECTOR} holds a negative density")

    low, high = grid[0], grid[-1]
    if frequency < low * (1 - FREQUENCY_MARGIN) or frequency > high * (1 + FREQUENCY_MARGIN):
        raise MeasureError(
            f"{table.path}: {frequency / 1e9:.6g} GHz is outside the data "
            f"({low / 1e9:.6g} to {high / 1e9:.6g} GHz)")
    frequency = min(max(frequency, low), high)

    return float(figure_db(np.interp(frequency, grid, density ** 2), source_resistance))


def figure_db(power, source_resistance):
    """Noise figure in dB of an input-referred noise power density (V^2/Hz)."""
    return 10 * np.log10(1 + power / (4 * BOLTZMANN * REFERENCE_KELVIN * source_resistance))


def noise_figures(path, source_resistance, frequency, name="nf_24g_db"):
    return [(name, noise_figure(path, source_resistance, frequency))]
