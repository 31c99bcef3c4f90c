* Rodex sparam bench
* ------------------------------------------------------------------------------
* sparam.sp  three-port S-parameters of the whole amplifier
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp
.include ../circuit/rodex.sp

Xdut rfin outp outn pd iref vcc1 vcc2 vcc3 vccb 0 rodex

* ------------------------------------------------------------------------------
* Ports, rfin 1, outp 2, outn 3
* ------------------------------------------------------------------------------
V1   rfin 0 dc 0 ac 1 portnum 1 z0 50
V2   outp 0 dc 0 ac 0 portnum 2 z0 50
V3   outn 0 dc 0 ac 0 portnum 3 z0 50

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

* stage currents of this sample
op
let i_stage1_ma = -i(vcc1)*1e3
let i_stage2_ma = -i(vcc2)*1e3
let i_stage3_ma = -i(vcc3)*1e3
print i_stage1_ma i_stage2_ma i_stage3_ma

* 0.25 GHz steps, so 24, 48, 60 and 72 GHz fall on the grid
sp lin 597 1e9 150e9
wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* output-stage collectors with port 1 driving and every port terminated
ac lin 17 22e9 26e9
wrdata collectors.txt v(xdut.col3_p) v(xdut.col3_n)
.endc

.end
