.. ----------------------------------------------------------------------------
.. datasheet.rst  Rodex 24 GHz differential LNA datasheet
.. ----------------------------------------------------------------------------

===================================================
Rodex 24 GHz differential low-noise amplifier
===================================================

1 Description
=============

Rodex is a 24 GHz differential low-noise amplifier hard macro on IHP SG13G2
for the receive channel of an automotive radar chip. A single-ended 50 ohm
input is turned differential by an input balun whose two secondaries drive
the bases and the emitters of the input pair in anti-phase (dual-coupling
gm-boosting, after "A 94 GHz CMOS LNA utilizing dual-coupling gm-boosting
technique", section 1.1). Two transformer-coupled cascode stages follow, and
the output balun drives 100 ohm differential. A bias generator mirrors a
1 mA PTAT reference into every stage, and the pd pin powers the whole
amplifier down and wakes it in a defined time.

The block diagram is shown below. The four transformers are coupled-inductor
models outside the drawn core, and the brackets give the netlist from which
every figure of this datasheet was simulated.

::

   rfin ─ input balun ─┬─ bases ─────┐
    50 Ω   P : G, S    └─ emitters ──┴─ input pair ─ interstage A ─ gain stage ─ interstage B ─ output stage ─ output balun ─ outp/outn
                          (crossed)     (CE, neutralised)           (cascode)                  (cascode)                     100 Ω diff
                                        [extracted]                 [schematic]                [schematic]
   iref, pd ─ bias generator [extracted] ─ base lines, cascode bases, stage-1 feed gate

The blocks and their files are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 22 36 24

   * - Block
     - File
     - Contents
     - Netlist in the figures
   * - rodex, rodex_chain
     - circuit/rodex.sp
     - top level, wire estimates, crossed emitter secondary
     - not drawn
   * - rodex_balun_in, rodex_xfmr
     - circuit/transformers.sp
     - input balun, interstages A and B, output balun
     - coupled-inductor models
   * - rodex_input
     - circuit/input.sp
     - gm-boosted CE pair, neutralisation, switched stage-1 feed
     - extracted
   * - rodex_gain
     - circuit/gain.sp
     - degenerated cascode gain stage
     - schematic
   * - rodex_output
     - circuit/output.sp
     - degenerated cascode output stage
     - schematic
   * - rodex_bias
     - circuit/bias.sp
     - reference, mirrors, cascode dividers, power-down control
     - extracted, parallel fingers merged (make bias-named)

2 Ports
=======

The ports of the subcircuit rodex are listed in the following table in their
order on the ``.subckt`` line. Every supply pin takes the same rail.

.. list-table::
   :header-rows: 1
   :widths: 6 16 10 18 50

   * - Pin
     - Port
     - Direction
     - Level
     - Function
   * - 1
     - rfin
     - input
     - 0 V DC
     - single-ended RF input, 50 ohm
   * - 2, 3
     - outp, outn
     - output
     - 0 V DC
     - differential RF output into 100 ohm
   * - 4
     - pd
     - input
     - 0 or vccb
     - power-down, high powers the amplifier down
   * - 5
     - iref
     - input
     - 0.78 to 0.91 V
     - PTAT reference current sunk by the macro
   * - 6, 7, 8
     - vcc1, vcc2, vcc3
     - supply
     - 1.4 to 1.6 V
     - input pair, gain stage, output stage
   * - 9
     - vccb
     - supply
     - 1.4 to 1.6 V
     - bias generator and power-down control
   * - 10
     - gnd
     - ground
     - 0 V
     - common return and substrate

3 Operating conditions
======================

Rodex is specified over the conditions in the following table.

=================================  ======  ======  ======  ======
Parameter                          Min     Typ     Max     Unit
=================================  ======  ======  ======  ======
Supply, vcc1 to vcc3 and vccb      1.4     1.5     1.6     V
Temperature                        -40     27      125     C
Reference current into iref        0.777   1.000   1.327   mA
Source impedance at rfin                   50              ohm
Load across outp and outn                  100             ohm
=================================  ======  ======  ======  ======

The testbenches feed iref from the PTAT reference of
``benches/supplies.inc``, a current of 1 mA x T / 300.15 K with 1 Mohm in
parallel, which stands in for the chip's own reference. The reference
current row above is that expression at -40, 27 and 125 C. The reference
is proportional to absolute temperature so that the transconductance of each
stage holds over temperature. The iref pin settles at 0.861 V at tt, and
between 0.778 V (ff_hot) and 0.914 V (ss_cold) over the corners (wakeup
runs, section 10). The benches drive pd through 1 kohm.

The five corners of the sign-off are defined in the following table.

=========  =======  ========================  ======  ===========
Corner     MOS      Resistor, MIM, HBT        Supply  Temperature
=========  =======  ========================  ======  ===========
tt         tt       typical                   1.5 V   27 C
ss_hot     ss       wcs                       1.4 V   125 C
ss_cold    ss       wcs                       1.4 V   -40 C
ff_cold    ff       bcs                       1.6 V   -40 C
ff_hot     ff       bcs                       1.6 V   125 C
=========  =======  ========================  ======  ===========

4 Electrical characteristics
============================

The characteristics at the five corners are given in the following table.
Typ is the tt corner, and Min and Max are the least and the greatest over
the corners that were run, with the corner in parentheses. Every figure comes
from the chain with rodex_input and rodex_bias simulated from their extracted
layouts and rodex_gain and rodex_output from their schematics, marked
"mixed". signoff itself reports these figures as "on the schematic", because
two of the blocks are schematics. No figure comes from the model. The last
column gives the netlist and the bench, whose runs are listed in section 10.

.. list-table::
   :header-rows: 1
   :widths: 30 17 12 8 12 6 11 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist, run
   * - S21, rfin to outp-outn, least in band
     - 22 to 26 GHz
     - 15.65 (ff_hot)
     - 16.02
     - 16.02 (tt)
     - dB
     - at least 14
     - mixed, sparam
   * - S11, greatest in band
     - 22 to 26 GHz
     - -12.23 (ss_cold)
     - -11.41
     - -10.58 (ff_cold)
     - dB
     - at most -8
     - mixed, sparam
   * - Frequency of the S21 peak
     -
     - 26.50 (ss_hot)
     - 28.25
     - 29.75 (ff_cold)
     - GHz
     -
     - mixed, sparam
   * - S21 at 48 GHz
     -
     - -10.87 (ss_hot)
     - -5.07
     - 0.10 (ff_cold)
     - dB
     -
     - mixed, sparam
   * - S21 at 72 GHz
     -
     - -29.46 (ss_hot)
     - -23.70
     - -18.95 (ff_cold)
     - dB
     -
     - mixed, sparam
   * - Noise figure
     - 24 GHz, 290 K source
     - 3.80 (ss_cold)
     - 4.59
     - 5.71 (ff_hot)
     - dB
     - at most 6
     - mixed, noise
   * - Input P1dB
     - 24 GHz, tt and ss_cold only
     - -21.91 (ss_cold)
     - -18.75
     - -18.75 (tt)
     - dBm
     - at least -22
     - mixed, compression
   * - Supply current rise over quiescent
     - -22 dBm at 24 GHz, tt and ss_cold only
     - 3.3 (tt)
     - 3.3
     - 6.1 (ss_cold)
     - %
     -
     - mixed, compression
   * - Largest HBT VCE with the swing
     - -22 dBm at 24 GHz, tt and ss_cold only
     - 1.18 (tt)
     - 1.18
     - 1.24 (ss_cold)
     - V
     - at most 1.5
     - mixed, compression
   * - Active power, reference included
     - pd low
     - 22.40 (ss_cold)
     - 30.49
     - 42.65 (ff_hot)
     - mW
     - at most 32 at tt
     - mixed, wakeup
   * - Active supply current, vcc1 to vcc3 and vccb
     - pd low
     - 15.24 (ff_cold)
     - 19.75
     - 26.32 (ss_hot)
     - mA
     -
     - mixed, wakeup
   * - Power-down supply current, reference excluded
     - pd high
     - 0.098 (ss_cold)
     - 0.130
     - 0.256 (ff_hot)
     - uA
     - at most 2
     - mixed, wakeup
   * - Stage current error, worst stage
     - 100 ns after enable
     - 0.00097 (tt)
     - 0.00097
     - 0.052 (ss_hot)
     - %
     - at most 2
     - mixed, wakeup
   * - Time to 2 % of the settled current, slowest stage
     - from enable
     - 24.6 (ff_cold)
     - 36.7
     - 62.7 (ss_hot)
     - ns
     -
     - mixed, wakeup
   * - Largest HBT VCE, every state
     - power-down, enable, power-down entry
     - 1.06 (ss_cold)
     - 1.21
     - 1.46 (ff_hot)
     - V
     - at most 1.5
     - mixed, wakeup
   * - K, chain, differential
     - 1 to 60 GHz
     - 1487 (ff_cold)
     - 1659
     - 1815 (ss_cold)
     -
     - above 1
     - mixed, sparam
   * - K, least over the stages, differential
     - 1 to 60 GHz
     - 1.65 (ff_cold)
     - 1.92
     - 2.29 (ss_hot)
     -
     - above 1
     - mixed, stability
   * - K, least over the stages, common mode
     - 1 to 60 GHz
     - 1.28 (ss_hot)
     - 1.31
     - 1.33 (ff_hot)
     -
     - above 1
     - mixed, stability

The limits are those of the specification, and the stretch goal of a 4.5 dB
noise figure at tt is missed by 0.09 dB. Active power is specified at tt
only. At the hot corners the PTAT reference raises every stage current by
about a third, so the power passes 32 mW there (37.95 mW at ss_hot). The
specification holds the noise figure at 24 GHz only. At 22 GHz it is 6.15 dB
at tt and reaches 7.41 dB at ff_hot, and at 26 GHz it lies between 2.94 and
4.48 dB, read from the records of the noise runs with ``measure.noise``.
Input compression was run at tt and ss_cold only, so the compression rows say
nothing of ss_hot, ff_cold and ff_hot.

The 16-sample mismatch figures are copied below from the results table of
``README.md``, with its wording. They come from one run on 2026-12-23,
``signoff sim signoff/rodex.toml sparam noise stability compression wakeup
function --samples 16`` (the five corners and 16 fixed-seed mismatch samples
at tt), with rodex_input and rodex_bias simulated from their extracted
layouts and rodex_gain and rodex_output from their schematics. They were not
rerun for this datasheet.

=============================================  ===============  =================
Row                                            Limit            Worst
=============================================  ===============  =================
S21 under mismatch                             at least 14 dB   15.4 dB
S11 under mismatch                             at most -8 dB    -10.7 dB
NF under mismatch                              at most 6 dB     4.93 dB
K, differential, whole chain, 1 to 60 GHz      above 1          1281 (mismatch)
K, common mode, least over stages              above 1          1.22 (mismatch)
Stretch: output imbalance under mismatch       at most 0.5 dB   1.2e-5 dB
=============================================  ===============  =================

The same run gave an imbalance at the output-stage collectors of up to
0.33 dB over the 16 samples. The output imbalance is about 1e-5 dB because
the coupled-inductor balun has no interwinding capacitance, so its grounded
centre tap splits the secondary voltage evenly whatever the collectors do.
The figure says nothing about a drawn balun.

5 Typical curves
================

S21 and S11 at the five corners are plotted from 1 to 60 GHz in the first
figure and up to 150 GHz in the second. The shaded band is 22 to 26 GHz, and
the dashed lines are the S21 and S11 limits.

.. figure:: sparam.png
   :width: 600px

   S21 and S11 from 1 to 60 GHz. sparam runs at the five corners, mixed
   netlist (input pair and bias generator extracted, cascode stages
   schematic).

.. figure:: sparam_150g.png
   :width: 600px

   S21 and S11 from 1 to 150 GHz. Same runs and netlist as above.

The noise figure is plotted over the 22 to 26 GHz sweep of the noise bench.
It falls with frequency across the band at every corner.

.. figure:: noise.png
   :width: 600px

   Noise figure with a 50 ohm source at 290 K. noise runs at the five
   corners, mixed netlist (input pair and bias generator extracted, cascode
   stages schematic).

6 Power-down and wake-up
========================

With pd high, sg13_hv switches open the emitter leg of every mirror's
reference device and the low leg of every cascode divider, shunts take the
reference current to ground and pull every CE base line low, and the stage-1
PMOS feed opens while its shunt closes the fed node to ground. Each cascode
base then rests at vccb through its upper resistor. On enable the bias is
released before the stage-1 feed closes, and on power-down the feed opens
before the bias is removed, so no HBT sees more than 1.5 V from collector to
emitter in any state.

The wakeup bench starts from the power-down operating point, enables the
amplifier at 20 ns with a 0.1 ns edge on pd, holds it active for 1 us and
powers it down at 1020 ns for 200 ns more. Each stage's settled current is
its mean from 990 to 1015 ns, and the wake-up error is its deviation at
120 ns. The power-down current is the greater of the means over 5 to 19 ns
and over 1200 to 1220 ns. The figures at each corner are given in the
following table.

=================================================  =======  =======  =======  =======  =======
Figure                                             tt       ss_hot   ss_cold  ff_cold  ff_hot
=================================================  =======  =======  =======  =======  =======
vcc1, input pair (mA)                              5.98     7.86     4.79     4.70     7.65
vcc2, gain stage (mA)                              6.01     8.11     4.66     4.57     8.02
vcc3, output stage (mA)                            7.54     10.12    5.85     5.71     10.08
vccb, bias generator (mA)                          0.223    0.240    0.189    0.251    0.260
Time to 2 %, input pair (ns)                       36.7     62.7     43.2     24.6     33.6
Time to 2 %, gain stage (ns)                       14.0     27.6     32.1     18.0     11.8
Time to 2 %, output stage (ns)                     27.7     29.4     32.7     18.3     12.0
Stage current error 100 ns after enable (%)        0.00097  0.052    0.025    0.018    0.0017
Power-down current before enable (uA)              0.130    0.104    0.098    0.226    0.256
Power-down current 180 to 200 ns after entry (uA)  0.054    0.094    0.044    0.053    0.168
Largest HBT VCE, every state (V)                   1.21     1.27     1.06     1.35     1.46
=================================================  =======  =======  =======  =======  =======

The total supply current through the tt run is plotted below. It overshoots
to 22.5 mA about 25 ns after enable and then settles at 19.75 mA. After
power-down entry it falls to 1.0 uA within 10 ns and is still falling at the
end of the run, where it is 0.052 uA.

.. figure:: wakeup.png
   :width: 600px

   Total supply current of vcc1 to vcc3 and vccb, linear and logarithmic,
   with the enable and power-down edges dashed. wakeup run at tt, mixed
   netlist (input pair and bias generator extracted, cascode stages
   schematic). Each point is a 1 ns mean, because in power-down the run's
   supply current alternates by about 12 uA from one time point to the
   next.

7 Stability
===========

Rollett K and the magnitude of the S determinant are given at each corner
in the tables below. The chain figures come from the sparam bench, rfin
against the differential output. The stage figures come from the stability
bench, which measures each stage with its windings and neighbours attached
through DC-blocked ports on its base pair and collector pair, in
differential and common mode, and give the least K and the greatest
determinant over the three stages. At every corner the least stage K is the
input pair's, in both modes and both bands.

The figures from 1 to 60 GHz are given in the following table.

=================================  =========  ======  ======  =======  =======  ======
Figure                             Limit      tt      ss_hot  ss_cold  ff_cold  ff_hot
=================================  =========  ======  ======  =======  =======  ======
K, chain, differential             above 1    1659    1802    1815     1487     1554
Determinant, chain, differential   at most 1  0.744   0.744   0.743    0.761    0.744
K, stages, differential            above 1    1.92    2.29    1.98     1.65     1.87
Determinant, stages, differential  at most 1  0.863   0.863   0.863    0.863    0.863
K, stages, common mode             above 1    1.31    1.28    1.30     1.29     1.33
Determinant, stages, common mode   at most 1  0.858   0.858   0.858    0.857    0.857
=================================  =========  ======  ======  =======  =======  ======

The figures from 60 to 150 GHz, with the greatest reflections of the chain
in that band, are given in the following table.

======================================  =========  ======  ======  =======  =======  ======
Figure                                  Limit      tt      ss_hot  ss_cold  ff_cold  ff_hot
======================================  =========  ======  ======  =======  =======  ======
K, chain, differential                  above 1    1816    1878    1795     1775     1864
Determinant, chain, differential        at most 1  0.787   0.782   0.788    0.796    0.783
K, stages, differential                 above 1    1.22    1.39    1.26     1.11     1.18
Determinant, stages, differential       at most 1  0.689   0.669   0.683    0.701    0.693
K, stages, common mode                  above 1    1.63    1.68    1.65     1.58     1.60
Determinant, stages, common mode        at most 1  0.638   0.608   0.629    0.660    0.646
Greatest S11 of the chain                          0.876   0.842   0.862    0.909    0.890
Greatest differential S22 of the chain             0.936   0.936   0.936    0.936    0.936
======================================  =========  ======  ======  =======  =======  ======

The 1 to 60 GHz rows are the specification's. The 60 to 150 GHz rows are
the project's own, because the HBTs keep gain far above 60 GHz. The
coupled-inductor windings have no interwinding capacitance and a Q that
rises above 24 GHz, so figures above about 50 GHz are only as good as that
model. The reflections in the last two rows are magnitudes and are not rows
of the sign-off.

8 Behavioural model
===================

``model/rodex.va`` is a Verilog-A model of the amplifier for OpenVAF, for
system simulation. It is a two-port from rfin to outp-outn with a supply
pin and the pd pin, written with ddt and algebra alone. Its equations are
the following, with one card of parameters for each corner.

* Input. A parallel R, L and C from rfin to gnd (rin, lin, cin), fitted to
  S11 from 22 to 26 GHz. lin = 0 leaves the inductor out.
* Transfer. The wave a1 = (v + z0 i) / (2 sqrt(z0)) incident at rfin drives
  six second-order sections, each H_k = (c_k n + d_k) / (n^2 + n / q_k + 1)
  with n = s / (2 pi f_k), and their sum is the outgoing wave b2. The
  sections are a vector fit of S21 from 1 to 60 GHz, so the model's S21
  into 50 ohm and 100 ohm is the fitted one whatever its input match.
* Limiter. The EMF e = 2 sqrt(rout) b2 passes through w vsat tanh(e / vsat)
  and drives outp and outn in anti-phase behind rout / 2 each. vsat puts the
  1 dB compression of the output at that of the cascode stages.
* Supply. The current into vcc is ileak + w iq + kdrive e_lim^2, where
  e_lim is the limited EMF, so the current rises with drive.
* Wake-up. The state w follows tau dw/dt + w = (1 - tanh((v_pd - v_vcc / 2)
  / vslope)) / 2, so pd above half the supply powers the model down.

The card of each corner is built by the model bench (``benches/model.py``)
from runs of the blocks alone at that corner, with the drawn blocks
extracted and never with the whole chain. The block runs are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Block run
     - Ports or drive
     - Card parameters
   * - input balun, input pair, interstage A, bias generator
     - rfin, gain-stage base pair
     - S-parameters, input-pair current, its wake-up
   * - gain stage, interstage B, bias generator
     - gain-stage and output-stage base pairs
     - S-parameters, gain-stage current, its wake-up
   * - output stage, output balun, bias generator
     - output-stage base pair, outp, outn
     - S-parameters, output-stage current, its wake-up
   * - interstage A to output balun, bias generator
     - 24 GHz tone across interstage A's primary
     - vsat, kdrive
   * - bias generator with the stages' DC units
     - pd high and low
     - bias current, ileak

The three S-parameter runs are cascaded into the two-port to which the input
network and the sections are fitted. iq is the sum of the three stage
currents and the bias current, and tau is the current-weighted mean of the
three stages' wake-up time constants. The limiter run takes both cascode
stages, because the output stage alone compresses at 2.7 dBm of output
power at tt against -0.4 dBm for the whole chain. The bench then compiles
the model, runs it, and compares its S21 at 24 GHz with a sparam run of the
whole chain that no fit uses. The results at each corner are given in the
following table (``signoff sim signoff/rodex.toml model --corner CORNER
--samples 0``, 2026-12-23, input pair and bias generator extracted, cascode
stages schematic). The circuit's input P1dB is that of the compression
bench on the same netlist.

===========================================  =======  =======  =======  =======  =======
Figure                                       tt       ss_hot   ss_cold  ff_cold  ff_hot
===========================================  =======  =======  =======  =======  =======
S21 at 24 GHz, model (dB)                    19.297   19.038   19.120   19.483   19.272
S21 at 24 GHz, whole chain (dB)              19.300   19.041   19.123   19.487   19.276
Model against circuit (dB, at most 1)        0.0034   0.0023   0.0036   0.0036   0.0032
S11 at 24 GHz, model (dB)                    -15.23   -28.49   -19.27   -12.71   -13.13
S11 at 24 GHz, whole chain (dB)              -14.50   -22.02   -17.20   -12.45   -12.82
Input P1dB, model (dBm)                      -18.49   -18.32   -21.93   -20.22   -16.40
Input P1dB, circuit (dBm)                    -18.75            -21.91
Supply current, model (mA)                   19.75    26.33    15.49    15.24    26.01
Wake-up time constant, model (ns)            7.91     13.70    9.83     4.53     7.25
===========================================  =======  =======  =======  =======  =======

The bench also holds each stage's current in its block run against its share
of the reference, N x Iref(T) / 8 with N of 48, 48 and 60, to 6 % at every
corner. The ratios lie between 0.961 (input pair, ff_hot) and 1.028 (input
pair, ss_cold).

The model is loaded as follows. ``make views`` compiles it into
``build/views/rodex.osdi`` and writes the card of every corner as
``build/views/rodex_CORNER.card``, beside the Touchstone files of the
circuit (``build/views/rodex_CORNER.s3p``, ports rfin, outp and outn at
50 ohm).

::

   .include build/views/rodex_tt.card
   Nlna rfin outp outn pd vcc gnd rodex_model
   .control
   pre_osdi build/views/rodex.osdi
   .endc

The model's pins are rfin, outp, outn, pd, vcc and gnd. vcc stands for the
four supply pins together and carries the whole supply current, and the
reference current is not a pin. The model has no noise, no reverse
transmission and an output impedance of exactly 100 ohm differential. Its
S11 follows the circuit's only from 22 to 26 GHz. Its gain does not follow
the supply or the temperature within a card, so each corner takes its own
card. The drive-dependent current is that of the cascode stages, and the
input pair's rise under drive is not in it.

9 Layout
========

The four leaf blocks are drawn from the kit's device generators by
``layout/rodex_layout.py`` (``make layout``). ``README.md`` and
``signoff/pending`` record that each passes DRC, LVS and its own row alone. Those checks were not rerun for this
datasheet. The chain simulates rodex_input and rodex_bias from their
extracted layouts, and the cascode stages from their schematics (section 11,
row layout). The input pair is shown below.

.. figure:: layout.png
   :width: 600px

   rodex_input, the gm-boosted input pair, drawn by ``make layout-png``.

The bounding box of each block's top cell is given in the following table.
The boxes were read on 2026-12-23 from the GDS files that ``make layout``
wrote into ``build/gds``, with KLayout's Python (``$PYTHON_EXE``, the
``dbbox`` of the top cell). The blocks are not yet placed in one core and
the transformers are not drawn, so the sum is the area of the drawn blocks,
not of the macro.

============  ==========  ===========  ==========
Block         Width (um)  Height (um)  Area (um2)
============  ==========  ===========  ==========
rodex_input   134.00      107.43       14396
rodex_gain    159.23      111.00       17675
rodex_output  152.33      111.00       16909
rodex_bias    255.60      209.01       53423
sum                                    102402
============  ==========  ===========  ==========

10 Runs
=======

Every figure of sections 3 to 7, apart from the copied mismatch table, comes
from the runs below, made on 2026-12-23 on the netlist marked mixed in
section 4. The hand runs were made from 04:33 to 04:37 UTC and the runs of
``make curves`` from 04:43 to 04:45 UTC. Each run is one bench at one corner,
``signoff sim signoff/rodex.toml BENCH --corner CORNER --samples 0 --out
build/signoff/datasheet_BENCH_CORNER``, so no mismatch sample was drawn.
They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Bench
     - Corners
     - Made by
   * - sparam
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - ``make curves``, two simulations at a time
   * - noise
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - ``make curves``
   * - wakeup
     - tt
     - ``make curves``, then ``tools/datasheet_curves.py currents``, which
       runs a copy of the run's deck with the four supply currents written
       out and reprints the same figures
   * - wakeup
     - ss_hot, ss_cold, ff_cold, ff_hot
     - by hand
   * - stability
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - by hand
   * - compression
     - tt, ss_cold
     - by hand, 179 s (tt) and 205 s (ss_cold) of wall time

With ``--corner`` the tt-only active power row is judged at every corner
named, so the wakeup runs at ss_hot and ff_hot report it missed and exit with
status 1. Their figures are complete. The function bench, compression at
ss_hot, ff_cold and ff_hot, the mismatch samples and the corner crossings of
``benches/crossings.toml`` were not run for this datasheet. ``make curves``
redraws ``doc/sparam.png``, ``doc/sparam_150g.png``, ``doc/noise.png`` and
``doc/wakeup.png`` from fresh runs.

11 Open rows
============

The rows below stand in ``signoff/pending``, so ``signoff run`` ends with
SIGNOFF OPEN. Their reasons are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Row
     - Reason
   * - rodex:spec:model_agreement
     - The Verilog-A model and the command bench that compares its 24 GHz
       gain with the circuit are not built, so the row has no figure.
   * - model
     - The Verilog-A model for OpenVAF (gain and input match over frequency,
       compression, supply current and a first-order wake-up) is not built.
   * - mirror_ratio_fault
     - The second planted circuit fault, a mirror ratio slip, must move a
       figure of the model, so it waits for the model.
   * - layout
     - All four blocks are drawn, but the chain takes the cascode stages
       from their schematics. With them extracted the input P1dB misses
       -22 dBm. Each of three attempts at a fix still compressed by more
       than 1 dB at -22 dBm at ss_cold, and two of them raised the noise
       figure above 6 dB at 125 C (sections 8.3 and 8.4 of
       ``doc/notes.rst``).
   * - nf_typical_stretch
     - The stretch noise figure at tt is 4.59 dB against 4.5 dB. The gain
       stage's 20 ohm emitter degeneration, which the input P1dB at ss_cold
       needs, costs it. A stretch row gates nothing.
   * - compression_sweep
     - The full compression sweep from -40 dBm to saturation is not yet a
       make target with recorded results, so this datasheet has no output
       power or gain curve against input power.
   * - datasheet
     - The list still carries this row. This datasheet has no section on the
       model and no compression curves, because neither the model nor the
       sweep exists yet.
