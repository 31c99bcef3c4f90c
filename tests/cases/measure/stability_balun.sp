* Rodex measure case, stage with no common-mode transmission
* ----------------------------------------------------------------------------
* stability_balun.sp: four-port that passes the differential mode only
* ----------------------------------------------------------------------------

* ports 1 = base p, 2 = base n, 3 = collector p, 4 = collector n
V1   bp 0 dc 0 ac 1 portnum 1 z0 50
V2   bn 0 dc 0 ac 0 portnum 2 z0 50
V3   cp 0 dc 0 ac 0 portnum 3 z0 50
V4   cn 0 dc 0 ac 0 portnum 4 z0 50

* forward and reverse sources driven by differences alone
Gp   cp 0 bp bn 0.02
Gn   cn 0 bn bp 0.02
Gbp  bp 0 cp cn 0.001
Gbn  bn 0 cn cp 0.001
Rbp  bp 0 100
Rbn  bn 0 100
Rcp  cp 0 300
Rcn  cn 0 300

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 31 1e9 151e9
wrdata stability_balun.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
