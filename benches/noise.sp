* Rodex noise bench
* ------------------------------------------------------------------------------
* noise.sp  noise figure with a noiseless 50 ohm source
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp
.include ../circuit/rodex.sp

Xdut rfin outp outn pd iref vcc1 vcc2 vcc3 vccb 0 rodex

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
* Both are noiseless, so inoise is the amplifier's own noise referred to the
* source EMF, and NF follows at 290 K whatever the corner temperature.
Vs   src  0    dc 0 ac 1
Rs   src  rfin 50  noisy=0
Rl   outp outn 100 noisy=0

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
noise v(outp,outn) Vs lin 17 22e9 26e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
