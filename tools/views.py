# ----------------------------------------------------------------------------
# views.py: Touchstone view of one sparam run
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, network  # noqa: E402

EXIT_REFUSED = 2

PORTS = ("rfin", "outp", "outn")

BLOCKS = {
    "rodex_input":  "input pair",
    "rodex_gain":   "cascode gain stage",
    "rodex_output": "cascode output stage",
    "rodex_bias":   "bias generator",
}


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not valid TOML ({error})") from None


def project_path(text):
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def read_config(path):
    """The configuration with its included files, as (corners, cells)."""
    config = load(path)
    corners = list(config.get("corner", []))
    for include in ([config["include"]] if isinstance(config.get("include"), str)
                    else config.get("include", [])):
        corners += load(project_path(include)).get("corner", [])
    return corners, config.get("cell", [])


def corner_line(corners, name, config):
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1:
        raise MeasureError(f"{config}: {len(found)} corners named '{name}', one is expected")
    corner = found[0]
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise MeasureError(f"{config}: corner {name} has no {key}")
    models = ", ".join(f"{key} {corner.get(key, 'typ')}" for key in ("res", "cap", "hbt"))
    return (f"Corner {name}: process {corner['process']}, {corner['vdd']:g} V supply, "
            f"{corner['temp']:g} C, {models}")


def netlist_lines(cells):
    # signoff simulates a cell from its layout when the layout key is given
    extracted, schematic = [], []
    for cell in cells:
        name = cell["name"]
        label = f"{BLOCKS[name]} ({name})" if name in BLOCKS else name
        (extracted if "layout" in cell else schematic).append(label)
    lines = []
    if extracted:
        lines.append("Extracted layout: " + ", ".join(extracted))
    if schematic:
        lines.append("Schematic: " + ", ".join(schematic))
    return lines


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------

def view(sparam, corner, config, command):
    chain = network.read_network(str(sparam), len(PORTS))

    # a file cut at a row boundary still reads, so its span is checked
    network.band_mask(chain, network.SWEEP_BAND)

    corners, cells = read_config(config)
    ports = ", ".join(f"{index} {name}" for index, name in enumerate(PORTS, 1))
    comments = [
        "Rodex 24 GHz differential LNA, S-parameters of the whole amplifier",
        f"Ports: {ports}, each {network.PORT_IMPEDANCE:g} ohm to ground",
        corner_line(corners, corner, config),
        *netlist_lines(cells),
        f"Simulated by: {command}",
        f"Written by: tools/views.py from {sparam}",
    ]
    chain.name = f"rodex_{corner}"
    chain.comments = "\n".join(comments)
    return chain


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="tools/views.py", description="Write a 3-port Touchstone file from a sparam run.")
    parser.add_argument("sparam", type=Path, help="sparam.txt of the run")
    parser.add_argument("output", type=Path, help="Touchstone file (.s3p)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--command", required=True, help="command that made the run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "rodex.toml")
    args = parser.parse_args(argv)

    if args.output.suffix.lower() != f".s{len(PORTS)}p":
        parser.error(f"{args.output}: a {len(PORTS)}-port file must end in .s{len(PORTS)}p")
    try:
        chain = view(args.sparam, args.corner, args.config, args.command)
    except MeasureError as error:
        print(f"views: error: {error}", file=sys.stderr)
        return EXIT_REFUSED

    args.output.parent.mkdir(parents=True, exist_ok=True)
    chain.write_touchstone(str(args.output), skrf_comment=False)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
