# ----------------------------------------------------------------------------
# network.py: S-parameter, mixed-mode and stability figures
# ----------------------------------------------------------------------------
"""S-parameter figures of the sparam and stability benches.

Every port in a file is 50 ohm single-ended to ground. A differential port
made from two of them is referred to 100 ohm and its common mode to 25 ohm,
as scikit-rf does by default.
"""

import os
import re

import numpy as np
import skrf

from . import MeasureError
from . import wrdata

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

PORT_IMPEDANCE    = 50.0
SIGNAL_BAND       = (22e9, 26e9)
STABILITY_BAND    = (1e9, 60e9)
HIGH_BAND         = (60e9, 150e9)
SWEEP_BAND        = (STABILITY_BAND[0], HIGH_BAND[1])
SPOT_GAINS        = (("s21_48g_db", 48e9), ("s21_72g_db", 72e9))
COLLECTOR_COLUMNS = ("v(xdut.col3_p)", "v(xdut.col3_n)")
BAND_POINTS_MIN   = 3
BAND_TOLERANCE    = 1e-9
PRODUCT_MIN_DB    = -100.0


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_network(path, ports):
    """Read an n-port from S_i_j vectors (i response, j drive)."""
    table = wrdata.read(path, "frequency")
    frequency = table.scale
    if frequency[0] <= 0:
        raise MeasureError(f"{table.path}: frequency must be positive, first is {frequency[0]:.6g}")

    for name in table.names:
        match = re.fullmatch(r"s_(\d+)_(\d+)", name.lower())
        if match and max(int(match[1]), int(match[2])) > ports:
            raise MeasureError(f"{table.path}: holds {name}, but a {ports}-port is expected")

    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for response in range(ports):
        for drive in range(ports):
            s[:, response, drive] = table.complex(f"S_{response + 1}_{drive + 1}")

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=s, z0=PORT_IMPEDANCE, name=table.path)
    return network


def band_mask(network, band):
    """Points of the band, edges included, refused if the file does not span it."""
    return frequency_mask(network.frequency.f, band, network.name)


def frequency_mask(frequency, band, name):
    low, high = band
    if frequency[0] > low * (1 + BAND_TOLERANCE) or frequency[-1] < high * (1 - BAND_TOLERANCE):
        raise MeasureError(
            f"{name}: data span {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz, "
            f"which does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    mask = (frequency >= low * (1 - BAND_TOLERANCE)) & (frequency <= high * (1 + BAND_TOLERANCE))
    if np.count_nonzero(mask) < BAND_POINTS_MIN:
        raise MeasureError(
            f"{name}: {np.count_nonzero(mask)} of the {BAND_POINTS_MIN} points needed "
            f"from {low / 1e9:g} to {high / 1e9:g} GHz")
    return mask


def decibel(values, label, network):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError(f"{network.name}: {label} is exactly zero, no level in dB")
    return 20 * np.log10(magnitude)


# ----------------------------------------------------------------------------
# Mixed mode
# ----------------------------------------------------------------------------

def _two_port(network, ports, label):
    s = network.s[:, ports][:, :, ports]
    z0 = network.z0[:, ports]
    return skrf.Network(frequency=network.frequency, s=s, z0=z0, name=label)


def differential_port(network, pair, single):
    """Three-port with ports pair[0], pair[1] and single to the two-port
    single to pair[0]-pair[1], the pair referred to 100 ohm."""
    # se2gmm pairs ports 0 and 1 (differential = 0 minus 1) and keeps the
    # last port single-ended, so the pair is moved to the front.
    order = [pair[0], pair[1], single]
    mixed = skrf.Network(frequency=network.frequency,
                         s=network.s[:, order][:, :, order], z0=network.z0[:, order])
    mixed.se2gmm(p=1)
    return _two_port(mixed, [2, 0], f"{network.name} differential")


def differential_output(network):
    """Three-port (rfin, outp, outn) to the two-port rfin to outp-outn.

    The common mode of the output is terminated in its own 25 ohm, which
    is the same as both output ports seeing 50 ohm to ground.
    """
    return differential_port(network, (1, 2), 0)


def stage_modes(network):
    """Four-port (base p, base n, collector p, collector n) to its two modes."""
    mixed = network.copy()
    mixed.se2gmm(p=2)
    differential = _two_port(mixed, [0, 1], f"{network.name} differential mode")
    common = _two_port(mixed, [2, 3], f"{network.name} common mode")
    return differential, common


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def stability(two_port, band=STABILITY_BAND):
    """Least Rollett K and greatest |det S| over the band."""
    mask = band_mask(two_port, band)
    s = two_port.s[mask]
    frequency = two_port.frequency.f[mask]

    # K of a two-port that transmits nothing forward is undefined, not large,
    # so it is refused rather than passed as unconditionally stable.
    forward = np.abs(s[:, 1, 0])
    floor = 10 ** (PRODUCT_MIN_DB / 20)
    if np.all(forward < floor):
        worst = int(np.argmax(forward))
        level = f"{20 * np.log10(forward[worst]):.1f} dB" if forward[worst] > 0 else "zero"
        raise MeasureError(
            f"{two_port.name}: |S21| is at most {level} (at {frequency[worst] / 1e9:.6g} GHz), "
            f"below {PRODUCT_MIN_DB:g} dB over the whole band from {band[0] / 1e9:g} to "
            f"{band[1] / 1e9:g} GHz, so Rollett K is undefined")

    # A transmitting two-port whose |S12 x S21| falls under the floor (a
    # cascode, or a chain of them) is taken as unilateral there. The product
    # is held at the floor, which keeps K finite, never turns a point with
    # K under 1 into one above it, and leaves its sign to the reflections.
    product = np.abs(s[:, 0, 1] * s[:, 1, 0])
    determinant = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + determinant ** 2
    rollett = numerator / (2 * np.maximum(product, floor))
    return float(np.min(rollett)), float(np.max(determinant))


# ----------------------------------------------------------------------------
# Subcommands
# ----------------------------------------------------------------------------

def spot_decibel(frequency, level_db, target):
    """Level at one frequency inside the data, linear in dB between two points."""
    exact = np.abs(frequency - target) <= target * BAND_TOLERANCE
    if np.any(exact):
        return float(level_db[np.argmax(exact)])
    return float(np.interp(target, frequency, level_db))


def collector_imbalance(path, band=SIGNAL_BAND):
    """Greatest |20 log10 |Vp / Vn|| of the output-stage collectors over the band."""
    table = wrdata.read(path, "frequency")
    mask = frequency_mask(table.scale, band, table.path)
    positive, negative = (table.complex(name)[mask] for name in COLLECTOR_COLUMNS)
    if np.any(positive == 0) or np.any(negative == 0):
        raise MeasureError(f"{table.path}: a collector voltage is exactly zero, no ratio in dB")
    return float(np.max(np.abs(20 * np.log10(np.abs(positive) / np.abs(negative)))))


def sparam_figures(path, collectors_path=None):
    network = read_network(path, 3)
    signal = band_mask(network, SIGNAL_BAND)
    band_mask(network, STABILITY_BAND)
    high = band_mask(network, HIGH_BAND)
    sweep = band_mask(network, SWEEP_BAND)
    two_port = differential_output(network)

    gain = decibel(two_port.s[signal, 1, 0], "differential S21", network)
    match = decibel(network.s[signal, 0, 0], "S11", network)
    positive = decibel(network.s[signal, 1, 0], "S21 to outp", network)
    negative = decibel(network.s[signal, 2, 0], "S31 to outn", network)
    rollett, determinant = stability(two_port)
    rollett_high, determinant_high = stability(two_port, HIGH_BAND)

    frequency = network.frequency.f[sweep]
    response = decibel(two_port.s[sweep, 1, 0], "differential S21", network)

    figures = [
        ("s21_min_db",        float(np.min(gain))),
        ("s21_spread_db",     float(np.max(gain) - np.min(gain))),
        ("s11_max_db",        float(np.max(match))),
        ("k_dm_min",          rollett),
        ("delta_dm_max",      determinant),
        ("imbalance_db",      float(np.max(np.abs(positive - negative)))),
    ]
    if collectors_path is not None:
        figures.append(("collector_imbalance_db", collector_imbalance(collectors_path)))
    figures += [
        ("k_dm_min_hf",       rollett_high),
        ("delta_dm_max_hf",   determinant_high),
        ("s11_mag_max_hf",    float(np.max(np.abs(network.s[high, 0, 0])))),
        ("s22_dm_mag_max_hf", float(np.max(np.abs(two_port.s[high, 1, 1])))),
        ("peak_ghz",          float(frequency[np.argmax(response)] / 1e9)),
    ]
    figures += [(name, spot_decibel(frequency, response, target))
                for name, target in SPOT_GAINS]
    return figures


def stage_name(path):
    """File stem without a leading 'stability_' (stability_input.txt gives input)."""
    stem = os.path.splitext(os.path.basename(path))[0]
    if stem.startswith("stability_") and len(stem) > len("stability_"):
        stem = stem[len("stability_"):]
    if not re.fullmatch(r"[A-Za-z0-9_]+", stem):
        raise MeasureError(f"{path}: file stem '{stem}' cannot name a figure (letters, digits, _)")
    return stem


def stability_figures(paths):
    stages = {}
    for path in paths:
        name = stage_name(path)
        if name in stages:
            raise MeasureError(f"{path}: a second file for stage '{name}'")
        network = read_network(path, 4)
        differential, common = stage_modes(network)
        stages[name] = (stability(differential) + stability(common)
                        + stability(differential, HIGH_BAND) + stability(common, HIGH_BAND))

    # least K and greatest determinant, in the order of each stage's tuple
    labels = ("k_dm_min", "delta_dm_max", "k_cm_min", "delta_cm_max",
              "k_dm_min_hf", "delta_dm_max_hf", "k_cm_min_hf", "delta_cm_max_hf")
    figures = []
    for index, label in enumerate(labels):
        worst = min if label.startswith("k_") else max
        figures.append((label, worst(values[index] for values in stages.values())))
    for name, values in stages.items():
        figures += [(f"{label}_{name}", value) for label, value in zip(labels, values)]
    return figures
