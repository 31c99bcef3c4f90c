# ----------------------------------------------------------------------------
# sweep_table.py: figures and tables of the compression sweep
# ----------------------------------------------------------------------------
"""Per-level figures of benches/sweep.sp, and the CSV tables built on them."""

import argparse
import csv
import glob
import math
import os
import re
import sys
from pathlib import Path

# One core per run. The BLAS pools are sized when numpy loads.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, tone, wrdata  # noqa: E402

# ----------------------------------------------------------------------------
# Bench and table
# ----------------------------------------------------------------------------

FREQUENCY   = 24e9
SOURCE      = 50.0
LOAD        = 100.0
COLUMNS     = ("pin_dbm", "pout_dbm", "gain_db", "supply_ma", "vce_max_v")
PER_LEVEL   = COLUMNS + ("settle_db",)

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan)$")


class TableError(Exception):
    pass


def suffix(level):
    return f"{level:g}".replace("-", "m")


# ----------------------------------------------------------------------------
# Figures of one run, as the bench's post script
# ----------------------------------------------------------------------------

def figures(levels):
    """name = number for every level, then the input P1dB over all of them."""
    records = {os.path.basename(path) for path in glob.glob(wrdata.resolve("level*"))}
    expected = {f"level{level:g}" for level in levels}
    if len(expected) != len(levels):
        raise TableError("a level is given twice")
    extra = sorted(records - expected)
    if extra:
        raise TableError(f"records not among the given levels: {' '.join(extra)}")

    measured, lines = [], []
    for level in levels:
        result = tone.measure_level(f"level{level:g}", FREQUENCY, SOURCE, LOAD, settling=True)
        measured.append(result)
        name = suffix(level)
        lines += [(f"pin_dbm_{name}", result.available_dbm),
                  (f"pout_dbm_{name}", result.output_dbm),
                  (f"gain_db_{name}", result.gain_db),
                  (f"supply_ma_{name}", sum(result.supplies_ma.values())),
                  (f"vce_max_v_{name}", tone.peak(f"vce{level:g}")),
                  (f"settle_db_{name}", result.settle_db)]

    point, small = tone.input_p1db(measured)
    unsettled = [level for level in measured if abs(level.settle_db) > tone.SETTLE_DB_MAX]
    lines += [("ip1db_dbm", point), ("gain_small_db", small),
              ("unsettled_levels", len(unsettled))]
    for name, value in lines:
        if not math.isfinite(value):
            raise TableError(f"{name} came out as {value}")
    return lines


# ----------------------------------------------------------------------------
# Table from the printed figures
# ----------------------------------------------------------------------------

def read_figures(path):
    """Every line of a post log as name = number; any other line is refused."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise TableError(f"{path}:{number}: not a figure: {line.strip()}")
        if match[1] in values:
            raise TableError(f"{path}:{number}: {match[1]} is printed twice")
        values[match[1]] = float(match[2])
    return values


def table(post_log, output):
    values = read_figures(post_log)
    suffixes = sorted({name[len("pin_dbm_"):] for name in values if name.startswith("pin_dbm_")})
    if not suffixes:
        raise TableError(f"{post_log}: no level figures")

    rows = []
    for name in suffixes:
        missing = [column for column in PER_LEVEL if f"{column}_{name}" not in values]
        if missing:
            raise TableError(f"{post_log}: level {name} has no {', '.join(missing)}")
        settle = values[f"settle_db_{name}"]
        if abs(settle) > tone.SETTLE_DB_MAX:
            raise TableError(f"{post_log}: level {name} moved {settle:+.3f} dB between the kept "
                             f"windows, at most {tone.SETTLE_DB_MAX} dB is allowed")
        rows.append([values[f"{column}_{name}"] for column in COLUMNS])
    if values.get("unsettled_levels") != 0:
        raise TableError(f"{post_log}: unsettled_levels is not 0")

    rows.sort(key=lambda row: row[0])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6f}" for value in row])
    print(f"wrote {output}, {len(rows)} levels")


# ----------------------------------------------------------------------------
# Summary of a table
# ----------------------------------------------------------------------------

def summary(path):
    """Input P1dB, compression at the top level and the saturated output power."""
    with open(path, newline="") as handle:
        rows = [{name: float(row[name]) for name in COLUMNS} for row in csv.DictReader(handle)]
    levels = [tone.Level(path, row["pin_dbm"], row["pout_dbm"]) for row in rows]
    point, small = tone.input_p1db(levels)
    top = rows[-1]

    # incremental gain between neighbouring levels, in dB per dB
    slopes = [(upper["pout_dbm"] - lower["pout_dbm"]) / (upper["pin_dbm"] - lower["pin_dbm"])
              for lower, upper in zip(rows, rows[1:])]

    # The output saturates at its largest power, unless that is the top level.
    peak = max(range(len(rows)), key=lambda index: rows[index]["pout_dbm"])
    saturated = rows[peak] if peak < len(rows) - 1 else None

    print(f"{path}")
    print(f"  ip1db_dbm        = {point:.2f}")
    print(f"  op1db_dbm        = {point + small - tone.COMPRESSION_DB:.2f}")
    print(f"  gain_small_db    = {small:.2f}")
    print(f"  top_pin_dbm      = {top['pin_dbm']:.2f}")
    print(f"  top_pout_dbm     = {top['pout_dbm']:.2f}")
    print(f"  top_compression  = {small - top['gain_db']:.2f}")
    print(f"  last_slope       = {slopes[-1]:.3f}")
    print(f"  psat_dbm         = {saturated['pout_dbm'] if saturated else math.nan:.2f}")
    print(f"  psat_pin_dbm     = {saturated['pin_dbm'] if saturated else math.nan:.2f}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweep_table.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    printed = commands.add_parser("figures", help="post script of the sweep bench")
    printed.add_argument("levels", nargs="+", type=float, help="levels of the deck, in dBm")
    written = commands.add_parser("table", help="CSV from the figures that the post printed")
    written.add_argument("post_log")
    written.add_argument("csv")
    shown = commands.add_parser("summary", help="input P1dB and saturation of CSV tables")
    shown.add_argument("tables", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "figures":
            for name, value in figures(args.levels):
                print(f"{name} = {value:.8g}")
        elif args.command == "table":
            table(args.post_log, args.csv)
        else:
            for path in args.tables:
                summary(path)
    except (TableError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"sweep_table.py {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
