* ------------------------------------------------------------------------------
* units1.inc  stage-1 units as the bias generator sees them
* ------------------------------------------------------------------------------
* Each half of the balun's base winding is 3.09 ohm and each half of its
* emitter winding 1.28 ohm at DC (omega L / 12 at 24 GHz, lg=492p, ls=203p).
* The base line also takes the 2.54 ohm stopper. The degeneration is the
* drawn pair's rsil, 1.78 ohm at 27 C.
Rb1a tap1 b1a 5.631
Rb1b tap1 b1b 5.631
XQ1a1 c1a b1a ep1a 0 npn13G2 Nx=2
XQ1a2 c1a b1a ep1a 0 npn13G2 Nx=2
XQ1a3 c1a b1a ep1a 0 npn13G2 Nx=2
XQ1a4 c1a b1a ep1a 0 npn13G2 Nx=2
XQ1a5 c1a b1a ep1a 0 npn13G2 Nx=2
XQ1a6 c1a b1a ep1a 0 npn13G2 Nx=2
XQ1b1 c1b b1b ep1b 0 npn13G2 Nx=2
XQ1b2 c1b b1b ep1b 0 npn13G2 Nx=2
XQ1b3 c1b b1b ep1b 0 npn13G2 Nx=2
XQ1b4 c1b b1b ep1b 0 npn13G2 Nx=2
XQ1b5 c1b b1b ep1b 0 npn13G2 Nx=2
XQ1b6 c1b b1b ep1b 0 npn13G2 Nx=2
XRe1a ep1a e1a 0 rsil w=7u l=0.5u
XRe1b ep1b e1b 0 rsil w=7u l=0.5u
Rw1a  e1a  0   1.275
Rw1b  e1b  0   1.275

* collectors fed as in circuit/input.sp, through interstage A's primary
* halves (3.05 ohm each, l1=485p), so they sit at their own VCE
XMfeed fed_sw feed_gate vcc1 vcc1 sg13_hv_pmos w=800u l=0.45u ng=80
+ as=240p ad=240p ps=880u pd=880u
XRfeed fed_sw fed 0 rppd w=10u l=1.5u
Rp1a   fed  c1a 3.047
Rp1b   fed  c1b 3.047
