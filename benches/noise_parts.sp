channel noise by part: the noise bench at gain setting 4 with the noise of each device, for signoff sim --schematic only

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
Rterm outp outn 100
Cp outp 0 6p
Cn outn 0 6p

* the last argument of the noise command keeps each device's integrated noise; benches/noise_parts.py
* groups them by part of the channel
.control
set noaskquit
ac dec 1 100k 100k
let low = mag(v(outp) - v(outn))
set gain = "$&low"
noise v(outp, outn) Vin dec 20 10k 100meg 1
let gain = $gain
let noise_uv = 1e6 * onoise_total / gain
print gain noise_uv
print all > noise_parts.txt
.endc
.end
