channel start-up and power-down: bias reference and far-end output from zero supplies, then PD high for 5 us and released, gain setting 4

* AVDD, DVDD and VDDIO ramp from zero in 1 us; PD rises at 6 us and falls at 11 us
Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel
Vdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {vdd})
Vio vddio 0 pwl(0 0 1u {vddio})
Vss vss 0 0
Vpd pd 0 pwl(0 0 6u 0 6.01u {vdd} 11u {vdd} 11.01u 0)
Vin vin 0 0.45
Voff voff 0 0.4
Vg3 g3 0 0
Eg4 g4 0 dvdd 0 1
Vg5 g5 0 0

* VOCM follows AVDD, as its own supply would
Ecm vocm 0 avdd 0 0.5

* far-end load: the 100 ohm differential termination and 6 pF on each side
Rterm outp outn 100
Cp outp 0 6p
Cn outn 0 6p

* the bias reference is the drain current of the beta multiplier's diode, which tran keeps only when saved
.save all @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

* in a scratch run at tt the default tolerance moved the settled reference current by 0.3 %, a third of
* its 1 % band
.option reltol=1e-5
.options klu

.control
set noaskquit
tran 5n 20u 0 5n
let iref = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let output = v(outp) - v(outn)

* final values at the end of each window
meas tran iref_ramp find iref at=5.9u
meas tran out_ramp find output at=5.9u
meas tran iref_pd find iref at=19.9u
meas tran out_pd find output at=19.9u

* AVDD current late in the PD-high interval. At fs the undriven outputs are still charging towards AVDD
* through the off output stages here, so the figure there includes that charging current.
meas tran supply_pd avg i(Vdd) from=9u to=10.9u

* recovery: the last time that the reference current or the output leaves 1 % of its final value, after
* the end of the ramp and after the fall of PD; a signal that is still outside at the end of its window
* counts as 99 us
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
let recover_ramp_us = 1e6 * (max(t_iref_ramp, t_out_ramp) - 1u)
let recover_pd_us = 1e6 * (max(t_iref_pd, t_out_pd) - 11.01u)
if max(end_iref_ramp, end_out_ramp) > 0
  let recover_ramp_us = 99
end
if max(end_iref_pd, end_out_pd) > 0
  let recover_pd_us = 99
end
let recover_us = max(recover_ramp_us, recover_pd_us)

* a channel that never starts rests near zero, which its own 1 % band would pass, so a reference under
* 1 uA or an output under 20 mV at the end of either window counts as not recovered
if min(iref_ramp, iref_pd) < 1u
  let recover_us = 99
end
if min(abs(out_ramp), abs(out_pd)) < 0.02
  let recover_us = 99
end
let pd_current_ua = -1e6 * supply_pd
let iref_ua = 1e6 * iref_ramp
let out_mv = 1e3 * out_ramp
print recover_us recover_ramp_us recover_pd_us pd_current_ua iref_ua out_mv
.endc
.end
