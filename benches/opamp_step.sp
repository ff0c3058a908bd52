op amp step: two lc_opamp in the channel's transresistance configuration, both edges, each split capacitor removed in turn

* the transconductor's output currents, 1.1 mS times a 100 mV step, 50 % points at 20 ns and 120 ns
* at the operating point Ia draws 55 uA out of na, so OUT sits R_F times that above the inverting input
Ia 0 na pulse(-55u 55u 19.75n 0.5n 0.5n 99.5n 400n)
Ib 0 nb pulse(55u -55u 19.75n 0.5n 0.5n 99.5n 400n)

Xa vocm ia oa iba pd avdd vss lc_opamp
Xb vocm ib ob ibb pd avdd vss lc_opamp
Vdd avdd 0 {vdd}
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0
Iba iba 0 10u
Ibb ibb 0 10u

* R_F at the gain-4 tap with C_F across it
XRa oa na vss sky130_fd_pr__res_high_po_1p41 L=14.5 mult=1
XCa na oa sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 MF=1
XRb ob nb vss sky130_fd_pr__res_high_po_1p41 L=14.5 mult=1
XCb nb ob sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 MF=1

* loop probes between each feedback node and its inverting input, off in the transients
Vxa ia na dc 0 ac 0
Vxb ib nb dc 0 ac 0
Ixa 0 ia dc 0 ac 0
Ixb 0 ib dc 0 ac 0

* back-termination of ten segments in parallel, as lc_res_array draws it, far-end termination and ADC load
.subckt back_termination a b sub
XR1 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR2 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR3 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR4 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR5 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR6 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR7 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR8 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR9 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR10 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
.ends back_termination
XTa oa fa vss back_termination
XTb ob fb vss back_termination
Rterm fa fb 100
Cfa fa 0 6p
Cfb fb 0 6p

* a third op amp as a follower into the same load, for the quiescent current and the input-referred noise
Xf vin of of ibf pd avddf vss lc_opamp
Vddf avddf 0 {vdd}
Vin vin 0 dc 0.9 ac 1
Ibf ibf 0 10u
XTf of ff vss back_termination
Rf ff vocm 50
Cff ff 0 6p

* the reference tolerance must sit well under the 0.1 % band of a 0.4 V step
.option reltol=1e-5

.control
set noaskquit

op
let iq_ma = -1e3 * i(Vddf)
let rf_kohm = 1e-3 * (v(oa) - v(na)) / 55e-6
let cf_ff = 1e15 * @c.xca.c1[capacitance]
let rf_cf_ns = rf_kohm * cf_ff * 1e-3
print iq_ma rf_kohm cf_ff rf_cf_ns

noise v(of) Vin lin 1 1meg 1meg
let noise_nv_1mhz = 1e9 * inoise_spectrum
print noise_nv_1mhz

* settling of the far-end differential output to 0.1 % of its step on both edges, intact and with each
* split capacitor of both op amps made negligible; a run that has not settled by the end of its window
* counts as the whole window
let cc1_intact = @c.xa.xcc1.c1[capacitance]
let cc2_intact = @c.xa.xcc2.c1[capacitance]
set cc1_intact = "$&cc1_intact"
set cc2_intact = "$&cc2_intact"
foreach removed 0 1 2
  if $removed = 1
    alter @c.xa.xcc1.c1[capacitance]=1e-18
    alter @c.xb.xcc1.c1[capacitance]=1e-18
  end
  if $removed = 2
    alter @c.xa.xcc1.c1[capacitance]=$cc1_intact
    alter @c.xb.xcc1.c1[capacitance]=$cc1_intact
    alter @c.xa.xcc2.c1[capacitance]=1e-18
    alter @c.xb.xcc2.c1[capacitance]=1e-18
  end
  tran 20p 230n 0 50p
  let vd = v(fa) - v(fb)
  meas tran v_high find vd at=118n
  meas tran v_low find vd at=218n
  let band = 1e-3 * abs(v_high - v_low)
  let error_rise = abs(vd - v_high) - band
  let error_fall = abs(vd - v_low) - band
  let t_rise = 118n
  let t_fall = 218n
  meas tran t_rise when error_rise=0 cross=last from=20n to=118n
  meas tran t_fall when error_fall=0 cross=last from=120n to=218n
  meas tran end_rise find error_rise at=118n
  meas tran end_fall find error_fall at=218n
  let settle_rise = 1e9 * (t_rise - 20n)
  let settle_fall = 1e9 * (t_fall - 120n)
  if end_rise > 0
    let settle_rise = 98
  end
  if end_fall > 0
    let settle_fall = 98
  end
  let settle = max(settle_rise, settle_fall)
  set settle_$removed = "$&settle"
  set rise_$removed = "$&settle_rise"
  set fall_$removed = "$&settle_fall"
end
alter @c.xa.xcc2.c1[capacitance]=$cc2_intact
alter @c.xb.xcc2.c1[capacitance]=$cc2_intact
let settling_ns = $settle_0
let settling_rise_ns = $rise_0
let settling_fall_ns = $fall_0
let settling_ns_without_c1 = $settle_1
let settling_ns_without_c2 = $settle_2
print settling_ns settling_rise_ns settling_fall_ns settling_ns_without_c1 settling_ns_without_c2

* loop gain by double injection at both inverting inputs, in antiphase for the differential mode and in
* phase for the common mode; with the probes in series, Tv and Ti combine to the exact return ratio
foreach phase 180 0
  alter @vxa[acmag]=1
  alter @vxb[acmag]=1
  alter @vxb[acphase]=$phase
  alter @ixa[acmag]=0
  alter @ixb[acmag]=0
  ac dec 50 10k 10g
  set voltage_plot = $curplot
  let tv = -v(na)/v(ia)
  alter @vxa[acmag]=0
  alter @vxb[acmag]=0
  alter @ixa[acmag]=1
  alter @ixb[acmag]=1
  alter @ixb[acphase]=$phase
  ac dec 50 10k 10g
  let ti = i(vxa)/(1 - i(vxa))
  let tloop = ({$voltage_plot}.tv * ti - 1)/({$voltage_plot}.tv + ti + 2)
  let tloop_db = db(tloop)
  let tloop_deg = 180/pi*cph(tloop)
  meas ac ugf when tloop_db=0 fall=1
  meas ac phase_at_ugf find tloop_deg at=ugf
  meas ac low_db find tloop_db at=10k
  let margin = 180 + phase_at_ugf
  set margin_$phase = "$&margin"
  set ugf_$phase = "$&ugf"
  set low_$phase = "$&low_db"
  alter @ixa[acmag]=0
  alter @ixb[acmag]=0
end
let pm_dm = $margin_180
let pm_cm = $margin_0
let phase_margin_deg = min(pm_dm, pm_cm)
let ugf_mhz = 1e-6 * $ugf_180
let ugf_cm_mhz = 1e-6 * $ugf_0
let dc_gain_db = $low_180
print phase_margin_deg pm_dm pm_cm ugf_mhz ugf_cm_mhz dc_gain_db
.endc
.end
