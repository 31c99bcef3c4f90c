* Rodex wake-up bench
* ------------------------------------------------------------------------------
* wakeup.sp  enable, active and power-down currents and voltages
* ------------------------------------------------------------------------------

.include ../circuit/transformers.sp
.include ../circuit/rodex.sp

Xdut rfin outp outn pd iref vcc1 vcc2 vcc3 vccb 0 rodex

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
Rs   rfin 0    50
Rl   outp outn 100

* ------------------------------------------------------------------------------
* Supplies, reference and power-down
* ------------------------------------------------------------------------------
.include supplies.inc

* corner temperature as a voltage, for the reference in .control
Btemp celsius 0 V=temper
Rtemp celsius 0 1meg

* held, enable at 20 ns, 1 us active, power-down at 1020 ns, 200 ns held,
* then the edge cases from 1220 ns: 1 us at vdd/2, 200 ns held, a 1 us fall
* to enable, 200 ns active, a 1 us rise to power-down, 200 ns held
Vpd  pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 1020n 0 1020.1n {vdd}
+ 1220n {vdd} 1220.1n {vdd/2} 2220.1n {vdd/2} 2220.2n {vdd}
+ 2420n {vdd} 3420n 0 3620n 0 4620n {vdd})
Rpd  pd_drive pd 1k

.control
set num_threads=1

* The stage collectors are ports of rodex_chain and appear as xdut.col*. Every
* other net sits inside it, under xdut.xchain.

* ------------------------------------------------------------------------------
* Saved nets
* ------------------------------------------------------------------------------
save i(vcc1) i(vcc2) i(vcc3) i(vccb) v(vcc1) v(iref) v(celsius) v(pd)
save v(xdut.col1_p) v(xdut.col1_n) v(xdut.xchain.xinput.ep) v(xdut.xchain.xinput.en)
save v(xdut.col2_p) v(xdut.col2_n) v(xdut.xchain.xgain.mid_p) v(xdut.xchain.xgain.mid_n)
save v(xdut.xchain.xgain.emit_p) v(xdut.xchain.xgain.emit_n) v(xdut.xchain.xoutput.emit_p) v(xdut.xchain.xoutput.emit_n)
save v(xdut.col3_p) v(xdut.col3_n) v(xdut.xchain.xoutput.mid_p) v(xdut.xchain.xoutput.mid_n)
save v(xdut.xchain.tap1) v(xdut.xchain.tap2) v(xdut.xchain.tap3) v(xdut.xchain.casc2) v(xdut.xchain.casc3)
save v(xdut.xchain.fed) v(xdut.xchain.xinput.fed_sw) v(xdut.xchain.feed_gate) v(xdut.xchain.pdh)
save v(xdut.xchain.xbias.refcol) v(xdut.xchain.xbias.refbase)
save v(xdut.xchain.xbias.low2) v(xdut.xchain.xbias.low3)
save v(xdut.xchain.xbias.emit1) v(xdut.xchain.xbias.emit2)
save v(xdut.xchain.xbias.emit3) v(xdut.xchain.xbias.emit4)
save v(xdut.xchain.xbias.sw1) v(xdut.xchain.xbias.sw2)
save v(xdut.xchain.xbias.sw3) v(xdut.xchain.xbias.sw4)
save v(xdut.xchain.xbias.en) v(xdut.xchain.xbias.pdf) v(xdut.xchain.xbias.engate)

tran 0.1n 4820n 0 0.5n

* ------------------------------------------------------------------------------
* Stage currents
* ------------------------------------------------------------------------------
let i1 = -i(vcc1)
let i2 = -i(vcc2)
let i3 = -i(vcc3)
let ib = -i(vccb)
let iall = i1 + i2 + i3 + ib

meas tran iset1 avg i1 from=990n to=1015n
meas tran iset2 avg i2 from=990n to=1015n
meas tran iset3 avg i3 from=990n to=1015n
meas tran isetb avg ib from=990n to=1015n
meas tran iwake1 find i1 at=120n
meas tran iwake2 find i2 at=120n
meas tran iwake3 find i3 at=120n

let error1 = abs(i1 - iset1) / iset1
let error2 = abs(i2 - iset2) / iset2
let error3 = abs(i3 - iset3) / iset3
meas tran tlast1 when error1=0.02 cross=last from=20n to=1015n
meas tran tlast2 when error2=0.02 cross=last from=20n to=1015n
meas tran tlast3 when error3=0.02 cross=last from=20n to=1015n

* ------------------------------------------------------------------------------
* Reference and power
* ------------------------------------------------------------------------------
meas tran celsius find v(celsius) at=1000n
meas tran viref avg v(iref) from=990n to=1015n
let iref_t = 1m * (celsius + 273.15) / 300.15
let power = v(vcc1) * iall
meas tran pset avg power from=990n to=1015n

meas tran ipd_start avg iall from=5n to=19n
meas tran ipd_end avg iall from=1200n to=1220n

* ------------------------------------------------------------------------------
* Collector-emitter voltages
* ------------------------------------------------------------------------------
let vce_in_p  = v(xdut.col1_p) - v(xdut.xchain.xinput.ep)
let vce_in_n  = v(xdut.col1_n) - v(xdut.xchain.xinput.en)
let vce_ce2_p = v(xdut.xchain.xgain.mid_p) - v(xdut.xchain.xgain.emit_p)
let vce_ce2_n = v(xdut.xchain.xgain.mid_n) - v(xdut.xchain.xgain.emit_n)
let vce_cc2_p = v(xdut.col2_p) - v(xdut.xchain.xgain.mid_p)
let vce_cc2_n = v(xdut.col2_n) - v(xdut.xchain.xgain.mid_n)
let vce_ce3_p = v(xdut.xchain.xoutput.mid_p) - v(xdut.xchain.xoutput.emit_p)
let vce_ce3_n = v(xdut.xchain.xoutput.mid_n) - v(xdut.xchain.xoutput.emit_n)
let vce_cc3_p = v(xdut.col3_p) - v(xdut.xchain.xoutput.mid_p)
let vce_cc3_n = v(xdut.col3_n) - v(xdut.xchain.xoutput.mid_n)
let vce_ref   = v(xdut.xchain.xbias.refcol) - v(xdut.xchain.xbias.emit1)
let vce_ref2  = v(xdut.xchain.xbias.refcol) - v(xdut.xchain.xbias.emit2)
let vce_ref3  = v(xdut.xchain.xbias.refcol) - v(xdut.xchain.xbias.emit3)
let vce_ref4  = v(xdut.xchain.xbias.refcol) - v(xdut.xchain.xbias.emit4)

let peak_in  = max(vecmax(vce_in_p),  vecmax(vce_in_n))
let peak_ce2 = max(vecmax(vce_ce2_p), vecmax(vce_ce2_n))
let peak_cc2 = max(vecmax(vce_cc2_p), vecmax(vce_cc2_n))
let peak_ce3 = max(vecmax(vce_ce3_p), vecmax(vce_ce3_n))
let peak_cc3 = max(vecmax(vce_cc3_p), vecmax(vce_cc3_n))
let peak_ref12 = max(vecmax(vce_ref),  vecmax(vce_ref2))
let peak_ref34 = max(vecmax(vce_ref3), vecmax(vce_ref4))
let peak_ref = max(peak_ref12, peak_ref34)
let peak_all = max(max(peak_in, peak_ref), max(max(peak_ce2, peak_cc2), max(peak_ce3, peak_cc3)))

meas tran vce_in_on  avg vce_in_p  from=990n to=1015n
meas tran vce_ce2_on avg vce_ce2_p from=990n to=1015n
meas tran vce_cc2_on avg vce_cc2_p from=990n to=1015n
meas tran vce_ce3_on avg vce_ce3_p from=990n to=1015n
meas tran vce_cc3_on avg vce_cc3_p from=990n to=1015n
meas tran vce_ref_on avg vce_ref   from=990n to=1015n
meas tran casc2_on   avg v(xdut.xchain.casc2) from=990n to=1015n
meas tran casc3_on   avg v(xdut.xchain.casc3) from=990n to=1015n

* ------------------------------------------------------------------------------
* Series switches when on
* ------------------------------------------------------------------------------
let vds_feed = v(vcc1) - v(xdut.xchain.xinput.fed_sw)
meas tran vfeed avg vds_feed from=990n to=1015n
meas tran vemit1 avg v(xdut.xchain.xbias.sw1) from=990n to=1015n
meas tran vemit4 avg v(xdut.xchain.xbias.sw4) from=990n to=1015n
meas tran vlow2 avg v(xdut.xchain.xbias.low2) from=990n to=1015n
meas tran vlow3 avg v(xdut.xchain.xbias.low3) from=990n to=1015n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let wake1 = abs(iwake1 - iset1) / iset1 * 100
let wake2 = abs(iwake2 - iset2) / iset2 * 100
let wake3 = abs(iwake3 - iset3) / iset3 * 100
let settle_error = max(wake1, max(wake2, wake3))
let pd_current = max(ipd_start, ipd_end) * 1e6
let power_total = (pset + iref_t * viref) * 1e3

echo settle_error_pct = $&settle_error
echo pd_current_ua = $&pd_current
echo power_mw = $&power_total
echo vce_peak_v = $&peak_all

let t_settle_1 = (tlast1 - 20n) * 1e9
let t_settle_2 = (tlast2 - 20n) * 1e9
let t_settle_3 = (tlast3 - 20n) * 1e9
echo t_settle_ns_1 = $&t_settle_1
echo t_settle_ns_2 = $&t_settle_2
echo t_settle_ns_3 = $&t_settle_3

let ratio1 = iset1 / (6.0 * iref_t)
let ratio2 = iset2 / (6.0 * iref_t)
let ratio3 = iset3 / (7.5 * iref_t)
echo i_ratio_1 = $&ratio1
echo i_ratio_2 = $&ratio2
echo i_ratio_3 = $&ratio3

let stage1_ma = iset1 * 1e3
let stage2_ma = iset2 * 1e3
let stage3_ma = iset3 * 1e3
let bias_ma = isetb * 1e3
let pd_start_ua = ipd_start * 1e6
let pd_end_ua = ipd_end * 1e6
echo stage1_ma = $&stage1_ma
echo stage2_ma = $&stage2_ma
echo stage3_ma = $&stage3_ma
echo vccb_ma = $&bias_ma
echo pd_start_ua = $&pd_start_ua
echo pd_end_ua = $&pd_end_ua

let feed_mv = vfeed * 1e3
let emit_mv = max(vemit1, vemit4) * 1e3
let divider_mv = max(vlow2, vlow3) * 1e3
echo vds_feed_mv = $&feed_mv
echo vds_emitter_mv = $&emit_mv
echo vds_divider_mv = $&divider_mv

echo vce_input_v = $&vce_in_on
echo vce_gain_ce_v = $&vce_ce2_on
echo vce_gain_cascode_v = $&vce_cc2_on
echo vce_output_ce_v = $&vce_ce3_on
echo vce_output_cascode_v = $&vce_cc3_on
echo vce_reference_v = $&vce_ref_on
echo casc2_v = $&casc2_on
echo casc3_v = $&casc3_on
echo vce_peak_input_v = $&peak_in
echo vce_peak_gain_ce_v = $&peak_ce2
echo vce_peak_gain_cascode_v = $&peak_cc2
echo vce_peak_output_ce_v = $&peak_ce3
echo vce_peak_output_cascode_v = $&peak_cc3
echo vce_peak_reference_v = $&peak_ref

* ------------------------------------------------------------------------------
* Power-down pin edge cases
* ------------------------------------------------------------------------------
* A case window holds its 1 us of pd stimulus and the 200 ns after it, so the
* way out is judged with the case. Averages cover the 1 us alone. Both ramp
* directions run, because enable and power-down rest on different orderings of
* the inverter chain.

* largest VCE of any HBT at each time point
let vce_top = vce_in_p
foreach name vce_in_n vce_ce2_p vce_ce2_n vce_cc2_p vce_cc2_n vce_ce3_p vce_ce3_n vce_cc3_p vce_cc3_n
  let vce_top = (vce_top + $name + abs(vce_top - $name)) / 2
end
foreach name vce_ref vce_ref2 vce_ref3 vce_ref4
  let vce_top = (vce_top + $name + abs(vce_top - $name)) / 2
end

let iactive = iset1 + iset2 + iset3 + isetb
meas tran enable_imax max iall from=20n to=1020n

* pd level at which en crosses half the supply, on each ramp
let en_half = v(xdut.xchain.xbias.en) - v(vcc1) / 2
meas tran fall_threshold find v(pd) when en_half=0 cross=1 from=2420n to=3620n
meas tran rise_threshold find v(pd) when en_half=0 cross=1 from=3620n to=4820n

* half supply, ripple over its last 500 ns
meas tran mid_vce   max vce_top from=1220n to=2420n
meas tran mid_imax  max iall    from=1220n to=2420n
meas tran mid_iavg  avg iall    from=1220.1n to=2220.1n
meas tran mid_ihigh max iall    from=1700n to=2200n
meas tran mid_ilow  min iall    from=1700n to=2200n

* slow fall to enable
meas tran fall_vce  max vce_top from=2420n to=3620n
meas tran fall_imax max iall    from=2420n to=3620n
meas tran fall_iavg avg iall    from=2420n to=3420n

* slow rise to power-down
meas tran rise_vce  max vce_top from=3620n to=4820n
meas tran rise_imax max iall    from=3620n to=4820n
meas tran rise_iavg avg iall    from=3620n to=4620n

* state of the bias generator late in the mid-supply hold
meas tran mid_en        find v(xdut.xchain.xbias.en)     at=2200n
meas tran mid_pdf       find v(xdut.xchain.xbias.pdf)    at=2200n
meas tran mid_engate    find v(xdut.xchain.xbias.engate) at=2200n
meas tran mid_feed_gate find v(xdut.xchain.feed_gate)    at=2200n
meas tran mid_casc2     find v(xdut.xchain.casc2)        at=2200n
meas tran mid_tap1      find v(xdut.xchain.tap1)         at=2200n
meas tran mid_i1        find i1 at=2200n
meas tran mid_i2        find i2 at=2200n
meas tran mid_i3        find i3 at=2200n
meas tran mid_ib        find ib at=2200n

let active_ma = iactive * 1e3
let enable_ratio = enable_imax / iactive
echo active_current_ma = $&active_ma
echo enable_current_ratio = $&enable_ratio
echo pd_fall_threshold_v = $&fall_threshold
echo pd_rise_threshold_v = $&rise_threshold

let mid_imax_ma = mid_imax * 1e3
let mid_iavg_ma = mid_iavg * 1e3
let mid_ratio = mid_imax / iactive
let mid_ripple_ua = (mid_ihigh - mid_ilow) * 1e6
echo pd_mid_vce_peak_v = $&mid_vce
echo pd_mid_current_max_ma = $&mid_imax_ma
echo pd_mid_current_avg_ma = $&mid_iavg_ma
echo pd_mid_current_ratio = $&mid_ratio
echo pd_mid_ripple_ua = $&mid_ripple_ua

let fall_imax_ma = fall_imax * 1e3
let fall_iavg_ma = fall_iavg * 1e3
let fall_ratio = fall_imax / iactive
echo pd_fall_vce_peak_v = $&fall_vce
echo pd_fall_current_max_ma = $&fall_imax_ma
echo pd_fall_current_avg_ma = $&fall_iavg_ma
echo pd_fall_current_ratio = $&fall_ratio

let rise_imax_ma = rise_imax * 1e3
let rise_iavg_ma = rise_iavg * 1e3
let rise_ratio = rise_imax / iactive
echo pd_rise_vce_peak_v = $&rise_vce
echo pd_rise_current_max_ma = $&rise_imax_ma
echo pd_rise_current_avg_ma = $&rise_iavg_ma
echo pd_rise_current_ratio = $&rise_ratio

let mid_stage1_ma = mid_i1 * 1e3
let mid_stage2_ma = mid_i2 * 1e3
let mid_stage3_ma = mid_i3 * 1e3
let mid_vccb_ma = mid_ib * 1e3
echo pd_mid_stage1_ma = $&mid_stage1_ma
echo pd_mid_stage2_ma = $&mid_stage2_ma
echo pd_mid_stage3_ma = $&mid_stage3_ma
echo pd_mid_vccb_ma = $&mid_vccb_ma
echo pd_mid_en_v = $&mid_en
echo pd_mid_pdf_v = $&mid_pdf
echo pd_mid_engate_v = $&mid_engate
echo pd_mid_feed_gate_v = $&mid_feed_gate
echo pd_mid_casc2_v = $&mid_casc2
echo pd_mid_tap1_v = $&mid_tap1
.endc

.end
