* ------------------------------------------------------------------------------
* input.sp  gm-boosted common-emitter input pair
* ------------------------------------------------------------------------------

.subckt rodex_input base_p base_n emit_p emit_n col_p col_n tap fed vcc1
+ feed_gate gnd
+ wneut=3.57u

* ------------------------------------------------------------------------------
* Input pair, six Nx=2 instances a side
* ------------------------------------------------------------------------------
* 3 mA a side at 0.25 mA a unit, where NFmin at 24 GHz is within 0.03 dB of
* its least (doc/notes.rst 12.1); six instances average the per-instance
* area mismatch to about 4%
XQp1 col_p bq_p ep gnd npn13G2 Nx=2
XQp2 col_p bq_p ep gnd npn13G2 Nx=2
XQp3 col_p bq_p ep gnd npn13G2 Nx=2
XQp4 col_p bq_p ep gnd npn13G2 Nx=2
XQp5 col_p bq_p ep gnd npn13G2 Nx=2
XQp6 col_p bq_p ep gnd npn13G2 Nx=2
XQn1 col_n bq_n en gnd npn13G2 Nx=2
XQn2 col_n bq_n en gnd npn13G2 Nx=2
XQn3 col_n bq_n en gnd npn13G2 Nx=2
XQn4 col_n bq_n en gnd npn13G2 Nx=2
XQn5 col_n bq_n en gnd npn13G2 Nx=2
XQn6 col_n bq_n en gnd npn13G2 Nx=2

* ------------------------------------------------------------------------------
* Base stoppers
* ------------------------------------------------------------------------------
* About 2.5 ohm in series with each side's bases. The drawn emitter nodes
* carry some 40 fF a side (to gnd, to the other emitter and to the other
* side's base), which turns into a negative resistance at the bases above
* 100 GHz; without a stopper the stage's differential K from 60 to 150 GHz
* was -0.23 at ff_cold (doc/notes.rst 13.1). rppd holds its value over
* temperature, where an rsil would be 30% higher at ss_hot and cost noise
* figure there. The cost is about 0.4 dB of noise figure at ss_hot.
* Four 20 um pieces in parallel a side, so the drawn stopper stays short.
XRbp1 base_p bq_p gnd rppd w=20u l=0.5u
XRbp2 base_p bq_p gnd rppd w=20u l=0.5u
XRbp3 base_p bq_p gnd rppd w=20u l=0.5u
XRbp4 base_p bq_p gnd rppd w=20u l=0.5u
XRbn1 base_n bq_n gnd rppd w=20u l=0.5u
XRbn2 base_n bq_n gnd rppd w=20u l=0.5u
XRbn3 base_n bq_n gnd rppd w=20u l=0.5u
XRbn4 base_n bq_n gnd rppd w=20u l=0.5u

* ------------------------------------------------------------------------------
* Neutralisation
* ------------------------------------------------------------------------------
* Cross-coupled caps cancel the pair's base-collector capacitance. Without
* them the inductive collector load gives a negative input resistance near
* 33 GHz.
* 75 ohm in series damps the over-compensation near 65 GHz that the wcs
* capacitors and the drawn collector wiring bring at ff_cold (chain |S11|
* above 1 with 20 ohm). With 91 ohm the chain's input reflection rose to
* 1.13 near 31 GHz with ff devices at -40 C and wcs resistors, a corner
* crossing.
XCnp col_p neut_p cap_cmim w={wneut} l={wneut}
XRnp neut_p bq_n gnd rppd w=1.64u l=0.5u
XCnn col_n neut_n cap_cmim w={wneut} l={wneut}
XRnn neut_n bq_p gnd rppd w=1.64u l=0.5u

* ------------------------------------------------------------------------------
* Collector load
* ------------------------------------------------------------------------------
* About 300 ohm (at 27 C) across the collectors damps the interstage tank
* that feeds the input resonance near 31 GHz (K below 0 at ff_cold without
* it). rsil rises about 3100 ppm/K, so the stage loads itself least when hot
* and most when cold: against an rppd of the same value the chain gains
* about 1.4 dB and 0.4 dB of noise figure at ss_hot and gives up 1.8 dB of
* gain at ss_cold, where the input P1dB is decided (doc/notes.rst 13.2).
XRload col_p col_n gnd rsil w=0.5u l=20.8u

* ------------------------------------------------------------------------------
* Emitter degeneration
* ------------------------------------------------------------------------------
* 1.78 ohm a side at 27 C lifts the real part of the input impedance, so the
* input match holds at ss_hot and the resonance near 30 GHz stays damped.
* rsil rather than rppd, because an rppd of this value is 110 um wide and its
* capacitance on the emitter nodes made the stage unstable near 130 GHz. The
* rsil value follows temperature (2.3 ohm at 125 C) and the mirror's rppd
* does not, so the pair runs 3.9% under the mirror at ff_hot. A wider rsil
* centres the current but raises the cold gain, and 8 um took the chain's
* input P1dB at ss_cold under its limit.
XRemp ep emit_p gnd rsil w=7u l=0.5u
XRemn en emit_n gnd rsil w=7u l=0.5u

* ------------------------------------------------------------------------------
* Switched supply feed
* ------------------------------------------------------------------------------
* series PMOS and rppd drop about 0.2 V at 6 mA, so the pair stays under
* 1.5 V collector-emitter at 1.6 V with its swing. The PMOS is wide for the
* 8 mA PTAT current at ss_hot, where the gate drive is least.
XMfeed fed_sw feed_gate vcc1 vcc1 sg13_hv_pmos w=800u l=0.45u ng=80
+ as=240p ad=240p ps=880u pd=880u
XRfeed fed_sw fed gnd rppd w=10u l=1.5u
* The shunt shares the feed's gate, so it holds the fed node at ground
* whenever the feed is open. A weaker gate left the energy of the interstage
* winding on the fed node at power-down (1.65 V at ff_cold).
XMshunt fed feed_gate gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
+ as=3p ad=3p ps=14u pd=14u

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* 20 ohm in series with the tap and fed decoupling damps the common-mode
* resonance of the half windings with these capacitors (K fell to 0.6 near
* 3 GHz without it). Differential current does not flow in a centre tap.
XRtapd tap  tapd gnd rppd w=10u l=0.5u
XCtap  tapd gnd  cap_cmim w=36.5u l=36.5u
XRfedd fed  fedd gnd rppd w=10u l=0.5u
XCfed  fedd gnd  cap_cmim w=36.5u l=36.5u
XCvcc  vcc1 gnd cap_cmim w=36.5u l=36.5u

.ends rodex_input
