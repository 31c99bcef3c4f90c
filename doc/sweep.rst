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
``benches/sweep.toml``) runs at tt only. Its netlist is the sign-off's,
with all four blocks from their extracted layouts (rodex_bias with its
parallel fingers merged by ``make bias-named``). The levels go in 2 dB
steps from -40 to -26 dBm, where the gain is flat, in 1 dB steps from -26
to -10 dBm to resolve the knee around the 1 dB point, and in 2 dB steps
from -10 to +4 dBm, past the peak of the output power.

The model sweep (bench ``model_sweep``) runs ``benches/model.py --sweep``
at each of the five sign-off corners. The command fits model/rodex.va from
block runs at that corner, prints its usual figures, and then runs the
compiled model from -40 dBm in 1 dB steps up to the first whole dBm at
least 3 dB past the model's own input P1dB, with the same windows and
settling rule. The model has no HBT, so the ``vce_max_v`` column of its
tables holds nan. Its supply current is that of its single vcc pin.

``make sweep`` prints the input and output 1 dB compression points, the
small-signal gain and the saturated output power of each run
(``tools/sweep_table.py summary``), and ``tools/datasheet_curves.py
compression`` draws the curves into ``doc/compression.png``.

2 Record
========

No sweep of the delivered circuit is recorded. The input power limit in
section 3 of the datasheet comes from an earlier sweep, whose run and
figures are given there.
