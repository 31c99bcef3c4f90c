# ----------------------------------------------------------------------------
# datasheet_curves.py: curves of the datasheet from corner runs
# ----------------------------------------------------------------------------
"""Writes the datasheet's curves into doc/ from the runs of `make curves`."""

import argparse
import csv
import datetime
import os
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, network, noise, wrdata  # noqa: E402

# ----------------------------------------------------------------------------
# Runs and pictures
# ----------------------------------------------------------------------------

CORNERS   = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
COLOURS   = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
             "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
RUNS      = ROOT / "build" / "signoff"
DOC       = ROOT / "doc"
NETLISTS  = "all four blocks extracted"
EXTRACTED = ("rodex_input", "rodex_gain", "rodex_output", "rodex_bias")

SIZE      = (6, 4.5)
DPI       = 100
BAND      = (22, 26)

SUPPLIES     = ("vcc1", "vcc2", "vcc3", "vccb")
CURRENT_DECK = "currents.sp"
CURRENT_DATA = "currents.txt"
CURRENT_LOG  = "currents.log"
WINDOW       = 1e-9

COMPRESSION_COLUMNS = ("pin_dbm", "pout_dbm", "gain_db", "supply_ma", "vce_max_v")


class CurveError(Exception):
    pass


def run_folder(bench, corner):
    return RUNS / f"datasheet_{bench}_{corner}"


def bench_folder(bench, corner):
    folder = run_folder(bench, corner) / "spec" / bench / corner
    if not folder.is_dir():
        raise CurveError(f"{folder.relative_to(ROOT)} is missing, run make curves")
    return folder


def check_netlists(bench, corner):
    # The titles state which blocks are extracted, so a run made with other
    # netlists is refused rather than labelled wrongly.
    cells = run_folder(bench, corner) / "cells"
    extracted = tuple(sorted(path.name for path in cells.iterdir())) if cells.is_dir() else ()
    if extracted != tuple(sorted(EXTRACTED)):
        raise CurveError(
            f"{cells.relative_to(ROOT)} holds extractions of {', '.join(extracted) or 'nothing'}, "
            f"the titles say {' and '.join(EXTRACTED)}")


def run_date(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def title(axes, first_line, date):
    axes.set_title(f"{first_line}, run {date}\n{NETLISTS}", fontsize=8)


def save(figure, name):
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# ----------------------------------------------------------------------------
# Supply record of the wake-up run
# ----------------------------------------------------------------------------

def currents():
    """Rerun the tt wake-up deck of its run folder with the supply currents written."""
    folder = bench_folder("wakeup", "tt")
    deck = (folder / "run.sp").read_text().splitlines()

    analyses = [index for index, line in enumerate(deck) if line.split()[:1] == ["tran"]]
    if len(analyses) != 1:
        raise CurveError(f"{folder / 'run.sp'}: expected one tran line, found {len(analyses)}")
    vectors = " ".join(f"i({supply})" for supply in SUPPLIES)
    deck[analyses[0] + 1:analyses[0] + 1] = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {CURRENT_DATA} {vectors}",
    ]
    (folder / CURRENT_DECK).write_text("\n".join(deck) + "\n")

    data = folder / CURRENT_DATA
    data.unlink(missing_ok=True)

    # The kit's OSDI devices are loaded by the .spiceinit that signoff
    # leaves in the run folder, which ngspice reads from HOME.
    environment = dict(os.environ, HOME=str(run_folder("wakeup", "tt") / "spice"))
    with open(folder / CURRENT_LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", CURRENT_DECK], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not data.is_file():
        raise CurveError(f"ngspice failed on {folder / CURRENT_DECK}, see {CURRENT_LOG}")
    read_currents(data)
    print(f"wrote {data.relative_to(ROOT)}")


def window_means(time, current, width):
    """Mean current over consecutive windows, from the trapezoidal charge."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    edges = np.arange(time[0], time[-1] + width / 2, width)
    means = np.diff(np.interp(edges, time, charge)) / width
    return edges[:-1] + width / 2, means


def read_currents(path):
    table = wrdata.read(str(path), "time")
    total = np.zeros(len(table))
    for supply in SUPPLIES:
        for name in (f"i({supply})", f"{supply}#branch"):
            if table.has(name):
                break
        # each source delivers current out of its + node, read as negative
        total -= table.real(name)
    return table.scale, total


# ----------------------------------------------------------------------------
# Curves from the corner runs
# ----------------------------------------------------------------------------

def sparam_curves():
    curves = {}
    for corner in CORNERS:
        check_netlists("sparam", corner)
        path = bench_folder("sparam", corner) / "sparam.txt"
        chain = network.read_network(str(path), 3)
        two_port = network.differential_output(chain)
        curves[corner] = (chain.frequency.f / 1e9,
                          20 * np.log10(np.abs(two_port.s[:, 1, 0])),
                          20 * np.log10(np.abs(chain.s[:, 0, 0])))
    return curves, run_date(path)


def plot_sparam(curves, date, high, name):
    figure, (gain, match) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (frequency, s21, s11) in curves.items():
        gain.plot(frequency, s21, color=COLOURS[corner], linewidth=1, label=corner)
        match.plot(frequency, s11, color=COLOURS[corner], linewidth=1, label=corner)

    for axes in (gain, match):
        axes.axvspan(*BAND, color="0.9")
        axes.grid(True, linewidth=0.3)
    gain.set_ylabel("S21, rfin to outp-outn (dB)", fontsize=8)
    match.set_ylabel("S11 (dB)", fontsize=8)
    match.set_xlabel("frequency (GHz)")
    match.set_xlim(1, high)
    gain.set_ylim(-60 if high > 60 else -40, 35)
    match.set_ylim(-25, 0)
    gain.axhline(14, color="0.4", linewidth=0.6, linestyle="--")
    match.axhline(-8, color="0.4", linewidth=0.6, linestyle="--")
    gain.legend(loc="lower center", fontsize=7, ncol=5)
    title(gain, "signoff sim sparam --samples 0 at five corners", date)
    save(figure, name)


def plot_noise():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        check_netlists("noise", corner)
        path = bench_folder("noise", corner) / "noise.txt"
        table = wrdata.read(str(path), "frequency")
        figure_db = noise.figure_db(table.real(noise.NOISE_VECTOR) ** 2, 50.0)
        axes.plot(table.scale / 1e9, figure_db, color=COLOURS[corner], marker="o",
                  markersize=3, linewidth=1, label=corner)

    axes.axhline(6, color="0.4", linewidth=0.6, linestyle="--")
    axes.set_xlim(*BAND)
    axes.set_ylim(2.5, 7.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure, 50 ohm source at 290 K (dB)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7, ncol=5)
    title(axes, "signoff sim noise --samples 0 at five corners", run_date(path))
    save(figure, "noise.png")


def plot_wakeup():
    check_netlists("wakeup", "tt")
    path = bench_folder("wakeup", "tt") / CURRENT_DATA
    if not path.is_file():
        raise CurveError(f"{path.relative_to(ROOT)} is missing, run datasheet_curves.py currents")
    # The supply current alternates from one time point to the next, by
    # about 12 uA in power-down and 2 uA when active, so 1 ns means are
    # drawn, as the bench's own averages are taken over time.
    time, total = window_means(*read_currents(path), WINDOW)
    time = time * 1e9

    figure, (linear, logarithmic) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    linear.plot(time, total * 1e3, color="black", linewidth=1)
    linear.set_ylabel("supply current, 1 ns mean (mA)", fontsize=8)
    if np.any(total <= 0):
        raise CurveError(f"{path.relative_to(ROOT)}: a 1 ns mean of the supply current is not positive")
    logarithmic.semilogy(time, total, color="black", linewidth=1)
    logarithmic.set_ylabel("supply current, 1 ns mean (A)", fontsize=8)
    logarithmic.set_xlabel("time (ns)")
    logarithmic.set_xlim(0, 1220)
    for axes in (linear, logarithmic):
        axes.axvline(20, color="0.4", linewidth=0.6, linestyle="--")
        axes.axvline(1020, color="0.4", linewidth=0.6, linestyle="--")
        axes.grid(True, linewidth=0.3)
    title(linear, "signoff sim wakeup --samples 0 at tt, vcc1 to vcc3 and vccb", run_date(path))
    save(figure, "wakeup.png")


def plots():
    curves, date = sparam_curves()
    plot_sparam(curves, date, 60, "sparam.png")
    plot_sparam(curves, date, 150, "sparam_150g.png")
    plot_noise()
    plot_wakeup()


# ----------------------------------------------------------------------------
# Compression curves
# ----------------------------------------------------------------------------

def read_compression(path, optional=()):
    """Rows of a compression sweep CSV as arrays, pin_dbm increasing.

    The columns in optional may be nan in every row (a model has no VCE),
    but not in some rows only.
    """
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            header = tuple(reader.fieldnames or ())
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None
    if tuple(sorted(header)) != tuple(sorted(COMPRESSION_COLUMNS)):
        raise CurveError(f"{path}: columns must be {', '.join(COMPRESSION_COLUMNS)}")
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} rows, at least 2 are needed")
    try:
        columns = {name: np.array([float(row[name]) for row in rows])
                   for name in COMPRESSION_COLUMNS}
    except (TypeError, ValueError):
        raise CurveError(f"{path}: holds an entry that is not a number") from None
    for name, values in columns.items():
        if name in optional and np.all(np.isnan(values)):
            continue
        if not np.all(np.isfinite(values)):
            raise CurveError(f"{path}: {name} holds an entry that is not finite")
    if np.any(np.diff(columns["pin_dbm"]) <= 0):
        raise CurveError(f"{path}: pin_dbm is not strictly increasing")
    return columns


def model_corner(path):
    """Corner of a model sweep CSV from its name, model_tt.csv giving tt."""
    stem = Path(path).stem
    corner = stem[len("model_"):] if stem.startswith("model_") else stem
    if corner not in CORNERS:
        raise CurveError(f"{path}: name gives no corner of {', '.join(CORNERS)} (model_CORNER.csv)")
    return corner


def plot_compression(circuit_path, model_paths, run, netlists, output):
    circuit = read_compression(circuit_path)
    models = {}
    for path in model_paths:
        corner = model_corner(path)
        if corner in models:
            raise CurveError(f"{path}: a second model sweep at {corner}")
        models[corner] = read_compression(path, optional=("vce_max_v",))

    figure, (power, gain, supply) = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    vce = supply.twinx()

    # circuit solid with markers, model dashed in its corner's colour
    pin = circuit["pin_dbm"]
    style = {"color": "black", "marker": "o", "markersize": 2.5, "linewidth": 1}
    power.plot(pin, circuit["pout_dbm"], label="circuit, tt", **style)
    gain.plot(pin, circuit["gain_db"], label="circuit, tt", **style)
    supply.plot(pin, circuit["supply_ma"], label="supply, circuit, tt", **style)
    vce.plot(pin, circuit["vce_max_v"], color="tab:purple", marker="o", markersize=2.5,
             linewidth=1, label="VCE, circuit, tt")
    for corner in CORNERS:
        if corner not in models:
            continue
        columns = models[corner]
        style = {"color": COLOURS[corner], "linestyle": "--", "linewidth": 1}
        power.plot(columns["pin_dbm"], columns["pout_dbm"], label=f"model, {corner}", **style)
        gain.plot(columns["pin_dbm"], columns["gain_db"], label=f"model, {corner}", **style)
        supply.plot(columns["pin_dbm"], columns["supply_ma"],
                    label=f"supply, model, {corner}", **style)

    power.set_ylabel("Pout into 100 ohm (dBm)", fontsize=8)
    gain.set_ylabel("gain (dB)", fontsize=8)
    supply.set_ylabel("supply current (mA)", fontsize=8)
    vce.set_ylabel("largest VCE, circuit (V)", fontsize=8, color="tab:purple")
    vce.axhline(1.5, color="tab:purple", linewidth=0.6, linestyle=":", label="VCE limit")
    supply.set_xlabel("available input power at 24 GHz (dBm)")
    for axes in (power, gain, supply):
        axes.grid(True, linewidth=0.3)
    power.legend(fontsize=6, loc="upper left", ncol=2)
    gain.legend(fontsize=6, loc="lower left", ncol=2)
    lines = supply.get_lines() + vce.get_lines()
    supply.legend(lines, [line.get_label() for line in lines], fontsize=5, loc="upper left",
                  ncol=2)
    power.set_title(f"{run}\ncircuit: {netlists}", fontsize=8)

    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"wrote {output}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_curves.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("currents")
    commands.add_parser("plots")
    compression = commands.add_parser("compression")
    compression.add_argument("circuit", help="CSV of the circuit's compression sweep")
    compression.add_argument("model", nargs="+",
                             help="CSV of the model's compression sweep at a corner, named "
                             "model_CORNER.csv")
    compression.add_argument("--run", required=True, help="the command and corner of the sweep")
    compression.add_argument("--netlists", default=NETLISTS,
                             help="which blocks the circuit sweep ran extracted")
    compression.add_argument("--out", default=str(DOC / "compression.png"))
    args = parser.parse_args(argv)

    try:
        if args.command == "currents":
            currents()
        elif args.command == "plots":
            plots()
        else:
            plot_compression(args.circuit, args.model, args.run, args.netlists, args.out)
    except (CurveError, MeasureError) as error:
        print(f"datasheet_curves.py {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
