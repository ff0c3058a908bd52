bias start-up removed: lc_bias feeding lc_opamp from zero supply with the start-up injector made negligible

* AVDD ramps from zero in 1 us; PD rises at 6 us and falls at 11 us
Vdd avdd 0 pwl(0 0 1u {vdd})
Vpd pd 0 pwl(0 0 6u 0 6.01u {vdd} 11u {vdd} 11.01u 0)

Xbias iopa iopb igma igmb pd avdd vss lc_bias
Xop vocm inm out ib pd avdd vss lc_opamp
Vss vss 0 0

* the op amp's bias current is read through a zero-volt source; the other outputs sink from AVDD alone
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

* The intact run gives the final values, and the run with MSU3 multiplied by 1e-9 is judged against them,
* because a loop resting at zero current would pass its own 1 % band. The alter reaches into lc_bias, so
* this bench runs on schematics only. Its windows are the full 5 us after the ramp and 9 us after the
* fall of PD, so that a loop that starts late through leakage shows a finite recovery and not 99.
tran 5n 20u 0 5n
meas tran iref_ramp find i(Vib) at=5.9u
meas tran out_ramp find v(out) at=5.9u
set iref_ramp = "$&iref_ramp"
set out_ramp = "$&out_ramp"

alter @m.xbias.xmsu3.msky130_fd_pr__nfet_01v8[m]=1e-9
tran 5n 20u 0 5n
let iref = i(Vib)
let output = v(out)
let iref_final = $iref_ramp
let out_final = $out_ramp

* recovery: the last time that the op amp's bias current or its output leaves 1 % of the intact run's final
* value, after the end of the ramp and after the fall of PD; a signal that is still outside 50 ns before
* the end of its window counts as 99 us
let error_iref = abs(iref - iref_final) - 0.01 * abs(iref_final)
let error_out = abs(output - out_final) - 0.01 * abs(out_final)
let t_iref_ramp = 1u
let t_out_ramp = 1u
let t_iref_pd = 11.01u
let t_out_pd = 11.01u
meas tran t_iref_ramp when error_iref=0 cross=last from=1u to=5.9u
meas tran t_out_ramp when error_out=0 cross=last from=1u to=5.9u
meas tran t_iref_pd when error_iref=0 cross=last from=11.01u to=19.9u
meas tran t_out_pd when error_out=0 cross=last from=11.01u to=19.9u
meas tran end_iref_ramp find error_iref at=5.85u
meas tran end_out_ramp find error_out at=5.85u
meas tran end_iref_pd find error_iref at=19.85u
meas tran end_out_pd find error_out at=19.85u
let ramp = 1e6 * (max(t_iref_ramp, t_out_ramp) - 1u)
let release = 1e6 * (max(t_iref_pd, t_out_pd) - 11.01u)
if max(end_iref_ramp, end_out_ramp) > 0
  let ramp = 99
end
if max(end_iref_pd, end_out_pd) > 0
  let release = 99
end
let recover_us_without_startup = max(ramp, release)
print recover_us_without_startup
.endc
.end
