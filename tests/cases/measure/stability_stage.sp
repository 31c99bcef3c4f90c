* Rodex measure case, differential stage with common-mode paths
* ----------------------------------------------------------------------------
* stability_stage.sp: four-port stage with both modes coupled
* ----------------------------------------------------------------------------

* ports 1 = base p, 2 = base n, 3 = collector p, 4 = collector n
V1   bp 0 dc 0 ac 1 portnum 1 z0 50
V2   bn 0 dc 0 ac 0 portnum 2 z0 50
V3   cp 0 dc 0 ac 0 portnum 3 z0 50
V4   cn 0 dc 0 ac 0 portnum 4 z0 50

* two equal halves, each a transconductance with RC feedback
Gp   cp 0 bp 0 0.04
Gn   cn 0 bn 0 0.04
Rbp  bp 0  100
Rbn  bn 0  100
Rcp  cp 0  300
Rcn  cn 0  300
Rfp  bp cp 1k
Rfn  bn cn 1k
Cfp  bp cp 10f
Cfn  bn cn 10f

* cross elements, which load the differential mode only
Rbb  bp bn 400
Rcc  cp cn 250

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 31 1e9 151e9
wrdata stability_stage.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
