# Rodex

Rodex is a 24 GHz differential low-noise amplifier hard macro on IHP SG13G2
for the receive channel of an automotive radar chip. A single-ended 50 ohm
input is turned differential by an input balun whose two secondaries drive
the bases and the emitters of the input pair in anti-phase (dual-coupling
gm-boosting, after "A 94 GHz CMOS LNA utilizing dual-coupling gm-boosting
technique", section 1.1). Two transformer-coupled cascode stages follow, and
the output balun drives 100 ohm differential. A bias generator mirrors a
1 mA PTAT reference into every stage, and a power-down pin gates the whole
amplifier with a defined wake-up.

## 1 Block diagram

The four transformers are coupled-inductor models outside the drawn core.
The core holds the four leaf blocks.

```
rfin ─ input balun ─┬─ bases ─────┐
 50 Ω   P : G, S    └─ emitters ──┴─ input pair ─ interstage A ─ gain stage ─ interstage B ─ output stage ─ output balun ─ outp/outn
                       (crossed)     (CE, neutralised)           (cascode)                  (cascode)                     100 Ω diff
iref, pd ─ bias generator ─ base lines, cascode bases, stage-1 feed gate
```

The blocks and their files are listed below.

| Block | File | Contents |
|---|---|---|
| rodex, rodex_chain | circuit/rodex.sp | top level, transformers, wire estimates, crossed emitter secondary |
| rodex_balun_in, rodex_xfmr | circuit/transformers.sp | input balun, interstages A and B, output balun |
| rodex_input | circuit/input.sp | gm-boosted CE pair, neutralisation, switched stage-1 feed |
| rodex_gain | circuit/gain.sp | cascode gain stage, midpoint bleeders, decoupling |
| rodex_output | circuit/output.sp | cascode output stage, midpoint bleeders, decoupling |
| rodex_bias | circuit/bias.sp | reference, mirrors, cascode dividers, power-down control |

## 2 Ports

Every supply pin takes the same rail.

| Port | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 0 V DC | single-ended RF input, 50 ohm |
| outp, outn | output | 0 V DC | differential RF output into 100 ohm |
| pd | input | 0 or vccb | power-down, high powers the amplifier down |
| iref | input | about 0.8 V | PTAT reference sunk by the macro, 1 mA at 27 C |
| vcc1, vcc2, vcc3 | supply | 1.4 to 1.6 V | input pair, gain stage, output stage |
| vccb | supply | 1.4 to 1.6 V | bias generator and power-down control |
| gnd | ground | 0 V | common return |

## 3 Results

Every figure below comes from `signoff run signoff/rodex.toml` on the
schematic (transistors with estimated wire loads, no layout yet), five
corners and 16 fixed-seed mismatch samples at tt. "Worst" is the worst
corner or sample. The model row has no figure yet. Since then rodex_input
has been drawn, and the sign-off simulates the chain with its extracted
netlist. Section 7 of `doc/notes.rst` compares the two at the five corners,
and the rows that the extraction opens stand in `signoff/pending`.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| S21, 22 to 26 GHz (least) | at least 14 dB | 20.0 dB | 15.8 dB (ss_hot) | met |
| Noise figure at 24 GHz | at most 6 dB | 3.72 dB | 4.67 dB (ss_hot) | met |
| S11, 22 to 26 GHz (greatest) | at most -8 dB | -11.8 dB | -10.5 dB (ff_cold) | met |
| Input P1dB at 24 GHz | at least -22 dBm | -15.5 dBm | -17.8 dBm (ss_hot) | met |
| Stage current error 100 ns after enable | at most 2 % | 0.004 % | 0.19 % (ss_hot) | met |
| Power-down current, reference excluded | at most 2 uA | 0.13 uA | 0.25 uA (ff_hot) | met |
| Active power | at most 32 mW | 26.4 mW | (tt only) | met |
| HBT VCE with the swing at -22 dBm | at most 1.5 V | 1.80 V | 2.81 V (ff_cold) | missed, pending |
| HBT VCE through power-down and both edges | at most 1.5 V | 1.19 V | 1.45 V (ff_hot) | met |
| K, differential, whole chain | above 1 | 739 | 645 (ff_cold) | met |
| Determinant, differential, whole chain | at most 1 | 0.807 | 0.807 (ss_hot) | met |
| K, common mode, least over stages | above 1 | 1.55 | 1.44 (mismatch) | met |
| Determinant, common mode, over stages | at most 1 | 0.881 | 0.882 (ss_cold) | met |
| K, differential, least over stages (project row) | above 1 | 2.29 | 1.92 (ff_cold) | met |
| Determinant, differential, over stages (project row) | at most 1 | 0.863 | 0.863 (ff_hot) | met |
| 24 GHz gain after enable, transient | at least 14 dB | 20.7 dB | 17.6 dB (ss_hot) | met |
| S21 under mismatch | at least 14 dB | | 18.7 dB | met |
| S11 under mismatch | at most -8 dB | | -11.2 dB | met |
| NF under mismatch | at most 6 dB | | 3.85 dB | met |
| Model against circuit, S21 at 24 GHz | at most 1 dB | | | not built, pending |
| Stretch: NF at typical | at most 4.5 dB | 3.72 dB | | met |
| Stretch: output imbalance under mismatch | at most 0.5 dB | | 4e-6 dB | met, see note |

The curves below are written by `make plots` (tools/plot_curves.py) from the
tt runs of the sparam and noise benches on the schematic.

![S21, S11 and noise figure at tt](doc/curves.png)

The output imbalance is a few millionths of a dB because the coupled-inductor balun has
no interwinding capacitance, so its grounded centre tap splits the secondary
voltage evenly whatever the collectors do. The figure says nothing about a
drawn balun. Open items and their reasons are in `signoff/pending`, and the
design failures met so far, the attempts at the open row and the CPU time of
each bench are in `doc/notes.rst`.

## 4 Building and testing

The project needs `signoff`, the sign-off command of this flow, on the PATH,
together with ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. Open items stand in
`signoff/pending`, and with them the run ends `SIGNOFF OPEN`.

Two commands do all the set-up:

```
make        # Python environment, then every bench at the typical corner
make test   # what CI runs: pytest, then signoff run on each configuration
```

`make plots` redraws `doc/curves.png`, and `make crossings` runs every bench
once at the corner crossings of `benches/crossings.toml`, outside CI.
`make layout` draws the finished blocks into `build/gds` with
`layout/rodex_layout.py` and runs before the benches and the sign-off, and
`make layout-png` redraws `doc/layout.png`.
`.ci/run` installs what it uses, runs `make test` and prints
`signoff/pending`. Python packages (scikit-rf, NumPy, SciPy, Matplotlib,
pytest) are pinned in `requirements.txt` and go into `build/venv`.

The benches are plain ngspice decks in `benches/`, and the Python package
`measure/` turns what they write into figures (S-parameters, mixed-mode
conversion, Rollett K and the determinant, noise figure, tone gain and
P1dB). `tests/` holds its unit tests, the transformer matrix test and the
planted fault.
