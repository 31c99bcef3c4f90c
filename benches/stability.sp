* Rodex stability bench
* ------------------------------------------------------------------------------
* stability.sp  four-port S-parameters of each stage in its embedding
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp
.include ../circuit/rodex.sp

* The stage nets of the chain are brought out so that ports can reach them.
* Every winding and neighbour stays attached, so each stage is judged with
* the source and load impedances it really sees.
Xdut rfin outp outn pd iref vcc1 vcc2 vcc3 vccb 0
+ base1_a base1_b col1_p col1_n base2_p base2_n col2_p col2_n
+ base3_p base3_n col3_p col3_n rodex_chain

* ------------------------------------------------------------------------------
* Terminations of the chain
* ------------------------------------------------------------------------------
Rs   rfin 0    50
Rl   outp outn 100

* ------------------------------------------------------------------------------
* Ports, base p 1, base n 2, collector p 3, collector n 4
* ------------------------------------------------------------------------------
* Each port reaches the three stages through DC blocks. The blocks of the
* stage under test are 100 pF and the others 1 aF, which is 1.06 Mohm at
* 150 GHz, so one deck measures the three stages in turn.
.param cblock1=100p cblock2=1e-18 cblock3=1e-18

V1   port1 0 dc 0 ac 1 portnum 1 z0 50
V2   port2 0 dc 0 ac 0 portnum 2 z0 50
V3   port3 0 dc 0 ac 0 portnum 3 z0 50
V4   port4 0 dc 0 ac 0 portnum 4 z0 50

Cb11 port1 base1_a {cblock1}
Cb12 port2 base1_b {cblock1}
Cb13 port3 col1_p  {cblock1}
Cb14 port4 col1_n  {cblock1}
Cb21 port1 base2_p {cblock2}
Cb22 port2 base2_n {cblock2}
Cb23 port3 col2_p  {cblock2}
Cb24 port4 col2_n  {cblock2}
Cb31 port1 base3_p {cblock3}
Cb32 port2 base3_n {cblock3}
Cb33 port3 col3_p  {cblock3}
Cb34 port4 col3_n  {cblock3}

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------
.include supplies.inc

Vpd  pd_drive 0 0
Rpd  pd_drive pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input pair
sp lin 597 1e9 150e9
wrdata stability_input.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* gain stage
alterparam cblock1=1e-18
alterparam cblock2=100p
reset
sp lin 597 1e9 150e9
wrdata stability_gain.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* output stage
alterparam cblock2=1e-18
alterparam cblock3=100p
reset
sp lin 597 1e9 150e9
wrdata stability_output.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
