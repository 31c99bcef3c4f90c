# ----------------------------------------------------------------------------
# tone.py: tone gain and input P1dB from transient records
# ----------------------------------------------------------------------------
"""Tone amplitudes of transient records and the gain and P1dB built on them.

The source column is the open-circuit EMF of the Rs source, so the available
power is Vs^2 / (8 Rs). The output column is the differential voltage across
the load, so the output power is Vd^2 / (2 Rload).
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError
from . import wrdata

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

SOURCE_COLUMN      = "v(src)"
OUTPUT_COLUMNS     = ("v(outp)-v(outn)", "v(outp,outn)")
PERIODS_MIN        = 8
STEPS_PER_PERIOD   = 16
RESAMPLE_POINTS    = 64
TONE_SHARE_MIN     = 0.9
LEVELS_MIN         = 3
LEVEL_SPACING_DB   = 0.01
SMALL_SIGNAL_DB    = 0.2
COMPRESSION_DB     = 1.0


@dataclass
class Level:
    path: str
    available_dbm: float
    output_dbm: float

    @property
    def gain_db(self):
        return self.output_dbm - self.available_dbm


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def read_record(path, source_column, output_column):
    """Time, source EMF and differential output, each picked by name."""
    table = wrdata.read(path, "time")
    source = table.real(source_column)
    if output_column is None:
        present = [name for name in OUTPUT_COLUMNS if table.has(name)]
        if len(present) != 1:
            raise MeasureError(
                f"{table.path}: needs exactly one output vector of {', '.join(OUTPUT_COLUMNS)}, "
                f"found {len(present)} (vectors present: {' '.join(table.names)})")
        output_column = present[0]
    output = table.real(output_column)
    return table.path, table.scale, source, output


def window(path, time, frequency):
    """Start of the last whole number of periods that ends the record."""
    period = 1 / frequency
    periods = math.floor((time[-1] - time[0]) / period + 1e-6)
    if periods < PERIODS_MIN:
        raise MeasureError(
            f"{path}: record holds {(time[-1] - time[0]) / period:.3g} periods of "
            f"{frequency / 1e9:.6g} GHz, at least {PERIODS_MIN} are needed")
    start = max(time[-1] - periods * period, time[0])

    # the step that straddles the window start counts too
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    largest = float(np.max(np.diff(time[first:])))
    if largest > period / STEPS_PER_PERIOD:
        raise MeasureError(
            f"{path}: time step of {largest * 1e12:.3g} ps in the tone window, at most "
            f"{period / STEPS_PER_PERIOD * 1e12:.3g} ps ({STEPS_PER_PERIOD} a period) is allowed")
    return start, periods, first


def tone(time, values, frequency, start, periods, first):
    """Amplitude at the tone and the share of the AC power that it holds."""
    # The record is resampled onto a uniform grid of whole periods through
    # a cubic spline, because ngspice steps are not uniform. Two samples
    # before the window keep the spline end condition away from it.
    low = max(first - 2, 0)
    spline = CubicSpline(time[low:], values[low:])
    count = periods * RESAMPLE_POINTS
    offset = np.arange(count) * (periods / frequency) / count
    samples = spline(start + offset)

    phasor = 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * offset))
    amplitude = float(np.abs(phasor))
    alternating = float(np.mean((samples - np.mean(samples)) ** 2))
    share = amplitude ** 2 / 2 / alternating if alternating > 0 else 0.0
    return amplitude, share


def measure_level(path, frequency, source_resistance, load_resistance,
                  source_column=SOURCE_COLUMN, output_column=None):
    """Available input power and output power of one record."""
    path, time, source, output = read_record(path, source_column, output_column)
    start, periods, first = window(path, time, frequency)

    source_amplitude, share = tone(time, source, frequency, start, periods, first)
    if share < TONE_SHARE_MIN:
        raise MeasureError(
            f"{path}: {source_column} holds no clean tone at {frequency / 1e9:.6g} GHz "
            f"(tone carries {100 * share:.3g} % of its AC power)")
    output_amplitude, _ = tone(time, output, frequency, start, periods, first)
    if output_amplitude == 0:
        raise MeasureError(f"{path}: output holds nothing at {frequency / 1e9:.6g} GHz")

    available = source_amplitude ** 2 / (8 * source_resistance)
    delivered = output_amplitude ** 2 / (2 * load_resistance)
    return Level(path, dbm(available), dbm(delivered))


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def input_p1db(levels):
    """Available input power at 1 dB compression, and the small-signal gain."""
    if len(levels) < LEVELS_MIN:
        raise MeasureError(f"{len(levels)} levels given, at least {LEVELS_MIN} are needed")
    levels = sorted(levels, key=lambda level: level.available_dbm)
    for lower, upper in zip(levels, levels[1:]):
        if upper.available_dbm - lower.available_dbm < LEVEL_SPACING_DB:
            raise MeasureError(
                f"{lower.path} and {upper.path} are at the same input level "
                f"({lower.available_dbm:.4f} dBm)")

    small = levels[0].gain_db
    drop = small - levels[1].gain_db
    if drop > SMALL_SIGNAL_DB:
        raise MeasureError(
            f"gain falls {drop:.3g} dB from {levels[0].available_dbm:.4g} to "
            f"{levels[1].available_dbm:.4g} dBm, so the lowest level is not small-signal "
            f"(at most {SMALL_SIGNAL_DB} dB)")

    compression = [small - level.gain_db for level in levels]
    for index in range(1, len(levels)):
        if compression[index] >= COMPRESSION_DB:
            below, above = levels[index - 1], levels[index]
            fraction = ((COMPRESSION_DB - compression[index - 1])
                        / (compression[index] - compression[index - 1]))
            point = below.available_dbm + fraction * (above.available_dbm - below.available_dbm)
            return point, small
    raise MeasureError(
        f"no level is compressed by {COMPRESSION_DB:g} dB (largest {max(compression):.3g} dB "
        f"at up to {levels[-1].available_dbm:.4g} dBm)")


def peak(path):
    """Largest value of every vector of a transient record."""
    table = wrdata.read(path, "time")
    if not table.names:
        raise MeasureError(f"{table.path}: holds no vector besides time")
    return max(float(np.max(table.real(name))) for name in table.names)


def compression_figures(paths, frequency, source_resistance, load_resistance,
                        source_column, output_column, peak_path=None):
    levels = [measure_level(path, frequency, source_resistance, load_resistance,
                            source_column, output_column) for path in paths]
    point, small = input_p1db(levels)
    figures = [("ip1db_dbm", point), ("gain_small_db", small)]
    if peak_path is not None:
        figures.append(("vce_peak_v", peak(peak_path)))
    return figures


def tone_figures(path, frequency, source_resistance, load_resistance,
                 source_column, output_column, name):
    level = measure_level(path, frequency, source_resistance, load_resistance,
                          source_column, output_column)
    return [(name, level.gain_db)]
