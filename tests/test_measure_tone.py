# ----------------------------------------------------------------------------
# test_measure_tone.py: noise figure, tone gain, P1dB and peak
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError
from measure import network
from measure import wrdata

CASES = Path(__file__).resolve().parent / "cases" / "measure"
TONE = 24e9
PAD_LOSS_DB = 20 * math.log10(2)


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

def test_pad_noise_figure(figures):
    # A matched pad at 290 K has a noise figure equal to its loss.
    result = figures("noise", CASES / "pad_noise.txt", "--freq", "24e9")
    assert result["nf_24g_db"] == pytest.approx(PAD_LOSS_DB, abs=0.01)


def test_noise_source_resistance_and_name(figures):
    # The same noise against twice the source resistance: F - 1 halves.
    result = figures("noise", CASES / "pad_noise.txt", "--freq", "24e9",
                     "--rs", "100", "--name", "nf_100r_db")
    assert result["nf_100r_db"] == pytest.approx(10 * math.log10(2.5), abs=0.01)


def test_noise_interpolates_power(figures, tmp_path):
    grid = np.array([22e9, 26e9])
    density = np.sqrt(np.array([1.0, 3.0]) * 4 * 1.380649e-23 * 290 * 50)
    path = tmp_path / "ramp.txt"
    wrdata.write(path, "frequency", grid, {"inoise_spectrum": density})
    result = figures("noise", path, "--freq", "24e9")
    assert result["nf_24g_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)


def test_noise_refusals(refused, tmp_path):
    error = refused("noise", CASES / "pad_noise.txt", "--freq", "30e9")
    assert "outside the data" in error

    negative = tmp_path / "negative.txt"
    wrdata.write(negative, "frequency", np.array([22e9, 26e9]),
                 {"inoise_spectrum": np.array([1e-9, -1e-9])})
    assert "negative density" in refused("noise", negative, "--freq", "24e9")


# ----------------------------------------------------------------------------
# Tone gain
# ----------------------------------------------------------------------------

def test_pad_tone_gain(figures):
    result = figures("tone", CASES / "pad_tone.txt", "--freq", "24e9")
    assert result["gain_db"] == pytest.approx(-PAD_LOSS_DB, abs=0.02)


def record(path, emf, gain, cubic=0.0, periods=12, steps=64, offset=0.0):
    """Source EMF and a differential output with a cubic limiter."""
    time = np.arange(periods * steps + 1) / (steps * TONE)
    source = emf * np.sin(2 * np.pi * TONE * time)
    drive = source / 2
    output = gain * (drive - cubic * drive ** 3) + offset
    wrdata.write(path, "time", time, {"v(src)": source, "v(outp)-v(outn)": output})
    return str(path)


def emf_for(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def test_tone_gain_and_offset(figures, tmp_path):
    # A voltage gain of 10 from the matched input node into 100 ohm gives
    # Pout / Pavail = (10 Vs/2)^2 / (2 x 100) / (Vs^2 / 400) = 50.
    path = record(tmp_path / "tone.txt", emf_for(-40), 10.0, offset=0.3)
    result = figures("tone", path, "--freq", "24e9")
    assert result["gain_db"] == pytest.approx(10 * math.log10(50), abs=0.01)


def test_tone_refusals(refused, tmp_path):
    short = record(tmp_path / "short.txt", emf_for(-40), 10.0, periods=4)
    assert "at least 8 are needed" in refused("tone", short, "--freq", "24e9")

    coarse = record(tmp_path / "coarse.txt", emf_for(-40), 10.0, steps=8)
    assert "time step" in refused("tone", coarse, "--freq", "24e9")

    silent = record(tmp_path / "silent.txt", 0.0, 10.0)
    assert "no clean tone" in refused("tone", silent, "--freq", "24e9")


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def cubic_p1db(cubic):
    """Available power at 1 dB compression of x - c x^3 driven at Vs/2."""
    drive = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * cubic))
    return 10 * math.log10((2 * drive) ** 2 / (8 * 50) / 1e-3)


def compression_files(tmp_path, levels, cubic=2.0):
    return [record(tmp_path / f"level{level}.txt", emf_for(level), 10.0, cubic)
            for level in levels]


def test_compression_point(figures, tmp_path):
    expected = cubic_p1db(2.0)
    levels = [-40, -20, expected - 1, expected - 0.2, expected + 0.4, expected + 2]
    files = compression_files(tmp_path, levels)
    result = figures("compression", *files, "--freq", "24e9")
    assert result["ip1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["gain_small_db"] == pytest.approx(10 * math.log10(50), abs=0.01)

    backwards = figures("compression", *reversed(files), "--freq", "24e9")
    assert backwards["ip1db_dbm"] == pytest.approx(result["ip1db_dbm"], abs=1e-9)


def test_compression_refusals(refused, tmp_path):
    expected = cubic_p1db(2.0)
    low = compression_files(tmp_path, [-40, -35, -30])
    assert "no level is compressed" in refused("compression", *low, "--freq", "24e9")

    loud = compression_files(tmp_path, [expected - 1, expected, expected + 1])
    assert "not small-signal" in refused("compression", *loud, "--freq", "24e9")

    twice = compression_files(tmp_path, [-40, -40, expected + 1])
    assert "same input level" in refused("compression", *twice, "--freq", "24e9")


def test_peak_in_both_orders(figures, tmp_path):
    expected = cubic_p1db(2.0)
    files = compression_files(tmp_path, [-40, -20, expected + 2])
    time = np.linspace(0, 1e-9, 11)
    for name, first, second in (("rising", 1.2, 1.4), ("falling", 1.4, 1.2)):
        path = tmp_path / f"{name}.txt"
        wrdata.write(path, "time", time, {"v(a)": np.full(11, first),
                                          "v(b)": np.linspace(0, second, 11)})
        result = figures("compression", *files, "--freq", "24e9", "--peak", path)
        assert result["vce_peak_v"] == pytest.approx(1.4)


# ----------------------------------------------------------------------------
# Unilateral points of a stage
# ----------------------------------------------------------------------------

def two_port(reverse, output_reflection):
    frequency = np.array([1, 10, 30, 60]) * 1e9
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.5
    s[:, 1, 1] = output_reflection
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = reverse
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50,
                        name="stage")


@pytest.mark.parametrize("where", [0, 3])
def test_unilateral_point_judged_by_reflections(where):
    reverse = np.full(4, 0.05, dtype=complex)
    reverse[where] = 1e-9
    reflection = np.full(4, 0.6, dtype=complex)
    rollett, determinant = network.stability(two_port(reverse, reflection))
    expected = (1 - 0.25 - 0.36 + abs(0.3 - 0.15) ** 2) / (2 * 0.15)
    assert rollett == pytest.approx(expected, rel=1e-9)
    assert determinant == pytest.approx(0.3, rel=1e-6)

    # an output reflection above 1 at the unilateral point: K there is
    # (1 - 0.25 - 1.21 + 0.55^2) / (2 x 1e-5), about -7900
    reflection[where] = 1.1
    rollett, determinant = network.stability(two_port(reverse, reflection))
    assert rollett == pytest.approx((1 - 0.25 - 1.21 + (0.5 * 1.1) ** 2) / 2e-5, rel=1e-3)
    assert determinant == pytest.approx(0.55, rel=1e-6)


def test_unilateral_everywhere_judged_by_reflections():
    # |S12 x S21| under the floor at every point of a transmitting two-port
    # gives a finite K from the reflections, above 1 while they are passive
    # and under 1 once the output reflection exceeds 1.
    reverse = np.full(4, 1e-9, dtype=complex)
    rollett, _ = network.stability(two_port(reverse, np.full(4, 0.6)))
    assert rollett == pytest.approx((1 - 0.25 - 0.36 + 0.3 ** 2) / 2e-5, rel=1e-6)
    assert rollett > 1

    rollett, _ = network.stability(two_port(reverse, np.full(4, 1.1)))
    assert rollett == pytest.approx((1 - 0.25 - 1.21 + 0.55 ** 2) / 2e-5, rel=1e-6)
    assert rollett < 1


def test_no_forward_transmission_refused():
    silent = two_port(np.full(4, 0.05, dtype=complex), np.full(4, 0.6))
    silent.s[:, 1, 0] = 1e-6
    with pytest.raises(MeasureError, match="over the whole band"):
        network.stability(silent)
