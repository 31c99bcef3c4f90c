# ----------------------------------------------------------------------------
# test_model_bench.py: checks of the model bench on known inputs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure.tone import Level

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TOP = """
.subckt rodex_chain rfin outp
+ outn
* input
Xbal rfin b1 tap1 rodex_balun_in
+ lp=414p
Xinput b1 c1 rodex_input
Xgain c1 c2 rodex_gain
Xoutput c2 outp rodex_output
Xbias tap1 rodex_bias
Cw_b1a b1 gnd 5f
Cw_t1 tap1 gnd 10f
.ends rodex_chain
"""

BLOCKS = {"input": ["Xbal", "Xinput", "Xbias", "Cw_b1*", "Cw_t*"],
          "gain": ["Xgain", "Xbias", "Cw_t*"],
          "output": ["Xoutput", "Xbias", "Cw_t*"]}


# ----------------------------------------------------------------------------
# Cards of the chain against the cascade blocks
# ----------------------------------------------------------------------------

def test_every_card_in_one_block():
    bench.card_coverage(TOP, BLOCKS)


def test_card_in_no_block():
    blocks = dict(BLOCKS, gain=["Xbias", "Cw_t*"])
    with pytest.raises(bench.BenchError, match="xgain lands in no block"):
        bench.card_coverage(TOP, blocks)


def test_card_in_two_blocks():
    blocks = dict(BLOCKS, output=["Xoutput", "Xgain", "Xbias", "Cw_t*"])
    with pytest.raises(bench.BenchError, match="xgain lands in gain, output"):
        bench.card_coverage(TOP, blocks)


def test_shared_card_missing_from_a_block():
    blocks = dict(BLOCKS, output=["Xoutput", "Cw_t*"])
    with pytest.raises(bench.BenchError, match="xbias feeds every block"):
        bench.card_coverage(TOP, blocks)


def test_no_chain():
    with pytest.raises(bench.BenchError, match="no card"):
        bench.card_coverage(".subckt other a\n.ends\n", BLOCKS)


def test_project_decks_cover_the_chain():
    decks = {name: bench.deck_patterns((bench.DECKS / f"{name}.sp").read_text())
             for name in ("input", "gain", "output")}
    bench.card_coverage(bench.TOP.read_text(), decks)


# ----------------------------------------------------------------------------
# S11 and compression agreement
# ----------------------------------------------------------------------------

FREQUENCY = np.arange(1, 60.25, 0.25) * 1e9


def reflection(levels_db):
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (np.asarray(levels_db) / 20)
    s[:, 1, 0] = 5.0
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s)


@pytest.mark.parametrize("sign", [1, -1])
def test_s11_difference_in_band_only(sign):
    base = np.full(len(FREQUENCY), -12.0)
    other = base.copy()
    other[FREQUENCY == 24e9] += sign * 0.8
    other[FREQUENCY == 40e9] += 6.0
    assert bench.s11_difference(reflection(base), reflection(other)) == pytest.approx(0.8)
    assert bench.s11_difference(reflection(other), reflection(base)) == pytest.approx(0.8)


def test_s11_difference_refuses_other_grids():
    shifted = reflection(np.full(len(FREQUENCY), -12.0))
    shifted.frequency = skrf.Frequency.from_f(FREQUENCY + 0.1e9, unit="hz")
    with pytest.raises(bench.BenchError, match="different frequencies"):
        bench.s11_difference(reflection(np.full(len(FREQUENCY), -12.0)), shifted)


@pytest.mark.parametrize("order", [1, -1])
def test_compression_in_both_orders(order):
    levels = [Level("a", -40.0, -21.0), Level("b", -22.0, -3.6)][::order]
    assert bench.compression_db(levels) == pytest.approx(0.6)


# ----------------------------------------------------------------------------
# Stage tone levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_bracketed_against_the_lowest_level(order):
    # gains 10.0, 9.5 and 9.0 dB, so 1 dB is reached only at the top
    levels = [Level("a", -30.0, -20.0), Level("b", -6.0, 3.5), Level("c", -3.0, 6.0)]
    assert bench.bracketed(levels[::order])
    assert not bench.bracketed(levels[:2][::order])

    # the same compression measured against the middle level is not 1 dB
    assert not bench.bracketed(levels[1:][::order])
