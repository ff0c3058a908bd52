channel psrr: AVDD rejection at 1 MHz at gain setting 4, referred to the input, at input levels 0.3, 0.4 and 0.5 V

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

* The rejection is a small residual of the two halves' responses: at the default tolerance two operating
* points that both converge can differ by 0.1 dB in it.
.option reltol=1e-5

.control
set noaskquit
foreach level 0.3 0.4 0.5
  alter vin dc=$level
  alter voff dc=$level
  echo "input level $level V"
  ac dec 1 1meg 1meg
  let signal = mag(v(outp) - v(outn))
  set gain_1mhz = "$&signal"
  alter vin ac=0
  alter vdd ac=1
  ac dec 1 1meg 1meg
  let supply = mag(v(outp) - v(outn))
  let psrr_db = 20 * log10($gain_1mhz / supply)
  print psrr_db
  alter vdd ac=0
  alter vin ac=1
end
.endc
.end
