op amp split compensation: the step of two lc_opamp, intact and with each split capacitor made negligible in turn

* the transconductor's output currents, 1.1 mS times a 100 mV step, 50 % points at 20 ns and 120 ns
* at the operating point Ia draws 55 uA out of na, so OUT sits R_F times that above the inverting input
Ia 0 na pulse(-55u 55u 19.75n 0.5n 0.5n 99.5n 400n)
Ib 0 nb pulse(55u -55u 19.75n 0.5n 0.5n 99.5n 400n)

Xa vocm na oa iba pd avdd vss lc_opamp
Xb vocm nb ob ibb pd avdd vss lc_opamp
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

.control
set noaskquit

* settling of the far-end differential output to 0.1 % of its step on both edges, intact and with each
* split capacitor of both op amps made negligible. The alters reach into the op amps, so this bench runs
* on schematics only. Each edge keeps its 98 ns window because the op amp without Xcc2 rings through all
* of it, and an edge that is still outside the band 1 ns before the end of its window counts as 98 ns.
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
  tran 20p 220n 0 50p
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
  meas tran end_rise find error_rise at=117n
  meas tran end_fall find error_fall at=217n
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
end
let settling_ns = $settle_0
let settling_ns_without_c1 = $settle_1
let settling_ns_without_c2 = $settle_2
print settling_ns settling_ns_without_c1 settling_ns_without_c2
.endc
.end
