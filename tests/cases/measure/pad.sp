* Rodex measure case, 6 dB pad and balun
* ----------------------------------------------------------------------------
* pad.sp: matched pi pad into an ideal balun
* ----------------------------------------------------------------------------

* source, noiseless so that inoise is the pad's own
Vs   src  0    dc 0 ac 1 sin(0 0.02 24e9)
Rs   src  rfin 50 noisy=0

* pi pad, voltage ratio 2 in 50 ohm
Ra   rfin 0    150
Rb   rfin mid  37.5
Rc   mid  0    150

* ideal balun, 50 ohm to 100 ohm differential, built from controlled sources
Ep   outp_drive 0 mid 0  0.70710678
Vp   outp_drive outp 0
Fp   mid 0 Vp 0.70710678
En   outn_drive 0 mid 0 -0.70710678
Vn   outn_drive outn 0
Fn   mid 0 Vn -0.70710678

* load, noiseless
Rl   outp outn 100 noisy=0

.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Vs lin 5 22e9 26e9
setplot noise1
wrdata pad_noise.txt inoise_spectrum
tran 0.5p 0.6n 0.18n 1.5p
wrdata pad_tone.txt v(src) v(outp)-v(outn)
.endc
.end
