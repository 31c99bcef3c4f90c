* ------------------------------------------------------------------------------
* gain.sp  cascode gain stage
* ------------------------------------------------------------------------------

.subckt rodex_gain base_p base_n tap col_p col_n casc pdh vcc gnd

* ------------------------------------------------------------------------------
* Common-emitter pair, 6 Nx=2 instances a side
* ------------------------------------------------------------------------------
* 3 mA a side at 0.25 mA a unit, the reference's density (fT about 176 GHz
* at tt against 113 GHz at 0.125 mA, doc/notes.rst 12.1)
XQp1 mid_p base_p emit_p gnd npn13G2 Nx=2
XQp2 mid_p base_p emit_p gnd npn13G2 Nx=2
XQp3 mid_p base_p emit_p gnd npn13G2 Nx=2
XQp4 mid_p base_p emit_p gnd npn13G2 Nx=2
XQp5 mid_p base_p emit_p gnd npn13G2 Nx=2
XQp6 mid_p base_p emit_p gnd npn13G2 Nx=2
XQn1 mid_n base_n emit_n gnd npn13G2 Nx=2
XQn2 mid_n base_n emit_n gnd npn13G2 Nx=2
XQn3 mid_n base_n emit_n gnd npn13G2 Nx=2
XQn4 mid_n base_n emit_n gnd npn13G2 Nx=2
XQn5 mid_n base_n emit_n gnd npn13G2 Nx=2
XQn6 mid_n base_n emit_n gnd npn13G2 Nx=2

* ------------------------------------------------------------------------------
* Cascode pair
* ------------------------------------------------------------------------------
* same devices as the pair below, so both run at one current density
XQcp1 col_p casc mid_p gnd npn13G2 Nx=2
XQcp2 col_p casc mid_p gnd npn13G2 Nx=2
XQcp3 col_p casc mid_p gnd npn13G2 Nx=2
XQcp4 col_p casc mid_p gnd npn13G2 Nx=2
XQcp5 col_p casc mid_p gnd npn13G2 Nx=2
XQcp6 col_p casc mid_p gnd npn13G2 Nx=2
XQcn1 col_n casc mid_n gnd npn13G2 Nx=2
XQcn2 col_n casc mid_n gnd npn13G2 Nx=2
XQcn3 col_n casc mid_n gnd npn13G2 Nx=2
XQcn4 col_n casc mid_n gnd npn13G2 Nx=2
XQcn5 col_n casc mid_n gnd npn13G2 Nx=2
XQcn6 col_n casc mid_n gnd npn13G2 Nx=2

* ------------------------------------------------------------------------------
* Emitter degeneration
* ------------------------------------------------------------------------------
* 25 ohm a side, 75 mV at tt and 59 mV at ss_cold. The linear input swing
* of a degenerated stage is set by VT plus this drop, which the input P1dB
* at ss_cold needs at the noise figure's least front-end gain. The drop
* leaves the common-emitter device under 0.4 V at ss_cold (doc/notes.rst
* 12.5). 12 units at 25 ohm is the reference copy's 300 ohm a unit, so the
* stage-2 base line is taken from iref itself.
XRdp emit_p gnd gnd rppd w=20u l=1.66u
XRdn emit_n gnd gnd rppd w=20u l=1.66u

* ------------------------------------------------------------------------------
* Collector damping
* ------------------------------------------------------------------------------
* 58 ohm (rsil, at 27 C) from each collector to vcc, 116 ohm across the
* collectors for the differential mode. It lowers the gain and the Q of
* interstage B, so the gain at 24 GHz moves less over the capacitor corners.
* rsil rises about 3100 ppm/K, so it loads the stage least when hot: the
* chain gains about 0.8 dB at ss_hot and loses about 1 dB at ss_cold
* against an rppd of the same value, which the noise figure at ss_hot and
* the input P1dB at ss_cold both want (doc/notes.rst 13.2). The common mode
* sees the two halves in parallel, 29 ohm to vcc, which damps the
* collectors' common-mode resonance near 65 GHz: with one resistor across
* the collectors the stage's common-mode K from 1 to 150 GHz was 0.08 at
* ff_cold (doc/notes.rst 13.1). Their noise is about 7% of the output noise
* at tt.
XRshp col_p vcc gnd rsil w=1u l=7.14u
XRshn col_n vcc gnd rsil w=1u l=7.14u

* ------------------------------------------------------------------------------
* Midpoint bleeders
* ------------------------------------------------------------------------------
* In power-down the cascode base rests at vccb and the pair below is off.
* A weak bleed keeps the upper device conducting, so the midpoint sits one
* small VBE under vccb and neither device sees 1.5 V.
XMbleed_p mid_p pdh gnd gnd sg13_hv_nmos w=0.3u l=20u ng=1
+ as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMbleed_n mid_n pdh gnd gnd sg13_hv_nmos w=0.3u l=20u ng=1
+ as=0.1p ad=0.1p ps=1.3u pd=1.3u

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
XCtap  tap  gnd cap_cmim w=36.5u l=36.5u
XCcasc casc gnd cap_cmim w=36.5u l=36.5u
XCvcc  vcc  gnd cap_cmim w=36.5u l=36.5u

.ends rodex_gain
