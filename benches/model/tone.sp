* Rodex model fit, gain and output stages under a tone
* ------------------------------------------------------------------------------
* tone.sp  compression and supply current of the cascode stages
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/transformers.sp
.include @ROOT@/benches/supplies.inc

*@chain Xxa Xgain Xxb Xoutput Xxo Xbias Cw_b2* Cw_c2* Cw_b3* Cw_c3* Cw_t* Cw_k* Cw_fed

.include @ROOT@/benches/units1.inc

* ------------------------------------------------------------------------------
* Tone across interstage A's primary, 100 ohm differential source and load
* ------------------------------------------------------------------------------
.param pin=-30
.param emf={sqrt(8*100*1e-3*pwr(10, pin/10))}
* The gain stage compresses with the output stage, so the limiter takes
* both. The primary's centre tap is fed by units1.inc.
Vs   src_p src_n dc 0 sin(0 {emf} 24e9)
Rsp  src_p col1_p 50
Rsn  src_n col1_n 50
Rl   outp  outn   100

Vpd  pd_drive 0 0
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(src_p) v(src_n) v(outp) v(outn) i(vcc1) i(vcc2) i(vcc3) i(vccb)

foreach level @LEVELS@
  alterparam pin = $level
  reset
  tran 0.5p 7n 4.98n 1p
  wrdata tone$level v(src_p)-v(src_n) v(outp)-v(outn) i(vcc1) i(vcc2) i(vcc3) i(vccb)
end
.endc

.end
