# ----------------------------------------------------------------------------
# test_measure_sparam.py: sparam and stability subcommands
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import wrdata

CASES = Path(__file__).resolve().parent / "cases" / "measure"
ROOT2 = np.sqrt(2)

# 21.5, 26.5 and the ends lie outside a band in some tests on purpose
GRID = np.array([1, 5, 10, 21.5, 22, 23, 24, 25, 26, 26.5, 40, 60, 100, 150]) * 1e9
WIDE = np.array([0.5, 1, 10, 24, 40, 60, 65, 150]) * 1e9


def write_network(path, frequency, s):
    s = np.asarray(s, dtype=complex)
    ports = s.shape[1]
    vectors = {f"S_{i + 1}_{j + 1}": s[:, i, j] for i in range(ports) for j in range(ports)}
    wrdata.write(path, "frequency", frequency, vectors)
    return path


def db(value):
    return 20 * np.log10(np.abs(value))


def rollett(s):
    """K and |det S| of two-port arrays, written out from the definition."""
    determinant = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    k = ((1 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2 + np.abs(determinant) ** 2)
         / (2 * np.abs(s[..., 0, 1] * s[..., 1, 0])))
    return k, np.abs(determinant)


def s_from_y(y, z0=50.0):
    identity = np.eye(y.shape[-1])
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


# ----------------------------------------------------------------------------
# Three-port builders
# ----------------------------------------------------------------------------

def as_array(value, frequency):
    return np.broadcast_to(np.asarray(value, dtype=complex), frequency.shape)


def balanced(frequency, gain, reflection=0.2, isolation=0.01, balance=1.0, sign=-1.0,
             output_reflection=0.0):
    """rfin to outp and outn, outputs uncoupled.

    outp carries gain/sqrt2 and outn sign x balance x gain/sqrt2, so with
    sign -1 and balance 1 the differential gain is exactly gain. The reverse
    path is always differential, isolation in all. Both outputs reflect
    output_reflection, which is then the differential S22.
    """
    gain, reflection, isolation, balance, output_reflection = (
        as_array(value, frequency)
        for value in (gain, reflection, isolation, balance, output_reflection))
    s = np.zeros((len(frequency), 3, 3), dtype=complex)
    s[:, 0, 0] = reflection
    s[:, 1, 1] = output_reflection
    s[:, 2, 2] = output_reflection
    s[:, 1, 0] = gain / ROOT2
    s[:, 2, 0] = sign * balance * gain / ROOT2
    s[:, 0, 1] = isolation / ROOT2
    s[:, 0, 2] = -isolation / ROOT2
    return s


def k_balanced(gain, reflection, isolation):
    return (1 - reflection ** 2 + (isolation * gain) ** 2) / (2 * isolation * gain)


def s_from_abcd(abcd, z1, z2):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    denominator = a * z2 + b + c * z1 * z2 + d * z1
    return np.array([
        [(a * z2 + b - c * z1 * z2 - d * z1), 2 * (a * d - b * c) * np.sqrt(z1 * z2)],
        [2 * np.sqrt(z1 * z2), (-a * z2 + b - c * z1 * z2 + d * z1)],
    ]) / denominator


def pad_into_balun():
    """10 ohm series, 6 dB pi pad, ideal centre-tapped 1:sqrt2 balun.

    Returns the two-port rfin to the 100 ohm differential output and the
    single-ended three-port, outp = +Vd/2 and outn = -Vd/2, whose common
    mode sees the grounded centre tap (a short).
    """
    series = np.array([[1, 10.0], [0, 1]])
    shunt = np.array([[1, 0], [1 / 150, 1]])
    middle = np.array([[1, 37.5], [0, 1]])
    balun = np.array([[1 / ROOT2, 0], [0, ROOT2]])
    two_port = s_from_abcd(series @ shunt @ middle @ shunt @ balun, 50.0, 100.0)

    mixed = np.zeros((3, 3))
    mixed[:2, :2] = two_port
    mixed[2, 2] = -1
    to_mixed = np.array([[1, 0, 0], [0, 1 / ROOT2, -1 / ROOT2], [0, 1 / ROOT2, 1 / ROOT2]])
    three_port = to_mixed.T @ mixed @ to_mixed
    return two_port, np.broadcast_to(three_port, (len(GRID), 3, 3))


# ----------------------------------------------------------------------------
# sparam: known networks
# ----------------------------------------------------------------------------

def test_pad_into_balun(figures, tmp_path):
    two_port, three_port = pad_into_balun()
    result = figures("sparam", write_network(tmp_path / "pad.txt", GRID, three_port))
    k, delta = rollett(two_port)

    assert abs(two_port[1, 0]) == pytest.approx(0.5 * 100 / 110, rel=1e-9)
    assert result["s21_min_db"] == pytest.approx(db(two_port[1, 0]), abs=1e-5)
    assert result["s11_max_db"] == pytest.approx(db(10 / 110), abs=1e-5)
    assert result["k_dm_min"] == pytest.approx(k, rel=1e-5)
    assert result["delta_dm_max"] == pytest.approx(delta, rel=1e-5)
    assert result["imbalance_db"] == pytest.approx(0, abs=1e-6)


def test_non_reciprocal_amplifier_and_transposed_file(figures, tmp_path):
    s = balanced(GRID, gain=8.0)
    forward = figures("sparam", write_network(tmp_path / "forward.txt", GRID, s))
    assert forward["s21_min_db"] == pytest.approx(db(8.0), abs=1e-5)
    assert forward["s11_max_db"] == pytest.approx(db(0.2), abs=1e-5)
    assert forward["k_dm_min"] == pytest.approx(k_balanced(8.0, 0.2, 0.01), rel=1e-6)
    assert forward["delta_dm_max"] == pytest.approx(0.08, rel=1e-6)

    # Drive and response swapped: S21 becomes the isolation, K and delta
    # are symmetric in S12 and S21 and stay.
    reverse = figures("sparam",
                      write_network(tmp_path / "reverse.txt", GRID, s.transpose(0, 2, 1)))
    assert reverse["s21_min_db"] == pytest.approx(db(0.01), abs=1e-5)
    assert reverse["k_dm_min"] == pytest.approx(forward["k_dm_min"], rel=1e-6)
    assert reverse["delta_dm_max"] == pytest.approx(forward["delta_dm_max"], rel=1e-6)


def test_output_phase_and_polarity(figures, tmp_path):
    anti = balanced(GRID, gain=4.0, balance=0.5, sign=-1.0)
    same = balanced(GRID, gain=4.0, balance=0.5, sign=+1.0)
    anti_figures = figures("sparam", write_network(tmp_path / "anti.txt", GRID, anti))
    same_figures = figures("sparam", write_network(tmp_path / "same.txt", GRID, same))
    assert anti_figures["s21_min_db"] == pytest.approx(db(4.0 * 0.75), abs=1e-5)
    assert same_figures["s21_min_db"] == pytest.approx(db(4.0 * 0.25), abs=1e-5)
    assert anti_figures["imbalance_db"] == pytest.approx(db(2.0), abs=1e-5)
    assert same_figures["imbalance_db"] == pytest.approx(db(2.0), abs=1e-5)

    # outp and outn exchanged only flips the sign of the differential port
    swapped = anti[:, [0, 2, 1]][:, :, [0, 2, 1]]
    swapped_figures = figures("sparam",
                              write_network(tmp_path / "swapped.txt", GRID, swapped))
    assert swapped_figures == pytest.approx(anti_figures, rel=1e-6)


def test_ngspice_amplifier(figures):
    path = CASES / "amplifier_sparam.txt"
    frequency = np.arange(1, 151) * 1e9
    y = np.zeros((len(frequency), 3, 3), dtype=complex)
    y[:, 0, 0] = 1 / 100 + 1 / 2000
    y[:, 0, 1] = -1 / 2000
    y[:, 1, 0] = -0.02 - 1 / 2000
    y[:, 1, 1] = 1 / 200 + 1 / 2000 + 2j * np.pi * frequency * 50e-15
    y[:, 2, 0] = 0.018
    y[:, 2, 2] = 1 / 200
    s = s_from_y(y)

    table = wrdata.read(str(path), "frequency")
    assert np.allclose(table.complex("S_2_1"), s[:, 1, 0], rtol=1e-6)
    assert np.allclose(table.complex("S_1_2"), s[:, 0, 1], rtol=1e-6)

    differential = np.empty((len(frequency), 2, 2), dtype=complex)
    differential[:, 0, 0] = s[:, 0, 0]
    differential[:, 0, 1] = (s[:, 0, 1] - s[:, 0, 2]) / ROOT2
    differential[:, 1, 0] = (s[:, 1, 0] - s[:, 2, 0]) / ROOT2
    differential[:, 1, 1] = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2
    k, delta = rollett(differential)
    band = (frequency >= 22e9) & (frequency <= 26e9)
    low = frequency <= 60e9
    high = frequency >= 60e9

    result = figures("sparam", path)
    assert result["s21_min_db"] == pytest.approx(db(differential[band, 1, 0]).min(), abs=1e-4)
    spread = db(differential[band, 1, 0]).max() - db(differential[band, 1, 0]).min()
    assert result["s21_spread_db"] == pytest.approx(spread, abs=1e-4)
    assert result["s21_spread_db"] > 0
    assert result["s11_max_db"] == pytest.approx(db(s[band, 0, 0]).max(), abs=1e-4)
    assert result["k_dm_min"] == pytest.approx(k[low].min(), rel=1e-4)
    assert result["delta_dm_max"] == pytest.approx(delta[low].max(), rel=1e-4)
    assert result["k_dm_min_hf"] == pytest.approx(k[high].min(), rel=1e-4)
    assert result["delta_dm_max_hf"] == pytest.approx(delta[high].max(), rel=1e-4)
    assert result["s11_mag_max_hf"] == pytest.approx(np.abs(s[high, 0, 0]).max(), rel=1e-4)
    assert result["s22_dm_mag_max_hf"] == pytest.approx(
        np.abs(differential[high, 1, 1]).max(), rel=1e-4)
    gain = db(differential[:, 1, 0])
    assert result["peak_ghz"] == pytest.approx(frequency[np.argmax(gain)] / 1e9)
    assert result["s21_48g_db"] == pytest.approx(gain[frequency == 48e9][0], abs=1e-4)
    assert result["s21_72g_db"] == pytest.approx(gain[frequency == 72e9][0], abs=1e-4)
    imbalance = np.abs(db(s[band, 1, 0]) - db(s[band, 2, 0])).max()
    assert result["imbalance_db"] == pytest.approx(imbalance, abs=1e-4)
    assert result["imbalance_db"] > 0.5


# ----------------------------------------------------------------------------
# sparam: worst point at either band edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge, outside", [(22e9, 21.5e9), (26e9, 26.5e9)])
def test_signal_band_edges(figures, tmp_path, edge, outside):
    gain = np.full(len(GRID), 8.0)
    reflection = np.full(len(GRID), 0.1)
    balance = np.ones(len(GRID))
    gain[GRID == edge], gain[GRID == outside] = 6.0, 2.0
    reflection[GRID == edge], reflection[GRID == outside] = 0.3, 0.9
    balance[GRID == edge], balance[GRID == outside] = 0.8, 0.5

    s = balanced(GRID, gain=gain, reflection=reflection, balance=balance)
    result = figures("sparam", write_network(tmp_path / "edge.txt", GRID, s))
    assert result["s21_min_db"] == pytest.approx(db(6.0 * 0.9), abs=1e-5)
    assert result["s11_max_db"] == pytest.approx(db(0.3), abs=1e-5)
    assert result["imbalance_db"] == pytest.approx(-db(0.8), abs=1e-5)


@pytest.mark.parametrize("edge", [1e9, 60e9])
def test_stability_band_edges(figures, tmp_path, edge):
    isolation = np.where(GRID == edge, 0.05, 0.01)
    s = balanced(GRID, gain=8.0, isolation=isolation)
    result = figures("sparam", write_network(tmp_path / "edge.txt", GRID, s))
    assert result["k_dm_min"] == pytest.approx(k_balanced(8.0, 0.2, 0.05), rel=1e-6)
    assert result["k_dm_min"] == pytest.approx(1.4, rel=1e-6)
    assert result["delta_dm_max"] == pytest.approx(0.4, rel=1e-6)


# ----------------------------------------------------------------------------
# sparam: 60 to 150 GHz, gain peak and spot gains
# ----------------------------------------------------------------------------

# 59.75 and 155 lie outside the high band, 60.25 and 150 inside
HIGH = np.array([1, 10, 22, 24, 26, 40, 48, 59.75, 60, 60.25, 72, 100, 150, 155]) * 1e9


def differential_two_port(gain, reflection, isolation, output_reflection):
    """The differential two-port that balanced() describes, written out."""
    return np.array([[reflection, isolation], [gain, output_reflection]], dtype=complex)


@pytest.mark.parametrize("edge, outside", [(60e9, 59.75e9), (150e9, 155e9)])
def test_high_band_edges(figures, tmp_path, edge, outside):
    isolation = np.select([HIGH == edge, HIGH == outside], [0.05, 0.09], 0.01)
    reflection = np.select([HIGH == edge, HIGH == outside], [0.6, 0.9], 0.2)
    output = np.select([HIGH == edge, HIGH == outside], [-0.7, -0.95], 0.1)
    s = balanced(HIGH, gain=8.0, reflection=reflection, isolation=isolation,
                 output_reflection=output)
    result = figures("sparam", write_network(tmp_path / "high.txt", HIGH, s))

    k, delta = rollett(differential_two_port(8.0, 0.6, 0.05, -0.7))
    assert result["k_dm_min_hf"] == pytest.approx(k, rel=1e-6)
    assert result["delta_dm_max_hf"] == pytest.approx(delta, rel=1e-6)
    assert delta == pytest.approx(0.82, rel=1e-9)
    assert result["s11_mag_max_hf"] == pytest.approx(0.6, rel=1e-9)
    assert result["s22_dm_mag_max_hf"] == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("where, low_k, high_k", [
    (59.75e9, 1.4, k_balanced(8.0, 0.2, 0.01)),
    (60.25e9, k_balanced(8.0, 0.2, 0.01), 1.4),
])
def test_high_band_starts_at_60(figures, tmp_path, where, low_k, high_k):
    isolation = np.where(HIGH == where, 0.05, 0.01)
    s = balanced(HIGH, gain=8.0, isolation=isolation)
    result = figures("sparam", write_network(tmp_path / "split.txt", HIGH, s))
    assert result["k_dm_min"] == pytest.approx(low_k, rel=1e-6)
    assert result["k_dm_min_hf"] == pytest.approx(high_k, rel=1e-6)


@pytest.mark.parametrize("peak", [24e9, 100e9])
def test_gain_peak_and_spot_gains(figures, tmp_path, peak):
    gain = np.where(HIGH == peak, 10.0, np.where(HIGH == 48e9, 0.5, 2.0))
    gain[HIGH == 72e9] = 0.25
    gain[HIGH == 155e9] = 20.0
    s = balanced(HIGH, gain=gain)
    result = figures("sparam", write_network(tmp_path / "peak.txt", HIGH, s))
    assert result["peak_ghz"] == pytest.approx(peak / 1e9)
    assert result["s21_48g_db"] == pytest.approx(db(0.5), abs=1e-6)
    assert result["s21_72g_db"] == pytest.approx(db(0.25), abs=1e-6)


def test_spot_gains_between_points(figures, tmp_path):
    # 48 GHz lies 8/20 of the way from 40 to 60 GHz, 72 GHz 12/40 of the
    # way from 60 to 100 GHz, and both are read linearly in dB
    gain = np.select([GRID == 40e9, GRID == 60e9, GRID == 100e9], [4.0, 1.0, 0.5], 8.0)
    s = balanced(GRID, gain=gain)
    result = figures("sparam", write_network(tmp_path / "coarse.txt", GRID, s))
    assert result["s21_48g_db"] == pytest.approx(db(4.0) + 0.4 * (db(1.0) - db(4.0)), abs=1e-6)
    assert result["s21_72g_db"] == pytest.approx(db(1.0) + 0.3 * (db(0.5) - db(1.0)), abs=1e-6)


def test_no_transmission_above_60_refused(refused, tmp_path):
    gain = np.where(HIGH >= 60e9, 1e-6, 8.0)
    s = balanced(HIGH, gain=gain, isolation=1e-3)
    error = refused("sparam", write_network(tmp_path / "deaf.txt", HIGH, s))
    assert "over the whole band from 60 to 150 GHz" in error
    assert "Rollett K is undefined" in error


# ----------------------------------------------------------------------------
# sparam: output-stage collectors
# ----------------------------------------------------------------------------

COLLECTOR_GRID = np.array([21.5, 22, 24, 26, 26.5]) * 1e9


def collectors(path, ratio, columns=("v(xdut.col3_p)", "v(xdut.col3_n)")):
    """Collector voltages in anti-phase, col3_p over col3_n equal to ratio."""
    negative = -2.0 * np.exp(1j * np.linspace(0, 3, len(COLLECTOR_GRID)))
    positive = -negative * ratio
    wrdata.write(path, "frequency", COLLECTOR_GRID, dict(zip(columns, (positive, negative))))
    return path


@pytest.mark.parametrize("edge, outside, ratio", [
    (22e9, 21.5e9, 1.2), (26e9, 26.5e9, 1 / 1.2),
])
def test_collector_imbalance(figures, tmp_path, edge, outside, ratio):
    # the worst ratio on a band edge, p or n the larger, and a worse one
    # just outside the band that must be ignored
    s = write_network(tmp_path / "chain.txt", GRID, balanced(GRID, gain=8.0))
    ratios = np.select([COLLECTOR_GRID == edge, COLLECTOR_GRID == outside], [ratio, 2.0], 1.05)
    path = collectors(tmp_path / "collectors.txt", ratios)
    result = figures("sparam", s, "--collectors", path)
    assert list(result)[5:7] == ["imbalance_db", "collector_imbalance_db"]
    assert result["collector_imbalance_db"] == pytest.approx(db(1.2), abs=1e-6)
    assert result["imbalance_db"] == pytest.approx(0, abs=1e-9)


def test_collector_record_refused(refused, tmp_path):
    s = write_network(tmp_path / "chain.txt", GRID, balanced(GRID, gain=8.0))

    missing = collectors(tmp_path / "missing.txt", 1.0, ("v(xdut.col3_p)", "v(xdut.col2_n)"))
    assert "no vector named v(xdut.col3_n)" in refused("sparam", s, "--collectors", missing)

    garbled = tmp_path / "garbled.txt"
    lines = collectors(tmp_path / "good.txt", 1.0).read_text().splitlines()
    lines[2] = lines[2].replace("e+00", "e+0O", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert "is not a finite number" in refused("sparam", s, "--collectors", garbled)

    narrow = tmp_path / "narrow.txt"
    wrdata.write(narrow, "frequency", COLLECTOR_GRID[:3],
                 {"v(xdut.col3_p)": np.ones(3, dtype=complex),
                  "v(xdut.col3_n)": -np.ones(3, dtype=complex)})
    assert "does not cover 22 to 26 GHz" in refused("sparam", s, "--collectors", narrow)

    silent = collectors(tmp_path / "silent.txt", np.array([1, 1, 0, 1, 1]))
    assert "exactly zero" in refused("sparam", s, "--collectors", silent)

    absent = tmp_path / "absent.txt"
    assert "cannot read" in refused("sparam", s, "--collectors", absent)


# ----------------------------------------------------------------------------
# sparam: refused input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("grid, message", [
    (np.array([2, 10, 22, 24, 26, 60]) * 1e9, "does not cover 1 to 60 GHz"),
    (np.array([1, 10, 22, 24, 26, 59]) * 1e9, "does not cover 1 to 60 GHz"),
    (np.array([1, 10, 22, 24, 25.9]) * 1e9, "does not cover 22 to 26 GHz"),
    (np.array([1, 21, 24, 27, 60]) * 1e9, "1 of the 3 points needed from 22 to 26 GHz"),
])
def test_band_refused(refused, tmp_path, grid, message):
    path = write_network(tmp_path / "band.txt", grid, balanced(grid, gain=8.0))
    assert message in refused("sparam", path)


def test_missing_and_wrong_vectors_refused(refused, tmp_path):
    s = balanced(GRID, gain=8.0)
    vectors = {f"S_{i + 1}_{j + 1}": s[:, i, j] for i in range(3) for j in range(3)}

    missing = dict(vectors)
    del missing["S_3_1"]
    wrdata.write(tmp_path / "missing.txt", "frequency", GRID, missing)
    assert "no vector named S_3_1" in refused("sparam", tmp_path / "missing.txt")

    real = dict(vectors, S_2_1=s[:, 1, 0].real)
    wrdata.write(tmp_path / "real.txt", "frequency", GRID, real)
    assert "S_2_1 is real" in refused("sparam", tmp_path / "real.txt")

    four = np.zeros((len(GRID), 4, 4), dtype=complex)
    four[:, :3, :3] = s
    path = write_network(tmp_path / "four.txt", GRID, four)
    assert "a 3-port is expected" in refused("sparam", path)


def test_no_transmission_refused(refused, tmp_path):
    even = balanced(GRID, gain=8.0, sign=+1.0)
    path = write_network(tmp_path / "even.txt", GRID, even)
    assert "differential S21 is exactly zero" in refused("sparam", path)

    silent = balanced(GRID, gain=1e-6, isolation=0.5)
    path = write_network(tmp_path / "silent.txt", GRID, silent)
    error = refused("sparam", path)
    assert "-120.0 dB" in error and "Rollett K is undefined" in error


def test_deaf_amplifier_at_floor(figures, tmp_path):
    # 8 forward and 1e-7 back is -121.9 dB of |S12 x S21|, so K is taken at
    # the floor and the chain is judged by its reflections.
    deaf = balanced(GRID, gain=8.0, reflection=0.2, isolation=1e-7)
    result = figures("sparam", write_network(tmp_path / "deaf.txt", GRID, deaf))
    assert result["k_dm_min"] == pytest.approx((1 - 0.04 - 0.0 + 0.0) / (2 * 1e-5), rel=1e-3)
    assert result["k_dm_min"] > 1


# ----------------------------------------------------------------------------
# stability: stages from half circuits
# ----------------------------------------------------------------------------

def half_circuit(frequency, gm, base, collector, feedback, feedback_cap=0.0):
    """Nodal Y of one half (base, collector): gm, shunts and RC feedback."""
    gm = as_array(gm, frequency)
    feedback_y = 1 / feedback + 2j * np.pi * frequency * feedback_cap
    y = np.empty((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / base + feedback_y
    y[:, 0, 1] = -feedback_y
    y[:, 1, 0] = gm - feedback_y
    y[:, 1, 1] = 1 / collector + feedback_y
    return y


def stage(frequency, gm, base, collector, feedback, cross_base, cross_collector,
          feedback_cap=0.0):
    """Four-port S (base p, base n, collector p, collector n) and the
    expected (K, delta) of each mode, taken from its half circuit."""
    half = half_circuit(frequency, gm, base, collector, feedback, feedback_cap)
    y = np.zeros((len(frequency), 4, 4), dtype=complex)
    for side in ([0, 2], [1, 3]):
        for row in range(2):
            for column in range(2):
                y[:, side[row], side[column]] = half[:, row, column]
    for first, second, resistance in ((0, 1, cross_base), (2, 3, cross_collector)):
        y[:, first, first] += 1 / resistance
        y[:, second, second] += 1 / resistance
        y[:, first, second] -= 1 / resistance
        y[:, second, first] -= 1 / resistance

    # the midpoint of a cross element is a virtual ground in the differential mode
    differential = half_circuit(frequency, gm, 1 / (1 / base + 2 / cross_base),
                                1 / (1 / collector + 2 / cross_collector), feedback, feedback_cap)
    common = half
    return s_from_y(y), rollett(s_from_y(differential)), rollett(s_from_y(common))


def expected(mode, band=slice(None)):
    k, delta = mode
    return k[band].min(), delta[band].max()


def test_ngspice_stage(figures):
    frequency = np.linspace(1e9, 151e9, 31)
    s, differential, common = stage(frequency, 0.04, 100, 300, 1000, 400, 250,
                                    feedback_cap=10e-15)
    path = CASES / "stability_stage.txt"
    table = wrdata.read(str(path), "frequency")
    assert np.allclose(table.complex("S_3_1"), s[:, 2, 0], rtol=1e-6)
    assert np.allclose(table.complex("S_4_1"), s[:, 3, 0], rtol=1e-6, atol=1e-9)

    result = figures("stability", path)
    high = (frequency >= 60e9) & (frequency <= 150e9)
    for suffix, band in (("", frequency <= 60e9), ("_hf", high)):
        k_dm, delta_dm = expected(differential, band)
        k_cm, delta_cm = expected(common, band)
        assert result[f"k_dm_min{suffix}"] == pytest.approx(k_dm, rel=1e-5)
        assert result[f"delta_dm_max{suffix}"] == pytest.approx(delta_dm, rel=1e-5)
        assert result[f"k_cm_min{suffix}"] == pytest.approx(k_cm, rel=1e-5)
        assert result[f"delta_cm_max{suffix}"] == pytest.approx(delta_cm, rel=1e-5)
        assert result[f"k_dm_min{suffix}_stage"] == result[f"k_dm_min{suffix}"]
        assert result[f"delta_cm_max{suffix}_stage"] == result[f"delta_cm_max{suffix}"]
        assert abs(k_dm - k_cm) > 0.5


def test_ngspice_balun_common_mode_refused(refused):
    error = refused("stability", CASES / "stability_stage.txt",
                    CASES / "stability_balun.txt")
    assert "stability_balun.txt common mode" in error
    assert "Rollett K is undefined" in error


def test_ideal_balun_common_mode_refused(refused, tmp_path):
    # Each base drives both collectors equally and in anti-phase, so only
    # the differential mode is transmitted, in both directions.
    a, r = 0.6, 0.1
    s = np.zeros((len(GRID), 4, 4), dtype=complex)
    for port in range(4):
        s[:, port, port] = r
    for base, collector, sign in ((0, 2, 1), (0, 3, -1), (1, 2, -1), (1, 3, 1)):
        s[:, collector, base] = sign * a / 2
        s[:, base, collector] = sign * a / 20
    error = refused("stability", write_network(tmp_path / "ideal.txt", GRID, s))
    assert "common mode: |S21| is at most zero" in error


def test_worst_stage_first_or_last(figures, tmp_path):
    # input: the lower differential K, output: the lower common-mode K
    first = stage(GRID, 0.05, 100, 300, 1000, 3000, 3000)
    second = stage(GRID, 0.08, 100, 300, 500, 100, 100)
    input_path = write_network(tmp_path / "stability_input.txt", GRID, first[0])
    output_path = write_network(tmp_path / "stability_output.txt", GRID, second[0])
    assert expected(first[1])[0] < expected(second[1])[0]
    assert expected(first[2])[0] > expected(second[2])[0]
    assert expected(first[1])[1] != expected(second[1])[1]

    forward = figures("stability", input_path, output_path)
    backward = figures("stability", output_path, input_path)
    assert forward == backward

    # both stages are flat, so 60 to 150 GHz gives the same figures
    for stage_name, modes in (("input", first), ("output", second)):
        k_dm, delta_dm = expected(modes[1])
        k_cm, delta_cm = expected(modes[2])
        for suffix in ("", "_hf"):
            assert forward[f"k_dm_min{suffix}_{stage_name}"] == pytest.approx(k_dm, rel=1e-5)
            assert forward[f"delta_dm_max{suffix}_{stage_name}"] == pytest.approx(delta_dm,
                                                                                  rel=1e-5)
            assert forward[f"k_cm_min{suffix}_{stage_name}"] == pytest.approx(k_cm, rel=1e-5)
            assert forward[f"delta_cm_max{suffix}_{stage_name}"] == pytest.approx(delta_cm,
                                                                                  rel=1e-5)

    for suffix in ("", "_hf"):
        assert forward[f"k_dm_min{suffix}"] == forward[f"k_dm_min{suffix}_input"]
        assert forward[f"k_cm_min{suffix}"] == forward[f"k_cm_min{suffix}_output"]
        assert forward[f"delta_dm_max{suffix}"] == max(forward[f"delta_dm_max{suffix}_input"],
                                                       forward[f"delta_dm_max{suffix}_output"])
        assert forward[f"delta_cm_max{suffix}"] == max(forward[f"delta_cm_max{suffix}_input"],
                                                       forward[f"delta_cm_max{suffix}_output"])


@pytest.mark.parametrize("edge", [1e9, 60e9])
def test_stage_band_edges(figures, tmp_path, edge):
    # the strongest gm, so the lowest K, sits on a band edge, and a still
    # stronger one just outside the band must be ignored
    outside = 0.5e9 if edge == 1e9 else 65e9
    gm = np.where(WIDE == edge, 0.2, np.where(WIDE == outside, 0.5, 0.05))
    s, differential, common = stage(WIDE, gm, 100, 300, 1000, 400, 250)
    result = figures("stability", write_network(tmp_path / "edge.txt", WIDE, s))
    inside = (WIDE >= 1e9) & (WIDE <= 60e9)
    at_edge = WIDE == edge
    assert result["k_dm_min"] == pytest.approx(differential[0][at_edge][0], rel=1e-5)
    assert result["k_dm_min"] == pytest.approx(differential[0][inside].min(), rel=1e-5)
    assert result["k_cm_min"] == pytest.approx(common[0][at_edge][0], rel=1e-5)
    assert result["delta_cm_max"] == pytest.approx(common[1][inside].max(), rel=1e-5)
    assert result["k_dm_min"] > differential[0].min()


@pytest.mark.parametrize("edge, outside", [(60e9, 59.75e9), (150e9, 155e9)])
def test_stage_high_band_edges(figures, tmp_path, edge, outside):
    # the strongest gm on an edge of 60 to 150 GHz, and a still stronger one
    # just outside it, which only the 1 to 60 GHz figures may see
    gm = np.select([HIGH == edge, HIGH == outside], [0.2, 0.5], 0.05)
    s, differential, common = stage(HIGH, gm, 100, 300, 1000, 400, 250)
    result = figures("stability", write_network(tmp_path / "stability_gain.txt", HIGH, s))
    at_edge = HIGH == edge
    high = (HIGH >= 60e9) & (HIGH <= 150e9)
    low = HIGH <= 60e9
    assert result["k_dm_min_hf"] == pytest.approx(differential[0][at_edge][0], rel=1e-5)
    assert result["k_cm_min_hf"] == pytest.approx(common[0][at_edge][0], rel=1e-5)
    assert result["delta_dm_max_hf"] == pytest.approx(differential[1][high].max(), rel=1e-5)
    assert result["delta_cm_max_hf"] == pytest.approx(common[1][high].max(), rel=1e-5)
    assert result["k_dm_min_hf_gain"] == result["k_dm_min_hf"]
    assert result["k_cm_min_hf_gain"] == result["k_cm_min_hf"]
    assert result["k_dm_min"] == pytest.approx(differential[0][low].min(), rel=1e-5)
    assert result["k_dm_min_hf"] > differential[0].min()


def test_stage_common_mode_silent_above_60_refused(refused, tmp_path):
    # Below 60 GHz each base also drives both collectors in phase, which
    # the common mode transmits. Above it only the differential path is left.
    a, c, r = 0.6, np.where(HIGH < 60e9, 0.2, 0.0), 0.1
    s = np.zeros((len(HIGH), 4, 4), dtype=complex)
    for port in range(4):
        s[:, port, port] = r
    for base, collector, sign in ((0, 2, 1), (0, 3, -1), (1, 2, -1), (1, 3, 1)):
        s[:, collector, base] = sign * a / 2 + c
        s[:, base, collector] = sign * a / 20 + c / 10
    error = refused("stability", write_network(tmp_path / "split.txt", HIGH, s))
    assert "common mode: |S21| is at most zero" in error
    assert "from 60 to 150 GHz" in error


def test_stage_port_order(figures, tmp_path):
    s = stage(GRID, 0.08, 100, 300, 500, 300, 250)[0]
    right = figures("stability", write_network(tmp_path / "right.txt", GRID, s))

    # Collector pair first swaps S12 and S21 of each mode, to which K and
    # delta are blind, so the figures stay.
    pairs = s[:, [2, 3, 0, 1]][:, :, [2, 3, 0, 1]]
    turned = figures("stability", write_network(tmp_path / "turned.txt", GRID, pairs))
    assert turned["k_dm_min_turned"] == pytest.approx(right["k_dm_min_right"], rel=1e-6)
    assert turned["k_cm_min_turned"] == pytest.approx(right["k_cm_min_right"], rel=1e-6)

    # A file in the order base p, collector p, base n, collector n pairs the
    # wrong ports and must not give the same answer.
    interleaved = s[:, [0, 2, 1, 3]][:, :, [0, 2, 1, 3]]
    wrong = figures("stability",
                    write_network(tmp_path / "wrong.txt", GRID, interleaved))
    assert wrong["k_dm_min"] != pytest.approx(right["k_dm_min"], rel=1e-3)


def test_stage_names_and_refusals(refused, tmp_path):
    s = stage(GRID, 0.08, 100, 300, 500, 300, 250)[0]
    first = write_network(tmp_path / "stability_gain.txt", GRID, s)
    (tmp_path / "other").mkdir()
    second = write_network(tmp_path / "other" / "stability_gain.txt", GRID, s)
    assert "second file for stage 'gain'" in refused("stability", first, second)

    odd = write_network(tmp_path / "stability-gain.txt", GRID, s)
    assert "cannot name a figure" in refused("stability", odd)

    short = write_network(tmp_path / "short.txt", GRID[GRID <= 40e9], s[GRID <= 40e9])
    assert "does not cover 1 to 60 GHz" in refused("stability", first, short)

    three = write_network(tmp_path / "three.txt", GRID, s[:, :3, :3])
    assert "no vector named S_1_4" in refused("stability", three)


@pytest.mark.parametrize("edge", [22e9, 26e9])
def test_in_band_spread(figures, tmp_path, edge):
    # the out-of-band peak at 100 GHz must not count
    gain = np.where(HIGH == edge, 4.0, 2.0)
    gain[HIGH == 100e9] = 30.0
    s = balanced(HIGH, gain=gain)
    result = figures("sparam", write_network(tmp_path / "spread.txt", HIGH, s))
    assert result["s21_spread_db"] == pytest.approx(db(2.0), abs=1e-6)
    assert result["s21_min_db"] == pytest.approx(db(2.0), abs=1e-6)
