# ----------------------------------------------------------------------------
# tone.py: tone gain and input P1dB from transient records
# ----------------------------------------------------------------------------
"""Tone amplitudes of transient records and the gain and P1dB built on them.

The source column is the open-circuit EMF of the Rs source, so the available
power is Vs^2 / (8 Rs). The output column is the differential voltage across
the load, so the output power is Vd^2 / (2 Rload). A supply column is the
ngspice branch current of a supply source, negative while it delivers.
"""

import math
import os
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError
from . import wrdata

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

SOURCE_COLUMN      = "v(src)"
OUTPUT_COLUMNS     = ("v(outp)-v(outn)", "v(outp,outn)")
SUPPLY_COLUMNS     = ("i(vcc1)", "i(vcc2)", "i(vcc3)", "i(vccb)")
PERIODS_MIN        = 8
STEPS_PER_PERIOD   = 16
RESAMPLE_POINTS    = 64
TONE_SHARE_MIN     = 0.9
LEVELS_MIN         = 3
LEVEL_SPACING_DB   = 0.01
SMALL_SIGNAL_DB    = 0.05
COMPRESSION_DB     = 1.0
SETTLE_DB_MAX      = 0.05
HARMONIC           = 3


@dataclass
class Window:
    start: float
    periods: int
    first: int


@dataclass
class Level:
    path: str
    available_dbm: float
    output_dbm: float
    settle_db: float = 0.0
    windows_ns: tuple = ()
    h3_dbc: float = math.nan
    supplies_ma: dict = field(default_factory=dict)

    @property
    def gain_db(self):
        return self.output_dbm - self.available_dbm


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

@dataclass
class Record:
    path: str
    time: np.ndarray
    source: np.ndarray
    output: np.ndarray
    supplies: dict


def read_record(path, source_column, output_column, supply_columns=()):
    """Time, source EMF, differential output and supply currents, each picked by name."""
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
    supplies = {name: table.real(name) for name in supply_columns}
    return Record(table.path, table.scale, source, output, supplies)


def windows(path, time, frequency, count=1):
    """count successive windows of equal whole periods that end the record."""
    period = 1 / frequency
    span = time[-1] - time[0]
    periods = math.floor(span / period / count + 1e-6)
    if periods < PERIODS_MIN:
        needed = f"at least {count * PERIODS_MIN} are needed"
        if count > 1:
            needed += f" ({count} windows of {PERIODS_MIN})"
        raise MeasureError(
            f"{path}: record holds {span / period:.3g} periods of "
            f"{frequency / 1e9:.6g} GHz, {needed}")

    result = []
    for index in range(count):
        start = max(time[-1] - (count - index) * periods * period, time[0])
        # the step that straddles the window start counts too
        first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
        result.append(Window(start, periods, first))

    largest = float(np.max(np.diff(time[result[0].first:])))
    if largest > period / STEPS_PER_PERIOD:
        raise MeasureError(
            f"{path}: time step of {largest * 1e12:.3g} ps in the tone window, at most "
            f"{period / STEPS_PER_PERIOD * 1e12:.3g} ps ({STEPS_PER_PERIOD} a period) is allowed")
    return result


def resample(time, values, frequency, window):
    """Uniform samples over the window and their offsets from its start."""
    # The record is resampled onto a uniform grid of whole periods through
    # a cubic spline, because ngspice steps are not uniform. Two samples
    # before the window keep the spline end condition away from it.
    low = max(window.first - 2, 0)
    spline = CubicSpline(time[low:], values[low:])
    count = window.periods * RESAMPLE_POINTS
    offset = np.arange(count) * (window.periods / frequency) / count
    return offset, spline(window.start + offset)


def phasor(offset, samples, frequency):
    return 2 / len(samples) * np.sum(samples * np.exp(-2j * np.pi * frequency * offset))


def tone(time, values, frequency, window):
    """Amplitude at the tone and the share of the AC power that it holds."""
    offset, samples = resample(time, values, frequency, window)
    amplitude = float(np.abs(phasor(offset, samples, frequency)))
    alternating = float(np.mean((samples - np.mean(samples)) ** 2))
    share = amplitude ** 2 / 2 / alternating if alternating > 0 else 0.0
    return amplitude, share


def measure_level(path, frequency, source_resistance, load_resistance,
                  source_column=SOURCE_COLUMN, output_column=None, settling=False,
                  supply_columns=None):
    """Available input power and output power of one record.

    With settling set, the record is split into two windows and the output
    tone of the later one is compared with the earlier one, and the third
    harmonic of the later one is taken too. The supply currents are taken
    over the kept window, by default the four supplies with settling set
    and none without it.
    """
    if supply_columns is None:
        supply_columns = SUPPLY_COLUMNS if settling else ()
    record = read_record(path, source_column, output_column, supply_columns)
    path, time = record.path, record.time
    kept = windows(path, time, frequency, 2 if settling else 1)
    last = kept[-1]

    source_amplitude, share = tone(time, record.source, frequency, last)
    if share < TONE_SHARE_MIN:
        raise MeasureError(
            f"{path}: {source_column} holds no clean tone at {frequency / 1e9:.6g} GHz "
            f"(tone carries {100 * share:.3g} % of its AC power)")
    offset, samples = resample(time, record.output, frequency, last)
    output_amplitude = float(np.abs(phasor(offset, samples, frequency)))
    if output_amplitude == 0:
        raise MeasureError(f"{path}: output holds nothing at {frequency / 1e9:.6g} GHz")

    available = source_amplitude ** 2 / (8 * source_resistance)
    delivered = output_amplitude ** 2 / (2 * load_resistance)
    level = Level(path, dbm(available), dbm(delivered))
    for name, current in record.supplies.items():
        _, drawn = resample(time, current, frequency, last)
        level.supplies_ma[supply_name(name)] = -1e3 * float(np.mean(drawn))
    if not settling:
        return level

    earlier, _ = tone(time, record.output, frequency, kept[0])
    if earlier == 0:
        raise MeasureError(f"{path}: output holds nothing at {frequency / 1e9:.6g} GHz "
                           f"in the earlier window")
    level.settle_db = 20 * math.log10(output_amplitude / earlier)
    span = last.periods / frequency
    level.windows_ns = tuple(round(moment * 1e9, 4)
                             for moment in (kept[0].start, last.start, last.start + span))

    third = float(np.abs(phasor(offset, samples, HARMONIC * frequency)))
    if third == 0:
        raise MeasureError(f"{path}: output holds exactly nothing at harmonic {HARMONIC}")
    level.h3_dbc = 20 * math.log10(third / output_amplitude)
    return level


def supply_name(column):
    """Source name of a branch current column, i(vcc1) giving vcc1."""
    match = re.fullmatch(r"i\((\w+)\)", column.lower())
    if not match:
        raise MeasureError(f"supply column '{column}' is not of the form i(source)")
    return match[1]


def level_name(path):
    """Record name as a figure suffix, level-22 giving m22."""
    stem = os.path.basename(path)
    if stem.endswith(".txt"):
        stem = stem[:-len(".txt")]
    if stem.startswith("level") and len(stem) > len("level"):
        stem = stem[len("level"):]
    suffix = stem.replace("-", "m")
    if not re.fullmatch(r"[A-Za-z0-9_]+", suffix):
        raise MeasureError(f"{path}: record name '{stem}' cannot name a figure (letters, digits, "
                           f"_, -)")
    return suffix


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

    # Third-order compression grows with input power, so the drop between the
    # two lowest levels bounds how far the lowest one is already compressed.
    small = levels[0].gain_db
    drop = small - levels[1].gain_db
    power = [10 ** (level.available_dbm / 10) for level in levels[:2]]
    residual = drop * power[0] / (power[1] - power[0])
    if residual > SMALL_SIGNAL_DB:
        raise MeasureError(
            f"gain falls {drop:.3g} dB from {levels[0].available_dbm:.4g} to "
            f"{levels[1].available_dbm:.4g} dBm, so the lowest level is itself compressed "
            f"by about {residual:.3g} dB and is not small-signal (at most {SMALL_SIGNAL_DB} dB)")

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


def record_vectors(path):
    """Every vector of a transient record but time, refused when there is none."""
    table = wrdata.read(path, "time")
    if not table.names:
        raise MeasureError(f"{table.path}: holds no vector besides time")
    return [table.real(name) for name in table.names]


def peak(path):
    """Largest value of every vector of a transient record."""
    return max(float(np.max(vector)) for vector in record_vectors(path))


def valley(path):
    """Smallest value of every vector of a transient record."""
    return min(float(np.min(vector)) for vector in record_vectors(path))


def current_swings(path, frequency):
    """Tone over DC of each degeneration voltage, the worst side of each stage.

    Vectors are named STAGE_p and STAGE_n. The voltage across a linear
    resistor stands for the current through it, so the ratio needs no value
    of the resistor.
    """
    table = wrdata.read(path, "time")
    stages = {}
    for name in table.names:
        match = re.fullmatch(r"(\w+)_([pn])", name)
        if not match:
            raise MeasureError(f"{table.path}: vector '{name}' is not named STAGE_p or STAGE_n")
        stages.setdefault(match[1], {})[match[2]] = name
    if not stages:
        raise MeasureError(f"{table.path}: holds no vector besides time")

    window = windows(table.path, table.scale, frequency)[0]
    figures = []
    for stage, sides in stages.items():
        if set(sides) != {"p", "n"}:
            raise MeasureError(f"{table.path}: stage '{stage}' lacks a side")
        ratios = []
        for side in ("p", "n"):
            offset, samples = resample(table.scale, table.real(sides[side]), frequency, window)
            direct = float(np.mean(samples))
            if direct <= 0:
                raise MeasureError(f"{table.path}: {sides[side]} has a mean of {direct:.4g} V, "
                                   f"no current ratio can be taken")
            ratios.append(float(np.abs(phasor(offset, samples, frequency))) / direct)
        figures.append((f"swing_ratio_{stage}", max(ratios)))
    return figures


def check_settled(levels):
    """Refuse every level whose output tone still moves between the windows."""
    moving = [level for level in levels if abs(level.settle_db) > SETTLE_DB_MAX]
    if moving:
        raise MeasureError("; ".join(
            f"{level.path}: output tone moved {level.settle_db:+.3f} dB from the window "
            f"{level.windows_ns[0]:.4g} to {level.windows_ns[1]:.4g} ns to the window "
            f"{level.windows_ns[1]:.4g} to {level.windows_ns[2]:.4g} ns, at most "
            f"{SETTLE_DB_MAX} dB is allowed, so the level has not settled" for level in moving))


def pick(levels, path, option):
    wanted = wrdata.resolve(path)
    for level in levels:
        if os.path.normpath(level.path) == os.path.normpath(wanted):
            return level
    raise MeasureError(f"{option} {path}: not one of the level records")


def compression_figures(paths, frequency, source_resistance, load_resistance,
                        source_column, output_column, peak_path=None, harmonic_path=None,
                        ratio_paths=None, swing_path=None, valley_path=None):
    levels = [measure_level(path, frequency, source_resistance, load_resistance,
                            source_column, output_column, settling=True) for path in paths]
    names = {}
    for level in levels:
        name = level_name(level.path)
        if name in names:
            raise MeasureError(f"{level.path}: a second record for level '{name}' "
                               f"(first {names[name].path})")
        names[name] = level
    check_settled(levels)

    point, small = input_p1db(levels)
    figures = [("ip1db_dbm", point), ("gain_small_db", small)]
    if harmonic_path is not None:
        figures.append(("h3_dbc", pick(levels, harmonic_path, "--harmonic").h3_dbc))
    if ratio_paths is not None:
        loaded, quiescent = (pick(levels, path, "--supply-ratio") for path in ratio_paths)
        total = sum(quiescent.supplies_ma.values())
        if total <= 0:
            raise MeasureError(f"{quiescent.path}: total supply current is {total:.4g} mA, "
                               f"no ratio can be taken")
        figures.append(("supply_ratio", sum(loaded.supplies_ma.values()) / total))

    for name, level in sorted(names.items(), key=lambda item: item[1].available_dbm):
        figures.append((f"settle_db_{name}", level.settle_db))
        figures += [(f"i_{supply}_ma_{name}", current)
                    for supply, current in level.supplies_ma.items()]
    if peak_path is not None:
        figures.append(("vce_peak_v", peak(peak_path)))
    if valley_path is not None:
        figures.append(("vce_ce_min_v", valley(valley_path)))
    if swing_path is not None:
        figures += current_swings(swing_path, frequency)
    return figures


def tone_figures(path, frequency, source_resistance, load_resistance,
                 source_column, output_column, name):
    level = measure_level(path, frequency, source_resistance, load_resistance,
                          source_column, output_column)
    return [(name, level.gain_db)]
