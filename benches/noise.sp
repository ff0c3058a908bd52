channel noise: far-end differential output noise from 10 kHz to 100 MHz over the gain at 100 kHz, each gain setting

Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vio vddio 0 {vddio}
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0
Vin vin 0 dc 0.4 ac 1
Voff voff 0 0.4
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Vg5 g5 0 0

* far-end load: the 100 ohm differential termination and 6 pF on each side
Rterm outp outn 100
Cp outp 0 6p
Cn outn 0 6p

* Start every operating point from the schematic's at VIN = VOFF: without it, each one of the drawn stages'
* extractions needs gmin stepping, which takes several times as long.
.include $ROOT/build/nodeset/lc_channel.spice

.control
set noaskquit
let high = @vdvdd[dc]
set high = "$&high"

foreach setting 3 4 5
  alter vg3 dc=0
  alter vg4 dc=0
  alter vg5 dc=0
  alter vg$setting dc=$high
  ac dec 1 100k 100k
  let low = mag(v(outp) - v(outn))
  set gain = "$&low"
  noise v(outp, outn) Vin dec 20 10k 100meg
  let output_uv = 1e6 * onoise_total
  let gain = $gain
  let noise_uv = output_uv / gain
  echo "gain setting $setting"
  print output_uv gain noise_uv
end
.endc
.end
