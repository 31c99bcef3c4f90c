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

PORT_IMPEDANCE  = 50.0
SIGNAL_BAND     = (22e9, 26e9)
STABILITY_BAND  = (1e9, 60e9)
BAND_POINTS_MIN = 3
BAND_TOLERANCE  = 1e-9
PRODUCT_MIN_DB  = -100.0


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
    frequency = network.frequency.f
    low, high = band
    if frequency[0] > low * (1 + BAND_TOLERANCE) or frequency[-1] < high * (1 - BAND_TOLERANCE):
        raise MeasureError(
            f"{network.name}: data span {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz, "
            f"which does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    mask = (frequency >= low * (1 - BAND_TOLERANCE)) & (frequency <= high * (1 + BAND_TOLERANCE))
    if np.count_nonzero(mask) < BAND_POINTS_MIN:
        raise MeasureError(
            f"{network.name}: {np.count_nonzero(mask)} of the {BAND_POINTS_MIN} points needed "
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


def differential_output(network):
    """Three-port (rfin, outp, outn) to the two-port rfin to outp-outn.

    The common mode of the output is terminated in its own 25 ohm, which
    is the same as both output ports seeing 50 ohm to ground.
    """
    # se2gmm pairs ports 0 and 1 (differential = 0 minus 1) and keeps the
    # last port single-ended, so outp and outn are moved to the front.
    order = [1, 2, 0]
    mixed = skrf.Network(frequency=network.frequency,
                         s=network.s[:, order][:, :, order], z0=network.z0[:, order])
    mixed.se2gmm(p=1)
    return _two_port(mixed, [2, 0], f"{network.name} differential")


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
            f"below {PRODUCT_MIN_DB:g} dB over the whole band, so Rollett K is undefined")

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

def sparam_figures(path):
    network = read_network(path, 3)
    signal = band_mask(network, SIGNAL_BAND)
    band_mask(network, STABILITY_BAND)
    two_port = differential_output(network)

    gain = decibel(two_port.s[signal, 1, 0], "differential S21", network)
    match = decibel(network.s[signal, 0, 0], "S11", network)
    positive = decibel(network.s[signal, 1, 0], "S21 to outp", network)
    negative = decibel(network.s[signal, 2, 0], "S31 to outn", network)
    rollett, determinant = stability(two_port)

    return [
        ("s21_min_db",   float(np.min(gain))),
        ("s11_max_db",   float(np.max(match))),
        ("k_dm_min",     rollett),
        ("delta_dm_max", determinant),
        ("imbalance_db", float(np.max(np.abs(positive - negative)))),
    ]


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
        stages[name] = stability(differential) + stability(common)

    figures = [
        ("k_dm_min",     min(values[0] for values in stages.values())),
        ("delta_dm_max", max(values[1] for values in stages.values())),
        ("k_cm_min",     min(values[2] for values in stages.values())),
        ("delta_cm_max", max(values[3] for values in stages.values())),
    ]
    for name, values in stages.items():
        figures += [
            (f"k_dm_min_{name}",     values[0]),
            (f"delta_dm_max_{name}", values[1]),
            (f"k_cm_min_{name}",     values[2]),
            (f"delta_cm_max_{name}", values[3]),
        ]
    return figures
