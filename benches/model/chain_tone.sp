* Rodex model check, whole-chain tones
* ------------------------------------------------------------------------------
* chain_tone.sp  24 GHz tones through the whole amplifier, compared with the model
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/transformers.sp
.include @ROOT@/circuit/rodex.sp
.include @ROOT@/benches/supplies.inc

Xdut rfin outp outn pd iref vcc1 vcc2 vcc3 vccb 0 rodex

.param pin=-40
.param emf={sqrt(8*50*1e-3*pwr(10, pin/10))}
Vs   src  0    dc 0 sin(0 {emf} 24e9)
Rs   src  rfin 50
Rl   outp outn 100

Vpd  pd_drive 0 0
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* levels as in benches/compression.sp, from the active operating point
foreach level @LEVELS@
  alterparam pin = $level
  reset
  tran 0.5p 7n 4.98n 1p
  wrdata chain_tone$level v(src) v(outp)-v(outn)
end
.endc

.end
