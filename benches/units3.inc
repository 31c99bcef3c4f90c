* ------------------------------------------------------------------------------
* units3.inc  stage-3 units as the bias generator sees them
* ------------------------------------------------------------------------------
* interstage B secondary, 4.18 ohm a half (l2=665p), and the 4.94 ohm
* base stopper
Rb3a tap3 b3a 9.121
Rb3b tap3 b3b 9.121
XQ3a1 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a2 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a3 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a4 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a5 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a6 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a7 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a8 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a9 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a10 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a11 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a12 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a13 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a14 m3a b3a e3a 0 npn13G2 Nx=1
XQ3a15 m3a b3a e3a 0 npn13G2 Nx=1
XQ3b1 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b2 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b3 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b4 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b5 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b6 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b7 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b8 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b9 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b10 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b11 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b12 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b13 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b14 m3b b3b e3b 0 npn13G2 Nx=1
XQ3b15 m3b b3b e3b 0 npn13G2 Nx=1
* cascodes on casc3
XQ3ca1 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca2 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca3 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca4 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca5 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca6 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca7 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca8 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca9 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca10 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca11 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca12 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca13 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca14 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3ca15 vcc3 casc3 m3a 0 npn13G2 Nx=1
XQ3cb1 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb2 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb3 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb4 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb5 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb6 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb7 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb8 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb9 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb10 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb11 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb12 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb13 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb14 vcc3 casc3 m3b 0 npn13G2 Nx=1
XQ3cb15 vcc3 casc3 m3b 0 npn13G2 Nx=1
XRd3a e3a 0 0 rppd w=20u l=1.27u
XRd3b e3b 0 0 rppd w=20u l=1.27u
