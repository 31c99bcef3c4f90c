* Rodex one-device sweep of npn13G2
* ------------------------------------------------------------------------------
* device.sp  fT and noise parameters at 24 GHz against collector current
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Device under test, Nx=1 at VCE 1 V
* ------------------------------------------------------------------------------
* The emitter current is forced and the collector follows the emitter, so
* VCE stays at 1 V whatever VBE the current needs.
.param ie=0.25m
XQ   col base emit 0 npn13G2 Nx=1
Ie   emit 0 dc {ie}
Ce   emit 0 1
Lb   base 0 1u
Ecol colref 0 emit 0 1
Vce  cdc colref 1
* the supply is unused, the device sits at VCE 1 V
Vdd  vdd 0 {vdd}
Lc   cdc col 1u

* ------------------------------------------------------------------------------
* Source admittance and load
* ------------------------------------------------------------------------------
* A noiseless Norton source drives the base, so the input-referred noise
* current over 4 k T0 Gs is F - 1 at that source admittance. L0 cancels the
* first 50 mS of Cs at 24 GHz, so Cs sets Bs from -50 mS upward.
.param gs=20m bs=0 w0={6.283185307*24e9} b0=50m
Is   0 src dc 0 ac 1
Rs   src 0 {1/gs} noisy=0
Cs   src 0 {(bs+b0)/w0}
L0   src 0 {1/(b0*w0)}
Cb   src bin 1
Vb   bin base 0
Cl   col load 1
Vout load lo 0
Rl   lo 0 1 noisy=0

.control
set num_threads=1

* h21 into the 1 ohm load, then the noise at twelve source admittances
foreach current 0.05m 0.1m 0.15m 0.25m 0.4m 0.6m 1m 1.5m 2m 2.5m 3m 4m 5m
  alterparam ie = $current
  reset
  op
  let ic_ma = -i(vce)*1e3
  set collector = "$&ic_ma"
  ac lin 1 20e9 20e9
  let ft_ghz = 20*abs(i(vout)/i(vb))
  echo "device ie $current ic_ma $collector ft_ghz $&ft_ghz"
  destroy all
  foreach conductance 5m 10m 20m 40m
    foreach susceptance -20m 0 20m
      alterparam gs = $conductance
      alterparam bs = $susceptance
      reset
      noise v(lo) Is lin 1 24e9 24e9
      echo "noise ie $current gs $conductance bs $susceptance inoise $&inoise_spectrum"
      destroy all
    end
  end
end
.endc
.end
