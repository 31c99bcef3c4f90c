* Rodex bias generator alone
* ------------------------------------------------------------------------------
* bias_alone.sp  stage unit currents against the reference
* ------------------------------------------------------------------------------

.include supplies.inc

Vsense iref ref 0
Vpd    pd   0   0
Xdut ref pd vccb tap1 tap2 tap3 casc2 casc3 feed_gate pdh 0 rodex_bias

.include units1.inc
.include units2.inc
.include units3.inc

.control
set num_threads=1
op

* units of 0.25 mA at Iref = 1 mA: 24, 24 and 30
let iref_ma  = i(vsense)*1e3
let unit_ma  = iref_ma/4
let stage1_ma = -i(vcc1)*1e3
let stage2_ma = -i(vcc2)*1e3
let stage3_ma = -i(vcc3)*1e3
let error1_pct = 100*abs(stage1_ma/(24*unit_ma) - 1)
let error2_pct = 100*abs(stage2_ma/(24*unit_ma) - 1)
let error3_pct = 100*abs(stage3_ma/(30*unit_ma) - 1)
let worst12 = (error1_pct + error2_pct + abs(error1_pct - error2_pct))/2
let unit_error_pct = (worst12 + error3_pct + abs(worst12 - error3_pct))/2
print iref_ma stage1_ma stage2_ma stage3_ma error1_pct error2_pct error3_pct unit_error_pct
.endc

.end
