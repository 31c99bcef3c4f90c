* ------------------------------------------------------------------------------
* supplies.inc  bench supplies and PTAT reference
* ------------------------------------------------------------------------------
Vcc1 vcc1 0 {vdd}
Vcc2 vcc2 0 {vdd}
Vcc3 vcc3 0 {vdd}
Vccb vccb 0 {vdd}

* PTAT reference, 1 mA at 27 C, sunk by the macro
Bref 0 iref I=1m*(temper+273.15)/300.15
Rref 0 iref 1meg
