# ----------------------------------------------------------------------------
# test_measure_wrdata.py: wrdata reader, layouts and garbled input
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import cli
from measure import wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"


def text_file(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_real_and_complex_columns(tmp_path):
    path = text_file(tmp_path, (
        " frequency  S_1_1  S_1_1  inoise_spectrum\n"
        " 1.0e9   0.5  -0.25  1e-9\n"
        " 2.0e9  -0.5   0.25  2e-9\n"))
    table = wrdata.read(path, "frequency")
    assert table.scale.tolist() == [1e9, 2e9]
    assert table.complex("S_1_1").tolist() == [0.5 - 0.25j, -0.5 + 0.25j]
    assert table.real("INOISE_SPECTRUM").tolist() == [1e-9, 2e-9]
    with pytest.raises(MeasureError, match="complex"):
        table.real("S_1_1")
    with pytest.raises(MeasureError, match="real"):
        table.complex("inoise_spectrum")
    with pytest.raises(MeasureError, match="no vector named S_2_1"):
        table.complex("S_2_1")


def test_ngspice_file_reads():
    table = wrdata.read(str(CASES / "amplifier_sparam.txt"), "frequency")
    assert len(table) == 150
    assert table.scale[0] == 1e9 and table.scale[-1] == 150e9
    assert len(table.names) == 9
    assert np.iscomplexobj(table.complex("S_2_1"))


def test_writer_round_trip(tmp_path):
    path = str(tmp_path / "round.txt")
    values = np.array([1 + 2j, -3e-5 + 4e7j])
    wrdata.write(path, "frequency", [1e9, 2e9], {"S_1_1": values, "inoise_spectrum": [1.5, 2.5]})
    table = wrdata.read(path, "frequency")
    assert np.allclose(table.complex("S_1_1"), values, rtol=1e-8)
    assert np.allclose(table.real("inoise_spectrum"), [1.5, 2.5], rtol=1e-8)


@pytest.mark.parametrize("header, message", [
    ("frequency a a a", "3 adjacent columns"),
    ("frequency a b a", "two places"),
    ("frequency frequency a", "first column must be the real scale"),
    ("time a b c", "first column must be the real scale frequency, found time"),
])
def test_odd_layouts_refused(tmp_path, header, message):
    path = text_file(tmp_path, f"{header}\n1e9 1 2 3\n")
    with pytest.raises(MeasureError, match=message):
        wrdata.read(path, "frequency")


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("frequency a\n", "no data rows"),
    ("1e9 2 3\n2e9 3 4\n", "not vector names"),
    ("frequency a\n1e9 2\n2e9 3 4\n", "line 3 has 3 entries"),
    ("frequency a\n1e9 2\n2e9 3.0e-3x\n", "'3.0e-3x' is not a finite number"),
    ("frequency a\n1e9 2\n2e9 nan\n", "'nan' is not a finite number"),
    ("frequency a\n1e9 2\n2e9 -inf\n", "'-inf' is not a finite number"),
    ("frequency a\n1e9 2\n2e9 1e999\n", "'1e999' is not a finite number"),
    ("frequency a\n1e9 2\n2e9 1_0\n", "'1_0' is not a finite number"),
    ("frequency a\n2e9 2\n1e9 3\n", "not strictly increasing"),
    ("frequency a\n1e9 2\n1e9 3\n", "not strictly increasing"),
])
def test_garbled_refused(tmp_path, text, message):
    path = text_file(tmp_path, text)
    with pytest.raises(MeasureError, match=message):
        wrdata.read(path, "frequency")


def test_binary_and_missing_refused(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"frequency a\n\xff\xfe 1\n")
    with pytest.raises(MeasureError, match="not a text file"):
        wrdata.read(str(path), "frequency")
    with pytest.raises(MeasureError, match="cannot read"):
        wrdata.read(str(tmp_path / "absent.txt"), "frequency")


def test_repeated_row_dropped(tmp_path):
    path = text_file(tmp_path, "time a\n0 1\n1e-12 2\n1e-12 2\n2e-12 3\n")
    table = wrdata.read(path, "time")
    assert table.scale.tolist() == [0, 1e-12, 2e-12]
    assert table.real("a").tolist() == [1, 2, 3]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", [
    ["sparam"],
    ["stability"],
    ["noise", "--freq", "24e9"],
    ["compression", "--freq", "24e9"],
    ["tone", "--freq", "24e9"],
])
def test_missing_file_fails_every_subcommand(refused, tmp_path, command):
    absent = tmp_path / "absent.txt"
    error = refused(command[0], absent, *command[1:])
    assert "cannot read" in error and str(absent) in error


def test_garbled_file_fails_every_subcommand(refused, tmp_path):
    path = text_file(tmp_path, "frequency S_1_1 S_1_1\n1e9 0.1 zero\n")
    for argv in (["sparam", path], ["stability", path], ["noise", path, "--freq", "1e9"]):
        assert "'zero' is not a finite number" in refused(*argv)


def test_bad_option_value_exits_2(capsys, tmp_path):
    with pytest.raises(SystemExit) as stop:
        cli.main(["noise", str(CASES / "pad_noise.txt"), "--freq", "-24e9"])
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


def test_relative_path_taken_from_run_folder(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert cli.main(["noise", "pad_noise.txt", "--freq", "24e9"]) == 0
    assert capsys.readouterr().out.startswith("nf_24g_db = 6.02")


def test_module_entry_point(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES), OPENBLAS_NUM_THREADS="1")
    command = [sys.executable, "-m", "measure"]
    passed = subprocess.run(command + ["sparam", "amplifier_sparam.txt"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    names = [line.split(" = ")[0] for line in passed.stdout.splitlines()]
    assert names == ["s21_min_db", "s21_spread_db", "s11_max_db", "k_dm_min", "delta_dm_max", "imbalance_db",
                     "k_dm_min_hf", "delta_dm_max_hf", "s11_mag_max_hf", "s22_dm_mag_max_hf",
                     "peak_ghz", "s21_48g_db", "s21_72g_db"]

    failed = subprocess.run(command + ["sparam", "pad_noise.txt"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert failed.returncode == 2
    assert failed.stdout == ""
    assert "no vector named S_1_1" in failed.stderr
