* Rodex model fit, bias generator with the stage units
* ------------------------------------------------------------------------------
* bias.sp  bias current when active and supply current in power-down
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supplies.inc

*@chain Xbias Cw_t* Cw_k* Cw_fed

.include @ROOT@/benches/units1.inc
.include @ROOT@/benches/units2.inc
.include @ROOT@/benches/units3.inc

.param pdheld=0
Vpd  pd_drive 0 {pdheld}
Rpd  pd_drive pd 1k

.control
set num_threads=1

op
let bias_ma = -i(vccb)*1e3
echo bias_ma = $&bias_ma

* power-down current from a transient, as the operating point can fall back
* to one silently
alterparam pdheld = @VDD@
reset
tran 0.5n 200n 0 1n
let drawn = -(i(vcc1) + i(vcc2) + i(vcc3) + i(vccb))
meas tran leak avg drawn from=150n to=200n
let leak_ua = leak*1e6
echo leak_ua = $&leak_ua
.endc

.end
