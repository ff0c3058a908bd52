resistance of lc_res_array between A and B

Xdut a b vss lc_res_array
Vss vss 0 0
Va a 0 0.25
Vb b 0 0

.control
op
let r_ohm = 0.25 / abs(i(Va))
print r_ohm
.endc
.end
