channel ac: far-end differential gain at each gain setting, at input levels 0.3, 0.4 and 0.5 V

Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel
Vdd avdd 0 dc {vdd} ac 0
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
.options klu

.control
set noaskquit
let high = @vdvdd[dc]
set high = "$&high"

foreach level 0.3 0.4 0.5
  alter vin dc=$level
  alter voff dc=$level
  echo "input level $level V"

  * signal gain at 100 kHz, one setting at a time; each figure is kept as a string, because a vector lives
  * only in the plot of its own analysis
  foreach setting 3 4 5
    alter vg3 dc=0
    alter vg4 dc=0
    alter vg5 dc=0
    alter vg$setting dc=$high
    ac dec 1 100k 100k
    let low = mag(v(outp) - v(outn))
    set gain_$setting = "$&low"
  end
  let gain_3 = $gain_3
  let gain_4 = $gain_4
  let gain_5 = $gain_5
  print gain_3 gain_4 gain_5
end
.endc
.end
