* Rodex model, small signal
* ------------------------------------------------------------------------------
* model_sp.sp  three-port and supply current of the compiled model
* ------------------------------------------------------------------------------

.include model.card
Nlna rfin outp outn pd vcc 0 rodex_model

V1   rfin 0 dc 0 ac 1 portnum 1 z0 50
V2   outp 0 dc 0 ac 0 portnum 2 z0 50
V3   outn 0 dc 0 ac 0 portnum 3 z0 50
Vcc  vcc  0 @VDD@
Vpd  pd   0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi rodex.osdi

op
let supply_ma = -i(vcc)*1e3
echo supply_ma = $&supply_ma

sp lin 237 1e9 60e9
wrdata model_sp.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc

.end
