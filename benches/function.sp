* Rodex function bench
* ------------------------------------------------------------------------------
* function.sp  24 GHz gain in a transient from power-down
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp
.include ../circuit/rodex.sp

Xdut rfin outp outn pd iref vcc1 vcc2 vcc3 vccb 0 rodex

* ------------------------------------------------------------------------------
* Tone source and load
* ------------------------------------------------------------------------------
* -40 dBm available from 50 ohm is 6.32 mV of EMF. The tone starts 100 ns
* after enable, when every stage current has settled.
.param emf={sqrt(8*50*1e-3*pwr(10, -40/10))}
Vs   src  0    dc 0 sin(0 {emf} 24e9 102n)
Rs   src  rfin 50
Rl   outp outn 100

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------
.include supplies.inc

* power-down until 2 ns, then enabled with a 100 ps edge
Vpd  pd_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

save v(src) v(outp) v(outn)
tran 1p 104n 103.5n 20p
wrdata tone v(src) v(outp)-v(outn)
.endc

.end
