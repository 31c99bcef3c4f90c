* ------------------------------------------------------------------------------
* units3.inc  stage-3 units as the bias generator sees them
* ------------------------------------------------------------------------------
* interstage B secondary, 2.51 ohm a half (l2=400p)
Rb3a tap3 b3a 2.513
Rb3b tap3 b3b 2.513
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
