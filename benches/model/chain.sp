* Rodex model check, whole chain
* ------------------------------------------------------------------------------
* chain.sp  three-port of the whole amplifier, compared with the model
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/transformers.sp
.include @ROOT@/circuit/rodex.sp
.include @ROOT@/benches/supplies.inc

Xdut rfin outp outn pd iref vcc1 vcc2 vcc3 vccb 0 rodex

V1   rfin 0 dc 0 ac 1 portnum 1 z0 50
V2   outp 0 dc 0 ac 0 portnum 2 z0 50
V3   outn 0 dc 0 ac 0 portnum 3 z0 50

Vpd  pd_drive 0 0
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp lin 237 1e9 60e9
wrdata chain_sp.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc

.end
