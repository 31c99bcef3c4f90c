# ----------------------------------------------------------------------------
# test_views.py: Touchstone views written by tools/views.py
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import network

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "views" / "sparam.txt"
COMMAND = "signoff sim signoff/rodex.toml sparam --corner ss_hot --samples 0"

spec = importlib.util.spec_from_file_location("views", ROOT / "tools" / "views.py")
views = importlib.util.module_from_spec(spec)
spec.loader.exec_module(views)


def write_view(source, output, capsys):
    code = views.main([str(source), str(output), "--corner", "ss_hot", "--command", COMMAND])
    return code, capsys.readouterr()


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

def test_view_reads_back(tmp_path, capsys):
    output = tmp_path / "rodex_ss_hot.s3p"
    code, captured = write_view(CASE, output, capsys)
    assert code == 0, captured.err

    expected = network.read_network(str(CASE), 3)
    view = skrf.Network(str(output))
    assert view.nports == 3
    assert np.allclose(view.frequency.f, expected.frequency.f, rtol=1e-12, atol=0)
    assert np.allclose(view.f, [1e9, 22e9, 24e9, 26e9, 60e9, 150e9], rtol=1e-12, atol=0)
    assert np.max(np.abs(view.s - expected.s)) <= 1e-9
    assert np.allclose(view.z0, 50.0)

    text = output.read_text()
    assert "# Hz S RI R 50" in text
    assert "Corner ss_hot: process ss, 1.4 V supply, 125 C" in text
    assert f"Simulated by: {COMMAND}" in text
    assert "Extracted layout: input pair (rodex_input)" in text


def test_netlists_follow_config(tmp_path, capsys):
    config = tmp_path / "chain.toml"
    config.write_text(
        '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.4\ntemp = 125\n'
        '[[cell]]\nname = "rodex_input"\nlayout = "input.gds"\n'
        '[[cell]]\nname = "rodex_gain"\n')
    output = tmp_path / "rodex_ss_hot.s3p"
    code = views.main([str(CASE), str(output), "--corner", "ss_hot", "--command", COMMAND,
                       "--config", str(config)])
    assert code == 0, capsys.readouterr().err
    text = output.read_text()
    assert "!Extracted layout: input pair (rodex_input)\n" in text
    assert "!Schematic: cascode gain stage (rodex_gain)\n" in text


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def garbled(text):
    return text.replace("3.7123456789e+00", "3.71234.56789e+00", 1)


def cut_in_row(text):
    return text[: len(text) // 2]


def last_row_dropped(text):
    return "".join(text.splitlines(keepends=True)[:-1])


@pytest.mark.parametrize("damage", [garbled, cut_in_row, last_row_dropped])
def test_damaged_file_refused(tmp_path, capsys, damage):
    source = tmp_path / "sparam.txt"
    damaged = damage(CASE.read_text())
    assert damaged != CASE.read_text()
    source.write_text(damaged)
    output = tmp_path / "rodex_ss_hot.s3p"

    code, captured = write_view(source, output, capsys)
    assert code == 2
    assert str(source) in captured.err
    assert not output.exists()
