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
                                     [extracted]                 [extracted]                [extracted]
iref, pd ─ bias generator [extracted] ─ base lines, cascode bases, stage-1 feed gate
```

The brackets give the netlist that the sign-off simulates for each drawn
block.

The blocks and their files are listed below.

| Block | File | Contents | Layout, and netlist in the chain |
|---|---|---|---|
| rodex, rodex_chain | circuit/rodex.sp | top level, transformers, wire estimates, crossed emitter secondary | not drawn |
| rodex_balun_in, rodex_xfmr | circuit/transformers.sp | input balun, interstages A and B, output balun | coupled-inductor models, not drawn |
| rodex_input | circuit/input.sp | gm-boosted CE pair, base stoppers, neutralisation, switched stage-1 feed | drawn, extracted |
| rodex_gain | circuit/gain.sp | degenerated cascode gain stage, collector dampers to vcc, midpoint bleeders, decoupling | drawn, extracted |
| rodex_output | circuit/output.sp | degenerated cascode output stage, base stoppers, collector tuning and feed, midpoint bleeders, decoupling | drawn, extracted |
| rodex_bias | circuit/bias.sp | reference, mirrors, cascode dividers, power-down control | drawn, extracted with parallel fingers merged (make bias-named) |

## 2 Ports

Every supply pin takes the same rail.

| Port | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 0 V DC | single-ended RF input, 50 ohm |
| outp, outn | output | 0 V DC | differential RF output into 100 ohm |
| pd | input | 0 or vccb | power-down, high powers the amplifier down. Hold pd high until the reference current into iref has settled. |
| iref | input | about 0.86 V | PTAT reference sunk by the macro, 1 mA at 27 C |
| vcc1, vcc2, vcc3 | supply | 1.4 to 1.6 V | input pair, gain stage, output stage |
| vccb | supply | 1.4 to 1.6 V | bias generator and power-down control |
| gnd | ground | 0 V | common return |

## 3 Results

The datasheet, with the same run's figures and the operating limits, is [doc/datasheet.rst](doc/datasheet.rst).

Every figure below comes from the full sign-off run of 2026-12-23, `make
signoff` from 15:51 to 16:16 UTC (`signoff run signoff/rodex.toml` at the
five corners, and 16 fixed-seed mismatch samples at tt where rows ask), with
all four blocks taken from their extracted layouts (capacitance only). It
ended SIGNOFF OPEN with 48 of 49 spec items met and 3 of 3 planted faults
caught. The one item not met is the project row for the common-emitter
devices' collector-emitter voltage at ss_cold, listed in `signoff/pending`.
"Worst" is the worst corner or sample.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| S21, 22 to 26 GHz (least) | at least 14 dB | 17.81 dB | 15.45 dB (ff_cold) | met |
| Noise figure at 24 GHz | at most 6 dB | 5.22 dB | 5.77 dB (ss_hot) | met |
| S11, 22 to 26 GHz (greatest) | at most -8 dB | -10.92 dB | -10.24 dB (ss_hot) | met |
| Input P1dB at 24 GHz | at least -22 dBm | -19.33 dBm | -21.17 dBm (ss_hot) | met |
| HBT VCE with the swing at -22 dBm | at most 1.5 V | 1.220 V | 1.417 V (ff_cold) | met |
| K, differential, whole chain, 1 to 60 GHz | above 1 | 2643 | 2469 (ff_cold) | met |
| Determinant, differential, whole chain | at most 1 | 0.741 | 0.777 (ff_cold) | met |
| K, common mode, least over stages | above 1 | 2.52 | 1.70 (ff_cold) | met |
| Determinant, common mode, over stages | at most 1 | 0.764 | 0.769 (ss_cold) | met |
| 24 GHz gain after enable, transient | at least 14 dB | 19.23 dB | 16.72 dB (ss_cold) | met |
| S21, S11 and NF under mismatch | as above | | 17.47 dB, -10.50 dB, 5.38 dB | met |
| K under mismatch, chain and common mode over stages | above 1 | | 2642, 2.31 | met |
| Project: stage K, differential, 1 to 60 GHz | above 1 | 2.38 | 2.22 (ff_hot) | met |
| Project: chain K, 60 to 150 GHz | above 1 | 886 | 852 (ff_cold) | met |
| Project: stage K, differential, 60 to 150 GHz | above 1 | 1.54 | 1.17 (ff_hot) | met |
| Project: stage K, common mode, 60 to 150 GHz | above 1 | 1.53 | 1.21 (ff_cold) | met |
| Project: least common-emitter VCE at -22 dBm | at least 0.4 V | 0.530 V | 0.395 V (ss_cold) | open |
| Stage current error 100 ns after enable | at most 2 % | 0.0013 % | 0.028 % (ss_cold) | met |
| Power-down current, reference excluded | at most 2 uA | 0.21 uA | 0.44 uA (ff_hot) | met |
| Active power | at most 32 mW | 30.3 mW | (tt only) | met |
| HBT VCE through power-down and the pd cases | at most 1.5 V | | 1.376 V (ff_hot) | met |
| Project: supply current over active in the pd cases | at most 1.5 | | 1.118 (ss_cold) | met |
| Project: stage currents over N x Iref(T) / 8 | 0.94 to 1.06 | | 0.961 (input, ff_hot) | met |
| Model against circuit: S21, S11, compression | 1, 1, 0.5 dB | | 0.0015, 0.012, 0.129 dB | met |
| Stretch: NF at typical | at most 4.5 dB | 5.22 dB | | missed (gates nothing) |
| Stretch: output imbalance under mismatch | at most 0.5 dB | | 1.1e-5 dB | met, see note |

Each RF block's own configuration (`signoff run signoff/rodex_input.toml`,
`rodex_gain.toml`, `rodex_output.toml`, `rodex_bias.toml`) runs its DC
current row, the gain and output stages' on a resistive extraction. The
input pair's row on that extraction reads 5.3 to 13.2 % against 6 %, a
known limit of Magic's lumping listed as a tool item in `signoff/pending`,
and 0.4 to 3.9 % on the capacitance-only one (a copy of that
configuration without its parasitics key). Sections 12 and 13 of
`doc/notes.rst` give the re-plan at 0.25 mA an emitter unit, the stability
work on the whole extraction (base stoppers, split collector dampers, a
damped output-balun tap) and the attempts at the open row.

The benches also print figures that are not rows, and section 4 of the
datasheet gives those that the same run recorded. The corner crossings of
`benches/crossings.toml` have not been run on this circuit.

The model bench fits the Verilog-A model `model/rodex.va` at each corner
from runs of the blocks alone, and compares its S21 at 24 GHz, its S11 and
its compression with whole-chain runs that no fit uses. The same block runs
give the stage current ratios, and the planted mirror-ratio fault fails
stage3_current_ratio in the full run. The pd rows come from the wakeup bench, which after the first
power-down holds pd at half the supply for 1 us and then ramps it down and
up over 1 us each.

The 24 GHz compression sweep (`make sweep`) and the curves (`make plots`,
`make curves`) have not been run on this circuit. The input power limit of
-16 dBm in section 3 of the datasheet, and the sweep that found it, are
described there. `make views` writes a Touchstone file and a model card for
each corner and the compiled model into `build/views`.

The output imbalance is about 1e-5 dB because the coupled-inductor balun has
no interwinding capacitance, so its grounded centre tap splits the secondary
voltage evenly whatever the collectors do. The figure says nothing about a
drawn balun. Open items and their reasons are in `signoff/pending`, and the
design failures met so far, the attempts at the open row and the CPU time of
each bench are in `doc/notes.rst`.

## 4 Building and testing

The project needs `signoff`, the sign-off command of this flow, on the PATH,
together with ngspice 45, OpenVAF, Magic and the IHP SG13G2 kit under
`PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. Open items stand in `signoff/pending`. A row of a configuration there
(NAME:CHECK:ITEM) turns its run into `SIGNOFF OPEN`, and the project's own
item (the stretch noise figure) gates nothing but is printed by CI.

Two commands do all the set-up:

```
make        # Python environment, then every bench at the typical corner
make test   # what CI runs: pytest, then signoff run on each configuration
```

`make plots` draws `doc/curves.png` and `make curves` the datasheet's
curves at the five corners. `make crossings` runs every bench once at the
corner crossings of `benches/crossings.toml`, and `make sweep` the
compression sweep of the chain at tt and of the model at the five corners
(`benches/sweep.toml`, described in `doc/sweep.rst`), both outside CI.
`make views` writes, for a user's system simulation, the Touchstone file of
the macro at every corner (`build/views/rodex_CORNER.s3p`), the model card
of every corner (`build/views/rodex_CORNER.card`) and the compiled model
(`build/views/rodex.osdi`), loaded as section 8 of the datasheet shows.
`make layout` draws the finished blocks into `build/gds` with
`layout/rodex_layout.py` and runs before the benches and the sign-off, and
`make layout-png` redraws `doc/layout.png`.
`.ci/run` installs what it uses, runs `make test` and prints
`signoff/pending`. Python packages (scikit-rf, NumPy, SciPy, Matplotlib,
pytest) are pinned in `requirements.txt` and go into `build/venv`.

The benches are plain ngspice decks in `benches/`, and the Python package
`measure/` turns what they write into figures (S-parameters, mixed-mode
conversion, Rollett K and the determinant, noise figure, tone gain and
P1dB) and fits the model's card (`measure/fit.py`). The model,
`model/rodex.va`, is fitted and checked at each corner by the command bench
`benches/model.py`, whose block decks are in `benches/model/`. `tests/`
holds the unit tests, the transformer matrix test, a test of the compiled
model and the planted faults.
