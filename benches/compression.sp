* Rodex compression bench
* ------------------------------------------------------------------------------
* compression.sp  input 1 dB compression and collector swing at 24 GHz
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
save v(xdut.xchain.emit1_a) v(xdut.xchain.emit1_b)
save v(xdut.xchain.xbias.refcol) v(xdut.xchain.xbias.emit1) v(xdut.xchain.xbias.emit2) v(xdut.xchain.xbias.emit3) v(xdut.xchain.xbias.emit4)

* Each level starts from the active operating point. The base lines and
* tap capacitors shift under drive for several ns, so each level runs 7 ns
* and 5 to 7 ns is kept, as two windows of 24 periods that the measurement
* compares. Saving starts 20 ps early so that both windows are whole.
foreach level -40 -28 -22 -18 -15 -12
  alterparam pin = $level
  reset
  tran 0.5p 7n 4.98n 1p
  set record = "level$level"
  wrdata $record v(src) v(outp)-v(outn) i(vcc1) i(vcc2) i(vcc3) i(vccb)

  if $level = -22
    * Each degeneration resistor carries its side's emitter current, so its
    * voltage gives the stage's 24 GHz current over its bias.
    let stage1_p = v(xdut.xchain.xinput.ep) - v(xdut.xchain.emit1_b)
    let stage1_n = v(xdut.xchain.xinput.en) - v(xdut.xchain.emit1_a)
    let stage2_p = v(xdut.xchain.xgain.emit_p)
    let stage2_n = v(xdut.xchain.xgain.emit_n)
    let stage3_p = v(xdut.xchain.xoutput.emit_p)
    let stage3_n = v(xdut.xchain.xoutput.emit_n)
    wrdata swing stage1_p stage1_n stage2_p stage2_n stage3_p stage3_n
    wrdata vce_ce v(xdut.xchain.xgain.mid_p)-v(xdut.xchain.xgain.emit_p) v(xdut.xchain.xgain.mid_n)-v(xdut.xchain.xgain.emit_n) v(xdut.xchain.xoutput.mid_p)-v(xdut.xchain.xoutput.emit_p) v(xdut.xchain.xoutput.mid_n)-v(xdut.xchain.xoutput.emit_n)
    wrdata vce v(xdut.col1_p)-v(xdut.xchain.xinput.ep) v(xdut.col1_n)-v(xdut.xchain.xinput.en) v(xdut.col2_p)-v(xdut.xchain.xgain.mid_p) v(xdut.col2_n)-v(xdut.xchain.xgain.mid_n) v(xdut.xchain.xgain.mid_p)-v(xdut.xchain.xgain.emit_p) v(xdut.xchain.xgain.mid_n)-v(xdut.xchain.xgain.emit_n) v(xdut.col3_p)-v(xdut.xchain.xoutput.mid_p) v(xdut.col3_n)-v(xdut.xchain.xoutput.mid_n) v(xdut.xchain.xoutput.mid_p)-v(xdut.xchain.xoutput.emit_p) v(xdut.xchain.xoutput.mid_n)-v(xdut.xchain.xoutput.emit_n) v(xdut.xchain.xbias.refcol)-v(xdut.xchain.xbias.emit1) v(xdut.xchain.xbias.refcol)-v(xdut.xchain.xbias.emit2) v(xdut.xchain.xbias.refcol)-v(xdut.xchain.xbias.emit3) v(xdut.xchain.xbias.refcol)-v(xdut.xchain.xbias.emit4)
  end
end
.endc

.end
