# ----------------------------------------------------------------------------
# test_device_table.py: noise parameters of the one-device sweep
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("device_table", ROOT / "tools" / "device_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

FMIN = 1.25
RN   = 200.0
YOPT = complex(1 / 1000, -1 / 900)
GRID = [(g, b) for g in (5e-3, 10e-3, 20e-3, 40e-3) for b in (-20e-3, 0.0, 20e-3)]


def factor(gs, bs, fmin=FMIN, rn=RN, yopt=YOPT):
    return fmin + rn / gs * abs(complex(gs, bs) - yopt) ** 2


@pytest.mark.parametrize("order", [1, -1])
def test_noise_parameters_recovered(order):
    points = [(g, b, factor(g, b)) for g, b in GRID][::order]
    fmin, rn, yopt = table.noise_parameters(points)
    assert fmin == pytest.approx(FMIN, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)
    assert yopt.real == pytest.approx(YOPT.real, rel=1e-6)
    assert yopt.imag == pytest.approx(YOPT.imag, rel=1e-6)


def test_too_few_points_refused():
    with pytest.raises(table.TableError, match="at least 4"):
        table.noise_parameters([(g, b, factor(g, b)) for g, b in GRID[:3]])


def test_log_read_and_refused():
    inoise = math.sqrt((factor(20e-3, 0.0) - 1) * 4 * table.BOLTZMANN * table.T0 * 20e-3)
    log = ("device ie 0.25m ic_ma 0.249 ft_ghz 176.1\n"
           f"noise ie 0.25m gs 20m bs 0 inoise {inoise:.6e}\n")
    devices, noise = table.read(log)
    assert devices["0.25m"] == (0.249, 176.1)
    assert noise["0.25m"][0][2] == pytest.approx(factor(20e-3, 0.0), rel=1e-5)

    with pytest.raises(table.TableError, match="bad noise value"):
        table.read(log.replace(f"{inoise:.6e}", "nan"))
    with pytest.raises(table.TableError, match="no noise points"):
        table.read(log.splitlines()[0])
    with pytest.raises(table.TableError, match="no device points"):
        table.read("")
