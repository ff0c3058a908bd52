op amp step: two lc_opamp in the channel's transresistance configuration, both edges and loop gain

* the transconductor's output currents, 1.1 mS times a 100 mV step, 50 % points at 5 ns and 45 ns
* at the operating point Ia draws 55 uA out of na, so OUT sits R_F times that above the inverting input
Ia 0 na pulse(-55u 55u 4.75n 0.5n 0.5n 39.5n 400n)
Ib 0 nb pulse(55u -55u 4.75n 0.5n 0.5n 39.5n 400n)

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

* loop probes between each feedback node and its inverting input, off in the transient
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

* the reference tolerance must sit well under the 0.1 % band of a 0.4 V step
.option reltol=1e-5

* KLU solves the extracted op amps many times faster than the default sparse solver
.options klu

* the schematic's operating point as the starting point, so that the extraction's needs no gmin stepping
.include $ROOT/build/nodeset/lc_opamp.spice

.control
set noaskquit

* every read below is a port, a net or an element of this bench, so that the bench also runs on the
* extracted op amp
op
let rf_kohm = 1e-3 * (v(oa) - v(na)) / 55e-6
let cf_ff = 1e15 * @c.xca.c1[capacitance]
let rf_cf_ns = rf_kohm * cf_ff * 1e-3
print rf_kohm cf_ff rf_cf_ns

* settling of the far-end differential output to 0.1 % of its step on both edges. The 0.2 ns maximum step
* binds only where the output rests: the pulse corners are breakpoints, and with reltol at 1e-5 the
* truncation-error control holds the steps near 0.1 ns while the output settles. An edge that is still
* outside the band 1 ns before the end of its 40 ns window counts as the whole window.
tran 20p 85n 0 0.2n
let vd = v(fa) - v(fb)
meas tran v_high find vd at=44.7n
meas tran v_low find vd at=84.9n
let band = 1e-3 * abs(v_high - v_low)
let error_rise = abs(vd - v_high) - band
let error_fall = abs(vd - v_low) - band
let t_rise = 5n
let t_fall = 45n
meas tran t_rise when error_rise=0 cross=last from=5n to=44.7n
meas tran t_fall when error_fall=0 cross=last from=45n to=84.9n
meas tran end_rise find error_rise at=43.7n
meas tran end_fall find error_fall at=83.9n
let settling_rise_ns = 1e9 * (t_rise - 5n)
let settling_fall_ns = 1e9 * (t_fall - 45n)
if end_rise > 0
  let settling_rise_ns = 40
end
if end_fall > 0
  let settling_fall_ns = 40
end
let settling_ns = max(settling_rise_ns, settling_fall_ns)
print settling_ns settling_rise_ns settling_fall_ns

* loop gain by double injection at both inverting inputs, in antiphase for the differential mode and in
* phase for the common mode; with the probes in series, Tv and Ti combine to the exact return ratio
foreach phase 180 0
  alter @vxa[acmag]=1
  alter @vxb[acmag]=1
  alter @vxb[acphase]=$phase
  alter @ixa[acmag]=0
  alter @ixb[acmag]=0
  ac dec 25 10k 10g
  set voltage_plot = $curplot
  let tv = -v(na)/v(ia)
  alter @vxa[acmag]=0
  alter @vxb[acmag]=0
  alter @ixa[acmag]=1
  alter @ixb[acmag]=1
  alter @ixb[acphase]=$phase
  ac dec 25 10k 10g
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
