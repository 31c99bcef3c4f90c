* Rodex compression sweep bench
* ------------------------------------------------------------------------------
* sweep.sp  24 GHz tone from -40 dBm to past saturation
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp
.include ../circuit/rodex.sp

Xdut rfin outp outn pd iref vcc1 vcc2 vcc3 vccb 0 rodex

* ------------------------------------------------------------------------------
* Tone source and load
* ------------------------------------------------------------------------------
* The amplitude is the EMF of the 50 ohm source for the available power
* pin, in dBm.
.param pin=-40
.param emf={sqrt(8*50*1e-3*pwr(10, pin/10))}
Vs   src  0    dc 0 sin(0 {emf} 24e9)
Rs   src  rfin 50
Rl   outp outn 100

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------
.include supplies.inc

Vpd  pd_drive 0 0
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* HBT terminals for the collector-emitter swing, reference devices included
save v(src) v(outp) v(outn) i(vcc1) i(vcc2) i(vcc3) i(vccb)
save v(xdut.col1_p) v(xdut.col1_n) v(xdut.xchain.xinput.ep) v(xdut.xchain.xinput.en)
save v(xdut.col2_p) v(xdut.col2_n) v(xdut.xchain.xgain.mid_p) v(xdut.xchain.xgain.mid_n)
save v(xdut.col3_p) v(xdut.col3_n) v(xdut.xchain.xoutput.mid_p) v(xdut.xchain.xoutput.mid_n)
save v(xdut.xchain.xgain.emit_p) v(xdut.xchain.xgain.emit_n) v(xdut.xchain.xoutput.emit_p) v(xdut.xchain.xoutput.emit_n)
save v(xdut.xchain.xbias.refcol) v(xdut.xchain.xbias.emit1) v(xdut.xchain.xbias.emit2) v(xdut.xchain.xbias.emit3) v(xdut.xchain.xbias.emit4)

* Levels go in 2 dB steps while the gain is flat, in 1 dB steps from -26 to
* -10 dBm to resolve the knee around the 1 dB point near -19 dBm, and in
* 2 dB steps again up to +4 dBm, past the peak of the output power. Each
* level starts from the active operating point and runs 7 ns, of which 5 to
* 7 ns is kept as two windows of 24 periods. Saving starts 20 ps early so
* that both windows are whole. The post script takes the same levels.
foreach level -40 -38 -36 -34 -32 -30 -28 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -8 -6 -4 -2 0 2 4
  alterparam pin = $level
  reset
  tran 0.5p 7n 4.98n 1p
  set record = "level$level"
  wrdata $record v(src) v(outp)-v(outn) i(vcc1) i(vcc2) i(vcc3) i(vccb)
  set record = "vce$level"
  wrdata $record v(xdut.col1_p)-v(xdut.xchain.xinput.ep) v(xdut.col1_n)-v(xdut.xchain.xinput.en) v(xdut.col2_p)-v(xdut.xchain.xgain.mid_p) v(xdut.col2_n)-v(xdut.xchain.xgain.mid_n) v(xdut.xchain.xgain.mid_p)-v(xdut.xchain.xgain.emit_p) v(xdut.xchain.xgain.mid_n)-v(xdut.xchain.xgain.emit_n) v(xdut.col3_p)-v(xdut.xchain.xoutput.mid_p) v(xdut.col3_n)-v(xdut.xchain.xoutput.mid_n) v(xdut.xchain.xoutput.mid_p)-v(xdut.xchain.xoutput.emit_p) v(xdut.xchain.xoutput.mid_n)-v(xdut.xchain.xoutput.emit_n) v(xdut.xchain.xbias.refcol)-v(xdut.xchain.xbias.emit1) v(xdut.xchain.xbias.refcol)-v(xdut.xchain.xbias.emit2) v(xdut.xchain.xbias.refcol)-v(xdut.xchain.xbias.emit3) v(xdut.xchain.xbias.refcol)-v(xdut.xchain.xbias.emit4)
end
.endc

.end
