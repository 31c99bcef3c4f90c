* Rodex device forms
* ------------------------------------------------------------------------------
* forms.sp  one device of each form that the circuit uses
* ------------------------------------------------------------------------------

.subckt form_nmos_10u_2 d g s gnd
XM d g s gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=14u pd=14u
.ends form_nmos_10u_2

.subckt form_nmos_40u_4 d g s gnd
XM d g s gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=12p ps=48u pd=48u
.ends form_nmos_40u_4

.subckt form_pmos_40u_4 d g s b gnd
XM d g s b sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=48u pd=48u
.ends form_pmos_40u_4

.subckt form_pmos_800u_80 d g s b gnd
XM d g s b sg13_hv_pmos w=800u l=0.45u ng=80 as=240p ad=240p ps=880u pd=880u
.ends form_pmos_800u_80

.subckt form_rppd_2u_26u4 p m gnd
XR p m gnd rppd w=2u l=26.4u
.ends form_rppd_2u_26u4

.subckt form_rppd_10u_0u5 p m gnd
XR p m gnd rppd w=10u l=0.5u
.ends form_rppd_10u_0u5

.subckt form_rppd_110u_0u5 p m gnd
XR p m gnd rppd w=110u l=0.5u
.ends form_rppd_110u_0u5

.subckt form_rppd_4u_0u51 p m gnd
XR p m gnd rppd w=4u l=0.51u
.ends form_rppd_4u_0u51

.subckt form_cmim_36u5 top bot gnd
XC top bot cap_cmim w=36.5u l=36.5u
.ends form_cmim_36u5

.subckt form_cmim_4u top bot gnd
XC top bot cap_cmim w=4u l=4u
.ends form_cmim_4u

.subckt form_cmim_11u5 top bot gnd
XC top bot cap_cmim w=11.5u l=11.5u
.ends form_cmim_11u5

.subckt form_npn_4 c b e gnd
XQ c b e gnd npn13G2 Nx=4
.ends form_npn_4
