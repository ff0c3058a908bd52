sensor-bias sink: operating point of the mirror at 3 mA with ISNK at 0.25 V, and the sink turned off

Xdut iset isnk en dvdd vddio vss lc_sensor_sink
Vdvdd dvdd 0 {vdd}
Vvddio vddio 0 {vddio}
Vss vss 0 0
Ven en 0 {vdd}
Vsnk isnk 0 0.25
Iset iset 0 0.3m
Rset iset 0 1e12

.control
op
let vdsat_mv = 1000*@m.xdut.xmno1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vgs_mv = 1000*v(xdut.gn)
let switch_mv = 1000*(v(vddio) - v(xdut.sw))
let sink_ma = -1000*i(Vsnk)
echo "vdsat_mv = $&vdsat_mv"
echo "vgs_mv = $&vgs_mv"
echo "switch_mv = $&switch_mv"
echo "sink_ma = $&sink_ma"

* off: SINK_EN low, the 3 mA resistor on ISET and ISNK at 3.3 V
alter Iset dc = 0
alter Rset 5.4k
alter Ven dc = 0
alter Vsnk dc = 3.3
op
let off_sink_na = -1e9*i(Vsnk)
let off_vddio_na = -1e9*i(Vvddio)
echo "off_sink_na = $&off_sink_na"
echo "off_vddio_na = $&off_vddio_na"
.endc
.end
