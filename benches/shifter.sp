level shifter: both edges of A into the gate load of the sink's VDDIO switch

Xdut a y yb dvdd vddio vss lc_level_shifter
Vdvdd dvdd 0 {vdd}
Vvddio vddio 0 {vddio}
Vss vss 0 0

* about the gate of the sink's VDDIO switch, W = 100 um and L = 0.5 um, on each output
Cy y 0 200f
Cyb yb 0 200f

* A rises at 20 ns and falls at 80.2 ns; the 50 % points are at 20.1 ns and 80.3 ns
Va a 0 pulse(0 {vdd} 20n 0.2n 0.2n 60n 200n)

.control
tran 10p 160n
let half = v(dvdd)[0]/2
let high = 0.9*v(vddio)[0]
let low = 0.1*v(vddio)[0]

* delays of the two edges, for the tables only: a shifter that never flips has none
meas tran t_rise trig v(a) val=$&half rise=1 targ v(y) val=$&high rise=1
meas tran t_fall trig v(a) val=$&half fall=1 targ v(y) val=$&low fall=1

* flipped: Y within 10 % of its far rail 10 ns after each edge of A
meas tran y_after_rise find v(y) at=30.1n
meas tran y_after_fall find v(y) at=90.3n
let flipped = (y_after_rise >= high) & (y_after_fall <= low)
echo "flipped = $&flipped"

* static VDDIO current in each state, over the last 10 ns before the next edge
meas tran i_high avg i(Vvddio) from=70n to=80n
meas tran i_low avg i(Vvddio) from=150n to=160n
let static_high = -1e9*i_high
let static_low = -1e9*i_low
let static_na = max(static_high, static_low)
echo "static_high_na = $&static_high"
echo "static_low_na = $&static_low"
echo "static_na = $&static_na"
.endc
.end
