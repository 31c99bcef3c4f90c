# ----------------------------------------------------------------------------
# model.py: block runs, model fit and model check at one corner
# ----------------------------------------------------------------------------
"""Builds the card of model/rodex.va from block runs and checks it.

Runs as the signoff command bench 'model' in $SIGNOFF_DIR, with the cells
of $SIGNOFF_NETLIST, and prints its figures as 'name = number'.
"""

import argparse
import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, fit, network, tone, wrdata  # noqa: E402

DECKS      = ROOT / "benches" / "model"
SOURCE     = ROOT / "model" / "rodex.va"
TOP        = ROOT / "circuit" / "rodex.sp"
FREQUENCY  = 24e9
BAND       = (22e9, 26e9)
EDGE       = 20.1e-9
LOAD       = 100.0

# Levels of the cascode-stage tone runs, dBm available from 100 ohm. The
# lowest is small-signal. The high levels run only where none of the others
# is compressed by 1 dB, because each level costs about a minute.
STAGE_LEVELS      = (-30, -15, -12, -9, -6, -3)
STAGE_LEVELS_HIGH = (0, 3)

# Stage units of Iref / 4, the reference's 0.25 mA at 1 mA: input pair,
# gain stage, output stage
UNITS = {"input": 24, "gain": 24, "output": 30}
SUPPLIES = {"input": "vcc1", "gain": "vcc2", "output": "vcc3"}

# Cards that every cascade block carries: the bias generator and the
# estimates on its lines
SHARED_CARDS = ("xbias", "cw_t*", "cw_k*", "cw_fed")

# Whole-chain tone levels of the compression check, dBm available
CHECK_LEVELS = (-40, -22)


class BenchError(Exception):
    """A run or a fit that gives no trustworthy figure."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def chain_card_lines(text):
    """Cards of rodex_chain, each with its continuation lines."""
    cards, inside = [], False
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt rodex_chain"):
            inside = True
        elif inside and lowered.startswith(".ends"):
            break
        elif inside and line.startswith("+"):
            # the subcircuit's own port list continues before the first card
            if cards:
                cards[-1].append(line)
        elif inside and not line.startswith("*") and line.strip():
            cards.append([line])
    return cards


def deck_patterns(text):
    return [pattern for line in text.splitlines() if line.startswith("*@chain")
            for pattern in line.split()[1:]]


def card_coverage(top_text, block_patterns):
    """Refuse a card of rodex_chain that lands in no cascade block or in two.

    The bias generator and its line estimates feed every block, so each of
    them must land in every block instead.
    """
    names = [card[0].split()[0].lower() for card in chain_card_lines(top_text)]
    if not names:
        raise BenchError("no card of rodex_chain found")
    faults = []
    for name in names:
        blocks = [block for block, patterns in block_patterns.items()
                  if any(fnmatch.fnmatch(name, pattern.lower()) for pattern in patterns)]
        shared = any(fnmatch.fnmatch(name, pattern) for pattern in SHARED_CARDS)
        if shared and len(blocks) != len(block_patterns):
            faults.append(f"{name} feeds every block but lands in {', '.join(blocks) or 'none'}")
        elif not shared and len(blocks) != 1:
            faults.append(f"{name} lands in {', '.join(blocks) or 'no block'}")
    if faults:
        raise BenchError("cards of rodex_chain and the cascade blocks disagree: "
                         + "; ".join(faults))


def chain_cards(patterns):
    """Cards of rodex_chain in circuit/rodex.sp whose names match."""
    cards, inside = [], False
    for line in TOP.read_text().splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt rodex_chain"):
            inside = True
        elif inside and lowered.startswith(".ends"):
            break
        elif inside and line.startswith("+") and cards:
            if cards[-1] is not None:
                cards[-1].append(line)
        elif inside and not line.startswith("*") and line.strip():
            name = line.split()[0].lower()
            keep = any(fnmatch.fnmatch(name, pattern.lower()) for pattern in patterns)
            cards.append([line] if keep else None)
    selected = [card for card in cards if card is not None]
    for pattern in patterns:
        if not any(fnmatch.fnmatch(card[0].split()[0].lower(), pattern.lower())
                   for card in selected):
            raise BenchError(f"{TOP}: no card of rodex_chain matches {pattern}")
    return [line for card in selected for line in card]


def write_deck(name, run, values):
    lines = []
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    for line in text.splitlines():
        if line.startswith("*@chain"):
            lines += chain_cards(line.split()[1:])
        else:
            lines.append(line)
    leftover = re.search(r"@[A-Z]+@", "\n".join(lines))
    if leftover:
        raise BenchError(f"{name}.sp: {leftover[0]} is not filled in")
    path = run / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def ngspice(deck, run):
    """Run one deck, return the figures that it echoes."""
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log = run / f"{deck.stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # ngspice only warns of an unknown card parameter and runs on its default
    failed = [line for line in text.splitlines()
              if line.startswith("Error") or "simulation(s) aborted" in line
              or "Simulation interrupted" in line or "unrecognized parameter" in line]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name}: {detail} (log in {log})")

    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        figures[match[1]] = float(match[2])
    return figures


def figure(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck}: printed no {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def two_port(path, references):
    table = network.read_network(str(path), len(references))
    block = table.copy()
    block.z0 = np.array(references, dtype=complex)
    return block


def block_runs(run, values):
    currents, records = {}, {}
    for name in ("input", "gain", "output"):
        printed = ngspice(write_deck(name, run, values), run)
        currents[name] = figure(printed, "stage_ma", name) * 1e-3
        table = wrdata.read(str(run / f"{name}_wake.txt"), "time")
        records[name] = (table.scale, table.real(f"-i({SUPPLIES[name]})"))

    input_block = two_port(run / "input_sp.txt", (50, 100))
    gain_block = two_port(run / "gain_sp.txt", (100, 100))
    output_block = network.differential_port(two_port(run / "output_sp.txt", (100, 50, 50)),
                                             (1, 2), 0)
    blocks = fit.cascade([input_block, gain_block, output_block])

    printed = ngspice(write_deck("bias", run, values), run)
    bias = figure(printed, "bias_ma", "bias") * 1e-3
    leak = figure(printed, "leak_ua", "bias") * 1e-6
    return blocks, currents, records, bias, leak


def stage_levels(folder, values, levels):
    ngspice(write_deck("tone", folder, dict(values, LEVELS=" ".join(map(str, levels)))), folder)
    return [tone.measure_level(str(folder / f"tone{level}"), FREQUENCY, LOAD, LOAD,
                               source_column="v(src_p)-v(src_n)",
                               output_column="v(outp)-v(outn)", settling=True)
            for level in levels]


def bracketed(levels):
    """Whether a level is compressed by 1 dB against the lowest one."""
    small = min(levels, key=lambda level: level.available_dbm).gain_db
    return any(small - level.gain_db >= tone.COMPRESSION_DB for level in levels)


def stage_tones(run, values):
    """Output power at 1 dB compression of the cascode stages, and the
    extra supply current against the output EMF at that drive."""
    levels = stage_levels(run, values, STAGE_LEVELS)
    if not bracketed(levels):
        levels += stage_levels(run_folder(run, "tone_high", (".spiceinit",)), values,
                               STAGE_LEVELS_HIGH)
    tone.check_settled(levels)

    return fit.stage_limiter(levels, LOAD, ("vcc2", "vcc3"))


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

def model_card(path, values, corner):
    lines = [f"* Rodex model card at {corner}, written by benches/model.py from the",
             "* block runs of that corner (signoff sim signoff/rodex.toml model)",
             ".model rodex_model rodex"]
    for key, value in values.items():
        lines.append(f"+ {key:<7} = {value:.10g}")
    path.write_text("\n".join(lines) + "\n")


def card_values(blocks, currents, records, bias, leak, limiter):
    frequency = blocks.f
    inlet = fit.fit_input(frequency, blocks.s[:, 0, 0], 50.0, BAND)
    sections = fit.fit_transfer(frequency, blocks.s[:, 1, 0])
    if len(sections) > fit.SECTIONS:
        raise BenchError(f"{len(sections)} sections fitted, the model has {fit.SECTIONS}")

    total = sum(currents.values())
    weighted = 0.0
    for name, (time, values) in records.items():
        tau, _ = fit.time_constant(time, values, EDGE)
        weighted += tau * currents[name]

    output_dbm, drive = limiter
    card = {"rin": inlet.resistance, "lin": inlet.inductance, "lsh": inlet.shunt_inductance,
            "rsh": inlet.shunt_resistance, "csh": inlet.shunt_capacitance,
            "rtr": inlet.trap_resistance, "ltr": inlet.trap_inductance,
            "ctr": inlet.trap_capacitance, "z0": 50.0}
    for index in range(fit.SECTIONS):
        section = sections[index] if index < len(sections) else None
        card[f"f{index + 1}"] = section.frequency if section else FREQUENCY
        card[f"q{index + 1}"] = section.quality if section else 1.0
        card[f"c{index + 1}"] = section.slope if section else 0.0
        card[f"d{index + 1}"] = section.level if section else 0.0
    card.update({"vsat": fit.limiter_voltage(output_dbm, LOAD), "rout": LOAD,
                 "iq": total + bias, "kdrive": drive, "ileak": leak,
                 "tau": weighted / total})
    return card, sections


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def compile_model(run):
    target = run / "rodex.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {SOURCE}: {result.stderr.strip()[-400:]}")
    return target


def spot(two_port_network, row, column, frequency=FREQUENCY):
    level = 20 * np.log10(np.abs(two_port_network.s[:, row, column]))
    return network.spot_decibel(two_port_network.f, level, frequency)


def model_tones(folder, levels, settling=False):
    return [tone.measure_level(str(folder / f"model_tone{level:g}"), FREQUENCY, 50.0, LOAD,
                               settling=settling, supply_columns=("i(vcc)",))
            for level in levels]


def run_folder(run, name, items=("model.card", "rodex.osdi", ".spiceinit")):
    """Own folder for a further run, so the records before it stay as they were."""
    folder = run / name
    folder.mkdir(exist_ok=True)
    for item in items:
        shutil.copy(run / item, folder / item)
    return folder


def s11_difference(model, chain, band=BAND):
    """Greatest difference of the two S11 in dB over the band."""
    if model.f.shape != chain.f.shape or np.any(np.abs(model.f - chain.f) > 1.0):
        raise BenchError("the model and the chain were swept on different frequencies")
    mask = network.band_mask(model, band)
    level = [20 * np.log10(np.abs(item.s[mask, 0, 0])) for item in (model, chain)]
    return float(np.max(np.abs(level[0] - level[1])))


def compression_db(levels):
    """Gain at the lowest level less the gain at the highest."""
    ordered = sorted(levels, key=lambda level: level.available_dbm)
    return ordered[0].gain_db - ordered[-1].gain_db


def model_levels(predicted):
    """Tone levels for the model around its predicted input P1dB."""
    steps = (-30, -6, -3, -1.5, 0, 1.5, 3)
    return [round(predicted + step, 1) for step in steps]


# ----------------------------------------------------------------------------
# Compression sweep
# ----------------------------------------------------------------------------

def compression_sweep(run, values, model_p1db, target):
    """Tone sweep of the compiled model, written as a CSV of the sweep's columns.

    The levels go from -40 dBm in 1 dB steps to 3 dB past the model's input
    P1dB. Each level keeps 5 to 7 ns as two windows, as the circuit's sweep
    does, and the later one gives the figures. The model has no HBT, so
    vce_max_v is written as nan.
    """
    folder = run_folder(run, "sweep")
    levels = list(range(-40, math.ceil(model_p1db + 3) + 1))
    values = dict(values, LEVELS=" ".join(str(level) for level in levels))
    ngspice(write_deck("model_tran", folder, values), folder)

    rows = model_tones(folder, levels, settling=True)
    tone.check_settled(rows)

    point, _ = tone.input_p1db(rows)
    if rows[-1].available_dbm < point + 3:
        raise BenchError(f"sweep ends at {rows[-1].available_dbm:.4g} dBm, short of 3 dB "
                         f"past its input P1dB of {point:.4g} dBm")

    lines = ["pin_dbm,pout_dbm,gain_db,supply_ma,vce_max_v"]
    for row in rows:
        lines.append(f"{row.available_dbm:.6f},{row.output_dbm:.6f},{row.gain_db:.6f},"
                     f"{row.supplies_ma['vcc']:.6f},nan")
    target = Path(target)
    target = target if target.is_absolute() else run / target
    target.write_text("\n".join(lines) + "\n")
    return point


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def reference_current(temperature):
    # the PTAT reference of benches/supplies.inc
    return 1e-3 * (temperature + 273.15) / 300.15


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", metavar="CSV",
                        help="also sweep the model from -40 dBm to 3 dB past compression")
    args = parser.parse_args(argv)

    settings = environment()
    run = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    temperature = float(settings["SIGNOFF_TEMP"])
    values = {"ROOT": str(ROOT), "HEADER": settings["SIGNOFF_HEADER"],
              "NETLIST": settings["SIGNOFF_NETLIST"], "VDD": f"{vdd:g}"}
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, run / ".spiceinit")
    card_coverage(TOP.read_text(), {name: deck_patterns((DECKS / f"{name}.sp").read_text())
                                    for name in ("input", "gain", "output")})

    # blocks, limiter and card
    blocks, currents, records, bias, leak = block_runs(run, values)

    # The stage currents are printed ahead of the fit, so that a fit which
    # fails still leaves them in the log.
    reference = reference_current(temperature)
    for name, current in currents.items():
        print(f"current_ratio_{name} = {current / (UNITS[name] * reference / 4):.6g}", flush=True)

    limiter = stage_tones(run, values)
    card, sections = card_values(blocks, currents, records, bias, leak, limiter)
    model_card(run / "model.card", card, settings["SIGNOFF_CORNER"])
    compile_model(run)

    # model runs
    printed = ngspice(write_deck("model_sp", run, values), run)
    supply = figure(printed, "supply_ma", "model_sp")
    model = network.differential_output(network.read_network(str(run / "model_sp.txt"), 3))
    model_gain = spot(model, 1, 0)
    predicted = limiter[0] - model_gain + tone.COMPRESSION_DB
    levels = model_levels(predicted)
    values["LEVELS"] = " ".join(f"{level:g}" for level in levels)
    ngspice(write_deck("model_tran", run, values), run)
    model_p1db, _ = tone.input_p1db(model_tones(run, levels))
    wake = wrdata.read(str(run / "model_wake"), "time")
    model_tau, _ = fit.time_constant(wake.scale, wake.real("-i(vcc)"), EDGE)

    # whole chain, used by no fit
    ngspice(write_deck("chain", run, values), run)
    chain = network.differential_output(network.read_network(str(run / "chain_sp.txt"), 3))
    circuit_gain = spot(chain, 1, 0)

    # gain compression of the model and of whole-chain tones, used by no fit
    check = dict(values, LEVELS=" ".join(str(level) for level in CHECK_LEVELS))
    ngspice(write_deck("chain_tone", run, check), run)
    chain_tones = [tone.measure_level(str(run / f"chain_tone{level}"), FREQUENCY, 50.0, LOAD,
                                      settling=True, supply_columns=())
                   for level in CHECK_LEVELS]
    tone.check_settled(chain_tones)
    folder = run_folder(run, "check")
    ngspice(write_deck("model_tran", folder, check), folder)
    model_compression = compression_db(model_tones(folder, CHECK_LEVELS))
    circuit_compression = compression_db(chain_tones)

    report = {
        "agree_db": abs(model_gain - circuit_gain),
        "model_gain_db": model_gain,
        "circuit_gain_db": circuit_gain,
        "blocks_gain_db": spot(blocks, 1, 0),
        "model_s11_db": spot(model, 0, 0),
        "circuit_s11_db": spot(chain, 0, 0),
        "s11_agree_db": s11_difference(model, chain),
        "blocks_s11_agree_db": s11_difference(model, blocks),
        "compression_agree_db": abs(model_compression - circuit_compression),
        "model_compression_db": model_compression,
        "circuit_compression_db": circuit_compression,
        "model_ip1db_dbm": model_p1db,
        "stage_op1db_dbm": limiter[0],
        "model_supply_ma": supply,
        "model_wake_tau_ns": model_tau * 1e9,
        "card_tau_ns": card["tau"] * 1e9,
        "transfer_fit_error": fit.fit_error(sections, blocks.f, blocks.s[:, 1, 0]),
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}")

    if args.sweep:
        swept = compression_sweep(run, values, model_p1db, args.sweep)
        print(f"sweep_ip1db_dbm = {swept:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
