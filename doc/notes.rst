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

A cascode's reverse isolation puts |S12 x S21| of its two-port below
-100 dB up to 31 GHz in common mode, so the measurement refused every
cascode stage. Points under the floor are now judged as unilateral, stable
only with both reflections inside the unit circle, and a two-port with no
point above the floor is still refused (the ideal balun case). Rollett K is
taken over the points above the floor.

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
the s11 and k_differential rows.
