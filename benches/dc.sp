channel dc: quiescent supply current, linearity over 100 mVpp and far-end common mode, at input levels 0.3, 0.4 and 0.5 V

Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vio vddio 0 {vddio}
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0
Vin vin 0 dc 0.4 pwl(0 0.35 1u 0.35 21u 0.45)
Voff voff 0 0.4
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Vg5 g5 0 0

* far-end load: the 100 ohm differential termination
Rterm outp outn 100

* Start every operating point from the schematic's at VIN = VOFF: without it, each one of the drawn stages'
* extractions needs gmin stepping, which takes several times as long.
.include $ROOT/build/nodeset/lc_channel.spice
.options klu

.control
set noaskquit

* quiescent current of AVDD and VDDIO with VIN = VOFF at the rest level
op
let supply_ma = -1e3 * (i(Vdd) + i(Vio))
let high = v(dvdd)
let common = v(vocm)
set high = "$&high"
set vocm = "$&common"
print supply_ma

* VIN ramps over VOFF +/- 50 mV in 20 us, some ten thousand times the channel's time constant, and 101
* points are read from the ramp; the channel's small lag only offsets the line. ngspice's dc sweep needs gmin
* stepping at every point of this circuit and took over a second a point.
foreach level 0.3 0.4 0.5
  alter voff dc=$level
  let lower = $level - 0.05
  let upper = $level + 0.05
  set lower = "$&lower"
  set upper = "$&upper"
  alter @vin[pwl] = [ 0 $lower 1u $lower 21u $upper ]
  echo "input level $level V"
  foreach setting 3 4 5
    alter vg3 dc=0
    alter vg4 dc=0
    alter vg5 dc=0
    alter vg$setting dc=$high
    tran 0.2u 21u 0 50n
    linearize v(vin) v(outp) v(outn)
    let x = v(vin)[5,105]
    let y = v(outp)[5,105] - v(outn)[5,105]
    let mx = mean(x)
    let my = mean(y)
    let slope = mean((x - mx) * (y - my)) / mean((x - mx) * (x - mx))
    let fit = my + slope * (x - mx)
    let linearity_pct = 100 * vecmax(abs(y - fit)) / (vecmax(y) - vecmin(y))
    let common = (v(outp)[55] + v(outn)[55]) / 2
    let ocm_error_mv = 1e3 * (common - $vocm)
    print linearity_pct ocm_error_mv
  end
end
.endc
.end
