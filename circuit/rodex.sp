* ------------------------------------------------------------------------------
* rodex.sp  Rodex top level, transformers and core
* ------------------------------------------------------------------------------

.subckt rodex rfin outp outn pd iref vcc1 vcc2 vcc3 vccb gnd
Xchain rfin outp outn pd iref vcc1 vcc2 vcc3 vccb gnd
+ base1_a base1_b col1_p col1_n base2_p base2_n col2_p col2_n
+ base3_p base3_n col3_p col3_n rodex_chain
.ends rodex

* ------------------------------------------------------------------------------
* Signal chain with its stage nets brought out for the stability bench
* ------------------------------------------------------------------------------
.subckt rodex_chain rfin outp outn pd iref vcc1 vcc2 vcc3 vccb gnd
+ base1_a base1_b col1_p col1_n base2_p base2_n col2_p col2_n
+ base3_p base3_n col3_p col3_n

* ------------------------------------------------------------------------------
* Input balun
* ------------------------------------------------------------------------------
Xbal rfin base1_a tap1 base1_b emit1_a gnd emit1_b gnd rodex_balun_in
+ lp=476p lg=492p ls=203p

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The emitter secondary is crossed here, so each base and its emitter swing
* in anti-phase and the emitter drive adds to the base drive.
Xinput base1_a base1_b emit1_b emit1_a col1_p col1_n tap1 fed vcc1
+ feed_gate gnd rodex_input

* ------------------------------------------------------------------------------
* Interstage A and gain stage
* ------------------------------------------------------------------------------
Xxa col1_p fed col1_n base2_p tap2 base2_n rodex_xfmr l1=485p l2=199p k=0.757
Xgain base2_p base2_n tap2 col2_p col2_n casc2 pdh vcc2 gnd rodex_gain

* ------------------------------------------------------------------------------
* Interstage B and output stage
* ------------------------------------------------------------------------------
Xxb col2_p vcc2 col2_n base3_p tap3 base3_n rodex_xfmr l1=931p l2=665p k=0.748
Xoutput base3_p base3_n tap3 col3_p col3_n casc3 pdh vcc3 feed3 gnd rodex_output

* ------------------------------------------------------------------------------
* Output balun
* ------------------------------------------------------------------------------
Xxo col3_p feed3 col3_n outp gnd outn rodex_xfmr l1=756p l2=291p k=0.718

* ------------------------------------------------------------------------------
* Bias generator
* ------------------------------------------------------------------------------
Xbias iref pd vccb tap1 tap2 tap3 casc2 casc3 feed_gate pdh gnd rodex_bias

* ------------------------------------------------------------------------------
* Core-to-transformer wire estimates
* ------------------------------------------------------------------------------
* These stay after the core is drawn, because the transformers are not drawn.
Cw_b1a base1_a gnd 5f
Cw_b1b base1_b gnd 5f
Cw_e1a emit1_a gnd 5f
Cw_e1b emit1_b gnd 5f
Cw_c1p col1_p  gnd 5f
Cw_c1n col1_n  gnd 5f
Cw_b2p base2_p gnd 5f
Cw_b2n base2_n gnd 5f
Cw_c2p col2_p  gnd 5f
Cw_c2n col2_n  gnd 5f
Cw_b3p base3_p gnd 5f
Cw_b3n base3_n gnd 5f
Cw_c3p col3_p  gnd 5f
Cw_c3n col3_n  gnd 5f
Cw_t1  tap1    gnd 10f
Cw_t2  tap2    gnd 10f
Cw_t3  tap3    gnd 10f
Cw_k2  casc2   gnd 10f
Cw_k3  casc3   gnd 10f
Cw_fed fed     gnd 10f
.ends rodex_chain
