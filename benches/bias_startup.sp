bias start-up and power-down: lc_bias feeding lc_opamp from zero supplies, then PD high for 5 us and released

* AVDD, DVDD and VDDIO ramp from zero in 1 us; PD rises at 6 us and falls at 11 us
Vdd avdd 0 pwl(0 0 1u {vdd})
Vpd pd 0 pwl(0 0 6u 0 6.01u {vdd} 11u {vdd} 11.01u 0)

Xbias iopa iopb igma igmb pd avddb vss lc_bias
Vbias avdd avddb 0
Xop vocm inm out ib pd avdd vss lc_opamp
Vss vss 0 0

* the op amp's bias current and the bias cell's own supply current are read through zero-volt sources;
* the other outputs sink from AVDD alone
Vib ib iopa 0
Vopb avdd iopb 0
Vgma avdd igma 0
Vgmb avdd igmb 0

* VOCM and the transconductor's current at VOFF + 50 mV follow AVDD, as their own supplies would
Ecm vocm 0 avdd 0 0.5
Gin 0 inm avdd 0 30.56u
XRf out inm vss sky130_fd_pr__res_high_po_1p41 L=14.5 mult=1
XCf inm out sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 MF=1
Rbt out far 50
Rterm far vocm 50
Cfar far 0 6p

* the 1 % bands are judged on a 10 uA current, which the default tolerance blurs by about 3 %
.option reltol=1e-5

.control
set noaskquit

* recovery: the last time that the op amp's bias current or its output leaves 1 % of its final value,
* after the end of the ramp (final at 5.9 us) and after the fall of PD (final at 19.9 us); a signal that
* is still outside at the end of its window counts as 99 us
foreach startup 1 0
  if $startup = 0
    alter @m.xbias.xmsu3.msky130_fd_pr__nfet_01v8[m]=1e-9
  end
  tran 5n 20u 0 5n
  let iref = i(Vib)
  let output = v(out)
  if $startup = 1
    meas tran iref_ramp find iref at=5.9u
    meas tran out_ramp find output at=5.9u
    meas tran iref_pd find iref at=19.9u
    meas tran out_pd find output at=19.9u
    meas tran supply_pd avg i(Vdd) from=9u to=10.9u
    meas tran bias_supply find i(Vbias) at=5.9u
    let bias_ua = 1e6 * bias_supply
    set bias_ua = "$&bias_ua"
    let pd_current_ua = -1e6 * supply_pd
    set iref_ramp = "$&iref_ramp"
    set out_ramp = "$&out_ramp"
    set pd_current_ua = "$&pd_current_ua"
  else
    let iref_ramp = $iref_ramp
    let out_ramp = $out_ramp
    let iref_pd = $iref_ramp
    let out_pd = $out_ramp
  end
  let error_iref_ramp = abs(iref - iref_ramp) - 0.01 * abs(iref_ramp)
  let error_out_ramp = abs(output - out_ramp) - 0.01 * abs(out_ramp)
  let error_iref_pd = abs(iref - iref_pd) - 0.01 * abs(iref_pd)
  let error_out_pd = abs(output - out_pd) - 0.01 * abs(out_pd)
  let t_iref_ramp = 1u
  let t_out_ramp = 1u
  let t_iref_pd = 11.01u
  let t_out_pd = 11.01u
  meas tran t_iref_ramp when error_iref_ramp=0 cross=last from=1u to=5.9u
  meas tran t_out_ramp when error_out_ramp=0 cross=last from=1u to=5.9u
  meas tran t_iref_pd when error_iref_pd=0 cross=last from=11.01u to=19.9u
  meas tran t_out_pd when error_out_pd=0 cross=last from=11.01u to=19.9u
  meas tran end_iref_ramp find error_iref_ramp at=5.85u
  meas tran end_out_ramp find error_out_ramp at=5.85u
  meas tran end_iref_pd find error_iref_pd at=19.85u
  meas tran end_out_pd find error_out_pd at=19.85u
  let ramp = 1e6 * (max(t_iref_ramp, t_out_ramp) - 1u)
  let release = 1e6 * (max(t_iref_pd, t_out_pd) - 11.01u)
  if max(end_iref_ramp, end_out_ramp) > 0
    let ramp = 99
  end
  if max(end_iref_pd, end_out_pd) > 0
    let release = 99
  end
  let recover = max(ramp, release)
  set recover_$startup = "$&recover"
  set ramp_$startup = "$&ramp"
  set release_$startup = "$&release"
end
let recover_us = $recover_1
let recover_ramp_us = $ramp_1
let recover_pd_us = $release_1
let recover_us_without_startup = $recover_0
let pd_current_ua = $pd_current_ua
let iref_ua = 1e6 * $iref_ramp
let bias_ua = $bias_ua
print recover_us recover_ramp_us recover_pd_us recover_us_without_startup pd_current_ua iref_ua bias_ua
.endc
.end
