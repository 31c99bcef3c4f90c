* Rodex output stage alone
* ------------------------------------------------------------------------------
* output_alone.sp  stage current against the mirror reference
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp

Xdut base_p base_n tap3 col_p col_n casc pdh vcc3 feed3 0 rodex_output

* ------------------------------------------------------------------------------
* Windings at DC
* ------------------------------------------------------------------------------
* Interstage B feeds the bases and the output balun the collectors, as in
* circuit/rodex.sp, so the base line and the collector feed carry their own
* winding resistance
Xxb  pri_p pri_ct pri_n base_p tap3 base_n rodex_xfmr l1=931p l2=665p k=0.748
Rpri pri_ct 0 1k
Xxo  col_p feed3 col_n outp 0 outn rodex_xfmr l1=756p l2=291p k=0.718

* ------------------------------------------------------------------------------
* Mirror reference, a copy of circuit/bias.sp
* ------------------------------------------------------------------------------
.include supplies.inc
.include reference.inc

* the other two stages draw their base currents from the reference
.include units1.inc
.include units2.inc

* cascode divider, enabled
XRu3 vccb casc 0 rppd w=2u l=0.5u
XRl3 casc low3 0 rppd w=2u l=109.7u
XMl3 low3 vccb 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=12p ps=48u pd=48u

* bleeders off, as after enable
Vpdh pdh 0 0

.control
set num_threads=1
op

* 30 stage units against 4 reference units
let stage_ma = -i(vcc3)*1e3
let iref_ma = i(vsense)*1e3
let current_ratio = stage_ma/(7.5*iref_ma)
let current_error_pct = 100*abs(current_ratio - 1)
print stage_ma iref_ma current_ratio current_error_pct
.endc

.end
