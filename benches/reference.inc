* ------------------------------------------------------------------------------
* reference.inc  bench copy of the mirror reference of circuit/bias.sp
* ------------------------------------------------------------------------------
* The enabled reference with its tap string and the three base lines: stage 2
* takes its line from ref, stage 3 from tap3ref and stage 1 from refcol.
* Vsense reads Iref.
Vsense iref ref 0
XQr1 refcol refbase emit1 0 npn13G2 Nx=1
XQr2 refcol refbase emit2 0 npn13G2 Nx=1
XQr3 refcol refbase emit3 0 npn13G2 Nx=1
XQr4 refcol refbase emit4 0 npn13G2 Nx=1
XRbase ref     refbase 0 rppd w=2u   l=56u
XRs3   ref     tap3ref 0 rppd w=100u l=0.5u
XRs1   tap3ref refcol  0 rppd w=31u  l=7.85u
XRe1 emit1 sw1 0 rppd w=1.67u l=1.66u
XRe2 emit2 sw2 0 rppd w=1.67u l=1.66u
XRe3 emit3 sw3 0 rppd w=1.67u l=1.66u
XRe4 emit4 sw4 0 rppd w=1.67u l=1.66u
XMe1 sw1 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe2 sw2 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe3 sw3 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u
XMe4 sw4 vccb 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100 as=300p ad=300p ps=1200u pd=1200u

* base lines, as in circuit/bias.sp
XRb1 refcol  tap1 0 rppd w=2u l=4.74u
XRb2 ref     tap2 0 rppd w=2u l=5.44u
XRb3 tap3ref tap3 0 rppd w=2u l=3.86u

* enabled controls for the stage units that load the other base lines
Vgate  feed_gate 0 0
Vcasc2 casc2     0 {vdd-0.025}
Vcasc3 casc3     0 {vdd-0.025}
