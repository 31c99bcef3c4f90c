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
every circuit figure of this datasheet was simulated.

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
     - power-down, high powers the amplifier down. Hold pd high until the
       reference current into iref has settled.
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
Available input power, 24 GHz, tt                  -16     dBm
=================================  ======  ======  ======  ======

The testbenches feed iref from the PTAT reference of
``benches/supplies.inc``, a current of 1 mA x T / 300.15 K with 1 Mohm in
parallel, which stands in for the chip's own reference. The reference
current row above is that expression at -40, 27 and 125 C. The reference
is proportional to absolute temperature so that the transconductance of each
stage holds over temperature. The iref pin settles at 0.861 V at tt, and
between 0.778 V (ff_hot) and 0.914 V (ss_cold) over the corners (wakeup
bench of the full sign-off run, section 10). The benches drive pd through
1 kohm.

The input power limit keeps every HBT within 1.5 V from collector to
emitter. It was found at tt only, from the compression sweep of section 5,
and is an operating limit rather than a row of the sign-off.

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

The tables and curves of sections 4 to 9 come from the sign-off run of
2026-12-23 at 05:43 UTC, with the cascode stages on their schematics and the
circuit before the re-plan at 0.25 mA an emitter unit. The figures of the
whole extraction of the present circuit (``make signoff`` from 15:51 to
16:16 UTC) are in section 3 of the README and section 13 of
``doc/notes.rst``, and these sections have not been made again from it.

The characteristics at the five corners are given in the following table.
Typ is the tt corner, and Min and Max are the least and the greatest over
the five corners, with the corner in parentheses. Unless marked otherwise,
every figure comes from the full sign-off run of section 10, with
rodex_input and rodex_bias simulated from their extracted layouts and
rodex_gain and rodex_output from their schematics, marked "mixed". signoff
itself reports these figures as "on the schematic", because two of the
blocks are schematics. The sweep rows come from ``make sweep`` on the same
netlist at tt only. The stage current ratios come from the block runs of
the model bench, and the model row compares the model with a whole-chain
run on the mixed netlist (section 8). The last column gives the netlist and
the bench.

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
   * - Gain at 24 GHz
     - -40 dBm
     - 19.11 (ss_hot)
     - 19.36
     - 19.55 (ff_cold)
     - dB
     -
     - mixed, compression
   * - Gain at 24 GHz in a transient after enable
     - -40 dBm, 100 ns after enable
     - 19.30 (ss_hot)
     - 19.57
     - 19.78 (ff_cold)
     - dB
     - at least 14
     - mixed, function
   * - Input P1dB
     - 24 GHz, bench levels
     - -21.91 (ss_cold)
     - -18.75
     - -16.48 (ff_hot)
     - dBm
     - at least -22
     - mixed, compression
   * - Input P1dB
     - 24 GHz, 1 dB steps, tt only
     -
     - -18.58
     -
     - dBm
     -
     - mixed, sweep
   * - Output P1dB
     - 24 GHz, tt only
     -
     - -0.21
     -
     - dBm
     -
     - mixed, sweep
   * - Saturated output power
     - 24 GHz, -4 dBm in, tt only
     -
     - 7.50
     -
     - dBm
     -
     - mixed, sweep
   * - Third harmonic at the output
     - -40 dBm at 24 GHz
     - -97.3 (ff_hot)
     - -92.9
     - -84.9 (ff_cold)
     - dBc
     -
     - mixed, compression
   * - Supply current rise over quiescent
     - -22 dBm at 24 GHz
     - 1.7 (ff_hot)
     - 3.3
     - 6.1 (ss_cold)
     - %
     -
     - mixed, compression
   * - Largest HBT VCE with the swing
     - -22 dBm at 24 GHz
     - 1.061 (ss_hot)
     - 1.183
     - 1.397 (ff_cold)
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
     - 0.162 (ss_cold)
     - 0.289
     - 0.537 (ff_hot)
     - uA
     - at most 2
     - mixed, wakeup
   * - Stage current error, worst stage
     - 100 ns after enable
     - 0.0029 (ff_hot)
     - 0.0042
     - 0.048 (ss_hot)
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
   * - Largest HBT VCE, whole wake-up run
     - every state and pd edge case
     - 1.064 (ss_cold)
     - 1.210
     - 1.465 (ff_hot)
     - V
     - at most 1.5
     - mixed, wakeup
   * - Largest HBT VCE, pd at half the supply
     - 1 us hold and 200 ns after
     - 0.787 (ss_cold)
     - 1.020
     - 1.328 (ff_hot)
     - V
     - at most 1.5
     - mixed, wakeup
   * - Largest HBT VCE, slow pd fall
     - 1 us fall to enable
     - 1.062 (ss_cold)
     - 1.205
     - 1.465 (ff_hot)
     - V
     - at most 1.5
     - mixed, wakeup
   * - Largest HBT VCE, slow pd rise
     - 1 us rise to power-down
     - 1.064 (ss_cold)
     - 1.120
     - 1.344 (ff_cold)
     - V
     - at most 1.5
     - mixed, wakeup
   * - Largest supply current over active, pd at half the supply
     - 1 us hold and 200 ns after
     - 0.011 (tt)
     - 0.011
     - 1.038 (ss_hot)
     -
     - at most 1.5
     - mixed, wakeup
   * - Largest supply current over active, slow pd fall
     - 1 us fall to enable
     - 1.036 (ss_hot)
     - 1.146
     - 1.321 (ff_cold)
     -
     - at most 1.5
     - mixed, wakeup
   * - Largest supply current over active, slow pd rise
     - 1 us rise to power-down
     - 1.000 (ss_cold)
     - 1.005
     - 1.024 (ff_cold)
     -
     - at most 1.5
     - mixed, wakeup
   * - Input pair current over 48 x Iref(T) / 8
     - block run, pd low
     - 0.961 (ff_hot)
     - 0.997
     - 1.028 (ss_cold)
     -
     - 0.94 to 1.06
     - mixed, model
   * - Gain stage current over 48 x Iref(T) / 8
     - block run, pd low
     - 0.981 (ff_cold)
     - 1.001
     - 1.019 (ss_hot)
     -
     - 0.94 to 1.06
     - mixed, model
   * - Output stage current over 60 x Iref(T) / 8
     - block run, pd low
     - 0.981 (ff_cold)
     - 1.005
     - 1.017 (ss_hot)
     -
     - 0.94 to 1.06
     - mixed, model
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
   * - Model against circuit, S21 at 24 GHz
     - each corner's own card
     - 0.0023 (ss_hot)
     - 0.0034
     - 0.0036 (ff_cold)
     - dB
     - at most 1
     - model against mixed, model

The limits are those of the specification, apart from the pd edge cases and
the stage current ratios, which are the project's own rows in
``signoff/rodex.toml``. The stretch goal of a 4.5 dB noise figure at tt is
missed by 0.09 dB. Active power is specified at tt only. At the hot corners
the PTAT reference raises every stage current by about a third, so the
power passes 32 mW there (37.95 mW at ss_hot). The specification holds the
noise figure at 24 GHz only. At 22 GHz it is 6.15 dB at tt and reaches
7.41 dB at ff_hot, and at 26 GHz it lies between 2.94 dB (ff_cold) and
4.48 dB (ss_hot), read from the records of the full run's noise benches
with ``measure.noise``.

The compression bench interpolates its P1dB between its levels (-22, -18
and -15 dBm), and the sweep between 1 dB steps. Interpolating the sweep's
own figures between -22 and -18 dBm gives the bench's -18.75 dBm, so the
0.17 dB between the two P1dB rows comes from the bench's coarser step.

The worst figures over the 16 mismatch samples at tt of the full run are
given in the following table. Every sample meets its row.

=============================================================  ==============  =========  ======
Row                                                            Limit           Worst      Sample
=============================================================  ==============  =========  ======
S21, least from 22 to 26 GHz (dB)                              at least 14     15.37      6
S11, greatest from 22 to 26 GHz (dB)                           at most -8      -10.72     6
Noise figure at 24 GHz (dB)                                    at most 6       4.93       6
K, chain, differential, 1 to 60 GHz                            above 1         1281       10
K, least over the stages, common mode, 1 to 60 GHz             above 1         1.22       9
K, least over the stages, differential, 1 to 60 GHz            above 1         1.82       10
Determinant, greatest over the stages, differential            at most 1       0.863      11
K, chain, differential, 60 to 150 GHz                          above 1         1777       9
Determinant, chain, differential, 60 to 150 GHz                at most 1       0.790      9
K, least over the stages, differential, 60 to 150 GHz          above 1         1.21       9
Determinant, stages, differential, 60 to 150 GHz               at most 1       0.690      3
K, least over the stages, common mode, 60 to 150 GHz           above 1         1.59       11
Determinant, stages, common mode, 60 to 150 GHz                at most 1       0.639      9
Stretch: output imbalance (dB)                                 at most 0.5     1.2e-5     11
=============================================================  ==============  =========  ======

Over the same samples the S21 peak lies between 27.75 and 29 GHz, and the
imbalance at the output-stage collectors reaches 0.33 dB (sample 5). The
output imbalance is about 1e-5 dB because the coupled-inductor balun has no
interwinding capacitance, so its grounded centre tap splits the secondary
voltage evenly whatever the collectors do. The figure says nothing about a
drawn balun.

5 Typical curves
================

S21 and S11 at the five corners are plotted from 1 to 60 GHz in the first
figure and up to 150 GHz in the second. The shaded band is 22 to 26 GHz, and
the dashed lines are the S21 and S11 limits.

.. figure:: sparam.png
   :width: 600px

   S21 and S11 from 1 to 60 GHz. sparam runs of ``make curves`` at the five
   corners, mixed netlist (input pair and bias generator extracted, cascode
   stages schematic).

.. figure:: sparam_150g.png
   :width: 600px

   S21 and S11 from 1 to 150 GHz. Same runs and netlist as above.

The noise figure is plotted over the 22 to 26 GHz sweep of the noise bench.
It falls with frequency across the band at every corner.

.. figure:: noise.png
   :width: 600px

   Noise figure with a 50 ohm source at 290 K. noise runs of ``make curves``
   at the five corners, mixed netlist (input pair and bias generator
   extracted, cascode stages schematic).

The compression curves against the available input power at 24 GHz are
plotted below, with the circuit at tt drawn solid and the model at each
corner dashed. The levels, the settling rule and every figure of the curves
are tabulated in ``doc/sweep.rst``. The circuit's output power peaks at
7.50 dBm with -4 dBm in, and its supply current rises from 19.76 mA at
-40 dBm to 43.22 mA at -2 dBm.

.. figure:: compression.png
   :width: 600px

   Output power, gain, supply current and the largest HBT VCE against the
   available input power at 24 GHz. ``make sweep`` on 2026-12-23, 05:31 to
   05:51 UTC. Circuit sweep at tt on the mixed netlist (input pair and bias
   generator extracted, cascode stages schematic), and the model fitted at
   each of the five corners from block runs on the same netlist.

The largest VCE of the circuit is 1.183 V at -22 dBm, where the vce_swing row
holds it. It rises to 1.482 V at -16 dBm and 1.545 V at -15 dBm, so it
passes 1.5 V between -16 and -15 dBm of input at tt, at the common-base
devices of the output stage (col3 to mid). The available input power must
therefore stay at or below -16 dBm, as in section 3. The sweep ran at tt
only. At ff_cold the compression bench already gives 1.397 V at -22 dBm,
against 1.183 V at tt, so the level at which 1.5 V is passed there can lie
below -16 dBm. It was not measured.

6 Power-down and wake-up
========================

With pd high, sg13_hv switches open the emitter leg of every mirror's
reference device and the low leg of every cascode divider, shunts take the
reference current to ground and pull every CE base line low, and the stage-1
PMOS feed opens while its shunt closes the fed node to ground. Each cascode
base then rests at vccb through its upper resistor. On enable the bias is
released before the stage-1 feed closes, and on power-down the feed opens
before the bias is removed, so no HBT sees more than 1.5 V from collector to
emitter in any state with the reference current present. XMhn, which holds
the bleeder control pdh low while active, takes en, so it is off before the
kick on power-down lifts pdh (``doc/notes.rst``, section 9.5).

With pd low and no reference current the input pair carries no current and
its collector-emitter voltage equals vcc1, which fails the 1.5 V rule above
a 1.5 V supply, so pd must stay high until the reference has settled.

The wakeup bench starts from the power-down operating point, enables the
amplifier at 20 ns with a 0.1 ns edge on pd, holds it active for 1 us and
powers it down at 1020 ns for 200 ns more. The pd edge cases follow up to
4820 ns. Each stage's settled current is its mean from 990 to 1015 ns, and
the wake-up error is its deviation at 120 ns. The power-down current is the
greater of the means over 5 to 19 ns and over 1200 to 1220 ns. The largest
VCE is taken over every HBT of the chain and the bias generator through the
whole run. The figures of the full sign-off run at each corner are given in
the following table.

=================================================  =======  =======  =======  =======  =======
Figure                                             tt       ss_hot   ss_cold  ff_cold  ff_hot
=================================================  =======  =======  =======  =======  =======
vcc1, input pair (mA)                              5.98     7.86     4.79     4.70     7.65
vcc2, gain stage (mA)                              6.01     8.11     4.66     4.57     8.02
vcc3, output stage (mA)                            7.54     10.11    5.85     5.71     10.08
vccb, bias generator (mA)                          0.223    0.240    0.189    0.251    0.260
Active supply current (mA)                         19.75    26.32    15.49    15.24    26.01
Active power, reference included (mW)              30.49    37.95    22.40    25.07    42.65
iref pin (V)                                       0.861    0.829    0.914    0.890    0.778
Largest current after enable, over active          1.144    1.035    1.178    1.291    1.094
Time to 2 %, input pair (ns)                       36.7     62.7     43.2     24.6     33.6
Time to 2 %, gain stage (ns)                       14.0     27.6     32.0     18.0     11.8
Time to 2 %, output stage (ns)                     27.7     29.4     32.7     18.3     12.0
Stage current error 100 ns after enable (%)        0.0042   0.048    0.027    0.030    0.0029
Power-down current before enable (uA)              0.130    0.104    0.098    0.226    0.256
Power-down current 180 to 200 ns after entry (uA)  0.289    0.318    0.162    0.328    0.537
Largest HBT VCE, whole run (V)                     1.210    1.269    1.064    1.346    1.465
=================================================  =======  =======  =======  =======  =======

The power-down current is set by the window after entry at every corner.
Because XMhn takes en, pdh sits higher through the first microsecond of
power-down and the midpoint bleeders draw more, so the row's figure at
ff_hot is 0.537 uA against its 2 uA limit. The largest VCE of the run is
that of the output stage's common-emitter devices at tt, ss_hot and ff_hot
and of the input pair at ss_cold and ff_cold. At ff_hot it is reached in
the slow pd fall (below), 1.465 V against 1.5 V.

The total supply current through the first 1220 ns of the tt run is
plotted below. It overshoots to 22.6 mA about 25 ns after enable and then
settles at 19.75 mA. After power-down entry it falls under 1 uA within
14 ns and is still falling at 1220 ns, where its 1 ns mean is 0.28 uA.

.. figure:: wakeup.png
   :width: 600px

   Total supply current of vcc1 to vcc3 and vccb, linear and logarithmic,
   with the enable and power-down edges dashed. wakeup run of ``make
   curves`` at tt, mixed netlist (input pair and bias generator extracted,
   cascode stages schematic). Each point is a 1 ns mean, because in
   power-down the run's supply current alternates by about 12 uA from one
   time point to the next. The step at the right edge is the start of the
   half-supply case at 1220.1 ns.

After its power-down hold ends at 1220 ns the bench holds pd at half the
supply for 1 us and returns it to the supply for 200 ns. It then lets pd
fall to 0 over 1 us, keeps it there for 200 ns, lets it rise back to the
supply over 1 us and holds it for 200 ns more. Both ramp directions are run,
because enable and power-down rest on different orderings of the inverter
chain. Each case is judged over its 1 us and the 200 ns after it, and its
mean current over the 1 us alone. The current is the sum of the four
supplies with the reference excluded, and the ratio divides the largest
current of a case by the active current of the same run. The rows hold
every case to 1.5 V of VCE and to 1.5 times the active current. The figures
of the full sign-off run are given in the following table, with the row of
each judged figure in parentheses.

=====================================================  =======  =======  =======  =======  =======
Figure                                                 tt       ss_hot   ss_cold  ff_cold  ff_hot
=====================================================  =======  =======  =======  =======  =======
Half the supply (V)                                    0.75     0.70     0.70     0.80     0.80
pd where en crosses half the supply, slow fall (V)     0.716    0.695    0.642    0.743    0.765
pd where en crosses half the supply, slow rise (V)     0.746    0.732    0.740    0.763    0.784
Half supply, largest VCE (V, vce_pd_mid)               1.020    1.210    0.787    0.983    1.328
Half supply, largest current (mA)                      0.213    27.33    0.453    0.208    0.327
Half supply, mean current (mA)                         0.080    25.45    0.004    0.156    0.327
Half supply, current over active (current_pd_mid)      0.011    1.038    0.029    0.014    0.013
Slow fall, largest VCE (V, vce_pd_fall)                1.205    1.229    1.062    1.344    1.465
Slow fall, largest current (mA)                        22.64    27.26    18.25    20.13    28.74
Slow fall, current over active (current_pd_fall)       1.146    1.036    1.178    1.321    1.105
Slow rise, largest VCE (V, vce_pd_rise)                1.120    1.108    1.064    1.344    1.334
Slow rise, largest current (mA)                        19.85    26.38    15.50    15.59    26.38
Slow rise, current over active (current_pd_rise)       1.005    1.002    1.000    1.024    1.014
=====================================================  =======  =======  =======  =======  =======

The pin is read by the first inverter alone, and the second and third
restore full levels, so at half the supply no shunt, emitter switch or feed
sits in its linear region. Half the supply lies between the two crossings at
ss_hot and ss_cold and at most 37 mV above them elsewhere, so its reading
depends on the corner. At ss_hot the amplifier enables fully, and its
largest current is that of the enable. At the other corners it stays
powered down, the stages draw under 0.1 uA, and the current of the hold is
drawn from vccb by the first inverter. A pd driven from a source that can
rest between the rails needs its own hysteresis ahead of the macro.

On either ramp the sequence runs as on a clean edge. The largest current of
the slow fall is within 2.4 % of that of the clean enable at 20 ns in the
same run (ff_cold), and that of the slow rise within 2.4 % of the active
current. Before XMhn took en, the slow fall began with the midpoints of the
cascode stages drifted up on leakage since the power-down 2 us earlier, and
it took their common-emitter devices to 1.551 V at ff_hot
(``doc/notes.rst``, section 9.5).

7 Stability
===========

Rollett K and the magnitude of the S determinant of the full sign-off run
are given at each corner in the tables below. The chain figures come from
the sparam bench, rfin against the differential output. The stage figures
come from the stability bench, which measures each stage with its windings
and neighbours attached through DC-blocked ports on its base pair and
collector pair, in differential and common mode, and give the least K and
the greatest determinant over the three stages. At every corner the least
stage K is the input pair's, in both modes and both bands. The worst
figures over the 16 mismatch samples are in section 4.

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

* Input. A ladder from rfin to gnd of rin and lin in series, then lsh
  beside rsh and csh in series, with a trap of rtr, ltr and ctr in series
  across rfin and gnd, fitted to S11 from 22 to 26 GHz. The trap follows a
  resonance of the input block at the top of the band. It is fitted only
  where the ladder alone misses S11 by more than 0.01 in log S11, and is
  otherwise left open (rtr of 5e13 ohm, ltr = 0). A network that misses S11
  by more than 0.1 in log S11 is refused.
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
bench on the same netlist, from the full sign-off run of section 10.

===========================================  =======  =======  =======  =======  =======
Figure                                       tt       ss_hot   ss_cold  ff_cold  ff_hot
===========================================  =======  =======  =======  =======  =======
S21 at 24 GHz, model (dB)                    19.297   19.038   19.120   19.483   19.272
S21 at 24 GHz, whole chain (dB)              19.300   19.041   19.123   19.487   19.276
Model against circuit (dB, at most 1)        0.0034   0.0023   0.0036   0.0036   0.0032
S11 at 24 GHz, model (dB)                    -15.23   -28.49   -19.27   -12.71   -13.13
S11 at 24 GHz, whole chain (dB)              -14.50   -22.02   -17.20   -12.45   -12.82
Input P1dB, model (dBm)                      -18.49   -18.32   -21.93   -20.22   -16.40
Input P1dB, circuit (dBm)                    -18.75   -18.44   -21.91   -20.46   -16.48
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

``make views`` was run on 2026-12-23 from 06:31 to 06:36 UTC and ended
with status 0. Read back with scikit-rf, its Touchstone files give a
differential S21 at 24 GHz of 19.30, 19.04, 19.12, 19.49 and 19.28 dB at
tt, ss_hot, ss_cold, ff_cold and ff_hot (mixed netlist), and the tt card
loaded as above into a three-port .sp run gives 19.30 dB and an S11 of
-15.23 dB (model).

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

Every figure of this datasheet comes from the runs in the following table,
all made on 2026-12-23. The mixed netlist is that of section 4 (rodex_input
and rodex_bias extracted, rodex_bias with its parallel fingers merged by
``make bias-named``, rodex_gain and rodex_output schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 26

   * - Run
     - Time (UTC)
     - Corners and netlist
     - Used in
   * - ``signoff run signoff/rodex.toml``
     - 05:43 to 05:56
     - five corners, 16 mismatch samples at tt where rows ask, mixed
     - sections 3, 4, 6 and 7, and the repeat of section 8's figures
   * - ``make sweep``
     - 05:31 to 05:51
     - circuit at tt, mixed, and the model fitted at the five corners
     - sweep rows of section 4, compression curve of section 5,
       ``doc/sweep.rst``
   * - ``make curves``
     - 06:05 to 06:07
     - sparam and noise at the five corners, wakeup at tt, mixed
     - curves of sections 5 and 6
   * - ``signoff sim signoff/rodex.toml model --corner CORNER --samples 0``
     - before 05:35
     - each corner alone, mixed
     - section 8

The full run ended SIGNOFF PASS, with 46 of 46 spec items met and 3 of 3
planted faults caught, including the mirror-ratio fault, which fails
stage3_current_ratio. Its figures were read from the run.log and post.log
of every bench at every corner and sample, and the noise figures at 22 and
26 GHz were computed from its noise records with ``measure.noise``. The
runs of ``make curves`` printed the same figures as the full run's sparam,
noise and wakeup benches at the same corners, and the rerun of the tt wakeup
deck by ``tools/datasheet_curves.py currents`` only writes the supply
currents for the plot. The model runs of section 8 were made one corner at a
time, and the full run's model bench repeats their figures to the digits
given there. The block boxes of section 9 were read again from the GDS files
that ``make curves`` wrote and are unchanged.

Not run for this datasheet are the circuit sweep at corners other than tt,
the compression sweep with the cascode stages extracted, and the corner
crossings of ``benches/crossings.toml``. The mismatch samples cover the tt
corner only.

11 Open rows
============

The rows below stand in ``signoff/pending``. Their keys are the project's
own and hold back no check of signoff, so the full run still ends with
SIGNOFF PASS. Their reasons are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Row
     - Reason
   * - layout
     - All four blocks are drawn and pass DRC, LVS and their own row alone,
       but the chain takes the cascode stages from their schematics. With
       them extracted the input P1dB falls to -25.2 dBm at tt. Three
       attempts at a fix still compressed by more than 1 dB at -22 dBm at
       ss_cold, and two of them raised the noise figure above 6 dB at 125 C
       (sections 8.3 and 8.4 of ``doc/notes.rst``).
   * - nf_typical_stretch
     - The stretch noise figure at tt is 4.59 dB against 4.5 dB. Three
       attempts on the gain stage's damping and degeneration met it (4.27 to
       4.41 dB), but each took the input P1dB at ss_cold to about
       -23.5 dBm, under its -22 dBm limit (section 11 of
       ``doc/notes.rst``). A stretch row gates nothing.
