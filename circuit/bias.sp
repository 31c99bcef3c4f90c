* ------------------------------------------------------------------------------
* bias.sp  Rodex bias generator and power-down control
* ------------------------------------------------------------------------------

.subckt rodex_bias iref pd vccb tap1 tap2 tap3 casc2 casc3 feed_gate pdh gnd

* ------------------------------------------------------------------------------
* Reference, four Nx=1 devices at 0.25 mA
* ------------------------------------------------------------------------------
* The iref pin is the mirror node. Its current reaches the collectors through
* a resistor string, whose taps feed the stage base lines. Each tap sits
* under iref by the IR drop that makes up for its stage's smaller emitter
* resistance a unit, so every ratio holds over temperature.
XQr1 refcol refbase emit1 gnd npn13G2 Nx=1
XQr2 refcol refbase emit2 gnd npn13G2 Nx=1
XQr3 refcol refbase emit3 gnd npn13G2 Nx=1
XQr4 refcol refbase emit4 gnd npn13G2 Nx=1

* The base currents leave iref ahead of the collectors, so the reference runs
* short by about 20 base currents a unit. The reference base current across
* XRbase lifts iref, and every tap with it, above the reference base and makes
* this up for any beta. Its length covers the 75 mV of emitter drop in a unit
* as well as VT.
XRbase iref   refbase gnd rppd w=2u   l=56u

* tap string, 2.0 ohm to the stage-3 tap and about 71 ohm more to refcol, the
* stage-1 tap. Stage 2 takes iref itself. Stage 3 needs no offset, so XRs3 is
* the shortest rppd the kit draws.
XRs3   iref   tap3ref gnd rppd w=100u l=0.5u
XRs1   tap3ref refcol gnd rppd w=31u  l=7.85u

* emitter copies, about 303 ohm with the 3 ohm switch. Each is a twelfth of
* the gain stage's 25 ohm resistor (w=20u, l=1.66u) cut at the same length,
* so the copy tracks the stage degeneration over the resistor corners.
* Stages 2 and 3 (20 ohm a side, 15 units) both come to 300 ohm a unit. Stage 1
* (winding and 1.8 ohm, about 32 ohm a unit) sits lower on the string.
XRe1   emit1  sw1     gnd rppd w=1.67u l=1.66u
XRe2   emit2  sw2     gnd rppd w=1.67u l=1.66u
XRe3   emit3  sw3     gnd rppd w=1.67u l=1.66u
XRe4   emit4  sw4     gnd rppd w=1.67u l=1.66u

* emitter switches, about 3 ohm each so the drop stays under 1 mV
XMe1 sw1 engate gnd gnd sg13_hv_nmos w=1000u l=0.45u ng=100
+ as=300p ad=300p ps=1200u pd=1200u
XMe2 sw2 engate gnd gnd sg13_hv_nmos w=1000u l=0.45u ng=100
+ as=300p ad=300p ps=1200u pd=1200u
XMe3 sw3 engate gnd gnd sg13_hv_nmos w=1000u l=0.45u ng=100
+ as=300p ad=300p ps=1200u pd=1200u
XMe4 sw4 engate gnd gnd sg13_hv_nmos w=1000u l=0.45u ng=100
+ as=300p ad=300p ps=1200u pd=1200u

* ------------------------------------------------------------------------------
* Base lines
* ------------------------------------------------------------------------------
* Each line takes back the part of the XRbase lift that its stage does not
* need. Stage 1, with the least degeneration, moves about 1.8 times as far
* per mV as stages 2 and 3. The three lengths, XRbase and the tap string were
* trimmed together on benches/bias_alone.sp at the five corners
* (doc/notes.rst, section 9.1).
XRb1 refcol  tap1 gnd rppd w=2u l=4.74u
XRb2 iref    tap2 gnd rppd w=2u l=5.44u
XRb3 tap3ref tap3 gnd rppd w=2u l=3.86u

* ------------------------------------------------------------------------------
* Cascode dividers
* ------------------------------------------------------------------------------
* The upper legs are the kit's shortest rppd, 10 um wide (20 ohm), so each
* cascode base sits about 2 mV under vccb; with 2 um (101 ohm) it sat 10 mV
* under. At ss_cold the cascode device's VBE leaves the degenerated pair
* below it about 0.45 V at rest, and the swing at -22 dBm takes some 80 mV
* of that (doc/notes.rst 13.3).
XRu2 vccb  casc2 gnd rppd w=10u l=0.5u
XRl2 casc2 low2  gnd rppd w=2u l=109.7u
XMl2 low2  en    gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4
+ as=12p ad=12p ps=48u pd=48u

XRu3 vccb  casc3 gnd rppd w=10u l=0.5u
XRl3 casc3 low3  gnd rppd w=2u l=109.7u
XMl3 low3  en    gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4
+ as=12p ad=12p ps=48u pd=48u

* ------------------------------------------------------------------------------
* Power-down inverters
* ------------------------------------------------------------------------------
XMi1p en  pd  vccb vccb sg13_hv_pmos w=80u l=0.45u ng=8
+ as=24p ad=24p ps=96u pd=96u
XMi1n en  pd  gnd  gnd  sg13_hv_nmos w=40u l=0.45u ng=4
+ as=12p ad=12p ps=48u pd=48u

XMi2p pdf en  vccb vccb sg13_hv_pmos w=40u l=0.45u ng=4
+ as=12p ad=12p ps=48u pd=48u
XMi2n pdf en  gnd  gnd  sg13_hv_nmos w=20u l=0.45u ng=2
+ as=6p  ad=6p  ps=24u pd=24u

* third stage drives the 9 pF of emitter switch gates, so en stays light and
* on power-down the feed opens and the shunts close before the emitters open
XMi3p engate pdf vccb vccb sg13_hv_pmos w=160u l=0.45u ng=16
+ as=48p ad=48p ps=192u pd=192u
XMi3n engate pdf gnd  gnd  sg13_hv_nmos w=80u  l=0.45u ng=8
+ as=24p ad=24p ps=96u  pd=96u

* ------------------------------------------------------------------------------
* Shunts
* ------------------------------------------------------------------------------
XMsi  iref pdf gnd gnd sg13_hv_nmos w=100u l=0.45u ng=10
+ as=30p ad=30p ps=120u pd=120u
XMst1 tap1 pdf gnd gnd sg13_hv_nmos w=10u  l=0.45u ng=2
+ as=3p  ad=3p  ps=14u  pd=14u
XMst2 tap2 pdf gnd gnd sg13_hv_nmos w=10u  l=0.45u ng=2
+ as=3p  ad=3p  ps=14u  pd=14u
XMst3 tap3 pdf gnd gnd sg13_hv_nmos w=10u  l=0.45u ng=2
+ as=3p  ad=3p  ps=14u  pd=14u

* ------------------------------------------------------------------------------
* Power-down high level for the midpoint bleeders
* ------------------------------------------------------------------------------
* A full-swing gate would run each bleeder at about 0.5 uA. Instead a weak
* PMOS feeds two bleeder-sized diodes, so each bleeder mirrors half of its
* current. The limiter's gate is grounded rather than on en, because its gate
* capacitance would kick pdh below ground on power-down. The kick capacitor
* from pdf lifts pdh at once, and the diodes then settle it over a few us.
* XMhn takes en, which falls ahead of pdf. On engate it held pdh low until
* the kick had gone, and an enable 2 us after a power-down took a midpoint
* to 1.55 V at ff_hot (doc/notes.rst, 9.5).
XMhs  hold  en  vccb vccb sg13_hv_pmos w=0.5u l=0.45u ng=1
+ as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMhl  pdh   gnd hold vccb sg13_hv_pmos w=0.3u l=80u   ng=1
+ as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMhn  pdh   en     gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
+ as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMhd1 pdh   pdh gnd  gnd  sg13_hv_nmos w=0.3u l=20u   ng=1
+ as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMhd2 pdh   pdh gnd  gnd  sg13_hv_nmos w=0.3u l=20u   ng=1
+ as=0.1p ad=0.1p ps=1.3u pd=1.3u
XCkick pdf  pdh cap_cmim w=11.5u l=11.5u

* ------------------------------------------------------------------------------
* Stage-1 feed gate
* ------------------------------------------------------------------------------
* The pull-up opens the feed as soon as en falls. The pull-down is a small
* NMOS in saturation, started by engate, so the gate ramps down over about
* 15 ns. The feed starts to conduct only as the base lines reach their final
* level, and the pair stays saturated until the feed can carry its current.
XMfu feed_gate en vccb vccb sg13_hv_pmos w=160u l=0.45u ng=16
+ as=48p ad=48p ps=192u pd=192u
XMfd feed_gate engate gnd gnd sg13_hv_nmos w=1.2u l=0.9u ng=1
+ as=0.4p ad=0.4p ps=3u pd=3u

.ends rodex_bias
