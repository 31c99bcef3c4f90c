* Rodex gain stage alone
* ------------------------------------------------------------------------------
* gain_alone.sp  stage current against the mirror reference
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp

Xdut base_p base_n tap2 col_p col_n casc pdh vcc2 0 rodex_gain

* ------------------------------------------------------------------------------
* Windings at DC
* ------------------------------------------------------------------------------
* Interstage A feeds the bases and interstage B the collectors, as in
* circuit/rodex.sp, so the base line and the collector feed carry their own
* winding resistance
Xxa  pri_p pri_ct pri_n base_p tap2 base_n rodex_xfmr l1=485p l2=199p k=0.757
Rpri pri_ct 0 1k
Xxb  col_p vcc2 col_n sec_p sec_ct sec_n rodex_xfmr l1=931p l2=665p k=0.748
Rsec sec_ct 0 1k

* ------------------------------------------------------------------------------
* Mirror reference, a copy of circuit/bias.sp
* ------------------------------------------------------------------------------
.include supplies.inc
.include reference.inc

* the other two stages draw their base currents from the reference
.include units1.inc
.include units3.inc

* cascode divider, enabled
XRu2 vccb casc 0 rppd w=2u l=0.5u
XRl2 casc low2 0 rppd w=2u l=109.7u
XMl2 low2 vccb 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=12p ps=48u pd=48u

* bleeders off, as after enable
Vpdh pdh 0 0

.control
set num_threads=1
op

* 24 stage units against 4 reference units
let stage_ma = -i(vcc2)*1e3
let iref_ma = i(vsense)*1e3
let current_ratio = stage_ma/(6*iref_ma)
let current_error_pct = 100*abs(current_ratio - 1)
print stage_ma iref_ma current_ratio current_error_pct
.endc

.end
