# ----------------------------------------------------------------------------
# test_fit.py: fits of the behavioural model card
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf

from measure import MeasureError
from measure import fit
from measure import network
from measure.tone import COMPRESSION_DB, Level

GRID       = np.arange(4, 241) * 0.25e9
BAND       = (22e9, 26e9)
Z0         = 50.0
ROOT2      = math.sqrt(2)
COMPRESSED = 10 ** (-1 / 20)

# (frequency, Q, slope, level) of each section
FOUR       = [(18e9, 1.5,  0.3, -0.2), (24e9, 6.0,  2.0,  0.5),
              (31e9, 9.0, -1.2,  0.8), (40e9, 3.0,  0.4, -0.6)]
SIX        = FOUR + [(12e9, 2.0, 0.1, 0.05), (50e9, 4.0, -0.3, 0.2)]
OVERDAMPED = FOUR + [(20e9, 0.4, 0.5, 0.3)]


def band_pass(sections, frequency):
    total = np.zeros(len(frequency), dtype=complex)
    for centre, quality, slope, level in sections:
        n = 1j * frequency / centre
        total += (slope * n + level) / (n * n + n / quality + 1)
    return total


def input_reflection(frequency, resistance, inductance, shunt_inductance, shunt_resistance,
                     shunt_capacitance, *trap):
    """The ladder's S11, with the trap's series R, L and C across the port
    where they are given."""
    s = 2j * np.pi * frequency
    branch = shunt_resistance + 1 / (s * shunt_capacitance)
    z = resistance + s * inductance + 1 / (1 / (s * shunt_inductance) + 1 / branch)
    if trap:
        trap_resistance, trap_inductance, trap_capacitance = trap
        z = 1 / (1 / z + 1 / (trap_resistance + s * trap_inductance + 1 / (s * trap_capacitance)))
    return (z - Z0) / (z + Z0)


def s_from_abcd(abcd, z1, z2):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a * z2 + b + c * z1 * z2 + d * z1
    s = np.empty(abcd.shape, dtype=complex)
    s[:, 0, 0] = a * z2 + b - c * z1 * z2 - d * z1
    s[:, 0, 1] = 2 * (a * d - b * c) * math.sqrt(z1 * z2)
    s[:, 1, 0] = 2 * math.sqrt(z1 * z2)
    s[:, 1, 1] = -a * z2 + b - c * z1 * z2 + d * z1
    return s / denominator[:, None, None]


def two_port(s, references, frequency=GRID, name="block"):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                        z0=np.array(references, dtype=float), name=name)


def fundamental(samples):
    return 2 * np.abs(np.fft.rfft(samples)[1]) / len(samples)


PHASE = 2 * np.pi * np.arange(1024) / 1024


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("known, count", [(FOUR, 4), (SIX, fit.SECTIONS), (OVERDAMPED, 5)],
                         ids=["four", "six", "overdamped"])
def test_transfer_recovers_sections(known, count):
    s21 = band_pass(known, GRID)
    peak = np.max(np.abs(s21))
    fitted = fit.fit_transfer(GRID, s21, count)

    assert np.max(np.abs(fit.response(fitted, GRID) - s21)) < 1e-6 * peak
    assert len(fitted) == len(known)
    for section, (centre, quality, slope, level) in zip(fitted, sorted(known)):
        assert section.frequency == pytest.approx(centre, rel=1e-4)
        assert section.quality == pytest.approx(quality, rel=1e-4)
        assert section.slope == pytest.approx(slope, rel=1e-4)
        assert section.level == pytest.approx(level, rel=1e-4)


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_transfer_follows_scale_and_sign(scale):
    s21 = band_pass(FOUR, GRID)
    peak = np.max(np.abs(s21))
    fitted = fit.response(fit.fit_transfer(GRID, scale * s21, 4), GRID)
    assert np.max(np.abs(fitted - scale * s21)) < 1e-6 * peak
    assert np.max(np.abs(fitted - s21)) > 0.5 * peak


# ----------------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------------

# Ladders of a series R and L, then a shunt L beside R and C: the input at
# tt before the base stoppers, a capacitive deep match and a high-resistance
# input
NETWORKS = [(10.85, 83.6e-12, 202.6e-12, 32.15, 489e-15),
            (3.0, 20e-12, 1e-9, 45.0, 300e-15),
            (12.0, 210e-12, 900e-12, 140.0, 150e-15)]

# Ladders with a trap across the port, tuned near the band: the input at tt
# with the base stoppers, a trap under the band and a high-resistance input
TRAPPED = [(5.91, 154e-12, 114e-12, 8.26, 793e-15, 21.1, 1.035e-9, 34.1e-15),
           (3.0, 20e-12, 1e-9, 45.0, 300e-15, 40.0, 2e-9, 25e-15),
           (12.0, 210e-12, 900e-12, 140.0, 150e-15, 15.0, 0.6e-9, 60e-15)]

INSIDE = (GRID >= BAND[0]) & (GRID <= BAND[1])


def elements_of(inlet):
    return (inlet.resistance, inlet.inductance, inlet.shunt_inductance, inlet.shunt_resistance,
            inlet.shunt_capacitance)


def trap_of(inlet):
    return (inlet.trap_resistance, inlet.trap_inductance, inlet.trap_capacitance)


@pytest.mark.parametrize("elements", NETWORKS, ids=["typical", "deep", "high"])
def test_input_recovers_network(elements):
    s11 = input_reflection(GRID, *elements)
    inlet = fit.fit_input(GRID, s11, Z0, BAND)

    assert elements_of(inlet) == pytest.approx(elements, rel=1e-6)
    assert np.allclose(inlet.reflection(GRID, Z0), s11, rtol=0, atol=1e-9)


# A record that the ladder follows leaves the trap open, at its start.
@pytest.mark.parametrize("elements", NETWORKS, ids=["typical", "deep", "high"])
def test_input_leaves_the_trap_open(elements):
    inlet = fit.fit_input(GRID, input_reflection(GRID, *elements), Z0, BAND)
    assert inlet.trap_resistance == pytest.approx(fit.TRAP_OPEN[0] * Z0, rel=1e-12)
    assert inlet.trap_inductance == 0


@pytest.mark.parametrize("elements", TRAPPED, ids=["typical", "low", "high"])
def test_input_recovers_trapped_network(elements):
    s11 = input_reflection(GRID, *elements)
    inlet = fit.fit_input(GRID, s11, Z0, BAND)

    assert elements_of(inlet) + trap_of(inlet) == pytest.approx(elements, rel=1e-6)
    assert np.allclose(inlet.reflection(GRID, Z0), s11, rtol=0, atol=1e-9)


# The trap of the typical input moved over the band, as the windings are
# retuned, is still found.
@pytest.mark.parametrize("tuning", [0.8, 0.9, 1.1, 1.25])
def test_input_follows_a_retuned_trap(tuning):
    elements = list(TRAPPED[0])
    elements[7] /= tuning ** 2
    s11 = input_reflection(GRID, *elements)
    inlet = fit.fit_input(GRID, s11, Z0, BAND)

    ratio = np.log(inlet.reflection(GRID[INSIDE], Z0) / s11[INSIDE])
    assert np.max(np.abs(ratio)) < 1e-4


def test_input_is_fitted_in_band_only():
    for elements in (NETWORKS[0], TRAPPED[0]):
        s11 = input_reflection(GRID, *elements)
        s11[~INSIDE] *= -0.5
        inlet = fit.fit_input(GRID, s11, Z0, BAND)
        assert inlet.shunt_resistance == pytest.approx(elements[3], rel=1e-6)


def test_input_without_branch_capacitor():
    elements = NETWORKS[0][:4] + (1.0,)
    s11 = input_reflection(GRID, *elements)
    inlet = fit.fit_input(GRID, s11, Z0, BAND)

    # held at or under its bound, and a short in the band
    assert 100e-12 < inlet.shunt_capacitance <= fit.SHUNT_CAPACITANCE_MAX * (1 + 1e-9)
    assert np.allclose(inlet.reflection(GRID[INSIDE], Z0), s11[INSIDE], rtol=0, atol=1e-4)


# A series element that would come out negative is held at zero, and the
# network still follows the record.
@pytest.mark.parametrize("index, value", [(0, -0.5), (1, -10e-12)])
def test_input_holds_a_series_element_at_zero(index, value):
    elements = list(NETWORKS[0])
    elements[index] = value
    s11 = input_reflection(GRID, *elements)
    inlet = fit.fit_input(GRID, s11, Z0, BAND)

    fitted = elements_of(inlet)
    assert fitted[index] == pytest.approx(0, abs=1e-6 * abs(value))
    assert min(fitted) >= 0
    ratio = np.log(inlet.reflection(GRID[INSIDE], Z0) / s11[INSIDE])
    assert np.max(np.abs(ratio)) < 0.01


# |S11| over 1 and a negative resistance are active, and a phase that jumps
# from point to point follows no network.
GARBLES = [(elements, garble) for elements in (NETWORKS[0], TRAPPED[0])
           for garble in ("inverse", "shunt resistance", "trap resistance", "jumps")]


@pytest.mark.parametrize("elements, garble", GARBLES,
                         ids=[f"{'trapped' if len(elements) == 8 else 'ladder'}-{garble}"
                              for elements, garble in GARBLES])
def test_input_refuses_a_record_it_cannot_follow(elements, garble):
    elements = list(elements)
    if garble == "shunt resistance":
        elements[3] *= -1
    if garble == "trap resistance":
        if len(elements) == 5:
            elements += TRAPPED[0][5:]
        elements[5] *= -1
    s11 = input_reflection(GRID, *elements)
    if garble == "inverse":
        s11 = 1 / s11
    if garble == "jumps":
        s11 = s11 * np.exp(0.2j * (-1) ** np.arange(len(GRID)))
    with pytest.raises(MeasureError, match="misses S11"):
        fit.fit_input(GRID, s11, Z0, BAND)


# ----------------------------------------------------------------------------
# Limiter
# ----------------------------------------------------------------------------

def test_compression_amplitude():
    amplitude = fit.tanh_compression_amplitude()
    gain = fundamental(np.tanh(amplitude * np.sin(PHASE))) / amplitude
    assert gain == pytest.approx(COMPRESSED, abs=1e-9)


@pytest.mark.parametrize("output_dbm, load", [(5.0, 100.0), (-3.0, 50.0)])
def test_limiter_voltage(output_dbm, load):
    vsat = fit.limiter_voltage(output_dbm, load)

    # The matched load takes half the EMF, which at 1 dB compression is
    # 1 dB above the linear one.
    power = 1e-3 * 10 ** (output_dbm / 10)
    emf = 2 * math.sqrt(2 * load * power) / COMPRESSED
    limited = fundamental(vsat * np.tanh(emf * np.sin(PHASE) / vsat))
    assert limited / emf == pytest.approx(COMPRESSED, rel=1e-9)
    assert (limited / 2) ** 2 / (2 * load) == pytest.approx(power, rel=1e-9)


# ----------------------------------------------------------------------------
# Wake-up and drive current
# ----------------------------------------------------------------------------

TIME = np.linspace(0, 300e-9, 3001)


def rise(tau, start, floor=2e-6, step=30e-3):
    return floor + step * np.where(TIME > start, 1 - np.exp(-(TIME - start) / tau), 0.0)


# 20.1 ns lies a rounding error after its sample on this grid
@pytest.mark.parametrize("start", [0.0, 20e-9, 20.1e-9])
def test_time_constant(start):
    tau, settled = fit.time_constant(TIME, rise(4e-9, start), start)
    assert tau == pytest.approx(4e-9, rel=1e-3)
    assert settled == pytest.approx(2e-6 + 30e-3, rel=1e-6)


def test_time_constant_refusals():
    with pytest.raises(MeasureError, match="not settled"):
        fit.time_constant(TIME, rise(100e-9, 20e-9), 20e-9)
    with pytest.raises(MeasureError, match="no rise"):
        fit.time_constant(TIME, rise(4e-9, 20e-9, floor=30e-3, step=-30e-3), 20e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        fit.time_constant(TIME, rise(4e-9, 20e-9), 400e-9)


def test_drive_coefficient():
    emf = 0.8
    extra = np.mean(0.05 * (emf * np.sin(PHASE)) ** 2)
    assert fit.drive_coefficient(emf, extra) == pytest.approx(0.05, rel=1e-9)
    with pytest.raises(MeasureError, match="not positive"):
        fit.drive_coefficient(0.0, extra)
    with pytest.raises(MeasureError, match="falls"):
        fit.drive_coefficient(emf, -extra)


def stage_levels(levels_dbm, p1db_dbm, drive, quiescent_ma=13.5, load=100.0):
    """Tone levels of a stage whose gain falls as 10 dB over the P1dB point and
    whose supply draws quiescent + drive e^2 / 2 at output EMF e."""
    result = []
    for available in levels_dbm:
        compression = COMPRESSION_DB * 10 ** ((available - p1db_dbm) / 10)
        output = available + 10.0 - compression
        emf = 2 * math.sqrt(2 * load * 1e-3 * 10 ** (output / 10))
        total_ma = quiescent_ma + 1e3 * drive * emf ** 2 / 2
        result.append(Level(f"tone{available:g}", available, output,
                            supplies_ma={"vcc2": total_ma * 0.4, "vcc3": total_ma * 0.6}))
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_stage_limiter(order):
    levels = stage_levels([-30, -12, -7.5, -6.5, -3], -7.0, 0.02)[::order]
    output_dbm, drive = fit.stage_limiter(levels, 100.0, ("vcc2", "vcc3"))
    assert output_dbm == pytest.approx(-7.0 + 10.0 - COMPRESSION_DB, abs=0.05)
    # the small-signal level's own drive current, 0.7 % of the driven one's,
    # is taken as quiescent
    small, driven = sorted(levels, key=lambda level: level.available_dbm)[:3:2]
    share = 10 ** ((small.output_dbm - driven.output_dbm) / 10)
    assert drive == pytest.approx(0.02 * (1 - share), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_stage_limiter_refuses_an_undefined_drive(order):
    # only the small-signal level lies under the P1dB
    levels = stage_levels([-30, -12, -9, -6, -3], -15.0, 0.02)[::order]
    with pytest.raises(MeasureError, match="drive coefficient is undefined"):
        fit.stage_limiter(levels, 100.0, ("vcc2", "vcc3"))

    levels = stage_levels([-30, -12, -9], -10.0, 0.02)
    del levels[1].supplies_ma["vcc3"]
    with pytest.raises(MeasureError, match="no supply current for vcc3"):
        fit.stage_limiter(levels, 100.0, ("vcc2", "vcc3"))


# ----------------------------------------------------------------------------
# Garbled records
# ----------------------------------------------------------------------------

def test_garbled_transfer_records():
    s21 = band_pass(FOUR, GRID)
    garbled = s21.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.fit_transfer(GRID, garbled, 4)
    with pytest.raises(MeasureError, match="rising"):
        fit.fit_transfer(GRID[::-1], s21[::-1], 4)
    with pytest.raises(MeasureError, match="at least 3"):
        fit.fit_transfer(GRID[:2], s21[:2], 4)
    with pytest.raises(MeasureError, match="frequencies against"):
        fit.fit_transfer(GRID, s21[:-1], 4)


def test_garbled_input_records():
    s11 = input_reflection(GRID, *NETWORKS[0])
    inside = (GRID >= 23e9) & (GRID <= 24e9)
    for value, message in ((1, "S11 is 1"), (0, "S11 is 0")):
        garbled = s11.copy()
        garbled[inside] = value
        with pytest.raises(MeasureError, match=message):
            fit.fit_input(GRID, garbled, Z0, BAND)
    garbled = s11.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.fit_input(GRID, garbled, Z0, BAND)
    with pytest.raises(MeasureError, match="at least 3"):
        fit.fit_input(GRID, s11, Z0, (22e9, 22.3e9))
    with pytest.raises(MeasureError, match="frequencies against"):
        fit.fit_input(GRID, s11[1:], Z0, BAND)


def test_garbled_cascades():
    through = np.broadcast_to(np.array([[0, 1], [1, 0]], dtype=complex), (len(GRID), 2, 2))
    first = two_port(through, (50, 100))
    with pytest.raises(MeasureError, match="frequencies differ"):
        fit.cascade([first, two_port(through, (100, 100), GRID * (1 + 1e-6))])
    with pytest.raises(MeasureError, match="reference differs"):
        fit.cascade([first, two_port(through, (50, 50))])
    with pytest.raises(MeasureError, match="needs two"):
        fit.cascade([first])


# ----------------------------------------------------------------------------
# Cascade and differential port
# ----------------------------------------------------------------------------

def test_cascade_of_pad_and_line():
    count = len(GRID)
    pad = np.broadcast_to(np.array([[1, 0], [1 / 150, 1]]) @ np.array([[1, 37.5], [0, 1]])
                          @ np.array([[1, 0], [1 / 300, 1]]), (count, 2, 2))

    # 70 ohm line, a quarter wave at 24 GHz
    angle = np.pi / 2 * GRID / 24e9
    line = np.empty((count, 2, 2), dtype=complex)
    line[:, 0, 0] = line[:, 1, 1] = np.cos(angle)
    line[:, 0, 1] = 1j * 70 * np.sin(angle)
    line[:, 1, 0] = 1j * np.sin(angle) / 70

    blocks = [two_port(s_from_abcd(pad, 50, 100), (50, 100)),
              two_port(s_from_abcd(line, 100, 50), (100, 50))]
    result = fit.cascade(blocks)
    assert np.allclose(result.s, s_from_abcd(pad @ line, 50, 50), rtol=0, atol=1e-12)
    assert np.allclose(result.z0, [50, 50])


def test_differential_port_in_both_orders():
    s = np.zeros((len(GRID), 3, 3), dtype=complex)
    s[:, 0, 0] = 0.1 + 0.05j
    s[:, 1, 0], s[:, 2, 0] = 0.6j, -0.4
    s[:, 0, 1], s[:, 0, 2] = 0.03, -0.01j
    s[:, 1, 1], s[:, 2, 2] = 0.2, -0.1
    s[:, 1, 2], s[:, 2, 1] = 0.05, 0.07
    expected = np.empty((len(GRID), 2, 2), dtype=complex)
    expected[:, 0, 0] = s[:, 0, 0]
    expected[:, 1, 0] = (s[:, 1, 0] - s[:, 2, 0]) / ROOT2
    expected[:, 0, 1] = (s[:, 0, 1] - s[:, 0, 2]) / ROOT2
    expected[:, 1, 1] = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2

    single_first = two_port(s, (100, 50, 50))
    order = [1, 2, 0]
    single_last = two_port(s[:, order][:, :, order], (50, 50, 100))
    for result in (network.differential_port(single_first, (1, 2), 0),
                   network.differential_port(single_last, (0, 1), 2)):
        assert np.allclose(result.s, expected, rtol=0, atol=1e-12)
        assert np.allclose(result.z0, [100, 100])

    # the pair named the other way round turns the differential port over
    flipped = network.differential_port(single_first, (2, 1), 0)
    assert np.allclose(flipped.s[:, 1, 0], -expected[:, 1, 0], rtol=0, atol=1e-12)
    assert np.allclose(flipped.s[:, 0, 1], -expected[:, 0, 1], rtol=0, atol=1e-12)
    assert np.allclose(flipped.s[:, 1, 1], expected[:, 1, 1], rtol=0, atol=1e-12)
