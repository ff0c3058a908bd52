channel settle: 0.1 % settling of the far-end differential output after a 100 mV input step, both edges, each gain setting

* VIN steps from VOFF - 50 mV to VOFF + 50 mV and back with 0.5 ns edges, 50 % points at 5 ns and 45 ns
Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vio vddio 0 {vddio}
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0
Vin vin 0 dc 0.35 pwl(0 0.35 4.75n 0.35 5.25n 0.45 44.75n 0.45 45.25n 0.35)
Voff voff 0 0.4
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Vg5 g5 0 0

* far-end load: the 100 ohm differential termination and 6 pF on each side
Rterm outp outn 100
Cp outp 0 6p
Cn outn 0 6p

* the 0.1 % band of a 0.4 V output step is 0.4 mV, which the default tolerance would blur
.option reltol=1e-5

* Start every operating point from the schematic's at VIN = VOFF: without it, each one of the drawn stages'
* extractions needs gmin stepping, which takes several times as long.
.include $ROOT/build/nodeset/lc_channel.spice
.options klu

.control
set noaskquit
let logic_high = @vdvdd[dc]
set logic_high = "$&logic_high"

foreach setting 3 4 5
  alter vg3 dc=0
  alter vg4 dc=0
  alter vg5 dc=0
  alter vg$setting dc=$logic_high
  echo "gain setting $setting"

  * final values from operating points at both input levels
  alter vin dc=0.35
  op
  let low = v(outp) - v(outn)
  set low = "$&low"
  alter vin dc=0.45
  op
  let high = v(outp) - v(outn)
  set high = "$&high"

  * a run that has not settled by the end of its 40 ns window counts as the whole window; the rising
  * edge's window ends before the falling input edge starts at 44.75 ns
  tran 20p 85n 0 50p
  let vd = v(outp) - v(outn)
  let v_high = $high
  let v_low = $low
  let band = 1e-3 * abs(v_high - v_low)
  let error_rise = abs(vd - v_high) - band
  let error_fall = abs(vd - v_low) - band
  let t_rise = 5n
  let t_fall = 45n
  meas tran t_rise when error_rise=0 cross=last from=5n to=44.7n
  meas tran t_fall when error_fall=0 cross=last from=45n to=85n
  meas tran end_rise find error_rise at=44.7n
  meas tran end_fall find error_fall at=84.9n
  let settling_rise_ns = 1e9 * (t_rise - 5n)
  let settling_fall_ns = 1e9 * (t_fall - 45n)
  if end_rise > 0
    let settling_rise_ns = 40
  end
  if end_fall > 0
    let settling_fall_ns = 40
  end
  let settling_ns = max(settling_rise_ns, settling_fall_ns)
  let step_mv = 1e3 * (v_high - v_low)
  print settling_ns settling_rise_ns settling_fall_ns step_mv
end
.endc
.end
