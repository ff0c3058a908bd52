transconductor alone: input-referred noise from 10 kHz to 100 MHz at input level 0.4 V, from its ports

Xdut inp inn out ibias pd avdd vss lc_gm
Vdd avdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Ibias ibias 0 50u

* the output held at VOCM; its current is read noiselessly as a voltage across 1 ohm
Vout out 0 0.9
Hsense sense 0 Vout 1

* one source drives the difference, so that .noise refers the output to it
Vcm cm 0 0.4
Vd d 0 dc 0 ac 1
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5

* one level and ten points a decade: each noise point on the extracted cell takes seconds
.control
set noaskquit
ac dec 1 100k 100k
let gm_ms = -1e3 * real(i(vout))
set gm = "$&gm_ms"
noise v(sense) vd dec 10 10k 100meg
let gm_ms = $gm
let noise_uv = 1e9 * onoise_total / abs(gm_ms)

* both amplifiers' transconductors referred to the channel's input: one amplifier's noise over sqrt(2)
let channel_share_uv = noise_uv / sqrt(2)
print gm_ms noise_uv channel_share_uv
.endc
.end
