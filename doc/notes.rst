.. ----------------------------------------------------------------------------
.. notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==========================
Rodex design notes
==========================

1 Design failures
=================

Each failure below was met in simulation of the schematic. The corner and
the figure are those of the run that showed it.

1.1 Input resonance in band at ss_hot
-------------------------------------

With the base and emitter windings tuned at typical, the input impedance
showed a series resonance near 29 GHz whose real part fell to about 4 ohm.
The wcs capacitors and slow HBTs of ss_hot pulled it to 25 GHz, and S11
reached -1.9 dB in band. At ff_cold the same resonance went negative (K
below 0 near 31 GHz). A 1.8 ohm rppd in each emitter of the input pair lifts
the real part of the input impedance, and a 1.4 kohm rppd across the stage-1
collectors damps the interstage tank that feeds the resonance through the
base-collector capacitance. The windings were then tuned again over all five
corners at once.

1.2 Common-mode resonance of the input pair
-------------------------------------------

The stability bench found a common-mode K of 0.6 near 3 GHz at typical. The
leakage inductance of the half windings resonates with the 2 pF decoupling
of the base tap and of the fed node, and common-mode gain is high there. A
20 ohm rppd in series with each of these capacitors damps it (K above 1.3)
and leaves the differential mode untouched, because no differential current
flows in a centre tap.

1.3 Over-neutralised input pair
-------------------------------

With 5 um neutralisation capacitors the chain's S11 exceeded 0 dB near
60 GHz at typical, while 3.6 um left the 31 GHz resonance of 1.1 unstable at
ff_cold. 4.0 um is the value used.

1.4 Cascode stages refused by the K measurement
-----------------------------------------------

A cascode's reverse isolation puts ``|S12 x S21|`` of its two-port below
-100 dB up to 31 GHz in common mode, so the measurement refused every
cascode stage. At a point under the floor ``|S12 x S21|`` is now taken at the
floor, which keeps K finite and leaves its sign to the two reflections, as
for any unilateral two-port, and overstates no margin. A two-port with no
point above the floor is still refused (the ideal balun case). The first
form of this change refused a unilateral point with a reflection of 1 or
more, which turned the planted fault into a crash instead of a failing K.

1.5 Stage-1 feed too weak at ss_hot
-----------------------------------

At ss_hot the PTAT reference asks 7.9 mA of the input pair, and the 400 um
feed PMOS dropped 0.9 V at 1.4 V supply. The pair saturated (0.13 V) and ran
12% low. The PMOS is now 800 um.

1.6 Power-down sequencing of the bias
-------------------------------------

The emitter-switch gates first sat behind a resistor on the enable line, so
the bias died before the feed opened on power-down and the fed node stayed
near vcc1. A third inverter now drives those gates. The gate capacitance of
the long pdh limiter then kicked pdh below ground, so its gate is grounded
and a small kick capacitor lifts pdh. The first feed ramp closed while the
taps were at 0.65 V, which gave 1.28 V collector-emitter at 1.8 mA. The ramp
now starts from the delayed gate line and is slower.

1.7 Uncrossed emitter secondary
-------------------------------

Connecting the emitter secondary uncrossed does not turn the boost into a
plain loss. The emitter-current feedback through the balun then gives a
negative input resistance, so S11 rises to +8 dB and K falls below 0, while
the linear S21 stays above 21 dB. The planted fault is therefore aimed at
the s11 and k_differential rows. With the re-planned gain of section 2 the
fault also takes S21 under its limit (13.1 dB at tt, ``signoff sim
signoff/rodex.toml sparam`` on a patched copy).

1.8 Over-compensation at a corner crossing
------------------------------------------

``make crossings`` showed the chain's S11 at 1.02 near 60 GHz (K -385) at
ff_cold with wcs passives, a crossing the five sign-off corners leave out.
The larger wcs neutralisation capacitors over-compensate the pair there. A
20 ohm rppd in series with each neutralisation capacitor damps it, and the
crossing's least K is then 625 (exploration run of the sparam deck) with the
five corners unchanged within 0.1 dB.

1.9 Fed node left charged at power-down
---------------------------------------

At ff_cold the stage-1 pair saw 1.65 V after power-down (wakeup bench). The
fed-node shunt was driven by pdh, which sits near 0.78 V in power-down, so
it barely conducted and the energy of interstage A stayed on the fed node.
The shunt now shares the feed's gate. The feed then still opened too slowly
after the 800 um widening, so the pair current fell while the feed was on
and the node rose to 1.6 V, and a 160 um pull-up on the feed gate (from
40 um) fixed that. The peak is now 1.35 V at ff_cold.

1.10 Compression levels measured before they settled
-----------------------------------------------------

The compression bench kept 1.5 to 2 ns of each level, while the base lines
and tap capacitors were still moving under the tone. With two windows of
3 to 4 and 4 to 5 ns, ``signoff sim signoff/rodex.toml compression --corner
tt --samples 0`` on the schematic refused the -22 dBm level, whose output
tone fell 0.074 dB from the first window to the second. Each window also
came out 23 periods long, because ngspice's first saved point lay just
after the 3 ns start. A single-level run of the same deck to 12 ns at
-22 dBm (tt, schematic, outside CI) showed the tone still 0.053 dB above
its final value at 5 ns and 0.009 dB at 7 ns, while the stage-3 current
rose from 7.45 mA quiescent to 39.9 mA. Each level now runs 7 ns and keeps
5 to 7 ns, saved from 4.98 ns so that both windows are whole. The largest
change between the windows is then 0.018 dB (-22 dBm). The same command on
the new bench gives an input P1dB of -16.16 dBm and a peak
collector-emitter voltage of 1.75 V at tt, against -15.52 dBm and 1.81 V
with the old window.

1.11 Input reflection above 1 at a corner crossing
--------------------------------------------------

After the input pair took rsil emitter resistors (section 2.3), ``make
crossings`` gave the chain's input reflection 1.13 near 31 GHz (K -567) at
ff_cold_slow_passives, where the wcs resistors set the neutralisation
damping at about 100 ohm. In a copy of that crossing's sparam run, the
damping about 18 % lower gave K 99, the collector load 18 % lower gave -245, and
the rsil emitter resistors 15 % lower gave -626 (their value at 27 C was
kept, since the pair current rests on it). The damping in series with each
neutralisation capacitor is now 75 ohm (rppd 2.7 um by 0.5 um, drawn and
extracted). The crossing's least K is 74.5, and at the five corners the
input stage's differential K above 60 GHz rose from 1.09 to 1.11 at
ff_cold, S11 is -10.58 dB at ff_cold and NF 5.71 dB at ff_hot (``signoff
sim signoff/rodex.toml sparam noise stability --corner ff_cold,ff_hot,ss_hot
--samples 0``), and the input P1dB is -21.91 dBm at ss_cold (compression
bench, ss_cold, tt and ff_cold).

2 Gain re-plan
==============

2.1 Collector-emitter voltage with the swing (vce_swing)
--------------------------------------------------------

In the first cut the output cascode devices saw 1.80 V at tt and 2.81 V at
ff_cold from collector to emitter at -22 dBm input (``signoff run``,
schematic). The output balun presented only a few ohm at the collectors at
24 GHz, so the output stage needed a base swing about as large as its output
and ran far into its exponential. Attempts 1 to 3 were single-corner
schematic runs of the compression deck, attempt 4 ran at the five corners,
and attempt 5 is the circuit now in place.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Tuning capacitor across the output collectors (cap_cmim 8 um by
       8 um), windings unchanged.
     - VCE 1.77 V at tt against 1.97 V before, S21 up to 24.4 to 29.0 dB,
       input P1dB -18.2 dBm.
   * - 2
     - 2 ohm rppd degeneration in each emitter of the output pair, with the
       stage-3 base line moved to the reference node so that its emitter
       resistance a unit matches the reference copy (60 ohm).
     - VCE 1.77 V at tt and 2.43 V at ff_cold. With the capacitor of
       attempt 1 as well, 1.59 V at tt and 2.00 V at ff_cold.
   * - 3
     - Output balun resized to load the output stage for power (500 pH to
       600 pH, k 0.8, 6 um tuning capacitor), with the degeneration of
       attempt 2.
     - S21 rose to 36 dB, flat. Cutting the gain with a 1.5 mA gain stage
       gave 25 to 28 dB and 1.44 V at tt, but NF 5.2 dB at tt and 6.2 dB
       at ss_hot, and K below 0 at ff_cold. Cutting it with a stepped-down
       interstage B gave 1.16 V at tt with 15.1 to 24.7 dB of S21 ripple.
   * - 4
     - New gain plan. Output balun 592 pH to 307 pH (about 350 ohm across
       the collectors) with a 4 um tuning capacitor and 2 ohm degeneration.
       Gain stage at 3 mA (12 Nx=2 a side) with 2.5 ohm degeneration, a
       9.8 um tuning capacitor and 40 ohm across its collectors.
       Interstage A 397 pH to 307 pH, re-centred at 24 GHz for noise.
       Interstage B 346 pH to 66 pH. Input balun 419, 342 and 105 pH.
       Stage-2 and stage-3 base lines from iref, so every stage has 60 ohm
       of emitter resistance a unit, as the reference copy.
     - ``signoff sim`` on the schematic at the five corners, no mismatch: VCE 1.07 to
       1.38 V, input P1dB -17.0 to -14.6 dBm, NF 3.79 dB at tt and 5.24 dB
       at ss_hot, stage K at least 1.42 in both modes, 29.2 mW. The chain's
       ``|S12 x S21|`` stays below -100 dB from 1 to 60 GHz (at most -107.8 dB),
       so the sparam measurement refuses the chain and the s21, s11,
       k_differential and delta_differential rows give no figure.
   * - 5
     - Gain re-plan, adopted. Output balun 698 pH to 333 pH (k 0.8) with a
       5.15 um tuning capacitor, about 350 ohm across the collectors, and
       14 ohm degeneration a side. Gain stage at 6 mA (12 Nx=2 a side) with
       20 ohm degeneration and 90 ohm across its collectors. The reference
       copy carries 477 ohm a unit and a two-resistor tap string sets the
       stage-1 and stage-3 base lines under iref. Input balun 414, 353 and
       135 pH, interstage A 270 pH to 245 pH, interstage B 354 pH to
       400 pH, neutralisation 4.26 um with 91 ohm in series, cascode
       dividers with a 1.5 um upper leg.
     - ``signoff sim signoff/rodex.toml compression --corner ...
       --samples 0`` with rodex_input extracted and the other blocks on
       their schematics: VCE 1.21 V (ss_cold) to 1.40 V (ff_cold), input
       P1dB -21.87 dBm at ss_cold, -20.2 dBm at ff_cold, -18.8 dBm at tt.

Attempt 4 met the row on the schematic but was refused by the K measurement
of that time, which refused every two-port whose ``|S12 x S21|`` stayed under
-100 dB. The measurement now refuses only a two-port with no forward
transmission. Attempt 5 follows the plan's gain rule: the output balun loads
the collectors for the swing, the output stage has voltage gain, and the
excess gain is removed by degenerating the later stages, with the reference
copy rescaled. The 90 ohm across the gain-stage collectors lowers the Q of
interstage B so that the gain at 24 GHz moves less over the capacitor
corners. Its noise is a few percent of the output noise.

The re-plan had to trade three rows against one another. The following was
found in exploration runs of a copy of the chain deck outside CI (schematic
cascodes, extracted input pair).

* Every dB of gain ahead of the gain stage costs input P1dB at ss_cold,
  where the PTAT bias gives the stages 0.78 of their typical current. With
  the gain stage at 6 mA and 16 ohm, its own transfer fell 0.7 dB at
  -22 dBm at ss_cold (24 GHz tone transient, 6 ns). It now has 20 ohm.
* Every ohm of degeneration in the gain stage costs noise at ss_hot. With
  the gain stage at 5 mA the noise figure at ss_hot rose from 5.0 dB with
  6 ohm to 5.7 dB with 15 ohm, so interstage A was re-centred for stage-1
  gain before the degeneration was raised.
* The S21 limit at ss_hot and the P1dB limit at ss_cold leave about 3 dB
  for the band tilt and the corner spread together. The passband still
  peaks at 26 to 30 GHz, so S21 at 22 GHz sets the least in-band gain.

The figures of attempt 5 at the five corners are those of the results table
in the README, and the rows are met with the margins given there. The input
P1dB at ss_cold is the tightest (0.13 dB above its limit).

2.2 Chain stability above 60 GHz
--------------------------------

With the sparam bench swept to 150 GHz, the first cut's chain gave a
differential K of -264 at 68.5 GHz at ff_cold on the schematic, and with
the drawn input pair -724. The chain's input reflection exceeded 1 from
64.5 to 72.5 GHz. The 20 ohm in series with each neutralisation capacitor
was about 0.2 of the capacitor's reactance there. With 91 ohm the chain's
``|S11|`` above 60 GHz is at most 0.92 and its K at least 1300 at every corner
(``signoff sim signoff/rodex.toml sparam``, rodex_input extracted).

2.3 Input stage stability above 60 GHz (k_stage_differential_hf)
----------------------------------------------------------------

The stability bench gave the drawn input pair a differential K under 1 near
130 GHz at four corners, with both reflections under 1 there (``|S11|`` 0.92,
``|S22|`` 0.72 at ff_cold), so the stage was conditionally stable at that
frequency. On the schematic the same stage gave 2.2 at tt and 1.42 at
ff_cold. Three values of the neutralisation damping were tried first on the
extraction (``signoff sim signoff/rodex.toml stability --corner tt,ff_cold
--samples 0``), attempts 1 to 3 in the table of attempts below.
The damping moved K only a little, so the cause had to be in the drawn
wiring.

To find the parasitic, the run folder of ``signoff sim signoff/rodex.toml
stability --corner ff_cold --samples 0`` (rodex_input extracted) was run
again by hand (``ngspice -b run.sp`` with the kit's ``.spiceinit``, input
pair only, 60 to 150 GHz) with groups of extracted capacitors deleted from
its ``cells.spice``. These exploration runs gave the following least stage K
at ff_cold.

.. list-table::
   :header-rows: 1

   * - Extracted capacitors removed
     - Least stage K, 60 to 150 GHz, ff_cold
   * - none
     - 0.15
   * - all of them
     - 1.42
   * - every one to gnd
     - 0.94
   * - every one on ep, en, emit_p and emit_n
     - 1.12
   * - ep and en to gnd only
     - 0.64
   * - collectors to gnd
     - 0.15
   * - collector or neutralisation node to either base
     - 0.13
   * - base to emitter, both sides
     - 0.22

The mode lives on the emitter nodes. At 128 GHz the stage's differential
input impedance was 4.8 - 28.7j ohm against 35.2 - 28.6j ohm with no
extracted capacitance. A capacitive emitter load turns into a negative
resistance at the base, and here the emitter capacitance resonates with the
half windings of the emitter secondary. Most of what the drawing added on
ep and en came from the 110 um rppd of the degeneration, whose heads held
13.4 fF of the 30.2 fF from ep to gnd and whose outer heads held most of the
12.8 fF from emit_p to gnd, and from its Metal5 strap, 16 um long, to the
emitter bus.

The degeneration is now an rsil, 7 um by 0.5 um (1.78 ohm at 27 C against
1.82 ohm for the rppd), placed between the base bus and the first dummy
with a 5 um strap to the emitter bus. ep to gnd fell to 10.5 fF, emit_p to
gnd to 0.9 fF, and the resistor body nets are gone. The kit's rppd model of
the old size also carries 6.8 fF from each terminal to its body, and the
rsil about 0.4 fF. The whole chain was run for each attempt with rodex_input
extracted (``signoff sim signoff/rodex.toml sparam`` and ``noise``,
``--corner tt,ss_hot,ff_cold --samples 0``). The figures of attempt 2 come
from runs made again on that design before the change. The attempts are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least stage K, 60 to 150 GHz, tt and ff_cold
     - Chain S21, S11 and NF at tt, ss_hot and ff_cold
   * - 1
     - 59 ohm in series with each neutralisation capacitor (rppd 3.4 um by
       0.5 um)
     - 0.47 and 0.05
     - not recorded
   * - 2
     - 91 ohm (2.2 um by 0.5 um)
     - 0.53 and 0.15
     - 15.63, 15.39 and 15.22 dB; -11.46, -11.61 and -10.52 dB; 4.69, 5.45
       and 4.12 dB
   * - 3
     - 125 ohm (1.6 um by 0.5 um)
     - 0.56 and 0.21
     - not recorded
   * - 4
     - 91 ohm, emitter resistors rsil 7 um by 0.5 um, adopted
     - 1.18 and 1.09
     - 15.78, 15.21 and 15.59 dB; -11.31, -12.32 and -10.51 dB; 4.64, 5.57
       and 3.96 dB
   * - 5
     - 91 ohm, emitter resistors rsil 8 um by 0.5 um
     - 1.18 and 1.08
     - 15.92, 15.40 and 15.70 dB; -11.43, -11.65 and -10.56 dB; 4.57, 5.48
       and 3.90 dB

With attempt 4 the least stage K from 60 to 150 GHz is 1.18 at tt, 1.33 at
ss_hot, 1.22 at ss_cold, 1.09 at ff_cold and 1.15 at ff_hot, and the
greatest ``|det S|`` is 0.70 (ff_cold), from ``signoff sim signoff/rodex.toml
stability --corner CORNER --samples 0`` on the extraction. With 16 mismatch
samples (``--samples 16``) K lies from 1.175 to 1.192 at tt and from 1.086
to 1.094 at ff_cold. The least K now sits at 150 GHz at every corner, as on
the schematic. The same runs leave the gain and output stages within 3 % of
their figures before the change, raise the input stage's common-mode K from
60 to 150 GHz at ff_cold from 1.37 to 1.57, and move its differential K from
1 to 60 GHz from 1.64 to 1.58 at ff_cold. The chain's K from 60 to 150 GHz
is above 1700 at tt, ss_hot and ff_cold.

The rsil value follows temperature (tc1 3100 ppm/K against 170 ppm/K for
rppd), while the stage-1 mirror reference keeps rppd emitter resistors. The
pair current therefore runs high when cold and low when hot (section 7),
4.8 % under the mirror at ff_hot with 7 um on the stage-alone bench of
that time, and 3.9 % once that bench's reference also carried the other
stages' base currents (``benches/units1.inc`` to ``units3.inc``, ``signoff
run signoff/rodex_input.toml --only spec``). Attempt 5 centred the current
(3.0 % at worst), but the rsil's lower resistance and the higher pair
current when cold raise the cold gain, and its input P1dB at ss_cold missed
the limit.
The input P1dB from ``signoff sim signoff/rodex.toml compression --corner
CORNER --samples 0`` (rodex_input extracted) is given in the following
table. The figures before the change come from a copy of the design of
attempt 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB before the change
     - Attempt 4
     - Attempt 5
   * - tt
     - -18.52 dBm
     - -18.80 dBm
     - -18.97 dBm
   * - ss_hot
     - -18.40 dBm
     - -18.25 dBm
     - not run
   * - ss_cold
     - -21.59 dBm
     - -21.99 dBm
     - -22.18 dBm
   * - ff_cold
     - -20.11 dBm
     - -20.50 dBm
     - -20.59 dBm
   * - ff_hot
     - not run
     - -16.36 dBm
     - not run

At ss_cold attempt 4 meets the -22 dBm limit by 0.01 dB, against 0.41 dB
before. The small-signal gain there rose from 18.43 to 19.00 dB, and a
6.5 um rsil still gave 18.92 dB and -21.94 dBm with the pair 5.9 % under the
mirror at ff_hot, so the degeneration alone cannot restore the margin. It
would come back with a mirror reference that follows the rsil, or with
about 0.4 dB less gain at ss_cold elsewhere in the chain.

The other corners were run the same way with attempt 4. S21 is 15.71 dB at
ss_cold and 15.41 dB at ff_hot, S11 -12.18 and -10.51 dB, and NF 3.84 and
5.78 dB. Before the change NF was 4.00 and 5.62 dB there, so the rsil's
higher value when hot costs 0.16 dB of noise figure at ff_hot and 0.12 dB at
ss_hot. The wake-up settling, power-down current and VCE rows (wakeup bench)
are met at all five corners, with the VCE at ff_hot 1.467 V before and after
the change.

The stability margin at ff_cold is small. In exploration runs on the
extraction of attempt 4, deleting ep and en to gnd raised K to 1.25 and
deleting ep to en to 1.22. On that of attempt 5, moving the emitter buses
0.4 um further from the axis gave 1.10, and an ideal 200 ohm and 10 fF in
series across the bases gave 1.31, at the cost of a shunt across the input
at 24 GHz. Neither was adopted. The neutralisation damping was later
lowered from 91 to 75 ohm for a corner crossing (section 1.11), which left
this K at 1.11 at ff_cold. The coupled-inductor
windings have no interwinding capacitance and a Q that rises above 24 GHz, so
figures above about 50 GHz are only as good as that model.

3 Bench CPU time
================

Each bench was run alone with ``/usr/bin/time signoff sim
signoff/rodex.toml BENCH --corner CORNER --samples 0`` on one thread, three
at a time on the eight cores, with rodex_input and rodex_bias extracted and
the cascode stages on their schematics (the netlists the sign-off uses).
The times below are user CPU and include the model load and the extraction
of rodex_input. The figures of the earlier run, with the bias generator on
its schematic, are given in parentheses. Each bench's ``minutes`` in
``signoff/rodex.toml`` is its time-out, set with a wide margin over these
times.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - minutes
   * - sparam
     - 7.4 s (6.1 s)
     - 8.6 s (4.9 s)
     - 3
   * - stability
     - 8.5 s (8.9 s)
     - 9.7 s (6.3 s)
     - 3
   * - noise
     - 6.4 s (3.7 s)
     - 6.1 s (3.1 s)
     - 3
   * - compression
     - 163 s (339 s)
     - 188 s (171 s)
     - 20
   * - wakeup
     - 33.4 s (15.2 s)
     - 38.0 s (15.7 s)
     - 5
   * - function
     - 31.0 s (34.6 s)
     - 36.9 s (31.2 s)
     - 5
   * - model
     - 117 s
     - 117 s
     - 10

The wake-up figures are those after the power-down pin edge cases were
added (section 9.5), against the run before them in parentheses. The model
bench (its block runs, the model and a whole-chain sparam run) has no
earlier figure. Its two runs were made side by side, and most of each goes
to the five tone levels of the cascode stages. The compression bench is the longest. Its levels run 7 ns each so that the
bias settles under the tone (section 1.10). On this shared machine the same
run varies by up to 16 % between repeats, and the 339 s of the earlier run
at tt was not repeated. Magic's extraction of the bias generator holds 888
MOS fingers, and with it one compression run at tt took 1046 s, so the
chain reads the extraction with each device's parallel fingers merged into
one (26 devices, section 9.3). A whole ``signoff run signoff/rodex.toml``
with 16 mismatch samples on sparam, stability and noise is limited by the
five compression runs, which run side by side on eight cores.

4 Corner crossings
==================

``make crossings`` runs every bench once at the three crossings that the
five sign-off corners leave out (``benches/crossings.toml``, outside CI).
The figures below come from that run on 2026-12-23, after the rsil emitter
resistors of the input pair (section 2.3) and the bias retrim, with
rodex_input and rodex_bias from their extracted layouts (rodex_bias from
``make bias-named``) and rodex_gain and rodex_output from their schematics.
``make crossings`` keeps only the last corner's run folder, so the benches
at ss_hot_fast_passives, the compression, wakeup and function benches at
ff_hot_low, and the sparam, stability and noise benches at
ff_cold_slow_passives were run again with ``signoff sim
benches/crossings.toml BENCH --corner NAME --samples 0 --out
build/signoff/NAME_BENCH``. Every figure of the reruns equals that of
``make crossings`` where its log prints both.

The crossings give the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low (ff, bcs, 1.4 V, 125 C)
     - ss_hot_fast_passives (ss, wcs HBT, bcs R and C, 1.4 V, 125 C)
     - ff_cold_slow_passives (ff, bcs HBT, wcs R and C, 1.6 V, -40 C)
   * - S21 least, 22 to 26 GHz
     - 15.97 dB
     - 17.59 dB
     - 14.28 dB
   * - S11 greatest, 22 to 26 GHz
     - -10.67 dB
     - -10.21 dB
     - -10.03 dB
   * - NF at 24 GHz
     - 5.59 dB
     - 5.31 dB
     - 4.15 dB
   * - K chain, differential, 1 to 60 GHz and 60 to 150 GHz
     - 1253, 1875
     - 1816, 1897
     - -567 (under the limit of 1), 1778
   * - K least over stages, differential and common mode, 1 to 60 GHz
     - 1.81, 1.24
     - 2.32, 1.08
     - 1.39, 1.49
   * - K least over stages, differential, 60 to 150 GHz
     - 1.16
     - 1.35
     - 1.08
   * - Input P1dB
     - -16.76 dBm
     - -20.23 dBm
     - -19.53 dBm
   * - VCE with the swing at -22 dBm
     - 1.03 V
     - 1.10 V
     - 1.35 V
   * - VCE through power-down and both edges
     - 1.28 V
     - 1.27 V
     - 1.30 V
   * - Stage current error 100 ns after enable
     - 0.006 %
     - 0.035 %
     - 0.020 %
   * - Power-down current
     - 0.20 uA
     - 0.10 uA
     - 0.23 uA
   * - 24 GHz gain after enable
     - 20.0 dB
     - 21.2 dB
     - 17.5 dB

Every determinant, of the chain and of the stages in both modes, is at most
0.87. Every row held at all five sign-off corners is also met at the three
crossings, except the chain's differential K at ff_cold_slow_passives in
this run, which section 1.11 mends.

S21 at ff_cold_slow_passives was 13.9 dB in the crossing run before the
rsil change, because the wcs capacitors move every tank down and the 22 GHz
edge fell under the limit. With the windings unchanged the edge now meets
the limit by 0.28 dB. The rsil's lower value when cold raises the cold gain
(section 2.3), but no run separates its share from that of the bias retrim.
Interstage A at 300 pH had lifted S21 there to 15.9 dB in the earlier run,
but it took S11 at ss_hot to -6.7 dB and raised the gain ahead of the gain
stage, which the input P1dB at ss_cold cannot take. No winding is changed
now.

The chain's differential K at ff_cold_slow_passives was -567 at 30.75 GHz
in that run, where the input reflection at rfin (50 ohm) was 1.13. The
crossing run before the rsil change gave a least K of 110 there. The
frequency is that of the input resonance of section 1.1. Two exploration
runs of the sparam bench at ff, 1.6 V, -40 C and bcs HBTs, from a scratch
copy of ``benches/crossings.toml`` with the passives split, gave a K of -93
with wcs resistors and bcs capacitors (input reflection 1.02 at 30.5 GHz)
and 662 with bcs resistors and wcs capacitors (0.89), so the wcs resistors
take the reflection over 1. The fix is given in section 1.11. With it the
crossing's least K is 74.5 (``signoff sim benches/crossings.toml sparam
stability --corner ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives
--samples 0``), and the other figures of that run are given in the
following table. The rest of the table above was not run again.

.. list-table::
   :header-rows: 1

   * - Figure, 75 ohm neutralisation damping
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - S21 least, 22 to 26 GHz
     - 15.98 dB
     - 17.59 dB
     - 14.28 dB
   * - S11 greatest, 22 to 26 GHz
     - -10.77 dB
     - -10.40 dB
     - -10.09 dB
   * - K chain, differential, 1 to 60 GHz
     - 1563
     - 1960
     - 74.5
   * - K least over stages, differential and common mode, 1 to 60 GHz
     - 1.90, 1.23
     - 2.39, 1.08
     - 1.45, 1.49
   * - K least over stages, differential, 60 to 150 GHz
     - 1.19
     - 1.41
     - 1.10

After XMhn was moved to en (section 9.5), the wake-up bench with the power-down
pin edge cases was run again at the three crossings, ``signoff sim
benches/crossings.toml wakeup --corner CROSSING --samples 0`` (2026-12-23,
input pair and bias generator extracted). The figures are given in the
following table. Every one is within the limits of the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
   * - Stage current error 100 ns after enable
     - 0.0060 %
     - 0.034 %
     - 0.017 %
   * - Power-down current
     - 0.40 uA
     - 0.26 uA
     - 0.44 uA
   * - Largest VCE over the whole run, edge cases included
     - 1.285 V
     - 1.269 V
     - 1.301 V

5 Long mismatch run
===================

``signoff sim signoff/rodex.toml BENCH --corner tt --samples 300 -j 3`` was
run once outside CI for sparam, stability and noise after the gain re-plan,
with rodex_input extracted and the other blocks on their schematics. Every
draw converged. It took 627 s, 1052 s and 353 s of CPU for the three
benches. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - S21, least from 22 to 26 GHz
     - 14.66 dB
     - 16.83 dB
     - 0.40 dB
   * - S11, greatest from 22 to 26 GHz
     - -12.4 dB
     - -10.7 dB
     - 0.33 dB
   * - Stage currents, input, gain, output
     - 5.36, 5.60, 7.00 mA
     - 6.37, 6.04, 7.63 mA
     - 0.20, 0.08, 0.11 mA
   * - K, differential, whole chain, 1 to 60 GHz
     - 1249
     - 2204
     - 192
   * - K, least over stages, differential and common mode, 1 to 60 GHz
     - 1.78, 1.30
     - 2.02, 1.61
     - 0.05, 0.06
   * - K, input stage, differential, 60 to 150 GHz
     - 0.47
     - 0.60
     - 0.03
   * - NF at 24 GHz
     - 4.24 dB
     - 5.02 dB
     - 0.16 dB
   * - Imbalance at the output-stage collectors
     - 0.003 dB
     - 0.57 dB
     - 0.11 dB

The first cut's 300-sample run, before the re-plan, gave S21 from 17.8 to
22.6 dB and NF from 3.44 to 4.07 dB. In that run one draw (sample 90)
failed its operating point until ``cshunt=1e-18`` gave every node 1 aF.

6 Device forms
==============

Before a block was drawn, one device of each form that the circuit uses was
drawn alone with a ptap1 and labelled terminals by
``tests/cases/forms/forms.py`` (into ``build/forms``), checked with the kit's
DRC deck (``run_drc.py --path=build/forms/FORM.gds --topcell=FORM --mp=1
--no_density``) and extracted with ``signoff extract
tests/cases/forms/forms.toml FORM`` against ``tests/cases/forms/forms.sp``.
The MOS forms use the same helpers as ``layout/rodex_layout.py``. The
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Form
     - DRC
     - Extraction
     - Added to the generator's drawing
   * - sg13_hv_nmos w=10u l=0.45u ng=2
     - 0 errors
     - matches, two 5 um fingers
     - gate bar in poly with contacts and Metal1 under the fingers, sources
       joined on Metal1 above, drains on Metal2 across
   * - sg13_hv_nmos w=40u l=0.45u ng=4
     - 0 errors
     - matches, four 10 um fingers
     - as above
   * - sg13_hv_pmos w=40u l=0.45u ng=4
     - 0 errors
     - matches
     - as above, and an ntap1 strip along the sources for the bulk
   * - sg13_hv_pmos w=800u l=0.45u ng=80
     - 0 errors (LU.a with ntap1 only at the two ends, 66 um apart)
     - matches, eighty 10 um fingers
     - as above, with the ntap1 strip along the whole device
   * - rppd w=2u l=26.4u, w=10u l=0.5u, w=110u l=0.5u, w=4u l=0.51u
     - 0 errors
     - matches
     - nothing. The KLayout PCell draws EXTBlock itself (only GDS written by
       Magic lacks it)
   * - cap_cmim 36.5, 4 and 11.5 um square
     - 0 errors
     - matches, TopMetal1 plate first
     - nothing
   * - npn13G2 Nx=4, drawn again
     - 0 errors
     - matches, one device with nx=4
     - nothing

Every form passed, so no schematic had to be restated, and nothing was found
at fault in signoff. Each extracted rppd carries its body as a separate net
(net_X_Y) with its own capacitance, tied to node 0 by 1e15 ohm. The 110 um
rppd alone extracts 13.4 fF from each head to gnd and 5.1 fF between its
heads, and one npn13G2 Nx=4 alone 0.85 fF from emitter to gnd and 0.58 fF
from base to emitter.

7 Drawn input pair
==================

``layout/rodex_layout.py`` draws rodex_input from the kit's PCells (``make
layout`` writes ``build/gds/rodex_input.gds``). The pair is two rows of eight
npn13G2 Nx=4 about a horizontal differential axis, a grounded dummy at each
row end. The upper row holds p, n, p, n, p, n between its dummies and the
lower row n, p, n, p, n, p, so each side has its common centroid on the axis.
Each half of the block is drawn once and flipped onto the other with p and n
exchanged, so every wire has its mirror image on the other side. The base
and emitter buses run along the axis to the balun edge (left), where the two
emitter resistors sit between the base bus and the first dummy of each row.
The collector buses run outside the rows to two spines at the interstage
edge (right), where the load, the neutralisation and the port labels sit. The feed switch,
shunt and the three 36.5 um decoupling capacitors are placed below. The
picture ``doc/layout.png`` is written by ``make layout-png``
(``tools/layout_png.py``).

The first drawing ran the buses 0.6 um apart along 110 um and put via stacks
on the whole length of the pads and the emitter resistor heads. Its
extraction gave 19 fF between the collectors and 12 fF between each base
and its own emitter, and ``signoff sim signoff/rodex.toml sparam --corner
tt`` gave S11 of -4.6 dB. The buses now sit 2 to 5.6 um apart and the pads
cover only the stubs. The emitter resistors were first 110 um rppd above
the collector buses, and are now 7 um rsil, each with one stack to a 5 um
Metal5 strap down to its emitter bus (section 2.3).

``signoff run signoff/rodex_input.toml`` passes: DRC with zero errors, LVS
with 27 devices and 11 ports, and the pair_current row. That row compares the
pair's collector current (``benches/input_alone.sp``, the pair with its
windings at DC and a bench copy of the stage-1 part of the mirror reference)
with 6 times the reference current. With the rsil emitter resistors the
run gave 1.39 % at tt, 3.71 % at ss_hot, 1.68 % at ss_cold, 0.99 % at
ff_cold and 4.81 % at ff_hot on the extracted layout (5.91 mA against
1.00 mA at tt). The pair runs high when cold and low when hot, because the
rsil value follows temperature and the mirror's rppd does not. Before the
change the same run gave 1.62 % at tt, 1.08 % at ss_hot, 1.72 % at ss_cold,
1.97 % at ff_cold and 0.95 % at ff_hot. The planted fault
``tests/faults/miswired_emitter.patch`` wires one p emitter to the en bus and
is caught by LVS.

The extraction (``signoff extract signoff/rodex_input.toml rodex_input``)
adds the following capacitance to each side of the pair, given for the
drawing with the rsil emitter resistors. The figures are those of the p
side, and the n side differs by at most 1.6 fF. The schematic had estimated
4 fF on each port. With the rppd emitter resistors ep to gnd was 30.2 fF
(13.4 fF of it the inner resistor head) and emit_p to gnd 12.8 fF.

.. list-table::
   :header-rows: 1

   * - Net pair
     - Capacitance
   * - col_p to gnd
     - 21.0 fF
   * - base_p to gnd
     - 10.9 fF
   * - ep to gnd
     - 10.5 fF
   * - base_p to ep
     - 6.3 fF
   * - col_p to col_n
     - 5.8 fF
   * - col_p to ep
     - 5.2 fF
   * - ep to en
     - 4.3 fF
   * - base_p to en
     - 2.3 fF
   * - emit_p to gnd
     - 0.9 fF

The chain was then simulated with rodex_input from its extraction and the
other blocks from their schematics. The runs in the rest of this section
were made before the gain re-plan of section 2, with the 110 um rppd
emitter resistors. The table below gives ``signoff sim
signoff/rodex.toml sparam --corner CORNER --samples 0``, with and without
``--schematic``, and the same for ``noise``. The schematic column no longer
has the 4 fF estimates of the input pair, which were removed from
``circuit/input.sp``. With them, tt gave S21 20.05 dB, S11 -11.8 dB and NF
about 3.8 dB. Apart from the extracted sparam and noise runs at tt, the runs used an
identical copy of ``signoff/rodex.toml``, so that two could run at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 schematic, extracted
     - S11 schematic, extracted
     - K schematic, extracted
     - NF schematic, extracted
   * - tt
     - 19.82, 21.95 dB
     - -11.52, -11.03 dB
     - 739, 718
     - 3.79, 3.28 dB
   * - ss_hot
     - 15.54, 17.90 dB
     - -12.02, -5.53 dB
     - 738.5, 738.5
     - 4.74, 4.22 dB
   * - ss_cold
     - 17.45, 19.73 dB
     - -12.34, -7.30 dB
     - 739, 739
     - not run, 2.90 dB
   * - ff_cold
     - 21.74, 23.67 dB
     - -10.32, -12.11 dB
     - 640, -844
     - not run, 2.61 dB
   * - ff_hot
     - 21.41, 23.41 dB
     - -10.84, -12.92 dB
     - 692, -160
     - not run, 3.86 dB

The extracted input pair raises the gain by about 2 dB, spoils the input
match at the slow corners and makes the chain unstable at the fast ones.
The input stage's own differential K above 60 GHz (stability bench) fell
from 2.29 on the schematic to 0.37 on the extraction at tt, and to -0.15 at
ff_cold. With 16 samples at tt the extraction gave S11 from -12.8 to -7.0 dB
and NF from 3.16 to 3.49 dB.

The other benches were run the same way with rodex_input extracted. The
24 GHz gain after enable (function) was 23.6 dB at tt, 20.4 dB at ss_hot,
22.2 dB at ss_cold, 27.4 dB at ff_cold and 25.4 dB at ff_hot. The input
P1dB (compression) was -19.1 dBm at tt against -15.8 dBm on the schematic,
-20.1 dBm at ss_cold and -18.5 dBm at ff_cold. At ss_hot the compression
measurement refuses the run on the schematic as well, because the gain
already falls 0.44 dB (0.63 dB extracted) from -40 to -28 dBm. At ff_hot
ngspice stopped the extracted run with a time step too small in the output
stage, while the schematic gave -16.8 dBm. The stages' K from 1 to 60 GHz
stayed above 1 (least 1.92 differential at ff_cold, 1.39 common mode over
16 samples at tt). The wake-up settling and power-down current rows were
met at all five corners, and the VCE through power-down and enable at tt,
ff_cold and ff_hot (1.45 V at ff_hot).

To see which capacitance matters, the extracted netlist was given to a copy
of ``signoff/rodex.toml`` through ``extracted`` with the capacitors of one
group of nets removed. Without those on the collectors, S11 at ss_hot came
back to -8.9 dB. Without those on ep and en, K at ff_cold came back to 126.
No group alone restores every corner, and the emitter resistor head and the
devices alone hold more than half of the emitter capacitance, so the stage
has to be tuned again with the drawn loads (the windings and the
neutralisation). Until then the rows that fail on the extraction are listed
in ``signoff/pending``.

8 Drawn cascode stages
======================

``layout/rodex_layout.py`` draws rodex_gain and rodex_output from one floor
plan (``make layout`` writes ``build/gds/rodex_gain.gds`` and
``build/gds/rodex_output.gds``). Each half of a block holds a
common-emitter row next to the horizontal differential axis and a cascode
row outside it, with a grounded dummy at each row end and a ptap1 strip
between the rows. The columns alternate p and n, and the lower half is the
upper one flipped with p and n exchanged, so each side has its common
centroid on the axis. Every cascode sits over the common-emitter device of
its own side, and the midpoint is a single Metal2 stub between them. The
base, emitter, midpoint and casc rails leave on Metal4 spines at the
interstage edge (left), where the degeneration resistors sit under the
spines. The collector rails run outside the cascode rows to two spines at
the next winding's edge (right), with the 90 ohm rppd (gain) or the 5.15 um
cap_cmim (output) between them. The bleeders, the three 36.5 um decoupling
capacitors and the casc, pdh, vcc and gnd labels are placed below. The rows
hold twelve Nx=2 columns (gain) or six Nx=5 columns (output), and both
blocks are 111 um high, 159 um (gain) and 152 um (output) wide.

The first gain drawing put the rails of the two sides 0.6 to 0.8 um apart
and ran Metal2 pads along the whole base and collector strips, 0.25 um from
the emitter plates. Its extraction gave 19 fF between the collectors, 20 fF
between the bases and 11 fF from each collector to its midpoint. The rails
now sit 1.4 to 3.4 um apart and the pads cover only the stubs. With the
long pads the drawn output stage's own common-mode K above 60 GHz fell to
0.93 at ff_cold (stability bench), against 1.97 with the short pads.

The device forms of these blocks (npn13G2 Nx=2 and Nx=5, rppd 20 um and
4 um wide, the 5.15 um cap_cmim and the 0.3 by 20 um sg13_hv_nmos) were
not run alone as in section 6. They were checked only within the blocks.

8.1 Sign-off of the blocks alone
--------------------------------

``signoff run signoff/rodex_gain.toml`` and ``signoff run
signoff/rodex_output.toml`` pass with zero DRC errors. LVS matches 56
devices (gain) and 32 devices (output) with their 9 ports, the dummies
included. Each configuration holds one row, the collector current of the
stage against the reference current times the unit ratio (6 for the gain
stage, 7.5 for the output stage). Its bench (``benches/gain_alone.sp``,
``benches/output_alone.sp``) holds the stage with its windings at DC, a
bench copy of the reference with its tap string and the base line of that
stage, and the cascode divider. The results on the extracted layouts are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain stage error
     - Output stage error
   * - tt
     - 0.74 %
     - 0.85 %
   * - ss_hot
     - 0.10 %
     - 0.64 %
   * - ss_cold
     - 0.83 %
     - 0.89 %
   * - ff_cold
     - 2.17 %
     - 3.05 %
   * - ff_hot
     - 0.01 %
     - 0.06 %

At tt the gain stage drew 5.95 mA and the output stage 7.43 mA against
1.00 mA of reference.

After the bias retrim of section 9.1 the two rows read 7.6 % (gain) and
6.9 % (output) at ss_hot, while the chain's own wake-up bench put every
stage within 2 % of its share. The cause was the bench, not the circuit.
The retrimmed XRbase makes up for the base current of all three stages, and
each stage-alone bench loaded the reference copy with its own stage only.
``benches/reference.inc`` now holds the reference with all three base
lines, and each stage-alone bench loads the other two with the stage units
that ``benches/bias_alone.sp`` uses (``benches/units1.inc`` to
``units3.inc``). With that, ``signoff run CONFIG --only spec`` gives the
worst errors as 3.88 % (input pair, ff_hot), 1.90 % (gain, ss_hot), 1.83 %
(output, ff_cold) and 3.87 % (bias, ff_hot), all on the extracted layouts.

8.2 Extracted capacitance
-------------------------

The extraction (``signoff extract signoff/rodex_gain.toml rodex_gain`` and
the same for rodex_output) adds the capacitance in the following table to
each side. The figures are those of the p side, and the n side differs by
at most 0.9 fF. The schematics had estimated 3 fF (gain) and 4 fF (output)
on each base, midpoint, emitter and collector, and these estimates were
removed from ``circuit/gain.sp`` and ``circuit/output.sp``.

.. list-table::
   :header-rows: 1

   * - Net pair
     - Gain stage
     - Output stage
   * - col_p to gnd
     - 25.6 fF
     - 22.1 fF
   * - col_p to col_n
     - 9.9 fF
     - 8.2 fF
   * - col_p to mid_p
     - 6.1 fF
     - 5.7 fF
   * - base_p to gnd
     - 15.1 fF
     - 13.3 fF
   * - base_p to base_n
     - 9.3 fF
     - 7.6 fF
   * - base_p to emit_p
     - 10.2 fF
     - 8.2 fF
   * - mid_p to gnd
     - 25.1 fF
     - 22.4 fF
   * - mid_p to mid_n
     - 24.6 fF
     - 19.4 fF
   * - mid_p to casc
     - 12.7 fF
     - 11.4 fF
   * - emit_p to emit_n
     - 20.4 fF
     - 15.4 fF

In all, col_p carries 43.4 fF (gain) and 37.6 fF (output), base_p 42.4 and
35.7 fF, and mid_p 78.6 and 68.4 fF.

8.3 Chain with the drawn cascodes
---------------------------------

The chain was simulated with ``signoff sim CONFIG sparam noise --corner
tt,ss_hot,ff_cold --samples 0 -j 2 --out build/signoff/chk_NAME`` in three
states. In the first (chk_head) rodex_input was extracted and both cascodes
came from their schematics with the wire-load estimates, before this work.
In the second (chk_rodex_gain) rodex_gain was extracted as well, and in the
third (chk_rodex_output) rodex_output too. The sparam and noise runs of
the first state were made before the layout keys were added, and those of
the third state on ``signoff/rodex.toml``. Every other run in this section
used a copy of ``signoff/rodex.toml`` without the layout keys of the stages
that stay on their schematics in that state. The results are given in the
following table, in the order of the states. K is the least differential K
of the chain from 1 to 60 GHz (k_dm_min) and above 60 GHz (k_dm_min_hf).

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (s21_min_db)
     - S11
     - K to 60 GHz
     - K above 60 GHz
     - NF at 24 GHz
   * - tt
     - 16.40, 19.11, 17.23 dB
     - -11.47, -11.68, -11.68 dB
     - 1721, 838, 999
     - 1318, 1321, 1282
     - 4.60, 3.91, 3.91 dB
   * - ss_hot
     - 15.95, 18.95, 16.09 dB
     - -11.07, -5.89, -5.92 dB
     - 2061, 1062, 1392
     - 1323, 1326, 1288
     - 5.37, 4.71, 4.73 dB
   * - ff_cold
     - 16.16, 18.55, 18.00 dB
     - -10.53, -10.62, -10.62 dB
     - 1541, 553, 507
     - 1328, 421, 384
     - 4.01, 3.36, 3.34 dB

The drawn gain stage raises the gain by 2.4 to 3.0 dB and lowers the noise
figure by about 0.7 dB. Its added capacitance also moves the gain peak down,
from 28.25 to 26.5 GHz at tt and from 26.25 to 25.0 GHz at ss_hot. The input
match at ss_hot falls from -11.1 to -5.9 dB, which misses the -8 dB row.
The drawn output stage takes back 1.9 dB at tt, 2.9 dB at ss_hot and 0.55 dB
at ff_cold, and the chain's collector imbalance rises from about 1e-6 to
0.011 to 0.014 dB. Both stages are to be tuned again with these loads.

The stability bench was run the same way (``signoff sim CONFIG stability
--corner tt,ff_cold --samples 0 -j 2``) in the three states, as
chk_stability_head, chk_stability_gain and chk_stability. Each drawn stage keeps its own K above
1 in both modes, as given in the following table (tt, then ff_cold). The
input stage's differential K above 60 GHz stays between 0.52 and 0.53 at tt
and between 0.15 and 0.17 at ff_cold in every state.

.. list-table::
   :header-rows: 1

   * - Stage K
     - Schematic with estimates
     - Extracted
   * - gain, differential to 60 GHz
     - 138, 160
     - 62, 58
   * - gain, common mode to 60 GHz
     - 10.6, 9.6
     - 6.8, 6.2
   * - gain, differential above 60 GHz
     - 42.6, 48.6
     - 27.0, 21.5
   * - gain, common mode above 60 GHz
     - 6.9, 5.2
     - 3.8, 2.6
   * - output, differential to 60 GHz
     - 21.7, 26.7
     - 15.2, 16.3
   * - output, common mode to 60 GHz
     - 3.9, 3.2
     - 2.8, 2.3
   * - output, differential above 60 GHz
     - 10.1, 8.9
     - 5.2, 3.6
   * - output, common mode above 60 GHz
     - 3.8, 2.9
     - 2.6, 2.0

The compression and function benches were run at tt only (``signoff sim
CONFIG compression --corner tt --samples 0`` and the same for function), in
the first and third states, and compression also in the second. The input P1dB fell from -18.7 to -25.3 dBm,
which misses the -22 dBm row, while the small-signal gain of that bench
rose only from 19.5 to 19.9 dB. The third harmonic rose from -91.9 to
-73.8 dBc and the peak collector-emitter voltage from 1.19 to 1.22 V. At
-15 dBm the stage-2 supply current rose to 7.81 mA (6.63 mA before) and the
stage-3 current to 10.16 mA (8.83 mA), so the later stages are driven
harder than before. With only rodex_gain extracted (second state) the
same bench gave a P1dB of -23.5 dBm, a small-signal gain of 23.4 dB, a third
harmonic of -81.8 dBc and a peak collector-emitter voltage of 1.36 V, with
the same rise of the stage-2 current. The 24 GHz gain after enable
(function) went from 19.65 to 20.15 dB between the first and third states.
The cause was not isolated further.

The same sparam and noise runs with ``--schematic`` were made while
``circuit/input.sp`` still carried a slip of the re-plan (its emitter and
decoupling rppd at 2.2 um instead of 110 um and 10 um), so that state is
not a reference. The schematic has since been mended and
``signoff run signoff/rodex_input.toml`` passes again. The extracted states
above took the input stage as drawn and are not affected.

Two extracted states with interstage A, the input balun, interstage B and
the output balun retuned were also run with ``signoff sim`` on copies of the
project (sparam and noise at the five corners, compression at ss_cold, tt
and ff_cold). The four that kept S11 and S21 met gave an input P1dB of
-25.9 to -27.1 dBm at ss_cold. A transient of the compression deck at tt at
-40 and -22 dBm, with the voltage across every winding recorded, put the
loss at -22 dBm in the gain stage (0.8 dB) and the output stage (0.75 dB).
The same split on an exploration deck of the chain with the cascode
schematics, before the drawing, gave 0.27 and 0.19 dB. The extraction couples the two sides' midpoints by
24.6 fF and their emitters by 20.4 fF in the gain stage. The chain rows
therefore take the cascode schematics, and ``signoff/pending`` lists the
layout as open.

8.4 Compression with the drawn cascodes
---------------------------------------

The loss of input P1dB on the drawn cascodes was traced with a two- or
three-level copy of the compression deck, taken from the run folders of
``signoff sim CONFIG compression --corner tt`` and ``--corner ss_cold`` on a
copy of ``signoff/rodex.toml`` with layout keys for rodex_gain and
rodex_output. The copy ran the levels -40, -28 and -22 dBm and saved the
differential voltage at every stage boundary. The split of the 24 GHz
gain at tt, referred to the EMF of the source, is given in the following
table for the chain with the cascode schematics and with both cascodes
extracted. An AC run of the same decks gave the same split to 0.1 dB.

.. list-table::
   :header-rows: 1

   * - Segment
     - Schematic cascodes, gain and loss at -22 dBm
     - Drawn cascodes, gain and loss at -22 dBm
   * - source to input bases
     - -4.50 dB, 0 dB
     - -3.37 dB, 0 dB
   * - input stage
     - 12.74 dB, 0.04 dB
     - 15.00 dB, 0.09 dB
   * - interstage A
     - -1.55 dB, 0 dB
     - -1.06 dB, 0 dB
   * - gain stage
     - 1.16 dB, 0.24 dB
     - 1.02 dB, 0.80 dB
   * - interstage B
     - 0.41 dB, 0 dB
     - 1.12 dB, 0.02 dB
   * - output stage
     - 13.53 dB, 0.20 dB
     - 9.90 dB, 0.75 dB
   * - output balun
     - -5.88 dB, 0 dB
     - -5.88 dB, 0 dB
   * - chain
     - 15.91 dB, 0.45 dB
     - 16.73 dB, 1.63 dB

The drawn gain stage's base capacitance (42 fF a side) pulls interstage A
down from 29.8 to 27.8 GHz, so the input stage gives 2.2 dB more gain at
24 GHz and the gain stage is driven 3.5 dB harder. The drawn output stage's
collector capacitance (about 19 fF across the pair) pulls its tank from 21.2
to 19.0 GHz and takes 3.6 dB from that stage. With every extracted
capacitor of rodex_gain removed from the netlist, the loss at -22 dBm fell
from 1.63 to 0.71 dB. At ss_cold the drawn chain loses 3.05 dB at -22 dBm
(gain stage 1.52 dB, output stage 1.25 dB) and already 0.97 dB between -40
and -28 dBm.

Three attempts were made on the extracted netlists. The noise figure was
taken from the noise bench's run folders with the same edits. B and C edit
the devices in the extracted netlist and were not redrawn.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Loss at -22 dBm, ss_cold (gain stage, output stage)
     - Other rows
   * - A
     - output tuning cap_cmim 5.15 to 3.7 um, interstage A 240/215 pH,
       interstage B 320/360 pH
     - 1.39 dB (0.67, 0.64), 0.74 dB at tt
     - S21 15.65 dB (ss_hot), S11 -10.46 dB (ff_cold), NF 5.74 dB (ss_hot)
       and 5.85 dB (ff_hot), all met
   * - B
     - A, then 1 mA moved from the gain stage (10 Nx=2 a side, 24 ohm) to the
       output stage (Nx=6, 11.7 ohm), base lines rescaled, tuning cap 2.8 um,
       gain-stage shunt about 120 ohm, interstage B 340/300 pH
     - 1.13 dB (0.60, 0.46), 0.63 dB at tt
     - NF 5.45 dB (tt), 6.28 dB (ss_hot), 6.38 dB (ff_hot), missed
   * - C
     - B with interstage A 225/200 pH and a gain-stage shunt of about 160 ohm
     - 1.02 dB (0.50, 0.46)
     - NF 5.94 dB (tt), 6.89 dB (ss_hot), 6.86 dB (ff_hot), missed

Attempt A restores the schematic's split at tt but not at ss_cold, where
the reference current, and with it every stage current, is 23 % under its
value at tt (4.5 mA in the gain stage against 5.85 mA). In B and C the loss
of the gain stage does not follow its drive: with 1.7 dB less drive it fell
only from 0.60 to 0.50 dB, because the stage also has to drive the larger
input capacitance of the output stage. Less gain ahead of the gain stage
costs noise figure at 125 C, and more current in both later stages does not
fit the 32 mW of active power (29.6 mW now). The chain rows therefore keep
the cascode schematics, on which the P1dB row is met, and
``signoff/pending`` keeps the layout item open.

9 Drawn bias generator
======================

``layout/rodex_layout.py`` draws rodex_bias (``make layout`` writes
``build/gds/rodex_bias.gds``), 256 um by 209 um. The eight reference units
stand in a row of columns at a 25.5 um pitch, with a grounded dummy npn13G2
in a column at each end. Each column holds its npn13G2 Nx=1 at the top, its
4 um by 7.08 um emitter copy below it and its emitter switch at the bottom,
drawn as four rows of 25 fingers of the schematic's device, with a ptap1
strip along its west side. The control devices lie in one row above the
reference, with a ptap1 strip over the NMOS and an ntap1 strip over the
PMOS well. The resistors, the kick capacitor and the two pdh diodes lie in a
row above a channel of Metal3 tracks, one for each net. The two 109.7 um
divider legs hang in the east dummy column. The pad pins (iref, pd, vccb,
gnd) leave at the west edge and the stage lines (tap1, tap2, tap3, casc2,
casc3, feed_gate, pdh) at the north edge.

``signoff run signoff/rodex_bias.toml`` gives zero DRC errors and an LVS
match after the parallel fingers merge. The extraction (``signoff extract
signoff/rodex_bias.toml rodex_bias``) adds 2.1 pF in all, of which 0.92 pF
is on engate (the switch gates) and 92 fF on each sw node. The schematic
had estimated 5 fF on most inner nets, and those estimates were removed
from ``circuit/bias.sp``.

The eight units are interchangeable, so LVS cannot tell which column is
XQr1 and leaves their emitter and switch nets with Magic's names. The
wake-up bench probes emit1 to emit8 and sw1 to sw8, and the compression
bench emit1 to emit8. A chain run on the drawn block therefore reads
``build/extracted/rodex_bias.named.spice`` through the ``extracted`` key of
the bias cell. ``make bias-named`` writes it with
``tools/name_bias_nets.py``, which names each column's nets after its place
from the west and writes the fingers of each device back as one device
(section 9.3). From a copy of ``signoff/rodex.toml`` with only the
``layout`` key added to the bias cell, ``signoff sim COPY wakeup --corner
tt --samples 0`` gave no value, because ngspice found no vector
xdut.xchain.xbias.sw1. The Makefile's typical, plots, crossings and
signoff targets run ``make bias-named`` first, and signoff compares the
named netlist with its own extraction of the GDS.

9.1 Unit current
----------------

The row unit_current of ``signoff/rodex_bias.toml`` runs
``benches/bias_alone.sp``: the block alone with the PTAT reference of
``benches/supplies.inc``, each tap loaded by a copy of its stage's units,
emitter resistors, base windings and cascodes, and stage 1 fed through a
copy of its feed switch. Before the retrim below, ``signoff run
signoff/rodex_bias.toml`` on the extracted layout gave the stage currents
and the worst stage's error against Iref / 8 in the following table. The
schematic gave the same figures to four digits (``signoff sim
signoff/rodex_bias.toml bias_alone --corner CORNER --schematic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1, 2, 3 (mA)
     - Worst error
   * - tt
     - 5.79, 5.85, 7.32
     - 3.36 %
   * - ss_hot
     - 7.46, 7.57, 9.56
     - 6.27 %
   * - ss_cold
     - 4.50, 4.55, 5.68
     - 3.37 %
   * - ff_cold
     - 4.54, 4.54, 5.62
     - 3.42 %
   * - ff_hot
     - 7.75, 7.84, 9.81
     - 2.53 %

Every stage ran 1.3 to 6.3 % low at every corner, and most at ss_hot, where
the wcs HBT has the least beta. The cause is the base-current make-up. The
base currents of the reference and of the three stages leave iref ahead of
the reference collectors, about 20 base currents for each reference unit.
The reference base current across XRbase lifts iref, and every tap with
it, above the reference base. That lift had been sized for VT alone, but a
unit of stages 2 and 3 also drops 60 mV in its emitter resistors, so the
lift fell short at every corner in proportion to the base current. The
rule that N x Rb is the same for the three base lines also gave stage 1 the
same lift as stage 2, although stage 1, with about 54 ohm a unit, moves
about twice as far per mV.

The attempts are listed in the following table. Each was run with ngspice
on the deck that ``signoff sim signoff/rodex_bias.toml bias_alone --corner
CORNER --schematic`` writes, with only the bias cell edited, and gives the
worst stage's error on the schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - none (XRbase l=26.4u)
     - 3.36 %
     - 6.27 %
     - 3.37 %
     - 3.42 %
     - 2.53 %
   * - XRbase l=32u
     - 1.47 %
     - 2.52 %
     - 1.50 %
     - 3.14 %
     - 0.81 %
   * - XRbase l=36u
     - 0.83 %
     - 1.94 %
     - 0.88 %
     - 2.93 %
     - 0.43 %
   * - XRbase l=40u
     - 1.53 %
     - 5.42 %
     - 1.54 %
     - 2.73 %
     - 1.68 %
   * - XRbase l=42.25u, XRb1 l=4.49u, XRb3 l=3.46u, XRs1 l=5.34u, XRs3 l=2.26u
     - 0.57 %
     - 1.84 %
     - 0.59 %
     - 1.94 %
     - 1.39 %

A longer XRbase alone lifts stage 1 most, and at 40 um stage 1 ran 5.4 %
high at ss_hot. The last set was found from the 36 um point by steps of
2 um in XRbase and 1 um in each of XRb1, XRb3, XRs1 and XRs3, one at a time
at all five corners, and a linear fit that minimises the worst error. The
longer XRb1 and XRb3 take back the lift that stages 1 and 3 do not need, and
the tap string moves stages 1 and 3 against stage 2 independently of beta.
The fit predicted 1.82 % and the simulation gave 1.94 %.

``signoff run signoff/rodex_bias.toml`` with the last set ends SIGNOFF PASS
with zero DRC errors and an LVS match, and gives the stage currents in the
following table on the extracted layout. The schematic gives the same
figures to four digits at every corner (``signoff sim
signoff/rodex_bias.toml bias_alone --corner CORNER --schematic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1, 2, 3 (mA)
     - Worst error
   * - tt
     - 5.97, 6.01, 7.54
     - 0.57 %
   * - ss_hot
     - 8.07, 8.10, 10.11
     - 1.84 %
   * - ss_cold
     - 4.63, 4.66, 5.85
     - 0.59 %
   * - ff_cold
     - 4.57, 4.57, 5.71
     - 1.94 %
   * - ff_hot
     - 7.95, 8.02, 10.08
     - 1.39 %

These figures were taken before the stage units in ``benches/bias_alone.sp``
carried every stage's base current (section 8.1). With the units as they
are now, ``signoff run signoff/rodex_bias.toml`` gives a worst error of
3.87 % at ff_hot (7.65, 8.02 and 10.08 mA), which also holds after XMhn was
moved to en (section 9.5).

What remains is mostly the spread of every stage between ss_hot (high) and
ff_cold (low). XRbase cannot close it, because it lifts the low-beta corner
most. The longer XRbase makes the resistor row, and the block, 16 um taller.

9.2 Wake-up with the drawn block
--------------------------------

Before the retrim of section 9.1, the wake-up bench was run as ``signoff
sim signoff/rodex.toml wakeup --corner tt,ss_cold,ff_cold,ff_hot --samples
0 -j 2``, once with rodex_bias and rodex_input extracted (rodex_gain and
rodex_output on their schematics), once from a copy of
``signoff/rodex.toml`` without the layout key of rodex_bias (rodex_input
extracted), and once with ``--schematic``. The results are given in the
following table, with the three figures of each cell in that order.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_error_pct
     - pd_current_ua
     - power_mw
     - vce_peak_v
     - i_ratio_1, 2, 3 (bias extracted)
   * - tt
     - 0.0093, 0.027, 0.0025
     - 0.130, 0.130, 0.130
     - 29.6, 29.6, 22.9
     - 1.205, 1.205, 1.402
     - 0.966, 0.976, 0.976
   * - ss_cold
     - 0.0058, 0.033, 0.0065
     - 0.098, 0.098, 0.098
     - 21.6, 21.6, 16.6
     - 1.084, 1.085, 1.322
     - 0.965, 0.975, 0.976
   * - ff_cold
     - 0.0099, 0.0025, 0.0030
     - 0.226, 0.226, 0.226
     - 24.6, 24.6, 18.8
     - 1.354, 1.359, 1.574
     - 0.974, 0.973, 0.965
   * - ff_hot
     - 0.0010, 0.0009, 0.037
     - 0.256, 0.256, 0.256
     - 42.1, 42.1, 32.6
     - 1.462, 1.463, 1.463
     - 0.974, 0.985, 0.986

The extracted bias moves the stage currents by less than 0.1 % and the
peak VCE by at most 5 mV. The i_ratio figures of the copy with rodex_bias
on its schematic are the same to three digits. The schematic column differs
for another reason: ``circuit/input.sp`` gives the input pair's emitter
resistors as w=2.2u while the drawn pair has w=110u, so on the schematic
stage 1 runs at 0.19 to 0.21 of its current (i_ratio_1) and the power is
lower. The same difference, with the tap and fed damping resistors (w=2.2u
against w=10u drawn), makes ``signoff extract signoff/rodex_input.toml``
report a mismatch.

Without a shunt resistance, the run with rodex_bias extracted gave no value
at ss_cold. The operating point at the start (in power-down) did not
converge, HICUM's temperature function received NaN and ngspice was stopped
after 5 minutes. An operating point alone of the same deck converged in
0.6 s with rodex_bias on its schematic, and with the extracted block once
every node had 1e17 ohm to ground. The extraction leaves no node without a
DC path, and the exact cause was not found. ``signoff/rodex.toml`` and
``benches/crossings.toml`` now give ngspice ``rshunt=1e17``, and with it
the wake-up figures at tt were the same to six digits. The first column of
the table comes from the run with that option, the other two from runs
without it.

After the retrim, the wake-up bench was run at every corner with
``signoff sim signoff/rodex.toml wakeup --corner CORNER --samples 0``
(rodex_bias on its schematic, rodex_input extracted), and the same from a
copy of ``signoff/rodex.toml`` whose bias cell reads the named netlist of
section 9.3. The results are given in the following table, with the two
figures of each cell in that order.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_error_pct
     - pd_current_ua
     - power_mw
     - vce_peak_v
     - i_ratio_1, 2, 3 (both)
   * - tt
     - 0.0066, 0.0010
     - 0.130, 0.130
     - 30.47, 30.47
     - 1.212, 1.211
     - 0.995, 1.001, 1.005
   * - ss_hot
     - 0.061, 0.056
     - 0.104, 0.104
     - 38.22, 38.22
     - 1.269, 1.269
     - 1.014, 1.018, 1.016
   * - ss_cold
     - 0.069, 0.026
     - 0.098, 0.098
     - 22.18, 22.18
     - 1.075, 1.074
     - 0.994, 1.000, 1.005
   * - ff_cold
     - 0.0011, 0.0082
     - 0.226, 0.226
     - 24.85, 24.85
     - 1.357, 1.353
     - 0.980, 0.981, 0.981
   * - ff_hot
     - 0.0023, 0.0016
     - 0.256, 0.256
     - 43.13, 43.13
     - 1.467, 1.464
     - 0.999, 1.007, 1.013

The stages now run within 2.1 % of N x Iref(T), against 1.4 to 3.5 % low
before at tt, ss_cold, ff_cold and ff_hot, and the active power at tt rose
from 29.6 to 30.5 mW. The peak VCE at ff_hot rose from 1.463 to 1.467 V
with the bias on its schematic, and from 1.462 to 1.464 V with it
extracted, against the 1.5 V limit. On the
schematic at tt the times to 2 % (t_settle_ns) went from 35.4, 27.8 and
28.3 ns to 37.2, 14.3 and 28.0 ns, the first longer with the longer XRb1.

The higher stage currents also move the chain. The benches were run with
``signoff sim CONFIG BENCH --corner CORNER --samples 0``, rodex_bias on its
schematic and rodex_input extracted, once from a copy of
``signoff/rodex.toml`` with the bias before the retrim and once from
``signoff/rodex.toml``. The results are given in the following table, with
the figure before and after the retrim in each cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - s21_min_db
     - s11_max_db
     - nf_24g_db
     - ip1db_dbm
     - vce_peak_v (compression)
   * - tt
     - 15.63, 15.87
     - -11.46, -11.45
     - 4.69, 4.64
     - -18.52, -18.52
     - 1.193, 1.183
   * - ss_hot
     - 15.39, 16.11
     - -11.61, -10.31
     - 5.45, 5.28
     - not run
     - not run
   * - ss_cold
     - 15.26, 15.50
     - -12.04, -12.03
     - not run
     - -21.59, -21.57
     - 1.208, 1.219
   * - ff_cold
     - 15.22, 15.30
     - -10.52, -10.52
     - not run
     - -20.11, -20.09
     - 1.402, 1.401
   * - ff_hot
     - 15.65, 15.88
     - -10.99, -10.99
     - not run
     - not run
     - not run

Every figure stays within its limit. S11 at ss_hot, where stage 1 gained
8 %, came 1.3 dB closer to its -8 dB limit.

9.3 Extracted netlist for the chain
-----------------------------------

Magic writes every MOS finger of the drawn block as a device of its own,
888 in all, and 800 of them are the fingers of the eight emitter switches
(w=1000u, ng=100 each). The extraction holds capacitance only, so the
fingers of one device share their four nets and are exactly in parallel.
``tools/name_bias_nets.py`` writes each such group back as one device with
the summed width, junction areas and perimeters, and ng set to its number
of fingers. Every capacitor is kept. The named netlist then holds 26 MOS
devices against the schematic's 27, because the two pdh diodes share all
four nets and become one device of ng=2. In a mismatch run they therefore
take one draw instead of two.

A copy of ``signoff/rodex_bias.toml`` with ``extracted`` set to this
netlist ends SIGNOFF PASS (``signoff run COPY``). LVS reports 54 devices
and 11 ports matched, pex reports 2109 fF, and unit_current is the same as
in section 9.1 to four digits at every corner.

The following ways of drawing a cheaper block were weighed first and not
taken.

* Fewer, longer switch fingers. The 8,000 um of switch gate keeps each
  switch's drop under 1 mV. In the present 21 um by 46 um of each column it
  could be drawn as 22 fingers of about 46 um, which still leaves 176
  switch fingers beside the 88 control fingers.
* One shared switch after the joined emitter copies. It carries all eight
  unit currents, so it needs the same 8,000 um of gate for the same drop a
  unit.
* A smaller switch folded into the emitter copies. The switch does not
  track the rppd copy over the corners. An operating point of one
  sg13_hv_nmos (w=10u, l=0.45u, gate at the corner's supply) and of one
  4 um by 7.08 um rppd, each at 0.125 mA, gave a switch-to-copy resistance
  ratio of 0.645 at tt, 1.07 at ss_hot, 0.60 at ss_cold, 0.44 at ff_cold
  and 0.81 at ff_hot. Any share of the 480 ohm given to the switch
  therefore moves by -32 to +66 % of itself against tt.
* No emitter switch. Power-down would rest on the reference and base-line
  shunts, but the sw1 to sw8 nets would vanish, and ``benches/wakeup.sp``
  averages sw1 and sw8 for vds_emitter_mv. This was not tried.

The CPU times of one bench run, with the netlist the bias cell was given,
are listed in the following table. Each is the user time of
``/usr/bin/time signoff sim CONFIG BENCH --corner tt --samples 0``, and
includes the extraction of rodex_input, and of rodex_bias where it is
extracted. The bias cell of each copy of ``signoff/rodex.toml`` had ``layout`` and ``extracted`` keys
added. The wake-up runs were made one after another in three sets, given
in that order. The compression runs were made in pairs, the two netlists
side by side, and the times vary by up to 16 % from pair to pair on the
shared machine. The run with 888 devices had other compression runs beside
it and ended 2.6 minutes short of the bench's 20 minute time-out. A first
compression run of the schematic, with the bias before the retrim and other
runs beside it, took 330 s.

.. list-table::
   :header-rows: 1

   * - Bias netlist
     - MOS devices
     - wakeup (s)
     - compression (s)
   * - schematic (``signoff/rodex.toml``)
     - 27
     - 15.5, 11.9, 11.6
     - 165.7, 153.3
   * - named extraction, fingers merged
     - 26
     - 16.5, 12.8, 13.5
     - 192.7, 165.5
   * - named extraction, switch fingers only merged
     - 96
     - not run, 17.5, 18.6
     - not run
   * - named extraction, as Magic writes it
     - 888
     - 72.0, not run, 64.6
     - 1046.4

The merged netlist gives the figures of the unmerged one and of the
schematic. At tt the compression bench gave an input P1dB of -18.514 dBm
with either extraction against -18.520 dBm on the schematic, and a swing
VCE of 1.1827 V against 1.1826 V. The wake-up figures are those of section
9.2. With the merged netlist a chain transient costs about 10 % more CPU
than with the schematic, against four to seven times as much before.

9.4 Planted mirror-ratio fault
------------------------------

``tests/faults/mirror_ratio.patch`` takes the stage-3 base line XRb3 from
refcol, the stage-1 tap, instead of tap3ref. It changes ``circuit/bias.sp``
and the resistor row of ``layout/rodex_layout.py`` alike, so the redrawn
block still matches its schematic and its extraction carries the slip. The
stage-3 bases then sit one XRs1 drop lower than the trim intends.

The expected shift was taken from the unpatched operating point. The deck
that ``signoff sim signoff/rodex_bias.toml bias_alone --corner CORNER
--schematic`` writes was run again with ngspice, printing refcol, tap3ref,
tap3, the stage-3 base and emitter nodes. The stage-3 ratio then moves by
the factor x that solves VT ln x + D (x - 1) = dV, where dV is refcol less
tap3ref and D is the drop in stage 3's emitter resistor, base line and base
winding. This estimate takes no account of the HBT's ideality, its
self-heating or the cascode, and it comes out 0.015 to 0.026 below the
extracted run, as given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - dV (mV)
     - D (mV)
     - Expected stage-3 ratio
     - Extracted, patched
   * - tt
     - -46.1
     - 57.5
     - 0.508
     - 0.529
   * - ss_hot
     - -65.5
     - 97.0
     - 0.551
     - 0.577
   * - ss_cold
     - -39.0
     - 48.2
     - 0.491
     - 0.516
   * - ff_cold
     - -32.7
     - 38.4
     - 0.496
     - 0.511
   * - ff_hot
     - -56.3
     - 70.0
     - 0.526
     - 0.546

On a copy of the project with the patch applied, ``make -B layout
bias-named`` and ``signoff run signoff/rodex_bias.toml`` gave zero DRC
errors and an LVS match, and unit_current failed at all five corners (42.3 %
at ss_hot to 48.9 % at ff_cold). The same commands on the unpatched project
ended SIGNOFF PASS with a worst error of 3.87 % at ff_hot. The stage
currents of the bias_alone runs, each divided by N x Iref / 8, are given in
the following table for stages 1, 2 and 3 (extracted layout).

.. list-table::
   :header-rows: 1

   * - Corner
     - Unpatched
     - Patched
   * - tt
     - 0.998, 1.002, 1.006
     - 0.998, 1.007, 0.529
   * - ss_hot
     - 0.989, 1.019, 1.017
     - 0.990, 1.033, 0.577
   * - ss_cold
     - 1.029, 1.001, 1.006
     - 1.029, 1.005, 0.516
   * - ff_cold
     - 1.010, 0.982, 0.982
     - 1.010, 0.983, 0.511
   * - ff_hot
     - 0.961, 1.008, 1.014
     - 0.961, 1.013, 0.546

Stage 3 runs at about half its share, and stages 1 and 2 move by less than
1.5 %. The fault is therefore aimed at the stage-3 current ratio of the
model bench, which is not built yet.

``signoff sim signoff/rodex.toml sparam --corner tt --samples 0``, with
rodex_input and rodex_bias extracted, gave the figures in the following
table. S21 is the differential gain at 24 GHz, read from the run's
``sparam.txt`` with ``measure.network``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unpatched
     - Patched
   * - i_stage1_ma, i_stage2_ma, i_stage3_ma
     - 5.984, 6.006, 7.536
     - 5.983, 6.034, 3.966
   * - S21 at 24 GHz
     - 19.30 dB
     - 16.51 dB
   * - s21_min_db (22 to 26 GHz)
     - 16.02 dB
     - 13.51 dB

The s21 row (at least 14 dB) is missed at tt under the fault, while s11
and the K rows are still met.

Two other slips were run first, each on the schematic in a scratch copy
with only ``circuit/bias.sp`` edited (``signoff sim signoff/rodex_bias.toml
bias_alone --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic``). With
XRb3 on iref, stage 3 rose by 6.6 to 7.6 % of its share, and unit_current
read 5.70 % at ff_cold, where stage 3 had run 1.8 % low, so that slip would
pass there. With XRb1 on iref, stage 1 ran 65 % (ss_hot) to 185 % (ff_cold)
high. A reference unit left out was not tried, because
``tools/name_bias_nets.py`` expects eight emitter copies.

9.5 Power-down pin edge cases
-----------------------------

After its power-down hold ends at 1220 ns, the wake-up bench holds pd at
half the supply for 1 us, returns it to the supply for 200 ns, lets it fall
to 0 over 1 us, keeps it there for 200 ns, and lets it rise back to the
supply over 1 us, followed by another 200 ns. Both ramp directions are run,
because enable and power-down rest on different orderings of the inverter
chain. Each case is judged over its 1 us and the 200 ns after it, and its
average current over the 1 us alone. The current is the sum of the four
supplies, with the reference excluded, and the ratio divides the largest
current of a case by the active current of the same run.

The bench was run as ``signoff sim signoff/rodex.toml wakeup --corner
CORNER --samples 0`` at each corner, with rodex_input and rodex_bias
extracted (rodex_bias from the named netlist of section 9.3) and rodex_gain
and rodex_output on their schematics. The results are given in the
following table, with the peak VCE (V), the largest and the average current
(mA) and the ratio of each case in that order.

.. list-table::
   :header-rows: 1

   * - Corner
     - Active (mA)
     - Half supply
     - Slow fall to enable
     - Slow rise to power-down
   * - tt
     - 19.75
     - 1.080, 0.213, 0.080, 0.011
     - 1.281, 22.64, 9.21, 1.146
     - 1.120, 19.85, 9.94, 1.005
   * - ss_hot
     - 26.32
     - 1.243, 27.35, 25.45, 1.039
     - 1.284, 27.26, 12.57, 1.036
     - 1.153, 26.38, 13.92, 1.002
   * - ss_cold
     - 15.49
     - 0.828, 0.455, 0.004, 0.029
     - 1.062, 18.25, 6.81, 1.178
     - 1.064, 15.50, 8.34, 1.000
   * - ff_cold
     - 15.24
     - 1.044, 0.208, 0.156, 0.014
     - 1.344, 20.08, 6.97, 1.318
     - 1.344, 15.60, 7.36, 1.024
   * - ff_hot
     - 26.01
     - 1.403, 0.327, 0.326, 0.013
     - 1.551, 28.74, 12.25, 1.105
     - 1.382, 26.38, 12.88, 1.014

The pin is read by the first inverter alone. The second and third inverters
restore full levels, so at half the supply the shunts, emitter switches and
feed are either fully on or fully off, and none of them sits in its linear
region. Only the two devices of the first inverter conduct together, and
their current from vccb is the whole draw of the held case at four corners.
The pd level at which en crossed half the supply on each ramp, and the
state of the block 2200 ns into the run, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Half supply (V)
     - pd at the crossing, fall and rise (V)
     - en (V)
     - State at half supply
   * - tt
     - 0.75
     - 0.717, 0.746
     - 0.10
     - power-down, 80 uA from vccb
   * - ss_hot
     - 0.70
     - 0.695, 0.731
     - 1.25
     - enabled
   * - ss_cold
     - 0.70
     - 0.642, 0.739
     - 0.31
     - power-down, 4 uA from vccb
   * - ff_cold
     - 0.80
     - 0.743, 0.763
     - 0.05
     - power-down, 156 uA from vccb
   * - ff_hot
     - 0.80
     - 0.765, 0.784
     - 0.20
     - power-down, 327 uA from vccb

Half the supply lies within the band of the two crossings at ss_hot and
ss_cold and at most 37 mV above it elsewhere, so its reading depends on
the corner. At ss_hot the block enables fully. The stage currents equal the
active ones to four digits (7.864, 8.105 and 10.115 mA), casc2 sits at
1.3711 V as when active, and vccb draws 0.296 mA against 0.240 mA, the
rest most likely in the first inverter. The cascode dividers and the feed
pull-up take en at 1.25 V in place of 1.4 V, which moves nothing visible.
At the other corners the stages draw under 0.1 uA. The peak-to-peak supply
current over the last 500 ns of the hold is at most 0.56 uA (ff_cold), so
no oscillation is seen, although the 0.5 ns time step cannot resolve one
near the signal band. A pd driven from a source that can rest between the
rails therefore needs its own hysteresis ahead of the macro.

On a 1 us ramp en still switches within about 20 ns (tt), and the sequence
then runs as on a clean edge. The largest current of the slow fall is
within 2.1 % of that of the clean enable at 20 ns in the same run
(enable_current_ratio 1.035 to 1.291, the highest at ff_cold), and that of
the slow rise within 2.4 % of the active current. The largest current at
half supply at ss_hot is that of its enable (27.35 mA against 27.24 mA at
20 ns). ``signoff/rodex.toml``
holds each case to 1.5 times the active current, and the peak VCE of each
case to 1.5 V.

Before the fix below, the slow fall took the common-emitter devices of the
gain and output stages to 1.551 V at ff_hot (vce_peak_output_ce_v), over
the 1.5 V limit. The cause was traced in copies of the ff_hot run folder,
run again by hand (``ngspice -b run.sp`` with the kit's ``.spiceinit``) with their
waveforms written out. The first copy, unchanged, gives 1.464 V over the
first 1220 ns. The slow edge is not the cause. A copy with pd stepped to 0
at 2946 ns, where the slow fall crosses, gave 1.546 V, and a copy of
``signoff/rodex.toml`` with rodex_bias on its schematic gave 1.550 V over
the whole run (``signoff sim COPY wakeup --corner ff_hot --samples 0``).

The cause is the time since the last power-down. On power-down the kick
capacitor lifts pdh, but XMhn, whose gate is engate, is still on for the
3 ns until engate falls, and it discharges pdh (0.29 V at 1021 ns, 4 mV at
1025 ns). pdh then rises only through the weak XMhs and XMhl branch, at
about 0.17 mV/ns, so the midpoint bleeders stay off for several us. With
the stages off, the midpoint between each common-emitter device and its
cascode drifts up on leakage, from 0.87 V active to 1.40 V at 2420 ns. An
enable then couples the rising base through the base-collector capacitance
onto that node before the device conducts. In a 30 us copy with pd held
from 1020 ns (time step up to 5 ns), the midpoint of the output stage peaked
at 1.41 V near 3 us and settled by 12 us to the 1.336 V of the power-down
operating point, from which the first enable starts.

The fix is at that cause. XMhn now takes en, in ``circuit/bias.sp`` and in
the control row of ``layout/rodex_layout.py``. On power-down en falls ahead
of pdf, so XMhn is off when the kick arrives and pdh keeps it, and on enable
en rises first and XMhn pulls pdh down as before. The redrawn block passes
``signoff run signoff/rodex_bias.toml`` (DRC, LVS and unit_current). From
``signoff sim signoff/rodex.toml wakeup --corner CORNER --samples 0`` at the
five corners (input pair and bias generator extracted), the slow fall now
peaks at 1.465 V at ff_hot (1.344, 1.229, 1.205 and 1.062 V at ff_cold,
ss_hot, tt and ss_cold), and the whole-run vce_peak_v is 1.465 V at ff_hot,
so the slow fall has its own row (vce_pd_fall) and vce_modes is met again.
The power-down current rises from 0.256 to 0.537 uA at ff_hot, because pdh
now sits higher during the first us of power-down and the bleeders draw
more, against its 2 uA limit. The settle error at tt is 0.0042 %.

The bench now simulates 4.82 us in place of 1.22 us. Its user time, from
``/usr/bin/time signoff sim signoff/rodex.toml wakeup --corner CORNER
--samples 0``, went from 16.9 to 33.4 s at tt and from 19.1 to 38.0 s at
ss_hot, well within the bench's 5 minute time-out. The two runs before the
change were made side by side, and after it tt ran alone and ss_hot beside
the ss_cold run.

10 Behavioural model
====================

10.1 Block runs and fit
-----------------------

``benches/model.py`` runs the blocks of ``benches/model/`` at the corner
with the cells that signoff supplies, so the drawn input pair and bias
generator run extracted. Each block deck takes its cards from rodex_chain
in ``circuit/rodex.sp`` by name, so it cannot drift from the top level. The
split points are the gain stage's and the output stage's base pairs, with
floating 100 ohm ports, and where a split cuts a winding's DC path the deck
feeds the bases from their tap through 1 uH, which is open at RF. The
cascade of the three block two-ports gives the chain's S21 at 24 GHz within
0.004 dB at every corner (``signoff sim signoff/rodex.toml model --corner
CORNER --samples 0``, figures blocks_gain_db and circuit_gain_db), so the
split loses nothing.

The transfer was first fitted as a product of four unit-peak band-pass
sections, one for each tuned winding. Over 1 to 60 GHz at tt six such fits,
with four to six sections and up to two real poles, missed S21 at 24 GHz by
0.7 to 3.5 dB, with 18 to 23 degrees of phase error in the band. A scikit-rf vector fit with six pole
pairs, written as six second-order sections in parallel, fits S21 over the
whole band within 4e-7 of its peak. The input is a parallel R, L and C
fitted over 22 to 26 GHz. A series R, L and C cannot follow the input
resistance, which rises from 8 ohm at 5 GHz to 51 ohm at 26 GHz, and even
over the band left S11 out by 0.07 in magnitude. The parallel network gives S11 at 24 GHz
within 0.7 dB at tt and 6.5 dB at ss_hot, where the match is deep
(-28.5 dB against -22.0 dB). Because the sections are driven by the
incident wave, the model's S21 does not depend on this fit.

10.2 Limiter
------------

The limiter was first taken from the output stage alone, driven across
interstage B's primary by a first version of ``benches/model/tone.sp`` with
six levels from -30 to -4 dBm (run by hand in the model bench's tt folder,
not kept). At tt it compressed at 2.7 dBm of output power,
against -0.4 dBm for the whole chain (compression bench, input P1dB
-18.75 dBm at 19.36 dB of gain), so the model would have given an input
P1dB about 3 dB too high. The gain stage compresses too, so the tone run
now drives both cascode stages across interstage A's primary. It gives
-0.13 dBm at tt and a model input P1dB of -18.49 dBm, and -21.93 dBm at
ss_cold against the circuit's -21.91 dBm.

10.3 OpenVAF
------------

OpenVAF dropped small-signal terms that were divided by a parameter and
multiplied back. Written as (V(outn) + 0.5 limited) 2 / rout, the outn
output had no AC response while outp had one, and an inductor state scaled
by z0 and divided by it again went missing from the incident wave, which
put S21 1.24 dB high at tt. Both are now written term by term, and
``tests/test_model.py`` compiles the model and checks its S11 and S21
against a hand-written card, so a recurrence fails pytest.

10.4 Mirror-ratio fault
-----------------------

With ``tests/faults/mirror_ratio.patch`` applied to a copy and the bias
generator redrawn (``make -B layout bias-named``), ``signoff sim
signoff/rodex.toml model --corner tt --samples 0`` gave
current_ratio_output 0.529 against 1.005, so stage3_current_ratio misses,
while the other two ratios and model_agreement stayed met. In the whole
``signoff run signoff/rodex.toml`` of 2026-12-23 (05:43 UTC) the fault was
caught at all five corners, with the ratio between 0.511 (ff_cold) and
0.577.

10.5 Collector-emitter voltage under strong drive
-------------------------------------------------

The locked vce_swing row holds the largest VCE at -22 dBm, where it is
1.40 V at worst (ff_cold). ``make sweep`` shows that at tt the output
stage's cascode devices pass 1.5 V between -16 and -15 dBm of input, about
3 dB past the input P1dB, and reach 1.88 V at -4 dBm (``make sweep`` of
2026-12-23 from 05:31 UTC, cascode stages on their schematics). The
datasheet gives this as the largest input level for operation within
1.5 V. The sweep ran at tt only, so the level at the other corners is not
known.

11 Stretch noise figure at typical
==================================

The stretch noise figure at tt is 4.59 dB against 4.5 dB. The noise bench's
run folder at tt (``signoff sim signoff/rodex.toml noise --corner tt
--samples 0``, input pair and bias generator extracted) was run again with
one noise point at 24 GHz and each device's share printed. Of the
amplifier's own output noise, the gain stage gives 34 % (its collector
damping XRsh 9 %, its two degeneration resistors 14 %), the input pair 30 %,
the input balun's winding loss 18 % and the output stage 12 %.

Three attempts were made on copies of that folder and of the compression
bench's folder at ss_cold (``signoff sim signoff/rodex.toml compression
--corner ss_cold --samples 0``), with the schematic edited in each copy's
cells.spice. They are given in the following table, against the design as
it stands.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF at tt
     - Input P1dB at ss_cold, small-signal gain
   * - none
     - as drawn
     - 4.59 dB
     - -21.91 dBm, 19.19 dB
   * - A
     - gain-stage collector damping XRsh from l=1.12 to 1.6 um (about 90 to
       130 ohm)
     - 4.41 dB
     - -23.50 dBm, 20.96 dB
   * - B
     - gain-stage degeneration from l=1.27 to 1.0 um (about 20 to 16 ohm a
       side)
     - 4.27 dB
     - -23.46 dBm, 20.83 dB
   * - C
     - B, with the output-stage degeneration from l=0.81 to 1.4 um (about
       14 to 24 ohm a side) to take the gain back
     - 4.38 dB
     - -23.45 dBm, 17.43 dB

Every attempt meets the stretch and misses the locked input P1dB of
-22 dBm at ss_cold by about 1.5 dB. Attempt C shows that the loss is the
gain stage's own linearity and not the gain ahead of the output stage: with
1.8 dB less gain than the design the P1dB is no better. The 20 ohm
degeneration and the 90 ohm damping therefore stay, and the stretch row is
printed as missed with 4.59 dB. More current in the gain stage would buy
both, but the active power is 30.5 mW against 32 mW.

12 Re-plan at the reference's current density
=============================================

12.1 One-device sweep
---------------------

``make device-sweep`` runs one npn13G2 Nx=1 at VCE 1 V (benches/device.sp)
at tt and ss_cold. The emitter current is forced and the collector follows
the emitter, so VCE holds at 1 V. fT is 20 GHz times the short-circuit
current gain at 20 GHz. The noise parameters at 24 GHz are fitted by
tools/device_table.py from the noise figure at twelve source admittances
(5 to 40 mS, -20 to 20 mS), each from .noise with a noiseless Norton
source. The run of 2026-12-23 gave the figures in the following table
(schematic, one device).

.. list-table::
   :header-rows: 1

   * - Ic (mA)
     - fT at tt (GHz)
     - NFmin at tt (dB)
     - Ropt at tt (ohm)
     - fT at ss_cold (GHz)
     - NFmin at ss_cold (dB)
   * - 0.050
     - 57
     - 1.50
     - 823
     - 61
     - 1.23
   * - 0.100
     - 96
     - 1.15
     - 925
     - 107
     - 1.01
   * - 0.150
     - 128
     - 1.05
     - 983
     - 139
     - 0.94
   * - 0.250
     - 176
     - 0.97
     - 1036
     - 183
     - 0.88
   * - 0.399
     - 221
     - 0.94
     - 1056
     - 224
     - 0.88
   * - 0.599
     - 259
     - 0.97
     - 1038
     - 255
     - 0.92
   * - 0.998
     - 308
     - 1.05
     - 965
     - 298
     - 1.01
   * - 1.497
     - 338
     - 1.18
     - 867
     - 323
     - 1.14
   * - 2.494
     - 349
     - 1.47
     - 692
     - 327
     - 1.44
   * - 4.979
     - 292
     - 2.35
     - 407
     - 271
     - 2.35

fT peaks at 349 GHz near 2.5 mA at tt, and NFmin at 24 GHz is least
(0.94 dB) near 0.4 mA. The first plan ran every stage at 0.125 mA a unit,
where fT is about 113 GHz and NFmin 0.15 dB above its least. Every RF stage
and the reference now run at 0.25 mA a unit, where NFmin is within 0.03 dB
of its least at tt and fT is 176 GHz. A higher density would need a larger
reference share than the 1 mA reference gives four Nx=1 devices, and the
mirror would then span a density gap (review finding 30).

12.2 Stage plan
---------------

The reference is four npn13G2 Nx=1 devices at 0.25 mA (1 mA at 27 C), and
every stage runs at that density, so each mirror compares equal densities.
The stage totals stay 6, 6 and 7.5 mA (48, 48 and 60 units of Iref / 8), and
the stage current rows hold them as before. The devices are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices a side
     - Degeneration a side
     - DC drop at tt, ss_cold
   * - input pair
     - 6 x Nx=2
     - rsil 1.78 ohm and the emitter winding
     - 5 mV, 4 mV
   * - gain stage
     - 6 x Nx=2, cascode the same
     - rppd 15 ohm
     - 45 mV, 35 mV
   * - output stage
     - 15 x Nx=1, cascode the same
     - rppd 12 ohm
     - 45 mV, 35 mV
   * - reference
     - 4 x Nx=1
     - rppd 180 ohm and a 3 ohm switch
     - 45 mV, 35 mV

A degenerated stage carries a signal current of its input swing over
(VT + I R) a side, whatever its load, so its linear range is set by the DC
drop and not by the current. The drop is held near 35 mV at ss_cold,
because the cascode base sits 25 mV under vccb and the cascode device's VBE
leaves the common-emitter device about 0.43 V there. The reference's
emitter copies are twelfth-width slices of the gain stage's resistor, which
track it over the resistor corners within 1 % where an 8 um copy moved 6 %.
The bias generator was retrimmed on ``benches/bias_alone.sp`` at the five
corners (schematic and extraction agree to four digits). The worst unit
error is 2.93 % at ss_hot, and 1.44 % at tt.

The trim sensitivities at tt, in % of each stage's ratio per um of length,
are given in the following table, for later retrims.

.. list-table::
   :header-rows: 1

   * - Length
     - Stage 1
     - Stage 2
     - Stage 3
   * - XRe1 to XRe4 together
     - +77
     - +42.5
     - +42.5
   * - XRbase
     - +0.33
     - +0.18
     - +0.18
   * - XRs3
     - -5.3
     - +0.09
     - -2.9
   * - XRs1
     - -17.0
     - +0.17
     - +0.17
   * - XRb1, XRb2, XRb3 on their own stage
     - -2.08
     - -1.17
     - -1.42
   * - gain-stage XRd, output-stage XRd, rsil
     - -6.3 (rsil)
     - -46
     - -56

The string terms barely depend on beta, while XRbase and the base lines
scale about tenfold between ff_cold and ss_hot, so a constant offset is
taken out with XRe or the string and XRbase only balances beta. XRs3 is at
the kit's least length (0.5 um), so more output-stage degeneration can only
be met through XRe, which moves stage 2 as well.

12.3 Drawn blocks and their feeds
---------------------------------

``layout/rodex_layout.py`` draws the three RF stages again for their new
devices and reads every device count and resistor and capacitor size from
the schematics, so a retuned value needs no edit of the script (``make
layout`` redraws a block when its schematic changes). Each device's emitter,
base and collector path is summed from the drawn shapes as the drop per
unit of that device's own current, a shared piece counting with every
device it carries. Sheet and via values come from the kit's Magic
extraction file (typical set: 110 mohm/sq Metal1, 88 mohm/sq Metal2 to
Metal5, 18 mohm/sq TopMetal1, 9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1
cut). ``make layout`` prints every path and fails when one exceeds a tenth
of VT / Ic plus N times the side's degeneration. The worst paths of the
drawings in this section are given in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Bound
     - Emitter
     - Base
     - Collector
   * - rodex_input
     - 6.24 ohm
     - 5.89 ohm
     - 5.04 ohm
     - 5.53 ohm
   * - rodex_gain
     - 14.2 ohm
     - 1.55 ohm
     - 9.42 ohm
     - 8.28 ohm
   * - rodex_output
     - 28.5 ohm
     - 3.80 ohm
     - 22.23 ohm
     - 20.17 ohm

The input pair keeps its two rows along a horizontal axis, with one side's
emitter bus (Metal4, next to the axis) and the other side's base bus
(TopMetal1, outside it) in each half, so like buses of the two sides never
run side by side. A grounded Metal4 track lies between the two emitter
buses, 4 um apart. A first redraw with TopMetal1 tracks for every terminal
along both rows and a vertical axis coupled the sides by 26.8 fF (collectors)
and 26.2 fF (emitter nodes) and was drawn again. In the cascode stages each
side's degeneration resistor sits on the axis at the middle of the rows,
the emitters reach it over Metal2 to Metal5 rails with via arrays along
their length, and TopMetal1 bridges join the two halves. The base and
collector rails along the rows are Metal5 only, because a four-layer stack
there tripled the collector coupling (28.8 fF). The opposite-side rails sit
2 to 5 um apart (1.4 um only where an emitter rail passes the midpoint rail
of its own side).

The extracted capacitance of the p side, with the coupling to the n side,
is given in the following table, from ``signoff extract`` on the drawings
before the windings were retuned (fF, the n side within 0.5 fF unless noted).

.. list-table::
   :header-rows: 1

   * - Net
     - Input pair
     - Gain stage (first drawing)
     - Output stage (first drawing)
   * - col to gnd
     - 37.5 (col_n 33.2)
     - 28.0 (25.6)
     - 45.6 (22.1)
   * - col_p to col_n
     - 5.4
     - 8.6 (9.9)
     - 12.4 (8.2)
   * - base to gnd
     - 18.8
     - 12.3 (15.1)
     - 19.9 (13.3)
   * - base_p to base_n
     - 2.9
     - 6.2 (9.3)
     - 8.9 (7.6)
   * - mid to gnd
     - 
     - 19.0 (25.1)
     - 32.4 (22.4)
   * - mid_p to mid_n
     - 
     - 7.6 (24.6)
     - 13.7 (19.4)
   * - emitter node to gnd
     - 16.6 (ep)
     - 43.9
     - 77.7
   * - emitter node p to n
     - 5.3 (ep to en)
     - 13.8 (20.4)
     - 18.3 (15.4)

The midpoint coupling of the gain stage fell from 24.6 to 7.6 fF. The
output stage's fifteen interleaved columns a row couple its collectors
and emitters more than the first drawing did, and its collector carries
more capacitance to ground. Its tank is tuned with that load (section
12.5).

12.4 Current rows on a resistive extraction
-------------------------------------------

Each RF block's own configuration takes ``parasitics = "rc"``, so its DC
current row sees the wiring resistance that Magic extracts. signoff notes
that Magic extracts no resistance in the wires to an npn13G2, so each
device terminal sits on its net's named node and only the wiring from there
to the resistors is seen. The printed path check above stands in for the
rest. The rows on both extractions are given in the following table
(``signoff run signoff/rodex_NAME.toml`` for rc, a copy of the configuration
without the key for c, worst corner).

.. list-table::
   :header-rows: 1

   * - Block
     - rc
     - c
   * - rodex_gain
     - passes (SIGNOFF PASS)
     - within 0.3 to 0.8 % of rc at every corner
   * - rodex_output
     - passes (SIGNOFF PASS)
     - within 0.3 to 0.8 % of rc at every corner
   * - rodex_input
     - 4.1 to 12.6 % (ff_cold), missed
     - 0.8 to 3.3 %

On the input pair Magic joins the six emitters of a side at one device and
lumps 2.51 ohm (ep) and 2.62 ohm (en) between that point and the 1.78 ohm
rsil, so the whole 3 mA of a side crosses it. A scratch cell with one Nx=2
device drawn straight onto an rsil head still gets 1.75 ohm on its emitter
net, of which about 0.35 ohm is the cell's own Metal2 and pad. With the
lumps scaled to that floor the row reads 6.53 % (tt), 5.44 % (ss_hot),
5.48 % (ss_cold), 7.86 % (ff_cold) and 7.37 % (ff_hot), so no drawing of
the feeds meets 6 % on this extraction. The floor accounts for 65 % of the
rc loss at tt and the drawn wiring, 0.76 ohm and 0.87 ohm above it, for the
rest. The row stays open in ``signoff/pending`` with a reason starting with
'tool:', and the printed path check stands in. The same lumping on the two
cascode stages costs under 1 %, because their degeneration is 12 and 15 ohm.
An earlier drawing of the input pair with one Metal5 bus a side lumped
34.8 ohm and read 64 % low at tt.

12.5 First tuning on the whole extraction
-----------------------------------------

The windings, their couplings, the output tuning capacitor, the
neutralisation, its damping and the two collector loads were tuned on the
extraction of all four blocks, from AC and noise runs of the sparam run
folders at tt, ff_hot, ff_cold and ss_hot. Each stage's 24 GHz current over
its bias at -22 dBm was taken from the AC voltage across its degeneration,
and the input P1dB was checked on copies of the compression run folder at
ss_cold. The gain was traded against the noise figure as follows (whole
extraction, the compression copies at ss_cold, NF from ``signoff sim
signoff/rodex.toml noise``).

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Worst NF
     - Input P1dB at ss_cold
   * - A
     - degeneration 15 and 12 ohm, damping resistors kept
     - 6.3 dB (ff_hot)
     - -22.8 dBm with the current ratios at 0.82 and 0.76
   * - B
     - degeneration 20 and 16 ohm, cascode bases 10 mV under vccb
     - 5.7 dB (ff_hot)
     - -22.5 dBm
   * - C
     - degeneration 25 and 20 ohm (75 mV at tt), windings retuned
     - 6.20 dB (ss_hot), 5.57 dB (ff_hot)
     - -21.75 dBm, least common-emitter VCE 0.373 V
   * - D
     - C with the windings and couplings retuned for ss_hot
     - 5.57 dB (ss_hot), 5.55 dB (ff_hot)
     - not run

Step D (the committed circuit) gives S21 of 17.8 dB at tt and 15.7 dB at
ss_hot, but S11 of -7.18 dB at ss_hot, which misses -8 dB. The stability
bench of step C at ff_cold gives the gain stage a common-mode K of 0.22
(0.10 above 60 GHz) and the output stage 0.35, and the input stage a
differential K of -0.29 above 60 GHz. The gain stage's collectors swing in
common mode near 71.5 GHz at ff_cold in the model bench's stage tone run.
These rows were open at that point. Section 13 gives their fixes.

13 Stability and tuning on the whole extraction
===============================================

13.1 Stage stability
--------------------

With all four blocks extracted, ``signoff sim signoff/rodex.toml stability
--corner ff_cold --samples 0`` on the circuit of section 12.5 gave the least
stage K in the following table. Every stage was below 1 in at least one
mode.

.. list-table::
   :header-rows: 1

   * - Stage
     - Differential, 1 to 60 GHz
     - Common, 1 to 60 GHz
     - Differential, 60 to 150 GHz
     - Common, 60 to 150 GHz
   * - input pair
     - 1.48
     - 2.45
     - -0.23
     - 1.28
   * - gain stage
     - 332
     - 0.13
     - 9.1
     - 0.08
   * - output stage
     - 0.65
     - 0.31
     - 0.01
     - 0.33

The causes were found on copies of that run folder, run again by hand with
extra elements or with groups of extracted capacitors deleted.

The gain stage's collectors had a common-mode reflection above 1 from 50 to
150 GHz. The single damper across the collectors carries no common-mode
current. Splitting it into one resistor from each collector to vcc keeps
the differential load and gives the common mode about 29 ohm to vcc. The
common-mode K rose to 10.4 (1 to 60 GHz) and 1.88 (60 to 150 GHz). A
capacitor to gnd at the split point gave the same figures, so the point goes
straight to vcc, which is the collectors' own DC level.

The output stage's common-mode reverse transmission (``|S12|`` 0.07 to 0.1)
came from the drawn collector's coupling to the emitter node (9 fF a side,
partly through the TopMetal1 collector spines crossing the Metal5 emitter
rails) and to the midpoint (5.8 fF). With 5 ohm base stoppers in place,
deleting the collector-to-emitter capacitors raised the common-mode K from
0.67 to 1.26, deleting the collector-to-midpoint ones to 0.97, and deleting
every capacitor on the collectors to 4.05. Moving the collector spines 20 um
away from the emitter bridge feet cut the collector-to-emitter coupling of
one side from 5.5 to 3.5 fF only. The stage therefore takes circuit damping
instead. A resistor in series with the output balun's centre tap is seen by
the common mode only (10 ohm gave a common-mode K of 1.78 and 1.25 at a
cost of 0.04 dB of S21), and 5 ohm base stoppers damp the differential mode
above 60 GHz, where the 78 fF on each emitter node gives the bases a
negative resistance (K 0.01 to 1.91). A split collector damper of 2 x 150
ohm also fixed both modes but cost 3.3 dB of S21, and a 2 x 100 ohm base
damper 7.3 dB.

The input pair's differential K above 100 GHz was set by the capacitance on
its emitter nodes (to gnd, to the other emitter and to the other side's
base, some 40 fF a side). Deleting all of it raised K from -0.23 to 1.65,
deleting only the emitter-to-gnd part to 0.48. None of these moved K above
0.8: 20 to 100 ohm with 5 to 30 fF across the bases, more or less
neutralisation damping, a larger or smaller neutralisation capacitor, an
R-C from each emitter to gnd or across the emitters, a longer rsil, a
capacitor or resistor across the emitters, and a changed collector load.
An ideal series resistor in each base gave 1.04 at 3 ohm at a cost of 0.51
dB of noise figure at ss_hot, about 0.17 dB an ohm. The stopper is an rppd,
whose value holds over temperature, where an rsil would fall to 79% of its
value at -40 C (ff_cold, where K is least) and rise to 130% at 125 C
(ss_hot, where the noise figure is worst). The attempts at the input
stopper are given in the following table (whole extraction, ff_cold for K,
ss_hot for NF, both before the windings were retuned).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stopper
     - Least input K, 60 to 150 GHz
     - NF at ss_hot
     - S11 at tt
   * - 1
     - one 64 um rppd a side along the block edge, Metal3 drop (3.45 ohm)
     - 2.21
     - 6.10 dB
     - -3.10 dB
   * - 2
     - four 16 um pieces a side left of the gnd spine (3.45 ohm)
     - 1.52
     - 5.85 dB
     - -6.89 dB
   * - 3
     - four 20 um pieces a side (2.54 ohm), adopted
     - 1.25
     - 5.74 dB
     - -6.04 dB

The first drawing put about 50 fF a side on the base nodes (its Metal3 run
along the 64 um head and the port plate), and the second about 22 fF. The
stoppers then need the windings retuned, which section 13.4 gives.

13.2 Dampers that follow temperature
------------------------------------

The gain falls from cold to hot, so the input P1dB is set at ss_cold and
the noise figure at ss_hot, and tuning traded one against the other. The
gain-stage dampers and the input pair's collector load are now rsil, whose
value rises about 3100 ppm/K. Each stage then loads itself least when hot.
The chain's figures with each change are given in the following table
(``signoff sim signoff/rodex.toml sparam noise``, whole extraction, same
windings).

.. list-table::
   :header-rows: 1

   * - Dampers
     - S21 at ss_hot
     - NF at ss_hot
     - S21 at ss_cold
   * - gain-stage dampers and input load rppd
     - 14.51 dB
     - 5.60 dB
     - 17.48 dB
   * - gain-stage dampers rsil
     - 15.39 dB
     - 5.39 dB
     - 16.54 dB
   * - both rsil (with the input stoppers of 13.1)
     - 15.54 dB
     - 5.32 dB
     - 15.03 dB

With the input load as rsil and no input stoppers the chain's ``|S11|``
reached 1.005 at 49 GHz at ff_cold. With the stoppers it stays under 0.9
there.

13.3 Collector-emitter voltage of the common-emitter devices
------------------------------------------------------------

The row ``vce_ce_swing`` holds the least collector-emitter voltage of the
two cascodes' common-emitter devices at -22 dBm at 0.4 V. At ss_cold the
cascode base sits at vccb (1.4 V), the cascode device's VBE is about 0.88 V
and the degeneration drops 59 mV, so the devices rest at about 0.46 V. At
the peak of the 24 GHz current the emitter rises by the current ratio times
that drop and the cascode's VBE grows, which takes 65 to 80 mV. The attempts
are given in the following table (``signoff sim signoff/rodex.toml
compression --corner ss_cold --samples 0``, whole extraction).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least VCE at ss_cold
     - Input P1dB at ss_cold
   * - 1
     - section 12.5, step C
     - 0.373 V
     - -21.75 dBm
   * - 2
     - stoppers, dampers, cascode bases 2 mV under vccb (10 um upper divider
       legs in place of 2 um), windings retuned
     - 0.391 V
     - -20.92 dBm
   * - 3
     - windings retuned for less drive into the later stages at ss_cold
       (largest current ratio 0.57 against 0.65)
     - 0.395 V (gain stage 0.401 V)
     - -20.09 dBm
   * - 4
     - 3 with the output stage degenerated by 18 ohm and XRb2 and XRb3
       lengthened to 7.1 and 10 um, so the later stages run about 2% low
     - 0.402 V
     - -20.28 dBm

Attempts 3 and 4 ran on copies of the compression run folder with the new
values. In attempt 2 both cascodes reached their least VCE together (0.391
and 0.392 V), and in attempt 3 the output stage set it. Attempt 4 met the
row, but the longer base lines moved the stage currents as the base
current does, by ten times more at ss_hot than at tt, and benches/
bias_alone.sp then gave a unit error of 14.9% at ss_hot against 6%, with the
output stage's own current row at 6.14%. It was not kept. The row needs
about 10 mV more at ss_cold: less degeneration with the reference copies
rescaled and stage 1's string retrimmed at five corners, or cascode devices
at a lower current density than the common-emitter ones, which the drawn
rows do not allow today. It is listed as open with its best figure,
attempt 3.

13.4 Windings and stage-1 string
--------------------------------

The windings and the output tuning capacitor were retuned with the
stoppers, dampers and balun feed in place, from AC and noise runs of the
sparam run folders at the five corners (whole extraction), aiming at S21 of
14.8 dB, S11 under -9.8 dB, NF under 5.8 dB at ss_hot, and the largest
stage current ratio at -22 dBm at ss_cold under about 0.57. The values are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Winding
     - Section 12.5
     - Now
   * - input balun lp, lg, ls
     - 445, 644, 170 pH
     - 476, 492, 203 pH
   * - interstage A l1, l2, k
     - 488, 185 pH, 0.794
     - 485, 199 pH, 0.757
   * - interstage B l1, l2, k
     - 1175, 770 pH, 0.796
     - 931, 665 pH, 0.748
   * - output balun l1, l2, k
     - 832, 366 pH, 0.653
     - 756, 291 pH, 0.718
   * - output tuning capacitor
     - 1.35 um
     - 1.29 um

The input stoppers lowered the input pair's current against its mirror by
about 2.5% (benches/bias_alone.sp gave 6.08% low at ff_hot), because the
pair's base line now carries them. XRs1 was shortened from 8.0 to 7.85 um,
which leaves the worst unit error at 3.87% (ff_hot, stage 1), and the
bench copy of the string (benches/reference.inc) follows it. The stage-1
figure on the resistive extraction of the block alone is 5.3 to 13.2% and
on the capacitance-only one 0.4 to 3.9% (``signoff run
signoff/rodex_input.toml``, and a copy without the parasitics key).

13.5 Sign-off on the whole extraction
-------------------------------------

``make signoff`` on 2026-12-23 from 15:51 to 16:16 UTC ran every row with
all four blocks extracted (capacitance only), at the five corners and in
16 mismatch samples at tt. It met 48 of 49 spec items and caught 3 of 3
planted faults. The worst figures against the plan's targets are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst on the whole extraction
     - Limit or plan target
   * - S21, least in band
     - 15.45 dB (ff_cold)
     - at least 14 dB
   * - in-band spread
     - 2.35 dB (ff_cold)
     - plan: at most 3 dB
   * - NF at 24 GHz
     - 5.77 dB (ss_hot)
     - at most 6 dB
   * - S11, greatest in band
     - -10.24 dB (ss_hot)
     - at most -8 dB
   * - input P1dB
     - -21.17 dBm (ss_hot)
     - at least -22 dBm, plan: -20.5 dBm
   * - largest stage current ratio at -22 dBm, ss_cold
     - 0.574 (gain stage)
     - plan: at most 0.7
   * - common-emitter VCE at -22 dBm
     - 0.395 V (ss_cold)
     - at least 0.4 V, open
   * - stage K, common mode, 1 to 150 GHz
     - 1.21 (ff_cold, 60 to 150 GHz)
     - above 1
   * - stage K, differential, 60 to 150 GHz
     - 1.17 (ff_hot)
     - above 1
   * - stage currents over their mirror ratios
     - 0.961 (input pair, ff_hot)
     - 0.94 to 1.06

The input P1dB meets the plan's -20.5 dBm at tt, ss_cold (-20.15 dBm) and
ff_cold, and misses it at ss_hot (-21.17 dBm) and ff_hot (-20.98 dBm), where
the rsil dampers give the most gain. ``make crossings`` was not run on this
circuit.

13.6 Two drawing faults found by DRC
------------------------------------

The runs of ``signoff run signoff/rodex_output.toml`` and
``rodex_input.toml`` in this work failed DRC rule TM1.a (TopMetal1 at least
1.64 um wide) on the drawings that were already committed. In the output
stage the TopMetal1 over the 1.35 um tuning capacitor covered only the
lower part of its top plate, which is narrower than the rule. The strip now
covers the whole plate. In the input pair the via stack from the 1.64 um
neutralisation damper to the base bus was as narrow as the damper. Its
TopMetal1 is now drawn at least 1.7 um wide. Both blocks then passed DRC
and LVS.
