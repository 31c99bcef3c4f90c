* Rodex model fit, output stage with its balun
* ------------------------------------------------------------------------------
* output.sp  three-port, current and wake-up of the output block
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/transformers.sp
.include @ROOT@/benches/supplies.inc

*@chain Xoutput Xxo Xbias Cw_b3* Cw_c3* Cw_t* Cw_k* Cw_fed

.include @ROOT@/benches/units1.inc
.include @ROOT@/benches/units2.inc

* Interstage B belongs to the gain block, so its secondary's DC path is
* replaced by bench feeds that are open at RF.
Lfeed_p tap3 base3_p 1u
Lfeed_n tap3 base3_n 1u

* ------------------------------------------------------------------------------
* Ports, the output stage's base pair 1, outp 2 and outn 3
* ------------------------------------------------------------------------------
V1 base3_p base3_n dc 0 ac 1 portnum 1 z0 100
V2 outp    0       dc 0 ac 0 portnum 2 z0 50
V3 outn    0       dc 0 ac 0 portnum 3 z0 50

.param pdheld=0
Vpd  pd_drive 0 pwl(0 {pdheld} 20n {pdheld} 20.1n 0)
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let stage_ma = -i(vcc3)*1e3
echo stage_ma = $&stage_ma
sp lin 237 1e9 60e9
wrdata output_sp.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

alterparam pdheld = @VDD@
reset
tran 0.2n 300n 0 0.5n
wrdata output_wake.txt -i(vcc3)
.endc

.end
