* ------------------------------------------------------------------------------
* output.sp  cascode output stage
* ------------------------------------------------------------------------------

.subckt rodex_output base_p base_n tap col_p col_n casc pdh vcc feed gnd

* ------------------------------------------------------------------------------
* Common-emitter pair, 15 Nx=1 instances a side
* ------------------------------------------------------------------------------
* 3.75 mA a side at 0.25 mA a unit, the reference's density
XQp1 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp2 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp3 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp4 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp5 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp6 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp7 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp8 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp9 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp10 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp11 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp12 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp13 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp14 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQp15 mid_p bq_p emit_p gnd npn13G2 Nx=1
XQn1 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn2 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn3 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn4 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn5 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn6 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn7 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn8 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn9 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn10 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn11 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn12 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn13 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn14 mid_n bq_n emit_n gnd npn13G2 Nx=1
XQn15 mid_n bq_n emit_n gnd npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Base stoppers
* ------------------------------------------------------------------------------
* About 5 ohm in series with each side's bases. The emitter nodes carry
* 78 fF of drawn wiring a side, which turns into a negative resistance at
* the bases above 60 GHz; with no stopper the stage's differential K from
* 60 to 150 GHz was 0.01 at ff_cold (doc/notes.rst 13.1). rsil keeps the
* stopper small; it falls to about 4 ohm at -40 C.
XRsp base_p bq_p gnd rsil w=4.5u l=1.9u
XRsn base_n bq_n gnd rsil w=4.5u l=1.9u

* ------------------------------------------------------------------------------
* Collector feed
* ------------------------------------------------------------------------------
* The output balun's centre tap reaches vcc through about 10 ohm, which the
* common mode of the collectors sees and the differential mode does not.
* With the tap on vcc the stage's common-mode K from 1 to 150 GHz was 0.31
* at ff_cold. 7.5 mA drops 75 mV here at tt.
XRfeed vcc feed gnd rppd w=30u l=0.9u

* ------------------------------------------------------------------------------
* Cascode pair
* ------------------------------------------------------------------------------
* same devices as the pair below, so both run at one current density
XQcp1 col_p casc mid_p gnd npn13G2 Nx=1
XQcp2 col_p casc mid_p gnd npn13G2 Nx=1
XQcp3 col_p casc mid_p gnd npn13G2 Nx=1
XQcp4 col_p casc mid_p gnd npn13G2 Nx=1
XQcp5 col_p casc mid_p gnd npn13G2 Nx=1
XQcp6 col_p casc mid_p gnd npn13G2 Nx=1
XQcp7 col_p casc mid_p gnd npn13G2 Nx=1
XQcp8 col_p casc mid_p gnd npn13G2 Nx=1
XQcp9 col_p casc mid_p gnd npn13G2 Nx=1
XQcp10 col_p casc mid_p gnd npn13G2 Nx=1
XQcp11 col_p casc mid_p gnd npn13G2 Nx=1
XQcp12 col_p casc mid_p gnd npn13G2 Nx=1
XQcp13 col_p casc mid_p gnd npn13G2 Nx=1
XQcp14 col_p casc mid_p gnd npn13G2 Nx=1
XQcp15 col_p casc mid_p gnd npn13G2 Nx=1
XQcn1 col_n casc mid_n gnd npn13G2 Nx=1
XQcn2 col_n casc mid_n gnd npn13G2 Nx=1
XQcn3 col_n casc mid_n gnd npn13G2 Nx=1
XQcn4 col_n casc mid_n gnd npn13G2 Nx=1
XQcn5 col_n casc mid_n gnd npn13G2 Nx=1
XQcn6 col_n casc mid_n gnd npn13G2 Nx=1
XQcn7 col_n casc mid_n gnd npn13G2 Nx=1
XQcn8 col_n casc mid_n gnd npn13G2 Nx=1
XQcn9 col_n casc mid_n gnd npn13G2 Nx=1
XQcn10 col_n casc mid_n gnd npn13G2 Nx=1
XQcn11 col_n casc mid_n gnd npn13G2 Nx=1
XQcn12 col_n casc mid_n gnd npn13G2 Nx=1
XQcn13 col_n casc mid_n gnd npn13G2 Nx=1
XQcn14 col_n casc mid_n gnd npn13G2 Nx=1
XQcn15 col_n casc mid_n gnd npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Emitter degeneration
* ------------------------------------------------------------------------------
* 20 ohm a side, 75 mV at tt like the gain stage, so both stages take the
* same linear input swing. 15 units at 20 ohm is 300 ohm a unit, the
* reference copy's.
XRdp emit_p gnd gnd rppd w=20u l=1.27u
XRdn emit_n gnd gnd rppd w=20u l=1.27u

* ------------------------------------------------------------------------------
* Collector tuning
* ------------------------------------------------------------------------------
* resonates the output balun's primary with the collector capacitance at
* 24 GHz, so the collectors see about 350 ohm across the pair
XCt col_p col_n cap_cmim w=1.29u l=1.29u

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

.ends rodex_output
