* ------------------------------------------------------------------------------
* units2.inc  stage-2 units as the bias generator sees them
* ------------------------------------------------------------------------------
* interstage A secondary, 1.25 ohm a half (l2=199p)
Rb2a tap2 b2a 1.250
Rb2b tap2 b2b 1.250
XQ2a1 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a2 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a3 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a4 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a5 m2a b2a e2a 0 npn13G2 Nx=2
XQ2a6 m2a b2a e2a 0 npn13G2 Nx=2
XQ2b1 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b2 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b3 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b4 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b5 m2b b2b e2b 0 npn13G2 Nx=2
XQ2b6 m2b b2b e2b 0 npn13G2 Nx=2
* cascodes on casc2
XQ2ca1 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca2 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca3 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca4 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca5 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2ca6 vcc2 casc2 m2a 0 npn13G2 Nx=2
XQ2cb1 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb2 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb3 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb4 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb5 vcc2 casc2 m2b 0 npn13G2 Nx=2
XQ2cb6 vcc2 casc2 m2b 0 npn13G2 Nx=2
XRd2a e2a 0 0 rppd w=20u l=1.66u
XRd2b e2b 0 0 rppd w=20u l=1.66u
