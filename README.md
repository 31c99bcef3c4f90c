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

RESULTS_TABLE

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

`.ci/run` installs what it uses, runs `make test` and prints
`signoff/pending`. Python packages (scikit-rf, NumPy, SciPy, Matplotlib,
pytest) are pinned in `requirements.txt` and go into `build/venv`.

The benches are plain ngspice decks in `benches/`, and the Python package
`measure/` turns what they write into figures (S-parameters, mixed-mode
conversion, Rollett K and the determinant, noise figure, tone gain and
P1dB). `tests/` holds its unit tests, the transformer matrix test and the
planted fault.
