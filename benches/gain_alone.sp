* Rodex gain stage alone
* ------------------------------------------------------------------------------
* gain_alone.sp  stage current against the mirror reference
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp

Xdut base_p base_n tap col_p col_n casc pdh vcc2 0 rodex_gain

* ------------------------------------------------------------------------------
* Windings at DC
* ------------------------------------------------------------------------------
* Interstage A feeds the bases and interstage B the collectors, as in
* circuit/rodex.sp, so the base line and the collector feed carry their own
* winding resistance
Xxa  pri_p pri_ct pri_n base_p tap base_n rodex_xfmr l1=270p l2=245p k=0.80
Rpri pri_ct 0 1k
Xxb  col_p vcc2 col_n sec_p sec_ct sec_n rodex_xfmr l1=354p l2=434p k=0.80
Rsec sec_ct 0 1k

* ------------------------------------------------------------------------------
* Mirror reference, a copy of the stage-2 part of circuit/bias.sp
* ------------------------------------------------------------------------------
.include supplies.inc

Vsense iref ref 0
XQr1 refcol refbase emit1 0 npn13G2 Nx=1
XQr2 refcol refbase emit2 0 npn13G2 Nx=1
XQr3 refcol refbase emit3 0 npn13G2 Nx=1
XQr4 refcol refbase emit4 0 npn13G2 Nx=1
XQr5 refcol refbase emit5 0 npn13G2 Nx=1
XQr6 refcol refbase emit6 0 npn13G2 Nx=1
XQr7 refcol refbase emit7 0 npn13G2 Nx=1
XQr8 refcol refbase emit8 0 npn13G2 Nx=1
XRbase ref     refbase 0 rppd w=2u   l=26.4u
XRs3   ref     tap3ref 0 rppd w=100u l=2.62u
XRs1   tap3ref refcol  0 rppd w=31u  l=5.19u
XRe1 emit1 sw1 0 rppd w=4u l=7.08u
XRe2 emit2 sw2 0 rppd w=4u l=7.08u
XRe3 emit3 sw3 0 rppd w=4u l=7.08u
XRe4 emit4 sw4 0 rppd w=4u l=7.08u
XRe5 emit5 sw5 0 rppd w=4u l=7.08u
XRe6 emit6 sw6 0 rppd w=4u l=7.08u
XRe7 emit7 sw7 0 rppd w=4u l=7.08u
XRe8 emit8 sw8 0 rppd w=4u l=7.08u
XMe1 sw1 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe2 sw2 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe3 sw3 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe4 sw4 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe5 sw5 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe6 sw6 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe7 sw7 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe8 sw8 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XRb2 ref tap 0 rppd w=2u l=3.69u

* cascode divider, enabled
XRu2 vccb casc 0 rppd w=2u l=1.5u
XRl2 casc low2 0 rppd w=2u l=109.7u
XMl2 low2 vccb 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=12p ps=48u pd=48u

* bleeders off, as after enable
Vpdh pdh 0 0

.control
set num_threads=1
op

* 48 stage units against 8 reference units
let stage_ma = -i(vcc2)*1e3
let iref_ma = i(vsense)*1e3
let current_ratio = stage_ma/(6*iref_ma)
let current_error_pct = 100*abs(current_ratio - 1)
print stage_ma iref_ma current_ratio current_error_pct
.endc

.end
