* ------------------------------------------------------------------------------
* input.sp  gm-boosted common-emitter input pair
* ------------------------------------------------------------------------------

.subckt rodex_input base_p base_n emit_p emit_n col_p col_n tap fed vcc1
+ feed_gate pdh gnd
+ wneut=4.2u

* ------------------------------------------------------------------------------
* Input pair, six Nx=4 instances a side
* ------------------------------------------------------------------------------
* 3 mA a side at 0.125 mA a unit of the mirror; six instances average the
* per-instance area mismatch to about 4%
XQp1 col_p base_p emit_p gnd npn13G2 Nx=4
XQp2 col_p base_p emit_p gnd npn13G2 Nx=4
XQp3 col_p base_p emit_p gnd npn13G2 Nx=4
XQp4 col_p base_p emit_p gnd npn13G2 Nx=4
XQp5 col_p base_p emit_p gnd npn13G2 Nx=4
XQp6 col_p base_p emit_p gnd npn13G2 Nx=4
XQn1 col_n base_n emit_n gnd npn13G2 Nx=4
XQn2 col_n base_n emit_n gnd npn13G2 Nx=4
XQn3 col_n base_n emit_n gnd npn13G2 Nx=4
XQn4 col_n base_n emit_n gnd npn13G2 Nx=4
XQn5 col_n base_n emit_n gnd npn13G2 Nx=4
XQn6 col_n base_n emit_n gnd npn13G2 Nx=4

* ------------------------------------------------------------------------------
* Neutralisation
* ------------------------------------------------------------------------------
* Cross-coupled caps cancel the pair's base-collector capacitance. Without
* them the inductive collector load gives a negative input resistance near
* 33 GHz.
XCnp col_p base_n cap_cmim w={wneut} l={wneut}
XCnn col_n base_p cap_cmim w={wneut} l={wneut}

* ------------------------------------------------------------------------------
* Switched supply feed
* ------------------------------------------------------------------------------
* series PMOS and rppd drop about 0.3 V at 6 mA, so the pair stays under
* 1.5 V collector-emitter at 1.6 V with its swing
XMfeed fed_sw feed_gate vcc1 vcc1 sg13_hv_pmos w=400u l=0.45u ng=40
+ as=120p ad=120p ps=440u pd=440u
XRfeed fed_sw fed gnd rppd w=10u l=1.5u
XMshunt fed pdh gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
+ as=3p ad=3p ps=14u pd=14u

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
XCtap  tap  gnd cap_cmim w=36.5u l=36.5u
XCfed  fed  gnd cap_cmim w=36.5u l=36.5u
XCvcc  vcc1 gnd cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
Cw_bp base_p gnd 4f
Cw_bn base_n gnd 4f
Cw_ep emit_p gnd 4f
Cw_en emit_n gnd 4f
Cw_cp col_p  gnd 4f
Cw_cn col_n  gnd 4f
.ends rodex_input
