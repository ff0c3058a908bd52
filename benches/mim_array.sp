capacitance of the two ratioed capacitors of lc_mim_array at 1 MHz

Xdut ta tb bot vss lc_mim_array
Vss vss 0 0
Vbot bot 0 0
Vta ta 0 dc 0 ac 1
Vtb tb 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let ca_ff = 1e15 * mag(i(Vta)) / (2 * pi * 1e6)
let cb_ff = 1e15 * mag(i(Vtb)) / (2 * pi * 1e6)
let ratio = cb_ff / ca_ff
print ca_ff cb_ff ratio
.endc
.end
