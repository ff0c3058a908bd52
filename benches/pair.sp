degenerated pair lc_pair: transconductance with 500 uA in each follower

Xdut ga gb sa sb da db avdd lc_pair
Vdd avdd 0 {vdd}
Isa avdd sa 500u
Isb avdd sb 500u
Vga ga 0 dc 0.4 ac 0.5
Vgb gb 0 dc 0.4 ac 0.5 180
Vda da 0 0.2
Vdb db 0 0.2

.control
ac lin 1 1k 1k
let gm_ms = 1000 * mag(i(Vda) - i(Vdb))
print gm_ms
.endc
.end
