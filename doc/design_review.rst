.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the checks that hold them
.. ----------------------------------------------------------------------------

=======================
Rodex design review
=======================

1 Plan review
=============

The plan was reviewed before design work by hand calculation against the
specification and the kit's model cards. Each finding below changed the plan,
and no requirement was eased. The table gives the failing case, its severity,
the fix and the bench, row or test that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wake-up was budgeted in base voltage. 2% of collector current is about
       0.5 mV on a base line that starts from 0 V, about 7.7 time constants,
       so a 15 ns line took over 100 ns.
     - high
     - Settling is budgeted in current. Every CE base line has a time
       constant of at most 6 ns, the reference is 1 mA and the tap slew is
       counted.
     - Row ``wakeup`` (``wakeup.settle_error_pct``) at every corner, with
       ``t_settle_ns_1..3`` printed.
   * - 2
     - At 1.6 V the input pair saw 1.6 V collector-emitter in power-down and
       above 1.5 V on both edges, and cascode midpoints floated.
     - high
     - The rule holds in every state with the reference current present.
       The stage-1 feed is an sg13_hv PMOS series switch with an NMOS
       shunt, sequenced bias before feed on enable and feed before bias on
       power-down. Dividers open only their low leg, so each cascode base
       rests at vccb.
     - Rows ``vce_modes`` (``wakeup.vce_peak_v`` over every HBT for the whole
       run) and ``vce_swing`` (``compression.vce_peak_v``) at every corner.
   * - 3
     - With symmetric centre-tapped windings the three-port has no
       common-mode transmission, so common-mode K at the ports could never
       fail while a stage oscillated in common mode.
     - high
     - The stability bench takes each stage in both modes from DC-blocked
       ports on its base and collector pairs, windings and neighbours
       attached. The measurement refuses a two-port whose ``|S12 x S21|`` is
       below -100 dB.
     - Rows ``k_common``, ``delta_common`` and ``k_common_mismatch``.
       ``tests/test_measure_sparam.py`` refuses an ideal symmetric balun.
   * - 4
     - A 100 uA reference carried the base currents of a 160:1 mirror, so
       the stages ran 20% low at ss_hot.
     - high
     - The reference is 1 mA and PTAT, for a 17:1 ratio.
     - ``wakeup`` prints ``i_ratio_1..3`` (stage current over N x Iref(T))
       at every corner. Row ``s21`` at ss_hot.
   * - 5
     - One reference instance moved every stage current together under
       mismatch, about 2.6 dB of S21 spread.
     - high
     - At least four reference instances and six a side in each pair, never
       m=.
     - Rows ``s21_mismatch`` and ``s11_mismatch``. ``sparam`` prints each
       sample's stage currents.
   * - 6
     - Switches in VBE-level base lines had no gate drive at ss_cold.
     - medium
     - Switches sit at rails only: reference emitter legs, divider low legs,
       reference and base-line shunts and the stage-1 feed.
     - ``wakeup`` prints ``vds_feed_mv``, ``vds_emitter_mv`` and
       ``vds_divider_mv`` at every corner.
   * - 7
     - An 18-level compression sweep took 14 to 28 minutes a corner.
     - high
     - Six levels bracket the compression point from the settled active
       state. Bench ``minutes`` are set from measured CPU time.
     - Bench ``compression``, CPU times in ``doc/notes.rst``.
   * - 8
     - With PTAT bias the output stage runs at 0.78 of typical at -40 C and
       S21 reaches 23 dB at ff_cold, so input P1dB fell to -22.2 dBm.
     - medium
     - The output stage carries 7.5 mA, input P1dB is allotted by the
       cascade rule, and ff_cold and ss_cold are compression corners.
     - Row ``ip1db`` at every corner, ``sparam.s21_min_db`` at ff_cold.

2 Second review
===============

A second reading of the plan raised three more cases. Each was checked with
the shortest run that shows it, on the schematic, and all three held for the
plan. For case 9,
neutralisation capacitors of 6 um instead of 4 um at ff_cold drove the least
differential K over the stages to -197 (stability bench). In this circuit the
chain's own K fell below 0 as well, because the stage that went unstable is
the first and its input is the chain's input, but a later stage would stay
hidden, so the rows were added. For case 10, the wakeup bench at ff_cold with
a fast feed pull-down (40 um instead of the 1.2 um ramp device) put 1.61 V
across the input pair on enable, against 1.35 V with the ramp. A feed opened
by a weak pull-up also left 1.65 V on the fed node at ff_cold after
power-down, which the stronger pull-up removed. For case 11, the output-stage midpoint rests at 1.34 V in
power-down at ff_hot and peaks at 1.45 V on enable with the bleeders in place
(wakeup bench).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Differential stability was judged on the whole chain only, whose
       isolation through two cascodes can make K large while one stage
       oscillates.
     - high
     - The stability bench prints the least differential K and greatest
       determinant over the stages, held to the specification's limits.
     - Project rows ``k_stage_differential``, ``delta_stage_differential``
       and their 16-sample mismatch rows in ``signoff/rodex.toml``.
   * - 10
     - On enable at ff_cold the stage-1 feed put 1.6 V across a pair whose
       bases were still low, because released bias is not flowing current.
     - high
     - The feed gate stays high until the base lines are up and then ramps
       down over about 15 ns through a small NMOS in saturation. The feed
       still opens at once on power-down.
     - Row ``vce_modes`` at ff_cold, ``t_settle_ns_1`` at every corner.
   * - 11
     - In hot power-down the lower cascode devices could sit above 1.5 V,
       because the midpoint follows vccb when nothing draws current.
     - medium
     - Each cascode midpoint has a weak sg13_hv bleeder (0.3 um by 20 um),
       driven by the power-down level pdh, which draws tens of nA.
     - Row ``vce_modes`` at ff_hot, with ``vce_peak_output_ce_v`` and
       ``vce_peak_gain_ce_v`` printed.

3 Review of the first cut
=========================

The first circuit was reviewed on its own benches and on wider runs of them
(a 16 ns tone transient, AC runs of the chain, and the sparam and stability
decks swept to 150 GHz). Each case below was seen in such a run of the first
cut. The fixes were checked with ``signoff sim signoff/rodex.toml BENCH
--corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`` with rodex_input
extracted and the other blocks on their schematics. The figures quoted come
from those runs, and section 2 of ``doc/notes.rst`` gives the re-plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The output stage worked into a few ohm, so its base swing was about
       its output swing. At ff_cold the third harmonic at -40 dBm was 6 dB
       under the fundamental, at -16 dBm at tt the output stage drew 68 mA
       against 7.45 mA, and the swing at -22 dBm reached 2.81 V.
     - high
     - The output balun (698 pH to 333 pH, k 0.8, 5.15 um tuning capacitor)
       loads the collectors with about 350 ohm, and the gain is removed by
       degenerating the later stages (20 ohm a side in stage 2, 14 ohm in
       stage 3) with the reference copy rescaled through a tap string. The
       swing at -22 dBm is now 1.21 to 1.40 V, the third harmonic at -40 dBm
       82 to 105 dB under the fundamental, and the supply current at -22 dBm
       within 6.2% of its quiescent value.
     - Row ``vce_swing`` at every corner. The compression bench prints
       ``h3_dbc``, ``supply_ratio`` and every stage's current at each level.
   * - 13
     - The passband was centred near 29 GHz (peak 26.0 dB at 28.9 GHz at
       tt), and S21 was still 15.5 dB at 60 GHz and 10.3 dB at 72 GHz at
       ff_cold.
     - medium
     - Interstage A and the input balun were re-centred on the extracted
       input pair, and the output tank sits at 24 GHz. The gain peak is now
       at 26.5 GHz (ss_hot) to 29.75 GHz (ff_cold), not yet at 24 GHz, with
       S21 at 48 GHz between -10.9 and 0.1 dB and at 72 GHz at most
       -18.9 dB, more than 15 dB under the least S21 in band (``signoff
       sim signoff/rodex.toml sparam``, five corners, input pair and bias
       extracted).
     - The sparam bench prints ``peak_ghz``, ``s21_48g_db`` and
       ``s21_72g_db``. The peak frequency is not a row.
   * - 14
     - The chain's ``|S11|`` reached 1.01 at 68 GHz at ff_cold (K -264), just
       above the 60 GHz edge of every K sweep.
     - high
     - The neutralisation capacitors are damped in series, now by 75 ohm
       (section 1.11 of doc/notes.rst), and the sparam and stability benches
       sweep 1 to 150 GHz. The chain's ``|S11|`` above 60 GHz is now at most
       0.91 and its K above 60 GHz at least 1775 (same run as row 13).
     - Project rows ``k_differential_hf``, ``delta_differential_hf`` and the
       stage rows in both modes from 60 to 150 GHz, at every corner and in
       16 samples.
   * - 15
     - The compression bench kept its window 1.5 ns after the tone started.
       At -16 dBm at tt the fundamental fell 0.45 dB between the windows
       ending at 2 and 4 ns.
     - medium
     - Each level runs 7 ns and keeps two windows of 24 periods from 5 ns.
       The measurement refuses a level whose fundamental moves more than
       0.05 dB between them. The largest move is now under 0.01 dB.
     - ``tests/test_measure_tone.py`` (settled, stepped and garbled
       records). The bench prints ``settle_db`` at each level.
   * - 16
     - The K measurement refused a chain that transmits forward but whose
       ``|S12 x S21|`` is under -100 dB everywhere.
     - medium
     - Only a two-port with no forward transmission is refused. Where a
       transmitting two-port falls under the floor, the product is held at
       the floor, which only understates K.
     - ``tests/test_measure_sparam.py`` and ``tests/test_measure_tone.py``:
       a unilateral amplifier with passive reflections passes with a finite
       K, the same with ``|S22|`` above 1 gives K under 1, the ideal balun's
       common mode is refused.
   * - 17
     - The output imbalance of 4e-6 dB is set by the balun's grounded centre
       tap and says nothing about the devices.
     - low
     - The sparam bench also prints the imbalance at the output-stage
       collectors.
     - ``collector_imbalance_db`` beside the ``imbalance`` stretch row, in
       the 16-sample run.
   * - 18
     - The planted emitter fault said that S21 falls below its limit, which
       is false: S11 and K catch it.
     - low
     - The patch now says that S11 and the chain's K fail, and claims
       nothing of S21. With the re-planned gain S21 falls below its limit
       as well (13.1 dB at tt, ``signoff sim`` on a patched copy).
     - Faults ``uncrossed_emitter_s11`` and ``uncrossed_emitter_k``.
   * - 19
     - An enable 2 us after a power-down took the midpoint of the gain and
       output stages' common-emitter devices to 1.551 V at ff_hot, because
       XMhn on engate discharged the kick on pdh and the bleeders stayed off
       for several us.
     - high
     - XMhn takes en, which falls ahead of pdf, in the schematic and the
       drawn block. The slow fall now peaks at 1.465 V at ff_hot.
     - Rows ``vce_pd_fall`` and ``vce_modes`` (the wake-up bench's 1 us pd
       fall 2 us after a power-down), doc/notes.rst 9.5.

4 Review of the corners, model and drawn core
=============================================

A review of the signed-off project found that two of the four drawn blocks
were simulated from schematics that had lost their wiring. Each case below
was seen in a run of that project. The fixes were checked with ``signoff sim
signoff/rodex.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples
0`` with all four blocks extracted, and section 12 and 13 of
``doc/notes.rst`` give the work. The case numbers follow on from section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Every stage ran at 0.125 mA an emitter unit, where npn13G2's fT is
       about 113 GHz against its 349 GHz peak, so device capacitance pulled
       the drawn tanks (interstage A from 29.8 to 27.8 GHz, the output tank
       from 21.2 to 19.0 GHz).
     - high
     - A one-device sweep (``make device-sweep``) gave fT and NFmin against
       current. Every stage and the reference run at 0.25 mA a unit (fT 176
       GHz, NFmin within 0.03 dB of its least), with half the emitters,
       and every tank was retuned on the whole extraction.
     - The sweep table in doc/notes.rst 12.1, and every locked row on the
       extraction of all four blocks.
   * - 21
     - With both cascodes extracted the input P1dB at ss_cold was -28.9
       dBm, and at -22 dBm the gain and output stages' 24 GHz current
       reached 1.28 and 1.40 times their bias.
     - high
     - Degeneration of 75 mV at tt in both cascodes, dampers that follow
       temperature (doc/notes.rst 13.2), and windings retuned. The input
       P1dB is now at least -21.17 dBm at every corner (ss_hot), and at
       ss_cold the largest stage current ratio at -22 dBm is 0.57.
     - Row ``ip1db`` at every corner. The compression bench prints
       ``swing_ratio_stage1`` to ``swing_ratio_stage3``.
   * - 22
     - The 90 ohm across the gain-stage collectors carried three quarters
       of that stage's signal current at -22 dBm.
     - medium
     - The stage's linear range now comes from its degeneration. The damper
       stays for the Q of interstage B, split into 58 ohm rsil from each
       collector to vcc, which also damps the collectors' common mode, and
       its noise cost is stated in circuit/gain.sp.
     - Rows ``k_common`` and ``k_stage_common_hf``, and the swing ratios.
   * - 23
     - The chain peaked at 28.25 GHz at tt and S21 rose about 2 dB/GHz
       across the band, 3.3 dB over the least in-band gain at 24 GHz.
     - medium
     - The windings were retuned on the whole extraction at all five
       corners. The in-band spread is now at most 2.35 dB (ff_cold).
     - The sparam bench prints ``s21_spread_db`` and ``peak_ghz``.
   * - 24
     - The capacitance-only extraction cannot see feed resistance. The
       input pair's emitter bus was about 9.4 ohm, and with parasitics =
       "rc" the stage current rows read 38 to 64% low.
     - high
     - Every RF stage's feeds are drawn on thick metal with via arrays, the
       layout script prints each device's emitter, base and collector path
       and fails above a tenth of re plus the degeneration, and each RF
       block's own configuration takes parasitics = "rc".
     - ``make layout`` (path check), and the current rows of
       signoff/rodex_input.toml, rodex_gain.toml and rodex_output.toml in
       CI. The input pair's row on rc is open as a tool item.
   * - 25
     - The two sides' rails were closer than stated (0.6 um between the
       midpoint rails), with 24.6 fF from mid_p to mid_n.
     - medium
     - The rails were drawn again 2 to 5 um apart. The midpoint coupling of
       the gain stage fell to 7.6 fF.
     - The extracted couplings in doc/notes.rst 12.3.
   * - 26
     - The chain's sign-off held the two cascodes on schematics with no
       wiring capacitance.
     - high
     - All four blocks take their layout keys in signoff/rodex.toml,
       benches/crossings.toml and benches/sweep.toml. With them the stages
       were found unstable (K 0.01 to 0.33 at ff_cold), which base stoppers,
       split dampers and a damped balun tap fixed (doc/notes.rst 13.1).
     - The layout keys, and the stage K rows in both modes at every corner
       and in 16 samples.
   * - 27
     - The model's drive coefficient became 0 without an error, its S11
       missed the chain's by 6.5 dB at ss_hot, and no row held its S11 or
       compression.
     - medium
     - The drive fit refuses an undefined coefficient, the model bench
       checks that every card of the chain lands in one block, the input
       network carries a trap where the ladder alone misses, and two rows
       compare the model's S11 and compression with whole-chain runs.
     - ``tests/test_fit.py`` and ``tests/test_model_bench.py``, and rows
       ``model_s11_agreement`` and ``model_compression_agreement`` at
       every corner.
