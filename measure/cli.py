# ----------------------------------------------------------------------------
# cli.py: command line of the measure package
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

from . import MeasureError
from . import network
from . import noise
from . import tone

EXIT_REFUSED = 2


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' must be a positive finite number")
    return value


def figure_name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a figure name")
    return text


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(
        prog="python -m measure",
        description="Print Rodex figures as 'name = number' from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="SUBCOMMAND")

    sparam = commands.add_parser(
        "sparam", help="three-port rfin, outp, outn to gain, match, K and imbalance")
    sparam.add_argument("file")
    sparam.add_argument("--collectors", metavar="file",
                        help="AC record of the output-stage collectors, printed as "
                        "collector_imbalance_db")
    sparam.set_defaults(run=lambda args: network.sparam_figures(args.file, args.collectors))

    stability = commands.add_parser(
        "stability", help="four-port stages to differential and common-mode K")
    stability.add_argument("files", nargs="+", metavar="file")
    stability.set_defaults(run=lambda args: network.stability_figures(args.files))

    spot = commands.add_parser("noise", help="noise figure from .noise with a noiseless source")
    spot.add_argument("file")
    spot.add_argument("--freq", type=positive, required=True, help="frequency in Hz")
    spot.add_argument("--rs", type=positive, default=50.0, help="source resistance in ohm (50)")
    spot.add_argument("--name", type=figure_name, default="nf_24g_db",
                      help="figure name (nf_24g_db)")
    spot.set_defaults(run=lambda args: noise.noise_figures(
        args.file, args.rs, args.freq, args.name))

    compression = commands.add_parser(
        "compression", help="input P1dB, settling and supply currents from one file per level")
    compression.add_argument("files", nargs="+", metavar="file")
    _tone_options(compression)
    compression.add_argument("--peak", metavar="file",
                             help="record whose largest value is printed as vce_peak_v")
    compression.add_argument("--harmonic", metavar="file",
                             help="level whose output third harmonic against its fundamental "
                             "is printed as h3_dbc")
    compression.add_argument("--supply-ratio", nargs=2, metavar=("loaded", "quiescent"),
                             help="levels whose total supply currents are printed as "
                             "supply_ratio, loaded over quiescent")
    compression.add_argument("--valley", metavar="file",
                             help="record whose smallest value is printed as vce_ce_min_v")
    compression.add_argument("--swing", metavar="file",
                             help="degeneration voltages STAGE_p and STAGE_n, whose tone over "
                             "DC is printed for the worse side as swing_ratio_STAGE")
    compression.set_defaults(run=lambda args: tone.compression_figures(
        args.files, args.freq, args.rs, args.load, args.source_column, args.output_column,
        args.peak, args.harmonic, args.supply_ratio, args.swing, args.valley))

    single = commands.add_parser("tone", help="transducer gain of one record")
    single.add_argument("file")
    _tone_options(single)
    single.add_argument("--name", type=figure_name, default="gain_db",
                        help="figure name (gain_db)")
    single.set_defaults(run=lambda args: tone.tone_figures(
        args.file, args.freq, args.rs, args.load, args.source_column, args.output_column,
        args.name))
    return parser


def _tone_options(command):
    command.add_argument("--freq", type=positive, required=True, help="tone frequency in Hz")
    command.add_argument("--rs", type=positive, default=50.0,
                         help="source resistance in ohm (50)")
    command.add_argument("--load", type=positive, default=100.0,
                         help="differential load in ohm (100)")
    command.add_argument("--source-column", default=tone.SOURCE_COLUMN,
                         help=f"source EMF vector ({tone.SOURCE_COLUMN})")
    command.add_argument("--output-column", default=None,
                         help="differential output vector (" + " or ".join(tone.OUTPUT_COLUMNS)
                         + ")")


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = args.run(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}, nothing is printed")
    except MeasureError as error:
        print(f"measure {args.command}: error: {error}", file=sys.stderr)
        return EXIT_REFUSED

    for name, value in figures:
        print(f"{name} = {value:.8g}")
    return 0
