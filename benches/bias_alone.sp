* Rodex bias generator alone
* ------------------------------------------------------------------------------
* bias_alone.sp  stage unit currents against the reference
* ------------------------------------------------------------------------------

.include supplies.inc

Vsense iref ref 0
Vpd    pd   0   0
Xdut ref pd vccb tap1 tap2 tap3 casc2 casc3 feed_gate pdh 0 rodex_bias

* ------------------------------------------------------------------------------
* Stage 1 units, six Nx=4 instances a side
* ------------------------------------------------------------------------------
* Each half of the balun's base winding is 2.22 ohm and each half of its
* emitter winding 0.85 ohm at DC (omega L / 12 at 24 GHz, lg=353p, ls=135p).
* The degeneration is the drawn pair's 1.8 ohm rppd (w=110u), the value the
* reference's tap string was planned for.
Rb1a tap1 b1a 2.218
Rb1b tap1 b1b 2.218
XQ1a1 c1a b1a ep1a 0 npn13G2 Nx=4
XQ1a2 c1a b1a ep1a 0 npn13G2 Nx=4
XQ1a3 c1a b1a ep1a 0 npn13G2 Nx=4
XQ1a4 c1a b1a ep1a 0 npn13G2 Nx=4
XQ1a5 c1a b1a ep1a 0 npn13G2 Nx=4
XQ1a6 c1a b1a ep1a 0 npn13G2 Nx=4
XQ1b1 c1b b1b ep1b 0 npn13G2 Nx=4
XQ1b2 c1b b1b ep1b 0 npn13G2 Nx=4
XQ1b3 c1b b1b ep1b 0 npn13G2 Nx=4
XQ1b4 c1b b1b ep1b 0 npn13G2 Nx=4
XQ1b5 c1b b1b ep1b 0 npn13G2 Nx=4
XQ1b6 c1b b1b ep1b 0 npn13G2 Nx=4
XRe1a ep1a e1a 0 rppd w=110u l=0.5u
XRe1b ep1b e1b 0 rppd w=110u l=0.5u
Rw1a  e1a  0   0.848
Rw1b  e1b  0   0.848

* collectors fed as in circuit/input.sp, through interstage A's primary
* halves (1.70 ohm each, l1=270p), so they sit at their own VCE
XMfeed fed_sw feed_gate vcc1 vcc1 sg13_hv_pmos w=800u l=0.45u ng=80
+ as=240p ad=240p ps=880u pd=880u
XRfeed fed_sw fed 0 rppd w=10u l=1.5u
Rp1a   fed  c1a 1.696
Rp1b   fed  c1b 1.696

* ------------------------------------------------------------------------------
* Stage 2 units, twelve Nx=2 instances a side
* ------------------------------------------------------------------------------
* interstage A secondary, 1.54 ohm a half (l2=245p)
Rb2a tap2 b2a 1.539
Rb2b tap2 b2b 1.539
XQ2a1 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a2 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a3 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a4 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a5 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a6 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a7 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a8 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a9 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a10 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a11 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a12 m2a b2a e2a 0 npn13G2 Nx=2
XQ2b1 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b2 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b3 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b4 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b5 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b6 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b7 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b8 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b9 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b10 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b11 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b12 m2b b2b e2b 0 npn13G2 Nx=2
* cascodes on casc2
XQ2ca1 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca2 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca3 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca4 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca5 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca6 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca7 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca8 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca9 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca10 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca11 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca12 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2cb1 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb2 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb3 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb4 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb5 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb6 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb7 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb8 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb9 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb10 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb11 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb12 vcc2 casc2 m2b 0 npn13G2 Nx=2
XRd2a e2a 0 0 rppd w=20u l=1.27u
XRd2b e2b 0 0 rppd w=20u l=1.27u

* ------------------------------------------------------------------------------
* Stage 3 units, six Nx=5 instances a side
* ------------------------------------------------------------------------------
* interstage B secondary, 2.73 ohm a half (l2=434p)
Rb3a tap3 b3a 2.727
Rb3b tap3 b3b 2.727
XQ3a1 m3a b3a e3a 0 npn13G2 Nx=5
XQ3a2 m3a b3a e3a 0 npn13G2 Nx=5
XQ3a3 m3a b3a e3a 0 npn13G2 Nx=5
XQ3a4 m3a b3a e3a 0 npn13G2 Nx=5
XQ3a5 m3a b3a e3a 0 npn13G2 Nx=5
XQ3a6 m3a b3a e3a 0 npn13G2 Nx=5
XQ3b1 m3b b3b e3b 0 npn13G2 Nx=5
XQ3b2 m3b b3b e3b 0 npn13G2 Nx=5
XQ3b3 m3b b3b e3b 0 npn13G2 Nx=5
XQ3b4 m3b b3b e3b 0 npn13G2 Nx=5
XQ3b5 m3b b3b e3b 0 npn13G2 Nx=5
XQ3b6 m3b b3b e3b 0 npn13G2 Nx=5
* cascodes on casc3
XQ3ca1 vcc3 casc3 m3a 0 npn13G2 Nx=5
XQ3ca2 vcc3 casc3 m3a 0 npn13G2 Nx=5
XQ3ca3 vcc3 casc3 m3a 0 npn13G2 Nx=5
XQ3ca4 vcc3 casc3 m3a 0 npn13G2 Nx=5
XQ3ca5 vcc3 casc3 m3a 0 npn13G2 Nx=5
XQ3ca6 vcc3 casc3 m3a 0 npn13G2 Nx=5
XQ3cb1 vcc3 casc3 m3b 0 npn13G2 Nx=5
XQ3cb2 vcc3 casc3 m3b 0 npn13G2 Nx=5
XQ3cb3 vcc3 casc3 m3b 0 npn13G2 Nx=5
XQ3cb4 vcc3 casc3 m3b 0 npn13G2 Nx=5
XQ3cb5 vcc3 casc3 m3b 0 npn13G2 Nx=5
XQ3cb6 vcc3 casc3 m3b 0 npn13G2 Nx=5
XRd3a e3a 0 0 rppd w=20u l=0.81u
XRd3b e3b 0 0 rppd w=20u l=0.81u

.control
set num_threads=1
op

* units of 0.125 mA at Iref = 1 mA: 48, 48 and 60
let iref_ma  = i(vsense)*1e3
let unit_ma  = iref_ma/8
let stage1_ma = -i(vcc1)*1e3
let stage2_ma = -i(vcc2)*1e3
let stage3_ma = -i(vcc3)*1e3
let error1_pct = 100*abs(stage1_ma/(48*unit_ma) - 1)
let error2_pct = 100*abs(stage2_ma/(48*unit_ma) - 1)
let error3_pct = 100*abs(stage3_ma/(60*unit_ma) - 1)
let worst12 = (error1_pct + error2_pct + abs(error1_pct - error2_pct))/2
let unit_error_pct = (worst12 + error3_pct + abs(worst12 - error3_pct))/2
print iref_ma stage1_ma stage2_ma stage3_ma error1_pct error2_pct error3_pct unit_error_pct
.endc

.end
