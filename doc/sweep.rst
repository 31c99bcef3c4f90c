.. ----------------------------------------------------------------------------
.. sweep.rst  compression sweep of the chain and the model at 24 GHz
.. ----------------------------------------------------------------------------

==========================================
Rodex compression sweep at 24 GHz
==========================================

1 Sweep
=======

The chain is driven by a 24 GHz tone from a 50 ohm source into a 100 ohm
differential load, as in the compression bench. Each level starts from the
active operating point and runs 7 ns. The span from 5 to 7 ns is kept as two
windows of 24 periods, the figures are taken over the later one, and a level
whose output tone moved by more than 0.05 dB from the earlier window is
refused. The input power is the power available from the source. The
supply current is the sum of vcc1, vcc2, vcc3 and vccb over the later
window, with the PTAT reference excluded. The largest VCE is taken over
every HBT of the chain and the bias generator through the whole kept record
(4.98 to 7 ns), as the compression bench takes it at -22 dBm.

The circuit sweep (``benches/sweep.sp``, bench ``sweep`` of
``benches/sweep.toml``) runs at tt only. Its netlist is the sign-off's:
rodex_input and rodex_bias from their extracted layouts (rodex_bias with
its parallel fingers merged by ``make bias-named``), and rodex_gain and
rodex_output from their schematics. The levels go in 2 dB steps from -40 to
-26 dBm, where the gain is flat, in 1 dB steps from -26 to -10 dBm to
resolve the knee around the 1 dB point, and in 2 dB steps from -10 to
+4 dBm, past the peak of the output power.

The model sweep (bench ``model_sweep``) runs ``benches/model.py --sweep``
at each of the five sign-off corners. The command fits model/rodex.va from
block runs at that corner, prints its usual figures, and then runs the
compiled model from -40 dBm in 1 dB steps up to the first whole dBm at
least 3 dB past the model's own input P1dB, with the same windows and
settling rule. The model has no HBT, so the ``vce_max_v`` column of its
tables holds nan. Its supply current is that of its single vcc pin.

2 Run
=====

Every figure below comes from one run of ``make sweep`` on 2026-12-23,
started at 05:31 UTC and ended at 05:51 UTC by ``date``. The commands that
it ran are listed in the following table. The circuit sweep ran beside the
model corners, which ran one after another, so two simulations at most ran
at a time.

.. list-table::
   :header-rows: 1
   :widths: 50 12 38

   * - Command
     - Corner
     - Netlist
   * - ``signoff sim benches/sweep.toml sweep --corner tt --samples 0 -j 2 --out build/signoff/sweep_sweep_tt``
     - tt
     - input pair and bias generator extracted, cascode stages schematic
   * - ``signoff sim benches/sweep.toml model_sweep --corner CORNER --samples 0 -j 2 --out build/signoff/sweep_model_sweep_CORNER``
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - model/rodex.va, fitted from block runs on the same netlists
   * - ``build/venv/bin/python tools/sweep_table.py table ...`` and ``summary``
     - tt
     - build/sweep/circuit_tt.csv from the post's figures
   * - ``build/venv/bin/python tools/datasheet_curves.py compression ...``
     - all
     - doc/compression.png

Every level of both sweeps settled within 0.05 dB. The largest move between
the windows in the circuit sweep was 0.020 dB, at -6 dBm. The tables in
this document are the CSV files of ``build/sweep/`` of that run, rounded.
The compression column is the gain at -40 dBm less the gain at the level.

An earlier ``make sweep`` at 05:07 UTC stopped at -4 dBm, where the output
power was still rising. A trial of the levels -2 to +4 dBm, run with
ngspice from a copy of that run's deck, showed the output power falling
past -4 dBm, so the deck was extended to +4 dBm. The earlier run's figures
at the common levels equal those below.

3 Summary
=========

The input and output 1 dB compression points, the small-signal gain and the
saturated output power of each run are listed in the following table. The
input P1dB is interpolated between the two levels around 1 dB of
compression. The saturated output power is the largest output power of the
sweep. The model sweeps end 3 to 4 dB past their P1dB, so they give no
saturated power.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 18 18

   * - Run
     - Gain at -40 dBm (dB)
     - Input P1dB (dBm)
     - Output P1dB (dBm)
     - Compression at the top level (dB)
     - Saturated output (dBm)
   * - circuit, tt
     - 19.36
     - -18.58
     - -0.21
     - 16.64 at +4 dBm
     - 7.50 at -4 dBm
   * - model, tt
     - 19.36
     - -18.47
     - -0.11
     - 2.01 at -15 dBm
     - not reached
   * - model, ss_hot
     - 19.11
     - -18.30
     - -0.20
     - 1.94 at -15 dBm
     - not reached
   * - model, ss_cold
     - 19.18
     - -21.86
     - -3.68
     - 2.17 at -18 dBm
     - not reached
   * - model, ff_cold
     - 19.55
     - -20.18
     - -1.63
     - 1.90 at -17 dBm
     - not reached
   * - model, ff_hot
     - 19.34
     - -16.39
     - 1.94
     - 1.97 at -13 dBm
     - not reached

The circuit's output power peaks at 7.50 dBm with -4 dBm in and falls to
6.72 dBm at +4 dBm, while the supply current rises from 19.76 mA to a peak
of 43.22 mA at -2 dBm. The largest VCE is 1.183 V at -22 dBm, where the
vce_swing row holds it to 1.5 V. It passes 1.5 V between -16 and -15 dBm
input and peaks at 1.883 V with -4 dBm in. Up to -22 dBm the largest VCE is
that of the input pair, and from -21 dBm up that of the output stage's
common-base devices (col3 to mid), read from the same run's records. The
specification bounds the swing at -22 dBm only, and none of the sign-off
rows judge these levels.

The curves are shown in doc/compression.png, written by
``tools/datasheet_curves.py compression`` from the CSV files of this run.
The circuit at tt is drawn solid and the model at each corner dashed.

.. image:: compression.png

4 Circuit at tt
===============

The figures of the circuit sweep at each level are listed in the following
table (``signoff sim benches/sweep.toml sweep --corner tt``, input pair and
bias generator extracted, cascode stages schematic).

.. csv-table::
   :header: "Pin (dBm)", "Pout (dBm)", "Gain (dB)", "Compression (dB)", "Supply (mA)", "Largest VCE (V)"

       -40,  -20.64,   19.36,    0.00,   19.76,   1.129
       -38,  -18.64,   19.36,    0.00,   19.77,   1.131
       -36,  -16.65,   19.35,    0.01,   19.78,   1.134
       -34,  -14.66,   19.34,    0.02,   19.79,   1.137
       -32,  -12.68,   19.32,    0.04,   19.82,   1.142
       -30,  -10.71,   19.29,    0.07,   19.86,   1.147
       -28,   -8.75,   19.25,    0.12,   19.92,   1.154
       -26,   -6.82,   19.18,    0.19,   20.02,   1.162
       -25,   -5.87,   19.13,    0.24,   20.08,   1.166
       -24,   -4.93,   19.07,    0.30,   20.17,   1.171
       -23,   -4.01,   18.99,    0.37,   20.28,   1.177
       -22,   -3.11,   18.89,    0.47,   20.41,   1.183
       -21,   -2.22,   18.78,    0.59,   20.58,   1.201
       -20,   -1.37,   18.63,    0.73,   20.79,   1.250
       -19,   -0.55,   18.45,    0.91,   21.05,   1.303
       -18,    0.24,   18.24,    1.12,   21.37,   1.360
       -17,    0.99,   17.99,    1.38,   21.77,   1.420
       -16,    1.69,   17.69,    1.67,   22.25,   1.482
       -15,    2.36,   17.36,    2.00,   22.84,   1.545
       -14,    2.99,   16.99,    2.37,   23.55,   1.609
       -13,    3.59,   16.59,    2.77,   24.41,   1.671
       -12,    4.14,   16.14,    3.22,   25.44,   1.721
       -11,    4.63,   15.63,    3.74,   26.67,   1.749
       -10,    5.05,   15.05,    4.31,   28.13,   1.762
        -8,    5.86,   13.86,    5.51,   31.98,   1.759
        -6,    6.78,   12.78,    6.58,   37.82,   1.776
        -4,    7.50,   11.50,    7.86,   42.86,   1.883
        -2,    7.46,    9.46,    9.90,   43.22,   1.863
         0,    7.28,    7.28,   12.08,   42.96,   1.812
        +2,    7.03,    5.03,   14.34,   42.38,   1.746
        +4,    6.72,    2.72,   16.64,   41.68,   1.710

5 Model at five corners
=======================

The figures of the model sweep at tt are listed in the following table
(``signoff sim benches/sweep.toml model_sweep --corner tt``, compiled model
fitted at tt).

.. csv-table::
   :header: "Pin (dBm)", "Pout (dBm)", "Gain (dB)", "Compression (dB)", "Supply (mA)"

       -40,  -20.64,   19.36,    0.00,   19.76
       -39,  -19.64,   19.36,    0.00,   19.76
       -38,  -18.64,   19.36,    0.00,   19.77
       -37,  -17.65,   19.35,    0.01,   19.77
       -36,  -16.65,   19.35,    0.01,   19.77
       -35,  -15.66,   19.34,    0.02,   19.78
       -34,  -14.66,   19.34,    0.02,   19.79
       -33,  -13.67,   19.33,    0.03,   19.80
       -32,  -12.68,   19.32,    0.04,   19.81
       -31,  -11.69,   19.31,    0.05,   19.82
       -30,  -10.71,   19.29,    0.07,   19.84
       -29,   -9.73,   19.27,    0.09,   19.87
       -28,   -8.75,   19.25,    0.11,   19.89
       -27,   -7.78,   19.22,    0.14,   19.93
       -26,   -6.82,   19.18,    0.18,   19.98
       -25,   -5.87,   19.13,    0.23,   20.03
       -24,   -4.93,   19.07,    0.29,   20.10
       -23,   -4.01,   18.99,    0.37,   20.18
       -22,   -3.10,   18.90,    0.46,   20.28
       -21,   -2.22,   18.78,    0.58,   20.40
       -20,   -1.36,   18.64,    0.72,   20.55
       -19,   -0.53,   18.47,    0.89,   20.71
       -18,    0.26,   18.26,    1.10,   20.91
       -17,    1.01,   18.01,    1.35,   21.12
       -16,    1.71,   17.71,    1.65,   21.36
       -15,    2.35,   17.35,    2.01,   21.63

The model sweep at ss_hot (``--corner ss_hot``) is listed in the following
table.

.. csv-table::
   :header: "Pin (dBm)", "Pout (dBm)", "Gain (dB)", "Compression (dB)", "Supply (mA)"

       -40,  -20.89,   19.11,    0.00,   26.33
       -39,  -19.90,   19.10,    0.00,   26.34
       -38,  -18.90,   19.10,    0.00,   26.34
       -37,  -17.90,   19.10,    0.01,   26.34
       -36,  -16.91,   19.09,    0.01,   26.34
       -35,  -15.91,   19.09,    0.02,   26.35
       -34,  -14.92,   19.08,    0.02,   26.35
       -33,  -13.92,   19.08,    0.03,   26.36
       -32,  -12.93,   19.07,    0.04,   26.37
       -31,  -11.94,   19.06,    0.05,   26.38
       -30,  -10.96,   19.04,    0.07,   26.39
       -29,   -9.98,   19.02,    0.08,   26.41
       -28,   -9.00,   19.00,    0.11,   26.43
       -27,   -8.03,   18.97,    0.14,   26.46
       -26,   -7.07,   18.93,    0.18,   26.49
       -25,   -6.12,   18.88,    0.22,   26.53
       -24,   -5.18,   18.82,    0.28,   26.58
       -23,   -4.25,   18.75,    0.35,   26.65
       -22,   -3.34,   18.66,    0.44,   26.72
       -21,   -2.45,   18.55,    0.56,   26.81
       -20,   -1.59,   18.41,    0.69,   26.91
       -19,   -0.75,   18.25,    0.86,   27.04
       -18,    0.04,   18.04,    1.06,   27.18
       -17,    0.80,   17.80,    1.31,   27.35
       -16,    1.51,   17.51,    1.60,   27.53
       -15,    2.16,   17.16,    1.94,   27.72

The model sweep at ss_cold (``--corner ss_cold``) is listed in the following
table.

.. csv-table::
   :header: "Pin (dBm)", "Pout (dBm)", "Gain (dB)", "Compression (dB)", "Supply (mA)"

       -40,  -20.82,   19.18,    0.00,   15.51
       -39,  -19.82,   19.18,    0.00,   15.51
       -38,  -18.83,   19.17,    0.01,   15.51
       -37,  -17.84,   19.16,    0.02,   15.52
       -36,  -16.85,   19.15,    0.03,   15.53
       -35,  -15.86,   19.14,    0.04,   15.53
       -34,  -14.87,   19.13,    0.05,   15.55
       -33,  -13.89,   19.11,    0.07,   15.56
       -32,  -12.91,   19.09,    0.09,   15.58
       -31,  -11.94,   19.06,    0.12,   15.60
       -30,  -10.97,   19.03,    0.15,   15.62
       -29,  -10.01,   18.99,    0.19,   15.65
       -28,   -9.07,   18.93,    0.25,   15.69
       -27,   -8.13,   18.87,    0.31,   15.74
       -26,   -7.22,   18.78,    0.40,   15.80
       -25,   -6.32,   18.68,    0.50,   15.87
       -24,   -5.45,   18.55,    0.63,   15.96
       -23,   -4.60,   18.40,    0.78,   16.06
       -22,   -3.79,   18.21,    0.97,   16.17
       -21,   -3.02,   17.98,    1.20,   16.31
       -20,   -2.29,   17.71,    1.47,   16.45
       -19,   -1.61,   17.39,    1.79,   16.62
       -18,   -0.99,   17.01,    2.17,   16.79

The model sweep at ff_cold (``--corner ff_cold``) is listed in the following
table.

.. csv-table::
   :header: "Pin (dBm)", "Pout (dBm)", "Gain (dB)", "Compression (dB)", "Supply (mA)"

       -40,  -20.45,   19.55,    0.00,   15.25
       -39,  -19.46,   19.54,    0.00,   15.25
       -38,  -18.46,   19.54,    0.01,   15.25
       -37,  -17.47,   19.53,    0.01,   15.26
       -36,  -16.47,   19.53,    0.02,   15.26
       -35,  -15.48,   19.52,    0.02,   15.27
       -34,  -14.49,   19.51,    0.03,   15.28
       -33,  -13.50,   19.50,    0.05,   15.29
       -32,  -12.51,   19.49,    0.06,   15.30
       -31,  -11.53,   19.47,    0.08,   15.32
       -30,  -10.56,   19.44,    0.10,   15.34
       -29,   -9.58,   19.42,    0.13,   15.37
       -28,   -8.62,   19.38,    0.17,   15.40
       -27,   -7.67,   19.33,    0.21,   15.44
       -26,   -6.72,   19.28,    0.27,   15.50
       -25,   -5.80,   19.20,    0.34,   15.56
       -24,   -4.88,   19.12,    0.43,   15.63
       -23,   -3.99,   19.01,    0.54,   15.73
       -22,   -3.13,   18.87,    0.67,   15.83
       -21,   -2.29,   18.71,    0.84,   15.96
       -20,   -1.49,   18.51,    1.04,   16.11
       -19,   -0.73,   18.27,    1.28,   16.28
       -18,   -0.02,   17.98,    1.56,   16.46
       -17,    0.64,   17.64,    1.90,   16.67

The model sweep at ff_hot (``--corner ff_hot``) is listed in the following
table.

.. csv-table::
   :header: "Pin (dBm)", "Pout (dBm)", "Gain (dB)", "Compression (dB)", "Supply (mA)"

       -40,  -20.66,   19.34,    0.00,   26.02
       -39,  -19.66,   19.34,    0.00,   26.02
       -38,  -18.66,   19.34,    0.00,   26.02
       -37,  -17.67,   19.33,    0.00,   26.02
       -36,  -16.67,   19.33,    0.01,   26.03
       -35,  -15.67,   19.33,    0.01,   26.03
       -34,  -14.68,   19.32,    0.01,   26.04
       -33,  -13.68,   19.32,    0.02,   26.04
       -32,  -12.69,   19.31,    0.02,   26.05
       -31,  -11.69,   19.31,    0.03,   26.06
       -30,  -10.70,   19.30,    0.04,   26.07
       -29,   -9.72,   19.28,    0.05,   26.09
       -28,   -8.73,   19.27,    0.07,   26.10
       -27,   -7.75,   19.25,    0.09,   26.13
       -26,   -6.77,   19.23,    0.11,   26.16
       -25,   -5.80,   19.20,    0.14,   26.19
       -24,   -4.84,   19.16,    0.18,   26.24
       -23,   -3.89,   19.11,    0.23,   26.29
       -22,   -2.95,   19.05,    0.29,   26.36
       -21,   -2.02,   18.98,    0.36,   26.44
       -20,   -1.12,   18.88,    0.45,   26.55
       -19,   -0.23,   18.77,    0.57,   26.67
       -18,    0.63,   18.63,    0.71,   26.81
       -17,    1.46,   18.46,    0.88,   26.98
       -16,    2.26,   18.26,    1.08,   27.17
       -15,    3.01,   18.01,    1.33,   27.39
       -14,    3.71,   17.71,    1.62,   27.64
       -13,    4.36,   17.36,    1.97,   27.90

6 Model against circuit at tt
=============================

From -40 to -15 dBm the model's gain is within 0.02 dB of the circuit's at
every level, and its input P1dB of -18.47 dBm is 0.11 dB above the
circuit's -18.58 dBm. Its supply current agrees at -40 dBm (19.76 mA both)
but rises more slowly under drive, by 0.47 mA less at -18 dBm and 1.21 mA
less at -15 dBm. Above -15 dBm the model was not run, so it does not
describe the saturation of the chain.

7 Not run
=========

The circuit sweep was run at tt only, on the netlist above, with no
mismatch sample. It was not run at the other four corners, with the cascode
stages extracted, or with the bias generator's unmerged extraction. The
model sweeps were not run beyond 3 to 4 dB past their own P1dB, and the
model gives no VCE. The figures here are not sign-off rows, and
``benches/sweep.toml`` holds no [[spec]] row.
