* Rodex input pair alone
* ------------------------------------------------------------------------------
* input_alone.sp  pair collector current against the mirror reference
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp

Xdut base_p base_n emit_p emit_n col_p col_n tap1 fed vcc1 feed_gate 0 rodex_input

* ------------------------------------------------------------------------------
* Windings at DC
* ------------------------------------------------------------------------------
* The balun and interstage A as in circuit/rodex.sp, so the base line, the
* emitter returns and the collector feed carry their own winding resistance
Xbal rfin base_p tap1 base_n emit_n 0 emit_p 0 rodex_balun_in
+ lp=476p lg=492p ls=203p
Rs   rfin 0 50
Xxa  col_p fed col_n sec_p sec_ct sec_n rodex_xfmr l1=485p l2=199p k=0.757
Rsec sec_ct 0 1k

* ------------------------------------------------------------------------------
* Mirror reference, a copy of circuit/bias.sp
* ------------------------------------------------------------------------------
.include supplies.inc
.include reference.inc

* the other two stages draw their base currents from the reference
.include units2.inc
.include units3.inc

.control
set num_threads=1
op

* 24 pair units against 4 reference units
let pair_ma = -i(vcc1)*1e3
let iref_ma = i(vsense)*1e3
let current_ratio = pair_ma/(6*iref_ma)
let current_error_pct = 100*abs(current_ratio - 1)
print pair_ma iref_ma current_ratio current_error_pct
.endc

.end
