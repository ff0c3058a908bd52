sensor-bias sink: operating point of the mirror at 3 mA with ISNK at 0.25 V

Xdut iset isnk en dvdd vddio vss lc_sensor_sink
Vdvdd dvdd 0 {vdd}
Vvddio vddio 0 {vddio}
Vss vss 0 0
Ven en 0 {vdd}
Vsnk isnk 0 0.25
Iset iset 0 0.3m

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
.endc
.end
