* Rodex measure case, three-port amplifier with unequal outputs
* ----------------------------------------------------------------------------
* amplifier.sp: non-reciprocal single-ended to balanced amplifier
* ----------------------------------------------------------------------------

* ports 1 = rfin, 2 = outp, 3 = outn
V1   rfin 0 dc 0 ac 1 portnum 1 z0 50
V2   outp 0 dc 0 ac 0 portnum 2 z0 50
V3   outn 0 dc 0 ac 0 portnum 3 z0 50

* input
Rin  rfin 0    100

* outputs in anti-phase, outn 10 % short of outp
Gp   outp 0    rfin 0 -0.02
Gn   outn 0    rfin 0  0.018
Rp   outp 0    200
Rn   outn 0    200
Cp   outp 0    50f

* reverse path to outp alone
Rfb  rfin outp 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 150 1e9 150e9
wrdata amplifier_sparam.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
