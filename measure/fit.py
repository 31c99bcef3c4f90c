# ----------------------------------------------------------------------------
# fit.py: parameters of the behavioural model from block runs
# ----------------------------------------------------------------------------
"""Fits for model/rodex.va.

The transfer is a sum of second-order sections, each

    H_k(s) = (c_k n + d_k) / (n^2 + n / q_k + 1),   n = s / (2 pi f_k),

taken from a scikit-rf vector fit of S21 with its poles paired. The input
is a series R, L and C across the port beside a series R and L, then a
shunt L beside a series R and C, fitted to S11 over the signal band.
"""

import math
import warnings
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares

from . import MeasureError
from . import tone
from .tone import COMPRESSION_DB

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

SECTIONS              = 6
FIT_ERROR_MAX         = 1e-2
INPUT_POINTS_MIN      = 3
INPUT_ERROR_MAX       = 0.1
SHUNT_INDUCTANCE_MAX  = 1e-6
SHUNT_CAPACITANCE_MAX = 1e-9
SETTLED_SHARE         = 0.005

# Input trap, in units of z0 and the band centre: open, the ladder's own
# error under which it stays open, and its starts, tuned to each frequency
# with each resistance at one quality
TRAP_OPEN             = (1e12, 0.0, 1.0)
LADDER_ERROR_MAX      = 0.01
TRAP_TUNINGS          = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35, 1.5)
TRAP_RESISTANCES      = (0.25, 1.0, 4.0)
TRAP_QUALITY          = 5.0


# ----------------------------------------------------------------------------
# Checks on records
# ----------------------------------------------------------------------------

def _checked(frequency, response, name):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError(f"{name}: {frequency.shape} frequencies against {response.shape} values")
    if len(frequency) < INPUT_POINTS_MIN:
        raise MeasureError(f"{name}: {len(frequency)} points, at least {INPUT_POINTS_MIN} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and rising")
    return frequency, response


# ----------------------------------------------------------------------------
# Block cascade
# ----------------------------------------------------------------------------

def cascade(blocks):
    """Two-ports in signal order, each port's reference kept as given."""
    if len(blocks) < 2:
        raise MeasureError(f"{len(blocks)} blocks given, a cascade needs two or more")
    result = blocks[0]
    for block in blocks[1:]:
        if not np.array_equal(result.f, block.f):
            raise MeasureError(f"{block.name}: frequencies differ from the blocks before it")
        if not np.allclose(result.z0[:, 1], block.z0[:, 0]):
            raise MeasureError(f"{block.name}: its input reference differs from the output "
                               f"reference of the block before it")
        result = result ** block
    return result


# ----------------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------------

@dataclass
class InputNetwork:
    resistance: float
    inductance: float
    shunt_inductance: float
    shunt_resistance: float
    shunt_capacitance: float
    trap_resistance: float
    trap_inductance: float
    trap_capacitance: float

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        branch = self.shunt_resistance + 1 / (s * self.shunt_capacitance)
        shunt = 1 / (1 / (s * self.shunt_inductance) + 1 / branch)
        ladder = self.resistance + s * self.inductance + shunt
        trap = self.trap_resistance + s * self.trap_inductance + 1 / (s * self.trap_capacitance)
        return 1 / (1 / ladder + 1 / trap)

    def reflection(self, frequency, z0):
        impedance = self.impedance(frequency)
        return (impedance - z0) / (impedance + z0)


def fit_input(frequency, s11, z0, band):
    """A series R, L and C across the port (the trap), beside a series R and
    L, then a shunt L beside a series R and C (the ladder), whose S11 fits
    the record's over the band.

    The ladder is fitted first, with the trap open, from a linear fit of its
    impedance. Where it misses the record by more than LADDER_ERROR_MAX, the
    whole network is fitted from that ladder with the trap tuned to each of
    a grid of frequencies about the band. The fits are least-squares fits of
    log S11, magnitude and phase alike, with the elements held within
    bounds. A network that misses the record by more than INPUT_ERROR_MAX in
    log S11 is refused.
    """
    frequency, s11 = _checked(frequency, s11, "input record")
    low, high = band
    mask = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(mask) < INPUT_POINTS_MIN:
        raise MeasureError(f"input record: {np.count_nonzero(mask)} points from "
                           f"{low / 1e9:g} to {high / 1e9:g} GHz, at least {INPUT_POINTS_MIN} needed")
    s11 = s11[mask]
    if np.any(np.abs(s11) < 1e-12):
        raise MeasureError("input record: S11 is 0, its level in dB is undefined")
    if np.any(np.abs(s11 - 1) < 1e-12):
        raise MeasureError("input record: S11 is 1, an open input has no finite impedance")

    # In units of z0 and the band centre, with the shunt L and C as their
    # reciprocals k and e, the ladder is z = r1 + s l1 + s (r2 s + e) /
    # (s^2 + k r2 s + k e). Multiplied out, z s^2 = c3 s^3 + c2 s^2 + c1 s +
    # c0 - p1 s z - p0 z is linear in its six coefficients, which give the
    # five elements. With the capacitor shorted, z = r1 + s a + s^2 b - s t z
    # with t = 1 / (k r2), a = r1 t + l1 + 1 / k and b = l1 t, which gives a
    # second start.
    centre = 2 * np.pi * math.sqrt(low * high)
    s = 2j * np.pi * frequency[mask] / centre
    z = (1 + s11) / (1 - s11)

    def solve(*columns, target):
        stacked = np.stack(columns, axis=1)
        return np.linalg.lstsq(np.concatenate([stacked.real, stacked.imag]),
                               np.concatenate([target.real, target.imag]), rcond=None)[0]

    ones = np.ones(len(s))
    c3, c2, _, c0, p1, p0 = solve(s ** 3, s ** 2, s, ones, -s * z, -z, target=s * s * z)
    r1, a, b, t = solve(ones, s, s * s, -s * z, target=z)
    with np.errstate(all="ignore"):
        r2 = c2 - c0 / p0 - c3 * p1
        l2 = a - r1 * t - b / t
        starts = [(c0 / p0, c3, p1 / r2, r2, p0 * r2 / p1), (r1, b / t, 1 / l2, l2 / t, 0)]

    # A series element can want a small negative value where zero fits as
    # well, so every element is bounded rather than refused. A shunt
    # inductance at its bound is open in the band, and a capacitance at its
    # bound a short.
    shorted = 1 / (centre * z0 * SHUNT_CAPACITANCE_MAX)
    lower = np.array([0, 0, z0 / (centre * SHUNT_INDUCTANCE_MAX), 0, shorted, 0, 0, shorted])

    def network(scaled):
        r1, l1, k, r2, e, r3, l3, e3 = scaled
        return InputNetwork(r1 * z0, l1 * z0 / centre, z0 / (k * centre), r2 * z0,
                            1 / (e * centre * z0), r3 * z0, l3 * z0 / centre,
                            1 / (e3 * centre * z0))

    def misfit(scaled):
        with np.errstate(all="ignore"):
            ratio = np.log(network(scaled).reflection(frequency[mask], z0) / s11)
        return np.concatenate([ratio.real, ratio.imag])

    # A start of five elements fits the ladder alone, with the trap held open.
    def whole(scaled):
        return np.concatenate([scaled, TRAP_OPEN[len(scaled) - 5:]])

    def refined(start, tolerance=1e-8):
        count = len(start)
        start = np.maximum(np.nan_to_num(start, nan=1.0, posinf=1.0, neginf=1.0),
                           lower[:count] + 1e-6)
        result = least_squares(lambda scaled: misfit(whole(scaled)), start,
                               bounds=(lower[:count], np.inf), x_scale=np.maximum(start, 0.01),
                               xtol=tolerance, ftol=tolerance, gtol=tolerance)
        result.x = whole(result.x)
        return result

    def best(results):
        return min(results, key=lambda item: item.cost if item.success and
                   np.all(np.isfinite(item.fun)) else math.inf)

    def error(result):
        return np.max(np.abs(result.fun))

    # The trap is only added where the ladder misses, so that a record the
    # ladder follows keeps the ladder's own elements. A trap of resistance
    # r3 tuned to n times the band centre with a quality q has l3 = q r3 / n
    # and e3 = n^2 l3, and the best of the coarse fits is refined to the
    # last digits.
    result = best([refined(start, 1e-14) for start in starts])
    if not error(result) <= LADDER_ERROR_MAX:
        ladder = result.x[:5]
        fits = [result]
        for tuning in TRAP_TUNINGS:
            for resistance in TRAP_RESISTANCES:
                inductance = TRAP_QUALITY * resistance / tuning
                trap = (resistance, inductance, tuning ** 2 * inductance)
                fits.append(refined(np.concatenate([ladder, trap])))
        coarse = best(fits)
        result = best([coarse, refined(coarse.x, 1e-14)])
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise MeasureError(f"input record: the network fit did not converge ({result.message})")
    if np.max(np.abs(result.fun)) > INPUT_ERROR_MAX:
        magnitude, phase = np.max(np.abs(result.fun.reshape(2, -1)), axis=1)
        raise MeasureError(f"input record: the network misses S11 by up to "
                           f"{magnitude * 20 / math.log(10):.3g} dB and {math.degrees(phase):.3g} "
                           f"degrees, at most {INPUT_ERROR_MAX} in log S11 is allowed")
    return network(result.x)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

@dataclass
class Section:
    frequency: float
    quality: float
    slope: float
    level: float

    def response(self, frequency):
        n = 1j * np.asarray(frequency, dtype=float) / self.frequency
        return (self.slope * n + self.level) / (n * n + n / self.quality + 1)


def response(sections, frequency):
    return sum(section.response(frequency) for section in sections)


def _pair(poles, residues):
    """Poles and residues of one half-plane to real second-order sections."""
    complex_pairs = [(p, r) for p, r in zip(poles, residues) if p.imag > 0]
    real = sorted([(p.real, r.real) for p, r in zip(poles, residues) if p.imag == 0])
    if len(real) % 2:
        raise MeasureError(f"vector fit left {len(real)} real poles, which do not pair")

    sections = []
    for pole, residue in complex_pairs:
        # r/(s-p) + r*/(s-p*) = (2 Re r s - 2 Re(r p*)) / (s^2 - 2 Re p s + |p|^2)
        sections.append((-2 * pole.real, abs(pole) ** 2,
                         2 * residue.real, -2 * (residue * np.conj(pole)).real))
    for (pole1, residue1), (pole2, residue2) in zip(real[::2], real[1::2]):
        sections.append((-(pole1 + pole2), pole1 * pole2,
                         residue1 + residue2, -(residue1 * pole2 + residue2 * pole1)))

    result = []
    for a1, a0, b1, b0 in sections:
        if a1 <= 0 or a0 <= 0:
            raise MeasureError(f"vector fit gave an unstable section (s^2 + {a1:.4g} s + {a0:.4g})")
        omega = math.sqrt(a0)
        result.append(Section(omega / (2 * np.pi), omega / a1, b1 / omega, b0 / a0))
    return sorted(result, key=lambda section: section.frequency)


def fit_transfer(frequency, s21, sections=SECTIONS):
    """Second-order sections whose sum fits S21 over the whole record."""
    frequency, s21 = _checked(frequency, s21, "transfer record")
    if np.any(s21 == 0):
        raise MeasureError("transfer record: S21 is exactly zero at some point")

    single = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                          s=s21.reshape(-1, 1, 1), z0=50)
    fitter = skrf.vectorFitting.VectorFitting(single)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=0, n_poles_cmplx=sections,
                          fit_constant=False, fit_proportional=False)
    poles = np.asarray(fitter.poles)
    residues = np.asarray(fitter.residues)[0]
    if np.any(poles.real >= 0):
        raise MeasureError("vector fit kept a pole in the right half-plane")

    result = _pair(poles, residues)
    error = fit_error(result, frequency, s21)
    if error > FIT_ERROR_MAX:
        raise MeasureError(f"transfer fit misses S21 by {error:.3g} of its peak at the worst "
                           f"point, at most {FIT_ERROR_MAX} is allowed")
    return result


def fit_error(sections, frequency, s21):
    """Largest distance from the record, over the record's peak."""
    return float(np.max(np.abs(response(sections, frequency) - s21)) / np.max(np.abs(s21)))


# ----------------------------------------------------------------------------
# Limiter
# ----------------------------------------------------------------------------

def tanh_gain(amplitude):
    """Describing-function gain of tanh for a sine of the given amplitude."""
    if amplitude == 0:
        return 1.0
    phase = (np.arange(4096) + 0.5) * 2 * np.pi / 4096
    fundamental = 2 * np.mean(np.tanh(amplitude * np.sin(phase)) * np.sin(phase))
    return fundamental / amplitude


def tanh_compression_amplitude(compression_db=COMPRESSION_DB):
    """Drive of tanh, in units of its limit, at which the fundamental is compressed."""
    target = 10 ** (-compression_db / 20)
    return brentq(lambda amplitude: tanh_gain(amplitude) - target, 1e-3, 10, xtol=1e-12)


def limiter_voltage(output_dbm, load_resistance):
    """Limit of vsat tanh(e / vsat) on the Thevenin EMF e behind a matched load,
    for an output power at 1 dB compression."""
    compressed = math.sqrt(2 * load_resistance * 1e-3 * 10 ** (output_dbm / 10))
    linear = 2 * compressed / 10 ** (-COMPRESSION_DB / 20)
    return linear / tanh_compression_amplitude()


# ----------------------------------------------------------------------------
# Supply current and wake-up
# ----------------------------------------------------------------------------

def drive_coefficient(emf_amplitude, extra_current):
    """k in I = k e^2, whose average over a tone of amplitude e is k e^2 / 2."""
    if emf_amplitude <= 0:
        raise MeasureError(f"output EMF {emf_amplitude:.4g} V is not positive")
    if extra_current < 0:
        raise MeasureError(f"supply current falls by {-extra_current * 1e3:.4g} mA under drive, "
                           f"which I = k e^2 cannot hold")
    return 2 * extra_current / emf_amplitude ** 2


def stage_limiter(levels, load_resistance, supplies):
    """Output P1dB and drive coefficient of a stage from its tone levels.

    The drive coefficient takes the highest level at or under the input
    P1dB against the lowest, small-signal, one. With no such level between
    the two it is undefined and the levels are refused.
    """
    point, small = tone.input_p1db(levels)
    ordered = sorted(levels, key=lambda level: level.available_dbm)
    below = [level for level in ordered[1:] if level.available_dbm <= point]
    if not below:
        raise MeasureError(
            f"no level lies between the small-signal level at {ordered[0].available_dbm:.4g} dBm "
            f"and the input P1dB at {point:.4g} dBm, so the drive coefficient is undefined")
    driven = below[-1]

    def drawn(level):
        missing = [name for name in supplies if name not in level.supplies_ma]
        if missing:
            raise MeasureError(f"{level.path}: no supply current for {' '.join(missing)}")
        return sum(level.supplies_ma[name] for name in supplies) * 1e-3

    extra = drawn(driven) - drawn(ordered[0])
    emf = 2 * math.sqrt(2 * load_resistance * 1e-3 * 10 ** (driven.output_dbm / 10))
    return point + small - COMPRESSION_DB, drive_coefficient(emf, extra)


def time_constant(time, values, start):
    """Area time constant of a rise that starts at the given time.

    For a first-order rise the area between the settled value and the
    record, over the settled value, is its time constant.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < INPUT_POINTS_MIN:
        raise MeasureError("wake-up record: time and values differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("wake-up record: holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("wake-up record: time must rise")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"wake-up record: the edge at {start:.4g} s is outside the record")

    span = time[-1] - start
    late = time >= time[-1] - span / 10
    settled = float(np.mean(values[late]))
    initial = float(np.interp(start, time, values))
    step = settled - initial
    if step <= 0:
        raise MeasureError(f"wake-up record: no rise ({initial:.4g} to {settled:.4g})")
    drift = (values[late][-1] - values[late][0]) / step
    if abs(drift) > SETTLED_SHARE:
        raise MeasureError(f"wake-up record: still moving by {100 * drift:.3g} % of its step "
                           f"over the last tenth, not settled")

    # The record is read from the edge itself, at its interpolated value, so
    # that the area up to the first point after the edge is kept.
    after = time > start
    shortfall = (settled - np.concatenate([[initial], values[after]])) / step
    tau = float(np.trapezoid(shortfall, np.concatenate([[start], time[after]])))
    if tau <= 0:
        raise MeasureError(f"wake-up record: time constant {tau:.4g} s is not positive")
    return tau, settled
