bias start-up and power-down: lc_bias feeding lc_opamp from zero supply, then PD high for 5 us and released

* AVDD ramps from zero in 1 us; PD rises at 3 us and falls at 8 us
Vdd avdd 0 pwl(0 0 1u {vdd})
Vpd pd 0 pwl(0 0 3u 0 3.01u {vdd} 8u {vdd} 8.01u 0)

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

* every read is a net or a source of this bench, so that the bench also runs on the extracted cells.
* The supply and PD corners are breakpoints, and the fast part of each recovery is taken in steps near
* 0.2 ns. The 10 ns maximum step sets the resolution of the slow tail, about a tenth of the recovery.
tran 5n 10u 0 10n
let iref = i(Vib)
let output = v(out)

* final values at the end of each window
meas tran iref_ramp find iref at=2.9u
meas tran out_ramp find output at=2.9u
meas tran iref_pd find iref at=9.9u
meas tran out_pd find output at=9.9u
meas tran bias_supply find i(Vbias) at=2.9u

* AVDD current over the last 1.9 us of the PD-high interval
meas tran supply_pd avg i(Vdd) from=6u to=7.9u

* recovery: the last time that the op amp's bias current or its output leaves 1 % of its final value,
* after the end of the ramp and after the fall of PD; a signal that is still outside 50 ns before the end
* of its window counts as 99 us
let error_iref_ramp = abs(iref - iref_ramp) - 0.01 * abs(iref_ramp)
let error_out_ramp = abs(output - out_ramp) - 0.01 * abs(out_ramp)
let error_iref_pd = abs(iref - iref_pd) - 0.01 * abs(iref_pd)
let error_out_pd = abs(output - out_pd) - 0.01 * abs(out_pd)
let t_iref_ramp = 1u
let t_out_ramp = 1u
let t_iref_pd = 8.01u
let t_out_pd = 8.01u
meas tran t_iref_ramp when error_iref_ramp=0 cross=last from=1u to=2.9u
meas tran t_out_ramp when error_out_ramp=0 cross=last from=1u to=2.9u
meas tran t_iref_pd when error_iref_pd=0 cross=last from=8.01u to=9.9u
meas tran t_out_pd when error_out_pd=0 cross=last from=8.01u to=9.9u
meas tran end_iref_ramp find error_iref_ramp at=2.85u
meas tran end_out_ramp find error_out_ramp at=2.85u
meas tran end_iref_pd find error_iref_pd at=9.85u
meas tran end_out_pd find error_out_pd at=9.85u
let recover_ramp_us = 1e6 * (max(t_iref_ramp, t_out_ramp) - 1u)
let recover_pd_us = 1e6 * (max(t_iref_pd, t_out_pd) - 8.01u)
if max(end_iref_ramp, end_out_ramp) > 0
  let recover_ramp_us = 99
end
if max(end_iref_pd, end_out_pd) > 0
  let recover_pd_us = 99
end
let recover_us = max(recover_ramp_us, recover_pd_us)

* an op amp that never starts rests near zero, which its own 1 % band would pass, so a bias current under
* 1 uA or an output under 20 mV at the end of either window counts as not recovered
if min(iref_ramp, iref_pd) < 1u
  let recover_us = 99
end
if min(abs(out_ramp), abs(out_pd)) < 0.02
  let recover_us = 99
end
let pd_current_ua = -1e6 * supply_pd
let iref_ua = 1e6 * iref_ramp
let bias_ua = 1e6 * bias_supply
print recover_us recover_ramp_us recover_pd_us pd_current_ua iref_ua bias_ua
.endc
.end
