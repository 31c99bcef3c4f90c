* Rodex model fit, input pair with its balun and interstage A
* ------------------------------------------------------------------------------
* input.sp  two-port, current and wake-up of the input block
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/transformers.sp
.include @ROOT@/benches/supplies.inc

*@chain Xbal Xinput Xxa Xbias Cw_b1* Cw_e1* Cw_c1* Cw_t* Cw_k* Cw_fed

* the other stages as the bias generator sees them
.include @ROOT@/benches/units2.inc
.include @ROOT@/benches/units3.inc

* ------------------------------------------------------------------------------
* Ports, rfin 1 and the gain stage's base pair 2
* ------------------------------------------------------------------------------
V1 rfin    0       dc 0 ac 1 portnum 1 z0 50
V2 base2_p base2_n dc 0 ac 0 portnum 2 z0 100

.param pdheld=0
Vpd  pd_drive 0 pwl(0 {pdheld} 20n {pdheld} 20.1n 0)
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let stage_ma = -i(vcc1)*1e3
echo stage_ma = $&stage_ma
sp lin 237 1e9 60e9
wrdata input_sp.txt S_1_1 S_1_2 S_2_1 S_2_2

* enable from power-down
alterparam pdheld = @VDD@
reset
tran 0.2n 300n 0 0.5n
wrdata input_wake.txt -i(vcc1)
.endc

.end
