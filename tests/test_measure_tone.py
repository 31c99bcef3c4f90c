# ----------------------------------------------------------------------------
# test_measure_tone.py: noise figure, tone gain, P1dB, settling, harmonic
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


SUPPLIES_MA = {"vcc1": 6.0, "vcc2": 3.5, "vcc3": 7.5, "vccb": 0.3}


def record(path, emf, gain, cubic=0.0, periods=48, steps=64, offset=0.0, step_db=0.0,
           third_dbc=None, supplies_ma=SUPPLIES_MA):
    """Source EMF, a differential output with a cubic limiter, and supply currents.

    The output tone is scaled by step_db from the middle of the record on,
    which is the boundary of the two windows of the compression subcommand.
    Each supply carries a ripple at twice the tone that whole periods cancel.
    """
    time = np.arange(periods * steps + 1) / (steps * TONE)
    phase = 2 * np.pi * TONE * time
    source = emf * np.sin(phase)
    drive = source / 2
    output = gain * (drive - cubic * drive ** 3)
    if third_dbc is not None:
        output += gain * emf / 2 * 10 ** (third_dbc / 20) * np.sin(3 * phase + 0.7)
    output = output * np.where(np.arange(len(time)) < periods * steps // 2, 1.0,
                               10 ** (step_db / 20)) + offset
    vectors = {"v(src)": source, "v(outp)-v(outn)": output}
    for name, current in supplies_ma.items():
        vectors[f"i({name})"] = -1e-3 * current * (1 + 0.2 * np.sin(2 * phase))
    wrdata.write(path, "time", time, vectors)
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
    short = record(tmp_path / "short.txt", emf_for(-40), 10.0, periods=4, supplies_ma={})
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


def compression_files(tmp_path, levels, cubic=2.0, **options):
    return [record(tmp_path / f"record{index}", emf_for(level), 10.0, cubic, **options)
            for index, level in enumerate(levels)]


def test_compression_point(figures, tmp_path):
    expected = cubic_p1db(2.0)
    levels = [-40, -20, expected - 1, expected - 0.2, expected + 0.4, expected + 2]
    files = compression_files(tmp_path, levels)
    result = figures("compression", *files, "--freq", "24e9")
    assert result["ip1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["gain_small_db"] == pytest.approx(10 * math.log10(50), abs=0.01)

    backwards = figures("compression", *reversed(files), "--freq", "24e9")
    assert backwards["ip1db_dbm"] == pytest.approx(result["ip1db_dbm"], abs=1e-9)


def test_soft_compression_below_the_reference(figures, tmp_path):
    # a cubic that loses about 0.23 dB between -40 and -28 dBm, as an amplifier
    # whose first stage compresses softly, still has -40 dBm as its reference
    cubic = 2.0 * 10 ** (20.6 / 10)
    expected = cubic_p1db(cubic)
    levels = [-40, -28, expected - 1, expected - 0.2, expected + 0.4, expected + 2]
    files = compression_files(tmp_path, levels, cubic)
    result = figures("compression", *files, "--freq", "24e9")
    assert expected == pytest.approx(-22.0, abs=0.1)
    assert result["ip1db_dbm"] == pytest.approx(expected, abs=0.1)


def test_compression_refusals(refused, tmp_path):
    expected = cubic_p1db(2.0)
    low = compression_files(tmp_path, [-40, -35, -30])
    assert "no level is compressed" in refused("compression", *low, "--freq", "24e9")

    loud = compression_files(tmp_path, [expected - 1, expected, expected + 1])
    assert "not small-signal" in refused("compression", *loud, "--freq", "24e9")

    same = record(tmp_path / "again", emf_for(-40), 10.0, 2.0)
    twice = compression_files(tmp_path, [-40, expected + 1]) + [same]
    assert "same input level" in refused("compression", *twice, "--freq", "24e9")


# ----------------------------------------------------------------------------
# Settling between the two windows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step_db", [0.0, 0.04, -0.04])
def test_settled_level_passes(figures, tmp_path, step_db):
    files = compression_files(tmp_path, [-40, -20, cubic_p1db(2.0) + 2])
    loud = record(tmp_path / "level0", emf_for(0), 10.0, 2.0, step_db=step_db)
    result = figures("compression", *files, loud, "--freq", "24e9")
    assert result["settle_db_0"] == pytest.approx(step_db, abs=1e-4)
    assert result["settle_db_record0"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("step_db", [0.1, -0.1])
def test_moving_level_refused(refused, tmp_path, step_db):
    files = compression_files(tmp_path, [-40, -20, cubic_p1db(2.0) + 2])
    moving = record(tmp_path / "level-10", emf_for(-10), 10.0, 2.0, step_db=step_db)
    error = refused("compression", *files, moving, "--freq", "24e9")
    assert f"level-10: output tone moved {step_db:+.3f} dB" in error
    assert "the window 0 to 1 ns to the window 1 to 2 ns" in error
    assert "has not settled" in error
    assert "level-40" not in error


def test_two_windows_needed(refused, tmp_path):
    files = compression_files(tmp_path, [-40, -20, cubic_p1db(2.0) + 2], periods=12)
    error = refused("compression", *files, "--freq", "24e9")
    assert "at least 16 are needed (2 windows of 8)" in error


# ----------------------------------------------------------------------------
# Harmonic and supply currents
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("third_dbc", [-35.0, -35.0 + 20 * math.log10(2)])
def test_third_harmonic(figures, tmp_path, third_dbc):
    files = compression_files(tmp_path, [-20, cubic_p1db(2.0) + 2])
    quiet = record(tmp_path / "level-40", emf_for(-40), 10.0, 2.0, third_dbc=third_dbc)
    result = figures("compression", quiet, *files, "--freq", "24e9", "--harmonic", quiet)
    assert result["h3_dbc"] == pytest.approx(third_dbc, abs=0.1)

    # an amplitude off by a factor of 2 is 6 dB away, far outside the bound
    assert abs(result["h3_dbc"] - (third_dbc - 20 * math.log10(2))) > 1


def test_supply_currents(figures, tmp_path):
    quiet = record(tmp_path / "level-40", emf_for(-40), 10.0, 2.0)
    driven_ma = {name: 1.25 * current for name, current in SUPPLIES_MA.items()}
    driven = record(tmp_path / "level-22", emf_for(-22), 10.0, 2.0, supplies_ma=driven_ma)
    loud = record(tmp_path / "level0", emf_for(0), 10.0, 2.0)
    result = figures("compression", quiet, driven, loud, "--freq", "24e9",
                     "--supply-ratio", driven, quiet)
    assert result["supply_ratio"] == pytest.approx(1.25, rel=1e-6)
    for name, current in SUPPLIES_MA.items():
        assert result[f"i_{name}_ma_m40"] == pytest.approx(current, rel=1e-6)
        assert result[f"i_{name}_ma_m22"] == pytest.approx(1.25 * current, rel=1e-6)


def test_record_and_option_refusals(refused, tmp_path):
    files = compression_files(tmp_path, [-40, -20, cubic_p1db(2.0) + 2])

    absent = tmp_path / "level-30"
    assert "cannot read" in refused("compression", *files, absent, "--freq", "24e9")

    garbled = tmp_path / "level-30"
    lines = Path(files[0]).read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert "is not a finite number" in refused("compression", *files, garbled,
                                               "--freq", "24e9")

    record(tmp_path / "level-30", emf_for(-30), 10.0, 2.0, supplies_ma={"vcc1": 6.0})
    error = refused("compression", *files, tmp_path / "level-30", "--freq", "24e9")
    assert "no vector named i(vcc2)" in error

    stray = record(tmp_path / "stray", emf_for(-30), 10.0, 2.0)
    error = refused("compression", *files, "--freq", "24e9", "--harmonic", stray)
    assert "--harmonic" in error and "not one of the level records" in error
    error = refused("compression", *files, "--freq", "24e9", "--supply-ratio", files[0], stray)
    assert "--supply-ratio" in error

    odd = record(tmp_path / "level-3.5", emf_for(-3.5), 10.0, 2.0)
    assert "cannot name a figure" in refused("compression", *files, odd, "--freq", "24e9")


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


def test_valley_in_both_orders(figures, tmp_path):
    expected = cubic_p1db(2.0)
    files = compression_files(tmp_path, [-40, -20, expected + 2])
    time = np.linspace(0, 1e-9, 11)
    for name, first, second in (("rising", 0.45, 0.62), ("falling", 0.62, 0.45)):
        path = tmp_path / f"{name}.txt"
        wrdata.write(path, "time", time, {"v(a)": np.full(11, first),
                                          "v(b)": np.linspace(1.0, second, 11)})
        result = figures("compression", *files, "--freq", "24e9", "--valley", path)
        assert result["vce_ce_min_v"] == pytest.approx(0.45)


def swing_record(path, ratios, periods=48, steps=64, direct=0.045):
    time = np.arange(periods * steps + 1) / (steps * TONE)
    phase = 2 * np.pi * TONE * time
    vectors = {}
    for stage, (p_ratio, n_ratio) in ratios.items():
        # a second harmonic, as a class-AB stage makes, must not count
        vectors[f"{stage}_p"] = direct * (1 + p_ratio * np.sin(phase) + 0.1 * np.cos(2 * phase))
        vectors[f"{stage}_n"] = direct * (1 - n_ratio * np.sin(phase + 0.3))
    wrdata.write(path, "time", time, vectors)
    return str(path)


@pytest.mark.parametrize("p_ratio, n_ratio", [(0.35, 0.6), (0.6, 0.35)])
def test_current_swings_take_the_worse_side(figures, tmp_path, p_ratio, n_ratio):
    expected = cubic_p1db(2.0)
    files = compression_files(tmp_path, [-40, -20, expected + 2])
    path = swing_record(tmp_path / "swing.txt",
                        {"stage2": (p_ratio, n_ratio), "stage3": (0.2, 0.1)})
    result = figures("compression", *files, "--freq", "24e9", "--swing", path)
    assert result["swing_ratio_stage2"] == pytest.approx(0.6, rel=1e-3)
    assert result["swing_ratio_stage3"] == pytest.approx(0.2, rel=1e-3)


def test_current_swing_refusals(refused, tmp_path):
    expected = cubic_p1db(2.0)
    files = compression_files(tmp_path, [-40, -20, expected + 2])
    time = np.arange(48 * 64 + 1) / (64 * TONE)

    lone = tmp_path / "lone.txt"
    wrdata.write(lone, "time", time, {"stage2_p": np.full(len(time), 0.04)})
    assert "lacks a side" in refused("compression", *files, "--freq", "24e9", "--swing", lone)

    stray = tmp_path / "stray.txt"
    wrdata.write(stray, "time", time, {"v(emit)": np.full(len(time), 0.04)})
    assert "is not named" in refused("compression", *files, "--freq", "24e9", "--swing", stray)

    dead = swing_record(tmp_path / "dead.txt", {"stage2": (0.3, 0.3)}, direct=0.0)
    assert "no current ratio" in refused("compression", *files, "--freq", "24e9",
                                         "--swing", dead)

    assert "cannot read" in refused("compression", *files, "--freq", "24e9",
                                    "--swing", tmp_path / "absent.txt")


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
