# ----------------------------------------------------------------------------
# plot_curves.py: datasheet curves from the typical sparam and noise runs
# ----------------------------------------------------------------------------
"""Writes doc/curves.png from the tt sparam and noise runs of `make plots`."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import network, noise, wrdata  # noqa: E402

RUNS = ROOT / "build" / "signoff"
SPARAM = RUNS / "rodex.sim.sparam" / "spec" / "sparam" / "tt" / "sparam.txt"
NOISE = RUNS / "rodex.sim.noise" / "spec" / "noise" / "tt" / "noise.txt"
OUTPUT = ROOT / "doc" / "curves.png"


def main():
    chain = network.read_network(str(SPARAM), 3)
    two_port = network.differential_output(chain)
    frequency = chain.frequency.f / 1e9
    gain = 20 * np.log10(np.abs(two_port.s[:, 1, 0]))
    match = 20 * np.log10(np.abs(chain.s[:, 0, 0]))

    table = wrdata.read(str(NOISE), "frequency")
    figure_db = noise.figure_db(table.real(noise.NOISE_VECTOR) ** 2, 50.0)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100)
    top.plot(frequency, gain, label="S21, rfin to outp-outn")
    top.plot(frequency, match, label="S11")
    top.axvspan(22, 26, color="0.9")
    top.set_xlim(1, 60)
    top.set_ylim(-30, 30)
    top.set_ylabel("dB")
    top.grid(True, linewidth=0.3)
    top.legend(loc="lower right", fontsize=8)
    top.set_title("Rodex at tt, all four blocks extracted, signoff sim sparam and noise", fontsize=8)

    bottom.plot(table.scale / 1e9, figure_db, marker="o", markersize=3)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("NF (dB)")
    bottom.grid(True, linewidth=0.3)

    fig.tight_layout()
    fig.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
