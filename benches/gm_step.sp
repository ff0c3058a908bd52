transconductor alone: settling of its output current to 0.1 % after a 100 mV step at INP, both edges, from its ports

* INP steps from 0.35 V to 0.45 V and back with 0.5 ns edges, 50 % points at 5 ns and 45 ns, INN at 0.4 V
Xdut inp inn out ibias pd avdd vss lc_gm
Vdd avdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Ibias ibias 0 50u
Vout out 0 0.9
Vinn inn 0 0.4
Vinp inp 0 dc 0.35 pwl(0 0.35 4.75n 0.35 5.25n 0.45 44.75n 0.45 45.25n 0.35)

* the 0.1 % band of a 100 uA step is 0.1 uA, which the default tolerance would blur
.option reltol=1e-5
.options klu

.control
set noaskquit
tran 20p 85n 0 50p
let current = -i(vout)
meas tran low find current at=4.5n
meas tran high find current at=44.5n
let band = 1e-3 * abs(high - low)
let error_rise = abs(current - high) - band
let error_fall = abs(current - low) - band
let t_rise = 5n
let t_fall = 45n
meas tran t_rise when error_rise=0 cross=last from=5n to=44.7n
meas tran t_fall when error_fall=0 cross=last from=45n to=85n
let settling_rise_ns = 1e9 * (t_rise - 5n)
let settling_fall_ns = 1e9 * (t_fall - 45n)
let step_ua = 1e6 * (high - low)
print settling_rise_ns settling_fall_ns step_ua
.endc
.end
