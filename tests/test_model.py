# ----------------------------------------------------------------------------
# test_model.py: compiled Verilog-A model against its own card
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import fit
from measure import network
from measure import wrdata

ROOT   = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "rodex.va"
ROOT2  = np.sqrt(2)
VDD    = 1.5
EDGE   = 20.1e-9

# mismatched input with a trap at 27 GHz, two sections, a limiter far above
# the test levels
CARD = {"rin":  4.0,   "lin":  60e-12,  "lsh": 450e-12, "rsh":   30.0, "csh": 0.3e-12,
        "rtr":  20.0,  "ltr":  1e-9,    "ctr": 35e-15,  "z0":    50.0,
        "f1":   20e9,  "q1":   3.0,     "c1":  1.5,     "d1":    0.4,
        "f2":   30e9,  "q2":   6.0,     "c2":  -0.8,    "d2":    0.3,
        "vsat": 100.0, "rout": 100.0,   "iq":  20e-3,   "ileak": 3e-6, "tau": 5e-9}

# Unknown model parameters are only a warning in ngspice, which then runs
# with the default, so its warnings count as failures here.
FAILURES = ("Error", "Warning: Model issue", "unrecognized parameter",
            "simulation(s) aborted", "Simulation interrupted")


class RunError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "rodex.osdi"
    result = subprocess.run([tool("openvaf"), str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and target.exists(), result.stderr
    return target


def write_card(path, card):
    lines = [".model rodex_model rodex"]
    lines += [f"+ {name:<6} = {value:.10g}" for name, value in card.items()]
    path.write_text("\n".join(lines) + "\n")


def simulate(folder, osdi, body, card=CARD):
    """Run the model with the card and the bench lines, fail on any complaint."""
    write_card(folder / "model.card", card)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        "* Rodex model test",
        ".include model.card",
        "Nlna rfin outp outn pd vcc 0 rodex_model",
        f"Vcc  vcc  0 {VDD}",
        *body[0],
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"pre_osdi {osdi}",
        *body[1],
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    complaints = [line for line in log.splitlines()
                  if any(failure in line for failure in FAILURES)]
    if result.returncode != 0 or complaints:
        raise RunError("; ".join(complaints) or f"exit status {result.returncode}")
    return log


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

SMALL_SIGNAL = ([
    "V1   rfin 0 dc 0 ac 1 portnum 1 z0 50",
    "V2   outp 0 dc 0 ac 0 portnum 2 z0 50",
    "V3   outn 0 dc 0 ac 0 portnum 3 z0 50",
    "Vpd  pd   0 0",
], [
    "sp lin 9 8e9 40e9",
    "wrdata model_sp.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3",
])


# The input fit may leave rin, lin, rsh, rtr and ltr at zero, and leaves the
# trap open where the ladder alone follows the record.
@pytest.mark.parametrize("card", [CARD, dict(CARD, rin=0.0, lin=0.0, rsh=0.0, rtr=0.0, ltr=0.0),
                                  dict(CARD, rtr=fit.TRAP_OPEN[0] * 50.0, ltr=0.0)],
                         ids=["card", "zero elements", "open trap"])
def test_small_signal_follows_card(tmp_path, osdi, card):
    simulate(tmp_path, osdi, SMALL_SIGNAL, card)
    three_port = network.read_network(str(tmp_path / "model_sp.txt"), 3)
    frequency = three_port.f
    assert np.allclose(frequency, np.arange(8e9, 41e9, 4e9), rtol=1e-9, atol=0)

    s = 2j * np.pi * frequency
    branch = card["rsh"] + 1 / (s * card["csh"])
    ladder = card["rin"] + s * card["lin"] + 1 / (1 / (s * card["lsh"]) + 1 / branch)
    trap = card["rtr"] + s * card["ltr"] + 1 / (s * card["ctr"])
    impedance = 1 / (1 / ladder + 1 / trap)
    s11 = (impedance - 50) / (impedance + 50)
    s21 = np.zeros(len(frequency), dtype=complex)
    for index in (1, 2):
        n = 1j * frequency / CARD[f"f{index}"]
        s21 += (CARD[f"c{index}"] * n + CARD[f"d{index}"]) / (n * n + n / CARD[f"q{index}"] + 1)

    s = three_port.s
    differential = network.differential_output(three_port).s[:, 1, 0]
    assert np.all(np.abs(s[:, 0, 0] - s11) <= 1e-6 * np.abs(s11))
    assert np.all(np.abs(differential - s21) <= 1e-6 * np.abs(s21))
    assert np.all(np.abs((s[:, 1, 0] - s[:, 2, 0]) / ROOT2 - s21) <= 1e-6 * np.abs(s21))


# ----------------------------------------------------------------------------
# Power-down and wake-up
# ----------------------------------------------------------------------------

WAKE_UP = ([
    "Rs   rfin 0 50",
    "Rl   outp outn 100",
    f"Vpd  pd   0 pwl(0 {VDD} 20n {VDD} 20.1n 0)",
], [
    "tran 0.02n 120n 0 0.02n",
    "wrdata model_wake.txt -i(vcc)",
])


def test_wake_up_follows_card(tmp_path, osdi):
    simulate(tmp_path, osdi, WAKE_UP)
    table = wrdata.read(str(tmp_path / "model_wake.txt"), "time")
    time, supply = table.scale, table.real("-i(vcc)")

    held = supply[time < 20e-9]
    assert len(held) > 100
    assert np.allclose(held, CARD["ileak"], rtol=1e-6, atol=0)

    tau, settled = fit.time_constant(time, supply, EDGE)
    assert tau == pytest.approx(CARD["tau"], rel=1e-2)
    assert settled == pytest.approx(CARD["ileak"] + CARD["iq"], rel=1e-5)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_unknown_parameter_fails(tmp_path, osdi):
    misspelt = {("rinput" if name == "rin" else name): value for name, value in CARD.items()}
    with pytest.raises(RunError, match="rinput"):
        simulate(tmp_path, osdi, SMALL_SIGNAL, misspelt)


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(RunError, match="absent.osdi"):
        simulate(tmp_path, tmp_path / "absent.osdi", SMALL_SIGNAL)
