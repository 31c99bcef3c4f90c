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
models outside the drawn core, and the brackets give the netlist that the
sign-off simulates for each drawn block.

::

   rfin ─ input balun ─┬─ bases ─────┐
    50 Ω   P : G, S    └─ emitters ──┴─ input pair ─ interstage A ─ gain stage ─ interstage B ─ output stage ─ output balun ─ outp/outn
                          (crossed)     (CE, neutralised)           (cascode)                  (cascode)                     100 Ω diff
                                        [extracted]                 [extracted]                [extracted]
   iref, pd ─ bias generator [extracted] ─ base lines, cascode bases, stage-1 feed gate

The blocks and their files are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 22 36 24

   * - Block
     - File
     - Contents
     - Netlist in the chain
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
     - gm-boosted CE pair, base stoppers, neutralisation, switched stage-1
       feed
     - extracted
   * - rodex_gain
     - circuit/gain.sp
     - degenerated cascode gain stage, collector dampers to vcc, midpoint
       bleeders, decoupling
     - extracted
   * - rodex_output
     - circuit/output.sp
     - degenerated cascode output stage, base stoppers, collector tuning
       and feed, midpoint bleeders, decoupling
     - extracted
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
     - about 0.86 V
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
stage holds over temperature. The iref pin settled at 0.861 V at tt in the
wakeup bench of the earlier sign-off run of section 10, with the bias
generator extracted. The pin voltage is not a row, and the figures
recorded from the sign-off run on the whole extraction do not include it.
The benches drive pd through 1 kohm.

The input power limit keeps every HBT within 1.5 V from collector to
emitter. It is an operating limit rather than a row of the sign-off, and it
was found by the compression sweep of ``make sweep`` of section 10, at tt
only, on the circuit before the re-plan. In that sweep the largest HBT VCE
was 1.482 V at -16 dBm and 1.545 V at -15 dBm, at the common-base devices
of the output stage. The sweep has not been run on the delivered circuit.
At -22 dBm the delivered circuit's largest VCE is greatest at ff_cold
(section 4), so there 1.5 V can be passed below -16 dBm.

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

The characteristics are given in the following table. Every figure comes
from the sign-off run of section 10, with all four blocks simulated from
their extracted layouts (capacitance only). Typ is the tt corner, and Worst
is the worst of the five corners, with the corner in parentheses. The
figures recorded from the run give no other corner of a row. The last
column names the bench.

.. list-table::
   :header-rows: 1
   :widths: 30 18 9 17 6 12 8

   * - Parameter
     - Conditions
     - Typ
     - Worst
     - Unit
     - Limit
     - Bench
   * - S21, rfin to outp-outn, least in band
     - 22 to 26 GHz
     - 17.81
     - 15.45 (ff_cold)
     - dB
     - at least 14
     - sparam
   * - Spread of S21 in band
     - 22 to 26 GHz
     -
     - 2.35 (ff_cold)
     - dB
     -
     - sparam
   * - S11, greatest in band
     - 22 to 26 GHz
     - -10.92
     - -10.24 (ss_hot)
     - dB
     - at most -8
     - sparam
   * - Noise figure
     - 24 GHz, 290 K source
     - 5.22
     - 5.77 (ss_hot)
     - dB
     - at most 6
     - noise
   * - Gain at 24 GHz in a transient after enable
     - -40 dBm, tone from 100 ns after enable
     - 19.23
     - 16.72 (ss_cold)
     - dB
     - at least 14
     - function
   * - Input P1dB
     - 24 GHz
     - -19.33
     - -21.17 (ss_hot)
     - dBm
     - at least -22
     - compression
   * - Largest HBT VCE with the swing
     - -22 dBm at 24 GHz
     - 1.220
     - 1.417 (ff_cold)
     - V
     - at most 1.5
     - compression
   * - Least VCE of the cascodes' common-emitter devices
     - -22 dBm at 24 GHz
     - 0.530
     - 0.395 (ss_cold)
     - V
     - at least 0.4, project, open
     - compression
   * - Active power, reference included
     - pd low
     - 30.3
     -
     - mW
     - at most 32 at tt
     - wakeup
   * - Power-down supply current, reference excluded
     - pd high
     - 0.21
     - 0.44 (ff_hot)
     - uA
     - at most 2
     - wakeup
   * - Stage current error, worst stage
     - 100 ns after enable
     - 0.0013
     - 0.028 (ss_cold)
     - %
     - at most 2
     - wakeup
   * - Largest HBT VCE, whole wake-up run
     - every state and pd edge case
     -
     - 1.376 (ff_hot)
     - V
     - at most 1.5
     - wakeup
   * - Largest supply current over active, pd edge cases
     - section 6
     -
     - 1.118 (ss_cold)
     -
     - at most 1.5, project
     - wakeup
   * - Stage current over N x Iref(T) / 8, farthest from 1
     - block runs, pd low
     -
     - 0.961 (input pair, ff_hot)
     -
     - 0.94 to 1.06, project
     - model

The limits are those of the specification, apart from the rows marked
project, which are the project's own rows in ``signoff/rodex.toml``. The
least VCE of the cascodes' common-emitter devices misses its row at
ss_cold and is open (section 11). The stretch goal of a 4.5 dB noise figure
at tt is missed by 0.72 dB. Active power is specified at tt only, and the
run reports it there alone. The stage currents follow the PTAT reference,
so the power at the hot corners is above that at tt.

The compression bench interpolates its P1dB between its levels (-40, -28,
-22, -18, -15 and -12 dBm). In the same run the input P1dB is -20.15 dBm
at ss_cold and -20.98 dBm at ff_hot, and at ss_cold the largest ratio of a
stage's 24 GHz current to its bias at -22 dBm is 0.574 (gain stage).

The worst figures over the 16 mismatch samples at tt of the same run are
given in the following table. Every sample meets its row.

=====================================================  ==============  =========
Row                                                    Limit           Worst
=====================================================  ==============  =========
S21, least from 22 to 26 GHz (dB)                      at least 14     17.47
S11, greatest from 22 to 26 GHz (dB)                   at most -8      -10.50
Noise figure at 24 GHz (dB)                            at most 6       5.38
K, chain, differential, 1 to 60 GHz                    above 1         2642
K, least over the stages, common mode, 1 to 60 GHz     above 1         2.31
Stretch: output imbalance (dB)                         at most 0.5     1.1e-5
=====================================================  ==============  =========

The output imbalance is about 1e-5 dB because the coupled-inductor balun has
no interwinding capacitance, so its grounded centre tap splits the secondary
voltage evenly whatever the collectors do. The figure says nothing about a
drawn balun.

5 Typical curves
================

No curves of the delivered circuit have been drawn. ``make curves`` draws
S21, S11 and the noise figure at the five corners and the supply current
through wake-up at tt into ``doc/``, and ``make sweep`` the compression
curves (``doc/sweep.rst``), each from runs of the whole extraction.

6 Power-down and wake-up
========================

With pd high, sg13_hv switches open the emitter leg of every mirror's
reference device and the low leg of every cascode divider, shunts take the
reference current to ground and pull every CE base line low, and the stage-1
PMOS feed opens while its shunt closes the fed node to ground. Each cascode
base then rests at vccb through its upper resistor. XMhn, which holds the
bleeder control pdh low while active, takes en, so it is off before the
kick on power-down lifts pdh (``doc/notes.rst``, section 9.5).

On enable the bias is released before the stage-1 feed closes, and on
power-down the feed opens before the bias is removed, so no HBT sees more
than 1.5 V from collector to emitter in any state with the reference
current present.

With pd low and no reference current the input pair carries no current and
its collector-emitter voltage equals vcc1, which fails the 1.5 V rule above
a 1.5 V supply, so pd must stay high until the reference has settled.

The wakeup bench starts from the power-down operating point, enables the
amplifier at 20 ns with a 0.1 ns edge on pd, holds it active for 1 us and
powers it down at 1020 ns for 200 ns more. Its reference is present from
time zero. The pd edge cases follow up to 4820 ns. Each stage's settled
current is its mean from 990 to 1015 ns, and the wake-up error is its
deviation at 120 ns. The power-down current is the greater of the means
over 5 to 19 ns and over 1200 to 1220 ns. The largest VCE is taken over
every HBT of the chain and the bias generator through the whole run. The
bench's figures are those of the wakeup rows in section 4.

After its power-down hold ends at 1220 ns the bench holds pd at half the
supply for 1 us and returns it to the supply for 200 ns. It then lets pd
fall to 0 over 1 us, keeps it there for 200 ns, lets it rise back to the
supply over 1 us and holds it for 200 ns more. Both ramp directions are run,
because enable and power-down rest on different orderings of the inverter
chain. Each case is judged over its 1 us and the 200 ns after it. The
current is the sum of the four supplies with the reference excluded, and
the ratio divides the largest current of a case by the active current of
the same run. The rows hold every case to 1.5 V of VCE and to 1.5 times the
active current.

The pin is read by the first inverter alone, and the second and third
restore full levels, so at half the supply no shunt, emitter switch or feed
sits in its linear region. The first inverter has no hysteresis, so a pd
driven from a source that can rest between the rails needs hysteresis of
its own ahead of the macro.

7 Stability
===========

Rollett K and the magnitude of the S determinant of the sign-off run are
given in the following table. The chain figures come from the sparam bench,
rfin against the differential output. The stage figures come from the
stability bench, which measures each stage with its windings and neighbours
attached through DC-blocked ports on its base pair and collector pair, in
differential and common mode, and gives the least K and the greatest
determinant over the three stages. Typ is the tt corner, and Worst the
worst of the five corners. The worst figures over the 16 mismatch samples
are in section 4.

===============================================  =========  ======  ===============
Figure                                           Limit      Typ     Worst
===============================================  =========  ======  ===============
K, chain, differential, 1 to 60 GHz              above 1    2643    2469 (ff_cold)
Determinant, chain, differential, 1 to 60 GHz    at most 1  0.741   0.777 (ff_cold)
K, stages, differential, 1 to 60 GHz             above 1    2.38    2.22 (ff_hot)
K, stages, common mode, 1 to 60 GHz              above 1    2.52    1.70 (ff_cold)
Determinant, stages, common mode, 1 to 60 GHz    at most 1  0.764   0.769 (ss_cold)
K, chain, differential, 60 to 150 GHz            above 1    886     852 (ff_cold)
K, stages, differential, 60 to 150 GHz           above 1    1.54    1.17 (ff_hot)
K, stages, common mode, 60 to 150 GHz            above 1    1.53    1.21 (ff_cold)
===============================================  =========  ======  ===============

The 1 to 60 GHz rows of the chain and of the common mode are the
specification's. The stage rows in differential mode and the 60 to 150 GHz
rows are the project's own, because the HBTs keep gain far above 60 GHz and
a chain K can hide one unstable stage. The coupled-inductor windings have
no interwinding capacitance and a Q that rises above 24 GHz, so figures
above about 50 GHz are only as good as that model.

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
stages, so that vsat carries the compression of the gain stage as well as
that of the output stage. The bench then compiles the model, runs it, and
compares it with whole-chain runs that no fit uses. The greatest
differences over the five corners in the sign-off run of section 10 are
given in the following table.

==================================================  ============  ========
Figure                                              Limit         Greatest
==================================================  ============  ========
S21 at 24 GHz (dB)                                  at most 1     0.0015
S11, 22 to 26 GHz (dB)                              at most 1     0.012
Gain compression at -22 dBm against -40 dBm (dB)    at most 0.5   0.129
==================================================  ============  ========

The bench also holds each stage's current in its block run against its share
of the reference, N x Iref(T) / 8 with N of 48, 48 and 60, to 6 % at every
corner (section 4).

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
``layout/rodex_layout.py`` (``make layout``), and the chain simulates all
four from their extracted layouts (capacitance only). Each block's own
configuration (``signoff/rodex_input.toml``, ``rodex_gain.toml``,
``rodex_output.toml`` and ``rodex_bias.toml``) runs DRC, LVS and the
block's DC current row, the RF stages' on a resistive extraction. The
input pair's row on that extraction is a tool item (section 11). The input
pair is shown below.

.. figure:: layout.png
   :width: 600px

   rodex_input, the gm-boosted input pair with its base stoppers, drawn by
   ``make layout-png`` on 2026-12-23.

The bounding box of each block's top cell is given in the following table.
The boxes were read with KLayout's Python (``$PYTHON_EXE``, the ``dbbox``
of the top cell) from the GDS files that ``make layout`` wrote into
``build/gds`` on 2026-12-23 at 23:22 UTC. The blocks are not yet placed in
one core and the transformers are not drawn, so the sum is the area of the
drawn blocks, not of the macro.

============  ==========  ===========  ==========
Block         Width (um)  Height (um)  Area (um2)
============  ==========  ===========  ==========
rodex_input   115.70      187.83       21732
rodex_gain    122.53      147.70       18098
rodex_output  154.23      146.90       22656
rodex_bias    257.18      222.76       57289
sum                                    119775
============  ==========  ===========  ==========

10 Runs
=======

The figures of this datasheet come from the runs in the following table,
all made on 2026-12-23. The circuit of the two earlier runs is that before
the re-plan of section 12 of ``doc/notes.rst``, with rodex_input and
rodex_bias extracted and the cascode stages on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 26

   * - Run
     - Time (UTC)
     - Corners and netlist
     - Used in
   * - ``make signoff`` (``signoff run signoff/rodex.toml``)
     - 15:51 to 16:16
     - five corners, 16 mismatch samples at tt where rows ask, all four
       blocks extracted (capacitance only)
     - sections 4, 7 and 8
   * - ``signoff run signoff/rodex.toml``
     - 05:43 to 05:56
     - five corners, earlier circuit
     - iref pin voltage of section 3
   * - ``make sweep``
     - 05:31 to 05:51
     - circuit at tt, earlier circuit
     - input power limit of section 3
   * - ``make layout`` and ``make layout-png``
     - 23:22
     - the four drawn blocks
     - section 9

The sign-off run on the whole extraction ended SIGNOFF OPEN, with 48 of 49
spec items met and 3 of 3 planted faults caught, including the mirror-ratio
fault, which fails stage3_current_ratio. The figures recorded from it are
the tt figure and the worst corner or sample of each row. The input P1dB at ss_cold and
ff_hot and the stage current ratio at -22 dBm in section 4 come from the
same run's compression bench (``doc/notes.rst``, section 13.5).

Not run on the delivered circuit are ``make curves``, ``make plots``,
``make sweep``, ``make views`` and the corner crossings of
``benches/crossings.toml``. The mismatch samples cover the tt corner only.

11 Open rows
============

The rows below stand in ``signoff/pending``. A row keyed NAME:CHECK:ITEM
turns the run of its configuration into SIGNOFF OPEN, and
nf_typical_stretch is the project's own key, which gates nothing. Their
reasons are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Row
     - Reason
   * - rodex:spec:vce_ce_swing
     - The least collector-emitter voltage of the cascodes' common-emitter
       devices at -22 dBm is 0.395 V at ss_cold against 0.4 V. Four
       recorded attempts gave 0.373, 0.391, 0.395 and 0.402 V. The last met
       the row only by moving the later stages' currents with their base
       lines, which took the bias unit error to 14.9 % at ss_hot, so it was
       not kept. The row needs about 10 mV more headroom at ss_cold
       (section 13.3 of ``doc/notes.rst``).
   * - rodex_input:spec:pair_current
     - A tool item. Magic's resistive extraction joins all six emitters of a
       side at one device and lumps the wiring from there to the 1.78 ohm
       rsil into one resistor. On that extraction the row reads 5.3 to
       13.2 % against 6 %, and on the capacitance-only one 0.4 to 3.9 %.
       The layout script's per-device feed check (worst 5.89 ohm against
       6.24 ohm) stands in.
   * - nf_typical_stretch
     - The stretch noise figure at tt is 5.22 dB against 4.5 dB. The input
       base stoppers that the stage's K above 100 GHz needs cost about
       0.17 dB an ohm, and the earlier three attempts (section 11 of
       ``doc/notes.rst``) each moved the input P1dB at ss_cold below its
       limit. A stretch row gates nothing.
