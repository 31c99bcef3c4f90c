* Rodex model fit, gain stage between its windings
* ------------------------------------------------------------------------------
* gain.sp  two-port, current and wake-up of the gain block
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/transformers.sp
.include @ROOT@/benches/supplies.inc

*@chain Xgain Xxb Xbias Cw_b2* Cw_c2* Cw_t* Cw_k* Cw_fed

.include @ROOT@/benches/units1.inc
.include @ROOT@/benches/units3.inc

* Interstage A belongs to the input block, so its secondary's DC path is
* replaced by bench feeds that are open at RF.
Lfeed_p tap2 base2_p 1u
Lfeed_n tap2 base2_n 1u

* ------------------------------------------------------------------------------
* Ports, the gain stage's base pair 1 and the output stage's base pair 2
* ------------------------------------------------------------------------------
V1 base2_p base2_n dc 0 ac 1 portnum 1 z0 100
V2 base3_p base3_n dc 0 ac 0 portnum 2 z0 100

.param pdheld=0
Vpd  pd_drive 0 pwl(0 {pdheld} 20n {pdheld} 20.1n 0)
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let stage_ma = -i(vcc2)*1e3
echo stage_ma = $&stage_ma
sp lin 237 1e9 60e9
wrdata gain_sp.txt S_1_1 S_1_2 S_2_1 S_2_2

alterparam pdheld = @VDD@
reset
tran 0.2n 300n 0 0.5n
wrdata gain_wake.txt -i(vcc2)
.endc

.end
