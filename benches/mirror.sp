mirror ratio of lc_mirror_1to10 at 100 uA in

Xdut in out vss lc_mirror_1to10
Vss vss 0 0
Vdd vdd 0 {vdd}
Iin vdd in 100u

* the output is held at the input's voltage so that both sides see the same drain voltage
Eout held 0 in 0 1
Vout held out 0

.control
op
let ratio = i(Vout) / 100e-6
print ratio
.endc
.end
