channel input stress: VIN and ISNK at 3.3 V with the sink off, the highest voltage on a 1.8 V input gate

* the sensor's output is both the sink's ISNK and the channel's VIN; with the sink off nothing pulls it
* down and it rises to VDDIO
Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel
Xsink iset vin sink_en dvdd vddio vss lc_sensor_sink
Vin vin 0 3.3
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vio vddio 0 {vddio}
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0
Voff voff 0 0.4
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Vg5 g5 0 0
Ven sink_en 0 0
Rset iset 0 1.2k
Rterm outp outn 100

* a DC operating point: the follower gates carry no DC current, so a transient would show only the slow
* charging of the inner node through the pass gate's subthreshold current
.control
set noaskquit
op
let vin_gate_v = v(xdut.vin_i)
let voff_gate_v = v(xdut.voff_i)
let gate_v = max(vin_gate_v, voff_gate_v)
let vin_current_ua = -1e6 * i(Vin)
print vin_gate_v voff_gate_v gate_v vin_current_ua
.endc
.end
