* Rodex model, tones and wake-up
* ------------------------------------------------------------------------------
* model_tran.sp  compression, supply current and wake-up of the compiled model
* ------------------------------------------------------------------------------

.include model.card
Nlna rfin outp outn pd vcc 0 rodex_model

.param pin=-40
.param emf={sqrt(8*50*1e-3*pwr(10, pin/10))}
Vs   src  0    dc 0 sin(0 {emf} 24e9)
Rs   src  rfin 50
Rl   outp outn 100
Vcc  vcc  0    @VDD@

.param pdheld=0
Vpd  pd_drive 0 pwl(0 {pdheld} 20n {pdheld} 20.1n 0)
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

pre_osdi rodex.osdi
foreach level @LEVELS@
  alterparam pin = $level
  reset
  tran 0.5p 7n 4.98n 1p
  wrdata model_tone$level v(src) v(outp)-v(outn) i(vcc)
end

* enable from power-down, no tone
alterparam pin = -200
alterparam pdheld = @VDD@
reset
tran 0.2n 300n 0 0.5n
wrdata model_wake -i(vcc)
.endc

.end
